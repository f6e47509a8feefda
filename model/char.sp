ebeseg model characterisation: drive sweep in S8, then state changes alone, at successive samples and for one sample
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}

* drive in units of full code: 0.1 to 8 ns, then 0.5 to 1.58 in 3 ns steps, full code from 32 ns
bsp src_p 0 v = 0.5*vin_fs*pwl(time, 0, 0.1, 8n, 0.1, 8.1n, 0.5, 11n, 0.5, 11.1n, 0.708, 14n, 0.708,
+ 14.1n, 0.891, 17n, 0.891, 17.1n, 1.0, 20n, 1.0, 20.1n, 1.122, 23n, 1.122, 23.1n, 1.259, 26n, 1.259,
+ 26.1n, 1.413, 29n, 1.413, 29.1n, 1.585, 32n, 1.585, 32.1n, 1.0, 1u, 1.0)*sin(2*pi*f0*time)
bsn src_n 0 v = -v(src_p)

* states as the controller steps them, 6.25 ns a sample:
* 38 to 86 ns S8 S4 S2 S1 S2 S4 S8, 8 ns each
* 86 ns S8 S4 S2 S1 at successive samples, 106.5 ns back up at successive samples
* 127 ns an envelope null: S4 for two samples, S2 one, S1 one, S2 one, S4 two, then S8
* 178.75 ns S4 for one sample
* the controls are behavioural sources because a pwl source's breakpoints once left
* ngspice a step of 6e-22 s before one edge, and the run stopped on a too-small time step;
* like every pwl() they end at 1 us, because ngspice extends the last segment's slope
vpd pd_in 0 0
bp1 phi1_in 0 v = pwl(time, 0, vdd, 54n, vdd, 54.1n, 0, 62n, 0, 62.1n, vdd, 98.5n, vdd, 98.6n, 0, 106.5n, 0, 106.6n, vdd,
+ 145.75n, vdd, 145.85n, 0, 152n, 0, 152.1n, vdd, 1u, vdd)
bp2 phi2_in 0 v = pwl(time, 0, vdd, 46n, vdd, 46.1n, 0, 70n, 0, 70.1n, vdd, 92.25n, vdd, 92.35n, 0, 112.75n, 0, 112.85n, vdd,
+ 139.5n, vdd, 139.6n, 0, 158.25n, 0, 158.35n, vdd, 1u, vdd)
bp3 phi3_in 0 v = pwl(time, 0, vdd, 38n, vdd, 38.1n, 0, 78n, 0, 78.1n, vdd, 86n, vdd, 86.1n, 0, 119n, 0, 119.1n, vdd,
+ 127n, vdd, 127.1n, 0, 170.75n, 0, 170.85n, vdd, 178.75n, vdd, 178.85n, 0, 185n, 0, 185.1n, vdd, 1u, vdd)

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) v(src_p) v(src_n) v(phi1_in) v(phi2_in) v(phi3_in)
* largest step 12 ps: at tt im3 and the gain errors move by under 0.01 dB from 8 ps
.tran 2p 193n 0 12p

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
wrdata char.txt out vin phi1 phi2 phi3
.endc
.end
