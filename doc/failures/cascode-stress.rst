Cascode driven past the device range
====================================

The choke holds each drain at vdd, so the drain swings above the supply. With
vcas made by two stacked gate-source drops, the cascode's source sat near
0.4 V at ff_hot while its drain peaked near 2.7 V at 6 dBm. A hand run of the
sweep deck with the drains, cascode sources and vcas saved gave the largest
cascode Vds at 6 dBm as 2.19 V at ff_hot and 2.01 V at tt, against the 1.95 V
to which the kit's 1.8 V device models hold. The CS device saw at most 0.5 to
0.7 V.

A cascode gate that follows part of the drain swing through a capacitive
divider was tried first, with the p and n gates split and fed from vcas
through 10 kohm. It brought the stress under 1.9 V, but the divider loaded
the drains and moved the cascode's source with the signal, and the gain fell
by 1.2 to 2.9 dB with 0.1 to 0.3 pF of divider.

Sweeping vcas with a forced source showed that a higher cascode gate both
lowers the stress and raises the output at a given drive: at ss_cold the
cascode's lowest Vds at 6 dBm is still 0.21 V with vcas at 1.75 V, and the
CS device is the one that runs out of room first. The cascode gates now sit at
vdd through a PMOS switch that opens in power-down, while the existing pull-
down takes vcas to vssp. In hand runs of the sweep deck on the schematic,
over the locked corners and five crossings of 1.7 and 1.9 V with -40 and
85 C, the largest cascode Vds at 6 dBm is 1.65 to 1.72 V, and no other
terminal pair of either device exceeds 1.03 V.
The sweep bench prints the largest Vds, Vgs and gate-drain voltage of both
devices at 6 dBm and at full code as stress_v, held by the project's own row
at 1.95 V.
