Segment controller
==================

ebeseg_ctrl is synchronous SystemVerilog logic on the 160 MHz baseband clock
(rtl/ebeseg_ctrl.sv). It takes the baseband samples, picks the amplifier state
from their magnitude, doubles the samples once for every halving of the
amplifier gain, and drives the section enables phi1 to phi3 with a delay that
matches the DAC and upconverter. Every register has an asynchronous reset, and
the only falling-edge register is the half-cycle stage of phi.

Ports
-----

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
     - baseband samples, two's complement, magnitude at most full scale
       (2047)
   * - align
     - in
     - 3
     - delay of phi against the samples in whole cycles, 0 to 7
   * - half
     - in
     - 1
     - adds half a cycle by launching phi from the falling clock edge
   * - i_out, q_out
     - out
     - 12
     - samples shifted left by the state's shift, two's complement,
       saturating at +-2047
   * - phi1, phi2, phi3
     - out
     - 1 each
     - enables of sections B, C and D
   * - pd
     - out
     - 1
     - power-down to the core, the registered complement of en

The sample ports are declared without the signed keyword, because
OpenROAD's netlist reader refuses a signed port in the synthesised top. They
are read and written as two's complement.

States
------

The controller compares i^2 + q^2 with the squares of three thresholds at 1/2,
1/4 and 1/8 of full scale (1024, 512 and 256). This is a leading-one detection
on the squared magnitude. A section turns on in the sample whose magnitude
reaches its threshold, and turns off only once the magnitude falls below
15/16 of it (960, 480 and 240), so that a magnitude sitting on a threshold
can't toggle a section every sample. Each section keeps its own hysteresis,
so the state can move by several steps in one sample, in either direction.

.. list-table::
   :header-rows: 1

   * - State
     - phi1 phi2 phi3
     - Shift
     - On at magnitude
     - Left below magnitude
   * - S8
     - 1 1 1
     - 0
     - 1024
     - 960
   * - S4
     - 1 1 0
     - 1
     - 512
     - 480
   * - S2
     - 1 0 0
     - 2
     - 256
     - 240
   * - S1
     - 0 0 0
     - 3
     - (below 256)
     -

The shift is exact and cannot overflow for samples within full scale,
because the state is never below the one that the magnitude needs. A sample
component of -2048 is outside full scale and is saturated to -2047, as is any
shifted result beyond +-2047.

Pipeline and latency
--------------------

A sample captured by rising edge n leaves at i_out and q_out on rising edge
n + 6, a latency of six cycles (37.5 ns). The squared magnitude is built over
four stages, so that no stage holds more than one short product or one adder.
Every threshold lies at or below 1024, so a component of 1024 or more only
sets a flag that turns every section on, and the smaller magnitudes are
squared in 5-bit halves.

.. list-table::
   :header-rows: 1

   * - Rising edge
     - Registered
   * - n
     - input samples
   * - n + 1
     - magnitudes of i and q, flag for 1024 or more
   * - n + 2
     - squares of the 5-bit halves and their cross products
   * - n + 3
     - sums of the squares and of the cross products
   * - n + 4
     - squared magnitude (21 bits)
   * - n + 5
     - threshold comparisons
   * - n + 6
     - state, shifted samples, phi at align = 0

Alignment
---------

phi and the shifted samples leave on the same clock edge, and phi is then
delayed by align whole cycles to match the latency of the DAC and
upconverter. That latency need not be a whole number of 6.25 ns cycles. With
whole-cycle steps alone, a latency of 2.5 cycles leaves phi 3.1 ns early or
late, which a hand estimate (not yet simulated) puts at about -29 dBc of IM3
for two tones 10 MHz apart, or about -27 dBc with the compression of the
output stage added, against the specification's -28 dBc.

With half set, phi is launched from the falling edge that follows, half a
cycle later. phi therefore changes align x 6.25 ns, plus 3.125 ns with half
set, after the samples that it belongs to. The worst remaining timing error
is a quarter cycle (1.56 ns). The model bench's two-tone runs are made with
that error either way ("Envelope model", Two tones), and the datasheet gives
the resulting IM3 and the latency error it permits. align and half are meant to be set while the amplifier is
powered down. A change while it runs can drop or repeat one state of phi.

Reset and power-down
--------------------

While rst_n is low every output is known: pd is high, phi is S1 (all low)
and both samples are zero. S1 is chosen because it is the state that the
zero samples need, and because it keeps sections B, C and D off when pd is
released, so that only section A wakes with the bias. After reset the
pipeline holds zeros, so phi stays at S1 until the first sample has passed
through. pd follows en one clock edge later. The controller keeps running
while pd is high, and the core gates phi with pd.

Verification
------------

