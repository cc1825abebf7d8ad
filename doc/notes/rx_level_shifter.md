# rx_level_shifter: faults met while sizing

## Tail below the load

With the input pair's n-well on its own tail, the tail settled at 0.17 to 0.22 V for a few nanoamperes, below the gate voltage that the LVT NMOS load needs at that current. The input PMOS sat in triode and the compare node never moved. We now tie the well to vdd. The reverse body bias lifts the tail to about 0.35 V, and both pair devices still share source and well, so the trip remains a ratio of like devices.

## Hold lifted by the input gate

The hold is a floating node, and the input PMOS gate couples it to the well. With the well on the tail, the hold followed the tail as it settled. With the well on vdd, a 10 us supply ramp still lifts the hold by about 39 mV (power_up at tt, hold_end_mv). A short input device and a 7 um by 7 um hold capacitor keep it there. It eats into the window between the settled hold and the trip, so the next rectifier must account for it, for example with a wake_clr pulse after reset.

## Wake during the supply ramp

The gain stage pulls its output up with a copy of the nanoampere bias, which cannot follow a 0.18 V/us ramp, so the Schmitt input sat low and wake rose at about 1 V. A MIM capacitor from that node to vdd now carries it up with the supply. Below about 0.5 V every node of the output chain sat near 0.6 of the supply, so the two output inverters are skewed (first towards vdd, last towards vss) to keep wake under half the supply there.

## Speed

The first cut had a 4 um wide gain-stage gate, a 5 um by 5 um capacitor on the Schmitt input and a 2 nA tail. At those currents the compare node moved at about 0.07 V/us, and with a 0.75 V burst (the only amplitude at which the present rectifier reaches the trip) wake had not risen by the end of the 7 us run. A 1 um gain device at minimum length, a 3 um by 3 um capacitor, smaller load mirrors and a tail about eight times wider bring that run's wake time to 1.24 us at tt, for about 8 nA of standby current. The bias comes from a stack of diode-connected standard devices in subthreshold, so its current follows the supply and the corner steeply: 8.4 nA at tt, 0.36 nA at ss_cold and 156 nA at ff_hot (trip bench). At ss_cold the same 0.75 V burst gives no wake within the 6 us after its start, although the hold is at 176 mV by 4.6 us against a trip of 82 mV. The bias needs a reference that holds its current across corners, which is not done yet.

## Slow fall after wake_clr

With the biased rectifier in place, the wake bench pulled hold to vss with wake_clr at 6.2 us, yet wake was still high 0.8 us later. The compare node falls on the tail's few nanoamperes and the gain-stage output rises on a fraction of the bias, so the output needs microseconds to fall, while the sequencer releases the wake latch 220 ns into DISCHARGE. The shifter now takes wake_clr. While it is high, an NMOS holds compare at vss and a PMOS holds the gain-stage output at vdd, and wake falls 4.8 ns after wake_clr at tt (wake bench, wake_fall_ns).

## Slow mirror node

With the input pair of the new converter and a mirror load of 2/8 um devices, a 40 mV step of hold across the trip gave no wake within 6 us (wake_trip at tt). The mirror's input node follows hold with a time constant of its gate capacitance times n·UT over the pair's current, about 1 us there. The loads are now 1/2 um, which gave 1.9 us.

## Decision pinned at vss

Below the trip the output side of the mirror pulls the decision node into triode, about 30 mV above vss, and on a standing current of a few nanoamperes it then needs microseconds to reach the second stage's threshold. A generator gated by the second stage's output, and then one gated by the decision node itself, each left the delay near 2 us, because the first tens of millivolts still came from the standing current. Three times more tail current brought the delay to 0.99 us at tt and 1.78 us at ss_cold with half the bias (wake_trip), for 32 nA in the cell at tt.

## Second cut: offset against decision time

The second cut had to bring the trip's sigma to 2 mV and keep the decision at a 12 mV overdrive near 1.5 us within 45 nA. We did not reach both. Single-device runs (20 of each kind at tt, build/devices/devices.sp) showed that the first cut's LVT pair was a larger term than its Pelgrom estimate (2.6 mV per device at 10/2 um), so the pair moved to standard pfet_01v8, which matches about twice as well per area. After that the mirror load dominates, and its area sets the decision time, because sense follows hold with the load's gate capacitance over MA's current.

We swept the load and pair in a copy of the wake_trip deck (build/probe, 20 seeds at tt with mismatch on, tail four times the port current, pair well on the tail, K 1.5):

