v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 1400 230 1400 20 {dash=6}
L 4 1400 20 -120 20 {dash=6}
L 4 -120 20 -120 80 {dash=6}
L 4 3000 230 3000 20 {dash=6}
L 4 3000 20 1480 20 {dash=6}
L 4 1480 20 1480 80 {dash=6}
L 4 4600 230 4600 20 {dash=6}
L 4 4600 20 3080 20 {dash=6}
L 4 3080 20 3080 80 {dash=6}
L 4 6200 230 6200 20 {dash=6}
L 4 6200 20 4680 20 {dash=6}
L 4 4680 20 4680 80 {dash=6}
L 4 2080 1090 2080 1400 {dash=6}
L 4 2080 1400 -120 1400 {dash=6}
L 4 -120 1400 -120 880 {dash=6}
T {section a} -40 -80 0 0 0.5 0.5 {}
T {loop closes through the driver} 480 -20 0 0 0.25 0.25 {}
T {10k sense per unit} 190 250 0 0 0.25 0.25 {}
T {mirror pole near 300 MHz} 560 40 0 0 0.25 0.25 {}
T {lvt pair, tail near 0.24 V} 300 390 0 0 0.25 0.25 {}
T {10 uA tail} 780 410 0 0 0.25 0.25 {}
T {tail switch} 670 565 0 0 0.25 0.25 {}
T {sets loop bandwidth} 900 60 0 0 0.25 0.25 {}
T {park gate} 1060 410 0 0 0.25 0.25 {}
T {park complement} 1060 620 0 0 0.25 0.25 {}
T {section b} 1560 -80 0 0 0.5 0.5 {}
T {section c} 3160 -80 0 0 0.5 0.5 {}
T {section d} 4760 -80 0 0 0.5 0.5 {}
T {replica loop} -40 720 0 0 0.5 0.5 {}
T {loop closes through the replica driver} 700 1410 0 0 0.25 0.25 {}
T {0.5 pF, the quarter-scale replica nodes are slow} 700 1440 0 0 0.25 0.25 {}
T {sense as for one unit} 190 1050 0 0 0.25 0.25 {}
T {off until ready, so the loop cannot wind up} 670 1365 0 0 0.25 0.25 {}
T {holds the replica integrator at the replica-diode preset until ready} 1140 1180 0 0 0.25 0.25 {}
T {2 um: about 2 kohm, sets vpark_ota in under 2 ns} 1140 1210 0 0 0.25 0.25 {}
T {10 uA into pmos bias} 1060 1200 0 0 0.25 0.25 {}
T {follower tail copies} 1540 795 0 0 0.25 0.25 {}
T {follower inside the replica loop} 1540 1250 0 0 0.25 0.25 {}
T {matched follower for parked gates, four replica copies: 4x gm into the reservoir} 2340 1250 0 0 0.25 0.25 {}
T {10 pF to vdd takes the switch kick} 2740 1120 0 0 0.25 0.25 {}
N -40 60 280 60 {lab=ga_n}
N 280 60 280 130 {lab=ga_n}
N -40 100 60 100 {lab=ga_p}
N 60 100 60 130 {lab=ga_p}
N 60 190 60 240 {lab=sense_a}
N 280 190 280 240 {lab=sense_a}
N 60 240 280 240 {lab=sense_a}
N 170 240 170 300 {lab=sense_a}
N 170 300 440 300 {lab=sense_a}
N 480 100 1020 100 {lab=vdd}
N 480 100 480 130 {lab=vdd}
N 800 100 800 130 {lab=vdd}
N 1020 100 1020 130 {lab=vdd}
N 520 160 760 160 {lab=ota_mirror_a}
N 640 160 640 230 {lab=ota_mirror_a}
N 480 230 640 230 {lab=ota_mirror_a}
N 480 190 480 270 {lab=ota_mirror_a}
N 800 190 800 270 {lab=ig_a}
N 480 330 480 360 {lab=ota_tail_a}
N 800 330 800 360 {lab=ota_tail_a}
N 480 360 800 360 {lab=ota_tail_a}
N 640 360 640 390 {lab=ota_tail_a}
N 640 450 640 480 {lab=ota_foot_a}
N 1020 190 1020 230 {lab=ig_a}
N 800 230 1320 230 {lab=ig_a}
N 1020 230 1020 300 {lab=ig_a}
N 1240 230 1240 300 {lab=ig_a}
N 1020 360 1020 390 {lab=vpark_buf}
N 1240 360 1240 390 {lab=vpark_buf}
N 1020 390 1240 390 {lab=vpark_buf}
N 1020 510 1020 550 {lab=parkb_a}
N 1020 530 1180 530 {lab=parkb_a}
N 1180 330 1180 530 {lab=parkb_a}
N 1180 330 1200 330 {lab=parkb_a}
N 960 330 980 330 {lab=park_a}
N 960 330 960 580 {lab=park_a}
N 960 480 980 480 {lab=park_a}
N 960 580 980 580 {lab=park_a}
N 900 530 960 530 {lab=park_a}
N 1560 60 1880 60 {lab=gb_n}
N 1880 60 1880 130 {lab=gb_n}
N 1560 100 1660 100 {lab=gb_p}
N 1660 100 1660 130 {lab=gb_p}
N 1660 190 1660 240 {lab=sense_b}
N 1880 190 1880 240 {lab=sense_b}
N 1660 240 1880 240 {lab=sense_b}
N 1770 240 1770 300 {lab=sense_b}
N 1770 300 2040 300 {lab=sense_b}
N 2080 100 2620 100 {lab=vdd}
N 2080 100 2080 130 {lab=vdd}
N 2400 100 2400 130 {lab=vdd}
N 2620 100 2620 130 {lab=vdd}
N 2120 160 2360 160 {lab=ota_mirror_b}
N 2240 160 2240 230 {lab=ota_mirror_b}
N 2080 230 2240 230 {lab=ota_mirror_b}
N 2080 190 2080 270 {lab=ota_mirror_b}
N 2400 190 2400 270 {lab=ig_b}
N 2080 330 2080 360 {lab=ota_tail_b}
N 2400 330 2400 360 {lab=ota_tail_b}
N 2080 360 2400 360 {lab=ota_tail_b}
N 2240 360 2240 390 {lab=ota_tail_b}
N 2240 450 2240 480 {lab=ota_foot_b}
N 2620 190 2620 230 {lab=ig_b}
N 2400 230 2920 230 {lab=ig_b}
N 2620 230 2620 300 {lab=ig_b}
N 2840 230 2840 300 {lab=ig_b}
N 2620 360 2620 390 {lab=vpark_buf}
N 2840 360 2840 390 {lab=vpark_buf}
N 2620 390 2840 390 {lab=vpark_buf}
N 2620 510 2620 550 {lab=parkb_b}
N 2620 530 2780 530 {lab=parkb_b}
N 2780 330 2780 530 {lab=parkb_b}
N 2780 330 2800 330 {lab=parkb_b}
N 2560 330 2580 330 {lab=park_b}
N 2560 330 2560 580 {lab=park_b}
N 2560 480 2580 480 {lab=park_b}
N 2560 580 2580 580 {lab=park_b}
N 2500 530 2560 530 {lab=park_b}
N 3160 60 3480 60 {lab=gc_n}
N 3480 60 3480 130 {lab=gc_n}
N 3160 100 3260 100 {lab=gc_p}
N 3260 100 3260 130 {lab=gc_p}
N 3260 190 3260 240 {lab=sense_c}
N 3480 190 3480 240 {lab=sense_c}
N 3260 240 3480 240 {lab=sense_c}
N 3370 240 3370 300 {lab=sense_c}
N 3370 300 3640 300 {lab=sense_c}
N 3680 100 4220 100 {lab=vdd}
N 3680 100 3680 130 {lab=vdd}
N 4000 100 4000 130 {lab=vdd}
N 4220 100 4220 130 {lab=vdd}
N 3720 160 3960 160 {lab=ota_mirror_c}
N 3840 160 3840 230 {lab=ota_mirror_c}
N 3680 230 3840 230 {lab=ota_mirror_c}
N 3680 190 3680 270 {lab=ota_mirror_c}
N 4000 190 4000 270 {lab=ig_c}
N 3680 330 3680 360 {lab=ota_tail_c}
N 4000 330 4000 360 {lab=ota_tail_c}
N 3680 360 4000 360 {lab=ota_tail_c}
N 3840 360 3840 390 {lab=ota_tail_c}
N 3840 450 3840 480 {lab=ota_foot_c}
N 4220 190 4220 230 {lab=ig_c}
N 4000 230 4520 230 {lab=ig_c}
N 4220 230 4220 300 {lab=ig_c}
N 4440 230 4440 300 {lab=ig_c}
N 4220 360 4220 390 {lab=vpark_buf}
N 4440 360 4440 390 {lab=vpark_buf}
N 4220 390 4440 390 {lab=vpark_buf}
N 4220 510 4220 550 {lab=parkb_c}
N 4220 530 4380 530 {lab=parkb_c}
N 4380 330 4380 530 {lab=parkb_c}
N 4380 330 4400 330 {lab=parkb_c}
N 4160 330 4180 330 {lab=park_c}
N 4160 330 4160 580 {lab=park_c}
N 4160 480 4180 480 {lab=park_c}
N 4160 580 4180 580 {lab=park_c}
N 4100 530 4160 530 {lab=park_c}
N 4760 60 5080 60 {lab=gd_n}
N 5080 60 5080 130 {lab=gd_n}
N 4760 100 4860 100 {lab=gd_p}
N 4860 100 4860 130 {lab=gd_p}
N 4860 190 4860 240 {lab=sense_d}
N 5080 190 5080 240 {lab=sense_d}
N 4860 240 5080 240 {lab=sense_d}
N 4970 240 4970 300 {lab=sense_d}
N 4970 300 5240 300 {lab=sense_d}
N 5280 100 5820 100 {lab=vdd}
N 5280 100 5280 130 {lab=vdd}
N 5600 100 5600 130 {lab=vdd}
N 5820 100 5820 130 {lab=vdd}
N 5320 160 5560 160 {lab=ota_mirror_d}
N 5440 160 5440 230 {lab=ota_mirror_d}
N 5280 230 5440 230 {lab=ota_mirror_d}
N 5280 190 5280 270 {lab=ota_mirror_d}
N 5600 190 5600 270 {lab=ig_d}
N 5280 330 5280 360 {lab=ota_tail_d}
N 5600 330 5600 360 {lab=ota_tail_d}
N 5280 360 5600 360 {lab=ota_tail_d}
N 5440 360 5440 390 {lab=ota_tail_d}
N 5440 450 5440 480 {lab=ota_foot_d}
N 5820 190 5820 230 {lab=ig_d}
N 5600 230 6120 230 {lab=ig_d}
N 5820 230 5820 300 {lab=ig_d}
N 6040 230 6040 300 {lab=ig_d}
N 5820 360 5820 390 {lab=vpark_buf}
N 6040 360 6040 390 {lab=vpark_buf}
N 5820 390 6040 390 {lab=vpark_buf}
N 5820 510 5820 550 {lab=parkb_d}
N 5820 530 5980 530 {lab=parkb_d}
N 5980 330 5980 530 {lab=parkb_d}
N 5980 330 6000 330 {lab=parkb_d}
N 5760 330 5780 330 {lab=park_d}
N 5760 330 5760 580 {lab=park_d}
N 5760 480 5780 480 {lab=park_d}
N 5760 580 5780 580 {lab=park_d}
N 5700 530 5760 530 {lab=park_d}
N -40 860 280 860 {lab=gr_n}
N 280 860 280 930 {lab=gr_n}
N -40 900 60 900 {lab=gr_p}
N 60 900 60 930 {lab=gr_p}
N 60 990 60 1040 {lab=sense_r}
N 280 990 280 1040 {lab=sense_r}
N 60 1040 280 1040 {lab=sense_r}
N 170 1040 170 1100 {lab=sense_r}
N 170 1100 440 1100 {lab=sense_r}
N 480 900 1000 900 {lab=vdd}
N 480 900 480 930 {lab=vdd}
N 800 900 800 930 {lab=vdd}
N 1000 900 1000 930 {lab=vdd}
N 520 960 760 960 {lab=ota_mirror_r}
N 640 960 640 1030 {lab=ota_mirror_r}
N 480 1030 640 1030 {lab=ota_mirror_r}
N 480 990 480 1070 {lab=ota_mirror_r}
N 800 990 800 1070 {lab=vpark_ota}
N 480 1130 480 1160 {lab=ota_tail_r}
N 800 1130 800 1160 {lab=ota_tail_r}
N 480 1160 800 1160 {lab=ota_tail_r}
N 640 1160 640 1190 {lab=ota_tail_r}
N 640 1250 640 1280 {lab=ota_foot_r}
N 1000 990 1000 1030 {lab=vpark_ota}
N 1100 1030 1100 1070 {lab=vpark_ota}
N 1100 1130 1100 1160 {lab=vpre}
N 800 1030 1480 1030 {lab=vpark_ota}
N 1220 840 2800 840 {lab=vdd}
N 1220 840 1220 870 {lab=vdd}
N 1520 840 1520 870 {lab=vdd}
N 2320 840 2320 870 {lab=vdd}
N 2800 840 2800 930 {lab=vdd}
N 1260 900 1480 900 {lab=buf_bias}
N 1360 900 1360 960 {lab=buf_bias}
N 1220 960 1360 960 {lab=buf_bias}
N 1220 930 1220 1100 {lab=buf_bias}
N 1520 930 1520 1000 {lab=buf_tail_r}
N 1520 970 1820 970 {lab=buf_tail_r}
N 1820 970 1820 1000 {lab=buf_tail_r}
N 1520 1060 1520 1130 {lab=buf_mirror_r}
N 1820 1060 1820 1130 {lab=vpark}
N 1560 1160 1780 1160 {lab=buf_mirror_r}
N 1670 1160 1670 1100 {lab=buf_mirror_r}
N 1520 1100 1670 1100 {lab=buf_mirror_r}
N 1520 1190 1520 1220 {lab=vss}
N 1820 1190 1820 1220 {lab=vss}
N 1520 1220 1820 1220 {lab=vss}
N 1820 1090 2000 1090 {lab=vpark}
N 1860 1030 1900 1030 {lab=vpark}
N 1900 1030 1900 1090 {lab=vpark}
N 2320 930 2320 1000 {lab=buf_tail_b}
N 2320 970 2620 970 {lab=buf_tail_b}
N 2620 970 2620 1000 {lab=buf_tail_b}
N 2320 1060 2320 1130 {lab=buf_mirror_b}
N 2620 1060 2620 1130 {lab=vpark_buf}
N 2360 1160 2580 1160 {lab=buf_mirror_b}
N 2470 1160 2470 1100 {lab=buf_mirror_b}
N 2320 1100 2470 1100 {lab=buf_mirror_b}
N 2320 1190 2320 1220 {lab=vss}
N 2620 1190 2620 1220 {lab=vss}
N 2320 1220 2620 1220 {lab=vss}
N 2620 1090 2900 1090 {lab=vpark_buf}
N 2660 1030 2700 1030 {lab=vpark_buf}
N 2700 1030 2700 1090 {lab=vpark_buf}
N 2800 990 2800 1090 {lab=vpark_buf}
N 640 540 640 560 {lab=vss}
N 1020 430 1020 450 {lab=vdd}
N 1020 610 1020 630 {lab=vss}
N 2240 540 2240 560 {lab=vss}
N 2620 430 2620 450 {lab=vdd}
N 2620 610 2620 630 {lab=vss}
N 3840 540 3840 560 {lab=vss}
N 4220 430 4220 450 {lab=vdd}
N 4220 610 4220 630 {lab=vss}
N 5440 540 5440 560 {lab=vss}
N 5820 430 5820 450 {lab=vdd}
N 5820 610 5820 630 {lab=vss}
N 640 1340 640 1360 {lab=vss}
N 1220 1160 1220 1180 {lab=vss}
T {0.25 uA bleed keeps a parked OTA's mirror near its level} 160 540 0 0 0.25 0.25 {}
T {bleed as in the sections, so every loop keeps the same offset} 100 1340 0 0 0.25 0.25 {}
N 360 420 360 440 {lab=ota_mirror_a}
N 360 500 360 520 {lab=vss}
N 1960 420 1960 440 {lab=ota_mirror_b}
N 1960 500 1960 520 {lab=vss}
N 3560 420 3560 440 {lab=ota_mirror_c}
N 3560 500 3560 520 {lab=vss}
N 5160 420 5160 440 {lab=ota_mirror_d}
N 5160 500 5160 520 {lab=vss}
N 360 1220 360 1240 {lab=ota_mirror_r}
N 360 1300 360 1320 {lab=vss}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 180 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 220 0 0 {name=p4 lab=vbota}
C {ipin.sym} -40 60 0 0 {name=p5 lab=ga_n}
C {ipin.sym} -40 100 0 0 {name=p6 lab=ga_p}
C {sky130_fd_pr/res_high_po.sym} 60 160 0 0 {name=RSAP W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 160 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 160 0 0 {name=RSAN W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 160 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 420 300 0 0 {name=l3 lab=sense_a}
C {lab_wire.sym} 640 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 500 160 0 1 {name=MOAD body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 160 0 0 {name=MOAO body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 600 230 0 0 {name=l5 lab=ota_mirror_a}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 460 300 0 0 {name=MOAS body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 820 300 0 1 {name=MOAR body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 300 0 1 {name=l6 lab=vref}
C {lab_wire.sym} 560 360 0 0 {name=l7 lab=ota_tail_a}
C {sky130_fd_pr/nfet3_01v8.sym} 620 420 0 0 {name=MOAT body=vss W=2 L=1 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l8 lab=vbota}
C {lab_wire.sym} 640 470 0 0 {name=l9 lab=ota_foot_a}
C {sky130_fd_pr/nfet3_01v8.sym} 620 510 0 0 {name=MOAE body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 510 0 0 {name=l10 lab=parkb_a}
C {lab_pin.sym} 640 560 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 160 2 1 {name=CCA model=cap_mim_m3_1 W=9.3 L=9.3 MF=1 spiceprefix=X}
C {opin.sym} 1320 230 0 0 {name=p7 lab=ig_a}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 330 0 0 {name=MPAN body=vss W=4 L=0.15 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 330 2 1 {name=MPAP body=vdd W=8 L=0.15 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1160 390 0 0 {name=l12 lab=vpark_buf}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 480 0 0 {name=MPINVA body=vdd W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 580 0 0 {name=MNINVA body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 530 0 1 {name=l15 lab=parkb_a}
C {ipin.sym} 900 530 0 0 {name=p8 lab=park_a}
C {ipin.sym} 1560 60 0 0 {name=p9 lab=gb_n}
C {ipin.sym} 1560 100 0 0 {name=p10 lab=gb_p}
C {sky130_fd_pr/res_high_po.sym} 1660 160 0 0 {name=RSBP W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 160 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 160 0 0 {name=RSBN W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 160 0 0 {name=l17 lab=vss}
C {lab_wire.sym} 2020 300 0 0 {name=l18 lab=sense_b}
C {lab_wire.sym} 2240 100 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 160 0 1 {name=MOBD body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 160 0 0 {name=MOBO body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2200 230 0 0 {name=l20 lab=ota_mirror_b}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2060 300 0 0 {name=MOBS body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2420 300 0 1 {name=MOBR body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2440 300 0 1 {name=l21 lab=vref}
C {lab_wire.sym} 2160 360 0 0 {name=l22 lab=ota_tail_b}
C {sky130_fd_pr/nfet3_01v8.sym} 2220 420 0 0 {name=MOBT body=vss W=2 L=1 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 420 0 0 {name=l23 lab=vbota}
C {lab_wire.sym} 2240 470 0 0 {name=l24 lab=ota_foot_b}
C {sky130_fd_pr/nfet3_01v8.sym} 2220 510 0 0 {name=MOBE body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 510 0 0 {name=l25 lab=parkb_b}
C {lab_pin.sym} 2240 560 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 160 2 1 {name=CCB model=cap_mim_m3_1 W=9.3 L=9.3 MF=1 spiceprefix=X}
C {opin.sym} 2920 230 0 0 {name=p11 lab=ig_b}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 330 0 0 {name=MPBN body=vss W=4 L=0.15 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2820 330 2 1 {name=MPBP body=vdd W=8 L=0.15 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2760 390 0 0 {name=l27 lab=vpark_buf}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 480 0 0 {name=MPINVB body=vdd W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 430 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 580 0 0 {name=MNINVB body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 630 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 530 0 1 {name=l30 lab=parkb_b}
C {ipin.sym} 2500 530 0 0 {name=p12 lab=park_b}
C {ipin.sym} 3160 60 0 0 {name=p13 lab=gc_n}
C {ipin.sym} 3160 100 0 0 {name=p14 lab=gc_p}
C {sky130_fd_pr/res_high_po.sym} 3260 160 0 0 {name=RSCP[1:0] W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 160 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 160 0 0 {name=RSCN[1:0] W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3460 160 0 0 {name=l32 lab=vss}
C {lab_wire.sym} 3620 300 0 0 {name=l33 lab=sense_c}
C {lab_wire.sym} 3840 100 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 3700 160 0 1 {name=MOCD body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3980 160 0 0 {name=MOCO body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3800 230 0 0 {name=l35 lab=ota_mirror_c}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3660 300 0 0 {name=MOCS body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4020 300 0 1 {name=MOCR body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4040 300 0 1 {name=l36 lab=vref}
C {lab_wire.sym} 3760 360 0 0 {name=l37 lab=ota_tail_c}
C {sky130_fd_pr/nfet3_01v8.sym} 3820 420 0 0 {name=MOCT body=vss W=2 L=1 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 420 0 0 {name=l38 lab=vbota}
C {lab_wire.sym} 3840 470 0 0 {name=l39 lab=ota_foot_c}
C {sky130_fd_pr/nfet3_01v8.sym} 3820 510 0 0 {name=MOCE body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 510 0 0 {name=l40 lab=parkb_c}
C {lab_pin.sym} 3840 560 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4220 160 2 1 {name=CCC model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {opin.sym} 4520 230 0 0 {name=p15 lab=ig_c}
C {sky130_fd_pr/nfet3_01v8.sym} 4200 330 0 0 {name=MPCN body=vss W=4 L=0.15 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4420 330 2 1 {name=MPCP body=vdd W=8 L=0.15 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 4360 390 0 0 {name=l42 lab=vpark_buf}
C {sky130_fd_pr/pfet3_01v8.sym} 4200 480 0 0 {name=MPINVC body=vdd W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4200 580 0 0 {name=MNINVC body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 630 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 530 0 1 {name=l45 lab=parkb_c}
C {ipin.sym} 4100 530 0 0 {name=p16 lab=park_c}
C {ipin.sym} 4760 60 0 0 {name=p17 lab=gd_n}
C {ipin.sym} 4760 100 0 0 {name=p18 lab=gd_p}
C {sky130_fd_pr/res_high_po.sym} 4860 160 0 0 {name=RSDP[3:0] W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4840 160 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5080 160 0 0 {name=RSDN[3:0] W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5060 160 0 0 {name=l47 lab=vss}
C {lab_wire.sym} 5220 300 0 0 {name=l48 lab=sense_d}
C {lab_wire.sym} 5440 100 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 5300 160 0 1 {name=MODD body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5580 160 0 0 {name=MODO body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 5400 230 0 0 {name=l50 lab=ota_mirror_d}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 5260 300 0 0 {name=MODS body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 5620 300 0 1 {name=MODR body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5640 300 0 1 {name=l51 lab=vref}
C {lab_wire.sym} 5360 360 0 0 {name=l52 lab=ota_tail_d}
C {sky130_fd_pr/nfet3_01v8.sym} 5420 420 0 0 {name=MODT body=vss W=2 L=1 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5400 420 0 0 {name=l53 lab=vbota}
C {lab_wire.sym} 5440 470 0 0 {name=l54 lab=ota_foot_d}
C {sky130_fd_pr/nfet3_01v8.sym} 5420 510 0 0 {name=MODE body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5400 510 0 0 {name=l55 lab=parkb_d}
C {lab_pin.sym} 5440 560 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5820 160 2 1 {name=CCD model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {opin.sym} 6120 230 0 0 {name=p19 lab=ig_d}
C {sky130_fd_pr/nfet3_01v8.sym} 5800 330 0 0 {name=MPDN body=vss W=4 L=0.15 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6020 330 2 1 {name=MPDP body=vdd W=8 L=0.15 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 5960 390 0 0 {name=l57 lab=vpark_buf}
C {sky130_fd_pr/pfet3_01v8.sym} 5800 480 0 0 {name=MPINVD body=vdd W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 430 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 5800 580 0 0 {name=MNINVD body=vss W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5980 530 0 1 {name=l60 lab=parkb_d}
C {ipin.sym} 5700 530 0 0 {name=p20 lab=park_d}
C {ipin.sym} -40 860 0 0 {name=p21 lab=gr_n}
C {ipin.sym} -40 900 0 0 {name=p22 lab=gr_p}
C {sky130_fd_pr/res_high_po.sym} 60 960 0 0 {name=RSRP W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 960 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 960 0 0 {name=RSRN W=0.35 L=9.0683
model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 960 0 0 {name=l62 lab=vss}
C {lab_wire.sym} 420 1100 0 0 {name=l63 lab=sense_r}
C {lab_wire.sym} 640 900 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 500 960 0 1 {name=MORD body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 960 0 0 {name=MORO body=vdd W=1.4 L=0.35 nf=1 mult=1
ad=0.406 pd=3.38 as=0.406 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 600 1030 0 0 {name=l65 lab=ota_mirror_r}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 460 1100 0 0 {name=MORS body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 820 1100 0 1 {name=MORR body=vss W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 1100 0 1 {name=l66 lab=vref}
C {lab_wire.sym} 560 1160 0 0 {name=l67 lab=ota_tail_r}
C {sky130_fd_pr/nfet3_01v8.sym} 620 1220 0 0 {name=MORT body=vss W=2 L=1 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l68 lab=vbota}
C {lab_wire.sym} 640 1270 0 0 {name=l69 lab=ota_foot_r}
C {sky130_fd_pr/nfet3_01v8.sym} 620 1310 0 0 {name=MORE body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1310 0 0 {name=l70 lab=rdy}
C {lab_pin.sym} 640 1360 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 960 2 1 {name=CCR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_wire.sym} 1240 1030 0 0 {name=l72 lab=vpark_ota}
C {lab_wire.sym} 1900 840 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 900 0 1 {name=MBD body=vdd W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1440 900 0 0 {name=l74 lab=buf_bias}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 1130 0 0 {name=MBB body=vss W=2 L=1 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1130 0 0 {name=l75 lab=vbota}
C {lab_pin.sym} 1220 1180 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 900 0 0 {name=MFRT[15:0] body=vdd W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1680 970 0 0 {name=l77 lab=buf_tail_r}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 1030 0 0 {name=MFRI body=vdd W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1840 1030 0 1 {name=MFRF body=vdd W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 1160 0 1 {name=MFRM body=vss W=32 L=1 nf=1 mult=1
ad=9.28 pd=64.58 as=9.28 ps=64.58
nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1160 0 0 {name=MFRO body=vss W=32 L=1 nf=1 mult=1
ad=9.28 pd=64.58 as=9.28 ps=64.58
nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1640 1100 0 0 {name=l78 lab=buf_mirror_r}
C {lab_wire.sym} 1670 1220 0 0 {name=l79 sig_type=std_logic lab=vss}
C {opin.sym} 2000 1090 0 0 {name=p23 lab=vpark}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 900 0 0 {name=MFBT[63:0] body=vdd W=2 L=0.5 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 900 0 0 {name=l80 lab=buf_bias}
C {lab_wire.sym} 2480 970 0 0 {name=l81 lab=buf_tail_b}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2300 1030 0 0 {name=MFBI body=vdd W=8 L=0.35 nf=1 mult=4
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 1030 0 0 {name=l82 lab=vpark_ota}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2640 1030 0 1 {name=MFBF body=vdd W=8 L=0.35 nf=1 mult=4
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 1160 0 1 {name=MFBM body=vss W=32 L=1 nf=1 mult=4
ad=9.28 pd=64.58 as=9.28 ps=64.58
nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 1160 0 0 {name=MFBO body=vss W=32 L=1 nf=1 mult=4
ad=9.28 pd=64.58 as=9.28 ps=64.58
nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2440 1100 0 0 {name=l83 lab=buf_mirror_b}
C {lab_wire.sym} 2470 1220 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 960 2 1 {name=CRES model=cap_mim_m3_1 W=72 L=72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 1090 0 1 {name=l85 lab=vpark_buf}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 1100 0 0 {name=MRH body=vss W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1100 0 0 {name=l86 lab=rdyb}
C {lab_pin.sym} 1100 1160 0 0 {name=l87 lab=vpre}
C {ipin.sym} -400 260 0 0 {name=p24 lab=rdy}
C {ipin.sym} -400 300 0 0 {name=p25 lab=rdyb}
C {ipin.sym} -400 340 0 0 {name=p26 lab=vpre}
C {sky130_fd_pr/nfet3_01v8.sym} 340 470 0 0 {name=MOAK body=vss W=0.42 L=8 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 420 0 0 {name=l88 lab=ota_mirror_a}
C {lab_pin.sym} 320 470 0 0 {name=l89 lab=vbota}
C {lab_pin.sym} 360 520 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1940 470 0 0 {name=MOBK body=vss W=0.42 L=8 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 420 0 0 {name=l91 lab=ota_mirror_b}
C {lab_pin.sym} 1920 470 0 0 {name=l92 lab=vbota}
C {lab_pin.sym} 1960 520 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3540 470 0 0 {name=MOCK body=vss W=0.42 L=8 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3560 420 0 0 {name=l94 lab=ota_mirror_c}
C {lab_pin.sym} 3520 470 0 0 {name=l95 lab=vbota}
C {lab_pin.sym} 3560 520 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 5140 470 0 0 {name=MODK body=vss W=0.42 L=8 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5160 420 0 0 {name=l97 lab=ota_mirror_d}
C {lab_pin.sym} 5120 470 0 0 {name=l98 lab=vbota}
C {lab_pin.sym} 5160 520 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 340 1270 0 0 {name=MORK body=vss W=0.42 L=8 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1220 0 0 {name=l100 lab=ota_mirror_r}
C {lab_pin.sym} 320 1270 0 0 {name=l101 lab=vbota}
C {lab_pin.sym} 360 1320 0 0 {name=l102 sig_type=std_logic lab=vss}
