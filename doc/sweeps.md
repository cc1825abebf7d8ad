# Model sweeps

The behavioural model is cheap to run once its parameters are known, so we sweep it where the transistors would take hours. `make sweeps` runs the model bench's block runs (stage1, wake_path and level_shifter) at tt, ss_cold and ff_hot through `signoff sim model/sweeps.toml sweeps`. It then fits the parameters exactly as the model bench does (`corner_parameters` in `model/model_bench.py`) and sweeps the model at each corner (`model/model_sweeps.py`). No packet runs at transistor level are made here. `model/collect_sweeps.py` gathers the corners into one CSV file per sweep in `doc/sweeps/`, whose first line names the generators and the commit.

A corner whose block runs fail still gets its rows, with the status `failed:` and the bench's own message, and make stops with an error once the tables are written. The block runs take about 1.5 min a corner on one core. `make sweeps SWEEP_JOBS=1` ran all three corners one after another in 4 min 24 s, cell extraction included.

| File | Swept | Columns |
|---|---|---|
| decision.csv | data amplitude, 20 to 100 mV | largest decision flux over Phi for a rising and a falling wavelet, polarities that do not fire (0 to 2) |
| wake_time.csv | burst amplitude, 100 to 500 mV | settled hold H(A), wake time from the burst's start (none where H(A) stays under the trip) |
| first_bit.csv | wake's phase to the clock, 0 to 20 ns | time from wake until the core listens, arrival of the first data wavelet that it can capture |
| false_wake.csv | burst amplitude, 25 to 250 mV | H(A), T - H_rest, their margin in mV and in sigma, share of samples that wake |

A decision margin under 1 means that the chain does not fire on that wavelet, so every frame, which carries both polarities, has bit errors at that amplitude.

## Results

All figures are from `make sweeps SWEEP_JOBS=1` at commit 1fc1631, every corner with status ok.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| smallest swept data amplitude with both polarities firing (mV) | 55 | 70 | 55 |
| model MDA, worse polarity (mV) | 53.5 | 69.9 | 52.4 |
| wake time at 200 mV (us) | 4.26 | 3.54 | none |
| wake time at 250 mV, model / transistors (us) | 2.00 / 1.96 | 1.86 / 1.83 | 2.69 / 2.74 |
| wake time at 300 mV (us) | 1.53 | 1.48 | 1.67 |
| H(100 mV) (mV) | 4.97 | 5.78 | 4.69 |
| T - H_rest (mV) | 31.6 | 33.6 | 30.4 |
| margin at 100 mV, in sigma | 3.98 | 4.15 | 3.84 |
| share of samples woken by 150 mV | 1.1% | 1.5% | 0.3% |
| share of samples woken by 175 mV | 19.5% | 30.4% | 3.0% |

The transistors' wake times come from the wake_path run of the same corner. The false_wake bench gave H(100 mV) of 6.1, 7.2 and 4.8 mV at the three corners with nominal devices (wake path description), so the model's rectifier reads up to 20% low at 100 mV. The bench's T - H(100 mV) of 23.2 to 24.0 mV was read with the older DC-sweep trip, which sat 2 to 3 mV low, and the model's 25.7 to 27.8 mV agree with it to about 2 mV once that is allowed for.

At 250 mV every corner wakes, with ff_hot the slowest, where the hold settles at 48 mV against a 30.4 mV trip. In the model a burst of 200 mV does not wake at ff_hot at all, and at tt and ss_cold it takes 3.5 to 4.3 us. The first data wavelet that can be captured is always the one 190 ns after wake, whatever the phase, because the core listens 160 to 179 ns after wake.

The false-wake sweep takes the trip less the resting hold as normal with a sigma of 6.7 mV at every corner. That is the largest sigma of the third cut of the wake path over 20 samples, from the design note on the wake window ("Wake window: three cuts of the rectifier and level shifter", table row for cut 3). At 100 mV the model wakes at most 6e-5 of the samples (ff_hot, 3.8 sigma). The share passes 1% at about 150 mV at tt and ss_cold and reaches 99% at 225 to 250 mV, so a burst between those amplitudes wakes some parts and not others.

## What the model does not cover

- Noise. A wavelet either fires the chain or not, so the decision sweep gives a margin and a threshold, not an error rate.
- The level shifter's delay is constant in the model (t_shift from the 250 mV run), while the shifter alone takes 1.89 us at 5 mV of overdrive and 0.98 us at 20 mV (a run by hand at tt). Near the wake threshold, for example 200 mV at tt, the model's wake time is therefore short.
- H(A) is extrapolated from 4.6 us of burst as one exponential. A 14 us run by hand at tt put the peak hold 9% above it at 250 mV and 3% above it at 150 mV, after which the hold sags a few millivolts as ref drifts. Neither effect is in the model.
- Mismatch enters only through the one sigma above. The rectifier's own spread (k and n UT per sample) and stage 1's offset are not modelled, and the wake_window and false_wake benches remain the figures that the specification judges.
- The model's sequencer has no gate delay and no corner, so first_bit.csv is the same at every corner.
- A burst that starts while the sequencer is in DISCHARGE is not modelled (the wake bench gives 2.71 us for that case at tt).
- The transistor-level curves of `make curves` (wake time against burst amplitude, bit errors against data amplitude) were not run on this commit, so the sweeps are compared with transistors only at the 250 mV point and through the model bench's MDA.
