Envelope model
==============

ebeseg_model (model/ebeseg_model.sv) is a real-number SystemVerilog model of
the amplifier's complex envelope at the balun load. It takes the DAC drive as
a complex number in units of full code and the section enables phi1 to phi3,
and gives the envelope in volts. It runs in Icarus Verilog (``iverilog
-g2012``) and holds no corner's numbers: every parameter is read at run time
from a file that the model bench fits at each corner to runs of the whole
core on transistors.

Equations
---------

The envelope is the drive, delayed by the RF path, shaped by a compression
polynomial and scaled by the sum of the sections' contributions::

    y(t) = x(t - td) (1 + am3 |x|^2 + am5 |x|^4) (g_a + g_b e_b(t) + g_c e_c(t) + g_d e_d(t))

Section A is on whenever the amplifier is, so its enable is 1. The enable of
each switched section follows its control u (phi1 for B, phi2 for C, phi3 for
D) through a delay and a second-order step::

    e'' + 2 zeta w e' + w^2 (e - u(t - D)) = 0

D, w and zeta take their turn-on values after a rising control edge and their
turn-off values after a falling one. A new edge starts its step from wherever
the last one had got to, so a section switched off and on one sample apart
never reaches its final level, as in the transistor runs. The model solves the
step in closed form from each edge and updates the enables every 25 ps
(parameter STEP_NS). The delays are transport delays, so that no pulse is
swallowed.

