ebeseg_drv and ebeseg_cmfb block bench
.include "$ROOT/benches/lib/ebeseg_board.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param vrefv={vdd < 1.75 ? 0.93 : (vdd > 1.85 ? 0.82 : 0.87)}
.param vincmv={vdd < 1.75 ? 1.27 : (vdd > 1.85 ? 1.15 : 1.20)}
.param amp=0.01 fc=2.4e9

* supplies
vsup sup 0 {vdd}
rsdrv sup vdd_dm 0.1
vmdrv vdd_dm vdd_drv 0
rscmfb sup vdd_cmfb 0.5
vmeas vdd_cmfb vdd_c 0

* bias as the bias block delivers it
itail sup vtail 162.5u
xdtail vtail vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
ctail vtail 0 5p
ibota sup vbota 10u
xdbota vbota vbota 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cbota vbota 0 1p
vrefsrc vref_src 0 {vrefv}
rref vref_src vref 20k
vincmsrc vincm_src 0 {vincmv}
* loops ready, replica preset off
vrdy rdy_src 0 {vdd}
rrdy rdy_src rdy 1k
vrdyb rdyb_src 0 0
rrdyb rdyb_src rdyb 1k
vpresrc vpre_src 0 0.7
rpre vpre_src vpre 10k
rincm vincm_src vincm 10k

* controls, low ens is on, park falls 1 ns after ens
* section d turns off at 1 ns and on again at 11 ns
vensa ens_a_src 0 0
vensb ens_b_src 0 0
vensc ens_c_src 0 0
vensd ens_d_src 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
vparka park_a_src 0 0
vparkb park_b_src 0 0
vparkc park_c_src 0 0
vparkd park_d_src 0 pwl(0 0 1n 0 1.1n {vdd} 12n {vdd} 12.1n 0)
rensa ens_a_src ens_a 1k
rensb ens_b_src ens_b 1k
rensc ens_c_src ens_c 1k
rensd ens_d_src ens_d 1k
rparka park_a_src park_a 1k
rparkb park_b_src park_b 1k
rparkc park_c_src park_c 1k
rparkd park_d_src park_d 1k

* differential rf source, 100 ohm
vsrcp src_p 0 dc 0 sin(0 {amp} {fc}) ac 0.5
vsrcn src_n 0 dc 0 sin(0 {-amp} {fc}) ac 0.5 180
xsrc src_p src_n rfin_p rfin_n ebeseg_rfsrc

xdrv vdd_drv 0 rfin_p rfin_n vincm vtail ens_a ens_b ens_c ens_d ig_a ig_b ig_c ig_d vpark
+ ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n gr_p gr_n ebeseg_drv
xcmfb vdd_c 0 vref vbota park_a park_b park_c park_d
+ fa_p fa_n fb_p fb_n fc_p fc_n fd_p fd_n fr_p fr_n ig_a ig_b ig_c ig_d vpark rdy rdyb vpre ebeseg_cmfb

* loop breaks between driver outputs and sense inputs, closed except in the loop-gain run
.subckt loopbreak out sense inj lbrk=1e-15 cinj=1e-21
lb out sense {lbrk}
cb inj sense {cinj}
.ends
vinja inj_a 0 dc 0 ac 0
vinjb inj_b 0 dc 0 ac 0
vinjc inj_c 0 dc 0 ac 0
vinjd inj_d 0 dc 0 ac 0
vinjr inj_r 0 dc 0 ac 0
xbap ga_p fa_p inj_a loopbreak
xban ga_n fa_n inj_a loopbreak
xbbp gb_p fb_p inj_b loopbreak
xbbn gb_n fb_n inj_b loopbreak
xbcp gc_p fc_p inj_c loopbreak
xbcn gc_n fc_n inj_c loopbreak
xbdp gd_p fd_p inj_d loopbreak
xbdn gd_n fd_n inj_d loopbreak
xbrp gr_p fr_p inj_r loopbreak
xbrn gr_n fr_n inj_r loopbreak

* output unit gates, 25 um x 0.15 each
.subckt outgate g
xm 0 g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=25 nf=5 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0116 nrs=0.0116
.ends
xla_p ga_p outgate
xla_n ga_n outgate
xlb_p gb_p outgate
xlb_n gb_n outgate
xlc0p gc_p outgate
xlc0n gc_n outgate
xlc1p gc_p outgate
xlc1n gc_n outgate
xld0p gd_p outgate
xld0n gd_n outgate
xld1p gd_p outgate
xld1n gd_n outgate
xld2p gd_p outgate
xld2n gd_n outgate
xld3p gd_p outgate
xld3n gd_n outgate

