Delay-cell comparators without tail headroom
============================================

Each switched section's delay cell ends in a differential-to-CMOS comparator
fed from the replica driver's two outputs. With the replica's common load of
20.5 um, the top of its loads sat at 0.89 V at ss_cold, so the comparator's
input pair left 36 mV across its tail, which ran in triode. The comparator's
pull-up mirror then carried little more than its L = 4 um hold-off pull-down,
and the output rested at 1.07 V at ss_cold instead of near vdd (operating
point of the whole core in the steps bench, no mismatch). Mismatch moved it
under the NAND's threshold. With seed 1 the three outputs sat at 0.74, 0.61
and 0.99 V, and B and C never turned on. Over the sign-off's 20 samples at
ss_cold the gain steps ran from 0.0 to 14.3 dB, 13 of the 60 outside 5.2 to
6.8 dB (``signoff sim signoff/ebeseg.toml steps --corner ss_cold --samples
20``). The mismatch row of the specification draws its samples at tt, where
the outputs still cleared the threshold, so no sign-off row saw it. The row
gain_step_mismatch_ss_cold now runs the same samples at ss_cold.

Fix
---

The common load is 12 um, which puts the top of the replica's loads at
1.20 V at ss_cold, 1.26 V at tt and 1.32 V at ff_hot, with the same 0.3 V
swing. The comparator's tail then has 0.20 V at ss_cold. Its output is a
push-pull pair: each input device has its own pfet diode, the p side is
mirrored 1:1 into the pull-up and the n side through a further pfet and an
nfet mirror into the pull-down, so the output reaches both rails whatever the
input common level. In power-down the output is held low by a small nfet on
rdyb, and the two outer pfets sit behind a pfet_01v8_hvt header on rdyb, so
that the held output draws no more leakage than the old floating one.

Attempts
--------

Each was run first on the operating point of ebeseg_bias and ebeseg_dly alone
over ss, tt, ff, sf and fs, 1.7 and 1.9 V and -40 and 85 C, 20 mismatch
samples each (hand runs of a deck that is not kept), then on the delay cell's
block bench at the three corners.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Kept
   * - common load 12 um, five-transistor comparator
     - tail 0.14 V or more, but the low output reached 0.34 V at ff, 1.9 V,
       85 C with high resistors, where the input level sits highest
     - load only
   * - push-pull output, hold-off as before (gate on go, L = 4 um)
     - the hold-off took 18 uA of the 62 uA tail at ff, 1.7 V, -40 C with
       high resistors, and under mismatch the high output fell to 0.80 of
       vdd (input pair W = 2 um) or 0.85 (4 um)
     - no
   * - hold-off at L = 10 um, input pair W = 4 um
     - high output 0.94 of vdd or more and low 0.05 V or less, but turn-on
       40 to 100 ps slower at tt and ff_hot, and the sections still turned
       on for a moment at a wake into S1
     - no
   * - hold-off on rdyb, L = 0.5 um
     - turn-on and turn-off no slower than before at any corner and no
       turn-on at a wake into S1, but power-down current up by 0.35 uA at
       ff_hot through the pull-up's off leakage
     - yes
   * - header on the outer pfets, pfet_01v8_hvt, W = 12 um
     - power-down current of the bias and delay cells 2.253 uA at ff_hot,
       as before
     - yes
   * - input pair W = 4 um
     - low output 0.07 V at most over 100 samples, but turn-off 9 to 13 ps
       slower at ff_hot
     - no

The comparators before the change also turned B, C and D on for a few
nanoseconds when the core woke into S1 at tt and ff_hot, because their outputs
floated near vdd in power-down; the output held low in power-down removes that.

Results
-------

Over ss, tt, ff, sf and fs (ss and ff with high and low resistors), 1.7 and
1.9 V, -40 and 85 C and 20 mismatch samples each, every comparator output
sits within 0.11 V of vdd when on and within 0.06 V of vss when off, and
within 0.13 V and 0.11 V over 100 samples at the six worst combinations. The
tail keeps 0.13 V or more. These are hand runs of the operating-point deck.
The delay cell's block bench (benches/blocks/ebeseg_dly_tb.sp, schematic)
reads, from phi to the drain-switch gate:

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-on (ps)
     - Turn-off (ps)
     - Turn-on before (ps)
     - Turn-off before (ps)
   * - tt
     - 459 to 482
     - 526 to 541
     - 521 to 534
     - 529 to 543
   * - ss_cold
     - 547 to 655
     - 691 to 758
     - 1273 to 1347
     - 698 to 767
   * - ff_hot
     - 400 to 402
     - 422 to 443
     - 402 to 409
     - 418 to 440

The turn-off at ff_hot is 3 to 4 ps slower than before, through the header.
After rdy rises, B, C and D enable in 2.1 to 2.9 ns, against 0.6 to 10.2 ns
before. The bias and delay cells draw 97 uA more at tt with every section on,
and 0.40 mA more with all three off, because an off comparator's current now
flows on through its pull-down mirror. Over the 20 samples at ss_cold the
gain steps read 5.51 to 6.39 dB (``signoff sim``, as above).

On the whole core, with the drawn blocks extracted (hand runs of ``signoff
sim signoff/ebeseg.toml toggle`` and ``wake`` at each corner), the toggle
events settle in 2.94 to 4.77 ns at tt, 3.73 to 11.79 ns at ss_cold and 1.67
to 4.84 ns at ff_hot, the successive turn-ons in 4.64 and 4.77, 4.74 and 6.86,
and 4.82 and 4.84 ns, and the wake takes 105, 137 and 78 ns. The skew across
sections reads 1064, 1275 and 1011 ps against 1085, 1244 and 1009 ps before
(run J). At ss_cold the delay cells now enable D 32 ps ahead of C where they
enabled it 74 ps behind, and C's envelope, which lags D's by 1.28 ns, sets the
skew there.

