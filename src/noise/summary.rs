// The flavours side by side: the worst of each pin, read from each flavour's worst-points file

use super::document::without_machine_paths;
use super::points::write_text;
use super::report::xml_escape;
use super::search::{GlitchObjective, Objective};
use super::study::VictimName;
use super::worst::{Case, SearchState, SkewPosition, Worst, WorstFile, WorstRow, read_worst};
use super::{Edge, Level, Pattern, STAGES};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::HashMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// A flavour of the kit's cells and the study that ran its arcs.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Flavour {
    /// The suffix of the flavour's cell names after `_ASAP7_75t_`
    pub name: &'static str,
    /// The study whose worst-points file, `STUDY_worst.csv`, holds the flavour's worst cases
    pub study: &'static str,
}

/// The kit's three flavours, in the order the summary shows them.
pub const FLAVOURS: [Flavour; 3] = [Flavour { name: "R", study: "arcs_r" }, Flavour { name: "L", study: "arcs_l" }, Flavour { name: "SL", study: "arcs_sl" }];

/// The name the summary gives the state of a victim labelled without one, where the same pin is
/// also studied in named states.
const SLOWEST_STATE: &str = "of the slowest nominal path";

/// The part of a cell name that comes before the flavour's suffix.
const FLAVOUR_MARK: &str = "_ASAP7_75t_";

/// What one line of the summary gives.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Entry {
    /// The worst slowdown of a victim edge
    Slowdown(Edge),
    /// The worst speedup of a victim edge
    Speedup(Edge),
    /// The largest glitch at the receiver input with the victim input held at a level
    Glitch(Level),
}

impl Entry {
    /// Lines in the order each table shows them.
    pub const ALL: [Entry; 6] =
        [Entry::Slowdown(Edge::Rise), Entry::Slowdown(Edge::Fall), Entry::Speedup(Edge::Rise), Entry::Speedup(Edge::Fall), Entry::Glitch(Level::Low), Entry::Glitch(Level::High)];

    /// The summary's line for a row of a worst-points file, or none for a case it does not show
    /// (the searches with supply noise alone, and the peaks at the receiver output).
    pub fn of(case: Case) -> Option<Entry> {
        match case {
            Case::Delay { edge, objective: Objective::Slowdown } => Some(Entry::Slowdown(edge)),
            Case::Delay { edge, objective: Objective::Speedup } => Some(Entry::Speedup(edge)),
            Case::Glitch { level, node: GlitchObjective::Input } => Some(Entry::Glitch(level)),
            Case::SupplyOnly { .. } | Case::Glitch { node: GlitchObjective::Output, .. } => None,
        }
    }

    /// Whether `value` is worse than `held`: a larger slowdown or glitch, or a more negative speedup.
    pub fn worse(self, value: f64, held: f64) -> bool {
        match self {
            Entry::Slowdown(_) | Entry::Glitch(_) => value > held,
            Entry::Speedup(_) => value < held,
        }
    }

    pub fn name(self) -> String {
        match self {
            Entry::Slowdown(edge) => format!("slowdown, {}", edge.name()),
            Entry::Speedup(edge) => format!("speedup, {}", edge.name()),
            Entry::Glitch(level) => format!("glitch at the receiver input, input {}", level.name()),
        }
    }
}

/// A kind of cell and one of its pins, the same in every flavour.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Pin {
    /// The cell name without its flavour, such as `AOI22xp33`
    pub kind: String,
    pub pin: String,
}

/// The worst of one entry over the side states that a flavour's file holds for a pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Pick {
    /// The victim label of the row picked, `CELL:PIN` or `CELL:PIN:WHEN`
    pub victim: String,
    /// The change in ps or the peak in mV
    pub value: f64,
    /// The change in % of the edge's nominal delay, or the peak in % of the receiver's VDD
    pub pct: f64,
    /// What set the worst, in the short form the summary explains
    pub cause: String,
}

/// One flavour's worst-points file, read and checked.
#[derive(Debug, Clone, PartialEq)]
pub struct FlavourWorst {
    pub flavour: Flavour,
    pub source: String,
    pub made_by: String,
    /// Pins in the order the file first gives them
    pub pins: Vec<Pin>,
    /// Each pin's side states as the file names them, in the file's order, empty for none
    pub states: HashMap<Pin, Vec<String>>,
    /// Keyed by pin, entry and temperature in hundredths of a degree
    pub picks: HashMap<(Pin, Entry, i64), Pick>,
    /// The temperatures the file holds, in hundredths of a degree, each with its corner
    pub temps: Vec<(i64, String)>,
}

fn temp_key(temp_c: f64) -> i64 {
    (temp_c * 100.0).round() as i64
}

fn temp_text(key: i64) -> String {
    let degrees = key as f64 / 100.0;
    format!("{degrees} C")
}

fn short_pattern(pattern: Pattern) -> &'static str {
    match pattern {
        Pattern::QuietLow => "quiet low",
        Pattern::QuietHigh => "quiet high",
        Pattern::Same => "same",
        Pattern::Opposite => "opposite",
    }
}

