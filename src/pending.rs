// Pending list and its accuracy gates

use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeSet;
use std::fmt;
use std::path::Path;

/// A key of the pending list, NAME:CHECK or NAME:CHECK:ITEM, where `*` stands for any one part.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Key {
    parts: Vec<String>,
}

impl Key {
    pub fn parse(text: &str) -> Result<Key> {
        let parts: Vec<String> = text.split(':').map(str::to_string).collect();
        if !(2..=3).contains(&parts.len()) {
            bail!("key `{text}` is not NAME:CHECK or NAME:CHECK:ITEM");
        }
        if parts.iter().any(|part| part.is_empty() || part.chars().any(char::is_whitespace)) {
            bail!("key `{text}` has an empty part or a part with a space");
        }
        Ok(Key { parts })
    }

    pub fn parts(&self) -> &[String] {
        &self.parts
    }

    /// Whether a row's key stands under this gate key, part by part, with the row holding at least
    /// as many parts. A `*` in the row matches as well as one in the gate, because such a row
    /// waives the gate's NAME or ITEM among all others.
    pub fn covers(&self, row: &Key) -> bool {
        row.parts.len() >= self.parts.len() && self.parts.iter().zip(&row.parts).all(|(gate, part)| gate == "*" || part == "*" || gate == part)
    }
}

impl fmt::Display for Key {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.parts.join(":"))
    }
}

/// One row of the pending list.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: Key,
    pub reason: String,
    /// Line in the file, from 1
    pub line: usize,
}

/// Rows of the pending list; a garbled row is an error that names the file and line.
pub fn read_pending(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the pending list {}", path.display()))?;
    parse_pending(&text, &path.display().to_string())
}

/// Rows of a pending list's text, read from `source` for the messages.
pub fn parse_pending(text: &str, source: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }

        // split the key from its reason
        let (key, reason) = match trimmed.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (trimmed, ""),
        };
        let key = Key::parse(key).map_err(|error| anyhow!("{source}:{number}: {error}"))?;
        if reason.is_empty() {
            bail!("{source}:{number}: row {key} has no reason");
        }
        rows.push(Row { key, reason: reason.to_string(), line: number });
    }
    Ok(rows)
}

/// What a `cargo test` log shows.
#[derive(Debug, Clone, Default)]
pub struct TestLog {
    /// Tests that passed and never failed, as FILE_STEM::TEST or lib::TEST
    pub passed: BTreeSet<String>,
    /// Every `test NAME ... OUTCOME` line, whatever its outcome or target
    pub tests: usize,
}

pub fn read_test_log(path: &Path) -> Result<TestLog> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the test log {}", path.display()))?;
    parse_test_log(&text, &path.display().to_string())
}

/// Tests of a `cargo test` log, read from `source` for the messages. A log with no `Running`
/// line or no test line is an error, so that a check that read nothing cannot pass.
pub fn parse_test_log(text: &str, source: &str) -> Result<TestLog> {
    let mut log = TestLog::default();
    let mut running = 0;
    let mut target: Option<String> = None;
    let mut failed = BTreeSet::new();
    for line in text.lines() {
        let line = line.trim_end();
        let bare = line.trim_start();

        // follow the test binary that is running
        if let Some(rest) = bare.strip_prefix("Running ") {
            running += 1;
            target = target_name(rest);
            continue;
        }
        if bare.starts_with("Doc-tests ") {
            target = None;
            continue;
        }

        // count each test line and keep the named ones that passed
        let Some((name, outcome)) = line.strip_prefix("test ").and_then(|rest| rest.split_once(" ... ")) else {
            continue;
        };
        log.tests += 1;
        let Some(target) = &target else {
            continue;
        };
        let full = format!("{target}::{name}");
        if outcome == "ok" {
            log.passed.insert(full);
        } else if outcome.starts_with("FAILED") {
            failed.insert(full);
        }
    }

    if running == 0 {
        bail!("{source} holds no `Running` line of cargo test, so it is no test log");
    }
    if log.tests == 0 {
        bail!("{source} holds no `test NAME ... ok` line or any other test line");
    }
    log.passed.retain(|name| !failed.contains(name));
    Ok(log)
}

/// Name of a test target from the rest of its `Running` line: `lib` for the library's unit
/// tests and the file stem for an integration test. Other targets (the binary's unit tests,
/// benches) get none, and their tests cannot stand in.
fn target_name(rest: &str) -> Option<String> {
    let (path, _) = rest.strip_suffix(')')?.split_once(" (")?;
    if let Some(path) = path.strip_prefix("unittests ") {
        return (path == "src/lib.rs").then(|| "lib".to_string());
    }
    let file = path.strip_prefix("tests/")?;
    let stem = file.strip_suffix("/main.rs").or_else(|| file.strip_suffix(".rs"))?;
    (!stem.is_empty() && !stem.contains('/')).then(|| stem.to_string())
}

