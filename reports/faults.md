# Planted faults

The project plants two faults of its own. Each is a patch on `src/logic.rs` that leaves one side state out of a pin's arc list, so the group without `when` of that pin no longer holds the slowest state. Sign-off's faults check applies each patch to a copy of the project, rebuilds the binary and the sessions of the faulted cells, and expects the `arcs` check to fail.

| Fault | Cell and pin | State left out | Caught by sign-off's arcs check |
|---|---|---|---|
| `drop_side_state` | every XOR2xp5 cell, pin A | B | no, PRONG's recognition test stands in |
| `drop_slowest_state` | MAJx2_ASAP7_75t_R, pin B | (!A * C) | yes, in CI's sample and in the whole library |

## drop_side_state

`tests/faults/drop_side_state.patch` leaves the state B (B high) out of pin A's arc list in every XOR2xp5 cell. The group without `when` of pin A then carries the state !B alone, so its tables no longer hold the slowest state, its sense becomes `positive_unate`, and the arcs A rise to Y fall and A fall to Y rise are no longer written.

### Which state is dropped

The state was chosen from PRONG's own tables at the points that sign-off samples for XOR2xp5_ASAP7_75t_L pin A, the sample's cell. The figures below are read from the tables of the library built at commit 8a8bb2f, and every point lies on the grid. Dropping B moves some table of the group without `when` further than dropping !B at both corners.

| Corner | Drop B: largest move | Drop !B: largest move |
|---|---|---|
| tt | fall_transition at 40 ps, 0.36 fF: 15.91 to 8.18 ps (-48.6 %) | cell_fall at 40 ps, 0.36 fF: 19.50 to 10.93 ps (-44.0 %) |
| ss | fall_transition at 20 ps, 23.04 fF: 361.9 to 200.8 ps (-44.5 %) | cell_rise at 160 ps, 0.36 fF: 45.70 to 28.88 ps (-36.8 %) |

### Margin at the sampled points

These figures come from `signoff run signoff/asap7.toml` on the whole library built by `prong characterise --jobs 6` at commit 8a8bb2f. The clean run's `build/signoff/asap7/report.json` gives, for each sampled item of pin A, ngspice's range over the side states, and the fault's `faults/drop_side_state/run/report.json` gives the faulted table. The margin is the faulted table less the slowest state's ngspice value. The limit is 5 % or 2 ps.

| Item (XOR2xp5_ASAP7_75t_L) | Point | Faulted table (ps) | Slowest state in ngspice (ps) | Margin |
|---|---|---|---|---|
| tt slew A-Y fall | 40 ps, 0.36 fF | 8.18 | 15.95 | -7.77 ps (-48.7 %) |
| tt slew A-Y fall, between | 60 ps, 2.16 fF | 18.74 | 37.00 | -18.26 ps (-49.3 %) |
| tt slew A-Y rise, between | 60 ps, 8.64 fF | 129.82 | 134.65 | -4.83 ps (-3.6 %) |
| ss delay A-Y fall | 20 ps, 23.04 fF | 119.46 | 174.84 | -55.37 ps (-31.7 %) |
| ss slew A-Y fall | 20 ps, 23.04 fF | 200.81 | 362.62 | -161.81 ps (-44.6 %) |
| ss slew A-Y rise | 160 ps, 0.36 fF | 23.84 | 48.86 | -25.01 ps (-51.2 %) |

CI's run of `signoff run signoff/sample.toml` at commit e94bba3 sampled the same points of XOR2xp5_ASAP7_75t_L and gave the same margins, to the hundredth of a picosecond.

Over the 48 sampled items of pin A in the three flavours of the whole-library run, 23 move past the limit, the largest by -65.5 % (XOR2xp5_ASAP7_75t_R, tt, slew A-Y fall between, 240 ps and 1.08 fF).

### What sign-off judged

