# Coupled-path study `arcs_r`

Written by `./target/release/prong noise --study studies/arcs_r.toml --report reports/noise --report-only` (PRONG 0.1.0, commit b9312b0fd192). Do not edit; run the command again.

## Design

Each victim arc drives a 20 um M2 wire of three pi segments into a BUFx4 receiver loaded with 10 fF. An aggressor path of the same form, driven by BUFx4, runs beside it with a 0.5 fF capacitor at each of the four wire nodes. Every gate has its own VDD and ground source, and the rails are listed for stages 1 to 4: victim driver, victim receiver, aggressor driver and aggressor receiver. Each stage's VDD is 0.9, 1 or 1.1 times nominal, and its ground is 0, 0.05 or 0.1 times nominal VDD. Inputs are the driver waveform at 20 ps, and every transient runs with `.option noopiter klu abstol=1e-9`. A victim pin with side inputs is studied in the side state that its label names (`CELL:PIN:WHEN`), or else in the state with the slowest nominal path. `prong noise --states` gives every sensitising state of a pin a label of its own.

The delay runs from the victim input's 50 % crossing to the last crossing of the receiver output, in its final direction, at the middle of the receiver's own rails. A change is that delay less the nominal delay of the same edge (quiet-low aggressor, nominal rails), so a slowdown is positive. The reference writes a slowdown as a negative variation, so compare magnitudes.

Edges and patterns are those of the wires, and an input pattern is written as the reference writes it, {victim aggressor} with 01 rising. The span holds 9 skews from minus to plus the victim wire's 10 % to 90 % transition at nominal rails. The aggressor is placed so that both wires cross together at the middle skew (0 ps).

For each arc and temperature, every pattern and skew of the span is run at nominal rails, followed by a sample of 200 points drawn with seed 20261220. Both stay inside the span. Then, for each objective (the worst slowdown and the worst speedup) and each victim edge, a search starts from the sample's worst point of that edge. A search never moves to the other edge. Each pass measures the neighbours of the current point, which differ from it in one factor (another pattern, another skew of the span, or one rail at another level), and moves to the worst of them. A point inside the span has 27 neighbours. Passes repeat until no neighbour is worse, at most 10 from each start.

From an end of the span the skew may also step past it, one step at a time, up to twice the span. A worst past the span is marked as such. A worst still at twice the span is marked as at the search's limit, because a worse point may lie beyond it.

Each point runs in its own window. The earlier of its two input edges starts at the settle time (50 ps) and the other follows at the point's skew. The transient stops after the later edge by the slower nominal path delay, the largest slowdown measured in the stages before the point's own (none for the nominal runs, the nominal runs for the sample, and every stage so far for each search pass), and a margin of the whole input edge and twice the slower tail of the receiver output from its middle crossing to within 2 % of its rail. A glitch point stops after its aggressor edge by the slower nominal path delay and the margin. A delay point whose receiver output, or a glitch point whose victim wire, lies more than 2 % of its swing from its final level at the stop time runs again with its window doubled, and then four times as long, and one still unsettled then has no value.

For the reference's case of supply noise alone, the same searches run again on `BUFx4_ASAP7_75t_R:A` with every ground at 0, starting from the worst points at nominal rails.

Glitch runs hold the victim input low or high while the aggressor wire rises or falls. The four cases at nominal rails run first, then a glitch sample of 40 points over both levels, both aggressor edges and the rails, drawn with the same seed. For each quiet level, one search looks for the largest peak at the receiver input and another for the largest peak at the receiver output, each from the glitch sample's largest of that level. They make the same moves less the level (the aggressor edge, or one rail at another level) and have the same pass limit. A peak is measured from the node's level when the aggressor edge starts, towards the other rail. It is given in mV and as a share of the receiver's own VDD, which is the VDD of stage 2 at that point.

