// Study report

use super::points::{Outcome, Row};
use super::report::{self, Histogram};
use super::search::{Objective, SearchRun};
use super::study::Study;
use super::sweep::ArcSummary;
use super::{Edge, Pattern, Point};
use anyhow::{Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Bins of a histogram at most.
pub const MAX_BINS: usize = 24;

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

pub fn rails_text(study: &Study, point: &Point) -> String {
    let vdd: Vec<String> = point.vdd.iter().map(|&level| format!("{}", study.vdd[level])).collect();
    let ground: Vec<String> = point.ground.iter().map(|&level| format!("{}", study.ground[level])).collect();
    format!("VDD {} / ground {}", vdd.join(" "), ground.join(" "))
}

fn row_at<'a>(rows: &'a [Row], point: &Point) -> Option<&'a Row> {
    rows.iter().find(|row| row.point == *point)
}

fn measured(row: &Row) -> Option<(f64, f64, f64)> {
    match row.outcome {
        Outcome::Measured { delay_ps, change_ps, change_pct, .. } => Some((delay_ps, change_ps, change_pct)),
        Outcome::Failed { .. } => None,
    }
}

/// The worst end point of an objective's searches, and whether every one of them finished.
pub fn worst_search(summary: &ArcSummary, objective: Objective) -> Option<(&SearchRun, bool)> {
    worst_in(&summary.searches, objective)
}

pub fn worst_in(searches: &[SearchRun], objective: Objective) -> Option<(&SearchRun, bool)> {
    let runs: Vec<&SearchRun> = searches.iter().filter(|run| run.objective == objective).collect();
    let mut best: Option<&SearchRun> = None;
    for run in &runs {
        if best.is_none_or(|held| objective.worse(run.value, held.value)) {
            best = Some(run);
        }
    }
    best.map(|run| (run, runs.iter().all(|run| run.finished)))
}

fn temperature(summary: &ArcSummary) -> String {
    format!("{} C", summary.temp)
}

fn skew_text(calibration_skews: &[f64], point: &Point) -> String {
    if point.pattern.is_quiet() {
        return "-".to_string();
    }
    let end = if point.skew == 0 || point.skew + 1 == calibration_skews.len() { " (end of the range)" } else { "" };
    format!("{:+.1} ps{end}", calibration_skews[point.skew])
}

/// Findings of the reference's Tables 2.1 to 2.4, each judged on one arc at one temperature.
pub struct Finding {
    pub claim: &'static str,
    pub reference: &'static str,
    pub judge: fn(&Study, &ArcSummary, &[Row]) -> Option<(bool, String)>,
}

fn nominal_rows<'a>(rows: &'a [Row]) -> Vec<&'a Row> {
    rows.iter().filter(|row| row.part == "nominal").collect()
}

fn aligned(summary: &ArcSummary, rows: &[Row], pattern: Pattern) -> Vec<(Edge, f64)> {
    let Some(calibration) = &summary.calibration else { return Vec::new() };
    let middle = calibration.skews_ps.len() / 2;
    nominal_rows(rows)
        .into_iter()
        .filter(|row| row.point.pattern == pattern && row.point.skew == middle)
        .filter_map(|row| measured(row).map(|(_, _, pct)| (row.point.edge, pct)))
        .collect()
}

fn percent_list(values: &[(Edge, f64)]) -> String {
    values.iter().map(|(edge, pct)| format!("{} {:+.2} %", edge.name(), pct)).collect::<Vec<_>>().join(", ")
}

