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
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l8 sig_type=std_logic lab=gate}
C {lab_pin.sym} -100 30 0 0 {name=l9 sig_type=std_logic lab=in}
T {coupling, about 0.9 of rx_in reaches the gate} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M1
L=0.35
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 -100 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -130 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -100 0 0 {name=l13 sig_type=std_logic lab=vdda}
T {LVT inverter, about 200 uA at tt and 1 mS at ss_cold} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M2
L=0.15
W=2.6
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
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 -100 0 0 {name=l19 sig_type=std_logic lab=pre}
C {lab_pin.sym} 620 -70 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {precharge switch, low enough resistance for 60 degrees with the gate capacitance} 640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M4
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M6
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l30 sig_type=std_logic lab=skew}
C {lab_pin.sym} 980 300 0 0 {name=l31 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1020 270 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 300 0 0 {name=l33 sig_type=std_logic lab=vdda}
T {skew driver, slow so that the gate steps only after the switch has opened} 1040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M7
L=1
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 470 0 0 {name=l34 sig_type=std_logic lab=skew}
C {lab_pin.sym} 980 500 0 0 {name=l35 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1020 530 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M8
L=1
W=1.65
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l38 sig_type=std_logic lab=skew}
C {lab_pin.sym} 580 400 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 370 0 0 {name=l40 sig_type=std_logic lab=skew}
C {lab_pin.sym} 620 400 0 0 {name=l41 sig_type=std_logic lab=skew}
T {skew capacitor in its own well; 1.65 um gives 18 to 27 mV of skew over the corners on the extracted layout, low in its window because a larger skew raises the smallest wavelet that fires} 640 390 0 0 0.2 0.2 {}
