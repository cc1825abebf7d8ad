Wavelet response of rx_core: detection delay, reset, and the smallest wavelet that fires

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vss vss 0 0

* transmitter: a rising step 10 ns after listening starts and a falling one 50 ns later,
* amplitudes set from .control
vstep_rise step_rise 0 pwl(0 0 180n 0 180.5n 1)
vstep_fall step_fall 0 pwl(0 0 230n 0 230.5n 1)
vamp_rise amp_rise 0 0.1
vamp_fall amp_fall 0 0.1
btx tx 0 v = (v(amp_rise)*v(step_rise) - v(amp_fall)*v(step_fall))/kchan
xchannel tx rx_in channel
xcore vdd_core vss rx_in det pre pre_b off det_rst rx_core

* controls through kit cells as in armed_quiet, det_rst for 10 ns from 20 ns after each wavelet
voff_src off_src 0 pulse(0 {vdd} 40n 0.2n 0.2n 10u 20u)
vpre_src pre_src 0 pulse({vdd} 0 50n 0.2n 0.2n 100n 20u)
vrst_src rst_src 0 pwl(0 0 170n 0 170.2n {vdd} 200n {vdd} 200.2n 0 210n 0 210.2n {vdd} 250n {vdd} 250.2n 0 260n 0 260.2n {vdd})
xoff_drv off_src vss vss vdd vdd off sky130_fd_sc_hd__inv_2
xpre_drv pre_src vss vss vdd vdd pre sky130_fd_sc_hd__inv_2
xpreb_drv pre vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_2
xrst_drv rst_src vss vss vdd vdd det_rst sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(det) v(rx_in) i(vcore)

* 100 mV wavelets: delay from the transmitter edge to det, and det cleared by det_rst
tran 0.1n 280n
meas tran t_rise_det when v(det)=0.9 rise=1 from=180n
meas tran t_fall_det when v(det)=0.9 rise=2 from=180n
meas tran det_cleared find v(det) at=225n
meas tran i_listen avg i(vcore) from=171n to=179n
let delay_rise = (t_rise_det - 180n)*1e9
let delay_fall = (t_fall_det - 230n)*1e9
let cleared = det_cleared lt 0.2
let listen_ua = -i_listen*1e6
echo "det_delay_rise_ns = $&delay_rise"
echo "det_delay_fall_ns = $&delay_fall"
echo "det_cleared = $&cleared"
echo "core_listen_current_ua = $&listen_ua"

* smallest firing amplitude of each polarity by bisection, both in the same runs
* A wavelet counts only if det rises within 10 ns of its edge.
* The bounds live in shell variables because every tran starts a new plot.
set low_rise = 0.005
set high_rise = 0.1
set low_fall = 0.005
set high_fall = 0.1
repeat 8
  let try = ($low_rise + $high_rise)/2
  set try_rise = $&try
  let try = ($low_fall + $high_fall)/2
  set try_fall = $&try
  alter vamp_rise dc = $try_rise
  alter vamp_fall dc = $try_fall
  tran 0.1n 280n
  meas tran peak_rise max v(det) from=180n to=190n
  meas tran peak_fall max v(det) from=230n to=240n
  if peak_rise > 0.9
    set high_rise = $try_rise
  else
    set low_rise = $try_rise
  end
  if peak_fall > 0.9
    set high_fall = $try_fall
  else
    set low_fall = $try_fall
  end
  destroy
end
let min_rise_mv = $high_rise*1e3
let min_fall_mv = $high_fall*1e3
let min_worse_mv = min_rise_mv
if min_fall_mv > min_worse_mv
  let min_worse_mv = min_fall_mv
end
echo "min_wavelet_rise_mv = $&min_rise_mv"
echo "min_wavelet_fall_mv = $&min_fall_mv"
echo "min_wavelet_mv = $&min_worse_mv"
.endc
.end
