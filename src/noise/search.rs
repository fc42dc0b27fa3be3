// Local search for the worst delay change

use std::collections::{HashMap, HashSet};

use anyhow::{Context, Result, anyhow, bail, ensure};
use serde::{Deserialize, Serialize};

use super::{Edge, GlitchPoint, Pattern, Point, STAGES, Space};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum Objective {
    Slowdown,
    Speedup,
}

impl Objective {
    pub fn name(self) -> &'static str {
        match self {
            Objective::Slowdown => "slowdown",
            Objective::Speedup => "speedup",
        }
    }

    /// True when the change `a` is strictly worse than `b`.
    pub fn worse(self, a: f64, b: f64) -> bool {
        match self {
            Objective::Slowdown => a > b,
            Objective::Speedup => a < b,
        }
    }
}

/// Where a glitch search takes its peak.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum GlitchObjective {
    /// Receiver input, the victim wire's far end
    Input,
    /// Receiver output
    Output,
}

impl GlitchObjective {
    pub const ALL: [GlitchObjective; 2] = [GlitchObjective::Input, GlitchObjective::Output];

    pub fn name(self) -> &'static str {
        match self {
            GlitchObjective::Input => "receiver input",
            GlitchObjective::Output => "receiver output",
        }
    }
}

/// What a search drives towards.
pub trait Goal: Copy + PartialEq + std::fmt::Debug {
    fn name(self) -> &'static str;
    /// True when `a` is strictly worse than `b`.
    fn worse(self, a: f64, b: f64) -> bool;
}

impl Goal for Objective {
    fn name(self) -> &'static str {
        Objective::name(self)
    }

    fn worse(self, a: f64, b: f64) -> bool {
        Objective::worse(self, a, b)
    }
}

impl Goal for GlitchObjective {
    fn name(self) -> &'static str {
        GlitchObjective::name(self)
    }

    fn worse(self, a: f64, b: f64) -> bool {
        a > b
    }
}

/// A point that a search can stand on.
pub trait SearchPoint: Copy + Eq + std::hash::Hash + std::fmt::Debug {
    fn label(&self) -> String;
}

impl SearchPoint for Point {
    fn label(&self) -> String {
        label(self)
    }
}

impl SearchPoint for GlitchPoint {
    fn label(&self) -> String {
        glitch_label(self)
    }
}

/// The measured value of a point (delay change in ps, or glitch peak in mV), or why it failed.
pub type Outcome = std::result::Result<f64, String>;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SearchRun<P = Point, O = Objective> {
    pub objective: O,
    pub start: P,
    pub end: P,
    /// Value at the end point: delay change in ps, or glitch peak in mV
    #[serde(alias = "change_ps")]
    pub value: f64,
    pub passes: usize,
    pub finished: bool,
    pub failed: Vec<(P, String)>,
    pub limit_reached: bool,
}

impl<P: SearchPoint, O> SearchRun<P, O> {
    /// Why the search is unfinished, naming each failed neighbour, or None when it finished.
    pub fn unfinished(&self) -> Option<String> {
        if self.finished {
            return None;
        }
        let why = if self.limit_reached { "reached its pass limit".to_string() } else { String::new() };
        let failed: Vec<String> = self.failed.iter().map(|(point, reason)| format!("{} ({reason})", point.label())).collect();
        let failed = if failed.is_empty() { String::new() } else { format!("met failed neighbours {}", failed.join("; ")) };
        Some([why, failed].into_iter().filter(|text| !text.is_empty()).collect::<Vec<_>>().join(" and "))
    }
}

/// A glitch search at one quiet level.
pub type GlitchSearch = SearchRun<GlitchPoint, GlitchObjective>;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RailCheck {
    pub objective: Objective,
    pub search_worst: (Point, f64),
    pub vectors: usize,
    pub sweep_worst: Option<(Point, f64)>,
    pub worse: Vec<(Point, f64)>,
    pub failed: Vec<(Point, String)>,
    pub rerun_of_search_point: Option<f64>,
}

impl RailCheck {
    pub fn passed(&self) -> bool {
        self.vectors > 0 && self.worse.is_empty() && self.failed.is_empty() && self.search_worst.1.is_finite()
    }
}

pub fn label(point: &Point) -> String {
    format!(
        "{} {} skew {} vdd {:?} ground {:?}",
        point.edge.name(),
        point.pattern.name(),
        point.skew,
        point.vdd,
        point.ground
    )
}

pub fn glitch_label(point: &GlitchPoint) -> String {
    format!("input {} aggressor {} vdd {:?} ground {:?}", point.level.name(), point.aggressor.name(), point.vdd, point.ground)
}

/// A measured change, with a value that is not finite counted as a failure.
fn value_of(outcome: &Outcome) -> std::result::Result<f64, String> {
    match outcome {
        Ok(value) if value.is_finite() => Ok(*value),
        Ok(value) => Err(format!("delay change {value} is not finite")),
        Err(reason) => Err(reason.clone()),
    }
}

