#!/usr/bin/env python3
"""Generate the ebeseg_bias schematic and symbol."""
from schematic import Cell, save

# ctat stack, follower and low vt mirror
STACK_W, STACK_L, STACK_NF = 4, 1, 2
CTAT_PMOS = "pfet_01v8_lvt"
PTAT_RS_L = 45
CTAT_RC_L = 45.5

# outputs
CASCODE_W, CASCODE_NF = 20, 4
CASCODE_SOURCE_W, CASCODE_SOURCE_NF = 26.8, 6
INCM_SOURCE_W, INCM_SOURCE_NF = 67, 10
INCM_REPLICA_W, INCM_REPLICA_NF = 2.5, 1
INCM_DROP_R = 3.6e3
BOTA_SOURCE_W = 6.7
DETECTOR_RY_L = 146


def build():
    c = Cell("ebeseg_bias")
    for net, kind in [("vdd", "io"), ("vss", "io"), ("vssp", "io"), ("pd", "in"), ("vtail", "out"),
                      ("vcas", "out"), ("vincm", "out"), ("vbota", "out"), ("irep", "out"), ("rdy", "out")]:
        c.port(net, kind)

    # beta multiplier core
    c.pmos("MP1", "vgn", "vpb", "vdd", "vdd", 4, 0.5, note="6 uA ptat unit")
    c.pmos("MP2", "vpb", "vpb", "vdd", "vdd", 4, 0.5)
    c.nmos("MN1", "vgn", "vgn", "vss", "vss", 4, 1)
    c.nmos("MN2", "vpb", "vgn", "ns", "vss", 16, 1, nf=4, note="four times mn1")
    c.rhp("RS", "ns", "vss", "vss", 1.41, PTAT_RS_L, note="sets ptat current")

    # ctat share, vgs over r
    c.pmos("MPG", "nga", "vpb", "vdd", "vdd", 2, 0.5, note="3 uA into stack")
    c.nmos("MNA", "nga", "nga", "ngb", "vss", STACK_W, STACK_L, nf=STACK_NF)
    c.nmos("MNB", "ngb", "ngb", "vss", "vss", STACK_W, STACK_L, nf=STACK_NF)
    c.nmos("MNF", "vpc", "nga", "nr", "vss", 2 * STACK_W, STACK_L, nf=2 * STACK_NF, note="follower, mna density")
    c.rhp("RC", "nr", "vss", "vss", 0.35, CTAT_RC_L, note="vgs of mnb over rc")
    c.pmos("MPC", "vpc", "vpc", "vdd", "vdd", 4, 0.5, model=CTAT_PMOS, note="low vt for follower headroom")

    # start-up
    c.pmos("MSP", "vst", "pd", "vdd", "vdd", 0.42, 2, note="weak pull-up")
    c.nmos("MSS", "vst", "vbota", "vss", "vss", 2, 1, note="copy of vbota diode")
    c.nmos("MSI", "vpb", "vst", "vss", "vss", 1, 0.5, note="kick")
    c.nmos("MSD", "vst", "pd", "vss", "vss", 0.42, 0.15)

    # power-down
    c.pmos("MDI", "pdb", "pd", "vdd", "vdd", 1, 0.15)
    c.nmos("MDIN", "pdb", "pd", "vss", "vss", 0.5, 0.15)
    c.pmos("MDB", "vpb", "pdb", "vdd", "vdd", 1, 0.15)
    c.pmos("MDC", "vpc", "pdb", "vdd", "vdd", 1, 0.15)
    c.nmos("MDG", "vgn", "pd", "vss", "vss", 0.42, 0.15)
    c.nmos("MDT", "vtail", "pd", "vss", "vss", 1, 0.15)
    c.nmos("MDO", "vbota", "pd", "vss", "vss", 0.42, 0.15)
    c.nmos("MDK", "vcas", "pd", "vssp", "vssp", 0.42, 0.15)
    c.nmos("MDM", "vincm", "pd", "vss", "vss", 0.42, 0.15)
    c.nmos("MDR", "irep", "pd", "vssp", "vssp", 0.42, 0.15,
           note="replica node low, so vref falls to its level at wake")

    # vtail, half ptat half ctat
    c.pmos("MTB", "vtail", "vpb", "vdd", "vdd", 32.5, 0.5, nf=8, note="8.125 units")
    c.pmos("MTC", "vtail", "vpc", "vdd", "vdd", 32.5, 0.5, nf=8, model=CTAT_PMOS, note="8.125 units")
    c.nmos("MTD", "vtail", "vtail", "vss", "vss", 8, 0.5, note="driver tail copy")
    for i in range(4):
        c.cap(f"CT{i + 1}", "vtail", "vss", 50,
              note="20 pF holds vtail while tails switch" if i == 0 else None)
    c.cap("Cw_vtail", "vtail", "vss", 3)

    # irep
    c.pmos("MRB", "irep", "vpb", "vdd", "vdd", 25, 0.5, nf=6, note="6.25 units")
    c.pmos("MRC", "irep", "vpc", "vdd", "vdd", 25, 0.5, nf=6, model=CTAT_PMOS, note="6.25 units")
    c.cap("Cw_irep", "irep", "vss", 2)

    # vcas, two vgs drops
    c.pmos("MKP", "vcas", "vpb", "vdd", "vdd", CASCODE_SOURCE_W, 0.5, nf=CASCODE_SOURCE_NF, note="120 uA, vcas up in 40 ns")
    c.nmos("MK1", "vcas", "vcas", "nk", "vssp", CASCODE_W, 0.15, nf=CASCODE_NF, note="low density for 1.4 V")
    c.nmos("MK2", "nk", "nk", "vssp", "vssp", CASCODE_W, 0.15, nf=CASCODE_NF)
    c.cap("CK", "vcas", "vssp", 32, note="2 pF")
    c.cap("Cw_vcas", "vcas", "vssp", 3)

    # vincm, driver replica
    c.pmos("MIP", "vincm", "vpb", "vdd", "vdd", INCM_SOURCE_W, 0.5, nf=INCM_SOURCE_NF,
           note="100 uA charges the input bias in 30 ns")
    c.nmos("MII", "vincm", "vincm", "nt", "vss", INCM_REPLICA_W, 0.15, nf=INCM_REPLICA_NF,
           note="input device density")
    c.resistor("RIT", "nt", "vss", "vss", INCM_DROP_R, 1,
               note="tail headroom, falls with the resistor corner")
    c.cap("Cw_vincm", "vincm", "vss", 2)

    # vbota
    c.pmos("MOP", "vbota", "vpb", "vdd", "vdd", BOTA_SOURCE_W, 0.5, nf=2, note="10 uA")
    c.nmos("MOD", "vbota", "vbota", "vss", "vss", 2, 1, note="ota tail unit")
    c.cap("Cw_vbota", "vbota", "vss", 2)

    # ready detector
    c.pmos("MYP", "det", "vpb", "vdd", "vdd", 2, 0.5, note="3 uA")
    c.pmos("MYC", "det", "vpc", "vdd", "vdd", 2, 0.5, model=CTAT_PMOS, note="6.5 uA")
    c.rhp("RY", "det", "vss", "vss", 0.35, DETECTOR_RY_L, note="half current near vt")
    c.nmos("MYN", "detb", "det", "vss", "vss", 1, 0.5)
    c.pmos("MYU", "detb", "pd", "vdd", "vdd", 0.42, 2, note="weak pull-up")
    c.pmos("MYV", "detb", "pdb", "vdd", "vdd", 0.42, 0.15, note="not ready in power-down")
    c.pmos("MY1", "ry", "pd", "vdd", "vdd", 2, 0.15)
    c.pmos("MY2", "rdy", "detb", "ry", "vdd", 2, 0.15)
    c.nmos("MY3", "rdy", "pd", "vss", "vss", 0.5, 0.15)
    c.nmos("MY4", "rdy", "detb", "vss", "vss", 0.5, 0.15)
    return c


if __name__ == "__main__":
    save(build(), __file__)
