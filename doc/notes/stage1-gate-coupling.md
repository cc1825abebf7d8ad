# Stage 1 gate coupled to out and skew in the first layout

With the first drawn core extracted, the rising 100 mV wavelet never fired det at ss_cold and the packet lost 20 of 32 bits there. In the first stage 1 layout the gate track ran between the out and skew tracks above and below the rows, and the three metal3 jumpers stood side by side at the right edge. Magic extracted 6.2 fF from gate to out, which acts as a Miller capacitance across an inverter with a gain of 10 to 15, and 5.0 fF from gate to skew, which added to the 13 fF skew capacitor and raised the static skew to 30.1 mV at tt (skew bench).

Gate now lives on the middle track alone. The drains on it (M5, M3 and M4) reach that track on short metal3 jumpers from their own stripes, so the top and bottom gate tracks and the long gate jumper are gone. M1 and M2 have their out stripes at one x beyond the end of the gate track, so out is short and never runs beside gate. Gate to out dropped to 0.80 fF and gate to skew to 0.63 fF, and out carries 9.2 fF of wiring instead of 13.4 fF.

The extracted skew then came out slightly below the schematic (17.5 mV at ss_cold), so the skew PMOS went from 1.6 to 1.65 um, which gives 18.0, 21.8 and 27.1 mV at ss_cold, tt and ff_hot (skew bench, extracted layout). A skew at the middle of its 17 to 36 mV window (W = 1.95 um, 21.2 to 31.8 mV) raised the smallest rising wavelet at tt from 67 to 76 mV on the extracted core, so the skew is kept near the bottom of its window.

## The middle stage, and what is left

The middle stage had the same fault: its gate track ran beside out and extracted 4.5 fF from gate to out, whose Miller capacitance loads stage 1's output through the 5 um coupling MIM. Its gate now also sits on the middle track alone, reached by metal3 jumpers (1.17 fF from gate to out). The smallest rising wavelet that fires det, on the extracted core at ss_cold (wavelet bench, nominal), went through three drawings:

| Drawing | ss_cold | tt | ff_hot |
|---|---|---|---|
| first drawn core | no value (a 100 mV rising wavelet did not fire) | | |
| stage 1 rewired | 99.6 mV | 67.3 mV | 63.3 mV |
| stage 1 and the middle stage rewired | 81.1 mV | 59.6 mV | 57.7 mV |

The schematic gives 46.6 mV at ss_cold, so about 35 mV is still lost to the drawn wiring there. The remaining wiring puts 6.2 fF from stage 1's gate to vss, 7.3 fF on stage 1's out and 4.4 fF from the middle stage's gate to vss, which together slow stage 1's output pole at ss_cold. The skew_transient row (70 mV at every corner) stays in the pending list until the cells are drawn tighter.
