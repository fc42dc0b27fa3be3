# Coupled-path study `arcs_sl`

Written by `./target/release/prong noise --study studies/arcs_sl.toml --report reports/noise --report-only` (PRONG 0.1.0, commit 9ee7807eab47). Do not edit; run the command again.

## Design

Each victim arc drives a 20 um M2 wire of three pi segments into a BUFx4 receiver loaded with 10 fF. An aggressor path of the same form, driven by BUFx4, runs beside it with a 0.5 fF capacitor at each of the four wire nodes. Every gate has its own VDD and ground source, and the rails are listed for stages 1 to 4: victim driver, victim receiver, aggressor driver and aggressor receiver. Each stage's VDD is 0.9, 1 or 1.1 times nominal, and its ground is 0, 0.05 or 0.1 times nominal VDD. Inputs are the driver waveform at 20 ps, and every transient runs with `.option noopiter klu abstol=1e-9`. A victim pin with side inputs is studied in the side state that its label names (`CELL:PIN:WHEN`), or else in the state with the slowest nominal path. `prong noise --states` gives every sensitising state of a pin a label of its own.

The delay runs from the victim input's 50 % crossing to the last crossing of the receiver output, in its final direction, at the middle of the receiver's own rails. A change is that delay less the nominal delay of the same edge (quiet-low aggressor, nominal rails), so a slowdown is positive. The reference writes a slowdown as a negative variation, so compare magnitudes.

Edges and patterns are those of the wires, and an input pattern is written as the reference writes it, {victim aggressor} with 01 rising. The span holds 9 skews from minus to plus the victim wire's 10 % to 90 % transition at nominal rails. The aggressor is placed so that both wires cross together at the middle skew (0 ps).

For each arc and temperature, every pattern and skew of the span is run at nominal rails, followed by a sample of 200 points drawn with seed 20261220. Both stay inside the span. Then, for each objective (the worst slowdown and the worst speedup) and each victim edge, a search starts from the sample's worst point of that edge. A search never moves to the other edge. Each pass measures the neighbours of the current point, which differ from it in one factor (another pattern, another skew of the span, or one rail at another level), and moves to the worst of them. A point inside the span has 27 neighbours. Passes repeat until no neighbour is worse, at most 10 from each start.

From an end of the span the skew may also step past it, one step at a time, up to twice the span. A worst past the span is marked as such. A worst still at twice the span is marked as at the search's limit, because a worse point may lie beyond it.

Each point runs in its own window. The earlier of its two input edges starts at the settle time (50 ps) and the other follows at the point's skew. The transient stops after the later edge by the slower nominal path delay, the largest slowdown measured in the stages before the point's own (none for the nominal runs, the nominal runs for the sample, and every stage so far for each search pass), and a margin of the whole input edge and twice the slower tail of the receiver output from its middle crossing to within 2 % of its rail. A glitch point stops after its aggressor edge by the slower nominal path delay and the margin. A delay point whose receiver output, or a glitch point whose victim wire, lies more than 2 % of its swing from its final level at the stop time runs again with its window doubled, and then four times as long, and one still unsettled then has no value.

For the reference's case of supply noise alone, the same searches run again on `BUFx4_ASAP7_75t_SL:A` with every ground at 0, starting from the worst points at nominal rails.

Glitch runs hold the victim input low or high while the aggressor wire rises or falls. The four cases at nominal rails run first, then a glitch sample of 40 points over both levels, both aggressor edges and the rails, drawn with the same seed. For each quiet level, one search looks for the largest peak at the receiver input and another for the largest peak at the receiver output, each from the glitch sample's largest of that level. They make the same moves less the level (the aggressor edge, or one rail at another level) and have the same pass limit. A peak is measured from the node's level when the aggressor edge starts, towards the other rail. It is given in mV and as a share of the receiver's own VDD, which is the VDD of stage 2 at that point.

