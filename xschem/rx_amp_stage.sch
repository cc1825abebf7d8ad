v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=pre}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=pre_b}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=off}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l8 sig_type=std_logic lab=gate}
C {lab_pin.sym} -100 30 0 0 {name=l9 sig_type=std_logic lab=in}
T {coupling, kept small to load stage 1 lightly} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M1
L=0.35
W=2.4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 -100 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -130 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -100 0 0 {name=l13 sig_type=std_logic lab=vdda}
T {LVT inverter, about 60 uA at tt} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M2
L=0.25
W=1.2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 100 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 130 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M3
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 -100 0 0 {name=l19 sig_type=std_logic lab=pre}
C {lab_pin.sym} 620 -70 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {precharge switch, wide so that the gate pole stays far above the loop's crossover at ss_cold,
where the nfet carries the loop with only about 0.8 V of drive} 640 -110 0 0 0.2 0.2 {}
T {pfet half at L = 0.25: at 0.15 it leaks nanoamperes into the gate at ff_hot while armed;
its area matches the nfet's, so their charge at release cancels} 640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M4
L=0.25
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l23 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 620 70 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 100 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M5
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 980 -100 0 0 {name=l27 sig_type=std_logic lab=off}
C {lab_pin.sym} 1020 -70 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l29 sig_type=std_logic lab=vss}
T {off clamp, long and standard Vt for low leakage while armed} 1040 -110 0 0 0.2 0.2 {}
