// Wire files and SPEF

use crate::noise::circuit::{LayerRc, SEGMENTS};
use crate::structural::Design;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::HashMap;
use std::path::Path;

/// Input and output pins of a cell, as its kit netlist gives them.
#[derive(Debug, Clone, PartialEq)]
pub struct CellPins {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
}

/// One line of a wire file.
#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub net: String,
    pub length_um: f64,
    pub layer: String,
    pub rc: LayerRc,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct WireFile {
    pub source: String,
    pub wires: Vec<Wire>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

impl Direction {
    /// The letter of a SPEF connection.
    pub fn letter(self) -> &'static str {
        match self {
            Direction::Input => "I",
            Direction::Output => "O",
        }
    }
}

/// One end of a net: a port of the module or a pin of an instance.
#[derive(Debug, Clone, PartialEq)]
pub enum Terminal {
    Port { name: String, direction: Direction },
    Pin { instance: String, pin: String, cell: String, direction: Direction, line: usize },
}

impl Terminal {
    /// The SPEF node name (`u1:Y`, or the port name).
    pub fn node(&self) -> String {
        match self {
            Terminal::Port { name, .. } => escape(name),
            Terminal::Pin { instance, pin, .. } => format!("{}:{}", escape(instance), escape(pin)),
        }
    }

    pub fn direction(&self) -> Direction {
        match self {
            Terminal::Port { direction, .. } | Terminal::Pin { direction, .. } => *direction,
        }
    }

    fn describe(&self) -> String {
        match self {
            Terminal::Port { name, direction } => format!("{} port {name}", if *direction == Direction::Input { "input" } else { "output" }),
            Terminal::Pin { instance, pin, line, .. } => format!("{instance}.{pin} (line {line})"),
        }
    }
}

/// A net of a wire file with its driver and its load.
#[derive(Debug, Clone, PartialEq)]
pub struct WiredNet {
    pub wire: Wire,
    pub driver: Terminal,
    pub load: Terminal,
}

impl WiredNet {
    pub fn resistance_ohm(&self) -> f64 {
        self.wire.length_um * self.wire.rc.ohm_per_um
    }

    pub fn capacitance_ff(&self) -> f64 {
        self.wire.length_um * self.wire.rc.ff_per_um
    }

    /// Nodes from driver to load with their capacitance to ground in fF. Each pi segment puts
    /// half its capacitance on either end.
    pub fn nodes(&self) -> Vec<(String, f64)> {
        let segment_ff = self.capacitance_ff() / SEGMENTS as f64;
        let mut nodes = vec![(self.driver.node(), segment_ff / 2.0)];
        for inner in 1..SEGMENTS {
            nodes.push((format!("{}:{inner}", escape(&self.wire.net)), segment_ff));
        }
        nodes.push((self.load.node(), segment_ff / 2.0));
        nodes
    }

    /// Series resistors from driver to load, (from, to, Ohm).
    pub fn resistors(&self) -> Vec<(String, String, f64)> {
        let segment_ohm = self.resistance_ohm() / SEGMENTS as f64;
        let nodes = self.nodes();
        nodes.windows(2).map(|pair| (pair[0].0.clone(), pair[1].0.clone(), segment_ohm)).collect()
    }
}

pub fn read_wires(path: &Path, design: &Design, layer_rc: &dyn Fn(&str) -> Result<LayerRc>) -> Result<WireFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_wires(&text, &path.display().to_string(), design, layer_rc)
}

/// Parse a wire file of `net length_um layer` lines against the design's nets.
pub fn parse_wires(text: &str, source: &str, design: &Design, layer_rc: &dyn Fn(&str) -> Result<LayerRc>) -> Result<WireFile> {
    let mut wires: Vec<Wire> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let body = raw.split_once('#').map_or(raw, |(body, _)| body);
        let fields: Vec<&str> = body.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        if fields.len() != 3 {
            bail!("{source}:{line}: expected three fields (net, length in um, layer), found {}", fields.len());
        }
        let (net, length, layer) = (fields[0], fields[1], fields[2]);

        // check the net is in the module, once
        if !design.has_net(net) {
            bail!("{source}:{line}: net {net} is not in module {} ({})", design.name, design.source);
        }
        if let Some(earlier) = wires.iter().find(|wire| wire.net == net) {
            bail!("{source}:{line}: net {net} already has a line at line {}", earlier.line);
        }

        // read the length and layer
        let length_um: f64 = length.parse().map_err(|_| anyhow!("{source}:{line}: length '{length}' of net {net} is not a number"))?;
        if !(length_um.is_finite() && length_um > 0.0) {
            bail!("{source}:{line}: length of net {net} is {length} um; it must be a finite positive number");
        }
        let rc = layer_rc(layer).with_context(|| format!("{source}:{line}: layer {layer} of net {net}"))?;
        wires.push(Wire { net: net.to_string(), length_um, layer: layer.to_string(), rc, line });
    }
    Ok(WireFile { source: source.to_string(), wires })
}

