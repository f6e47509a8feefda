v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p row, drawn order d c a d d b c d} -340 -170 0 0 0.3 0.3 {}
T {one-finger dummies, all on vssp} -340 200 0 0 0.3 0.3 {}
T {cascode at L 0.3 for rout at 2.4 GHz} 1920 -40 0 0 0.3 0.3 {}
T {8 fingers of 6.25 hold its vgs} 1920 -10 0 0 0.3 0.3 {}
T {unit cs, 8 fingers of 3.125} 1920 110 0 0 0.3 0.3 {}
T {replica, one finger of each unit device} 2400 -200 0 0 0.3 0.3 {}
T {irep into the cascode drain} 2400 -160 0 0 0.3 0.3 {}
T {vref filter, 20k and 1p} 2940 70 0 0 0.3 0.3 {}
T {sets the cs gate dc} 2940 100 0 0 0.3 0.3 {}
T {n row, drawn order d c b d d a c d} -340 310 0 0 0.3 0.3 {}
N 20 -80 1700 -80 {lab=rfout_p}
N -340 180 2800 180 {lab=vssp}
N -200 30 -200 90 {lab=vssp}
N -200 150 -200 180 {lab=vssp}
N -100 -30 -100 180 {lab=vssp}
N -200 -30 -100 -30 {lab=vssp}
N -200 0 -100 0 {lab=vssp}
N -200 120 -100 120 {lab=vssp}
N -200 60 -100 60 {lab=vssp}
N -240 0 -260 0 {lab=vssp}
N -260 0 -260 180 {lab=vssp}
N -260 120 -240 120 {lab=vssp}
N 20 -80 20 -30 {lab=rfout_p}
N 20 30 20 90 {lab=mid_p0}
N 20 150 20 180 {lab=vssp}
N 20 0 100 0 {lab=vssp}
N 20 120 100 120 {lab=vssp}
N 100 0 100 180 {lab=vssp}
N 240 -80 240 -30 {lab=rfout_p}
N 240 30 240 90 {lab=mid_p1}
N 240 150 240 180 {lab=vssp}
N 240 0 320 0 {lab=vssp}
N 240 120 320 120 {lab=vssp}
N 320 0 320 180 {lab=vssp}
N 460 -80 460 -30 {lab=rfout_p}
N 460 30 460 90 {lab=mid_p2}
N 460 150 460 180 {lab=vssp}
N 460 0 540 0 {lab=vssp}
N 460 120 540 120 {lab=vssp}
N 540 0 540 180 {lab=vssp}
N 680 -80 680 -30 {lab=rfout_p}
N 680 30 680 90 {lab=mid_p3}
N 680 150 680 180 {lab=vssp}
N 680 0 760 0 {lab=vssp}
N 680 120 760 120 {lab=vssp}
N 760 0 760 180 {lab=vssp}
N 900 -80 900 -30 {lab=rfout_p}
N 900 30 900 90 {lab=mid_p4}
N 900 150 900 180 {lab=vssp}
N 900 0 980 0 {lab=vssp}
N 900 120 980 120 {lab=vssp}
N 980 0 980 180 {lab=vssp}
N 1120 -80 1120 -30 {lab=rfout_p}
N 1120 30 1120 90 {lab=mid_p5}
N 1120 150 1120 180 {lab=vssp}
N 1120 0 1200 0 {lab=vssp}
N 1120 120 1200 120 {lab=vssp}
N 1200 0 1200 180 {lab=vssp}
N 1340 -80 1340 -30 {lab=rfout_p}
N 1340 30 1340 90 {lab=mid_p6}
N 1340 150 1340 180 {lab=vssp}
N 1340 0 1420 0 {lab=vssp}
N 1340 120 1420 120 {lab=vssp}
N 1420 0 1420 180 {lab=vssp}
N 1560 -80 1560 -30 {lab=rfout_p}
N 1560 30 1560 90 {lab=mid_p7}
N 1560 150 1560 180 {lab=vssp}
N 1560 0 1640 0 {lab=vssp}
N 1560 120 1640 120 {lab=vssp}
N 1640 0 1640 180 {lab=vssp}
N 1780 30 1780 90 {lab=vssp}
N 1780 150 1780 180 {lab=vssp}
N 1880 -30 1880 180 {lab=vssp}
N 1780 -30 1880 -30 {lab=vssp}
N 1780 0 1880 0 {lab=vssp}
N 1780 120 1880 120 {lab=vssp}
N 1780 60 1880 60 {lab=vssp}
N 1740 0 1720 0 {lab=vssp}
N 1720 0 1720 180 {lab=vssp}
N 1720 120 1740 120 {lab=vssp}
N 2400 -80 2800 -80 {lab=irep}
N 2580 -80 2580 -30 {lab=irep}
N 2460 -80 2460 120 {lab=irep}
N 2460 120 2540 120 {lab=irep}
N 2580 30 2580 90 {lab=mid_r}
N 2580 150 2580 180 {lab=vssp}
N 2580 0 2680 0 {lab=vssp}
N 2580 120 2680 120 {lab=vssp}
N 2680 0 2680 180 {lab=vssp}
N 2800 -80 2800 -50 {lab=irep}
N 2800 10 2800 70 {lab=vref}
N 2800 40 2920 40 {lab=vref}
N 2800 130 2800 180 {lab=vssp}
N 20 400 1700 400 {lab=rfout_n}
N -340 660 1880 660 {lab=vssp}
N -200 510 -200 570 {lab=vssp}
N -200 630 -200 660 {lab=vssp}
N -100 450 -100 660 {lab=vssp}
N -200 450 -100 450 {lab=vssp}
N -200 480 -100 480 {lab=vssp}
N -200 600 -100 600 {lab=vssp}
N -200 540 -100 540 {lab=vssp}
N -240 480 -260 480 {lab=vssp}
N -260 480 -260 660 {lab=vssp}
N -260 600 -240 600 {lab=vssp}
N 20 400 20 450 {lab=rfout_n}
N 20 510 20 570 {lab=mid_n0}
N 20 630 20 660 {lab=vssp}
N 20 480 100 480 {lab=vssp}
N 20 600 100 600 {lab=vssp}
N 100 480 100 660 {lab=vssp}
N 240 400 240 450 {lab=rfout_n}
N 240 510 240 570 {lab=mid_n1}
N 240 630 240 660 {lab=vssp}
N 240 480 320 480 {lab=vssp}
N 240 600 320 600 {lab=vssp}
N 320 480 320 660 {lab=vssp}
N 460 400 460 450 {lab=rfout_n}
N 460 510 460 570 {lab=mid_n2}
N 460 630 460 660 {lab=vssp}
N 460 480 540 480 {lab=vssp}
N 460 600 540 600 {lab=vssp}
N 540 480 540 660 {lab=vssp}
N 680 400 680 450 {lab=rfout_n}
N 680 510 680 570 {lab=mid_n3}
N 680 630 680 660 {lab=vssp}
N 680 480 760 480 {lab=vssp}
N 680 600 760 600 {lab=vssp}
N 760 480 760 660 {lab=vssp}
N 900 400 900 450 {lab=rfout_n}
N 900 510 900 570 {lab=mid_n4}
N 900 630 900 660 {lab=vssp}
N 900 480 980 480 {lab=vssp}
N 900 600 980 600 {lab=vssp}
N 980 480 980 660 {lab=vssp}
N 1120 400 1120 450 {lab=rfout_n}
N 1120 510 1120 570 {lab=mid_n5}
N 1120 630 1120 660 {lab=vssp}
N 1120 480 1200 480 {lab=vssp}
N 1120 600 1200 600 {lab=vssp}
N 1200 480 1200 660 {lab=vssp}
N 1340 400 1340 450 {lab=rfout_n}
N 1340 510 1340 570 {lab=mid_n6}
N 1340 630 1340 660 {lab=vssp}
N 1340 480 1420 480 {lab=vssp}
N 1340 600 1420 600 {lab=vssp}
N 1420 480 1420 660 {lab=vssp}
N 1560 400 1560 450 {lab=rfout_n}
N 1560 510 1560 570 {lab=mid_n7}
N 1560 630 1560 660 {lab=vssp}
N 1560 480 1640 480 {lab=vssp}
N 1560 600 1640 600 {lab=vssp}
N 1640 480 1640 660 {lab=vssp}
N 1780 510 1780 570 {lab=vssp}
N 1780 630 1780 660 {lab=vssp}
N 1880 450 1880 660 {lab=vssp}
N 1780 450 1880 450 {lab=vssp}
N 1780 480 1880 480 {lab=vssp}
N 1780 600 1880 600 {lab=vssp}
N 1780 540 1880 540 {lab=vssp}
N 1740 480 1720 480 {lab=vssp}
N 1720 480 1720 660 {lab=vssp}
N 1720 600 1740 600 {lab=vssp}
C {ipin.sym} -600 -40 0 0 {name=p3 lab=ga_p}
C {ipin.sym} -600 0 0 0 {name=p5 lab=gb_p}
C {ipin.sym} -600 40 0 0 {name=p7 lab=gc_p}
C {ipin.sym} -600 80 0 0 {name=p9 lab=gd_p}
C {ipin.sym} -600 300 0 0 {name=p11 lab=vcas}
C {ipin.sym} -600 440 0 0 {name=p4 lab=ga_n}
C {ipin.sym} -600 480 0 0 {name=p6 lab=gb_n}
C {ipin.sym} -600 520 0 0 {name=p8 lab=gc_n}
C {ipin.sym} -600 560 0 0 {name=p10 lab=gd_n}
C {opin.sym} 1700 -80 0 0 {name=p1 lab=rfout_p}
C {opin.sym} 1700 400 0 0 {name=p2 lab=rfout_n}
C {iopin.sym} -340 180 0 1 {name=p14 lab=vssp}
C {iopin.sym} 2400 -80 0 1 {name=p12 lab=irep}
C {opin.sym} 2920 40 0 0 {name=p13 lab=vref}
C {lab_pin.sym} -340 660 0 0 {name=l1 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/nfet_01v8.sym} -220 0 0 0 {name=DUMP0
W=6.25
L=0.3
nf=1
mult=1
ad=1.8125
pd=13.08
as=1.8125
ps=13.08
nrd=0.0464 nrs=0.0464
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -220 120 0 0 {name=DUMP1
W=3.125
L=0.15
nf=1
mult=1
ad=0.90625
pd=6.83
as=0.90625
ps=6.83
nrd=0.0928 nrs=0.0928
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=CAP0
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=CSP0
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=gd_p}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=CAP1
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 0 {name=CSP1
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 200 120 0 0 {name=l5 sig_type=std_logic lab=gc_p}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=CAP2
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 440 120 0 0 {name=CSP2
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 0 {name=l7 sig_type=std_logic lab=ga_p}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=CAP3
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 660 120 0 0 {name=CSP3
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 120 0 0 {name=l9 sig_type=std_logic lab=gd_p}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=CAP4
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=CSP4
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 120 0 0 {name=l11 sig_type=std_logic lab=gd_p}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=CAP5
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 0 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=CSP5
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 120 0 0 {name=l13 sig_type=std_logic lab=gb_p}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=CAP6
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 0 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1320 120 0 0 {name=CSP6
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 120 0 0 {name=l15 sig_type=std_logic lab=gc_p}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=CAP7
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1540 120 0 0 {name=CSP7
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 120 0 0 {name=l17 sig_type=std_logic lab=gd_p}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=DUMP2
W=6.25
L=0.3
nf=1
mult=1
ad=1.8125
pd=13.08
as=1.8125
ps=13.08
nrd=0.0464 nrs=0.0464
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1760 120 0 0 {name=DUMP3
W=3.125
L=0.15
nf=1
mult=1
ad=0.90625
pd=6.83
as=0.90625
ps=6.83
nrd=0.0928 nrs=0.0928
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=CAR
W=6.25
L=0.3
nf=1
mult=1
ad=1.8125
pd=13.08
as=1.8125
ps=13.08
nrd=0.0464 nrs=0.0464
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 0 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2560 120 0 0 {name=CSR
W=3.125
L=0.15
nf=1
mult=1
ad=0.90625
pd=6.83
as=0.90625
ps=6.83
nrd=0.0928 nrs=0.0928
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 2800 -20 0 0 {name=RREF
W=0.69
L=41
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2780 -20 0 0 {name=l19 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 480 0 0 {name=DUMN0
W=6.25
L=0.3
nf=1
mult=1
ad=1.8125
pd=13.08
as=1.8125
ps=13.08
nrd=0.0464 nrs=0.0464
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -220 600 0 0 {name=DUMN1
W=3.125
L=0.15
nf=1
mult=1
ad=0.90625
pd=6.83
as=0.90625
ps=6.83
nrd=0.0928 nrs=0.0928
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=CAN0
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 480 0 0 {name=l20 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=CSN0
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=gd_n}
C {sky130_fd_pr/nfet_01v8.sym} 220 480 0 0 {name=CAN1
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 200 480 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 220 600 0 0 {name=CSN1
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 200 600 0 0 {name=l23 sig_type=std_logic lab=gc_n}
C {sky130_fd_pr/nfet_01v8.sym} 440 480 0 0 {name=CAN2
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 480 0 0 {name=l24 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=CSN2
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 600 0 0 {name=l25 sig_type=std_logic lab=gb_n}
C {sky130_fd_pr/nfet_01v8.sym} 660 480 0 0 {name=CAN3
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 480 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=CSN3
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 600 0 0 {name=l27 sig_type=std_logic lab=gd_n}
C {sky130_fd_pr/nfet_01v8.sym} 880 480 0 0 {name=CAN4
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 480 0 0 {name=l28 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 880 600 0 0 {name=CSN4
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 600 0 0 {name=l29 sig_type=std_logic lab=gd_n}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=CAN5
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 480 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=CSN5
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 600 0 0 {name=l31 sig_type=std_logic lab=ga_n}
C {sky130_fd_pr/nfet_01v8.sym} 1320 480 0 0 {name=CAN6
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 480 0 0 {name=l32 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=CSN6
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 600 0 0 {name=l33 sig_type=std_logic lab=gc_n}
C {sky130_fd_pr/nfet_01v8.sym} 1540 480 0 0 {name=CAN7
W=50
L=0.3
nf=8
mult=1
ad=7.25
pd=52.32
as=9.0625
ps=65.4
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 480 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1540 600 0 0 {name=CSN7
W=25
L=0.15
nf=8
mult=1
ad=3.625
pd=27.32
as=4.53125
ps=34.15
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 600 0 0 {name=l35 sig_type=std_logic lab=gd_n}
C {sky130_fd_pr/nfet_01v8.sym} 1760 480 0 0 {name=DUMN2
W=6.25
L=0.3
nf=1
mult=1
ad=1.8125
pd=13.08
as=1.8125
ps=13.08
nrd=0.0464 nrs=0.0464
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=DUMN3
W=3.125
L=0.15
nf=1
mult=1
ad=0.90625
pd=6.83
as=0.90625
ps=6.83
nrd=0.0928 nrs=0.0928
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 20 60 0 0 {name=l48 sig_type=std_logic lab=mid_p0}
C {lab_wire.sym} 240 60 0 0 {name=l49 sig_type=std_logic lab=mid_p1}
C {lab_wire.sym} 460 60 0 0 {name=l50 sig_type=std_logic lab=mid_p2}
C {lab_wire.sym} 680 60 0 0 {name=l51 sig_type=std_logic lab=mid_p3}
C {lab_wire.sym} 900 60 0 0 {name=l52 sig_type=std_logic lab=mid_p4}
C {lab_wire.sym} 1120 60 0 0 {name=l53 sig_type=std_logic lab=mid_p5}
C {lab_wire.sym} 1340 60 0 0 {name=l54 sig_type=std_logic lab=mid_p6}
C {lab_wire.sym} 1560 60 0 0 {name=l55 sig_type=std_logic lab=mid_p7}
C {lab_wire.sym} 20 540 0 0 {name=l56 sig_type=std_logic lab=mid_n0}
C {lab_wire.sym} 240 540 0 0 {name=l57 sig_type=std_logic lab=mid_n1}
C {lab_wire.sym} 460 540 0 0 {name=l58 sig_type=std_logic lab=mid_n2}
C {lab_wire.sym} 680 540 0 0 {name=l59 sig_type=std_logic lab=mid_n3}
C {lab_wire.sym} 900 540 0 0 {name=l60 sig_type=std_logic lab=mid_n4}
C {lab_wire.sym} 1120 540 0 0 {name=l61 sig_type=std_logic lab=mid_n5}
C {lab_wire.sym} 1340 540 0 0 {name=l62 sig_type=std_logic lab=mid_n6}
C {lab_wire.sym} 1560 540 0 0 {name=l63 sig_type=std_logic lab=mid_n7}
C {lab_wire.sym} 2580 60 0 0 {name=l64 sig_type=std_logic lab=mid_r}
