det_q metastability: the kit flop that samples det, with det swept across the gated clock edge

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* det source offset from its base time, split in three so that each part keeps its digits
* when the control script passes it through alterparam
.param tbase=3.9n coarse=0 fine=0 finest=0

vvdd vdd 0 {vdd}
vvss vss 0 0

* host clock behind 1 kohm through the clock gate, one rising edge at 4.5 ns
vclk clk_source 0 pwl 0 0 4.25n 0 4.75n {vdd}
rclk clk_source clk 1k
xgate vdd clk vss vss vdd vdd gclk sky130_fd_sc_hd__and2_1
* gclk carries the sequencer's clock tree, about 30 flops with their wiring
cwire_gclk gclk vss 60f

* reset released at 0.2 ns, ARMED from 0.4 ns (det_rst low)
vrst rst_source 0 pwl 0 0 0.2n 0 0.3n {vdd}
xbuf_rst rst_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
vstate state_source 0 pwl 0 0 0.4n 0 0.5n {vdd}
xbuf_state state_source vss vss vdd vdd armed sky130_fd_sc_hd__buf_1

* last two buffers of rx_core and the envelope detector
vsrc src_source 0 pulse(0 {vdd} {tbase + coarse + fine + finest} 0.1n 0.1n 0.5n 100n)
rsrc src_source src 1k
xbuf2n buf2 src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf2p buf2 src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf3n env_in buf2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf3p env_in buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_env env_in vss 3f
xenv vdd vss env_in det_rst det rx_envelope
cw_det det vss 5f

* det into the sequencer as synthesised: input buffer, the gate that forms D, det_q
xbuf_det det vss vss vdd vdd det_buf sky130_fd_sc_hd__buf_1
xiso det_buf vss vss vss vdd vdd det_d sky130_fd_sc_hd__lpflow_isobufsrc_1
xdet_q gclk det_d rst_n vss vss vdd vdd det_q sky130_fd_sc_hd__dfrtp_1

* every load of det_q in the netlist
xdet_previous gclk det_q rst_n vss vss vdd vdd det_previous sky130_fd_sc_hd__dfrtp_1
xdet_cleared gclk det_q rst_n vss vss vdd vdd det_cleared sky130_fd_sc_hd__dfrtn_1
xcapture vss armed armed det_q vss vss vdd vdd capture_armed sky130_fd_sc_hd__and4b_1
xreset_request det_cleared det_q vss vss vdd vdd request_b sky130_fd_sc_hd__nand2b_1
xreset armed vdd request_b vss vss vdd vdd det_rst_raw sky130_fd_sc_hd__nand3_1
cwire_det_q det_q vss 3f

* det_rst back to the detector through the logic's output buffer
xbuf_det_rst det_rst_raw vss vss vdd vdd det_rst sky130_fd_sc_hd__buf_2
cwire_det_rst det_rst vss 10f

.control
set num_threads=1
save vdd gclk det det_d det_q det_rst

* det well ahead of the edge: nominal clock-to-Q
alterparam coarse = -2.5n
reset
tran 2p 15n
let half = v(vdd)[0] / 2
meas tran t_clock when v(gclk)=half rise=1
meas tran t_q when v(det_q)=half rise=1
let tcq0 = t_q - t_clock
set half = "$&half"
set tcq0 = "$&tcq0"

