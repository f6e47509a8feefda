v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 220 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
B 5 137.5 -2.5 142.5 2.5 {name=rfout_p dir=out}
L 7 100 0 140 0 {}
T {rfout_p} 95 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=rfout_n dir=out}
L 7 100 20 140 20 {}
T {rfout_n} 95 14 0 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ga_p dir=in}
L 7 -140 0 -100 0 {}
T {ga_p} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ga_n dir=in}
L 7 -140 20 -100 20 {}
T {ga_n} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=gb_p dir=in}
L 7 -140 40 -100 40 {}
T {gb_p} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=gb_n dir=in}
L 7 -140 60 -100 60 {}
T {gb_n} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=gc_p dir=in}
L 7 -140 80 -100 80 {}
T {gc_p} -95 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=gc_n dir=in}
L 7 -140 100 -100 100 {}
T {gc_n} -95 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=gd_p dir=in}
L 7 -140 120 -100 120 {}
T {gd_p} -95 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=gd_n dir=in}
L 7 -140 140 -100 140 {}
T {gd_n} -95 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=vcas dir=in}
L 7 -140 160 -100 160 {}
T {vcas} -95 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=irep dir=inout}
L 7 -140 180 -100 180 {}
T {irep} -95 174 0 0 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=vref dir=out}
L 7 100 40 140 40 {}
T {vref} 95 34 0 1 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=vssp dir=inout}
L 7 -140 200 -100 200 {}
T {vssp} -95 194 0 0 0.2 0.2 {}
