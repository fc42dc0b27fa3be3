// Study report

use super::glitch::{self, GlitchOutcome, GlitchRow};
use super::points::{Outcome, Row};
use super::report::{self, Panel};
use super::search::{GlitchObjective, GlitchSearch, Goal, Objective, SearchRun};
use super::states::{PinStates, Worst};
use super::study::{Study, VictimName};
use super::sweep::{ArcResult, ArcSummary};
use super::{Edge, GlitchPoint, Level, Pattern, Point, STAGES, Space};
use anyhow::{Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Bins of a histogram at most.
pub const MAX_BINS: usize = 24;

/// Rows of the several-crossings list shown for one arc; the points file flags the rest.
const FLAGGED_SHOWN: usize = 10;

/// Values read back from a points file differ from a summary's by the file's rounding at most.
const FILE_ROUNDING: f64 = 1e-3;

fn write(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// The input pattern as the reference writes it, {victim aggressor} with 01 rising.
pub fn reference_pattern(point: &Point, inverting: bool) -> String {
    let bits = |levels: (bool, bool)| format!("{}{}", levels.0 as u8, levels.1 as u8);
    let wire_rises = point.edge == Edge::Rise;
    let input_rises = wire_rises != inverting;
    let (start, end) = point.pattern.aggressor_levels(point.edge);
    format!("{{{} {}}}", bits((!input_rises, input_rises)), bits((start, end)))
}

pub fn rails_text(study: &Study, vdd: &[usize; STAGES], ground: &[usize; STAGES]) -> String {
    let vdd: Vec<String> = vdd.iter().map(|&level| format!("{}", study.vdd[level])).collect();
    let ground: Vec<String> = ground.iter().map(|&level| format!("{}", study.ground[level])).collect();
    format!("VDD {} / ground {}", vdd.join(" "), ground.join(" "))
}

fn point_rails(study: &Study, point: &Point) -> String {
    rails_text(study, &point.vdd, &point.ground)
}

fn measured(row: &Row) -> Option<(f64, f64, f64)> {
    match row.outcome {
        Outcome::Measured { delay_ps, change_ps, change_pct, .. } => Some((delay_ps, change_ps, change_pct)),
        Outcome::Failed { .. } => None,
    }
}

/// The first measured row of a point.
fn row_at<'a>(rows: &'a [Row], point: &Point) -> Option<&'a Row> {
    rows.iter().find(|row| row.point == *point && measured(row).is_some())
}

fn glitch_row_at<'a>(rows: &'a [GlitchRow], point: &GlitchPoint) -> Option<&'a GlitchRow> {
    rows.iter().find(|row| row.point == *point && matches!(row.outcome, GlitchOutcome::Measured { .. }))
}

/// The worst end among the runs that `keep` admits, and whether every one of them finished.
/// Ties keep the earlier run.
fn worst_where<P, O: Goal>(runs: &[SearchRun<P, O>], keep: impl Fn(&SearchRun<P, O>) -> bool) -> Option<(&SearchRun<P, O>, bool)> {
    let kept: Vec<&SearchRun<P, O>> = runs.iter().filter(|run| keep(run)).collect();
    let mut best: Option<&SearchRun<P, O>> = None;
    for &run in &kept {
        if best.is_none_or(|held| run.objective.worse(run.value, held.value)) {
            best = Some(run);
        }
    }
    best.map(|run| (run, kept.iter().all(|run| run.finished)))
}

/// The worst end of an objective's searches over both victim edges.
pub fn worst_in(searches: &[SearchRun], objective: Objective) -> Option<(&SearchRun, bool)> {
    worst_where(searches, |run| run.objective == objective)
}

/// The worst end of an objective's searches that started on one victim edge.
pub fn worst_of_edge(searches: &[SearchRun], objective: Objective, edge: Edge) -> Option<(&SearchRun, bool)> {
    worst_where(searches, |run| run.objective == objective && run.start.edge == edge)
}

/// The largest peak that the searches of one quiet level found.
pub fn largest_glitch(searches: &[GlitchSearch], level: Level, objective: GlitchObjective) -> Option<(&GlitchSearch, bool)> {
    worst_where(searches, |run| run.objective == objective && run.start.level == level)
}

fn temperature(summary: &ArcSummary) -> String {
    format!("{} C", summary.temp)
}

fn arc_name(summary: &ArcSummary) -> String {
    format!("{} at {}", summary.victim, temperature(summary))
}

/// A skew in ps, with a note where it lies past the span or at the search's limit.
pub fn skew_text(space: &Space, skews_ps: &[f64], point: &Point) -> String {
    if point.pattern.is_quiet() {
        return "-".to_string();
    }
    let Some(skew) = skews_ps.get(point.skew) else {
        return format!("index {} (the calibration has {} skews)", point.skew, skews_ps.len());
    };
    let note = if point.skew == 0 || point.skew + 1 >= space.total_skews() {
        " (at the search's limit, twice the span)"
    } else if !space.in_span(point.skew) {
        " (past the span)"
    } else {
        ""
    };
    format!("{skew:+.1} ps{note}")
}

fn wire_edges(point: &Point) -> String {
    let aggressor = match point.pattern {
        Pattern::QuietLow => "held low",
        Pattern::QuietHigh => "held high",
        Pattern::Same => point.edge.name(),
        Pattern::Opposite => point.edge.flipped().name(),
    };
    format!("{}, {aggressor}", point.edge.name())
}

fn state_text<P, O>(run: &SearchRun<P, O>) -> String {
    let passes = if run.passes == 1 { "1 pass".to_string() } else { format!("{} passes", run.passes) };
    if run.finished {
        return format!("finished, {passes}");
    }
    let mut why = Vec::new();
    if run.limit_reached {
        why.push("pass limit reached".to_string());
    }
    if !run.failed.is_empty() {
        why.push(format!("{} neighbour(s) without a value", run.failed.len()));
    }
    format!("UNFINISHED, {passes}, {}", why.join(", "))
}

/// Items as a sentence lists them, with `last` before the final one.
fn spoken_list(items: &[String], last: &str) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [head @ .., tail] => format!("{} {last} {tail}", head.join(", ")),
    }
}

fn levels_text(levels: &[f64]) -> String {
    spoken_list(&levels.iter().map(|level| level.to_string()).collect::<Vec<_>>(), "or")
}

/// The text with every absolute path cut to its last name, so that no machine's folders show.
pub fn without_machine_paths(text: &str) -> String {
    let leading = ['`', '(', '\'', '"', '='];
    let trailing = ['`', ')', '\'', '"', ',', ';'];
    text.split(' ')
        .map(|word| {
            let start = word.char_indices().find(|&(index, character)| character == '/' && (index == 0 || word[..index].ends_with(leading)));
            let Some((start, _)) = start else { return word.to_string() };
            let end = word.trim_end_matches(trailing).len().max(start);
            let name = word[start..end].rsplit('/').find(|part| !part.is_empty()).unwrap_or("");
            format!("{}.../{name}{}", &word[..start], &word[end..])
        })
        .collect::<Vec<_>>()
        .join(" ")
}

fn victim_stem(label: &str) -> String {
    match VictimName::parse(label) {
        Some(victim) => victim.stem(),
        None => label
            .chars()
            .map(|character| match character {
                '!' => "not".to_string(),
                character if character.is_ascii_alphanumeric() => character.to_string(),
                _ => "_".to_string(),
            })
            .collect(),
    }
}

/// File stem of an arc's figure and table. The study's name leads, so that studies sharing a
/// report folder keep their own files.
pub fn figure_stem(study: &Study, summary: &ArcSummary) -> String {
    format!("{}_{}_{}", study.name, victim_stem(&summary.victim), summary.corner)
}

/// A finding's verdict on one arc, with the figures it rests on, or none without the data.
pub type Judge = fn(&Study, &ArcSummary, &[Row]) -> Option<(bool, String)>;

/// Findings of the reference's Tables 2.1 to 2.4, each judged on one arc at one temperature.
pub struct Finding {
    pub claim: &'static str,
    pub reference: &'static str,
    /// Whether the finding rests on the search with supply noise alone
    pub supply_only: bool,
    pub judge: Judge,
}

fn nominal_rows(rows: &[Row]) -> Vec<&Row> {
    rows.iter().filter(|row| row.part == "nominal").collect()
}

/// Changes in % of both edges at nominal rails and the middle skew, or none unless both were measured.
fn aligned(study: &Study, rows: &[Row], pattern: Pattern) -> Option<Vec<(Edge, f64)>> {
    let middle = study.space().middle_skew();
    let mut values = Vec::new();
    for edge in Edge::ALL {
        let row = nominal_rows(rows).into_iter().find(|row| row.point.edge == edge && row.point.pattern == pattern && row.point.skew == middle)?;
        values.push((edge, measured(row)?.2));
    }
    Some(values)
}

