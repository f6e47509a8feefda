v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {section gate} 0 -80 0 0 0.5 0.5 {}
T {section a} 780 -80 0 0 0.5 0.5 {}
T {pads a to the replica delay} 900 370 0 0 0.25 0.25 {}
T {sized for 1x load} 1740 370 0 0 0.25 0.25 {}
N 40 0 3480 0 {lab=vdd}
N 40 340 3240 340 {lab=vss}
N 0 170 60 170 {lab=rdy}
N 60 60 60 280 {lab=rdy}
N 60 60 80 60 {lab=rdy}
N 60 280 80 280 {lab=rdy}
N 120 0 120 30 {lab=vdd}
N 120 90 120 250 {lab=rdyb}
N 120 310 120 340 {lab=vss}
N 120 140 380 140 {lab=rdyb}
N 340 60 380 60 {lab=pd}
N 420 0 420 30 {lab=vdd}
N 420 90 420 110 {}
N 420 170 420 250 {lab=go}
N 420 230 660 230 {lab=go}
N 660 230 660 250 {lab=go}
N 420 310 420 340 {lab=vss}
N 660 310 660 340 {lab=vss}
N 420 200 780 200 {lab=go}
N 780 60 780 280 {lab=go}
N 780 60 800 60 {lab=go}
N 780 280 800 280 {lab=go}
N 840 0 840 30 {lab=vdd}
N 840 90 840 250 {lab=a1}
N 840 310 840 340 {lab=vss}
N 840 100 1020 100 {lab=a1}
N 1020 160 1020 220 {lab=a2}
N 1020 280 1020 340 {lab=vss}
N 1020 190 1180 190 {lab=a2}
N 1180 60 1180 280 {lab=a2}
N 1180 60 1200 60 {lab=a2}
N 1180 280 1200 280 {lab=a2}
N 1240 0 1240 30 {lab=vdd}
N 1240 90 1240 250 {lab=a3}
N 1240 310 1240 340 {lab=vss}
N 1240 100 1700 100 {lab=a3}
N 1700 60 1700 200 {lab=a3}
N 1700 60 1720 60 {lab=a3}
N 1700 200 1720 200 {lab=a3}
N 1760 0 1760 30 {lab=vdd}
N 1960 0 1960 30 {lab=vdd}
N 1760 90 1760 170 {lab=s1_A}
N 1760 120 2100 120 {lab=s1_A}
N 1960 90 1960 120 {lab=s1_A}
N 1760 230 1760 250 {}
N 1760 310 1760 340 {lab=vss}
N 2100 60 2100 280 {lab=s1_A}
N 2100 60 2120 60 {lab=s1_A}
N 2100 280 2120 280 {lab=s1_A}
N 2160 0 2160 30 {lab=vdd}
N 2160 90 2160 250 {lab=en_A}
N 2160 310 2160 340 {lab=vss}
N 2160 170 2300 170 {lab=en_A}
N 2300 60 2300 280 {lab=en_A}
N 2300 60 2320 60 {lab=en_A}
N 2300 280 2320 280 {lab=en_A}
N 2360 0 2360 30 {lab=vdd}
N 2360 90 2360 250 {lab=ens_a}
N 2360 310 2360 340 {lab=vss}
N 2360 170 2440 170 {lab=ens_a}
N 2580 160 2580 220 {lab=pr_A}
N 2580 280 2580 340 {lab=vss}
N 2580 190 2720 190 {lab=pr_A}
N 2720 60 2720 280 {lab=pr_A}
N 2720 60 2740 60 {lab=pr_A}
N 2720 280 2740 280 {lab=pr_A}
N 2780 0 2780 30 {lab=vdd}
N 2780 90 2780 250 {lab=pb_A}
N 2780 310 2780 340 {lab=vss}
N 2780 170 2920 170 {lab=pb_A}
N 2920 60 2920 280 {lab=pb_A}
N 2920 60 2940 60 {lab=pb_A}
N 2920 280 2940 280 {lab=pb_A}
N 2980 0 2980 30 {lab=vdd}
N 2980 90 2980 250 {lab=pc_A}
N 2980 310 2980 340 {lab=vss}
N 2980 170 3120 170 {lab=pc_A}
N 3120 170 3120 280 {lab=pc_A}
N 3120 280 3200 280 {lab=pc_A}
N 3180 60 3180 200 {lab=en_A}
N 3180 60 3200 60 {lab=en_A}
N 3180 200 3200 200 {lab=en_A}
N 3140 130 3180 130 {lab=en_A}
N 3240 0 3240 30 {lab=vdd}
N 3480 0 3480 30 {lab=vdd}
N 3240 90 3240 170 {lab=park_a}
N 3240 120 3540 120 {lab=park_a}
N 3480 90 3480 120 {lab=park_a}
N 3240 230 3240 250 {}
N 3240 310 3240 340 {lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 80 0 0 {name=p8 lab=vtail}
C {lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 340 0 0 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} 0 170 0 0 {name=p4 lab=rdy}
C {sky130_fd_pr/pfet3_01v8.sym} 100 60 0 0 {name=MPGR body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 280 0 0 {name=MNGR body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 360 140 0 0 {name=l3 sig_type=std_logic lab=rdyb}
C {ipin.sym} 340 60 0 0 {name=p3 lab=pd}
C {sky130_fd_pr/pfet3_01v8.sym} 400 60 0 0 {name=MPGOA body=vdd W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 140 0 0 {name=MPGOB body=vdd W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 280 0 0 {name=MNGOA body=vss W=0.5 L=0.15 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 280 0 0 {name=MNGOB body=vss W=0.5 L=0.15 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l4 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 280 0 0 {name=l5 sig_type=std_logic lab=rdyb}
C {lab_wire.sym} 760 200 0 0 {name=l6 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet3_01v8.sym} 820 60 0 0 {name=MPA1 body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 820 280 0 0 {name=MNA1 body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1020 130 0 0 {name=RA W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 250 0 0 {name=CA model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 60 0 0 {name=MPA2 body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 280 0 0 {name=MNA2 body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 60 0 0 {name=MPS1AA body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1940 60 0 0 {name=MPS1AB body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 200 0 0 {name=MNS1AA body=vss W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.34524 nrs=0.34524 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 280 0 0 {name=MNS1AB body=vss W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.34524 nrs=0.34524 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 60 0 0 {name=l8 sig_type=std_logic lab=go}
C {lab_pin.sym} 1720 280 0 0 {name=l9 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 60 0 0 {name=MPS2A body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 280 0 0 {name=MNS2A body=vss W=0.5 L=0.15 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2290 170 0 0 {name=l10 sig_type=std_logic lab=en_A}
C {sky130_fd_pr/pfet3_01v8.sym} 2340 60 0 0 {name=MPS3A body=vdd W=3.75 L=0.15 nf=1 mult=1
ad=1.0875 pd=8.08 as=1.0875 ps=8.08
nrd=0.07733 nrs=0.07733 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 280 0 0 {name=MNS3A body=vss W=1.5 L=0.15 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.19333 nrs=0.19333 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {opin.sym} 2440 170 0 0 {name=p9 lab=ens_a}
C {sky130_fd_pr/res_high_po.sym} 2580 130 0 0 {name=RPA W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 100 0 0 {name=l11 sig_type=std_logic lab=en_A}
C {lab_pin.sym} 2560 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 250 0 0 {name=CPA model=cap_mim_m3_1 W=5.85 L=5.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2760 60 0 0 {name=MPPAA body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2760 280 0 0 {name=MNPAA body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2960 60 0 0 {name=MPPBA body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 280 0 0 {name=MNPBA body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3100 170 0 0 {name=l13 sig_type=std_logic lab=pc_A}
C {sky130_fd_pr/pfet3_01v8.sym} 3220 60 0 0 {name=MPPNAA body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3460 60 0 0 {name=MPPNAB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3220 200 0 0 {name=MNPNAA body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3220 280 0 0 {name=MNPNAB body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 130 0 0 {name=l14 sig_type=std_logic lab=en_A}
C {lab_pin.sym} 3440 60 0 0 {name=l15 sig_type=std_logic lab=pc_A}
C {opin.sym} 3540 120 0 0 {name=p13 lab=park_a}
T {section b} 0 520 0 0 0.5 0.5 {}
T {0.3 V swing, cm at 0.85 V} 600 570 0 0 0.25 0.25 {}
T {quarter driver replica} 600 970 0 0 0.25 0.25 {}
T {quarter tail} 1200 970 0 0 0.25 0.25 {}
T {holds off while vtail is down} 1440 970 0 0 0.25 0.25 {}
T {sized for 1.3x load} 1740 970 0 0 0.25 0.25 {}
T {park delay rc, 0.5 ns} 2540 970 0 0 0.25 0.25 {}
N 40 600 3480 600 {lab=vdd}
N 40 940 3240 940 {lab=vss}
N 0 730 60 730 {lab=phi1}
N 60 660 60 800 {lab=phi1}
N 60 660 80 660 {lab=phi1}
N 60 800 80 800 {lab=phi1}
N 120 600 120 630 {lab=vdd}
N 320 600 320 630 {lab=vdd}
N 120 690 120 770 {lab=bitb_B}
N 120 720 460 720 {lab=bitb_B}
N 320 690 320 720 {lab=bitb_B}
N 120 830 120 850 {}
N 120 910 120 940 {lab=vss}
N 460 660 460 880 {lab=bitb_B}
N 460 660 480 660 {lab=bitb_B}
N 460 880 480 880 {lab=bitb_B}
N 520 600 520 630 {lab=vdd}
N 520 690 520 850 {lab=bit_B}
N 520 910 520 940 {lab=vss}
N 520 810 600 810 {lab=bit_B}
N 790 600 790 620 {lab=vdd}
N 790 680 790 700 {lab=vl_B}
N 640 700 940 700 {lab=vl_B}
N 640 760 640 780 {lab=on_B}
N 640 770 580 770 {lab=on_B}
N 940 760 940 780 {lab=op_B}
N 940 760 1080 760 {lab=op_B}
N 640 840 640 860 {lab=tl_B}
N 940 840 940 860 {lab=tl_B}
N 640 860 940 860 {lab=tl_B}
N 790 860 790 880 {lab=tl_B}
N 1120 600 1120 620 {lab=vdd}
N 1420 600 1420 620 {lab=vdd}
N 1160 650 1380 650 {lab=cm_B}
N 1120 680 1120 730 {lab=cm_B}
N 1120 700 1270 700 {lab=cm_B}
N 1270 700 1270 650 {lab=cm_B}
N 1420 680 1420 730 {lab=co_B}
N 1420 700 1700 700 {lab=co_B}
N 1560 700 1560 830 {lab=co_B}
N 1120 790 1120 810 {lab=ct_B}
N 1420 790 1420 810 {lab=ct_B}
N 1120 810 1420 810 {lab=ct_B}
N 1270 810 1270 830 {lab=ct_B}
N 1270 890 1270 940 {lab=vss}
N 1560 890 1560 940 {lab=vss}
N 1700 660 1700 800 {lab=co_B}
N 1700 660 1720 660 {lab=co_B}
N 1700 800 1720 800 {lab=co_B}
N 1760 600 1760 630 {lab=vdd}
N 1960 600 1960 630 {lab=vdd}
N 1760 690 1760 770 {lab=s1_B}
N 1760 720 2100 720 {lab=s1_B}
N 1960 690 1960 720 {lab=s1_B}
N 1760 830 1760 850 {}
N 1760 910 1760 940 {lab=vss}
N 2100 660 2100 880 {lab=s1_B}
N 2100 660 2120 660 {lab=s1_B}
N 2100 880 2120 880 {lab=s1_B}
N 2160 600 2160 630 {lab=vdd}
N 2160 690 2160 850 {lab=en_B}
N 2160 910 2160 940 {lab=vss}
N 2160 770 2300 770 {lab=en_B}
N 2300 660 2300 880 {lab=en_B}
N 2300 660 2320 660 {lab=en_B}
N 2300 880 2320 880 {lab=en_B}
N 2360 600 2360 630 {lab=vdd}
N 2360 690 2360 850 {lab=ens_b}
N 2360 910 2360 940 {lab=vss}
N 2360 770 2440 770 {lab=ens_b}
N 2580 760 2580 820 {lab=pr_B}
N 2580 880 2580 940 {lab=vss}
N 2580 790 2720 790 {lab=pr_B}
N 2720 660 2720 880 {lab=pr_B}
N 2720 660 2740 660 {lab=pr_B}
N 2720 880 2740 880 {lab=pr_B}
N 2780 600 2780 630 {lab=vdd}
N 2780 690 2780 850 {lab=pb_B}
N 2780 910 2780 940 {lab=vss}
N 2780 770 2920 770 {lab=pb_B}
N 2920 660 2920 880 {lab=pb_B}
N 2920 660 2940 660 {lab=pb_B}
N 2920 880 2940 880 {lab=pb_B}
N 2980 600 2980 630 {lab=vdd}
N 2980 690 2980 850 {lab=pc_B}
N 2980 910 2980 940 {lab=vss}
N 2980 770 3120 770 {lab=pc_B}
N 3120 770 3120 880 {lab=pc_B}
N 3120 880 3200 880 {lab=pc_B}
N 3180 660 3180 800 {lab=en_B}
N 3180 660 3200 660 {lab=en_B}
N 3180 800 3200 800 {lab=en_B}
N 3140 730 3180 730 {lab=en_B}
N 3240 600 3240 630 {lab=vdd}
N 3480 600 3480 630 {lab=vdd}
N 3240 690 3240 770 {lab=park_b}
N 3240 720 3540 720 {lab=park_b}
N 3480 690 3480 720 {lab=park_b}
N 3240 830 3240 850 {}
N 3240 910 3240 940 {lab=vss}
C {lab_pin.sym} 40 600 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 940 0 0 {name=l22 sig_type=std_logic lab=vss}
C {ipin.sym} 0 730 0 0 {name=p5 lab=phi1}
C {sky130_fd_pr/pfet3_01v8.sym} 100 660 0 0 {name=MPNBBA body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 660 0 0 {name=MPNBBB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 800 0 0 {name=MNNBBA body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 880 0 0 {name=MNNBBB body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 660 0 0 {name=l23 sig_type=std_logic lab=go}
C {lab_pin.sym} 80 880 0 0 {name=l24 sig_type=std_logic lab=go}
C {lab_wire.sym} 440 720 0 0 {name=l25 sig_type=std_logic lab=bitb_B}
C {sky130_fd_pr/pfet3_01v8.sym} 500 660 0 0 {name=MPBTB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 880 0 0 {name=MNBTB body=vss W=0.5 L=0.15 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 790 650 0 0 {name=RLCB W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 640 730 0 0 {name=RLNB W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 940 730 0 0 {name=RLPB W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 770 650 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 730 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 730 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 770 0 0 {name=l29 sig_type=std_logic lab=on_B}
C {sky130_fd_pr/nfet3_01v8.sym} 620 810 0 0 {name=MDPB body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 810 0 1 {name=MDNB body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 810 0 1 {name=l30 sig_type=std_logic lab=bitb_B}
C {sky130_fd_pr/nfet3_01v8.sym} 770 910 0 0 {name=MDTB body=vss W=8 L=0.5 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 910 0 0 {name=l31 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 650 0 1 {name=MCMB body=vdd W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 650 0 0 {name=MCOB body=vdd W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 760 0 0 {name=MCPB body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 760 0 1 {name=MCNB body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 760 0 1 {name=l32 sig_type=std_logic lab=on_B}
C {sky130_fd_pr/nfet3_01v8.sym} 1250 860 0 0 {name=MCTB body=vss W=4 L=0.5 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 860 0 0 {name=l33 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 860 0 0 {name=MCWB body=vss W=0.42 L=4 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 860 0 0 {name=l34 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 660 0 0 {name=MPS1BA body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1940 660 0 0 {name=MPS1BB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 800 0 0 {name=MNS1BA body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 880 0 0 {name=MNS1BB body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 660 0 0 {name=l35 sig_type=std_logic lab=go}
C {lab_pin.sym} 1720 880 0 0 {name=l36 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 660 0 0 {name=MPS2B body=vdd W=1.62 L=0.15 nf=1 mult=1
ad=0.4698 pd=3.82 as=0.4698 ps=3.82
nrd=0.17901 nrs=0.17901 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 880 0 0 {name=MNS2B body=vss W=0.65 L=0.15 nf=1 mult=1
ad=0.1885 pd=1.88 as=0.1885 ps=1.88
nrd=0.44615 nrs=0.44615 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2290 770 0 0 {name=l37 sig_type=std_logic lab=en_B}
C {sky130_fd_pr/pfet3_01v8.sym} 2340 660 0 0 {name=MPS3B body=vdd W=4.88 L=0.15 nf=1 mult=1
ad=1.4152 pd=10.34 as=1.4152 ps=10.34
nrd=0.05943 nrs=0.05943 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 880 0 0 {name=MNS3B body=vss W=1.95 L=0.15 nf=1 mult=1
ad=0.5655 pd=4.48 as=0.5655 ps=4.48
nrd=0.14872 nrs=0.14872 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {opin.sym} 2440 770 0 0 {name=p10 lab=ens_b}
C {sky130_fd_pr/res_high_po.sym} 2580 730 0 0 {name=RPB W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 700 0 0 {name=l38 sig_type=std_logic lab=en_B}
C {lab_pin.sym} 2560 730 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 850 0 0 {name=CPB model=cap_mim_m3_1 W=5.85 L=5.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2760 660 0 0 {name=MPPAB body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2760 880 0 0 {name=MNPAB body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2960 660 0 0 {name=MPPBB body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 880 0 0 {name=MNPBB body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3100 770 0 0 {name=l40 sig_type=std_logic lab=pc_B}
C {sky130_fd_pr/pfet3_01v8.sym} 3220 660 0 0 {name=MPPNBA body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3460 660 0 0 {name=MPPNBB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3220 800 0 0 {name=MNPNBA body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3220 880 0 0 {name=MNPNBB body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 730 0 0 {name=l41 sig_type=std_logic lab=en_B}
C {lab_pin.sym} 3440 660 0 0 {name=l42 sig_type=std_logic lab=pc_B}
C {opin.sym} 3540 720 0 0 {name=p14 lab=park_b}
T {section c} 0 1120 0 0 0.5 0.5 {}
T {sized for 2x load} 1740 1570 0 0 0.25 0.25 {}
N 40 1200 3480 1200 {lab=vdd}
N 40 1540 3240 1540 {lab=vss}
N 0 1330 60 1330 {lab=phi2}
N 60 1260 60 1400 {lab=phi2}
N 60 1260 80 1260 {lab=phi2}
N 60 1400 80 1400 {lab=phi2}
N 120 1200 120 1230 {lab=vdd}
N 320 1200 320 1230 {lab=vdd}
N 120 1290 120 1370 {lab=bitb_C}
N 120 1320 460 1320 {lab=bitb_C}
N 320 1290 320 1320 {lab=bitb_C}
N 120 1430 120 1450 {}
N 120 1510 120 1540 {lab=vss}
N 460 1260 460 1480 {lab=bitb_C}
N 460 1260 480 1260 {lab=bitb_C}
N 460 1480 480 1480 {lab=bitb_C}
N 520 1200 520 1230 {lab=vdd}
N 520 1290 520 1450 {lab=bit_C}
N 520 1510 520 1540 {lab=vss}
N 520 1410 600 1410 {lab=bit_C}
N 790 1200 790 1220 {lab=vdd}
N 790 1280 790 1300 {lab=vl_C}
N 640 1300 940 1300 {lab=vl_C}
N 640 1360 640 1380 {lab=on_C}
N 640 1370 580 1370 {lab=on_C}
N 940 1360 940 1380 {lab=op_C}
N 940 1360 1080 1360 {lab=op_C}
N 640 1440 640 1460 {lab=tl_C}
N 940 1440 940 1460 {lab=tl_C}
N 640 1460 940 1460 {lab=tl_C}
N 790 1460 790 1480 {lab=tl_C}
N 1120 1200 1120 1220 {lab=vdd}
N 1420 1200 1420 1220 {lab=vdd}
N 1160 1250 1380 1250 {lab=cm_C}
N 1120 1280 1120 1330 {lab=cm_C}
N 1120 1300 1270 1300 {lab=cm_C}
N 1270 1300 1270 1250 {lab=cm_C}
N 1420 1280 1420 1330 {lab=co_C}
N 1420 1300 1700 1300 {lab=co_C}
N 1560 1300 1560 1430 {lab=co_C}
N 1120 1390 1120 1410 {lab=ct_C}
N 1420 1390 1420 1410 {lab=ct_C}
N 1120 1410 1420 1410 {lab=ct_C}
N 1270 1410 1270 1430 {lab=ct_C}
N 1270 1490 1270 1540 {lab=vss}
N 1560 1490 1560 1540 {lab=vss}
N 1700 1260 1700 1400 {lab=co_C}
N 1700 1260 1720 1260 {lab=co_C}
N 1700 1400 1720 1400 {lab=co_C}
N 1760 1200 1760 1230 {lab=vdd}
N 1960 1200 1960 1230 {lab=vdd}
N 1760 1290 1760 1370 {lab=s1_C}
N 1760 1320 2100 1320 {lab=s1_C}
N 1960 1290 1960 1320 {lab=s1_C}
N 1760 1430 1760 1450 {}
N 1760 1510 1760 1540 {lab=vss}
N 2100 1260 2100 1480 {lab=s1_C}
N 2100 1260 2120 1260 {lab=s1_C}
N 2100 1480 2120 1480 {lab=s1_C}
N 2160 1200 2160 1230 {lab=vdd}
N 2160 1290 2160 1450 {lab=en_C}
N 2160 1510 2160 1540 {lab=vss}
N 2160 1370 2300 1370 {lab=en_C}
N 2300 1260 2300 1480 {lab=en_C}
N 2300 1260 2320 1260 {lab=en_C}
N 2300 1480 2320 1480 {lab=en_C}
N 2360 1200 2360 1230 {lab=vdd}
N 2360 1290 2360 1450 {lab=ens_c}
N 2360 1510 2360 1540 {lab=vss}
N 2360 1370 2440 1370 {lab=ens_c}
N 2580 1360 2580 1420 {lab=pr_C}
N 2580 1480 2580 1540 {lab=vss}
N 2580 1390 2720 1390 {lab=pr_C}
N 2720 1260 2720 1480 {lab=pr_C}
N 2720 1260 2740 1260 {lab=pr_C}
N 2720 1480 2740 1480 {lab=pr_C}
N 2780 1200 2780 1230 {lab=vdd}
N 2780 1290 2780 1450 {lab=pb_C}
N 2780 1510 2780 1540 {lab=vss}
N 2780 1370 2920 1370 {lab=pb_C}
N 2920 1260 2920 1480 {lab=pb_C}
N 2920 1260 2940 1260 {lab=pb_C}
N 2920 1480 2940 1480 {lab=pb_C}
N 2980 1200 2980 1230 {lab=vdd}
N 2980 1290 2980 1450 {lab=pc_C}
N 2980 1510 2980 1540 {lab=vss}
N 2980 1370 3120 1370 {lab=pc_C}
N 3120 1370 3120 1480 {lab=pc_C}
N 3120 1480 3200 1480 {lab=pc_C}
N 3180 1260 3180 1400 {lab=en_C}
N 3180 1260 3200 1260 {lab=en_C}
N 3180 1400 3200 1400 {lab=en_C}
N 3140 1330 3180 1330 {lab=en_C}
N 3240 1200 3240 1230 {lab=vdd}
N 3480 1200 3480 1230 {lab=vdd}
N 3240 1290 3240 1370 {lab=park_c}
N 3240 1320 3540 1320 {lab=park_c}
N 3480 1290 3480 1320 {lab=park_c}
N 3240 1430 3240 1450 {}
N 3240 1510 3240 1540 {lab=vss}
C {lab_pin.sym} 40 1200 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1540 0 0 {name=l52 sig_type=std_logic lab=vss}
C {ipin.sym} 0 1330 0 0 {name=p6 lab=phi2}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1260 0 0 {name=MPNBCA body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1260 0 0 {name=MPNBCB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1400 0 0 {name=MNNBCA body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1480 0 0 {name=MNNBCB body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1260 0 0 {name=l53 sig_type=std_logic lab=go}
C {lab_pin.sym} 80 1480 0 0 {name=l54 sig_type=std_logic lab=go}
C {lab_wire.sym} 440 1320 0 0 {name=l55 sig_type=std_logic lab=bitb_C}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1260 0 0 {name=MPBTC body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1480 0 0 {name=MNBTC body=vss W=0.5 L=0.15 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 790 1250 0 0 {name=RLCC W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 640 1330 0 0 {name=RLNC W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 940 1330 0 0 {name=RLPC W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 770 1250 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1330 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1330 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1370 0 0 {name=l59 sig_type=std_logic lab=on_C}
C {sky130_fd_pr/nfet3_01v8.sym} 620 1410 0 0 {name=MDPC body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 1410 0 1 {name=MDNC body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l60 sig_type=std_logic lab=bitb_C}
C {sky130_fd_pr/nfet3_01v8.sym} 770 1510 0 0 {name=MDTC body=vss W=8 L=0.5 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 1510 0 0 {name=l61 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 1250 0 1 {name=MCMC body=vdd W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1250 0 0 {name=MCOC body=vdd W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1360 0 0 {name=MCPC body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 1360 0 1 {name=MCNC body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1360 0 1 {name=l62 sig_type=std_logic lab=on_C}
C {sky130_fd_pr/nfet3_01v8.sym} 1250 1460 0 0 {name=MCTC body=vss W=4 L=0.5 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 1460 0 0 {name=l63 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 1460 0 0 {name=MCWC body=vss W=0.42 L=4 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1460 0 0 {name=l64 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 1260 0 0 {name=MPS1CA body=vdd W=1.47 L=0.15 nf=1 mult=1
ad=0.4263 pd=3.52 as=0.4263 ps=3.52
nrd=0.19728 nrs=0.19728 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1940 1260 0 0 {name=MPS1CB body=vdd W=1.47 L=0.15 nf=1 mult=1
ad=0.4263 pd=3.52 as=0.4263 ps=3.52
nrd=0.19728 nrs=0.19728 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 1400 0 0 {name=MNS1CA body=vss W=1.18 L=0.15 nf=1 mult=1
ad=0.3422 pd=2.94 as=0.3422 ps=2.94
nrd=0.24576 nrs=0.24576 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 1480 0 0 {name=MNS1CB body=vss W=1.18 L=0.15 nf=1 mult=1
ad=0.3422 pd=2.94 as=0.3422 ps=2.94
nrd=0.24576 nrs=0.24576 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1260 0 0 {name=l65 sig_type=std_logic lab=go}
C {lab_pin.sym} 1720 1480 0 0 {name=l66 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 1260 0 0 {name=MPS2C body=vdd W=2.5 L=0.15 nf=1 mult=1
ad=0.725 pd=5.58 as=0.725 ps=5.58
nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 1480 0 0 {name=MNS2C body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2290 1370 0 0 {name=l67 sig_type=std_logic lab=en_C}
C {sky130_fd_pr/pfet3_01v8.sym} 2340 1260 0 0 {name=MPS3C body=vdd W=7.5 L=0.15 nf=1 mult=1
ad=2.175 pd=15.58 as=2.175 ps=15.58
nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 1480 0 0 {name=MNS3C body=vss W=3 L=0.15 nf=1 mult=1
ad=0.87 pd=6.58 as=0.87 ps=6.58
nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {opin.sym} 2440 1370 0 0 {name=p11 lab=ens_c}
C {sky130_fd_pr/res_high_po.sym} 2580 1330 0 0 {name=RPC W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 1300 0 0 {name=l68 sig_type=std_logic lab=en_C}
C {lab_pin.sym} 2560 1330 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1450 0 0 {name=CPC model=cap_mim_m3_1 W=5.85 L=5.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2760 1260 0 0 {name=MPPAC body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2760 1480 0 0 {name=MNPAC body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2960 1260 0 0 {name=MPPBC body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 1480 0 0 {name=MNPBC body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3100 1370 0 0 {name=l70 sig_type=std_logic lab=pc_C}
C {sky130_fd_pr/pfet3_01v8.sym} 3220 1260 0 0 {name=MPPNCA body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3460 1260 0 0 {name=MPPNCB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3220 1400 0 0 {name=MNPNCA body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3220 1480 0 0 {name=MNPNCB body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1330 0 0 {name=l71 sig_type=std_logic lab=en_C}
C {lab_pin.sym} 3440 1260 0 0 {name=l72 sig_type=std_logic lab=pc_C}
C {opin.sym} 3540 1320 0 0 {name=p15 lab=park_c}
T {section d} 0 1720 0 0 0.5 0.5 {}
T {sized for 4x load} 1740 2170 0 0 0.25 0.25 {}
N 40 1800 3480 1800 {lab=vdd}
N 40 2140 3240 2140 {lab=vss}
N 0 1930 60 1930 {lab=phi3}
N 60 1860 60 2000 {lab=phi3}
N 60 1860 80 1860 {lab=phi3}
N 60 2000 80 2000 {lab=phi3}
N 120 1800 120 1830 {lab=vdd}
N 320 1800 320 1830 {lab=vdd}
N 120 1890 120 1970 {lab=bitb_D}
N 120 1920 460 1920 {lab=bitb_D}
N 320 1890 320 1920 {lab=bitb_D}
N 120 2030 120 2050 {}
N 120 2110 120 2140 {lab=vss}
N 460 1860 460 2080 {lab=bitb_D}
N 460 1860 480 1860 {lab=bitb_D}
N 460 2080 480 2080 {lab=bitb_D}
N 520 1800 520 1830 {lab=vdd}
N 520 1890 520 2050 {lab=bit_D}
N 520 2110 520 2140 {lab=vss}
N 520 2010 600 2010 {lab=bit_D}
N 790 1800 790 1820 {lab=vdd}
N 790 1880 790 1900 {lab=vl_D}
N 640 1900 940 1900 {lab=vl_D}
N 640 1960 640 1980 {lab=on_D}
N 640 1970 580 1970 {lab=on_D}
N 940 1960 940 1980 {lab=op_D}
N 940 1960 1080 1960 {lab=op_D}
N 640 2040 640 2060 {lab=tl_D}
N 940 2040 940 2060 {lab=tl_D}
N 640 2060 940 2060 {lab=tl_D}
N 790 2060 790 2080 {lab=tl_D}
N 1120 1800 1120 1820 {lab=vdd}
N 1420 1800 1420 1820 {lab=vdd}
N 1160 1850 1380 1850 {lab=cm_D}
N 1120 1880 1120 1930 {lab=cm_D}
N 1120 1900 1270 1900 {lab=cm_D}
N 1270 1900 1270 1850 {lab=cm_D}
N 1420 1880 1420 1930 {lab=co_D}
N 1420 1900 1700 1900 {lab=co_D}
N 1560 1900 1560 2030 {lab=co_D}
N 1120 1990 1120 2010 {lab=ct_D}
N 1420 1990 1420 2010 {lab=ct_D}
N 1120 2010 1420 2010 {lab=ct_D}
N 1270 2010 1270 2030 {lab=ct_D}
N 1270 2090 1270 2140 {lab=vss}
N 1560 2090 1560 2140 {lab=vss}
N 1700 1860 1700 2000 {lab=co_D}
N 1700 1860 1720 1860 {lab=co_D}
N 1700 2000 1720 2000 {lab=co_D}
N 1760 1800 1760 1830 {lab=vdd}
N 1960 1800 1960 1830 {lab=vdd}
N 1760 1890 1760 1970 {lab=s1_D}
N 1760 1920 2100 1920 {lab=s1_D}
N 1960 1890 1960 1920 {lab=s1_D}
N 1760 2030 1760 2050 {}
N 1760 2110 1760 2140 {lab=vss}
N 2100 1860 2100 2080 {lab=s1_D}
N 2100 1860 2120 1860 {lab=s1_D}
N 2100 2080 2120 2080 {lab=s1_D}
N 2160 1800 2160 1830 {lab=vdd}
N 2160 1890 2160 2050 {lab=en_D}
N 2160 2110 2160 2140 {lab=vss}
N 2160 1970 2300 1970 {lab=en_D}
N 2300 1860 2300 2080 {lab=en_D}
N 2300 1860 2320 1860 {lab=en_D}
N 2300 2080 2320 2080 {lab=en_D}
N 2360 1800 2360 1830 {lab=vdd}
N 2360 1890 2360 2050 {lab=ens_d}
N 2360 2110 2360 2140 {lab=vss}
N 2360 1970 2440 1970 {lab=ens_d}
N 2580 1960 2580 2020 {lab=pr_D}
N 2580 2080 2580 2140 {lab=vss}
N 2580 1990 2720 1990 {lab=pr_D}
N 2720 1860 2720 2080 {lab=pr_D}
N 2720 1860 2740 1860 {lab=pr_D}
N 2720 2080 2740 2080 {lab=pr_D}
N 2780 1800 2780 1830 {lab=vdd}
N 2780 1890 2780 2050 {lab=pb_D}
N 2780 2110 2780 2140 {lab=vss}
N 2780 1970 2920 1970 {lab=pb_D}
N 2920 1860 2920 2080 {lab=pb_D}
N 2920 1860 2940 1860 {lab=pb_D}
N 2920 2080 2940 2080 {lab=pb_D}
N 2980 1800 2980 1830 {lab=vdd}
N 2980 1890 2980 2050 {lab=pc_D}
N 2980 2110 2980 2140 {lab=vss}
N 2980 1970 3120 1970 {lab=pc_D}
N 3120 1970 3120 2080 {lab=pc_D}
N 3120 2080 3200 2080 {lab=pc_D}
N 3180 1860 3180 2000 {lab=en_D}
N 3180 1860 3200 1860 {lab=en_D}
N 3180 2000 3200 2000 {lab=en_D}
N 3140 1930 3180 1930 {lab=en_D}
N 3240 1800 3240 1830 {lab=vdd}
N 3480 1800 3480 1830 {lab=vdd}
N 3240 1890 3240 1970 {lab=park_d}
N 3240 1920 3540 1920 {lab=park_d}
N 3480 1890 3480 1920 {lab=park_d}
N 3240 2030 3240 2050 {}
N 3240 2110 3240 2140 {lab=vss}
C {lab_pin.sym} 40 1800 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 2140 0 0 {name=l82 sig_type=std_logic lab=vss}
C {ipin.sym} 0 1930 0 0 {name=p7 lab=phi3}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1860 0 0 {name=MPNBDA body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1860 0 0 {name=MPNBDB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2000 0 0 {name=MNNBDA body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 2080 0 0 {name=MNNBDB body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1860 0 0 {name=l83 sig_type=std_logic lab=go}
C {lab_pin.sym} 80 2080 0 0 {name=l84 sig_type=std_logic lab=go}
C {lab_wire.sym} 440 1920 0 0 {name=l85 sig_type=std_logic lab=bitb_D}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1860 0 0 {name=MPBTD body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 2080 0 0 {name=MNBTD body=vss W=0.5 L=0.15 nf=1 mult=1
ad=0.145 pd=1.58 as=0.145 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 790 1850 0 0 {name=RLCD W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 640 1930 0 0 {name=RLND W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 940 1930 0 0 {name=RLPD W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 770 1850 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1930 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1970 0 0 {name=l89 sig_type=std_logic lab=on_D}
C {sky130_fd_pr/nfet3_01v8.sym} 620 2010 0 0 {name=MDPD body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 2010 0 1 {name=MDND body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2010 0 1 {name=l90 sig_type=std_logic lab=bitb_D}
C {sky130_fd_pr/nfet3_01v8.sym} 770 2110 0 0 {name=MDTD body=vss W=8 L=0.5 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 2110 0 0 {name=l91 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 1850 0 1 {name=MCMD body=vdd W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1850 0 0 {name=MCOD body=vdd W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1960 0 0 {name=MCPD body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 1960 0 1 {name=MCND body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1960 0 1 {name=l92 sig_type=std_logic lab=on_D}
C {sky130_fd_pr/nfet3_01v8.sym} 1250 2060 0 0 {name=MCTD body=vss W=4 L=0.5 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 2060 0 0 {name=l93 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 2060 0 0 {name=MCWD body=vss W=0.42 L=4 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2060 0 0 {name=l94 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 1860 0 0 {name=MPS1DA body=vdd W=2.1 L=0.15 nf=1 mult=1
ad=0.609 pd=4.78 as=0.609 ps=4.78
nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1940 1860 0 0 {name=MPS1DB body=vdd W=2.1 L=0.15 nf=1 mult=1
ad=0.609 pd=4.78 as=0.609 ps=4.78
nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 2000 0 0 {name=MNS1DA body=vss W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 pd=3.94 as=0.4872 ps=3.94
nrd=0.17262 nrs=0.17262 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 2080 0 0 {name=MNS1DB body=vss W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 pd=3.94 as=0.4872 ps=3.94
nrd=0.17262 nrs=0.17262 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1860 0 0 {name=l95 sig_type=std_logic lab=go}
C {lab_pin.sym} 1720 2080 0 0 {name=l96 sig_type=std_logic lab=go}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 1860 0 0 {name=MPS2D body=vdd W=5 L=0.15 nf=1 mult=1
ad=1.45 pd=10.58 as=1.45 ps=10.58
nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 2080 0 0 {name=MNS2D body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2290 1970 0 0 {name=l97 sig_type=std_logic lab=en_D}
C {sky130_fd_pr/pfet3_01v8.sym} 2340 1860 0 0 {name=MPS3D body=vdd W=15 L=0.15 nf=1 mult=1
ad=4.35 pd=30.58 as=4.35 ps=30.58
nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 2080 0 0 {name=MNS3D body=vss W=6 L=0.15 nf=1 mult=1
ad=1.74 pd=12.58 as=1.74 ps=12.58
nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {opin.sym} 2440 1970 0 0 {name=p12 lab=ens_d}
C {sky130_fd_pr/res_high_po.sym} 2580 1930 0 0 {name=RPD W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 1900 0 0 {name=l98 sig_type=std_logic lab=en_D}
C {lab_pin.sym} 2560 1930 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 2050 0 0 {name=CPD model=cap_mim_m3_1 W=5.85 L=5.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2760 1860 0 0 {name=MPPAD body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2760 2080 0 0 {name=MNPAD body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2960 1860 0 0 {name=MPPBD body=vdd W=1.05 L=0.15 nf=1 mult=1
ad=0.3045 pd=2.68 as=0.3045 ps=2.68
nrd=0.27619 nrs=0.27619 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 2080 0 0 {name=MNPBD body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3100 1970 0 0 {name=l100 sig_type=std_logic lab=pc_D}
C {sky130_fd_pr/pfet3_01v8.sym} 3220 1860 0 0 {name=MPPNDA body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3460 1860 0 0 {name=MPPNDB body=vdd W=1.25 L=0.15 nf=1 mult=1
ad=0.3625 pd=3.08 as=0.3625 ps=3.08
nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3220 2000 0 0 {name=MNPNDA body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3220 2080 0 0 {name=MNPNDB body=vss W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1930 0 0 {name=l101 sig_type=std_logic lab=en_D}
C {lab_pin.sym} 3440 1860 0 0 {name=l102 sig_type=std_logic lab=pc_D}
C {opin.sym} 3540 1920 0 0 {name=p16 lab=park_d}
T {wire loads, removed once drawn} 0 2300 0 0 0.3 0.3 {}
N 40 2370 40 2390 {lab=vtail}
N 40 2450 40 2470 {lab=vss}
N 240 2370 240 2390 {lab=ens_a}
N 240 2450 240 2470 {lab=vss}
N 440 2370 440 2390 {lab=ens_b}
N 440 2450 440 2470 {lab=vss}
N 640 2370 640 2390 {lab=ens_c}
N 640 2450 640 2470 {lab=vss}
N 840 2370 840 2390 {lab=ens_d}
N 840 2450 840 2470 {lab=vss}
N 1040 2370 1040 2390 {lab=park_a}
N 1040 2450 1040 2470 {lab=vss}
N 1240 2370 1240 2390 {lab=park_b}
N 1240 2450 1240 2470 {lab=vss}
N 1440 2370 1440 2390 {lab=park_c}
N 1440 2450 1440 2470 {lab=vss}
N 1640 2370 1640 2390 {lab=park_d}
N 1640 2450 1640 2470 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 2420 0 0 {name=Cw_vtail model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 2370 0 0 {name=l111 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 40 2470 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 2420 0 0 {name=Cw_ens_a model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l113 sig_type=std_logic lab=ens_a}
C {lab_pin.sym} 240 2470 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 2420 0 0 {name=Cw_ens_b model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l115 sig_type=std_logic lab=ens_b}
C {lab_pin.sym} 440 2470 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2420 0 0 {name=Cw_ens_c model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l117 sig_type=std_logic lab=ens_c}
C {lab_pin.sym} 640 2470 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2420 0 0 {name=Cw_ens_d model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l119 sig_type=std_logic lab=ens_d}
C {lab_pin.sym} 840 2470 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2420 0 0 {name=Cw_park_a model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l121 sig_type=std_logic lab=park_a}
C {lab_pin.sym} 1040 2470 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2420 0 0 {name=Cw_park_b model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 2370 0 0 {name=l123 sig_type=std_logic lab=park_b}
C {lab_pin.sym} 1240 2470 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2420 0 0 {name=Cw_park_c model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 2370 0 0 {name=l125 sig_type=std_logic lab=park_c}
C {lab_pin.sym} 1440 2470 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 2420 0 0 {name=Cw_park_d model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 2470 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 2370 0 0 {name=l127 sig_type=std_logic lab=park_d}
