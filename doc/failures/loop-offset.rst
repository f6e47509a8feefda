Common-mode loop offset and the gain steps
==========================================

Each section's loop sets its driver output common mode, and so the gate bias
of that section's output units. An OTA offset moves the bias one for one and
with it the section's gain. The OTAs have nfet_01v8_lvt input pairs of 2/0.5
and pfet_01v8 mirrors of 1.4/0.35. On the extracted core, gain_step_mismatch
reads 5.21 to 6.24 dB with a sigma of 0.22 dB (signoff sim steps at tt), 0.01
dB inside its limit.

The offset was measured with the ebeseg_cmfb own testbench, operating point
only, with mismatch switched on for 40 fixed seeds, which gives 200 loop
offsets on the extracted block. Their sigma is 11.0 mV. With the mismatch of
one device type set to zero, the pair alone gives 7.7 mV and the mirror alone
7.1 mV, because the mirror's gm is 0.6 of the pair's at these sizes.

Sizes for a 3 mV offset
-----------------------

The mirror's share can't be cut by area alone. Its node is the pair's drain,
which must stay above the tail node at ss_cold and 1.7 V, so the mirror's
source-gate voltage can't rise, and a larger mirror at 5 uA puts the mirror
pole, a pole-zero pair in a five-transistor OTA, inside the loop bandwidth.
The sizes tried were a 40 uA tail (8/1), a 12/1.35 pair (16 um2) and an
11.2/0.7 mirror (7.8 um2), with the pair's width over length chosen so that
the tail node stays near its former level.

The larger pair loads the sense node, which sits behind about 5 kohm in
sections A and B and in the replica loop. With the compensation capacitors
alone retuned, trial pairs of 8 to 16 um2 gave 55 to 62 degrees in the own
testbench at 108 to 120 MHz, against 72 degrees before. A res_high_po
resistor in series with each compensation capacitor adds a zero that offsets
that pole (1.41/4 in A, B and C, 1.41/6 in D, 1.41/3 in the replica loop),
and the capacitors were resized for the former unity gain. On the schematic
core, cmfb_loop then gave 70.2 degrees at worst (ss, 1.9 V, -40 C).

.. list-table:: Sized OTAs against the present ones
   :header-rows: 1

   * - figure
     - present
     - sized
   * - loop offset sigma, own testbench at tt, 200 loops, schematic
     - 10.5 mV
     - 2.9 mV
   * - tail node, tt / ss_cold / ff_hot, schematic
     - 0.272 / 0.251 / 0.281 V
     - 0.290 / 0.264 / 0.291 V
   * - own testbench phase margin, least loop, extracted
     - 69.9 deg at tt
     - 81.1 deg at tt
   * - gain_step_mismatch, signoff sim steps at tt, extracted core
     - 5.21 to 6.24 dB, sigma 0.217 dB
     - 5.49 to 6.01 dB, sigma 0.152 dB
   * - gain_step_mismatch, signoff sim steps at tt, schematic core
     - 5.49 to 6.23 dB, sigma 0.165 dB
     - 5.65 to 6.02 dB, sigma 0.100 dB

The sigma of the 60 steps includes the spread of the three nominal steps
(5.56, 5.70 and 5.90 dB on the extracted core, a sigma of 0.14 dB). Taken out,
the mismatch part falls from about 0.16 to 0.055 dB on the extracted core.

Settling after a toggle
-----------------------

The sized OTAs failed the toggle bench. On the schematic core (signoff sim
toggle at tt) B, C and D off together took 21.6 ns against 4.8 ns, the
successive turn-on 30.6 ns against 3.7 ns, and cm_settling reached 19.9 ns
against its limit of 10 ns. Hand runs of the same deck with the bias nodes
saved show two kicks. The reference input of every OTA hangs on vref, and
when a section's OTA is disabled or enabled its 16 um2 reference device
gains or loses its channel charge. vref then moved by up to 20 mV and took
more than 30 ns to return, against under 1 mV before, and every section's common
mode follows vref. The 8/1 tails kick vbota the same way, by 44 mV against
13 mV. Removing the zero resistors or raising the mirror bleed changed
neither figure.

A compensating nfet_01v8_lvt of 4.6/1 per section, gate on vref and source and
drain on that section's parkb, so that its channel forms only while the OTA is
off, was tried together with 5/0.35 tails (the same 40 uA as 8/1 with less
gate area). In a hand run of the same deck it overcompensated: vref now fell
by 43 mV when B, C and D turned off, and every toggle event took 10 to 37 ns.

The sizes were therefore not kept. Offset sizing needs an enable that leaves
the charge on vref and vbota unchanged, with a compensator sized to the
reference device's channel charge at each corner, and the toggle bench run
again before the sizes return.
