ebeseg_decap testbench: supply ring after a 3 mA load step

* damped: the decap leaf, its vssp branch on the same ground
vbd brd 0 {vdd}
lbd brd bw 1n
rbd bw vdd 0.3
xdecap vdd 0 0 ebeseg_decap
iload vdd 0 pwl(0 0 10n 0 10.1n 3m)

* undamped: the same four main capacitors alone
vbu brdu 0 {vdd}
lbu brdu bwu 1n
rbu bwu vddu 0.3
xcu1 vddu 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xcu2 vddu 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xcu3 vddu 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xcu4 vddu 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
iloadu vddu 0 pwl(0 0 10n 0 10.1n 3m)

.control
tran 2p 40n 0 5p
meas tran dip_mv min v(vdd) from=10n to=40n
meas tran final find v(vdd) at=39.9n
meas tran ring2_mv pp v(vdd) from=12n to=40n
meas tran ring4_mv pp v(vdd) from=14n to=40n
meas tran dipu_mv min v(vddu) from=10n to=40n
meas tran finalu find v(vddu) at=39.9n
meas tran ring2u_mv pp v(vddu) from=12n to=40n
meas tran ring4u_mv pp v(vddu) from=14n to=40n
let droop_damped_mv = (final - dip_mv)*1e3
let droop_undamped_mv = (finalu - dipu_mv)*1e3
let pp_after2ns_damped_mv = ring2_mv*1e3
let pp_after4ns_damped_mv = ring4_mv*1e3
let pp_after2ns_undamped_mv = ring2u_mv*1e3
let pp_after4ns_undamped_mv = ring4u_mv*1e3
print droop_damped_mv pp_after2ns_damped_mv pp_after4ns_damped_mv
print droop_undamped_mv pp_after2ns_undamped_mv pp_after4ns_undamped_mv
.endc
.end
