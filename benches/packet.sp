* Packet: wake on a 250 mV burst, 32 bits at adata, quiet until asleep

.include channel.sp
.include transmitter.sp
.include ../spice/beawick_rx.sp
.include ../spice/rx_core.sp
.include ../spice/rx_logic.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param adata=0.1 aburst=0.25 ripple=0 ripple_phase=0

* supply: 50 MHz square ripple with 1 ns edges, centred on vdd
vsupply vdd_dc 0 {vdd}
vripple vdd_ripple vdd_dc pulse({-ripple/2} {ripple/2} {ripple_phase*20n} 1n 1n 9n 20n)
rsupply vdd_ripple vdd 0.5

* host clock and reset behind 1 kohm; rst_n starts high so that its falling edge is seen
vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 30n 0 30.5n {vdd})
rrst rst_source rst_n 1k

* bench transmitter and channel
xtransmitter wake tx transmitter
xchannel tx rx_in channel

xdut vdd 0 rx_in clk rst_n wake rx_edge rx_data beawick_rx
cload_edge rx_edge 0 20f
cload_data rx_data 0 20f

* Gear integration, because the trapezoidal rule drifts the rectifier hold by
* millivolts a microsecond under the wavelets
.options method=gear

.tran 0.5n 12u

.control
set num_threads=1
save v(vdd) v(vdd_dc) i(vsupply) v(wake) v(rx_edge) v(rx_data) v(xdut.off) v(xtransmitter.data) v(rx_in)
run

let half = v(vdd_dc)[0] / 2
let wake_line = v(wake)
* a failed meas keeps the old value, so no wake leaves wake_at at 0 and no current is printed
let wake_at = 0
meas tran wake_at when wake_line=$&half rise=1
if wake_at gt 0
  let from = wake_at + 200n
  let to = wake_at + 1.8u
  meas tran supply_avg avg i(vsupply) from=$&from to=$&to
  let receive = -supply_avg * 1e6
  echo "i_receive_ua = $&receive"
  echo "note: i_receive_ua is the supply current from 200 ns to 1.8 us after wake, without the co-simulated sequencer"
end

* the decoder (benches/decode.tcl) reads this file; tx_data is the transmitter's data line on the supply scale
set wr_singlescale
set wr_vecnames
let wake = v(wake)
let tx_data = v(xtransmitter.data) * 2 * half
let rx_edge = v(rx_edge)
let rx_data = v(rx_data)
let off = v(xdut.off)
wrdata packet.dat wake tx_data rx_edge rx_data off
.endc
.end
