* Near-field channel: transmitter step behind 50 ohm, 1 pF coupling, receive antenna tank

* Largest excursion at rx_in per volt of transmitter step, antenna alone (tests/cases/channel_amplitude.sp).
* The 0.5 ns edge ends a quarter period in, so the second lobe is the largest.
.param kchan=0.0649

.subckt channel tx rx_in
rsource tx tx_out 50
ccouple tx_out rx_in 1p
* tank of 10 nH, 9 pF, 160 ohm: about 500 MHz, Q near 5 with the coupling
lantenna rx_in 0 10n
cantenna rx_in 0 9p
rantenna rx_in 0 160
.ends
