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

## The whole library at five corners

| Run | Command | Commit | Sessions | Edges | Time (s) | Workers |
|---|---|---|---|---|---|---|
| grid refinement | `prong characterise --refine --jobs 6` | 0c1ae7f | 120 | 139,020 | 1,666 | 6 |
| build on the refined grids | `prong characterise --jobs 8` | 4497828 | 120 | 51,156 | 523 | 8 |
| sign-off, with the fault's rebuild of XOR2xp5 | `taskset -c 2-7 signoff run signoff/asap7.toml` | 8df07b2 | | | about 450 | 6 cores |

Neither run of PRONG had the machine to itself. Other tests used two cores during the refinement, and a CI run held cores 0 and 1 during the build. The plan's budget for the whole library was 30 min on 8 cores, and the build took under 9 min. Refinement is run once, when the grids change, and its grids are committed, so neither CI nor a build pays for it.

Refinement runs each pin's grid and the midpoints of both axes (133 edges a state and edge on a 7 by 7 grid, against 49 in a build), then the new intervals. Most cells settled in one pass, and the XOR2xp5 sessions took two or three. Its slowest sessions were AOI22xp33 (3,192 edges, 218 s at `tt`) and XOR2xp5_ASAP7_75t_R at `tt_cold` (227 s, with its KLU failures run again on the sparse solver).

## Peak memory of the main job

`python3 bench/peak_memory.py` runs the main job (`prong characterise`, 24 cells at five corners, 120 sessions on 8 workers) and samples the resident memory of `prong` and of its ngspice runs five times a second. The table gives the peak of `prong` up to each quarter of the sessions. The first row is the main job before the change, at commit c5078c8, and the last row is the source of commit 3ca2aa3. The rows between are steps of that change, each measured on the working tree before it was committed. The first two rows come from an earlier form of the script that sampled the resident memory alone and not the kernel's peak (`VmHWM`), so they can miss a short peak.

| Sources | Up to 30 sessions (MB) | Up to 60 | Up to 90 | Up to 120 | With its ngspice runs (MB) |
|---|---|---|---|---|---|
| commit c5078c8 (sampled) | 1,263 | 1,730 | 1,756 | 1,756 | 1,981 |
| shipped Liberty kept as a digest, records saved as each session ends (sampled) | 809 | 843 | 843 | 843 | 1,062 |
| and each cell read from the kit netlist once a run | 801 | 846 | 846 | 846 | 1,467 |
| and freed memory handed back after each session | 735 | 735 | 735 | 735 | 861 |
| commit 3ca2aa3: and netlist tokens borrowed, freed memory handed back after each read | 343 | 343 | 343 | 343 | 425 |

Two things held the memory. Each shipped Liberty file was kept parsed for the life of the process, so the run grew each time it reached a new flavour or process: 885 MB three sessions in, once the four family files of each flavour at TT had been read, 1.26 GB once `ss` began and 1.73 GB by the 60th session, among those of `ff`. Only each file's header and cell grids are kept now. The rest was glibc's heap arenas, one a thread, which keep freed memory for reuse. At 821 MB in the run of the third row, `/proc/PID/smaps` showed 16 arenas of 18 to 65 MB. Each worker's arena held the most that one of its sessions had needed at once, because a cell was read by tokenising its whole flavour netlist (`prong arcs` on MAJx2_ASAP7_75t_R peaked at 43 MB, and at 26 MB once the tokens were borrowed) and the Liberty files were parsed whole (the four FF files of the R flavour, parsed one after the other, peaked at 158 MB in a test process). The finished models were not the cause. The 120 records of a whole build take 3.2 MB as JSON, and the largest log that a session reads while it runs is 0.85 MB.

The peak that remains is reached while the first family files are parsed, before any session ends, and it does not grow with the number of sessions. The run at commit 3ca2aa3 took 9 min 9 s with little else on the machine. Its libraries have the same tables as the build at commit a24e511, apart from five leakage values that differ in the sixth decimal, and its 120 `cell.sp` netlists are the same bytes as those of the run of the fourth row.

