#!/usr/bin/env python3
"""Generate the ebeseg_out schematic and symbol."""
from schematic import Cell, save

# eight cascoded units per side, drawn in a common-centroid order of sections
UNIT_W, UNIT_NF = 25, 8
CASCODE_W, CASCODE_NF = 25, 8
REPLICA_W = UNIT_W / UNIT_NF
L = 0.15
ROWS = {"p": "DCADDBCD", "n": "DCBDDACD"}

# vref from irep through a 20k and 1p filter
REFERENCE_R_W, REFERENCE_R_L = 0.69, 41
REFERENCE_C_SIDE = 22

# wire loads by net, side of the square cap
WIRE_LOADS = [("rfout_p", 3.7), ("rfout_n", 3.7), ("vcas", 3.7),
              ("gd_p", 3), ("gd_n", 3), ("gc_p", 2.5), ("gc_n", 2.5),
              ("ga_p", 2), ("ga_n", 2), ("gb_p", 2), ("gb_n", 2)]

# grid slots
UNIT_ROW = {"p": 0, "n": 3}
REPLICA_COLUMN = len(ROWS["p"]) + 3
WIRE_ROW = 6


def dummy(c, name, note=None):
    c.nmos(name, "vssp", "vssp", "vssp", "vssp", REPLICA_W, L, note=note)


def build():
    c = Cell("ebeseg_out", columns=REPLICA_COLUMN + 2, decimals=(5, 5))
    for net, kind in [("rfout_p", "out"), ("rfout_n", "out"), ("ga_p", "in"), ("ga_n", "in"),
                      ("gb_p", "in"), ("gb_n", "in"), ("gc_p", "in"), ("gc_n", "in"),
                      ("gd_p", "in"), ("gd_n", "in"), ("vcas", "in"), ("irep", "io"),
                      ("vref", "out"), ("vssp", "io")]:
        c.port(net, kind)

    # unit rows, a one-finger dummy at each end
    for side, order in ROWS.items():
        tag = side.upper()
        row = UNIT_ROW[side]
        c.text(f"{side} row, drawn order {' '.join(order.lower())}", 1, row)

        c.move(0, row)
        dummy(c, f"DUM{tag}0", note="one-finger dummies, all on vssp" if side == "p" else None)
        for i in range(len(order)):
            c.nmos(f"CA{tag}{i}", f"rfout_{side}", "vcas", f"mid_{side}{i}", "vssp", CASCODE_W, L, nf=CASCODE_NF,
                   note="cascode as wide as cs" if side == "p" and i == 0 else None)
        dummy(c, f"DUM{tag}2")

        c.move(0, row + 1)
        dummy(c, f"DUM{tag}1")
        for i, section in enumerate(order.lower()):
            c.nmos(f"CS{tag}{i}", f"mid_{side}{i}", f"g{section}_{side}", "vssp", "vssp", UNIT_W, L, nf=UNIT_NF,
                   note="unit cs, 8 fingers of 3.125" if side == "p" and i == 0 else None)
        dummy(c, f"DUM{tag}3")

    # replica, one unit finger each
    c.move(REPLICA_COLUMN, 0)
    c.nmos("CAR", "irep", "vcas", "mid_r", "vssp", REPLICA_W, L, note="replica, one unit finger each")
    c.rhp("RREF", "irep", "vref", "vssp", REFERENCE_R_W, REFERENCE_R_L, note="vref filter, 20k and 1p")
    c.move(REPLICA_COLUMN, 1)
    c.nmos("CSR", "mid_r", "irep", "vssp", "vssp", REPLICA_W, L, note="irep into the cascode drain")
    c.cap("CREF", "vref", "vssp", REFERENCE_C_SIDE)
    c.text("sets the cs gate", REPLICA_COLUMN, 2)

    # wire loads
    c.text("wire loads, go once drawn", 0, WIRE_ROW)
    c.move(0, WIRE_ROW)
    for net, side in WIRE_LOADS:
        c.cap(f"Cw_{net}", net, "vssp", side)
    c.text("drain bus 30f, gates 10f to 20f by span", 0, WIRE_ROW + 1)
    return c


if __name__ == "__main__":
    save(build(), __file__)
