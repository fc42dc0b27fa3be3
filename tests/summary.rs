// The flavours side by side: `prong noise --summary` over three worst-points files

use anyhow::{Context, Result};
use prong::noise::worst::{Worst, format_worst, parse_worst};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{project, run_dir};

/// A folder holding the R case and the L and SL files made from it, each value times its
/// flavour's factor, so that every column of the summary differs.
fn three_flavours(test: &str) -> Result<PathBuf> {
    let folder = run_dir(test);
    if folder.exists() {
        std::fs::remove_dir_all(&folder)?;
    }
    std::fs::create_dir_all(&folder)?;
    let case = project().join("tests/cases/noise/summary/arcs_r_worst.csv");
    let text = std::fs::read_to_string(&case)?;
    std::fs::write(folder.join("arcs_r_worst.csv"), &text)?;
    for (flavour, study, factor) in [("L", "arcs_l", 1.5), ("SL", "arcs_sl", 0.5)] {
        let mut file = parse_worst(&text.replace("_ASAP7_75t_R:", &format!("_ASAP7_75t_{flavour}:")), "case")?;
        for row in &mut file.rows {
            match &mut row.worst {
                Worst::Delay(delay) => {
                    // the change in % stays, because the nominal delay scales as well
                    delay.change_ps *= factor;
                    delay.delay_ps *= factor;
                    delay.nominal_ps *= factor;
                }
                Worst::Glitch(glitch) => {
                    glitch.peak_mv *= factor;
                    glitch.peak_pct *= factor;
                }
                Worst::Stopped(_) | Worst::NotSearched(_) => {}
            }
        }
        std::fs::write(folder.join(format!("{study}_worst.csv")), format_worst(&format!("made by tests/summary.rs from the R case, each value times {factor}"), &file.rows))?;
    }
    Ok(folder)
}

fn summary(folder: &Path) -> Result<Output> {
    let output = Command::new(env!("CARGO_BIN_EXE_prong")).args(["noise", "--summary", "--report"]).arg(folder).output().context("cannot start prong")?;
    eprintln!("{}", String::from_utf8_lossy(&output.stderr));
    Ok(output)
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

#[test]
fn three_flavours_are_summarised_side_by_side_each_in_its_own_column() -> Result<()> {
    let folder = three_flavours("summary_whole")?;
    let output = summary(&folder)?;
    assert!(output.status.success());
    let text = std::fs::read_to_string(folder.join("summary.md"))?;
    let figure = std::fs::read_to_string(folder.join("summary.svg"))?;
    println!("{text}");

    // INVx1 pin A rising at -40 C slows by 66.05 ps in the case, so 99.08 ps in L and 33.03 ps in SL
    let line = text.lines().find(|line| line.starts_with("| INVx1 | A | rise | +66.05")).unwrap_or_else(|| panic!("no INVx1 rise line in\n{text}"));
    let values: Vec<&str> = line.split(" | ").skip(3).map(|cell| cell.split("<br>").next().unwrap()).collect();
    assert_eq!(values, vec!["+66.05 ps (+79.7 %)", "+99.08 ps (+79.7 %)", "+33.03 ps (+79.7 %)", "+68.23 ps (+74.1 %)", "+102.35 ps (+74.1 %)", "+34.12 ps (+74.1 %)"]);
    assert!(line.contains("<br>opposite "), "{line}");

    // pin A of XOR2xp5 shows the worst of its two states: +162.37 ps in state !B against +141.38 ps in B
    let xor = text.lines().find(|line| line.starts_with("| XOR2xp5 | A (worst of states B, !B) | rise |")).unwrap_or_else(|| panic!("no XOR2xp5 line in\n{text}"));
    assert!(xor.contains("+162.37 ps (+127.6 %)<br>opposite") && xor.contains("state !B"), "{xor}");

    // the largest glitch at the receiver input, and the worst of each flavour over its pins
    assert!(text.contains("| INVx1 | A | low | 147.6 mV (23.42 %)<br>aggressor "), "{text}");
    assert!(text.contains("| L | -40 C | XOR2xp5 A rise: +243.55 ps (+127.6 %) |"), "{text}");
    assert!(figure.contains("<title>SL INVx1 A fall: +31.08 ps</title>"), "{figure}");
    Ok(())
}

#[test]
fn a_missing_or_garbled_flavour_file_fails_with_the_flavours_name() -> Result<()> {
    for (flavour, study) in [("R", "arcs_r"), ("L", "arcs_l"), ("SL", "arcs_sl")] {
        let file = format!("{study}_worst.csv");

        // missing
        let folder = three_flavours(&format!("summary_missing_{study}"))?;
        std::fs::remove_file(folder.join(&file))?;
        let output = summary(&folder)?;
        assert!(!output.status.success());
        assert!(stderr(&output).contains(&format!("flavour {flavour}: the worst-points file of study {study} is missing or garbled")) && stderr(&output).contains(&file), "{}", stderr(&output));
        assert!(!folder.join("summary.md").exists() && !folder.join("summary.svg").exists());

        // a value that is not a number
        let folder = three_flavours(&format!("summary_garbled_{study}"))?;
        let text = std::fs::read_to_string(folder.join(&file))?;
        let at = text.lines().position(|line| line.contains(",delay,rise,")).context("no rising delay row")?;
        let garbled: Vec<String> = text.lines().enumerate().map(|(index, line)| if index == at { line.replacen(",delay,rise,", ",delay,rose,", 1) } else { line.to_string() }).collect();
        std::fs::write(folder.join(&file), garbled.join("\n") + "\n")?;
        let output = summary(&folder)?;
        assert!(!output.status.success());
        assert!(stderr(&output).contains(&format!("flavour {flavour}:")) && stderr(&output).contains(&format!("{file}:{}: unknown edge 'rose'", at + 1)), "{}", stderr(&output));
        assert!(!folder.join("summary.md").exists());

        // cut short, inside the last row
        let folder = three_flavours(&format!("summary_cut_{study}"))?;
        let text = std::fs::read_to_string(folder.join(&file))?;
        std::fs::write(folder.join(&file), &text[..text.len() - 30])?;
        let output = summary(&folder)?;
        assert!(!output.status.success());
        assert!(stderr(&output).contains(&format!("flavour {flavour}:")), "{}", stderr(&output));
    }

    // the L file holding the R flavour's cells
    let folder = three_flavours("summary_wrong_flavour")?;
    std::fs::copy(folder.join("arcs_r_worst.csv"), folder.join("arcs_l_worst.csv"))?;
    let output = summary(&folder)?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains("flavour L:") && stderr(&output).contains("is not a cell of the L flavour"), "{}", stderr(&output));

    // the SL file without INVx1
    let folder = three_flavours("summary_pin_missing")?;
    let text = std::fs::read_to_string(folder.join("arcs_sl_worst.csv"))?;
    let kept: Vec<&str> = text.lines().filter(|line| !line.starts_with("INVx1")).collect();
    std::fs::write(folder.join("arcs_sl_worst.csv"), kept.join("\n") + "\n")?;
    let output = summary(&folder)?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains("flavour SL:") && stderr(&output).contains("holds no row of INVx1 pin A, which flavour R holds"), "{}", stderr(&output));
    Ok(())
}
