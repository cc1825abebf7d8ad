Stage 1's static skew after release, one run a mismatch sample

.include channel.sp
.include ../spice/rx_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vss vss 0 0
.include release_chain.sp

.control
set num_threads=1
save xcore.xstage1.gate
tran 0.05n 260n
meas tran g1_fin find v(xcore.xstage1.gate) at=129n
meas tran g1_after find v(xcore.xstage1.gate) at=230n
let skew_mv = (g1_fin - g1_after)*1e3
echo "skew_static_mv = $&skew_mv"
.endc
.end
