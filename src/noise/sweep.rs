// Study runs

use super::circuit::{self, Circuit, Measure, Run};
use super::glitch::{self, GlitchOutcome, GlitchRow};
use super::points::{self, Levels, Row};
use super::search::{self, GlitchObjective, GlitchSearch, Objective, RailCheck, SearchRun};
use super::states;
use super::study::{Study, VictimName};
use super::{Edge, GlitchPoint, Point, STAGES, Space};
use crate::characterise::{self, Kit};
use crate::config::{self, Corner};
use crate::logic::Sense;
use crate::ngspice::RunFolder;
use crate::plan;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

/// Window after the edge for the calibration runs, which have no nominal delay to go by.
pub const CALIBRATION_WINDOW_PS: f64 = 2000.0;

/// Runs in one ngspice deck at most, so that progress is printed as work goes on.
pub const RUNS_PER_DECK: usize = 60;

/// The buffer of the victim's flavour: aggressor driver and both receivers.
pub fn buffer_of(cell: &str) -> Result<String> {
    let flavour = config::flavour_of(cell)?;
    Ok(format!("BUFx4{}", flavour.cell_suffix()))
}

fn edge_index(edge: Edge) -> usize {
    match edge {
        Edge::Rise => 0,
        Edge::Fall => 1,
    }
}

/// Figures of the nominal runs that place every edge of the study.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Calibration {
    /// Path delay with a quiet-low aggressor at nominal rails, by victim wire edge (rise, fall)
    pub nominal_delay_ps: [f64; 2],
    /// Victim wire crossing at the receiver input after the victim input edge starts
    pub wire_cross_ps: [f64; 2],
    /// Victim wire 10 % to 90 % transition at the receiver input
    pub wire_transition_ps: [f64; 2],
    /// Aggressor wire crossing after its input edge starts, by aggressor wire edge
    pub aggressor_cross_ps: [f64; 2],
    /// Receiver output from its last middle crossing to within the settle share of its rail
    pub output_tail_ps: [f64; 2],
    pub skews_ps: Vec<f64>,
    /// The earlier input edge of every point starts here
    pub settle_ps: f64,
    /// Part of every window after the slowest path: the whole input edge and twice the slower tail
    pub margin_ps: f64,
    /// Victim edge of the fixed placement, late enough for an aggressor at the earliest skew
    pub fixed_victim_start_ps: f64,
    /// Window of the fixed placement after the later edge
    pub fixed_window_ps: f64,
}

/// Where a point's edges are placed: in its own window, or at the fixed placement that every
/// point of a batch once shared, which stays as the check of the first.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Placement {
    Own,
    Fixed,
}

impl Calibration {
    /// Check the nominal figures and work out both placements.
    pub fn new(study: &Study, circuit: &Circuit, nominal_delay_ps: [f64; 2], wire_cross_ps: [f64; 2], wire_transition_ps: [f64; 2], aggressor_cross_ps: [f64; 2], output_tail_ps: [f64; 2]) -> Result<Calibration> {
        for value in nominal_delay_ps.iter().chain(&wire_cross_ps).chain(&wire_transition_ps).chain(&aggressor_cross_ps).chain(&output_tail_ps) {
            if !(value.is_finite() && *value > 0.0) {
                bail!("a calibration figure is {value} ps; every one must be positive");
            }
        }
        let transition = wire_transition_ps[0].max(wire_transition_ps[1]);
        let skews_ps = study.skews_ps(transition);
        let earliest_skew = skews_ps.iter().cloned().fold(f64::INFINITY, f64::min);
        let mut victim_start_ps = study.settle_ps;
        for victim in 0..2 {
            for aggressor in 0..2 {
                let offset = wire_cross_ps[victim] - aggressor_cross_ps[aggressor] + earliest_skew;
                victim_start_ps = victim_start_ps.max(study.settle_ps - offset);
            }
        }
        // a whole femtosecond past the least start, so that rounding never puts the earliest
        // aggressor edge before the settle
        let fixed_victim_start_ps = (victim_start_ps * 1e3).ceil() / 1e3 + 1e-3;
        let slowest = nominal_delay_ps[0].max(nominal_delay_ps[1]);
        let fixed_window_ps = circuit.edge_ps() + 4.0 * slowest + transition;
        let margin_ps = circuit.edge_ps() + 2.0 * output_tail_ps[0].max(output_tail_ps[1]);
        Ok(Calibration { nominal_delay_ps, wire_cross_ps, wire_transition_ps, aggressor_cross_ps, output_tail_ps, skews_ps, settle_ps: study.settle_ps, margin_ps, fixed_victim_start_ps, fixed_window_ps })
    }

    /// Start of the aggressor input edge after the victim's, so that the wires cross the point's
    /// skew apart; 0 for a quiet aggressor.
    pub fn aggressor_offset_ps(&self, point: &Point) -> f64 {
        if point.pattern.is_quiet() {
            return 0.0;
        }
        let (_, aggressor_end) = point.pattern.aggressor_levels(point.edge);
        let aggressor_edge = if aggressor_end { Edge::Rise } else { Edge::Fall };
        self.wire_cross_ps[edge_index(point.edge)] - self.aggressor_cross_ps[edge_index(aggressor_edge)] + self.skews_ps[point.skew]
    }

    /// Starts of the victim and aggressor input edges at a point.
    pub fn starts_ps(&self, point: &Point, placement: Placement) -> (f64, f64) {
        let offset = self.aggressor_offset_ps(point);
        match placement {
            Placement::Own => (self.settle_ps + (-offset).max(0.0), self.settle_ps + offset.max(0.0)),
            Placement::Fixed => (self.fixed_victim_start_ps, self.fixed_victim_start_ps + offset),
        }
    }

    /// A point's own window after its later edge starts: the slowest nominal path, the largest
    /// slowdown measured before its stage, and the margin.
    pub fn window_ps(&self, slowdown_bound_ps: f64) -> f64 {
        self.nominal_delay_ps[0].max(self.nominal_delay_ps[1]) + slowdown_bound_ps.max(0.0) + self.margin_ps
    }
}

/// Each stage's VDD and ground as shares of nominal VDD, from their level indexes.
fn rail_shares(study: &Study, vdd: &[usize; STAGES], ground: &[usize; STAGES]) -> ([f64; STAGES], [f64; STAGES]) {
    (vdd.map(|level| study.vdd[level]), ground.map(|level| study.ground[level]))
}

/// The transient of one study point in its own window, after stages whose largest slowdown
/// was `slowdown_bound_ps`.
pub fn run_of(study: &Study, circuit: &Circuit, calibration: &Calibration, point: &Point, id: &str, slowdown_bound_ps: f64) -> Run {
    placed_run(study, circuit, calibration, point, id, Placement::Own, slowdown_bound_ps)
}

/// The transient of one study point at a placement.
pub fn placed_run(study: &Study, circuit: &Circuit, calibration: &Calibration, point: &Point, id: &str, placement: Placement, slowdown_bound_ps: f64) -> Run {
    let wire_rises = point.edge == Edge::Rise;
    let input_rises = wire_rises != circuit.inverting;
    let (victim_start, aggressor_start) = calibration.starts_ps(point, placement);
    let window = match placement {
        Placement::Own => calibration.window_ps(slowdown_bound_ps),
        Placement::Fixed => calibration.fixed_window_ps,
    };
    let (vdd, ground) = rail_shares(study, &point.vdd, &point.ground);
    Run {
        id: id.to_string(),
        description: search::label(point),
        vdd,
        ground,
        victim_levels: (!input_rises, input_rises),
        victim_start_ps: victim_start,
        aggressor_levels: point.pattern.aggressor_levels(point.edge),
        aggressor_start_ps: aggressor_start,
        stop_ps: victim_start.max(aggressor_start) + window,
        measures: vec![Measure::Delay],
    }
}

