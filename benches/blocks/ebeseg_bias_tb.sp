ebeseg_bias testbench: operating point, start-up, power-down

* next-stage loads: 36 driver tails, replica unit, cascode gates, driver bias resistors, ota tails
.subckt biasload vdd vss vssp vtail vcas vincm vbota irep rdy
vcopy dcopy vss 0.4
xcopy dcopy vtail vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
vrest drest vss 0.4
xrest drest vtail vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 m=35
vrep irep rtop 0
xrcas rtop vcas rmid vssp sky130_fd_pr__nfet_01v8 W=3.125 L=0.15 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 nrd=0.093 nrs=0.093
xrmain rmid rtop vssp vssp sky130_fd_pr__nfet_01v8 W=3.125 L=0.15 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 nrd=0.093 nrs=0.093
ccas vcas vssp 0.3p
rcm vincm gcm 10k
ccm gcm vss 0.5p
vota dota vss 0.5
xota dota vbota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=8
crdy rdy vss 10f
.ends

* forced start: nodes preset to the operating point
vsf sf 0 {vdd}
rsf sf vddf 0.5
rpf pdf 0 100
xf vddf 0 vsspf pdf vtailf vcasf vincmf vbotaf irepf rdyf vpref rdybf ebeseg_bias
rgf vsspf 0 0.1
xlf vddf 0 vsspf vtailf vcasf vincmf vbotaf irepf rdyf biasload
.nodeset v(xf.vpb)={vdd-1.15} v(xf.vgn)=0.75 v(xf.vst)=0 v(xf.vpc)={vdd-1.15}

* 10 ns supply ramp
vsa sa 0 pwl(0 0 10n {vdd})
rsa sa vdda 0.5
rpa pda 0 100
xa vdda 0 vsspa pda vtaila vcasa vincma vbotaa irepa rdya vprea rdyba ebeseg_bias
rga vsspa 0 0.1
xla vdda 0 vsspa vtaila vcasa vincma vbotaa irepa rdya biasload

* 10 us supply ramp
vsb sb 0 pwl(0 0 10u {vdd})
rsb sb vddb 0.5
rpb pdb 0 100
xb vddb 0 vsspb pdb vtailb vcasb vincmb vbotab irepb rdyb vpreb rdybb ebeseg_bias
rgb vsspb 0 0.1
xlb vddb 0 vsspb vtailb vcasb vincmb vbotab irepb rdyb biasload

* power-down release at 200 ns
vsc sc 0 {vdd}
rsc sc vddc 0.5
vpc pcs 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpc pcs pdc 100
xc vddc 0 vsspc pdc vtailc vcasc vincmc vbotac irepc rdyc vprec rdybc ebeseg_bias
rgc vsspc 0 0.1
xlc vddc 0 vsspc vtailc vcasc vincmc vbotac irepc rdyc biasload

.save all @m.xf.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xa.xmp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xb.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xc.xmp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xf.xmpc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xf.xmtd.msky130_fd_pr__nfet_01v8[id]

.control
op
let iref_op = @m.xf.xmp2.msky130_fd_pr__pfet_01v8[id]
let ictat_op = @m.xf.xmpc.msky130_fd_pr__pfet_01v8_lvt[id]
let itail_op = -i(v.xlf.vcopy)
let idiode_op = @m.xf.xmtd.msky130_fd_pr__nfet_01v8[id]
let irep_op = i(v.xlf.vrep)
let ibias_op = -i(vsf) - irep_op
echo "iref_ua = $&iref_op"
print iref_op*1e6 ictat_op*1e6 idiode_op*1e6 itail_op*1e6 irep_op*1e6 ibias_op*1e6
print v(vtailf) v(vcasf) v(vincmf) v(vbotaf) v(irepf) v(rdyf)

dc temp -40 85 62.5
print @m.xf.xmtd.msky130_fd_pr__nfet_01v8[id] @m.xf.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xf.xmpc.msky130_fd_pr__pfet_01v8_lvt[id]
print i(v.xlf.vrep) v(vcasf) v(vincmf)

tran 0.5n 12u 0 5n
let vmid = v(sc)[0]/2
meas tran iref_f find @m.xf.xmp2.msky130_fd_pr__pfet_01v8[id] at=11.9u
meas tran iref_a find @m.xa.xmp2.msky130_fd_pr__pfet_01v8[id] at=11.9u
meas tran iref_b find @m.xb.xmp2.msky130_fd_pr__pfet_01v8[id] at=11.9u
meas tran iref_c find @m.xc.xmp2.msky130_fd_pr__pfet_01v8[id] at=11.9u
meas tran tail_a find i(v.xla.vcopy) at=11.9u
meas tran tail_f find i(v.xlf.vcopy) at=11.9u
meas tran t_rdy_a when v(rdya)=$&vmid rise=1
meas tran rdy_a_low min v(rdya) from=1u to=11.9u
meas tran t_pd_c when v(pdc)=$&vmid fall=1
meas tran t_rdy_c when v(rdyc)=$&vmid rise=1
meas tran idd_pd avg i(vsc) from=150n to=195n
meas tran tail_c_400 find i(v.xlc.vcopy) at=400n
meas tran tail_c_end find i(v.xlc.vcopy) at=11.9u
let pct_a = 100*iref_a/iref_f
let pct_b = 100*iref_b/iref_f
let pct_c = 100*iref_c/iref_f
let tail_pct_a = 100*tail_a/tail_f
let rdy_delay_c = t_rdy_c - t_pd_c
let idd_pd_ua = -idd_pd*1e6
let tail_c_400_pct = 100*tail_c_400/tail_c_end
print pct_a pct_b pct_c tail_pct_a t_rdy_a rdy_a_low rdy_delay_c idd_pd_ua tail_c_400_pct
.endc
.end
