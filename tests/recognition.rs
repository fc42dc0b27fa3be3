// Recognition against the shipped Liberty

use anyhow::{Context, Result, anyhow, bail};
use prong::characterise::{Kit, load_cell};
use prong::header::{self, Flavour, Process};
use prong::libfile::{self, Group};
use prong::logic::{Logic, Sense, eval_expression};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const KINDS: [&str; 8] = ["AOI22xp33", "OAI21xp5", "MAJx2", "XOR2xp5", "NAND3xp33", "BUFx4", "INVx1", "NAND2xp33"];

fn all_cells() -> Vec<String> {
    let mut cells = Vec::new();
    for kind in KINDS {
        for flavour in Flavour::ALL {
            cells.push(format!("{kind}_ASAP7_75t_{}", flavour.tag()));
        }
    }
    cells
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/recognition").join(name)
}

/// The cell group of the shipped TT Liberty of the cell's flavour.
fn shipped_cell(kit: &Kit, cell: &str) -> Result<Group> {
    let flavour = Flavour::from_cell_name(cell)?;
    let files = header::family_files(&kit.flow_home, flavour, Process::TT)?;
    let mut found: Vec<(PathBuf, Group)> = Vec::new();
    for file in &files {
        let library = libfile::read_file_cached(file)?;
        if let Some(group) = library.find_group("cell", cell)? {
            found.push((file.clone(), group.clone()));
        }
    }
    match found.len() {
        0 => bail!("no shipped TT {} Liberty holds cell {cell}", flavour.lib_tag()),
        1 => Ok(found.remove(0).1),
        _ => bail!(
            "cell {cell} is in more than one shipped Liberty: {}",
            found.iter().map(|(path, _)| path.display().to_string()).collect::<Vec<_>>().join(", ")
        ),
    }
}

fn case_cell(file: &str, cell: &str) -> Result<Group> {
    let library = libfile::read_file(&case(file))?;
    Ok(library.group("cell", cell)?.clone())
}

fn levels_text(levels: &[(String, bool)]) -> String {
    if levels.is_empty() {
        return "(no side inputs)".into();
    }
    levels.iter().map(|(name, level)| format!("{name}={}", *level as u8)).collect::<Vec<_>>().join(" ")
}

/// One shipped timing group of an arc.
struct TimingGroup {
    when: Option<String>,
    sense: String,
}

/// One sensitising condition, as the set of side vectors it selects.
struct Condition {
    vectors: Vec<usize>,
    sense: String,
    text: String,
}