/// Find each wired net's driver and load. Cell pin directions come from `pins`, called once a cell.
pub fn connect(design: &Design, wire_file: &WireFile, pins: &dyn Fn(&str) -> Result<CellPins>) -> Result<Vec<WiredNet>> {
    // collect the ends of every net
    let mut cells: HashMap<&str, CellPins> = HashMap::new();
    let mut drivers: HashMap<&str, Vec<Terminal>> = HashMap::new();
    let mut loads: HashMap<&str, Vec<Terminal>> = HashMap::new();
    for input in &design.inputs {
        drivers.entry(input).or_default().push(Terminal::Port { name: input.clone(), direction: Direction::Input });
    }
    for output in &design.outputs {
        loads.entry(output).or_default().push(Terminal::Port { name: output.clone(), direction: Direction::Output });
    }
    for instance in &design.instances {
        if !cells.contains_key(instance.cell.as_str()) {
            let found = pins(&instance.cell).with_context(|| format!("{}:{}: instance {} of {}", design.source, instance.line, instance.name, instance.cell))?;
            cells.insert(&instance.cell, found);
        }
        let cell = &cells[instance.cell.as_str()];
        for (pin, net) in &instance.pins {
            let direction = if cell.outputs.contains(pin) {
                Direction::Output
            } else if cell.inputs.contains(pin) {
                Direction::Input
            } else {
                let known: Vec<&str> = cell.inputs.iter().chain(&cell.outputs).map(String::as_str).collect();
                bail!("{}:{}: {} has no pin {pin} (its pins are {}); instance {}", design.source, instance.line, instance.cell, known.join(" "), instance.name);
            };
            let terminal = Terminal::Pin { instance: instance.name.clone(), pin: pin.clone(), cell: instance.cell.clone(), direction, line: instance.line };
            match direction {
                Direction::Output => drivers.entry(net).or_default().push(terminal),
                Direction::Input => loads.entry(net).or_default().push(terminal),
            }
        }
    }

    // require a line for every net an instance drives
    for instance in &design.instances {
        let cell = &cells[instance.cell.as_str()];
        for (pin, net) in &instance.pins {
            if cell.outputs.contains(pin) && !wire_file.wires.iter().any(|wire| &wire.net == net) {
                bail!("net {net}, driven by {}.{pin} at {}:{}, has no line in {}", instance.name, design.source, instance.line, wire_file.source);
            }
        }
    }

    // require one driver and one load on each wired net
    let mut nets = Vec::new();
    for wire in &wire_file.wires {
        let at = format!("net {} ({}:{})", wire.net, wire_file.source, wire.line);
        let ends = |found: Option<&Vec<Terminal>>| match found {
            Some(terminals) => terminals.clone(),
            None => Vec::new(),
        };
        let (driven, loaded) = (ends(drivers.get(wire.net.as_str())), ends(loads.get(wire.net.as_str())));
        let list = |terminals: &[Terminal]| terminals.iter().map(Terminal::describe).collect::<Vec<_>>().join(", ");
        if driven.len() != 1 {
            if driven.is_empty() {
                bail!("{at} has no driver; a wired net needs exactly one instance output or input port");
            }
            bail!("{at} has {} drivers ({}); a wired net needs exactly one", driven.len(), list(&driven));
        }
        if loaded.len() != 1 {
            if loaded.is_empty() {
                bail!("{at} has no load; a wired net needs exactly one instance input or output port");
            }
            bail!("{at} has {} loads ({}); a wired net needs exactly one", loaded.len(), list(&loaded));
        }
        nets.push(WiredNet { wire: wire.clone(), driver: driven[0].clone(), load: loaded[0].clone() });
    }
    Ok(nets)
}

/// The wired nets of a design and their SPEF, with R and C per um from a setRC.tcl.
pub fn design_spef(design: &Design, wires: &Path, rc: &Path, pins: &dyn Fn(&str) -> Result<CellPins>) -> Result<(String, Vec<WiredNet>)> {
    // read the layer values from setRC.tcl once
    let rc_text = std::fs::read_to_string(rc).with_context(|| format!("cannot read {}", rc.display()))?;
    let rc_source = rc.display().to_string();
    let layer_rc = |layer: &str| crate::noise::circuit::parse_layer_rc(&rc_text, &rc_source, layer);
    let wire_file = read_wires(wires, design, &layer_rc)?;
    let nets = connect(design, &wire_file, pins)?;
    Ok((write_spef(design, &nets, &date_now()?), nets))
}

/// SPEF text of the wired nets. The `*D_NET` total holds the wire alone, because OpenSTA adds
/// the pin capacitance from the Liberty.
pub fn write_spef(design: &Design, nets: &[WiredNet], date: &str) -> String {
    let mut out = String::new();
    let header = [
        "*SPEF \"IEEE 1481-1998\"".to_string(),
        format!("*DESIGN \"{}\"", design.name),
        format!("*DATE \"{date}\""),
        "*VENDOR \"PRONG\"".to_string(),
        "*PROGRAM \"prong spef\"".to_string(),
        format!("*VERSION \"{}\"", env!("CARGO_PKG_VERSION")),
        "*DESIGN_FLOW \"NAME_SCOPE LOCAL\"".to_string(),
        "*DIVIDER /".to_string(),
        "*DELIMITER :".to_string(),
        "*BUS_DELIMITER [ ]".to_string(),
        "*T_UNIT 1 PS".to_string(),
        "*C_UNIT 1 FF".to_string(),
        "*R_UNIT 1 OHM".to_string(),
        "*L_UNIT 1 HENRY".to_string(),
    ];
    for line in header {
        out.push_str(&line);
        out.push('\n');
    }
    for net in nets {
        out.push_str(&format!("\n*D_NET {} {}\n*CONN\n", escape(&net.wire.net), number(net.capacitance_ff())));
        for end in [&net.driver, &net.load] {
            match end {
                Terminal::Port { .. } => out.push_str(&format!("*P {} {}\n", end.node(), end.direction().letter())),
                Terminal::Pin { cell, .. } => out.push_str(&format!("*I {} {} *D {cell}\n", end.node(), end.direction().letter())),
            }
        }
        out.push_str("*CAP\n");
        for (index, (node, ff)) in net.nodes().iter().enumerate() {
            out.push_str(&format!("{} {node} {}\n", index + 1, number(*ff)));
        }
        out.push_str("*RES\n");
        for (index, (from, to, ohm)) in net.resistors().iter().enumerate() {
            out.push_str(&format!("{} {from} {to} {}\n", index + 1, number(*ohm)));
        }
        out.push_str("*END\n");
    }
    out
}

