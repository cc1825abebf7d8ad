* Level shifter trip: hold ramped up from the rectifier's own ref, then stepped across the trip

.param

vsupply vdd 0 {vdd}

xbias vdd 0 bias_r bias_l rx_bias

* rectifier for its ref only, its hold left alone
xrectifier vdd 0 hold_rectifier ref 0 bias_r 0 rx_rectifier

* hold = ref + sweep + step, through a source resistance
vsweep sweep 0 pwl(0 -10m 2u -10m 22u 10m 2.822m 80m)
vstep step 0 pulse(0 0 2u 1n 1n 10u 20u)
ehold hold_source 0 vol='v(ref) + v(sweep) + v(step)'
rsource hold_source hold 1meg
vshifter vdd vdd_shifter 0
xshifter vdd_shifter 0 hold ref 0 bias_l wake rx_level_shifter
chold hold 0 100f

.control
set num_threads=1
save v(sweep) v(ref) v(hold) v(wake) v(vdd) i(vshifter)

* Trip: hold ramped up slowly from below ref. A DC sweep cannot find it, because ngspice in
* HSPICE mode solves every DC point afresh and loses the level shifter's state. At
* 0.025 mV/us the ramp reads about 0.6 mV above the static trip.
tran 10n 2.822m 0 500n
let wake_level = v(wake) - v(vdd)/2
meas tran trip_at find v(sweep) when wake_level=0 rise=1
let trip_mv = trip_at*1e3
echo "trip_mv = $&trip_mv"
meas tran ref_level find v(ref) at=2u
let ref_mv = ref_level*1e3
echo "ref_mv = $&ref_mv"
meas tran shifter_current avg i(vshifter) from=1u to=2u
let shifter_na = shifter_current*1e9
echo "i_shifter_dc_na = $&shifter_na"

* From 4 sigma below the trip to 4 sigma above it at 2 us. Sigma is that of the trip less
* the resting hold over the false_wake samples.
let sigma = 3e-3
let start = trip_at - 4*sigma
let step_size = 8*sigma
alter @vsweep[pwl] = [ 0 $&start 1 $&start ]
alter @vstep[pulse] = [ 0 $&step_size 2u 1n 1n 10u 20u ]
tran 2n 8u
let wake_level = v(wake) - v(vdd)/2 + 10*(time gt 7.99e-6)
meas tran wake_at when wake_level=0 rise=1 from=2u
let trip_delay_us = (wake_at - 2e-6)*1e6
echo "trip_delay_us = $&trip_delay_us"
meas tran below_peak max v(wake) from=0.5u to=2u
echo "wake_below_trip = $&below_peak"
.endc
.end
