# PRONG

PRONG characterises ASAP7 standard cells from the kit's transistor netlists. For each cell it recognises the function, the timing arcs, their senses and the side-input states that sensitise them, measures every arc in ngspice with the kit's BSIM-CMG models, and writes NLDM Liberty that OpenSTA and Yosys read, with a Verilog model of each cell. Every number in a written library comes from PRONG's own ngspice runs. The shipped Liberty lends only its header (units, thresholds, driver waveform) and each cell's index vectors.

The library is judged by `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Set-up

You need a machine with the ASAP7 kit under `$PDK_ROOT` (netlists, ngspice models and `bsimcmg.osdi`) and OpenROAD-flow-scripts under `$FLOW_HOME` (the shipped ASAP7 Liberty and LEF). The tools below must be on `PATH`.

| Tool | Used for |
|---|---|
| Rust (cargo) | building PRONG |
| ngspice 45 with OSDI | every measurement |
| OpenSTA (`sta`) 3.1.0 | timing the paths, reading every written Liberty and SPEF, and reading the Liberty within sign-off |
| Yosys | mapping a small adder with each library, and reading the Liberty within sign-off |
| jq, patch | reading Yosys's netlist, and planting the test faults |
| python3 | the benchmarks in `bench/` and the self-test of one of them |
| `signoff` | the project's sign-off, which simulates the library again |

Build PRONG and characterise the library of `prong.toml` (24 cells at the five corners of the specification):

```
cargo build --release --locked
./target/release/prong characterise
```

At commit 3ca2aa3 this took 9 min 9 s on 8 workers, and `prong` held at most 343 MB of resident memory (`reports/budget.md`).

Run the tests:

```
cargo test --release --locked
```

The tests run ngspice on the kit, so they take a few minutes. CI runs `.ci/run`, which installs what it needs, builds, runs the tests, characterises CI's sample (`prong characterise --sample`), builds the sample's MIS tables at `tt` and `ss` and plays them back (`prong mis --sample`), runs the study cut of `studies/ci.toml` (`prong noise`), writes the summary across flavours again from the committed worst-points files and compares it with `reports/noise/summary.md` and `summary.svg` (every line but the one naming the command and commit), times the paths of `tests/cases/paths/ci.toml` (`prong paths`), reads every library and SPEF with `sta/read_all.tcl`, maps the adder with Yosys, runs `signoff run signoff/sample.toml` and prints `signoff/pending`.

Every step of CI that takes a worker count (the test threads, `prong characterise`, `prong noise` and `prong paths`) gets the smaller of `nproc` and the CPU quota of the run's cgroup, which `.ci/run` prints as it starts. The quota is read from `cpu.max` under cgroup v2 and from `cpu.cfs_quota_us` over `cpu.cfs_period_us` under v1, in the run's own cgroup and each parent, and is rounded up to whole CPUs. A file that cannot be parsed stops CI. The step "cpu limit self-test" (`.ci/cores_test`) checks the reading against made-up files in `tests/cases/cores/`.

## Commands

`prong arcs CELL` prints what PRONG recognises in a cell, and `--format json` prints the same as JSON.

```
$ prong arcs AOI22xp33_ASAP7_75t_R
cell AOI22xp33_ASAP7_75t_R
inputs A1 A2 B1 B2
function Y = (!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)
arc A1 -> Y (negative_unate, 3 states)
  when (A2 * B1 * !B2)              negative_unate
  ...
