# Crosstalk, supply noise and ground bounce in the flavours side by side

Written by `./target/release/prong noise --summary --report reports/noise` (PRONG 0.1.0, commit 9ee7807eab47). Do not edit; run the command again.

It reads the worst-points file of each flavour's study:

- R: `arcs_r_worst.csv`, written by `./target/release/prong noise --study studies/arcs_r.toml --report reports/noise --report-only` (PRONG 0.1.0, commit b9312b0fd192)
- L: `arcs_l_worst.csv`, written by `./target/release/prong noise --study studies/arcs_l.toml --report reports/noise --report-only` (PRONG 0.1.0, commit 9ee7807eab47)
- SL: `arcs_sl_worst.csv`, written by `./target/release/prong noise --study studies/arcs_sl.toml --report reports/noise --report-only` (PRONG 0.1.0, commit 9ee7807eab47)

## How to read it

Each flavour's study runs the same circuit, sample seed and searches on the flavour's own cells, victim driver and receiver alike, so a line compares the same pin in the three flavours. A change is the delay less the nominal delay of the same edge in that flavour, so a slowdown is positive and a speedup negative, in ps and in % of that nominal delay. A glitch is the largest peak at the receiver input with the victim input held low or high, in mV and in % of the receiver's own VDD. Each value is the end of a search. A pin studied in several side states (XOR2xp5) shows the worst of its states, and its cause names the state. Where a study file names no state for a pin with several, each flavour's study takes the state with that flavour's slowest nominal path, which need not be the same in every flavour; each flavour's report names the side inputs of every arc.

The cause is written short. For a delay change it is the wires' pattern (opposite, same, quiet low or quiet high for an aggressor held at a level), the aggressor's skew against the victim, positive when the aggressor comes late, and `past span` or `at limit` where the skew lies past the span or at the search's limit of twice the span. For a glitch it is the aggressor wire's edge. Then come the rails of stages 1 to 4 (victim driver, victim receiver, aggressor driver, aggressor receiver): VDD as a share of nominal VDD and ground as a share of nominal VDD. `UNFINISHED` marks a search that did not finish, whose value is its best point so far.

The figure [summary.svg](summary.svg) shows the worst slowdown of every pin and victim edge in the three flavours.

## The worst of each flavour

| Flavour | Temperature | Worst slowdown | Worst speedup | Largest glitch at the receiver input |
|---|---|---|---|---|
| R | -40 C | AOI22xp33 A2 rise: +201.59 ps (+133.7 %) | NAND2xp33 A rise: -72.05 ps (-47.4 %) | AOI22xp33 A2 input low: 196.7 mV (31.23 %) |
| L | -40 C | AOI22xp33 A1 rise: +125.65 ps (+111.7 %) | NAND2xp33 A rise: -56.31 ps (-48.4 %) | NAND2xp33 B input low: 190.5 mV (30.23 %) |
| SL | -40 C | AOI22xp33 A2 rise: +94.98 ps (+105.3 %) | NAND2xp33 A rise: -49.19 ps (-51.1 %) | NAND2xp33 B input low: 186.6 mV (29.61 %) |
| R | 125 C | AOI22xp33 A2 rise: +200.03 ps (+118.7 %) | NAND2xp33 A rise: -82.68 ps (-48.4 %) | NAND2xp33 B input low: 195.8 mV (31.07 %) |
| L | 125 C | AOI22xp33 A1 rise: +145.41 ps (+112.0 %) | NAND2xp33 A rise: -67.51 ps (-50.4 %) | NAND2xp33 B input low: 191.6 mV (30.41 %) |
| SL | 125 C | AOI22xp33 A2 rise: +113.32 ps (+105.9 %) | NAND2xp33 B rise: -58.81 ps (-52.3 %) | NAND2xp33 B input low: 186.4 mV (29.58 %) |

## Worst slowdown

