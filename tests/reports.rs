// Report scripts

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::run_dir;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/compare_runs").join(name)
}

fn compare(old: &Path, worst: &Path, points: &Path, output: &Path) -> Output {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("reports/noise/compare_runs.py");
    eprintln!("running {} on {}", script.display(), old.display());
    let output = Command::new("python3")
        .arg(&script)
        .args(["--old", old.to_str().unwrap(), "--worst", worst.to_str().unwrap(), "--points", points.to_str().unwrap(), "--output", output.to_str().unwrap(), "--title", "test"])
        .output()
        .expect("cannot start python3");
    eprintln!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    output
}

#[test]
fn study_runs_agree_within_a_tenth_and_each_difference_is_traced() {
    let folder = run_dir("compare_runs");
    std::fs::create_dir_all(&folder).unwrap();
    let output = folder.join("compare.md");
    let ran = compare(&case("old.md"), &case("worst.csv"), &case("points"), &output);
    assert!(ran.status.success());
    let text = std::fs::read_to_string(&output).unwrap();
    println!("{text}");

    // 0.09 ps and 0.1 mV apart agree; 0.11 ps, 0.20 ps and 0.2 mV apart differ
    assert!(text.contains("Of 6 worst cases in the earlier report, 3 agree within 0.1 ps or 0.1 mV and 3 differ."), "{text}");
    assert!(!text.contains("delay rise slowdown") && !text.contains("glitch low receiver input"));
    let row = |case: &str| text.lines().find(|line| line.contains(case)).unwrap_or_else(|| panic!("no row for {case}")).to_string();
    assert!(row("delay fall slowdown").contains("| +62.16 ps | the later run measured the earlier worst point to the same value, and its search went on to a worse point |"));
    assert!(row("delay fall speedup").contains("| not run | the later run never measured the earlier worst point |"));
    assert!(row("glitch high receiver input").contains("| +124.10 mV | the later run measured the earlier worst point at +124.10 |"));
}

#[test]
fn garbled_or_missing_study_files_fail() {
    let folder = run_dir("compare_runs_refused");
    std::fs::create_dir_all(&folder).unwrap();
    let output = folder.join("compare.md");

    // rails that do not give four stages, with the line named
    let old = std::fs::read_to_string(case("old.md")).unwrap();
    let garbled = folder.join("garbled.md");
    std::fs::write(&garbled, old.replacen("VDD 0.9 0.9 1.1 0.9 / ground 0.1 0.1 0 0.1 | finished, 5", "VDD 0.9 0.9 1.1 / ground 0.1 0.1 0 0.1 | finished, 5", 1)).unwrap();
    let ran = compare(&garbled, &case("worst.csv"), &case("points"), &output);
    assert!(!ran.status.success() && String::from_utf8_lossy(&ran.stderr).contains("garbled.md:9: rails"));

    // a report with no worst cases, a worst-points file without a case, and a missing points file
    let empty = folder.join("empty.md");
    std::fs::write(&empty, "# nothing\n").unwrap();
    assert!(String::from_utf8_lossy(&compare(&empty, &case("worst.csv"), &case("points"), &output).stderr).contains("no worst cases found"));
    let worst = std::fs::read_to_string(case("worst.csv")).unwrap();
    let short = folder.join("short.csv");
    std::fs::write(&short, worst.lines().filter(|line| !line.contains(",fall,speedup,")).collect::<Vec<_>>().join("\n") + "\n").unwrap();
    assert!(String::from_utf8_lossy(&compare(&case("old.md"), &short, &case("points"), &output).stderr).contains("has no row for ('INVx1_ASAP7_75t_R:A', 'tt_cold', 'delay', 'fall', 'speedup')"));
    let ran = compare(&case("old.md"), &case("worst.csv"), &folder.join("nowhere"), &output);
    assert!(!ran.status.success() && String::from_utf8_lossy(&ran.stderr).contains("INVx1_ASAP7_75t_R_A_tt_cold.csv is missing"));
}
