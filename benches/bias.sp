* rx_bias alone: output currents, supply ratio, start-up on a 10 us and on a 1 ms ramp

* Three copies of the cell, each on its own supply and each judged against itself
* (a mismatch run draws every copy anew):
*   x1 powers up on a 10 us ramp and then stays at the corner's vdd (output currents, own current, 10 us start-up)
*   x2 powers up on a 1 ms ramp (1 ms start-up)
*   x3 sits unpowered in the transient and carries the .dc sweep of its supply (supply ratio)
* Each output is loaded as a consumer loads it: a diode-connected pfet_01v8 W=1 L=4 to vdd,
* reached through an ammeter.

.param t_ramp1=10u t_ramp2=1m

v1 vdd1 0 pwl 0 0 {t_ramp1} {vdd}
vcell1 vdd1 vdd1_cell 0
x1 vdd1_cell 0 br1 bl1 rx_bias
vr1 vdd1 lr1 0
vl1 vdd1 ll1 0
xlr1 br1 br1 lr1 lr1 sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xll1 bl1 bl1 ll1 ll1 sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

v2 vdd2 0 pwl 0 0 {t_ramp2} {vdd}
x2 vdd2 0 br2 bl2 rx_bias
vr2 vdd2 lr2 0
vl2 vdd2 ll2 0
xlr2 br2 br2 lr2 lr2 sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xll2 bl2 bl2 ll2 ll2 sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dc value for the .dc sweep only; the transient keeps x3 at 0 V
v3 vdd3 0 dc {vdd} pwl 0 0 1 0
x3 vdd3 0 br3 bl3 rx_bias
vr3 vdd3 lr3 0
vl3 vdd3 ll3 0
xlr3 br3 br3 lr3 lr3 sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xll3 bl3 bl3 ll3 ll3 sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save i(vcell1) i(vr1) i(vl1) i(vr2) i(vl2) i(vr3) i(vl3) v(vdd1) v(vdd2)

* The step is capped at 0.25 us because the loop rings for a few microseconds after the 10 us ramp:
* a 1 us cap moved startup_10us_error_pct by up to 3.7 points against 0.25 us, which is within 0.3 of 0.1 us
tran 0.1u 1.8m 0 0.25u uic
let ir1 = i(vr1)*1e9
let il1 = i(vl1)*1e9
let iself1 = i(vcell1)*1e9
let ir2 = i(vr2)*1e9
* settled values: averages over the last 100 us before 1 ms (x1) and before 1.8 ms (x2)
meas tran i_bias_r_na avg ir1 from=0.9m to=1.0m
meas tran i_bias_l_na avg il1 from=0.9m to=1.0m
meas tran i_reference_na avg iself1 from=0.9m to=1.0m
meas tran i_bias_r_800u avg ir1 from=0.7m to=0.8m
let settle_drift_pct = 100*abs(i_bias_r_800u/i_bias_r_na - 1)
echo "settle_drift_pct = $&settle_drift_pct"
echo "i_bias_r_na = $&i_bias_r_na"
echo "i_bias_l_na = $&i_bias_l_na"
echo "i_reference_na = $&i_reference_na"
* start-up: bias_r's current 20 us after the end of each ramp against the same copy's settled value
meas tran ir1_after find ir1 at=30u
let startup_10us_error_pct = 100*abs(ir1_after/i_bias_r_na - 1)
echo "startup_10us_error_pct = $&startup_10us_error_pct"
meas tran ir2_after find ir2 at=1.02m
meas tran ir2_dc avg ir2 from=1.7m to=1.8m
let startup_1ms_error_pct = 100*abs(ir2_after/ir2_dc - 1)
echo "startup_1ms_error_pct = $&startup_1ms_error_pct"

* supply at which bias_r first rises to 90% of its settled value on each ramp
let i90_10us = 0.9*i_bias_r_na
let i90_1ms = 0.9*ir2_dc
meas tran t90_10us when ir1=i90_10us rise=1
meas tran t90_1ms when ir2=i90_1ms rise=1
meas tran vdd_90pct_10us_v find v(vdd1) at=t90_10us
meas tran vdd_90pct_1ms_v find v(vdd2) at=t90_1ms
echo "vdd_90pct_10us_v = $&vdd_90pct_10us_v"
echo "vdd_90pct_1ms_v = $&vdd_90pct_1ms_v"

* supply ratio: x3's supply swept at the corner's process and temperature
dc v3 1.62 1.98 0.01
let ir3 = i(vr3)*1e9
let il3 = i(vl3)*1e9
let supply_ratio_r = vecmax(ir3)/vecmin(ir3)
let supply_ratio_l = vecmax(il3)/vecmin(il3)
echo "supply_ratio_r = $&supply_ratio_r"
echo "supply_ratio_l = $&supply_ratio_l"
* the sweep's lowest bias_r current: a sweep that fell on the zero-current state would print
* picoamperes here instead of the transient's nanoamperes
let i_bias_r_sweep_min_na = vecmin(ir3)
echo "i_bias_r_sweep_min_na = $&i_bias_r_sweep_min_na"
.endc
.end
