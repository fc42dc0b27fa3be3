# Coupled-path study `states`

Written by `./target/release/prong noise --study studies/states.toml --states --report reports/noise --report-only` (PRONG 0.1.0, commit b9312b0fd192 with uncommitted changes). Do not edit; run the command again.

## Design

Each victim arc drives a 20 um M2 wire of three pi segments into a BUFx4 receiver loaded with 10 fF. An aggressor path of the same form, driven by BUFx4, runs beside it with a 0.5 fF capacitor at each of the four wire nodes. Every gate has its own VDD and ground source, and the rails are listed for stages 1 to 4: victim driver, victim receiver, aggressor driver and aggressor receiver. Each stage's VDD is 0.9, 1 or 1.1 times nominal, and its ground is 0, 0.05 or 0.1 times nominal VDD. Inputs are the driver waveform at 20 ps, and every transient runs with `.option noopiter klu abstol=1e-9`. A victim pin with side inputs is studied in the side state that its label names (`CELL:PIN:WHEN`), or else in the state with the slowest nominal path. `prong noise --states` gives every sensitising state of a pin a label of its own.

The delay runs from the victim input's 50 % crossing to the last crossing of the receiver output, in its final direction, at the middle of the receiver's own rails. A change is that delay less the nominal delay of the same edge (quiet-low aggressor, nominal rails), so a slowdown is positive. The reference writes a slowdown as a negative variation, so compare magnitudes.

Edges and patterns are those of the wires, and an input pattern is written as the reference writes it, {victim aggressor} with 01 rising. The span holds 9 skews from minus to plus the victim wire's 10 % to 90 % transition at nominal rails. The aggressor is placed so that both wires cross together at the middle skew (0 ps).

For each arc and temperature, every pattern and skew of the span is run at nominal rails, followed by a sample of 200 points drawn with seed 20261220. Both stay inside the span. Then, for each objective (the worst slowdown and the worst speedup) and each victim edge, a search starts from the sample's worst point of that edge. A search never moves to the other edge. Each pass measures the neighbours of the current point, which differ from it in one factor (another pattern, another skew of the span, or one rail at another level), and moves to the worst of them. A point inside the span has 27 neighbours. Passes repeat until no neighbour is worse, at most 10 from each start.

From an end of the span the skew may also step past it, one step at a time, up to twice the span. A worst past the span is marked as such. A worst still at twice the span is marked as at the search's limit, because a worse point may lie beyond it.

Each point runs in its own window. The earlier of its two input edges starts at the settle time (50 ps) and the other follows at the point's skew. The transient stops after the later edge by the slower nominal path delay, the largest slowdown measured in the stages before the point's own (none for the nominal runs, the nominal runs for the sample, and every stage so far for each search pass), and a margin of the whole input edge and twice the slower tail of the receiver output from its middle crossing to within 2 % of its rail. A glitch point stops after its aggressor edge by the slower nominal path delay and the margin. A delay point whose receiver output, or a glitch point whose victim wire, lies more than 2 % of its swing from its final level at the stop time runs again with its window doubled, and then four times as long, and one still unsettled then has no value.

Glitch runs hold the victim input low or high while the aggressor wire rises or falls. The four cases at nominal rails run first, then a glitch sample of 40 points over both levels, both aggressor edges and the rails, drawn with the same seed. For each quiet level, one search looks for the largest peak at the receiver input and another for the largest peak at the receiver output, each from the glitch sample's largest of that level. They make the same moves less the level (the aggressor edge, or one rail at another level) and have the same pass limit. A peak is measured from the node's level when the aggressor edge starts, towards the other rail. It is given in mV and as a share of the receiver's own VDD, which is the VDD of stage 2 at that point.

