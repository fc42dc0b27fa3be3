// Kit netlist reader

use anyhow::{Context, Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize)]
pub enum FetKind {
    N,
    P,
}

#[derive(Debug, Clone, serde::Serialize)]
pub struct Device {
    pub name: String,
    pub kind: FetKind,
    pub model: String,
    pub drain: usize,
    pub gate: usize,
    pub source: usize,
    pub nfin: u32,
}

#[derive(Debug, Clone)]
pub struct FlatCell {
    pub name: String,
    pub source: String,
    /// Ports in the order of the kit's `.subckt` line
    pub ports: Vec<String>,
    pub vdd: String,
    pub vss: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Electrical nets after joining resistor nodes; a port's net carries the port's name
    pub nets: Vec<String>,
    pub devices: Vec<Device>,
    /// Clean ngspice text: the cell's subcircuit and the parasitic subcircuits it uses
    pub spice: String,
}

impl FlatCell {
    pub fn net(&self, name: &str) -> Option<usize> {
        self.nets.iter().position(|net| net.eq_ignore_ascii_case(name))
    }
}

// Tokens borrow from the netlist text, because a kit netlist holds about 900,000 of them
struct Line<'a> {
    number: usize,
    tokens: Vec<&'a str>,
}

struct Subckt<'a> {
    name: &'a str,
    ports: Vec<&'a str>,
    body: Vec<Line<'a>>,
}

/// Read one cell from a kit netlist file.
pub fn read_cell(path: &Path, cell: &str) -> Result<FlatCell> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read netlist {}", path.display()))?;
    parse_cell(&text, cell, &path.display().to_string())
}

/// Parse the cell out of netlist text; `source` names the file in messages.
pub fn parse_cell(text: &str, cell: &str, source: &str) -> Result<FlatCell> {
    let subckts = split_subckts(text, source)?;
    let top = subckts
        .get(&cell.to_ascii_lowercase())
        .ok_or_else(|| anyhow!("{source}: no subcircuit named {cell}"))?;

    // flatten the cell and its parasitic subcircuits
    let mut flat = Flattener::default();
    for port in &top.ports {
        flat.node(port);
    }
    let mut used = BTreeSet::new();
    flat.walk(top, "", &HashMap::new(), &subckts, &mut used, source, 0)?;

    // name each joined net by its port, or by its first member
    let mut roots: BTreeMap<usize, String> = BTreeMap::new();
    for (index, name) in flat.names.iter().enumerate() {
        let root = flat.find(index);
        let entry = roots.entry(root).or_insert_with(|| name.clone());
        let is_port = top.ports.iter().any(|port| port.eq_ignore_ascii_case(name));
        if is_port {
            let entry_is_port = top.ports.iter().any(|port| port.eq_ignore_ascii_case(entry));
            if entry_is_port && !entry.eq_ignore_ascii_case(name) {
                bail!("{source}: {cell}: ports {entry} and {name} are joined by resistors");
            }
            *entry = name.clone();
        }
    }
    let mut nets: Vec<String> = Vec::new();
    let mut net_of_root: HashMap<usize, usize> = HashMap::new();
    for (root, name) in &roots {
        net_of_root.insert(*root, nets.len());
        nets.push(name.clone());
    }
    let mut devices = Vec::new();
    for raw in &flat.devices {
        let map = |node: usize| net_of_root[&flat.find(node)];
        devices.push(Device {
            name: raw.name.clone(),
            kind: raw.kind,
            model: raw.model.clone(),
            drain: map(raw.drain),
            gate: map(raw.gate),
            source: map(raw.source),
            nfin: raw.nfin,
        });
    }
    if devices.is_empty() {
        bail!("{source}: {cell} has no transistors");
    }

    // classify the ports
    let find_rail = |rail: &str| {
        top.ports
            .iter()
            .find(|port| port.eq_ignore_ascii_case(rail))
            .map(|port| port.to_string())
            .ok_or_else(|| anyhow!("{source}: {cell} has no {rail} port"))
    };
    let vdd = find_rail("VDD")?;
    let vss = find_rail("VSS")?;
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for port in &top.ports {
        if port.eq_ignore_ascii_case(&vdd) || port.eq_ignore_ascii_case(&vss) {
            continue;
        }
        let net = nets.iter().position(|net| net.eq_ignore_ascii_case(port)).unwrap();
        let gates = devices.iter().filter(|d| d.gate == net).count();
        let channels = devices.iter().filter(|d| d.drain == net || d.source == net).count();
        match (gates, channels) {
            (_, c) if c > 0 => outputs.push(port.to_string()),
            (g, 0) if g > 0 => inputs.push(port.to_string()),
            _ => bail!("{source}: {cell}: port {port} reaches no transistor"),
        }
    }
    if outputs.is_empty() {
        bail!("{source}: {cell} has no output port");
    }

    let spice = clean_text(top, &used, &subckts);
    Ok(FlatCell {
        name: top.name.to_string(),
        source: source.to_string(),
        ports: top.ports.iter().map(|port| port.to_string()).collect(),
        vdd,
        vss,
        inputs,
        outputs,
        nets,
        devices,
        spice,
    })
}

