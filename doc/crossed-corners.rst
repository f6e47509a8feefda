Crossed corners
===============

The locked corners are three points of the specified range. Each block's own
bench, and the whole-core benches that set the binding rows most at risk, were
run once, outside CI, at crossings of 1.7 and 1.9 V with -40 and 85 C at the
slow and fast process corners, and with slow transistors against low passives
and fast transistors against high passives. The runs used the kit's
continuous models assembled for each crossing, in plain ngspice on the
schematic, unless a line below names the extracted core.

Block benches (benches/blocks):

- ebeseg_bias: the reference starts and rdy rises at every crossing. The
  slowest tail settling after power-down release is 98.5% at 200 ns (ss,
  1.7 V, 85 C), against 99.5% or more at the locked corners.
- ebeseg_dly: every edge appears at every crossing; the park delays reach
  1.05 ns at ss, 1.7 V, 85 C, against 1.00 ns at most on the locked corners.
- ebeseg_drv: the bench sets vref and vincm from the supply alone, so its
  crossings mix one corner's bias levels with another's process; with levels
  matched to the process its loop margins drop to 51.6 degrees (replica loop)
  at ss, 1.9 V, -40 C. The whole-core loop bench, which takes vref and vincm
  from the bias block, is the judge; see below.
- ebeseg_out and ebeseg_decap: both benches had fallen behind the board and
  decap pins and the cascode gate at vdd, and the output-stage bench's sweep
  summary misread a list with two negative levels in a row as a subtraction.
  All three were mended. From adapted copies run before the mend, the
  output stage alone at ss, 1.7 V, 85 C had 0.9 dB less gain than at the
  locked corners and a P1dB of 8.3 dBm against 9.2 to 9.3 dBm, with the
  cascode gate still at its old bias; the decap rang 0.6 mV peak-to-peak
  2 ns after a 3 mA step at ff, 1.9 V, -40 C and at slow transistors with
  low passives, against 0.4 mV at the locked corners.
- steps (whole core): every gain step lies between 5.59 and 5.96 dB.

Whole core:

- Compression at 6 dBm reached 1.25 dB at ss, 1.7 V, 85 C on the repaired
  bench. It was mended (design note "Compression at the slow, hot, low-supply
  crossing") and the case is kept as the row compression_hot_low_supply, at
  1.7 V and 85 C at every corner: 0.85 dB at ss on the extracted core.
- The replica loop's phase margin was 59.9 degrees at ss, 1.9 V, -40 C. It was
  mended with the compensation change of the design note "Replica loop margin
  on the extracted blocks" and the case is kept as the row
  cmfb_phase_margin_cold_high_supply, at 1.9 V and -40 C at every corner:
  62.3 degrees (section B) and 70.8 (replica loop) at ss on the extracted
  core.
- The output-stage stress stays at 1.65 to 1.72 V over five crossings.

Not run: the sf and fs process corners, intermediate supplies and
temperatures, mismatch at the crossings, and the toggle, wake and function
benches at the crossings.
