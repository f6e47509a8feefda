Global supply symbols in a leaf schematic
=========================================

The first hand drawing of ebeseg_cmfb used xschem's vdd and gnd supply
symbols, which are global. Its netlist ended with .GLOBAL vdd and .GLOBAL vss,
and because the benches include every leaf netlist, the two nets leaked into
cells that never use ebeseg_cmfb. The delay-cell block bench then collapsed,
with every measure out of its interval and 1.4 nA of supply current. netgen
compares the subcircuit on its own and still reported a unique match.

Every supply in the leaves is now a net label on the cell's own port, and no
leaf netlist carries a .GLOBAL line.
