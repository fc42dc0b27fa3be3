// Operating points of leakage and timing starts

use prong::characterise::{self, Kit};
use prong::config::{self, Corner};
use prong::logic::{self, Logic};
use prong::netlist::FlatCell;
use prong::ngspice::RunFolder;
use prong::plan;
use prong::tables::{self, LeakageState};
use std::path::{Path, PathBuf};
use std::time::Instant;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn test_runs(test: &str) -> PathBuf {
    root().join("build/test-runs").join(test)
}

fn kit() -> Kit {
    Kit::from_env().expect("these tests need the ASAP7 kit through $PDK_ROOT and $FLOW_HOME")
}

fn corner(name: &str) -> Corner {
    let limits = root().join("signoff/asap7.limits.toml");
    let corners = config::read_corners(&limits).expect("the limits file must give the corners");
    config::find_corner(&corners, name, &limits).expect("corner in the limits file").clone()
}

/// Model file of the corner, which must be on disk with the BSIM-CMG plugin.
fn models(kit: &Kit, corner: &Corner) -> PathBuf {
    config::model_files(&kit.pdk_root, corner.process).expect("the kit's models").0
}

/// The cell text with the kit's own 10 uOhm resistors where PRONG writes shorts.
fn with_kit_shorts(flat: &FlatCell) -> FlatCell {
    let mut kit = flat.clone();
    let mut restored = 0;
    let lines: Vec<String> = flat
        .spice
        .lines()
        .map(|line| {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            if tokens.len() == 4 && tokens[0].starts_with("Vr") && tokens[3] == "0" {
                restored += 1;
                format!("{} {} {} 1e-05", &tokens[0][1..], tokens[1], tokens[2])
            } else {
                line.to_string()
            }
        })
        .collect();
    assert!(restored > 0, "{} has no short to restore", flat.name);
    kit.spice = lines.join("\n") + "\n";
    kit
}

fn folder(kit: &Kit, flat: &FlatCell, dir: &Path) -> RunFolder {
    let spiceinit = plan::spiceinit(&config::osdi_file(&kit.pdk_root));
    RunFolder::prepare(dir, &flat.spice, &spiceinit).expect("run folder")
}

fn vector_of(logic: &Logic, levels: &[(&str, bool)]) -> usize {
    let levels: Vec<(String, bool)> = levels.iter().map(|(pin, level)| (pin.to_string(), *level)).collect();
    logic.index_of(&levels)
}

/// Run one vector's operating point and accept or refuse it; the second part lists what ngspice printed.
fn solve(
    run: &RunFolder,
    flat: &FlatCell,
    logic: &Logic,
    vector: usize,
    deck_name: &str,
    deck: &str,
    corner: &Corner,
) -> (Result<f64, String>, String) {
    let log = run.run(deck_name, deck).expect("ngspice session");
    match characterise::operating_point(flat, logic, &log, vector) {
        Ok(point) => {
            let mut printed = vec![format!("VDD {:.4e} A", point.i_vdd), format!("VSS {:.4e} A", point.i_vss)];
            for (pin, _, current) in &point.inputs {
                printed.push(format!("{pin} {current:.4e} A"));
            }
            for (pin, _, voltage) in &point.outputs {
                printed.push(format!("{pin} {voltage:.4} V"));
            }
            (tables::accept_operating_point(&point, corner.vdd), printed.join(", "))
        }
        Err(reason) => (Err(reason), "no values".to_string()),
    }
}

fn describe(result: &Result<f64, String>) -> String {
    match result {
        Ok(power) => format!("accepted, {power:.3} pW"),
        Err(reason) => format!("refused: {reason}"),
    }
}

/// Every rung of the leakage ladder run alone on one vector.
fn ladder(run: &RunFolder, flat: &FlatCell, logic: &Logic, vector: usize, corner: &Corner, models: &Path) -> Vec<Result<f64, String>> {
    let mut results = Vec::new();
    for (rung, (name, _)) in plan::LEAKAGE_RUNGS.iter().enumerate() {
        let deck = plan::leakage_deck(flat, logic, &[vector], rung, corner, models).expect("leakage deck");
        let (result, printed) = solve(run, flat, logic, vector, &format!("leakage_{name}.sp"), &deck, corner);
        eprintln!("  rung {name:<8} {}", describe(&result));
        eprintln!("           {printed}");
        results.push(result);
    }
    results
}

