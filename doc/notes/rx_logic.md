# rx_logic notes

## Latch clear with wake still high

Clearing the wake latch only while the second synchroniser flop is high and busy is high makes it a loop when wake stays high through a frame. The clear drops two cycles after the latch does, the latch sets again, and the synchronised wake runs with a four-cycle period, so the exit decision at the end of DISCHARGE reads a random phase. This was found while writing the RTL, before any run. The sequencer now holds the clear from the cycle after PRECHARGE starts and lets it go 4 cycles before the end of DISCHARGE, so the decision reads wake as it stands then.

## Clock gate delay

and2_1 driving the 60 fF clock tree estimate puts the gated edge 0.56 ns behind clk at tt. A wake edge placed 0.1 ns after the clk edge at the pin therefore lands ahead of the gated edge. The clock_gate bench places the det setup cases against the gated edge (measured from the gated clock node), not against clk.

## Bench detector

A det pulse of fixed width from a source either misses the next edge or is sampled twice, and two samples are the stuck-detector exit. The clock_gate bench now sets a nor2 latch that det_rst clears, as the envelope detector does, so a det edge at the setup limit gives exactly one capture at one edge or the next.

## ngspice control language

In `.control`, `>` and `<` are redirections, so comparisons must be written `gt` and `lt`. Deck parameters such as `vdd` are not vectors there; the bench takes half the supply from `mean(v(vdd))`.
