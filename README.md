# ebeseg

ebeseg is a segmented linear power amplifier for the 2.4 GHz Wi-Fi radio of a
wireless microcontroller, in SKY130, designed at transistor level. Its class-A
cascode output stage is split into binary-weighted sections of 1, 1, 2 and 4
units (A, B, C, D), each fed by its own dc-coupled driver section. A segment
controller picks the state from the baseband magnitude and doubles the digital
signal each time the amplifier halves its gain, so the chain gain stays
constant while the supply current follows the signal.

```
 i,q (12 b) -> [ebeseg_ctrl] -> i,q x2^k ----------> DAC/upconverter --> rfin_p/n
                    | phi1..3                                               |
                    v                                                       v
  pd -----> [ebeseg_dly] -- ens/park A..D --> [ebeseg_drv] A B C D --g*--> [ebeseg_out] --> rfout_p/n
                 ^ rdy                           ^ ig A..D    | sense      8 units + replica
                 |              [ebeseg_cmfb] ---+------------+  <-- vref ---+
                 |              four section loops + replica-driver loop (vpark)
  [ebeseg_bias] beta multiplier, start-up, ready: vtail vcas vincm vbota irep
```

| state | sections on | units | gain against all-on | digital gain |
|---|---|---|---|---|
| S8 | A B C D | 8 | 0 dB | x1 |
| S4 | A B C | 4 | -6 dB | x2 |
| S2 | A B | 2 | -12 dB | x4 |
| S1 | A | 1 | -18 dB | x8 |

## Results

RESULTS_TABLE

## Use

The main job, the whole amplifier at the typical corner:

    make sim

The tests, which CI runs through `.ci/run`:

    make ci

`make ci` netlists the leaf schematics, runs the tests of the envelope
reader and of the schematic generators, prints the open items of
`signoff/pending` and runs `signoff run signoff/ebeseg.toml` over every
bench at every corner.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: benches at every corner, mismatch, limits of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. |
| ngspice | every simulation |
| xschem | leaf schematics to SPICE |
| Python 3 with NumPy, pytest | the envelope reader and its tests |

The SKY130 PDK is expected under `$PDK_ROOT` (default `/opt/pdk`), with its
xschem symbols, combined ngspice models and sky130_fd_sc_hd cells.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | the six leaf cells and their symbols |
| xschem/gen/ | the generators of the leaf cells and symbols (`make schematics`); edit these, not the .sch files |
| spice/ | ebeseg_core, the leaves wired as one amplifier |
| benches/ | ngspice decks of the sign-off benches; lib/ holds the board, package and source models |
| benches/blocks/ | block benches used while sizing a leaf (`make blocks`) |
| tools/ | the envelope reader and netlist checks |
| tests/ | tests of the envelope reader, and a check that each leaf cell matches its generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review findings and design notes |