A point whose transient fails is run again with rung 1 `.option noopiter abstol=1e-9`, then rung 2 `.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5`, then rung 3 `.option klu abstol=1e-9 rshunt=1e11`, in that order. Every rung refuses a start that ngspice reaches only through its transient operating point, and the points file names the rung that served (rung 0 is the study's own options). A point that fails every rung has no value.

A search that reaches its pass limit or meets a neighbour without a value is unfinished. Its best point so far is still reported, marked UNFINISHED, and `prong noise` then exits with a failure.

## Run

This report was rebuilt from the points files by `./target/release/prong noise --study studies/arcs_r.toml --report reports/noise --report-only` (PRONG 0.1.0, commit b9312b0fd192), so it has no wall time of its own.
The arcs were run by these commands:

- `.../prong noise --study studies/arcs_r.toml --victims AOI22xp33_ASAP7_75t_R:A1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims AOI22xp33_ASAP7_75t_R:A1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims AOI22xp33_ASAP7_75t_R:A2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims AOI22xp33_ASAP7_75t_R:A2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims AOI22xp33_ASAP7_75t_R:B1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims AOI22xp33_ASAP7_75t_R:B1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims AOI22xp33_ASAP7_75t_R:B2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims AOI22xp33_ASAP7_75t_R:B2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims OAI21xp5_ASAP7_75t_R:A1 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims OAI21xp5_ASAP7_75t_R:A1 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims OAI21xp5_ASAP7_75t_R:A2 --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims OAI21xp5_ASAP7_75t_R:A2 --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims OAI21xp5_ASAP7_75t_R:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims OAI21xp5_ASAP7_75t_R:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims MAJx2_ASAP7_75t_R:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims MAJx2_ASAP7_75t_R:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims MAJx2_ASAP7_75t_R:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims MAJx2_ASAP7_75t_R:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims MAJx2_ASAP7_75t_R:C --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims MAJx2_ASAP7_75t_R:C --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims XOR2xp5_ASAP7_75t_R:A:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims XOR2xp5_ASAP7_75t_R:A:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims XOR2xp5_ASAP7_75t_R:A:!B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims XOR2xp5_ASAP7_75t_R:A:!B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims XOR2xp5_ASAP7_75t_R:B:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims XOR2xp5_ASAP7_75t_R:B:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims XOR2xp5_ASAP7_75t_R:B:!A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims XOR2xp5_ASAP7_75t_R:B:!A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND3xp33_ASAP7_75t_R:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND3xp33_ASAP7_75t_R:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND3xp33_ASAP7_75t_R:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND3xp33_ASAP7_75t_R:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND3xp33_ASAP7_75t_R:C --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND3xp33_ASAP7_75t_R:C --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims BUFx4_ASAP7_75t_R:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims BUFx4_ASAP7_75t_R:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims INVx1_ASAP7_75t_R:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims INVx1_ASAP7_75t_R:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND2xp33_ASAP7_75t_R:A --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND2xp33_ASAP7_75t_R:A --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND2xp33_ASAP7_75t_R:B --corners tt_cold --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)
- `.../prong noise --study studies/arcs_r.toml --victims NAND2xp33_ASAP7_75t_R:B --corners tt_hot --jobs 1 --batch-only` (PRONG 0.1.0, commit 983797bae293), 1 arc(s)

The arcs' own times add up to 25350 s.

They ran 45192 transients, retries and longer windows included. 0 point(s) have no value, 1600 were measured on a retry, and 529 ran again with a longer window.

## Results

Rise and fall are the victim wire's edges, and each worst is the end of its search. Each glitch peak is the largest that its search found, with the victim input held low or high, in mV and in % of the receiver's own VDD. A figure holds the histograms of the sample's delay change and of the glitch sample's peak at the receiver input.

| Victim | Temperature | Side inputs | Nominal delay rise / fall (ps) | Slowdown, rise | Slowdown, fall | Speedup, rise | Speedup, fall | Receiver input, input low | Receiver input, input high | Receiver output, input low | Receiver output, input high | Searches | Transients | No value | Retried | Longer window | Time (s) | Figure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_R:A1 | -40 C | (A2 * !B1 * B2) | 151.21 / 131.32 | +201.36 ps (+133.2 %) | +144.46 ps (+110.0 %) | -68.95 ps (-45.6 %) | -56.12 ps (-42.7 %) | 196.7 mV (31.23 %) | 175.6 mV (27.87 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 983 | 0 | 23 | 31 | 771 | [figure](arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_R:A1 | 125 C | (A2 * !B1 * B2) | 169.10 / 141.79 | +198.32 ps (+117.3 %) | +134.76 ps (+95.0 %) | -78.82 ps (-46.6 %) | -63.00 ps (-44.4 %) | 195.5 mV (31.03 %) | 172.7 mV (27.42 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 974 | 0 | 5 | 55 | 747 | [figure](arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_R:A2 | -40 C | (A1 * !B1 * B2) | 150.75 / 132.82 | +201.59 ps (+133.7 %) | +119.96 ps (+90.3 %) | -68.91 ps (-45.7 %) | -58.58 ps (-44.1 %) | 196.7 mV (31.23 %) | 173.0 mV (27.47 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 1046 | 0 | 30 | 31 | 806 | [figure](arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_R:A2 | 125 C | (A1 * !B1 * B2) | 168.54 / 143.35 | +200.03 ps (+118.7 %) | +117.58 ps (+82.0 %) | -78.91 ps (-46.8 %) | -64.57 ps (-45.0 %) | 195.7 mV (31.06 %) | 171.0 mV (27.15 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1024 | 0 | 3 | 59 | 784 | [figure](arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_R:B1 | -40 C | (!A1 * A2 * B2) | 151.70 / 130.62 | +164.74 ps (+108.6 %) | +144.80 ps (+110.8 %) | -71.05 ps (-46.8 %) | -55.90 ps (-42.8 %) | 194.0 mV (30.79 %) | 175.5 mV (27.86 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 970 | 0 | 15 | 26 | 741 | [figure](arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_R:B1 | 125 C | (!A1 * A2 * B2) | 169.59 / 140.90 | +181.42 ps (+107.0 %) | +134.79 ps (+95.7 %) | -80.43 ps (-47.4 %) | -62.66 ps (-44.5 %) | 194.0 mV (30.80 %) | 173.0 mV (27.46 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 982 | 0 | 4 | 56 | 753 | [figure](arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_hot.svg) |
| AOI22xp33_ASAP7_75t_R:B2 | -40 C | (!A1 * A2 * B1) | 151.07 / 131.98 | +165.66 ps (+109.7 %) | +117.65 ps (+89.1 %) | -70.94 ps (-47.0 %) | -58.33 ps (-44.2 %) | 194.0 mV (30.79 %) | 173.0 mV (27.47 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 1022 | 0 | 20 | 25 | 752 | [figure](arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_cold.svg) |
| AOI22xp33_ASAP7_75t_R:B2 | 125 C | (!A1 * A2 * B1) | 168.84 / 142.29 | +181.23 ps (+107.3 %) | +117.17 ps (+82.3 %) | -80.41 ps (-47.6 %) | -64.22 ps (-45.1 %) | 194.2 mV (30.83 %) | 171.3 mV (27.19 %) | 0.4 mV (0.06 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1028 | 0 | 2 | 56 | 773 | [figure](arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_R:A1 | -40 C | (!A2 * B) | 117.01 / 105.42 | +140.17 ps (+119.8 %) | +88.79 ps (+84.2 %) | -47.95 ps (-41.0 %) | -40.71 ps (-38.6 %) | 180.6 mV (28.67 %) | 156.3 mV (24.81 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1004 | 0 | 41 | 6 | 564 | [figure](arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_R:A1 | 125 C | (!A2 * B) | 130.53 / 114.60 | +140.00 ps (+107.3 %) | +83.86 ps (+73.2 %) | -53.46 ps (-41.0 %) | -44.63 ps (-38.9 %) | 180.0 mV (28.57 %) | 154.0 mV (24.45 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 949 | 0 | 7 | 0 | 460 | [figure](arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_R:A2 | -40 C | (!A1 * B) | 117.88 / 104.93 | +116.50 ps (+98.8 %) | +88.70 ps (+84.5 %) | -49.35 ps (-41.9 %) | -40.52 ps (-38.6 %) | 177.9 mV (28.23 %) | 156.3 mV (24.82 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 976 | 0 | 18 | 3 | 403 | [figure](arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_R:A2 | 125 C | (!A1 * B) | 131.44 / 113.96 | +125.62 ps (+95.6 %) | +83.66 ps (+73.4 %) | -54.67 ps (-41.6 %) | -44.35 ps (-38.9 %) | 178.5 mV (28.33 %) | 154.2 mV (24.48 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 961 | 0 | 11 | 0 | 459 | [figure](arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_hot.svg) |
| OAI21xp5_ASAP7_75t_R:B | -40 C | (A1 * !A2) | 84.65 / 104.74 | +66.71 ps (+78.8 %) | +104.69 ps (+100.0 %) | -28.83 ps (-34.1 %) | -39.22 ps (-37.4 %) | 144.4 mV (22.91 %) | 158.8 mV (25.21 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 959 | 0 | 24 | 4 | 490 | [figure](arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_cold.svg) |
| OAI21xp5_ASAP7_75t_R:B | 125 C | (A1 * !A2) | 94.31 / 114.04 | +69.61 ps (+73.8 %) | +96.93 ps (+85.0 %) | -31.83 ps (-33.7 %) | -43.12 ps (-37.8 %) | 145.1 mV (23.03 %) | 155.8 mV (24.72 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 901 | 0 | 1 | 0 | 438 | [figure](arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_hot.svg) |
| MAJx2_ASAP7_75t_R:A | -40 C | (!B * C) | 80.94 / 84.03 | +61.99 ps (+76.6 %) | +59.02 ps (+70.2 %) | -14.40 ps (-17.8 %) | -18.40 ps (-21.9 %) | 98.9 mV (15.69 %) | 122.7 mV (19.47 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1164 | 0 | 24 | 0 | 643 | [figure](arcs_r_MAJx2_ASAP7_75t_R_A_tt_cold.svg) |
| MAJx2_ASAP7_75t_R:A | 125 C | (!B * C) | 90.04 / 93.80 | +55.82 ps (+62.0 %) | +51.57 ps (+55.0 %) | -15.36 ps (-17.1 %) | -18.98 ps (-20.2 %) | 94.1 mV (14.93 %) | 121.5 mV (19.28 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1066 | 0 | 5 | 0 | 591 | [figure](arcs_r_MAJx2_ASAP7_75t_R_A_tt_hot.svg) |
| MAJx2_ASAP7_75t_R:B | -40 C | (!A * C) | 82.90 / 85.82 | +62.75 ps (+75.7 %) | +65.44 ps (+76.3 %) | -14.42 ps (-17.4 %) | -19.32 ps (-22.5 %) | 98.9 mV (15.69 %) | 122.7 mV (19.48 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1457 | 0 | 160 | 0 | 1164 | [figure](arcs_r_MAJx2_ASAP7_75t_R_B_tt_cold.svg) |
| MAJx2_ASAP7_75t_R:B | 125 C | (!A * C) | 92.68 / 95.74 | +55.59 ps (+60.0 %) | +55.01 ps (+57.5 %) | -15.47 ps (-16.7 %) | -19.85 ps (-20.7 %) | 94.1 mV (14.93 %) | 121.5 mV (19.28 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1113 | 0 | 6 | 0 | 616 | [figure](arcs_r_MAJx2_ASAP7_75t_R_B_tt_hot.svg) |
| MAJx2_ASAP7_75t_R:C | -40 C | (!A * B) | 80.46 / 85.03 | +64.60 ps (+80.3 %) | +61.70 ps (+72.6 %) | -15.18 ps (-18.9 %) | -18.90 ps (-22.2 %) | 98.8 mV (15.68 %) | 122.7 mV (17.53 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1960 | 0 | 294 | 0 | 1709 | [figure](arcs_r_MAJx2_ASAP7_75t_R_C_tt_cold.svg) |
| MAJx2_ASAP7_75t_R:C | 125 C | (!A * B) | 89.82 / 94.86 | +57.04 ps (+63.5 %) | +52.86 ps (+55.7 %) | -16.29 ps (-18.1 %) | -19.43 ps (-20.5 %) | 94.0 mV (14.92 %) | 121.5 mV (19.28 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1112 | 0 | 5 | 0 | 575 | [figure](arcs_r_MAJx2_ASAP7_75t_R_C_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_R:A:B | -40 C | B | 119.08 / 104.83 | +141.38 ps (+118.7 %) | +104.82 ps (+100.0 %) | -48.46 ps (-40.7 %) | -39.11 ps (-37.3 %) | 178.4 mV (28.32 %) | 158.0 mV (25.08 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1749 | 0 | 306 | 6 | 1408 | [figure](arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_R:A:B | 125 C | B | 132.82 / 114.03 | +139.72 ps (+105.2 %) | +96.17 ps (+84.3 %) | -54.17 ps (-40.8 %) | -43.66 ps (-38.3 %) | 177.9 mV (28.24 %) | 155.0 mV (24.60 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 924 | 0 | 6 | 0 | 474 | [figure](arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_R:A:!B | -40 C | !B | 127.24 / 91.99 | +162.37 ps (+127.6 %) | +79.03 ps (+85.9 %) | -41.40 ps (-32.5 %) | -23.98 ps (-26.1 %) | 130.4 mV (20.70 %) | 182.0 mV (28.89 %) | 0.2 mV (0.03 %) | 0.3 mV (0.04 %) | 8 of 8 finished | 1136 | 0 | 99 | 7 | 694 | [figure](arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_R:A:!B | 125 C | !B | 142.47 / 100.96 | +162.84 ps (+114.3 %) | +70.23 ps (+69.6 %) | -45.73 ps (-32.1 %) | -24.34 ps (-24.1 %) | 126.0 mV (20.01 %) | 181.0 mV (28.73 %) | 0.2 mV (0.03 %) | 0.3 mV (0.04 %) | 8 of 8 finished | 1065 | 0 | 9 | 2 | 573 | [figure](arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_R:B:A | -40 C | A | 118.62 / 106.34 | +141.41 ps (+119.2 %) | +89.26 ps (+83.9 %) | -48.44 ps (-40.8 %) | -40.92 ps (-38.5 %) | 178.4 mV (28.32 %) | 155.6 mV (24.70 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 1339 | 0 | 187 | 6 | 885 | [figure](arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_R:B:A | 125 C | A | 132.26 / 115.60 | +140.66 ps (+106.3 %) | +84.34 ps (+73.0 %) | -54.15 ps (-40.9 %) | -44.90 ps (-38.8 %) | 178.1 mV (28.27 %) | 153.3 mV (24.34 %) | 0.3 mV (0.04 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 948 | 0 | 6 | 0 | 471 | [figure](arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_hot.svg) |
| XOR2xp5_ASAP7_75t_R:B:!A | -40 C | !A | 126.33 / 91.97 | +162.57 ps (+128.7 %) | +76.69 ps (+83.4 %) | -41.58 ps (-32.9 %) | -23.34 ps (-25.4 %) | 130.4 mV (20.70 %) | 182.0 mV (28.88 %) | 0.2 mV (0.03 %) | 0.3 mV (0.04 %) | 8 of 8 finished | 1051 | 0 | 76 | 8 | 525 | [figure](arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_cold.svg) |
| XOR2xp5_ASAP7_75t_R:B:!A | 125 C | !A | 141.37 / 100.91 | +162.96 ps (+115.3 %) | +68.84 ps (+68.2 %) | -45.88 ps (-32.5 %) | -23.70 ps (-23.5 %) | 126.0 mV (20.01 %) | 179.9 mV (28.56 %) | 0.2 mV (0.03 %) | 0.3 mV (0.04 %) | 8 of 8 finished | 1065 | 0 | 9 | 2 | 575 | [figure](arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_R:A | -40 C | (B * C) | 102.22 / 128.73 | +87.57 ps (+85.7 %) | +127.31 ps (+98.9 %) | -39.55 ps (-38.7 %) | -56.38 ps (-43.8 %) | 164.5 mV (26.11 %) | 172.1 mV (27.31 %) | 0.2 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 965 | 0 | 6 | 6 | 427 | [figure](arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_R:A | 125 C | (B * C) | 114.20 / 139.27 | +96.58 ps (+84.6 %) | +121.56 ps (+87.3 %) | -44.16 ps (-38.7 %) | -62.14 ps (-44.6 %) | 165.6 mV (26.28 %) | 170.4 mV (27.05 %) | 0.3 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 904 | 0 | 5 | 0 | 423 | [figure](arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_R:B | -40 C | (A * C) | 103.14 / 128.58 | +87.74 ps (+85.1 %) | +146.60 ps (+114.0 %) | -39.75 ps (-38.5 %) | -54.45 ps (-42.4 %) | 164.7 mV (26.14 %) | 174.0 mV (27.61 %) | 0.2 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 937 | 0 | 2 | 6 | 403 | [figure](arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_R:B | 125 C | (A * C) | 115.34 / 139.22 | +97.00 ps (+84.1 %) | +138.47 ps (+99.5 %) | -44.46 ps (-38.5 %) | -60.79 ps (-43.7 %) | 165.6 mV (26.29 %) | 171.7 mV (27.25 %) | 0.3 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 895 | 0 | 11 | 1 | 378 | [figure](arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_hot.svg) |
| NAND3xp33_ASAP7_75t_R:C | -40 C | (A * B) | 104.12 / 128.22 | +87.84 ps (+84.4 %) | +152.10 ps (+118.6 %) | -39.95 ps (-38.4 %) | -53.56 ps (-41.8 %) | 164.7 mV (26.14 %) | 174.7 mV (27.73 %) | 0.2 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 991 | 0 | 29 | 6 | 435 | [figure](arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_cold.svg) |
| NAND3xp33_ASAP7_75t_R:C | 125 C | (A * B) | 116.56 / 139.01 | +97.33 ps (+83.5 %) | +143.14 ps (+103.0 %) | -44.72 ps (-38.4 %) | -60.06 ps (-43.2 %) | 165.6 mV (26.29 %) | 172.2 mV (27.34 %) | 0.3 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 890 | 0 | 4 | 3 | 358 | [figure](arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_hot.svg) |
| BUFx4_ASAP7_75t_R:A | -40 C | (no side inputs) | 73.81 / 76.61 | +43.75 ps (+59.3 %) | +43.64 ps (+57.0 %) | -9.29 ps (-12.6 %) | -14.24 ps (-18.6 %) | 73.0 mV (11.58 %) | 90.9 mV (12.98 %) | 0.1 mV (0.02 %) | 0.1 mV (0.02 %) | 12 of 12 finished | 1368 | 0 | 2 | 0 | 480 | [figure](arcs_r_BUFx4_ASAP7_75t_R_A_tt_cold.svg) |
| BUFx4_ASAP7_75t_R:A | 125 C | (no side inputs) | 80.96 / 85.81 | +37.28 ps (+46.1 %) | +37.20 ps (+43.3 %) | -9.41 ps (-11.6 %) | -14.47 ps (-16.9 %) | 67.6 mV (10.73 %) | 88.8 mV (14.10 %) | 0.1 mV (0.02 %) | 0.1 mV (0.02 %) | 12 of 12 finished | 1453 | 0 | 82 | 0 | 522 | [figure](arcs_r_BUFx4_ASAP7_75t_R_A_tt_hot.svg) |
| INVx1_ASAP7_75t_R:A | -40 C | (no side inputs) | 82.84 / 78.87 | +66.05 ps (+79.7 %) | +62.16 ps (+78.8 %) | -28.60 ps (-34.5 %) | -25.70 ps (-32.6 %) | 147.6 mV (23.42 %) | 123.9 mV (19.66 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 978 | 0 | 20 | 0 | 281 | [figure](arcs_r_INVx1_ASAP7_75t_R_A_tt_cold.svg) |
| INVx1_ASAP7_75t_R:A | 125 C | (no side inputs) | 92.12 / 85.93 | +68.23 ps (+74.1 %) | +56.75 ps (+66.0 %) | -31.18 ps (-33.8 %) | -27.47 ps (-32.0 %) | 148.5 mV (23.57 %) | 120.4 mV (19.11 %) | 0.2 mV (0.03 %) | 0.2 mV (0.03 %) | 8 of 8 finished | 983 | 0 | 11 | 0 | 302 | [figure](arcs_r_INVx1_ASAP7_75t_R_A_tt_hot.svg) |
| NAND2xp33_ASAP7_75t_R:A | -40 C | B | 152.10 / 128.52 | +151.43 ps (+99.6 %) | +143.09 ps (+111.3 %) | -72.05 ps (-47.4 %) | -55.64 ps (-43.3 %) | 195.0 mV (30.95 %) | 179.5 mV (28.49 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 890 | 0 | 9 | 0 | 374 | [figure](arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_cold.svg) |
| NAND2xp33_ASAP7_75t_R:A | 125 C | B | 170.85 / 138.58 | +175.75 ps (+102.9 %) | +133.79 ps (+96.5 %) | -82.68 ps (-48.4 %) | -62.44 ps (-45.1 %) | 195.6 mV (31.04 %) | 176.7 mV (28.05 %) | 0.5 mV (0.06 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 1025 | 0 | 8 | 62 | 377 | [figure](arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_hot.svg) |
| NAND2xp33_ASAP7_75t_R:B | -40 C | A | 151.30 / 129.77 | +151.24 ps (+100.0 %) | +116.87 ps (+90.1 %) | -71.88 ps (-47.5 %) | -57.86 ps (-44.6 %) | 195.0 mV (30.95 %) | 176.7 mV (28.05 %) | 0.3 mV (0.04 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 936 | 0 | 7 | 0 | 348 | [figure](arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_cold.svg) |
| NAND2xp33_ASAP7_75t_R:B | 125 C | A | 169.87 / 139.84 | +175.19 ps (+103.1 %) | +115.95 ps (+82.9 %) | -82.57 ps (-48.6 %) | -63.78 ps (-45.6 %) | 195.8 mV (31.07 %) | 174.8 mV (27.75 %) | 0.5 mV (0.06 %) | 0.2 mV (0.04 %) | 8 of 8 finished | 1049 | 0 | 8 | 62 | 401 | [figure](arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_hot.svg) |

## Side states

Each pin below was studied in two or more of its sensitising states, each as an arc of its own. The group without `when` of PRONG's own library holds the slowest state at every table point. For each temperature and victim edge, the state that it carries at the table point nearest the study's load and input slew is set against the states with the worst slowdown and the worst speedup. The victim wire's edge is the output edge of the victim driver, so a rising victim is judged on `cell_rise` and a falling one on `cell_fall`. The slowest state can differ between the edges, so each edge is judged on its own.

The load on the victim driver is the wire (20 um of M2), the 4 coupling capacitors of 0.5 fF counted to ground, and the input pin of the receiver, the larger of its rise and fall capacitance. The table point is the nearest index on each axis of the pin's own grid, for the study's input slew of 20 ps. A worst is the end of its search, and no verdict is given where a state was not studied or its search is unfinished.

### XOR2xp5_ASAP7_75t_R pin A at -40 C

The victim driver sees 6.226 fF at `tt_cold`: 3.691 fF of wire, 2.000 fF of coupling and 0.535 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 5). The tables are read from `build/runs/tt_cold/XOR2xp5_ASAP7_75t_R/model.json`, made by `./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit e320295a2e24), and the receiver's capacitance from `build/runs/tt_cold/BUFx4_ASAP7_75t_R/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| B | XOR2xp5_ASAP7_75t_R:A:B | +141.38 ps | -48.46 ps | +104.82 ps | -39.11 ps | 55.27 | 43.35 |
| !B | XOR2xp5_ASAP7_75t_R:A:!B | +162.37 ps | -41.40 ps | +79.03 ps | -23.98 ps | 63.64 | 40.82 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !B (63.64 ps) | !B | yes | B | no |
| fall | B (43.35 ps) | B | yes | B | yes |

