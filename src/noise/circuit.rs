// Coupled-path decks

use super::STAGES;
use crate::netlist::FlatCell;
use crate::plan::{EdgeShape, fill, sci};
use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

pub const TEMPLATE: &str = include_str!("../../decks/coupled_paths.sp");

/// Resistance and capacitance of one micron of a routing layer.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LayerRc {
    pub ohm_per_um: f64,
    pub ff_per_um: f64,
}

/// Read a layer's `set_layer_rc` line from the platform's setRC.tcl. The values are in the
/// platform Liberty's units, kOhm and fF per micron.
pub fn read_layer_rc(path: &Path, layer: &str) -> Result<LayerRc> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_layer_rc(&text, &path.display().to_string(), layer)
}

pub fn parse_layer_rc(text: &str, source: &str, layer: &str) -> Result<LayerRc> {
    let mut found = None;
    for (number, line) in text.lines().enumerate() {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        if tokens.first() != Some(&"set_layer_rc") {
            continue;
        }
        let value = |key: &str| tokens.iter().position(|token| *token == key).and_then(|at| tokens.get(at + 1)).copied();
        if value("-layer") != Some(layer) {
            continue;
        }
        if found.is_some() {
            bail!("{source}:{}: a second set_layer_rc line for {layer}", number + 1);
        }
        let number_of = |key: &str| -> Result<f64> {
            let text = value(key).ok_or_else(|| anyhow!("{source}:{}: set_layer_rc for {layer} has no {key}", number + 1))?;
            let parsed: f64 = text.parse().map_err(|_| anyhow!("{source}:{}: {key} '{text}' is not a number", number + 1))?;
            if !(parsed.is_finite() && parsed > 0.0) {
                bail!("{source}:{}: {key} of {layer} is {parsed}; it must be positive", number + 1);
            }
            Ok(parsed)
        };
        found = Some(LayerRc { ohm_per_um: number_of("-resistance")? * 1e3, ff_per_um: number_of("-capacitance")? });
    }
    found.ok_or_else(|| anyhow!("{source}: no set_layer_rc line for layer {layer}"))
}

/// Share of its swing that a node may still lie from its final level when a transient stops.
pub const SETTLE_SHARE: f64 = 0.02;

/// Wire segments of the template's pi network.
pub const SEGMENTS: usize = 3;

/// What a run measures besides the path delay.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Measure {
    Delay,
    VictimWire,
    AggressorWire,
    /// Peaks at the receiver input and output of a quiet victim
    Glitch,
}

/// Everything of the circuit that stays fixed for one victim arc at one corner.
#[derive(Debug, Clone)]
pub struct Circuit {
    pub victim: FlatCell,
    pub pin: String,
    pub output: String,
    /// Side inputs of the victim driver and their levels, tied to its own rails
    pub side: Vec<(String, bool)>,
    /// The victim driver inverts in its studied state, so its wire edge is opposite to its input edge
    pub inverting: bool,
    /// The buffer of the victim's flavour: aggressor driver and both receivers
    pub buffer: FlatCell,
    pub corner: String,
    pub temp: f64,
    pub vdd: f64,
    pub models: std::path::PathBuf,
    pub options: String,
    pub slew_ps: f64,
    pub settle_ps: f64,
    pub max_step_ps: f64,
    pub wire: LayerRc,
    pub wire_length_um: f64,
    pub coupling_ff: f64,
    pub load_ff: f64,
    pub shape: EdgeShape,
}

/// One transient: rails, both input edges, stop time and what it measures.
#[derive(Debug, Clone)]
pub struct Run {
    pub id: String,
    pub description: String,
    /// VDD of each stage as a share of nominal
    pub vdd: [f64; STAGES],
    /// Ground of each stage as a share of nominal VDD
    pub ground: [f64; STAGES],
    pub victim_levels: (bool, bool),
    pub victim_start_ps: f64,
    pub aggressor_levels: (bool, bool),
    pub aggressor_start_ps: f64,
    pub stop_ps: f64,
    pub measures: Vec<Measure>,
}