/// Every rung alone on MAJx2_ASAP7_75t_R at tt_cold with A=0 B=1 C=0, and the result of a named rung.
fn maj_cold_ladder(test: &str, kit_shorts: bool) -> (Vec<Result<f64, String>>, impl Fn(&str) -> usize) {
    let kit = kit();
    let corner = corner("tt_cold");
    let cell = "MAJx2_ASAP7_75t_R";
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let flat = if kit_shorts { with_kit_shorts(&flat) } else { flat };
    let models = models(&kit, &corner);
    let run = folder(&kit, &flat, &test_runs(test));
    let vector = vector_of(&logic, &[("A", false), ("B", true), ("C", false)]);
    let netlist = if kit_shorts { "with the kit's 10 uOhm resistors" } else { "on PRONG's netlist" };
    eprintln!("{cell} at {} {netlist}: each leakage rung alone on {}", corner.name, logic::when_of(&logic.vector(vector)));
    let results = ladder(&run, &flat, &logic, vector, &corner, &models);
    let rung_of = |name: &str| plan::LEAKAGE_RUNGS.iter().position(|(rung, _)| *rung == name).expect("rung");
    (results, rung_of)
}

#[test]
fn nand3_all_low_leaks_below_every_one_high_vector() {
    let started = Instant::now();
    let kit = kit();
    let corner = corner("tt");
    let cell = "NAND3xp33_ASAP7_75t_R";
    eprintln!("{cell} at {}: leakage of every vector", corner.name);
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let models = models(&kit, &corner);
    let run = folder(&kit, &flat, &test_runs("nand3_all_low_leaks_below_every_one_high_vector"));

    let states = characterise::leakage_states(&run, &flat, &logic, &corner, &models).expect("leakage of every vector");
    for state in &states {
        eprintln!("  {:<16} {:>10.3} pW  rung {}", state.when, state.power_pw, state.rung);
    }

    // compare the all-low vector with each vector that has exactly one input high
    let all_low = vector_of(&logic, &[("A", false), ("B", false), ("C", false)]);
    let mut above = Vec::new();
    for vector in 0..states.len() {
        if vector.count_ones() != 1 {
            continue;
        }
        eprintln!(
            "  {} at {:.3} pW against {} at {:.3} pW",
            states[all_low].when, states[all_low].power_pw, states[vector].when, states[vector].power_pw
        );
        if states[all_low].power_pw >= states[vector].power_pw {
            above.push(format!(
                "{} leaks {:.3} pW, not more than {:.3} pW",
                states[vector].when, states[vector].power_pw, states[all_low].power_pw
            ));
        }
    }
    eprintln!("  done in {:.1} s", started.elapsed().as_secs_f64());
    assert!(above.is_empty(), "the all-low vector does not leak least: {}", above.join("; "));
}

/// Power at each checkpoint of a transient from 0 V, and the accepted operating point, at A=B=C=0.
fn nand3_settling(test: &str) -> (Vec<f64>, f64) {
    let started = Instant::now();
    let kit = kit();
    let corner = corner("tt");
    let cell = "NAND3xp33_ASAP7_75t_R";
    eprintln!("{cell} at {}: leakage at A=B=C=0 against a transient from 0 V", corner.name);
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let models = models(&kit, &corner);
    let run = folder(&kit, &flat, &test_runs(test));
    let all_low = vector_of(&logic, &[("A", false), ("B", false), ("C", false)]);

    // fill the settling deck
    let checkpoints = [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 5e-5, 1e-4];
    let tstop = checkpoints[checkpoints.len() - 1];
    let tmax = 1e-7;
    let sources = ["vdd", "vss", "a", "b", "c"];
    let mut prints = String::new();
    for (k, time) in checkpoints.iter().enumerate() {
        for source in sources {
            prints.push_str(&format!("meas tran i_{source}_{k} find v{source}#branch at={time:e}\n"));
        }
    }
    let ports = plan::ports_line(&flat);
    let template_path = root().join("tests/cases/operating_points/nand3_settle.sp");
    let template = std::fs::read_to_string(&template_path).expect("settling deck template");
    let deck = template
        .replace("@CORNER@", &corner.name)
        .replace("@MODELS@", &models.display().to_string())
        .replace("@TEMP@", &corner.temp.to_string())
        .replace("@VDD@", &corner.vdd.to_string())
        .replace("@PORTS@", &ports)
        .replace("@TSTOP@", &format!("{tstop:e}"))
        .replace("@TMAX@", &format!("{tmax:e}"))
        .replace("@PRINTS@", &prints);
    assert!(!deck.contains('@'), "settling deck has an unfilled placeholder");

    // settle from 0 V
    eprintln!("  transient from 0 V to {tstop:e} s, step at most {tmax:e} s");
    let log = run.run("settle.sp", &deck).expect("ngspice session");
    let mut powers = Vec::new();
    for (k, time) in checkpoints.iter().enumerate() {
        let names: Vec<String> = sources.iter().map(|source| format!("i_{source}_{k}")).collect();
        let currents = log.values("settle", &names).expect("settling run currents");
        // inputs sit at 0 V, so they deliver no power
        let levels = [corner.vdd, 0.0, 0.0, 0.0, 0.0];
        let power = -levels.iter().zip(&currents).map(|(level, current)| level * current).sum::<f64>() * 1e12;
        let listed: Vec<String> = sources.iter().zip(&currents).map(|(source, current)| format!("{source} {current:.4e} A")).collect();
        eprintln!("  t = {time:e} s  {power:.3} pW  ({})", listed.join(", "));
        powers.push(power);
    }
    let early = powers[0];
    let settled = powers[powers.len() - 1];

    // one leakage point up the solver ladder
    eprintln!("  operating point of {} on each rung", logic::when_of(&logic.vector(all_low)));
    let results = ladder(&run, &flat, &logic, all_low, &corner, &models);
    let Some((rung, dc)) = results.iter().enumerate().find_map(|(rung, result)| result.as_ref().ok().map(|power| (rung, *power))) else {
        panic!(
            "no rung gives an accepted operating point at A=B=C=0; the transient ends at {settled:.3} pW and gives {early:.3} pW at 1 ns"
        );
    };
    eprintln!(
        "  transient ends at {settled:.3} pW against {dc:.3} pW from rung {}, 1 ns gives {early:.3} pW",
        plan::LEAKAGE_RUNGS[rung].0
    );
    eprintln!("  done in {:.1} s", started.elapsed().as_secs_f64());
    (powers, dc)
}

