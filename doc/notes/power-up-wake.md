# Wake path: wake rose during the supply ramp

On a 10 us ramp at tt, wake rose at 5.4 us (vdd 0.97 V) and stayed high until 54 us. Two things caused it. Hold had no capacitor of its own, so the level shifter's input gate coupled it to its n-well on vdd, and hold reached 1.41 V against a ref of 0.15 V at the end of the ramp. Also, ref carries about 190 um2 of sink gates and the bias nodes about 130 um2 of 4 um long PMOS gates, which the nanoampere currents took 30 us or more to charge.

In the rectifier a start node, carried up with vdd by a MIM, now drives a follower that charges ref and a clear device that ties hold to ref. Start falls once ref is within about 55 mV of its level. Hold also has a 5 um square MIM to vss. The bias mirrors of both cells are now 1 um long.

Hold on ref was not enough by itself. With the level shifter's tail still off, compare floated to about 0.5 V and pulled the second stage down, and wake rose at 1.1 V of vdd. A bias detector in the level shifter now holds compare at vss until the port current is up.

power_up at tt then gives no wake during the ramp and a wake 1.92 us after the burst. At ss_cold and ff_hot the bench still fails (no wake within 8 us of the burst at either, and one wake during the ramp at ff_hot).

## With the 1.8 V rx_bias

Once rx_bias settled within 10% 20 us after a 10 us ramp at every corner, power_up gave no wake during the ramp at tt, ss_cold and ff_hot (power_up, nominal). The wake after the ramp is still late at two corners: ff_hot wakes 4.07 us after the burst, while at tt and ss_cold hold sits 90 mV and 277 mV below ref at the end of the run and no wake comes within 8 us (read as 7.99 us). The start-up follower leaves ref well above its operating point when the clamp lets go, and ref's 190 um2 of sink gates take longer than the 2 us before the burst to come down. This is the third cut to miss power_up_wake (the first woke 5.48 us after the burst at tt and not at all at ss_cold, the second woke during the ramp), and it stays pending.

## Fourth cut, taken out again

The fourth cut primed vb during the ramp (commit fc60fba). It met power_up_wake at tt and ss_cold but missed it at ff_hot, added about 1 nA of standing current, and broke the behavioural model's fit of the rectifier's rise, so the cut was reverted and the third cut stands. The record below keeps what it showed.

Traces of the power_up deck with more nodes saved (ngspice on the netlists of commit 6bd7efc, no burst, run to 30 us) showed that ref was not the slow node at tt and ss_cold. At 12 us ref sat only 4 mV (tt) and 8 mV (ss_cold) above its operating level. The slow node was vb. rx_bias delivers its current only once vdd passes about 1.5 V (8.5 us at tt, 10 us at ss_cold), and MB2's 24 nA then has to charge vb (about 115 fF, to 1.16 V at tt and 1.32 V at ss_cold) and, through M1, the pump node (about 210 fF, to 0.74 V and 0.84 V), while the sinks on ref already take most of that current. vb reached its level only at about 27 us at tt and after 30 us at ss_cold. With the pump node low, M2 cannot feed hold and M3 pulls it down, which is where the 90 mV and 277 mV come from.

A second delay sat in the level shifter. Its bias detector held compare at vss until 13.5 us at tt and 15 us at ss_cold, because the quarter port current out of MRP1 had to charge about 5 um2 of gate on node ready (MRD and MRN).

### Fix

The fourth cut primed vb during the ramp:

| Device | Size | Role |
|---|---|---|
| CP | MIM 3 x 3 um | carries prime up with vdd |
| MIP, MIN | pfet 0.42/1, nfet 0.42/4 | inverter from prime to prime_b |
| MPC | pfet 1/1 | ties vb to vdd while prime_b is low |
| MPN | nfet_01v8_lvt 16/1, drain prime, gate replica, source ref | pulls prime down to ref once M5 carries about a fifth of its operating current |
| MPP, MPS | pfet 1/2 on bias, pfet 1/1 on prime_b | hold prime up after the ramp, cut off once primed |

While prime is high, vb follows the supply, and the pump node and replica follow vb through their diodes. When the replica comes up, MPN pulls prime to ref, prime_b goes to vdd and MPC and MPS turn off. Prime then rests on ref with no voltage across MPN. In the level shifter MRD is now 0.5/0.5 um and MRN 2/0.5 um, the same ratio on a quarter of the gate area.