/// Compare recognised logic with a Liberty cell group: functions, arc list, states and senses.
fn compare(logic: &Logic, cell: &Group) -> Result<(), String> {
    let text = |error: anyhow::Error| format!("{error:#}");
    let cell_name = cell.name().ok_or_else(|| format!("{}: cell group without a name", cell.at()))?;
    if cell_name != logic.cell {
        return Err(format!("Liberty cell {cell_name} is compared with recognised cell {}", logic.cell));
    }

    // sort pins by direction
    let mut inputs: Vec<String> = Vec::new();
    let mut outputs: BTreeMap<String, &Group> = BTreeMap::new();
    for pin in cell.groups_of("pin") {
        let name = pin.name().ok_or_else(|| format!("{}: pin group without a name", pin.at()))?;
        match pin.attr_str("direction").map_err(text)? {
            "input" => inputs.push(name.to_string()),
            "output" => {
                outputs.insert(name.to_string(), pin);
            }
            other => return Err(format!("{}: pin {name} has direction {other}, which this comparison does not cover", pin.at())),
        }
    }
    inputs.sort();
    if inputs != logic.inputs {
        return Err(format!("shipped inputs {inputs:?}, recognised inputs {:?}", logic.inputs));
    }
    let recognised: Vec<String> = {
        let mut names: Vec<String> = logic.outputs.iter().map(|output| output.name.clone()).collect();
        names.sort();
        names
    };
    let shipped: Vec<String> = outputs.keys().cloned().collect();
    if shipped != recognised {
        return Err(format!("shipped outputs {shipped:?}, recognised outputs {recognised:?}"));
    }

    let mut problems: Vec<String> = Vec::new();
    let count = logic.inputs.len();

    // compare functions and truth tables on every vector
    let mut shipped_functions: BTreeMap<String, String> = BTreeMap::new();
    for output in &logic.outputs {
        let shipped = outputs[&output.name].attr_str("function").map_err(text)?;
        shipped_functions.insert(output.name.clone(), shipped.to_string());
        if output.truth.len() != 1 << count {
            problems.push(format!("{}: truth table has {} rows for {count} inputs", output.name, output.truth.len()));
            continue;
        }
        for index in 0..1usize << count {
            let levels = logic.vector(index);
            let from_liberty = eval_expression(shipped, &levels).map_err(text)?;
            let from_prong = eval_expression(&output.function, &levels).map_err(text)?;
            let from_truth = output.truth[index];
            if from_liberty != from_prong || from_liberty != from_truth {
                problems.push(format!(
                    "{} at {}: shipped \"{shipped}\" gives {}, recognised \"{}\" gives {}, truth table gives {}",
                    output.name,
                    levels_text(&levels),
                    from_liberty as u8,
                    output.function,
                    from_prong as u8,
                    from_truth as u8
                ));
            }
        }
    }

    // collect shipped timing groups by pin and output
    let mut groups: BTreeMap<(String, String), Vec<TimingGroup>> = BTreeMap::new();
    for (output, pin) in &outputs {
        for timing in pin.groups_of("timing") {
            if let Some(kind) = timing.simple_attr("timing_type").map_err(text)?
                && kind.value != "combinational"
            {
                return Err(format!("{}: timing_type {} is not covered by this comparison", timing.at(), kind.value));
            }
            let related = timing.attr_str("related_pin").map_err(text)?;
            let sense = timing.attr_str("timing_sense").map_err(text)?;
            let when = timing.simple_attr("when").map_err(text)?.map(|attr| attr.value.clone());
            for name in related.split_whitespace() {
                if !logic.inputs.iter().any(|input| input == name) {
                    return Err(format!("{}: related_pin {name} is not an input", timing.at()));
                }
                groups.entry((name.to_string(), output.clone())).or_default().push(TimingGroup { when: when.clone(), sense: sense.to_string() });
            }
        }
    }

    // compare arc lists
    let arcs: BTreeMap<(String, String), &prong::logic::Arc> = logic
        .arcs
        .iter()
        .filter(|arc| !arc.states.is_empty())
        .map(|arc| ((arc.pin.clone(), arc.output.clone()), arc))
        .collect();
    for (pin, output) in groups.keys() {
        if !arcs.contains_key(&(pin.clone(), output.clone())) {
            problems.push(format!("{pin} -> {output}: shipped timing groups, no recognised states"));
        }
    }
    for (pin, output) in arcs.keys() {
        if !groups.contains_key(&(pin.clone(), output.clone())) {
            problems.push(format!("{pin} -> {output}: recognised states, no shipped timing group"));
        }
    }

    // compare states per arc as sets of side vectors
    for ((pin, output), arc) in &arcs {
        let Some(shipped_groups) = groups.get(&(pin.clone(), output.clone())) else {
            continue;
        };
        let side: Vec<String> = logic.inputs.iter().filter(|input| *input != pin).cloned().collect();
        let side_vector = |index: usize| -> Vec<(String, bool)> {
            side.iter().enumerate().map(|(k, name)| (name.clone(), index >> (side.len() - 1 - k) & 1 == 1)).collect()
        };
        let select = |expression: &str| -> Result<Vec<usize>, String> {
            let mut chosen = Vec::new();
            for index in 0..1usize << side.len() {
                if eval_expression(expression, &side_vector(index)).map_err(text)? {
                    chosen.push(index);
                }
            }
            Ok(chosen)
        };
        let describe = |vectors: &[usize]| -> String {
            let listed: Vec<String> = vectors.iter().map(|&index| format!("[{}]", levels_text(&side_vector(index)))).collect();
            if listed.is_empty() { "no side vector".into() } else { listed.join(" ") }
        };

        // shipped conditions
        let mut expected: Vec<Condition> = Vec::new();
        let plain: Vec<&String> = shipped_groups.iter().filter(|group| group.when.is_none()).map(|group| &group.sense).collect();
        for group in shipped_groups {
            if let Some(when) = &group.when {
                expected.push(Condition { vectors: select(when)?, sense: group.sense.clone(), text: format!("when \"{when}\"") });
            }
        }
        if expected.is_empty() {
            // A pin whose only group has no when stands for the side vectors that sensitise it in the shipped function.
            if plain.len() != 1 {
                problems.push(format!("{pin} -> {output}: {} shipped groups without when and none with when", plain.len()));
                continue;
            }
            let function = &shipped_functions[output];
            let mut vectors = Vec::new();
            for index in 0..1usize << side.len() {
                let mut low = side_vector(index);
                low.push((pin.clone(), false));
                let mut high = side_vector(index);
                high.push((pin.clone(), true));
                if eval_expression(function, &low).map_err(text)? != eval_expression(function, &high).map_err(text)? {
                    vectors.push(index);
                }
            }
            if arc.states.len() != 1 {
                problems.push(format!(
                    "{pin} -> {output}: shipped one group without when, recognised {} states",
                    arc.states.len()
                ));
            }
            expected.push(Condition { vectors, sense: plain[0].clone(), text: "the group without when".into() });
        }

        // recognised conditions
        let mut found: Vec<Condition> = Vec::new();
        for state in &arc.states {
            // A state with no side inputs holds on the single empty side vector.
            let vectors = if state.side.is_empty() { vec![0] } else { select(&state.when)? };
            found.push(Condition { vectors, sense: state.sense.liberty().to_string(), text: format!("when \"{}\"", state.when) });
        }

        // match one to one on equal vector sets
        let mut used = vec![false; found.len()];
        for condition in &expected {
            let partner = (0..found.len()).find(|&k| !used[k] && found[k].vectors == condition.vectors);
            match partner {
                Some(k) => {
                    used[k] = true;
                    if found[k].sense != condition.sense {
                        problems.push(format!(
                            "{pin} -> {output} {}: shipped {}, recognised {} ({})",
                            condition.text, condition.sense, found[k].sense, found[k].text
                        ));
                    }
                }
                None => problems.push(format!(
                    "{pin} -> {output}: shipped {} selects {}, which no recognised state selects",
                    condition.text,
                    describe(&condition.vectors)
                )),
            }
        }
        for (k, condition) in found.iter().enumerate() {
            if !used[k] {
                problems.push(format!(
                    "{pin} -> {output}: recognised {} selects {}, which no shipped condition selects",
                    condition.text,
                    describe(&condition.vectors)
                ));
            }
        }
    }

    if problems.is_empty() { Ok(()) } else { Err(problems.join("\n")) }
}

