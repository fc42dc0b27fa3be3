Design review
=============

The plan of PRONG was reviewed before any design work, in one round that hunted failures of ordinary operation, of limits and errors, and of budgets, and again after later changes to the solver options and the sign-off hazards. A second reading of the plan added five cases, a review of the study plan five more, a review of the timed paths five more, a review of the study window, job list and states three more, and a review of the MIS tables two more. Each finding is listed below with the fix in PRONG and the test or run that covers it. A finding whose part is not built yet names that part, and its rule stands in ``signoff/pending`` under the key given.

Tests are named as ``FILE::TEST`` under ``tests/`` or ``src/``. You run all of them with ``cargo test --release --locked``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in PRONG
     - Test or run
   * - DR1
     - The planted fault was caught only by chance. Dropping the slowest of three AOI22xp33 states moves the group without ``when`` by 2.6 %, inside the bound, and the entry had no ``build``.
     - high
     - Every pin with side inputs gets a group without ``when`` that holds the greatest delay and transition of its states at every point (``tables::slowest_group``), XOR2xp5 included. The planted fault ``tests/faults/drop_side_state.patch`` leaves the state B out of XOR2xp5 pin A, the state whose loss PRONG's own tables show to move that group furthest at the points that sign-off samples. It is a ``[[fault]]`` entry in ``signoff/sample.toml`` and ``signoff/asap7.toml`` that rebuilds the binary, reruns the XOR2xp5 sessions and names ``arcs``.
     - ``src/tables.rs::greatest_takes_the_larger_in_either_order`` and ``faults::drop_side_state_patch_removes_state_b_of_pin_a``. The faults check of ``signoff run``, with the margin in ``reports/faults.md``. Sign-off does not catch that fault (``sample:faults:drop_side_state``), so a second fault, ``tests/faults/drop_slowest_state.patch``, leaves the state ``(!A * C)`` out of MAJx2_ASAP7_75t_R pin B, which is in CI's sample. Its test is ``faults::drop_slowest_state_patch_lowers_cell_rise_of_pin_b``, and sign-off's faults check catches it on the B to Y rise delays.
   * - DR2
     - Leakage from a ``uic`` transient misses the stack effect (NAND3xp33 with every input low leaks like one off device).
     - high
     - Leakage comes from the DC operating point of every vector, and every cell transient starts from the DC operating point of its first vector. No ``uic`` start is used for a cell.
     - ``operating_points::nand3_all_low_leaks_below_every_one_high_vector`` and ``operating_points::nand3_all_low_leakage_agrees_with_a_settled_transient`` (100 us from 0 V against the operating point, within 5 %). The short ``uic`` run drew 1.87 times the operating point at 1 ns, not the more than twice its test asks, a listed miss (``prong:miss:uic_bias_at_1ns``).
   * - DR3
     - CI did not close on 2 cores with five sample cells at five corners, refinement and the study.
     - high
     - CI characterises its cells at ``tt`` and ``ss`` only and prints the time of each step. Refinement is not built, so CI does not refine. CI runs the study of one arc at one temperature from ``studies/ci.toml``, with the sample cut to 20 points and one start for each objective, and the full pass limit (RS2).
     - ``.ci/run`` step times, written in ``reports/budget.md``.
   * - DR4
     - Yosys could not map the CI library without INVx1 and NAND2xp33.
     - high
     - INVx1 and NAND2xp33 are in CI's sample at both corners, with BUFx4_SL. Yosys's ABC also crashed on INVx1, NAND2xp33 and AOI22xp33 without a buffer, so the sample's buffer is needed as well. ``synth/map.sh`` maps ``synth/designs/adder4.v`` with each library CI writes and fails when a cell outside the library remains.
     - CI's ``yosys map`` step, ``synth::three_kinds_map_the_adder``, ``synth::default_cells_without_buffer_fail`` and ``synth::six_kinds_without_inverter_and_nand_fail``.
   * - DR5
     - A step of a tenth of the input slew gave a 23 % error in the output slew of AOI22xp33 at 320 ps.
     - high
     - The step is a tenth of the smaller of the input slew and the neighbouring point's output transition, and at most 2 ps.
     - ``measurement::halving_the_step_moves_delay_and_slew_little`` at the four table corners of AOI22xp33 at ``tt`` and ``ss``.
   * - DR6
     - At the negative end of the skew sweep the aggressor edge falls before time zero and is silently quiet.
     - high
     - The victim's input edge is placed late enough that the earliest aggressor edge of the sweep starts exactly at the settle, and every stop time follows the latest edge. ``Circuit::check_run`` refuses a switching source that starts before the settle, and a stop time that does not follow the last edge.
     - ``noise::skew_ends_of_an_xp33_victim_start_after_the_settle`` (a 166 ps victim wire, both ends of the sweep, a source 1 fs before the settle refused).
   * - DR7
     - The study's search could neither find nor confirm the worst case.
     - high
     - The search repeats passes until no neighbour is worse (SR5), and the full 6,561-vector rail sweep runs for every BUFx4 arc and temperature at the worst edge, pattern and skew of each objective.
     - The full study run in ``reports/noise/bufx4.md``, which names both worst cases of each arc and temperature and the verdict of each rail check.
   * - DR8
     - Comparing (pin, ``when``) sets with the shipped library fails on a correct recogniser.
     - medium
     - Functions are compared by truth table and states as Boolean conditions over the side inputs. A shipped group without ``when`` on a one-state pin stands for that state.
     - ``recognition::all_cells_match_shipped_liberty`` over 24 cells, with ``recognition::dropped_state_of_aoi22_a1_is_caught`` and ``recognition::dropped_state_of_xor2_a_is_caught``.
   * - DR9
     - The header's template is not each cell's grid, and the SIMPLE RVT FF header differs.
     - medium
     - Each cell's ``index_1`` and ``index_2`` come from its own timing groups. Family files are taken once by content, and a missing cell or table fails.
     - ``header::header_ff_r_one_cell_per_family``, ``header::missing_cell_fails_naming_it`` and ``header::cell_without_tables_fails_naming_it``.
   * - DR10
     - Refinement had no bound on its size.
     - medium
     - Refinement adds a midpoint to an axis only where interpolation misses ngspice by more than half of sign-off's bound there. No axis grows past ten points, and a refinement that still grows after 30 passes is stopped.
     - ``src/refine.rs::an_interval_just_past_half_the_bound_gains_its_midpoint`` and ``an_axis_stops_at_ten_points_and_keeps_the_worst_intervals``.