#[test]
fn nand3_all_low_leakage_agrees_with_a_settled_transient() {
    let (powers, dc) = nand3_settling("nand3_all_low_leakage_agrees_with_a_settled_transient");
    let settled = powers[powers.len() - 1];
    let difference = (settled - dc).abs() / dc * 100.0;
    assert!(
        difference <= 5.0,
        "the transient ends at {settled:.3} pW, {difference:.2} % from the operating point {dc:.3} pW (checkpoints {powers:?} pW)"
    );
}

#[test]
#[ignore = "listed miss prong:miss:uic_bias_at_1ns in signoff/pending"]
fn nand3_all_low_leakage_matches_a_settled_transient() {
    let (powers, dc) = nand3_settling("nand3_all_low_leakage_matches_a_settled_transient");
    let early = powers[0];
    let settled = powers[powers.len() - 1];
    let difference = (settled - dc).abs() / dc * 100.0;
    assert!(
        difference <= 5.0,
        "the transient ends at {settled:.3} pW, {difference:.2} % from the operating point {dc:.3} pW (checkpoints {powers:?} pW)"
    );
    assert!(early > 2.0 * dc, "at 1 ns the transient draws {early:.3} pW, not far above the operating point {dc:.3} pW");
}

#[test]
#[ignore = "listed miss prong:miss:maj_cold_pivtol_accepted in signoff/pending"]
fn maj_cold_pivtol_rung_refused_and_klu_accepted() {
    let started = Instant::now();

    // With the kit's 10 uOhm resistors, default, noopiter and pivtol fell back to the transient
    // op and klu did not balance. On PRONG's netlist every rung reaches a balanced DC answer.
    let (results, rung_of) = maj_cold_ladder("maj_cold_pivtol_rung_refused_and_klu_accepted", false);
    let klu = &results[rung_of("klu")];
    let pivtol = &results[rung_of("pivtol")];
    eprintln!("  done in {:.1} s", started.elapsed().as_secs_f64());
    assert!(pivtol.is_err(), "the pivtol rung is {}", describe(pivtol));
    match klu {
        Ok(power) => assert!((10.0..100.0).contains(power), "the klu rung gives {power:.3} pW, outside the tens of pW"),
        Err(reason) => panic!("the klu rung is refused: {reason}"),
    }
}

/// The cells of the library that `prong characterise` builds.
fn library_cells() -> Vec<String> {
    config::Project::read(&root()).expect("prong.toml").cells
}

