Power-down current of the delay cells
=====================================

The first whole-core sleep run drew 55 uA at ff_hot against the stretch goal
of 2 uA. In power-down the input pairs of the three delay-cell comparators
were held fully on by their resistor loads, and each comparator's hold-off
pull-down, whose gate was tied to vdd, closed a path of about 14 uA from vdd
through the comparator to ground. Its gate was then tied to the enable (go),
which opened the path in power-down. An operating point of the leaves at
ff_hot in power-down then gave 0.76 uA in the delay cells, 1.4 uA in the bias and
6.3 uA in the drivers, whose 24 um drain switches leak about 0.8 uA each at
85 C. The whole-core sleep run at ff_hot then read 12.4 uA, and the drivers'
leakage keeps the row above its stretch goal. The comparators have since
been rebuilt with push-pull outputs (design note "Delay-cell comparators
without tail headroom").