fn rails_short(vdd: &[f64; STAGES], ground: &[f64; STAGES]) -> String {
    let list = |values: &[f64; STAGES]| values.iter().map(|value| format!("{value}")).collect::<Vec<_>>().join(" ");
    format!("VDD {} / gnd {}", list(vdd), list(ground))
}

fn search_mark(state: SearchState) -> &'static str {
    match state {
        SearchState::Finished => "",
        SearchState::Unfinished { .. } => ", UNFINISHED",
    }
}

/// The cause of a worst in short form: the wires' pattern and skew, or the aggressor edge of a
/// glitch, then the rails of stages 1 to 4, then the side state where the pin has several.
fn cause_of(row: &WorstRow, state: Option<&str>) -> Result<(f64, f64, String)> {
    let state_part = state.map(|when| format!(", state {when}")).unwrap_or_default();
    match &row.worst {
        Worst::Delay(delay) => {
            let skew = if delay.pattern.is_quiet() {
                String::new()
            } else {
                let position = match delay.skew_position {
                    SkewPosition::InSpan => "",
                    SkewPosition::PastSpan => " past span",
                    SkewPosition::AtLimit => " at limit",
                };
                format!(" {:+.0} ps{position}", delay.skew_ps)
            };
            let cause = format!("{}{skew}, {}{state_part}{}", short_pattern(delay.pattern), rails_short(&delay.vdd, &delay.ground), search_mark(delay.search));
            Ok((delay.change_ps, delay.change_pct, cause))
        }
        Worst::Glitch(glitch) => {
            let cause = format!("aggressor {}, {}{state_part}{}", glitch.aggressor.name(), rails_short(&glitch.vdd, &glitch.ground), search_mark(glitch.search));
            Ok((glitch.peak_mv, glitch.peak_pct, cause))
        }
        Worst::Stopped(reason) => bail!("the arc stopped before this search: {reason}"),
        Worst::NotSearched(reason) => bail!("it was not searched: {reason}"),
    }
}

/// Check a flavour's file and keep, for each pin, entry and temperature, the worst over the
/// side states that the file holds. Ties keep the row that comes first.
pub fn pick_flavour(flavour: Flavour, source: &str, file: &WorstFile) -> Result<FlavourWorst> {
    let suffix = format!("{FLAVOUR_MARK}{}", flavour.name);
    let mut pins: Vec<Pin> = Vec::new();
    let mut temps: Vec<(i64, String)> = Vec::new();
    let mut rows_of: HashMap<(Pin, Entry, i64), Vec<(&WorstRow, String)>> = HashMap::new();
    let mut states_of: HashMap<Pin, Vec<String>> = HashMap::new();
    for row in &file.rows {
        let victim = VictimName::parse(&row.victim).ok_or_else(|| anyhow!("victim '{}' is not CELL:PIN or CELL:PIN:WHEN", row.victim))?;
        let kind = victim.cell.strip_suffix(&suffix).ok_or_else(|| anyhow!("victim {} is not a cell of the {} flavour (its name does not end in {suffix})", row.victim, flavour.name))?;
        let pin = Pin { kind: kind.to_string(), pin: victim.pin.clone() };
        if !pins.contains(&pin) {
            pins.push(pin.clone());
        }
        let key = temp_key(row.temp_c);
        match temps.iter().find(|(held, _)| *held == key) {
            Some((_, corner)) if *corner != row.corner => bail!("{} C is corner {corner} on one row and {} on another", row.temp_c, row.corner),
            Some(_) => {}
            None => temps.push((key, row.corner.clone())),
        }
        // a victim without a state was studied in the state of its slowest nominal path
        let state = victim.when.clone().unwrap_or_else(|| SLOWEST_STATE.to_string());
        let states = states_of.entry(pin.clone()).or_default();
        if !states.contains(&state) {
            states.push(state.clone());
        }
        if let Some(entry) = Entry::of(row.case) {
            rows_of.entry((pin, entry, key)).or_default().push((row, state));
        }
    }
    if pins.is_empty() {
        bail!("the file holds no rows");
    }

    // every pin needs each entry at each temperature, and a value for it
    let mut picks = HashMap::new();
    for pin in &pins {
        let states = states_of[pin].clone();
        for (key, _) in &temps {
            for entry in Entry::ALL {
                let Some(rows) = rows_of.get(&(pin.clone(), entry, *key)) else {
                    bail!("no row gives the {} of {} pin {} at {}", entry.name(), pin.kind, pin.pin, temp_text(*key));
                };
                let mut best: Option<Pick> = None;
                for (row, state) in rows {
                    let shown = if states.len() > 1 { Some(state.as_str()) } else { None };
                    let (value, pct, cause) = cause_of(row, shown).with_context(|| format!("{} at {}: {} has no value", row.victim, row.corner, entry.name()))?;
                    if best.as_ref().is_none_or(|held| entry.worse(value, held.value)) {
                        best = Some(Pick { victim: row.victim.clone(), value, pct, cause });
                    }
                }
                picks.insert((pin.clone(), entry, *key), best.expect("a key holds at least one row"));
            }
        }
    }
    temps.sort();
    Ok(FlavourWorst { flavour, source: source.to_string(), made_by: file.made_by.clone(), pins, states: states_of, picks, temps })
}