/// The FILE_STEM::TEST tokens of a reason, in order and without repeats.
pub fn named_tests(reason: &str) -> Vec<String> {
    let mut names: Vec<String> = Vec::new();
    for word in reason.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == ':' || c == '-')) {
        let word = word.trim_matches(|c: char| c == ':' || c == '-');
        let parts: Vec<&str> = word.split("::").collect();
        if parts.len() >= 2 && parts.iter().all(|part| !part.is_empty() && !part.contains(':')) && !names.iter().any(|name| name == word) {
            names.push(word.to_string());
        }
    }
    names
}

#[derive(Debug, Clone, PartialEq)]
pub enum Verdict {
    /// A `tool:` row whose stand-in tests all passed
    Tool(Vec<String>),
    /// A row whose reason does not start with `tool:`
    Plain,
    /// A `tool:` row that names no FILE_STEM::TEST
    NoTest,
    /// A `tool:` row with stand-in tests that did not pass (absent, failed or ignored)
    NotPassed(Vec<String>),
}

impl Verdict {
    pub fn passes(&self) -> bool {
        matches!(self, Verdict::Tool(_))
    }
}

impl fmt::Display for Verdict {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Verdict::Tool(tests) => write!(f, "pass: tool row, its stand-in {} passed", tests.join(", ")),
            Verdict::Plain => write!(f, "FAIL: plain row; under an accuracy gate only a `tool:` row with a passing stand-in test may stand"),
            Verdict::NoTest => write!(f, "FAIL: tool row that names no stand-in test as FILE_STEM::TEST"),
            Verdict::NotPassed(tests) => write!(f, "FAIL: tool row whose stand-in {} did not pass in the test log", tests.join(", ")),
        }
    }
}

/// A row that stands under one or more gates, and its verdict.
#[derive(Debug, Clone)]
pub struct Judgement {
    pub row: Row,
    pub gates: Vec<Key>,
    pub verdict: Verdict,
}

impl Judgement {
    pub fn passes(&self) -> bool {
        self.verdict.passes()
    }
}

impl fmt::Display for Judgement {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let gates: Vec<String> = self.gates.iter().map(Key::to_string).collect();
        write!(f, "line {}: {} (under {}): {}", self.row.line, self.row.key, gates.join(", "), self.verdict)
    }
}

