// Inner nets and refused netlists

use anyhow::{Context, Result, anyhow};
use prong::config;
use prong::header::Flavour;
use prong::logic::{Logic, evaluate, recognise};
use prong::netlist::{FlatCell, kit_netlist, read_cell};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/recognition").join(name)
}

fn kit_cell(cell: &str) -> Result<FlatCell> {
    let pdk_root = config::env_path("PDK_ROOT")?;
    let flavour = config::flavour_of(cell)?;
    let path = kit_netlist(&pdk_root, config::flavour_suffix(flavour));
    read_cell(&path, cell).with_context(|| format!("cell {cell}"))
}

/// A cell of a case netlist, its path printed.
fn case_cell(file: &str, name: &str) -> Result<FlatCell> {
    let path = case(file);
    eprintln!("recognition_inner: {}", path.display());
    Ok(read_cell(&path, name)?)
}

/// The message of a recognition that must be refused.
fn refusal(cell: &FlatCell, what: &str) -> String {
    let message = format!("{:#}", recognise(cell).map(|_| ()).expect_err(what));
    eprintln!("  refused: {message}");
    message
}

/// Check Y at A=0 B=0, the vector ahead of the fault.
fn y_high_at_both_low(cell: &FlatCell) -> Result<()> {
    assert_eq!(cell.inputs, ["A", "B"]);
    let clean = vec![("A".to_string(), false), ("B".to_string(), false)];
    let value = evaluate(cell, &clean)?;
    assert_eq!(value[cell.net("Y").unwrap()], Some(true));
    Ok(())
}

fn vector_text(levels: &[(String, bool)]) -> String {
    levels.iter().map(|(name, level)| format!("{name}={}", *level as u8)).collect::<Vec<_>>().join(" ")
}

fn input(levels: &[(String, bool)], name: &str) -> bool {
    levels.iter().find(|(input, _)| input == name).unwrap_or_else(|| panic!("no input {name} in {levels:?}")).1
}

/// Settled level of one net, which must have one.
fn level(cell: &FlatCell, value: &[Option<bool>], net: usize, levels: &[(String, bool)]) -> bool {
    value[net].unwrap_or_else(|| panic!("{}: net {} has no level at {}", cell.name, cell.nets[net], vector_text(levels)))
}

/// Nets that are no port and drive a gate.
fn inner_gate_nets(cell: &FlatCell) -> Vec<usize> {
    (0..cell.nets.len())
        .filter(|&net| !cell.ports.iter().any(|port| port.eq_ignore_ascii_case(&cell.nets[net])))
        .filter(|&net| cell.devices.iter().any(|device| device.gate == net))
        .collect()
}

fn gate_of(cell: &FlatCell, device: &str) -> usize {
    cell.devices.iter().find(|d| d.name == device).unwrap_or_else(|| panic!("{} has no device {device}", cell.name)).gate
}

fn gated_devices(cell: &FlatCell, net: usize) -> String {
    cell.devices.iter().filter(|d| d.gate == net).map(|d| d.name.as_str()).collect::<Vec<_>>().join(" ")
}

/// Check the single inner gate net and Y of a kit cell on every vector against the expected first stage.
fn check_first_stage(cell_name: &str, stage: impl Fn(&[(String, bool)]) -> bool) -> Result<Logic> {
    let cell = kit_cell(cell_name)?;
    let inner = inner_gate_nets(&cell);
    assert_eq!(inner.len(), 1, "{cell_name}: inner gate nets {:?}", inner.iter().map(|&n| &cell.nets[n]).collect::<Vec<_>>());
    let inner = inner[0];
    let y = cell.net("Y").ok_or_else(|| anyhow!("{cell_name} has no net Y"))?;
    eprintln!("  {cell_name}: inner net {} gates {}", cell.nets[inner], gated_devices(&cell, inner));

    let logic = recognise(&cell)?;
    for index in 0..1usize << logic.inputs.len() {
        let levels = logic.vector(index);
        let value = evaluate(&cell, &levels)?;
        let first = level(&cell, &value, inner, &levels);
        let out = level(&cell, &value, y, &levels);
        eprintln!("    {}: inner {} Y {}", vector_text(&levels), first as u8, out as u8);
        assert_eq!(first, stage(&levels), "{cell_name}: inner net at {}", vector_text(&levels));
        assert_eq!(out, !first, "{cell_name}: Y at {}", vector_text(&levels));
        assert_eq!(logic.outputs[0].truth[index], out, "{cell_name}: truth row {index}");
    }
    Ok(logic)
}

#[test]
fn bufx4_inner_net_is_the_inverse_of_a() -> Result<()> {
    eprintln!("recognition_inner: BUFx4 first stage in every flavour");
    for flavour in Flavour::ALL {
        let cell = format!("BUFx4_ASAP7_75t_{}", flavour.tag());
        let logic = check_first_stage(&cell, |levels| !input(levels, "A"))?;
        assert_eq!(logic.outputs[0].function, "A", "{cell}");
        eprintln!("  {cell}: Y = {}", logic.outputs[0].function);
    }
    Ok(())
}