/// The flavours' files from `dir`, each checked, with the flavour named in any error.
pub fn read_flavours(dir: &Path) -> Result<Vec<FlavourWorst>> {
    let mut read = Vec::new();
    for flavour in FLAVOURS {
        let path = dir.join(format!("{}_worst.csv", flavour.study));
        let source = path.display().to_string();
        let file = read_worst(&path).with_context(|| format!("flavour {}: the worst-points file of study {} is missing or garbled", flavour.name, flavour.study))?;
        read.push(pick_flavour(flavour, &source, &file).with_context(|| format!("flavour {}: {source}", flavour.name))?);
    }
    same_cases(&read)?;
    Ok(read)
}

/// Every flavour gives the same pins at the same temperatures, so no cell of the summary is blank.
pub fn same_cases(flavours: &[FlavourWorst]) -> Result<()> {
    let Some(first) = flavours.first() else { bail!("no flavour to summarise") };
    for other in &flavours[1..] {
        for (one, two) in [(first, other), (other, first)] {
            if let Some(pin) = one.pins.iter().find(|pin| !two.pins.contains(pin)) {
                bail!("flavour {}: {} holds no row of {} pin {}, which flavour {} holds", two.flavour.name, two.source, pin.kind, pin.pin, one.flavour.name);
            }
            if let Some((key, _)) = one.temps.iter().find(|(key, _)| !two.temps.iter().any(|(held, _)| held == key)) {
                bail!("flavour {}: {} holds no row at {}, which flavour {} holds", two.flavour.name, two.source, temp_text(*key), one.flavour.name);
            }
        }
    }
    Ok(())
}

/// The worst of an entry over every pin of a flavour at one temperature, with its pin. Ties keep
/// the pin that comes first.
pub fn worst_of_flavour(flavour: &FlavourWorst, entry: Entry, key: i64) -> Option<(&Pin, &Pick)> {
    let mut best: Option<(&Pin, &Pick)> = None;
    for pin in &flavour.pins {
        if let Some(pick) = flavour.picks.get(&(pin.clone(), entry, key))
            && best.is_none_or(|(_, held)| entry.worse(pick.value, held.value))
        {
            best = Some((pin, pick));
        }
    }
    best
}

/// A pin, with the side states whose worst it shows where the file holds several.
fn pin_text(flavour: &FlavourWorst, pin: &Pin) -> String {
    match flavour.states.get(pin) {
        Some(states) if states.len() > 1 => format!("{} (worst of states {})", pin.pin, states.join(", ")),
        _ => pin.pin.clone(),
    }
}

/// The worst over several entries of one sense (both edges, or both quiet levels) and every pin
/// of a flavour at one temperature. Ties keep the entry that comes first.
pub fn worst_over<'a>(flavour: &'a FlavourWorst, entries: &[Entry], key: i64) -> Option<(Entry, &'a Pin, &'a Pick)> {
    let mut best: Option<(Entry, &Pin, &Pick)> = None;
    for &entry in entries {
        if let Some((pin, pick)) = worst_of_flavour(flavour, entry, key)
            && best.is_none_or(|(_, _, held)| entry.worse(pick.value, held.value))
        {
            best = Some((entry, pin, pick));
        }
    }
    best
}

fn value_text(entry: Entry, pick: &Pick) -> String {
    match entry {
        Entry::Slowdown(_) | Entry::Speedup(_) => format!("{:+.2} ps ({:+.1} %)", pick.value, pick.pct),
        Entry::Glitch(_) => format!("{:.1} mV ({:.2} %)", pick.value, pick.pct),
    }
}

fn cell_text(entry: Entry, pick: &Pick) -> String {
    format!("{}<br>{}", value_text(entry, pick), pick.cause)
}

