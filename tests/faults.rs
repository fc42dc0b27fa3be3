// Planted fault patches

use anyhow::{Context, Result, anyhow, bail};
use prong::characterise::{Kit, load_cell};
use prong::config;
use prong::libfile::{self, Group};
use prong::paths::liberty_table;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::sync::Mutex;
use std::time::{Duration, Instant};

const XOR: &str = "XOR2xp5_ASAP7_75t_L";
const MAJ: &str = "MAJx2_ASAP7_75t_R";

// Tables that the patch must leave alone agree to this, in ps
const TOLERANCE_PS: f64 = 0.01;

// One build at a time: the patched copies share a target folder, and each build overwrites
// target/debug/prong, so the binary is copied out before the next build starts.
static BUILDS: Mutex<()> = Mutex::new(());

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

/// Apply a planted patch to a copy of the crate under build/test-runs/NAME, build it, and give its binary.
fn patched_prong(name: &str) -> Result<PathBuf> {
    let work = project().join("build/test-runs").join(name);
    let copy = work.join("crate");
    let patch = project().join("tests/faults").join(format!("{name}.patch"));

    // the patch names itself a test bug
    let text = std::fs::read_to_string(&patch).with_context(|| format!("cannot read {}", patch.display()))?;
    assert!(text.lines().next().unwrap_or("").starts_with("Deliberate test bug"), "first line of {}", patch.display());

    let _build = BUILDS.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    eprintln!("applying {} to a copy in {}", patch.display(), copy.display());
    copy_crate(&copy)?;
    run(Command::new("patch").arg("-p1").arg("--forward").arg("--input").arg(&patch).current_dir(&copy), "patch")?;

    eprintln!("building the patched copy of {name}");
    let started = Instant::now();
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".into());
    let target = project().join("build/test-runs/patched-target");
    run(
        Command::new(&cargo).args(["build", "--locked", "--quiet", "--jobs", "2"]).env("CARGO_TARGET_DIR", &target).current_dir(&copy),
        "cargo build of the patched copy",
    )?;
    let binary = work.join("prong");
    std::fs::copy(target.join("debug/prong"), &binary).with_context(|| format!("cannot copy the patched binary to {}", binary.display()))?;
    eprintln!("  built in {:.0} s", started.elapsed().as_secs_f64());
    Ok(binary)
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
    let binary = patched_prong("drop_side_state")?;

    // the patched binary's arc list
    let patched = states_by_pin(&run(Command::new(&binary).args(["arcs", XOR, "--format", "json"]), "patched prong arcs")?)?;

    // the product's own arc list
    let kit = Kit::from_env()?;
    let (_, logic) = load_cell(&kit, XOR)?;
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

/// Start `prong characterise` on a scratch copy of tests/cases/faults, its standard error in characterise.log there.
fn start_characterise(binary: &Path, folder: &Path) -> Result<Child> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder)?;
    for entry in std::fs::read_dir(project().join("tests/cases/faults"))? {
        let path = entry?.path();
        std::fs::copy(&path, folder.join(path.file_name().context("case file without a name")?))?;
    }
    let log = std::fs::File::create(folder.join("characterise.log"))?;
    Command::new(binary)
        .args(["characterise", "--jobs", "2", "--project"])
        .arg(folder)
        .stdout(Stdio::null())
        .stderr(log)
        .spawn()
        .with_context(|| format!("cannot start {}", binary.display()))
}

