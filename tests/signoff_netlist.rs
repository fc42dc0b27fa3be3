// Converted netlist in sign-off, and the hand deck at tt_cold

use anyhow::{Context, Result, anyhow, bail};
use prong::characterise::Kit;
use prong::config;
use prong::libfile;
use prong::netlist;
use serde_json::Value;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;
use std::time::Instant;

mod common;
use common::{corner, project, run_dir};

const CELL: &str = "MAJx2_ASAP7_75t_R";

// Cells that sign-off judges on the converted netlist, each held to the kit's netlist at tt
const CONVERTED: [&str; 2] = ["MAJx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R"];

// Agreement of the two netlists in sign-off, per value. At a52b79b they differed by at
// most 0.21 ps (0.065 %) and 0.23 % (0.057 ps), and a doubled value or a swapped edge
// lies far outside either bound.
const AGREE_PCT: f64 = 0.5;
const AGREE_PS: f64 = 0.05;

// Sign-off's own bound on a table point, met by the hand deck
const ARC_PCT: f64 = 5.0;
const ARC_PS: f64 = 2.0;

#[derive(Debug)]
struct Item {
    status: String,
    table_ps: Option<f64>,
    ngspice_ps: Option<Vec<f64>>,
}

#[derive(Debug)]
struct Agreement {
    values: usize,
    largest_ps: (f64, String),
    largest_pct: (f64, String),
}

fn case(name: &str) -> PathBuf {
    project().join("tests/cases/signoff_netlist").join(name)
}

/// Items of the arcs check in a sign-off report.
fn parse_report(text: &str) -> Result<BTreeMap<String, Item>> {
    let json: Value = serde_json::from_str(text).context("the report is not JSON")?;
    let items = json
        .pointer("/checks/arcs/items")
        .and_then(Value::as_array)
        .ok_or_else(|| anyhow!("the report has no checks.arcs.items"))?;
    if items.is_empty() {
        bail!("the arcs check has no items");
    }

    let mut parsed = BTreeMap::new();
    for item in items {
        let name = item["name"].as_str().ok_or_else(|| anyhow!("an arcs item has no name: {item}"))?;
        let status = item["status"].as_str().ok_or_else(|| anyhow!("{name} has no status"))?;
        let table_ps = match item.get("table_ps") {
            None => None,
            Some(value) => Some(value.as_f64().ok_or_else(|| anyhow!("{name}: table_ps is not a number: {value}"))?),
        };
        let ngspice_ps = match item.get("ngspice_ps") {
            None => None,
            Some(value) => {
                let numbers = value
                    .as_array()
                    .filter(|list| !list.is_empty())
                    .ok_or_else(|| anyhow!("{name}: ngspice_ps is not a list of numbers: {value}"))?
                    .iter()
                    .map(|number| number.as_f64().ok_or_else(|| anyhow!("{name}: ngspice_ps holds {number}")))
                    .collect::<Result<Vec<f64>>>()?;
                Some(numbers)
            }
        };
        if table_ps.is_some() != ngspice_ps.is_some() {
            bail!("{name} has only one of table_ps and ngspice_ps");
        }
        let item = Item { status: status.to_string(), table_ps, ngspice_ps };
        if parsed.insert(name.to_string(), item).is_some() {
            bail!("{name} appears twice");
        }
    }
    Ok(parsed)
}

fn read_report(path: &Path) -> Result<BTreeMap<String, Item>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_report(&text).with_context(|| format!("in {}", path.display()))
}

