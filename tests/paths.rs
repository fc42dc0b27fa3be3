// Timed paths on a small library

mod common;

use anyhow::{Context, Result, bail};
use common::{corner, project, run_dir};
use prong::characterise::Kit;
use prong::paths::{self, DeckSettings, PathList, PathResult, Setting};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;
use std::time::Instant;

const CELLS: [&str; 2] = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"];

/// A project whose library holds the pair path's two cells at tt, built once for this file.
fn library() -> &'static Path {
    static BUILT: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    match BUILT.get_or_init(|| build_library().map_err(|error| format!("{error:#}"))) {
        Ok(folder) => folder,
        Err(error) => panic!("the pair path's cells could not be characterised: {error}"),
    }
}

fn build_library() -> Result<PathBuf> {
    let started = Instant::now();
    let folder = run_dir("paths/library");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder)?;
    let cells = CELLS.map(|cell| format!("\"{cell}\"")).join(", ");
    let toml = format!(
        "[library]\ncells = [{cells}]\ncorners = [\"tt\"]\nspecification = \"{}\"\ngrids = \"{}\"\n",
        project().join("signoff/asap7.limits.toml").display(),
        project().join("grids/asap7.toml").display()
    );
    std::fs::write(folder.join("prong.toml"), toml)?;
    eprintln!("characterising {} at tt in {}", CELLS.join(", "), folder.display());
    let output = Command::new(env!("CARGO_BIN_EXE_prong")).args(["characterise", "--jobs", "2", "--project"]).arg(&folder).output().context("cannot start prong")?;
    if !output.status.success() {
        bail!("prong characterise failed: {}", String::from_utf8_lossy(&output.stderr));
    }
    eprintln!("library built in {:.0} s", started.elapsed().as_secs_f64());
    Ok(folder)
}

fn pair_list() -> PathList {
    PathList::read(&project().join("tests/cases/paths/pair.toml")).unwrap()
}

/// Time the pair path at tt in a run folder of the test's own.
fn time_pair(test: &str, step_factor: f64) -> (PathResult, PathBuf) {
    let kit = Kit::from_env().unwrap();
    let list = pair_list();
    let runs = run_dir(&format!("paths/{test}"));
    let setting = Setting { kit: &kit, root: library(), runs: runs.clone(), list: &list, step_factor };
    let started = Instant::now();
    let result = paths::time_path(&setting, &list.paths[0], &corner("tt").unwrap());
    eprintln!("{test}: pair at tt in {:.1} s: {result:?}", started.elapsed().as_secs_f64());
    (result, runs.join("tt/pair"))
}

/// The settings of the pair path's deck at tt for one edge of a run.
fn deck_settings(edge: &paths::EdgeResult, stop_ps: f64) -> DeckSettings {
    DeckSettings {
        temp: 25.0,
        vdd: 0.7,
        options: String::new(),
        input_rise: edge.input_rise,
        output_rise: edge.output_rise,
        input_threshold: 0.5,
        output_threshold: 0.5,
        slew_lower: 0.1,
        slew_upper: 0.9,
        step_ps: edge.step_ps.unwrap(),
        stop_ps,
    }
}

#[test]
fn pair_passes_the_gate_with_one_load_on_its_output() {
    let (result, dir) = time_pair("gate", 1.0);
    assert!(result.failure.is_none(), "{result:?}");
    assert_eq!(result.edges.len(), 2);
    for edge in &result.edges {
        assert!(edge.passes(), "{edge:?}");
        assert_eq!(edge.rung.as_deref(), Some("klu"));
        eprintln!("  {} input: OpenSTA {:?} ps, ngspice {:?} ps, {:+.2} %", paths::edge_name(edge.input_rise), edge.opensta_ps, edge.ngspice_ps, edge.error_pct().unwrap());
    }

    // exactly one capacitor on the output port at the top level, the path file's 10 fF
    for edge in ["rise", "fall"] {
        let deck = std::fs::read_to_string(dir.join(format!("path_{edge}_klu.sp"))).unwrap();
        assert_eq!(paths::top_capacitors(&deck, "y"), vec![("cload".to_string(), "10f".to_string())], "{edge}");
        let opensta = std::fs::read_to_string(dir.join(format!("decks/{edge}.sp_1.sp"))).unwrap();
        assert!(paths::top_capacitors(&opensta, "y").is_empty(), "OpenSTA's own {edge} deck now loads y; PRONG's load would be a second one");
        assert_eq!(deck.matches("\n.temp 25\n").count(), 1);
    }
}

