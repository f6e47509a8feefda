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

Tails left on, sense input switched
-----------------------------------

The second enable leaves the charge on vref and vbota alone by never
switching a section's tail. Its runs were made on a core whose driver also
joined its gate buses, a drawing that was later set aside (design note "Gate
buses joined in both blocks"), and the figures for the small OTAs below come
from the same core. Each section OTA kept the sizes above, lost its
foot switch, and gained two pfet_01v8_lvt switches at its sense input. The
sense switch (8/0.35, gate on park) joins the resistor midpoint to the pair's
sense gate while the section runs. The hold switch (1/0.35, gate on parkb)
holds that gate at vref while the section is parked, so the pair stays
balanced at vref in every state and its output current into the parked gate
level is near zero. The replica loop kept its tail switch on rdy.

An nfet switch was tried first and can't pass the sense level. At ss, 1.7 V,
-40 C the node sits at 0.94 to 0.97 V, where a 4/0.15 nfet_01v8 measures
about 1 Mohm and a 4/0.15 nfet_01v8_lvt about 43 kohm, against about 2.1 kohm
for the 8/0.35 lvt pfet. With the 2/0.15 nfet the own testbench gave 51.0
degrees at ss_cold.

With the pfet switches the block passed its own sign-off (DRC, LVS, own
testbench) and the whole core met power and backoff current, but the
whole-core loop margins and the toggle bench failed. The sizes and the
switches were therefore not kept.

.. list-table:: Tails on with a switched sense input, extracted block
   :header-rows: 1

   * - figure
     - run
     - result
   * - least phase margin of the five loops
     - own testbench, tt / ss_cold / ff_hot
     - 69.0 / 73.4 / 74.9 deg
   * - least phase margin, seven loops
     - signoff sim cmfb_loop at tt
     - 59.1 deg (57.2 at 1.9 V, -40 C)
   * - least phase margin, seven loops
     - signoff sim cmfb_loop at ss_cold
     - 54.5 deg (52.3 at 1.9 V, -40 C)
   * - power at full code
     - signoff sim sweep at tt
     - 48.2 mW
   * - backoff current ratio
     - signoff sim backoff at tt
     - 0.310

The margin is lost at the pair's sense gate, which now sits behind the switch
as well as the sense resistors. In hand runs of the cmfb_loop deck at
ss_cold, section A read 54.7 degrees with the switch, 63.0 degrees with the
switch replaced by a short, 53.7 degrees with a 16/0.35 switch and 56.3
degrees with a 16/0.35 switch whose well is tied to the pair side. An added
4/0.15 nfet_01v8_lvt in parallel gave 54.0 degrees, and longer zero
resistors (6 um instead of 4 um, 8 um instead of 6 um in section D) raised the unity gain to 135 MHz and left
the margin at 54.5 degrees. Note that the short shows the sized OTAs
themselves have only about 3 degrees to spare at ss_cold on the extracted
core, and less at 1.9 V, -40 C.

On the toggle bench (signoff sim toggle at tt, extracted core) every single
section toggle settled as fast as before or faster, and cm_settling stayed
within 5.1 ns. B, C and D off together and the successive turn-on did not.

.. list-table:: Toggle bench at tt, extracted core, envelope / common mode settling in ns
   :header-rows: 1

   * - event
     - tail switched, small OTAs
     - tails on, switched sense input
   * - wake_on
     - 4.81 / 4.31
     - 3.70 / 4.18
   * - d_off
     - 2.78 / 3.61
     - 3.92 / 3.49
   * - d_on
     - 4.67 / 4.17
     - 3.61 / 4.01
   * - c_off
     - 4.38 / 3.75
     - 2.96 / 3.32
   * - c_on
     - 4.38 / 4.43
     - 3.13 / 4.40
   * - b_off
     - 2.98 / 3.17
     - 3.36 / 3.54
   * - b_on
     - 3.20 / 4.86
     - 3.09 / 5.03
   * - bcd_off
     - 3.60 / 2.95
     - 6.90 / 3.88
   * - seq_on
     - 4.78 / 4.28
     - 17.35 / 4.23

The kick on vref is no longer the cause. vref moved by 37.5 mV at its largest
(bcd_off) against 48.9 mV with the small OTAs in the same bench, and by 4.9 to
8.1 mV downward at every turn-on, where the small OTAs gave 9 to 10 mV upward
at every turn-on but b_on. vbota, probed in hand runs of both decks, moved by
28 mV at bcd_off and 16 mV at d_off in both, so those kicks come from
elsewhere in the core. At the single turn-on events it moved by 5.6 to 8.8 mV
against 12 to 16.5 mV with the tail switched. The parked gate level vpark_buf
also moved alike in both, by up to 7.6 mV from state to state, and had not
settled to 1 mV within 40 ns in either, so the parked OTAs, which now drive a
small balanced current into it, do not visibly load it.

The failing events instead show a slow tail on the envelope. After seq_on it
sits 0.5 to 0.8 % above its final value from 8 to 20 ns and decays with a
time constant of roughly 20 ns, against 0.2 to 0.5 % in the same window with
the small OTAs. A hand run of the same deck in which each parked OTA drove
an ideal copy of vpark_buf, instead of vpark_buf itself, gave the same
envelope after seq_on to within 0.05 %. The cause was not traced further.

An enable for sized OTAs therefore also needs the loop margin back with the
switch in place (a lower unity gain, or a sense pole moved clear of it), and
the slow envelope tail after bcd_off and seq_on traced, before the toggle
bench is run again.
