* Short packet for the minimum detectable amplitude: the packet's top level, wake burst and
* six alternating wavelets at adata from 190 ns after wake
*
* The full packet runs 12 us and takes about five minutes at tt, and a bisection needs several
* runs, so this one stops 600 ns after wake. The six wavelets fill six slots in a row, so both
* polarities and the shortest spacing are decoded, which is where the frame's first errors fall.

* supply, host clock and reset as in the packet bench
vsupply vdd_dc 0 {vdd}
rsupply vdd_dc vdd 0.5
vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 30n 0 30.5n {vdd})
rrst rst_source rst_n 1k

* transmitter: burst from 1 us until wake, then one wavelet a slot from 190 ns after wake
awake_in [wake] [wake_digital] wake_in
.model wake_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ahigh high logic_high
.model logic_high d_pullup
alow low logic_low
.model logic_low d_pulldown
aseen high wake_digital low low wake_seen wake_seen_b seen_flop
.model seen_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p)

vburst_clock burst_clock 0 pulse(0 1 {1u-0.3n} 0.1n 0.1n 24.9n 50n)
aburst_in [burst_clock] [burst_clock_digital] burst_in
.model burst_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aburst wake_seen_b burst_clock_digital low low burst_digital burst_digital_b burst_flop
.model burst_flop d_tff(clk_delay=1p set_delay=1p reset_delay=1p)

adelay0 wake_seen edge0 delay190
adelay1 wake_seen edge1 delay240
adelay2 wake_seen edge2 delay290
adelay3 wake_seen edge3 delay340
adelay4 wake_seen edge4 delay390
adelay5 wake_seen edge5 delay440
adata [edge0 edge1 edge2 edge3 edge4 edge5] data_digital data_xor
.model data_xor d_xor(rise_delay=1p fall_delay=1p)
adone wake_seen done_digital delay600
.model delay190 d_buffer(rise_delay=189.75n fall_delay=189.75n)
.model delay240 d_buffer(rise_delay=239.75n fall_delay=239.75n)
.model delay290 d_buffer(rise_delay=289.75n fall_delay=289.75n)
.model delay340 d_buffer(rise_delay=339.75n fall_delay=339.75n)
.model delay390 d_buffer(rise_delay=389.75n fall_delay=389.75n)
.model delay440 d_buffer(rise_delay=439.75n fall_delay=439.75n)
.model delay600 d_buffer(rise_delay=600n fall_delay=600n)

aout [burst_digital data_digital done_digital] [burst data done] tx_out
.model tx_out dac_bridge(out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n)
btx tx 0 v=(v(burst)*{aburst} + v(data)*{adata})/{kchan}
xchannel tx rx_in channel

xdut vdd 0 rx_in clk rst_n wake rx_edge rx_data beawick_rx
cload_edge rx_edge 0 20f
cload_data rx_data 0 20f

.options method=gear

.control
set num_threads=1
save v(wake) v(rx_edge) v(rx_data) v(data) v(done) v(rx_in)
stop when v(done) > 0.5
tran 0.5n 8u
set wr_singlescale
set wr_vecnames
let wake = v(wake)
let tx_data = v(data)
let rx_edge = v(rx_edge)
let rx_data = v(rx_data)
let rx_in = v(rx_in)
wrdata short_packet.dat wake tx_data rx_edge rx_data rx_in
.endc