```

`prong characterise` with no option builds the cells and corners of `[library]` in `prong.toml`, which is the whole library at five corners, and `--sample` those of `[sample]`, which is CI's sample. `--cells` and `--corners` narrow the build, and `--jobs` sets the number of parallel ngspice sessions (one per core by default).

Progress goes to standard error as a bar. On a terminal it is redrawn in place, and when standard error is a file or a batch log a line is printed every 30 s and at the end.

```
[##########----------]  50 %  sessions 0/2  points 148/294  failed 0  0:03 elapsed  ~0:03 left
```

The points are the arc points of every session (each state's two input edges over its pin's grid), counted from the netlists and the grid file before the first session starts. The time left is the time so far scaled by the points still to run over the points done, and it reads `~?` until the first point is done. `failed` counts the failed points of the sessions finished so far. A line is also printed as each session ends, with its points and time or the first line of its failure.

At the end a summary of one screen gives a row for each corner (cells written of those asked, points and failed points), the totals with the wall time, and the cells left out with the first line of each reason. The first 10 are named and the rest are counted. The library paths go to standard output.

```
corner    cells     points  failed points
tt          2/2        294              0
ss          2/2        294              0
total: 4 session(s), 588 points, 0 failed points, 0:02 wall time
```

The command writes these files.

| Sample cell | Why it is in CI's sample |
|---|---|
| AOI22xp33_ASAP7_75t_R | several side states a pin |
| XOR2xp5_ASAP7_75t_L | non-unate, and the cell of the planted fault drop_side_state |
| MAJx2_ASAP7_75t_R | the cell of the planted fault drop_slowest_state |
| BUFx4_ASAP7_75t_SL | two stages, and the buffer that Yosys's ABC needs |
| INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_R | the cells that ABC needs to map the adder |

| File | Holds |
|---|---|
| `build/lib/CORNER/prong_CORNER.lib` | one library per corner, every flavour in it |
| `build/verilog/CELL.v` | the cell's function and a `specify` block from its Liberty |
| `build/runs/CORNER/CELL/` | the run folder of one cell at one corner: decks, `.spiceinit`, `cell.sp`, logs and `model.json`, or `failure.json` after a failed session |
| `build/characterise.log` | every failure of the last `prong characterise`, in full |

A cell whose session fails at any point is left out of its corner's library, and the command exits with status 1. No failed point is ever given a value. Every failure of the run is written in full to `build/characterise.log`, which the next run replaces. Each failed point is listed there with its cell, corner, arc, state, edge, slew and load. A session that fails for another reason, such as a leakage vector that fails every solver rung, is listed too, with 0 failed points. A failed session also leaves `failure.json` in its run folder, and `--collect` leaves that cell out with the same reason until a session of it succeeds.

Each session writes `model.json`, its cell's tables, in its run folder as it ends, and a session that starts removes the one before. The record is written beside its name and renamed, so a run stopped while writing leaves no half record. The libraries are written from these records, one corner at a time, so a build that is stopped or crashes keeps every session that had ended, and `--collect` then writes those cells. `--session-only` runs the sessions and writes no library, and `--collect` runs no session and writes the libraries and Verilog from the records. A cell or corner without a record, or whose record cannot be read, is named with the record's path, left out and makes the command exit with status 1. This is how the planted fault rebuilds one cell:

```
prong characterise --sample --cells XOR2xp5_ASAP7_75t_L --session-only
prong characterise --sample --collect
```

### Running the sessions elsewhere

`--jobs-file FILE` runs nothing. It writes one shell line for each session of the chosen cells and corners, which are chosen as for a build (`[library]`, `--sample`, `--cells`, `--corners`). Every name is checked first, so an unknown cell or corner fails and no file is written. Each line changes to the project folder by its absolute path and runs the same `prong` binary, also by its absolute path, with `--session-only --jobs 1` for one cell at one corner. When every line has run, `--collect` with the same selection writes the libraries. With GNU parallel (`apt-get install parallel`) on this machine:

```
./target/release/prong characterise --jobs-file build/jobs.txt
parallel -j 8 < build/jobs.txt
./target/release/prong characterise --collect
```

In a Slurm job array with one task a line (`--array=1-120` for the 120 lines of the library in `prong.toml`), each task runs its own line:

```
sed -n "${SLURM_ARRAY_TASK_ID}p" build/jobs.txt | sh
```

The binary and the project folder must be at the same paths on every machine that runs a line, and `PDK_ROOT` and `FLOW_HOME` must be set there as for a build. `--jobs-file` cannot be given with `--collect` or `--session-only`, and a path that cannot be written fails with its name.

### Grids

Each pin has one grid, shared by all its states, so the group without `when` can take the slowest state at every point. The grids start from the index vectors that the cell's own timing groups carry in the shipped Liberty of its flavour and process (`tt_cold` and `tt_hot` take the TT file), and `prong characterise --refine` refines them. For each interval of each axis it simulates the midpoint at every point of the other axis and compares it with linear interpolation between the interval's ends. Every delay and transition table of every state, and of the group without `when`, is checked. Where interpolation misses by more than half of the specification's bound (the larger of `arc_error_pct` and `arc_error_ps` in `signoff/asap7.limits.toml`), the midpoint joins the axis, and the check runs again on the new intervals until none misses or the axis holds 10 points. Each session writes `refine.log` in its run folder with the edges of each pass.

The refined grids are written to `grids/asap7.toml`, whose first line names the command that wrote it, and every build reads them. A build fails for a cell whose grid is missing or no longer holds the shipped points, and names the `--refine` command to run. `--refine` with `--cells` and `--corners` rewrites only those entries.

```
./target/release/prong characterise --refine
./target/release/prong characterise --refine --cells AOI22xp33_ASAP7_75t_R --corners tt
```

Corners are defined once, in the specification's limits file `signoff/asap7.limits.toml`.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| `tt` | TT | 0.70 | 25 |
| `ss` | SS | 0.63 | 100 |
| `ff` | FF | 0.77 | 0 |
| `tt_cold` | TT | 0.70 | -40 |
| `tt_hot` | TT | 0.70 | 125 |

## Coupled-path study

`prong noise` runs the buffer-chain experiment of Motivational Experiments, section 2.4.1 (Figure 2.1), around a victim arc. A victim path and an aggressor path each have a driver, a 20 um M2 wire of three pi segments and a BUFx4 receiver loaded with 10 fF. Four 0.5 fF capacitors couple the two wires node for node, and each of the four gates has its own VDD and ground source. The victim driver is the arc's cell, and the aggressor driver is BUFx4 of the victim's flavour. Where the victim pin has several side states, each state's nominal path is run on both edges and the slowest state is studied, with its side inputs tied to the driver's own rails. The template is `decks/coupled_paths.sp`, and the wire's R and C per micron come from the platform's `setRC.tcl`.

```
./target/release/prong noise --study studies/coupled_paths.toml --report reports/noise
./target/release/prong noise --study studies/ci.toml --jobs 2
```

A study file holds the circuit's values, the victim arcs and corners, the factors, the sample's seed and size, the glitch sample's size, the search's starts and pass limit, and the arcs whose rails are swept in full. A victim is written `CELL:PIN`, which studies the pin in its slowest side state, or `CELL:PIN:WHEN` with the `when` of one of its states as the Liberty writes it (`XOR2xp5_ASAP7_75t_R:A:!B`).

| Factor | Levels |
|---|---|
| victim edge | rise, fall, at the victim wire |
| aggressor pattern | quiet low, quiet high, same direction, opposite direction, at the wires |
| skew | nine steps from minus to plus the victim wire's 10 % to 90 % transition at nominal rails (the span), and for the search up to twice the span in steps of the same size |
| VDD of each stage | 0.9, 1.0 and 1.1 of nominal |
| ground of each stage | 0, 0.05 and 0.1 of nominal VDD |

Each arc at each corner runs these parts in turn, every worker in its own run folder under `build/noise/NAME/runs/` with one ngspice thread:

1. Calibration: each victim edge and each aggressor edge alone at nominal rails. It gives the nominal delay of each edge, the wire transition that sets the skews, the wire crossings that place the aggressor so that both wires cross together at the middle skew, and the tail of the receiver output from its middle crossing to within 2 % of its rail.
2. Every pattern and skew of the span at nominal rails (40 points).
3. A sample of the span's space drawn with the study's seed (200 points), for the histograms.
4. A search for the worst slowdown and for the worst speedup on each victim edge, from the sample's worst point of that edge (`starts` of them). A search never changes the edge. It moves the pattern, the skew or one rail (27 neighbours a point, 19 at a quiet pattern), never runs a measured point again, and repeats passes until no neighbour is worse, up to the pass limit. From a point at an end of the span, or past it, the search may also step one skew further out, up to twice the span, so a worst at the end is bracketed.
5. With `supply_only`, the same searches with every ground at 0, from the worst points at nominal rails. This is the reference's case of supply noise alone (its Table 2.2). `supply_only_victims` limits it to the arcs listed.
6. With a `[glitch]` section, the glitch runs. The victim input is held low and held high while the aggressor wire rises and falls: the four cases at nominal rails, a sample of `points` rail vectors, and a search for the largest peak at the receiver input and for the largest at its output at each quiet level, from the sample's largest. The glitch search moves the aggressor edge or one rail (17 neighbours), never the level, with the same pass limit.
7. For the arcs listed under `[rail_check]`, every one of the 6,561 rail vectors at the edge, pattern and skew that the search found worst, for each objective listed.

The study delay runs from the victim input's 50 % crossing to the last crossing of the receiver output in its final direction, at the middle of the receiver's own rails, and a point whose output crosses more than once is flagged. A change is the delay less the nominal delay of the same edge, so a slowdown is positive. A glitch peak is the largest excursion of the receiver input (the victim wire's far end) or of the receiver output towards the other rail after the aggressor edge starts, from its level at that start. It is given in mV and as a share of the receiver's own VDD (stage 2). A point whose transient fails is run again with each of the study's `retry_options` in turn, and a point that fails every rung has no value and is listed.

Each point runs in its own window, which sets how long its transient is. The earlier of its two input edges starts at the settle time (`settle_ps`, 50 ps) and the other follows at the point's skew, so no source edge starts before the settle, and the deck builder refuses one that would. The transient stops after the later edge by the window:

| Part of the window | Value |
|---|---|
| slowest nominal path | the larger of the two nominal delays |
| slowdown bound | the largest slowdown of every point measured before the point's stage began: none for the nominal runs, the nominal runs' for the sample, and all earlier stages' for each search pass, supply-only search and rail check |
| margin | the whole input edge and twice the slower receiver output tail of the calibration |

A glitch point stops after its aggressor edge by the slowest nominal path and the margin. Because each stage's bound comes only from the stages before it, a batch runs the same windows, and writes the same points file, whatever `--jobs` is. At the stop time the deck takes the gap of the settling node from its final level as a share of its swing: the receiver output against its own rail for a delay point, and the victim wire against its level at the aggressor edge for a glitch point. A point whose gap is over 2 % measures nothing and runs again with its window doubled, and then four times as long. A point still unsettled then has no value and is listed with its gap. The points files and the report count the points that took a longer window (`reruns` is 1 or 2).

`prong noise` fails, with status 1, when an arc stops before the end of its parts (the points run until then are kept), when a delay or glitch search reaches its pass limit or meets a failed neighbour (the arc is then unfinished and its worst is never reported as final), or when a rail check finds a worse vector or a failed one. Progress (transients run and failed, and the time) goes to standard error.

| File | Holds |
|---|---|
| `build/noise/NAME/VICTIM_CORNER.csv` | every delay point of the arc: part, factors, delay, change, crossings, solver rung, longer windows taken, or the reason it failed |
| `build/noise/NAME/VICTIM_CORNER_glitch.csv` | every glitch point: part, quiet level, aggressor edge, rails, the peaks at the receiver input and output in mV and %, solver rung, longer windows taken, or the reason it failed |
| `build/noise/NAME/VICTIM_CORNER.json` | the arc's calibration, searches and rail checks |
| `REPORT/NAME.md` | the study's report: the worst delay changes and largest glitches of each arc with their causes, the side states of each pin studied in several, crosstalk alone at zero skew, the findings of the reference judged on each arc, failed points and faults |
| `REPORT/NAME_VICTIM_CORNER.svg`, `.txt` | histograms of the sample's delay change for each victim edge and of the glitch sample's peak at the receiver input for each level, as a figure and as text tables |
| `REPORT/NAME_worst.csv` | the worst point of every search, one row a case |

The worst-points file holds one row for each arc, temperature, victim edge and objective of the delay searches, and for each quiet level and receiver node of the glitch searches. Where a case has several search runs (more than one start), its row takes the worst end, as the report does. The first line names the command and commit that wrote the file. It is written with the report, also by `--report-only`, and is committed with the report in `reports/noise/`, because the summary across flavours and CI's SDF step read it.

| Column | Holds |
|---|---|
| `victim`, `corner`, `temp_c` | the arc (`CELL:PIN` or `CELL:PIN:WHEN`) and its temperature in C |
| `kind` | `delay` (the main search), `supply_only` (every ground at 0) or `glitch` |
| `edge` | the victim wire's edge (`rise`, `fall`), or for a glitch row the victim input's quiet level (`low`, `high`) |
| `objective` | `slowdown` or `speedup`, or for a glitch row the node of the peak (`receiver_input`, `receiver_output`) |
| `value`, `unit`, `value_pct` | the change in ps and in % of the nominal delay of its edge, or the peak in mV and in % of the receiver's own VDD |
| `delay_ps`, `nominal_ps` | the delay at the point and the nominal delay of its edge (delay rows) |
| `pattern`, `skew_ps`, `skew_step` | the aggressor pattern and the skew, also counted in skew steps from the middle skew (delay rows) |
| `skew_position` | `in_span`, `past_span`, or `at_limit` where the worst lies at twice the span and a worse point may lie beyond (delay rows) |
| `aggressor` | the aggressor wire's edge (glitch rows) |
| `vdd1` to `vdd4`, `gnd1` to `gnd4` | each stage's VDD and ground as shares of nominal VDD, as in the points files |
| `search`, `reason` | `finished`, or `unfinished` with `limit_reached`, `failed_neighbour` or both |

A column that a row's kind does not use is empty, and a quiet pattern carries the middle skew, as in the points files. When an arc stopped before a search, its row has `search` set to `stopped` and gives the arc's reason. An arc that ran to its end without a search gets `not_searched`. Every figure of such a row reads `none`, so you must check `search` before you take a value. The reader (`worst::read_worst`) refuses, with the file and line, a missing comment or header line, a wrong column count, an unknown name, a figure that is not a number, a delay that is not the nominal delay plus the change (within 0.002 ps), and a second row of one case.

`--report-only` writes the report again from the files in `build/noise/NAME/` without running ngspice. You can rerun a deck by hand in a worker's run folder with `ngspice -b coupled_paths.sp`.

| Study file | Arcs | Report |
|---|---|---|
| `studies/arcs_r.toml` | the 19 pin arcs of the R flavour, XOR2xp5 in both states of each pin (21 study arcs), with the glitch runs, and the supply-only search for BUFx4 alone | `reports/noise/arcs_r.md` and `arcs_r_worst.csv`, with `arcs_r_rerun.md`, which sets its worst cases against the run before each point had its own window |
| `studies/arcs_l.toml`, `studies/arcs_sl.toml` | the same 21 study arcs in the L and the SL flavour, with the same sample seed | `reports/noise/arcs_l.md` and `arcs_l_worst.csv`, `reports/noise/arcs_sl.md` and `arcs_sl_worst.csv` |
| `studies/coupled_paths.toml` | BUFx4 of the three flavours, with the rail check | `reports/noise/bufx4.md`, run before the per-edge search, the skew past the span and the window of each point were built |
| `studies/skew_probe.toml` | one BUFx4 arc with skews that reach twice as far (`skew_span = 2.0`) | `reports/noise/skew_probe.md`, run before the per-edge search and the window of each point were built |
| `studies/ci.toml` | BUFx4_ASAP7_75t_R pin A at `tt_cold`, 20 sample points and 10 glitch points, which CI runs | none |
| `studies/states.toml` | AOI22xp33_ASAP7_75t_R pin A1 and MAJx2_ASAP7_75t_R pin B in every state with `--states` (5 study arcs, 10 batches), with the glitch runs | `reports/noise/states.md` and `states_worst.csv` |

Every study file runs at `tt_cold` and `tt_hot`, except CI's.

### The flavours side by side

A cell is often swapped for the same cell of another flavour to fix a path, so `prong noise --summary` sets the three flavours' studies side by side. It reads `arcs_r_worst.csv`, `arcs_l_worst.csv` and `arcs_sl_worst.csv` from the `--report` folder (default `reports/noise`) and writes `summary.md` and `summary.svg` there. It runs no ngspice.

```
./target/release/prong noise --summary --report reports/noise
```

`reports/noise/summary.md` opens with the worst of each flavour at each temperature over every pin: the worst slowdown, the worst speedup and the largest glitch at the receiver input, each with its pin and edge. Three tables follow, one line a pin and victim edge (or quiet level for a glitch): the worst slowdown, the worst speedup and the largest glitch at the receiver input, with a column for each flavour at -40 C and then at 125 C. Read a line across: the same pin in the same circuit, driven and received by cells of one flavour. A delay change is in ps and in % of that flavour's own nominal delay, so a faster flavour can slow by fewer ps and by more %. Under each value is its cause in short form: the wires' pattern and the aggressor's skew (positive when the aggressor comes late), or the aggressor edge of a glitch, and then the VDD and ground of stages 1 to 4 as shares of nominal VDD. XOR2xp5's pins were studied in both side states, and a line shows the worse of the two, with the state in its cause. Every other pin with side inputs was studied in the state of the slowest nominal path of its own flavour, which need not be the same state in every flavour, so check the side inputs in each flavour's report before you read a difference as the flavour's alone. The figure plots the worst slowdown of every pin and edge, one bar a flavour, one panel a temperature. For a worst point's whole cause, its search and its histograms, open that flavour's report.

The summary fails, and writes nothing, when a flavour's file is missing or garbled, when it holds cells of another flavour, when one flavour lacks a pin or temperature that another holds, or when a row has no value because its arc stopped. The message names the flavour and the file.

### Every side state

With `--states`, each victim `CELL:PIN` whose pin has several sensitising states becomes one study arc per state, labelled `CELL:PIN:WHEN` with the `when` as the Liberty writes it, in the order that `prong arcs` lists the states. AOI22xp33 has three states a pin, and MAJx2 and XOR2xp5 have two. A victim already written `CELL:PIN:WHEN` keeps its one state, and a pin with one state (NAND3xp33, BUFx4) is studied in that state. With `--states`, `--victims` may also name a single state of a study pin, so that one line of a job list can run one batch.

```
./target/release/prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8
./target/release/prong noise --study studies/states.toml --states --report reports/noise
./target/release/prong noise --study studies/states.toml --states --victims 'MAJx2_ASAP7_75t_R:B:(!A * C)' --corners tt_cold
```

Every name is checked before any run. A `when` that is not a sensitising state of its pin is refused with the cell, the pin and the pin's states, whether it comes from the study file or from `--victims`, and with or without `--states`. The message gives the cause: a condition that holds where the output does not follow the pin (`MAJx2_ASAP7_75t_R:B:(A * C)`), one that holds in several states or in none, a state written another way than the Liberty writes it, or text that is no condition over the side inputs.

When the report holds two or more states of one pin, it has a section "Side states". For each pin, temperature and victim edge it gives each state's worst slowdown and worst speedup, and says whether the state that the group without `when` carries is also the state with the worst slowdown, and whether it is the state with the worst speedup. The state carried is read from PRONG's own library at the study's corner, at the table point nearest the study's load and input slew. The victim wire's edge is the driver's output edge, so a rising victim is judged on `cell_rise` and a falling one on `cell_fall`. Each edge is judged on its own, because the slowest state can differ between the edges. In PRONG's own tables at 20 ps and 5.76 fF, MAJx2_ASAP7_75t_R pin B at 125 C is slowest in (!A * C) rising (43.31 ps against 41.14 ps) and in (A * !C) falling (46.87 ps against 45.72 ps), from `prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 2` at commit 4d532f7.

| Figure | Source |
|---|---|
| library tables | `build/runs/CORNER/CELL/model.json`, written by `prong characterise --cells CELL --corners CORNER --session-only` |
| load on the victim driver | wire length times the per-micron C of `setRC.tcl`, plus the four coupling capacitors counted to ground, plus the receiver's input pin capacitance (BUFx4 of the flavour, the larger of rise and fall, from its own record at the corner) |
| slew | `input_slew_ps` of the study file |
| table point | the nearest index on each axis of the pin's own grid, the lower one at an exact midpoint |

The records are read before any run whenever two or more victims share a pin, as they do without `--states` for XOR2xp5 in `studies/arcs_r.toml`, so a missing one stops `prong noise` at once with its path and the command that makes it. A state that was not studied, or whose search is unfinished, gets no verdict, and the section says why.

### Running the batches elsewhere

A batch is one victim arc at one corner, and it needs nothing from any other batch. `--jobs-file FILE` runs nothing. It writes one shell line for each batch of the chosen study, victims and corners, in the order a whole run takes them. Every name is checked first, so an unknown victim or corner fails and no file is written, and a path that cannot be written fails with its name. Each line changes to the project folder by its absolute path and runs the same `prong` binary, also by its absolute path, with `--victims` and `--corners` naming its batch, `--jobs 1` and `--batch-only`. A victim label that holds `!`, `*`, spaces or parentheses is quoted for `sh`. The command prints the number of lines and the two commands to run next.

`--batch-only` runs the chosen batches and writes their points files and summaries but no report, so batches that run at once never write the same report files. It still exits with status 1 when a batch has a study fault, after writing its files. When every line has run, `--report-only` with the same study writes the report. With GNU parallel (`apt-get install parallel`):

```
./target/release/prong noise --study studies/arcs_r.toml --jobs-file build/noise_jobs.txt
parallel -j 8 < build/noise_jobs.txt
./target/release/prong noise --study studies/arcs_r.toml --report reports/noise --report-only
```

In a Slurm job array with one task a line (`--array=1-42` for the 42 lines of `studies/arcs_r.toml`), each task runs its own line:

```
sed -n "${SLURM_ARRAY_TASK_ID}p" build/noise_jobs.txt | sh
```

The report step refuses a batch whose files are missing or cut short. Each summary records the rows that its batch wrote to the points file and to the glitch points file. `--report-only` names the batch (victim and corner) and the file when a file is missing, ends inside a line or holds another number of rows, and it lists every such batch before it fails without writing the report. A summary written before the counts were recorded is refused as well, and its batch must be run again.

The binary and the project folder must be at the same paths on every machine that runs a line, and `PDK_ROOT` and `FLOW_HOME` must be set there as for a whole run. `--jobs-file` cannot be given with `--report-only` or `--batch-only`, and `--batch-only` cannot be given with `--report-only` or `--report`.

The whole of `studies/arcs_r.toml` ran this way at commit 983797b, 42 lines under `parallel -j 8` in 55 min 56 s on this machine (`reports/budget.md`), `studies/states.toml` ran with `--states` the same way, and `studies/arcs_l.toml` and `studies/arcs_sl.toml` ran at commit 04f300e as one list of 84 lines under `parallel -j 7` in 1 h 10 min 9 s. No Slurm is installed here, so the job array has not been run. Its line was run by hand with `SLURM_ARRAY_TASK_ID=2` set, and it wrote the same rows to the points file as the run under parallel.

## Wire parasitics

`prong spef` writes SPEF (IEEE 1481) for a chain of cells, for OpenSTA's `read_spef`. You give it one module of gate-level Verilog and a wire file, and it writes each wired net as three pi segments, the same network as the coupled-path study.

```
./target/release/prong spef --verilog tests/cases/spef/chain.v --wires tests/cases/spef/chain.wires --output build/paths/chain.spef
```

The Verilog must hold exactly one module with scalar ports and wires declared by `input`, `output` and `wire`, and cell instances with named connections (`.A(n1)`). Anything else, such as `assign`, buses or positional connections, is refused with its file and line.

The wire file gives a net, its length in um and its layer on each line, and `#` starts a comment.

```
# net  length_um  layer
n1  12.5  M2
y   5     M3
```

Every net that an instance output drives must have exactly one line. An input port's net can be given a line too, and without one it gets no parasitics. A wired net must have exactly one driver (an instance output or an input port) and exactly one load (an instance input or an output port), and a net with a fanout of two is refused rather than given a guessed topology. A length must be a finite positive number, and the layer must have a `set_layer_rc -layer` line in the platform's `setRC.tcl`, which `--rc` can replace.

For a wire of length L on a layer of r Ohm and c fF per um, R = rL and C = cL. The nodes are the driver pin (`u1:Y`) or input port, the inner nodes `NET:1` and `NET:2`, and the load pin or output port.

| Node | Capacitance to ground |
|---|---|
| driver | C/6 |
| `NET:1` | C/3 |
| `NET:2` | C/3 |
| load | C/6 |

Three resistors of R/3 join the nodes in series. The total on each `*D_NET` line is C alone, because OpenSTA adds the pin capacitance from the Liberty. Units are ps, fF, Ohm and H. The pin directions on the `*CONN` lines come from each cell's kit netlist, so `PDK_ROOT` must be set.

The path written goes to standard output, and the number of nets with their total R and C goes to standard error. Any refusal exits with status 1 and writes no file. `prong::spef::parse_spef` reads such a file back and refuses a line it does not know, with the line named.

## Timed paths

`prong paths` times chains of PRONG cells with OpenSTA and with ngspice, and judges OpenSTA's path delay against ngspice's. A path list names its paths and corners, and each path NAME has three files beside the list: `NAME.v` (one module of gate-level Verilog), `NAME.wires` (its wires, as for `prong spef`) and `NAME.sdc` (its path file). The path file holds a `set_case_analysis` on every side input, a `set_input_transition` on the one free input and a `set_load` on the one output, in the library's units, and nothing else.

```
./target/release/prong characterise --sample
./target/release/prong paths --list tests/cases/paths/ci.toml --jobs 2
```

The gate asks that OpenSTA's path delay lie within 10 % of ngspice's, for a rising and for a falling input, on every path at every corner of the list. In the listed paths every net from one cell to the next, and every output net, carries 5 um to 50 um of wire. A path of cells joined with no wire, where input pins are the whole load of each stage, can miss the 10 % bound, the library giving the longer delay, because the written pin capacitance holds the Miller charge that a slow input edge draws after a fast driver has passed its 50 % point. No list in `tests/cases/paths/` holds such a path. `prong paths` exits with status 1 on any miss and on any path that could not be timed, which never gets a value. Each path at each corner runs these steps in its own folder, `build/paths/LIST/CORNER/NAME/`.

1. PRONG traces the chain from the free input to the output, and finds each cell's arc and the state that the case analysis holds. A path that is not a chain, a side input that no case analysis holds, and levels that do not sensitise a cell are refused.
2. It writes the path's SPEF and each of its cells as one flat subcircuit (`cells.sp`), because `write_path_spice` cannot read a cell whose parasitic nets are subcircuit instances.
3. OpenSTA runs `timed_paths.tcl` on the corner's library `build/lib/CORNER/prong_CORNER.lib`. It reports the path and the delay calculation of each cell for both input edges, and writes both path decks with `write_path_spice -simulator ngspice` into `decks/`.
4. The second calculation looks up each cell's delay in the written Liberty, in the group of its held state, at the slew and Ceff that OpenSTA reports, with the cell's edges taken from PRONG's own recognised senses. Each cell must agree with OpenSTA within 0.05 ps or 0.1 %, and the sum with OpenSTA's wire delays must give OpenSTA's path delay. A slew or Ceff outside the written table is refused, not extrapolated.
5. ngspice runs OpenSTA's deck on the kit's transistor netlists with what PRONG adds: the corner's temperature, the timing options, one capacitor on the output port of the path file's load, and PRONG's step rule (a tenth of the smallest slew that OpenSTA reports on the path, at most 2 ps) up to three times OpenSTA's own end time. PRONG first checks that the input is the library's driver waveform at the path file's slew and that every supply and side input is at its level. The delay runs from the input's crossing to the output's at the library's thresholds, and the output must end within 1 % of its rail.

A deck whose start fails on KLU runs again on the sparse solver and then on KLU with `pivtol=1e-20 pivrel=1e-5`, because every stage has supplies of its own and at -40 C some starts converge only on that rung. A start that ngspice reaches only through its transient operating point fails on every rung.

Two settings of OpenSTA 3.1.0 matter here, and `timed_paths.tcl` explains both.

| Setting | Why |
|---|---|
| `sta_cond_default_arcs_enabled` left at 1 | Under case analysis OpenSTA already leaves out a pin's group without `when` where the constants decide its conditional groups. At 0 it also drops the only group of a one-state pin in a cell that has conditional groups, such as OAI21xp5's A1. |
| every cell edge that OpenSTA holds disabled by a constant is disabled with `set_disable_timing` | OpenSTA 3.1.0 still merges the slews of such edges into the output pin, so a stage takes the slew of a state that the path does not hold. The delay before this step is reported as "OpenSTA as is". |

| File | Holds |
|---|---|
| `build/paths/LIST/CORNER/NAME/sta.log` | what `timed_paths.tcl` printed |
| `build/paths/LIST/CORNER/NAME/decks/` | OpenSTA's own path decks |
| `build/paths/LIST/CORNER/NAME/path_EDGE_RUNG.sp`, `.log` | the deck that ngspice ran on each rung tried, and its log |
| `build/paths/LIST/results.json` | every path's delays, errors, step, rung and failure, with the command, the commit and each library's first line |

You can rerun a path by hand in its folder, `sta -no_splash -exit timed_paths.tcl` with the `PRONG_` variables that the script names, and `ngspice -b path_rise_klu.sp`. `--report FILE` writes the Markdown report of the lists given, and with `--report-only` it writes it from their `results.json` without running anything.

`tests/cases/paths/ci.toml` holds CI's paths, built from the cells of CI's sample at `tt` and `ss`, with XOR2xp5_L in both senses and AOI22xp33_R in its slowest and fastest state. `tests/cases/paths/library.toml` holds a path through all eight kinds in each flavour and one that mixes the flavours, at the five corners, and needs the whole library built. `reports/timed_paths.md` gives the results of both.

`sta/read_all.tcl`, run from the project folder, reads every library under `build/lib` and every SPEF under `build/paths` over the library of its corner, one OpenSTA process a corner, and fails on any warning or error, or when it finds nothing to read.

```
sta -no_splash -exit sta/read_all.tcl
```

## Multi-input switching tables

A single-input arc holds every other input steady. When two inputs of a cell switch together, the output can move much sooner or a little later than either arc says. On NAND2xp33_ASAP7_75t_R at `tt`, 20 ps and 2.88 fF, both inputs falling together raise the output in 28.54 ps, where A alone with B high takes 48.38 ps. Both rising together lower it in 39.01 ps, against 35.50 ps for A alone with B high (`reports/mis.md`, run at commit eee324b). `prong mis` tables the delay and output transition of each such pair against the skew between the two inputs and their common input slew, and proves each table by ngspice playback at points off its grid. Neither OpenSTA nor Yosys reads these tables.

```
./target/release/prong characterise --cells NAND2xp33_ASAP7_75t_R --corners tt,ss
./target/release/prong mis --cells NAND2xp33_ASAP7_75t_R --corners tt,ss --report build/mis/nand2.md
./target/release/prong mis --sample --jobs 2
```

**Which pairs.** From each cell's truth table PRONG takes every pair of inputs that switch together, each from its level to the other, with the other inputs held at each level where that changes the output. It keeps the pairs in which either input alone would switch the output (`either`: the inputs move to the controlling value, as both inputs of a NAND2 falling) and those in which both are needed (`both`, as both rising). A double switch that leaves the output where it was gets no table. The output then makes only a pulse as wide as the skew. So XOR2xp5 has no pair at all, and neither have INVx1 and BUFx4, which have one input. The report names every cell without a pair. NAND2xp33 has 2 pairs, NAND3xp33 6, OAI21xp5 6, MAJx2 12 and AOI22xp33 20, counting each held state of the side inputs apart.

**Delay and reference input.** The skew is the second input's crossing less the first's, in the cell's input order, so a positive skew means the second input arrives later. Where either input alone switches the output, the output follows the earlier input. The delay then runs from the earlier input's crossing, and at a large skew it tends to that input's single-input arc, with the other input still at its starting level. Where both are needed, the output waits for the later input, so the delay runs from the later input's crossing and tends to the later input's arc, with the earlier one already switched. Timed from the later input, the first kind would shrink and then go negative as the skew grows, and never meet an arc. Each point runs from the DC operating point with both edges of the shipped driver waveform at the point's slew, and the earlier one starts 10 ps into the transient. The delay runs from the reference input's crossing to the output's last crossing in its final direction, at the Liberty's thresholds. The transition runs between the output's first crossings of the two slew thresholds, as in the arc session. The later input's edge can kick the output back over the far threshold just after it has passed it. A last crossing then jumps with the skew even where the first crossing does not: OAI21xp5_ASAP7_75t_R at `tt`, A1 and A2 rising at 5 ps, gave 48.89 ps at 52.5 ps of skew and 42.08 ps at 53.125 ps when timed to the last crossing of 10 %, and 42.08 ps at both when timed to the first (PRONG's deck of that pair run at those skews with a 0.25 ps step, from the run at commit b027292). The load is the middle index of the first input's own load grid. The slews are the union of the two pins' slew grids.