/// Compare the runs on the kit's and on the converted netlist, item by item.
fn compare(kit: &BTreeMap<String, Item>, converted: &BTreeMap<String, Item>) -> Result<Agreement, Vec<String>> {
    let mut problems = Vec::new();
    let mut agreement = Agreement { values: 0, largest_ps: (0.0, String::new()), largest_pct: (0.0, String::new()) };

    // match the item sets
    for name in kit.keys().filter(|name| !converted.contains_key(*name)) {
        problems.push(format!("{name} is missing from the run on the converted netlist"));
    }
    for name in converted.keys().filter(|name| !kit.contains_key(*name)) {
        problems.push(format!("{name} is missing from the run on the kit's netlist"));
    }

    for (name, reference) in kit {
        let Some(other) = converted.get(name) else { continue };

        // compare status
        if reference.status == "error" || other.status == "error" {
            problems.push(format!("{name} did not run (kit {}, converted {})", reference.status, other.status));
            continue;
        }
        if reference.status != other.status {
            problems.push(format!("{name} is {} on the kit's netlist and {} on the converted one", reference.status, other.status));
        }

        // compare values
        match (&reference.ngspice_ps, &other.ngspice_ps) {
            (None, None) => {}
            (Some(expected), Some(found)) => {
                if reference.table_ps != other.table_ps {
                    problems.push(format!("{name} is taken at another table point ({:?} against {:?} ps)", reference.table_ps, other.table_ps));
                    continue;
                }
                if expected.len() != found.len() {
                    problems.push(format!("{name} has {} values on the kit's netlist and {} on the converted one", expected.len(), found.len()));
                    continue;
                }
                for (expected, found) in expected.iter().zip(found) {
                    let difference = (found - expected).abs();
                    let percent = 100.0 * difference / expected.abs();
                    agreement.values += 1;
                    if difference > agreement.largest_ps.0 {
                        agreement.largest_ps = (difference, name.clone());
                    }
                    if percent > agreement.largest_pct.0 {
                        agreement.largest_pct = (percent, name.clone());
                    }
                    if difference > AGREE_PS && percent > AGREE_PCT {
                        problems.push(format!(
                            "{name}: {found:.4} ps on the converted netlist against {expected:.4} ps on the kit's ({difference:.4} ps, {percent:.3} %)"
                        ));
                    }
                }
            }
            _ => problems.push(format!("{name} has ngspice values in one run only")),
        }
    }
    if agreement.values == 0 {
        problems.push("no item carries ngspice values".to_string());
    }
    if problems.is_empty() { Ok(agreement) } else { Err(problems) }
}

/// Delay measured by the hand deck, in ps; a failed or incomplete run is an error.
fn deck_delay_ps(log: &str) -> Result<f64> {
    let refused = ["error", "singular", "too small", "transient op", "aborted"];
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        if refused.iter().any(|word| lower.contains(word)) {
            bail!("ngspice failed: {}", line.trim());
        }
    }
    let line = log
        .lines()
        .find(|line| line.trim_start().starts_with("delay") && line.contains('='))
        .ok_or_else(|| anyhow!("ngspice printed no delay"))?;
    let value = line.split('=').nth(1).and_then(|rest| rest.split_whitespace().next()).unwrap_or("");
    let seconds: f64 = value.parse().map_err(|_| anyhow!("unparsed delay line '{}'", line.trim()))?;
    if !seconds.is_finite() || seconds <= 0.0 {
        bail!("delay line '{}' holds no positive delay", line.trim());
    }
    Ok(seconds * 1e12)
}

/// Sign-off's bound on a table point: within 5 % or 2 ps.
fn within_arc_bound(deck_ps: f64, table_ps: f64) -> bool {
    let difference = (deck_ps - table_ps).abs();
    difference <= ARC_PS || 100.0 * difference / table_ps.abs() <= ARC_PCT
}

/// Test project that holds the converted cells characterised at tt and tt_cold, built once a run.
fn built_project() -> &'static Path {
    static BUILT: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    match BUILT.get_or_init(|| build_project().map_err(|error| format!("{error:#}"))) {
        Ok(folder) => folder,
        Err(error) => panic!("{} could not be characterised: {error}", CONVERTED.join(", ")),
    }
}

fn build_project() -> Result<PathBuf> {
    let started = Instant::now();
    let folder = run_dir("signoff_netlist");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder)?;

    // write the test project's file
    let limits = project().join("signoff/asap7.limits.toml");
    let grids = project().join("grids/asap7.toml");
    let cells = CONVERTED.map(|cell| format!("\"{cell}\"")).join(", ");
    let toml = format!(
        "[library]\ncells = [{cells}]\ncorners = [\"tt\", \"tt_cold\"]\nspecification = \"{}\"\ngrids = \"{}\"\n",
        limits.display(),
        grids.display()
    );
    std::fs::write(folder.join("prong.toml"), toml)?;

    // characterise both corners
    eprintln!("characterising {} at tt and tt_cold in {}", CONVERTED.join(", "), folder.display());
    let output = Command::new(env!("CARGO_BIN_EXE_prong"))
        .args(["characterise", "--jobs", "2", "--project"])
        .arg(&folder)
        .output()
        .context("cannot start prong")?;
    let stderr = String::from_utf8_lossy(&output.stderr);
    for line in stderr.lines().filter(|line| line.contains(" at ") || line.contains("session(s)")) {
        eprintln!("  {line}");
    }
    if !output.status.success() {
        // name each failed cell and the points that ran and failed, not those that never ran
        let reasons: Vec<&str> = stderr
            .lines()
            .filter(|line| line.starts_with("failed:") || line.starts_with("prong:") || (line.starts_with("  ") && !line.contains("never ran")))
            .take(40)
            .collect();
        bail!("prong characterise exited with {}; logs are in {}/build/runs:\n{}", output.status, folder.display(), reasons.join("\n"));
    }
    eprintln!("  characterised in {:.0} s", started.elapsed().as_secs_f64());
    Ok(folder)
}