#[test]
fn half_the_step_moves_the_path_delay_by_less_than_half_a_percent() {
    let (full, _) = time_pair("step_full", 1.0);
    let (half, _) = time_pair("step_half", 0.5);
    for (a, b) in full.edges.iter().zip(&half.edges) {
        let (delay, halved) = (a.ngspice_ps.unwrap(), b.ngspice_ps.unwrap());
        let moved = (halved - delay).abs() / delay * 100.0;
        eprintln!("  {} input: step {:?} ps gives {delay:.4} ps, step {:?} ps gives {halved:.4} ps, {moved:.4} %", paths::edge_name(a.input_rise), a.step_ps, b.step_ps);
        assert!((b.step_ps.unwrap() - a.step_ps.unwrap() / 2.0).abs() < 1e-12);
        assert!(moved < 0.5, "halving the step moved the delay by {moved} %");
    }
}

#[test]
fn second_calculation_matches_opensta_and_catches_swapped_tables() {
    let (result, dir) = time_pair("second", 1.0);
    assert!(result.passes(), "{result:?}");
    let text = std::fs::read_to_string(dir.join("sta.log")).unwrap();
    let run = paths::parse_sta(&text, "sta.log").unwrap();
    let library = prong::libfile::read_file(&library().join("build/lib/tt/prong_tt.lib")).unwrap();
    let lookup = |stage: &paths::Stage, rise: bool| {
        let name = if rise { "cell_rise" } else { "cell_fall" };
        paths::liberty_table(&library, &stage.cell, &stage.output, &stage.input, stage.when.as_deref(), name)
    };
    let swapped_lookup = |stage: &paths::Stage, rise: bool| lookup(stage, !rise);

    let chain = pair_chain();

    for input_rise in [true, false] {
        let path = run.path(input_rise).unwrap();
        let second = paths::second_calculation(&chain, input_rise, path, &run.dcalc, &lookup).unwrap();
        eprintln!("  {} input: Liberty sum {:.4} ps, OpenSTA {:.4} ps", paths::edge_name(input_rise), second.liberty_sum_ps, second.arrival_ps);
        second.check().unwrap();
        assert!((second.liberty_sum_ps - second.arrival_ps).abs() < 0.2, "{second:?}");
        let swapped = paths::second_calculation(&chain, input_rise, path, &run.dcalc, &swapped_lookup).unwrap();
        eprintln!("  with rise and fall swapped: {:.4} ps", swapped.liberty_sum_ps);
        assert!(swapped.check().is_err(), "{swapped:?}");
    }
}

/// The pair path's chain as a run traces it.
fn pair_chain() -> paths::Chain {
    let list = pair_list();
    let design = prong::structural::read_design(&list.verilog(&list.paths[0])).unwrap();
    let constraints = paths::parse_constraints(&std::fs::read_to_string(list.constraints(&list.paths[0])).unwrap(), "pair.sdc").unwrap();
    let kit = Kit::from_env().unwrap();
    let logic_of = |cell: &str| prong::characterise::load_cell(&kit, cell).map(|(_, logic)| logic);
    paths::trace(&design, &constraints, &logic_of, "pair.v").unwrap()
}