**The time step and stop** follow the arc session's rule. The step is a tenth of the smaller of the input slew and half the smaller single-input transition, since two inputs together may switch the output twice as fast, and it is at most 2 ps. A `stop when` breakpoint ends each run once both input edges are over and the output has passed 99 % of its swing. A point that fails on KLU runs again on the sparse solver, and a point that fails both gives no value, so its table is left out.

**Skew axes.** `prong mis --refine` writes each pair's skew axis to `grids/mis.toml`, which is committed, and every other run reads it, so CI simulates only the final grids. The first axis is 0 and ±20 ps doubling on each side until it reaches the larger single-input delay at the largest slew plus half that slew. For each interval, the refinement simulates the midpoint at every slew and compares the delay and the transition with linear interpolation between the interval's ends. An interval that misses by more than half the specification's bound is split, and the check runs again on its halves. It stops when none misses, when the axis holds 33 skews, or when an interval is narrower than 2.5 ps. Once the inside holds, it checks the delay at both ends, at every slew, against the single-input arc of that end in the written Liberty. If the delay lies outside the bound there, the axis doubles on both sides. The intervals that still miss when refinement stops are listed as comments at the top of `grids/mis.toml`, each with its midpoint's share of the whole bound in delay and transition, and the report lists those of its cells. Playback then judges the table at points that refinement never ran.

