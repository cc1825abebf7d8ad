* Wake path: 250 mV burst from 1 us, wake_clr after it stops, then a burst that starts during DISCHARGE

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param amplitude=0.25

vsupply vdd 0 {vdd}

* bursts: one wavelet every 50 ns, alternating in sign, 1 us to 6 us and 6.3 us to 11.3 us
vtx tx tx_second pulse(0 {amplitude/kchan} 1u 0.5n 0.5n 49.5n 100n 50)
vtx_second tx_second 0 pulse(0 {amplitude/kchan} 6.3u 0.5n 0.5n 49.5n 100n 50)
xchannel tx rx_in channel

* sleeping core as the pin's load
xcore vdd 0 rx_in det 0 vdd vdd vdd rx_core

* wake_clr from a kit cell, high for the 16 cycles of DISCHARGE from 6.2 us
vclr clr_source 0 pwl(0 {vdd} 6.2u {vdd} 6.2005u 0 6.52u 0 6.5205u {vdd})
xclr_driver clr_source 0 0 vdd vdd wake_clr sky130_fd_sc_hd__inv_1

xbias vdd 0 bias_r bias_l rx_bias

vrectifier vdd vdd_rectifier 0
xrectifier vdd_rectifier rx_in hold ref wake_clr bias_r 0 rx_rectifier
vshifter vdd vdd_shifter 0
xshifter vdd_shifter 0 hold ref wake_clr bias_l wake rx_level_shifter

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
save v(rx_in) v(hold) v(ref) v(wake) v(vdd) v(wake_clr) v(sweep) i(vshifter) i(vrectifier)
* The run ends at the second wake, once the last figure is known.
stop when v(wake) > 1.45 when time > 6.6u
tran 0.1n 11.4u
delete all

* A wake that never comes is read 100 ns after its burst ends, so the row fails with a value.
let wake_level = v(wake) - v(vdd)/2 + 10*(time gt 6.1e-6)
meas tran wake_at when wake_level=0 rise=1 from=1u
let wake_delay = (wake_at - 1e-6) * 1e6
echo "wake_time_us = $&wake_delay"

* rise250, 3.6 us into the burst, so that the level shifter's decision still ends within 4.6 us
let rise = v(hold) - v(ref)
meas tran rise_36 find rise at=4.6u
let hold_rise_mv = rise_36 * 1e3
echo "hold_rise_mv = $&hold_rise_mv"
meas tran pin_max max v(rx_in) from=1u to=6u
meas tran pin_min min v(rx_in) from=1u to=6u
let pin_peak_mv = 1e3*max(abs(pin_max), abs(pin_min))
echo "pin_peak_mv = $&pin_peak_mv"

* wake must fall within 200 ns of wake_clr; with no wake there is no fall to time
meas tran clr_at when v(wake_clr)=0.9 rise=1 from=6.1u
let fall_at = 0
meas tran fall_at when v(wake)=0.9 fall=1 from=6.1u
if fall_at gt 0
  let wake_fall_ns = (fall_at - clr_at) * 1e9
  echo "wake_fall_ns = $&wake_fall_ns"
end

* hold back at ref by the end of DISCHARGE, with the second burst already running
meas tran rise_clr find rise at=6.52u
let hold_after_clr_mv = rise_clr * 1e3
echo "hold_after_clr_mv = $&hold_after_clr_mv"

* the burst that started during DISCHARGE must wake the receiver within the same time
let rewake_level = v(wake) - v(vdd)/2 + 10*(time gt 11.39e-6)
meas tran rewake_at when rewake_level=0 rise=1 from=6.55u
let rewake_delay = (rewake_at - 6.3e-6) * 1e6
echo "wake_time_us = $&rewake_delay"

* resting hold
meas tran rest_level find rise at=0.95u
let hold_rest_mv = rest_level * 1e3
echo "hold_rest_mv = $&hold_rest_mv"

* this sample's trip, burst off
alter @vtx[pulse] = [ 0 0 1 1n 1n 1n 2 ]
alter @vtx_second[pulse] = [ 0 0 1 1n 1n 1n 2 ]
source $ROOT/benches/trip_ramp.ctl
let margin_250_mv = hold_rise_mv - tran2.trip_mv
echo "margin_250_mv = $&margin_250_mv"
let trip_over_rest_mv = tran2.trip_mv - hold_rest_mv
echo "trip_over_rest_mv = $&trip_over_rest_mv"

* Time for the hold's mean over one wavelet period to reach 4 sigma above this sample's
* trip. Each wavelet kicks the hold above its mean, and the level shifter sees the mean.
source $ROOT/benches/trip_sigma.ctl
let overdrive = tran2.trip_at + 4*sigma_trip
let lift = v(hold) - v(ref)
let window_start = 1u
let hold_at_overdrive_us = 5.1
while window_start lt 5.95u
  let window_end = window_start + 50n
  meas tran window_mean avg lift from=$&window_start to=$&window_end
  if window_mean gt overdrive
    let hold_at_overdrive_us = (window_end - 1u)*1e6
    break
  end
  let window_start = window_end
end
echo "hold_at_overdrive_us = $&hold_at_overdrive_us"

meas tran rectifier_current avg i(vrectifier) from=0.5u to=0.95u
meas tran shifter_current avg i(vshifter) from=0.5u to=0.95u
let rectifier_na = rectifier_current * 1e9
let shifter_na = shifter_current * 1e9
echo "i_rectifier_na = $&rectifier_na"
echo "i_shifter_na = $&shifter_na"
.endc
.end