fn percent_list(values: &[(Edge, f64)]) -> String {
    values.iter().map(|(edge, pct)| format!("{} {:+.2} %", edge.name(), pct)).collect::<Vec<_>>().join(", ")
}

pub const FINDINGS: [Finding; 9] = [
    Finding {
        claim: "Opposite-direction switching gives the largest slowdown from crosstalk alone",
        reference: "Table 2.1: {01 10} -7.60 %, {10 01} -5.07 % at 0 ps",
        supply_only: false,
        judge: |_, _, rows| {
            let nominal: Vec<Row> = nominal_rows(rows).into_iter().cloned().collect();
            let worst = report::worst_slowdown(&nominal)?;
            let (_, _, pct) = measured(worst)?;
            Some((worst.point.pattern == Pattern::Opposite, format!("largest {:+.2} % ({} {})", pct, worst.point.edge.name(), worst.point.pattern.name())))
        },
    },
    Finding {
        claim: "Opposite-direction switching with the wires aligned slows the victim",
        reference: "Table 2.1: -7.60 % and -5.07 % at 0 ps",
        supply_only: false,
        judge: |study, _, rows| {
            let values = aligned(study, rows, Pattern::Opposite)?;
            Some((values.iter().all(|(_, pct)| *pct > 0.0), percent_list(&values)))
        },
    },
    Finding {
        claim: "Same-direction switching with the wires aligned speeds the victim up",
        reference: "Table 2.1: {10 10} +2.07 %, {01 01} +3.59 % at 0 ps",
        supply_only: false,
        judge: |study, _, rows| {
            let values = aligned(study, rows, Pattern::Same)?;
            Some((values.iter().all(|(_, pct)| *pct < 0.0), percent_list(&values)))
        },
    },
    Finding {
        claim: "Same-direction switching away from alignment can slow the victim",
        reference: "Table 2.1: {10 10} and {01 01} slow by 2.17 % to 3.72 % at -200 ps and +200 ps",
        supply_only: false,
        judge: |study, _, rows| {
            let middle = study.space().middle_skew();
            let skewed = nominal_rows(rows).into_iter().filter(|row| row.point.pattern == Pattern::Same && row.point.skew != middle);
            let largest = skewed.filter_map(|row| measured(row).map(|(_, _, pct)| pct)).fold(f64::NEG_INFINITY, f64::max);
            largest.is_finite().then(|| (largest > 0.0, format!("largest {largest:+.2} %")))
        },
    },
    Finding {
        claim: "Supply noise alone makes the worst slowdown larger than crosstalk alone",
        reference: "Table 2.2: up to -26 % for {01 10}, against -7.6 % alone",
        supply_only: true,
        judge: |_, summary, rows| {
            let nominal = nominal_rows(rows).into_iter().filter_map(|row| measured(row).map(|(_, _, pct)| pct)).fold(f64::NEG_INFINITY, f64::max);
            let (search, finished) = worst_in(&summary.supply_searches, Objective::Slowdown)?;
            let (_, _, pct) = measured(row_at(rows, &search.end)?)?;
            let note = if finished { "" } else { ", search unfinished" };
            nominal.is_finite().then(|| (pct > nominal, format!("{nominal:+.2} % alone, {pct:+.2} % with supply noise{note}")))
        },
    },
    Finding {
        claim: "With supply noise alone, the worst case has both victim stages at low VDD and the aggressor driver at high VDD",
        reference: "Section 2.4.1 on Table 2.2: VDD 0.9 0.9 1.1 0.9 at 0 ps",
        supply_only: true,
        judge: |study, summary, _| {
            let (search, _) = worst_in(&summary.supply_searches, Objective::Slowdown)?;
            let point = &search.end;
            let (low, high) = (0, study.vdd.len() - 1);
            Some((point.vdd[0] == low && point.vdd[1] == low && point.vdd[2] == high, point_rails(study, point)))
        },
    },
    Finding {
        claim: "Ground bounce on top of supply noise makes the worst slowdown larger still",
        reference: "Table 2.3: up to -47 %, against -26 % with supply noise alone",
        supply_only: true,
        judge: |_, summary, rows| {
            let (supply, supply_finished) = worst_in(&summary.supply_searches, Objective::Slowdown)?;
            let (_, _, supply_pct) = measured(row_at(rows, &supply.end)?)?;
            let (search, finished) = worst_in(&summary.searches, Objective::Slowdown)?;
            let (_, _, pct) = measured(row_at(rows, &search.end)?)?;
            let note = if finished && supply_finished { "" } else { ", a search unfinished" };
            Some((pct > supply_pct, format!("{supply_pct:+.2} % with supply noise, {pct:+.2} % with ground bounce as well{note}")))
        },
    },
    Finding {
        claim: "The worst case has both victim stages at low VDD with raised grounds and the aggressor driver at high VDD",
        reference: "Table 2.4: VDD 0.9 0.9 1.1 x, ground 0.1 0.1 0 x",
        supply_only: false,
        judge: |study, summary, _| {
            let (search, _) = worst_in(&summary.searches, Objective::Slowdown)?;
            let point = &search.end;
            let (low_vdd, high_vdd, high_ground) = (0, study.vdd.len() - 1, study.ground.len() - 1);
            let holds = point.vdd[0] == low_vdd && point.vdd[1] == low_vdd && point.vdd[2] == high_vdd && point.ground[0] == high_ground && point.ground[1] == high_ground;
            Some((holds, point_rails(study, point)))
        },
    },
    Finding {
        claim: "The worst case has the two wires switching together, opposite ways",
        reference: "Table 2.4: {01 10} at 0 ps",
        supply_only: false,
        judge: |study, summary, _| {
            let calibration = summary.calibration.as_ref()?;
            let space = study.space();
            let (search, _) = worst_in(&summary.searches, Objective::Slowdown)?;
            let point = &search.end;
            let holds = point.pattern == Pattern::Opposite && point.skew == space.middle_skew();
            Some((holds, format!("{} {}", point.pattern.name(), skew_text(&space, &calibration.skews_ps, point))))
        },
    },
];

fn verdict(judged: Option<(bool, String)>) -> String {
    match judged {
        Some((true, detail)) => format!("yes ({detail})"),
        Some((false, detail)) => format!("no ({detail})"),
        None => "not judged".to_string(),
    }
}

/// A delay worst as the results table gives it.
fn delay_cell(rows: &[Row], worst: Option<(&SearchRun, bool)>) -> String {
    let Some((run, finished)) = worst else { return "not searched".to_string() };
    let pct = match row_at(rows, &run.end).and_then(measured) {
        Some((_, _, pct)) => format!("{pct:+.1} %"),
        None => "no row in the points file".to_string(),
    };
    format!("{:+.2} ps ({pct}){}", run.value, if finished { "" } else { ", UNFINISHED" })
}

fn peak_text(row: Option<&GlitchRow>, value_mv: f64, objective: GlitchObjective) -> String {
    match row.and_then(|row| row.peak_pct(objective)) {
        Some(pct) => format!("{value_mv:.1} mV ({pct:.2} %)"),
        None => format!("{value_mv:.1} mV (no row in the glitch points file)"),
    }
}

/// A glitch peak as the results table gives it. Without a search, the largest measured peak
/// stands in and says so.
fn glitch_cell(arc: &ArcResult, level: Level, objective: GlitchObjective) -> String {
    if !arc.summary.glitch {
        return "not run".to_string();
    }
    match largest_glitch(&arc.summary.glitch_searches, level, objective) {
        Some((run, finished)) => format!("{}{}", peak_text(glitch_row_at(&arc.glitch, &run.end), run.value, objective), if finished { "" } else { ", UNFINISHED" }),
        None => match glitch::largest(&arc.glitch, level, objective) {
            Some(row) => format!("{}, not searched", peak_text(Some(row), row.peak_mv(objective).unwrap_or(f64::NAN), objective)),
            None => "no value".to_string(),
        },
    }
}

/// A measured row of the search's edge that is worse than the search's end, if any.
fn worse_row<'a>(rows: &'a [Row], run: &SearchRun) -> Option<(&'a Row, f64)> {
    let mut worst: Option<(&Row, f64)> = None;
    for row in rows.iter().filter(|row| row.point.edge == run.start.edge) {
        if let Some((_, change_ps, _)) = measured(row)
            && worst.is_none_or(|(_, held)| run.objective.worse(change_ps, held))
        {
            worst = Some((row, change_ps));
        }
    }
    worst.filter(|&(_, change_ps)| run.objective.worse(change_ps, run.value + if run.objective == Objective::Slowdown { FILE_ROUNDING } else { -FILE_ROUNDING }))
}

