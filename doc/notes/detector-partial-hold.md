# Detector slow on a partly charged hold

Near the smallest firing amplitude the chain gives a pulse of about 0.2 ns at the detector input, which charges the hold capacitor only to about 0.62 V. The shaping inverter had a standard-Vt NMOS, so at tt det took about 20 ns to rise and the wavelet bench still counted it because its window was 20 ns long. The shaping NMOS is now LVT and 2 um wide, which fires det within 1 ns of the pulse, and the bench counts a wavelet only when det rises within 10 ns of its edge. The smallest firing amplitude did not move (43.6 mV at tt), because below it the chain itself no longer fires. The limit there is stage 2, which rests near a rail after release and must slew half the supply within one lobe.
