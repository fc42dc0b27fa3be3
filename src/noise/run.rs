// The noise command

use super::circuit;
use super::document;
use super::states;
use super::study::{Study, VictimName};
use super::sweep::{self, ArcResult, ArcSummary};
use super::worst;
use crate::characterise::{self, Kit};
use crate::config::{self, Corner, Project};
use anyhow::{Context, Result, anyhow, bail};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Check the victims and corners before any run: the cell, its pin, its state and its buffer
/// exist. With `states`, each victim `CELL:PIN` stands for every sensitising state of its pin, and
/// `victims` may name any of those states as `CELL:PIN:WHEN`.
pub fn resolve(kit: &Kit, study: &Study, project: &Project, victims: Option<Vec<String>>, corners: Option<Vec<String>>, states: bool) -> Result<(Vec<VictimName>, Vec<Corner>)> {
    let labels = |list: &[VictimName]| list.iter().map(VictimName::label).collect::<Vec<_>>().join(", ");

    // the study file's own states, then each name asked for
    for victim in &study.victims {
        states::check_state(kit, victim).with_context(|| study.path.display().to_string())?;
    }
    let expanded = if states { states::expand(kit, &study.victims)? } else { study.victims.clone() };
    let victims = match victims {
        None => expanded,
        Some(names) => {
            let mut chosen: Vec<VictimName> = Vec::new();
            for name in names {
                let parsed = VictimName::parse(&name).ok_or_else(|| anyhow!("victim '{name}' is not CELL:PIN or CELL:PIN:WHEN"))?;
                states::check_state(kit, &parsed)?;
                let picked = if states {
                    let wanted = states::states_of(kit, &parsed)?;
                    if let Some(missing) = wanted.iter().find(|victim| !expanded.contains(victim)) {
                        bail!("victim {} is not among the arcs that {} runs with --states ({})", missing.label(), study.path.display(), labels(&expanded));
                    }
                    wanted
                } else {
                    let victim = study.victims.iter().find(|victim| victim.label() == name).ok_or_else(|| anyhow!("victim {name} is not in {} (it has {})", study.path.display(), labels(&study.victims)))?;
                    vec![victim.clone()]
                };
                for victim in picked {
                    if !chosen.contains(&victim) {
                        chosen.push(victim);
                    }
                }
            }
            chosen
        }
    };
    let corner_names = corners.unwrap_or_else(|| study.corners.clone());
    for name in &corner_names {
        if !study.corners.contains(name) {
            bail!("corner {name} is not in {} (it has {})", study.path.display(), study.corners.join(", "));
        }
    }
    let defined = config::read_corners(&project.specification)?;
    let mut chosen_corners = Vec::new();
    for name in &corner_names {
        chosen_corners.push(config::find_corner(&defined, name, &project.specification)?.clone());
    }
    for victim in &victims {
        let (_, logic) = characterise::load_cell(kit, &victim.cell).with_context(|| format!("victim {}", victim.label()))?;
        states::pin_arc(&logic, victim)?;
        let buffer = sweep::buffer_of(&victim.cell)?;
        characterise::load_cell(kit, &buffer).with_context(|| format!("buffer {buffer} of victim {}", victim.label()))?;
    }
    Ok((victims, chosen_corners))
}

/// What `prong noise` does with the chosen batches.
#[derive(Debug, Clone, PartialEq)]
pub enum Mode {
    /// Run the batches, then write the report
    Whole,
    /// Run the batches and write their files, but no report
    BatchOnly,
    /// Run nothing; write the report from the files on disk
    ReportOnly,
    /// Run nothing; write one shell line a batch to the file
    JobsFile(PathBuf),
}

/// The options that chose the batches, given again to the report step.
struct Selection {
    victims: Option<Vec<String>>,
    corners: Option<Vec<String>>,
    report: Option<PathBuf>,
    states: bool,
}

