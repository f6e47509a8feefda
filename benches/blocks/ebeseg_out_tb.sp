ebeseg_out block bench: output stage on the board network, 2.4 GHz

.include $ROOT/benches/lib/ebeseg_board.spice

* cascode gates at vdd, as the bias block's switch holds them
.param vcasv={vdd}
.param amp=0.01 acin=0 acz=0
.param ona=1 onb=1 onc=1 ond=1

* supply, ground bondwires and output network
vsup vsrc 0 {vdd}
xsup vsrc vbrd vdd vssb vssp_pad ebeseg_supply
vsense vssp vssp_pad 0
xnet rfout_p rfout_n vssp vbrd load_p load_n ebeseg_rfnet

xout rfout_p rfout_n ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n vcas irep vref vssp ebeseg_out

* bias block outputs
vcasb vcas_src vssp {vcasv}
rcasb vcas_src vcas 2k
iirep vdd irep 125u

* vref load, five ota input gates of assumed size
xvl1 vssp vref vssp vssp sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xvl2 vssp vref vssp vssp sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xvl3 vssp vref vssp vssp sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xvl4 vssp vref vssp vssp sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xvl5 vssp vref vssp vssp sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* driver sections: common mode held at vref, 700 ohm per unit of section size
bsa_p ea_p vssp v={ona}*(v(vref,vssp) + {amp}*sin({2*pi*f0}*time))
bsa_n ea_n vssp v={ona}*(v(vref,vssp) - {amp}*sin({2*pi*f0}*time))
bsb_p eb_p vssp v={onb}*(v(vref,vssp) + {amp}*sin({2*pi*f0}*time))
bsb_n eb_n vssp v={onb}*(v(vref,vssp) - {amp}*sin({2*pi*f0}*time))
bsc_p ec_p vssp v={onc}*(v(vref,vssp) + {amp}*sin({2*pi*f0}*time))
bsc_n ec_n vssp v={onc}*(v(vref,vssp) - {amp}*sin({2*pi*f0}*time))
bsd_p ed_p vssp v={ond}*(v(vref,vssp) + {amp}*sin({2*pi*f0}*time))
bsd_n ed_n vssp v={ond}*(v(vref,vssp) - {amp}*sin({2*pi*f0}*time))
vaa_p ea_p sa_p dc 0 ac {ona*acin/2}
vaa_n ea_n sa_n dc 0 ac {ona*acin/2} 180
vab_p eb_p sb_p dc 0 ac {onb*acin/2}
vab_n eb_n sb_n dc 0 ac {onb*acin/2} 180
vac_p ec_p sc_p dc 0 ac {onc*acin/2}
vac_n ec_n sc_n dc 0 ac {onc*acin/2} 180
vad_p ed_p sd_p dc 0 ac {ond*acin/2}
vad_n ed_n sd_n dc 0 ac {ond*acin/2} 180
rsa_p sa_p ga_p 700
rsa_n sa_n ga_n 700
rsb_p sb_p gb_p 700
rsb_n sb_n gb_n 700
rsc_p sc_p gc_p 350
rsc_n sc_n gc_n 350
rsd_p sd_p gd_p 175
rsd_n sd_n gd_n 175

* drain impedance probe
iz rfout_n rfout_p dc 0 ac {acz}

* knee test copy: drains held at the lowest swing, every gate at vref plus the peak drive
.param vknee=0.9 vpeak=0.15
xknee knee knee gk gk gk gk gk gk gk gk vcas_knee irep_knee vref_knee 0 ebeseg_out
vkneed knee 0 {vknee}
vkneec vcas_knee 0 1.4
ikneer vdd irep_knee 125u
ekneeg gk gk_base vref_knee 0 1
vkneeg gk_base 0 {vpeak}

* load power and rms probes
bpload pload 0 v=v(load_p,load_n)*v(load_p,load_n)/{rbalun}
bvgate vgsq 0 v=v(gd_p,gd_n)*v(gd_p,gd_n)
bvload vlsq 0 v=v(load_p,load_n)*v(load_p,load_n)

.control
set num_threads=1

* operating point and replica ratio
op
let vref_v = v(vref)
let unit_ma = (i(vsense) - 125u)/16*1e3
let unit_ratio = unit_ma/0.125
let idd_q_ma = i(vsense)*1e3
let drain_v = v(rfout_p)
print vref_v unit_ma unit_ratio idd_q_ma drain_v

* cascode bias: lowest vcas that keeps the cs device 0.1 v out of triode
save all @m.xknee.xcsp0.msky130_fd_pr__nfet_01v8[vds] @m.xknee.xcsp0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xknee.xcap0.msky130_fd_pr__nfet_01v8[vds] @m.xknee.xcap0.msky130_fd_pr__nfet_01v8[vdsat]
dc vkneec 1.1 1.8 0.005
let cs_margin = @m.xknee.xcsp0.msky130_fd_pr__nfet_01v8[vds] - @m.xknee.xcsp0.msky130_fd_pr__nfet_01v8[vdsat]
let cas_margin = @m.xknee.xcap0.msky130_fd_pr__nfet_01v8[vds] - @m.xknee.xcap0.msky130_fd_pr__nfet_01v8[vdsat]
let peak_ma = -i(vkneed)/16*1e3
meas dc vcas_best when cs_margin=0.1
meas dc cas_margin_best find cas_margin when cs_margin=0.1
meas dc peak_ma_best find peak_ma when cs_margin=0.1
print vcas_best cas_margin_best peak_ma_best

