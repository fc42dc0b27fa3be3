// Liberty reader

use anyhow::{Context, Result, anyhow, bail};
use crate::memory::OncePerKey;
use std::borrow::Cow;
use std::fmt;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::sync::Arc;

/// `name : value ;`
#[derive(Debug, Clone, PartialEq)]
pub struct SimpleAttr {
    pub name: String,
    /// The value as written, without quotes when it was quoted.
    pub value: String,
    pub quoted: bool,
    pub line: usize,
}

/// `name (a, b, ...) ;`
#[derive(Debug, Clone, PartialEq)]
pub struct ComplexAttr {
    pub name: String,
    /// Each argument as written, without quotes when it was quoted.
    pub args: Vec<String>,
    pub line: usize,
}

/// `kind (args) { ... }`
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    /// The group type, e.g. `cell`, `pin`, `timing`.
    pub kind: String,
    /// The group's arguments, e.g. the cell name; may be empty (`timing ()`).
    pub args: Vec<String>,
    /// Line of the group's opening.
    pub line: usize,
    /// The file the group was read from (for error messages).
    pub file: Arc<Path>,
    pub simple: Vec<SimpleAttr>,
    pub complex: Vec<ComplexAttr>,
    pub groups: Vec<Group>,
}

impl fmt::Display for Group {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} ({})", self.kind, self.args.join(", "))
    }
}

impl Group {
    /// `FILE:LINE` of this group's opening.
    pub fn at(&self) -> String {
        format!("{}:{}", self.file.display(), self.line)
    }