A point whose transient fails is run again with rung 1 `.option noopiter abstol=1e-9`, then rung 2 `.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5`, then rung 3 `.option klu abstol=1e-9 rshunt=1e11`, in that order. Every rung refuses a start that ngspice reaches only through its transient operating point, and the points file names the rung that served (rung 0 is the study's own options). A point that fails every rung has no value.

A search that reaches its pass limit or meets a neighbour without a value is unfinished. Its best point so far is still reported, marked UNFINISHED, and `prong noise` then exits with a failure.

## Run

This report was rebuilt from the points files by `./target/release/prong noise --study studies/states.toml --states --report reports/noise --report-only` (PRONG 0.1.0, commit b9312b0fd192 with uncommitted changes), so it has no wall time of its own.
The arcs were run by these commands:

- `.../prong noise --study studies/states.toml --states --victims AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims MAJx2_ASAP7_75t_R:B:(A * !C) --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims MAJx2_ASAP7_75t_R:B:(A * !C) --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims MAJx2_ASAP7_75t_R:B:(!A * C) --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)
- `.../prong noise --study studies/states.toml --states --victims MAJx2_ASAP7_75t_R:B:(!A * C) --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit e320295a2e24), 1 arc(s)

The arcs' own times add up to 5607 s.

They ran 10808 transients, retries and longer windows included. 2 point(s) have no value, 447 were measured on a retry, and 187 ran again with a longer window.

## Results

Rise and fall are the victim wire's edges, and each worst is the end of its search. Each glitch peak is the largest that its search found, with the victim input held low or high, in mV and in % of the receiver's own VDD. A figure holds the histograms of the sample's delay change and of the glitch sample's peak at the receiver input.

