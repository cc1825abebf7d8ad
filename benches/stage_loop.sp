Shorted amplifier stage: ringing of out after a 10 mV step at in

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Two chains as in rx_core, both precharged (pre high, pre_b and off low) from an ideal supply.
* Chain a judges stage 1 behind the antenna's 160 ohm, loaded by stage 2 behind its coupling
* capacitor. Chain b judges a middle stage as stage 2, behind a shorted stage 1 and loaded by
* the next stage. The configuration names the stage under test in the variable stage_loop_dut
* (1 for stage 1, 2 for a middle stage).

vdd vdd 0 {vdd}
vss vss 0 0
vpre pre 0 {vdd}
vpre_b pre_b 0 0
voff off 0 0
vstep step 0 pwl(0 0 5n 0 5.02n 10m)

* chain a
rsource_a step in_a 160
cw_in_a in_a vss 10f
xa1 vdd vss in_a a1 pre pre_b off rx_amp_stage1
cw_a1 a1 vss 2f
xa2 vdd vss a1 a2 pre pre_b off rx_amp_stage
cw_a2 a2 vss 2f
xa3 vdd vss a2 a3 pre pre_b off rx_amp_stage
xa_load a3 vss vss vdd vdd a_buf sky130_fd_sc_hd__inv_1

* chain b
* A shorted stage is no resistor. Its output impedance is 1/gm at DC (520 ohm at tt) but rises
* to 2 to 3 kohm at tt and near 10 kohm at ss_cold between 100 MHz and 1 GHz, where the loop
* rings, so the middle stage is driven from a real stage 1 with the step in series.
rsource_b in_b1 vss 160
cw_in_b in_b1 vss 10f
xb1 vdd vss in_b1 b1 pre pre_b off rx_amp_stage1
cw_b1 b1 vss 2f
vstep_b in_b b1 pwl(0 0 5n 0 5.02n 10m)
xb2 vdd vss in_b b2 pre pre_b off rx_amp_stage
cw_b2 b2 vss 2f
xb3 vdd vss b2 b3 pre pre_b off rx_amp_stage
cw_b3 b3 vss 2f
xb_load b3 vss vss vdd vdd b_buf sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save a1 b2 in_a in_b
tran 2p 40n

* From the waveform of out, with its final value as reference: the first swing is the largest
* excursion after the step, and the far side is the opposite sign after that peak.
let after = time gt 5n
let late = time gt 35n

let vf_a = mean(v(a1)*late)/mean(late)
let dev_a = (v(a1) - vf_a)*after
let first_a = vecmax(abs(dev_a))
let peak_a = abs(dev_a) ge first_a
let t1_a = vecmax(peak_a*time)
let sign_a = vecmax(peak_a*dev_a) + vecmin(peak_a*dev_a)
let sign_a = sign_a/abs(sign_a)
let far_a = vecmax(-sign_a*dev_a*(time gt t1_a))
let ringing_a = far_a/first_a

let vf_b = mean(v(b2)*late)/mean(late)
let dev_b = (v(b2) - vf_b)*after
let first_b = vecmax(abs(dev_b))
let peak_b = abs(dev_b) ge first_b
let t1_b = vecmax(peak_b*time)
let sign_b = vecmax(peak_b*dev_b) + vecmin(peak_b*dev_b)
let sign_b = sign_b/abs(sign_b)
let far_b = vecmax(-sign_b*dev_b*(time gt t1_b))
let ringing_b = far_b/first_b

let first_a_mv = first_a*1e3
let first_b_mv = first_b*1e3
let t1_a_ns = (t1_a - 5n)*1e9
let t1_b_ns = (t1_b - 5n)*1e9
echo "stage1_first_swing_mv = $&first_a_mv"
echo "stage1_first_peak_ns = $&t1_a_ns"
echo "stage1_ringing = $&ringing_a"
echo "middle_first_swing_mv = $&first_b_mv"
echo "middle_first_peak_ns = $&t1_b_ns"
echo "middle_ringing = $&ringing_b"

if $?stage_loop_dut
  let dut = $stage_loop_dut
else
  let dut = 1
end
if dut = 1
  echo "ringing_ratio = $&ringing_a"
else
  echo "ringing_ratio = $&ringing_b"
end
.endc
.end
