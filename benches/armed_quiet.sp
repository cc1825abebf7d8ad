Armed and quiet: rx_core behind the antenna, precharge, then 2 us armed with input noise

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Input noise in series with rx_in, seeded. The 0.3 mV rms is an estimate from .noise. The
* .noise run below prints the noise left on stage 1's gate by precharge (about 60 uV), and
* stage 1 referred to its input while armed adds about 0.15 mV over its bandwidth.
.param noise_rms=0.3m

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vss vss 0 0

* transmitter quiet
xchannel tx rx_ant channel
vtx tx 0 0
vnoise rx_ant rx_in dc 0 trrandom(2 0.5n 0 {noise_rms} 0)
xcore vdd_core vss rx_in det pre pre_b off det_rst rx_core

* controls through kit cells: asleep, off falls at 300 ns, precharge 310 to 410 ns,
* det_rst held one more cycle, then armed from 430 ns
* off falls 0.13 ns after the noise source's 0.5 ns grid. With the column drawing, two seeds
* stopped on a time step too small where the two breakpoints fell together at 300 ns.
voff_src off_src 0 pulse(0 {vdd} 300.13n 0.2n 0.2n 10u 20u)
vpre_src pre_src 0 pulse({vdd} 0 310n 0.2n 0.2n 100n 20u)
vrst_src rst_src 0 pulse(0 {vdd} 430n 0.2n 0.2n 10u 20u)
xoff_drv off_src vss vss vdd vdd off sky130_fd_sc_hd__inv_2
xpre_drv pre_src vss vss vdd vdd pre sky130_fd_sc_hd__inv_2
xpreb_drv pre vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_2
xrst_drv rst_src vss vss vdd vdd det_rst sky130_fd_sc_hd__inv_2

* noise estimate: stage 1 precharged behind the antenna
* It is unpowered for the transient, where it would only add nodes to converge.
vsup_n vdd_n 0 {vdd}
vpre_n pre_n 0 {vdd}
vpreb_n preb_n 0 0
voff_n off_n 0 0
vtx_n tx_n 0 dc 0 ac 1
xchannel_n tx_n rx_n channel
xn1 vdd_n vss rx_n n1 pre_n preb_n off_n rx_amp_stage1
xn2 vdd_n vss n1 n2 pre_n preb_n off_n rx_amp_stage

* Gear integration, because with the trapezoidal rule two of the 20 seeds at tt stopped on a
* time step too small as precharge started. With the drawn core one ff_hot seed still stopped
* so as off fell; a 1 Tohm shunt on every node (under 2 pA each) lets it through.
.options method=gear rshunt=1e12

.control
set num_threads=1
noise v(xn1.gate) vtx_n dec 10 1meg 10g
setplot noise2
let vin_rms_uv = onoise_total*1e6
set vin_rms_uv = $&vin_rms_uv
setplot const

alter vsup_n dc = 0
alter vpre_n dc = 0
save v(det) v(xcore.xstage1.gate) v(xcore.xenv.hold) i(vcore) v(rx_in)
tran 0.5n 2.45u
meas tran i_sleep avg i(vcore) from=100n to=290n
meas tran i_precharge avg i(vcore) from=340n to=410n
meas tran i_armed avg i(vcore) from=600n to=2.4u
meas tran g1_trip find v(xcore.xstage1.gate) at=409n
meas tran g1_peak max v(xcore.xstage1.gate) from=500n to=2.43u
meas tran hold_peak max v(xcore.xenv.hold) from=440n to=2.43u

let high = v(det) gt 0.9
let armed = time gt 440n
let count = 0
let n = length(time)
let k = 1
while k < n
  if armed[k] > 0
    if high[k] > high[k-1]
      let count = count + 1
    end
  end
  let k = k + 1
end
let margin_mv = (g1_trip - g1_peak)*1e3
let hold_mv = hold_peak*1e3
let sleep_na = -i_sleep*1e9
let armed_ua = -i_armed*1e6
let precharge_ua = -i_precharge*1e6
echo "false_detections = $&count"
echo "stage1_least_margin_mv = $&margin_mv"
echo "hold_peak_mv = $&hold_mv"
echo "gate_noise_precharged_uv_rms = $vin_rms_uv"
echo "core_sleep_current_na = $&sleep_na"
echo "core_precharge_current_ua = $&precharge_ua"
echo "core_armed_current_ua = $&armed_ua"
.endc
.end
