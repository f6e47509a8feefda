Envelope settling at ss_cold after a wake
=========================================

At ss_cold the slowest toggle is B, C and D turning on at successive 6.25 ns
samples about 120 ns after a wake in S1. The envelope is measured from D's
control edge. Section D's common mode rises through its load to within about
0.1 V of vref in 1.5 ns, then its loop trims the rest, and its turn-on pulls
the common mode of the sections already on down by about 20 mV for a
nanosecond. The envelope overshoots its final value by about 2% and comes
within 1% after 6.5 to 7 ns, against 6 ns. The same sequence from rest takes
about 5.7 ns and single turn-ons 5.4 ns or less. Every toggle at tt and ff_hot
settles within 4.1 ns.

Attempts, each a toggle run at ss_cold (worst envelope settling of the nine
events):

.. list-table::
   :header-rows: 1

   * - Change
     - Worst settling
     - Kept
   * - starting point, follower for parked gates with 10 pF reservoir
     - 7.83 ns
     - yes
   * - reservoir 30 pF
     - 8.85 ns
     - no
   * - matched followers, the one inside the replica loop
     - 6.72 ns
     - yes
   * - on-chip decoupling doubled to 78 pF
     - 6.72 ns
     - no
   * - park released 2 ns after the drain switch closes
     - 7.53 ns
     - no
   * - park released after 0.5 ns
     - 6.45 ns
     - yes
   * - park released after 0.25 ns
     - 6.58 ns
     - no

The remaining error comes from the common-mode loop's own response once the
park is released, and from the dip that a turning-on section causes in the
others. A faster loop at ss_cold, or a turn-on that starts the section's
common mode closer to vref before the loop takes over, are the next steps.
The row stays open in signoff/pending with its figure.

On the extracted core
---------------------

With the drivers, loops and output stage extracted and the toggle bench
starting in power-down, run D (``bash .ci/run`` on a clean clone) read single
toggles in 1.4 to 4.9 ns at tt and ff_hot. The turn-on of B, C and D 200 ns
after the power-down release in S1 was still moving 12 ns after D's edge at
tt. At ss_cold one section's common mode still sat near 0.28 V 25 ns after
that turn-on, and the envelope was still rising 40 ns after it, so no figure
could be read. The cause is not found yet; the rows stay in the pending list.

The cause at ss_cold was the replica loop winding up while the tails came up
after the release (design note "Replica loop wind-up during a wake"). With
the loop held at a preset until rdy, the eighth attempt, the record can be read
at every corner. These figures come from ``signoff sim signoff/ebeseg.toml
toggle --corner tt`` and from hand runs of the same deck on the extracted
blocks at ss_cold and ff_hot. Run E, the clean-clone run of ``bash .ci/run``
on this version, read the same figures to within 0.02 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - After the wake
     - From rest
     - Single toggles
   * - tt
     - 6.90 ns
     - 4.24 ns
     - 2.70 to 4.37 ns
   * - ss_cold
     - 11.85 ns, still creeping
     - 7.13 ns
     - 3.52 to 6.96 ns
   * - ff_hot
     - 4.00 ns
     - 3.87 ns
     - 1.43 to 4.03 ns

The after-wake turn-on at tt starts with the common modes of B, C and D rising
more slowly than from rest, then overshoots by 3% before it settles. A hand run
that waits 300 ns instead of 200 ns after the release gives the same 7.7 ns
(read against the last 9 ns of a 35 ns record), so the wake itself is done by
then. A hand run of the toggle deck at tt with the loops' inner nodes saved
shows two differences between the turn-on after the wake and the one from rest
(B's park release, 0.5 ns after its edge, in each):

.. list-table::
   :header-rows: 1

   * - Node, just before the release
     - After the wake
     - From rest
   * - Parked gates (vpark_buf)
     - 0.737 V
     - 0.722 V
   * - B's OTA mirror node
     - 1.455 V
     - 1.038 V

The replica loop holds the parked gates 15 mV above the level that the
sections settle at under full-code drive. From rest, the sections that have
just parked share their gate charge with the reservoir and pull it to their
own level. And a section's OTA, whose tail is off while it is parked, lets its
mirror node drift towards vdd over a long park; after the release that node
needs about 1 ns more to come down before the loop acts. Both lie in the drawn
loop and driver blocks.

The ninth attempt gives every loop's OTA, the replica's included, a bleed of
about 0.25 uA from its mirror node (an nfet_01v8, 0.42 um by 8 um, on vbota),
so a parked OTA's mirror stays near its level; the same bleed in every loop
keeps their small offsets alike. With it, ``signoff sim signoff/ebeseg.toml
toggle --corner tt`` reads every event within 5.00 ns, the turn-on after the
wake included, and hand runs of the toggle deck on this version's extraction
read every single toggle and the turn-on from rest within 5.54 ns at
ss_cold. Only the turn-on after the wake at ss_cold is left: its envelope
comes within 1% about 7 ns after D's edge and then still moves by +0.8% and
-0.3% between the last three 2 ns windows, so the reader counts it as
unsettled for its whole window (11.85 ns). At 200 ns after the release at
ss_cold the parked gates are still about 40 mV above their level, because the
reservoir's follower settles with a time constant near 40 ns once the replica
loop lets go.

At ss_cold the envelope takes 3.0 to 4.3 ns from the control edge to half its
step, of the 6 ns allowed. The rows stay open with these figures.

The tenth attempt followed the parked gates through the wake with the loops'
nodes saved, in hand runs at ss_cold. The replica loop itself is within 3 mV
of its level by 200 ns after the release, but the follower that drives the
10 pF reservoir lags it: the parked gates sat 27 mV above the replica's
follower output at 200 ns and 37 mV above the level at which the sections
settle. That follower carried 115 uA at ss_cold. It is now four copies of the
replica's follower side by side (64 tail copies, input pair and mirror four
times), so it drives the reservoir four times as fast at the replica's current
density and offset, for about 0.8 mW more at tt. A smaller reservoir (3.5 pF
or 1.2 pF) was tried first: it brought the parked gates closer after the wake
but made the turn-on from rest slower, because the sections that have just
parked then pull the reservoir further. With the four-copy follower the
parked gates are 2 mV above the replica's output at 200 ns, the replica loop
keeps 72.1 degrees at ss_cold and 71.0 at 1.9 V and -40 C (hand runs of the
cmfb_loop deck), and with the 12 ns holds of the toggle bench the after-wake
turn-on at ss_cold read 5.42 ns instead of 11.85 ns.

Those 12 ns holds turned out to hide a slower tail, which is the subject of
the design note "Tail bias recovery after several sections switch": with the
40 ns holds that the toggle bench now uses, the after-wake turn-on reads
7.69 ns at tt, 10.36 ns at ss_cold and 4.19 ns at ff_hot.