A point whose transient fails is run again with rung 1 `.option noopiter abstol=1e-9`, then rung 2 `.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5`, then rung 3 `.option klu abstol=1e-9 rshunt=1e11`, in that order. Every rung refuses a start that ngspice reaches only through its transient operating point, and the points file names the rung that served (rung 0 is the study's own options). A point that fails every rung has no value.

A search that reaches its pass limit or meets a neighbour without a value is unfinished. Its best point so far is still reported, marked UNFINISHED, and `prong noise` then exits with a failure.

## Run

This report was rebuilt from the points files by `./target/release/prong noise --study studies/arcs_sl.toml --report reports/noise --report-only` (PRONG 0.1.0, commit 9ee7807eab47), so it has no wall time of its own.
The arcs were run by these commands:

- `.../prong noise --study studies/arcs_sl.toml --victims AOI22xp33_ASAP7_75t_SL:A1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims AOI22xp33_ASAP7_75t_SL:A1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims AOI22xp33_ASAP7_75t_SL:A2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims AOI22xp33_ASAP7_75t_SL:A2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims AOI22xp33_ASAP7_75t_SL:B1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims AOI22xp33_ASAP7_75t_SL:B1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims AOI22xp33_ASAP7_75t_SL:B2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims AOI22xp33_ASAP7_75t_SL:B2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims OAI21xp5_ASAP7_75t_SL:A1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims OAI21xp5_ASAP7_75t_SL:A1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims OAI21xp5_ASAP7_75t_SL:A2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims OAI21xp5_ASAP7_75t_SL:A2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims OAI21xp5_ASAP7_75t_SL:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims OAI21xp5_ASAP7_75t_SL:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims MAJx2_ASAP7_75t_SL:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims MAJx2_ASAP7_75t_SL:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims MAJx2_ASAP7_75t_SL:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims MAJx2_ASAP7_75t_SL:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims MAJx2_ASAP7_75t_SL:C --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims MAJx2_ASAP7_75t_SL:C --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims XOR2xp5_ASAP7_75t_SL:A:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims XOR2xp5_ASAP7_75t_SL:A:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims XOR2xp5_ASAP7_75t_SL:A:!B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims XOR2xp5_ASAP7_75t_SL:A:!B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims XOR2xp5_ASAP7_75t_SL:B:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims XOR2xp5_ASAP7_75t_SL:B:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims XOR2xp5_ASAP7_75t_SL:B:!A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims XOR2xp5_ASAP7_75t_SL:B:!A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND3xp33_ASAP7_75t_SL:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND3xp33_ASAP7_75t_SL:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND3xp33_ASAP7_75t_SL:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND3xp33_ASAP7_75t_SL:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND3xp33_ASAP7_75t_SL:C --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND3xp33_ASAP7_75t_SL:C --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims BUFx4_ASAP7_75t_SL:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims BUFx4_ASAP7_75t_SL:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims INVx1_ASAP7_75t_SL:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims INVx1_ASAP7_75t_SL:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND2xp33_ASAP7_75t_SL:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND2xp33_ASAP7_75t_SL:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND2xp33_ASAP7_75t_SL:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_sl.toml --victims NAND2xp33_ASAP7_75t_SL:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)

The arcs' own times add up to 13669 s.

They ran 43402 transients, retries and longer windows included. 0 point(s) have no value, 300 were measured on a retry, and 1032 ran again with a longer window.

## Results

Rise and fall are the victim wire's edges, and each worst is the end of its search. Each glitch peak is the largest that its search found, with the victim input held low or high, in mV and in % of the receiver's own VDD. A figure holds the histograms of the sample's delay change and of the glitch sample's peak at the receiver input.

| Victim | Temperature | Side inputs | Nominal delay rise / fall (ps) | Slowdown, rise | Slowdown, fall | Speedup, rise | Speedup, fall | Receiver input, input low | Receiver input, input high | Receiver output, input low | Receiver output, input high | Searches | Transients | No value | Retried | Longer window | Time (s) | Figure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_SL:A1 | -40 C | (A2 * !B1 * B2) | 90.57 / 82.15 | +94.93 ps (+104.8 %) | +64.81 ps (+78.9 %) | -44.19 ps (-48.8 %) | -38.25 ps (-46.6 %) | 184.7 mV (29.31 %) | 167.0 mV (26.50 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1011 | 0 | 5 | 56 | 322 | [figure](arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_SL:A1 | 125 C | (A2 * !B1 * B2) | 107.39 / 94.13 | +113.00 ps (+105.2 %) | +73.38 ps (+78.0 %) | -53.22 ps (-49.6 %) | -45.15 ps (-48.0 %) | 182.9 mV (29.03 %) | 163.6 mV (25.97 %) | 1.5 mV (0.19 %) | 0.7 mV (0.12 %) | 8 of 8 finished | 1168 | 0 | 7 | 109 | 375 | [figure](arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_SL:A2 | -40 C | (A1 * !B1 * B2) | 90.20 / 84.22 | +94.98 ps (+105.3 %) | +64.80 ps (+76.9 %) | -44.21 ps (-49.0 %) | -38.66 ps (-45.9 %) | 184.9 mV (29.36 %) | 166.2 mV (26.38 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1039 | 0 | 8 | 56 | 326 | [figure](arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_SL:A2 | 125 C | (A1 * !B1 * B2) | 107.01 / 96.21 | +113.32 ps (+105.9 %) | +75.69 ps (+78.7 %) | -53.46 ps (-50.0 %) | -45.62 ps (-47.4 %) | 184.2 mV (29.23 %) | 163.0 mV (25.87 %) | 1.5 mV (0.20 %) | 0.7 mV (0.12 %) | 8 of 8 finished | 1215 | 0 | 25 | 109 | 368 | [figure](arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_SL:B1 | -40 C | (!A1 * A2 * B2) | 91.94 / 81.55 | +87.16 ps (+94.8 %) | +64.86 ps (+79.5 %) | -45.11 ps (-49.1 %) | -37.99 ps (-46.6 %) | 183.5 mV (29.13 %) | 167.0 mV (26.51 %) | 0.4 mV (0.05 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 961 | 0 | 4 | 55 | 294 | [figure](arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_SL:B1 | 125 C | (!A1 * A2 * B2) | 108.62 / 93.47 | +108.64 ps (+100.0 %) | +73.37 ps (+78.5 %) | -54.30 ps (-50.0 %) | -44.78 ps (-47.9 %) | 182.1 mV (28.90 %) | 165.2 mV (26.22 %) | 1.4 mV (0.19 %) | 0.8 mV (0.12 %) | 8 of 8 finished | 1128 | 0 | 15 | 107 | 341 | [figure](arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_SL:B2 | -40 C | (!A1 * A2 * B1) | 91.47 / 83.53 | +87.10 ps (+95.2 %) | +64.58 ps (+77.3 %) | -45.05 ps (-49.3 %) | -38.39 ps (-46.0 %) | 183.8 mV (29.17 %) | 166.2 mV (26.39 %) | 0.4 mV (0.05 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 983 | 0 | 1 | 56 | 297 | [figure](arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_SL:B2 | 125 C | (!A1 * A2 * B1) | 108.12 / 95.45 | +108.59 ps (+100.4 %) | +75.32 ps (+78.9 %) | -54.45 ps (-50.4 %) | -45.26 ps (-47.4 %) | 183.3 mV (29.10 %) | 164.5 mV (26.11 %) | 1.5 mV (0.19 %) | 0.8 mV (0.12 %) | 8 of 8 finished | 1205 | 0 | 22 | 108 | 362 | [figure](arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_SL:A1 | -40 C | (!A2 * B) | 71.07 / 67.48 | +64.99 ps (+91.4 %) | +45.96 ps (+68.1 %) | -30.11 ps (-42.4 %) | -26.87 ps (-39.8 %) | 169.2 mV (26.85 %) | 150.8 mV (23.93 %) | 0.4 mV (0.05 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 981 | 0 | 6 | 0 | 277 | [figure](arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_SL:A1 | 125 C | (!A2 * B) | 83.61 / 76.86 | +77.08 ps (+92.2 %) | +53.11 ps (+69.1 %) | -36.47 ps (-43.6 %) | -31.38 ps (-40.8 %) | 168.8 mV (26.80 %) | 146.8 mV (23.30 %) | 1.1 mV (0.14 %) | 0.5 mV (0.08 %) | 8 of 8 finished | 1078 | 0 | 0 | 0 | 275 | [figure](arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_SL:A2 | -40 C | (!A1 * B) | 72.64 / 67.01 | +60.10 ps (+82.7 %) | +45.83 ps (+68.4 %) | -30.82 ps (-42.4 %) | -26.68 ps (-39.8 %) | 168.2 mV (26.69 %) | 150.8 mV (23.94 %) | 0.4 mV (0.05 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 959 | 0 | 9 | 0 | 253 | [figure](arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_SL:A2 | 125 C | (!A1 * B) | 85.04 / 76.35 | +74.33 ps (+87.4 %) | +52.86 ps (+69.2 %) | -37.30 ps (-43.9 %) | -31.09 ps (-40.7 %) | 168.0 mV (26.67 %) | 148.0 mV (23.50 %) | 1.1 mV (0.14 %) | 0.5 mV (0.08 %) | 8 of 8 finished | 1072 | 0 | 7 | 0 | 273 | [figure](arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_SL:B | -40 C | (A1 * !A2) | 55.71 / 65.97 | +33.54 ps (+60.2 %) | +44.78 ps (+67.9 %) | -18.25 ps (-32.8 %) | -26.37 ps (-40.0 %) | 137.9 mV (21.89 %) | 151.5 mV (24.05 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 942 | 0 | 8 | 0 | 254 | [figure](arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_SL:B | 125 C | (A1 * !A2) | 63.83 / 75.53 | +40.70 ps (+63.8 %) | +51.40 ps (+68.1 %) | -21.89 ps (-34.3 %) | -29.51 ps (-39.1 %) | 135.5 mV (21.51 %) | 147.6 mV (23.42 %) | 0.7 mV (0.09 %) | 0.5 mV (0.08 %) | 8 of 8 finished | 1042 | 0 | 8 | 0 | 258 | [figure](arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_hot.svg) |
| MAJx2_ASAP7_75t_SL:A | -40 C | (B * !C) | 53.87 / 56.17 | +24.14 ps (+44.8 %) | +21.43 ps (+38.1 %) | -6.94 ps (-12.9 %) | -9.82 ps (-17.5 %) | 97.6 mV (15.50 %) | 114.3 mV (18.14 %) | 0.1 mV (0.02 %) | 0.1 mV (0.02 %) | 8 of 8 finished | 951 | 0 | 12 | 0 | 337 | [figure](arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_cold.svg) |
| MAJx2_ASAP7_75t_SL:A | 125 C | (!B * C) | 61.91 / 64.04 | +27.60 ps (+44.6 %) | +22.28 ps (+34.8 %) | -8.15 ps (-13.2 %) | -10.70 ps (-16.7 %) | 91.5 mV (14.52 %) | 111.3 mV (17.66 %) | 0.2 mV (0.02 %) | 0.5 mV (0.06 %) | 8 of 8 finished | 942 | 0 | 2 | 0 | 300 | [figure](arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_hot.svg) |
| MAJx2_ASAP7_75t_SL:B | -40 C | (!A * C) | 55.64 / 55.60 | +24.20 ps (+43.5 %) | +23.73 ps (+42.7 %) | -6.89 ps (-12.4 %) | -10.40 ps (-18.7 %) | 97.6 mV (15.50 %) | 114.3 mV (18.14 %) | 0.1 mV (0.02 %) | 0.1 mV (0.02 %) | 8 of 8 finished | 929 | 0 | 6 | 0 | 327 | [figure](arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_cold.svg) |
| MAJx2_ASAP7_75t_SL:B | 125 C | (!A * C) | 63.86 / 64.09 | +27.90 ps (+43.7 %) | +23.83 ps (+37.2 %) | -8.25 ps (-12.9 %) | -11.09 ps (-17.3 %) | 91.5 mV (14.52 %) | 111.3 mV (17.66 %) | 0.2 mV (0.02 %) | 0.5 mV (0.06 %) | 8 of 8 finished | 941 | 0 | 1 | 0 | 298 | [figure](arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_hot.svg) |
| MAJx2_ASAP7_75t_SL:C | -40 C | (!A * B) | 52.81 / 55.54 | +24.92 ps (+47.2 %) | +22.89 ps (+41.2 %) | -7.13 ps (-13.5 %) | -10.24 ps (-18.4 %) | 97.6 mV (15.49 %) | 114.3 mV (18.14 %) | 0.1 mV (0.02 %) | 0.1 mV (0.02 %) | 8 of 8 finished | 924 | 0 | 1 | 0 | 325 | [figure](arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_cold.svg) |
| MAJx2_ASAP7_75t_SL:C | 125 C | (A * !B) | 60.68 / 63.82 | +28.28 ps (+46.6 %) | +23.14 ps (+36.3 %) | -8.46 ps (-13.9 %) | -10.94 ps (-17.1 %) | 91.4 mV (14.51 %) | 111.3 mV (17.66 %) | 0.2 mV (0.02 %) | 0.5 mV (0.06 %) | 8 of 8 finished | 942 | 0 | 2 | 0 | 309 | [figure](arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_SL:A:B | -40 C | B | 72.31 / 66.01 | +65.35 ps (+90.4 %) | +45.86 ps (+69.5 %) | -30.50 ps (-42.2 %) | -26.68 ps (-40.4 %) | 167.6 mV (26.60 %) | 150.9 mV (23.96 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 928 | 0 | 1 | 0 | 314 | [figure](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_SL:A:B | 125 C | B | 85.08 / 75.42 | +77.42 ps (+91.0 %) | +51.04 ps (+67.7 %) | -36.86 ps (-43.3 %) | -31.13 ps (-41.3 %) | 166.0 mV (26.35 %) | 146.7 mV (23.29 %) | 1.0 mV (0.14 %) | 0.5 mV (0.08 %) | 8 of 8 finished | 1055 | 0 | 4 | 0 | 342 | [figure](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_SL:A:!B | -40 C | !B | 77.86 / 59.56 | +71.04 ps (+91.2 %) | +32.36 ps (+54.3 %) | -22.71 ps (-29.2 %) | -14.16 ps (-23.8 %) | 124.6 mV (19.79 %) | 169.5 mV (26.91 %) | 0.2 mV (0.03 %) | 0.4 mV (0.05 %) | 8 of 8 finished | 974 | 0 | 1 | 0 | 324 | [figure](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_SL:A:!B | 125 C | !B | 91.97 / 67.95 | +85.39 ps (+92.8 %) | +32.18 ps (+47.4 %) | -29.52 ps (-32.1 %) | -16.04 ps (-23.6 %) | 120.1 mV (19.06 %) | 169.5 mV (26.90 %) | 0.2 mV (0.03 %) | 1.1 mV (0.14 %) | 8 of 8 finished | 1098 | 0 | 30 | 0 | 407 | [figure](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_SL:B:A | -40 C | A | 71.95 / 68.13 | +65.37 ps (+90.8 %) | +46.26 ps (+67.9 %) | -30.43 ps (-42.3 %) | -27.05 ps (-39.7 %) | 167.7 mV (26.62 %) | 150.2 mV (23.85 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 998 | 0 | 0 | 0 | 337 | [figure](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_SL:B:A | 125 C | A | 84.69 / 77.54 | +77.56 ps (+91.6 %) | +53.44 ps (+68.9 %) | -36.91 ps (-43.6 %) | -31.60 ps (-40.8 %) | 167.5 mV (26.58 %) | 146.1 mV (23.20 %) | 1.1 mV (0.14 %) | 0.5 mV (0.08 %) | 8 of 8 finished | 1089 | 0 | 11 | 0 | 372 | [figure](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_SL:B:!A | -40 C | !A | 76.88 / 60.40 | +71.27 ps (+92.7 %) | +31.38 ps (+52.0 %) | -22.91 ps (-29.8 %) | -13.85 ps (-22.9 %) | 124.7 mV (19.79 %) | 168.0 mV (26.67 %) | 0.2 mV (0.03 %) | 0.3 mV (0.04 %) | 8 of 8 finished | 976 | 0 | 3 | 0 | 337 | [figure](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_SL:B:!A | 125 C | !A | 90.94 / 68.72 | +85.52 ps (+94.0 %) | +31.63 ps (+46.0 %) | -29.80 ps (-32.8 %) | -16.27 ps (-23.7 %) | 120.1 mV (19.06 %) | 167.6 mV (26.60 %) | 0.2 mV (0.03 %) | 1.1 mV (0.14 %) | 8 of 8 finished | 1131 | 0 | 21 | 34 | 427 | [figure](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_SL:A | -40 C | (B * C) | 66.07 / 80.00 | +46.76 ps (+70.8 %) | +64.91 ps (+81.1 %) | -24.65 ps (-37.3 %) | -36.62 ps (-45.8 %) | 156.5 mV (24.84 %) | 164.7 mV (26.15 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 929 | 0 | 2 | 0 | 290 | [figure](arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_SL:A | 125 C | (B * C) | 76.34 / 92.13 | +57.10 ps (+74.8 %) | +74.32 ps (+80.7 %) | -29.99 ps (-39.3 %) | -41.18 ps (-44.7 %) | 156.1 mV (24.77 %) | 163.3 mV (25.92 %) | 0.9 mV (0.12 %) | 0.7 mV (0.12 %) | 8 of 8 finished | 1002 | 0 | 0 | 0 | 306 | [figure](arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_SL:B | -40 C | (A * C) | 66.83 / 79.11 | +47.03 ps (+70.4 %) | +62.66 ps (+79.2 %) | -24.99 ps (-37.4 %) | -35.60 ps (-45.0 %) | 156.7 mV (24.88 %) | 165.3 mV (26.23 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 948 | 0 | 1 | 0 | 299 | [figure](arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_SL:B | 125 C | (A * C) | 77.18 / 91.24 | +57.50 ps (+74.5 %) | +69.81 ps (+76.5 %) | -30.33 ps (-39.3 %) | -40.08 ps (-43.9 %) | 155.1 mV (24.61 %) | 163.8 mV (25.99 %) | 0.9 mV (0.11 %) | 0.8 mV (0.12 %) | 8 of 8 finished | 1027 | 0 | 0 | 18 | 309 | [figure](arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_SL:C | -40 C | (A * B) | 67.63 / 78.15 | +47.17 ps (+69.8 %) | +65.65 ps (+84.0 %) | -25.35 ps (-37.5 %) | -34.55 ps (-44.2 %) | 156.7 mV (24.88 %) | 165.5 mV (26.27 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 935 | 0 | 1 | 0 | 284 | [figure](arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_SL:C | 125 C | (A * B) | 78.08 / 90.38 | +57.78 ps (+74.0 %) | +70.93 ps (+78.5 %) | -30.76 ps (-39.4 %) | -39.43 ps (-43.6 %) | 155.0 mV (24.60 %) | 164.0 mV (26.03 %) | 0.9 mV (0.11 %) | 0.8 mV (0.12 %) | 8 of 8 finished | 1047 | 0 | 0 | 38 | 300 | [figure](arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_hot.svg) |
| BUFx4_ASAP7_75t_SL:A | -40 C | (no side inputs) | 50.60 / 51.81 | +16.05 ps (+31.7 %) | +15.23 ps (+29.4 %) | -3.74 ps (-7.4 %) | -7.03 ps (-13.6 %) | 75.2 mV (11.94 %) | 88.2 mV (14.00 %) | 0.1 mV (0.02 %) | 0.1 mV (0.02 %) | 12 of 12 finished | 1244 | 0 | 15 | 0 | 415 | [figure](arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_cold.svg) |
| BUFx4_ASAP7_75t_SL:A | 125 C | (no side inputs) | 57.17 / 59.43 | +17.68 ps (+30.9 %) | +15.12 ps (+25.4 %) | -4.11 ps (-7.2 %) | -7.57 ps (-12.7 %) | 68.6 mV (10.89 %) | 83.7 mV (13.28 %) | 0.1 mV (0.02 %) | 0.3 mV (0.04 %) | 12 of 12 finished | 1265 | 0 | 1 | 0 | 403 | [figure](arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_hot.svg) |
| INVx1_ASAP7_75t_SL:A | -40 C | (no side inputs) | 54.39 / 52.47 | +34.11 ps (+62.7 %) | +30.73 ps (+58.6 %) | -18.47 ps (-34.0 %) | -17.92 ps (-34.2 %) | 140.6 mV (22.31 %) | 122.4 mV (19.43 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 920 | 0 | 16 | 0 | 278 | [figure](arcs_sl_INVx1_ASAP7_75t_SL_A_tt_cold.svg) |
| INVx1_ASAP7_75t_SL:A | 125 C | (no side inputs) | 62.37 / 58.96 | +41.12 ps (+65.9 %) | +33.34 ps (+56.5 %) | -21.86 ps (-35.1 %) | -19.36 ps (-32.8 %) | 139.1 mV (22.09 %) | 117.8 mV (18.70 %) | 0.7 mV (0.09 %) | 0.3 mV (0.04 %) | 8 of 8 finished | 1098 | 0 | 30 | 0 | 311 | [figure](arcs_sl_INVx1_ASAP7_75t_SL_A_tt_hot.svg) |
| NAND2xp33_ASAP7_75t_SL:A | -40 C | B | 96.29 / 79.96 | +90.75 ps (+94.2 %) | +64.90 ps (+81.2 %) | -49.19 ps (-51.1 %) | -38.16 ps (-47.7 %) | 186.3 mV (29.57 %) | 170.4 mV (27.05 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1003 | 0 | 6 | 38 | 339 | [figure](arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_cold.svg) |
| NAND2xp33_ASAP7_75t_SL:A | 125 C | B | 113.12 / 91.53 | +111.31 ps (+98.4 %) | +73.20 ps (+80.0 %) | -58.79 ps (-52.0 %) | -44.68 ps (-48.8 %) | 184.8 mV (29.33 %) | 168.5 mV (26.75 %) | 1.5 mV (0.20 %) | 0.8 mV (0.13 %) | 8 of 8 finished | 1096 | 0 | 0 | 103 | 358 | [figure](arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_hot.svg) |
| NAND2xp33_ASAP7_75t_SL:B | -40 C | A | 95.67 / 81.87 | +90.75 ps (+94.9 %) | +64.32 ps (+78.6 %) | -49.02 ps (-51.2 %) | -38.50 ps (-47.0 %) | 186.6 mV (29.61 %) | 169.6 mV (26.93 %) | 0.5 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1054 | 0 | 7 | 40 | 375 | [figure](arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_cold.svg) |
| NAND2xp33_ASAP7_75t_SL:B | 125 C | A | 112.46 / 93.46 | +111.34 ps (+99.0 %) | +74.42 ps (+79.6 %) | -58.81 ps (-52.3 %) | -45.11 ps (-48.3 %) | 186.4 mV (29.58 %) | 167.8 mV (26.63 %) | 1.6 mV (0.20 %) | 0.8 mV (0.13 %) | 8 of 8 finished | 1172 | 0 | 1 | 105 | 371 | [figure](arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_hot.svg) |

## Side states

Each pin below was studied in two or more of its sensitising states, each as an arc of its own. The group without `when` of PRONG's own library holds the slowest state at every table point. For each temperature and victim edge, the state that it carries at the table point nearest the study's load and input slew is set against the states with the worst slowdown and the worst speedup. The victim wire's edge is the output edge of the victim driver, so a rising victim is judged on `cell_rise` and a falling one on `cell_fall`. The slowest state can differ between the edges, so each edge is judged on its own.

The load on the victim driver is the wire (20 um of M2), the 4 coupling capacitors of 0.5 fF counted to ground, and the input pin of the receiver, the larger of its rise and fall capacitance. The table point is the nearest index on each axis of the pin's own grid, for the study's input slew of 20 ps. A worst is the end of its search, and no verdict is given where a state was not studied or its search is unfinished.

### XOR2xp5_ASAP7_75t_SL pin A at -40 C

The victim driver sees 6.257 fF at `tt_cold`: 3.691 fF of wire, 2.000 fF of coupling and 0.566 fF at the input of BUFx4_ASAP7_75t_SL. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 5). The tables are read from `build/runs/tt_cold/XOR2xp5_ASAP7_75t_SL/model.json`, made by `./target/release/prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit 04f300ef9ac8), and the receiver's capacitance from `build/runs/tt_cold/BUFx4_ASAP7_75t_SL/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| B | XOR2xp5_ASAP7_75t_SL:A:B | +65.35 ps | -30.50 ps | +45.86 ps | -26.68 ps | 35.87 | 28.72 |
| !B | XOR2xp5_ASAP7_75t_SL:A:!B | +71.04 ps | -22.71 ps | +32.36 ps | -14.16 ps | 41.65 | 27.12 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !B (41.65 ps) | !B | yes | B | no |
| fall | B (28.72 ps) | B | yes | B | yes |