### Results

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| power_up wake_time_us (at most 5) | 4.16 | 4.31 | 7.99 (no wake within 8 us) |
| power_up wake_edges | 0 | 0 | 0 |
| wake wake_time_us, first burst / in DISCHARGE | 1.86 / 2.37 | 1.74 / 2.17 | 2.56 / 3.39 |
| wake wake_fall_ns | 5.46 | 3.13 | 5.03 |
| false_wake wake_edges | 0 | 0 | 0 |
| false_wake margin_100_mv | 25.36 | 26.29 | 25.65 |
| wake_window margin_250_mv | 27.07 | 34.86 | 12.17 |
| standby i_standby_na | 93.65 | 88.59 | 218.55 |
| wake_trip trip_delay_us | 0.99 | 1.06 | 0.97 |
| bias i_bias_r_na / startup_10us_error_pct | 4.12 / 1.60 | 4.00 / 4.06 | 3.74 / 2.51 |

The power_up row came from `signoff sim signoff/beawick.toml power_up --corner C --samples 0 -j 1` and the rest from `signoff sim signoff/beawick.toml wake false_wake wake_window standby bias wake_trip --corner C --samples 0 -j 1`, both at commit fc60fba for each corner C. All bias rows were met at every corner. Standby is specified at tt only. At ff_hot the core alone draws 132.8 nA of the 218.6 nA. No mismatch runs were made.

With the fourth cut power_up_wake was met at tt and ss_cold and missed at ff_hot, where the previous cut woke 4.05 us after the burst. At ff_hot the bias comes up early (about 5 us), and the charger lifts vb past its level (0.97 V against 0.91 V) before MPN lets go. The overshoot of rx_bias between 8 and 10 us then pushes more current into vb. With the replica already up, both end on ref through M5, so ref sits 36 mV above its level at 12 us (9 mV before). The replica then supplies ref almost fully and ref comes down at only about 8 mV/us. Under the burst hold stays below ref for the first 4 us and ends the run 29.6 mV above it (hold_rise_end_mv), just short of the 30.4 mV trip. In the previous cut vb was still charging when rx_bias overshot, which took up the extra current. The row stays pending.

MIN also draws a standing current, because its gate rests on ref: 0.93 nA at tt, 0.65 nA at ss_cold and 1.10 nA at ff_hot (operating point of the power_up deck). That is why the rectifier reads 30.8 nA in standby at tt. Every other start-up device carries leakage only (MPN 1 pA into ref, MPC and MPS below 1 fA at tt). A source-degenerated MIN removed the current but could no longer pull prime_b down during the ramp, so priming never happened.

### Variants that did not work

These were ngspice runs of the power_up deck on hand-edited netlists, mostly without the burst.
- A charger mirrored from the bias port (48 um2 of PMOS gate) slowed rx_bias itself, and bias_r was still 33 mV off its level at 24 us (tt).
- A short mirror (4/0.15 um) on the bias port charged vb to 1.48 V at tt, and ref went 87 mV high.
- A 5 x 5 um CP released later and left hold 80 to 170 mV below ref at 12 us. With MPN 64 um wide, CP could no longer lift prime and the charger never turned on.
- A weaker charger (0.42/8 um) let vb lag the supply and overshoot later, which left hold 59 mV below ref at 12 us at tt.
- MPN with its source on a ref-gated sink instead of on ref released too late at every corner.
- A charger through an LVT PMOS diode, with a second release from a bias detector, failed at ss_cold, where the detector never released prime.

Four single-device changes to the fourth cut were run afterwards with `signoff sim signoff/beawick.toml power_up --corner C --samples 0 -j 1` on copies of commit 3bb9296. None wakes at ff_hot.

| Change | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| MPC 0.42/4 um | 6.96 | 6.88 | 7.99 |
| MPC 0.42/8 um | 7.56 | 7.74 | 7.99 |
| CP 2 x 2 um | 5.43 | 3.74 | 7.99 (hold 14.7 mV above ref at the end) |
| MPN 24/1 um | 4.61 | 4.35 | 7.99 (hold 30.1 mV above ref at the end) |

In the sign-off run of commit 20c6469 (`.ci/run` on a clean clone) the fourth cut gave 4.16, 4.31 and 7.99 us at tt, ss_cold and ff_hot, and the model bench stopped: its settled rises came out 63.1 mV at 250 mV and 15.5 mV at 150 mV, no n UT between 0.015 and 0.12 V fitted both, and model_agreement and model_mda gave no value. With the third cut the same rises are 66.1 mV and 16.3 mV (the model's description). Bringing the fourth cut back needs the ff_hot overshoot mended and the model's fit checked against it.