#[allow(clippy::too_many_arguments)]
pub fn noise(root: &Path, study_path: &Path, victims: Option<Vec<String>>, corners: Option<Vec<String>>, states: bool, jobs: Option<usize>, report: Option<PathBuf>, mode: Mode) -> Result<()> {
    let project = Project::read(root)?;
    let kit = Kit::from_env()?;
    let study_path = if study_path.is_absolute() { study_path.to_path_buf() } else { root.join(study_path) };
    let study = Study::read(&study_path)?;
    let selection = Selection { victims: victims.clone(), corners: corners.clone(), report: report.clone(), states };
    let study = if states { states::expand_study(&kit, &study)? } else { study };
    let (victims, corners) = resolve(&kit, &study, &project, victims, corners, states)?;

    // the library tables that the states section of the report will read, before any run
    let wire = circuit::read_layer_rc(&kit.flow_home.join("platforms/asap7/setRC.tcl"), &study.wire_layer)?;
    if mode != Mode::BatchOnly {
        states::check_records(&project.root, &study, &wire, &victims, &corners)?;
    }

    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    if jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    if let Mode::JobsFile(path) = &mode {
        return jobs_file(path, &project.root, &study_path, &victims, &corners, &selection, jobs);
    }
    let command = std::env::args().collect::<Vec<_>>().join(" ");
    let made_by = format!("Written by `{command}` (PRONG {}, {})", env!("CARGO_PKG_VERSION"), characterise::commit_note());
    let started = Instant::now();

    // each arc at each corner in turn, every worker on it
    let mut summaries: Vec<ArcSummary> = Vec::new();
    if mode != Mode::ReportOnly {
        eprintln!("study {}: {} victim arc(s) at {} corner(s) with {jobs} worker(s)", study.name, victims.len(), corners.len());
        for victim in &victims {
            for corner in &corners {
                let summary = sweep::study_arc(&kit, &project.root, &study, victim, corner, jobs, &made_by).with_context(|| format!("{} at {}", victim.label(), corner.name))?;
                eprintln!(
                    "{} at {}: {} transients, {} point(s) without a value, {} measured on a retry, {:.0} s{}",
                    summary.victim,
                    summary.corner,
                    summary.transients,
                    summary.failed_points,
                    summary.retried_points,
                    summary.seconds,
                    if summary.faults().is_empty() { String::new() } else { format!("; {}", summary.faults().join("; ")) }
                );
                if mode == Mode::BatchOnly {
                    println!("{}", sweep::summary_path(&project.root, &study, victim, &corner.name).display());
                }
                summaries.push(summary);
            }
        }
    }
    if mode == Mode::BatchOnly {
        return verdict(&study, &summaries, started);
    }

    // report from the files on disk
    let report_dir = report.map(|dir| if dir.is_absolute() { dir } else { project.root.join(dir) }).unwrap_or_else(|| sweep::study_dir(&project.root, &study).join("report"));
    let mut arcs: Vec<ArcResult> = Vec::new();
    let mut unreadable = Vec::new();
    for victim in &victims {
        for corner in &corners {
            match sweep::load_arc(&project.root, &study, victim, &corner.name) {
                Ok(arc) => arcs.push(arc),
                Err(error) => unreadable.push(format!("{error:#}")),
            }
        }
    }
    if !unreadable.is_empty() {
        for reason in &unreadable {
            eprintln!("{reason}");
        }
        bail!("{} of {} batch(es) of study {} cannot be read; no report is written", unreadable.len(), victims.len() * corners.len(), study.name);
    }
    let wall = if mode == Mode::ReportOnly { None } else { Some(started.elapsed().as_secs_f64()) };
    let pins = states::compare(&study, &arcs, &wire, &mut |corner, cell| states::read_record(&project.root, corner, cell))?;
    let mut written = document::write_report(&report_dir, &study, &arcs, &made_by, wall, &pins)?;
    written.push(worst::write_study_worst(&report_dir, &study, &arcs, &made_by)?);
    for path in &written {
        println!("{}", path.display());
    }
    let summaries: Vec<ArcSummary> = arcs.into_iter().map(|arc| arc.summary).collect();
    verdict(&study, &summaries, started)
}

/// Print the totals and fail on any study fault: a stop, an unfinished search or a failed rail check.
fn verdict(study: &Study, summaries: &[ArcSummary], started: Instant) -> Result<()> {
    let mut faults = Vec::new();
    for summary in summaries {
        for fault in summary.faults() {
            faults.push(format!("{} at {}: {fault}", summary.victim, summary.corner));
        }
    }
    let transients: usize = summaries.iter().map(|summary| summary.transients).sum();
    let failed: usize = summaries.iter().map(|summary| summary.failed_points).sum();
    eprintln!("study {}: {} arc(s), {transients} transients, {failed} point(s) without a value, {:.0} s", study.name, summaries.len(), started.elapsed().as_secs_f64());
    if !faults.is_empty() {
        for fault in &faults {
            eprintln!("study fault: {fault}");
        }
        bail!("the study has {} fault(s); an unfinished arc is reported, never taken as its worst", faults.len());
    }
    Ok(())
}

