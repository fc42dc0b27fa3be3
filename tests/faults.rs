// Planted fault patches

use anyhow::{Context, Result, bail};
use prong::characterise::{Kit, load_cell};
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "XOR2xp5_ASAP7_75t_L";

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn run(command: &mut Command, what: &str) -> Result<String> {
    let output = command.output().with_context(|| format!("cannot start {what}"))?;
    if !output.status.success() {
        bail!("{what} failed: {}\n{}", output.status, String::from_utf8_lossy(&output.stderr));
    }
    Ok(String::from_utf8_lossy(&output.stdout).into_owned())
}

/// Copy the crate's sources into a fresh folder.
fn copy_crate(into: &Path) -> Result<()> {
    if into.exists() {
        std::fs::remove_dir_all(into)?;
    }
    std::fs::create_dir_all(into)?;
    for item in ["Cargo.toml", "Cargo.lock", "src", "decks", "sta"] {
        run(Command::new("cp").arg("-r").arg(project().join(item)).arg(into), &format!("copy of {item}"))?;
    }
    Ok(())
}

/// States of each pin as (pin, when list), from `prong arcs --format json` output.
fn states_by_pin(json: &str) -> Result<Vec<(String, Vec<String>, String)>> {
    let value: serde_json::Value = serde_json::from_str(json).context("prong arcs printed no JSON")?;
    let arcs = value["arcs"].as_array().context("no arcs in the JSON")?;
    arcs.iter()
        .map(|arc| {
            let pin = arc["pin"].as_str().context("arc without a pin")?.to_string();
            let sense = arc["sense"].as_str().context("arc without a sense")?.to_string();
            let whens = arc["states"]
                .as_array()
                .context("arc without states")?
                .iter()
                .map(|state| state["when"].as_str().unwrap_or("").to_string())
                .collect();
            Ok((pin, whens, sense))
        })
        .collect()
}

#[test]
fn drop_side_state_patch_removes_state_b_of_pin_a() -> Result<()> {
    let work: PathBuf = project().join("build/test-runs/drop_side_state");
    let copy = work.join("crate");
    let patch = project().join("tests/faults/drop_side_state.patch");

    // the patch names itself a test bug
    let text = std::fs::read_to_string(&patch)?;
    assert!(text.lines().next().unwrap_or("").starts_with("Deliberate test bug"), "first line of {}", patch.display());

    eprintln!("applying {} to a copy in {}", patch.display(), copy.display());
    copy_crate(&copy)?;
    run(Command::new("patch").arg("-p1").arg("--forward").arg("--input").arg(&patch).current_dir(&copy), "patch")?;

    eprintln!("building the patched copy");
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".into());
    run(
        Command::new(&cargo).args(["build", "--locked", "--quiet"]).env("CARGO_TARGET_DIR", work.join("target")).current_dir(&copy),
        "cargo build of the patched copy",
    )?;

    // the patched binary's arc list
    let binary = work.join("target/debug/prong");
    let patched = states_by_pin(&run(Command::new(&binary).args(["arcs", CELL, "--format", "json"]), "patched prong arcs")?)?;

    // the product's own arc list
    let kit = Kit::from_env()?;
    let (_, logic) = load_cell(&kit, CELL)?;
    let own: Vec<(String, Vec<String>, String)> = logic
        .arcs
        .iter()
        .map(|arc| (arc.pin.clone(), arc.states.iter().map(|s| s.when.clone()).collect(), arc.sense().liberty().to_string()))
        .collect();
    eprintln!("product: {own:?}");
    eprintln!("patched: {patched:?}");

    let pin = |list: &[(String, Vec<String>, String)], name: &str| list.iter().find(|(p, _, _)| p == name).cloned();
    let (_, own_a, own_sense) = pin(&own, "A").context("product has no arc from A")?;
    let (_, patched_a, patched_sense) = pin(&patched, "A").context("patched copy has no arc from A")?;
    assert_eq!(own_a, vec!["B".to_string(), "!B".to_string()], "product states of A");
    assert_eq!(own_sense, "non_unate");
    assert_eq!(patched_a, vec!["!B".to_string()], "patched states of A");
    assert_eq!(patched_sense, "positive_unate");
    assert_eq!(pin(&own, "B").map(|p| p.1), pin(&patched, "B").map(|p| p.1), "pin B must be untouched");
    Ok(())
}
