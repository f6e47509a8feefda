ebeseg backoff: -12 dBm out, all on against the state the detector picks (S2, input x4)
.include $ROOT/benches/lib/ebeseg_dut.spice

* 0.178 of full code in S8 to 20 ns, then 4 x 0.178 in S2 to 40 ns
vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*pwl(time, 0, 0.178, 20n, 0.178, 20.1n, 0.712, 1u, 0.712)*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

vpd pd_in 0 0
vp1 phi1_in 0 {vdd}
vp2 phi2_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vp3 phi3_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) i(v.xdut.xsup.vpa)
* largest step 8 ps, 52 a carrier period: the envelope reads 0.15% low against 4 ps
* in S8 and in S4 alike (function bench at tt)
.tran 2p 40n 0 8p

.control
run
let out = v(load_p) - v(load_n)
let isup = i(v.xdut.xsup.vpa)
set wr_singlescale
set wr_vecnames
wrdata backoff.txt out isup
.endc
.end
