Envelope detector: det after one 0.5 ns pulse from the last buffer, held until det_rst, then cleared

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vss vss 0 0

* last two buffers of rx_core, so that the pulse at in has the edges of the real chain
vsrc src 0 pulse(0 {vdd} 30n 0.1n 0.1n 0.5n 1u)
xbuf2n buf2 src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf2p buf2 src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf3n env_in buf2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf3p env_in buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_env env_in vss 3f

xdut vdd vss env_in det_rst det rx_envelope

* det_rst through the logic's output buffer: high at start, low from 10 ns, high again 20 ns after the pulse
vrst_src rst_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 50n 0 50.2n {vdd})
xrst_drv rst_src vss vss vdd vdd det_rst sky130_fd_sc_hd__buf_2

* det into the logic's input buffer
xdet_load det vss vss vdd vdd det_buf sky130_fd_sc_hd__buf_1
cw_det det vss 5f

.control
set num_threads=1
save env_in det det_rst xdut.hold
tran 5p 80n

* Crossings come from the waveforms and not from meas, so that a pulse that is missed
* gives a figure instead of a failed measure.
let half = v(det_rst)[0]/2
let late = 1
let in_high = (v(env_in) gt half) * (time gt 20n)
let t_in = vecmin(in_high*time + (1 - in_high)*late)
let rst_high = (v(det_rst) gt half) * (time gt 40n)
let t_rst = vecmin(rst_high*time + (1 - rst_high)*late)
let det_high = (v(det) gt half) * (time gt 20n)
let t_det = vecmin(det_high*time + (1 - det_high)*late)

* det before the pulse, det falling before det_rst, det still high 10 ns into det_rst
let early = vecmax((v(det) gt half) * (time gt 20n) * (time lt t_in))
let dropped = vecmax((v(det) lt half) * (time gt t_det + 0.2n) * (time lt t_rst))
let stuck = vecmax((v(det) gt half) * (time gt t_rst + 10n))
let missed = (t_det ge late) + (t_in ge late) + (t_rst ge late)

let detect_ns = (t_det - t_in)*1e9
if missed + early + dropped + stuck > 0
  let detect_ns = 50
end

* the figure beside the verdict: how far the hold node rose and the clear time
let rst_low = (v(det) lt half) * (time gt t_rst)
let t_clear = vecmin(rst_low*time + (1 - rst_low)*late)
let clear_ns = (t_clear - t_rst)*1e9
let hold_peak_v = vecmax(v(xdut.hold))
echo "detect_ns = $&detect_ns"
echo "clear_ns = $&clear_ns"
echo "hold_peak_v = $&hold_peak_v"
echo "det_early = $&early"
echo "det_dropped = $&dropped"
echo "det_stuck = $&stuck"
.endc
.end
