v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=bias_r}
C {iopin.sym} -400 120 0 0 {name=p4 lab=bias_l}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNB W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {loop mirror diode (branch B), 8 um2 for about 1.5 mV of offset} -60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNA W=1 L=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l5 sig_type=std_logic lab=pa}
C {lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=ng}
C {lab_pin.sym} 420 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {branch A, 4 x B, so that pa settles in about 1 us} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNC W=1 L=8 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 780 300 0 0 {name=l10 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {branch C, 2 x B, drives the chain's gate pg} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 300 0 0 {name=MP3 W=1 L=4 nf=1 mult=2 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l14 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 330 0 0 {name=l15 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pair diode, 2 units of 4 um2} 1140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 300 0 0 {name=MP4 W=1 L=4 nf=1 mult=8 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 300 0 0 {name=l18 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1620 330 0 0 {name=l19 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pair, 8 units at a quarter of the diode's current: density ratio 16} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 300 0 0 {name=MPO W=1 L=12 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l22 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2020 330 0 0 {name=l23 sig_type=std_logic lab=no}
C {lab_pin.sym} 2020 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {output copy, L 12 um takes about a sixth of branch A (1.9 nA)} 1940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MP2a W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l25 sig_type=std_logic lab=p2a}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 630 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {self-cascode, saturated part: 5 x 0.42/10 um, the shortest chain that holds the loop near 21 nA} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 600 0 0 {name=MP2b W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l29 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 380 600 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 630 0 0 {name=l31 sig_type=std_logic lab=p2a}
C {lab_pin.sym} 420 600 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 600 0 0 {name=MP2c W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l33 sig_type=std_logic lab=p2c}
C {lab_pin.sym} 780 600 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 630 0 0 {name=l35 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 820 600 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=MP2d W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l37 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1180 600 0 0 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 630 0 0 {name=l39 sig_type=std_logic lab=p2c}
C {lab_pin.sym} 1220 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 600 0 0 {name=MP2e W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 600 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 630 0 0 {name=l43 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1620 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 600 0 0 {name=MP1a W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l45 sig_type=std_logic lab=p1a}
C {lab_pin.sym} 1980 600 0 0 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2020 630 0 0 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 2020 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {self-cascode, triode part: 8 x 0.42/10 um} 1940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 900 0 0 {name=MP1b W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 930 0 0 {name=l51 sig_type=std_logic lab=p1a}
C {lab_pin.sym} 20 900 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 900 0 0 {name=MP1c W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l53 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 930 0 0 {name=l55 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 420 900 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 900 0 0 {name=MP1d W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l57 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 930 0 0 {name=l59 sig_type=std_logic lab=p1c}
C {lab_pin.sym} 820 900 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 900 0 0 {name=MP1e W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l61 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1180 900 0 0 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 930 0 0 {name=l63 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1220 900 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 900 0 0 {name=MP1f W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l65 sig_type=std_logic lab=p1f}
C {lab_pin.sym} 1580 900 0 0 {name=l66 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 930 0 0 {name=l67 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1620 900 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 900 0 0 {name=MP1g W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l69 sig_type=std_logic lab=p1g}
C {lab_pin.sym} 1980 900 0 0 {name=l70 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2020 930 0 0 {name=l71 sig_type=std_logic lab=p1f}
C {lab_pin.sym} 2020 900 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=MP1h W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1230 0 0 {name=l75 sig_type=std_logic lab=p1g}
C {lab_pin.sym} 20 1200 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MND W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l77 sig_type=std_logic lab=no}
C {lab_pin.sym} 380 1200 0 0 {name=l78 sig_type=std_logic lab=no}
C {lab_pin.sym} 420 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {output diode, L 4 um so that no settles within 20 us of the ramp} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MOR W=1 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l81 sig_type=std_logic lab=bias_r}
C {lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=no}
C {lab_pin.sym} 820 1230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {bias_r, 2 x the diode's current} 740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MOL W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l85 sig_type=std_logic lab=bias_l}
C {lab_pin.sym} 1180 1200 0 0 {name=l86 sig_type=std_logic lab=no}
C {lab_pin.sym} 1220 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {bias_l, 4 x the diode's current} 1140 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l90 sig_type=std_logic lab=s}
C {lab_pin.sym} 1620 1230 0 0 {name=l91 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1620 1200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {start-up: injects into ng while s is low} 1540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1200 0 0 {name=MS2 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l94 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2020 1230 0 0 {name=l95 sig_type=std_logic lab=s}
C {lab_pin.sym} 2020 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {start-up: small copy of branch A lifts s once the loop runs} 1940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MS3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l97 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 1500 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l100 sig_type=std_logic lab=vss}
T {start-up: leak holds s low while the loop is off} -60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CS model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l101 sig_type=std_logic lab=s}
C {lab_pin.sym} 400 1530 0 0 {name=l102 sig_type=std_logic lab=vss}
T {start-up: holds s low during the ramp} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MS4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l103 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 1500 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1530 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {start-up: empties s once vdd falls below it, so a return ramp starts like the first; LVT and W 2 to reach under 0.1 V in 10 us at ss_cold} 740 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MS5 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l107 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1180 1500 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1530 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {start-up: empties ng the same way, so the loop is off when the supply returns} 1140 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MS6 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l111 sig_type=std_logic lab=no}
C {lab_pin.sym} 1580 1500 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1530 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {empties the output diode's node the same way, so the outputs start from zero on a return ramp} 1540 1390 0 0 0.2 0.2 {}
