ebeseg toggle: B, C, D each off and on under full-code CW, then in successive samples
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

* single toggles every 12 ns from S8, then all off to S1 at 84 ns
* B, C, D on at successive 6.25 ns samples from 96 ns
* power-down at 120.5 ns, wake in S1 at 130 ns, B, C, D again from 250 ns
vpd pd_in 0 pwl(0 0 120.5n 0 120.6n {vdd} 130n {vdd} 130.1n 0)
vp1 phi1_in 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 72n 0 72.1n {vdd} 84n {vdd} 84.1n 0
+ 96n 0 96.1n {vdd} 120.5n {vdd} 120.6n 0 250n 0 250.1n {vdd})
vp2 phi2_in 0 pwl(0 {vdd} 36n {vdd} 36.1n 0 48n 0 48.1n {vdd} 84n {vdd} 84.1n 0
+ 102.25n 0 102.35n {vdd} 120.5n {vdd} 120.6n 0 256.25n 0 256.35n {vdd})
vp3 phi3_in 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 24n 0 24.1n {vdd} 84n {vdd} 84.1n 0
+ 108.5n 0 108.6n {vdd} 120.5n {vdd} 120.6n 0 262.5n 0 262.6n {vdd})

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3) v(xdut.xcore.vref)
+ v(xdut.xcore.ga_p) v(xdut.xcore.ga_n) v(xdut.xcore.gb_p) v(xdut.xcore.gb_n)
+ v(xdut.xcore.gc_p) v(xdut.xcore.gc_n) v(xdut.xcore.gd_p) v(xdut.xcore.gd_n)
.tran 2p 274.5n 0 4p

.control
run
let out = v(load_p) - v(load_n)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let phi3 = v(xdut.phi3)
let vref = v(xdut.xcore.vref)
let ga_p = v(xdut.xcore.ga_p)
let ga_n = v(xdut.xcore.ga_n)
let gb_p = v(xdut.xcore.gb_p)
let gb_n = v(xdut.xcore.gb_n)
let gc_p = v(xdut.xcore.gc_p)
let gc_n = v(xdut.xcore.gc_n)
let gd_p = v(xdut.xcore.gd_p)
let gd_n = v(xdut.xcore.gd_n)
set wr_singlescale
set wr_vecnames
wrdata toggle.txt out phi1 phi2 phi3 vref ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n
.endc
.end
