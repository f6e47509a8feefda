Segment controller
==================

ebeseg_ctrl is synchronous SystemVerilog logic on the 160 MHz baseband clock.
It is not built yet, so this page holds the rules it must meet.

Function
--------

The controller takes signed 12-bit i and q with a magnitude of at most full
scale. It compares i^2 + q^2 with the squares of the three thresholds (1/2,
1/4 and 1/8 of full scale), which is a leading-one detection on the squared
magnitude, and picks the state. It moves up a state as soon as the magnitude
reaches a threshold and down only once the magnitude has fallen below 15/16 of
it, so that a magnitude sitting on a threshold cannot toggle a section every
sample. i and q are shifted left by 0 to 3 places to restore the chain gain.
The shift is exact and cannot overflow, because the state is never below the
one the magnitude needs.

.. list-table::
   :header-rows: 1

   * - State
     - phi1 phi2 phi3
     - Shift
     - Magnitude
   * - S8
     - 1 1 1
     - 0
     - 1/2 FS and above
   * - S4
     - 1 1 0
     - 1
     - 1/4 to 1/2 FS
   * - S2
     - 1 0 0
     - 2
     - 1/8 to 1/4 FS
   * - S1
     - 0 0 0
     - 3
     - below 1/8 FS

Alignment
---------

phi and the shifted samples leave on the same clock edge, and phi is then
delayed to match the latency of the DAC and upconverter. That latency need
not be a whole number of 6.25 ns cycles. With whole-cycle steps alone, a
latency of 2.5 cycles leaves phi 3.1 ns early or late. A hand estimate, not
yet simulated, puts that at about -29 dBc of IM3 for two tones 10 MHz apart,
or about -27 dBc with the compression of the output stage added, against the
specification's -28 dBc.

The alignment therefore has a half-cycle step: align[2:0] sets whole cycles,
and a further bit launches phi from the falling clock edge. The worst
remaining timing error is then a quarter cycle (1.56 ns). The im3 run of the
model is to be made with that worst fractional latency, and the datasheet is
to state the permitted latency error.

pd is registered from an enable input.
