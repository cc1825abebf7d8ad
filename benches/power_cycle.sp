Beawick wake path powered up, down for 10 us and up again, then a 250 mV burst

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param amplitude=0.25 ramp=10u
.param down_at={ramp + 40u} up_at={ramp + 51u} burst_start={2*ramp + 91u}
.param run_end={burst_start + 8u}

* up in one ramp, 40 us at vdd, down in 1 us, 10 us at 0 V, up again in the same ramp
vsupply vdd 0 pwl(0 0 {ramp} {vdd} {down_at} {vdd} {down_at + 1u} 0 {up_at} 0 {up_at + ramp} {vdd})

* quiet until the burst, 40 us after the second ramp
vtx tx 0 pulse(0 {amplitude/kchan} {burst_start} 0.5n 0.5n 49.5n 100n)
vmark_burst burst_mark 0 {burst_start}
vmark_down down_mark 0 {down_at}
vmark_up up_mark 0 {up_at}
xchannel tx rx_in channel

* sleeping core as the pin's load, its controls from kit cells that lose the supply with it
xcore vdd 0 rx_in det pre pre_b off det_rst rx_core
xpre_driver 0 0 0 vdd vdd pre sky130_fd_sc_hd__buf_1
xpre_b_driver vdd 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_1
xoff_driver vdd 0 0 vdd vdd off sky130_fd_sc_hd__buf_1
xdet_rst_driver vdd 0 0 vdd vdd det_rst sky130_fd_sc_hd__buf_1
xclr_driver 0 0 0 vdd vdd wake_clr sky130_fd_sc_hd__buf_1
cwire_pre pre 0 15f
cwire_pre_b pre_b 0 15f
cwire_off off 0 15f
cwire_det_rst det_rst 0 15f
cwire_wake_clr wake_clr 0 10f

xbias vdd 0 bias_r bias_l rx_bias
vbias_r bias_r_load bias_r 0
xrectifier vdd rx_in hold ref wake_clr bias_r_load 0 rx_rectifier
xshifter vdd 0 hold ref wake_clr bias_l wake rx_level_shifter
cwire_rx_in rx_in 0 20f
cwire_hold hold 0 5f
cwire_ref ref 0 5f
cwire_wake wake 0 10f

* wake latch input
xwake_load wake 0 0 vdd vdd wake_buffered sky130_fd_sc_hd__buf_1
cwake_load wake_buffered 0 20f

* Gear integration, because the trapezoidal rule drifts the hold by millivolts a
* microsecond under the wavelets
.options method=gear

* The step argument caps the time step over the whole run, and the wavelets' edges still set
* small steps where they need them. At tt 10 ns moved no figure against 20 ns on either ramp.
.param time_step=20n
.tran {time_step} {run_end}

.control
set num_threads=1
save v(rx_in) v(hold) v(ref) v(wake) v(vdd) i(vbias_r) v(burst_mark) v(down_mark) v(up_mark)
save v(xbias.s) v(xrectifier.vb) v(xrectifier.pump)
run
let burst_at = v(burst_mark)[0]
let down_at = v(down_mark)[0]
let up_at = v(up_mark)[0]
let run_end = burst_at + 8e-6

* rising wake edges across half of the momentary vdd, from the power-down to the burst
* Counted once vdd passes 0.1 V, because below that wake and vdd are a few millivolts and
* their order is noise.
let above = (v(wake) gt (v(vdd)/2)) * (time gt down_at) * (time lt burst_at) * (v(vdd) gt 0.1)
source $ROOT/benches/wake_edges.ctl
meas tran wake_peak_cycle max v(wake) from=$&down_at to=$&burst_at
echo "wake_peak_after_down = $&wake_peak_cycle"

* charge left on the start-up and bias nodes when the supply returns
meas tran s_at_return find v(xbias.s) at=$&up_at
meas tran ref_at_return find v(ref) at=$&up_at
meas tran vb_at_return find v(xrectifier.vb) at=$&up_at
meas tran pump_at_return find v(xrectifier.pump) at=$&up_at
echo "s_at_return_v = $&s_at_return"
echo "ref_at_return_v = $&ref_at_return"
echo "vb_at_return_v = $&vb_at_return"
echo "pump_at_return_v = $&pump_at_return"

* bias_r over the last microsecond before the power-down and before the burst
let ibias = i(vbias_r)*1e9
let before_from = down_at - 1e-6
let burst_from = burst_at - 1e-6
meas tran i_before avg ibias from=$&before_from to=$&down_at
meas tran i_burst avg ibias from=$&burst_from to=$&burst_at
let bias_restart_error_pct = 100*abs(i_burst/i_before - 1)
echo "i_bias_r_before_na = $&i_before"
echo "i_bias_r_burst_na = $&i_burst"
echo "bias_restart_error_pct = $&bias_restart_error_pct"

* A wake that never comes is read at the end of the run (8 us after the burst starts).
let wake_level = v(wake) - v(vdd)/2 + 10*(time gt run_end - 10e-9)
meas tran wake_at when wake_level=0 rise=1 from=$&burst_at
let wake_delay = (wake_at - burst_at) * 1e6
echo "wake_time_us = $&wake_delay"
.endc
.end
