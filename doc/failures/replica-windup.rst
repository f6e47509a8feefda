Replica loop wind-up during a wake
==================================

After a power-down release vtail charges its 20 pF for about 100 ns at
ss_cold, and the replica driver's tail follows it. Until the tail is up, the
replica's common mode sits at vdd, so the replica loop drives vpark_ota to the
top of its range. Once the tail current arrives, the loop has to slew about
1.1 V back through its 0.5 pF compensation capacitor, and the parked gates
follow through the 10 pF reservoir. On the extracted blocks at ss_cold the
parked gates reached their level only about 245 ns after the release. B, C and
D, turned on at successive samples 200 ns after the release in S1, therefore
started 0.8 V away from their gate level, and their common modes sat near
0.28 V for 25 to 40 ns. At tt the parked gates were still 0.15 V high at
200 ns. The wake row could not see this, because all sections are on there and
each section's own loop sets its gates.

The replica OTA's tail switch now follows rdy, so the loop is off until the
tails are ready, and a switch (MRH) holds vpark_ota at vpre until then. vpre is
vdd less the source-gate voltage of a PMOS diode of the injector's kind,
carrying 20 uA from the OTA bias. Operating-point runs of the whole core on
the schematic at eleven corners and crossings put vpre within 0.10 V of the
settled vpark. The reservoir follows vpre during the wake, and the loop only
has to trim the rest.

The first two trials took the preset current from vtail. vtail is still low
when rdy rises, so the preset sat near vdd, where the NMOS switch can't pass,
and in the first trial the OTA, still running, also pushed against it. Taking
the preset current from vbota, which is up about 20 ns after the release, and
turning the OTA off until rdy made the hold work.

Hand runs of the toggle deck on the extracted blocks, with the change added to
a copy of the extracted netlist and the deck, give parked gates within 20 mV
(tt) and 40 mV (ss_cold) of their level at 200 ns. ``signoff sim
signoff/ebeseg.toml toggle --corner tt`` on the changed schematic and layout
then reads the after-wake turn-on in 6.90 ns, where it was still moving after
12 ns. At ss_cold (a hand run of the same kind) the record can be read again.
The turn-on after the wake reads 11.85 ns there, because the envelope still
creeps down by 1.8% over the last 6 ns of its window. Single turn-ons take 4.3
to 7.0 ns at ss_cold. The wake itself takes 109 ns at tt (``signoff sim``) and
140 ns at ss_cold (hand run).
