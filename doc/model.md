# Behavioural model

The model (`model/beawick_model.py`) follows a wavelet from the transmitter to the sequencer with one equation per block. Every parameter comes from block runs that the `model` bench makes itself at the same corner, on the same netlists as every row (rx_amp_stage1, rx_amp_stage and rx_envelope extracted, the wake-path cells from their schematics). The bench then finds the transistors' own minimum detectable amplitude (MDA) and compares the two.

## Equations

**Channel.** The pin voltage comes from integrating the channel of the packet bench: a step with 0.5 ns edges behind 50 ohm, 1 pF of coupling and the 10 nH, 9 pF, 160 ohm tank, with an extra pin load C_load in parallel with the tank. With C_load at zero the largest excursion is 0.06495 V per volt of step, which is kchan. A wavelet of amplitude A is the unit wavelet w(t) (largest unloaded excursion 1) times A, so a rising edge gives lobes of about +0.82, -1.0 and +0.72 of A.

**Rectifier.** A burst alternates rising and falling wavelets, so the hold settles at

    H(A) = n UT ln( < exp(k A w(t) / n UT) > )

where the average runs over both signs and k is the share of the pin's swing that reaches the diodes. The hold approaches H(A) along two exponentials,

    h(t) = H(A) (1 - a exp(-t / tau_fast) - (1 - a) exp(-t / tau_slow))

because the rectifier has two slow poles, the pump node and the hold itself (see the wake path description). A share a of the rise comes in the first few hundred nanoseconds. The first cut of the model used one exponential through the late points, which reached the trip at 1.09 us at tt, while the mean hold got there at 0.85 us.

**Level shifter.** wake rises a delay t_shift after h(t) crosses the trip T less the resting hold, so t_wake(A) is the crossing time, found by bisection, plus t_shift. No wake comes where H(A) stays below T - H_rest.

**Amplifier chain.** Stage 1 is a comparator. Its gate follows c A w(t) through a first-order low-pass of tau1, and its threshold is the skew S. The later stages need the overdrive to last, so the chain fires once the running integral of (gate - S), held at zero from below, reaches the decision flux Phi. The integral is held at zero because stage 2 is cut off while stage 1's output rests on the wrong side and keeps nothing of a lobe of the wrong sign. The MDA is the smallest A that fires, for the worse of the two polarities, since every frame carries both. det follows a decision by the detector delay.

**Sequencer.** At 50 MHz the first gated edge comes 0 to 20 ns after wake, PRECHARGE starts at the third edge and lasts 5 cycles, and SETTLE takes one more, so the core listens 160 to 180 ns after wake. The first data wavelet (190 ns after wake in the packet) is therefore the first bit at every phase of the wake against the clock.

## Parameters

| Parameter | Block run in the model bench | tt |
|---|---|---|
| kchan | the channel equation alone | 0.0649 V/V |
| C_load | pin peak with the sleeping receiver on the pin (wake_path, 250 mV burst) | 0.377 pF |
| S (skew) | stage 1's gate at the end of precharge less its gate 170 ns after release (stage1) | 21.8 mV |
| c (coupling) | gate step over a 2 mV step in series at the core's input (stage1) | 0.898 |
| A1 | out1 step over the gate step (stage1) | 10.3 |
| tau1 | 63% time of out1 after that step (stage1) | 0.187 ns |
| Phi, fixed delay | time to out3 crossing half the supply after steps of 4 and 16 mV of overdrive, fitted as t = delay + tau1 + Phi/overdrive (stage1) | 2.24 mV ns, 0.33 ns |
| detector delay | det after out3 in the same runs, the larger of the two (stage1) | 0.58 ns |
| H(250 mV), H(150 mV) | settled rises, each extrapolated as one exponential from hold - ref at 2.8 and 4.6 us (wake_path) | 66.1 mV, 16.3 mV |
| n UT, k | fitted to those two settled rises | 19.4 mV, 0.72 |
| a, tau_fast, tau_slow | the 250 mV trace averaged over each 100 ns pair of slots, fitted with H(250 mV) held (wake_path) | 0.177, 0.154 us, 1.94 us (rms error 0.64 mV) |
| T | level shifter alone, hold ramped at 0.025 mV/us from 10 mV below ref (level_shifter) | 31.6 mV |
| t_shift | wake time less the time at which the slot-pair mean of hold - ref reached T in the 250 mV run (wake_path) | 1.11 us |

The hold carries a ripple of about 13 mV either side of its mean under a 250 mV burst, so the crossing is taken on the mean over each pair of slots (a rising and a falling wavelet). The first cut took it on the raw trace, where a ripple peak reached the trip at 0.35 us while the mean got there at 0.85 us, and that difference went into t_shift.

The decks are in `model/decks/`. The bench writes each one around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in `$SIGNOFF_DIR`. The trip is found with a ramp because the shifter holds its decision and a DC sweep under ngbehavior=hsa loses it.

