// Step rule and pin capacitance measurements

use anyhow::{Context, Result, bail};
use prong::characterise::{self, Kit};
use prong::config::{self, Corner};
use prong::header::{self, Flavour, Header};
use prong::netlist::FlatCell;
use prong::ngspice::{RunFolder, SessionLog};
use prong::plan::{self, ArcDeck, DeckOptions, Grid};
use prong::tables;
use std::path::{Path, PathBuf};
use std::time::Instant;

const STEP_CELL: &str = "AOI22xp33_ASAP7_75t_R";
const GRID_CORNERS: [(usize, usize); 4] = [(0, 0), (0, 6), (6, 0), (6, 6)];
const MOVE_PCT: f64 = 0.5;
const MOVE_PS: f64 = 0.1;

mod common;
use common::{corner, project, run_dir};

/// Corner, models, header, grid and run folder of the step cell at one corner.
fn corner_setup(kit: &Kit, flat: &FlatCell, corner_name: &str, dir: &Path) -> Result<(Corner, PathBuf, Header, Grid, RunFolder)> {
    let corner = corner(corner_name)?;
    let (models, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    let (header, grid, _) = characterise::cell_grid(kit, STEP_CELL, &corner)?;
    let folder = RunFolder::prepare(dir, &flat.spice, &plan::spiceinit(&osdi))?;
    Ok((corner, models, header, grid, folder))
}

/// Transient runs of each point, counted from the line each `tran` ends with: `No. of Data Rows`
/// when it runs to its stop time, `tran simulation interrupted` when the settle breakpoint ends it.
fn transients_per_point(log_path: &Path) -> Result<Vec<(String, usize)>> {
    let text = std::fs::read_to_string(log_path).with_context(|| format!("cannot read {}", log_path.display()))?;
    let mut points: Vec<(String, usize)> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if let Some(id) = line.strip_prefix("point ") {
            points.push((id.trim().to_string(), 0));
        } else if line.starts_with("No. of Data Rows") || line.starts_with("tran simulation interrupted") {
            match points.last_mut() {
                Some(point) => point.1 += 1,
                None => bail!("{}: a transient ran before the first point", log_path.display()),
            }
        }
    }
    Ok(points)
}

/// Run a deck in a prepared folder and time the session.
fn run_timed(folder: &RunFolder, deck_name: &str, deck: &str) -> Result<(SessionLog, f64)> {
    let start = Instant::now();
    let log = folder.run(deck_name, deck)?;
    Ok((log, start.elapsed().as_secs_f64()))
}

/// Delay, slew and step of one arc point, in seconds.
fn arc_point(log: &SessionLog, block: &str, i: usize, j: usize) -> std::result::Result<(f64, f64, f64), String> {
    let names = ["delay", "slew", "step"].map(|quantity| format!("{block}_{quantity}[{i},{j}]"));
    let values = log.values(&format!("{block}[{i},{j}]"), &names)?;
    Ok((values[0], values[1], values[2]))
}

struct Move {
    place: String,
    full_ps: f64,
    half_ps: f64,
    halved: bool,
}

impl Move {
    fn ps(&self) -> f64 {
        (self.half_ps - self.full_ps).abs()
    }

    fn pct(&self) -> f64 {
        100.0 * self.ps() / self.full_ps.abs()
    }

    fn within(&self) -> bool {
        self.pct() < MOVE_PCT || self.ps() < MOVE_PS
    }

    fn describe(&self) -> String {
        format!(
            "{}: {:.4} ps at step 1.0, {:.4} ps at step 0.5, moved {:.4} ps ({:.3} %)",
            self.place,
            self.full_ps,
            self.half_ps,
            self.ps(),
            self.pct()
        )
    }
}

