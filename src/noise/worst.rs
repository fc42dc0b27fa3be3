// Worst points of a study

use super::document::{largest_glitch, without_machine_paths, worst_of_edge};
use super::points::{Outcome, clean_reason, data_lines, head_text, number, write_text};
use super::search::{GlitchObjective, GlitchSearch, Objective, SearchRun, glitch_label, label};
use super::study::{Study, VictimName};
use super::sweep::{ArcResult, ArcSummary};
use super::{Edge, Level, Pattern, STAGES, Space};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

pub const HEADER: &str =
    "victim,corner,temp_c,kind,edge,objective,value,unit,value_pct,delay_ps,nominal_ps,pattern,aggressor,skew_ps,skew_step,skew_position,vdd1,vdd2,vdd3,vdd4,gnd1,gnd2,gnd3,gnd4,search,reason";

const COLUMNS: usize = 26;

/// Figure of a row whose search has no end point.
pub const NO_VALUE: &str = "none";

/// Columns that only delay rows fill, and the one that only glitch rows fill.
const DELAY_ONLY: [&str; 6] = ["delay_ps", "nominal_ps", "pattern", "skew_ps", "skew_step", "skew_position"];
const GLITCH_ONLY: [&str; 1] = ["aggressor"];

/// Columns that read `none` on a row without a value, where the row's kind fills them.
const FIGURES: [&str; 17] =
    ["value", "value_pct", "delay_ps", "nominal_ps", "pattern", "aggressor", "skew_ps", "skew_step", "skew_position", "vdd1", "vdd2", "vdd3", "vdd4", "gnd1", "gnd2", "gnd3", "gnd4"];

/// A search's end and its row in the points file agree this closely, in ps or mV.
const FILE_ROUNDING: f64 = 1e-3;

/// A delay row's delay, nominal delay and change agree this closely, in ps.
const DELAY_TOLERANCE: f64 = 2e-3;

/// A delay row's change in % agrees with its change in ps this closely.
const PERCENT_TOLERANCE: f64 = 1e-2;

/// Which search a row gives the worst of.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Case {
    /// The main delay search, with supply noise and ground bounce
    Delay { edge: Edge, objective: Objective },
    /// The delay search with every ground at 0
    SupplyOnly { edge: Edge, objective: Objective },
    /// The glitch search with the victim input held at `level`, for the peak at `node`
    Glitch { level: Level, node: GlitchObjective },
}

impl Case {
    pub fn kind(self) -> &'static str {
        match self {
            Case::Delay { .. } => "delay",
            Case::SupplyOnly { .. } => "supply_only",
            Case::Glitch { .. } => "glitch",
        }
    }

    pub fn is_delay(self) -> bool {
        !matches!(self, Case::Glitch { .. })
    }

    pub fn unit(self) -> &'static str {
        if self.is_delay() { "ps" } else { "mV" }
    }

    /// The victim wire's edge, or the victim input's quiet level.
    pub fn edge_name(self) -> &'static str {
        match self {
            Case::Delay { edge, .. } | Case::SupplyOnly { edge, .. } => edge.name(),
            Case::Glitch { level, .. } => level.name(),
        }
    }

    /// The objective, or the receiver node of the peak.
    pub fn objective_name(self) -> &'static str {
        match self {
            Case::Delay { objective, .. } | Case::SupplyOnly { objective, .. } => objective.name(),
            Case::Glitch { node, .. } => node_name(node),
        }
    }
}

fn node_name(node: GlitchObjective) -> &'static str {
    match node {
        GlitchObjective::Input => "receiver_input",
        GlitchObjective::Output => "receiver_output",
    }
}

fn parse_case(kind: &str, edge: &str, objective: &str) -> Result<Case> {
    match kind {
        "delay" | "supply_only" => {
            let edge = Edge::parse(edge).ok_or_else(|| anyhow!("unknown edge '{edge}' on a {kind} row (expected rise or fall)"))?;
            let objective = [Objective::Slowdown, Objective::Speedup]
                .into_iter()
                .find(|known| known.name() == objective)
                .ok_or_else(|| anyhow!("unknown objective '{objective}' on a {kind} row (expected slowdown or speedup)"))?;
            Ok(if kind == "delay" { Case::Delay { edge, objective } } else { Case::SupplyOnly { edge, objective } })
        }
        "glitch" => {
            let level = Level::parse(edge).ok_or_else(|| anyhow!("unknown edge '{edge}' on a glitch row (expected the quiet level low or high)"))?;
            let node = GlitchObjective::ALL
                .into_iter()
                .find(|node| node_name(*node) == objective)
                .ok_or_else(|| anyhow!("unknown objective '{objective}' on a glitch row (expected receiver_input or receiver_output)"))?;
            Ok(Case::Glitch { level, node })
        }
        other => bail!("unknown kind '{other}' (expected delay, supply_only or glitch)"),
    }
}

/// Where a delay worst's skew lies against the span.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SkewPosition {
    InSpan,
    PastSpan,
    /// At twice the span, the furthest a search may step, so a worse point may lie beyond
    AtLimit,
}

impl SkewPosition {
    const ALL: [SkewPosition; 3] = [SkewPosition::InSpan, SkewPosition::PastSpan, SkewPosition::AtLimit];