/// The transient of one glitch point: the victim input held, the aggressor edge at the settle.
/// Its window is the slowest nominal path and the margin, because no victim edge slows.
pub fn glitch_run_of(study: &Study, calibration: &Calibration, point: &GlitchPoint, id: &str) -> Run {
    let high = point.level.is_high();
    let rises = point.aggressor == Edge::Rise;
    let (vdd, ground) = rail_shares(study, &point.vdd, &point.ground);
    Run {
        id: id.to_string(),
        description: search::glitch_label(point),
        vdd,
        ground,
        victim_levels: (high, high),
        victim_start_ps: calibration.settle_ps,
        aggressor_levels: (!rises, rises),
        aggressor_start_ps: calibration.settle_ps,
        stop_ps: calibration.settle_ps + calibration.window_ps(0.0),
        measures: vec![Measure::Glitch],
    }
}

/// A glitch point's row from what its run printed; shares are of the receiver's own VDD.
pub fn glitch_row_of(study: &Study, circuit: &Circuit, part: &str, point: &GlitchPoint, printed: &Printed) -> GlitchRow {
    let receiver_vdd = study.vdd[point.vdd[1]] * circuit.vdd;
    let outcome = match printed {
        Ok(values) => match (values.get("glitch_in"), values.get("glitch_out")) {
            (Some(&input), Some(&output)) if input.is_finite() && output.is_finite() => {
                let (input_mv, output_mv) = (input * 1e3, output * 1e3);
                GlitchOutcome::Measured {
                    input_mv,
                    input_pct: glitch::share_pct(input_mv, receiver_vdd),
                    output_mv,
                    output_pct: glitch::share_pct(output_mv, receiver_vdd),
                    // a point that the study's own options served has no rung key
                    rung: values.get("rung").map_or(0, |rung| *rung as u32),
                    reruns: values.get("reruns").map_or(0, |reruns| *reruns as u32),
                }
            }
            (input, output) => GlitchOutcome::Failed { reason: format!("glitch peaks {input:?} V and {output:?} V are not both numbers") },
        },
        Err(reason) => GlitchOutcome::Failed { reason: reason.clone() },
    };
    GlitchRow { part: part.to_string(), point: *point, outcome }
}

/// The state of a pin whose `when` is given, as the Liberty writes it.
pub fn state_named(kit: &Kit, victim: &VictimName, when: &str) -> Result<usize> {
    let (_, logic) = characterise::load_cell(kit, &victim.cell)?;
    states::named_state(&victim.cell, states::pin_arc(&logic, victim)?, when).with_context(|| format!("victim {}", victim.label()))
}

/// The circuit of a victim arc at a corner, with the victim's side inputs in a given state.
pub fn victim_circuit(kit: &Kit, study: &Study, victim: &VictimName, corner: &Corner, state: usize) -> Result<(Circuit, String, usize)> {
    let (flat, logic) = characterise::load_cell(kit, &victim.cell)?;
    let arc = states::pin_arc(&logic, victim)?;
    let chosen = arc.states.get(state).ok_or_else(|| anyhow!("{} has no state {state}", victim.label()))?;
    let inverting = match chosen.sense {
        Sense::PositiveUnate => false,
        Sense::NegativeUnate => true,
        Sense::NonUnate => bail!("{} state {} is not unate", victim.label(), chosen.when),
    };
    let buffer_name = buffer_of(&victim.cell)?;
    let (buffer, _) = characterise::load_cell(kit, &buffer_name)?;
    let (header, _, _) = characterise::cell_grid(kit, &victim.cell, corner)?;
    let (models, _) = config::model_files(&kit.pdk_root, corner.process)?;
    let set_rc = kit.flow_home.join("platforms/asap7/setRC.tcl");
    let wire = circuit::read_layer_rc(&set_rc, &study.wire_layer)?;
    let circuit = Circuit {
        victim: flat,
        pin: arc.pin.clone(),
        output: arc.output.clone(),
        side: chosen.side.clone(),
        inverting,
        buffer,
        corner: corner.name.clone(),
        temp: corner.temp,
        vdd: corner.vdd,
        models,
        options: study.options.clone(),
        slew_ps: study.input_slew_ps,
        settle_ps: study.settle_ps,
        max_step_ps: study.max_step_ps,
        wire,
        wire_length_um: study.wire_length_um,
        coupling_ff: study.coupling_ff,
        load_ff: study.load_ff,
        shape: plan::edge_shape(&header.driver_waveform)?,
    };
    let when = if chosen.side.is_empty() { "(no side inputs)".to_string() } else { chosen.when.clone() };
    Ok((circuit, when, arc.states.len()))
}

/// Values a run printed, or why it failed.
pub type Printed = std::result::Result<HashMap<String, f64>, String>;

fn names_of(run: &Run) -> Vec<String> {
    let mut names = Vec::new();
    for measure in &run.measures {
        let keys: &[&str] = match measure {
            Measure::Delay => &["delay", "crossings", "final_gap"],
            Measure::VictimWire => &["wire_cross", "wire_transition", "out_tail"],
            Measure::AggressorWire => &["agg_cross"],
            Measure::Glitch => &["glitch_in", "glitch_out", "final_gap"],
        };
        names.extend(keys.iter().map(|key| format!("{}_{key}", run.id)));
    }
    names
}

/// Worker folders of one arc at one corner, and the counters its progress line reads.
pub struct Engine {
    pub label: String,
    pub base: PathBuf,
    pub jobs: usize,
    pub cells_spice: String,
    pub spiceinit: String,
    pub retry_options: Vec<String>,
    pub transients: AtomicUsize,
    /// Transients that failed, retries included
    pub failed: AtomicUsize,
    pub started: Instant,
}

impl Engine {
    pub fn new(label: &str, base: &Path, jobs: usize, circuit: &Circuit, osdi: &Path, retry_options: &[String]) -> Engine {
        let mut cells_spice = circuit.victim.spice.clone();
        if circuit.buffer.name != circuit.victim.name {
            cells_spice.push('\n');
            cells_spice.push_str(&circuit.buffer.spice);
        }
        Engine {
            label: label.to_string(),
            base: base.to_path_buf(),
            jobs: jobs.max(1),
            cells_spice,
            spiceinit: plan::spiceinit(osdi),
            retry_options: retry_options.to_vec(),
            transients: AtomicUsize::new(0),
            failed: AtomicUsize::new(0),
            started: Instant::now(),
        }
    }

    /// Run a list of transients on the workers, each in its own window and then in longer ones
    /// until it settles (see `settle_windows`).
    pub fn run(&self, circuit: &Circuit, part: &str, runs: &[Run]) -> Result<Vec<Printed>> {
        settle_windows(runs, &mut |factor, again| {
            let name = if factor == 1.0 { part.to_string() } else { format!("{part} window x{factor}") };
            self.run_rungs(circuit, &name, again)
        })
    }

