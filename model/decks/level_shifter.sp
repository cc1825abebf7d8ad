* Level shifter trip from a slow ramp of hold, 0.025 mV/us from 10 mV below ref
*
* The shifter keeps its decision, so a DC sweep, which solves every point afresh under
* ngbehavior=hsa, loses the state. The ramp is slow beside its microsecond decision time.

vsupply vdd 0 {vdd}
xbias vdd 0 bias_r bias_l rx_bias
xrectifier vdd 0 hold_rectifier ref 0 bias_r 0 rx_rectifier

vramp ramp 0 pwl(0 -0.01 4m 0.09)
ehold hold_source 0 vol='v(ref) + v(ramp)'
rsource hold_source hold 1k
xshifter vdd 0 hold ref 0 bias_l wake rx_level_shifter
chold hold 0 100f

.control
set num_threads=1
save v(ramp) v(wake) v(vdd)
stop when v(wake) > 0.9
tran 0.2u 4m
let wake_level = v(wake) - v(vdd)/2
meas tran trip find v(ramp) when wake_level=0 rise=1
echo "trip_v = $&trip"
.endc
