# Coupled-path study `skew_probe`

Written by `./target/release/prong noise --study studies/skew_probe.toml --report reports/noise --jobs 8` (PRONG 0.1.0, commit c459a3e6689f with uncommitted changes). Do not edit; run the command again.

The run took 447 s of wall time for 7637 transients, retries included. 0 point(s) have no value, and 71 were measured on a retry.

Each victim arc drives a 20 um M2 wire of three pi segments into a BUFx4 receiver loaded with 10 fF. An aggressor path of the same form, driven by BUFx4, runs beside it with a 0.5 fF capacitor at each of the four wire nodes. Every gate has its own VDD and ground source. Inputs are the driver waveform at 20 ps, and the study runs with `.option noopiter klu abstol=1e-9`.

A point whose transient fails is run again with rung 1 `.option noopiter abstol=1e-9`, then rung 2 `.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5`, in that order. Every rung refuses a start that ngspice reaches only through its transient operating point, and the points file names the rung that served (rung 0 is the study's own options). A point that fails every rung has no value.

The delay runs from the victim input's 50 % crossing to the last crossing of the receiver output, in its final direction, at the middle of the receiver's own rails. A change is the delay less the nominal delay of the same edge (quiet-low aggressor, nominal rails), so a slowdown is positive. The reference writes a slowdown as a negative variation, so compare magnitudes.

Edges and patterns are those of the wires. Skews run in 17 steps from minus to plus 2 times the victim wire's 10 % to 90 % transition at nominal rails, with the aggressor placed so that both wires cross together at the middle skew. Each stage's VDD is [0.9, 1.0, 1.1] of nominal and its ground [0.0, 0.05, 0.1] of nominal VDD. Rails are listed for stages 1 to 4: victim driver, victim receiver, aggressor driver, aggressor receiver.

For each arc and temperature the study runs every pattern and skew at nominal rails, a sample of 200 points drawn with seed 20261220, and a search for the worst slowdown and the worst speedup from the sample's 2 worst point(s) for each. The search moves one factor at a time and repeats passes until no neighbour is worse, at most 10 passes from each start. A search that reaches that limit or meets a failed neighbour is unfinished.

## Results

| Victim | Temperature | Side inputs | Nominal delay rise / fall (ps) | Worst slowdown | Worst speedup | Worst slowdown, supply noise alone | Searches | Rail check | Transients | No value | Retried | Several crossings | Time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx4_ASAP7_75t_R:A | -40 C | (no side inputs) | 73.81 / 76.61 | +43.75 ps (+59.27 %) | -14.24 ps (-18.59 %) | none | 4 of 4 finished | slowdown passed | 7637 | 0 | 71 | 0 | 447 |

## Against the reference

Each finding of Motivational Experiments, section 2.4.1, is judged on each arc and temperature: yes where ASAP7 confirms it, no where it does not. The reference used 90 nm predictive models at 1 V with ground levels 0 V and 0.1 V and arrival times of -200, 0 and +200 ps, so only the direction of each finding carries over.

| Finding | Reference | BUFx4_ASAP7_75t_R:A -40 C |
|---|---|---|
| Opposite-direction switching gives the largest slowdown from crosstalk alone | Table 2.1: {01 10} -7.60 %, {10 01} -5.07 % at 0 ps | yes: largest +6.58 % (rise opposite) |
| Opposite-direction switching with the wires aligned slows the victim | Table 2.1: -7.60 % and -5.07 % at 0 ps | yes: rise +6.20 %, fall +5.33 % |
| Same-direction switching with the wires aligned speeds the victim up | Table 2.1: {10 10} +2.07 %, {01 01} +3.59 % at 0 ps | yes: rise -6.22 %, fall -5.74 % |
| Same-direction switching away from alignment can slow the victim | Table 2.1: {10 10} and {01 01} slow by 2.17 % to 3.72 % at -200 ps and +200 ps | yes: largest +0.05 % |
| Supply noise alone makes the worst slowdown larger than crosstalk alone | Table 2.2: up to -26 % for {01 10}, against -7.6 % alone | not judged: no data |
| With supply noise alone, the worst case has both victim stages at low VDD and the aggressor driver at high VDD | Section 2.4.1 on Table 2.2: VDD 0.9 0.9 1.1 0.9 at 0 ps | not judged: no data |
| Ground bounce on top of supply noise makes the worst slowdown larger still | Table 2.3: up to -47 %, against -26 % with supply noise alone | not judged: no data |
| The worst case has both victim stages at low VDD with raised grounds and the aggressor driver at high VDD | Table 2.4: VDD 0.9 0.9 1.1 x, ground 0.1 0.1 0 x | yes: VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.05 |
| The worst case has the two wires switching together, opposite ways | Table 2.4: {01 10} at 0 ps | no: opposite +27.9 ps |

## BUFx4_ASAP7_75t_R:A at -40 C

Side inputs: (no side inputs). The victim wire takes 22.30 ps rising and 20.47 ps falling from 10 % to 90 %, so the skews run from -44.60 ps to +44.60 ps. Corner `tt_cold`.

Change in delay (%) from crosstalk alone, at nominal rails:

| Wire edges (victim, aggressor) | -44.6 ps | -39.0 ps | -33.5 ps | -27.9 ps | -22.3 ps | -16.7 ps | -11.2 ps | -5.6 ps | +0.0 ps | +5.6 ps | +11.2 ps | +16.7 ps | +22.3 ps | +27.9 ps | +33.5 ps | +39.0 ps | +44.6 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise quiet_low |  |  |  |  |  |  |  |  | +0.00 |  |  |  |  |  |  |  |  |
| rise quiet_high |  |  |  |  |  |  |  |  | -0.04 |  |  |  |  |  |  |  |  |
| rise same | -0.61 | -0.78 | -1.06 | -1.63 | -2.59 | -3.87 | -5.11 | -5.95 | -6.22 | -5.94 | -5.10 | -3.74 | -2.24 | -1.01 | -0.25 | +0.05 | +0.05 |
| rise opposite | +0.50 | +0.62 | +0.84 | +1.35 | +2.24 | +3.34 | +4.45 | +5.40 | +6.20 | +6.58 | +6.00 | +4.37 | +2.43 | +0.81 | -0.02 | -0.19 | -0.13 |
| fall quiet_low |  |  |  |  |  |  |  |  | +0.00 |  |  |  |  |  |  |  |  |
| fall quiet_high |  |  |  |  |  |  |  |  | -0.04 |  |  |  |  |  |  |  |  |
| fall same | -0.75 | -0.89 | -1.14 | -1.69 | -2.62 | -3.69 | -4.66 | -5.39 | -5.74 | -5.60 | -4.98 | -3.92 | -2.62 | -1.42 | -0.56 | -0.11 | +0.02 |
| fall opposite | +0.72 | +0.87 | +1.11 | +1.59 | +2.34 | +3.23 | +4.06 | +4.75 | +5.33 | +5.69 | +5.39 | +4.26 | +2.82 | +1.40 | +0.40 | -0.00 | -0.08 |

| Objective | Change | Delay (ps) | Input pattern | Wire edges | Skew | Rails | Search |
|---|---|---|---|---|---|---|---|
| slowdown | +43.75 ps (+59.27 %) | 117.56 | {01 10} | rise opposite | +27.9 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.05 | finished, passes 9 and 8 |
| speedup | -14.24 ps (-18.59 %) | 62.37 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, passes 4 and 9 |
| slowdown, supply noise alone | not searched | | | | | | |
| speedup, supply noise alone | not searched | | | | | | |

Rail check (slowdown): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is +43.75 ps at VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.05, against the search's +43.75 ps; 0 vector(s) worse, 0 failed. It passed.

![delay change in percent](skew_probe_BUFx4_ASAP7_75t_R_A_tt_cold_pct.svg)

Histograms of the 200 measured sample points: [skew_probe_BUFx4_ASAP7_75t_R_A_tt_cold_pct.svg](skew_probe_BUFx4_ASAP7_75t_R_A_tt_cold_pct.svg), [skew_probe_BUFx4_ASAP7_75t_R_A_tt_cold_ps.svg](skew_probe_BUFx4_ASAP7_75t_R_A_tt_cold_ps.svg) and the text tables in [skew_probe_BUFx4_ASAP7_75t_R_A_tt_cold.txt](skew_probe_BUFx4_ASAP7_75t_R_A_tt_cold.txt).

No transient failed.

0 measured point(s) had a receiver output that crossed its threshold more than once; their delay runs to the last crossing.