## Session loop against one process per point

`python3 bench/session_vs_process.py --nice -20` at commit c3d593f ran the arc session of AOI22xp33_ASAP7_75t_R at `tt` (1,176 points) on one core. The session loop took 63.8 s and one ngspice process per point took 85.1 s, 1.33 times as long, on the same decks (the same delay, slew, step and stop time at every point). The transient analysis took 81.9 % of the session's CPU time and 68.4 % of the per-point processes' CPU time. `reports/library.md` gives the whole table.

## Coupled-path study

Command: `prong noise --study studies/coupled_paths.toml --report reports/noise --jobs 8` at commit ddf662b, on all 8 cores of the machine. Each worker runs decks of up to 60 transients in its own ngspice, so the time per transient below includes loading the models once a deck. A transient of the coupled BUFx4 paths runs at a 2 ps step and stops 320 to 510 ps after time zero, from the calibration of each arc.

| Arc | Temperature | Transients before the rail checks | Time (s) | Transients in all | Time in all (s) |
|---|---|---|---|---|---|
| BUFx4_ASAP7_75t_R:A | -40 C | 1,015 | 38 | 14,233 | 415 |
| BUFx4_ASAP7_75t_R:A | 125 C | 1,093 | 65 | 14,433 | 481 |
| BUFx4_ASAP7_75t_L:A | -40 C | 1,055 | 48 | 14,337 | 491 |
| BUFx4_ASAP7_75t_L:A | 125 C | 1,021 | 56 | 14,266 | 486 |
| BUFx4_ASAP7_75t_SL:A | -40 C | 1,019 | 62 | 14,462 | 597 |
| BUFx4_ASAP7_75t_SL:A | 125 C | 972 | 49 | 14,128 | 581 |

Before the rail checks an arc runs the calibration (4), the nominal rails (40), the sample (200), the two searches (about 550) and the two supply-only searches (about 230), with retries counted. The search rounds hold fewer transients than the workers can take at once, so that part uses the cores less well than the rail checks, which run 13,122 transients an arc. The whole study took 3,052 s for 85,859 transients, which is 0.28 s a transient on one worker. The same command at commit c459a3e, whose report is the one in `reports/noise/bufx4.md`, wrote the same points to every points file and took 3,498 s, with 520 s to 639 s an arc. That report says "with uncommitted changes" because the earlier report files had been removed from the tree and not yet committed. No source file differed from the commit.

CI's study cut (`studies/ci.toml`, one arc at `tt_cold`, 20 sample points and one start for each objective) ran 591 transients in 70 s on 2 workers in the CI run at commit 14f7ff2 (0.24 s a transient on one worker), and in 115 s at commit 4dc4f17 (0.39 s). With the glitch runs (10 sample points) and a start for each objective on each victim edge it runs 1,417 transients: 144 s on 8 workers with the sources of commit 2e468cd, and 495 s on 2 workers in a CI run at commit 030a8b2 while a study held the other six cores.

The probe of the skew range (`studies/skew_probe.toml`, 8 workers) ran 7,637 transients in 412 s at commit 807e2d3, and in 447 s at commit c459a3e with the same result.

## Study of every R arc

`studies/arcs_r.toml` runs the 21 study arcs of the R flavour at `tt_cold` and `tt_hot`, 42 batches, each with the glitch runs and the per-edge searches, and BUFx4 with the supply-only search as well. Its report is `reports/noise/arcs_r.md`, written by `prong noise --study studies/arcs_r.toml --report reports/noise --report-only` from the points files of three runs:

