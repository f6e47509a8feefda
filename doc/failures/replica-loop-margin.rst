Replica loop margin on the extracted blocks
===========================================

The loop that sets vpark runs a quarter-scale replica driver, whose loads are
four unit resistors in series, so every femtofarad of wiring on its outputs
and on vpark counts four times. On the schematic its phase margin was 64.8
degrees at tt and 61.8 at ss_cold, and a hand run at ss, 1.9 V, -40 C gave
59.9. With the drivers and loops drawn and extracted, the sign-off run gave
54.2 degrees at tt, 50.2 at ss_cold and 58.0 at ff_hot, while every section
loop kept 63.7 degrees or more.

The replica loop only has to follow the supply and temperature, so its
compensation capacitor went from 10 to 16 um a side (about 0.5 pF). On the
extracted blocks, cmfb_loop at ss_cold then gives 72.0 degrees at 54 MHz for
the replica loop, and 70.8 degrees at ss, 1.9 V, -40 C, where the section
loops are the lowest at 62.3 degrees.
