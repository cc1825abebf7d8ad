* Antenna alone: a step of 0.1/kchan must give a 100 mV largest excursion at rx_in
.include ../../benches/channel.sp
vtx tx 0 pwl(0 0 10n 0 10.5n {0.1/kchan})
xchannel tx rx_in channel
.tran 5p 30n
.control
run
meas tran lobe_max max v(rx_in) from=10n to=30n
meas tran lobe_min min v(rx_in) from=10n to=30n
let excursion = max(abs(lobe_max), abs(lobe_min))
echo "largest_excursion = $&excursion"
echo "first_lobe = $&lobe_max"
.endc
.end
