# Planted faults

The project plants one fault of its own. `tests/faults/drop_side_state.patch` leaves the state B (B high) out of pin A's arc list in every XOR2xp5 cell. The group without `when` of pin A then carries the state !B alone, so its tables no longer hold the slowest state, its sense becomes `positive_unate`, and the arcs A rise to Y fall and A fall to Y rise are no longer written.

## Which state is dropped

The state was chosen from PRONG's own tables at the points that sign-off samples for XOR2xp5_ASAP7_75t_L pin A, the sample's cell. The figures below are read from the tables of the library built at commit 8a8bb2f, and every point lies on the grid. Dropping B moves some table of the group without `when` further than dropping !B at both corners.

| Corner | Drop B: largest move | Drop !B: largest move |
|---|---|---|
| tt | fall_transition at 40 ps, 0.36 fF: 15.91 to 8.18 ps (-48.6 %) | cell_fall at 40 ps, 0.36 fF: 19.50 to 10.93 ps (-44.0 %) |
| ss | fall_transition at 20 ps, 23.04 fF: 361.9 to 200.8 ps (-44.5 %) | cell_rise at 160 ps, 0.36 fF: 45.70 to 28.88 ps (-36.8 %) |

## Margin at the sampled points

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

## What sign-off judged

Sign-off's faults check did not catch the fault: "no item of arcs went from pass to fail", with 2349 of 2349 arcs items passing on the faulted copy of the whole library, and 448 of 448 on the faulted copy of CI's sample. Its arcs check compares the `positive_unate` group without `when` with the side states of that sense only, which is the state !B that the group now holds. Its liberty check only notes, for a library of kind models, "arcs that the library leaves out: XOR2xp5_ASAP7_75t_L (A fall to Y rise, A rise to Y fall)". The item stands in `signoff/pending` as `sample:faults:drop_side_state` and `asap7:faults:drop_side_state`, with a reason that starts with 'tool:'.

PRONG's own recognition test stands in. The second fault entry, `drop_side_state_recognition`, plants the same patch and runs `cargo test --release --locked --test recognition all_cells_match_shipped_liberty`, which compares each recognised state with the shipped Liberty and fails on the faulted copy with "shipped when "B" selects [B=1], which no recognised state selects" for all three XOR2xp5 flavours. Sign-off reported it caught in CI's run at commit e94bba3 ("the command exited with 101 and printed 'which no recognised state selects'") and in the whole-library run at commit a59951d.

## At five corners

`signoff run signoff/asap7.toml` at commit 8df07b2, on the whole library at five corners with its refined grids, gave the same outcome. On the faulted copy 5793 of 5794 arcs items passed, so no item went from pass to fail. The other item is MAJx2_ASAP7_75t_R's `run` item at `tt_cold`, which fails on the clean library as well. `drop_side_state_recognition` was caught. The margins above were not read again from this run.