.control
set wr_singlescale
* operating point, all sections on
op
let vref_now = v(vref)
echo "vref = $&vref_now"
foreach s a b c d r
  let cm = (v(g{$s}_p) + v(g{$s}_n)) / 2
  let err = 1000 * (cm - vref_now)
  echo "cm_{$s} = $&cm"
  echo "cm_err_mv_{$s} = $&err"
end
foreach s a b c d
  let igv = v(ig_{$s})
  echo "ig_{$s} = $&igv"
end
let vp = v(vpark)
echo "vpark = $&vp"
let tail_a = -v(xdrv.tail_a)
let iinj_a = @m.xdrv.xminj_a.msky130_fd_pr__pfet_01v8[id]
let isw_a = @m.xdrv.xmsw_a.msky130_fd_pr__pfet_01v8[id]
let share_a = 100 * iinj_a / isw_a
let isw_b = @m.xdrv.xmsw_b.msky130_fd_pr__pfet_01v8[id]
let share_b = 100 * @m.xdrv.xminj_b.msky130_fd_pr__pfet_01v8[id] / isw_b
* units of sections c and d carry bracketed names, which ngspice cannot address with @,
* so their currents come from the load and cm resistor drops, scaled by the replica resistors
let rload = (v(gr_p) - v(xdrv.cm_r)) / (4 * @r.xdrv.xrload_r_p0.rbody[i])
let rcm = (v(xdrv.cm_r) - v(xdrv.sw_r)) / (4 * @r.xdrv.xrcm_r0.rbody[i])
let isw_c = 2 * (2 * v(xdrv.cm_c) - v(gc_p) - v(gc_n)) / rload
let share_c = 100 * (isw_c - 2 * (v(xdrv.sw_c) - v(xdrv.cm_c)) / rcm) / isw_c
let isw_d = 4 * (2 * v(xdrv.cm_d) - v(gd_p) - v(gd_n)) / rload
let share_d = 100 * (isw_d - 4 * (v(xdrv.sw_d) - v(xdrv.cm_d)) / rcm) / isw_d
let isw_r = @m.xdrv.xmsw_r.msky130_fd_pr__pfet_01v8[id]
let share_r = 100 * @m.xdrv.xminj_r.msky130_fd_pr__pfet_01v8[id] / isw_r
foreach s a b c d r
  let ma = -1000 * isw_{$s}
  let sh = -share_{$s}
  echo "isection_ma_{$s} = $&ma"
  echo "inj_share_pct_{$s} = $&sh"
end
let idrv = 1000 * i(vmdrv)
let icmfb = 1000 * i(vmeas)
echo "idriver_ma = $&idrv"
echo "icmfb_ma = $&icmfb"
let vtl = v(xdrv.tail_a)
echo "tail_node_a = $&vtl"
let vin = v(xdrv.in_p)
echo "vin_dc = $&vin"
let vota = v(xcmfb.ota_tail_a)
echo "ota_tail_a = $&vota"
let vpb = v(xcmfb.vpark_buf)
echo "vpark_buf = $&vpb"

* small-signal gain from the rf pins, all sections on
ac dec 40 1e8 2e10
foreach s a b c d
  let gain = db((v(g{$s}_p) - v(g{$s}_n)) / (v(rfin_p) - v(rfin_n)))
  meas ac gain_db_{$s} find gain at=2.4e9
  let g0 = gain[0] - 3
  meas ac f3db_{$s} when gain=g0 fall=1
  let gdb = gain_db_{$s}
  let fghz = f3db_{$s} / 1e9
  echo "gain_db_{$s} = $&gdb"
  echo "f3db_ghz_{$s} = $&fghz"
end

* loop gain at every sense input
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0
foreach b xbap xban xbbp xbbn xbcp xbcn xbdp xbdn xbrp xbrn
  alter @l.{$b}.lb[inductance] = 1e3
  alter @c.{$b}.cb[capacitance] = 1
end
foreach s a b c d r
  alter @vinj{$s}[acmag] = 1
