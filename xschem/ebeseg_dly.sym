v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 320 {}
L 4 80 320 -80 320 {}
L 4 -80 320 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pd dir=in}
L 4 -100 40 -80 40 {}
T {pd} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rdy dir=in}
L 4 -100 60 -80 60 {}
T {rdy} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=phi1 dir=in}
L 4 -100 80 -80 80 {}
T {phi1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=phi2 dir=in}
L 4 -100 100 -80 100 {}
T {phi2} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=phi3 dir=in}
L 4 -100 120 -80 120 {}
T {phi3} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vtail dir=in}
L 4 -100 140 -80 140 {}
T {vtail} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ens_a dir=out}
L 4 -100 160 -80 160 {}
T {ens_a} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ens_b dir=out}
L 4 -100 180 -80 180 {}
T {ens_b} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ens_c dir=out}
L 4 -100 200 -80 200 {}
T {ens_c} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=ens_d dir=out}
L 4 -100 220 -80 220 {}
T {ens_d} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=park_a dir=out}
L 4 -100 240 -80 240 {}
T {park_a} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=park_b dir=out}
L 4 -100 260 -80 260 {}
T {park_b} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=park_c dir=out}
L 4 -100 280 -80 280 {}
T {park_c} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=park_d dir=out}
L 4 -100 300 -80 300 {}
T {park_d} -75 294 0 0 0.2 0.2 {}
T {@symname} -70 325 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
