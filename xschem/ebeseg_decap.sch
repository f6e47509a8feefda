v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four of 10 pF} -150 -20 0 0 0.3 0.3 {}
T {two in parallel, 4 ohm} 390 -70 0 0 0.3 0.3 {}
T {eight, 160 pF damping} 390 50 0 0 0.3 0.3 {}
T {output ground to core ground, 10 pF} 300 -340 0 0 0.3 0.3 {}
T {10 ohm damps the bondwire pair} 300 -250 0 0 0.3 0.3 {}
N -200 -120 280 -120 {lab=vdd}
N -200 120 280 120 {lab=vss}
N 0 -120 0 -30 {lab=vdd}
N 0 30 0 120 {lab=vss}
N 280 -120 280 -90 {lab=vdd}
N 280 -30 280 30 {lab=damp}
N 280 90 280 120 {lab=vss}
N -200 -280 600 -280 {lab=vssp}
N 600 -280 600 -250 {lab=vssp}
N 600 -190 600 -30 {lab=dv}
N 600 30 600 120 {lab=vss}
N 280 120 600 120 {lab=vss}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 -280 0 1 {name=p3 lab=vssp}
C {sky130_fd_pr/res_generic_po.sym} 600 -220 0 0 {name=RV
W=4.8
L=1
model=res_generic_po
spiceprefix=X
mult=1
}
C {lab_wire.sym} 600 -100 0 0 {name=l2 sig_type=std_logic lab=dv}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CV[4:1] model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CM[4:1] model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 280 -60 0 0 {name=RD[2:1]
W=6
L=1
model=res_generic_po
spiceprefix=X
mult=1
}
C {lab_wire.sym} 280 0 0 0 {name=l1 sig_type=std_logic lab=damp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 60 0 0 {name=CD[8:1] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