impl Run {
    fn switches(levels: (bool, bool)) -> bool {
        levels.0 != levels.1
    }

    /// Start of the later input edge, where a point's window begins.
    pub fn later_start_ps(&self) -> f64 {
        self.victim_start_ps.max(self.aggressor_start_ps)
    }

    /// Length of the window after the later input edge starts.
    pub fn window_ps(&self) -> f64 {
        self.stop_ps - self.later_start_ps()
    }

    /// The same run with its window a whole number of times as long.
    pub fn widened(&self, factor: f64) -> Run {
        Run { stop_ps: self.later_start_ps() + factor * self.window_ps(), ..self.clone() }
    }

    /// Whether the run prints the gap of a node from its final level at the stop time.
    pub fn checks_settling(&self) -> bool {
        self.measures.iter().any(|measure| matches!(measure, Measure::Delay | Measure::Glitch))
    }
}

/// Split the template into its deck and its named sections.
fn sections(template: &str) -> Result<(String, Vec<(String, String)>)> {
    let first = template.find("\n*@").ok_or_else(|| anyhow!("coupled-path template has no sections"))?;
    let main = template[..first + 1].to_string();
    let mut named = Vec::new();
    let mut rest = &template[first + 1..];
    while let Some(start) = rest.find("*@") {
        let header_end = rest[start..].find('\n').map(|at| start + at).ok_or_else(|| anyhow!("template section header without a body"))?;
        let name = rest[start + 2..header_end].trim().to_string();
        let body_start = header_end + 1;
        let end = rest[body_start..].find("*@end").ok_or_else(|| anyhow!("template section {name} has no *@end"))?;
        named.push((name, rest[body_start..body_start + end].to_string()));
        rest = &rest[body_start + end + 5..];
    }
    Ok((main, named))
}

fn section<'a>(named: &'a [(String, String)], name: &str) -> Result<&'a str> {
    named.iter().find(|(key, _)| key == name).map(|(_, body)| body.as_str()).ok_or_else(|| anyhow!("coupled-path template has no *@{name} section"))
}

/// PWL points of one input edge after its start, from level 0 to level 1.
fn edge_points(shape: &EdgeShape, level_0: &str, level_1: &str, start: &str) -> String {
    shape
        .times
        .iter()
        .zip(&shape.shares)
        .skip(1)
        .map(|(time, share)| format!("\n+ {{{start}+slew*{time:.9}}} {{{level_0}+({level_1}-{level_0})*{share:.9}}}"))
        .collect()
}

/// A cell's ports in instance order, each mapped to a node of the circuit.
fn ports(cell: &FlatCell, nodes: &[(&str, String)]) -> Result<String> {
    let mut line = Vec::new();
    for port in &cell.ports {
        let node = if port.eq_ignore_ascii_case(&cell.vdd) {
            nodes.iter().find(|(name, _)| *name == "VDD")
        } else if port.eq_ignore_ascii_case(&cell.vss) {
            nodes.iter().find(|(name, _)| *name == "VSS")
        } else {
            nodes.iter().find(|(name, _)| name.eq_ignore_ascii_case(port))
        };
        let (_, node) = node.ok_or_else(|| anyhow!("{}: port {port} has no node in the coupled-path circuit", cell.name))?;
        line.push(node.clone());
    }
    Ok(line.join(" "))
}

impl Circuit {
    /// End of an input edge after its start, in ps.
    pub fn edge_ps(&self) -> f64 {
        self.slew_ps * self.shape.times.iter().cloned().fold(0.0, f64::max)
    }

