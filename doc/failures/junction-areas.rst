Junction areas given as expressions were lost
=============================================

The kit's xschem symbols write ad, as, pd and ps as expressions of W and nf.
The sign-off flow reads the leaf netlists into its own form, and a MOSFET whose
junction areas are expressions arrived there with none, so drain and source
junction capacitance would have been left out of every run without a message.
Every MOSFET in the leaf schematics now carries its junction areas and nrd/nrs
as plain numbers, and tools/netcheck.py refuses a leaf netlist in which any
of them is not a number.
