*ng_script
* Trip of the sample under test: hold ramped up slowly from below ref, with the burst
* already turned off by the deck. A DC sweep cannot find it, because ngspice in HSPICE
* mode solves every DC point afresh and loses the level shifter's state. At 0.025 mV/us
* the ramp reads about 0.6 mV above the static trip.
alter rsource = 1k
alter @vsweep[pwl] = [ 0 -10m 2u -10m 22u 10m 2.822m 80m ]
tran 10n 2.822m 0 500n
let trip_level = v(wake) - v(vdd)/2
meas tran trip_at find v(sweep) when trip_level=0 rise=1
let trip_mv = trip_at * 1e3
echo "trip_mv = $&trip_mv"
setplot tran1
