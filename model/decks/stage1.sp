* Stage 1 in rx_core after release: its skew, then a step in series at the input, first a
* small one for the coupling, the gain A1 and the loaded output time constant tau1, then two
* that pass the skew by a set overdrive, for the time that the chain takes to decide

vdd vdd 0 {vdd}
vss vss 0 0

* The step sits in series behind the antenna, where rx_in drives the core.
xchannel tx rx_pin channel
vtx tx 0 0
vunit unit 0 pwl(0 0 300n 0 300.02n 1)
vamplitude amplitude 0 0.002
bstep in rx_pin v = v(amplitude)*v(unit)
xcore vdd vss in det pre pre_b off det_rst rx_core

* off at 20 ns, precharge from 30 ns to 130 ns, det_rst until 150 ns, every control through a kit cell
voff_src off_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 1u 2u)
vpre_src pre_src 0 pulse({vdd} 0 30n 0.2n 0.2n 100n 2u)
xoff_drv off_src vss vss vdd vdd off sky130_fd_sc_hd__inv_2
xpre_drv pre_src vss vss vdd vdd pre sky130_fd_sc_hd__inv_2
xpreb_drv pre vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_2
vrst_src rst_src 0 pulse(0 {vdd} 150n 0.2n 0.2n 1u 2u)
xrst_drv rst_src vss vss vdd vdd det_rst sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save xcore.xstage1.gate xcore.out1 xcore.out3 det vdd

* small step
tran 0.01n 340n
meas tran gate_trip find v(xcore.xstage1.gate) at=129n
meas tran gate_armed find v(xcore.xstage1.gate) at=299n
meas tran gate_stepped find v(xcore.xstage1.gate) at=339n
meas tran out_armed find v(xcore.out1) at=299n
meas tran out_stepped find v(xcore.out1) at=339n
let out_63 = out_armed + 0.632*(out_stepped - out_armed)
meas tran out_63_at when v(xcore.out1)=out_63 fall=1 from=300n
let step_v = 0.002
let skew = gate_trip - gate_armed
let coupling = (gate_stepped - gate_armed)/step_v
let a1 = (out_armed - out_stepped)/(gate_stepped - gate_armed)
let tau1 = out_63_at - 300.01n
echo "skew_v = $&skew"
echo "coupling = $&coupling"
echo "a1 = $&a1"
echo "tau1_s = $&tau1"
echo "gate_trip_v = $&gate_trip"

* overdrive steps; out3 falls through half the supply when the chain has decided
let half = v(vdd)[0]/2
set half = $&half
foreach overdrive 0.004 0.016
  let amplitude = (skew + $overdrive)/coupling
  alter vamplitude dc = $&amplitude
  tran 0.01n 320n
  meas tran decided_at when v(xcore.out3)=$half fall=1 from=300n
  meas tran det_at when v(det)=$half rise=1 from=300n
  let decision = decided_at - 300.01n
  let detector = det_at - decided_at
  echo "decision_s = $overdrive $&decision"
  echo "detector_s = $overdrive $&detector"
  destroy
end
.endc
