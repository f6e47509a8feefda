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

The extracted column is run K, the clean-clone run of `bash .ci/run` on the
commit that rebuilt the delay cells' comparators (43 min 48 s wall, 222 CPU
min on 8 cores): `signoff run signoff/ebeseg.toml`, worst over tt, ss_cold
and ff_hot and, for the mismatch rows, over 20 fixed-seed samples at tt and
at ss_cold. The schematic column comes from hand runs of the same decks in plain
ngspice on the schematic at the corners named, on earlier versions; a dash
means the row was not run on the schematic. Rows not met are listed in
`signoff/pending`. The whole run ends in SIGNOFF OPEN, and only SIGNOFF PASS
is signed off.

| row | limit | schematic | extracted core | status |
|---|---|---|---|---|
| function_tt, function: adjacent state pairs stepping | at least 3 | 3 (tt) | 3 at every corner | met |
| compression: gain at 6 dBm against small signal | at most 1 dB | 0.46 (tt), 0.56 (ss_cold), 0.37 (ff_hot) | 0.55 to 0.77 (worst ss_cold) | met |
| compression_hot_low_supply: as compression at 1.7 V, 85 C | at most 1 dB | 0.70 (ss) | 0.676 to 0.957 (worst ss) | met |
| gain_step: each adjacent step | 5.2 to 6.8 dB | 5.69 to 5.95 | 5.96 to 6.08 | met |
| gain_step_mismatch: 20 samples at tt | 5.2 to 6.8 dB | - | 5.65 to 6.30 | met |
| gain_step_mismatch_ss_cold (own row): the same samples at ss_cold | 5.2 to 6.8 dB | - | 5.51 to 6.39 | met |
| backoff_current: S2 against all-on at -12 dBm | at most 0.40 | - | 0.319 (tt) | met |
| envelope_settling | at most 6 ns | - | toggle bench, events 40 ns apart: within 4.77 (tt) and 4.84 (ff_hot), at ss_cold B, C, D off 11.79 and on from rest 6.86, the others within 4.96; from settled states (hand runs, 60 ns holds) every turn-on, S4 to S1, S8 to S1 and S8 to S2 at ss_cold and S8 to S1 at tt miss | missed at ss_cold and tt, pending |
| cm_settling | at most 10 ns | - | 2.65 to 5.47 (worst ss_cold) | met |
| successive_turn_on (own row) | at most 6 ns | - | 4.77 after the wake and 4.64 from rest (tt), 4.74 and 6.86 (ss_cold), 4.84 and 4.82 (ff_hot) | missed, pending |
| wake | at most 200 ns | - | 78 to 137 (worst ss_cold) | met |
| power at full code (tt) | at most 50 mW | 47.2 | 47.14 | met |
| cmfb_phase_margin: every loop, S8 and S1 | at least 60 deg | 64.8 (tt, before the replica loop change) | 62.60 to 76.20 | met |
| cmfb_phase_margin_cold_high_supply: 1.9 V, -40 C | at least 60 deg | 68.2 (ss, replica loop) | 61.31 to 77.05 | met |
| bias_startup | 95 to 105 % | the start-up bench runs the bias schematic alone | 99.995 to 100 | met |
| stress (own row): largest device voltage, output stage | at most 1.95 V | 1.65 to 1.72 over 8 corners and crossings | 1.72 to 1.79 | met |
| cm_stability (own row): kicked common mode left after 2 ns | at most 0.1 | 0.0020 (ff_hot) | 0.0119 to 0.0369 | met |
| sleep_current (stretch) | at most 2 uA | - | 12.6 (ff_hot) | missed, stretch |
| skew (stretch) | at most 100 ps | - | 1011 to 1275 | missed, stretch |
| chain_shift (own row): controller samples in the function bench not shifted exactly | 0 | - | 0 at every corner | met |
| logic_bench: failed checks of the controller testbench | 0 | - | 0 of 95548 checks, Icarus, controller into the envelope model | met |
| logic_reset: unknown controller outputs after reset | 0 | - | 0 over 311 cycles, same run | met |
| flow_setup: worst setup slack of the routed controller, slow and fast | at least 0 ns | - | 0.131 (slow), 1.218 (fast) | met |
| flow_hold: worst hold slack, same run | at least 0 ns | - | 0.586 (slow), 0.143 (fast) | met |
| flow_routing: routing and antenna violations, same run | 0 | - | 0 | met |
| model_gain: envelope model against a whole-core transient, full-code gain in each state | at most 0.5 dB | - | up to 0.098 (tt), 0.124 (ss_cold), 0.039 (ff_hot) | met |
| im3: two tones through the controller and the model, a quarter cycle of latency error | at most -28 dBc | - | -31.55 (tt), -31.25 (ss_cold), -31.78 (ff_hot), with phi late | met |

The output stage's cascode is L = 0.3 um, which takes most of the units'
output conductance off the load, and its gate buses give every unit the same
length of wire, so the nominal steps sit within 0.07 dB of 6.02 dB at every
corner (run K) and within 0.11 dB at the two crossings (hand runs of
`signoff sim steps` before the delay cells' comparators were rebuilt, a change
that moved the nominal steps at ss_cold by less than 0.001 dB; 5.96 to
6.11 dB). In run K the 60 steps of the 20 mismatch samples have a mean of
6.02 dB and a standard deviation of 0.13 dB at tt, all within 5.6 to
6.4 dB, and a mean of 6.01 dB and a standard deviation of 0.17 dB at ss_cold,
with one step (5.51 dB) outside 5.6 to 6.4 dB. `make mismatch` over 200
samples at tt (seed 20261) on the same circuit gave a mean of 6.03 dB, a
standard deviation of 0.16 dB and steps from 5.52 to 6.47 dB: every sample is
within the limits of 5.2 to 6.8 dB, and 97.5% of the samples have all three
steps within 5.6 to 6.4 dB. The spread is that of the common-mode loops'
offsets, and stays open in `signoff/pending` (gain_step_spread) against a
standard deviation of 0.1 dB.

