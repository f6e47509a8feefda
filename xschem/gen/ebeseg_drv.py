#!/usr/bin/env python3
"""Generate the ebeseg_drv schematic and symbol."""
from schematic import Cell, save

SECTION_UNITS = {"a": 1, "b": 1, "c": 2, "d": 4}

# input coupling and bias
INPUT_CAP_SIDE = 24.3
BIAS_R, BIAS_R_W = 10e3, 1

# one driver unit
PAIR_W, PAIR_NF = 12, 2
TAIL_COPIES, TAIL_W, TAIL_L = 4, 8, 0.5
LOAD_R, LOAD_R_W = 700.0, 2
CM_R, CM_R_W = 1900.0, 2
INJECTOR_W, INJECTOR_NF = 40, 4
SWITCH_W, SWITCH_NF = 24, 4
CLAMP_W = 1
LOGIC_L = 0.15

# replica at quarter scale, loads four in series
REPLICA_SCALE = 4

WIRE_CAP_SIDE = 2


UNIT_NOTES = {
    "pair": "wide pair keeps vincm low",
    "tail": "4 x 162.5 uA tail",
    "load": "700 ohm load",
    "cm": "1.9k sets injector range",
    "injector": "injector, 65% of tail at ss",
    "switch": "drain switch",
    "clamp": "off clamp",
}


def unit(c, x, u, notes):
    tag = f"{x.upper()}{u}"
    tail = f"tail_{x}{u}"
    c.nmos(f"M{tag}P", f"g{x}_p", "in_p", tail, "vss", PAIR_W, LOGIC_L, nf=PAIR_NF, note=notes.get("pair"))
    c.nmos(f"M{tag}N", f"g{x}_n", "in_n", tail, "vss", PAIR_W, LOGIC_L, nf=PAIR_NF)
    for t in range(TAIL_COPIES):
        c.nmos(f"MT{tag}{t}", tail, "vtail", "vss", "vss", TAIL_W, TAIL_L,
               note=notes.get("tail") if t == 0 else None)
    c.resistor(f"RL{tag}P", f"cm_{x}", f"g{x}_p", "vss", LOAD_R, LOAD_R_W, note=notes.get("load"))
    c.resistor(f"RL{tag}N", f"cm_{x}", f"g{x}_n", "vss", LOAD_R, LOAD_R_W)
    c.resistor(f"RCM{tag}", f"sw_{x}", f"cm_{x}", "vss", CM_R, CM_R_W, note=notes.get("cm"))
    c.pmos(f"MI{tag}", f"cm_{x}", f"ig_{x}", f"sw_{x}", "vdd", INJECTOR_W, LOGIC_L, nf=INJECTOR_NF,
           note=notes.get("injector"))
    c.pmos(f"MS{tag}", f"sw_{x}", f"ens_{x}", "vdd", "vdd", SWITCH_W, LOGIC_L, nf=SWITCH_NF,
           note=notes.get("switch"))
    c.nmos(f"MC{tag}P", f"g{x}_p", f"ens_{x}", "vss", "vss", CLAMP_W, LOGIC_L, note=notes.get("clamp"))
    c.nmos(f"MC{tag}N", f"g{x}_n", f"ens_{x}", "vss", "vss", CLAMP_W, LOGIC_L)


def build():
    c = Cell("ebeseg_drv", columns=12, decimals=(4, 4), pitch=(260, 200))
    c.port("vdd", "io")
    c.port("vss", "io")
    for net in ["rfin_p", "rfin_n", "vincm", "vtail"] + [f"ens_{x}" for x in "abcd"] + \
               [f"ig_{x}" for x in "abcd"] + ["vpark"]:
        c.port(net, "in")
    for net in [f"g{x}_{side}" for x in "abcdr" for side in "pn"]:
        c.port(net, "out")

    # input coupling and bias
    c.cap("CINP", "in_p", "rfin_p", INPUT_CAP_SIDE, note="1.2 pF coupling")
    c.cap("CINN", "in_n", "rfin_n", INPUT_CAP_SIDE)
    c.resistor("RBP", "vincm", "in_p", "vss", BIAS_R, BIAS_R_W, note="10k input bias")
    c.resistor("RBN", "vincm", "in_n", "vss", BIAS_R, BIAS_R_W)

    # sections
    for x, units in SECTION_UNITS.items():
        for u in range(units):
            unit(c, x, u, UNIT_NOTES if (x, u) == ("a", 0) else {})

    # replica at quarter scale
    c.nmos("MRP", "gr_p", "vincm", "tail_r", "vss", PAIR_W / REPLICA_SCALE, LOGIC_L, note="quarter pair")
    c.nmos("MRN", "gr_n", "vincm", "tail_r", "vss", PAIR_W / REPLICA_SCALE, LOGIC_L)
    c.nmos("MTR", "tail_r", "vtail", "vss", "vss", TAIL_W, TAIL_L, note="one reference copy")
    for side in "pn":
        chain = ["cm_r"] + [f"rl{side}{i + 1}" for i in range(REPLICA_SCALE - 1)] + [f"gr_{side}"]
        for i in range(REPLICA_SCALE):
            c.resistor(f"RLR{side.upper()}{i}", chain[i], chain[i + 1], "vss", LOAD_R, LOAD_R_W,
                       note="4 loads in series" if side == "p" and i == 0 else None)
    chain = ["sw_r"] + [f"rcm{i + 1}" for i in range(REPLICA_SCALE - 1)] + ["cm_r"]
    for i in range(REPLICA_SCALE):
        c.resistor(f"RCMR{i}", chain[i], chain[i + 1], "vss", CM_R, CM_R_W)
    c.pmos("MIR", "cm_r", "vpark", "sw_r", "vdd", INJECTOR_W / REPLICA_SCALE, LOGIC_L, note="quarter injector")
    c.pmos("MSR", "sw_r", "vss", "vdd", "vdd", SWITCH_W / REPLICA_SCALE, LOGIC_L, note="switch held on")

    # wire loads
    for net in ["ga_p", "ga_n", "gb_p", "gb_n", "gc_p", "gc_n", "gd_p", "gd_n", "cm_a", "cm_b", "cm_c", "cm_d",
                "vtail", "vincm", "in_p", "in_n"]:
        c.cap(f"Cw_{net}", net, "vss", WIRE_CAP_SIDE)
    return c


if __name__ == "__main__":
    save(build(), __file__)
