* Beawick receiver top level

.subckt beawick_rx vdd vss rx_in clk rst_n wake rx_edge rx_data
xbias vdd vss bias_r bias_l rx_bias
xrectifier vdd rx_in hold ref wake_clr bias_r vss rx_rectifier
xshifter vdd vss hold ref wake_clr bias_l wake rx_level_shifter
xcore vdd vss rx_in det pre pre_b off det_rst rx_core
xlogic vdd vss clk rst_n wake det pre pre_b off det_rst wake_clr rx_edge rx_data rx_logic

* wire estimates between blocks
cwire_rx_in rx_in vss 20f
cwire_hold hold vss 5f
cwire_ref ref vss 5f
cwire_wake wake vss 10f
cwire_det det vss 10f
cwire_pre pre vss 15f
cwire_pre_b pre_b vss 15f
cwire_off off vss 15f
cwire_det_rst det_rst vss 15f
cwire_wake_clr wake_clr vss 10f
.ends
