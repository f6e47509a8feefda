Design review findings
======================

The plan was reviewed before any circuit was built, by reading and hand
calculation, and again later by a second reading of the plan against the
specification. Each finding below is a failing case worked through the plan.
The table gives the case, its severity, the fix as built and the run that
covers it, with what that run has measured so far. Figures in findings 1 to
14 come from ``signoff run signoff/ebeseg.toml`` on the schematic of the first
cut, before the review of that cut; findings 15 on name their own runs.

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
       threshold, with a hysteresis of its own for each section.
     - logic bench (``signoff sim``): 2000 samples within 1/32 of each
       threshold, at random phase, change the state once; each threshold
       crossed up and down at its 15/16 point; no failed check
   * - 7
     - At the envelope nulls of two tones S2 and S1 last one or two
       samples, while a model fitted to isolated toggles would miss the
       overlap.
     - serious
     - The model's settling is fitted to runs with sections toggled one
       and two samples apart; the toggle bench switches B, C and D at
       successive samples.
     - model bench (``signoff sim`` at each corner): the fit takes its
       delays and steps from S8 to S1 and back at successive samples, an
       envelope null with S2 and S1 one sample each and S4 for one sample;
       the model follows that record to 0.95% rms of the full-code envelope
       at tt and 1.10% at ss_cold; toggle switches B, C and D at successive
       samples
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
     - toggle at every corner: B, C, D on at successive samples, with the
       parked-gate follower now four copies of the replica's and 40 ns
       holds, settles in 10.07 ns at tt from rest and 7.69 ns after a wake,
       16.11 and 10.36 ns at ss_cold and 4.18 and 4.19 ns at ff_hot; the
       parked gates are within 2 mV of the replica 200 ns after a wake at
       ss_cold, and what remains is the tail bias recovery (design note
       "Tail bias recovery after several sections switch"), open in the
       pending list
   * - 14
     - DAC and upconverter latency that is not a whole number of 6.25 ns
       cycles leaves up to 3.1 ns of control-to-envelope error with
       whole-cycle alignment, about -29 dBc of IM3 alone and -27 dBc with
       compression.
     - serious
     - The controller launches phi from the falling clock edge when half
       is set, half a cycle after align whole cycles; the im3 run uses the
       worst remaining fractional latency, a quarter cycle with phi late
       and with phi early, and the datasheet will state the permitted
       latency error.
     - logic bench (``signoff sim``): the phi edge lies align x 6.25 ns,
       plus 3.125 ns with half set, after the sample edge at every align
       code; model bench (``signoff sim`` at each corner): im3 -32.67 dBc
       (tt), -31.65 (ss_cold) and -33.00 (ff_hot) with phi a quarter cycle
       late, 6 dB or more lower with phi early

Review of the first cut
-----------------------

