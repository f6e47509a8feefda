ebeseg_drv sections: small-signal gain of each driver section at 2.4 GHz into its output units' gates
.param vrefv={vdd < 1.75 ? 0.93 : (vdd > 1.85 ? 0.82 : 0.87)}
.param vincmv={vdd < 1.75 ? 1.27 : (vdd > 1.85 ? 1.15 : 1.20)}

* supply and bias
vsup sup 0 {vdd}
rsup sup vdd 0.2
itail sup vtail_ref 187u
xdiode vtail_ref vtail_ref 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362
rtail vtail_ref vtail 1k
ctail vtail 0 5p
vincm_src incm_src 0 {vincmv}
rincm incm_src vincm 10k
cincm vincm 0 2p
vtarget target 0 {vrefv}

* injector gates share one source, trimmed below so the outputs sit at vref
vig ig_src 0 1.0
rig_a ig_src ig_a 10k
rig_b ig_src ig_b 10k
rig_c ig_src ig_c 10k
rig_d ig_src ig_d 10k
rpark ig_src vpark 10k

* every section on
vens ens_src 0 0
rens_a ens_src ens_a 1k
rens_b ens_src ens_b 1k
rens_c ens_src ens_c 1k
rens_d ens_src ens_d 1k

* 100 ohm differential source
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac 0.5 180
rsp src_p rfin_p 50
rsn src_n rfin_n 50

xdrv vdd 0 rfin_p rfin_n vincm vtail ens_a ens_b ens_c ens_d ig_a ig_b ig_c ig_d vpark
+ ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n gr_p gr_n ebeseg_drv

* output unit common-source devices, drains held at the cascode source level
vmid mid 0 0.45
.subckt unitgate g mid
xm mid g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=25 nf=8 ad=3.625 as=4.53125 pd=27.32 ps=34.15 nrd=0.0116 nrs=0.0116
.ends
xla_p ga_p mid unitgate
xla_n ga_n mid unitgate
xlb_p gb_p mid unitgate
xlb_n gb_n mid unitgate
xlc0_p gc_p mid unitgate
xlc0_n gc_n mid unitgate
xlc1_p gc_p mid unitgate
xlc1_n gc_n mid unitgate
xld0_p gd_p mid unitgate
xld0_n gd_n mid unitgate
xld1_p gd_p mid unitgate
xld1_n gd_n mid unitgate
xld2_p gd_p mid unitgate
xld2_n gd_n mid unitgate
xld3_p gd_p mid unitgate
xld3_n gd_n mid unitgate

.control
* injector gate by bisection, lower gate gives more current and a higher common mode
op
let supply = v(sup)
set low = 0
set high = "$&supply"
repeat 18
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vig dc = $middle
  op
  let cm = (v(ga_p) + v(ga_n) + v(gb_p) + v(gb_n) + v(gc_p) + v(gc_n) + v(gd_p) + v(gd_n)) / 8
  if cm > v(target)
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let cm_a = (v(ga_p) + v(ga_n)) / 2
let cm_d = (v(gd_p) + v(gd_n)) / 2
echo "vig = $middle"
echo "cm_a = $&cm_a"
echo "cm_d = $&cm_d"

ac lin 1 2.4e9 2.4e9
let vin = v(rfin_p) - v(rfin_n)
let gain_a = db((v(ga_p) - v(ga_n)) / vin)
let gain_b = db((v(gb_p) - v(gb_n)) / vin)
let gain_c = db((v(gc_p) - v(gc_n)) / vin)
let gain_d = db((v(gd_p) - v(gd_n)) / vin)
let gains = vector(4)
let gains[0] = gain_a
let gains[1] = gain_b
let gains[2] = gain_c
let gains[3] = gain_d
let spread = vecmax(gains) - vecmin(gains)
echo "gain_a_db = $&gain_a"
echo "gain_b_db = $&gain_b"
echo "gain_c_db = $&gain_c"
echo "gain_d_db = $&gain_d"
echo "gain_spread_db = $&spread"
.endc
.end
