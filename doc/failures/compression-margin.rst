Compression at the slow, hot, low-supply crossing
=================================================

On the repaired bench (vss bondwire, rfout pads, match retuned) hand runs of
the sweep deck gave 0.79 dB of compression at 6 dBm at tt, 0.90 dB at
ss_cold and 0.75 dB at ff_hot, and 1.25 dB at ss, 1.7 V, 85 C, outside the
locked corners but inside the specified range. Splitting the gain into the
driver (rfin to gate) and the output stage (gate to drain) showed both
compressing by about the same amount at 6 dBm.

A driver differential pair compresses with its output swing against its
tail current times its load, so the load and the tail are the handles, not
the pair's width: a narrower pair (8 and 6 um) lost gain and gained only
0.05 to 0.15 dB. A load of 250 ohm on the drains instead of 300 ohm moved the
work to the driver and made it worse (1.08 dB).

As built, each driver unit's tail and load resistors are 15% larger, the
replica current (and with it the unit current) 20% larger, and the cascode
gates sit at vdd (see the note on cascode stress). Hand runs of the sweep
deck on the schematic then gave 0.46 dB at tt, 0.56 dB at ss_cold and
0.37 dB at ff_hot, and at the crossings 0.70 dB (ss, 1.7 V, 85 C), 0.58 dB
(tt, 1.7 V, 85 C), 0.54 dB (ss, 1.9 V, 85 C), 0.43 dB (ff, 1.7 V, -40 C) and
0.33 dB (ff, 1.9 V, -40 C). P1dB is 7.0 dBm or more everywhere. Supply power
at full code at tt rose from 41.6 to about 47 mW, against 50.
