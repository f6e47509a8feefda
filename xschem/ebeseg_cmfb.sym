v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 420 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
L 7 -140 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
L 7 -140 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vref dir=in}
L 7 -140 40 -100 40 {}
T {vref} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=vbota dir=in}
L 7 -140 60 -100 60 {}
T {vbota} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=park_a dir=in}
L 7 -140 80 -100 80 {}
T {park_a} -95 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=park_b dir=in}
L 7 -140 100 -100 100 {}
T {park_b} -95 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=park_c dir=in}
L 7 -140 120 -100 120 {}
T {park_c} -95 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=park_d dir=in}
L 7 -140 140 -100 140 {}
T {park_d} -95 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=ga_p dir=in}
L 7 -140 160 -100 160 {}
T {ga_p} -95 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=ga_n dir=in}
L 7 -140 180 -100 180 {}
T {ga_n} -95 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=gb_p dir=in}
L 7 -140 200 -100 200 {}
T {gb_p} -95 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=gb_n dir=in}
L 7 -140 220 -100 220 {}
T {gb_n} -95 214 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=gc_p dir=in}
L 7 -140 240 -100 240 {}
T {gc_p} -95 234 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=gc_n dir=in}
L 7 -140 260 -100 260 {}
T {gc_n} -95 254 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=gd_p dir=in}
L 7 -140 280 -100 280 {}
T {gd_p} -95 274 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=gd_n dir=in}
L 7 -140 300 -100 300 {}
T {gd_n} -95 294 0 0 0.2 0.2 {}
B 5 -142.5 317.5 -137.5 322.5 {name=gr_p dir=in}
L 7 -140 320 -100 320 {}
T {gr_p} -95 314 0 0 0.2 0.2 {}
B 5 -142.5 337.5 -137.5 342.5 {name=gr_n dir=in}
L 7 -140 340 -100 340 {}
T {gr_n} -95 334 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=ig_a dir=out}
L 7 100 0 140 0 {}
T {ig_a} 95 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=ig_b dir=out}
L 7 100 20 140 20 {}
T {ig_b} 95 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ig_c dir=out}
L 7 100 40 140 40 {}
T {ig_c} 95 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=ig_d dir=out}
L 7 100 60 140 60 {}
T {ig_d} 95 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=vpark dir=out}
L 7 100 80 140 80 {}
T {vpark} 95 74 0 1 0.2 0.2 {}
B 5 -142.5 357.5 -137.5 362.5 {name=rdy dir=in}
L 7 -140 360 -100 360 {}
T {rdy} -95 354 0 0 0.2 0.2 {}
B 5 -142.5 377.5 -137.5 382.5 {name=rdyb dir=in}
L 7 -140 380 -100 380 {}
T {rdyb} -95 374 0 0 0.2 0.2 {}
B 5 -142.5 397.5 -137.5 402.5 {name=vpre dir=in}
L 7 -140 400 -100 400 {}
T {vpre} -95 394 0 0 0.2 0.2 {}
