# Level shifter trip: the DC sweep lost its state

The wake benches (wake, wake_window, false_wake, wake_trip) found each sample's trip with a DC sweep of hold from 20 mV below ref to 120 mV above it in 0.5 mV steps. signoff runs ngspice with `ngbehavior=hsa`, and in that mode ngspice solves every point of a DC sweep afresh, with gmin stepping, instead of starting from the previous point. The level shifter holds state (its Schmitt trigger and the current generator that pushes the output while decision and output disagree), so each point could land on either branch of the hysteresis.

The symptom was a trip that moved with the solver's options. At tt, on the same netlist, the sweep gave 29.25 mV with the sleeping core as the pin's load and 28.75 mV without it, and 28.25, 30.25 and 31.25 mV with `itl2` of 400, 100 and with gmin stepping off. Without `hsa` (by hand, outside signoff) the sweep continued from point to point and gave 30.75 mV with and without the core, in about 1 s instead of 30 s. The 281 fresh solutions also took about a third of every false_wake run.

## Fix

The trip is now the hold at which wake rises while hold is ramped up slowly in a transient, with the burst turned off (`alter` of the transmitter pulse) and rsource at 1 kohm. The ramp runs from 10 mV below ref to 10 mV above it in 20 us, then at 0.025 mV/us to 80 mV. The ramp reads high by its own lag, which shrinks as the square root of the rate. At tt, from the sleeping-core deck of false_wake:

| Ramp rate | Trip |
|---|---|
| 10 mV/us | 41.8 mV |
| 2 mV/us | 35.4 mV |
| 0.5 mV/us | 33.4 mV |
| 0.1 mV/us | 32.2 mV |
| 0.05 mV/us | 31.8 mV |
| 0.025 mV/us | 31.6 mV |

Extrapolated, the static trip is about 31.0 mV, so the chosen rate reads about 0.6 mV above it. That makes the 100 mV margin (trip less the settled hold) read 0.6 mV optimistic and the 250 mV margin 0.6 mV pessimistic. The trip finder costs about 6 s a run.

The ramp trip lies 2 to 3 mV above most of the old DC figures, so the 250 mV window at ff_hot closed further: the worst H250 - T over 20 samples went from 1.6 mV to -0.25 mV (wake_window, ff_hot, 20 samples, on the extracted core), with 11 of 20 samples under 10 mV.

We also tried a coarser time step for the bursts. The pin's tank rings at about 500 MHz, and with a step cap of 0.2 ns or more the hold of a 250 mV burst at 4.6 us read 1.4 mV low at ff_hot (40.7 mV against 42.1 mV at 0.1 ns and 0.05 ns), so the bursts keep the 0.1 ns cap.
