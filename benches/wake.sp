Beawick wake path, 250 mV burst from 1 us

.include channel.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param amplitude=0.25

vsupply vdd 0 {vdd}

* burst: one wavelet every 50 ns, alternating in sign
vtx tx 0 pulse(0 {amplitude/kchan} 1u 0.5n 0.5n 49.5n 100n)
xchannel tx rx_in channel

* stands for the sleeping core's input until rx_core is placed
xcore rx_in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1

* wake_clr held low by a kit cell
xclr_driver vdd 0 0 vdd vdd wake_clr sky130_fd_sc_hd__inv_1

xrectifier rx_in hold wake_clr 0 rx_rectifier
* ammeter for the shifter's standby current
vshifter vdd vdd_shifter 0
xshifter vdd_shifter 0 hold wake rx_level_shifter

* wake latch input
xlatch wake 0 0 0 vdd vdd latch_q sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(rx_in) v(hold) v(wake) v(vdd) i(vshifter)
tran 0.1n 7u

* A wake that never comes is read at the end of the run (6 us), so the row fails with a value.
let wake_level = v(wake) - v(vdd)/2 + 10*(time gt 6.99e-6)
meas tran wake_at when wake_level=0 rise=1 from=1u
let wake_delay = (wake_at - 1e-6) * 1e6
echo "wake_time_us = $&wake_delay"
meas tran hold_at_wake find v(hold) when wake_level=0 rise=1 from=1u
let hold_mv = hold_at_wake * 1e3
echo "hold_at_wake_mv = $&hold_mv"
meas tran hold_46 find v(hold) at=4.6u
let hold_46_mv = hold_46 * 1e3
echo "hold_4u6_mv = $&hold_46_mv"
meas tran shifter_current avg i(vshifter) from=0.5u to=0.95u
let shifter_na = shifter_current * 1e9
echo "i_shifter_na = $&shifter_na"
.endc
.end