#[test]
fn a_path_that_ngspice_cannot_run_fails_without_a_value() {
    let (result, dir) = time_pair("cannot_run", 1.0);
    assert!(result.passes(), "{result:?}");
    let chain = pair_chain();
    let edge = &result.edges[0];
    assert!(edge.input_rise);
    let settings = deck_settings(edge, 30.0);

    // the output cannot have settled 30 ps after the input
    let error = format!("{:#}", paths::simulate(&dir, "rise", &chain, &settings).unwrap_err());
    assert!(error.contains("klu:") && error.contains("sparse:") && error.contains("pivtol:"), "{error}");
    eprintln!("  stopped early: {error}");

    // models that ngspice cannot load
    let opensta = dir.join("decks/rise.sp_1.sp");
    let text = std::fs::read_to_string(&opensta).unwrap();
    let models = text.lines().find(|line| line.contains("7nm_TT.pm")).unwrap().to_string();
    std::fs::write(&opensta, text.replace(&models, ".include \"missing_models.pm\"")).unwrap();
    let error = format!("{:#}", paths::simulate(&dir, "rise", &chain, &paths::DeckSettings { stop_ps: 1000.0, ..settings }).unwrap_err());
    assert!(error.contains("could not time"), "{error}");
    eprintln!("  no models: {error}");
}

#[test]
fn every_rung_of_the_path_ladder_gives_the_same_delay() {
    let (result, dir) = time_pair("rungs", 1.0);
    assert!(result.passes(), "{result:?}");
    let chain = pair_chain();
    for edge in &result.edges {
        let settings = deck_settings(edge, 1000.0);
        let name = paths::edge_name(edge.input_rise);
        let delays: Vec<f64> = paths::PATH_RUNGS
            .iter()
            .map(|(rung, options)| paths::simulate_rung(&dir, name, &chain, &settings, rung, options).unwrap().unwrap_or_else(|reason| panic!("{rung}: {reason}")))
            .collect();
        eprintln!("  {name} input: {delays:?} ps on the rungs {:?}", paths::PATH_RUNGS.map(|(rung, _)| rung));
        assert!(delays.iter().all(|delay| (delay - delays[0]).abs() < 0.01), "{delays:?}");
        assert!((delays[0] - edge.ngspice_ps.unwrap()).abs() < 1e-9);
    }
}

#[test]
fn a_path_without_its_library_fails_the_command() {
    let folder = run_dir("paths/no_library");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(library().join("prong.toml"), folder.join("prong.toml")).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_prong"))
        .args(["paths", "--list"])
        .arg(project().join("tests/cases/paths/pair.toml"))
        .args(["--corners", "tt", "--project"])
        .arg(&folder)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("{stderr}");
    assert!(!output.status.success());
    assert!(stderr.contains("no library") && stderr.contains("failed or missed"), "{stderr}");
    let record = paths::read_record(&folder, "pair").unwrap();
    assert!(record.results.iter().all(|result| result.failure.is_some() && result.edges.is_empty()));
}

