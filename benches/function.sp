ebeseg function: full-code CW, S8 S4 S2 S1 held 20 ns each
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*sin(2*pi*f0*time)
bsn src_n 0 v = -0.5*vin_fs*sin(2*pi*f0*time)

* S8 from the start, then D, C, B off at 20, 40, 60 ns
vpd pd_in 0 0
vp3 phi3_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vp2 phi2_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vp1 phi1_in 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) i(v.xdut.xsup.vpa)
* largest step 8 ps, 52 a carrier period: the envelope reads 0.15% low against 4 ps
* in S8 and in S4 alike (function bench at tt)
.tran 2p 80n 0 8p

.control
run
let out = v(load_p) - v(load_n)
let isup = i(v.xdut.xsup.vpa)
set wr_singlescale
set wr_vecnames
wrdata function.txt out isup
.endc
.end
