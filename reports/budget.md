# Run-time budget

Every figure below was measured on this project's machine with one ngspice thread a session. The CI figures come from `.ci/run` in a fresh clone, confined to two cores with `taskset -c 0,1`, an empty `HOME` and no cargo cache.

## Time per edge at the grid corners

AOI22xp33_ASAP7_75t_R, each grid corner run as a session of its own that holds all 24 edges of the cell (12 states, 2 edges each), step rule as built. The session time includes loading the models and the `reset` before each point.

Command: `taskset -c 2,3 cargo test --release --test measurement arc_edge -- --nocapture --test-threads=1`, at commit 8a7d427.

| Corner | Slew (ps) | Load (fF) | Session (s) | Per edge (ms) |
|---|---|---|---|---|
| tt | 5 | 0.36 | 1.31 | 55 |
| tt | 5 | 23.04 | 7.98 | 332 |
| tt | 320 | 0.36 | 1.46 | 61 |
| tt | 320 | 23.04 | 3.16 | 132 |
| ss | 5 | 0.36 | 1.11 | 46 |
| ss | 5 | 23.04 | 10.39 | 433 |
| ss | 320 | 0.36 | 1.51 | 63 |
| ss | 320 | 23.04 | 4.62 | 193 |

A point that runs alone has no neighbour to take its expected transition from, so its step is a tenth of the input slew. At 5 ps and 23.04 fF that is 0.5 ps against an output transition of about 600 ps (tt), which is why that corner is the slowest here. In a whole session the same point follows 11.52 fF and steps at up to 2 ps.

## Whole sessions

From the characterise step of the CI run below (commit 294555e), two sessions at a time on two cores.

| Cell | Corner | Edges | Session (s) | Per edge (ms) |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | 98 | 4.4 | 45 |
| INVx1_ASAP7_75t_R | ss | 98 | 5.4 | 55 |
| NAND2xp33_ASAP7_75t_R | tt | 196 | 13.4 | 68 |
| NAND2xp33_ASAP7_75t_R | ss | 196 | 16.0 | 82 |
| AOI22xp33_ASAP7_75t_R | tt | 1,176 | 103.3 | 88 |
| AOI22xp33_ASAP7_75t_R | ss | 1,176 | 120.1 | 102 |

A session's time also holds its pin-capacitance and leakage sessions, which take about a second each.

## CI

Command: `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=/tmp/ci-home PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow RUSTUP_HOME=/root/.rustup taskset -c 0,1 bash .ci/run` in a fresh clone at commit 294555e. The verdict of its sign-off step was `SIGNOFF PASS sample`.

| Step | Time (s) |
|---|---|
| packages | 0 |
| tools | 0 |
| build (with crate downloads) | 65 |
| tests | 159 |
| characterise sample (2,940 edges) | 157 |
| sign-off | 19 |
| whole run | 402 |

The run stays well inside the 60 minutes on 2 cores. The plan's CI sample of five cells (AOI22xp33_R, XOR2xp5_L, BUFx4_SL, INVx1_R and NAND2xp33_R) is not built yet. It holds 1,960 edges a corner against the 1,470 built here.
