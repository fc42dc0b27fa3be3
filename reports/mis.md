# Multi-input switching tables

Written by `prong mis --cells NAND2xp33_ASAP7_75t_R,NAND2xp33_ASAP7_75t_L,NAND2xp33_ASAP7_75t_SL,NAND3xp33_ASAP7_75t_R,NAND3xp33_ASAP7_75t_L,NAND3xp33_ASAP7_75t_SL,AOI22xp33_ASAP7_75t_R,AOI22xp33_ASAP7_75t_L,AOI22xp33_ASAP7_75t_SL,OAI21xp5_ASAP7_75t_R,OAI21xp5_ASAP7_75t_L,OAI21xp5_ASAP7_75t_SL,MAJx2_ASAP7_75t_R,MAJx2_ASAP7_75t_L,MAJx2_ASAP7_75t_SL,XOR2xp5_ASAP7_75t_R,XOR2xp5_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL --corners tt,ss --jobs 8 --report reports/mis.md` at commit eee324bbdcac, in 603 s.

Each table gives the delay and the output transition of a pair of inputs that switch one output together, with the other inputs held, against the skew between them (the second input's crossing less the first's) and their common input slew, at the middle load of the first input's grid. Where either input alone switches the output (`either`), the delay runs from the earlier input's crossing; where both are needed (`both`), from the later one's. Every value comes from this run's ngspice sessions on the kit's netlist.

- **Largest MIS effect:** the table point whose delay lies farthest, in %, from the single-input arc in the written Liberty of the input that sets it at that skew (at zero skew, the nearer of the two), at the same slew and load.
- **Far end:** the worst of the delays at both ends of the skew axis, at every slew, against that end's single-input arc in the written Liberty; the bound is the larger of 5 % and 2 ps.
- **Playback:** ngspice at the fixed points off the grid in both axes (`mis::playback_points`), against the table's bilinear interpolation; the worst delay and transition errors, and the worst of both as a share of the same bound.

18 cell(s) at 2 corner(s) (tt, ss): 276 table(s), 276 of them pass; 36032 transients.

## Cells and corners

| Cell | Corner | Tables | Transients | Time (s) | Worst playback (share of bound) | Worst far end (share of bound) |
|---|---|---|---|---|---|---|
| NAND2xp33_ASAP7_75t_R | tt | 2 | 317 | 19.1 | 0.36 | 0.10 |
| NAND2xp33_ASAP7_75t_L | tt | 2 | 289 | 16.8 | 0.36 | 0.05 |
| NAND2xp33_ASAP7_75t_SL | tt | 2 | 303 | 16.5 | 0.28 | 0.01 |
| NAND3xp33_ASAP7_75t_R | tt | 6 | 867 | 62.3 | 0.38 | 0.31 |
| NAND3xp33_ASAP7_75t_L | tt | 6 | 811 | 59.3 | 0.44 | 0.15 |
| NAND3xp33_ASAP7_75t_SL | tt | 6 | 818 | 62.2 | 0.48 | 0.04 |
| AOI22xp33_ASAP7_75t_R | tt | 20 | 2701 | 244.4 | 0.52 | 0.11 |
| AOI22xp33_ASAP7_75t_L | tt | 20 | 2687 | 223.2 | 0.62 | 0.05 |
| AOI22xp33_ASAP7_75t_SL | tt | 20 | 2757 | 231.8 | 0.48 | 0.01 |
| OAI21xp5_ASAP7_75t_R | tt | 6 | 811 | 62.1 | 0.46 | 0.10 |
| OAI21xp5_ASAP7_75t_L | tt | 6 | 832 | 59.7 | 0.40 | 0.04 |
| OAI21xp5_ASAP7_75t_SL | tt | 6 | 881 | 60.6 | 0.45 | 0.01 |
| MAJx2_ASAP7_75t_R | tt | 12 | 1083 | 201.4 | 0.45 | 0.27 |
| MAJx2_ASAP7_75t_L | tt | 12 | 1258 | 249.8 | 0.51 | 0.14 |
| MAJx2_ASAP7_75t_SL | tt | 12 | 1398 | 261.5 | 0.42 | 0.06 |
| XOR2xp5_ASAP7_75t_R | tt | 0 | 0 | 0.0 | - | - |
| XOR2xp5_ASAP7_75t_L | tt | 0 | 0 | 0.0 | - | - |
| XOR2xp5_ASAP7_75t_SL | tt | 0 | 0 | 0.0 | - | - |
| NAND2xp33_ASAP7_75t_R | ss | 2 | 317 | 21.6 | 0.45 | 0.09 |
| NAND2xp33_ASAP7_75t_L | ss | 2 | 317 | 17.7 | 0.39 | 0.03 |
| NAND2xp33_ASAP7_75t_SL | ss | 2 | 310 | 19.1 | 0.43 | 0.02 |
| NAND3xp33_ASAP7_75t_R | ss | 6 | 881 | 68.2 | 0.52 | 0.27 |
| NAND3xp33_ASAP7_75t_L | ss | 6 | 867 | 62.8 | 0.50 | 0.12 |
| NAND3xp33_ASAP7_75t_SL | ss | 6 | 930 | 54.7 | 0.63 | 0.02 |
| AOI22xp33_ASAP7_75t_R | ss | 20 | 2771 | 294.1 | 0.46 | 0.06 |
| AOI22xp33_ASAP7_75t_L | ss | 20 | 2722 | 264.3 | 0.56 | 0.01 |
| AOI22xp33_ASAP7_75t_SL | ss | 20 | 2862 | 287.9 | 0.51 | 0.02 |
| OAI21xp5_ASAP7_75t_R | ss | 6 | 979 | 77.6 | 0.47 | 0.10 |
| OAI21xp5_ASAP7_75t_L | ss | 6 | 895 | 65.5 | 0.45 | 0.03 |
| OAI21xp5_ASAP7_75t_SL | ss | 6 | 909 | 64.9 | 0.42 | 0.01 |
| MAJx2_ASAP7_75t_R | ss | 12 | 1062 | 251.2 | 0.42 | 0.26 |
| MAJx2_ASAP7_75t_L | ss | 12 | 1118 | 238.5 | 0.50 | 0.09 |
| MAJx2_ASAP7_75t_SL | ss | 12 | 1279 | 275.3 | 0.43 | 0.02 |
| XOR2xp5_ASAP7_75t_R | ss | 0 | 0 | 0.0 | - | - |
| XOR2xp5_ASAP7_75t_L | ss | 0 | 0 | 0.0 | - | - |
| XOR2xp5_ASAP7_75t_SL | ss | 0 | 0 | 0.0 | - | - |

## Cells without a pair

- XOR2xp5_ASAP7_75t_R at tt: no pair. Each of its 4 double switches leaves the output where it was, apart from a pulse as wide as the skew (A fall B fall at Y; A fall B rise at Y; A rise B fall at Y; A rise B rise at Y).
- XOR2xp5_ASAP7_75t_L at tt: no pair. Each of its 4 double switches leaves the output where it was, apart from a pulse as wide as the skew (A fall B fall at Y; A fall B rise at Y; A rise B fall at Y; A rise B rise at Y).
- XOR2xp5_ASAP7_75t_SL at tt: no pair. Each of its 4 double switches leaves the output where it was, apart from a pulse as wide as the skew (A fall B fall at Y; A fall B rise at Y; A rise B fall at Y; A rise B rise at Y).
- XOR2xp5_ASAP7_75t_R at ss: no pair. Each of its 4 double switches leaves the output where it was, apart from a pulse as wide as the skew (A fall B fall at Y; A fall B rise at Y; A rise B fall at Y; A rise B rise at Y).
- XOR2xp5_ASAP7_75t_L at ss: no pair. Each of its 4 double switches leaves the output where it was, apart from a pulse as wide as the skew (A fall B fall at Y; A fall B rise at Y; A rise B fall at Y; A rise B rise at Y).
- XOR2xp5_ASAP7_75t_SL at ss: no pair. Each of its 4 double switches leaves the output where it was, apart from a pulse as wide as the skew (A fall B fall at Y; A fall B rise at Y; A rise B fall at Y; A rise B rise at Y).

## NAND2xp33_ASAP7_75t_R at zero skew

NAND2xp33_ASAP7_75t_R at tt, both inputs switching together at zero skew, 20 ps input slew:

| Pair | Load (fF) | Delay (ps) | Output transition (ps) | Single-input arcs of the two ends, delay at that load (ps) |
|---|---|---|---|---|
| A fall B fall to Y rise | 2.88 | 28.54 | 41.55 | B when A: 47.70, A when B: 48.38 |
| A rise B rise to Y fall | 2.88 | 39.01 | 57.89 | A when B: 35.50, B when A: 36.68 |

NAND2xp33_ASAP7_75t_R at ss, both inputs switching together at zero skew, 20 ps input slew:

| Pair | Load (fF) | Delay (ps) | Output transition (ps) | Single-input arcs of the two ends, delay at that load (ps) |
|---|---|---|---|---|
| A fall B fall to Y rise | 2.88 | 41.59 | 67.39 | B when A: 73.06, A when B: 73.79 |
| A rise B rise to Y fall | 2.88 | 57.08 | 89.74 | A when B: 53.15, B when A: 53.98 |

## Every table

### NAND2xp33_ASAP7_75t_R at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise | either | -19.25 ps (-45.9 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.46 ps (-1.20 %) | -1.68 ps (-1.20 %) | 0.29 | pass |
| A rise B rise to Y fall | both | +30.19 ps (+34.4 %) at skew -10 ps, slew 320 ps | -0.19 ps at -320 ps, slew 20 ps (0.10 of bound) | -1.02 ps (-0.94 %) | -1.32 ps (-1.19 %) | 0.36 | pass |

### NAND2xp33_ASAP7_75t_L at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise | either | -15.90 ps (-45.7 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.95 ps (-1.78 %) | -1.10 ps (-0.90 %) | 0.36 | pass |
| A rise B rise to Y fall | both | +31.51 ps (+61.8 %) at skew -10 ps, slew 320 ps | -0.09 ps at -320 ps, slew 80 ps (0.05 of bound) | +0.62 ps (+2.36 %) | -0.91 ps (-0.91 %) | 0.31 | pass |

### NAND2xp33_ASAP7_75t_SL at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise | either | -47.52 ps (-51.6 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -0.61 ps (-0.74 %) | +0.56 ps (+1.79 %) | 0.28 | pass |
| A rise B rise to Y fall | both | +38.51 ps (+141.4 %) at skew -10 ps, slew 320 ps | -0.02 ps at -320 ps, slew 160 ps (0.01 of bound) | +0.57 ps (+2.50 %) | -0.50 ps (-0.51 %) | 0.28 | pass |

