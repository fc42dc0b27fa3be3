// Study files

use super::search::Objective;
use super::{Edge, Pattern, Space};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StudyFile {
    name: String,
    circuit: CircuitSection,
    arcs: ArcsSection,
    factors: FactorsSection,
    sample: SampleSection,
    search: SearchSection,
    #[serde(default)]
    glitch: Option<GlitchSection>,
    #[serde(default)]
    rail_check: Option<RailCheckSection>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct GlitchSection {
    points: usize,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CircuitSection {
    wire_layer: String,
    wire_length_um: f64,
    coupling_ff: f64,
    load_ff: f64,
    input_slew_ps: f64,
    settle_ps: f64,
    max_step_ps: f64,
    options: String,
    #[serde(default)]
    retry_options: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ArcsSection {
    victims: Vec<String>,
    corners: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FactorsSection {
    edges: Vec<String>,
    patterns: Vec<String>,
    skews: usize,
    skew_span: f64,
    vdd: Vec<f64>,
    ground: Vec<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SampleSection {
    seed: u64,
    points: usize,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SearchSection {
    starts: usize,
    max_passes: usize,
    supply_only: bool,
    #[serde(default)]
    supply_only_victims: Option<Vec<String>>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RailCheckSection {
    victims: Vec<String>,
    objectives: Vec<String>,
}

/// A victim arc named in a study file, `CELL:PIN`, or `CELL:PIN:WHEN` for the side state whose
/// Liberty `when` is WHEN.
#[derive(Debug, Clone, PartialEq)]
pub struct VictimName {
    pub cell: String,
    pub pin: String,
    pub when: Option<String>,
}

impl VictimName {
    pub fn new(cell: &str, pin: &str) -> VictimName {
        VictimName { cell: cell.to_string(), pin: pin.to_string(), when: None }
    }

    /// The victim of a label, as `label` writes it.
    pub fn parse(label: &str) -> Option<VictimName> {
        parse_victim(label)
    }

    pub fn label(&self) -> String {
        match &self.when {
            None => format!("{}:{}", self.cell, self.pin),
            Some(when) => format!("{}:{}:{when}", self.cell, self.pin),
        }
    }

    /// File stem of the arc's points and figures, with a `when` spelled in letters.
    pub fn stem(&self) -> String {
        match &self.when {
            None => format!("{}_{}", self.cell, self.pin),
            Some(when) => {
                let mut spelled = String::new();
                for character in when.chars() {
                    match character {
                        '!' => spelled.push_str("not"),
                        character if character.is_ascii_alphanumeric() => spelled.push(character),
                        _ if !spelled.ends_with('_') => spelled.push('_'),
                        _ => {}
                    }
                }
                format!("{}_{}_{}", self.cell, self.pin, spelled.trim_matches('_'))
            }
        }
    }
}

#[derive(Debug, Clone)]
pub struct Study {
    pub path: PathBuf,
    pub name: String,
    pub wire_layer: String,
    pub wire_length_um: f64,
    pub coupling_ff: f64,
    pub load_ff: f64,
    pub input_slew_ps: f64,
    pub settle_ps: f64,
    pub max_step_ps: f64,
    pub options: String,
    pub retry_options: Vec<String>,
    pub victims: Vec<VictimName>,
    pub corners: Vec<String>,
    pub skews: usize,
    /// Multiple of the victim wire's transition that the skews reach on each side
    pub skew_span: f64,
    pub vdd: Vec<f64>,
    pub ground: Vec<f64>,
    pub seed: u64,
    pub sample_points: usize,
    /// Glitch runs at sampled rails; 0 runs no glitch part
    pub glitch_points: usize,
    /// Starts of each objective on each victim edge
    pub starts: usize,
    pub max_passes: usize,
    pub supply_only: bool,
    /// Victims that the supply-only search runs on, every victim when empty
    pub supply_only_victims: Vec<VictimName>,
    pub rail_check: Vec<VictimName>,
    pub rail_objectives: Vec<Objective>,
}

/// Line of a byte offset, for messages.
fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// Line of the first `key =` in the file, or of the section header.
fn key_line(text: &str, key: &str) -> usize {
    text.lines()
        .position(|line| line.trim_start().starts_with(&format!("{key} ")) || line.trim_start().starts_with(&format!("{key}=")))
        .map(|index| index + 1)
        .unwrap_or(0)
}

fn parse_victim(text: &str) -> Option<VictimName> {
    let mut fields = text.splitn(3, ':');
    let (cell, pin) = (fields.next()?, fields.next()?);
    let when = fields.next().map(str::trim);
    if cell.is_empty() || pin.is_empty() || when.is_some_and(|when| when.is_empty() || when.contains(':')) {
        return None;
    }
    Some(VictimName { cell: cell.to_string(), pin: pin.to_string(), when: when.map(str::to_string) })
}

impl Study {
    pub fn read(path: &Path) -> Result<Study> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read study file {}", path.display()))?;
        Study::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Study> {
        let source = path.display();
        let file: StudyFile = toml::from_str(text).map_err(|error| {
            let line = error.span().map(|span| line_of(text, span.start)).unwrap_or(0);
            anyhow::anyhow!("{source}:{line}: {}", error.message())
        })?;
        let at = |key: &str| format!("{source}:{}", key_line(text, key));

        // circuit
        let circuit = &file.circuit;
        for (key, value) in [
            ("wire_length_um", circuit.wire_length_um),
            ("coupling_ff", circuit.coupling_ff),
            ("load_ff", circuit.load_ff),
            ("input_slew_ps", circuit.input_slew_ps),
            ("settle_ps", circuit.settle_ps),
            ("max_step_ps", circuit.max_step_ps),
        ] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{}: {key} is {value}; it must be a positive number", at(key));
            }
        }
        if circuit.wire_layer.trim().is_empty() {
            bail!("{}: wire_layer is empty", at("wire_layer"));
        }
        for options in std::iter::once(&circuit.options).chain(&circuit.retry_options) {
            if !options.trim_start().starts_with(".option") || options.contains('\n') {
                bail!("{}: solver options must be one `.option` line, not '{options}'", at("options"));
            }
        }

        // arcs
        if file.name.is_empty() || !file.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("{}: name '{}' must be letters, digits and underscores", at("name"), file.name);
        }
        let victims = parse_victims(&file.arcs.victims, &at("victims"))?;
        if file.arcs.corners.is_empty() {
            bail!("{}: no corners", at("corners"));
        }

        // factors
        let factors = &file.factors;
        let mut edges: Vec<String> = factors.edges.clone();
        edges.sort();
        let mut patterns: Vec<String> = factors.patterns.clone();
        patterns.sort();
        let mut every_edge: Vec<String> = Edge::ALL.iter().map(|edge| edge.name().to_string()).collect();
        every_edge.sort();
        let mut every_pattern: Vec<String> = Pattern::ALL.iter().map(|pattern| pattern.name().to_string()).collect();
        every_pattern.sort();
        if edges != every_edge {
            bail!("{}: edges must be exactly {:?}, not {:?}", at("edges"), every_edge, factors.edges);
        }
        if patterns != every_pattern {
            bail!("{}: patterns must be exactly {:?}, not {:?}", at("patterns"), every_pattern, factors.patterns);
        }
        if factors.skews < 3 || factors.skews % 2 == 0 {
            bail!("{}: skews is {}; it must be odd and at least 3, so that the middle one aligns the wires", at("skews"), factors.skews);
        }
        if !(factors.skew_span.is_finite() && factors.skew_span > 0.0) {
            bail!("{}: skew_span is {}; it must be a positive multiple of the victim wire's transition", at("skew_span"), factors.skew_span);
        }
        check_levels(&factors.vdd, "vdd", 1.0, &at("vdd"))?;
        check_levels(&factors.ground, "ground", 0.0, &at("ground"))?;
        if factors.vdd.iter().any(|&level| level <= 0.0) || factors.ground.iter().any(|&level| !(0.0..0.5).contains(&level)) {
            bail!("{}: VDD factors must be above 0 and ground factors from 0 to below 0.5 of nominal VDD", at("vdd"));
        }

        // counts
        if file.sample.points == 0 {
            bail!("{}: the sample needs at least one point", at("points"));
        }
        if file.search.starts == 0 || file.search.starts > file.sample.points {
            bail!("{}: starts is {}; it must be from 1 to the sample's {} points", at("starts"), file.search.starts, file.sample.points);
        }
        if file.search.max_passes == 0 {
            bail!("{}: max_passes must be at least 1", at("max_passes"));
        }
        let glitch_points = match &file.glitch {
            Some(glitch) => glitch.points,
            None => 0,
        };
        if file.glitch.is_some() && glitch_points == 0 {
            bail!("{}: the glitch part needs at least one sampled point", at("[glitch]"));
        }
        let supply_only_victims = match &file.search.supply_only_victims {
            None => Vec::new(),
            Some(names) => {
                if !file.search.supply_only {
                    bail!("{}: supply_only_victims is given while supply_only is false", at("supply_only_victims"));
                }
                let names = parse_victims(names, &at("supply_only_victims"))?;
                for name in &names {
                    if !victims.contains(name) {
                        bail!("{}: supply-only victim {} is not among [arcs] victims", at("supply_only_victims"), name.label());
                    }
                }
                names
            }
        };

        // rail check
        let (rail_check, rail_objectives) = match &file.rail_check {
            None => (Vec::new(), Vec::new()),
            Some(section) => {
                let names = parse_victims(&section.victims, &at("[rail_check]"))?;
                for name in &names {
                    if !victims.contains(name) {
                        bail!("{}: rail check victim {} is not among [arcs] victims", at("[rail_check]"), name.label());
                    }
                }
                let mut objectives = Vec::new();
                for objective in &section.objectives {
                    match objective.as_str() {
                        "slowdown" => objectives.push(Objective::Slowdown),
                        "speedup" => objectives.push(Objective::Speedup),
                        other => bail!("{}: objective '{other}' is neither slowdown nor speedup", at("objectives")),
                    }
                }
                if objectives.is_empty() {
                    bail!("{}: the rail check names no objective", at("objectives"));
                }
                (names, objectives)
            }
        };

        let study = Study {
            path: path.to_path_buf(),
            name: file.name,
            wire_layer: circuit.wire_layer.clone(),
            wire_length_um: circuit.wire_length_um,
            coupling_ff: circuit.coupling_ff,
            load_ff: circuit.load_ff,
            input_slew_ps: circuit.input_slew_ps,
            settle_ps: circuit.settle_ps,
            max_step_ps: circuit.max_step_ps,
            options: circuit.options.trim().to_string(),
            retry_options: circuit.retry_options.iter().map(|options| options.trim().to_string()).collect(),
            victims,
            corners: file.arcs.corners,
            skews: factors.skews,
            skew_span: factors.skew_span,
            vdd: factors.vdd.clone(),
            ground: factors.ground.clone(),
            seed: file.sample.seed,
            sample_points: file.sample.points,
            glitch_points,
            starts: file.search.starts,
            max_passes: file.search.max_passes,
            supply_only: file.search.supply_only,
            supply_only_victims,
            rail_check,
            rail_objectives,
        };
        if study.sample_points as u64 > study.space().size() {
            bail!("{}: the sample of {} points is larger than the space of {}", at("points"), study.sample_points, study.space().size());
        }
        if study.glitch_points as u64 > study.space().glitch_size() {
            bail!("{}: the glitch sample of {} points is larger than the glitch space of {}", at("[glitch]"), study.glitch_points, study.space().glitch_size());
        }
        Ok(study)
    }

    /// Whether the supply-only search runs on a victim.
    pub fn supply_only_for(&self, victim: &VictimName) -> bool {
        self.supply_only && (self.supply_only_victims.is_empty() || self.supply_only_victims.contains(victim))
    }

    /// The search's skews reach twice the span, in steps of the span's own size.
    pub fn space(&self) -> Space {
        Space {
            skews: self.skews,
            reach: self.skews / 2,
            vdd_levels: self.vdd.len(),
            ground_levels: self.ground.len(),
            nominal_vdd: self.vdd.iter().position(|&level| level == 1.0).unwrap_or(0),
            nominal_ground: self.ground.iter().position(|&level| level == 0.0).unwrap_or(0),
        }
    }

    /// Skew values in ps for a victim wire transition: evenly from minus to plus twice the span,
    /// the span's own skews in the middle.
    pub fn skews_ps(&self, transition_ps: f64) -> Vec<f64> {
        let space = self.space();
        let half = (self.skews / 2) as f64;
        let reach = transition_ps * self.skew_span;
        let middle = space.middle_skew() as f64;
        (0..space.total_skews()).map(|index| reach * (index as f64 - middle) / half).collect()
    }
}

fn parse_victims(names: &[String], at: &str) -> Result<Vec<VictimName>> {
    if names.is_empty() {
        bail!("{at}: no victims");
    }
    let mut victims = Vec::new();
    for name in names {
        let victim = parse_victim(name).with_context(|| format!("{at}: victim '{name}' is not CELL:PIN"))?;
        if victims.contains(&victim) {
            bail!("{at}: victim {name} is listed twice");
        }
        victims.push(victim);
    }
    Ok(victims)
}

/// Levels of a rail: distinct, rising, finite, holding the nominal level.
fn check_levels(levels: &[f64], key: &str, nominal: f64, at: &str) -> Result<()> {
    if levels.is_empty() {
        bail!("{at}: {key} has no levels");
    }
    if levels.iter().any(|level| !level.is_finite()) {
        bail!("{at}: {key} holds a value that is not a number");
    }
    if levels.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{at}: {key} levels {levels:?} must rise strictly");
    }
    if !levels.contains(&nominal) {
        bail!("{at}: {key} levels {levels:?} must hold the nominal level {nominal}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const GOOD: &str = r#"
name = "bufx4"

[circuit]
wire_layer = "M2"
wire_length_um = 20.0
coupling_ff = 0.5
load_ff = 10.0
input_slew_ps = 20.0
settle_ps = 50.0
max_step_ps = 2.0
options = ".option noopiter klu abstol=1e-9"

[arcs]
victims = ["BUFx4_ASAP7_75t_R:A"]
corners = ["tt_cold", "tt_hot"]

[factors]
edges = ["rise", "fall"]
patterns = ["quiet_low", "quiet_high", "same", "opposite"]
skews = 9
skew_span = 1.0
vdd = [0.9, 1.0, 1.1]
ground = [0.0, 0.05, 0.1]

[sample]
seed = 1
points = 200

[search]
starts = 2
max_passes = 10
supply_only = true

[rail_check]
victims = ["BUFx4_ASAP7_75t_R:A"]
objectives = ["slowdown"]
"#;

    fn parse(text: &str) -> Result<Study> {
        Study::parse(text, Path::new("studies/test.toml"))
    }

    #[test]
    fn reads_the_study() {
        let study = parse(GOOD).unwrap();
        assert_eq!(study.victims[0].label(), "BUFx4_ASAP7_75t_R:A");
        let space = study.space();
        assert_eq!((space.nominal_vdd, space.nominal_ground), (1, 0));
        assert_eq!(space.size(), 2 * 20 * 6561);
        // the span from -166 ps to +166 ps sits in the middle of twice the span
        let skews = study.skews_ps(166.0);
        assert_eq!(skews.len(), 17);
        assert_eq!((skews[0], skews[4], skews[8], skews[12], skews[16]), (-332.0, -166.0, 0.0, 166.0, 332.0));
        assert_eq!(space.span_ends(), (4, 12));
        let wider = Study { skew_span: 2.0, ..study.clone() };
        assert_eq!(wider.skews_ps(166.0)[4], -332.0);
        assert_eq!(study.glitch_points, 0);
    }

    #[test]
    fn garbled_values_fail_with_the_line() {
        for (from, to, expected) in [
            ("skews = 9", "skews = 8", "test.toml:21: skews is 8"),
            ("vdd = [0.9, 1.0, 1.1]", "vdd = [0.9, 1.1]", "test.toml:23: vdd levels"),
            ("ground = [0.0, 0.05, 0.1]", "ground = [0.05, 0.0]", "test.toml:24: ground levels"),
            ("victims = [\"BUFx4_ASAP7_75t_R:A\"]\ncorners", "victims = [\"BUFx4_ASAP7_75t_R\"]\ncorners", "is not CELL:PIN"),
            ("patterns = [\"quiet_low\", \"quiet_high\", \"same\", \"opposite\"]", "patterns = [\"same\", \"opposite\"]", "patterns must be exactly"),
            ("starts = 2", "starts = 201", "starts is 201"),
            ("max_passes = 10", "max_passes = 0", "max_passes must be at least 1"),
            ("skew_span = 1.0", "skew_span = 0.0", "test.toml:22: skew_span is 0"),
            ("settle_ps = 50.0", "settle_ps = -1.0", "settle_ps is -1"),
            ("objectives = [\"slowdown\"]", "objectives = [\"slow\"]", "objective 'slow'"),
            ("points = 200", "points = 262441", "larger than the space of 262440"),
            ("seed = 1", "seed = \"one\"", "test.toml:27"),
            ("max_step_ps = 2.0", "max_step_ps = 2.0\nstep = 1", "test.toml:12"),
        ] {
            let text = GOOD.replacen(from, to, 1);
            assert_ne!(text, GOOD, "{from}");
            let error = format!("{:#}", parse(&text).unwrap_err());
            assert!(error.contains(expected), "{from}: {error}");
        }
    }

    #[test]
    fn sample_just_inside_the_space_reads() {
        assert!(parse(&GOOD.replace("points = 200", "points = 262440")).is_ok());
    }

    #[test]
    fn missing_file_names_it() {
        let error = format!("{:#}", Study::read(Path::new("studies/nothing_here.toml")).unwrap_err());
        assert!(error.contains("studies/nothing_here.toml"), "{error}");
    }
}
