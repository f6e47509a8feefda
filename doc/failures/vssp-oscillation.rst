Common-mode oscillation on vssp
===============================

With the core's vss on the bench ground and no pad on rfout, vssp and vcas
grew from the operating point at ff_hot into a 24 GHz oscillation of about
1 V peak-to-peak, which the differential output hid until the drive passed
4 dBm. A current injected into vssp in an AC run (output stage, drivers and
board at their operating point) showed a parallel resonance at 24.1 GHz with
a real part of -755 ohm at ff_hot, and negative real parts from 15.7 to
24.3 GHz at every corner.

The loop is the cascode acting as a common-gate stage. Its gate is held to
vssp by the 2 pF vcas capacitor, so the four vssp bondwires (0.25 nH) sit in
the gate return, and the drain sees only its bondwire, which is inductive
above the carrier. Moving the vcas capacitor to the core ground cut the peak
from 1147 to 85 ohm but left a negative real part. Gate stoppers of 100 ohm
on each cascode gate left it at -190 ohm.

Fixes, each checked with the vssp impedance at the three corners:

- The board model now carries a pad with its ESD pair on each rfout
  (0.35 pF, Q of 20) and vss on its own bondwire. The pad capacitance shunts
  the drain above the carrier, and the resonance drops to a Q of 2.5 to 2.7
  (3.1 with a lossless pad). Without the pad the mode stays near 14 GHz with
  a Q of about 20.
- ebeseg_decap returns vssp to vss through 10 pF and 10 ohm, which damps the
  mode whether or not the pad is there: a Q of 1.6 to 1.9 with the pad and 3.0
  to 3.3 without it. The 10 ohm also damps the bondwire pair against the
  10 pF near 1.4 GHz.

The stability bench kicks vssp with 1 mA for 40 ps from the operating point
and at 6 dBm, under trapezoidal integration, and compares each kicked run
with an unkicked one. The cascode gate now sits at vdd through a switch (see
the note on cascode stress); a switch three times wider gives the same vssp
impedance, so the stiffer branch that broke into oscillation in the first cut
is stable too.
