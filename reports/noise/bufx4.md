# Coupled-path study `bufx4`

Written by `./target/release/prong noise --study studies/coupled_paths.toml --report reports/noise --jobs 8` (PRONG 0.1.0, commit c459a3e6689f with uncommitted changes). Do not edit; run the command again.

The run took 3498 s of wall time for 85859 transients, retries included. 0 point(s) have no value, and 1103 were measured on a retry.

Each victim arc drives a 20 um M2 wire of three pi segments into a BUFx4 receiver loaded with 10 fF. An aggressor path of the same form, driven by BUFx4, runs beside it with a 0.5 fF capacitor at each of the four wire nodes. Every gate has its own VDD and ground source. Inputs are the driver waveform at 20 ps, and the study runs with `.option noopiter klu abstol=1e-9`.

A point whose transient fails is run again with rung 1 `.option noopiter abstol=1e-9`, then rung 2 `.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5`, in that order. Every rung refuses a start that ngspice reaches only through its transient operating point, and the points file names the rung that served (rung 0 is the study's own options). A point that fails every rung has no value.

The delay runs from the victim input's 50 % crossing to the last crossing of the receiver output, in its final direction, at the middle of the receiver's own rails. A change is the delay less the nominal delay of the same edge (quiet-low aggressor, nominal rails), so a slowdown is positive. The reference writes a slowdown as a negative variation, so compare magnitudes.

Edges and patterns are those of the wires. Skews run in 9 steps from minus to plus the victim wire's 10 % to 90 % transition at nominal rails, with the aggressor placed so that both wires cross together at the middle skew. Each stage's VDD is [0.9, 1.0, 1.1] of nominal and its ground [0.0, 0.05, 0.1] of nominal VDD. Rails are listed for stages 1 to 4: victim driver, victim receiver, aggressor driver, aggressor receiver.

For each arc and temperature the study runs every pattern and skew at nominal rails, a sample of 200 points drawn with seed 20261220, and a search for the worst slowdown and the worst speedup from the sample's 2 worst point(s) for each. The search moves one factor at a time and repeats passes until no neighbour is worse, at most 10 passes from each start. A search that reaches that limit or meets a failed neighbour is unfinished. For the reference's case of supply noise alone, the same search runs again with every ground at 0, starting from the worst points at nominal rails.

## Results

| Victim | Temperature | Side inputs | Nominal delay rise / fall (ps) | Worst slowdown | Worst speedup | Worst slowdown, supply noise alone | Searches | Rail check | Transients | No value | Retried | Several crossings | Time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx4_ASAP7_75t_R:A | -40 C | (no side inputs) | 73.81 / 76.61 | +43.42 ps (+56.68 %) | -14.24 ps (-18.59 %) | +23.07 ps (+30.12 %) | 8 of 8 finished | slowdown passed, speedup passed | 14233 | 0 | 98 | 0 | 564 |
| BUFx4_ASAP7_75t_R:A | 125 C | (no side inputs) | 80.96 / 85.81 | +37.20 ps (+43.35 %) | -14.47 ps (-16.87 %) | +21.37 ps (+24.91 %) | 8 of 8 finished | slowdown passed, speedup passed | 14433 | 0 | 300 | 0 | 596 |
| BUFx4_ASAP7_75t_L:A | -40 C | (no side inputs) | 59.52 / 61.30 | +24.47 ps (+41.10 %) | -9.70 ps (-15.82 %) | +14.39 ps (+23.47 %) | 8 of 8 finished | slowdown passed, speedup passed | 14337 | 0 | 210 | 0 | 549 |
| BUFx4_ASAP7_75t_L:A | 125 C | (no side inputs) | 65.97 / 69.19 | +23.92 ps (+36.25 %) | -9.88 ps (-14.28 %) | +11.65 ps (+17.65 %) | 8 of 8 finished | slowdown passed, speedup passed | 14266 | 0 | 124 | 0 | 520 |
| BUFx4_ASAP7_75t_SL:A | -40 C | (no side inputs) | 50.60 / 51.81 | +16.05 ps (+31.72 %) | -7.03 ps (-13.58 %) | +9.86 ps (+19.03 %) | 8 of 8 finished | slowdown passed, speedup passed | 14462 | 0 | 335 | 0 | 639 |
| BUFx4_ASAP7_75t_SL:A | 125 C | (no side inputs) | 57.17 / 59.43 | +17.68 ps (+30.92 %) | -7.57 ps (-12.74 %) | +9.59 ps (+16.77 %) | 8 of 8 finished | slowdown passed, speedup passed | 14128 | 0 | 36 | 0 | 630 |

## Against the reference

Each finding of Motivational Experiments, section 2.4.1, is judged on each arc and temperature: yes where ASAP7 confirms it, no where it does not. The reference used 90 nm predictive models at 1 V with ground levels 0 V and 0.1 V and arrival times of -200, 0 and +200 ps, so only the direction of each finding carries over.

| Finding | Reference | BUFx4_ASAP7_75t_R:A -40 C | BUFx4_ASAP7_75t_R:A 125 C | BUFx4_ASAP7_75t_L:A -40 C | BUFx4_ASAP7_75t_L:A 125 C | BUFx4_ASAP7_75t_SL:A -40 C | BUFx4_ASAP7_75t_SL:A 125 C |
|---|---|---|---|---|---|---|---|
| Opposite-direction switching gives the largest slowdown from crosstalk alone | Table 2.1: {01 10} -7.60 %, {10 01} -5.07 % at 0 ps | yes: largest +6.58 % (rise opposite) | yes: largest +6.53 % (rise opposite) | yes: largest +6.22 % (rise opposite) | yes: largest +6.41 % (rise opposite) | yes: largest +6.20 % (rise opposite) | yes: largest +6.17 % (rise opposite) |
| Opposite-direction switching with the wires aligned slows the victim | Table 2.1: -7.60 % and -5.07 % at 0 ps | yes: rise +6.20 %, fall +5.33 % | yes: rise +6.50 %, fall +5.09 % | yes: rise +6.22 %, fall +5.49 % | yes: rise +6.41 %, fall +5.18 % | yes: rise +6.20 %, fall +5.58 % | yes: rise +6.17 %, fall +5.22 % |
| Same-direction switching with the wires aligned speeds the victim up | Table 2.1: {10 10} +2.07 %, {01 01} +3.59 % at 0 ps | yes: rise -6.22 %, fall -5.74 % | yes: rise -6.37 %, fall -5.44 % | yes: rise -6.01 %, fall -5.76 % | yes: rise -6.07 %, fall -5.39 % | yes: rise -5.71 %, fall -5.60 % | yes: rise -5.72 %, fall -5.27 % |
| Same-direction switching away from alignment can slow the victim | Table 2.1: {10 10} and {01 01} slow by 2.17 % to 3.72 % at -200 ps and +200 ps | no: largest -2.24 % | no: largest -1.66 % | no: largest -1.25 % | no: largest -0.96 % | no: largest -0.66 % | no: largest -0.62 % |
| Supply noise alone makes the worst slowdown larger than crosstalk alone | Table 2.2: up to -26 % for {01 10}, against -7.6 % alone | yes: +6.58 % alone, +30.12 % with supply noise | yes: +6.53 % alone, +24.91 % with supply noise | yes: +6.22 % alone, +23.47 % with supply noise | yes: +6.41 % alone, +17.65 % with supply noise | yes: +6.20 % alone, +19.03 % with supply noise | yes: +6.17 % alone, +16.77 % with supply noise |
| With supply noise alone, the worst case has both victim stages at low VDD and the aggressor driver at high VDD | Section 2.4.1 on Table 2.2: VDD 0.9 0.9 1.1 0.9 at 0 ps | yes: VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | yes: VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | yes: VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | no: VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0 | yes: VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | no: VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0 |
| Ground bounce on top of supply noise makes the worst slowdown larger still | Table 2.3: up to -47 %, against -26 % with supply noise alone | yes: +30.12 % with supply noise, +56.68 % with ground bounce as well | yes: +24.91 % with supply noise, +43.35 % with ground bounce as well | yes: +23.47 % with supply noise, +41.10 % with ground bounce as well | yes: +17.65 % with supply noise, +36.25 % with ground bounce as well | yes: +19.03 % with supply noise, +31.72 % with ground bounce as well | yes: +16.77 % with supply noise, +30.92 % with ground bounce as well |
| The worst case has both victim stages at low VDD with raised grounds and the aggressor driver at high VDD | Table 2.4: VDD 0.9 0.9 1.1 x, ground 0.1 0.1 0 x | yes: VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | yes: VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | yes: VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | no: VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | no: VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | no: VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 |
| The worst case has the two wires switching together, opposite ways | Table 2.4: {01 10} at 0 ps | no: opposite +22.3 ps (end of the range) | no: opposite +20.7 ps | no: opposite +15.1 ps | no: opposite +18.4 ps | no: opposite +14.0 ps | no: opposite +11.6 ps |

## BUFx4_ASAP7_75t_R:A at -40 C

Side inputs: (no side inputs). The victim wire takes 22.30 ps rising and 20.47 ps falling from 10 % to 90 %, so the skews run from -22.30 ps to +22.30 ps. Corner `tt_cold`.

Change in delay (%) from crosstalk alone, at nominal rails:

| Wire edges (victim, aggressor) | -22.3 ps | -16.7 ps | -11.2 ps | -5.6 ps | +0.0 ps | +5.6 ps | +11.2 ps | +16.7 ps | +22.3 ps |
|---|---|---|---|---|---|---|---|---|---|
| rise quiet_low |  |  |  |  | -0.00 |  |  |  |  |
| rise quiet_high |  |  |  |  | -0.04 |  |  |  |  |
| rise same | -2.59 | -3.87 | -5.11 | -5.95 | -6.22 | -5.94 | -5.10 | -3.74 | -2.24 |
| rise opposite | +2.24 | +3.34 | +4.45 | +5.40 | +6.20 | +6.58 | +6.00 | +4.37 | +2.43 |
| fall quiet_low |  |  |  |  | -0.00 |  |  |  |  |
| fall quiet_high |  |  |  |  | -0.04 |  |  |  |  |
| fall same | -2.62 | -3.69 | -4.66 | -5.39 | -5.74 | -5.60 | -4.98 | -3.92 | -2.62 |
| fall opposite | +2.34 | +3.23 | +4.06 | +4.75 | +5.33 | +5.69 | +5.39 | +4.26 | +2.82 |

| Objective | Change | Delay (ps) | Input pattern | Wire edges | Skew | Rails | Search |
|---|---|---|---|---|---|---|---|
| slowdown | +43.42 ps (+56.68 %) | 120.03 | {10 01} | fall opposite | +22.3 ps (end of the range) | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0 | finished, passes 4 and 6 |
| speedup | -14.24 ps (-18.59 %) | 62.37 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, passes 8 and 8 |
| slowdown, supply noise alone | +23.07 ps (+30.12 %) | 99.68 | {10 01} | fall opposite | +16.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, passes 7 and 7 |
| speedup, supply noise alone | -14.24 ps (-18.59 %) | 62.37 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, passes 6 and 5 |

Rail check (slowdown): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is +43.42 ps at VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0, against the search's +43.42 ps; 0 vector(s) worse, 0 failed. It passed.

Rail check (speedup): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is -14.24 ps at VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1, against the search's -14.24 ps; 0 vector(s) worse, 0 failed. It passed.

![delay change in percent](bufx4_BUFx4_ASAP7_75t_R_A_tt_cold_pct.svg)

Histograms of the 200 measured sample points: [bufx4_BUFx4_ASAP7_75t_R_A_tt_cold_pct.svg](bufx4_BUFx4_ASAP7_75t_R_A_tt_cold_pct.svg), [bufx4_BUFx4_ASAP7_75t_R_A_tt_cold_ps.svg](bufx4_BUFx4_ASAP7_75t_R_A_tt_cold_ps.svg) and the text tables in [bufx4_BUFx4_ASAP7_75t_R_A_tt_cold.txt](bufx4_BUFx4_ASAP7_75t_R_A_tt_cold.txt).

No transient failed.

0 measured point(s) had a receiver output that crossed its threshold more than once; their delay runs to the last crossing.

## BUFx4_ASAP7_75t_R:A at 125 C

Side inputs: (no side inputs). The victim wire takes 27.63 ps rising and 24.98 ps falling from 10 % to 90 %, so the skews run from -27.63 ps to +27.63 ps. Corner `tt_hot`.

Change in delay (%) from crosstalk alone, at nominal rails:

| Wire edges (victim, aggressor) | -27.6 ps | -20.7 ps | -13.8 ps | -6.9 ps | +0.0 ps | +6.9 ps | +13.8 ps | +20.7 ps | +27.6 ps |
|---|---|---|---|---|---|---|---|---|---|
| rise quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| rise quiet_high |  |  |  |  | -0.06 |  |  |  |  |
| rise same | -2.35 | -3.64 | -5.10 | -6.14 | -6.37 | -5.84 | -4.70 | -3.15 | -1.66 |
| rise opposite | +1.96 | +3.15 | +4.47 | +5.68 | +6.50 | +6.53 | +5.44 | +3.54 | +1.61 |
| fall quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| fall quiet_high |  |  |  |  | -0.06 |  |  |  |  |
| fall same | -2.34 | -3.42 | -4.51 | -5.26 | -5.44 | -5.07 | -4.25 | -3.14 | -1.97 |
| fall opposite | +2.09 | +2.95 | +3.87 | +4.64 | +5.09 | +5.01 | +4.27 | +3.12 | +1.90 |

| Objective | Change | Delay (ps) | Input pattern | Wire edges | Skew | Rails | Search |
|---|---|---|---|---|---|---|---|
| slowdown | +37.20 ps (+43.35 %) | 123.01 | {10 01} | fall opposite | +20.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, passes 3 and 6 |
| speedup | -14.47 ps (-16.87 %) | 71.33 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, passes 8 and 8 |
| slowdown, supply noise alone | +21.37 ps (+24.91 %) | 107.18 | {10 01} | fall opposite | +13.8 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, passes 7 and 7 |
| speedup, supply noise alone | -14.47 ps (-16.87 %) | 71.34 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, passes 6 and 7 |

Rail check (slowdown): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is +37.20 ps at VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1, against the search's +37.20 ps; 0 vector(s) worse, 0 failed. It passed.

Rail check (speedup): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is -14.47 ps at VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1, against the search's -14.47 ps; 0 vector(s) worse, 0 failed. It passed.

![delay change in percent](bufx4_BUFx4_ASAP7_75t_R_A_tt_hot_pct.svg)

Histograms of the 200 measured sample points: [bufx4_BUFx4_ASAP7_75t_R_A_tt_hot_pct.svg](bufx4_BUFx4_ASAP7_75t_R_A_tt_hot_pct.svg), [bufx4_BUFx4_ASAP7_75t_R_A_tt_hot_ps.svg](bufx4_BUFx4_ASAP7_75t_R_A_tt_hot_ps.svg) and the text tables in [bufx4_BUFx4_ASAP7_75t_R_A_tt_hot.txt](bufx4_BUFx4_ASAP7_75t_R_A_tt_hot.txt).

No transient failed.

0 measured point(s) had a receiver output that crossed its threshold more than once; their delay runs to the last crossing.

## BUFx4_ASAP7_75t_L:A at -40 C

Side inputs: (no side inputs). The victim wire takes 20.07 ps rising and 18.35 ps falling from 10 % to 90 %, so the skews run from -20.07 ps to +20.07 ps. Corner `tt_cold`.

Change in delay (%) from crosstalk alone, at nominal rails:

| Wire edges (victim, aggressor) | -20.1 ps | -15.1 ps | -10.0 ps | -5.0 ps | +0.0 ps | +5.0 ps | +10.0 ps | +15.1 ps | +20.1 ps |
|---|---|---|---|---|---|---|---|---|---|
| rise quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| rise quiet_high |  |  |  |  | -0.05 |  |  |  |  |
| rise same | -2.19 | -3.39 | -4.81 | -5.82 | -6.01 | -5.39 | -4.11 | -2.57 | -1.25 |
| rise opposite | +1.83 | +2.93 | +4.21 | +5.39 | +6.22 | +6.10 | +4.80 | +2.88 | +1.10 |
| fall quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| fall quiet_high |  |  |  |  | -0.05 |  |  |  |  |
| fall same | -2.21 | -3.33 | -4.58 | -5.52 | -5.76 | -5.28 | -4.23 | -2.86 | -1.59 |
| fall opposite | +1.99 | +2.90 | +3.93 | +4.86 | +5.49 | +5.51 | +4.59 | +3.09 | +1.57 |

| Objective | Change | Delay (ps) | Input pattern | Wire edges | Skew | Rails | Search |
|---|---|---|---|---|---|---|---|
| slowdown | +24.47 ps (+41.10 %) | 83.99 | {01 10} | rise opposite | +15.1 ps | VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, passes 4 and 5 |
| speedup | -9.70 ps (-15.82 %) | 51.60 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1 | finished, passes 8 and 8 |
| slowdown, supply noise alone | +14.39 ps (+23.47 %) | 75.68 | {10 01} | fall opposite | +10.0 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, passes 7 and 7 |
| speedup, supply noise alone | -9.70 ps (-15.82 %) | 51.60 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, passes 6 and 5 |

Rail check (slowdown): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is +24.47 ps at VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1, against the search's +24.47 ps; 0 vector(s) worse, 0 failed. It passed.

Rail check (speedup): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is -9.70 ps at VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0.1, against the search's -9.70 ps; 0 vector(s) worse, 0 failed. It passed.

![delay change in percent](bufx4_BUFx4_ASAP7_75t_L_A_tt_cold_pct.svg)

Histograms of the 200 measured sample points: [bufx4_BUFx4_ASAP7_75t_L_A_tt_cold_pct.svg](bufx4_BUFx4_ASAP7_75t_L_A_tt_cold_pct.svg), [bufx4_BUFx4_ASAP7_75t_L_A_tt_cold_ps.svg](bufx4_BUFx4_ASAP7_75t_L_A_tt_cold_ps.svg) and the text tables in [bufx4_BUFx4_ASAP7_75t_L_A_tt_cold.txt](bufx4_BUFx4_ASAP7_75t_L_A_tt_cold.txt).

No transient failed.

0 measured point(s) had a receiver output that crossed its threshold more than once; their delay runs to the last crossing.

## BUFx4_ASAP7_75t_L:A at 125 C

Side inputs: (no side inputs). The victim wire takes 24.55 ps rising and 22.42 ps falling from 10 % to 90 %, so the skews run from -24.55 ps to +24.55 ps. Corner `tt_hot`.

Change in delay (%) from crosstalk alone, at nominal rails:

| Wire edges (victim, aggressor) | -24.6 ps | -18.4 ps | -12.3 ps | -6.1 ps | +0.0 ps | +6.1 ps | +12.3 ps | +18.4 ps | +24.6 ps |
|---|---|---|---|---|---|---|---|---|---|
| rise quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| rise quiet_high |  |  |  |  | -0.07 |  |  |  |  |
| rise same | -2.11 | -3.25 | -4.72 | -5.86 | -6.07 | -5.30 | -3.84 | -2.24 | -0.96 |
| rise opposite | +1.72 | +2.79 | +4.20 | +5.58 | +6.41 | +6.10 | +4.54 | +2.48 | +0.81 |
| fall quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| fall quiet_high |  |  |  |  | -0.07 |  |  |  |  |
| fall same | -2.10 | -3.11 | -4.33 | -5.24 | -5.39 | -4.79 | -3.70 | -2.44 | -1.33 |
| fall opposite | +1.89 | +2.69 | +3.70 | +4.65 | +5.18 | +4.93 | +3.83 | +2.45 | +1.21 |

| Objective | Change | Delay (ps) | Input pattern | Wire edges | Skew | Rails | Search |
|---|---|---|---|---|---|---|---|
| slowdown | +23.92 ps (+36.25 %) | 89.89 | {01 10} | rise opposite | +18.4 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, passes 5 and 6 |
| speedup | -9.88 ps (-14.28 %) | 59.31 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.05 0 0.1 | finished, passes 8 and 7 |
| slowdown, supply noise alone | +11.65 ps (+17.65 %) | 77.62 | {01 10} | rise opposite | +12.3 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0 | finished, passes 7 and 6 |
| speedup, supply noise alone | -9.87 ps (-14.27 %) | 59.31 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, passes 6 and 7 |

Rail check (slowdown): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is +23.92 ps at VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1, against the search's +23.92 ps; 0 vector(s) worse, 0 failed. It passed.

Rail check (speedup): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is -9.88 ps at VDD 1.1 1.1 1.1 0.9 / ground 0 0.05 0 0.1, against the search's -9.88 ps; 0 vector(s) worse, 0 failed. It passed.

![delay change in percent](bufx4_BUFx4_ASAP7_75t_L_A_tt_hot_pct.svg)

Histograms of the 200 measured sample points: [bufx4_BUFx4_ASAP7_75t_L_A_tt_hot_pct.svg](bufx4_BUFx4_ASAP7_75t_L_A_tt_hot_pct.svg), [bufx4_BUFx4_ASAP7_75t_L_A_tt_hot_ps.svg](bufx4_BUFx4_ASAP7_75t_L_A_tt_hot_ps.svg) and the text tables in [bufx4_BUFx4_ASAP7_75t_L_A_tt_hot.txt](bufx4_BUFx4_ASAP7_75t_L_A_tt_hot.txt).

No transient failed.

0 measured point(s) had a receiver output that crossed its threshold more than once; their delay runs to the last crossing.

## BUFx4_ASAP7_75t_SL:A at -40 C

Side inputs: (no side inputs). The victim wire takes 18.71 ps rising and 17.41 ps falling from 10 % to 90 %, so the skews run from -18.71 ps to +18.71 ps. Corner `tt_cold`.

Change in delay (%) from crosstalk alone, at nominal rails:

| Wire edges (victim, aggressor) | -18.7 ps | -14.0 ps | -9.4 ps | -4.7 ps | +0.0 ps | +4.7 ps | +9.4 ps | +14.0 ps | +18.7 ps |
|---|---|---|---|---|---|---|---|---|---|
| rise quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| rise quiet_high |  |  |  |  | -0.06 |  |  |  |  |
| rise same | -1.96 | -3.04 | -4.46 | -5.58 | -5.71 | -4.82 | -3.27 | -1.76 | -0.66 |
| rise opposite | +1.70 | +2.67 | +3.99 | +5.38 | +6.20 | +5.69 | +3.96 | +1.93 | +0.50 |
| fall quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| fall quiet_high |  |  |  |  | -0.06 |  |  |  |  |
| fall same | -2.06 | -3.08 | -4.40 | -5.46 | -5.60 | -4.81 | -3.45 | -2.05 | -0.97 |
| fall opposite | +1.88 | +2.71 | +3.81 | +4.90 | +5.58 | +5.28 | +3.84 | +2.11 | +0.79 |

| Objective | Change | Delay (ps) | Input pattern | Wire edges | Skew | Rails | Search |
|---|---|---|---|---|---|---|---|
| slowdown | +16.05 ps (+31.72 %) | 66.65 | {01 10} | rise opposite | +14.0 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, passes 5 and 3 |
| speedup | -7.03 ps (-13.58 %) | 44.77 | {10 10} | fall same | -4.7 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, passes 6 and 7 |
| slowdown, supply noise alone | +9.86 ps (+19.03 %) | 61.66 | {10 01} | fall opposite | +4.7 ps | VDD 0.9 0.9 1.1 0.9 / ground 0 0 0 0 | finished, passes 7 and 6 |
| speedup, supply noise alone | -6.88 ps (-13.28 %) | 44.93 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, passes 5 and 6 |

Rail check (slowdown): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is +16.05 ps at VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1, against the search's +16.05 ps; 0 vector(s) worse, 0 failed. It passed.

Rail check (speedup): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is -7.03 ps at VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1, against the search's -7.03 ps; 0 vector(s) worse, 0 failed. It passed.

![delay change in percent](bufx4_BUFx4_ASAP7_75t_SL_A_tt_cold_pct.svg)

Histograms of the 200 measured sample points: [bufx4_BUFx4_ASAP7_75t_SL_A_tt_cold_pct.svg](bufx4_BUFx4_ASAP7_75t_SL_A_tt_cold_pct.svg), [bufx4_BUFx4_ASAP7_75t_SL_A_tt_cold_ps.svg](bufx4_BUFx4_ASAP7_75t_SL_A_tt_cold_ps.svg) and the text tables in [bufx4_BUFx4_ASAP7_75t_SL_A_tt_cold.txt](bufx4_BUFx4_ASAP7_75t_SL_A_tt_cold.txt).

No transient failed.

0 measured point(s) had a receiver output that crossed its threshold more than once; their delay runs to the last crossing.

## BUFx4_ASAP7_75t_SL:A at 125 C

Side inputs: (no side inputs). The victim wire takes 23.15 ps rising and 21.78 ps falling from 10 % to 90 %, so the skews run from -23.15 ps to +23.15 ps. Corner `tt_hot`.

Change in delay (%) from crosstalk alone, at nominal rails:

| Wire edges (victim, aggressor) | -23.2 ps | -17.4 ps | -11.6 ps | -5.8 ps | +0.0 ps | +5.8 ps | +11.6 ps | +17.4 ps | +23.2 ps |
|---|---|---|---|---|---|---|---|---|---|
| rise quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| rise quiet_high |  |  |  |  | -0.07 |  |  |  |  |
| rise same | -1.92 | -2.94 | -4.37 | -5.53 | -5.72 | -4.82 | -3.25 | -1.70 | -0.62 |
| rise opposite | +1.56 | +2.49 | +3.89 | +5.32 | +6.17 | +5.71 | +4.01 | +1.93 | +0.48 |
| fall quiet_low |  |  |  |  | +0.00 |  |  |  |  |
| fall quiet_high |  |  |  |  | -0.07 |  |  |  |  |
| fall same | -2.00 | -2.91 | -4.14 | -5.14 | -5.27 | -4.49 | -3.24 | -1.93 | -0.92 |
| fall opposite | +1.80 | +2.52 | +3.54 | +4.61 | +5.22 | +4.90 | +3.56 | +1.98 | +0.77 |

| Objective | Change | Delay (ps) | Input pattern | Wire edges | Skew | Rails | Search |
|---|---|---|---|---|---|---|---|
| slowdown | +17.68 ps (+30.92 %) | 74.85 | {01 10} | rise opposite | +11.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, passes 6 and 4 |
| speedup | -7.57 ps (-12.74 %) | 51.86 | {10 10} | fall same | -5.8 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1 | finished, passes 6 and 7 |
| slowdown, supply noise alone | +9.59 ps (+16.77 %) | 66.76 | {01 10} | rise opposite | +11.6 ps | VDD 0.9 1.1 1.1 0.9 / ground 0 0 0 0 | finished, passes 7 and 6 |
| speedup, supply noise alone | -7.18 ps (-12.09 %) | 52.25 | {10 10} | fall same | +0.0 ps | VDD 1.1 1.1 1.1 0.9 / ground 0 0 0 0 | finished, passes 6 and 7 |

Rail check (slowdown): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is +17.68 ps at VDD 0.9 1.1 1.1 0.9 / ground 0.1 0.1 0 0.1, against the search's +17.68 ps; 0 vector(s) worse, 0 failed. It passed.

Rail check (speedup): all 6561 rail vectors at the search's worst edge, pattern and skew. The sweep's worst is -7.57 ps at VDD 1.1 1.1 1.1 0.9 / ground 0 0.1 0 0.1, against the search's -7.57 ps; 0 vector(s) worse, 0 failed. It passed.

![delay change in percent](bufx4_BUFx4_ASAP7_75t_SL_A_tt_hot_pct.svg)

Histograms of the 200 measured sample points: [bufx4_BUFx4_ASAP7_75t_SL_A_tt_hot_pct.svg](bufx4_BUFx4_ASAP7_75t_SL_A_tt_hot_pct.svg), [bufx4_BUFx4_ASAP7_75t_SL_A_tt_hot_ps.svg](bufx4_BUFx4_ASAP7_75t_SL_A_tt_hot_ps.svg) and the text tables in [bufx4_BUFx4_ASAP7_75t_SL_A_tt_hot.txt](bufx4_BUFx4_ASAP7_75t_SL_A_tt_hot.txt).

No transient failed.

0 measured point(s) had a receiver output that crossed its threshold more than once; their delay runs to the last crossing.