| Victim | Temperature | Side inputs | Nominal delay rise / fall (ps) | Slowdown, rise | Slowdown, fall | Speedup, rise | Speedup, fall | Receiver input, input low | Receiver input, input high | Receiver output, input low | Receiver output, input high | Searches | Transients | No value | Retried | Longer window | Time (s) | Figure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) | -40 C | (A2 * B1 * !B2) | 149.77 / 130.53 | +200.91 ps (+134.1 %) | +144.14 ps (+110.4 %) | -68.65 ps (-45.8 %) | -55.75 ps (-42.7 %) | 196.7 mV (31.23 %) | 178.0 mV (28.26 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 994 | 0 | 33 | 32 | 464 | [figure](states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) | 125 C | (A2 * B1 * !B2) | 167.37 / 140.94 | +198.70 ps (+118.7 %) | +134.39 ps (+95.4 %) | -78.16 ps (-46.7 %) | -62.60 ps (-44.4 %) | 195.7 mV (31.06 %) | 175.0 mV (27.78 %) | 0.4 mV (0.06 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 974 | 0 | 1 | 59 | 400 | [figure](states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) | -40 C | (A2 * !B1 * B2) | 151.21 / 131.32 | +201.36 ps (+133.2 %) | +144.46 ps (+110.0 %) | -68.95 ps (-45.6 %) | -56.12 ps (-42.7 %) | 196.7 mV (31.23 %) | 175.6 mV (27.87 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 983 | 0 | 23 | 31 | 406 | [figure](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) | 125 C | (A2 * !B1 * B2) | 169.10 / 141.79 | +198.32 ps (+117.3 %) | +134.76 ps (+95.0 %) | -78.82 ps (-46.6 %) | -63.00 ps (-44.4 %) | 195.5 mV (31.03 %) | 172.7 mV (27.42 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 974 | 0 | 5 | 55 | 398 | [figure](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) | -40 C | (A2 * !B1 * !B2) | 128.20 / 131.29 | +142.36 ps (+111.1 %) | +144.11 ps (+109.8 %) | -55.89 ps (-43.6 %) | -57.37 ps (-43.7 %) | 184.0 mV (29.21 %) | 178.0 mV (28.26 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 1207 | 2 | 183 | 10 | 803 | [figure](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) | 125 C | (A2 * !B1 * !B2) | 142.19 / 141.89 | +144.23 ps (+101.4 %) | +135.43 ps (+95.5 %) | -62.69 ps (-44.1 %) | -63.35 ps (-44.6 %) | 183.5 mV (29.13 %) | 174.8 mV (27.74 %) | 0.4 mV (0.05 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 895 | 0 | 5 | 0 | 337 | [figure](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_hot.svg) |
| MAJx2_ASAP7_75t_R:B:(A * !C) | -40 C | (A * !C) | 81.57 / 86.23 | +66.29 ps (+81.3 %) | +59.19 ps (+68.6 %) | -15.86 ps (-19.4 %) | -18.47 ps (-21.4 %) | 98.8 mV (15.68 %) | 122.8 mV (17.54 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1140 | 0 | 21 | 0 | 591 | [figure](states_MAJx2_ASAP7_75t_R_B_A_notC_tt_cold.svg) |
| MAJx2_ASAP7_75t_R:B:(A * !C) | 125 C | (A * !C) | 90.50 / 96.83 | +59.25 ps (+65.5 %) | +51.93 ps (+53.6 %) | -16.74 ps (-18.5 %) | -19.21 ps (-19.8 %) | 94.0 mV (14.92 %) | 121.5 mV (19.29 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1071 | 0 | 10 | 0 | 553 | [figure](states_MAJx2_ASAP7_75t_R_B_A_notC_tt_hot.svg) |
| MAJx2_ASAP7_75t_R:B:(!A * C) | -40 C | (!A * C) | 82.90 / 85.82 | +62.75 ps (+75.7 %) | +65.44 ps (+76.3 %) | -14.42 ps (-17.4 %) | -19.32 ps (-22.5 %) | 98.9 mV (15.69 %) | 122.7 mV (19.48 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1457 | 0 | 160 | 0 | 1062 | [figure](states_MAJx2_ASAP7_75t_R_B_notA_C_tt_cold.svg) |
| MAJx2_ASAP7_75t_R:B:(!A * C) | 125 C | (!A * C) | 92.68 / 95.74 | +55.59 ps (+60.0 %) | +55.01 ps (+57.5 %) | -15.47 ps (-16.7 %) | -19.85 ps (-20.7 %) | 94.1 mV (14.93 %) | 121.5 mV (19.28 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1113 | 0 | 6 | 0 | 593 | [figure](states_MAJx2_ASAP7_75t_R_B_notA_C_tt_hot.svg) |

## Side states

Each pin below was studied in two or more of its sensitising states, each as an arc of its own. The group without `when` of PRONG's own library holds the slowest state at every table point. For each temperature and victim edge, the state that it carries at the table point nearest the study's load and input slew is set against the states with the worst slowdown and the worst speedup. The victim wire's edge is the output edge of the victim driver, so a rising victim is judged on `cell_rise` and a falling one on `cell_fall`. The slowest state can differ between the edges, so each edge is judged on its own.

The load on the victim driver is the wire (20 um of M2), the 4 coupling capacitors of 0.5 fF counted to ground, and the input pin of the receiver, the larger of its rise and fall capacitance. The table point is the nearest index on each axis of the pin's own grid, for the study's input slew of 20 ps. A worst is the end of its search, and no verdict is given where a state was not studied or its search is unfinished.

### AOI22xp33_ASAP7_75t_R pin A1 at -40 C

The victim driver sees 6.226 fF at `tt_cold`: 3.691 fF of wire, 2.000 fF of coupling and 0.535 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 4). The tables are read from `build/runs/tt_cold/AOI22xp33_ASAP7_75t_R/model.json`, made by `./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit e320295a2e24), and the receiver's capacitance from `build/runs/tt_cold/BUFx4_ASAP7_75t_R/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| (A2 * B1 * !B2) | AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) | +200.91 ps | -68.65 ps | +144.14 ps | -55.75 ps | 75.91 | 59.56 |
| (A2 * !B1 * B2) | AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) | +201.36 ps | -68.95 ps | +144.46 ps | -56.12 ps | 77.20 | 59.82 |
| (A2 * !B1 * !B2) | AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) | +142.36 ps | -55.89 ps | +144.11 ps | -57.37 ps | 61.86 | 60.27 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | (A2 * !B1 * B2) (77.20 ps) | (A2 * !B1 * B2) | yes | (A2 * !B1 * B2) | yes |
| fall | (A2 * !B1 * !B2) (60.27 ps) | (A2 * !B1 * B2) | no | (A2 * !B1 * !B2) | yes |

### AOI22xp33_ASAP7_75t_R pin A1 at 125 C

The victim driver sees 6.233 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.542 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 4). The tables are read from `build/runs/tt_hot/AOI22xp33_ASAP7_75t_R/model.json`, made by `./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit e320295a2e24), and the receiver's capacitance from `build/runs/tt_hot/BUFx4_ASAP7_75t_R/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| (A2 * B1 * !B2) | AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) | +198.70 ps | -78.16 ps | +134.39 ps | -62.60 ps | 87.89 | 66.53 |
| (A2 * !B1 * B2) | AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) | +198.32 ps | -78.82 ps | +134.76 ps | -63.00 ps | 89.36 | 67.03 |
| (A2 * !B1 * !B2) | AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) | +144.23 ps | -62.69 ps | +135.43 ps | -63.35 ps | 70.07 | 67.34 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | (A2 * !B1 * B2) (89.36 ps) | (A2 * B1 * !B2) | no | (A2 * !B1 * B2) | yes |
| fall | (A2 * !B1 * !B2) (67.34 ps) | (A2 * !B1 * !B2) | yes | (A2 * !B1 * !B2) | yes |

### MAJx2_ASAP7_75t_R pin B at -40 C

The victim driver sees 6.226 fF at `tt_cold`: 3.691 fF of wire, 2.000 fF of coupling and 0.535 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 2). The tables are read from `build/runs/tt_cold/MAJx2_ASAP7_75t_R/model.json`, made by `./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit e320295a2e24), and the receiver's capacitance from `build/runs/tt_cold/BUFx4_ASAP7_75t_R/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| (A * !C) | MAJx2_ASAP7_75t_R:B:(A * !C) | +66.29 ps | -15.86 ps | +59.19 ps | -18.47 ps | 37.46 | 41.89 |
| (!A * C) | MAJx2_ASAP7_75t_R:B:(!A * C) | +62.75 ps | -14.42 ps | +65.44 ps | -19.32 ps | 38.82 | 41.43 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | (!A * C) (38.82 ps) | (A * !C) | no | (A * !C) | no |
| fall | (A * !C) (41.89 ps) | (!A * C) | no | (!A * C) | no |

### MAJx2_ASAP7_75t_R pin B at 125 C

The victim driver sees 6.233 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.542 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 2). The tables are read from `build/runs/tt_hot/MAJx2_ASAP7_75t_R/model.json`, made by `./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit e320295a2e24), and the receiver's capacitance from `build/runs/tt_hot/BUFx4_ASAP7_75t_R/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| (A * !C) | MAJx2_ASAP7_75t_R:B:(A * !C) | +59.25 ps | -16.74 ps | +51.93 ps | -19.21 ps | 41.14 | 46.87 |
| (!A * C) | MAJx2_ASAP7_75t_R:B:(!A * C) | +55.59 ps | -15.47 ps | +55.01 ps | -19.85 ps | 43.31 | 45.72 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | (!A * C) (43.31 ps) | (A * !C) | no | (A * !C) | no |
| fall | (A * !C) (46.87 ps) | (!A * C) | no | (!A * C) | no |

