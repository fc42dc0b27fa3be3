// Multi-input switching: PRONG's MIS deck on NAND2xp33_R against a hand deck, the reference
// input in both directions and both arrival orders, and `prong mis` on bad input

mod common;

use anyhow::{Context, Result, anyhow, bail};
use common::{corner, project, run_dir};
use prong::characterise::{self, Kit};
use prong::mis::{self, Need, Pair};
use prong::ngspice::RunFolder;
use prong::playback::{self, Block, Hint, Point};
use std::process::Command;
use std::sync::atomic::AtomicUsize;

const CELL: &str = "NAND2xp33_ASAP7_75t_R";

/// A hint of the size of NAND2xp33_R's arcs at 20 ps and 2.88 fF (about 48 ps and 80 ps).
const HINT: Hint = Hint { delay_ps: 50.0, transition_min_ps: 55.0, transition_max_ps: 85.0 };

fn nand2_pair(need: Need) -> Result<(prong::netlist::FlatCell, prong::logic::Logic, Pair)> {
    let kit = Kit::from_env()?;
    let (flat, logic) = characterise::load_cell(&kit, CELL)?;
    let pair = mis::switching_pairs(&logic).pairs.into_iter().find(|pair| pair.need == need).ok_or_else(|| anyhow!("no {} pair", need.word()))?;
    Ok((flat, logic, pair))
}

/// PRONG's own MIS deck at the given points of one NAND2xp33_R pair at tt.
fn run_points(test: &str, need: Need, at: &[(f64, f64)]) -> Result<(Vec<f64>, Vec<f64>, RunFolder)> {
    let (flat, logic, pair) = nand2_pair(need)?;
    run_pair(test, &flat, &logic, pair, 2.88, HINT, at)
}

/// PRONG's own MIS deck at the given points of a pair at tt.
fn run_pair(
    test: &str,
    flat: &prong::netlist::FlatCell,
    logic: &prong::logic::Logic,
    pair: Pair,
    load_ff: f64,
    hint: Hint,
    at: &[(f64, f64)],
) -> Result<(Vec<f64>, Vec<f64>, RunFolder)> {
    let kit = Kit::from_env()?;
    let tt = corner("tt")?;
    let (header, _, _) = characterise::cell_grid(&kit, &flat.name, &tt)?;
    let (models, osdi) = prong::config::model_files(&kit.pdk_root, tt.process)?;
    let folder = RunFolder::prepare(&run_dir(test), &flat.spice, &prong::plan::spiceinit(&osdi))?;
    let points: Vec<Point> = at.iter().map(|(slew_ps, skew_ps)| Point { slew_ps: *slew_ps, skew_ps: *skew_ps, hint }).collect();
    let block = Block { id: "b0".into(), pair, load_ff, points };
    let (flat, logic) = (flat.clone(), logic.clone());
    let counter = AtomicUsize::new(0);
    let results = playback::run_blocks(&folder, "mis", &flat, &logic, &[block], &header, &tt, &models, &counter)?;
    let mut delays = Vec::new();
    let mut transitions = Vec::new();
    for (value, point) in results[0].iter().zip(at) {
        let value = value.clone().map_err(|reason| anyhow!("point {point:?} failed: {reason}"))?;
        delays.push(value.delay_ps);
        transitions.push(value.transition_ps);
    }
    Ok((delays, transitions, folder))
}

fn measure(log: &str, name: &str) -> Result<f64> {
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        if ["error", "singular", "too small", "transient op", "aborted", "failed"].iter().any(|word| lower.contains(word)) {
            bail!("ngspice failed: {}", line.trim());
        }
    }
    let line = log
        .lines()
        .find(|line| line.trim_start().starts_with(name) && line.contains('='))
        .ok_or_else(|| anyhow!("ngspice printed no {name}"))?;
    let value = line.split('=').nth(1).and_then(|rest| rest.split_whitespace().next()).unwrap_or("");
    let seconds: f64 = value.parse().map_err(|_| anyhow!("unparsed {name} line '{}'", line.trim()))?;
    if !seconds.is_finite() || seconds <= 0.0 {
        bail!("{name} line '{}' holds no positive value", line.trim());
    }
    Ok(seconds * 1e12)
}

