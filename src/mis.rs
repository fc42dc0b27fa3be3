// Multi-input switching: the pairs of inputs that switch an output together, their tables of
// delay and output transition against skew and input slew, the tables' file and its reading

use crate::config::ArcLimits;
use crate::libfile::Group;
use crate::logic::{Logic, when_of};
use crate::tables::Table;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::fmt::Write;

/// Most points a skew axis may reach by refinement.
pub const MAX_SKEWS: usize = 33;

/// The narrowest interval that refinement splits further, in ps: its halves would be 1.25 ps.
pub const MIN_SPLIT_PS: f64 = 2.5;

/// The first skew step of an axis, in ps; the axis doubles from it to its ends.
pub const FIRST_SKEW_PS: f64 = 20.0;

/// Whether one input of a pair alone switches the output, or both are needed.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Need {
    /// Either input alone switches the output: the output follows the earlier input
    Either,
    /// Both inputs are needed: the output follows the later input
    Both,
}

impl Need {
    pub fn word(self) -> &'static str {
        match self {
            Need::Either => "either",
            Need::Both => "both",
        }
    }

    /// Which crossing the delay runs from.
    pub fn reference_word(self) -> &'static str {
        match self {
            Need::Either => "earlier",
            Need::Both => "later",
        }
    }
}

/// Two inputs that switch one output together, with the other inputs held.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Pair {
    pub output: String,
    /// The two inputs in the cell's input order; skew is the second's crossing less the first's
    pub first: String,
    pub second: String,
    pub first_rise: bool,
    pub second_rise: bool,
    pub output_rise: bool,
    /// The other inputs and their held levels, in the cell's input order
    pub side: Vec<(String, bool)>,
    pub need: Need,
}

/// The single-input arc that a pair's delay tends to at one end of the skew axis.
#[derive(Debug, Clone, PartialEq)]
pub struct FarArc {
    pub pin: String,
    pub input_rise: bool,
    /// Every other input of the cell with its level, in the cell's input order
    pub side: Vec<(String, bool)>,
}

impl FarArc {
    pub fn when(&self) -> String {
        when_of(&self.side)
    }
}

fn edge(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

impl Pair {
    pub fn when(&self) -> String {
        when_of(&self.side)
    }

    /// A short name: `A fall B fall to Y rise`, with the side state where there is one.
    pub fn name(&self) -> String {
        let mut name = format!(
            "{} {} {} {} to {} {}",
            self.first,
            edge(self.first_rise),
            self.second,
            edge(self.second_rise),
            self.output,
            edge(self.output_rise)
        );
        if !self.side.is_empty() {
            let _ = write!(name, " with {}", self.when());
        }
        name
    }

    /// The input whose crossing the delay runs from at a skew (the second's crossing less the
    /// first's): the earlier where either input alone switches the output, the later where both
    /// are needed, and the first at zero skew.
    pub fn reference(&self, skew_ps: f64) -> &str {
        let second_later = skew_ps > 0.0;
        let second_earlier = skew_ps < 0.0;
        match self.need {
            Need::Either if second_earlier => &self.second,
            Need::Both if second_later => &self.second,
            _ => &self.first,
        }
    }

    /// The single-input arc at the positive (second input later) or the negative end of the axis.
    pub fn far_arc(&self, positive: bool, inputs: &[String]) -> FarArc {
        // the input that sets the delay at that end, and the level of the other one while it switches
        let (pin, rise, other, other_level) = match (self.need, positive) {
            (Need::Either, true) => (&self.first, self.first_rise, &self.second, !self.second_rise),
            (Need::Either, false) => (&self.second, self.second_rise, &self.first, !self.first_rise),
            (Need::Both, true) => (&self.second, self.second_rise, &self.first, self.first_rise),
            (Need::Both, false) => (&self.first, self.first_rise, &self.second, self.second_rise),
        };
        let side = inputs
            .iter()
            .filter(|name| *name != pin)
            .map(|name| {
                if name == other {
                    (name.clone(), other_level)
                } else {
                    let level = self.side.iter().find(|(side, _)| side == name).map(|(_, level)| *level).unwrap_or(false);
                    (name.clone(), level)
                }
            })
            .collect();
        FarArc { pin: pin.clone(), input_rise: rise, side }
    }
}

/// What the logic stage finds of a cell's double switches.
#[derive(Debug, Clone, Default)]
pub struct PairSet {
    pub pairs: Vec<Pair>,
    /// Double switches that leave an output where it was, as `A rise B fall with C at Y`
    pub unchanged: Vec<String>,
    /// Double switches that change the output where only one of the two inputs alone would
    pub one_alone: Vec<String>,
}

/// Every pair of inputs that switches an output together in one direction with the other inputs
/// held, classified from the truth table.
pub fn switching_pairs(logic: &Logic) -> PairSet {
    let count = logic.inputs.len();
    let mut set = PairSet::default();
    for output in &logic.outputs {
        for p in 0..count {
            for q in p + 1..count {
                let (bp, bq) = (1usize << (count - 1 - p), 1usize << (count - 1 - q));
                // side vectors from all ones down, as the arcs list their states
                for start in (0..1usize << count).rev() {
                    let before = output.truth[start];
                    let after = output.truth[start ^ bp ^ bq];
                    let first_alone = output.truth[start ^ bp];
                    let second_alone = output.truth[start ^ bq];
                    let levels = logic.vector(start);
                    let side: Vec<(String, bool)> =
                        levels.iter().enumerate().filter(|(k, _)| *k != p && *k != q).map(|(_, level)| level.clone()).collect();
                    let first_rise = start & bp == 0;
                    let second_rise = start & bq == 0;
                    let label = || {
                        let mut text = format!("{} {} {} {}", logic.inputs[p], edge(first_rise), logic.inputs[q], edge(second_rise));
                        if !side.is_empty() {
                            let _ = write!(text, " with {}", when_of(&side));
                        }
                        let _ = write!(text, " at {}", output.name);
                        text
                    };
                    if before == after {
                        // only where one input alone would switch it: the pair then meets in a pulse
                        if first_alone != before || second_alone != before {
                            set.unchanged.push(label());
                        }
                        continue;
                    }
                    let need = if first_alone == after && second_alone == after {
                        Need::Either
                    } else if first_alone == before && second_alone == before {
                        Need::Both
                    } else {
                        set.one_alone.push(label());
                        continue;
                    };
                    set.pairs.push(Pair {
                        output: output.name.clone(),
                        first: logic.inputs[p].clone(),
                        second: logic.inputs[q].clone(),
                        first_rise,
                        second_rise,
                        output_rise: after,
                        side,
                        need,
                    });
                }
            }
        }
    }
    set
}

/// The starting skew axis of a pair: zero, then from `FIRST_SKEW_PS` doubling on each side
/// until it reaches `reach_ps`.
pub fn base_skews(reach_ps: f64) -> Result<Vec<f64>> {
    if !(reach_ps.is_finite() && reach_ps > 0.0) {
        bail!("a skew axis needs a reach above 0 ps, not {reach_ps}");
    }
    let mut side = vec![FIRST_SKEW_PS];
    while *side.last().unwrap() < reach_ps {
        let next = side.last().unwrap() * 2.0;
        side.push(next);
    }
    let mut axis: Vec<f64> = side.iter().rev().map(|skew| -skew).collect();
    axis.push(0.0);
    axis.extend(side);
    Ok(axis)
}

/// The delay and output transition of one pair at the middle load of its pin's grid.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct MisTable {
    pub cell: String,
    pub pair: Pair,
    pub load_ff: f64,
    /// Common input slew of the two inputs (ps), index_1
    pub slews_ps: Vec<f64>,
    /// Second input's crossing less the first's (ps), index_2
    pub skews_ps: Vec<f64>,
    /// delay_ps[i][j] at slews_ps[i] and skews_ps[j], from the reference input's crossing
    pub delay_ps: Vec<Vec<f64>>,
    pub transition_ps: Vec<Vec<f64>>,
}