| Run | Commit | Workers | Arcs kept | Transients | Sum of arc times (s) | Wall time | Peak resident memory |
|---|---|---|---|---|---|---|---|
| `prong noise --study studies/arcs_r.toml --report reports/noise --jobs 6`, stopped during its 17th arc | 2e468cd | 6 | 16 | 15,724 | 2,843 | not measured, because the run was stopped | not measured |
| the same with `--victims OAI21xp5_ASAP7_75t_R:A1,MAJx2_ASAP7_75t_R:B --corners tt_cold` | 0dd8d34 | 7 | 2 | 1,880 | 627 | 10 min 28 s | 212 MB |
| the same with `--victims` the other 12 victims | 0dd8d34 | 7 | 24 | 27,068 | 4,522 | 1 h 15 min 24 s | 213 MB |

The first run left 1 point of OAI21xp5_R pin A1 and 50 points of MAJx2_R pin B at -40 C without a value, and MAJx2_R pin C at -40 C was failing many more when it was stopped. The fourth solver rung (design review T15) was added, and those arcs and every arc not yet run were run again with it. The 16 arcs kept from the first run had no failed point, so the fourth rung would never have run for them and their points are what a run of the four rungs gives.

The 42 batches ran 44,672 transients in 7,992 s of arc time, 0 points without a value and 1,621 measured on a retry. An arc took 887 to 1,960 transients and 103 to 469 s. The arcs at -40 C took 23,815 transients and 4,515 s, against 20,857 transients and 3,477 s at 125 C, because their retries and searches run longer (MAJx2_R pin C at -40 C ran 1,960 transients, 294 on a retry, in 467 s). A transient took 1.09 s of one worker in the first run and 1.25 s in the others, about four times the 0.28 s of the BUFx4 study: an xp33 victim's path is slower, and the victim edge placed from twice the span lengthens every transient. At 8 workers the study would take about 1.9 hours, against the plan's 50 minutes as expected and 1.8 hours at the count limits, although no search reached its pass limit.

### With a window for each point

Each point now runs in its own window (design review MR8), and the study ran again at commit 983797b through its job list:

```
prong noise --study studies/arcs_r.toml --jobs-file build/arcs_r_jobs.txt
parallel -j 8 --joblog build/arcs_r_joblog.txt < build/arcs_r_jobs.txt
prong noise --study studies/arcs_r.toml --report reports/noise --report-only
```

| Run | Commit | Batches | Transients | Longer windows | On a retry | Without a value | Sum of batch times (s) | Wall time |
|---|---|---|---|---|---|---|---|---|
| the three runs above, one long window a batch | 2e468cd, 0dd8d34 | 42 | 44,672 | | 1,621 | 0 | 7,992 on 6 to 7 workers a batch | about 1.9 h on 8 workers, worked out from the arc times |
| the job list under `parallel -j 8`, `--jobs 1` a batch | 983797b | 42 | 45,192 | 529 | 1,600 | 0 | 25,350 on 1 worker a batch | 55 min 56 s |

A transient took 0.56 s of one worker, against 1.09 s to 1.25 s with one long window, while eight batches ran at once. For the first six minutes a test of another branch also held two cores. Every search finished. The 529 points that ran again with their window doubled were mostly glitch points of the xp33 victims, whose victim wire takes longer than the margin to come back within 2 % of its level after a large glitch (21 to 56 a batch of AOI22xp33_R, 436 of the 529 in all, and up to 8 delay points of the sample a batch, 93 in all). No point needed four times its window. Every worst and glitch peak of the run agrees with the report before within 0.01 ps and 0.0 mV at that report's decimals, so the searches took the same paths (`reports/noise/arcs_r_rerun.md`).

Four of its batches then ran again one after another with `--jobs 8`, with nothing else on the machine, at commit e320295 (the same study code). Each wrote the same points file and glitch points file, comment lines aside, as in the job list.

| Batch | Transients | `--jobs 1`, eight batches at once (s) | `--jobs 8`, alone (s) |
|---|---|---|---|
| AOI22xp33_ASAP7_75t_R:A1 at -40 C | 983 | 771 | 74 |
| AOI22xp33_ASAP7_75t_R:A1 at 125 C | 974 | 747 | 85 |
| NAND3xp33_ASAP7_75t_R:A at -40 C | 965 | 427 | 71 |
| NAND3xp33_ASAP7_75t_R:A at 125 C | 904 | 423 | 55 |

