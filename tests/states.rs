// Every side state of a study pin

use anyhow::{Context, Result, bail};
use prong::characterise::{self, Kit};
use prong::config::Project;
use prong::noise::search;
use prong::noise::states::{self, Record};
use prong::noise::study::{Study, VictimName};
use prong::noise::sweep;
use prong::noise::{Edge, run};
use std::path::PathBuf;
use std::process::{Command, Output, Stdio};
use std::time::Instant;

mod common;
use common::{corner, project, run_dir};

fn case(name: &str) -> PathBuf {
    project().join("tests/cases/noise").join(name)
}

fn labels(victims: &[VictimName]) -> Vec<String> {
    victims.iter().map(VictimName::label).collect()
}

/// A project folder of the test's own, with the repository's limits and grids.
fn project_folder(test: &str) -> Result<PathBuf> {
    let folder = run_dir(test);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder)?;
    let toml = format!(
        "[library]\ncells = [\"MAJx2_ASAP7_75t_R\", \"BUFx4_ASAP7_75t_R\"]\ncorners = [\"tt_hot\"]\nspecification = \"{}\"\ngrids = \"{}\"\n",
        project().join("signoff/asap7.limits.toml").display(),
        project().join("grids/asap7.toml").display()
    );
    std::fs::write(folder.join("prong.toml"), toml)?;
    Ok(folder)
}

fn prong(arguments: &[&str]) -> Result<Output> {
    Command::new(env!("CARGO_BIN_EXE_prong")).args(arguments).output().context("cannot start prong")
}

#[test]
fn one_state_pins_study_exactly_that_state() -> Result<()> {
    let kit = Kit::from_env()?;
    let study = Study::read(&case("states_majx2.toml"))?;
    let corner = corner("tt_hot")?;
    for (label, when) in [("NAND3xp33_ASAP7_75t_R:A", "(B * C)"), ("BUFx4_ASAP7_75t_R:A", "(no side inputs)")] {
        let victim = VictimName::parse(label).unwrap();
        let expanded = states::states_of(&kit, &victim)?;
        println!("{label} expands to {:?}", labels(&expanded));
        assert_eq!(labels(&expanded), [label]);

        // the one state is taken without a run
        let state = sweep::study_state(&kit, &study, &expanded[0], &corner, &run_dir("states_one_state"), 2)?;
        let (_, studied, count) = sweep::victim_circuit(&kit, &study, &expanded[0], &corner, state)?;
        println!("{label} is studied in state {studied}, 1 of {count}");
        assert_eq!((state, studied.as_str(), count), (0, when, 1));
    }
    Ok(())
}

#[test]
fn several_states_expand_in_the_logic_order() -> Result<()> {
    let kit = Kit::from_env()?;
    let study = Study::read(&case("states_majx2.toml"))?;
    let corner = corner("tt_hot")?;
    for (label, count) in [("MAJx2_ASAP7_75t_R:B", 2), ("AOI22xp33_ASAP7_75t_R:A1", 3), ("XOR2xp5_ASAP7_75t_R:A", 2)] {
        let victim = VictimName::parse(label).unwrap();
        let (_, logic) = characterise::load_cell(&kit, &victim.cell)?;
        let arc = logic.arcs.iter().find(|arc| arc.pin == victim.pin).unwrap();
        let expected: Vec<String> = arc.states.iter().map(|state| format!("{label}:{}", state.when)).collect();
        let expanded = states::states_of(&kit, &victim)?;
        println!("{label} expands to {:?}", labels(&expanded));
        assert_eq!(labels(&expanded), expected);
        assert_eq!(expanded.len(), count);

        // each label is studied in its own state
        for (index, state) in expanded.iter().enumerate() {
            assert_eq!(sweep::study_state(&kit, &study, state, &corner, &run_dir("states_order"), 2)?, index);
        }

        // a victim that names its state keeps it, in the Liberty's spelling
        let squeezed = format!("{label}:{}", arc.states[1].when.replace(' ', ""));
        assert_eq!(labels(&states::states_of(&kit, &VictimName::parse(&squeezed).unwrap())?), [expected[1].clone()]);
    }
    Ok(())
}