### XOR2xp5_ASAP7_75t_SL pin A at 125 C

The victim driver sees 6.262 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.571 fF at the input of BUFx4_ASAP7_75t_SL. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 4). The tables are read from `build/runs/tt_hot/XOR2xp5_ASAP7_75t_SL/model.json`, made by `./target/release/prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit 04f300ef9ac8), and the receiver's capacitance from `build/runs/tt_hot/BUFx4_ASAP7_75t_SL/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| B | XOR2xp5_ASAP7_75t_SL:A:B | +77.42 ps | -36.86 ps | +51.04 ps | -31.13 ps | 42.29 | 32.18 |
| !B | XOR2xp5_ASAP7_75t_SL:A:!B | +85.39 ps | -29.52 ps | +32.18 ps | -16.04 ps | 49.43 | 30.59 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !B (49.43 ps) | !B | yes | B | no |
| fall | B (32.18 ps) | B | yes | B | yes |

### XOR2xp5_ASAP7_75t_SL pin B at -40 C

The victim driver sees 6.257 fF at `tt_cold`: 3.691 fF of wire, 2.000 fF of coupling and 0.566 fF at the input of BUFx4_ASAP7_75t_SL. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 6). The tables are read from `build/runs/tt_cold/XOR2xp5_ASAP7_75t_SL/model.json`, made by `./target/release/prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit 04f300ef9ac8), and the receiver's capacitance from `build/runs/tt_cold/BUFx4_ASAP7_75t_SL/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| A | XOR2xp5_ASAP7_75t_SL:B:A | +65.37 ps | -30.43 ps | +46.26 ps | -27.05 ps | 35.71 | 30.85 |
| !A | XOR2xp5_ASAP7_75t_SL:B:!A | +71.27 ps | -22.91 ps | +31.38 ps | -13.85 ps | 40.47 | 27.94 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !A (40.47 ps) | !A | yes | A | no |
| fall | A (30.85 ps) | A | yes | A | yes |

