# det_q metastability bench

## How the bench runs

The bench bisects the det time across the gated clock edge, with the first run (det 2.5 ns early) also giving the nominal clock-to-Q. Each run is checked for settling on det_q and on the master latch of its flop, because the master hangs near mid-rail while det_q can already sit at ground. A run has settled when both have stayed beyond 10 % of the same rail for the last 0.3 ns.

| Setting | Value |
| --- | --- |
| Bisection steps after the two bracket runs | 36 (final bracket about 6e-20 s) |
| First run end | 7.5 ns (about 2 ns after the gated edge at ss_cold) |
| Later run ends | the deepest settled clock-to-Q plus 1.5 ns after the edge, rounded up to 0.5 ns, at most 15 ns |
| A run that has not settled | repeated to 15 ns; if still unsettled, the bisection ends there |
| Fit | captured, settled runs from 1e-12 s down to 16 bracket widths from the balance point |

The deck writes every run to det_q_runs.dat, and the post step (benches/det_q_fit.tcl) fits clock-to-Q against the log of the distance and prints tau, T0 and the failure figures. The fit's own tests are in tests/det_q_fit.tcl. The last 16 bracket widths are left out because their distance is known to no better than 3 %.

## Cost and agreement

The old bench ran 45 runs of 15 ns at every corner. The table gives the wall time of `signoff sim signoff/beawick.toml det_q_metastability --corner CORNER --samples 0 -j 1`, one ngspice thread, with the old figures from commit 4446824 and the new ones from commit 2d1353c.

| Corner | Old time (min) | New time (min) | Old tau (ps) | New tau (ps) | Old T0 (ps) | New T0 (ps) | Old log10 wavelets per failure | New |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3 | 1.9 | 44.8 | 44.4 | 7.8 | 7.96 | 87.6 | 88.2 |
| ss_cold | 6 | 2.7 | 431.1 | 432.6 | 5.51 | 5.32 | 11.97 | 11.95 |
| ff_hot | 3.5 | 1.9 | 21.7 | 21.4 | 2.7 | 3.05 | 179.6 | 182.5 |

At ss_cold tau moved by 0.3 % and T0 by 3.4 %. At ff_hot T0 moved by 11 %, which moves the failure figure by 3 decades out of 180. A refit of the old ss_cold runs limited to 1e-18 s gave nearly the same shift (tau 432.7 ps, T0 5.31 ps), so it comes from the shallower depth and not from the shorter runs. Limiting that refit to 1e-17 s would move the failure figure to 12.06 and flip the row, which is why the bisection still reaches about 1e-18 s.

The ss_cold run still costs 2.7 minutes. Most of it is the deep half of the bisection, where every run must last the 5.5 ns before the edge plus up to 8 ns of resolution. Shortening the 4.5 ns lead-in before the clock edge was not tried, because it moves det closer to the release of det_rst and would need its own check of the envelope detector.

## ngspice stop at the end of a run

With the det time at exactly 2.265 ns, a `tran 2p 7n` after `reset` stopped at 7 ns with "Timestep too small ... trouble with node vsrc#branch", so signoff voided the whole run. It was repeatable, came back with a pulse source in place of the PWL, with a 1 kohm source resistance, with gear integration, with reltol 1e-4 and with `minbreak`, and went away for 2.266 ns. The bisection starts from odd bounds (-2.5000317 and +1.4999683 ns), so it never lands on a round time. The same stop came back at ss_cold when run ends followed the deepest clock-to-Q exactly (ends of 7.627 to 7.791 ns in 8 runs), so the ends are now rounded up to 0.5 ns. The cause in ngspice was not found.

## Unsettled runs at ss_cold

The first ss_cold run stopped 4 ns after the edge. Below about 1e-15 s from the balance point det_q had not settled by then, and its "last crossing" was the end of the run, so the fit gave a residual of 357 ps. Runs now last up to 9.5 ns past the edge, which covers the 9 ns settle budget, and an unsettled run stays out of the fit. Between 1e-15 and 1e-20 s the clock-to-Q lies on one line with tau of about 430 ps, ten times its tt value.

## Attempt: det_q in a flop without reset

The dfrtp_1 misses det_q_failure and det_q_tau at ss_cold. Its master latch has the reset transistor in series in its feedback, so a flop without reset was measured in its place, with the same bench and every load of det_q unchanged. Only the flop instance and the probed master node (a_634_159 in dfxtp_1 and dfxtp_2) were changed, in a copy of the deck outside the project, and each was run at ss_cold alone with `signoff sim ... det_q_metastability --corner ss_cold --samples 0 -j 1` at commit 2d1353c.

| Flop at det_q | tcq0 (ps) | tau (ps) | T0 (ps) | log10 wavelets per failure | det_q_tau (at most 289 ps) | det_q_failure (at least 12) |
| --- | --- | --- | --- | --- | --- | --- |
| dfrtp_1 (as built) | 656 | 432.6 | 5.32 | 11.95 | missed | missed |
| dfxtp_1 | 666 | 424.5 | 2.53 | 12.42 | missed | met |
| dfxtp_2 | 640 | 428.8 | 2.49 | 12.37 | missed | met |

Without the reset the window halves, which lifts the failure figure over 1e12, but tau barely moves. tau is set by the master latch, and the kit gives every dfxtp size the same master (0.75 and 0.64 um inverter), so a larger size only changes the output stage. No flop meets det_q_tau at ss_cold, so rtl/rx_sequencer.sv was left as it is. tt and ff_hot were not run for the dfxtp cells.

The other cure in the design review, sampling det_q for det_cleared a full cycle later, was not tried here.

## Second attempt: det_q without reset in the product

det_q now has no reset in rtl/rx_sequencer.sv, so synthesis puts it in a dfxtp_1 (`make synth` and the OpenROAD flow's final netlist both do). A reset is not needed there. det_q only matters in ARMED, and PRECHARGE clocks a 0 into it five times before ARMED reads it. While rst_n is low every output is held by the state flops, so the Icarus reset test still sees no unknown output. The bench instantiates dfxtp_1 at det_q and starts its slave at 0 with an `.ic`, because without a reset the operating point can otherwise leave det_q high before the first edge (it did at tt, and the bisection then found no bracket).

| Corner | tcq0 (ps) | tau (ps) | T0 (ps) | log10 wavelets per failure | cleared_misses |
| --- | --- | --- | --- | --- | --- |
| tt | 326 | 44.8 | 6.8 | 87.6 | 0 |
| ss_cold | 666 | 424.4 | 2.54 | 12.42 | 0 |
| ff_hot | 202 | 20.8 | 2.4 | 187.4 | 0 |

Runs: `signoff sim signoff/beawick.toml det_q_metastability --corner CORNER --samples 0 -j 1` on the change, before commit. det_q_failure is now met at every corner. det_q_tau is not, and cannot be with the kit's flops: tau belongs to the master latch, and the kit's SPICE netlists give one master inverter to every drive strength of a flop type: 0.75 um PMOS and 0.64 um NMOS in dfxtp_1, dfxtp_2 and dfxtp_4, and 0.84 um and 0.64 um in dfrtp_1, dfrtp_2 and dfrtp_4. A stronger output stage does not touch tau.
