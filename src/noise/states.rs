// Side states of study pins

use super::Edge;
use super::circuit::{LayerRc, SEGMENTS};
use super::document::worst_of_edge;
use super::search::Objective;
use super::study::{Study, VictimName};
use super::sweep::{self, ArcResult};
use crate::characterise::{self, Kit, SessionRecord};
use crate::config::Corner;
use crate::liberty::CellModel;
use crate::logic::{self, Arc, Logic};
use crate::tables::{Table, TimingGroup};
use anyhow::{Context, Result, anyhow, bail};
use std::path::{Path, PathBuf};

/// One coupling capacitor at each node of the three-segment wire.
pub const COUPLING_CAPACITORS: usize = SEGMENTS + 1;

/// The group without `when` copies the slowest state's value, but a JSON round trip may move the
/// last digit, so values this close are taken as one.
const SAME_VALUE_PS: f64 = 1e-6;

fn normal(text: &str) -> String {
    text.chars().filter(|character| !character.is_whitespace()).collect()
}

fn state_list(arc: &Arc) -> String {
    arc.states.iter().map(|state| state.when.as_str()).collect::<Vec<_>>().join(", ")
}

fn levels_text(levels: &[(String, bool)]) -> String {
    levels.iter().map(|(name, level)| format!("{name}={}", *level as u8)).collect::<Vec<_>>().join(" ")
}

/// The arc from a victim's pin, or an error that names the cell's inputs.
pub fn pin_arc<'a>(logic: &'a Logic, victim: &VictimName) -> Result<&'a Arc> {
    logic
        .arcs
        .iter()
        .find(|arc| arc.pin == victim.pin)
        .ok_or_else(|| anyhow!("victim {}: {} has no arc from pin {} (its inputs are {})", victim.label(), victim.cell, victim.pin, logic.inputs.join(", ")))
}

/// The state of an arc that a `when` names, whitespace aside, or why it names none.
pub fn named_state(cell: &str, arc: &Arc, when: &str) -> Result<usize> {
    if let Some(index) = arc.states.iter().position(|state| normal(&state.when) == normal(when)) {
        return Ok(index);
    }
    let pin = &arc.pin;
    let names: Vec<String> = arc.states[0].side.iter().map(|(name, _)| name.clone()).collect();
    if names.is_empty() {
        bail!("pin {pin} of {cell} has no side inputs, so its victim takes no state; name it {cell}:{pin} without '{when}'");
    }
    let states = state_list(arc);

    // evaluate the condition at every side vector
    let mut holding = Vec::new();
    for vector in 0..1usize << names.len() {
        let levels: Vec<(String, bool)> = names.iter().enumerate().map(|(k, name)| (name.clone(), vector >> (names.len() - 1 - k) & 1 == 1)).collect();
        let holds = logic::eval_expression(when, &levels).map_err(|error| anyhow!("state '{when}' of {cell} pin {pin} is no Boolean condition over the side inputs {} ({error}); its states are {states}", names.join(", ")))?;
        if holds {
            holding.push(levels);
        }
    }

    // sort the vectors where it holds into states and the rest
    let sensitising = |levels: &Vec<(String, bool)>| arc.states.iter().position(|state| state.side == *levels);
    if holding.is_empty() {
        bail!("state '{when}' of {cell} pin {pin} holds at no levels of the side inputs {}; its states are {states}", names.join(", "));
    }
    if let Some(levels) = holding.iter().find(|levels| sensitising(levels).is_none()) {
        bail!("state '{when}' does not sensitise pin {pin} of {cell}: with {} the output {} does not follow {pin}; its states are {states}", levels_text(levels), arc.output);
    }
    let mut indexes: Vec<usize> = holding.iter().filter_map(sensitising).collect();
    indexes.sort();
    let found: Vec<&str> = indexes.iter().map(|&index| arc.states[index].when.as_str()).collect();
    if let [one] = found.as_slice() {
        bail!("state '{when}' of {cell} pin {pin} is the state {one} written another way; write it as the Liberty does; its states are {states}");
    }
    let (last, others) = found.split_last().expect("two or more states");
    bail!("state '{when}' of {cell} pin {pin} holds in the {} states {} and {last}, not in one; its states are {states}", found.len(), others.join(", "))
}

/// Refuse a victim whose `when` is not a sensitising state of its pin.
pub fn check_state(kit: &Kit, victim: &VictimName) -> Result<()> {
    let Some(when) = &victim.when else { return Ok(()) };
    let (_, logic) = characterise::load_cell(kit, &victim.cell).with_context(|| format!("victim {}", victim.label()))?;
    named_state(&victim.cell, pin_arc(&logic, victim)?, when).with_context(|| format!("victim {}", victim.label()))?;
    Ok(())
}