#[test]
fn flat_cell_simulates_as_the_cell_netlist() {
    let kit = Kit::from_env().unwrap();
    let cell = "NAND2xp33_ASAP7_75t_R";
    let netlist = kit.netlist(cell).unwrap();
    let text = std::fs::read_to_string(&netlist).unwrap();
    let flat = prong::netlist::flat_subckt(&text, cell, "kit").unwrap();
    let nested = prong::netlist::read_cell(&netlist, cell).unwrap().spice;
    let (models, osdi) = prong::config::model_files(&kit.pdk_root, prong::header::Process::TT).unwrap();
    let dir = run_dir("paths/flat_cell");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(".spiceinit"), prong::plan::spiceinit(&osdi)).unwrap();

    // one falling output edge, through each netlist
    let mut delays = Vec::new();
    for (name, body) in [("flat", &flat), ("nested", &nested)] {
        let deck = format!(
            "* {name} NAND2xp33_R B rising\n.include \"{}\"\n{body}\n.temp 25\n.option klu abstol=1e-9\n\
             vvdd vdd 0 0.7\nvvss vss 0 0\nva a 0 0.7\nvb b 0 pwl(0 0 10p 0 30p 0.7)\n\
             xcell vss vdd a b y {cell}\ncload y 0 2f\n\
             .control\noption noinit\ntran 0.1p 200p\nmeas tran delay trig v(b) val=0.35 rise=1 targ v(y) val=0.35 fall=1\n\
             echo \"delay = $&delay\"\nquit\n.endc\n.end\n",
            models.display()
        );
        let path = dir.join(format!("{name}.sp"));
        std::fs::write(&path, deck).unwrap();
        let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(&dir).output().unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout);
        let delay: f64 = stdout
            .lines()
            .find_map(|line| line.strip_prefix("delay = ").map(|value| value.trim().parse().unwrap()))
            .unwrap_or_else(|| panic!("{name}: no delay printed:\n{stdout}\n{}", String::from_utf8_lossy(&output.stderr)));
        eprintln!("  {name}: {:.6} ps", delay * 1e12);
        delays.push(delay * 1e12);
    }
    assert!(delays[0] > 1.0 && (delays[0] - delays[1]).abs() < 1e-4, "{delays:?}");
}

/// Run sta/read_all.tcl in a folder; its status and output.
fn read_all(folder: &Path) -> (bool, String) {
    let output = Command::new("sta").args(["-no_splash", "-exit"]).arg(project().join("sta/read_all.tcl")).current_dir(folder).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    eprintln!("{text}");
    (output.status.success(), text)
}

/// A folder holding the test library and one path run, laid out as a project's build.
fn read_all_folder(name: &str) -> PathBuf {
    let (result, dir) = time_pair(&format!("read_all_{name}"), 1.0);
    assert!(result.failure.is_none(), "{result:?}");
    let folder = run_dir(&format!("paths/read_all_{name}_project"));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    let runs = folder.join("build/paths/pair/tt/pair");
    std::fs::create_dir_all(&runs).unwrap();
    std::fs::create_dir_all(folder.join("build/lib/tt")).unwrap();
    std::fs::copy(library().join("build/lib/tt/prong_tt.lib"), folder.join("build/lib/tt/prong_tt.lib")).unwrap();
    for file in ["pair.v", "pair.spef"] {
        std::fs::copy(dir.join(file), runs.join(file)).unwrap();
    }
    folder
}

#[test]
fn read_all_reads_the_library_and_spef_of_a_run() {
    let folder = read_all_folder("clean");
    let (passed, text) = read_all(&folder);
    assert!(passed && text.contains("tt: 1 library and 1 SPEF file(s), 0 problem(s)"), "{text}");
}

#[test]
fn read_all_fails_on_a_garbled_spef_or_a_library_warning() {
    let folder = read_all_folder("garbled");
    let spef = folder.join("build/paths/pair/tt/pair/pair.spef");
    let text = std::fs::read_to_string(&spef).unwrap();
    std::fs::write(&spef, text.replacen("*CAP", "*CAP\n1 u1:Y zero", 1)).unwrap();
    let (passed, output) = read_all(&folder);
    assert!(!passed && output.contains("FAILED build/paths/pair/tt/pair/pair.spef"), "{output}");

    // a library that OpenSTA reads with a warning
    std::fs::write(&spef, text).unwrap();
    std::fs::copy(project().join("tests/cases/header/garbled_semicolon.lib"), folder.join("build/lib/tt/prong_tt.lib")).unwrap();
    let (passed, output) = read_all(&folder);
    assert!(!passed && output.contains("FAILED build/lib/tt/prong_tt.lib"), "{output}");
}

#[test]
fn read_all_fails_with_nothing_to_read() {
    let folder = run_dir("paths/read_all_empty");
    std::fs::create_dir_all(folder.join("build/lib")).unwrap();
    let (passed, output) = read_all(&folder);
    assert!(!passed && output.contains("no library under build/lib"), "{output}");
}