    /// The filled deck of a list of runs, for run folder `folder`.
    pub fn deck(&self, runs: &[Run], folder: &str) -> Result<String> {
        let (main, named) = sections(TEMPLATE)?;
        let point_template = section(&named, "point")?;
        let measure_templates = [
            (Measure::Delay, section(&named, "delay")?),
            (Measure::VictimWire, section(&named, "victim_wire")?),
            (Measure::AggressorWire, section(&named, "aggressor_wire")?),
            (Measure::Glitch, section(&named, "glitch")?),
        ];
        let segment_ohm = self.wire.ohm_per_um * self.wire_length_um / SEGMENTS as f64;
        let segment_f = self.wire.ff_per_um * self.wire_length_um / SEGMENTS as f64 * 1e-15;

        // stage nodes
        let mut stage1 = vec![("VDD", "vdd1".to_string()), ("VSS", "vss1".to_string())];
        stage1.push((self.pin.as_str(), "inv".to_string()));
        stage1.push((self.output.as_str(), "wv0".to_string()));
        for (pin, level) in &self.side {
            stage1.push((pin.as_str(), if *level { "vdd1".to_string() } else { "vss1".to_string() }));
        }
        let buffer_input = self.buffer.inputs.first().ok_or_else(|| anyhow!("{} has no input", self.buffer.name))?.clone();
        let buffer_output = self.buffer.outputs.first().ok_or_else(|| anyhow!("{} has no output", self.buffer.name))?.clone();
        let buffer_nodes = |stage: usize, input: &str, output: &str| {
            vec![("VDD", format!("vdd{stage}")), ("VSS", format!("vss{stage}")), (buffer_input.as_str(), input.to_string()), (buffer_output.as_str(), output.to_string())]
        };

        let mut points = String::new();
        for run in runs {
            points.push_str(&self.point_text(run, point_template, &measure_templates)?);
        }

        fill(
            &main,
            &[
                ("VICTIM", self.victim.name.clone()),
                ("PIN", self.pin.clone()),
                ("CORNER", self.corner.clone()),
                ("FOLDER", folder.to_string()),
                ("LOAD_FF", format!("{}", self.load_ff)),
                ("MODELS", self.models.display().to_string()),
                ("OPTIONS", self.options.clone()),
                ("TEMP", format!("{}", self.temp)),
                ("VDD", format!("{}", self.vdd)),
                ("SLEW", sci(self.slew_ps * 1e-12)),
                ("RSEG", sci(segment_ohm)),
                ("CSEG", sci(segment_f)),
                ("CC", sci(self.coupling_ff * 1e-15)),
                ("CLOAD", sci(self.load_ff * 1e-15)),
                ("SETTLE", sci(self.settle_ps * 1e-12)),
                ("VICTIM_EDGE", edge_points(&self.shape, "vv0", "vv1", "tv")),
                ("AGGRESSOR_EDGE", edge_points(&self.shape, "va0", "va1", "ta")),
                ("STAGE1_PORTS", ports(&self.victim, &stage1)?),
                ("STAGE2_PORTS", ports(&self.buffer, &buffer_nodes(2, "wv3", "outv"))?),
                ("STAGE3_PORTS", ports(&self.buffer, &buffer_nodes(3, "ina", "wa0"))?),
                ("STAGE4_PORTS", ports(&self.buffer, &buffer_nodes(4, "wa3", "outa"))?),
                ("BUFFER", self.buffer.name.clone()),
                ("POINTS", points),
            ],
        )
    }

    /// Check a run's timing: every switching source starts after the settle, because ngspice
    /// takes an earlier PWL time silently and the source then sits at its final level.
    pub fn check_run(&self, run: &Run) -> Result<()> {
        let mut latest: f64 = 0.0;
        for (name, levels, start) in [("victim", run.victim_levels, run.victim_start_ps), ("aggressor", run.aggressor_levels, run.aggressor_start_ps)] {
            if !start.is_finite() {
                bail!("run {}: the {name} input starts at {start} ps", run.id);
            }
            if Run::switches(levels) {
                if start < self.settle_ps {
                    bail!("run {}: the {name} input edge starts at {start:.3} ps, before the settle of {} ps", run.id, self.settle_ps);
                }
                latest = latest.max(start + self.edge_ps());
            }
        }
        if !(run.stop_ps > latest && run.stop_ps > self.settle_ps) {
            bail!("run {}: the stop time {:.3} ps does not follow the latest edge, which ends at {latest:.3} ps", run.id, run.stop_ps);
        }
        for stage in 0..STAGES {
            let (high, low) = (run.vdd[stage], run.ground[stage]);
            if !(high.is_finite() && low.is_finite() && high > low && low >= 0.0) {
                bail!("run {}: stage {} rails VDD {high} and ground {low} (shares of nominal) are not a supply", run.id, stage + 1);
            }
        }
        if run.measures.contains(&Measure::Delay) && !Run::switches(run.victim_levels) {
            bail!("run {}: a delay needs a switching victim", run.id);
        }
        if run.measures.contains(&Measure::AggressorWire) && !Run::switches(run.aggressor_levels) {
            bail!("run {}: the aggressor wire crossing needs a switching aggressor", run.id);
        }
        if run.measures.contains(&Measure::Glitch) && (Run::switches(run.victim_levels) || !Run::switches(run.aggressor_levels)) {
            bail!("run {}: a glitch needs a quiet victim and a switching aggressor", run.id);
        }
        Ok(())
    }

