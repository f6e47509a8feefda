ebeseg toggle: B, C, D on at successive samples after a wake, then each off and on under full-code CW
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

* power-down from its own operating point, released at 2 ns in S1
* B, C, D on at successive 6.25 ns samples from 202 ns, once the wake's 200 ns have passed
* single toggles every 40 ns from S8 at 258 ns, all off to S1 at 498 ns
* B, C, D again at successive samples from S1 at rest, from 538 ns
* Each state is held 40 ns, so that the final value is read well after the tail with
* which the tail bias recovers from a section toggle (about 14 ns at ss_cold); with
* 12 ns holds the reader took that tail for the final value.
vpd pd_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vp1 phi1_in 0 pwl(0 0 202n 0 202.1n {vdd} 418n {vdd} 418.1n 0 458n 0 458.1n {vdd}
+ 498n {vdd} 498.1n 0 538n 0 538.1n {vdd})
vp2 phi2_in 0 pwl(0 0 208.25n 0 208.35n {vdd} 338n {vdd} 338.1n 0 378n 0 378.1n {vdd}
+ 498n {vdd} 498.1n 0 544.25n 0 544.35n {vdd})
vp3 phi3_in 0 pwl(0 0 214.5n 0 214.6n {vdd} 258n {vdd} 258.1n 0 298n 0 298.1n {vdd}
+ 498n {vdd} 498.1n 0 550.5n 0 550.6n {vdd})

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3) v(xdut.xcore.vref)
+ v(xdut.xcore.ga_p) v(xdut.xcore.ga_n) v(xdut.xcore.gb_p) v(xdut.xcore.gb_n)
+ v(xdut.xcore.gc_p) v(xdut.xcore.gc_n) v(xdut.xcore.gd_p) v(xdut.xcore.gd_n)
+ v(xdut.xcore.vcas) v(xdut.vssp) v(xdut.rfout_p) v(xdut.rfout_n)
* largest step 10 ps, 42 a carrier period: with 12 ps the function bench at tt read the
* envelope 0.42% low against 4 ps, and its settling time the same to 0.01 ns
.tran 2p 590.5n 0 10p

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
* output-stage drains, whose common mode a toggle could move unseen in the envelope
let drain_cm = (v(xdut.rfout_p) + v(xdut.rfout_n))/2
set wr_singlescale
set wr_vecnames
* 15 digits, because ngspice steps by as little as 1e-17 s at a control edge and
* fewer digits write such points with one time
set numdgt=15
wrdata toggle.txt out phi1 phi2 phi3 vref ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n vcas vssp drain_cm
.endc
.end