/// The victims of one study pin under `--states`, in the logic stage's order of its states.
pub fn expand_arc(victim: &VictimName, arc: &Arc) -> Result<Vec<VictimName>> {
    let with = |when: &str| VictimName { when: Some(when.to_string()), ..victim.clone() };
    if let Some(when) = &victim.when {
        let state = named_state(&victim.cell, arc, when).with_context(|| format!("victim {}", victim.label()))?;
        return Ok(vec![with(&arc.states[state].when)]);
    }
    if arc.states.len() == 1 {
        return Ok(vec![victim.clone()]);
    }
    Ok(arc.states.iter().map(|state| with(&state.when)).collect())
}

/// Every sensitising state of a victim's pin as a victim of its own. A victim that names its
/// state keeps it, spelled as the Liberty writes it, and a pin with one state stays as it is.
pub fn states_of(kit: &Kit, victim: &VictimName) -> Result<Vec<VictimName>> {
    let (_, logic) = characterise::load_cell(kit, &victim.cell).with_context(|| format!("victim {}", victim.label()))?;
    expand_arc(victim, pin_arc(&logic, victim)?)
}

/// Expand a list of victims, each state once.
pub fn expand(kit: &Kit, victims: &[VictimName]) -> Result<Vec<VictimName>> {
    let mut expanded: Vec<VictimName> = Vec::new();
    for victim in victims {
        for state in states_of(kit, victim)? {
            if expanded.contains(&state) {
                eprintln!("victim {} is named twice once {} is expanded; it runs once", state.label(), victim.label());
            } else {
                expanded.push(state);
            }
        }
    }
    Ok(expanded)
}

/// The study with each of its victim lists expanded to every state.
pub fn expand_study(kit: &Kit, study: &Study) -> Result<Study> {
    let within = || study.path.display().to_string();
    Ok(Study {
        victims: expand(kit, &study.victims).with_context(within)?,
        supply_only_victims: expand(kit, &study.supply_only_victims).with_context(within)?,
        rail_check: expand(kit, &study.rail_check).with_context(within)?,
        ..study.clone()
    })
}

/// A finished characterise session of one cell at one corner.
#[derive(Debug)]
pub struct Record {
    /// Path below the project folder, as the report names it
    pub path: PathBuf,
    pub made_by: String,
    pub model: CellModel,
}

/// Read the record that `prong characterise --session-only` leaves in build/runs.
pub fn read_record(root: &Path, corner: &str, cell: &str) -> Result<Record> {
    let path = characterise::model_path(root, corner, cell);
    let text = match std::fs::read_to_string(&path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            bail!("{} is missing, and the side states of {cell} at {corner} are judged on its tables; make it with `prong characterise --cells {cell} --corners {corner} --session-only`", path.display())
        }
        Err(error) => bail!("cannot read {}: {error}", path.display()),
    };
    let record: SessionRecord = serde_json::from_str(&text).map_err(|error| anyhow!("{}:{}: not a session record: {error}", path.display(), error.line()))?;
    if record.model.name != cell || record.corner != corner {
        bail!("{} holds {} at {}, not {cell} at {corner}", path.display(), record.model.name, record.corner);
    }
    let shown = path.strip_prefix(root).map(Path::to_path_buf).unwrap_or(path);
    Ok(Record { path: shown, made_by: record.made_by, model: record.model })
}

/// The capacitance that the victim driver sees in the study circuit, in fF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StudyLoad {
    pub wire_ff: f64,
    /// The coupling capacitors, counted to ground
    pub coupling_ff: f64,
    /// Receiver input pin, the larger of rise and fall
    pub receiver_ff: f64,
}

impl StudyLoad {
    pub fn total_ff(&self) -> f64 {
        self.wire_ff + self.coupling_ff + self.receiver_ff
    }
}

/// The study's load from its wire, its coupling and the receiver's own record.
pub fn study_load(study: &Study, wire: &LayerRc, receiver: &Record) -> Result<StudyLoad> {
    let model = &receiver.model;
    let [input] = model.logic.inputs.as_slice() else {
        bail!("{}: receiver {} has inputs {}, where it must have one", receiver.path.display(), model.name, model.logic.inputs.join(", "));
    };
    let pin = model.capacitances.iter().find(|pin| pin.pin == *input).ok_or_else(|| anyhow!("{}: no capacitance of pin {input} of {}", receiver.path.display(), model.name))?;
    if ![pin.rise, pin.fall].iter().all(|value| value.is_finite() && *value > 0.0) {
        bail!("{}: pin {input} of {} has capacitance {} fF rising and {} fF falling; both must be positive", receiver.path.display(), model.name, pin.rise, pin.fall);
    }
    let receiver_ff = pin.rise.max(pin.fall);
    Ok(StudyLoad { wire_ff: study.wire_length_um * wire.ff_per_um, coupling_ff: COUPLING_CAPACITORS as f64 * study.coupling_ff, receiver_ff })
}