Review of later changes
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in PRONG
     - Test or run
   * - DR11
     - The leakage ladder accepted an answer reached through ngspice's transient operating point (122 uA from VDD for MAJx2_R at -40 C).
     - high
     - A rung is accepted only with no transient operating point, balanced source currents, input currents below 1 nA and outputs within 10 % of their rail (``tables::accept_operating_point``).
     - ``operating_points::maj_cold_with_kit_resistors_refuses_the_transient_start``, ``operating_points::maj_cold_rungs_agree_on_the_converted_netlist`` and ``src/tables.rs::operating_point_checks``. On PRONG's netlist the pivtol rung now reaches a true DC answer for this vector, so its test stands as a listed miss (``prong:miss:maj_cold_pivtol_accepted``).
   * - DR12
     - ``abstol=1e-9`` alone did not converge MAJx2_R at -40 C.
     - high
     - Every timing run uses ``.option klu abstol=1e-9``, and the study ``.option noopiter klu abstol=1e-9`` with a retry ladder (T6).
     - ``operating_points::start_vectors_solve_at_tt_cold`` on INVx1, NAND2xp33, AOI22xp33 and MAJx2, and ``noise::extreme_rails_converge_for_every_study_arc`` on the three BUFx4 study arcs at ``tt_cold`` with four extreme rail vectors on each edge, and ``noise::extreme_rails_converge_for_every_r_arc_at_minus_40``, ``..._l_arc_...`` and ``..._sl_arc_...`` with the same vectors on the 21 study arcs of each flavour.
   * - DR13
     - The planned 'tool:' row for sign-off at -40 C rested on a netlist difference.
     - high
     - Sign-off raises every resistor below 0.05 Ohm to 0.05 Ohm in the file of the ``netlist`` key as well, so that key cannot give it the kit's own values. With PRONG's converted netlist, NAND3xp33_ASAP7_75t_R at ``tt_cold`` runs every transient in sign-off and is judged on it. MAJx2_ASAP7_75t_R fails there on both netlists and stands in ``signoff/pending`` under its ``run`` item with a 'tool:' reason.
     - ``signoff_netlist::converted_netlist_gives_kit_delays_at_tt`` (sign-off's values on the two netlists of both cells at ``tt`` agree within 0.05 ps or 0.5 %) and ``signoff_netlist::hand_deck_matches_cold_liberty`` (a deck written by hand for MAJx2_ASAP7_75t_R at ``tt_cold``, A rising with B high and C low, 40 ps and 11.52 fF, against the written table).
   * - DR14
     - The VDD leakage reading depends on the solver.
     - medium
     - Leakage is the power drawn from all sources. The comparison of a rung with the default solver at the nearest temperature is not built yet.
     - ``src/tables.rs::operating_point_checks``. Not built: ``prong:leakage:nearest_temperature``.

Second reading of the plan
--------------------------

These cases were found by reading the plan. Each holds for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in PRONG
     - Test or run
   * - SR1
     - Study delay did not say which output crossing counts. A late opposite aggressor pulls a rising victim wire back, the receiver output crosses three times, and a first-crossing measure reports almost no slowdown at the worst alignment.
     - high
     - Study delay runs from the victim input's 50 % crossing to the last crossing of the receiver output in its final direction (``meas ... fall=last`` or ``rise=last``), at the middle of the receiver's own rails. The number of crossings is counted over the whole transient, and a point with more than one is flagged in its points file.
     - ``noise::receiver_output_crossing_three_times_runs_to_the_last`` runs the study's own measure statements on an output that crosses at 150, 170 and 200 ps: 90.0 ps and three crossings, flagged.
   * - SR2
     - Glitch is reported for a quiet victim, but every planned study run switches the victim.
     - high
     - The glitch runs hold the victim input low and high against both aggressor edges: the four cases at nominal rails, a fixed-seed sample of rail vectors (40 in ``studies/arcs_r.toml``), and a search for the largest peak at the receiver input and at its output at each quiet level. The peaks are given in mV and as a share of the receiver's own VDD, with the case that causes each, and an unfinished glitch search fails the study like a delay search.
     - ``src/noise/glitch.rs`` tests (a garbled or missing glitch points file fails with its line, the largest of unequal peaks in both orders at both levels), ``noise::unfinished_searches_and_failed_rail_checks_are_faults``, CI's study cut, and the study of every R arc in ``reports/noise/arcs_r.md``.
   * - SR3
     - Timing and study runs accepted a start reached through the transient operating point, which only leakage runs refused.
     - high
     - The log parser fails any point whose log shows the transient operating point, in every session that PRONG runs.
     - ``src/ngspice.rs::transient_operating_point_fails_the_point``, ``operating_points::maj_cold_with_kit_resistors_refuses_the_transient_start`` and ``operating_points::joint_session_with_kit_resistors_blames_each_vector_alone``.
   * - SR4
     - The proof of the crosstalk SDF passes with the delta missing or of the wrong sign, because a 10 % path limit is wider than most deltas.
     - high
     - Not built yet. The delta itself must be compared with ngspice's coupled minus quiet delay, sign included, for slowdown and speedup on each edge.
     - Not built: ``prong:sdf:crosstalk``.
   * - SR5
     - Three single-factor moves cannot reach the worst point from most starts.
     - high
     - Passes repeat until no neighbour is worse, at most ``max_passes`` (10) from each start. A search at that limit is unfinished, and the study command fails. The BUFx4 rail check fails when any vector is worse than the search's worst.
     - ``src/noise/search.rs::search_pass_limit`` (limits just past and just at the moves needed), ``noise::unfinished_searches_and_failed_rail_checks_are_faults``, and the full study run in ``reports/noise/bufx4.md``.

Review of the study plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in PRONG
     - Test or run
   * - RS1
     - A neighbour whose operating point fails gets no value, so the search would report a finished worst, and a rail check would pass over a vector that never converged.
     - high
     - A failed neighbour is listed with its rails in the search's record, never becomes a move, and makes the search unfinished. A rail check fails on any failed vector. Every failed point is a row of the points file with its reason, and the report lists it.
     - ``src/noise/search.rs::search_with_a_failed_neighbour`` and ``rail_check``, ``noise::unfinished_searches_and_failed_rail_checks_are_faults``, and the full study run in ``reports/noise/bufx4.md``.
   * - RS2
     - Cutting every count to a tenth would leave CI one pass, so its arc would end unfinished at almost every landing.
     - high
     - ``studies/ci.toml`` cuts the sample to 20 points and the starts to one for each objective, and keeps the pass limit of 10. ``prong noise`` exits with status 1 when an arc ends unfinished, so CI's step fails.
     - CI's ``noise study (ci cut)`` step, timed in ``reports/budget.md``.
   * - RS3
     - The budgets did not close: one arc can need 1,904 transients, a point has 28 neighbours, and xp33 victims run longer.
     - medium
     - Measured points are never run again, a skew move at a quiet pattern is not made (20 neighbours there, 28 elsewhere), and the budget is written from measured times.
     - ``src/noise/search.rs::search_shares_measurements`` and ``neighbour_counts``. The batch times of every study arc of the three flavours, xp33 victims included, are in ``reports/budget.md``.
   * - RS4
     - A floating victim wire has no DC solution at -40 C, and a 1 TOhm tie sits at 0.307 V through the receiver's gate tunnelling.
     - medium
     - The second opinion of the glitch replaces the victim driver of the study's own glitch deck by 1 GOhm to its ground and runs it at ``tt_cold``, against Cc·ΔV/(Cc + Cground) with the wire's capacitance and the receiver's input capacitance, as PRONG measures it for the Liberty, in Cground.
     - ``noise::floating_victim_wire_matches_charge_sharing``: 229.8 mV against 2 fF · 0.7 V / (2 + 3.691 + 0.535) fF = 224.9 mV, within the test's 10 %. The driven victim at the same point has 57.5 mV.
   * - RS5
     - Patterns named from the source edges swap "same" and "opposite" on inverting arcs.
     - medium
     - Edge and pattern are defined at the wires (``Pattern::aggressor_levels``), and the victim's input edge follows from the sense of its studied state, so "opposite" always means wires that switch opposite ways.
     - ``noise::aligned_opposite_slows_and_same_speeds_up`` on BUFx4_ASAP7_75t_R and NAND3xp33_ASAP7_75t_R pin A at ``tt_hot``.

Review of the timed paths
-------------------------

These findings were made on the timed paths, the per-edge search, the skew past the span, the accuracy guard and the second planted fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in PRONG
     - Test or run
   * - TR1
     - ``write_path_spice`` ends its deck in a 1e-4 Ohm resistor to the output port and puts no capacitor there, while OpenSTA times the path with ``set_load 10``. On two AOI22xp33_R cells about 120 ps of a 143 ps path is the load, so every path would miss 10 %.
     - high
     - ``prong paths`` adds one capacitor on the output port, of the value that the path file's ``set_load`` gives OpenSTA, with the corner's temperature, the timing options and PRONG's step rule. A deck of OpenSTA's that already loads the output port is refused, so the load is never doubled.
     - ``paths::pair_passes_the_gate_with_one_load_on_its_output`` (exactly one capacitor on ``y`` outside every subcircuit, ``cload y 0 10f``, and none in OpenSTA's own deck). ``src/paths.rs::path_deck_adds_one_load_the_corner_and_the_measure`` and ``path_decks_that_differ_from_the_path_file_are_refused``.
   * - TR2
     - The per-edge search kept the edge move. On NAND3xp33_R pin A at 125 C the falling victim is worse in all 46 pairs that differ only in edge, so the rising search moves to the falling edge in its first pass and the rising edge has no worst. The glitch search has the same flaw through its level move.
     - high
     - A delay search never moves the victim edge, and a glitch search never moves the quiet level. Each objective starts once on each edge (or level) from the sample's worst point there, and both run in lockstep, so a point has 27 neighbours (19 at a quiet pattern, 17 for a glitch point) and the four delay searches take at most 1,080 transients.
     - ``src/noise/search.rs::a_search_for_one_edge_stays_on_it`` (a rising start whose falling neighbours are all worse ends rising, and no falling point is measured) and ``a_glitch_search_for_one_level_stays_on_it``, ``neighbour_counts``. The study of every R arc in ``reports/noise/arcs_r.md``, where the rising slowdown search of BUFx4_R at 125 C ends at +37.28 ps (opposite, skew +27.6 ps at the end of the span, VDD 0.9 0.9 1.1 0.9, ground 0.1 0.1 0 0.1), the point that a review draw with seed 4242 had found above the +37.20 ps of the falling edge in ``reports/noise/bufx4.md``.
   * - TR3
     - Skew moves past the span broke the settle rule. On NAND3xp33_R at 125 C the first step past -139 ps starts the aggressor at 15 to 34 ps, before the 50 ps settle, so every such neighbour is refused and the arc ends unfinished.
     - medium
     - The skews run to twice the span in steps of the span's own size. The nominal runs and the sample keep to the span, and a search steps one skew further out only from a point at an end of the span or past it. Since each point has its own window (MR8), the earlier of its two edges starts at the settle and the other follows at the skew, so no edge starts before the settle at any skew. The placement from twice the span that every point once shared is kept as the check of the own window.
     - ``src/noise/search.rs::skew_moves_go_past_the_span_only_from_its_ends`` and ``a_worst_at_the_end_of_the_span_is_bracketed`` (a worst past the span, one inside that never moves on, and the limit at twice the span). ``noise::a_worst_past_the_span_of_nand3_is_bracketed_after_the_settle`` places every point that a search walking to twice the span asks for on NAND3xp33_R pin A at ``tt_hot`` and checks that each starts after the settle. ``noise::skew_ends_of_an_xp33_victim_start_after_the_settle`` does the same for all 17 skews of an xp33 victim.
   * - TR4
     - The accuracy guard meets ``asap7:arcs:MAJx2_ASAP7_75t_R/tt_cold/run``, a true 'tool:' row that the project cannot clear, so every landing would fail, and a ``prong:`` key that no row uses would never act.
     - high
     - ``.ci/run`` keeps the keys of the accuracy gates in one array (``*:arcs``, ``*:reference`` and ``prong:consumer:timed_paths``). Its "accuracy guard" step runs ``prong pending`` on ``signoff/pending`` and on the log of the tests step, and fails on a row under any key unless the reason starts with ``tool:`` and names stand-in tests that passed in that log.
     - ``src/pending.rs::plain_row_fails_tool_row_with_passed_stand_in_passes``, ``tool_rows_without_a_passed_stand_in_fail``, ``keys_just_outside_a_gate_are_not_under_it`` and ``every_violation_is_reported_in_either_order``. CI's accuracy guard step, where the MAJx2_R row passes on ``signoff_netlist::hand_deck_matches_cold_liberty``.
   * - TR5
     - The counts were off. XOR2xp5 in both states makes 21 study arcs a flavour, 126 batches and at most 262,584 transients, and the timed paths at OpenSTA's fixed 0.1 ps step would add about 20 minutes to CI.
     - low
     - The path decks run on PRONG's step rule, a tenth of the smallest slew that OpenSTA reports on the path and at most 2 ps, with one path checked at half the step. The study counts are corrected in the plan. ``studies/arcs_r.toml`` holds the 21 study arcs of the R flavour (XOR2xp5 in both states of each pin), 42 batches at two temperatures.
     - ``paths::half_the_step_moves_the_path_delay_by_less_than_half_a_percent`` (the pair path at ``tt``: 0.0016 % rising and 0.0052 % falling). CI's timed paths step time in ``reports/budget.md``. The study of the R flavour in ``reports/noise/arcs_r.md`` and ``reports/budget.md``: 42 batches, 44,672 transients in 7,992 s of arc time on 6 and 7 workers, 887 to 1,960 transients an arc.

Review of the study window, the job list and the states
-------------------------------------------------------

These findings were made on the window of each study point, the job list for a farm, the study of every state and CI's worker count.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in PRONG
     - Test or run
   * - MR8
     - A window whose stop time took the largest slowdown met so far would follow the order in which workers finish, so a batch run with ``--jobs 8`` and with ``--jobs 1`` would run different windows, reruns and counts.
     - medium
     - Each point runs in its own window. The earlier of its two input edges starts at the settle and the other follows at the skew. The transient stops after the later edge by the slower nominal path delay, the largest slowdown of every point measured before the point's stage began, and a margin of the whole input edge and twice the slower receiver output tail of the calibration. The stages run in a fixed order, so the bound does not depend on the workers. A point whose receiver output (or, for a glitch point, whose victim wire) lies more than 2 % of its swing from its final level at the stop time measures nothing and runs again with its window doubled, then four times as long, and then has no value.
     - ``src/noise/sweep.rs::window_follows_the_later_edge_and_the_slowdown_so_far``, ``an_unsettled_point_runs_again_with_its_window_doubled`` (2.1 % runs again, 1.9 % and 2 % do not, one unsettled at four times fails) and ``a_missing_or_garbled_gap_fails_and_a_failed_run_is_not_widened``. ``noise::a_point_gives_the_same_delay_in_its_own_window_and_at_the_fixed_placement`` (NAND2xp33_R pin A at ``tt_hot``, a rising and a falling victim on noisy rails, within 0.001 ps) and ``noise::a_short_window_runs_again_and_one_unsettled_at_four_times_fails``. ``noise_jobs::a_jobs_file_line_runs_its_batch_and_report_only_writes_its_row`` runs a batch cut from CI's study (``tests/cases/noise/batch.toml``) with ``--jobs 1`` and then ``--jobs 8``, and both write the same points file and glitch points file. CI's whole study cut wrote the same points with ``--jobs 8`` and ``--jobs 1`` in the CI rehearsal of ``reports/budget.md``. Four batches of ``studies/arcs_r.toml`` run with ``--jobs 8`` wrote the same points files as with ``--jobs 1`` (``reports/budget.md``).
   * - MR9
     - ``nproc`` ignores a container's CPU quota, so a runner with 2 CPUs on a large host would start one ngspice per host thread.
     - low
     - ``.ci/run`` works out its worker count once, as the smaller of ``nproc`` and the CPU quota of its own cgroup and each parent (cgroup v2 ``cpu.max`` and v1 ``cpu.cfs_quota_us``, rounded up), prints it, and gives it to the tests, the sample's characterisation, the study cut and the timed paths.
     - CI's step "cpu limit self-test" (``.ci/cores_test`` on the made-up cgroup files of ``tests/cases/cores/``). CI's step times on 2 cores in ``reports/budget.md``.
   * - MR10
     - The study of every state judged one slowest state for both edges, but the group without ``when`` takes the slowest state per edge and point. The nominal path of XOR2xp5_R pin A at -40 C is slower in state !B on the rising edge (127.24 ps against 119.08 ps) and in state B on the falling edge (104.83 ps against 91.99 ps).
     - low
     - ``prong noise --states`` studies each sensitising state of a pin as its own arc. Where a report holds two or more states of one pin, its section "Side states" names, for each temperature and victim edge, the state that the group without ``when`` of PRONG's own library carries at the table point nearest the study's load and input slew, and says whether that state is also the one with the worst slowdown and the one with the worst speedup. A state that does not sensitise its pin is refused before any run.
     - ``src/noise/states.rs::carried_state_is_the_slowest_of_each_edge_in_either_order``, ``worst_state_in_either_order``, ``nearest_index_either_side_of_a_midpoint``, ``comparison_judges_each_edge_against_the_record`` and ``a_named_state_is_found_or_refused_by_cause``. ``states::one_state_pins_study_exactly_that_state`` and ``states_that_do_not_sensitise_are_refused_before_any_run``. The section in ``reports/noise/arcs_r.md`` (XOR2xp5_R pins A and B) and ``reports/noise/states.md``.

Review of the MIS tables
------------------------

These findings were made on the plan's multi-input switching tables before they were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in PRONG
     - Test or run
   * - MR4
     - Where either input alone switches the output, the output follows the earlier input. Timed from the later one, NAND2xp33 rising (both inputs falling) shrinks from 27.09 ps at zero skew to 5.57 ps at 40 ps and goes negative beyond, and never tends to a single-input arc. XOR2xp5 has no pair at all, since two inputs that switch together leave its output where it was, so its playback would fail at every landing.
     - high
     - ``mis::switching_pairs`` classifies each pair, side state and direction from the truth table: ``either`` where each input alone gives the final output, ``both`` where neither does. A double switch that leaves the output where it was gets no table, so XOR2xp5 has none, and the report names it. ``Pair::reference`` times an ``either`` pair from the earlier input and a ``both`` pair from the later one, and ``Pair::far_arc`` names the single-input arc that each end of the skew axis must meet (the earlier input with the other at its start, or the later input with the other already switched).
     - ``src/mis.rs::reference_input_on_nand2_in_both_directions_and_both_orders``, ``nand2_has_one_pair_a_direction_and_both_classes``, ``xor2_has_no_pair`` and ``pairs_of_the_five_kinds_are_counted``. ``mis::reference_input_in_both_directions_and_both_orders`` (ngspice on NAND2xp33_R at ``tt``: at 60 ps of skew in either order the delay from the reference input lies within the bound of the delay at 300 ps on the same side, where timing from the other input would move it by 60 ps). ``mis::table_point_matches_the_hand_deck`` (B 40 ps after A, both falling, against ``tests/cases/mis/nand2_r_tt_fall_skew40.sp``). NAND2xp33_R's zero-skew figures in ``reports/mis.md`` (run at commit eee324b): at ``tt``, 20 ps and 2.88 fF, both inputs falling raise Y 28.54 ps after them, against 48.38 ps for A alone with B high and 47.70 ps for B alone with A high; both rising lower it in 39.01 ps, against 35.50 ps and 36.68 ps. The same report names XOR2xp5 of each flavour as having no pair. Every one of its 276 tables met its far ends and its playback.
   * - MR7
     - The MIS budget counted one flavour, and CI's MIS step had no row.
     - low
     - The budget counts the three flavours at ``tt`` and ``ss``, and CI's step "mis tables and playback" has its own row in the CI table.
     - ``reports/budget.md``, section "MIS tables": the run at commit eee324b took 17,813 transients at ``tt`` and 18,219 at ``ss`` for the 276 tables of the three flavours, more than three times the plan's 5,000, because the refined skew axes hold 17.5 skews on average against the plan's 7. CI's step runs the sample's 68 tables, 8,160 transients in 605 s on 2 workers in the rehearsal at commit b027292, against the plan's 2,500 transients and 5 minutes. The row of that step in the CI table.

Found while testing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix in PRONG
     - Test or run
   * - T1
     - The kit marks shorts as 10 uOhm resistors (251 in each flavour's netlist, the next smallest being 31 mOhm). Their 1e5 S stamps move the VDD current by picoamperes through round-off, so NAND3xp33 and MAJx2 leakage failed the 1 pA balance on every rung, and MAJx2 at -40 C fell back to the transient operating point.
     - high
     - The netlist stage writes every resistor below 1 mOhm as a zero-volt source. Every rung of MAJx2 at -40 C then converges within 1 % of the others.
     - ``src/netlist.rs::joins_resistor_nodes_and_classifies_ports`` and ``operating_points::maj_cold_rungs_agree_on_the_converted_netlist``.
   * - T2
     - ngspice buffers its standard output into a file but not its standard error, so a failure message landed ahead of the point that caused it and was blamed on the point before.
     - high
     - ngspice runs under ``stdbuf -oL``, so both streams keep their order in the log.
     - ``operating_points::joint_session_with_kit_resistors_blames_each_vector_alone``.
   * - T3
     - With KLU, the start of INVx1_ASAP7_75t_L at ``tt`` with A high prints ``Warning: singular matrix`` and dynamic gmin stepping then solves it. The parser failed every point of that edge.
     - medium
     - A singular matrix is accepted only when gmin or source stepping starts on the next line. Any other singular matrix still fails its point.
     - ``src/ngspice.rs::singular_matrix_passes_only_when_stepping_takes_it_up`` and ``operating_points::gmin_stepped_start_matches_the_sparse_solver`` (same delay, slew and supply charge as the sparse solver, which needs no stepping).
   * - T4
     - The energy of an edge was cut short when the transient stopped at 95 % of the output swing, because a slow input edge still draws short-circuit current after that.
     - medium
     - Each transient runs until its input edge is over and the output has passed 99 % of its swing. The load's charge is taken off as the load capacitance times VDD times the output's measured swing.
     - ``measurement::inverter_supply_energy_is_the_load_cv2`` (200 fF on INVx1_R at ``tt``, VDD times the supply charge within 3 % of C·VDD², the falling edge near zero) and ``src/tables.rs::internal_energy_takes_the_load_only_from_a_rising_output``.
   * - T5
     - Yosys 0.69 keeps one ABC process for several runs and waits for its prompt. Under ``cargo test`` with ``TERM`` unset or ``dumb``, as in CI, it waited forever after the second ABC run of a mapping that was to fail, so CI never ended.
     - medium
     - ``synth/map.sh`` runs Yosys with ``TERM=xterm``, and a limit of 600 s on each Yosys run turns any hang into a failure that names the library.
     - ``synth::hung_yosys_fails_at_the_limit``. ``tests/synth.rs`` under ``env -i`` on two cores hung at every try before the change and passed three times in a row after it.
   * - T6
     - In the coupled paths at -40 C, KLU stops at a singular matrix for some rail vectors (BUFx4_ASAP7_75t_R, falling victim, stages at VDD 0.9, 1.1, 0.9, 1.0 and grounds 0.05, 0, 0, 0.1 of VDD, on the node ``xstage4.n_m3_d``). Gmin and source stepping fail as well, and ngspice's transient operating point then fails too. The sparse solver and KLU with ``pivtol=1e-20 pivrel=1e-5`` both converge, to 83.9058 ps. In the first whole run, which had no remedy, 58 transients of that arc had failed by the middle of its first rail check, which fails on any failed vector.
     - medium
     - A study point that fails is run again with ``.option noopiter abstol=1e-9`` (sparse), then with ``.option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5``, as ``retry_options`` in the study file. Each rung refuses a transient start as before. The points file records the rung that served, and a point that fails every rung has no value.
     - ``noise::retry_rungs_agree_where_the_study_options_fail`` runs three points of the whole study that the study's own options did not solve: each fails there, and the two retry rungs give the same delays (73.457, 102.425 and 115.974 ps). The full study run in ``reports/noise/bufx4.md`` gives the count of points measured on a retry and of points left without a value.
   * - T7
     - The first whole study run stopped at BUFx4_ASAP7_75t_R at ``tt_hot``: the victim edge was placed so that the earliest aggressor edge started exactly at the settle, and rounding then put that edge a fraction of a femtosecond before it, which the deck builder refused (DR6).
     - low
     - The victim edge is placed on a whole femtosecond, one femtosecond past the least start that keeps every aggressor edge after the settle.
     - ``noise::skew_ends_of_an_xp33_victim_start_after_the_settle``, which places four sets of awkward decimal crossings over every skew and fails on the earlier placement.
   * - T8
     - The skews reach from minus to plus the victim wire's transition at nominal rails. With a slow victim driver and a fast aggressor driver the wires cross together later than at nominal rails, so the worst slowdown of BUFx4_ASAP7_75t_R at ``tt_cold`` lies at the end of that range (+43.42 ps at +22.3 ps).
     - low
     - None in the study, whose range is the plan's. The report marks a worst case at the end of the range, and ``studies/skew_probe.toml`` runs the same arc with skews twice as far in steps of the same size.
     - The probe in ``reports/noise/skew_probe.md`` (commits 807e2d3 and c459a3e, the same result) found +43.75 ps at +27.9 ps, 0.33 ps more than the study, and its rail check passed.
   * - T9
     - The skew probe wrote its histograms into ``reports/noise`` under the same names as the BUFx4 study's (victim and corner only), so the committed histograms of BUFx4_ASAP7_75t_R at ``tt_cold`` were the probe's while ``bufx4.md`` described the study's sample.
     - medium
     - Histogram files lead with the study's name. Both studies were run again at commit c459a3e into the same folder, and every points file of the BUFx4 study came out identical to the run at ddf662b.
     - ``src/noise/document.rs::report_names_every_arc_and_its_files``, which writes a second study into the same folder and checks that the first study's file is unchanged.
   * - T10
     - The first build at ``tt_cold`` left two cells out. The KLU start of XOR2xp5_ASAP7_75t_R with A and B high stops at a singular matrix on ``n_b_3``, gmin and source stepping fail and the transient operating point fails, so 98 points of pin A falling and pin B falling failed, and so did pin A's falling edge in the pin-capacitance session. The same operating point converges with KLU when the sources are written as numbers instead of parameters, so the failure turns on rounding and no option set converges every case. AOI22xp33_ASAP7_75t_R with every input high failed every leakage rung: the default solver and ``klu`` reached an answer only through the transient operating point, with VDD at -2 pA and VSS at -294 pA, which does not balance, and ``noopiter`` and ``pivtol`` failed outright.
     - high
     - The timing runs climb a ladder of two rungs. A block with a failed point runs again on the sparse solver (``.option sparse abstol=1e-9``), and each served point replaces the failed one, with the rung written as a comment on the cell in the Liberty. The pin-capacitance session takes a failed edge from the same session run on the sparse solver. The leakage ladder gains a last rung, ``tempstep``, which solves the operating point at 25 C and sweeps the temperature to the corner's in 5 C steps, each from the one before, on the default solver. Its last point is a DC solution with no transient start.
     - ``operating_points::timing_ladder_serves_the_cold_xor_start_on_the_sparse_solver`` (KLU refuses both points, the sparse rung serves them, and on the rising edge the two solvers agree within 0.0001 ps). ``operating_points::capacitance_ladder_serves_the_cold_xor_start_on_the_sparse_solver``. ``operating_points::temperature_step_rung_agrees_with_the_default_solver_at_tt_cold`` (the rung serves the all-high vector at 2.019 pW, and on the 13 vectors that both solve it lies within 10 % of the default solver). ``operating_points::start_vectors_solve_at_tt_cold`` and ``leakage_vectors_pass_the_ladder_at_tt_cold`` over all 24 cells.
   * - T11
     - OpenSTA 3.1.0's ``write_path_spice`` stopped with "Error: 1605 The subkct file ... is missing definitions for", followed by capacitor values and ``.ends``, when it was given the cells as the sessions simulate them, each parasitic net a subcircuit instance. It takes the line after an instance inside a subcircuit for part of that instance.
     - medium
     - ``netlist::flat_subckt`` writes each cell as one subcircuit with every parasitic element in place (elements and nodes of the k-th instance take the suffix ``_xk``), and refuses a made-up name that meets another. The path run gives OpenSTA those subcircuits.
     - ``src/netlist.rs::flat_subckt_writes_the_parasitics_in_place`` and ``flat_subckt_refuses_names_that_meet``. ``paths::flat_cell_simulates_as_the_cell_netlist`` (NAND2xp33_R, B rising, 26.2932 ps from both netlists).
   * - T12
     - With ``sta_cond_default_arcs_enabled 0``, OpenSTA 3.1.0 disables every group without ``when`` in a cell that has any conditional group, not only where the same pins have one. OAI21xp5's A1 and A2 have one state each and no ``when``, as the shipped library writes them, so they lost their only arc and OpenSTA found no path through ``lib_r`` and ``lib_sl``.
     - high
     - ``sta/timed_paths.tcl`` leaves the variable at 1. Under case analysis OpenSTA 3.1.0 already disables a pin's group without ``when`` once the constants decide its conditional groups, and times the group whose ``when`` matches.
     - Every path of ``tests/cases/paths/library.toml`` is timed at every corner (``reports/timed_paths.md``). The second calculation of every run finds each stage's delay in its matching group.
   * - T13
     - OpenSTA 3.1.0 merges into an output pin the slews of the edges that it holds disabled by a constant, both those from a held pin and the conditional groups whose ``when`` the constants make false. On ``lib_mixed`` with a falling input at ``tt``, XOR2xp5_L's output slew read 108.9 ps, where its matching group gives 61.1 ps and ngspice 58.0 ps, and the path read 378.79 ps against ngspice's 339.72 ps (+11.5 %). The part from held pins is the leak that OpenSTA pull request 401 ("dcalc: no slew merge for constant disabled arcs") removes upstream.
     - high
     - ``sta/timed_paths.tcl`` disables every cell edge that OpenSTA reports disabled by a constant before it times the path, so delay calculation sees the same arcs as the search. The delay before that step is kept and reported as OpenSTA's delay as it stands.
     - The "as is" columns of ``reports/timed_paths.md``. ``lib_mixed`` falling at ``tt`` then reads 356.23 ps (+4.86 %).
   * - T14
     - At ``tt_cold`` the falling start of ``lib_mixed``, where every stage has its own supplies as ``write_path_spice`` writes them, found no operating point with KLU or the sparse solver. Gmin and source stepping failed, and so did ngspice's transient operating point.
     - medium
     - Path decks climb a ladder of three rungs: KLU, the sparse solver, and KLU with ``pivtol=1e-20 pivrel=1e-5``. Each rung refuses a transient start, and the rung that served is in the report.
     - ``paths::every_rung_of_the_path_ladder_gives_the_same_delay`` (the pair path at ``tt``, both edges, the three rungs within 0.01 ps). ``lib_mixed`` at ``tt_cold`` in ``reports/timed_paths.md``.
   * - T15
     - At ``tt_cold`` the study of every R arc met starts that each of its three rungs reached only through the transient operating point, with singular matrices reported inside the aggressor receiver (``xstage4.n_y_16``) and the victim driver. The extreme-rail test failed on 2 of 8 points for XOR2xp5_R pin A with B high, pin B with A high and MAJx2_R pin C, and the first run of MAJx2_R pin B left 50 points without a value and its searches unfinished.
     - high
     - The study's ladder gains a fourth rung, ``.option klu abstol=1e-9 rshunt=1e11``, which ties every node to ground through 100 GOhm. With 1 TOhm the falling start of MAJx2_R pin C still failed. The arcs whose points had failed were run again with the four rungs, and an arc without a failed point is the same on either ladder, because a later rung runs only for a point that every earlier rung failed.
     - ``noise::retry_rungs_agree_where_the_study_options_fail`` (the fourth rung within 0.0001 ps of the second and third on three BUFx4_R points at ``tt_cold`` that the study's own options fail) and ``noise::extreme_rails_converge_for_every_r_arc_at_minus_40`` (all 21 arcs, 8 points each). The retried points of ``reports/noise/arcs_r.md``.

   * - T16
     - The first MIS tables measured the output transition between the last crossings of the slew thresholds. Where the later input's edge came just after the output had passed the far threshold, it kicked the output back over it, so the last crossing jumped with the skew. Refinement then split intervals down to 1.25 ps without meeting linear interpolation: 85 intervals were left, all in the transition, 27 of them with a midpoint outside the whole bound (OAI21xp5_ASAP7_75t_R at ``tt``, A1 and A2 rising at 5 ps: 48.89 ps at 52.5 ps of skew and 42.08 ps at 53.125 ps). Playback at its fixed points passed every table, so it did not see them.
     - high
     - The transition runs between the first crossings of the slew thresholds, as in the arc session, which gives 42.08 ps at both skews. Refinement names, for every interval it leaves missing, its midpoint's share of the whole bound in delay and transition, in the comments of ``grids/mis.toml``, and the report lists them. The jump does not go away: the kick can also come just before the output's first crossing of the far threshold. Refinement at commit 57bda05 still left 98 intervals, all in the transition, and 28 of them (24 tables) beyond the whole bound, the worst 1.55 of it on OAI21xp5_ASAP7_75t_R. A trial split down to 0.3125 ps still gave 1.51. This is not mended. It stands in ``signoff/pending`` as ``prong:miss:mis_transition_jump``.
     - ``src/mis.rs::a_midpoint_just_past_half_the_bound_misses`` (the shares). ``mis::transition_between_two_skews_of_a_committed_axis_meets_the_midpoint``, a listed miss that fails (42.09 ps at 51.875 ps of skew against 45.35 ps interpolated, bound 2.10 ps). The section "Intervals that refinement left" of ``reports/mis.md``.
   * - T17
     - The skew grid file wrote each skew with one decimal, and refinement splits intervals down to 1.25 ps and below, so two skews of one axis could read back equal and the file was refused as not increasing.
     - medium
     - Skews are written with every digit of their value, and refinement splits no interval narrower than 2.5 ps.
     - ``src/mis.rs::the_skew_file_reads_its_text_and_names_the_refine_command`` (an axis with 112.6171875, 112.63671875 and 112.65625 ps reads back exactly).
