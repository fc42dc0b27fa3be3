# Coupled-path study `arcs_l`

Written by `./target/release/prong noise --study studies/arcs_l.toml --report reports/noise --report-only` (PRONG 0.1.0, commit 9ee7807eab47). Do not edit; run the command again.

## Design

Each victim arc drives a 20 um M2 wire of three pi segments into a BUFx4 receiver loaded with 10 fF. An aggressor path of the same form, driven by BUFx4, runs beside it with a 0.5 fF capacitor at each of the four wire nodes. Every gate has its own VDD and ground source, and the rails are listed for stages 1 to 4: victim driver, victim receiver, aggressor driver and aggressor receiver. Each stage's VDD is 0.9, 1 or 1.1 times nominal, and its ground is 0, 0.05 or 0.1 times nominal VDD. Inputs are the driver waveform at 20 ps, and every transient runs with `.option noopiter klu abstol=1e-9`. A victim pin with side inputs is studied in the side state that its label names (`CELL:PIN:WHEN`), or else in the state with the slowest nominal path. `prong noise --states` gives every sensitising state of a pin a label of its own.

The delay runs from the victim input's 50 % crossing to the last crossing of the receiver output, in its final direction, at the middle of the receiver's own rails. A change is that delay less the nominal delay of the same edge (quiet-low aggressor, nominal rails), so a slowdown is positive. The reference writes a slowdown as a negative variation, so compare magnitudes.

Edges and patterns are those of the wires, and an input pattern is written as the reference writes it, {victim aggressor} with 01 rising. The span holds 9 skews from minus to plus the victim wire's 10 % to 90 % transition at nominal rails. The aggressor is placed so that both wires cross together at the middle skew (0 ps).

For each arc and temperature, every pattern and skew of the span is run at nominal rails, followed by a sample of 200 points drawn with seed 20261220. Both stay inside the span. Then, for each objective (the worst slowdown and the worst speedup) and each victim edge, a search starts from the sample's worst point of that edge. A search never moves to the other edge. Each pass measures the neighbours of the current point, which differ from it in one factor (another pattern, another skew of the span, or one rail at another level), and moves to the worst of them. A point inside the span has 27 neighbours. Passes repeat until no neighbour is worse, at most 10 from each start.

From an end of the span the skew may also step past it, one step at a time, up to twice the span. A worst past the span is marked as such. A worst still at twice the span is marked as at the search's limit, because a worse point may lie beyond it.

Each point runs in its own window. The earlier of its two input edges starts at the settle time (50 ps) and the other follows at the point's skew. The transient stops after the later edge by the slower nominal path delay, the largest slowdown measured in the stages before the point's own (none for the nominal runs, the nominal runs for the sample, and every stage so far for each search pass), and a margin of the whole input edge and twice the slower tail of the receiver output from its middle crossing to within 2 % of its rail. A glitch point stops after its aggressor edge by the slower nominal path delay and the margin. A delay point whose receiver output, or a glitch point whose victim wire, lies more than 2 % of its swing from its final level at the stop time runs again with its window doubled, and then four times as long, and one still unsettled then has no value.

For the reference's case of supply noise alone, the same searches run again on `BUFx4_ASAP7_75t_L:A` with every ground at 0, starting from the worst points at nominal rails.

Glitch runs hold the victim input low or high while the aggressor wire rises or falls. The four cases at nominal rails run first, then a glitch sample of 40 points over both levels, both aggressor edges and the rails, drawn with the same seed. For each quiet level, one search looks for the largest peak at the receiver input and another for the largest peak at the receiver output, each from the glitch sample's largest of that level. They make the same moves less the level (the aggressor edge, or one rail at another level) and have the same pass limit. A peak is measured from the node's level when the aggressor edge starts, towards the other rail. It is given in mV and as a share of the receiver's own VDD, which is the VDD of stage 2 at that point.

A point whose transient fails is run again with rung 1 `.option noopiter abstol=1e-9`, then rung 2 `.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5`, then rung 3 `.option klu abstol=1e-9 rshunt=1e11`, in that order. Every rung refuses a start that ngspice reaches only through its transient operating point, and the points file names the rung that served (rung 0 is the study's own options). A point that fails every rung has no value.

A search that reaches its pass limit or meets a neighbour without a value is unfinished. Its best point so far is still reported, marked UNFINISHED, and `prong noise` then exits with a failure.

## Run

This report was rebuilt from the points files by `./target/release/prong noise --study studies/arcs_l.toml --report reports/noise --report-only` (PRONG 0.1.0, commit 9ee7807eab47), so it has no wall time of its own.
The arcs were run by these commands:

- `.../prong noise --study studies/arcs_l.toml --victims AOI22xp33_ASAP7_75t_L:A1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims AOI22xp33_ASAP7_75t_L:A1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims AOI22xp33_ASAP7_75t_L:A2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims AOI22xp33_ASAP7_75t_L:A2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims AOI22xp33_ASAP7_75t_L:B1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims AOI22xp33_ASAP7_75t_L:B1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims AOI22xp33_ASAP7_75t_L:B2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims AOI22xp33_ASAP7_75t_L:B2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims OAI21xp5_ASAP7_75t_L:A1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims OAI21xp5_ASAP7_75t_L:A1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims OAI21xp5_ASAP7_75t_L:A2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims OAI21xp5_ASAP7_75t_L:A2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims OAI21xp5_ASAP7_75t_L:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims OAI21xp5_ASAP7_75t_L:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims MAJx2_ASAP7_75t_L:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims MAJx2_ASAP7_75t_L:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims MAJx2_ASAP7_75t_L:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims MAJx2_ASAP7_75t_L:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims MAJx2_ASAP7_75t_L:C --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims MAJx2_ASAP7_75t_L:C --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims XOR2xp5_ASAP7_75t_L:A:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims XOR2xp5_ASAP7_75t_L:A:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims XOR2xp5_ASAP7_75t_L:A:!B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims XOR2xp5_ASAP7_75t_L:A:!B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims XOR2xp5_ASAP7_75t_L:B:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims XOR2xp5_ASAP7_75t_L:B:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims XOR2xp5_ASAP7_75t_L:B:!A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims XOR2xp5_ASAP7_75t_L:B:!A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND3xp33_ASAP7_75t_L:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND3xp33_ASAP7_75t_L:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND3xp33_ASAP7_75t_L:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND3xp33_ASAP7_75t_L:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND3xp33_ASAP7_75t_L:C --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND3xp33_ASAP7_75t_L:C --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims BUFx4_ASAP7_75t_L:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims BUFx4_ASAP7_75t_L:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims INVx1_ASAP7_75t_L:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims INVx1_ASAP7_75t_L:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND2xp33_ASAP7_75t_L:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND2xp33_ASAP7_75t_L:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND2xp33_ASAP7_75t_L:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)
- `.../prong noise --study studies/arcs_l.toml --victims NAND2xp33_ASAP7_75t_L:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 04f300ef9ac8), 1 arc(s)

The arcs' own times add up to 14209 s.

They ran 42145 transients, retries and longer windows included. 0 point(s) have no value, 478 were measured on a retry, and 774 ran again with a longer window.

## Results

Rise and fall are the victim wire's edges, and each worst is the end of its search. Each glitch peak is the largest that its search found, with the victim input held low or high, in mV and in % of the receiver's own VDD. A figure holds the histograms of the sample's delay change and of the glitch sample's peak at the receiver input.

