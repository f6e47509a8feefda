Parked injector gates kicked at turn-on
=======================================

When a section turns on, its drain switch lifts the source of its PMOS
injector by more than 1 V while the injector gate is still parked on the
buffered copy of vpark. Section D's injectors carry about 0.25 pF of gate
capacitance, so the 2 pF reservoir of the first cut jumped by about 100 mV.
The common mode of D then rose only to about 0.78 V before its loop took over
and trimmed the rest at the loop's own pace. In the first whole-core toggle run
the envelope took 4.8 ns to settle after D turned on at tt and 6.0 ns at
ss_cold, and the control-to-envelope delay of a turn-on was 1.8 to 4.0 ns
against 0.6 to 0.9 ns for a turn-off, so the skew read 740 ps at tt.

The reservoir is now 10 pF and returns to vdd, the reference of the injector
gates, and the follower that drives it runs at 160 uA. The toggle run at tt
then settles in 3.55 ns after D turns on, and the skew reads 90.5 ps.
