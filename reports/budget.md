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

From the characterise step of the CI run below (commit e94bba3), two sessions at a time on two cores. Each transient now runs until its input edge is over and the output has passed 99 % of its swing, for the supply charge.

| Cell | Corner | Edges | Session (s) | Per edge (ms) |
|---|---|---|---|---|
| AOI22xp33_ASAP7_75t_R | tt | 1,176 | 63.3 | 54 |
| AOI22xp33_ASAP7_75t_R | ss | 1,176 | 85.0 | 72 |
| XOR2xp5_ASAP7_75t_L | tt | 392 | 26.5 | 68 |
| XOR2xp5_ASAP7_75t_L | ss | 392 | 31.4 | 80 |
| BUFx4_ASAP7_75t_SL | tt | 98 | 8.2 | 84 |
| BUFx4_ASAP7_75t_SL | ss | 98 | 7.9 | 81 |
| INVx1_ASAP7_75t_R | tt | 98 | 2.2 | 22 |
| INVx1_ASAP7_75t_R | ss | 98 | 2.0 | 20 |
| NAND2xp33_ASAP7_75t_R | tt | 196 | 8.3 | 42 |
| NAND2xp33_ASAP7_75t_R | ss | 196 | 7.4 | 38 |

A session's time also holds its pin-capacitance and leakage sessions, which take about a second each.

The whole library (24 cells at `tt` and `ss`, 48 sessions and 19,992 edges) took 212 s with `prong characterise --jobs 6` at commit 8a8bb2f, on 6 workers of the 8-core machine.

## CI

Command: `env -i HOME=/tmp/emptyhome PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow taskset -c 0,1 .ci/run` in a fresh clone at commit e94bba3. The verdict of its sign-off step was `SIGNOFF OPEN sample`, open only on the planted fault's 'tool:' row.

| Step | Time (s) |
|---|---|
| packages | 0 |
| tools | 0 |
| build (with crate downloads) | 44 |
| tests | 138 |
| characterise sample (3,920 edges) | 132 |
| yosys map | 0 |
| sign-off, with both fault entries rebuilt | 84 |
| whole run | 399 |

The run stays well inside the 60 minutes on 2 cores.