#[test]
fn victims_choose_among_the_expanded_states() -> Result<()> {
    let kit = Kit::from_env()?;
    let root = project();
    let project = Project::read(root)?;
    let study = Study::read(&case("states_majx2.toml"))?;
    let names = |list: &[&str]| Some(list.iter().map(|name| name.to_string()).collect::<Vec<_>>());
    let both = ["MAJx2_ASAP7_75t_R:B:(A * !C)", "MAJx2_ASAP7_75t_R:B:(!A * C)"];

    println!("--states with the study file's victims, a state, the bare pin and a squeezed state");
    for (chosen, expected) in [(None, both.to_vec()), (names(&[both[1]]), vec![both[1]]), (names(&["MAJx2_ASAP7_75t_R:B"]), both.to_vec()), (names(&["MAJx2_ASAP7_75t_R:B:(!A*C)", both[1]]), vec![both[1]])] {
        let (victims, corners) = run::resolve(&kit, &study, &project, chosen, None, true)?;
        println!("  {:?} at {}", labels(&victims), corners[0].name);
        assert_eq!(labels(&victims), expected);
    }

    println!("without --states a state is not a label of the study file");
    let error = format!("{:#}", run::resolve(&kit, &study, &project, names(&[both[0]]), None, false).unwrap_err());
    println!("  {error}");
    assert!(error.contains("victim MAJx2_ASAP7_75t_R:B:(A * !C) is not in"), "{error}");
    assert_eq!(labels(&run::resolve(&kit, &study, &project, None, None, false)?.0), ["MAJx2_ASAP7_75t_R:B"]);

    println!("a state of a pin that the study does not run");
    let error = format!("{:#}", run::resolve(&kit, &study, &project, names(&["MAJx2_ASAP7_75t_R:C:(A * !B)"]), None, true).unwrap_err());
    println!("  {error}");
    assert!(error.contains("victim MAJx2_ASAP7_75t_R:C:(A * !B) is not among the arcs that") && error.contains(&both.join(", ")), "{error}");
    Ok(())
}

#[test]
fn states_that_do_not_sensitise_are_refused_before_any_run() -> Result<()> {
    let kit = Kit::from_env()?;
    let folder = project_folder("states_refused")?;
    let refused = case("states_refused.toml");
    let majority = case("states_majx2.toml");
    let states_list = "its states are (A * !C), (!A * C)";

    println!("a study file's victim, with and without --states");
    for with_states in [true, false] {
        let mut arguments = vec!["noise", "--study", refused.to_str().unwrap(), "--jobs", "2", "--project", folder.to_str().unwrap()];
        if with_states {
            arguments.push("--states");
        }
        let output = prong(&arguments)?;
        let error = String::from_utf8_lossy(&output.stderr);
        println!("  {}", error.trim());
        assert!(!output.status.success());
        assert!(error.contains("victim MAJx2_ASAP7_75t_R:B:(A * C): state '(A * C)' does not sensitise pin B of MAJx2_ASAP7_75t_R: with A=1 C=1 the output Y does not follow B"), "{error}");
        assert!(error.contains(states_list) && error.contains("states_refused.toml"), "{error}");
    }

    println!("--victims, with a condition that does not sensitise and with one that is no condition");
    for (when, cause) in [("(A * C)", "does not sensitise pin B of MAJx2_ASAP7_75t_R"), ("(!A * C * D)", "is no Boolean condition over the side inputs A, C"), ("(A ^ C)", "holds in the 2 states (A * !C) and (!A * C)")] {
        let victim = format!("MAJx2_ASAP7_75t_R:B:{when}");
        for with_states in [true, false] {
            let mut arguments = vec!["noise", "--study", majority.to_str().unwrap(), "--victims", &victim, "--jobs", "2", "--project", folder.to_str().unwrap()];
            if with_states {
                arguments.push("--states");
            }
            let output = prong(&arguments)?;
            let error = String::from_utf8_lossy(&output.stderr);
            println!("  {}", error.trim());
            assert!(!output.status.success());
            assert!(error.contains(&format!("victim {victim}: state '{when}'")) && error.contains(cause) && error.contains(states_list), "{error}");
        }
    }

    // nothing ran: no study folder, no run folder
    for name in ["states_refused", "states_majx2"] {
        let study_folder = folder.join("build/noise").join(name);
        assert!(!study_folder.exists(), "{} was made", study_folder.display());
    }
    assert!(!folder.join("build").exists(), "the refused runs left {}", folder.join("build").display());

    // the library call refuses the same way
    let study = Study::read(&refused)?;
    let project = Project::read(&folder)?;
    assert!(format!("{:#}", run::resolve(&kit, &study, &project, None, None, true).unwrap_err()).contains("does not sensitise pin B"));
    Ok(())
}