// Print each cell's lines in one piece, because the two library-wide tests run side by side.
#[test]
fn start_vectors_solve_at_tt_cold() {
    let started = Instant::now();
    let kit = kit();
    let corner = corner("tt_cold");
    models(&kit, &corner);
    let root = test_runs("start_vectors_solve_at_tt_cold");
    let cells = library_cells();
    let mut failures = Vec::new();
    for (number, cell) in cells.iter().enumerate() {
        let mut lines = vec![format!(
            "{cell} ({} of {}) at {}: start vectors up the timing ladder",
            number + 1,
            cells.len(),
            corner.name
        )];
        let session = characterise::load_cell(&kit, cell)
            .and_then(|(_, logic)| Ok((logic, characterise::check_start_vectors(&kit, &root, cell, &corner)?)));
        match session {
            Ok((logic, results)) => {
                if results.is_empty() {
                    failures.push(format!("{cell} has no start vector"));
                }
                let solved = results.iter().filter(|(_, _, result)| result.is_ok()).count();
                for (vector, rung, result) in &results {
                    let when = logic::when_of(&logic.vector(*vector));
                    lines.push(format!("  {when:<24} {rung:<8} {}", describe(result)));
                    if let Err(reason) = result {
                        failures.push(format!("{cell} {when}: {reason}"));
                    }
                }
                lines.push(format!("  {solved} of {} start vectors accepted", results.len()));
            }
            Err(error) => {
                lines.push(format!("  no start check: {error:#}"));
                failures.push(format!("{cell}: {error:#}"));
            }
        }
        eprintln!("{}", lines.join("\n"));
    }
    eprintln!("start vectors at {}: done in {:.1} s", corner.name, started.elapsed().as_secs_f64());
    assert!(failures.is_empty(), "start vectors refused: {}", failures.join("; "));
}

/// Leakage of every vector of one cell, in a run folder of its own.
fn cell_leakage(kit: &Kit, cell: &str, corner: &Corner, models: &Path, dir: &Path) -> anyhow::Result<Vec<LeakageState>> {
    let (flat, logic) = characterise::load_cell(kit, cell)?;
    let spiceinit = plan::spiceinit(&config::osdi_file(&kit.pdk_root));
    let run = RunFolder::prepare(dir, &flat.spice, &spiceinit)?;
    characterise::leakage_states(&run, &flat, &logic, corner, models)
}

#[test]
fn leakage_vectors_pass_the_ladder_at_tt_cold() {
    let test = "leakage_vectors_pass_the_ladder_at_tt_cold";
    let started = Instant::now();
    let kit = kit();
    let corner = corner("tt_cold");
    let models = models(&kit, &corner);
    let cells = library_cells();
    let default_rung = plan::LEAKAGE_RUNGS[0].0;
    let mut failures = Vec::new();
    for (number, cell) in cells.iter().enumerate() {
        let cell_started = Instant::now();
        let mut lines = vec![format!("{cell} ({} of {}) at {}: leakage ladder", number + 1, cells.len(), corner.name)];
        match cell_leakage(&kit, cell, &corner, &models, &test_runs(test).join(cell)) {
            Ok(states) => {
                let climbed: Vec<&LeakageState> = states.iter().filter(|state| state.rung != default_rung).collect();
                lines.push(format!("  {} vectors, {} beyond the {default_rung} rung", states.len(), climbed.len()));
                for state in climbed {
                    lines.push(format!("  {:<24} rung {:<8} {:>10.3} pW", state.when, state.rung, state.power_pw));
                }
            }
            Err(error) => {
                lines.push(format!("  failed: {error:#}"));
                failures.push(format!("{cell}: {error:#}"));
            }
        }
        lines.push(format!("  {:.1} s", cell_started.elapsed().as_secs_f64()));
        eprintln!("{}", lines.join("\n"));
    }
    eprintln!("leakage ladder at {}: done in {:.1} s", corner.name, started.elapsed().as_secs_f64());
    assert!(failures.is_empty(), "{} of {} cells fail the leakage ladder: {}", failures.len(), cells.len(), failures.join("; "));
}