Sign-off's faults check did not catch the fault: "no item of arcs went from pass to fail", with 2349 of 2349 arcs items passing on the faulted copy of the whole library, and 448 of 448 on the faulted copy of CI's sample. Its arcs check compares the `positive_unate` group without `when` with the side states of that sense only, which is the state !B that the group now holds. Its liberty check only notes, for a library of kind models, "arcs that the library leaves out: XOR2xp5_ASAP7_75t_L (A fall to Y rise, A rise to Y fall)". The item stands in `signoff/pending` as `sample:faults:drop_side_state` and `asap7:faults:drop_side_state`, with a reason that starts with 'tool:'.

PRONG's own recognition test stands in. The second fault entry, `drop_side_state_recognition`, plants the same patch and runs `cargo test --release --locked --test recognition all_cells_match_shipped_liberty`, which compares each recognised state with the shipped Liberty and fails on the faulted copy with "shipped when "B" selects [B=1], which no recognised state selects" for all three XOR2xp5 flavours. Sign-off reported it caught in CI's run at commit e94bba3 ("the command exited with 101 and printed 'which no recognised state selects'") and in the whole-library run at commit a59951d.

### At five corners

`signoff run signoff/asap7.toml` at commit 8df07b2, on the whole library at five corners with its refined grids, gave the same outcome. On the faulted copy 5793 of 5794 arcs items passed, so no item went from pass to fail. The other item is MAJx2_ASAP7_75t_R's `run` item at `tt_cold`, which fails on the clean library as well. `drop_side_state_recognition` was caught. The margins above were not read again from this run.

## drop_slowest_state

`tests/faults/drop_slowest_state.patch` leaves the state (!A * C) out of pin B's arc list in MAJx2_ASAP7_75t_R, the R flavour only. Pin B of MAJx2 has two side states, (A * !C) and (!A * C), both `positive_unate`. With one state left, PRONG writes pin B as a single timing group without `when`, which carries the tables of (A * !C). Its sense stays `positive_unate`, so sign-off compares that group with both side states of pin B.

### Which state is dropped

(!A * C) is the slower state of pin B on the rise edge, and (A * !C) on the fall edge. In the library built at commit a24e511 at `tt`, at 160 ps and 2.88 fF (the point that sign-off had sampled for the B to Y rise delay in an earlier run), cell_rise is 54.09 ps for (A * !C) and 63.36 ps for (!A * C). Dropping (!A * C) moves the group's cell_rise there by -14.6 %, against sign-off's limit of 5 % or 2 ps, while dropping (A * !C) would leave it where it is.

The sample library used for the margins below (`prong characterise --sample --jobs 2` at commit 90c80bd) gives the same two values at that point. At `ss`, at 80 ps and 5.76 fF, it gives 73.45 ps for (A * !C) and 79.44 ps for (!A * C), so the fault moves the group by -7.5 % there. In that library (!A * C) has the greater cell_rise at all 49 grid points at both corners, and (A * !C) the greater cell_fall at all 49, so the fault lowers the group's cell_rise everywhere and leaves its cell_fall as it was. The transitions are mixed, and the fault lowers some of them.

The patch's own test, `faults::drop_slowest_state_patch_lowers_cell_rise_of_pin_b`, characterises MAJx2_ASAP7_75t_R at `tt` (the project in `tests/cases/faults`) with the product's binary and with the patched one. It checks that the patched pin B has no group with `when`, that its cell_rise equals the product's (A * !C) table, that cell_rise at 160 ps and 2.88 fF drops by more than the limit, and that cell_fall and pins A and C are unchanged. The shipped 7 by 7 grid is the smallest grid file that `prong characterise` accepts, so the test runs 588 and 490 points. It took 176 s and 170 s in two runs on two cores (`taskset -c 2,3 cargo test --release --locked --test faults -- --nocapture --test-threads=2`, with `drop_side_state`'s test beside it).

### Margin at the sampled points

These figures come from `signoff run signoff/sample.toml` (sign-off 1.6c) on CI's sample built by `prong characterise --sample --jobs 2` at commit 90c80bd, both run on two cores with `taskset -c 2,3`. The clean run's `build/signoff/sample/report.json` gives, for each sampled item of pin B's group without `when`, ngspice's values over the side states, and the fault's `faults/drop_slowest_state/run/report.json` gives the faulted table at the same point. The margin is the faulted table less the slowest state's ngspice value in the clean run. The limit is 5 % or 2 ps.