/// Index of the grid value nearest a value. A value exactly halfway takes the lower index.
pub fn nearest_index(index: &[f64], value: f64) -> Result<usize> {
    if index.is_empty() {
        bail!("the index is empty");
    }
    if !value.is_finite() || index.iter().any(|point| !point.is_finite()) {
        bail!("cannot place {value} on the index {index:?}");
    }
    let mut nearest = 0;
    for (k, point) in index.iter().enumerate() {
        if (point - value).abs() < (index[nearest] - value).abs() {
            nearest = k;
        }
    }
    Ok(nearest)
}

/// The grid point of a pin's tables nearest the study's input slew and load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TablePoint {
    pub slew_index: usize,
    pub slew_ps: f64,
    pub load_index: usize,
    pub load_ff: f64,
}

pub fn table_point(table: &Table, slew_ps: f64, load_ff: f64) -> Result<TablePoint> {
    let slew_index = nearest_index(&table.index_1, slew_ps).context("index_1 (input slew)")?;
    let load_index = nearest_index(&table.index_2, load_ff).context("index_2 (load)")?;
    Ok(TablePoint { slew_index, slew_ps: table.index_1[slew_index], load_index, load_ff: table.index_2[load_index] })
}

/// The delay table of the driver's output edge, which is the victim wire's edge.
pub fn delay_table(group: &TimingGroup, edge: Edge) -> &Table {
    match edge {
        Edge::Rise => &group.cell_rise,
        Edge::Fall => &group.cell_fall,
    }
}

/// A pin's timing groups in a record: those with `when` in the logic stage's order, and the one without.
pub fn pin_groups<'a>(record: &'a Record, pin: &str) -> Result<(Vec<&'a TimingGroup>, &'a TimingGroup)> {
    let path = record.path.display();
    let arc = record.model.arcs.iter().find(|arc| arc.pin == pin).ok_or_else(|| anyhow!("{path}: {} has no timing of pin {pin}", record.model.name))?;
    let states: Vec<&TimingGroup> = arc.groups.iter().filter(|group| group.when.is_some()).collect();
    let plain: Vec<&TimingGroup> = arc.groups.iter().filter(|group| group.when.is_none()).collect();
    if states.len() < 2 {
        bail!("{path}: pin {pin} of {} has {} group(s) with `when`, so no state is chosen for its group without `when`", record.model.name, states.len());
    }
    let [plain] = plain.as_slice() else {
        bail!("{path}: pin {pin} of {} has {} groups without `when`, where it must have one", record.model.name, plain.len());
    };
    for group in &states {
        for edge in Edge::ALL {
            let (table, reference) = (delay_table(group, edge), delay_table(plain, edge));
            if table.index_1 != reference.index_1 || table.index_2 != reference.index_2 {
                bail!("{path}: pin {pin} of {} has its state {} on another grid than its group without `when`", record.model.name, group.when.as_deref().unwrap_or_default());
            }
        }
    }
    Ok((states, plain))
}

fn value_at(table: &Table, point: &TablePoint) -> Result<f64> {
    let value = table.values.get(point.slew_index).and_then(|row| row.get(point.load_index)).copied();
    match value {
        Some(value) if value.is_finite() => Ok(value),
        _ => bail!("the table holds no value at index ({}, {})", point.slew_index, point.load_index),
    }
}

/// The state whose delay the group without `when` carries at a table point, as an index into
/// `states`. A tie keeps the earlier state, as the group itself does.
pub fn carried_state(states: &[&TimingGroup], plain: &TimingGroup, edge: Edge, point: &TablePoint) -> Result<usize> {
    let mut slowest: Option<(usize, f64)> = None;
    for (index, group) in states.iter().enumerate() {
        let value = value_at(delay_table(group, edge), point).with_context(|| format!("state {}", group.when.as_deref().unwrap_or_default()))?;
        if slowest.is_none_or(|(_, held)| value > held) {
            slowest = Some((index, value));
        }
    }
    let (index, value) = slowest.ok_or_else(|| anyhow!("no state to choose from"))?;
    let carried = value_at(delay_table(plain, edge), point).context("group without `when`")?;
    if (carried - value).abs() > SAME_VALUE_PS {
        bail!(
            "the group without `when` holds {carried} ps on the {} edge at {} ps and {} fF, where its slowest state {} holds {value} ps",
            edge.name(),
            point.slew_ps,
            point.load_ff,
            states[index].when.as_deref().unwrap_or_default()
        );
    }
    Ok(index)
}

/// A state's worst change on one victim edge: the value in ps and whether its search finished.
pub type Worst = Option<(f64, bool)>;

