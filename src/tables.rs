// NLDM tables, capacitance and leakage from measured values

use crate::logic::{Logic, Sense};
use crate::ngspice::SessionLog;
use crate::plan::{ArcDeck, CapDeck};
use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i][j] at index_1[i] and index_2[j]
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// The larger value at each point of two tables on the same grid.
    pub fn greatest(tables: &[&Table]) -> Result<Table> {
        let Some(first) = tables.first() else {
            bail!("no table to take the greatest of");
        };
        let mut out = (*first).clone();
        for table in &tables[1..] {
            if table.index_1 != first.index_1 || table.index_2 != first.index_2 {
                bail!("tables on different grids cannot be merged point by point");
            }
            for (row, other) in out.values.iter_mut().zip(&table.values) {
                for (value, candidate) in row.iter_mut().zip(other) {
                    if *candidate > *value {
                        *value = *candidate;
                    }
                }
            }
        }
        Ok(out)
    }
}

impl Table {
    /// Bilinear interpolation inside the table, as an NLDM reader does between index points.
    pub fn interpolate(&self, slew_ps: f64, load_ff: f64) -> Result<f64> {
        let rows = self.index_1.len();
        let columns = self.index_2.len();
        if rows == 0 || columns == 0 || self.values.len() != rows || self.values.iter().any(|row| row.len() != columns) {
            bail!("table of {rows} by {columns} index points holds {} rows of values that do not match", self.values.len());
        }
        let (i, u) = bracket(&self.index_1, slew_ps).map_err(|reason| anyhow::anyhow!("index_1: {reason}"))?;
        let (j, v) = bracket(&self.index_2, load_ff).map_err(|reason| anyhow::anyhow!("index_2: {reason}"))?;
        let at = |i: usize, j: usize| self.values[i.min(rows - 1)][j.min(columns - 1)];
        let low = at(i, j) + (at(i, j + 1) - at(i, j)) * v;
        let high = at(i + 1, j) + (at(i + 1, j + 1) - at(i + 1, j)) * v;
        Ok(low + (high - low) * u)
    }
}

