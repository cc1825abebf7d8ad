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
C {iopin.sym} -400 200 0 0 {name=p6 lab=bias}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MB1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {takes the current that rx_bias sinks from the port; the mirrors on bias are short so that the port charges little gate at start-up} -60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MT W=1 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 330 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {standing tail, three single-finger units of the port diode, so the mirror node follows hold within a few hundred ns; the kit's binned models give a W 3 nf 3 device at L 1 a fraction of its current} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MA W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 300 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 330 0 0 {name=l11 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {input pair, like MB; 10/2 for under 2 mV sigma, well on vdd for headroom} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MB W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 330 0 0 {name=l15 sig_type=std_logic lab=compare}
C {lab_pin.sym} 1220 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {reference side of the pair} 1140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MLA W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1580 300 0 0 {name=l18 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1620 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror load; small, since its gates set how fast the decision follows hold} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MLB W=2 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 sig_type=std_logic lab=compare}
C {lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 630 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 units of MLA: the decision flips at n UT ln 2 above ref} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l25 sig_type=std_logic lab=trip}
C {lab_pin.sym} 380 600 0 0 {name=l26 sig_type=std_logic lab=compare}
C {lab_pin.sym} 420 630 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l28 sig_type=std_logic lab=vss}
T {second stage, as strong as MLA per square, so it flips at the pair's balance} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l30 sig_type=std_logic lab=bias}
C {lab_pin.sym} 820 630 0 0 {name=l31 sig_type=std_logic lab=trip}
C {lab_pin.sym} 820 600 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {second stage load, half the port current} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CR model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l34 sig_type=std_logic lab=trip}
T {carries trip up with vdd during a supply ramp} 1140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MG3 W=1 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l36 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1620 630 0 0 {name=l37 sig_type=std_logic lab=boost_a}
C {lab_pin.sym} 1620 600 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {current generator, limits the boost to about 64 nA} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MGO W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l39 sig_type=std_logic lab=boost_a}
C {lab_pin.sym} -20 900 0 0 {name=l40 sig_type=std_logic lab=gboost}
C {lab_pin.sym} 20 930 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 900 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {boost into the tail, four times MGD} -60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MGD W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l44 sig_type=std_logic lab=gboost}
C {lab_pin.sym} 420 930 0 0 {name=l45 sig_type=std_logic lab=gboost}
C {lab_pin.sym} 420 900 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {generator mirror input} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=MG1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l47 sig_type=std_logic lab=gboost}
C {lab_pin.sym} 780 900 0 0 {name=l48 sig_type=std_logic lab=compare}
C {lab_pin.sym} 820 930 0 0 {name=l49 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 820 900 0 0 {name=l50 sig_type=std_logic lab=vss}
T {LVT and wide, so the boost starts while compare is still far below a logic threshold} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MG2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l51 sig_type=std_logic lab=gen_n}
C {lab_pin.sym} 1180 900 0 0 {name=l52 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1220 930 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l54 sig_type=std_logic lab=vss}
T {off again once wake is high} 1140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l56 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1620 930 0 0 {name=l57 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 1620 900 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {Schmitt trigger} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l59 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} -20 1200 0 0 {name=l60 sig_type=std_logic lab=trip}
C {lab_pin.sym} 20 1230 0 0 {name=l61 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 20 1200 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {Schmitt trigger} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l63 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 380 1200 0 0 {name=l64 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 420 1230 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {Schmitt feedback} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l67 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 780 1200 0 0 {name=l68 sig_type=std_logic lab=trip}
C {lab_pin.sym} 820 1230 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l70 sig_type=std_logic lab=vss}
T {Schmitt trigger} 740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l71 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 1180 1200 0 0 {name=l72 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1220 1230 0 0 {name=l73 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1220 1200 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Schmitt trigger} 1140 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l76 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 1620 1230 0 0 {name=l77 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1620 1200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {Schmitt feedback} 1540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l80 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 20 1530 0 0 {name=l81 sig_type=std_logic lab=flag}
C {lab_pin.sym} 20 1500 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {skewed towards vdd, keeps flag high below 0.5 V} -60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l83 sig_type=std_logic lab=flag}
C {lab_pin.sym} 380 1500 0 0 {name=l84 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 420 1530 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l86 sig_type=std_logic lab=vss}
T {weak pull-down} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l88 sig_type=std_logic lab=flag}
C {lab_pin.sym} 820 1530 0 0 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 1500 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {weak pull-up, keeps wake low during a ramp} 740 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l91 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 1500 0 0 {name=l92 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1220 1530 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l94 sig_type=std_logic lab=vss}
T {output} 1140 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=l96 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1620 1530 0 0 {name=l97 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 1620 1500 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {clear inverter} 1540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l99 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} -20 1800 0 0 {name=l100 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 1830 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l102 sig_type=std_logic lab=vss}
T {clear inverter} -60 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l103 sig_type=std_logic lab=compare}
C {lab_pin.sym} 380 1800 0 0 {name=l104 sig_type=std_logic lab=clr}
C {lab_pin.sym} 420 1830 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l106 sig_type=std_logic lab=vss}
T {forces the decision low on wake_clr} 340 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MC4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l108 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 820 1830 0 0 {name=l109 sig_type=std_logic lab=trip}
C {lab_pin.sym} 820 1800 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {and trip high, so wake falls at once} 740 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MRP1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l112 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 1830 0 0 {name=l113 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1220 1800 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {bias detector: about a quarter of the port current} 1140 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MRD W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l115 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1580 1800 0 0 {name=l116 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1620 1830 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MRN W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l119 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} -20 2100 0 0 {name=l120 sig_type=std_logic lab=ready}
C {lab_pin.sym} 20 2130 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l122 sig_type=std_logic lab=vss}
T {four times MRD, against MRP2 at one time MRP1} -60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MRP2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2100 0 0 {name=l124 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 2130 0 0 {name=l125 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 420 2100 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=CRB model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2130 0 0 {name=l128 sig_type=std_logic lab=ready_b}
T {keeps ready_b on vdd through the supply ramp, until the bias is up} 740 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MRC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l129 sig_type=std_logic lab=compare}
C {lab_pin.sym} 1180 2100 0 0 {name=l130 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 1220 2130 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l132 sig_type=std_logic lab=vss}
T {holds the decision low until the bias is up} 1140 1990 0 0 0.2 0.2 {}