**A known miss.** Refinement at commit 57bda05 left 98 intervals, all in the transition and at input slews of 5 to 20 ps, and 28 of them, in 24 tables, miss by more than the whole bound. There the later input's edge kicks the output back over the far slew threshold, so the transition jumps with the skew, and no split of the axis meets it. The worst is OAI21xp5_ASAP7_75t_R at `tt` with A1 and A2 rising at 5 ps: 42.09 ps at 51.875 ps of skew, against 45.35 ps interpolated, which is 1.55 of the bound. Playback's fixed points do not fall in these intervals, so the gate passes with them. They stand in `signoff/pending` as `prong:miss:mis_transition_jump`, and `mis::transition_between_two_skews_of_a_committed_axis_meets_the_midpoint` fails on the worst of them. Within those intervals, use the tables' transition at 5 to 20 ps only with that error in mind. The delay met half the bound at every midpoint.

**The gate.** `prong mis` simulates each table on its committed grid in one session per cell and corner (`build/mis/CORNER/CELL/mis.sp`), and then the playback points in a second session (`playback.sp`). Each table has up to eight fixed points off its grid: at 0.6 of the first, middle and last slew interval, and at 0.35 of the skew intervals next to zero on each side, in the middle of each side and last on each side (`mis::playback_points`). No refinement midpoint ever lies there. Every point's delay and transition must lie within the specification's bound (5 % or 2 ps) of the table's bilinear interpolation. Both ends of the skew axis must also lie within that bound of their single-input arcs in the written Liberty, at every slew. A table that misses either check, or has a failed point, is left out of the file, and the command exits with status 1 and names it. The written tables go to `build/lib/CORNER/prong_CORNER.mis` beside each corner's Liberty, which `prong characterise` must have written first. Interpolation refuses a slew or a skew past its table's axes. Each cell's results are kept in `build/mis/CORNER/CELL/result.json`, and `--report FILE` (default `build/mis/report.md`) writes the report. This is an accuracy gate: its key, `prong:mis:playback`, is in `.ci/run`'s list, and CI runs it on the sample's cells at `tt` and `ss`.

