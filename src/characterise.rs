// Sessions, worker pool and library files

use crate::config::{self, Corner};
use crate::grids::GridFile;
use crate::header::{self, Header};
use crate::liberty::{self, CellModel};
use crate::logic::{self, Logic};
use crate::netlist::{self, FlatCell};
use crate::ngspice::RunFolder;
use crate::ngspice::SessionLog;
use crate::plan::{self, ArcDeck, BlockRequest, DeckOptions, Grid};
use crate::tables::{self, LeakageState, OperatingPoint};
use crate::verilog;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};
use std::time::{Duration, Instant};

/// Kit locations, read once.
#[derive(Debug, Clone)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub flow_home: PathBuf,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let pdk_root = config::env_path("PDK_ROOT")?;
        let flow_home = config::env_path("FLOW_HOME")?;
        let probe = pdk_root.join("asap7/netlist");
        if !probe.is_dir() {
            bail!("$PDK_ROOT is {}, which has no asap7/netlist folder", pdk_root.display());
        }
        Ok(Kit { pdk_root, flow_home })
    }

    pub fn netlist(&self, cell: &str) -> Result<PathBuf> {
        let flavour = config::flavour_of(cell)?;
        Ok(netlist::kit_netlist(&self.pdk_root, config::flavour_suffix(flavour)))
    }
}

/// The cell as the kit's netlist gives it, and its recognised logic.
pub fn load_cell(kit: &Kit, cell: &str) -> Result<(FlatCell, Logic)> {
    let path = kit.netlist(cell)?;
    let flat = netlist::read_cell(&path, cell)?;
    let logic = logic::recognise(&flat)?;
    Ok((flat, logic))
}

/// Header and this cell's grid at a corner's process.
pub fn cell_grid(kit: &Kit, cell: &str, corner: &Corner) -> Result<(Header, Grid, f64)> {
    let flavour = config::flavour_of(cell)?;
    let files = header::family_files(&kit.flow_home, flavour, corner.process)?;
    let header = header::read_header(&files)?;
    let grid = header::cell_grid(&files, cell)?;
    let area = header::lef_area(&header::lef_file(&kit.flow_home, flavour)?, cell)?;
    Ok((header, Grid { slews_ps: grid.index_1, loads_ff: grid.index_2 }, area))
}