#[test]
fn majx2_inner_net_is_the_inverse_of_the_majority() -> Result<()> {
    eprintln!("recognition_inner: MAJx2 first stage in every flavour");
    for flavour in Flavour::ALL {
        let cell = format!("MAJx2_ASAP7_75t_{}", flavour.tag());
        let majority = |levels: &[(String, bool)]| ["A", "B", "C"].iter().filter(|name| input(levels, name)).count() >= 2;
        let logic = check_first_stage(&cell, |levels| !majority(levels))?;
        assert_eq!(logic.outputs[0].function, "(A * B) + (A * C) + (B * C)", "{cell}");
        eprintln!("  {cell}: Y = {}", logic.outputs[0].function);
    }
    Ok(())
}

#[test]
fn chain_of_three_inverters_settles_stage_by_stage() -> Result<()> {
    let path = case("inv3_chain.sp");
    eprintln!("recognition_inner: {}", path.display());
    let cell = read_cell(&path, "INV3CHAINx1")?;

    // name both inner nets from the devices they gate
    let second = gate_of(&cell, "M0");
    let first = gate_of(&cell, "M2");
    assert_ne!(first, second);
    assert_eq!(inner_gate_nets(&cell).len(), 2);
    let y = cell.net("Y").unwrap();

    // check each stage at both levels of A
    for a in [false, true] {
        let levels = vec![("A".to_string(), a)];
        let value = evaluate(&cell, &levels)?;
        let (one, two, out) =
            (level(&cell, &value, first, &levels), level(&cell, &value, second, &levels), level(&cell, &value, y, &levels));
        eprintln!("  A={}: {} {} {} {} Y {}", a as u8, cell.nets[first], one as u8, cell.nets[second], two as u8, out as u8);
        assert_eq!((one, two, out), (!a, a, !a));
    }
    let logic = recognise(&cell)?;
    assert_eq!(logic.outputs[0].function, "!A");
    Ok(())
}

#[test]
fn ring_of_three_inverters_does_not_settle() -> Result<()> {
    let cell = case_cell("ring3.sp", "RING3x1")?;
    let message = refusal(&cell, "a ring of three inverters was recognised");
    assert!(message.contains("RING3x1: net levels do not settle at A=0"), "{message}");
    Ok(())
}

#[test]
fn kicked_ring_runs_past_the_round_limit() -> Result<()> {
    let cell = case_cell("ring3_kicked.sp", "RING3KICKx1")?;
    eprintln!("  {} nets, so at most {} rounds", cell.nets.len(), cell.nets.len() + 1);
    let message = refusal(&cell, "a ring pulled up by A was recognised");
    assert!(message.contains("RING3KICKx1: net levels do not settle at A=0"), "{message}");
    Ok(())
}

#[test]
fn floating_output_names_the_vector() -> Result<()> {
    let cell = case_cell("nor2_float.sp", "NOR2FLOATx1")?;
    y_high_at_both_low(&cell)?;
    let message = refusal(&cell, "a NOR2 without the B pull-down was recognised");
    assert!(message.contains("NOR2FLOATx1: output Y floats at A=0 B=1"), "{message}");
    Ok(())
}

#[test]
fn floating_inner_net_is_named_with_the_vector() -> Result<()> {
    let cell = case_cell("or2_float.sp", "OR2FLOATx1")?;
    let message = refusal(&cell, "an OR2 with a floating first stage was recognised");
    assert!(message.contains("OR2FLOATx1: output Y has no level at A=0 B=1 because net N_M0_d floats"), "{message}");
    Ok(())
}

#[test]
fn fighting_output_names_the_vector() -> Result<()> {
    let cell = case_cell("nand2_fight.sp", "NAND2FIGHTx1")?;
    y_high_at_both_low(&cell)?;
    let message = refusal(&cell, "a NAND2 with parallel pull-downs was recognised");
    assert!(message.contains("NAND2FIGHTx1: output Y is driven to both rails at A=0 B=1"), "{message}");
    Ok(())
}

#[test]
fn garbled_netlist_names_file_and_cell() -> Result<()> {
    eprintln!("recognition_inner: missing and garbled netlists");
    let refuse = |path: &Path, cell: &str, needles: &[&str]| {
        let message = match read_cell(path, cell) {
            Ok(_) => panic!("{} read as cell {cell}", path.display()),
            Err(error) => format!("{error:#}"),
        };
        eprintln!("  {cell}: {message}");
        for needle in needles {
            assert!(message.contains(needle), "message does not name {needle}: {message}");
        }
    };

    // ask for a cell the file lacks
    let cut = case("garbled_device.sp");
    let cut_name = cut.display().to_string();
    refuse(&cut, "NOCELLx1", &[&cut_name, "no subcircuit named NOCELLx1"]);

    // read a transistor line cut short
    refuse(&cut, "INVCUTx1", &[&format!("{cut_name}:4:"), "INVCUTx1", "transistor line needs"]);

    // read a cell the file ends inside
    let open = case("truncated.sp");
    let open_name = open.display().to_string();
    refuse(&open, "INVOPENx1", &[&open_name, "INVOPENx1 has no .ends"]);

    // read a file that is not there
    let missing = case("absent.sp");
    assert!(!missing.exists());
    let missing_name = missing.display().to_string();
    refuse(&missing, "INVx1", &[&missing_name, "cannot read netlist"]);
    Ok(())
}