* Bisection on the det time, lo captured and hi missed. The bounds stay in the const plot
* because every tran starts a new one, and the offset reaches alterparam in three parts
* because $& keeps only six digits. The bounds are odd values: after a reset, ngspice
* stopped with a time step too small at the end of the run for a det time of exactly 2.265 ns.
setplot const
let steps = 44
let lo = -2.5000317e-9
let hi = 1.4999683e-9
let shift = vector(steps)*0
let delay = vector(steps)*0
let captured = vector(steps)*0
let rst_peak = vector(steps)*0
let det_low = vector(steps)*0
let resolved = vector(steps)*0
let step = -2
while step lt steps
  if step eq -2
    let x = lo
  else
    if step eq -1
      let x = hi
    else
      let x = (lo + hi) / 2
    end
  end
  let coarse = floor(x/1e-12 + 0.5)*1e-12
  let fine = floor((x - coarse)/1e-17 + 0.5)*1e-17
  let finest = x - coarse - fine
  alterparam coarse = $&coarse
  alterparam fine = $&fine
  alterparam finest = $&finest
  reset
  tran 2p 15n

  * crossings from the vectors, so that a late or missing edge gives a figure
  let after = time gt 4.3n
  let clock_low = (v(gclk) lt $half)*after
  let t_clock = vecmax(clock_low*time)
  let q_low = (v(det_q) lt $half)*after
  let t_q = vecmax(q_low*time)
  let q_end = v(det_q)[length(time) - 1]
  let tcq = t_q - t_clock
  let settled = t_q lt 14.7n
  let peak = vecmax(v(det_rst)*after)
  let low = v(det)[length(time) - 1]
  set q_end = "$&q_end"
  set tcq = "$&tcq"
  set peak = "$&peak"
  set low = "$&low"
  set settled = "$&settled"
  setplot const

  if step lt 0
    if step eq -2
      let bracket_early = $q_end gt $half
    else
      let bracket_late = $q_end lt $half
    end
  else
    let shift[step] = x
    let delay[step] = $tcq
    let rst_peak[step] = $peak
    let det_low[step] = $low
    let resolved[step] = $settled
    if $q_end gt $half
      let captured[step] = 1
      let lo = x
    else
      let hi = x
    end
  end
  let step = step + 1
end

* clock-to-Q against the distance from the balance point, captured side
* A run whose det_q has not settled 0.3 ns before the end stays out of the fit.
let balance = (lo + hi)/2
let distance = abs(balance - shift)
let fit = captured*resolved*(distance lt 1e-12)*(distance gt 1e-21)
let points = mean(fit)*steps
let logd = ln(distance + 1e-30)
let sw = points
let sx = mean(fit*logd)*steps
let sy = mean(fit*delay)*steps
let sxx = mean(fit*logd*logd)*steps
let sxy = mean(fit*logd*delay)*steps
let slope = (sw*sxy - sx*sy)/(sw*sxx - sx*sx)
let intercept = (sy - slope*sx)/sw
let tau = -slope
let residual = sqrt(mean(fit*(delay - intercept - slope*logd)^2)*steps/points)

* window: both sides of the balance point, taken from the captured side's fit
let t0 = 2*exp((intercept - $tcq0)/tau)

* failure rate per wavelet
* det_cleared samples det_q at the falling edge half a cycle later, the other registers a
* cycle later; 1 ns of the half cycle goes to its setup time and the clock tree's skew.
let tclk = 20e-9
let settle = tclk/2 - 1e-9
let rate_log10 = log10(t0/tclk) - (settle - $tcq0)/(tau*ln(10))
let odds_log10 = -rate_log10

* deepest run on each side, and what det_rst did while det_q hung
let deepest = vecmax(delay*captured)
let closest = vecmin(distance + (1 - fit)*1)
let miss_peak = vecmax(rst_peak*(1 - captured))
let miss_det_low = vecmin(det_low + captured*5)
let cleared_misses = mean((1 - captured)*(det_low lt $half))*steps

let tcq0_ps = $tcq0*1e12
let tau_ps = tau*1e12
let t0_ps = t0*1e12
let residual_ps = residual*1e12
let deepest_tcq_ps = deepest*1e12
let closest_as = closest*1e18
let settle_ns = settle*1e9
let miss_det_rst_peak_mv = miss_peak*1e3
let miss_det_low_mv = miss_det_low*1e3
let bracketed = bracket_early*bracket_late
print distance delay captured resolved
echo "bracketed = $&bracketed"
echo "fit_points = $&points"

* without a bracket or a fit the judged figures stay unprinted, so their rows fail
if bracketed*(points ge 5)
  echo "tcq0_ps = $&tcq0_ps"
  echo "tau_ps = $&tau_ps"
  echo "t0_ps = $&t0_ps"
  echo "fit_residual_ps = $&residual_ps"
  echo "deepest_tcq_ps = $&deepest_tcq_ps"
  echo "closest_as = $&closest_as"
  echo "settle_ns = $&settle_ns"
  echo "wavelets_per_failure_log10 = $&odds_log10"
  echo "miss_det_rst_peak_mv = $&miss_det_rst_peak_mv"
  echo "miss_det_low_mv = $&miss_det_low_mv"
  echo "cleared_misses = $&cleared_misses"
end
.endc
.end
