*ng_script
* Trip of the sample under test: hold ramped up slowly from below ref, with the burst
* already turned off by the deck. A DC sweep cannot find it, because ngspice in HSPICE
* mode solves every DC point afresh and loses the level shifter's state. At 0.025 mV/us
* the ramp reads about 0.6 mV above the static trip.
* wake_clr is pulsed for the first microsecond, so a wake left high by the deck's own
* burst is cleared, and the trip is read only once wake has been seen low.
let supply = v(vdd)[length(v(vdd)) - 1]
alter rsource = 1k
alter @vclr[pwl] = [ 0 0 1u 0 1.0005u $&supply 3m $&supply ]
alter @vsweep[pwl] = [ 0 -10m 2u -10m 22u 10m 2.822m 80m ]
tran 10n 2.822m 0 500n
let trip_level = v(wake) - v(vdd)/2
meas tran cleared_wake find v(wake) at=1.9u
meas tran supply_now find v(vdd) at=1.9u
if cleared_wake lt supply_now/2
  meas tran trip_at find v(sweep) when trip_level=0 rise=1 from=1.9u
  let trip_mv = trip_at * 1e3
  echo "trip_mv = $&trip_mv"
else
  echo "wake still high after wake_clr, no trip read"
end
setplot tran1