/// Join continuation lines, drop comments and `$` annotations, split into subcircuits.
fn split_subckts<'a>(text: &'a str, source: &str) -> Result<HashMap<String, Subckt<'a>>> {
    let mut lines: Vec<Line> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let (continued, body) = match trimmed.strip_prefix('+') {
            Some(rest) => (true, rest),
            None => (false, trimmed),
        };
        let tokens: Vec<&str> = body.split_whitespace().take_while(|token| !token.starts_with(';')).filter(|token| !token.starts_with('$')).collect();
        if continued {
            let last = lines
                .last_mut()
                .ok_or_else(|| anyhow!("{source}:{number}: continuation line with nothing to continue"))?;
            last.tokens.extend(tokens);
        } else {
            lines.push(Line { number, tokens });
        }
    }

    let mut subckts = HashMap::new();
    let mut current: Option<Subckt> = None;
    for line in lines {
        if line.tokens.is_empty() {
            continue;
        }
        let keyword = line.tokens[0].to_ascii_lowercase();
        match keyword.as_str() {
            ".subckt" => {
                if let Some(open) = &current {
                    bail!("{source}:{}: .subckt inside {}", line.number, open.name);
                }
                if line.tokens.len() < 2 {
                    bail!("{source}:{}: .subckt without a name", line.number);
                }
                current = Some(Subckt {
                    name: line.tokens[1],
                    ports: line.tokens[2..].to_vec(),
                    body: Vec::new(),
                });
            }
            ".ends" => {
                let done = current
                    .take()
                    .ok_or_else(|| anyhow!("{source}:{}: .ends without .subckt", line.number))?;
                subckts.insert(done.name.to_ascii_lowercase(), done);
            }
            _ => {
                if let Some(open) = &mut current {
                    open.body.push(line);
                }
            }
        }
    }
    if let Some(open) = current {
        bail!("{source}: subcircuit {} has no .ends", open.name);
    }
    Ok(subckts)
}

struct RawDevice {
    name: String,
    kind: FetKind,
    model: String,
    drain: usize,
    gate: usize,
    source: usize,
    nfin: u32,
}

#[derive(Default)]
struct Flattener {
    names: Vec<String>,
    index: HashMap<String, usize>,
    parent: Vec<usize>,
    devices: Vec<RawDevice>,
}

impl Flattener {
    fn node(&mut self, name: &str) -> usize {
        let key = name.to_ascii_lowercase();
        if let Some(&index) = self.index.get(&key) {
            return index;
        }
        let index = self.names.len();
        self.names.push(name.to_string());
        self.parent.push(index);
        self.index.insert(key, index);
        index
    }

    fn find(&self, mut node: usize) -> usize {
        while self.parent[node] != node {
            node = self.parent[node];
        }
        node
    }

    fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.parent[rb.max(ra)] = rb.min(ra);
        }
    }

    #[allow(clippy::too_many_arguments)]
    fn walk(
        &mut self,
        subckt: &Subckt,
        prefix: &str,
        ports: &HashMap<String, String>,
        all: &HashMap<String, Subckt>,
        used: &mut BTreeSet<String>,
        source: &str,
        depth: usize,
    ) -> Result<()> {
        if depth > 8 {
            bail!("{source}: subcircuits nest too deep at {}", subckt.name);
        }
        let resolve = |node: &str| -> String {
            let key = node.to_ascii_lowercase();
            match ports.get(&key) {
                Some(outer) => outer.clone(),
                None if key == "0" || key == "vss" || key == "vdd" || prefix.is_empty() => node.to_string(),
                None => format!("{prefix}{node}"),
            }
        };
        for line in &subckt.body {
            let tokens = &line.tokens;
            let first = tokens[0].chars().next().unwrap().to_ascii_lowercase();
            let at = |what: &str| format!("{source}:{}: {}: {what}", line.number, subckt.name);
            match first {
                'm' => {
                    if tokens.len() < 6 {
                        bail!(at("transistor line needs drain, gate, source, bulk and model"));
                    }
                    let model = tokens[5].to_ascii_lowercase();
                    let kind = if model.starts_with("nmos") {
                        FetKind::N
                    } else if model.starts_with("pmos") {
                        FetKind::P
                    } else {
                        bail!(at(&format!("unknown transistor model {}", tokens[5])));
                    };
                    let mut nfin = None;
                    for param in &tokens[6..] {
                        if let Some((key, value)) = param.split_once('=') {
                            if key.eq_ignore_ascii_case("nfin") {
                                nfin = Some(value.parse::<u32>().map_err(|_| anyhow!(at(&format!("bad nfin {value}"))))?);
                            }
                        }
                    }
                    let nfin = nfin.ok_or_else(|| anyhow!(at("transistor without nfin")))?;
                    let drain = self.node(&resolve(&tokens[1]));
                    let gate = self.node(&resolve(&tokens[2]));
                    let source_node = self.node(&resolve(&tokens[3]));
                    self.devices.push(RawDevice {
                        name: format!("{prefix}{}", tokens[0]),
                        kind,
                        model,
                        drain,
                        gate,
                        source: source_node,
                        nfin,
                    });
                }
                'r' => {
                    if tokens.len() < 4 {
                        bail!(at("resistor line needs two nodes and a value"));
                    }
                    parse_value(&tokens[3]).ok_or_else(|| anyhow!(at(&format!("bad resistance {}", tokens[3]))))?;
                    let a = self.node(&resolve(&tokens[1]));
                    let b = self.node(&resolve(&tokens[2]));
                    self.join(a, b);
                }
                'c' => {
                    if tokens.len() < 4 {
                        bail!(at("capacitor line needs two nodes and a value"));
                    }
                    parse_value(&tokens[3]).ok_or_else(|| anyhow!(at(&format!("bad capacitance {}", tokens[3]))))?;
                    self.node(&resolve(&tokens[1]));
                    self.node(&resolve(&tokens[2]));
                }
                'x' => {
                    let target = tokens.last().unwrap().to_ascii_lowercase();
                    let inner = all
                        .get(&target)
                        .ok_or_else(|| anyhow!(at(&format!("instance of unknown subcircuit {}", tokens.last().unwrap()))))?;
                    let actuals = &tokens[1..tokens.len() - 1];
                    if actuals.len() != inner.ports.len() {
                        bail!(at(&format!(
                            "{} connects {} nodes to {} ports",
                            tokens[0],
                            actuals.len(),
                            inner.ports.len()
                        )));
                    }
                    let mut map = HashMap::new();
                    for (formal, actual) in inner.ports.iter().zip(actuals) {
                        map.insert(formal.to_ascii_lowercase(), resolve(actual));
                    }
                    used.insert(target.clone());
                    let inner_prefix = format!("{prefix}{}.", tokens[0]);
                    self.walk(inner, &inner_prefix, &map, all, used, source, depth + 1)?;
                }
                _ => bail!(at(&format!("unsupported element {}", tokens[0]))),
            }
        }
        Ok(())
    }
}