    /// Run a list of transients on the workers. A run that fails is run again with each of the
    /// study's retry options in turn; the rung that served is kept as the value `rung`.
    fn run_rungs(&self, circuit: &Circuit, part: &str, runs: &[Run]) -> Result<Vec<Printed>> {
        let mut printed = self.run_once(circuit, part, runs)?;
        for (rung, options) in self.retry_options.iter().enumerate() {
            let failed: Vec<usize> = (0..runs.len()).filter(|&index| printed[index].is_err()).collect();
            if failed.is_empty() {
                break;
            }
            let retried = Circuit { options: options.clone(), ..circuit.clone() };
            let again: Vec<Run> = failed.iter().map(|&index| runs[index].clone()).collect();
            let results = self.run_once(&retried, &format!("{part} retry {}", rung + 1), &again)?;
            for (&index, result) in failed.iter().zip(results) {
                printed[index] = match (result, &printed[index]) {
                    (Ok(mut values), _) => {
                        values.insert("rung".to_string(), (rung + 1) as f64);
                        Ok(values)
                    }
                    (Err(reason), Err(before)) => Err(format!("{before}; with `{options}`: {reason}")),
                    (Err(reason), Ok(_)) => Err(reason),
                };
            }
        }
        Ok(printed)
    }

    fn run_once(&self, circuit: &Circuit, part: &str, runs: &[Run]) -> Result<Vec<Printed>> {
        for run in runs {
            circuit.check_run(run)?;
        }
        let per_deck = runs.len().div_ceil(self.jobs).clamp(1, RUNS_PER_DECK);
        let decks: Vec<&[Run]> = runs.chunks(per_deck).collect();
        let next = AtomicUsize::new(0);
        let done = AtomicUsize::new(0);
        let results: Mutex<Vec<Option<Result<Vec<Printed>>>>> = Mutex::new((0..decks.len()).map(|_| None).collect());
        std::thread::scope(|scope| {
            for worker in 0..self.jobs.min(decks.len()) {
                let (next, done, results, decks) = (&next, &done, &results, &decks);
                scope.spawn(move || {
                    loop {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        if index >= decks.len() {
                            break;
                        }
                        let result = self.run_deck(circuit, worker, decks[index]);
                        let finished = decks[index].len();
                        let failed = match &result {
                            Ok(printed) => printed.iter().filter(|value| value.is_err()).count(),
                            Err(_) => finished,
                        };
                        self.transients.fetch_add(finished, Ordering::Relaxed);
                        self.failed.fetch_add(failed, Ordering::Relaxed);
                        let so_far = done.fetch_add(finished, Ordering::Relaxed) + finished;
                        eprintln!(
                            "{}: {part} {so_far}/{} transients; arc {} run, {} failed, {:.0} s",
                            self.label,
                            runs.len(),
                            self.transients.load(Ordering::Relaxed),
                            self.failed.load(Ordering::Relaxed),
                            self.started.elapsed().as_secs_f64()
                        );
                        results.lock().unwrap()[index] = Some(result);
                    }
                });
            }
        });
        let mut printed = Vec::with_capacity(runs.len());
        for (index, result) in results.into_inner().unwrap().into_iter().enumerate() {
            let result = result.ok_or_else(|| anyhow!("{}: deck {index} of {part} never ran", self.label))?;
            printed.extend(result?);
        }
        Ok(printed)
    }

    fn run_deck(&self, circuit: &Circuit, worker: usize, runs: &[Run]) -> Result<Vec<Printed>> {
        let dir = self.base.join(format!("w{worker}"));
        let folder = RunFolder::prepare(&dir, &self.cells_spice, &self.spiceinit)?;
        std::fs::rename(dir.join("cell.sp"), dir.join("cells.sp")).with_context(|| format!("cannot name {}/cells.sp", dir.display()))?;
        let deck = circuit.deck(runs, &dir.display().to_string())?;
        let log = folder.run("coupled_paths.sp", &deck)?;
        Ok(runs
            .iter()
            .map(|run| {
                let names = names_of(run);
                log.values(&run.id, &names).map(|values| names.iter().map(|name| name[run.id.len() + 1..].to_string()).zip(values).collect()).or_else(|reason| {
                    // a run that has not settled measures nothing but its gap, and runs again
                    match log.values(&run.id, &[format!("{}_final_gap", run.id)]).as_deref() {
                        Ok([gap]) if run.checks_settling() && *gap > circuit::SETTLE_SHARE => Ok([("final_gap".to_string(), *gap)].into_iter().collect()),
                        _ => Err(reason),
                    }
                })
            })
            .collect())
    }
}

/// Windows a run may take, as multiples of its own: a run that has not settled is run again
/// with its window doubled, and one still unsettled at the last fails.
pub const WINDOW_FACTORS: [f64; 3] = [1.0, 2.0, 4.0];

/// Run transients through `run`, which takes the window factor and the runs, and run again with
/// the next window every run whose settling node lies more than the settle share of its swing
/// from its final level at the stop time. The windows taken past the first are kept as the
/// value `reruns`; a run still unsettled at the last window fails.
pub fn settle_windows(runs: &[Run], run: &mut dyn FnMut(f64, &[Run]) -> Result<Vec<Printed>>) -> Result<Vec<Printed>> {
    let mut printed = run(WINDOW_FACTORS[0], runs)?;
    if printed.len() != runs.len() {
        bail!("{} results for {} runs", printed.len(), runs.len());
    }
    let mut reruns = vec![0usize; runs.len()];
    for (attempt, &factor) in WINDOW_FACTORS.iter().enumerate().skip(1) {
        let unsettled: Vec<usize> = (0..runs.len()).filter(|&index| runs[index].checks_settling() && matches!(printed[index].as_ref().ok().and_then(final_gap), Some(gap) if gap > circuit::SETTLE_SHARE)).collect();
        if unsettled.is_empty() {
            break;
        }
        let again: Vec<Run> = unsettled.iter().map(|&index| runs[index].widened(factor)).collect();
        let results = run(factor, &again)?;
        if results.len() != again.len() {
            bail!("{} results for {} runs again with the window x{factor}", results.len(), again.len());
        }
        for (&index, result) in unsettled.iter().zip(results) {
            printed[index] = result;
            reruns[index] = attempt;
        }
    }
    let last = *WINDOW_FACTORS.last().unwrap();
    for (index, result) in printed.iter_mut().enumerate() {
        let run = &runs[index];
        let Ok(values) = result else { continue };
        if run.checks_settling() {
            match final_gap(values) {
                None => {
                    *result = Err(format!("{} printed no final gap", run.id));
                    continue;
                }
                Some(gap) if gap > circuit::SETTLE_SHARE => {
                    *result = Err(format!(
                        "not settled: {:.2} % of the swing from its final level at the stop time, with the window x{last} ({:.1} ps after the later edge)",
                        100.0 * gap,
                        last * run.window_ps()
                    ));
                    continue;
                }
                Some(_) => {}
            }
        }
        values.insert("reruns".to_string(), reruns[index] as f64);
    }
    Ok(printed)
}

/// The gap of a run's settling node from its final level, as a share of its swing.
fn final_gap(values: &HashMap<String, f64>) -> Option<f64> {
    values.get("final_gap").copied().filter(|gap| gap.is_finite() && *gap >= 0.0)
}

