v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=vref}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=vbota}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=park_a}
C {ipin.sym} -200 -250 0 0 {name=p6 lab=park_b}
C {ipin.sym} -200 -220 0 0 {name=p7 lab=park_c}
C {ipin.sym} -200 -190 0 0 {name=p8 lab=park_d}
C {ipin.sym} -200 -160 0 0 {name=p9 lab=ga_p}
C {ipin.sym} -200 -130 0 0 {name=p10 lab=ga_n}
C {ipin.sym} -200 -100 0 0 {name=p11 lab=gb_p}
C {ipin.sym} -200 -70 0 0 {name=p12 lab=gb_n}
C {ipin.sym} -200 -40 0 0 {name=p13 lab=gc_p}
C {ipin.sym} -200 -10 0 0 {name=p14 lab=gc_n}
C {ipin.sym} -200 20 0 0 {name=p15 lab=gd_p}
C {ipin.sym} -200 50 0 0 {name=p16 lab=gd_n}
C {ipin.sym} -200 80 0 0 {name=p17 lab=gr_p}
C {ipin.sym} -200 110 0 0 {name=p18 lab=gr_n}
C {opin.sym} -200 140 0 0 {name=p19 lab=ig_a}
C {opin.sym} -200 170 0 0 {name=p20 lab=ig_b}
C {opin.sym} -200 200 0 0 {name=p21 lab=ig_c}
C {opin.sym} -200 230 0 0 {name=p22 lab=ig_d}
C {opin.sym} -200 260 0 0 {name=p23 lab=vpark}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RSA0P
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l24 sig_type=std_logic lab=ga_p}
C {lab_pin.sym} 200 -170 0 0 {name=l25 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 180 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {10k sense per unit} 220 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 -200 0 0 {name=RSA0N
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 -230 0 0 {name=l29 sig_type=std_logic lab=ga_n}
C {lab_pin.sym} 460 -170 0 0 {name=l30 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 440 -200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -200 0 0 {name=MOAS
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -230 0 0 {name=l33 sig_type=std_logic lab=ota_mirror_a}
C {lab_pin.sym} 700 -200 0 0 {name=l34 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 740 -170 0 0 {name=l35 sig_type=std_logic lab=ota_tail_a}
C {lab_pin.sym} 740 -200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {lvt pair, tail near 0.24 V} 760 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -200 0 0 {name=MOAR
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 -230 0 0 {name=l39 sig_type=std_logic lab=ig_a}
C {lab_pin.sym} 960 -200 0 0 {name=l40 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 -170 0 0 {name=l41 sig_type=std_logic lab=ota_tail_a}
C {lab_pin.sym} 1000 -200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MOAD
L=0.25
W=1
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
C {lab_pin.sym} 1260 -170 0 0 {name=l44 sig_type=std_logic lab=ota_mirror_a}
C {lab_pin.sym} 1220 -200 0 0 {name=l45 sig_type=std_logic lab=ota_mirror_a}
C {lab_pin.sym} 1260 -230 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -200 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {short load, mirror pole high} 1280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MOAO
L=0.25
W=1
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
C {lab_pin.sym} 1520 -170 0 0 {name=l50 sig_type=std_logic lab=ig_a}
C {lab_pin.sym} 1480 -200 0 0 {name=l51 sig_type=std_logic lab=ota_mirror_a}
C {lab_pin.sym} 1520 -230 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -200 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=MOAT
L=1
W=2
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
C {lab_pin.sym} 1780 -230 0 0 {name=l55 sig_type=std_logic lab=ota_tail_a}
C {lab_pin.sym} 1740 -200 0 0 {name=l56 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 1780 -170 0 0 {name=l57 sig_type=std_logic lab=ota_foot_a}
C {lab_pin.sym} 1780 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
T {10 uA tail} 1800 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -200 0 0 {name=MOAE
L=0.15
W=2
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
C {lab_pin.sym} 2040 -230 0 0 {name=l61 sig_type=std_logic lab=ota_foot_a}
C {lab_pin.sym} 2000 -200 0 0 {name=l62 sig_type=std_logic lab=parkb_a}
C {lab_pin.sym} 2040 -170 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 -200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {tail switch} 2060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -200 0 0 {name=CCA model=cap_mim_m3_1 W=9.3 L=9.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 -230 0 0 {name=l67 sig_type=std_logic lab=ig_a}
C {lab_pin.sym} 2280 -170 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {sets loop bandwidth} 2300 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2540 -200 0 0 {name=XINVA VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2500 -200 0 0 {name=l71 sig_type=std_logic lab=park_a}
C {lab_pin.sym} 2580 -200 0 0 {name=l72 sig_type=std_logic lab=parkb_a}
T {park complement} 2520 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MPAN
L=0.15
W=4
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
C {lab_pin.sym} 2820 -230 0 0 {name=l75 sig_type=std_logic lab=ig_a}
C {lab_pin.sym} 2780 -200 0 0 {name=l76 sig_type=std_logic lab=park_a}
C {lab_pin.sym} 2820 -170 0 0 {name=l77 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 2820 -200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {park gate} 2840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -200 0 0 {name=MPAP
L=0.15
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3080 -170 0 0 {name=l81 sig_type=std_logic lab=ig_a}
C {lab_pin.sym} 3040 -200 0 0 {name=l82 sig_type=std_logic lab=parkb_a}
C {lab_pin.sym} 3080 -230 0 0 {name=l83 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 3080 -200 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RSB0P
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l86 sig_type=std_logic lab=gb_p}
C {lab_pin.sym} 200 30 0 0 {name=l87 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 180 0 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=RSB0N
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 -30 0 0 {name=l90 sig_type=std_logic lab=gb_n}
C {lab_pin.sym} 460 30 0 0 {name=l91 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 440 0 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=MOBS
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 0 {name=l94 sig_type=std_logic lab=ota_mirror_b}
C {lab_pin.sym} 700 0 0 0 {name=l95 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 740 30 0 0 {name=l96 sig_type=std_logic lab=ota_tail_b}
C {lab_pin.sym} 740 0 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 0 {name=MOBR
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 0 {name=l99 sig_type=std_logic lab=ig_b}
C {lab_pin.sym} 960 0 0 0 {name=l100 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 30 0 0 {name=l101 sig_type=std_logic lab=ota_tail_b}
C {lab_pin.sym} 1000 0 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MOBD
L=0.25
W=1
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
C {lab_pin.sym} 1260 30 0 0 {name=l104 sig_type=std_logic lab=ota_mirror_b}
C {lab_pin.sym} 1220 0 0 0 {name=l105 sig_type=std_logic lab=ota_mirror_b}
C {lab_pin.sym} 1260 -30 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MOBO
L=0.25
W=1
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
C {lab_pin.sym} 1520 30 0 0 {name=l109 sig_type=std_logic lab=ig_b}
C {lab_pin.sym} 1480 0 0 0 {name=l110 sig_type=std_logic lab=ota_mirror_b}
C {lab_pin.sym} 1520 -30 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MOBT
L=1
W=2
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
C {lab_pin.sym} 1780 -30 0 0 {name=l114 sig_type=std_logic lab=ota_tail_b}
C {lab_pin.sym} 1740 0 0 0 {name=l115 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 1780 30 0 0 {name=l116 sig_type=std_logic lab=ota_foot_b}
C {lab_pin.sym} 1780 0 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=MOBE
L=0.15
W=2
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
C {lab_pin.sym} 2040 -30 0 0 {name=l119 sig_type=std_logic lab=ota_foot_b}
C {lab_pin.sym} 2000 0 0 0 {name=l120 sig_type=std_logic lab=parkb_b}
C {lab_pin.sym} 2040 30 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 0 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 0 0 0 {name=CCB model=cap_mim_m3_1 W=9.3 L=9.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 0 {name=l124 sig_type=std_logic lab=ig_b}
C {lab_pin.sym} 2280 30 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 2540 0 0 0 {name=XINVB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2500 0 0 0 {name=l127 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 2580 0 0 0 {name=l128 sig_type=std_logic lab=parkb_b}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MPBN
L=0.15
W=4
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
C {lab_pin.sym} 2820 -30 0 0 {name=l130 sig_type=std_logic lab=ig_b}
C {lab_pin.sym} 2780 0 0 0 {name=l131 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 2820 30 0 0 {name=l132 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 2820 0 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3060 0 0 0 {name=MPBP
L=0.15
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3080 30 0 0 {name=l135 sig_type=std_logic lab=ig_b}
C {lab_pin.sym} 3040 0 0 0 {name=l136 sig_type=std_logic lab=parkb_b}
C {lab_pin.sym} 3080 -30 0 0 {name=l137 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 3080 0 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RSC0P
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l140 sig_type=std_logic lab=gc_p}
C {lab_pin.sym} 200 230 0 0 {name=l141 sig_type=std_logic lab=sense_c}
C {lab_pin.sym} 180 200 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=RSC0N
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 460 170 0 0 {name=l144 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 460 230 0 0 {name=l145 sig_type=std_logic lab=sense_c}
C {lab_pin.sym} 440 200 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RSC1P
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 170 0 0 {name=l148 sig_type=std_logic lab=gc_p}
C {lab_pin.sym} 720 230 0 0 {name=l149 sig_type=std_logic lab=sense_c}
C {lab_pin.sym} 700 200 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=RSC1N
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 170 0 0 {name=l152 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 980 230 0 0 {name=l153 sig_type=std_logic lab=sense_c}
C {lab_pin.sym} 960 200 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=MOCS
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 170 0 0 {name=l156 sig_type=std_logic lab=ota_mirror_c}
C {lab_pin.sym} 1220 200 0 0 {name=l157 sig_type=std_logic lab=sense_c}
C {lab_pin.sym} 1260 230 0 0 {name=l158 sig_type=std_logic lab=ota_tail_c}
C {lab_pin.sym} 1260 200 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MOCR
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l161 sig_type=std_logic lab=ig_c}
C {lab_pin.sym} 1480 200 0 0 {name=l162 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1520 230 0 0 {name=l163 sig_type=std_logic lab=ota_tail_c}
C {lab_pin.sym} 1520 200 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MOCD
L=0.25
W=1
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
C {lab_pin.sym} 1780 230 0 0 {name=l166 sig_type=std_logic lab=ota_mirror_c}
C {lab_pin.sym} 1740 200 0 0 {name=l167 sig_type=std_logic lab=ota_mirror_c}
C {lab_pin.sym} 1780 170 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MOCO
L=0.25
W=1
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
C {lab_pin.sym} 2040 230 0 0 {name=l171 sig_type=std_logic lab=ig_c}
C {lab_pin.sym} 2000 200 0 0 {name=l172 sig_type=std_logic lab=ota_mirror_c}
C {lab_pin.sym} 2040 170 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 200 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=MOCT
L=1
W=2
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
C {lab_pin.sym} 2300 170 0 0 {name=l176 sig_type=std_logic lab=ota_tail_c}
C {lab_pin.sym} 2260 200 0 0 {name=l177 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 2300 230 0 0 {name=l178 sig_type=std_logic lab=ota_foot_c}
C {lab_pin.sym} 2300 200 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 200 0 0 {name=MOCE
L=0.15
W=2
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
C {lab_pin.sym} 2560 170 0 0 {name=l181 sig_type=std_logic lab=ota_foot_c}
C {lab_pin.sym} 2520 200 0 0 {name=l182 sig_type=std_logic lab=parkb_c}
C {lab_pin.sym} 2560 230 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 200 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=CCC model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 0 {name=l186 sig_type=std_logic lab=ig_c}
C {lab_pin.sym} 2800 230 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 3060 200 0 0 {name=XINVC VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3020 200 0 0 {name=l189 sig_type=std_logic lab=park_c}
C {lab_pin.sym} 3100 200 0 0 {name=l190 sig_type=std_logic lab=parkb_c}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MPCN
L=0.15
W=4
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
C {lab_pin.sym} 220 370 0 0 {name=l192 sig_type=std_logic lab=ig_c}
C {lab_pin.sym} 180 400 0 0 {name=l193 sig_type=std_logic lab=park_c}
C {lab_pin.sym} 220 430 0 0 {name=l194 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 220 400 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=MPCP
L=0.15
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 430 0 0 {name=l197 sig_type=std_logic lab=ig_c}
C {lab_pin.sym} 440 400 0 0 {name=l198 sig_type=std_logic lab=parkb_c}
C {lab_pin.sym} 480 370 0 0 {name=l199 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 480 400 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=RSD0P
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 370 0 0 {name=l202 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 720 430 0 0 {name=l203 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 700 400 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=RSD0N
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 370 0 0 {name=l206 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 980 430 0 0 {name=l207 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 960 400 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 400 0 0 {name=RSD1P
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1240 370 0 0 {name=l210 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 1240 430 0 0 {name=l211 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 1220 400 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=RSD1N
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l214 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 1500 430 0 0 {name=l215 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 1480 400 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 400 0 0 {name=RSD2P
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 370 0 0 {name=l218 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 1760 430 0 0 {name=l219 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 1740 400 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 400 0 0 {name=RSD2N
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2020 370 0 0 {name=l222 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 2020 430 0 0 {name=l223 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 2000 400 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 400 0 0 {name=RSD3P
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2280 370 0 0 {name=l226 sig_type=std_logic lab=gd_p}
C {lab_pin.sym} 2280 430 0 0 {name=l227 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 2260 400 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2540 400 0 0 {name=RSD3N
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2540 370 0 0 {name=l230 sig_type=std_logic lab=gd_n}
C {lab_pin.sym} 2540 430 0 0 {name=l231 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 2520 400 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 400 0 0 {name=MODS
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 370 0 0 {name=l234 sig_type=std_logic lab=ota_mirror_d}
C {lab_pin.sym} 2780 400 0 0 {name=l235 sig_type=std_logic lab=sense_d}
C {lab_pin.sym} 2820 430 0 0 {name=l236 sig_type=std_logic lab=ota_tail_d}
C {lab_pin.sym} 2820 400 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 400 0 0 {name=MODR
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3080 370 0 0 {name=l239 sig_type=std_logic lab=ig_d}
C {lab_pin.sym} 3040 400 0 0 {name=l240 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3080 430 0 0 {name=l241 sig_type=std_logic lab=ota_tail_d}
C {lab_pin.sym} 3080 400 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MODD
L=0.25
W=1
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
C {lab_pin.sym} 220 630 0 0 {name=l244 sig_type=std_logic lab=ota_mirror_d}
C {lab_pin.sym} 180 600 0 0 {name=l245 sig_type=std_logic lab=ota_mirror_d}
C {lab_pin.sym} 220 570 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=MODO
L=0.25
W=1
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
C {lab_pin.sym} 480 630 0 0 {name=l249 sig_type=std_logic lab=ig_d}
C {lab_pin.sym} 440 600 0 0 {name=l250 sig_type=std_logic lab=ota_mirror_d}
C {lab_pin.sym} 480 570 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MODT
L=1
W=2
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
C {lab_pin.sym} 740 570 0 0 {name=l254 sig_type=std_logic lab=ota_tail_d}
C {lab_pin.sym} 700 600 0 0 {name=l255 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 740 630 0 0 {name=l256 sig_type=std_logic lab=ota_foot_d}
C {lab_pin.sym} 740 600 0 0 {name=l257 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MODE
L=0.15
W=2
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
C {lab_pin.sym} 1000 570 0 0 {name=l259 sig_type=std_logic lab=ota_foot_d}
C {lab_pin.sym} 960 600 0 0 {name=l260 sig_type=std_logic lab=parkb_d}
C {lab_pin.sym} 1000 630 0 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 600 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=CCD model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 570 0 0 {name=l264 sig_type=std_logic lab=ig_d}
C {lab_pin.sym} 1240 630 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 1500 600 0 0 {name=XINVD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 600 0 0 {name=l267 sig_type=std_logic lab=park_d}
C {lab_pin.sym} 1540 600 0 0 {name=l268 sig_type=std_logic lab=parkb_d}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=MPDN
L=0.15
W=4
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
C {lab_pin.sym} 1780 570 0 0 {name=l270 sig_type=std_logic lab=ig_d}
C {lab_pin.sym} 1740 600 0 0 {name=l271 sig_type=std_logic lab=park_d}
C {lab_pin.sym} 1780 630 0 0 {name=l272 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 1780 600 0 0 {name=l273 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 600 0 0 {name=MPDP
L=0.15
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 630 0 0 {name=l275 sig_type=std_logic lab=ig_d}
C {lab_pin.sym} 2000 600 0 0 {name=l276 sig_type=std_logic lab=parkb_d}
C {lab_pin.sym} 2040 570 0 0 {name=l277 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 2040 600 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2280 600 0 0 {name=RSRP0
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2280 570 0 0 {name=l280 sig_type=std_logic lab=gr_p}
C {lab_pin.sym} 2280 630 0 0 {name=l281 sig_type=std_logic lab=sense_r}
C {lab_pin.sym} 2260 600 0 0 {name=l282 sig_type=std_logic lab=vss}
T {sense as for one unit} 2300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2540 600 0 0 {name=RSRN0
W=0.35
L=9.0683
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2540 570 0 0 {name=l285 sig_type=std_logic lab=gr_n}
C {lab_pin.sym} 2540 630 0 0 {name=l286 sig_type=std_logic lab=sense_r}
C {lab_pin.sym} 2520 600 0 0 {name=l287 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=MORS
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 570 0 0 {name=l289 sig_type=std_logic lab=ota_mirror_r}
C {lab_pin.sym} 2780 600 0 0 {name=l290 sig_type=std_logic lab=sense_r}
C {lab_pin.sym} 2820 630 0 0 {name=l291 sig_type=std_logic lab=ota_tail_r}
C {lab_pin.sym} 2820 600 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 600 0 0 {name=MORR
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3080 570 0 0 {name=l294 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 3040 600 0 0 {name=l295 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3080 630 0 0 {name=l296 sig_type=std_logic lab=ota_tail_r}
C {lab_pin.sym} 3080 600 0 0 {name=l297 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MORD
L=0.25
W=1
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
C {lab_pin.sym} 220 830 0 0 {name=l299 sig_type=std_logic lab=ota_mirror_r}
C {lab_pin.sym} 180 800 0 0 {name=l300 sig_type=std_logic lab=ota_mirror_r}
C {lab_pin.sym} 220 770 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=MORO
L=0.25
W=1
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
C {lab_pin.sym} 480 830 0 0 {name=l304 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 440 800 0 0 {name=l305 sig_type=std_logic lab=ota_mirror_r}
C {lab_pin.sym} 480 770 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MORT
L=1
W=2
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
C {lab_pin.sym} 740 770 0 0 {name=l309 sig_type=std_logic lab=ota_tail_r}
C {lab_pin.sym} 700 800 0 0 {name=l310 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 740 830 0 0 {name=l311 sig_type=std_logic lab=ota_foot_r}
C {lab_pin.sym} 740 800 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MORE
L=0.15
W=2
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
C {lab_pin.sym} 1000 770 0 0 {name=l314 sig_type=std_logic lab=ota_foot_r}
C {lab_pin.sym} 960 800 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 830 0 0 {name=l316 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 800 0 0 {name=l317 sig_type=std_logic lab=vss}
T {held on} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 800 0 0 {name=CCR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 770 0 0 {name=l320 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 1240 830 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MBB
L=1
W=2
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
C {lab_pin.sym} 1520 770 0 0 {name=l323 sig_type=std_logic lab=buf_bias}
C {lab_pin.sym} 1480 800 0 0 {name=l324 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 1520 830 0 0 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l326 sig_type=std_logic lab=vss}
T {10 uA into pmos bias} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=MBD
L=0.5
W=2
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
C {lab_pin.sym} 1780 830 0 0 {name=l329 sig_type=std_logic lab=buf_bias}
C {lab_pin.sym} 1740 800 0 0 {name=l330 sig_type=std_logic lab=buf_bias}
C {lab_pin.sym} 1780 770 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 800 0 0 {name=MBT0
L=0.5
W=2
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
C {lab_pin.sym} 2040 830 0 0 {name=l334 sig_type=std_logic lab=buf_tail}
C {lab_pin.sym} 2000 800 0 0 {name=l335 sig_type=std_logic lab=buf_bias}
C {lab_pin.sym} 2040 770 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 800 0 0 {name=l337 sig_type=std_logic lab=vdd}
T {follower tail copies} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 800 0 0 {name=MBT1
L=0.5
W=2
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
C {lab_pin.sym} 2300 830 0 0 {name=l340 sig_type=std_logic lab=buf_tail}
C {lab_pin.sym} 2260 800 0 0 {name=l341 sig_type=std_logic lab=buf_bias}
C {lab_pin.sym} 2300 770 0 0 {name=l342 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 800 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2540 800 0 0 {name=MBT2
L=0.5
W=2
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
C {lab_pin.sym} 2560 830 0 0 {name=l345 sig_type=std_logic lab=buf_tail}
C {lab_pin.sym} 2520 800 0 0 {name=l346 sig_type=std_logic lab=buf_bias}
C {lab_pin.sym} 2560 770 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 800 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MBT3
L=0.5
W=2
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
C {lab_pin.sym} 2820 830 0 0 {name=l350 sig_type=std_logic lab=buf_tail}
C {lab_pin.sym} 2780 800 0 0 {name=l351 sig_type=std_logic lab=buf_bias}
C {lab_pin.sym} 2820 770 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 800 0 0 {name=l353 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 800 0 0 {name=MBI
L=0.35
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3080 830 0 0 {name=l355 sig_type=std_logic lab=buf_mirror}
C {lab_pin.sym} 3040 800 0 0 {name=l356 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 3080 770 0 0 {name=l357 sig_type=std_logic lab=buf_tail}
C {lab_pin.sym} 3080 800 0 0 {name=l358 sig_type=std_logic lab=vdd}
T {pmos input reaches low vpark} 3100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MBF
L=0.35
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1030 0 0 {name=l361 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 180 1000 0 0 {name=l362 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 220 970 0 0 {name=l363 sig_type=std_logic lab=buf_tail}
C {lab_pin.sym} 220 1000 0 0 {name=l364 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=MBM
L=1
W=2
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
C {lab_pin.sym} 480 970 0 0 {name=l366 sig_type=std_logic lab=buf_mirror}
C {lab_pin.sym} 440 1000 0 0 {name=l367 sig_type=std_logic lab=buf_mirror}
C {lab_pin.sym} 480 1030 0 0 {name=l368 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=l369 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MBO
L=1
W=2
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
C {lab_pin.sym} 740 970 0 0 {name=l371 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 700 1000 0 0 {name=l372 sig_type=std_logic lab=buf_mirror}
C {lab_pin.sym} 740 1030 0 0 {name=l373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1000 0 0 {name=l374 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1000 0 0 {name=CRES model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l376 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 980 1030 0 0 {name=l377 sig_type=std_logic lab=vss}
T {reservoir takes the switch kick} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1000 0 0 {name=Cw_vref model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 970 0 0 {name=l380 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1240 1030 0 0 {name=l381 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=Cw_vpark model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l383 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 1500 1030 0 0 {name=l384 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1000 0 0 {name=Cw_vpark_buf model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 970 0 0 {name=l386 sig_type=std_logic lab=vpark_buf}
C {lab_pin.sym} 1760 1030 0 0 {name=l387 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1000 0 0 {name=Cw_ig_a model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l389 sig_type=std_logic lab=ig_a}
C {lab_pin.sym} 2020 1030 0 0 {name=l390 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1000 0 0 {name=Cw_ig_b model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 970 0 0 {name=l392 sig_type=std_logic lab=ig_b}
C {lab_pin.sym} 2280 1030 0 0 {name=l393 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1000 0 0 {name=Cw_ig_c model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2540 970 0 0 {name=l395 sig_type=std_logic lab=ig_c}
C {lab_pin.sym} 2540 1030 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1000 0 0 {name=Cw_ig_d model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 970 0 0 {name=l398 sig_type=std_logic lab=ig_d}
C {lab_pin.sym} 2800 1030 0 0 {name=l399 sig_type=std_logic lab=vss}
