ebeseg toggle: B, C, D on at successive samples after a wake, then each off and on under full-code CW
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

* power-down from its own operating point, released at 2 ns in S1
* B, C, D on at successive 6.25 ns samples from 122 ns, 120 ns after the wake
* single toggles every 12 ns from S8 at 150 ns, all off to S1 at 222 ns
* B, C, D again at successive samples from S1 at rest, from 234 ns
vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vp1 phi1_in 0 pwl(0 0 122n 0 122.1n {vdd} 198n {vdd} 198.1n 0 210n 0 210.1n {vdd}
+ 222n {vdd} 222.1n 0 234n 0 234.1n {vdd})
vp2 phi2_in 0 pwl(0 0 128.25n 0 128.35n {vdd} 174n {vdd} 174.1n 0 186n 0 186.1n {vdd}
+ 222n {vdd} 222.1n 0 240.25n 0 240.35n {vdd})
vp3 phi3_in 0 pwl(0 0 134.5n 0 134.6n {vdd} 150n {vdd} 150.1n 0 162n 0 162.1n {vdd}
+ 222n {vdd} 222.1n 0 246.5n 0 246.6n {vdd})

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3) v(xdut.xcore.vref)
+ v(xdut.xcore.ga_p) v(xdut.xcore.ga_n) v(xdut.xcore.gb_p) v(xdut.xcore.gb_n)
+ v(xdut.xcore.gc_p) v(xdut.xcore.gc_n) v(xdut.xcore.gd_p) v(xdut.xcore.gd_n)
+ v(xdut.xcore.vcas) v(xdut.vssp)
.tran 2p 258.5n 0 4p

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
let vcas = v(xdut.xcore.vcas)
let vssp = v(xdut.vssp)
set wr_singlescale
set wr_vecnames
wrdata toggle.txt out phi1 phi2 phi3 vref ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n vcas vssp
.endc
.end
