clock_gate: wake latch, clock gate and the co-simulated sequencer at transistor level

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/rx_logic.sp

* event times
* Clock edges cross mid-rail at 10.25 ns + k * 20 ns.
.param tedge=20n toff=10.25n
.param twake1={toff + 3*tedge}
.param tdet_setup=290.54n tdet_late=890.56n
.param twake1_fall=750.35n
.param twake3={toff + 68*tedge - 2n}
.param twake3_fall={toff + 68*tedge + 0.1n}

vvdd vdd 0 {vdd}
vvss vss 0 0

* host clock and reset behind 1 kohm
vclk clk_source 0 pulse 0 {vdd} 10n 0.5n 0.5n 9.5n 20n
rclk clk_source clk 1k
vrst rst_source 0 pwl 0 {vdd} 1n {vdd} 1.5n 0 5n 0 5.5n {vdd}
rrst rst_source rst_n 1k

* wake flag
* Frame 1 starts at a clock edge and wake falls 0.1 ns after the edge that ends its
* DISCHARGE. Frame 3 starts from a 2.1 ns pulse that falls 0.1 ns after an edge in SLEEP.
vwake wake_source 0 pwl 0 0
+ {twake1 - 0.25n} 0 {twake1 + 0.25n} {vdd}
+ {twake1_fall - 0.25n} {vdd} {twake1_fall + 0.25n} 0
+ {twake3 - 0.25n} 0 {twake3 + 0.25n} {vdd}
+ {twake3_fall - 0.25n} {vdd} {twake3_fall + 0.25n} 0
rwake wake_source wake 1k

* detector stand-in
* A kit latch that the bench sets and det_rst clears, as the envelope detector would be,
* or'd with a level that holds det high whatever det_rst does. It has a supply of its own
* to keep it out of the current figures. Frame 1 has a pulse that reaches the bridge just
* ahead of a gated edge, one mid-cycle, then det stuck high for three edges. Frame 2 has a
* pulse just behind a gated edge, then det stuck. Frame 3 has det stuck only.
vset set_source 0 pwl 0 0
+ {tdet_setup - 0.25n} 0 {tdet_setup + 0.25n} {vdd} {tdet_setup + 3n} {vdd} {tdet_setup + 3.5n} 0
+ 345n 0 345.5n {vdd} 348n {vdd} 348.5n 0
+ {tdet_late - 0.25n} 0 {tdet_late + 0.25n} {vdd} {tdet_late + 3n} {vdd} {tdet_late + 3.5n} 0
rset set_source det_set 1k
vstuck stuck_source 0 pwl 0 0
+ 385n 0 385.5n {vdd} 445n {vdd} 445.5n 0
+ 965n 0 965.5n {vdd} 1025n {vdd} 1025.5n 0
+ 1545n 0 1545.5n {vdd} 1605n {vdd} 1605.5n 0
rstuck stuck_source det_stuck 1k
vvdd_detector vdd_detector 0 {vdd}
xdet_hold det_rst det_hold_b vss vss vdd_detector vdd_detector det_hold sky130_fd_sc_hd__nor2_1
xdet_hold_b det_set det_hold vss vss vdd_detector vdd_detector det_hold_b sky130_fd_sc_hd__nor2_1
xdet_or det_hold det_stuck vss vss vdd_detector vdd_detector det sky130_fd_sc_hd__or2_1

xlogic vdd vss clk rst_n wake det pre pre_b off det_rst wake_clr rx_edge rx_data rx_logic

* core and host loads
* Estimated gate loads of the core's switches and of the host pins.
cload_pre pre 0 20f
cload_pre_b pre_b 0 20f
cload_off off 0 20f
cload_wake_clr wake_clr 0 5f
cload_rx_edge rx_edge 0 10f
cload_rx_data rx_data 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(wake) v(det) v(det_set) v(pre) v(pre_b) v(off) v(det_rst) v(wake_clr) v(rx_edge) v(rx_data)
+ v(xlogic.gclk) v(xlogic.latch) v(xlogic.busy) v(xlogic.det_buf) i(vvdd)
tran 0.1n 2u

let half = mean(v(vdd)) / 2
let n = length(time)

