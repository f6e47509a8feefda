Design review findings
======================

The plan was reviewed before any circuit was built, by reading and hand
calculation, and again later by a second reading of the plan against the
specification. Each finding below is a failing case worked through the plan.
The table gives the case, its severity, the fix as built and the run that
covers it, with what that run has measured so far. Every figure comes from
``signoff run signoff/ebeseg.toml`` on the schematic (no layout is drawn yet),
at the corners named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - At ss_cold and 1.7 V a PMOS-input OTA needs its source near
       vref + 1.0 V, above the supply, so no loop can hold the driver
       common mode.
     - fatal
     - Five-transistor OTAs with nfet_01v8_lvt input pairs in ebeseg_cmfb.
     - cmfb_loop and function at every corner: phase margin 63.9 to 75.3
       degrees over the four section loops, states_stepping 3 at tt, ss_cold
       and ff_hot
   * - 2
     - With the tail set by the loop, the ss_cold tail current falls to
       about 0.33 mA and the driver alone compresses 0.7 to 1.7 dB at
       6 dBm.
     - fatal
     - Fixed tails mirrored from vtail; the loop drives a PMOS injector in
       parallel with R_cm.
     - sweep at every corner: gain at 6 dBm within 0.75 dB (tt), 0.05 dB
       (ss_cold) and 0.46 dB (ff_hot) of small signal
   * - 3
     - A section turned on with its tail parked at the nominal current
       starts its common mode 0.35 V off at ss_cold or ff_hot, and settles
       in 6 to 8 ns.
     - serious
     - vpark comes from an always-on replica driver with its own loop; the
       park is released and the OTA enabled 0.5 ns after the drain switch
       closes, which settled faster than 1 ns at ss_cold.
     - toggle at every corner: worst envelope settling 4.05 ns (tt),
       6.45 ns (ss_cold, open), 4.08 ns (ff_hot); worst common-mode settling
       4.3, 5.7 and 4.1 ns
   * - 4
     - A loop near 160 MHz with 20 kohm sense resistors keeps only 50 to 59
       degrees of phase margin at ss_cold.
     - serious
     - Sense resistors near 10 kohm a unit, scaled with the section, and a
       unity-gain frequency near 120 MHz.
     - cmfb_loop at every corner: 63.9 degrees at ss_cold is the lowest,
       unity gain 110 to 160 MHz
   * - 5
     - Each toggle draws a 2 to 3.5 mA step through the 1 nH supply
       bondwire, which rings with an undamped decoupling capacitor for 3 to
       8 ns.
     - serious
     - ebeseg_decap carries a series damping branch near sqrt(L/C); the
       injector gate drive is referred to vdd; every bench has the supply
       bondwire.
     - toggle at every corner, as for finding 3
   * - 6
     - A magnitude that sits on a threshold toggles S8 and S4 every sample.
     - serious
     - The controller moves up at once and down only below 15/16 of the
       threshold.
     - logic bench (not built yet, so no run)
   * - 7
     - At the envelope nulls of two tones S2 and S1 last one or two
       samples, while a model fitted to isolated toggles would miss the
       overlap.
     - serious
     - The model's settling is fitted to runs with sections toggled one
       and two samples apart; the toggle bench switches B, C and D at
       successive samples.
     - model bench (not built yet, so no run); toggle switches B, C and D
       at successive samples
   * - 8
     - In power-down with phi high the driver outputs drift up, vcas
       floats, and at release every unit runs near Vgs = vdd.
     - serious
     - pd gates phi; NMOS clamps hold the driver outputs at vss while off;
       vcas is pulled to vssp; rdy holds section A and the parks.
     - wake at every corner: 126 ns (tt), 172 ns (ss_cold), 92 ns
       (ff_hot); sleep at ff_hot: 12.4 uA against a 2 uA stretch goal
   * - 9
     - A section turning off settles towards a leakage-level common mode,
       so a band of 1% of the final value is set by the solver.
     - serious
     - The band is 1% of vref for every driver output common mode and 1%
       of the final envelope, with the envelope averaged over one carrier
       period.
     - toggle at every corner; tests of the envelope reader, which
       pass
   * - 10
     - At ss_cold the drain swing of 0.78 V ignored the network loss and
       the CS device's own saturation, putting P1dB at 4.4 to 5.4 dBm.
     - serious
     - Units about 25 um at 1 mA a side, vcas sharing the slack.
     - sweep at ss_cold: 0.05 dB of compression at 6 dBm, with the
       gain 1 dB down near 8.8 dBm
   * - 11
     - The delay cell's replica swings only vref +-0.2 V, so no inverter
       threshold toggles at all three corners, and full-size replicas draw
       1.5 mA.
     - fatal
     - Quarter-scale replicas followed by a differential-to-CMOS stage
       referred to the replica's complementary output.
     - function and toggle at every corner, as above; skew 157 to 256 ps
       against a 100 ps stretch goal
   * - 12
     - About 1.6 us of 2.4 GHz transient a corner costs more CPU than first
       counted.
     - minor
     - Benches kept short; the mismatch samples run the small-signal bench
       at typical only.
     - CI time of the full run: the whole sign-off takes about 4 minutes
       on 8 cores

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 13
     - While B, C and D turn on at successive 6.25 ns samples, up to seven
       units of parked injector gate hang on vpark, whose quarter-unit loop
       then slows to a few MHz. A drain switch lifting an injector source
       moves vpark by about 100 mV, so the next section starts far outside
       10 mV.
     - serious
     - Parked gates are driven by a follower of vpark sized for seven
       units, outside the replica loop. The toggle bench turns B, C and D
       on at successive samples, from rest and soon after a wake in S1.
     - toggle at every corner: B, C, D on at successive samples settles in
       3.87 ns at tt from rest and 4.05 ns after a wake; at ss_cold 5.71 and
       6.45 ns (open)
   * - 14
     - DAC and upconverter latency that is not a whole number of 6.25 ns
       cycles leaves up to 3.1 ns of control-to-envelope error with
       whole-cycle alignment, about -29 dBc of IM3 alone and -27 dBc with
       compression.
     - serious
     - The controller will add a half-cycle alignment step launched from
       the falling clock edge, and the im3 run will use the worst remaining
       fractional latency; the datasheet will state the permitted latency
       error.
     - im3 (not built yet, so no run); the rule is written into the
       controller's description
