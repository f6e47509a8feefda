ebeseg_dly testbench: control to ens and park delays
.include "$ROOT/benches/lib/ebeseg_board.spice"

* supply and die ground on bondwires, as on the board
vsup sup 0 {vdd}
rsup sup sup_bond 0.5
xbv sup_bond vdd ebeseg_bond
xbs vss 0 ebeseg_bond
xg1 vssp 0 ebeseg_bond

* bias leaf supplies vtail and rdy
vpd pds 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 420n 0 420.1n {vdd} 440n {vdd} 440.1n 0)
rpd pds pd 200
xbias vdd vss vssp pd vtail vcas vincm vbota irep rdy vpre rdyb ebeseg_bias
xtails dtail vtail vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 m=29
vdtail dtail vss 0.4
xrcas rtop vcas rmid vssp sky130_fd_pr__nfet_01v8 W=3.125 L=0.15 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 nrd=0.093 nrs=0.093
xrmain rmid rtop vssp vssp sky130_fd_pr__nfet_01v8 W=3.125 L=0.15 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83 nrd=0.093 nrs=0.093
vrep irep rtop 0
ccas vcas vssp 0.3p

* section controls from standard-cell buffers
vphi phis 0 pwl(0 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 400n 0 400.1n {vdd})
rphi1 phis phi1 300
rphi2 phis phi2 300
rphi3 phis phi3 300
cphi1 phi1 0 2f
cphi2 phi2 0 2f
cphi3 phi3 0 2f

xdly vdd vss pd rdy phi1 phi2 phi3 vtail ens_a ens_b ens_c ens_d park_a park_b park_c park_d ebeseg_dly

* drain-switch and clamp gates
cea ens_a vss 40f
ceb ens_b vss 40f
cec ens_c vss 80f
ced ens_d vss 160f
cpa park_a vss 15f
cpb park_b vss 15f
cpc park_c vss 15f
cpd park_d vss 15f

.control
tran 5p 530n 0 10p
let vmid = v(sup)[0]/2
meas tran tphi_r when v(phi1)=$&vmid rise=1
meas tran tphi_f when v(phi1)=$&vmid fall=1
meas tran tb_f when v(ens_b)=$&vmid fall=1 td=250n
meas tran tc_f when v(ens_c)=$&vmid fall=1 td=250n
meas tran td_f when v(ens_d)=$&vmid fall=1 td=250n
meas tran tb_r when v(ens_b)=$&vmid rise=1 td=305n
meas tran tc_r when v(ens_c)=$&vmid rise=1 td=305n
meas tran td_r when v(ens_d)=$&vmid rise=1 td=305n
meas tran pb_f when v(park_b)=$&vmid fall=1 td=250n
meas tran pc_f when v(park_c)=$&vmid fall=1 td=250n
meas tran pd_f when v(park_d)=$&vmid fall=1 td=250n
meas tran pb_r when v(park_b)=$&vmid rise=1 td=305n
meas tran pc_r when v(park_c)=$&vmid rise=1 td=305n
meas tran pd_r when v(park_d)=$&vmid rise=1 td=305n
meas tran tpd_r when v(pd)=$&vmid rise=1 td=400n
meas tran tpd_f when v(pd)=$&vmid fall=1 td=430n
meas tran ta_r2 when v(ens_a)=$&vmid rise=1 td=415n
meas tran tb_r2 when v(ens_b)=$&vmid rise=1 td=415n
meas tran td_r2 when v(ens_d)=$&vmid rise=1 td=415n
meas tran trdy when v(rdy)=$&vmid rise=1 td=430n
meas tran ta_f2 when v(ens_a)=$&vmid fall=1 td=430n
meas tran tb_f2 when v(ens_b)=$&vmid fall=1 td=430n
meas tran td_f2 when v(ens_d)=$&vmid fall=1 td=430n
meas tran pa_f2 when v(park_a)=$&vmid fall=1 td=430n
meas tran idd_avg avg i(vsup) from=350n to=400n
let dly_b_on = (tb_f - tphi_r)*1e12
let dly_c_on = (tc_f - tphi_r)*1e12
let dly_d_on = (td_f - tphi_r)*1e12
let dly_b_off = (tb_r - tphi_f)*1e12
let dly_c_off = (tc_r - tphi_f)*1e12
let dly_d_off = (td_r - tphi_f)*1e12
let park_b_ps = (pb_f - tb_f)*1e12
let park_c_ps = (pc_f - tc_f)*1e12
let park_d_ps = (pd_f - td_f)*1e12
let park_b_off = (pb_r - tb_r)*1e12
let park_c_off = (pc_r - tc_r)*1e12
let park_d_off = (pd_r - td_r)*1e12
let pdoff_a = (ta_r2 - tpd_r)*1e12
let pdoff_b = (tb_r2 - tpd_r)*1e12
let pdoff_d = (td_r2 - tpd_r)*1e12
let wake_a = (ta_f2 - trdy)*1e12
let wake_b = (tb_f2 - trdy)*1e12
let wake_d = (td_f2 - trdy)*1e12
let park_a_ps = (pa_f2 - ta_f2)*1e12
let idd_ua = -idd_avg*1e6
print dly_b_on dly_c_on dly_d_on dly_b_off dly_c_off dly_d_off
print park_b_ps park_c_ps park_d_ps park_b_off park_c_off park_d_off
print pdoff_a pdoff_b pdoff_d wake_a wake_b wake_d park_a_ps idd_ua
.endc
.end