## Crosstalk alone at zero skew

At nominal rails and the middle skew, where both wires cross together, the reference finds that opposite switching slows the victim and same switching speeds it up. The table gives yes where both victim edges do so, with the change of each edge.

| Victim | Temperature | Opposite pattern slows | Same pattern speeds up |
|---|---|---|---|
| AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) | -40 C | yes (rise +29.72 %, fall +26.09 %) | yes (rise -20.96 %, fall -20.86 %) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) | 125 C | yes (rise +32.16 %, fall +27.76 %) | yes (rise -19.70 %, fall -18.67 %) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) | -40 C | yes (rise +29.45 %, fall +25.95 %) | yes (rise -20.81 %, fall -20.80 %) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) | 125 C | yes (rise +31.86 %, fall +27.61 %) | yes (rise -19.56 %, fall -18.58 %) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) | -40 C | yes (rise +26.92 %, fall +25.95 %) | yes (rise -19.69 %, fall -20.76 %) |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) | 125 C | yes (rise +28.84 %, fall +27.59 %) | yes (rise -18.88 %, fall -18.57 %) |
| MAJx2_ASAP7_75t_R:B:(A * !C) | -40 C | yes (rise +9.97 %, fall +8.04 %) | yes (rise -9.41 %, fall -8.09 %) |
| MAJx2_ASAP7_75t_R:B:(A * !C) | 125 C | yes (rise +10.67 %, fall +7.82 %) | yes (rise -9.53 %, fall -7.63 %) |
| MAJx2_ASAP7_75t_R:B:(!A * C) | -40 C | yes (rise +9.80 %, fall +8.18 %) | yes (rise -9.18 %, fall -8.24 %) |
| MAJx2_ASAP7_75t_R:B:(!A * C) | 125 C | yes (rise +10.43 %, fall +8.01 %) | yes (rise -9.28 %, fall -7.83 %) |

