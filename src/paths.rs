// Timed paths: OpenSTA against ngspice

use crate::characterise::{self, Kit};
use crate::config::{self, Corner, Project};
use crate::libfile::{self, Group};
use crate::logic::{Logic, Sense};
use crate::ngspice::RunFolder;
use crate::plan;
use crate::structural::{self, Design};
use crate::tables::Table;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// OpenSTA's path delay must lie within this share of ngspice's, for a rising and a falling input.
pub const PATH_ERROR_PCT: f64 = 10.0;

/// Allowance of the second calculation on one stage. OpenSTA prints four decimals, and the Ceff
/// of a stage's arcs differ by a few hundredths of a percent.
pub const STAGE_ALLOWANCE_PS: f64 = 0.05;
pub const STAGE_ALLOWANCE_PCT: f64 = 0.1;

/// Solver ladder of the path decks: the cells' timing ladder, then KLU with the pivot tolerances
/// of the leakage ladder. Every stage of a path deck has its own supplies, and at -40 C the
/// falling start of lib_mixed finds no operating point on the first two rungs, while this one
/// reaches it without a transient start and agrees with KLU wherever both converge.
pub const PATH_RUNGS: [(&str, &str); 3] = [plan::TIMING_RUNGS[0], plan::TIMING_RUNGS[1], ("pivtol", ".option klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5")];

/// The path deck's output must end within this share of the swing from its final rail.
pub const SETTLED_SHARE: f64 = 0.01;

/// The script that times a path and writes its decks, copied into each run folder.
pub const STA_SCRIPT: &str = include_str!("../sta/timed_paths.tcl");

// ---------------------------------------------------------------------------
// Path lists

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ListFile {
    corners: Vec<String>,
    path: Vec<PathEntry>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathEntry {
    pub name: String,
    pub about: String,
}

/// A fixed list of paths, each with its Verilog, wire file and path file beside the list.
#[derive(Debug, Clone)]
pub struct PathList {
    pub file: PathBuf,
    pub name: String,
    pub folder: PathBuf,
    pub corners: Vec<String>,
    pub paths: Vec<PathEntry>,
}

impl PathList {
    pub fn read(file: &Path) -> Result<PathList> {
        let text = std::fs::read_to_string(file).with_context(|| format!("cannot read the path list {}", file.display()))?;
        let parsed: ListFile = toml::from_str(&text).with_context(|| format!("{} is not a valid path list", file.display()))?;
        let name = file
            .file_stem()
            .and_then(|stem| stem.to_str())
            .ok_or_else(|| anyhow!("{} has no usable file name", file.display()))?
            .to_string();
        if parsed.corners.is_empty() || parsed.path.is_empty() {
            bail!("{}: a path list needs at least one corner and one [[path]]", file.display());
        }
        let mut seen = BTreeSet::new();
        for entry in &parsed.path {
            if entry.name.is_empty() || !entry.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("{}: path name '{}' must be letters, digits and underscores", file.display(), entry.name);
            }
            if !seen.insert(entry.name.clone()) {
                bail!("{}: path {} is listed twice", file.display(), entry.name);
            }
        }
        let folder = file.parent().map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from("."));
        let list = PathList { file: file.to_path_buf(), name, folder, corners: parsed.corners, paths: parsed.path };
        for entry in &list.paths {
            for path in [list.verilog(entry), list.wires(entry), list.constraints(entry)] {
                if !path.is_file() {
                    bail!("{}: path {} has no {}", file.display(), entry.name, path.display());
                }
            }
        }
        Ok(list)
    }

    pub fn verilog(&self, entry: &PathEntry) -> PathBuf {
        self.folder.join(format!("{}.v", entry.name))
    }

    pub fn wires(&self, entry: &PathEntry) -> PathBuf {
        self.folder.join(format!("{}.wires", entry.name))
    }

    pub fn constraints(&self, entry: &PathEntry) -> PathBuf {
        self.folder.join(format!("{}.sdc", entry.name))
    }
}

// ---------------------------------------------------------------------------
// Path file

/// What the path file sets: side inputs held by case analysis, the input's slew and the load.
#[derive(Debug, Clone, PartialEq)]
pub struct Constraints {
    pub cases: Vec<(String, bool)>,
    pub transitions: Vec<(String, f64)>,
    pub loads: Vec<(String, f64)>,
}

/// Read the three SDC commands a path file may hold, each on a port: `set_case_analysis 0|1`,
/// `set_input_transition PS` and `set_load FF`, in the library's units.
pub fn parse_constraints(text: &str, source: &str) -> Result<Constraints> {
    let mut constraints = Constraints { cases: Vec::new(), transitions: Vec::new(), loads: Vec::new() };
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let at = format!("{source}:{}", index + 1);
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let port = match tokens.as_slice() {
            [_, _, "[get_ports", port] => port.strip_suffix(']').filter(|name| !name.is_empty() && !name.contains(['[', ']'])),
            _ => None,
        }
        .ok_or_else(|| anyhow!("{at}: expected COMMAND VALUE [get_ports PORT], found '{line}'"))?
        .to_string();
        let value = tokens[1];
        let number = || -> Result<f64> {
            let parsed: f64 = value.parse().map_err(|_| anyhow!("{at}: '{value}' is not a number"))?;
            if !(parsed.is_finite() && parsed > 0.0) {
                bail!("{at}: {} of {port} is {value}; it must be positive", tokens[0]);
            }
            Ok(parsed)
        };
        let repeated = |list: &[(String, f64)]| list.iter().any(|(name, _)| *name == port);
        match tokens[0] {
            "set_case_analysis" => {
                let level = match value {
                    "0" => false,
                    "1" => true,
                    _ => bail!("{at}: case value '{value}' of {port} must be 0 or 1"),
                };
                if constraints.cases.iter().any(|(name, _)| *name == port) {
                    bail!("{at}: {port} is held twice");
                }
                constraints.cases.push((port, level));
            }
            "set_input_transition" => {
                let slew = number()?;
                if repeated(&constraints.transitions) {
                    bail!("{at}: {port} has a second input transition");
                }
                constraints.transitions.push((port, slew));
            }
            "set_load" => {
                let load = number()?;
                if repeated(&constraints.loads) {
                    bail!("{at}: {port} has a second load");
                }
                constraints.loads.push((port, load));
            }
            other => bail!("{at}: a path file holds only set_case_analysis, set_input_transition and set_load, not {other}"),
        }
    }
    Ok(constraints)
}

// ---------------------------------------------------------------------------
// The chain of cells

/// One cell on the path: its arc and the state that the case analysis holds.
#[derive(Debug, Clone)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub output_net: String,
    /// Side inputs and their levels, in the cell's input order
    pub side: Vec<(String, bool)>,
    pub sense: Sense,
    /// The `when` of the state, or None where the pin has one state and its group has none
    pub when: Option<String>,
}

impl Stage {
    /// Whether the output rises for a given input edge.
    pub fn output_rises(&self, input_rises: bool) -> bool {
        if self.sense == Sense::NegativeUnate { !input_rises } else { input_rises }
    }
}

#[derive(Debug, Clone)]
pub struct Chain {
    pub from: String,
    pub to: String,
    pub stages: Vec<Stage>,
    pub slew_ps: f64,
    pub load_ff: f64,
    /// Levels of every held input port
    pub cases: Vec<(String, bool)>,
}

impl Chain {
    /// Edge at each stage's output for a given edge at the path input.
    pub fn output_edges(&self, input_rises: bool) -> Vec<bool> {
        let mut edge = input_rises;
        self.stages
            .iter()
            .map(|stage| {
                edge = stage.output_rises(edge);
                edge
            })
            .collect()
    }
}

/// Follow the path from its one free input to its one output, cell by cell.
pub fn trace(design: &Design, constraints: &Constraints, logic_of: &dyn Fn(&str) -> Result<Logic>, source: &str) -> Result<Chain> {
    // ports: one output, one free input, the rest held
    let [to] = design.outputs.as_slice() else {
        bail!("{source}: a path has exactly one output port, {} has {}", design.name, design.outputs.len());
    };
    for (port, _) in &constraints.cases {
        if !design.inputs.contains(port) {
            bail!("{source}: case analysis holds {port}, which is not an input port of {}", design.name);
        }
    }
    let free: Vec<&String> = design.inputs.iter().filter(|port| !constraints.cases.iter().any(|(held, _)| held == *port)).collect();
    let [from] = free.as_slice() else {
        bail!("{source}: a path has exactly one input not held by case analysis, {} has {} ({:?})", design.name, free.len(), free);
    };
    let slew_ps = match constraints.transitions.as_slice() {
        [(port, slew)] if port == *from => *slew,
        _ => bail!("{source}: the path file must set one input transition, on {from}"),
    };
    let load_ff = match constraints.loads.as_slice() {
        [(port, load)] if port == to => *load,
        _ => bail!("{source}: the path file must set one load, on {to}"),
    };

    // cells, from the input to the output
    let mut stages = Vec::new();
    let mut used = BTreeSet::new();
    let mut net = (*from).clone();
    while net != *to {
        let mut loads = Vec::new();
        for instance in &design.instances {
            let logic = logic_of(&instance.cell).with_context(|| format!("{source}: instance {}", instance.name))?;
            for (pin, pin_net) in &instance.pins {
                if *pin_net == net && logic.inputs.contains(pin) {
                    loads.push((instance, logic.clone(), pin.clone()));
                }
            }
        }
        let (instance, logic, input) = match loads.len() {
            1 => loads.remove(0),
            0 => bail!("{source}: net {net} reaches no cell input and is not the output {to}"),
            n => bail!("{source}: net {net} reaches {n} cell inputs; a path is a chain"),
        };
        if !used.insert(instance.name.clone()) {
            bail!("{source}: the path passes {} twice", instance.name);
        }
        let [output] = logic.outputs.as_slice() else {
            bail!("{source}: {} ({}) has {} outputs; a path cell has one", instance.name, instance.cell, logic.outputs.len());
        };
        let net_of = |pin: &str| instance.pins.iter().find(|(name, _)| name == pin).map(|(_, net)| net.clone());
        let output_net = net_of(&output.name).ok_or_else(|| anyhow!("{source}: {} leaves its output {} open", instance.name, output.name))?;

        // side inputs, each a held port
        let mut side = Vec::new();
        for pin in logic.inputs.iter().filter(|pin| **pin != input) {
            let side_net = net_of(pin).ok_or_else(|| anyhow!("{source}: {} leaves its input {pin} open", instance.name))?;
            let level = constraints
                .cases
                .iter()
                .find(|(port, _)| *port == side_net)
                .map(|(_, level)| *level)
                .ok_or_else(|| anyhow!("{source}: {}/{pin} is on net {side_net}, which no case analysis holds", instance.name))?;
            side.push((pin.clone(), level));
        }

        // the arc state that these levels sensitise
        let arc = logic
            .arcs
            .iter()
            .find(|arc| arc.pin == input && arc.output == output.name)
            .ok_or_else(|| anyhow!("{source}: {} has no arc from {input} to {}", instance.cell, output.name))?;
        let state = arc.states.iter().find(|state| state.side == side).ok_or_else(|| {
            let levels: Vec<String> = side.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
            anyhow!("{source}: {}: {input} does not reach {} with {}", instance.name, output.name, levels.join(" "))
        })?;
        let when = if arc.states.len() > 1 { Some(state.when.clone()) } else { None };
        stages.push(Stage {
            instance: instance.name.clone(),
            cell: instance.cell.clone(),
            input,
            output: output.name.clone(),
            output_net: output_net.clone(),
            side,
            sense: state.sense,
            when,
        });
        net = output_net;
    }
    if let Some(stray) = design.instances.iter().find(|instance| !used.contains(&instance.name)) {
        bail!("{source}: instance {} is not on the path from {from} to {to}", stray.name);
    }
    Ok(Chain { from: (*from).clone(), to: to.clone(), stages, slew_ps, load_ff, cases: constraints.cases.clone() })
}