The controller is judged by two testbenches in Icarus Verilog, run by
``make logic`` and by the logic bench of ``signoff sim signoff/ebeseg.toml
logic``. The self-checking testbench (tb/ebeseg_ctrl_tb.sv) checks every
output sample against a reference model of the rules above, and runs the
directed cases below. Its envelope check passes the outputs through the
envelope model (model/ebeseg_model.sv), run with a nominal core's parameters
(tests/cases/ebeseg_model_nominal.params: sections A and B at 1/8 of the
full-code gain, C at 1/4 and D at 1/2, so that the states' gains are 1, 1/2,
1/4 and 1/8 from S8 down, with no compression or delay and a settling time
constant of 0.03 ns). At every mid-cycle with the alignment at zero it
requires the input sample back from the model's envelope to within 1e-6 LSB.
The model's corner fits are judged against the transistors by the model bench
(doc/ebeseg_model.rst), not here. The reset test (tb/ebeseg_ctrl_reset_tb.sv) drives every input
unknown or random before and during a reset asserted mid-cycle, and counts
every output bit that is x or z at each cycle from the reset on, 300 cycles
past its release with known inputs.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
   * - every sample
     - i_out, q_out, phi and pd against the reference model, and the
       envelope against the input sample
   * - thresholds crossed
     - each threshold approached, crossed and left along both axes and
       signs, at threshold - 1, threshold, 15/16 threshold + 1,
       15/16 threshold and 15/16 threshold - 1, and each 15/16 point off
       the axes on a 3-4-5 triangle, (-144, 192) for 240
   * - magnitude on a threshold
     - 2000 samples within 1/32 of each threshold, at random phase, change
       the state exactly once
   * - full scale and beyond
     - +-2047 on each axis, -2048 on each axis and on both, and 2047 on
       both, saturating where beyond full scale
   * - x2 exactness
     - 2000 random samples inside each state's band, fixed seed, with
       i_out and q_out equal to the input shifted by the state's shift
   * - reset in a packet
     - outputs known and correct in reset, and correct after it
   * - alignment
     - phi edges against the sample edges in simulation time, rising and
       falling, at each align code with half clear and set
   * - enable
     - pd against en over 200 random cycles

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - logic.failures
     - 0 of 95548 checks
     - 0
   * - logic.unknown_outputs
     - 0 over 311 cycles
     - 0

The results come from ``signoff sim signoff/ebeseg.toml logic``. The planted
fault fault_logic shifts S1 samples two places instead of three. Run by hand
on a patched copy, the testbench reported 8292 failed checks and the reset
test none.

Implementation
--------------

The stock sky130hd synthesis maps adders to chains of full-adder cells
(ADDER_MAP_FILE), which are slow at the slow library corner. The controller
was synthesised with the stock flow and timed in OpenROAD on
sky130_fd_sc_hd__ss_100C_1v60 with a 5% late derate, without placement and
after gate sizing. It missed 160 MHz by 2.9 ns in the squared-magnitude
adder. With the full-adder map left out, the same run gave 0.37 ns of slack.
The flow should therefore synthesise without that map.

Place and route
---------------

The controller is placed and routed by the stock OpenROAD flow on sky130hd,
from flow/config.mk and flow/constraint.sdc. ``make flow`` runs it in
build/flow on one thread, times the routed design and prints the figures of
the flow rows. The flow synthesises without the full-adder map, as above.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clock
     - 6.25 ns (160 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - inputs
     - driven by sky130_fd_sc_hd__buf_2, 1.25 ns input delay (20% of the
       period)
   * - outputs
     - 20 fF load, 1.25 ns output delay
   * - derate
     - 0.95 early and 1.05 late, on cells and nets
   * - corners
     - slow sky130_fd_sc_hd__ss_100C_1v60 and fast
       sky130_fd_sc_hd__ff_n40C_1v95, repaired together with 0.1 ns of setup
       and hold margin

Port delays count from the mean clock arrival at the registers, taken with
at_mean_arrival from signoff's sdc.tcl. Before the clock tree is built they
refer to the clock port. The flow therefore skips its own repair after clock
tree synthesis and runs it in flow/post_cts.tcl, once the constraints have
been read again against the built tree.

The routed design is then timed in OpenROAD on its own. It is extracted with
the kit's OpenRCX rules, maximum for the slow corner and minimum for the fast
one, and the constraints are read again. Each corner's worst slack is printed
for both setup and hold, and every value is judged against the row. Routing
violations are the detailed router's count, checked against its report, and
antenna violations are the violating pins of the antenna check after routing.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - cells
     - 1728: 320 flip-flops, 768 logic gates, 141 repair buffers, 57 clock
       tree cells and 442 tap cells
   * - cell area
     - 15748 um2 in a 183.3 um square die (48.5% of the core)
   * - setup slack, slow (max RC)
     - 0.131 ns
   * - setup slack, fast (min RC)
     - 1.218 ns
   * - hold slack, slow (max RC)
     - 0.586 ns
   * - hold slack, fast (min RC)
     - 0.143 ns
   * - routing violations
     - 0
   * - antenna violations
     - 0

These results come from ``signoff sim signoff/ebeseg.toml flow`` on the
controller as it stands in this version, with OpenROAD 26Q2. The flow took
7.0 minutes on one thread, 4 of them in detailed routing. The flow's own final
report gave 0.131 ns of setup slack and 0.141 ns of hold slack.

The worst setup path is the half-cycle stage of phi. It is launched from the
falling edge and passes the half multiplexer and an output buffer (1.55 ns at
the slow corner) before the output delay, so phi1 to phi3 keep 0.13 ns of the
half cycle. The sum of the squares comes next, with 0.21 ns.
