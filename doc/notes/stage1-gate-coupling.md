# Stage 1 gate coupled to out and skew in the first layout

With the first drawn core extracted, the rising 100 mV wavelet never fired det at ss_cold and the packet lost 20 of 32 bits there. In the first stage 1 layout the gate track ran between the out and skew tracks above and below the rows, and the three metal3 jumpers stood side by side at the right edge. Magic extracted 6.2 fF from gate to out, which acts as a Miller capacitance across an inverter with a gain of 10 to 15, and 5.0 fF from gate to skew, which added to the 13 fF skew capacitor and raised the static skew to 30.1 mV at tt (skew bench).

Gate now lives on the middle track alone. The drains on it (M5, M3 and M4) reach that track on short metal3 jumpers from their own stripes, so the top and bottom gate tracks and the long gate jumper are gone. M1 and M2 have their out stripes at one x beyond the end of the gate track, so out is short and never runs beside gate. Gate to out dropped to 0.80 fF and gate to skew to 0.63 fF, and out carries 9.2 fF of wiring instead of 13.4 fF.

The extracted skew then came out slightly below the schematic (17.5 mV at ss_cold), so the skew PMOS went from 1.6 to 1.65 um, which gives 18.0, 21.8 and 27.1 mV at ss_cold, tt and ff_hot (skew bench, extracted layout). A skew at the middle of its 17 to 36 mV window (W = 1.95 um, 21.2 to 31.8 mV) raised the smallest rising wavelet at tt from 67 to 76 mV on the extracted core, so the skew is kept near the bottom of its window.