/// A study point's row from what its run printed.
pub fn row_of(part: &str, point: &Point, printed: &Printed, calibration: &Calibration) -> Row {
    let outcome = match printed {
        Ok(values) => match (values.get("delay"), values.get("crossings")) {
            (Some(&delay), Some(&crossings)) if delay > 0.0 && crossings >= 1.0 => {
                let delay_ps = delay * 1e12;
                let nominal = calibration.nominal_delay_ps[edge_index(point.edge)];
                let rung = values.get("rung").copied().unwrap_or(0.0) as u32;
                let reruns = values.get("reruns").copied().unwrap_or(0.0) as u32;
                let change_ps = delay_ps - nominal;
                points::Outcome::Measured { delay_ps, change_ps, change_pct: 100.0 * change_ps / nominal, crossings: crossings.round() as u32, rung, reruns }
            }
            (delay, crossings) => points::Outcome::Failed { reason: format!("delay {delay:?} s with {crossings:?} crossings is no path delay") },
        },
        Err(reason) => points::Outcome::Failed { reason: reason.clone() },
    };
    Row { part: part.to_string(), point: *point, outcome }
}

pub fn change_of(row: &Row) -> search::Outcome {
    match &row.outcome {
        points::Outcome::Measured { change_ps, .. } => Ok(*change_ps),
        points::Outcome::Failed { reason } => Err(reason.clone()),
    }
}

/// What one victim arc at one corner gave, beside its points file.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ArcSummary {
    pub made_by: String,
    pub victim: String,
    pub corner: String,
    pub temp: f64,
    pub state: String,
    pub inverting: bool,
    pub calibration: Option<Calibration>,
    pub searches: Vec<SearchRun>,
    /// Searches with every ground at 0, for the reference's case of supply noise alone
    #[serde(default)]
    pub supply_searches: Vec<SearchRun>,
    pub rail_checks: Vec<RailCheck>,
    /// The corner's VDD in V, which the glitch shares are taken against
    #[serde(default)]
    pub vdd: f64,
    /// Whether the glitch part ran, so that a glitch points file stands beside the points file
    #[serde(default)]
    pub glitch: bool,
    /// Searches for the largest glitch at each quiet level
    #[serde(default)]
    pub glitch_searches: Vec<GlitchSearch>,
    /// Transients run, retries included
    pub transients: usize,
    /// Points left without a value after every solver rung
    pub failed_points: usize,
    /// Points that a retry rung measured after the study's own options failed
    pub retried_points: usize,
    /// Points run again with a longer window because they had not settled in their own
    #[serde(default)]
    pub rerun_points: usize,
    pub seconds: f64,
    /// Why the arc stopped before its search, where it did
    pub stopped: Option<String>,
    /// Rows written to the points file and the glitch points file. A summary without them is
    /// refused, because a cut file could not be told from a short one.
    #[serde(default)]
    pub rows_written: Option<RowCounts>,
}

/// Rows a batch wrote, which the report step checks its files against.
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq)]
pub struct RowCounts {
    pub points: usize,
    pub glitch: usize,
}

impl ArcSummary {
    /// The summary of an arc before any of its parts has run.
    pub fn new(made_by: &str, victim: &str, corner: &str, temp: f64, state: &str, inverting: bool) -> ArcSummary {
        ArcSummary {
            made_by: made_by.to_string(),
            victim: victim.to_string(),
            corner: corner.to_string(),
            temp,
            state: state.to_string(),
            inverting,
            calibration: None,
            searches: Vec::new(),
            supply_searches: Vec::new(),
            rail_checks: Vec::new(),
            vdd: 0.0,
            glitch: false,
            glitch_searches: Vec::new(),
            transients: 0,
            failed_points: 0,
            retried_points: 0,
            rerun_points: 0,
            seconds: 0.0,
            stopped: None,
            rows_written: None,
        }
    }

    /// Reasons the arc does not pass: a stop, an unfinished search or a failed rail check.
    pub fn faults(&self) -> Vec<String> {
        let mut faults = Vec::new();
        if let Some(reason) = &self.stopped {
            faults.push(format!("stopped: {reason}"));
        }
        for (scope, run) in self.searches.iter().map(|run| ("", run)).chain(self.supply_searches.iter().map(|run| ("supply-only ", run))) {
            if let Some(why) = run.unfinished() {
                faults.push(format!("{scope}{} search from {} is unfinished: {why}", run.objective.name(), search::label(&run.start)));
            }
        }
        for run in &self.glitch_searches {
            if let Some(why) = run.unfinished() {
                faults.push(format!("glitch search for the largest {} peak from {} is unfinished: {why}", run.objective.name(), search::glitch_label(&run.start)));
            }
        }
        for check in &self.rail_checks {
            if !check.passed() {
                faults.push(format!(
                    "{} rail check failed: {} worse vector(s), {} failed vector(s) of {}",
                    check.objective.name(),
                    check.worse.len(),
                    check.failed.len(),
                    check.vectors
                ));
            }
        }
        faults
    }
}

pub fn levels_of(study: &Study, calibration: &Calibration) -> Levels {
    Levels { skews_ps: calibration.skews_ps.clone(), vdd: study.vdd.clone(), ground: study.ground.clone() }
}

/// Folder of a study's points files and summaries.
pub fn study_dir(root: &Path, study: &Study) -> PathBuf {
    root.join("build/noise").join(&study.name)
}

pub fn points_path(root: &Path, study: &Study, victim: &VictimName, corner: &str) -> PathBuf {
    study_dir(root, study).join(format!("{}_{corner}.csv", victim.stem()))
}

pub fn glitch_path(root: &Path, study: &Study, victim: &VictimName, corner: &str) -> PathBuf {
    study_dir(root, study).join(format!("{}_{corner}_glitch.csv", victim.stem()))
}

pub fn summary_path(root: &Path, study: &Study, victim: &VictimName, corner: &str) -> PathBuf {
    study_dir(root, study).join(format!("{}_{corner}.json", victim.stem()))
}

/// The side state a victim is studied in: the one its study file names, or else the slowest.
pub fn study_state(kit: &Kit, study: &Study, victim: &VictimName, corner: &Corner, base: &Path, jobs: usize) -> Result<usize> {
    match &victim.when {
        Some(when) => state_named(kit, victim, when),
        None => slowest_state(kit, study, victim, corner, base, jobs),
    }
}

