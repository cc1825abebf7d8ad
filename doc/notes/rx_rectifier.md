# rx_rectifier: the hold does not build up at 250 mV

## Too little forward current

A diode-connected nfet_01v8_lvt at L = 0.15 um carries about 60 pA per micron of width at 200 mV and 220 pA at 250 mV (DC sweep of one device at tt). Only the top 30 mV or so of each lobe conducts, for about 0.3 ns, so a wavelet moves about 0.05 aC per micron. The same micron adds about 1 fF of junction and overlap capacitance to the pump and hold nodes, so the hold gains well under 0.1 mV a wavelet, a few millivolts over the 72 wavelets before 4.6 us. The wake bench at tt gives a hold of -0.3 mV at 4.6 us. The same deck with the burst raised to 0.75 V gives 281 mV at 4.6 us, and at 0.5 V it gives 17 mV.

Wider diodes or a smaller hold capacitor do not help, because the diodes' own capacitance grows with their width. The fix needs the rectifying gates biased near threshold (a threshold-compensated rectifier), which takes a bias or supply port that rx_rectifier does not have, or a larger wake amplitude. Neither is done here.

## Time step drift

With a 0.1 ns step a small hold node drifts negative by one or two millivolts a wavelet. This is integration error, not leakage: one W = 10 um diode on an 8 fF hold, four wavelets, gave -4.5 mV at a 10 ps step, -1.9 mV at 2 ps and -1.0 mV at 1 ps. A hold figure at the millivolt level needs a step of 1 ps or less through the wavelets, which makes the 11 us runs far too slow for CI, so the wake benches keep 0.1 ns and their hold figures carry this error.
