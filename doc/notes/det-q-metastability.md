# det_q metastability bench

## ngspice stop at the end of a run

With the det time at exactly 2.265 ns, a `tran 2p 7n` after `reset` stopped at 7 ns with "Timestep too small ... trouble with node vsrc#branch", so signoff voided the whole run. It was repeatable, came back with a pulse source in place of the PWL, with a 1 kohm source resistance, with gear integration, with reltol 1e-4 and with `minbreak`, and went away for 2.266 ns. The bisection now starts from odd bounds (-2.5000317 and +1.4999683 ns), so it never lands on a round time. The cause in ngspice was not found.

## Unsettled runs at ss_cold

The first ss_cold run stopped 4 ns after the edge. Below about 1e-15 s from the balance point det_q had not settled by then, and its "last crossing" was the end of the run, so the fit gave a residual of 357 ps. The runs now go 9.5 ns past the edge, which covers the 9 ns settle budget, and a run whose det_q has not settled 0.3 ns before the end stays out of the fit. Between 1e-15 and 1e-20 s the clock-to-Q then lies on one line with tau of about 430 ps, ten times its tt value.

## Result at ss_cold

At ss_cold the flop gives one failure in 1e11.97 wavelets, just short of the det_q_failure row's 1e12. The RTL was left as it is. The design review (section "Review of the sequencer as built", finding S3) gives the figures at each corner and two cures.
