ebeseg sleep: supply current in power-down with every phi high, from a transient
.include $ROOT/benches/lib/ebeseg_dut.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
vsp src_p 0 0
vsn src_n 0 0

vpd pd_in 0 {vdd}
vp1 phi1_in 0 {vdd}
vp2 phi2_in 0 {vdd}
vp3 phi3_in 0 {vdd}

xdut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n ebeseg_dut

.save i(v.xdut.xsup.vpa)
.tran 10p 200n

.control
run
meas tran isup avg i(v.xdut.xsup.vpa) from=150n to=200n
let idd = isup*1e6
echo "idd_ua = $&idd"
.endc
.end