/// Points one move away, on the same victim edge: a search for one edge never leaves it.
pub fn neighbours(space: &Space, point: &Point) -> Vec<Point> {
    let point = space.canonical(*point);
    let mut moves = Vec::new();

    // change the pattern, keeping the skew
    for pattern in Pattern::ALL {
        if pattern != point.pattern {
            moves.push(Point { pattern, ..point });
        }
    }

    // change the skew of a switching aggressor within the span, and one step on past an end
    // that the point stands at or beyond, so that a worst at the end is bracketed
    if !point.pattern.is_quiet() {
        let (first, last) = space.span_ends();
        let mut skews: Vec<usize> = (first..=last).collect();
        if point.skew <= first {
            skews.extend(point.skew.checked_sub(1));
            skews.push(point.skew + 1);
        }
        if point.skew >= last {
            skews.push(point.skew - 1);
            skews.extend(Some(point.skew + 1).filter(|&skew| skew < space.total_skews()));
        }
        for skew in skews.into_iter().filter(|&skew| skew != point.skew) {
            moves.push(Point { skew, ..point });
        }
    }

    // move each vdd rail, then each ground rail
    for (vdd, ground) in rail_moves(space, &point.vdd, &point.ground) {
        moves.push(Point { vdd, ground, ..point });
    }

    // keep each canonical point once
    let mut seen = HashSet::from([point]);
    moves.into_iter().map(|next| space.canonical(next)).filter(|next| seen.insert(*next)).collect()
}

/// Glitch points one move away at the same quiet level: the aggressor edge, then each rail.
pub fn glitch_neighbours(space: &Space, point: &GlitchPoint) -> Vec<GlitchPoint> {
    let mut moves = vec![GlitchPoint { aggressor: point.aggressor.flipped(), ..*point }];
    for (vdd, ground) in rail_moves(space, &point.vdd, &point.ground) {
        moves.push(GlitchPoint { vdd, ground, ..*point });
    }
    moves
}

/// The rail vectors one move away: each vdd rail at each other level, then each ground rail.
fn rail_moves(space: &Space, vdd: &[usize; STAGES], ground: &[usize; STAGES]) -> Vec<([usize; STAGES], [usize; STAGES])> {
    let mut moves = Vec::new();
    for stage in 0..STAGES {
        for level in (0..space.vdd_levels).filter(|&level| level != vdd[stage]) {
            let mut moved = *vdd;
            moved[stage] = level;
            moves.push((moved, *ground));
        }
    }
    for stage in 0..STAGES {
        for level in (0..space.ground_levels).filter(|&level| level != ground[stage]) {
            let mut moved = *ground;
            moved[stage] = level;
            moves.push((*vdd, moved));
        }
    }
    moves
}

/// Splitmix64, so that a seed gives the same sample on every machine.
struct Random(u64);

