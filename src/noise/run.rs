// The noise command

use super::circuit;
use super::document;
use super::states;
use super::study::{Study, VictimName};
use super::sweep::{self, ArcResult, ArcSummary};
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
        if !logic.arcs.iter().any(|arc| arc.pin == victim.pin) {
            bail!("victim {}: {} has no arc from pin {} (its inputs are {})", victim.label(), victim.cell, victim.pin, logic.inputs.join(", "));
        }
        let buffer = sweep::buffer_of(&victim.cell)?;
        characterise::load_cell(kit, &buffer).with_context(|| format!("buffer {buffer} of victim {}", victim.label()))?;
    }
    Ok((victims, chosen_corners))
}

#[allow(clippy::too_many_arguments)]
pub fn noise(root: &Path, study_path: &Path, victims: Option<Vec<String>>, corners: Option<Vec<String>>, states: bool, jobs: Option<usize>, report: Option<PathBuf>, report_only: bool) -> Result<()> {
    let project = Project::read(root)?;
    let kit = Kit::from_env()?;
    let study_path = if study_path.is_absolute() { study_path.to_path_buf() } else { root.join(study_path) };
    let study = Study::read(&study_path)?;
    let study = if states { states::expand_study(&kit, &study)? } else { study };
    let (victims, corners) = resolve(&kit, &study, &project, victims, corners, states)?;

    // the library tables that the states section will read
    let wire = circuit::read_layer_rc(&kit.flow_home.join("platforms/asap7/setRC.tcl"), &study.wire_layer)?;
    states::check_records(&project.root, &study, &wire, &victims, &corners)?;

    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    if jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    let command = std::env::args().collect::<Vec<_>>().join(" ");
    let made_by = format!("Written by `{command}` (PRONG {}, {})", env!("CARGO_PKG_VERSION"), characterise::commit_note());
    let started = Instant::now();

    // each arc at each corner in turn, every worker on it
    let mut summaries: Vec<ArcSummary> = Vec::new();
    if !report_only {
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
                summaries.push(summary);
            }
        }
    }

    // report from the files on disk
    let report_dir = report.map(|dir| if dir.is_absolute() { dir } else { project.root.join(dir) }).unwrap_or_else(|| sweep::study_dir(&project.root, &study).join("report"));
    let mut arcs: Vec<ArcResult> = Vec::new();
    for victim in &victims {
        for corner in &corners {
            arcs.push(sweep::load_arc(&project.root, &study, victim, &corner.name)?);
        }
    }
    let wall = if report_only { None } else { Some(started.elapsed().as_secs_f64()) };
    let pins = states::compare(&study, &arcs, &wire, &mut |corner, cell| states::read_record(&project.root, corner, cell))?;
    let written = document::write_report(&report_dir, &study, &arcs, &made_by, wall, &pins)?;
    for path in &written {
        println!("{}", path.display());
    }

    // verdict
    let mut faults = Vec::new();
    for arc in &arcs {
        for fault in arc.summary.faults() {
            faults.push(format!("{} at {}: {fault}", arc.summary.victim, arc.summary.corner));
        }
    }
    let transients: usize = arcs.iter().map(|arc| arc.summary.transients).sum();
    let failed: usize = arcs.iter().map(|arc| arc.summary.failed_points).sum();
    eprintln!("study {}: {} arc(s), {transients} transients, {failed} point(s) without a value, {:.0} s", study.name, arcs.len(), started.elapsed().as_secs_f64());
    if !faults.is_empty() {
        for fault in &faults {
            eprintln!("study fault: {fault}");
        }
        bail!("the study has {} fault(s); an unfinished arc is reported, never taken as its worst", faults.len());
    }
    Ok(())
}