Compression is a function of the drive, and so the same in every state. The
check run bears this out: at full code in S1, where the output is 18 dB below
S8, the model and the transistors differ by 0.01 to 0.08 dB.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - drive_i, drive_q
     - in
     - real
     - DAC drive, full code = 1 (the controller's i_out and q_out over 2047)
   * - phi1, phi2, phi3
     - in
     - logic
     - enables of sections B, C and D as the controller drives them onto the
       board
   * - out_i, out_q
     - out
     - real
     - complex envelope of the differential voltage at the balun load, V

The phase of the envelope is referred to the sine carrier of the drive. The
parameter file is given as ``+ebeseg_params=FILE``. The model stops with
``$fatal`` on a missing file, an unreadable line, an unknown or repeated name,
a missing parameter, a negative delay or a damping outside 0 to 1.

Parameters
----------

The file holds one ``name value`` pair a line; blank lines and lines that
start with ``#`` are skipped, and a line with anything after its value is
unreadable. Besides the fits of the model bench, one file is written by hand:
tests/cases/ebeseg_model_nominal.params, a nominal core with which the
controller testbench runs the model (doc/ebeseg_ctrl.rst).

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Source
   * - gain_X_re, gain_X_im (X = a to d)
     - V a full code
     - small-signal contribution of section X
     - gain run: A is the S1 gain, B the S2 gain less S1, C the S4 gain less
       S2, D the S8 gain less S4, times the full-code source amplitude
   * - am3_re, am3_im, am5_re, am5_im
     -
     - compression polynomial
     - least-squares fit of the complex gain against drive over the nine
       drive levels of the characterisation run, 0.1 to 1.58 of full code
   * - drive_delay_ns
     - ns
     - envelope delay of the RF path
     - phase slope of the S8 gain between 2.39 and 2.41 GHz
   * - delay_on_X_ns, delay_off_X_ns (X = b to d)
     - ns
     - delay from the control edge at the board buffer's input
     - fit to the state changes of the characterisation run
   * - omega_on_X_rad_per_ns, omega_off_X_rad_per_ns
     - rad/ns
     - natural frequency of the step
     - as above
   * - damping_on_X, damping_off_X
     -
     - damping of the step
     - as above, within 0.2 to 0.95

Model bench
-----------

The bench ``model`` of signoff/ebeseg.toml runs tools/model_bench.py once for
each corner. It works in the run's own folder, includes the corner's header
and the extracted netlists that signoff gives it, and uses the board and
package of every other bench (benches/lib/ebeseg_dut.spice). It fails on any
ngspice or Icarus error and on any record it cannot read.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - What it holds
   * - gain
     - model/gain.sp
     - operating point and ac at 2.39, 2.40 and 2.41 GHz in S8, S4, S2 and S1
   * - char
     - model/char.sp
     - S8 with the drive at 0.1 of full code, then stepped from 0.5 to 1.58 of
       full code every 3 ns, then full-code CW through the states as the
       controller steps them: one state every 8 ns down to S1 and back,
       S8 to S1 and back at successive 6.25 ns samples, an envelope null
       (S4 for two samples, S2, S1 and S2 for one each, S4 for two) and S4
       for a single sample
   * - check
     - model/check.sp
     - full-code CW, S8, S4, S2 and S1 held 12 ns each

The fit takes the contributions from the gain run, the compression from the
drive steps and the section dynamics from the state changes. For the
dynamics each section's complex contribution is solved by least squares at
every step of a Levenberg-Marquardt search over the 18 delays, frequencies
and dampings, so only the timing is fitted to the record. The model enables
are averaged over one carrier period, as the envelope reader averages the
transistor envelope, before they are compared.

The check run is not used by the fit. The model is driven with the same
full-code drive and the same control edges, and the settled envelope of each
state is compared over the 5 ns that end 0.5 ns before the next edge. The
bench prints gain_error_db, the absolute difference in dB, once for each
state (row model_gain, at most 0.5 dB).

Two tones
---------

model/ebeseg_two_tone_tb.sv runs two baseband tones at -5 and +5 MHz through
the controller (rtl/ebeseg_ctrl.sv, align 0, half 0) and the model. The tones
carry a common phase of 30 degrees, so that q is not zero, and are scaled so
that their largest 12-bit sample is 2046. Phi and the shifted samples leave
the controller on the same edge. The phi path is then delayed by a quarter
cycle (1.5625 ns) against the drive, the worst latency error left by the
half-cycle alignment step (see "Segment controller", Alignment), or the drive
by the same against phi. Each case is run with a sample on every envelope peak
and null, and with the samples half a sample away from them. The output is
recorded every 0.125 ns over 400 ns (two periods of the tone pair) after
400 ns of settling, and an FFT of the complex record gives the tones and the
third-order products at -15 and +15 MHz. im3_dbc is the worse of the lower
product against the lower tone and the upper product against the upper tone,
printed for each of the four cases (row im3, at most -28 dBc).

Results
-------

The figures below come from the model bench of run K, ``bash .ci/run`` in a
clean clone of the commit that rebuilt the delay cells' comparators, with the
three drawn blocks from their extracted layouts and the other three leaves as
schematics, and the transistor runs at a largest step of 12 ps. The CPU time
is that of the three ngspice runs, while the other benches of the sign-off
ran beside them on 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_error_db S8, S4, S2, S1
     - im3_dbc, phi late (peak on a sample, straddled)
     - im3_dbc, phi early
     - Settling misfit
     - ngspice CPU
   * - tt
     - 0.036, 0.080, 0.098, 0.096
     - -31.80, -31.55
     - -38.62, -38.81
     - 1.24%
     - 7.7 min
   * - ss_cold
     - 0.033, 0.098, 0.122, 0.124
     - -31.53, -31.25
     - -42.91, -42.94
     - 1.36%
     - 7.7 min
   * - ff_hot
     - 0.032, 0.032, 0.039, 0.038
     - -32.11, -31.78
     - -37.69, -37.88
     - 0.94%
     - 7.8 min

The settling misfit is the rms difference between the fitted enables and the
transistor envelope over the state changes of the characterisation run,
against the full-code envelope. In run G, on the short-cascode output stage,
the model run in Icarus on the same control edges differed from that
record by 0.82% (tt), 1.01% (ss_cold) and 0.71% (ff_hot).

The fitted parameters of run G, on the short-cascode output stage:

.. list-table::
   :header-rows: 1

   * - Corner
     - S8 gain, small signal
     - Compression at full code
     - RF path delay
     - Turn-on delay B, C, D
     - Turn-off delay B, C, D
   * - tt
     - 16.28 dB
     - -0.240 dB, -0.18 degrees
     - 0.326 ns
     - 1.14, 1.09, 1.02 ns
     - 0.67, 0.63, 0.65 ns
   * - ss_cold
     - 17.25 dB
     - -0.391 dB, -0.31 degrees
     - 0.330 ns
     - 1.98, 1.95, 1.81 ns
     - 0.84, 0.86, 0.79 ns
   * - ff_hot
     - 15.20 dB
     - -0.137 dB, -0.10 degrees
     - 0.318 ns
     - 0.82, 0.81, 0.74 ns
     - 0.52, 0.45, 0.49 ns

The delays are those of the step's start. The step then takes about 1/w
more to reach half way, with w between 0.96 and 2.6 rad/ns on turn-on and
4.6 to 6.7 rad/ns on turn-off. The search holds the damping at 0.95 or
below, and several steps of the ff_hot fit sit at that bound.

Phi late by a quarter cycle sets the figure at every corner, because it adds
to the sections' own delays. Phi early by the same amount gives 6 to 14 dB
less IM3. In hand runs of the same two-tone bench on the ff_hot parameters,
the worse tone phase gave -39.1 dBc with no latency error, -38.9 dBc with
every section and the RF path switching at once, and -41.7 dBc from the gain
steps alone, with the compression also taken out.

Planted fault
-------------

The fault fault_circuit_model (tests/faults/fault_circuit_model.patch) swaps
the labels of the input pins of the delay cells for sections C and D, so that
phi2 switches D and phi3 switches C. S4 then has six units on instead of four,
and its gain is 3.3 dB above that of the intact core at tt. The fit follows the circuit, so
model_gain still holds (0.080 dB at most at tt), and im3 fails: -23.52 dBc at
tt, -22.95 at ss_cold and -23.97 at ff_hot, worst case, on a copy of the
project with the patch applied and ``make netlist`` run.

Doubling the load resistors of the replica driver in section D's delay cell
was tried first, with an earlier version of the bench, and left im3 within
0.01 dB at tt. The fitted turn-on delay of
D moved by 9 ps. The replica drives only the gates of its
differential-to-CMOS stage, so its load sets little of the delay from a
control edge to the envelope.

Limits
------

The model holds one step shape per section and direction, fitted over the
whole record, so the dip that a turn-on shows in the first nanosecond and a
slow drift of about 1% after some state changes are left in the misfit. Power
down and the wake are not modelled. The compression is that of S8, applied
in every state to the drive. The ac gains refer to the operating point with
all sections settled.
