ebeseg wake: power-down released under full-code CW, all sections on
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

* pd released at 20 ns with phi already high
vpd pd_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vp1 phi1_in 0 {vdd}
vp2 phi2_in 0 {vdd}
vp3 phi3_in 0 {vdd}

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) v(xdut.pd)
* largest step 12 ps, 35 a carrier period: wake at tt reads 104.6 ns against
* 105 ns at 10 ps in run G
.tran 2p 260n 0 12p

.control
run
let out = v(load_p) - v(load_n)
let pd = v(xdut.pd)
set wr_singlescale
set wr_vecnames
* 15 digits, because ngspice steps by as little as 1e-17 s at a control edge and
* fewer digits write such points with one time
set numdgt=15
wrdata wake.txt out pd
.endc
.end
