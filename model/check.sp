ebeseg model check: full-code CW, S8 S4 S2 S1 held 12 ns each, compared with the envelope model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
bsp src_p 0 v = 0.5*vin_fs*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

* S8 from the start, then D, C, B off at 12, 24, 36 ns
vpd pd_in 0 0
bp3 phi3_in 0 v = pwl(time, 0, vdd, 12n, vdd, 12.1n, 0, 1u, 0)
bp2 phi2_in 0 v = pwl(time, 0, vdd, 24n, vdd, 24.1n, 0, 1u, 0)
bp1 phi1_in 0 v = pwl(time, 0, vdd, 36n, vdd, 36.1n, 0, 1u, 0)

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) v(src_p) v(src_n) v(phi1_in) v(phi2_in) v(phi3_in)
* largest step 12 ps: at tt im3 and the gain errors move by under 0.01 dB from 8 ps
.tran 2p 48n 0 12p

.control
run
let out = v(load_p) - v(load_n)
let vin = v(src_p) - v(src_n)
let phi1 = v(phi1_in)
let phi2 = v(phi2_in)
let phi3 = v(phi3_in)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata check.txt out vin phi1 phi2 phi3
.endc
.end
