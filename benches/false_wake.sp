Beawick wake path, 100 mV burst held to the end

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The receiver loads the tank and lowers the pin's peak, so the step is raised by the
* loaded-to-unloaded peak ratio of the tt wake run (244 mV for 250 mV) to put 100 mV on the pin.
.param amplitude=0.1 pin_ratio=0.976 ripple=0 ripple_phase=0

* supply: 50 MHz square ripple with 1 ns edges, centred on vdd
vsupply vdd_dc 0 {vdd}
* Without ripple the source gets one period, because its edges every 10 ns would otherwise
* set breakpoints through the trip finder's 2.8 ms ramp
vripple vdd_ripple vdd_dc pulse({-ripple/2} {ripple/2} {ripple_phase*20n} 1n 1n 9n {ripple > 0 ? 20n : 1})
rsupply vdd_ripple vdd 0.5

* burst from 0.2 us, one wavelet every 50 ns, alternating in sign
vtx tx 0 pulse(0 {amplitude/kchan/pin_ratio} 0.2u 0.5n 0.5n 49.5n 100n)
xchannel tx rx_in channel

* sleeping core as the pin's load
xcore vdd 0 rx_in det 0 vdd vdd vdd rx_core

* wake_clr held low by a kit cell until the trip finder pulses it
vclr clr_source 0 pwl(0 {vdd} 1 {vdd})
xclr_driver clr_source 0 0 vdd vdd wake_clr sky130_fd_sc_hd__inv_1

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
save v(rx_in) v(hold) v(ref) v(wake) v(vdd) v(sweep)
tran 0.1n 8.2u

* rising wake edges across half of vdd
let above = v(wake) gt (v(vdd)/2)
source $ROOT/benches/wake_edges.ctl

meas tran pin_max max v(rx_in) from=0.2u to=8.2u
meas tran pin_min min v(rx_in) from=0.2u to=8.2u
let pin_peak_mv = 1e3*max(abs(pin_max), abs(pin_min))
echo "pin_peak_mv = $&pin_peak_mv"

* Each wavelet kicks the hold by a few millivolts, and the level shifter only sees the
* average. H100 is therefore the mean over the last microsecond (20 wavelets), which
* levels out 7 to 8 us into the burst. The slope against the mean 2 us earlier and the
* highest kick are printed beside it.
let rise = v(hold) - v(ref)
meas tran hold_mean avg rise from=7.2u to=8.2u
meas tran hold_earlier avg rise from=5.2u to=6.2u
meas tran hold_high max rise from=0.2u to=8.2u
let hold_final_mv = hold_mean*1e3
let hold_slope = (hold_mean - hold_earlier)*1e3/2
let hold_peak_mv = hold_high*1e3
echo "hold_final_mv = $&hold_final_mv"
echo "hold_slope_mv_per_us = $&hold_slope"
echo "hold_peak_mv = $&hold_peak_mv"

* resting hold
meas tran rest_level find rise at=0.15u
let hold_rest_mv = rest_level*1e3
echo "hold_rest_mv = $&hold_rest_mv"

* this sample's trip, burst off; with ripple on the supply the slow ramp would take hours,
* and the ripple variants judge wake_edges alone
meas tran supply_high max v(vdd) from=1u to=8.2u
meas tran supply_low min v(vdd) from=1u to=8.2u
if supply_high - supply_low lt 10m
  alter @vtx[pulse] = [ 0 0 1 1n 1n 1n 2 ]
  source $ROOT/benches/trip_ramp.ctl
  let margin_100_mv = tran2.trip_mv - hold_final_mv
  echo "margin_100_mv = $&margin_100_mv"
  let trip_over_rest_mv = tran2.trip_mv - hold_rest_mv
  echo "trip_over_rest_mv = $&trip_over_rest_mv"
end
.endc
.end