#[test]
fn the_states_study_runs_ten_batches() -> Result<()> {
    let kit = Kit::from_env()?;
    let project = Project::read(project())?;
    let study = states::expand_study(&kit, &Study::read(&project.root.join("studies/states.toml"))?)?;
    let (victims, corners) = run::resolve(&kit, &study, &project, None, None, true)?;
    println!("studies/states.toml runs {:?} at {} corners", labels(&victims), corners.len());
    assert_eq!(victims.len(), 5);
    assert_eq!(victims.len() * corners.len(), 10);
    assert!(victims.iter().all(|victim| victim.when.is_some()));
    Ok(())
}

#[test]
fn the_cut_sample_holds_both_edges() -> Result<()> {
    // a search of each edge starts from that edge's sample points
    let study = Study::read(&case("states_majx2.toml"))?;
    let drawn = search::sample(&study.space(), study.sample_points, study.seed)?;
    let edges: Vec<&str> = drawn.iter().map(|point| point.edge.name()).collect();
    println!("the sample of {} points has edges {edges:?}", drawn.len());
    assert!(Edge::ALL.iter().all(|edge| drawn.iter().any(|point| point.edge == *edge)));
    Ok(())
}

/// The state with the largest delay of one edge at the table point nearest the study's own,
/// found from the record's numbers alone.
fn slowest_in_record(record: &Record, pin: &str, edge: Edge, slew_ps: f64, load_ff: f64) -> String {
    let arc = record.model.arcs.iter().find(|arc| arc.pin == pin).unwrap();
    let nearest = |index: &[f64], value: f64| (0..index.len()).min_by(|&a, &b| (index[a] - value).abs().total_cmp(&(index[b] - value).abs())).unwrap();
    let mut slowest = (String::new(), f64::NEG_INFINITY);
    for group in arc.groups.iter().filter(|group| group.when.is_some()) {
        let table = if edge == Edge::Rise { &group.cell_rise } else { &group.cell_fall };
        let value = table.values[nearest(&table.index_1, slew_ps)][nearest(&table.index_2, load_ff)];
        if value > slowest.1 {
            slowest = (group.when.clone().unwrap(), value);
        }
    }
    slowest.0
}