/// Judge every row that stands under a gate, in file order. A row passes only as a `tool:` row
/// whose reason names stand-in tests as FILE_STEM::TEST, every one of which passed in the log.
pub fn check(rows: &[Row], gates: &[Key], log: &TestLog) -> Result<Vec<Judgement>> {
    if gates.is_empty() {
        bail!("no gate key given; with none every row would pass");
    }
    let mut judgements = Vec::new();
    for row in rows {
        let under: Vec<Key> = gates.iter().filter(|gate| gate.covers(&row.key)).cloned().collect();
        if under.is_empty() {
            continue;
        }
        let verdict = if !row.reason.starts_with("tool:") {
            Verdict::Plain
        } else {
            let tests = named_tests(&row.reason);
            let missing: Vec<String> = tests.iter().filter(|test| !log.passed.contains(*test)).cloned().collect();
            if tests.is_empty() {
                Verdict::NoTest
            } else if !missing.is_empty() {
                Verdict::NotPassed(missing)
            } else {
                Verdict::Tool(tests)
            }
        };
        judgements.push(Judgement { row: row.clone(), gates: under, verdict });
    }
    Ok(judgements)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const STAND_IN: &str = "signoff_netlist::hand_deck_matches_cold_liberty";

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending").join(name)
    }

    fn gates(keys: &[&str]) -> Vec<Key> {
        keys.iter().map(|key| Key::parse(key).unwrap()).collect()
    }

    fn accuracy() -> Vec<Key> {
        gates(&["*:arcs", "*:reference", "prong:consumer:timed_paths"])
    }

    fn log() -> TestLog {
        read_test_log(&case("tests.log")).unwrap()
    }

    fn judge(text: &str) -> Vec<Judgement> {
        let rows = parse_pending(text, "pending").unwrap();
        check(&rows, &accuracy(), &log()).unwrap()
    }

    fn failures(judgements: &[Judgement]) -> Vec<(usize, String)> {
        judgements.iter().filter(|judgement| !judgement.passes()).map(|judgement| (judgement.row.line, judgement.row.key.to_string())).collect()
    }

    fn message(error: anyhow::Error) -> String {
        format!("{error:#}")
    }

    #[test]
    fn log_names_passed_tests_by_target() {
        eprintln!("reading the cargo test log case");
        let log = log();
        let passed: Vec<&str> = log.passed.iter().map(String::as_str).collect();
        assert_eq!(passed, ["lib::config::tests::sample_is_read_and_checked", "lib::pending::tests::nested::deep", "recognition::nand2_fight_is_refused", STAND_IN, "synth_cases::maps_adder"]);
        assert_eq!(log.tests, 12);

        let twice = "     Running tests/recognition.rs (a)\ntest ring3_is_refused ... ok\n     Running tests/recognition.rs (b)\ntest ring3_is_refused ... FAILED\n";
        assert!(parse_test_log(twice, "twice.log").unwrap().passed.is_empty());
    }

    #[test]
    fn plain_row_fails_tool_row_with_passed_stand_in_passes() {
        eprintln!("judging a plain row, a true tool row and ungated rows");
        let plain = judge("# comment\n\nasap7:arcs:MAJx2_ASAP7_75t_R/tt_cold/run   not met: the cold corner does not converge\n");
        assert_eq!(failures(&plain), [(3, "asap7:arcs:MAJx2_ASAP7_75t_R/tt_cold/run".to_string())]);
        assert_eq!(plain[0].verdict, Verdict::Plain);

        let tool = judge(&format!("asap7:arcs:MAJx2_ASAP7_75t_R/tt_cold/run   tool: ngspice fails at -40 C; the hand deck in {STAND_IN} stands in\n"));
        assert_eq!(tool.len(), 1);
        assert_eq!(tool[0].verdict, Verdict::Tool(vec![STAND_IN.to_string()]));
        assert!(tool[0].to_string().contains("pass: tool row"), "{}", tool[0]);

        let ungated = judge("prong:report   not built yet: no `prong report`\nsample:faults:drop_side_state   tool: no test named\n");
        assert!(ungated.is_empty(), "{ungated:?}");
    }

    #[test]
    fn tool_rows_without_a_passed_stand_in_fail() {
        eprintln!("judging tool rows that name no test, an absent test, a failed test and an ignored test");
        let judgements = judge(
            "x:arcs:none      tool: the hand deck stands in\n\
             x:arcs:absent    tool: signoff_netlist::no_such_test stands in\n\
             x:arcs:failed    tool: recognition::ring3_is_refused stands in\n\
             x:arcs:ignored   tool: operating_points::maj_cold_pivtol_refused stands in\n\
             x:arcs:partly    tool: signoff_netlist::hand_deck_matches_cold_liberty and recognition::ring3_is_refused stand in\n\
             x:arcs:main      tool: main::tests::parses stands in\n\
             x:arcs:late      not a tool row, though it says tool: signoff_netlist::hand_deck_matches_cold_liberty\n",
        );
        let verdicts: Vec<&Verdict> = judgements.iter().map(|judgement| &judgement.verdict).collect();
        assert_eq!(
            verdicts,
            [
                &Verdict::NoTest,
                &Verdict::NotPassed(vec!["signoff_netlist::no_such_test".to_string()]),
                &Verdict::NotPassed(vec!["recognition::ring3_is_refused".to_string()]),
                &Verdict::NotPassed(vec!["operating_points::maj_cold_pivtol_refused".to_string()]),
                &Verdict::NotPassed(vec!["recognition::ring3_is_refused".to_string()]),
                &Verdict::NotPassed(vec!["main::tests::parses".to_string()]),
                &Verdict::Plain,
            ]
        );
        assert!(judgements[1].to_string().contains("did not pass in the test log"), "{}", judgements[1]);
        assert!(judgements[0].to_string().contains("names no stand-in test"), "{}", judgements[0]);
    }

    #[test]
    fn keys_just_outside_a_gate_are_not_under_it() {
        eprintln!("matching keys against the gates");
        let arcs = Key::parse("*:arcs").unwrap();
        let timed = Key::parse("prong:consumer:timed_paths").unwrap();
        let key = |text: &str| Key::parse(text).unwrap();

        // just inside
        assert!(arcs.covers(&key("sample:arcs")));
        assert!(arcs.covers(&key("asap7:arcs:MAJx2_ASAP7_75t_R/tt_cold/run")));
        assert!(Key::parse("*:reference").unwrap().covers(&key("x:reference:y/z")));
        assert!(timed.covers(&key("prong:consumer:timed_paths")));
        assert!(timed.covers(&key("*:consumer:timed_paths")));
        assert!(timed.covers(&key("prong:consumer:*")));
        assert!(arcs.covers(&key("asap7:*:MAJx2_ASAP7_75t_R")));

        // just outside
        assert!(!arcs.covers(&key("asap7:arcsx:MAJx2_ASAP7_75t_R")));
        assert!(!arcs.covers(&key("asap7:xarcs")));
        assert!(!arcs.covers(&key("asap7:faults:arcs")));
        assert!(!timed.covers(&key("prong:consumer:timed_paths_extra")));
        assert!(!timed.covers(&key("prong:consumer")));
        assert!(!timed.covers(&key("prong:consumers:timed_paths")));
        assert!(!Key::parse("x:arcs:y").unwrap().covers(&key("x:arcs")));

        let judgements = judge("asap7:arcsx:X   plain\nprong:consumer:timed_paths_extra   plain\nprong:consumer   plain\nsample:arcs   plain\nx:reference:y/z   plain\n");
        assert_eq!(failures(&judgements), [(4, "sample:arcs".to_string()), (5, "x:reference:y/z".to_string())]);
    }

    #[test]
    fn every_violation_is_reported_in_either_order() {
        eprintln!("judging two violations in both orders");
        let plain = "prong:consumer:timed_paths   not built yet: no timed paths";
        let tool = "sample:arcs:XOR2xp5   tool: no test named";
        let good = format!("asap7:arcs:MAJx2   tool: {STAND_IN} stands in");
        let forward = judge(&format!("{plain}\n{good}\n{tool}\n"));
        assert_eq!(failures(&forward), [(1, "prong:consumer:timed_paths".to_string()), (3, "sample:arcs:XOR2xp5".to_string())]);
        let backward = judge(&format!("{tool}\n{good}\n{plain}\n"));
        assert_eq!(failures(&backward), [(1, "sample:arcs:XOR2xp5".to_string()), (3, "prong:consumer:timed_paths".to_string())]);
        assert_eq!(forward.len(), 3);
    }

    #[test]
    fn tokens_of_a_reason_are_found() {
        eprintln!("finding FILE_STEM::TEST in reasons");
        assert_eq!(named_tests(&format!("tool: the deck in {STAND_IN} stands in")), [STAND_IN]);
        assert_eq!(named_tests("tool: (`lib::paths::tests::x`, lib::paths::tests::x.) and a::b:"), ["lib::paths::tests::x", "a::b"]);
        assert!(named_tests("tool: as sample:faults:drop_side_state, at xdut.n_10_1 and -40 C").is_empty());
        assert!(named_tests("tool: a:::b and ::c").is_empty());
    }

    #[test]
    fn garbled_and_missing_inputs_fail_with_their_reason() {
        eprintln!("reading garbled and missing pending lists and logs");
        let no_reason = message(parse_pending("sample:arcs   tool: x::y\nasap7:arcs:X\n", "signoff/pending").unwrap_err());
        assert!(no_reason.contains("signoff/pending:2") && no_reason.contains("no reason"), "{no_reason}");
        for (text, line) in [("arcs   one part\n", 1), ("# c\na:b:c:d   four parts\n", 2), ("a::c   empty part\n", 1), (":arcs   empty name\n", 1)] {
            let garbled = message(parse_pending(text, "signoff/pending").unwrap_err());
            assert!(garbled.contains(&format!("signoff/pending:{line}: key")), "{garbled}");
        }
        let garbled = message(read_pending(&case("garbled")).unwrap_err());
        assert!(garbled.contains("garbled:3: key `prong:consumer:timed_paths:extra`"), "{garbled}");

        let missing = message(read_pending(&case("no_such_pending")).unwrap_err());
        assert!(missing.contains("cannot read the pending list") && missing.contains("no_such_pending"), "{missing}");
        let missing = message(read_test_log(&case("no_such.log")).unwrap_err());
        assert!(missing.contains("cannot read the test log") && missing.contains("no_such.log"), "{missing}");

        let no_tests = message(parse_test_log("     Running tests/synth_cases.rs (target/release/deps/synth_cases-1)\n\nrunning 0 tests\n\ntest result: ok. 0 passed; 0 failed\n", "tests.log").unwrap_err());
        assert!(no_tests.contains("tests.log holds no `test NAME ... ok` line"), "{no_tests}");
        let not_a_log = message(parse_test_log("test lib::x ... ok\n", "tests.log").unwrap_err());
        assert!(not_a_log.contains("no `Running` line"), "{not_a_log}");
        assert!(message(parse_test_log("", "tests.log").unwrap_err()).contains("no `Running` line"));

        let no_gates = message(check(&[], &[], &log()).unwrap_err());
        assert!(no_gates.contains("no gate key"), "{no_gates}");
    }
}