    pub fn name(self) -> &'static str {
        match self {
            SkewPosition::InSpan => "in_span",
            SkewPosition::PastSpan => "past_span",
            SkewPosition::AtLimit => "at_limit",
        }
    }

    pub fn of(space: &Space, skew: usize) -> SkewPosition {
        if skew == 0 || skew + 1 >= space.total_skews() {
            SkewPosition::AtLimit
        } else if space.in_span(skew) {
            SkewPosition::InSpan
        } else {
            SkewPosition::PastSpan
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SearchState {
    Finished,
    /// At least one search of the row's case did not finish, for these reasons
    Unfinished {
        limit_reached: bool,
        failed_neighbour: bool,
    },
}

impl SearchState {
    fn of<P, O>(runs: &[&SearchRun<P, O>]) -> SearchState {
        let unfinished: Vec<_> = runs.iter().filter(|run| !run.finished).collect();
        if unfinished.is_empty() {
            return SearchState::Finished;
        }
        SearchState::Unfinished { limit_reached: unfinished.iter().any(|run| run.limit_reached), failed_neighbour: unfinished.iter().any(|run| !run.failed.is_empty()) }
    }

    fn texts(self) -> (&'static str, String) {
        match self {
            SearchState::Finished => ("finished", String::new()),
            SearchState::Unfinished { limit_reached, failed_neighbour } => {
                let reasons: Vec<&str> = [(limit_reached, "limit_reached"), (failed_neighbour, "failed_neighbour")].into_iter().filter(|(held, _)| *held).map(|(_, name)| name).collect();
                ("unfinished", reasons.join(";"))
            }
        }
    }
}

/// The end of a delay search.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayWorst {
    pub change_ps: f64,
    /// Change in % of the nominal delay of the edge
    pub change_pct: f64,
    pub delay_ps: f64,
    pub nominal_ps: f64,
    pub pattern: Pattern,
    /// A quiet pattern carries the middle skew, as in the points file
    pub skew_ps: f64,
    /// Skew steps from the middle skew, negative for an early aggressor
    pub skew_step: i64,
    pub skew_position: SkewPosition,
    /// Each stage's VDD as a share of nominal VDD
    pub vdd: [f64; STAGES],
    /// Each stage's ground as a share of nominal VDD
    pub ground: [f64; STAGES],
    pub search: SearchState,
}

/// The end of a glitch search.
#[derive(Debug, Clone, PartialEq)]
pub struct GlitchWorst {
    pub peak_mv: f64,
    /// Peak in % of the receiver's own VDD
    pub peak_pct: f64,
    pub aggressor: Edge,
    pub vdd: [f64; STAGES],
    pub ground: [f64; STAGES],
    pub search: SearchState,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Worst {
    Delay(DelayWorst),
    Glitch(GlitchWorst),
    /// The arc stopped before this search ran, with the reason it gave
    Stopped(String),
    /// The arc ran to its end without this search
    NotSearched(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct WorstRow {
    /// `CELL:PIN` or `CELL:PIN:WHEN`
    pub victim: String,
    pub corner: String,
    pub temp_c: f64,
    pub case: Case,
    pub worst: Worst,
}

impl WorstRow {
    /// The change in ps or the peak in mV, or none for an arc that stopped or was not searched.
    pub fn value(&self) -> Option<f64> {
        match &self.worst {
            Worst::Delay(delay) => Some(delay.change_ps),
            Worst::Glitch(glitch) => Some(glitch.peak_mv),
            Worst::Stopped(_) | Worst::NotSearched(_) => None,
        }
    }

    pub fn key(&self) -> (String, String, Case) {
        (self.victim.clone(), self.corner.clone(), self.case)
    }
}

/// A worst-points file as read back: the line naming the command that wrote it, and its rows.
#[derive(Debug, Clone, PartialEq)]
pub struct WorstFile {
    pub made_by: String,
    pub rows: Vec<WorstRow>,
}

fn edge_index(edge: Edge) -> usize {
    match edge {
        Edge::Rise => 0,
        Edge::Fall => 1,
    }
}

fn shares(list: &[f64], levels: &[usize; STAGES], name: &str) -> Result<[f64; STAGES]> {
    let mut shares = [0.0; STAGES];
    for (stage, &level) in levels.iter().enumerate() {
        shares[stage] = *list.get(level).ok_or_else(|| anyhow!("{name}{} index {level} is past the study's {} levels", stage + 1, list.len()))?;
    }
    Ok(shares)
}

fn without_value(summary: &ArcSummary) -> Worst {
    match &summary.stopped {
        Some(reason) => {
            let reason = without_machine_paths(&clean_reason(reason));
            Worst::Stopped(if reason.is_empty() { "no reason was recorded".to_string() } else { reason })
        }
        None => Worst::NotSearched("the arc's summary holds no such search".to_string()),
    }
}

fn delay_worst(study: &Study, arc: &ArcResult, runs: &[&SearchRun], run: &SearchRun) -> Result<DelayWorst> {
    let calibration = arc.summary.calibration.as_ref().ok_or_else(|| anyhow!("the summary holds a search but no calibration"))?;
    let end = &run.end;

    // Take the row whose change is the search's own, because a later part can measure the point again.
    let measured: Vec<(f64, f64, f64)> = arc
        .rows
        .iter()
        .filter(|row| row.point == *end)
        .filter_map(|row| match row.outcome {
            Outcome::Measured { delay_ps, change_ps, change_pct, .. } => Some((delay_ps, change_ps, change_pct)),
            Outcome::Failed { .. } => None,
        })
        .collect();
    let Some(&(_, first_ps, _)) = measured.first() else { bail!("its end {} has no measured row in the points file", label(end)) };
    let &(delay_ps, _, change_pct) = measured
        .iter()
        .find(|(_, change_ps, _)| (change_ps - run.value).abs() <= FILE_ROUNDING)
        .ok_or_else(|| anyhow!("its end {} changes the delay by {:+.4} ps, and the points file holds {first_ps:+.4} ps there", label(end), run.value))?;

    let space = study.space();
    let skew_ps = *calibration.skews_ps.get(end.skew).ok_or_else(|| anyhow!("skew index {} is past the calibration's {} skews", end.skew, calibration.skews_ps.len()))?;
    Ok(DelayWorst {
        change_ps: run.value,
        change_pct,
        delay_ps,
        nominal_ps: calibration.nominal_delay_ps[edge_index(end.edge)],
        pattern: end.pattern,
        skew_ps,
        skew_step: end.skew as i64 - space.middle_skew() as i64,
        skew_position: SkewPosition::of(&space, end.skew),
        vdd: shares(&study.vdd, &end.vdd, "vdd")?,
        ground: shares(&study.ground, &end.ground, "gnd")?,
        search: SearchState::of(runs),
    })
}

fn glitch_worst(study: &Study, arc: &ArcResult, runs: &[&GlitchSearch], run: &GlitchSearch) -> Result<GlitchWorst> {
    let end = &run.end;
    let node = run.objective;
    let peaks: Vec<(f64, f64)> = arc.glitch.iter().filter(|row| row.point == *end).filter_map(|row| Some((row.peak_mv(node)?, row.peak_pct(node)?))).collect();
    let Some(&(first_mv, _)) = peaks.first() else { bail!("its end {} has no measured row in the glitch points file", glitch_label(end)) };
    let &(_, peak_pct) = peaks
        .iter()
        .find(|(peak_mv, _)| (peak_mv - run.value).abs() <= FILE_ROUNDING)
        .ok_or_else(|| anyhow!("its end {} peaks at {:.3} mV, and the glitch points file holds {first_mv:.3} mV there", glitch_label(end), run.value))?;
    Ok(GlitchWorst {
        peak_mv: run.value,
        peak_pct,
        aggressor: end.aggressor,
        vdd: shares(&study.vdd, &end.vdd, "vdd")?,
        ground: shares(&study.ground, &end.ground, "gnd")?,
        search: SearchState::of(runs),
    })
}

/// One row for each arc, edge and objective of the delay searches, and for each quiet level and
/// receiver node of the glitch searches. Each row takes the worst end over the runs of its case,
/// as the report does.
pub fn worst_rows(study: &Study, arcs: &[ArcResult]) -> Result<Vec<WorstRow>> {
    let mut rows = Vec::new();
    for arc in arcs {
        let summary = &arc.summary;
        let arc_name = format!("{} at {}", summary.victim, summary.corner);
        let victim = VictimName::parse(&summary.victim).ok_or_else(|| anyhow!("{arc_name}: the victim is not CELL:PIN or CELL:PIN:WHEN"))?;
        let row = |case: Case, worst: Worst| WorstRow { victim: summary.victim.clone(), corner: summary.corner.clone(), temp_c: summary.temp, case, worst };

        // delay searches, then those with supply noise alone
        let mut scopes = vec![(&summary.searches, false)];
        if study.supply_only_for(&victim) || !summary.supply_searches.is_empty() {
            scopes.push((&summary.supply_searches, true));
        }
        for (searches, supply_only) in scopes {
            for edge in Edge::ALL {
                for objective in [Objective::Slowdown, Objective::Speedup] {
                    let case = if supply_only { Case::SupplyOnly { edge, objective } } else { Case::Delay { edge, objective } };
                    let worst = match worst_of_edge(searches, objective, edge) {
                        Some((run, _)) => {
                            let runs: Vec<&SearchRun> = searches.iter().filter(|run| run.objective == objective && run.start.edge == edge).collect();
                            let found = delay_worst(study, arc, &runs, run).with_context(|| format!("{arc_name}: {} {} search on the {} edge", case.kind(), objective.name(), edge.name()))?;
                            Worst::Delay(found)
                        }
                        None => without_value(summary),
                    };
                    rows.push(row(case, worst));
                }
            }
        }

        // glitch searches
        if study.glitch_points > 0 || !summary.glitch_searches.is_empty() {
            for level in Level::ALL {
                for node in GlitchObjective::ALL {
                    let worst = match largest_glitch(&summary.glitch_searches, level, node) {
                        Some((run, _)) => {
                            let runs: Vec<_> = summary.glitch_searches.iter().filter(|run| run.objective == node && run.start.level == level).collect();
                            let found =
                                glitch_worst(study, arc, &runs, run).with_context(|| format!("{arc_name}: glitch search for the {} peak with the victim input {}", node.name(), level.name()))?;
                            Worst::Glitch(found)
                        }
                        None => without_value(summary),
                    };
                    rows.push(row(Case::Glitch { level, node }, worst));
                }
            }
        }
    }
    Ok(rows)
}

fn column(name: &str) -> usize {
    HEADER.split(',').position(|known| known == name).unwrap_or_else(|| panic!("no column {name}"))
}

fn put(fields: &mut [String], name: &str, value: String) {
    fields[column(name)] = value;
}

fn put_rails(fields: &mut [String], vdd: &[f64; STAGES], ground: &[f64; STAGES]) {
    for stage in 0..STAGES {
        put(fields, &format!("vdd{}", stage + 1), vdd[stage].to_string());
        put(fields, &format!("gnd{}", stage + 1), ground[stage].to_string());
    }
}

fn put_state(fields: &mut [String], search: SearchState) {
    let (state, reason) = search.texts();
    put(fields, "search", state.to_string());
    put(fields, "reason", reason);
}

fn row_fields(row: &WorstRow) -> Vec<String> {
    let case = row.case;
    let mut fields = vec![String::new(); COLUMNS];
    put(&mut fields, "victim", row.victim.clone());
    put(&mut fields, "corner", row.corner.clone());
    put(&mut fields, "temp_c", row.temp_c.to_string());
    put(&mut fields, "kind", case.kind().to_string());
    put(&mut fields, "edge", case.edge_name().to_string());
    put(&mut fields, "objective", case.objective_name().to_string());
    put(&mut fields, "unit", case.unit().to_string());
    match &row.worst {
        Worst::Delay(delay) => {
            put(&mut fields, "value", format!("{:.4}", delay.change_ps));
            put(&mut fields, "value_pct", format!("{:.3}", delay.change_pct));
            put(&mut fields, "delay_ps", format!("{:.4}", delay.delay_ps));
            put(&mut fields, "nominal_ps", format!("{:.4}", delay.nominal_ps));
            put(&mut fields, "pattern", delay.pattern.name().to_string());
            put(&mut fields, "skew_ps", format!("{:.3}", delay.skew_ps));
            put(&mut fields, "skew_step", delay.skew_step.to_string());
            put(&mut fields, "skew_position", delay.skew_position.name().to_string());
            put_rails(&mut fields, &delay.vdd, &delay.ground);
            put_state(&mut fields, delay.search);
        }
        Worst::Glitch(glitch) => {
            put(&mut fields, "value", format!("{:.3}", glitch.peak_mv));
            put(&mut fields, "value_pct", format!("{:.4}", glitch.peak_pct));
            put(&mut fields, "aggressor", glitch.aggressor.name().to_string());
            put_rails(&mut fields, &glitch.vdd, &glitch.ground);
            put_state(&mut fields, glitch.search);
        }
        Worst::Stopped(reason) | Worst::NotSearched(reason) => {
            let other_kind: &[&str] = if case.is_delay() { &GLITCH_ONLY } else { &DELAY_ONLY };
            for name in FIGURES.iter().filter(|name| !other_kind.contains(name)) {
                put(&mut fields, name, NO_VALUE.to_string());
            }
            put(&mut fields, "search", if matches!(row.worst, Worst::Stopped(_)) { "stopped" } else { "not_searched" }.to_string());
            put(&mut fields, "reason", clean_reason(reason));
        }
    }
    fields
}

/// The text of a worst-points file.
pub fn format_worst(made_by: &str, rows: &[WorstRow]) -> String {
    let mut text = head_text(&[made_by.to_string()], HEADER);
    for row in rows {
        text.push_str(&row_fields(row).join(","));
        text.push('\n');
    }
    text
}

/// Write a worst-points file, creating its folder.
pub fn write_worst(path: &Path, made_by: &str, rows: &[WorstRow]) -> Result<()> {
    let text = format_worst(made_by, rows);

    // Read the text back before writing it, so that no file holds a row its own reader refuses.
    parse_worst(&text, &path.display().to_string()).with_context(|| format!("cannot write {}", path.display()))?;
    write_text(path, &text)
}

/// Write a study's worst points into its report folder and hand back the path.
pub fn write_study_worst(dir: &Path, study: &Study, arcs: &[ArcResult], made_by: &str) -> Result<PathBuf> {
    let path = dir.join(format!("{}_worst.csv", study.name));
    let rows = worst_rows(study, arcs)?;
    write_worst(&path, &without_machine_paths(made_by), &rows)?;
    Ok(path)
}

pub fn read_worst(path: &Path) -> Result<WorstFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read worst-points file {}", path.display()))?;
    parse_worst(&text, &path.display().to_string())
}

pub fn parse_worst(text: &str, source: &str) -> Result<WorstFile> {
    // Check the comment and the header line
    let comments: Vec<&str> = text.lines().take_while(|line| line.starts_with('#')).collect();
    if comments.is_empty() {
        bail!("{source}:1: no '#' line naming the command that wrote the file");
    }
    if text.lines().nth(comments.len()).is_none() {
        bail!("{source}:{}: no header line (expected '{HEADER}')", comments.len() + 1);
    }
    let made_by = comments.iter().map(|line| line.trim_start_matches('#').trim()).collect::<Vec<_>>().join("\n");

    // Parse each row, refusing a second row of one case
    let mut rows = Vec::new();
    let mut seen: HashMap<(String, String, Case), usize> = HashMap::new();
    for (number, line) in data_lines(text, source, HEADER)? {
        let row = parse_row(line).with_context(|| format!("{source}:{number}"))?;
        if let Some(first) = seen.insert(row.key(), number) {
            bail!("{source}:{number}: {} at {}, {} {} {} repeats line {first}", row.victim, row.corner, row.case.kind(), row.case.edge_name(), row.case.objective_name());
        }
        rows.push(row);
    }
    Ok(WorstFile { made_by, rows })
}

/// The fields of one row, found by column name.
struct Fields<'a>(Vec<&'a str>);

impl<'a> Fields<'a> {
    fn get(&self, name: &str) -> &'a str {
        self.0[column(name)]
    }
}

fn parse_rails(fields: &Fields) -> Result<([f64; STAGES], [f64; STAGES])> {
    let mut vdd = [0.0; STAGES];
    let mut ground = [0.0; STAGES];
    for stage in 0..STAGES {
        let (vdd_name, ground_name) = (format!("vdd{}", stage + 1), format!("gnd{}", stage + 1));
        vdd[stage] = number(&vdd_name, fields.get(&vdd_name))?;
        ground[stage] = number(&ground_name, fields.get(&ground_name))?;
    }
    Ok((vdd, ground))
}

fn parse_state(state: &str, reason: &str) -> Result<SearchState> {
    if state == "finished" {
        if !reason.is_empty() {
            bail!("finished row with reason '{reason}'");
        }
        return Ok(SearchState::Finished);
    }
    if reason.is_empty() {
        bail!("unfinished row without a reason");
    }
    let (mut limit_reached, mut failed_neighbour) = (false, false);
    for part in reason.split(';') {
        match part {
            "limit_reached" => limit_reached = true,
            "failed_neighbour" => failed_neighbour = true,
            other => bail!("unknown reason '{other}' on an unfinished row (expected limit_reached, failed_neighbour or both)"),
        }
    }
    Ok(SearchState::Unfinished { limit_reached, failed_neighbour })
}

fn parse_delay(fields: &Fields, search: SearchState) -> Result<DelayWorst> {
    let change_ps = number("value", fields.get("value"))?;
    let change_pct = number("value_pct", fields.get("value_pct"))?;
    let delay_ps = number("delay_ps", fields.get("delay_ps"))?;
    let nominal_ps = number("nominal_ps", fields.get("nominal_ps"))?;
    if nominal_ps <= 0.0 {
        bail!("nominal_ps {nominal_ps} is not positive");
    }
    if (delay_ps - nominal_ps - change_ps).abs() > DELAY_TOLERANCE {
        bail!("delay_ps {delay_ps} is not nominal_ps {nominal_ps} plus the change {change_ps} (within {DELAY_TOLERANCE} ps)");
    }
    let expected_pct = 100.0 * change_ps / nominal_ps;
    if (change_pct - expected_pct).abs() > PERCENT_TOLERANCE {
        bail!("value_pct {change_pct} disagrees with {change_ps} ps of {nominal_ps} ps (expected {expected_pct:.3})");
    }

    // pattern and skew
    let pattern_text = fields.get("pattern");
    let pattern = Pattern::parse(pattern_text).ok_or_else(|| {
        let names: Vec<&str> = Pattern::ALL.iter().map(|pattern| pattern.name()).collect();
        anyhow!("unknown pattern '{pattern_text}' (expected one of {})", names.join(", "))
    })?;
    let skew_ps = number("skew_ps", fields.get("skew_ps"))?;
    let skew_step: i64 = fields.get("skew_step").parse().map_err(|_| anyhow!("skew_step '{}' is not a whole number", fields.get("skew_step")))?;
    let position_text = fields.get("skew_position");
    let skew_position =
        SkewPosition::ALL.into_iter().find(|position| position.name() == position_text).ok_or_else(|| anyhow!("unknown skew_position '{position_text}' (expected in_span, past_span or at_limit)"))?;

    let (vdd, ground) = parse_rails(fields)?;
    Ok(DelayWorst { change_ps, change_pct, delay_ps, nominal_ps, pattern, skew_ps, skew_step, skew_position, vdd, ground, search })
}

fn parse_glitch(fields: &Fields, search: SearchState) -> Result<GlitchWorst> {
    let peak_mv = number("value", fields.get("value"))?;
    let peak_pct = number("value_pct", fields.get("value_pct"))?;
    let aggressor = Edge::parse(fields.get("aggressor")).ok_or_else(|| anyhow!("unknown aggressor edge '{}' (expected rise or fall)", fields.get("aggressor")))?;
    let (vdd, ground) = parse_rails(fields)?;
    Ok(GlitchWorst { peak_mv, peak_pct, aggressor, vdd, ground, search })
}

fn parse_row(line: &str) -> Result<WorstRow> {
    let fields = Fields(line.trim_end_matches('\r').split(',').collect());
    if fields.0.len() != COLUMNS {
        bail!("{} columns where {COLUMNS} are expected", fields.0.len());
    }

    // arc and case
    let victim = fields.get("victim");
    if VictimName::parse(victim).is_none() {
        bail!("victim '{victim}' is not CELL:PIN or CELL:PIN:WHEN");
    }
    let corner = fields.get("corner");
    if corner.is_empty() || corner.contains(char::is_whitespace) {
        bail!("corner '{corner}' is not a corner name");
    }
    let temp_c = number("temp_c", fields.get("temp_c"))?;
    let case = parse_case(fields.get("kind"), fields.get("edge"), fields.get("objective"))?;
    if fields.get("unit") != case.unit() {
        bail!("unit '{}' on a {} row (expected {})", fields.get("unit"), case.kind(), case.unit());
    }

    // columns of the other kind stay empty
    let other_kind: &[&str] = if case.is_delay() { &GLITCH_ONLY } else { &DELAY_ONLY };
    for name in other_kind {
        if !fields.get(name).is_empty() {
            bail!("{name} '{}' on a {} row (expected empty)", fields.get(name), case.kind());
        }
    }

    // the worst point, or why there is none
    let reason = fields.get("reason");
    let worst = match fields.get("search") {
        state @ ("stopped" | "not_searched") => {
            for name in FIGURES.iter().filter(|name| !other_kind.contains(name)) {
                if fields.get(name) != NO_VALUE {
                    bail!("{name} '{}' on a {state} row (expected {NO_VALUE})", fields.get(name));
                }
            }
            if reason.trim().is_empty() {
                bail!("{state} row without a reason");
            }
            if state == "stopped" { Worst::Stopped(reason.to_string()) } else { Worst::NotSearched(reason.to_string()) }
        }
        state @ ("finished" | "unfinished") => {
            let search = parse_state(state, reason)?;
            if case.is_delay() { Worst::Delay(parse_delay(&fields, search)?) } else { Worst::Glitch(parse_glitch(&fields, search)?) }
        }
        other => bail!("unknown search state '{other}' (expected finished, unfinished, stopped or not_searched)"),
    };
    Ok(WorstRow { victim: victim.to_string(), corner: corner.to_string(), temp_c, case, worst })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::GlitchPoint;
    use crate::noise::Point;
    use crate::noise::glitch::{self, GlitchOutcome, GlitchRow};
    use crate::noise::points::Row;
    use crate::noise::sweep::Calibration;

    const NOMINAL_PS: [f64; 2] = [70.0, 72.0];
    const VDD: f64 = 0.7;

    fn study() -> Study {
        Study::parse(include_str!("../../studies/ci.toml"), Path::new("studies/ci.toml")).unwrap()
    }

    fn point(edge: Edge, pattern: Pattern, skew: usize, ground: usize) -> Point {
        Point { edge, pattern, skew, vdd: [0, 0, 2, 1], ground: [ground, ground, 0, 0] }
    }

    fn delay_run(objective: Objective, end: Point, change_ps: f64, finished: bool) -> SearchRun {
        SearchRun { objective, start: Point { skew: 8, ..end }, end, value: change_ps, passes: 3, finished, limit_reached: !finished, failed: Vec::new() }
    }

    fn delay_row(part: &str, point: Point, change_ps: f64) -> Row {
        let nominal = NOMINAL_PS[edge_index(point.edge)];
        // the share at the points file's three decimals, as the report reads it back
        let change_pct = (1e5 * change_ps / nominal).round() / 1e3;
        Row { part: part.into(), point, outcome: Outcome::Measured { delay_ps: nominal + change_ps, change_ps, change_pct, crossings: 1, rung: 0, reruns: 0 } }
    }

    fn glitch_point(level: Level, aggressor: Edge, vdd2: usize) -> GlitchPoint {
        GlitchPoint { level, aggressor, vdd: [1, vdd2, 2, 1], ground: [0, 2, 0, 1] }
    }

    fn glitch_run(node: GlitchObjective, end: GlitchPoint, peak_mv: f64) -> GlitchSearch {
        SearchRun { objective: node, start: GlitchPoint { aggressor: Edge::Rise, ..end }, end, value: peak_mv, passes: 2, finished: true, limit_reached: false, failed: Vec::new() }
    }

    fn glitch_row(point: GlitchPoint, input_mv: f64, output_mv: f64) -> GlitchRow {
        let receiver = study().vdd[point.vdd[1]] * VDD;
        let share = |peak_mv: f64| (glitch::share_pct(peak_mv, receiver) * 1e4).round() / 1e4;
        let outcome = GlitchOutcome::Measured { input_mv, input_pct: share(input_mv), output_mv, output_pct: share(output_mv), rung: 0, reruns: 0 };
        GlitchRow { part: "glitch_search_input".into(), point, outcome }
    }

    /// An arc with one finished search of every case and a row at each search's end.
    fn searched_arc() -> ArcResult {
        let study = study();
        let calibration = Calibration {
            nominal_delay_ps: NOMINAL_PS,
            wire_cross_ps: [30.0, 31.0],
            wire_transition_ps: [20.0, 21.0],
            aggressor_cross_ps: [30.0, 31.0],
            output_tail_ps: [15.0, 16.0],
            skews_ps: study.skews_ps(20.0),
            settle_ps: 50.0,
            margin_ps: 72.0,
            fixed_victim_start_ps: 50.0,
            fixed_window_ps: 400.0,
        };
        let mut summary =
            ArcSummary { calibration: Some(calibration), vdd: VDD, glitch: true, ..ArcSummary::new("made by a test", "BUFx4_ASAP7_75t_R:A", "tt_cold", -40.0, "(no side inputs)", false) };
        let mut rows = Vec::new();
        let mut glitch_rows = Vec::new();

        // delay searches, the supply-only ones with every ground at 0
        for (index, edge) in Edge::ALL.into_iter().enumerate() {
            for (ground, part) in [(2, "search"), (0, "supply")] {
                let slow = point(edge, Pattern::Opposite, 9 + index, ground);
                let fast = point(edge, Pattern::Same, 7 - index, ground);
                rows.push(delay_row(&format!("{part}_slowdown"), slow, 10.5 + index as f64));
                rows.push(delay_row(&format!("{part}_speedup"), fast, -6.25 - index as f64));
                let runs = [delay_run(Objective::Slowdown, slow, 10.5 + index as f64, true), delay_run(Objective::Speedup, fast, -6.25 - index as f64, true)];
                if ground == 2 { summary.searches.extend(runs) } else { summary.supply_searches.extend(runs) }
            }
        }

        // glitch searches
        for level in Level::ALL {
            let end = glitch_point(level, Edge::Fall, 0);
            glitch_rows.push(glitch_row(end, 120.0, 8.5));
            summary.glitch_searches.push(glitch_run(GlitchObjective::Input, end, 120.0));
            summary.glitch_searches.push(glitch_run(GlitchObjective::Output, end, 8.5));
        }
        ArcResult { summary, rows, glitch: glitch_rows }
    }

    fn row_of(rows: &[WorstRow], case: Case) -> &WorstRow {
        rows.iter().find(|row| row.case == case).unwrap_or_else(|| panic!("no row for {case:?}"))
    }

    #[test]
    fn every_case_of_an_arc_has_a_row() {
        let rows = worst_rows(&study(), &[searched_arc()]).unwrap();
        println!("worst: {} rows for one arc", rows.len());
        assert_eq!(rows.len(), 12);
        let slowdown = row_of(&rows, Case::Delay { edge: Edge::Fall, objective: Objective::Slowdown });
        let Worst::Delay(delay) = &slowdown.worst else { panic!("{slowdown:?}") };
        assert_eq!((delay.change_ps, delay.nominal_ps, delay.delay_ps, delay.pattern), (11.5, 72.0, 83.5, Pattern::Opposite));
        assert_eq!((delay.skew_ps, delay.skew_step, delay.skew_position, delay.search), (10.0, 2, SkewPosition::InSpan, SearchState::Finished));
        assert_eq!((delay.vdd, delay.ground), ([0.9, 0.9, 1.1, 1.0], [0.1, 0.1, 0.0, 0.0]));
        let supply = row_of(&rows, Case::SupplyOnly { edge: Edge::Rise, objective: Objective::Speedup });
        assert_eq!(supply.value(), Some(-6.25));
        let peak = row_of(&rows, Case::Glitch { level: Level::High, node: GlitchObjective::Output });
        let Worst::Glitch(glitch) = &peak.worst else { panic!("{peak:?}") };
        assert_eq!((glitch.peak_mv, glitch.aggressor, glitch.vdd), (8.5, Edge::Fall, [1.0, 0.9, 1.1, 1.0]));
        assert_eq!(glitch.peak_pct, 1.3492);
    }

    #[test]
    fn worst_of_two_runs_in_either_order() {
        let study = study();
        for objective in [Objective::Slowdown, Objective::Speedup] {
            let sign = if objective == Objective::Slowdown { 1.0 } else { -1.0 };
            let (mild, harsh) = (point(Edge::Fall, Pattern::Opposite, 6, 1), point(Edge::Fall, Pattern::QuietHigh, 8, 2));
            let (mild_run, harsh_run) = (delay_run(objective, mild, sign * 3.0, true), delay_run(objective, harsh, sign * 7.0, false));
            for runs in [[mild_run.clone(), harsh_run.clone()], [harsh_run.clone(), mild_run.clone()]] {
                let mut arc = searched_arc();
                arc.summary.searches.retain(|run| !(run.objective == objective && run.start.edge == Edge::Fall));
                arc.summary.searches.extend(runs.iter().cloned());
                arc.rows.extend([delay_row("search", mild, sign * 3.0), delay_row("search", harsh, sign * 7.0)]);
                let rows = worst_rows(&study, &[arc]).unwrap();
                let row = row_of(&rows, Case::Delay { edge: Edge::Fall, objective });
                println!("worst: {} of runs {:?} is {:?}", objective.name(), runs.iter().map(|run| run.value).collect::<Vec<_>>(), row.value());
                let Worst::Delay(delay) = &row.worst else { panic!("{row:?}") };
                assert_eq!((delay.change_ps, delay.pattern, delay.skew_step), (sign * 7.0, Pattern::QuietHigh, 0));
                // one unfinished run of the case leaves the row unfinished
                assert_eq!(delay.search, SearchState::Unfinished { limit_reached: true, failed_neighbour: false });
            }
        }

        for node in GlitchObjective::ALL {
            let (low_peak, high_peak) = (glitch_point(Level::Low, Edge::Rise, 2), glitch_point(Level::Low, Edge::Fall, 1));
            let (small, large) = (glitch_run(node, low_peak, 40.0), glitch_run(node, high_peak, 90.0));
            for runs in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
                let mut arc = searched_arc();
                arc.summary.glitch_searches.retain(|run| !(run.objective == node && run.start.level == Level::Low));
                arc.summary.glitch_searches.extend(runs.iter().cloned());
                arc.glitch.extend([glitch_row(low_peak, 40.0, 40.0), glitch_row(high_peak, 90.0, 90.0)]);
                let rows = worst_rows(&study, &[arc]).unwrap();
                let row = row_of(&rows, Case::Glitch { level: Level::Low, node });
                println!("worst: {} peak of runs {:?} is {:?}", node.name(), runs.iter().map(|run| run.value).collect::<Vec<_>>(), row.value());
                let Worst::Glitch(glitch) = &row.worst else { panic!("{row:?}") };
                assert_eq!((glitch.peak_mv, glitch.aggressor, glitch.vdd[1]), (90.0, Edge::Fall, 1.0));
            }
        }
    }

    #[test]
    fn skew_positions_at_each_limit() {
        let space = study().space();
        for (skew, expected) in [
            (0, SkewPosition::AtLimit),
            (1, SkewPosition::PastSpan),
            (3, SkewPosition::PastSpan),
            (4, SkewPosition::InSpan),
            (8, SkewPosition::InSpan),
            (12, SkewPosition::InSpan),
            (13, SkewPosition::PastSpan),
            (15, SkewPosition::PastSpan),
            (16, SkewPosition::AtLimit),
        ] {
            println!("worst: skew index {skew} is {}", SkewPosition::of(&space, skew).name());
            assert_eq!(SkewPosition::of(&space, skew), expected);
        }
    }

    #[test]
    fn unfinished_reasons_are_kept() {
        let mut arc = searched_arc();
        let run = &mut arc.summary.supply_searches[0];
        run.finished = false;
        run.limit_reached = true;
        run.failed = vec![(point(Edge::Rise, Pattern::Same, 5, 0), "timestep too small".into())];
        let case = Case::SupplyOnly { edge: run.start.edge, objective: run.objective };
        let rows = worst_rows(&study(), &[arc]).unwrap();
        let Worst::Delay(delay) = &row_of(&rows, case).worst else { panic!() };
        println!("worst: supply-only search at its pass limit with a failed neighbour is {:?}", delay.search);
        assert_eq!(delay.search, SearchState::Unfinished { limit_reached: true, failed_neighbour: true });
        let text = format_worst("made by a test", &rows);
        assert!(text.contains(",unfinished,limit_reached;failed_neighbour\n"), "{text}");
    }

    #[test]
    fn search_end_must_match_the_points_file() {
        let study = study();
        let mut arc = searched_arc();
        arc.rows.retain(|row| row.part != "search_speedup");
        let error = format!("{:#}", worst_rows(&study, &[arc]).unwrap_err());
        println!("worst: refused: {error}");
        assert!(error.contains("BUFx4_ASAP7_75t_R:A at tt_cold: delay speedup search on the rise edge") && error.contains("no measured row in the points file"), "{error}");

        let mut arc = searched_arc();
        arc.summary.glitch_searches[0].value += 2.0 * FILE_ROUNDING;
        let error = format!("{:#}", worst_rows(&study, &[arc]).unwrap_err());
        println!("worst: refused: {error}");
        assert!(error.contains("peaks at 120.002 mV, and the glitch points file holds 120.000 mV"), "{error}");

        // a difference within the file's rounding is the same point
        let mut arc = searched_arc();
        arc.summary.searches[0].value += 0.5 * FILE_ROUNDING;
        assert!(worst_rows(&study, &[arc]).is_ok());
    }

    #[test]
    fn stopped_arc_rows_are_marked_and_read_back() {
        let study = study();
        let mut stopped = ArcSummary::new("made by a test", "XOR2xp5_ASAP7_75t_R:A:!B", "tt_hot", 125.0, "!B", true);
        stopped.stopped = Some("calibration run 'victim wire rise alone at nominal rails' failed: /srv/prong/build/noise/ci/runs/x/deck.log: timestep too small,\nstep 3".into());
        let stopped = ArcResult { summary: stopped, rows: Vec::new(), glitch: Vec::new() };

        // an arc that stopped in its glitch part keeps its delay rows
        let mut partway = searched_arc();
        partway.summary.glitch_searches.clear();
        partway.summary.stopped = Some("the glitch sample holds no measured point with the victim input low".into());

        let rows = worst_rows(&study, &[stopped, partway]).unwrap();
        assert_eq!(rows.len(), 24);
        for row in &rows[..12] {
            assert!(row.value().is_none());
            assert_eq!(row.worst, Worst::Stopped("calibration run 'victim wire rise alone at nominal rails' failed: .../deck.log: timestep too small; step 3".into()));
        }
        assert!(rows[12..20].iter().all(|row| row.value().is_some()));
        assert!(rows[20..].iter().all(|row| matches!(row.worst, Worst::Stopped(_))));

        let text = format_worst("made by a test", &rows);
        let line = text.lines().nth(2).unwrap();
        println!("worst: {line}");
        assert_eq!(
            line,
            "XOR2xp5_ASAP7_75t_R:A:!B,tt_hot,125,delay,rise,slowdown,none,ps,none,none,none,none,,none,none,none,none,none,none,none,none,none,none,none,stopped,calibration run 'victim wire rise alone at nominal rails' failed: .../deck.log: timestep too small; step 3"
        );
        let glitch_line = text.lines().nth(10).unwrap();
        println!("worst: {glitch_line}");
        assert!(glitch_line.starts_with("XOR2xp5_ASAP7_75t_R:A:!B,tt_hot,125,glitch,low,receiver_input,none,mV,none,,,,none,,,,none,none,"), "{glitch_line}");
        assert!(!text.contains("/srv/"));
        let back = parse_worst(&text, "ci_worst.csv").unwrap();
        assert_eq!(back.made_by, "made by a test");
        assert_eq!(back.rows, rows);

        // an arc that ran to its end without a search says so
        let mut unsearched = searched_arc();
        unsearched.summary.supply_searches.retain(|run| run.objective != Objective::Speedup);
        let rows = worst_rows(&study, &[unsearched]).unwrap();
        let row = row_of(&rows, Case::SupplyOnly { edge: Edge::Fall, objective: Objective::Speedup });
        assert!(matches!(&row.worst, Worst::NotSearched(reason) if !reason.is_empty()));
        assert_eq!(parse_worst(&format_worst("test", &rows), "ci_worst.csv").unwrap().rows, rows);
    }

    fn sample_rows() -> Vec<WorstRow> {
        let rails = ([0.9, 1.0, 1.1, 1.0], [0.1, 0.05, 0.0, 0.0]);
        let delay = DelayWorst {
            change_ps: 12.5,
            change_pct: 17.857,
            delay_ps: 82.5,
            nominal_ps: 70.0,
            pattern: Pattern::Opposite,
            skew_ps: -25.0,
            skew_step: -5,
            skew_position: SkewPosition::PastSpan,
            vdd: rails.0,
            ground: rails.1,
            search: SearchState::Finished,
        };
        let glitch =
            GlitchWorst { peak_mv: 214.375, peak_pct: 30.625, aggressor: Edge::Rise, vdd: rails.0, ground: rails.1, search: SearchState::Unfinished { limit_reached: false, failed_neighbour: true } };
        let row = |victim: &str, temp_c: f64, case: Case, worst: Worst| WorstRow { victim: victim.into(), corner: if temp_c > 0.0 { "tt_hot" } else { "tt_cold" }.into(), temp_c, case, worst };
        vec![
            row("BUFx4_ASAP7_75t_R:A", -40.0, Case::Delay { edge: Edge::Rise, objective: Objective::Slowdown }, Worst::Delay(delay.clone())),
            row(
                "BUFx4_ASAP7_75t_R:A",
                -40.0,
                Case::Delay { edge: Edge::Fall, objective: Objective::Speedup },
                Worst::Delay(DelayWorst {
                    change_ps: -9.125,
                    change_pct: -12.674,
                    delay_ps: 62.875,
                    nominal_ps: 72.0,
                    pattern: Pattern::Same,
                    skew_ps: 40.0,
                    skew_step: 8,
                    skew_position: SkewPosition::AtLimit,
                    search: SearchState::Unfinished { limit_reached: true, failed_neighbour: false },
                    ..delay.clone()
                }),
            ),
            row(
                "BUFx4_ASAP7_75t_R:A",
                -40.0,
                Case::SupplyOnly { edge: Edge::Rise, objective: Objective::Slowdown },
                Worst::Delay(DelayWorst { pattern: Pattern::QuietLow, skew_ps: 0.0, skew_step: 0, skew_position: SkewPosition::InSpan, ..delay.clone() }),
            ),
            row("BUFx4_ASAP7_75t_R:A", -40.0, Case::Glitch { level: Level::High, node: GlitchObjective::Output }, Worst::Glitch(glitch.clone())),
            row(
                "XOR2xp5_ASAP7_75t_R:A:!B",
                125.0,
                Case::Glitch { level: Level::Low, node: GlitchObjective::Input },
                Worst::Glitch(GlitchWorst { search: SearchState::Finished, aggressor: Edge::Fall, ..glitch }),
            ),
            row("XOR2xp5_ASAP7_75t_R:A:!B", 125.0, Case::Delay { edge: Edge::Rise, objective: Objective::Slowdown }, Worst::Stopped("calibration run failed; no operating point".into())),
            row("XOR2xp5_ASAP7_75t_R:A:!B", 125.0, Case::SupplyOnly { edge: Edge::Fall, objective: Objective::Speedup }, Worst::NotSearched("the arc's summary holds no such search".into())),
        ]
    }

    #[test]
    fn file_round_trip_keeps_every_field() {
        let folder = std::env::temp_dir().join(format!("prong-worst-{}", std::process::id()));
        let path = folder.join("report").join("ci_worst.csv");
        let made_by = "Written by `prong noise --study studies/ci.toml` (PRONG 0.1.0, commit 1a2b3c)";
        println!("worst: writing and reading back {} rows through {}", sample_rows().len(), path.display());
        write_worst(&path, made_by, &sample_rows()).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        print!("{text}");
        assert!(text.starts_with(&format!("# {made_by}\n{HEADER}\n")));
        assert!(text.contains("\nBUFx4_ASAP7_75t_R:A,tt_cold,-40,delay,rise,slowdown,12.5000,ps,17.857,82.5000,70.0000,opposite,,-25.000,-5,past_span,0.9,1,1.1,1,0.1,0.05,0,0,finished,\n"), "{text}");
        assert!(text.contains("\nBUFx4_ASAP7_75t_R:A,tt_cold,-40,glitch,high,receiver_output,214.375,mV,30.6250,,,,rise,,,,0.9,1,1.1,1,0.1,0.05,0,0,unfinished,failed_neighbour\n"), "{text}");
        assert_eq!(read_worst(&path).unwrap(), WorstFile { made_by: made_by.into(), rows: sample_rows() });
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_file_names_it() {
        let path = Path::new("/srv/prong/reports/noise/nothing_worst.csv");
        let error = format!("{:#}", read_worst(path).unwrap_err());
        println!("worst: refused: {error}");
        assert!(error.contains("/srv/prong/reports/noise/nothing_worst.csv"), "{error}");
    }

    #[test]
    fn writer_refuses_a_row_its_reader_would() {
        let path = std::env::temp_dir().join(format!("prong-worst-refused-{}.csv", std::process::id()));
        let mut rows = sample_rows();
        rows[0].victim = "BUFx4_ASAP7_75t_R".into();
        let error = format!("{:#}", write_worst(&path, "test", &rows).unwrap_err());
        println!("worst: refused: {error}");
        assert!(error.contains("cannot write") && error.contains(":3: victim 'BUFx4_ASAP7_75t_R'"), "{error}");
        let mut rows = sample_rows();
        rows.push(rows[1].clone());
        assert!(format!("{:#}", write_worst(&path, "test", &rows).unwrap_err()).contains("repeats line 4"));
        let mut rows = sample_rows();
        rows[5].worst = Worst::Stopped(" \n".into());
        assert!(format!("{:#}", write_worst(&path, "test", &rows).unwrap_err()).contains("stopped row without a reason"));
        assert!(!path.exists());
    }

    fn column_text(row: usize, name: &str, value: &str) -> (String, usize) {
        super::super::points::with_field(&format_worst("made by a test", &sample_rows()), HEADER, row, column(name), value)
    }

    fn expect_refusal(text: &str, line: usize, words: &str) {
        let error = format!("{:#}", parse_worst(text, "arcs_r_worst.csv").expect_err("garbled text must fail"));
        println!("worst: refused: {error}");
        assert!(error.contains(&format!("arcs_r_worst.csv:{line}:")), "'{error}' does not name line {line}");
        assert!(error.contains(words), "'{error}' does not say '{words}'");
    }

    #[test]
    fn garbled_rows_fail_with_their_line() {
        for (row, name, value, words) in [
            (0, "reason", "a,b", "27 columns where 26"),
            (0, "edge", "up", "unknown edge 'up' on a delay row"),
            (3, "edge", "rise", "unknown edge 'rise' on a glitch row"),
            (0, "pattern", "quiet", "unknown pattern 'quiet'"),
            (0, "kind", "crosstalk", "unknown kind 'crosstalk'"),
            (1, "objective", "worst", "unknown objective 'worst' on a delay row"),
            (4, "objective", "slowdown", "unknown objective 'slowdown' on a glitch row"),
            (0, "value", "12.5ps", "value '12.5ps' is not a number"),
            (3, "value_pct", "NaN", "value_pct 'NaN' is not finite"),
            (0, "vdd3", "", "vdd3 '' is not a number"),
            (0, "temp_c", "hot", "temp_c 'hot' is not a number"),
            (0, "skew_step", "1.5", "skew_step '1.5' is not a whole number"),
            (0, "skew_position", "edge", "unknown skew_position 'edge'"),
            (3, "aggressor", "both", "unknown aggressor edge 'both'"),
            (0, "victim", "BUFx4_ASAP7_75t_R", "victim 'BUFx4_ASAP7_75t_R' is not CELL:PIN"),
            (0, "corner", "", "corner '' is not a corner name"),
            (0, "unit", "mV", "unit 'mV' on a delay row (expected ps)"),
            (0, "aggressor", "rise", "aggressor 'rise' on a delay row (expected empty)"),
            (3, "skew_ps", "0.000", "skew_ps '0.000' on a glitch row (expected empty)"),
            (0, "search", "done", "unknown search state 'done'"),
            (0, "reason", "limit_reached", "finished row with reason 'limit_reached'"),
            (1, "reason", "", "unfinished row without a reason"),
            (1, "reason", "timeout", "unknown reason 'timeout'"),
            (0, "value", "none", "value 'none' is not a number"),
            (5, "value", "0", "value '0' on a stopped row (expected none)"),
            (6, "gnd2", "", "gnd2 '' on a not_searched row (expected none)"),
            (5, "reason", "", "stopped row without a reason"),
            (0, "nominal_ps", "0.0000", "nominal_ps 0 is not positive"),
            (0, "value_pct", "17.87", "value_pct 17.87 disagrees with 12.5 ps of 70 ps"),
        ] {
            let (text, line) = column_text(row, name, value);
            expect_refusal(&text, line, words);
        }
    }

    #[test]
    fn delay_must_be_nominal_plus_change() {
        // just inside and just past the tolerance
        let (text, _) = column_text(0, "delay_ps", "82.5019");
        assert!(parse_worst(&text, "arcs_r_worst.csv").is_ok());
        let (text, line) = column_text(0, "delay_ps", "82.5021");
        expect_refusal(&text, line, "delay_ps 82.5021 is not nominal_ps 70 plus the change 12.5");
        let (text, line) = column_text(0, "delay_ps", "82.4979");
        expect_refusal(&text, line, "delay_ps 82.4979 is not nominal_ps 70");
    }

    #[test]
    fn duplicate_and_header_problems() {
        let text = format_worst("made by a test", &sample_rows());
        let lines: Vec<&str> = text.lines().collect();

        // a second row of one case, though its figures differ
        let repeated = format!("{}\n{}\n", text.trim_end(), lines[3].replace("-9.1250", "-9.1300").replace("62.8750", "62.8700"));
        expect_refusal(&repeated, lines.len() + 1, "BUFx4_ASAP7_75t_R:A at tt_cold, delay fall speedup repeats line 4");

        // header and comment
        expect_refusal(&text.replace("skew_step", "skew_index"), 2, "header 'victim,corner");
        expect_refusal("# made by a test\n", 2, "no header line");
        expect_refusal(&lines[1..].join("\n"), 1, "no '#' line");
        expect_refusal("", 1, "no '#' line");
    }
}