    fn point_text(&self, run: &Run, template: &str, measures: &[(Measure, &str)]) -> Result<String> {
        self.check_run(run)?;
        let level = |high: bool| if high { format!("{}", self.vdd) } else { "0".to_string() };
        let step = self.max_step_ps.min(self.slew_ps / 10.0) * 1e-12;
        let text = template.replace("@MEASURES@", &self.measure_text(run, measures)?);
        fill(
            &text,
            &[
                ("ID", run.id.clone()),
                ("DESCRIPTION", run.description.clone()),
                ("FV1", format!("{}", run.vdd[0])),
                ("FV2", format!("{}", run.vdd[1])),
                ("FV3", format!("{}", run.vdd[2])),
                ("FV4", format!("{}", run.vdd[3])),
                ("FG1", format!("{}", run.ground[0])),
                ("FG2", format!("{}", run.ground[1])),
                ("FG3", format!("{}", run.ground[2])),
                ("FG4", format!("{}", run.ground[3])),
                ("VV0", level(run.victim_levels.0)),
                ("VV1", level(run.victim_levels.1)),
                ("TV", sci(run.victim_start_ps * 1e-12)),
                ("VA0", level(run.aggressor_levels.0)),
                ("VA1", level(run.aggressor_levels.1)),
                ("TA", sci(run.aggressor_start_ps * 1e-12)),
                ("STEP", sci(step)),
                ("TSTOP", sci(run.stop_ps * 1e-12)),
            ],
        )
    }

    /// The measure statements of a run, as its point block holds them.
    pub fn measures(&self, run: &Run) -> Result<String> {
        let (_, named) = sections(TEMPLATE)?;
        let templates = [
            (Measure::Delay, section(&named, "delay")?),
            (Measure::VictimWire, section(&named, "victim_wire")?),
            (Measure::AggressorWire, section(&named, "aggressor_wire")?),
            (Measure::Glitch, section(&named, "glitch")?),
        ];
        self.measure_text(run, &templates)
    }

