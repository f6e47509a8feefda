Tail bias recovery after several sections switch
================================================

The toggle bench held each state for 12 ns and took the final value from the
last 2 ns windows of that hold. Hand runs that hold S1 for 48 ns after B, C
and D turn off together showed that the envelope then recovers with a time
constant near 14 ns: at ss_cold it is 1.6% low 8 ns after the edge and still
0.25% low 32 ns after it. Within a 12 ns hold the envelope first dips and then
rises by less than a quarter of the 1% band from one 2 ns window to the next,
so the reader took the dip for the final value, and run F read 3.69 ns at tt and
5.54 ns at ss_cold. Against the level 44 to 48 ns after the edge the same
event settles in 12.1 ns at tt, 15.3 ns at ss_cold and 4.6 ns at ff_hot
(hand runs of the toggle deck, stopped at 350 ns with S1 held from 302 ns, on
the extraction with the four-copy parked-gate follower).

The toggle bench now holds every state for 40 ns, so that the final value is
read after the tail. It also records the output-stage drain common mode. In
``signoff sim signoff/ebeseg.toml toggle --corner tt`` on the extracted core
that common mode is within 0.5 mV of its level 4 ns after every edge and
vssp within 0.02 mV, while vcas is still 2 to 13 mV off 6 ns after the edge;
none of them follows the 14 ns tail of the envelope. Its edges are at 202, 208.25 and 214.5 ns (B, C, D after
the wake), then every 40 ns from 258 ns, with all three off at 498 ns and on
again at successive samples from 538 ns. The toggle run is 590.5 ns long
instead of 338.5 ns.

Cause
-----

The drivers' tails mirror vtail, which is set by a diode-connected nfet on the
reference current and decoupled by 20 pF (design note "Section A drifted after
B, C and D turned off together"). Switching the tails of several sections at
once kicks vtail by up to about 10 mV, and the node recovers through the
diode's 1/gm with a time constant of about 25 ns at ss_cold. Section A's tail
current follows vtail, and with it the envelope. The evidence, all in hand
runs at ss_cold with S1 held after B, C and D turn off (settling against the
level 44 to 48 ns after the edge):

.. list-table::
   :header-rows: 1

   * - Change
     - Settling
   * - none
     - 15.25 ns
   * - vtail held near its S1 level by a 20 ohm diagnostic clamp (a
       behavioural current source, not a circuit of the product)
     - 6.09 ns
   * - reference current and diode twice as wide, same current density
     - 14.17 ns
   * - the same four times as wide
     - 11.41 ns
   * - four times as wide, and 10 pF on vtail instead of 20 pF
     - 10.25 ns
   * - 5 pF on vtail
     - 17.01 ns
   * - input bias resistors 7.4 times lower and 10 pF on vincm
     - 15.21 ns
   * - input bias resistors 15 times lower and 10 pF on vincm
     - 14.84 ns

With 12 ns holds, a cascode gate switch ten times as wide and 1.8 pF of
decoupling on each reference gate line were also tried; both made the toggles
read worse.

With the clamp the event settles in 6.1 ns, so vtail's recovery is the cause.
The cure needs vtail driven from an impedance near 100 ohm while the tails
switch, ten times lower than the diode gives, without the static current that
a diode of that gm would draw.

A regulated driver was tried in hand runs and is not kept. The reference
current went into the diode's drain, now a node of its own with 4 pF to vss;
that node drove the gate of an nfet follower (160 um by 0.15 um, 16 fingers)
from vdd onto vtail, with a sink of two tail copies (16 um by 0.5 um,
diode-connected, about 0.35 mA); the diode's gate stayed on vtail, which
closes the loop. In the toggle deck with 40 ns holds at ss_cold every event
then settled within 3.69 ns, the common modes within 6.87 ns, and the skew
fell to 198 ps. But it moved the operating point:

.. list-table::
   :header-rows: 1

   * - Sweep deck, hand runs
     - Small-signal gain
     - Compression at 6 dBm
     - Power
   * - run F, tt
     - 16.27 dB
     - 0.57 dB
     - 46.52 mW
   * - regulated, tt
     - 14.94 dB
     - 0.94 dB
     - 45.25 mW
   * - run F, ss_cold
     - 17.24 dB
     - 0.74 dB
     - 36.31 mW
   * - regulated, ss_cold
     - 14.65 dB
     - 2.73 dB
     - 52.51 mW
   * - regulated, low-threshold follower, ss_cold
     - 14.97 dB
     - 1.99 dB
     - 34.37 mW

The diode's drain now sits a follower gate-source drop above vtail, so at the
same current its gate, and with it every tail, sits lower; and at 1.7 V the
reference's pfets keep only 0.2 to 0.3 V, so the loop has little gain. Its
low-frequency loop gain, broken at the follower gate (double injection, all
sections on), was 2.9 at tt, 0.68 at ss_cold, 6.0 at ff_hot and 3.8 at ss,
1.9 V, -40 C, with 79 to 91 degrees of margin where it crosses unity; with a
low-threshold follower 5.6 at tt and 1.67 at ss_cold. A cascode that holds the
diode's drain at vtail's level, so that it matches the tails again, and a
follower with more headroom at 1.7 V are the next steps; the loop would then
need its own stability and start-up rows. Tails whose switching leaves the
charge on vtail unchanged are the other way. Neither is built.

Figures with 40 ns holds
------------------------

``signoff sim signoff/ebeseg.toml toggle --corner tt``, and hand runs of the
same deck at ss_cold and ff_hot on the same extraction:

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ff_hot
   * - B, C, D on after the wake
     - 7.69 ns
     - 10.36 ns
     - 4.19 ns
   * - D off, S8 to S4
     - 4.40
     - 4.96
     - 3.54
   * - D on, S4 to S8
     - 4.37
     - 9.02
     - 4.16
   * - C off, S4 to S2
     - 4.18
     - 4.76
     - 3.96
   * - C on, S2 to S4
     - 4.18
     - 6.84
     - 4.00
   * - B off, S2 to S1
     - 2.53
     - 3.46
     - 1.04
   * - B on, S1 to S2
     - 2.96
     - 4.34
     - 2.58
   * - B, C, D off, S8 to S1
     - 12.01
     - 14.77
     - 4.82
   * - B, C, D on from rest
     - 10.07
     - 16.11
     - 4.18

The common modes settle within 4.54 ns at tt, 6.04 ns at ss_cold and
4.15 ns at ff_hot. Run G, the clean-clone run of ``bash .ci/run`` on this
version, read the same figures at all three corners. envelope_settling and successive_turn_on stay in the
pending list with these figures.
