Input load and driver gain that move with the state
===================================================

The extracted core's small-signal gain steps at tt were 5.56, 5.70 and
5.91 dB against 6.02 dB. Besides the output stage's own share, two parts of
the S8 to S4 error sit at the drivers. The differential voltage at the
driver inputs (after the source and the coupling capacitors) rises as
sections turn off, and each section's gain from that node to its gate pair
rises too. The figures below come from hand runs of the steps deck at tt on
the extracted core, with the AC voltages probed at the input node and at each
gate pair, and the input admittance read through a zero-volt source between
each coupling capacitor and its input node. The table holds the figures
of the short-cascode output stage.

.. list-table::
   :header-rows: 1

   * - State
     - Input node (V)
     - Section A gain, input node to gates
     - Gate swing of C and D against A
   * - S8
     - 0.8376
     - 1.5873
     - 0.959, 0.956
   * - S4
     - 0.8449
     - 1.6045
     - 0.967
   * - S2
     - 0.8488
     - 1.6162
     -
   * - S1
     - 0.8508
     - 1.6272
     -

The source drives 0.5 V on each side into 100 ohm.

Input load
----------

Every unit that turns off takes about 40 uS of conductance and 0.9 fF of
capacitance off each input. The conductance is the Miller current of the
input pair of a unit that is on. Its drain-to-gate capacitance is 2.93 fF in
saturation (device alone) plus 0.31 fF of wiring, and its drain swings 1.59
times the input with a lag of 34 degrees behind the inverted input, which
gives 43 uS. A unit that is off has its drains clamped and its tail node
pulled to vss, so its input pair sits in triode with 17.9 fF of gate
capacitance against 14.8 fF in saturation. That rise nearly cancels the
capacitive part of the lost Miller current, so the capacitance changes little
and the conductance carries the change. Through the 50 ohm source on each
side it lifts the input pins by 1.1% from S8 to S1, and the input node by
1.6%, 0.075 dB of it on the S8 to S4 step.

A remedy was tried in hand runs and is not in the design. Cross-coupled
capacitors from each input to the opposite output of every unit cancel the
Miller current in both states. On their own they leave the triode rise
exposed, and the input node then fell by 2.0% from S8 to S1 at tt. An nfet of
1 um by 0.6 um per unit and side, gate on the input, source and drain on the
section's ens, has 4.9 fF of gate capacitance while the section is on and 1.2
fF while it is off (device alone at tt). With both, the input node moved by
0.12% from S8 to S1 at tt, against 1.5% without. The kit's smallest MIM
capacitor (2 um square, about 9.5 fF) is three times the neutralizing
capacitance of one unit, so the hand runs tied it to a tap at a third of the
load resistor. The same sizes left the input node rising by 0.67% at ff_hot
(1.07% without) and falling by 0.99% at ss_cold (rising by 1.78% without),
because a MIM capacitor does not follow the devices' capacitances over the
corners. The remedy also adds about 80 fF to each input and needs the loads
split and sixteen capacitors in the drawn block, so it is not ready to be
built.

Driver gain
-----------

Section A's gain rose by 2.52% from S8 to S1. Holding one node at a time at AC
ground with a diagnostic capacitor (vtail, vincm, vdd, vref, vcas, vssp or the
injector gates) changed that rise by 0.05 points or less, so neither the
shared bias nor the supply nor the common-mode loops cause it. Holding rfout
at AC ground brought it to 0.61%, and the rise from S8 to S4 from 1.09% to
0.04%. The output swing, which halves with each state, reaches the unit gates
through the output stage, so the gate load of every section depends on how
many sections drive rfout. That share belongs to the output units' output
conductance.

With rfout held, 0.40% was left from S2 to S1. In every driver column the
p output of one section and the n output of another run on metal3 2.8 um
apart, with 0.79 fF between ga_p and gb_n, and a neighbour in antiphase loads
a gate twice as much as a silent one. A grounded metal3 line between the two
halves of every column and at each column edge brought the coupling to
0.33 fF and the rise from S2 to S1 with rfout held to 0.23% in a drawing of
the driver that also joined the gate buses in the block; that drawing was
set aside (design note "Gate buses joined in both blocks"), so the shields
are not in the design either.

The output stage's longer cascode has since taken most of the output
conductance off the load (design note "Output conductance of the short
cascode"), and with it the rfout share of the driver gain rise. The input
load and the column coupling are still as described here.