fn check_range(axis: &[f64], value: f64, name: &str) -> Result<()> {
    let (Some(first), Some(last)) = (axis.first(), axis.last()) else {
        bail!("the table has no {name} axis");
    };
    if !(value >= *first && value <= *last) {
        bail!("{name} {value} ps lies outside the table's {first} to {last} ps");
    }
    Ok(())
}

impl MisTable {
    fn table(&self, values: &[Vec<f64>]) -> Table {
        Table { index_1: self.slews_ps.clone(), index_2: self.skews_ps.clone(), values: values.to_vec() }
    }

    fn at(&self, values: &[Vec<f64>], slew_ps: f64, skew_ps: f64) -> Result<f64> {
        check_range(&self.slews_ps, slew_ps, "slew")?;
        check_range(&self.skews_ps, skew_ps, "skew")?;
        self.table(values).interpolate(slew_ps, skew_ps).with_context(|| format!("{} {}", self.cell, self.pair.name()))
    }

    /// Bilinear interpolation of the delay in slew and skew; a point past either axis is refused.
    pub fn delay_at(&self, slew_ps: f64, skew_ps: f64) -> Result<f64> {
        self.at(&self.delay_ps, slew_ps, skew_ps)
    }

    pub fn transition_at(&self, slew_ps: f64, skew_ps: f64) -> Result<f64> {
        self.at(&self.transition_ps, slew_ps, skew_ps)
    }

    /// The key of the table in the skew grid file and the report.
    pub fn key(&self) -> String {
        self.pair.name()
    }
}

/// The delay and output transition of a single-input arc in a written Liberty, at one load.
#[derive(Debug, Clone)]
pub struct SingleArc {
    pub when: String,
    pub delay: Table,
    pub transition: Table,
}

impl SingleArc {
    pub fn delay_at(&self, slew_ps: f64, load_ff: f64) -> Result<f64> {
        self.delay.interpolate(slew_ps, load_ff)
    }

    pub fn transition_at(&self, slew_ps: f64, load_ff: f64) -> Result<f64> {
        self.transition.interpolate(slew_ps, load_ff)
    }
}

fn liberty_table(group: &Group, kind: &str) -> Result<Table> {
    let tables: Vec<&Group> = group.groups_of(kind).collect();
    let [table] = tables.as_slice() else {
        bail!("{}: the timing group holds {} {kind} tables, not one", group.at(), tables.len());
    };
    Ok(Table { index_1: table.numbers("index_1")?, index_2: table.numbers("index_2")?, values: table.number_rows("values")? })
}

/// The timing group of a single-input arc in a written Liberty: the group of its state's `when`,
/// or the group without `when` where the pin has one state only.
pub fn single_arc(library: &Group, cell: &str, output: &str, far: &FarArc, output_rise: bool) -> Result<SingleArc> {
    let cell_group = library
        .groups_of("cell")
        .find(|group| group.name() == Some(cell))
        .ok_or_else(|| anyhow!("{}: the library has no cell {cell}", library.at()))?;
    let pin = cell_group
        .groups_of("pin")
        .find(|group| group.name() == Some(output))
        .ok_or_else(|| anyhow!("{}: cell {cell} has no pin {output}", cell_group.at()))?;
    let related: Vec<&Group> = pin
        .groups_of("timing")
        .filter(|group| group.simple_attr("related_pin").ok().flatten().is_some_and(|attr| attr.value == far.pin))
        .collect();
    if related.is_empty() {
        bail!("{}: {cell} pin {output} has no timing group of related pin {}", pin.at(), far.pin);
    }
    let when = far.when();
    let with_when = related.iter().find(|group| group.simple_attr("when").ok().flatten().is_some_and(|attr| attr.value == when));
    let plain: Vec<&&Group> = related.iter().filter(|group| group.simple_attr("when").ok().flatten().is_none()).collect();
    let group = match (with_when, plain.as_slice()) {
        (Some(group), _) => *group,
        (None, [only]) if related.len() == 1 => *only,
        _ => bail!("{}: {cell} has no timing group from {} to {output} with when \"{when}\"", pin.at(), far.pin),
    };
    let (delay, transition) = if output_rise { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
    Ok(SingleArc { when, delay: liberty_table(group, delay)?, transition: liberty_table(group, transition)? })
}

/// How far the delay at one end of a table's skew axis lies from its single-input arc.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FarEnd {
    pub slew_ps: f64,
    pub skew_ps: f64,
    pub pin: String,
    /// The side state of the single-input arc, as the Liberty writes `when`
    pub when: String,
    pub table_ps: f64,
    pub liberty_ps: f64,
    pub bound_ps: f64,
}

impl FarEnd {
    pub fn error_ps(&self) -> f64 {
        self.table_ps - self.liberty_ps
    }

    /// The error as a share of the bound; above 1 misses.
    pub fn ratio(&self) -> f64 {
        self.error_ps().abs() / self.bound_ps
    }
}

/// The delay at both ends of the skew axis, at every slew, against the single-input arcs.
pub fn far_ends(table: &MisTable, arcs: [&SingleArc; 2], pins: [&str; 2], limits: &ArcLimits) -> Result<Vec<FarEnd>> {
    let mut ends = Vec::new();
    let (Some(&low), Some(&high)) = (table.skews_ps.first(), table.skews_ps.last()) else {
        bail!("{} {}: empty skew axis", table.cell, table.key());
    };
    for (i, slew) in table.slews_ps.iter().enumerate() {
        for (k, (skew, column)) in [(low, 0), (high, table.skews_ps.len() - 1)].into_iter().enumerate() {
            // arcs[0] holds the negative end, arcs[1] the positive
            let liberty_ps = arcs[k].delay_at(*slew, table.load_ff)?;
            let table_ps = table.delay_ps[i][column];
            ends.push(FarEnd { slew_ps: *slew, skew_ps: skew, pin: pins[k].to_string(), when: arcs[k].when.clone(), table_ps, liberty_ps, bound_ps: limits.bound_ps(liberty_ps) });
        }
    }
    Ok(ends)
}

/// The end that lies farthest from its arc, as a share of its bound; the first of equals.
pub fn worst_end(ends: &[FarEnd]) -> Option<&FarEnd> {
    ends.iter().fold(None, |worst: Option<&FarEnd>, end| match worst {
        Some(kept) if kept.ratio() >= end.ratio() => Some(kept),
        _ => Some(end),
    })
}

