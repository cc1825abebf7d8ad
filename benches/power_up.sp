Beawick wake path through a supply ramp, then a 250 mV burst

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param amplitude=0.25 ramp=10u
.param burst_start={ramp + 2u} run_end={ramp + 10u}

* 0 V to vdd in one ramp
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* quiet until the burst
vtx tx 0 pulse(0 {amplitude/kchan} {burst_start} 0.5n 0.5n 49.5n 100n)
vmark burst_mark 0 {burst_start}
xchannel tx rx_in channel

* sleeping core as the pin's load
xcore vdd 0 rx_in det 0 vdd vdd vdd rx_core

* wake_clr held low by a kit cell
xclr_driver vdd 0 0 vdd vdd wake_clr sky130_fd_sc_hd__inv_1

xbias vdd 0 bias_r bias_l rx_bias

xrectifier vdd rx_in hold ref wake_clr bias_r 0 rx_rectifier
xshifter vdd 0 hold ref wake_clr bias_l wake rx_level_shifter
cwire_hold hold 0 5f
cwire_ref ref 0 5f
cwire_wake wake 0 10f

* wake latch input
xlatch wake 0 0 0 vdd vdd latch_q sky130_fd_sc_hd__nor2_1

* Gear integration, because the trapezoidal rule drifts the hold by millivolts a
* microsecond under the wavelets
.options method=gear

* The step argument caps the time step, so a slow ramp gets a coarser one; the wavelets'
* edges still set small steps where they need them.
.param time_step={max(0.1n, ramp*5e-6)}
.tran {time_step} {run_end}

.control
set num_threads=1
save v(rx_in) v(hold) v(ref) v(wake) v(vdd) v(burst_mark)
run
let burst_at = v(burst_mark)[0]
let run_end = burst_at + 8e-6

* rising wake edges across half of the momentary vdd, before the burst
* Counted once vdd passes 0.1 V, because below that the first time steps put wake and vdd
* at a few femtovolts and their order is noise.
let above = (v(wake) gt (v(vdd)/2)) * (time lt burst_at) * (v(vdd) gt 0.1)
source $ROOT/benches/wake_edges.ctl

meas tran wake_peak_ramp max v(wake) from=0 to=$&burst_at
echo "wake_peak_before_burst = $&wake_peak_ramp"

* A wake that never comes is read at the end of the run (8 us after the burst starts).
let wake_level = v(wake) - v(vdd)/2 + 10*(time gt run_end - 10e-9)
meas tran wake_at when wake_level=0 rise=1 from=$&burst_at
let wake_delay = (wake_at - burst_at) * 1e6
echo "wake_time_us = $&wake_delay"
let rise = v(hold) - v(ref)
let hold_at = run_end - 1e-9
meas tran hold_end find rise at=$&hold_at
let hold_rise_end_mv = hold_end*1e3
echo "hold_rise_end_mv = $&hold_rise_end_mv"
.endc
.end
