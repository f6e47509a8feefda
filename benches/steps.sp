ebeseg steps: small-signal gain at 2.4 GHz in S8, S4, S2, S1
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
ac lin 1 2.4g 2.4g
let gain = db(v(load_p) - v(load_n))
set g8 = $&gain
alter vp3 dc=0
ac lin 1 2.4g 2.4g
let gain = db(v(load_p) - v(load_n))
set g4 = $&gain
alter vp2 dc=0
ac lin 1 2.4g 2.4g
let gain = db(v(load_p) - v(load_n))
set g2 = $&gain
alter vp1 dc=0
ac lin 1 2.4g 2.4g
let gain = db(v(load_p) - v(load_n))
set g1 = $&gain
echo "gain_s8_db = $g8"
echo "gain_s4_db = $g4"
echo "gain_s2_db = $g2"
echo "gain_s1_db = $g1"
let step = ($g8) - ($g4)
echo "step_db = $&step"
let step = ($g4) - ($g2)
echo "step_db = $&step"
let step = ($g2) - ($g1)
echo "step_db = $&step"
.endc
.end
