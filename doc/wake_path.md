# Wake path (rx_rectifier, rx_level_shifter)

The wake path is always on. It turns a 250 mV burst at rx_in into the 1.8 V wake flag within 5 us and stays quiet under a 100 mV burst, drawing a few tens of nanoamperes from vdd. Both cells take their current from rx_bias, which sinks it out of their `bias` ports.

```
.subckt rx_rectifier vdd rf_in hold ref clr bias vss
.subckt rx_level_shifter vdd vss in ref clr bias out
```

## Rectifier

The rectifier is a biased voltage doubler of two nfet_01v8_lvt at 4/1 um with a replica branch beside it. A diode-connected PMOS at the `bias` port takes the 4 nA from rx_bias, and a three-times mirror feeds node vb. The replica branch runs from vb through M4 and M5 into the sink reference M6, whose gate is ref, and a sink M9 on the node between M4 and M5 takes two thirds of the current. The signal branch copies it device for device: M1 is a follower from vdd with its gate on vb and its source on the pump node, M8 sinks two thirds of its current, and the peak diode M2 runs into hold, which M3 sinks. At rest each device of the signal branch carries the current of its replica, so hold sits on ref. A 10 um square MIM couples the pump node to rf_in, and about 0.9 of the pin's swing reaches it.

Under a burst the time average of each exponential diode current rises. The sinks fix the average, so the pump node rises by n·UT·ln of that average and hold by twice as much. The rise does not depend on the threshold, and the bias sets only how fast it builds.

