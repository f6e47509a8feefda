ebeseg datasheet
================

ebeseg is a segmented linear power amplifier for the 2.4 GHz Wi-Fi radio of a
wireless microcontroller, in SKY130. Its class-A cascode output stage is split
into sections of 1, 1, 2 and 4 units (A, B, C, D), each with its own
dc-coupled driver. The segment controller picks the state from the baseband
magnitude and doubles the digital samples at each step down, so the chain gain
stays constant while the supply current follows the signal.

Block diagram
-------------

::

   i,q (12 b) -> [ebeseg_ctrl] -> i,q x2^k ----------> DAC/upconverter --> rfin_p/n
                      | phi1..3, pd                                          |
                      v                                                      v
    pd -----> [ebeseg_dly] -- ens/park A..D --> [ebeseg_drv] A B C D --g*--> [ebeseg_out] --> rfout_p/n
                   ^ rdy                           ^ ig A..D    | sense      8 units + replica
                   |              [ebeseg_cmfb] ---+------------+  <-- vref ---+
                   |              four section loops + replica-driver loop (vpark)
    [ebeseg_bias] reference, start-up, ready, replica-loop preset
    [ebeseg_decap] supply decoupling, damped vssp return

ebeseg_out, ebeseg_drv and ebeseg_cmfb are drawn; ebeseg_bias, ebeseg_dly and
ebeseg_decap are schematics.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.7 to 1.9 V, drivers, bias and control
   * - vss
     - supply
     - ground of drivers, bias and control, on its own bondwire
   * - vssp
     - supply
     - output-stage ground, four bondwires
   * - rfin_p, rfin_n
     - in
     - RF input, ac-coupled on chip, from a 100 ohm differential source
   * - rfout_p, rfout_n
     - out
     - cascode drains, to the centre-tapped choke and the L match
   * - pd
     - in
     - power-down, active high, 1.8 V CMOS
   * - phi1, phi2, phi3
     - in
     - enables of sections B, C and D, 1.8 V CMOS, ignored while pd is high

States
------

.. list-table::
   :header-rows: 1

   * - State
     - phi1 phi2 phi3
     - Sections on
     - Gain against S8
     - Digital gain
     - Baseband magnitude
   * - S8
     - 1 1 1
     - A B C D
     - 0 dB
     - x1
     - 1/2 full scale and above
   * - S4
     - 1 1 0
     - A B C
     - -6 dB
     - x2
     - 1/4 to 1/2 full scale
   * - S2
     - 1 0 0
     - A B
     - -12 dB
     - x4
     - 1/8 to 1/4 full scale
   * - S1
     - 0 0 0
     - A
     - -18 dB
     - x8
     - below 1/8 full scale

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Carrier
     - 2.4 GHz
   * - Load
     - 100 ohm differential balun, through the external choke (4.5 nH a
       half, centre-tapped, k = 0.9), 0.63 pF shunt and 4.35 nH series, Q of
       50, with 1 nH bondwires and a 0.35 pF pad with its ESD pair at a Q of
       20 on each rfout, returned to the board ground in every figure here
   * - Baseband clock
     - 160 MHz

The output stage's common mode relies on the pads' loss: with pads of Q 50 it
was seen to oscillate at -40 C with all sections on.

Electrical characteristics
--------------------------