| Pair (each) | MLA / MLB | Trip sigma | Nominal decision |
|---|---|---|---|
| 5/8 um | 1/4, 1.5/4 um | 3.40 mV | 1.64 us |
| 5/8 um | 4/2, 6/2 um | 2.45 mV | 2.08 us |
| 5/8 um | 2/6, 3/6 um | 2.11 mV | 2.60 us |
| 10/8 um | 2/6, 3/6 um | 1.89 mV | 3.46 us (worst seed) |
| 5/8 um | 4/6, 6/6 um | 1.73 mV | 4.36 us (worst seed) |

From the differences, the pair at 40 um2 adds about 1.3 mV and the load at 12 and 18 um2 about 1.7 mV. Larger second-stage and generator devices left the sigma unchanged. Twenty seeds give the sigma to about 16%, and adding a device reshuffles the draws, so two runs of the same sizes can differ by half a millivolt. We kept the 8 and 12 um2 load, which keeps the locked 2 us decision row, and the trip sigma stays near 3 mV (wake_trip, 20 samples).

## Pair well on the tail

With the pair's well on its tail (commit 7bd28a4), a 10 us supply ramp woke the receiver at every corner (power_up, nominal). The tail jumps from about 0.6 V to 1.4 V when rx_bias starts, and the 40 um2 gate of MA, whose capacitance to its well is larger than the hold capacitor, carried hold 365 mV above ref at tt just as the bias detector let go. The well is back on vdd. That still lifts hold about 100 mV during the ramp, so the detector now releases only once ready has climbed past a skewed inverter's 1.1 V on a 5 um square MIM, about 4 us after rx_bias starts at tt, by which time the rectifier has brought hold back below ref.

## Open: wake during a 1 ms ramp

The level-based detector did not cure the slow ramp. With the cell of commit e9e6e4f, a copy of power_up with a 1 ms ramp (build/ramp1ms_tt and build/ramp1ms_ff_hot, plain ngspice on the netlists of the power_up run, tran 5n 1010u) still showed one wake edge during the ramp at tt (wake peak 1.39 V) and at ff_hot (1.29 V). Those runs saved only the pins, so we have not yet seen which node lets go. The next run should save ready, ready_b, compare and trip.

## Trip placement against the first-cut rectifier

With the first-cut rectifier, the second cut's mirror ratio of 1.45 put the trip so low that the 100 mV side failed in one sample: worst trip less H100 of 9.3 mV at ss_cold, sample 13 (`signoff sim signoff/beawick.toml false_wake --corner ss_cold --samples 20`, commit d87e995). At ff_hot the same cut gave a worst margin_250_mv of 2.1 mV and 7 of 40 wake times over 5 us. A ratio of 1.55 moved the trip by about 5 mV, which gave 14.2 mV on the 100 mV side at ss_cold but -2.8 mV on the 250 mV side at ff_hot, with 27 of 40 wake times over 5 us (same benches, 20 samples). The trip moves more than n·UT·ln of the ratio, because the second stage's threshold adds to it. The ratio is now 1.5.

## Second cut taken out

The fresh reading of the second cut found that the pair's 40 um2 of gate loaded hold with more capacitance than its own MIM, which slows the rise. With the pair at 5/4 um and the mirror at 1.5 (commit 2ac6b50) the nominal trip was 28.3, 27.8 and 27.9 mV at ss_cold, tt and ff_hot, and the decision at 26.8 mV of overdrive took 1.36, 1.25 and 1.21 us (wake_trip, no samples). Over 20 samples at ff_hot only 2 of 40 wake times missed 5 us (5 of 40 with the first cut) and the worst margin_250_mv was 4.0 mV with 7 samples under 10 mV (-0.2 mV and 10 with the first cut), from `signoff sim signoff/beawick.toml wake --corner ff_hot --samples 20` on that tree.

The cut still had to leave the tree, because the behavioural model no longer fits the rectifier behind it. The model bench reads the hold's rise at 0.25 and 0.15 V of burst and finds n·UT from their ratio. With the second cut that ratio came out at 3.8 (60.2 and 15.9 mV, model_prediction at tt), above the 2.78 that the model's exponential diodes can give for those amplitudes, so model_mda and model_agreement lost their figures. Two causes showed in the traces. The decision kicks hold up by about 14 mV through the pair's gates when the generator lifts the tail, 3.4 us into the 0.25 V burst, and the settled value is extrapolated from a reading at 4.6 us. The 0.15 V rise is also still climbing at 4.6 us. Reading both rises on slot-pair means before wake gave 53.5 and 16.0 mV, a ratio of 3.35, which still does not fit, and the same reading failed on the first cut (53.6 and 16.4 mV), so it was not kept. The first cut stands, with its tail and generator mirrors as single-finger units (no figure moved in the continuous models that sign-off uses). The next cut needs the model's rectifier runs long enough to settle at both amplitudes, and a decision that does not move hold.