/// Run sign-off's arcs check on a configuration against the test project's build.
fn signoff_arcs(config: &str, build: &Path) -> Result<BTreeMap<String, Item>> {
    let started = Instant::now();
    let name = Path::new(config).file_stem().and_then(|stem| stem.to_str()).ok_or_else(|| anyhow!("bad configuration {config}"))?;
    let report = project().join("build/signoff").join(name).join("report.json");
    if report.exists() {
        std::fs::remove_file(&report)?;
    }
    let build = build.strip_prefix(project()).unwrap_or(build);

    // run sign-off from the project's root
    eprintln!("signoff run {config} --only arcs -D build={}", build.display());
    let output = Command::new("signoff")
        .args(["run", config, "--only", "arcs", "-D"])
        .arg(format!("build={}", build.display()))
        .current_dir(project())
        .output()
        .context("cannot start signoff; it must be on PATH")?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    for line in stdout.lines() {
        eprintln!("  {line}");
    }
    match output.status.code() {
        Some(0) | Some(1) => {}
        _ => bail!("signoff exited with {}:\n{stdout}{}", output.status, String::from_utf8_lossy(&output.stderr)),
    }
    let verdict = stdout.lines().last().unwrap_or("");
    if !verdict.starts_with("SIGNOFF ") {
        bail!("signoff printed no verdict; its last line is '{verdict}'");
    }

    let items = read_report(&report)?;
    eprintln!("  {} arcs items in {:.0} s", items.len(), started.elapsed().as_secs_f64());
    Ok(items)
}

/// Ports of a cell's `.subckt` line in a netlist file.
fn subckt_ports(path: &Path, cell: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let line = text
        .lines()
        .find(|line| {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            tokens.len() > 1 && tokens[0].eq_ignore_ascii_case(".subckt") && tokens[1] == cell
        })
        .ok_or_else(|| anyhow!("{} has no .subckt {cell}", path.display()))?;
    Ok(line.split_whitespace().skip(2).map(str::to_string).collect())
}

/// Value of a delay table at one grid point, by pin, related pin and `when`.
fn table_value(library: &Path, table: &str, related: &str, when: &str, slew_ps: f64, load_ff: f64) -> Result<f64> {
    let top = libfile::read_file(library)?;
    let values = prong::paths::liberty_table(&top, CELL, "Y", related, Some(when), table)?;
    let row = values.index_1.iter().position(|slew| (slew - slew_ps).abs() < 1e-9).ok_or_else(|| anyhow!("no slew {slew_ps} ps in {:?}", values.index_1))?;
    let column = values.index_2.iter().position(|load| (load - load_ff).abs() < 1e-9).ok_or_else(|| anyhow!("no load {load_ff} fF in {:?}", values.index_2))?;
    values.values.get(row).and_then(|cells| cells.get(column)).copied().ok_or_else(|| anyhow!("{table} is smaller than its indices"))
}