### XOR2xp5_ASAP7_75t_SL pin B at 125 C

The victim driver sees 6.262 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.571 fF at the input of BUFx4_ASAP7_75t_SL. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 5). The tables are read from `build/runs/tt_hot/XOR2xp5_ASAP7_75t_SL/model.json`, made by `./target/release/prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit 04f300ef9ac8), and the receiver's capacitance from `build/runs/tt_hot/BUFx4_ASAP7_75t_SL/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| A | XOR2xp5_ASAP7_75t_SL:B:A | +77.56 ps | -36.91 ps | +53.44 ps | -31.60 ps | 42.12 | 34.31 |
| !A | XOR2xp5_ASAP7_75t_SL:B:!A | +85.52 ps | -29.80 ps | +31.63 ps | -16.27 ps | 48.18 | 31.36 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !A (48.18 ps) | !A | yes | A | no |
| fall | A (34.31 ps) | A | yes | A | yes |

## Crosstalk alone at zero skew

At nominal rails and the middle skew, where both wires cross together, the reference finds that opposite switching slows the victim and same switching speeds it up. The table gives yes where both victim edges do so, with the change of each edge.

| Victim | Temperature | Opposite pattern slows | Same pattern speeds up |
|---|---|---|---|
| AOI22xp33_ASAP7_75t_SL:A1 | -40 C | yes (rise +33.01 %, fall +29.03 %) | yes (rise -15.82 %, fall -18.29 %) |
| AOI22xp33_ASAP7_75t_SL:A1 | 125 C | yes (rise +34.55 %, fall +29.44 %) | yes (rise -16.55 %, fall -18.60 %) |
| AOI22xp33_ASAP7_75t_SL:A2 | -40 C | yes (rise +33.11 %, fall +28.31 %) | yes (rise -15.83 %, fall -17.84 %) |
| AOI22xp33_ASAP7_75t_SL:A2 | 125 C | yes (rise +34.62 %, fall +28.80 %) | yes (rise -16.56 %, fall -18.20 %) |
| AOI22xp33_ASAP7_75t_SL:B1 | -40 C | yes (rise +32.52 %, fall +29.20 %) | yes (rise -15.59 %, fall -18.29 %) |
| AOI22xp33_ASAP7_75t_SL:B1 | 125 C | yes (rise +34.16 %, fall +29.59 %) | yes (rise -16.36 %, fall -18.60 %) |
| AOI22xp33_ASAP7_75t_SL:B2 | -40 C | yes (rise +32.64 %, fall +28.51 %) | yes (rise -15.61 %, fall -17.85 %) |
| AOI22xp33_ASAP7_75t_SL:B2 | 125 C | yes (rise +34.27 %, fall +28.98 %) | yes (rise -16.39 %, fall -18.21 %) |
| OAI21xp5_ASAP7_75t_SL:A1 | -40 C | yes (rise +27.90 %, fall +23.50 %) | yes (rise -15.45 %, fall -16.27 %) |
| OAI21xp5_ASAP7_75t_SL:A1 | 125 C | yes (rise +29.23 %, fall +23.85 %) | yes (rise -16.28 %, fall -16.49 %) |
| OAI21xp5_ASAP7_75t_SL:A2 | -40 C | yes (rise +27.31 %, fall +23.62 %) | yes (rise -15.10 %, fall -16.29 %) |
| OAI21xp5_ASAP7_75t_SL:A2 | 125 C | yes (rise +28.75 %, fall +23.96 %) | yes (rise -16.01 %, fall -16.50 %) |
| OAI21xp5_ASAP7_75t_SL:B | -40 C | yes (rise +19.89 %, fall +24.03 %) | yes (rise -13.23 %, fall -16.68 %) |
| OAI21xp5_ASAP7_75t_SL:B | 125 C | yes (rise +20.70 %, fall +24.26 %) | yes (rise -13.82 %, fall -16.82 %) |
| MAJx2_ASAP7_75t_SL:A | -40 C | yes (rise +10.51 %, fall +8.97 %) | yes (rise -8.54 %, fall -8.05 %) |
| MAJx2_ASAP7_75t_SL:A | 125 C | yes (rise +10.71 %, fall +8.78 %) | yes (rise -8.68 %, fall -7.85 %) |
| MAJx2_ASAP7_75t_SL:B | -40 C | yes (rise +10.07 %, fall +9.18 %) | yes (rise -8.23 %, fall -8.23 %) |
| MAJx2_ASAP7_75t_SL:B | 125 C | yes (rise +10.44 %, fall +8.77 %) | yes (rise -8.46 %, fall -7.85 %) |
| MAJx2_ASAP7_75t_SL:C | -40 C | yes (rise +10.65 %, fall +9.07 %) | yes (rise -8.63 %, fall -8.14 %) |
| MAJx2_ASAP7_75t_SL:C | 125 C | yes (rise +10.94 %, fall +8.77 %) | yes (rise -8.86 %, fall -7.86 %) |
| XOR2xp5_ASAP7_75t_SL:A:B | -40 C | yes (rise +27.49 %, fall +24.07 %) | yes (rise -15.30 %, fall -16.72 %) |
| XOR2xp5_ASAP7_75t_SL:A:B | 125 C | yes (rise +28.85 %, fall +24.33 %) | yes (rise -16.14 %, fall -16.88 %) |
| XOR2xp5_ASAP7_75t_SL:A:!B | -40 C | yes (rise +25.46 %, fall +16.15 %) | yes (rise -14.22 %, fall -12.24 %) |
| XOR2xp5_ASAP7_75t_SL:A:!B | 125 C | yes (rise +26.63 %, fall +15.64 %) | yes (rise -14.93 %, fall -11.89 %) |
| XOR2xp5_ASAP7_75t_SL:B:A | -40 C | yes (rise +27.58 %, fall +23.33 %) | yes (rise -15.31 %, fall -16.20 %) |
| XOR2xp5_ASAP7_75t_SL:B:A | 125 C | yes (rise +28.94 %, fall +23.67 %) | yes (rise -16.14 %, fall -16.42 %) |
| XOR2xp5_ASAP7_75t_SL:B:!A | -40 C | yes (rise +25.83 %, fall +15.94 %) | yes (rise -14.46 %, fall -12.07 %) |
| XOR2xp5_ASAP7_75t_SL:B:!A | 125 C | yes (rise +26.98 %, fall +15.48 %) | yes (rise -15.16 %, fall -11.77 %) |
| NAND3xp33_ASAP7_75t_SL:A | -40 C | yes (rise +25.29 %, fall +27.44 %) | yes (rise -14.71 %, fall -17.85 %) |
| NAND3xp33_ASAP7_75t_SL:A | 125 C | yes (rise +26.30 %, fall +28.09 %) | yes (rise -15.41 %, fall -18.28 %) |
| NAND3xp33_ASAP7_75t_SL:B | -40 C | yes (rise +25.11 %, fall +27.74 %) | yes (rise -14.66 %, fall -18.05 %) |
| NAND3xp33_ASAP7_75t_SL:B | 125 C | yes (rise +26.11 %, fall +28.36 %) | yes (rise -15.36 %, fall -18.46 %) |
| NAND3xp33_ASAP7_75t_SL:C | -40 C | yes (rise +24.85 %, fall +28.08 %) | yes (rise -14.60 %, fall -18.28 %) |
| NAND3xp33_ASAP7_75t_SL:C | 125 C | yes (rise +25.86 %, fall +28.63 %) | yes (rise -15.28 %, fall -18.64 %) |
| BUFx4_ASAP7_75t_SL:A | -40 C | yes (rise +6.20 %, fall +5.58 %) | yes (rise -5.71 %, fall -5.60 %) |
| BUFx4_ASAP7_75t_SL:A | 125 C | yes (rise +6.17 %, fall +5.22 %) | yes (rise -5.72 %, fall -5.27 %) |
| INVx1_ASAP7_75t_SL:A | -40 C | yes (rise +20.27 %, fall +18.27 %) | yes (rise -13.39 %, fall -13.70 %) |
| INVx1_ASAP7_75t_SL:A | 125 C | yes (rise +21.10 %, fall +17.89 %) | yes (rise -13.99 %, fall -13.47 %) |
| NAND2xp33_ASAP7_75t_SL:A | -40 C | yes (rise +34.87 %, fall +29.70 %) | yes (rise -15.89 %, fall -18.48 %) |
| NAND2xp33_ASAP7_75t_SL:A | 125 C | yes (rise +36.15 %, fall +30.12 %) | yes (rise -16.46 %, fall -18.81 %) |
| NAND2xp33_ASAP7_75t_SL:B | -40 C | yes (rise +35.03 %, fall +29.01 %) | yes (rise -15.92 %, fall -18.05 %) |
| NAND2xp33_ASAP7_75t_SL:B | 125 C | yes (rise +36.30 %, fall +29.50 %) | yes (rise -16.49 %, fall -18.42 %) |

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
| AOI22xp33_ASAP7_75t_SL:A1 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_SL:A1 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_SL:A2 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_SL:A2 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_SL:B1 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_SL:B1 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_SL:B2 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_SL:B2 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_SL:A1 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_SL:A1 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_SL:A2 | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_SL:A2 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_SL:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_SL:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_SL:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_SL:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_SL:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_SL:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_SL:C | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_SL:C | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_SL:A:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_SL:A:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_SL:A:!B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_SL:A:!B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_SL:B:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_SL:B:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_SL:B:!A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_SL:B:!A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_SL:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_SL:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_SL:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_SL:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_SL:C | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_SL:C | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| BUFx4_ASAP7_75t_SL:A | -40 C | yes | yes | yes | no | yes | yes | yes | no | no |
| BUFx4_ASAP7_75t_SL:A | 125 C | yes | yes | yes | no | yes | yes | yes | no | no |
| INVx1_ASAP7_75t_SL:A | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| INVx1_ASAP7_75t_SL:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_SL:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_SL:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_SL:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_SL:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |

Findings 5, 6 and 7 rest on the search with supply noise alone, which this study runs on `BUFx4_ASAP7_75t_SL:A` only, so they are not judged on the other arcs.

## Causes of the worst cases

For each arc and temperature, the first table gives the point at the end of each delay search, and the second the point at the end of each glitch search. Rails are listed for stages 1 to 4.

### AOI22xp33_ASAP7_75t_SL:A1 at -40 C

Side inputs (A2 * !B1 * B2), corner `tt_cold`. The victim wire takes 116.20 ps rising and 93.61 ps falling from 10 % to 90 %, so the span runs from -116.20 ps to +116.20 ps and a search can reach from -232.40 ps to +232.40 ps. The figure is [arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_cold.svg](arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_cold.svg), and its histograms are also in [arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_cold.txt](arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +94.93 ps (+104.8 %) | {10 10} | rise, fall | +58.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +64.81 ps (+78.9 %) | {01 01} | fall, rise | +29.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -44.19 ps (-48.8 %) | {10 01} | rise, rise | -58.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -38.25 ps (-46.6 %) | {01 10} | fall, fall | -29.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 184.7 mV (29.31 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 167.0 mV (26.50 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_SL:A1 at 125 C

Side inputs (A2 * !B1 * B2), corner `tt_hot`. The victim wire takes 149.12 ps rising and 112.37 ps falling from 10 % to 90 %, so the span runs from -149.12 ps to +149.12 ps and a search can reach from -298.23 ps to +298.23 ps. The figure is [arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_hot.svg](arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_hot.svg), and its histograms are also in [arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_hot.txt](arcs_sl_AOI22xp33_ASAP7_75t_SL_A1_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +113.00 ps (+105.2 %) | {10 10} | rise, fall | +74.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +73.38 ps (+78.0 %) | {01 01} | fall, rise | +37.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -53.22 ps (-49.6 %) | {10 01} | rise, rise | -74.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, fall | -45.15 ps (-48.0 %) | {01 10} | fall, fall | -37.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 182.9 mV (29.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 163.6 mV (25.97 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.5 mV (0.19 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.7 mV (0.12 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### AOI22xp33_ASAP7_75t_SL:A2 at -40 C

Side inputs (A1 * !B1 * B2), corner `tt_cold`. The victim wire takes 114.91 ps rising and 93.64 ps falling from 10 % to 90 %, so the span runs from -114.91 ps to +114.91 ps and a search can reach from -229.82 ps to +229.82 ps. The figure is [arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_cold.svg](arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_cold.svg), and its histograms are also in [arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_cold.txt](arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +94.98 ps (+105.3 %) | {10 10} | rise, fall | +57.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +64.80 ps (+76.9 %) | {01 01} | fall, rise | +28.7 ps | VDD 1.1 0.9 1.1 1 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -44.21 ps (-49.0 %) | {10 01} | rise, rise | -57.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -38.66 ps (-45.9 %) | {01 10} | fall, fall | -28.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 184.9 mV (29.36 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 166.2 mV (26.38 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_SL:A2 at 125 C

Side inputs (A1 * !B1 * B2), corner `tt_hot`. The victim wire takes 147.28 ps rising and 112.33 ps falling from 10 % to 90 %, so the span runs from -147.28 ps to +147.28 ps and a search can reach from -294.57 ps to +294.57 ps. The figure is [arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_hot.svg](arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_hot.svg), and its histograms are also in [arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_hot.txt](arcs_sl_AOI22xp33_ASAP7_75t_SL_A2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +113.32 ps (+105.9 %) | {10 10} | rise, fall | +73.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +75.69 ps (+78.7 %) | {01 01} | fall, rise | +36.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -53.46 ps (-50.0 %) | {10 01} | rise, rise | -73.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -45.62 ps (-47.4 %) | {01 10} | fall, fall | -36.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 184.2 mV (29.23 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 163.0 mV (25.87 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.5 mV (0.20 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.7 mV (0.12 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### AOI22xp33_ASAP7_75t_SL:B1 at -40 C

Side inputs (!A1 * A2 * B2), corner `tt_cold`. The victim wire takes 116.13 ps rising and 92.21 ps falling from 10 % to 90 %, so the span runs from -116.13 ps to +116.13 ps and a search can reach from -232.25 ps to +232.25 ps. The figure is [arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_cold.svg](arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_cold.svg), and its histograms are also in [arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_cold.txt](arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +87.16 ps (+94.8 %) | {10 10} | rise, fall | +58.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +64.86 ps (+79.5 %) | {01 01} | fall, rise | +29.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -45.11 ps (-49.1 %) | {10 01} | rise, rise | -58.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -37.99 ps (-46.6 %) | {01 10} | fall, fall | -29.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 183.5 mV (29.13 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 167.0 mV (26.51 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.05 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_SL:B1 at 125 C

Side inputs (!A1 * A2 * B2), corner `tt_hot`. The victim wire takes 149.05 ps rising and 110.27 ps falling from 10 % to 90 %, so the span runs from -149.05 ps to +149.05 ps and a search can reach from -298.10 ps to +298.10 ps. The figure is [arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_hot.svg](arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_hot.svg), and its histograms are also in [arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_hot.txt](arcs_sl_AOI22xp33_ASAP7_75t_SL_B1_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +108.64 ps (+100.0 %) | {10 10} | rise, fall | +74.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +73.37 ps (+78.5 %) | {01 01} | fall, rise | +37.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -54.30 ps (-50.0 %) | {10 01} | rise, rise | -74.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -44.78 ps (-47.9 %) | {01 10} | fall, fall | -37.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 182.1 mV (28.90 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 165.2 mV (26.22 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.4 mV (0.19 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.8 mV (0.12 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### AOI22xp33_ASAP7_75t_SL:B2 at -40 C

Side inputs (!A1 * A2 * B1), corner `tt_cold`. The victim wire takes 114.84 ps rising and 92.19 ps falling from 10 % to 90 %, so the span runs from -114.84 ps to +114.84 ps and a search can reach from -229.68 ps to +229.68 ps. The figure is [arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_cold.svg](arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_cold.svg), and its histograms are also in [arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_cold.txt](arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +87.10 ps (+95.2 %) | {10 10} | rise, fall | +57.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +64.58 ps (+77.3 %) | {01 01} | fall, rise | +28.7 ps | VDD 1.1 0.9 1.1 1 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -45.05 ps (-49.3 %) | {10 01} | rise, rise | -57.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -38.39 ps (-46.0 %) | {01 10} | fall, fall | -28.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 183.8 mV (29.17 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 166.2 mV (26.39 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.05 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_SL:B2 at 125 C

Side inputs (!A1 * A2 * B1), corner `tt_hot`. The victim wire takes 147.22 ps rising and 110.18 ps falling from 10 % to 90 %, so the span runs from -147.22 ps to +147.22 ps and a search can reach from -294.44 ps to +294.44 ps. The figure is [arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_hot.svg](arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_hot.svg), and its histograms are also in [arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_hot.txt](arcs_sl_AOI22xp33_ASAP7_75t_SL_B2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +108.59 ps (+100.4 %) | {10 10} | rise, fall | +73.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +75.32 ps (+78.9 %) | {01 01} | fall, rise | +36.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -54.45 ps (-50.4 %) | {10 01} | rise, rise | -73.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -45.26 ps (-47.4 %) | {01 10} | fall, fall | -36.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 183.3 mV (29.10 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 164.5 mV (26.11 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.5 mV (0.19 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.8 mV (0.12 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |

### OAI21xp5_ASAP7_75t_SL:A1 at -40 C

Side inputs (!A2 * B), corner `tt_cold`. The victim wire takes 78.96 ps rising and 64.39 ps falling from 10 % to 90 %, so the span runs from -78.96 ps to +78.96 ps and a search can reach from -157.92 ps to +157.92 ps. The figure is [arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_cold.svg](arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_cold.svg), and its histograms are also in [arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_cold.txt](arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +64.99 ps (+91.4 %) | {10 10} | rise, fall | +39.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +45.96 ps (+68.1 %) | {01 01} | fall, rise | +19.7 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -30.11 ps (-42.4 %) | {10 01} | rise, rise | -39.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -26.87 ps (-39.8 %) | {01 10} | fall, fall | -19.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 169.2 mV (26.85 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 150.8 mV (23.93 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.05 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_SL:A1 at 125 C

Side inputs (!A2 * B), corner `tt_hot`. The victim wire takes 100.49 ps rising and 76.98 ps falling from 10 % to 90 %, so the span runs from -100.49 ps to +100.49 ps and a search can reach from -200.99 ps to +200.99 ps. The figure is [arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_hot.svg](arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_hot.svg), and its histograms are also in [arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_hot.txt](arcs_sl_OAI21xp5_ASAP7_75t_SL_A1_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +77.08 ps (+92.2 %) | {10 10} | rise, fall | +50.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +53.11 ps (+69.1 %) | {01 01} | fall, rise | +25.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -36.47 ps (-43.6 %) | {10 01} | rise, rise | -50.2 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -31.38 ps (-40.8 %) | {01 10} | fall, fall | -25.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 168.8 mV (26.80 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 146.8 mV (23.30 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.1 mV (0.14 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.5 mV (0.08 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### OAI21xp5_ASAP7_75t_SL:A2 at -40 C

Side inputs (!A1 * B), corner `tt_cold`. The victim wire takes 78.95 ps rising and 63.33 ps falling from 10 % to 90 %, so the span runs from -78.95 ps to +78.95 ps and a search can reach from -157.91 ps to +157.91 ps. The figure is [arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_cold.svg](arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_cold.svg), and its histograms are also in [arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_cold.txt](arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +60.10 ps (+82.7 %) | {10 10} | rise, fall | +39.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +45.83 ps (+68.4 %) | {01 01} | fall, rise | +19.7 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -30.82 ps (-42.4 %) | {10 01} | rise, rise | -39.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -26.68 ps (-39.8 %) | {01 10} | fall, fall | -19.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 168.2 mV (26.69 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 150.8 mV (23.94 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.05 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_SL:A2 at 125 C

Side inputs (!A1 * B), corner `tt_hot`. The victim wire takes 100.44 ps rising and 75.40 ps falling from 10 % to 90 %, so the span runs from -100.44 ps to +100.44 ps and a search can reach from -200.88 ps to +200.88 ps. The figure is [arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_hot.svg](arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_hot.svg), and its histograms are also in [arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_hot.txt](arcs_sl_OAI21xp5_ASAP7_75t_SL_A2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +74.33 ps (+87.4 %) | {10 10} | rise, fall | +50.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +52.86 ps (+69.2 %) | {01 01} | fall, rise | +25.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -37.30 ps (-43.9 %) | {10 01} | rise, rise | -50.2 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -31.09 ps (-40.7 %) | {01 10} | fall, fall | -25.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 168.0 mV (26.67 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 148.0 mV (23.50 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.1 mV (0.14 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.5 mV (0.08 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |

### OAI21xp5_ASAP7_75t_SL:B at -40 C

Side inputs (A1 * !A2), corner `tt_cold`. The victim wire takes 47.38 ps rising and 64.09 ps falling from 10 % to 90 %, so the span runs from -64.09 ps to +64.09 ps and a search can reach from -128.17 ps to +128.17 ps. The figure is [arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_cold.svg](arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_cold.svg), and its histograms are also in [arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_cold.txt](arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +33.54 ps (+60.2 %) | {10 10} | rise, fall | +16.0 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +44.78 ps (+67.9 %) | {01 01} | fall, rise | +16.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -18.25 ps (-32.8 %) | {10 01} | rise, rise | -32.0 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 8 passes |
| speedup, fall | -26.37 ps (-40.0 %) | {01 10} | fall, fall | -32.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 137.9 mV (21.89 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 151.5 mV (24.05 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_SL:B at 125 C

Side inputs (A1 * !A2), corner `tt_hot`. The victim wire takes 58.68 ps rising and 76.76 ps falling from 10 % to 90 %, so the span runs from -76.76 ps to +76.76 ps and a search can reach from -153.53 ps to +153.53 ps. The figure is [arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_hot.svg](arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_hot.svg), and its histograms are also in [arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_hot.txt](arcs_sl_OAI21xp5_ASAP7_75t_SL_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +40.70 ps (+63.8 %) | {10 10} | rise, fall | +19.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +51.40 ps (+68.1 %) | {01 01} | fall, rise | +38.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -21.89 ps (-34.3 %) | {10 01} | rise, rise | -38.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 8 passes |
| speedup, fall | -29.51 ps (-39.1 %) | {01 10} | fall, fall | -38.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 135.5 mV (21.51 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 147.6 mV (23.42 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.7 mV (0.09 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.5 mV (0.08 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### MAJx2_ASAP7_75t_SL:A at -40 C

Side inputs (B * !C), corner `tt_cold`. The victim wire takes 27.07 ps rising and 24.11 ps falling from 10 % to 90 %, so the span runs from -27.07 ps to +27.07 ps and a search can reach from -54.14 ps to +54.14 ps. The figure is [arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_cold.svg](arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_cold.svg), and its histograms are also in [arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_cold.txt](arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +24.14 ps (+44.8 %) | {01 10} | rise, fall | +20.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +21.43 ps (+38.1 %) | {10 01} | fall, rise | +13.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -6.94 ps (-12.9 %) | {01 01} | rise, rise | -6.8 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 3 passes |
| speedup, fall | -9.82 ps (-17.5 %) | {10 10} | fall, fall | -6.8 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 97.6 mV (15.50 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 114.3 mV (18.14 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### MAJx2_ASAP7_75t_SL:A at 125 C

Side inputs (!B * C), corner `tt_hot`. The victim wire takes 33.41 ps rising and 29.23 ps falling from 10 % to 90 %, so the span runs from -33.41 ps to +33.41 ps and a search can reach from -66.83 ps to +66.83 ps. The figure is [arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_hot.svg](arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_hot.svg), and its histograms are also in [arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_hot.txt](arcs_sl_MAJx2_ASAP7_75t_SL_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +27.60 ps (+44.6 %) | {01 10} | rise, fall | +16.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +22.28 ps (+34.8 %) | {10 01} | fall, rise | +8.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -8.15 ps (-13.2 %) | {01 01} | rise, rise | -8.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0 0 0 0.1 | finished, 4 passes |
| speedup, fall | -10.70 ps (-16.7 %) | {10 10} | fall, fall | -8.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 91.5 mV (14.52 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 111.3 mV (17.66 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_SL:B at -40 C

Side inputs (!A * C), corner `tt_cold`. The victim wire takes 26.91 ps rising and 24.34 ps falling from 10 % to 90 %, so the span runs from -26.91 ps to +26.91 ps and a search can reach from -53.82 ps to +53.82 ps. The figure is [arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_cold.svg](arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_cold.svg), and its histograms are also in [arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_cold.txt](arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +24.20 ps (+43.5 %) | {01 10} | rise, fall | +20.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +23.73 ps (+42.7 %) | {10 01} | fall, rise | +13.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -6.89 ps (-12.4 %) | {01 01} | rise, rise | -6.7 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 3 passes |
| speedup, fall | -10.40 ps (-18.7 %) | {10 10} | fall, fall | -6.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 97.6 mV (15.50 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 114.3 mV (18.14 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### MAJx2_ASAP7_75t_SL:B at 125 C

Side inputs (!A * C), corner `tt_hot`. The victim wire takes 33.60 ps rising and 29.30 ps falling from 10 % to 90 %, so the span runs from -33.60 ps to +33.60 ps and a search can reach from -67.19 ps to +67.19 ps. The figure is [arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_hot.svg](arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_hot.svg), and its histograms are also in [arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_hot.txt](arcs_sl_MAJx2_ASAP7_75t_SL_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +27.90 ps (+43.7 %) | {01 10} | rise, fall | +16.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +23.83 ps (+37.2 %) | {10 01} | fall, rise | +8.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -8.25 ps (-12.9 %) | {01 01} | rise, rise | -8.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0 0 0 0.1 | finished, 4 passes |
| speedup, fall | -11.09 ps (-17.3 %) | {10 10} | fall, fall | -8.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 91.5 mV (14.52 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 111.3 mV (17.66 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_SL:C at -40 C

Side inputs (!A * B), corner `tt_cold`. The victim wire takes 26.90 ps rising and 24.05 ps falling from 10 % to 90 %, so the span runs from -26.90 ps to +26.90 ps and a search can reach from -53.80 ps to +53.80 ps. The figure is [arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_cold.svg](arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_cold.svg), and its histograms are also in [arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_cold.txt](arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +24.92 ps (+47.2 %) | {01 10} | rise, fall | +20.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +22.89 ps (+41.2 %) | {10 01} | fall, rise | +13.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -7.13 ps (-13.5 %) | {01 01} | rise, rise | -6.7 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 3 passes |
| speedup, fall | -10.24 ps (-18.4 %) | {10 10} | fall, fall | -6.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 97.6 mV (15.49 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 114.3 mV (18.14 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### MAJx2_ASAP7_75t_SL:C at 125 C

Side inputs (A * !B), corner `tt_hot`. The victim wire takes 33.41 ps rising and 29.34 ps falling from 10 % to 90 %, so the span runs from -33.41 ps to +33.41 ps and a search can reach from -66.81 ps to +66.81 ps. The figure is [arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_hot.svg](arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_hot.svg), and its histograms are also in [arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_hot.txt](arcs_sl_MAJx2_ASAP7_75t_SL_C_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +28.28 ps (+46.6 %) | {01 10} | rise, fall | +16.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +23.14 ps (+36.3 %) | {10 01} | fall, rise | +8.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -8.46 ps (-13.9 %) | {01 01} | rise, rise | -8.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0 0 0 0.1 | finished, 4 passes |
| speedup, fall | -10.94 ps (-17.1 %) | {10 10} | fall, fall | -8.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 91.4 mV (14.51 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 111.3 mV (17.66 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_SL:A:B at -40 C

Side inputs B, corner `tt_cold`. The victim wire takes 81.14 ps rising and 64.92 ps falling from 10 % to 90 %, so the span runs from -81.14 ps to +81.14 ps and a search can reach from -162.28 ps to +162.28 ps. The figure is [arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_cold.svg](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_cold.svg), and its histograms are also in [arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_cold.txt](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +65.35 ps (+90.4 %) | {10 10} | rise, fall | +40.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +45.86 ps (+69.5 %) | {01 01} | fall, rise | +20.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -30.50 ps (-42.2 %) | {10 01} | rise, rise | -40.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -26.68 ps (-40.4 %) | {01 10} | fall, fall | -20.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 167.6 mV (26.60 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 150.9 mV (23.96 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_SL:A:B at 125 C

Side inputs B, corner `tt_hot`. The victim wire takes 103.72 ps rising and 77.80 ps falling from 10 % to 90 %, so the span runs from -103.72 ps to +103.72 ps and a search can reach from -207.45 ps to +207.45 ps. The figure is [arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_hot.svg](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_hot.svg), and its histograms are also in [arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_hot.txt](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +77.42 ps (+91.0 %) | {10 10} | rise, fall | +51.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +51.04 ps (+67.7 %) | {01 01} | fall, rise | +25.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -36.86 ps (-43.3 %) | {10 01} | rise, rise | -51.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -31.13 ps (-41.3 %) | {01 10} | fall, fall | -25.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 166.0 mV (26.35 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 146.7 mV (23.29 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.0 mV (0.14 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.5 mV (0.08 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### XOR2xp5_ASAP7_75t_SL:A:!B at -40 C

Side inputs !B, corner `tt_cold`. The victim wire takes 79.57 ps rising and 38.46 ps falling from 10 % to 90 %, so the span runs from -79.57 ps to +79.57 ps and a search can reach from -159.14 ps to +159.14 ps. The figure is [arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_cold.svg](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_cold.svg), and its histograms are also in [arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_cold.txt](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +71.04 ps (+91.2 %) | {01 10} | rise, fall | +39.8 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +32.36 ps (+54.3 %) | {10 01} | fall, rise | +19.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -22.71 ps (-29.2 %) | {01 01} | rise, rise | -19.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -14.16 ps (-23.8 %) | {10 10} | fall, fall | -19.9 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 124.6 mV (19.79 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 169.5 mV (26.91 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.4 mV (0.05 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### XOR2xp5_ASAP7_75t_SL:A:!B at 125 C

Side inputs !B, corner `tt_hot`. The victim wire takes 101.66 ps rising and 44.96 ps falling from 10 % to 90 %, so the span runs from -101.66 ps to +101.66 ps and a search can reach from -203.32 ps to +203.32 ps. The figure is [arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_hot.svg](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_hot.svg), and its histograms are also in [arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_hot.txt](arcs_sl_XOR2xp5_ASAP7_75t_SL_A_notB_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +85.39 ps (+92.8 %) | {01 10} | rise, fall | +50.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +32.18 ps (+47.4 %) | {10 01} | fall, rise | +25.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -29.52 ps (-32.1 %) | {01 01} | rise, rise | -25.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 8 passes |
| speedup, fall | -16.04 ps (-23.6 %) | {10 10} | fall, fall | -25.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 120.1 mV (19.06 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 169.5 mV (26.90 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 1.1 mV (0.14 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

The glitch points file holds a larger receiver output peak with the victim input low than the search's end: 0.3 mV in part `glitch_search_input` with the aggressor wire rise, VDD 0.9 0.9 1.1 1.1 / ground 0.1 0 0 0.1.

### XOR2xp5_ASAP7_75t_SL:B:A at -40 C

Side inputs A, corner `tt_cold`. The victim wire takes 79.92 ps rising and 65.19 ps falling from 10 % to 90 %, so the span runs from -79.92 ps to +79.92 ps and a search can reach from -159.83 ps to +159.83 ps. The figure is [arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_cold.svg](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_cold.svg), and its histograms are also in [arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_cold.txt](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +65.37 ps (+90.8 %) | {10 10} | rise, fall | +40.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +46.26 ps (+67.9 %) | {01 01} | fall, rise | +20.0 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -30.43 ps (-42.3 %) | {10 01} | rise, rise | -40.0 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -27.05 ps (-39.7 %) | {01 10} | fall, fall | -20.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 167.7 mV (26.62 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 150.2 mV (23.85 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_SL:B:A at 125 C

Side inputs A, corner `tt_hot`. The victim wire takes 101.93 ps rising and 77.93 ps falling from 10 % to 90 %, so the span runs from -101.93 ps to +101.93 ps and a search can reach from -203.86 ps to +203.86 ps. The figure is [arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_hot.svg](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_hot.svg), and its histograms are also in [arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_hot.txt](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +77.56 ps (+91.6 %) | {10 10} | rise, fall | +51.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +53.44 ps (+68.9 %) | {01 01} | fall, rise | +25.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -36.91 ps (-43.6 %) | {10 01} | rise, rise | -51.0 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -31.60 ps (-40.8 %) | {01 10} | fall, fall | -25.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 167.5 mV (26.58 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 146.1 mV (23.20 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.1 mV (0.14 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.5 mV (0.08 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### XOR2xp5_ASAP7_75t_SL:B:!A at -40 C

Side inputs !A, corner `tt_cold`. The victim wire takes 80.74 ps rising and 38.52 ps falling from 10 % to 90 %, so the span runs from -80.74 ps to +80.74 ps and a search can reach from -161.47 ps to +161.47 ps. The figure is [arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_cold.svg](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_cold.svg), and its histograms are also in [arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_cold.txt](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +71.27 ps (+92.7 %) | {01 10} | rise, fall | +40.4 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +31.38 ps (+52.0 %) | {10 01} | fall, rise | +20.2 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -22.91 ps (-29.8 %) | {01 01} | rise, rise | -20.2 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -13.85 ps (-22.9 %) | {10 10} | fall, fall | -20.2 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 124.7 mV (19.79 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 168.0 mV (26.67 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### XOR2xp5_ASAP7_75t_SL:B:!A at 125 C

Side inputs !A, corner `tt_hot`. The victim wire takes 103.40 ps rising and 45.10 ps falling from 10 % to 90 %, so the span runs from -103.40 ps to +103.40 ps and a search can reach from -206.80 ps to +206.80 ps. The figure is [arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_hot.svg](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_hot.svg), and its histograms are also in [arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_hot.txt](arcs_sl_XOR2xp5_ASAP7_75t_SL_B_notA_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +85.52 ps (+94.0 %) | {01 10} | rise, fall | +51.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +31.63 ps (+46.0 %) | {10 01} | fall, rise | +0.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 3 passes |
| speedup, rise | -29.80 ps (-32.8 %) | {01 01} | rise, rise | -25.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 8 passes |
| speedup, fall | -16.27 ps (-23.7 %) | {10 10} | fall, fall | -25.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 120.1 mV (19.06 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 167.6 mV (26.60 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 1.1 mV (0.14 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

The glitch points file holds a larger receiver output peak with the victim input low than the search's end: 0.3 mV in part `glitch_search_input` with the aggressor wire rise, VDD 0.9 0.9 1.1 1.1 / ground 0.1 0 0 0.1.

### NAND3xp33_ASAP7_75t_SL:A at -40 C

Side inputs (B * C), corner `tt_cold`. The victim wire takes 64.41 ps rising and 88.92 ps falling from 10 % to 90 %, so the span runs from -88.92 ps to +88.92 ps and a search can reach from -177.84 ps to +177.84 ps. The figure is [arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_cold.svg](arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_cold.svg), and its histograms are also in [arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_cold.txt](arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +46.76 ps (+70.8 %) | {10 10} | rise, fall | +22.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +64.91 ps (+81.1 %) | {01 01} | fall, rise | +44.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -24.65 ps (-37.3 %) | {10 01} | rise, rise | -44.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 8 passes |
| speedup, fall | -36.62 ps (-45.8 %) | {01 10} | fall, fall | -44.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 156.5 mV (24.84 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 164.7 mV (26.15 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_SL:A at 125 C

Side inputs (B * C), corner `tt_hot`. The victim wire takes 80.14 ps rising and 107.69 ps falling from 10 % to 90 %, so the span runs from -107.69 ps to +107.69 ps and a search can reach from -215.38 ps to +215.38 ps. The figure is [arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_hot.svg](arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_hot.svg), and its histograms are also in [arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_hot.txt](arcs_sl_NAND3xp33_ASAP7_75t_SL_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +57.10 ps (+74.8 %) | {10 10} | rise, fall | +26.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +74.32 ps (+80.7 %) | {01 01} | fall, rise | +53.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -29.99 ps (-39.3 %) | {10 01} | rise, rise | -26.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -41.18 ps (-44.7 %) | {01 10} | fall, fall | -53.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 156.1 mV (24.77 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 163.3 mV (25.92 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.9 mV (0.12 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.7 mV (0.12 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### NAND3xp33_ASAP7_75t_SL:B at -40 C

Side inputs (A * C), corner `tt_cold`. The victim wire takes 65.94 ps rising and 88.94 ps falling from 10 % to 90 %, so the span runs from -88.94 ps to +88.94 ps and a search can reach from -177.87 ps to +177.87 ps. The figure is [arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_cold.svg](arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_cold.svg), and its histograms are also in [arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_cold.txt](arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +47.03 ps (+70.4 %) | {10 10} | rise, fall | +22.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +62.66 ps (+79.2 %) | {01 01} | fall, rise | +44.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -24.99 ps (-37.4 %) | {10 01} | rise, rise | -44.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 8 passes |
| speedup, fall | -35.60 ps (-45.0 %) | {01 10} | fall, fall | -44.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 156.7 mV (24.88 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 165.3 mV (26.23 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_SL:B at 125 C

Side inputs (A * C), corner `tt_hot`. The victim wire takes 82.23 ps rising and 107.76 ps falling from 10 % to 90 %, so the span runs from -107.76 ps to +107.76 ps and a search can reach from -215.52 ps to +215.52 ps. The figure is [arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_hot.svg](arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_hot.svg), and its histograms are also in [arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_hot.txt](arcs_sl_NAND3xp33_ASAP7_75t_SL_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +57.50 ps (+74.5 %) | {10 10} | rise, fall | +26.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +69.81 ps (+76.5 %) | {01 01} | fall, rise | +53.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -30.33 ps (-39.3 %) | {10 01} | rise, rise | -53.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 7 passes |
| speedup, fall | -40.08 ps (-43.9 %) | {01 10} | fall, fall | -53.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 155.1 mV (24.61 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 163.8 mV (25.99 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.9 mV (0.11 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.8 mV (0.12 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### NAND3xp33_ASAP7_75t_SL:C at -40 C

Side inputs (A * B), corner `tt_cold`. The victim wire takes 67.19 ps rising and 88.81 ps falling from 10 % to 90 %, so the span runs from -88.81 ps to +88.81 ps and a search can reach from -177.61 ps to +177.61 ps. The figure is [arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_cold.svg](arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_cold.svg), and its histograms are also in [arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_cold.txt](arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +47.17 ps (+69.8 %) | {10 10} | rise, fall | +22.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +65.65 ps (+84.0 %) | {01 01} | fall, rise | +44.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -25.35 ps (-37.5 %) | {10 01} | rise, rise | -44.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 8 passes |
| speedup, fall | -34.55 ps (-44.2 %) | {01 10} | fall, fall | -44.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 156.7 mV (24.88 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 165.5 mV (26.27 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_SL:C at 125 C

Side inputs (A * B), corner `tt_hot`. The victim wire takes 84.04 ps rising and 107.68 ps falling from 10 % to 90 %, so the span runs from -107.68 ps to +107.68 ps and a search can reach from -215.37 ps to +215.37 ps. The figure is [arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_hot.svg](arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_hot.svg), and its histograms are also in [arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_hot.txt](arcs_sl_NAND3xp33_ASAP7_75t_SL_C_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +57.78 ps (+74.0 %) | {10 10} | rise, fall | +26.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +70.93 ps (+78.5 %) | {01 01} | fall, rise | +26.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -30.76 ps (-39.4 %) | {10 01} | rise, rise | -53.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 7 passes |
| speedup, fall | -39.43 ps (-43.6 %) | {01 10} | fall, fall | -26.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 155.0 mV (24.60 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 164.0 mV (26.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.9 mV (0.11 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.8 mV (0.12 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### BUFx4_ASAP7_75t_SL:A at -40 C

The arc has no side inputs, corner `tt_cold`. The victim wire takes 18.71 ps rising and 17.41 ps falling from 10 % to 90 %, so the span runs from -18.71 ps to +18.71 ps and a search can reach from -37.42 ps to +37.42 ps. The figure is [arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_cold.svg](arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_cold.svg), and its histograms are also in [arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_cold.txt](arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +16.05 ps (+31.7 %) | {01 10} | rise, fall | +14.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +15.23 ps (+29.4 %) | {10 01} | fall, rise | +9.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -3.74 ps (-7.4 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 2 passes |
| speedup, fall | -7.03 ps (-13.6 %) | {10 10} | fall, fall | -4.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| slowdown, rise, supply noise alone | +7.82 ps (+15.5 %) | {01 10} | rise, fall | +9.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 7 passes |
| slowdown, fall, supply noise alone | +9.86 ps (+19.0 %) | {10 01} | fall, rise | +4.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 6 passes |
| speedup, rise, supply noise alone | -3.73 ps (-7.4 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0 | finished, 4 passes |
| speedup, fall, supply noise alone | -6.88 ps (-13.3 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 75.2 mV (11.94 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 88.2 mV (14.00 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.1 mV (0.02 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### BUFx4_ASAP7_75t_SL:A at 125 C

The arc has no side inputs, corner `tt_hot`. The victim wire takes 23.15 ps rising and 21.78 ps falling from 10 % to 90 %, so the span runs from -23.15 ps to +23.15 ps and a search can reach from -46.30 ps to +46.30 ps. The figure is [arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_hot.svg](arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_hot.svg), and its histograms are also in [arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_hot.txt](arcs_sl_BUFx4_ASAP7_75t_SL_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +17.68 ps (+30.9 %) | {01 10} | rise, fall | +11.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +15.12 ps (+25.4 %) | {10 01} | fall, rise | +5.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -4.11 ps (-7.2 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 2 passes |
| speedup, fall | -7.57 ps (-12.7 %) | {10 10} | fall, fall | -5.8 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| slowdown, rise, supply noise alone | +9.59 ps (+16.8 %) | {01 10} | rise, fall | +11.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 7 passes |
| slowdown, fall, supply noise alone | +9.87 ps (+16.6 %) | {10 01} | fall, rise | +5.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 6 passes |
| speedup, rise, supply noise alone | -4.15 ps (-7.3 %) | {01 01} | rise, rise | -5.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 6 passes |
| speedup, fall, supply noise alone | -7.18 ps (-12.1 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 68.6 mV (10.89 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 83.7 mV (13.28 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| receiver output | high | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

The points file holds a worse speedup on the rise edge than the search's end: -4.15 ps in part `supply_speedup` at rise, rise, -5.8 ps VDD 1.1 0.9 1.1 0.9 / ground 0 0 0 0.

### INVx1_ASAP7_75t_SL:A at -40 C

The arc has no side inputs, corner `tt_cold`. The victim wire takes 45.09 ps rising and 38.39 ps falling from 10 % to 90 %, so the span runs from -45.09 ps to +45.09 ps and a search can reach from -90.19 ps to +90.19 ps. The figure is [arcs_sl_INVx1_ASAP7_75t_SL_A_tt_cold.svg](arcs_sl_INVx1_ASAP7_75t_SL_A_tt_cold.svg), and its histograms are also in [arcs_sl_INVx1_ASAP7_75t_SL_A_tt_cold.txt](arcs_sl_INVx1_ASAP7_75t_SL_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +34.11 ps (+62.7 %) | {10 10} | rise, fall | +22.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +30.73 ps (+58.6 %) | {01 01} | fall, rise | +22.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -18.47 ps (-34.0 %) | {10 01} | rise, rise | -22.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -17.92 ps (-34.2 %) | {01 10} | fall, fall | -22.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 140.6 mV (22.31 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 122.4 mV (19.43 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 2 passes |

### INVx1_ASAP7_75t_SL:A at 125 C

The arc has no side inputs, corner `tt_hot`. The victim wire takes 55.62 ps rising and 44.13 ps falling from 10 % to 90 %, so the span runs from -55.62 ps to +55.62 ps and a search can reach from -111.24 ps to +111.24 ps. The figure is [arcs_sl_INVx1_ASAP7_75t_SL_A_tt_hot.svg](arcs_sl_INVx1_ASAP7_75t_SL_A_tt_hot.svg), and its histograms are also in [arcs_sl_INVx1_ASAP7_75t_SL_A_tt_hot.txt](arcs_sl_INVx1_ASAP7_75t_SL_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +41.12 ps (+65.9 %) | {10 10} | rise, fall | +27.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +33.34 ps (+56.5 %) | {01 01} | fall, rise | +13.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -21.86 ps (-35.1 %) | {10 01} | rise, rise | -27.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -19.36 ps (-32.8 %) | {01 10} | fall, fall | -13.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 139.1 mV (22.09 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 117.8 mV (18.70 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.7 mV (0.09 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.3 mV (0.04 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### NAND2xp33_ASAP7_75t_SL:A at -40 C

Side inputs B, corner `tt_cold`. The victim wire takes 121.95 ps rising and 89.70 ps falling from 10 % to 90 %, so the span runs from -121.95 ps to +121.95 ps and a search can reach from -243.89 ps to +243.89 ps. The figure is [arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_cold.svg](arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_cold.svg), and its histograms are also in [arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_cold.txt](arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +90.75 ps (+94.2 %) | {10 10} | rise, fall | +61.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +64.90 ps (+81.2 %) | {01 01} | fall, rise | +30.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -49.19 ps (-51.1 %) | {10 01} | rise, rise | -61.0 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -38.16 ps (-47.7 %) | {01 10} | fall, fall | -30.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 186.3 mV (29.57 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 170.4 mV (27.05 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.05 0.1 0 0.1 | finished, 5 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND2xp33_ASAP7_75t_SL:A at 125 C

Side inputs B, corner `tt_hot`. The victim wire takes 153.35 ps rising and 107.15 ps falling from 10 % to 90 %, so the span runs from -153.35 ps to +153.35 ps and a search can reach from -306.70 ps to +306.70 ps. The figure is [arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_hot.svg](arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_hot.svg), and its histograms are also in [arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_hot.txt](arcs_sl_NAND2xp33_ASAP7_75t_SL_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +111.31 ps (+98.4 %) | {10 10} | rise, fall | +76.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +73.20 ps (+80.0 %) | {01 01} | fall, rise | +38.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -58.79 ps (-52.0 %) | {10 01} | rise, rise | -76.7 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -44.68 ps (-48.8 %) | {01 10} | fall, fall | -38.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 184.8 mV (29.33 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 168.5 mV (26.75 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.5 mV (0.20 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.8 mV (0.13 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

### NAND2xp33_ASAP7_75t_SL:B at -40 C

Side inputs A, corner `tt_cold`. The victim wire takes 120.19 ps rising and 89.74 ps falling from 10 % to 90 %, so the span runs from -120.19 ps to +120.19 ps and a search can reach from -240.39 ps to +240.39 ps. The figure is [arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_cold.svg](arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_cold.svg), and its histograms are also in [arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_cold.txt](arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +90.75 ps (+94.9 %) | {10 10} | rise, fall | +60.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +64.32 ps (+78.6 %) | {01 01} | fall, rise | +30.0 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -49.02 ps (-51.2 %) | {10 01} | rise, rise | -60.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -38.50 ps (-47.0 %) | {01 10} | fall, fall | -30.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 186.6 mV (29.61 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 169.6 mV (26.93 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND2xp33_ASAP7_75t_SL:B at 125 C

Side inputs A, corner `tt_hot`. The victim wire takes 150.89 ps rising and 107.12 ps falling from 10 % to 90 %, so the span runs from -150.89 ps to +150.89 ps and a search can reach from -301.78 ps to +301.78 ps. The figure is [arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_hot.svg](arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_hot.svg), and its histograms are also in [arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_hot.txt](arcs_sl_NAND2xp33_ASAP7_75t_SL_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +111.34 ps (+99.0 %) | {10 10} | rise, fall | +75.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +74.42 ps (+79.6 %) | {01 01} | fall, rise | +37.7 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -58.81 ps (-52.3 %) | {10 01} | rise, rise | -75.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -45.11 ps (-48.3 %) | {01 10} | fall, fall | -37.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 186.4 mV (29.58 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 167.8 mV (26.63 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 1.6 mV (0.20 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.8 mV (0.13 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |

## Points without a value

Every point has a value.

## Several output crossings

6 measured point(s) had a receiver output that crossed its threshold more than once, and their delay runs to the last crossing. At most 10 are listed for each arc, and the points file flags every one.

- AOI22xp33_ASAP7_75t_SL:B2 at 125 C, search_slowdown: rise, fall +73.6 ps, VDD 0.9 1 1.1 1.1 / ground 0 0.1 0 0.1: +68.17 ps, 3 crossings
- AOI22xp33_ASAP7_75t_SL:B2 at 125 C, search_slowdown: rise, fall +73.6 ps, VDD 0.9 1 1.1 0.9 / ground 0 0.1 0 0.1: +68.69 ps, 3 crossings
- NAND2xp33_ASAP7_75t_SL:A at -40 C, search_slowdown: rise, fall +61.0 ps, VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1: +61.74 ps, 3 crossings
- NAND2xp33_ASAP7_75t_SL:A at -40 C, search_slowdown: rise, fall +61.0 ps, VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1: +62.04 ps, 3 crossings
- NAND2xp33_ASAP7_75t_SL:B at -40 C, search_slowdown: rise, fall +60.1 ps, VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1: +66.09 ps, 3 crossings
- NAND2xp33_ASAP7_75t_SL:B at -40 C, search_slowdown: rise, fall +60.1 ps, VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1: +66.31 ps, 3 crossings

## Faults

Every search finished, and no arc stopped.