/// The state with the worst change of an objective, as an index into `worsts`, or why none can
/// be named. A tie keeps the earlier state.
pub fn worst_state(whens: &[String], worsts: &[Worst], objective: Objective) -> std::result::Result<usize, String> {
    let mut worst: Option<(usize, f64)> = None;
    for (index, (when, found)) in whens.iter().zip(worsts).enumerate() {
        match found {
            None => return Err(format!("state {when} has no {} search", objective.name())),
            Some((_, false)) => return Err(format!("the {} search of state {when} is unfinished", objective.name())),
            Some((value, true)) => {
                if worst.is_none_or(|(_, held)| objective.worse(*value, held)) {
                    worst = Some((index, *value));
                }
            }
        }
    }
    worst.map(|(index, _)| index).ok_or_else(|| "no state".to_string())
}

/// One state of a pin at one temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct StateRow {
    pub when: String,
    /// The arc that studied it, if one did
    pub victim: Option<String>,
    /// Worst slowdown and worst speedup, each by victim edge (rise, fall)
    pub worst: [[Worst; 2]; 2],
    /// `cell_rise` and `cell_fall` at the table point, in ps
    pub delay_ps: [f64; 2],
}

/// Per victim edge: the state that the group without `when` carries, and the states with the
/// worst slowdown and the worst speedup.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeStates {
    pub edge: Edge,
    pub carried: usize,
    pub slowdown: std::result::Result<usize, String>,
    pub speedup: std::result::Result<usize, String>,
}

/// The states of one pin at one temperature against its group without `when`.
#[derive(Debug, Clone, PartialEq)]
pub struct PinStates {
    pub cell: String,
    pub pin: String,
    pub corner: String,
    pub temp: f64,
    pub record: PathBuf,
    pub made_by: String,
    pub receiver: String,
    pub receiver_record: PathBuf,
    pub load: StudyLoad,
    pub slew_ps: f64,
    pub point: TablePoint,
    pub states: Vec<StateRow>,
    pub edges: Vec<EdgeStates>,
}

const OBJECTIVES: [Objective; 2] = [Objective::Slowdown, Objective::Speedup];

/// Pins whose arcs hold two or more states at one corner, each judged against the records that
/// `library` reads by corner and cell.
pub fn compare(study: &Study, arcs: &[ArcResult], wire: &LayerRc, library: &mut dyn FnMut(&str, &str) -> Result<Record>) -> Result<Vec<PinStates>> {
    // group the arcs by pin and corner, in the report's order
    let mut groups: Vec<((String, String, String), Vec<&ArcResult>)> = Vec::new();
    for arc in arcs {
        let victim = VictimName::parse(&arc.summary.victim).ok_or_else(|| anyhow!("arc {} is not CELL:PIN", arc.summary.victim))?;
        let key = (victim.cell, victim.pin, arc.summary.corner.clone());
        match groups.iter_mut().find(|(known, _)| *known == key) {
            Some((_, members)) => members.push(arc),
            None => groups.push((key, vec![arc])),
        }
    }

    let mut pins = Vec::new();
    for ((cell, pin, corner), members) in groups {
        let mut studied: Vec<String> = members.iter().map(|arc| normal(&arc.summary.state)).collect();
        studied.sort();
        studied.dedup();
        if studied.len() < 2 {
            continue;
        }

        // the pin's tables and the study's load
        let record = library(&corner, &cell)?;
        let receiver_name = sweep::buffer_of(&cell)?;
        let receiver = library(&corner, &receiver_name)?;
        let load = study_load(study, wire, &receiver)?;
        let (states, plain) = pin_groups(&record, &pin)?;
        let point = table_point(&plain.cell_rise, study.input_slew_ps, load.total_ff()).with_context(|| format!("{}: pin {pin}", record.path.display()))?;

        // each state's worst changes, in the record's order
        for arc in &members {
            if !states.iter().any(|group| group.when.as_deref().map(normal) == Some(normal(&arc.summary.state))) {
                bail!("{}: pin {pin} has no state {}, which {} was studied in; characterise {cell} at {corner} again", record.path.display(), arc.summary.state, arc.summary.victim);
            }
        }
        let mut rows = Vec::new();
        for group in &states {
            let when = group.when.clone().unwrap_or_default();
            let arc = members.iter().find(|arc| normal(&arc.summary.state) == normal(&when));
            let mut worst = [[None; 2]; 2];
            for (slot, objective) in worst.iter_mut().zip(OBJECTIVES) {
                for (cell_worst, edge) in slot.iter_mut().zip(Edge::ALL) {
                    *cell_worst = arc.and_then(|arc| worst_of_edge(&arc.summary.searches, objective, edge)).map(|(run, finished)| (run.value, finished));
                }
            }
            let mut delay_ps = [0.0; 2];
            for (slot, edge) in delay_ps.iter_mut().zip(Edge::ALL) {
                *slot = value_at(delay_table(group, edge), &point).with_context(|| format!("{}: pin {pin} state {when}", record.path.display()))?;
            }
            rows.push(StateRow { when, victim: arc.map(|arc| arc.summary.victim.clone()), worst, delay_ps });
        }

        // per edge: the carried state against the worst ones
        let whens: Vec<String> = rows.iter().map(|row| row.when.clone()).collect();
        let mut edges = Vec::new();
        for (edge_index, edge) in Edge::ALL.into_iter().enumerate() {
            let carried = carried_state(&states, plain, edge, &point).with_context(|| format!("{}: pin {pin}", record.path.display()))?;
            let of = |objective_index: usize| rows.iter().map(|row| row.worst[objective_index][edge_index]).collect::<Vec<Worst>>();
            edges.push(EdgeStates { edge, carried, slowdown: worst_state(&whens, &of(0), Objective::Slowdown), speedup: worst_state(&whens, &of(1), Objective::Speedup) });
        }
        pins.push(PinStates {
            cell,
            pin,
            corner,
            temp: members[0].summary.temp,
            record: record.path,
            made_by: record.made_by,
            receiver: receiver_name,
            receiver_record: receiver.path,
            load,
            slew_ps: study.input_slew_ps,
            point,
            states: rows,
            edges,
        });
    }
    Ok(pins)
}

