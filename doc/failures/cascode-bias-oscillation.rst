Output stage oscillated with a stiffer cascode bias
===================================================

To charge vcas faster at wake, its branch was raised from 40 uA to 120 uA with
a diode stack three times wider. The whole core then broke into a growing
oscillation a few nanoseconds into the power sweep at tt and the function run
at ff_hot: vcas swung from 0.5 V to 2.1 V, every driver output common mode
swung by about 1 V, and the supply current rose from 22.7 mA to about 36 mA.
The small-signal common-mode loop margins were unchanged (64 to 76 degrees),
so the loop that oscillated runs through the cascode gate node and the output
network rather than through the common-mode feedback. It was not analysed
further.

The branch is back at 40 uA. The faster wake comes from the input bias and the
replica node instead (see the note on the wake), and a 40 ns run of the sweep
with the old branch shows no growth at tt or ff_hot.

The mode was later traced to the cascode acting as a common-gate stage with
the vssp bondwires in its gate return (see "Common-mode oscillation on
vssp"), and the cascode bias branch was replaced by a switch to vdd.
