# Slow first buffer lost short pulses

The first buffer after stage 3 was drawn at L = 0.5 um to limit its current while stage 3 sits at its trip during precharge. At a 44 mV wavelet the chain swung stage 3 down to 0.33 V for a few hundred picoseconds, but the slow buffer never moved the detector input, so the smallest wavelet that fired was 50.6 mV at tt. The buffer is now L = 0.15 um, the hold capacitor shrank from 4 um to 2.5 um square and the rectifier widened to 2 um, which gives 43.6 mV. The price is about 100 uA in that buffer during precharge and SETTLE only, because stage 3 rests at a rail while armed.
