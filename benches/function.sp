ebeseg function: full-code CW, S8 S4 S2 S1 picked by the segment controller, three cycles each
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}

* segment controller in Icarus, built by make cosim
* The wrapper's baseband steps down through the thresholds, so the controller picks S8, S4,
* S2 and S1 for three samples each and doubles its output at every step down, which holds
* the output at magnitude 1880 in every state. The upconverter maps 1880 to full code,
* because the hysteresis keeps a doubled sample below 1920, so the drive stays full-code
* CW as states_stepping needs. shift_errors counts output samples that are not the input
* shifted by 0, 1, 2 and 3 places.
.model ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/ebeseg_ctrl_cosim.vvp"] delay=300p)
.model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model code_bit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)

* 160 MHz, first rising edge at 2.5 ns, reset released before it
vclk clk 0 pulse(0 {vdd} 2.475n 50p 50p 3.075n 6.25n)
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
abin [rst_n clk] [rst_n_d clk_d] ctrl_in
actl [rst_n_d clk_d] [pd_d phi3_d phi2_d phi1_d
+ i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] ctrl_cosim
aphi [phi1_d phi2_d phi3_d] [phi1_in phi2_in phi3_in] ctrl_out

* The controller holds pd high through its reset, which would put a whole wake ahead of
* the states, so pd stays low from a source.
vpd pd_in 0 0

* bench DAC and upconverter
abi [i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] [ib11 ib10 ib9 ib8 ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0] code_bit
abq [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0] code_bit
bicode icode 0 v = v(ib0) + 2*v(ib1) + 4*v(ib2) + 8*v(ib3) + 16*v(ib4) + 32*v(ib5)
+ + 64*v(ib6) + 128*v(ib7) + 256*v(ib8) + 512*v(ib9) + 1024*v(ib10) - 2048*v(ib11)
bqcode qcode 0 v = v(qb0) + 2*v(qb1) + 4*v(qb2) + 8*v(qb3) + 16*v(qb4) + 32*v(qb5)
+ + 64*v(qb6) + 128*v(qb7) + 256*v(qb8) + 512*v(qb9) + 1024*v(qb10) - 2048*v(qb11)
.param code_cw=1880
bsp src_p 0 v = 0.5*vin_fs/code_cw*(v(icode)*cos(2*pi*f0*time) - v(qcode)*sin(2*pi*f0*time))
bsn src_n 0 v = -v(src_p)

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save v(load_p) v(load_n) i(v.xdut.xsup.vpa) v(icode) v(qcode)
* largest step 12 ps, 35 a carrier period: S8 reads 2.94 dBm at tt against 2.96 dBm at 8 ps in
* run G, and the envelope 0.42% low against 4 ps
* The first sample reaches phi after the six-cycle latency, at 40 ns, and S1 ends at 115 ns.
.tran 2p 115n 0 12p

.control
run
let out = v(load_p) - v(load_n)
let isup = i(v.xdut.xsup.vpa)
let icode = v(icode)
let qcode = v(qcode)
set wr_singlescale
set wr_vecnames
* 15 digits, because ngspice steps by as little as 1e-17 s at a control edge and
* fewer digits write such points with one time
set numdgt=15
wrdata function.txt out isup icode qcode
.endc
.end