// ---------------------------------------------------------------------------
// OpenSTA's report

/// One line of OpenSTA's path report.
#[derive(Debug, Clone, PartialEq)]
pub struct StaPoint {
    pub pin: String,
    pub rise: bool,
    pub slew_ps: f64,
    pub delay_ps: f64,
    pub time_ps: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaPath {
    pub input_rise: bool,
    pub points: Vec<StaPoint>,
    pub arrival_ps: f64,
}

impl StaPath {
    pub fn point(&self, pin: &str) -> Result<&StaPoint> {
        self.points.iter().find(|point| point.pin == pin).ok_or_else(|| anyhow!("OpenSTA's path report has no point {pin}"))
    }
}

/// One arc of `report_dcalc`: its edges, the load that OpenSTA drove and its delay.
#[derive(Debug, Clone, PartialEq)]
pub struct DcalcArc {
    pub from_rise: bool,
    pub to_rise: bool,
    pub ceff_ff: f64,
    pub input_slew_ps: f64,
    pub delay_ps: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Dcalc {
    pub input_rise: bool,
    pub from_pin: String,
    pub to_pin: String,
    pub arcs: Vec<DcalcArc>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaRun {
    /// Path delay before the constant edges are disabled, by input edge
    pub as_is: Vec<(bool, f64)>,
    /// Cell edges that the script disabled because OpenSTA holds them disabled by a constant
    pub disabled_edges: usize,
    pub paths: Vec<StaPath>,
    pub dcalc: Vec<Dcalc>,
}

impl StaRun {
    pub fn path(&self, input_rise: bool) -> Result<&StaPath> {
        self.paths.iter().find(|path| path.input_rise == input_rise).ok_or_else(|| anyhow!("OpenSTA reported no path for a {} input", edge_name(input_rise)))
    }
}

pub fn edge_name(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

fn edge_of(word: &str) -> Option<bool> {
    match word {
        "rise" => Some(true),
        "fall" => Some(false),
        _ => None,
    }
}

fn number_at(text: &str, at: &str) -> Result<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("{at}: '{text}' is not a number"))
}

/// Lines of `report_checks` around its points: titles, column heads, rules and the closing note.
fn is_report_frame(line: &str) -> bool {
    const STARTS: [&str; 6] = ["Startpoint:", "Endpoint:", "Path Group:", "Path Type:", "(Path is unconstrained)", "Cap "];
    line.is_empty() || line.chars().all(|c| c == '-') || STARTS.iter().any(|start| line.starts_with(start))
}

/// Read what `sta/timed_paths.tcl` printed. A warning, an error, an unread section or a
/// missing end fails.
pub fn parse_sta(text: &str, source: &str) -> Result<StaRun> {
    enum Section {
        None,
        Path(bool, Vec<StaPoint>, Option<f64>),
        Dcalc(Dcalc),
    }
    let mut run = StaRun { as_is: Vec::new(), disabled_edges: 0, paths: Vec::new(), dcalc: Vec::new() };
    let mut section = Section::None;
    let mut disabled = None;
    let mut done = false;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let at = format!("{source}:{}", index + 1);
        if line.starts_with("Warning") || line.starts_with("Error") {
            bail!("{at}: OpenSTA: {line}");
        }
        if let Some(rest) = line.strip_prefix("prong: ") {
            let words: Vec<&str> = rest.split_whitespace().collect();
            section = match (words.as_slice(), section) {
                (["path", edge], Section::None) => Section::Path(edge_of(edge).ok_or_else(|| anyhow!("{at}: unknown edge {edge}"))?, Vec::new(), None),
                (["end", "path", edge], Section::Path(rise, points, arrival)) if edge_of(edge) == Some(rise) => {
                    let arrival_ps = arrival.ok_or_else(|| anyhow!("{at}: the {edge} path report has no data arrival time"))?;
                    if points.len() < 2 {
                        bail!("{at}: the {edge} path report holds {} points", points.len());
                    }
                    run.paths.push(StaPath { input_rise: rise, points, arrival_ps });
                    Section::None
                }
                (["dcalc", edge, from_pin, to_pin], Section::None) => Section::Dcalc(Dcalc {
                    input_rise: edge_of(edge).ok_or_else(|| anyhow!("{at}: unknown edge {edge}"))?,
                    from_pin: from_pin.to_string(),
                    to_pin: to_pin.to_string(),
                    arcs: Vec::new(),
                }),
                (["end", "dcalc"], Section::Dcalc(dcalc)) => {
                    if dcalc.arcs.is_empty() || dcalc.arcs.iter().any(|arc| !(arc.ceff_ff > 0.0 && arc.input_slew_ps > 0.0)) {
                        bail!("{at}: report_dcalc of {} to {} gave no complete arc", dcalc.from_pin, dcalc.to_pin);
                    }
                    run.dcalc.push(dcalc);
                    Section::None
                }
                (["as_is", edge, value], Section::None) => {
                    let rise = edge_of(edge).ok_or_else(|| anyhow!("{at}: unknown edge {edge}"))?;
                    run.as_is.push((rise, number_at(value, &at)?));
                    Section::None
                }
                (["disabled", count], Section::None) => {
                    disabled = Some(count.parse::<usize>().map_err(|_| anyhow!("{at}: '{count}' is not a count of edges"))?);
                    Section::None
                }
                (["done"], Section::None) => {
                    done = true;
                    Section::None
                }
                _ => bail!("{at}: unexpected '{line}' here"),
            };
            continue;
        }
        match &mut section {
            Section::None => {}
            Section::Path(_, points, arrival) => {
                let tokens: Vec<&str> = line.split_whitespace().collect();
                if line.ends_with("data arrival time") {
                    *arrival = Some(number_at(tokens[0], &at)?);
                    continue;
                }
                let Some(marker) = tokens.iter().position(|token| *token == "^" || *token == "v") else {
                    if !is_report_frame(line) {
                        bail!("{at}: unparsed line '{line}' in the path report");
                    }
                    continue;
                };
                if tokens.get(marker + 1) == Some(&"input") {
                    continue;
                }
                let numbers = tokens[..marker].iter().map(|token| number_at(token, &at)).collect::<Result<Vec<f64>>>()?;
                let pin = tokens.get(marker + 1).ok_or_else(|| anyhow!("{at}: a path point without a pin"))?;
                let (slew_ps, delay_ps, time_ps) = match numbers.as_slice() {
                    [_, slew, delay, time] | [slew, delay, time] => (*slew, *delay, *time),
                    _ => bail!("{at}: expected slew, delay and time before the edge, found '{line}'"),
                };
                points.push(StaPoint { pin: pin.to_string(), rise: tokens[marker] == "^", slew_ps, delay_ps, time_ps });
            }
            Section::Dcalc(dcalc) => {
                let tokens: Vec<&str> = line.split_whitespace().collect();
                if let [_, from_edge @ ("^" | "v"), "->", _, to_edge @ ("^" | "v")] = tokens.as_slice() {
                    dcalc.arcs.push(DcalcArc { from_rise: *from_edge == "^", to_rise: *to_edge == "^", ceff_ff: 0.0, input_slew_ps: 0.0, delay_ps: 0.0 });
                    continue;
                }
                let Some(arc) = dcalc.arcs.last_mut() else {
                    continue;
                };
                if let Some(ceff) = line.split("Ceff=").nth(1) {
                    arc.ceff_ff = number_at(ceff.trim(), &at)?;
                } else if let Some(slew) = line.strip_prefix("------- input_net_transition =") {
                    if arc.input_slew_ps == 0.0 {
                        arc.input_slew_ps = number_at(slew.trim(), &at)?;
                    }
                } else if let Some(delay) = line.strip_prefix("Delay =") {
                    arc.delay_ps = number_at(delay.trim(), &at)?;
                }
            }
        }
    }
    if !matches!(section, Section::None) || !done {
        bail!("{source}: timed_paths.tcl stopped before its end");
    }
    for rise in [true, false] {
        if run.paths.iter().filter(|path| path.input_rise == rise).count() != 1 {
            bail!("{source}: expected one path report for a {} input", edge_name(rise));
        }
        if run.as_is.iter().filter(|(edge, _)| *edge == rise).count() != 1 {
            bail!("{source}: expected one delay as it stands for a {} input", edge_name(rise));
        }
    }
    run.disabled_edges = disabled.ok_or_else(|| anyhow!("{source}: no count of disabled edges"))?;
    Ok(run)
}

// ---------------------------------------------------------------------------
// Second calculation

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StageCheck {
    pub instance: String,
    pub output_rise: bool,
    pub opensta_ps: f64,
    /// The written Liberty's delay at OpenSTA's input slew and the least and greatest Ceff
    /// that OpenSTA printed for the stage's edges
    pub liberty_low_ps: f64,
    pub liberty_high_ps: f64,
}

impl StageCheck {
    pub fn allowance_ps(&self) -> f64 {
        STAGE_ALLOWANCE_PS.max(STAGE_ALLOWANCE_PCT / 100.0 * self.liberty_high_ps.abs())
    }