### XOR2xp5_ASAP7_75t_R pin A at 125 C

The victim driver sees 6.233 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.542 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 6). The tables are read from `build/runs/tt_hot/XOR2xp5_ASAP7_75t_R/model.json`, made by `./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit e320295a2e24), and the receiver's capacitance from `build/runs/tt_hot/BUFx4_ASAP7_75t_R/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| B | XOR2xp5_ASAP7_75t_R:A:B | +139.72 ps | -54.17 ps | +96.17 ps | -43.66 ps | 63.07 | 47.88 |
| !B | XOR2xp5_ASAP7_75t_R:A:!B | +162.84 ps | -45.73 ps | +70.23 ps | -24.34 ps | 73.05 | 44.67 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !B (73.05 ps) | !B | yes | B | no |
| fall | B (47.88 ps) | B | yes | B | yes |

### XOR2xp5_ASAP7_75t_R pin B at -40 C

The victim driver sees 6.226 fF at `tt_cold`: 3.691 fF of wire, 2.000 fF of coupling and 0.535 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 6). The tables are read from `build/runs/tt_cold/XOR2xp5_ASAP7_75t_R/model.json`, made by `./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit e320295a2e24), and the receiver's capacitance from `build/runs/tt_cold/BUFx4_ASAP7_75t_R/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| A | XOR2xp5_ASAP7_75t_R:B:A | +141.41 ps | -48.44 ps | +89.26 ps | -40.92 ps | 54.99 | 44.86 |
| !A | XOR2xp5_ASAP7_75t_R:B:!A | +162.57 ps | -41.58 ps | +76.69 ps | -23.34 ps | 62.53 | 40.79 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !A (62.53 ps) | !A | yes | A | no |
| fall | A (44.86 ps) | A | yes | A | yes |

### XOR2xp5_ASAP7_75t_R pin B at 125 C

