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

Figures from `signoff run signoff/ebeseg.toml` on the schematic of every leaf
(no layout is drawn yet), worst over tt, ss_cold and ff_hot and, for the
mismatch row, over 20 fixed-seed samples at tt. Rows that are not measured
belong to the envelope model, the controller and its flow, which are not built
yet. The run ends in SIGNOFF OPEN: every failing item is listed in
`signoff/pending`, and only SIGNOFF PASS is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| adjacent state pairs (8-4, 4-2, 2-1 units) whose output amplitude falls by 4.5 to 7.5 dB and whose supply current falls by 25% or more, full-code CW, whole core (transistors) | at least 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| as function_tt, at every corner (transistors) | at least 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| all sections on, 2.4 GHz: gain at 6 dBm into the balun load against the small-signal gain, absolute (transistors, extracted core) | at most 1 | 0.7531 | dB | tt | 0.0508 | 0.7531 | met on the schematic |
| small-signal gain step between adjacent states at 2.4 GHz, each of 8-4, 4-2, 2-1 units (transistors) | at least 5.2, at most 6.8 | 5.814 | dB | ff_hot | 5.814 | 6.0572 | met on the schematic |
| as gain_step, over fixed-seed mismatch samples (transistors) | at least 5.2, at most 6.8 | 5.6942 | dB | tt sample 19 | 5.6942 | 6.1901 | met on the schematic |
| supply current at -12 dBm output in the state the detector picks, over the all-on current at the same output (transistors) | at most 0.4 | 0.3002 |  | tt | 0.3002 | 0.3002 | met on the schematic |
| control edge at the core pin to output envelope within 1% of its final value, envelope averaged over one carrier period, each section on and off (transistors) | at most 6 | 6.451 | ns | ss_cold | 1.451 | 6.451 | missed on the schematic |
| control edge at the core pin to every driver output common mode within 1% of vref of its final value, each section on and off (transistors) | at most 10 | 5.715 | ns | ss_cold | 0.774 | 5.715 | met on the schematic |
| power-down release to output envelope within 1 dB of its final value, all sections on (transistors) | at most 200 | 172.28 | ns | ss_cold | 92.126 | 172.28 | met on the schematic |
| two baseband tones 10 MHz apart, peak at full code scale, through the controller and the envelope model with this corner's transistor gains, compression, settling and skew (model) | at most -28 |  | dBc |  |  |  | not measured |
| total supply power at full code output, all sections on (transistors) | at most 50 | 41.557 | mW | tt | 41.557 | 41.557 | met on the schematic |
| envelope model against the whole-core transistor transient, full-code gain in each of the four states, absolute (model) | at most 0.5 |  | dB |  |  |  | not measured |
| phase margin of each section's common-mode loop, all sections on (transistors) | at least 60 | 63.92 | deg | ss_cold | 63.92 | 75.29 | met on the schematic |
| reference current after a 10 ns and a 10 us supply ramp and after power-down release, against a start from the forced operating point (transistors) | at least 95, at most 105 | 99.986 | % | tt | 99.986 | 100 | met on the schematic |
| failed checks of the self-checking controller testbench around the envelope model | at most 0 |  |  |  |  |  | not measured |
| controller outputs unknown after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| controller after the stock OpenROAD flow on sky130hd at 160 MHz, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| as flow_setup, hold | at least 0 |  | ns |  |  |  | not measured |
| routing and antenna violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| supply current in power-down, taken from a transient (transistors) | at most 2 | 12.395 | uA | ff_hot | 12.395 | 12.395 | missed on the schematic (stretch) |
| spread across sections of the delay from control edge to the output envelope's 50% point, worse of rising and falling (transistors) | at most 100 | 256.1 | ps | tt | 156.8 | 256.1 | missed on the schematic (stretch) |
| B, C, D on at successive 6.25 ns samples from S1, from rest and 120 ns after a wake: envelope within 1% of final, from D's control edge (transistors) | at most 6 | 6.451 | ns | ss_cold | 3.874 | 6.451 | missed on the schematic |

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
