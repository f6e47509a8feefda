Stepped source ran away after its last point
============================================

The power sweep builds its input levels with a pwl() expression in a
behavioural source. ngspice extends a pwl() function past its last point with
the slope of the last segment, not with its last value, so the final level of
the sweep kept rising and the last sweep point read a gain of -0.6 dB at
10.8 dBm. Every stepped pwl() in the benches now ends with a point far beyond
the end of the run (1 us) at the level it must hold.