pub const FINDINGS: [Finding; 9] = [
    Finding {
        claim: "Opposite-direction switching gives the largest slowdown from crosstalk alone",
        reference: "Table 2.1: {01 10} -7.60 %, {10 01} -5.07 % at 0 ps",
        judge: |_, _, rows| {
            let nominal = nominal_rows(rows);
            let worst = report::worst_slowdown(&nominal.into_iter().cloned().collect::<Vec<_>>()).cloned()?;
            let (_, _, pct) = measured(&worst)?;
            Some((worst.point.pattern == Pattern::Opposite, format!("largest {:+.2} % ({} {})", pct, worst.point.edge.name(), worst.point.pattern.name())))
        },
    },
    Finding {
        claim: "Opposite-direction switching with the wires aligned slows the victim",
        reference: "Table 2.1: -7.60 % and -5.07 % at 0 ps",
        judge: |_, summary, rows| {
            let values = aligned(summary, rows, Pattern::Opposite);
            (!values.is_empty()).then(|| (values.iter().all(|(_, pct)| *pct > 0.0), percent_list(&values)))
        },
    },
    Finding {
        claim: "Same-direction switching with the wires aligned speeds the victim up",
        reference: "Table 2.1: {10 10} +2.07 %, {01 01} +3.59 % at 0 ps",
        judge: |_, summary, rows| {
            let values = aligned(summary, rows, Pattern::Same);
            (!values.is_empty()).then(|| (values.iter().all(|(_, pct)| *pct < 0.0), percent_list(&values)))
        },
    },
    Finding {
        claim: "Same-direction switching away from alignment can slow the victim",
        reference: "Table 2.1: {10 10} and {01 01} slow by 2.17 % to 3.72 % at -200 ps and +200 ps",
        judge: |_, summary, rows| {
            let calibration = summary.calibration.as_ref()?;
            let middle = calibration.skews_ps.len() / 2;
            let skewed: Vec<&Row> = nominal_rows(rows).into_iter().filter(|row| row.point.pattern == Pattern::Same && row.point.skew != middle).collect();
            let largest = skewed.iter().filter_map(|row| measured(row).map(|(_, _, pct)| pct)).fold(f64::NEG_INFINITY, f64::max);
            largest.is_finite().then(|| (largest > 0.0, format!("largest {largest:+.2} %")))
        },
    },
    Finding {
        claim: "Supply noise alone makes the worst slowdown larger than crosstalk alone",
        reference: "Table 2.2: up to -26 % for {01 10}, against -7.6 % alone",
        judge: |_, summary, rows| {
            let nominal = nominal_rows(rows).into_iter().filter_map(|row| measured(row).map(|(_, _, pct)| pct)).fold(f64::NEG_INFINITY, f64::max);
            let (search, finished) = worst_in(&summary.supply_searches, Objective::Slowdown)?;
            let (_, _, pct) = measured(row_at(rows, &search.end)?)?;
            let note = if finished { "" } else { ", search unfinished" };
            Some((pct > nominal, format!("{nominal:+.2} % alone, {pct:+.2} % with supply noise{note}")))
        },
    },
    Finding {
        claim: "With supply noise alone, the worst case has both victim stages at low VDD and the aggressor driver at high VDD",
        reference: "Section 2.4.1 on Table 2.2: VDD 0.9 0.9 1.1 0.9 at 0 ps",
        judge: |study, summary, _| {
            let (search, _) = worst_in(&summary.supply_searches, Objective::Slowdown)?;
            let point = &search.end;
            let (low, high) = (0, study.vdd.len() - 1);
            Some((point.vdd[0] == low && point.vdd[1] == low && point.vdd[2] == high, rails_text(study, point)))
        },
    },
    Finding {
        claim: "Ground bounce on top of supply noise makes the worst slowdown larger still",
        reference: "Table 2.3: up to -47 %, against -26 % with supply noise alone",
        judge: |_, summary, rows| {
            let (supply, supply_finished) = worst_in(&summary.supply_searches, Objective::Slowdown)?;
            let (_, _, supply_pct) = measured(row_at(rows, &supply.end)?)?;
            let (search, finished) = worst_search(summary, Objective::Slowdown)?;
            let (_, _, pct) = measured(row_at(rows, &search.end)?)?;
            let note = if finished && supply_finished { "" } else { ", a search unfinished" };
            Some((pct > supply_pct, format!("{supply_pct:+.2} % with supply noise, {pct:+.2} % with ground bounce as well{note}")))
        },
    },
    Finding {
        claim: "The worst case has both victim stages at low VDD with raised grounds and the aggressor driver at high VDD",
        reference: "Table 2.4: VDD 0.9 0.9 1.1 x, ground 0.1 0.1 0 x",
        judge: |study, summary, _| {
            let (search, _) = worst_search(summary, Objective::Slowdown)?;
            let point = &search.end;
            let (low_vdd, high_vdd, high_ground) = (0, study.vdd.len() - 1, study.ground.len() - 1);
            let holds = point.vdd[0] == low_vdd && point.vdd[1] == low_vdd && point.vdd[2] == high_vdd && point.ground[0] == high_ground && point.ground[1] == high_ground;
            Some((holds, rails_text(study, point)))
        },
    },
    Finding {
        claim: "The worst case has the two wires switching together, opposite ways",
        reference: "Table 2.4: {01 10} at 0 ps",
        judge: |_, summary, _| {
            let calibration = summary.calibration.as_ref()?;
            let (search, _) = worst_search(summary, Objective::Slowdown)?;
            let point = &search.end;
            let holds = point.pattern == Pattern::Opposite && point.skew == calibration.skews_ps.len() / 2;
            Some((holds, format!("{} {}", point.pattern.name(), skew_text(&calibration.skews_ps, point))))
        },
    },
];