/// Thresholds and units that the tables share with their Liberty.
#[derive(Debug, Clone, PartialEq)]
pub struct MisHeader {
    pub library: String,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
}

fn numbers_line(values: &[f64]) -> String {
    values.iter().map(|value| crate::liberty::number(*value)).collect::<Vec<_>>().join(" ")
}

const FILE_NOTE: &str = "\
# Multi-input switching tables, one block a pair of inputs that switch one output together
# with the other inputs held. Written by PRONG from its own ngspice runs on the kit's
# transistor netlist; neither OpenSTA nor Yosys reads this file.
#
# Units and thresholds are those of the Liberty beside it: times in ps, loads in fF, delays
# between the input and output thresholds below, transitions between the slew thresholds.
# Each block gives:
#   cell, output and its edge, the two inputs and their edges, when (the held inputs, as the
#   Liberty writes `when`, or - where there are none);
#   need: `either` where either input alone switches the output, and the delay runs from the
#   earlier input's crossing; `both` where both are needed, and it runs from the later one's;
#   load: the output load of every point, the middle index of the first input's own grid;
#   slews (index_1): the common input slew of the two inputs;
#   skews (index_2): the second input's crossing less the first's, so a positive skew means
#   the second input arrives later;
#   one `delay` and one `transition` row a slew, in the order of the slews, a value a skew.
# Between points, interpolate bilinearly in slew and skew; no point past an axis is defined.
";

/// The text of a corner's `.mis` file.
pub fn write_file(header: &MisHeader, tables: &[MisTable], provenance: &str) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# {provenance}");
    out.push_str(FILE_NOTE);
    let n = crate::liberty::number;
    let _ = writeln!(out, "library {}", header.library);
    let _ = writeln!(out, "time_unit 1ps");
    let _ = writeln!(out, "capacitive_load_unit 1ff");
    let _ = writeln!(out, "input_threshold_pct_rise {}", n(header.input_threshold_pct_rise));
    let _ = writeln!(out, "input_threshold_pct_fall {}", n(header.input_threshold_pct_fall));
    let _ = writeln!(out, "output_threshold_pct_rise {}", n(header.output_threshold_pct_rise));
    let _ = writeln!(out, "output_threshold_pct_fall {}", n(header.output_threshold_pct_fall));
    let _ = writeln!(out, "slew_lower_threshold_pct_rise {}", n(header.slew_lower_threshold_pct_rise));
    let _ = writeln!(out, "slew_upper_threshold_pct_rise {}", n(header.slew_upper_threshold_pct_rise));
    let _ = writeln!(out, "slew_lower_threshold_pct_fall {}", n(header.slew_lower_threshold_pct_fall));
    let _ = writeln!(out, "slew_upper_threshold_pct_fall {}", n(header.slew_upper_threshold_pct_fall));
    for table in tables {
        let pair = &table.pair;
        let _ = writeln!(out);
        let _ = writeln!(out, "table");
        let _ = writeln!(out, "cell {}", table.cell);
        let _ = writeln!(out, "output {} {}", pair.output, edge(pair.output_rise));
        let _ = writeln!(out, "inputs {} {} {} {}", pair.first, edge(pair.first_rise), pair.second, edge(pair.second_rise));
        let when = pair.when();
        let _ = writeln!(out, "when {}", if when.is_empty() { "-".to_string() } else { when });
        let _ = writeln!(out, "need {}", pair.need.word());
        let _ = writeln!(out, "load {}", n(table.load_ff));
        let _ = writeln!(out, "slews {}", numbers_line(&table.slews_ps));
        let _ = writeln!(out, "skews {}", numbers_line(&table.skews_ps));
        for row in &table.delay_ps {
            let _ = writeln!(out, "delay {}", numbers_line(row));
        }
        for row in &table.transition_ps {
            let _ = writeln!(out, "transition {}", numbers_line(row));
        }
        let _ = writeln!(out, "end");
    }
    out
}

/// The side levels of a `when` as the file writes it, in the order written.
fn parse_when(text: &str) -> Result<Vec<(String, bool)>> {
    if text == "-" {
        return Ok(Vec::new());
    }
    let inner = text.strip_prefix('(').and_then(|rest| rest.strip_suffix(')')).unwrap_or(text);
    inner
        .split('*')
        .map(|term| {
            let term = term.trim();
            let (name, level) = match term.strip_prefix('!') {
                Some(name) => (name, false),
                None => (term, true),
            };
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("'{term}' is not an input or its negation");
            }
            Ok((name.to_string(), level))
        })
        .collect()
}

fn parse_edge(word: &str) -> Result<bool> {
    match word {
        "rise" => Ok(true),
        "fall" => Ok(false),
        _ => bail!("'{word}' is neither rise nor fall"),
    }
}

fn parse_numbers(text: &str) -> Result<Vec<f64>> {
    text.split_whitespace()
        .map(|word| match word.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => bail!("'{word}' is not a number"),
        })
        .collect()
}

fn increasing(axis: &[f64], name: &str) -> Result<()> {
    if axis.is_empty() {
        bail!("no {name}");
    }
    if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("the {name} do not increase");
    }
    Ok(())
}

