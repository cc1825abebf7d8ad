* rx_core: precharge amplifier, buffers and envelope detector

.subckt rx_core vdd vss in det pre pre_b off det_rst

* supply filters
* Each keeps tau near 24 ns at tt: long enough for the ripple, short enough that the drop
* has settled within 2 mV by the end of precharge.
* Each capacitor is a MIM plate over an inverted NMOS of about 0.8 of its area, 140 pF in
* 130 um square and 70 pF in 92 um square, a quarter of the area of MIM alone.
xr1 vdd vdda1 vss sky130_fd_pr__res_high_po w=5.73 l=2.4
xc1 vdda1 vss sky130_fd_pr__cap_mim_m3_1 w=130 l=130
xc1mos vss vdda1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=135
xr2 vdd vdda2 vss sky130_fd_pr__res_high_po w=2.85 l=2.4
xc2 vdda2 vss sky130_fd_pr__cap_mim_m3_1 w=92 l=92
xc2mos vss vdda2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=68

* amplifier
xstage1 vdda1 vss in out1 pre pre_b off rx_amp_stage1
xstage2 vdda2 vss out1 out2 pre pre_b off rx_amp_stage
xstage3 vdda2 vss out2 out3 pre pre_b off rx_amp_stage

* buffers
* The first inverter sits at the trip of stage 3 through precharge and SETTLE and draws about
* 100 uA there, but it must pass a pulse of a few hundred picoseconds, so it is not starved.
xbuf1n buf1 out3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf1p buf1 out3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf2n buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf2p buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf3n env_in buf2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf3p env_in buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* detector
xenv vdd vss env_in det_rst det rx_envelope

* wire estimates
* The stages abut, so the wires between them are drawn and extracted with the cells.
cw_in in vss 10f
cw_env env_in vss 3f
cw_det det vss 5f
.ends rx_core