fn summary(logic: &Logic) -> String {
    let states: usize = logic.arcs.iter().map(|arc| arc.states.len()).sum();
    format!("{} arcs, {states} states", logic.arcs.len())
}

fn arc_mut<'a>(logic: &'a mut Logic, pin: &str) -> &'a mut prong::logic::Arc {
    let cell = logic.cell.clone();
    logic.arcs.iter_mut().find(|arc| arc.pin == pin).unwrap_or_else(|| panic!("{cell} has no arc from {pin}"))
}

/// Load a kit cell and its shipped group; the unchanged pair must match.
fn matched_pair(cell: &str) -> Result<(Logic, Group)> {
    let kit = Kit::from_env()?;
    let (_, logic) = load_cell(&kit, cell)?;
    let shipped = shipped_cell(&kit, cell)?;
    if let Err(difference) = compare(&logic, &shipped) {
        bail!("{cell} differs from the shipped Liberty before any change:\n{difference}");
    }
    Ok((logic, shipped))
}

fn expect_difference(label: &str, logic: &Logic, shipped: &Group, needle: &str) {
    match compare(logic, shipped) {
        Ok(()) => panic!("{label}: comparison passed"),
        Err(difference) => {
            eprintln!("  {label}: {}", difference.replace('\n', "; "));
            assert!(difference.contains(needle), "{label}: difference does not name {needle}: {difference}");
        }
    }
}

#[test]
fn all_cells_match_shipped_liberty() -> Result<()> {
    let kit = Kit::from_env()?;
    let cells = all_cells();
    eprintln!("recognition: {} cells against the shipped TT Liberty", cells.len());
    let mut failures = Vec::new();
    for cell in &cells {
        let (_, logic) = load_cell(&kit, cell).with_context(|| format!("cell {cell}"))?;
        let shipped = shipped_cell(&kit, cell)?;
        match compare(&logic, &shipped) {
            Ok(()) => eprintln!("  {cell:<24} {} match", summary(&logic)),
            Err(difference) => {
                eprintln!("  {cell:<24} {} DIFFER: {}", summary(&logic), difference.replace('\n', "; "));
                failures.push(format!("{cell}:\n{difference}"));
            }
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} cells differ from the shipped Liberty:\n{}", failures.len(), cells.len(), failures.join("\n"));
    }
    Ok(())
}