/// Read a `.mis` file; a missing line, a garbled value or a table whose rows do not match its
/// axes fails with the line.
pub fn read_file(text: &str, name: &str) -> Result<(MisHeader, Vec<MisTable>)> {
    let mut header_values: Vec<(String, String)> = Vec::new();
    let mut tables = Vec::new();
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty() && !line.trim_start().starts_with('#')).peekable();
    while let Some((number, line)) = lines.peek().cloned() {
        if line.trim() == "table" {
            break;
        }
        lines.next();
        let (key, value) = line.trim().split_once(' ').ok_or_else(|| anyhow!("{name}:{}: '{line}' has no value", number + 1))?;
        header_values.push((key.to_string(), value.trim().to_string()));
    }
    let get = |key: &str| -> Result<String> {
        header_values.iter().find(|(k, _)| k == key).map(|(_, v)| v.clone()).ok_or_else(|| anyhow!("{name}: the header has no {key} line"))
    };
    let pct = |key: &str| -> Result<f64> {
        let text = get(key)?;
        text.parse::<f64>().map_err(|_| anyhow!("{name}: {key} '{text}' is not a number"))
    };
    for (key, wanted) in [("time_unit", "1ps"), ("capacitive_load_unit", "1ff")] {
        let value = get(key)?;
        if value != wanted {
            bail!("{name}: {key} is {value}, and the reader takes {wanted} only");
        }
    }
    let header = MisHeader {
        library: get("library")?,
        input_threshold_pct_rise: pct("input_threshold_pct_rise")?,
        input_threshold_pct_fall: pct("input_threshold_pct_fall")?,
        output_threshold_pct_rise: pct("output_threshold_pct_rise")?,
        output_threshold_pct_fall: pct("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: pct("slew_lower_threshold_pct_rise")?,
        slew_upper_threshold_pct_rise: pct("slew_upper_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: pct("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_fall: pct("slew_upper_threshold_pct_fall")?,
    };
    while let Some((number, line)) = lines.next() {
        let at = |n: usize| format!("{name}:{}", n + 1);
        if line.trim() != "table" {
            bail!("{}: '{line}' stands outside a table", at(number));
        }
        let start = number;
        let mut field = |key: &str| -> Result<(usize, String)> {
            let (n, line) = lines.next().ok_or_else(|| anyhow!("{}: the table ends before its {key} line", at(start)))?;
            let (word, rest) = line.trim().split_once(' ').unwrap_or((line.trim(), ""));
            if word != key {
                bail!("{}: '{}' where the table's {key} line should be", at(n), line.trim());
            }
            Ok((n, rest.trim().to_string()))
        };
        let (_, cell) = field("cell")?;
        let (n, output) = field("output")?;
        let output_words: Vec<&str> = output.split_whitespace().collect();
        let [output_name, output_edge] = output_words.as_slice() else {
            bail!("{}: output '{output}' is not a pin and an edge", at(n));
        };
        let output_rise = parse_edge(output_edge).with_context(|| at(n))?;
        let (n, inputs) = field("inputs")?;
        let words: Vec<&str> = inputs.split_whitespace().collect();
        let [first, first_edge, second, second_edge] = words.as_slice() else {
            bail!("{}: inputs '{inputs}' is not two pins, each with its edge", at(n));
        };
        let first_rise = parse_edge(first_edge).with_context(|| at(n))?;
        let second_rise = parse_edge(second_edge).with_context(|| at(n))?;
        let (n, when) = field("when")?;
        let side = parse_when(&when).with_context(|| at(n))?;
        let (n, need) = field("need")?;
        let need = match need.as_str() {
            "either" => Need::Either,
            "both" => Need::Both,
            other => bail!("{}: need '{other}' is neither either nor both", at(n)),
        };
        let (n, load) = field("load")?;
        let load_ff = match load.parse::<f64>() {
            Ok(value) if value.is_finite() && value > 0.0 => value,
            _ => bail!("{}: load '{load}' is not a load above 0 fF", at(n)),
        };
        let (n, slews) = field("slews")?;
        let slews_ps = parse_numbers(&slews).with_context(|| at(n))?;
        increasing(&slews_ps, "slews").with_context(|| at(n))?;
        let (n, skews) = field("skews")?;
        let skews_ps = parse_numbers(&skews).with_context(|| at(n))?;
        increasing(&skews_ps, "skews").with_context(|| at(n))?;
        let mut rows = |key: &str| -> Result<Vec<Vec<f64>>> {
            let mut rows = Vec::new();
            for _ in &slews_ps {
                let (n, values) = field(key)?;
                let row = parse_numbers(&values).with_context(|| at(n))?;
                if row.len() != skews_ps.len() {
                    bail!("{}: {key} row of {} values for {} skews", at(n), row.len(), skews_ps.len());
                }
                rows.push(row);
            }
            Ok(rows)
        };
        let delay_ps = rows("delay")?;
        let transition_ps = rows("transition")?;
        let (n, rest) = field("end")?;
        if !rest.is_empty() {
            bail!("{}: 'end {rest}' has words after end", at(n));
        }
        tables.push(MisTable {
            cell,
            pair: Pair {
                output: output_name.to_string(),
                first: first.to_string(),
                second: second.to_string(),
                first_rise,
                second_rise,
                output_rise,
                side,
                need,
            },
            load_ff,
            slews_ps,
            skews_ps,
            delay_ps,
            transition_ps,
        });
    }
    if tables.is_empty() {
        bail!("{name}: no table");
    }
    Ok((header, tables))
}

/// One committed skew axis: a pair of one cell at one corner.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SkewEntry {
    pub cell: String,
    pub corner: String,
    /// The pair's name, as `Pair::name` writes it
    pub pair: String,
    pub skews: Vec<f64>,
}

#[derive(Debug, Default, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct SkewFileText {
    #[serde(default)]
    axis: Vec<SkewEntry>,
}

/// The refined skew axes, written by `prong mis --refine`.
#[derive(Debug, Default, Clone)]
pub struct SkewFile {
    pub entries: Vec<SkewEntry>,
    /// The intervals that the last refinement left missing, as its comments name them
    pub residual: Vec<String>,
}

impl SkewFile {
    pub fn parse(text: &str) -> Result<SkewFile> {
        let residual = text.lines().filter_map(|line| line.strip_prefix("#   ")).map(str::to_string).collect();
        let file: SkewFileText = toml::from_str(text)?;
        for (k, entry) in file.axis.iter().enumerate() {
            increasing(&entry.skews, "skews").with_context(|| format!("{} {} {}", entry.cell, entry.corner, entry.pair))?;
            if file.axis[..k].iter().any(|other| other.cell == entry.cell && other.corner == entry.corner && other.pair == entry.pair) {
                bail!("{} {} {} is given twice", entry.cell, entry.corner, entry.pair);
            }
        }
        Ok(SkewFile { entries: file.axis, residual })
    }

    pub fn read(path: &std::path::Path) -> Result<SkewFile> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the skew grid file {}; `prong mis --refine` writes it", path.display()))?;
        SkewFile::parse(&text).with_context(|| format!("{} is not a valid skew grid file", path.display()))
    }

    pub fn skews(&self, cell: &str, corner: &str, pair: &str) -> Result<Vec<f64>> {
        self.entries
            .iter()
            .find(|entry| entry.cell == cell && entry.corner == corner && entry.pair == pair)
            .map(|entry| entry.skews.clone())
            .ok_or_else(|| anyhow!("the skew grid file has no axis for {cell} {pair} at {corner}; run `prong mis --refine --cells {cell} --corners {corner}`"))
    }

    /// Replace the entries of the given cells and corners, keeping the order of the rest.
    pub fn replace(&mut self, cells: &[String], corners: &[String], fresh: Vec<SkewEntry>) {
        self.entries.retain(|entry| !(cells.contains(&entry.cell) && corners.contains(&entry.corner)));
        self.entries.extend(fresh);
        self.entries.sort_by(|a, b| (&a.cell, &a.corner).cmp(&(&b.cell, &b.corner)));
    }

    /// The file's text, with the intervals that the last refinement left missing as comments.
    pub fn text(&self, command: &str, residual: &[String]) -> String {
        let mut out = format!("# Written by `{command}`. Each pair's skew axis (ps) for its MIS table, refined by midpoint checks.\n");
        if residual.is_empty() {
            out.push_str("# Every interval's midpoint met linear interpolation within half the bound.\n");
        } else {
            let _ = writeln!(out, "# Intervals whose midpoint still missed linear interpolation by more than half the bound ({}):", residual.len());
            for note in residual {
                let _ = writeln!(out, "#   {note}");
            }
        }
        for entry in &self.entries {
            let _ = writeln!(out, "\n[[axis]]");
            let _ = writeln!(out, "cell = \"{}\"", entry.cell);
            let _ = writeln!(out, "corner = \"{}\"", entry.corner);
            let _ = writeln!(out, "pair = \"{}\"", entry.pair);
            // every digit, so an axis reads back exactly as it was refined
            let skews: Vec<String> = entry.skews.iter().map(|skew| format!("{skew:?}")).collect();
            let _ = writeln!(out, "skews = [{}]", skews.join(", "));
        }
        out
    }
}