#[test]
fn converted_netlist_gives_kit_delays_at_tt() -> Result<()> {
    let started = Instant::now();
    let folder = built_project();
    let build = folder.join("build");

    // check each converted subcircuit's name and port order against the kit
    let kit = Kit::from_env()?;
    for cell in CONVERTED {
        let kit_ports = netlist::read_cell(&kit.netlist(cell)?, cell)?.ports;
        let converted = build.join("runs/tt").join(cell).join("cell.sp");
        let converted_ports = subckt_ports(&converted, cell)?;
        eprintln!("{cell} ports: kit {kit_ports:?}, converted {converted_ports:?}");
        assert_eq!(converted_ports, kit_ports, "{} changes the ports of {cell}", converted.display());
    }

    // run sign-off on both netlists
    let on_kit = signoff_arcs("signoff/netlist_tt_kit.toml", &build)?;
    let on_converted = signoff_arcs("signoff/netlist_tt_converted.toml", &build)?;
    for cell in CONVERTED {
        assert!(on_kit.keys().any(|name| name.starts_with(&format!("{cell}/"))), "sign-off judged no item of {cell}");
    }

    let agreement = compare(&on_kit, &on_converted).map_err(|problems| anyhow!("the netlists disagree:\n  {}", problems.join("\n  ")))?;
    eprintln!(
        "{} items, {} values agree; largest difference {:.4} ps ({}), largest share {:.3} % ({})",
        on_kit.len(),
        agreement.values,
        agreement.largest_ps.0,
        agreement.largest_ps.1,
        agreement.largest_pct.0,
        agreement.largest_pct.1
    );
    eprintln!("done in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}

#[test]
fn hand_deck_matches_cold_liberty() -> Result<()> {
    let started = Instant::now();
    let folder = built_project();
    let build = folder.join("build");
    let corner = corner("tt_cold")?;

    // check the deck against the corner's temperature and supply
    let template = std::fs::read_to_string(case("majx2_r_cold_a_rise.sp"))?;
    let temp_line = format!(".temp {}", corner.temp);
    let vdd_line = format!("vvdd vdd 0 {}", corner.vdd);
    assert!(template.lines().any(|line| line == temp_line), "the deck is not at {} ({temp_line})", corner.name);
    assert!(template.lines().any(|line| line == vdd_line), "the deck is not at {} ({vdd_line})", corner.name);

    // run the deck on the converted netlist, which the tt test holds to the kit's
    let kit = Kit::from_env()?;
    let (models, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    let dir = run_dir("signoff_netlist_hand_deck");
    std::fs::create_dir_all(&dir)?;
    std::fs::copy(build.join("runs/tt_cold").join(CELL).join("cell.sp"), dir.join("cell.sp"))?;
    std::fs::write(dir.join(".spiceinit"), format!("set num_threads=1\nosdi {}\n", osdi.display()))?;
    std::fs::write(dir.join("deck.sp"), template.replace("@MODELS@", &models.display().to_string()))?;
    eprintln!("ngspice -b deck.sp in {}", dir.display());
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join("deck.log"), &log)?;
    assert!(output.status.success(), "ngspice exited with {}; see {}/deck.log", output.status, dir.display());
    let deck_ps = deck_delay_ps(&log)?;

    // compare with the written Liberty at the same point
    let library = build.join("lib/tt_cold/prong_tt_cold.lib");
    let table_ps = table_value(&library, "cell_rise", "A", "(B * !C)", 40.0, 11.52)?;
    let difference = deck_ps - table_ps;
    eprintln!(
        "A rise to Y rise when (B * !C), 40 ps, 11.52 fF: deck {deck_ps:.3} ps, Liberty {table_ps:.3} ps ({difference:+.3} ps, {:+.2} %)",
        100.0 * difference / table_ps
    );
    eprintln!("done in {:.0} s", started.elapsed().as_secs_f64());
    assert!(within_arc_bound(deck_ps, table_ps), "the hand deck gives {deck_ps:.3} ps against {table_ps:.3} ps in the Liberty");
    Ok(())
}

// Comparison of two reports

fn report_case() -> BTreeMap<String, Item> {
    read_report(&case("arcs_report.json")).expect("the report case must read")
}

fn with_value(name: &str, value: f64) -> BTreeMap<String, Item> {
    let mut report = report_case();
    let item = report.get_mut(name).expect("item of the report case");
    item.ngspice_ps = Some(vec![value; item.ngspice_ps.as_ref().unwrap().len()]);
    report
}

const LARGE: &str = "MAJx2_ASAP7_75t_R/tt/delay/A-Y@(B&!C)/rise";
const SMALL: &str = "MAJx2_ASAP7_75t_R/tt/delay/A-Y@(B&!C)/fall";

#[test]
fn identical_reports_agree() {
    let agreement = compare(&report_case(), &report_case()).expect("a report agrees with itself");
    assert_eq!(agreement.values, 6);
}

#[test]
fn share_just_past_the_limit_fails() {
    assert!(compare(&report_case(), &with_value(LARGE, 100.49)).is_ok());
    let problems = compare(&report_case(), &with_value(LARGE, 100.51)).unwrap_err();
    assert!(problems[0].contains(LARGE), "{problems:?}");
}

#[test]
fn difference_just_past_the_limit_fails() {
    let small = "MAJx2_ASAP7_75t_R/tt/slew/A-Y/rise";
    let mut close = report_case();
    close.get_mut(small).unwrap().ngspice_ps = Some(vec![3.949, 4.049]);
    assert!(compare(&report_case(), &close).is_ok());
    let mut far = report_case();
    far.get_mut(small).unwrap().ngspice_ps = Some(vec![3.9, 4.051]);
    let problems = compare(&report_case(), &far).unwrap_err();
    assert!(problems[0].contains(small), "{problems:?}");
}

#[test]
fn doubled_or_swapped_values_fail() {
    assert!(compare(&report_case(), &with_value(SMALL, 80.0)).is_err());
    let mut swapped = report_case();
    swapped.get_mut(LARGE).unwrap().ngspice_ps = Some(vec![40.0, 40.0]);
    swapped.get_mut(SMALL).unwrap().ngspice_ps = Some(vec![100.0, 100.0]);
    assert_eq!(compare(&report_case(), &swapped).unwrap_err().len(), 4);
}

#[test]
fn missing_or_extra_items_fail() {
    let mut short = report_case();
    short.remove(SMALL);
    let problems = compare(&report_case(), &short).unwrap_err();
    assert!(problems[0].contains("missing from the run on the converted netlist"), "{problems:?}");
    let problems = compare(&short, &report_case()).unwrap_err();
    assert!(problems[0].contains("missing from the run on the kit's netlist"), "{problems:?}");
}

#[test]
fn failed_runs_and_status_changes_fail() {
    let mut errored = report_case();
    let item = errored.get_mut(LARGE).unwrap();
    item.status = "error".to_string();
    item.ngspice_ps = None;
    item.table_ps = None;
    assert!(compare(&report_case(), &errored).unwrap_err()[0].contains("did not run"));
    let mut failed = report_case();
    failed.get_mut(SMALL).unwrap().status = "fail".to_string();
    assert!(compare(&report_case(), &failed).is_err());
}

#[test]
fn reports_without_values_fail() {
    let bare: BTreeMap<String, Item> = report_case().into_iter().filter(|(_, item)| item.ngspice_ps.is_none()).collect();
    let problems = compare(&bare, &bare).unwrap_err();
    assert_eq!(problems, vec!["no item carries ngspice values".to_string()]);
}

#[test]
fn missing_or_garbled_reports_fail() {
    assert!(read_report(&case("no_such_report.json")).is_err());
    let text = std::fs::read_to_string(case("arcs_report.json")).unwrap();
    assert!(parse_report(&text[..text.len() / 2]).is_err());
    assert!(parse_report(&text.replace("\"arcs\"", "\"logic\"")).is_err());
    assert!(parse_report(&text.replace("\"ngspice_ps\": [40.0, 40.0]", "\"ngspice_ps\": \"40\"")).is_err());
    assert!(parse_report(&text.replace(", \"ngspice_ps\": [100.0, 100.0]", "")).is_err());
    assert!(parse_report(&text.replace("\"table_ps\": 4.0", "\"table_ps\": null")).is_err());
    assert!(parse_report(&text.replace("/tt/energy/Y", "/tt/leakage/mean")).is_err());
}

// Hand deck log and bound

#[test]
fn deck_delay_is_read_from_its_log() {
    let log = std::fs::read_to_string(case("deck_measured.log")).unwrap();
    let delay = deck_delay_ps(&log).unwrap();
    assert!((delay - 54.36648).abs() < 1e-9, "{delay}");
}

#[test]
fn failed_or_garbled_deck_logs_fail() {
    let failed = std::fs::read_to_string(case("deck_timestep.log")).unwrap();
    assert!(deck_delay_ps(&failed).unwrap_err().to_string().contains("Timestep too small"));
    let measured = std::fs::read_to_string(case("deck_measured.log")).unwrap();
    assert!(deck_delay_ps(&measured.replace("delay               =  5.436648e-11", "delay               =  failed")).is_err());
    assert!(deck_delay_ps(&measured.replace("delay ", "slope ")).is_err());
    assert!(deck_delay_ps("").is_err());
}

#[test]
fn deck_bound_is_five_percent_or_two_ps() {
    assert!(within_arc_bound(104.9, 100.0));
    assert!(!within_arc_bound(105.1, 100.0));
    assert!(within_arc_bound(21.9, 20.0));
    assert!(!within_arc_bound(22.1, 20.0));
    assert!(!within_arc_bound(17.9, 20.0));
}
