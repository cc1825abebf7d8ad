# rx_rectifier: the passive hold does not build up at 250 mV

## Too little forward current

A diode-connected nfet_01v8_lvt at L = 0.15 um carries about 60 pA per micron of width at 200 mV and 220 pA at 250 mV (DC sweep of one device at tt). Only the top 30 mV or so of each lobe conducts, for about 0.3 ns, so a wavelet moves about 0.05 aC per micron. The same micron adds about 1 fF of junction and overlap capacitance to the pump and hold nodes, so the hold gains well under 0.1 mV a wavelet, a few millivolts over the 72 wavelets before 4.6 us. The wake bench at tt gives a hold of -0.3 mV at 4.6 us. The same deck with the burst raised to 0.75 V gives 281 mV at 4.6 us, and at 0.5 V it gives 17 mV.

Wider diodes or a smaller hold capacitor do not help, because the diodes' own capacitance grows with their width.

## Fix: bias the diodes

We now run a few nanoamperes through the two diodes and let the hold sit on an NMOS sink that copies a replica branch of like devices. The cell takes vdd for the bias and hands its ref node to the level shifter, which compares hold with ref. A wavelet raises the time average of each diode's exponential current, so at constant current the drop across the pair falls and hold rises above ref by a few n kT/q. The rise does not depend on the threshold, and the bias current sets only the speed. At tt the wake bench gives 77.6 mV of hold above ref at 4.6 us and a wake 1.98 us after the burst starts, and false_wake gives a settled rise of 0.6 to 46 mV over its first mismatch samples against a 30.5 mV trip (wake_trip).

The replica's diodes are minimum length, because longer ones (W = 2 um, L = 0.5 um) add so much gate charge that a 250 mV burst raised the hold by only 15 mV in a trial run. Their small area is also why the mismatch spread of hold against ref is about 20 mV, which the no_wake_100mv row must still be shown to cover.

## Time step drift

With a 0.1 ns step and the trapezoidal rule a small hold node drifts negative by one or two millivolts a wavelet. This is integration error, not leakage: one W = 10 um diode on an 8 fF hold, four wavelets, gave -4.5 mV at a 10 ps step, -1.9 mV at 2 ps and -1.0 mV at 1 ps. In a trial of the biased doubler under a 100 mV burst, the trapezoidal rule gave a hold 4 mV below ref while Gear integration gave 2.2 mV above it (3.1 mV with trapezoidal at reltol 1e-4). Every bench that carries the rectifier therefore runs with method=gear.
