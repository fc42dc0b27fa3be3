// The MIS sessions: ngspice on the transistor netlist at each table's grid, the refinement of
// its skew axis, and the playback of the tables at points off the grid

use crate::characterise::{self, Kit};
use crate::config::{self, ArcLimits, Corner};
use crate::header::Header;
use crate::logic::Logic;
use crate::mis::{self, FarArc, FarEnd, MisHeader, MisTable, Pair, PairSet, PlaybackPoint, SingleArc, SkewEntry, SkewFile};
use crate::netlist::FlatCell;
use crate::ngspice::{RunFolder, SessionLog};
use crate::plan::{self, TIMING_RUNGS, TSTART_PS};
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

pub const MIS_TEMPLATE: &str = include_str!("../decks/mis.sp");

/// The skew grid file of the project.
pub const SKEW_FILE: &str = "grids/mis.toml";

/// Where a hint for a point's step and stop comes from: the single-input arcs of its pair.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Hint {
    /// The larger of the two far arcs' delays at the point's slew
    pub delay_ps: f64,
    /// The smaller and the larger of their output transitions
    pub transition_min_ps: f64,
    pub transition_max_ps: f64,
}

/// One point of a pair: common slew and skew.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew_ps: f64,
    pub skew_ps: f64,
    pub hint: Hint,
}

/// What one point measured.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measured {
    pub delay_ps: f64,
    pub transition_ps: f64,
}

/// The time step of a point: a tenth of the smaller of the input slew and half the single-input
/// arcs' smaller transition, since two inputs together may switch the output twice as fast (seen
/// on NAND2xp33_R at tt: 41.0 ps against 81.5 ps), and at most 2 ps.
pub fn step_ps(point: &Point) -> f64 {
    (point.slew_ps.min(point.hint.transition_min_ps / 2.0) / 10.0).min(2.0)
}

/// The two start times of a point: the earlier edge at the deck's start, the later one the skew after.
pub fn starts_ps(skew_ps: f64) -> (f64, f64) {
    (TSTART_PS + (-skew_ps).max(0.0), TSTART_PS + skew_ps.max(0.0))
}

/// The stop time: four times the later start, the edge, and three times the arcs' delay and
/// transition; a `stop when` ends the run well before it once the output has settled.
pub fn stop_ps(point: &Point) -> f64 {
    let later = TSTART_PS + point.skew_ps.abs();
    4.0 * (later + 1.4 * point.slew_ps + 3.0 * (point.hint.delay_ps + point.hint.transition_max_ps) + 20.0)
}