/// Pick the side state with the slowest nominal path over both edges, where the pin has several.
fn slowest_state(kit: &Kit, study: &Study, victim: &VictimName, corner: &Corner, base: &Path, jobs: usize) -> Result<usize> {
    let (_, _, states) = victim_circuit(kit, study, victim, corner, 0)?;
    if states == 1 {
        return Ok(0);
    }
    let mut slowest: Option<(usize, f64)> = None;
    for state in 0..states {
        let (circuit, when, _) = victim_circuit(kit, study, victim, corner, state)?;
        let (_, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
        let engine = Engine::new(&format!("{} at {}", victim.label(), corner.name), &base.join(format!("state{state}")), jobs, &circuit, &osdi, &study.retry_options);
        let runs: Vec<Run> = Edge::ALL.iter().map(|&edge| quiet_run(&circuit, study, edge, &format!("s{}", edge_index(edge)), vec![Measure::Delay])).collect();
        let printed = engine.run(&circuit, &format!("state {when}"), &runs)?;
        let mut total = 0.0;
        for (run, result) in runs.iter().zip(&printed) {
            let values = result.as_ref().map_err(|reason| anyhow!("{} state {when}, run {}: {reason}", victim.label(), run.description))?;
            total += values["delay"];
        }
        if slowest.is_none_or(|(_, delay)| total > delay) {
            slowest = Some((state, total));
        }
    }
    slowest.map(|(state, _)| state).with_context(|| format!("{} at {}: no state gave a nominal delay", victim.label(), corner.name))
}

/// A victim edge at nominal rails with the aggressor held low, placed at the settle.
fn quiet_run(circuit: &Circuit, study: &Study, edge: Edge, id: &str, measures: Vec<Measure>) -> Run {
    let input_rises = (edge == Edge::Rise) != circuit.inverting;
    Run {
        id: id.to_string(),
        description: format!("victim wire {} alone at nominal rails", edge.name()),
        vdd: [1.0; STAGES],
        ground: [0.0; STAGES],
        victim_levels: (!input_rises, input_rises),
        victim_start_ps: study.settle_ps,
        aggressor_levels: (false, false),
        aggressor_start_ps: study.settle_ps,
        stop_ps: study.settle_ps + circuit.edge_ps() + CALIBRATION_WINDOW_PS,
        measures,
    }
}

/// Run each victim edge alone and each aggressor edge alone at nominal rails, and place the
/// study's edges from what they give.
pub fn calibrate(engine: &Engine, circuit: &Circuit, study: &Study) -> Result<Calibration> {
    let mut runs: Vec<Run> = Edge::ALL.iter().map(|&edge| quiet_run(circuit, study, edge, &format!("v{}", edge_index(edge)), vec![Measure::Delay, Measure::VictimWire])).collect();
    for edge in Edge::ALL {
        let rises = edge == Edge::Rise;
        runs.push(Run {
            id: format!("a{}", edge_index(edge)),
            description: format!("aggressor wire {} alone at nominal rails", edge.name()),
            victim_levels: (false, false),
            aggressor_levels: (!rises, rises),
            measures: vec![Measure::AggressorWire],
            ..runs[0].clone()
        });
    }
    let printed = engine.run(circuit, "calibration", &runs)?;
    let mut figures: HashMap<String, f64> = HashMap::new();
    for (run, result) in runs.iter().zip(&printed) {
        let values = result.as_ref().map_err(|reason| anyhow!("calibration run '{}' failed: {reason}", run.description))?;
        for (name, value) in values {
            figures.insert(format!("{}_{name}", run.id), *value * 1e12);
        }
    }
    Calibration::new(
        study,
        circuit,
        [figures["v0_delay"], figures["v1_delay"]],
        [figures["v0_wire_cross"], figures["v1_wire_cross"]],
        [figures["v0_wire_transition"], figures["v1_wire_transition"]],
        [figures["a0_agg_cross"], figures["a1_agg_cross"]],
        [figures["v0_out_tail"], figures["v1_out_tail"]],
    )
}

/// Run the study of one victim arc at one corner and write its points file and summary.
pub fn study_arc(kit: &Kit, root: &Path, study: &Study, victim: &VictimName, corner: &Corner, jobs: usize, made_by: &str) -> Result<ArcSummary> {
    let label = format!("{} at {}", victim.label(), corner.name);
    let base = study_dir(root, study).join("runs").join(format!("{}_{}", victim.stem(), corner.name));
    let started = Instant::now();
    for path in [points_path(root, study, victim, &corner.name), glitch_path(root, study, victim, &corner.name), summary_path(root, study, victim, &corner.name)] {
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }

    // side state and circuit
    let state = study_state(kit, study, victim, corner, &base, jobs)?;
    let (circuit, when, _) = victim_circuit(kit, study, victim, corner, state)?;
    let (_, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    let engine = Engine::new(&label, &base, jobs, &circuit, &osdi, &study.retry_options);
    let mut summary = ArcSummary::new(made_by, &victim.label(), &corner.name, corner.temp, &when, circuit.inverting);
    summary.vdd = corner.vdd;

    // calibration: each victim edge alone, each aggressor edge alone
    let calibration = calibrate(&engine, &circuit, study);
    let calibration = match calibration {
        Ok(calibration) => calibration,
        Err(error) => {
            summary.stopped = Some(format!("{error:#}"));
            return finish(root, study, victim, corner, &engine, summary, &[], &[], None, started);
        }
    };
    summary.calibration = Some(calibration.clone());

    // every part after the calibration; a part that stops keeps the points run before it
    let mut rows: Vec<Row> = Vec::new();
    let mut glitch_rows: Vec<GlitchRow> = Vec::new();
    let delay = study_parts(study, &circuit, &calibration, &engine, victim, &mut summary, &mut rows);
    let glitch = match &delay {
        Ok(()) if study.glitch_points > 0 => {
            summary.glitch = true;
            glitch_parts(study, &circuit, &calibration, &engine, &mut summary, &mut glitch_rows)
        }
        _ => Ok(()),
    };
    if let Err(error) = delay.and(glitch) {
        summary.stopped = Some(format!("{error:#}"));
    }
    finish(root, study, victim, corner, &engine, summary, &rows, &glitch_rows, Some(&calibration), started)
}

/// The largest slowdown of the rows measured so far, which bounds the windows of the next
/// stage. The stages run in a fixed order, so the windows do not depend on the worker count.
pub fn largest_slowdown(rows: &[Row]) -> f64 {
    rows.iter().filter_map(|row| if let points::Outcome::Measured { change_ps, .. } = row.outcome { Some(change_ps) } else { None }).fold(0.0, f64::max)
}

/// Nominal rails, sample, searches and rail checks of one arc, in that order.
fn study_parts(study: &Study, circuit: &Circuit, calibration: &Calibration, engine: &Engine, victim: &VictimName, summary: &mut ArcSummary, rows: &mut Vec<Row>) -> Result<()> {
    let space = study.space();
    // every pattern and skew at nominal rails, then the sample
    let mut known: HashMap<Point, search::Outcome> = HashMap::new();
    let measure = |part: &str, wanted: &[Point], rows: &mut Vec<Row>, known: &mut HashMap<Point, search::Outcome>| -> Result<Vec<search::Outcome>> {
        let fresh: Vec<Point> = {
            let mut seen = std::collections::HashSet::new();
            wanted.iter().filter(|point| !known.contains_key(*point) && seen.insert(**point)).copied().collect()
        };
        let bound = largest_slowdown(rows);
        let runs: Vec<Run> = fresh.iter().enumerate().map(|(index, point)| run_of(study, circuit, calibration, point, &format!("p{index}"), bound)).collect();
        let printed = engine.run(circuit, part, &runs)?;
        for (point, result) in fresh.iter().zip(&printed) {
            let row = row_of(part, point, result, calibration);
            known.insert(*point, change_of(&row));
            rows.push(row);
        }
        Ok(wanted.iter().map(|point| known[point].clone()).collect())
    };
    measure("nominal", &space.nominal_points(), rows, &mut known)?;
    let drawn = search::sample(&space, study.sample_points, study.seed)?;
    let sampled = measure("sample", &drawn, rows, &mut known)?;

    // the searches of both objectives on a space, one for each victim edge from the worst
    // measured points of that edge in a list; both edges run in lockstep
    let search_both = |space: &Space, from: &[(Point, search::Outcome)], source: &str, scope: &str, prefix: &str, rows: &mut Vec<Row>, known: &mut HashMap<Point, search::Outcome>| -> Result<Vec<Vec<SearchRun>>> {
        let mut found = Vec::new();
        for objective in [Objective::Slowdown, Objective::Speedup] {
            let mut starts = Vec::new();
            for edge in Edge::ALL {
                let of_edge: Vec<(Point, search::Outcome)> = from.iter().filter(|(point, _)| point.edge == edge).cloned().collect();
                let chosen = search::starts(&of_edge, objective, study.starts);
                if chosen.len() < study.starts {
                    bail!("{source} holds {} measured point(s) on the {} edge, fewer than the {} start(s) of the {scope}{} search", chosen.len(), edge.name(), study.starts, objective.name());
                }
                starts.extend(chosen);
            }
            let part = format!("{prefix}_{}", objective.name());
            let mut evaluate = |points: &[Point]| measure(&part, points, &mut *rows, &mut HashMap::new());
            found.push(search::search(space, objective, &starts, study.max_passes, &mut *known, &mut evaluate)?);
        }
        Ok(found)
    };

    // search for each objective and edge from the sample's worst points
    let sample_outcomes: Vec<(Point, search::Outcome)> = drawn.iter().copied().zip(sampled).collect();
    let mut worst: HashMap<Objective, (Point, f64)> = HashMap::new();
    for runs in search_both(&space, &sample_outcomes, "the sample", "", "search", rows, &mut known)? {
        if let Some(best) = search::worst_of(&runs) {
            worst.insert(best.objective, (best.end, best.value));
        }
        summary.searches.extend(runs);
    }

    // supply noise alone: the same search with every ground at 0, from the nominal rails' worst
    if study.supply_only_for(victim) {
        let supply_space = Space { ground_levels: 1, nominal_ground: 0, ..space.clone() };
        let nominal_outcomes: Vec<(Point, search::Outcome)> = space.nominal_points().into_iter().map(|point| (point, known[&point].clone())).collect();
        for runs in search_both(&supply_space, &nominal_outcomes, "the nominal rails", "supply-only ", "supply", rows, &mut known)? {
            summary.supply_searches.extend(runs);
        }
    }

    // rail check: every rail vector at the worst point's edge, pattern and skew
    if study.rail_check.contains(victim) {
        for &objective in &study.rail_objectives {
            let Some(&(point, value)) = worst.get(&objective) else { continue };
            let vectors = search::rail_vectors(&space, point.edge, point.pattern, point.skew);
            let part = format!("rail_check_{}", objective.name());
            let bound = largest_slowdown(rows);
            let runs: Vec<Run> = vectors.iter().enumerate().map(|(index, vector)| run_of(study, circuit, calibration, vector, &format!("r{index}"), bound)).collect();
            let printed = engine.run(circuit, &part, &runs)?;
            let mut results = Vec::new();
            for (vector, result) in vectors.iter().zip(&printed) {
                let row = row_of(&part, vector, result, calibration);
                results.push((*vector, change_of(&row)));
                rows.push(row);
            }
            summary.rail_checks.push(search::judge_rail_check(objective, (point, value), &results));
        }
    }
    Ok(())
}

/// Glitch runs of one arc: the four cases at nominal rails, the glitch sample, and a search for
/// the largest peak at the receiver input and at its output from each quiet level's largest.
fn glitch_parts(study: &Study, circuit: &Circuit, calibration: &Calibration, engine: &Engine, summary: &mut ArcSummary, rows: &mut Vec<GlitchRow>) -> Result<()> {
    let space = study.space();
    let mut known: std::collections::HashSet<GlitchPoint> = std::collections::HashSet::new();
    let mut measure = |part: &str, wanted: &[GlitchPoint], rows: &mut Vec<GlitchRow>| -> Result<()> {
        let fresh: Vec<GlitchPoint> = wanted.iter().filter(|point| known.insert(**point)).copied().collect();
        let runs: Vec<Run> = fresh.iter().enumerate().map(|(index, point)| glitch_run_of(study, calibration, point, &format!("g{index}"))).collect();
        let printed = engine.run(circuit, part, &runs)?;
        for (point, result) in fresh.iter().zip(&printed) {
            rows.push(glitch_row_of(study, circuit, part, point, result));
        }
        Ok(())
    };
    measure("glitch_nominal", &space.glitch_nominal_points(), rows)?;
    let drawn = search::glitch_sample(&space, study.glitch_points, study.seed)?;
    measure("glitch_sample", &drawn, rows)?;

    // one search for each peak, both quiet levels in lockstep
    for objective in GlitchObjective::ALL {
        let sampled: Vec<(GlitchPoint, search::Outcome)> = rows.iter().filter(|row| row.part == "glitch_sample").map(|row| (row.point, row.outcome(objective))).collect();
        let mut starts = Vec::new();
        for level in super::Level::ALL {
            let of_level: Vec<(GlitchPoint, search::Outcome)> = sampled.iter().filter(|(point, _)| point.level == level).cloned().collect();
            let chosen = search::starts(&of_level, objective, 1);
            if chosen.is_empty() {
                bail!("the glitch sample holds no measured point with the victim input {}, so the search for the largest {} peak has no start", level.name(), objective.name());
            }
            starts.extend(chosen);
        }
        let mut values: HashMap<GlitchPoint, search::Outcome> = rows.iter().map(|row| (row.point, row.outcome(objective))).collect();
        let part = format!("glitch_search_{}", if objective == GlitchObjective::Input { "input" } else { "output" });
        let mut evaluate = |points: &[GlitchPoint]| -> Result<Vec<search::Outcome>> {
            let before = rows.len();
            measure(&part, points, &mut *rows)?;
            let fresh: HashMap<GlitchPoint, search::Outcome> = rows[before..].iter().map(|row| (row.point, row.outcome(objective))).collect();
            Ok(points.iter().map(|point| fresh[point].clone()).collect())
        };
        summary.glitch_searches.extend(search::glitch_search(&space, objective, &starts, study.max_passes, &mut values, &mut evaluate)?);
    }
    Ok(())
}

/// Write the points file and the summary of an arc, and hand the summary back.
#[allow(clippy::too_many_arguments)]
fn finish(root: &Path, study: &Study, victim: &VictimName, corner: &Corner, engine: &Engine, mut summary: ArcSummary, rows: &[Row], glitch_rows: &[GlitchRow], calibration: Option<&Calibration>, started: Instant) -> Result<ArcSummary> {
    summary.transients = engine.transients.load(Ordering::Relaxed);
    summary.failed_points = rows.iter().filter(|row| matches!(row.outcome, points::Outcome::Failed { .. })).count() + glitch_rows.iter().filter(|row| matches!(row.outcome, GlitchOutcome::Failed { .. })).count();
    summary.retried_points = rows.iter().filter(|row| matches!(row.outcome, points::Outcome::Measured { rung, .. } if rung > 0)).count() + glitch_rows.iter().filter(|row| matches!(row.outcome, GlitchOutcome::Measured { rung, .. } if rung > 0)).count();
    summary.rerun_points = rows.iter().filter(|row| matches!(row.outcome, points::Outcome::Measured { reruns, .. } if reruns > 0)).count() + glitch_rows.iter().filter(|row| matches!(row.outcome, GlitchOutcome::Measured { reruns, .. } if reruns > 0)).count();
    summary.seconds = started.elapsed().as_secs_f64();
    if let Some(calibration) = calibration {
        let comments = vec![
            summary.made_by.clone(),
            format!("victim {} at {} ({} C), side inputs {}", summary.victim, summary.corner, summary.temp, summary.state),
            format!(
                "nominal path delay {:.3} ps rising and {:.3} ps falling; victim wire transition {:.3} ps and {:.3} ps",
                calibration.nominal_delay_ps[0], calibration.nominal_delay_ps[1], calibration.wire_transition_ps[0], calibration.wire_transition_ps[1]
            ),
        ];
        points::write_points(&points_path(root, study, victim, &corner.name), &comments, &levels_of(study, calibration), rows)?;
        if summary.glitch {
            let mut comments = comments.clone();
            comments.push(format!("glitch peaks towards the other rail at the receiver input and output, in mV and in % of the receiver's own VDD ({} V nominal)", corner.vdd));
            glitch::write_glitch_points(&glitch_path(root, study, victim, &corner.name), &comments, &levels_of(study, calibration), glitch_rows)?;
        }
    }

    // record the rows so that the report step can tell a cut file
    summary.rows_written = Some(RowCounts { points: rows.len(), glitch: glitch_rows.len() });
    let path = summary_path(root, study, victim, &corner.name);
    let text = serde_json::to_string_pretty(&summary)?;
    std::fs::create_dir_all(path.parent().unwrap()).with_context(|| format!("cannot make {}", path.parent().unwrap().display()))?;
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(summary)
}

/// An arc's summary with its points and glitch points, as read back from build/noise.
#[derive(Debug, Clone)]
pub struct ArcResult {
    pub summary: ArcSummary,
    pub rows: Vec<Row>,
    pub glitch: Vec<GlitchRow>,
}

/// Read a batch's summary, points file and glitch points file back, naming the batch on failure.
pub fn load_arc(root: &Path, study: &Study, victim: &VictimName, corner: &str) -> Result<ArcResult> {
    read_arc(root, study, victim, corner).with_context(|| format!("batch {} at {corner}", victim.label()))
}

fn read_arc(root: &Path, study: &Study, victim: &VictimName, corner: &str) -> Result<ArcResult> {
    let path = summary_path(root, study, victim, corner);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}; run the study of {} at {corner} first", path.display(), victim.label()))?;
    let summary: ArcSummary = serde_json::from_str(&text).map_err(|error| anyhow!("{}:{}: {error}", path.display(), error.line()))?;
    if summary.victim != victim.label() || summary.corner != corner {
        bail!("{} holds {} at {}, not {} at {corner}", path.display(), summary.victim, summary.corner, victim.label());
    }
    let Some(counts) = summary.rows_written else {
        bail!("{} records no row counts, so its files cannot be checked for a cut; run the batch again", path.display());
    };
    let rows = match &summary.calibration {
        Some(calibration) => {
            // a summary left by an earlier study file of another skew count is stale
            let skews = study.space().total_skews();
            if calibration.skews_ps.len() != skews {
                bail!("{} holds {} skews where {} has {skews} with the steps past the span; run the study again", path.display(), calibration.skews_ps.len(), study.path.display());
            }
            let levels = levels_of(study, calibration);
            read_counted(&points_path(root, study, victim, corner), &path, counts.points, |text, source| points::parse_points(text, source, &levels))?
        }
        None if summary.stopped.is_none() => bail!("{} has neither a calibration nor a reason why the arc stopped", path.display()),
        None => Vec::new(),
    };
    let glitch = match &summary.calibration {
        Some(calibration) if summary.glitch => {
            if !(summary.vdd.is_finite() && summary.vdd > 0.0) {
                bail!("{} ran the glitch part but records VDD {}", path.display(), summary.vdd);
            }
            let levels = levels_of(study, calibration);
            read_counted(&glitch_path(root, study, victim, corner), &path, counts.glitch, |text, source| glitch::parse_glitch_points(text, source, &levels, summary.vdd))?
        }
        _ => Vec::new(),
    };

    // a file that was never written must have no rows on record
    if summary.calibration.is_none() && counts.points > 0 {
        bail!("{} records {} point row(s) but no calibration, so no points file was written", path.display(), counts.points);
    }
    if !(summary.calibration.is_some() && summary.glitch) && counts.glitch > 0 {
        bail!("{} records {} glitch row(s) but the glitch part did not run", path.display(), counts.glitch);
    }
    Ok(ArcResult { summary, rows, glitch })
}

/// Read a points file whole and check its rows against the count in the summary.
fn read_counted<T>(path: &Path, summary: &Path, recorded: usize, parse: impl Fn(&str, &str) -> Result<Vec<T>>) -> Result<Vec<T>> {
    if !path.exists() {
        bail!("{} is missing; run the batch again", path.display());
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;

    // check the line end first, because a file cut inside the last field of a row can still parse
    if !text.ends_with('\n') {
        bail!("{} ends inside a line, so it was cut short; run the batch again", path.display());
    }
    let rows = parse(&text, &path.display().to_string())?;
    if rows.len() != recorded {
        bail!("{} holds {} row(s) where {} records {recorded}, so it was cut short or left by another run; run the batch again", path.display(), rows.len(), summary.display());
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::Pattern;

    fn calibration() -> Calibration {
        Calibration { nominal_delay_ps: [70.0, 80.0], wire_cross_ps: [30.0, 31.0], wire_transition_ps: [20.0, 21.0], aggressor_cross_ps: [25.0, 27.0], output_tail_ps: [15.0, 16.0], skews_ps: (0..9).map(|index| (index as f64 - 4.0) * 5.25).collect(), settle_ps: 50.0, margin_ps: 72.0, fixed_victim_start_ps: 50.0, fixed_window_ps: 400.0 }
    }

    fn printed(pairs: &[(&str, f64)]) -> Printed {
        Ok(pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect())
    }

    #[test]
    fn row_takes_the_nominal_of_its_own_edge() {
        let point = Point { edge: Edge::Fall, pattern: Pattern::Opposite, skew: 4, vdd: [1; 4], ground: [0; 4] };
        let row = row_of("sample", &point, &printed(&[("delay", 90e-12), ("crossings", 1.0), ("rung", 2.0)]), &calibration());
        match row.outcome {
            points::Outcome::Measured { change_ps, change_pct, rung, crossings, .. } => {
                assert!((change_ps - 10.0).abs() < 1e-9 && (change_pct - 12.5).abs() < 1e-9, "{change_ps} {change_pct}");
                assert_eq!((rung, crossings), (2, 1));
            }
            other => panic!("{other:?}"),
        }
        let rising = row_of("sample", &Point { edge: Edge::Rise, ..point }, &printed(&[("delay", 90e-12), ("crossings", 1.0)]), &calibration());
        assert!(matches!(rising.outcome, points::Outcome::Measured { change_ps, .. } if (change_ps - 20.0).abs() < 1e-9));
    }

    #[test]
    fn row_without_a_path_delay_fails() {
        let point = Point { edge: Edge::Rise, pattern: Pattern::Same, skew: 0, vdd: [1; 4], ground: [0; 4] };
        for values in [printed(&[("delay", 0.0), ("crossings", 1.0)]), printed(&[("delay", 7e-11), ("crossings", 0.0)]), printed(&[("crossings", 1.0)]), Err("Transient op failed".to_string())] {
            let row = row_of("sample", &point, &values, &calibration());
            assert!(matches!(row.outcome, points::Outcome::Failed { .. }), "{values:?}");
        }
    }

    #[test]
    fn aggressor_is_placed_from_the_wire_crossings() {
        let calibration = calibration();
        let opposite = Point { edge: Edge::Rise, pattern: Pattern::Opposite, skew: 0, vdd: [1; 4], ground: [0; 4] };

        // the aggressor wire falls, so its own falling crossing places it 18 ps before the victim
        assert!((calibration.aggressor_offset_ps(&opposite) - (30.0 - 27.0 - 21.0)).abs() < 1e-9);
        let (victim, aggressor) = calibration.starts_ps(&opposite, Placement::Own);
        assert!((aggressor - 50.0).abs() < 1e-9 && (victim - 68.0).abs() < 1e-9, "{victim} {aggressor}");
        let (victim, aggressor) = calibration.starts_ps(&opposite, Placement::Fixed);
        assert!((victim - 50.0).abs() < 1e-9 && (aggressor - 32.0).abs() < 1e-9, "{victim} {aggressor}");

        // a later aggressor follows the victim edge, which starts at the settle
        let same = Point { pattern: Pattern::Same, skew: 8, ..opposite };
        let (victim, aggressor) = calibration.starts_ps(&same, Placement::Own);
        assert!((victim - 50.0).abs() < 1e-9 && (aggressor - (50.0 + 30.0 - 25.0 + 21.0)).abs() < 1e-9, "{victim} {aggressor}");
        let quiet = Point { pattern: Pattern::QuietHigh, skew: 4, ..opposite };
        assert_eq!(calibration.starts_ps(&quiet, Placement::Own), (50.0, 50.0));
    }

    #[test]
    fn window_follows_the_later_edge_and_the_slowdown_so_far() {
        let calibration = calibration();
        let study = crate::noise::study::Study::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("studies/ci.toml")).unwrap();
        let circuit_free = |point: &Point, bound: f64| {
            let (victim, aggressor) = calibration.starts_ps(point, Placement::Own);
            victim.max(aggressor) + calibration.window_ps(bound)
        };
        let same = Point { edge: Edge::Rise, pattern: Pattern::Same, skew: 8, vdd: [1; 4], ground: [0; 4] };

        // slowest nominal 80 ps, margin 72 ps, and no slowdown below zero
        assert!((calibration.window_ps(0.0) - 152.0).abs() < 1e-9);
        assert!((calibration.window_ps(-30.0) - 152.0).abs() < 1e-9);
        assert!((calibration.window_ps(25.5) - 177.5).abs() < 1e-9);
        assert!((circuit_free(&same, 10.0) - (76.0 + 162.0)).abs() < 1e-9);

        // the bound is the largest slowdown of the rows so far, whatever their order
        let row = |change_ps: f64| Row { part: "sample".into(), point: same, outcome: points::Outcome::Measured { delay_ps: 80.0 + change_ps, change_ps, change_pct: change_ps / 0.8, crossings: 1, rung: 0, reruns: 0 } };
        let failed = Row { part: "sample".into(), point: same, outcome: points::Outcome::Failed { reason: "no operating point".into() } };
        assert_eq!(largest_slowdown(&[row(3.0), row(12.5), failed.clone(), row(-40.0)]), 12.5);
        assert_eq!(largest_slowdown(&[row(-40.0), failed.clone(), row(12.5), row(3.0)]), 12.5);
        assert_eq!(largest_slowdown(&[row(-4.0), failed]), 0.0);
        assert_eq!(largest_slowdown(&[]), 0.0);
        assert!(study.settle_ps > 0.0);
    }

    fn settle_run(id: &str) -> Run {
        Run {
            id: id.into(),
            description: id.into(),
            vdd: [1.0; STAGES],
            ground: [0.0; STAGES],
            victim_levels: (false, true),
            victim_start_ps: 50.0,
            aggressor_levels: (true, false),
            aggressor_start_ps: 70.0,
            stop_ps: 270.0,
            measures: vec![Measure::Delay],
        }
    }

    #[test]
    fn an_unsettled_point_runs_again_with_its_window_doubled() {
        // each run's gap from its final level at windows x1, x2 and x4
        let gaps: HashMap<&str, [f64; 3]> = [("late", [0.021, 0.019, 0.0]), ("settled", [0.019, 0.5, 0.5]), ("exact", [0.02, 0.5, 0.5]), ("never", [0.5, 0.3, 0.021]), ("slow", [0.4, 0.03, 0.001])].into_iter().collect();
        let runs: Vec<Run> = ["late", "settled", "exact", "never", "slow"].iter().map(|id| settle_run(id)).collect();
        let mut asked: Vec<(f64, Vec<String>, Vec<f64>)> = Vec::new();
        let printed = settle_windows(&runs, &mut |factor, again| {
            asked.push((factor, again.iter().map(|run| run.id.clone()).collect(), again.iter().map(|run| run.stop_ps).collect()));
            let attempt = WINDOW_FACTORS.iter().position(|known| *known == factor).unwrap();
            Ok(again.iter().map(|run| Ok([("delay".to_string(), 1e-10), ("crossings".to_string(), 1.0), ("final_gap".to_string(), gaps[run.id.as_str()][attempt])].into_iter().collect())).collect())
        })
        .unwrap();

        // 2.1 % runs again, 1.9 % and exactly 2 % do not, and the window doubles after the later edge
        assert_eq!(asked[0].1.len(), 5);
        assert_eq!((asked[1].0, asked[1].1.clone(), asked[1].2.clone()), (2.0, vec!["late".to_string(), "never".into(), "slow".into()], vec![470.0, 470.0, 470.0]));
        assert_eq!((asked[2].0, asked[2].1.clone(), asked[2].2.clone()), (4.0, vec!["never".to_string(), "slow".into()], vec![870.0, 870.0]));
        assert_eq!(asked.len(), 3);
        let reruns = |index: usize| printed[index].as_ref().map(|values| values["reruns"]);
        assert_eq!(reruns(0), Ok(1.0));
        assert_eq!(reruns(1), Ok(0.0));
        assert_eq!(reruns(2), Ok(0.0));
        assert_eq!(reruns(4), Ok(2.0));

        // still unsettled at four times its window: no value, and the row fails
        let reason = printed[3].clone().unwrap_err();
        assert!(reason.contains("not settled") && reason.contains("2.10 %") && reason.contains("x4 (800.0 ps"), "{reason}");
        let row = row_of("sample", &Point { edge: Edge::Rise, pattern: Pattern::Same, skew: 4, vdd: [1; 4], ground: [0; 4] }, &printed[3], &calibration());
        assert!(matches!(row.outcome, points::Outcome::Failed { .. }));
    }

    #[test]
    fn a_missing_or_garbled_gap_fails_and_a_failed_run_is_not_widened() {
        let runs = vec![settle_run("missing"), settle_run("garbled"), settle_run("failed")];
        let mut calls = 0;
        let printed = settle_windows(&runs, &mut |_, again| {
            calls += 1;
            Ok(again
                .iter()
                .map(|run| match run.id.as_str() {
                    "missing" => Ok([("delay".to_string(), 1e-10)].into_iter().collect()),
                    "garbled" => Ok([("delay".to_string(), 1e-10), ("final_gap".to_string(), f64::NAN)].into_iter().collect()),
                    _ => Err("Transient op failed".to_string()),
                })
                .collect())
        })
        .unwrap();
        assert_eq!(calls, 1);
        assert!(printed[0].as_ref().unwrap_err().contains("printed no final gap"));
        assert!(printed[1].as_ref().unwrap_err().contains("printed no final gap"));
        assert_eq!(printed[2], Err("Transient op failed".to_string()));

        // a runner that hands back fewer results than runs is an error
        assert!(settle_windows(&runs, &mut |_, _| Ok(Vec::new())).is_err());
    }
}
