ebeseg model gains: small-signal gain at the carrier and 10 MHz either side, in S8, S4, S2, S1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac 0.5 180

vpd pd_in 0 0
vp1 phi1_in 0 {vdd}
vp2 phi2_in 0 {vdd}
vp3 phi3_in 0 {vdd}

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 3 2.39g 2.41g
let gain_re = real(v(load_p) - v(load_n))
let gain_im = imag(v(load_p) - v(load_n))
wrdata gain_s8.txt gain_re gain_im
alter vp3 dc=0
ac lin 3 2.39g 2.41g
let gain_re = real(v(load_p) - v(load_n))
let gain_im = imag(v(load_p) - v(load_n))
wrdata gain_s4.txt gain_re gain_im
alter vp2 dc=0
ac lin 3 2.39g 2.41g
let gain_re = real(v(load_p) - v(load_n))
let gain_im = imag(v(load_p) - v(load_n))
wrdata gain_s2.txt gain_re gain_im
alter vp1 dc=0
ac lin 3 2.39g 2.41g
let gain_re = real(v(load_p) - v(load_n))
let gain_im = imag(v(load_p) - v(load_n))
wrdata gain_s1.txt gain_re gain_im
.endc
.end
