ebeseg toggle: B, C, D on at successive samples after a wake, then each off and on under full-code CW
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

* power-down from its own operating point, released at 2 ns in S1
* B, C, D on at successive 6.25 ns samples from 202 ns, once the wake's 200 ns have passed
* single toggles every 12 ns from S8 at 230 ns, all off to S1 at 302 ns
* B, C, D again at successive samples from S1 at rest, from 314 ns
vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vp1 phi1_in 0 pwl(0 0 202n 0 202.1n {vdd} 278n {vdd} 278.1n 0 290n 0 290.1n {vdd}
+ 302n {vdd} 302.1n 0 314n 0 314.1n {vdd})
vp2 phi2_in 0 pwl(0 0 208.25n 0 208.35n {vdd} 254n {vdd} 254.1n 0 266n 0 266.1n {vdd}
+ 302n {vdd} 302.1n 0 320.25n 0 320.35n {vdd})
vp3 phi3_in 0 pwl(0 0 214.5n 0 214.6n {vdd} 230n {vdd} 230.1n 0 242n 0 242.1n {vdd}
+ 302n {vdd} 302.1n 0 326.5n 0 326.6n {vdd})

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3) v(xdut.xcore.vref)
+ v(xdut.xcore.ga_p) v(xdut.xcore.ga_n) v(xdut.xcore.gb_p) v(xdut.xcore.gb_n)
+ v(xdut.xcore.gc_p) v(xdut.xcore.gc_n) v(xdut.xcore.gd_p) v(xdut.xcore.gd_n)
+ v(xdut.xcore.vcas) v(xdut.vssp)
* largest step 10 ps, 42 a carrier period: with 12 ps the function bench at tt read the
* envelope 0.42% low against 4 ps, and its settling time the same to 0.01 ns
.tran 2p 338.5n 0 10p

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