fn figure_panels(study: &Study, arc: &ArcResult) -> Result<Vec<Panel>> {
    let mut panels = Vec::new();
    for edge in Edge::ALL {
        let values: Vec<f64> = arc.rows.iter().filter(|row| row.part == "sample" && row.point.edge == edge).filter_map(measured).map(|(_, _, pct)| pct).collect();
        panels.push(Panel {
            title: format!("{} victim wire, {} sample points", if edge == Edge::Rise { "Rising" } else { "Falling" }, values.len()),
            axis: "delay change (%)".to_string(),
            histogram: if values.is_empty() { None } else { Some(report::histogram(&values, MAX_BINS)?) },
        });
    }
    if study.glitch_points > 0 {
        for level in Level::ALL {
            let values: Vec<f64> = arc.glitch.iter().filter(|row| row.part == "glitch_sample" && row.point.level == level).filter_map(|row| row.peak_pct(GlitchObjective::Input)).collect();
            panels.push(Panel {
                title: format!("Victim input {}, {} glitch points", level.name(), values.len()),
                axis: "receiver input peak (% of receiver VDD)".to_string(),
                histogram: if values.is_empty() { None } else { Some(report::histogram(&values, MAX_BINS)?) },
            });
        }
    }
    Ok(panels)
}

/// Write an arc's figure and its text tables, and hand back their paths.
fn write_figure(dir: &Path, study: &Study, arc: &ArcResult, made_by: &str) -> Result<[PathBuf; 2]> {
    let stem = figure_stem(study, &arc.summary);
    let panels = figure_panels(study, arc)?;
    let title = arc_name(&arc.summary);
    let svg = dir.join(format!("{stem}.svg"));
    write(&svg, &report::panels_svg(&title, &panels, made_by))?;

    // the same histograms as text
    let mut table = format!("{title}\n{made_by}\nDelay changes are those of the sample, with a slowdown positive.\n");
    if study.glitch_points > 0 {
        table.push_str("Glitch peaks are those of the glitch sample at the receiver input, in % of the receiver's own VDD.\n");
    }
    for panel in &panels {
        write!(table, "\n{}: {}\n\n", panel.title, panel.axis)?;
        match &panel.histogram {
            Some(histogram) => table.push_str(&report::histogram_table(histogram, "%")),
            None => table.push_str("No values.\n"),
        }
    }
    let txt = dir.join(format!("{stem}.txt"));
    write(&txt, &table)?;
    Ok([svg, txt])
}

fn design(text: &mut String, study: &Study) -> Result<()> {
    writeln!(text, "## Design\n")?;
    writeln!(
        text,
        "Each victim arc drives a {} um {} wire of three pi segments into a BUFx4 receiver loaded with {} fF. An aggressor path of the same form, driven by BUFx4, runs beside it with a {} fF capacitor at each of the four wire nodes. Every gate has its own VDD and ground source, and the rails are listed for stages 1 to 4: victim driver, victim receiver, aggressor driver and aggressor receiver. Each stage's VDD is {} times nominal, and its ground is {} times nominal VDD. Inputs are the driver waveform at {} ps, and every transient runs with `{}`. A victim pin with side inputs is studied in the side state that its label names (`CELL:PIN:WHEN`), or else in the state with the slowest nominal path. `prong noise --states` gives every sensitising state of a pin a label of its own.\n",
        study.wire_length_um,
        study.wire_layer,
        study.load_ff,
        study.coupling_ff,
        levels_text(&study.vdd),
        levels_text(&study.ground),
        study.input_slew_ps,
        study.options
    )?;
    writeln!(
        text,
        "The delay runs from the victim input's 50 % crossing to the last crossing of the receiver output, in its final direction, at the middle of the receiver's own rails. A change is that delay less the nominal delay of the same edge (quiet-low aggressor, nominal rails), so a slowdown is positive. The reference writes a slowdown as a negative variation, so compare magnitudes.\n"
    )?;
    writeln!(
        text,
        "Edges and patterns are those of the wires, and an input pattern is written as the reference writes it, {{victim aggressor}} with 01 rising. The span holds {} skews from minus to plus {}the victim wire's 10 % to 90 % transition at nominal rails. The aggressor is placed so that both wires cross together at the middle skew (0 ps).\n",
        study.skews,
        if study.skew_span == 1.0 { String::new() } else { format!("{} times ", study.skew_span) }
    )?;

    // delay searches
    let starts = if study.starts == 1 { "worst point".to_string() } else { format!("{} worst points", study.starts) };
    writeln!(
        text,
        "For each arc and temperature, every pattern and skew of the span is run at nominal rails, followed by a sample of {} points drawn with seed {}. Both stay inside the span. Then, for each objective (the worst slowdown and the worst speedup) and each victim edge, a search starts from the sample's {starts} of that edge. A search never moves to the other edge. Each pass measures the neighbours of the current point, which differ from it in one factor (another pattern, another skew of the span, or one rail at another level), and moves to the worst of them. A point inside the span has 27 neighbours. Passes repeat until no neighbour is worse, at most {} from each start.\n",
        study.sample_points, study.seed, study.max_passes
    )?;
    writeln!(
        text,
        "From an end of the span the skew may also step past it, one step at a time, up to twice the span. A worst past the span is marked as such. A worst still at twice the span is marked as at the search's limit, because a worse point may lie beyond it.\n"
    )?;
    writeln!(
        text,
        "Each point runs in its own window. The earlier of its two input edges starts at the settle time ({} ps) and the other follows at the point's skew. The transient stops after the later edge by the slower nominal path delay, the largest slowdown measured in the stages before the point's own (none for the nominal runs, the nominal runs for the sample, and every stage so far for each search pass), and a margin of the whole input edge and twice the slower tail of the receiver output from its middle crossing to within {} % of its rail. A glitch point stops after its aggressor edge by the slower nominal path delay and the margin. A delay point whose receiver output, or a glitch point whose victim wire, lies more than {} % of its swing from its final level at the stop time runs again with its window doubled, and then four times as long, and one still unsettled then has no value.\n",
        study.settle_ps,
        100.0 * super::circuit::SETTLE_SHARE,
        100.0 * super::circuit::SETTLE_SHARE
    )?;
    if study.supply_only {
        let victims = if study.supply_only_victims.is_empty() {
            "every arc".to_string()
        } else {
            spoken_list(&study.supply_only_victims.iter().map(|victim| format!("`{}`", victim.label())).collect::<Vec<_>>(), "and")
        };
        writeln!(text, "For the reference's case of supply noise alone, the same searches run again on {victims} with every ground at 0, starting from the worst points at nominal rails.\n")?;
    }
    if !study.rail_check.is_empty() {
        let victims = spoken_list(&study.rail_check.iter().map(|victim| format!("`{}`", victim.label())).collect::<Vec<_>>(), "and");
        writeln!(text, "A rail check runs every rail vector at the edge, pattern and skew of the search's worst on {victims}. It passes when no vector is worse than the search's end and none fails.\n")?;
    }

    // glitch runs
    if study.glitch_points > 0 {
        writeln!(
            text,
            "Glitch runs hold the victim input low or high while the aggressor wire rises or falls. The four cases at nominal rails run first, then a glitch sample of {} points over both levels, both aggressor edges and the rails, drawn with the same seed. For each quiet level, one search looks for the largest peak at the receiver input and another for the largest peak at the receiver output, each from the glitch sample's largest of that level. They make the same moves less the level (the aggressor edge, or one rail at another level) and have the same pass limit. A peak is measured from the node's level when the aggressor edge starts, towards the other rail. It is given in mV and as a share of the receiver's own VDD, which is the VDD of stage 2 at that point.\n",
            study.glitch_points
        )?;
    } else {
        writeln!(text, "This study has no glitch part, so the report holds no glitch peaks.\n")?;
    }

    // retries and unfinished searches
    if !study.retry_options.is_empty() {
        let rungs: Vec<String> = study.retry_options.iter().enumerate().map(|(index, options)| format!("rung {} `{options}`", index + 1)).collect();
        writeln!(
            text,
            "A point whose transient fails is run again with {}, in that order. Every rung refuses a start that ngspice reaches only through its transient operating point, and the points file names the rung that served (rung 0 is the study's own options). A point that fails every rung has no value.\n",
            rungs.join(", then ")
        )?;
    }
    writeln!(
        text,
        "A search that reaches its pass limit or meets a neighbour without a value is unfinished. Its best point so far is still reported, marked UNFINISHED, and `prong noise` then exits with a failure.\n"
    )?;
    Ok(())
}