## Against the reference

Each finding of Motivational Experiments, section 2.4.1, is judged on each arc and temperature: yes where ASAP7 confirms it, no where it does not. The reference used 90 nm predictive models at 1 V with ground levels 0 V and 0.1 V and arrival times of -200, 0 and +200 ps, so only the direction of each finding carries over. The findings are numbered as the table's columns:

1. Opposite-direction switching gives the largest slowdown from crosstalk alone (Table 2.1: {01 10} -7.60 %, {10 01} -5.07 % at 0 ps).
2. Opposite-direction switching with the wires aligned slows the victim (Table 2.1: -7.60 % and -5.07 % at 0 ps).
3. Same-direction switching with the wires aligned speeds the victim up (Table 2.1: {10 10} +2.07 %, {01 01} +3.59 % at 0 ps).
4. Same-direction switching away from alignment can slow the victim (Table 2.1: {10 10} and {01 01} slow by 2.17 % to 3.72 % at -200 ps and +200 ps).
5. Supply noise alone makes the worst slowdown larger than crosstalk alone (Table 2.2: up to -26 % for {01 10}, against -7.6 % alone).
6. With supply noise alone, the worst case has both victim stages at low VDD and the aggressor driver at high VDD (Section 2.4.1 on Table 2.2: VDD 0.9 0.9 1.1 0.9 at 0 ps).
7. Ground bounce on top of supply noise makes the worst slowdown larger still (Table 2.3: up to -47 %, against -26 % with supply noise alone).
8. The worst case has both victim stages at low VDD with raised grounds and the aggressor driver at high VDD (Table 2.4: VDD 0.9 0.9 1.1 x, ground 0.1 0.1 0 x).
9. The worst case has the two wires switching together, opposite ways (Table 2.4: {01 10} at 0 ps).

| Victim | Temperature | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) | -40 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_R:B:(A * !C) | -40 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| MAJx2_ASAP7_75t_R:B:(A * !C) | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_R:B:(!A * C) | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_R:B:(!A * C) | 125 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |

Findings 5, 6 and 7 rest on the search with supply noise alone, which this study does not run, so they are not judged.

## Causes of the worst cases

For each arc and temperature, the first table gives the point at the end of each delay search, and the second the point at the end of each glitch search. Rails are listed for stages 1 to 4.

### AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) at -40 C

Side inputs (A2 * B1 * !B2), corner `tt_cold`. The victim wire takes 154.97 ps rising and 117.67 ps falling from 10 % to 90 %, so the span runs from -154.97 ps to +154.97 ps and a search can reach from -309.93 ps to +309.93 ps. The figure is [states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_cold.svg](states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_cold.svg), and its histograms are also in [states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_cold.txt](states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +200.91 ps (+134.1 %) | {10 10} | rise, fall | +116.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 5 passes |
| slowdown, fall | +144.14 ps (+110.4 %) | {01 01} | fall, rise | +77.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -68.65 ps (-45.8 %) | {10 01} | rise, rise | -77.5 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -55.75 ps (-42.7 %) | {01 10} | fall, fall | -38.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 196.7 mV (31.23 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 178.0 mV (28.26 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) at 125 C

Side inputs (A2 * B1 * !B2), corner `tt_hot`. The victim wire takes 197.14 ps rising and 141.97 ps falling from 10 % to 90 %, so the span runs from -197.14 ps to +197.14 ps and a search can reach from -394.28 ps to +394.28 ps. The figure is [states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_hot.svg](states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_hot.svg), and its histograms are also in [states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_hot.txt](states_AOI22xp33_ASAP7_75t_R_A1_A2_B1_notB2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +198.70 ps (+118.7 %) | {10 10} | rise, fall | +147.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +134.39 ps (+95.4 %) | {01 01} | fall, rise | +49.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -78.16 ps (-46.7 %) | {10 01} | rise, rise | -98.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -62.60 ps (-44.4 %) | {01 10} | fall, fall | -49.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 195.7 mV (31.06 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 175.0 mV (27.78 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) at -40 C

Side inputs (A2 * !B1 * B2), corner `tt_cold`. The victim wire takes 156.22 ps rising and 119.23 ps falling from 10 % to 90 %, so the span runs from -156.22 ps to +156.22 ps and a search can reach from -312.44 ps to +312.44 ps. The figure is [states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_cold.svg](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_cold.svg), and its histograms are also in [states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_cold.txt](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +201.36 ps (+133.2 %) | {10 10} | rise, fall | +117.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 5 passes |
| slowdown, fall | +144.46 ps (+110.0 %) | {01 01} | fall, rise | +78.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -68.95 ps (-45.6 %) | {10 01} | rise, rise | -78.1 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -56.12 ps (-42.7 %) | {01 10} | fall, fall | -39.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 196.7 mV (31.23 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 175.6 mV (27.87 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) at 125 C

Side inputs (A2 * !B1 * B2), corner `tt_hot`. The victim wire takes 199.01 ps rising and 143.95 ps falling from 10 % to 90 %, so the span runs from -199.01 ps to +199.01 ps and a search can reach from -398.02 ps to +398.02 ps. The figure is [states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_hot.svg](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_hot.svg), and its histograms are also in [states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_hot.txt](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_B2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +198.32 ps (+117.3 %) | {10 10} | rise, fall | +149.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +134.76 ps (+95.0 %) | {01 01} | fall, rise | +49.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -78.82 ps (-46.6 %) | {10 01} | rise, rise | -99.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -63.00 ps (-44.4 %) | {01 10} | fall, fall | -49.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 195.5 mV (31.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 172.7 mV (27.42 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) at -40 C

Side inputs (A2 * !B1 * !B2), corner `tt_cold`. The victim wire takes 119.98 ps rising and 118.22 ps falling from 10 % to 90 %, so the span runs from -119.98 ps to +119.98 ps and a search can reach from -239.96 ps to +239.96 ps. The figure is [states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_cold.svg](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_cold.svg), and its histograms are also in [states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_cold.txt](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +142.36 ps (+111.1 %) | {10 10} | rise, fall | +60.0 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 5 passes |
| slowdown, fall | +144.11 ps (+109.8 %) | {01 01} | fall, rise | +60.0 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| speedup, rise | -55.89 ps (-43.6 %) | {10 01} | rise, rise | -60.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -57.37 ps (-43.7 %) | {01 10} | fall, fall | -60.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 184.0 mV (29.21 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 178.0 mV (28.26 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) at 125 C

Side inputs (A2 * !B1 * !B2), corner `tt_hot`. The victim wire takes 151.68 ps rising and 142.81 ps falling from 10 % to 90 %, so the span runs from -151.68 ps to +151.68 ps and a search can reach from -303.36 ps to +303.36 ps. The figure is [states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_hot.svg](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_hot.svg), and its histograms are also in [states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_hot.txt](states_AOI22xp33_ASAP7_75t_R_A1_A2_notB1_notB2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +144.23 ps (+101.4 %) | {10 10} | rise, fall | +75.8 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| slowdown, fall | +135.43 ps (+95.5 %) | {01 01} | fall, rise | +75.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -62.69 ps (-44.1 %) | {10 01} | rise, rise | -75.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -63.35 ps (-44.6 %) | {01 10} | fall, fall | -75.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 183.5 mV (29.13 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 174.8 mV (27.74 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.05 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_R:B:(A * !C) at -40 C

Side inputs (A * !C), corner `tt_cold`. The victim wire takes 33.42 ps rising and 28.74 ps falling from 10 % to 90 %, so the span runs from -33.42 ps to +33.42 ps and a search can reach from -66.84 ps to +66.84 ps. The figure is [states_MAJx2_ASAP7_75t_R_B_A_notC_tt_cold.svg](states_MAJx2_ASAP7_75t_R_B_A_notC_tt_cold.svg), and its histograms are also in [states_MAJx2_ASAP7_75t_R_B_A_notC_tt_cold.txt](states_MAJx2_ASAP7_75t_R_B_A_notC_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +66.29 ps (+81.3 %) | {01 10} | rise, fall | +41.8 ps (past the span) | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 7 passes |
| slowdown, fall | +59.19 ps (+68.6 %) | {10 01} | fall, rise | +33.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 4 passes |
| speedup, rise | -15.86 ps (-19.4 %) | {01 01} | rise, rise | -8.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 8 passes |
| speedup, fall | -18.47 ps (-21.4 %) | {10 10} | fall, fall | -8.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 98.8 mV (15.68 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| receiver input | high | 122.8 mV (17.54 %) | fall | VDD 0.9 1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_R:B:(A * !C) at 125 C

Side inputs (A * !C), corner `tt_hot`. The victim wire takes 41.96 ps rising and 34.96 ps falling from 10 % to 90 %, so the span runs from -41.96 ps to +41.96 ps and a search can reach from -83.91 ps to +83.91 ps. The figure is [states_MAJx2_ASAP7_75t_R_B_A_notC_tt_hot.svg](states_MAJx2_ASAP7_75t_R_B_A_notC_tt_hot.svg), and its histograms are also in [states_MAJx2_ASAP7_75t_R_B_A_notC_tt_hot.txt](states_MAJx2_ASAP7_75t_R_B_A_notC_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +59.25 ps (+65.5 %) | {01 10} | rise, fall | +42.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +51.93 ps (+53.6 %) | {10 01} | fall, rise | +21.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -16.74 ps (-18.5 %) | {01 01} | rise, rise | -10.5 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 8 passes |
| speedup, fall | -19.21 ps (-19.8 %) | {10 10} | fall, fall | -10.5 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 94.0 mV (14.92 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 121.5 mV (19.29 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### MAJx2_ASAP7_75t_R:B:(!A * C) at -40 C

Side inputs (!A * C), corner `tt_cold`. The victim wire takes 33.09 ps rising and 29.31 ps falling from 10 % to 90 %, so the span runs from -33.09 ps to +33.09 ps and a search can reach from -66.19 ps to +66.19 ps. The figure is [states_MAJx2_ASAP7_75t_R_B_notA_C_tt_cold.svg](states_MAJx2_ASAP7_75t_R_B_notA_C_tt_cold.svg), and its histograms are also in [states_MAJx2_ASAP7_75t_R_B_notA_C_tt_cold.txt](states_MAJx2_ASAP7_75t_R_B_notA_C_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +62.75 ps (+75.7 %) | {01 10} | rise, fall | +41.4 ps (past the span) | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 7 passes |
| slowdown, fall | +65.44 ps (+76.3 %) | {10 01} | fall, rise | +41.4 ps (past the span) | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.05 0 0 | finished, 4 passes |
| speedup, rise | -14.42 ps (-17.4 %) | {01 01} | rise, rise | -8.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 9 passes |
| speedup, fall | -19.32 ps (-22.5 %) | {10 10} | fall, fall | -8.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 98.9 mV (15.69 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| receiver input | high | 122.7 mV (19.48 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_R:B:(!A * C) at 125 C

Side inputs (!A * C), corner `tt_hot`. The victim wire takes 41.86 ps rising and 35.42 ps falling from 10 % to 90 %, so the span runs from -41.86 ps to +41.86 ps and a search can reach from -83.72 ps to +83.72 ps. The figure is [states_MAJx2_ASAP7_75t_R_B_notA_C_tt_hot.svg](states_MAJx2_ASAP7_75t_R_B_notA_C_tt_hot.svg), and its histograms are also in [states_MAJx2_ASAP7_75t_R_B_notA_C_tt_hot.txt](states_MAJx2_ASAP7_75t_R_B_notA_C_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +55.59 ps (+60.0 %) | {01 10} | rise, fall | +31.4 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +55.01 ps (+57.5 %) | {10 01} | fall, rise | +20.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -15.47 ps (-16.7 %) | {01 01} | rise, rise | -10.5 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |
| speedup, fall | -19.85 ps (-20.7 %) | {10 10} | fall, fall | -10.5 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 94.1 mV (14.93 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 121.5 mV (19.28 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

## Points without a value

2 point(s) failed every rung and have no value:

- AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) at -40 C, sample: rise, rise -60.0 ps, VDD 0.9 1.1 1 1.1 / ground 0.05 0.05 0 0.1: line 2704: Note: Transient op started; with `.option noopiter abstol=1e-9`: line 3389: Note: Transient op started; with `.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5`: line 2175: Note: Transient op started; with `.option klu abstol=1e-9 rshunt=1e11`: line 168: Warning: singular matrix:  check node xstage3.n_4_28; and no gmin or source stepping followed
- AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * !B2) at -40 C, sample: rise, rise +30.0 ps, VDD 0.9 1.1 1 0.9 / ground 0.05 0 0.1 0: line 2205: Note: Transient op started; with `.option noopiter abstol=1e-9`: line 4576: Note: Transient op started; with `.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5`: line 3207: Note: Transient op started; with `.option klu abstol=1e-9 rshunt=1e11`: line 232: Warning: singular matrix:  check node xstage4.n_4_27; and no gmin or source stepping followed

## Several output crossings

4 measured point(s) had a receiver output that crossed its threshold more than once, and their delay runs to the last crossing. At most 10 are listed for each arc, and the points file flags every one.

- AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) at 125 C, search_slowdown: rise, fall +147.9 ps, VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.05: +144.13 ps, 3 crossings
- AOI22xp33_ASAP7_75t_R:A1:(A2 * B1 * !B2) at 125 C, search_slowdown: rise, fall +147.9 ps, VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1: +144.20 ps, 3 crossings
- AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) at 125 C, search_slowdown: rise, fall +149.3 ps, VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.05: +138.54 ps, 3 crossings
- AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2) at 125 C, search_slowdown: rise, fall +149.3 ps, VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1: +138.63 ps, 3 crossings

## Faults

Every search finished, and no arc stopped.
