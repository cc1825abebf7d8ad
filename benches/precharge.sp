Precharge amplifier: loop gain of each shorted stage, then settling from off

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Open copies of the two stage cells for the schematic loop gain. They carry exactly the
* devices of xschem/rx_amp_stage1.sch and xschem/rx_amp_stage.sch, with the inverter gate
* brought out as gin so that the loop can be broken between the switch side and the inverter.
.subckt stage1_open vdda vss in out pre pre_b off gate gin
xcc gate in sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmp out gin vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
xmn out gin vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115
xswn gate pre out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xswp out pre_b gate vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xoff gate off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xskp skew pre_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xskn skew pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xskc skew gate skew skew sky130_fd_pr__pfet_01v8 w=1.65 l=1 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nrd=0.1758 nrs=0.1758
.ends

.subckt stage_open vdda vss in out pre pre_b off gate gin
xcc gate in sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmp out gin vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.70 as=0.70 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208
xmn out gin vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.25 ad=0.35 as=0.35 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
xswn gate pre out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xswp out pre_b gate vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xoff gate off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
.ends

* buffer input, the load of stage 3
.subckt buffer_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* loop-gain chains, shorted (pre high, off low), supplies ideal for the small-signal run
* Each chain breaks one stage with a Tian probe (vi in series, ii into the switch side).
vpre_ac pre_ac 0 {vdd}
vpreb_ac preb_ac 0 0
voff_ac off_ac 0 0
vac vac 0 {vdd}
vsup1 vsup1 0 {vdd}
vsup2 vsup2 0 {vdd}
vsup3 vsup3 0 {vdd}
vleaf1 vleaf1 0 {vdd}
vleaf2 vleaf2 0 {vdd}

xtx_a 0 rx_a channel
xa1 vsup1 vss rx_a a1 pre_ac preb_ac off_ac ga1 gia1 stage1_open
via1 gia1 ga1 dc 0 ac 0
iia1 0 ga1 dc 0 ac 0
cwa1 a1 vss 2f
xa2 vleaf2 vss a1 a2 pre_ac preb_ac off_ac rx_amp_stage
xa3 vac vss a2 a3 pre_ac preb_ac off_ac rx_amp_stage
xla a3 vac vss buffer_load

xtx_b 0 rx_b channel
xb1 vleaf1 vss rx_b b1 pre_ac preb_ac off_ac rx_amp_stage1
cwb1 b1 vss 2f
xb2 vsup2 vss b1 b2 pre_ac preb_ac off_ac gb2 gib2 stage_open
vib2 gib2 gb2 dc 0 ac 0
iib2 0 gb2 dc 0 ac 0
cwb2 b2 vss 2f
xb3 vac vss b2 b3 pre_ac preb_ac off_ac rx_amp_stage
xlb b3 vac vss buffer_load

xtx_c 0 rx_c channel
xc1 vac vss rx_c c1 pre_ac preb_ac off_ac rx_amp_stage1
xc2 vac vss c1 c2 pre_ac preb_ac off_ac rx_amp_stage
cwc2 c2 vss 2f
xc3 vsup3 vss c2 c3 pre_ac preb_ac off_ac gc3 gic3 stage_open
vic3 gic3 gc3 dc 0 ac 0
iic3 0 gc3 dc 0 ac 0
cwc3 c3 vss 2f
xlc c3 vac vss buffer_load

* step chains, shorted, for the ringing of each stage
* The whole loop lies inside each cell, so this is the figure of the drawn stages. A 10 mV step
* sits in series at the input of stage 1 (chain e), 2 (chain f) or 3 (chain g), behind what
* drives that input in rx_core, and each stage is loaded by its real next stage.
xtx_e 0 rx_e channel
vstep_e in_e rx_e pwl(0 0 5n 0 5.02n 10m)
cwe_in in_e vss 10f
xe1 vac vss in_e e1 pre_ac preb_ac off_ac rx_amp_stage1
cwe1 e1 vss 2f
xe2 vac vss e1 e2 pre_ac preb_ac off_ac rx_amp_stage
cwe2 e2 vss 2f
xe3 vac vss e2 e3 pre_ac preb_ac off_ac rx_amp_stage
cwe3 e3 vss 2f
xle e3 vac vss buffer_load

xtx_f 0 in_f channel
cwf_in in_f vss 10f
xf1 vac vss in_f f1 pre_ac preb_ac off_ac rx_amp_stage1
cwf1 f1 vss 2f
vstep_f f1s f1 pwl(0 0 5n 0 5.02n 10m)
xf2 vac vss f1s f2 pre_ac preb_ac off_ac rx_amp_stage
cwf2 f2 vss 2f
xf3 vac vss f2 f3 pre_ac preb_ac off_ac rx_amp_stage
cwf3 f3 vss 2f
xlf f3 vac vss buffer_load