/// Read, before any run, every record that the report's states section will need: those of
/// each pin that two or more victims share, and of its receiver.
pub fn check_records(root: &Path, study: &Study, wire: &LayerRc, victims: &[VictimName], corners: &[Corner]) -> Result<()> {
    let mut pins: Vec<(&str, &str)> = Vec::new();
    for victim in victims {
        let shared = victims.iter().filter(|other| other.cell == victim.cell && other.pin == victim.pin).count() > 1;
        if shared && !pins.contains(&(victim.cell.as_str(), victim.pin.as_str())) {
            pins.push((&victim.cell, &victim.pin));
        }
    }
    for (cell, pin) in pins {
        for corner in corners {
            let record = read_record(root, &corner.name, cell)?;
            pin_groups(&record, pin)?;
            study_load(study, wire, &read_record(root, &corner.name, &sweep::buffer_of(cell)?)?)?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::{Sense, State};
    use crate::noise::Pattern;
    use crate::noise::points::{Outcome, Row};
    use crate::noise::search::SearchRun;
    use crate::noise::sweep::ArcSummary;
    use crate::noise::{Point, STAGES};
    use crate::tables::{ArcTables, PinCapacitance};

    fn state(side: &[(&str, bool)]) -> State {
        let side: Vec<(String, bool)> = side.iter().map(|(name, level)| (name.to_string(), *level)).collect();
        State { when: logic::when_of(&side), sdf_cond: logic::sdf_cond_of(&side), side, sense: Sense::PositiveUnate }
    }

    // pin B of a majority gate
    fn majority_b() -> Arc {
        Arc { pin: "B".into(), output: "Y".into(), states: vec![state(&[("A", true), ("C", false)]), state(&[("A", false), ("C", true)])] }
    }

    #[test]
    fn a_named_state_is_found_or_refused_by_cause() {
        let arc = majority_b();
        assert_eq!(named_state("MAJ", &arc, "(A * !C)").unwrap(), 0);
        assert_eq!(named_state("MAJ", &arc, " (!A*C) ").unwrap(), 1);
        for (when, expected) in [
            ("(A * C)", "state '(A * C)' does not sensitise pin B of MAJ: with A=1 C=1 the output Y does not follow B"),
            ("A", "does not sensitise pin B of MAJ: with A=1 C=1"),
            ("(C * !A)", "is the state (!A * C) written another way"),
            ("(A ^ C)", "holds in the 2 states (A * !C) and (!A * C), not in one"),
            ("(A * !A)", "holds at no levels of the side inputs A, C"),
            ("(A * B)", "is no Boolean condition over the side inputs A, C"),
            ("(A * ", "is no Boolean condition over the side inputs A, C"),
        ] {
            let error = format!("{:#}", named_state("MAJ", &arc, when).unwrap_err());
            println!("states: '{when}' is refused: {error}");
            assert!(error.contains(expected), "{error}");
            assert!(error.ends_with("its states are (A * !C), (!A * C)"), "{error}");
        }
        let buffer = Arc { pin: "A".into(), output: "Y".into(), states: vec![state(&[])] };
        assert!(format!("{:#}", named_state("BUF", &buffer, "1").unwrap_err()).contains("pin A of BUF has no side inputs"));
    }

    #[test]
    fn expansion_keeps_the_logic_order_and_a_named_state() {
        let arc = majority_b();
        let labels = |victims: Vec<VictimName>| victims.iter().map(VictimName::label).collect::<Vec<_>>();
        println!("states: MAJ:B expands to every state, MAJ:B:(!A*C) to its own");
        assert_eq!(labels(expand_arc(&VictimName::new("MAJ", "B"), &arc).unwrap()), ["MAJ:B:(A * !C)", "MAJ:B:(!A * C)"]);
        let named = VictimName::parse("MAJ:B:(!A*C)").unwrap();
        assert_eq!(labels(expand_arc(&named, &arc).unwrap()), ["MAJ:B:(!A * C)"]);
        assert!(expand_arc(&VictimName::parse("MAJ:B:(A * C)").unwrap(), &arc).is_err());
        let one = Arc { pin: "A".into(), output: "Y".into(), states: vec![state(&[("B", true), ("C", true)])] };
        assert_eq!(labels(expand_arc(&VictimName::new("NAND3", "A"), &one).unwrap()), ["NAND3:A"]);
    }

    #[test]
    fn nearest_index_either_side_of_a_midpoint() {
        let loads = [1.44, 2.88, 5.76, 11.52];
        // 4.32 fF is halfway between 2.88 fF and 5.76 fF
        for (load, expected) in [(4.3199, 1), (4.3201, 2), (0.1, 0), (1000.0, 3), (8.6399, 2), (8.6401, 3)] {
            let index = nearest_index(&loads, load).unwrap();
            println!("states: {load} fF is nearest index {index} ({} fF)", loads[index]);
            assert_eq!(index, expected, "{load}");
        }
        assert_eq!(nearest_index(&[1.0, 2.0], 1.5).unwrap(), 0);
        assert!(nearest_index(&[], 1.0).is_err());
        assert!(nearest_index(&loads, f64::NAN).is_err());
    }

    fn table(value: f64) -> Table {
        // every point differs, so a wrong index shows
        let index_1 = vec![5.0, 10.0, 20.0, 40.0];
        let index_2 = vec![1.44, 2.88, 5.76, 11.52];
        let values = (0..4).map(|i| (0..4).map(|j| value + 10.0 * i as f64 + j as f64).collect()).collect();
        Table { index_1, index_2, values }
    }

    fn group(when: Option<&str>, rise: f64, fall: f64) -> TimingGroup {
        TimingGroup {
            when: when.map(str::to_string),
            sdf_cond: None,
            sense: Sense::PositiveUnate,
            cell_rise: table(rise),
            cell_fall: table(fall),
            rise_transition: table(rise + 5.0),
            fall_transition: table(fall + 5.0),
        }
    }

    /// A record of pin B with its two states and the group without `when` built as a library build makes it.
    fn record(first: (f64, f64), second: (f64, f64)) -> Record {
        let states = vec![group(Some("(A * !C)"), first.0, first.1), group(Some("(!A * C)"), second.0, second.1)];
        let mut groups = states.clone();
        groups.push(crate::tables::slowest_group(&states, Sense::PositiveUnate).unwrap());
        let logic = Logic { cell: "MAJ".into(), inputs: vec!["A".into(), "B".into(), "C".into()], outputs: Vec::new(), arcs: vec![majority_b()] };
        let model = CellModel {
            name: "MAJ".into(),
            area: 1.0,
            logic,
            arcs: vec![ArcTables { pin: "B".into(), output: "Y".into(), groups, power: Vec::new() }],
            capacitances: Vec::new(),
            leakage: Vec::new(),
            slews: table(0.0).index_1,
            loads: table(0.0).index_2,
            timing_rungs: Vec::new(),
        };
        Record { path: PathBuf::from("build/runs/tt_hot/MAJ/model.json"), made_by: "a test".into(), model }
    }

    #[test]
    fn carried_state_is_the_slowest_of_each_edge_in_either_order() {
        let point = table_point(&table(0.0), 20.0, 6.3).unwrap();
        assert_eq!((point.slew_index, point.load_index), (2, 2));

        // the first state slower rising, the second slower falling, then swapped
        for (first, second, expected) in [((30.0, 20.0), (29.0, 21.0), [0, 1]), ((29.0, 21.0), (30.0, 20.0), [1, 0])] {
            let record = record(first, second);
            let (states, plain) = pin_groups(&record, "B").unwrap();
            let carried: Vec<usize> = Edge::ALL.iter().map(|&edge| carried_state(&states, plain, edge, &point).unwrap()).collect();
            println!("states: rise {} / {}, fall {} / {} carry {carried:?}", first.0, second.0, first.1, second.1);
            assert_eq!(carried, expected);
        }

        // a group without `when` that holds neither state is refused
        let mut record = record((30.0, 20.0), (29.0, 21.0));
        record.model.arcs[0].groups[2].cell_fall.values[2][2] += 0.5;
        let (states, plain) = pin_groups(&record, "B").unwrap();
        let error = format!("{:#}", carried_state(&states, plain, Edge::Fall, &point).unwrap_err());
        assert!(error.contains("the group without `when` holds 43.5 ps on the fall edge at 20 ps and 5.76 fF"), "{error}");
        assert!(carried_state(&states, plain, Edge::Rise, &point).is_ok());
    }

    #[test]
    fn a_pin_without_states_or_off_its_grid_is_refused() {
        let mut one = record((30.0, 20.0), (29.0, 21.0));
        one.model.arcs[0].groups.remove(0);
        assert!(format!("{:#}", pin_groups(&one, "B").unwrap_err()).contains("has 1 group(s) with `when`"));
        assert!(format!("{:#}", pin_groups(&one, "C").unwrap_err()).contains("has no timing of pin C"));
        let mut moved = record((30.0, 20.0), (29.0, 21.0));
        moved.model.arcs[0].groups[1].cell_fall.index_2[3] = 23.04;
        assert!(format!("{:#}", pin_groups(&moved, "B").unwrap_err()).contains("state (!A * C) on another grid"));
    }

    #[test]
    fn worst_state_in_either_order() {
        let whens = vec!["(A * !C)".to_string(), "(!A * C)".to_string()];
        for (values, slowest, fastest) in [([12.0, 15.0, -4.0, -3.0], 1, 0), ([15.0, 12.0, -3.0, -4.0], 0, 1)] {
            let slowdowns = [Some((values[0], true)), Some((values[1], true))];
            let speedups = [Some((values[2], true)), Some((values[3], true))];
            println!("states: slowdowns {:?}, speedups {:?}", &values[..2], &values[2..]);
            assert_eq!(worst_state(&whens, &slowdowns, Objective::Slowdown), Ok(slowest));
            assert_eq!(worst_state(&whens, &speedups, Objective::Speedup), Ok(fastest));
        }
        assert_eq!(worst_state(&whens, &[Some((1.0, true)), Some((1.0, true))], Objective::Slowdown), Ok(0));
        assert_eq!(worst_state(&whens, &[Some((1.0, true)), None], Objective::Slowdown), Err("state (!A * C) has no slowdown search".to_string()));
        assert_eq!(worst_state(&whens, &[Some((1.0, false)), Some((2.0, true))], Objective::Speedup), Err("the speedup search of state (A * !C) is unfinished".to_string()));
    }

    fn receiver(rise: f64, fall: f64) -> Record {
        let mut buffer = record((1.0, 1.0), (1.0, 1.0));
        buffer.model.name = "BUF".into();
        buffer.model.logic.inputs = vec!["A".into()];
        buffer.model.capacitances = vec![PinCapacitance { pin: "A".into(), rise, fall }];
        buffer.path = PathBuf::from("build/runs/tt_hot/BUF/model.json");
        buffer
    }

    fn study() -> Study {
        Study::parse(include_str!("../../studies/ci.toml"), Path::new("studies/ci.toml")).unwrap()
    }

    #[test]
    fn study_load_adds_wire_coupling_and_the_larger_receiver_edge() {
        let wire = LayerRc { ohm_per_um: 46.2311, ff_per_um: 0.184542 };
        for (rise, fall) in [(0.62, 0.58), (0.58, 0.62)] {
            let load = study_load(&study(), &wire, &receiver(rise, fall)).unwrap();
            println!("states: load {load:?}, {:.5} fF in all", load.total_ff());
            assert!((load.wire_ff - 3.69084).abs() < 1e-9 && (load.coupling_ff - 2.0).abs() < 1e-12 && (load.receiver_ff - 0.62).abs() < 1e-12);
        }
        let error = format!("{:#}", study_load(&study(), &wire, &receiver(0.6, f64::NAN)).unwrap_err());
        assert!(error.contains("build/runs/tt_hot/BUF/model.json: pin A of BUF has capacitance"), "{error}");
    }

    #[test]
    fn missing_or_garbled_records_fail_with_their_path() {
        let root = std::env::temp_dir().join(format!("prong-states-records-{}", std::process::id()));
        let path = characterise::model_path(&root, "tt_hot", "MAJ");
        let _ = std::fs::remove_dir_all(&root);

        println!("states: a missing record names itself and the command that makes it");
        let error = format!("{:#}", read_record(&root, "tt_hot", "MAJ").unwrap_err());
        assert!(error.contains(&path.display().to_string()) && error.contains("`prong characterise --cells MAJ --corners tt_hot --session-only`"), "{error}");

        println!("states: a garbled record names its line");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "{\n  \"made_by\": \"test\",\n  \"corner\": 7\n}\n").unwrap();
        let error = format!("{:#}", read_record(&root, "tt_hot", "MAJ").unwrap_err());
        assert!(error.contains(&format!("{}:3: not a session record", path.display())), "{error}");

        println!("states: a record of another cell is refused, a good one is read");
        characterise::save_model(&root, "tt_hot", &record((1.0, 1.0), (2.0, 2.0)).model, "test").unwrap();
        assert!(format!("{:#}", read_record(&root, "tt_cold", "MAJ").unwrap_err()).contains("is missing"));
        std::fs::create_dir_all(root.join("build/runs/tt_hot/OTHER")).unwrap();
        std::fs::copy(&path, root.join("build/runs/tt_hot/OTHER/model.json")).unwrap();
        assert!(format!("{:#}", read_record(&root, "tt_hot", "OTHER").unwrap_err()).contains("holds MAJ at tt_hot, not OTHER at tt_hot"));
        let good = read_record(&root, "tt_hot", "MAJ").unwrap();
        assert_eq!(good.path, PathBuf::from("build/runs/tt_hot/MAJ/model.json"));
        std::fs::remove_dir_all(&root).unwrap();
    }

    fn arc_result(victim: &str, state: &str, corner: &str, slowdown: [f64; 2], speedup: [f64; 2]) -> ArcResult {
        let mut searches = Vec::new();
        for (objective, values) in [(Objective::Slowdown, slowdown), (Objective::Speedup, speedup)] {
            for (edge, value) in Edge::ALL.into_iter().zip(values) {
                let end = Point { edge, pattern: Pattern::Opposite, skew: 8, vdd: [1; STAGES], ground: [0; STAGES] };
                searches.push(SearchRun { objective, start: end, end, value, passes: 2, finished: true, limit_reached: false, failed: Vec::new() });
            }
        }
        let summary = ArcSummary { searches, ..ArcSummary::new("test", victim, corner, 125.0, state, false) };
        let rows = vec![Row { part: "nominal".into(), point: Point { edge: Edge::Rise, pattern: Pattern::QuietLow, skew: 8, vdd: [1; STAGES], ground: [0; STAGES] }, outcome: Outcome::Measured { delay_ps: 70.0, change_ps: 0.0, change_pct: 0.0, crossings: 1, rung: 0, reruns: 0 } }];
        ArcResult { summary, rows, glitch: Vec::new() }
    }

    #[test]
    fn comparison_judges_each_edge_against_the_record() {
        let wire = LayerRc { ohm_per_um: 46.2311, ff_per_um: 0.184542 };
        let arcs = vec![
            arc_result("MAJ_ASAP7_75t_R:B:(A * !C)", "(A * !C)", "tt_hot", [12.0, 9.0], [-4.0, -7.0]),
            arc_result("MAJ_ASAP7_75t_R:B:(!A * C)", "(!A * C)", "tt_hot", [10.0, 11.0], [-5.0, -6.0]),
            arc_result("BUFx4_ASAP7_75t_R:A", "(no side inputs)", "tt_hot", [1.0, 1.0], [-1.0, -1.0]),
        ];
        let read = std::cell::RefCell::new(Vec::new());
        let mut library = |corner: &str, cell: &str| -> Result<Record> {
            read.borrow_mut().push(format!("{cell} at {corner}"));
            let mut record = if cell.starts_with("BUFx4") { receiver(0.62, 0.58) } else { record((30.0, 20.0), (29.0, 21.0)) };
            record.model.name = cell.to_string();
            Ok(record)
        };
        let pins = compare(&study(), &arcs, &wire, &mut library).unwrap();
        println!("states: records read {:?}", read.borrow());
        assert_eq!(*read.borrow(), ["MAJ_ASAP7_75t_R at tt_hot", "BUFx4_ASAP7_75t_R at tt_hot"]);
        assert_eq!(pins.len(), 1);
        let pin = &pins[0];
        assert_eq!((pin.point.slew_index, pin.point.load_index), (2, 2));
        assert_eq!(pin.states[0].worst, [[Some((12.0, true)), Some((9.0, true))], [Some((-4.0, true)), Some((-7.0, true))]]);
        assert_eq!(pin.states[1].delay_ps, [51.0, 43.0]);

        // rise: the first state is carried and slows most; fall: the second is carried, the first speeds up most
        assert_eq!((pin.edges[0].carried, pin.edges[0].slowdown.clone(), pin.edges[0].speedup.clone()), (0, Ok(0), Ok(1)));
        assert_eq!((pin.edges[1].carried, pin.edges[1].slowdown.clone(), pin.edges[1].speedup.clone()), (1, Ok(1), Ok(0)));

        // one state alone makes no comparison
        assert!(compare(&study(), &arcs[..1], &wire, &mut library).unwrap().is_empty());

        // a state that the record lacks
        let odd = vec![arcs[0].clone(), arc_result("MAJ_ASAP7_75t_R:B:(A * C)", "(A * C)", "tt_hot", [1.0, 1.0], [-1.0, -1.0])];
        let error = format!("{:#}", compare(&study(), &odd, &wire, &mut library).unwrap_err());
        assert!(error.contains("pin B has no state (A * C)"), "{error}");
    }
}