    pub fn holds(&self) -> bool {
        let allowance = self.allowance_ps();
        self.opensta_ps >= self.liberty_low_ps - allowance && self.opensta_ps <= self.liberty_high_ps + allowance
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SecondCalculation {
    pub stages: Vec<StageCheck>,
    pub wires_ps: f64,
    pub liberty_sum_ps: f64,
    pub arrival_ps: f64,
}

impl SecondCalculation {
    /// Each stage's delay, and the path's, within the allowance of the Liberty's own.
    pub fn check(&self) -> Result<()> {
        for stage in &self.stages {
            if !stage.holds() {
                bail!(
                    "OpenSTA gives {} {} ps ({}), where the written Liberty gives {:.4} to {:.4} ps at OpenSTA's slew and Ceff",
                    stage.instance,
                    stage.opensta_ps,
                    edge_name(stage.output_rise),
                    stage.liberty_low_ps,
                    stage.liberty_high_ps
                );
            }
        }
        let allowance: f64 = self.stages.iter().map(|stage| stage.allowance_ps() + (stage.liberty_high_ps - stage.liberty_low_ps) / 2.0).sum();
        if (self.liberty_sum_ps - self.arrival_ps).abs() > allowance {
            bail!("the sum of the Liberty's arcs and OpenSTA's wires is {:.4} ps against OpenSTA's path {:.4} ps", self.liberty_sum_ps, self.arrival_ps);
        }
        Ok(())
    }
}

/// Sum the written Liberty's delay of each stage at the slew and load that OpenSTA reports,
/// with each stage's edges taken from the recognised senses, and OpenSTA's wire delays.
pub fn second_calculation(chain: &Chain, input_rise: bool, path: &StaPath, dcalc: &[Dcalc], table: &dyn Fn(&Stage, bool) -> Result<Table>) -> Result<SecondCalculation> {
    let mut stages = Vec::new();
    let mut liberty_ps = 0.0;
    let mut edge = input_rise;
    for stage in &chain.stages {
        let input_pin = format!("{}/{}", stage.instance, stage.input);
        let output_pin = format!("{}/{}", stage.instance, stage.output);
        let output_rise = stage.output_rises(edge);
        let input = path.point(&input_pin)?;
        let output = path.point(&output_pin)?;
        for (point, expected) in [(input, edge), (output, output_rise)] {
            if point.rise != expected {
                bail!("OpenSTA's path has {} {} where the recognised senses make it {}", point.pin, edge_name(point.rise), edge_name(expected));
            }
        }
        let calculation = dcalc
            .iter()
            .find(|entry| entry.input_rise == input_rise && entry.from_pin == input_pin && entry.to_pin == output_pin)
            .ok_or_else(|| anyhow!("no report_dcalc of {input_pin} to {output_pin}"))?;
        let loads: Vec<f64> = calculation.arcs.iter().filter(|arc| arc.from_rise == edge && arc.to_rise == output_rise).map(|arc| arc.ceff_ff).collect();
        let (least, greatest) = loads
            .iter()
            .fold(None, |range: Option<(f64, f64)>, load| Some(range.map_or((*load, *load), |(low, high)| (low.min(*load), high.max(*load)))))
            .ok_or_else(|| anyhow!("report_dcalc of {input_pin} has no arc {} to {}", edge_name(edge), edge_name(output_rise)))?;
        let delay = table(stage, output_rise)?;
        let outside = || format!("{}: OpenSTA's slew {} ps or Ceff {least} to {greatest} fF lies outside the written table, whose slews run {:?} ps and loads {:?} fF; shorten the wire or change the driver", stage.instance, input.slew_ps, delay.index_1, delay.index_2);
        let at_least = delay.interpolate(input.slew_ps, least).with_context(outside)?;
        let at_greatest = delay.interpolate(input.slew_ps, greatest).with_context(outside)?;
        let (low, high) = (at_least.min(at_greatest), at_least.max(at_greatest));
        liberty_ps += (low + high) / 2.0;
        stages.push(StageCheck { instance: stage.instance.clone(), output_rise, opensta_ps: output.delay_ps, liberty_low_ps: low, liberty_high_ps: high });
        edge = output_rise;
    }

    // wires: every point that no stage drives
    let driven: BTreeSet<String> = chain.stages.iter().map(|stage| format!("{}/{}", stage.instance, stage.output)).collect();
    let wires_ps: f64 = path.points.iter().filter(|point| !driven.contains(&point.pin)).map(|point| point.delay_ps).sum();
    Ok(SecondCalculation { stages, wires_ps, liberty_sum_ps: liberty_ps + wires_ps, arrival_ps: path.arrival_ps })
}

/// A delay table of the written Liberty, by cell, output, related pin and `when`.
pub fn liberty_table(library: &Group, cell: &str, output: &str, related: &str, when: Option<&str>, name: &str) -> Result<Table> {
    let pin = library.group("cell", cell)?.group("pin", output)?;
    let mut found = None;
    for timing in pin.groups_of("timing") {
        let group_when = timing.simple_attr("when")?.map(|attr| attr.value.as_str());
        if timing.attr_str("related_pin")? == related && group_when == when {
            if found.is_some() {
                bail!("{}: two timing groups of {cell} {related} with when {when:?}", library.at());
            }
            found = Some(timing);
        }
    }
    let timing = found.ok_or_else(|| anyhow!("{}: {cell} has no timing group of {related} with when {when:?}", library.at()))?;
    let table = timing.groups_of(name).next().ok_or_else(|| anyhow!("{}: {cell} {related} has no {name}", timing.at()))?;
    Ok(Table { index_1: table.numbers("index_1")?, index_2: table.numbers("index_2")?, values: table.number_rows("values")? })
}

// ---------------------------------------------------------------------------
// Path deck

/// What PRONG adds to OpenSTA's path deck.
#[derive(Debug, Clone)]
pub struct DeckSettings {
    pub temp: f64,
    pub vdd: f64,
    pub options: String,
    pub input_rise: bool,
    pub output_rise: bool,
    /// Thresholds as shares of the swing
    pub input_threshold: f64,
    pub output_threshold: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
    pub step_ps: f64,
    pub stop_ps: f64,
}

/// A finite SPICE number of a deck.
fn spice_number(text: &str) -> Option<f64> {
    crate::netlist::parse_value(text).filter(|value| value.is_finite())
}

/// Capacitors outside every subcircuit of a deck that touch a node, as (name, value).
pub fn top_capacitors(deck: &str, node: &str) -> Vec<(String, String)> {
    let mut inside = false;
    let mut found = Vec::new();
    for line in deck.lines() {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = tokens.first().map(|word| word.to_ascii_lowercase()) else {
            continue;
        };
        if first == ".subckt" {
            inside = true;
        } else if first == ".ends" {
            inside = false;
        } else if !inside && first.starts_with('c') && tokens.len() >= 4 && (tokens[1] == node || tokens[2] == node) {
            found.push((tokens[0].to_string(), tokens[3].to_string()));
        }
    }
    found
}

/// Time at which a piecewise-linear edge first crosses a level.
fn crossing(points: &[(f64, f64)], level: f64) -> Option<f64> {
    points.windows(2).find_map(|pair| {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        let inside = (v0 - level) * (v1 - level) <= 0.0 && v0 != v1;
        inside.then(|| t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    })
}

/// Turn OpenSTA's path deck into the one PRONG runs: the corner's temperature and timing options,
/// the path file's load on the output port, PRONG's step rule and the delay measure. The input
/// edge and every side input must be as the path file sets them.
pub fn path_deck(opensta: &str, source: &str, chain: &Chain, settings: &DeckSettings) -> Result<String> {
    if let Some((name, value)) = top_capacitors(opensta, &chain.to).first() {
        bail!("{source}: OpenSTA's deck already loads {} with {name} of {value}", chain.to);
    }
    let lines: Vec<&str> = opensta.lines().collect();
    let mut kept: Vec<String> = Vec::new();
    let mut includes = 0;
    let mut tran = 0;
    let mut subckt: Option<String> = None;
    let mut sources: BTreeMap<String, f64> = BTreeMap::new();
    let mut input_edge: Option<Vec<(f64, f64)>> = None;
    let mut index = 0;
    while index < lines.len() {
        let line = lines[index].trim();
        let at = format!("{source}:{}", index + 1);
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let keyword = tokens.first().map(|word| word.to_ascii_lowercase());
        index += 1;
        match keyword.as_deref() {
            Some(".tran") => {
                tran += 1;
                continue;
            }
            Some(".print") | Some(".end") => continue,
            Some(".include") => includes += 1,
            Some(".temp") | Some(".option") | Some(".options") | Some(".control") => bail!("{at}: OpenSTA's deck already holds '{line}'"),
            Some(".subckt") => subckt = tokens.get(1).map(|name| name.to_string()),
            Some(".ends") => subckt = None,
            _ => {}
        }

        // the input source, OpenSTA's driver waveform
        if subckt.is_none() && tokens.len() >= 3 && tokens[0].eq_ignore_ascii_case("v1") && line.contains("pwl(") {
            if tokens[1] != chain.from {
                bail!("{at}: the input source drives {}, not the path input {}", tokens[1], chain.from);
            }
            let mut points = Vec::new();
            kept.push(line.to_string());
            while index < lines.len() && lines[index].trim_start().starts_with('+') {
                let body = lines[index].trim_start().trim_start_matches('+').trim();
                kept.push(lines[index].to_string());
                index += 1;
                if body == ")" {
                    break;
                }
                let pair: Vec<&str> = body.split_whitespace().collect();
                match pair.as_slice() {
                    [time, volts] => points.push((
                        spice_number(time).ok_or_else(|| anyhow!("{at}: bad time {time} in the input source"))?,
                        spice_number(volts).ok_or_else(|| anyhow!("{at}: bad voltage {volts} in the input source"))?,
                    )),
                    _ => bail!("{at}: unexpected '{body}' in the input source"),
                }
            }
            input_edge = Some(points);
            continue;
        }

        // sources inside the stages: supplies and side inputs
        if subckt.is_some() && tokens.len() == 4 && tokens[0].starts_with(['v', 'V']) && tokens[2] == "0" {
            let volts = spice_number(tokens[3]).ok_or_else(|| anyhow!("{at}: bad value in '{line}'"))?;
            if sources.insert(tokens[1].to_string(), volts).is_some() {
                bail!("{at}: {} has two sources", tokens[1]);
            }
        }
        kept.push(lines[index - 1].to_string());
    }
    if tran != 1 || includes != 2 {
        bail!("{source}: expected OpenSTA's two .include lines and one .tran line, found {includes} and {tran}");
    }

    // the input edge: the driver waveform at the path file's slew
    let edge = input_edge.ok_or_else(|| anyhow!("{source}: no PWL input source on {}", chain.from))?;
    let (low, high) = (settings.vdd * settings.slew_lower, settings.vdd * settings.slew_upper);
    let (first, second) = (crossing(&edge, low), crossing(&edge, high));
    let measured_ps = match (first, second) {
        (Some(a), Some(b)) => (b - a).abs() * 1e12,
        _ => bail!("{source}: the input source does not cross {low} V and {high} V"),
    };
    if (measured_ps - chain.slew_ps).abs() > 0.01 * chain.slew_ps {
        bail!("{source}: the input edge takes {measured_ps:.3} ps between the slew thresholds, where the path file sets {} ps", chain.slew_ps);
    }
    let starts = edge.first().map(|(_, volts)| *volts);
    let expected_start = if settings.input_rise { 0.0 } else { settings.vdd };
    if starts.is_none_or(|volts| (volts - expected_start).abs() > 1e-3) {
        bail!("{source}: the input source starts at {starts:?} V, not {expected_start} V for a {} input", edge_name(settings.input_rise));
    }

    // supplies and side inputs at the path file's levels
    for stage in &chain.stages {
        for (rail, level) in [("VDD", settings.vdd), ("VSS", 0.0)] {
            let node = format!("{}/{rail}", stage.instance);
            match sources.get(&node) {
                Some(volts) if (volts - level).abs() <= 1e-3 => {}
                found => bail!("{source}: {node} is at {found:?} V, not {level} V"),
            }
        }
        for (pin, high) in &stage.side {
            let node = format!("{}/{pin}", stage.instance);
            let level = if *high { settings.vdd } else { 0.0 };
            match sources.get(&node) {
                Some(volts) if (volts - level).abs() <= 1e-3 => {}
                Some(volts) => bail!("{source}: OpenSTA holds {node} at {volts} V where the case analysis holds {level} V"),
                None => bail!("{source}: OpenSTA's deck leaves {node} without a source; the case analysis holds it at {level} V"),
            }
        }
    }

    // temperature and options after the includes
    let last_include = kept
        .iter()
        .rposition(|line| line.trim_start().to_ascii_lowercase().starts_with(".include"))
        .ok_or_else(|| anyhow!("{source}: no .include line kept"))?;
    kept.insert(last_include + 1, format!("* PRONG: corner temperature and timing options\n.temp {}\n{}", settings.temp, settings.options));

    // load, step rule and delay measure
    let direction = |rise: bool| if rise { "rise" } else { "fall" };
    let vin = settings.vdd * settings.input_threshold;
    let vout = settings.vdd * settings.output_threshold;
    let step = settings.step_ps * 1e-12;
    let stop = settings.stop_ps * 1e-12;
    kept.push(format!(
        "* PRONG: the path file's load, the step rule and the delay measure\n\
         cload {to} 0 {load}f\n\
         .control\n\
         option noinit\n\
         echo \"point path\"\n\
         tran {step:e} {stop:e} 0 {step:e}\n\
         meas tran path_delay trig v({from}) val={vin} {input}=1 targ v({to}) val={vout} {output}=1\n\
         let path_end = v({to})[length(time) - 1]\n\
         echo \"path_delay = $&path_delay\"\n\
         echo \"path_end = $&path_end\"\n\
         quit\n\
         .endc\n\
         .end",
        to = chain.to,
        from = chain.from,
        load = chain.load_ff,
        input = direction(settings.input_rise),
        output = direction(settings.output_rise),
    ));
    let mut text = kept.join("\n");
    text.push('\n');
    Ok(text)
}

/// Whether an output has ended within SETTLED_SHARE of the swing from its final rail.
pub fn settled(end: f64, output_rise: bool, vdd: f64) -> bool {
    let target = if output_rise { vdd } else { 0.0 };
    (end - target).abs() <= SETTLED_SHARE * vdd
}

/// The step rule: a tenth of the smallest slew on the path, at most 2 ps.
pub fn step_ps(chain: &Chain, path: &StaPath) -> f64 {
    let smallest = path.points.iter().map(|point| point.slew_ps).fold(chain.slew_ps, f64::min);
    (smallest / 10.0).min(2.0)
}

/// Stop time: three times OpenSTA's own estimate of the path's end.
pub fn stop_ps(path: &StaPath) -> f64 {
    let end_slew = path.points.last().map_or(0.0, |point| point.slew_ps);
    3.0 * (path.arrival_ps + 2.0 * end_slew)
}

// ---------------------------------------------------------------------------
// Results

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EdgeResult {
    pub input_rise: bool,
    pub output_rise: bool,
    pub opensta_ps: Option<f64>,
    /// OpenSTA's delay before the constant edges are disabled, for the record
    pub opensta_as_is_ps: Option<f64>,
    pub ngspice_ps: Option<f64>,
    /// The second calculation: the written Liberty's arcs plus OpenSTA's wires
    pub liberty_sum_ps: Option<f64>,
    pub step_ps: Option<f64>,
    pub rung: Option<String>,
    pub failure: Option<String>,
}

impl EdgeResult {
    /// OpenSTA's error against ngspice in percent, positive where OpenSTA is slower.
    pub fn error_pct(&self) -> Option<f64> {
        match (self.opensta_ps, self.ngspice_ps) {
            (Some(opensta), Some(ngspice)) if ngspice > 0.0 => Some(error_pct(opensta, ngspice)),
            _ => None,
        }
    }

    pub fn passes(&self) -> bool {
        self.failure.is_none() && self.error_pct().is_some_and(within_gate)
    }
}

pub fn error_pct(opensta_ps: f64, ngspice_ps: f64) -> f64 {
    (opensta_ps - ngspice_ps) / ngspice_ps * 100.0
}

/// The gate: OpenSTA within PATH_ERROR_PCT of ngspice.
pub fn within_gate(error_pct: f64) -> bool {
    error_pct.abs() <= PATH_ERROR_PCT
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PathResult {
    pub name: String,
    pub about: String,
    pub corner: String,
    pub edges: Vec<EdgeResult>,
    /// A failure before either edge could be judged
    pub failure: Option<String>,
}

impl PathResult {
    pub fn passes(&self) -> bool {
        self.failure.is_none() && self.edges.len() == 2 && self.edges.iter().all(EdgeResult::passes)
    }
}

/// The edge whose OpenSTA delay lies furthest from ngspice's, over every judged edge.
pub fn worst(results: &[PathResult]) -> Option<(&PathResult, &EdgeResult)> {
    let mut worst: Option<(&PathResult, &EdgeResult, f64)> = None;
    for result in results {
        for edge in &result.edges {
            if let Some(error) = edge.error_pct() {
                if worst.is_none_or(|(_, _, largest)| error.abs() > largest) {
                    worst = Some((result, edge, error.abs()));
                }
            }
        }
    }
    worst.map(|(result, edge, _)| (result, edge))
}

/// One run of a path list, saved as build/paths/LIST/results.json.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RunRecord {
    pub list: String,
    pub made_by: String,
    /// Each corner's Liberty and the first line of it, which names the run that wrote it
    pub libraries: Vec<(String, String, String)>,
    pub seconds: f64,
    pub results: Vec<PathResult>,
}

pub fn record_path(root: &Path, list: &str) -> PathBuf {
    runs_dir(root, list).join("results.json")
}

pub fn read_record(root: &Path, list: &str) -> Result<RunRecord> {
    let path = record_path(root, list);
    let text = std::fs::read_to_string(&path).with_context(|| format!("no results of path list {list} ({} is missing); run `prong paths` on it first", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{} is not a path run record", path.display()))
}

// ---------------------------------------------------------------------------
// Running one path

/// Everything one path at one corner needs, read once per run.
pub struct Setting<'a> {
    pub kit: &'a Kit,
    /// Project folder, whose build/lib holds the corners' libraries
    pub root: &'a Path,
    /// Folder of the list's run folders, one CORNER/NAME a path
    pub runs: PathBuf,
    pub list: &'a PathList,
    /// Multiplies the step rule; the step test sets 0.5
    pub step_factor: f64,
}

/// Folder of a list's run folders in a project.
pub fn runs_dir(root: &Path, list: &str) -> PathBuf {
    root.join("build/paths").join(list)
}

/// Time one path at one corner, both edges. A failure before the edges is the path's failure.
pub fn time_path(setting: &Setting, entry: &PathEntry, corner: &Corner) -> PathResult {
    let mut result = PathResult { name: entry.name.clone(), about: entry.about.clone(), corner: corner.name.clone(), edges: Vec::new(), failure: None };
    match prepare_and_time(setting, entry, corner) {
        Ok(edges) => result.edges = edges,
        Err(error) => result.failure = Some(format!("{error:#}")),
    }
    result
}

fn prepare_and_time(setting: &Setting, entry: &PathEntry, corner: &Corner) -> Result<Vec<EdgeResult>> {
    let list = setting.list;
    let dir = setting.runs.join(&corner.name).join(&entry.name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).with_context(|| format!("cannot clear {}", dir.display()))?;
    }
    std::fs::create_dir_all(dir.join("decks")).with_context(|| format!("cannot make {}", dir.display()))?;

    // netlist, path file and wires
    let verilog = list.verilog(entry);
    let design = structural::read_design(&verilog)?;
    if design.name != entry.name {
        bail!("{}: the module is {}, not {}", verilog.display(), design.name, entry.name);
    }
    let sdc = list.constraints(entry);
    let constraints = parse_constraints(&std::fs::read_to_string(&sdc).with_context(|| format!("cannot read {}", sdc.display()))?, &sdc.display().to_string())?;
    let kit = setting.kit;
    let cells: BTreeMap<String, (crate::netlist::FlatCell, Logic)> = design
        .instances
        .iter()
        .map(|instance| instance.cell.clone())
        .collect::<BTreeSet<_>>()
        .into_iter()
        .map(|cell| characterise::load_cell(kit, &cell).map(|loaded| (cell, loaded)))
        .collect::<Result<_>>()?;
    let logic_of = |cell: &str| cells.get(cell).map(|(_, logic)| logic.clone()).ok_or_else(|| anyhow!("cell {cell} was not loaded"));
    let chain = trace(&design, &constraints, &logic_of, &verilog.display().to_string())?;

    // SPEF, flat subcircuits, models and run folder files
    let spef = dir.join(format!("{}.spef", entry.name));
    let set_rc = kit.flow_home.join("platforms/asap7/setRC.tcl");
    let pins = |cell: &str| {
        let (flat, _) = cells.get(cell).ok_or_else(|| anyhow!("cell {cell} was not loaded"))?;
        Ok(crate::spef::CellPins { inputs: flat.inputs.clone(), outputs: flat.outputs.clone() })
    };
    let (spef_text, _) = crate::spef::design_spef(&design, &list.wires(entry), &set_rc, &pins)?;
    std::fs::write(&spef, &spef_text).with_context(|| format!("cannot write {}", spef.display()))?;
    for (from, to) in [(&verilog, dir.join(format!("{}.v", entry.name))), (&sdc, dir.join(format!("{}.sdc", entry.name)))] {
        std::fs::copy(from, &to).with_context(|| format!("cannot copy {} to {}", from.display(), to.display()))?;
    }
    let mut subckts = String::new();
    for cell in cells.keys() {
        let netlist = kit.netlist(cell)?;
        let text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
        subckts.push_str(&crate::netlist::flat_subckt(&text, cell, &netlist.display().to_string())?);
    }
    std::fs::write(dir.join("cells.sp"), subckts).with_context(|| format!("cannot write {}/cells.sp", dir.display()))?;
    let (models, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    std::fs::write(dir.join(".spiceinit"), plan::spiceinit(&osdi)).with_context(|| format!("cannot write {}/.spiceinit", dir.display()))?;

    // OpenSTA
    let library = characterise::library_path(setting.root, &corner.name);
    if !library.is_file() {
        bail!("no library {}; run `prong characterise` for corner {} first", library.display(), corner.name);
    }
    std::fs::write(dir.join("timed_paths.tcl"), STA_SCRIPT).with_context(|| format!("cannot write {}/timed_paths.tcl", dir.display()))?;
    let absolute = |path: &Path| std::fs::canonicalize(path).with_context(|| format!("cannot resolve {}", path.display()));
    let variables = [
        ("PRONG_LIBERTY", absolute(&library)?),
        ("PRONG_VERILOG", PathBuf::from(format!("{}.v", entry.name))),
        ("PRONG_TOP", PathBuf::from(&entry.name)),
        ("PRONG_SPEF", PathBuf::from(format!("{}.spef", entry.name))),
        ("PRONG_SDC", PathBuf::from(format!("{}.sdc", entry.name))),
        ("PRONG_FROM", PathBuf::from(&chain.from)),
        ("PRONG_TO", PathBuf::from(&chain.to)),
        ("PRONG_SUBCKTS", PathBuf::from("cells.sp")),
        ("PRONG_MODELS", models.clone()),
        ("PRONG_DECKS", PathBuf::from("decks")),
    ];
    let output = std::process::Command::new("sta")
        .args(["-no_splash", "-exit", "timed_paths.tcl"])
        .current_dir(&dir)
        .envs(variables.iter().map(|(name, value)| (*name, value.as_os_str())))
        .output()
        .context("cannot start OpenSTA (`sta` must be on PATH)")?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    let log = dir.join("sta.log");
    std::fs::write(&log, &text).with_context(|| format!("cannot write {}", log.display()))?;
    if !output.status.success() {
        bail!("OpenSTA exited with {} on {} (see {})", output.status, entry.name, log.display());
    }
    let run = parse_sta(&text, &log.display().to_string())?;

    // the library's thresholds, and each stage's delay table
    let top = libfile::read_file(&library)?;
    let share = |name: &str| -> Result<f64> { Ok(top.attr_f64(name)? / 100.0) };
    let table = |stage: &Stage, output_rise: bool| {
        let name = if output_rise { "cell_rise" } else { "cell_fall" };
        liberty_table(&top, &stage.cell, &stage.output, &stage.input, stage.when.as_deref(), name)
    };

    let mut edges = Vec::new();
    for input_rise in [true, false] {
        let output_rise = *chain.output_edges(input_rise).last().ok_or_else(|| anyhow!("{}: the path has no cell", entry.name))?;
        let as_is = run.as_is.iter().find(|(edge, _)| *edge == input_rise).map(|(_, delay)| *delay);
        let mut edge = EdgeResult { input_rise, output_rise, opensta_ps: None, opensta_as_is_ps: as_is, ngspice_ps: None, liberty_sum_ps: None, step_ps: None, rung: None, failure: None };
        let timed = (|| -> Result<()> {
            let path = run.path(input_rise)?;
            edge.opensta_ps = Some(path.arrival_ps);
            let second = second_calculation(&chain, input_rise, path, &run.dcalc, &table)?;
            edge.liberty_sum_ps = Some(second.liberty_sum_ps);
            second.check()?;
            // the input edge's thresholds, and its slew thresholds for the check of the input edge
            let input = edge_name(input_rise);
            let settings = DeckSettings {
                temp: corner.temp,
                vdd: corner.vdd,
                options: String::new(),
                input_rise,
                output_rise,
                input_threshold: share(&format!("input_threshold_pct_{input}"))?,
                output_threshold: share(&format!("output_threshold_pct_{}", edge_name(output_rise)))?,
                slew_lower: share(&format!("slew_lower_threshold_pct_{input}"))?,
                slew_upper: share(&format!("slew_upper_threshold_pct_{input}"))?,
                step_ps: step_ps(&chain, path) * setting.step_factor,
                stop_ps: stop_ps(path),
            };
            edge.step_ps = Some(settings.step_ps);
            let (delay, rung) = simulate(&dir, edge_name(input_rise), &chain, &settings)?;
            edge.ngspice_ps = Some(delay);
            edge.rung = Some(rung);
            Ok(())
        })();
        if let Err(error) = timed {
            edge.failure = Some(format!("{error:#}"));
        }
        edges.push(edge);
    }
    Ok(edges)
}

/// Run the path deck of one edge up the path ladder; the delay in ps and the rung that served.
pub fn simulate(dir: &Path, edge: &str, chain: &Chain, settings: &DeckSettings) -> Result<(f64, String)> {
    let mut failures = Vec::new();
    for (rung, options) in PATH_RUNGS {
        match simulate_rung(dir, edge, chain, settings, rung, options)? {
            Ok(delay) => return Ok((delay, rung.to_string())),
            Err(reason) => failures.push(format!("{rung}: {reason}")),
        }
    }
    bail!("ngspice could not time the {edge} path: {}", failures.join("; "))
}

/// Run the path deck of one edge with one rung's options; the delay in ps, or why ngspice gave none.
pub fn simulate_rung(dir: &Path, edge: &str, chain: &Chain, settings: &DeckSettings, rung: &str, options: &str) -> Result<std::result::Result<f64, String>> {
    let decks: Vec<PathBuf> = std::fs::read_dir(dir.join("decks"))
        .with_context(|| format!("cannot read {}/decks", dir.display()))?
        .filter_map(|item| item.ok().map(|item| item.path()))
        .filter(|path| path.file_name().and_then(|name| name.to_str()).is_some_and(|name| name.starts_with(&format!("{edge}.sp")) && name.ends_with(".sp")))
        .collect();
    let [opensta] = decks.as_slice() else {
        bail!("expected one deck of OpenSTA's for the {edge} path in {}/decks, found {}", dir.display(), decks.len());
    };
    let text = std::fs::read_to_string(opensta).with_context(|| format!("cannot read {}", opensta.display()))?;
    // OpenSTA names its subcircuit file relative to the deck's folder, and ngspice runs in the path's
    let subckts = opensta.with_extension("subckt");
    let file_name = subckts.file_name().and_then(|name| name.to_str()).ok_or_else(|| anyhow!("{} has no file name", subckts.display()))?;
    let text = text.replace(&format!("\"{file_name}\""), &format!("\"decks/{file_name}\""));
    let folder = RunFolder { dir: dir.to_path_buf() };
    let deck = path_deck(&text, &opensta.display().to_string(), chain, &DeckSettings { options: options.to_string(), ..settings.clone() })?;
    let name = format!("path_{edge}_{rung}.sp");
    let log = folder.run(&name, &deck)?;
    Ok(match log.values("path", &["path_delay".to_string(), "path_end".to_string()]) {
        Ok(values) => {
            let (delay, end) = (values[0], values[1]);
            let target = if settings.output_rise { settings.vdd } else { 0.0 };
            if !settled(end, settings.output_rise, settings.vdd) {
                Err(format!("the output ends at {end:.4} V, short of {target} V at the stop time {:.1} ps", settings.stop_ps))
            } else if !(delay > 0.0) {
                Err(format!("the delay {delay} is not positive"))
            } else {
                Ok(delay * 1e12)
            }
        }
        Err(reason) => Err(format!("{name}: {reason}")),
    })
}

// ---------------------------------------------------------------------------
// Report

fn entry(value: Option<f64>, digits: usize) -> String {
    value.map_or_else(|| "-".to_string(), |value| format!("{value:.digits$}"))
}

/// The Markdown report of the runs given, one section a list.
pub fn report(records: &[RunRecord], made_by: &str) -> String {
    let mut out = String::from("# Timed paths\n\n");
    out.push_str(&format!("<!-- Generated by {made_by}; do not edit -->\n\n"));
    out.push_str(&format!(
        "OpenSTA times each path with the written Liberty and the path's SPEF, and ngspice runs OpenSTA's own path deck on the kit's transistor netlists with the corner's temperature, PRONG's timing options and step rule, and the path file's load. The gate asks that OpenSTA's path delay lie within {PATH_ERROR_PCT} % of ngspice's, for a rising and a falling input. The error is (OpenSTA - ngspice) / ngspice, so a positive error means OpenSTA is slower. The Liberty sum is the second calculation: each arc looked up in the written Liberty at the slew and Ceff that OpenSTA reports, plus OpenSTA's wire delays. OpenSTA as is gives OpenSTA's delay before `timed_paths.tcl` disables the edges that OpenSTA itself holds disabled by a constant, whose slews OpenSTA 3.1.0 still merges into their output pins. It is given for the record and is not gated. The runs used OpenSTA 3.1.0 and ngspice 45.\n\n"
    ));
    for record in records {
        let passed = record.results.iter().filter(|result| result.passes()).count();
        out.push_str(&format!("## {}\n\n", record.list));
        out.push_str(&format!("Made by {} in {:.0} s. {passed} of {} path runs pass.\n\n", record.made_by, record.seconds, record.results.len()));
        out.push_str("| Corner | Liberty |\n|---|---|\n");
        for (corner, path, first_line) in &record.libraries {
            out.push_str(&format!("| {corner} | `{path}`: {} |\n", first_line.trim().trim_start_matches("/*").trim_end_matches("*/").trim()));
        }
        out.push('\n');
        let mut corners: Vec<&str> = Vec::new();
        for result in &record.results {
            if !corners.contains(&result.corner.as_str()) {
                corners.push(&result.corner);
            }
        }
        for corner in corners {
            let results: Vec<PathResult> = record.results.iter().filter(|result| result.corner == corner).cloned().collect();
            out.push_str(&format!("### {corner}\n\n"));
            out.push_str("| Path | Input | Output | OpenSTA (ps) | ngspice (ps) | Error (%) | Liberty sum (ps) | OpenSTA as is (ps) | As is error (%) | Step (ps) | Solver | Verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n");
            for result in &results {
                if let Some(failure) = &result.failure {
                    out.push_str(&format!("| {} | | | | | | | | | | | failed: {} |\n", result.name, failure.replace('|', "/").replace('\n', " ")));
                    continue;
                }
                for edge in &result.edges {
                    let verdict = match (&edge.failure, edge.passes()) {
                        (Some(failure), _) => format!("failed: {}", failure.replace('|', "/").replace('\n', " ")),
                        (None, true) => "pass".to_string(),
                        (None, false) => "miss".to_string(),
                    };
                    let as_is_error = match (edge.opensta_as_is_ps, edge.ngspice_ps) {
                        (Some(as_is), Some(ngspice)) => format!("{:+.2}", error_pct(as_is, ngspice)),
                        _ => "-".to_string(),
                    };
                    out.push_str(&format!(
                        "| {} | {} | {} | {} | {} | {} | {} | {} | {as_is_error} | {} | {} | {verdict} |\n",
                        result.name,
                        edge_name(edge.input_rise),
                        edge_name(edge.output_rise),
                        entry(edge.opensta_ps, 2),
                        entry(edge.ngspice_ps, 2),
                        edge.error_pct().map_or_else(|| "-".to_string(), |error| format!("{error:+.2}")),
                        entry(edge.liberty_sum_ps, 2),
                        entry(edge.opensta_as_is_ps, 2),
                        entry(edge.step_ps, 2),
                        edge.rung.as_deref().unwrap_or("-"),
                    ));
                }
            }
            if let Some((result, edge)) = worst(&results) {
                out.push_str(&format!("\nThe worst at {corner} is {} with a {} input: {}.\n", result.name, edge_name(edge.input_rise), percent(edge)));
            }
            out.push('\n');
        }
        out.push_str("| Path | Cells |\n|---|---|\n");
        let mut seen = BTreeSet::new();
        for result in &record.results {
            if seen.insert(result.name.clone()) {
                out.push_str(&format!("| {} | {} |\n", result.name, result.about));
            }
        }
        out.push('\n');
    }
    out
}

// ---------------------------------------------------------------------------
// Command

/// `prong paths`: time every path of the lists at their corners, save the results and write the report.
pub fn paths(root: &Path, lists: &[PathBuf], corners: Option<Vec<String>>, jobs: Option<usize>, report_file: Option<PathBuf>, report_only: bool) -> Result<()> {
    let started = Instant::now();
    let command = program_by_name(&std::env::args().collect::<Vec<_>>().join(" "));
    let made_by = format!("`{command}` (PRONG {}, {})", env!("CARGO_PKG_VERSION"), characterise::commit_note());
    let project = Project::read(root)?;
    let defined = config::read_corners(&project.specification)?;

    // check every list and corner before any run
    let mut read = Vec::new();
    for file in lists {
        let list = PathList::read(file)?;
        let names = corners.clone().unwrap_or_else(|| list.corners.clone());
        let chosen = names.iter().map(|name| config::find_corner(&defined, name, &project.specification).cloned()).collect::<Result<Vec<Corner>>>()?;
        read.push((list, chosen));
    }
    if read.is_empty() {
        bail!("give at least one --list");
    }

    let mut records = Vec::new();
    let mut failed = 0;
    for (list, chosen) in &read {
        let record = if report_only {
            read_record(root, &list.name)?
        } else {
            let kit = Kit::from_env()?;
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1);
            let work: Vec<(&PathEntry, &Corner)> = chosen.iter().flat_map(|corner| list.paths.iter().map(move |entry| (entry, corner))).collect();
            eprintln!("timing {} path(s) of {} at {} corner(s) with {jobs} worker(s)", list.paths.len(), list.file.display(), chosen.len());
            let setting = Setting { kit: &kit, root, runs: runs_dir(root, &list.name), list, step_factor: 1.0 };
            let list_started = Instant::now();
            let results = characterise::parallel_map(&work, jobs, |(entry, corner)| {
                let result = time_path(&setting, entry, corner);
                eprintln!("{}", progress_line(&result));
                result
            });
            let libraries = chosen
                .iter()
                .map(|corner| {
                    let path = characterise::library_path(root, &corner.name);
                    let first = std::fs::read_to_string(&path).ok().and_then(|text| text.lines().next().map(|line| program_by_name_quoted(line)));
                    let relative = path.strip_prefix(root).map(Path::to_path_buf).unwrap_or(path);
                    (corner.name.clone(), relative.display().to_string(), first.unwrap_or_else(|| "missing".to_string()))
                })
                .collect();
            let record = RunRecord { list: list.name.clone(), made_by: made_by.clone(), libraries, seconds: list_started.elapsed().as_secs_f64(), results };
            let path = record_path(root, &list.name);
            if let Some(folder) = path.parent() {
                std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
            }
            std::fs::write(&path, serde_json::to_string_pretty(&record)?).with_context(|| format!("cannot write {}", path.display()))?;
            record
        };
        for result in &record.results {
            if !result.passes() {
                failed += 1;
            }
        }
        eprintln!("{}", summary_line(&record));
        records.push(record);
    }

    if let Some(file) = report_file {
        if let Some(folder) = file.parent().filter(|folder| !folder.as_os_str().is_empty()) {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        }
        std::fs::write(&file, report(&records, &made_by)).with_context(|| format!("cannot write {}", file.display()))?;
        println!("{}", file.display());
    }
    eprintln!("{:.0} s", started.elapsed().as_secs_f64());
    if failed > 0 {
        bail!("{failed} path run(s) failed or missed the {PATH_ERROR_PCT} % gate");
    }
    Ok(())
}

/// A command line with its program named by file name, so no folder of this machine is recorded.
pub fn program_by_name(command: &str) -> String {
    match command.split_once(' ') {
        Some((program, rest)) => format!("{} {rest}", file_name_of(program)),
        None => file_name_of(command),
    }
}

fn file_name_of(program: &str) -> String {
    Path::new(program).file_name().map_or_else(|| program.to_string(), |name| name.to_string_lossy().into_owned())
}

/// The same for the command quoted in a generated file's first line (`Generated by `...``).
fn program_by_name_quoted(line: &str) -> String {
    match line.split_once('`').and_then(|(head, rest)| rest.split_once('`').map(|(command, tail)| (head, command, tail))) {
        Some((head, command, tail)) => format!("{head}`{}`{tail}", program_by_name(command)),
        None => line.to_string(),
    }
}

fn percent(edge: &EdgeResult) -> String {
    edge.error_pct().map_or_else(|| "no error".to_string(), |error| format!("{error:+.2} %"))
}

fn progress_line(result: &PathResult) -> String {
    if let Some(failure) = &result.failure {
        return format!("{} at {}: failed: {}", result.name, result.corner, failure.lines().next().unwrap_or(""));
    }
    let edges: Vec<String> = result
        .edges
        .iter()
        .map(|edge| match (&edge.failure, edge.error_pct()) {
            (Some(failure), _) => format!("{} failed: {}", edge_name(edge.input_rise), failure.lines().next().unwrap_or("")),
            (None, Some(error)) => format!("{} {:.2} ps against {:.2} ps ({error:+.2} %{})", edge_name(edge.input_rise), edge.opensta_ps.unwrap_or(f64::NAN), edge.ngspice_ps.unwrap_or(f64::NAN), if within_gate(error) { "" } else { ", MISS" }),
            (None, None) => format!("{} has no value", edge_name(edge.input_rise)),
        })
        .collect();
    format!("{} at {}: {}", result.name, result.corner, edges.join(", "))
}

fn summary_line(record: &RunRecord) -> String {
    let passed = record.results.iter().filter(|result| result.passes()).count();
    let worst = match worst(&record.results) {
        Some((result, edge)) => format!("; worst {} at {} ({}) {}", result.name, result.corner, edge_name(edge.input_rise), percent(edge)),
        None => String::new(),
    };
    format!("{}: {passed} of {} path run(s) pass the {PATH_ERROR_PCT} % gate{worst}", record.list, record.results.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELLS: &str = "\
.subckt TINV VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
.ends
.subckt TBUF VSS VDD A Y
M0 n A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 n A VDD VDD pmos_rvt L=2e-08 nfin=3
M2 Y n VSS VSS nmos_rvt L=2e-08 nfin=3
M3 Y n VDD VDD pmos_rvt L=2e-08 nfin=3
.ends
.subckt TNAND VSS VDD A B Y
M0 Y A mid VSS nmos_rvt L=2e-08 nfin=2
M1 mid B VSS VSS nmos_rvt L=2e-08 nfin=2
M2 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M3 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
";

    fn logic_of(cell: &str) -> Result<Logic> {
        crate::logic::recognise(&crate::netlist::parse_cell(CELLS, cell, "inline")?)
    }

    const CHAIN: &str = "\
module chain (a, side, y);
  input a, side;
  output y;
  wire n1, n2;
  TINV u1 (.A(a), .Y(n1));
  TNAND u2 (.A(side), .B(n1), .Y(n2));
  TBUF u3 (.A(n2), .Y(y));
endmodule
";

    const CHAIN_SDC: &str = "\
# held side input
set_case_analysis 1 [get_ports side]
set_input_transition 20 [get_ports a]
set_load 10 [get_ports y]
";

    fn traced(verilog: &str, sdc: &str) -> Result<Chain> {
        let design = structural::parse_design(verilog, "chain.v")?;
        let constraints = parse_constraints(sdc, "chain.sdc")?;
        trace(&design, &constraints, &logic_of, "chain.v")
    }

    #[test]
    fn path_file_is_read() {
        let constraints = parse_constraints(CHAIN_SDC, "chain.sdc").unwrap();
        assert_eq!(constraints.cases, vec![("side".to_string(), true)]);
        assert_eq!(constraints.transitions, vec![("a".to_string(), 20.0)]);
        assert_eq!(constraints.loads, vec![("y".to_string(), 10.0)]);
    }

    #[test]
    fn garbled_path_files_fail_with_their_line() {
        let cases = [
            ("set_case_analysis 2 [get_ports side]", "must be 0 or 1"),
            ("set_case_analysis 1 side", "expected COMMAND VALUE"),
            ("set_load 10 [get_pins u1/A]", "expected COMMAND VALUE"),
            ("set_load ten [get_ports y]", "not a number"),
            ("set_load 0 [get_ports y]", "must be positive"),
            ("set_input_transition -1 [get_ports a]", "must be positive"),
            ("set_driving_cell -lib_cell INVx1 [get_ports a]", "expected COMMAND VALUE"),
            ("set_max_delay 10 [get_ports y]", "holds only"),
        ];
        for (line, reason) in cases {
            let text = format!("{CHAIN_SDC}{line}\n");
            let error = format!("{:#}", parse_constraints(&text, "chain.sdc").unwrap_err());
            assert!(error.contains("chain.sdc:5") && error.contains(reason), "{line}: {error}");
        }
        let twice = format!("{CHAIN_SDC}set_load 5 [get_ports y]\n");
        assert!(format!("{:#}", parse_constraints(&twice, "x").unwrap_err()).contains("second load"));
        let held = format!("{CHAIN_SDC}set_case_analysis 0 [get_ports side]\n");
        assert!(format!("{:#}", parse_constraints(&held, "x").unwrap_err()).contains("held twice"));
        // just inside the limit
        let small = CHAIN_SDC.replace("set_load 10", "set_load 1e-6");
        assert_eq!(parse_constraints(&small, "x").unwrap().loads[0].1, 1e-6);
    }

    #[test]
    fn chain_follows_the_path_with_its_states() {
        let chain = traced(CHAIN, CHAIN_SDC).unwrap();
        assert_eq!((chain.from.as_str(), chain.to.as_str(), chain.slew_ps, chain.load_ff), ("a", "y", 20.0, 10.0));
        let names: Vec<(&str, &str, &str)> = chain.stages.iter().map(|stage| (stage.instance.as_str(), stage.input.as_str(), stage.output_net.as_str())).collect();
        assert_eq!(names, vec![("u1", "A", "n1"), ("u2", "B", "n2"), ("u3", "A", "y")]);
        assert_eq!(chain.stages[1].side, vec![("A".to_string(), true)]);
        assert_eq!(chain.stages[1].when, None);
        let senses: Vec<Sense> = chain.stages.iter().map(|stage| stage.sense).collect();
        assert_eq!(senses, vec![Sense::NegativeUnate, Sense::NegativeUnate, Sense::PositiveUnate]);
        assert_eq!(chain.output_edges(true), vec![false, true, true]);
        assert_eq!(chain.output_edges(false), vec![true, false, false]);
    }

    #[test]
    fn broken_chains_are_refused() {
        let cases = [
            (CHAIN.to_string(), CHAIN_SDC.replace("set_case_analysis 1", "set_case_analysis 0"), "does not reach"),
            (CHAIN.to_string(), CHAIN_SDC.replace("set_case_analysis 1 [get_ports side]\n", ""), "exactly one input not held"),
            (CHAIN.to_string(), CHAIN_SDC.replace("[get_ports side]", "[get_ports nothere]"), "not an input port"),
            (CHAIN.to_string(), CHAIN_SDC.replace("set_load 10 [get_ports y]", "set_load 10 [get_ports a]"), "one load, on y"),
            (CHAIN.to_string(), CHAIN_SDC.replace("set_input_transition 20 [get_ports a]\n", ""), "one input transition"),
            (CHAIN.replace("TBUF u3 (.A(n2), .Y(y));", "TBUF u3 (.A(n2), .Y(y));\n  TINV u4 (.A(n2), .Y(n1b));").replace("wire n1, n2;", "wire n1, n2, n1b;"), CHAIN_SDC.to_string(), "reaches 2 cell inputs"),
            (CHAIN.replace("TINV u1 (.A(a), .Y(n1));", "TINV u1 (.A(a), .Y(n1));\n  TINV u9 (.A(side), .Y(spare));").replace("wire n1, n2;", "wire n1, n2, spare;"), CHAIN_SDC.to_string(), "u9 is not on the path"),
            (CHAIN.replace(".A(side), .B(n1)", ".A(n1), .B(n1)"), CHAIN_SDC.to_string(), "reaches 2 cell inputs"),
            (CHAIN.replace("TBUF u3 (.A(n2), .Y(y));", "TBUF u3 (.A(n2), .Y(n3));").replace("wire n1, n2;", "wire n1, n2, n3;"), CHAIN_SDC.to_string(), "net n3 reaches no cell input"),
        ];
        for (verilog, sdc, reason) in cases {
            let error = format!("{:#}", traced(&verilog, &sdc).unwrap_err());
            assert!(error.contains(reason), "expected '{reason}' in: {error}");
        }
    }

    const FIXTURE_REPORT: &str = include_str!("../tests/fixtures/paths/pair_tt_opensta.txt");
    const FIXTURE_DECK: &str = include_str!("../tests/fixtures/paths/pair_tt_rise.sp");

    #[test]
    fn opensta_report_is_read() {
        let run = parse_sta(FIXTURE_REPORT, "pair").unwrap();
        let rise = run.path(true).unwrap();
        assert_eq!(rise.arrival_ps, 189.1052);
        let pins: Vec<(&str, bool)> = rise.points.iter().map(|point| (point.pin.as_str(), point.rise)).collect();
        assert_eq!(pins, vec![("a", true), ("u1/A", true), ("u1/Y", false), ("u2/B", false), ("u2/Y", true), ("y", true)]);
        let nand = rise.point("u2/Y").unwrap();
        assert_eq!((nand.slew_ps, nand.delay_ps, nand.time_ps), (340.5497, 159.3736, 184.0676));
        assert_eq!(run.dcalc.len(), 4);
        let first = &run.dcalc[0];
        assert_eq!((first.input_rise, first.from_pin.as_str(), first.to_pin.as_str()), (true, "u1/A", "u1/Y"));
        assert_eq!((first.arcs[0].from_rise, first.arcs[0].to_rise, first.arcs[0].ceff_ff, first.arcs[0].input_slew_ps), (true, false, 3.8021, 20.0));
        assert!(run.path(false).unwrap().arrival_ps > 0.0);
        assert_eq!(run.as_is, vec![(true, 189.105392), (false, 155.104538)]);
        assert_eq!(run.disabled_edges, 1);
    }

    #[test]
    fn garbled_opensta_reports_fail() {
        let cases = [
            (FIXTURE_REPORT.replacen("Startpoint: a", "Warning 1234: pair.v line 3, something\nStartpoint: a", 1), "OpenSTA: Warning"),
            (FIXTURE_REPORT.replacen("Library: prong_tt", "Error: cannot do it", 1), "OpenSTA: Error"),
            (FIXTURE_REPORT.replace("prong: done", ""), "stopped before its end"),
            (FIXTURE_REPORT.replacen("159.3736", "159.37x6", 1), "is not a number"),
            (FIXTURE_REPORT.replacen("189.1052   data arrival time", "", 1), "no data arrival time"),
            (FIXTURE_REPORT.replacen("prong: end dcalc", "", 1), "unexpected"),
            (FIXTURE_REPORT.replacen("Ceff=3.8021", "Ceff=", 1), "is not a number"),
            (FIXTURE_REPORT.replacen("prong: as_is fall 155.104538\n", "", 1), "one delay as it stands for a fall input"),
            (FIXTURE_REPORT.replacen("prong: as_is rise 189.105392", "prong: as_is rise 189.1x5392", 1), "is not a number"),
            (FIXTURE_REPORT.replacen("prong: disabled 1\n", "", 1), "no count of disabled edges"),
            (FIXTURE_REPORT.replacen("prong: disabled 1", "prong: disabled -1", 1), "not a count"),
            (FIXTURE_REPORT.replacen("Path Type: max", "Path Type: max\nsomething nobody expected", 1), "unparsed line"),
            (FIXTURE_REPORT.replacen("   4.0454   33.9665   22.6849   22.6849 v u1/Y", "   4.0454   33.9665   22.6849   22.6849 x u1/Y", 1), "unparsed line"),
        ];
        for (text, reason) in cases {
            assert_ne!(text, FIXTURE_REPORT, "the case for '{reason}' changes nothing");
            let error = format!("{:#}", parse_sta(&text, "pair").unwrap_err());
            assert!(error.contains(reason), "expected '{reason}' in: {error}");
        }
        // a section missing entirely
        let start = FIXTURE_REPORT.find("prong: path fall").unwrap();
        let end = FIXTURE_REPORT.find("prong: end path fall").unwrap() + "prong: end path fall\n".len();
        let cut = format!("{}{}", &FIXTURE_REPORT[..start], &FIXTURE_REPORT[end..]);
        assert!(format!("{:#}", parse_sta(&cut, "pair").unwrap_err()).contains("one path report for a fall input"));
    }

    /// A table whose four corners all differ.
    fn table(base: f64) -> Table {
        Table { index_1: vec![10.0, 100.0], index_2: vec![1.0, 11.0], values: vec![vec![base, base + 20.0], vec![base + 9.0, base + 35.0]] }
    }

    fn pair_chain() -> Chain {
        let stage = |instance: &str, input: &str, side: Vec<(String, bool)>, sense| Stage {
            instance: instance.to_string(),
            cell: "cell".to_string(),
            input: input.to_string(),
            output: "Y".to_string(),
            output_net: String::new(),
            side,
            sense,
            when: None,
        };
        Chain {
            from: "a".to_string(),
            to: "y".to_string(),
            stages: vec![stage("u1", "A", vec![], Sense::NegativeUnate), stage("u2", "B", vec![("A".to_string(), true)], Sense::NegativeUnate)],
            slew_ps: 20.0,
            load_ff: 10.0,
            cases: vec![("nand_a".to_string(), true)],
        }
    }

    /// OpenSTA's points and dcalc for a rising input at the given stage delays.
    fn pair_report(u1_delay: f64, u2_delay: f64, flip: bool) -> (StaPath, Vec<Dcalc>) {
        let point = |pin: &str, rise: bool, slew: f64, delay: f64| StaPoint { pin: pin.to_string(), rise: rise != flip, slew_ps: slew, delay_ps: delay, time_ps: 0.0 };
        let path = StaPath {
            input_rise: true,
            points: vec![
                point("a", true, 20.0, 0.0),
                point("u1/A", true, 20.0, 0.0),
                point("u1/Y", false, 40.0, u1_delay),
                point("u2/B", false, 55.0, 2.0),
                point("u2/Y", true, 80.0, u2_delay),
                point("y", true, 81.0, 1.0),
            ],
            arrival_ps: u1_delay + 2.0 + u2_delay + 1.0,
        };
        let arc = |from_rise, to_rise, ceff_ff, input_slew_ps| DcalcArc { from_rise, to_rise, ceff_ff, input_slew_ps, delay_ps: 0.0 };
        let dcalc = vec![
            Dcalc { input_rise: true, from_pin: "u1/A".into(), to_pin: "u1/Y".into(), arcs: vec![arc(true, false, 3.0, 20.0), arc(false, true, 3.1, 20.0)] },
            Dcalc { input_rise: true, from_pin: "u2/B".into(), to_pin: "u2/Y".into(), arcs: vec![arc(false, true, 6.0, 55.0), arc(true, false, 7.0, 55.0)] },
        ];
        (path, dcalc)
    }

    /// Rising outputs read cell_rise (base 30), falling ones cell_fall (base 10).
    fn lookup(_stage: &Stage, output_rise: bool) -> Result<Table> {
        Ok(table(if output_rise { 30.0 } else { 10.0 }))
    }

    #[test]
    fn second_calculation_sums_the_liberty_and_the_wires() {
        // u1 falls: cell_fall at 20 ps and 3 fF; u2 rises: cell_rise at 55 ps and 6 fF
        let u1 = table(10.0).interpolate(20.0, 3.0).unwrap();
        let u2 = table(30.0).interpolate(55.0, 6.0).unwrap();
        let (path, dcalc) = pair_report(u1, u2, false);
        let second = second_calculation(&pair_chain(), true, &path, &dcalc, &lookup).unwrap();
        assert!((second.liberty_sum_ps - (u1 + u2 + 3.0)).abs() < 1e-9, "{second:?}");
        assert_eq!(second.wires_ps, 3.0);
        second.check().unwrap();

        // a stage just past its allowance fails, one just inside passes
        let allowance = second.stages[1].allowance_ps();
        let (inside, dcalc) = pair_report(u1, u2 + 0.99 * allowance, false);
        second_calculation(&pair_chain(), true, &inside, &dcalc, &lookup).unwrap().check().unwrap();
        let (past, dcalc) = pair_report(u1, u2 + 1.01 * allowance, false);
        let error = format!("{:#}", second_calculation(&pair_chain(), true, &past, &dcalc, &lookup).unwrap().check().unwrap_err());
        assert!(error.contains("u2"), "{error}");
    }

    #[test]
    fn second_calculation_brackets_the_least_and_greatest_ceff_in_either_order() {
        let u1 = table(10.0).interpolate(20.0, 3.0).unwrap();
        let u2 = table(30.0).interpolate(55.0, 6.0).unwrap();
        let (path, mut dcalc) = pair_report(u1, u2, false);
        // a second u2 arc of the same edges at a larger Ceff, after and then before the first
        let arc = DcalcArc { from_rise: false, to_rise: true, ceff_ff: 8.0, input_slew_ps: 55.0, delay_ps: 0.0 };
        for at in [1, 0] {
            let mut arcs = dcalc[1].arcs.clone();
            arcs.insert(at, arc.clone());
            let mut report = dcalc.clone();
            report[1].arcs = arcs;
            let second = second_calculation(&pair_chain(), true, &path, &report, &lookup).unwrap();
            let stage = &second.stages[1];
            assert!((stage.liberty_low_ps - u2).abs() < 1e-9, "{stage:?}");
            assert!((stage.liberty_high_ps - table(30.0).interpolate(55.0, 8.0).unwrap()).abs() < 1e-9, "{stage:?}");
        }
        // an arc of the other edges leaves the bracket alone
        dcalc[1].arcs.push(DcalcArc { from_rise: true, to_rise: false, ceff_ff: 10.5, input_slew_ps: 55.0, delay_ps: 0.0 });
        let second = second_calculation(&pair_chain(), true, &path, &dcalc, &lookup).unwrap();
        assert_eq!(second.stages[1].liberty_low_ps, second.stages[1].liberty_high_ps);
        // no arc of the stage's edges is an error
        dcalc[1].arcs.retain(|arc| arc.from_rise);
        assert!(format!("{:#}", second_calculation(&pair_chain(), true, &path, &dcalc, &lookup).unwrap_err()).contains("has no arc fall to rise"));
    }

    #[test]
    fn second_calculation_catches_swapped_edges() {
        let u1 = table(10.0).interpolate(20.0, 3.0).unwrap();
        let u2 = table(30.0).interpolate(55.0, 6.0).unwrap();
        // every edge of OpenSTA's path the other way round
        let (path, dcalc) = pair_report(u1, u2, true);
        let error = format!("{:#}", second_calculation(&pair_chain(), true, &path, &dcalc, &lookup).unwrap_err());
        assert!(error.contains("recognised senses"), "{error}");
        // rise and fall tables swapped in the lookup
        let swapped = |stage: &Stage, output_rise: bool| lookup(stage, !output_rise);
        let (path, dcalc) = pair_report(u1, u2, false);
        assert!(second_calculation(&pair_chain(), true, &path, &dcalc, &swapped).unwrap().check().is_err());
        // the falling path's report under the rising input
        assert!(second_calculation(&pair_chain(), false, &path, &dcalc, &lookup).is_err());
    }

    fn deck_settings() -> DeckSettings {
        DeckSettings {
            temp: 25.0,
            vdd: 0.7,
            options: ".option klu abstol=1e-9".to_string(),
            input_rise: true,
            output_rise: true,
            input_threshold: 0.5,
            output_threshold: 0.5,
            slew_lower: 0.1,
            slew_upper: 0.9,
            step_ps: 2.0,
            stop_ps: 600.0,
        }
    }

    #[test]
    fn path_deck_adds_one_load_the_corner_and_the_measure() {
        let deck = path_deck(FIXTURE_DECK, "pair", &pair_chain(), &deck_settings()).unwrap();
        assert_eq!(top_capacitors(FIXTURE_DECK, "y").len(), 0);
        assert_eq!(top_capacitors(&deck, "y"), vec![("cload".to_string(), "10f".to_string())]);
        assert_eq!(deck.matches("\n.temp 25\n").count(), 1, "{deck}");
        assert_eq!(deck.matches(".option klu abstol=1e-9").count(), 1);
        assert!(!deck.lines().any(|line| line.starts_with(".tran") || line.starts_with(".print")), "{deck}");
        assert!(deck.contains("tran 2e-12 6e-10 0 2e-12\n"), "{deck}");
        assert!(deck.contains("meas tran path_delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 rise=1\n"), "{deck}");
        assert!(deck.trim_end().ends_with(".end"));
        // OpenSTA's source and side levels are kept as written
        assert!(deck.contains("v1 a 0 pwl("));
        assert!(deck.contains("u2/A 0 0.700"));
    }

    #[test]
    fn path_deck_limits_hold_just_inside_and_fail_just_past() {
        let chain = pair_chain();
        let settings = deck_settings();
        // the input edge within 1 % of the path file's slew
        for (slew, accepted) in [(20.1, true), (19.9, true), (20.25, false), (19.75, false)] {
            let result = path_deck(FIXTURE_DECK, "pair", &Chain { slew_ps: slew, ..chain.clone() }, &settings);
            assert_eq!(result.is_ok(), accepted, "slew {slew}: {result:?}");
        }
        // a side input within 1 mV of its level
        let side = FIXTURE_DECK.lines().find(|line| line.ends_with("u2/A 0 0.700")).unwrap();
        for (volts, accepted) in [("0.7009", true), ("0.6991", true), ("0.7011", false), ("0.6989", false)] {
            let text = FIXTURE_DECK.replace(side, &side.replace("0.700", volts));
            assert_eq!(path_deck(&text, "pair", &chain, &settings).is_ok(), accepted, "side input at {volts} V");
        }
    }

    #[test]
    fn output_settles_within_one_percent_of_its_rail() {
        assert!(settled(0.6931, true, 0.7) && !settled(0.6929, true, 0.7));
        assert!(settled(0.0069, false, 0.7) && !settled(0.0071, false, 0.7));
        assert!(settled(-0.0069, false, 0.7) && !settled(0.7, false, 0.7) && !settled(0.0, true, 0.7));
    }

    #[test]
    fn path_decks_that_differ_from_the_path_file_are_refused() {
        let chain = pair_chain();
        let settings = deck_settings();
        let side = FIXTURE_DECK.lines().find(|line| line.ends_with("u2/A 0 0.700")).unwrap();
        let loaded = FIXTURE_DECK.replace("*****************\n* Stage instances", "C9 y 0 5f\n*****************\n* Stage instances");
        let cases = [
            (loaded, chain.clone(), settings.clone(), "already loads y"),
            (FIXTURE_DECK.replace(side, &side.replace("0.700", "0.000")), chain.clone(), settings.clone(), "where the case analysis holds"),
            (FIXTURE_DECK.replace(&format!("{side}\n"), ""), chain.clone(), settings.clone(), "without a source"),
            (FIXTURE_DECK.to_string(), Chain { slew_ps: 40.0, ..chain.clone() }, settings.clone(), "between the slew thresholds"),
            (FIXTURE_DECK.to_string(), chain.clone(), DeckSettings { input_rise: false, ..settings.clone() }, "for a fall input"),
            (FIXTURE_DECK.replace("u1/VDD 0 0.700", "u1/VDD 0 0.650"), chain.clone(), settings.clone(), "u1/VDD is at Some(0.65) V"),
            (FIXTURE_DECK.replacen(".include", ".temp 0\n.include", 1), chain.clone(), settings.clone(), "already holds"),
            (FIXTURE_DECK.lines().filter(|line| !line.starts_with(".tran")).collect::<Vec<_>>().join("\n"), chain.clone(), settings.clone(), "one .tran line"),
            (FIXTURE_DECK.replacen("+1.500e-12", "+1.5x-12", 1), chain.clone(), settings.clone(), "bad time"),
        ];
        for (text, chain, settings, reason) in cases {
            let error = format!("{:#}", path_deck(&text, "pair", &chain, &settings).unwrap_err());
            assert!(text != FIXTURE_DECK || chain.slew_ps != 20.0 || !settings.input_rise, "the case for '{reason}' changes nothing");
            assert!(error.contains(reason), "expected '{reason}' in: {error}");
        }
    }

    fn edge(opensta: f64, ngspice: f64) -> EdgeResult {
        EdgeResult { input_rise: true, output_rise: true, opensta_ps: Some(opensta), opensta_as_is_ps: None, ngspice_ps: Some(ngspice), liberty_sum_ps: None, step_ps: None, rung: None, failure: None }
    }

    #[test]
    fn gate_holds_at_ten_percent_either_way() {
        assert!(edge(109.99, 100.0).passes() && edge(90.01, 100.0).passes());
        assert!(!edge(110.01, 100.0).passes() && !edge(89.99, 100.0).passes());
        assert!((edge(110.0, 100.0).error_pct().unwrap() - 10.0).abs() < 1e-9);
        assert!(edge(95.0, 100.0).error_pct().unwrap() < 0.0);
        // a failed edge or a missing value never passes
        assert!(!EdgeResult { failure: Some("ngspice failed".into()), ..edge(100.0, 100.0) }.passes());
        assert!(!EdgeResult { ngspice_ps: None, ..edge(100.0, 100.0) }.passes());
        let both = |first, second| PathResult { name: "p".into(), about: String::new(), corner: "tt".into(), edges: vec![first, second], failure: None };
        assert!(both(edge(100.0, 100.0), edge(105.0, 100.0)).passes());
        assert!(!both(edge(100.0, 100.0), edge(111.0, 100.0)).passes());
        assert!(!PathResult { edges: vec![edge(100.0, 100.0)], ..both(edge(100.0, 100.0), edge(100.0, 100.0)) }.passes());
    }

    #[test]
    fn worst_is_the_largest_error_in_either_order() {
        let result = |name: &str, error: f64| PathResult { name: name.into(), about: String::new(), corner: "tt".into(), edges: vec![edge(100.0 + error, 100.0)], failure: None };
        for order in [vec![result("small", 3.0), result("large", -8.0)], vec![result("large", -8.0), result("small", 3.0)]] {
            let (worst, edge) = worst(&order).unwrap();
            assert_eq!(worst.name, "large");
            assert!((edge.error_pct().unwrap() + 8.0).abs() < 1e-9);
        }
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn step_is_a_tenth_of_the_smallest_slew_within_two_ps() {
        let (path, _) = pair_report(10.0, 20.0, false);
        let chain = pair_chain();
        assert_eq!(step_ps(&chain, &path), 2.0);
        assert!((step_ps(&Chain { slew_ps: 15.0, ..chain.clone() }, &path) - 1.5).abs() < 1e-12);
        let mut fast = path.clone();
        fast.points[2].slew_ps = 7.0;
        assert!((step_ps(&chain, &fast) - 0.7).abs() < 1e-12);
        assert!((stop_ps(&path) - 3.0 * (path.arrival_ps + 2.0 * 81.0)).abs() < 1e-9);
    }

    #[test]
    fn path_lists_are_checked() {
        let dir = std::env::temp_dir().join(format!("prong-paths-list-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let write = |name: &str, text: &str| std::fs::write(dir.join(name), text).unwrap();
        for name in ["p.v", "p.wires", "p.sdc"] {
            write(name, "");
        }
        write("good.toml", "corners = [\"tt\"]\n[[path]]\nname = \"p\"\nabout = \"x\"\n");
        let list = PathList::read(&dir.join("good.toml")).unwrap();
        assert_eq!((list.name.as_str(), list.paths.len()), ("good", 1));
        let cases = [
            ("twice.toml", "corners = [\"tt\"]\n[[path]]\nname = \"p\"\nabout = \"x\"\n[[path]]\nname = \"p\"\nabout = \"y\"\n", "listed twice"),
            ("missing.toml", "corners = [\"tt\"]\n[[path]]\nname = \"q\"\nabout = \"x\"\n", "has no"),
            ("empty.toml", "corners = []\n[[path]]\nname = \"p\"\nabout = \"x\"\n", "at least one corner"),
            ("badname.toml", "corners = [\"tt\"]\n[[path]]\nname = \"p/q\"\nabout = \"x\"\n", "letters, digits"),
            ("unknown.toml", "corners = [\"tt\"]\nseed = 1\n[[path]]\nname = \"p\"\nabout = \"x\"\n", "not a valid path list"),
        ];
        for (name, text, reason) in cases {
            write(name, text);
            let error = format!("{:#}", PathList::read(&dir.join(name)).unwrap_err());
            assert!(error.contains(reason), "{name}: {error}");
        }
        assert!(PathList::read(&dir.join("none.toml")).is_err());
    }

    #[test]
    fn commands_name_their_program_by_file_name() {
        assert_eq!(program_by_name("/opt/x/target/release/prong paths --list a.toml"), "prong paths --list a.toml");
        assert_eq!(program_by_name("./target/release/prong"), "prong");
        assert_eq!(
            program_by_name_quoted("/* Generated by `/opt/x/prong characterise --jobs 5` (PRONG 0.1.0, commit a24e511cbaa6); do not edit */"),
            "/* Generated by `prong characterise --jobs 5` (PRONG 0.1.0, commit a24e511cbaa6); do not edit */"
        );
        assert_eq!(program_by_name_quoted("library (x) {"), "library (x) {");
    }

    #[test]
    fn report_names_every_path_and_failure() {
        let record = RunRecord {
            list: "ci".into(),
            made_by: "`prong paths` (test)".into(),
            libraries: vec![("tt".into(), "build/lib/tt/prong_tt.lib".into(), "/* Generated by x */".into())],
            seconds: 1.0,
            results: vec![
                PathResult { name: "good".into(), about: "cells".into(), corner: "tt".into(), edges: vec![edge(104.0, 100.0), edge(97.0, 100.0)], failure: None },
                PathResult { name: "broken".into(), about: "cells".into(), corner: "tt".into(), edges: vec![], failure: Some("OpenSTA exited | badly".into()) },
            ],
        };
        let text = report(&[record], "`prong paths --report x`");
        assert!(text.contains("| good | rise | rise | 104.00 | 100.00 | +4.00 |"), "{text}");
        assert!(text.contains("| broken | | | | | | | | | | | failed: OpenSTA exited / badly |"), "{text}");
        assert!(text.contains("1 of 2 path runs pass"), "{text}");
        assert!(text.contains("The worst at tt is good with a rise input: +4.00 %."), "{text}");
    }
}
