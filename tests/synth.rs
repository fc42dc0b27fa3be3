// Yosys mapping check

use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> String {
    root().join("tests/cases/synth").join(name).display().to_string()
}

struct Mapping {
    passed: bool,
    output: String,
    out: PathBuf,
}

/// Run `synth/map.sh` with its run folders under `build/test-runs/synth/TEST`.
fn map(test: &str, args: &[&str], yosys: Option<&str>) -> Mapping {
    map_with(test, args, &yosys.map(|yosys| vec![("YOSYS", yosys)]).unwrap_or_default())
}

/// As `map`, with extra environment for the script.
fn map_with(test: &str, args: &[&str], env: &[(&str, &str)]) -> Mapping {
    let out = root().join("build/test-runs/synth").join(test);
    let mut command = Command::new("bash");
    command.arg(root().join("synth/map.sh")).arg("--out").arg(&out).args(args);
    command.envs(env.iter().copied());
    eprintln!("{test}: synth/map.sh {}", args.join(" "));
    let result = command.output().expect("bash must start");
    let output = format!("{}{}", String::from_utf8_lossy(&result.stdout), String::from_utf8_lossy(&result.stderr));
    eprintln!("{test}: exit {:?}\n{output}", result.status.code());
    Mapping { passed: result.status.success(), output, out }
}

fn assert_fails(mapping: &Mapping, reason: &str) {
    assert!(!mapping.passed, "the mapping must fail:\n{}", mapping.output);
    assert!(mapping.output.contains(reason), "expected {reason:?} in:\n{}", mapping.output);
}

#[test]
fn three_kinds_map_the_adder() {
    let mapping = map("three_kinds", &[&case("three_kinds.lib")], None);
    assert!(mapping.passed, "{}", mapping.output);
    assert!(mapping.output.contains("three_kinds: "), "{}", mapping.output);
    assert!(mapping.output.contains("NAND2xp33_ASAP7_75t_R"), "{}", mapping.output);

    // Read the instances of the written netlist
    let netlist = std::fs::read_to_string(mapping.out.join("three_kinds/mapped.v")).expect("mapped netlist");
    assert!(netlist.contains("module adder4("), "{netlist}");
    let types: Vec<&str> = netlist
        .lines()
        .filter(|line| line.starts_with("  ") && line.trim_end().ends_with('('))
        .filter_map(|line| line.split_whitespace().next())
        .collect();
    eprintln!("three_kinds: {} instances in mapped.v", types.len());
    for name in &types {
        assert!(["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"].contains(name), "{name} in:\n{netlist}");
    }
    assert!(mapping.output.contains(&format!("three_kinds: {} cells", types.len())), "{}", mapping.output);
}

#[test]
fn two_kinds_are_refused_by_abc() {
    let mapping = map("two_kinds", &[&case("two_kinds.lib")], None);
    assert_fails(&mapping, "two_kinds.lib: yosys exited");
    assert!(mapping.output.contains("Library with only 2 cell classes cannot be used"), "{}", mapping.output);
}

#[test]
fn default_cells_without_buffer_fail() {
    let mapping = map("no_buffer", &[&case("no_buffer.lib")], None);
    assert_fails(&mapping, "no_buffer.lib: yosys exited");
    assert!(mapping.output.contains("ABC failed"), "{}", mapping.output);
}

#[test]
fn six_kinds_without_inverter_and_nand_fail() {
    let mapping = map("six_kinds", &[&case("six_kinds.lib")], None);
    assert_fails(&mapping, "six_kinds.lib: yosys exited");
    assert!(mapping.output.contains("ABC failed"), "{}", mapping.output);
}

#[test]
fn missing_liberty_fails_after_the_others() {
    let missing = case("absent.lib");
    assert!(!PathBuf::from(&missing).exists(), "{missing} must not exist");
    let mapping = map("missing", &[&case("three_kinds.lib"), &missing], None);
    assert_fails(&mapping, "absent.lib: Liberty file is missing or unreadable");
    assert!(mapping.output.contains("three_kinds: "), "{}", mapping.output);
    assert!(mapping.output.contains("1 of 2 libraries failed"), "{}", mapping.output);
}

#[test]
fn truncated_liberty_fails() {
    let mapping = map("truncated", &[&case("truncated.lib")], None);
    assert_fails(&mapping, "Syntax error in liberty file");
}

#[test]
fn liberty_without_cells_fails() {
    let mapping = map("no_cells", &[&case("no_cells.lib")], None);
    assert_fails(&mapping, "no_cells.lib: no cell group found");
}

#[test]
fn foreign_cell_fails() {
    let design = case("foreign_cell.v");
    let mapping = map("foreign_cell", &["--design", &design, &case("three_kinds.lib")], None);
    assert_fails(&mapping, "cells not in the library remain (HOLD_CELL 1)");
}

#[test]
fn unmapped_flip_flop_fails() {
    let design = case("register.v");
    let mapping = map("register", &["--design", &design, &case("three_kinds.lib")], None);
    assert_fails(&mapping, "cells not in the library remain ($_DFF_P_ 1)");
}

#[test]
fn missing_yosys_fails() {
    let absent = root().join("build/test-runs/synth/missing_yosys/yosys");
    let mapping = map("missing_yosys", &[&case("three_kinds.lib")], Some(&absent.display().to_string()));
    assert_fails(&mapping, "yosys not found");
}

#[test]
fn hung_yosys_fails_at_the_limit() {
    // a stand-in for yosys that runs one second past the limit
    let dir = root().join("build/test-runs/synth/hung_yosys_stub");
    std::fs::create_dir_all(&dir).unwrap();
    let stub = dir.join("yosys");
    std::fs::write(&stub, "#!/bin/sh\nsleep 2\n").unwrap();
    Command::new("chmod").arg("+x").arg(&stub).status().unwrap();

    let stub = stub.display().to_string();
    let mapping = map_with("hung_yosys", &[&case("three_kinds.lib")], &[("YOSYS", &stub), ("MAP_YOSYS_LIMIT", "1")]);
    assert_fails(&mapping, "did not finish within 1 s");
}
