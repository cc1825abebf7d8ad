* Near-field channel: transmitter step behind 50 ohm, 1 pF coupling, receive antenna tank

* First peak at rx_in per volt of transmitter step, antenna alone (tests/cases/channel_amplitude.sp)
.param kchan=0.05345

.subckt channel tx rx_in
rsource tx tx_out 50
ccouple tx_out rx_in 1p
* Tank: 10 nH, 9 pF, 160 ohm rings at about 500 MHz with a Q of 5
lantenna rx_in 0 10n
cantenna rx_in 0 9p
rantenna rx_in 0 160
.ends
