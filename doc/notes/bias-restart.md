# rx_bias did not restart after a short power-down on a slow ramp

## What failed

With vdd up on a 1 ms ramp, 40 us at vdd, down in 1 us, 10 us at 0 V and back up on a 1 ms ramp, bias_r read 0.092 nA at tt 40 us after the return ramp, against 4.17 nA before the power-down, and a 250 mV burst 40 us after the ramp gave no wake within 8 us (power_cycle, nominal, read as 7.99 us). A scratch deck of rx_bias alone (below) gave 0.077 nA against 4.00 nA at ss_cold. ff_hot restarted, and so did every corner on a 10 us return ramp.

## Cause

Node s keeps its charge on CS. As vdd falls, MS2's drain junction clamps s about half a volt above vdd, and MS3 leaks only picoamperes, so at the end of the 10 us at 0 V s still sat at 0.43 V (tt) and 0.50 V (ss_cold). The mirror's gate node ng also kept about 0.35 V. On the return ramp the loop therefore runs weakly from the start, and MS2's small copy of it is enough to carry s up with vdd, about 0.35 V under it. MS1 never gets the gate drive that the start-up relies on, and the loop creeps up on leakage. The first ramp works only because every node starts at 0 V.

## Fix

MS4 (pfet_01v8_lvt 2/0.35 um) and MS5 (1/0.35 um), gates on vdd, empty s and ng into vss once vdd falls below them. Running, both are off; MS4 leaks enough to take MS2's copy current, about 3.3 nA at tt and 5.2 nA at ff_hot, which the reference's own current now includes (25.9 nA at tt against 22.6 nA, bias bench).

power_cycle, nominal, with the fix: s at the return is 4 mV (tt), 98 mV (ss_cold) and under 1 uV (ff_hot). On the 1 ms return ramp bias_r is back to its value before the power-down within 0.01% at each corner, and the burst wakes the receiver in 2.11 us (tt), 1.89 us (ss_cold) and 3.07 us (ff_hot). On the 10 us return ramp bias_r is within 0.8%, and the bias bench moved by under 0.3 points at each corner.

## What else was tried

Scratch decks of rx_bias alone through the same cycle (build/x, not kept), each cell driving the bias bench's diode loads, nominal, at tt, ss_cold and ff_hot:

| Cut | s at the return, V (tt / ss_cold / ff_hot) | Restarts on the 1 ms ramp |
|---|---|---|
| as before | 0.42 / 0.49 / 0.29 | ff_hot only |
| MS4 only, pfet_01v8 1/0.15 um | 0.14 / 0.25 / 0.007 | not at ss_cold |
| MS4 only, pfet_01v8 4/0.15 um | 0.13 / 0.24 / 0.001 | not at ss_cold |
| MS4 only, pfet_01v8_hvt 1/0.15 um | 0.32 / 0.42 / 0.17 | ff_hot only |
| MS4 only, pfet_01v8_lvt 1/0.35 um | 0.006 / 0.11 / 0 | yes |
| MS4 only, pfet_01v8_lvt 2/0.35 um | 0.001 / 0.087 / 0 | yes |
| MS4 only, pfet_01v8_lvt 0.42/0.5 um | 0.07 / 0.20 / 0 | not at ss_cold |
| MS5 only (ng emptied, s kept) | 0.40 / 0.48 / 0.28 | not at ss_cold |

With s forced to a set level through an ideal switch while vdd was under 50 mV, ss_cold restarted with s at 0.10 V and not at 0.15 V. Once ng was emptied as well, it restarted with s at up to 0.35 V. MS4 alone would leave only a few tens of millivolts between the level it reaches at ss_cold and the level that fails, so MS5 stays in. A shorter or higher-threshold MS4 leaks less while running but leaves s too high at ss_cold.
