Design failures
===============

Each note records a failure met while building ebeseg, its cause and its fix.
Figures in the notes come from the sign-off benches on the schematic, run as
``signoff sim signoff/ebeseg.toml BENCH --corner CORNER`` or as part of
``signoff run signoff/ebeseg.toml``, before and after the change the note
describes, unless a note names a block bench under benches/blocks.

- Output stage oscillated with a stiffer cascode bias
- Cascode driven past the device range
- Choke wound against the differential signal
- Compression at the slow, hot, low-supply crossing
- Global supply symbols in a leaf schematic
- Junction areas given as expressions were lost
- Common-mode loop offset and the gain steps
- Model decks stopped on a too-small time step
- Parked injector gates kicked at turn-on
- Stepped source ran away after its last point
- Replica loop margin on the extracted blocks
- Replica loop wind-up during a wake
- Envelope settling at ss_cold after a wake
- Power-down current of the delay cells
- Supply current read through the board decoupling
- Section A drifted after B, C and D turned off together
- Tail bias recovery after several sections switch
- Common-mode oscillation on vssp
- Sections enabled before their tails at wake
- Wake held up by the input common mode