#[test]
fn dropped_state_of_aoi22_a1_is_caught() -> Result<()> {
    eprintln!("recognition: drop one state of AOI22xp33_ASAP7_75t_R A1");
    let (mut logic, shipped) = matched_pair("AOI22xp33_ASAP7_75t_R")?;
    let arc = arc_mut(&mut logic, "A1");
    assert_eq!(arc.states.len(), 3);
    let dropped = arc.states.remove(1);
    eprintln!("  dropped when {}", dropped.when);
    expect_difference("AOI22 A1 less one state", &logic, &shipped, "A1 -> Y");
    Ok(())
}

#[test]
fn dropped_state_of_xor2_a_is_caught() -> Result<()> {
    eprintln!("recognition: drop one state of XOR2xp5_ASAP7_75t_R A");
    let (mut logic, shipped) = matched_pair("XOR2xp5_ASAP7_75t_R")?;
    let arc = arc_mut(&mut logic, "A");
    assert_eq!(arc.states.len(), 2);
    let dropped = arc.states.remove(0);
    eprintln!("  dropped when {}", dropped.when);
    expect_difference("XOR2 A less one state", &logic, &shipped, "A -> Y");
    Ok(())
}

#[test]
fn flipped_sense_is_caught() -> Result<()> {
    eprintln!("recognition: flip the sense of one state");
    let (mut logic, shipped) = matched_pair("AOI22xp33_ASAP7_75t_R")?;
    let state = &mut arc_mut(&mut logic, "A1").states[0];
    assert_eq!(state.sense, Sense::NegativeUnate);
    state.sense = Sense::PositiveUnate;
    expect_difference("AOI22 A1 first state positive", &logic, &shipped, "positive_unate");

    // one state on a pin shipped without when
    let (mut logic, shipped) = matched_pair("OAI21xp5_ASAP7_75t_R")?;
    let arc = arc_mut(&mut logic, "A1");
    assert_eq!(arc.states.len(), 1);
    arc.states[0].sense = Sense::PositiveUnate;
    expect_difference("OAI21 A1 single state positive", &logic, &shipped, "the group without when");

    // one of the two XOR2 states
    let (mut logic, shipped) = matched_pair("XOR2xp5_ASAP7_75t_R")?;
    let state = &mut arc_mut(&mut logic, "B").states[1];
    state.sense = match state.sense {
        Sense::PositiveUnate => Sense::NegativeUnate,
        _ => Sense::PositiveUnate,
    };
    expect_difference("XOR2 B second state flipped", &logic, &shipped, "B -> Y");
    Ok(())
}

#[test]
fn changed_function_or_arc_list_is_caught() -> Result<()> {
    eprintln!("recognition: change a function, a truth row and the arc list");
    let (logic, shipped) = matched_pair("AOI22xp33_ASAP7_75t_R")?;

    // pair the inputs wrongly in the function string
    let mut changed = logic.clone();
    changed.outputs[0].function = "(!A1 * !B1) + (!A2 * !B2)".into();
    expect_difference("AOI22 function with A1 paired to B1 only", &changed, &shipped, "recognised \"(!A1 * !B1) + (!A2 * !B2)\"");

    // invert one truth row
    let mut changed = logic.clone();
    changed.outputs[0].truth[5] = !changed.outputs[0].truth[5];
    expect_difference("AOI22 truth row 5 inverted", &changed, &shipped, "truth table gives");

    // remove one whole arc
    let (mut logic, shipped) = matched_pair("OAI21xp5_ASAP7_75t_R")?;
    logic.arcs.retain(|arc| arc.pin != "B");
    expect_difference("OAI21 without the B arc", &logic, &shipped, "B -> Y: shipped timing groups, no recognised states");
    Ok(())
}

#[test]
fn rewritten_when_compares_by_evaluation() -> Result<()> {
    eprintln!("recognition: MAJx2 with when and function written in other orders");
    let kit = Kit::from_env()?;
    let (_, logic) = load_cell(&kit, "MAJx2_ASAP7_75t_R")?;
    let rewritten = case_cell("majx2_rewritten.lib", "MAJx2_ASAP7_75t_R")?;
    compare(&logic, &rewritten).map_err(|difference| anyhow!("rewritten MAJx2 differs:\n{difference}"))?;
    eprintln!("  rewritten MAJx2 match");

    eprintln!("recognition: NAND2xp33 with a when that does not sensitise A");
    let (_, logic) = load_cell(&kit, "NAND2xp33_ASAP7_75t_R")?;
    let extra = case_cell("nand2xp33_extra_when.lib", "NAND2xp33_ASAP7_75t_R")?;
    expect_difference("NAND2 A with when !B", &logic, &extra, "no recognised state selects");
    Ok(())
}