On one machine of 8 cores the two ways cost about the same: the four batches took 285 s one after another with `--jobs 8`, and 296 s of the machine's time (their batch times over the 8 batches that ran at once) in the job list. A batch with `--jobs 8` leaves workers idle while a search round holds fewer points than workers, and eight single batches at once slow each other down. The job list pays off on a farm, where each batch has a machine or a core of its own.

### Every arc of the L and SL flavours

`studies/arcs_l.toml` and `studies/arcs_sl.toml` run the same 21 study arcs as `studies/arcs_r.toml`, in the L and the SL flavour, with the same sample seed. Both ran whole at commit 04f300e through one job list of their 84 lines, the L lines first, under `parallel -j 7` on cores 1 to 7 while development work (builds, unit tests and the extreme-rail tests of both flavours, 9 min 8 s) held core 0:

```
prong characterise --cells XOR2xp5_ASAP7_75t_L,BUFx4_ASAP7_75t_L,XOR2xp5_ASAP7_75t_SL,BUFx4_ASAP7_75t_SL --corners tt_cold,tt_hot --session-only --jobs 8
prong noise --study studies/arcs_l.toml --jobs-file build/arcs_l_jobs.txt
prong noise --study studies/arcs_sl.toml --jobs-file build/arcs_sl_jobs.txt
cat build/arcs_l_jobs.txt build/arcs_sl_jobs.txt > build/arcs_lsl_jobs.txt
taskset -c 1-7 parallel -j 7 --joblog build/arcs_lsl_joblog.txt < build/arcs_lsl_jobs.txt
prong noise --study studies/arcs_l.toml --report reports/noise --report-only
prong noise --study studies/arcs_sl.toml --report reports/noise --report-only
prong noise --summary --report reports/noise
```

The library records that the side-states section reads came from the first line (8 sessions, 2,268 points, 0 failed, 45 s). The reports were written at commit 9ee7807 from the points files of the run, and the summary over the three flavours from the worst-points files.

| Flavour | Commit | Batches | Transients | Longer windows | On a retry | Without a value | Sum of batch times (s) | From the first batch's start to the last one's end |
|---|---|---|---|---|---|---|---|---|
| L | 04f300e | 42 | 42,145 | 774 | 478 | 0 | 14,220 | 36 min 30 s |
| SL | 04f300e | 42 | 43,402 | 1,032 | 300 | 0 | 13,680 | 37 min 54 s |

The two flavours overlapped for 4 min 15 s, while the last L batches and the first SL batches ran together, and the whole list took 1 h 10 min 9 s. The largest resident set of any process of the run was 145 MB, as `/usr/bin/time -v` gave it. Every batch exited with status 0, every search finished, and no point was left without a value. A batch took 244 s to 464 s in L and 254 s to 427 s in SL, and a transient 0.34 s and 0.32 s of one worker with seven batches at once, against 0.56 s for the R flavour with eight at once. The L and SL paths are faster, so each point's window is shorter (AOI22xp33 pin A1's nominal rising path at -40 C takes 112.5 ps in L and 90.6 ps in SL against 151.2 ps in R), and fewer points ran on a retry (478 and 300 against 1,600); the runs also differ in batches at once, so the two causes are not measured apart. Of the points run again with their window doubled, 772 in L and all 1,032 in SL were glitch points, the victim wire coming back to its level more slowly than the margin after a large glitch, as in the R flavour; 2 in L were delay points. No point needed four times its window.