    /// First argument, if any.
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(String::as_str)
    }

    /// Child groups of the given type.
    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    /// The child group of type `kind` whose first argument is `arg0`.
    /// More than one such group is an error.
    pub fn find_group(&self, kind: &str, arg0: &str) -> Result<Option<&Group>> {
        let mut found: Option<&Group> = None;
        for g in self.groups.iter().filter(|g| g.kind == kind) {
            if g.name() == Some(arg0) {
                if let Some(first) = found {
                    bail!(
                        "{}: {} appears twice in {} (first at line {})",
                        g.at(),
                        g,
                        self,
                        first.line
                    );
                }
                found = Some(g);
            }
        }
        Ok(found)
    }

    /// Like [`Group::find_group`] but absence is an error.
    pub fn group(&self, kind: &str, arg0: &str) -> Result<&Group> {
        self.find_group(kind, arg0)?
            .ok_or_else(|| anyhow!("{}: {} has no group {} ({})", self.at(), self, kind, arg0))
    }

    /// The simple attribute `name`, if present. Two of the same name is an error.
    pub fn simple_attr(&self, name: &str) -> Result<Option<&SimpleAttr>> {
        let mut found: Option<&SimpleAttr> = None;
        for a in self.simple.iter().filter(|a| a.name == name) {
            if let Some(first) = found {
                bail!(
                    "{}:{}: attribute {} appears twice in {} (first at line {})",
                    self.file.display(),
                    a.line,
                    name,
                    self,
                    first.line
                );
            }
            found = Some(a);
        }
        Ok(found)
    }

    /// A simple attribute's value as a string; absence is an error.
    pub fn attr_str(&self, name: &str) -> Result<&str> {
        match self.simple_attr(name)? {
            Some(a) => Ok(&a.value),
            None => bail!("{}: {} has no attribute {}", self.at(), self, name),
        }
    }

    /// A simple attribute's value as a number, or `None` when the attribute
    /// is absent. A value that is present but not a number is an error.
    pub fn attr_f64_opt(&self, name: &str) -> Result<Option<f64>> {
        match self.simple_attr(name)? {
            None => Ok(None),
            Some(a) => parse_f64(&a.value).map(Some).ok_or_else(|| {
                anyhow!(
                    "{}:{}: attribute {} of {} is not a number: {:?}",
                    self.file.display(),
                    a.line,
                    name,
                    self,
                    a.value
                )
            }),
        }
    }

    /// A simple attribute's value as a number; absence is an error.
    pub fn attr_f64(&self, name: &str) -> Result<f64> {
        self.attr_f64_opt(name)?
            .ok_or_else(|| anyhow!("{}: {} has no attribute {}", self.at(), self, name))
    }

    /// The complex attribute `name`, if present. Two of the same name is an error.
    pub fn complex_attr(&self, name: &str) -> Result<Option<&ComplexAttr>> {
        let mut found: Option<&ComplexAttr> = None;
        for a in self.complex.iter().filter(|a| a.name == name) {
            if let Some(first) = found {
                bail!(
                    "{}:{}: attribute {} appears twice in {} (first at line {})",
                    self.file.display(),
                    a.line,
                    name,
                    self,
                    first.line
                );
            }
            found = Some(a);
        }
        Ok(found)
    }

    /// All complex attributes of that name (e.g. `voltage_map`).
    pub fn complex_all<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a ComplexAttr> + 'a {
        self.complex.iter().filter(move |a| a.name == name)
    }

    fn need_complex(&self, name: &str) -> Result<&ComplexAttr> {
        self.complex_attr(name)?
            .ok_or_else(|| anyhow!("{}: {} has no attribute {}", self.at(), self, name))
    }

    /// A complex attribute's numbers, all arguments flattened:
    /// `index_1 ("5, 10, 20")` gives `[5, 10, 20]`.
    pub fn numbers(&self, name: &str) -> Result<Vec<f64>> {
        let a = self.need_complex(name)?;
        let mut out = Vec::new();
        for arg in &a.args {
            out.extend(self.split_numbers(a, arg)?);
        }
        Ok(out)
    }

    /// A complex attribute's numbers, one row per argument:
    /// `values ("1, 2", "3, 4")` gives `[[1, 2], [3, 4]]`.
    pub fn number_rows(&self, name: &str) -> Result<Vec<Vec<f64>>> {
        let a = self.need_complex(name)?;
        a.args.iter().map(|arg| self.split_numbers(a, arg)).collect()
    }

    fn split_numbers(&self, a: &ComplexAttr, arg: &str) -> Result<Vec<f64>> {
        let mut out = Vec::new();
        for piece in arg.split(|c: char| c == ',' || c.is_ascii_whitespace()) {
            if piece.is_empty() {
                continue;
            }
            match parse_f64(piece) {
                Some(v) => out.push(v),
                None => bail!(
                    "{}:{}: attribute {} of {} holds a value that is not a number: {:?}",
                    self.file.display(),
                    a.line,
                    a.name,
                    self,
                    piece
                ),
            }
        }
        if out.is_empty() {
            bail!(
                "{}:{}: attribute {} of {} holds an empty list",
                self.file.display(),
                a.line,
                a.name,
                self
            );
        }
        Ok(out)
    }

    /// Every group below this one (depth first, not including `self`).
    pub fn descendants(&self) -> Vec<&Group> {
        let mut out = Vec::new();
        let mut stack: Vec<&Group> = self.groups.iter().rev().collect();
        while let Some(g) = stack.pop() {
            out.push(g);
            stack.extend(g.groups.iter().rev());
        }
        out
    }
}

/// Parses a number as Liberty writes it; `None` when it is not one.
/// Non-finite results (`inf`, `nan`) are refused.
pub fn parse_f64(s: &str) -> Option<f64> {
    let v: f64 = s.trim().parse().ok()?;
    if v.is_finite() { Some(v) } else { None }
}

// ---------------------------------------------------------------------------
// Reading files

