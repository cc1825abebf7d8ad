# rx_bias: thick-oxide chain and a slow start-up, fixed by a thin-oxide loop at 21 nA

## What failed

The first cut set its current with a self-cascode of 13 thick-oxide pfet_g5v0d10v5, while the receiver must use 1.8 V devices. Its loop ran at about 1 nA a branch, and 20 us after a 10 us ramp of vdd bias_r was still 14.4% off its settled value at ss_cold and 21.6% at ff_hot (bias bench with its earlier 1 us step, 10% allowed). Over 20 mismatch samples at tt bias_r spread by 18% (sigma).

## Cause

Every node of the loop settles with C/gm, and the loop's positive feedback stretches that time by 1/(1 - G), where G is its gain at the operating point. The same factor multiplies each device's threshold mismatch into the current. The slowest node is the self-cascode's gate pg, which carries the whole chain. At a fixed inversion level its time constant goes as the square of the chain's length, and thin oxide makes it worse, because it has about three times the gate capacitance per area and needs more squares for the same current. A thin-oxide hvt chain with the first cut's ratios needed 13 x 0.42/20 um for 7 nA of bias_r, and its 10 us start-up was still 35% off at tt (1 us step).

## Fix

We spend current in the loop and keep the chain short. The chain is 13 pfet_01v8_hvt of 0.42/10 um, and the loop carries 20.6 nA at tt. Branch A gets four times branch B, so the pair's gate node pa settles in about 1 us with only 8 units on MP4. The output copy runs at 1.9 nA into a short mirror (L 4 um), so that node no settles within the ramp. The start-up is the first cut's, with the same sizes.

Bias bench: 1.6% at tt, 4.1% at ss_cold and 2.5% at ff_hot after the 10 us ramp, and 0.05 to 0.07% after the 1 ms ramp. Over 20 samples at tt, bias_r spreads by 14.7% and the worst 10 us start-up is 3.3%. Twelve samples each at ss_cold and at ff_hot gave a worst start-up of 6.1% and 5.7%.

## What else was tried

These runs used the bench's earlier 1 us cap on the time step (see below), so their 10 us start-up figures are a few points off. They were large enough that this does not change the conclusions.

- Equal branches (A = B = C, a 16-unit pair) at 15 nA: 49% after the 10 us ramp at tt and 26% sigma over 20 samples, because ng and pa each carry the gate area of every device at one branch's current.
- A shorter saturated part (1 or 2 devices against 8 in triode) shortens the chain to 20 to 55 um but brings G close to one. bias_r spread by 44 to 65% over 20 samples at tt, and the loop settled more slowly, not faster.
- An output copy of 1 nA into a large output diode (L 16 um): the loop was close to its operating point 20 us after the ramp, but bias_r stayed near zero until 50 us at tt.
- About 40 loops sized for 15 nA (mirror ratios, pair ratio, unit lengths and start-up sizes, each chain length fitted to 15 nA at tt). None met the 10 us start-up with margin at all three corners. The best reached 8 to 9% at one corner, and the figure moved by tens of percent between neighbouring start-up sizes, so we did not take a marginal pass.

## Bench time step

The bias bench capped the transient step at 1 us. After the 10 us ramp the loop rings for a few microseconds, and halving the cap moved startup_10us_error_pct by up to 3.7 points (7.6% against 4.1% at ss_cold). The bench now caps the step at 0.25 us, which lies within 0.3 points of a 0.1 us run at every corner and costs about 7 s a corner.

## Still open

The reference draws 22.6 nA at tt against 5 nA in the standby budget. A start-up that injects a bounded current, rather than driving ng from vdd, would leave less overshoot to ring out and could let the loop run nearer 15 nA.
