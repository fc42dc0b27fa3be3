// Switch-level logic and arcs

use crate::netlist::{Device, FetKind, FlatCell};
use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::VecDeque;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// One sensitising state of the side inputs.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct State {
    /// Side inputs and their levels, in the cell's input order
    pub side: Vec<(String, bool)>,
    pub sense: Sense,
    pub when: String,
    pub sdf_cond: String,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Arc {
    pub pin: String,
    pub output: String,
    pub states: Vec<State>,
}

impl Arc {
    /// Sense of the group without `when`: the states' common sense, or non_unate.
    pub fn sense(&self) -> Sense {
        let first = self.states[0].sense;
        if self.states.iter().all(|state| state.sense == first) {
            first
        } else {
            Sense::NonUnate
        }
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Output {
    pub name: String,
    pub function: String,
    /// Output level for each input vector; the first input is the most significant bit
    pub truth: Vec<bool>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Logic {
    pub cell: String,
    /// Inputs in alphabetical order, the order of every vector
    pub inputs: Vec<String>,
    pub outputs: Vec<Output>,
    pub arcs: Vec<Arc>,
}

impl Logic {
    pub fn vector(&self, index: usize) -> Vec<(String, bool)> {
        let count = self.inputs.len();
        self.inputs
            .iter()
            .enumerate()
            .map(|(k, name)| (name.clone(), index >> (count - 1 - k) & 1 == 1))
            .collect()
    }

    /// Index of a full input vector; every input must be given.
    pub fn index_of(&self, levels: &[(String, bool)]) -> usize {
        let count = self.inputs.len();
        let mut index = 0;
        for (k, name) in self.inputs.iter().enumerate() {
            let (_, level) = levels
                .iter()
                .find(|(n, _)| n == name)
                .unwrap_or_else(|| panic!("vector {levels:?} lacks input {name}"));
            if *level {
                index |= 1 << (count - 1 - k);
            }
        }
        index
    }
}

/// Net levels for one input vector, solving inner gate nets by repetition.
pub fn evaluate(cell: &FlatCell, levels: &[(String, bool)]) -> Result<Vec<Option<bool>>> {
    let vdd = cell.net(&cell.vdd).unwrap();
    let vss = cell.net(&cell.vss).unwrap();
    let mut value: Vec<Option<bool>> = vec![None; cell.nets.len()];
    let mut fixed = vec![false; cell.nets.len()];
    value[vdd] = Some(true);
    value[vss] = Some(false);
    fixed[vdd] = true;
    fixed[vss] = true;
    for (name, level) in levels {
        let Some(net) = cell.net(name) else {
            bail!("{}: no input named {name}", cell.name);
        };
        value[net] = Some(*level);
        fixed[net] = true;
    }

    let describe = || {
        levels
            .iter()
            .map(|(name, level)| format!("{name}={}", *level as u8))
            .collect::<Vec<_>>()
            .join(" ")
    };

    let mut state = Vec::new();
    for _round in 0..=cell.nets.len() {
        // conducting channels under the present gate levels
        let mut adjacent: Vec<Vec<usize>> = vec![Vec::new(); cell.nets.len()];
        for device in &cell.devices {
            let on = match (device.kind, value[device.gate]) {
                (FetKind::N, Some(true)) | (FetKind::P, Some(false)) => true,
                _ => false,
            };
            if on {
                adjacent[device.drain].push(device.source);
                adjacent[device.source].push(device.drain);
            }
        }
        let reach = |rail: usize, other: usize| {
            let mut seen = vec![false; cell.nets.len()];
            let mut queue = VecDeque::from([rail]);
            seen[rail] = true;
            while let Some(net) = queue.pop_front() {
                for &next in &adjacent[net] {
                    if !seen[next] && next != other {
                        seen[next] = true;
                        queue.push_back(next);
                    }
                }
            }
            seen
        };
        let high = reach(vdd, vss);
        let low = reach(vss, vdd);

        state = (0..cell.nets.len()).map(|net| (high[net], low[net])).collect::<Vec<_>>();
        let mut changed = false;
        for net in 0..cell.nets.len() {
            if fixed[net] {
                continue;
            }
            let next = match state[net] {
                (true, false) => Some(true),
                (false, true) => Some(false),
                _ => None,
            };
            if next != value[net] {
                value[net] = next;
                changed = true;
            }
        }
        if !changed {
            for output in &cell.outputs {
                let net = cell.net(output).unwrap();
                match state[net] {
                    (true, true) => bail!("{}: output {output} is driven to both rails at {}", cell.name, describe()),
                    (false, false) => match floating_net(cell, &value, net, vdd, vss) {
                        Some(loose) if loose == net => bail!("{}: output {output} floats at {}", cell.name, describe()),
                        Some(loose) => bail!(
                            "{}: output {output} has no level at {} because net {} floats",
                            cell.name,
                            describe(),
                            cell.nets[loose]
                        ),
                        None => bail!("{}: net levels do not settle at {}", cell.name, describe()),
                    },
                    _ => {}
                }
            }
            return Ok(value);
        }
    }
    let _ = state;
    bail!("{}: net levels do not settle at {}", cell.name, describe())
}

/// The first net, searched from `start` back through gates with no level, that no device could tie to a rail.
///
/// Devices whose gate has no level are held off during the rounds, and a ring of inverters then
/// stays at no level and looks undriven. They count as possibly on here, so a net is reported as
/// floating only when no level of those gates would drive it. None is returned for a loop.
fn floating_net(cell: &FlatCell, value: &[Option<bool>], start: usize, vdd: usize, vss: usize) -> Option<usize> {
    let may_conduct = |device: &Device| {
        matches!((device.kind, value[device.gate]), (_, None) | (FetKind::N, Some(true)) | (FetKind::P, Some(false)))
    };
    let mut queued = vec![false; cell.nets.len()];
    queued[start] = true;
    let mut pending = vec![start];
    while let Some(net) = pending.pop() {
        // gather the channel group and look for a rail
        let mut group = vec![false; cell.nets.len()];
        group[net] = true;
        let mut members = vec![net];
        let mut driven = false;
        while let Some(member) = members.pop() {
            for device in cell.devices.iter().filter(|device| may_conduct(device)) {
                let other = if device.drain == member {
                    device.source
                } else if device.source == member {
                    device.drain
                } else {
                    continue;
                };
                if other == vdd || other == vss {
                    driven = true;
                } else if !group[other] {
                    group[other] = true;
                    members.push(other);
                }
            }
        }
        if !driven {
            return Some(net);
        }

        // follow the group's gates that have no level
        for device in &cell.devices {
            let gate = device.gate;
            if value[gate].is_none() && (group[device.drain] || group[device.source]) && !queued[gate] {
                queued[gate] = true;
                pending.push(gate);
            }
        }
    }
    None
}

/// Most inputs the recogniser takes, since it walks every input vector.
pub const MAX_INPUTS: usize = 12;

fn check_input_count(cell: &FlatCell) -> Result<()> {
    if cell.inputs.len() > MAX_INPUTS {
        bail!("{}: {} inputs is more than the recogniser takes ({MAX_INPUTS})", cell.name, cell.inputs.len());
    }
    Ok(())
}

/// Recognise the function of each output and the sensitising states of each arc.
pub fn recognise(cell: &FlatCell) -> Result<Logic> {
    let mut inputs = cell.inputs.clone();
    inputs.sort();
    check_input_count(cell)?;
    let count = inputs.len();
    let mut logic = Logic { cell: cell.name.clone(), inputs: inputs.clone(), outputs: Vec::new(), arcs: Vec::new() };

    let mut truth: Vec<Vec<bool>> = vec![Vec::new(); cell.outputs.len()];
    for index in 0..1usize << count {
        let levels = logic.vector(index);
        let value = evaluate(cell, &levels)?;
        for (k, output) in cell.outputs.iter().enumerate() {
            truth[k].push(value[cell.net(output).unwrap()].unwrap());
        }
    }

    for (k, output) in cell.outputs.iter().enumerate() {
        let table = &truth[k];
        logic.outputs.push(Output { name: output.clone(), function: sum_of_products(&inputs, table), truth: table.clone() });
        for (p, pin) in inputs.iter().enumerate() {
            let bit = 1 << (count - 1 - p);
            let mut states = Vec::new();
            // side vectors from all ones down, as the shipped library lists them
            for index in (0..1usize << count).rev() {
                if index & bit != 0 {
                    continue;
                }
                let (low, high) = (table[index], table[index | bit]);
                if low == high {
                    continue;
                }
                let side: Vec<(String, bool)> = inputs
                    .iter()
                    .enumerate()
                    .filter(|(q, _)| *q != p)
                    .map(|(q, name)| (name.clone(), index >> (count - 1 - q) & 1 == 1))
                    .collect();
                let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
                states.push(State { when: when_of(&side), sdf_cond: sdf_cond_of(&side), side, sense });
            }
            if !states.is_empty() {
                logic.arcs.push(Arc { pin: pin.clone(), output: output.clone(), states });
            }
        }
    }
    Ok(logic)
}

/// Liberty condition of a side state; empty where there are no side inputs.
pub fn when_of(side: &[(String, bool)]) -> String {
    if side.is_empty() {
        return String::new();
    }
    let terms: Vec<String> =
        side.iter().map(|(name, level)| if *level { name.clone() } else { format!("!{name}") }).collect();
    if terms.len() == 1 { terms[0].clone() } else { format!("({})", terms.join(" * ")) }
}

pub fn sdf_cond_of(side: &[(String, bool)]) -> String {
    if side.is_empty() {
        return String::new();
    }
    let terms: Vec<String> =
        side.iter().map(|(name, level)| if *level { name.clone() } else { format!("~{name}") }).collect();
    if terms.len() == 1 { terms[0].clone() } else { format!("({})", terms.join(" & ")) }
}

/// A minimal sum of products in Liberty syntax (Quine-McCluskey, then the smallest cover).
pub fn sum_of_products(inputs: &[String], table: &[bool]) -> String {
    let count = inputs.len();
    let ones: Vec<usize> = (0..table.len()).filter(|&i| table[i]).collect();
    if ones.is_empty() {
        return "0".into();
    }
    if ones.len() == table.len() {
        return "1".into();
    }

    // implicants as (value, mask of free bits)
    let mut current: Vec<(usize, usize)> = ones.iter().map(|&i| (i, 0)).collect();
    let mut primes: Vec<(usize, usize)> = Vec::new();
    while !current.is_empty() {
        let mut next: Vec<(usize, usize)> = Vec::new();
        let mut merged = vec![false; current.len()];
        for a in 0..current.len() {
            for b in a + 1..current.len() {
                let (va, ma) = current[a];
                let (vb, mb) = current[b];
                let diff = va ^ vb;
                if ma == mb && diff.count_ones() == 1 {
                    merged[a] = true;
                    merged[b] = true;
                    let term = (va & !diff, ma | diff);
                    if !next.contains(&term) {
                        next.push(term);
                    }
                }
            }
        }
        for (k, term) in current.iter().enumerate() {
            if !merged[k] && !primes.contains(term) {
                primes.push(*term);
            }
        }
        current = next;
    }

    // smallest cover, fewest terms then fewest literals
    let covers = |term: (usize, usize), minterm: usize| minterm & !term.1 == term.0;
    let mut best: Option<Vec<usize>> = None;
    let limit = primes.len().min(20);
    for subset in 1usize..1 << limit {
        let chosen: Vec<usize> = (0..limit).filter(|k| subset >> k & 1 == 1).collect();
        if ones.iter().all(|&m| chosen.iter().any(|&k| covers(primes[k], m))) {
            let size = |set: &Vec<usize>| {
                let literals: usize = set.iter().map(|&k| count - primes[k].1.count_ones() as usize).sum();
                (set.len(), literals)
            };
            if best.as_ref().is_none_or(|b| size(&chosen) < size(b)) {
                best = Some(chosen);
            }
        }
    }
    let chosen = best.expect("the prime implicants cover every minterm");

    let mut terms: Vec<(Vec<String>, String)> = chosen
        .iter()
        .map(|&k| {
            let (value, mask) = primes[k];
            let mut literals = Vec::new();
            let mut key = Vec::new();
            for (q, name) in inputs.iter().enumerate() {
                let bit = 1 << (count - 1 - q);
                if mask & bit != 0 {
                    continue;
                }
                let level = value & bit != 0;
                literals.push(if level { name.clone() } else { format!("!{name}") });
                key.push(format!("{name}{}", if level { 0 } else { 1 }));
            }
            (key, if literals.len() == 1 { literals[0].clone() } else { format!("({})", literals.join(" * ")) })
        })
        .collect();
    terms.sort();
    terms.into_iter().map(|(_, text)| text).collect::<Vec<_>>().join(" + ")
}

/// Evaluate a Liberty Boolean expression (`!`, `*`, `&`, `+`, `|`, `^`, juxtaposition, parentheses) on named levels.
pub fn eval_expression(expression: &str, levels: &[(String, bool)]) -> Result<bool> {
    let tokens = tokenize(expression)?;
    let mut position = 0;
    let value = parse_or(&tokens, &mut position, levels, expression)?;
    if position != tokens.len() {
        bail!("unexpected '{}' in expression {expression}", tokens[position]);
    }
    Ok(value)
}

fn tokenize(expression: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = expression.chars().collect();
    let mut k = 0;
    while k < chars.len() {
        let c = chars[k];
        if c.is_whitespace() {
            k += 1;
        } else if "!~*&+|^()'".contains(c) {
            tokens.push(c.to_string());
            k += 1;
        } else if c.is_alphanumeric() || c == '_' {
            let start = k;
            while k < chars.len() && (chars[k].is_alphanumeric() || chars[k] == '_') {
                k += 1;
            }
            tokens.push(chars[start..k].iter().collect());
        } else {
            bail!("unexpected character '{c}' in expression {expression}");
        }
    }
    Ok(tokens)
}

fn parse_or(tokens: &[String], at: &mut usize, levels: &[(String, bool)], text: &str) -> Result<bool> {
    let mut value = parse_xor(tokens, at, levels, text)?;
    while *at < tokens.len() && (tokens[*at] == "+" || tokens[*at] == "|") {
        *at += 1;
        value |= parse_xor(tokens, at, levels, text)?;
    }
    Ok(value)
}

fn parse_xor(tokens: &[String], at: &mut usize, levels: &[(String, bool)], text: &str) -> Result<bool> {
    let mut value = parse_and(tokens, at, levels, text)?;
    while *at < tokens.len() && tokens[*at] == "^" {
        *at += 1;
        value ^= parse_and(tokens, at, levels, text)?;
    }
    Ok(value)
}

fn parse_and(tokens: &[String], at: &mut usize, levels: &[(String, bool)], text: &str) -> Result<bool> {
    let mut value = parse_not(tokens, at, levels, text)?;
    loop {
        if *at < tokens.len() && (tokens[*at] == "*" || tokens[*at] == "&") {
            *at += 1;
            value &= parse_not(tokens, at, levels, text)?;
        } else if *at < tokens.len() && (tokens[*at] == "(" || tokens[*at] == "!" || tokens[*at] == "~" || is_name(&tokens[*at])) {
            value &= parse_not(tokens, at, levels, text)?;
        } else {
            return Ok(value);
        }
    }
}

fn is_name(token: &str) -> bool {
    token.chars().all(|c| c.is_alphanumeric() || c == '_')
}

fn parse_not(tokens: &[String], at: &mut usize, levels: &[(String, bool)], text: &str) -> Result<bool> {
    let Some(token) = tokens.get(*at) else {
        bail!("expression {text} ends early");
    };
    let mut value = if token == "!" || token == "~" {
        *at += 1;
        !parse_not(tokens, at, levels, text)?
    } else if token == "(" {
        *at += 1;
        let inner = parse_or(tokens, at, levels, text)?;
        if tokens.get(*at).map(String::as_str) != Some(")") {
            bail!("missing ')' in expression {text}");
        }
        *at += 1;
        inner
    } else if token == "1" {
        *at += 1;
        true
    } else if token == "0" {
        *at += 1;
        false
    } else if is_name(token) {
        *at += 1;
        match levels.iter().find(|(name, _)| name == token) {
            Some((_, level)) => *level,
            None => bail!("expression {text} names {token}, which is not an input"),
        }
    } else {
        bail!("unexpected '{token}' in expression {text}");
    };
    while tokens.get(*at).map(String::as_str) == Some("'") {
        *at += 1;
        value = !value;
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_cell;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    /// NAND of `count` inputs: parallel pull-ups, one series pull-down stack.
    fn wide_nand(count: usize) -> FlatCell {
        let pins: Vec<String> = (0..count).map(|k| format!("I{k:02}")).collect();
        let mut text = format!(".subckt WIDE VSS VDD {} Y\n", pins.join(" "));
        for (k, pin) in pins.iter().enumerate() {
            let below = if k + 1 == count { "VSS".to_string() } else { format!("s{k}") };
            let above = if k == 0 { "Y".to_string() } else { format!("s{}", k - 1) };
            text.push_str(&format!("MP{k} Y {pin} VDD VDD pmos_rvt L=2e-08 nfin=1\n"));
            text.push_str(&format!("MN{k} {above} {pin} {below} VSS nmos_rvt L=2e-08 nfin=1\n"));
        }
        text.push_str(".ends\n");
        parse_cell(&text, "WIDE", "inline").unwrap()
    }

    #[test]
    fn twelve_inputs_are_taken_and_thirteen_refused() {
        assert!(check_input_count(&wide_nand(12)).is_ok());
        let error = recognise(&wide_nand(13)).unwrap_err().to_string();
        assert!(error.contains("13 inputs is more than the recogniser takes"), "{error}");
    }

    #[test]
    fn minimal_sums() {
        let ab = names(&["A", "B"]);
        assert_eq!(sum_of_products(&ab, &[false, true, true, false]), "(A * !B) + (!A * B)");
        assert_eq!(sum_of_products(&ab, &[true, true, true, false]), "!A + !B");
        assert_eq!(sum_of_products(&names(&["A"]), &[true, false]), "!A");
        let abc = names(&["A", "B", "C"]);
        let majority: Vec<bool> = (0..8).map(|i: usize| i.count_ones() >= 2).collect();
        assert_eq!(sum_of_products(&abc, &majority), "(A * B) + (A * C) + (B * C)");
    }

    #[test]
    fn expressions() {
        let levels = vec![("A".to_string(), true), ("B".to_string(), false)];
        assert!(eval_expression("(A * !B)", &levels).unwrap());
        assert!(!eval_expression("A & B", &levels).unwrap());
        assert!(eval_expression("A ^ B", &levels).unwrap());
        assert!(eval_expression("B' A", &levels).unwrap());
        assert!(eval_expression("(A * C)", &levels).is_err());
        assert!(eval_expression("(A * ", &levels).is_err());
    }

    const FIGHT: &str = "\
.subckt FIGHT VSS VDD A B Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
";

    #[test]
    fn output_that_fights_or_floats_names_the_vector() {
        let cell = parse_cell(FIGHT, "FIGHT", "inline").unwrap();
        let error = recognise(&cell).unwrap_err().to_string();
        // A=0 B=0: pfet on, nfet off, fine; A=0 B=1: both off, floats
        assert!(error.contains("floats at A=0 B=1"), "{error}");
        let fights = evaluate(&cell, &[("A".into(), true), ("B".into(), false)]).unwrap_err().to_string();
        assert!(fights.contains("both rails at A=1 B=0"), "{fights}");
    }
}
