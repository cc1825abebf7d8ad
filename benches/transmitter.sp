* Bench transmitter: a wake burst from 1 us until wake rises, then the 32-bit pattern
* 0xB3F029D2 as NRZ in 50 ns slots from 190 ns after wake, once a run. It is built of XSPICE
* digital models, since ngspice runs one Icarus simulation a process and the sequencer holds it.

.subckt transmitter wake tx

* wake, seen once and kept
awake_in [wake] [wake_digital] wake_in
.model wake_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ahigh high logic_high
.model logic_high d_pullup
alow low logic_low
.model logic_low d_pulldown
aseen high wake_digital low low wake_seen wake_seen_b seen_flop
.model seen_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p)

* burst: a toggle every 50 ns from 1 us while wake has not been seen
vburst_clock burst_clock 0 pulse(0 1 {1u-0.3n} 0.1n 0.1n 24.9n 50n)
aburst_in [burst_clock] [burst_clock_digital] burst_in
.model burst_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aburst wake_seen_b burst_clock_digital low low burst_digital burst_digital_b burst_flop
.model burst_flop d_tff(clk_delay=1p set_delay=1p reset_delay=1p)

* data: each transition of the pattern is wake_seen delayed to its slot, less the
* 0.25 ns to the middle of the output edge
adelay0 wake_seen edge0 delay190
adelay1 wake_seen edge1 delay240
adelay2 wake_seen edge2 delay290
adelay3 wake_seen edge3 delay390
adelay4 wake_seen edge4 delay490
adelay5 wake_seen edge5 delay790
adelay6 wake_seen edge6 delay1090
adelay7 wake_seen edge7 delay1140
adelay8 wake_seen edge8 delay1190
adelay9 wake_seen edge9 delay1240
adelay10 wake_seen edge10 delay1340
adelay11 wake_seen edge11 delay1490
adelay12 wake_seen edge12 delay1540
adelay13 wake_seen edge13 delay1590
adelay14 wake_seen edge14 delay1690
adelay15 wake_seen edge15 delay1740
adata [edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15] data_digital data_xor
.model data_xor d_xor(rise_delay=1p fall_delay=1p)

* steps with 0.5 ns edges behind the channel's 50 ohm
aout [burst_digital data_digital] [burst data] tx_out
.model tx_out dac_bridge(out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n)
btx tx 0 v=(v(burst)*{aburst} + v(data)*{adata})/{kchan}

.model delay190 d_buffer(rise_delay=189.75n fall_delay=189.75n)
.model delay240 d_buffer(rise_delay=239.75n fall_delay=239.75n)
.model delay290 d_buffer(rise_delay=289.75n fall_delay=289.75n)
.model delay390 d_buffer(rise_delay=389.75n fall_delay=389.75n)
.model delay490 d_buffer(rise_delay=489.75n fall_delay=489.75n)
.model delay790 d_buffer(rise_delay=789.75n fall_delay=789.75n)
.model delay1090 d_buffer(rise_delay=1089.75n fall_delay=1089.75n)
.model delay1140 d_buffer(rise_delay=1139.75n fall_delay=1139.75n)
.model delay1190 d_buffer(rise_delay=1189.75n fall_delay=1189.75n)
.model delay1240 d_buffer(rise_delay=1239.75n fall_delay=1239.75n)
.model delay1340 d_buffer(rise_delay=1339.75n fall_delay=1339.75n)
.model delay1490 d_buffer(rise_delay=1489.75n fall_delay=1489.75n)
.model delay1540 d_buffer(rise_delay=1539.75n fall_delay=1539.75n)
.model delay1590 d_buffer(rise_delay=1589.75n fall_delay=1589.75n)
.model delay1690 d_buffer(rise_delay=1689.75n fall_delay=1689.75n)
.model delay1740 d_buffer(rise_delay=1739.75n fall_delay=1739.75n)
.ends
