* rx_logic: wake latch, clock gate and the co-simulated sequencer behind kit cells

.subckt rx_logic vdd vss clk rst_n wake det pre pre_b off det_rst wake_clr rx_edge rx_data

* wake latch, set by wake and cleared by the sequencer
xlatch_q latch_clear latch_b vss vss vdd vdd latch sky130_fd_sc_hd__nor2_1
xlatch_b wake latch vss vss vdd vdd latch_b sky130_fd_sc_hd__nor2_1

* clock gate
* clk goes to pin B, whose NMOS sits next to ground, so a stopped gate moves no
* internal node while the host clock runs.
xenable latch busy vss vss vdd vdd enable sky130_fd_sc_hd__or2_1
xgate enable clk vss vss vdd vdd gclk sky130_fd_sc_hd__and2_1

* inputs to the sequencer
xbuf_rst rst_n vss vss vdd vdd rst_n_buf sky130_fd_sc_hd__buf_1
xbuf_det det vss vss vdd vdd det_buf sky130_fd_sc_hd__buf_1

* Both thresholds at mid-rail: a band between them reads as unknown, and Icarus
* takes 0 to x and x to 1 as two posedges.
aclk_in [gclk rst_n_buf latch det_buf] [dclk drst_n dlatch ddet] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

aseq [dclk drst_n dlatch ddet] [doff dpre dpre_b ddet_rst dwake_clr dbusy dclear drx_edge drx_data] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_sequencer.vvp"]

aout [doff dpre dpre_b ddet_rst dwake_clr dbusy dclear drx_edge drx_data]
+ [off_raw pre_raw pre_b_raw det_rst_raw wake_clr_raw busy latch_clear rx_edge_raw rx_data_raw] to_cells
.model to_cells dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers
* pre and pre_b take the same cell so that their edges stay aligned.
xbuf_off off_raw vss vss vdd vdd off sky130_fd_sc_hd__buf_2
xbuf_pre pre_raw vss vss vdd vdd pre sky130_fd_sc_hd__buf_2
xbuf_pre_b pre_b_raw vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbuf_det_rst det_rst_raw vss vss vdd vdd det_rst sky130_fd_sc_hd__buf_2
xbuf_wake_clr wake_clr_raw vss vss vdd vdd wake_clr sky130_fd_sc_hd__buf_1
xbuf_rx_edge rx_edge_raw vss vss vdd vdd rx_edge sky130_fd_sc_hd__buf_1
xbuf_rx_data rx_data_raw vss vss vdd vdd rx_data sky130_fd_sc_hd__buf_1

* wire estimates
* gclk carries the sequencer's clock tree, about 30 flops with their wiring.
cwire_gclk gclk vss 60f
cwire_latch latch vss 2f
cwire_busy busy vss 2f
.ends