/// Nine significant digits in plain decimal.
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (8 - magnitude).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text }
}

/// Escape what a SPEF identifier cannot hold bare.
fn escape(name: &str) -> String {
    let mut out = String::new();
    for c in name.chars() {
        if !(c.is_ascii_alphanumeric() || c == '_') {
            out.push('\\');
        }
        out.push(c);
    }
    out
}

fn unescape(name: &str) -> String {
    let mut out = String::new();
    let mut chars = name.chars();
    while let Some(c) = chars.next() {
        if c == '\\' {
            if let Some(next) = chars.next() {
                out.push(next);
            }
        } else {
            out.push(c);
        }
    }
    out
}

/// UTC time of day as SPEF's `*DATE` gives it, from seconds since 1970.
pub fn spef_date(seconds: u64) -> String {
    let days = (seconds / 86_400) as i64;
    let second_of_day = seconds % 86_400;

    // convert the day count to a civil date, as Howard Hinnant's civil_from_days does
    let shifted = days + 719_468;
    let era = shifted.div_euclid(146_097);
    let day_of_era = shifted.rem_euclid(146_097);
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_index = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_index + 2) / 5 + 1;
    let month = if month_index < 10 { month_index + 3 } else { month_index - 9 };
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02} {:02}:{:02}:{:02} UTC", second_of_day / 3600, second_of_day / 60 % 60, second_of_day % 60)
}

/// The current time as `spef_date` gives it.
pub fn date_now() -> Result<String> {
    let since = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).context("the system clock is set before 1970")?;
    Ok(spef_date(since.as_secs()))
}

// ---------------------------------------------------------------------------
// Reader

/// Size of each SPEF unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time_ps: f64,
    pub cap_ff: f64,
    pub res_ohm: f64,
    pub inductance_henry: f64,
}

/// A `*CONN` line.
#[derive(Debug, Clone, PartialEq)]
pub struct Connection {
    pub node: String,
    pub port: bool,
    pub direction: Direction,
    pub cell: Option<String>,
}

/// A `*CAP` line, to ground or, with `other`, a coupling.
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub node: String,
    pub other: Option<String>,
    pub ff: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub from: String,
    pub to: String,
    pub ohm: f64,
}

/// A `*D_NET` with its values in fF and Ohm.
#[derive(Debug, Clone, PartialEq)]
pub struct SpefNet {
    pub name: String,
    pub line: usize,
    pub total_ff: f64,
    pub connections: Vec<Connection>,
    pub caps: Vec<Capacitor>,
    pub resistors: Vec<Resistor>,
}

impl SpefNet {
    pub fn cap_sum_ff(&self) -> f64 {
        self.caps.iter().map(|cap| cap.ff).sum()
    }

    pub fn res_sum_ohm(&self) -> f64 {
        self.resistors.iter().map(|resistor| resistor.ohm).sum()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spef {
    pub design: String,
    pub units: Units,
    pub nets: Vec<SpefNet>,
}

impl Spef {
    pub fn net(&self, name: &str) -> Option<&SpefNet> {
        self.nets.iter().find(|net| net.name == name)
    }
}

pub fn read_spef(path: &Path) -> Result<Spef> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_spef(&text, &path.display().to_string())
}

const UNIT_KEYS: [&str; 4] = ["*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"];

#[derive(Clone, Copy, PartialEq)]
enum Section {
    Start,
    Connections,
    Caps,
    Resistors,
}

/// Split a line into words, keeping quoted strings whole and dropping `//` comments.
fn words(line: &str) -> Vec<String> {
    let mut words = Vec::new();
    let mut current = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        if quoted {
            current.push(c);
            if c == '"' {
                quoted = false;
            }
        } else if c == '/' && chars.peek() == Some(&'/') {
            break;
        } else if c.is_whitespace() {
            if !current.is_empty() {
                words.push(std::mem::take(&mut current));
            }
        } else {
            if c == '"' {
                quoted = true;
            }
            current.push(c);
        }
    }
    if !current.is_empty() {
        words.push(current);
    }
    words
}