xtx_g 0 in_g channel
cwg_in in_g vss 10f
xg1 vac vss in_g g1 pre_ac preb_ac off_ac rx_amp_stage1
cwg1 g1 vss 2f
xg2 vac vss g1 g2 pre_ac preb_ac off_ac rx_amp_stage
cwg2 g2 vss 2f
vstep_g g2s g2 pwl(0 0 5n 0 5.02n 10m)
xg3 vac vss g2s g3 pre_ac preb_ac off_ac rx_amp_stage
cwg3 g3 vss 2f
xlg g3 vac vss buffer_load

* stage 1 released, for its loaded output pole
* The big inductor holds the inverter at its own trip for the operating point and opens
* above a few hertz; the 1 Tohm resistors give the floating gates a DC level only.
vpre_off pre_off 0 0
vpreb_off preb_off 0 {vdd}
xtx_d 0 rx_d channel
xd1 vac vss rx_d d1 pre_off preb_off off_ac gd1 gid1 stage1_open
lbias d1 gid1 1g
cdrive drive gid1 1
vdrive drive 0 dc 0 ac 0
rfloat1 gd1 d1 1t
cwd1 d1 vss 2f
xd2 vac vss d1 d2 pre_off preb_off off_ac gd2 gd2 stage_open
rfloat2 gd2 d2 1t
xd3 vac vss d2 d3 pre_ac preb_ac off_ac rx_amp_stage

* settling chain
.include release_chain.sp

.control
set num_threads=1

* operating point while precharged
op
let supply = v(vdd)
set supply = $&supply
let i1 = -i(vsup1)
let gm1 = @m.xa1.xmn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xa1.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds1 = @m.xa1.xmn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xa1.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let i23 = -i(vsup2) - i(vsup3)

* the open copies must draw what the cells draw
let copy1_pct = 100*abs(i(vsup1)/i(vleaf1) - 1)
let copy2_pct = 100*abs(i(vsup2)/i(vleaf2) - 1)
let copy_pct = max(copy1_pct, copy2_pct)
set copy_pct = $&copy_pct
let i1_ua = i1*1e6
let gm1_ms = gm1*1e3
let i23_ua = i23*1e6
let gain_gds = gm1/gds1
set i1_ua = $&i1_ua
set gm1_ms = $&gm1_ms
set i23_ua = $&i23_ua
set gain_gds = $&gain_gds

* Tian probe: voltage injection, then current injection, at each stage in turn
alter via1 ac = 1
ac dec 40 1k 100g
let tv1 = -v(ga1)/v(gia1)
alter via1 ac = 0
alter vib2 ac = 1
ac dec 40 1k 100g
let tv2 = -ac2.v(gb2)/ac2.v(gib2)
alter vib2 ac = 0
alter vic3 ac = 1
ac dec 40 1k 100g
let tv3 = -ac3.v(gc3)/ac3.v(gic3)
alter vic3 ac = 0
alter iia1 ac = 1
ac dec 40 1k 100g
let ti1 = (1 + ac4.i(via1))/(-ac4.i(via1))
alter iia1 ac = 0
alter iib2 ac = 1
ac dec 40 1k 100g
let ti2 = (1 + ac5.i(vib2))/(-ac5.i(vib2))
alter iib2 ac = 0
alter iic3 ac = 1
ac dec 40 1k 100g
let ti3 = (1 + ac6.i(vic3))/(-ac6.i(vic3))

* loaded output pole of stage 1, released
alter vdrive ac = 1
ac dec 40 1k 100g
let h1 = v(d1)/v(gid1)
let hdb1 = db(h1)
meas ac gain_dc1 find hdb1 at=1k
let hpole = gain_dc1 - 3
meas ac fpole1 when hdb1=hpole fall=1
let a1 = 10^(gain_dc1/20)
let tau1_ns = 1e9/(2*pi*fpole1)
let cout1_ff = 1e3*tau1_ns*$gm1_ms/a1
set a1 = $&a1
set tau1_ns = $&tau1_ns
set cout1_ff = $&cout1_ff

* loop gain from both injections
setplot ac1
let t1 = (ac1.tv1*ac4.ti1 - 1)/(ac1.tv1 + ac4.ti1 + 2)
let t2 = (ac2.tv2*ac5.ti2 - 1)/(ac2.tv2 + ac5.ti2 + 2)
let t3 = (ac3.tv3*ac6.ti3 - 1)/(ac3.tv3 + ac6.ti3 + 2)
let mag1 = db(t1)
let mag2 = db(t2)
let mag3 = db(t3)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
let ph3 = 180/pi*cph(t3)
meas ac fu1 when mag1=0 fall=1
meas ac fu2 when mag2=0 fall=1
meas ac fu3 when mag3=0 fall=1
meas ac phase1 find ph1 when mag1=0 fall=1
meas ac phase2 find ph2 when mag2=0 fall=1
meas ac phase3 find ph3 when mag3=0 fall=1
meas ac loop_dc1 find mag1 at=1k
let pm1 = 180 + phase1
let pm2 = 180 + phase2
let pm3 = 180 + phase3
let pm_worst = pm1
if pm2 < pm_worst
  let pm_worst = pm2
end
if pm3 < pm_worst
  let pm_worst = pm3
