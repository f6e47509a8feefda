ebeseg_decap testbench: supply ring after a 3 mA load step
.include "$ROOT/benches/lib/ebeseg_board.spice"

* damped: the decap leaf, vss and vssp on their own bondwires as on the board
vbd brd 0 {vdd}
lbd brd bw 1n
rbd bw vdd 0.3
xdecap vdd vss vssp ebeseg_decap
xbs vss 0 ebeseg_bond
xg1 vssp 0 ebeseg_bond
xg2 vssp 0 ebeseg_bond
xg3 vssp 0 ebeseg_bond
xg4 vssp 0 ebeseg_bond
iload vdd vss pwl(0 0 10n 0 10.1n 3m)

* undamped: the same four main capacitors alone
vbu brdu 0 {vdd}
lbu brdu bwu 1n
rbu bwu vddu 0.3
xcu1 vddu vssu sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xcu2 vddu vssu sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xcu3 vddu vssu sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xcu4 vddu vssu sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xbsu vssu 0 ebeseg_bond
iloadu vddu vssu pwl(0 0 10n 0 10.1n 3m)

.control
tran 2p 40n 0 5p
let vdie = v(vdd) - v(vss)
let vdieu = v(vddu) - v(vssu)
meas tran dip_mv min vdie from=10n to=40n
meas tran final find vdie at=39.9n
meas tran ring2_mv pp vdie from=12n to=40n
meas tran ring4_mv pp vdie from=14n to=40n
meas tran dipu_mv min vdieu from=10n to=40n
meas tran finalu find vdieu at=39.9n
meas tran ring2u_mv pp vdieu from=12n to=40n
meas tran ring4u_mv pp vdieu from=14n to=40n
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