/// A SPICE number with its scale suffix, such as `0.5f` or `1meg`.
pub fn parse_value(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let suffixes = [
        ("meg", 1e6),
        ("f", 1e-15),
        ("p", 1e-12),
        ("n", 1e-9),
        ("u", 1e-6),
        ("m", 1e-3),
        ("k", 1e3),
        ("g", 1e9),
        ("t", 1e12),
    ];
    if let Ok(value) = lower.parse::<f64>() {
        return Some(value);
    }
    for (suffix, scale) in suffixes {
        if let Some(number) = lower.strip_suffix(suffix) {
            if let Ok(value) = number.parse::<f64>() {
                return Some(value * scale);
            }
        }
    }
    None
}

/// Resistors below this are the extractor's shorts (the kit's are 10 uOhm, and its next smallest 31 mOhm).
pub const SHORT_OHMS: f64 = 1e-3;

/// One element line as ngspice reads it with BSIM-CMG through OSDI, under a new name.
fn clean_line<N: AsRef<str>, R: AsRef<str>>(name: &str, nodes: &[N], rest: &[R]) -> String {
    let nodes: Vec<&str> = nodes.iter().map(AsRef::as_ref).collect();
    let rest: Vec<&str> = rest.iter().map(AsRef::as_ref).collect();
    if name.starts_with(['m', 'M']) {
        // OSDI devices take the N prefix and refuse W
        let name = format!("N{name}");
        let mut kept = vec![name.as_str()];
        kept.extend(&nodes);
        kept.extend(rest.iter().filter(|token| !token.to_ascii_lowercase().starts_with("w=")));
        kept.join(" ")
    } else if name.starts_with(['r', 'R']) && rest.first().and_then(|value| parse_value(value)).is_some_and(|ohms| ohms < SHORT_OHMS) {
        // A 10 uOhm resistor stamps 1e5 S into the matrix, and round-off then moves the
        // supply current by picoamperes, the size of a cell's leakage. Write it as the
        // short it marks.
        format!("V{name} {} 0", nodes.join(" "))
    } else {
        let mut kept = vec![name];
        kept.extend(&nodes);
        kept.extend(&rest);
        kept.join(" ")
    }
}

/// Nodes an element line connects: drain, gate, source and bulk of a transistor, two of a
/// resistor or capacitor.
fn node_count(tokens: &[&str]) -> usize {
    if tokens[0].starts_with(['m', 'M']) { 4 } else { 2 }
}

/// Write the cell and its parasitic subcircuits as ngspice reads them with BSIM-CMG through OSDI.
fn clean_text(top: &Subckt, used: &BTreeSet<String>, all: &HashMap<String, Subckt>) -> String {
    let mut out = String::new();
    let mut emit = |subckt: &Subckt| {
        out.push_str(&format!(".subckt {} {}\n", subckt.name, subckt.ports.join(" ")));
        for line in &subckt.body {
            let tokens = &line.tokens;
            if tokens[0].starts_with(['x', 'X']) {
                out.push_str(&tokens.join(" "));
            } else {
                let count = node_count(tokens);
                out.push_str(&clean_line(&tokens[0], &tokens[1..=count], &tokens[count + 1..]));
            }
            out.push('\n');
        }
        out.push_str(".ends\n");
    };
    for name in used {
        emit(&all[name]);
    }
    emit(top);
    out
}

/// The cell as one subcircuit with no instance inside, each parasitic subcircuit written out in
/// place, for tools that cannot read nested subcircuits (OpenSTA's `write_path_spice` takes the
/// line after an instance for part of it). Elements and nodes of the k-th instance take the
/// suffix `_xk`, and only node 0 is global, as in ngspice's own expansion.
pub fn flat_subckt(text: &str, cell: &str, source: &str) -> Result<String> {
    let subckts = split_subckts(text, source)?;
    let top = subckts.get(&cell.to_ascii_lowercase()).ok_or_else(|| anyhow!("{source}: no subcircuit named {cell}"))?;
    let mut flat = Expansion::default();
    expand(top, None, &HashMap::new(), &subckts, &mut flat, source, 0)?;
    let Expansion { lines, made_nodes, top_nodes, .. } = flat;

    // refuse a made-up name that meets another
    if let Some(node) = made_nodes.intersection(&top_nodes).next() {
        bail!("{source}: {cell}: node {node} of the cell meets a node made by flattening");
    }
    let mut names = BTreeSet::new();
    for (name, _) in &lines {
        if !names.insert(name.to_ascii_lowercase()) {
            bail!("{source}: {cell}: two elements are named {name} once flattened");
        }
    }
    let mut out = format!(".subckt {} {}\n", top.name, top.ports.join(" "));
    for (_, line) in lines {
        out.push_str(&line);
        out.push('\n');
    }
    out.push_str(".ends\n");
    Ok(out)
}

