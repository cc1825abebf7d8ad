v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=rst}
C {opin.sym} -400 -240 0 0 {name=p5 lab=det}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {rectifier, diode-connected LVT} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l10 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 330 0 0 {name=l11 sig_type=std_logic lab=vss}
T {hold capacitor} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=hold}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {reset} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M3
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -70 0 0 {name=l16 sig_type=std_logic lab=shape}
C {lab_pin.sym} 780 -100 0 0 {name=l17 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 -130 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {weak pull-up puts the trip well below the hold level} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l20 sig_type=std_logic lab=shape}
C {lab_pin.sym} 780 100 0 0 {name=l21 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 130 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l23 sig_type=std_logic lab=vss}
T {LVT so that a hold charged by one short pulse still trips it} 840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M5
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -70 0 0 {name=l24 sig_type=std_logic lab=det}
C {lab_pin.sym} 1180 -100 0 0 {name=l25 sig_type=std_logic lab=shape}
C {lab_pin.sym} 1220 -130 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {output inverter} 1240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M6
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l28 sig_type=std_logic lab=det}
C {lab_pin.sym} 1180 100 0 0 {name=l29 sig_type=std_logic lab=shape}
C {lab_pin.sym} 1220 130 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l31 sig_type=std_logic lab=vss}
