Section A drifted after B, C and D turned off together
======================================================

When B, C and D turned off at once, their 28 tail devices left saturation and
their gate charge kicked vtail down by 10 mV on its 5.2 pF, and the input
pairs kicked vincm down by 20 mV. Section A's tail current fell by about 2.5%,
and its common-mode loop, whose OTA had a dc gain near 10, left about 7.5 mV of
error that recovered over more than 10 ns. The envelope of S1 drifted with
it, so the first whole-core toggle run read 7.5 ns of envelope settling at tt
and 7.9 ns at ss_cold for that event.

vtail is now decoupled by 20 pF, and the OTA mirror load is 1.4 um by
0.35 um instead of 1 um by 0.25 um, which roughly doubles the loop's dc gain
at the cost of about 4 degrees of phase margin. The same event then settles in
2.7 ns at tt.
