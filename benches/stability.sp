ebeseg stability: common mode after a kick from the operating point and at 6 dBm, trapezoidal
.include $ROOT/benches/lib/ebeseg_dut.spice

* the same run twice, without and with a 1 mA, 40 ps kick into vssp at 2 ns (no drive)
* and at 10 ns (drive near 6 dBm out from 3 ns); the difference is the kicked response
vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*1.45*pwl(time, 0, 0, 3n, 0, 3.5n, 1, 1u, 1)*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)
.param kick=0
ikick 0 xdut.vssp pulse(0 {kick} 2n 20p 20p 20p 1)
ikick2 0 xdut.vssp pulse(0 {kick} 10n 20p 20p 20p 1)

vpd pd_in 0 0
vp1 phi1_in 0 {vdd}
vp2 phi2_in 0 {vdd}
vp3 phi3_in 0 {vdd}

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.options method=trap
.save v(xdut.vssp) v(xdut.xcore.vcas) v(xdut.rfout_p) v(xdut.rfout_n)
.tran 2p 14n 0 2p

.control
run
linearize v(xdut.vssp) v(xdut.xcore.vcas) v(xdut.rfout_p) v(xdut.rfout_n)
let vssp0 = v(xdut.vssp)
let vcas0 = v(xdut.xcore.vcas)
let cm0 = (v(xdut.rfout_p) + v(xdut.rfout_n))/2
set plain = $curplot
alterparam kick=1m
reset
run
linearize v(xdut.vssp) v(xdut.xcore.vcas) v(xdut.rfout_p) v(xdut.rfout_n)
let vssp = v(xdut.vssp) - {$plain}.vssp0
let vcas = v(xdut.xcore.vcas) - {$plain}.vcas0
let drain_cm = (v(xdut.rfout_p) + v(xdut.rfout_n))/2 - {$plain}.cm0
set wr_singlescale
set wr_vecnames
wrdata stability.txt vssp vcas drain_cm
.endc
.end