* drain impedance, all units on
alterparam acz=1
reset
ac lin 1 2.4e9 2.4e9
let zdrain = v(rfout_p,rfout_n)/2
let zdrain_re = real(zdrain)
let zdrain_im = imag(zdrain)
print zdrain_re zdrain_im

* small-signal gain per state, from the driver emf
alterparam acz=0
alterparam acin=1
reset
ac lin 1 2.4e9 2.4e9
let gain_ss_db = db(v(load_p,load_n)/v(gd_p,gd_n))
let emf = db(v(load_p,load_n))
set emf8 = "$&emf"
print gain_ss_db
alterparam ona=0
alterparam onb=0
alterparam onc=0
reset
ac lin 1 2.4e9 2.4e9
let emf = db(v(load_p,load_n))
set emf4 = "$&emf"
alterparam onc=1
alterparam ond=0
reset
ac lin 1 2.4e9 2.4e9
let emf = db(v(load_p,load_n))
set emf2 = "$&emf"
alterparam onc=0
alterparam ona=1
reset
ac lin 1 2.4e9 2.4e9
let emf1_db = db(v(load_p,load_n))
let emf2_db = $emf2
let emf4_db = $emf4
let emf8_db = $emf8
let step84_db = emf8_db - emf4_db
let step42_db = emf4_db - emf2_db
let step21_db = emf2_db - emf1_db
print emf8_db emf4_db emf2_db emf1_db step84_db step42_db step21_db

* drive sweep, all units on, five whole periods after 2.9 ns
alterparam acin=0
alterparam onb=1
alterparam onc=1
alterparam ond=1
set alist = ( )
set plist = ( )
set vlist = ( )
set glist = ( )
set ilist = ( )
set dlist = ( )
foreach a 0.02 0.06 0.09 0.11 0.13 0.15 0.17 0.2 0.25 0.3
  alterparam amp = $a
  reset
  tran 2p 5n 2.5n
  meas tran pavg avg v(pload) from=2.9166n to=5n
  meas tran vgsq avg v(vgsq) from=2.9166n to=5n
  meas tran vlsq avg v(vlsq) from=2.9166n to=5n
  meas tran iavg avg i(vsense) from=2.9166n to=5n
  meas tran vmin min v(rfout_p) from=2.9166n to=5n
  let pout = 10*log10(pavg*1e3)
  let pout_shifted = pout + 100
  let vgate = sqrt(2*vgsq)/2*1e3
  let gain = 10*log10(vlsq/vgsq)
  let idd = iavg*1e3
  set alist = ( $alist $a )
  set plist = ( $plist $&pout_shifted )
  set vlist = ( $vlist $&vgate )
  set glist = ( $glist $&gain )
  set ilist = ( $ilist $&idd )
  set dlist = ( $dlist $&vmin )
  echo "vgate_mv_emf$a = $&vgate"
  echo "pout_dbm_emf$a = $&pout"
end
setplot new
compose emf_v values $alist
* kept 100 dB up in the list, where a leading minus would read as a subtraction
compose pout_shifted values $plist
let pout_dbm = pout_shifted - 100
compose vgate_mv values $vlist
compose gain_db values $glist
compose idd_ma values $ilist
compose vdrain_min values $dlist
print emf_v pout_dbm vgate_mv gain_db idd_ma vdrain_min

* levels at 3 dbm and 6 dbm, interpolated between sweep points
let count = length(pout_dbm)
foreach target 3 6
  let k = 1
  while k < count - 1
    if pout_dbm[k] >= $target
      break
    end
    let k = k + 1
  end
  if pout_dbm[k] < $target
    echo "sweep_short_of_$target = 1"
  end
  let t = ($target - pout_dbm[k-1])/(pout_dbm[k] - pout_dbm[k-1])
  let vgate_at = vgate_mv[k-1] + t*(vgate_mv[k] - vgate_mv[k-1])
  let emf_at = emf_v[k-1] + t*(emf_v[k] - emf_v[k-1])
  let gain_at = gain_db[k-1] + t*(gain_db[k] - gain_db[k-1])
  let idd_at = idd_ma[k-1] + t*(idd_ma[k] - idd_ma[k-1])
  let vdmin_at = vdrain_min[k-1] + t*(vdrain_min[k] - vdrain_min[k-1])
  let compression_at = gain_db[0] - gain_at
  echo "vgate_mv_at_$target = $&vgate_at"
  echo "emf_v_at_$target = $&emf_at"
  echo "gain_db_at_$target = $&gain_at"
  echo "compression_db_at_$target = $&compression_at"
  echo "idd_ma_at_$target = $&idd_at"
  echo "vdrain_min_at_$target = $&vdmin_at"
end
let gain_small_db = gain_db[0]
print gain_small_db

* output power at 1 db compression
let compression = gain_db[0] - gain_db
let k = 1
while k < count - 1
  if compression[k] >= 1
    break
  end
  let k = k + 1
end
if compression[k] < 1
  echo "sweep_short_of_p1db = 1"
end
let t = (1 - compression[k-1])/(compression[k] - compression[k-1])
let p1db_dbm = pout_dbm[k-1] + t*(pout_dbm[k] - pout_dbm[k-1])
print p1db_dbm

.endc
.end
