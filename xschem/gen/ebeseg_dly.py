#!/usr/bin/env python3
"""Generate the ebeseg_dly schematic and symbol."""
from schematic import Cell, save

MIN_W = 0.42
LOGIC_L = 0.15
PMOS_RATIO = 2.5

# section, select bit, ens load against section a, first nand against minimum width
REPLICA_SECTIONS = [("B", "phi1", 1.3, 1.2), ("C", "phi2", 2, 1.4), ("D", "phi3", 4, 2)]
SECTION_A_LOAD, SECTION_A_FIRST = 1, 1.0

# replica of one driver quarter and its comparator
PAIR_W = 2
TAIL_W, TAIL_L = 8, 0.5
LOAD_R_L = 7.0
CM_DROP_R_L = 20.5
COMPARATOR_W = 2
COMPARATOR_TAIL_W, COMPARATOR_TAIL_L = 4, 0.5

# park delay and section a padding
PARK_R_L = 7
PARK_C_SIDE = 5.85
PAD_R_L = 10.0
PAD_C_SIDE = 4.0


def snap(width):
    return round(width, 2)


def inv(c, tag, a, y, wn, note=None):
    c.inverter(tag, a, y, snap(PMOS_RATIO * wn), snap(wn), LOGIC_L, note=note)


def nand(c, tag, a, b, y, wn, note=None):
    stack = tag.lower() + "_s"
    c.pmos("MP" + tag + "A", y, a, "vdd", "vdd", snap(PMOS_RATIO * wn), LOGIC_L, note=note)
    c.pmos("MP" + tag + "B", y, b, "vdd", "vdd", snap(PMOS_RATIO * wn), LOGIC_L)
    c.nmos("MN" + tag + "A", y, a, stack, "vss", snap(2 * wn), LOGIC_L)
    c.nmos("MN" + tag + "B", stack, b, "vss", "vss", snap(2 * wn), LOGIC_L)


def park(c, x, en):
    out = "park_" + x.lower()
    c.rhp("RP" + x, en, "pr_" + x, "vss", 0.35, PARK_R_L, note="park delay rc, 0.5 ns")
    c.cap("CP" + x, "pr_" + x, "vss", PARK_C_SIDE)
    inv(c, "PA" + x, "pr_" + x, "pb_" + x, MIN_W)
    inv(c, "PB" + x, "pb_" + x, "pc_" + x, MIN_W)
    nand(c, "PN" + x, en, "pc_" + x, out, 0.5)
    c.cap("Cw_" + out, out, "vss", 2)


def tail_chain(c, x, start, load, first):
    ens = "ens_" + x.lower()
    nand(c, "S1" + x, start, "go", "s1_" + x, snap(MIN_W * first), note=f"sized for {load:g}x load")
    inv(c, "S2" + x, "s1_" + x, "en_" + x, snap(0.5 * load))
    inv(c, "S3" + x, "en_" + x, ens, snap(1.5 * load))
    c.cap("Cw_" + ens, ens, "vss", 2)
    park(c, x, "en_" + x)


def build():
    c = Cell("ebeseg_dly", columns=10)
    for net, kind in [("vdd", "io"), ("vss", "io"), ("pd", "in"), ("rdy", "in"), ("phi1", "in"), ("phi2", "in"),
                      ("phi3", "in"), ("vtail", "in"), ("ens_a", "out"), ("ens_b", "out"), ("ens_c", "out"),
                      ("ens_d", "out"), ("park_a", "out"), ("park_b", "out"), ("park_c", "out"), ("park_d", "out")]:
        c.port(net, kind)

    # section gate
    inv(c, "GR", "rdy", "rdyb", MIN_W)
    c.pmos("MPGOA", "go_s", "pd", "vdd", "vdd", 2, LOGIC_L)
    c.pmos("MPGOB", "go", "rdyb", "go_s", "vdd", 2, LOGIC_L)
    c.nmos("MNGOA", "go", "pd", "vss", "vss", 0.5, LOGIC_L)
    c.nmos("MNGOB", "go", "rdyb", "vss", "vss", 0.5, LOGIC_L)
    c.cap("Cw_vtail", "vtail", "vss", 2)

    # replica delay cells
    for x, phi, load, first in REPLICA_SECTIONS:
        nand(c, "NB" + x, phi, "go", "bitb_" + x, 0.5)
        inv(c, "BT" + x, "bitb_" + x, "bit_" + x, 0.5)
        c.nmos("MDP" + x, "on_" + x, "bit_" + x, "tl_" + x, "vss", PAIR_W, LOGIC_L, note="quarter driver pair")
        c.nmos("MDN" + x, "op_" + x, "bitb_" + x, "tl_" + x, "vss", PAIR_W, LOGIC_L)
        c.nmos("MDT" + x, "tl_" + x, "vtail", "vss", "vss", TAIL_W, TAIL_L, note="driver tail copy")
        c.rhp("RLP" + x, "vl_" + x, "op_" + x, "vss", 1.41, LOAD_R_L, note="0.3 V swing")
        c.rhp("RLN" + x, "vl_" + x, "on_" + x, "vss", 1.41, LOAD_R_L)
        c.rhp("RLC" + x, "vdd", "vl_" + x, "vss", 1.41, CM_DROP_R_L, note="drops cm to 0.85 V")
        c.pmos("MCM" + x, "cm_" + x, "cm_" + x, "vdd", "vdd", COMPARATOR_W, LOGIC_L, note="comparator mirror")
        c.pmos("MCO" + x, "co_" + x, "cm_" + x, "vdd", "vdd", COMPARATOR_W, LOGIC_L)
        c.nmos("MCP" + x, "cm_" + x, "op_" + x, "ct_" + x, "vss", COMPARATOR_W, LOGIC_L)
        c.nmos("MCN" + x, "co_" + x, "on_" + x, "ct_" + x, "vss", COMPARATOR_W, LOGIC_L)
        c.nmos("MCT" + x, "ct_" + x, "vtail", "vss", "vss", COMPARATOR_TAIL_W, COMPARATOR_TAIL_L,
               note="quarter tail")
        c.nmos("MCW" + x, "co_" + x, "go", "vss", "vss", MIN_W, 4,
               note="holds off while vtail is down, open in power-down")
        tail_chain(c, x, "co_" + x, load, first)

    # section a matching path
    inv(c, "A1", "go", "a1", MIN_W)
    c.rhp("RA", "a1", "a2", "vss", 0.35, PAD_R_L, note="pads a to the replica delay")
    c.cap("CA", "a2", "vss", PAD_C_SIDE)
    inv(c, "A2", "a2", "a3", MIN_W)
    tail_chain(c, "A", "a3", SECTION_A_LOAD, SECTION_A_FIRST)
    return c


if __name__ == "__main__":
    save(build(), __file__)