/// Whether the midpoint of a skew interval misses linear interpolation between its ends by
/// more than half the bound, in the delay or in the transition. Each value is (delay, transition) in ps.
pub fn midpoint_misses(low: (f64, f64), high: (f64, f64), mid: (f64, f64), limits: &ArcLimits) -> bool {
    let (delay, transition) = midpoint_shares(low, high, mid, limits);
    delay > 0.5 || transition > 0.5
}

/// How far linear interpolation between an interval's ends misses its midpoint, in the delay
/// and in the transition, each as a share of the whole bound at the midpoint's value.
pub fn midpoint_shares(low: (f64, f64), high: (f64, f64), mid: (f64, f64), limits: &ArcLimits) -> (f64, f64) {
    let share = |a: f64, c: f64, m: f64| ((a + c) / 2.0 - m).abs() / limits.bound_ps(m);
    (share(low.0, high.0, mid.0), share(low.1, high.1, mid.1))
}

/// The fixed playback points of a table, off the grid in both axes: at 0.6 of a slew interval
/// and 0.35 of a skew interval, never a refinement midpoint. Slew intervals are the first,
/// the middle and the last; skew intervals those next to zero on each side, the middle of
/// each side and the last on each side.
pub fn playback_points(slews: &[f64], skews: &[f64]) -> Result<Vec<(f64, f64)>> {
    if slews.len() < 2 || skews.len() < 2 {
        bail!("a table needs two points on each axis for playback, not {} slews and {} skews", slews.len(), skews.len());
    }
    let at = |axis: &[f64], k: usize, share: f64| axis[k] + (axis[k + 1] - axis[k]) * share;
    let (ns, nk) = (slews.len() - 1, skews.len() - 1);
    let zero = skews.iter().position(|skew| *skew == 0.0).ok_or_else(|| anyhow!("the skew axis {skews:?} holds no zero skew"))?;
    // intervals on the negative side are 0..zero, on the positive side zero..nk
    let negative_near = zero.saturating_sub(1);
    let positive_near = zero.min(nk - 1);
    let negative_mid = zero / 2;
    let positive_mid = (zero + nk) / 2;
    let (s_first, s_mid, s_last) = (0, ns / 2, ns - 1);
    let picks = [
        (s_first, positive_near),
        (s_first, negative_near),
        (s_first, nk - 1),
        (s_mid, positive_mid.min(nk - 1)),
        (s_mid, negative_mid),
        (s_last, positive_near),
        (s_last, 0),
        (s_last, nk - 1),
    ];
    let mut points: Vec<(f64, f64)> = Vec::new();
    for (s, k) in picks {
        let point = (at(slews, s, 0.6), at(skews, k, 0.35));
        if !points.contains(&point) {
            points.push(point);
        }
    }
    Ok(points)
}

/// One playback point against its table.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PlaybackPoint {
    pub slew_ps: f64,
    pub skew_ps: f64,
    pub delay_sim_ps: f64,
    pub delay_table_ps: f64,
    pub transition_sim_ps: f64,
    pub transition_table_ps: f64,
}

impl PlaybackPoint {
    /// The larger of the delay's and the transition's error, each as a share of its bound.
    pub fn ratio(&self, limits: &ArcLimits) -> f64 {
        let delay = (self.delay_table_ps - self.delay_sim_ps).abs() / limits.bound_ps(self.delay_sim_ps);
        let transition = (self.transition_table_ps - self.transition_sim_ps).abs() / limits.bound_ps(self.transition_sim_ps);
        delay.max(transition)
    }

    pub fn passes(&self, limits: &ArcLimits) -> bool {
        self.ratio(limits) <= 1.0
    }
}

/// The playback point farthest from its table, as a share of its bound; the first of equals.
pub fn worst_playback<'a>(points: &'a [PlaybackPoint], limits: &ArcLimits) -> Option<&'a PlaybackPoint> {
    points.iter().fold(None, |worst: Option<&PlaybackPoint>, point| match worst {
        Some(kept) if kept.ratio(limits) >= point.ratio(limits) => Some(kept),
        _ => Some(point),
    })
}

/// The largest MIS effect of a table: the delay that lies farthest from the single-input arc of
/// its reference input at the same slew, with its skew. Ties keep the first.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Effect {
    pub slew_ps: f64,
    pub skew_ps: f64,
    pub delay_ps: f64,
    pub single_ps: f64,
}

impl Effect {
    pub fn change_ps(&self) -> f64 {
        self.delay_ps - self.single_ps
    }

    pub fn change_pct(&self) -> f64 {
        100.0 * self.change_ps() / self.single_ps
    }
}