A review of the first cut read its netlists, benches, envelope reader and
notes, and ran the sweep at tt, ss_cold and ff_hot with the common-mode nodes
saved, under both integration methods and with a finer step. Its findings and
their fixes follow; figures come from the run named in the last column. Run A
is ``signoff run signoff/ebeseg.toml`` in a clean clone of the commit that drew
the three blocks, on their extracted layouts, before the replica loop's
compensation was raised; run D is ``bash .ci/run`` in a clean clone of the
commit after it; run E is ``bash .ci/run`` in a clean clone of the commit
that added the replica loop's preset; hand runs are the sign-off decks run in
plain ngspice on the schematic at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 15
     - The core's vss was the bench ground, so drivers, bias, loops, delay
       cells and decoupling returned through no bondwire, and vref, made on
       vssp, was compared on an ideal vss.
     - serious
     - vss has its own bondwire in every bench, the control buffers return
       to the board ground, and the standard cells are reached through
       $PDK_ROOT. The damping branch (4 ohm) already sits near the
       sqrt(L/C) of the 2 nH loop and was kept.
     - toggle, wake and cmfb_loop at every corner on the extracted core
       (figures under findings 20 and 21 and in the README)
   * - 16
     - rfout carried only a 30 fF wire load; a pad with ESD adds 0.3 to
       0.4 pF a side and detunes the L match.
     - serious
     - The board model carries a 0.35 pF, Q of 20 pad estimate on each
       rfout, and the choke (4.5 nH a half), shunt capacitor (0.63 pF) and
       series inductor (4.35 nH) are retuned so the drains see the same
       277 + j98 ohm as before.
     - sweep and steps at every corner on the extracted core (run A):
       small-signal gain 16.4 dB (tt), 17.3 (ss_cold), 15.3 (ff_hot);
       gain steps 5.51 to 5.90 dB, 5.40 to 6.13 dB over 20 mismatch
       samples
   * - 17
     - At 6 dBm the cascode's Vds peaked at 2.03 V (tt) and 2.16 V
       (ff_hot), above the 1.95 V range of the kit's 1.8 V device models.
     - serious
     - The cascode gates sit at vdd through a PMOS switch that opens in
       power-down. A capacitive divider on the gate was tried and cost 1.2
       to 2.9 dB of gain (design note "Cascode driven past the device
       range"). The sweep bench prints every output-stage device's largest
       Vds, Vgs and gate-drain voltage, held by the row stress at 1.95 V.
     - sweep at every corner on the extracted core (run A): stress_v
       1.70 V (tt), 1.74 V (ss_cold), 1.68 V (ff_hot); hand runs on the
       schematic at five crossings of the range: 1.65 to 1.72 V
   * - 18
     - At ff_hot vssp and vcas grew into a 24 GHz, 1 V peak-to-peak
       oscillation, hidden by the differential output.
     - fatal
     - The loop is the cascode as a common-gate stage with the vssp
       bondwires in its gate return. ebeseg_decap returns vssp to vss
       through 10 pF and 10 ohm; the pad capacitance also damps it. The
       stability bench kicks vssp from the operating point and at 6 dBm
       under trapezoidal integration (row cm_stability).
     - stability at every corner on the extracted core (run A): 0.0015
       (tt), 0.0030 (ss_cold), 0.0006 (ff_hot) of the first peak left after
       2 ns, the slowest node decaying at 2.9 per ns; vssp impedance in hand
       AC runs: resonance Q of 1.6 to 1.9, 3.0 to 3.3 without the pads
   * - 19
     - Compression of 0.75 dB at tt left little margin, and the corners are
       only points of the range: on the repaired bench, hand runs gave
       1.25 dB at ss, 1.7 V, 85 C and 1.04 dB at tt, 1.7 V, 85 C.
     - serious
     - The driver and the output stage compress about equally. The replica
       current is 20% higher (unit current with it), the driver tails and
       loads 15% higher, and the cascode gate at vdd gives the CS device
       more room. vin_fs is set again for 3 dBm at tt. The sweep prints
       P1dB and the largest expansion.
     - sweep at every corner on the extracted core (run A): 0.55 dB
       (tt), 0.71 dB (ss_cold), 0.42 dB (ff_hot), P1dB 7.0 dBm or more;
       compression_hot_low_supply, the row kept for the worst crossing,
       at 1.7 V and 85 C: 0.85 dB at ss on the extracted core (run D); design note "Compression at the slow, hot,
       low-supply crossing"
   * - 20
     - The settling final value was the mean of the last 2 ns of a 12 ns
       window, so a slow tail counted as settled; the power-down before
       the successive turn-on was 9.5 ns, shorter than vcas takes.
     - serious
     - The reader extrapolates a tail that still shrinks geometrically over
       the last three 2 ns windows and refuses a record that is still
       moving; its tests include a 5 ns tail. The toggle bench starts in
       power-down from its own operating point. A tail of about 14 ns that
       first dips and then recovers still passed within 12 ns holds, so the
       toggle bench now holds each state 40 ns.
     - toggle at every corner on the extracted core (run D): single
       toggles 1.4 to 4.9 ns; the turn-on 200 ns after a power-down release
       in S1 was still moving 12 ns after D's edge at tt, and at ss_cold the
       record couldn't be read. The cause was the replica loop winding up
       during the wake (design note "Replica loop wind-up during a wake");
       with its fix, run E reads 6.90 ns at tt, 11.85 ns at ss_cold and
       4.00 ns at ff_hot, still open in the pending list; with 40 ns holds
       the turn-off of B, C and D together reads 12.01 ns at tt (``signoff
       sim``) where run F, with 12 ns holds, read 3.69 ns; tests of the envelope reader,
       which pass
   * - 21
     - The replica loop's margin was printed under a name no row read, and
       every margin was taken all-on.
     - serious
     - cmfb_loop prints phase_margin_deg for the four section loops and the
       replica loop in S8, and for section A's and the replica loop in S1.
     - cmfb_loop on the extracted core at ss_cold, with the replica
       loop's compensation raised (design note "Replica loop margin on the
       extracted blocks"): section loops 63.7 degrees and more, replica
       loop 72.0; 62.3 and 70.8 at 1.9 V and -40 C
   * - 22
     - The schematics were label grids written by a generator library.
     - serious (style)
     - The six leaves are drawn by hand with their topology wired, units as
       instance arrays; the generator and its test are gone. netgen
       matched each drawing uniquely against the generated netlist, with no
       property errors, before any circuit change.
     - netgen, once, on each of the six leaves
   * - 23
     - The CI time given for the first cut was far from the real 17 min
       wall and 112 CPU minutes on 8 cores.
     - minor
     - The whole-core benches simulate the extracted drivers, loops and
       output stage with the KLU solver. The largest time step, which set
       the cost of every RF transient, is 8 ps (52 a carrier period) in the
       function, sweep and backoff benches and 10 ps in the toggle and wake
       benches, where it was 4 ps. Against 4 ps the function bench at tt
       reads the envelope 0.15% low at 8 ps and 0.42% low at 12 ps, and its
       settling time the same to 0.01 ns. The reader drops the repeated last
       time point that ngspice writes at the coarser step.
     - run D took 42 min wall and 282 CPU minutes on 8 cores; run E, the
       clean-clone run of ``bash .ci/run`` after the change, took 10 min 10 s
       wall and 70.7 CPU minutes (69 min 44 s user, 1 min 2 s system) on 8
       cores, so a 2-core machine needs about 35 to 40 minutes

Review of the built specification
---------------------------------

A review of the built specification read the landed netlists, benches,
layouts, model, controller and notes, and ran operating points and AC runs of
the steps deck on the extracted core at tt, nominal and for two mismatch
samples. Its findings follow. Run J is ``bash .ci/run`` in a clean clone of
the commit that retuned full code for the longer cascode; hand runs are the
sign-off decks, or copies of them with probes, on the extracted core at the
corner named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 24
     - The extracted steps at tt were 5.56, 5.70 and 5.91 dB against
       6.02 dB. Of the S8 to S4 step, the load seen by rfout moved with the
       output conductance of the on units (cascode and common-source device
       at L = 0.15 um), -0.32 dB; the input node rose as sections turned
       off, -0.08 dB; each section's driver gain rose, -0.09 dB.
     - serious
     - The cascode is L = 0.3 um, eight fingers of 6.25 um, with the
       replica's cascode and the row dummies to match, which brings a
       unit's output conductance at 2.4 GHz from 60 to 16.5 uS (schematic).
       Most of the driver gain rise was the output swing fed back through
       the output units, which the cascode removed. The input load, the
       Miller conductance of the on units' input pairs, is attributed; its
       remedy, neutralising capacitors, did not track the corners and is not
       built.
     - steps on the extracted core (run J): 5.97 to 6.07 dB at tt, 5.96 to 6.08 dB at ss_cold, 5.99 to 6.06 dB at ff_hot; hand runs of
       ``signoff sim steps`` at 1.7 V and 85 C and at 1.9 V and -40 C at
       every corner: 5.96 to 6.11 dB; design notes "Output conductance of
       the short cascode" and "Input load and driver gain that move with
       the state"
   * - 25
     - The 20-sample step row passed by 0.01 dB (least 5.21 dB). Each
       loop's offset moves its section's output-stage bias one for one, and
       the OTA pairs (2/0.5) and mirrors (1.4/0.35) give 11.0 mV sigma a
       loop.
     - serious
     - Not built. OTAs sized for 2.9 mV (16 um2 pairs, 7.8 um2 mirrors)
       brought the 60 steps to a sigma of 0.066 dB on the extracted core,
       but each OTA enable then moved the channel charge of its reference
       device on vref by up to 20 mV and its tail's on vbota by 44 mV, and
       cm_settling reached 19.9 ns. The sizes need an enable that leaves
       that charge in place.
     - gain_step_mismatch (run J): 5.62 to 6.42 dB, mean 6.03 dB, sigma 0.17 dB; ``make mismatch`` over 200
       samples: mean 6.03 dB, sigma 0.16 dB, 5.54 to 6.56 dB, every
       sample within 5.2 to 6.8 dB and 95.5% of them within 5.6 to 6.4 dB; pending item gain_step_spread; design note
       "Common-mode loop offset and the gain steps"
   * - 26
     - The layout drew each OTA pair as two single devices mirrored about
       the centre, not common-centroid.
     - serious
     - Not built with the present sizes. The sized OTAs were drawn with
       pairs and mirrors common-centroid between dummies, clean in DRC and
       LVS, and go with the sizes of finding 25.
     - ebeseg_cmfb DRC and LVS (run J), on the present drawing
   * - 27
     - The gate wiring was about 16 fF a unit on A and B against 22 fF on
       C and 20 fF on D, so in S8 the C and D gate swings were 0.959 and
       0.956 of A's.
     - serious
     - The output stage's gate buses give every unit the same length of
       wire, 36 um stubs for A and B and a middle piece for D, behind a vcas
       shield: 12.7 to 13.6 fF a unit in its own extraction, and C and D
       swing 1.004 and 0.998 of A's in S8 (hand run at tt).
     - steps on the extracted core against the schematic (run J); design
       note "Unequal gate wire in the output stage"
   * - 28
     - With an ideal clamp on vtail the B, C, D-off event still took
       6.09 ns at ss_cold, and the D-on (9.02 ns) and C-on (6.84 ns) events
       at ss_cold were not attributed.
     - serious
     - Open; the settling work that follows attributes each event. The
       pending reason no longer names vtail as the whole cause.
     - toggle at every corner (run J): every event within 4.81 ns at tt and
       4.84 ns at ff_hot; at ss_cold B, C, D off 11.88 ns and the successive
       turn-on from rest 7.74 ns, the others within 5.61 ns
   * - 29
     - Each switched tail's gate charge rises by about 4.2 fC as its drain
       switch opens; B, C and D's 28 tails put about 5.6 mV on vtail, which
       recovers in 18 ns at tt and 25 ns at ss_cold, and no capacitor value
       cures it.
     - serious
     - Open; a tail bias that a toggle leaves undisturbed is the settling
       work that follows.
     - toggle at every corner (run J), as finding 28
   * - 30
     - ebeseg_drv passes LVS with the pieces of gc_p, gc_n, gd_p and gd_n
       taken as joined by the level above, and no level above is drawn.
     - minor
     - Not built. Joining them in the driver block as well as in the
       output stage nearly doubled the gate wire, and compression at ss,
       1.7 V, 85 C reached 1.011 dB and the least loop margin at ss, 1.9 V,
       -40 C 59.85 degrees. The join belongs in one block, with the two
       blocks checked abutted as one cell.
     - design note "Gate buses joined in both blocks"; pending item
       ebeseg_drv_join
   * - 31
     - At ss, 1.7 V, -40 C the delay-cell comparators' tails sat in triode;
       in 8 of 20 mismatch samples a section never turned on.
     - serious
     - Replica load top at 1.2 V; push-pull comparator outputs.
     - gain_step_mismatch_ss_cold; note "Delay-cell comparators without
       tail headroom"
