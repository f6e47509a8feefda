v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CM1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {10 pF} -60 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CM2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CM3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CM4 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 1040 0 0 0 {name=RD1
W=6
L=1
model=res_generic_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=damp}
T {two in parallel, 4 ohm} 980 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 1300 0 0 0 {name=RD2
W=6
L=1
model=res_generic_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=damp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CD1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l13 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1560 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {damping 160 pF} 1500 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CD2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1820 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CD3 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l17 sig_type=std_logic lab=damp}
C {lab_pin.sym} 0 270 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 240 0 0 {name=CD4 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 210 0 0 {name=l19 sig_type=std_logic lab=damp}
C {lab_pin.sym} 260 270 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 240 0 0 {name=CD5 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l21 sig_type=std_logic lab=damp}
C {lab_pin.sym} 520 270 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 240 0 0 {name=CD6 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l23 sig_type=std_logic lab=damp}
C {lab_pin.sym} 780 270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 240 0 0 {name=CD7 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 210 0 0 {name=l25 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1040 270 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 240 0 0 {name=CD8 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l27 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1300 270 0 0 {name=l28 sig_type=std_logic lab=vss}
