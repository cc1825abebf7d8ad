v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rf_in}
C {opin.sym} -400 80 0 0 {name=p3 lab=hold}
C {opin.sym} -400 120 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clr}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MB1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l1 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 20 270 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {bias stack, about 0.6 nA at tt} -60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MB2 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l5 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 420 330 0 0 {name=l7 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 420 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bias stack} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MB3 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l9 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 780 300 0 0 {name=l10 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 820 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {bias stack} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MB4 W=6.72 L=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l13 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1180 300 0 0 {name=l14 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1220 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {16 to 1 mirror, fast enough to start vb within the power-up quiet time} 1140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l17 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 630 0 0 {name=l18 sig_type=std_logic lab=vss}
T {small, since more only slows start-up} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 600 0 0 {name=l20 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 630 0 0 {name=l21 sig_type=std_logic lab=replica}
C {lab_pin.sym} 420 600 0 0 {name=l22 sig_type=std_logic lab=vss}
T {replica of M1} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l23 sig_type=std_logic lab=replica}
C {lab_pin.sym} 780 600 0 0 {name=l24 sig_type=std_logic lab=replica}
C {lab_pin.sym} 820 630 0 0 {name=l25 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 600 0 0 {name=l26 sig_type=std_logic lab=vss}
T {replica of M2} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M6 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l27 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1180 600 0 0 {name=l28 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 630 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {sink reference, long for output resistance} 1140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l31 sig_type=std_logic lab=pump}
C {lab_pin.sym} 0 930 0 0 {name=l32 sig_type=std_logic lab=rf_in}
T {coupling, ten times the pump node} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l33 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 900 0 0 {name=l34 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 930 0 0 {name=l35 sig_type=std_logic lab=pump}
C {lab_pin.sym} 420 900 0 0 {name=l36 sig_type=std_logic lab=vss}
T {clamp diode, short for little gate charge} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l37 sig_type=std_logic lab=pump}
C {lab_pin.sym} 780 900 0 0 {name=l38 sig_type=std_logic lab=pump}
C {lab_pin.sym} 820 930 0 0 {name=l39 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 900 0 0 {name=l40 sig_type=std_logic lab=vss}
T {peak diode} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1200 930 0 0 {name=l42 sig_type=std_logic lab=vss}
T {hold, smallest that smooths a 50 ns burst period} 1140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M3 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 1200 0 0 {name=l44 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1230 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {bleed, copies the replica current} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 380 1200 0 0 {name=l48 sig_type=std_logic lab=clr}
C {lab_pin.sym} 420 1230 0 0 {name=l49 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 1200 0 0 {name=l50 sig_type=std_logic lab=vss}
T {clears hold to ref, not vss, so vb keeps its charge} 340 1090 0 0 0.2 0.2 {}
