// Grid refinement by midpoint checks

use crate::characterise::{self, Kit};
use crate::config::{ArcLimits, Corner};
use crate::grids::MAX_AXIS_POINTS;
use crate::logic::Logic;
use crate::plan::{self, BlockRequest, Grid, PinGrids};
use crate::tables::Table;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write;
use std::path::Path;

/// Passes before a refinement that still grows is stopped. Every pass but the last adds a point,
/// and no axis passes MAX_AXIS_POINTS, so a cell of four pins cannot need more than 25.
pub const MAX_PASSES: usize = 30;

/// Share of sign-off's bound that a midpoint may miss before it joins the index.
pub const BOUND_SHARE: f64 = 0.5;

/// A value rounded to a millionth, as grid points are written and compared.
pub fn grid_value(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

fn key(value: f64) -> i64 {
    (value * 1e6).round() as i64
}

/// The midpoint of an interval, where linear interpolation is checked.
pub fn midpoint(low: f64, high: f64) -> f64 {
    grid_value(0.5 * (low + high))
}

/// How far interpolation misses a simulation, as a share of the refinement threshold
/// (half of sign-off's bound at the simulated value); above 1 the midpoint joins the index.
pub fn miss_ratio(limits: &ArcLimits, interpolated: f64, simulated: f64) -> f64 {
    (interpolated - simulated).abs() / (BOUND_SHARE * limits.bound_ps(simulated))
}

/// Midpoints of the failing intervals of an axis, worst first, as many as the axis has room for.
pub fn choose_midpoints(axis: &[f64], ratios: &[f64]) -> Result<Vec<f64>> {
    if ratios.len() + 1 != axis.len() {
        bail!("{} interval ratios for an axis of {} points", ratios.len(), axis.len());
    }
    if let Some(bad) = ratios.iter().find(|ratio| !ratio.is_finite()) {
        bail!("interval ratio {bad} is not a number");
    }
    let room = MAX_AXIS_POINTS.saturating_sub(axis.len());
    let mut failing: Vec<usize> = (0..ratios.len()).filter(|&k| ratios[k] > 1.0).collect();
    failing.sort_by(|&a, &b| ratios[b].total_cmp(&ratios[a]).then(a.cmp(&b)));
    failing.truncate(room);
    let mut chosen: Vec<f64> = failing.iter().map(|&k| midpoint(axis[k], axis[k + 1])).collect();
    chosen.sort_by(f64::total_cmp);
    Ok(chosen)
}

/// An axis with its new points in order.
pub fn with_points(axis: &[f64], added: &[f64]) -> Vec<f64> {
    let mut out: Vec<f64> = axis.iter().chain(added).cloned().collect();
    out.sort_by(f64::total_cmp);
    out.dedup_by(|a, b| key(*a) == key(*b));
    out
}

/// Measured points of one series of a pin: one table of one state or of the group without `when`.
struct Series {
    label: String,
    values: HashMap<(i64, i64), f64>,
}

/// The worst interval check of one axis.
#[derive(Debug, Clone)]
pub struct AxisCheck {
    pub ratios: Vec<f64>,
    pub worst: Option<(usize, String, f64, f64)>,
}

/// Ratios of every interval of one axis over every series and every point of the other axis.
fn check_axis(limits: &ArcLimits, grid: &Grid, series: &[Series], along_slew: bool) -> Result<AxisCheck> {
    let (axis, other) = if along_slew { (&grid.slews_ps, &grid.loads_ff) } else { (&grid.loads_ff, &grid.slews_ps) };
    let mut ratios = vec![0.0; axis.len() - 1];
    let mut worst: Option<(usize, String, f64, f64)> = None;
    for one in series {
        let at = |slew: f64, load: f64| -> Result<f64> {
            one.values.get(&(key(slew), key(load))).copied().with_context(|| format!("{}: no value at {slew} ps, {load} fF", one.label))
        };
        let mut values = vec![vec![0.0; grid.loads_ff.len()]; grid.slews_ps.len()];
        for (i, &slew) in grid.slews_ps.iter().enumerate() {
            for (j, &load) in grid.loads_ff.iter().enumerate() {
                values[i][j] = at(slew, load)?;
            }
        }
        let table = Table { index_1: grid.slews_ps.clone(), index_2: grid.loads_ff.clone(), values };
        for k in 0..axis.len() - 1 {
            let middle = midpoint(axis[k], axis[k + 1]);
            for &across in other {
                let (slew, load) = if along_slew { (middle, across) } else { (across, middle) };
                let simulated = at(slew, load)?;
                let interpolated = table.interpolate(slew, load)?;
                let ratio = miss_ratio(limits, interpolated, simulated);
                if ratio > ratios[k] {
                    ratios[k] = ratio;
                }
                if worst.as_ref().is_none_or(|w| ratio > w.2) {
                    worst = Some((k, format!("{} at {slew} ps, {load} fF: {interpolated:.3} ps interpolated, {simulated:.3} ps simulated", one.label), ratio, simulated));
                }
            }
        }
    }
    Ok(AxisCheck { ratios, worst })
}

/// Points of a pin that a pass needs: its grid and the midpoints of both axes.
fn needed_points(grid: &Grid) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    let slew_mids: Vec<f64> = grid.slews_ps.windows(2).map(|pair| midpoint(pair[0], pair[1])).collect();
    let load_mids: Vec<f64> = grid.loads_ff.windows(2).map(|pair| midpoint(pair[0], pair[1])).collect();
    for &slew in grid.slews_ps.iter().chain(&slew_mids) {
        for &load in &grid.loads_ff {
            points.push((slew, load));
        }
    }
    for &slew in &grid.slews_ps {
        for &load in &load_mids {
            points.push((slew, load));
        }
    }
    points
}

