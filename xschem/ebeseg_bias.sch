v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier core} 60 -120 0 0 0.4 0.4 {}
T {6 uA ptat unit} 20 140 0 0 0.3 0.3 {}
T {four times mn1} 540 240 0 0 0.3 0.3 {}
T {sets ptat current} 540 440 0 0 0.3 0.3 {}
T {ctat share, vgs over r} 700 -120 0 0 0.4 0.4 {}
T {3 uA into stack} 860 120 0 0 0.3 0.3 {}
T {follower, mna density} 1260 330 0 0 0.3 0.3 {}
T {vgs of mnb over rc} 1260 440 0 0 0.3 0.3 {}
T {low vt for follower headroom} 1000 -60 0 0 0.3 0.3 {}
T {start-up} 1400 -120 0 0 0.4 0.4 {}
T {weak pull-up} 1540 130 0 0 0.3 0.3 {}
T {copy of vbota diode} 1300 240 0 0 0.3 0.3 {}
T {kick} 2000 360 0 0 0.3 0.3 {}
T {power-down} 2180 -120 0 0 0.4 0.4 {}
T {replica node low, so vref falls to its level at wake} 3560 590 0 0 0.3 0.3 {}
T {vtail, half ptat half ctat} 100 980 0 0 0.4 0.4 {}
T {9.35 units each} 240 1240 0 0 0.3 0.3 {}
T {driver tail copy} 240 1550 0 0 0.3 0.3 {}
T {20 pF holds vtail while tails switch} 560 1580 0 0 0.3 0.3 {}
T {irep} 1000 980 0 0 0.4 0.4 {}
T {7.5 units each} 1140 1240 0 0 0.3 0.3 {}
T {vcas, cascode gates at vdd} 1700 980 0 0 0.4 0.4 {}
T {off in power-down} 1840 1230 0 0 0.3 0.3 {}
T {2 pF} 2200 1560 0 0 0.3 0.3 {}
T {vincm, driver replica} 2400 980 0 0 0.4 0.4 {}
T {100 uA charges the input bias in 30 ns} 2400 1030 0 0 0.3 0.3 {}
T {input device density} 2660 1420 0 0 0.3 0.3 {}
T {tail headroom, falls
with the resistor corner} 2660 1600 0 0 0.3 0.3 {}
T {vbota} 2900 980 0 0 0.4 0.4 {}
T {10 uA} 3040 1240 0 0 0.3 0.3 {}
T {ota tail unit} 3040 1560 0 0 0.3 0.3 {}
T {ready detector} 3400 980 0 0 0.4 0.4 {}
T {3 uA} 3540 1240 0 0 0.3 0.3 {}
T {6.5 uA} 3760 1240 0 0 0.3 0.3 {}
T {half current near vt} 3540 1520 0 0 0.3 0.3 {}
T {weak pull-up} 3890 1040 0 0 0.3 0.3 {}
T {not ready in power-down} 4120 1040 0 0 0.3 0.3 {}
T {wire loads, removed once drawn} 100 2080 0 0 0.3 0.3 {}
N 40 0 2880 0 {lab=vdd}
N 40 800 3340 800 {lab=vss}
N 180 0 180 50 {lab=vdd}
N 180 80 100 80 {lab=vdd}
N 100 80 100 0 {lab=vdd}
N 420 0 420 50 {lab=vdd}
N 420 80 500 80 {lab=vdd}
N 500 80 500 0 {lab=vdd}
N 220 80 380 80 {lab=vpb}
N 420 140 300 140 {lab=vpb}
N 300 140 300 80 {lab=vpb}
N 180 110 180 270 {lab=vgn}
N 420 110 420 270 {lab=vpb}
N 220 300 380 300 {lab=vgn}
N 180 220 300 220 {lab=vgn}
N 300 220 300 300 {lab=vgn}
N 180 330 180 800 {lab=vss}
N 180 300 100 300 {lab=vss}
N 100 300 100 800 {lab=vss}
N 420 330 420 420 {lab=ns}
N 420 480 420 800 {lab=vss}
N 420 300 520 300 {lab=vss}
N 520 300 520 800 {lab=vss}
N 820 0 820 50 {lab=vdd}
N 820 80 900 80 {lab=vdd}
N 900 80 900 0 {lab=vdd}
N 820 110 820 270 {lab=nga}
N 820 330 820 470 {lab=ngb}
N 820 530 820 800 {lab=vss}
N 820 300 740 300 {lab=vss}
N 820 500 740 500 {lab=vss}
N 740 300 740 800 {lab=vss}
N 820 400 900 400 {lab=ngb}
N 900 400 900 500 {lab=ngb}
N 900 500 860 500 {lab=ngb}
N 860 300 1080 300 {lab=nga}
N 820 200 960 200 {lab=nga}
N 960 200 960 300 {lab=nga}
N 1120 0 1120 50 {lab=vdd}
N 1120 80 1200 80 {lab=vdd}
N 1200 80 1200 0 {lab=vdd}
N 1120 140 1040 140 {lab=vpc}
N 1040 140 1040 80 {lab=vpc}
N 1040 80 1080 80 {lab=vpc}
N 1120 110 1120 270 {lab=vpc}
N 1120 330 1120 420 {lab=nr}
N 1120 480 1120 800 {lab=vss}
N 1120 300 1240 300 {lab=vss}
N 1240 300 1240 800 {lab=vss}
N 1520 0 1520 50 {lab=vdd}
N 1520 80 1600 80 {lab=vdd}
N 1600 80 1600 0 {lab=vdd}
N 1520 110 1520 270 {lab=vst}
N 1520 330 1520 800 {lab=vss}
N 1520 300 1600 300 {lab=vss}
N 1600 300 1600 800 {lab=vss}
N 1520 200 1720 200 {lab=vst}
N 1720 200 1720 270 {lab=vst}
N 1720 330 1720 800 {lab=vss}
N 1720 300 1840 300 {lab=vss}
N 1840 300 1840 800 {lab=vss}
N 1720 200 1900 200 {lab=vst}
N 1900 200 1900 300 {lab=vst}
N 1900 300 1940 300 {lab=vst}
N 1980 270 1980 230 {lab=vpb}
N 1980 330 1980 800 {lab=vss}
N 1980 300 2060 300 {lab=vss}
N 2060 300 2060 800 {lab=vss}
N 2320 0 2320 50 {lab=vdd}
N 2320 80 2400 80 {lab=vdd}
N 2400 80 2400 0 {lab=vdd}
N 2320 110 2320 270 {lab=pdb}
N 2320 330 2320 800 {lab=vss}
N 2320 300 2420 300 {lab=vss}
N 2420 300 2420 800 {lab=vss}
N 2280 80 2240 80 {lab=pd}
N 2240 80 2240 300 {lab=pd}
N 2240 300 2280 300 {lab=pd}
N 2200 190 2240 190 {lab=pd}
N 2580 0 2580 50 {lab=vdd}
N 2580 80 2660 80 {lab=vdd}
N 2660 80 2660 0 {lab=vdd}
N 2580 110 2580 150 {lab=vpb}
N 2800 0 2800 50 {lab=vdd}
N 2800 80 2880 80 {lab=vdd}
N 2880 80 2880 0 {lab=vdd}
N 2800 110 2800 150 {lab=vpc}
N 2580 690 2580 650 {lab=vgn}
N 2580 750 2580 800 {lab=vss}
N 2580 720 2680 720 {lab=vss}
N 2680 720 2680 800 {lab=vss}
N 2800 690 2800 650 {lab=vtail}
N 2800 750 2800 800 {lab=vss}
N 2800 720 2900 720 {lab=vss}
N 2900 720 2900 800 {lab=vss}
N 3020 690 3020 650 {lab=vbota}
N 3020 750 3020 800 {lab=vss}
N 3020 720 3120 720 {lab=vss}
N 3120 720 3120 800 {lab=vss}
N 3240 690 3240 650 {lab=vincm}
N 3240 750 3240 800 {lab=vss}
N 3240 720 3340 720 {lab=vss}
N 3340 720 3340 800 {lab=vss}
N 3460 690 3460 650 {lab=vcas}
N 3460 750 3460 780 {lab=vssp}
N 3460 720 3560 720 {lab=vssp}
N 3560 720 3560 780 {lab=vssp}
N 3680 690 3680 650 {lab=irep}
N 3680 750 3680 780 {lab=vssp}
N 3680 720 3780 720 {lab=vssp}
N 3780 720 3780 780 {lab=vssp}
N 3460 780 3800 780 {lab=vssp}
N 100 1100 4600 1100 {lab=vdd}
N 100 1900 4840 1900 {lab=vss}
N 220 1100 220 1150 {lab=vdd}
N 220 1180 300 1180 {lab=vdd}
N 300 1180 300 1100 {lab=vdd}
N 440 1100 440 1150 {lab=vdd}
N 440 1180 520 1180 {lab=vdd}
N 520 1180 520 1100 {lab=vdd}
N 220 1210 220 1470 {lab=vtail}
N 440 1210 440 1300 {lab=vtail}
N 220 1300 760 1300 {lab=vtail}
N 220 1400 140 1400 {lab=vtail}
N 140 1400 140 1500 {lab=vtail}
N 140 1500 180 1500 {lab=vtail}
N 220 1530 220 1900 {lab=vss}
N 220 1500 300 1500 {lab=vss}
N 300 1500 300 1900 {lab=vss}
N 640 1300 640 1470 {lab=vtail}
N 640 1530 640 1900 {lab=vss}
N 1120 1100 1120 1150 {lab=vdd}
N 1120 1180 1200 1180 {lab=vdd}
N 1200 1180 1200 1100 {lab=vdd}
N 1340 1100 1340 1150 {lab=vdd}
N 1340 1180 1420 1180 {lab=vdd}
N 1420 1180 1420 1100 {lab=vdd}
N 1120 1210 1120 1300 {lab=irep}
N 1340 1210 1340 1300 {lab=irep}
N 1120 1300 1480 1300 {lab=irep}
N 1820 1100 1820 1150 {lab=vdd}
N 1820 1180 1900 1180 {lab=vdd}
N 1900 1180 1900 1100 {lab=vdd}
N 1820 1210 1820 1300 {lab=vcas}
N 1820 1300 2260 1300 {lab=vcas}
N 2160 1300 2160 1470 {lab=vcas}
N 2160 1530 2160 1700 {lab=vssp}
N 2160 1700 2260 1700 {lab=vssp}
N 2520 1100 2520 1150 {lab=vdd}
N 2520 1180 2600 1180 {lab=vdd}
N 2600 1180 2600 1100 {lab=vdd}
N 2520 1210 2520 1370 {lab=vincm}
N 2520 1300 2440 1300 {lab=vincm}
N 2440 1300 2440 1400 {lab=vincm}
N 2440 1400 2480 1400 {lab=vincm}
N 2520 1430 2520 1530 {lab=nt}
N 2520 1590 2520 1900 {lab=vss}
N 2520 1400 2640 1400 {lab=vss}
N 2640 1400 2640 1900 {lab=vss}
N 2520 1300 2760 1300 {lab=vincm}
N 3020 1100 3020 1150 {lab=vdd}
N 3020 1180 3100 1180 {lab=vdd}
N 3100 1180 3100 1100 {lab=vdd}
N 3020 1210 3020 1470 {lab=vbota}
N 3020 1300 2940 1300 {lab=vbota}
N 2940 1300 2940 1500 {lab=vbota}
N 2940 1500 2980 1500 {lab=vbota}
N 3020 1530 3020 1900 {lab=vss}
N 3020 1500 3100 1500 {lab=vss}
N 3100 1500 3100 1900 {lab=vss}
N 3020 1300 3180 1300 {lab=vbota}
N 3520 1100 3520 1150 {lab=vdd}
N 3520 1180 3600 1180 {lab=vdd}
N 3600 1180 3600 1100 {lab=vdd}
N 3740 1100 3740 1150 {lab=vdd}
N 3740 1180 3820 1180 {lab=vdd}
N 3820 1180 3820 1100 {lab=vdd}
N 3520 1210 3520 1430 {lab=det}
N 3740 1210 3740 1300 {lab=det}
N 3520 1300 3900 1300 {lab=det}
N 3520 1490 3520 1900 {lab=vss}
N 3900 1300 3900 1600 {lab=det}
N 3900 1600 3940 1600 {lab=det}
N 3980 1630 3980 1730 {lab=dett}
N 3980 1790 3980 1900 {lab=vss}
N 3980 1760 4060 1760 {lab=vss}
N 3980 1600 4060 1600 {lab=vss}
N 4060 1600 4060 1900 {lab=vss}
N 3980 1100 3980 1150 {lab=vdd}
N 3980 1180 4060 1180 {lab=vdd}
N 4060 1180 4060 1100 {lab=vdd}
N 3980 1210 3980 1570 {lab=detb}
N 4200 1100 4200 1150 {lab=vdd}
N 4200 1180 4280 1180 {lab=vdd}
N 4280 1180 4280 1100 {lab=vdd}
N 4200 1210 4200 1400 {lab=detb}
N 3980 1400 4440 1400 {lab=detb}
N 4440 1400 4440 1320 {lab=detb}
N 4440 1320 4480 1320 {lab=detb}
N 4520 1100 4520 1150 {lab=vdd}
N 4520 1180 4600 1180 {lab=vdd}
N 4600 1180 4600 1100 {lab=vdd}
N 4520 1210 4520 1290 {lab=ry}
N 4520 1320 4600 1320 {lab=vdd}
N 4600 1320 4600 1180 {lab=vdd}
N 4520 1350 4520 1570 {lab=rdy}
N 4520 1500 4740 1500 {lab=rdy}
N 4740 1500 4740 1570 {lab=rdy}
N 4740 1500 4880 1500 {lab=rdy}
N 4520 1630 4520 1900 {lab=vss}
N 4520 1600 4620 1600 {lab=vss}
N 4620 1600 4620 1900 {lab=vss}
N 4740 1630 4740 1900 {lab=vss}
N 4740 1600 4840 1600 {lab=vss}
N 4840 1600 4840 1900 {lab=vss}
N 140 2260 800 2260 {lab=vss}
N 200 2230 200 2260 {lab=vss}
N 400 2230 400 2260 {lab=vss}
N 600 2230 600 2260 {lab=vss}
N 800 2230 800 2260 {lab=vss}
N 1000 2230 1000 2260 {lab=vssp}
T {replica-loop preset: vdd less one injector-type PMOS Vsg} 5100 980 0 0 0.3 0.3 {}
T {within 0.1 V of the settled vpark over process, 1.7-1.9 V, -40-85 C} 5100 1020 0 0 0.3 0.3 {}
T {20 uA from the OTA bias, up 20 ns after release} 5000 1540 0 0 0.3 0.3 {}
T {rdyb for the hold switch} 5600 1060 0 0 0.3 0.3 {}
N 5320 1100 5320 1170 {lab=vdd}
N 5320 1200 5400 1200 {lab=vdd}
N 5320 1230 5320 1370 {lab=vpre}
N 5280 1200 5240 1200 {lab=vpre}
N 5240 1200 5240 1300 {lab=vpre}
N 5240 1300 5320 1300 {lab=vpre}
N 5320 1300 5500 1300 {lab=vpre}
N 5320 1430 5320 1500 {lab=vss}
N 5320 1400 5400 1400 {lab=vss}
N 5280 1400 5220 1400 {lab=vbota}
N 5720 1100 5720 1170 {lab=vdd}
N 5720 1200 5800 1200 {lab=vdd}
N 5720 1230 5720 1370 {lab=rdyb}
N 5720 1300 5900 1300 {lab=rdyb}
N 5720 1430 5720 1500 {lab=vss}
N 5720 1400 5800 1400 {lab=vss}
N 5680 1200 5640 1200 {lab=rdy}
N 5640 1200 5640 1400 {lab=rdy}
N 5640 1400 5680 1400 {lab=rdy}
N 5640 1300 5600 1300 {lab=rdy}
N 1200 2230 1200 2260 {lab=vss}
N 1400 2230 1400 2260 {lab=vss}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 800 0 1 {name=p2 lab=vss}
C {iopin.sym} 3800 780 0 0 {name=p3 lab=vssp}
C {ipin.sym} 2200 190 0 0 {name=p4 lab=pd}
C {opin.sym} 760 1300 0 0 {name=p5 lab=vtail}
C {opin.sym} 2260 1300 0 0 {name=p6 lab=vcas}
C {opin.sym} 2760 1300 0 0 {name=p7 lab=vincm}
C {opin.sym} 3180 1300 0 0 {name=p8 lab=vbota}
C {opin.sym} 1480 1300 0 0 {name=p9 lab=irep}
C {opin.sym} 4880 1500 0 0 {name=p10 lab=rdy}
C {lab_pin.sym} 100 1100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1900 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 1 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 1 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2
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
C {sky130_fd_pr/res_high_po.sym} 420 450 0 0 {name=RS
W=1.41
L=45
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 400 450 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 200 0 0 {name=l4 sig_type=std_logic lab=vpb}
C {lab_wire.sym} 180 170 0 0 {name=l5 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=MPG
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
C {lab_pin.sym} 780 80 0 0 {name=l6 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 1 {name=MNA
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
C {sky130_fd_pr/nfet_01v8.sym} 840 500 0 1 {name=MNB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 80 0 0 {name=MPC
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNF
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
C {sky130_fd_pr/res_high_po.sym} 1120 450 0 0 {name=RC
W=0.35
L=45.5
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1100 450 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1120 200 0 0 {name=l8 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=MSP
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
C {lab_pin.sym} 1480 80 0 0 {name=l9 sig_type=std_logic lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MSS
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
C {lab_pin.sym} 1480 300 0 0 {name=l10 sig_type=std_logic lab=vbota}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MSD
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
C {lab_pin.sym} 1680 300 0 0 {name=l11 sig_type=std_logic lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 1960 300 0 0 {name=MSI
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
C {lab_pin.sym} 1980 230 0 1 {name=l12 sig_type=std_logic lab=vpb}
C {lab_wire.sym} 1640 200 0 0 {name=l13 sig_type=std_logic lab=vst}
C {sky130_fd_pr/pfet_01v8.sym} 2300 80 0 0 {name=MDI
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MDIN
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
C {lab_wire.sym} 2320 190 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 2560 80 0 0 {name=MDB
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
C {lab_pin.sym} 2540 80 0 0 {name=l15 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2580 150 0 1 {name=l16 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8.sym} 2780 80 0 0 {name=MDC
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
C {lab_pin.sym} 2760 80 0 0 {name=l17 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2800 150 0 1 {name=l18 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/nfet_01v8.sym} 2560 720 0 0 {name=MDG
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
C {lab_pin.sym} 2540 720 0 0 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2580 650 0 1 {name=l20 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/nfet_01v8.sym} 2780 720 0 0 {name=MDT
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
C {lab_pin.sym} 2760 720 0 0 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2800 650 0 1 {name=l22 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/nfet_01v8.sym} 3000 720 0 0 {name=MDO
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
C {lab_pin.sym} 2980 720 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3020 650 0 1 {name=l24 sig_type=std_logic lab=vbota}
C {sky130_fd_pr/nfet_01v8.sym} 3220 720 0 0 {name=MDM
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
C {lab_pin.sym} 3200 720 0 0 {name=l25 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3240 650 0 1 {name=l26 sig_type=std_logic lab=vincm}
C {sky130_fd_pr/nfet_01v8.sym} 3440 720 0 0 {name=MDK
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
C {lab_pin.sym} 3420 720 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3460 650 0 1 {name=l28 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 3660 720 0 0 {name=MDR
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
C {lab_pin.sym} 3640 720 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3680 650 0 1 {name=l30 sig_type=std_logic lab=irep}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=MTB
W=37.4
L=0.5
nf=8
mult=1
ad=5.423
pd=39.72
as=6.779
ps=49.65
nrd=0.00775 nrs=0.00775
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 1180 0 0 {name=l31 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1180 0 0 {name=MTC
W=37.4
L=0.5
nf=8
mult=1
ad=5.423
pd=39.72
as=6.779
ps=49.65
nrd=0.00775 nrs=0.00775
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 400 1180 0 0 {name=l32 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MTD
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1500 0 0 {name=CT[4:1] model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1180 0 0 {name=MRB
W=30
L=0.5
nf=6
mult=1
ad=4.35
pd=31.74
as=5.8
ps=42.32
nrd=0.00967 nrs=0.00967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 1180 0 0 {name=l33 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1180 0 0 {name=MRC
W=30
L=0.5
nf=6
mult=1
ad=4.35
pd=31.74
as=5.8
ps=42.32
nrd=0.00967 nrs=0.00967
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 1180 0 0 {name=l34 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1180 0 0 {name=MKS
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
C {lab_pin.sym} 1780 1180 0 0 {name=l35 sig_type=std_logic lab=pd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1500 0 0 {name=CK model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2260 1700 0 1 {name=l36 sig_type=std_logic lab=vssp}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1180 0 0 {name=MIP
W=67
L=0.5
nf=10
mult=1
ad=9.715
pd=69.9
as=11.658
ps=83.88
nrd=0.00433 nrs=0.00433
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2480 1180 0 0 {name=l37 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1400 0 0 {name=MII
W=2.5
L=0.15
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 2520 1560 0 0 {name=RIT
W=1
L=9.8983
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2500 1560 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1180 0 0 {name=MOP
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
C {lab_pin.sym} 2980 1180 0 0 {name=l39 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=MOD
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
C {sky130_fd_pr/pfet_01v8.sym} 3500 1180 0 0 {name=MYP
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
C {lab_pin.sym} 3480 1180 0 0 {name=l40 sig_type=std_logic lab=vpb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 1180 0 0 {name=MYC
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
C {lab_pin.sym} 3700 1180 0 0 {name=l41 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/res_high_po.sym} 3520 1460 0 0 {name=RY
W=0.35
L=146
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3500 1460 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3660 1300 0 0 {name=l43 sig_type=std_logic lab=det}
C {sky130_fd_pr/nfet_01v8.sym} 3960 1600 0 0 {name=MYN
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
C {sky130_fd_pr/nfet_01v8.sym} 3960 1760 0 0 {name=MYT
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3940 1760 0 0 {name=l80 sig_type=std_logic lab=vtail}
T {not ready until the tails are up} 3700 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 1180 0 0 {name=MYU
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
C {lab_pin.sym} 3940 1180 0 0 {name=l44 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 4180 1180 0 0 {name=MYV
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
C {lab_pin.sym} 4160 1180 0 0 {name=l45 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 4320 1400 0 0 {name=l46 sig_type=std_logic lab=detb}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1180 0 0 {name=MY1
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
C {lab_pin.sym} 4480 1180 0 0 {name=l47 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1320 0 0 {name=MY2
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
C {sky130_fd_pr/nfet_01v8.sym} 4500 1600 0 0 {name=MY3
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
C {lab_pin.sym} 4480 1600 0 0 {name=l48 sig_type=std_logic lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 4720 1600 0 0 {name=MY4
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
C {lab_pin.sym} 4700 1600 0 0 {name=l49 sig_type=std_logic lab=detb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2200 0 0 {name=Cw_vtail model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 0 {name=l50 sig_type=std_logic lab=vtail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2200 0 0 {name=Cw_irep model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2170 0 0 {name=l51 sig_type=std_logic lab=irep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2200 0 0 {name=Cw_vincm model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l52 sig_type=std_logic lab=vincm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2200 0 0 {name=Cw_vbota model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l53 sig_type=std_logic lab=vbota}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2200 0 0 {name=Cw_vcas model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2170 0 0 {name=l54 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1000 2260 0 0 {name=l55 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 140 2260 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 380 0 0 {name=l57 sig_type=std_logic lab=ns}
C {lab_wire.sym} 820 160 0 0 {name=l58 sig_type=std_logic lab=nga}
C {lab_wire.sym} 820 440 0 0 {name=l59 sig_type=std_logic lab=ngb}
C {lab_wire.sym} 1120 380 0 0 {name=l60 sig_type=std_logic lab=nr}
C {lab_wire.sym} 2520 1490 0 0 {name=l62 sig_type=std_logic lab=nt}
C {lab_wire.sym} 4520 1260 0 0 {name=l63 sig_type=std_logic lab=ry}
C {sky130_fd_pr/pfet_01v8.sym} 5300 1200 0 0 {name=MPRE
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.4833 nrs=0.4833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5300 1400 0 0 {name=MPRN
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
C {sky130_fd_pr/pfet_01v8.sym} 5700 1200 0 0 {name=MRDP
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
C {sky130_fd_pr/nfet_01v8.sym} 5700 1400 0 0 {name=MRDN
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
C {lab_pin.sym} 5320 1100 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5400 1200 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5320 1500 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5400 1400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 1400 0 0 {name=l85 sig_type=std_logic lab=vbota}
C {lab_pin.sym} 5720 1100 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5800 1200 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5720 1500 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5800 1400 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5600 1300 0 0 {name=l90 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1200 2170 0 0 {name=l91 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1200 2260 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2170 0 0 {name=l93 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 1400 2260 0 0 {name=l94 sig_type=std_logic lab=vss}
C {opin.sym} 5500 1300 0 0 {name=p11 lab=vpre}
C {opin.sym} 5900 1300 0 0 {name=p12 lab=rdyb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2200 0 0 {name=Cw_vpre model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2200 0 0 {name=Cw_rdyb model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