/// The largest change of a table against its single-input arcs, where `single(slew, positive)`
/// gives the arc's delay at the table's load on the side of the skew.
pub fn largest_effect(table: &MisTable, single: &dyn Fn(f64, bool) -> Result<f64>) -> Result<Effect> {
    let mut best: Option<Effect> = None;
    for (i, slew) in table.slews_ps.iter().enumerate() {
        for (j, skew) in table.skews_ps.iter().enumerate() {
            // at zero skew both sides' arcs apply; the nearer one is the effect's reference
            let candidates: Vec<bool> = if *skew > 0.0 {
                vec![true]
            } else if *skew < 0.0 {
                vec![false]
            } else {
                vec![true, false]
            };
            let delay = table.delay_ps[i][j];
            let mut nearest: Option<f64> = None;
            for positive in candidates {
                let value = single(*slew, positive)?;
                if nearest.is_none_or(|kept| (delay - value).abs() < (delay - kept).abs()) {
                    nearest = Some(value);
                }
            }
            let effect = Effect { slew_ps: *slew, skew_ps: *skew, delay_ps: delay, single_ps: nearest.unwrap() };
            if best.as_ref().is_none_or(|kept| effect.change_pct().abs() > kept.change_pct().abs()) {
                best = Some(effect);
            }
        }
    }
    best.ok_or_else(|| anyhow!("{} {}: empty table", table.cell, table.key()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::Output;

    fn logic_of(inputs: &[&str], function: &dyn Fn(&[bool]) -> bool) -> Logic {
        let count = inputs.len();
        let truth = (0..1usize << count)
            .map(|index| {
                let levels: Vec<bool> = (0..count).map(|k| index >> (count - 1 - k) & 1 == 1).collect();
                function(&levels)
            })
            .collect();
        Logic {
            cell: "CELL".into(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: vec![Output { name: "Y".into(), function: String::new(), truth }],
            arcs: Vec::new(),
        }
    }

    fn nand2() -> Logic {
        logic_of(&["A", "B"], &|v| !(v[0] && v[1]))
    }

    fn limits() -> ArcLimits {
        ArcLimits { arc_error_pct: 5.0, arc_error_ps: 2.0 }
    }

    #[test]
    fn nand2_has_one_pair_a_direction_and_both_classes() {
        let set = switching_pairs(&nand2());
        assert_eq!(set.pairs.len(), 2, "{:?}", set.pairs);
        let falling = set.pairs.iter().find(|pair| !pair.first_rise).unwrap();
        assert_eq!((falling.second_rise, falling.output_rise, falling.need), (false, true, Need::Either));
        let rising = set.pairs.iter().find(|pair| pair.first_rise).unwrap();
        assert_eq!((rising.second_rise, rising.output_rise, rising.need), (true, false, Need::Both));
        // the two opposite switches leave Y where it was, apart from a pulse
        assert_eq!(set.unchanged.len(), 2, "{:?}", set.unchanged);
        assert!(set.one_alone.is_empty());
    }

    #[test]
    fn xor2_has_no_pair() {
        let set = switching_pairs(&logic_of(&["A", "B"], &|v| v[0] != v[1]));
        assert!(set.pairs.is_empty(), "{:?}", set.pairs);
        assert_eq!(set.unchanged.len(), 4);
    }

    #[test]
    fn pairs_of_the_five_kinds_are_counted() {
        let nand3 = logic_of(&["A", "B", "C"], &|v| !(v[0] && v[1] && v[2]));
        let aoi22 = logic_of(&["A1", "A2", "B1", "B2"], &|v| !((v[0] && v[1]) || (v[2] && v[3])));
        let oai21 = logic_of(&["A1", "A2", "B"], &|v| !((v[0] || v[1]) && v[2]));
        let maj = logic_of(&["A", "B", "C"], &|v| (v[0] && v[1]) || (v[1] && v[2]) || (v[0] && v[2]));
        assert_eq!(switching_pairs(&nand3).pairs.len(), 6);
        assert_eq!(switching_pairs(&aoi22).pairs.len(), 20);
        assert_eq!(switching_pairs(&oai21).pairs.len(), 6);
        let majority = switching_pairs(&maj);
        assert_eq!(majority.pairs.len(), 12);
        // with C low, A and B rising together need both; with C high, either alone
        let ab_rise: Vec<&Pair> = majority.pairs.iter().filter(|p| p.first == "A" && p.second == "B" && p.first_rise).collect();
        assert_eq!(ab_rise.len(), 2);
        for pair in ab_rise {
            let c_high = pair.side == vec![("C".to_string(), true)];
            assert_eq!(pair.need, if c_high { Need::Either } else { Need::Both }, "{}", pair.name());
        }
    }

    #[test]
    fn reference_input_on_nand2_in_both_directions_and_both_orders() {
        let set = switching_pairs(&nand2());
        let controlling = set.pairs.iter().find(|pair| pair.need == Need::Either).unwrap();
        let non_controlling = set.pairs.iter().find(|pair| pair.need == Need::Both).unwrap();
        // B later (positive skew): either alone follows A, the earlier; both needed follows B
        assert_eq!(controlling.reference(30.0), "A");
        assert_eq!(non_controlling.reference(30.0), "B");
        // A later (negative skew): the other way round
        assert_eq!(controlling.reference(-30.0), "B");
        assert_eq!(non_controlling.reference(-30.0), "A");
        let inputs = vec!["A".to_string(), "B".to_string()];
        // the far ends: the earlier input with the other at its start, the later with the other switched
        let far = controlling.far_arc(true, &inputs);
        assert_eq!((far.pin.as_str(), far.input_rise, far.when()), ("A", false, "B".to_string()));
        let far = non_controlling.far_arc(true, &inputs);
        assert_eq!((far.pin.as_str(), far.input_rise, far.when()), ("B", true, "A".to_string()));
        let far = non_controlling.far_arc(false, &inputs);
        assert_eq!((far.pin.as_str(), far.when()), ("A", "B".to_string()));
    }

    #[test]
    fn far_arc_keeps_the_held_inputs() {
        let aoi22 = logic_of(&["A1", "A2", "B1", "B2"], &|v| !((v[0] && v[1]) || (v[2] && v[3])));
        let set = switching_pairs(&aoi22);
        let pair = set
            .pairs
            .iter()
            .find(|p| p.first == "A1" && p.second == "A2" && p.first_rise && p.side == vec![("B1".into(), true), ("B2".into(), false)])
            .unwrap();
        assert_eq!(pair.need, Need::Both);
        let inputs: Vec<String> = ["A1", "A2", "B1", "B2"].iter().map(|s| s.to_string()).collect();
        assert_eq!(pair.far_arc(true, &inputs).when(), "(A1 * B1 * !B2)");
        assert_eq!(pair.far_arc(false, &inputs).when(), "(A2 * B1 * !B2)");
    }

    fn table() -> MisTable {
        let pair = switching_pairs(&nand2()).pairs.into_iter().find(|p| p.need == Need::Either).unwrap();
        MisTable {
            cell: "NAND2xp33_ASAP7_75t_R".into(),
            pair,
            load_ff: 2.88,
            slews_ps: vec![10.0, 20.0, 40.0],
            skews_ps: vec![-40.0, 0.0, 20.0, 60.0],
            // every corner differs
            delay_ps: vec![vec![40.0, 20.0, 30.0, 42.0], vec![45.0, 25.0, 33.0, 47.0], vec![55.0, 31.0, 40.0, 58.0]],
            transition_ps: vec![vec![60.0, 40.0, 45.0, 61.0], vec![62.0, 41.0, 47.0, 64.0], vec![70.0, 50.0, 55.0, 73.0]],
        }
    }

    #[test]
    fn interpolation_off_the_grid_in_both_axes_and_in_the_last_interval() {
        let t = table();
        // the last interval of both axes: slew 30 (half of 20..40), skew 40 (half of 20..60)
        let low = 33.0 + (47.0 - 33.0) * 0.5;
        let high = 40.0 + (58.0 - 40.0) * 0.5;
        assert!((t.delay_at(30.0, 40.0).unwrap() - (low + high) / 2.0).abs() < 1e-9);
        // first intervals, a quarter into slew and a quarter into skew
        let low = 40.0 + (20.0 - 40.0) * 0.25;
        let high = 45.0 + (25.0 - 45.0) * 0.25;
        assert!((t.delay_at(12.5, -30.0).unwrap() - (low + (high - low) * 0.25)).abs() < 1e-9);
        // the transition's own rows
        let low = 45.0 + (61.0 - 45.0) * 0.75;
        let high = 47.0 + (64.0 - 47.0) * 0.75;
        assert!((t.transition_at(15.0, 50.0).unwrap() - (low + high) / 2.0).abs() < 1e-9);
        // on the grid it gives the value
        assert_eq!(t.delay_at(40.0, 60.0).unwrap(), 58.0);
    }

    #[test]
    fn a_point_just_past_either_axis_is_refused() {
        let t = table();
        for (slew, skew, word) in [(40.001, 0.0, "slew"), (9.999, 0.0, "slew"), (20.0, 60.001, "skew"), (20.0, -40.001, "skew")] {
            let error = t.delay_at(slew, skew).unwrap_err().to_string();
            assert!(error.contains(word) && error.contains("outside"), "{error}");
        }
        assert!(t.delay_at(40.0, -40.0).is_ok());
    }

    fn header() -> MisHeader {
        MisHeader {
            library: "prong_tt".into(),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_lower_threshold_pct_fall: 10.0,
            slew_upper_threshold_pct_fall: 90.0,
        }
    }

    #[test]
    fn the_file_reads_back_what_was_written() {
        let mut side = table();
        side.pair.side = vec![("B1".into(), true), ("C".into(), false)];
        let text = write_file(&header(), &[table(), side.clone()], "Written by `prong mis` at commit 0000000");
        let (read_header, tables) = read_file(&text, "prong_tt.mis").unwrap();
        assert_eq!(read_header, header());
        assert_eq!(tables, vec![table(), side]);
    }

    #[test]
    fn a_missing_or_garbled_table_fails_with_its_line() {
        let text = write_file(&header(), &[table()], "Written by a test");
        let line_of = |needle: &str| text.lines().position(|line| line.starts_with(needle)).unwrap() + 1;
        // a garbled value
        let garbled = text.replacen("delay 40 20 30 42", "delay 40 2O 30 42", 1);
        let error = format!("{:#}", read_file(&garbled, "x.mis").unwrap_err());
        assert!(error.contains(&format!("x.mis:{}", line_of("delay 40"))) && error.contains("2O"), "{error}");
        // a row short of a value
        let short = text.replacen("transition 62 41 47 64", "transition 62 41 47", 1);
        let error = format!("{:#}", read_file(&short, "x.mis").unwrap_err());
        assert!(error.contains(&format!("x.mis:{}", line_of("transition 62"))) && error.contains("3 values for 4 skews"), "{error}");
        // a missing line
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with("need")).collect();
        let error = format!("{:#}", read_file(&lines.join("\n"), "x.mis").unwrap_err());
        assert!(error.contains("need line"), "{error}");
        // a cut table
        let cut: Vec<&str> = text.lines().take_while(|line| !line.starts_with("transition 70")).collect();
        let error = format!("{:#}", read_file(&cut.join("\n"), "x.mis").unwrap_err());
        assert!(error.contains("ends before its transition line"), "{error}");
        // no table at all, and a missing threshold
        let head: Vec<&str> = text.lines().take_while(|line| *line != "table").collect();
        assert!(read_file(&head.join("\n"), "x.mis").unwrap_err().to_string().contains("no table"));
        let no_threshold = text.replacen("output_threshold_pct_fall 50\n", "", 1);
        assert!(read_file(&no_threshold, "x.mis").unwrap_err().to_string().contains("output_threshold_pct_fall"));
        // skews that do not increase
        let bad_axis = text.replacen("skews -40 0 20 60", "skews -40 20 0 60", 1);
        let error = format!("{:#}", read_file(&bad_axis, "x.mis").unwrap_err());
        assert!(error.contains(&format!("x.mis:{}", line_of("skews"))) && error.contains("do not increase"), "{error}");
    }

    #[test]
    fn base_skews_double_to_the_reach() {
        assert_eq!(base_skews(150.0).unwrap(), vec![-160.0, -80.0, -40.0, -20.0, 0.0, 20.0, 40.0, 80.0, 160.0]);
        // a reach just past a step takes the next
        assert_eq!(base_skews(160.001).unwrap().last(), Some(&320.0));
        assert_eq!(base_skews(160.0).unwrap().last(), Some(&160.0));
        assert!(base_skews(0.0).is_err() && base_skews(f64::NAN).is_err());
    }

    #[test]
    fn a_midpoint_just_past_half_the_bound_misses() {
        // half the bound is 1 ps below 40 ps: a midpoint 1.01 ps off misses, 0.99 ps does not
        let l = limits();
        assert!(midpoint_misses((20.0, 30.0), (30.0, 30.0), (26.01, 30.0), &l));
        assert!(midpoint_misses((20.0, 30.0), (30.0, 30.0), (23.99, 30.0), &l));
        assert!(!midpoint_misses((20.0, 30.0), (30.0, 30.0), (25.99, 30.0), &l));
        // the transition alone, above and below
        assert!(midpoint_misses((20.0, 30.0), (30.0, 30.0), (25.0, 31.01), &l));
        assert!(midpoint_misses((20.0, 30.0), (30.0, 30.0), (25.0, 28.99), &l));
        assert!(!midpoint_misses((20.0, 30.0), (30.0, 30.0), (25.0, 30.99), &l));
        // above 40 ps the half bound is 2.5 %: 100 ps against 102.6 ps misses, 102.4 ps does not
        assert!(midpoint_misses((100.0, 10.0), (100.0, 10.0), (102.6, 10.0), &l));
        assert!(!midpoint_misses((100.0, 10.0), (100.0, 10.0), (102.4, 10.0), &l));
        // the shares themselves: 1.5 ps of a 2 ps bound in the delay, 4 ps of 5.2 ps (5 % of 104 ps) in the transition
        let (delay, transition) = midpoint_shares((20.0, 100.0), (30.0, 100.0), (23.5, 104.0), &l);
        assert!((delay - 0.75).abs() < 1e-12 && (transition - 4.0 / 5.2).abs() < 1e-12, "{delay} {transition}");
    }

    #[test]
    fn playback_points_lie_off_the_grid_and_in_each_last_interval() {
        let slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
        let skews = base_skews(300.0).unwrap();
        let points = playback_points(&slews, &skews).unwrap();
        for (slew, skew) in &points {
            assert!(!slews.contains(slew) && !skews.contains(skew), "{slew} {skew}");
        }
        assert!(points.iter().any(|(slew, _)| *slew > 160.0));
        assert!(points.iter().any(|(_, skew)| *skew > 160.0) && points.iter().any(|(_, skew)| *skew < -160.0));
        assert!(points.iter().any(|(_, skew)| *skew > 0.0 && *skew < 20.0) && points.iter().any(|(_, skew)| *skew < 0.0 && *skew > -20.0));
        assert!(playback_points(&[5.0], &skews).is_err());
        assert!(playback_points(&slews, &[-20.0, 10.0, 20.0]).unwrap_err().to_string().contains("no zero skew"));
    }

    #[test]
    fn playback_judges_delay_and_transition_just_past_the_bound() {
        let point = |delay_table: f64, transition_table: f64| PlaybackPoint {
            slew_ps: 15.0,
            skew_ps: 7.0,
            delay_sim_ps: 100.0,
            delay_table_ps: delay_table,
            transition_sim_ps: 20.0,
            transition_table_ps: transition_table,
        };
        // 5 % of 100 ps, and 2 ps at 20 ps
        assert!(point(105.0, 20.0).passes(&limits()) && !point(105.01, 20.0).passes(&limits()));
        assert!(point(94.99, 20.0).ratio(&limits()) > 1.0);
        assert!(point(100.0, 22.0).passes(&limits()) && !point(100.0, 22.01).passes(&limits()));
        // the worst in both orders
        let (small, large) = (point(101.0, 20.0), point(100.0, 21.9));
        let both = [small.clone(), large.clone()];
        assert_eq!(worst_playback(&both, &limits()), Some(&large));
        let both = [large.clone(), small];
        assert_eq!(worst_playback(&both, &limits()), Some(&large));
        assert_eq!(worst_playback(&[], &limits()), None);
    }

    #[test]
    fn far_ends_take_each_side_its_own_arc_and_the_worst_in_both_orders() {
        let t = table();
        let arc = |value: f64| SingleArc {
            when: String::new(),
            delay: Table { index_1: vec![5.0, 50.0], index_2: vec![1.0, 5.0], values: vec![vec![value, value], vec![value, value]] },
            transition: Table { index_1: vec![5.0, 50.0], index_2: vec![1.0, 5.0], values: vec![vec![1.0, 1.0], vec![1.0, 1.0]] },
        };
        let (negative, positive) = (arc(45.0), arc(47.0));
        let ends = far_ends(&t, [&negative, &positive], ["B", "A"], &limits()).unwrap();
        assert_eq!(ends.len(), 6);
        assert_eq!((ends[0].skew_ps, ends[0].pin.as_str(), ends[0].liberty_ps, ends[0].table_ps), (-40.0, "B", 45.0, 40.0));
        assert_eq!((ends[1].skew_ps, ends[1].pin.as_str(), ends[1].liberty_ps, ends[1].table_ps), (60.0, "A", 47.0, 42.0));
        // 58 against 47 at slew 40 is the farthest, taken whichever order the ends come in
        let worst = worst_end(&ends).unwrap().clone();
        assert_eq!((worst.slew_ps, worst.skew_ps), (40.0, 60.0));
        let reversed: Vec<FarEnd> = ends.iter().rev().cloned().collect();
        assert_eq!(worst_end(&reversed), Some(&worst));
        // 5 % of 60 ps is 3 ps: 63 ps lies on the bound, 63.01 ps just past it
        let end = |table_ps: f64| FarEnd { slew_ps: 10.0, skew_ps: 60.0, pin: "A".into(), when: "B".into(), table_ps, liberty_ps: 60.0, bound_ps: limits().bound_ps(60.0) };
        assert!(end(63.0).ratio() <= 1.0 && end(63.01).ratio() > 1.0 && end(56.99).ratio() > 1.0);
    }

    #[test]
    fn largest_effect_is_taken_against_the_arc_of_its_side_in_both_orders() {
        let t = table();
        let single = |_: f64, positive: bool| -> Result<f64> { Ok(if positive { 47.0 } else { 45.0 }) };
        let effect = largest_effect(&t, &single).unwrap();
        // 20 ps at zero skew and slew 10 against the nearer of 45 and 47 ps
        assert_eq!((effect.slew_ps, effect.skew_ps, effect.delay_ps, effect.single_ps), (10.0, 0.0, 20.0, 45.0));
        let mut flipped = t.clone();
        flipped.delay_ps[2][1] = 10.0;
        let effect = largest_effect(&flipped, &single).unwrap();
        assert_eq!((effect.slew_ps, effect.delay_ps), (40.0, 10.0));
    }

    const LIBERTY: &str = "library (x) {
  cell (NAND2xp33_ASAP7_75t_R) {
    pin (Y) {
      timing () {
        related_pin : \"A\";
        cell_rise (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"10, 11\", \"12, 13\"); }
        rise_transition (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"20, 21\", \"22, 23\"); }
        cell_fall (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"30, 31\", \"32, 33\"); }
        fall_transition (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"40, 41\", \"42, 43\"); }
      }
      timing () {
        related_pin : \"B\";
        when : \"A\";
        cell_rise (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"50, 51\", \"52, 53\"); }
        rise_transition (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"60, 61\", \"62, 63\"); }
        cell_fall (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"70, 71\", \"72, 73\"); }
        fall_transition (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"80, 81\", \"82, 83\"); }
      }
      timing () {
        related_pin : \"B\";
        cell_rise (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"90, 91\", \"92, 93\"); }
        rise_transition (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"1, 1\", \"1, 1\"); }
        cell_fall (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"1, 1\", \"1, 1\"); }
        fall_transition (t) { index_1 (\"5, 10\"); index_2 (\"1, 2\"); values (\"1, 1\", \"1, 1\"); }
      }
    }
  }
}
";

    #[test]
    fn single_arc_takes_the_group_of_its_state_or_the_only_one_of_its_pin() {
        let library = crate::libfile::parse_str(LIBERTY, std::path::Path::new("x.lib")).unwrap();
        let far = |pin: &str, side: Vec<(String, bool)>| FarArc { pin: pin.into(), input_rise: false, side };
        // pin A has one group, without when
        let a = single_arc(&library, "NAND2xp33_ASAP7_75t_R", "Y", &far("A", vec![("B".into(), true)]), true).unwrap();
        assert_eq!((a.delay_at(10.0, 2.0).unwrap(), a.transition_at(5.0, 1.0).unwrap()), (13.0, 20.0));
        let a = single_arc(&library, "NAND2xp33_ASAP7_75t_R", "Y", &far("A", vec![("B".into(), true)]), false).unwrap();
        assert_eq!((a.delay_at(5.0, 2.0).unwrap(), a.transition_at(10.0, 1.0).unwrap()), (31.0, 42.0));
        // pin B takes its state's group, not the group without when beside it
        let b = single_arc(&library, "NAND2xp33_ASAP7_75t_R", "Y", &far("B", vec![("A".into(), true)]), true).unwrap();
        assert_eq!(b.delay_at(5.0, 1.0).unwrap(), 50.0);
        // a state the library lacks, a missing pin and a missing cell are refused by name
        let error = single_arc(&library, "NAND2xp33_ASAP7_75t_R", "Y", &far("B", vec![("A".into(), false)]), true).unwrap_err().to_string();
        assert!(error.contains("with when \"!A\""), "{error}");
        assert!(single_arc(&library, "NAND2xp33_ASAP7_75t_R", "Z", &far("A", vec![]), true).unwrap_err().to_string().contains("no pin Z"));
        assert!(single_arc(&library, "nokit_cell", "Y", &far("A", vec![]), true).unwrap_err().to_string().contains("no cell nokit_cell"));
    }

    #[test]
    fn the_skew_file_reads_its_text_and_names_the_refine_command() {
        let mut file = SkewFile::default();
        file.replace(
            &["NAND2xp33_ASAP7_75t_R".into()],
            &["tt".into()],
            vec![SkewEntry {
                cell: "NAND2xp33_ASAP7_75t_R".into(),
                corner: "tt".into(),
                pair: "A fall B fall to Y rise".into(),
                // split down to values that one decimal would round together
                skews: vec![-20.0, 0.0, 20.0, 112.6171875, 112.63671875, 112.65625],
            }],
        );
        let again = SkewFile::parse(&file.text("prong mis --refine", &["a note".to_string()])).unwrap();
        assert_eq!(again.residual, vec!["a note".to_string()]);
        assert_eq!(again.skews("NAND2xp33_ASAP7_75t_R", "tt", "A fall B fall to Y rise").unwrap(), vec![-20.0, 0.0, 20.0, 112.6171875, 112.63671875, 112.65625]);
        let error = again.skews("NAND2xp33_ASAP7_75t_R", "ss", "A fall B fall to Y rise").unwrap_err().to_string();
        assert!(error.contains("prong mis --refine --cells NAND2xp33_ASAP7_75t_R --corners ss"), "{error}");
        assert!(SkewFile::parse("[[axis]]\ncell = \"X\"\ncorner = \"tt\"\npair = \"p\"\nskews = [0.0, -1.0]\n").is_err());
    }
}