The `.mis` file is plain text. Its first line names the command and commit that wrote it, and comment lines explain every field. The header gives the library and its units (`time_unit 1ps`, `capacitive_load_unit 1ff`) and the Liberty's thresholds. Each table is a block from `table` to `end`, with these lines.

| Line | Holds |
|---|---|
| `cell`, `output` | the cell, and the output with its edge |
| `inputs` | the two inputs in the cell's order, each with its edge |
| `when` | the held inputs, as the Liberty writes `when`, or `-` |
| `need` | `either` (delay from the earlier input) or `both` (from the later input) |
| `load` | the output load of every point, in fF |
| `slews`, `skews` | index_1 and index_2, in ps |
| `delay`, `transition` | one row a slew, one value a skew, in ps |

`mis::read_file` reads it back, and fails with the file and line on a missing line, a garbled value, a row that does not match its axes or an axis that does not increase.

The tables were held to the Liberty beside them, so `prong characterise` removes a corner's `.mis` file whenever it writes that corner's Liberty again, and says so. Run `prong mis` again after it.

## Measurement

Each cell at each corner runs three ngspice sessions in its run folder, each loading the models once: the arc session (`arc.sp`), the pin-capacitance session (`pin_cap.sp`) and the leakage session (`leakage_RUNG.sp`). Their templates are in `decks/`. Every swept value is a `.param` that the control loop changes with `alterparam` and `reset`, and every result is printed as `name = value`. You can rerun a deck by hand in its run folder with `ngspice -b arc.sp` and read the same numbers that PRONG parsed.