/// Parse SPEF as `write_spef` writes it; `source` names the file in messages.
pub fn parse_spef(text: &str, source: &str) -> Result<Spef> {
    let mut header: HashMap<String, (usize, Vec<String>)> = HashMap::new();
    let mut units: Option<Units> = None;
    let mut nets: Vec<SpefNet> = Vec::new();
    let mut open: Option<(SpefNet, Section)> = None;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let words = words(raw);
        let Some(first) = words.first() else { continue };
        let at = |what: String| anyhow!("{source}:{line}: {what}");
        let value = |word: Option<&String>, what: &str| -> Result<f64> {
            let word = word.ok_or_else(|| at(format!("{what} has no value")))?;
            let parsed: f64 = word.parse().map_err(|_| at(format!("{what} '{word}' is not a number")))?;
            if !(parsed.is_finite() && parsed >= 0.0) {
                return Err(at(format!("{what} is {word}; it must be a finite number, not negative")));
            }
            Ok(parsed)
        };

        // read the lines of an open net
        if let Some((net, section)) = &mut open {
            let scale = units.ok_or_else(|| at("*D_NET before the header's units".to_string()))?;
            match first.as_str() {
                "*CONN" if *section == Section::Start => *section = Section::Connections,
                "*CAP" if matches!(*section, Section::Start | Section::Connections) => *section = Section::Caps,
                "*RES" if matches!(*section, Section::Start | Section::Connections | Section::Caps) => *section = Section::Resistors,
                "*END" => {
                    let (done, _) = open.take().expect("net is open");
                    check_nodes(&done, source)?;
                    nets.push(done);
                }
                "*P" | "*I" if *section == Section::Connections => net.connections.push(connection(&words, &at)?),
                "*D_NET" => bail!("{source}:{}: *D_NET {} has no *END before the next *D_NET at line {line}", net.line, net.name),
                keyword if keyword.starts_with('*') => return Err(at(format!("unexpected keyword {keyword} in *D_NET {}", net.name))),
                _ if *section == Section::Caps => {
                    index_of(first, &at)?;
                    let (node, other, ff) = match words.len() {
                        3 => (&words[1], None, value(words.get(2), "capacitance")?),
                        4 => (&words[1], Some(unescape(&words[2])), value(words.get(3), "capacitance")?),
                        _ => return Err(at(format!("expected a capacitor line 'index node value' or 'index node node value', found {} words", words.len()))),
                    };
                    net.caps.push(Capacitor { node: unescape(node), other, ff: ff * scale.cap_ff });
                }
                _ if *section == Section::Resistors => {
                    index_of(first, &at)?;
                    if !(3..=4).contains(&words.len()) {
                        return Err(at(format!("expected a resistor line 'index node node value', found {} words", words.len())));
                    }
                    let ohm = value(words.get(3), "resistance")?;
                    net.resistors.push(Resistor { from: unescape(&words[1]), to: unescape(&words[2]), ohm: ohm * scale.res_ohm });
                }
                _ => return Err(at(format!("expected *CONN, *CAP, *RES or *END in *D_NET {}, found '{first}'", net.name))),
            }
            continue;
        }

        // read the header lines and the start of a net
        match first.as_str() {
            "*D_NET" => {
                if let Some(key) = UNIT_KEYS.iter().find(|key| !header.contains_key(**key)) {
                    return Err(at(format!("*D_NET before the header's {key} line")));
                }
                let scale = units.ok_or_else(|| at("*D_NET before the header's units".to_string()))?;
                if words.len() != 3 {
                    return Err(at(format!("expected '*D_NET net total', found {} words", words.len())));
                }
                let name = unescape(&words[1]);
                if let Some(earlier) = nets.iter().find(|net| net.name == name) {
                    return Err(at(format!("net {name} already has a *D_NET at line {}", earlier.line)));
                }
                let total = value(words.get(2), "total capacitance")?;
                let net = SpefNet { name, line, total_ff: total * scale.cap_ff, connections: Vec::new(), caps: Vec::new(), resistors: Vec::new() };
                open = Some((net, Section::Start));
            }
            "*SPEF" | "*DESIGN" | "*DATE" | "*VENDOR" | "*PROGRAM" | "*VERSION" | "*DESIGN_FLOW" | "*DIVIDER" | "*DELIMITER" | "*BUS_DELIMITER" | "*T_UNIT" | "*C_UNIT" | "*R_UNIT" | "*L_UNIT" => {
                if !nets.is_empty() {
                    return Err(at(format!("header keyword {first} after the first *D_NET")));
                }
                if let Some((earlier, _)) = header.get(first) {
                    return Err(at(format!("{first} is already given at line {earlier}")));
                }
                let arguments = words[1..].to_vec();
                let expected = match first.as_str() {
                    "*DESIGN_FLOW" => 1..=usize::MAX,
                    "*BUS_DELIMITER" => 1..=2,
                    "*T_UNIT" | "*C_UNIT" | "*R_UNIT" | "*L_UNIT" => 2..=2,
                    _ => 1..=1,
                };
                if !expected.contains(&arguments.len()) {
                    return Err(at(format!("{first} has {} value(s)", arguments.len())));
                }
                if first.ends_with("_UNIT") {
                    unit(first, &arguments, &at)?;
                }
                if matches!(first.as_str(), "*DIVIDER" | "*DELIMITER") && arguments[0].chars().count() != 1 {
                    return Err(at(format!("{first} must be one character, found '{}'", arguments[0])));
                }
                header.insert(first.clone(), (line, arguments));
                if UNIT_KEYS.iter().all(|key| header.contains_key(*key)) && units.is_none() {
                    let size = |key: &str| unit(key, &header[key].1, &at);
                    units = Some(Units { time_ps: size("*T_UNIT")?, cap_ff: size("*C_UNIT")?, res_ohm: size("*R_UNIT")?, inductance_henry: size("*L_UNIT")? });
                }
            }
            keyword if keyword.starts_with('*') => return Err(at(format!("unknown keyword {keyword}"))),
            _ => return Err(at(format!("expected a header keyword or *D_NET, found '{first}'"))),
        }
    }
    if let Some((net, _)) = open {
        bail!("{source}:{}: *D_NET {} has no *END", net.line, net.name);
    }

    // require the header lines every file holds
    for key in ["*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"] {
        if !header.contains_key(key) {
            bail!("{source}: the header has no {key} line");
        }
    }
    let delimiter = &header["*DELIMITER"];
    if delimiter.1[0] != ":" {
        bail!("{source}:{}: *DELIMITER is '{}'; this reader takes ':'", delimiter.0, delimiter.1[0]);
    }
    let design = header["*DESIGN"].1[0].trim_matches('"').to_string();
    let units = units.ok_or_else(|| anyhow!("{source}: the header has no units"))?;
    Ok(Spef { design, units, nets })
}