/// One table point, both inputs falling with B 40 ps after A, against a deck written by hand:
/// the delay runs from A's crossing. Taken from B's it would be about 40 ps shorter.
#[test]
fn table_point_matches_the_hand_deck() -> Result<()> {
    let (delays, transitions, folder) = run_points("mis_hand_deck", Need::Either, &[(20.0, 40.0)])?;
    let kit = Kit::from_env()?;
    let (models, _) = prong::config::model_files(&kit.pdk_root, corner("tt")?.process)?;
    let deck = std::fs::read_to_string(project().join("tests/cases/mis/nand2_r_tt_fall_skew40.sp"))?;
    std::fs::write(folder.dir.join("hand.sp"), deck.replace("@MODELS@", &models.display().to_string()))?;
    let output = Command::new("ngspice")
        .args(["-b", "hand.sp"])
        .current_dir(&folder.dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.dir.join("hand.log"), &log)?;
    assert!(output.status.success(), "ngspice exited with {}; see {}/hand.log", output.status, folder.dir.display());
    let (hand_delay, hand_transition) = (measure(&log, "delay")?, measure(&log, "transition")?);
    eprintln!("A fall, B fall 40 ps later, 20 ps, 2.88 fF: PRONG {:.3} ps and {:.3} ps, hand deck {hand_delay:.3} ps and {hand_transition:.3} ps", delays[0], transitions[0]);
    // 2 % is a twentieth of the 40 ps that a delay from the wrong input would lose
    assert!((delays[0] - hand_delay).abs() <= 0.02 * hand_delay, "delay {:.3} ps against {hand_delay:.3} ps by hand", delays[0]);
    assert!((transitions[0] - hand_transition).abs() <= 0.02 * hand_transition, "transition {:.3} ps against {hand_transition:.3} ps by hand", transitions[0]);
    Ok(())
}

/// On NAND2xp33_R, 60 ps of skew in either order: with both inputs falling the delay from the
/// earlier input already meets the far end of its own side, and with both rising the delay
/// from the later input does. Timing from the other input would move it by the 60 ps of skew.
#[test]
fn reference_input_in_both_directions_and_both_orders() -> Result<()> {
    for need in [Need::Either, Need::Both] {
        let at = [(20.0, 60.0), (20.0, 300.0), (20.0, -60.0), (20.0, -300.0)];
        let (delays, _, _) = run_points(&format!("mis_reference_{}", need.word()), need, &at)?;
        eprintln!("{}: {delays:?}", need.word());
        for (near, far) in [(0, 1), (2, 3)] {
            let bound = (0.05 * delays[far]).max(2.0);
            assert!(
                (delays[near] - delays[far]).abs() <= bound,
                "{}: {:.2} ps at skew {} ps against {:.2} ps at {} ps",
                need.word(),
                delays[near],
                at[near].1,
                delays[far],
                at[far].1
            );
            assert!(delays[near] > 20.0 && delays[near] < 80.0, "{}: {:.2} ps is not a NAND2xp33 delay at 20 ps", need.word(), delays[near]);
        }
    }
    Ok(())
}

fn bad_project(test: &str, skew_file: Option<&str>) -> Result<std::path::PathBuf> {
    let folder = run_dir(test);
    if folder.exists() {
        std::fs::remove_dir_all(&folder)?;
    }
    std::fs::create_dir_all(folder.join("grids"))?;
    let toml = format!(
        "[library]\ncells = [\"{CELL}\"]\ncorners = [\"tt\"]\nspecification = \"{}\"\ngrids = \"{}\"\n",
        project().join("signoff/asap7.limits.toml").display(),
        project().join("grids/asap7.toml").display()
    );
    std::fs::write(folder.join("prong.toml"), toml)?;
    if let Some(text) = skew_file {
        std::fs::write(folder.join("grids/mis.toml"), text)?;
    }
    Ok(folder)
}

