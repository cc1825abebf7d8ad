# Stage-1 current stepped at release

With the stage-1 NMOS at L = 0.25 um, vdda1 rose by 2.1 mV at tt and 4.5 mV at ff_hot once the skew moved the gate off its trip, against a target of 1 mV. The cause is the unequal intrinsic gain of the two devices (about 32 for the NMOS and 10 for the PMOS), so a small input step changes the current to first order. Shortening the NMOS to L = 0.15 um (W = 2.6 um) brings the two near 12 and 10, and the step is now 0.2 mV or less at every corner. The stage gain fell from 17 to 11 at tt, which also shortened tau1 to 0.11 ns.
