* Level shifter trip: hold swept slowly upward from the rectifier's own ref

.param source_ohms=1meg

vsupply vdd 0 {vdd}

* rectifier for its ref only, its hold left alone
xrectifier vdd 0 hold_rectifier ref 0 0 rx_rectifier

* hold = ref + sweep, through a source resistance
vsweep sweep 0 0
ehold hold_source 0 vol='v(ref) + v(sweep)'
rsource hold_source hold {source_ohms}
vshifter vdd vdd_shifter 0
xshifter vdd_shifter 0 hold ref 0 wake rx_level_shifter

.control
set num_threads=1
dc vsweep -0.05 0.15 0.001
let wake_level = v(wake) - v(vdd)/2
meas dc trip_at find v(sweep) when wake_level=0 rise=1
let trip_mv = trip_at*1e3
echo "trip_mv = $&trip_mv"
meas dc ref_level find v(ref) at=0
let ref_mv = ref_level*1e3
echo "ref_mv = $&ref_mv"
meas dc shifter_current find i(vshifter) at=0
let shifter_na = shifter_current*1e9
echo "i_shifter_dc_na = $&shifter_na"
.endc
.end