/// Reads a Liberty file, decompressing it when its name ends in `.gz`.
pub fn read_text(path: &Path) -> Result<String> {
    let bytes =
        std::fs::read(path).with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    let bytes = if path.extension().is_some_and(|e| e == "gz") {
        let mut out = Vec::with_capacity(bytes.len() * 6);
        flate2::read::GzDecoder::new(&bytes[..])
            .read_to_end(&mut out)
            .with_context(|| format!("{}: cannot decompress (gzip)", path.display()))?;
        out
    } else {
        bytes
    };
    String::from_utf8(bytes).map_err(|e| {
        let upto = &e.as_bytes()[..e.utf8_error().valid_up_to()];
        let line = 1 + upto.iter().filter(|&&b| b == b'\n').count();
        anyhow!("{}:{}: not UTF-8 text", path.display(), line)
    })
}

/// Reads and parses a Liberty file (`.lib` or `.lib.gz`).
pub fn read_file(path: &Path) -> Result<Group> {
    let text = read_text(path)?;
    parse_str(&text, path)
}

/// Like [`read_file`], but each path is parsed once for the life of the
/// process; later calls share the tree. Failures are not cached.
pub fn read_file_cached(path: &Path) -> Result<Arc<Group>> {
    static TREES: OncePerKey<PathBuf, Arc<Group>> = OncePerKey::new();
    TREES.get_or_make(path.to_path_buf(), || Ok(Arc::new(read_file(path)?)))
}

// ---------------------------------------------------------------------------
// Lexer

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Word,
    Str,
    LBrace,
    RBrace,
    LParen,
    RParen,
    Colon,
    Semi,
    Comma,
    Eof,
}

#[derive(Debug)]
struct Tok<'a> {
    kind: Kind,
    text: Cow<'a, str>,
    line: usize,
    /// An unescaped newline lies between the previous token and this one.
    nl_before: bool,
}

impl Tok<'_> {
    fn describe(&self) -> String {
        match self.kind {
            Kind::Word => format!("'{}'", self.text),
            Kind::Str => format!("string \"{}\"", shorten(&self.text)),
            Kind::LBrace => "'{'".into(),
            Kind::RBrace => "'}'".into(),
            Kind::LParen => "'('".into(),
            Kind::RParen => "')'".into(),
            Kind::Colon => "':'".into(),
            Kind::Semi => "';'".into(),
            Kind::Comma => "','".into(),
            Kind::Eof => "end of file".into(),
        }
    }
}

fn shorten(s: &str) -> String {
    if s.chars().count() > 40 {
        let head: String = s.chars().take(40).collect();
        format!("{head}...")
    } else {
        s.to_string()
    }
}

fn is_word_byte(b: u8) -> bool {
    !matches!(
        b,
        b' ' | b'\t' | b'\r' | b'\n' | b'{' | b'}' | b'(' | b')' | b':' | b';' | b',' | b'"' | b'\\'
    )
}