/// The interval of an increasing index that holds a value, and the value's share of it.
fn bracket(index: &[f64], value: f64) -> std::result::Result<(usize, f64), String> {
    if index.windows(2).any(|pair| !(pair[1] > pair[0])) {
        return Err(format!("{index:?} is not increasing"));
    }
    let (first, last) = (index[0], index[index.len() - 1]);
    if !(value >= first && value <= last) {
        return Err(format!("{value} lies outside {first} to {last}"));
    }
    if index.len() == 1 {
        return Ok((0, 0.0));
    }
    let k = index.windows(2).position(|pair| value <= pair[1]).unwrap_or(index.len() - 2);
    Ok((k, (value - index[k]) / (index[k + 1] - index[k])))
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct TimingGroup {
    /// None for the group that carries the slowest state
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub sense: Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// Internal energy of one state in fJ, by output edge.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PowerGroup {
    /// None where the pin has one state
    pub when: Option<String>,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ArcTables {
    pub pin: String,
    pub output: String,
    pub groups: Vec<TimingGroup>,
    pub power: Vec<PowerGroup>,
}

/// Internal energy of one edge in fJ: the charge drawn from VDD times VDD, less the leakage
/// over the window and less the load's share where VDD charged it (a rising output).
pub fn internal_energy_fj(vdd: f64, load_ff: f64, charge: f64, leak: f64, window: f64, swing: f64) -> f64 {
    let supplied = vdd * (charge - leak * window);
    let stored = load_ff * 1e-15 * vdd * swing.max(0.0);
    (supplied - stored) * 1e15
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LeakageState {
    pub when: String,
    /// Power from every source, in pW
    pub power_pw: f64,
    /// Solver rung that served
    pub rung: String,
}

/// Arc tables of one cell from its session log. A failed point fails the cell with the point named.
pub fn arc_tables(cell: &str, logic: &Logic, deck: &ArcDeck, log: &SessionLog, vdd: f64) -> Result<Vec<ArcTables>> {
    if let Some(block) = deck.blocks.iter().find(|block| !block.whole()) {
        bail!("{cell}: the session ran part of the grid of block {}, so it cannot make whole tables", block.id);
    }
    let mut failures = Vec::new();
    let mut out = Vec::new();
    for (a, arc) in logic.arcs.iter().enumerate() {
        let mut groups = Vec::new();
        let mut power = Vec::new();
        for (s, state) in arc.states.iter().enumerate() {
            // a one-state pin writes its groups without `when`
            let several = arc.states.len() > 1;
            // delay, slew and energy per output edge
            let mut tables: [Option<(Table, Table, Table)>; 2] = [None, None];
            for block in deck.blocks.iter().filter(|b| b.arc == a && b.state == s) {
                let grid = &block.grid;
                let mut delay = vec![vec![f64::NAN; grid.loads_ff.len()]; grid.slews_ps.len()];
                let mut slew = delay.clone();
                let mut energy = delay.clone();
                for i in 0..grid.slews_ps.len() {
                    for j in 0..grid.loads_ff.len() {
                        let id = format!("{}[{i},{j}]", block.id);
                        let names = ["delay", "slew", "charge", "leak", "window", "swing"].map(|name| format!("{}_{name}[{i},{j}]", block.id));
                        match log.values(&id, &names) {
                            Ok(values) => {
                                delay[i][j] = values[0] * 1e12;
                                slew[i][j] = values[1] * 1e12;
                                energy[i][j] = internal_energy_fj(vdd, grid.loads_ff[j], values[2], values[3], values[4], values[5]);
                                // a delay may be negative at a slow input edge, a transition never
                                if values[1] <= 0.0 {
                                    failures.push(format!(
                                        "{cell} {} {} {} at {} ps, {} fF: slew {} ps is not positive",
                                        arc.pin,
                                        state.when,
                                        if block.input_rise { "rise" } else { "fall" },
                                        grid.slews_ps[i],
                                        grid.loads_ff[j],
                                        values[1] * 1e12
                                    ));
                                }
                            }
                            Err(reason) => failures.push(format!(
                                "{cell} {} to {} with {} input {} at {} ps, {} fF: {reason}",
                                arc.pin,
                                arc.output,
                                state.when,
                                if block.input_rise { "rise" } else { "fall" },
                                grid.slews_ps[i],
                                grid.loads_ff[j]
                            )),
                        }
                    }
                }
                let table = |values| Table { index_1: grid.slews_ps.clone(), index_2: grid.loads_ff.clone(), values };
                tables[block.output_rise as usize] = Some((table(delay), table(slew), table(energy)));
            }
            let (Some((fall_delay, fall_slew, fall_energy)), Some((rise_delay, rise_slew, rise_energy))) = (tables[0].clone(), tables[1].clone()) else {
                bail!("{cell}: {} to {} with {} was not in the session", arc.pin, arc.output, state.when);
            };
            power.push(PowerGroup {
                when: several.then(|| state.when.clone()),
                rise_power: rise_energy,
                fall_power: fall_energy,
            });
            groups.push(TimingGroup {
                when: several.then(|| state.when.clone()),
                sdf_cond: several.then(|| state.sdf_cond.clone()),
                sense: state.sense,
                cell_rise: rise_delay,
                cell_fall: fall_delay,
                rise_transition: rise_slew,
                fall_transition: fall_slew,
            });
        }
        if groups.len() > 1 {
            groups.push(slowest_group(&groups, arc.sense())?);
        }
        out.push(ArcTables { pin: arc.pin.clone(), output: arc.output.clone(), groups, power });
    }
    if !failures.is_empty() {
        return Err(FailedPoints(failures).into());
    }
    Ok(out)
}

/// The points of an arc session that gave no value, one line each, so a build can count them.
#[derive(Debug)]
pub struct FailedPoints(pub Vec<String>);

impl FailedPoints {
    pub fn count(&self) -> usize {
        self.0.len()
    }
}

impl std::fmt::Display for FailedPoints {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{} failed point(s), no value given to any:\n  {}", self.0.len(), self.0.join("\n  "))
    }
}

impl std::error::Error for FailedPoints {}

/// The group without `when`: at every point the greatest delay and transition of the states.
pub fn slowest_group(states: &[TimingGroup], sense: Sense) -> Result<TimingGroup> {
    let pick = |field: fn(&TimingGroup) -> &Table| Table::greatest(&states.iter().map(field).collect::<Vec<_>>());
    Ok(TimingGroup {
        when: None,
        sdf_cond: None,
        sense,
        cell_rise: pick(|g| &g.cell_rise)?,
        cell_fall: pick(|g| &g.cell_fall)?,
        rise_transition: pick(|g| &g.rise_transition)?,
        fall_transition: pick(|g| &g.fall_transition)?,
    })
}

/// Rise and fall capacitance of each pin in fF, the greatest over its states.
pub fn pin_capacitances(cell: &str, deck: &CapDeck, log: &SessionLog) -> Result<Vec<PinCapacitance>> {
    let mut out: Vec<PinCapacitance> = Vec::new();
    let mut failures = Vec::new();
    for block in &deck.blocks {
        match log.values(&block.id, &[format!("{}_capacitance", block.id)]) {
            Ok(values) => {
                let farads = values[0];
                if farads <= 0.0 {
                    failures.push(format!("{cell} pin {} {}: capacitance {farads} F is not positive", block.pin, edge(block.rise)));
                    continue;
                }
                let ff = farads * 1e15;
                let entry = match out.iter_mut().find(|p| p.pin == block.pin) {
                    Some(entry) => entry,
                    None => {
                        out.push(PinCapacitance { pin: block.pin.clone(), rise: f64::NAN, fall: f64::NAN });
                        out.last_mut().unwrap()
                    }
                };
                let slot = if block.rise { &mut entry.rise } else { &mut entry.fall };
                if slot.is_nan() || ff > *slot {
                    *slot = ff;
                }
            }
            Err(reason) => failures.push(format!("{cell} pin {} {}: {reason}", block.pin, edge(block.rise))),
        }
    }
    if !failures.is_empty() {
        bail!("{} failed capacitance point(s):\n  {}", failures.len(), failures.join("\n  "));
    }
    for pin in &out {
        if pin.rise.is_nan() || pin.fall.is_nan() {
            bail!("{cell} pin {}: capacitance lacks an edge", pin.pin);
        }
    }
    Ok(out)
}

fn edge(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

/// Currents and levels of one leakage vector, as the deck prints them.
#[derive(Debug, Clone)]
pub struct OperatingPoint {
    pub i_vdd: f64,
    pub i_vss: f64,
    /// (input, level, current)
    pub inputs: Vec<(String, bool, f64)>,
    /// (output, expected level, voltage)
    pub outputs: Vec<(String, bool, f64)>,
}

/// Check that an operating point is a DC solution of the vector, and give its power in pW.
pub fn accept_operating_point(point: &OperatingPoint, vdd: f64) -> std::result::Result<f64, String> {
    let mut currents = vec![point.i_vdd, point.i_vss];
    currents.extend(point.inputs.iter().map(|(_, _, current)| *current));
    let largest = currents.iter().fold(0.0f64, |a, b| a.max(b.abs()));
    let sum: f64 = currents.iter().sum();
    if sum.abs() > (1e-12f64).max(0.01 * largest) {
        return Err(format!("source currents do not balance: they sum to {sum:.3e} A against {largest:.3e} A"));
    }
    for (pin, _, current) in &point.inputs {
        if current.abs() >= 1e-9 {
            return Err(format!("input {pin} draws {current:.3e} A, at or above 1 nA"));
        }
    }
    for (pin, high, voltage) in &point.outputs {
        let rail = if *high { vdd } else { 0.0 };
        if (voltage - rail).abs() > 0.1 * vdd {
            return Err(format!("output {pin} is at {voltage:.4} V, more than 10 % of VDD from its rail {rail} V"));
        }
    }
    let mut power = -vdd * point.i_vdd;
    for (_, high, current) in &point.inputs {
        if *high {
            power -= vdd * current;
        }
    }
    Ok(power * 1e12)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::plan::Grid;
    use crate::plan::ArcDeck;

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table { index_1: vec![5.0, 10.0, 20.0], index_2: vec![1.0, 2.0, 4.0], values }
    }

    // corners 5, 13, 15 and 31, and no plane through any four points
    fn uneven_table() -> Table {
        Table {
            index_1: vec![10.0, 20.0, 40.0],
            index_2: vec![1.0, 2.0, 4.0],
            values: vec![vec![5.0, 7.0, 13.0], vec![8.0, 11.0, 19.0], vec![15.0, 20.0, 31.0]],
        }
    }

    #[test]
    fn interpolation_off_the_grid_and_in_the_last_interval() {
        let table = uneven_table();
        let close = |got: f64, want: f64| assert!((got - want).abs() < 1e-12, "{got} against {want}");

        // first interval, halfway on both axes: the mean of 5, 7, 8 and 11
        close(table.interpolate(15.0, 1.5).unwrap(), 7.75);

        // last interval, a quarter of the way on index_2 and three quarters on index_1:
        // 11 + 8 * 0.25 = 13 and 20 + 11 * 0.25 = 22.75, then 13 + 9.75 * 0.75
        close(table.interpolate(35.0, 2.5).unwrap(), 20.3125);

        // the same shares on swapped axes would give 19.8125
        assert!((table.interpolate(35.0, 2.5).unwrap() - 19.8125).abs() > 0.4);

        // grid points and the far corner
        close(table.interpolate(20.0, 2.0).unwrap(), 11.0);
        close(table.interpolate(40.0, 4.0).unwrap(), 31.0);
        close(table.interpolate(10.0, 4.0).unwrap(), 13.0);
    }

    #[test]
    fn interpolation_refuses_points_outside_and_bad_tables() {
        let table = uneven_table();
        assert!(table.interpolate(40.001, 2.0).is_err());
        assert!(table.interpolate(9.999, 2.0).is_err());
        assert!(table.interpolate(20.0, 4.5).is_err());
        assert!(table.interpolate(f64::NAN, 2.0).is_err());

        let mut ragged = uneven_table();
        ragged.values[1].pop();
        assert!(ragged.interpolate(15.0, 1.5).is_err());

        let mut unsorted = uneven_table();
        unsorted.index_2 = vec![1.0, 4.0, 2.0];
        assert!(unsorted.interpolate(15.0, 1.5).is_err());
    }

    #[test]
    fn greatest_takes_the_larger_in_either_order() {
        let a = table(vec![vec![1.0, 5.0, 3.0], vec![2.0, 2.0, 2.0], vec![9.0, 1.0, 4.0]]);
        let b = table(vec![vec![2.0, 4.0, 3.5], vec![1.0, 3.0, 2.0], vec![8.0, 7.0, 4.5]]);
        let want = vec![vec![2.0, 5.0, 3.5], vec![2.0, 3.0, 2.0], vec![9.0, 7.0, 4.5]];
        assert_eq!(Table::greatest(&[&a, &b]).unwrap().values, want);
        assert_eq!(Table::greatest(&[&b, &a]).unwrap().values, want);
        let mut other = b.clone();
        other.index_2 = vec![1.0, 2.0, 8.0];
        assert!(Table::greatest(&[&a, &other]).is_err());
    }

    #[test]
    fn capacitance_takes_the_larger_state_in_either_order() {
        let block = |id: &str, rise| crate::plan::CapBlock { id: id.into(), pin: "A".into(), rise, side: Vec::new() };
        let deck = CapDeck { text: String::new(), blocks: vec![block("c0", true), block("c1", false), block("c2", true), block("c3", false)] };
        let log = |values: [f64; 4]| {
            let mut text = String::new();
            for (k, value) in values.iter().enumerate() {
                text.push_str(&format!("point c{k}\nc{k}_capacitance = {value:e}\n"));
            }
            crate::ngspice::parse_log(&text)
        };
        for values in [[0.5e-15, 0.7e-15, 0.6e-15, 0.4e-15], [0.6e-15, 0.4e-15, 0.5e-15, 0.7e-15]] {
            let pins = pin_capacitances("X", &deck, &log(values)).unwrap();
            assert!((pins[0].rise - 0.6).abs() < 1e-9 && (pins[0].fall - 0.7).abs() < 1e-9, "{pins:?}");
        }
        let missing = crate::ngspice::parse_log("point c0\nc0_capacitance = 5e-16\npoint c1\n");
        assert!(pin_capacitances("X", &deck, &missing).is_err());
        let negative = log([0.5e-15, -0.7e-15, 0.6e-15, 0.4e-15]);
        assert!(pin_capacitances("X", &deck, &negative).unwrap_err().to_string().contains("not positive"));
    }

    fn inverter_session(values: &[(&str, f64)]) -> (Logic, Grid, ArcDeck, SessionLog) {
        let netlist = ".subckt TINV VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2\nM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2\n.ends\n";
        let cell = crate::netlist::parse_cell(netlist, "TINV", "inline").unwrap();
        let logic = crate::logic::recognise(&cell).unwrap();
        let grid = Grid { slews_ps: vec![5.0, 10.0], loads_ff: vec![1.0, 2.0] };
        let block = |id: &str, input_rise| crate::plan::Block {
            id: id.into(),
            arc: 0,
            state: 0,
            input_rise,
            output_rise: !input_rise,
            grid: grid.clone(),
            slew_indexes: vec![0, 1],
            load_indexes: vec![0, 1],
        };
        let deck = ArcDeck { text: String::new(), blocks: vec![block("b0", true), block("b1", false)] };
        let mut text = String::new();
        for b in ["b0", "b1"] {
            for i in 0..2 {
                for j in 0..2 {
                    text.push_str(&format!("point {b}[{i},{j}]\n"));
                    for quantity in ["delay", "slew", "charge", "leak", "window", "swing"] {
                        let name = format!("{b}_{quantity}[{i},{j}]");
                        let rise = b == "b1";
                        let load = grid.loads_ff[j] * 1e-15;
                        let made = match quantity {
                            "delay" | "slew" => {
                                let base = if rise { 20.0 } else { 10.0 } + if quantity == "slew" { 100.0 } else { 0.0 };
                                (base + 2.0 * i as f64 + j as f64) * 1e-12
                            }
                            // the load's charge on a rising output, 0.1 fC more on the rise and 0.02 fC on the fall
                            "charge" if rise => load * 0.7 + 0.1e-15 + 0.01e-15 * i as f64,
                            "charge" => 0.02e-15 + 0.01e-15 * i as f64,
                            "leak" => 1e-11,
                            "window" => 100e-12,
                            _ => if rise { 0.69 } else { -0.69 },
                        };
                        if let Some((_, value)) = values.iter().find(|(key, _)| *key == name) {
                            text.push_str(&format!("{name} = {value:e}\n"));
                        } else if !values.iter().any(|(key, _)| key.starts_with('-') && key[1..] == name) {
                            text.push_str(&format!("{name} = {made:e}\n"));
                        }
                    }
                }
            }
        }
        (logic, grid, deck, crate::ngspice::parse_log(&text))
    }

    #[test]
    fn arc_tables_put_each_edge_in_its_table() {
        let (logic, _, deck, log) = inverter_session(&[]);
        let arcs = arc_tables("TINV", &logic, &deck, &log, 0.7).unwrap();
        let group = &arcs[0].groups[0];
        assert!(group.when.is_none());
        // input rise gives the output fall of b0, input fall the output rise of b1
        let close = |table: &Table, want: [[f64; 2]; 2]| {
            (0..2).all(|i| (0..2).all(|j| (table.values[i][j] - want[i][j]).abs() < 1e-9))
        };
        assert!(close(&group.cell_fall, [[10.0, 11.0], [12.0, 13.0]]), "{:?}", group.cell_fall.values);
        assert!(close(&group.cell_rise, [[20.0, 21.0], [22.0, 23.0]]), "{:?}", group.cell_rise.values);
        assert!(close(&group.fall_transition, [[110.0, 111.0], [112.0, 113.0]]));
        assert!(close(&group.rise_transition, [[120.0, 121.0], [122.0, 123.0]]));

        // energy: 0.7 V times the charge, less 10 pA of leakage over 100 ps, and less the
        // load's charge to 0.69 V on the rising output only
        let power = &arcs[0].power[0];
        assert!(power.when.is_none());
        let leak = 0.7 * 1e-11 * 100e-12 * 1e15;
        let load = [1.0, 2.0];
        let rise = |i: usize, j: usize| 0.7 * (load[j] * 0.7 + 0.1 + 0.01 * i as f64) - leak - 0.7 * load[j] * 0.69;
        let fall = |i: usize| 0.7 * (0.02 + 0.01 * i as f64) - leak;
        for i in 0..2 {
            for j in 0..2 {
                assert!((power.rise_power.values[i][j] - rise(i, j)).abs() < 1e-9, "{:?}", power.rise_power.values);
                assert!((power.fall_power.values[i][j] - fall(i)).abs() < 1e-9, "{:?}", power.fall_power.values);
            }
        }
    }

    #[test]
    fn internal_energy_takes_the_load_only_from_a_rising_output() {
        // 10 fF charged to 0.7 V from a 0.7 V supply with 0.5 fC more: 0.35 fJ internal
        let rise = internal_energy_fj(0.7, 10.0, 7.5e-15, 0.0, 100e-12, 0.7);
        assert!((rise - 0.35).abs() < 1e-12, "{rise}");
        // a falling output keeps all its supply charge, with 1 uA of leakage over 100 ps (0.1 fC) taken off
        let fall = internal_energy_fj(0.7, 10.0, 0.5e-15, 1e-6, 100e-12, -0.7);
        assert!((fall - 0.7 * (0.5 - 0.1)).abs() < 1e-12, "{fall}");
        // a swing of 0.69 V leaves 0.01 V of the load's charge counted as the cell's
        let short = internal_energy_fj(0.7, 10.0, 7.0e-15, 0.0, 100e-12, 0.69);
        assert!((short - 0.7 * 0.1).abs() < 1e-12, "{short}");
    }

    #[test]
    fn arc_tables_refuse_a_missing_or_bad_point() {
        let (logic, _, deck, log) = inverter_session(&[("-b1_slew[1,0]", 0.0)]);
        let error = arc_tables("TINV", &logic, &deck, &log, 0.7).unwrap_err().to_string();
        assert!(error.contains("printed no b1_slew[1,0]") && error.contains("10 ps, 1 fF"), "{error}");
        let (logic, _, deck, log) = inverter_session(&[("b0_slew[0,1]", 0.0)]);
        assert!(arc_tables("TINV", &logic, &deck, &log, 0.7).unwrap_err().to_string().contains("not positive"));
        let (logic, _, deck, log) = inverter_session(&[("b0_delay[0,1]", -1e-12)]);
        let negative = arc_tables("TINV", &logic, &deck, &log, 0.7).unwrap()[0].groups[0].cell_fall.values[0][1];
        assert!((negative + 1.0).abs() < 1e-9, "{negative}");
    }

    #[test]
    fn failed_points_keep_their_count_under_context() {
        use anyhow::Context;
        let (logic, _, deck, log) = inverter_session(&[("-b1_slew[1,0]", 0.0), ("b0_slew[0,1]", 0.0), ("-b0_delay[1,1]", 0.0)]);
        let error = arc_tables("TINV", &logic, &deck, &log, 0.7).context("TINV at tt").context("session").unwrap_err();
        let found = error.chain().find_map(|cause| cause.downcast_ref::<FailedPoints>()).expect("FailedPoints in the chain");
        assert_eq!(found.count(), 3);
        assert!(format!("{error:#}").contains("session: TINV at tt: 3 failed point(s), no value given to any:\n  TINV A"), "{error:#}");
        assert_eq!(error.downcast_ref::<FailedPoints>().map(FailedPoints::count), Some(3));
    }

    fn point(i_vdd: f64, i_vss: f64, input: f64, out: f64) -> OperatingPoint {
        OperatingPoint {
            i_vdd,
            i_vss,
            inputs: vec![("A".into(), true, input)],
            outputs: vec![("Y".into(), false, out)],
        }
    }

    #[test]
    fn operating_point_checks() {
        // 40 pA from VDD, 2 pA into the input, 42 pA out through VSS
        let good = point(-40e-12, 42e-12, -2e-12, 0.001);
        let power = accept_operating_point(&good, 0.7).unwrap();
        assert!((power - 0.7 * 42.0).abs() < 1e-9, "{power}");
        // the transient-start answer of the MAJx2 case: 122 uA from VDD, 44 uA into an input
        let bad = point(-122e-6, 78e-6, 44e-6, 0.008);
        assert!(accept_operating_point(&bad, 0.7).unwrap_err().contains("input A"));
        // currents that do not balance, just past 1 pA and past 1 %
        assert!(accept_operating_point(&point(-40e-12, 38.9e-12, 0.0, 0.0), 0.7).is_err());
        assert!(accept_operating_point(&point(-40e-12, 39.5e-12, 0.0, 0.0), 0.7).is_ok());
        assert!(accept_operating_point(&point(-1e-6, 0.9885e-6, 0.0, 0.0), 0.7).unwrap_err().contains("balance"));
        assert!(accept_operating_point(&point(-1e-6, 0.9905e-6, 0.0, 0.0), 0.7).is_ok());
        // an input current just at 1 nA, and an output just past 10 %
        assert!(accept_operating_point(&point(-40e-12, 40e-12 + 1e-9, -1e-9, 0.0), 0.7).is_err());
        assert!(accept_operating_point(&point(-40e-12, 40e-12, 0.0, 0.0701), 0.7).is_err());
        assert!(accept_operating_point(&point(-40e-12, 40e-12, 0.0, 0.0699), 0.7).is_ok());
    }
}
