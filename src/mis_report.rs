// The report of `prong mis`: each pair's largest MIS effect, its far ends and its playback

use crate::config::ArcLimits;
use crate::mis;
use crate::playback::{CellResult, TableResult, passes};
use std::fmt::Write;

fn pct(value: f64, of: f64) -> f64 {
    100.0 * value / of
}

/// The worst playback point of a table, by delay and by transition, as (error ps, error %).
fn playback_errors(table: &TableResult) -> ((f64, f64), (f64, f64)) {
    let mut delay: (f64, f64) = (0.0, 0.0);
    let mut transition: (f64, f64) = (0.0, 0.0);
    for point in &table.playback {
        let d = point.delay_table_ps - point.delay_sim_ps;
        if d.abs() > delay.0.abs() {
            delay = (d, pct(d, point.delay_sim_ps));
        }
        let t = point.transition_table_ps - point.transition_sim_ps;
        if t.abs() > transition.0.abs() {
            transition = (t, pct(t, point.transition_sim_ps));
        }
    }
    (delay, transition)
}

fn table_row(out: &mut String, table: &TableResult, limits: &ArcLimits) {
    let effect = &table.effect;
    let end = mis::worst_end(&table.ends);
    let worst = mis::worst_playback(&table.playback, limits);
    let ((delay_ps, delay_pct), (transition_ps, transition_pct)) = playback_errors(table);
    let end_text = end.map_or("none".to_string(), |end| {
        format!("{:+.2} ps at {:+.0} ps, slew {} ps ({:.2} of bound)", end.error_ps(), end.skew_ps, end.slew_ps, end.ratio())
    });
    let _ = writeln!(
        out,
        "| {} | {} | {:+.2} ps ({:+.1} %) at skew {:+.0} ps, slew {} ps | {} | {:+.2} ps ({:+.2} %) | {:+.2} ps ({:+.2} %) | {:.2} | {} |",
        table.table.pair.name(),
        table.table.pair.need.word(),
        effect.change_ps(),
        effect.change_pct(),
        effect.skew_ps,
        effect.slew_ps,
        end_text,
        delay_ps,
        delay_pct,
        transition_ps,
        transition_pct,
        worst.map_or(0.0, |point| point.ratio(limits)),
        if passes(table, limits) { "pass" } else { "miss" }
    );
}

/// NAND2xp33_R's delay and transition at zero skew and a slew, in both directions.
fn nand2_zero_skew(out: &mut String, results: &[CellResult], slew: f64) {
    for result in results.iter().filter(|result| result.cell == "NAND2xp33_ASAP7_75t_R") {
        let _ = writeln!(out, "\nNAND2xp33_ASAP7_75t_R at {}, both inputs switching together at zero skew, {slew} ps input slew:\n", result.corner);
        let _ = writeln!(out, "| Pair | Load (fF) | Delay (ps) | Output transition (ps) | Single-input arcs of the two ends, delay at that load (ps) |");
        let _ = writeln!(out, "|---|---|---|---|---|");
        for table in &result.tables {
            let t = &table.table;
            let (delay, transition) = (t.delay_at(slew, 0.0), t.transition_at(slew, 0.0));
            let single: Vec<String> = table
                .ends
                .iter()
                .filter(|end| end.slew_ps == slew)
                .map(|end| format!("{} when {}: {:.2}", end.pin, end.when, end.liberty_ps))
                .collect();
            match (delay, transition) {
                (Ok(delay), Ok(transition)) => {
                    let _ = writeln!(out, "| {} | {} | {delay:.2} | {transition:.2} | {} |", t.pair.name(), t.load_ff, single.join(", "));
                }
                _ => {
                    let _ = writeln!(out, "| {} | {} | not in the table | not in the table | |", t.pair.name(), t.load_ff);
                }
            }
        }
    }
}

