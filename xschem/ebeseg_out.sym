v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 240 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=rfout_p dir=out}
T {rfout_p} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=rfout_n dir=out}
T {rfout_n} 95 14 0 1 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ga_p dir=in}
T {ga_p} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ga_n dir=in}
T {ga_n} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=gb_p dir=in}
T {gb_p} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=gb_n dir=in}
T {gb_n} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=gc_p dir=in}
T {gc_p} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=gc_n dir=in}
T {gc_n} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=gd_p dir=in}
T {gd_p} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=gd_n dir=in}
T {gd_n} -95 134 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vcas dir=in}
T {vcas} -95 154 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=irep dir=inout}
T {irep} -95 174 0 0 0.2 0.2 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vref dir=out}
T {vref} 95 34 0 1 0.2 0.2 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=vssp dir=inout}
T {vssp} -95 194 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
