#!/usr/bin/env python3
"""Generate the ebeseg_decap schematic and symbol."""
from schematic import Cell, save

SUPPLY_CAPS, SUPPLY_CAP_SIDE = 4, 70
DAMPING_RESISTORS, DAMPING_W, DAMPING_L = 2, 6, 1
DAMPING_CAPS, DAMPING_CAP_SIDE = 8, 100


def build():
    c = Cell("ebeseg_decap")
    c.port("vdd", "io")
    c.port("vss", "io")

    for i in range(SUPPLY_CAPS):
        c.cap(f"CM{i + 1}", "vdd", "vss", SUPPLY_CAP_SIDE, note="10 pF" if i == 0 else None)
    for i in range(DAMPING_RESISTORS):
        c.rgp(f"RD{i + 1}", "vdd", "damp", DAMPING_W, DAMPING_L, note="two in parallel, 4 ohm" if i == 0 else None)
    for i in range(DAMPING_CAPS):
        c.cap(f"CD{i + 1}", "damp", "vss", DAMPING_CAP_SIDE, note="damping 160 pF" if i == 0 else None)
    return c


if __name__ == "__main__":
    save(build(), __file__)
