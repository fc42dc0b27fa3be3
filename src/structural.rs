// Gate-level Verilog reader

use anyhow::{Context, Result, anyhow, bail};
use std::collections::HashMap;
use std::path::Path;

/// One module of gate-level Verilog with scalar nets.
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub name: String,
    /// File named in messages
    pub source: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Nets declared with `wire`, less the ports
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

/// A cell instance and its named connections.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// Line of the cell name
    pub line: usize,
    /// (pin, net) in the order written
    pub pins: Vec<(String, String)>,
}

impl Design {
    pub fn is_input(&self, net: &str) -> bool {
        self.inputs.iter().any(|name| name == net)
    }

    pub fn is_output(&self, net: &str) -> bool {
        self.outputs.iter().any(|name| name == net)
    }

    /// Whether the net is a port or a wire of the module.
    pub fn has_net(&self, net: &str) -> bool {
        self.is_input(net) || self.is_output(net) || self.wires.iter().any(|name| name == net)
    }

    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|instance| instance.name == name)
    }
}

pub fn read_design(path: &Path) -> Result<Design> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_design(&text, &path.display().to_string())
}

/// Parse the module in `text`; `source` names the file in messages.
pub fn parse_design(text: &str, source: &str) -> Result<Design> {
    let tokens = tokenize(text, source)?;
    let last_line = text.lines().count().max(1);
    let mut parser = Parser { tokens, at: 0, source, last_line };
    parser.design()
}

// Verilog words that a gate-level module of this reader never holds
const KEYWORDS: &[&str] = &[
    "always", "and", "assign", "begin", "buf", "case", "defparam", "end", "endcase", "endfunction", "endgenerate", "endspecify", "endtask", "function", "generate",
    "genvar", "initial", "inout", "integer", "localparam", "nand", "nor", "not", "or", "parameter", "real", "reg", "specify", "supply0", "supply1", "task", "tri",
    "wand", "wor", "xnor", "xor",
];

#[derive(Debug, Clone, PartialEq)]
enum Kind {
    Name,
    Symbol,
    Other,
}

#[derive(Debug, Clone)]
struct Token {
    kind: Kind,
    text: String,
    line: usize,
}

fn tokenize(text: &str, source: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        let next = chars.get(at + 1).copied();

        // skip white space and comments
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '/' && next == Some('/') {
            while at < chars.len() && chars[at] != '\n' {
                at += 1;
            }
        } else if c == '/' && next == Some('*') {
            let start = line;
            at += 2;
            loop {
                match chars.get(at) {
                    None => bail!("{source}:{start}: comment /* is never closed"),
                    Some('*') if chars.get(at + 1) == Some(&'/') => {
                        at += 2;
                        break;
                    }
                    Some('\n') => line += 1,
                    Some(_) => {}
                }
                at += 1;
            }

        // take names, then numbers and other words, then single symbols
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_' || chars[at] == '$') {
                at += 1;
            }
            tokens.push(Token { kind: Kind::Name, text: chars[start..at].iter().collect(), line });
        } else if c.is_ascii_digit() || c == '\'' || c == '`' || c == '\\' {
            let start = at;
            at += 1;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || matches!(chars[at], '_' | '\'' | '.' | '$')) {
                at += 1;
            }
            tokens.push(Token { kind: Kind::Other, text: chars[start..at].iter().collect(), line });
        } else {
            tokens.push(Token { kind: Kind::Symbol, text: c.to_string(), line });
            at += 1;
        }
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: Vec<Token>,
    at: usize,
    source: &'a str,
    last_line: usize,
}

/// Where a port direction was declared.
struct Declared {
    output: bool,
    line: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn line(&self) -> usize {
        self.peek().map(|token| token.line).unwrap_or(self.last_line)
    }

    /// Error at the next token: what was expected and what stands there.
    fn expected(&self, what: &str) -> anyhow::Error {
        match self.peek() {
            Some(token) => anyhow!("{}:{}: expected {what}, found '{}'", self.source, token.line, token.text),
            None => anyhow!("{}:{}: expected {what}, found the end of the file", self.source, self.last_line),
        }
    }

    fn at_symbol(&self, symbol: &str) -> bool {
        self.peek().is_some_and(|token| token.kind == Kind::Symbol && token.text == symbol)
    }