fn prong(arguments: &[&str], pdk_root: Option<&str>) -> Result<std::process::Output> {
    let mut command = Command::new(env!("CARGO_BIN_EXE_prong"));
    command.args(arguments);
    if let Some(root) = pdk_root {
        command.env("PDK_ROOT", root);
    }
    command.output().with_context(|| format!("prong {}", arguments.join(" ")))
}

#[test]
fn arcs_json_lists_function_and_states() -> Result<()> {
    let cell = "AOI22xp33_ASAP7_75t_R";
    eprintln!("recognition: prong arcs {cell} --format json");
    let output = prong(&["arcs", cell, "--format", "json"], None)?;
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "prong arcs exited with {}: {stderr}", output.status);
    let json: serde_json::Value = serde_json::from_slice(&output.stdout).context("prong arcs output is not JSON")?;

    // function of Y against the shipped one
    let kit = Kit::from_env()?;
    let shipped = shipped_cell(&kit, cell)?;
    let (_, logic) = load_cell(&kit, cell)?;
    let function = json["function"]["Y"].as_str().ok_or_else(|| anyhow!("no function of Y in {json}"))?;
    let shipped_function = shipped.group("pin", "Y")?.attr_str("function")?;
    for index in 0..1usize << logic.inputs.len() {
        let levels = logic.vector(index);
        assert_eq!(
            eval_expression(function, &levels)?,
            eval_expression(shipped_function, &levels)?,
            "JSON function {function} against shipped {shipped_function} at {}",
            levels_text(&levels)
        );
    }
    eprintln!("  function Y = {function}");

    // arcs with pin, output and states
    let arcs = json["arcs"].as_array().ok_or_else(|| anyhow!("no arcs list in {json}"))?;
    assert_eq!(arcs.len(), logic.arcs.len());
    for (entry, arc) in arcs.iter().zip(&logic.arcs) {
        assert_eq!(entry["pin"].as_str(), Some(arc.pin.as_str()), "{entry}");
        assert_eq!(entry["output"].as_str(), Some(arc.output.as_str()), "{entry}");
        let states = entry["states"].as_array().ok_or_else(|| anyhow!("no states list in {entry}"))?;
        assert_eq!(states.len(), arc.states.len(), "{entry}");
        for (listed, state) in states.iter().zip(&arc.states) {
            assert_eq!(listed["when"].as_str(), Some(state.when.as_str()), "{listed}");
            assert_eq!(listed["sense"].as_str(), Some(state.sense.liberty()), "{listed}");
        }
        eprintln!("  {} -> {}: {} states", arc.pin, arc.output, states.len());
    }
    Ok(())
}

#[test]
fn arcs_of_unknown_cell_fails_naming_it() -> Result<()> {
    let cell = "NOCELLx1_ASAP7_75t_R";
    eprintln!("recognition: prong arcs {cell}");
    let output = prong(&["arcs", cell], None)?;
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("  exit {}, stderr: {}", output.status, stderr.trim());
    assert!(!output.status.success(), "prong arcs {cell} succeeded");
    assert!(stderr.contains(cell), "stderr does not name {cell}: {stderr}");
    Ok(())
}

#[test]
fn arcs_without_kit_fails_naming_pdk_root() -> Result<()> {
    let root = "/srv/prong/nokit";
    eprintln!("recognition: prong arcs with PDK_ROOT={root}");
    assert!(!Path::new(root).join("asap7/netlist").exists(), "{root}/asap7/netlist exists, so it is no missing kit");
    let output = prong(&["arcs", "INVx1_ASAP7_75t_R"], Some(root))?;
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("  exit {}, stderr: {}", output.status, stderr.trim());
    assert!(!output.status.success(), "prong arcs succeeded with PDK_ROOT={root}");
    assert!(stderr.contains("$PDK_ROOT"), "stderr does not name $PDK_ROOT: {stderr}");
    Ok(())
}
