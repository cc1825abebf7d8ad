# Wake path (rx_rectifier, rx_level_shifter)

The wake path is always on. It turns a 250 mV burst at rx_in into the 1.8 V wake flag within 5 us and stays quiet under a 100 mV burst, drawing a few tens of nanoamperes from vdd. Both cells take their current from rx_bias, which sinks it out of their `bias` ports.

```
.subckt rx_rectifier vdd rf_in hold ref clr bias vss
.subckt rx_level_shifter vdd vss in ref clr bias out
```

## Bias reference

rx_bias (`.subckt rx_bias vdd vss bias_r bias_l`) replaces the first cut's diode stacks. It is a self-biased loop of three branches whose current is set by a PMOS self-cascode, partly in triode, with no diode stack from vdd and no resistor. Every device is a 1.8 V device.

- **Self-cascode.** Thirteen pfet_01v8_hvt of W 0.42 um and L 10 um share one gate, pg. The five next to pg (MP2a to MP2e) form a diode in saturation, and the eight next to vdd (MP1a to MP1h) sit in triode between vdd and node x.
- **Pair.** Two pfet_01v8_hvt of unit W 1 um and L 4 um hold x below vdd: MP3 (2 units, diode, from vdd) and MP4 (8 units, source on x). MP3 carries four times MP4's current, so the current density differs by 16 and vdd - x is a ΔVGS of about 115 mV (111 mV at ss_cold, 118 mV at ff_hot).
- **Loop mirror.** nfet_01v8 units of W 1 um and L 8 um. MNB is the diode that takes MP4's current (branch B, 2.9 nA at tt). MNA (4 units) feeds the pair's diode (branch A) and MNC (2 units) feeds the self-cascode's diode (branch C).

**How the current is set.** The two parts of the self-cascode share one gate, so at a given vdd - x they carry a current fixed by the chain's W/L, the mobility and UT², with the threshold voltage cancelled. The pair fixes vdd - x as a ΔVGS, which is also free of threshold voltage. The current therefore follows μ·UT² and the device ratios, and ss and ff move both PMOS kinds alike. bias_r sinks 4.00 nA at ss_cold, 4.12 nA at tt and 3.74 nA at ff_hot.

**Why it runs at 21 nA.** Thin oxide has about three times the gate capacitance per area of the first cut's thick oxide and passes more current per square, so the chain needs more squares for the same current and its gate node pg settles far more slowly. Its time constant goes as the square of the chain's length at a fixed inversion level, so we buy settling with current: the loop carries 20.6 nA at tt (B 2.9, A 12.0, C 5.8). Branch A is the largest because it makes part of the pair's density ratio with current rather than area, which keeps MP4, and so the capacitance on pa, small. A weaker inversion in the chain would need fewer squares but leaves the loop gain close to one, which is slow and spreads the current with mismatch (see the design notes).

**Outputs.** MPO (W 1 um, L 12 um) copies about a sixth of branch A, 1.9 nA, into the output diode MND (nfet_01v8, 1/4 um). bias_r is two of these units (MOR) and bias_l four (MOL). Both sink into their consumer's diode-connected PMOS. The output mirror is outside the loop, but node no still has to settle within the ramp's 20 us, so its devices are kept short. With L 8 um the 10 us start-up read 11.4% at ss_cold, against 4.1% with L 4 um.

**Start-up.** The loop also rests at zero current. An LVT NMOS leak (MS3, gate on vss) pulls node s low, and a 6 x 6 um MIM capacitor (CS) holds s low while vdd ramps. While s is low, MS1 (pfet_01v8 0.42/1 um) injects current into the mirror's diode ng. Once branch A conducts, MS2, a small copy of the pair's diode, lifts s towards vdd and turns MS1 off. The zero state is therefore not a DC solution, and the bench's .dc sweep starts on the running state. The injector drives the loop past its operating point during a 10 us ramp, and bias_r then rings once before it settles.

