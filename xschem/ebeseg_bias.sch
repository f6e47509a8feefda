v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vssp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {opin.sym} -400 160 0 0 {name=p5 lab=vtail}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcas}
C {opin.sym} -400 240 0 0 {name=p7 lab=vincm}
C {opin.sym} -400 280 0 0 {name=p8 lab=vbota}
C {opin.sym} -400 320 0 0 {name=p9 lab=irep}
C {opin.sym} -400 360 0 0 {name=p10 lab=rdy}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {6 uA ptat unit} -60 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP2
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN1
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN2
W=16
L=1
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {four times mn1} 720 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RS
W=1.41
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1040 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {sets ptat current} 980 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPG
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=nga}
C {lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {3 uA into stack} 1240 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNA
W=4
L=1
nf=2
mult=1
ad=0.58
pd=4.58
as=1.16
ps=9.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 0 0 {name=l24 sig_type=std_logic lab=nga}
C {lab_pin.sym} 1540 0 0 0 {name=l25 sig_type=std_logic lab=nga}
C {lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNB
W=4
L=1
nf=2
mult=1
ad=0.58
pd=4.58
as=1.16
ps=9.16
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -30 0 0 {name=l28 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1800 0 0 0 {name=l29 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1840 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNF
W=8
L=1
nf=4
mult=1
ad=1.16
pd=9.16
as=1.74
ps=13.74
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 0 {name=l32 sig_type=std_logic lab=vpc}
C {lab_pin.sym} -20 240 0 0 {name=l33 sig_type=std_logic lab=nga}
C {lab_pin.sym} 20 270 0 0 {name=l34 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 240 0 0 {name=l35 sig_type=std_logic lab=vss}
T {follower, mna density} -60 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 260 240 0 0 {name=RC
W=0.35
L=45.5
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 260 210 0 0 {name=l36 sig_type=std_logic lab=nr}
C {lab_pin.sym} 260 270 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 240 0 0 {name=l38 sig_type=std_logic lab=vss}
T {vgs of mnb over rc} 200 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=MPC
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 240 0 0 {name=l40 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 540 270 0 0 {name=l41 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 540 240 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {low vt for follower headroom} 460 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MSP
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 210 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 240 0 0 {name=l44 sig_type=std_logic lab=pd}
C {lab_pin.sym} 800 270 0 0 {name=l45 sig_type=std_logic lab=vst}
C {lab_pin.sym} 800 240 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {weak pull-up} 720 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MSS
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 210 0 0 {name=l47 sig_type=std_logic lab=vst}
C {lab_pin.sym} 1020 240 0 0 {name=l48 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 1060 270 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 240 0 0 {name=l50 sig_type=std_logic lab=vss}
T {copy of vbota diode} 980 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MSI
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 210 0 0 {name=l51 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1280 240 0 0 {name=l52 sig_type=std_logic lab=vst}
C {lab_pin.sym} 1320 270 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 240 0 0 {name=l54 sig_type=std_logic lab=vss}
T {kick} 1240 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 240 0 0 {name=MSD
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 210 0 0 {name=l55 sig_type=std_logic lab=vst}
C {lab_pin.sym} 1540 240 0 0 {name=l56 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 270 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 240 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 240 0 0 {name=MDI
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 210 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 240 0 0 {name=l60 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1840 270 0 0 {name=l61 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1840 240 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MDIN
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 0 {name=l63 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 480 0 0 {name=l64 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 510 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=MDB
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 450 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 480 0 0 {name=l68 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 280 510 0 0 {name=l69 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 280 480 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MDC
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 450 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l72 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 510 0 0 {name=l73 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 540 480 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MDG
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 450 0 0 {name=l75 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 760 480 0 0 {name=l76 sig_type=std_logic lab=pd}
C {lab_pin.sym} 800 510 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 480 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MDT
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 450 0 0 {name=l79 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1020 480 0 0 {name=l80 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 510 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MDO
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 450 0 0 {name=l83 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 1280 480 0 0 {name=l84 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 510 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=MDK
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 450 0 0 {name=l87 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1540 480 0 0 {name=l88 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 510 0 0 {name=l89 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1580 480 0 0 {name=l90 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=MDM
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 450 0 0 {name=l91 sig_type=std_logic lab=vincm}
C {lab_pin.sym} 1800 480 0 0 {name=l92 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1840 510 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 480 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MTB
W=32.5
L=0.5
nf=8
mult=1
ad=4.7125
pd=34.82
as=5.8906
ps=43.525
nrd=0.00892 nrs=0.00892
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l96 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 20 750 0 0 {name=l97 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 20 720 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {8.125 units} -60 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 720 0 0 {name=MTC
W=32.5
L=0.5
nf=8
mult=1
ad=4.7125
pd=34.82
as=5.8906
ps=43.525
nrd=0.00892 nrs=0.00892
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 690 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 720 0 0 {name=l100 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 280 750 0 0 {name=l101 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 280 720 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {8.125 units} 200 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=MTD
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 690 0 0 {name=l103 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 500 720 0 0 {name=l104 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 540 750 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 0 {name=l106 sig_type=std_logic lab=vss}
T {driver tail copy} 460 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 720 0 0 {name=CT1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l107 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 780 750 0 0 {name=l108 sig_type=std_logic lab=vss}
T {5.2 pF with ct2} 720 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 720 0 0 {name=CT2 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l109 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1040 750 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 720 0 0 {name=Cw_vtail model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l111 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1300 750 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=MRB
W=25
L=0.5
nf=6
mult=1
ad=3.625
pd=26.74
as=4.8333
ps=35.6533
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 690 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 720 0 0 {name=l114 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1580 750 0 0 {name=l115 sig_type=std_logic lab=irep}
C {lab_pin.sym} 1580 720 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {6.25 units} 1500 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 720 0 0 {name=MRC
W=25
L=0.5
nf=6
mult=1
ad=3.625
pd=26.74
as=4.8333
ps=35.6533
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 690 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 720 0 0 {name=l118 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1840 750 0 0 {name=l119 sig_type=std_logic lab=irep}
C {lab_pin.sym} 1840 720 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {6.25 units} 1760 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=Cw_irep model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l121 sig_type=std_logic lab=irep}
C {lab_pin.sym} 0 990 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=MKP
W=26.8
L=0.5
nf=6
mult=1
ad=3.886
pd=28.54
as=5.1813
ps=38.0533
nrd=0.01082 nrs=0.01082
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 930 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 960 0 0 {name=l124 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 280 990 0 0 {name=l125 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 960 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {40 uA} 200 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MK1
W=20
L=0.15
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 930 0 0 {name=l127 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 500 960 0 0 {name=l128 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 540 990 0 0 {name=l129 sig_type=std_logic lab=nk}
C {lab_pin.sym} 540 960 0 0 {name=l130 sig_type=std_logic lab=vssp}
T {low density for 1.4 V} 460 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=MK2
W=20
L=0.15
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 930 0 0 {name=l131 sig_type=std_logic lab=nk}
C {lab_pin.sym} 760 960 0 0 {name=l132 sig_type=std_logic lab=nk}
C {lab_pin.sym} 800 990 0 0 {name=l133 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 800 960 0 0 {name=l134 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 960 0 0 {name=CK model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 930 0 0 {name=l135 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1040 990 0 0 {name=l136 sig_type=std_logic lab=vssp}
T {2 pF} 980 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 960 0 0 {name=Cw_vcas model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l137 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1300 990 0 0 {name=l138 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/pfet_01v8.sym} 1560 960 0 0 {name=MIP
W=13.4
L=0.5
nf=2
mult=1
ad=1.943
pd=13.98
as=3.886
ps=27.96
nrd=0.02164 nrs=0.02164
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 930 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 960 0 0 {name=l140 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1580 990 0 0 {name=l141 sig_type=std_logic lab=vincm}
C {lab_pin.sym} 1580 960 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {20 uA} 1500 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=MII
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 930 0 0 {name=l143 sig_type=std_logic lab=vincm}
C {lab_pin.sym} 1800 960 0 0 {name=l144 sig_type=std_logic lab=vincm}
C {lab_pin.sym} 1840 990 0 0 {name=l145 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1840 960 0 0 {name=l146 sig_type=std_logic lab=vss}
T {input device density} 1760 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MIT
W=0.8
L=0.5
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l147 sig_type=std_logic lab=nt}
C {lab_pin.sym} -20 1200 0 0 {name=l148 sig_type=std_logic lab=vincm}
C {lab_pin.sym} 20 1230 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l150 sig_type=std_logic lab=vss}
T {tail replica in triode} -60 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1200 0 0 {name=Cw_vincm model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l151 sig_type=std_logic lab=vincm}
C {lab_pin.sym} 260 1230 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MOP
W=6.7
L=0.5
nf=2
mult=1
ad=0.9715
pd=7.28
as=1.943
ps=14.56
nrd=0.04328 nrs=0.04328
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 1170 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l154 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 540 1230 0 0 {name=l155 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 540 1200 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {10 uA} 460 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MOD
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 1170 0 0 {name=l157 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 760 1200 0 0 {name=l158 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 800 1230 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l160 sig_type=std_logic lab=vss}
T {ota tail unit} 720 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1200 0 0 {name=Cw_vbota model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l161 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 1040 1230 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MYP
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 1170 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l164 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1320 1230 0 0 {name=l165 sig_type=std_logic lab=det}
C {lab_pin.sym} 1320 1200 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {3 uA} 1240 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1200 0 0 {name=MYC
W=2
L=0.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 1170 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l168 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1580 1230 0 0 {name=l169 sig_type=std_logic lab=det}
C {lab_pin.sym} 1580 1200 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {6.5 uA} 1500 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1820 1200 0 0 {name=RY
W=0.35
L=146
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1820 1170 0 0 {name=l171 sig_type=std_logic lab=det}
C {lab_pin.sym} 1820 1230 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1200 0 0 {name=l173 sig_type=std_logic lab=vss}
T {half current near vt} 1760 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MYN
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1410 0 0 {name=l174 sig_type=std_logic lab=detb}
C {lab_pin.sym} -20 1440 0 0 {name=l175 sig_type=std_logic lab=det}
C {lab_pin.sym} 20 1470 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=MYU
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 1410 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1440 0 0 {name=l179 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 1470 0 0 {name=l180 sig_type=std_logic lab=detb}
C {lab_pin.sym} 280 1440 0 0 {name=l181 sig_type=std_logic lab=vdd}
T {weak pull-up} 200 1490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=MYV
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 1410 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1440 0 0 {name=l183 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 1470 0 0 {name=l184 sig_type=std_logic lab=detb}
C {lab_pin.sym} 540 1440 0 0 {name=l185 sig_type=std_logic lab=vdd}
T {not ready in power-down} 460 1490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1440 0 0 {name=MY1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 1410 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1440 0 0 {name=l187 sig_type=std_logic lab=pd}
C {lab_pin.sym} 800 1470 0 0 {name=l188 sig_type=std_logic lab=ry}
C {lab_pin.sym} 800 1440 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=MY2
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1410 0 0 {name=l190 sig_type=std_logic lab=ry}
C {lab_pin.sym} 1020 1440 0 0 {name=l191 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1060 1470 0 0 {name=l192 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1060 1440 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1440 0 0 {name=MY3
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 1410 0 0 {name=l194 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1280 1440 0 0 {name=l195 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 1470 0 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1440 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1440 0 0 {name=MY4
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1410 0 0 {name=l198 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1540 1440 0 0 {name=l199 sig_type=std_logic lab=detb}
C {lab_pin.sym} 1580 1470 0 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1440 0 0 {name=l201 sig_type=std_logic lab=vss}
