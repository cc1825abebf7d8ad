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
C {iopin.sym} -400 200 0 0 {name=p6 lab=bias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MB1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {takes the current that rx_bias sinks from the port; short, so the start-up charges little gate} -60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MB2 W=1 L=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 330 0 0 {name=l7 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {six times the port current, for the replica and the clamp, which both draw from vb} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l9 sig_type=std_logic lab=vb}
C {lab_pin.sym} 800 330 0 0 {name=l10 sig_type=std_logic lab=vss}
T {holds vb still while the pump node swings under M1} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1180 300 0 0 {name=l12 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 330 0 0 {name=l13 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1220 300 0 0 {name=l14 sig_type=std_logic lab=vss}
T {replica of M1; 4/1 for 2.2 mV sigma, larger diodes lose more rise than they gain in match} 1140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l15 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1580 300 0 0 {name=l16 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1620 330 0 0 {name=l17 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1620 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {replica of M2} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l19 sig_type=std_logic lab=replica}
C {lab_pin.sym} -20 600 0 0 {name=l20 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 630 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l22 sig_type=std_logic lab=vss}
T {replica of M8} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6 W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l23 sig_type=std_logic lab=ref}
C {lab_pin.sym} 380 600 0 0 {name=l24 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 630 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l26 sig_type=std_logic lab=vss}
T {sink reference; long standard device, its mismatch counts twice at hold} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l27 sig_type=std_logic lab=pump}
C {lab_pin.sym} 800 630 0 0 {name=l28 sig_type=std_logic lab=rf_in}
T {pump coupling; 0.9 of the pin swing reaches the pump node} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l29 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1180 600 0 0 {name=l30 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 630 0 0 {name=l31 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1220 600 0 0 {name=l32 sig_type=std_logic lab=vss}
T {clamp diode from vb, so its drain sees exactly the replica's voltage} 1140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M8 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l33 sig_type=std_logic lab=pump}
C {lab_pin.sym} 1580 600 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1620 630 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {two thirds of M1's current, so the pump node settles three times faster} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l37 sig_type=std_logic lab=pump}
C {lab_pin.sym} -20 900 0 0 {name=l38 sig_type=std_logic lab=pump}
C {lab_pin.sym} 20 930 0 0 {name=l39 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 900 0 0 {name=l40 sig_type=std_logic lab=vss}
T {peak diode} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M3 W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 380 900 0 0 {name=l42 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 930 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l44 sig_type=std_logic lab=vss}
T {hold sink, copies M6} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l45 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 900 0 0 {name=l46 sig_type=std_logic lab=clr}
C {lab_pin.sym} 820 930 0 0 {name=l47 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 900 0 0 {name=l48 sig_type=std_logic lab=vss}
T {clears hold to ref, not vss, so the diodes never run hard forward} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CH model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l49 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1200 930 0 0 {name=l50 sig_type=std_logic lab=vss}
T {hold capacitor; keeps the level shifter's gate-to-well coupling and the wavelets off hold} 1140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CS model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l52 sig_type=std_logic lab=start}
T {carries start up with the supply ramp} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MSP W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l54 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 1230 0 0 {name=l55 sig_type=std_logic lab=start}
C {lab_pin.sym} 420 1200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {about a quarter of the port current into start} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSN W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l57 sig_type=std_logic lab=start}
C {lab_pin.sym} 780 1200 0 0 {name=l58 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 1230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {sinks five times MSP at the operating point, so start falls once ref is within about 55 mV of its level} 740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MSF W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l62 sig_type=std_logic lab=start}
C {lab_pin.sym} 1220 1230 0 0 {name=l63 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 1200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {charges the sink gates on ref while start is high} 1140 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MSC W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l65 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 1200 0 0 {name=l66 sig_type=std_logic lab=start}
C {lab_pin.sym} 1620 1230 0 0 {name=l67 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1620 1200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {holds hold on ref until ref is up} 1540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MDR W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l69 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 1500 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {empties ref once vdd falls below it, so that start clamps hold on a return ramp as on the first} -60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MDV W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l73 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 1500 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1530 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {empties vb the same way; a charged vb feeds hold ahead of ref at ff_hot} 340 1390 0 0 0.2 0.2 {}