#[test]
fn halving_the_step_moves_delay_and_slew_little() -> Result<()> {
    let test = "halving_the_step_moves_delay_and_slew_little";
    let kit = Kit::from_env()?;
    let (flat, logic) = characterise::load_cell(&kit, STEP_CELL)?;
    let dir = run_dir(test);
    let mut moves = Vec::new();
    let mut failures = Vec::new();

    for corner_name in ["tt", "ss"] {
        let (corner, models, header, grid, folder) = corner_setup(&kit, &flat, corner_name, &dir)?;

        // run the four grid corners at both step factors
        // With only the grid corners in the deck, the expected transition of each point
        // comes from the other grid corner run before it, not from its grid neighbour.
        let mut runs: Vec<(ArcDeck, SessionLog)> = Vec::new();
        for (factor, label) in [(1.0, "full"), (0.5, "half")] {
            let options = DeckOptions {
                step_factor: factor,
                slew_indexes: Some(vec![0, 6]),
                load_indexes: Some(vec![0, 6]),
                ..DeckOptions::default()
            };
            let deck = plan::arc_deck(&flat, &logic, &grid, &header, &corner, &models, &options)?;
            assert_eq!(deck.blocks.len(), 24, "{STEP_CELL} should have 12 states of 2 edges");
            let deck_name = format!("arc_{corner_name}_{label}.sp");
            eprintln!("{corner_name}: running {} blocks at 4 grid corners, step factor {factor} ({deck_name})", deck.blocks.len());
            let start = Instant::now();
            let log = folder.run(&deck_name, &deck.text)?;
            eprintln!("{corner_name}: step factor {factor} took {:.1} s", start.elapsed().as_secs_f64());
            runs.push((deck, log));
        }

        // compare each point of the two runs
        let (full_deck, full_log) = &runs[0];
        let (half_deck, half_log) = &runs[1];
        for (full_block, half_block) in full_deck.blocks.iter().zip(&half_deck.blocks) {
            let arc = &logic.arcs[full_block.arc];
            let state = &arc.states[full_block.state];
            let edge = if full_block.input_rise { "rise" } else { "fall" };
            for &(i, j) in &GRID_CORNERS {
                let place = format!(
                    "{corner_name} {} {} {edge} when {} at {} ps, {} fF",
                    full_block.id, arc.pin, state.when, grid.slews_ps[i], grid.loads_ff[j]
                );
                let full = arc_point(full_log, &full_block.id, i, j);
                let half = arc_point(half_log, &half_block.id, i, j);
                let ((full_delay, full_slew, full_step), (half_delay, half_slew, half_step)) = match (full, half) {
                    (Ok(full), Ok(half)) => (full, half),
                    (full, half) => {
                        for (factor, result) in [("1.0", full), ("0.5", half)] {
                            if let Err(reason) = result {
                                failures.push(format!("{place}: step factor {factor} failed: {reason}"));
                            }
                        }
                        continue;
                    }
                };

                // check the half run really used half the step
                // Each run takes its expected transition from its own neighbour, so the ratio
                // may stray from 0.5 by as much as that neighbour's slew moved.
                let halved = half_step / full_step <= 0.5 * (1.0 + MOVE_PCT / 100.0);
                if !halved {
                    failures.push(format!(
                        "{place}: step {:.3} ps at factor 0.5 against {:.3} ps at factor 1.0 is not halved",
                        half_step * 1e12,
                        full_step * 1e12
                    ));
                }

                for (quantity, full_value, half_value) in [("delay", full_delay, half_delay), ("slew", full_slew, half_slew)] {
                    let step_move = Move {
                        place: format!("{place} {quantity}"),
                        full_ps: full_value * 1e12,
                        half_ps: half_value * 1e12,
                        halved,
                    };
                    if !step_move.within() {
                        failures.push(step_move.describe());
                    }
                    moves.push(step_move);
                }
            }
        }
        eprintln!("{corner_name}: compared {} blocks at 4 grid corners", full_deck.blocks.len());
    }

    // report the worst moves, over all points and over those whose step was halved
    for (group, chosen) in [
        ("all", moves.iter().collect::<Vec<_>>()),
        ("halved-step", moves.iter().filter(|step_move| step_move.halved).collect()),
    ] {
        if let Some(worst) = chosen.iter().max_by(|a, b| a.ps().total_cmp(&b.ps())) {
            eprintln!("largest move in ps of {} {group} values: {}", chosen.len(), worst.describe());
        }
        if let Some(worst) = chosen.iter().max_by(|a, b| a.pct().total_cmp(&b.pct())) {
            eprintln!("largest move in percent of {} {group} values: {}", chosen.len(), worst.describe());
        }
    }
    let outside = moves.iter().filter(|step_move| !step_move.within()).count();
    eprintln!("{outside} of {} values moved by {MOVE_PCT} % and {MOVE_PS} ps or more", moves.len());
    let failed_points = failures.iter().filter(|failure| failure.contains(" failed: ")).count();
    let unhalved = failures.iter().filter(|failure| failure.ends_with("is not halved")).count();
    eprintln!("{failed_points} failed runs of a point, {unhalved} points whose step was not halved");

    assert!(failures.is_empty(), "{} failure(s) of the step-halving test:\n  {}", failures.len(), failures.join("\n  "));
    assert_eq!(moves.len(), 2 * 24 * 4 * 2, "every point should give a delay and a slew");
    Ok(())
}

