* rx_core behind the antenna: off at 20 ns, precharge from 30 ns to 130 ns, det_rst until 150 ns,
* every control through a kit cell
xchannel tx rx_in channel
vtx tx 0 0
xcore vdd vss rx_in det pre pre_b off det_rst rx_core

voff_src off_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 1u 2u)
vpre_src pre_src 0 pulse({vdd} 0 30n 0.2n 0.2n 100n 2u)
vrst_src rst_src 0 pulse(0 {vdd} 150n 0.2n 0.2n 1u 2u)
xoff_drv off_src vss vss vdd vdd off sky130_fd_sc_hd__inv_2
xpre_drv pre_src vss vss vdd vdd pre sky130_fd_sc_hd__inv_2
xpreb_drv pre vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_2
xrst_drv rst_src vss vss vdd vdd det_rst sky130_fd_sc_hd__inv_2