    fn symbol(&mut self, symbol: &str, what: &str) -> Result<()> {
        if !self.at_symbol(symbol) {
            return Err(self.expected(what));
        }
        self.at += 1;
        Ok(())
    }

    /// A plain name, refusing keywords, buses and escaped names.
    fn name(&mut self, what: &str) -> Result<(String, usize)> {
        let token = self.peek().cloned().ok_or_else(|| self.expected(what))?;
        if token.kind != Kind::Name {
            if token.text.starts_with('\\') {
                bail!("{}:{}: escaped name '{}' is not supported; expected {what}", self.source, token.line, token.text);
            }
            return Err(self.expected(what));
        }
        if is_keyword(&token.text) {
            bail!("{}:{}: expected {what}, found the keyword '{}'", self.source, token.line, token.text);
        }
        self.at += 1;
        if self.at_symbol("[") {
            bail!("{}:{}: bus or bit select on '{}' is not supported; expected {what} of one scalar net", self.source, self.line(), token.text);
        }
        Ok((token.text, token.line))
    }

    fn design(&mut self) -> Result<Design> {
        // read the module header
        match self.peek() {
            Some(token) if token.text == "module" => self.at += 1,
            _ => return Err(self.expected("module")),
        }
        let (name, _) = self.name("a module name")?;
        if self.at_symbol("#") {
            return Err(self.expected("the port list '(' (parameters are not supported)"));
        }
        let mut header: Vec<(String, usize)> = Vec::new();
        self.symbol("(", "the port list '('")?;
        if !self.at_symbol(")") {
            loop {
                if let Some(token) = self.peek().filter(|token| matches!(token.text.as_str(), "input" | "output" | "inout")) {
                    bail!("{}:{}: port declaration '{}' in the module header is not supported; expected a port name, with its direction declared in the body", self.source, token.line, token.text);
                }
                header.push(self.name("a port name")?);
                if self.at_symbol(",") {
                    self.at += 1;
                    continue;
                }
                break;
            }
        }
        self.symbol(")", "',' or ')' in the port list")?;
        self.symbol(";", "';' after the port list")?;

        // read the body
        let mut directions: HashMap<String, Declared> = HashMap::new();
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        let mut wires: Vec<String> = Vec::new();
        let mut wire_lines: HashMap<String, usize> = HashMap::new();
        let mut instances: Vec<Instance> = Vec::new();
        let mut instance_lines: HashMap<String, usize> = HashMap::new();
        loop {
            let token = match self.peek() {
                Some(token) => token.clone(),
                None => bail!("{}:{}: module {name} has no endmodule; expected endmodule", self.source, self.last_line),
            };
            match token.text.as_str() {
                "endmodule" => {
                    self.at += 1;
                    break;
                }
                "module" => bail!("{}:{}: module inside module {name}; expected endmodule first", self.source, token.line),
                "input" | "output" => {
                    self.at += 1;
                    let output = token.text == "output";
                    for (net, line) in self.name_list(&format!("a net name after {}", token.text))? {
                        if let Some(earlier) = directions.get(&net) {
                            bail!("{}:{line}: {net} is already declared {} at line {}", self.source, if earlier.output { "output" } else { "input" }, earlier.line);
                        }
                        if let Some(earlier) = wire_lines.get(&net) {
                            bail!("{}:{line}: {net} is already declared a wire at line {earlier}; declare a port before its wire", self.source);
                        }
                        directions.insert(net.clone(), Declared { output, line });
                        if output { outputs.push(net) } else { inputs.push(net) }
                    }
                }
                "wire" => {
                    self.at += 1;
                    for (net, line) in self.name_list("a net name after wire")? {
                        if let Some(earlier) = wire_lines.get(&net) {
                            bail!("{}:{line}: wire {net} is already declared at line {earlier}", self.source);
                        }
                        wire_lines.insert(net.clone(), line);
                        // a port may also be declared a wire, as Yosys writes it
                        if !directions.contains_key(&net) {
                            wires.push(net);
                        }
                    }
                }
                word if token.kind == Kind::Name && is_keyword(word) => {
                    bail!("{}:{}: '{word}' is not supported in a gate-level module; expected input, output, wire, a cell instance or endmodule", self.source, token.line)
                }
                _ if token.kind == Kind::Name => {
                    let instance = self.instance()?;
                    if let Some(earlier) = instance_lines.get(&instance.name) {
                        bail!("{}:{}: instance name {} is already used at line {earlier}", self.source, instance.line, instance.name);
                    }
                    instance_lines.insert(instance.name.clone(), instance.line);
                    instances.push(instance);
                }
                _ => return Err(self.expected("input, output, wire, a cell instance or endmodule")),
            }
        }
        if let Some(token) = self.peek() {
            if token.text == "module" {
                bail!("{}:{}: a second module; expected one module a file", self.source, token.line);
            }
            return Err(self.expected("the end of the file after endmodule"));
        }

        // match the ports to their declarations
        for (port, line) in &header {
            if !directions.contains_key(port) {
                bail!("{}:{line}: port {port} has no input or output declaration", self.source);
            }
            if header.iter().filter(|(other, _)| other == port).count() > 1 {
                bail!("{}:{line}: port {port} is listed twice in the module header", self.source);
            }
        }
        let mut declared: Vec<(&String, &Declared)> = directions.iter().collect();
        declared.sort_by_key(|(_, declared)| declared.line);
        for (net, declared) in declared {
            if !header.iter().any(|(port, _)| port == net) {
                bail!("{}:{}: {net} is declared {} but is not in the port list of {name}", self.source, declared.line, if declared.output { "output" } else { "input" });
            }
        }

        // check the nets of the instances
        let design = Design { name, source: self.source.to_string(), inputs, outputs, wires, instances };
        for instance in &design.instances {
            for (pin, net) in &instance.pins {
                if !design.has_net(net) {
                    bail!("{}:{}: net {net} on {}.{pin} is never declared; expected an input, output or wire declaration of it", self.source, instance.line, instance.name);
                }
            }
        }
        Ok(design)
    }

