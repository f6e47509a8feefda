v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 160 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
L 7 -140 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
L 7 -140 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vssp dir=inout}
L 7 -140 40 -100 40 {}
T {vssp} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=pd dir=in}
L 7 -140 60 -100 60 {}
T {pd} -95 54 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=vtail dir=out}
L 7 100 0 140 0 {}
T {vtail} 95 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=vcas dir=out}
L 7 100 20 140 20 {}
T {vcas} 95 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=vincm dir=out}
L 7 100 40 140 40 {}
T {vincm} 95 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=vbota dir=out}
L 7 100 60 140 60 {}
T {vbota} 95 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=irep dir=out}
L 7 100 80 140 80 {}
T {irep} 95 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=rdy dir=out}
L 7 100 100 140 100 {}
T {rdy} 95 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=vpre dir=out}
L 7 100 120 140 120 {}
T {vpre} 95 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=rdyb dir=out}
L 7 100 140 140 140 {}
T {rdyb} 95 134 0 1 0.2 0.2 {}