// The log parser's unit tests hold the case of a transient op inside a point.
#[test]
#[ignore = "listed miss prong:miss:maj_cold_pivtol_accepted in signoff/pending"]
fn start_check_refuses_a_transient_operating_point() {
    let started = Instant::now();
    let kit = kit();
    let corner = corner("tt_cold");
    let cell = "MAJx2_ASAP7_75t_R";
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let models = models(&kit, &corner);
    let dir = test_runs("start_check_refuses_a_transient_operating_point");
    let run = folder(&kit, &flat, &dir);
    let vector = vector_of(&logic, &[("A", false), ("B", true), ("C", false)]);
    let options = ".option pivtol=1e-20 pivrel=1e-5";
    eprintln!("{cell} at {}: start of {} under '{options}'", corner.name, logic::when_of(&logic.vector(vector)));

    let deck = plan::operating_point_deck(&flat, &logic, &[vector], "pivtol", options, &corner, &models).expect("operating point deck");
    let (result, printed) = solve(&run, &flat, &logic, vector, "start_pivtol.sp", &deck, &corner);
    eprintln!("  {}", describe(&result));
    eprintln!("  {printed}");

    // show how ngspice reached the point
    let log = std::fs::read_to_string(dir.join("start_pivtol.log")).expect("session log");
    let steps: Vec<&str> = log
        .lines()
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.contains("gmin") || lower.contains("source stepping") || lower.contains("transient op")
        })
        .collect();
    for line in &steps {
        eprintln!("  log: {}", line.trim());
    }
    eprintln!("  done in {:.1} s", started.elapsed().as_secs_f64());
    match result {
        Ok(power) => panic!(
            "the start is accepted at {power:.3} pW; ngspice did not fall back to the transient operating point here ({} stepping lines: {})",
            steps.len(),
            steps.join(" | ")
        ),
        Err(reason) => assert!(
            reason.to_ascii_lowercase().contains("transient op"),
            "the start is refused, but not for a transient operating point: {reason}"
        ),
    }
}

/// The verdict on each vector of one operating-point session.
#[allow(clippy::too_many_arguments)]
fn session(
    run: &RunFolder,
    flat: &FlatCell,
    logic: &Logic,
    vectors: &[usize],
    deck_name: &str,
    options: &str,
    corner: &Corner,
    models: &Path,
) -> Vec<Result<f64, String>> {
    let deck = plan::operating_point_deck(flat, logic, vectors, "pivtol", options, corner, models).expect("operating point deck");
    let log = run.run(deck_name, &deck).expect("ngspice session");
    vectors
        .iter()
        .map(|&vector| {
            characterise::operating_point(flat, logic, &log, vector).and_then(|point| tables::accept_operating_point(&point, corner.vdd))
        })
        .collect()
}

fn names_transient_op(result: &Result<f64, String>) -> bool {
    matches!(result, Err(reason) if reason.to_ascii_lowercase().contains("transient op"))
}

/// Run two start vectors of MAJx2 at tt_cold under pivtol, each alone and then together, and
/// check that the transient op stays with the vector that caused it.
fn joint_session_check(test: &str, kit_shorts: bool, vectors: [[(&str, bool); 3]; 2]) {
    let started = Instant::now();
    let kit = kit();
    let corner = corner("tt_cold");
    let cell = "MAJx2_ASAP7_75t_R";
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let flat = if kit_shorts { with_kit_shorts(&flat) } else { flat };
    let models = models(&kit, &corner);
    let run = folder(&kit, &flat, &test_runs(test));
    let options = ".option pivtol=1e-20 pivrel=1e-5";
    let vectors = vectors.map(|levels| vector_of(&logic, &levels));
    let netlist = if kit_shorts { "with the kit's 10 uOhm resistors" } else { "on PRONG's netlist" };
    eprintln!("{cell} at {} {netlist} under '{options}': each start alone, then both in one session", corner.name);

    // each vector in a session of its own
    let mut alone = Vec::new();
    for &vector in &vectors {
        let result = session(&run, &flat, &logic, &[vector], &format!("start_{vector}.sp"), options, &corner, &models);
        eprintln!("  alone    {:<16} {}", logic::when_of(&logic.vector(vector)), describe(&result[0]));
        alone.push(result[0].clone());
    }

    // both in one session, as the start check runs them
    let joint = session(&run, &flat, &logic, &vectors, "start_joint.sp", options, &corner, &models);
    let mut moved = Vec::new();
    for ((vector, own), shared) in vectors.iter().zip(&alone).zip(&joint) {
        let when = logic::when_of(&logic.vector(*vector));
        eprintln!("  together {when:<16} {}", describe(shared));
        if names_transient_op(own) != names_transient_op(shared) {
            moved.push(format!("{when}: alone {}, together {}", describe(own), describe(shared)));
        }
    }
    eprintln!("  done in {:.1} s", started.elapsed().as_secs_f64());
    assert!(
        names_transient_op(&alone[1]),
        "{} alone is not refused for the transient op: {}",
        logic::when_of(&logic.vector(vectors[1])),
        describe(&alone[1])
    );
    assert!(moved.is_empty(), "the transient op is blamed on a different vector in the joint session: {}", moved.join("; "));
}