end
echo "open_copy_current_error_pct = $copy_pct"
echo "stage1_current_ua = $i1_ua"
echo "stage23_current_ua = $i23_ua"
echo "stage1_gm_ms = $gm1_ms"
echo "stage1_gain = $a1"
echo "stage1_gain_from_gds = $gain_gds"
echo "stage1_cout_ff = $cout1_ff"
echo "stage1_tau_ns = $tau1_ns"
echo "loop_unity_hz = $&fu1 $&fu2 $&fu3"
echo "loop_margin_deg = $&pm1 $&pm2 $&pm3"
echo "open_loop_phase_margin_deg = $&pm_worst"

* ringing after the step, as in stage_loop: the first swing is the largest excursion from the
* final value, and r is the largest swing on the far side after it over the first swing
* The settling chain stays unpowered here, because its controls switch within these 40 ns
* and, under some mismatch samples, held the time step at femtoseconds for minutes.
* The 1 GH bias inductor and 1 F drive capacitor of the released stage-1 copy are only
* for its AC run. Left in, they cost Newton 9 iterations a time step at ss_cold.
save e1 f2 g3 xcore.xstage1.gate xcore.xstage2.gate xcore.xstage3.gate xcore.vdda1 xcore.vdda2 vdd
alter vdd dc = 0
alter lbias = 1n
alter cdrive = 1p
tran 2p 40n
alter vdd dc = $supply
let after = time gt 5n
let late = time gt 35n
foreach node e1 f2 g3
  let v_fin = mean(v($node)*late)/mean(late)
  let dev = (v($node) - v_fin)*after
  let first = vecmax(abs(dev))
  let at_peak = abs(dev) ge first
  let t_peak = vecmax(at_peak*time)
  let side = vecmax(at_peak*dev) + vecmin(at_peak*dev)
  let side = side/abs(side)
  let far = vecmax(-side*dev*(time gt t_peak))
  let ratio_$node = far/first

* two-pole loop: damping from the ratio of successive swings, then the phase margin
* A ratio near zero reads as a damping near 1, so r is clamped at 1e-6.
  let r = max(ratio_$node, 1e-6)
  let zeta = -ln(r)/sqrt(pi^2 + ln(r)^2)
  let margin_$node = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
end
let pm_min = min(margin_e1, min(margin_f2, margin_g3))
echo "stage1_ringing = $&ratio_e1"
echo "stage2_ringing = $&ratio_f2"
echo "stage3_ringing = $&ratio_g3"
echo "ringing_margin_deg = $&margin_e1 $&margin_f2 $&margin_g3"
echo "phase_margin_deg = $&pm_min"

* settling from off, with the small-signal chains unpowered
alter vac dc = 0
alter vsup1 dc = 0
alter vsup2 dc = 0
alter vsup3 dc = 0
alter vleaf1 dc = 0
alter vleaf2 dc = 0
alter vpre_ac dc = 0
alter vpreb_off dc = 0
tran 0.05n 260n
let tpre = 30n
let trel = 130n
meas tran g1_fin find v(xcore.xstage1.gate) at=129n
meas tran g2_fin find v(xcore.xstage2.gate) at=129n
meas tran g3_fin find v(xcore.xstage3.gate) at=129n
let late1 = (abs(v(xcore.xstage1.gate) - g1_fin) gt 2m) * (time lt trel) * time
let late2 = (abs(v(xcore.xstage2.gate) - g2_fin) gt 2m) * (time lt trel) * time
let late3 = (abs(v(xcore.xstage3.gate) - g3_fin) gt 2m) * (time lt trel) * time
let settle = vecmax(late1)
if vecmax(late2) > settle
  let settle = vecmax(late2)
end
if vecmax(late3) > settle
  let settle = vecmax(late3)
end
let settle_ns = (settle - tpre)*1e9
echo "settle_ns = $&settle_ns"

meas tran g1_after find v(xcore.xstage1.gate) at=230n
let skew_mv = (g1_fin - g1_after)*1e3
echo "skew_static_mv = $&skew_mv"

* filter time constants from the drop after precharge starts
meas tran va1_pre find v(xcore.vdda1) at=129n
meas tran va1_after find v(xcore.vdda1) at=230n
meas tran va2_pre find v(xcore.vdda2) at=129n
meas tran vsupply find v(vdd) at=10n
let va1_63 = vsupply - 0.632*(vsupply - va1_pre)
let va2_63 = vsupply - 0.632*(vsupply - va2_pre)
meas tran t1_63 when v(xcore.vdda1)=va1_63 fall=1
meas tran t2_63 when v(xcore.vdda2)=va2_63 fall=1
let tau_f1 = (t1_63 - tpre)*1e9
let tau_f2 = (t2_63 - tpre)*1e9
let drop1 = (vsupply - va1_pre)*1e3
let drop2 = (vsupply - va2_pre)*1e3
let step1 = (va1_after - va1_pre)*1e3
echo "filter1_tau_ns = $&tau_f1"
echo "filter2_tau_ns = $&tau_f2"
echo "filter1_drop_mv = $&drop1"
echo "filter2_drop_mv = $&drop2"
echo "vdda1_release_step_mv = $&step1"
.endc
.end
