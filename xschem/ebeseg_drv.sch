v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -520 0 0 {name=p3 lab=vtail}
C {ipin.sym} -1100 -480 0 0 {name=p4 lab=vpark}
C {ipin.sym} -1100 -420 0 0 {name=p5 lab=ens_a}
C {ipin.sym} -1100 -380 0 0 {name=p6 lab=ens_b}
C {ipin.sym} -1100 -340 0 0 {name=p7 lab=ens_c}
C {ipin.sym} -1100 -300 0 0 {name=p8 lab=ens_d}
C {ipin.sym} -1100 -240 0 0 {name=p9 lab=ig_a}
C {ipin.sym} -1100 -200 0 0 {name=p10 lab=ig_b}
C {ipin.sym} -1100 -160 0 0 {name=p11 lab=ig_c}
C {ipin.sym} -1100 -120 0 0 {name=p12 lab=ig_d}
C {opin.sym} 5900 -620 0 0 {name=p16 lab=ga_p}
C {opin.sym} 5900 -580 0 0 {name=p17 lab=ga_n}
C {opin.sym} 5900 -540 0 0 {name=p18 lab=gb_p}
C {opin.sym} 5900 -500 0 0 {name=p19 lab=gb_n}
C {opin.sym} 5900 -460 0 0 {name=p20 lab=gc_p}
C {opin.sym} 5900 -420 0 0 {name=p21 lab=gc_n}
C {opin.sym} 5900 -380 0 0 {name=p22 lab=gd_p}
C {opin.sym} 5900 -340 0 0 {name=p23 lab=gd_n}
C {opin.sym} 5900 -300 0 0 {name=p24 lab=gr_p}
C {opin.sym} 5900 -260 0 0 {name=p25 lab=gr_n}
C {ipin.sym} -560 -580 0 0 {name=p13 lab=vincm}
N -560 -580 -300 -580 {lab=vincm}
N -300 -580 -300 -500 {lab=vincm}
C {sky130_fd_pr/res_high_po.sym} -300 -470 0 0 {name=RBIAS_P
W=1
L=29.5709
model=res_high_po
spiceprefix=X
mult=1
}
N -300 -440 -300 -400 {lab=in_p}
N -320 -470 -360 -470 {lab=vss}
C {lab_pin.sym} -360 -470 0 0 {name=l1 sig_type=std_logic lab=vss}
C {ipin.sym} -560 -400 0 0 {name=p14 lab=rfin_p}
N -560 -400 -530 -400 {lab=rfin_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -400 1 0 {name=CIN_P model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
N -470 -400 -300 -400 {lab=in_p}
N -300 -400 -200 -400 {lab=in_p}
C {lab_pin.sym} -200 -400 2 0 {name=l2 sig_type=std_logic lab=in_p}
C {ipin.sym} -560 -200 0 0 {name=p15 lab=rfin_n}
N -560 -200 -530 -200 {lab=rfin_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -200 1 0 {name=CIN_N model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
N -470 -200 -300 -200 {lab=in_n}
N -300 -200 -200 -200 {lab=in_n}
C {lab_pin.sym} -200 -200 2 0 {name=l3 sig_type=std_logic lab=in_n}
C {sky130_fd_pr/res_high_po.sym} -300 -130 2 1 {name=RBIAS_N
W=1
L=29.5709
model=res_high_po
spiceprefix=X
mult=1
}
N -300 -160 -300 -200 {lab=in_n}
N -300 -100 -300 -60 {lab=vincm}
C {lab_pin.sym} -300 -60 0 0 {name=l4 sig_type=std_logic lab=vincm}
N -320 -130 -360 -130 {lab=vss}
C {lab_pin.sym} -360 -130 0 0 {name=l5 sig_type=std_logic lab=vss}
T {1.2 pF coupling} -740 -320 0 0 0.3 0.3 {}
T {10k input bias} -250 -530 0 0 0.3 0.3 {}
T {section a, 1 unit} 850 -740 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -560 0 0 {name=MSW_A
W=24
L=0.15
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1000 -590 1000 -620 {lab=vdd}
C {lab_pin.sym} 1000 -620 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 1000 -560 1040 -560 {lab=vdd}
C {lab_pin.sym} 1040 -560 2 0 {name=l41 sig_type=std_logic lab=vdd}
N 960 -560 920 -560 {lab=ens_a}
C {lab_pin.sym} 920 -560 0 0 {name=l42 sig_type=std_logic lab=ens_a}
T {drain switch} 1140 -590 0 0 0.3 0.3 {}
N 1000 -530 1000 -490 {lab=sw_a}
N 850 -490 1000 -490 {lab=sw_a}
N 1000 -490 1080 -490 {lab=sw_a}
N 1080 -490 1150 -490 {lab=sw_a}
C {lab_wire.sym} 1080 -490 0 0 {name=l43 sig_type=std_logic lab=sw_a}
N 850 -490 850 -450 {lab=sw_a}
N 1150 -490 1150 -450 {lab=sw_a}
C {sky130_fd_pr/res_high_po.sym} 850 -420 0 0 {name=RCM_A
W=2
L=10.4523
model=res_high_po
spiceprefix=X
mult=1
}
N 830 -420 790 -420 {lab=vss}
C {lab_pin.sym} 790 -420 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1.9k sets injector range} 500 -395 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1130 -420 0 0 {name=MINJ_A
W=40
L=0.15
nf=4
mult=1
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1110 -420 1070 -420 {lab=ig_a}
C {lab_pin.sym} 1070 -420 0 0 {name=l45 sig_type=std_logic lab=ig_a}
N 1150 -420 1190 -420 {lab=vdd}
C {lab_pin.sym} 1190 -420 2 0 {name=l46 sig_type=std_logic lab=vdd}
T {injector, 65% of tail at ss} 1170 -380 0 0 0.3 0.3 {}
N 850 -390 850 -350 {lab=cm_a}
N 1150 -390 1150 -350 {lab=cm_a}
N 850 -350 920 -350 {lab=cm_a}
N 920 -350 1150 -350 {lab=cm_a}
C {lab_wire.sym} 920 -350 0 0 {name=l47 sig_type=std_logic lab=cm_a}
N 850 -350 850 -310 {lab=cm_a}
N 1150 -350 1150 -310 {lab=cm_a}
C {sky130_fd_pr/res_high_po.sym} 850 -280 0 0 {name=RLOAD_A_P
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 830 -280 790 -280 {lab=vss}
C {lab_pin.sym} 790 -280 0 0 {name=l48 sig_type=std_logic lab=vss}
T {805 ohm load} 570 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1150 -280 0 0 {name=RLOAD_A_N
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 1130 -280 1090 -280 {lab=vss}
C {lab_pin.sym} 1090 -280 0 0 {name=l49 sig_type=std_logic lab=vss}
N 850 -250 850 -210 {lab=ga_p}
N 850 -210 850 -180 {lab=ga_p}
N 1150 -250 1150 -210 {lab=ga_n}
N 1150 -210 1150 -180 {lab=ga_n}
N 620 -210 730 -210 {lab=ga_p}
N 730 -210 850 -210 {lab=ga_p}
C {lab_wire.sym} 730 -210 0 0 {name=l50 sig_type=std_logic lab=ga_p}
N 1150 -210 1270 -210 {lab=ga_n}
N 1270 -210 1420 -210 {lab=ga_n}
C {lab_wire.sym} 1270 -210 0 0 {name=l51 sig_type=std_logic lab=ga_n}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MCLAMP_A_P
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
N 580 -180 540 -180 {lab=ens_a}
C {lab_pin.sym} 540 -180 0 0 {name=l52 sig_type=std_logic lab=ens_a}
N 620 -180 660 -180 {lab=vss}
C {lab_pin.sym} 660 -180 2 0 {name=l53 sig_type=std_logic lab=vss}
N 620 -150 620 -120 {lab=vss}
C {lab_pin.sym} 620 -120 0 0 {name=l54 sig_type=std_logic lab=vss}
T {off clamp} 480 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=MCLAMP_A_N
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
N 1380 -180 1340 -180 {lab=ens_a}
C {lab_pin.sym} 1340 -180 0 0 {name=l55 sig_type=std_logic lab=ens_a}
N 1420 -180 1460 -180 {lab=vss}
C {lab_pin.sym} 1460 -180 2 0 {name=l56 sig_type=std_logic lab=vss}
N 1420 -150 1420 -120 {lab=vss}
C {lab_pin.sym} 1420 -120 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 830 -150 0 0 {name=MIN_A_P
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 810 -150 770 -150 {lab=in_p}
C {lab_pin.sym} 770 -150 0 0 {name=l58 sig_type=std_logic lab=in_p}
N 850 -150 890 -150 {lab=vss}
C {lab_pin.sym} 890 -150 2 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -150 0 0 {name=MIN_A_N
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1110 -150 1070 -150 {lab=in_n}
C {lab_pin.sym} 1070 -150 0 0 {name=l60 sig_type=std_logic lab=in_n}
N 1150 -150 1190 -150 {lab=vss}
C {lab_pin.sym} 1190 -150 2 0 {name=l61 sig_type=std_logic lab=vss}
T {wide pair keeps vincm low} 440 -90 0 0 0.3 0.3 {}
N 850 -120 850 -80 {lab=tail_a}
N 850 -80 1000 -80 {lab=tail_a}
N 1000 -80 1080 -80 {lab=tail_a}
N 1080 -80 1150 -80 {lab=tail_a}
N 1150 -80 1150 -120 {lab=tail_a}
C {lab_wire.sym} 1080 -80 0 0 {name=l62 sig_type=std_logic lab=tail_a}
N 1000 -80 1000 0 {lab=tail_a}
N 720 0 920 0 {lab=tail_a}
N 920 0 1000 0 {lab=tail_a}
N 1000 0 1120 0 {lab=tail_a}
N 1120 0 1320 0 {lab=tail_a}
N 720 0 720 30 {lab=tail_a}
N 920 0 920 30 {lab=tail_a}
N 1120 0 1120 30 {lab=tail_a}
N 1320 0 1320 30 {lab=tail_a}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MTAIL_A0
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MTAIL_A1
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MTAIL_A2
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MTAIL_A3
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 60 660 60 {lab=vtail}
C {lab_pin.sym} 660 60 0 0 {name=l63 sig_type=std_logic lab=vtail}
N 880 60 860 60 {lab=vtail}
C {lab_pin.sym} 860 60 0 0 {name=l64 sig_type=std_logic lab=vtail}
N 1080 60 1060 60 {lab=vtail}
C {lab_pin.sym} 1060 60 0 0 {name=l65 sig_type=std_logic lab=vtail}
N 1280 60 1260 60 {lab=vtail}
C {lab_pin.sym} 1260 60 0 0 {name=l66 sig_type=std_logic lab=vtail}
N 720 60 760 60 {lab=vss}
C {lab_pin.sym} 760 60 2 0 {name=l67 sig_type=std_logic lab=vss}
N 920 60 960 60 {lab=vss}
C {lab_pin.sym} 960 60 2 0 {name=l68 sig_type=std_logic lab=vss}
N 1120 60 1160 60 {lab=vss}
C {lab_pin.sym} 1160 60 2 0 {name=l69 sig_type=std_logic lab=vss}
N 1320 60 1360 60 {lab=vss}
C {lab_pin.sym} 1360 60 2 0 {name=l70 sig_type=std_logic lab=vss}
N 720 90 720 120 {lab=vss}
N 920 90 920 120 {lab=vss}
N 1120 90 1120 120 {lab=vss}
N 1320 90 1320 120 {lab=vss}
N 720 120 920 120 {lab=vss}
N 920 120 1120 120 {lab=vss}
N 1120 120 1320 120 {lab=vss}
C {lab_pin.sym} 1320 120 2 0 {name=l71 sig_type=std_logic lab=vss}
T {4 x 162.5 uA tail} 880 140 0 0 0.3 0.3 {}
T {section b, 1 unit} 1950 -740 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -560 0 0 {name=MSW_B
W=24
L=0.15
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2100 -590 2100 -620 {lab=vdd}
C {lab_pin.sym} 2100 -620 0 0 {name=l80 sig_type=std_logic lab=vdd}
N 2100 -560 2140 -560 {lab=vdd}
C {lab_pin.sym} 2140 -560 2 0 {name=l81 sig_type=std_logic lab=vdd}
N 2060 -560 2020 -560 {lab=ens_b}
C {lab_pin.sym} 2020 -560 0 0 {name=l82 sig_type=std_logic lab=ens_b}
N 2100 -530 2100 -490 {lab=sw_b}
N 1950 -490 2100 -490 {lab=sw_b}
N 2100 -490 2180 -490 {lab=sw_b}
N 2180 -490 2250 -490 {lab=sw_b}
C {lab_wire.sym} 2180 -490 0 0 {name=l83 sig_type=std_logic lab=sw_b}
N 1950 -490 1950 -450 {lab=sw_b}
N 2250 -490 2250 -450 {lab=sw_b}
C {sky130_fd_pr/res_high_po.sym} 1950 -420 0 0 {name=RCM_B
W=2
L=10.4523
model=res_high_po
spiceprefix=X
mult=1
}
N 1930 -420 1890 -420 {lab=vss}
C {lab_pin.sym} 1890 -420 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2230 -420 0 0 {name=MINJ_B
W=40
L=0.15
nf=4
mult=1
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2210 -420 2170 -420 {lab=ig_b}
C {lab_pin.sym} 2170 -420 0 0 {name=l85 sig_type=std_logic lab=ig_b}
N 2250 -420 2290 -420 {lab=vdd}
C {lab_pin.sym} 2290 -420 2 0 {name=l86 sig_type=std_logic lab=vdd}
N 1950 -390 1950 -350 {lab=cm_b}
N 2250 -390 2250 -350 {lab=cm_b}
N 1950 -350 2020 -350 {lab=cm_b}
N 2020 -350 2250 -350 {lab=cm_b}
C {lab_wire.sym} 2020 -350 0 0 {name=l87 sig_type=std_logic lab=cm_b}
N 1950 -350 1950 -310 {lab=cm_b}
N 2250 -350 2250 -310 {lab=cm_b}
C {sky130_fd_pr/res_high_po.sym} 1950 -280 0 0 {name=RLOAD_B_P
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 1930 -280 1890 -280 {lab=vss}
C {lab_pin.sym} 1890 -280 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2250 -280 0 0 {name=RLOAD_B_N
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 2230 -280 2190 -280 {lab=vss}
C {lab_pin.sym} 2190 -280 0 0 {name=l89 sig_type=std_logic lab=vss}
N 1950 -250 1950 -210 {lab=gb_p}
N 1950 -210 1950 -180 {lab=gb_p}
N 2250 -250 2250 -210 {lab=gb_n}
N 2250 -210 2250 -180 {lab=gb_n}
N 1720 -210 1830 -210 {lab=gb_p}
N 1830 -210 1950 -210 {lab=gb_p}
C {lab_wire.sym} 1830 -210 0 0 {name=l90 sig_type=std_logic lab=gb_p}
N 2250 -210 2370 -210 {lab=gb_n}
N 2370 -210 2520 -210 {lab=gb_n}
C {lab_wire.sym} 2370 -210 0 0 {name=l91 sig_type=std_logic lab=gb_n}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MCLAMP_B_P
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
N 1680 -180 1640 -180 {lab=ens_b}
C {lab_pin.sym} 1640 -180 0 0 {name=l92 sig_type=std_logic lab=ens_b}
N 1720 -180 1760 -180 {lab=vss}
C {lab_pin.sym} 1760 -180 2 0 {name=l93 sig_type=std_logic lab=vss}
N 1720 -150 1720 -120 {lab=vss}
C {lab_pin.sym} 1720 -120 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -180 0 0 {name=MCLAMP_B_N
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
N 2480 -180 2440 -180 {lab=ens_b}
C {lab_pin.sym} 2440 -180 0 0 {name=l95 sig_type=std_logic lab=ens_b}
N 2520 -180 2560 -180 {lab=vss}
C {lab_pin.sym} 2560 -180 2 0 {name=l96 sig_type=std_logic lab=vss}
N 2520 -150 2520 -120 {lab=vss}
C {lab_pin.sym} 2520 -120 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1930 -150 0 0 {name=MIN_B_P
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1910 -150 1870 -150 {lab=in_p}
C {lab_pin.sym} 1870 -150 0 0 {name=l98 sig_type=std_logic lab=in_p}
N 1950 -150 1990 -150 {lab=vss}
C {lab_pin.sym} 1990 -150 2 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2230 -150 0 0 {name=MIN_B_N
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2210 -150 2170 -150 {lab=in_n}
C {lab_pin.sym} 2170 -150 0 0 {name=l100 sig_type=std_logic lab=in_n}
N 2250 -150 2290 -150 {lab=vss}
C {lab_pin.sym} 2290 -150 2 0 {name=l101 sig_type=std_logic lab=vss}
N 1950 -120 1950 -80 {lab=tail_b}
N 1950 -80 2100 -80 {lab=tail_b}
N 2100 -80 2180 -80 {lab=tail_b}
N 2180 -80 2250 -80 {lab=tail_b}
N 2250 -80 2250 -120 {lab=tail_b}
C {lab_wire.sym} 2180 -80 0 0 {name=l102 sig_type=std_logic lab=tail_b}
N 2100 -80 2100 0 {lab=tail_b}
N 1820 0 2020 0 {lab=tail_b}
N 2020 0 2100 0 {lab=tail_b}
N 2100 0 2220 0 {lab=tail_b}
N 2220 0 2420 0 {lab=tail_b}
N 1820 0 1820 30 {lab=tail_b}
N 2020 0 2020 30 {lab=tail_b}
N 2220 0 2220 30 {lab=tail_b}
N 2420 0 2420 30 {lab=tail_b}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=MTAIL_B0
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=MTAIL_B1
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MTAIL_B2
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2400 60 0 0 {name=MTAIL_B3
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1780 60 1760 60 {lab=vtail}
C {lab_pin.sym} 1760 60 0 0 {name=l103 sig_type=std_logic lab=vtail}
N 1980 60 1960 60 {lab=vtail}
C {lab_pin.sym} 1960 60 0 0 {name=l104 sig_type=std_logic lab=vtail}
N 2180 60 2160 60 {lab=vtail}
C {lab_pin.sym} 2160 60 0 0 {name=l105 sig_type=std_logic lab=vtail}
N 2380 60 2360 60 {lab=vtail}
C {lab_pin.sym} 2360 60 0 0 {name=l106 sig_type=std_logic lab=vtail}
N 1820 60 1860 60 {lab=vss}
C {lab_pin.sym} 1860 60 2 0 {name=l107 sig_type=std_logic lab=vss}
N 2020 60 2060 60 {lab=vss}
C {lab_pin.sym} 2060 60 2 0 {name=l108 sig_type=std_logic lab=vss}
N 2220 60 2260 60 {lab=vss}
C {lab_pin.sym} 2260 60 2 0 {name=l109 sig_type=std_logic lab=vss}
N 2420 60 2460 60 {lab=vss}
C {lab_pin.sym} 2460 60 2 0 {name=l110 sig_type=std_logic lab=vss}
N 1820 90 1820 120 {lab=vss}
N 2020 90 2020 120 {lab=vss}
N 2220 90 2220 120 {lab=vss}
N 2420 90 2420 120 {lab=vss}
N 1820 120 2020 120 {lab=vss}
N 2020 120 2220 120 {lab=vss}
N 2220 120 2420 120 {lab=vss}
C {lab_pin.sym} 2420 120 2 0 {name=l111 sig_type=std_logic lab=vss}
T {section c, 2 units} 3050 -740 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -560 0 0 {name=MSW_C[1:0]
W=24
L=0.15
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3200 -590 3200 -620 {lab=vdd}
C {lab_pin.sym} 3200 -620 0 0 {name=l120 sig_type=std_logic lab=vdd}
N 3200 -560 3240 -560 {lab=vdd}
C {lab_pin.sym} 3240 -560 2 0 {name=l121 sig_type=std_logic lab=vdd}
N 3160 -560 3120 -560 {lab=ens_c}
C {lab_pin.sym} 3120 -560 0 0 {name=l122 sig_type=std_logic lab=ens_c}
N 3200 -530 3200 -490 {lab=sw_c}
N 3050 -490 3200 -490 {lab=sw_c}
N 3200 -490 3280 -490 {lab=sw_c}
N 3280 -490 3350 -490 {lab=sw_c}
C {lab_wire.sym} 3280 -490 0 0 {name=l123 sig_type=std_logic lab=sw_c}
N 3050 -490 3050 -450 {lab=sw_c}
N 3350 -490 3350 -450 {lab=sw_c}
C {sky130_fd_pr/res_high_po.sym} 3050 -420 0 0 {name=RCM_C[1:0]
W=2
L=10.4523
model=res_high_po
spiceprefix=X
mult=1
}
N 3030 -420 2990 -420 {lab=vss}
C {lab_pin.sym} 2990 -420 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3330 -420 0 0 {name=MINJ_C[1:0]
W=40
L=0.15
nf=4
mult=1
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3310 -420 3270 -420 {lab=ig_c}
C {lab_pin.sym} 3270 -420 0 0 {name=l125 sig_type=std_logic lab=ig_c}
N 3350 -420 3390 -420 {lab=vdd}
C {lab_pin.sym} 3390 -420 2 0 {name=l126 sig_type=std_logic lab=vdd}
N 3050 -390 3050 -350 {lab=cm_c}
N 3350 -390 3350 -350 {lab=cm_c}
N 3050 -350 3120 -350 {lab=cm_c}
N 3120 -350 3350 -350 {lab=cm_c}
C {lab_wire.sym} 3120 -350 0 0 {name=l127 sig_type=std_logic lab=cm_c}
N 3050 -350 3050 -310 {lab=cm_c}
N 3350 -350 3350 -310 {lab=cm_c}
C {sky130_fd_pr/res_high_po.sym} 3050 -280 0 0 {name=RLOAD_C_P[1:0]
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 3030 -280 2990 -280 {lab=vss}
C {lab_pin.sym} 2990 -280 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3350 -280 0 0 {name=RLOAD_C_N[1:0]
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 3330 -280 3290 -280 {lab=vss}
C {lab_pin.sym} 3290 -280 0 0 {name=l129 sig_type=std_logic lab=vss}
N 3050 -250 3050 -210 {lab=gc_p}
N 3050 -210 3050 -180 {lab=gc_p}
N 3350 -250 3350 -210 {lab=gc_n}
N 3350 -210 3350 -180 {lab=gc_n}
N 2820 -210 2930 -210 {lab=gc_p}
N 2930 -210 3050 -210 {lab=gc_p}
C {lab_wire.sym} 2930 -210 0 0 {name=l130 sig_type=std_logic lab=gc_p}
N 3350 -210 3470 -210 {lab=gc_n}
N 3470 -210 3620 -210 {lab=gc_n}
C {lab_wire.sym} 3470 -210 0 0 {name=l131 sig_type=std_logic lab=gc_n}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -180 0 0 {name=MCLAMP_C_P[1:0]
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
N 2780 -180 2740 -180 {lab=ens_c}
C {lab_pin.sym} 2740 -180 0 0 {name=l132 sig_type=std_logic lab=ens_c}
N 2820 -180 2860 -180 {lab=vss}
C {lab_pin.sym} 2860 -180 2 0 {name=l133 sig_type=std_logic lab=vss}
N 2820 -150 2820 -120 {lab=vss}
C {lab_pin.sym} 2820 -120 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -180 0 0 {name=MCLAMP_C_N[1:0]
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
N 3580 -180 3540 -180 {lab=ens_c}
C {lab_pin.sym} 3540 -180 0 0 {name=l135 sig_type=std_logic lab=ens_c}
N 3620 -180 3660 -180 {lab=vss}
C {lab_pin.sym} 3660 -180 2 0 {name=l136 sig_type=std_logic lab=vss}
N 3620 -150 3620 -120 {lab=vss}
C {lab_pin.sym} 3620 -120 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3030 -150 0 0 {name=MIN_C_P[1:0]
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3010 -150 2970 -150 {lab=in_p}
C {lab_pin.sym} 2970 -150 0 0 {name=l138 sig_type=std_logic lab=in_p}
N 3050 -150 3090 -150 {lab=vss}
C {lab_pin.sym} 3090 -150 2 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3330 -150 0 0 {name=MIN_C_N[1:0]
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3310 -150 3270 -150 {lab=in_n}
C {lab_pin.sym} 3270 -150 0 0 {name=l140 sig_type=std_logic lab=in_n}
N 3350 -150 3390 -150 {lab=vss}
C {lab_pin.sym} 3390 -150 2 0 {name=l141 sig_type=std_logic lab=vss}
N 3050 -120 3050 -80 {lab=tail_c[1:0]}
N 3050 -80 3200 -80 {lab=tail_c[1:0]}
N 3200 -80 3280 -80 {lab=tail_c[1:0]}
N 3280 -80 3350 -80 {lab=tail_c[1:0]}
N 3350 -80 3350 -120 {lab=tail_c[1:0]}
C {lab_wire.sym} 3280 -80 0 0 {name=l142 sig_type=std_logic lab=tail_c[1:0]}
N 3200 -80 3200 0 {lab=tail_c[1:0]}
N 2920 0 3120 0 {lab=tail_c[1:0]}
N 3120 0 3200 0 {lab=tail_c[1:0]}
N 3200 0 3320 0 {lab=tail_c[1:0]}
N 3320 0 3520 0 {lab=tail_c[1:0]}
N 2920 0 2920 30 {lab=tail_c[1:0]}
N 3120 0 3120 30 {lab=tail_c[1:0]}
N 3320 0 3320 30 {lab=tail_c[1:0]}
N 3520 0 3520 30 {lab=tail_c[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 2900 60 0 0 {name=MTAIL_C0[1:0]
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3100 60 0 0 {name=MTAIL_C1[1:0]
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3300 60 0 0 {name=MTAIL_C2[1:0]
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3500 60 0 0 {name=MTAIL_C3[1:0]
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2880 60 2860 60 {lab=vtail}
C {lab_pin.sym} 2860 60 0 0 {name=l143 sig_type=std_logic lab=vtail}
N 3080 60 3060 60 {lab=vtail}
C {lab_pin.sym} 3060 60 0 0 {name=l144 sig_type=std_logic lab=vtail}
N 3280 60 3260 60 {lab=vtail}
C {lab_pin.sym} 3260 60 0 0 {name=l145 sig_type=std_logic lab=vtail}
N 3480 60 3460 60 {lab=vtail}
C {lab_pin.sym} 3460 60 0 0 {name=l146 sig_type=std_logic lab=vtail}
N 2920 60 2960 60 {lab=vss}
C {lab_pin.sym} 2960 60 2 0 {name=l147 sig_type=std_logic lab=vss}
N 3120 60 3160 60 {lab=vss}
C {lab_pin.sym} 3160 60 2 0 {name=l148 sig_type=std_logic lab=vss}
N 3320 60 3360 60 {lab=vss}
C {lab_pin.sym} 3360 60 2 0 {name=l149 sig_type=std_logic lab=vss}
N 3520 60 3560 60 {lab=vss}
C {lab_pin.sym} 3560 60 2 0 {name=l150 sig_type=std_logic lab=vss}
N 2920 90 2920 120 {lab=vss}
N 3120 90 3120 120 {lab=vss}
N 3320 90 3320 120 {lab=vss}
N 3520 90 3520 120 {lab=vss}
N 2920 120 3120 120 {lab=vss}
N 3120 120 3320 120 {lab=vss}
N 3320 120 3520 120 {lab=vss}
C {lab_pin.sym} 3520 120 2 0 {name=l151 sig_type=std_logic lab=vss}
T {section d, 4 units} 4150 -740 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 4280 -560 0 0 {name=MSW_D[3:0]
W=24
L=0.15
nf=4
mult=1
ad=3.48
pd=25.16
as=5.22
ps=37.74
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4300 -590 4300 -620 {lab=vdd}
C {lab_pin.sym} 4300 -620 0 0 {name=l160 sig_type=std_logic lab=vdd}
N 4300 -560 4340 -560 {lab=vdd}
C {lab_pin.sym} 4340 -560 2 0 {name=l161 sig_type=std_logic lab=vdd}
N 4260 -560 4220 -560 {lab=ens_d}
C {lab_pin.sym} 4220 -560 0 0 {name=l162 sig_type=std_logic lab=ens_d}
N 4300 -530 4300 -490 {lab=sw_d}
N 4150 -490 4300 -490 {lab=sw_d}
N 4300 -490 4380 -490 {lab=sw_d}
N 4380 -490 4450 -490 {lab=sw_d}
C {lab_wire.sym} 4380 -490 0 0 {name=l163 sig_type=std_logic lab=sw_d}
N 4150 -490 4150 -450 {lab=sw_d}
N 4450 -490 4450 -450 {lab=sw_d}
C {sky130_fd_pr/res_high_po.sym} 4150 -420 0 0 {name=RCM_D[3:0]
W=2
L=10.4523
model=res_high_po
spiceprefix=X
mult=1
}
N 4130 -420 4090 -420 {lab=vss}
C {lab_pin.sym} 4090 -420 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4430 -420 0 0 {name=MINJ_D[3:0]
W=40
L=0.15
nf=4
mult=1
ad=5.8
pd=41.16
as=8.7
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4410 -420 4370 -420 {lab=ig_d}
C {lab_pin.sym} 4370 -420 0 0 {name=l165 sig_type=std_logic lab=ig_d}
N 4450 -420 4490 -420 {lab=vdd}
C {lab_pin.sym} 4490 -420 2 0 {name=l166 sig_type=std_logic lab=vdd}
N 4150 -390 4150 -350 {lab=cm_d}
N 4450 -390 4450 -350 {lab=cm_d}
N 4150 -350 4220 -350 {lab=cm_d}
N 4220 -350 4450 -350 {lab=cm_d}
C {lab_wire.sym} 4220 -350 0 0 {name=l167 sig_type=std_logic lab=cm_d}
N 4150 -350 4150 -310 {lab=cm_d}
N 4450 -350 4450 -310 {lab=cm_d}
C {sky130_fd_pr/res_high_po.sym} 4150 -280 0 0 {name=RLOAD_D_P[3:0]
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 4130 -280 4090 -280 {lab=vss}
C {lab_pin.sym} 4090 -280 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4450 -280 0 0 {name=RLOAD_D_N[3:0]
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 4430 -280 4390 -280 {lab=vss}
C {lab_pin.sym} 4390 -280 0 0 {name=l169 sig_type=std_logic lab=vss}
N 4150 -250 4150 -210 {lab=gd_p}
N 4150 -210 4150 -180 {lab=gd_p}
N 4450 -250 4450 -210 {lab=gd_n}
N 4450 -210 4450 -180 {lab=gd_n}
N 3920 -210 4030 -210 {lab=gd_p}
N 4030 -210 4150 -210 {lab=gd_p}
C {lab_wire.sym} 4030 -210 0 0 {name=l170 sig_type=std_logic lab=gd_p}
N 4450 -210 4570 -210 {lab=gd_n}
N 4570 -210 4720 -210 {lab=gd_n}
C {lab_wire.sym} 4570 -210 0 0 {name=l171 sig_type=std_logic lab=gd_n}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -180 0 0 {name=MCLAMP_D_P[3:0]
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
N 3880 -180 3840 -180 {lab=ens_d}
C {lab_pin.sym} 3840 -180 0 0 {name=l172 sig_type=std_logic lab=ens_d}
N 3920 -180 3960 -180 {lab=vss}
C {lab_pin.sym} 3960 -180 2 0 {name=l173 sig_type=std_logic lab=vss}
N 3920 -150 3920 -120 {lab=vss}
C {lab_pin.sym} 3920 -120 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -180 0 0 {name=MCLAMP_D_N[3:0]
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
N 4680 -180 4640 -180 {lab=ens_d}
C {lab_pin.sym} 4640 -180 0 0 {name=l175 sig_type=std_logic lab=ens_d}
N 4720 -180 4760 -180 {lab=vss}
C {lab_pin.sym} 4760 -180 2 0 {name=l176 sig_type=std_logic lab=vss}
N 4720 -150 4720 -120 {lab=vss}
C {lab_pin.sym} 4720 -120 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4130 -150 0 0 {name=MIN_D_P[3:0]
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4110 -150 4070 -150 {lab=in_p}
C {lab_pin.sym} 4070 -150 0 0 {name=l178 sig_type=std_logic lab=in_p}
N 4150 -150 4190 -150 {lab=vss}
C {lab_pin.sym} 4190 -150 2 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4430 -150 0 0 {name=MIN_D_N[3:0]
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4410 -150 4370 -150 {lab=in_n}
C {lab_pin.sym} 4370 -150 0 0 {name=l180 sig_type=std_logic lab=in_n}
N 4450 -150 4490 -150 {lab=vss}
C {lab_pin.sym} 4490 -150 2 0 {name=l181 sig_type=std_logic lab=vss}
N 4150 -120 4150 -80 {lab=tail_d[3:0]}
N 4150 -80 4300 -80 {lab=tail_d[3:0]}
N 4300 -80 4380 -80 {lab=tail_d[3:0]}
N 4380 -80 4450 -80 {lab=tail_d[3:0]}
N 4450 -80 4450 -120 {lab=tail_d[3:0]}
C {lab_wire.sym} 4380 -80 0 0 {name=l182 sig_type=std_logic lab=tail_d[3:0]}
N 4300 -80 4300 0 {lab=tail_d[3:0]}
N 4020 0 4220 0 {lab=tail_d[3:0]}
N 4220 0 4300 0 {lab=tail_d[3:0]}
N 4300 0 4420 0 {lab=tail_d[3:0]}
N 4420 0 4620 0 {lab=tail_d[3:0]}
N 4020 0 4020 30 {lab=tail_d[3:0]}
N 4220 0 4220 30 {lab=tail_d[3:0]}
N 4420 0 4420 30 {lab=tail_d[3:0]}
N 4620 0 4620 30 {lab=tail_d[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 4000 60 0 0 {name=MTAIL_D0[3:0]
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4200 60 0 0 {name=MTAIL_D1[3:0]
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4400 60 0 0 {name=MTAIL_D2[3:0]
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4600 60 0 0 {name=MTAIL_D3[3:0]
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3980 60 3960 60 {lab=vtail}
C {lab_pin.sym} 3960 60 0 0 {name=l183 sig_type=std_logic lab=vtail}
N 4180 60 4160 60 {lab=vtail}
C {lab_pin.sym} 4160 60 0 0 {name=l184 sig_type=std_logic lab=vtail}
N 4380 60 4360 60 {lab=vtail}
C {lab_pin.sym} 4360 60 0 0 {name=l185 sig_type=std_logic lab=vtail}
N 4580 60 4560 60 {lab=vtail}
C {lab_pin.sym} 4560 60 0 0 {name=l186 sig_type=std_logic lab=vtail}
N 4020 60 4060 60 {lab=vss}
C {lab_pin.sym} 4060 60 2 0 {name=l187 sig_type=std_logic lab=vss}
N 4220 60 4260 60 {lab=vss}
C {lab_pin.sym} 4260 60 2 0 {name=l188 sig_type=std_logic lab=vss}
N 4420 60 4460 60 {lab=vss}
C {lab_pin.sym} 4460 60 2 0 {name=l189 sig_type=std_logic lab=vss}
N 4620 60 4660 60 {lab=vss}
C {lab_pin.sym} 4660 60 2 0 {name=l190 sig_type=std_logic lab=vss}
N 4020 90 4020 120 {lab=vss}
N 4220 90 4220 120 {lab=vss}
N 4420 90 4420 120 {lab=vss}
N 4620 90 4620 120 {lab=vss}
N 4020 120 4220 120 {lab=vss}
N 4220 120 4420 120 {lab=vss}
N 4420 120 4620 120 {lab=vss}
C {lab_pin.sym} 4620 120 2 0 {name=l191 sig_type=std_logic lab=vss}
T {replica, quarter scale} 5250 -740 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 5380 -560 0 0 {name=MSW_R
W=6
L=0.15
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 5400 -590 5400 -620 {lab=vdd}
C {lab_pin.sym} 5400 -620 0 0 {name=l200 sig_type=std_logic lab=vdd}
N 5400 -560 5440 -560 {lab=vdd}
C {lab_pin.sym} 5440 -560 2 0 {name=l201 sig_type=std_logic lab=vdd}
N 5360 -560 5320 -560 {lab=vss}
C {lab_pin.sym} 5320 -560 0 0 {name=l202 sig_type=std_logic lab=vss}
T {switch held on} 5540 -590 0 0 0.3 0.3 {}
N 5400 -530 5400 -490 {lab=sw_r}
N 5250 -490 5400 -490 {lab=sw_r}
N 5400 -490 5480 -490 {lab=sw_r}
N 5480 -490 5550 -490 {lab=sw_r}
C {lab_wire.sym} 5480 -490 0 0 {name=l203 sig_type=std_logic lab=sw_r}
N 5250 -490 5250 -460 {lab=sw_r}
C {sky130_fd_pr/res_high_po.sym} 5250 -430 0 0 {name=RCM_R0
W=2
L=10.4523
model=res_high_po
spiceprefix=X
mult=1
}
N 5230 -430 5190 -430 {lab=vss}
C {lab_pin.sym} 5190 -430 0 0 {name=l204 sig_type=std_logic lab=vss}
N 5250 -400 5250 -380 {}
C {sky130_fd_pr/res_high_po.sym} 5250 -350 0 0 {name=RCM_R1
W=2
L=10.4523
model=res_high_po
spiceprefix=X
mult=1
}
N 5230 -350 5190 -350 {lab=vss}
C {lab_pin.sym} 5190 -350 0 0 {name=l205 sig_type=std_logic lab=vss}
N 5250 -320 5250 -300 {}
C {sky130_fd_pr/res_high_po.sym} 5250 -270 0 0 {name=RCM_R2
W=2
L=10.4523
model=res_high_po
spiceprefix=X
mult=1
}
N 5230 -270 5190 -270 {lab=vss}
C {lab_pin.sym} 5190 -270 0 0 {name=l206 sig_type=std_logic lab=vss}
N 5250 -240 5250 -220 {}
C {sky130_fd_pr/res_high_po.sym} 5250 -190 0 0 {name=RCM_R3
W=2
L=10.4523
model=res_high_po
spiceprefix=X
mult=1
}
N 5230 -190 5190 -190 {lab=vss}
C {lab_pin.sym} 5190 -190 0 0 {name=l207 sig_type=std_logic lab=vss}
N 5250 -160 5250 -130 {lab=cm_r}
C {sky130_fd_pr/pfet_01v8.sym} 5530 -310 0 0 {name=MINJ_R
W=10
L=0.15
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 5550 -490 5550 -340 {lab=sw_r}
N 5550 -280 5550 -130 {lab=cm_r}
N 5510 -310 5470 -310 {lab=vpark}
C {lab_pin.sym} 5470 -310 0 0 {name=l208 sig_type=std_logic lab=vpark}
N 5550 -310 5590 -310 {lab=vdd}
C {lab_pin.sym} 5590 -310 2 0 {name=l209 sig_type=std_logic lab=vdd}
T {quarter injector} 5570 -270 0 0 0.3 0.3 {}
N 5250 -130 5320 -130 {lab=cm_r}
N 5320 -130 5550 -130 {lab=cm_r}
C {lab_wire.sym} 5320 -130 0 0 {name=l210 sig_type=std_logic lab=cm_r}
N 5250 -130 5250 -110 {lab=cm_r}
C {sky130_fd_pr/res_high_po.sym} 5250 -80 0 0 {name=RLOAD_R_P0
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 5230 -80 5190 -80 {lab=vss}
C {lab_pin.sym} 5190 -80 0 0 {name=l211 sig_type=std_logic lab=vss}
N 5250 -50 5250 -30 {}
C {sky130_fd_pr/res_high_po.sym} 5250 0 0 0 {name=RLOAD_R_P1
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 5230 0 5190 0 {lab=vss}
C {lab_pin.sym} 5190 0 0 0 {name=l212 sig_type=std_logic lab=vss}
N 5250 30 5250 50 {}
C {sky130_fd_pr/res_high_po.sym} 5250 80 0 0 {name=RLOAD_R_P2
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 5230 80 5190 80 {lab=vss}
C {lab_pin.sym} 5190 80 0 0 {name=l213 sig_type=std_logic lab=vss}
N 5250 110 5250 130 {}
C {sky130_fd_pr/res_high_po.sym} 5250 160 0 0 {name=RLOAD_R_P3
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 5230 160 5190 160 {lab=vss}
C {lab_pin.sym} 5190 160 0 0 {name=l214 sig_type=std_logic lab=vss}
T {4 loads in series} 4940 -40 0 0 0.3 0.3 {}
N 5250 190 5250 220 {lab=gr_p}
N 5250 220 5250 250 {lab=gr_p}
N 5130 220 5250 220 {lab=gr_p}
C {lab_pin.sym} 5130 220 0 0 {name=l215 sig_type=std_logic lab=gr_p}
N 5550 -130 5550 -110 {lab=cm_r}
C {sky130_fd_pr/res_high_po.sym} 5550 -80 0 0 {name=RLOAD_R_N0
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 5530 -80 5490 -80 {lab=vss}
C {lab_pin.sym} 5490 -80 0 0 {name=l216 sig_type=std_logic lab=vss}
N 5550 -50 5550 -30 {}
C {sky130_fd_pr/res_high_po.sym} 5550 0 0 0 {name=RLOAD_R_N1
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 5530 0 5490 0 {lab=vss}
C {lab_pin.sym} 5490 0 0 0 {name=l217 sig_type=std_logic lab=vss}
N 5550 30 5550 50 {}
C {sky130_fd_pr/res_high_po.sym} 5550 80 0 0 {name=RLOAD_R_N2
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 5530 80 5490 80 {lab=vss}
C {lab_pin.sym} 5490 80 0 0 {name=l218 sig_type=std_logic lab=vss}
N 5550 110 5550 130 {}
C {sky130_fd_pr/res_high_po.sym} 5550 160 0 0 {name=RLOAD_R_N3
W=2
L=3.5321
model=res_high_po
spiceprefix=X
mult=1
}
N 5530 160 5490 160 {lab=vss}
C {lab_pin.sym} 5490 160 0 0 {name=l219 sig_type=std_logic lab=vss}
N 5550 190 5550 220 {lab=gr_n}
N 5550 220 5550 250 {lab=gr_n}
N 5550 220 5670 220 {lab=gr_n}
C {lab_pin.sym} 5670 220 2 0 {name=l220 sig_type=std_logic lab=gr_n}
C {sky130_fd_pr/nfet_01v8.sym} 5230 280 0 0 {name=MIN_R_P
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5210 280 5170 280 {lab=vincm}
C {lab_pin.sym} 5170 280 0 0 {name=l221 sig_type=std_logic lab=vincm}
N 5250 280 5290 280 {lab=vss}
C {lab_pin.sym} 5290 280 2 0 {name=l222 sig_type=std_logic lab=vss}
T {quarter pair} 5060 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5530 280 0 0 {name=MIN_R_N
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5510 280 5470 280 {lab=vincm}
C {lab_pin.sym} 5470 280 0 0 {name=l223 sig_type=std_logic lab=vincm}
N 5550 280 5590 280 {lab=vss}
C {lab_pin.sym} 5590 280 2 0 {name=l224 sig_type=std_logic lab=vss}
N 5250 310 5250 350 {lab=tail_r}
N 5250 350 5400 350 {lab=tail_r}
N 5400 350 5480 350 {lab=tail_r}
N 5480 350 5550 350 {lab=tail_r}
N 5550 350 5550 310 {lab=tail_r}
C {lab_wire.sym} 5480 350 0 0 {name=l225 sig_type=std_logic lab=tail_r}
N 5400 350 5400 430 {lab=tail_r}
C {sky130_fd_pr/nfet_01v8.sym} 5380 460 0 0 {name=MTAIL_R
W=8
L=0.5
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5360 460 5320 460 {lab=vtail}
C {lab_pin.sym} 5320 460 0 0 {name=l226 sig_type=std_logic lab=vtail}
N 5400 460 5440 460 {lab=vss}
C {lab_pin.sym} 5440 460 2 0 {name=l227 sig_type=std_logic lab=vss}
N 5400 490 5400 520 {lab=vss}
C {lab_pin.sym} 5400 520 0 0 {name=l228 sig_type=std_logic lab=vss}
T {one reference copy} 5540 480 0 0 0.3 0.3 {}
