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
  [ebeseg_decap] supply decoupling, damped vssp return
```

| state | sections on | units | gain against all-on | digital gain |
|---|---|---|---|---|
| S8 | A B C D | 8 | 0 dB | x1 |
| S4 | A B C | 4 | -6 dB | x2 |
| S2 | A B | 2 | -12 dB | x4 |
| S1 | A | 1 | -18 dB | x8 |

## Results

ebeseg_out, ebeseg_drv and ebeseg_cmfb are drawn in Magic (plots in doc/), clean
in DRC (the kit's KLayout deck and Magic) and LVS, and the whole-core benches
simulate their extracted layouts (capacitance only) with the other three
leaves as schematics. Each drawn block also passes one row of its own in
signoff/ebeseg_drv.toml, ebeseg_cmfb.toml and ebeseg_out.toml.

The extracted column is run E, the clean-clone run of `bash .ci/run` on the
commit that added the replica loop's preset (10 min 10 s wall, 70.7 CPU min on
8 cores): `signoff run signoff/ebeseg.toml`, worst over tt, ss_cold and
ff_hot and, for the mismatch row, over 20 fixed-seed samples at tt. The
schematic column comes from hand runs of the same decks in plain ngspice on
the schematic at the corners named, on earlier versions; a dash means the row
was not run on the schematic. Rows of the envelope model, the controller and
its flow are listed in `signoff/pending` until they are built, with the rest
of what fails. The whole run ends in SIGNOFF OPEN, and only SIGNOFF PASS is
signed off.

| row | limit | schematic | extracted core | status |
|---|---|---|---|---|
| function_tt, function: adjacent state pairs stepping | at least 3 | 3 (tt) | 3 at every corner | met |
| compression: gain at 6 dBm against small signal | at most 1 dB | 0.46 (tt), 0.56 (ss_cold), 0.37 (ff_hot) | 0.42 to 0.72 (ss_cold) | met |
| compression_hot_low_supply: as compression at 1.7 V, 85 C | at most 1 dB | 0.70 (ss) | 0.53 to 0.85 (ss) | met |
| gain_step: each adjacent step | 5.2 to 6.8 dB | 5.69 to 5.95 | 5.51 to 5.91 | met |
| gain_step_mismatch: 20 samples at tt | 5.2 to 6.8 dB | - | 5.33 to 6.31 | met |
| backoff_current: S2 against all-on at -12 dBm | at most 0.40 | - | 0.294 (tt) | met |
| envelope_settling | at most 6 ns | - | 2.70 to 6.90 (tt, 6.90 after the wake), 3.52 to 11.85 (ss_cold, 11.85 after the wake, still creeping), 1.43 to 4.03 (ff_hot) | missed, pending |
| cm_settling | at most 10 ns | - | 2.59 to 8.78 (ss_cold) | met |
| successive_turn_on (own row) | at most 6 ns | - | 6.90 after the wake and 4.24 from rest (tt), 11.85 and 7.13 (ss_cold), 4.00 and 3.87 (ff_hot) | missed, pending |
| wake | at most 200 ns | - | 82 to 140 (ss_cold) | met |
| power at full code (tt) | at most 50 mW | 47.2 | 47.47 | met |
| cmfb_phase_margin: every loop, S8 and S1 | at least 60 deg | 64.8 (tt, before the replica loop change) | 63.67 to 76.24 | met |
| cmfb_phase_margin_cold_high_supply: 1.9 V, -40 C | at least 60 deg | 68.2 (ss, replica loop) | 62.29 to 77.29 | met |
| bias_startup | 95 to 105 % | the start-up bench runs the bias schematic alone | 99.995 to 100 | met |
| stress (own row): largest device voltage, output stage | at most 1.95 V | 1.65 to 1.72 over 8 corners and crossings | 1.69 to 1.74 | met |
| cm_stability (own row): kicked common mode left after 2 ns | at most 0.1 | 0.0020 (ff_hot) | 0.0006 to 0.0030 | met |
| sleep_current (stretch) | at most 2 uA | - | 12.6 (ff_hot) | missed, stretch |
| skew (stretch) | at most 100 ps | - | 1004 to 1287 (ss_cold) | missed, stretch |
| im3, model_gain, logic_bench, logic_reset, flow_setup, flow_hold, flow_routing | | | | not built |

Full code (vin_fs) gives 3 dBm in S8 at tt on the extracted core: the wake
bench's final level there is 2.96 dBm in run E. The crossings that came out worst in
hand runs are kept as rows at 1.7 V and 85 C, and at 1.9 V and -40 C, at every
corner (doc/crossed-corners.rst).

## Use

The main job, the whole amplifier at the typical corner:

    make sim

The layouts of the three drawn blocks, into build/layout:

    make layout

The layout plots in doc/ are generated from these layouts by
tools/layout_png.py, in the kit's layer colours, and are redrawn with:

    make plots

The tests, which CI runs through `.ci/run`:

    make ci

`make ci` netlists the leaf schematics, draws the three layouts, runs the
tests of the envelope reader, prints the open items of `signoff/pending`, and
runs `signoff run` on each configuration in signoff/: ebeseg_drv, ebeseg_cmfb
and ebeseg_out on their own (DRC, LVS, extraction and one row each), then
ebeseg over every bench at every corner, with the three drawn blocks
simulated from their extracted layouts.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: benches at every corner, mismatch, limits of the specification, DRC, LVS and extraction of the drawn blocks, planted faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. |
| ngspice | every simulation |
| xschem | leaf schematics to SPICE |
| Magic | layouts of the drawn blocks, from one script each; DRC and extraction (through signoff) |
| netgen, KLayout | LVS and the kit's DRC deck, through signoff; KLayout also draws the layout plots |
| Python 3 with NumPy, pytest | the envelope reader and its tests |

The SKY130 PDK is expected under `$PDK_ROOT` (default `/opt/pdk`), with its
xschem symbols, Magic technology and device generators, combined ngspice
models and sky130_fd_sc_hd cells.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | the six leaf cells and their symbols, drawn by hand |
| layout/ | one Magic script for each drawn block (ebeseg_out, ebeseg_drv, ebeseg_cmfb) |
| spice/ | ebeseg_core, the leaves wired as one amplifier |
| benches/ | ngspice decks of the sign-off benches; lib/ holds the board, package and source models |
| benches/blocks/ | block benches used while sizing a leaf (`make blocks`) |
| tools/ | the envelope reader, netlist checks and the layout plotter |
| tests/ | tests of the envelope reader; faults/ holds the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | design review findings, design notes, failure notes and the layout plots |
