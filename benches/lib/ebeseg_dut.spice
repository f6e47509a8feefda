* ebeseg core on its board: supply, RF source and load, control buffers

.include $ROOT/benches/lib/ebeseg_board.spice
.include $ROOT/spice/ebeseg_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* full code: differential source EMF that gives 3 dBm at the balun load in S8 at tt
.param vin_fs=0.0961

.subckt ebeseg_dut src_p src_n pd_in phi1_in phi2_in phi3_in vsrc vdig load_p load_n
xsup vsrc vbrd vdd vss vssp ebeseg_supply
xsrc src_p src_n rfin_p rfin_n ebeseg_rfsrc
xnet rfout_p rfout_n vssp vbrd load_p load_n ebeseg_rfnet

* control through standard-cell buffers on the board ground
xbpd pd_in 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
xbp1 phi1_in 0 0 vdig vdig phi1 sky130_fd_sc_hd__buf_2
xbp2 phi2_in 0 0 vdig vdig phi2 sky130_fd_sc_hd__buf_2
xbp3 phi3_in 0 0 vdig vdig phi3 sky130_fd_sc_hd__buf_2

xcore vdd vss vssp rfin_p rfin_n rfout_p rfout_n pd phi1 phi2 phi3 ebeseg_core
.ends