At zero skew and nominal rails, on every one of the 21 study arcs of each flavour, at both temperatures (42 rows of each report) and on both victim edges, the opposite pattern slows the victim and the same pattern speeds it up (the section "Crosstalk alone at zero skew" of `reports/noise/arcs_l.md` and `arcs_sl.md` gives each arc's figures). The opposite pattern slows by 5.18 % to 35.07 % in L and 5.22 % to 36.30 % in SL, and the same pattern speeds up by 5.39 % to 19.35 % in L and 5.27 % to 18.81 % in SL, against 5.09 % to 33.00 % and 5.44 % to 21.73 % in R.

Each flavour's study takes the side state of the slowest nominal path of its own flavour where the study file names none. It is the same state in the three flavours for every such pin but MAJx2 pin A, which is studied with side inputs (!B * C) in R and (B * !C) in L and SL.

### Every state of two pins

`studies/states.toml` runs AOI22xp33_ASAP7_75t_R pin A1 in its three states and MAJx2_ASAP7_75t_R pin B in its two, at `tt_cold` and `tt_hot`, with `--states`: 10 batches through the job list, `parallel -j 6` on cores 2 to 7 at commit e320295 while a CI run held cores 0 and 1. It took 24 min 22 s of wall time and 5,609 s of batch time for 10,808 transients (0.52 s a transient on one worker), with 187 points run again with a longer window, 447 on a retry and 2 without a value. The library records that its report reads, and that the report of `studies/arcs_r.toml` reads for XOR2xp5_R, came from `prong characterise --cells AOI22xp33_ASAP7_75t_R,MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R,XOR2xp5_ASAP7_75t_R --corners tt_cold,tt_hot --session-only --jobs 8` (8 sessions, 4,676 points, 1 min 47 s). An AOI22xp33 batch took 337 s to 464 s with six batches at once, against 741 s to 806 s with eight at once in the study of every R arc.

## Timed paths

A path at a corner costs one OpenSTA run, which reports both edges and writes both decks, and one ngspice transient an edge on PRONG's step rule (at most 2 ps), so under two seconds on one worker. At OpenSTA's own fixed 0.1 ps step the same transients would take 20 times as many time steps, a figure counted and not run.

| Run | Command | Commit | Path runs | Time (s) | Workers |
|---|---|---|---|---|---|
| CI's paths on the sample, `tt` and `ss` | `prong paths --list tests/cases/paths/ci.toml --jobs 4` | 45ae209 | 8 | 19 | 4 |
| the library's paths at five corners | `prong paths --list tests/cases/paths/library.toml --jobs 5` | 45ae209 | 20 | 46 | 5 |
| CI's timed paths step | `.ci/run` | ca14387 | 8 | 29 | 2 |

The library's paths ran over the whole library built at commit a24e511 (`prong characterise --jobs 5`, 120 sessions, 51,156 points, 0 failed, 1,178 s on 5 workers while other work held the rest of the machine).

## MIS tables

Every run below was at `tt` and `ss` on NAND2xp33, NAND3xp33, AOI22xp33, OAI21xp5 and MAJx2 in the R, L and SL flavours (276 tables: 46 a flavour and corner), with XOR2xp5 of each flavour named as having no pair. The Liberty that each table's far ends meet came from `prong characterise --cells` of those 18 cells `--corners tt,ss --jobs 6` at commit ef98b91 (36 sessions, 19,404 points, 0 failed, 11 min 49 s).

| Run | Command | Commit | Workers | Transients | Wall time |
|---|---|---|---|---|---|
| skew axes | `prong mis --refine` on the 18 cells | the working tree that became b027292 | 7 | 65,199 | 22 min 17 s |
| skew axes again, transition to the last crossings | the same | 7607813 | 6, with a CI run on the other two cores | 65,199, the same axes | 27 min 41 s |
| skew axes, transition between the first crossings (`grids/mis.toml`) | the same | 57bda05 | 6, with a CI run on the other two cores for most of it | 63,437 | 24 min 9 s |
| tables and playback, the first axes | `prong mis` on the 18 cells | b027292 | 6, with a CI run on the other two cores | 35,773 | 13 min 35 s |
| tables and playback (`reports/mis.md`) | the same | eee324b | 8 | 36,032 | 10 min 4 s |

The refinement is the same at both commits where its deck was the same, to the skew, and it is run once when the deck or the grids change; CI simulates only the committed axes. The largest resident set of the table run at eee324b was 228 MB. Its 276 tables took 17,813 transients at `tt` and 18,219 at `ss`, in 1,831 s and 2,063 s of session time. Each cell and corner runs in one session for the grid and one for playback, so its time runs from 16.5 s for NAND2xp33_SL at `tt` to 294 s for AOI22xp33_R at `ss` (2,771 transients, with 20 tables). A transient took 0.05 s to 0.11 s of one worker for the xp33 and xp5 cells, and 0.19 s to 0.24 s for MAJx2.

The plan counted about 5,000 transients a corner for the three flavours on 7 skews by 7 slews. The refined axes hold 11 to 33 skews, 17.5 on average, so a corner takes about 18,000 transients, more than three times the plan's count. CI's step plays back the sample's cells at `tt` and `ss`: AOI22xp33_R, MAJx2_R and NAND2xp33_R have 68 tables on the committed axes, and XOR2xp5_L, BUFx4_SL and INVx1_R have none. At eee324b these came to 8,251 transients, against the plan's 2,500. In the CI rehearsal at b027292 the step ran 8,160 transients in 605 s on 2 workers, against the plan's 5 minutes.

## CI

Command: `env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow taskset -c 0,1 .ci/run` in a fresh clone, with `HOME` an empty folder. The verdict of the sign-off step was `SIGNOFF OPEN sample` in every run below, open only on the planted fault's 'tool:' row. Nothing else ran on the machine during the runs at 4dc4f17 and 2ddb0b5. During the run at 14f7ff2 a study run held cores 2 to 7.

| Step | Time (s), commit 14f7ff2 | Time (s), commit 4dc4f17 | Time (s), commit 2ddb0b5 | Time (s), commit ca14387 | Time (s), commit d88980f | Time (s), commit 7a61c3c | Time (s), commit 98f69ac | Time (s), commit 21f39bb | Time (s), commit bf5adec | Time (s), commit b027292 |
|---|---|---|---|---|---|---|---|---|---|---|
| packages | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tools | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu limit self-test | | | | | | | 0 | 0 | 0 | 0 |
| build (with crate downloads) | 38 | 51 | 56 | 110 | 87 | 102 | 95 | 109 | 97 | 135 |
| tests | 127 | 188 | 347 | 572 | 580 | 717 | 945 | 943 | 1,084 | 1,755 |
| accuracy guard | | | | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| characterise sample | 92 (3,920 edges) | 157 (3,920 edges) | 126 (4,172 edges) | 188 (4,172 edges) | 178 (4,172 edges) | 356 (5,348 edges) | 249 (5,348 edges) | 285 (5,348 edges) | 257 (5,348 edges) | 504 (5,348 edges) |
| mis tables and playback (from b027292) | | | | | | | | | | 605 (8,160 transients) |
| noise study (ci cut, 591 transients until ca14387) | 70 | 115 | 119 | 174 | 405 (1,417 transients) | 367 (1,417 transients) | 250 (1,417 transients) | 250 (1,417 transients) | 260 (1,417 transients) | 414 (1,417 transients) |
| study cut, 8 and 1 workers (98f69ac only) | | | | | | | 742 | | | |
| flavour summary (from bf5adec) | | | | | | | | | 0 | 0 |
| timed paths (8 path runs) | | | | 29 | 24 | 22 | 21 | 23 | 16 | 28 |
| opensta read all | | | | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| yosys map | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 1 |
| sign-off, with every fault entry rebuilt | 80 | 120 | 146 | 262 | 238 | 425 | 401 | 352 | 414 | 579 |
| whole run | 409 | 632 | 796 | 1,337 | 1,514 | 1,991 | 2,704 | 1,972 | 2,140 | 4,048 |

During the run at ca14387 a second CI run of an earlier commit held cores 0 and 1 for most of its time, and other runs of PRONG used cores 4 to 7, so its steps ran slower than on an idle machine. Of its tests step, `tests/paths.rs` took 26 s (it characterises INVx1_ASAP7_75t_R and NAND2xp33_ASAP7_75t_R at `tt` and times the pair path eight times) and `tests/spef.rs` 1 s.

The run at d88980f had the machine to itself. Its study cut has the glitch runs and a search for each objective on each victim edge, and its tests step holds `noise::extreme_rails_converge_for_every_r_arc_at_minus_40`, which runs 8 extreme points on each of the 21 R study arcs at `tt_cold`.

At 7a61c3c the sample holds MAJx2_ASAP7_75t_R, the cell of the second planted fault, at both corners (1,176 more edges), and sign-off rebuilds its sessions for that fault's entry as well. The tests step gained the test of that fault's patch (`tests/faults.rs` took 179 s, as it characterises MAJx2_ASAP7_75t_R at `tt` with the product's binary and the patched one), the build stopped midway in `tests/jobs.rs` and the self-test of `bench/peak_memory.py`. The whole-library sign-off held cores 2 to 7 during the first 8.5 minutes of that run. Sign-off caught the second fault, and its verdict was open only on the first fault's 'tool:' row, as before.

At 98f69ac each study point runs in its own window, and the study cut took 250 s against 367 s at 7a61c3c. That run also had a step that ran the whole cut again with `--jobs 8` (242 s) and with `--jobs 1` (500 s). Both wrote the same points file and glitch points file (1,103 and 312 lines), but the step left the run at 45 minutes, so the check of 8 and 1 workers now runs in the jobs-file test on a batch cut from the study, and the step is gone. The tests step grew with the tests of the jobs file and report step (about 150 s), the window tests and the states tests. The study of every state held cores 2 to 7 during the first 27 minutes of that run. The run at 21f39bb, without that step and with the check of 8 and 1 workers in the jobs-file test, took 1,972 s (33 minutes), with only a build of the library's unit tests beside it in its first minutes, inside the 60 minutes that CI may take on 2 cores.

At bf5adec the tests step holds the extreme-rail tests of the 21 study arcs of the L and of the SL flavour as well as the R flavour's, and the step "flavour summary" writes the summary across flavours again from the committed worst-points files and compares it with the committed one. Nothing else ran on the machine during that run. Its tests step took 1,084 s, against 943 s at 21f39bb, and the whole run 2,140 s (36 minutes).

The run at b027292 adds the step "mis tables and playback", which builds the 68 MIS tables of the sample's cells at `tt` and `ss` on the committed skew axes and plays them back (605 s). During the whole run, a refinement of the skew axes held cores 2 to 7, and every other step ran slower than when the machine was idle: the tests took 1,755 s against 1,084 s at bf5adec, and the whole run 4,048 s. That is more than the 60 minutes that CI may take on 2 cores, so this run does not show that CI keeps inside them; the run at the closing commit of the issue is named in its closing note.

Two later runs at ef98b91, which changed only the summary's code, a comment of `.ci/run` and the README since bf5adec, took 3,403 s and 3,134 s with nothing else on the machine. Their step times were not kept here; every step was slower than at bf5adec, and the cause was not found.

The tests step grew with the tests added since 4dc4f17: the start vectors and leakage ladder of all 24 cells at `tt_cold`, the solver ladders, the jobs file, and `tests/signoff_netlist.rs`, which characterises MAJx2_ASAP7_75t_R and NAND3xp33_ASAP7_75t_R at two corners and runs sign-off twice (112 s of the step). The sample grew by 252 edges on the refined grids of XOR2xp5_ASAP7_75t_L. The same steps took up to 70 % longer at 4dc4f17 than at 14f7ff2, although the machine was otherwise idle then, and the cause was not found. Every run stays well inside the 60 minutes on 2 cores.