| Item (MAJx2_ASAP7_75t_R) | Point | Faulted table (ps) | Slowest state in ngspice (ps) | Margin | Sign-off |
|---|---|---|---|---|---|
| tt delay B-Y rise | 160 ps, 2.88 fF | 54.09 | 63.31 | -9.22 ps (-14.6 %) | fail |
| tt slew B-Y rise | 160 ps, 2.88 fF | 22.25 | 22.36 | -0.11 ps (-0.5 %) | pass |
| tt delay B-Y rise, between | 30 ps, 34.56 fF | 101.24 | 104.04 | -2.80 ps (-2.7 %) | pass |
| tt slew B-Y rise, between | 30 ps, 34.56 fF | 158.69 | 159.60 | -0.91 ps (-0.6 %) | pass |
| tt delay B-Y fall | 10 ps, 5.76 fF | 41.36 | 41.42 | -0.06 ps (-0.2 %) | pass |
| tt slew B-Y fall | 10 ps, 5.76 fF | 26.79 | 27.51 | -0.72 ps (-2.6 %) | pass |
| tt delay B-Y fall, between | 60 ps, 2.16 fF | 48.11 | 48.68 | -0.57 ps (-1.2 %) | pass |
| tt slew B-Y fall, between | 60 ps, 2.16 fF | 15.56 | 16.44 | -0.89 ps (-5.4 %) | pass |
| ss delay B-Y rise | 80 ps, 5.76 fF | 73.45 | 79.43 | -5.98 ps (-7.5 %) | fail |
| ss slew B-Y rise | 80 ps, 5.76 fF | 52.05 | 52.23 | -0.17 ps (-0.3 %) | pass |
| ss delay B-Y rise, between | 120 ps, 17.28 fF | 120.30 | 129.08 | -8.77 ps (-6.8 %) | fail |
| ss slew B-Y rise, between | 120 ps, 17.28 fF | 134.96 | 135.29 | -0.33 ps (-0.2 %) | pass |
| ss delay B-Y fall | 20 ps, 23.04 fF | 113.59 | 113.74 | -0.15 ps (-0.1 %) | pass |
| ss slew B-Y fall | 20 ps, 23.04 fF | 130.70 | 131.31 | -0.60 ps (-0.5 %) | pass |
| ss delay B-Y fall, between | 30 ps, 4.32 fF | 64.32 | 64.51 | -0.19 ps (-0.3 %) | pass |
| ss slew B-Y fall, between | 30 ps, 4.32 fF | 34.55 | 35.46 | -0.91 ps (-2.6 %) | pass |

The three rise delays fail, and every other item stays within the limit. The delay between points at `tt` (30 ps, 34.56 fF) moves by 2.4 ps but lies only 2.8 ps below ngspice, inside the 5.2 ps that 5 % allows there. The four fall delays have the same table values in the clean and the faulted library.

### What sign-off judged

The faults check caught the fault in the run above: "caught by arcs:MAJx2_ASAP7_75t_R/tt/delay/B-Y/rise: the table gives 54.09 ps at slew 160 ps (the library's driver waveform), load 2.88 fF; ngspice 63.31 ps (-14.6%, allowed 3.17 ps) from A=0 B=0 C=1, the slowest side state". On the faulted copy 604 of 607 arcs items passed, the three failures being the rise delays in the table. On the clean sample all 639 arcs items passed, among them the 159 of MAJx2_ASAP7_75t_R (79 at `tt`, 80 at `ss`). The verdict was `SIGNOFF OPEN sample`, open only on the faults item of `drop_side_state`, whose `tool:` row stands in `signoff/pending`. CI's run at commit 7a61c3c (`.ci/run` on two cores in a fresh clone) caught it with the same item and the same verdict, with 604 of 607 arcs items passing on the faulted copy and 639 of 639 on the clean sample.

### The whole library