/// Wait for each run, printing the last line of its log every 30 s, and fail on any run that failed.
fn wait_for(runs: &mut [(&str, Child, PathBuf)]) -> Result<()> {
    let started = Instant::now();
    let mut done = vec![None; runs.len()];
    let mut shown = Instant::now();
    while done.iter().any(Option::is_none) {
        std::thread::sleep(Duration::from_millis(500));
        for (k, (_, child, _)) in runs.iter_mut().enumerate() {
            if done[k].is_none() {
                done[k] = child.try_wait()?;
            }
        }
        if shown.elapsed() >= Duration::from_secs(30) {
            shown = Instant::now();
            for ((name, _, folder), _) in runs.iter().zip(&done).filter(|(_, status)| status.is_none()) {
                match std::fs::read_to_string(folder.join("characterise.log")) {
                    Ok(log) => eprintln!("  {name}: {}", log.lines().last().unwrap_or("(nothing yet)")),
                    Err(error) => eprintln!("  {name}: cannot read its log yet ({error})"),
                }
            }
        }
    }

    // name each failed run with the end of its log
    let mut failures = Vec::new();
    for ((name, _, folder), status) in runs.iter().zip(&done) {
        let status = status.expect("every run has ended");
        let log = std::fs::read_to_string(folder.join("characterise.log")).with_context(|| format!("cannot read the log of the {name} run"))?;
        let lines: Vec<&str> = log.lines().collect();
        if status.success() {
            eprintln!("  {name}: {}", lines.iter().rev().find(|line| line.starts_with("total:")).unwrap_or(&"no total line"));
        } else {
            failures.push(format!("{name} exited with {status}:\n{}", lines[lines.len().saturating_sub(20)..].join("\n")));
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }
    eprintln!("  both runs ended after {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}

/// `when` of each timing group of MAJx2's output for one related pin, None for the group without it.
fn whens(library: &Group, related: &str) -> Result<Vec<Option<String>>> {
    let pin = library.group("cell", MAJ)?.group("pin", "Y")?;
    let mut found = Vec::new();
    for timing in pin.groups_of("timing") {
        if timing.attr_str("related_pin")? == related {
            found.push(timing.simple_attr("when")?.map(|attr| attr.value.clone()));
        }
    }
    Ok(found)
}

/// A table of pin B's group with `when`, or without it for None, as rows of values.
fn values(library: &Group, when: Option<&str>, name: &str) -> Result<Vec<Vec<f64>>> {
    Ok(liberty_table(library, MAJ, "Y", "B", when, name)?.values)
}

/// Largest difference of two tables point by point, infinite where their shapes differ.
fn largest_difference(first: &[Vec<f64>], second: &[Vec<f64>]) -> f64 {
    if first.len() != second.len() || first.iter().zip(second).any(|(a, b)| a.len() != b.len()) {
        return f64::INFINITY;
    }
    first.iter().flatten().zip(second.iter().flatten()).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max)
}

/// A table of pin B at one grid point.
fn value_at(library: &Group, when: Option<&str>, name: &str, slew_ps: f64, load_ff: f64) -> Result<f64> {
    let table = liberty_table(library, MAJ, "Y", "B", when, name)?;
    let row = table.index_1.iter().position(|slew| (slew - slew_ps).abs() < 1e-9).ok_or_else(|| anyhow!("no slew {slew_ps} ps in {:?}", table.index_1))?;
    let column = table.index_2.iter().position(|load| (load - load_ff).abs() < 1e-9).ok_or_else(|| anyhow!("no load {load_ff} fF in {:?}", table.index_2))?;
    Ok(table.values[row][column])
}

#[test]
fn drop_slowest_state_patch_lowers_cell_rise_of_pin_b() -> Result<()> {
    let started = Instant::now();
    let work = project().join("build/test-runs/drop_slowest_state");
    let (own_folder, patched_folder) = (work.join("product"), work.join("patched"));
    let limits = config::read_arc_limits(&project().join("signoff/sample.limits.toml"))?;

    // start the product's run while the patched copy builds
    eprintln!("characterising {MAJ} at tt with the product's prong in {}", own_folder.display());
    let own_run = start_characterise(Path::new(env!("CARGO_BIN_EXE_prong")), &own_folder)?;
    let binary = patched_prong("drop_slowest_state")?;
    eprintln!("characterising {MAJ} at tt with the patched prong in {}", patched_folder.display());
    let patched_run = start_characterise(&binary, &patched_folder)?;
    wait_for(&mut [("product", own_run, own_folder.clone()), ("patched", patched_run, patched_folder.clone())])?;

    let library = |folder: &Path| libfile::read_file(&folder.join("build/lib/tt/prong_tt.lib"));
    let (own, patched) = (library(&own_folder)?, library(&patched_folder)?);
    let (kept, dropped) = ("(A * !C)", "(!A * C)");

    // timing groups of pin B
    let own_b = whens(&own, "B")?;
    let patched_b = whens(&patched, "B")?;
    eprintln!("pin B groups, product {own_b:?}, patched {patched_b:?}");
    assert!(own_b.contains(&Some(dropped.into())) && own_b.contains(&Some(kept.into())) && own_b.contains(&None), "product groups of B: {own_b:?}");
    assert!(!patched_b.contains(&Some(dropped.into())), "patched library keeps {dropped} on B: {patched_b:?}");
    // a pin left with one state is written with its group without `when` alone
    assert_eq!(patched_b, vec![None], "patched groups of B");

    // the patched group holds the kept state alone
    let kept_rise = largest_difference(&values(&patched, None, "cell_rise")?, &values(&own, Some(kept), "cell_rise")?);
    eprintln!("patched cell_rise of B without when differs from the product's {kept} by at most {kept_rise} ps");
    assert!(kept_rise <= TOLERANCE_PS, "patched cell_rise of B without when is not the product's {kept}: {kept_rise} ps apart");

    // the product's group holds the slower state at the point sign-off sampled
    let (slew, load) = (160.0, 2.88);
    let own_slow = value_at(&own, Some(dropped), "cell_rise", slew, load)?;
    let own_fast = value_at(&own, Some(kept), "cell_rise", slew, load)?;
    let own_group = value_at(&own, None, "cell_rise", slew, load)?;
    let patched_group = value_at(&patched, None, "cell_rise", slew, load)?;
    let drop_ps = own_group - patched_group;
    eprintln!(
        "cell_rise at {slew} ps, {load} fF: product {dropped} {own_slow} ps, {kept} {own_fast} ps, group {own_group} ps; patched group {patched_group} ps ({:+.1} %)",
        -100.0 * drop_ps / own_group
    );
    assert!(own_slow > own_fast, "{dropped} is not the slower state at {slew} ps, {load} fF");
    assert_eq!(own_group, own_slow, "product cell_rise of B without when");
    assert!(drop_ps > limits.bound_ps(own_group), "the patched group moves by {drop_ps} ps, within {} ps", limits.bound_ps(own_group));

    // cell_fall keeps the kept state, the slower one on that edge
    let fall_moved = largest_difference(&values(&own, None, "cell_fall")?, &values(&patched, None, "cell_fall")?);
    eprintln!("cell_fall of B without when moves by at most {fall_moved} ps");
    assert!(fall_moved <= TOLERANCE_PS, "cell_fall of B without when moved by {fall_moved} ps");

    // pins A and C are untouched
    for pin in ["A", "C"] {
        let (own_pin, patched_pin) = (whens(&own, pin)?, whens(&patched, pin)?);
        assert_eq!(own_pin.iter().filter(|when| when.is_some()).count(), 2, "product states of {pin}: {own_pin:?}");
        assert_eq!(patched_pin, own_pin, "patched states of {pin}");
    }
    eprintln!("done in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}
