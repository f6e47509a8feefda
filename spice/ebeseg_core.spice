* ebeseg core: the six leaves wired as one amplifier

.subckt ebeseg_core vdd vss vssp rfin_p rfin_n rfout_p rfout_n pd phi1 phi2 phi3

* reference and bias
xbias vdd vss vssp pd vtail vcas vincm vbota irep rdy vpre rdyb ebeseg_bias

* control: enables, drain-switch forms and park releases
xdly vdd vss pd rdy phi1 phi2 phi3 vtail
+ ens_a ens_b ens_c ens_d park_a park_b park_c park_d ebeseg_dly

* driver sections and replica driver
xdrv vdd vss rfin_p rfin_n vincm vtail ens_a ens_b ens_c ens_d
+ ig_a ig_b ig_c ig_d vpark
+ ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n gr_p gr_n ebeseg_drv

* common-mode loops
xcmfb vdd vss vref vbota park_a park_b park_c park_d
+ ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n gr_p gr_n
+ ig_a ig_b ig_c ig_d vpark rdy rdyb vpre ebeseg_cmfb

* output stage and replica unit
xout rfout_p rfout_n ga_p ga_n gb_p gb_n gc_p gc_n gd_p gd_n vcas irep vref vssp ebeseg_out

* supply decoupling, and the output ground's damped return to the core ground
xdecap vdd vss vssp ebeseg_decap

.ends
