Model decks stopped on a too-small time step
============================================

Under the planted fault fault_circuit_model, the model bench's
characterisation run stopped at tt (86 ns) and at ss_cold (106.5 ns) with
ngspice's "timestep too small". Both stops came at a control edge, right after
a step of about 6e-22 s that the breakpoints of the pwl voltage sources on
phi1 to phi3 had forced. A stop voids the run, so the fault would have read as
not caught, whatever im3 did.

The control sources in model/char.sp and model/check.sp are now behavioural
sources with a pwl() of time, which sets no breakpoints. Like every pwl() in
the project they are held to 1 us, because ngspice extends the last segment's
slope. Every run of the model bench has gone through since, with and without
the fault. The other benches still use pwl sources on their controls and have
not stopped this way.
