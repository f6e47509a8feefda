ebeseg cmfb_loop: every common-mode loop broken at its OTA output, double injection, in S8 and S1
.include $ROOT/benches/lib/ebeseg_board.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsup vsrc 0 {vdd}
vdig vdig 0 {vdd}
vsp src_p 0 0
vsn src_n 0 0
xsup vsrc vbrd vdd vss vssp ebeseg_supply
xsrc src_p src_n rfin_p rfin_n ebeseg_rfsrc
xnet rfout_p rfout_n vssp vbrd load_p load_n ebeseg_rfnet

* all sections on, control buffers on the board ground
vpd pd_in 0 0
vph phi_in 0 {vdd}
xbpd pd_in 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
xbp1 phi_in 0 0 vdig vdig phi1 sky130_fd_sc_hd__buf_2
xbp2 phi_in 0 0 vdig vdig phi2 sky130_fd_sc_hd__buf_2
xbp3 phi_in 0 0 vdig vdig phi3 sky130_fd_sc_hd__buf_2

* the core's leaves, with each OTA output (ig_*o) apart from the gate it drives; the replica
* loop's vpark is ig_r on the gate side and ig_ro on the OTA side
xbias vdd vss vssp pd vtail vcas vincm vbota irep rdy vpre rdyb ebeseg_bias
xdly vdd vss pd rdy phi1 phi2 phi3 vtail ens_a ens_b ens_c ens_d park_a park_b park_c park_d ebeseg_dly
xdrv vdd vss rfin_p rfin_n vincm vtail ens_a ens_b ens_c ens_d ig_a ig_b ig_c ig_d ig_r
+ ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n gr_p gr_n ebeseg_drv
xcmfb vdd vss vref vbota park_a park_b park_c park_d ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n gr_p gr_n
+ ig_ao ig_bo ig_co ig_do ig_ro rdy rdyb vpre ebeseg_cmfb
xout rfout_p rfout_n ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n vcas irep vref vssp ebeseg_out
xdecap vdd vss vssp ebeseg_decap

* breaks: voltage injected in series, current injected into the gate side
vbrk_a ig_a ig_ao dc 0 ac 0
vbrk_b ig_b ig_bo dc 0 ac 0
vbrk_c ig_c ig_co dc 0 ac 0
vbrk_d ig_d ig_do dc 0 ac 0
vbrk_r ig_r ig_ro dc 0 ac 0
iinj_a 0 ig_a dc 0 ac 0
iinj_b 0 ig_b dc 0 ac 0
iinj_c 0 ig_c dc 0 ac 0
iinj_d 0 ig_d dc 0 ac 0
iinj_r 0 ig_r dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* S8: every loop; S1: section a's loop and the replica loop, with seven units parked on vpark
set loops = ( a b c d r a r )
set states = ( s8 s8 s8 s8 s8 s1 s1 )
let run = 0
foreach loop $loops
  let run = run + 1
  set state = $states[$&run]
  if run = 6
  alter vph dc=0
  end
  alter vbrk_{$loop} ac=1
  ac dec 20 1meg 10g
  let tv = -v(ig_{$loop}o)/v(ig_{$loop})
  set voltage = $curplot
  alter vbrk_{$loop} ac=0

  alter iinj_{$loop} ac=1
  ac dec 20 1meg 10g
  let tv = {$voltage}.tv
  let ti = i(vbrk_{$loop})/(1 - i(vbrk_{$loop}))
  alter iinj_{$loop} ac=0

  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_{$state}_{$loop}.txt tv_re tv_im ti_re ti_im
end
.endc
.end
