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
xdet_q gclk det_d vss vss vdd vdd det_q sky130_fd_sc_hd__dfxtp_1
* det_q has no reset, so its slave starts at 0 here as the flush in PRECHARGE leaves it
.ic v(xdet_q.a_891_413#)=0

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

* master latch of det_q: it hangs near mid-rail while det_q can already sit at ground
set master = "xdet_q.a_634_159#"
save vdd gclk det det_d det_q det_rst $master

* Bisection on the det time, lo captured and hi missed. The bounds stay in the const plot
* because every tran starts a new one, and the offset reaches alterparam in three parts
* because $& keeps only six digits. The bounds are odd values: after a reset, ngspice
* stopped with a time step too small at the end of the run for a det time of exactly 2.265 ns.
setplot const
let steps = 36
let lo = -2.5000317e-9
let hi = 1.4999683e-9
let shift = vector(steps)*0
let delay = vector(steps)*0
let captured = vector(steps)*0
let rst_peak = vector(steps)*0
let det_low = vector(steps)*0
let resolved = vector(steps)*0

* The first runs stop at 7.5 ns, about 2 ns after the gated edge, while det_q resolves
* early, and the first of all (det 2.5 ns early) also gives the nominal clock-to-Q.
* A run that has not settled by then is repeated up to 15 ns. Later runs last as long
* as the deepest settled run needed plus 1.5 ns, so the bisection only pays for the
* depth it has reached. Ends are rounded up to 0.5 ns because ngspice stopped with a
* time step too small at the end of runs that ended at 7.627 and 7.637 ns.
let short_end = 7.5n
let long_end = 15n
let next_end = short_end
let deepest_so_far = 0
let runs = 0
let done = steps
let bracket_early = 0
let bracket_late = 0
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
  let run_end = next_end
  let again = 1
  while again
    set run_end = "$&run_end"
    reset
    tran 2p $run_end

    * crossings from the vectors, so that a late or missing edge gives a figure
    let half = v(vdd)[0] / 2
    let after = time gt 4.3n
    let clock_low = (v(gclk) lt half)*after
    let t_clock = vecmax(clock_low*time)
    let q_low = (v(det_q) lt half)*after
    let t_q = vecmax(q_low*time)
    let last = length(time) - 1
    let q_end = v(det_q)[last]
    let tcq = t_q - t_clock
    let tail = time gt time[last] - 0.3n
    let q_tail = v(det_q)*tail
    let master_tail = v($master)*tail
    let high = (vecmin(q_tail + 4*half*(1 - tail)) gt 1.8*half)*(vecmin(master_tail + 4*half*(1 - tail)) gt 1.8*half)
    let low = (vecmax(q_tail) lt 0.2*half)*(vecmax(master_tail) lt 0.2*half)
    let settled = high + low
    let peak = vecmax(v(det_rst)*after)
    let det_end = v(det)[last]
    set half = "$&half"
    set t_clock = "$&t_clock"
    set q_end = "$&q_end"
    set tcq = "$&tcq"
    set peak = "$&peak"
    set det_end = "$&det_end"
    set settled = "$&settled"
    setplot const
    let runs = runs + 1
    let again = ($settled eq 0)*(run_end lt long_end)
    if again
      let run_end = long_end
    end
  end

  if step eq -2
    let bracket_early = $q_end gt $half
    let tcq0 = $tcq
    let t_clock0 = $t_clock
  end
  if step eq -1
    let bracket_late = $q_end lt $half
  end
  if step ge 0
    let shift[step] = x
    let delay[step] = $tcq
    let rst_peak[step] = $peak
    let det_low[step] = $det_end
    let resolved[step] = $settled
    if $q_end gt $half
      let captured[step] = 1
    end
    if $settled
      if $q_end gt $half
        let lo = x
        let deepest_so_far = deepest_so_far + ($tcq - deepest_so_far)*($tcq gt deepest_so_far)
      else
        let hi = x
      end
    end
  end

  * an unsettled run leaves its side unknown, so the bisection ends there
  if $settled
    let next_end = floor((t_clock0 + deepest_so_far + 1.5n)/0.5n + 1)*0.5n
    let next_end = next_end + (short_end - next_end)*(next_end lt short_end)
    let next_end = next_end + (long_end - next_end)*(next_end gt long_end)
    let step = step + 1
  else
    let done = step + 1
    let step = steps
  end
end

* every run against the balance point, for the fit in det_q_fit.tcl
let balance = (lo + hi)/2
let offset = shift - balance
let bracket = hi - lo
let bracketed = bracket_early*bracket_late
echo "tcq0 $&tcq0" > det_q_runs.dat
echo "bracketed $&bracketed" >> det_q_runs.dat
echo "bracket $&bracket" >> det_q_runs.dat
echo "half $half" >> det_q_runs.dat
echo "offset delay captured resolved det_rst_peak det_end" >> det_q_runs.dat
let step = 0
while step lt done
  let o = offset[step]
  let d = delay[step]
  let c = captured[step]
  let r = resolved[step]
  let p = rst_peak[step]
  let e = det_low[step]
  echo "$&o $&d $&c $&r $&p $&e" >> det_q_runs.dat
  let step = step + 1
end
echo "runs = $&runs"
.endc
.end
