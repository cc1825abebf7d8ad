# Filter MOS capacitor with m= added nothing

The first cut of each supply filter put an nfet_01v8 (W = L = 5 um, m=340) in parallel with the MIM capacitor. The precharge bench measured a filter time constant of 9.1 ns at tt, which is exactly what the MIM alone gives with the 205 ohm resistor, so the MOS part did not count at all. We did not chase whether `m` on the kit subcircuit was dropped or the gate capacitance was lost some other way. The filters now use one MIM capacitor each (264 um and 188 um square), and the bench prints the measured time constant so a missing capacitor shows at once. A MOS capacitor under the MIM can come back in the layout, checked the same way.