#[test]
#[ignore = "listed miss prong:miss:maj_cold_pivtol_accepted in signoff/pending"]
fn joint_start_session_blames_the_transient_op_on_its_own_vector() {
    joint_session_check(
        "joint_start_session_blames_the_transient_op_on_its_own_vector",
        false,
        [[("A", false), ("B", false), ("C", true)], [("A", false), ("B", true), ("C", false)]],
    );
}

// The kit's 10 uOhm resistors, which PRONG writes as shorts, drive MAJx2 at -40 C into the
// transient operating point; these runs keep them to show that such a start is refused.
#[test]
fn maj_cold_with_kit_resistors_refuses_the_transient_start() {
    let started = Instant::now();
    let (results, rung_of) = maj_cold_ladder("maj_cold_with_kit_resistors_refuses_the_transient_start", true);
    let pivtol = &results[rung_of("pivtol")];
    eprintln!("  done in {:.1} s", started.elapsed().as_secs_f64());
    assert!(names_transient_op(pivtol), "the pivtol rung is not refused for the transient op: {}", describe(pivtol));
}

#[test]
fn maj_cold_rungs_agree_on_the_converted_netlist() {
    let started = Instant::now();
    let (results, _) = maj_cold_ladder("maj_cold_rungs_agree_on_the_converted_netlist", false);
    eprintln!("  done in {:.1} s", started.elapsed().as_secs_f64());
    let powers: Vec<f64> = results
        .iter()
        .zip(plan::LEAKAGE_RUNGS.iter())
        .map(|(result, (name, _))| match result {
            Ok(power) => *power,
            Err(reason) => panic!("the {name} rung is refused: {reason}"),
        })
        .collect();
    for power in &powers {
        assert!((10.0..100.0).contains(power), "a rung gives {power:.3} pW, outside the tens of pW");
    }
    let least = powers.iter().cloned().fold(f64::INFINITY, f64::min);
    let most = powers.iter().cloned().fold(0.0, f64::max);
    assert!(most / least < 1.05, "the rungs spread from {least:.3} to {most:.3} pW");
}

#[test]
fn joint_session_with_kit_resistors_blames_each_vector_alone() {
    joint_session_check(
        "joint_session_with_kit_resistors_blames_each_vector_alone",
        true,
        [[("A", false), ("B", true), ("C", true)], [("A", false), ("B", true), ("C", false)]],
    );
}

/// INVx1_ASAP7_75t_L at tt with A high: KLU finds the start matrix singular and dynamic gmin
/// stepping solves it. The point must parse, and match the same deck on the sparse solver.
#[test]
fn gmin_stepped_start_matches_the_sparse_solver() {
    let test = "gmin_stepped_start_matches_the_sparse_solver";
    let cell = "INVx1_ASAP7_75t_L";
    let kit = kit();
    let corner = corner("tt");
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let (header, grid, _) = characterise::cell_grid(&kit, cell, &corner).expect("grid");
    let options = plan::DeckOptions { slew_indexes: Some(vec![0]), load_indexes: Some(vec![0]), ..Default::default() };
    let deck = plan::arc_deck(&flat, &logic, &grid, &header, &corner, &models(&kit, &corner), &options).expect("deck");
    let block = deck.blocks.iter().find(|b| !b.input_rise).expect("an input fall block").id.clone();
    let names: Vec<String> = ["delay", "slew", "charge"].iter().map(|q| format!("{block}_{q}[0,0]")).collect();
    let id = format!("{block}[0,0]");

    eprintln!("{test}: {cell} at tt, KLU");
    let klu_dir = test_runs(test).join("klu");
    let klu = folder(&kit, &flat, &klu_dir).run("arc.sp", &deck.text).expect("KLU session");
    let text = std::fs::read_to_string(klu_dir.join("arc.log")).expect("KLU log");
    assert!(
        text.contains("Warning: singular matrix") && text.contains("Dynamic gmin stepping completed"),
        "the KLU start no longer needs gmin stepping, so this case tests nothing"
    );
    let with_klu = klu.values(&id, &names).expect("the stepped start must parse");

    eprintln!("{test}: {cell} at tt, sparse solver");
    let sparse_deck = deck.text.replace(plan::TIMING_OPTIONS, ".option abstol=1e-9");
    assert_ne!(sparse_deck, deck.text);
    let sparse = folder(&kit, &flat, &test_runs(test).join("sparse")).run("arc.sp", &sparse_deck).expect("sparse session");
    let with_sparse = sparse.values(&id, &names).expect("sparse point");
    for ((name, a), b) in names.iter().zip(&with_klu).zip(&with_sparse) {
        eprintln!("{test}: {name} {a:e} with KLU, {b:e} sparse");
        assert!((a - b).abs() <= 1e-4 * b.abs(), "{name}: {a} with KLU against {b} sparse");
    }
}

