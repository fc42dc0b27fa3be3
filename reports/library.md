# The whole library at tt and ss

The library holds the eight kinds (AOI22xp33, OAI21xp5, MAJx2, XOR2xp5, NAND3xp33, BUFx4, INVx1, NAND2xp33) in the R, L and SL flavours, 24 cells, at `tt` and `ss`. Every cell passed, so none is left out of the written libraries.

## Runs

| Step | Command | Commit |
|---|---|---|
| build | `./target/release/prong characterise --jobs 6` in a clean checkout | 8a8bb2f |
| sign-off | `taskset -c 2-7 signoff run signoff/asap7.toml` on that build | a59951d (the same sources and decks as 8a8bb2f, with the sign-off configuration and pending rows of this report) |
| Yosys | `synth/map.sh build/lib/tt/prong_tt.lib build/lib/ss/prong_ss.lib` | 8a8bb2f |

The build ran 48 sessions and 19,992 points with no failed point in 212 s, on 6 workers of this 8-core machine.

## Verdict

`SIGNOFF OPEN asap7`. Every check that judges the written library passed: logic 96 of 96 items, arcs 2445 of 2445, and reference. Two checks are open, with their rows in `signoff/pending`:

| Check | Open item | Reason |
|---|---|---|
| liberty | `ff/present`, `tt_cold/present`, `tt_hot/present` | these corners are not built yet |
| faults | `drop_side_state` | 'tool:' row. Sign-off's arcs check does not see the planted fault, see `reports/faults.md`. The stand-in entry `drop_side_state_recognition` was caught |

## Error against ngspice and the kit

Sign-off's kit median is the median error of every delay and slew entry against the kit's table of that corner (limit 25 %). The worst arc error is the table value less sign-off's ngspice value over the items of the arcs check, where a group without `when` is taken against its slowest state (limit 5 % or 2 ps).

| Corner | Kit median | Worst arc error (%) | Worst arc error (ps) |
|---|---|---|---|
| tt | 2.77 % | -4.74 % (-0.37 ps), NAND2xp33_ASAP7_75t_SL B to Y fall delay, 240 ps and 0.54 fF | -4.0 ps (-2.4 %), INVx1_ASAP7_75t_R A to Y rise delay, between points |
| ss | 3.99 % | +4.12 % (+2.26 ps), XOR2xp5_ASAP7_75t_R A to Y fall delay of the group without `when`, 15 ps and 4.32 fF | -6.0 ps (-0.9 %), MAJx2_ASAP7_75t_R A to Y rise slew with `(!B & C)` |

The ss XOR2xp5 item lies above both states' ngspice values (53.72 to 54.86 ps). Between grid points the group without `when` interpolates the greater of the two states at each grid point, which can exceed each state's own interpolation.

From sign-off's `models/reference.CORNER.csv` (25,872 entries a corner), by kind:

| Kind | Median tt | 90th percentile tt | Median ss | 90th percentile ss |
|---|---|---|---|---|
| AOI22xp33 | 2.69 % | 6.8 % | 3.92 % | 9.2 % |
| OAI21xp5 | 2.68 % | 7.8 % | 3.75 % | 9.3 % |
| MAJx2 | 2.85 % | 5.5 % | 4.65 % | 7.3 % |
| XOR2xp5 | 2.88 % | 6.6 % | 4.27 % | 8.6 % |
| NAND3xp33 | 2.70 % | 7.4 % | 3.76 % | 9.5 % |
| BUFx4 | 3.07 % | 5.8 % | 4.73 % | 7.6 % |
| INVx1 | 2.65 % | 7.1 % | 3.73 % | 8.6 % |
| NAND2xp33 | 2.68 % | 7.6 % | 3.93 % | 9.4 % |

149 entries at `tt` and 125 at `ss` differ from the kit by more than 25 %. Most are delays of a few picoseconds at slow input edges, and the largest difference in time is 7.2 ps at `tt` (NAND2xp33_ASAP7_75t_R A to Y fall at 320 ps and the smallest load, 31.48 ps against the kit's 24.32 ps) and 10.0 ps at `ss` (the same entry, 48.71 ps against 38.72 ps). Sign-off's own ngspice runs agree with PRONG's tables there, so the difference lies between the kit's tables and the kit's netlist, and it was not traced further.

## Energy, capacitance and leakage

Sign-off compares these only within a factor of 1.35 and passed every item. PRONG's own check of energy is `measurement::inverter_supply_energy_is_the_load_cv2`, run with `cargo test --release --locked --test measurement inverter_supply -- --nocapture` at commit a59951d. With 200 fF on INVx1_ASAP7_75t_R at `tt`, VDD times the supply charge of the rising output was 97.28 fJ against C·VDD² of 98.0 fJ, and the falling output drew -0.033 fJ. The internal energies written for that point were 0.259 fJ (rise) and -0.033 fJ (fall).

## Yosys

Yosys mapped `synth/designs/adder4.v` with both libraries to 12 cells each (4 MAJx2_ASAP7_75t_L and 8 XOR2xp5_ASAP7_75t_L), and no cell outside the library remained.
