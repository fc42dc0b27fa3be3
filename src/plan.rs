// Session decks from the templates in decks/

use crate::config::Corner;
use crate::header::{DriverWaveform, Header};
use crate::logic::{Logic, Sense};
use crate::netlist::FlatCell;
use anyhow::{Result, anyhow, bail};
use std::path::Path;

pub const ARC_TEMPLATE: &str = include_str!("../decks/arc.sp");
pub const PIN_CAP_TEMPLATE: &str = include_str!("../decks/pin_cap.sp");
pub const LEAKAGE_TEMPLATE: &str = include_str!("../decks/leakage.sp");

/// Time before the input edge; the transient starts from the DC operating point.
pub const TSTART_PS: f64 = 10.0;

/// Share of the swing still to go when a transient may stop, once its input edge is over.
pub const SETTLE_SHARE: f64 = 0.01;

/// Options of every timing run, whose operating points the start check solves.
pub const TIMING_OPTIONS: &str = ".option klu abstol=1e-9";

/// Solver ladder of the timing runs: a point whose run fails is run again on the next rung.
/// At -40 C the KLU start of XOR2xp5_ASAP7_75t_R with A and B high is singular at n_b_3,
/// while the sparse solver converges there and agrees with KLU elsewhere.
pub const TIMING_RUNGS: [(&str, &str); 2] = [("klu", TIMING_OPTIONS), ("sparse", ".option sparse abstol=1e-9")];

/// Solver options of the leakage ladder, the default first.
pub const LEAKAGE_RUNGS: [(&str, &str); 5] = [
    ("default", ""),
    ("noopiter", ".option noopiter"),
    ("klu", ".option klu"),
    ("pivtol", ".option pivtol=1e-20 pivrel=1e-5"),
    (TEMPERATURE_STEP_RUNG, ""),
];

/// The leakage rung that reaches the corner's temperature by a DC sweep of temperature from
/// TEMPERATURE_STEP_FROM_C, each step starting from the one before, on the default solver.
pub const TEMPERATURE_STEP_RUNG: &str = "tempstep";
pub const TEMPERATURE_STEP_FROM_C: f64 = 25.0;
pub const TEMPERATURE_STEP_C: f64 = 5.0;