/// A flattened cell: element lines by name, and the nodes that flattening made or kept.
#[derive(Default)]
struct Expansion {
    lines: Vec<(String, String)>,
    instances: usize,
    made_nodes: BTreeSet<String>,
    top_nodes: BTreeSet<String>,
}

/// Lines of one subcircuit instance, its own instances expanded in place.
fn expand(
    subckt: &Subckt,
    instance: Option<usize>,
    ports: &HashMap<String, String>,
    all: &HashMap<String, Subckt>,
    flat: &mut Expansion,
    source: &str,
    depth: usize,
) -> Result<()> {
    if depth > 8 {
        bail!("{source}: subcircuits nest too deep at {}", subckt.name);
    }
    let suffix = instance.map(|k| format!("_x{k}"));
    let resolve = |node: &str, flat: &mut Expansion| -> String {
        match (ports.get(&node.to_ascii_lowercase()), &suffix) {
            (Some(outer), _) => outer.clone(),
            _ if node == "0" => node.to_string(),
            (None, Some(suffix)) => {
                let made = format!("{node}{suffix}");
                flat.made_nodes.insert(made.to_ascii_lowercase());
                made
            }
            (None, None) => {
                flat.top_nodes.insert(node.to_ascii_lowercase());
                node.to_string()
            }
        }
    };
    for line in &subckt.body {
        let tokens = &line.tokens;
        let at = |what: &str| format!("{source}:{}: {}: {what}", line.number, subckt.name);
        if tokens[0].starts_with(['x', 'X']) {
            let target = tokens.last().unwrap().to_ascii_lowercase();
            let inner = all.get(&target).ok_or_else(|| anyhow!(at(&format!("instance of unknown subcircuit {}", tokens.last().unwrap()))))?;
            let actuals = &tokens[1..tokens.len() - 1];
            if actuals.len() != inner.ports.len() {
                bail!(at(&format!("{} connects {} nodes to {} ports", tokens[0], actuals.len(), inner.ports.len())));
            }
            let map = inner.ports.iter().zip(actuals).map(|(formal, actual)| (formal.to_ascii_lowercase(), resolve(actual, flat))).collect();
            flat.instances += 1;
            let k = flat.instances;
            expand(inner, Some(k), &map, all, flat, source, depth + 1)?;
            continue;
        }
        let nodes = node_count(tokens);
        if tokens.len() < nodes + 2 {
            bail!(at(&format!("{} needs {nodes} nodes and a value or model", tokens[0])));
        }
        let name = match &suffix {
            Some(suffix) => format!("{}{suffix}", tokens[0]),
            None => tokens[0].to_string(),
        };
        let connected: Vec<String> = tokens[1..=nodes].iter().map(|node| resolve(node, flat)).collect();
        flat.lines.push((name.clone(), clean_line(&name, &connected, &tokens[nodes + 1..])));
    }
    Ok(())
}