fn lex<'a>(src: &'a str, file: &Path) -> Result<Vec<Tok<'a>>> {
    let b = src.as_bytes();
    let n = b.len();
    let mut i = 0usize;
    let mut line = 1usize;
    let mut nl = true;
    let mut toks: Vec<Tok<'a>> = Vec::with_capacity(n / 8);
    let err = |line: usize, msg: String| anyhow!("{}:{}: {}", file.display(), line, msg);
    while i < n {
        let c = b[i];
        match c {
            b'\n' => {
                line += 1;
                nl = true;
                i += 1;
            }
            b' ' | b'\t' | b'\r' | 0x0c => i += 1,
            b'\\' => {
                // Line continuation: backslash, optional blanks, newline.
                let mut j = i + 1;
                while j < n && matches!(b[j], b' ' | b'\t' | b'\r') {
                    j += 1;
                }
                if j < n && b[j] == b'\n' {
                    line += 1;
                    i = j + 1;
                } else if j >= n {
                    i = j;
                } else {
                    return Err(err(line, "stray '\\' (not at the end of a line)".into()));
                }
            }
            b'/' if i + 1 < n && b[i + 1] == b'*' => {
                let start = line;
                let mut j = i + 2;
                loop {
                    if j + 1 >= n {
                        return Err(err(start, "comment '/*' is never closed".into()));
                    }
                    if b[j] == b'*' && b[j + 1] == b'/' {
                        break;
                    }
                    if b[j] == b'\n' {
                        line += 1;
                        nl = true;
                    }
                    j += 1;
                }
                i = j + 2;
            }
            b'"' => {
                let start = line;
                let mut j = i + 1;
                let mut owned: Option<String> = None;
                let mut seg = j;
                loop {
                    if j >= n {
                        return Err(err(start, "string is never closed (missing '\"')".into()));
                    }
                    match b[j] {
                        b'"' => break,
                        b'\n' => {
                            return Err(err(start, "string is not closed on its line (missing '\"')".into()));
                        }
                        b'\\' => {
                            // Continuation inside a string: drop backslash + newline.
                            let mut k = j + 1;
                            while k < n && matches!(b[k], b' ' | b'\t' | b'\r') {
                                k += 1;
                            }
                            if k < n && b[k] == b'\n' {
                                let o = owned.get_or_insert_with(String::new);
                                o.push_str(&src[seg..j]);
                                line += 1;
                                j = k + 1;
                                seg = j;
                            } else {
                                j += 1;
                            }
                        }
                        _ => j += 1,
                    }
                }
                let text = match owned {
                    Some(mut o) => {
                        o.push_str(&src[seg..j]);
                        Cow::Owned(o)
                    }
                    None => Cow::Borrowed(&src[i + 1..j]),
                };
                toks.push(Tok { kind: Kind::Str, text, line: start, nl_before: nl });
                nl = false;
                i = j + 1;
            }
            _ => {
                let kind = match c {
                    b'{' => Some(Kind::LBrace),
                    b'}' => Some(Kind::RBrace),
                    b'(' => Some(Kind::LParen),
                    b')' => Some(Kind::RParen),
                    b':' => Some(Kind::Colon),
                    b';' => Some(Kind::Semi),
                    b',' => Some(Kind::Comma),
                    _ => None,
                };
                if let Some(kind) = kind {
                    toks.push(Tok { kind, text: Cow::Borrowed(&src[i..i + 1]), line, nl_before: nl });
                    nl = false;
                    i += 1;
                    continue;
                }
                let mut j = i;
                while j < n && is_word_byte(b[j]) && !(b[j] == b'/' && j + 1 < n && b[j + 1] == b'*') {
                    j += 1;
                }
                if j == i {
                    return Err(err(line, format!("unexpected character {:?}", c as char)));
                }
                toks.push(Tok { kind: Kind::Word, text: Cow::Borrowed(&src[i..j]), line, nl_before: nl });
                nl = false;
                i = j;
            }
        }
    }
    // End of file is reported on the last line of the text, not the empty
    // line after its final newline.
    let last = if src.ends_with('\n') && line > 1 { line - 1 } else { line };
    toks.push(Tok { kind: Kind::Eof, text: Cow::Borrowed(""), line: last, nl_before: true });
    Ok(toks)
}

// ---------------------------------------------------------------------------
// Parser

/// `" at line N"` when the offending token is on another line than the error.
fn at_line(found: usize, err: usize) -> String {
    if found == err { String::new() } else { format!(" at line {found}") }
}

struct Parser<'a, 't> {
    toks: &'t [Tok<'a>],
    pos: usize,
    file: Arc<Path>,
}

impl<'a, 't> Parser<'a, 't> {
    fn peek(&self) -> &'t Tok<'a> {
        &self.toks[self.pos]
    }
    fn next(&mut self) -> &'t Tok<'a> {
        let t = &self.toks[self.pos];
        if t.kind != Kind::Eof {
            self.pos += 1;
        }
        t
    }
    fn err(&self, line: usize, msg: String) -> anyhow::Error {
        anyhow!("{}:{}: {}", self.file.display(), line, msg)
    }

