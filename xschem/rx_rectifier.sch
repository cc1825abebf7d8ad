v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rf_in}
C {opin.sym} -400 40 0 0 {name=p2 lab=hold}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clr}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l1 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 0 230 0 0 {name=l2 sig_type=std_logic lab=pump}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 230 0 0 {name=l5 sig_type=std_logic lab=pump}
C {lab_pin.sym} 220 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l7 sig_type=std_logic lab=pump}
C {lab_pin.sym} 380 200 0 0 {name=l8 sig_type=std_logic lab=pump}
C {lab_pin.sym} 420 230 0 0 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 200 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} 600 230 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M3 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 200 0 0 {name=l14 sig_type=std_logic lab=clr}
C {lab_pin.sym} 820 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l16 sig_type=std_logic lab=vss}
