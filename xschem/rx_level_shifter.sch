v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clr}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bias stack from vdd, a few nA} -60 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bias stack} 140 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 230 0 0 {name=l7 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 220 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bias stack} 340 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l9 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 420 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M4 W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {tail, well on vdd} 540 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 230 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M5 W=1.0 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {input, twice M6 so that it trips near 30 mV above ref} 740 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 230 0 0 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 170 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=M6 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {reference input on ref} 940 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 230 0 0 {name=l21 sig_type=std_logic lab=compare}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1020 170 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {load mirror} -60 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {load mirror} 140 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l29 sig_type=std_logic lab=compare}
C {lab_pin.sym} 180 400 0 0 {name=l30 sig_type=std_logic lab=sense}
C {lab_pin.sym} 220 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {gain stage, short for speed} 340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l33 sig_type=std_logic lab=trip}
C {lab_pin.sym} 380 400 0 0 {name=l34 sig_type=std_logic lab=compare}
C {lab_pin.sym} 420 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {gain stage load, long so that it copies a fraction of the bias} 540 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 430 0 0 {name=l37 sig_type=std_logic lab=trip}
C {lab_pin.sym} 580 400 0 0 {name=l38 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 370 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {carries trip up with vdd during a ramp} 740 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 430 0 0 {name=l42 sig_type=std_logic lab=trip}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Schmitt trigger} 940 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 430 0 0 {name=l43 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 980 400 0 0 {name=l44 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1020 370 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Schmitt trigger} -60 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=trip}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Schmitt feedback} 140 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l52 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 220 570 0 0 {name=l53 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 220 600 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Schmitt trigger} 340 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l55 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 380 600 0 0 {name=l56 sig_type=std_logic lab=trip}
C {lab_pin.sym} 420 630 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Schmitt trigger} 540 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l59 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 580 600 0 0 {name=l60 sig_type=std_logic lab=trip}
C {lab_pin.sym} 620 630 0 0 {name=l61 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 620 600 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Schmitt feedback} 740 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l64 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 820 630 0 0 {name=l65 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 820 600 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {skewed towards vdd, keeps flag high below 0.5 V} 940 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 630 0 0 {name=l67 sig_type=std_logic lab=flag}
C {lab_pin.sym} 980 600 0 0 {name=l68 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 1020 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak pull-down} -60 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l71 sig_type=std_logic lab=flag}
C {lab_pin.sym} -20 800 0 0 {name=l72 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 20 830 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, keeps wake low during a ramp} 140 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 830 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 800 0 0 {name=l76 sig_type=std_logic lab=flag}
C {lab_pin.sym} 220 770 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {output} 340 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 0 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 800 0 0 {name=l80 sig_type=std_logic lab=flag}
C {lab_pin.sym} 420 830 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l501 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} -20 1100 0 0 {name=l502 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 1070 0 0 {name=l503 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l504 sig_type=std_logic lab=vdd}
T {clear inverter} -60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l505 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 180 1100 0 0 {name=l506 sig_type=std_logic lab=clr}
C {lab_pin.sym} 220 1130 0 0 {name=l507 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l508 sig_type=std_logic lab=vss}
T {clear inverter} 140 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l509 sig_type=std_logic lab=compare}
C {lab_pin.sym} 380 1100 0 0 {name=l510 sig_type=std_logic lab=clr}
C {lab_pin.sym} 420 1130 0 0 {name=l511 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l512 sig_type=std_logic lab=vss}
T {holds compare low on wake_clr} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MC4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l513 sig_type=std_logic lab=trip}
C {lab_pin.sym} 580 1100 0 0 {name=l514 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 620 1070 0 0 {name=l515 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1100 0 0 {name=l516 sig_type=std_logic lab=vdd}
T {holds trip high on wake_clr, so wake falls at once} 540 990 0 0 0.2 0.2 {}
