Gate buses joined in both blocks
================================

The two columns of section C and the four of section D bring their driver
outputs to the bottom edge of ebeseg_drv as separate pieces, which the output
stage's gate buses join. LVS of ebeseg_drv therefore declares gc_p, gc_n,
gd_p and gd_n joined by the level above, and no drawn level checks that join.

A drawing of the driver joined the pieces in the block, on metal4 buses below
the columns, each track between grounded metal4 lines, with every unit
carrying 36.75 um of bus (half the span of section C) and sections A and B a
padding piece of the same length. LVS then passed with nothing declared
joined, the planted column-order fault was still caught, and the drv_sections
bench read a section gain spread of 0.009 dB at tt (``signoff run
signoff/ebeseg_drv.toml``, extracted block). A first cut with unshielded
tracks 2 um apart had read 0.127 dB, because tracks of different sections in
antiphase coupled by up to 1.9 fF.

The output stage's gate buses, drawn for equal wire on every unit (design note
"Unequal gate wire in the output stage"), join the same nets again. With
both blocks joining, every unit's gate line carried about 28 fF of wire
against 15 to 21 fF before, and two rows that were met failed on the
extracted core:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Neither block changed
     - Output stage alone
     - Both blocks
   * - sweep, ss_cold at 1.7 V and 85 C
     - gain at 6 dBm against small signal (dB)
     - 0.880
     - 0.955
     - 1.011
   * - cmfb_loop, ss_cold at 1.9 V and -40 C
     - least phase margin (degrees)
     - 61.99
     - 61.32
     - 59.85

The loops of sections A and B were the lowest (60.05 and 59.85 degrees),
and their gates carry the padding pieces in both blocks. The driver's drawing was
therefore not kept, and the join stays in the output stage. Joining in one
block only, with the other block's pieces checked against it, needs the two
blocks drawn abutted as one cell for DRC and LVS, which is not built yet.