/// The corner's model file and the cell's run folder, build/runs/CORNER/CELL.
pub(crate) fn run_folder(kit: &Kit, root: &Path, flat: &FlatCell, corner: &Corner) -> Result<(PathBuf, RunFolder)> {
    let (models, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    let dir = root.join("build/runs").join(&corner.name).join(&flat.name);
    let folder = RunFolder::prepare(&dir, &flat.spice, &plan::spiceinit(&osdi))?;
    Ok((models, folder))
}

/// File a finished session leaves in its run folder, which `--collect` reads.
pub const MODEL_FILE: &str = "model.json";

/// A finished session's cell model and the command that made it.
#[derive(Debug, Serialize, Deserialize)]
pub struct SessionRecord {
    pub made_by: String,
    pub corner: String,
    pub model: CellModel,
}

pub fn model_path(root: &Path, corner: &str, cell: &str) -> PathBuf {
    root.join("build/runs").join(corner).join(cell).join(MODEL_FILE)
}

pub fn save_model(root: &Path, corner: &str, model: &CellModel, made_by: &str) -> Result<()> {
    let path = model_path(root, corner, &model.name);
    let record = SessionRecord { made_by: made_by.to_string(), corner: corner.to_string(), model: model.clone() };
    std::fs::write(&path, serde_json::to_string(&record)?).with_context(|| format!("cannot write {}", path.display()))
}

/// The model a finished session left, checked against the cell and corner asked for.
pub fn load_model(root: &Path, corner: &str, cell: &str) -> Result<CellModel> {
    let path = model_path(root, corner, cell);
    let text = std::fs::read_to_string(&path).with_context(|| {
        format!("no finished session of {cell} at {corner} ({} is missing); run `prong characterise --cells {cell} --corners {corner}` first", path.display())
    })?;
    let record: SessionRecord = serde_json::from_str(&text).with_context(|| format!("{} is not a session record", path.display()))?;
    if record.model.name != cell || record.corner != corner {
        bail!("{} holds {} at {}, not {cell} at {corner}", path.display(), record.model.name, record.corner);
    }
    Ok(record.model)
}

/// Counters the progress line reads.
#[derive(Default)]
pub struct Progress {
    pub points_done: AtomicUsize,
    pub points_total: AtomicUsize,
    pub sessions_done: AtomicUsize,
}

/// One cell at one corner: arcs, pin capacitance and leakage, each in its own ngspice session.
pub fn characterise_cell(kit: &Kit, root: &Path, cell: &str, corner: &Corner, grid_file: &GridFile, progress: &Progress) -> Result<CellModel> {
    let (flat, logic) = load_cell(kit, cell)?;
    let (header, grid, area) = cell_grid(kit, cell, corner)?;
    let pin_grids = grid_file.pin_grids(cell, &corner.name, &logic.inputs, &grid)?;
    let (models, folder) = run_folder(kit, root, &flat, corner)?;
    // drop an earlier session's record, so a failed session leaves none for --collect
    let record = model_path(root, &corner.name, cell);
    if record.exists() {
        std::fs::remove_file(&record).with_context(|| format!("cannot remove {}", record.display()))?;
    }

    // arcs, with failed points run again on the next rung of the timing ladder
    let requests = plan::arc_requests(&flat, &logic, &pin_grids, &DeckOptions::default())?;
    let points: usize = 2 * requests.iter().map(|request| request.slew_indexes.len() * request.load_indexes.len()).sum::<usize>();
    progress.points_total.fetch_add(points, Ordering::Relaxed);
    let counted = AtomicUsize::new(0);
    let ladder = run_arc_ladder(&folder, "arc", &flat, &logic, &requests, &header, corner, &models, &|seen| {
        let seen = seen.min(points);
        let before = counted.swap(seen, Ordering::Relaxed);
        if seen > before {
            progress.points_done.fetch_add(seen - before, Ordering::Relaxed);
        }
    });
    // points that never began still count as done, as failed ones
    progress.points_done.fetch_add(points - counted.load(Ordering::Relaxed).min(points), Ordering::Relaxed);
    let ladder = ladder?;
    let arcs = tables::arc_tables(cell, &logic, &ladder.deck, &ladder.log, corner.vdd).with_context(|| format!("{cell} at {}", corner.name))?;

    // pin capacitance on the slowest edge of the grid and its smallest load
    let mut cap_states = Vec::new();
    for arc in &logic.arcs {
        for state in &arc.states {
            cap_states.push((arc.pin.clone(), state.side.clone()));
        }
    }
    let slowest = *grid.slews_ps.last().ok_or_else(|| anyhow!("{cell}: empty slew grid"))?;
    let smallest = grid.loads_ff[0];
    let cap_deck = plan::pin_cap_deck(&flat, &logic.inputs, &cap_states, slowest, smallest, &header, corner, &models)?;
    let cap_log = folder.run("pin_cap.sp", &cap_deck.text)?;
    let capacitances = tables::pin_capacitances(cell, &cap_deck, &cap_log).with_context(|| format!("{cell} at {}", corner.name))?;

    let leakage = leakage_states(&folder, &flat, &logic, corner, &models).with_context(|| format!("{cell} at {}", corner.name))?;

    Ok(CellModel {
        name: cell.to_string(),
        area,
        logic,
        arcs,
        capacitances,
        leakage,
        slews: grid.slews_ps,
        loads: grid.loads_ff,
        timing_rungs: ladder.notes,
    })
}

/// An arc session run up the timing ladder, with the log of each failed point replaced by the
/// rung that served it.
pub struct LadderRun {
    pub deck: ArcDeck,
    pub log: SessionLog,
    /// Points served by a later rung, one line a block
    pub notes: Vec<String>,
}

/// Run the requested arc states on the first rung of the timing ladder, then each block that
/// holds a failed point again on the next rung, as `NAME.sp`, `NAME_RUNG.sp` and so on.
#[allow(clippy::too_many_arguments)]
pub fn run_arc_ladder(
    folder: &RunFolder,
    name: &str,
    flat: &FlatCell,
    logic: &Logic,
    requests: &[BlockRequest],
    header: &Header,
    corner: &Corner,
    models: &Path,
    on_points: &(dyn Fn(usize) + Sync),
) -> Result<LadderRun> {
    let (_, first_options) = plan::TIMING_RUNGS[0];
    let deck = plan::arc_session(flat, logic, requests, header, corner, models, 1.0, first_options)?;
    let mut log = folder.run_watched(&format!("{name}.sp"), &deck.text, on_points)?;
    let mut notes = Vec::new();
    for (rung_name, options) in plan::TIMING_RUNGS.iter().skip(1) {
        // blocks with a failed point, by request
        let failed = |block: &plan::Block| {
            block.slew_indexes.iter().any(|i| block.load_indexes.iter().any(|j| log.values(&format!("{}[{i},{j}]", block.id), &[]).is_err()))
        };
        let retry: Vec<BlockRequest> = requests
            .iter()
            .filter(|request| {
                deck.blocks.iter().any(|block| block.arc == request.arc && block.state == request.state && block.grid == request.grid && failed(block))
            })
            .cloned()
            .collect();
        if retry.is_empty() {
            break;
        }
        let retry_deck = plan::arc_session(flat, logic, &retry, header, corner, models, 1.0, options)?;
        let retry_log = folder.run(&format!("{name}_{rung_name}.sp"), &retry_deck.text)?;

        // take each failed point from the later rung where it ran there
        for block in &deck.blocks {
            let Some(again) = retry_deck.blocks.iter().find(|other| {
                other.arc == block.arc && other.state == block.state && other.input_rise == block.input_rise && other.grid == block.grid
            }) else {
                continue;
            };
            let mut served = 0;
            for i in &block.slew_indexes {
                for j in &block.load_indexes {
                    let id = format!("{}[{i},{j}]", block.id);
                    if log.values(&id, &[]).is_ok() {
                        continue;
                    }
                    let Some(point) = retry_log.points.iter().find(|point| point.id == format!("{}[{i},{j}]", again.id)) else {
                        continue;
                    };
                    if point.failure.is_none() && retry_log.prelude_failure.is_none() {
                        served += 1;
                    }
                    let renamed = crate::ngspice::PointLog {
                        id: id.clone(),
                        values: point.values.iter().map(|(key, value)| (key.replacen(&format!("{}_", again.id), &format!("{}_", block.id), 1), *value)).collect(),
                        failure: point.failure.clone().or_else(|| retry_log.prelude_failure.clone()).map(|reason| format!("{rung_name} rung: {reason}")),
                    };
                    match log.points.iter_mut().find(|point| point.id == id) {
                        Some(slot) => *slot = renamed,
                        None => log.points.push(renamed),
                    }
                }
            }
            if served > 0 {
                let arc = &logic.arcs[block.arc];
                notes.push(format!(
                    "{} to {} with {}, input {}: {served} point(s) on the {rung_name} rung ({})",
                    arc.pin,
                    arc.output,
                    arc.states[block.state].when,
                    if block.input_rise { "rise" } else { "fall" },
                    options
                ));
            }
        }
    }
    Ok(LadderRun { deck, log, notes })
}

/// Leakage of every input vector, climbing the solver ladder for vectors that fail.
pub fn leakage_states(folder: &RunFolder, flat: &FlatCell, logic: &Logic, corner: &Corner, models: &Path) -> Result<Vec<LeakageState>> {
    let count = 1usize << logic.inputs.len();
    let mut results: Vec<Option<LeakageState>> = vec![None; count];
    let mut reasons: Vec<Vec<String>> = vec![Vec::new(); count];
    for (rung, (rung_name, _)) in plan::LEAKAGE_RUNGS.iter().enumerate() {
        let pending: Vec<usize> = (0..count).filter(|&v| results[v].is_none()).collect();
        if pending.is_empty() {
            break;
        }
        let deck = plan::leakage_deck(flat, logic, &pending, rung, corner, models)?;
        let log = folder.run(&format!("leakage_{rung_name}.sp"), &deck)?;
        for &vector in &pending {
            match operating_point(flat, logic, &log, vector).and_then(|point| tables::accept_operating_point(&point, corner.vdd)) {
                Ok(power) => {
                    results[vector] = Some(LeakageState {
                        when: logic::when_of(&logic.vector(vector)),
                        power_pw: power,
                        rung: rung_name.to_string(),
                    })
                }
                Err(reason) => reasons[vector].push(format!("{rung_name}: {reason}")),
            }
        }
    }
    let mut out = Vec::new();
    for (vector, result) in results.into_iter().enumerate() {
        match result {
            Some(state) => out.push(state),
            None => bail!(
                "leakage at {} failed every solver rung ({})",
                logic::when_of(&logic.vector(vector)),
                reasons[vector].join("; ")
            ),
        }
    }
    Ok(out)
}

/// Solve the start vector of every arc state up the timing ladder, as the timing runs start.
/// Each vector comes with the rung that served it, or the last rung tried and every reason.
pub fn check_start_vectors(kit: &Kit, root: &Path, cell: &str, corner: &Corner) -> Result<Vec<(usize, &'static str, std::result::Result<f64, String>)>> {
    let (flat, logic) = load_cell(kit, cell)?;
    let (models, folder) = run_folder(kit, root, &flat, corner)?;
    let vectors = plan::start_vectors(&logic);
    let mut results: Vec<(usize, &'static str, std::result::Result<f64, String>)> =
        vectors.iter().map(|&vector| (vector, plan::TIMING_RUNGS[0].0, Err("not run".to_string()))).collect();
    for (rung, (rung_name, options)) in plan::TIMING_RUNGS.iter().enumerate() {
        let pending: Vec<usize> = results.iter().filter(|(_, _, result)| result.is_err()).map(|(vector, _, _)| *vector).collect();
        if pending.is_empty() {
            break;
        }
        let deck = plan::operating_point_deck(&flat, &logic, &pending, rung_name, options, corner, &models)?;
        let deck_name = if rung == 0 { "start.sp".to_string() } else { format!("start_{rung_name}.sp") };
        let log = folder.run(&deck_name, &deck)?;
        for entry in results.iter_mut().filter(|(vector, _, _)| pending.contains(vector)) {
            let result = operating_point(&flat, &logic, &log, entry.0).and_then(|point| tables::accept_operating_point(&point, corner.vdd));
            let earlier = match &entry.2 {
                Err(reason) if rung > 0 => format!("{reason}; "),
                _ => String::new(),
            };
            entry.1 = rung_name;
            entry.2 = result.map_err(|reason| format!("{earlier}{rung_name}: {reason}"));
        }
    }
    Ok(results)
}

pub fn operating_point(flat: &FlatCell, logic: &Logic, log: &crate::ngspice::SessionLog, vector: usize) -> std::result::Result<OperatingPoint, String> {
    let id = vector.to_string();
    let mut names = vec![format!("v{id}_i_vdd"), format!("v{id}_i_vss")];
    for pin in &logic.inputs {
        names.push(format!("v{id}_i_{}", pin.to_ascii_lowercase()));
    }
    for out in &flat.outputs {
        names.push(format!("v{id}_v_{}", out.to_ascii_lowercase()));
    }
    let values = log.values(&id, &names)?;
    let levels = logic.vector(vector);
    let inputs = logic
        .inputs
        .iter()
        .enumerate()
        .map(|(k, pin)| (pin.clone(), levels[k].1, values[2 + k]))
        .collect();
    let outputs = flat
        .outputs
        .iter()
        .enumerate()
        .map(|(k, out)| {
            let expected = logic.outputs.iter().find(|o| o.name == *out).map(|o| o.truth[vector]);
            expected
                .map(|level| (out.clone(), level, values[2 + logic.inputs.len() + k]))
                .ok_or_else(|| format!("output {out} has no truth table"))
        })
        .collect::<std::result::Result<Vec<_>, String>>()?;
    Ok(OperatingPoint { i_vdd: values[0], i_vss: values[1], inputs, outputs })
}

pub struct Summary {
    pub written: Vec<PathBuf>,
    pub failures: Vec<String>,
    pub sessions: usize,
    pub points: usize,
    pub seconds: f64,
}

fn provenance(command: &str) -> String {
    format!("Generated by `{command}` (PRONG {}, {}); do not edit", env!("CARGO_PKG_VERSION"), commit_note())
}

/// The checkout's commit, and whether it has uncommitted changes.
pub fn commit_note() -> String {
    let commit = std::process::Command::new("git")
        .args(["rev-parse", "--short=12", "HEAD"])
        .output()
        .ok()
        .filter(|out| out.status.success())
        .map(|out| String::from_utf8_lossy(&out.stdout).trim().to_string());
    let dirty = std::process::Command::new("git")
        .args(["status", "--porcelain", "--untracked-files=no"])
        .output()
        .ok()
        .filter(|out| out.status.success())
        .map(|out| !out.stdout.is_empty());
    match (commit, dirty) {
        (Some(commit), Some(true)) => format!("commit {commit} with uncommitted changes"),
        (Some(commit), _) => format!("commit {commit}"),
        _ => "outside a git checkout".to_string(),
    }
}

/// Characterise cells at corners with a pool of workers, then write one library per corner.
/// With `write` false the sessions only leave their records, for a later `--collect`.
#[allow(clippy::too_many_arguments)]
pub fn build(kit: &Kit, root: &Path, cells: &[String], corners: &[Corner], grid_file: &GridFile, jobs: usize, command: &str, write: bool) -> Result<Summary> {
    let started = Instant::now();
    let work: Vec<(String, Corner)> =
        corners.iter().flat_map(|corner| cells.iter().map(move |cell| (cell.clone(), corner.clone()))).collect();
    let next = AtomicUsize::new(0);
    let progress = Arc::new(Progress::default());
    let results: Mutex<Vec<Option<Result<CellModel>>>> = Mutex::new((0..work.len()).map(|_| None).collect());
    let done = std::sync::atomic::AtomicBool::new(false);

    std::thread::scope(|scope| {
        // progress line on standard error
        let reporter = {
            let progress = progress.clone();
            let total_sessions = work.len();
            let done = &done;
            scope.spawn(move || {
                let terminal = std::io::stderr().is_terminal();
                let mut last_line = Instant::now();
                loop {
                    let finished = done.load(Ordering::Relaxed);
                    let line = format!(
                        "sessions {}/{}  points {}/{}  {:.0} s",
                        progress.sessions_done.load(Ordering::Relaxed),
                        total_sessions,
                        progress.points_done.load(Ordering::Relaxed),
                        progress.points_total.load(Ordering::Relaxed),
                        started.elapsed().as_secs_f64()
                    );
                    if terminal {
                        eprint!("\r{line}   ");
                    } else if finished || last_line.elapsed() > Duration::from_secs(30) {
                        eprintln!("{line}");
                        last_line = Instant::now();
                    }
                    if finished {
                        if terminal {
                            eprintln!();
                        }
                        break;
                    }
                    std::thread::sleep(Duration::from_millis(500));
                }
            })
        };
        let workers: Vec<_> = (0..jobs.max(1))
            .map(|_| {
                scope.spawn(|| {
                    loop {
                        let k = next.fetch_add(1, Ordering::SeqCst);
                        if k >= work.len() {
                            break;
                        }
                        let (cell, corner) = &work[k];
                        let session_start = Instant::now();
                        let result = characterise_cell(kit, root, cell, corner, grid_file, &progress);
                        match &result {
                            Ok(model) => {
                                let edges: usize = model.arcs.iter().flat_map(|arc| &arc.power).map(|group| 2 * group.rise_power.values.len() * group.rise_power.index_2.len()).sum();
                                eprintln!("\n{cell} at {}: {edges} edges in {:.1} s", corner.name, session_start.elapsed().as_secs_f64());
                            }
                            Err(error) => eprintln!("\n{cell} at {}: {error:#}", corner.name),
                        }
                        progress.sessions_done.fetch_add(1, Ordering::Relaxed);
                        results.lock().unwrap()[k] = Some(result);
                    }
                })
            })
            .collect();
        for worker in workers {
            let _ = worker.join();
        }
        done.store(true, Ordering::Relaxed);
        let _ = reporter.join();
    });

    let results = results.into_inner().unwrap();
    let note = provenance(command);
    let mut failures = Vec::new();
    let mut found = Vec::new();
    for ((cell, corner), result) in work.iter().zip(results) {
        match result {
            Some(Ok(model)) => {
                save_model(root, &corner.name, &model, &note)?;
                found.push((corner.name.clone(), model));
            }
            Some(Err(error)) => failures.push(format!("{cell} at {}: {error:#}", corner.name)),
            None => failures.push(format!("{cell} at {}: the worker stopped before it", corner.name)),
        }
    }
    let written = if write { write_outputs(kit, root, cells, corners, &found, &note)? } else { Vec::new() };
    Ok(Summary {
        written,
        failures,
        sessions: work.len(),
        points: progress.points_total.load(Ordering::Relaxed),
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Libraries and Verilog from the records that finished sessions left in build/runs.
pub fn collect(kit: &Kit, root: &Path, cells: &[String], corners: &[Corner], command: &str) -> Result<Summary> {
    let started = Instant::now();
    let mut failures = Vec::new();
    let mut found = Vec::new();
    for corner in corners {
        for cell in cells {
            match load_model(root, &corner.name, cell) {
                Ok(model) => found.push((corner.name.clone(), model)),
                Err(error) => failures.push(format!("{cell} at {}: {error:#}", corner.name)),
            }
        }
    }
    let written = write_outputs(kit, root, cells, corners, &found, &provenance(command))?;
    Ok(Summary { written, failures, sessions: 0, points: 0, seconds: started.elapsed().as_secs_f64() })
}

/// One library per corner of the models found, and one Verilog model a cell.
fn write_outputs(kit: &Kit, root: &Path, cells: &[String], corners: &[Corner], found: &[(String, CellModel)], note: &str) -> Result<Vec<PathBuf>> {
    let model_at = |corner: &str, cell: &str| found.iter().find(|(c, model)| c == corner && model.name == cell).map(|(_, model)| model);
    let mut written = Vec::new();
    for corner in corners {
        // library order follows the cell list
        let models: Vec<CellModel> = cells.iter().filter_map(|cell| model_at(&corner.name, cell).cloned()).collect();
        if models.is_empty() {
            continue;
        }
        let header = header_for(kit, &models, corner)?;
        let text = liberty::write_library(corner, &header, &models, note);
        let path = root.join("build/lib").join(&corner.name).join(format!("prong_{}.lib", corner.name));
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        written.push(path);
    }

    // Verilog once a cell, its delays from the first corner that built it
    for cell in cells {
        let first = corners.iter().find_map(|corner| model_at(&corner.name, cell).map(|model| (model, corner.name.as_str())));
        let Some((model, corner)) = first else {
            continue;
        };
        let verilog = root.join("build/verilog").join(format!("{cell}.v"));
        std::fs::create_dir_all(verilog.parent().unwrap())?;
        std::fs::write(&verilog, verilog::write_module(&model.logic, Some((model, corner)), note)?)
            .with_context(|| format!("cannot write {}", verilog.display()))?;
    }
    Ok(written)
}

/// The shipped header of every flavour in the library, which must agree.
fn header_for(kit: &Kit, models: &[CellModel], corner: &Corner) -> Result<Header> {
    let mut files = Vec::new();
    for model in models {
        let flavour = config::flavour_of(&model.name)?;
        for file in header::family_files(&kit.flow_home, flavour, corner.process)? {
            if !files.contains(&file) {
                files.push(file);
            }
        }
    }
    header::read_header(&files)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn model(name: &str) -> CellModel {
        let netlist = ".subckt TINV VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2\nM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2\n.ends\n";
        let cell = netlist::parse_cell(netlist, "TINV", "inline").unwrap();
        CellModel {
            name: name.to_string(),
            area: 0.04374,
            logic: logic::recognise(&cell).unwrap(),
            arcs: Vec::new(),
            capacitances: Vec::new(),
            leakage: Vec::new(),
            slews: vec![5.0, 10.0],
            loads: vec![0.36, 0.72],
            timing_rungs: Vec::new(),
        }
    }

    #[test]
    fn session_records_round_trip_and_refuse_bad_ones() {
        let root = std::env::temp_dir().join(format!("prong-records-{}", std::process::id()));
        let folder = model_path(&root, "tt", "TINV").parent().unwrap().to_path_buf();
        std::fs::create_dir_all(&folder).unwrap();

        // written and read back
        save_model(&root, "tt", &model("TINV"), "test").unwrap();
        let back = load_model(&root, "tt", "TINV").unwrap();
        assert_eq!(back.name, "TINV");
        assert_eq!(back.loads, vec![0.36, 0.72]);

        // missing, at another corner
        let missing = format!("{:#}", load_model(&root, "ss", "TINV").unwrap_err());
        assert!(missing.contains("no finished session of TINV at ss") && missing.contains("--cells TINV --corners ss"), "{missing}");

        // garbled
        std::fs::write(model_path(&root, "tt", "TINV"), "{\"made_by\": ").unwrap();
        let garbled = format!("{:#}", load_model(&root, "tt", "TINV").unwrap_err());
        assert!(garbled.contains("is not a session record"), "{garbled}");

        // a record of another cell in this cell's folder
        save_model(&root, "tt", &model("TINV"), "test").unwrap();
        let other = folder.parent().unwrap().join("TBUF");
        std::fs::create_dir_all(&other).unwrap();
        std::fs::copy(model_path(&root, "tt", "TINV"), other.join(MODEL_FILE)).unwrap();
        let swapped = format!("{:#}", load_model(&root, "tt", "TBUF").unwrap_err());
        assert!(swapped.contains("holds TINV at tt, not TBUF at tt"), "{swapped}");
        std::fs::remove_dir_all(&root).unwrap();
    }
}