| Kind | Pin | Victim edge | R, -40 C | L, -40 C | SL, -40 C | R, 125 C | L, 125 C | SL, 125 C |
|---|---|---|---|---|---|---|---|---|
| AOI22xp33 | A1 | rise | +201.36 ps (+133.2 %)<br>opposite +117 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.05 | +125.65 ps (+111.7 %)<br>opposite +66 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.05 | +94.93 ps (+104.8 %)<br>opposite +58 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +198.32 ps (+117.3 %)<br>opposite +149 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +145.41 ps (+112.0 %)<br>opposite +84 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +113.00 ps (+105.2 %)<br>opposite +75 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | A1 | fall | +144.46 ps (+110.0 %)<br>opposite +78 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +87.63 ps (+87.7 %)<br>opposite +33 ps, VDD 0.9 0.9 1.1 1 / gnd 0.1 0 0 0 | +64.81 ps (+78.9 %)<br>opposite +29 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +134.76 ps (+95.0 %)<br>opposite +50 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +92.41 ps (+83.3 %)<br>opposite +42 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +73.38 ps (+78.0 %)<br>opposite +37 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| AOI22xp33 | A2 | rise | +201.59 ps (+133.7 %)<br>opposite +116 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0 | +125.63 ps (+112.1 %)<br>opposite +65 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.05 | +94.98 ps (+105.3 %)<br>opposite +57 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +200.03 ps (+118.7 %)<br>opposite +148 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +145.27 ps (+112.2 %)<br>opposite +83 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +113.32 ps (+105.9 %)<br>opposite +74 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | A2 | fall | +119.96 ps (+90.3 %)<br>opposite +77 ps, VDD 1.1 0.9 1.1 1 / gnd 0.1 0.1 0 0 | +81.16 ps (+79.8 %)<br>opposite +65 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +64.80 ps (+76.9 %)<br>opposite +29 ps, VDD 1.1 0.9 1.1 1 / gnd 0.1 0 0 0 | +117.58 ps (+82.0 %)<br>opposite +49 ps, VDD 1.1 0.9 1.1 1 / gnd 0.1 0 0 0 | +88.98 ps (+78.9 %)<br>opposite +42 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +75.69 ps (+78.7 %)<br>opposite +37 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| AOI22xp33 | B1 | rise | +164.74 ps (+108.6 %)<br>opposite +117 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +110.95 ps (+97.8 %)<br>opposite +65 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +87.16 ps (+94.8 %)<br>opposite +58 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +181.42 ps (+107.0 %)<br>opposite +100 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0 | +133.95 ps (+102.4 %)<br>opposite +84 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +108.64 ps (+100.0 %)<br>opposite +75 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| AOI22xp33 | B1 | fall | +144.80 ps (+110.8 %)<br>opposite +78 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +87.78 ps (+88.4 %)<br>opposite +33 ps, VDD 0.9 0.9 1.1 1 / gnd 0.1 0 0 0 | +64.86 ps (+79.5 %)<br>opposite +29 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +134.79 ps (+95.7 %)<br>opposite +50 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +92.42 ps (+83.9 %)<br>opposite +42 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +73.37 ps (+78.5 %)<br>opposite +37 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| AOI22xp33 | B2 | rise | +165.66 ps (+109.7 %)<br>opposite +116 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +111.05 ps (+98.3 %)<br>opposite +65 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +87.10 ps (+95.2 %)<br>opposite +57 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +181.23 ps (+107.3 %)<br>opposite +99 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0 | +134.07 ps (+103.0 %)<br>opposite +83 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +108.59 ps (+100.4 %)<br>opposite +74 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| AOI22xp33 | B2 | fall | +117.65 ps (+89.1 %)<br>opposite +39 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0 | +80.79 ps (+80.0 %)<br>opposite +32 ps, VDD 1.1 0.9 1.1 1.1 / gnd 0.1 0 0 0 | +64.58 ps (+77.3 %)<br>opposite +29 ps, VDD 1.1 0.9 1.1 1 / gnd 0.1 0 0 0 | +117.17 ps (+82.3 %)<br>opposite +49 ps, VDD 1.1 0.9 1.1 1 / gnd 0.1 0 0 0 | +88.64 ps (+79.2 %)<br>opposite +42 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +75.32 ps (+78.9 %)<br>opposite +37 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| OAI21xp5 | A1 | rise | +140.17 ps (+119.8 %)<br>opposite +79 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.05 | +86.94 ps (+98.8 %)<br>opposite +44 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +64.99 ps (+91.4 %)<br>opposite +39 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +140.00 ps (+107.3 %)<br>opposite +100 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +99.42 ps (+98.7 %)<br>opposite +57 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +77.08 ps (+92.2 %)<br>opposite +50 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| OAI21xp5 | A1 | fall | +88.79 ps (+84.2 %)<br>opposite +53 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0 | +59.39 ps (+72.9 %)<br>opposite +44 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +45.96 ps (+68.1 %)<br>opposite +20 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +83.86 ps (+73.2 %)<br>opposite +33 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +62.84 ps (+69.6 %)<br>opposite +28 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +53.11 ps (+69.1 %)<br>opposite +25 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| OAI21xp5 | A2 | rise | +116.50 ps (+98.8 %)<br>opposite +53 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0.05 | +77.16 ps (+86.5 %)<br>opposite +44 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +60.10 ps (+82.7 %)<br>opposite +39 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +125.62 ps (+95.6 %)<br>opposite +67 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.05 | +92.19 ps (+90.4 %)<br>opposite +57 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +74.33 ps (+87.4 %)<br>opposite +50 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| OAI21xp5 | A2 | fall | +88.70 ps (+84.5 %)<br>opposite +53 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0 | +59.19 ps (+73.1 %)<br>opposite +44 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +45.83 ps (+68.4 %)<br>opposite +20 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +83.66 ps (+73.4 %)<br>opposite +33 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +62.62 ps (+69.8 %)<br>opposite +28 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +52.86 ps (+69.2 %)<br>opposite +25 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| OAI21xp5 | B | rise | +66.71 ps (+78.8 %)<br>opposite +41 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0 0.1 0 0.1 | +41.63 ps (+62.4 %)<br>opposite +17 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0 0.1 0 0.1 | +33.54 ps (+60.2 %)<br>opposite +16 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 | +69.61 ps (+73.8 %)<br>opposite +49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +50.33 ps (+67.0 %)<br>opposite +42 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +40.70 ps (+63.8 %)<br>opposite +19 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 |
| OAI21xp5 | B | fall | +104.69 ps (+100.0 %)<br>opposite +41 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0 | +64.18 ps (+80.0 %)<br>opposite +35 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +44.78 ps (+67.9 %)<br>opposite +16 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +96.93 ps (+85.0 %)<br>opposite +49 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +63.67 ps (+71.4 %)<br>opposite +21 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +51.40 ps (+68.1 %)<br>opposite +38 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| MAJx2 | A | rise | +61.99 ps (+76.6 %)<br>opposite +41 ps past span, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +35.46 ps (+55.2 %)<br>opposite +22 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +24.14 ps (+44.8 %)<br>opposite +20 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +55.82 ps (+62.0 %)<br>opposite +42 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +37.07 ps (+51.2 %)<br>opposite +27 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +27.60 ps (+44.6 %)<br>opposite +17 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | A | fall | +59.02 ps (+70.2 %)<br>opposite +33 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.05 | +32.73 ps (+49.0 %)<br>opposite +22 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +21.43 ps (+38.1 %)<br>opposite +14 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +51.57 ps (+55.0 %)<br>opposite +21 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +31.49 ps (+42.0 %)<br>opposite +18 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +22.28 ps (+34.8 %)<br>opposite +8 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| MAJx2 | B | rise | +62.75 ps (+75.7 %)<br>opposite +41 ps past span, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +35.42 ps (+53.6 %)<br>opposite +22 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +24.20 ps (+43.5 %)<br>opposite +20 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +55.59 ps (+60.0 %)<br>opposite +31 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +37.57 ps (+50.4 %)<br>opposite +27 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +27.90 ps (+43.7 %)<br>opposite +17 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | B | fall | +65.44 ps (+76.3 %)<br>opposite +41 ps past span, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.05 0 0 | +36.38 ps (+54.1 %)<br>opposite +22 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +23.73 ps (+42.7 %)<br>opposite +13 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +55.01 ps (+57.5 %)<br>opposite +21 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0 | +34.04 ps (+44.9 %)<br>opposite +18 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +23.83 ps (+37.2 %)<br>opposite +8 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| MAJx2 | C | rise | +64.60 ps (+80.3 %)<br>opposite +41 ps past span, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +36.47 ps (+57.5 %)<br>opposite +22 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +24.92 ps (+47.2 %)<br>opposite +20 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +57.04 ps (+63.5 %)<br>opposite +31 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +38.49 ps (+53.8 %)<br>opposite +28 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +28.28 ps (+46.6 %)<br>opposite +17 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | C | fall | +61.70 ps (+72.6 %)<br>opposite +41 ps past span, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0 | +34.93 ps (+52.1 %)<br>opposite +22 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +22.89 ps (+41.2 %)<br>opposite +13 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +52.86 ps (+55.7 %)<br>opposite +21 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +32.72 ps (+43.4 %)<br>opposite +18 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +23.14 ps (+36.3 %)<br>opposite +8 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| XOR2xp5 | A (worst of states B, !B) | rise | +162.37 ps (+127.6 %)<br>opposite +80 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0, state !B | +100.16 ps (+104.4 %)<br>opposite +67 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !B | +71.04 ps (+91.2 %)<br>opposite +40 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1, state !B | +162.84 ps (+114.3 %)<br>opposite +102 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1, state !B | +109.79 ps (+99.5 %)<br>opposite +57 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1, state !B | +85.39 ps (+92.8 %)<br>opposite +51 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !B |
| XOR2xp5 | A (worst of states B, !B) | fall | +104.82 ps (+100.0 %)<br>opposite +54 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0, state B | +62.62 ps (+78.0 %)<br>opposite +23 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0, state B | +45.86 ps (+69.5 %)<br>opposite +20 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0, state B | +96.17 ps (+84.3 %)<br>opposite +34 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0, state B | +65.09 ps (+73.0 %)<br>opposite +29 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state B | +51.04 ps (+67.7 %)<br>opposite +26 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0, state B |
| XOR2xp5 | B (worst of states A, !A) | rise | +162.57 ps (+128.7 %)<br>opposite +81 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0.05, state !A | +100.01 ps (+105.3 %)<br>opposite +68 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !A | +71.27 ps (+92.7 %)<br>opposite +40 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1, state !A | +162.96 ps (+115.3 %)<br>opposite +103 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1, state !A | +110.14 ps (+100.7 %)<br>opposite +58 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0.1 0.1 0 0.1, state !A | +85.52 ps (+94.0 %)<br>opposite +52 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !A |
| XOR2xp5 | B (worst of states A, !A) | fall | +89.26 ps (+83.9 %)<br>opposite +53 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0, state A | +59.66 ps (+72.6 %)<br>opposite +45 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state A | +46.26 ps (+67.9 %)<br>opposite +20 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0, state A | +84.34 ps (+73.0 %)<br>opposite +34 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0, state A | +63.22 ps (+69.4 %)<br>opposite +29 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0, state A | +53.44 ps (+68.9 %)<br>opposite +25 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0, state A |
| NAND3xp33 | A | rise | +87.57 ps (+85.7 %)<br>opposite +57 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0 0.1 0 0.1 | +57.50 ps (+72.3 %)<br>opposite +49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +46.76 ps (+70.8 %)<br>opposite +22 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 | +96.58 ps (+84.6 %)<br>opposite +70 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +68.68 ps (+76.1 %)<br>opposite +59 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +57.10 ps (+74.8 %)<br>opposite +27 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 |
| NAND3xp33 | A | fall | +127.31 ps (+98.9 %)<br>opposite +57 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0 | +80.46 ps (+82.6 %)<br>opposite +49 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +64.91 ps (+81.1 %)<br>opposite +44 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +121.56 ps (+87.3 %)<br>opposite +70 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +86.05 ps (+79.3 %)<br>opposite +59 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +74.32 ps (+80.7 %)<br>opposite +54 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| NAND3xp33 | B | rise | +87.74 ps (+85.1 %)<br>opposite +57 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0 0.1 0 0.1 | +57.93 ps (+72.1 %)<br>opposite +49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +47.03 ps (+70.4 %)<br>opposite +22 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 | +97.00 ps (+84.1 %)<br>opposite +70 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +69.35 ps (+76.0 %)<br>opposite +59 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +57.50 ps (+74.5 %)<br>opposite +27 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 |
| NAND3xp33 | B | fall | +146.60 ps (+114.0 %)<br>opposite +57 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0.1 | +89.65 ps (+92.5 %)<br>opposite +49 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +62.66 ps (+79.2 %)<br>opposite +44 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +138.47 ps (+99.5 %)<br>opposite +70 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +91.16 ps (+84.4 %)<br>opposite +59 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +69.81 ps (+76.5 %)<br>opposite +54 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| NAND3xp33 | C | rise | +87.84 ps (+84.4 %)<br>opposite +57 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0 0.1 0 0.1 | +58.25 ps (+71.7 %)<br>opposite +49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +47.17 ps (+69.8 %)<br>opposite +22 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 | +97.33 ps (+83.5 %)<br>opposite +70 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +69.93 ps (+75.8 %)<br>opposite +59 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +57.78 ps (+74.0 %)<br>opposite +27 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 |
| NAND3xp33 | C | fall | +152.10 ps (+118.6 %)<br>opposite +57 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0 | +92.55 ps (+96.2 %)<br>opposite +49 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +65.65 ps (+84.0 %)<br>opposite +44 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +143.15 ps (+103.0 %)<br>opposite +70 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +95.03 ps (+88.5 %)<br>opposite +59 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +70.93 ps (+78.5 %)<br>opposite +27 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| BUFx4 | A | rise | +43.75 ps (+59.3 %)<br>opposite +28 ps past span, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.05 | +24.47 ps (+41.1 %)<br>opposite +15 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +16.05 ps (+31.7 %)<br>opposite +14 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +37.28 ps (+46.1 %)<br>opposite +28 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +23.92 ps (+36.2 %)<br>opposite +18 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +17.68 ps (+30.9 %)<br>opposite +12 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| BUFx4 | A | fall | +43.64 ps (+57.0 %)<br>opposite +28 ps past span, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0 | +24.46 ps (+39.9 %)<br>opposite +15 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +15.23 ps (+29.4 %)<br>opposite +9 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +37.20 ps (+43.3 %)<br>opposite +21 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +22.06 ps (+31.9 %)<br>opposite +12 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | +15.12 ps (+25.4 %)<br>opposite +6 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| INVx1 | A | rise | +66.05 ps (+79.7 %)<br>opposite +42 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0 0.1 0 0.1 | +42.81 ps (+65.7 %)<br>opposite +25 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +34.11 ps (+62.7 %)<br>opposite +23 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +68.23 ps (+74.1 %)<br>opposite +53 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +50.34 ps (+68.6 %)<br>opposite +31 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +41.12 ps (+65.9 %)<br>opposite +28 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| INVx1 | A | fall | +62.16 ps (+78.8 %)<br>opposite +42 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0 | +40.48 ps (+64.7 %)<br>opposite +25 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +30.73 ps (+58.6 %)<br>opposite +23 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +56.75 ps (+66.0 %)<br>opposite +18 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0 | +40.54 ps (+58.8 %)<br>opposite +15 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +33.34 ps (+56.5 %)<br>opposite +14 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| NAND2xp33 | A | rise | +151.43 ps (+99.6 %)<br>opposite +79 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0 | +111.82 ps (+96.2 %)<br>opposite +68 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 | +90.75 ps (+94.2 %)<br>opposite +61 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +175.75 ps (+102.9 %)<br>opposite +100 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0 | +136.60 ps (+102.0 %)<br>opposite +86 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 | +111.31 ps (+98.4 %)<br>opposite +77 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND2xp33 | A | fall | +143.09 ps (+111.3 %)<br>opposite +79 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | +87.31 ps (+89.5 %)<br>opposite +34 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +64.90 ps (+81.2 %)<br>opposite +30 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +133.79 ps (+96.5 %)<br>opposite +50 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +92.03 ps (+85.1 %)<br>opposite +43 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +73.20 ps (+80.0 %)<br>opposite +38 ps, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| NAND2xp33 | B | rise | +151.24 ps (+100.0 %)<br>opposite +78 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0 | +111.61 ps (+96.6 %)<br>opposite +67 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 | +90.75 ps (+94.9 %)<br>opposite +60 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | +175.19 ps (+103.1 %)<br>opposite +99 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0 | +136.21 ps (+102.3 %)<br>opposite +84 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 | +111.34 ps (+99.0 %)<br>opposite +75 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND2xp33 | B | fall | +116.87 ps (+90.1 %)<br>opposite +39 ps, VDD 0.9 0.9 1.1 1.1 / gnd 0.1 0.1 0 0 | +80.11 ps (+80.8 %)<br>opposite +33 ps, VDD 1.1 0.9 1.1 1.1 / gnd 0.1 0 0 0 | +64.32 ps (+78.6 %)<br>opposite +30 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +115.95 ps (+82.9 %)<br>opposite +50 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +87.81 ps (+80.0 %)<br>opposite +42 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | +74.42 ps (+79.6 %)<br>opposite +38 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |

## Worst speedup

| Kind | Pin | Victim edge | R, -40 C | L, -40 C | SL, -40 C | R, 125 C | L, 125 C | SL, 125 C |
|---|---|---|---|---|---|---|---|---|
| AOI22xp33 | A1 | rise | -68.95 ps (-45.6 %)<br>same -78 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -52.62 ps (-46.8 %)<br>same -66 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -44.19 ps (-48.8 %)<br>same -58 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -78.82 ps (-46.6 %)<br>same -100 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -62.79 ps (-48.3 %)<br>same -84 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -53.22 ps (-49.6 %)<br>same -75 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| AOI22xp33 | A1 | fall | -56.12 ps (-42.7 %)<br>same -39 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -44.59 ps (-44.6 %)<br>same -33 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -38.25 ps (-46.6 %)<br>same -29 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -63.00 ps (-44.4 %)<br>same -50 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -51.47 ps (-46.4 %)<br>same -42 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -45.15 ps (-48.0 %)<br>same -37 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| AOI22xp33 | A2 | rise | -68.91 ps (-45.7 %)<br>same -77 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -52.56 ps (-46.9 %)<br>same -65 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -44.21 ps (-49.0 %)<br>same -57 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -78.91 ps (-46.8 %)<br>same -99 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -62.95 ps (-48.6 %)<br>same -83 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -53.46 ps (-50.0 %)<br>same -74 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| AOI22xp33 | A2 | fall | -58.58 ps (-44.1 %)<br>same -39 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -45.53 ps (-44.8 %)<br>same -32 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -38.66 ps (-45.9 %)<br>same -29 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -64.57 ps (-45.0 %)<br>same -49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -52.19 ps (-46.3 %)<br>same -42 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -45.62 ps (-47.4 %)<br>same -37 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| AOI22xp33 | B1 | rise | -71.05 ps (-46.8 %)<br>same -78 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -53.65 ps (-47.3 %)<br>same -65 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -45.11 ps (-49.1 %)<br>same -58 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -80.43 ps (-47.4 %)<br>same -100 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -63.97 ps (-48.9 %)<br>same -84 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -54.30 ps (-50.0 %)<br>same -75 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| AOI22xp33 | B1 | fall | -55.90 ps (-42.8 %)<br>same -39 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -44.36 ps (-44.7 %)<br>same -33 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -37.99 ps (-46.6 %)<br>same -29 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -62.66 ps (-44.5 %)<br>same -50 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -51.11 ps (-46.4 %)<br>same -42 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -44.78 ps (-47.9 %)<br>same -37 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| AOI22xp33 | B2 | rise | -70.94 ps (-47.0 %)<br>same -77 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -53.51 ps (-47.4 %)<br>same -65 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -45.05 ps (-49.3 %)<br>same -57 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -80.41 ps (-47.6 %)<br>same -99 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -64.01 ps (-49.2 %)<br>same -83 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -54.45 ps (-50.4 %)<br>same -74 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| AOI22xp33 | B2 | fall | -58.33 ps (-44.2 %)<br>same -39 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -45.28 ps (-44.9 %)<br>same -32 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -38.39 ps (-46.0 %)<br>same -29 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -64.22 ps (-45.1 %)<br>same -49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -51.83 ps (-46.3 %)<br>same -42 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -45.26 ps (-47.4 %)<br>same -37 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| OAI21xp5 | A1 | rise | -47.95 ps (-41.0 %)<br>same -53 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -35.96 ps (-40.9 %)<br>same -44 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -30.11 ps (-42.4 %)<br>same -39 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -53.46 ps (-41.0 %)<br>same -67 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -42.63 ps (-42.3 %)<br>same -57 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -36.47 ps (-43.6 %)<br>same -50 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| OAI21xp5 | A1 | fall | -40.71 ps (-38.6 %)<br>same -26 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -31.60 ps (-38.8 %)<br>same -22 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -26.87 ps (-39.8 %)<br>same -20 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -44.63 ps (-38.9 %)<br>same -33 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -35.92 ps (-39.8 %)<br>same -28 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -31.38 ps (-40.8 %)<br>same -25 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| OAI21xp5 | A2 | rise | -49.35 ps (-41.9 %)<br>same -53 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -36.74 ps (-41.2 %)<br>same -44 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -30.82 ps (-42.4 %)<br>same -39 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -54.67 ps (-41.6 %)<br>same -67 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -43.54 ps (-42.7 %)<br>same -57 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -37.30 ps (-43.9 %)<br>same -50 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| OAI21xp5 | A2 | fall | -40.52 ps (-38.6 %)<br>same -26 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -31.41 ps (-38.8 %)<br>same -22 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -26.68 ps (-39.8 %)<br>same -20 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -44.35 ps (-38.9 %)<br>same -33 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -35.63 ps (-39.7 %)<br>same -28 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -31.09 ps (-40.7 %)<br>same -25 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| OAI21xp5 | B | rise | -28.83 ps (-34.1 %)<br>same -20 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -21.44 ps (-32.1 %)<br>same -17 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -18.25 ps (-32.8 %)<br>same -32 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -31.83 ps (-33.7 %)<br>same -24 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -24.66 ps (-32.8 %)<br>same -21 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -21.89 ps (-34.3 %)<br>same -38 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| OAI21xp5 | B | fall | -39.22 ps (-37.4 %)<br>same -41 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -31.26 ps (-38.9 %)<br>same -35 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -26.37 ps (-40.0 %)<br>same -32 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -43.12 ps (-37.8 %)<br>same -49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -34.58 ps (-38.8 %)<br>same -42 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -29.51 ps (-39.1 %)<br>same -38 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| MAJx2 | A | rise | -14.40 ps (-17.8 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -9.79 ps (-15.2 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -6.94 ps (-12.9 %)<br>same -7 ps, VDD 1.1 1 1.1 0.9 / gnd 0 0 0 0.1 | -15.36 ps (-17.1 %)<br>same -10 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -10.51 ps (-14.5 %)<br>same -9 ps, VDD 1.1 1 1.1 0.9 / gnd 0 0 0 0.1 | -8.15 ps (-13.2 %)<br>same -8 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0 0 0 0.1 |
| MAJx2 | A | fall | -18.40 ps (-21.9 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -12.73 ps (-19.0 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -9.82 ps (-17.5 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -18.98 ps (-20.2 %)<br>same -10 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -13.48 ps (-18.0 %)<br>same -9 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -10.70 ps (-16.7 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| MAJx2 | B | rise | -14.42 ps (-17.4 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -9.64 ps (-14.6 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -6.89 ps (-12.4 %)<br>same -7 ps, VDD 1.1 1 1.1 0.9 / gnd 0 0 0 0.1 | -15.47 ps (-16.7 %)<br>same -10 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -10.62 ps (-14.3 %)<br>same -9 ps, VDD 1.1 1 1.1 0.9 / gnd 0 0 0 0.1 | -8.25 ps (-12.9 %)<br>same -8 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0 0 0 0.1 |
| MAJx2 | B | fall | -19.32 ps (-22.5 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -13.67 ps (-20.3 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -10.40 ps (-18.7 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -19.85 ps (-20.7 %)<br>same -10 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -14.08 ps (-18.6 %)<br>same -9 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -11.09 ps (-17.3 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| MAJx2 | C | rise | -15.18 ps (-18.9 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -10.07 ps (-15.9 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -7.13 ps (-13.5 %)<br>same -7 ps, VDD 1.1 1 1.1 0.9 / gnd 0 0 0 0.1 | -16.29 ps (-18.1 %)<br>same -10 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -11.06 ps (-15.5 %)<br>same -9 ps, VDD 1.1 1 1.1 0.9 / gnd 0 0 0 0.1 | -8.46 ps (-13.9 %)<br>same -8 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0 0 0 0.1 |
| MAJx2 | C | fall | -18.90 ps (-22.2 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -13.43 ps (-20.0 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -10.24 ps (-18.4 %)<br>same -7 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -19.43 ps (-20.5 %)<br>same -10 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -13.88 ps (-18.4 %)<br>same -9 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -10.94 ps (-17.1 %)<br>same -8 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| XOR2xp5 | A (worst of states B, !B) | rise | -48.46 ps (-40.7 %)<br>same -54 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.05, state B | -36.44 ps (-40.7 %)<br>same -46 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1, state B | -30.50 ps (-42.2 %)<br>same -41 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state B | -54.17 ps (-40.8 %)<br>same -69 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state B | -43.16 ps (-42.1 %)<br>same -58 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state B | -36.86 ps (-43.3 %)<br>same -52 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state B |
| XOR2xp5 | A (worst of states B, !B) | fall | -39.11 ps (-37.3 %)<br>same -27 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0 0 0.1, state B | -31.11 ps (-38.7 %)<br>same -23 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state B | -26.68 ps (-40.4 %)<br>same -20 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state B | -43.66 ps (-38.3 %)<br>same -34 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state B | -35.55 ps (-39.9 %)<br>same -29 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state B | -31.13 ps (-41.3 %)<br>same -26 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state B |
| XOR2xp5 | B (worst of states A, !A) | rise | -48.44 ps (-40.8 %)<br>same -53 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.05, state A | -36.36 ps (-40.8 %)<br>same -45 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1, state A | -30.43 ps (-42.3 %)<br>same -40 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state A | -54.15 ps (-40.9 %)<br>same -68 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state A | -43.17 ps (-42.3 %)<br>same -57 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state A | -36.91 ps (-43.6 %)<br>same -51 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1, state A |
| XOR2xp5 | B (worst of states A, !A) | fall | -40.92 ps (-38.5 %)<br>same -27 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0 0 0.1, state A | -31.80 ps (-38.7 %)<br>same -22 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state A | -27.05 ps (-39.7 %)<br>same -20 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state A | -44.90 ps (-38.8 %)<br>same -34 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state A | -36.16 ps (-39.7 %)<br>same -29 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state A | -31.60 ps (-40.8 %)<br>same -25 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1, state A |
| NAND3xp33 | A | rise | -39.55 ps (-38.7 %)<br>same -29 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -29.38 ps (-36.9 %)<br>same -24 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -24.65 ps (-37.3 %)<br>same -44 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | -44.16 ps (-38.7 %)<br>same -35 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -34.42 ps (-38.1 %)<br>same -30 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -29.99 ps (-39.3 %)<br>same -27 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| NAND3xp33 | A | fall | -56.38 ps (-43.8 %)<br>same -57 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -43.88 ps (-45.0 %)<br>same -49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -36.62 ps (-45.8 %)<br>same -44 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -62.14 ps (-44.6 %)<br>same -70 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -48.85 ps (-45.0 %)<br>same -59 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -41.18 ps (-44.7 %)<br>same -54 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND3xp33 | B | rise | -39.75 ps (-38.5 %)<br>same -29 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -29.58 ps (-36.8 %)<br>same -24 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -24.99 ps (-37.4 %)<br>same -44 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | -44.46 ps (-38.5 %)<br>same -35 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -34.72 ps (-38.0 %)<br>same -30 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -30.33 ps (-39.3 %)<br>same -54 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| NAND3xp33 | B | fall | -54.45 ps (-42.4 %)<br>same -57 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -42.86 ps (-44.2 %)<br>same -49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -35.60 ps (-45.0 %)<br>same -44 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -60.79 ps (-43.7 %)<br>same -70 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -47.77 ps (-44.2 %)<br>same -59 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -40.08 ps (-43.9 %)<br>same -54 ps, VDD 0.9 1.1 1.1 1.1 / gnd 0 0.1 0 0.1 |
| NAND3xp33 | C | rise | -39.95 ps (-38.4 %)<br>same -29 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -29.75 ps (-36.6 %)<br>same -24 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -25.35 ps (-37.5 %)<br>same -44 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 | -44.72 ps (-38.4 %)<br>same -35 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -34.97 ps (-37.9 %)<br>same -30 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -30.76 ps (-39.4 %)<br>same -54 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0 |
| NAND3xp33 | C | fall | -53.56 ps (-41.8 %)<br>same -57 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -41.97 ps (-43.6 %)<br>same -49 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -34.55 ps (-44.2 %)<br>same -44 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -60.06 ps (-43.2 %)<br>same -70 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -46.87 ps (-43.7 %)<br>same -59 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -39.43 ps (-43.6 %)<br>same -27 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| BUFx4 | A | rise | -9.29 ps (-12.6 %)<br>same +0 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -5.92 ps (-10.0 %)<br>same +0 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -3.74 ps (-7.4 %)<br>same +0 ps, VDD 1.1 1 1.1 0.9 / gnd 0 0 0 0.1 | -9.41 ps (-11.6 %)<br>same +0 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -5.99 ps (-9.1 %)<br>same +0 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -4.11 ps (-7.2 %)<br>same +0 ps, VDD 1.1 1 1.1 0.9 / gnd 0 0 0 0.1 |
| BUFx4 | A | fall | -14.24 ps (-18.6 %)<br>same +0 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -9.70 ps (-15.8 %)<br>same +0 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -7.03 ps (-13.6 %)<br>same -5 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -14.47 ps (-16.9 %)<br>same +0 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -9.88 ps (-14.3 %)<br>same +0 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -7.57 ps (-12.7 %)<br>same -6 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| INVx1 | A | rise | -28.60 ps (-34.5 %)<br>same -28 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -21.67 ps (-33.2 %)<br>same -25 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0.1 | -18.47 ps (-34.0 %)<br>same -23 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -31.18 ps (-33.8 %)<br>same -35 ps, VDD 1.1 1.1 1.1 0.9 / gnd 0.1 0 0 0.1 | -24.67 ps (-33.6 %)<br>same -31 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -21.86 ps (-35.1 %)<br>same -28 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| INVx1 | A | fall | -25.70 ps (-32.6 %)<br>same -14 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -20.41 ps (-32.6 %)<br>same -25 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -17.92 ps (-34.2 %)<br>same -23 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -27.47 ps (-32.0 %)<br>same -18 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0 0 0.1 | -22.04 ps (-32.0 %)<br>same -15 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -19.36 ps (-32.8 %)<br>same -14 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND2xp33 | A | rise | -72.05 ps (-47.4 %)<br>same -79 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0 | -56.31 ps (-48.4 %)<br>same -68 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -49.19 ps (-51.1 %)<br>same -61 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -82.68 ps (-48.4 %)<br>same -100 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -67.51 ps (-50.4 %)<br>same -86 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -58.79 ps (-52.0 %)<br>same -77 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| NAND2xp33 | A | fall | -55.64 ps (-43.3 %)<br>same -40 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -44.35 ps (-45.5 %)<br>same -34 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -38.16 ps (-47.7 %)<br>same -30 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -62.44 ps (-45.1 %)<br>same -50 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -51.00 ps (-47.2 %)<br>same -43 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -44.68 ps (-48.8 %)<br>same -38 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND2xp33 | B | rise | -71.88 ps (-47.5 %)<br>same -78 ps, VDD 1.1 1 1.1 0.9 / gnd 0.1 0 0 0 | -56.10 ps (-48.6 %)<br>same -67 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -49.02 ps (-51.2 %)<br>same -60 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -82.57 ps (-48.6 %)<br>same -99 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -67.44 ps (-50.6 %)<br>same -84 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | -58.81 ps (-52.3 %)<br>same -75 ps, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 |
| NAND2xp33 | B | fall | -57.86 ps (-44.6 %)<br>same -39 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.05 0 0.1 | -45.14 ps (-45.5 %)<br>same -33 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -38.50 ps (-47.0 %)<br>same -30 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -63.78 ps (-45.6 %)<br>same -50 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -51.59 ps (-47.0 %)<br>same -42 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 | -45.11 ps (-48.3 %)<br>same -38 ps, VDD 0.9 1.1 1.1 0.9 / gnd 0 0.1 0 0.1 |

## Largest glitch at the receiver input

| Kind | Pin | Victim input | R, -40 C | L, -40 C | SL, -40 C | R, 125 C | L, 125 C | SL, 125 C |
|---|---|---|---|---|---|---|---|---|
| AOI22xp33 | A1 | low | 196.7 mV (31.23 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 190.3 mV (30.21 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 184.7 mV (29.31 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 195.5 mV (31.03 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 189.3 mV (30.05 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 182.9 mV (29.03 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | A1 | high | 175.6 mV (27.87 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 170.1 mV (27.00 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 167.0 mV (26.50 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 172.7 mV (27.42 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 167.9 mV (26.64 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 163.6 mV (25.97 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | A2 | low | 196.7 mV (31.23 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 190.3 mV (30.21 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 184.9 mV (29.36 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 195.7 mV (31.06 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 190.2 mV (30.19 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 184.2 mV (29.23 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | A2 | high | 173.0 mV (27.47 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.7 mV (26.78 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 166.2 mV (26.38 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 171.0 mV (27.15 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 166.9 mV (26.49 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 163.0 mV (25.87 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | B1 | low | 194.0 mV (30.79 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 188.5 mV (29.92 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 183.5 mV (29.13 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 194.0 mV (30.80 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 188.2 mV (29.88 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 182.1 mV (28.90 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | B1 | high | 175.5 mV (27.86 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 170.1 mV (27.01 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 167.0 mV (26.51 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 173.0 mV (27.46 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.6 mV (26.76 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 165.2 mV (26.22 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | B2 | low | 194.0 mV (30.79 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 188.5 mV (29.92 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 183.8 mV (29.17 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 194.2 mV (30.83 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 189.1 mV (30.01 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 183.3 mV (29.10 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| AOI22xp33 | B2 | high | 173.0 mV (27.47 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.7 mV (26.78 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 166.2 mV (26.39 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 171.3 mV (27.19 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 167.6 mV (26.60 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 164.5 mV (26.11 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| OAI21xp5 | A1 | low | 180.6 mV (28.67 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 174.2 mV (27.66 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 169.2 mV (26.85 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 180.0 mV (28.57 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 175.0 mV (27.78 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.8 mV (26.80 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| OAI21xp5 | A1 | high | 156.3 mV (24.81 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 152.8 mV (24.26 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 150.8 mV (23.93 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 154.0 mV (24.45 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 150.4 mV (23.87 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 146.8 mV (23.30 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| OAI21xp5 | A2 | low | 177.9 mV (28.23 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 172.6 mV (27.40 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.2 mV (26.69 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 178.5 mV (28.33 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 173.9 mV (27.60 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.0 mV (26.67 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| OAI21xp5 | A2 | high | 156.3 mV (24.82 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 152.8 mV (24.26 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 150.8 mV (23.94 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 154.2 mV (24.48 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 151.0 mV (23.96 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 148.0 mV (23.50 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| OAI21xp5 | B | low | 144.4 mV (22.91 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 141.0 mV (22.39 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 137.9 mV (21.89 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 145.1 mV (23.03 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 141.3 mV (22.43 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 135.5 mV (21.51 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 |
| OAI21xp5 | B | high | 158.8 mV (25.21 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 154.1 mV (24.46 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 151.5 mV (24.05 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 155.8 mV (24.72 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 151.3 mV (24.02 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 147.6 mV (23.42 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | A | low | 98.9 mV (15.69 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | 97.8 mV (15.52 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 97.6 mV (15.50 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 94.1 mV (14.93 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 92.8 mV (14.74 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 91.5 mV (14.52 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | A | high | 122.7 mV (19.47 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 118.3 mV (18.79 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 114.3 mV (18.14 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 121.5 mV (19.28 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 117.0 mV (18.58 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 111.3 mV (17.66 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | B | low | 98.9 mV (15.69 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | 97.8 mV (15.53 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 97.6 mV (15.50 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 94.1 mV (14.93 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 92.8 mV (14.74 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 91.5 mV (14.52 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | B | high | 122.7 mV (19.48 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 118.3 mV (18.78 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 114.3 mV (18.14 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 121.5 mV (19.28 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 117.0 mV (18.58 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 111.3 mV (17.66 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | C | low | 98.8 mV (15.68 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | 97.8 mV (15.52 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 97.6 mV (15.49 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 94.0 mV (14.92 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 92.8 mV (14.73 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 91.4 mV (14.51 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| MAJx2 | C | high | 122.7 mV (17.53 %)<br>aggressor fall, VDD 0.9 1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 118.3 mV (18.78 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 114.3 mV (18.14 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 121.5 mV (19.28 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 117.0 mV (18.58 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 111.3 mV (17.66 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| XOR2xp5 | A (worst of states B, !B) | low | 178.4 mV (28.32 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state B | 172.5 mV (27.38 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state B | 167.6 mV (26.60 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state B | 177.9 mV (28.24 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state B | 172.6 mV (27.40 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state B | 166.0 mV (26.35 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state B |
| XOR2xp5 | A (worst of states B, !B) | high | 182.0 mV (28.89 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !B | 174.9 mV (27.76 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !B | 169.5 mV (26.91 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !B | 181.0 mV (28.73 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !B | 175.6 mV (27.88 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !B | 169.5 mV (26.90 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !B |
| XOR2xp5 | B (worst of states A, !A) | low | 178.4 mV (28.32 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state A | 172.5 mV (27.38 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state A | 167.7 mV (26.62 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state A | 178.1 mV (28.27 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state A | 173.3 mV (27.51 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state A | 167.5 mV (26.58 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state A |
| XOR2xp5 | B (worst of states A, !A) | high | 182.0 mV (28.88 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !A | 174.6 mV (27.72 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !A | 168.0 mV (26.67 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !A | 179.9 mV (28.56 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !A | 173.9 mV (27.61 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !A | 167.6 mV (26.60 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1, state !A |
| NAND3xp33 | A | low | 164.5 mV (26.11 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 160.2 mV (25.44 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 156.5 mV (24.84 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 165.6 mV (26.28 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 161.7 mV (25.66 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 156.1 mV (24.77 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND3xp33 | A | high | 172.1 mV (27.31 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 167.4 mV (26.57 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 164.7 mV (26.15 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 170.4 mV (27.05 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 166.5 mV (26.42 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 163.3 mV (25.92 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| NAND3xp33 | B | low | 164.7 mV (26.14 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 160.5 mV (25.47 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 156.7 mV (24.88 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 165.6 mV (26.29 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 161.5 mV (25.63 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 155.1 mV (24.61 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND3xp33 | B | high | 174.0 mV (27.61 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.4 mV (26.73 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 165.3 mV (26.23 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 171.7 mV (27.25 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 167.2 mV (26.54 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 163.8 mV (25.99 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| NAND3xp33 | C | low | 164.7 mV (26.14 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 160.5 mV (25.47 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 156.7 mV (24.88 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 165.6 mV (26.29 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 161.5 mV (25.63 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 155.0 mV (24.60 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND3xp33 | C | high | 174.7 mV (27.73 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.8 mV (26.80 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 165.5 mV (26.27 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 172.2 mV (27.34 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 167.5 mV (26.59 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 164.0 mV (26.03 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| BUFx4 | A | low | 73.0 mV (11.58 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0 0 0.1 | 74.5 mV (11.83 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.05 0 0.1 | 75.2 mV (11.94 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 67.6 mV (10.73 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 68.7 mV (10.90 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 68.6 mV (10.89 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| BUFx4 | A | high | 90.9 mV (12.98 %)<br>aggressor fall, VDD 0.9 1 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 89.5 mV (14.21 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 88.2 mV (14.00 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 88.8 mV (14.10 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 87.1 mV (13.82 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 83.7 mV (13.28 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| INVx1 | A | low | 147.6 mV (23.42 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 143.9 mV (22.85 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 140.6 mV (22.31 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 148.5 mV (23.57 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 144.7 mV (22.96 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 139.1 mV (22.09 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 |
| INVx1 | A | high | 123.9 mV (19.66 %)<br>aggressor rise, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 122.8 mV (19.50 %)<br>aggressor rise, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 122.4 mV (19.43 %)<br>aggressor rise, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 120.4 mV (19.11 %)<br>aggressor rise, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 119.3 mV (18.94 %)<br>aggressor rise, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 117.8 mV (18.70 %)<br>aggressor rise, VDD 1.1 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| NAND2xp33 | A | low | 195.0 mV (30.95 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 190.4 mV (30.23 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 186.3 mV (29.57 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 195.6 mV (31.04 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 190.7 mV (30.26 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 184.8 mV (29.33 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND2xp33 | A | high | 179.5 mV (28.49 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 173.7 mV (27.58 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 170.4 mV (27.05 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 176.7 mV (28.05 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 172.1 mV (27.32 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 168.5 mV (26.75 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |
| NAND2xp33 | B | low | 195.0 mV (30.95 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 190.5 mV (30.23 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 186.6 mV (29.61 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 195.8 mV (31.07 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 191.6 mV (30.41 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 | 186.4 mV (29.58 %)<br>aggressor fall, VDD 0.9 0.9 1.1 0.9 / gnd 0 0.1 0 0.1 |
| NAND2xp33 | B | high | 176.7 mV (28.05 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 172.2 mV (27.33 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 169.6 mV (26.93 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 174.8 mV (27.75 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 171.0 mV (27.14 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 | 167.8 mV (26.63 %)<br>aggressor rise, VDD 0.9 0.9 1.1 0.9 / gnd 0.1 0.1 0 0.1 |