| Figure | Definition |
|---|---|
| input edge | the shipped `normalized_driver_waveform`, scaled to the slew |
| delay | input at `input_threshold_pct` to output at `output_threshold_pct` (50 % and 50 %) |
| slew | output between the slew thresholds (10 % and 90 %), undivided |
| pin capacitance | charge drawn from the input source over one edge at the slowest slew of the grid and the smallest load, divided by VDD, rise and fall apart, the largest over the pin's states |
| leakage | power drawn from all sources at the DC operating point of each input vector |
| internal energy | VDD times the charge drawn from VDD over the edge, less the leakage current before the edge over the same time, and less the load capacitance times VDD times the output's swing where the output rises, in fJ |

Every transient starts from the DC operating point of its first vector and runs with `.option klu abstol=1e-9`. A start that ngspice reaches only through its transient operating point fails the point. The time step is a tenth of the smaller of the input slew and the output transition of the neighbouring point already measured, and at most 2 ps. The stop time is four times an estimate from the neighbour's delay and transition, scaled up by the load where the neighbour's was lighter, and a `stop when` breakpoint ends each transient once the input edge is over and the output has passed 99 % of its swing, so the supply charge holds the whole edge. A point whose output has not got that far by the stop time fails. A singular matrix at the start is accepted only when ngspice's gmin or source stepping takes it up on the next line.