impl Random {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut mixed = self.0;
        mixed = (mixed ^ (mixed >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        mixed = (mixed ^ (mixed >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        mixed ^ (mixed >> 31)
    }

    /// Draws below `bound`. The lowest 2^64 mod `bound` draws are thrown away, so that no index is favoured.
    fn below(&mut self, bound: u64) -> u64 {
        let reject = bound.wrapping_neg() % bound;
        loop {
            let draw = self.next();
            if draw >= reject {
                return draw % bound;
            }
        }
    }
}

/// The point numbered `index` in the order edge, pattern and skew, vdd rails, ground rails.
fn point_at(space: &Space, index: u64) -> Point {
    let (vdd, ground, rest) = rails_at(space, index);

    // take the pattern and skew pair, then the edge
    let skews = space.skews as u64;
    let pair = rest % (2 + 2 * skews);
    let edge = Edge::ALL[(rest / (2 + 2 * skews)) as usize];
    let (pattern, skew) = match pair {
        0 => (Pattern::QuietLow, space.middle_skew()),
        1 => (Pattern::QuietHigh, space.middle_skew()),
        pair if pair < 2 + skews => (Pattern::Same, space.reach + (pair - 2) as usize),
        pair => (Pattern::Opposite, space.reach + (pair - 2 - skews) as usize),
    };
    Point { edge, pattern, skew, vdd, ground }
}

/// The rail digits of a point's number, last stage first, and the number that is left.
fn rails_at(space: &Space, index: u64) -> ([usize; STAGES], [usize; STAGES], u64) {
    let mut rest = index;
    let mut ground = [0; STAGES];
    for stage in (0..STAGES).rev() {
        ground[stage] = (rest % space.ground_levels as u64) as usize;
        rest /= space.ground_levels as u64;
    }
    let mut vdd = [0; STAGES];
    for stage in (0..STAGES).rev() {
        vdd[stage] = (rest % space.vdd_levels as u64) as usize;
        rest /= space.vdd_levels as u64;
    }
    (vdd, ground, rest)
}

/// The glitch point numbered `index` in the order level, aggressor edge, vdd rails, ground rails.
fn glitch_point_at(space: &Space, index: u64) -> GlitchPoint {
    let (vdd, ground, rest) = rails_at(space, index);
    let aggressor = Edge::ALL[(rest % 2) as usize];
    let level = super::Level::ALL[(rest / 2) as usize];
    GlitchPoint { level, aggressor, vdd, ground }
}

/// Distinct indexes below `size`, drawn with a fixed seed.
fn draw(size: u64, count: usize, seed: u64) -> Vec<u64> {
    // shuffle the whole space when most of it is wanted, because drawing would mostly repeat
    let mut random = Random(seed);
    if count as u64 > size / 2 {
        let mut all: Vec<u64> = (0..size).collect();
        for slot in 0..count {
            let pick = slot as u64 + random.below(size - slot as u64);
            all.swap(slot, pick as usize);
        }
        all.truncate(count);
        all
    } else {
        let mut seen = HashSet::new();
        let mut picked = Vec::with_capacity(count);
        while picked.len() < count {
            let index = random.below(size);
            if seen.insert(index) {
                picked.push(index);
            }
        }
        picked
    }
}

/// A fixed-seed sample of the space, skews of the span only.
pub fn sample(space: &Space, count: usize, seed: u64) -> Result<Vec<Point>> {
    ensure!(
        space.skews > 0 && space.vdd_levels > 0 && space.ground_levels > 0,
        "study space has {} skews, {} vdd levels and {} ground levels, at least 1 of each expected",
        space.skews,
        space.vdd_levels,
        space.ground_levels
    );
    let size = space.size();
    ensure!(count > 0, "sample of 0 points asked for, at least 1 expected");
    ensure!(count as u64 <= size, "sample of {count} points asked for, but the study space holds only {size}");
    Ok(draw(size, count, seed).into_iter().map(|index| point_at(space, index)).collect())
}

/// A fixed-seed sample of the glitch space, every rail vector at both quiet levels and both
/// aggressor edges.
pub fn glitch_sample(space: &Space, count: usize, seed: u64) -> Result<Vec<GlitchPoint>> {
    ensure!(space.vdd_levels > 0 && space.ground_levels > 0, "glitch space has {} vdd levels and {} ground levels, at least 1 of each expected", space.vdd_levels, space.ground_levels);
    let size = space.glitch_size();
    ensure!(count > 0, "glitch sample of 0 points asked for, at least 1 expected");
    ensure!(count as u64 <= size, "glitch sample of {count} points asked for, but the glitch space holds only {size}");
    Ok(draw(size, count, seed).into_iter().map(|index| glitch_point_at(space, index)).collect())
}

/// Search the study space for the worst delay change from each start, in lockstep.
pub fn search(
    space: &Space,
    objective: Objective,
    starts: &[Point],
    max_passes: usize,
    known: &mut HashMap<Point, Outcome>,
    evaluate: &mut dyn FnMut(&[Point]) -> Result<Vec<Outcome>>,
) -> Result<Vec<SearchRun>> {
    search_with(objective, starts, max_passes, known, &|point| neighbours(space, point), &|point| space.contains(point), evaluate)
}

/// Search the glitch space for the largest peak from each start, in lockstep.
pub fn glitch_search(
    space: &Space,
    objective: GlitchObjective,
    starts: &[GlitchPoint],
    max_passes: usize,
    known: &mut HashMap<GlitchPoint, Outcome>,
    evaluate: &mut dyn FnMut(&[GlitchPoint]) -> Result<Vec<Outcome>>,
) -> Result<Vec<GlitchSearch>> {
    let contains = |point: &GlitchPoint| space.rails_inside(&point.vdd, &point.ground);
    search_with(objective, starts, max_passes, known, &|point| glitch_neighbours(space, point), &contains, evaluate)
}

/// Move each start to its worst neighbour, pass after pass, until no neighbour is worse or the
/// pass limit is reached. The new neighbours of every active start go to `evaluate` as one batch.
pub fn search_with<P: SearchPoint, O: Goal>(
    objective: O,
    starts: &[P],
    max_passes: usize,
    known: &mut HashMap<P, Outcome>,
    neighbours: &dyn Fn(&P) -> Vec<P>,
    contains: &dyn Fn(&P) -> bool,
    evaluate: &mut dyn FnMut(&[P]) -> Result<Vec<Outcome>>,
) -> Result<Vec<SearchRun<P, O>>> {
    ensure!(max_passes > 0, "{} search pass limit is 0, at least 1 expected", objective.name());
    ensure!(!starts.is_empty(), "{} search has no start points", objective.name());

    // check every start against its measurement
    let mut runs = Vec::with_capacity(starts.len());
    for start in starts {
        ensure!(contains(start), "search start {} lies outside the study space", start.label());
        let value = match known.get(start) {
            None => bail!("search start {} has not been measured", start.label()),
            Some(outcome) => value_of(outcome).map_err(|reason| anyhow!("search start {} failed when measured: {reason}", start.label()))?,
        };
        runs.push(SearchRun { objective, start: *start, end: *start, value, passes: 0, finished: false, failed: Vec::new(), limit_reached: false });
    }

    let mut active = vec![true; runs.len()];
    let mut round = 0;
    while active.contains(&true) {
        round += 1;
        let around: Vec<Vec<P>> = runs.iter().zip(&active).map(|(run, &on)| if on { neighbours(&run.end) } else { Vec::new() }).collect();

        // measure the new neighbours of every active start in one batch
        let mut batch = Vec::new();
        let mut queued = HashSet::new();
        for point in around.iter().flatten() {
            if !known.contains_key(point) && queued.insert(*point) {
                batch.push(*point);
            }
        }
        if !batch.is_empty() {
            let outcomes = evaluate(&batch).with_context(|| format!("{} search round {round}: measuring {} points", objective.name(), batch.len()))?;
            ensure!(outcomes.len() == batch.len(), "{} search round {round}: {} outcomes returned for {} points", objective.name(), outcomes.len(), batch.len());
            known.extend(batch.into_iter().zip(outcomes));
        }

        // move each active start to its worst neighbour
        for (index, run) in runs.iter_mut().enumerate() {
            if !active[index] {
                continue;
            }
            let mut target = None;
            let mut worst = run.value;
            for point in &around[index] {
                match value_of(&known[point]) {
                    Ok(value) => {
                        if objective.worse(value, worst) {
                            worst = value;
                            target = Some(*point);
                        }
                    }
                    Err(reason) => {
                        if !run.failed.iter().any(|(failed, _)| failed == point) {
                            run.failed.push((*point, reason));
                        }
                    }
                }
            }
            run.passes += 1;
            match target {
                Some(point) => {
                    run.end = point;
                    run.value = worst;
                    if run.passes == max_passes {
                        run.limit_reached = true;
                        active[index] = false;
                    }
                }
                None => {
                    run.finished = run.failed.is_empty();
                    active[index] = false;
                }
            }
        }
    }
    Ok(runs)
}

/// The run that ended worst. Every run must share one objective; ties keep the earlier run.
pub fn worst_of<P, O: Goal>(runs: &[SearchRun<P, O>]) -> Option<&SearchRun<P, O>> {
    let mut worst: Option<&SearchRun<P, O>> = None;
    for run in runs {
        if worst.is_none_or(|best| run.objective.worse(run.value, best.value)) {
            worst = Some(run);
        }
    }
    worst
}

/// The worst distinct measured points, worst first. Failed points are skipped and ties keep the measured order.
pub fn starts<P: SearchPoint, O: Goal>(measured: &[(P, Outcome)], objective: O, count: usize) -> Vec<P> {
    let mut seen = HashSet::new();
    let mut ranked: Vec<(P, f64)> = Vec::new();
    for (point, outcome) in measured {
        if let Ok(value) = value_of(outcome)
            && seen.insert(*point)
        {
            ranked.push((*point, value));
        }
    }
    ranked.sort_by(|a, b| {
        if objective.worse(a.1, b.1) {
            std::cmp::Ordering::Less
        } else if objective.worse(b.1, a.1) {
            std::cmp::Ordering::Greater
        } else {
            std::cmp::Ordering::Equal
        }
    });
    ranked.into_iter().take(count).map(|(point, _)| point).collect()
}

fn level_vectors(levels: usize) -> Vec<[usize; STAGES]> {
    let mut vectors = vec![[0; STAGES]];
    for stage in 0..STAGES {
        vectors = vectors
            .into_iter()
            .flat_map(|vector| {
                (0..levels).map(move |level| {
                    let mut next = vector;
                    next[stage] = level;
                    next
                })
            })
            .collect();
    }
    vectors
}

/// Every vdd and ground vector at one edge, pattern and skew, stage 0 varying slowest.
pub fn rail_vectors(space: &Space, edge: Edge, pattern: Pattern, skew: usize) -> Vec<Point> {
    let grounds = level_vectors(space.ground_levels);
    let mut points = Vec::new();
    for vdd in level_vectors(space.vdd_levels) {
        for &ground in &grounds {
            points.push(space.canonical(Point { edge, pattern, skew, vdd, ground }));
        }
    }
    points
}

pub fn judge_rail_check(objective: Objective, search_worst: (Point, f64), results: &[(Point, Outcome)]) -> RailCheck {
    let mut check = RailCheck {
        objective,
        search_worst,
        vectors: results.len(),
        sweep_worst: None,
        worse: Vec::new(),
        failed: Vec::new(),
        rerun_of_search_point: None,
    };
    for (point, outcome) in results {
        match value_of(outcome) {
            Err(reason) => check.failed.push((*point, reason)),
            Ok(value) => {
                if check.sweep_worst.is_none_or(|(_, worst)| objective.worse(value, worst)) {
                    check.sweep_worst = Some((*point, value));
                }
                if *point == search_worst.0 {
                    check.rerun_of_search_point = Some(value);
                } else if objective.worse(value, search_worst.1) {
                    check.worse.push((*point, value));
                }
            }
        }
    }
    check
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The span's skews alone, with no steps past it.
    fn space() -> Space {
        Space { skews: 9, reach: 0, vdd_levels: 3, ground_levels: 3, nominal_vdd: 1, nominal_ground: 1 }
    }

    /// Nine skews across the span and four steps past each end, up to twice the span.
    fn reaching() -> Space {
        Space { reach: 4, ..space() }
    }

    fn point(edge: Edge, pattern: Pattern, skew: usize, vdd: [usize; 4], ground: [usize; 4]) -> Point {
        Point { edge, pattern, skew, vdd, ground }
    }

    fn rails_sum(point: &Point) -> f64 {
        (point.vdd.iter().sum::<usize>() + point.ground.iter().sum::<usize>()) as f64
    }

    /// Run a search with `measure` as the circuit, counting evaluate calls and checking that no point repeats.
    fn run(
        objective: Objective,
        starts: &[Point],
        max_passes: usize,
        measure: impl Fn(&Point) -> Outcome,
    ) -> (Result<Vec<SearchRun>>, usize, usize) {
        let space = space();
        let mut known: HashMap<Point, Outcome> = starts.iter().map(|start| (*start, measure(start))).collect();
        let mut calls = 0;
        let mut evaluated = HashSet::new();
        let mut evaluate = |points: &[Point]| -> Result<Vec<Outcome>> {
            calls += 1;
            for point in points {
                assert!(evaluated.insert(*point), "{} evaluated twice", label(point));
                assert!(!starts.contains(point), "start {} evaluated again", label(point));
            }
            Ok(points.iter().map(&measure).collect())
        };
        let runs = search(&space, objective, starts, max_passes, &mut known, &mut evaluate);
        let count = evaluated.len();
        (runs, calls, count)
    }

    #[test]
    fn neighbour_counts() {
        let space = space();
        for (start, expected) in [
            (point(Edge::Rise, Pattern::Same, 2, [1; 4], [1; 4]), 27),
            (point(Edge::Fall, Pattern::Opposite, 8, [0, 1, 2, 0], [2, 2, 1, 0]), 27),
            (space.nominal(Edge::Rise, Pattern::QuietLow, 4), 19),
            (space.nominal(Edge::Fall, Pattern::QuietHigh, 4), 19),
        ] {
            println!("neighbours of {}", label(&start));
            let next = neighbours(&space, &start);
            assert_eq!(next.len(), expected);
            assert_eq!(next.iter().collect::<HashSet<_>>().len(), expected);
            assert!(!next.contains(&start));
            assert!(next.iter().all(|point| space.contains(point) && space.canonical(*point) == *point));
            assert!(next.iter().all(|point| point.edge == start.edge), "a neighbour leaves the {} edge", start.edge.name());
        }

        // keep the middle skew on a move from quiet to switching
        let quiet = space.nominal(Edge::Rise, Pattern::QuietLow, 4);
        assert!(neighbours(&space, &quiet).contains(&Point { pattern: Pattern::Same, ..quiet }));
    }

    #[test]
    fn sample_is_fixed_by_seed() {
        let space = space();
        println!("sampling a space of {} points", space.size());
        let first = sample(&space, 200, 7).unwrap();
        assert_eq!(first, sample(&space, 200, 7).unwrap());
        assert_ne!(first, sample(&space, 200, 8).unwrap());
        assert_eq!(first.iter().collect::<HashSet<_>>().len(), 200);
        assert!(first.iter().all(|point| space.contains(point)));

        // cover a small space exactly once
        let small = Space { skews: 3, reach: 1, vdd_levels: 2, ground_levels: 2, nominal_vdd: 1, nominal_ground: 1 };
        let all = sample(&small, small.size() as usize, 1).unwrap();
        assert_eq!(all.iter().collect::<HashSet<_>>().len(), 4096);
        assert!(all.iter().all(|point| small.contains(point) && small.in_span(point.skew)));

        // the glitch sample covers both levels and both aggressor edges
        let glitches = glitch_sample(&small, small.glitch_size() as usize, 1).unwrap();
        assert_eq!(glitches.iter().collect::<HashSet<_>>().len(), 1024);
        assert_eq!(glitch_sample(&space, 40, 7).unwrap(), glitch_sample(&space, 40, 7).unwrap());
        assert!(glitch_sample(&small, 1025, 1).unwrap_err().to_string().contains("1025"));

        // refuse a count just past the space and a count of 0
        let error = sample(&small, 4097, 1).unwrap_err().to_string();
        assert!(error.contains("4097") && error.contains("4096"), "{error}");
        assert!(sample(&small, 0, 1).is_err());
    }

    #[test]
    fn search_reaches_the_single_extreme() {
        let peak = point(Edge::Fall, Pattern::Opposite, 7, [2, 0, 2, 0], [0, 1, 2, 1]);
        let distance = |point: &Point| -> f64 {
            let rails: usize = (0..STAGES)
                .map(|stage| point.vdd[stage].abs_diff(peak.vdd[stage]) + point.ground[stage].abs_diff(peak.ground[stage]))
                .sum();
            let skew = if point.pattern.is_quiet() { 4 } else { point.skew.abs_diff(peak.skew) };
            (rails + skew + 3 * usize::from(point.edge != peak.edge) + 3 * usize::from(point.pattern != peak.pattern)) as f64
        };
        let start = space().nominal(Edge::Fall, Pattern::QuietLow, 4);

        println!("slowdown search towards a maximum");
        let (runs, _, _) = run(Objective::Slowdown, &[start], 30, |point| Ok(10.0 - distance(point)));
        let slowdown = &runs.unwrap()[0];
        assert_eq!((slowdown.end, slowdown.value), (peak, 10.0));
        assert!(slowdown.finished && !slowdown.limit_reached && slowdown.failed.is_empty());

        println!("speedup search towards a minimum");
        let (runs, _, _) = run(Objective::Speedup, &[start], 30, |point| Ok(distance(point) - 10.0));
        let speedup = &runs.unwrap()[0];
        assert_eq!((speedup.end, speedup.value), (peak, -10.0));
        assert!(speedup.finished);
    }

    #[test]
    fn search_pass_limit() {
        // climb the 8 rails one move each, then spend one more pass to see no better neighbour
        let start = point(Edge::Rise, Pattern::Same, 3, [0; 4], [0; 4]);
        for (limit, finished) in [(2, false), (8, false), (9, true), (10, true)] {
            println!("pass limit {limit}");
            let (runs, calls, count) = run(Objective::Slowdown, &[start], limit, |point| Ok(rails_sum(point)));
            let run = &runs.unwrap()[0];
            assert_eq!(run.finished, finished);
            assert_eq!(run.limit_reached, !finished);
            assert_eq!(run.passes, limit.min(9));
            assert_eq!(run.value, if finished { 16.0 } else { 2.0 * limit as f64 });
            assert_eq!(calls, limit.min(9));
            assert!(count <= 27 * limit);
        }
    }

    #[test]
    fn search_with_a_failed_neighbour() {
        let start = point(Edge::Rise, Pattern::Same, 3, [0; 4], [0; 4]);
        let broken = point(Edge::Rise, Pattern::Same, 3, [2, 0, 0, 0], [0; 4]);
        println!("search with {} failing", label(&broken));
        let (runs, _, _) = run(Objective::Slowdown, &[start], 20, |point| {
            if *point == broken { Err("no convergence".to_string()) } else { Ok(rails_sum(point)) }
        });
        let run = &runs.unwrap()[0];
        assert_eq!(run.failed, vec![(broken, "no convergence".to_string())]);
        assert!(!run.finished && !run.limit_reached);
        assert_eq!((run.end, run.value), (point(Edge::Rise, Pattern::Same, 3, [2; 4], [2; 4]), 16.0));
    }

    #[test]
    fn search_shares_measurements() {
        // start two runs one rail apart, so that their neighbours overlap
        let first = point(Edge::Rise, Pattern::Same, 3, [0; 4], [0; 4]);
        let second = point(Edge::Rise, Pattern::Same, 3, [1, 0, 0, 0], [0; 4]);
        println!("two starts in lockstep");
        let (runs, calls, count) = run(Objective::Slowdown, &[first, second], 20, |point| Ok(rails_sum(point)));
        let runs = runs.unwrap();
        assert_eq!(calls, runs.iter().map(|run| run.passes).max().unwrap());
        assert!(count < 27 * (runs[0].passes + runs[1].passes));
        assert!(runs.iter().all(|run| run.finished));

        // measure nothing again when every neighbour is known
        let space = space();
        let mut known: HashMap<Point, Outcome> = HashMap::from([(first, Ok(0.0))]);
        for next in neighbours(&space, &first) {
            known.insert(next, Ok(-1.0));
        }
        let mut evaluate = |_: &[Point]| -> Result<Vec<Outcome>> { panic!("known point measured again") };
        let runs = search(&space, Objective::Slowdown, &[first], 5, &mut known, &mut evaluate).unwrap();
        assert!(runs[0].finished && runs[0].passes == 1);
    }

    #[test]
    fn search_picks_the_worse_neighbour() {
        let space = space();
        let start = point(Edge::Rise, Pattern::Same, 3, [1; 4], [1; 4]);
        let next = neighbours(&space, &start);
        let (head, tail) = (next[0], next[next.len() - 1]);
        for (objective, head_value, tail_value, expected) in [
            (Objective::Slowdown, 5.0, 7.0, tail),
            (Objective::Slowdown, 7.0, 5.0, head),
            (Objective::Slowdown, 7.0, 7.0, head),
            (Objective::Speedup, -5.0, -7.0, tail),
            (Objective::Speedup, -7.0, -5.0, head),
            (Objective::Speedup, -7.0, -7.0, head),
        ] {
            println!("{} with {head_value} first and {tail_value} last", objective.name());
            let (runs, _, _) = run(objective, &[start], 1, |point| {
                Ok(if *point == head { head_value } else if *point == tail { tail_value } else { 0.0 })
            });
            assert_eq!(runs.unwrap()[0].end, expected);
        }
    }

    #[test]
    fn search_refuses_bad_starts() {
        let space = space();
        let start = space.nominal(Edge::Rise, Pattern::Same, 3);
        let mut evaluate = |points: &[Point]| -> Result<Vec<Outcome>> { Ok(vec![Ok(0.0); points.len()]) };

        println!("start not measured");
        let error = search(&space, Objective::Slowdown, &[start], 3, &mut HashMap::new(), &mut evaluate).unwrap_err();
        assert!(error.to_string().contains("has not been measured"), "{error}");

        println!("start failed");
        let mut known = HashMap::from([(start, Err("timeout".to_string()))]);
        let error = search(&space, Objective::Slowdown, &[start], 3, &mut known, &mut evaluate).unwrap_err();
        assert!(error.to_string().contains("failed when measured: timeout"), "{error}");

        println!("pass limit 0 and no starts");
        let mut known = HashMap::from([(start, Ok(0.0))]);
        assert!(search(&space, Objective::Slowdown, &[start], 0, &mut known, &mut evaluate).is_err());
        assert!(search(&space, Objective::Slowdown, &[], 3, &mut known, &mut evaluate).is_err());

        println!("evaluate errors and short answers");
        let mut failing = |_: &[Point]| -> Result<Vec<Outcome>> { bail!("simulator missing") };
        let error = search(&space, Objective::Slowdown, &[start], 3, &mut known, &mut failing).unwrap_err();
        assert!(format!("{error:#}").contains("simulator missing"), "{error:#}");
        let mut short = |points: &[Point]| -> Result<Vec<Outcome>> { Ok(vec![Ok(0.0); points.len() - 1]) };
        let error = search(&space, Objective::Slowdown, &[start], 3, &mut known, &mut short).unwrap_err();
        assert!(error.to_string().contains("26 outcomes returned for 27 points"), "{error}");
    }

    fn finished_run(objective: Objective, value: f64) -> SearchRun {
        let start = space().nominal(Edge::Rise, Pattern::Same, 3);
        SearchRun { objective, start, end: start, value, passes: 1, finished: true, failed: Vec::new(), limit_reached: false }
    }

    #[test]
    fn worst_run() {
        for (objective, values, expected) in [
            (Objective::Slowdown, [1.0, 3.0], 3.0),
            (Objective::Slowdown, [3.0, 1.0], 3.0),
            (Objective::Speedup, [-1.0, -3.0], -3.0),
            (Objective::Speedup, [-3.0, -1.0], -3.0),
        ] {
            println!("worst {} of {values:?}", objective.name());
            let runs = values.map(|value| finished_run(objective, value));
            assert_eq!(worst_of(&runs).unwrap().value, expected);
        }
        assert!(worst_of::<Point, Objective>(&[]).is_none());
    }

    #[test]
    fn starts_from_a_sample() {
        let points: Vec<Point> = sample(&space(), 4, 3).unwrap();
        let measured = vec![
            (points[0], Ok(1.0)),
            (points[1], Err("timeout".to_string())),
            (points[2], Ok(4.0)),
            (points[3], Ok(-2.0)),
        ];
        println!("starts from {} measured points", measured.len());
        assert_eq!(starts(&measured, Objective::Slowdown, 2), vec![points[2], points[0]]);
        assert_eq!(starts(&measured, Objective::Speedup, 2), vec![points[3], points[0]]);
        let reversed: Vec<_> = measured.iter().rev().cloned().collect();
        assert_eq!(starts(&reversed, Objective::Slowdown, 2), vec![points[2], points[0]]);
        assert_eq!(starts(&reversed, Objective::Speedup, 2), vec![points[3], points[0]]);
        assert_eq!(starts(&measured, Objective::Slowdown, 10), vec![points[2], points[0], points[3]]);
    }

    #[test]
    fn rail_check() {
        let space = space();
        let vectors = rail_vectors(&space, Edge::Fall, Pattern::QuietHigh, 0);
        println!("rail sweep of {} vectors", vectors.len());
        assert_eq!(vectors.len(), 6561);
        assert_eq!(vectors.iter().collect::<HashSet<_>>().len(), 6561);
        assert!(vectors.iter().all(|point| space.contains(point)));

        // judge a sweep around a search point of 5 ps
        let found = vectors[100];
        let clean: Vec<(Point, Outcome)> =
            vectors.iter().map(|point| (*point, Ok(if *point == found { 5.0 } else { 1.0 }))).collect();
        let check = judge_rail_check(Objective::Slowdown, (found, 5.0), &clean);
        assert!(check.passed());
        assert_eq!(check.sweep_worst, Some((found, 5.0)));
        assert_eq!(check.rerun_of_search_point, Some(5.0));

        println!("one worse vector");
        let mut worse = clean.clone();
        worse[6000].1 = Ok(6.0);
        let check = judge_rail_check(Objective::Slowdown, (found, 5.0), &worse);
        assert!(!check.passed());
        assert_eq!(check.worse, vec![(vectors[6000], 6.0)]);
        assert_eq!(check.sweep_worst, Some((vectors[6000], 6.0)));

        println!("one failed vector");
        let mut failed = clean.clone();
        failed[7].1 = Err("no convergence".to_string());
        let check = judge_rail_check(Objective::Slowdown, (found, 5.0), &failed);
        assert!(!check.passed());
        assert_eq!(check.failed, vec![(vectors[7], "no convergence".to_string())]);

        println!("empty sweep");
        let check = judge_rail_check(Objective::Slowdown, (found, 5.0), &[]);
        assert!(!check.passed() && check.sweep_worst.is_none());

        // pick the sweep's worst with unequal values in both orders
        for (objective, values, expected) in [
            (Objective::Slowdown, [2.0, 3.0], 1),
            (Objective::Slowdown, [3.0, 2.0], 0),
            (Objective::Speedup, [-2.0, -3.0], 1),
            (Objective::Speedup, [-3.0, -2.0], 0),
        ] {
            println!("sweep worst {} of {values:?}", objective.name());
            let results = vec![(vectors[0], Ok(values[0])), (vectors[1], Ok(values[1]))];
            let check = judge_rail_check(objective, (found, 0.0), &results);
            assert_eq!(check.sweep_worst, Some((vectors[expected], values[expected])));
            assert_eq!(check.worse.len(), 2);
        }
    }

    #[test]
    fn a_search_for_one_edge_stays_on_it() {
        // every falling point is far worse, and a search from a rising start ends rising
        let space = reaching();
        let start = point(Edge::Rise, Pattern::Opposite, 8, [1; 4], [1; 4]);
        for objective in [Objective::Slowdown, Objective::Speedup] {
            let sign = if objective == Objective::Slowdown { 1.0 } else { -1.0 };
            let measure = |point: &Point| -> Outcome { Ok(sign * if point.edge == Edge::Fall { 100.0 } else { rails_sum(point) }) };
            let mut known: HashMap<Point, Outcome> = HashMap::from([(start, measure(&start))]);
            let mut seen = Vec::new();
            let mut evaluate = |points: &[Point]| -> Result<Vec<Outcome>> {
                seen.extend_from_slice(points);
                Ok(points.iter().map(measure).collect())
            };
            let runs = search(&space, objective, &[start], 20, &mut known, &mut evaluate).unwrap();
            println!("{} from {}: ends at {} after {} passes, {} points measured", objective.name(), label(&start), label(&runs[0].end), runs[0].passes, seen.len());
            assert_eq!(runs[0].end.edge, Edge::Rise);
            assert!(runs[0].finished);
            assert!(seen.iter().all(|point| point.edge == Edge::Rise));
            assert_eq!(runs[0].value, sign * 16.0);
        }
    }

    #[test]
    fn a_glitch_search_for_one_level_stays_on_it() {
        let space = reaching();
        let start = GlitchPoint { level: super::super::Level::High, aggressor: Edge::Rise, vdd: [1; 4], ground: [1; 4] };
        let measure = |point: &GlitchPoint| -> Outcome {
            let rails = (point.vdd.iter().sum::<usize>() + point.ground.iter().sum::<usize>()) as f64;
            Ok(if point.level == super::super::Level::Low { 1000.0 } else { rails + if point.aggressor == Edge::Fall { 50.0 } else { 0.0 } })
        };
        for objective in GlitchObjective::ALL {
            let mut known: HashMap<GlitchPoint, Outcome> = HashMap::from([(start, measure(&start))]);
            let mut seen = Vec::new();
            let mut evaluate = |points: &[GlitchPoint]| -> Result<Vec<Outcome>> {
                seen.extend_from_slice(points);
                Ok(points.iter().map(measure).collect())
            };
            let runs = glitch_search(&space, objective, &[start], 20, &mut known, &mut evaluate).unwrap();
            let run = &runs[0];
            println!("{} peak from {}: ends at {} with {} after {} passes", objective.name(), glitch_label(&start), glitch_label(&run.end), run.value, run.passes);
            assert_eq!(run.end.level, super::super::Level::High);
            assert_eq!((run.end.aggressor, run.value), (Edge::Fall, 66.0));
            assert!(run.finished && seen.iter().all(|point| point.level == super::super::Level::High));
        }
        assert_eq!(glitch_neighbours(&space, &start).len(), 17);
    }

    #[test]
    fn skew_moves_go_past_the_span_only_from_its_ends() {
        let space = reaching();
        let (first, last) = space.span_ends();
        assert_eq!((first, last, space.total_skews()), (4, 12, 17));
        let skews_of = |skew: usize| -> Vec<usize> {
            let start = point(Edge::Rise, Pattern::Same, skew, [1; 4], [1; 4]);
            let mut skews: Vec<usize> = neighbours(&space, &start).into_iter().filter(|next| next.pattern == Pattern::Same && next.skew != skew).map(|next| next.skew).collect();
            skews.sort();
            skews
        };

        // inside the span: the span's other skews only
        println!("skews from 11: {:?}", skews_of(11));
        assert_eq!(skews_of(11), vec![4, 5, 6, 7, 8, 9, 10, 12]);
        assert_eq!(neighbours(&space, &point(Edge::Rise, Pattern::Same, 11, [1; 4], [1; 4])).len(), 27);

        // at an end: one step past it as well, and from past it one more and one back
        println!("skews from 12: {:?}, from 13: {:?}, from 4: {:?}", skews_of(12), skews_of(13), skews_of(4));
        assert_eq!(skews_of(12), vec![4, 5, 6, 7, 8, 9, 10, 11, 13]);
        assert_eq!(skews_of(13), vec![4, 5, 6, 7, 8, 9, 10, 11, 12, 14]);
        assert_eq!(skews_of(4), vec![3, 5, 6, 7, 8, 9, 10, 11, 12]);

        // at twice the span the steps stop
        assert_eq!(skews_of(16), vec![4, 5, 6, 7, 8, 9, 10, 11, 12, 15]);
        assert_eq!(skews_of(0), vec![1, 4, 5, 6, 7, 8, 9, 10, 11, 12]);
    }

    #[test]
    fn a_worst_at_the_end_of_the_span_is_bracketed() {
        let space = reaching();
        let start = point(Edge::Fall, Pattern::Opposite, 10, [1; 4], [1; 4]);
        for (peak, expected, at_limit) in [(14, 14, false), (11, 11, false), (30, 16, true)] {
            // a worst past the span, one inside, and one beyond the reach that stops at twice the span
            let measure = |point: &Point| -> Outcome { Ok(-(point.skew as f64 - peak as f64).abs()) };
            let mut known: HashMap<Point, Outcome> = HashMap::from([(start, measure(&start))]);
            let mut seen = Vec::new();
            let mut evaluate = |points: &[Point]| -> Result<Vec<Outcome>> {
                seen.extend(points.iter().map(|point| point.skew));
                Ok(points.iter().map(measure).collect())
            };
            let runs = search(&space, Objective::Slowdown, &[start], 10, &mut known, &mut evaluate).unwrap();
            let run = &runs[0];
            let farthest = seen.iter().max().copied().expect("the search measured no point");
            println!("worst at skew {peak}: ends at skew {} after {} passes, farthest skew measured {farthest}", run.end.skew, run.passes);
            assert_eq!(run.end.skew, expected);
            assert!(run.finished);
            assert!(farthest < space.total_skews());
            if peak == 11 {
                assert_eq!(farthest, 12, "a worst inside the span moved past it");
            }
            if at_limit {
                assert_eq!(farthest, 16);
            }
        }
    }
}
