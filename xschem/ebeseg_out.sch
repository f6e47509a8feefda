v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -700 -600 0 0 {name=p1 lab=rfout_p}
C {opin.sym} -700 -560 0 0 {name=p2 lab=rfout_n}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=ga_p}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=ga_n}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=gb_p}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=gb_n}
C {ipin.sym} -700 -360 0 0 {name=p7 lab=gc_p}
C {ipin.sym} -700 -320 0 0 {name=p8 lab=gc_n}
C {ipin.sym} -700 -280 0 0 {name=p9 lab=gd_p}
C {ipin.sym} -700 -240 0 0 {name=p10 lab=gd_n}
C {ipin.sym} -700 -200 0 0 {name=p11 lab=vcas}
C {iopin.sym} -700 -160 0 0 {name=p12 lab=irep}
C {opin.sym} -700 -120 0 0 {name=p13 lab=vref}
C {iopin.sym} -700 -80 0 0 {name=p14 lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=CAP0
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=mid_p0}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=CSP0
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -210 0 0 {name=l5 sig_type=std_logic lab=mid_p0}
C {lab_pin.sym} -20 -180 0 0 {name=l6 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 20 -150 0 0 {name=l7 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 20 -180 0 0 {name=l8 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=CAP1
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -330 0 0 {name=l9 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} 240 -300 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 -270 0 0 {name=l11 sig_type=std_logic lab=mid_p1}
C {lab_pin.sym} 280 -300 0 0 {name=l12 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 260 -180 0 0 {name=CSP1
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -210 0 0 {name=l13 sig_type=std_logic lab=mid_p1}
C {lab_pin.sym} 240 -180 0 0 {name=l14 sig_type=std_logic lab=gc_p}
C {lab_pin.sym} 280 -150 0 0 {name=l15 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 280 -180 0 0 {name=l16 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=CAP2
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -330 0 0 {name=l17 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} 500 -300 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 540 -270 0 0 {name=l19 sig_type=std_logic lab=mid_p2}
C {lab_pin.sym} 540 -300 0 0 {name=l20 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 520 -180 0 0 {name=CSP2
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -210 0 0 {name=l21 sig_type=std_logic lab=mid_p2}
C {lab_pin.sym} 500 -180 0 0 {name=l22 sig_type=std_logic lab=ga_p}
C {lab_pin.sym} 540 -150 0 0 {name=l23 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 540 -180 0 0 {name=l24 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=CAP3
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -330 0 0 {name=l25 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} 760 -300 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 800 -270 0 0 {name=l27 sig_type=std_logic lab=mid_p3}
C {lab_pin.sym} 800 -300 0 0 {name=l28 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 780 -180 0 0 {name=CSP3
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -210 0 0 {name=l29 sig_type=std_logic lab=mid_p3}
C {lab_pin.sym} 760 -180 0 0 {name=l30 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 800 -150 0 0 {name=l31 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 800 -180 0 0 {name=l32 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=CAP4
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -330 0 0 {name=l33 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} 1020 -300 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 -270 0 0 {name=l35 sig_type=std_logic lab=mid_p4}
C {lab_pin.sym} 1060 -300 0 0 {name=l36 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -180 0 0 {name=CSP4
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -210 0 0 {name=l37 sig_type=std_logic lab=mid_p4}
C {lab_pin.sym} 1020 -180 0 0 {name=l38 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 1060 -150 0 0 {name=l39 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1060 -180 0 0 {name=l40 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=CAP5
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -330 0 0 {name=l41 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} 1280 -300 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1320 -270 0 0 {name=l43 sig_type=std_logic lab=mid_p5}
C {lab_pin.sym} 1320 -300 0 0 {name=l44 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=CSP5
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -210 0 0 {name=l45 sig_type=std_logic lab=mid_p5}
C {lab_pin.sym} 1280 -180 0 0 {name=l46 sig_type=std_logic lab=gb_p}
C {lab_pin.sym} 1320 -150 0 0 {name=l47 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1320 -180 0 0 {name=l48 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -300 0 0 {name=CAP6
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -330 0 0 {name=l49 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} 1540 -300 0 0 {name=l50 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1580 -270 0 0 {name=l51 sig_type=std_logic lab=mid_p6}
C {lab_pin.sym} 1580 -300 0 0 {name=l52 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -180 0 0 {name=CSP6
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -210 0 0 {name=l53 sig_type=std_logic lab=mid_p6}
C {lab_pin.sym} 1540 -180 0 0 {name=l54 sig_type=std_logic lab=gc_p}
C {lab_pin.sym} 1580 -150 0 0 {name=l55 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1580 -180 0 0 {name=l56 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -300 0 0 {name=CAP7
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -330 0 0 {name=l57 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} 1800 -300 0 0 {name=l58 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1840 -270 0 0 {name=l59 sig_type=std_logic lab=mid_p7}
C {lab_pin.sym} 1840 -300 0 0 {name=l60 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -180 0 0 {name=CSP7
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -210 0 0 {name=l61 sig_type=std_logic lab=mid_p7}
C {lab_pin.sym} 1800 -180 0 0 {name=l62 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 1840 -150 0 0 {name=l63 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1840 -180 0 0 {name=l64 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} -260 -300 0 0 {name=DUMP0
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -240 -330 0 0 {name=l65 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -280 -300 0 0 {name=l66 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -240 -270 0 0 {name=l67 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -240 -300 0 0 {name=l68 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} -260 -180 0 0 {name=DUMP1
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -240 -210 0 0 {name=l69 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -280 -180 0 0 {name=l70 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -240 -150 0 0 {name=l71 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -240 -180 0 0 {name=l72 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -300 0 0 {name=DUMP2
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -330 0 0 {name=l73 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2060 -300 0 0 {name=l74 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2100 -270 0 0 {name=l75 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2100 -300 0 0 {name=l76 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -180 0 0 {name=DUMP3
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -210 0 0 {name=l77 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2060 -180 0 0 {name=l78 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2100 -150 0 0 {name=l79 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2100 -180 0 0 {name=l80 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=CAN0
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l81 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} -20 300 0 0 {name=l82 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 330 0 0 {name=l83 sig_type=std_logic lab=mid_n0}
C {lab_pin.sym} 20 300 0 0 {name=l84 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=CSN0
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 0 {name=l85 sig_type=std_logic lab=mid_n0}
C {lab_pin.sym} -20 420 0 0 {name=l86 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 20 450 0 0 {name=l87 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 20 420 0 0 {name=l88 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=CAN1
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 270 0 0 {name=l89 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} 240 300 0 0 {name=l90 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 330 0 0 {name=l91 sig_type=std_logic lab=mid_n1}
C {lab_pin.sym} 280 300 0 0 {name=l92 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 260 420 0 0 {name=CSN1
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 390 0 0 {name=l93 sig_type=std_logic lab=mid_n1}
C {lab_pin.sym} 240 420 0 0 {name=l94 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 280 450 0 0 {name=l95 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 280 420 0 0 {name=l96 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=CAN2
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 270 0 0 {name=l97 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} 500 300 0 0 {name=l98 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 540 330 0 0 {name=l99 sig_type=std_logic lab=mid_n2}
C {lab_pin.sym} 540 300 0 0 {name=l100 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 520 420 0 0 {name=CSN2
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 390 0 0 {name=l101 sig_type=std_logic lab=mid_n2}
C {lab_pin.sym} 500 420 0 0 {name=l102 sig_type=std_logic lab=gb_n}
C {lab_pin.sym} 540 450 0 0 {name=l103 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 540 420 0 0 {name=l104 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=CAN3
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 270 0 0 {name=l105 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} 760 300 0 0 {name=l106 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 800 330 0 0 {name=l107 sig_type=std_logic lab=mid_n3}
C {lab_pin.sym} 800 300 0 0 {name=l108 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 780 420 0 0 {name=CSN3
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 390 0 0 {name=l109 sig_type=std_logic lab=mid_n3}
C {lab_pin.sym} 760 420 0 0 {name=l110 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 800 450 0 0 {name=l111 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 800 420 0 0 {name=l112 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=CAN4
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 270 0 0 {name=l113 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} 1020 300 0 0 {name=l114 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 330 0 0 {name=l115 sig_type=std_logic lab=mid_n4}
C {lab_pin.sym} 1060 300 0 0 {name=l116 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=CSN4
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 390 0 0 {name=l117 sig_type=std_logic lab=mid_n4}
C {lab_pin.sym} 1020 420 0 0 {name=l118 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 1060 450 0 0 {name=l119 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1060 420 0 0 {name=l120 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=CAN5
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 270 0 0 {name=l121 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} 1280 300 0 0 {name=l122 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1320 330 0 0 {name=l123 sig_type=std_logic lab=mid_n5}
C {lab_pin.sym} 1320 300 0 0 {name=l124 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=CSN5
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 390 0 0 {name=l125 sig_type=std_logic lab=mid_n5}
C {lab_pin.sym} 1280 420 0 0 {name=l126 sig_type=std_logic lab=ga_n}
C {lab_pin.sym} 1320 450 0 0 {name=l127 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1320 420 0 0 {name=l128 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=CAN6
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 270 0 0 {name=l129 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} 1540 300 0 0 {name=l130 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1580 330 0 0 {name=l131 sig_type=std_logic lab=mid_n6}
C {lab_pin.sym} 1580 300 0 0 {name=l132 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1560 420 0 0 {name=CSN6
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 390 0 0 {name=l133 sig_type=std_logic lab=mid_n6}
C {lab_pin.sym} 1540 420 0 0 {name=l134 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 1580 450 0 0 {name=l135 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1580 420 0 0 {name=l136 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1820 300 0 0 {name=CAN7
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 270 0 0 {name=l137 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} 1800 300 0 0 {name=l138 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1840 330 0 0 {name=l139 sig_type=std_logic lab=mid_n7}
C {lab_pin.sym} 1840 300 0 0 {name=l140 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 1820 420 0 0 {name=CSN7
L=0.15
W=25
nf=8
ad=3.625
as=4.53125
pd=27.32
ps=34.15
nrd=0.0116
nrs=0.0116
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 390 0 0 {name=l141 sig_type=std_logic lab=mid_n7}
C {lab_pin.sym} 1800 420 0 0 {name=l142 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 1840 450 0 0 {name=l143 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 1840 420 0 0 {name=l144 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} -260 300 0 0 {name=DUMN0
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -240 270 0 0 {name=l145 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -280 300 0 0 {name=l146 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -240 330 0 0 {name=l147 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -240 300 0 0 {name=l148 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} -260 420 0 0 {name=DUMN1
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -240 390 0 0 {name=l149 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -280 420 0 0 {name=l150 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -240 450 0 0 {name=l151 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -240 420 0 0 {name=l152 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=DUMN2
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 270 0 0 {name=l153 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2060 300 0 0 {name=l154 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2100 330 0 0 {name=l155 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2100 300 0 0 {name=l156 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 2080 420 0 0 {name=DUMN3
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 390 0 0 {name=l157 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2060 420 0 0 {name=l158 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2100 450 0 0 {name=l159 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2100 420 0 0 {name=l160 sig_type=std_logic lab=vssp}
T {p row, drawn order d c a d d b c d} -300 -420 0 0 0.3 0.3 {}
T {n row, drawn order d c b d d a c d} -300 180 0 0 0.3 0.3 {}
T {cascode as wide as cs} 40 -370 0 0 0.3 0.3 {}
T {unit cs, 8 fingers of 3.125} 40 -150 0 0 0.3 0.3 {}
T {one-finger dummies, all on vssp} -360 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -300 0 0 {name=CAR
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2560 -330 0 0 {name=l161 sig_type=std_logic lab=irep}
C {lab_pin.sym} 2520 -300 0 0 {name=l162 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2560 -270 0 0 {name=l163 sig_type=std_logic lab=mid_r}
C {lab_pin.sym} 2560 -300 0 0 {name=l164 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -180 0 0 {name=CSR
L=0.15
W=3.125
nf=1
ad=0.90625
as=0.90625
pd=6.83
ps=6.83
nrd=0.0928
nrs=0.0928
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2560 -210 0 0 {name=l165 sig_type=std_logic lab=mid_r}
C {lab_pin.sym} 2520 -180 0 0 {name=l166 sig_type=std_logic lab=irep}
C {lab_pin.sym} 2560 -150 0 0 {name=l167 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2560 -180 0 0 {name=l168 sig_type=std_logic lab=vssp}
T {replica, one unit finger each} 2600 -360 0 0 0.3 0.3 {}
T {irep into the cascode drain} 2600 -240 0 0 0.3 0.3 {}
T {sets the cs gate} 2600 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2840 -300 0 0 {name=RREF
W=0.69
L=41
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2840 -330 0 0 {name=l169 sig_type=std_logic lab=irep}
C {lab_pin.sym} 2840 -270 0 0 {name=l170 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2820 -300 0 0 {name=l171 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -150 0 0 {name=CREF W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2840 -180 0 0 {name=l172 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2840 -120 0 0 {name=l173 sig_type=std_logic lab=vssp}
T {vref filter, 20k and 1p} 2880 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cw_rfout_p W=3.7 L=3.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l174 sig_type=std_logic lab=rfout_p}
C {lab_pin.sym} 0 830 0 0 {name=l175 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 800 0 0 {name=Cw_rfout_n W=3.7 L=3.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 140 770 0 0 {name=l176 sig_type=std_logic lab=rfout_n}
C {lab_pin.sym} 140 830 0 0 {name=l177 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 800 0 0 {name=Cw_vcas W=3.7 L=3.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l178 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 830 0 0 {name=l179 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 800 0 0 {name=Cw_gd_p W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l180 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 420 830 0 0 {name=l181 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 800 0 0 {name=Cw_gd_n W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 770 0 0 {name=l182 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 560 830 0 0 {name=l183 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=Cw_gc_p W=2.5 L=2.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l184 sig_type=std_logic lab=gc_p}
C {lab_pin.sym} 700 830 0 0 {name=l185 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 800 0 0 {name=Cw_gc_n W=2.5 L=2.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 770 0 0 {name=l186 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 840 830 0 0 {name=l187 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 800 0 0 {name=Cw_ga_p W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l188 sig_type=std_logic lab=ga_p}
C {lab_pin.sym} 980 830 0 0 {name=l189 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 800 0 0 {name=Cw_ga_n W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l190 sig_type=std_logic lab=ga_n}
C {lab_pin.sym} 1120 830 0 0 {name=l191 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 800 0 0 {name=Cw_gb_p W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l192 sig_type=std_logic lab=gb_p}
C {lab_pin.sym} 1260 830 0 0 {name=l193 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=Cw_gb_n W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l194 sig_type=std_logic lab=gb_n}
C {lab_pin.sym} 1400 830 0 0 {name=l195 sig_type=std_logic lab=vssp}
T {wire loads, go once drawn} 0 700 0 0 0.3 0.3 {}
T {drain bus 30f, gates 10f to 20f by span} 0 900 0 0 0.3 0.3 {}
