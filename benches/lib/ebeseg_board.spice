* ebeseg board and package: everything outside the core, lumped with Q of 50 at 2.4 GHz

.param pi=3.141592653589793
.param f0=2.4e9 qext=50
.param lbond=1n
.param lchoke=4.5n kchoke=0.9
.param cshunt=0.63p lmatch=4.35n rbalun=100

* rfout pad and its esd pair, a rough estimate: 0.1 pF of top-metal pad and 0.25 pF of
* diodes, Q of 20; the match is tuned to give the drains the load they had without it
.param cpad=0.35p qpad=20
.param rsrc=100

* one bondwire with its loss
.subckt ebeseg_bond a b
lw a m {lbond}
rw m b {2*pi*f0*lbond/qext}
.ends

* differential RF source, 100 ohm, dc-free
.subckt ebeseg_rfsrc src_p src_n out_p out_n
rsp src_p out_p {rsrc/2}
rsn src_n out_n {rsrc/2}
.ends

* rfout pad with esd; ngspice reads the port gnd as its global ground, so the pair
* returns to the board ground, not to the vssp that the instances below name
.subckt ebeseg_pad pad gnd
cpad pad esd {cpad}
resd esd gnd {1/(2*pi*f0*cpad*qpad)}
.ends

* output: pads, bondwires, center-tapped choke, L match, balun load
.subckt ebeseg_rfnet rfout_p rfout_n vssp vbrd load_p load_n
xpp rfout_p vssp ebeseg_pad
xpn rfout_n vssp ebeseg_pad
xbp rfout_p pkg_p ebeseg_bond
xbn rfout_n pkg_n ebeseg_bond

lcp pkg_p cp {lchoke}
rcp cp vbrd {2*pi*f0*lchoke/qext}
* the n half is wound on from the centre tap, so differential flux adds
lcn cn pkg_n {lchoke}
rcn vbrd cn {2*pi*f0*lchoke/qext}
kch lcp lcn {kchoke}

cmp pkg_p sp {cshunt}
rmp sp 0 {1/(2*pi*f0*cshunt*qext)}
cmn pkg_n sn {cshunt}
rmn sn 0 {1/(2*pi*f0*cshunt*qext)}

lmp pkg_p mp {lmatch}
rlp mp load_p {2*pi*f0*lmatch/qext}
lmn pkg_n mn {lmatch}
rln mn load_n {2*pi*f0*lmatch/qext}

rbal load_p load_n {rbalun}
rdp load_p 0 1meg
rdn load_n 0 1meg
.ends

* board supply and its decoupling, then the amplifier's own supply node (vpa: choke
* centre tap and vdd bondwire) behind a current probe, so benches read the current
* the amplifier draws rather than the ring of the board decoupling; vss and vssp
* return to the board ground on their own bondwires
.subckt ebeseg_supply vsrc vpa vdd vss vssp
rsup vsrc vbrd 0.05
cbd vbrd bd1 100n
rbd bd1 bd2 0.02
lbd bd2 0 0.5n
vpa vbrd vpa 0
xbv vpa vdd ebeseg_bond
xbs vss 0 ebeseg_bond
xg1 vssp 0 ebeseg_bond
xg2 vssp 0 ebeseg_bond
xg3 vssp 0 ebeseg_bond
xg4 vssp 0 ebeseg_bond
.ends
