// Every side state of a study pin

use anyhow::{Context, Result};
use prong::characterise::{self, Kit};
use prong::config::Project;
use prong::noise::states;
use prong::noise::study::{Study, VictimName};
use prong::noise::sweep;
use prong::noise::run;
use std::path::PathBuf;
use std::process::{Command, Output};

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