### NAND3xp33_ASAP7_75t_R at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise with C | either | -10.15 ps (-42.9 %) at skew +0 ps, slew 5 ps | -0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.99 ps (-1.68 %) | -1.85 ps (-1.85 %) | 0.37 | pass |
| A rise B rise to Y fall with C | both | +24.80 ps (+27.9 %) at skew +10 ps, slew 320 ps | -0.28 ps at +320 ps, slew 20 ps (0.14 of bound) | -1.13 ps (-1.08 %) | -1.12 ps (-1.01 %) | 0.35 | pass |
| A fall C fall to Y rise with B | either | -10.38 ps (-43.8 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -1.17 ps (-1.27 %) | -1.95 ps (-1.91 %) | 0.38 | pass |
| A rise C rise to Y fall with B | both | +32.88 ps (+43.1 %) at skew +10 ps, slew 320 ps | -0.64 ps at +320 ps, slew 40 ps (0.31 of bound) | -1.11 ps (-1.09 %) | -1.02 ps (-0.94 %) | 0.36 | pass |
| B fall C fall to Y rise with A | either | -10.62 ps (-43.5 %) at skew +0 ps, slew 5 ps | -0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -1.02 ps (-1.68 %) | -1.92 ps (-1.90 %) | 0.38 | pass |
| B rise C rise to Y fall with A | both | +26.97 ps (+35.4 %) at skew +10 ps, slew 320 ps | +0.22 ps at +320 ps, slew 40 ps (0.11 of bound) | -0.94 ps (-0.98 %) | -0.68 ps (-0.68 %) | 0.25 | pass |

### NAND3xp33_ASAP7_75t_L at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise with C | either | -34.44 ps (-48.2 %) at skew +0 ps, slew 320 ps | +0.01 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.81 ps (-2.09 %) | -1.08 ps (-1.21 %) | 0.41 | pass |
| A rise B rise to Y fall with C | both | +27.75 ps (+49.2 %) at skew +10 ps, slew 320 ps | -0.12 ps at +320 ps, slew 20 ps (0.06 of bound) | +0.59 ps (+2.24 %) | -0.65 ps (-0.67 %) | 0.30 | pass |
| A fall C fall to Y rise with B | either | -38.34 ps (-49.0 %) at skew -5 ps, slew 320 ps | -0.01 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.77 ps (-1.95 %) | -1.32 ps (-1.42 %) | 0.38 | pass |
| A rise C rise to Y fall with B | both | +37.13 ps (+86.0 %) at skew +10 ps, slew 320 ps | -0.29 ps at +320 ps, slew 40 ps (0.15 of bound) | +0.88 ps (+3.37 %) | -0.61 ps (-0.64 %) | 0.44 | pass |
| B fall C fall to Y rise with A | either | -35.33 ps (-47.2 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.86 ps (-2.15 %) | -1.18 ps (-1.30 %) | 0.43 | pass |
| B rise C rise to Y fall with A | both | +29.61 ps (+68.6 %) at skew +10 ps, slew 320 ps | +0.14 ps at +320 ps, slew 40 ps (0.07 of bound) | -0.47 ps (-0.68 %) | +0.60 ps (+0.74 %) | 0.23 | pass |

### NAND3xp33_ASAP7_75t_SL at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise with C | either | -38.94 ps (-69.8 %) at skew +0 ps, slew 320 ps | -0.01 ps at -320 ps, slew 20 ps (0.01 of bound) | -0.80 ps (-2.49 %) | -0.98 ps (-1.06 %) | 0.40 | pass |
| A rise B rise to Y fall with C | both | +36.08 ps (+90.5 %) at skew +10 ps, slew 320 ps | -0.02 ps at +320 ps, slew 10 ps (0.01 of bound) | +0.53 ps (+2.36 %) | -0.42 ps (-0.42 %) | 0.26 | pass |
| A fall C fall to Y rise with B | either | -47.12 ps (-70.0 %) at skew -5 ps, slew 320 ps | +0.00 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.82 ps (-2.48 %) | -1.14 ps (-1.13 %) | 0.41 | pass |
| A rise C rise to Y fall with B | both | +47.96 ps (+196.7 %) at skew +10 ps, slew 320 ps | -0.08 ps at +320 ps, slew 20 ps (0.04 of bound) | +0.96 ps (+4.39 %) | -0.44 ps (-0.45 %) | 0.48 | pass |
| B fall C fall to Y rise with A | either | -40.55 ps (-66.3 %) at skew +0 ps, slew 320 ps | -0.01 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.81 ps (-2.44 %) | -1.22 ps (-1.27 %) | 0.41 | pass |
| B rise C rise to Y fall with A | both | +38.46 ps (+157.7 %) at skew +10 ps, slew 320 ps | +0.08 ps at +320 ps, slew 10 ps (0.04 of bound) | +0.45 ps (+1.94 %) | +0.35 ps (+0.68 %) | 0.22 | pass |

### AOI22xp33_ASAP7_75t_R at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with (B1 * !B2) | either | -34.89 ps (-32.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -0.97 ps (-0.99 %) | -2.76 ps (-2.24 %) | 0.45 | pass |
| A1 fall A2 fall to Y rise with (!B1 * B2) | either | -35.39 ps (-32.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.98 ps (-0.99 %) | -2.86 ps (-2.30 %) | 0.46 | pass |
| A1 fall A2 fall to Y rise with (!B1 * !B2) | either | -34.52 ps (-33.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.10 ps (-1.17 %) | -2.58 ps (-2.31 %) | 0.46 | pass |
| A1 rise A2 rise to Y fall with (B1 * !B2) | both | +31.24 ps (+34.1 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.06 of bound) | -1.00 ps (-0.89 %) | -1.34 ps (-1.18 %) | 0.32 | pass |
| A1 rise A2 rise to Y fall with (!B1 * B2) | both | +31.42 ps (+34.1 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.06 of bound) | -1.02 ps (-0.90 %) | -1.37 ps (-1.18 %) | 0.32 | pass |
| A1 rise A2 rise to Y fall with (!B1 * !B2) | both | +31.53 ps (+34.0 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.06 of bound) | -1.01 ps (-0.89 %) | -1.35 ps (-1.18 %) | 0.32 | pass |
| A1 fall B1 fall to Y rise with (A2 * B2) | both | +31.49 ps (+28.6 %) at skew -20 ps, slew 320 ps | -0.27 ps at -320 ps, slew 20 ps (0.11 of bound) | -1.35 ps (-1.01 %) | -1.51 ps (-1.10 %) | 0.36 | pass |
| A1 rise B1 rise to Y fall with (A2 * B2) | either | -15.05 ps (-45.9 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -0.92 ps (-1.64 %) | -1.41 ps (-1.41 %) | 0.35 | pass |
| A1 fall B2 fall to Y rise with (A2 * B1) | both | +31.46 ps (+29.2 %) at skew -20 ps, slew 320 ps | -0.26 ps at -320 ps, slew 20 ps (0.11 of bound) | -1.31 ps (-1.00 %) | -1.54 ps (-1.14 %) | 0.34 | pass |
| A1 rise B2 rise to Y fall with (A2 * B1) | either | -15.09 ps (-45.9 %) at skew +0 ps, slew 5 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.21 ps (-1.26 %) | -1.51 ps (-1.35 %) | 0.33 | pass |
| A2 fall B1 fall to Y rise with (A1 * B2) | both | +31.20 ps (+28.8 %) at skew -20 ps, slew 320 ps | -0.26 ps at -320 ps, slew 20 ps (0.11 of bound) | -1.31 ps (-1.00 %) | -1.53 ps (-1.11 %) | 0.38 | pass |
| A2 rise B1 rise to Y fall with (A1 * B2) | either | -14.61 ps (-44.9 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.04 ps (-1.05 %) | -2.97 ps (-2.60 %) | 0.52 | pass |
| A2 fall B2 fall to Y rise with (A1 * B1) | both | +31.17 ps (+29.4 %) at skew -20 ps, slew 320 ps | -0.26 ps at -320 ps, slew 20 ps (0.11 of bound) | -1.27 ps (-0.98 %) | -1.62 ps (-1.18 %) | 0.37 | pass |
| A2 rise B2 rise to Y fall with (A1 * B1) | either | -14.65 ps (-45.0 %) at skew +0 ps, slew 5 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.12 ps (-1.17 %) | -2.87 ps (-2.56 %) | 0.51 | pass |
| B1 fall B2 fall to Y rise with (A1 * !A2) | either | -28.68 ps (-23.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.25 ps (-1.43 %) | -3.36 ps (-2.45 %) | 0.49 | pass |
| B1 rise B2 rise to Y fall with (A1 * !A2) | both | +31.22 ps (+34.9 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.06 of bound) | -0.97 ps (-0.87 %) | -1.32 ps (-1.19 %) | 0.29 | pass |
| B1 fall B2 fall to Y rise with (!A1 * A2) | either | -29.03 ps (-23.5 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -1.27 ps (-1.43 %) | -3.44 ps (-2.48 %) | 0.50 | pass |
| B1 rise B2 rise to Y fall with (!A1 * A2) | both | +31.41 ps (+34.8 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.06 of bound) | -0.99 ps (-0.88 %) | -1.36 ps (-1.20 %) | 0.29 | pass |
| B1 fall B2 fall to Y rise with (!A1 * !A2) | either | -30.46 ps (-28.2 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -1.19 ps (-1.61 %) | -2.77 ps (-2.33 %) | 0.47 | pass |
| B1 rise B2 rise to Y fall with (!A1 * !A2) | both | +31.18 ps (+34.8 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.06 of bound) | -0.96 ps (-0.87 %) | -1.34 ps (-1.20 %) | 0.30 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B1 fall with (A2 * !B2) at Y; A1 fall B1 rise with (A2 * !B2) at Y; A1 fall B1 fall with (!A2 * B2) at Y; A1 fall B1 rise with (!A2 * B2) at Y; A1 rise B1 fall with (A2 * !B2) at Y; A1 rise B1 rise with (A2 * !B2) at Y; A1 rise B1 fall with (!A2 * B2) at Y; A1 rise B1 rise with (!A2 * B2) at Y; A1 fall B2 fall with (A2 * !B1) at Y; A1 fall B2 rise with (A2 * !B1) at Y; A1 fall B2 fall with (!A2 * B1) at Y; A1 fall B2 rise with (!A2 * B1) at Y; A1 rise B2 fall with (A2 * !B1) at Y; A1 rise B2 rise with (A2 * !B1) at Y; A1 rise B2 fall with (!A2 * B1) at Y; A1 rise B2 rise with (!A2 * B1) at Y; A2 fall B1 fall with (A1 * !B2) at Y; A2 fall B1 rise with (A1 * !B2) at Y; A2 rise B1 fall with (A1 * !B2) at Y; A2 rise B1 rise with (A1 * !B2) at Y; A2 fall B1 fall with (!A1 * B2) at Y; A2 fall B1 rise with (!A1 * B2) at Y; A2 rise B1 fall with (!A1 * B2) at Y; A2 rise B1 rise with (!A1 * B2) at Y; A2 fall B2 fall with (A1 * !B1) at Y; A2 fall B2 rise with (A1 * !B1) at Y; A2 rise B2 fall with (A1 * !B1) at Y; A2 rise B2 rise with (A1 * !B1) at Y; A2 fall B2 fall with (!A1 * B1) at Y; A2 fall B2 rise with (!A1 * B1) at Y; A2 rise B2 fall with (!A1 * B1) at Y; A2 rise B2 rise with (!A1 * B1) at Y.

### AOI22xp33_ASAP7_75t_L at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with (B1 * !B2) | either | -35.08 ps (-45.4 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.26 ps (-2.65 %) | -1.70 ps (-1.55 %) | 0.53 | pass |
| A1 fall A2 fall to Y rise with (!B1 * B2) | either | -35.47 ps (-44.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.78 ps (-1.64 %) | -1.80 ps (-1.62 %) | 0.33 | pass |
| A1 fall A2 fall to Y rise with (!B1 * !B2) | either | -34.83 ps (-46.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.93 ps (-2.18 %) | -1.55 ps (-1.55 %) | 0.44 | pass |
| A1 rise A2 rise to Y fall with (B1 * !B2) | both | +33.05 ps (+57.2 %) at skew -10 ps, slew 320 ps | -0.05 ps at -320 ps, slew 10 ps (0.02 of bound) | +0.56 ps (+2.04 %) | -0.84 ps (-0.82 %) | 0.28 | pass |
| A1 rise A2 rise to Y fall with (!B1 * B2) | both | +33.20 ps (+56.7 %) at skew -10 ps, slew 320 ps | -0.05 ps at -320 ps, slew 10 ps (0.02 of bound) | +0.57 ps (+2.01 %) | -0.87 ps (-0.83 %) | 0.28 | pass |
| A1 rise A2 rise to Y fall with (!B1 * !B2) | both | +33.51 ps (+56.5 %) at skew -10 ps, slew 320 ps | -0.05 ps at -320 ps, slew 10 ps (0.02 of bound) | +0.56 ps (+1.96 %) | -0.88 ps (-0.86 %) | 0.28 | pass |
| A1 fall B1 fall to Y rise with (A2 * B2) | both | +38.31 ps (+47.0 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.05 of bound) | +0.72 ps (+1.97 %) | -1.39 ps (-1.15 %) | 0.36 | pass |
| A1 rise B1 rise to Y fall with (A2 * B2) | either | -32.08 ps (-57.4 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.79 ps (-2.10 %) | +0.90 ps (+3.47 %) | 0.45 | pass |
| A1 fall B2 fall to Y rise with (A2 * B1) | both | +37.93 ps (+47.5 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.05 of bound) | +0.67 ps (+1.86 %) | -1.36 ps (-1.13 %) | 0.34 | pass |
| A1 rise B2 rise to Y fall with (A2 * B1) | either | -38.69 ps (-53.5 %) at skew -10 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.12 ps (-2.62 %) | -0.94 ps (-0.93 %) | 0.52 | pass |
| A2 fall B1 fall to Y rise with (A1 * B2) | both | +38.73 ps (+49.0 %) at skew -10 ps, slew 320 ps | -0.10 ps at -320 ps, slew 20 ps (0.05 of bound) | +0.77 ps (+2.13 %) | -1.37 ps (-1.14 %) | 0.38 | pass |
| A2 rise B1 rise to Y fall with (A1 * B2) | either | -44.24 ps (-58.7 %) at skew +5 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.35 ps (-3.11 %) | -1.69 ps (-1.63 %) | 0.62 | pass |
| A2 fall B2 fall to Y rise with (A1 * B1) | both | +38.36 ps (+49.7 %) at skew -10 ps, slew 320 ps | -0.11 ps at -320 ps, slew 20 ps (0.05 of bound) | +0.71 ps (+2.01 %) | -1.35 ps (-1.14 %) | 0.36 | pass |
| A2 rise B2 rise to Y fall with (A1 * B1) | either | -37.63 ps (-52.8 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -0.88 ps (-2.09 %) | -1.49 ps (-1.46 %) | 0.42 | pass |
| B1 fall B2 fall to Y rise with (A1 * !A2) | either | -29.21 ps (-31.3 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -0.83 ps (-1.33 %) | -2.05 ps (-1.70 %) | 0.34 | pass |
| B1 rise B2 rise to Y fall with (A1 * !A2) | both | +32.52 ps (+59.0 %) at skew -10 ps, slew 320 ps | -0.05 ps at -320 ps, slew 10 ps (0.02 of bound) | +0.53 ps (+1.89 %) | -0.83 ps (-0.82 %) | 0.27 | pass |
| B1 fall B2 fall to Y rise with (!A1 * A2) | either | -29.47 ps (-30.9 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -0.85 ps (-1.32 %) | -2.14 ps (-1.76 %) | 0.35 | pass |
| B1 rise B2 rise to Y fall with (!A1 * A2) | both | +32.68 ps (+58.4 %) at skew -10 ps, slew 320 ps | -0.05 ps at -320 ps, slew 10 ps (0.02 of bound) | +0.53 ps (+1.86 %) | -0.86 ps (-0.83 %) | 0.26 | pass |
| B1 fall B2 fall to Y rise with (!A1 * !A2) | either | -31.04 ps (-38.2 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.72 ps (-1.47 %) | -1.56 ps (-1.49 %) | 0.34 | pass |
| B1 rise B2 rise to Y fall with (!A1 * !A2) | both | +32.95 ps (+58.8 %) at skew -10 ps, slew 320 ps | -0.04 ps at -320 ps, slew 20 ps (0.02 of bound) | +0.55 ps (+1.96 %) | -0.85 ps (-0.85 %) | 0.27 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B1 fall with (A2 * !B2) at Y; A1 fall B1 rise with (A2 * !B2) at Y; A1 fall B1 fall with (!A2 * B2) at Y; A1 fall B1 rise with (!A2 * B2) at Y; A1 rise B1 fall with (A2 * !B2) at Y; A1 rise B1 rise with (A2 * !B2) at Y; A1 rise B1 fall with (!A2 * B2) at Y; A1 rise B1 rise with (!A2 * B2) at Y; A1 fall B2 fall with (A2 * !B1) at Y; A1 fall B2 rise with (A2 * !B1) at Y; A1 fall B2 fall with (!A2 * B1) at Y; A1 fall B2 rise with (!A2 * B1) at Y; A1 rise B2 fall with (A2 * !B1) at Y; A1 rise B2 rise with (A2 * !B1) at Y; A1 rise B2 fall with (!A2 * B1) at Y; A1 rise B2 rise with (!A2 * B1) at Y; A2 fall B1 fall with (A1 * !B2) at Y; A2 fall B1 rise with (A1 * !B2) at Y; A2 rise B1 fall with (A1 * !B2) at Y; A2 rise B1 rise with (A1 * !B2) at Y; A2 fall B1 fall with (!A1 * B2) at Y; A2 fall B1 rise with (!A1 * B2) at Y; A2 rise B1 fall with (!A1 * B2) at Y; A2 rise B1 rise with (!A1 * B2) at Y; A2 fall B2 fall with (A1 * !B1) at Y; A2 fall B2 rise with (A1 * !B1) at Y; A2 rise B2 fall with (A1 * !B1) at Y; A2 rise B2 rise with (A1 * !B1) at Y; A2 fall B2 fall with (!A1 * B1) at Y; A2 fall B2 rise with (!A1 * B1) at Y; A2 rise B2 fall with (!A1 * B1) at Y; A2 rise B2 rise with (!A1 * B1) at Y.

### AOI22xp33_ASAP7_75t_SL at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with (B1 * !B2) | either | -39.36 ps (-64.5 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.55 ps (-0.97 %) | -1.64 ps (-1.44 %) | 0.29 | pass |
| A1 fall A2 fall to Y rise with (!B1 * B2) | either | -39.66 ps (-63.4 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.56 ps (-0.97 %) | -1.69 ps (-1.48 %) | 0.30 | pass |
| A1 fall A2 fall to Y rise with (!B1 * !B2) | either | -39.03 ps (-68.1 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.57 ps (-1.08 %) | -1.46 ps (-1.41 %) | 0.30 | pass |
| A1 rise A2 rise to Y fall with (B1 * !B2) | both | +41.06 ps (+107.6 %) at skew -10 ps, slew 320 ps | -0.01 ps at -320 ps, slew 10 ps (0.00 of bound) | +0.51 ps (+2.16 %) | -0.32 ps (-0.30 %) | 0.26 | pass |
| A1 rise A2 rise to Y fall with (!B1 * B2) | both | +41.15 ps (+105.5 %) at skew -10 ps, slew 320 ps | -0.01 ps at -320 ps, slew 20 ps (0.00 of bound) | +0.52 ps (+2.13 %) | -0.34 ps (-0.31 %) | 0.26 | pass |
| A1 rise A2 rise to Y fall with (!B1 * !B2) | both | +41.69 ps (+102.4 %) at skew -10 ps, slew 320 ps | -0.01 ps at -320 ps, slew 10 ps (0.00 of bound) | +0.51 ps (+2.09 %) | -0.35 ps (-0.34 %) | 0.25 | pass |
| A1 fall B1 fall to Y rise with (A2 * B2) | both | +44.67 ps (+65.2 %) at skew -10 ps, slew 320 ps | -0.02 ps at -320 ps, slew 10 ps (0.01 of bound) | +0.66 ps (+2.14 %) | -0.90 ps (-0.75 %) | 0.33 | pass |
| A1 rise B1 rise to Y fall with (A2 * B2) | either | -35.66 ps (-103.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.58 ps (-11.22 %) | +0.95 ps (+4.02 %) | 0.48 | pass |
| A1 fall B2 fall to Y rise with (A2 * B1) | both | +43.48 ps (+64.8 %) at skew -10 ps, slew 320 ps | -0.02 ps at -320 ps, slew 20 ps (0.01 of bound) | +0.60 ps (+1.97 %) | -0.82 ps (-0.70 %) | 0.30 | pass |
| A1 rise B2 rise to Y fall with (A2 * B1) | either | -34.58 ps (-90.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.85 ps (-2.44 %) | -0.99 ps (-0.96 %) | 0.47 | pass |
| A2 fall B1 fall to Y rise with (A1 * B2) | both | +47.64 ps (+76.2 %) at skew -10 ps, slew 320 ps | -0.02 ps at -320 ps, slew 10 ps (0.01 of bound) | +0.71 ps (+2.35 %) | -0.84 ps (-0.71 %) | 0.35 | pass |
| A2 rise B1 rise to Y fall with (A1 * B2) | either | -29.81 ps (-89.2 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.79 ps (-2.17 %) | -1.91 ps (-1.78 %) | 0.42 | pass |
| A2 fall B2 fall to Y rise with (A1 * B1) | both | +46.39 ps (+76.0 %) at skew -10 ps, slew 320 ps | -0.02 ps at -320 ps, slew 20 ps (0.01 of bound) | +0.65 ps (+2.17 %) | -0.76 ps (-0.66 %) | 0.32 | pass |
| A2 rise B2 rise to Y fall with (A1 * B1) | either | -41.97 ps (-80.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.77 ps (-2.23 %) | -1.60 ps (-1.52 %) | 0.39 | pass |
| B1 fall B2 fall to Y rise with (A1 * !A2) | either | -35.47 ps (-41.4 %) at skew +5 ps, slew 320 ps | +0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -0.57 ps (-1.23 %) | -1.59 ps (-1.33 %) | 0.27 | pass |
| B1 rise B2 rise to Y fall with (A1 * !A2) | both | +38.42 ps (+115.0 %) at skew -10 ps, slew 320 ps | +0.02 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.51 ps (+2.10 %) | -0.45 ps (-0.44 %) | 0.25 | pass |
| B1 fall B2 fall to Y rise with (!A1 * A2) | either | -35.55 ps (-40.8 %) at skew +5 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.59 ps (-1.24 %) | -1.65 ps (-1.36 %) | 0.27 | pass |
| B1 rise B2 rise to Y fall with (!A1 * A2) | both | +38.56 ps (+112.4 %) at skew -10 ps, slew 320 ps | +0.02 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.51 ps (+2.06 %) | -0.45 ps (-0.44 %) | 0.25 | pass |
| B1 fall B2 fall to Y rise with (!A1 * !A2) | either | -37.69 ps (-52.2 %) at skew +5 ps, slew 320 ps | -0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.58 ps (-0.96 %) | -1.18 ps (-1.11 %) | 0.33 | pass |
| B1 rise B2 rise to Y fall with (!A1 * !A2) | both | +40.08 ps (+110.2 %) at skew -10 ps, slew 320 ps | +0.01 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.52 ps (+2.17 %) | -0.41 ps (-0.41 %) | 0.26 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B1 fall with (A2 * !B2) at Y; A1 fall B1 rise with (A2 * !B2) at Y; A1 fall B1 fall with (!A2 * B2) at Y; A1 fall B1 rise with (!A2 * B2) at Y; A1 rise B1 fall with (A2 * !B2) at Y; A1 rise B1 rise with (A2 * !B2) at Y; A1 rise B1 fall with (!A2 * B2) at Y; A1 rise B1 rise with (!A2 * B2) at Y; A1 fall B2 fall with (A2 * !B1) at Y; A1 fall B2 rise with (A2 * !B1) at Y; A1 fall B2 fall with (!A2 * B1) at Y; A1 fall B2 rise with (!A2 * B1) at Y; A1 rise B2 fall with (A2 * !B1) at Y; A1 rise B2 rise with (A2 * !B1) at Y; A1 rise B2 fall with (!A2 * B1) at Y; A1 rise B2 rise with (!A2 * B1) at Y; A2 fall B1 fall with (A1 * !B2) at Y; A2 fall B1 rise with (A1 * !B2) at Y; A2 rise B1 fall with (A1 * !B2) at Y; A2 rise B1 rise with (A1 * !B2) at Y; A2 fall B1 fall with (!A1 * B2) at Y; A2 fall B1 rise with (!A1 * B2) at Y; A2 rise B1 fall with (!A1 * B2) at Y; A2 rise B1 rise with (!A1 * B2) at Y; A2 fall B2 fall with (A1 * !B1) at Y; A2 fall B2 rise with (A1 * !B1) at Y; A2 rise B2 fall with (A1 * !B1) at Y; A2 rise B2 rise with (A1 * !B1) at Y; A2 fall B2 fall with (!A1 * B1) at Y; A2 fall B2 rise with (!A1 * B1) at Y; A2 rise B2 fall with (!A1 * B1) at Y; A2 rise B2 rise with (!A1 * B1) at Y.

### OAI21xp5_ASAP7_75t_R at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with B | both | +32.99 ps (+38.8 %) at skew -10 ps, slew 320 ps | -0.12 ps at -320 ps, slew 40 ps (0.06 of bound) | -0.97 ps (-0.90 %) | -1.61 ps (-1.43 %) | 0.44 | pass |
| A1 rise A2 rise to Y fall with B | either | -22.49 ps (-26.5 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.94 ps (-1.58 %) | -1.09 ps (-1.20 %) | 0.32 | pass |
| A1 fall B fall to Y rise with !A2 | either | -11.69 ps (-38.4 %) at skew +10 ps, slew 5 ps | -0.01 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.91 ps (-1.26 %) | -1.30 ps (-1.34 %) | 0.37 | pass |
| A1 rise B rise to Y fall with !A2 | both | +27.35 ps (+36.4 %) at skew +10 ps, slew 320 ps | -0.20 ps at +320 ps, slew 80 ps (0.09 of bound) | -0.99 ps (-1.05 %) | -1.07 ps (-1.16 %) | 0.25 | pass |
| A2 fall B fall to Y rise with !A1 | either | -38.81 ps (-39.8 %) at skew +10 ps, slew 320 ps | -0.01 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.89 ps (-1.72 %) | -2.49 ps (-2.29 %) | 0.46 | pass |
| A2 rise B rise to Y fall with !A1 | both | +27.15 ps (+37.2 %) at skew +10 ps, slew 320 ps | -0.20 ps at +320 ps, slew 80 ps (0.10 of bound) | -0.96 ps (-1.04 %) | -1.05 ps (-1.16 %) | 0.25 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B fall with A2 at Y; A1 fall B rise with A2 at Y; A1 rise B fall with A2 at Y; A1 rise B rise with A2 at Y; A2 fall B fall with A1 at Y; A2 fall B rise with A1 at Y; A2 rise B fall with A1 at Y; A2 rise B rise with A1 at Y.

### OAI21xp5_ASAP7_75t_L at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with B | both | +34.51 ps (+56.2 %) at skew -10 ps, slew 320 ps | -0.04 ps at -320 ps, slew 20 ps (0.02 of bound) | +0.80 ps (+3.06 %) | -0.94 ps (-0.98 %) | 0.40 | pass |
| A1 rise A2 rise to Y fall with B | either | -24.29 ps (-44.1 %) at skew +0 ps, slew 320 ps | -0.01 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.65 ps (-2.02 %) | +0.51 ps (+1.84 %) | 0.33 | pass |
| A1 fall B fall to Y rise with !A2 | either | -33.06 ps (-56.3 %) at skew +0 ps, slew 320 ps | -0.01 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.76 ps (-2.50 %) | -0.67 ps (-0.78 %) | 0.38 | pass |
| A1 rise B rise to Y fall with !A2 | both | +30.81 ps (+67.1 %) at skew +10 ps, slew 320 ps | -0.08 ps at +320 ps, slew 20 ps (0.04 of bound) | +0.60 ps (+2.94 %) | -0.64 ps (-0.79 %) | 0.30 | pass |
| A2 fall B fall to Y rise with !A1 | either | -43.57 ps (-57.8 %) at skew +5 ps, slew 320 ps | +0.00 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.75 ps (-1.85 %) | -1.60 ps (-1.68 %) | 0.37 | pass |
| A2 rise B rise to Y fall with !A1 | both | +30.23 ps (+68.3 %) at skew +10 ps, slew 320 ps | -0.08 ps at +320 ps, slew 20 ps (0.04 of bound) | +0.61 ps (+3.06 %) | -0.61 ps (-0.77 %) | 0.31 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B fall with A2 at Y; A1 fall B rise with A2 at Y; A1 rise B fall with A2 at Y; A1 rise B rise with A2 at Y; A2 fall B fall with A1 at Y; A2 fall B rise with A1 at Y; A2 rise B fall with A1 at Y; A2 rise B rise with A1 at Y.

### OAI21xp5_ASAP7_75t_SL at tt

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with B | both | +41.33 ps (+85.9 %) at skew -10 ps, slew 320 ps | -0.01 ps at -320 ps, slew 5 ps (0.00 of bound) | +0.74 ps (+3.41 %) | -0.52 ps (-0.54 %) | 0.37 | pass |
| A1 rise A2 rise to Y fall with B | either | -28.05 ps (-73.1 %) at skew +0 ps, slew 320 ps | -0.01 ps at -320 ps, slew 20 ps (0.01 of bound) | -0.53 ps (-1.88 %) | +0.50 ps (+1.95 %) | 0.27 | pass |
| A1 fall B fall to Y rise with !A2 | either | -41.09 ps (-86.1 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.76 ps (-3.05 %) | -1.13 ps (-1.21 %) | 0.38 | pass |
| A1 rise B rise to Y fall with !A2 | both | +39.84 ps (+128.1 %) at skew +10 ps, slew 320 ps | -0.02 ps at +320 ps, slew 10 ps (0.01 of bound) | +0.67 ps (+3.86 %) | -0.60 ps (-0.66 %) | 0.34 | pass |
| A2 fall B fall to Y rise with !A1 | either | -51.50 ps (-78.6 %) at skew +5 ps, slew 320 ps | -0.01 ps at +320 ps, slew 20 ps (0.00 of bound) | -0.73 ps (-2.16 %) | -2.16 ps (-2.23 %) | 0.45 | pass |
| A2 rise B rise to Y fall with !A1 | both | +38.11 ps (+128.4 %) at skew +10 ps, slew 320 ps | -0.02 ps at +320 ps, slew 5 ps (0.01 of bound) | +0.69 ps (+4.08 %) | -0.69 ps (-0.79 %) | 0.35 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B fall with A2 at Y; A1 fall B rise with A2 at Y; A1 rise B fall with A2 at Y; A1 rise B rise with A2 at Y; A2 fall B fall with A1 at Y; A2 fall B rise with A1 at Y; A2 rise B fall with A1 at Y; A2 rise B rise with A1 at Y.

### MAJx2_ASAP7_75t_R at tt

Load 11.52 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y fall with C | both | +22.00 ps (+21.3 %) at skew +0 ps, slew 320 ps | -1.10 ps at +320 ps, slew 160 ps (0.27 of bound) | +0.99 ps (+1.98 %) | -0.12 ps (-0.23 %) | 0.40 | pass |
| A fall B fall to Y fall with !C | either | -36.84 ps (-35.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -1.47 ps (-2.13 %) | -0.37 ps (-0.79 %) | 0.43 | pass |
| A rise B rise to Y rise with C | either | -31.83 ps (-33.0 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -1.05 ps (-1.64 %) | -0.40 ps (-0.71 %) | 0.33 | pass |
| A rise B rise to Y rise with !C | both | +20.39 ps (+23.2 %) at skew +10 ps, slew 320 ps | -1.01 ps at +320 ps, slew 160 ps (0.27 of bound) | +0.63 ps (+1.34 %) | +0.12 ps (+0.20 %) | 0.27 | pass |
| A fall C fall to Y fall with B | both | +25.16 ps (+25.7 %) at skew +10 ps, slew 320 ps | -0.91 ps at +320 ps, slew 80 ps (0.27 of bound) | -0.86 ps (-0.75 %) | -0.05 ps (-0.11 %) | 0.27 | pass |
| A fall C fall to Y fall with !B | either | -33.38 ps (-34.1 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.07 ps (-1.67 %) | -0.55 ps (-1.18 %) | 0.33 | pass |
| A rise C rise to Y rise with B | either | -28.37 ps (-31.3 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.05 ps (-1.66 %) | -0.43 ps (-0.76 %) | 0.43 | pass |
| A rise C rise to Y rise with !B | both | +20.97 ps (+23.2 %) at skew +10 ps, slew 320 ps | -0.99 ps at +320 ps, slew 160 ps (0.26 of bound) | +0.65 ps (+1.37 %) | +0.07 ps (+0.13 %) | 0.27 | pass |
| B fall C fall to Y fall with A | both | +30.63 ps (+31.3 %) at skew +10 ps, slew 320 ps | -0.20 ps at +320 ps, slew 20 ps (0.08 of bound) | -0.92 ps (-0.77 %) | +0.09 ps (+0.17 %) | 0.26 | pass |
| B rise C rise to Y rise with A | either | -30.45 ps (-34.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -1.00 ps (-2.22 %) | -0.52 ps (-0.92 %) | 0.44 | pass |
| B fall C fall to Y fall with !A | either | -35.46 ps (-37.2 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.47 ps (-2.25 %) | -0.68 ps (-1.43 %) | 0.45 | pass |
| B rise C rise to Y rise with !A | both | +25.94 ps (+28.6 %) at skew +10 ps, slew 320 ps | -0.19 ps at +320 ps, slew 20 ps (0.07 of bound) | -0.68 ps (-0.62 %) | +0.09 ps (+0.15 %) | 0.27 | pass |

### MAJx2_ASAP7_75t_L at tt

Load 11.52 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y fall with C | both | +30.53 ps (+43.2 %) at skew +10 ps, slew 320 ps | -0.31 ps at +320 ps, slew 40 ps (0.13 of bound) | +0.72 ps (+1.85 %) | -0.10 ps (-0.24 %) | 0.36 | pass |
| A fall B fall to Y fall with !C | either | -39.25 ps (-47.5 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 20 ps (0.00 of bound) | -1.06 ps (-2.00 %) | -0.79 ps (-1.95 %) | 0.40 | pass |
| A rise B rise to Y rise with C | either | -34.89 ps (-52.2 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -0.55 ps (-1.07 %) | -0.14 ps (-0.28 %) | 0.23 | pass |
| A rise B rise to Y rise with !C | both | +27.79 ps (+50.4 %) at skew +10 ps, slew 320 ps | -0.46 ps at -320 ps, slew 320 ps (0.14 of bound) | +0.67 ps (+1.74 %) | +0.09 ps (+0.17 %) | 0.34 | pass |
| A fall C fall to Y fall with B | both | +29.54 ps (+39.3 %) at skew +10 ps, slew 320 ps | -0.30 ps at +320 ps, slew 20 ps (0.14 of bound) | +0.78 ps (+1.97 %) | -0.09 ps (-0.21 %) | 0.39 | pass |
| A fall C fall to Y fall with !B | either | -36.21 ps (-47.7 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 20 ps (0.00 of bound) | -1.01 ps (-2.76 %) | -0.57 ps (-1.39 %) | 0.51 | pass |
| A rise C rise to Y rise with B | either | -31.18 ps (-52.3 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.45 ps (-1.37 %) | -0.32 ps (-0.65 %) | 0.23 | pass |
| A rise C rise to Y rise with !B | both | +27.26 ps (+46.2 %) at skew +10 ps, slew 320 ps | -0.28 ps at +320 ps, slew 20 ps (0.14 of bound) | +0.77 ps (+2.02 %) | +0.08 ps (+0.16 %) | 0.39 | pass |
| B fall C fall to Y fall with A | both | +34.74 ps (+45.8 %) at skew +10 ps, slew 320 ps | -0.08 ps at +320 ps, slew 10 ps (0.04 of bound) | +0.74 ps (+1.79 %) | -0.07 ps (-0.17 %) | 0.36 | pass |
| B rise C rise to Y rise with A | either | -33.19 ps (-60.1 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.41 ps (-1.49 %) | -0.22 ps (-0.46 %) | 0.21 | pass |
| B fall C fall to Y fall with !A | either | -37.82 ps (-53.5 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.54 ps (-1.06 %) | -0.33 ps (-0.81 %) | 0.23 | pass |
| B rise C rise to Y rise with !A | both | +32.71 ps (+54.9 %) at skew +10 ps, slew 320 ps | -0.08 ps at +320 ps, slew 10 ps (0.04 of bound) | +0.75 ps (+1.88 %) | +0.09 ps (+0.18 %) | 0.37 | pass |

### MAJx2_ASAP7_75t_SL at tt

Load 11.52 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y fall with C | both | +42.39 ps (+72.6 %) at skew +10 ps, slew 320 ps | -0.14 ps at -320 ps, slew 320 ps (0.04 of bound) | +0.83 ps (+1.51 %) | -0.15 ps (-0.35 %) | 0.34 | pass |
| A fall B fall to Y fall with !C | either | -46.13 ps (-62.5 %) at skew +0 ps, slew 320 ps | -0.01 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.62 ps (-1.32 %) | -0.61 ps (-1.62 %) | 0.30 | pass |
| A rise B rise to Y rise with C | either | -41.05 ps (-80.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.39 ps (-0.69 %) | -0.20 ps (-0.45 %) | 0.18 | pass |
| A rise B rise to Y rise with !C | both | +40.00 ps (+111.8 %) at skew +10 ps, slew 320 ps | -0.16 ps at -320 ps, slew 320 ps (0.06 of bound) | +0.74 ps (+2.26 %) | -0.06 ps (-0.13 %) | 0.37 | pass |
| A fall C fall to Y fall with B | both | +37.86 ps (+56.1 %) at skew +10 ps, slew 320 ps | -0.07 ps at +320 ps, slew 20 ps (0.04 of bound) | +0.84 ps (+1.35 %) | -0.16 ps (-0.36 %) | 0.41 | pass |
| A fall C fall to Y fall with !B | either | -45.58 ps (-67.3 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.43 ps (-0.63 %) | -0.28 ps (-0.76 %) | 0.18 | pass |
| A rise C rise to Y rise with B | either | -38.20 ps (-88.6 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -0.40 ps (-0.82 %) | -0.13 ps (-0.30 %) | 0.17 | pass |
| A rise C rise to Y rise with !B | both | +37.54 ps (+87.1 %) at skew +10 ps, slew 320 ps | -0.08 ps at +320 ps, slew 20 ps (0.04 of bound) | +0.84 ps (+2.56 %) | +0.05 ps (+0.13 %) | 0.42 | pass |
| B fall C fall to Y fall with A | both | +45.21 ps (+66.7 %) at skew +10 ps, slew 320 ps | -0.02 ps at +320 ps, slew 20 ps (0.01 of bound) | +1.11 ps (+1.78 %) | -0.18 ps (-0.40 %) | 0.41 | pass |
| B rise C rise to Y rise with A | either | -38.88 ps (-108.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.39 ps (-1.30 %) | -0.10 ps (-0.21 %) | 0.19 | pass |
| B fall C fall to Y fall with !A | either | -44.95 ps (-77.0 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.34 ps (-0.61 %) | -0.35 ps (-0.93 %) | 0.17 | pass |
| B rise C rise to Y rise with !A | both | +45.84 ps (+106.3 %) at skew +10 ps, slew 320 ps | -0.02 ps at +320 ps, slew 5 ps (0.01 of bound) | +0.83 ps (+2.45 %) | -0.07 ps (-0.14 %) | 0.41 | pass |

### NAND2xp33_ASAP7_75t_R at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise | either | -31.55 ps (-46.8 %) at skew +0 ps, slew 5 ps | +0.00 ps at -640 ps, slew 80 ps (0.00 of bound) | -2.05 ps (-1.30 %) | +1.51 ps (+2.23 %) | 0.45 | pass |
| A rise B rise to Y fall | both | +31.49 ps (+25.8 %) at skew -20 ps, slew 320 ps | -0.23 ps at -320 ps, slew 20 ps (0.09 of bound) | -1.50 ps (-1.04 %) | -1.28 ps (-0.90 %) | 0.37 | pass |

### NAND2xp33_ASAP7_75t_L at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise | either | -24.80 ps (-46.6 %) at skew +0 ps, slew 5 ps | -0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.28 ps (-1.04 %) | -3.24 ps (-1.92 %) | 0.38 | pass |
| A rise B rise to Y fall | both | +37.78 ps (+49.9 %) at skew -10 ps, slew 320 ps | -0.06 ps at -320 ps, slew 20 ps (0.03 of bound) | -0.90 ps (-0.85 %) | -1.23 ps (-0.96 %) | 0.39 | pass |

### NAND2xp33_ASAP7_75t_SL at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise | either | -57.33 ps (-49.8 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -0.82 ps (-0.79 %) | -3.40 ps (-2.15 %) | 0.43 | pass |
| A rise B rise to Y fall | both | +43.68 ps (+97.3 %) at skew -10 ps, slew 320 ps | +0.04 ps at -320 ps, slew 320 ps (0.02 of bound) | +0.68 ps (+2.16 %) | -0.71 ps (-0.58 %) | 0.34 | pass |

### NAND3xp33_ASAP7_75t_R at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise with C | either | -16.63 ps (-44.6 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -1.54 ps (-2.59 %) | -1.69 ps (-1.27 %) | 0.52 | pass |
| A rise B rise to Y fall with C | both | +26.16 ps (+21.3 %) at skew +20 ps, slew 320 ps | -0.33 ps at +320 ps, slew 20 ps (0.12 of bound) | -1.21 ps (-0.87 %) | -1.39 ps (-0.97 %) | 0.34 | pass |
| A fall C fall to Y rise with B | either | -16.96 ps (-45.5 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.55 ps (-2.61 %) | -1.69 ps (-1.27 %) | 0.52 | pass |
| A rise C rise to Y fall with B | both | +39.73 ps (+36.3 %) at skew +10 ps, slew 320 ps | -0.82 ps at +320 ps, slew 40 ps (0.27 of bound) | -1.43 ps (-1.05 %) | -1.35 ps (-0.94 %) | 0.22 | pass |
| B fall C fall to Y rise with A | either | -17.22 ps (-45.0 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.48 ps (-1.31 %) | -1.72 ps (-1.27 %) | 0.35 | pass |
| B rise C rise to Y fall with A | both | +27.70 ps (+25.3 %) at skew +20 ps, slew 320 ps | +0.31 ps at +320 ps, slew 5 ps (0.12 of bound) | -0.76 ps (-0.59 %) | -0.69 ps (-0.52 %) | 0.21 | pass |

### NAND3xp33_ASAP7_75t_L at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise with C | either | -42.77 ps (-47.4 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -0.94 ps (-1.14 %) | -0.95 ps (-0.78 %) | 0.37 | pass |
| A rise B rise to Y fall with C | both | +33.91 ps (+42.3 %) at skew +10 ps, slew 320 ps | -0.08 ps at +320 ps, slew 20 ps (0.04 of bound) | -0.84 ps (-0.80 %) | -1.03 ps (-0.82 %) | 0.35 | pass |
| A fall C fall to Y rise with B | either | -42.69 ps (-47.3 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -0.95 ps (-1.15 %) | -1.11 ps (-0.90 %) | 0.36 | pass |
| A rise C rise to Y fall with B | both | +43.95 ps (+66.9 %) at skew +10 ps, slew 320 ps | -0.25 ps at +320 ps, slew 20 ps (0.12 of bound) | -0.83 ps (-0.81 %) | -0.90 ps (-0.72 %) | 0.37 | pass |
| B fall C fall to Y rise with A | either | -43.75 ps (-46.8 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.26 ps (-2.48 %) | -1.01 ps (-0.82 %) | 0.50 | pass |
| B rise C rise to Y fall with A | both | +35.21 ps (+53.6 %) at skew +10 ps, slew 320 ps | +0.18 ps at +320 ps, slew 20 ps (0.09 of bound) | -0.61 ps (-0.65 %) | +0.61 ps (+0.57 %) | 0.26 | pass |

### NAND3xp33_ASAP7_75t_SL at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y rise with C | either | -46.49 ps (-65.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.75 ps (-1.14 %) | +0.62 ps (+2.47 %) | 0.35 | pass |
| A rise B rise to Y fall with C | both | +42.10 ps (+75.0 %) at skew +10 ps, slew 320 ps | +0.02 ps at -320 ps, slew 320 ps (0.00 of bound) | +0.61 ps (+1.95 %) | -0.70 ps (-0.56 %) | 0.31 | pass |
| A fall C fall to Y rise with B | either | -53.60 ps (-66.1 %) at skew -5 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.75 ps (-1.14 %) | +0.62 ps (+2.49 %) | 0.36 | pass |
| A rise C rise to Y fall with B | both | +54.04 ps (+134.8 %) at skew +10 ps, slew 320 ps | -0.04 ps at +320 ps, slew 320 ps (0.02 of bound) | +0.86 ps (+2.78 %) | -0.70 ps (-0.56 %) | 0.43 | pass |
| B fall C fall to Y rise with A | either | -48.03 ps (-63.4 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.34 ps (-3.13 %) | +0.66 ps (+2.51 %) | 0.63 | pass |
| B rise C rise to Y fall with A | both | +43.58 ps (+108.7 %) at skew +10 ps, slew 320 ps | +0.03 ps at +320 ps, slew 10 ps (0.02 of bound) | +0.48 ps (+1.51 %) | -0.48 ps (-0.41 %) | 0.24 | pass |

### AOI22xp33_ASAP7_75t_R at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with (B1 * !B2) | either | -45.47 ps (-33.1 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.44 ps (-1.13 %) | -3.35 ps (-1.92 %) | 0.38 | pass |
| A1 fall A2 fall to Y rise with (!B1 * B2) | either | -46.01 ps (-32.9 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 40 ps (0.00 of bound) | -1.49 ps (-1.15 %) | -3.34 ps (-1.90 %) | 0.38 | pass |
| A1 fall A2 fall to Y rise with (!B1 * !B2) | either | -44.96 ps (-34.4 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.40 ps (-1.17 %) | -1.52 ps (-0.98 %) | 0.40 | pass |
| A1 rise A2 rise to Y fall with (B1 * !B2) | both | +32.29 ps (+25.5 %) at skew -20 ps, slew 320 ps | -0.13 ps at -320 ps, slew 20 ps (0.05 of bound) | -1.46 ps (-0.99 %) | -1.21 ps (-0.83 %) | 0.31 | pass |
| A1 rise A2 rise to Y fall with (!B1 * B2) | both | +32.41 ps (+25.4 %) at skew -20 ps, slew 320 ps | -0.13 ps at -320 ps, slew 20 ps (0.05 of bound) | -1.48 ps (-0.99 %) | -1.19 ps (-0.81 %) | 0.31 | pass |
| A1 rise A2 rise to Y fall with (!B1 * !B2) | both | +32.46 ps (+25.4 %) at skew -20 ps, slew 320 ps | -0.12 ps at -320 ps, slew 20 ps (0.04 of bound) | -1.47 ps (-0.98 %) | -1.22 ps (-0.83 %) | 0.30 | pass |
| A1 fall B1 fall to Y rise with (A2 * B2) | both | +37.48 ps (+26.5 %) at skew -20 ps, slew 320 ps | -0.24 ps at -320 ps, slew 40 ps (0.06 of bound) | -1.87 ps (-1.11 %) | +0.47 ps (+0.25 %) | 0.28 | pass |
| A1 rise B1 rise to Y fall with (A2 * B2) | either | -23.69 ps (-46.7 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.11 ps (-1.40 %) | -0.82 ps (-0.61 %) | 0.28 | pass |
| A1 fall B2 fall to Y rise with (A2 * B1) | both | +37.84 ps (+27.2 %) at skew -20 ps, slew 320 ps | -0.23 ps at -320 ps, slew 40 ps (0.06 of bound) | -1.84 ps (-1.11 %) | +0.48 ps (+0.26 %) | 0.28 | pass |
| A1 rise B2 rise to Y fall with (A2 * B1) | either | -23.68 ps (-46.7 %) at skew +0 ps, slew 5 ps | +0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -1.56 ps (-1.20 %) | -1.19 ps (-0.82 %) | 0.28 | pass |
| A2 fall B1 fall to Y rise with (A1 * B2) | both | +37.28 ps (+26.6 %) at skew -20 ps, slew 320 ps | -0.23 ps at -320 ps, slew 40 ps (0.06 of bound) | -1.86 ps (-1.12 %) | +0.47 ps (+0.25 %) | 0.29 | pass |
| A2 rise B1 rise to Y fall with (A1 * B2) | either | -23.03 ps (-45.9 %) at skew +0 ps, slew 5 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.23 ps (-0.93 %) | -1.69 ps (-1.14 %) | 0.28 | pass |
| A2 fall B2 fall to Y rise with (A1 * B1) | both | +37.65 ps (+27.4 %) at skew -20 ps, slew 320 ps | -0.23 ps at -320 ps, slew 40 ps (0.06 of bound) | -1.82 ps (-1.11 %) | +0.48 ps (+0.26 %) | 0.28 | pass |
| A2 rise B2 rise to Y fall with (A1 * B1) | either | -23.05 ps (-45.9 %) at skew +0 ps, slew 5 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.48 ps (-1.15 %) | -1.73 ps (-1.18 %) | 0.30 | pass |
| B1 fall B2 fall to Y rise with (A1 * !A2) | either | -36.85 ps (-23.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.59 ps (-1.41 %) | -3.03 ps (-1.62 %) | 0.32 | pass |
| B1 rise B2 rise to Y fall with (A1 * !A2) | both | +32.70 ps (+26.2 %) at skew -20 ps, slew 320 ps | -0.12 ps at -320 ps, slew 10 ps (0.05 of bound) | -1.43 ps (-0.97 %) | -1.30 ps (-0.91 %) | 0.26 | pass |
| B1 fall B2 fall to Y rise with (!A1 * A2) | either | -37.22 ps (-23.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -1.75 ps (-1.50 %) | -1.20 ps (-0.76 %) | 0.30 | pass |
| B1 rise B2 rise to Y fall with (!A1 * A2) | both | +32.82 ps (+26.2 %) at skew -20 ps, slew 320 ps | -0.12 ps at -320 ps, slew 20 ps (0.04 of bound) | -1.45 ps (-0.98 %) | -1.27 ps (-0.87 %) | 0.25 | pass |
| B1 fall B2 fall to Y rise with (!A1 * !A2) | either | -39.25 ps (-28.5 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.54 ps (-1.22 %) | -3.64 ps (-2.28 %) | 0.46 | pass |
| B1 rise B2 rise to Y fall with (!A1 * !A2) | both | +32.57 ps (+26.1 %) at skew -20 ps, slew 320 ps | -0.12 ps at -320 ps, slew 10 ps (0.05 of bound) | -1.41 ps (-0.96 %) | -1.33 ps (-0.93 %) | 0.26 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B1 fall with (A2 * !B2) at Y; A1 fall B1 rise with (A2 * !B2) at Y; A1 fall B1 fall with (!A2 * B2) at Y; A1 fall B1 rise with (!A2 * B2) at Y; A1 rise B1 fall with (A2 * !B2) at Y; A1 rise B1 rise with (A2 * !B2) at Y; A1 rise B1 fall with (!A2 * B2) at Y; A1 rise B1 rise with (!A2 * B2) at Y; A1 fall B2 fall with (A2 * !B1) at Y; A1 fall B2 rise with (A2 * !B1) at Y; A1 fall B2 fall with (!A2 * B1) at Y; A1 fall B2 rise with (!A2 * B1) at Y; A1 rise B2 fall with (A2 * !B1) at Y; A1 rise B2 rise with (A2 * !B1) at Y; A1 rise B2 fall with (!A2 * B1) at Y; A1 rise B2 rise with (!A2 * B1) at Y; A2 fall B1 fall with (A1 * !B2) at Y; A2 fall B1 rise with (A1 * !B2) at Y; A2 rise B1 fall with (A1 * !B2) at Y; A2 rise B1 rise with (A1 * !B2) at Y; A2 fall B1 fall with (!A1 * B2) at Y; A2 fall B1 rise with (!A1 * B2) at Y; A2 rise B1 fall with (!A1 * B2) at Y; A2 rise B1 rise with (!A1 * B2) at Y; A2 fall B2 fall with (A1 * !B1) at Y; A2 fall B2 rise with (A1 * !B1) at Y; A2 rise B2 fall with (A1 * !B1) at Y; A2 rise B2 rise with (A1 * !B1) at Y; A2 fall B2 fall with (!A1 * B1) at Y; A2 fall B2 rise with (!A1 * B1) at Y; A2 rise B2 fall with (!A1 * B1) at Y; A2 rise B2 rise with (!A1 * B1) at Y.

### AOI22xp33_ASAP7_75t_L at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with (B1 * !B2) | either | -43.96 ps (-44.1 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.75 ps (-0.80 %) | -1.33 ps (-0.86 %) | 0.28 | pass |
| A1 fall A2 fall to Y rise with (!B1 * B2) | either | -44.39 ps (-43.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.76 ps (-0.80 %) | -1.39 ps (-0.89 %) | 0.27 | pass |
| A1 fall A2 fall to Y rise with (!B1 * !B2) | either | -43.65 ps (-46.2 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -0.90 ps (-1.02 %) | -0.99 ps (-0.73 %) | 0.31 | pass |
| A1 rise A2 rise to Y fall with (B1 * !B2) | both | +39.46 ps (+47.7 %) at skew -10 ps, slew 320 ps | -0.03 ps at -320 ps, slew 20 ps (0.01 of bound) | -0.78 ps (-0.69 %) | -1.09 ps (-0.83 %) | 0.34 | pass |
| A1 rise A2 rise to Y fall with (!B1 * B2) | both | +39.59 ps (+47.4 %) at skew -10 ps, slew 320 ps | -0.03 ps at -320 ps, slew 10 ps (0.01 of bound) | -0.79 ps (-0.70 %) | -1.12 ps (-0.83 %) | 0.34 | pass |
| A1 rise A2 rise to Y fall with (!B1 * !B2) | both | +39.95 ps (+47.4 %) at skew -10 ps, slew 320 ps | -0.02 ps at -320 ps, slew 10 ps (0.01 of bound) | -0.78 ps (-0.68 %) | -1.17 ps (-0.89 %) | 0.33 | pass |
| A1 fall B1 fall to Y rise with (A2 * B2) | both | +39.66 ps (+38.1 %) at skew -20 ps, slew 320 ps | -0.03 ps at -320 ps, slew 20 ps (0.01 of bound) | -1.08 ps (-0.79 %) | -1.53 ps (-0.93 %) | 0.31 | pass |
| A1 rise B1 rise to Y fall with (A2 * B2) | either | -39.53 ps (-48.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.88 ps (-2.05 %) | -1.43 ps (-1.22 %) | 0.41 | pass |
| A1 fall B2 fall to Y rise with (A2 * B1) | both | +39.60 ps (+38.8 %) at skew -20 ps, slew 320 ps | -0.03 ps at -320 ps, slew 20 ps (0.01 of bound) | -1.05 ps (-0.78 %) | -1.60 ps (-0.98 %) | 0.30 | pass |
| A1 rise B2 rise to Y fall with (A2 * B1) | either | -47.71 ps (-47.8 %) at skew -10 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -1.12 ps (-1.22 %) | -2.75 ps (-2.32 %) | 0.46 | pass |
| A2 fall B1 fall to Y rise with (A1 * B2) | both | +39.88 ps (+39.2 %) at skew -20 ps, slew 320 ps | -0.03 ps at -320 ps, slew 20 ps (0.01 of bound) | -1.06 ps (-0.79 %) | -1.51 ps (-0.92 %) | 0.33 | pass |
| A2 rise B1 rise to Y fall with (A1 * B2) | either | -50.20 ps (-48.9 %) at skew +10 ps, slew 320 ps | -0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.05 ps (-1.11 %) | -1.13 ps (-0.98 %) | 0.39 | pass |
| A2 fall B2 fall to Y rise with (A1 * B1) | both | +39.83 ps (+39.9 %) at skew -20 ps, slew 320 ps | -0.03 ps at -320 ps, slew 20 ps (0.01 of bound) | -1.03 ps (-0.78 %) | -1.56 ps (-0.97 %) | 0.31 | pass |
| A2 rise B2 rise to Y fall with (A1 * B1) | either | -45.72 ps (-46.3 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -1.10 ps (-1.21 %) | -0.72 ps (-0.55 %) | 0.38 | pass |
| B1 fall B2 fall to Y rise with (A1 * !A2) | either | -36.60 ps (-31.0 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.03 ps (-1.30 %) | -4.60 ps (-2.79 %) | 0.56 | pass |
| B1 rise B2 rise to Y fall with (A1 * !A2) | both | +39.21 ps (+48.9 %) at skew -10 ps, slew 320 ps | -0.03 ps at -320 ps, slew 20 ps (0.01 of bound) | -0.82 ps (-0.74 %) | -1.16 ps (-0.90 %) | 0.30 | pass |
| B1 fall B2 fall to Y rise with (!A1 * A2) | either | -36.91 ps (-30.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.05 ps (-1.28 %) | -4.64 ps (-2.79 %) | 0.56 | pass |
| B1 rise B2 rise to Y fall with (!A1 * A2) | both | +39.36 ps (+48.5 %) at skew -10 ps, slew 320 ps | -0.02 ps at -320 ps, slew 10 ps (0.01 of bound) | -0.83 ps (-0.75 %) | -1.18 ps (-0.91 %) | 0.30 | pass |
| B1 fall B2 fall to Y rise with (!A1 * !A2) | either | -38.80 ps (-37.8 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.02 ps (-1.62 %) | -2.69 ps (-1.92 %) | 0.38 | pass |
| B1 rise B2 rise to Y fall with (!A1 * !A2) | both | +39.61 ps (+48.9 %) at skew -10 ps, slew 320 ps | -0.03 ps at -320 ps, slew 20 ps (0.01 of bound) | -0.77 ps (-0.69 %) | -1.18 ps (-0.93 %) | 0.31 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B1 fall with (A2 * !B2) at Y; A1 fall B1 rise with (A2 * !B2) at Y; A1 fall B1 fall with (!A2 * B2) at Y; A1 fall B1 rise with (!A2 * B2) at Y; A1 rise B1 fall with (A2 * !B2) at Y; A1 rise B1 rise with (A2 * !B2) at Y; A1 rise B1 fall with (!A2 * B2) at Y; A1 rise B1 rise with (!A2 * B2) at Y; A1 fall B2 fall with (A2 * !B1) at Y; A1 fall B2 rise with (A2 * !B1) at Y; A1 fall B2 fall with (!A2 * B1) at Y; A1 fall B2 rise with (!A2 * B1) at Y; A1 rise B2 fall with (A2 * !B1) at Y; A1 rise B2 rise with (A2 * !B1) at Y; A1 rise B2 fall with (!A2 * B1) at Y; A1 rise B2 rise with (!A2 * B1) at Y; A2 fall B1 fall with (A1 * !B2) at Y; A2 fall B1 rise with (A1 * !B2) at Y; A2 rise B1 fall with (A1 * !B2) at Y; A2 rise B1 rise with (A1 * !B2) at Y; A2 fall B1 fall with (!A1 * B2) at Y; A2 fall B1 rise with (!A1 * B2) at Y; A2 rise B1 fall with (!A1 * B2) at Y; A2 rise B1 rise with (!A1 * B2) at Y; A2 fall B2 fall with (A1 * !B1) at Y; A2 fall B2 rise with (A1 * !B1) at Y; A2 rise B2 fall with (A1 * !B1) at Y; A2 rise B2 rise with (A1 * !B1) at Y; A2 fall B2 fall with (!A1 * B1) at Y; A2 fall B2 rise with (!A1 * B1) at Y; A2 rise B2 fall with (!A1 * B1) at Y; A2 rise B2 rise with (!A1 * B1) at Y.

### AOI22xp33_ASAP7_75t_SL at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with (B1 * !B2) | either | -47.10 ps (-59.4 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.62 ps (-0.83 %) | +0.88 ps (+1.26 %) | 0.28 | pass |
| A1 fall A2 fall to Y rise with (!B1 * B2) | either | -47.42 ps (-58.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.62 ps (-0.82 %) | +0.90 ps (+1.26 %) | 0.28 | pass |
| A1 fall A2 fall to Y rise with (!B1 * !B2) | either | -46.82 ps (-63.8 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.94 ps (-2.07 %) | -0.38 ps (-0.29 %) | 0.41 | pass |
| A1 rise A2 rise to Y fall with (B1 * !B2) | both | +46.63 ps (+83.8 %) at skew -10 ps, slew 320 ps | +0.02 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.61 ps (+1.86 %) | -0.48 ps (-0.36 %) | 0.30 | pass |
| A1 rise A2 rise to Y fall with (!B1 * B2) | both | +46.71 ps (+82.5 %) at skew -10 ps, slew 320 ps | +0.03 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.61 ps (+1.83 %) | -0.50 ps (-0.37 %) | 0.30 | pass |
| A1 rise A2 rise to Y fall with (!B1 * !B2) | both | +47.54 ps (+81.4 %) at skew -10 ps, slew 320 ps | +0.02 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.59 ps (+1.78 %) | -0.72 ps (-0.56 %) | 0.30 | pass |
| A1 fall B1 fall to Y rise with (A2 * B2) | both | +49.68 ps (+57.8 %) at skew -10 ps, slew 320 ps | +0.01 ps at +320 ps, slew 320 ps (0.00 of bound) | +0.78 ps (+1.71 %) | -1.62 ps (-1.03 %) | 0.34 | pass |
| A1 rise B1 rise to Y fall with (A2 * B2) | either | -41.61 ps (-79.1 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -0.73 ps (-1.43 %) | -1.55 ps (-1.32 %) | 0.35 | pass |
| A1 fall B2 fall to Y rise with (A2 * B1) | both | +48.84 ps (+57.9 %) at skew -10 ps, slew 320 ps | +0.01 ps at -320 ps, slew 320 ps (0.00 of bound) | +0.72 ps (+1.60 %) | -1.55 ps (-1.01 %) | 0.32 | pass |
| A1 rise B2 rise to Y fall with (A2 * B1) | either | -39.38 ps (-70.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.93 ps (-1.36 %) | +0.57 ps (+1.78 %) | 0.37 | pass |
| A2 fall B1 fall to Y rise with (A1 * B2) | both | +52.08 ps (+64.4 %) at skew -10 ps, slew 320 ps | +0.01 ps at +320 ps, slew 320 ps (0.00 of bound) | +0.81 ps (+1.81 %) | -1.53 ps (-0.99 %) | 0.36 | pass |
| A2 rise B1 rise to Y fall with (A1 * B2) | either | -58.27 ps (-75.1 %) at skew +5 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.90 ps (-1.90 %) | -1.29 ps (-1.12 %) | 0.38 | pass |
| A2 fall B2 fall to Y rise with (A1 * B1) | both | +51.22 ps (+64.6 %) at skew -10 ps, slew 320 ps | +0.01 ps at +320 ps, slew 320 ps (0.00 of bound) | +0.75 ps (+1.69 %) | -1.44 ps (-0.95 %) | 0.34 | pass |
| A2 rise B2 rise to Y fall with (A1 * B1) | either | -48.60 ps (-67.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.92 ps (-1.35 %) | +0.51 ps (+1.59 %) | 0.41 | pass |
| B1 fall B2 fall to Y rise with (A1 * !A2) | either | -39.35 ps (-39.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.75 ps (-1.27 %) | -3.94 ps (-2.52 %) | 0.50 | pass |
| B1 rise B2 rise to Y fall with (A1 * !A2) | both | +44.41 ps (+86.0 %) at skew -10 ps, slew 320 ps | +0.06 ps at -320 ps, slew 320 ps (0.02 of bound) | -0.57 ps (-0.64 %) | -0.62 ps (-0.48 %) | 0.28 | pass |
| B1 fall B2 fall to Y rise with (!A1 * A2) | either | -39.58 ps (-39.4 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.77 ps (-1.26 %) | -3.99 ps (-2.53 %) | 0.51 | pass |
| B1 rise B2 rise to Y fall with (!A1 * A2) | both | +44.53 ps (+84.7 %) at skew -10 ps, slew 320 ps | +0.06 ps at -320 ps, slew 320 ps (0.02 of bound) | -0.58 ps (-0.65 %) | -0.63 ps (-0.49 %) | 0.28 | pass |
| B1 fall B2 fall to Y rise with (!A1 * !A2) | either | -41.76 ps (-50.4 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -0.79 ps (-1.03 %) | -1.79 ps (-1.34 %) | 0.34 | pass |
| B1 rise B2 rise to Y fall with (!A1 * !A2) | both | +46.13 ps (+84.9 %) at skew -10 ps, slew 320 ps | +0.03 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.57 ps (+1.73 %) | -0.60 ps (-0.48 %) | 0.29 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B1 fall with (A2 * !B2) at Y; A1 fall B1 rise with (A2 * !B2) at Y; A1 fall B1 fall with (!A2 * B2) at Y; A1 fall B1 rise with (!A2 * B2) at Y; A1 rise B1 fall with (A2 * !B2) at Y; A1 rise B1 rise with (A2 * !B2) at Y; A1 rise B1 fall with (!A2 * B2) at Y; A1 rise B1 rise with (!A2 * B2) at Y; A1 fall B2 fall with (A2 * !B1) at Y; A1 fall B2 rise with (A2 * !B1) at Y; A1 fall B2 fall with (!A2 * B1) at Y; A1 fall B2 rise with (!A2 * B1) at Y; A1 rise B2 fall with (A2 * !B1) at Y; A1 rise B2 rise with (A2 * !B1) at Y; A1 rise B2 fall with (!A2 * B1) at Y; A1 rise B2 rise with (!A2 * B1) at Y; A2 fall B1 fall with (A1 * !B2) at Y; A2 fall B1 rise with (A1 * !B2) at Y; A2 rise B1 fall with (A1 * !B2) at Y; A2 rise B1 rise with (A1 * !B2) at Y; A2 fall B1 fall with (!A1 * B2) at Y; A2 fall B1 rise with (!A1 * B2) at Y; A2 rise B1 fall with (!A1 * B2) at Y; A2 rise B1 rise with (!A1 * B2) at Y; A2 fall B2 fall with (A1 * !B1) at Y; A2 fall B2 rise with (A1 * !B1) at Y; A2 rise B2 fall with (A1 * !B1) at Y; A2 rise B2 rise with (A1 * !B1) at Y; A2 fall B2 fall with (!A1 * B1) at Y; A2 fall B2 rise with (!A1 * B1) at Y; A2 rise B2 fall with (!A1 * B1) at Y; A2 rise B2 rise with (!A1 * B1) at Y.

### OAI21xp5_ASAP7_75t_R at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with B | both | +35.68 ps (+33.1 %) at skew -20 ps, slew 320 ps | -0.09 ps at -320 ps, slew 20 ps (0.03 of bound) | -1.43 ps (-1.05 %) | -1.73 ps (-1.17 %) | 0.39 | pass |
| A1 rise A2 rise to Y fall with B | either | -28.26 ps (-24.2 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.23 ps (-1.48 %) | -2.79 ps (-2.33 %) | 0.47 | pass |
| A1 fall B fall to Y rise with !A2 | either | -23.60 ps (-48.5 %) at skew +10 ps, slew 5 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -1.20 ps (-1.32 %) | -2.16 ps (-1.90 %) | 0.38 | pass |
| A1 rise B rise to Y fall with !A2 | both | +33.76 ps (+32.2 %) at skew +10 ps, slew 320 ps | -0.21 ps at +320 ps, slew 20 ps (0.10 of bound) | -1.30 ps (-1.03 %) | -1.33 ps (-1.13 %) | 0.23 | pass |
| A2 fall B fall to Y rise with !A1 | either | -23.69 ps (-48.5 %) at skew +10 ps, slew 5 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.31 ps (-1.15 %) | -2.36 ps (-1.58 %) | 0.37 | pass |
| A2 rise B rise to Y fall with !A1 | both | +33.84 ps (+33.0 %) at skew +10 ps, slew 320 ps | -0.21 ps at +320 ps, slew 20 ps (0.10 of bound) | -1.26 ps (-1.01 %) | -1.35 ps (-1.16 %) | 0.23 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B fall with A2 at Y; A1 fall B rise with A2 at Y; A1 rise B fall with A2 at Y; A1 rise B rise with A2 at Y; A2 fall B fall with A1 at Y; A2 fall B rise with A1 at Y; A2 rise B fall with A1 at Y; A2 rise B rise with A1 at Y.

### OAI21xp5_ASAP7_75t_L at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with B | both | +41.44 ps (+53.5 %) at skew -10 ps, slew 320 ps | -0.01 ps at -320 ps, slew 20 ps (0.00 of bound) | +0.91 ps (+2.29 %) | -1.55 ps (-1.20 %) | 0.45 | pass |
| A1 rise A2 rise to Y fall with B | either | -29.51 ps (-37.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.84 ps (-1.75 %) | -1.00 ps (-0.93 %) | 0.35 | pass |
| A1 fall B fall to Y rise with !A2 | either | -39.45 ps (-54.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.87 ps (-2.23 %) | -1.53 ps (-1.51 %) | 0.44 | pass |
| A1 rise B rise to Y fall with !A2 | both | +37.07 ps (+55.6 %) at skew +10 ps, slew 320 ps | -0.05 ps at +320 ps, slew 20 ps (0.03 of bound) | -0.74 ps (-0.78 %) | -0.85 ps (-0.81 %) | 0.26 | pass |
| A2 fall B fall to Y rise with !A1 | either | -51.52 ps (-55.0 %) at skew +10 ps, slew 320 ps | +0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -0.89 ps (-2.27 %) | -1.32 ps (-1.33 %) | 0.44 | pass |
| A2 rise B rise to Y fall with !A1 | both | +36.69 ps (+56.6 %) at skew +10 ps, slew 320 ps | -0.05 ps at +320 ps, slew 20 ps (0.03 of bound) | -0.73 ps (-0.79 %) | -0.83 ps (-0.80 %) | 0.26 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B fall with A2 at Y; A1 fall B rise with A2 at Y; A1 rise B fall with A2 at Y; A1 rise B rise with A2 at Y; A2 fall B fall with A1 at Y; A2 fall B rise with A1 at Y; A2 rise B fall with A1 at Y; A2 rise B rise with A1 at Y.

### OAI21xp5_ASAP7_75t_SL at ss

Load 2.88 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A1 fall A2 fall to Y rise with B | both | +46.39 ps (+75.6 %) at skew -10 ps, slew 320 ps | +0.01 ps at -320 ps, slew 320 ps (0.00 of bound) | +0.83 ps (+2.59 %) | -0.77 ps (-0.62 %) | 0.42 | pass |
| A1 rise A2 rise to Y fall with B | either | -32.63 ps (-60.1 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.67 ps (-2.64 %) | -0.86 ps (-0.78 %) | 0.34 | pass |
| A1 fall B fall to Y rise with !A2 | either | -46.38 ps (-80.6 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.82 ps (-2.57 %) | -1.40 ps (-1.33 %) | 0.41 | pass |
| A1 rise B rise to Y fall with !A2 | both | +45.73 ps (+100.6 %) at skew +10 ps, slew 320 ps | +0.02 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.62 ps (+2.60 %) | -0.94 ps (-0.85 %) | 0.31 | pass |
| A2 fall B fall to Y rise with !A1 | either | -57.83 ps (-72.8 %) at skew +10 ps, slew 320 ps | -0.00 ps at -320 ps, slew 20 ps (0.00 of bound) | -0.78 ps (-2.48 %) | -1.20 ps (-1.17 %) | 0.39 | pass |
| A2 rise B rise to Y fall with !A1 | both | +44.27 ps (+100.9 %) at skew +10 ps, slew 320 ps | +0.02 ps at -320 ps, slew 320 ps (0.01 of bound) | +0.63 ps (+2.65 %) | -0.70 ps (-0.66 %) | 0.31 | pass |

Double switches where one input alone decides the output, with no table: A1 fall B fall with A2 at Y; A1 fall B rise with A2 at Y; A1 rise B fall with A2 at Y; A1 rise B rise with A2 at Y; A2 fall B fall with A1 at Y; A2 fall B rise with A1 at Y; A2 rise B fall with A1 at Y; A2 rise B rise with A1 at Y.

### MAJx2_ASAP7_75t_R at ss

Load 11.52 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y fall with C | both | +28.00 ps (+20.7 %) at skew +0 ps, slew 320 ps | -1.15 ps at +320 ps, slew 160 ps (0.21 of bound) | +1.28 ps (+1.70 %) | -0.34 ps (-0.42 %) | 0.34 | pass |
| A fall B fall to Y fall with !C | either | -46.61 ps (-34.6 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -1.25 ps (-0.94 %) | -1.37 ps (-1.79 %) | 0.36 | pass |
| A rise B rise to Y rise with C | either | -38.83 ps (-28.3 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 40 ps (0.00 of bound) | -1.60 ps (-1.75 %) | -0.78 ps (-0.81 %) | 0.35 | pass |
| A rise B rise to Y rise with !C | both | +23.60 ps (+17.3 %) at skew +0 ps, slew 320 ps | -1.65 ps at +320 ps, slew 320 ps (0.26 of bound) | +0.81 ps (+1.10 %) | -0.20 ps (-0.20 %) | 0.22 | pass |
| A fall C fall to Y fall with B | both | +30.46 ps (+22.6 %) at skew +0 ps, slew 320 ps | -1.14 ps at +320 ps, slew 160 ps (0.21 of bound) | +1.51 ps (+2.01 %) | -0.21 ps (-0.28 %) | 0.40 | pass |
| A fall C fall to Y fall with !B | either | -43.63 ps (-34.0 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -1.89 ps (-2.11 %) | -1.05 ps (-1.36 %) | 0.42 | pass |
| A rise C rise to Y rise with B | either | -36.22 ps (-27.5 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -1.52 ps (-1.69 %) | -0.46 ps (-0.48 %) | 0.34 | pass |
| A rise C rise to Y rise with !B | both | +25.64 ps (+18.7 %) at skew +0 ps, slew 320 ps | -1.63 ps at +320 ps, slew 320 ps (0.25 of bound) | +1.02 ps (+1.41 %) | -0.13 ps (-0.13 %) | 0.28 | pass |
| B fall C fall to Y fall with A | both | +33.38 ps (+26.0 %) at skew +20 ps, slew 320 ps | -0.21 ps at +320 ps, slew 80 ps (0.04 of bound) | +1.59 ps (+2.02 %) | -0.28 ps (-0.36 %) | 0.40 | pass |
| B rise C rise to Y rise with A | either | -38.86 ps (-30.1 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 160 ps (0.00 of bound) | -1.32 ps (-1.47 %) | -0.35 ps (-0.36 %) | 0.29 | pass |
| B fall C fall to Y fall with !A | either | -47.74 ps (-37.5 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 160 ps (0.00 of bound) | -0.84 ps (-1.02 %) | -0.90 ps (-1.15 %) | 0.23 | pass |
| B rise C rise to Y rise with !A | both | +27.76 ps (+21.1 %) at skew +20 ps, slew 320 ps | -0.21 ps at +320 ps, slew 20 ps (0.06 of bound) | +1.14 ps (+1.51 %) | -0.14 ps (-0.15 %) | 0.30 | pass |

### MAJx2_ASAP7_75t_L at ss

Load 11.52 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y fall with C | both | +30.68 ps (+33.3 %) at skew +20 ps, slew 320 ps | -0.18 ps at +320 ps, slew 40 ps (0.05 of bound) | +1.05 ps (+1.79 %) | +0.10 ps (+0.16 %) | 0.36 | pass |
| A fall B fall to Y fall with !C | either | -47.27 ps (-45.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.73 ps (-2.33 %) | -0.68 ps (-1.08 %) | 0.47 | pass |
| A rise B rise to Y rise with C | either | -40.49 ps (-42.4 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.14 ps (-1.57 %) | -0.33 ps (-0.44 %) | 0.31 | pass |
| A rise B rise to Y rise with !C | both | +28.11 ps (+33.5 %) at skew +20 ps, slew 320 ps | -0.30 ps at +320 ps, slew 80 ps (0.09 of bound) | +0.89 ps (+1.58 %) | +0.12 ps (+0.15 %) | 0.32 | pass |
| A fall C fall to Y fall with B | both | +34.71 ps (+36.2 %) at skew +10 ps, slew 320 ps | -0.19 ps at +320 ps, slew 40 ps (0.06 of bound) | +0.75 ps (+1.31 %) | +0.07 ps (+0.11 %) | 0.26 | pass |
| A fall C fall to Y fall with !B | either | -44.60 ps (-46.2 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -1.36 ps (-1.96 %) | -0.55 ps (-0.86 %) | 0.39 | pass |
| A rise C rise to Y rise with B | either | -37.20 ps (-42.2 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.83 ps (-1.59 %) | -0.39 ps (-0.52 %) | 0.32 | pass |
| A rise C rise to Y rise with !B | both | +32.87 ps (+37.6 %) at skew +10 ps, slew 320 ps | -0.27 ps at +320 ps, slew 40 ps (0.09 of bound) | +0.70 ps (+1.24 %) | +0.11 ps (+0.14 %) | 0.25 | pass |
| B fall C fall to Y fall with A | both | +36.38 ps (+37.6 %) at skew +20 ps, slew 320 ps | -0.03 ps at +320 ps, slew 20 ps (0.01 of bound) | +1.49 ps (+2.51 %) | -0.09 ps (-0.14 %) | 0.50 | pass |
| B rise C rise to Y rise with A | either | -39.79 ps (-47.4 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.94 ps (-1.79 %) | -0.51 ps (-0.67 %) | 0.36 | pass |
| B fall C fall to Y fall with !A | either | -47.56 ps (-51.7 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.47 ps (-2.10 %) | -0.74 ps (-1.26 %) | 0.42 | pass |
| B rise C rise to Y rise with !A | both | +34.42 ps (+39.0 %) at skew +20 ps, slew 320 ps | -0.05 ps at +320 ps, slew 20 ps (0.02 of bound) | +1.18 ps (+2.05 %) | +0.14 ps (+0.18 %) | 0.41 | pass |

### MAJx2_ASAP7_75t_SL at ss

Load 11.52 fF.

| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |
|---|---|---|---|---|---|---|---|
| A fall B fall to Y fall with C | both | +45.71 ps (+60.0 %) at skew +10 ps, slew 320 ps | -0.00 ps at +320 ps, slew 20 ps (0.00 of bound) | +1.20 ps (+1.66 %) | -0.14 ps (-0.27 %) | 0.33 | pass |
| A fall B fall to Y fall with !C | either | -53.20 ps (-58.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 320 ps (0.00 of bound) | -0.66 ps (-0.79 %) | -1.09 ps (-1.85 %) | 0.37 | pass |
| A rise B rise to Y rise with C | either | -45.58 ps (-63.8 %) at skew +0 ps, slew 320 ps | -0.00 ps at +320 ps, slew 80 ps (0.00 of bound) | -0.97 ps (-2.16 %) | -0.44 ps (-0.67 %) | 0.43 | pass |
| A rise B rise to Y rise with !C | both | +45.46 ps (+80.1 %) at skew +10 ps, slew 320 ps | -0.06 ps at -320 ps, slew 320 ps (0.02 of bound) | +0.77 ps (+1.36 %) | -0.03 ps (-0.04 %) | 0.30 | pass |
| A fall C fall to Y fall with B | both | +41.40 ps (+49.2 %) at skew +10 ps, slew 320 ps | -0.01 ps at +320 ps, slew 20 ps (0.00 of bound) | +1.13 ps (+1.45 %) | -0.17 ps (-0.29 %) | 0.35 | pass |
| A fall C fall to Y fall with !B | either | -53.39 ps (-63.0 %) at skew +0 ps, slew 320 ps | +0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -1.06 ps (-1.27 %) | -0.96 ps (-1.62 %) | 0.37 | pass |
| A rise C rise to Y rise with B | either | -42.73 ps (-67.4 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.61 ps (-1.52 %) | -0.28 ps (-0.40 %) | 0.30 | pass |
| A rise C rise to Y rise with !B | both | +43.45 ps (+68.8 %) at skew +10 ps, slew 320 ps | -0.03 ps at +320 ps, slew 20 ps (0.01 of bound) | +0.79 ps (+1.72 %) | -0.12 ps (-0.16 %) | 0.34 | pass |
| B fall C fall to Y fall with A | both | +49.94 ps (+58.9 %) at skew +10 ps, slew 320 ps | -0.00 ps at +320 ps, slew 10 ps (0.00 of bound) | +0.81 ps (+1.65 %) | -0.12 ps (-0.20 %) | 0.33 | pass |
| B rise C rise to Y rise with A | either | -44.53 ps (-78.5 %) at skew +0 ps, slew 320 ps | -0.00 ps at -320 ps, slew 80 ps (0.00 of bound) | -0.66 ps (-1.60 %) | -0.24 ps (-0.36 %) | 0.32 | pass |
| B fall C fall to Y fall with !A | either | -54.07 ps (-70.9 %) at skew +0 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | -0.84 ps (-1.95 %) | -0.71 ps (-1.17 %) | 0.39 | pass |
| B rise C rise to Y rise with !A | both | +53.21 ps (+83.9 %) at skew +10 ps, slew 320 ps | +0.00 ps at +320 ps, slew 320 ps (0.00 of bound) | +0.78 ps (+1.62 %) | -0.19 ps (-0.26 %) | 0.32 | pass |

## Intervals that refinement left

Refinement ran the midpoint of every interval and left 98 intervals of these axes whose midpoint missed linear interpolation between its ends by more than half the bound; 28 of them by more than the whole bound. Playback does not run there, so the tables are not proved inside these intervals. The comments of `grids/mis.toml` list them too.

- NAND2xp33_ASAP7_75t_R A fall B fall to Y rise at tt: the interval 96.25 to 97.5 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.68 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- NAND2xp33_ASAP7_75t_L A fall B fall to Y rise at tt: the interval 81.25 to 82.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.62 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- NAND2xp33_ASAP7_75t_SL A fall B fall to Y rise at tt: the interval 72.5 to 73.75 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.57 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_R A fall B fall to Y rise with C at tt: the interval -55 to -53.75 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.83 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_R A fall C fall to Y rise with B at tt: the interval -56.25 to -55 ps still misses (midpoint delay 0.00 of the bound at slew 40 ps, transition 0.79 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_L A fall B fall to Y rise with C at tt: the interval -47.5 to -46.25 ps still misses (midpoint delay 0.00 of the bound at slew 40 ps, transition 0.72 at slew 5 ps), with 25 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_L A fall C fall to Y rise with B at tt: the interval -48.75 to -47.5 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.72 at slew 5 ps), with 25 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_SL A fall B fall to Y rise with C at tt: the interval -42.5 to -41.25 ps still misses (midpoint delay 0.00 of the bound at slew 40 ps, transition 0.59 at slew 5 ps), with 25 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_SL A fall C fall to Y rise with B at tt: the interval -43.75 to -42.5 ps still misses (midpoint delay 0.00 of the bound at slew 40 ps, transition 0.55 at slew 5 ps), with 23 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R A1 rise B2 rise to Y fall with (A2 * B1) at tt: the interval 71.25 to 72.5 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.65 at slew 5 ps), with 25 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R A2 rise B2 rise to Y fall with (A1 * B1) at tt: the interval 72.5 to 73.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.69 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * !A2) at tt: the interval 72.5 to 73.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.03 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (A1 * !A2) at tt: the interval -96.25 to -95 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.81 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (A1 * !A2) at tt: the interval 96.25 to 97.5 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.11 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (A1 * !A2) at tt: the interval 100 to 101.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.83 at slew 10 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * A2) at tt: the interval -97.5 to -96.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.79 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * A2) at tt: the interval 97.5 to 98.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.02 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * A2) at tt: the interval 101.25 to 102.5 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.69 at slew 10 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L A1 rise B2 rise to Y fall with (A2 * B1) at tt: the interval 60 to 61.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.60 at slew 5 ps), with 25 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L A2 rise B2 rise to Y fall with (A1 * B1) at tt: the interval 61.25 to 62.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.62 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (A1 * !A2) at tt: the interval -80 to -78.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.91 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * !A2) at tt: the interval 61.25 to 62.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.12 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (A1 * !A2) at tt: the interval 80 to 81.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.17 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * A2) at tt: the interval -81.25 to -80 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.85 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * A2) at tt: the interval 81.25 to 82.5 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.10 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL A1 rise B2 rise to Y fall with (A2 * B1) at tt: the interval 53.75 to 55 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.55 at slew 5 ps), with 25 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL A2 rise B2 rise to Y fall with (A1 * B1) at tt: the interval 55 to 56.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.58 at slew 5 ps), with 26 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (A1 * !A2) at tt: the interval -70 to -68.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.90 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (A1 * !A2) at tt: the interval 70 to 71.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.22 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * A2) at tt: the interval -72.5 to -71.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.96 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * A2) at tt: the interval 71.25 to 72.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.15 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * !A2) at tt: the interval 53.75 to 55 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 1.08 at slew 5 ps), with 24 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_R A1 rise A2 rise to Y fall with B at tt: the interval 51.25 to 52.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.55 at slew 5 ps), with 26 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_L A1 rise A2 rise to Y fall with B at tt: the interval 43.75 to 45 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.50 at slew 5 ps), with 24 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_SL A1 rise A2 rise to Y fall with B at tt: the interval 38.75 to 40 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.29 at slew 5 ps), with 26 of at most 33 skews and intervals split down to 2.5 ps
- NAND2xp33_ASAP7_75t_R A fall B fall to Y rise at ss: the interval 155 to 156.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.60 at slew 5 ps), with 32 of at most 33 skews and intervals split down to 2.5 ps
- NAND2xp33_ASAP7_75t_R A fall B fall to Y rise at ss: the interval 158.75 to 160 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.57 at slew 10 ps), with 32 of at most 33 skews and intervals split down to 2.5 ps
- NAND2xp33_ASAP7_75t_L A fall B fall to Y rise at ss: the interval 126.25 to 127.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.65 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- NAND2xp33_ASAP7_75t_L A fall B fall to Y rise at ss: the interval 130 to 131.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.53 at slew 10 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- NAND2xp33_ASAP7_75t_SL A fall B fall to Y rise at ss: the interval 108.75 to 110 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.68 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_R A fall B fall to Y rise with C at ss: the interval -90 to -88.75 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.60 at slew 10 ps), with 30 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_R A fall B fall to Y rise with C at ss: the interval -86.25 to -85 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.89 at slew 5 ps), with 30 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_R A fall C fall to Y rise with B at ss: the interval -92.5 to -91.25 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.62 at slew 10 ps), with 30 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_R A fall C fall to Y rise with B at ss: the interval -88.75 to -87.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.89 at slew 5 ps), with 30 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_L A fall B fall to Y rise with C at ss: the interval -71.25 to -70 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.91 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_L A fall C fall to Y rise with B at ss: the interval -72.5 to -71.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.84 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_SL A fall B fall to Y rise with C at ss: the interval -61.25 to -60 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.78 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- NAND3xp33_ASAP7_75t_SL A fall C fall to Y rise with B at ss: the interval -62.5 to -61.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.76 at slew 5 ps), with 30 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval 160 to 170 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.09 at slew 10 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval -160 to -155 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.74 at slew 5 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval 155 to 160 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.92 at slew 5 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval 160 to 170 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.99 at slew 10 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval 170 to 180 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.51 at slew 20 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval -160 to -157.5 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.53 at slew 10 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval -157.5 to -155 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.74 at slew 5 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval 155 to 157.5 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.93 at slew 5 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval -165 to -160 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.75 at slew 10 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval 117.5 to 120 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.89 at slew 5 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval 120 to 122.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.80 at slew 10 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R A1 fall A2 fall to Y rise with (!B1 * !B2) at ss: the interval 121.25 to 122.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.56 at slew 5 ps), with 25 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R A1 rise B2 rise to Y fall with (A2 * B1) at ss: the interval 108.75 to 110 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.69 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R A2 rise B2 rise to Y fall with (A1 * B1) at ss: the interval 110 to 111.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.73 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_R B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval -117.5 to -116.25 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.66 at slew 5 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L A1 fall A2 fall to Y rise with (!B1 * !B2) at ss: the interval 97.5 to 98.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.52 at slew 5 ps), with 23 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L A1 rise B2 rise to Y fall with (A2 * B1) at ss: the interval 86.25 to 87.5 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.71 at slew 5 ps), with 26 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L A2 rise B2 rise to Y fall with (A1 * B1) at ss: the interval 86.25 to 87.5 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.72 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval -125 to -123.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.84 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval 125 to 126.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.08 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval 128.75 to 130 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.23 at slew 10 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval -127.5 to -126.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.83 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval 127.5 to 128.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.07 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval 130 to 131.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.06 at slew 10 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval -95 to -93.75 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.77 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval 95 to 96.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.03 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_L B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval 97.5 to 98.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.66 at slew 10 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL A1 rise B2 rise to Y fall with (A2 * B1) at ss: the interval 75 to 76.25 ps still misses (midpoint delay 0.01 of the bound at slew 80 ps, transition 0.71 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL A2 rise B2 rise to Y fall with (A1 * B1) at ss: the interval 75 to 76.25 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.67 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval -80 to -78.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.66 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval -105 to -103.75 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.86 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval 105 to 106.25 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.06 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (A1 * !A2) at ss: the interval 108.75 to 110 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.06 at slew 10 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval -107.5 to -106.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.85 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval 107.5 to 108.75 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 1.05 at slew 5 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * A2) at ss: the interval 111.25 to 112.5 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.19 at slew 10 ps), with 27 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval 80 to 81.25 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 1.02 at slew 5 ps), with 30 of at most 33 skews and intervals split down to 2.5 ps
- AOI22xp33_ASAP7_75t_SL B1 fall B2 fall to Y rise with (!A1 * !A2) at ss: the interval 83.75 to 85 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.64 at slew 10 ps), with 30 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_R A1 rise A2 rise to Y fall with B at ss: the interval -77.5 to -76.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.82 at slew 5 ps), with 32 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_R A1 rise A2 rise to Y fall with B at ss: the interval 77.5 to 78.75 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.34 at slew 5 ps), with 32 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_R A1 fall B fall to Y rise with !A2 at ss: the interval -61.25 to -60 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.58 at slew 5 ps), with 31 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_R A2 fall B fall to Y rise with !A1 at ss: the interval -58.75 to -57.5 ps still misses (midpoint delay 0.00 of the bound at slew 40 ps, transition 1.20 at slew 5 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_R A2 fall B fall to Y rise with !A1 at ss: the interval 107.5 to 110 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.51 at slew 5 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_R A1 rise A2 rise to Y fall with B at ss: the interval 81.25 to 82.5 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 0.93 at slew 10 ps), with 33 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_L A1 rise A2 rise to Y fall with B at ss: the interval 61.25 to 62.5 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 1.42 at slew 5 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_L A1 rise A2 rise to Y fall with B at ss: the interval 65 to 66.25 ps still misses (midpoint delay 0.00 of the bound at slew 160 ps, transition 0.71 at slew 10 ps), with 28 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_L A2 fall B fall to Y rise with !A1 at ss: the interval -48.75 to -47.5 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 1.16 at slew 5 ps), with 30 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_SL A1 rise A2 rise to Y fall with B at ss: the interval -52.5 to -51.25 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.60 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_SL A1 rise A2 rise to Y fall with B at ss: the interval 52.5 to 53.75 ps still misses (midpoint delay 0.00 of the bound at slew 320 ps, transition 1.42 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps
- OAI21xp5_ASAP7_75t_SL A2 fall B fall to Y rise with !A1 at ss: the interval -42.5 to -41.25 ps still misses (midpoint delay 0.00 of the bound at slew 80 ps, transition 0.90 at slew 5 ps), with 29 of at most 33 skews and intervals split down to 2.5 ps

## Misses

None: every table's playback and far ends lie within the bound.