#[test]
fn arc_edge_wall_time() -> Result<()> {
    let test = "arc_edge_wall_time";
    let kit = Kit::from_env()?;
    let (flat, logic) = characterise::load_cell(&kit, STEP_CELL)?;
    let dir = run_dir(test);
    let mut rows = Vec::new();
    let mut failures = Vec::new();

    for corner_name in ["tt", "ss"] {
        let (corner, models, header, grid, folder) = corner_setup(&kit, &flat, corner_name, &dir)?;

        // time one session per grid corner
        // A lone point has no neighbour, so its step follows the input slew alone.
        for &(i, j) in &GRID_CORNERS {
            let options = DeckOptions {
                step_factor: 1.0,
                slew_indexes: Some(vec![i]),
                load_indexes: Some(vec![j]),
                ..DeckOptions::default()
            };
            let deck = plan::arc_deck(&flat, &logic, &grid, &header, &corner, &models, &options)?;
            let deck_name = format!("arc_{corner_name}_{i}_{j}.sp");
            eprintln!(
                "{corner_name}: timing {} edges at {} ps, {} fF ({deck_name})",
                deck.blocks.len(),
                grid.slews_ps[i],
                grid.loads_ff[j]
            );
            let (log, seconds) = run_timed(&folder, &deck_name, &deck.text)?;

            // every edge must have measured for the time to count
            for block in &deck.blocks {
                if let Err(reason) = arc_point(&log, &block.id, i, j) {
                    failures.push(format!("{corner_name} {}[{i},{j}]: {reason}", block.id));
                }
            }
            let transients: usize =
                transients_per_point(&folder.dir.join(&deck_name).with_extension("log"))?.iter().map(|point| point.1).sum();
            rows.push((corner_name, grid.slews_ps[i], grid.loads_ff[j], deck.blocks.len(), transients, seconds));
        }
    }

    // print the table
    eprintln!("wall time per edge, {STEP_CELL}, step factor 1.0, one ngspice thread");
    eprintln!("| Corner | Slew (ps) | Load (fF) | Edges | Transients | Session (s) | Per edge (ms) |");
    eprintln!("|---|---|---|---|---|---|---|");
    for (corner_name, slew, load, edges, transients, seconds) in &rows {
        eprintln!(
            "| {corner_name} | {slew} | {load} | {edges} | {transients} | {seconds:.2} | {:.0} |",
            1000.0 * seconds / *edges as f64
        );
    }

    assert!(failures.is_empty(), "{} edge(s) failed:\n  {}", failures.len(), failures.join("\n  "));
    Ok(())
}

/// A cell holding only the capacitor of a netlist in tests/cases/measurement.
fn capacitor_cell(file: &str) -> Result<FlatCell> {
    let path = project().join("tests/cases/measurement").join(file);
    let spice = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let ports: Vec<String> = ["VSS", "VDD", "A", "Y"].map(String::from).to_vec();
    Ok(FlatCell {
        name: "CAPONLY".into(),
        source: path.display().to_string(),
        ports: ports.clone(),
        vdd: "VDD".into(),
        vss: "VSS".into(),
        inputs: vec!["A".into()],
        outputs: vec!["Y".into()],
        nets: ports,
        devices: Vec::new(),
        spice,
    })
}

