Design failures
===============

Each note records a failure met while building ebeseg, its cause and its fix.
Figures in the notes come from the sign-off benches on the schematic, run as
``signoff sim signoff/ebeseg.toml BENCH --corner CORNER`` or as part of
``signoff run signoff/ebeseg.toml``, before and after the change the note
describes, unless a note names a block bench under benches/blocks.