/// Size of a `*T_UNIT`, `*C_UNIT`, `*R_UNIT` or `*L_UNIT`, in ps, fF, Ohm or H.
fn unit(key: &str, arguments: &[String], at: &dyn Fn(String) -> anyhow::Error) -> Result<f64> {
    let multiplier: f64 = arguments[0].parse().map_err(|_| at(format!("{key} multiplier '{}' is not a number", arguments[0])))?;
    if !(multiplier.is_finite() && multiplier > 0.0) {
        return Err(at(format!("{key} multiplier is {}; it must be positive", arguments[0])));
    }
    let known: &[(&str, f64)] = match key {
        "*T_UNIT" => &[("PS", 1.0), ("NS", 1e3)],
        "*C_UNIT" => &[("FF", 1.0), ("PF", 1e3)],
        "*R_UNIT" => &[("OHM", 1.0), ("KOHM", 1e3)],
        _ => &[("HENRY", 1.0), ("MH", 1e-3), ("UH", 1e-6)],
    };
    let name = arguments[1].to_ascii_uppercase();
    let (_, size) = known.iter().find(|(unit, _)| *unit == name).ok_or_else(|| {
        let names: Vec<&str> = known.iter().map(|(unit, _)| *unit).collect();
        at(format!("unknown {key} unit {}; expected {}", arguments[1], names.join(" or ")))
    })?;
    Ok(multiplier * size)
}

fn index_of(word: &str, at: &dyn Fn(String) -> anyhow::Error) -> Result<usize> {
    word.parse().map_err(|_| at(format!("expected an index number, found '{word}'")))
}

/// `*P port I|O` or `*I inst:pin I|O`, then `*C x y`, `*L value` or `*D cell` in any order.
fn connection(words: &[String], at: &dyn Fn(String) -> anyhow::Error) -> Result<Connection> {
    if words.len() < 3 {
        return Err(at(format!("{} line needs a name and a direction", words[0])));
    }
    let direction = match words[2].as_str() {
        "I" => Direction::Input,
        "O" => Direction::Output,
        other => return Err(at(format!("direction '{other}' of {}; expected I or O", words[1]))),
    };
    let mut cell = None;
    let mut rest = words[3..].iter();
    while let Some(keyword) = rest.next() {
        match keyword.as_str() {
            "*D" => cell = Some(rest.next().ok_or_else(|| at("*D without a cell name".to_string()))?.clone()),
            "*L" => {
                let value = rest.next().ok_or_else(|| at("*L without a value".to_string()))?;
                value.parse::<f64>().map_err(|_| at(format!("*L value '{value}' is not a number")))?;
            }
            "*C" => {
                for _ in 0..2 {
                    let value = rest.next().ok_or_else(|| at("*C needs two coordinates".to_string()))?;
                    value.parse::<f64>().map_err(|_| at(format!("*C coordinate '{value}' is not a number")))?;
                }
            }
            other => return Err(at(format!("unknown word '{other}' on a connection line"))),
        }
    }
    let port = words[0] == "*P";
    if !port && cell.is_none() {
        return Err(at(format!("*I {} has no *D cell", words[1])));
    }
    Ok(Connection { node: unescape(&words[1]), port, direction, cell })
}