fn run_figures(text: &mut String, arcs: &[ArcResult], made_by: &str, wall_seconds: Option<f64>) -> Result<()> {
    let transients: usize = arcs.iter().map(|arc| arc.summary.transients).sum();
    let failed: usize = arcs.iter().map(|arc| arc.summary.failed_points).sum();
    let retried: usize = arcs.iter().map(|arc| arc.summary.retried_points).sum();
    let rerun: usize = arcs.iter().map(|arc| arc.summary.rerun_points).sum();
    let seconds: f64 = arcs.iter().map(|arc| arc.summary.seconds).sum();
    writeln!(text, "## Run\n")?;
    match wall_seconds {
        Some(wall) => writeln!(text, "The run of {} arc(s) took {wall:.0} s of wall time.\n", arcs.len())?,
        None => {
            // list each command that ran some of the arcs, in the order first met
            let mut commands: Vec<(String, usize)> = Vec::new();
            for arc in arcs {
                let command = without_machine_paths(arc.summary.made_by.strip_prefix("Written by ").unwrap_or(&arc.summary.made_by));
                match commands.iter_mut().find(|(known, _)| *known == command) {
                    Some((_, count)) => *count += 1,
                    None => commands.push((command, 1)),
                }
            }
            writeln!(text, "This report was rebuilt from the points files by {}, so it has no wall time of its own.", without_machine_paths(made_by.strip_prefix("Written by ").unwrap_or(made_by)))?;
            match commands.as_slice() {
                [(command, _)] => writeln!(text, "The arcs were run by {command}.")?,
                _ => {
                    writeln!(text, "The arcs were run by these commands:\n")?;
                    for (command, count) in &commands {
                        writeln!(text, "- {command}, {count} arc(s)")?;
                    }
                    writeln!(text)?;
                }
            }
            writeln!(text, "The arcs' own times add up to {seconds:.0} s.\n")?;
        }
    }
    writeln!(text, "They ran {transients} transients, retries and longer windows included. {failed} point(s) have no value, {retried} were measured on a retry, and {rerun} ran again with a longer window.\n")?;
    Ok(())
}