| Victim | Temperature | Side inputs | Nominal delay rise / fall (ps) | Slowdown, rise | Slowdown, fall | Speedup, rise | Speedup, fall | Receiver input, input low | Receiver input, input high | Receiver output, input low | Receiver output, input high | Searches | Transients | No value | Retried | Longer window | Time (s) | Figure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_L:A1 | -40 C | (A2 * !B1 * B2) | 112.52 / 99.91 | +125.65 ps (+111.7 %) | +87.63 ps (+87.7 %) | -52.62 ps (-46.8 %) | -44.59 ps (-44.6 %) | 190.3 mV (30.21 %) | 170.1 mV (27.00 %) | 0.2 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 927 | 0 | 2 | 29 | 324 | [figure](arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_L:A1 | 125 C | (A2 * !B1 * B2) | 129.89 / 110.88 | +145.42 ps (+112.0 %) | +92.41 ps (+83.3 %) | -62.79 ps (-48.3 %) | -51.47 ps (-46.4 %) | 189.3 mV (30.05 %) | 167.9 mV (26.64 %) | 0.6 mV (0.08 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1097 | 0 | 4 | 105 | 381 | [figure](arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_L:A2 | -40 C | (A1 * !B1 * B2) | 112.08 / 101.72 | +125.63 ps (+112.1 %) | +81.16 ps (+79.8 %) | -52.56 ps (-46.9 %) | -45.53 ps (-44.8 %) | 190.3 mV (30.21 %) | 168.7 mV (26.78 %) | 0.2 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 893 | 0 | 5 | 29 | 310 | [figure](arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_L:A2 | 125 C | (A1 * !B1 * B2) | 129.43 / 112.75 | +145.27 ps (+112.2 %) | +88.98 ps (+78.9 %) | -62.95 ps (-48.6 %) | -52.19 ps (-46.3 %) | 190.2 mV (30.19 %) | 166.9 mV (26.49 %) | 0.6 mV (0.08 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1150 | 0 | 9 | 105 | 403 | [figure](arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_L:B1 | -40 C | (!A1 * A2 * B2) | 113.48 / 99.26 | +110.95 ps (+97.8 %) | +87.78 ps (+88.4 %) | -53.65 ps (-47.3 %) | -44.36 ps (-44.7 %) | 188.5 mV (29.92 %) | 170.1 mV (27.01 %) | 0.2 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 923 | 0 | 8 | 27 | 310 | [figure](arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_L:B1 | 125 C | (!A1 * A2 * B2) | 130.80 / 110.14 | +133.95 ps (+102.4 %) | +92.42 ps (+83.9 %) | -63.97 ps (-48.9 %) | -51.11 ps (-46.4 %) | 188.2 mV (29.88 %) | 168.6 mV (26.76 %) | 0.6 mV (0.08 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1093 | 0 | 8 | 105 | 364 | [figure](arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_L:B2 | -40 C | (!A1 * A2 * B1) | 112.91 / 100.97 | +111.05 ps (+98.3 %) | +80.79 ps (+80.0 %) | -53.51 ps (-47.4 %) | -45.28 ps (-44.9 %) | 188.5 mV (29.92 %) | 168.7 mV (26.78 %) | 0.2 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 944 | 0 | 4 | 28 | 323 | [figure](arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_L:B2 | 125 C | (!A1 * A2 * B1) | 130.19 / 111.88 | +134.07 ps (+103.0 %) | +88.64 ps (+79.2 %) | -64.01 ps (-49.2 %) | -51.83 ps (-46.3 %) | 189.1 mV (30.01 %) | 167.6 mV (26.60 %) | 0.6 mV (0.08 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1143 | 0 | 10 | 105 | 422 | [figure](arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_L:A1 | -40 C | (!A2 * B) | 87.97 / 81.43 | +86.94 ps (+98.8 %) | +59.39 ps (+72.9 %) | -35.96 ps (-40.9 %) | -31.60 ps (-38.8 %) | 174.2 mV (27.66 %) | 152.8 mV (24.26 %) | 0.2 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 925 | 0 | 9 | 0 | 286 | [figure](arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_L:A1 | 125 C | (!A2 * B) | 100.77 / 90.28 | +99.42 ps (+98.7 %) | +62.84 ps (+69.6 %) | -42.63 ps (-42.3 %) | -35.92 ps (-39.8 %) | 175.0 mV (27.78 %) | 150.4 mV (23.87 %) | 0.5 mV (0.07 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1044 | 0 | 16 | 0 | 338 | [figure](arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_L:A2 | -40 C | (!A1 * B) | 89.22 / 80.95 | +77.16 ps (+86.5 %) | +59.19 ps (+73.1 %) | -36.74 ps (-41.2 %) | -31.41 ps (-38.8 %) | 172.6 mV (27.40 %) | 152.8 mV (24.26 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 894 | 0 | 10 | 0 | 275 | [figure](arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_L:A2 | 125 C | (!A1 * B) | 101.98 / 89.73 | +92.19 ps (+90.4 %) | +62.62 ps (+69.8 %) | -43.54 ps (-42.7 %) | -35.63 ps (-39.7 %) | 173.9 mV (27.60 %) | 151.0 mV (23.96 %) | 0.5 mV (0.07 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1036 | 0 | 8 | 0 | 328 | [figure](arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_L:B | -40 C | (A1 * !A2) | 66.71 / 80.26 | +41.63 ps (+62.4 %) | +64.18 ps (+80.0 %) | -21.44 ps (-32.1 %) | -31.26 ps (-38.9 %) | 141.0 mV (22.39 %) | 154.1 mV (24.46 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 852 | 0 | 0 | 0 | 276 | [figure](arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_L:B | 125 C | (A1 * !A2) | 75.17 / 89.21 | +50.33 ps (+67.0 %) | +63.67 ps (+71.4 %) | -24.66 ps (-32.8 %) | -34.58 ps (-38.8 %) | 141.3 mV (22.43 %) | 151.3 mV (24.02 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 967 | 0 | 3 | 0 | 315 | [figure](arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_hot.svg) |
| MAJx2_ASAP7_75t_L:A | -40 C | (B * !C) | 64.21 / 66.85 | +35.46 ps (+55.2 %) | +32.73 ps (+49.0 %) | -9.79 ps (-15.2 %) | -12.73 ps (-19.0 %) | 97.8 mV (15.52 %) | 118.3 mV (18.79 %) | 0.2 mV (0.02 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 973 | 0 | 7 | 0 | 378 | [figure](arcs_l_MAJx2_ASAP7_75t_L_A_tt_cold.svg) |
| MAJx2_ASAP7_75t_L:A | 125 C | (!B * C) | 72.36 / 75.03 | +37.07 ps (+51.2 %) | +31.49 ps (+42.0 %) | -10.51 ps (-14.5 %) | -13.48 ps (-18.0 %) | 92.8 mV (14.74 %) | 117.0 mV (18.58 %) | 0.2 mV (0.02 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 973 | 0 | 22 | 0 | 380 | [figure](arcs_l_MAJx2_ASAP7_75t_L_A_tt_hot.svg) |
| MAJx2_ASAP7_75t_L:B | -40 C | (!A * C) | 66.03 / 67.26 | +35.42 ps (+53.6 %) | +36.38 ps (+54.1 %) | -9.64 ps (-14.6 %) | -13.67 ps (-20.3 %) | 97.8 mV (15.53 %) | 118.3 mV (18.78 %) | 0.2 mV (0.02 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 970 | 0 | 4 | 0 | 384 | [figure](arcs_l_MAJx2_ASAP7_75t_L_B_tt_cold.svg) |
| MAJx2_ASAP7_75t_L:B | 125 C | (!A * C) | 74.52 / 75.81 | +37.57 ps (+50.4 %) | +34.04 ps (+44.9 %) | -10.62 ps (-14.3 %) | -14.08 ps (-18.6 %) | 92.8 mV (14.74 %) | 117.0 mV (18.58 %) | 0.2 mV (0.02 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 941 | 0 | 7 | 0 | 370 | [figure](arcs_l_MAJx2_ASAP7_75t_L_B_tt_hot.svg) |
| MAJx2_ASAP7_75t_L:C | -40 C | (!A * B) | 63.40 / 66.99 | +36.47 ps (+57.5 %) | +34.93 ps (+52.1 %) | -10.07 ps (-15.9 %) | -13.43 ps (-20.0 %) | 97.8 mV (15.52 %) | 118.3 mV (18.78 %) | 0.2 mV (0.02 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1089 | 0 | 11 | 0 | 458 | [figure](arcs_l_MAJx2_ASAP7_75t_L_C_tt_cold.svg) |
| MAJx2_ASAP7_75t_L:C | 125 C | (!A * B) | 71.51 / 75.34 | +38.49 ps (+53.8 %) | +32.72 ps (+43.4 %) | -11.06 ps (-15.5 %) | -13.88 ps (-18.4 %) | 92.8 mV (14.73 %) | 117.0 mV (18.58 %) | 0.2 mV (0.02 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 938 | 0 | 4 | 0 | 376 | [figure](arcs_l_MAJx2_ASAP7_75t_L_C_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_L:A:B | -40 C | B | 89.56 / 80.33 | +87.61 ps (+97.8 %) | +62.62 ps (+78.0 %) | -36.44 ps (-40.7 %) | -31.11 ps (-38.7 %) | 172.5 mV (27.38 %) | 153.4 mV (24.36 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 938 | 0 | 6 | 0 | 359 | [figure](arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_L:A:B | 125 C | B | 102.52 / 89.20 | +100.20 ps (+97.7 %) | +65.09 ps (+73.0 %) | -43.16 ps (-42.1 %) | -35.55 ps (-39.9 %) | 172.6 mV (27.40 %) | 150.7 mV (23.91 %) | 0.5 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 972 | 0 | 15 | 0 | 344 | [figure](arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_L:A:!B | -40 C | !B | 95.96 / 71.92 | +100.16 ps (+104.4 %) | +46.66 ps (+64.9 %) | -28.41 ps (-29.6 %) | -17.61 ps (-24.5 %) | 126.7 mV (20.10 %) | 174.9 mV (27.76 %) | 0.2 mV (0.03 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 998 | 0 | 13 | 0 | 352 | [figure](arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_L:A:!B | 125 C | !B | 110.39 / 80.03 | +109.79 ps (+99.5 %) | +45.15 ps (+56.4 %) | -34.92 ps (-31.6 %) | -18.38 ps (-23.0 %) | 123.0 mV (19.53 %) | 175.6 mV (27.88 %) | 0.2 mV (0.03 %) | 0.5 mV (0.07 %) | 8 of 8 finished | 1003 | 0 | 7 | 0 | 356 | [figure](arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_L:B:A | -40 C | A | 89.12 / 82.17 | +87.60 ps (+98.3 %) | +59.66 ps (+72.6 %) | -36.36 ps (-40.8 %) | -31.80 ps (-38.7 %) | 172.5 mV (27.38 %) | 152.2 mV (24.17 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 924 | 0 | 8 | 0 | 303 | [figure](arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_L:B:A | 125 C | A | 102.07 / 91.10 | +100.08 ps (+98.1 %) | +63.22 ps (+69.4 %) | -43.17 ps (-42.3 %) | -36.16 ps (-39.7 %) | 173.3 mV (27.51 %) | 149.8 mV (23.77 %) | 0.5 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1050 | 0 | 13 | 0 | 341 | [figure](arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_L:B:!A | -40 C | !A | 94.99 / 72.38 | +100.01 ps (+105.3 %) | +45.65 ps (+63.1 %) | -28.54 ps (-30.0 %) | -17.09 ps (-23.6 %) | 126.7 mV (20.10 %) | 174.6 mV (27.72 %) | 0.2 mV (0.03 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 994 | 0 | 9 | 0 | 326 | [figure](arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_L:B:!A | 125 C | !A | 109.33 / 80.52 | +110.14 ps (+100.7 %) | +43.93 ps (+54.6 %) | -35.20 ps (-32.2 %) | -17.97 ps (-22.3 %) | 123.0 mV (19.53 %) | 173.9 mV (27.61 %) | 0.2 mV (0.03 %) | 0.5 mV (0.06 %) | 8 of 8 finished | 1123 | 0 | 35 | 36 | 415 | [figure](arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_L:A | -40 C | (B * C) | 79.55 / 97.44 | +57.50 ps (+72.3 %) | +80.46 ps (+82.6 %) | -29.38 ps (-36.9 %) | -43.88 ps (-45.0 %) | 160.2 mV (25.44 %) | 167.4 mV (26.57 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 882 | 0 | 18 | 0 | 264 | [figure](arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_L:A | 125 C | (B * C) | 90.29 / 108.52 | +68.68 ps (+76.1 %) | +86.05 ps (+79.3 %) | -34.42 ps (-38.1 %) | -48.85 ps (-45.0 %) | 161.7 mV (25.66 %) | 166.5 mV (26.42 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1015 | 0 | 4 | 0 | 334 | [figure](arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_L:B | -40 C | (A * C) | 80.39 / 96.90 | +57.93 ps (+72.1 %) | +89.65 ps (+92.5 %) | -29.58 ps (-36.8 %) | -42.86 ps (-44.2 %) | 160.5 mV (25.47 %) | 168.4 mV (26.73 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 865 | 0 | 9 | 0 | 284 | [figure](arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_L:B | 125 C | (A * C) | 91.26 / 107.96 | +69.35 ps (+76.0 %) | +91.16 ps (+84.4 %) | -34.72 ps (-38.0 %) | -47.77 ps (-44.2 %) | 161.5 mV (25.63 %) | 167.2 mV (26.54 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1029 | 0 | 8 | 0 | 336 | [figure](arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_L:C | -40 C | (A * B) | 81.29 / 96.22 | +58.25 ps (+71.7 %) | +92.55 ps (+96.2 %) | -29.75 ps (-36.6 %) | -41.97 ps (-43.6 %) | 160.5 mV (25.47 %) | 168.8 mV (26.80 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 865 | 0 | 9 | 0 | 294 | [figure](arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_L:C | 125 C | (A * B) | 92.31 / 107.36 | +69.93 ps (+75.8 %) | +95.03 ps (+88.5 %) | -34.97 ps (-37.9 %) | -46.87 ps (-43.7 %) | 161.5 mV (25.63 %) | 167.5 mV (26.59 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1024 | 0 | 5 | 0 | 340 | [figure](arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_hot.svg) |
| BUFx4_ASAP7_75t_L:A | -40 C | (no side inputs) | 59.52 / 61.30 | +24.47 ps (+41.1 %) | +24.46 ps (+39.9 %) | -5.92 ps (-10.0 %) | -9.70 ps (-15.8 %) | 74.5 mV (11.83 %) | 89.5 mV (14.21 %) | 0.1 mV (0.02 %) | 0.1 mV (0.02 %) | 12 of 12 finished | 1438 | 0 | 71 | 0 | 464 | [figure](arcs_l_BUFx4_ASAP7_75t_L_A_tt_cold.svg) |
| BUFx4_ASAP7_75t_L:A | 125 C | (no side inputs) | 65.97 / 69.19 | +23.92 ps (+36.2 %) | +22.06 ps (+31.9 %) | -5.99 ps (-9.1 %) | -9.88 ps (-14.3 %) | 68.7 mV (10.90 %) | 87.1 mV (13.82 %) | 0.1 mV (0.02 %) | 0.1 mV (0.02 %) | 12 of 12 finished | 1408 | 0 | 2 | 0 | 436 | [figure](arcs_l_BUFx4_ASAP7_75t_L_A_tt_hot.svg) |
| INVx1_ASAP7_75t_L:A | -40 C | (no side inputs) | 65.19 / 62.52 | +42.81 ps (+65.7 %) | +40.48 ps (+64.7 %) | -21.67 ps (-33.2 %) | -20.41 ps (-32.6 %) | 143.9 mV (22.85 %) | 122.8 mV (19.50 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 916 | 0 | 54 | 0 | 243 | [figure](arcs_l_INVx1_ASAP7_75t_L_A_tt_cold.svg) |
| INVx1_ASAP7_75t_L:A | 125 C | (no side inputs) | 73.38 / 68.92 | +50.34 ps (+68.6 %) | +40.54 ps (+58.8 %) | -24.67 ps (-33.6 %) | -22.04 ps (-32.0 %) | 144.7 mV (22.96 %) | 119.3 mV (18.94 %) | 0.4 mV (0.05 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1029 | 0 | 16 | 0 | 267 | [figure](arcs_l_INVx1_ASAP7_75t_L_A_tt_hot.svg) |
| NAND2xp33_ASAP7_75t_L:A | -40 C | B | 116.26 / 97.55 | +111.82 ps (+96.2 %) | +87.31 ps (+89.5 %) | -56.31 ps (-48.4 %) | -44.35 ps (-45.5 %) | 190.4 mV (30.23 %) | 173.7 mV (27.58 %) | 0.2 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 842 | 0 | 2 | 0 | 250 | [figure](arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_cold.svg) |
| NAND2xp33_ASAP7_75t_L:A | 125 C | B | 133.97 / 108.13 | +136.60 ps (+102.0 %) | +92.03 ps (+85.1 %) | -67.51 ps (-50.4 %) | -51.00 ps (-47.2 %) | 190.7 mV (30.26 %) | 172.1 mV (27.32 %) | 0.6 mV (0.08 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1056 | 0 | 7 | 102 | 317 | [figure](arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_hot.svg) |
| NAND2xp33_ASAP7_75t_L:B | -40 C | A | 115.53 / 99.16 | +111.61 ps (+96.6 %) | +80.11 ps (+80.8 %) | -56.10 ps (-48.6 %) | -45.14 ps (-45.5 %) | 190.5 mV (30.23 %) | 172.2 mV (27.33 %) | 0.2 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 898 | 0 | 10 | 0 | 266 | [figure](arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_cold.svg) |
| NAND2xp33_ASAP7_75t_L:B | 125 C | A | 133.18 / 109.78 | +136.21 ps (+102.3 %) | +87.81 ps (+80.0 %) | -67.44 ps (-50.6 %) | -51.59 ps (-47.0 %) | 191.6 mV (30.41 %) | 171.0 mV (27.14 %) | 0.6 mV (0.08 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1104 | 0 | 6 | 103 | 316 | [figure](arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_hot.svg) |

## Side states

Each pin below was studied in two or more of its sensitising states, each as an arc of its own. The group without `when` of PRONG's own library holds the slowest state at every table point. For each temperature and victim edge, the state that it carries at the table point nearest the study's load and input slew is set against the states with the worst slowdown and the worst speedup. The victim wire's edge is the output edge of the victim driver, so a rising victim is judged on `cell_rise` and a falling one on `cell_fall`. The slowest state can differ between the edges, so each edge is judged on its own.

The load on the victim driver is the wire (20 um of M2), the 4 coupling capacitors of 0.5 fF counted to ground, and the input pin of the receiver, the larger of its rise and fall capacitance. The table point is the nearest index on each axis of the pin's own grid, for the study's input slew of 20 ps. A worst is the end of its search, and no verdict is given where a state was not studied or its search is unfinished.

### XOR2xp5_ASAP7_75t_L pin A at -40 C

The victim driver sees 6.241 fF at `tt_cold`: 3.691 fF of wire, 2.000 fF of coupling and 0.551 fF at the input of BUFx4_ASAP7_75t_L. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 5). The tables are read from `build/runs/tt_cold/XOR2xp5_ASAP7_75t_L/model.json`, made by `./target/release/prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit 04f300ef9ac8), and the receiver's capacitance from `build/runs/tt_cold/BUFx4_ASAP7_75t_L/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| B | XOR2xp5_ASAP7_75t_L:A:B | +87.61 ps | -36.44 ps | +62.62 ps | -31.11 ps | 43.52 | 34.25 |
| !B | XOR2xp5_ASAP7_75t_L:A:!B | +100.16 ps | -28.41 ps | +46.66 ps | -17.61 ps | 50.14 | 32.46 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !B (50.14 ps) | !B | yes | B | no |
| fall | B (34.25 ps) | B | yes | B | yes |

### XOR2xp5_ASAP7_75t_L pin A at 125 C

The victim driver sees 6.248 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.557 fF at the input of BUFx4_ASAP7_75t_L. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 6). The tables are read from `build/runs/tt_hot/XOR2xp5_ASAP7_75t_L/model.json`, made by `./target/release/prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit 04f300ef9ac8), and the receiver's capacitance from `build/runs/tt_hot/BUFx4_ASAP7_75t_L/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| B | XOR2xp5_ASAP7_75t_L:A:B | +100.20 ps | -43.16 ps | +65.09 ps | -35.55 ps | 50.49 | 38.03 |
| !B | XOR2xp5_ASAP7_75t_L:A:!B | +109.79 ps | -34.92 ps | +45.15 ps | -18.38 ps | 58.64 | 35.85 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !B (58.64 ps) | !B | yes | B | no |
| fall | B (38.03 ps) | B | yes | B | yes |

### XOR2xp5_ASAP7_75t_L pin B at -40 C

The victim driver sees 6.241 fF at `tt_cold`: 3.691 fF of wire, 2.000 fF of coupling and 0.551 fF at the input of BUFx4_ASAP7_75t_L. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 6). The tables are read from `build/runs/tt_cold/XOR2xp5_ASAP7_75t_L/model.json`, made by `./target/release/prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit 04f300ef9ac8), and the receiver's capacitance from `build/runs/tt_cold/BUFx4_ASAP7_75t_L/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| A | XOR2xp5_ASAP7_75t_L:B:A | +87.60 ps | -36.36 ps | +59.66 ps | -31.80 ps | 43.29 | 36.09 |
| !A | XOR2xp5_ASAP7_75t_L:B:!A | +100.01 ps | -28.54 ps | +45.65 ps | -17.09 ps | 48.97 | 32.92 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !A (48.97 ps) | !A | yes | A | no |
| fall | A (36.09 ps) | A | yes | A | yes |

### XOR2xp5_ASAP7_75t_L pin B at 125 C

The victim driver sees 6.248 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.557 fF at the input of BUFx4_ASAP7_75t_L. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 6). The tables are read from `build/runs/tt_hot/XOR2xp5_ASAP7_75t_L/model.json`, made by `./target/release/prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit 04f300ef9ac8), and the receiver's capacitance from `build/runs/tt_hot/BUFx4_ASAP7_75t_L/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| A | XOR2xp5_ASAP7_75t_L:B:A | +100.08 ps | -43.17 ps | +63.22 ps | -36.16 ps | 50.29 | 39.93 |
| !A | XOR2xp5_ASAP7_75t_L:B:!A | +110.14 ps | -35.20 ps | +43.93 ps | -17.97 ps | 57.32 | 36.32 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !A (57.32 ps) | !A | yes | A | no |
| fall | A (39.93 ps) | A | yes | A | yes |

## Crosstalk alone at zero skew

At nominal rails and the middle skew, where both wires cross together, the reference finds that opposite switching slows the victim and same switching speeds it up. The table gives yes where both victim edges do so, with the change of each edge.

| Victim | Temperature | Opposite pattern slows | Same pattern speeds up |
|---|---|---|---|
| AOI22xp33_ASAP7_75t_L:A1 | -40 C | yes (rise +31.46 %, fall +27.45 %) | yes (rise -17.50 %, fall -19.11 %) |
| AOI22xp33_ASAP7_75t_L:A1 | 125 C | yes (rise +33.58 %, fall +28.62 %) | yes (rise -17.42 %, fall -18.15 %) |
| AOI22xp33_ASAP7_75t_L:A2 | -40 C | yes (rise +31.55 %, fall +26.96 %) | yes (rise -17.51 %, fall -18.77 %) |
| AOI22xp33_ASAP7_75t_L:A2 | 125 C | yes (rise +33.66 %, fall +28.14 %) | yes (rise -17.43 %, fall -17.85 %) |
| AOI22xp33_ASAP7_75t_L:B1 | -40 C | yes (rise +31.19 %, fall +27.60 %) | yes (rise -17.36 %, fall -19.14 %) |
| AOI22xp33_ASAP7_75t_L:B1 | 125 C | yes (rise +33.34 %, fall +28.77 %) | yes (rise -17.30 %, fall -18.17 %) |
| AOI22xp33_ASAP7_75t_L:B2 | -40 C | yes (rise +31.31 %, fall +27.13 %) | yes (rise -17.38 %, fall -18.82 %) |
| AOI22xp33_ASAP7_75t_L:B2 | 125 C | yes (rise +33.46 %, fall +28.33 %) | yes (rise -17.32 %, fall -17.88 %) |
| OAI21xp5_ASAP7_75t_L:A1 | -40 C | yes (rise +26.80 %, fall +22.41 %) | yes (rise -16.90 %, fall -17.08 %) |
| OAI21xp5_ASAP7_75t_L:A1 | 125 C | yes (rise +28.72 %, fall +23.22 %) | yes (rise -16.98 %, fall -16.32 %) |
| OAI21xp5_ASAP7_75t_L:A2 | -40 C | yes (rise +26.43 %, fall +22.51 %) | yes (rise -16.66 %, fall -17.12 %) |
| OAI21xp5_ASAP7_75t_L:A2 | 125 C | yes (rise +28.38 %, fall +23.33 %) | yes (rise -16.78 %, fall -16.34 %) |
| OAI21xp5_ASAP7_75t_L:B | -40 C | yes (rise +19.26 %, fall +22.72 %) | yes (rise -14.31 %, fall -17.37 %) |
| OAI21xp5_ASAP7_75t_L:B | 125 C | yes (rise +20.54 %, fall +23.49 %) | yes (rise -14.47 %, fall -16.56 %) |
| MAJx2_ASAP7_75t_L:A | -40 C | yes (rise +10.31 %, fall +8.57 %) | yes (rise -8.94 %, fall -8.21 %) |
| MAJx2_ASAP7_75t_L:A | 125 C | yes (rise +10.80 %, fall +8.50 %) | yes (rise -9.04 %, fall -7.93 %) |
| MAJx2_ASAP7_75t_L:B | -40 C | yes (rise +9.96 %, fall +8.63 %) | yes (rise -8.65 %, fall -8.27 %) |
| MAJx2_ASAP7_75t_L:B | 125 C | yes (rise +10.53 %, fall +8.41 %) | yes (rise -8.80 %, fall -7.85 %) |
| MAJx2_ASAP7_75t_L:C | -40 C | yes (rise +10.37 %, fall +8.55 %) | yes (rise -9.01 %, fall -8.19 %) |
| MAJx2_ASAP7_75t_L:C | 125 C | yes (rise +10.96 %, fall +8.35 %) | yes (rise -9.19 %, fall -7.81 %) |
| XOR2xp5_ASAP7_75t_L:A:B | -40 C | yes (rise +26.37 %, fall +22.74 %) | yes (rise -16.73 %, fall -17.40 %) |
| XOR2xp5_ASAP7_75t_L:A:B | 125 C | yes (rise +28.30 %, fall +23.53 %) | yes (rise -16.82 %, fall -16.59 %) |
| XOR2xp5_ASAP7_75t_L:A:!B | -40 C | yes (rise +24.57 %, fall +15.12 %) | yes (rise -15.61 %, fall -12.58 %) |
| XOR2xp5_ASAP7_75t_L:A:!B | 125 C | yes (rise +26.23 %, fall +14.95 %) | yes (rise -15.63 %, fall -11.84 %) |
| XOR2xp5_ASAP7_75t_L:B:A | -40 C | yes (rise +26.48 %, fall +22.23 %) | yes (rise -16.75 %, fall -17.00 %) |
| XOR2xp5_ASAP7_75t_L:B:A | 125 C | yes (rise +28.39 %, fall +23.05 %) | yes (rise -16.83 %, fall -16.24 %) |
| XOR2xp5_ASAP7_75t_L:B:!A | -40 C | yes (rise +24.85 %, fall +15.03 %) | yes (rise -15.82 %, fall -12.49 %) |
| XOR2xp5_ASAP7_75t_L:B:!A | 125 C | yes (rise +26.52 %, fall +14.86 %) | yes (rise -15.84 %, fall -11.78 %) |
| NAND3xp33_ASAP7_75t_L:A | -40 C | yes (rise +24.08 %, fall +26.22 %) | yes (rise -16.18 %, fall -18.71 %) |
| NAND3xp33_ASAP7_75t_L:A | 125 C | yes (rise +25.78 %, fall +27.51 %) | yes (rise -16.18 %, fall -17.89 %) |
| NAND3xp33_ASAP7_75t_L:B | -40 C | yes (rise +23.93 %, fall +26.36 %) | yes (rise -16.11 %, fall -18.82 %) |
| NAND3xp33_ASAP7_75t_L:B | 125 C | yes (rise +25.59 %, fall +27.66 %) | yes (rise -16.12 %, fall -17.98 %) |
| NAND3xp33_ASAP7_75t_L:C | -40 C | yes (rise +23.70 %, fall +26.55 %) | yes (rise -16.04 %, fall -18.95 %) |
| NAND3xp33_ASAP7_75t_L:C | 125 C | yes (rise +25.34 %, fall +27.81 %) | yes (rise -16.04 %, fall -18.08 %) |
| BUFx4_ASAP7_75t_L:A | -40 C | yes (rise +6.22 %, fall +5.49 %) | yes (rise -6.01 %, fall -5.76 %) |
| BUFx4_ASAP7_75t_L:A | 125 C | yes (rise +6.41 %, fall +5.18 %) | yes (rise -6.07 %, fall -5.39 %) |
| INVx1_ASAP7_75t_L:A | -40 C | yes (rise +19.56 %, fall +17.31 %) | yes (rise -14.51 %, fall -14.27 %) |
| INVx1_ASAP7_75t_L:A | 125 C | yes (rise +20.93 %, fall +17.22 %) | yes (rise -14.68 %, fall -13.52 %) |
| NAND2xp33_ASAP7_75t_L:A | -40 C | yes (rise +32.80 %, fall +28.04 %) | yes (rise -17.93 %, fall -19.35 %) |
| NAND2xp33_ASAP7_75t_L:A | 125 C | yes (rise +34.92 %, fall +29.25 %) | yes (rise -17.61 %, fall -18.38 %) |
| NAND2xp33_ASAP7_75t_L:B | -40 C | yes (rise +32.95 %, fall +27.58 %) | yes (rise -17.96 %, fall -19.03 %) |
| NAND2xp33_ASAP7_75t_L:B | 125 C | yes (rise +35.07 %, fall +28.81 %) | yes (rise -17.64 %, fall -18.10 %) |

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
| AOI22xp33_ASAP7_75t_L:A1 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_L:A1 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_L:A2 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_L:A2 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_L:B1 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_L:B1 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_L:B2 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_L:B2 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_L:A1 | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_L:A1 | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_L:A2 | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_L:A2 | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_L:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_L:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_L:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| MAJx2_ASAP7_75t_L:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_L:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| MAJx2_ASAP7_75t_L:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_L:C | -40 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| MAJx2_ASAP7_75t_L:C | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_L:A:B | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_L:A:B | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_L:A:!B | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_L:A:!B | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_L:B:A | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_L:B:A | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_L:B:!A | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_L:B:!A | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_L:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_L:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_L:B | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_L:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_L:C | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_L:C | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| BUFx4_ASAP7_75t_L:A | -40 C | yes | yes | yes | no | yes | yes | yes | yes | no |
| BUFx4_ASAP7_75t_L:A | 125 C | yes | yes | yes | no | yes | yes | yes | no | no |
| INVx1_ASAP7_75t_L:A | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| INVx1_ASAP7_75t_L:A | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_L:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_L:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_L:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_L:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |

Findings 5, 6 and 7 rest on the search with supply noise alone, which this study runs on `BUFx4_ASAP7_75t_L:A` only, so they are not judged on the other arcs.

## Causes of the worst cases

For each arc and temperature, the first table gives the point at the end of each delay search, and the second the point at the end of each glitch search. Rails are listed for stages 1 to 4.

### AOI22xp33_ASAP7_75t_L:A1 at -40 C

Side inputs (A2 * !B1 * B2), corner `tt_cold`. The victim wire takes 131.00 ps rising and 102.43 ps falling from 10 % to 90 %, so the span runs from -131.00 ps to +131.00 ps and a search can reach from -262.00 ps to +262.00 ps. The figure is [arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_cold.svg](arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_cold.svg), and its histograms are also in [arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_cold.txt](arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +125.65 ps (+111.7 %) | {10 10} | rise, fall | +65.5 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| slowdown, fall | +87.63 ps (+87.7 %) | {01 01} | fall, rise | +32.8 ps | VDD 0.9 0.9 1.1 1 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -52.62 ps (-46.8 %) | {10 01} | rise, rise | -65.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -44.59 ps (-44.6 %) | {01 10} | fall, fall | -32.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 190.3 mV (30.21 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 170.1 mV (27.00 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_L:A1 at 125 C

Side inputs (A2 * !B1 * B2), corner `tt_hot`. The victim wire takes 168.08 ps rising and 123.28 ps falling from 10 % to 90 %, so the span runs from -168.08 ps to +168.08 ps and a search can reach from -336.16 ps to +336.16 ps. The figure is [arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_hot.svg](arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_hot.svg), and its histograms are also in [arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_hot.txt](arcs_l_AOI22xp33_ASAP7_75t_L_A1_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +145.42 ps (+112.0 %) | {10 10} | rise, fall | +84.0 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +92.41 ps (+83.3 %) | {01 01} | fall, rise | +42.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -62.79 ps (-48.3 %) | {10 01} | rise, rise | -84.0 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -51.47 ps (-46.4 %) | {01 10} | fall, fall | -42.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 189.3 mV (30.05 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 167.9 mV (26.64 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.6 mV (0.08 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_L:A2 at -40 C

Side inputs (A1 * !B1 * B2), corner `tt_cold`. The victim wire takes 129.77 ps rising and 102.35 ps falling from 10 % to 90 %, so the span runs from -129.77 ps to +129.77 ps and a search can reach from -259.53 ps to +259.53 ps. The figure is [arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_cold.svg](arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_cold.svg), and its histograms are also in [arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_cold.txt](arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +125.63 ps (+112.1 %) | {10 10} | rise, fall | +64.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| slowdown, fall | +81.16 ps (+79.8 %) | {01 01} | fall, rise | +64.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -52.56 ps (-46.9 %) | {10 01} | rise, rise | -64.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -45.53 ps (-44.8 %) | {01 10} | fall, fall | -32.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 190.3 mV (30.21 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 168.7 mV (26.78 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_L:A2 at 125 C

Side inputs (A1 * !B1 * B2), corner `tt_hot`. The victim wire takes 166.25 ps rising and 123.20 ps falling from 10 % to 90 %, so the span runs from -166.25 ps to +166.25 ps and a search can reach from -332.50 ps to +332.50 ps. The figure is [arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_hot.svg](arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_hot.svg), and its histograms are also in [arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_hot.txt](arcs_l_AOI22xp33_ASAP7_75t_L_A2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +145.27 ps (+112.2 %) | {10 10} | rise, fall | +83.1 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +88.98 ps (+78.9 %) | {01 01} | fall, rise | +41.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -62.95 ps (-48.6 %) | {10 01} | rise, rise | -83.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -52.19 ps (-46.3 %) | {01 10} | fall, fall | -41.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 190.2 mV (30.19 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 166.9 mV (26.49 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.6 mV (0.08 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_L:B1 at -40 C

Side inputs (!A1 * A2 * B2), corner `tt_cold`. The victim wire takes 130.98 ps rising and 101.07 ps falling from 10 % to 90 %, so the span runs from -130.98 ps to +130.98 ps and a search can reach from -261.97 ps to +261.97 ps. The figure is [arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_cold.svg](arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_cold.svg), and its histograms are also in [arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_cold.txt](arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +110.95 ps (+97.8 %) | {10 10} | rise, fall | +65.5 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +87.78 ps (+88.4 %) | {01 01} | fall, rise | +32.7 ps | VDD 0.9 0.9 1.1 1 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -53.65 ps (-47.3 %) | {10 01} | rise, rise | -65.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -44.36 ps (-44.7 %) | {01 10} | fall, fall | -32.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 188.5 mV (29.92 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 170.1 mV (27.01 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_L:B1 at 125 C

Side inputs (!A1 * A2 * B2), corner `tt_hot`. The victim wire takes 168.06 ps rising and 121.13 ps falling from 10 % to 90 %, so the span runs from -168.06 ps to +168.06 ps and a search can reach from -336.13 ps to +336.13 ps. The figure is [arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_hot.svg](arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_hot.svg), and its histograms are also in [arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_hot.txt](arcs_l_AOI22xp33_ASAP7_75t_L_B1_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +133.95 ps (+102.4 %) | {10 10} | rise, fall | +84.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +92.42 ps (+83.9 %) | {01 01} | fall, rise | +42.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -63.97 ps (-48.9 %) | {10 01} | rise, rise | -84.0 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -51.11 ps (-46.4 %) | {01 10} | fall, fall | -42.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 188.2 mV (29.88 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 168.6 mV (26.76 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.6 mV (0.08 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_L:B2 at -40 C

Side inputs (!A1 * A2 * B1), corner `tt_cold`. The victim wire takes 129.76 ps rising and 100.99 ps falling from 10 % to 90 %, so the span runs from -129.76 ps to +129.76 ps and a search can reach from -259.53 ps to +259.53 ps. The figure is [arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_cold.svg](arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_cold.svg), and its histograms are also in [arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_cold.txt](arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +111.05 ps (+98.3 %) | {10 10} | rise, fall | +64.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +80.79 ps (+80.0 %) | {01 01} | fall, rise | +32.4 ps | VDD 1.1 0.9 1.1 1.1 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -53.51 ps (-47.4 %) | {10 01} | rise, rise | -64.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -45.28 ps (-44.9 %) | {01 10} | fall, fall | -32.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 188.5 mV (29.92 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 168.7 mV (26.78 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_L:B2 at 125 C

Side inputs (!A1 * A2 * B1), corner `tt_hot`. The victim wire takes 166.25 ps rising and 121.04 ps falling from 10 % to 90 %, so the span runs from -166.25 ps to +166.25 ps and a search can reach from -332.50 ps to +332.50 ps. The figure is [arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_hot.svg](arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_hot.svg), and its histograms are also in [arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_hot.txt](arcs_l_AOI22xp33_ASAP7_75t_L_B2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +134.07 ps (+103.0 %) | {10 10} | rise, fall | +83.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +88.64 ps (+79.2 %) | {01 01} | fall, rise | +41.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -64.01 ps (-49.2 %) | {10 01} | rise, rise | -83.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -51.83 ps (-46.3 %) | {01 10} | fall, fall | -41.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 189.1 mV (30.01 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 167.6 mV (26.60 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.6 mV (0.08 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_L:A1 at -40 C

Side inputs (!A2 * B), corner `tt_cold`. The victim wire takes 88.64 ps rising and 69.90 ps falling from 10 % to 90 %, so the span runs from -88.64 ps to +88.64 ps and a search can reach from -177.28 ps to +177.28 ps. The figure is [arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_cold.svg](arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_cold.svg), and its histograms are also in [arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_cold.txt](arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +86.94 ps (+98.8 %) | {10 10} | rise, fall | +44.3 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +59.39 ps (+72.9 %) | {01 01} | fall, rise | +44.3 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -35.96 ps (-40.9 %) | {10 01} | rise, rise | -44.3 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -31.60 ps (-38.8 %) | {01 10} | fall, fall | -22.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 174.2 mV (27.66 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 152.8 mV (24.26 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_L:A1 at 125 C

Side inputs (!A2 * B), corner `tt_hot`. The victim wire takes 113.11 ps rising and 83.69 ps falling from 10 % to 90 %, so the span runs from -113.11 ps to +113.11 ps and a search can reach from -226.22 ps to +226.22 ps. The figure is [arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_hot.svg](arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_hot.svg), and its histograms are also in [arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_hot.txt](arcs_l_OAI21xp5_ASAP7_75t_L_A1_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +99.42 ps (+98.7 %) | {10 10} | rise, fall | +56.6 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +62.84 ps (+69.6 %) | {01 01} | fall, rise | +28.3 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -42.63 ps (-42.3 %) | {10 01} | rise, rise | -56.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -35.92 ps (-39.8 %) | {01 10} | fall, fall | -28.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 175.0 mV (27.78 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 150.4 mV (23.87 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.5 mV (0.07 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### OAI21xp5_ASAP7_75t_L:A2 at -40 C

Side inputs (!A1 * B), corner `tt_cold`. The victim wire takes 88.55 ps rising and 68.91 ps falling from 10 % to 90 %, so the span runs from -88.55 ps to +88.55 ps and a search can reach from -177.10 ps to +177.10 ps. The figure is [arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_cold.svg](arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_cold.svg), and its histograms are also in [arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_cold.txt](arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +77.16 ps (+86.5 %) | {10 10} | rise, fall | +44.3 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +59.19 ps (+73.1 %) | {01 01} | fall, rise | +44.3 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -36.74 ps (-41.2 %) | {10 01} | rise, rise | -44.3 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -31.41 ps (-38.8 %) | {01 10} | fall, fall | -22.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 172.6 mV (27.40 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 152.8 mV (24.26 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_L:A2 at 125 C

Side inputs (!A1 * B), corner `tt_hot`. The victim wire takes 113.03 ps rising and 82.15 ps falling from 10 % to 90 %, so the span runs from -113.03 ps to +113.03 ps and a search can reach from -226.05 ps to +226.05 ps. The figure is [arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_hot.svg](arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_hot.svg), and its histograms are also in [arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_hot.txt](arcs_l_OAI21xp5_ASAP7_75t_L_A2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +92.19 ps (+90.4 %) | {10 10} | rise, fall | +56.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +62.62 ps (+69.8 %) | {01 01} | fall, rise | +28.3 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -43.54 ps (-42.7 %) | {10 01} | rise, rise | -56.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -35.63 ps (-39.7 %) | {01 10} | fall, fall | -28.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 173.9 mV (27.60 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 151.0 mV (23.96 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.5 mV (0.07 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_L:B at -40 C

Side inputs (A1 * !A2), corner `tt_cold`. The victim wire takes 51.51 ps rising and 69.81 ps falling from 10 % to 90 %, so the span runs from -69.81 ps to +69.81 ps and a search can reach from -139.63 ps to +139.63 ps. The figure is [arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_cold.svg](arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_cold.svg), and its histograms are also in [arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_cold.txt](arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +41.63 ps (+62.4 %) | {10 10} | rise, fall | +17.5 ps | VDD 0.9 0.9 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 2 passes |
| slowdown, fall | +64.18 ps (+80.0 %) | {01 01} | fall, rise | +34.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -21.44 ps (-32.1 %) | {10 01} | rise, rise | -17.5 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -31.26 ps (-38.9 %) | {01 10} | fall, fall | -34.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 141.0 mV (22.39 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 154.1 mV (24.46 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_L:B at 125 C

Side inputs (A1 * !A2), corner `tt_hot`. The victim wire takes 64.48 ps rising and 83.64 ps falling from 10 % to 90 %, so the span runs from -83.64 ps to +83.64 ps and a search can reach from -167.28 ps to +167.28 ps. The figure is [arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_hot.svg](arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_hot.svg), and its histograms are also in [arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_hot.txt](arcs_l_OAI21xp5_ASAP7_75t_L_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +50.33 ps (+67.0 %) | {10 10} | rise, fall | +41.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +63.67 ps (+71.4 %) | {01 01} | fall, rise | +20.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -24.66 ps (-32.8 %) | {10 01} | rise, rise | -20.9 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -34.58 ps (-38.8 %) | {01 10} | fall, fall | -41.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 141.3 mV (22.43 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 151.3 mV (24.02 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### MAJx2_ASAP7_75t_L:A at -40 C

Side inputs (B * !C), corner `tt_cold`. The victim wire takes 29.44 ps rising and 25.68 ps falling from 10 % to 90 %, so the span runs from -29.44 ps to +29.44 ps and a search can reach from -58.88 ps to +58.88 ps. The figure is [arcs_l_MAJx2_ASAP7_75t_L_A_tt_cold.svg](arcs_l_MAJx2_ASAP7_75t_L_A_tt_cold.svg), and its histograms are also in [arcs_l_MAJx2_ASAP7_75t_L_A_tt_cold.txt](arcs_l_MAJx2_ASAP7_75t_L_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +35.46 ps (+55.2 %) | {01 10} | rise, fall | +22.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +32.73 ps (+49.0 %) | {10 01} | fall, rise | +22.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -9.79 ps (-15.2 %) | {01 01} | rise, rise | -7.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 4 passes |
| speedup, fall | -12.73 ps (-19.0 %) | {10 10} | fall, fall | -7.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 97.8 mV (15.52 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 118.3 mV (18.79 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_L:A at 125 C

Side inputs (!B * C), corner `tt_hot`. The victim wire takes 36.40 ps rising and 31.22 ps falling from 10 % to 90 %, so the span runs from -36.40 ps to +36.40 ps and a search can reach from -72.81 ps to +72.81 ps. The figure is [arcs_l_MAJx2_ASAP7_75t_L_A_tt_hot.svg](arcs_l_MAJx2_ASAP7_75t_L_A_tt_hot.svg), and its histograms are also in [arcs_l_MAJx2_ASAP7_75t_L_A_tt_hot.txt](arcs_l_MAJx2_ASAP7_75t_L_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +37.07 ps (+51.2 %) | {01 10} | rise, fall | +27.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +31.49 ps (+42.0 %) | {10 01} | fall, rise | +18.2 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -10.51 ps (-14.5 %) | {01 01} | rise, rise | -9.1 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 3 passes |
| speedup, fall | -13.48 ps (-18.0 %) | {10 10} | fall, fall | -9.1 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 92.8 mV (14.74 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 117.0 mV (18.58 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### MAJx2_ASAP7_75t_L:B at -40 C

Side inputs (!A * C), corner `tt_cold`. The victim wire takes 29.13 ps rising and 26.05 ps falling from 10 % to 90 %, so the span runs from -29.13 ps to +29.13 ps and a search can reach from -58.26 ps to +58.26 ps. The figure is [arcs_l_MAJx2_ASAP7_75t_L_B_tt_cold.svg](arcs_l_MAJx2_ASAP7_75t_L_B_tt_cold.svg), and its histograms are also in [arcs_l_MAJx2_ASAP7_75t_L_B_tt_cold.txt](arcs_l_MAJx2_ASAP7_75t_L_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +35.42 ps (+53.6 %) | {01 10} | rise, fall | +21.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +36.38 ps (+54.1 %) | {10 01} | fall, rise | +21.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -9.64 ps (-14.6 %) | {01 01} | rise, rise | -7.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 4 passes |
| speedup, fall | -13.67 ps (-20.3 %) | {10 10} | fall, fall | -7.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 97.8 mV (15.53 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 118.3 mV (18.78 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_L:B at 125 C

Side inputs (!A * C), corner `tt_hot`. The victim wire takes 36.62 ps rising and 31.20 ps falling from 10 % to 90 %, so the span runs from -36.62 ps to +36.62 ps and a search can reach from -73.24 ps to +73.24 ps. The figure is [arcs_l_MAJx2_ASAP7_75t_L_B_tt_hot.svg](arcs_l_MAJx2_ASAP7_75t_L_B_tt_hot.svg), and its histograms are also in [arcs_l_MAJx2_ASAP7_75t_L_B_tt_hot.txt](arcs_l_MAJx2_ASAP7_75t_L_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +37.57 ps (+50.4 %) | {01 10} | rise, fall | +27.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +34.04 ps (+44.9 %) | {10 01} | fall, rise | +18.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -10.62 ps (-14.3 %) | {01 01} | rise, rise | -9.2 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 3 passes |
| speedup, fall | -14.08 ps (-18.6 %) | {10 10} | fall, fall | -9.2 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 92.8 mV (14.74 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 117.0 mV (18.58 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### MAJx2_ASAP7_75t_L:C at -40 C

Side inputs (!A * B), corner `tt_cold`. The victim wire takes 29.18 ps rising and 25.68 ps falling from 10 % to 90 %, so the span runs from -29.18 ps to +29.18 ps and a search can reach from -58.36 ps to +58.36 ps. The figure is [arcs_l_MAJx2_ASAP7_75t_L_C_tt_cold.svg](arcs_l_MAJx2_ASAP7_75t_L_C_tt_cold.svg), and its histograms are also in [arcs_l_MAJx2_ASAP7_75t_L_C_tt_cold.txt](arcs_l_MAJx2_ASAP7_75t_L_C_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +36.47 ps (+57.5 %) | {01 10} | rise, fall | +21.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +34.93 ps (+52.1 %) | {10 01} | fall, rise | +21.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -10.07 ps (-15.9 %) | {01 01} | rise, rise | -7.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 9 passes |
| speedup, fall | -13.43 ps (-20.0 %) | {10 10} | fall, fall | -7.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 97.8 mV (15.52 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 118.3 mV (18.78 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_L:C at 125 C

Side inputs (!A * B), corner `tt_hot`. The victim wire takes 36.70 ps rising and 30.86 ps falling from 10 % to 90 %, so the span runs from -36.70 ps to +36.70 ps and a search can reach from -73.40 ps to +73.40 ps. The figure is [arcs_l_MAJx2_ASAP7_75t_L_C_tt_hot.svg](arcs_l_MAJx2_ASAP7_75t_L_C_tt_hot.svg), and its histograms are also in [arcs_l_MAJx2_ASAP7_75t_L_C_tt_hot.txt](arcs_l_MAJx2_ASAP7_75t_L_C_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +38.49 ps (+53.8 %) | {01 10} | rise, fall | +27.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +32.72 ps (+43.4 %) | {10 01} | fall, rise | +18.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -11.06 ps (-15.5 %) | {01 01} | rise, rise | -9.2 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 3 passes |
| speedup, fall | -13.88 ps (-18.4 %) | {10 10} | fall, fall | -9.2 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 92.8 mV (14.73 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 117.0 mV (18.58 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### XOR2xp5_ASAP7_75t_L:A:B at -40 C

Side inputs B, corner `tt_cold`. The victim wire takes 91.02 ps rising and 70.69 ps falling from 10 % to 90 %, so the span runs from -91.02 ps to +91.02 ps and a search can reach from -182.03 ps to +182.03 ps. The figure is [arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_cold.svg](arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_cold.svg), and its histograms are also in [arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_cold.txt](arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +87.61 ps (+97.8 %) | {10 10} | rise, fall | +45.5 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +62.62 ps (+78.0 %) | {01 01} | fall, rise | +22.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -36.44 ps (-40.7 %) | {10 01} | rise, rise | -45.5 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -31.11 ps (-38.7 %) | {01 10} | fall, fall | -22.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 172.5 mV (27.38 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 153.4 mV (24.36 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_L:A:B at 125 C

Side inputs B, corner `tt_hot`. The victim wire takes 116.43 ps rising and 84.77 ps falling from 10 % to 90 %, so the span runs from -116.43 ps to +116.43 ps and a search can reach from -232.85 ps to +232.85 ps. The figure is [arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_hot.svg](arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_hot.svg), and its histograms are also in [arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_hot.txt](arcs_l_XOR2xp5_ASAP7_75t_L_A_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +100.20 ps (+97.7 %) | {10 10} | rise, fall | +58.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +65.09 ps (+73.0 %) | {01 01} | fall, rise | +29.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -43.16 ps (-42.1 %) | {10 01} | rise, rise | -58.2 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -35.55 ps (-39.9 %) | {01 10} | fall, fall | -29.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 172.6 mV (27.40 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 150.7 mV (23.91 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### XOR2xp5_ASAP7_75t_L:A:!B at -40 C

Side inputs !B, corner `tt_cold`. The victim wire takes 89.72 ps rising and 41.56 ps falling from 10 % to 90 %, so the span runs from -89.72 ps to +89.72 ps and a search can reach from -179.44 ps to +179.44 ps. The figure is [arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_cold.svg](arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_cold.svg), and its histograms are also in [arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_cold.txt](arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +100.16 ps (+104.4 %) | {01 10} | rise, fall | +67.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +46.66 ps (+64.9 %) | {10 01} | fall, rise | +22.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -28.41 ps (-29.6 %) | {01 01} | rise, rise | -22.4 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 6 passes |
| speedup, fall | -17.61 ps (-24.5 %) | {10 10} | fall, fall | -22.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 126.7 mV (20.10 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 174.9 mV (27.76 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_L:A:!B at 125 C

Side inputs !B, corner `tt_hot`. The victim wire takes 114.59 ps rising and 48.79 ps falling from 10 % to 90 %, so the span runs from -114.59 ps to +114.59 ps and a search can reach from -229.19 ps to +229.19 ps. The figure is [arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_hot.svg](arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_hot.svg), and its histograms are also in [arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_hot.txt](arcs_l_XOR2xp5_ASAP7_75t_L_A_notB_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +109.79 ps (+99.5 %) | {01 10} | rise, fall | +57.3 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +45.15 ps (+56.4 %) | {10 01} | fall, rise | +28.6 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -34.92 ps (-31.6 %) | {01 01} | rise, rise | -28.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -18.38 ps (-23.0 %) | {10 10} | fall, fall | -28.6 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 123.0 mV (19.53 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 175.6 mV (27.88 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.5 mV (0.07 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_L:B:A at -40 C

Side inputs A, corner `tt_cold`. The victim wire takes 89.83 ps rising and 70.74 ps falling from 10 % to 90 %, so the span runs from -89.83 ps to +89.83 ps and a search can reach from -179.66 ps to +179.66 ps. The figure is [arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_cold.svg](arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_cold.svg), and its histograms are also in [arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_cold.txt](arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +87.60 ps (+98.3 %) | {10 10} | rise, fall | +44.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +59.66 ps (+72.6 %) | {01 01} | fall, rise | +44.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -36.36 ps (-40.8 %) | {10 01} | rise, rise | -44.9 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -31.80 ps (-38.7 %) | {01 10} | fall, fall | -22.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 172.5 mV (27.38 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 152.2 mV (24.17 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_L:B:A at 125 C

Side inputs A, corner `tt_hot`. The victim wire takes 114.66 ps rising and 84.75 ps falling from 10 % to 90 %, so the span runs from -114.66 ps to +114.66 ps and a search can reach from -229.31 ps to +229.31 ps. The figure is [arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_hot.svg](arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_hot.svg), and its histograms are also in [arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_hot.txt](arcs_l_XOR2xp5_ASAP7_75t_L_B_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +100.08 ps (+98.1 %) | {10 10} | rise, fall | +57.3 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +63.22 ps (+69.4 %) | {01 01} | fall, rise | +28.7 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -43.17 ps (-42.3 %) | {10 01} | rise, rise | -57.3 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -36.16 ps (-39.7 %) | {01 10} | fall, fall | -28.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 173.3 mV (27.51 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 149.8 mV (23.77 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_L:B:!A at -40 C

Side inputs !A, corner `tt_cold`. The victim wire takes 90.89 ps rising and 41.66 ps falling from 10 % to 90 %, so the span runs from -90.89 ps to +90.89 ps and a search can reach from -181.78 ps to +181.78 ps. The figure is [arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_cold.svg](arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_cold.svg), and its histograms are also in [arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_cold.txt](arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +100.01 ps (+105.3 %) | {01 10} | rise, fall | +68.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +45.65 ps (+63.1 %) | {10 01} | fall, rise | +22.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -28.54 ps (-30.0 %) | {01 01} | rise, rise | -22.7 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 6 passes |
| speedup, fall | -17.09 ps (-23.6 %) | {10 10} | fall, fall | -22.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 126.7 mV (20.10 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 174.6 mV (27.72 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_L:B:!A at 125 C

Side inputs !A, corner `tt_hot`. The victim wire takes 116.31 ps rising and 48.91 ps falling from 10 % to 90 %, so the span runs from -116.31 ps to +116.31 ps and a search can reach from -232.62 ps to +232.62 ps. The figure is [arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_hot.svg](arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_hot.svg), and its histograms are also in [arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_hot.txt](arcs_l_XOR2xp5_ASAP7_75t_L_B_notA_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +110.14 ps (+100.7 %) | {01 10} | rise, fall | +58.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +43.93 ps (+54.6 %) | {10 01} | fall, rise | +29.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -35.20 ps (-32.2 %) | {01 01} | rise, rise | -29.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 8 passes |
| speedup, fall | -17.97 ps (-22.3 %) | {10 10} | fall, fall | -29.1 ps | VDD 1.1 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 123.0 mV (19.53 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 173.9 mV (27.61 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_L:A at -40 C

Side inputs (B * C), corner `tt_cold`. The victim wire takes 70.88 ps rising and 97.66 ps falling from 10 % to 90 %, so the span runs from -97.66 ps to +97.66 ps and a search can reach from -195.33 ps to +195.33 ps. The figure is [arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_cold.svg](arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_cold.svg), and its histograms are also in [arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_cold.txt](arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +57.50 ps (+72.3 %) | {10 10} | rise, fall | +48.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +80.46 ps (+82.6 %) | {01 01} | fall, rise | +48.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -29.38 ps (-36.9 %) | {10 01} | rise, rise | -24.4 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -43.88 ps (-45.0 %) | {01 10} | fall, fall | -48.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 160.2 mV (25.44 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 167.4 mV (26.57 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_L:A at 125 C

Side inputs (B * C), corner `tt_hot`. The victim wire takes 89.10 ps rising and 118.22 ps falling from 10 % to 90 %, so the span runs from -118.22 ps to +118.22 ps and a search can reach from -236.44 ps to +236.44 ps. The figure is [arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_hot.svg](arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_hot.svg), and its histograms are also in [arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_hot.txt](arcs_l_NAND3xp33_ASAP7_75t_L_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +68.68 ps (+76.1 %) | {10 10} | rise, fall | +59.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +86.05 ps (+79.3 %) | {01 01} | fall, rise | +59.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -34.42 ps (-38.1 %) | {10 01} | rise, rise | -29.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -48.85 ps (-45.0 %) | {01 10} | fall, fall | -59.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 161.7 mV (25.66 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 166.5 mV (26.42 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_L:B at -40 C

Side inputs (A * C), corner `tt_cold`. The victim wire takes 72.29 ps rising and 97.75 ps falling from 10 % to 90 %, so the span runs from -97.75 ps to +97.75 ps and a search can reach from -195.49 ps to +195.49 ps. The figure is [arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_cold.svg](arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_cold.svg), and its histograms are also in [arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_cold.txt](arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +57.93 ps (+72.1 %) | {10 10} | rise, fall | +48.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +89.65 ps (+92.5 %) | {01 01} | fall, rise | +48.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -29.58 ps (-36.8 %) | {10 01} | rise, rise | -24.4 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -42.86 ps (-44.2 %) | {01 10} | fall, fall | -48.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 160.5 mV (25.47 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 168.4 mV (26.73 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_L:B at 125 C

Side inputs (A * C), corner `tt_hot`. The victim wire takes 91.14 ps rising and 118.31 ps falling from 10 % to 90 %, so the span runs from -118.31 ps to +118.31 ps and a search can reach from -236.63 ps to +236.63 ps. The figure is [arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_hot.svg](arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_hot.svg), and its histograms are also in [arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_hot.txt](arcs_l_NAND3xp33_ASAP7_75t_L_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +69.35 ps (+76.0 %) | {10 10} | rise, fall | +59.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +91.16 ps (+84.4 %) | {01 01} | fall, rise | +59.2 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -34.72 ps (-38.0 %) | {10 01} | rise, rise | -29.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -47.77 ps (-44.2 %) | {01 10} | fall, fall | -59.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 161.5 mV (25.63 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 167.2 mV (26.54 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.05 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_L:C at -40 C

Side inputs (A * B), corner `tt_cold`. The victim wire takes 73.47 ps rising and 97.71 ps falling from 10 % to 90 %, so the span runs from -97.71 ps to +97.71 ps and a search can reach from -195.42 ps to +195.42 ps. The figure is [arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_cold.svg](arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_cold.svg), and its histograms are also in [arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_cold.txt](arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +58.25 ps (+71.7 %) | {10 10} | rise, fall | +48.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +92.55 ps (+96.2 %) | {01 01} | fall, rise | +48.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -29.75 ps (-36.6 %) | {10 01} | rise, rise | -24.4 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -41.97 ps (-43.6 %) | {01 10} | fall, fall | -48.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 160.5 mV (25.47 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 168.8 mV (26.80 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_L:C at 125 C

Side inputs (A * B), corner `tt_hot`. The victim wire takes 92.85 ps rising and 118.31 ps falling from 10 % to 90 %, so the span runs from -118.31 ps to +118.31 ps and a search can reach from -236.61 ps to +236.61 ps. The figure is [arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_hot.svg](arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_hot.svg), and its histograms are also in [arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_hot.txt](arcs_l_NAND3xp33_ASAP7_75t_L_C_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +69.93 ps (+75.8 %) | {10 10} | rise, fall | +59.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +95.03 ps (+88.5 %) | {01 01} | fall, rise | +59.2 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -34.97 ps (-37.9 %) | {10 01} | rise, rise | -29.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -46.87 ps (-43.7 %) | {01 10} | fall, fall | -59.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 161.5 mV (25.63 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 167.5 mV (26.59 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### BUFx4_ASAP7_75t_L:A at -40 C

The arc has no side inputs, corner `tt_cold`. The victim wire takes 20.07 ps rising and 18.35 ps falling from 10 % to 90 %, so the span runs from -20.07 ps to +20.07 ps and a search can reach from -40.14 ps to +40.14 ps. The figure is [arcs_l_BUFx4_ASAP7_75t_L_A_tt_cold.svg](arcs_l_BUFx4_ASAP7_75t_L_A_tt_cold.svg), and its histograms are also in [arcs_l_BUFx4_ASAP7_75t_L_A_tt_cold.txt](arcs_l_BUFx4_ASAP7_75t_L_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +24.47 ps (+41.1 %) | {01 10} | rise, fall | +15.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +24.46 ps (+39.9 %) | {10 01} | fall, rise | +15.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -5.92 ps (-10.0 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 8 passes |
| speedup, fall | -9.70 ps (-15.8 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 8 passes |
| slowdown, rise, supply noise alone | +10.19 ps (+17.1 %) | {01 10} | rise, fall | +10.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 7 passes |
| slowdown, fall, supply noise alone | +14.39 ps (+23.5 %) | {10 01} | fall, rise | +10.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 6 passes |
| speedup, rise, supply noise alone | -5.92 ps (-9.9 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |
| speedup, fall, supply noise alone | -9.70 ps (-15.8 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 74.5 mV (11.83 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.05 0 0.1 | finished, 6 passes |
| receiver input | high | 89.5 mV (14.21 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 3 passes |

### BUFx4_ASAP7_75t_L:A at 125 C

The arc has no side inputs, corner `tt_hot`. The victim wire takes 24.55 ps rising and 22.42 ps falling from 10 % to 90 %, so the span runs from -24.55 ps to +24.55 ps and a search can reach from -49.10 ps to +49.10 ps. The figure is [arcs_l_BUFx4_ASAP7_75t_L_A_tt_hot.svg](arcs_l_BUFx4_ASAP7_75t_L_A_tt_hot.svg), and its histograms are also in [arcs_l_BUFx4_ASAP7_75t_L_A_tt_hot.txt](arcs_l_BUFx4_ASAP7_75t_L_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +23.92 ps (+36.2 %) | {01 10} | rise, fall | +18.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +22.06 ps (+31.9 %) | {10 01} | fall, rise | +12.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -5.99 ps (-9.1 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 8 passes |
| speedup, fall | -9.88 ps (-14.3 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 8 passes |
| slowdown, rise, supply noise alone | +11.65 ps (+17.7 %) | {01 10} | rise, fall | +12.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 7 passes |
| slowdown, fall, supply noise alone | +13.96 ps (+20.2 %) | {10 01} | fall, rise | +6.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 6 passes |
| speedup, rise, supply noise alone | -5.99 ps (-9.1 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |
| speedup, fall, supply noise alone | -9.87 ps (-14.3 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 68.7 mV (10.90 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 87.1 mV (13.82 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.1 mV (0.02 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### INVx1_ASAP7_75t_L:A at -40 C

The arc has no side inputs, corner `tt_cold`. The victim wire takes 49.14 ps rising and 40.79 ps falling from 10 % to 90 %, so the span runs from -49.14 ps to +49.14 ps and a search can reach from -98.27 ps to +98.27 ps. The figure is [arcs_l_INVx1_ASAP7_75t_L_A_tt_cold.svg](arcs_l_INVx1_ASAP7_75t_L_A_tt_cold.svg), and its histograms are also in [arcs_l_INVx1_ASAP7_75t_L_A_tt_cold.txt](arcs_l_INVx1_ASAP7_75t_L_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +42.81 ps (+65.7 %) | {10 10} | rise, fall | +24.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +40.48 ps (+64.7 %) | {01 01} | fall, rise | +24.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -21.67 ps (-33.2 %) | {10 01} | rise, rise | -24.6 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -20.41 ps (-32.6 %) | {01 10} | fall, fall | -24.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 143.9 mV (22.85 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 122.8 mV (19.50 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 2 passes |

### INVx1_ASAP7_75t_L:A at 125 C

The arc has no side inputs, corner `tt_hot`. The victim wire takes 61.25 ps rising and 47.22 ps falling from 10 % to 90 %, so the span runs from -61.25 ps to +61.25 ps and a search can reach from -122.50 ps to +122.50 ps. The figure is [arcs_l_INVx1_ASAP7_75t_L_A_tt_hot.svg](arcs_l_INVx1_ASAP7_75t_L_A_tt_hot.svg), and its histograms are also in [arcs_l_INVx1_ASAP7_75t_L_A_tt_hot.txt](arcs_l_INVx1_ASAP7_75t_L_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +50.34 ps (+68.6 %) | {10 10} | rise, fall | +30.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +40.54 ps (+58.8 %) | {01 01} | fall, rise | +15.3 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -24.67 ps (-33.6 %) | {10 01} | rise, rise | -30.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -22.04 ps (-32.0 %) | {01 10} | fall, fall | -15.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 144.7 mV (22.96 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 119.3 mV (18.94 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.4 mV (0.05 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 2 passes |

### NAND2xp33_ASAP7_75t_L:A at -40 C

Side inputs B, corner `tt_cold`. The victim wire takes 135.38 ps rising and 98.37 ps falling from 10 % to 90 %, so the span runs from -135.38 ps to +135.38 ps and a search can reach from -270.76 ps to +270.76 ps. The figure is [arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_cold.svg](arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_cold.svg), and its histograms are also in [arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_cold.txt](arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +111.82 ps (+96.2 %) | {10 10} | rise, fall | +67.7 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 3 passes |
| slowdown, fall | +87.31 ps (+89.5 %) | {01 01} | fall, rise | +33.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -56.31 ps (-48.4 %) | {10 01} | rise, rise | -67.7 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -44.35 ps (-45.5 %) | {01 10} | fall, fall | -33.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 190.4 mV (30.23 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 173.7 mV (27.58 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND2xp33_ASAP7_75t_L:A at 125 C

Side inputs B, corner `tt_hot`. The victim wire takes 171.44 ps rising and 117.92 ps falling from 10 % to 90 %, so the span runs from -171.44 ps to +171.44 ps and a search can reach from -342.89 ps to +342.89 ps. The figure is [arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_hot.svg](arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_hot.svg), and its histograms are also in [arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_hot.txt](arcs_l_NAND2xp33_ASAP7_75t_L_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +136.60 ps (+102.0 %) | {10 10} | rise, fall | +85.7 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 3 passes |
| slowdown, fall | +92.03 ps (+85.1 %) | {01 01} | fall, rise | +42.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -67.51 ps (-50.4 %) | {10 01} | rise, rise | -85.7 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -51.00 ps (-47.2 %) | {01 10} | fall, fall | -42.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 190.7 mV (30.26 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 172.1 mV (27.32 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.6 mV (0.08 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND2xp33_ASAP7_75t_L:B at -40 C

Side inputs A, corner `tt_cold`. The victim wire takes 133.75 ps rising and 98.30 ps falling from 10 % to 90 %, so the span runs from -133.75 ps to +133.75 ps and a search can reach from -267.50 ps to +267.50 ps. The figure is [arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_cold.svg](arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_cold.svg), and its histograms are also in [arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_cold.txt](arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +111.61 ps (+96.6 %) | {10 10} | rise, fall | +66.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 3 passes |
| slowdown, fall | +80.11 ps (+80.8 %) | {01 01} | fall, rise | +33.4 ps | VDD 1.1 0.9 1.1 1.1 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -56.10 ps (-48.6 %) | {10 01} | rise, rise | -66.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -45.14 ps (-45.5 %) | {01 10} | fall, fall | -33.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 190.5 mV (30.23 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 172.2 mV (27.33 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND2xp33_ASAP7_75t_L:B at 125 C

Side inputs A, corner `tt_hot`. The victim wire takes 169.00 ps rising and 117.83 ps falling from 10 % to 90 %, so the span runs from -169.00 ps to +169.00 ps and a search can reach from -338.00 ps to +338.00 ps. The figure is [arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_hot.svg](arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_hot.svg), and its histograms are also in [arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_hot.txt](arcs_l_NAND2xp33_ASAP7_75t_L_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +136.21 ps (+102.3 %) | {10 10} | rise, fall | +84.5 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 3 passes |
| slowdown, fall | +87.81 ps (+80.0 %) | {01 01} | fall, rise | +42.2 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -67.44 ps (-50.6 %) | {10 01} | rise, rise | -84.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -51.59 ps (-47.0 %) | {01 10} | fall, fall | -42.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 191.6 mV (30.41 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 171.0 mV (27.14 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.6 mV (0.08 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 6 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

## Points without a value

Every point has a value.

## Several output crossings

1 measured point(s) had a receiver output that crossed its threshold more than once, and their delay runs to the last crossing. At most 10 are listed for each arc, and the points file flags every one.

- AOI22xp33_ASAP7_75t_L:B2 at 125 C, search_slowdown: rise, fall +83.1 ps, VDD 0.9 1.1 1.1 0.9 / ground 0.1 0 0 0.1: +71.15 ps, 3 crossings

## Faults

Every search finished, and no arc stopped.