/// The report's text.
#[allow(clippy::too_many_arguments)]
pub fn report(
    results: &[CellResult],
    cells: &[String],
    corners: &[String],
    misses: &[String],
    residual: &[String],
    limits: &ArcLimits,
    command: &str,
    commit: &str,
    seconds: f64,
) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# Multi-input switching tables\n");
    let _ = writeln!(out, "Written by `{command}` at {commit}, in {:.0} s.\n", seconds);
    let _ = writeln!(
        out,
        "Each table gives the delay and the output transition of a pair of inputs that switch one output together, with the other inputs held, against the skew between them (the second input's crossing less the first's) and their common input slew, at the middle load of the first input's grid. Where either input alone switches the output (`either`), the delay runs from the earlier input's crossing; where both are needed (`both`), from the later one's. Every value comes from this run's ngspice sessions on the kit's netlist.\n"
    );
    let _ = writeln!(
        out,
        "- **Largest MIS effect:** the table point whose delay lies farthest, in %, from the single-input arc in the written Liberty of the input that sets it at that skew (at zero skew, the nearer of the two), at the same slew and load.\n- **Far end:** the worst of the delays at both ends of the skew axis, at every slew, against that end's single-input arc in the written Liberty; the bound is the larger of {} % and {} ps.\n- **Playback:** ngspice at the fixed points off the grid in both axes (`mis::playback_points`), against the table's bilinear interpolation; the worst delay and transition errors, and the worst of both as a share of the same bound.\n",
        limits.arc_error_pct, limits.arc_error_ps
    );
    let transients: usize = results.iter().map(|result| result.transients).sum();
    let tables: usize = results.iter().map(|result| result.tables.len()).sum();
    let passed: usize = results.iter().flat_map(|result| result.tables.iter()).filter(|table| passes(table, limits)).count();
    let _ = writeln!(out, "{} cell(s) at {} corner(s) ({}): {tables} table(s), {passed} of them pass; {transients} transients.\n", cells.len(), corners.len(), corners.join(", "));

    let _ = writeln!(out, "## Cells and corners\n");
    let _ = writeln!(out, "| Cell | Corner | Tables | Transients | Time (s) | Worst playback (share of bound) | Worst far end (share of bound) |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|");
    for result in results {
        let worst_playback = result
            .tables
            .iter()
            .filter_map(|table| mis::worst_playback(&table.playback, limits).map(|point| point.ratio(limits)))
            .fold(None, |worst: Option<f64>, ratio| Some(worst.map_or(ratio, |kept| kept.max(ratio))));
        let worst_end = result.tables.iter().filter_map(|table| mis::worst_end(&table.ends).map(|end| end.ratio())).fold(None, |worst: Option<f64>, ratio| {
            Some(worst.map_or(ratio, |kept| kept.max(ratio)))
        });
        let show = |value: Option<f64>| value.map_or("-".to_string(), |value| format!("{value:.2}"));
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {:.1} | {} | {} |",
            result.cell,
            result.corner,
            result.tables.len(),
            result.transients,
            result.seconds,
            show(worst_playback),
            show(worst_end)
        );
    }

    let _ = writeln!(out, "\n## Cells without a pair\n");
    let mut none = false;
    for result in results.iter().filter(|result| result.tables.is_empty() && result.misses.is_empty()) {
        none = true;
        if result.unchanged.is_empty() {
            let _ = writeln!(out, "- {} at {}: no two inputs switch its output together.", result.cell, result.corner);
        } else {
            let _ = writeln!(
                out,
                "- {} at {}: no pair. Each of its {} double switches leaves the output where it was, apart from a pulse as wide as the skew ({}).",
                result.cell,
                result.corner,
                result.unchanged.len(),
                result.unchanged.join("; ")
            );
        }
    }
    if !none {
        let _ = writeln!(out, "None.");
    }

    if results.iter().any(|result| result.cell == "NAND2xp33_ASAP7_75t_R") {
        let _ = writeln!(out, "\n## NAND2xp33_ASAP7_75t_R at zero skew");
        nand2_zero_skew(&mut out, results, 20.0);
    }

    let _ = writeln!(out, "\n## Every table\n");
    for result in results.iter().filter(|result| !result.tables.is_empty()) {
        let _ = writeln!(out, "### {} at {}\n", result.cell, result.corner);
        // every table of a cell takes the middle load of its first input's grid
        let loads: Vec<String> = result.tables.iter().map(|table| format!("{}", table.table.load_ff)).fold(Vec::new(), |mut seen, load| {
            if !seen.contains(&load) {
                seen.push(load);
            }
            seen
        });
        let _ = writeln!(out, "Load {} fF.\n", loads.join(" and "));
        let _ = writeln!(out, "| Pair | Need | Largest MIS effect | Worst far end | Playback delay | Playback transition | Worst playback (share of bound) | Verdict |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|");
        for table in &result.tables {
            table_row(&mut out, table, limits);
        }
        if !result.one_alone.is_empty() {
            let _ = writeln!(out, "\nDouble switches where one input alone decides the output, with no table: {}.", result.one_alone.join("; "));
        }
        let _ = writeln!(out);
    }

    let _ = writeln!(out, "## Intervals that refinement left\n");
    if residual.is_empty() {
        let _ = writeln!(out, "None: at every interval of these axes, the midpoint that refinement ran met linear interpolation within half the bound.\n");
    } else {
        let over = residual.iter().filter(|note| note_share(note).is_some_and(|share| share > 1.0)).count();
        let _ = writeln!(
            out,
            "Refinement ran the midpoint of every interval and left {} intervals of these axes whose midpoint missed linear interpolation between its ends by more than half the bound; {over} of them by more than the whole bound. Playback does not run there, so the tables are not proved inside these intervals. The comments of `grids/mis.toml` list them too.\n",
            residual.len()
        );
        for note in residual {
            let _ = writeln!(out, "- {note}");
        }
        let _ = writeln!(out);
    }

    let _ = writeln!(out, "## Misses\n");
    if misses.is_empty() {
        let _ = writeln!(out, "None: every table's playback and far ends lie within the bound.");
    } else {
        for miss in misses {
            let _ = writeln!(out, "- {miss}");
        }
    }
    out
}

/// The larger of a refinement note's two shares of the bound, or None for a note without them.
pub fn note_share(note: &str) -> Option<f64> {
    let number_after = |key: &str| -> Option<f64> {
        let rest = &note[note.find(key)? + key.len()..];
        rest.split_whitespace().next()?.parse().ok()
    };
    Some(number_after("midpoint delay ")?.max(number_after("transition ")?))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn note_share_takes_the_larger_share_in_both_orders_and_refuses_a_garbled_note() {
        let note = |delay: &str, transition: &str| {
            format!("X A rise B rise to Y fall at tt: the interval 1 to 2 ps still misses (midpoint delay {delay} of the bound at slew 5 ps, transition {transition} at slew 10 ps), with 3 of at most 33 skews")
        };
        assert_eq!(note_share(&note("0.20", "1.55")), Some(1.55));
        assert_eq!(note_share(&note("1.55", "0.20")), Some(1.55));
        assert_eq!(note_share(&note("0.20", "x")), None);
        assert_eq!(note_share("X at tt: the interval 1 to 2 ps still misses"), None);
    }
}