A point that fails, and an edge of the pin-capacitance session that fails, is run again on the sparse solver (`.option sparse abstol=1e-9`), and the rung that served each such point is written as a comment on its cell in the Liberty. At -40 C the KLU start of XOR2xp5_ASAP7_75t_R with A and B high stops at a singular matrix, while the sparse solver converges there, and the two solvers agree within 0.001 ps where both converge.

A leakage vector whose operating point fails is solved again with `noopiter`, then `klu`, then `pivtol=1e-20 pivrel=1e-5`, and last with a DC sweep of temperature from 25 C to the corner's temperature in steps of 5 C on the default solver (`tempstep`), where each step starts from the one before. An answer is accepted only when no transient operating point was used, the source currents balance within 1 pA or 1 %, every input current is below 1 nA and every output lies within 10 % of its rail. The rung that served is written as a comment on each `leakage_power` group.

For a pin with several sensitising states, the Liberty holds one timing group per state with `when` and `sdf_cond`, and one group without `when` that holds, at every table point, the greatest delay and the greatest transition over the states. Its sense is the states' common sense, or `non_unate` where they differ (XOR2xp5). Each state also has an `internal_power` group with `rise_power` and `fall_power` tables for the output's edges, with `when` where the pin has several states. `doc/shipped_differences.rst` lists where the written Liberty differs in form from the shipped library.