fn results_table(text: &mut String, study: &Study, arcs: &[ArcResult]) -> Result<()> {
    writeln!(text, "## Results\n")?;
    writeln!(
        text,
        "Rise and fall are the victim wire's edges, and each worst is the end of its search. Each glitch peak is the largest that its search found, with the victim input held low or high, in mV and in % of the receiver's own VDD. A figure holds the histograms of the sample's delay change{}.\n",
        if study.glitch_points > 0 { " and of the glitch sample's peak at the receiver input" } else { "" }
    )?;
    writeln!(
        text,
        "| Victim | Temperature | Side inputs | Nominal delay rise / fall (ps) | Slowdown, rise | Slowdown, fall | Speedup, rise | Speedup, fall | Receiver input, input low | Receiver input, input high | Receiver output, input low | Receiver output, input high | Searches | Transients | No value | Retried | Longer window | Time (s) | Figure |"
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for arc in arcs {
        let summary = &arc.summary;
        let nominal = match &summary.calibration {
            Some(calibration) => format!("{:.2} / {:.2}", calibration.nominal_delay_ps[0], calibration.nominal_delay_ps[1]),
            None => "none".to_string(),
        };
        write!(text, "| {} | {} | {} | {nominal} |", summary.victim, temperature(summary), summary.state)?;
        for objective in [Objective::Slowdown, Objective::Speedup] {
            for edge in Edge::ALL {
                write!(text, " {} |", delay_cell(&arc.rows, worst_of_edge(&summary.searches, objective, edge)))?;
            }
        }
        for objective in GlitchObjective::ALL {
            for level in Level::ALL {
                write!(text, " {} |", glitch_cell(arc, level, objective))?;
            }
        }
        let total = summary.searches.len() + summary.supply_searches.len() + summary.glitch_searches.len();
        let finished = summary.searches.iter().chain(&summary.supply_searches).filter(|run| run.finished).count() + summary.glitch_searches.iter().filter(|run| run.finished).count();
        let searches = if total == 0 { "not run".to_string() } else { format!("{finished} of {total} finished") };
        let stem = figure_stem(study, summary);
        writeln!(text, " {searches} | {} | {} | {} | {} | {:.0} | [figure]({stem}.svg) |", summary.transients, summary.failed_points, summary.retried_points, summary.rerun_points, summary.seconds)?;
    }
    writeln!(text)?;
    Ok(())
}

fn findings(text: &mut String, study: &Study, arcs: &[ArcResult]) -> Result<()> {
    // crosstalk alone with the wires aligned
    writeln!(text, "## Crosstalk alone at zero skew\n")?;
    writeln!(
        text,
        "At nominal rails and the middle skew, where both wires cross together, the reference finds that opposite switching slows the victim and same switching speeds it up. The table gives yes where both victim edges do so, with the change of each edge.\n"
    )?;
    writeln!(text, "| Victim | Temperature | Opposite pattern slows | Same pattern speeds up |")?;
    writeln!(text, "|---|---|---|---|")?;
    for arc in arcs {
        let summary = &arc.summary;
        writeln!(text, "| {} | {} | {} | {} |", summary.victim, temperature(summary), verdict((FINDINGS[1].judge)(study, summary, &arc.rows)), verdict((FINDINGS[2].judge)(study, summary, &arc.rows)))?;
    }
    writeln!(text)?;

    // each finding judged on each arc
    writeln!(text, "## Against the reference\n")?;
    writeln!(
        text,
        "Each finding of Motivational Experiments, section 2.4.1, is judged on each arc and temperature: yes where ASAP7 confirms it, no where it does not. The reference used 90 nm predictive models at 1 V with ground levels 0 V and 0.1 V and arrival times of -200, 0 and +200 ps, so only the direction of each finding carries over. The findings are numbered as the table's columns:\n"
    )?;
    for (index, finding) in FINDINGS.iter().enumerate() {
        writeln!(text, "{}. {} ({}).", index + 1, finding.claim, finding.reference)?;
    }
    writeln!(text)?;
    write!(text, "| Victim | Temperature |")?;
    for index in 0..FINDINGS.len() {
        write!(text, " {} |", index + 1)?;
    }
    writeln!(text)?;
    writeln!(text, "|---|---|{}", "---|".repeat(FINDINGS.len()))?;
    for arc in arcs {
        write!(text, "| {} | {} |", arc.summary.victim, temperature(&arc.summary))?;
        for finding in &FINDINGS {
            let cell = match (finding.judge)(study, &arc.summary, &arc.rows) {
                Some((true, _)) => "yes",
                Some((false, _)) => "no",
                None => "not judged",
            };
            write!(text, " {cell} |")?;
        }
        writeln!(text)?;
    }
    writeln!(text)?;

    // why a cell is not judged
    let needing: Vec<String> = FINDINGS.iter().enumerate().filter(|(_, finding)| finding.supply_only).map(|(index, _)| (index + 1).to_string()).collect();
    let needing = spoken_list(&needing, "and");
    let supply_for = |summary: &ArcSummary| VictimName::parse(&summary.victim).is_some_and(|victim| study.supply_only_for(&victim));
    if arcs.iter().any(|arc| !supply_for(&arc.summary)) {
        if !study.supply_only {
            writeln!(text, "Findings {needing} rest on the search with supply noise alone, which this study does not run, so they are not judged.\n")?;
        } else {
            let victims = spoken_list(&study.supply_only_victims.iter().map(|victim| format!("`{}`", victim.label())).collect::<Vec<_>>(), "and");
            writeln!(text, "Findings {needing} rest on the search with supply noise alone, which this study runs on {victims} only, so they are not judged on the other arcs.\n")?;
        }
    }
    let unexplained = arcs.iter().any(|arc| FINDINGS.iter().any(|finding| (!finding.supply_only || supply_for(&arc.summary)) && (finding.judge)(study, &arc.summary, &arc.rows).is_none()));
    if unexplained {
        writeln!(text, "A cell that is otherwise not judged lacks the points it needs, such as a nominal point without a value or an arc that stopped.\n")?;
    }
    Ok(())
}

fn arc_causes(text: &mut String, study: &Study, arc: &ArcResult) -> Result<()> {
    let summary = &arc.summary;
    let space = study.space();
    writeln!(text, "### {}\n", arc_name(summary))?;
    let Some(calibration) = &summary.calibration else {
        writeln!(text, "The arc stopped before its calibration finished: {}\n", summary.stopped.as_deref().unwrap_or("no reason was recorded"))?;
        return Ok(());
    };
    let (first, last) = space.span_ends();
    let skew_at = |index: usize| calibration.skews_ps.get(index).copied().unwrap_or(f64::NAN);
    let stem = figure_stem(study, summary);
    let sides = if summary.state == "(no side inputs)" { "The arc has no side inputs".to_string() } else { format!("Side inputs {}", summary.state) };
    writeln!(
        text,
        "{sides}, corner `{}`. The victim wire takes {:.2} ps rising and {:.2} ps falling from 10 % to 90 %, so the span runs from {:+.2} ps to {:+.2} ps and a search can reach from {:+.2} ps to {:+.2} ps. The figure is [{stem}.svg]({stem}.svg), and its histograms are also in [{stem}.txt]({stem}.txt).\n",
        summary.corner,
        calibration.wire_transition_ps[0],
        calibration.wire_transition_ps[1],
        skew_at(first),
        skew_at(last),
        skew_at(0),
        skew_at(space.total_skews() - 1)
    )?;
    if let Some(reason) = &summary.stopped {
        writeln!(text, "The arc stopped before its last part: {reason}\n")?;
    }

    // worst delay changes
    writeln!(text, "| Worst | Change | Input pattern | Wire edges (victim, aggressor) | Skew | Rails | Search |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    let mut notes = Vec::new();
    for (searches, scope) in [(&summary.searches, ""), (&summary.supply_searches, ", supply noise alone")] {
        if scope.is_empty() || !searches.is_empty() {
            for objective in [Objective::Slowdown, Objective::Speedup] {
                for edge in Edge::ALL {
                    let name = format!("{}, {}{scope}", objective.name(), edge.name());
                    let Some((run, _)) = worst_of_edge(searches, objective, edge) else {
                        writeln!(text, "| {name} | not searched | | | | | |")?;
                        continue;
                    };
                    let point = &run.end;
                    writeln!(
                        text,
                        "| {name} | {} | {} | {} | {} | {} | {} |",
                        delay_cell(&arc.rows, Some((run, true))),
                        reference_pattern(point, summary.inverting),
                        wire_edges(point),
                        skew_text(&space, &calibration.skews_ps, point),
                        point_rails(study, point),
                        state_text(run)
                    )?;
                    if scope.is_empty()
                        && let Some((row, change_ps)) = worse_row(&arc.rows, run)
                    {
                        notes.push(format!(
                            "The points file holds a worse {} on the {} edge than the search's end: {change_ps:+.2} ps in part `{}` at {}, {} {}.",
                            objective.name(),
                            edge.name(),
                            row.part,
                            wire_edges(&row.point),
                            skew_text(&space, &calibration.skews_ps, &row.point),
                            point_rails(study, &row.point)
                        ));
                    }
                }
            }
        }
    }
    writeln!(text)?;

    // largest glitches
    if summary.glitch {
        writeln!(text, "| Largest glitch | Victim input | Peak | Aggressor wire | Rails | Search |")?;
        writeln!(text, "|---|---|---|---|---|---|")?;
        for objective in GlitchObjective::ALL {
            for level in Level::ALL {
                let (largest_row, cells) = match largest_glitch(&summary.glitch_searches, level, objective) {
                    Some((run, _)) => {
                        let row = glitch_row_at(&arc.glitch, &run.end);
                        (glitch::largest(&arc.glitch, level, objective), format!("{} | {} | {} | {}", peak_text(row, run.value, objective), run.end.aggressor.name(), rails_text(study, &run.end.vdd, &run.end.ground), state_text(run)))
                    }
                    None => match glitch::largest(&arc.glitch, level, objective) {
                        Some(row) => (None, format!("{} | {} | {} | not searched, largest measured", peak_text(Some(row), row.peak_mv(objective).unwrap_or(f64::NAN), objective), row.point.aggressor.name(), rails_text(study, &row.point.vdd, &row.point.ground))),
                        None => (None, "no value | | | not searched".to_string()),
                    },
                };
                writeln!(text, "| {} | {} | {cells} |", objective.name(), level.name())?;

                // a point off the search's path can peak higher, for instance on the other peak's search
                if let (Some(row), Some((run, _))) = (largest_row, largest_glitch(&summary.glitch_searches, level, objective))
                    && let Some(peak) = row.peak_mv(objective)
                    && peak > run.value + FILE_ROUNDING
                {
                    notes.push(format!(
                        "The glitch points file holds a larger {} peak with the victim input {} than the search's end: {peak:.1} mV in part `{}` with the aggressor wire {}, {}.",
                        objective.name(),
                        level.name(),
                        row.part,
                        row.point.aggressor.name(),
                        rails_text(study, &row.point.vdd, &row.point.ground)
                    ));
                }
            }
        }
        writeln!(text)?;
    }
    for note in notes {
        writeln!(text, "{note}\n")?;
    }

    // neighbours without a value and rail checks
    for run in summary.searches.iter().chain(&summary.supply_searches) {
        for (point, reason) in &run.failed {
            writeln!(text, "The {} search on the {} edge met a neighbour without a value at {} {}, {}: {reason}\n", run.objective.name(), run.start.edge.name(), wire_edges(point), skew_text(&space, &calibration.skews_ps, point), point_rails(study, point))?;
        }
    }
    for run in &summary.glitch_searches {
        for (point, reason) in &run.failed {
            writeln!(text, "The {} glitch search with the victim input {} met a neighbour without a value with the aggressor wire {}, {}: {reason}\n", run.objective.name(), run.start.level.name(), point.aggressor.name(), rails_text(study, &point.vdd, &point.ground))?;
        }
    }
    for check in &summary.rail_checks {
        let sweep = match check.sweep_worst {
            Some((point, value)) => format!("{value:+.2} ps at {}", point_rails(study, &point)),
            None => "none".to_string(),
        };
        writeln!(
            text,
            "Rail check ({}): all {} rail vectors at the search's worst edge, pattern and skew. The sweep's worst is {sweep}, against the search's {:+.2} ps, with {} vector(s) worse and {} failed. {}\n",
            check.objective.name(),
            check.vectors,
            check.search_worst.1,
            check.worse.len(),
            check.failed.len(),
            if check.passed() { "It passed." } else { "It FAILED." }
        )?;
    }
    Ok(())
}

fn point_lists(text: &mut String, study: &Study, arcs: &[ArcResult]) -> Result<()> {
    let space = study.space();

    // points without a value
    writeln!(text, "## Points without a value\n")?;
    let failed: usize = arcs.iter().map(|arc| report::failed_rows(&arc.rows).len() + arc.glitch.iter().filter(|row| matches!(row.outcome, GlitchOutcome::Failed { .. })).count()).sum();
    if failed == 0 {
        writeln!(text, "Every point has a value.\n")?;
    } else {
        writeln!(text, "{failed} point(s) failed every rung and have no value:\n")?;
        for arc in arcs {
            let skews = arc.summary.calibration.as_ref().map(|calibration| calibration.skews_ps.as_slice()).unwrap_or(&[]);
            for row in report::failed_rows(&arc.rows) {
                if let Outcome::Failed { reason } = &row.outcome {
                    writeln!(text, "- {}, {}: {} {}, {}: {reason}", arc_name(&arc.summary), row.part, wire_edges(&row.point), skew_text(&space, skews, &row.point), point_rails(study, &row.point))?;
                }
            }
            for row in &arc.glitch {
                if let GlitchOutcome::Failed { reason } = &row.outcome {
                    writeln!(text, "- {}, {}: victim input {}, aggressor wire {}, {}: {reason}", arc_name(&arc.summary), row.part, row.point.level.name(), row.point.aggressor.name(), rails_text(study, &row.point.vdd, &row.point.ground))?;
                }
            }
        }
        writeln!(text)?;
    }

    // several crossings
    writeln!(text, "## Several output crossings\n")?;
    let flagged: usize = arcs.iter().map(|arc| report::flagged_rows(&arc.rows).len()).sum();
    if flagged == 0 {
        writeln!(text, "No measured point had a receiver output that crossed its threshold more than once.\n")?;
    } else {
        writeln!(
            text,
            "{flagged} measured point(s) had a receiver output that crossed its threshold more than once, and their delay runs to the last crossing. At most {FLAGGED_SHOWN} are listed for each arc, and the points file flags every one.\n"
        )?;
        for arc in arcs {
            let rows = report::flagged_rows(&arc.rows);
            let skews = arc.summary.calibration.as_ref().map(|calibration| calibration.skews_ps.as_slice()).unwrap_or(&[]);
            for row in rows.iter().take(FLAGGED_SHOWN) {
                if let Outcome::Measured { change_ps, crossings, .. } = row.outcome {
                    writeln!(text, "- {}, {}: {} {}, {}: {change_ps:+.2} ps, {crossings} crossings", arc_name(&arc.summary), row.part, wire_edges(&row.point), skew_text(&space, skews, &row.point), point_rails(study, &row.point))?;
                }
            }
            if rows.len() > FLAGGED_SHOWN {
                writeln!(text, "- {}: {} more", arc_name(&arc.summary), rows.len() - FLAGGED_SHOWN)?;
            }
        }
        writeln!(text)?;
    }

    // faults
    writeln!(text, "## Faults\n")?;
    let faults: Vec<String> = arcs.iter().flat_map(|arc| arc.summary.faults().into_iter().map(|fault| format!("- {}: {fault}", arc_name(&arc.summary)))).collect();
    if faults.is_empty() {
        writeln!(text, "Every search finished, and no arc stopped.")?;
    } else {
        writeln!(text, "These arcs stopped early, or hold an unfinished search or a failed rail check:\n")?;
        for fault in faults {
            writeln!(text, "{fault}")?;
        }
    }
    Ok(())
}

fn worst_text(worst: Worst, studied: bool) -> String {
    match worst {
        Some((value, true)) => format!("{value:+.2} ps"),
        Some((value, false)) => format!("{value:+.2} ps, UNFINISHED"),
        None if studied => "not searched".to_string(),
        None => "not studied".to_string(),
    }
}

fn record_maker(made_by: &str) -> String {
    let maker = made_by.strip_prefix("Generated by ").unwrap_or(made_by);
    without_machine_paths(maker.strip_suffix("; do not edit").unwrap_or(maker))
}

fn states_section(text: &mut String, study: &Study, pins: &[PinStates]) -> Result<()> {
    if pins.is_empty() {
        return Ok(());
    }
    writeln!(text, "## Side states\n")?;
    writeln!(
        text,
        "Each pin below was studied in two or more of its sensitising states, each as an arc of its own. The group without `when` of PRONG's own library holds the slowest state at every table point. For each temperature and victim edge, the state that it carries at the table point nearest the study's load and input slew is set against the states with the worst slowdown and the worst speedup. The victim wire's edge is the output edge of the victim driver, so a rising victim is judged on `cell_rise` and a falling one on `cell_fall`. The slowest state can differ between the edges, so each edge is judged on its own.\n"
    )?;
    writeln!(
        text,
        "The load on the victim driver is the wire ({} um of {}), the {} coupling capacitors of {} fF counted to ground, and the input pin of the receiver, the larger of its rise and fall capacitance. The table point is the nearest index on each axis of the pin's own grid, for the study's input slew of {} ps. A worst is the end of its search, and no verdict is given where a state was not studied or its search is unfinished.\n",
        study.wire_length_um,
        study.wire_layer,
        super::states::COUPLING_CAPACITORS,
        study.coupling_ff,
        study.input_slew_ps
    )?;
    for pin in pins {
        writeln!(text, "### {} pin {} at {} C\n", pin.cell, pin.pin, pin.temp)?;
        writeln!(
            text,
            "The victim driver sees {:.3} fF at `{}`: {:.3} fF of wire, {:.3} fF of coupling and {:.3} fF at the input of {}. The nearest table point is {} ps (index_1 position {}) and {} fF (index_2 position {}). The tables are read from `{}`, made by {}, and the receiver's capacitance from `{}`.\n",
            pin.load.total_ff(),
            pin.corner,
            pin.load.wire_ff,
            pin.load.coupling_ff,
            pin.load.receiver_ff,
            pin.receiver,
            pin.point.slew_ps,
            pin.point.slew_index,
            pin.point.load_ff,
            pin.point.load_index,
            pin.record.display(),
            record_maker(&pin.made_by),
            pin.receiver_record.display()
        )?;

        // each state's worsts and delays
        writeln!(text, "| State | Arc | Slowdown, rise | Speedup, rise | Slowdown, fall | Speedup, fall | cell_rise (ps) | cell_fall (ps) |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|")?;
        for row in &pin.states {
            let studied = row.victim.is_some();
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {:.2} | {:.2} |",
                row.when,
                row.victim.as_deref().unwrap_or("none"),
                worst_text(row.worst[0][0], studied),
                worst_text(row.worst[1][0], studied),
                worst_text(row.worst[0][1], studied),
                worst_text(row.worst[1][1], studied),
                row.delay_ps[0],
                row.delay_ps[1]
            )?;
        }
        writeln!(text)?;

        // verdict per edge
        writeln!(text, "| Victim edge | Carried by the group without `when` | Worst slowdown | Carried state slows most | Worst speedup | Carried state speeds up most |")?;
        writeln!(text, "|---|---|---|---|---|---|")?;
        for edge in &pin.edges {
            let carried = &pin.states[edge.carried];
            let column = if edge.edge == Edge::Rise { 0 } else { 1 };
            let judged = |found: &std::result::Result<usize, String>| match found {
                Ok(index) => (pin.states[*index].when.clone(), if *index == edge.carried { "yes".to_string() } else { "no".to_string() }),
                Err(reason) => ("none".to_string(), format!("not judged ({reason})")),
            };
            let (slowest, slows) = judged(&edge.slowdown);
            let (fastest, speeds) = judged(&edge.speedup);
            writeln!(text, "| {} | {} ({:.2} ps) | {slowest} | {slows} | {fastest} | {speeds} |", edge.edge.name(), carried.when, carried.delay_ps[column])?;
        }
        writeln!(text)?;
    }
    Ok(())
}

/// Write each arc's figure and table and the study's Markdown report into `dir`.
pub fn write_report(dir: &Path, study: &Study, arcs: &[ArcResult], made_by: &str, wall_seconds: Option<f64>, states: &[PinStates]) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    let made_by = without_machine_paths(made_by);
    let mut written = Vec::new();
    let mut text = String::new();

    // title, design and run
    writeln!(text, "# Coupled-path study `{}`\n", study.name)?;
    writeln!(text, "{made_by}. Do not edit; run the command again.\n")?;
    design(&mut text, study)?;
    run_figures(&mut text, arcs, &made_by, wall_seconds)?;

    // tables over every arc
    results_table(&mut text, study, arcs)?;
    states_section(&mut text, study, states)?;
    findings(&mut text, study, arcs)?;

    // each arc's causes and figure
    writeln!(text, "## Causes of the worst cases\n")?;
    writeln!(text, "For each arc and temperature, the first table gives the point at the end of each delay search{}. Rails are listed for stages 1 to 4.\n", if study.glitch_points > 0 { ", and the second the point at the end of each glitch search" } else { "" })?;
    for arc in arcs {
        arc_causes(&mut text, study, arc)?;
        written.extend(write_figure(dir, study, arc, &made_by)?);
    }

    point_lists(&mut text, study, arcs)?;
    let path = dir.join(format!("{}.md", study.name));
    write(&path, &text)?;
    written.push(path);
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::sweep::Calibration;

    fn study() -> Study {
        Study::parse(include_str!("../../studies/ci.toml"), Path::new("studies/ci.toml")).unwrap()
    }

    fn point(edge: Edge, pattern: Pattern, skew: usize) -> Point {
        Point { edge, pattern, skew, vdd: [1; 4], ground: [0; 4] }
    }

    fn search(objective: Objective, edge: Edge, change_ps: f64, finished: bool) -> SearchRun {
        let end = point(edge, Pattern::Opposite, 8);
        SearchRun { objective, start: end, end, value: change_ps, passes: 2, finished, limit_reached: !finished, failed: Vec::new() }
    }

    fn glitch_point(level: Level, aggressor: Edge) -> GlitchPoint {
        GlitchPoint { level, aggressor, vdd: [1; 4], ground: [0; 4] }
    }

    fn glitch_search(objective: GlitchObjective, level: Level, peak_mv: f64) -> GlitchSearch {
        let end = glitch_point(level, Edge::Rise);
        SearchRun { objective, start: end, end, value: peak_mv, passes: 3, finished: true, limit_reached: false, failed: Vec::new() }
    }

    fn glitch_row(part: &str, level: Level, aggressor: Edge, input_mv: f64, output_mv: f64) -> GlitchRow {
        let share = |mv: f64| glitch::share_pct(mv, 0.7);
        GlitchRow { part: part.into(), point: glitch_point(level, aggressor), outcome: GlitchOutcome::Measured { input_mv, input_pct: share(input_mv), output_mv, output_pct: share(output_mv), rung: 0, reruns: 0 } }
    }

    fn arc(rows_at_middle: [(Edge, Pattern, f64); 4]) -> ArcResult {
        let study = study();
        let calibration = Calibration { nominal_delay_ps: [70.0, 72.0], wire_cross_ps: [30.0, 31.0], wire_transition_ps: [20.0, 21.0], aggressor_cross_ps: [30.0, 31.0], output_tail_ps: [15.0, 16.0], skews_ps: study.skews_ps(20.0), settle_ps: 50.0, margin_ps: 72.0, fixed_victim_start_ps: 50.0, fixed_window_ps: 400.0 };
        let middle = study.space().middle_skew();
        let rows = rows_at_middle
            .iter()
            .map(|&(edge, pattern, change_ps)| Row { part: "nominal".into(), point: point(edge, pattern, middle), outcome: Outcome::Measured { delay_ps: 70.0 + change_ps, change_ps, change_pct: change_ps / 0.7, crossings: 1, rung: 0, reruns: 0 } })
            .collect();
        let summary = ArcSummary { calibration: Some(calibration), vdd: 0.7, ..ArcSummary::new("made by a test", "BUFx4_ASAP7_75t_R:A", "tt_hot", 125.0, "(no side inputs)", false) };
        ArcResult { summary, rows, glitch: Vec::new() }
    }

    #[test]
    fn worst_per_edge_in_either_order() {
        for objective in [Objective::Slowdown, Objective::Speedup] {
            let (small, large) = (search(objective, Edge::Fall, -3.0, true), search(objective, Edge::Fall, 7.0, false));
            let other_edge = search(objective, Edge::Rise, if objective == Objective::Slowdown { 50.0 } else { -50.0 }, true);
            let expected = if objective == Objective::Slowdown { 7.0 } else { -3.0 };
            for runs in [vec![small.clone(), large.clone(), other_edge.clone()], vec![other_edge.clone(), large.clone(), small.clone()]] {
                let (worst, finished) = worst_of_edge(&runs, objective, Edge::Fall).unwrap();
                println!("document: worst {} on the fall edge of {:?} is {}", objective.name(), runs.iter().map(|run| run.value).collect::<Vec<_>>(), worst.value);
                assert_eq!(worst.value, expected);
                assert!(!finished);
                assert_eq!(worst_of_edge(&runs, objective, Edge::Rise).unwrap().0.value, other_edge.value);
                assert_eq!(worst_in(&runs, objective).unwrap().0.value, other_edge.value);
            }
        }
        assert!(worst_of_edge(&[search(Objective::Speedup, Edge::Rise, -1.0, true)], Objective::Slowdown, Edge::Rise).is_none());
    }

    #[test]
    fn skews_past_the_span_are_named() {
        let study = study();
        let space = study.space();
        let skews = study.skews_ps(20.0);
        for (index, expected) in [(8, "+0.0 ps"), (12, "+20.0 ps"), (13, "+25.0 ps (past the span)"), (3, "-25.0 ps (past the span)"), (16, "+40.0 ps (at the search's limit, twice the span)"), (0, "-40.0 ps (at the search's limit, twice the span)")] {
            let text = skew_text(&space, &skews, &point(Edge::Rise, Pattern::Same, index));
            println!("document: skew index {index} reads '{text}'");
            assert_eq!(text, expected);
        }
        assert_eq!(skew_text(&space, &skews, &point(Edge::Rise, Pattern::QuietHigh, 8)), "-");
    }

    #[test]
    fn largest_glitch_per_level_in_either_order() {
        for objective in GlitchObjective::ALL {
            for level in Level::ALL {
                let other = if level == Level::Low { Level::High } else { Level::Low };
                let (small, large, elsewhere) = (glitch_search(objective, level, 40.0), glitch_search(objective, level, 90.0), glitch_search(objective, other, 400.0));
                let other_objective = SearchRun { objective: if objective == GlitchObjective::Input { GlitchObjective::Output } else { GlitchObjective::Input }, ..glitch_search(objective, level, 500.0) };
                for runs in [vec![small.clone(), large.clone(), elsewhere.clone(), other_objective.clone()], vec![other_objective.clone(), elsewhere.clone(), large.clone(), small.clone()]] {
                    let (found, finished) = largest_glitch(&runs, level, objective).unwrap();
                    println!("document: largest {} peak with the input {} of {:?} is {} mV", objective.name(), level.name(), runs.iter().map(|run| run.value).collect::<Vec<_>>(), found.value);
                    assert_eq!(found.value, 90.0);
                    assert!(finished);
                }
            }
        }
        assert!(largest_glitch(&[], Level::Low, GlitchObjective::Input).is_none());
    }

    #[test]
    fn aligned_findings_turn_on_the_sign() {
        let judge = |rows: [(Edge, Pattern, f64); 4]| {
            let arc = arc(rows);
            ((FINDINGS[1].judge)(&study(), &arc.summary, &arc.rows).unwrap().0, (FINDINGS[2].judge)(&study(), &arc.summary, &arc.rows).unwrap().0)
        };
        println!("document: aligned findings just right and just past the sign");
        let just_right = [(Edge::Rise, Pattern::Opposite, 0.01), (Edge::Fall, Pattern::Opposite, 0.01), (Edge::Rise, Pattern::Same, -0.01), (Edge::Fall, Pattern::Same, -0.01)];
        assert_eq!(judge(just_right), (true, true));
        let just_past = [(Edge::Rise, Pattern::Opposite, 0.01), (Edge::Fall, Pattern::Opposite, 0.0), (Edge::Rise, Pattern::Same, 0.0), (Edge::Fall, Pattern::Same, -0.01)];
        assert_eq!(judge(just_past), (false, false));

        // one edge alone is not judged
        let mut one_edge = arc(just_right);
        one_edge.rows.retain(|row| row.point.edge == Edge::Rise);
        assert!((FINDINGS[1].judge)(&study(), &one_edge.summary, &one_edge.rows).is_none());
    }

    #[test]
    fn reference_pattern_follows_the_inputs() {
        println!("document: reference patterns of plain and inverting victims");
        let rising_opposite = point(Edge::Rise, Pattern::Opposite, 8);
        assert_eq!(reference_pattern(&rising_opposite, false), "{01 10}");
        // an inverting victim falls at its input for a rising wire
        assert_eq!(reference_pattern(&rising_opposite, true), "{10 10}");
        assert_eq!(reference_pattern(&point(Edge::Fall, Pattern::QuietHigh, 8), false), "{10 11}");
    }

    #[test]
    fn machine_paths_are_cut() {
        let text = without_machine_paths("Written by `/srv/prong/target/release/prong noise --study studies/ci.toml --report /srv/ci_report --x=/srv/y/` (PRONG 0.1.0)");
        println!("document: {text}");
        assert_eq!(text, "Written by `.../prong noise --study studies/ci.toml --report .../ci_report --x=.../y` (PRONG 0.1.0)");
    }

    #[test]
    fn report_names_every_arc_and_its_files() {
        let study = study();
        let mut arc = arc([(Edge::Rise, Pattern::Opposite, 4.0), (Edge::Fall, Pattern::Opposite, 3.0), (Edge::Rise, Pattern::Same, -4.0), (Edge::Fall, Pattern::Same, -3.5)]);
        let mut past = search(Objective::Slowdown, Edge::Rise, 4.0, true);
        past.end.skew = 13;
        arc.rows.push(Row { part: "search_slowdown".into(), point: past.end, outcome: Outcome::Measured { delay_ps: 74.0, change_ps: 4.0, change_pct: 5.71, crossings: 1, rung: 0, reruns: 0 } });
        let mut unfinished = search(Objective::Speedup, Edge::Fall, -4.0, false);
        unfinished.start.skew = 7;
        unfinished.end.skew = 7;
        arc.summary.searches = vec![past, unfinished];
        arc.summary.made_by = "Written by `prong noise --study studies/ci.toml --report /srv/somewhere` (PRONG 0.1.0, commit 1a2b3c)".into();
        arc.rows.push(Row { part: "sample".into(), point: point(Edge::Fall, Pattern::QuietLow, 8), outcome: Outcome::Failed { reason: "Transient op failed".into() } });
        arc.rows.push(Row { part: "sample".into(), point: point(Edge::Rise, Pattern::Same, 4), outcome: Outcome::Measured { delay_ps: 68.0, change_ps: -2.0, change_pct: -2.86, crossings: 2, rung: 1, reruns: 0 } });

        // glitch rows of one level only, so the other level's panel has no values
        arc.summary.glitch = true;
        arc.summary.glitch_searches = vec![glitch_search(GlitchObjective::Input, Level::Low, 60.0)];
        arc.glitch = vec![glitch_row("glitch_sample", Level::Low, Edge::Rise, 60.0, 2.0), glitch_row("glitch_sample", Level::Low, Edge::Fall, 80.0, 3.0)];

        let dir = std::env::temp_dir().join(format!("prong-document-{}", std::process::id()));
        let written = write_report(&dir, &study, std::slice::from_ref(&arc), "Written by `prong noise --report-only` (a test)", None, &[]).unwrap();
        let text = std::fs::read_to_string(dir.join("ci.md")).unwrap();
        println!("document: wrote {}", written.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", "));
        assert_eq!(written.len(), 3);

        // run figures, worsts and causes
        println!("document: run figures, worsts and causes");
        assert!(text.contains("rebuilt from the points files by `prong noise --report-only` (a test)"), "{text}");
        assert!(text.contains("The arcs were run by `prong noise --study studies/ci.toml --report .../somewhere` (PRONG 0.1.0, commit 1a2b3c)"), "{text}");
        assert!(!text.contains("/srv/"));
        assert!(text.contains("| BUFx4_ASAP7_75t_R:A | 125 C | (no side inputs) | 70.00 / 72.00 | +4.00 ps (+5.7 %) | not searched | not searched | -4.00 ps (no row in the points file), UNFINISHED |"), "{text}");
        assert!(text.contains("| 60.0 mV (8.57 %) | no value | 3.0 mV (0.43 %), not searched | no value |"), "{text}");
        assert!(text.contains("| receiver output | low | 3.0 mV (0.43 %) | fall | VDD 1 1 1 1 / ground 0 0 0 0 | not searched, largest measured |"), "{text}");
        assert!(text.contains("| slowdown, rise | +4.00 ps (+5.7 %) | {01 10} | rise, fall | +25.0 ps (past the span) |"), "{text}");
        assert!(text.contains("| speedup, fall | -4.00 ps (no row in the points file) |") && text.contains("UNFINISHED, 2 passes, pass limit reached"), "{text}");
        assert!(text.contains("larger receiver input peak with the victim input low than the search's end: 80.0 mV"), "{text}");
        assert!(text.contains("| yes (rise +5.71 %, fall +4.29 %) | yes (rise -5.71 %, fall -5.00 %) |"), "{text}");

        assert!(text.contains("| BUFx4_ASAP7_75t_R:A | 125 C | yes | yes | yes | not judged | not judged | not judged | not judged | no | no |"), "{text}");
        assert!(text.contains("A cell that is otherwise not judged lacks the points it needs") && !text.contains("so they are not judged on the other arcs"), "{text}");

        // point lists and faults
        println!("document: point lists and faults");
        assert!(text.contains("1 point(s) failed every rung"));
        assert!(text.contains("sample: fall, held low -, VDD 1 1 1 1 / ground 0 0 0 0: Transient op failed"), "{text}");
        assert!(text.contains("1 measured point(s) had a receiver output that crossed"));
        assert!(text.contains("speedup search from fall opposite skew 7"), "{text}");

        // figure and table, named in the report
        println!("document: figure files");
        let stem = "ci_BUFx4_ASAP7_75t_R_A_tt_hot";
        for extension in ["svg", "txt"] {
            assert!(dir.join(format!("{stem}.{extension}")).is_file());
            assert!(text.contains(&format!("({stem}.{extension})")), "{text}");
        }
        let svg = std::fs::read_to_string(dir.join(format!("{stem}.svg"))).unwrap();
        assert_eq!(svg.matches(r#"<g class="panel">"#).count(), 4);
        assert_eq!(svg.matches(">no values<").count(), 2);
        let table = std::fs::read_to_string(dir.join(format!("{stem}.txt"))).unwrap();
        assert_eq!(table.matches("No values.").count(), 2);

        // a second study in the same folder leaves the first study's files alone
        println!("document: a second study beside the first");
        let first = std::fs::read_to_string(dir.join(format!("{stem}.txt"))).unwrap();
        let probe = Study { name: "probe".into(), glitch_points: 0, ..study.clone() };
        let mut other = arc.clone();
        other.rows.push(Row { part: "sample".into(), point: point(Edge::Fall, Pattern::Same, 12), outcome: Outcome::Measured { delay_ps: 60.0, change_ps: -12.0, change_pct: -16.7, crossings: 1, rung: 0, reruns: 0 } });
        write_report(&dir, &probe, &[other], "made by a test", Some(12.0), &[]).unwrap();
        assert_eq!(std::fs::read_to_string(dir.join(format!("{stem}.txt"))).unwrap(), first);
        let probe_svg = std::fs::read_to_string(dir.join("probe_BUFx4_ASAP7_75t_R_A_tt_hot.svg")).unwrap();
        assert_eq!(probe_svg.matches(r#"<g class="panel">"#).count(), 2);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn figure_stem_spells_a_side_state() {
        let study = study();
        let summary = ArcSummary::new("test", "XOR2xp5_ASAP7_75t_R:A:!B", "tt_cold", -40.0, "!B", false);
        println!("document: stem of {}", summary.victim);
        assert_eq!(figure_stem(&study, &summary), "ci_XOR2xp5_ASAP7_75t_R_A_notB_tt_cold");
    }

    #[test]
    fn states_section_gives_each_edge_its_verdict() {
        use crate::noise::states::{EdgeStates, StateRow, StudyLoad, TablePoint};
        let study = study();
        let arc = arc([(Edge::Rise, Pattern::Opposite, 4.0), (Edge::Fall, Pattern::Opposite, 3.0), (Edge::Rise, Pattern::Same, -4.0), (Edge::Fall, Pattern::Same, -3.5)]);
        let row = |when: &str, worst: [[Worst; 2]; 2], delay_ps: [f64; 2]| StateRow { when: when.into(), victim: Some(format!("MAJx2_ASAP7_75t_R:B:{when}")), worst, delay_ps };
        let pin = PinStates {
            cell: "MAJx2_ASAP7_75t_R".into(),
            pin: "B".into(),
            corner: "tt_hot".into(),
            temp: 125.0,
            record: PathBuf::from("build/runs/tt_hot/MAJx2_ASAP7_75t_R/model.json"),
            made_by: "Generated by `/srv/prong/target/release/prong characterise --cells MAJx2_ASAP7_75t_R --corners tt_hot --session-only` (PRONG 0.1.0, commit 1a2b3c); do not edit".into(),
            receiver: "BUFx4_ASAP7_75t_R".into(),
            receiver_record: PathBuf::from("build/runs/tt_hot/BUFx4_ASAP7_75t_R/model.json"),
            load: StudyLoad { wire_ff: 3.69084, coupling_ff: 2.0, receiver_ff: 0.62 },
            slew_ps: 20.0,
            point: TablePoint { slew_index: 2, slew_ps: 20.0, load_index: 2, load_ff: 5.76 },
            states: vec![
                row("(A * !C)", [[Some((12.0, true)), Some((9.0, true))], [Some((-4.0, true)), Some((-7.0, false))]], [52.0, 42.0]),
                row("(!A * C)", [[Some((10.0, true)), Some((11.0, true))], [Some((-5.0, true)), Some((-6.0, true))]], [51.0, 43.0]),
            ],
            edges: vec![
                EdgeStates { edge: Edge::Rise, carried: 0, slowdown: Ok(0), speedup: Ok(1) },
                EdgeStates { edge: Edge::Fall, carried: 1, slowdown: Ok(1), speedup: Err("the speedup search of state (A * !C) is unfinished".into()) },
            ],
        };
        let dir = std::env::temp_dir().join(format!("prong-document-states-{}", std::process::id()));
        write_report(&dir, &study, std::slice::from_ref(&arc), "made by a test", Some(1.0), std::slice::from_ref(&pin)).unwrap();
        let text = std::fs::read_to_string(dir.join("ci.md")).unwrap();
        println!("document: states section of MAJx2_ASAP7_75t_R pin B");
        assert!(text.contains("## Side states") && text.contains("### MAJx2_ASAP7_75t_R pin B at 125 C"), "{text}");
        assert!(text.contains("The victim driver sees 6.311 fF at `tt_hot`: 3.691 fF of wire, 2.000 fF of coupling and 0.620 fF at the input of BUFx4_ASAP7_75t_R. The nearest table point is 20 ps (index_1 position 2) and 5.76 fF (index_2 position 2)."), "{text}");
        assert!(text.contains("made by `.../prong characterise --cells MAJx2_ASAP7_75t_R --corners tt_hot --session-only` (PRONG 0.1.0, commit 1a2b3c)"), "{text}");
        assert!(text.contains("| (A * !C) | MAJx2_ASAP7_75t_R:B:(A * !C) | +12.00 ps | -4.00 ps | +9.00 ps | -7.00 ps, UNFINISHED | 52.00 | 42.00 |"), "{text}");
        assert!(text.contains("| rise | (A * !C) (52.00 ps) | (A * !C) | yes | (!A * C) | no |"), "{text}");
        assert!(text.contains("| fall | (!A * C) (43.00 ps) | (!A * C) | yes | none | not judged (the speedup search of state (A * !C) is unfinished) |"), "{text}");

        // no section without two states of a pin
        write_report(&dir, &study, std::slice::from_ref(&arc), "made by a test", Some(1.0), &[]).unwrap();
        assert!(!std::fs::read_to_string(dir.join("ci.md")).unwrap().contains("## Side states"));
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
