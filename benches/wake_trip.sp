Beawick level shifter trip, hold swept slowly upward

.param source_ohms=1meg
vsupply vdd 0 {vdd}
vhold hold_source 0 0
rsource hold_source hold {source_ohms}
xshifter vdd 0 hold wake rx_level_shifter

.control
set num_threads=1
dc vhold 0 0.3 0.001
let wake_level = v(wake) - v(vdd)/2
let trip_at = 1
meas dc trip_at find v(hold) when wake_level=0 rise=1
let trip_mv = trip_at*1e3
echo "trip_mv = $&trip_mv"
meas dc supply_current find i(vsupply) at=0
let standby_na = -supply_current*1e9
echo "i_shifter_dc_na = $&standby_na"
.endc
.end