## Transistors' MDA

The full packet runs 12 us and takes about five minutes, so the bench bisects a short packet (`model/decks/short_packet.sp`) instead. It uses the same top level, clock and reset, sends the 250 mV burst from 1 us until wake, then six wavelets of alternating sign in consecutive slots from 190 ns after wake at the amplitude under test, and stops 600 ns after wake. A run decodes when every wavelet gives exactly one rx_edge 12 to 62 ns after it, no other rx_edge comes, and rx_data holds the expected level after each slot (`model/packet_measure.py`). The bisection starts from a run at 100 mV, which must decode, and halves the interval from 20 mV five times, so the result is within 2.5 mV. Should 100 mV not decode, the bench tries 200 mV and bisects between the two, and it fails if 200 mV does not decode either.

## Results

From `signoff sim signoff/beawick.toml model --corner tt --samples 0 -j 1` on the tree of commit 1ddad4a. The bench took 6 min 6 s with other simulations running beside it. The parameter table above comes from the same run.

| Figure | Model | Transistors |
|---|---|---|
| MDA, worse polarity (mV) | 53.5 (rising) | 60.0 (short packet) |
| MDA, falling wavelet (mV) | 38.7 | |
| model_agreement, mda_error_pct | 10.9% (limit 20%) | |
| wake time at 250 mV (us) | 2.00 | 1.96 |
| listening after wake, worst phase (ns) | 179 | |
| first bit after wake (ns) | 190 | |

On the column drawing of the amplifier stages, the sign-off run of commit b5befaf gives a model MDA of 49.2 mV (rising) against 52.5 mV for the transistors' short packet, an mda_error_pct of 6.3%.

For comparison, the wavelet bench gave 59.6 mV and 42.5 mV for lone rising and falling wavelets at tt on the same core. With tau1 alone and no decision flux, the chain would fire at about 33 mV, which is why the decision flux is part of the comparator.

The wake time was 2.70 us in the first cut of the model, with one exponential (tau_hold 1.67 us) and the crossing taken on the raw trace. Note that t_shift comes from the same 250 mV run, so the agreement at 250 mV checks only how well h(t) follows the mean hold near the trip. The model sweeps give the wake time at other amplitudes and corners. At 250 mV they read 1.86 us against 1.83 us at ss_cold and 2.69 us against 2.74 us at ff_hot (`make sweeps` at commit 1fc1631, whose model differs from 1ddad4a only in how a log is checked).

Three runs by hand at tt, outside every bench, bound the wake-path figures:

- The wake_path deck run for 14 us shows the hold of a 250 mV burst peaking at 72.6 mV about 9 us into the burst and that of a 150 mV burst at 16.8 mV at 7 us. Both then sag by a few millivolts as ref drifts. The extrapolated H(A) is therefore 9% and 3% low.
- The level shifter alone, with hold stepped from 10 mV below ref to 5, 10, 20 and 40 mV above its trip, wakes after 1.89, 1.35, 0.98 and 0.74 us. The shifter's delay grows as the overdrive falls, while the model keeps t_shift constant.
- The level shifter alone, fed with the recorded hold of the 250 mV run, woke 2.66 us into the burst, against 1.96 us in the model bench's wake_path run. Feeding it the slot-pair mean instead changed that by under 0.01 us, so the ripple does not matter, but something in the full wake path speeds the shifter up. That is why t_shift is taken from the wake path and not from the shifter alone.

The fitted n UT of 19.4 mV is below kT/q and must be read as a fit, not as a device figure.

## Planted fault

`tests/faults/stage1_coupling_half.patch` draws stage 1's coupling capacitor 8 um square in place of 16 um. The gate capacitance then takes a larger share, so the coupling falls to 0.71, and the skew charge lands on a smaller gate, so the skew grows to 66.8 mV (stage1 deck on the patched, extracted layout at tt). The model's MDA rises to 155 mV, which fails the project's row model_mda (at most 70 mV at tt, the same 30% margin under the specification's 100 mV rows as skew_transient). model_agreement alone would not show the fault, because the transistors' MDA moves with the model's. The short packet no longer decoded at 100 mV in that run either. That run used the bench before the 200 mV bracket was added, so it printed the model's figures and then stopped with an error. It was made on a patched copy with `signoff sim`, not through signoff's own fault run.

The row model_mda is judged on a second bench, model_prediction, which runs the same script with `--model-only`: the block runs and the model's figures without the transistors' bisection (93 s at tt on one core against about 6 minutes), so the fault reruns a short bench. signoff's own fault run on the full model bench gave model_mda 155.4 mV under the patch (`signoff run signoff/beawick.toml --only faults`, commit 6953593, which ran the full model bench).

## Not done

The bench runs at tt only. The sweeps on the model at tt, ss_cold and ff_hot are described in the model sweeps document.