/// The summary as Markdown.
pub fn format_summary(made_by: &str, flavours: &[FlavourWorst], figure: &str) -> Result<String> {
    same_cases(flavours)?;
    let first = &flavours[0];
    let mut text = String::new();
    writeln!(text, "# Crosstalk, supply noise and ground bounce in the flavours side by side\n")?;
    writeln!(text, "{made_by}. Do not edit; run the command again.\n")?;
    writeln!(text, "It reads the worst-points file of each flavour's study:\n")?;
    for flavour in flavours {
        let source = Path::new(&flavour.source).file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_else(|| flavour.source.clone());
        writeln!(text, "- {}: `{source}`, written by {}", flavour.flavour.name, without_machine_paths(flavour.made_by.replace('\n', " ").trim_start_matches("Written by ").trim_end_matches('.')))?;
    }
    writeln!(text)?;

    writeln!(text, "## How to read it\n")?;
    writeln!(
        text,
        "Each flavour's study runs the same circuit, sample seed and searches on the flavour's own cells, victim driver and receiver alike, so a line compares the same pin in the three flavours. A change is the delay less the nominal delay of the same edge in that flavour, so a slowdown is positive and a speedup negative, in ps and in % of that nominal delay. A glitch is the largest peak at the receiver input with the victim input held low or high, in mV and in % of the receiver's own VDD. Each value is the end of a search. A pin studied in several side states (XOR2xp5) shows the worst of its states, and its cause names the state. Where a study file names no state for a pin with several, each flavour's study takes the state with that flavour's slowest nominal path, which need not be the same in every flavour; each flavour's report names the side inputs of every arc.\n"
    )?;
    writeln!(
        text,
        "The cause is written short. For a delay change it is the wires' pattern (opposite, same, quiet low or quiet high for an aggressor held at a level), the aggressor's skew against the victim, positive when the aggressor comes late, and `past span` or `at limit` where the skew lies past the span or at the search's limit of twice the span. For a glitch it is the aggressor wire's edge. Then come the rails of stages 1 to 4 (victim driver, victim receiver, aggressor driver, aggressor receiver): VDD as a share of nominal VDD and ground as a share of nominal VDD. `UNFINISHED` marks a search that did not finish, whose value is its best point so far.\n"
    )?;
    writeln!(text, "The figure [{figure}]({figure}) shows the worst slowdown of every pin and victim edge in the three flavours.\n")?;

    // the worst of each flavour over every pin
    writeln!(text, "## The worst of each flavour\n")?;
    writeln!(text, "| Flavour | Temperature | Worst slowdown | Worst speedup | Largest glitch at the receiver input |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    for (key, _) in &first.temps {
        for flavour in flavours {
            let mut cells = Vec::new();
            for entries in [[Entry::Slowdown(Edge::Rise), Entry::Slowdown(Edge::Fall)], [Entry::Speedup(Edge::Rise), Entry::Speedup(Edge::Fall)], [Entry::Glitch(Level::Low), Entry::Glitch(Level::High)]] {
                let (entry, pin, pick) = worst_over(flavour, &entries, *key).ok_or_else(|| anyhow!("flavour {} has no value at {}", flavour.flavour.name, temp_text(*key)))?;
                let edge = match entry {
                    Entry::Slowdown(edge) | Entry::Speedup(edge) => edge.name().to_string(),
                    Entry::Glitch(level) => format!("input {}", level.name()),
                };
                cells.push(format!("{} {} {edge}: {}", pin.kind, pin.pin, value_text(entry, pick)));
            }
            writeln!(text, "| {} | {} | {} |", flavour.flavour.name, temp_text(*key), cells.join(" | "))?;
        }
    }
    writeln!(text)?;

    // one table for each kind of entry
    let headers: Vec<String> = first.temps.iter().flat_map(|(key, _)| flavours.iter().map(move |flavour| format!("{}, {}", flavour.flavour.name, temp_text(*key)))).collect();
    for (title, entries, column) in [
        ("Worst slowdown", [Entry::Slowdown(Edge::Rise), Entry::Slowdown(Edge::Fall)], "Victim edge"),
        ("Worst speedup", [Entry::Speedup(Edge::Rise), Entry::Speedup(Edge::Fall)], "Victim edge"),
        ("Largest glitch at the receiver input", [Entry::Glitch(Level::Low), Entry::Glitch(Level::High)], "Victim input"),
    ] {
        writeln!(text, "## {title}\n")?;
        writeln!(text, "| Kind | Pin | {column} | {} |", headers.join(" | "))?;
        writeln!(text, "|---|---|---|{}", "---|".repeat(headers.len()))?;
        for pin in &first.pins {
            for entry in entries {
                let edge = match entry {
                    Entry::Slowdown(edge) | Entry::Speedup(edge) => edge.name(),
                    Entry::Glitch(level) => level.name(),
                };
                let mut cells = Vec::new();
                for (key, _) in &first.temps {
                    for flavour in flavours {
                        let pick = flavour
                            .picks
                            .get(&(pin.clone(), entry, *key))
                            .ok_or_else(|| anyhow!("flavour {}: {} holds no {} of {} pin {} at {}", flavour.flavour.name, flavour.source, entry.name(), pin.kind, pin.pin, temp_text(*key)))?;
                        cells.push(cell_text(entry, pick));
                    }
                }
                writeln!(text, "| {} | {} | {edge} | {} |", pin.kind, pin_text(first, pin), cells.join(" | "))?;
            }
        }
        writeln!(text)?;
    }
    Ok(text)
}

/// Fill colours of the flavours' bars, in the order of `FLAVOURS`.
const COLOURS: [&str; 3] = ["steelblue", "darkorange", "seagreen"];

