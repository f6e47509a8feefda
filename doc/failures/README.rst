Design failures
===============

Each note records a failure met while building ebeseg, its cause and its fix.
Figures in the notes come from the sign-off benches on the schematic, run as
``signoff sim signoff/ebeseg.toml BENCH --corner CORNER`` or as part of
``signoff run signoff/ebeseg.toml``, before and after the change the note
describes, unless a note names a block bench under benches/blocks.

Notes
-----

- Cascode driven past the device range
- Choke wound against the differential signal
- Common-mode loop offset and the gain steps
- Common-mode oscillation on vssp
- Compression at the slow, hot, low-supply crossing
- Delay-cell comparators without tail headroom
- Envelope settling at ss_cold after a wake
- Gate buses joined in both blocks
- Global supply symbols in a leaf schematic
- Input load and driver gain that move with the state
- Junction areas given as expressions were lost
- Model decks stopped on a too-small time step
- Output conductance of the short cascode
- Output stage oscillated with a stiffer cascode bias
- Parked injector gates kicked at turn-on
- Power-down current of the delay cells
- Replica loop margin on the extracted blocks
- Replica loop wind-up during a wake
- Section A drifted after B, C and D turned off together
- Sections enabled before their tails at wake
- Stepped source ran away after its last point
- Supply current read through the board decoupling
- Tail bias recovery after several sections switch
- Unequal gate wire in the output stage
- Wake held up by the input common mode
