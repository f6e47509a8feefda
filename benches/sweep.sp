ebeseg sweep: all sections on, input stepped from small signal through 6 dBm out, output-stage stress
.include $ROOT/benches/lib/ebeseg_dut.spice

* small signal to 20 ns, then full code and 1 to 8 dB above it, 6 ns a level
vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*pwl(time, 0, 0.1, 20n, 0.1, 20.1n, 1.0, 26n, 1.0, 26.1n, 1.259, 32n, 1.259, 32.1n, 1.413, 38n, 1.413, 38.1n, 1.585, 44n, 1.585, 44.1n, 1.778, 50n, 1.778, 50.1n, 1.995, 56n, 1.995, 56.1n, 2.239, 62n, 2.239, 62.1n, 2.512, 1u, 2.512)*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

vpd pd_in 0 0
vp1 phi1_in 0 {vdd}
vp2 phi2_in 0 {vdd}
vp3 phi3_in 0 {vdd}

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) v(src_p) v(src_n) i(v.xdut.xsup.vpa)
+ v(xdut.rfout_p) v(xdut.rfout_n) v(xdut.xcore.xout.mid_p2) v(xdut.xcore.xout.mid_n5)
+ v(xdut.xcore.ga_p) v(xdut.xcore.ga_n) v(xdut.xcore.vcas) v(xdut.vssp)
* largest step 8 ps, 52 a carrier period: the envelope reads 0.15% low against 4 ps
* in S8 and in S4 alike (function bench at tt)
.tran 2p 68n 0 8p

.control
run
let out = v(load_p) - v(load_n)
let vin = v(src_p) - v(src_n)
let isup = i(v.xdut.xsup.vpa)
* section A's unit on each side stands for its row: every unit of a side shares the drain and gate drive
let rfout_p = v(xdut.rfout_p)
let rfout_n = v(xdut.rfout_n)
let mid_p = v(xdut.xcore.xout.mid_p2)
let mid_n = v(xdut.xcore.xout.mid_n5)
let gate_p = v(xdut.xcore.ga_p)
let gate_n = v(xdut.xcore.ga_n)
let vcas = v(xdut.xcore.vcas)
let vssp = v(xdut.vssp)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt out vin isup rfout_p rfout_n mid_p mid_n gate_p gate_n vcas vssp
.endc
.end
