Supply current read through the board decoupling
================================================

The backoff bench first took the supply current from the ideal board source.
The 100 nF board capacitor and its 0.5 nH of series inductance form a
resonance near 22 MHz with about 0.07 ohm of damping, so after a state change
the source current rang by +-1.5 mA with a period of about 40 ns, while the
current into the amplifier had settled. The ratio read 0.46 at tt.

The benches now read the current through a zero-volt probe between the board
node and the amplifier's own supply node (the choke centre tap and the vdd
bondwire). The same backoff run then reads 6.38 mA in S2 against 22.02 mA
all on, a ratio of 0.29.
