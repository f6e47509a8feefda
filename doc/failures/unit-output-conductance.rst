Output conductance of the short cascode
=======================================

With the common-source device and its cascode both at L = 0.15 um, the
extracted core at tt gave gain steps of 5.56, 5.70 and 5.90 dB in signoff sim
steps (S8 16.28 dB, S4 10.72 dB, S2 5.02 dB, S1 -0.89 dB). A hand run of the
steps deck with the RF source at zero and a differential test current into
rfout_p and rfout_n gave a drain transimpedance of 146.3, 151.9, 153.9 and
154.9 ohm from S8 to S1 at 2.4 GHz (extracted core, tt), so the load rose
3.8% from S8 to S4. Each unit that turns off takes its output conductance
off the load.

A single unit on the schematic, drain held at 1.8 V and gate at its replica's
vref, showed 60 uS of output conductance at 2.4 GHz against 31 uS at low
frequency. The rest comes from the cascode's source node, whose capacitance
lets the common-source device's conductance through at RF. A longer cascode
raises its own output resistance and its gain over that node. At L = 0.3 um
the unit's conductance at 2.4 GHz fell to 16 to 17 uS for widths of 31 to
50 um, and cascodes of 0.4 and 0.5 um gave no less because their source
capacitance grew. A longer common-source device gave about 1 uS more and would have
moved vref and the driver's load, so it stayed at L = 0.15 um.

The first cut, 8 fingers of 5 um at L = 0.3 um, raised the compression at
ss, 1.7 V, 85 C in signoff sim sweep from 0.88 to 0.99 dB (extracted core),
with P1dB falling from 6.39 to 6.03 dBm. At the drain trough the cascode
runs in triode, and with the common-source gate 0.3 V above vref at ss, 85 C
the unit drew 1.8% less current than before at 0.5 V on the drain
(schematic). Eight fingers of 6.25 um give 2.8% more than the short cascode
there, and that is the size built. The replica's cascode is one finger of
the same device, and the cascode row's dummies match it.

As built, the same sweep gives 0.95 dB of compression, P1dB 6.13 dBm and
stress_v 1.73 V (was 1.69 V). Splitting the sweep deck's gain at that
crossing at the step nearest 6 dBm, the driver compresses by 0.43 dB as
before (0.45 dB) and the output stage from gate to drain by 0.46 dB (was
0.36 dB). The wider
cascode adds drain capacitance that the external match was not tuned for,
but a hand run with the match's shunt capacitors at 0.54 pF instead of
0.63 pF, which centres it again, still gave 0.94 dB. At tt the sweep gives
0.63 dB, stress_v 1.75 V and 47.0 mW at full code.

signoff sim steps on the extracted core now gives these steps:

========= ======= ======= =======
corner    S8-S4   S4-S2   S2-S1
========= ======= ======= =======
tt        6.06 dB 6.07 dB 5.97 dB
ss_cold   6.07 dB 6.08 dB 5.96 dB
ff_hot    6.05 dB 6.06 dB 5.99 dB
========= ======= ======= =======

The S8 gain at tt rose from 16.28 to 16.61 dB and S1 fell from -0.89 to
-1.50 dB. In the hand run with a test current, the transimpedance is now
152.0, 149.9, 148.7 and 148.2 ohm from S8 to S1 (extracted core, tt). With
the output stage's schematic in that core it is 153.6, 155.0, 155.8 and
156.2 ohm, so the units' own conductance moves the load by 1.7% from S8 to
S1, against 4.2% with the short cascode.
The extracted stage adds drain capacitance, so the external match is no
longer centred, and a shunt susceptance that changes with the state now
moves the load the other way.

The taller cascode moved the drain buses out by 3.1 um, and an rfout pin
placed at a fixed distance from the centre line landed on the vssp mesh and
shorted the two nets in extraction. The pins now sit at the middle of the
drain bus, wherever it is.
