# Kit: narrow pfet_01v8 fingers at 1 um length have broken model bins

The first short bias mirrors used 0.5 um fingers of pfet_01v8 at L = 1 um (W = 1.5 um in 3 fingers, 4 um in 8). With the model check on, ngspice stops on them with a negative mobility or saturation velocity at 25 C ("u0 at current temperature ... is not positive"), and W = 6 um in 6 fingers of 1 um fails the same way. The sign-off runs set ng_nomodcheck, so such a device simulates without a warning. Each size of pfet_01v8 that we use is now checked in a one-device run with the model check on, and the mirrors use fingers of 1 um (6 single devices for MB2, 3 and 8 fingers for MT and MG3).