end
ac dec 40 1e5 1e10
foreach s a b c d r
  let loop = -(v(g{$s}_p) + v(g{$s}_n)) / (v(f{$s}_p) + v(f{$s}_n))
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)
  meas ac ugf_{$s} when loopdb=0 fall=1
  meas ac ph_{$s} find loopph when loopdb=0 fall=1
  let pm = 180 + ph_{$s}
  let dc = loopdb[0]
  let fmhz = ugf_{$s} / 1e6
  echo "ugf_mhz_{$s} = $&fmhz"
  echo "pm_deg_{$s} = $&pm"
  echo "loop_dc_db_{$s} = $&dc"
end
foreach s a b c d r
  alter @vinj{$s}[acmag] = 0
end
foreach b xbap xban xbbp xbbn xbcp xbcn xbdp xbdn xbrp xbrn
  alter @l.{$b}.lb[inductance] = 1e-15
  alter @c.{$b}.cb[capacitance] = 1e-21
end
* driver compression at 2.4 GHz, all sections on
set refamp = 0.01
foreach a 0.01 0.05 0.1 0.15 0.2 0.25 0.3 0.4
  alter @vsrcp[sin] = [ 0 $a 2.4e9 ]
  alter @vsrcn[sin] = [ 0 -$a 2.4e9 ]
  tran 2p 2.5n 0 2p
  linearize v(ga_p) v(ga_n) v(rfin_p) v(rfin_n)
  let window = time ge 1.25n
  let ref_s = sin(2 * pi * 2.4e9 * time)
  let ref_c = cos(2 * pi * 2.4e9 * time)
  let vo = v(ga_p) - v(ga_n)
  let vi = v(rfin_p) - v(rfin_n)
  let count = mean(window)
  let out_amp = 2 * sqrt(mean(vo * ref_s * window) ^ 2 + mean(vo * ref_c * window) ^ 2) / count
  let in_amp = 2 * sqrt(mean(vi * ref_s * window) ^ 2 + mean(vi * ref_c * window) ^ 2) / count
  let g = db(out_amp / in_amp)
  if $a = $refamp
    set gref = "$&g"
  end
  let comp = $gref - g
  let in_mv = 1000 * in_amp
  let out_mv = 1000 * out_amp
  echo "sweep_in_mv_$a = $&in_mv"
  echo "sweep_out_mv_$a = $&out_mv"
  echo "sweep_comp_db_$a = $&comp"
end

* section d off at 1 ns and on at 11 ns under a 2.4 GHz input
alter @vsrcp[sin] = [ 0 0.1 2.4e9 ]
alter @vsrcn[sin] = [ 0 -0.1 2.4e9 ]
tran 2p 24n 0 2p
linearize v(gd_p) v(gd_n) v(vref) v(vpark) v(ig_d)
let cm = (v(gd_p) + v(gd_n)) / 2
let step = time[1] - time[0]
let span = floor(1 / 2.4e9 / step + 0.5)
let total = length(cm)
let avg = cm
let acc = 0
let k = 0
while k < total
  let acc = acc + cm[k]
  if k ge span
    let acc = acc - cm[k - span]
  end
  if k ge span
    let avg[k] = acc / span
  end
  let k = k + 1
end
let off_final = mean(avg[floor(10n / step), floor(10.9n / step)])
let on_final = mean(avg[floor(22.5n / step), total - 1])
let off_last = 1.05n
let on_last = 11.05n
let k = floor(1.05n / step)
while k < floor(10.9n / step)
  if abs(avg[k] - off_final) > 0.009
    let off_last = time[k]
  end
  let k = k + 1
end
let k = floor(11.05n / step)
while k < total
  if abs(avg[k] - on_final) > 0.009
    let on_last = time[k]
  end
  let k = k + 1
end
let off_ns = (off_last - 1.05n) * 1e9
let on_ns = (on_last - 11.05n) * 1e9
let on_err = 1000 * (on_final - v(vref)[0])
echo "toggle_d_off_final = $&off_final"
echo "toggle_d_on_final = $&on_final"
echo "toggle_d_on_err_mv = $&on_err"
echo "cm_settle_ns_d_off = $&off_ns"
echo "cm_settle_ns_d_on = $&on_ns"
wrdata toggle.txt avg v(ig_d) v(vpark)
.endc
.end