fn run_mis(folder: &std::path::Path) -> Result<(bool, String)> {
    let output = Command::new(env!("CARGO_BIN_EXE_prong")).args(["mis", "--jobs", "1", "--project"]).arg(folder).output()?;
    Ok((output.status.success(), String::from_utf8_lossy(&output.stderr).to_string()))
}

#[test]
fn a_garbled_skew_grid_file_fails_with_its_name() -> Result<()> {
    let folder = bad_project("mis_garbled_skews", Some("[[axis]]\ncell = \"X\"\ncorner = \"tt\"\npair = \"p\"\nskews = [0.0, -20.0]\n"))?;
    let (ok, stderr) = run_mis(&folder)?;
    assert!(!ok && stderr.contains("grids/mis.toml is not a valid skew grid file") && stderr.contains("do not increase"), "{stderr}");
    Ok(())
}

#[test]
fn a_missing_liberty_fails_and_names_the_characterise_command() -> Result<()> {
    let folder = bad_project("mis_no_liberty", None)?;
    let (ok, stderr) = run_mis(&folder)?;
    assert!(!ok && stderr.contains("prong_tt.lib does not exist") && stderr.contains("prong characterise"), "{stderr}");
    Ok(())
}

#[test]
fn a_missing_skew_axis_fails_and_names_the_refine_command() -> Result<()> {
    // a Liberty is there, but the skew grid file has no axis for the cell
    let folder = bad_project("mis_no_axis", Some("# no axis\n"))?;
    std::fs::create_dir_all(folder.join("build/lib/tt"))?;
    std::fs::write(folder.join("build/lib/tt/prong_tt.lib"), "library (prong_tt) {\n}\n")?;
    let (ok, stderr) = run_mis(&folder)?;
    assert!(!ok && stderr.contains(&format!("prong mis --refine --cells {CELL} --corners tt")), "{stderr}");
    Ok(())
}

/// A listed miss (`prong:miss:mis_transition_jump`). On OAI21xp5_ASAP7_75t_R at tt, A1 and A2
/// rising with B high and a 5 ps input slew, A2's edge kicks Y back up near the end of its fall.
/// Across a skew where that kick meets Y's crossing of 10 %, the transition jumps, and the
/// committed axis holds 51.25 ps and 52.5 ps with the jump between them. Linear interpolation
/// then misses the midpoint's transition by more than the bound, which refinement found (1.55 of
/// the bound) and playback's fixed points do not reach.
#[test]
#[ignore = "listed miss prong:miss:mis_transition_jump in signoff/pending"]
fn transition_between_two_skews_of_a_committed_axis_meets_the_midpoint() -> Result<()> {
    let kit = Kit::from_env()?;
    let (flat, logic) = characterise::load_cell(&kit, "OAI21xp5_ASAP7_75t_R")?;
    let pair = mis::switching_pairs(&logic)
        .pairs
        .into_iter()
        .find(|pair| pair.first == "A1" && pair.second == "A2" && pair.first_rise)
        .ok_or_else(|| anyhow!("no A1 A2 rising pair"))?;
    // the middle load of the pin's grid; the hint keeps the step at a tenth of the slew, as in the table's run
    let hint = Hint { delay_ps: 40.0, transition_min_ps: 40.0, transition_max_ps: 80.0 };
    let at = [(5.0, 51.25), (5.0, 51.875), (5.0, 52.5)];
    let (_, transitions, _) = run_pair("mis_transition_jump", &flat, &logic, pair, 2.88, hint, &at)?;
    let linear = (transitions[0] + transitions[2]) / 2.0;
    let bound = (0.05 * transitions[1]).max(2.0);
    eprintln!("transitions {transitions:?}: linear {linear:.2} ps against {:.2} ps, bound {bound:.2} ps", transitions[1]);
    assert!((linear - transitions[1]).abs() <= bound, "the midpoint's transition {:.2} ps lies {:.2} ps from linear interpolation, past the bound of {bound:.2} ps", transitions[1], (linear - transitions[1]).abs());
    Ok(())
}