    /// Names separated by commas up to a semicolon.
    fn name_list(&mut self, what: &str) -> Result<Vec<(String, usize)>> {
        if self.at_symbol("[") {
            bail!("{}:{}: buses are not supported; expected {what}", self.source, self.line());
        }
        let mut names = vec![self.name(what)?];
        while self.at_symbol(",") {
            self.at += 1;
            names.push(self.name(what)?);
        }
        self.symbol(";", "',' or ';'")?;
        Ok(names)
    }

    /// `CELL INST (.PIN(NET), ...);`
    fn instance(&mut self) -> Result<Instance> {
        let (cell, line) = self.name("a cell name")?;
        if self.at_symbol("#") {
            return Err(self.expected(&format!("an instance name after {cell} (parameters are not supported)")));
        }
        let (name, _) = self.name(&format!("an instance name after {cell}"))?;
        self.symbol("(", &format!("'(' after instance {name}"))?;
        let mut pins: Vec<(String, String)> = Vec::new();
        if !self.at_symbol(")") {
            loop {
                if !self.at_symbol(".") {
                    let found = self.peek().map(|token| token.line).unwrap_or(self.last_line);
                    if self.peek().is_some_and(|token| token.kind == Kind::Name || token.kind == Kind::Other) {
                        bail!("{}:{found}: positional connection on instance {name}; expected a named connection .PIN(NET)", self.source);
                    }
                    return Err(self.expected(&format!("a named connection .PIN(NET) on instance {name}")));
                }
                self.at += 1;
                let (pin, pin_line) = self.name(&format!("a pin name after '.' on instance {name}"))?;
                self.symbol("(", &format!("'(' after .{pin}"))?;
                if self.at_symbol(")") {
                    bail!("{}:{}: pin {pin} of instance {name} is left open; expected a net name in .{pin}()", self.source, self.line());
                }
                let (net, _) = self.name(&format!("a net name in .{pin}()"))?;
                self.symbol(")", &format!("')' after .{pin}({net}"))?;
                if pins.iter().any(|(other, _)| *other == pin) {
                    bail!("{}:{pin_line}: pin {pin} of instance {name} is connected twice", self.source);
                }
                pins.push((pin, net));
                if self.at_symbol(",") {
                    self.at += 1;
                    continue;
                }
                break;
            }
        }
        self.symbol(")", &format!("',' or ')' in the connections of instance {name}"))?;
        self.symbol(";", &format!("';' after instance {name}"))?;
        Ok(Instance { name, cell, line, pins })
    }
}

