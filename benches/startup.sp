ebeseg startup: bias alone after a 10 ns and a 10 us supply ramp and a pd release, against a forced start

* four copies, each with its own supply: 10 ns ramp, 10 us ramp, pd release at 1 us, forced start
vs1 s1 0 pwl(0 0 10n {vdd})
vs2 s2 0 pwl(0 0 10u {vdd})
vs3 s3 0 {vdd}
vs4 s4 0 {vdd}
vlow lo 0 0
vpd3 pd3 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)

.subckt biasload vdd pd irep_out vtail
xb vdd 0 0 pd vtail vcas vincm vbota irep rdy vpre rdyb ebeseg_bias
* loads: replica unit on irep, 36 tail copies on vtail, 16 cascode gates, OTA tails, input bias
vmeas irep irep_out 0
xrep irep_out irep_out 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3.125 ad=0.906 as=0.906 pd=6.83 ps=6.83
xtail nt vtail 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=8 m=36 ad=2.32 as=2.32 pd=16.58 ps=16.58
rtail vdd nt 100
xcas 0 vcas 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=25 m=16 ad=3.625 as=4.53 pd=27.3 ps=34.2
xota no vbota 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
rota vdd no 10k
rin vincm 0 1g
.ends

x1 s1 lo i1 vt1 biasload
x2 s2 lo i2 vt2 biasload
x3 s3 pd3 i3 vt3 biasload
x4 s4 lo i4 vt4 biasload
.nodeset v(x4.xb.vpb)=1.0 v(x4.xb.vgn)=0.6

.tran 2n 12u 0 20n

.control
run
meas tran iforced find i(v.x4.vmeas) at=5n
meas tran ifast find i(v.x1.vmeas) at=12u
meas tran islow find i(v.x2.vmeas) at=12u
meas tran irel find i(v.x3.vmeas) at=12u
meas tran ihold find i(v.x4.vmeas) at=12u
let ua = iforced*1e6
echo "iforced_ua = $&ua"
let pct = 100*ifast/iforced
echo "iref_pct = $&pct"
let pct = 100*islow/iforced
echo "iref_pct = $&pct"
let pct = 100*irel/iforced
echo "iref_pct = $&pct"
let pct = 100*ihold/iforced
echo "forced_hold_pct = $&pct"
.endc
.end
