Sections enabled before their tails at wake
===========================================

The ready flag rose about 10 ns after power-down release, once the reference
current passed half its value, while vtail, on 20 pF, took 60 to 70 ns to
come up. In that time the delay cells, whose replica tails also hang on
vtail, enabled every section whatever phi said, and with no tail current each
driver output sat at vdd. Every output unit then ran with its gate at vdd.
The first cut's wake bench released power-down in S8 and hid this; the
toggle bench, now starting in power-down with phi low, showed section D's
outputs at 1.8 V from 10 to 60 ns.

The ready detector's pull-down now has a second device in series whose gate
is vtail, so rdy waits for the driver tails as well as the reference. In a
hand run at tt rdy rises at 67 ns with vtail at 0.69 V, and every driver
output stays at vss until then.

With the sections held until the tails are up, the wake in S1 takes longer,
and the toggle bench's turn-on 120 ns after the release came before the core
had woken at tt and ss_cold: the envelope reader refused the record as still
moving (0.086, 0.091 and 0.134 V over the last three windows at tt, and about
1 mV at ss_cold). The wake bench gives 115, 158 and 83 ns at tt, ss_cold and
ff_hot on the extracted core, so the after-wake turn-on now starts 200 ns
after the release, when the specification has the amplifier awake.