/// One panel a temperature of grouped bars: the worst slowdown of each pin and victim edge in ps,
/// one bar a flavour.
pub fn format_figure(made_by: &str, flavours: &[FlavourWorst]) -> Result<String> {
    same_cases(flavours)?;
    let first = &flavours[0];
    let groups: Vec<(&Pin, Edge)> = first.pins.iter().flat_map(|pin| Edge::ALL.into_iter().map(move |edge| (pin, edge))).collect();
    let bar = 7.0;
    let group_width = bar * flavours.len() as f64 + 6.0;
    let (left, right_margin) = (70.0, 20.0);
    let width = left + group_width * groups.len() as f64 + right_margin;
    let (header, panel_height, plot_height, footer) = (60.0, 330.0, 220.0, 40.0);
    let height = header + panel_height * first.temps.len() as f64 + footer;

    // one scale for every panel, from 0 to the largest slowdown rounded up to a whole tick of 50 ps
    let mut largest: f64 = 0.0;
    for flavour in flavours {
        for (key, _) in &first.temps {
            for (pin, edge) in &groups {
                let pick = flavour.picks.get(&((*pin).clone(), Entry::Slowdown(*edge), *key)).ok_or_else(|| anyhow!("flavour {} has no slowdown of {} pin {}", flavour.flavour.name, pin.kind, pin.pin))?;
                largest = largest.max(pick.value);
            }
        }
    }
    let tick_ps = 50.0;
    let top_value = ((largest / tick_ps).ceil() * tick_ps).max(tick_ps);

    let mut svg = String::new();
    writeln!(svg, r#"<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" viewBox="0 0 {width} {height}" font-family="sans-serif">"#)?;
    writeln!(svg, r#"<text x="{}" y="24" font-size="16" text-anchor="middle">Worst slowdown of each pin and victim edge, by flavour</text>"#, width / 2.0)?;
    for (index, flavour) in flavours.iter().enumerate() {
        let x = left + 120.0 * index as f64;
        writeln!(svg, r#"<rect x="{x}" y="36" width="12" height="12" fill="{}"/>"#, COLOURS[index % COLOURS.len()])?;
        writeln!(svg, r#"<text x="{}" y="46" font-size="12">{}</text>"#, x + 16.0, xml_escape(flavour.flavour.name))?;
    }
    for (panel, (key, corner)) in first.temps.iter().enumerate() {
        let top = header + panel_height * panel as f64 + 24.0;
        let bottom = top + plot_height;
        writeln!(svg, r#"<g class="panel">"#)?;
        writeln!(svg, r#"<text x="{}" y="{}" font-size="13" text-anchor="middle">{} ({corner})</text>"#, width / 2.0, top - 8.0, temp_text(*key))?;
        writeln!(svg, r#"<line x1="{left}" y1="{bottom}" x2="{}" y2="{bottom}" stroke="black"/>"#, width - right_margin)?;
        writeln!(svg, r#"<line x1="{left}" y1="{top}" x2="{left}" y2="{bottom}" stroke="black"/>"#)?;
        writeln!(svg, r#"<text x="{1}" y="{0}" font-size="12" text-anchor="middle" transform="rotate(-90 {1} {0})">slowdown (ps)</text>"#, (top + bottom) / 2.0, left - 48.0)?;
        let ticks = (top_value / tick_ps).round() as usize;
        for tick in 0..=ticks {
            let value = tick_ps * tick as f64;
            let y = bottom - plot_height * value / top_value;
            writeln!(svg, r#"<line x1="{}" y1="{y:.1}" x2="{left}" y2="{y:.1}" stroke="black"/>"#, left - 4.0)?;
            writeln!(svg, r#"<text x="{}" y="{:.1}" font-size="10" text-anchor="end">{value}</text>"#, left - 6.0, y + 4.0)?;
        }
        for (index, (pin, edge)) in groups.iter().enumerate() {
            let x0 = left + group_width * index as f64 + 3.0;
            for (number, flavour) in flavours.iter().enumerate() {
                let pick = &flavour.picks[&((*pin).clone(), Entry::Slowdown(*edge), *key)];
                let bar_height = (pick.value.max(0.0) / top_value * plot_height).min(plot_height);
                let x = x0 + bar * number as f64;
                writeln!(
                    svg,
                    r#"<rect x="{x:.1}" y="{:.1}" width="{:.1}" height="{bar_height:.1}" fill="{}"><title>{}</title></rect>"#,
                    bottom - bar_height,
                    bar - 1.0,
                    COLOURS[number % COLOURS.len()],
                    xml_escape(&format!("{} {} {} {}: {:+.2} ps", flavour.flavour.name, pin.kind, pin.pin, edge.name(), pick.value))
                )?;
            }
            let label_x = x0 + bar * flavours.len() as f64 / 2.0;
            let label_y = bottom + 10.0;
            writeln!(
                svg,
                r#"<text x="{label_x:.1}" y="{label_y:.1}" font-size="9" text-anchor="end" transform="rotate(-60 {label_x:.1} {label_y:.1})">{}</text>"#,
                xml_escape(&format!("{} {} {}", pin.kind, pin.pin, edge.name()))
            )?;
        }
        writeln!(svg, "</g>")?;
    }
    writeln!(svg, r#"<text x="8" y="{}" font-size="9" fill="gray">{}</text>"#, height - 12.0, xml_escape(made_by))?;
    svg.push_str("</svg>\n");
    Ok(svg)
}

pub const SUMMARY: &str = "summary.md";
pub const DEFAULT_DIR: &str = "reports/noise";

/// `prong noise --summary`: the summary of the flavours' files in `dir` (default `reports/noise`
/// under the project).
pub fn summary(root: &Path, dir: Option<PathBuf>) -> Result<()> {
    let dir = dir.unwrap_or_else(|| PathBuf::from(DEFAULT_DIR));
    let dir = if dir.is_absolute() { dir } else { root.join(dir) };
    let command = std::env::args().collect::<Vec<_>>().join(" ");
    let made_by = without_machine_paths(&format!("Written by `{command}` (PRONG {}, {})", env!("CARGO_PKG_VERSION"), crate::characterise::commit_note()));
    for path in write_summary(&dir, &made_by)? {
        eprintln!("wrote {}", path.display());
    }
    Ok(())
}
pub const FIGURE: &str = "summary.svg";

/// Read the flavours' files in `dir` and write the summary and its figure beside them.
pub fn write_summary(dir: &Path, made_by: &str) -> Result<Vec<PathBuf>> {
    let flavours = read_flavours(dir)?;
    let text = format_summary(made_by, &flavours, FIGURE)?;
    let figure = format_figure(made_by, &flavours)?;
    let (text_path, figure_path) = (dir.join(SUMMARY), dir.join(FIGURE));
    write_text(&text_path, &text)?;
    write_text(&figure_path, &figure)?;
    Ok(vec![text_path, figure_path])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::worst::{DelayWorst, GlitchWorst};

    const R: Flavour = FLAVOURS[0];
    const L: Flavour = FLAVOURS[1];

    fn delay(victim: &str, temp_c: f64, edge: Edge, objective: Objective, change_ps: f64) -> WorstRow {
        let nominal_ps = 100.0;
        WorstRow {
            victim: victim.to_string(),
            corner: if temp_c < 0.0 { "tt_cold".to_string() } else { "tt_hot".to_string() },
            temp_c,
            case: Case::Delay { edge, objective },
            worst: Worst::Delay(DelayWorst {
                change_ps,
                change_pct: change_ps,
                delay_ps: nominal_ps + change_ps,
                nominal_ps,
                pattern: if objective == Objective::Slowdown { Pattern::Opposite } else { Pattern::Same },
                skew_ps: 39.054,
                skew_step: 1,
                skew_position: SkewPosition::InSpan,
                vdd: [0.9, 1.1, 1.1, 1.0],
                ground: [0.1, 0.0, 0.0, 0.05],
                search: SearchState::Finished,
            }),
        }
    }

    fn glitch(victim: &str, temp_c: f64, level: Level, node: GlitchObjective, peak_mv: f64) -> WorstRow {
        WorstRow {
            victim: victim.to_string(),
            corner: if temp_c < 0.0 { "tt_cold".to_string() } else { "tt_hot".to_string() },
            temp_c,
            case: Case::Glitch { level, node },
            worst: Worst::Glitch(GlitchWorst { peak_mv, peak_pct: peak_mv / 7.0, aggressor: Edge::Fall, vdd: [0.9; STAGES], ground: [0.1; STAGES], search: SearchState::Finished }),
        }
    }

    /// Every row of a victim at one temperature, each value offset by `offset` from a base.
    fn arc_rows(victim: &str, temp_c: f64, offset: f64) -> Vec<WorstRow> {
        let mut rows = Vec::new();
        for edge in Edge::ALL {
            rows.push(delay(victim, temp_c, edge, Objective::Slowdown, 50.0 + offset));
            rows.push(delay(victim, temp_c, edge, Objective::Speedup, -20.0 - offset));
        }
        for level in Level::ALL {
            rows.push(glitch(victim, temp_c, level, GlitchObjective::Input, 100.0 + offset));
            rows.push(glitch(victim, temp_c, level, GlitchObjective::Output, 1.0));
        }
        rows
    }

    fn file(rows: Vec<WorstRow>) -> WorstFile {
        WorstFile { made_by: "Written by a test".to_string(), rows }
    }

    fn pin(kind: &str, name: &str) -> Pin {
        Pin { kind: kind.to_string(), pin: name.to_string() }
    }

    #[test]
    fn worse_picks_the_larger_slowdown_and_glitch_and_the_more_negative_speedup_in_both_orders() {
        for entry in [Entry::Slowdown(Edge::Rise), Entry::Glitch(Level::High)] {
            assert!(entry.worse(12.0, 10.0) && !entry.worse(10.0, 12.0) && !entry.worse(10.0, 10.0));
        }
        let speedup = Entry::Speedup(Edge::Fall);
        assert!(speedup.worse(-12.0, -10.0) && !speedup.worse(-10.0, -12.0) && !speedup.worse(-10.0, -10.0));
    }

    #[test]
    fn the_worst_side_state_of_a_pin_is_picked_in_both_orders() {
        let small = arc_rows("XOR2xp5_ASAP7_75t_R:A:B", -40.0, 0.0);
        let large = arc_rows("XOR2xp5_ASAP7_75t_R:A:!B", -40.0, 7.0);
        for (first, second) in [(small.clone(), large.clone()), (large.clone(), small.clone())] {
            let picked = pick_flavour(R, "test", &file([first, second].concat())).unwrap();
            assert_eq!(picked.pins, vec![pin("XOR2xp5", "A")]);
            let at = |entry| &picked.picks[&(pin("XOR2xp5", "A"), entry, -4000)];
            assert_eq!(at(Entry::Slowdown(Edge::Rise)).value, 57.0);
            assert_eq!(at(Entry::Slowdown(Edge::Rise)).victim, "XOR2xp5_ASAP7_75t_R:A:!B");
            assert!(at(Entry::Slowdown(Edge::Rise)).cause.ends_with("state !B"), "{}", at(Entry::Slowdown(Edge::Rise)).cause);
            assert_eq!(at(Entry::Speedup(Edge::Fall)).value, -27.0);
            assert_eq!(at(Entry::Glitch(Level::Low)).value, 107.0);
        }
    }

    #[test]
    fn a_victim_without_a_state_beside_named_ones_is_named_by_its_slowest_path() {
        let plain = arc_rows("XOR2xp5_ASAP7_75t_R:A", -40.0, 5.0);
        let named = arc_rows("XOR2xp5_ASAP7_75t_R:A:B", -40.0, 0.0);
        let picked = pick_flavour(R, "test", &file([named, plain].concat())).unwrap();
        assert_eq!(picked.states[&pin("XOR2xp5", "A")], vec!["B".to_string(), SLOWEST_STATE.to_string()]);
        assert_eq!(pin_text(&picked, &pin("XOR2xp5", "A")), "A (worst of states B, of the slowest nominal path)");
        let slow = &picked.picks[&(pin("XOR2xp5", "A"), Entry::Slowdown(Edge::Rise), -4000)];
        assert!(slow.cause.ends_with(", state of the slowest nominal path"), "{}", slow.cause);
    }

    #[test]
    fn a_pin_of_one_state_names_no_state_and_the_cause_is_short() {
        let picked = pick_flavour(R, "test", &file(arc_rows("INVx1_ASAP7_75t_R:A", 125.0, 0.0))).unwrap();
        let slow = &picked.picks[&(pin("INVx1", "A"), Entry::Slowdown(Edge::Fall), 12500)];
        assert_eq!(slow.cause, "opposite +39 ps, VDD 0.9 1.1 1.1 1 / gnd 0.1 0 0 0.05");
        let glitch = &picked.picks[&(pin("INVx1", "A"), Entry::Glitch(Level::High), 12500)];
        assert_eq!(glitch.cause, "aggressor fall, VDD 0.9 0.9 0.9 0.9 / gnd 0.1 0.1 0.1 0.1");
        assert_eq!(picked.temps, vec![(12500, "tt_hot".to_string())]);
    }

    #[test]
    fn the_worst_pin_of_a_flavour_is_picked_in_both_orders() {
        let small = arc_rows("NAND2xp33_ASAP7_75t_R:A", -40.0, 0.0);
        let large = arc_rows("NAND2xp33_ASAP7_75t_R:B", -40.0, 3.0);
        for (first, second, worst) in [(small.clone(), large.clone(), "B"), (large.clone(), small.clone(), "B")] {
            let picked = pick_flavour(R, "test", &file([first, second].concat())).unwrap();
            for entry in Entry::ALL {
                let (found, _) = worst_of_flavour(&picked, entry, -4000).unwrap();
                assert_eq!(found.pin, worst, "{entry:?}");
            }
        }
    }

    #[test]
    fn the_worst_edge_of_a_flavour_is_picked_in_both_orders() {
        for (rise, fall, worst) in [(50.0, 60.0, Edge::Fall), (60.0, 50.0, Edge::Rise)] {
            let mut rows = arc_rows("INVx1_ASAP7_75t_R:A", -40.0, 0.0);
            for row in &mut rows {
                if let (Case::Delay { edge, .. }, Worst::Delay(delay)) = (row.case, &mut row.worst) {
                    let change = if edge == Edge::Rise { rise } else { fall };
                    // a speedup the negative of the slowdown, so the same edge is worst for both
                    delay.change_ps = if delay.change_ps > 0.0 { change } else { -change };
                }
            }
            let picked = pick_flavour(R, "test", &file(rows)).unwrap();
            let slowdowns = [Entry::Slowdown(Edge::Rise), Entry::Slowdown(Edge::Fall)];
            let speedups = [Entry::Speedup(Edge::Rise), Entry::Speedup(Edge::Fall)];
            assert_eq!(worst_over(&picked, &slowdowns, -4000).unwrap().0, Entry::Slowdown(worst));
            assert_eq!(worst_over(&picked, &speedups, -4000).unwrap().0, Entry::Speedup(worst));
            assert_eq!(worst_over(&picked, &speedups, -4000).unwrap().2.value, -60.0);
        }
    }

    #[test]
    fn a_row_without_a_value_fails_with_its_victim() {
        let mut rows = arc_rows("INVx1_ASAP7_75t_R:A", -40.0, 0.0);
        rows[1].worst = Worst::Stopped("every rung failed".to_string());
        let error = format!("{:#}", pick_flavour(R, "test", &file(rows)).unwrap_err());
        assert!(error.contains("INVx1_ASAP7_75t_R:A at tt_cold: speedup, rise has no value") && error.contains("every rung failed"), "{error}");
    }

    #[test]
    fn a_cell_of_another_flavour_an_empty_file_and_a_missing_entry_fail() {
        let error = format!("{:#}", pick_flavour(L, "test", &file(arc_rows("INVx1_ASAP7_75t_R:A", -40.0, 0.0))).unwrap_err());
        assert!(error.contains("not a cell of the L flavour"), "{error}");
        let error = format!("{:#}", pick_flavour(R, "test", &file(Vec::new())).unwrap_err());
        assert!(error.contains("no rows"), "{error}");
        let rows: Vec<WorstRow> = arc_rows("INVx1_ASAP7_75t_R:A", -40.0, 0.0).into_iter().filter(|row| row.case != Case::Glitch { level: Level::High, node: GlitchObjective::Input }).collect();
        let error = format!("{:#}", pick_flavour(R, "test", &file(rows)).unwrap_err());
        assert!(error.contains("no row gives the glitch at the receiver input, input high of INVx1 pin A at -40 C"), "{error}");
    }

    #[test]
    fn a_temperature_at_two_corners_fails() {
        let mut rows = arc_rows("INVx1_ASAP7_75t_R:A", -40.0, 0.0);
        rows[3].corner = "ss_cold".to_string();
        let error = format!("{:#}", pick_flavour(R, "test", &file(rows)).unwrap_err());
        assert!(error.contains("-40 C is corner tt_cold on one row and ss_cold on another"), "{error}");
    }

    #[test]
    fn flavours_without_the_same_pins_or_temperatures_fail_naming_the_flavour_that_lacks_them() {
        let r = pick_flavour(R, "r.csv", &file([arc_rows("INVx1_ASAP7_75t_R:A", -40.0, 0.0), arc_rows("BUFx4_ASAP7_75t_R:A", -40.0, 0.0)].concat())).unwrap();
        let l = pick_flavour(L, "l.csv", &file(arc_rows("INVx1_ASAP7_75t_L:A", -40.0, 0.0))).unwrap();
        for pair in [vec![r.clone(), l.clone()], vec![l.clone(), r.clone()]] {
            let error = format!("{:#}", same_cases(&pair).unwrap_err());
            assert!(error.contains("flavour L: l.csv holds no row of BUFx4 pin A, which flavour R holds"), "{error}");
        }
        let hot = pick_flavour(L, "l.csv", &file([arc_rows("INVx1_ASAP7_75t_L:A", -40.0, 0.0), arc_rows("BUFx4_ASAP7_75t_L:A", 125.0, 0.0), arc_rows("BUFx4_ASAP7_75t_L:A", -40.0, 0.0)].concat()));
        let error = format!("{:#}", hot.unwrap_err());
        assert!(error.contains("no row gives the slowdown, rise of INVx1 pin A at 125 C"), "{error}");
    }

    #[test]
    fn each_column_holds_its_own_flavour_and_temperature() {
        let mut r_rows = arc_rows("INVx1_ASAP7_75t_R:A", -40.0, 0.0);
        r_rows.extend(arc_rows("INVx1_ASAP7_75t_R:A", 125.0, 1.0));
        let mut l_rows = arc_rows("INVx1_ASAP7_75t_L:A", 125.0, 3.0);
        l_rows.extend(arc_rows("INVx1_ASAP7_75t_L:A", -40.0, 2.0));
        let flavours = vec![pick_flavour(R, "r.csv", &file(r_rows)).unwrap(), pick_flavour(L, "l.csv", &file(l_rows)).unwrap()];
        let text = format_summary("Written by a test", &flavours, FIGURE).unwrap();
        let line = text.lines().find(|line| line.starts_with("| INVx1 | A | rise | +50.00")).unwrap_or_else(|| panic!("{text}"));
        let values: Vec<&str> = line.split(" | ").skip(3).map(|cell| cell.split("<br>").next().unwrap()).collect();
        assert_eq!(values, vec!["+50.00 ps (+50.0 %)", "+52.00 ps (+52.0 %)", "+51.00 ps (+51.0 %)", "+53.00 ps (+53.0 %)"]);
        assert!(text.contains("| Kind | Pin | Victim edge | R, -40 C | L, -40 C | R, 125 C | L, 125 C |"), "{text}");
        let figure = format_figure("Written by a test", &flavours).unwrap();
        assert!(figure.contains("<title>L INVx1 A rise: +53.00 ps</title>") && figure.contains("-40 C (tt_cold)"), "{figure}");
    }
}