#[test]
#[ignore = "end to end, about 16 minutes on 2 cores (934 s seen): the records of MAJx2_ASAP7_75t_R and BUFx4_ASAP7_75t_R at tt_hot, then both states of pin B"]
fn majx2_b_in_both_states_end_to_end() -> Result<()> {
    let started = Instant::now();
    let folder = project_folder("states_end_to_end")?;
    let study_path = case("states_majx2.toml");
    let study = Study::read(&study_path)?;
    let report = folder.join("report");

    // PRONG's own tables of the victim and the receiver
    eprintln!("characterising MAJx2_ASAP7_75t_R and BUFx4_ASAP7_75t_R at tt_hot in {}", folder.display());
    let status = Command::new(env!("CARGO_BIN_EXE_prong"))
        .args(["characterise", "--cells", "MAJx2_ASAP7_75t_R,BUFx4_ASAP7_75t_R", "--corners", "tt_hot", "--session-only", "--jobs", "2", "--project"])
        .arg(&folder)
        .stderr(Stdio::inherit())
        .status()
        .context("cannot start prong characterise")?;
    if !status.success() {
        bail!("prong characterise failed with {status}");
    }
    let characterised = started.elapsed().as_secs_f64();
    eprintln!("records made in {characterised:.0} s");

    // both states, then the report
    let status = Command::new(env!("CARGO_BIN_EXE_prong"))
        .args(["noise", "--study", study_path.to_str().unwrap(), "--states", "--jobs", "2", "--report", report.to_str().unwrap(), "--project", folder.to_str().unwrap()])
        .stderr(Stdio::inherit())
        .status()
        .context("cannot start prong noise")?;
    eprintln!("study run in {:.0} s, {:.0} s in all", started.elapsed().as_secs_f64() - characterised, started.elapsed().as_secs_f64());
    let text = std::fs::read_to_string(report.join("states_majx2.md")).with_context(|| format!("no report in {}", report.display()))?;

    // a search at its pass limit fails the run, and then its verdict must not be given
    let faults = text.split("## Faults").nth(1).context("the report has no Faults section")?;
    let unfinished: Vec<&str> = faults.lines().filter(|line| line.starts_with("- ")).collect();
    println!("prong noise ended with {status}, faults {unfinished:?}");
    assert_eq!(status.success(), unfinished.is_empty(), "{text}");
    for fault in &unfinished {
        assert!(fault.contains("search from") && fault.contains("is unfinished: reached its pass limit"), "a fault other than a search at its pass limit: {fault}");
        let state = if fault.contains(":B:(A * !C) at") { "(A * !C)" } else { "(!A * C)" };
        let objective = if fault.contains(": slowdown search") { "slowdown" } else { "speedup" };
        let edge = if fault.contains("search from rise") { "rise" } else { "fall" };
        let row = text.lines().find(|line| line.starts_with(&format!("| {edge} | "))).context("no verdict row")?;
        println!("  {edge} verdict row: {row}");
        assert!(row.contains(&format!("not judged (the {objective} search of state {state} is unfinished)")), "{row}");
    }

    println!("the report holds both states and a verdict for each edge");
    assert!(text.contains("## Side states") && text.contains("### MAJx2_ASAP7_75t_R pin B at 125 C"), "{text}");
    for when in ["(A * !C)", "(!A * C)"] {
        assert!(text.contains(&format!("| {when} | MAJx2_ASAP7_75t_R:B:{when} | ")), "{text}");
    }

    // the load from the record of the receiver
    let receiver = states::read_record(&folder, "tt_hot", "BUFx4_ASAP7_75t_R")?;
    let wire = prong::noise::circuit::read_layer_rc(&Kit::from_env()?.flow_home.join("platforms/asap7/setRC.tcl"), "M2")?;
    let load = states::study_load(&study, &wire, &receiver)?;
    let sentence = format!("The victim driver sees {:.3} fF at `tt_hot`: {:.3} fF of wire, 2.000 fF of coupling and {:.3} fF at the input of BUFx4_ASAP7_75t_R.", load.total_ff(), load.wire_ff, load.receiver_ff);
    println!("{sentence}");
    assert!(text.contains(&sentence), "{text}");

    // each edge's carried state, found again from the record's numbers
    let record = states::read_record(&folder, "tt_hot", "MAJx2_ASAP7_75t_R")?;
    for edge in Edge::ALL {
        let carried = slowest_in_record(&record, "B", edge, study.input_slew_ps, load.total_ff());
        println!("{} edge: the group without `when` carries {carried}", edge.name());
        let row = text.lines().find(|line| line.starts_with(&format!("| {} | ", edge.name()))).with_context(|| format!("no verdict row of the {} edge", edge.name()))?;
        println!("  {row}");
        assert!(row.starts_with(&format!("| {} | {carried} (", edge.name())), "{row}");
    }
    eprintln!("end to end in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}
