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

The reference draws 22.6 nA at tt against 5 nA in the standby budget (25.9 nA since MS4 was added, see the note on the restart after a power-down). A start-up that injects a bounded current, rather than driving ng from vdd, would leave less overshoot to ring out and could let the loop run nearer 15 nA.

## Starting lower in the ramp (open)

The power-up budget wants bias_r at 90% of its settled value by the time vdd passes 1.3 V, on a 10 us and on a 1 ms ramp. The bench now prints that supply as vdd_90pct_10us_v and vdd_90pct_1ms_v. On the cell of d286f71 the 1 ms figure reads 1.52 V at tt, 1.43 V at ss_cold, 1.67 V at ff_hot and 1.34 V at ff, 1.62 V, 70 C (`signoff sim signoff/beawick.toml bias --corner C -j 2`, no samples).

### Cause

It is not headroom. A .dc sweep of the loop down from the corner's vdd keeps bias_r near its plateau down to 1.2 V at tt, 1.3 V at ss_cold and 1.1 V at ff_hot. Above that knee bias_r rises by about 40% per volt, and at ff_hot the settled value is read at 1.98 V, so the 90% point lands at 1.67 V. The slope comes from drains that follow vdd while their partners' do not. MNA and MNC (drains on pa and pg) drift against the diode MNB by 6 to 7% from 1.4 to 2.0 V at tt, MP4's source-drain voltage follows vdd, and MOR and MOL drift against MND by 7%.

### Cuts

These ran as scratch decks (build/x, not kept) made of the bias bench's own header, `.spiceinit` and loads, with a 10 us and a 1 ms ramp and a .dc sweep, seed 1, no mismatch, each a change to the cell of d286f71. e10 is the bench's startup_10us_error_pct and v90 the 1 ms figure.

| Cut | v90 tt / ff_hot, V | e10 tt / ff_hot | Verdict |
|---|---|---|---|
| d286f71 as it stands | 1.52 / 1.67 | 1.6% / 2.5% | reference |
| loop mirror L 8 to 16 um | 1.52 / 1.67 | 20.3% / 26.8% | no gain, slow |
| output mirror L 4 to 8 um | 1.51 / 1.66 | 5.6% / 1.9% | no gain, bias_r not at 90% by the end of the 10 us ramp |
| cascode on MP4 (pfet_01v8_hvt 2 x 1/1 um, gate on pg) | 1.49 / 1.61 | 3.3% / 1.0% | small gain, own current 20.8 nA at tt |
| the cascode, every NMOS mirror device as a self-cascode (top 4/1 um per unit) | 1.36 / 1.32 | 17.3% / 29.9% | slope fixed, start-up far too slow, bias_r 3.25 nA at tt |
| the cascode, loop mirror only as a self-cascode (top 4/1 um) | 1.37 / 1.35 | 13.7% / 23.2% | the loop mirror carries most of the slope |
| the cascode, output mirror only as a self-cascode (top 4/1 um) | 1.46 / 1.46 | 6.6% / 1.6% | not at 90% by the end of the 10 us ramp at tt |
| the cascode, loop mirror self-cascode with small tops (1/0.5 um) | 1.48 / 1.46 | 2.2% / 9.0% | too little gain, ff_hot marginal |
| the same with the output mirror too (1/0.5 um) | 1.48 / 1.43 | 2.4% / 9.5% | too little gain, ff_hot marginal |

A self-cascoded loop mirror flattens the slope, but its top devices load ng, the loop settles more slowly and the 10 us start-up fails. The next cut should keep MNA's and MNC's drains still without adding gate area on ng, for example a cascode on those two drains biased from the pair's side, together with the cascode on MP4, and then check the 10 us start-up and the 20-sample spread at every corner.

With this cell, `signoff sim signoff/beawick.toml power_up --corner ss_cold --out build/pu` gave wake_edges 0 and wake_time_us 7.99 (power_up_wake missed, 5 us allowed). That time is a crossing at 19.99 us, 10 ns before the run ends, and the hold's rise read -275 mV at 20 us (hold_rise_end_mv -275.44), so the burst did not wake the receiver within the run.