fn spice(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn level_params(inputs: &[String]) -> String {
    let mut line = String::from(".param");
    for pin in inputs {
        let name = spice(pin);
        let _ = write!(line, " v_{name}_0=0 v_{name}_1=0 t_{name}={}", plan::sci(TSTART_PS * 1e-12));
    }
    line
}

/// One block of a deck: a pair and its points.
#[derive(Debug, Clone)]
pub struct Block {
    pub id: String,
    pub pair: Pair,
    pub load_ff: f64,
    pub points: Vec<Point>,
}

/// A MIS session of one cell at one corner, one block a pair.
#[allow(clippy::too_many_arguments)]
pub fn mis_deck(flat: &FlatCell, logic: &Logic, blocks: &[Block], header: &Header, corner: &Corner, models: &Path, options: &str, deck_name: &str) -> Result<String> {
    let shape = plan::edge_shape(&header.driver_waveform)?;
    let start = MIS_TEMPLATE.find("*@block\n").ok_or_else(|| anyhow!("MIS deck template has no *@block section"))?;
    let end = MIS_TEMPLATE.find("*@end").ok_or_else(|| anyhow!("MIS deck template has no *@end line"))?;
    let (main, block_template) = (MIS_TEMPLATE[..start].trim_end().to_string() + "\n", &MIS_TEMPLATE[start + 8..end]);
    let vdd = corner.vdd;
    let edge_end = shape.times.iter().cloned().fold(0.0, f64::max);
    let edge = |rise: bool| if rise { "rise" } else { "fall" };
    let mut text = String::new();
    for block in blocks {
        let pair = &block.pair;
        if block.points.is_empty() {
            bail!("{}: {} has no point to run", flat.name, pair.name());
        }
        let mut alters = format!("alterparam load = {}\n", plan::sci(block.load_ff * 1e-15));
        let mut levels: Vec<(String, bool, bool)> = vec![(pair.first.clone(), !pair.first_rise, pair.first_rise), (pair.second.clone(), !pair.second_rise, pair.second_rise)];
        levels.extend(pair.side.iter().map(|(pin, level)| (pin.clone(), *level, *level)));
        for input in &logic.inputs {
            let Some((_, from, to)) = levels.iter().find(|(pin, _, _)| pin == input) else {
                bail!("{}: {} leaves input {input} without a level", flat.name, pair.name());
            };
            let name = spice(input);
            let _ = writeln!(alters, "alterparam v_{name}_0 = {}", if *from { vdd } else { 0.0 });
            let _ = writeln!(alters, "alterparam v_{name}_1 = {}", if *to { vdd } else { 0.0 });
        }
        let list = |values: Vec<f64>| values.iter().map(|value| plan::sci(*value * 1e-12)).collect::<Vec<_>>().join(" ");
        let starts: Vec<(f64, f64)> = block.points.iter().map(|point| starts_ps(point.skew_ps)).collect();
        let threshold = |rise: bool, input: bool| {
            let pct = match (input, rise) {
                (true, true) => header.input_threshold_pct_rise,
                (true, false) => header.input_threshold_pct_fall,
                (false, true) => header.output_threshold_pct_rise,
                (false, false) => header.output_threshold_pct_fall,
            };
            plan::sci(vdd * pct / 100.0)
        };
        let (lower, upper) = if pair.output_rise {
            (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
        } else {
            (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
        };
        let (from, to) = if pair.output_rise { (lower, upper) } else { (upper, lower) };
        let settle = if pair.output_rise {
            format!("> {}", plan::sci(vdd * (1.0 - plan::SETTLE_SHARE)))
        } else {
            format!("< {}", plan::sci(vdd * plan::SETTLE_SHARE))
        };
        text.push_str(&plan::fill(
            block_template,
            &[
                ("BLOCK", block.id.clone()),
                ("PAIR", pair.name()),
                ("ALTERS", alters),
                ("SLEWS", list(block.points.iter().map(|point| point.slew_ps).collect())),
                ("STARTS1", list(starts.iter().map(|start| start.0).collect())),
                ("STARTS2", list(starts.iter().map(|start| start.1).collect())),
                ("STEPS", list(block.points.iter().map(step_ps).collect())),
                ("STOPS", list(block.points.iter().map(stop_ps).collect())),
                (
                    "INENDS",
                    list(block.points.iter().zip(&starts).map(|(point, start)| start.0.max(start.1) + edge_end * point.slew_ps).collect()),
                ),
                ("POINTS", (0..block.points.len()).map(|k| k.to_string()).collect::<Vec<_>>().join(" ")),
                ("P1", spice(&pair.first)),
                ("P2", spice(&pair.second)),
                ("OUT", spice(&pair.output)),
                ("SETTLE_CONDITION", settle.clone()),
                ("SETTLED", format!("vend {settle}")),
                ("VIN1", threshold(pair.first_rise, true)),
                ("VIN2", threshold(pair.second_rise, true)),
                ("DIR1", edge(pair.first_rise).into()),
                ("DIR2", edge(pair.second_rise).into()),
                ("VOUT", threshold(pair.output_rise, false)),
                ("OUT_DIR", edge(pair.output_rise).into()),
                ("VSLEW_FROM", plan::sci(vdd * from / 100.0)),
                ("VSLEW_TO", plan::sci(vdd * to / 100.0)),
            ],
        )?);
    }
    plan::fill(
        &main,
        &[
            ("CELL", flat.name.clone()),
            ("CORNER", corner.name.clone()),
            ("DECK", deck_name.to_string()),
            ("MODELS", models.display().to_string()),
            ("OPTIONS", options.to_string()),
            ("TEMP", format!("{}", corner.temp)),
            ("VDD", format!("{vdd}")),
            ("LOAD", plan::sci(1e-15)),
            ("LEVEL_PARAMS", level_params(&logic.inputs)),
            ("INPUT_SOURCES", plan::timed_input_sources(&logic.inputs, &shape, &|name| format!("t_{name}"))),
            ("PORTS", plan::ports_line(flat)),
            ("LOADS", flat.outputs.iter().map(|out| format!("cload_{0} {0} 0 {{load}}\n", spice(out))).collect()),
            ("BLOCKS", text),
        ],
    )
}

/// The measured delay and transition of one point of a block, from its reference input.
pub fn measured(log: &SessionLog, block: &Block, k: usize) -> std::result::Result<Measured, String> {
    let id = &block.id;
    let names: Vec<String> = ["tin1", "tin2", "tout", "slew"].iter().map(|name| format!("{id}_{name}[{k}]")).collect();
    let values = log.values(&format!("{id}[{k}]"), &names)?;
    let (tin1, tin2, tout, slew) = (values[0], values[1], values[2], values[3]);
    let point = &block.points[k];
    let reference = if block.pair.reference(point.skew_ps) == block.pair.first { tin1 } else { tin2 };
    Ok(Measured { delay_ps: (tout - reference) * 1e12, transition_ps: slew * 1e12 })
}

/// Run blocks up the timing ladder as `NAME.sp`, `NAME_RUNG.sp`: each point that fails runs
/// again on the next rung. Gives each block's points in order, or the reason each failed.
#[allow(clippy::too_many_arguments)]
pub fn run_blocks(
    folder: &RunFolder,
    name: &str,
    flat: &FlatCell,
    logic: &Logic,
    blocks: &[Block],
    header: &Header,
    corner: &Corner,
    models: &Path,
    transients: &AtomicUsize,
) -> Result<Vec<Vec<std::result::Result<Measured, String>>>> {
    let (_, first_options) = TIMING_RUNGS[0];
    let deck_name = format!("{name}.sp");
    let deck = mis_deck(flat, logic, blocks, header, corner, models, first_options, &deck_name)?;
    let log = folder.run(&deck_name, &deck)?;
    transients.fetch_add(blocks.iter().map(|block| block.points.len()).sum(), Ordering::Relaxed);
    let mut results: Vec<Vec<std::result::Result<Measured, String>>> =
        blocks.iter().map(|block| (0..block.points.len()).map(|k| measured(&log, block, k)).collect()).collect();
    for (rung, options) in TIMING_RUNGS.iter().skip(1) {
        // the failed points of each block, as blocks of their own
        let mut retry = Vec::new();
        let mut places = Vec::new();
        for (b, block) in blocks.iter().enumerate() {
            let failed: Vec<usize> = (0..block.points.len()).filter(|k| results[b][*k].is_err()).collect();
            if failed.is_empty() {
                continue;
            }
            retry.push(Block { id: format!("r{}", retry.len()), pair: block.pair.clone(), load_ff: block.load_ff, points: failed.iter().map(|k| block.points[*k]).collect() });
            places.push((b, failed));
        }
        if retry.is_empty() {
            break;
        }
        let deck_name = format!("{name}_{rung}.sp");
        let deck = mis_deck(flat, logic, &retry, header, corner, models, options, &deck_name)?;
        let log = folder.run(&deck_name, &deck)?;
        transients.fetch_add(retry.iter().map(|block| block.points.len()).sum(), Ordering::Relaxed);
        for (block, (b, failed)) in retry.iter().zip(places) {
            for (k, original) in failed.into_iter().enumerate() {
                let first = results[b][original].clone().unwrap_err();
                results[b][original] = measured(&log, block, k).map_err(|reason| format!("{first}; {rung} rung: {reason}"));
            }
        }
    }
    Ok(results)
}

/// The run folder of one cell at one corner, build/mis/CORNER/CELL.
pub fn mis_folder(kit: &Kit, root: &Path, flat: &FlatCell, corner: &Corner) -> Result<(PathBuf, RunFolder)> {
    let (models, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    let dir = root.join("build/mis").join(&corner.name).join(&flat.name);
    let folder = RunFolder::prepare(&dir, &flat.spice, &plan::spiceinit(&osdi))?;
    Ok((models, folder))
}

/// Everything a cell's pairs need at one corner: the pairs, each with its load, slews and the
/// two single-input arcs of its ends from the written Liberty.
pub struct CellPlan {
    pub flat: FlatCell,
    pub logic: Logic,
    pub header: Header,
    pub set: PairSet,
    pub pairs: Vec<PairPlan>,
}

pub struct PairPlan {
    pub pair: Pair,
    pub load_ff: f64,
    pub slews_ps: Vec<f64>,
    /// The arcs of the negative and the positive end
    pub far: [FarArc; 2],
    pub arcs: [SingleArc; 2],
}

impl PairPlan {
    pub fn hint(&self, slew_ps: f64) -> Result<Hint> {
        let mut delay_ps = f64::MIN;
        let (mut transition_min_ps, mut transition_max_ps) = (f64::MAX, f64::MIN);
        for arc in &self.arcs {
            delay_ps = delay_ps.max(arc.delay_at(slew_ps, self.load_ff)?);
            let transition = arc.transition_at(slew_ps, self.load_ff)?;
            transition_min_ps = transition_min_ps.min(transition);
            transition_max_ps = transition_max_ps.max(transition);
        }
        Ok(Hint { delay_ps, transition_min_ps, transition_max_ps })
    }

    pub fn points(&self, at: &[(f64, f64)]) -> Result<Vec<Point>> {
        at.iter().map(|(slew_ps, skew_ps)| Ok(Point { slew_ps: *slew_ps, skew_ps: *skew_ps, hint: self.hint(*slew_ps)? })).collect()
    }

    /// The reach of the first skew axis: the larger far arc's delay and half the input slew, at the largest slew.
    pub fn reach_ps(&self) -> Result<f64> {
        let slew = *self.slews_ps.last().ok_or_else(|| anyhow!("{}: no slew", self.pair.name()))?;
        Ok(self.hint(slew)?.delay_ps + slew / 2.0)
    }
}

/// The pairs of a cell at a corner, with the arcs of its written Liberty.
pub fn cell_plan(kit: &Kit, root: &Path, cell: &str, corner: &Corner, grid_file: &crate::grids::GridFile, library: &crate::libfile::Group) -> Result<CellPlan> {
    let (flat, logic) = characterise::load_cell(kit, cell)?;
    let (header, grid, _) = characterise::cell_grid(kit, cell, corner)?;
    let _ = root;
    let pin_grids = grid_file.pin_grids(cell, &corner.name, &logic.inputs, &grid)?;
    let set = mis::switching_pairs(&logic);
    let mut pairs = Vec::new();
    for pair in &set.pairs {
        use crate::plan::GridOfPin;
        let first = pin_grids.of_pin(&pair.first)?;
        let second = pin_grids.of_pin(&pair.second)?;
        let mut slews_ps: Vec<f64> = first.slews_ps.iter().chain(&second.slews_ps).cloned().collect();
        slews_ps.sort_by(f64::total_cmp);
        slews_ps.dedup();
        let load_ff = first.loads_ff[first.loads_ff.len() / 2];
        let far = [pair.far_arc(false, &logic.inputs), pair.far_arc(true, &logic.inputs)];
        let arcs = [
            mis::single_arc(library, cell, &pair.output, &far[0], pair.output_rise)?,
            mis::single_arc(library, cell, &pair.output, &far[1], pair.output_rise)?,
        ];
        pairs.push(PairPlan { pair: pair.clone(), load_ff, slews_ps, far, arcs });
    }
    Ok(CellPlan { flat, logic, header, set, pairs })
}

/// A table and what was found of it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct TableResult {
    pub table: MisTable,
    pub ends: Vec<FarEnd>,
    pub playback: Vec<PlaybackPoint>,
    pub effect: mis::Effect,
}

/// What one cell at one corner gave.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub tables: Vec<TableResult>,
    pub unchanged: Vec<String>,
    pub one_alone: Vec<String>,
    pub transients: usize,
    pub seconds: f64,
    /// Tables left out, each with its reason
    pub misses: Vec<String>,
}

fn table_from(plan: &PairPlan, cell: &str, skews: &[f64], values: &[std::result::Result<Measured, String>]) -> Result<MisTable> {
    let mut delay_ps = Vec::new();
    let mut transition_ps = Vec::new();
    for (i, slew) in plan.slews_ps.iter().enumerate() {
        let mut delays = Vec::new();
        let mut transitions = Vec::new();
        for (j, skew) in skews.iter().enumerate() {
            match &values[i * skews.len() + j] {
                Ok(point) => {
                    delays.push(point.delay_ps);
                    transitions.push(point.transition_ps);
                }
                Err(reason) => bail!("{cell} {} at slew {slew} ps and skew {skew} ps failed: {reason}", plan.pair.name()),
            }
        }
        delay_ps.push(delays);
        transition_ps.push(transitions);
    }
    Ok(MisTable { cell: cell.to_string(), pair: plan.pair.clone(), load_ff: plan.load_ff, slews_ps: plan.slews_ps.clone(), skews_ps: skews.to_vec(), delay_ps, transition_ps })
}

fn grid_points(slews: &[f64], skews: &[f64]) -> Vec<(f64, f64)> {
    slews.iter().flat_map(|slew| skews.iter().map(move |skew| (*slew, *skew))).collect()
}

/// The tables of a cell at a corner on the committed skew axes, their far ends and their playback.
pub fn run_cell(kit: &Kit, root: &Path, plan: &CellPlan, corner: &Corner, skew_file: &SkewFile, limits: &ArcLimits) -> Result<CellResult> {
    let started = Instant::now();
    let cell = plan.flat.name.clone();
    let mut result = CellResult {
        cell: cell.clone(),
        corner: corner.name.clone(),
        tables: Vec::new(),
        unchanged: plan.set.unchanged.clone(),
        one_alone: plan.set.one_alone.clone(),
        transients: 0,
        seconds: 0.0,
        misses: Vec::new(),
    };
    if plan.pairs.is_empty() {
        return Ok(result);
    }
    let (models, folder) = mis_folder(kit, root, &plan.flat, corner)?;
    let transients = AtomicUsize::new(0);
    let axes: Vec<Vec<f64>> = plan.pairs.iter().map(|pair| skew_file.skews(&cell, &corner.name, &pair.pair.name())).collect::<Result<_>>()?;
    let blocks: Vec<Block> = plan
        .pairs
        .iter()
        .zip(&axes)
        .enumerate()
        .map(|(b, (pair, skews))| Ok(Block { id: format!("b{b}"), pair: pair.pair.clone(), load_ff: pair.load_ff, points: pair.points(&grid_points(&pair.slews_ps, skews))? }))
        .collect::<Result<_>>()?;
    let grid = run_blocks(&folder, "mis", &plan.flat, &plan.logic, &blocks, &plan.header, corner, &models, &transients)?;

    // the tables, then their playback in a session of its own at points that none of them holds
    let mut tables = Vec::new();
    for ((pair, skews), values) in plan.pairs.iter().zip(&axes).zip(&grid) {
        match table_from(pair, &cell, skews, values) {
            Ok(table) => tables.push(Some(table)),
            Err(error) => {
                result.misses.push(format!("{error:#}"));
                tables.push(None);
            }
        }
    }
    let mut playback_blocks = Vec::new();
    let mut owners = Vec::new();
    for (b, (pair, table)) in plan.pairs.iter().zip(&tables).enumerate() {
        let Some(table) = table else { continue };
        let at = mis::playback_points(&table.slews_ps, &table.skews_ps)?;
        playback_blocks.push(Block { id: format!("p{b}"), pair: pair.pair.clone(), load_ff: pair.load_ff, points: pair.points(&at)? });
        owners.push(b);
    }
    let played = if playback_blocks.is_empty() {
        Vec::new()
    } else {
        run_blocks(&folder, "playback", &plan.flat, &plan.logic, &playback_blocks, &plan.header, corner, &models, &transients)?
    };
    for ((block, b), values) in playback_blocks.iter().zip(owners).zip(played) {
        let table = tables[b].clone().expect("a played table exists");
        let pair = &plan.pairs[b];
        let mut points = Vec::new();
        let mut failed = None;
        for (point, value) in block.points.iter().zip(values) {
            match value {
                Ok(value) => points.push(PlaybackPoint {
                    slew_ps: point.slew_ps,
                    skew_ps: point.skew_ps,
                    delay_sim_ps: value.delay_ps,
                    delay_table_ps: table.delay_at(point.slew_ps, point.skew_ps)?,
                    transition_sim_ps: value.transition_ps,
                    transition_table_ps: table.transition_at(point.slew_ps, point.skew_ps)?,
                }),
                Err(reason) => {
                    failed = Some(format!("{cell} {} playback at slew {:.2} ps and skew {:.2} ps failed: {reason}", pair.pair.name(), point.slew_ps, point.skew_ps));
                    break;
                }
            }
        }
        if let Some(reason) = failed {
            result.misses.push(reason);
            continue;
        }
        let ends = mis::far_ends(&table, [&pair.arcs[0], &pair.arcs[1]], [&pair.far[0].pin, &pair.far[1].pin], limits)?;
        let effect = mis::largest_effect(&table, &|slew, positive| pair.arcs[usize::from(positive)].delay_at(slew, pair.load_ff))?;
        if let Some(worst) = mis::worst_playback(&points, limits).filter(|worst| !worst.passes(limits)) {
            result.misses.push(format!(
                "{cell} {} at {}: playback at slew {:.2} ps and skew {:.2} ps gives delay {:.2} ps (table {:.2} ps) and transition {:.2} ps (table {:.2} ps), {:.2} times the bound",
                pair.pair.name(),
                corner.name,
                worst.slew_ps,
                worst.skew_ps,
                worst.delay_sim_ps,
                worst.delay_table_ps,
                worst.transition_sim_ps,
                worst.transition_table_ps,
                worst.ratio(limits)
            ));
        }
        if let Some(end) = mis::worst_end(&ends).filter(|end| end.ratio() > 1.0) {
            result.misses.push(format!(
                "{cell} {} at {}: the delay at skew {} ps and slew {} ps is {:.2} ps against {:.2} ps of pin {}'s arc in the Liberty, outside its bound of {:.2} ps",
                pair.pair.name(),
                corner.name,
                end.skew_ps,
                end.slew_ps,
                end.table_ps,
                end.liberty_ps,
                end.pin,
                end.bound_ps
            ));
        }
        result.tables.push(TableResult { table, ends, playback: points, effect });
    }
    result.transients = transients.load(Ordering::Relaxed);
    result.seconds = started.elapsed().as_secs_f64();
    Ok(result)
}

/// Refine the skew axis of each pair of a cell at a corner: from the first axis, simulate the
/// midpoint of each interval at every slew and split the interval where linear interpolation
/// misses it by more than half the bound, until none misses or the axis holds `MAX_SKEWS`
/// points; where an end's delay lies outside the bound of its single-input arc, the axis is
/// doubled on both sides. Gives the axes and the transients run.
pub fn refine_cell(kit: &Kit, root: &Path, plan: &CellPlan, corner: &Corner, limits: &ArcLimits) -> Result<(Vec<SkewEntry>, usize, Vec<String>)> {
    let cell = plan.flat.name.clone();
    if plan.pairs.is_empty() {
        return Ok((Vec::new(), 0, Vec::new()));
    }
    let (models, folder) = mis_folder(kit, root, &plan.flat, corner)?;
    let transients = AtomicUsize::new(0);
    let mut axes: Vec<Vec<f64>> = plan.pairs.iter().map(|pair| mis::base_skews(pair.reach_ps()?)).collect::<Result<_>>()?;
    // measured points of each pair by (slew, skew), in ps
    let mut known: Vec<Vec<((f64, f64), Measured)>> = plan.pairs.iter().map(|_| Vec::new()).collect();
    // intervals still to check, by pair: (low, high) skews
    let mut open: Vec<Vec<(f64, f64)>> = axes.iter().map(|axis| axis.windows(2).map(|pair| (pair[0], pair[1])).collect()).collect();
    let mut ends_checked = vec![false; plan.pairs.len()];
    let mut notes = Vec::new();
    for pass in 1.. {
        let mut blocks = Vec::new();
        let mut owners = Vec::new();
        for (b, pair) in plan.pairs.iter().enumerate() {
            let mut wanted: Vec<(f64, f64)> = Vec::new();
            for slew in &pair.slews_ps {
                for skew in &axes[b] {
                    wanted.push((*slew, *skew));
                }
                for (low, high) in &open[b] {
                    wanted.push((*slew, (low + high) / 2.0));
                }
            }
            wanted.retain(|point| !known[b].iter().any(|(seen, _)| seen == point));
            wanted.dedup();
            if wanted.is_empty() {
                continue;
            }
            blocks.push(Block { id: format!("b{b}"), pair: pair.pair.clone(), load_ff: pair.load_ff, points: pair.points(&wanted)? });
            owners.push(b);
        }
        if blocks.is_empty() {
            break;
        }
        let values = run_blocks(&folder, &format!("refine{pass}"), &plan.flat, &plan.logic, &blocks, &plan.header, corner, &models, &transients)?;
        for ((block, b), values) in blocks.iter().zip(&owners).zip(values) {
            for (point, value) in block.points.iter().zip(values) {
                let value = value.map_err(|reason| anyhow!("{cell} {} at {}: refinement point at slew {} ps and skew {} ps failed: {reason}", block.pair.name(), corner.name, point.slew_ps, point.skew_ps))?;
                known[*b].push(((point.slew_ps, point.skew_ps), value));
            }
        }
        let mut changed = false;
        for (b, pair) in plan.pairs.iter().enumerate() {
            let value = |slew: f64, skew: f64| known[b].iter().find(|(seen, _)| *seen == (slew, skew)).map(|(_, value)| *value).expect("a measured point");
            let intervals = std::mem::take(&mut open[b]);
            let mut next = Vec::new();
            for (low, high) in intervals {
                let mid = (low + high) / 2.0;
                let misses = pair.slews_ps.iter().any(|slew| {
                    let pick = |skew: f64| {
                        let point = value(*slew, skew);
                        (point.delay_ps, point.transition_ps)
                    };
                    mis::midpoint_misses(pick(low), pick(high), pick(mid), limits)
                });
                if misses && axes[b].len() < mis::MAX_SKEWS && high - low >= mis::MIN_SPLIT_PS {
                    axes[b].push(mid);
                    axes[b].sort_by(f64::total_cmp);
                    next.push((low, mid));
                    next.push((mid, high));
                    changed = true;
                } else if misses {
                    // the worst slew of the delay and of the transition, as shares of the whole bound
                    let mut worst = ((0.0, 0.0), (0.0, 0.0));
                    for slew in &pair.slews_ps {
                        let pick = |skew: f64| {
                            let point = value(*slew, skew);
                            (point.delay_ps, point.transition_ps)
                        };
                        let (delay, transition) = mis::midpoint_shares(pick(low), pick(high), pick(mid), limits);
                        if delay > worst.0.0 {
                            worst.0 = (delay, *slew);
                        }
                        if transition > worst.1.0 {
                            worst.1 = (transition, *slew);
                        }
                    }
                    notes.push(format!(
                        "{cell} {} at {}: the interval {low} to {high} ps still misses (midpoint delay {:.2} of the bound at slew {} ps, transition {:.2} at slew {} ps), with {} of at most {} skews and intervals split down to {} ps",
                        pair.pair.name(),
                        corner.name,
                        worst.0.0,
                        worst.0.1,
                        worst.1.0,
                        worst.1.1,
                        axes[b].len(),
                        mis::MAX_SKEWS,
                        mis::MIN_SPLIT_PS
                    ));
                }
            }
            open[b] = next;
            // the ends against the single-input arcs, once the interior is settled
            if open[b].is_empty() && !ends_checked[b] {
                let (low, high) = (axes[b][0], *axes[b].last().unwrap());
                let mut outside = false;
                for slew in &pair.slews_ps {
                    for (k, skew) in [low, high].into_iter().enumerate() {
                        let liberty = pair.arcs[k].delay_at(*slew, pair.load_ff)?;
                        if (value(*slew, skew).delay_ps - liberty).abs() > limits.bound_ps(liberty) {
                            outside = true;
                        }
                    }
                }
                if outside && axes[b].len() + 2 <= mis::MAX_SKEWS {
                    axes[b].insert(0, 2.0 * low);
                    axes[b].push(2.0 * high);
                    open[b] = vec![(2.0 * low, low), (high, 2.0 * high)];
                    changed = true;
                } else {
                    if outside {
                        notes.push(format!("{cell} {} at {}: the ends still miss their arcs at {} points", pair.pair.name(), corner.name, mis::MAX_SKEWS));
                    }
                    ends_checked[b] = true;
                }
            }
        }
        if !changed {
            break;
        }
    }
    let entries = plan
        .pairs
        .iter()
        .zip(axes)
        .map(|(pair, skews)| SkewEntry { cell: cell.clone(), corner: corner.name.clone(), pair: pair.pair.name(), skews })
        .collect();
    Ok((entries, transients.load(Ordering::Relaxed), notes))
}

/// The header of a corner's `.mis` file from the Liberty header of a cell's flavour.
pub fn mis_header(header: &Header, corner: &Corner) -> MisHeader {
    MisHeader {
        library: format!("prong_{}", corner.name),
        input_threshold_pct_rise: header.input_threshold_pct_rise,
        input_threshold_pct_fall: header.input_threshold_pct_fall,
        output_threshold_pct_rise: header.output_threshold_pct_rise,
        output_threshold_pct_fall: header.output_threshold_pct_fall,
        slew_lower_threshold_pct_rise: header.slew_lower_threshold_pct_rise,
        slew_upper_threshold_pct_rise: header.slew_upper_threshold_pct_rise,
        slew_lower_threshold_pct_fall: header.slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_fall: header.slew_upper_threshold_pct_fall,
    }
}

/// The `.mis` file of a corner, build/lib/CORNER/prong_CORNER.mis.
pub fn mis_path(root: &Path, corner: &str) -> PathBuf {
    root.join("build/lib").join(corner).join(format!("prong_{corner}.mis"))
}

/// Run a pool of jobs, one run folder each, giving each job's result in order.
pub fn pool<T: Sync, R: Send>(work: &[T], jobs: usize, run: &(dyn Fn(&T) -> R + Sync)) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new((0..work.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1) {
            scope.spawn(|| {
                loop {
                    let k = next.fetch_add(1, Ordering::SeqCst);
                    if k >= work.len() {
                        break;
                    }
                    let result = run(&work[k]);
                    results.lock().unwrap()[k] = Some(result);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect()
}

/// The skew grid file's path, and the file, empty where it does not exist yet.
pub fn skew_file(root: &Path) -> Result<(PathBuf, SkewFile)> {
    let path = root.join(SKEW_FILE);
    let file = if path.exists() { SkewFile::read(&path)? } else { SkewFile::default() };
    Ok((path, file))
}

/// What `prong mis` is asked to do.
pub struct Request {
    pub root: PathBuf,
    pub cells: Option<Vec<String>>,
    pub corners: Option<Vec<String>>,
    pub sample: bool,
    pub jobs: Option<usize>,
    pub refine: bool,
    pub report: Option<PathBuf>,
}

/// `prong mis`: the tables of the chosen cells and corners and their playback, or with
/// `refine` their skew axes. Tables are written only where their playback and far ends pass.
pub fn command(request: Request) -> Result<()> {
    let root = &request.root;
    let project = config::Project::read(root)?;
    let kit = Kit::from_env()?;
    let defined = config::read_corners(&project.specification)?;
    let limits = config::read_arc_limits(&project.specification)?;
    let (default_cells, default_corners) = if request.sample {
        project.sample.clone().with_context(|| format!("{} has no [sample] section", root.join("prong.toml").display()))?
    } else {
        (project.cells.clone(), project.corners.clone())
    };
    let cells = request.cells.clone().unwrap_or(default_cells);
    let corner_names = request.corners.clone().unwrap_or(default_corners);
    if cells.is_empty() || corner_names.is_empty() {
        bail!("nothing to run: give at least one cell and one corner");
    }
    let mut corners = Vec::new();
    for name in &corner_names {
        corners.push(config::find_corner(&defined, name, &project.specification)?.clone());
    }
    for cell in &cells {
        characterise::load_cell(&kit, cell).with_context(|| format!("cell {cell}"))?;
    }
    let jobs = request.jobs.or(project.jobs).unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    if jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    let grid_file = crate::grids::GridFile::read(&project.grids)?;
    let (skew_path, mut skews) = skew_file(root)?;
    // the single-input arcs come from each corner's written Liberty
    let mut libraries = Vec::new();
    for corner in &corners {
        let path = characterise::library_path(root, &corner.name);
        if !path.exists() {
            bail!("{} does not exist; run `prong characterise` for {} first, since the MIS tables are held to its single-input arcs", path.display(), corner.name);
        }
        libraries.push(crate::libfile::read_file(&path)?);
    }
    // every pair needs its committed skew axis before any session starts
    if !request.refine {
        for corner in &corners {
            for cell in &cells {
                let (_, logic) = characterise::load_cell(&kit, cell)?;
                for pair in mis::switching_pairs(&logic).pairs {
                    skews.skews(cell, &corner.name, &pair.name())?;
                }
            }
        }
    }
    // the program by its name, so no file names a folder of the machine that ran it
    let command = std::iter::once("prong".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ");
    let work: Vec<(String, usize)> = (0..corners.len()).flat_map(|c| cells.iter().map(move |cell| (cell.clone(), c))).collect();
    let started = Instant::now();
    let done = AtomicUsize::new(0);
    eprintln!("{} {} cell(s) at {} corner(s) with {jobs} worker(s)", if request.refine { "refining the skew axes of" } else { "MIS tables of" }, cells.len(), corners.len());
    let say = |cell: &str, corner: &Corner, text: String| {
        let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
        eprintln!("[{finished}/{}] {cell} at {}: {text} ({:.0} s elapsed)", work.len(), corner.name, started.elapsed().as_secs_f64());
    };

    if request.refine {
        let results = pool(&work, jobs, &|(cell, c): &(String, usize)| {
            let corner = &corners[*c];
            let outcome = cell_plan(&kit, root, cell, corner, &grid_file, &libraries[*c]).and_then(|plan| refine_cell(&kit, root, &plan, corner, &limits));
            match &outcome {
                Ok((entries, transients, _)) => say(cell, corner, format!("{} axes, {transients} transients", entries.len())),
                Err(error) => say(cell, corner, format!("failed: {error:#}")),
            }
            outcome
        });
        let mut fresh = Vec::new();
        let mut failures = Vec::new();
        let mut residual = Vec::new();
        for result in results {
            match result {
                Ok((entries, _, notes)) => {
                    for note in &notes {
                        eprintln!("{note}");
                    }
                    residual.extend(notes);
                    fresh.extend(entries);
                }
                Err(error) => failures.push(format!("{error:#}")),
            }
        }
        if !failures.is_empty() {
            bail!("{} refinement(s) failed and the skew grid file is left as it was:\n{}", failures.len(), failures.join("\n"));
        }
        skews.replace(&cells, &corner_names, fresh);
        std::fs::write(&skew_path, skews.text(&command, &residual)).with_context(|| format!("cannot write {}", skew_path.display()))?;
        println!("{}", skew_path.display());
        return Ok(());
    }

    let results = pool(&work, jobs, &|(cell, c): &(String, usize)| {
        let corner = &corners[*c];
        let outcome = cell_plan(&kit, root, cell, corner, &grid_file, &libraries[*c]).and_then(|plan| {
            let result = run_cell(&kit, root, &plan, corner, &skews, &limits)?;
            Ok((result, plan.header.clone()))
        });
        match &outcome {
            Ok((result, _)) => say(
                cell,
                corner,
                format!("{} table(s), {} transients in {:.1} s, {} miss(es)", result.tables.len(), result.transients, result.seconds, result.misses.len()),
            ),
            Err(error) => say(cell, corner, format!("failed: {error:#}")),
        }
        outcome
    });
    let mut failures = Vec::new();
    let mut kept: Vec<CellResult> = Vec::new();
    let mut headers: Vec<Option<MisHeader>> = vec![None; corners.len()];
    for ((cell, c), outcome) in work.iter().zip(results) {
        match outcome {
            Ok((result, header)) => {
                let mis_header = mis_header(&header, &corners[*c]);
                match &headers[*c] {
                    Some(first) if *first != mis_header => {
                        failures.push(format!("{cell} at {}: its flavour's thresholds differ from the other cells' of the corner", corners[*c].name))
                    }
                    _ => headers[*c] = Some(mis_header),
                }
                failures.extend(result.misses.iter().cloned());
                let record = root.join("build/mis").join(&corners[*c].name).join(cell).join("result.json");
                if let Some(parent) = record.parent() {
                    std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
                }
                std::fs::write(&record, serde_json::to_string_pretty(&result)?).with_context(|| format!("cannot write {}", record.display()))?;
                kept.push(result);
            }
            Err(error) => failures.push(format!("{cell} at {}: {error:#}", corners[*c].name)),
        }
    }

    // a corner's file holds only the tables whose playback and far ends pass
    let provenance = format!("Generated by `{command}` (PRONG {}, {}); do not edit", env!("CARGO_PKG_VERSION"), characterise::commit_note());
    for (c, corner) in corners.iter().enumerate() {
        let tables: Vec<MisTable> = kept
            .iter()
            .filter(|result| result.corner == corner.name)
            .flat_map(|result| result.tables.iter())
            .filter(|table| passes(table, &limits))
            .map(|table| table.table.clone())
            .collect();
        let path = mis_path(root, &corner.name);
        if tables.is_empty() {
            if path.exists() {
                std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
            }
            continue;
        }
        let header = headers[c].clone().ok_or_else(|| anyhow!("no header for {}", corner.name))?;
        std::fs::write(&path, mis::write_file(&header, &tables, &provenance)).with_context(|| format!("cannot write {}", path.display()))?;
        println!("{}", path.display());
    }
    let report = request.report.clone().unwrap_or_else(|| root.join("build/mis/report.md"));
    if let Some(parent) = report.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
    }
    // the intervals that refinement left missing, for the cells and corners of this run
    let residual: Vec<String> = skews
        .residual
        .iter()
        .filter(|note| cells.iter().any(|cell| note.starts_with(&format!("{cell} "))) && corner_names.iter().any(|corner| note.contains(&format!(" at {corner}: "))))
        .cloned()
        .collect();
    let text = crate::mis_report::report(&kept, &cells, &corner_names, &failures, &residual, &limits, &command, &characterise::commit_note(), started.elapsed().as_secs_f64());
    std::fs::write(&report, text).with_context(|| format!("cannot write {}", report.display()))?;
    eprintln!("report: {}", report.display());
    let transients: usize = kept.iter().map(|result| result.transients).sum();
    let tables: usize = kept.iter().map(|result| result.tables.len()).sum();
    eprintln!("{tables} table(s), {transients} transients in {:.0} s", started.elapsed().as_secs_f64());
    if !failures.is_empty() {
        for failure in &failures {
            eprintln!("MIS miss: {failure}");
        }
        bail!("{} MIS miss(es); those tables are left out of the .mis files", failures.len());
    }
    Ok(())
}

/// A table passes when every playback point and both ends at every slew lie within the bound.
pub fn passes(table: &TableResult, limits: &ArcLimits) -> bool {
    !table.playback.is_empty() && table.playback.iter().all(|point| point.passes(limits)) && table.ends.iter().all(|end| end.ratio() <= 1.0)
}
