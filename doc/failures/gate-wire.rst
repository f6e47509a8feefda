Unequal gate wire in the output stage
=====================================

Every gate line of the output stage runs from the block's top edge down to
its unit, and the lines of C and D are joined by buses along the top. In
the block's own capacitance extraction the gate nets carried, per unit:

======= ======= ======= ======= =======
side    A       B       C       D
======= ======= ======= ======= =======
p       8.1 fF  8.1 fF  14.7 fF 11.6 fF
n       8.8 fF  8.8 fF  13.8 fF 12.8 fF
======= ======= ======= ======= =======

A and B have no bus, C has 37 um of bus a unit and D 24 um. With the driver
block's wiring added, an AC run of the steps deck in S8 (extracted core, tt)
put the C and D gate swings at 0.959 and 0.956 of A's.

The same extraction showed each gate line coupled to rfout_p by about 1.7 fF,
where it crossed the p drain bus and ran over its unit's drain plate, and
the lowest bus added 0.9 fF a unit to D. The stage's gain from gate to
rfout_p is about 12 in S8, so this coupling is multiplied on the p gates and
cancels part of the n gates' load. The p gate swing was 0.63 to 0.70 of the
n gate swing, and the multiplication falls as sections turn off, which
raises the swing of those still on.

As built, every unit carries about the same length of bus. A and B have
36 um stubs and D has a 52 um middle piece on a track of its own beside its
full span. The tracks are 1.5 um apart with the p nets nearest the drains,
and a vcas line screens them from the p drain bus. Each gate line dives to
metal1 under the p drain bus, which keeps only its metal3 and metal4 and
breaks its metal3 there, and the drain plates stay between the two gate
lines of their column. The same extraction now gives:

======= ======= ======= ======= =======
side    A       B       C       D
======= ======= ======= ======= =======
p       12.7 fF 12.8 fF 12.9 fF 12.9 fF
n       13.4 fF 13.5 fF 13.6 fF 13.3 fF
======= ======= ======= ======= =======

Each line couples 0.7 to 0.8 fF to rfout_p. With the driver block
unchanged, the C and D swings in S8 are 1.004 and 0.998 of A's, and the p to
n swing ratio is 0.83 (AC run of the steps deck, extracted core, tt). The
extra wire on A and B lowers the phase margin of their common-mode loops at
ss_cold by about 0.7 degrees, to 62.6 degrees and to 61.3 degrees at 1.9 V,
-40 C (signoff sim cmfb_loop, extracted core).