fn histogram_files(dir: &Path, stem: &str, values: &[(f64, f64)], title: &str, made_by: &str) -> Result<(Vec<PathBuf>, Histogram, Histogram)> {
    let percent: Vec<f64> = values.iter().map(|(_, pct)| *pct).collect();
    let picoseconds: Vec<f64> = values.iter().map(|(ps, _)| *ps).collect();
    let by_percent = report::histogram(&percent, MAX_BINS)?;
    let by_ps = report::histogram(&picoseconds, MAX_BINS)?;
    let mut written = Vec::new();
    for (suffix, histogram, axis) in [("pct", &by_percent, "delay change (%)"), ("ps", &by_ps, "delay change (ps)")] {
        let path = dir.join(format!("{stem}_{suffix}.svg"));
        write(&path, &report::histogram_svg(histogram, title, axis, made_by))?;
        written.push(path);
    }
    let mut table = format!("{title}\n{made_by}\nSlowdown is positive. Sample points only.\n\n");
    table.push_str(&report::histogram_table(&by_percent, "%"));
    table.push('\n');
    table.push_str(&report::histogram_table(&by_ps, "ps"));
    let path = dir.join(format!("{stem}.txt"));
    write(&path, &table)?;
    written.push(path);
    Ok((written, by_percent, by_ps))
}