The figures come from run K, ``bash .ci/run`` on a clean clone of the commit
that rebuilt the delay cells' comparators (spec/table.md and
spec/values.csv of its ``signoff run signoff/ebeseg.toml``), at the three
corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.7 V, -40 C, resistors and capacitors
high; ff_hot: ff, 1.9 V, 85 C, low) and at the crossings named in the rows.
Transistor figures are from the extracted core, in which the drivers, loops
and output stage are simulated from their drawn layout (capacitance
extracted) and the bias, delay cells and decoupling from their schematics;
the model figures are from the envelope model with that corner's fit. Full
code is the drive that gives 3 dBm in S8 at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Small-signal gain, S8 (dB)
     - 16.60
     - 17.51
     - 15.60
     -
   * - Output at full code, S8 (dBm)
     - 3.01
     - 3.82
     - 2.07
     -
   * - Output P1dB (dBm)
     - 7.27
     - 6.77
     - 7.59
     -
   * - Gain at 6 dBm against small signal (dB)
     - 0.64
     - 0.77
     - 0.55
     - at most 1
   * - The same at 1.7 V and 85 C (dB)
     - 0.80
     - 0.96
     - 0.68
     - at most 1
   * - Gain steps 8-4, 4-2, 2-1 (dB)
     - 5.97 to 6.07
     - 5.96 to 6.08
     - 5.99 to 6.06
     - 5.2 to 6.8
   * - Gain steps over 20 mismatch samples (dB)
     - 5.65 to 6.30
     - 5.51 to 6.39
     -
     - 5.2 to 6.8
   * - Supply power at full code (mW)
     - 47.14
     - 36.86
     - 62.47
     - at most 50 at tt
   * - Supply current at -12 dBm, segmented against all on
     - 0.319
     -
     -
     - at most 0.40 at tt
   * - Envelope settling after a section toggle, toggle bench (ns)
     - 2.94 to 4.77
     - 3.73 to 11.79
     - 1.67 to 4.84
     - at most 6, missed
   * - Driver common-mode settling (ns)
     - 2.92 to 4.60
     - 3.32 to 5.47
     - 2.65 to 4.12
     - at most 10
   * - Wake from power-down to within 1 dB (ns)
     - 105
     - 137
     - 78
     - at most 200
   * - Common-mode loop phase margin (degrees)
     - 65.9
     - 62.6
     - 70.0
     - at least 60
   * - The same at 1.9 V and -40 C (degrees)
     - 65.3
     - 61.3
     - 69.5
     - at least 60
   * - Reference current after ramps and release (%)
     - 99.995
     - 100.0
     - 99.995
     - 95 to 105
   * - Largest output-stage device voltage (V)
     - 1.75
     - 1.72
     - 1.79
     - at most 1.95
   * - Common mode left 2 ns after a kick
     - 0.0233
     - 0.0369
     - 0.0119
     - at most 0.1
   * - Power-down current (uA)
     -
     -
     - 12.6
     - 2 (stretch), missed
   * - Control-to-envelope skew across sections (ps)
     - 1064
     - 1275
     - 1011
     - 100 (stretch), missed

The envelope settling row is missed at ss_cold and at tt. The figures above
are those of the toggle bench, whose events come 40 ns apart and switch B and
C with the other sections on, states that the controller never makes. There
B, C and D switching off together take 11.79 ns at ss_cold and turning on at
successive samples from rest 6.86 ns, and every other event settles within
4.96 ns at ss_cold, 4.77 ns at tt and 4.84 ns at ff_hot. From a settled
state, every turn-on, S4 to S1, S8 to S1 and S8 to S2 at ss_cold, and S8 to
S1 at tt were seen to miss 6 ns (up to 17.7 ns and 11.6 ns), in hand runs of
each state change of the controller with 60 ns holds on the extracted core;
every change settled within 5.66 ns at ff_hot. The envelope keeps a tail of
about 1% that decays over some 40 ns, part of which a 40 ns hold reads as
the final value. The turn-off of B, C and D kicks the tail bias vtail, which
recovers through the reference diode in about 25 ns at ss_cold, and section
A's envelope follows it; that is not the whole cause, and the rest is not yet
attributed. The design notes
"Tail bias recovery after several sections switch", "Envelope settling at
ss_cold after a wake" and "Replica loop wind-up during a wake" hold the
attempts.

The nominal gain steps sit within 0.07 dB of 6.02 dB at every corner, and
5.96 to 6.11 dB at the two crossings (hand runs of ``signoff sim steps``, on
the delay cells before their comparators were rebuilt, which moved the
nominal steps at ss_cold by less than 0.001 dB).
Over the 20 mismatch samples of run K the 60 steps have a mean of 6.02 dB and
a standard deviation of 0.13 dB at tt, and a mean of 6.01 dB and a standard
deviation of 0.17 dB at ss_cold. ``make mismatch``, 200 samples at tt with
the seed 20261 on the same circuit, gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Steps 8-4, 4-2, 2-1, mean (dB)
     - 6.03
   * - Standard deviation (dB)
     - 0.16
   * - Least and greatest step (dB)
     - 5.52, 6.47
   * - Samples with every step within 5.2 to 6.8 dB
     - 200 of 200
   * - Samples with every step within 5.6 to 6.4 dB
     - 195 of 200