/// Netlist file of a flavour in the kit.
pub fn kit_netlist(pdk_root: &Path, flavour_suffix: &str) -> std::path::PathBuf {
    pdk_root.join(format!("asap7/netlist/asap7sc7p5t_28_{flavour_suffix}.sp"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "\
.subckt PM_TINV%A vss 5 1 2
c1 1 vss 0.01f $X=1
r1 5 1 10.0 $w=1
+ $layer=M1
r2 1 2 3.0
r3 2 9 1e-05
.ends
.subckt TINV VSS VDD A Y
M0 Y N_g1 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.07
M1 Y N_g2 VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_TINV%A vss A N_g1 N_g2
+ PM_TINV%A
.ends
";

    #[test]
    fn joins_resistor_nodes_and_classifies_ports() {
        let cell = parse_cell(INVERTER, "TINV", "inline").unwrap();
        assert_eq!(cell.inputs, vec!["A"]);
        assert_eq!(cell.outputs, vec!["Y"]);
        let a = cell.net("A").unwrap();
        assert!(cell.devices.iter().all(|d| d.gate == a));
        assert!(cell.spice.contains("NM0 Y N_g1 VSS VSS nmos_rvt L=2e-08 nfin=3\n"));
        assert!(!cell.spice.contains('$'));
        assert!(cell.spice.contains("x_PM_TINV%A vss A N_g1 N_g2 PM_TINV%A"));
        assert!(cell.spice.contains("\nVr3 2 9 0\n"), "{}", cell.spice);
        assert!(cell.spice.contains("\nr2 1 2 3.0\n"));
    }

    #[test]
    fn flat_subckt_writes_the_parasitics_in_place() {
        let flat = flat_subckt(INVERTER, "TINV", "inline").unwrap();
        assert!(!flat.lines().any(|line| line.starts_with(['x', 'X'])), "{flat}");
        assert_eq!(flat.matches(".subckt").count(), 1, "{flat}");
        assert!(flat.starts_with(".subckt TINV VSS VDD A Y\n"), "{flat}");
        assert!(flat.contains("\nNM0 Y N_g1 VSS VSS nmos_rvt L=2e-08 nfin=3\n"), "{flat}");
        // the instance's ports map to the cell's nodes, its own nodes take the suffix
        assert!(flat.contains("\nc1_x1 N_g1 vss 0.01f\n"), "{flat}");
        assert!(flat.contains("\nr1_x1 A N_g1 10.0\n"), "{flat}");
        assert!(flat.contains("\nr2_x1 N_g1 N_g2 3.0\n"), "{flat}");
        assert!(flat.contains("\nVr3_x1 N_g2 9_x1 0\n"), "{flat}");
        assert!(flat.ends_with(".ends\n"));
    }

    #[test]
    fn flat_subckt_refuses_names_that_meet() {
        let clash = INVERTER.replace("M1 Y N_g2 VDD VDD", "M1 Y 9_x1 VDD VDD");
        let error = flat_subckt(&clash, "TINV", "inline").unwrap_err().to_string();
        assert!(error.contains("9_x1"), "{error}");
        let twice = INVERTER.replace("M1 Y N_g2", "r1_x1 Y N_g2 5.0\nM1 Y N_g2");
        let error = flat_subckt(&twice, "TINV", "inline").unwrap_err().to_string();
        assert!(error.contains("r1_x1"), "{error}");
        let short = INVERTER.replace("x_PM_TINV%A vss A N_g1 N_g2", "x_PM_TINV%A vss A N_g1");
        assert!(flat_subckt(&short, "TINV", "inline").is_err());
        assert!(flat_subckt(INVERTER, "NOCELL", "inline").is_err());
    }

    #[test]
    fn missing_cell_is_named() {
        let error = parse_cell(INVERTER, "NOCELL", "inline").unwrap_err().to_string();
        assert!(error.contains("NOCELL"), "{error}");
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        let garbled = INVERTER.replace("r2 1 2 3.0", "r2 1 2 three");
        let error = parse_cell(&garbled, "TINV", "inline").unwrap_err().to_string();
        assert!(error.contains("inline:5") && error.contains("three"), "{error}");
        let open = INVERTER.replace(".ends\n.subckt TINV", ".subckt TINV");
        assert!(parse_cell(&open, "TINV", "inline").is_err());
        let short = INVERTER.replace("M1 Y N_g2 VDD VDD pmos_rvt", "M1 Y N_g2 VDD");
        assert!(parse_cell(&short, "TINV", "inline").is_err());
    }

    #[test]
    fn values_with_suffixes() {
        assert_eq!(parse_value("2e-08"), Some(2e-8));
        assert!((parse_value("0.5f").unwrap() - 0.5e-15).abs() < 1e-30);
        assert!((parse_value("1meg").unwrap() - 1e6).abs() < 1e-9);
        assert_eq!(parse_value("x"), None);
    }
}