## Benchmark

`bench/session_vs_process.py` measures what the session loop saves over running one ngspice process per point. It runs `prong characterise --cells AOI22xp33_ASAP7_75t_R --corners tt --session-only --jobs 1`, then times two runs on one core (`taskset`), one process at a time: the arc session deck as PRONG writes it, and one deck per point cut from that session deck. Each per-point deck carries the point's levels, slew and load in its `.param` lines and has its row variables preset to the neighbour that the session measured before it, so it gets the same step and stop time.

```
python3 bench/session_vs_process.py
```

It takes about four minutes and prints the commit, the command line and a table of wall time, CPU time, transient analysis time and their shares for both runs, with the ratio of wall times. It exits 1 if any point fails, if any delay or slew differs by more than 0.01 ps, or if any step or stop time differs, because then the two runs are not on the same decks. Use `--prong PATH` for another binary, `--points N` for a quick try (the ratio is then per point), `--nice -20` on a busy machine (as root) so other processes leave the core alone, and `--self-test` for a check of a few seconds on INVx1_ASAP7_75t_R. Outputs go to `build/bench/`. This ngspice build reports `rusage trantime` as elapsed time, so the shares hold only while the "off core" column is near zero.

`bench/peak_memory.py` measures the resident memory of a `prong characterise` run. It runs the command with the arguments you give it (none for the main job), samples the process and its ngspice runs five times a second, and prints the peak of the main process (the kernel's `VmHWM`) up to each quarter of the sessions, so you can see whether memory grows as the run goes on. It exits with the command's status, and with 2 when it saw no progress line or a session line is missing. `--self-test` measures a stand-in job that holds 200 MB, which must read 200 to 240 MB, and checks that a run with a missing session line or a missing binary is refused. `cargo test --test bench` runs it.

```
python3 bench/peak_memory.py
python3 bench/peak_memory.py -- --sample --jobs 2
```

## Sign-off and open items

`signoff/sample.toml` judges the cells that CI builds at `tt` and `ss`, and `signoff/asap7.toml` judges the whole library. Each includes its locked specification (`signoff/sample.limits.toml`, `signoff/asap7.limits.toml`), which is a copy of the project's lock and must not be edited. Run them from the project's root after the matching build:

```
./target/release/prong characterise --sample && signoff run signoff/sample.toml
./target/release/prong characterise && signoff run signoff/asap7.toml
```

Both list the planted faults `tests/faults/drop_side_state.patch` and `tests/faults/drop_slowest_state.patch`, which sign-off applies to a copy of the project. The first leaves the state B out of XOR2xp5 pin A and rebuilds the binary and the XOR2xp5 sessions. The second leaves the state (!A * C) out of MAJx2_ASAP7_75t_R pin B and rebuilds the binary and that cell's sessions. Each must make the `arcs` check fail. `reports/faults.md` gives their margins, and `reports/library.md` the verdict on the whole library.

At `tt_cold`, sign-off's own netlist of NAND3xp33_ASAP7_75t_R finds no operating point for some of its transients, while PRONG's converted netlist runs them all, so `signoff/asap7.toml` judges that cell on the converted netlist (`build/runs/CORNER/CELL/cell.sp`, the netlist PRONG simulated at that corner). `tests/signoff_netlist.rs` runs `signoff/netlist_tt_kit.toml` and `signoff/netlist_tt_converted.toml`, which judge MAJx2_ASAP7_75t_R and NAND3xp33_ASAP7_75t_R at `tt` on the kit's and on the converted netlist, and fails when any of sign-off's ngspice values differ between the two by more than both 0.05 ps and 0.5 %. MAJx2_ASAP7_75t_R at `tt_cold` fails in sign-off on both netlists and stands in `signoff/pending` with its reason. `signoff/majx2_cold_kit.toml` and `signoff/majx2_cold_converted.toml` show it, and a deck written by hand in `tests/cases/signoff_netlist/` checks one point of that cell's `tt_cold` tables.

`synth/map.sh LIB...` maps `synth/designs/adder4.v` with each library given, writes the netlist to `build/synth/CORNER/`, and fails when Yosys fails or a cell outside the library remains:

```
synth/map.sh build/lib/tt/prong_tt.lib build/lib/ss/prong_ss.lib
```

`signoff/pending` is the one list of what is not met or not built yet, a row each with its reason. No release is cut while it holds a row. `doc/design_review.rst` records each finding of the design review and the test or run that covers it.

Some checks are accuracy gates, and a model that misses one must fail CI. Their keys are `*:arcs`, `*:reference`, `prong:consumer:timed_paths` and `prong:mis:playback`, kept in the `accuracy_keys` array near the top of `.ci/run`, and each new gate's key is added there. A row stands under a gate when each part of the gate's key matches the row's part at the same place (`*` matches any one part) and the row has at least as many parts. For example `*:arcs` covers `sample:arcs` and `asap7:arcs:MAJx2_ASAP7_75t_R/tt_cold/run` but not `asap7:arcsx:X`. Such a row may stand only as a true tool row, whose reason starts with `tool:` and names its stand-in tests as `FILE_STEM::TEST` (`lib::TEST` for the library's unit tests), every one of which passed. CI keeps the output of its tests step in `build/ci/tests.log` and runs `prong pending` on it in the step after. The command prints each row under a gate with its verdict and exits with status 1 on any other row, on a garbled line of the list and on a log that holds no test. You can run it by hand after the tests:

```
mkdir -p build/ci && cargo test --release --locked 2>&1 | tee build/ci/tests.log
./target/release/prong pending --file signoff/pending --gate '*:arcs' --gate '*:reference' --gate prong:consumer:timed_paths --gate prong:mis:playback --test-log build/ci/tests.log
```
