* Wake window of one sample: hold 3.6 us into a 250 mV burst against this sample's own trip

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param amplitude=0.25

vsupply vdd 0 {vdd}

* burst from 0.2 us, one wavelet every 50 ns, alternating in sign
vtx tx 0 pulse(0 {amplitude/kchan} 0.2u 0.5n 0.5n 49.5n 100n)
xchannel tx rx_in channel

* sleeping core as the pin's load
xcore vdd 0 rx_in det 0 vdd vdd vdd rx_core

* wake_clr held low by a kit cell
xclr_driver vdd 0 0 vdd vdd wake_clr sky130_fd_sc_hd__inv_1

xbias vdd 0 bias_r bias_l rx_bias
xrectifier vdd rx_in hold ref wake_clr bias_r 0 rx_rectifier
xshifter vdd 0 hold ref wake_clr bias_l wake rx_level_shifter

* trip finder, open during the burst
ehold hold_source 0 vol='v(ref) + v(sweep)'
vsweep sweep 0 pwl(0 0 1 0)
rsource hold_source hold 1e15
cwire_hold hold 0 5f
cwire_ref ref 0 5f
cwire_wake wake 0 10f

* wake latch input
xlatch wake 0 0 0 vdd vdd latch_q sky130_fd_sc_hd__nor2_1

* Gear integration, because the trapezoidal rule drifts the hold by millivolts a
* microsecond under the wavelets
.options method=gear

.control
set num_threads=1
save v(hold) v(ref) v(wake) v(vdd) v(sweep)
tran 0.1n 3.8u

let rise = v(hold) - v(ref)
* read 3.6 us into the burst, so that the level shifter's decision (about 1 us, wake_trip)
* still ends within 4.6 us
meas tran rest_level find rise at=0.15u
meas tran rise_36 find rise at=3.8u
let hold_rest_mv = rest_level * 1e3
let hold_rise_mv = rise_36 * 1e3
echo "hold_rest_mv = $&hold_rest_mv"
echo "hold_rise_mv = $&hold_rise_mv"

* this sample's trip, burst off
alter @vtx[pulse] = [ 0 0 1 1n 1n 1n 2 ]
source $ROOT/benches/trip_ramp.ctl
let margin_250_mv = hold_rise_mv - tran2.trip_mv
echo "margin_250_mv = $&margin_250_mv"
let trip_over_rest_mv = tran2.trip_mv - hold_rest_mv
echo "trip_over_rest_mv = $&trip_over_rest_mv"
.endc
.end