`signoff run signoff/asap7.toml` (sign-off 1.6c, on cores 2 to 7 with `taskset -c 2-7`) judged the whole library built by `prong characterise` from the sources of commit 3ca2aa3, the run of `bench/peak_memory.py` in `reports/budget.md`. The faults check caught the fault with the same item as in CI's sample: "caught by arcs:MAJx2_ASAP7_75t_R/tt/delay/B-Y/rise: the table gives 54.09 ps at slew 160 ps (the library's driver waveform), load 2.88 fF; ngspice 63.31 ps (-14.6%, allowed 3.17 ps) from A=0 B=0 C=1, the slowest side state". On the faulted copy 5962 of 5970 arcs items passed. The eight that failed are the seven rise delays marked as failing in the table above (`tt` and `ss`) and the one below (`ff` and `tt_hot`), and MAJx2_ASAP7_75t_R's `run` item at `tt_cold`, which fails on the clean library as well and stands in `signoff/pending` with its 'tool:' reason, so no item of pin B was judged at `tt_cold`. The clean run passed 6033 of 6034 arcs items, the other being that `run` item. The verdict was `SIGNOFF OPEN asap7`, open on that item and on the faults item of `drop_side_state`.

At `tt` and `ss` sign-off sampled the same points as in CI's sample, and the clean and faulted tables and ngspice's values there agree with the table above to the hundredth of a picosecond. The items of the other two corners follow.

| Item (MAJx2_ASAP7_75t_R) | Point | Faulted table (ps) | Slowest state in ngspice (ps) | Margin | Sign-off |
|---|---|---|---|---|---|
| ff delay B-Y rise | 160 ps, 11.52 fF | 50.55 | 59.46 | -8.91 ps (-15.0 %) | fail |
| ff slew B-Y rise | 160 ps, 11.52 fF | 40.64 | 40.71 | -0.07 ps (-0.2 %) | pass |
| ff delay B-Y rise, between | 120 ps, 69.12 fF | 125.66 | 133.47 | -7.81 ps (-5.9 %) | fail |
| ff slew B-Y rise, between | 120 ps, 69.12 fF | 212.72 | 213.55 | -0.83 ps (-0.4 %) | pass |
| ff delay B-Y fall | 20 ps, 23.04 fF | 54.33 | 54.42 | -0.09 ps (-0.2 %) | pass |
| ff slew B-Y fall | 20 ps, 23.04 fF | 61.81 | 62.25 | -0.45 ps (-0.7 %) | pass |
| ff delay B-Y fall, between | 120 ps, 4.32 fF | 49.96 | 50.56 | -0.59 ps (-1.2 %) | pass |
| ff slew B-Y fall, between | 120 ps, 4.32 fF | 18.24 | 18.46 | -0.22 ps (-1.2 %) | pass |
| tt_hot delay B-Y rise | 40 ps, 2.88 fF | 37.49 | 41.73 | -4.23 ps (-10.1 %) | fail |
| tt_hot slew B-Y rise | 40 ps, 2.88 fF | 22.64 | 22.77 | -0.13 ps (-0.6 %) | pass |
| tt_hot delay B-Y rise, between | 30 ps, 4.32 fF | 39.33 | 42.74 | -3.40 ps (-8.0 %) | fail |
| tt_hot slew B-Y rise, between | 30 ps, 4.32 fF | 29.17 | 29.09 | +0.08 ps (+0.3 %) | pass |
| tt_hot delay B-Y fall | 20 ps, 2.88 fF | 40.16 | 40.17 | -0.02 ps (-0.0 %) | pass |
| tt_hot slew B-Y fall | 20 ps, 2.88 fF | 19.73 | 20.14 | -0.41 ps (-2.1 %) | pass |
| tt_hot delay B-Y fall, between | 7.5 ps, 34.56 fF | 98.07 | 98.26 | -0.20 ps (-0.2 %) | pass |
| tt_hot slew B-Y fall, between | 7.5 ps, 34.56 fF | 137.56 | 137.76 | -0.20 ps (-0.1 %) | pass |

Seven of the eight sampled rise delays of pin B fail on the faulted copy, at least one at each corner judged, and every slew and fall delay stays within the limit, as the tables of the two states predict.
