Choke wound against the differential signal
===========================================

The first board model coupled the two halves of the centre-tapped choke with
both windings dotted at the package side. Differential current then cancelled
the flux, so the drains saw only the leakage inductance of about 1 nH a side
(Q near 5) instead of about 19 nH. The output block bench measured
5.9 + j31.7 ohm at each drain and a gate-to-load gain of -5.9 dB instead of
+13.2 dB at tt.

The n half is now wound on from the centre tap (its inductor runs from the tap
towards the drain), so differential flux adds and common-mode flux cancels.
The output stage then sees 149.6 + j1.0 ohm a side at 2.4 GHz, and the
common-mode inductance stays near 1 nH a side.