ebeseg_drv still passes LVS with the pieces of gc_p, gc_n, gd_p and gd_n
declared joined by the output stage's gate buses, and no drawn level checks
that join (`signoff/pending`, ebeseg_drv_join).

Full code (vin_fs) gives 3 dBm in S8 at tt on the extracted core: the function
bench's S8 output there is 3.01 dBm in run K. The crossings that came out worst in
hand runs are kept as rows at 1.7 V and 85 C, and at 1.9 V and -40 C, at every
corner (doc/crossed-corners.rst).

The function bench takes phi1 to phi3 from the segment controller itself.
rtl/ebeseg_ctrl.sv runs in Icarus Verilog inside ngspice through d_cosim,
wrapped with a fixed baseband in benches/ebeseg_ctrl_cosim.sv, and drives the
board's sky130_fd_sc_hd buffers through XSPICE bridges. The baseband steps
down through the thresholds for three 6.25 ns cycles in each state, and the
shifted samples feed the bench's DAC and upconverter, which give full-code CW
in every state. pd stays low from a source, because the controller holds it
high through its reset and a wake would precede the states. shift_errors
counts the output samples, I and Q once a cycle, that differ from the input
shifted by the state's places, and the project's own row chain_shift holds
it at 0. The table gives the function bench of run K at each corner, with
the three drawn blocks from their extracted layouts. With phi from sources
instead of the controller, a run at tt on an earlier version gave 2.89,
-2.71, -8.39 and -14.28 dBm.

| corner | states_stepping | shift_errors | output S8, S4, S2, S1 (dBm) | supply current S8, S4, S2, S1 (mA) |
|---|---|---|---|---|
| tt | 3 | 0 | 3.01, -3.11, -9.21, -15.18 | 26.37, 14.28, 8.33, 5.39 |
| ss_cold | 3 | 0 | 3.82, -2.34, -8.46, -14.42 | 21.91, 11.79, 6.80, 4.35 |
| ff_hot | 3 | 0 | 2.07, -3.99, -10.05, -16.03 | 33.08, 17.95, 10.51, 6.83 |

## Use

The main job, the whole amplifier at the typical corner:

    make sim

The function bench co-simulates the segment controller, which `make sim` and
`make ci` first compile with its bench wrapper into build/cosim (`make cosim`).

The layouts of the three drawn blocks, into build/layout:

    make layout

The layout plots in doc/ are generated from these layouts by
tools/layout_png.py, in the kit's layer colours, and are redrawn with:

    make plots

The segment controller's testbench and reset test in Icarus Verilog, logs
into build/logic (doc/ebeseg_ctrl.rst):

    make logic

The segment controller through the stock OpenROAD flow on sky130hd, work
into build/flow ("Segment controller", Place and route):

    make flow

The gain steps over 200 mismatch samples at tt, with a seed of the target's
own, their yield, mean and spread (tools/mismatch.py), outside CI:

    make mismatch

The tests, which CI runs through `.ci/run`:

    make ci

`make ci` netlists the leaf schematics, draws the three layouts, compiles
the controller for the function bench, runs the tests of the envelope reader,
prints the open items of `signoff/pending`, and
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
| Python 3 with NumPy, pytest | the envelope reader, the model bench and its fit, and their tests; matplotlib for the datasheet plots, outside CI |
| Icarus Verilog | the segment controller's testbench and reset test, the controller inside the function bench (ngspice's d_cosim), and the envelope model with the controller in the model bench |
| OpenROAD-flow-scripts (Yosys, OpenROAD) | the segment controller's synthesis, place and route and its timing, from `$FLOW_HOME` |

The SKY130 PDK is expected under `$PDK_ROOT` (default `/opt/pdk`), with its
xschem symbols, Magic technology and device generators, combined ngspice
models and sky130_fd_sc_hd cells.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | the six leaf cells and their symbols, drawn by hand |
| layout/ | one Magic script for each drawn block (ebeseg_out, ebeseg_drv, ebeseg_cmfb) |
| spice/ | ebeseg_core, the leaves wired as one amplifier |
| rtl/ | ebeseg_ctrl, the segment controller in SystemVerilog |
| model/ | the real-number envelope model, its testbenches in Icarus, and the ngspice decks of the model bench |
| tb/ | the controller's self-checking testbench and its reset test |
| flow/ | the controller's flow configuration, constraints and the script that runs and times it |
| benches/ | ngspice decks of the sign-off benches and the controller's wrapper for the function bench; lib/ holds the board, package and source models |
| benches/blocks/ | block benches used while sizing a leaf (`make blocks`) |
| tools/ | the envelope reader, the model bench and its fit, netlist checks and the layout plotter |
| tests/ | tests of the envelope reader, the model fit and the envelope model; faults/ holds the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | design review findings, design notes, failure notes and the layout plots |