The spread is that of the common-mode loops' offsets (about 11 mV sigma a
loop), which move each section's output-stage bias; OTAs sized for a 3 mV
offset were tried twice and are not in the design (design note "Common-mode
loop offset and the gain steps").

.. image:: ebeseg_gain_current.png

Gain and supply current against output power, all sections on (run K, sweep
bench; the grey line marks 6 dBm).

.. image:: ebeseg_states.png

Output and supply current in each state at full-code drive (run K, function
bench).

.. image:: ebeseg_toggle.png

Envelope after a section toggle at tt, against its level 38 to 40 ns after
the control edge at the core pin, with the 1% band: the whole step over the
first 12 ns (left) and the band over the 40 ns hold (right) (run K, toggle
bench). The
switching of B, C and D together shows the tail bias recovery.

Power-down and wake
-------------------

With pd high the bias, drivers and loops are off, the driver outputs are
clamped to vss and the cascode gates pulled to vssp; phi1..3 are ignored.
After pd falls, the reference starts, rdy rises once the driver tails are up,
and the sections then enable. Until rdy, the replica loop is held at a preset
near its settled level, so parked sections are ready for a turn-on as soon as
the wake ends. The output is within 1 dB of its final level 78 to 137 ns after
the release (run K).

Segment controller interface
----------------------------

ebeseg_ctrl (rtl/ebeseg_ctrl.sv) runs on the 160 MHz baseband clock and sits
between the baseband and the DAC. Its page, "Segment controller", gives the
rules in full.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 160 MHz baseband clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - en
     - in
     - 1
     - amplifier enable
   * - i_in, q_in
     - in
     - 12
     - baseband samples, two's complement, magnitude at most 2047
   * - align
     - in
     - 3
     - delay of phi against the samples, 0 to 7 whole cycles
   * - half
     - in
     - 1
     - a further half cycle, phi launched from the falling edge
   * - i_out, q_out
     - out
     - 12
     - samples shifted left by the state's shift, saturating at +-2047
   * - phi1, phi2, phi3
     - out
     - 1 each
     - section enables to the core
   * - pd
     - out
     - 1
     - power-down to the core, the registered complement of en

A sample leaves six cycles (37.5 ns) after it is captured. A section turns on
in the sample whose magnitude reaches its threshold (1024, 512 or 256) and off
once the magnitude falls below 15/16 of it. align and half are set while the
amplifier is powered down, so that phi reaches the core together with the RF
envelope of the samples it belongs to, after the DAC and upconverter. With
half-cycle steps the worst remaining timing error is a quarter cycle
(1.56 ns). In reset, pd is high, phi selects S1 and the samples are zero.

Envelope model and linearity
----------------------------

ebeseg_model (model/ebeseg_model.sv, page "Envelope model") is a real-number
SystemVerilog model of the complex envelope. Its gains, compression, section
delays and step shapes are fitted at each corner to whole-core transistor
runs on the extracted blocks, and it is checked against a further transistor
run that the fit never saw. The figures below come from the model bench of
run K at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Model against transistors, full-code gain, worst state (dB)
     - 0.098
     - 0.124
     - 0.039
     - at most 0.5
   * - Two-tone IM3, 10 MHz apart, peak at full code, phi a quarter cycle
       late (dBc)
     - -31.5
     - -31.2
     - -31.8
     - at most -28
   * - The same, phi a quarter cycle early (dBc)
     - -38.6
     - -42.9
     - -37.7
     -

The permitted latency error follows from these runs: with phi within a
quarter cycle (1.56 ns) of the RF envelope either way, which the half-cycle
alignment step always reaches, the model gives -31.2 dBc or lower at every
corner. A whole-core run of the quarter-late case at ss_cold, two tones
through the controller with held DAC samples, read worse than the model,
though within -28 dBc (a hand run on the delay cells before their comparators
were rebuilt), so the margin on the chip is smaller than the model shows. Phi
late is the worse direction, because it adds to the sections' own turn-on
delays. Larger errors were not run.

.. image:: ebeseg_im3.png

Spectrum of the model's output envelope for the two tones at each corner,
phi a quarter cycle late and a sample on every envelope peak (run K, model
bench records two_tone_late_0.txt); with the peaks between samples IM3 reads
0.25 to 0.34 dB worse (the table above). The lines are 5 MHz apart, on either
side of the carrier; the dashed marks are the IM3 limit at -15 and +15 MHz. The products
at -35 and +35 MHz reach about -26 dBc at ss_cold (read from the plot): they come from the
sections switching on and off with the envelope and are not held by any row
of the specification.

Layout
------

.. image:: ebeseg_out_layout.png

.. image:: ebeseg_drv_layout.png

.. image:: ebeseg_cmfb_layout.png

The output stage, drivers and loops, drawn by the scripts under layout/ and
plotted by tools/layout_png.py. Each is clean in Magic's and the kit's KLayout
DRC and matches its schematic in LVS.

Generated files
---------------

The four curves above are drawn by tools/datasheet_plots.py from the output
folder of a whole sign-off run (``python3 tools/datasheet_plots.py --run
build/signoff/ebeseg/spec``), and the layout plots by ``make plots``.
