* Antenna alone: a step of 0.1/kchan must give a 100 mV first peak at rx_in
.include ../../benches/channel.sp
vtx tx 0 pwl(0 0 10n 0 10.5n {0.1/kchan})
xchannel tx rx_in channel
.tran 5p 30n
.control
run
meas tran first_peak max v(rx_in) from=10n to=12n
.endc
.end