    /// Parses statements into `g` until `}` (when `open` is Some) or end of file.
    fn body(&mut self, g: &mut Group, open: Option<(usize, &str)>) -> Result<()> {
        loop {
            let t = self.next();
            match t.kind {
                Kind::RBrace if open.is_some() => return Ok(()),
                Kind::Eof => {
                    return match open {
                        Some((l, what)) => Err(self.err(
                            t.line,
                            format!("unexpected end of file: group {what} opened at line {l} is not closed (missing '}}')"),
                        )),
                        None => Ok(()),
                    };
                }
                Kind::Word => self.statement(g, t)?,
                _ => {
                    return Err(self.err(
                        t.line,
                        format!("expected an attribute or group name, found {}", t.describe()),
                    ));
                }
            }
        }
    }

    fn value(&mut self, what: &str) -> Result<(String, bool, usize)> {
        let t = self.next();
        match t.kind {
            Kind::Word => Ok((t.text.to_string(), false, t.line)),
            Kind::Str => Ok((t.text.to_string(), true, t.line)),
            _ => Err(self.err(t.line, format!("expected a value for {what}, found {}", t.describe()))),
        }
    }

    fn statement(&mut self, g: &mut Group, name: &'t Tok<'a>) -> Result<()> {
        let t = self.next();
        match t.kind {
            Kind::Colon => {
                let (value, quoted, vline) = self.value(&format!("'{}'", name.text))?;
                let after = self.peek();
                match after.kind {
                    Kind::Semi => {
                        self.next();
                    }
                    // The shipped INVBUF files end `area` by its line alone, so a line end closes a simple attribute.
                    _ if after.nl_before => {}
                    Kind::RBrace => {}
                    _ => {
                        return Err(self.err(
                            vline,
                            format!(
                                "expected ';' after attribute '{}', found {}{}",
                                name.text,
                                after.describe(),
                                at_line(after.line, vline)
                            ),
                        ));
                    }
                }
                g.simple.push(SimpleAttr { name: name.text.to_string(), value, quoted, line: name.line });
                Ok(())
            }
            Kind::LParen => {
                let (args, close_line) = self.args(&name.text)?;
                let after = self.next();
                match after.kind {
                    Kind::Semi => {
                        g.complex.push(ComplexAttr { name: name.text.to_string(), args, line: name.line });
                        Ok(())
                    }
                    Kind::LBrace => {
                        let mut child = Group {
                            kind: name.text.to_string(),
                            args,
                            line: name.line,
                            file: self.file.clone(),
                            simple: Vec::new(),
                            complex: Vec::new(),
                            groups: Vec::new(),
                        };
                        let what = child.to_string();
                        self.body(&mut child, Some((name.line, &what)))?;
                        g.groups.push(child);
                        Ok(())
                    }
                    _ => Err(self.err(
                        close_line,
                        format!(
                            "expected ';' or '{{' after '{} (...)', found {}{}",
                            name.text,
                            after.describe(),
                            at_line(after.line, close_line)
                        ),
                    )),
                }
            }
            _ => Err(self.err(
                t.line,
                format!("expected ':' or '(' after '{}', found {}", name.text, t.describe()),
            )),
        }
    }

    /// Arguments after '(' up to and including ')', and the line of ')'.
    fn args(&mut self, name: &str) -> Result<(Vec<String>, usize)> {
        let mut args = Vec::new();
        if self.peek().kind == Kind::RParen {
            let t = self.next();
            return Ok((args, t.line));
        }
        loop {
            let (v, _, _) = self.value(&format!("'{name} (...)'"))?;
            args.push(v);
            let t = self.next();
            match t.kind {
                Kind::Comma => continue,
                Kind::RParen => return Ok((args, t.line)),
                _ => {
                    return Err(self.err(
                        t.line,
                        format!("expected ',' or ')' in '{name} (...)', found {}", t.describe()),
                    ));
                }
            }
        }
    }
}