/// Write the histograms and the study's Markdown report into `dir`.
pub fn write_report(dir: &Path, study: &Study, arcs: &[(ArcSummary, Vec<Row>)], made_by: &str, wall_seconds: Option<f64>) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    let mut written = Vec::new();
    let mut text = String::new();
    let transients: usize = arcs.iter().map(|(summary, _)| summary.transients).sum();
    let failed: usize = arcs.iter().map(|(summary, _)| summary.failed_points).sum();
    let retried: usize = arcs.iter().map(|(summary, _)| summary.retried_points).sum();

    // title and design
    writeln!(text, "# Coupled-path study `{}`\n", study.name)?;
    writeln!(text, "{made_by}. Do not edit; run the command again.\n")?;
    match wall_seconds {
        Some(seconds) => writeln!(text, "The run took {seconds:.0} s of wall time for {transients} transients, retries included. {failed} point(s) have no value, and {retried} were measured on a retry.\n")?,
        None => writeln!(text, "This report was rebuilt from the points files, so it names no wall time of its own; the arcs' own times are below. They ran {transients} transients, retries included. {failed} point(s) have no value, and {retried} were measured on a retry.\n")?,
    }
    writeln!(
        text,
        "Each victim arc drives a {} um {} wire of three pi segments into a BUFx4 receiver loaded with {} fF. An aggressor path of the same form, driven by BUFx4, runs beside it with a {} fF capacitor at each of the four wire nodes. Every gate has its own VDD and ground source. Inputs are the driver waveform at {} ps, and the study runs with `{}`.\n",
        study.wire_length_um, study.wire_layer, study.load_ff, study.coupling_ff, study.input_slew_ps, study.options
    )?;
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
        "The delay runs from the victim input's 50 % crossing to the last crossing of the receiver output, in its final direction, at the middle of the receiver's own rails. A change is the delay less the nominal delay of the same edge (quiet-low aggressor, nominal rails), so a slowdown is positive. The reference writes a slowdown as a negative variation, so compare magnitudes.\n"
    )?;
    writeln!(
        text,
        "Edges and patterns are those of the wires. Skews run in {} steps from minus to plus {}the victim wire's 10 % to 90 % transition at nominal rails, with the aggressor placed so that both wires cross together at the middle skew. Each stage's VDD is {:?} of nominal and its ground {:?} of nominal VDD. Rails are listed for stages 1 to 4: victim driver, victim receiver, aggressor driver, aggressor receiver.\n",
        study.skews,
        if study.skew_span == 1.0 { String::new() } else { format!("{} times ", study.skew_span) },
        study.vdd,
        study.ground
    )?;
    writeln!(
        text,
        "For each arc and temperature the study runs every pattern and skew at nominal rails, a sample of {} points drawn with seed {}, and a search for the worst slowdown and the worst speedup from the sample's {} worst point(s) for each. The search moves one factor at a time and repeats passes until no neighbour is worse, at most {} passes from each start. A search that reaches that limit or meets a failed neighbour is unfinished.{}\n",
        study.sample_points, study.seed, study.starts, study.max_passes,
        if study.supply_only { " For the reference's case of supply noise alone, the same search runs again with every ground at 0, starting from the worst points at nominal rails." } else { "" }
    )?;

    // summary table
    writeln!(text, "## Results\n")?;
    writeln!(text, "| Victim | Temperature | Side inputs | Nominal delay rise / fall (ps) | Worst slowdown | Worst speedup | Worst slowdown, supply noise alone | Searches | Rail check | Transients | No value | Retried | Several crossings | Time (s) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    for (summary, rows) in arcs {
        let nominal = summary.calibration.as_ref().map(|c| format!("{:.2} / {:.2}", c.nominal_delay_ps[0], c.nominal_delay_ps[1])).unwrap_or_else(|| "none".into());
        let worst = |searches: &[SearchRun], objective| match worst_in(searches, objective) {
            Some((run, finished)) => {
                let pct = row_at(rows, &run.end).and_then(measured).map(|(_, _, pct)| format!(" ({pct:+.2} %)")).unwrap_or_else(|| " (no row in the points file)".to_string());
                format!("{:+.2} ps{pct}{}", run.value, if finished { "" } else { ", unfinished" })
            }
            None => "none".into(),
        };
        let all: Vec<&SearchRun> = summary.searches.iter().chain(&summary.supply_searches).collect();
        let searches = if all.is_empty() {
            "not run".to_string()
        } else {
            let finished = all.iter().filter(|run| run.finished).count();
            format!("{finished} of {} finished", all.len())
        };
        let rail = if summary.rail_checks.is_empty() {
            "not run".to_string()
        } else {
            summary.rail_checks.iter().map(|check| format!("{} {}", check.objective.name(), if check.passed() { "passed" } else { "FAILED" })).collect::<Vec<_>>().join(", ")
        };
        let flagged = report::flagged_rows(rows).len();
        writeln!(
            text,
            "| {} | {} | {} | {nominal} | {} | {} | {} | {searches} | {rail} | {} | {} | {} | {flagged} | {:.0} |",
            summary.victim,
            temperature(summary),
            summary.state,
            worst(&summary.searches, Objective::Slowdown),
            worst(&summary.searches, Objective::Speedup),
            worst(&summary.supply_searches, Objective::Slowdown),
            summary.transients,
            summary.failed_points,
            summary.retried_points,
            summary.seconds
        )?;
    }
    writeln!(text)?;

    // reference findings
    writeln!(text, "## Against the reference\n")?;
    writeln!(text, "Each finding of Motivational Experiments, section 2.4.1, is judged on each arc and temperature: yes where ASAP7 confirms it, no where it does not. The reference used 90 nm predictive models at 1 V with ground levels 0 V and 0.1 V and arrival times of -200, 0 and +200 ps, so only the direction of each finding carries over.\n")?;
    write!(text, "| Finding | Reference |")?;
    for (summary, _) in arcs {
        write!(text, " {} {} |", summary.victim, temperature(summary))?;
    }
    writeln!(text)?;
    writeln!(text, "|---|---|{}", "---|".repeat(arcs.len()))?;
    for finding in &FINDINGS {
        write!(text, "| {} | {} |", finding.claim, finding.reference)?;
        for (summary, rows) in arcs {
            match (finding.judge)(study, summary, rows) {
                Some((true, detail)) => write!(text, " yes: {detail} |")?,
                Some((false, detail)) => write!(text, " no: {detail} |")?,
                None => write!(text, " not judged: no data |")?,
            }
        }
        writeln!(text)?;
    }
    writeln!(text)?;

    // each arc
    for (summary, rows) in arcs {
        // the study's name leads, so that studies sharing a report folder keep their own files
        let stem = format!("{}_{}_{}", study.name, summary.victim.replace(':', "_"), summary.corner);
        writeln!(text, "## {} at {}\n", summary.victim, temperature(summary))?;
        let Some(calibration) = &summary.calibration else {
            writeln!(text, "The arc stopped before its study: {}\n", summary.stopped.as_deref().unwrap_or("no reason was recorded"))?;
            continue;
        };
        writeln!(
            text,
            "Side inputs: {}. The victim wire takes {:.2} ps rising and {:.2} ps falling from 10 % to 90 %, so the skews run from {:+.2} ps to {:+.2} ps. Corner `{}`.\n",
            summary.state,
            calibration.wire_transition_ps[0],
            calibration.wire_transition_ps[1],
            calibration.skews_ps[0],
            calibration.skews_ps[calibration.skews_ps.len() - 1],
            summary.corner
        )?;
        if let Some(reason) = &summary.stopped {
            writeln!(text, "The arc stopped: {reason}\n")?;
        }

        // crosstalk alone
        writeln!(text, "Change in delay (%) from crosstalk alone, at nominal rails:\n")?;
        write!(text, "| Wire edges (victim, aggressor) |")?;
        for skew in &calibration.skews_ps {
            write!(text, " {skew:+.1} ps |")?;
        }
        writeln!(text)?;
        writeln!(text, "|---|{}", "---|".repeat(calibration.skews_ps.len()))?;
        for edge in Edge::ALL {
            for pattern in Pattern::ALL {
                write!(text, "| {} {} |", edge.name(), pattern.name())?;
                for skew in 0..calibration.skews_ps.len() {
                    let cell = nominal_rows(rows)
                        .into_iter()
                        .find(|row| row.point.edge == edge && row.point.pattern == pattern && (row.point.skew == skew || pattern.is_quiet()))
                        .map(|row| match measured(row) {
                            Some((_, _, pct)) if !pattern.is_quiet() || skew == calibration.skews_ps.len() / 2 => format!("{pct:+.2}"),
                            Some(_) => String::new(),
                            None => "failed".to_string(),
                        })
                        .unwrap_or_else(|| "not run".to_string());
                    write!(text, " {cell} |")?;
                }
                writeln!(text)?;
            }
        }
        writeln!(text)?;

        // worst cases
        writeln!(text, "| Objective | Change | Delay (ps) | Input pattern | Wire edges | Skew | Rails | Search |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|")?;
        let scopes = [(Objective::Slowdown, &summary.searches, ""), (Objective::Speedup, &summary.searches, ""), (Objective::Slowdown, &summary.supply_searches, ", supply noise alone"), (Objective::Speedup, &summary.supply_searches, ", supply noise alone")];
        for (objective, searches, scope) in scopes {
            let Some((run, finished)) = worst_in(searches, objective) else {
                writeln!(text, "| {}{scope} | not searched | | | | | | |", objective.name())?;
                continue;
            };
            let (delay, pct) = row_at(rows, &run.end).and_then(measured).map(|(delay, _, pct)| (format!("{delay:.2}"), format!(" ({pct:+.2} %)"))).unwrap_or_else(|| ("no row in the points file".to_string(), String::new()));
            let runs: Vec<&SearchRun> = searches.iter().filter(|other| other.objective == objective).collect();
            let passes: Vec<String> = runs.iter().map(|other| other.passes.to_string()).collect();
            let state = if finished { format!("finished, passes {}", passes.join(" and ")) } else { format!("UNFINISHED, passes {}", passes.join(" and ")) };
            writeln!(
                text,
                "| {}{scope} | {:+.2} ps{pct} | {delay} | {} | {} {} | {} | {} | {state} |",
                objective.name(),
                run.value,
                reference_pattern(&run.end, summary.inverting),
                run.end.edge.name(),
                run.end.pattern.name(),
                skew_text(&calibration.skews_ps, &run.end),
                rails_text(study, &run.end)
            )?;
        }
        writeln!(text)?;
        for run in summary.searches.iter().chain(&summary.supply_searches) {
            for (point, reason) in &run.failed {
                writeln!(text, "The {} search from {} met a failed neighbour at {}, {}: {reason}\n", run.objective.name(), rails_text(study, &run.start), point.edge.name(), rails_text(study, point))?;
            }
        }

        // rail check
        for check in &summary.rail_checks {
            let sweep = check.sweep_worst.map(|(point, value)| format!("{value:+.2} ps at {}", rails_text(study, &point))).unwrap_or_else(|| "none".into());
            writeln!(
                text,
                "Rail check ({}): all {} rail vectors at the search's worst edge, pattern and skew. The sweep's worst is {sweep}, against the search's {:+.2} ps; {} vector(s) worse, {} failed. {}\n",
                check.objective.name(),
                check.vectors,
                check.search_worst.1,
                check.worse.len(),
                check.failed.len(),
                if check.passed() { "It passed." } else { "It FAILED." }
            )?;
        }

        // histograms
        let values: Vec<(f64, f64)> = rows.iter().filter(|row| row.part == "sample").filter_map(measured).map(|(_, ps, pct)| (ps, pct)).collect();
        if values.is_empty() {
            writeln!(text, "No sample point was measured, so there is no histogram.\n")?;
        } else {
            let title = format!("{} at {}: delay change over {} sample points", summary.victim, temperature(summary), values.len());
            let (files, _, _) = histogram_files(dir, &stem, &values, &title, made_by)?;
            let names: Vec<String> = files.iter().map(|path| path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default()).collect();
            writeln!(text, "![delay change in percent]({})\n", names[0])?;
            writeln!(text, "Histograms of the {} measured sample points: [{}]({}), [{}]({}) and the text tables in [{}]({}).\n", values.len(), names[0], names[0], names[1], names[1], names[2], names[2])?;
            written.extend(files);
        }

        // failed and flagged points
        let failed_rows = report::failed_rows(rows);
        if failed_rows.is_empty() {
            writeln!(text, "No transient failed.\n")?;
        } else {
            writeln!(text, "{} transient(s) failed and have no value:\n", failed_rows.len())?;
            for row in failed_rows {
                let reason = match &row.outcome {
                    Outcome::Failed { reason } => reason.clone(),
                    Outcome::Measured { .. } => String::new(),
                };
                writeln!(text, "- {}: {} {} {}, {}: {reason}", row.part, row.point.edge.name(), row.point.pattern.name(), skew_text(&calibration.skews_ps, &row.point), rails_text(study, &row.point))?;
            }
            writeln!(text)?;
        }
        let flagged = report::flagged_rows(rows);
        writeln!(text, "{} measured point(s) had a receiver output that crossed its threshold more than once; their delay runs to the last crossing.\n", flagged.len())?;
    }

    let path = dir.join(format!("{}.md", study.name));
    write(&path, &text)?;
    written.push(path);
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::sweep::Calibration;

    fn point(edge: Edge, pattern: Pattern, skew: usize) -> Point {
        Point { edge, pattern, skew, vdd: [1; 4], ground: [0; 4] }
    }

    fn search(objective: Objective, change_ps: f64, finished: bool) -> SearchRun {
        let end = point(Edge::Rise, Pattern::Opposite, 4);
        SearchRun { objective, start: end, end, value: change_ps, passes: 2, finished, limit_reached: !finished, failed: Vec::new() }
    }

    fn arc(rows_at_middle: [(Edge, Pattern, f64); 4]) -> (ArcSummary, Vec<Row>) {
        let calibration = Calibration { nominal_delay_ps: [70.0, 72.0], wire_cross_ps: [30.0, 31.0], wire_transition_ps: [20.0, 21.0], aggressor_cross_ps: [30.0, 31.0], skews_ps: (0..9).map(|index| (index as f64 - 4.0) * 5.25).collect(), victim_start_ps: 50.0, window_ps: 400.0 };
        let rows = rows_at_middle
            .iter()
            .map(|&(edge, pattern, change_ps)| Row { part: "nominal".into(), point: point(edge, pattern, 4), outcome: Outcome::Measured { delay_ps: 70.0 + change_ps, change_ps, change_pct: change_ps / 0.7, crossings: 1, rung: 0 } })
            .collect();
        let summary = ArcSummary { calibration: Some(calibration), ..ArcSummary::new("test", "BUFx4_ASAP7_75t_R:A", "tt_hot", 125.0, "(no side inputs)", false) };
        (summary, rows)
    }

    #[test]
    fn worst_search_picks_the_worse_in_either_order() {
        for objective in [Objective::Slowdown, Objective::Speedup] {
            let (small, large) = (search(objective, -3.0, true), search(objective, 7.0, false));
            for runs in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
                let (worst, finished) = worst_in(&runs, objective).unwrap();
                let expected = if objective == Objective::Slowdown { 7.0 } else { -3.0 };
                assert_eq!(worst.value, expected, "{} from {:?}", objective.name(), runs.iter().map(|run| run.value).collect::<Vec<_>>());
                assert!(!finished);
            }
        }
        assert!(worst_in(&[search(Objective::Speedup, -1.0, true)], Objective::Slowdown).is_none());
    }

    #[test]
    fn aligned_findings_turn_on_the_sign() {
        let judge = |rows: [(Edge, Pattern, f64); 4]| {
            let (summary, rows) = arc(rows);
            let study = Study::parse(include_str!("../../studies/ci.toml"), Path::new("studies/ci.toml")).unwrap();
            ((FINDINGS[1].judge)(&study, &summary, &rows).unwrap().0, (FINDINGS[2].judge)(&study, &summary, &rows).unwrap().0)
        };
        let just_right = [(Edge::Rise, Pattern::Opposite, 0.01), (Edge::Fall, Pattern::Opposite, 0.01), (Edge::Rise, Pattern::Same, -0.01), (Edge::Fall, Pattern::Same, -0.01)];
        assert_eq!(judge(just_right), (true, true));
        let just_past = [(Edge::Rise, Pattern::Opposite, 0.01), (Edge::Fall, Pattern::Opposite, 0.0), (Edge::Rise, Pattern::Same, 0.0), (Edge::Fall, Pattern::Same, -0.01)];
        assert_eq!(judge(just_past), (false, false));
    }

    #[test]
    fn reference_pattern_follows_the_inputs() {
        let rising_opposite = point(Edge::Rise, Pattern::Opposite, 4);
        assert_eq!(reference_pattern(&rising_opposite, false), "{01 10}");
        // an inverting victim falls at its input for a rising wire
        assert_eq!(reference_pattern(&rising_opposite, true), "{10 10}");
        assert_eq!(reference_pattern(&point(Edge::Fall, Pattern::QuietHigh, 4), false), "{10 11}");
    }

    #[test]
    fn report_names_every_arc_and_its_files() {
        let (mut summary, rows) = arc([(Edge::Rise, Pattern::Opposite, 4.0), (Edge::Fall, Pattern::Opposite, 3.0), (Edge::Rise, Pattern::Same, -4.0), (Edge::Fall, Pattern::Same, -3.5)]);
        summary.searches = vec![search(Objective::Slowdown, 4.0, true)];
        let mut rows = rows;
        rows.push(Row { part: "sample".into(), point: point(Edge::Fall, Pattern::QuietLow, 4), outcome: Outcome::Failed { reason: "Transient op failed".into() } });
        rows.push(Row { part: "sample".into(), point: point(Edge::Rise, Pattern::Same, 0), outcome: Outcome::Measured { delay_ps: 68.0, change_ps: -2.0, change_pct: -2.86, crossings: 2, rung: 1 } });
        let study = Study::parse(include_str!("../../studies/ci.toml"), Path::new("studies/ci.toml")).unwrap();
        let dir = std::env::temp_dir().join(format!("prong-document-{}", std::process::id()));
        let (summary_kept, rows_kept) = (summary.clone(), rows.clone());
        let written = write_report(&dir, &study, &[(summary, rows)], "made by a test", Some(12.0)).unwrap();
        let text = std::fs::read_to_string(dir.join("ci.md")).unwrap();
        println!("{}", written.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join("\n"));
        assert_eq!(written.len(), 4);
        assert!(text.contains("| slowdown | +4.00 ps (+5.71 %) | 74.00 | {01 10} | rise opposite | +0.0 ps |"), "{text}");
        assert!(text.contains("1 transient(s) failed and have no value"));
        assert!(text.contains("sample: fall quiet_low -,"));
        assert!(text.contains("1 measured point(s) had a receiver output that crossed"));
        assert!(text.contains("| speedup | not searched |"));
        assert!(dir.join("ci_BUFx4_ASAP7_75t_R_A_tt_hot.txt").is_file());

        // a second study in the same folder leaves the first study's histograms alone
        let first = std::fs::read_to_string(dir.join("ci_BUFx4_ASAP7_75t_R_A_tt_hot.txt")).unwrap();
        let probe = Study { name: "probe".into(), ..study.clone() };
        let mut other_rows = rows_kept.clone();
        other_rows.push(Row { part: "sample".into(), point: point(Edge::Fall, Pattern::Same, 8), outcome: Outcome::Measured { delay_ps: 60.0, change_ps: -12.0, change_pct: -16.7, crossings: 1, rung: 0 } });
        write_report(&dir, &probe, &[(summary_kept, other_rows)], "made by a test", Some(12.0)).unwrap();
        assert_eq!(std::fs::read_to_string(dir.join("ci_BUFx4_ASAP7_75t_R_A_tt_hot.txt")).unwrap(), first);
        assert!(dir.join("probe_BUFx4_ASAP7_75t_R_A_tt_hot.txt").is_file());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