    fn measure_text(&self, run: &Run, measures: &[(Measure, &str)]) -> Result<String> {
        let dir = |rising: bool| if rising { "rise" } else { "fall" };
        let victim_input_rises = run.victim_levels.1 && !run.victim_levels.0;
        // the output follows the victim wire, because the receiver is a buffer
        let output_rises = self.wire_rises(victim_input_rises);
        let (low, high) = (run.ground[1] * self.vdd, run.vdd[1] * self.vdd);
        let output_mid = (low + high) / 2.0;
        let output_final = if output_rises { high } else { low };
        let output_near = if output_rises { low + (1.0 - SETTLE_SHARE) * (high - low) } else { low + SETTLE_SHARE * (high - low) };
        let wire_swing = (run.vdd[0] - run.ground[0]) * self.vdd;
        let aggressor_rises = run.aggressor_levels.1 && !run.aggressor_levels.0;
        let nominal_mid = self.vdd / 2.0;
        // a quiet wire held low is harmed by a rise, one held high by a fall
        let wire_high = self.wire_rises(run.victim_levels.1);
        let mut text = String::new();
        for measure in &run.measures {
            let body = measures.iter().find(|(kind, _)| kind == measure).map(|(_, body)| *body).ok_or_else(|| anyhow!("no template for {measure:?}"))?;
            text.push_str(body);
        }
        fill(
            &text,
            &[
                ("ID", run.id.clone()),
                ("TV", sci(run.victim_start_ps * 1e-12)),
                ("TA", sci(run.aggressor_start_ps * 1e-12)),
                ("VIN_MID", sci(nominal_mid)),
                ("IN_DIR", dir(victim_input_rises).into()),
                ("VOUT_MID", sci(output_mid)),
                ("OUT_DIR", dir(output_rises).into()),
                ("VOUT_FINAL", sci(output_final)),
                ("VOUT_SWING", sci(high - low)),
                ("VOUT_NEAR", sci(output_near)),
                ("VWIRE_SWING", sci(wire_swing)),
                ("SETTLE_SHARE", format!("{SETTLE_SHARE}")),
                ("VWIRE_MID", sci(nominal_mid)),
                ("VWIRE_FROM", sci(if output_rises { 0.1 * self.vdd } else { 0.9 * self.vdd })),
                ("VWIRE_TO", sci(if output_rises { 0.9 * self.vdd } else { 0.1 * self.vdd })),
                ("AGG_DIR", dir(aggressor_rises).into()),
                ("FAR", if wire_high { "min" } else { "max" }.into()),
                ("SIGN", if wire_high { "-1" } else { "1" }.into()),
            ],
        )
    }

    /// Whether the victim wire rises for a victim input edge, from the arc's sense.
    pub fn wire_rises(&self, input_rises: bool) -> bool {
        input_rises != self.inverting
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SET_RC: &str = "# comment\nset_layer_rc -layer M1 -resistance 7.04175E-02 -capacitance 1e-10\nset_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01\n";

    #[test]
    fn reads_a_layer_in_ohm_and_ff_per_micron() {
        let rc = parse_layer_rc(SET_RC, "setRC.tcl", "M2").unwrap();
        assert!((rc.ohm_per_um - 46.2311).abs() < 1e-9 && (rc.ff_per_um - 0.184542).abs() < 1e-12, "{rc:?}");
        // 20 um in three segments: 308.2 Ohm and 1.230 fF each
        assert!((rc.ohm_per_um * 20.0 / 3.0 - 308.207).abs() < 1e-3);
        assert!((rc.ff_per_um * 20.0 / 3.0 - 1.23028).abs() < 1e-5);
    }

    #[test]
    fn missing_or_garbled_layers_fail_with_the_line() {
        let error = format!("{:#}", parse_layer_rc(SET_RC, "setRC.tcl", "M3").unwrap_err());
        assert!(error.contains("no set_layer_rc line for layer M3"), "{error}");
        for (text, expected) in [
            (SET_RC.replace("4.62311E-02", "4.6x"), "setRC.tcl:3: -resistance '4.6x' is not a number"),
            (SET_RC.replace("-capacitance 1.84542E-01", ""), "setRC.tcl:3: set_layer_rc for M2 has no -capacitance"),
            (SET_RC.replace("4.62311E-02", "-1"), "setRC.tcl:3: -resistance of M2 is -1"),
            (format!("{SET_RC}set_layer_rc -layer M2 -resistance 1 -capacitance 1\n"), "setRC.tcl:4: a second set_layer_rc line for M2"),
        ] {
            let error = format!("{:#}", parse_layer_rc(&text, "setRC.tcl", "M2").unwrap_err());
            assert!(error.contains(expected), "{error}");
        }
        assert!(read_layer_rc(Path::new("nowhere/setRC.tcl"), "M2").unwrap_err().to_string().contains("nowhere/setRC.tcl"));
    }

    #[test]
    fn template_has_every_section() {
        let (main, named) = sections(TEMPLATE).unwrap();
        assert!(main.starts_with("* PRONG coupled paths"));
        for name in ["point", "delay", "victim_wire", "aggressor_wire", "glitch"] {
            assert!(section(&named, name).is_ok(), "{name}");
        }
    }
}
