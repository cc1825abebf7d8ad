Beawick wake path, 100 mV burst held to the end

.include channel.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The receiver loads the tank and lowers the pin's peak, so the step is raised by the
* loaded-to-unloaded peak ratio of the tt wake run (about 0.93) to put 100 mV on the pin.
.param amplitude=0.1 pin_ratio=0.93

vsupply vdd 0 {vdd}

* burst: one wavelet every 50 ns, alternating in sign
vtx tx 0 pulse(0 {amplitude/kchan/pin_ratio} 1u 0.5n 0.5n 49.5n 100n)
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
tran 0.1n 11u

* rising wake edges across half of vdd
let above = v(wake) gt (v(vdd)/2)
let points = length(above)
let now = above[1,points-1]
let before = above[0,points-2]
let edges = above[0] + mean(now*(1-before))*(points-1)
echo "wake_edges = $&edges"

meas tran pin_max max v(rx_in) from=1u to=11u
meas tran pin_min min v(rx_in) from=1u to=11u
let pin_peak_mv = 1e3*max(abs(pin_max), abs(pin_min))
echo "pin_peak_mv = $&pin_peak_mv"

meas tran hold_end find v(hold) at=11u
meas tran hold_9u find v(hold) at=9u
let hold_final_mv = hold_end*1e3
let hold_slope = (hold_end - hold_9u)*1e3/2
echo "hold_final_mv = $&hold_final_mv"
echo "hold_slope_mv_per_us = $&hold_slope"
.endc
.end