The start-up needs s and ng near vss when vdd returns. CS would otherwise hold s about half a volt up after a power-down, clamped there by MS2's drain junction, and ng would keep about 0.35 V on the mirror's gates, so that on a slow return ramp the loop runs weakly from the start, MS2 lifts s with vdd and MS1 never gets its gate drive. Two LVT PMOS with their gates on vdd empty these nodes into vss once vdd falls below them, MS4 (2/0.35 um) on s and MS5 (1/0.35 um) on ng. A third, MS6 on the output node no, serves the rectifier's start-up (below). After 1 us down and 10 us at 0 V, s is back at 4 mV at tt, 98 mV at ss_cold and under 1 mV at ff_hot (power_cycle bench, nominal). Running, MS4 leaks enough to take MS2's copy current, so s sits a little under vdd (0.2 V under at ff_hot in a scratch deck of rx_bias alone, where MS1 still stays off). That copy is most of the start-up's own current, about 3.3 nA at tt and 5.2 nA at ff_hot (the bias bench's own current with and without MS4 and MS5).

| Figure (bench bias) | tt | ss_cold | ff_hot | ff, 1.62 V, 70 C |
|---|---|---|---|---|
| bias_r, nA | 4.12 | 4.00 | 3.74 | 3.29 |
| bias_l, nA | 8.21 | 7.96 | 7.45 | 6.55 |
| supply ratio bias_r / bias_l, 1.62 to 1.98 V | 1.149 / 1.149 | 1.158 / 1.158 | 1.138 / 1.138 | 1.138 / 1.138 |
| reference's own current from vdd, start-up included, nA | 25.9 | 21.0 | 27.0 | 24.8 |
| bias_r 20 us after a 10 us ramp, off its settled value | 1.3% | 4.0% | 2.8% | 0.01% |
| bias_r 20 us after a 1 ms ramp, off its settled value | 0.05% | 0.05% | 0.09% | 0.09% |
| vdd where bias_r first reaches 90% of its settled value, 10 us ramp (`vdd_90pct_10us_v`), V | 1.30 | 1.34 | 1.18 | 1.18 |
| the same on the 1 ms ramp (`vdd_90pct_1ms_v`), V | 1.52 | 1.43 | 1.66 | 1.34 |

The columns come from `signoff sim signoff/beawick.toml bias --corner tt|ss_cold|ff_hot -j 2`, the last one with `--corner ff_hot --at vdd=1.62`, on the cell with MS4 and MS5.