/// The analysis that solves a leakage rung's operating point.
pub fn leakage_analysis(rung_name: &str, temp: f64) -> String {
    if rung_name == TEMPERATURE_STEP_RUNG {
        let step = if temp < TEMPERATURE_STEP_FROM_C { -TEMPERATURE_STEP_C } else { TEMPERATURE_STEP_C };
        format!("dc temp {TEMPERATURE_STEP_FROM_C} {temp} {step}")
    } else {
        "op".to_string()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
}

/// The grid of each input pin, shared by every state of the pin.
#[derive(Debug, Clone, PartialEq)]
pub struct PinGrids {
    pub pins: Vec<(String, Grid)>,
}

/// A grid for each pin: one grid for all, or each pin's own.
pub trait GridOfPin {
    fn of_pin(&self, pin: &str) -> Result<&Grid>;
}

impl GridOfPin for Grid {
    fn of_pin(&self, _pin: &str) -> Result<&Grid> {
        Ok(self)
    }
}

impl GridOfPin for PinGrids {
    fn of_pin(&self, pin: &str) -> Result<&Grid> {
        self.pins.iter().find(|(name, _)| name == pin).map(|(_, grid)| grid).ok_or_else(|| anyhow!("no grid for pin {pin}"))
    }
}

impl PinGrids {
    /// The same grid for every pin.
    pub fn uniform(pins: &[String], grid: &Grid) -> PinGrids {
        PinGrids { pins: pins.iter().map(|pin| (pin.clone(), grid.clone())).collect() }
    }
}

/// One state and input edge of an arc, swept over its own grid at the given indexes.
#[derive(Debug, Clone)]
pub struct Block {
    pub id: String,
    pub arc: usize,
    pub state: usize,
    pub input_rise: bool,
    pub output_rise: bool,
    pub grid: Grid,
    pub slew_indexes: Vec<usize>,
    pub load_indexes: Vec<usize>,
}

impl Block {
    pub fn points(&self) -> usize {
        self.slew_indexes.len() * self.load_indexes.len()
    }

    /// Whether the block runs every point of its grid.
    pub fn whole(&self) -> bool {
        self.slew_indexes.len() == self.grid.slews_ps.len() && self.load_indexes.len() == self.grid.loads_ff.len()
    }
}

/// One arc state to run over a grid, both input edges.
#[derive(Debug, Clone)]
pub struct BlockRequest {
    pub arc: usize,
    pub state: usize,
    pub grid: Grid,
    pub slew_indexes: Vec<usize>,
    pub load_indexes: Vec<usize>,
}

#[derive(Debug, Clone)]
pub struct ArcDeck {
    pub text: String,
    pub blocks: Vec<Block>,
}

impl ArcDeck {
    pub fn points(&self) -> usize {
        self.blocks.iter().map(Block::points).sum()
    }
}

#[derive(Debug, Clone)]
pub struct DeckOptions {
    /// Multiplies the step rule; the halving test sets 0.5
    pub step_factor: f64,
    /// Grid points to run; all when None
    pub slew_indexes: Option<Vec<usize>>,
    pub load_indexes: Option<Vec<usize>>,
    /// Arcs to run, by (pin, output); all when None
    pub arcs: Option<Vec<(String, String)>>,
}

impl Default for DeckOptions {
    fn default() -> Self {
        DeckOptions { step_factor: 1.0, slew_indexes: None, load_indexes: None, arcs: None }
    }
}

/// Normalised driver edge: time per unit of slew and share of the swing.
#[derive(Debug, Clone)]
pub struct EdgeShape {
    pub times: Vec<f64>,
    pub shares: Vec<f64>,
}

/// The shipped driver waveform as one shape scaled by the slew; every row must be that shape.
pub fn edge_shape(waveform: &DriverWaveform) -> Result<EdgeShape> {
    if waveform.slews.is_empty() || waveform.times.len() != waveform.slews.len() {
        bail!("driver waveform {} has no rows, or rows and slews differ in number", waveform.name_rise);
    }
    let base: Vec<f64> = waveform.times[0].iter().map(|t| t / waveform.slews[0]).collect();
    for (row, slew) in waveform.times.iter().zip(&waveform.slews) {
        for (time, unit) in row.iter().zip(&base) {
            if (time / slew - unit).abs() > 1e-6 * unit.abs().max(1e-3) {
                bail!(
                    "driver waveform {} is not one shape scaled by the slew (row {slew} ps gives {time} ps, the first row scales to {} ps); the deck builder needs that",
                    waveform.name_rise,
                    unit * slew
                );
            }
        }
    }
    if base.len() != waveform.voltages.len() {
        bail!("driver waveform {}: {} times against {} voltages", waveform.name_rise, base.len(), waveform.voltages.len());
    }
    Ok(EdgeShape { times: base, shares: waveform.voltages.clone() })
}

fn spice_name(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn level_params(inputs: &[String]) -> String {
    let mut line = String::from(".param");
    for pin in inputs {
        let name = spice_name(pin);
        line.push_str(&format!(" v_{name}_0=0 v_{name}_1=0"));
    }
    line
}

/// PWL sources that follow the driver waveform from level 0 to level 1 of each input, every
/// edge from `tstart`.
fn input_sources(inputs: &[String], shape: &EdgeShape) -> String {
    timed_input_sources(inputs, shape, &|_| "tstart".to_string())
}

/// As `input_sources`, each input's edge from the parameter that `start` names for it.
pub(crate) fn timed_input_sources(inputs: &[String], shape: &EdgeShape, start: &dyn Fn(&str) -> String) -> String {
    let mut out = String::new();
    for pin in inputs {
        let name = spice_name(pin);
        let t = start(&name);
        out.push_str(&format!("v{name} {name} 0 pwl(0 {{v_{name}_0}} {{{t}}} {{v_{name}_0}}"));
        for (time, share) in shape.times.iter().zip(&shape.shares).skip(1) {
            out.push_str(&format!("\n+ {{{t}+slew*{time:.9}}} {{v_{name}_0+(v_{name}_1-v_{name}_0)*{share:.9}}}"));
        }
        out.push_str(")\n");
    }
    out
}

fn static_sources(inputs: &[String]) -> String {
    inputs.iter().map(|pin| format!("v{0} {0} 0 {{v_{0}_0}}\n", spice_name(pin))).collect()
}

/// The cell's ports in instance order, rails as `vdd` and `vss`.
pub fn ports_line(cell: &FlatCell) -> String {
    cell.ports
        .iter()
        .map(|port| {
            if port.eq_ignore_ascii_case(&cell.vdd) {
                "vdd".to_string()
            } else if port.eq_ignore_ascii_case(&cell.vss) {
                "vss".to_string()
            } else {
                spice_name(port)
            }
        })
        .collect::<Vec<_>>()
        .join(" ")
}

fn loads(cell: &FlatCell) -> String {
    cell.outputs.iter().map(|out| format!("cload_{0} {0} 0 {{load}}\n", spice_name(out))).collect()
}

fn alters(levels: &[(String, bool, bool)], vdd: f64) -> String {
    let mut out = String::new();
    for (pin, start, end) in levels {
        let name = spice_name(pin);
        out.push_str(&format!("alterparam v_{name}_0 = {}\n", if *start { vdd } else { 0.0 }));
        out.push_str(&format!("alterparam v_{name}_1 = {}\n", if *end { vdd } else { 0.0 }));
    }
    out
}

/// Split a template into its deck and its repeated block.
fn split_template(template: &str) -> Result<(String, String)> {
    let start = template.find("*@block\n").ok_or_else(|| anyhow!("deck template has no *@block section"))?;
    let end = template.find("*@end").ok_or_else(|| anyhow!("deck template has no *@end line"))?;
    Ok((template[..start].trim_end().to_string() + "\n", template[start + 8..end].to_string()))
}

pub(crate) fn fill(text: &str, pairs: &[(&str, String)]) -> Result<String> {
    let mut out = text.to_string();
    for (key, value) in pairs {
        out = out.replace(&format!("@{key}@"), value);
    }
    if let Some(at) = out.find('@') {
        let rest: String = out[at..].chars().take(30).collect();
        if rest.chars().skip(1).take_while(|c| c.is_ascii_uppercase() || *c == '_').count() > 1 {
            bail!("deck template placeholder left unfilled near {rest}");
        }
    }
    Ok(out)
}

pub(crate) fn sci(value: f64) -> String {
    format!("{value:.6e}")
}

/// The arc session of one cell at one corner, each pin over its own grid.
pub fn arc_deck(
    cell: &FlatCell,
    logic: &Logic,
    grids: &impl GridOfPin,
    header: &Header,
    corner: &Corner,
    models: &Path,
    options: &DeckOptions,
) -> Result<ArcDeck> {
    let requests = arc_requests(cell, logic, grids, options)?;
    arc_session(cell, logic, &requests, header, corner, models, options.step_factor, TIMING_OPTIONS)
}

/// Every state of the chosen arcs over its pin's grid at the chosen indexes.
pub fn arc_requests(cell: &FlatCell, logic: &Logic, grids: &impl GridOfPin, options: &DeckOptions) -> Result<Vec<BlockRequest>> {
    let mut requests = Vec::new();
    for (a, arc) in logic.arcs.iter().enumerate() {
        if let Some(wanted) = &options.arcs {
            if !wanted.iter().any(|(pin, out)| *pin == arc.pin && *out == arc.output) {
                continue;
            }
        }
        let grid = grids.of_pin(&arc.pin).map_err(|error| anyhow!("{}: {error}", cell.name))?;
        let slew_indexes = options.slew_indexes.clone().unwrap_or_else(|| (0..grid.slews_ps.len()).collect());
        let load_indexes = options.load_indexes.clone().unwrap_or_else(|| (0..grid.loads_ff.len()).collect());
        for (s, _) in arc.states.iter().enumerate() {
            requests.push(BlockRequest { arc: a, state: s, grid: grid.clone(), slew_indexes: slew_indexes.clone(), load_indexes: load_indexes.clone() });
        }
    }
    Ok(requests)
}

/// An arc session of the requested states, each over its own grid and indexes.
#[allow(clippy::too_many_arguments)]
pub fn arc_session(
    cell: &FlatCell,
    logic: &Logic,
    requests: &[BlockRequest],
    header: &Header,
    corner: &Corner,
    models: &Path,
    step_factor: f64,
    options: &str,
) -> Result<ArcDeck> {
    let shape = edge_shape(&header.driver_waveform)?;
    let (main, block_template) = split_template(ARC_TEMPLATE)?;
    let vdd = corner.vdd;
    let join = |list: &[usize]| list.iter().map(usize::to_string).collect::<Vec<_>>().join(" ");
    let edge_end = shape.times.iter().cloned().fold(0.0, f64::max);
    let mut blocks = Vec::new();
    let mut text_blocks = String::new();
    for request in requests {
        let arc = logic.arcs.get(request.arc).ok_or_else(|| anyhow!("{}: no arc {}", cell.name, request.arc))?;
        let state = arc.states.get(request.state).ok_or_else(|| anyhow!("{}: {} has no state {}", cell.name, arc.pin, request.state))?;
        let grid = &request.grid;
        if request.slew_indexes.is_empty() || request.load_indexes.is_empty() {
            bail!("{}: {} with {} has no point to run", cell.name, arc.pin, state.when);
        }
        for &i in &request.slew_indexes {
            if i >= grid.slews_ps.len() {
                bail!("{}: slew index {i} is outside the grid of {} slews", cell.name, grid.slews_ps.len());
            }
        }
        for &j in &request.load_indexes {
            if j >= grid.loads_ff.len() {
                bail!("{}: load index {j} is outside the grid of {} loads", cell.name, grid.loads_ff.len());
            }
        }
        let slews = grid.slews_ps.iter().map(|s| sci(s * 1e-12)).collect::<Vec<_>>().join(" ");
        let loads_f = grid.loads_ff.iter().map(|c| sci(c * 1e-15)).collect::<Vec<_>>().join(" ");
        for input_rise in [true, false] {
            let output_rise = match state.sense {
                Sense::PositiveUnate => input_rise,
                Sense::NegativeUnate => !input_rise,
                Sense::NonUnate => bail!("{}: state {} of {} is not unate", cell.name, state.when, arc.pin),
            };
            let id = format!("b{}", blocks.len());
            let mut levels = vec![(arc.pin.clone(), !input_rise, input_rise)];
            for (pin, level) in &state.side {
                levels.push((pin.clone(), *level, *level));
            }
            let edge = |rise: bool| if rise { "rise" } else { "fall" };
            let in_pct = if input_rise { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall };
            let out_pct = if output_rise { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall };
            let (lower, upper) = if output_rise {
                (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
            } else {
                (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
            };
            let (from, to) = if output_rise { (lower, upper) } else { (upper, lower) };
            let settle_condition = if output_rise {
                format!("> {}", sci(vdd * (1.0 - SETTLE_SHARE)))
            } else {
                format!("< {}", sci(vdd * SETTLE_SHARE))
            };
            let settled = format!("vend {settle_condition}");
            let out = spice_name(&arc.output);
            text_blocks.push_str(&fill(
                &block_template,
                &[
                    ("BLOCK", id.clone()),
                    ("PIN", spice_name(&arc.pin)),
                    ("INPUT_EDGE", edge(input_rise).into()),
                    ("OUTPUT", arc.output.clone()),
                    ("OUTPUT_EDGE", edge(output_rise).into()),
                    ("WHEN", if state.side.is_empty() { "no side inputs".into() } else { state.when.clone() }),
                    ("ALTERS", alters(&levels, vdd)),
                    ("SLEW_INDEXES", join(&request.slew_indexes)),
                    ("LOAD_INDEXES", join(&request.load_indexes)),
                    ("FIRST_LOAD", request.load_indexes[0].to_string()),
                    ("SLEWS", slews.clone()),
                    ("LOADS_F", loads_f.clone()),
                    ("TSTART", sci(TSTART_PS * 1e-12)),
                    ("EDGE_END", format!("{edge_end:.9}")),
                    ("OUT", out),
                    ("SETTLED", settled),
                    ("SETTLE_CONDITION", settle_condition),
                    ("VIN", sci(vdd * in_pct / 100.0)),
                    ("IN_DIR", edge(input_rise).into()),
                    ("VOUT", sci(vdd * out_pct / 100.0)),
                    ("OUT_DIR", edge(output_rise).into()),
                    ("VSLEW_FROM", sci(vdd * from / 100.0)),
                    ("VSLEW_TO", sci(vdd * to / 100.0)),
                ],
            )?);
            blocks.push(Block {
                id,
                arc: request.arc,
                state: request.state,
                input_rise,
                output_rise,
                grid: grid.clone(),
                slew_indexes: request.slew_indexes.clone(),
                load_indexes: request.load_indexes.clone(),
            });
        }
    }
    if blocks.is_empty() {
        bail!("{}: no arc to simulate", cell.name);
    }

    let text = fill(
        &main,
        &[
            ("CELL", cell.name.clone()),
            ("CORNER", corner.name.clone()),
            ("MODELS", models.display().to_string()),
            ("OPTIONS", options.to_string()),
            ("TEMP", format!("{}", corner.temp)),
            ("VDD", format!("{vdd}")),
            ("TSTART", sci(TSTART_PS * 1e-12)),
            ("LEVEL_PARAMS", level_params(&logic.inputs)),
            ("INPUT_SOURCES", input_sources(&logic.inputs, &shape)),
            ("PORTS", ports_line(cell)),
            ("LOADS", loads(cell)),
            ("STEP_FACTOR", format!("{step_factor}")),
            ("BLOCKS", text_blocks),
        ],
    )?;
    Ok(ArcDeck { text, blocks })
}

/// One pin-capacitance edge: a pin, its edge and the side levels.
#[derive(Debug, Clone)]
pub struct CapBlock {
    pub id: String,
    pub pin: String,
    pub rise: bool,
    pub side: Vec<(String, bool)>,
}

pub struct CapDeck {
    pub text: String,
    pub blocks: Vec<CapBlock>,
}

/// The pin-capacitance session: every input, both edges, each sensitising state given.
#[allow(clippy::too_many_arguments)]
pub fn pin_cap_deck(
    cell: &FlatCell,
    inputs: &[String],
    states: &[(String, Vec<(String, bool)>)],
    slew_ps: f64,
    load_ff: f64,
    header: &Header,
    corner: &Corner,
    models: &Path,
    options: &str,
) -> Result<CapDeck> {
    let shape = edge_shape(&header.driver_waveform)?;
    let (main, block_template) = split_template(PIN_CAP_TEMPLATE)?;
    let vdd = corner.vdd;
    let step = (slew_ps * 1e-12 / 10.0).min(2e-12);
    let tstop = TSTART_PS * 1e-12 + 1.4 * slew_ps * 1e-12 + 200e-12;
    let mut blocks = Vec::new();
    let mut text_blocks = String::new();
    for (pin, side) in states {
        for rise in [true, false] {
            let id = format!("c{}", blocks.len());
            let mut levels = vec![(pin.clone(), !rise, rise)];
            for (other, level) in side {
                levels.push((other.clone(), *level, *level));
            }
            text_blocks.push_str(&fill(
                &block_template,
                &[
                    ("BLOCK", id.clone()),
                    ("PIN", spice_name(pin)),
                    ("INPUT_EDGE", if rise { "rise".into() } else { "fall".into() }),
                    ("WHEN", if side.is_empty() { "no side inputs".into() } else { crate::logic::when_of(side) }),
                    ("ALTERS", alters(&levels, vdd)),
                    ("STEP", sci(step)),
                    ("TSTOP", sci(tstop)),
                    ("SIGN", if rise { "-".into() } else { String::new() }),
                    ("VDD", format!("{vdd}")),
                ],
            )?);
            blocks.push(CapBlock { id, pin: pin.clone(), rise, side: side.clone() });
        }
    }
    let text = fill(
        &main,
        &[
            ("CELL", cell.name.clone()),
            ("CORNER", corner.name.clone()),
            ("MODELS", models.display().to_string()),
            ("OPTIONS", options.to_string()),
            ("TEMP", format!("{}", corner.temp)),
            ("VDD", format!("{vdd}")),
            ("SLEW", sci(slew_ps * 1e-12)),
            ("LOAD", sci(load_ff * 1e-15)),
            ("TSTART", sci(TSTART_PS * 1e-12)),
            ("LEVEL_PARAMS", level_params(inputs)),
            ("INPUT_SOURCES", input_sources(inputs, &shape)),
            ("PORTS", ports_line(cell)),
            ("LOADS", loads(cell)),
            ("BLOCKS", text_blocks),
        ],
    )?;
    Ok(CapDeck { text, blocks })
}

/// Every input vector that starts a transient of some arc state.
pub fn start_vectors(logic: &Logic) -> Vec<usize> {
    let mut vectors = Vec::new();
    for arc in &logic.arcs {
        for state in &arc.states {
            for pin_level in [false, true] {
                let mut levels = state.side.clone();
                levels.push((arc.pin.clone(), pin_level));
                let index = logic.index_of(&levels);
                if !vectors.contains(&index) {
                    vectors.push(index);
                }
            }
        }
    }
    vectors.sort();
    vectors
}

/// The leakage session at one rung of the solver ladder, over the given input vectors.
pub fn leakage_deck(
    cell: &FlatCell,
    logic: &Logic,
    vectors: &[usize],
    rung: usize,
    corner: &Corner,
    models: &Path,
) -> Result<String> {
    let (rung_name, options) = LEAKAGE_RUNGS.get(rung).ok_or_else(|| anyhow!("no leakage rung {rung}"))?;
    solved_deck(cell, logic, vectors, rung_name, options, &leakage_analysis(rung_name, corner.temp), corner, models)
}

/// DC operating points of the given vectors under the given solver options.
pub fn operating_point_deck(
    cell: &FlatCell,
    logic: &Logic,
    vectors: &[usize],
    rung_name: &str,
    options: &str,
    corner: &Corner,
    models: &Path,
) -> Result<String> {
    solved_deck(cell, logic, vectors, rung_name, options, "op", corner, models)
}

/// Operating points of the given vectors, each solved by the given analysis; a sweep's last
/// point is read.
#[allow(clippy::too_many_arguments)]
fn solved_deck(
    cell: &FlatCell,
    logic: &Logic,
    vectors: &[usize],
    rung_name: &str,
    options: &str,
    analysis: &str,
    corner: &Corner,
    models: &Path,
) -> Result<String> {
    let (main, block_template) = split_template(LEAKAGE_TEMPLATE)?;
    let mut text_blocks = String::new();
    for &vector in vectors {
        let levels: Vec<(String, bool, bool)> =
            logic.vector(vector).into_iter().map(|(pin, level)| (pin, level, level)).collect();
        // a sweep's vectors hold every step, and ngspice refuses to index an operating point's scalars
        let last = |vector: &str| if analysis == "op" { vector.to_string() } else { format!("{vector}[length({vector})-1]") };
        let mut prints = format!(
            "let i_vdd = {}\necho \"v@BLOCK@_i_vdd = $&i_vdd\"\nlet i_vss = {}\necho \"v@BLOCK@_i_vss = $&i_vss\"\n",
            last("vvdd#branch"),
            last("vvss#branch")
        );
        for pin in &logic.inputs {
            let name = spice_name(pin);
            prints.push_str(&format!("let i_{name} = {}\necho \"v@BLOCK@_i_{name} = $&i_{name}\"\n", last(&format!("v{name}#branch"))));
        }
        for out in &cell.outputs {
            let name = spice_name(out);
            prints.push_str(&format!("let v_{name} = {}\necho \"v@BLOCK@_v_{name} = $&v_{name}\"\n", last(&format!("v({name})"))));
        }
        let side: Vec<(String, bool)> = logic.vector(vector);
        let block = fill(
            &block_template,
            &[
                ("WHEN", crate::logic::when_of(&side)),
                ("ALTERS", alters(&levels, corner.vdd)),
                ("ANALYSIS", analysis.to_string()),
                ("PRINTS", prints),
                ("BLOCK", vector.to_string()),
            ],
        )?;
        text_blocks.push_str(&block);
    }
    fill(
        &main,
        &[
            ("CELL", cell.name.clone()),
            ("CORNER", corner.name.clone()),
            ("RUNG", rung_name.to_string()),
            ("MODELS", models.display().to_string()),
            ("OPTIONS", options.to_string()),
            // a temperature sweep starts its operating point at the deck's own temperature
            ("TEMP", if analysis.starts_with("dc temp") { format!("{TEMPERATURE_STEP_FROM_C}") } else { format!("{}", corner.temp) }),
            ("VDD", format!("{}", corner.vdd)),
            ("LEVEL_PARAMS", level_params(&logic.inputs)),
            ("INPUT_SOURCES", static_sources(&logic.inputs)),
            ("PORTS", ports_line(cell)),
            ("BLOCKS", text_blocks),
        ],
    )
}

/// The `.spiceinit` of a run folder.
pub fn spiceinit(osdi: &Path) -> String {
    format!("set num_threads=1\nosdi {}\n", osdi.display())
}