/// XOR2xp5_ASAP7_75t_R at tt_cold: pin A falling with B high starts from A and B high, where
/// the KLU start is singular. The timing ladder must serve those points on the sparse solver
/// and say so, and the rising edge, which KLU starts, must agree with the sparse solver.
#[test]
fn timing_ladder_serves_the_cold_xor_start_on_the_sparse_solver() {
    let test = "timing_ladder_serves_the_cold_xor_start_on_the_sparse_solver";
    let cell = "XOR2xp5_ASAP7_75t_R";
    let kit = kit();
    let corner = corner("tt_cold");
    let models = models(&kit, &corner);
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let (header, _, _) = characterise::cell_grid(&kit, cell, &corner).expect("grid");
    let a = logic.arcs.iter().position(|arc| arc.pin == "A").expect("arc from A");
    let state = logic.arcs[a].states.iter().position(|state| state.side == vec![("B".to_string(), true)]).expect("state B high");
    let grid = plan::Grid { slews_ps: vec![20.0], loads_ff: vec![0.72, 1.44] };
    let request = plan::BlockRequest { arc: a, state, grid, slew_indexes: vec![0], load_indexes: vec![0, 1] };

    // the ladder: KLU first, then the sparse solver for the failed block
    eprintln!("{test}: {cell} at tt_cold, A with B high, up the timing ladder");
    let run = folder(&kit, &flat, &test_runs(test).join("ladder"));
    let ladder = characterise::run_arc_ladder(&run, "arc", &flat, &logic, std::slice::from_ref(&request), &header, &corner, &models, &|_| {})
        .expect("ladder session");
    let first = prong::ngspice::parse_log(&std::fs::read_to_string(run.dir.join("arc.log")).expect("first rung's log"));
    let names = |block: &str, j: usize| ["delay", "slew"].map(|q| format!("{block}_{q}[0,{j}]")).to_vec();
    let fall = ladder.deck.blocks.iter().find(|block| !block.input_rise).expect("input fall block");
    let rise = ladder.deck.blocks.iter().find(|block| block.input_rise).expect("input rise block");
    for j in 0..2 {
        let refused = first.values(&format!("{}[0,{j}]", fall.id), &names(&fall.id, j)).unwrap_err();
        eprintln!("{test}: KLU refuses the fall at load {j}: {refused}");
        assert!(refused.contains("Transient op"), "the KLU start no longer fails, so this case tests nothing: {refused}");
        let served = ladder.log.values(&format!("{}[0,{j}]", fall.id), &names(&fall.id, j)).expect("the sparse rung serves the point");
        eprintln!("{test}: sparse rung gives {:.3} ps delay, {:.3} ps slew", served[0] * 1e12, served[1] * 1e12);
        assert!(served[0] > 0.0 && served[1] > 0.0);
    }
    assert_eq!(ladder.notes.len(), 1, "{:?}", ladder.notes);
    assert!(ladder.notes[0].contains("input fall: 2 point(s) on the sparse rung"), "{}", ladder.notes[0]);

    // the rise on both solvers
    let (_, sparse_options) = plan::TIMING_RUNGS[1];
    let sparse_deck = plan::arc_session(&flat, &logic, std::slice::from_ref(&request), &header, &corner, &models, 1.0, sparse_options).expect("deck");
    let sparse = folder(&kit, &flat, &test_runs(test).join("sparse")).run("arc.sp", &sparse_deck.text).expect("sparse session");
    let sparse_rise = sparse_deck.blocks.iter().find(|block| block.input_rise).expect("rise block");
    for j in 0..2 {
        let klu = ladder.log.values(&format!("{}[0,{j}]", rise.id), &names(&rise.id, j)).expect("KLU rise");
        let other = sparse.values(&format!("{}[0,{j}]", sparse_rise.id), &names(&sparse_rise.id, j)).expect("sparse rise");
        for (k, name) in ["delay", "slew"].iter().enumerate() {
            eprintln!("{test}: rise {name} at load {j}: {:.4} ps KLU, {:.4} ps sparse", klu[k] * 1e12, other[k] * 1e12);
            assert!((klu[k] - other[k]).abs() <= 1e-3 * other[k].abs(), "{name}: the solvers differ by more than 0.1 %");
        }
    }
}