Two things set the sizes. The pump node and hold are two slow poles, each about C·n·UT/I. The pump node carries the big coupling capacitor, so M1 draws three times the hold current (through M8) and the pump node settles three times faster. The diode size trades rise against match. Larger diodes match better, but their capacitance divides the swing between pump and hold and between pump and vb, and the rise falls faster than the sigma does (see the rectifier's design notes). At 4/1 um each diode has about 2.2 mV of threshold sigma (a run of single devices over 20 samples at tt). The sinks are standard nfet_01v8 at 4/8 um (0.6 mV), because a sink's mismatch moves hold by twice its threshold error.

wake_clr pulls hold to ref through an NMOS. It clears to ref, not to vss, so the diodes never run hard forward and a new burst can wake the receiver straight after DISCHARGE. The wake bench gives a hold within 0.02 mV of ref at the end of DISCHARGE at every corner.

## Level shifter

The level shifter is of the input/output-monitoring kind. Its level converter is a pair of pfet_01v8_lvt at 10/2 um in subthreshold, MA on hold and MB on ref, with a mirror load of standard NMOS whose output side MLB is twice its input side MLA. The decision node (compare) flips where the pair's currents are 1 to 2, that is when hold is n·UT·ln 2 above ref, close to 29 mV at every corner (wake bench). The tail MT mirrors three times the 8 nA that rx_bias sinks from the `bias` port. A second stage (MN2 with a mirrored PMOS load) turns the decision into a rail-to-rail node, and a Schmitt trigger and two inverters drive wake.

The current generator adds up to about 64 nA to the tail, and only while the decision is high and wake is still low. MG1 is a wide LVT NMOS whose gate is the decision node itself, so the boost starts while compare is still a few hundred millivolts below any logic threshold. The tail then grows, the imbalance grows with it and compare runs away to the tail voltage. MG2 is gated by the inverted output and turns the generator off once wake is high. At rest in either state the generator draws only leakage.

While wake_clr is high an NMOS holds compare at vss and a PMOS holds the second stage's output at vdd, so wake falls within about 5 ns (wake bench, wake_fall_ns, at every corner).

### Relation to the source paper

"Power-saving inter-chip contactless communication circuit using a low-voltage wake-up circuit" (section 2.2) uses Osaki's level shifter. Its level converter sets OUT by the currents of MP6 and MN8. MN8's current comes from a differential pair and a current mirror through MP3, and MP3 and MP6 both take their current from MP2. Its current generator drives MP2 only while IN and OUT differ in logic value, with I_F to pull OUT down and I_R to pull it up, so the converter draws almost nothing at rest.

| Paper | rx_level_shifter |
|---|---|
| MP2, the converter's supply | tail node, fed by MT and the generator's MGO |
| differential pair and current mirror | MA and MB with MLA and MLB |
| MP6 and MN8 meeting at OUT | MB and MLB meeting at compare |
| current generator, on while IN and OUT differ | MG1, MG2, MGD, MGO and the limit MG3, on while compare is high and wake low |

We depart from the paper in four places:
- There is no low-voltage logic input. The input is the analog difference hold - ref, and the pair's ratio sets the trip. Because of that, the converter must watch hold all the time, so it keeps a standing current that the paper's converter does not need.
- The generator senses the analog decision node, not a logic level. With a standing current of tens of nanoamperes the decision node would otherwise need microseconds to cross a logic threshold before any boost came.
- Only the direction that raises wake is boosted. wake falls through wake_clr, which the sequencer asserts in every DISCHARGE, so the paper's second current (I_R) is left out.
- A second stage and a Schmitt trigger drive wake, so it stays clean while hold creeps through the trip.

## Window and mismatch

The trip must sit above the settled hold of a 100 mV burst (H100) and below the hold that a 250 mV burst reaches by 4.6 us (H250), with at least 10 mV each side in every sample. Each false_wake and wake run finds its own sample's trip with a DC sweep after the transient, so trip and hold share one mismatch draw.

| Corner | Bench | Samples | H100 (mV) | H250 (mV) | T (mV) | Sigma of T less resting hold (mV) | Worst margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | false_wake | 20 | 10.3 mean, 14.4 max | | 29.6 mean | 5.0 | 10.0 (T - H100) |
| ss_cold | false_wake | 20 | 8.0 mean, 12.1 max | | 31.4 mean | 5.3 | 13.8 (T - H100) |
| tt | wake | nominal | | 61.1 | 29.3 | | 31.9 (H250 - T) |
| ss_cold | wake | nominal | | 69.4 | 31.3 | | 38.1 (H250 - T) |
| ff_hot | wake | nominal | | 50.9 | 29.3 | | 21.6 (H250 - T) |
| ff_hot | wake | 20 | | 50.0 mean, 39.8 min | 29.2 mean | 4.8 | 9.6 (H250 - T, missed) |

A 100 mV burst lifts hold only about 5 mV above its resting level at tt, so T - H100 is set almost entirely by mismatch. About 3.5 mV of the sigma comes from the rectifier (resting hold) and 3.8 mV from the level shifter (trip).

## Timing and current

| Figure | tt | ss_cold | ss_cold, half bias | ff_hot | Bench |
|---|---|---|---|---|---|
| wake time, first burst (us) | 1.24 | 1.26 | 1.98 | 1.28 | wake |
| wake time, burst started in DISCHARGE (us) | 1.82 | 1.75 | 2.38 | 2.05 | wake |
| decision delay at T ± 4 sigma (us) | 0.99 | 1.11 | 1.78 | | wake_trip |
| wake fall after wake_clr (ns) | 5.5 | 3.2 | 3.2 | 5.1 | wake |
| rectifier current (nA) | 27.9 | 27.9 | 14.0 | 27.9 | wake |
| level shifter current (nA) | 32.0 | 32.2 | 16.1 | 32.3 | wake |

The benches drive the `bias` ports with bench current sinks at 4 nA and 8 nA until rx_bias is in the tree, so the currents above do not yet follow the corner. Half bias is the lowest current that rx_bias may give.

## Open problems

The sigma of the trip less the resting hold, 5 mV at tt, is about the window's half-width divided by four, so the worst of 20 samples sits at the 10 mV margin. A second doubler stage would add rise faster than it adds offset, but at 1.62 V it needs the headroom of two more diode drops, and it is not designed yet. The power_up bench does not pass yet. The input pair's wells sit on vdd, so a 10 us supply ramp couples hold up to about 1.4 V, and the bias mirrors' 4 um long gates take the nanoampere bias far longer than the ramp to charge (vb at 0.08 V 2 us after the ramp, power_up at tt with bench sinks ramped with the supply). A trial with the wells on the tail and 1 um mirrors kept hold near 0.1 V and started vb by 12 us, but hold still overtook ref and wake rose during the ramp, and the margin above the trip at tt fell by 6 mV, so that change is not taken.

Over 20 samples at ff_hot one sample misses the 10 mV margin above the trip by 0.4 mV (wake bench), and the wake time there reaches 3.04 us for the burst that starts in DISCHARGE.