fn is_keyword(word: &str) -> bool {
    matches!(word, "module" | "endmodule" | "input" | "output" | "wire") || KEYWORDS.contains(&word)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CHAIN: &str = "\
// two inverters
module chain (a, y);
  input a;
  output y;
  wire n1; /* between
  the stages */
  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  INVx1_ASAP7_75t_R u2 (
    .A(n1),
    .Y(y)
  );
endmodule
";

    fn refusal(text: &str) -> String {
        format!("{:#}", parse_design(text, "chain.v").unwrap_err())
    }

    #[test]
    fn reads_ports_wires_and_instances() {
        let design = parse_design(CHAIN, "chain.v").unwrap();
        assert_eq!(design.name, "chain");
        assert_eq!(design.inputs, vec!["a"]);
        assert_eq!(design.outputs, vec!["y"]);
        assert_eq!(design.wires, vec!["n1"]);
        assert_eq!(design.instances.len(), 2);
        let second = design.instance("u2").unwrap();
        assert_eq!(second.cell, "INVx1_ASAP7_75t_R");
        assert_eq!(second.line, 8);
        assert_eq!(second.pins, vec![("A".to_string(), "n1".to_string()), ("Y".to_string(), "y".to_string())]);
        assert!(design.has_net("a") && design.has_net("n1") && !design.has_net("n2"));
    }

    #[test]
    fn a_port_declared_again_as_a_wire_stays_a_port() {
        let text = CHAIN.replace("  output y;\n", "  output y;\n  wire y;\n");
        let design = parse_design(&text, "chain.v").unwrap();
        assert_eq!(design.wires, vec!["n1"]);
        assert_eq!(design.outputs, vec!["y"]);
    }

    #[test]
    fn refusals_name_their_line() {
        for (text, expected) in [
            (CHAIN.replace(".A(n1),\n", "n1,\n"), "chain.v:9: positional connection on instance u2"),
            (CHAIN.replace(".Y(n1)", ".Y(n2)"), "chain.v:7: net n2 on u1.Y is never declared"),
            (CHAIN.replace("endmodule\n", ""), "chain.v:11: module chain has no endmodule"),
            (CHAIN.replace("  wire n1;", "  wire n1;\n  assign n1 = a;"), "chain.v:6: 'assign' is not supported"),
            (CHAIN.replace("  wire n1;", "  wire [1:0] n1;"), "chain.v:5: buses are not supported"),
            (CHAIN.replace(".A(a)", ".A(a[0])"), "chain.v:7: bus or bit select on 'a'"),
            (format!("{CHAIN}module other (b);\n"), "chain.v:13: a second module"),
            (CHAIN.replace(".Y(y)\n", ".Y(y),\n    .A(y)\n"), "chain.v:11: pin A of instance u2 is connected twice"),
            (CHAIN.replace("u2 (", "u1 ("), "chain.v:8: instance name u1 is already used at line 7"),
            (CHAIN.replace(".A(a)", ".A()"), "chain.v:7: pin A of instance u1 is left open"),
            (CHAIN.replace(".A(a)", ".A(1'b0)"), "chain.v:7: expected a net name in .A(), found '1'b0'"),
            (CHAIN.replace("  output y;\n", ""), "chain.v:2: port y has no input or output declaration"),
            (CHAIN.replace("  wire n1;", "  input n1;"), "chain.v:5: n1 is declared input but is not in the port list"),
            (CHAIN.replace("  wire n1;", "  wire n1, n1;"), "chain.v:5: wire n1 is already declared at line 5"),
            (CHAIN.replace("(a, y)", "(input a, y)"), "chain.v:2: port declaration 'input' in the module header"),
            (CHAIN.replace("u2 (\n", "u2 \n"), "chain.v:9: expected '(' after instance u2, found '.'"),
            (format!("{CHAIN}/* trailing"), "chain.v:13: comment /* is never closed"),
            (CHAIN.replace("module chain", "modul chain"), "chain.v:2: expected module, found 'modul'"),
        ] {
            let error = refusal(&text);
            assert!(error.contains(expected), "expected '{expected}' in: {error}");
        }
    }

    #[test]
    fn a_missing_file_is_named() {
        let error = format!("{:#}", read_design(Path::new("nowhere/chain.v")).unwrap_err());
        assert!(error.contains("nowhere/chain.v"), "{error}");
    }
}