The victim driver sees 6.233 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.542 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 5). The tables are read from `build/runs/tt_hot/XOR2xp5_ASAP7_75t_R/model.json`, made by `./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (PRONG 0.1.0, commit e320295a2e24), and the receiver's capacitance from `build/runs/tt_hot/BUFx4_ASAP7_75t_R/model.json`.

| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |
|---|---|---|---|---|---|---|---|
| A | XOR2xp5_ASAP7_75t_R:B:A | +140.66 ps | -54.15 ps | +84.34 ps | -44.90 ps | 62.83 | 49.45 |
| !A | XOR2xp5_ASAP7_75t_R:B:!A | +162.96 ps | -45.88 ps | +68.84 ps | -23.70 ps | 71.62 | 44.61 |

| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |
|---|---|---|---|---|---|
| rise | !A (71.62 ps) | !A | yes | A | no |
| fall | A (49.45 ps) | A | yes | A | yes |

## Crosstalk alone at zero skew

At nominal rails and the middle skew, where both wires cross together, the reference finds that opposite switching slows the victim and same switching speeds it up. The table gives yes where both victim edges do so, with the change of each edge.

| Victim | Temperature | Opposite pattern slows | Same pattern speeds up |
|---|---|---|---|
| AOI22xp33_ASAP7_75t_R:A1 | -40 C | yes (rise +29.45 %, fall +25.95 %) | yes (rise -20.81 %, fall -20.80 %) |
| AOI22xp33_ASAP7_75t_R:A1 | 125 C | yes (rise +31.86 %, fall +27.61 %) | yes (rise -19.56 %, fall -18.58 %) |
| AOI22xp33_ASAP7_75t_R:A2 | -40 C | yes (rise +29.53 %, fall +25.66 %) | yes (rise -20.82 %, fall -20.56 %) |
| AOI22xp33_ASAP7_75t_R:A2 | 125 C | yes (rise +31.94 %, fall +27.31 %) | yes (rise -19.56 %, fall -18.38 %) |
| AOI22xp33_ASAP7_75t_R:B1 | -40 C | yes (rise +29.36 %, fall +26.07 %) | yes (rise -20.74 %, fall -20.85 %) |
| AOI22xp33_ASAP7_75t_R:B1 | 125 C | yes (rise +31.77 %, fall +27.76 %) | yes (rise -19.50 %, fall -18.61 %) |
| AOI22xp33_ASAP7_75t_R:B2 | -40 C | yes (rise +29.46 %, fall +25.81 %) | yes (rise -20.78 %, fall -20.63 %) |
| AOI22xp33_ASAP7_75t_R:B2 | 125 C | yes (rise +31.88 %, fall +27.49 %) | yes (rise -19.53 %, fall -18.43 %) |
| OAI21xp5_ASAP7_75t_R:A1 | -40 C | yes (rise +25.38 %, fall +21.52 %) | yes (rise -19.43 %, fall -18.40 %) |
| OAI21xp5_ASAP7_75t_R:A1 | 125 C | yes (rise +27.49 %, fall +22.58 %) | yes (rise -18.71 %, fall -16.86 %) |
| OAI21xp5_ASAP7_75t_R:A2 | -40 C | yes (rise +25.19 %, fall +21.60 %) | yes (rise -19.28 %, fall -18.45 %) |
| OAI21xp5_ASAP7_75t_R:A2 | 125 C | yes (rise +27.30 %, fall +22.68 %) | yes (rise -18.59 %, fall -16.89 %) |
| OAI21xp5_ASAP7_75t_R:B | -40 C | yes (rise +18.42 %, fall +21.64 %) | yes (rise -15.93 %, fall -18.55 %) |
| OAI21xp5_ASAP7_75t_R:B | 125 C | yes (rise +19.99 %, fall +22.68 %) | yes (rise -15.72 %, fall -16.98 %) |
| MAJx2_ASAP7_75t_R:A | -40 C | yes (rise +10.02 %, fall +8.35 %) | yes (rise -9.41 %, fall -8.44 %) |
| MAJx2_ASAP7_75t_R:A | 125 C | yes (rise +10.68 %, fall +8.19 %) | yes (rise -9.53 %, fall -7.99 %) |
| MAJx2_ASAP7_75t_R:B | -40 C | yes (rise +9.80 %, fall +8.18 %) | yes (rise -9.18 %, fall -8.24 %) |
| MAJx2_ASAP7_75t_R:B | 125 C | yes (rise +10.43 %, fall +8.01 %) | yes (rise -9.28 %, fall -7.83 %) |
| MAJx2_ASAP7_75t_R:C | -40 C | yes (rise +10.09 %, fall +8.16 %) | yes (rise -9.46 %, fall -8.23 %) |
| MAJx2_ASAP7_75t_R:C | 125 C | yes (rise +10.74 %, fall +7.97 %) | yes (rise -9.59 %, fall -7.79 %) |
| XOR2xp5_ASAP7_75t_R:A:B | -40 C | yes (rise +25.00 %, fall +21.64 %) | yes (rise -19.22 %, fall -18.57 %) |
| XOR2xp5_ASAP7_75t_R:A:B | 125 C | yes (rise +27.07 %, fall +22.71 %) | yes (rise -18.53 %, fall -17.00 %) |
| XOR2xp5_ASAP7_75t_R:A:!B | -40 C | yes (rise +23.34 %, fall +14.21 %) | yes (rise -17.99 %, fall -13.04 %) |
| XOR2xp5_ASAP7_75t_R:A:!B | 125 C | yes (rise +25.20 %, fall +14.23 %) | yes (rise -17.27 %, fall -12.04 %) |
| XOR2xp5_ASAP7_75t_R:B:A | -40 C | yes (rise +25.02 %, fall +21.34 %) | yes (rise -19.25 %, fall -18.30 %) |
| XOR2xp5_ASAP7_75t_R:B:A | 125 C | yes (rise +27.16 %, fall +22.40 %) | yes (rise -18.54 %, fall -16.77 %) |
| XOR2xp5_ASAP7_75t_R:B:!A | -40 C | yes (rise +23.53 %, fall +14.22 %) | yes (rise -18.16 %, fall -13.04 %) |
| XOR2xp5_ASAP7_75t_R:B:!A | 125 C | yes (rise +25.41 %, fall +14.25 %) | yes (rise -17.46 %, fall -12.05 %) |
| NAND3xp33_ASAP7_75t_R:A | -40 C | yes (rise +22.61 %, fall +25.16 %) | yes (rise -18.43 %, fall -20.38 %) |
| NAND3xp33_ASAP7_75t_R:A | 125 C | yes (rise +24.66 %, fall +26.86 %) | yes (rise -17.84 %, fall -18.35 %) |
| NAND3xp33_ASAP7_75t_R:B | -40 C | yes (rise +22.47 %, fall +25.19 %) | yes (rise -18.36 %, fall -20.41 %) |
| NAND3xp33_ASAP7_75t_R:B | 125 C | yes (rise +24.49 %, fall +26.87 %) | yes (rise -17.78 %, fall -18.36 %) |
| NAND3xp33_ASAP7_75t_R:C | -40 C | yes (rise +22.29 %, fall +25.27 %) | yes (rise -18.25 %, fall -20.46 %) |
| NAND3xp33_ASAP7_75t_R:C | 125 C | yes (rise +24.27 %, fall +26.91 %) | yes (rise -17.69 %, fall -18.39 %) |
| BUFx4_ASAP7_75t_R:A | -40 C | yes (rise +6.20 %, fall +5.33 %) | yes (rise -6.22 %, fall -5.74 %) |
| BUFx4_ASAP7_75t_R:A | 125 C | yes (rise +6.50 %, fall +5.09 %) | yes (rise -6.37 %, fall -5.44 %) |
| INVx1_ASAP7_75t_R:A | -40 C | yes (rise +18.73 %, fall +16.52 %) | yes (rise -16.09 %, fall -14.99 %) |
| INVx1_ASAP7_75t_R:A | 125 C | yes (rise +20.36 %, fall +16.62 %) | yes (rise -15.95 %, fall -13.92 %) |
| NAND2xp33_ASAP7_75t_R:A | -40 C | yes (rise +30.14 %, fall +26.47 %) | yes (rise -21.68 %, fall -21.06 %) |
| NAND2xp33_ASAP7_75t_R:A | 125 C | yes (rise +32.87 %, fall +28.19 %) | yes (rise -20.07 %, fall -18.85 %) |
| NAND2xp33_ASAP7_75t_R:B | -40 C | yes (rise +30.26 %, fall +26.22 %) | yes (rise -21.73 %, fall -20.86 %) |
| NAND2xp33_ASAP7_75t_R:B | 125 C | yes (rise +33.00 %, fall +27.93 %) | yes (rise -20.09 %, fall -18.68 %) |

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
| AOI22xp33_ASAP7_75t_R:A1 | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:A1 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:A2 | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:A2 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:B1 | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:B1 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:B2 | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| AOI22xp33_ASAP7_75t_R:B2 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_R:A1 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_R:A1 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_R:A2 | -40 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| OAI21xp5_ASAP7_75t_R:A2 | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| OAI21xp5_ASAP7_75t_R:B | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | yes | no |
| OAI21xp5_ASAP7_75t_R:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_R:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| MAJx2_ASAP7_75t_R:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_R:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| MAJx2_ASAP7_75t_R:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| MAJx2_ASAP7_75t_R:C | -40 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| MAJx2_ASAP7_75t_R:C | 125 C | yes | yes | yes | no | not judged | not judged | not judged | yes | no |
| XOR2xp5_ASAP7_75t_R:A:B | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_R:A:B | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_R:A:!B | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | yes | no |
| XOR2xp5_ASAP7_75t_R:A:!B | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_R:B:A | -40 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_R:B:A | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| XOR2xp5_ASAP7_75t_R:B:!A | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | yes | no |
| XOR2xp5_ASAP7_75t_R:B:!A | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_R:A | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | yes | no |
| NAND3xp33_ASAP7_75t_R:A | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_R:B | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | yes | no |
| NAND3xp33_ASAP7_75t_R:B | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| NAND3xp33_ASAP7_75t_R:C | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | yes | no |
| NAND3xp33_ASAP7_75t_R:C | 125 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| BUFx4_ASAP7_75t_R:A | -40 C | yes | yes | yes | no | yes | yes | yes | yes | no |
| BUFx4_ASAP7_75t_R:A | 125 C | yes | yes | yes | no | yes | yes | yes | yes | no |
| INVx1_ASAP7_75t_R:A | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| INVx1_ASAP7_75t_R:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_R:A | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_R:A | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_R:B | -40 C | yes | yes | yes | yes | not judged | not judged | not judged | no | no |
| NAND2xp33_ASAP7_75t_R:B | 125 C | yes | yes | yes | no | not judged | not judged | not judged | no | no |

Findings 5, 6 and 7 rest on the search with supply noise alone, which this study runs on `BUFx4_ASAP7_75t_R:A` only, so they are not judged on the other arcs.

## Causes of the worst cases

For each arc and temperature, the first table gives the point at the end of each delay search, and the second the point at the end of each glitch search. Rails are listed for stages 1 to 4.

### AOI22xp33_ASAP7_75t_R:A1 at -40 C

Side inputs (A2 * !B1 * B2), corner `tt_cold`. The victim wire takes 156.22 ps rising and 119.23 ps falling from 10 % to 90 %, so the span runs from -156.22 ps to +156.22 ps and a search can reach from -312.44 ps to +312.44 ps. The figure is [arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_cold.svg](arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_cold.svg), and its histograms are also in [arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_cold.txt](arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_cold.txt).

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

### AOI22xp33_ASAP7_75t_R:A1 at 125 C

Side inputs (A2 * !B1 * B2), corner `tt_hot`. The victim wire takes 199.01 ps rising and 143.95 ps falling from 10 % to 90 %, so the span runs from -199.01 ps to +199.01 ps and a search can reach from -398.02 ps to +398.02 ps. The figure is [arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_hot.svg](arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_hot.svg), and its histograms are also in [arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_hot.txt](arcs_r_AOI22xp33_ASAP7_75t_R_A1_tt_hot.txt).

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

### AOI22xp33_ASAP7_75t_R:A2 at -40 C

Side inputs (A1 * !B1 * B2), corner `tt_cold`. The victim wire takes 154.98 ps rising and 119.23 ps falling from 10 % to 90 %, so the span runs from -154.98 ps to +154.98 ps and a search can reach from -309.95 ps to +309.95 ps. The figure is [arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_cold.svg](arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_cold.svg), and its histograms are also in [arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_cold.txt](arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +201.59 ps (+133.7 %) | {10 10} | rise, fall | +116.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 6 passes |
| slowdown, fall | +119.96 ps (+90.3 %) | {01 01} | fall, rise | +77.5 ps | VDD 1.1 0.9 1.1 1 / ground 0.1 0.1 0 0 | finished, 4 passes |
| speedup, rise | -68.91 ps (-45.7 %) | {10 01} | rise, rise | -77.5 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -58.58 ps (-44.1 %) | {01 10} | fall, fall | -38.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 196.7 mV (31.23 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 173.0 mV (27.47 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### AOI22xp33_ASAP7_75t_R:A2 at 125 C

Side inputs (A1 * !B1 * B2), corner `tt_hot`. The victim wire takes 197.14 ps rising and 143.94 ps falling from 10 % to 90 %, so the span runs from -197.14 ps to +197.14 ps and a search can reach from -394.28 ps to +394.28 ps. The figure is [arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_hot.svg](arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_hot.svg), and its histograms are also in [arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_hot.txt](arcs_r_AOI22xp33_ASAP7_75t_R_A2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +200.03 ps (+118.7 %) | {10 10} | rise, fall | +147.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +117.58 ps (+82.0 %) | {01 01} | fall, rise | +49.3 ps | VDD 1.1 0.9 1.1 1 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -78.91 ps (-46.8 %) | {10 01} | rise, rise | -98.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -64.57 ps (-45.0 %) | {01 10} | fall, fall | -49.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 195.7 mV (31.06 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 171.0 mV (27.15 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_R:B1 at -40 C

Side inputs (!A1 * A2 * B2), corner `tt_cold`. The victim wire takes 156.21 ps rising and 117.85 ps falling from 10 % to 90 %, so the span runs from -156.21 ps to +156.21 ps and a search can reach from -312.42 ps to +312.42 ps. The figure is [arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_cold.svg](arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_cold.svg), and its histograms are also in [arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_cold.txt](arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +164.74 ps (+108.6 %) | {10 10} | rise, fall | +117.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +144.80 ps (+110.8 %) | {01 01} | fall, rise | +78.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -71.05 ps (-46.8 %) | {10 01} | rise, rise | -78.1 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -55.90 ps (-42.8 %) | {01 10} | fall, fall | -39.1 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 194.0 mV (30.79 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 175.5 mV (27.86 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### AOI22xp33_ASAP7_75t_R:B1 at 125 C

Side inputs (!A1 * A2 * B2), corner `tt_hot`. The victim wire takes 199.00 ps rising and 141.66 ps falling from 10 % to 90 %, so the span runs from -199.00 ps to +199.00 ps and a search can reach from -398.01 ps to +398.01 ps. The figure is [arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_hot.svg](arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_hot.svg), and its histograms are also in [arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_hot.txt](arcs_r_AOI22xp33_ASAP7_75t_R_B1_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +181.42 ps (+107.0 %) | {10 10} | rise, fall | +99.5 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 5 passes |
| slowdown, fall | +134.79 ps (+95.7 %) | {01 01} | fall, rise | +49.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -80.43 ps (-47.4 %) | {10 01} | rise, rise | -99.5 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -62.66 ps (-44.5 %) | {01 10} | fall, fall | -49.8 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 194.0 mV (30.80 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 173.0 mV (27.46 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### AOI22xp33_ASAP7_75t_R:B2 at -40 C

Side inputs (!A1 * A2 * B1), corner `tt_cold`. The victim wire takes 154.97 ps rising and 117.84 ps falling from 10 % to 90 %, so the span runs from -154.97 ps to +154.97 ps and a search can reach from -309.95 ps to +309.95 ps. The figure is [arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_cold.svg](arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_cold.svg), and its histograms are also in [arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_cold.txt](arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +165.66 ps (+109.7 %) | {10 10} | rise, fall | +116.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +117.65 ps (+89.1 %) | {01 01} | fall, rise | +38.7 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -70.94 ps (-47.0 %) | {10 01} | rise, rise | -77.5 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -58.33 ps (-44.2 %) | {01 10} | fall, fall | -38.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 194.0 mV (30.79 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 173.0 mV (27.47 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### AOI22xp33_ASAP7_75t_R:B2 at 125 C

Side inputs (!A1 * A2 * B1), corner `tt_hot`. The victim wire takes 197.14 ps rising and 141.66 ps falling from 10 % to 90 %, so the span runs from -197.14 ps to +197.14 ps and a search can reach from -394.28 ps to +394.28 ps. The figure is [arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_hot.svg](arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_hot.svg), and its histograms are also in [arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_hot.txt](arcs_r_AOI22xp33_ASAP7_75t_R_B2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +181.23 ps (+107.3 %) | {10 10} | rise, fall | +98.6 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 5 passes |
| slowdown, fall | +117.17 ps (+82.3 %) | {01 01} | fall, rise | +49.3 ps | VDD 1.1 0.9 1.1 1 / ground 0.1 0 0 0 | finished, 6 passes |
| speedup, rise | -80.41 ps (-47.6 %) | {10 01} | rise, rise | -98.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -64.22 ps (-45.1 %) | {01 10} | fall, fall | -49.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 194.2 mV (30.83 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 171.3 mV (27.19 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.4 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### OAI21xp5_ASAP7_75t_R:A1 at -40 C

Side inputs (!A2 * B), corner `tt_cold`. The victim wire takes 105.22 ps rising and 81.05 ps falling from 10 % to 90 %, so the span runs from -105.22 ps to +105.22 ps and a search can reach from -210.44 ps to +210.44 ps. The figure is [arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_cold.svg](arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_cold.svg), and its histograms are also in [arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_cold.txt](arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +140.17 ps (+119.8 %) | {10 10} | rise, fall | +78.9 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 5 passes |
| slowdown, fall | +88.79 ps (+84.2 %) | {01 01} | fall, rise | +52.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -47.95 ps (-41.0 %) | {10 01} | rise, rise | -52.6 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -40.71 ps (-38.6 %) | {01 10} | fall, fall | -26.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 180.6 mV (28.67 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 156.3 mV (24.81 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### OAI21xp5_ASAP7_75t_R:A1 at 125 C

Side inputs (!A2 * B), corner `tt_hot`. The victim wire takes 133.64 ps rising and 97.31 ps falling from 10 % to 90 %, so the span runs from -133.64 ps to +133.64 ps and a search can reach from -267.28 ps to +267.28 ps. The figure is [arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_hot.svg](arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_hot.svg), and its histograms are also in [arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_hot.txt](arcs_r_OAI21xp5_ASAP7_75t_R_A1_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +140.00 ps (+107.3 %) | {10 10} | rise, fall | +100.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +83.86 ps (+73.2 %) | {01 01} | fall, rise | +33.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| speedup, rise | -53.46 ps (-41.0 %) | {10 01} | rise, rise | -66.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -44.63 ps (-38.9 %) | {01 10} | fall, fall | -33.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 180.0 mV (28.57 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 154.0 mV (24.45 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### OAI21xp5_ASAP7_75t_R:A2 at -40 C

Side inputs (!A1 * B), corner `tt_cold`. The victim wire takes 105.22 ps rising and 80.07 ps falling from 10 % to 90 %, so the span runs from -105.22 ps to +105.22 ps and a search can reach from -210.45 ps to +210.45 ps. The figure is [arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_cold.svg](arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_cold.svg), and its histograms are also in [arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_cold.txt](arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +116.50 ps (+98.8 %) | {10 10} | rise, fall | +52.6 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| slowdown, fall | +88.70 ps (+84.5 %) | {01 01} | fall, rise | +52.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -49.35 ps (-41.9 %) | {10 01} | rise, rise | -52.6 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -40.52 ps (-38.6 %) | {01 10} | fall, fall | -26.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 177.9 mV (28.23 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 156.3 mV (24.82 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### OAI21xp5_ASAP7_75t_R:A2 at 125 C

Side inputs (!A1 * B), corner `tt_hot`. The victim wire takes 133.63 ps rising and 95.77 ps falling from 10 % to 90 %, so the span runs from -133.63 ps to +133.63 ps and a search can reach from -267.27 ps to +267.27 ps. The figure is [arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_hot.svg](arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_hot.svg), and its histograms are also in [arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_hot.txt](arcs_r_OAI21xp5_ASAP7_75t_R_A2_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +125.62 ps (+95.6 %) | {10 10} | rise, fall | +66.8 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| slowdown, fall | +83.66 ps (+73.4 %) | {01 01} | fall, rise | +33.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| speedup, rise | -54.67 ps (-41.6 %) | {10 01} | rise, rise | -66.8 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -44.35 ps (-38.9 %) | {01 10} | fall, fall | -33.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 178.5 mV (28.33 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 154.2 mV (24.48 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### OAI21xp5_ASAP7_75t_R:B at -40 C

Side inputs (A1 * !A2), corner `tt_cold`. The victim wire takes 58.70 ps rising and 81.09 ps falling from 10 % to 90 %, so the span runs from -81.09 ps to +81.09 ps and a search can reach from -162.18 ps to +162.18 ps. The figure is [arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_cold.svg](arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_cold.svg), and its histograms are also in [arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_cold.txt](arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +66.71 ps (+78.8 %) | {10 10} | rise, fall | +40.5 ps | VDD 0.9 0.9 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +104.69 ps (+100.0 %) | {01 01} | fall, rise | +40.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 4 passes |
| speedup, rise | -28.83 ps (-34.1 %) | {10 01} | rise, rise | -20.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -39.22 ps (-37.4 %) | {01 10} | fall, fall | -40.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 144.4 mV (22.91 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 158.8 mV (25.21 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### OAI21xp5_ASAP7_75t_R:B at 125 C

Side inputs (A1 * !A2), corner `tt_hot`. The victim wire takes 74.07 ps rising and 97.36 ps falling from 10 % to 90 %, so the span runs from -97.36 ps to +97.36 ps and a search can reach from -194.71 ps to +194.71 ps. The figure is [arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_hot.svg](arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_hot.svg), and its histograms are also in [arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_hot.txt](arcs_r_OAI21xp5_ASAP7_75t_R_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +69.61 ps (+73.8 %) | {10 10} | rise, fall | +48.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +96.93 ps (+85.0 %) | {01 01} | fall, rise | +48.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -31.83 ps (-33.7 %) | {10 01} | rise, rise | -24.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -43.12 ps (-37.8 %) | {01 10} | fall, fall | -48.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 145.1 mV (23.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 155.8 mV (24.72 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### MAJx2_ASAP7_75t_R:A at -40 C

Side inputs (!B * C), corner `tt_cold`. The victim wire takes 33.09 ps rising and 29.43 ps falling from 10 % to 90 %, so the span runs from -33.09 ps to +33.09 ps and a search can reach from -66.17 ps to +66.17 ps. The figure is [arcs_r_MAJx2_ASAP7_75t_R_A_tt_cold.svg](arcs_r_MAJx2_ASAP7_75t_R_A_tt_cold.svg), and its histograms are also in [arcs_r_MAJx2_ASAP7_75t_R_A_tt_cold.txt](arcs_r_MAJx2_ASAP7_75t_R_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +61.99 ps (+76.6 %) | {01 10} | rise, fall | +41.4 ps (past the span) | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 7 passes |
| slowdown, fall | +59.02 ps (+70.2 %) | {10 01} | fall, rise | +33.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.05 | finished, 4 passes |
| speedup, rise | -14.40 ps (-17.8 %) | {01 01} | rise, rise | -8.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 9 passes |
| speedup, fall | -18.40 ps (-21.9 %) | {10 10} | fall, fall | -8.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 98.9 mV (15.69 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| receiver input | high | 122.7 mV (19.47 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_R:A at 125 C

Side inputs (!B * C), corner `tt_hot`. The victim wire takes 41.65 ps rising and 35.47 ps falling from 10 % to 90 %, so the span runs from -41.65 ps to +41.65 ps and a search can reach from -83.31 ps to +83.31 ps. The figure is [arcs_r_MAJx2_ASAP7_75t_R_A_tt_hot.svg](arcs_r_MAJx2_ASAP7_75t_R_A_tt_hot.svg), and its histograms are also in [arcs_r_MAJx2_ASAP7_75t_R_A_tt_hot.txt](arcs_r_MAJx2_ASAP7_75t_R_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +55.82 ps (+62.0 %) | {01 10} | rise, fall | +41.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +51.57 ps (+55.0 %) | {10 01} | fall, rise | +20.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -15.36 ps (-17.1 %) | {01 01} | rise, rise | -10.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |
| speedup, fall | -18.98 ps (-20.2 %) | {10 10} | fall, fall | -10.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 94.1 mV (14.93 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 121.5 mV (19.28 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### MAJx2_ASAP7_75t_R:B at -40 C

Side inputs (!A * C), corner `tt_cold`. The victim wire takes 33.09 ps rising and 29.31 ps falling from 10 % to 90 %, so the span runs from -33.09 ps to +33.09 ps and a search can reach from -66.19 ps to +66.19 ps. The figure is [arcs_r_MAJx2_ASAP7_75t_R_B_tt_cold.svg](arcs_r_MAJx2_ASAP7_75t_R_B_tt_cold.svg), and its histograms are also in [arcs_r_MAJx2_ASAP7_75t_R_B_tt_cold.txt](arcs_r_MAJx2_ASAP7_75t_R_B_tt_cold.txt).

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

### MAJx2_ASAP7_75t_R:B at 125 C

Side inputs (!A * C), corner `tt_hot`. The victim wire takes 41.86 ps rising and 35.42 ps falling from 10 % to 90 %, so the span runs from -41.86 ps to +41.86 ps and a search can reach from -83.72 ps to +83.72 ps. The figure is [arcs_r_MAJx2_ASAP7_75t_R_B_tt_hot.svg](arcs_r_MAJx2_ASAP7_75t_R_B_tt_hot.svg), and its histograms are also in [arcs_r_MAJx2_ASAP7_75t_R_B_tt_hot.txt](arcs_r_MAJx2_ASAP7_75t_R_B_tt_hot.txt).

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

### MAJx2_ASAP7_75t_R:C at -40 C

Side inputs (!A * B), corner `tt_cold`. The victim wire takes 33.11 ps rising and 28.82 ps falling from 10 % to 90 %, so the span runs from -33.11 ps to +33.11 ps and a search can reach from -66.23 ps to +66.23 ps. The figure is [arcs_r_MAJx2_ASAP7_75t_R_C_tt_cold.svg](arcs_r_MAJx2_ASAP7_75t_R_C_tt_cold.svg), and its histograms are also in [arcs_r_MAJx2_ASAP7_75t_R_C_tt_cold.txt](arcs_r_MAJx2_ASAP7_75t_R_C_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +64.60 ps (+80.3 %) | {01 10} | rise, fall | +41.4 ps (past the span) | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 7 passes |
| slowdown, fall | +61.70 ps (+72.6 %) | {10 01} | fall, rise | +41.4 ps (past the span) | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -15.18 ps (-18.9 %) | {01 01} | rise, rise | -8.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 9 passes |
| speedup, fall | -18.90 ps (-22.2 %) | {10 10} | fall, fall | -8.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 98.8 mV (15.68 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| receiver input | high | 122.7 mV (17.53 %) | fall | VDD 0.9 1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### MAJx2_ASAP7_75t_R:C at 125 C

Side inputs (!A * B), corner `tt_hot`. The victim wire takes 41.87 ps rising and 34.84 ps falling from 10 % to 90 %, so the span runs from -41.87 ps to +41.87 ps and a search can reach from -83.75 ps to +83.75 ps. The figure is [arcs_r_MAJx2_ASAP7_75t_R_C_tt_hot.svg](arcs_r_MAJx2_ASAP7_75t_R_C_tt_hot.svg), and its histograms are also in [arcs_r_MAJx2_ASAP7_75t_R_C_tt_hot.txt](arcs_r_MAJx2_ASAP7_75t_R_C_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +57.04 ps (+63.5 %) | {01 10} | rise, fall | +31.4 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 7 passes |
| slowdown, fall | +52.86 ps (+55.7 %) | {10 01} | fall, rise | +20.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -16.29 ps (-18.1 %) | {01 01} | rise, rise | -10.5 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 8 passes |
| speedup, fall | -19.43 ps (-20.5 %) | {10 10} | fall, fall | -10.5 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 94.0 mV (14.92 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 121.5 mV (19.28 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### XOR2xp5_ASAP7_75t_R:A:B at -40 C

Side inputs B, corner `tt_cold`. The victim wire takes 107.96 ps rising and 82.11 ps falling from 10 % to 90 %, so the span runs from -107.96 ps to +107.96 ps and a search can reach from -215.93 ps to +215.93 ps. The figure is [arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_cold.svg](arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_cold.svg), and its histograms are also in [arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_cold.txt](arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +141.38 ps (+118.7 %) | {10 10} | rise, fall | +81.0 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 5 passes |
| slowdown, fall | +104.82 ps (+100.0 %) | {01 01} | fall, rise | +54.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 4 passes |
| speedup, rise | -48.46 ps (-40.7 %) | {10 01} | rise, rise | -54.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.05 | finished, 7 passes |
| speedup, fall | -39.11 ps (-37.3 %) | {01 10} | fall, fall | -27.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 178.4 mV (28.32 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 158.0 mV (25.08 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### XOR2xp5_ASAP7_75t_R:A:B at 125 C

Side inputs B, corner `tt_hot`. The victim wire takes 137.32 ps rising and 98.64 ps falling from 10 % to 90 %, so the span runs from -137.32 ps to +137.32 ps and a search can reach from -274.65 ps to +274.65 ps. The figure is [arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_hot.svg](arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_hot.svg), and its histograms are also in [arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_hot.txt](arcs_r_XOR2xp5_ASAP7_75t_R_A_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +139.72 ps (+105.2 %) | {10 10} | rise, fall | +103.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +96.17 ps (+84.3 %) | {01 01} | fall, rise | +34.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -54.17 ps (-40.8 %) | {10 01} | rise, rise | -68.7 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -43.66 ps (-38.3 %) | {01 10} | fall, fall | -34.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 177.9 mV (28.24 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 155.0 mV (24.60 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### XOR2xp5_ASAP7_75t_R:A:!B at -40 C

Side inputs !B, corner `tt_cold`. The victim wire takes 106.82 ps rising and 47.32 ps falling from 10 % to 90 %, so the span runs from -106.82 ps to +106.82 ps and a search can reach from -213.64 ps to +213.64 ps. The figure is [arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_cold.svg](arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_cold.svg), and its histograms are also in [arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_cold.txt](arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +162.37 ps (+127.6 %) | {01 10} | rise, fall | +80.1 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 6 passes |
| slowdown, fall | +79.03 ps (+85.9 %) | {10 01} | fall, rise | +53.4 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -41.40 ps (-32.5 %) | {01 01} | rise, rise | -26.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 4 passes |
| speedup, fall | -23.98 ps (-26.1 %) | {10 10} | fall, fall | -26.7 ps | VDD 1.1 1.1 1.1 1.1 / ground 0 0 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 130.4 mV (20.70 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| receiver input | high | 182.0 mV (28.89 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_R:A:!B at 125 C

Side inputs !B, corner `tt_hot`. The victim wire takes 135.61 ps rising and 55.99 ps falling from 10 % to 90 %, so the span runs from -135.61 ps to +135.61 ps and a search can reach from -271.23 ps to +271.23 ps. The figure is [arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_hot.svg](arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_hot.svg), and its histograms are also in [arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_hot.txt](arcs_r_XOR2xp5_ASAP7_75t_R_A_notB_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +162.84 ps (+114.3 %) | {01 10} | rise, fall | +101.7 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +70.23 ps (+69.6 %) | {10 01} | fall, rise | +33.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -45.73 ps (-32.1 %) | {01 01} | rise, rise | -33.9 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 6 passes |
| speedup, fall | -24.34 ps (-24.1 %) | {10 10} | fall, fall | -33.9 ps | VDD 1.1 1.1 1.1 1.1 / ground 0 0 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 126.0 mV (20.01 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 181.0 mV (28.73 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_R:B:A at -40 C

Side inputs A, corner `tt_cold`. The victim wire takes 106.80 ps rising and 82.03 ps falling from 10 % to 90 %, so the span runs from -106.80 ps to +106.80 ps and a search can reach from -213.60 ps to +213.60 ps. The figure is [arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_cold.svg](arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_cold.svg), and its histograms are also in [arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_cold.txt](arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +141.41 ps (+119.2 %) | {10 10} | rise, fall | +80.1 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 5 passes |
| slowdown, fall | +89.26 ps (+83.9 %) | {01 01} | fall, rise | +53.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -48.44 ps (-40.8 %) | {10 01} | rise, rise | -53.4 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.05 | finished, 7 passes |
| speedup, fall | -40.92 ps (-38.5 %) | {01 10} | fall, fall | -26.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 178.4 mV (28.32 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 155.6 mV (24.70 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### XOR2xp5_ASAP7_75t_R:B:A at 125 C

Side inputs A, corner `tt_hot`. The victim wire takes 135.60 ps rising and 98.56 ps falling from 10 % to 90 %, so the span runs from -135.60 ps to +135.60 ps and a search can reach from -271.20 ps to +271.20 ps. The figure is [arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_hot.svg](arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_hot.svg), and its histograms are also in [arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_hot.txt](arcs_r_XOR2xp5_ASAP7_75t_R_B_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +140.66 ps (+106.3 %) | {10 10} | rise, fall | +101.7 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +84.34 ps (+73.0 %) | {01 01} | fall, rise | +33.9 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -54.15 ps (-40.9 %) | {10 01} | rise, rise | -67.8 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| speedup, fall | -44.90 ps (-38.8 %) | {01 10} | fall, fall | -33.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 178.1 mV (28.27 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 153.3 mV (24.34 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### XOR2xp5_ASAP7_75t_R:B:!A at -40 C

Side inputs !A, corner `tt_cold`. The victim wire takes 107.97 ps rising and 47.37 ps falling from 10 % to 90 %, so the span runs from -107.97 ps to +107.97 ps and a search can reach from -215.94 ps to +215.94 ps. The figure is [arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_cold.svg](arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_cold.svg), and its histograms are also in [arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_cold.txt](arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +162.57 ps (+128.7 %) | {01 10} | rise, fall | +81.0 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 5 passes |
| slowdown, fall | +76.69 ps (+83.4 %) | {10 01} | fall, rise | +54.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -41.58 ps (-32.9 %) | {01 01} | rise, rise | -27.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 4 passes |
| speedup, fall | -23.34 ps (-25.4 %) | {10 10} | fall, fall | -27.0 ps | VDD 1.1 1.1 1.1 1.1 / ground 0 0 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 130.4 mV (20.70 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.05 0 0.1 | finished, 6 passes |
| receiver input | high | 182.0 mV (28.88 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### XOR2xp5_ASAP7_75t_R:B:!A at 125 C

Side inputs !A, corner `tt_hot`. The victim wire takes 137.35 ps rising and 56.09 ps falling from 10 % to 90 %, so the span runs from -137.35 ps to +137.35 ps and a search can reach from -274.69 ps to +274.69 ps. The figure is [arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_hot.svg](arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_hot.svg), and its histograms are also in [arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_hot.txt](arcs_r_XOR2xp5_ASAP7_75t_R_B_notA_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +162.96 ps (+115.3 %) | {01 10} | rise, fall | +103.0 ps | VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +68.84 ps (+68.2 %) | {10 01} | fall, rise | +34.3 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -45.88 ps (-32.5 %) | {01 01} | rise, rise | -34.3 ps | VDD 1.1 1 1.1 0.9 / ground 0 0 0 0.1 | finished, 6 passes |
| speedup, fall | -23.70 ps (-23.5 %) | {10 10} | fall, fall | -34.3 ps | VDD 1.1 1.1 1.1 1.1 / ground 0 0 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 126.0 mV (20.01 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 179.9 mV (28.56 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | high | 0.3 mV (0.04 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_R:A at -40 C

Side inputs (B * C), corner `tt_cold`. The victim wire takes 82.36 ps rising and 114.79 ps falling from 10 % to 90 %, so the span runs from -114.79 ps to +114.79 ps and a search can reach from -229.57 ps to +229.57 ps. The figure is [arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_cold.svg](arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_cold.svg), and its histograms are also in [arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_cold.txt](arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +87.57 ps (+85.7 %) | {10 10} | rise, fall | +57.4 ps | VDD 0.9 0.9 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +127.31 ps (+98.9 %) | {01 01} | fall, rise | +57.4 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -39.55 ps (-38.7 %) | {10 01} | rise, rise | -28.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -56.38 ps (-43.8 %) | {01 10} | fall, fall | -57.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 164.5 mV (26.11 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 172.1 mV (27.31 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### NAND3xp33_ASAP7_75t_R:A at 125 C

Side inputs (B * C), corner `tt_hot`. The victim wire takes 103.82 ps rising and 139.05 ps falling from 10 % to 90 %, so the span runs from -139.05 ps to +139.05 ps and a search can reach from -278.11 ps to +278.11 ps. The figure is [arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_hot.svg](arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_hot.svg), and its histograms are also in [arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_hot.txt](arcs_r_NAND3xp33_ASAP7_75t_R_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +96.58 ps (+84.6 %) | {10 10} | rise, fall | +69.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +121.56 ps (+87.3 %) | {01 01} | fall, rise | +69.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 4 passes |
| speedup, rise | -44.16 ps (-38.7 %) | {10 01} | rise, rise | -34.8 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -62.14 ps (-44.6 %) | {01 10} | fall, fall | -69.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 165.6 mV (26.28 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 170.4 mV (27.05 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.03 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0 | finished, 4 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_R:B at -40 C

Side inputs (A * C), corner `tt_cold`. The victim wire takes 83.71 ps rising and 114.79 ps falling from 10 % to 90 %, so the span runs from -114.79 ps to +114.79 ps and a search can reach from -229.57 ps to +229.57 ps. The figure is [arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_cold.svg](arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_cold.svg), and its histograms are also in [arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_cold.txt](arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +87.74 ps (+85.1 %) | {10 10} | rise, fall | +57.4 ps | VDD 0.9 0.9 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +146.60 ps (+114.0 %) | {01 01} | fall, rise | +57.4 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| speedup, rise | -39.75 ps (-38.5 %) | {10 01} | rise, rise | -28.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -54.45 ps (-42.4 %) | {01 10} | fall, fall | -57.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 164.7 mV (26.14 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 174.0 mV (27.61 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### NAND3xp33_ASAP7_75t_R:B at 125 C

Side inputs (A * C), corner `tt_hot`. The victim wire takes 105.81 ps rising and 139.06 ps falling from 10 % to 90 %, so the span runs from -139.06 ps to +139.06 ps and a search can reach from -278.11 ps to +278.11 ps. The figure is [arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_hot.svg](arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_hot.svg), and its histograms are also in [arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_hot.txt](arcs_r_NAND3xp33_ASAP7_75t_R_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +97.00 ps (+84.1 %) | {10 10} | rise, fall | +69.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +138.47 ps (+99.5 %) | {01 01} | fall, rise | +69.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -44.46 ps (-38.5 %) | {10 01} | rise, rise | -34.8 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -60.79 ps (-43.7 %) | {01 10} | fall, fall | -69.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 165.6 mV (26.29 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 171.7 mV (27.25 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.03 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND3xp33_ASAP7_75t_R:C at -40 C

Side inputs (A * B), corner `tt_cold`. The victim wire takes 84.83 ps rising and 114.79 ps falling from 10 % to 90 %, so the span runs from -114.79 ps to +114.79 ps and a search can reach from -229.57 ps to +229.57 ps. The figure is [arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_cold.svg](arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_cold.svg), and its histograms are also in [arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_cold.txt](arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +87.84 ps (+84.4 %) | {10 10} | rise, fall | +57.4 ps | VDD 0.9 0.9 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +152.10 ps (+118.6 %) | {01 01} | fall, rise | +57.4 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -39.95 ps (-38.4 %) | {10 01} | rise, rise | -28.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -53.56 ps (-41.8 %) | {01 10} | fall, fall | -57.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 164.7 mV (26.14 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 174.7 mV (27.73 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.2 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### NAND3xp33_ASAP7_75t_R:C at 125 C

Side inputs (A * B), corner `tt_hot`. The victim wire takes 107.47 ps rising and 139.06 ps falling from 10 % to 90 %, so the span runs from -139.06 ps to +139.06 ps and a search can reach from -278.13 ps to +278.13 ps. The figure is [arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_hot.svg](arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_hot.svg), and its histograms are also in [arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_hot.txt](arcs_r_NAND3xp33_ASAP7_75t_R_C_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +97.33 ps (+83.5 %) | {10 10} | rise, fall | +69.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| slowdown, fall | +143.14 ps (+103.0 %) | {01 01} | fall, rise | +69.5 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -44.72 ps (-38.4 %) | {10 01} | rise, rise | -34.8 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 6 passes |
| speedup, fall | -60.06 ps (-43.2 %) | {01 10} | fall, fall | -69.5 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 165.6 mV (26.29 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 172.2 mV (27.34 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.03 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### BUFx4_ASAP7_75t_R:A at -40 C

The arc has no side inputs, corner `tt_cold`. The victim wire takes 22.30 ps rising and 20.47 ps falling from 10 % to 90 %, so the span runs from -22.30 ps to +22.30 ps and a search can reach from -44.60 ps to +44.60 ps. The figure is [arcs_r_BUFx4_ASAP7_75t_R_A_tt_cold.svg](arcs_r_BUFx4_ASAP7_75t_R_A_tt_cold.svg), and its histograms are also in [arcs_r_BUFx4_ASAP7_75t_R_A_tt_cold.txt](arcs_r_BUFx4_ASAP7_75t_R_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +43.75 ps (+59.3 %) | {01 10} | rise, fall | +27.9 ps (past the span) | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.05 | finished, 5 passes |
| slowdown, fall | +43.64 ps (+57.0 %) | {10 01} | fall, rise | +27.9 ps (past the span) | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -9.29 ps (-12.6 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |
| speedup, fall | -14.24 ps (-18.6 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 8 passes |
| slowdown, rise, supply noise alone | +16.96 ps (+23.0 %) | {01 10} | rise, fall | +16.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 7 passes |
| slowdown, fall, supply noise alone | +23.07 ps (+30.1 %) | {10 01} | fall, rise | +16.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 6 passes |
| speedup, rise, supply noise alone | -9.28 ps (-12.6 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |
| speedup, fall, supply noise alone | -14.24 ps (-18.6 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 73.0 mV (11.58 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 5 passes |
| receiver input | high | 90.9 mV (12.98 %) | fall | VDD 0.9 1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0.05 | finished, 3 passes |

### BUFx4_ASAP7_75t_R:A at 125 C

The arc has no side inputs, corner `tt_hot`. The victim wire takes 27.63 ps rising and 24.98 ps falling from 10 % to 90 %, so the span runs from -27.63 ps to +27.63 ps and a search can reach from -55.26 ps to +55.26 ps. The figure is [arcs_r_BUFx4_ASAP7_75t_R_A_tt_hot.svg](arcs_r_BUFx4_ASAP7_75t_R_A_tt_hot.svg), and its histograms are also in [arcs_r_BUFx4_ASAP7_75t_R_A_tt_hot.txt](arcs_r_BUFx4_ASAP7_75t_R_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +37.28 ps (+46.1 %) | {01 10} | rise, fall | +27.6 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| slowdown, fall | +37.20 ps (+43.3 %) | {10 01} | fall, rise | +20.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| speedup, rise | -9.41 ps (-11.6 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 7 passes |
| speedup, fall | -14.47 ps (-16.9 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 8 passes |
| slowdown, rise, supply noise alone | +15.92 ps (+19.7 %) | {01 10} | rise, fall | +13.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 6 passes |
| slowdown, fall, supply noise alone | +21.37 ps (+24.9 %) | {10 01} | fall, rise | +13.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, 6 passes |
| speedup, rise, supply noise alone | -9.41 ps (-11.6 %) | {01 01} | rise, rise | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |
| speedup, fall, supply noise alone | -14.47 ps (-16.9 %) | {10 10} | fall, fall | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 67.6 mV (10.73 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 6 passes |
| receiver input | high | 88.8 mV (14.10 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.1 mV (0.02 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### INVx1_ASAP7_75t_R:A at -40 C

The arc has no side inputs, corner `tt_cold`. The victim wire takes 56.10 ps rising and 45.40 ps falling from 10 % to 90 %, so the span runs from -56.10 ps to +56.10 ps and a search can reach from -112.19 ps to +112.19 ps. The figure is [arcs_r_INVx1_ASAP7_75t_R_A_tt_cold.svg](arcs_r_INVx1_ASAP7_75t_R_A_tt_cold.svg), and its histograms are also in [arcs_r_INVx1_ASAP7_75t_R_A_tt_cold.txt](arcs_r_INVx1_ASAP7_75t_R_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +66.05 ps (+79.7 %) | {10 10} | rise, fall | +42.1 ps | VDD 0.9 0.9 1.1 1.1 / ground 0 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +62.16 ps (+78.8 %) | {01 01} | fall, rise | +42.1 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 6 passes |
| speedup, rise | -28.60 ps (-34.5 %) | {10 01} | rise, rise | -28.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -25.70 ps (-32.6 %) | {01 10} | fall, fall | -14.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 147.6 mV (23.42 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 123.9 mV (19.66 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 2 passes |

### INVx1_ASAP7_75t_R:A at 125 C

The arc has no side inputs, corner `tt_hot`. The victim wire takes 70.52 ps rising and 53.18 ps falling from 10 % to 90 %, so the span runs from -70.52 ps to +70.52 ps and a search can reach from -141.04 ps to +141.04 ps. The figure is [arcs_r_INVx1_ASAP7_75t_R_A_tt_hot.svg](arcs_r_INVx1_ASAP7_75t_R_A_tt_hot.svg), and its histograms are also in [arcs_r_INVx1_ASAP7_75t_R_A_tt_hot.txt](arcs_r_INVx1_ASAP7_75t_R_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +68.23 ps (+74.1 %) | {10 10} | rise, fall | +52.9 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |
| slowdown, fall | +56.75 ps (+66.0 %) | {01 01} | fall, rise | +17.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, 6 passes |
| speedup, rise | -31.18 ps (-33.8 %) | {10 01} | rise, rise | -35.3 ps | VDD 1.1 1.1 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -27.47 ps (-32.0 %) | {01 10} | fall, fall | -17.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 148.5 mV (23.57 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 120.4 mV (19.11 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |
| receiver output | low | 0.2 mV (0.03 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.03 %) | rise | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |

### NAND2xp33_ASAP7_75t_R:A at -40 C

Side inputs B, corner `tt_cold`. The victim wire takes 158.33 ps rising and 114.94 ps falling from 10 % to 90 %, so the span runs from -158.33 ps to +158.33 ps and a search can reach from -316.65 ps to +316.65 ps. The figure is [arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_cold.svg](arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_cold.svg), and its histograms are also in [arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_cold.txt](arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +151.43 ps (+99.6 %) | {10 10} | rise, fall | +79.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0 | finished, 4 passes |
| slowdown, fall | +143.09 ps (+111.3 %) | {01 01} | fall, rise | +79.2 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 3 passes |
| speedup, rise | -72.05 ps (-47.4 %) | {10 01} | rise, rise | -79.2 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, fall | -55.64 ps (-43.3 %) | {01 10} | fall, fall | -39.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 195.0 mV (30.95 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 179.5 mV (28.49 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### NAND2xp33_ASAP7_75t_R:A at 125 C

Side inputs B, corner `tt_hot`. The victim wire takes 200.80 ps rising and 138.02 ps falling from 10 % to 90 %, so the span runs from -200.80 ps to +200.80 ps and a search can reach from -401.59 ps to +401.59 ps. The figure is [arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_hot.svg](arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_hot.svg), and its histograms are also in [arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_hot.txt](arcs_r_NAND2xp33_ASAP7_75t_R_A_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +175.75 ps (+102.9 %) | {10 10} | rise, fall | +100.4 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0 | finished, 4 passes |
| slowdown, fall | +133.79 ps (+96.5 %) | {01 01} | fall, rise | +50.2 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 4 passes |
| speedup, rise | -82.68 ps (-48.4 %) | {10 01} | rise, rise | -100.4 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -62.44 ps (-45.1 %) | {01 10} | fall, fall | -50.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 195.6 mV (31.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 176.7 mV (28.05 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

### NAND2xp33_ASAP7_75t_R:B at -40 C

Side inputs A, corner `tt_cold`. The victim wire takes 156.74 ps rising and 114.93 ps falling from 10 % to 90 %, so the span runs from -156.74 ps to +156.74 ps and a search can reach from -313.48 ps to +313.48 ps. The figure is [arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_cold.svg](arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_cold.svg), and its histograms are also in [arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_cold.txt](arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_cold.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +151.24 ps (+100.0 %) | {10 10} | rise, fall | +78.4 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0 | finished, 4 passes |
| slowdown, fall | +116.87 ps (+90.1 %) | {01 01} | fall, rise | +39.2 ps | VDD 0.9 0.9 1.1 1.1 / ground 0.1 0.1 0 0 | finished, 5 passes |
| speedup, rise | -71.88 ps (-47.5 %) | {10 01} | rise, rise | -78.4 ps | VDD 1.1 1 1.1 0.9 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, fall | -57.86 ps (-44.6 %) | {01 10} | fall, fall | -39.2 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, 6 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 195.0 mV (30.95 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver input | high | 176.7 mV (28.05 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.3 mV (0.04 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 3 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 4 passes |

### NAND2xp33_ASAP7_75t_R:B at 125 C

Side inputs A, corner `tt_hot`. The victim wire takes 198.32 ps rising and 138.01 ps falling from 10 % to 90 %, so the span runs from -198.32 ps to +198.32 ps and a search can reach from -396.64 ps to +396.64 ps. The figure is [arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_hot.svg](arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_hot.svg), and its histograms are also in [arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_hot.txt](arcs_r_NAND2xp33_ASAP7_75t_R_B_tt_hot.txt).

| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |
|---|---|---|---|---|---|---|
| slowdown, rise | +175.19 ps (+103.1 %) | {10 10} | rise, fall | +99.2 ps | VDD 0.9 1.1 1.1 1.1 / ground 0 0.1 0 0 | finished, 4 passes |
| slowdown, fall | +115.95 ps (+82.9 %) | {01 01} | fall, rise | +49.6 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0 | finished, 5 passes |
| speedup, rise | -82.57 ps (-48.6 %) | {10 01} | rise, rise | -99.2 ps | VDD 1.1 0.9 1.1 0.9 / ground 0.1 0 0 0.1 | finished, 7 passes |
| speedup, fall | -63.78 ps (-45.6 %) | {01 10} | fall, fall | -49.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |

| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |
|---|---|---|---|---|---|
| receiver input | low | 195.8 mV (31.07 %) | fall | VDD 0.9 0.9 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 4 passes |
| receiver input | high | 174.8 mV (27.75 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |
| receiver output | low | 0.5 mV (0.06 %) | fall | VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, 5 passes |
| receiver output | high | 0.2 mV (0.04 %) | rise | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5 passes |

## Points without a value

Every point has a value.

## Several output crossings

4 measured point(s) had a receiver output that crossed its threshold more than once, and their delay runs to the last crossing. At most 10 are listed for each arc, and the points file flags every one.

- AOI22xp33_ASAP7_75t_R:A1 at 125 C, search_slowdown: rise, fall +149.3 ps, VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.05: +138.54 ps, 3 crossings
- AOI22xp33_ASAP7_75t_R:A1 at 125 C, search_slowdown: rise, fall +149.3 ps, VDD 0.9 1.1 1.1 0.9 / ground 0 0.1 0 0.1: +138.63 ps, 3 crossings
- AOI22xp33_ASAP7_75t_R:B2 at 125 C, search_slowdown: rise, fall +147.9 ps, VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.05: +136.26 ps, 3 crossings
- AOI22xp33_ASAP7_75t_R:B2 at 125 C, search_slowdown: rise, fall +147.9 ps, VDD 0.9 1.1 1.1 1.1 / ground 0.1 0.1 0 0.05: +133.24 ps, 3 crossings

## Faults

Every search finished, and no arc stopped.
