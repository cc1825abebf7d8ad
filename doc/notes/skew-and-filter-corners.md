# Skew and filter limits at the corners

With a 1.5 um skew capacitor the static skew was 20.5 mV at tt but 16.6 mV at ss_cold, under the 17 mV floor. The skew charge follows vdda1 and the part of the swing over which the PMOS is inverted, so it grows from ss_cold to ff_hot by about 1.5 times. The capacitor is now 1.6 um wide after the first buffer was sped up (18.6, 22.6 and 28.2 mV), which keeps the smallest wavelet at tt under 45 mV. At ff_hot the low resistor and capacitor corners brought the filter time constant to 17.7 ns, so the MIM capacitors were enlarged until ff_hot gives 20.6 ns. The settling bound still holds at tt, where the filters are at about 26 ns.