/// Rectangles that cover a set of points: slews that need the same loads share one.
pub fn rectangles(points: &[(f64, f64)]) -> Vec<Grid> {
    let mut by_slew: BTreeMap<i64, (f64, Vec<f64>)> = BTreeMap::new();
    for &(slew, load) in points {
        let entry = by_slew.entry(key(slew)).or_insert((slew, Vec::new()));
        if !entry.1.iter().any(|&seen| key(seen) == key(load)) {
            entry.1.push(load);
        }
    }
    let mut by_loads: BTreeMap<Vec<i64>, (Vec<f64>, Vec<f64>)> = BTreeMap::new();
    for (_, (slew, mut loads)) in by_slew {
        loads.sort_by(f64::total_cmp);
        let entry = by_loads.entry(loads.iter().map(|&l| key(l)).collect()).or_insert((Vec::new(), loads));
        entry.0.push(slew);
    }
    by_loads.into_values().map(|(slews_ps, loads_ff)| Grid { slews_ps, loads_ff }).collect()
}

/// What refinement did for one pin.
#[derive(Debug, Clone)]
pub struct PinRefinement {
    pub pin: String,
    pub added_slews: Vec<f64>,
    pub added_loads: Vec<f64>,
    /// The worst midpoint of the final grid on each axis, and its ratio to the threshold
    pub worst_slew: Option<(String, f64)>,
    pub worst_load: Option<(String, f64)>,
}

/// What refinement did for one cell at one corner.
#[derive(Debug, Clone)]
pub struct Refinement {
    pub cell: String,
    pub corner: String,
    pub grids: PinGrids,
    pub pins: Vec<PinRefinement>,
    pub passes: usize,
    pub edges: usize,
}

/// Series of a pin from the measured points: each state's delay and transition on each output
/// edge, and the greatest over the states where there are several.
fn pin_series(logic: &Logic, pin: &str, cache: &HashMap<(usize, usize, bool, i64, i64), (f64, f64)>) -> Vec<Series> {
    let mut series = Vec::new();
    for (a, arc) in logic.arcs.iter().enumerate().filter(|(_, arc)| arc.pin == pin) {
        for output_rise in [true, false] {
            let edge = if output_rise { "rise" } else { "fall" };
            for (quantity, name) in [(0, format!("cell_{edge}")), (1, format!("{edge}_transition"))] {
                let mut greatest: HashMap<(i64, i64), f64> = HashMap::new();
                for (s, state) in arc.states.iter().enumerate() {
                    let input_rise = match state.sense {
                        crate::logic::Sense::NegativeUnate => !output_rise,
                        _ => output_rise,
                    };
                    let mut values = HashMap::new();
                    for (&(arc_k, state_k, rise, slew, load), &(delay, transition)) in cache {
                        if arc_k == a && state_k == s && rise == input_rise {
                            let value = if quantity == 0 { delay } else { transition };
                            values.insert((slew, load), value);
                            let top = greatest.entry((slew, load)).or_insert(value);
                            if value > *top {
                                *top = value;
                            }
                        }
                    }
                    series.push(Series { label: format!("{pin} to {} {name} with {}", arc.output, state.when), values });
                }
                if arc.states.len() > 1 {
                    series.push(Series { label: format!("{pin} to {} {name} of the group without `when`", arc.output), values: greatest });
                }
            }
        }
    }
    series
}

