Common-mode loop offset and the gain steps
==========================================

Each section's loop sets its driver output common mode, and so the gate bias
of that section's output units. An OTA offset moves the bias one for one and
with it the section's gain. The first OTAs had nfet_01v8_lvt input pairs of
2/0.5 and pfet_01v8 mirrors of 1.4/0.35. On the extracted core,
gain_step_mismatch read 5.21 to 6.24 dB with a sigma of 0.22 dB (signoff sim
steps at tt), 0.01 dB inside its limit.

The offset was measured with the ebeseg_cmfb own testbench, operating point
only, with mismatch switched on for 40 fixed seeds, which gives 200 loop
offsets on the extracted block. Their sigma was 11.0 mV. With the mismatch of
one device type set to zero, the pair alone gave 7.7 mV and the mirror alone
7.1 mV, because the mirror's gm is 0.6 of the pair's at these sizes.

The mirror's share can't be cut by area alone. Its node is the pair's drain,
which must stay above the tail node at ss_cold and 1.7 V, so the mirror's
source-gate voltage can't rise, and a larger mirror at 5 uA puts the mirror
pole, a pole-zero pair in a five-transistor OTA, inside the loop bandwidth. The
tail current was therefore raised from 10 to 40 uA. The pair is 12/1.35
(16 um2) and the mirror 11.2/0.7 (7.8 um2), with the pair's width over length
chosen so that the tail node stays near its former level.

The larger pair loads the sense node, which sits behind about 5 kohm in
sections A and B and in the replica loop. With the compensation capacitors
alone retuned, the own testbench gave 59 degrees at 120 MHz against 72 before.
A res_high_po resistor in series with each compensation capacitor adds a zero
that offsets that pole. It is 1.41/4 (about 1.2 kohm) in A, B and C, 1.41/6 in
D, whose injector gates leave the zero less lead, and 1.41/3 in the replica
loop. The capacitors were resized for the former unity gain.

Results on the schematic block
------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - loop offset sigma, own testbench at tt, 200 loops
     - 10.5 mV
     - 2.9 mV
   * - tail node, tt / ss_cold / ff_hot
     - 0.272 / 0.251 / 0.281 V
     - 0.290 / 0.264 / 0.291 V
   * - own testbench phase margin at tt, least loop
     - 71.2 deg at 136 MHz
     - 83.1 deg at 137 MHz
   * - own testbench unity gain at ff_hot, sections
     - 85 to 86 MHz
     - 82 to 86 MHz
   * - gain_step_mismatch, signoff sim steps at tt, schematic core
     - 5.49 to 6.23 dB, sigma 0.165 dB
     - 5.65 to 6.02 dB, sigma 0.100 dB

The systematic error of the loops at ss_cold in the own testbench grew from
-20 to -30 mV, because the OTA output sits about 0.06 V above the tail node
there and the higher tail current leaves the output device further into
triode. It is the same in every section, so the steps don't see it.