/// Parses Liberty text. `file` is only used in error messages and stored in
/// the groups. The text must hold exactly one top-level group (the library).
pub fn parse_str(text: &str, file: &Path) -> Result<Group> {
    let toks = lex(text, file)?;
    let file: Arc<Path> = Arc::from(file);
    let mut p = Parser { toks: &toks, pos: 0, file: file.clone() };
    let mut top = Group {
        kind: String::new(),
        args: Vec::new(),
        line: 0,
        file: file.clone(),
        simple: Vec::new(),
        complex: Vec::new(),
        groups: Vec::new(),
    };
    p.body(&mut top, None)?;
    if let Some(a) = top.simple.first() {
        bail!("{}:{}: attribute '{}' outside of any group", file.display(), a.line, a.name);
    }
    if let Some(a) = top.complex.first() {
        bail!("{}:{}: attribute '{}' outside of any group", file.display(), a.line, a.name);
    }
    match top.groups.len() {
        0 => bail!("{}:1: no group found (empty Liberty file)", file.display()),
        1 => Ok(top.groups.pop().expect("one group")),
        _ => bail!(
            "{}:{}: a second top-level group {} after {} (a Liberty file holds one library)",
            file.display(),
            top.groups[1].line,
            top.groups[1],
            top.groups[0]
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn p(s: &str) -> Result<Group> {
        parse_str(s, Path::new("t.lib"))
    }

    #[test]
    fn parses_groups_and_attributes() {
        let g = p("/* c */ library (x) {\n a : 1 ;\n b : \"s t\";\n c (1,ff);\n \
                   idx (\"5, 10, \\\n 20\");\n v ( \\\n \"1, 2\", \\\n \"3, 4\" \\\n );\n \
                   cell (Y) { area : 2.5\n pin (A) { } }\n }")
            .unwrap();
        assert_eq!(g.kind, "library");
        assert_eq!(g.attr_f64("a").unwrap(), 1.0);
        assert_eq!(g.attr_str("b").unwrap(), "s t");
        assert_eq!(g.complex_attr("c").unwrap().unwrap().args, vec!["1", "ff"]);
        assert_eq!(g.numbers("idx").unwrap(), vec![5.0, 10.0, 20.0]);
        assert_eq!(g.number_rows("v").unwrap(), vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        let c = g.group("cell", "Y").unwrap();
        assert_eq!(c.attr_f64("area").unwrap(), 2.5);
        assert_eq!(c.line, 11);
        assert!(c.find_group("pin", "A").unwrap().is_some());
    }

    #[test]
    fn errors_carry_line() {
        let e = p("library (x) {\n a : 1\n b : 2 c : 3;\n}").unwrap_err().to_string();
        assert!(e.starts_with("t.lib:3: expected ';'"), "{e}");
        let e = p("library (x) {\n g (1) {\n a : 1;\n").unwrap_err().to_string();
        assert!(e.contains("t.lib:3:") && e.contains("opened at line 2"), "{e}");
        let e = p("library (x) {\n i (\"1\")\n j : 2;\n}").unwrap_err().to_string();
        assert!(e.starts_with("t.lib:2: expected ';' or '{'") && e.ends_with("at line 3"), "{e}");
        let e = p("library (x) {\n s : \"abc;\n}").unwrap_err().to_string();
        assert!(e.starts_with("t.lib:2: string"), "{e}");
        let e = p("library (x) {\n a : 1;\n}\n}").unwrap_err().to_string();
        assert!(e.starts_with("t.lib:4:"), "{e}");
    }

    #[test]
    fn bad_numbers_are_errors() {
        let g = p("library (x) {\n a : x1;\n i (\"1, z\");\n}").unwrap();
        assert!(g.attr_f64("a").unwrap_err().to_string().contains("t.lib:2:"));
        assert!(g.numbers("i").unwrap_err().to_string().contains("t.lib:3:"));
        assert!(g.attr_f64_opt("missing").unwrap().is_none());
        assert!(g.attr_f64("missing").is_err());
    }
}
