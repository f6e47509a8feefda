ebeseg_cmfb own: every common-mode loop closed through a kit-device model of its driver, dc error and loop gain

vsup sup 0 {vdd}
rsup sup vdd 0.5

* bias as the bias block delivers it
ibota sup vbota 10u
xdbota vbota vbota 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
itail sup vtail 187u
xdtail vtail vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vref from the replica unit, 1/8 width at 1/8 of the unit current
irep sup vref 150u
xdrep vref vref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.125 nf=1 ad=0.906 as=0.906 pd=6.83 ps=6.83

* replica preset as the bias block makes it, one pmos vsg below the supply at 20 uA
ipre vpre 0 20u
xdpre vpre vpre sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* every section released, the loops ready
vrel rel 0 0

xcmfb vdd 0 vref vbota rel rel rel rel fa_p fa_n fb_p fb_n fc_p fc_n fd_p fd_n fr_p fr_n
+ ig_a ig_b ig_c ig_d vpark vdd 0 vpre ebeseg_cmfb

* loop breaks between the driver outputs and the sense inputs, closed at dc
.subckt break out sense inj
lb out sense 1e3
cb inj sense 1
.ends
vinja inj_a 0 dc 0 ac 0
vinjb inj_b 0 dc 0 ac 0
vinjc inj_c 0 dc 0 ac 0
vinjd inj_d 0 dc 0 ac 0
vinjr inj_r 0 dc 0 ac 0
xbap ga_p fa_p inj_a break
xban ga_n fa_n inj_a break
xbbp gb_p fb_p inj_b break
xbbn gb_n fb_n inj_b break
xbcp gc_p fc_p inj_c break
xbcn gc_n fc_n inj_c break
xbdp gd_p fd_p inj_d break
xbdn gd_n fd_n inj_d break
xbrp gr_p fr_p inj_r break
xbrn gr_n fr_n inj_r break

* one driver unit: drain switch, R_cm beside the injector, loads to the shared
* node, and the tail halves as sinks on the outputs
.subckt unit gp gn ig vtail vdd
xsw sw 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrcm cm sw 0 sky130_fd_pr__res_high_po W=2 L=10.4523
xinj cm ig sw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xrlp gp cm 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xrln gn cm 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xtp gp vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtn gn vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgp 0 gp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=25 nf=5 ad=4.35 as=5.8 pd=31.74 ps=42.32
xgn 0 gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=25 nf=5 ad=4.35 as=5.8 pd=31.74 ps=42.32
.ends

* replica driver at 1/4 scale, its injector on vpark
.subckt quarter gp gn ig vtail vdd
xsw sw 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrcm0 c1 sw 0 sky130_fd_pr__res_high_po W=2 L=10.4523
xrcm1 c2 c1 0 sky130_fd_pr__res_high_po W=2 L=10.4523
xrcm2 c3 c2 0 sky130_fd_pr__res_high_po W=2 L=10.4523
xrcm3 cm c3 0 sky130_fd_pr__res_high_po W=2 L=10.4523
xinj cm ig sw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrlp0 p1 cm 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xrlp1 p2 p1 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xrlp2 p3 p2 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xrlp3 gp p3 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xrln0 n1 cm 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xrln1 n2 n1 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xrln2 n3 n2 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xrln3 gn n3 0 sky130_fd_pr__res_high_po W=2 L=3.0714
xtp gp vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn gn vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

xua ga_p ga_n ig_a vtail vdd unit
xub gb_p gb_n ig_b vtail vdd unit
xuc0 gc_p gc_n ig_c vtail vdd unit
xuc1 gc_p gc_n ig_c vtail vdd unit
xud0 gd_p gd_n ig_d vtail vdd unit
xud1 gd_p gd_n ig_d vtail vdd unit
xud2 gd_p gd_n ig_d vtail vdd unit
xud3 gd_p gd_n ig_d vtail vdd unit
xur gr_p gr_n vpark vtail vdd quarter

.control
op
let vr = v(vref)
echo "vref = $&vr"
foreach s a b c d r
  let err = 1000 * abs((v(g{$s}_p) + v(g{$s}_n)) / 2 - vr)
  echo "cm_error_mv_{$s} = $&err"
end
foreach s a b c d
  let gate = v(ig_{$s})
  echo "ig_{$s} = $&gate"
end
let gate = v(vpark)
echo "vpark = $&gate"

* loop gain of each loop in turn, common mode injected on both sense inputs
foreach s a b c d r
  alter @vinj{$s}[acmag] = 1
  ac dec 40 1e5 1e10
  let loop = -(v(g{$s}_p) + v(g{$s}_n)) / (v(f{$s}_p) + v(f{$s}_n))
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)
  meas ac ugf when loopdb=0 fall=1
  meas ac ph find loopph when loopdb=0 fall=1
  let pm = 180 + ph
  let fmhz = ugf / 1e6
  let dc = loopdb[0]
  echo "phase_margin_deg = $&pm"
  echo "phase_margin_deg_{$s} = $&pm"
  echo "ugf_mhz_{$s} = $&fmhz"
  echo "loop_dc_db_{$s} = $&dc"
  alter @vinj{$s}[acmag] = 0
  destroy
end
.endc
.end