/// Refine the grid of every pin of a cell at a corner, from the shipped grid.
pub fn refine_cell(kit: &Kit, root: &Path, cell: &str, corner: &Corner, limits: &ArcLimits) -> Result<Refinement> {
    let (flat, logic) = characterise::load_cell(kit, cell)?;
    let (header, shipped, _) = characterise::cell_grid(kit, cell, corner)?;
    let (models, folder) = characterise::run_folder(kit, root, &flat, corner)?;
    let mut grids = PinGrids::uniform(&logic.inputs, &shipped);
    let mut pins: Vec<PinRefinement> = logic
        .inputs
        .iter()
        .map(|pin| PinRefinement { pin: pin.clone(), added_slews: Vec::new(), added_loads: Vec::new(), worst_slew: None, worst_load: None })
        .collect();
    let mut cache: HashMap<(usize, usize, bool, i64, i64), (f64, f64)> = HashMap::new();
    let mut edges = 0;
    let mut log = format!("refinement of {cell} at {}, threshold {BOUND_SHARE} of the larger of {} % and {} ps\n", corner.name, limits.arc_error_pct, limits.arc_error_ps);

    for pass in 1..=MAX_PASSES {
        // run the points this pass needs that are not measured yet
        let mut requests = Vec::new();
        for (a, arc) in logic.arcs.iter().enumerate() {
            let grid = plan::GridOfPin::of_pin(&grids, &arc.pin)?;
            for s in 0..arc.states.len() {
                let missing: Vec<(f64, f64)> = needed_points(grid)
                    .into_iter()
                    .filter(|&(slew, load)| {
                        [true, false].iter().any(|&rise| !cache.contains_key(&(a, s, rise, key(slew), key(load))))
                    })
                    .collect();
                for rectangle in rectangles(&missing) {
                    let slew_indexes = (0..rectangle.slews_ps.len()).collect();
                    let load_indexes = (0..rectangle.loads_ff.len()).collect();
                    requests.push(BlockRequest { arc: a, state: s, grid: rectangle, slew_indexes, load_indexes });
                }
            }
        }
        if !requests.is_empty() {
            let ladder = characterise::run_arc_ladder(&folder, &format!("refine_{pass}"), &flat, &logic, &requests, &header, corner, &models, &|_| {})?;
            let (deck, session) = (&ladder.deck, &ladder.log);
            let mut failures = Vec::new();
            for block in &deck.blocks {
                for (i, &slew) in block.grid.slews_ps.iter().enumerate() {
                    for (j, &load) in block.grid.loads_ff.iter().enumerate() {
                        let names = ["delay", "slew"].map(|name| format!("{}_{name}[{i},{j}]", block.id));
                        match session.values(&format!("{}[{i},{j}]", block.id), &names) {
                            Ok(values) if values[1] > 0.0 => {
                                cache.insert((block.arc, block.state, block.input_rise, key(slew), key(load)), (values[0] * 1e12, values[1] * 1e12));
                            }
                            Ok(values) => failures.push(format!("{} at {slew} ps, {load} fF: slew {} ps is not positive", block.id, values[1] * 1e12)),
                            Err(reason) => failures.push(format!("{} at {slew} ps, {load} fF: {reason}", block.id)),
                        }
                    }
                }
            }
            edges += deck.points();
            let _ = writeln!(log, "pass {pass}: {} edges in refine_{pass}.sp", deck.points());
            if !failures.is_empty() {
                bail!("{cell} at {}: {} refinement point(s) failed, so no grid is chosen:\n  {}", corner.name, failures.len(), failures.join("\n  "));
            }
        }

        // check each pin's intervals and add the failing midpoints
        let mut grew = false;
        for (p, pin) in logic.inputs.iter().enumerate() {
            let grid = plan::GridOfPin::of_pin(&grids, pin)?.clone();
            let series = pin_series(&logic, pin, &cache);
            if series.is_empty() {
                continue;
            }
            let along_slew = check_axis(limits, &grid, &series, true)?;
            let along_load = check_axis(limits, &grid, &series, false)?;
            let new_slews = choose_midpoints(&grid.slews_ps, &along_slew.ratios)?;
            let new_loads = choose_midpoints(&grid.loads_ff, &along_load.ratios)?;
            let worst = |check: &AxisCheck| check.worst.as_ref().map(|(_, text, ratio, _)| (text.clone(), *ratio));
            pins[p].worst_slew = worst(&along_slew);
            pins[p].worst_load = worst(&along_load);
            let _ = writeln!(
                log,
                "  {pin}: {} by {} points, worst slew interval {:.2}, worst load interval {:.2}{}{}",
                grid.slews_ps.len(),
                grid.loads_ff.len(),
                pins[p].worst_slew.as_ref().map_or(0.0, |w| w.1),
                pins[p].worst_load.as_ref().map_or(0.0, |w| w.1),
                if new_slews.is_empty() { String::new() } else { format!(", slews {new_slews:?} added") },
                if new_loads.is_empty() { String::new() } else { format!(", loads {new_loads:?} added") },
            );
            if new_slews.is_empty() && new_loads.is_empty() {
                continue;
            }
            grew = true;
            pins[p].added_slews.extend(&new_slews);
            pins[p].added_loads.extend(&new_loads);
            let refined = Grid { slews_ps: with_points(&grid.slews_ps, &new_slews), loads_ff: with_points(&grid.loads_ff, &new_loads) };
            for entry in grids.pins.iter_mut().filter(|(name, _)| name == pin) {
                entry.1 = refined.clone();
            }
        }
        if !grew {
            let _ = writeln!(log, "{edges} edges in {pass} passes");
            std::fs::write(folder.dir.join("refine.log"), &log).with_context(|| format!("cannot write refine.log of {cell}"))?;
            return Ok(Refinement { cell: cell.to_string(), corner: corner.name.clone(), grids, pins, passes: pass, edges });
        }
    }
    std::fs::write(folder.dir.join("refine.log"), &log).ok();
    bail!("{cell} at {}: refinement still grew after {MAX_PASSES} passes", corner.name)
}

