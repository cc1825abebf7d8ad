* Standby: asleep with the host clock running, supply current of each block

.include channel.sp
.include ../spice/rx_core.sp
.include ../spice/rx_logic.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 30n 0 30.5n {vdd})
rrst rst_source rst_n 1k

* quiet transmitter
vtx tx 0 0
xchannel tx rx_in channel

* the top level's wiring, with an ammeter in each block's supply
vmeter_bias vdd vdd_bias 0
vmeter_rectifier vdd vdd_rectifier 0
vmeter_shifter vdd vdd_shifter 0
vmeter_core vdd vdd_core 0
vmeter_logic vdd vdd_logic 0
xbias vdd_bias 0 bias_r bias_l rx_bias
xrectifier vdd_rectifier rx_in hold ref wake_clr bias_r 0 rx_rectifier
xshifter vdd_shifter 0 hold ref wake_clr bias_l wake rx_level_shifter
xcore vdd_core 0 rx_in det pre pre_b off det_rst rx_core
xlogic vdd_logic 0 clk rst_n wake det pre pre_b off det_rst wake_clr rx_edge rx_data rx_logic
cwire_rx_in rx_in 0 20f
cwire_hold hold 0 5f
cwire_ref ref 0 5f
cwire_wake wake 0 10f
cwire_det det 0 10f
cwire_pre pre 0 15f
cwire_pre_b pre_b 0 15f
cwire_off off 0 15f
cwire_det_rst det_rst 0 15f
cwire_wake_clr wake_clr 0 10f
cload_edge rx_edge 0 20f
cload_data rx_data 0 20f

.tran 1n 3u

.control
set num_threads=1
save i(vsupply) i(vmeter_bias) i(vmeter_rectifier) i(vmeter_shifter) i(vmeter_core) i(vmeter_logic) v(wake) v(off)
run
* the last microsecond, long after reset has put the sequencer to sleep
meas tran total_avg avg i(vsupply) from=2u to=3u
meas tran bias_avg avg i(vmeter_bias) from=2u to=3u
meas tran rectifier_avg avg i(vmeter_rectifier) from=2u to=3u
meas tran shifter_avg avg i(vmeter_shifter) from=2u to=3u
meas tran core_avg avg i(vmeter_core) from=2u to=3u
meas tran logic_avg avg i(vmeter_logic) from=2u to=3u
meas tran wake_peak max v(wake) from=2u to=3u
meas tran off_low min v(off) from=2u to=3u
let standby = -total_avg * 1e9
let bias = bias_avg * 1e9
let rectifier = rectifier_avg * 1e9
let shifter = shifter_avg * 1e9
let core = core_avg * 1e9
let logic = logic_avg * 1e9
echo "i_standby_na = $&standby"
echo "i_bias_na = $&bias"
echo "i_rectifier_na = $&rectifier"
echo "i_shifter_na = $&shifter"
echo "i_core_na = $&core"
echo "i_logic_na = $&logic"
echo "wake_peak_v = $&wake_peak"
echo "off_low_v = $&off_low"
echo "note: the co-simulated sequencer draws no current here; its kit cells at the crossings do"
.endc
.end