**Where the current arrives on a ramp.** The loop itself needs little headroom. Swept down from the corner's vdd, bias_r holds 3.56 nA at 1.2 V at tt, 3.79 nA at 1.3 V at ss_cold and 2.94 nA at 1.1 V at ff_hot, and collapses only below that, where pg (vdd less the chain's 1.25 V at tt) reaches vss and MNC leaves saturation. What holds the 90% point at 1.43 to 1.67 V on the slow ramp is the slope above the knee, about 40% per volt. At tt from 1.4 to 2.0 V, branch B rises by 10%, MNA/MNB goes from 4.00 to 4.26 and MNC/MNB from 1.93 to 2.06 (their drains follow vdd while MNB's is fixed), and MOR/MND goes from 2.04 to 2.19. bias_r therefore needs to be within 10% from 1.3 V to the corner's vdd, which at ff_hot is a slope under about 15% per volt, and not just a lower knee. On the 10 us ramp the start-up overshoot hides the slope (bias_r peaks at 12.7 to 16.6 nA), so that figure reads 1.17 to 1.36 V. The cuts tried so far are in doc/notes/rx_bias.md.

Over 20 mismatch samples at tt (`--samples 20`), bias_r ranges from 3.41 to 5.70 nA (sigma 0.61 nA, 14.7%) and bias_l from 6.74 to 11.23 nA (sigma 1.20 nA, 14.6%). The 10 us start-up stays within 2.9% in every sample, and the reference's own current ranges from 21.8 to 32.0 nA.

The reference draws 25.9 nA at tt against the 5 nA in the standby budget. We found no 1.8 V version near 15 nA whose 10 us start-up met its 10% bound at all three corners (design notes).

## Rectifier

The rectifier is a biased voltage doubler of two nfet_01v8_lvt at 4/1 um with a replica branch beside it. A diode-connected PMOS at the `bias` port takes the 4 nA from rx_bias, and a six-times mirror feeds node vb. The replica branch runs from vb through M4 and M5 into the sink reference M6, whose gate is ref, and a sink M9 on the node between M4 and M5 takes two thirds of the current. The signal branch copies it device for device: M1 is a diode from vb into the pump node, M8 sinks two thirds of its current, and the peak diode M2 runs into hold, which M3 sinks. At rest each device of the signal branch carries the current of its replica at the same drain, gate and source voltages, so hold sits on ref (0.004 mV off at tt, wake bench). A 10 um square MIM couples the pump node to rf_in, and about 0.9 of the pin's swing reaches it. A 5 um square MIM (CH) from hold to vss keeps the level shifter's gate-to-well coupling and the wavelets' feedthrough off hold.

Under a burst the time average of each exponential diode current rises. The sinks fix the average, so the pump node rises by n·UT·ln of that average and hold by twice as much. The rise does not depend on the threshold, and the bias sets only how fast it builds.

Two things set the sizes. The pump node and hold are two slow poles, each about C·n·UT/I. The pump node carries the big coupling capacitor, so M1 draws three times the hold current (through M8) and the pump node settles three times faster. The diode size trades rise against match. Larger diodes match better, but their capacitance divides the swing between pump and hold and between pump and vb, and the rise falls faster than the sigma does (see the rectifier's design notes). At 4/1 um each diode has about 2.2 mV of threshold sigma (a run of single devices over 20 samples at tt). The sinks are standard nfet_01v8 at 4/8 um (0.6 mV), because a sink's mismatch moves hold by twice its threshold error.

**Start-up.** The four sinks put about 190 um2 of gate on ref, which the replica's nanoamperes would take tens of microseconds to charge. A start node, carried up with vdd by a 3 um square MIM, turns on a follower (MSF) from vdd into ref and a clear device (MSC) from hold to ref. MSN, an NMOS on ref, pulls start down against MSP, a quarter of the port current, once ref is within about 55 mV of its operating level, and then both devices are off. While start is high, hold is tied to ref, so the level shifter sees a balanced input through the ramp. The bias mirrors are 1 um long, so the port charges little gate after the ramp (about 7 um2 in the rectifier against 32 um2 in the first cut).

The start node only clamps hold well if ref starts near vss. After a power-down ref would keep about 0.3 V on its sink gates and vb about 0.35 V on CB, so that on a 10 us return ramp MSC got too little gate drive over ref, hold rose 0.2 V and more above it, and wake rose once the level shifter's bias detector let go. Two pfet_01v8_lvt of 1/0.35 um with their gates on vdd, MDR on ref and MDV on vb, empty these nodes into vss once vdd falls below them, and MS6 in rx_bias does the same for the output diode's node no, whose charge would otherwise bring the bias ports up early at ff_hot. After 1 us down and 10 us at 0 V, ref is back at 50 mV at tt, 172 mV at ss_cold and 0 at ff_hot, and no wake comes without input on the 10 us return ramp at any corner (power_cycle, nominal). Running, all three devices are held off by their gates on vdd.

wake_clr pulls hold to ref through an NMOS. It clears to ref, not to vss, so the diodes never run hard forward and a new burst can wake the receiver straight after DISCHARGE. The wake bench gives a hold within 0.02 mV of ref at the end of DISCHARGE at every corner.

## Level shifter

The level shifter is of the input/output-monitoring kind. Its level converter is a pair of pfet_01v8_lvt at 10/2 um in subthreshold, MA on hold and MB on ref, with a mirror load of standard NMOS whose output side MLB is twice its input side MLA. The decision node (compare) flips where the pair's currents are 1 to 2, that is when hold is n·UT·ln 2 above ref, close to 29 mV at every corner (wake bench). The tail MT mirrors three times the 8 nA that rx_bias sinks from the `bias` port, as three single-finger devices, because the kit's binned models give a multi-finger pfet_01v8 with 1 um fingers at L = 1 um a fraction of its current (the generator's MG3 is eight units for the same reason). A second stage (MN2 with a mirrored PMOS load) turns the decision into a rail-to-rail node, and a Schmitt trigger and two inverters drive wake.

The current generator adds up to about 64 nA to the tail, and only while the decision is high and wake is still low. MG1 is a wide LVT NMOS whose gate is the decision node itself, so the boost starts while compare is still a few hundred millivolts below any logic threshold. The tail then grows, the imbalance grows with it and compare runs away to the tail voltage. MG2 is gated by the inverted output and turns the generator off once wake is high. At rest in either state the generator draws only leakage.

A bias detector holds the decision low until the cell's own bias is up. MRP1 copies a quarter of the port current into the diode MRD, and MRN, four times MRD, pulls ready_b down against MRP2, another quarter. A 3 um square MIM carries ready_b up with vdd, and while it is high MRC holds compare at vss. Without it compare floated to about 0.5 V during the ramp while the tail was still off, and wake rose at about 1.1 V of vdd. The tail, generator and second-stage mirrors on `bias` are 1 um long (2 um for MP2) for the same start-up reason as in the rectifier.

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

The trip must sit above the settled hold of a 100 mV burst (H100) and below the hold that a 250 mV burst reaches in time to wake by 4.6 us (H250), with at least 10 mV each side in every sample. Each wavelet kicks the hold about 5 mV above its mean (hold_peak_mv against H100 in a nominal false_wake run at each corner), and the slow level shifter sees the mean. H100 is the mean of hold - ref over the last microsecond (20 wavelets) of an 8 us burst, where it has levelled out. H250 is read 3.6 us after the burst starts, at a wavelet's edge and so before its kick, which leaves the level shifter's decision time of about 1 us (wake_trip) inside 4.6 us. Each false_wake and wake run finds its own sample's trip after the transient, so trip and hold share one mismatch draw. The trip is the hold at which wake rises while hold is ramped up at 0.025 mV/us with the burst off, which reads about 0.6 mV above the static trip. A DC sweep cannot find it here, because ngspice in HSPICE mode solves every DC point afresh and loses the level shifter's state (see the design note on the level shifter trip). The table comes from the sign-off run named below it, 20 samples at each corner (false_wake for H100, T and sigma, the wake runs for H250).

<!-- window table: generated by doc/window_table.tcl -->
The window of the sign-off run of commit cd88e86 (.ci/run on a clean clone, 20 samples a corner), every figure in mV, H100 and the trip T from false_wake and H250 from the wake runs, with the trip of each sample found in the same run as its hold.

| Corner | Samples | H100 mean | H100 max | T mean | Sigma of T - rest | Mean T - rest | Interval for it | Worst T - H100 | H250 mean | H250 min | Worst H250 - T | Samples under 10 mV (100 mV / 250 mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_hot | 20 | 4.6 | 11.3 | 28.6 | 6.4 | 28.9 | 27.4 to 20.6 | 11.0 | 43.4 | 35.4 | 4.4 | 0 / 7 |
| ss_cold | 20 | 7.1 | 14.0 | 31.5 | 6.6 | 31.8 | 30.3 to 45.8 | 11.2 | 69.0 | 57.9 | 23.7 | 0 / 0 |
| tt | 20 | 6.0 | 12.9 | 29.7 | 6.6 | 29.9 | 29.1 to 36.2 | 10.5 | 59.3 | 49.3 | 17.0 | 0 / 0 |

The interval is H100 mean + 10 mV + 2 sigma to H250 mean - 10 mV - 2 sigma. The mean trip moves by -41.6 uV/C from ss_cold (0 C) to ff_hot (70 C).
<!-- end of window table -->

With nominal devices false_wake gives H100 of 6.1, 7.2 and 4.8 mV and T - H100 of 23.2, 23.6 and 24.0 mV at tt, ss_cold and ff_hot (signoff sim at commit 324f17e, no samples, with the DC-sweep trip), with no wake at any corner. With the ramp trip, the nominal T - H100 is 26.4 mV at ss_cold and 25.8 mV at ff_hot (signoff sim, nominal, with the ramp that commit 5bd8bd6 put in benches/trip_ramp.ctl).

The clamp diode's drain on vb removed the first cut's resting offset, so hold rests within 0.01 mV of ref at every corner (wake, nominal). A 100 mV burst lifts hold only 5 to 7 mV, so T - H100 is set almost entirely by mismatch. It keeps at least 10.5 mV at every corner over the 20 samples of the sign-off run of commit cd88e86 (16.3 mV over the earlier draws of run 7c073c0). H250 - T is the tight side: the hold capacitor and the clamp diode lowered the rise, and at ff_hot, where the rise is smallest, the window is narrower than the spread. The three cuts are compared in the design note on the wake window.

## Timing and current

From the sign-off run of commit 9b2d984, nominal devices.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| wake time, first burst / burst started in DISCHARGE (us) | 1.96 / 2.71 | 1.83 / 2.45 | 2.71 / 3.73 | wake |
| hold at T + 20 mV (us after the burst starts) | 1.05 | 0.95 | 1.95 | wake |
| wake fall after wake_clr (ns) | 5.5 | 3.1 | 5.0 | wake |
| rectifier current (nA) | 29.9 | 28.7 | 27.3 | wake |
| level shifter current (nA) | 36.5 | 36.3 | 32.5 | wake |
| wake edges during a 10 us ramp | 0 | 0 | 0 | power_up |
| wake time after the ramp (us) | none within 8 | none within 8 | 4.05 | power_up |

The whole receiver sleeps on 96.1 nA at tt (standby, sign-off run of commit cd88e86): bias reference 25.9, rectifier 29.9, level shifter 36.6, core 1.1 and logic 2.6 nA. The level shifter's current includes the bias detector (about 4 nA).

## Open problems

The plan's second cut of the wake path (sigma of the trip less the resting hold at most 3 mV, a trip flat or falling over temperature inside the window, settling within 2 us, a start-up boost) is not built yet. Three tries are recorded, and the first cut stands:
- A rectifier with three times the diode area (6/2 um) and a 13 um pump MIM lost the rise. At ff_hot the nominal rise of a 250 mV burst fell from 44 to 26 mV, and 36 of 40 wake times over 20 samples missed 5 us (design note on the rectifier).
- A level shifter with a standard-Vt pair, a wider mirror load and a level-based bias detector brought the trip's own sigma to about 3 mV and, with a 5/4 um pair, 2 of 40 wake times missed at ff_hot against 5 of 40 today. The model's rectifier fit then found no n·UT, so the cut was taken out (design note on the level shifter).
- The reference starts its current too late on a slow ramp because its current rises with the supply, not because of headroom. Eight cuts of rx_bias did not flatten that slope without breaking the 10 us start-up (design note on the bias reference).

The rows these leave open:
- H250 - T misses 10 mV at ff_hot in 7 of 20 samples (wake_margin_250, worst 4.4 mV), and the worst wake time there is 4.79 us, 0.2 us inside the limit (clean-clone sign-off run of commit cd88e86). Those devices shift the mismatch draws of every device after them, so these are not the samples of the clean-clone sign-off run of commit 7c073c0, where the same circuit missed 10 mV in 10 of 20 samples (worst 0.0 mV) and 5 us in 5 of the 40 bursts, all five the burst that starts during DISCHARGE. The nominal wake times at ff_hot moved by under 7 ns. The table above shows the interval for the mean trip empty at ff_hot. A second doubler stage does not fit at ss_cold, where vb sits at 1.32 V of the 1.62 V supply. The rise falls with the diodes' own capacitance, so area alone does not buy match. An offset-cancelled comparison is the likely way on.
- After the supply ramp, power_up_wake is missed at tt and ss_cold (no wake within 8 us). vb and the pump node charge on MB2's 24 nA until about 27 us at tt, so hold sits below ref when the burst comes. A cut that primed vb during the ramp met the row at tt and ss_cold but missed it at ff_hot and was taken out (design note on the power-up wake). During a 10 us ramp wake stays low at every corner.
- A 1 ms ramp raises wake during the ramp at tt and ff_hot, because the MIM-held start nodes see almost no current on so slow a ramp (power_up_slow). A 1 ms return ramp after a power-down raises it at every corner, ss_cold included (power_cycle, nominal).
- Under a 100 mV burst the hold takes about 5 us to reach 95% of its settled level at tt (a trace of false_wake, nominal), against the plan's 2 us at the lowest bias. It peaks 7 to 8 us into the burst and then sags by about 0.1 mV/us, so false_wake runs 8 us of burst and prints the slope of its last 2 us beside H100.
- The level shifter draws 36.6 nA and the rectifier 29.9 nA at tt. Standby is still under half its 200 nA limit.
- wake_trip and wake take sigma from benches/trip_sigma.ctl, which holds the first cut's measured 6.7 mV. The hold's time to the sample's trip plus 4 sigma is read on its mean over each 50 ns wavelet period. With 26.8 mV of overdrive it is often not reached within 5 us at ff_hot, and the bench then reads 5.1 us.