/// One line of a jobs file: the batch of a victim at a corner, runnable by `sh` from any folder.
pub fn batch_line(root: &Path, program: &Path, study: &Path, victim: &str, corner: &str, states: bool) -> Result<String> {
    let text = |path: &Path| path.to_str().map(characterise::shell_word).with_context(|| format!("{} is not UTF-8, so it cannot go in a jobs file", path.display()));
    // refuse a comma here, because --victims would split the label there
    if victim.contains(',') {
        bail!("victim {victim} holds a comma, which --victims would take as two victims");
    }
    Ok(format!(
        "cd {} && {} noise --study {}{} --victims {} --corners {} --jobs 1 --batch-only",
        text(root)?,
        text(program)?,
        text(study)?,
        if states { " --states" } else { "" },
        characterise::shell_word(victim),
        characterise::shell_word(corner)
    ))
}

/// Write one batch line for each victim at each corner, in the order a whole run takes them.
fn jobs_file(path: &Path, root: &Path, study_path: &Path, victims: &[VictimName], corners: &[Corner], selection: &Selection, jobs: usize) -> Result<()> {
    let root = std::fs::canonicalize(root).with_context(|| format!("cannot resolve the project folder {}", root.display()))?;
    let program = std::env::current_exe().context("cannot find the path of the running prong")?;

    // name the study file from the project folder where it lies inside it
    let study_path = std::fs::canonicalize(study_path).with_context(|| format!("cannot resolve the study file {}", study_path.display()))?;
    let study = study_path.strip_prefix(&root).map(Path::to_path_buf).unwrap_or_else(|_| study_path.clone());

    let mut text = String::new();
    for victim in victims {
        for corner in corners {
            text.push_str(&batch_line(&root, &program, &study, &victim.label(), &corner.name, selection.states)?);
            text.push('\n');
        }
    }
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot write the jobs file {}: cannot make its folder", path.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write the jobs file {}", path.display()))?;

    // repeat the selection in the report line
    let word = |path: &Path| characterise::shell_word(&path.to_string_lossy());
    let mut report = vec![word(&program), "noise".to_string(), "--study".to_string(), word(&study)];
    if selection.states {
        report.push("--states".to_string());
    }
    if let Some(victims) = &selection.victims {
        report.extend(["--victims".to_string(), characterise::shell_word(&victims.join(","))]);
    }
    if let Some(corners) = &selection.corners {
        report.extend(["--corners".to_string(), characterise::shell_word(&corners.join(","))]);
    }
    if let Some(folder) = &selection.report {
        report.extend(["--report".to_string(), word(folder)]);
    }
    report.push("--report-only".to_string());
    eprintln!("wrote {} batch line(s) to {}; run them, then write the report:", victims.len() * corners.len(), path.display());
    eprintln!("  parallel -j {jobs} < {}", word(path));
    eprintln!("  cd {} && {}", word(&root), report.join(" "));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn batch_lines_give_back_their_words_under_sh() {
        let folder = std::env::temp_dir().join(format!("prong-batch {}", std::process::id()));
        let root = folder.join("it's (here)");
        std::fs::create_dir_all(&root).unwrap();

        // print each word the line passes on its own line
        let program = folder.join("words");
        std::fs::write(&program, "#!/bin/sh\nfor word in \"$@\"; do printf '%s\\n' \"$word\"; done\n").unwrap();
        std::process::Command::new("chmod").arg("+x").arg(&program).status().unwrap();

        for victim in ["BUFx4_ASAP7_75t_R:A", "XOR2xp5_ASAP7_75t_R:A:!B", "AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2)", "X:A:it's $HOME `id`"] {
            let line = batch_line(&root, &program, Path::new("studies/arcs r.toml"), victim, "tt_hot", false).unwrap();
            eprintln!("{line}");
            let out = std::process::Command::new("sh").arg("-c").arg(format!("{line} && pwd")).current_dir("/").output().unwrap();
            assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
            let printed = String::from_utf8(out.stdout).unwrap();
            let words: Vec<&str> = printed.lines().collect();
            assert_eq!(words, ["noise", "--study", "studies/arcs r.toml", "--victims", victim, "--corners", "tt_hot", "--jobs", "1", "--batch-only", root.to_str().unwrap()], "{line}");
        }

        // refuse a label that --victims would split
        let error = batch_line(&root, &program, Path::new("studies/ci.toml"), "X:A:B,C", "tt_hot", false).unwrap_err().to_string();

        // a states line asks for the states again, so that its label is accepted
        let line = batch_line(&root, &program, Path::new("studies/states.toml"), "MAJx2_ASAP7_75t_R:B:(!A * C)", "tt_cold", true).unwrap();
        assert!(line.contains(" noise --study studies/states.toml --states --victims 'MAJx2_ASAP7_75t_R:B:(!A * C)' --corners tt_cold --jobs 1 --batch-only"), "{line}");
        assert!(error.contains("victim X:A:B,C holds a comma"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