* edge counts
let high = v(pre) gt half
let step = high[1,n-1] - high[0,n-2]
let frames = mean(step gt 0.5) * (n - 1)
let high = v(rx_edge) gt half
let step = high[1,n-1] - high[0,n-2]
let captures = mean(step gt 0.5) * (n - 1)
let high = v(xlogic.gclk) gt half
let step = high[1,n-1] - high[0,n-2]
let gclk_edges = mean(step gt 0.5) * (n - 1)

* levels at check points
meas tran data_frame1 find v(rx_data) at=740n
meas tran data_frame2_armed find v(rx_data) at=880n
meas tran data_frame2 find v(rx_data) at=1340n
meas tran data_end find v(rx_data) at=1990n
meas tran off_end find v(off) at=1990n
meas tran pre_end find v(pre) at=1990n
meas tran pre_b_end find v(pre_b) at=1990n
meas tran det_rst_end find v(det_rst) at=1990n
meas tran wake_clr_end find v(wake_clr) at=1990n
meas tran busy_end find v(xlogic.busy) at=1990n
meas tran latch_end find v(xlogic.latch) at=1990n
meas tran gclk_late max v(xlogic.gclk) from=1950n to=2000n

let failures = 0
if abs(frames - 3) gt 0.5
  echo "failure: $&frames frames for 3"
  let failures = failures + 1
end
if abs(captures - 6) gt 0.5
  echo "failure: $&captures captures for 6"
  let failures = failures + 1
end
if data_frame1 lt half
  echo "failure: rx_data low after three captures in frame 1"
  let failures = failures + 1
end
if data_frame2_armed gt half
  echo "failure: rx_data not cleared by the precharge of frame 2"
  let failures = failures + 1
end
if data_frame2 gt half
  echo "failure: rx_data high after two captures in frame 2"
  let failures = failures + 1
end
if data_end lt half
  echo "failure: rx_data low after the capture of frame 3"
  let failures = failures + 1
end
if off_end lt half
  echo "failure: core left biased at the end"
  let failures = failures + 1
end
if pre_end gt half or pre_b_end lt half or det_rst_end lt half or wake_clr_end gt half
  echo "failure: core controls not at their SLEEP levels at the end"
  let failures = failures + 1
end
if busy_end gt half or latch_end gt half or gclk_late gt half
  echo "failure: gated clock still running at the end"
  let failures = failures + 1
end

* det_rst of the mid-cycle capture and the clock gate's delay
meas tran det_rst_rise when v(det_rst)=half rise=1 from=348n
meas tran det_rst_fall when v(det_rst)=half fall=1 from=348n
meas tran clk_cross when v(clk)=half rise=1 from=320n
meas tran gclk_cross when v(xlogic.gclk)=half rise=1 from=320n
let det_rst_width_ns = (det_rst_fall - det_rst_rise) * 1e9
meas tran gclk_early when v(xlogic.gclk)=half rise=1 from=290n
meas tran det_early when v(xlogic.det_buf)=half rise=1 from=289n
meas tran gclk_late_edge when v(xlogic.gclk)=half rise=1 from=890n
meas tran det_late when v(xlogic.det_buf)=half rise=1 from=889n
let det_setup_ps = (gclk_early - det_early) * 1e12
let det_hold_ps = (det_late - gclk_late_edge) * 1e12
let gate_delay_ps = (gclk_cross - clk_cross) * 1e12

* supply current of the crossing cells, asleep and armed
meas tran i_sleep avg i(vvdd) from=1950.25n to=1990.25n
meas tran i_armed avg i(vvdd) from=250n to=290n
let i_standby_na = -i_sleep * 1e9
let i_receive_ua = -i_armed * 1e6

echo "gclk_edges = $&gclk_edges"
echo "det_rst_width_ns = $&det_rst_width_ns"
echo "det_setup_ps = $&det_setup_ps"
echo "det_hold_ps = $&det_hold_ps"
echo "gate_delay_ps = $&gate_delay_ps"
echo "i_standby_na = $&i_standby_na"
echo "i_receive_ua = $&i_receive_ua"
echo "failures = $&failures"
.endc
.end