/// AOI22xp33_ASAP7_75t_R at tt_cold: the temperature-step rung must serve the vector with every
/// input high, which fails every other rung, and agree with the default solver within the 20 %
/// of the nearest-temperature rule on every vector that both solve.
#[test]
fn temperature_step_rung_agrees_with_the_default_solver_at_tt_cold() {
    let test = "temperature_step_rung_agrees_with_the_default_solver_at_tt_cold";
    let cell = "AOI22xp33_ASAP7_75t_R";
    let kit = kit();
    let corner = corner("tt_cold");
    let models = models(&kit, &corner);
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let step = plan::LEAKAGE_RUNGS.iter().position(|(name, _)| *name == plan::TEMPERATURE_STEP_RUNG).expect("tempstep rung");
    let vectors: Vec<usize> = (0..1usize << logic.inputs.len()).collect();
    let run = folder(&kit, &flat, &test_runs(test));
    let default_log = run.run("default.sp", &plan::leakage_deck(&flat, &logic, &vectors, 0, &corner, &models).expect("deck")).expect("default session");
    let step_log = run.run("tempstep.sp", &plan::leakage_deck(&flat, &logic, &vectors, step, &corner, &models).expect("deck")).expect("tempstep session");
    let accept = |log: &prong::ngspice::SessionLog, vector: usize| {
        characterise::operating_point(&flat, &logic, log, vector).and_then(|point| tables::accept_operating_point(&point, corner.vdd))
    };
    let all_high = vectors.len() - 1;
    let mut compared = 0;
    for &vector in &vectors {
        let when = logic::when_of(&logic.vector(vector));
        let (stepped, default) = (accept(&step_log, vector), accept(&default_log, vector));
        eprintln!("{test}: {when:<24} tempstep {}; default {}", describe(&stepped), describe(&default));
        if vector == all_high {
            assert!(stepped.is_ok(), "{when}: the tempstep rung does not serve the vector it is there for");
        }
        if let (Ok(stepped), Ok(default)) = (stepped, default) {
            compared += 1;
            assert!((stepped - default).abs() <= 0.2 * default, "{when}: {stepped:.3} pW stepped against {default:.3} pW");
        }
    }
    eprintln!("{test}: {compared} vectors compared");
    assert!(compared >= 8, "only {compared} vectors are solved by both");
}

/// XOR2xp5_ASAP7_75t_R at tt_cold: the capacitance edges of pin A falling with B high start
/// where the KLU start is singular, so the ladder must take them from the sparse solver.
#[test]
fn capacitance_ladder_serves_the_cold_xor_start_on_the_sparse_solver() {
    let test = "capacitance_ladder_serves_the_cold_xor_start_on_the_sparse_solver";
    let cell = "XOR2xp5_ASAP7_75t_R";
    let kit = kit();
    let corner = corner("tt_cold");
    let models = models(&kit, &corner);
    let (flat, logic) = characterise::load_cell(&kit, cell).expect("cell");
    let (header, _, _) = characterise::cell_grid(&kit, cell, &corner).expect("grid");
    let states = vec![("A".to_string(), vec![("B".to_string(), true)]), ("A".to_string(), vec![("B".to_string(), false)])];
    let run = folder(&kit, &flat, &test_runs(test));
    eprintln!("{test}: {cell} at tt_cold, pin A with B high and low, 320 ps and 0.36 fF");
    let (deck, log, notes) = characterise::run_cap_ladder(&run, &flat, &logic.inputs, &states, 320.0, 0.36, &header, &corner, &models).expect("ladder");
    let first = prong::ngspice::parse_log(&std::fs::read_to_string(run.dir.join("pin_cap.log")).expect("first rung's log"));
    let refused: Vec<&plan::CapBlock> = deck.blocks.iter().filter(|block| first.values(&block.id, &[]).is_err()).collect();
    eprintln!("{test}: KLU refuses {} edge(s); notes {notes:?}", refused.len());
    assert!(!refused.is_empty(), "the KLU start no longer fails, so this case tests nothing");
    assert_eq!(notes.len(), refused.len(), "{notes:?}");
    let capacitances = tables::pin_capacitances(cell, &deck, &log).expect("every edge served");
    eprintln!("{test}: {capacitances:?}");
    assert!(capacitances.iter().all(|pin| pin.rise > 0.2 && pin.rise < 2.0 && pin.fall > 0.2 && pin.fall < 2.0), "{capacitances:?}");
}