fn pin_cap_of_capacitor(test: &str, file: &str, want_ff: f64) -> Result<()> {
    let kit = Kit::from_env()?;
    let corner = corner("tt")?;
    let (models, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    let header = header::read_header(&header::family_files(&kit.flow_home, Flavour::R, corner.process)?)?;
    let cell = capacitor_cell(file)?;
    let inputs = vec!["A".to_string()];
    let states = vec![("A".to_string(), Vec::new())];

    // run one slow edge each way
    let deck = plan::pin_cap_deck(&cell, &inputs, &states, 320.0, 0.72, &header, &corner, &models, plan::TIMING_OPTIONS)?;
    let folder = RunFolder::prepare(&run_dir(test), &cell.spice, &plan::spiceinit(&osdi))?;
    eprintln!("{test}: running {} edges of {file} at tt, 320 ps, 0.72 fF", deck.blocks.len());
    let log = folder.run("pin_cap.sp", &deck.text)?;
    let pins = tables::pin_capacitances("CAPONLY", &deck, &log)?;

    // compare with the capacitor
    assert_eq!(pins.len(), 1, "{pins:?}");
    assert_eq!(pins[0].pin, "A");
    for (edge, value) in [("rise", pins[0].rise), ("fall", pins[0].fall)] {
        let error_pct = 100.0 * (value - want_ff) / want_ff;
        eprintln!("{test}: {edge} {value:.5} fF against {want_ff} fF ({error_pct:+.3} %)");
        assert!(error_pct.abs() < 1.0, "{edge} capacitance {value} fF is not {want_ff} fF within 1 %");
    }
    Ok(())
}

#[test]
fn pin_cap_of_1ff_capacitor() -> Result<()> {
    pin_cap_of_capacitor("pin_cap_of_1ff_capacitor", "caponly_1f.sp", 1.0)
}

#[test]
fn pin_cap_of_2p5ff_capacitor() -> Result<()> {
    pin_cap_of_capacitor("pin_cap_of_2p5ff_capacitor", "caponly_2p5f.sp", 2.5)
}

/// Supply charge and internal energy of INVx1 with a 200 fF load, an edge each way.
#[test]
fn inverter_supply_energy_is_the_load_cv2() -> Result<()> {
    let test = "inverter_supply_energy_is_the_load_cv2";
    let cell = "INVx1_ASAP7_75t_R";
    let load_ff = 200.0;
    let kit = Kit::from_env()?;
    let (flat, logic) = characterise::load_cell(&kit, cell)?;
    let corner = corner("tt")?;
    let (models, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    let (header, _, _) = characterise::cell_grid(&kit, cell, &corner)?;
    let folder = RunFolder::prepare(&run_dir(test), &flat.spice, &plan::spiceinit(&osdi))?;
    let grid = Grid { slews_ps: vec![20.0], loads_ff: vec![load_ff] };
    let deck = plan::arc_deck(&flat, &logic, &grid, &header, &corner, &models, &DeckOptions::default())?;
    eprintln!("{test}: {cell} at tt, 20 ps, {load_ff} fF");
    let log = folder.run("arc.sp", &deck.text)?;

    // the load's C*VDD^2 by hand
    let vdd = corner.vdd;
    let load_cv2_fj = load_ff * vdd * vdd;
    let supplied_fj = |rise: bool| -> Result<f64> {
        let block = deck.blocks.iter().find(|b| b.output_rise == rise).context("no block for the edge")?;
        let values = log.values(&format!("{}[0,0]", block.id), &[format!("{}_charge[0,0]", block.id)]).map_err(anyhow::Error::msg)?;
        Ok(vdd * values[0] * 1e15)
    };
    let rise_fj = supplied_fj(true)?;
    let fall_fj = supplied_fj(false)?;
    let tables = tables::arc_tables(cell, &logic, &deck, &log, vdd)?;
    let power = &tables[0].power[0];
    let (rise_internal, fall_internal) = (power.rise_power.values[0][0], power.fall_power.values[0][0]);
    eprintln!(
        "{test}: C*VDD^2 {load_cv2_fj:.3} fJ; VDD times supply charge {rise_fj:.3} fJ on the rising output, {fall_fj:.3} fJ on the falling one; internal {rise_internal:.4} and {fall_internal:.4} fJ"
    );

    // the rising output draws the load's charge, within 3 %; half of it or none fails
    assert!((rise_fj / load_cv2_fj - 1.0).abs() < 0.03, "rising output: {rise_fj} fJ against C*VDD^2 {load_cv2_fj} fJ");
    // the falling output draws almost nothing from VDD
    assert!(fall_fj.abs() < 0.03 * load_cv2_fj, "falling output: {fall_fj} fJ from VDD");
    // the written energies are the cell's own, small beside the load's in both tables
    assert!(rise_internal.abs() < 0.03 * load_cv2_fj && fall_internal.abs() < 0.03 * load_cv2_fj);
    Ok(())
}