/// Every node of a net's caps and resistors is one of its connections or its own inner node.
fn check_nodes(net: &SpefNet, source: &str) -> Result<()> {
    let inner = format!("{}:", net.name);
    let known = |node: &str| net.connections.iter().any(|connection| connection.node == node) || node.starts_with(&inner);
    let nodes = net.caps.iter().map(|cap| cap.node.as_str()).chain(net.resistors.iter().flat_map(|resistor| [resistor.from.as_str(), resistor.to.as_str()]));
    for node in nodes {
        if !known(node) {
            bail!("{source}:{}: node {node} of *D_NET {} is neither a connection of the net nor one of its inner nodes", net.line, net.name);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::structural::parse_design;

    const SET_RC: &str = "set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01\nset_layer_rc -layer M3 -resistance 3.63251E-02 -capacitance 1.53955E-01\n";

    const CHAIN: &str = "\
module chain (a, b, y);
  input a, b;
  output y;
  wire n1, n2;
  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(b), .Y(n2));
  INVx1_ASAP7_75t_R u3 (.A(n2), .Y(y));
endmodule
";

    const WIRES: &str = "# net  length_um  layer\nn1  20  M2\nn2  12.5  M3\ny   5     M2\n";

    fn layer_rc(layer: &str) -> Result<LayerRc> {
        crate::noise::circuit::parse_layer_rc(SET_RC, "setRC.tcl", layer)
    }

    fn pins(cell: &str) -> Result<CellPins> {
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect();
        match cell {
            "INVx1_ASAP7_75t_R" => Ok(CellPins { inputs: names(&["A"]), outputs: names(&["Y"]) }),
            "NAND2xp33_ASAP7_75t_R" => Ok(CellPins { inputs: names(&["A", "B"]), outputs: names(&["Y"]) }),
            _ => bail!("no cell {cell} in the test's kit"),
        }
    }

    /// SPEF of a netlist and wire file with the test's layers and cells.
    fn spef(verilog: &str, wires: &str) -> Result<String> {
        let design = parse_design(verilog, "chain.v")?;
        let wire_file = parse_wires(wires, "chain.wires", &design, &layer_rc)?;
        let nets = connect(&design, &wire_file, &pins)?;
        Ok(write_spef(&design, &nets, "2026-01-01 00:00:00 UTC"))
    }

    fn refusal(verilog: &str, wires: &str) -> String {
        format!("{:#}", spef(verilog, wires).unwrap_err())
    }

    #[test]
    fn totals_of_a_net_are_its_length_times_the_layer_values() {
        let text = spef(CHAIN, WIRES).unwrap();
        let read = parse_spef(&text, "chain.spef").unwrap();
        assert_eq!(read.design, "chain");
        assert_eq!(read.nets.len(), 3);

        // 20 um of M2: 20 x 46.2311 = 924.622 Ohm and 20 x 0.184542 = 3.69084 fF
        let n1 = read.net("n1").unwrap();
        println!("n1: total {} fF, caps {} fF, resistors {} Ohm", n1.total_ff, n1.cap_sum_ff(), n1.res_sum_ohm());
        assert!((n1.total_ff - 3.69084).abs() < 1e-6, "{}", n1.total_ff);
        assert!((n1.cap_sum_ff() - 3.69084).abs() < 1e-6, "{}", n1.cap_sum_ff());
        assert!((n1.res_sum_ohm() - 924.622).abs() < 1e-4, "{}", n1.res_sum_ohm());

        // 12.5 um of M3: 454.06375 Ohm and 1.9244375 fF
        let n2 = read.net("n2").unwrap();
        assert!((n2.total_ff - 1.9244375).abs() < 1e-6 && (n2.cap_sum_ff() - 1.9244375).abs() < 1e-6, "{n2:?}");
        assert!((n2.res_sum_ohm() - 454.06375).abs() < 1e-4, "{n2:?}");
        assert!(text.contains("*D_NET n1 3.69084\n"), "{text}");
    }

    #[test]
    fn a_net_is_three_pi_segments_from_driver_to_load() {
        let text = spef(CHAIN, WIRES).unwrap();
        let read = parse_spef(&text, "chain.spef").unwrap();
        let n1 = read.net("n1").unwrap();

        // check the connections and their directions
        let ends: Vec<(&str, Direction, Option<&str>)> = n1.connections.iter().map(|c| (c.node.as_str(), c.direction, c.cell.as_deref())).collect();
        assert_eq!(ends, vec![("u1:Y", Direction::Output, Some("INVx1_ASAP7_75t_R")), ("u2:A", Direction::Input, Some("NAND2xp33_ASAP7_75t_R"))]);

        // C/6, C/3, C/3, C/6 of 3.69084 fF
        let caps: Vec<(&str, f64)> = n1.caps.iter().map(|cap| (cap.node.as_str(), cap.ff)).collect();
        let expected = [("u1:Y", 0.61514), ("n1:1", 1.23028), ("n1:2", 1.23028), ("u2:A", 0.61514)];
        assert_eq!(caps.len(), expected.len(), "{caps:?}");
        for ((node, ff), (want_node, want_ff)) in caps.iter().zip(expected) {
            assert_eq!(*node, want_node);
            assert!((ff - want_ff).abs() < 1e-6, "{node}: {ff} fF, expected {want_ff}");
        }
        assert!(n1.caps.iter().all(|cap| cap.other.is_none()));

        // R/3 = 308.207333 Ohm each, in series
        let chain: Vec<(&str, &str)> = n1.resistors.iter().map(|r| (r.from.as_str(), r.to.as_str())).collect();
        assert_eq!(chain, vec![("u1:Y", "n1:1"), ("n1:1", "n1:2"), ("n1:2", "u2:A")]);
        for resistor in &n1.resistors {
            assert!((resistor.ohm - 924.622 / 3.0).abs() < 1e-5, "{resistor:?}");
        }

        // check that the output port loads y
        let y = read.net("y").unwrap();
        assert_eq!(y.connections[1], Connection { node: "y".into(), port: true, direction: Direction::Output, cell: None });
        assert_eq!(y.resistors[2].to, "y");
    }

    #[test]
    fn an_input_port_drives_its_wired_net() {
        let text = spef(CHAIN, &format!("{WIRES}a 2 M3\n")).unwrap();
        let read = parse_spef(&text, "chain.spef").unwrap();
        let a = read.net("a").unwrap();
        assert_eq!(a.connections[0], Connection { node: "a".into(), port: true, direction: Direction::Input, cell: None });
        assert!(text.contains("*P a I\n*I u1:A I *D INVx1_ASAP7_75t_R\n"), "{text}");
        assert!(read.net("b").is_none());
    }

    #[test]
    fn the_header_gives_units_and_names() {
        let text = spef(CHAIN, WIRES).unwrap();
        for line in [
            "*SPEF \"IEEE 1481-1998\"",
            "*DESIGN \"chain\"",
            "*DATE \"2026-01-01 00:00:00 UTC\"",
            "*VENDOR \"PRONG\"",
            "*PROGRAM \"prong spef\"",
            &format!("*VERSION \"{}\"", env!("CARGO_PKG_VERSION")),
            "*DESIGN_FLOW \"NAME_SCOPE LOCAL\"",
            "*DIVIDER /",
            "*DELIMITER :",
            "*BUS_DELIMITER [ ]",
            "*T_UNIT 1 PS",
            "*C_UNIT 1 FF",
            "*R_UNIT 1 OHM",
            "*L_UNIT 1 HENRY",
        ] {
            assert!(text.lines().any(|written| written == line), "no line {line} in:\n{text}");
        }
        let read = parse_spef(&text, "chain.spef").unwrap();
        assert_eq!(read.units, Units { time_ps: 1.0, cap_ff: 1.0, res_ohm: 1.0, inductance_henry: 1.0 });
    }

    #[test]
    fn lengths_must_be_finite_and_positive() {
        for length in ["0", "-0", "-1", "-1e-9", "inf", "NaN"] {
            let error = refusal(CHAIN, &WIRES.replace("n1  20", &format!("n1  {length}")));
            assert!(error.contains(&format!("chain.wires:2: length of net n1 is {length} um")), "{error}");
        }
        let error = refusal(CHAIN, &WIRES.replace("n1  20", "n1  20um"));
        assert!(error.contains("chain.wires:2: length '20um' of net n1 is not a number"), "{error}");

        // accept a tiny length, still in three segments
        let text = spef(CHAIN, &WIRES.replace("n1  20", "n1  1e-6")).unwrap();
        let n1 = parse_spef(&text, "chain.spef").unwrap().net("n1").unwrap().clone();
        assert!((n1.total_ff - 1.84542e-7).abs() < 1e-15 && (n1.res_sum_ohm() - 4.62311e-5).abs() < 1e-12, "{n1:?}");
        assert_eq!(n1.caps.len(), 4);
    }

    #[test]
    fn wire_file_refusals_name_the_line_or_net() {
        for (wires, expected) in [
            (WIRES.replace("y   5     M2", "y   5     M2\nn9 3 M2"), "chain.wires:5: net n9 is not in module chain (chain.v)"),
            (format!("{WIRES}n1 4 M3\n"), "chain.wires:5: net n1 already has a line at line 2"),
            (WIRES.replace("n2  12.5  M3", "n2  12.5  M9"), "chain.wires:3: layer M9 of net n2: setRC.tcl: no set_layer_rc line for layer M9"),
            (WIRES.replace("n2  12.5  M3", "n2  12.5"), "chain.wires:3: expected three fields (net, length in um, layer), found 2"),
            (WIRES.replace("n2  12.5  M3", "n2  12.5  M3 x"), "chain.wires:3: expected three fields (net, length in um, layer), found 4"),
            (WIRES.replace("n2  12.5  M3\n", ""), "net n2, driven by u2.Y at chain.v:6, has no line in chain.wires"),
        ] {
            let error = refusal(CHAIN, &wires);
            assert!(error.contains(expected), "expected '{expected}' in: {error}");
        }
    }

    #[test]
    fn a_wired_net_has_one_driver_and_one_load() {
        // refuse a fanout of two
        let fanout = CHAIN.replace(".B(b)", ".B(n1)").replace("input a, b;", "input a;").replace("(a, b, y)", "(a, y)");
        let error = refusal(&fanout, WIRES);
        assert!(error.contains("net n1 (chain.wires:2) has 2 loads (u2.A (line 6), u2.B (line 6)); a wired net needs exactly one"), "{error}");

        // refuse an input port and an instance both driving
        let error = refusal(&CHAIN.replace(".Y(n1)", ".Y(a)").replace(".A(n1)", ".A(a)"), &WIRES.replace("n1  20  M2", "a 20 M2"));
        assert!(error.contains("net a (chain.wires:2) has 2 drivers (input port a, u1.Y (line 5))"), "{error}");

        // refuse a net without a load or without a driver
        let error = refusal(&CHAIN.replace(".A(n1)", ".A(b)").replace(".B(b)", ".B(a)"), WIRES);
        assert!(error.contains("net n1 (chain.wires:2) has no load"), "{error}");
        let undriven = CHAIN.replace("wire n1, n2;", "wire n1, n2, n3;").replace(".B(b)", ".B(n3)");
        let error = refusal(&undriven, &format!("{WIRES}n3 1 M2\n"));
        assert!(error.contains("net n3 (chain.wires:5) has no driver"), "{error}");

        // refuse a pin the cell does not have, and a cell the kit does not have
        let error = refusal(&CHAIN.replace(".B(b)", ".C(b)"), WIRES);
        assert!(error.contains("chain.v:6: NAND2xp33_ASAP7_75t_R has no pin C (its pins are A B Y)"), "{error}");
        let error = refusal(&CHAIN.replace("NAND2xp33_ASAP7_75t_R", "NAND2xp33_nokit"), WIRES);
        assert!(error.contains("chain.v:6: instance u2 of NAND2xp33_nokit: no cell NAND2xp33_nokit"), "{error}");
    }

    #[test]
    fn a_wire_file_with_a_missing_net_is_refused() {
        let verilog = include_str!("../tests/cases/spef/chain.v");
        let wires = include_str!("../tests/cases/spef/missing.wires");
        let design = parse_design(verilog, "chain.v").unwrap();
        let wire_file = parse_wires(wires, "missing.wires", &design, &layer_rc).unwrap();
        let error = format!("{:#}", connect(&design, &wire_file, &|cell: &str| {
            let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect();
            match cell {
                "AOI22xp33_ASAP7_75t_R" => Ok(CellPins { inputs: names(&["A1", "A2", "B1", "B2"]), outputs: names(&["Y"]) }),
                "XOR2xp5_ASAP7_75t_L" => Ok(CellPins { inputs: names(&["A", "B"]), outputs: names(&["Y"]) }),
                "BUFx4_ASAP7_75t_SL" => Ok(CellPins { inputs: names(&["A"]), outputs: names(&["Y"]) }),
                other => pins(other),
            }
        }).unwrap_err());
        assert!(error.contains("net n3, driven by u3.Y at chain.v:"), "{error}");
        assert!(error.contains("has no line in missing.wires"), "{error}");
    }

    #[test]
    fn a_garbled_spef_is_refused_at_its_line() {
        let error = format!("{:#}", parse_spef(include_str!("../tests/cases/spef/garbled.spef"), "garbled.spef").unwrap_err());
        assert!(error.contains("garbled.spef:24: capacitance '0.6l514' is not a number"), "{error}");
    }

    #[test]
    fn spef_refusals_name_their_line() {
        let text = spef(CHAIN, WIRES).unwrap();
        let line_of = |start: &str| text.lines().position(|line| line.starts_with(start)).unwrap() + 1;
        let d_net = line_of("*D_NET n1");
        let first_cap = line_of("1 u1:Y ");
        let first_res = line_of("1 u1:Y n1:1");
        for (garbled, expected) in [
            (text.replace("*CAP\n1 u1:Y ", "*CAP\n*CAPS\n1 u1:Y "), format!("chain.spef:{first_cap}: unexpected keyword *CAPS in *D_NET n1")),
            (text.replace("*VENDOR", "*VENDORS"), "chain.spef:4: unknown keyword *VENDORS".to_string()),
            (text.replace("1 u1:Y 0.61514\n", "1 u1:Y\n"), format!("chain.spef:{first_cap}: expected a capacitor line")),
            (text.replace("1 u1:Y 0.61514\n", "1 u1:Y 0.6x\n"), format!("chain.spef:{first_cap}: capacitance '0.6x' is not a number")),
            (text.replace("1 u1:Y 0.61514\n", "1 u1:Y -0.6\n"), format!("chain.spef:{first_cap}: capacitance is -0.6")),
            (text.replace("1 u1:Y 0.61514\n", "x u1:Y 0.6\n"), format!("chain.spef:{first_cap}: expected an index number, found 'x'")),
            (text.replace("1 u1:Y n1:1 308.207333\n", "1 u1:Y n1:1\n"), format!("chain.spef:{first_res}: resistance has no value")),
            (text.replace("1 u1:Y n1:1 308.207333\n", "1 u1:Y n1:1 3o8\n"), format!("chain.spef:{first_res}: resistance '3o8' is not a number")),
            (text.replace("1 u1:Y n1:1 308.207333\n", "1 u1:Y\n"), format!("chain.spef:{first_res}: expected a resistor line")),
            (text.replacen("*END\n", "", 1), format!("chain.spef:{d_net}: *D_NET n1 has no *END before the next *D_NET")),
            (text.trim_end().trim_end_matches("*END").to_string(), "*D_NET y has no *END".to_string()),
            (text.replace("*C_UNIT 1 FF", "*C_UNIT 1 AF"), "chain.spef:12: unknown *C_UNIT unit AF; expected FF or PF".to_string()),
            (text.replace("*R_UNIT 1 OHM", "*R_UNIT x OHM"), "chain.spef:13: *R_UNIT multiplier 'x' is not a number".to_string()),
            (text.replace("*SPEF \"IEEE 1481-1998\"\n", ""), "chain.spef: the header has no *SPEF line".to_string()),
            (text.replace("*T_UNIT 1 PS\n", ""), format!("chain.spef:{}: *D_NET before the header's *T_UNIT line", d_net - 1)),
            (text.replace("*D_NET n1 3.69084", "*D_NET n1"), format!("chain.spef:{d_net}: expected '*D_NET net total', found 2 words")),
            (text.replace("*I u1:Y O", "*I u1:Y X"), format!("chain.spef:{}: direction 'X' of u1:Y; expected I or O", d_net + 2)),
            (text.replace("1 u1:Y n1:1 308", "1 u9:Y n1:1 308"), format!("chain.spef:{d_net}: node u9:Y of *D_NET n1 is neither a connection")),
        ] {
            let error = format!("{:#}", parse_spef(&garbled, "chain.spef").unwrap_err());
            assert!(error.contains(&expected), "expected '{expected}' in: {error}");
        }
    }

    #[test]
    fn units_scale_the_values() {
        let text = spef(CHAIN, WIRES).unwrap().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM");
        let n1 = parse_spef(&text, "chain.spef").unwrap().net("n1").unwrap().clone();
        assert!((n1.total_ff - 3690.84).abs() < 1e-3 && (n1.res_sum_ohm() - 924_622.0).abs() < 0.1, "{n1:?}");
    }

    #[test]
    fn numbers_and_dates() {
        assert_eq!(number(924.622 / 3.0), "308.207333");
        assert_eq!(number(3.69084), "3.69084");
        assert_eq!(number(1.84542e-7 / 6.0), "0.000000030757");
        assert_eq!(number(20.0), "20");
        assert_eq!(spef_date(0), "1970-01-01 00:00:00 UTC");
        assert_eq!(spef_date(1_767_225_600 + 86_399), "2026-01-01 23:59:59 UTC");
        assert_eq!(spef_date(951_782_400), "2000-02-29 00:00:00 UTC");
        assert_eq!(escape("n$1"), "n\\$1");
        assert_eq!(unescape("n\\$1"), "n$1");
    }
}
