Beawick wake path through a supply ramp, then a 250 mV burst

.include channel.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param amplitude=0.25 burst_start=12u

* 0 V to vdd in 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})

* quiet until the burst
vtx tx 0 pulse(0 {amplitude/kchan} {burst_start} 0.5n 0.5n 49.5n 100n)
xchannel tx rx_in channel

* stands for the sleeping core's input until rx_core is placed
xcore rx_in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1

* wake_clr held low by a kit cell
xclr_driver vdd 0 0 vdd vdd wake_clr sky130_fd_sc_hd__inv_1

xrectifier rx_in hold wake_clr 0 rx_rectifier
xshifter vdd 0 hold wake rx_level_shifter

* wake latch input
xlatch wake 0 0 0 vdd vdd latch_q sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(rx_in) v(hold) v(wake) v(vdd)
tran 0.1n 20u

* rising wake edges across half of the momentary vdd, before the burst
* Counted once vdd passes 0.1 V, because below that the first time steps put wake and vdd
* at a few femtovolts and their order is noise.
let above = (v(wake) gt (v(vdd)/2)) * (time lt 12e-6) * (v(vdd) gt 0.1)
let points = length(above)
let now = above[1,points-1]
let before = above[0,points-2]
let edges = above[0] + mean(now*(1-before))*(points-1)
echo "wake_edges = $&edges"

meas tran wake_peak_ramp max v(wake) from=0 to=12u
echo "wake_peak_before_burst = $&wake_peak_ramp"

* A wake that never comes is read at the end of the run (8 us after the burst starts).
let wake_level = v(wake) - v(vdd)/2 + 10*(time gt 19.99e-6)
meas tran wake_at when wake_level=0 rise=1 from=12u
let wake_delay = (wake_at - 12e-6) * 1e6
echo "wake_time_us = $&wake_delay"
meas tran hold_end find v(hold) at=20u
let hold_end_mv = hold_end*1e3
echo "hold_end_mv = $&hold_end_mv"
.endc
.end