/// Refinements of many cells and corners, and the ones that failed.
pub struct RefineRun {
    pub done: Vec<Refinement>,
    pub failures: Vec<String>,
    pub seconds: f64,
}

/// Refine every cell at every corner on a pool of workers, one session a worker.
pub fn refine_all(kit: &Kit, root: &Path, cells: &[String], corners: &[Corner], limits: &ArcLimits, jobs: usize) -> RefineRun {
    let started = std::time::Instant::now();
    let work: Vec<(String, Corner)> = corners.iter().flat_map(|corner| cells.iter().map(move |cell| (cell.clone(), corner.clone()))).collect();
    let finished = std::sync::atomic::AtomicUsize::new(0);
    let results = characterise::parallel_map(&work, jobs, |(cell, corner)| {
        let session_start = std::time::Instant::now();
        let result = refine_cell(kit, root, cell, corner, limits);
        let count = finished.fetch_add(1, std::sync::atomic::Ordering::SeqCst) + 1;
        match &result {
            Ok(done) => {
                let added: usize = done.pins.iter().map(|pin| pin.added_slews.len() + pin.added_loads.len()).sum();
                eprintln!(
                    "[{count}/{}] {cell} at {}: {} passes, {} edges, {added} point(s) added, {:.0} s (elapsed {:.0} s)",
                    work.len(),
                    corner.name,
                    done.passes,
                    done.edges,
                    session_start.elapsed().as_secs_f64(),
                    started.elapsed().as_secs_f64()
                );
            }
            Err(error) => eprintln!("[{count}/{}] {cell} at {}: {error:#}", work.len(), corner.name),
        }
        result
    });
    let mut done = Vec::new();
    let mut failures = Vec::new();
    for ((cell, corner), result) in work.iter().zip(results) {
        match result {
            Ok(refinement) => done.push(refinement),
            Err(error) => failures.push(format!("{cell} at {}: {error:#}", corner.name)),
        }
    }
    RefineRun { done, failures, seconds: started.elapsed().as_secs_f64() }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: ArcLimits = ArcLimits { arc_error_pct: 5.0, arc_error_ps: 2.0 };

    #[test]
    fn an_interval_just_past_half_the_bound_gains_its_midpoint() {
        // 100 ps simulated: the bound is 5 ps and the threshold 2.5 ps
        let just_past = miss_ratio(&LIMITS, 102.5001, 100.0);
        let just_inside = miss_ratio(&LIMITS, 102.4999, 100.0);
        assert!(just_past > 1.0 && just_inside < 1.0, "{just_past} {just_inside}");

        // 20 ps simulated: 2 ps is the larger allowance, so the threshold is 1 ps either way
        assert!(miss_ratio(&LIMITS, 18.999, 20.0) > 1.0);
        assert!(miss_ratio(&LIMITS, 19.001, 20.0) < 1.0);

        let axis = [5.0, 10.0, 20.0, 40.0];
        assert_eq!(choose_midpoints(&axis, &[0.5, just_past, just_inside]).unwrap(), vec![15.0]);
        assert_eq!(choose_midpoints(&axis, &[just_past, 0.2, just_past]).unwrap(), vec![7.5, 30.0]);
        assert!(choose_midpoints(&axis, &[0.5, 0.5, 0.5]).unwrap().is_empty());
    }

    #[test]
    fn an_axis_stops_at_ten_points_and_keeps_the_worst_intervals() {
        let nine: Vec<f64> = (0..9).map(|k| 10.0 * (k + 1) as f64).collect();
        let mut ratios = vec![2.0; 8];
        ratios[5] = 3.0;
        assert_eq!(choose_midpoints(&nine, &ratios).unwrap(), vec![65.0]);

        // the worst in either order
        let mut ratios = vec![1.5; 8];
        ratios[2] = 4.0;
        ratios[6] = 3.0;
        assert_eq!(choose_midpoints(&nine, &ratios).unwrap(), vec![35.0]);
        ratios[2] = 3.0;
        ratios[6] = 4.0;
        assert_eq!(choose_midpoints(&nine, &ratios).unwrap(), vec![75.0]);

        let ten: Vec<f64> = (0..10).map(|k| 10.0 * (k + 1) as f64).collect();
        assert!(choose_midpoints(&ten, &[9.0; 9]).unwrap().is_empty());
        assert_eq!(with_points(&nine, &[65.0]).len(), 10);
    }

    #[test]
    fn midpoint_choice_refuses_garbled_ratios() {
        assert!(choose_midpoints(&[1.0, 2.0, 3.0], &[2.0]).is_err());
        assert!(choose_midpoints(&[1.0, 2.0], &[f64::NAN]).is_err());
    }

    #[test]
    fn rectangles_cover_every_point_once() {
        let grid = Grid { slews_ps: vec![5.0, 10.0, 20.0], loads_ff: vec![0.36, 0.72] };
        let points = needed_points(&grid);
        // 3 by 2 grid, 2 slew midpoints by 2 loads, 3 slews by 1 load midpoint
        assert_eq!(points.len(), 6 + 4 + 3);
        let covered: Vec<(i64, i64)> = rectangles(&points)
            .iter()
            .flat_map(|rect| rect.slews_ps.iter().flat_map(move |&s| rect.loads_ff.iter().map(move |&l| (key(s), key(l)))))
            .collect();
        assert_eq!(covered.len(), points.len());
        for (slew, load) in points {
            assert!(covered.contains(&(key(slew), key(load))));
        }
        assert_eq!(rectangles(&[(5.0, 0.54), (10.0, 0.54)]).len(), 1);
    }

    fn series(label: &str, grid: &Grid, value: impl Fn(f64, f64) -> f64) -> Series {
        let mut values = HashMap::new();
        for (slew, load) in needed_points(grid) {
            values.insert((key(slew), key(load)), value(slew, load));
        }
        Series { label: label.into(), values }
    }

    #[test]
    fn axis_check_finds_the_bent_interval_on_its_own_axis() {
        let grid = Grid { slews_ps: vec![10.0, 20.0, 40.0], loads_ff: vec![1.0, 2.0, 4.0] };
        // plane in load, bent in slew between 20 and 40 ps: the midpoint at 30 ps lies 3 ps
        // below the chord, against a threshold of 1 ps at these values
        let bent = series("bent", &grid, |slew, load| 10.0 + 2.0 * load + if slew > 20.0 && slew < 40.0 { -3.0 } else { 0.1 * slew });
        let flat = series("flat", &grid, |slew, load| 10.0 + 0.1 * slew + 2.0 * load);
        for order in [vec![bent, flat], vec![series("flat", &grid, |s, l| 10.0 + 0.1 * s + 2.0 * l), series("bent", &grid, |slew, load| 10.0 + 2.0 * load + if slew > 20.0 && slew < 40.0 { -3.0 } else { 0.1 * slew })]] {
            let slew_check = check_axis(&LIMITS, &grid, &order, true).unwrap();
            assert!(slew_check.ratios[0] < 1e-9 && slew_check.ratios[1] > 1.0, "{:?}", slew_check.ratios);
            assert!(slew_check.worst.unwrap().1.starts_with("bent at 30 ps"));
            let load_check = check_axis(&LIMITS, &grid, &order, false).unwrap();
            assert!(load_check.ratios.iter().all(|&ratio| ratio < 1e-9), "{:?}", load_check.ratios);
        }

        // a missing point fails the check
        let mut holed = series("holed", &grid, |s, l| s + l);
        holed.values.remove(&(key(30.0), key(2.0)));
        assert!(check_axis(&LIMITS, &grid, &[holed], true).unwrap_err().to_string().contains("no value at 30 ps, 2 fF"));
    }
}
