#!/usr/bin/env python3
"""Generate the ebeseg_cmfb schematic and symbol."""
from schematic import Cell, save

SECTION_UNITS = {"a": 1, "b": 1, "c": 2, "d": 4}
LOGIC_L = 0.15

# sense resistors, one pair per driver unit
SENSE_R, SENSE_R_W = 10e3, 0.35

# five-transistor ota of each loop
PAIR_W, PAIR_L = 2, 0.5
LOAD_W, LOAD_L = 1.4, 0.35
TAIL_W, TAIL_L = 2, 1
TAIL_SWITCH_W = 2
COMPENSATION_SIDE = {"a": 9.3, "b": 9.3, "c": 8, "d": 4.2, "r": 10}

# park gate and its complement, the inverter as large as sky130_fd_sc_hd__inv_1
PARK_GATE_N_W, PARK_GATE_P_W = 4, 8
INVERTER_P_W, INVERTER_N_W = 0.84, 0.42

# vpark followers, tails mirrored from one bias diode
FOLLOWER_BIAS_W, FOLLOWER_BIAS_L = 2, 0.5
FOLLOWER_TAIL_COPIES = 16
FOLLOWER_W, FOLLOWER_L = 8, 0.35
FOLLOWER_MIRROR_W, FOLLOWER_MIRROR_L = 32, 1
RESERVOIR_SIDE = 72

WIRE_CAP_SIDE = 2


def ota(c, x, out, enable, first):
    X = x.upper()
    sense, tail, diode, foot = f"sense_{x}", f"ota_tail_{x}", f"ota_mirror_{x}", f"ota_foot_{x}"
    c.nmos(f"MO{X}S", diode, sense, tail, "vss", PAIR_W, PAIR_L, model="nfet_01v8_lvt",
           note="lvt pair, tail near 0.24 V" if first else None)
    c.nmos(f"MO{X}R", out, "vref", tail, "vss", PAIR_W, PAIR_L, model="nfet_01v8_lvt")
    c.pmos(f"MO{X}D", diode, diode, "vdd", "vdd", LOAD_W, LOAD_L,
           note="mirror pole near 300 MHz" if first else None)
    c.pmos(f"MO{X}O", out, diode, "vdd", "vdd", LOAD_W, LOAD_L)
    c.nmos(f"MO{X}T", tail, "vbota", foot, "vss", TAIL_W, TAIL_L, note="10 uA tail" if first else None)
    c.nmos(f"MO{X}E", foot, enable, "vss", "vss", TAIL_SWITCH_W, LOGIC_L,
           note="tail switch" if first else ("held on" if x == "r" else None))
    c.cap(f"CC{X}", out, "vdd", COMPENSATION_SIDE[x], note="sets loop bandwidth" if first else None)


def follower(c, name, out, note):
    tail, mirror = f"buf_tail_{name.lower()}", f"buf_mirror_{name.lower()}"
    for i in range(FOLLOWER_TAIL_COPIES):
        c.pmos(f"MF{name}T{i}", tail, "buf_bias", "vdd", "vdd", FOLLOWER_BIAS_W, FOLLOWER_BIAS_L,
               note="follower tail copies" if i == 0 and name == "R" else None)
    c.pmos(f"MF{name}I", mirror, "vpark_ota", tail, "vdd", FOLLOWER_W, FOLLOWER_L, model="pfet_01v8_lvt",
           note=note)
    c.pmos(f"MF{name}F", out, out, tail, "vdd", FOLLOWER_W, FOLLOWER_L, model="pfet_01v8_lvt")
    c.nmos(f"MF{name}M", mirror, mirror, "vss", "vss", FOLLOWER_MIRROR_W, FOLLOWER_MIRROR_L)
    c.nmos(f"MF{name}O", out, mirror, "vss", "vss", FOLLOWER_MIRROR_W, FOLLOWER_MIRROR_L)


def build():
    c = Cell("ebeseg_cmfb", columns=12, decimals=(4, 4), pitch=(260, 200))
    c.port("vdd", "io")
    c.port("vss", "io")
    for net in ["vref", "vbota"] + [f"park_{x}" for x in "abcd"] + [f"g{x}_{side}" for x in "abcdr" for side in "pn"]:
        c.port(net, "in")
    for net in [f"ig_{x}" for x in "abcd"] + ["vpark"]:
        c.port(net, "out")

    # section loops
    for x, units in SECTION_UNITS.items():
        X = x.upper()
        first = x == "a"
        out, park, parkb = f"ig_{x}", f"park_{x}", f"parkb_{x}"
        for u in range(units):
            for side in "pn":
                c.resistor(f"RS{X}{u}{side.upper()}", f"g{x}_{side}", f"sense_{x}", "vss", SENSE_R, SENSE_R_W,
                           note="10k sense per unit" if first and side == "p" else None)
        ota(c, x, out, parkb, first)
        c.inverter(f"INV{X}", park, parkb, INVERTER_P_W, INVERTER_N_W, LOGIC_L,
                   note="park complement" if first else None)
        c.nmos(f"MP{X}N", out, park, "vpark_buf", "vss", PARK_GATE_N_W, LOGIC_L, note="park gate" if first else None)
        c.pmos(f"MP{X}P", out, parkb, "vpark_buf", "vdd", PARK_GATE_P_W, LOGIC_L)

    # replica-driver loop, always on; its ota drives two matched followers, one for the
    # replica's own injector gate and one for the parked gates, so the follower offset
    # is inside the loop and cancels
    for side in "pn":
        c.resistor(f"RSR{side.upper()}0", f"gr_{side}", "sense_r", "vss", SENSE_R, SENSE_R_W,
                   note="sense as for one unit" if side == "p" else None)
    ota(c, "r", "vpark_ota", "vdd", False)

    c.nmos("MBB", "buf_bias", "vbota", "vss", "vss", TAIL_W, TAIL_L, note="10 uA into pmos bias")
    c.pmos("MBD", "buf_bias", "buf_bias", "vdd", "vdd", FOLLOWER_BIAS_W, FOLLOWER_BIAS_L)
    follower(c, "R", "vpark", note="follower inside the replica loop")
    follower(c, "B", "vpark_buf", note="matched follower for parked gates")
    c.cap("CRES", "vpark_buf", "vdd", RESERVOIR_SIDE,
          note="10 pF to vdd takes the switch kick")

    # wire loads
    for net in ["vref", "vpark", "vpark_ota", "vpark_buf", "ig_a", "ig_b", "ig_c", "ig_d"]:
        c.cap(f"Cw_{net}", net, "vss", WIRE_CAP_SIDE)
    return c


if __name__ == "__main__":
    save(build(), __file__)
