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
use crate::memory::{OncePerKey, release_freed_memory};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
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

/// The cell as the kit's netlist gives it, and its recognised logic, read once a process.
///
/// Reading a cell tokenises its whole flavour netlist, tens of MB while it lasts, and every
/// session of a cell at five corners would read it again. Only the cell is kept, a few kB.
/// Failures are not kept.
pub fn load_cell(kit: &Kit, cell: &str) -> Result<(FlatCell, Logic)> {
    static CELLS: OncePerKey<(PathBuf, String), (FlatCell, Logic)> = OncePerKey::new();
    let path = kit.netlist(cell)?;
    CELLS.get_or_make((path.clone(), cell.to_string()), || {
        let flat = netlist::read_cell(&path, cell)?;
        let logic = logic::recognise(&flat)?;
        Ok((flat, logic))
    })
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

/// The library of a corner, build/lib/CORNER/prong_CORNER.lib.
pub fn library_path(root: &Path, corner: &str) -> PathBuf {
    root.join("build/lib").join(corner).join(format!("prong_{corner}.lib"))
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

/// Write a session's record beside its final name and rename it, so that a run stopped while
/// writing leaves no half record under that name.
pub fn save_model(root: &Path, corner: &str, model: &CellModel, made_by: &str) -> Result<()> {
    let path = model_path(root, corner, &model.name);
    let record = SessionRecord { made_by: made_by.to_string(), corner: corner.to_string(), model: model.clone() };
    let draft = path.with_extension("json.partial");
    std::fs::write(&draft, serde_json::to_string(&record)?).with_context(|| format!("cannot write {}", draft.display()))?;
    std::fs::rename(&draft, &path).with_context(|| format!("cannot write {}", path.display()))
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

/// Points of one session that the progress bar reads.
#[derive(Default)]
pub struct Progress {
    pub points_done: AtomicUsize,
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
    let (cap_deck, cap_log, cap_notes) = run_cap_ladder(&folder, &flat, &logic.inputs, &cap_states, slowest, smallest, &header, corner, &models)?;
    let mut timing_rungs = ladder.notes;
    timing_rungs.extend(cap_notes);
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
        timing_rungs,
    })
}

/// The pin-capacitance session run up the timing ladder: each edge that fails is taken from the
/// same session run again on the next rung, as `pin_cap_RUNG.sp`.
#[allow(clippy::too_many_arguments)]
pub fn run_cap_ladder(
    folder: &RunFolder,
    flat: &FlatCell,
    inputs: &[String],
    cap_states: &[(String, Vec<(String, bool)>)],
    slowest: f64,
    smallest: f64,
    header: &Header,
    corner: &Corner,
    models: &Path,
) -> Result<(plan::CapDeck, SessionLog, Vec<String>)> {
    let (_, first_options) = plan::TIMING_RUNGS[0];
    let cap_deck = plan::pin_cap_deck(flat, inputs, cap_states, slowest, smallest, header, corner, models, first_options)?;
    let mut cap_log = folder.run("pin_cap.sp", &cap_deck.text)?;
    let mut notes = Vec::new();

    // run the session again on each later rung while an edge fails, and take those edges from it
    for (rung_name, options) in plan::TIMING_RUNGS.iter().skip(1) {
        let failed: Vec<&plan::CapBlock> = cap_deck.blocks.iter().filter(|block| cap_log.values(&block.id, &[]).is_err()).collect();
        if failed.is_empty() {
            break;
        }
        let retry_deck = plan::pin_cap_deck(flat, inputs, cap_states, slowest, smallest, header, corner, models, options)?;
        let retry_log = folder.run(&format!("pin_cap_{rung_name}.sp"), &retry_deck.text)?;
        for block in failed {
            let Some(point) = retry_log.points.iter().find(|point| point.id == block.id) else {
                continue;
            };
            let mut point = point.clone();
            if let Some(reason) = retry_log.prelude_failure.clone().or(point.failure.take()) {
                point.failure = Some(format!("{rung_name} rung: {reason}"));
            } else {
                notes.push(format!("pin {} {} capacitance on the {rung_name} rung ({options})", block.pin, if block.rise { "rise" } else { "fall" }));
            }
            cap_log.put(point);
        }
    }
    Ok((cap_deck, cap_log, notes))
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
                    log.put(crate::ngspice::PointLog {
                        id,
                        values: point.values.iter().map(|(key, value)| (key.replacen(&format!("{}_", again.id), &format!("{}_", block.id), 1), *value)).collect(),
                        failure: point.failure.clone().or_else(|| retry_log.prelude_failure.clone()).map(|reason| format!("{rung_name} rung: {reason}")),
                    });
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
    let planned = planned_points(kit, &work, grid_file, jobs);
    release_freed_memory();
    let note = provenance(command);
    let next = AtomicUsize::new(0);
    let live: Vec<Progress> = work.iter().map(|_| Progress::default()).collect();
    let sessions_done = AtomicUsize::new(0);
    let failed_so_far = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Outcome>>> = Mutex::new((0..work.len()).map(|_| None).collect());
    let done = AtomicBool::new(false);
    let terminal = std::io::stderr().is_terminal();

    std::thread::scope(|scope| {
        // draw the progress bar on standard error
        let reporter = scope.spawn(|| {
            let tally = || Tally {
                sessions_done: sessions_done.load(Ordering::Relaxed),
                sessions: work.len(),
                points_done: live.iter().zip(&planned).map(|(session, &points)| session.points_done.load(Ordering::Relaxed).min(points)).sum(),
                points: planned.iter().sum(),
                failed_points: failed_so_far.load(Ordering::Relaxed),
                seconds: started.elapsed().as_secs_f64(),
            };
            let mut last_line = Instant::now();
            loop {
                let finished = done.load(Ordering::Relaxed);
                let bar = tally().bar();
                if terminal {
                    eprint!("\r{bar}\x1b[K");
                    if finished {
                        eprintln!();
                    }
                } else if finished || last_line.elapsed() >= Duration::from_secs(30) {
                    eprintln!("{bar}");
                    last_line = Instant::now();
                }
                if finished {
                    break;
                }
                std::thread::sleep(Duration::from_millis(500));
            }
        });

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
                        // save the record as the session ends, and keep none of the model here
                        let result = clear_failure(root, &corner.name, cell)
                            .and_then(|()| characterise_cell(kit, root, cell, corner, grid_file, &live[k]))
                            .and_then(|model| save_model(root, &corner.name, &model, &note).context("the session ended, but its record could not be saved"));
                        live[k].points_done.fetch_max(planned[k], Ordering::Relaxed);
                        release_freed_memory();

                        let mut outcome = Outcome { cell: cell.clone(), corner: corner.name.clone(), points: planned[k], failed_points: 0, failure: None };
                        let message = match &result {
                            Ok(_) => format!("{cell} at {}: {} points in {:.1} s", corner.name, planned[k], session_start.elapsed().as_secs_f64()),
                            Err(error) => {
                                outcome.failed_points = failed_points(error);
                                outcome.failure = Some(format!("{error:#}"));
                                failed_so_far.fetch_add(outcome.failed_points, Ordering::Relaxed);
                                let mut message = format!("{cell} at {}: {}", corner.name, outcome.reason_line());
                                if let Err(save) = save_failure(root, &outcome, &note) {
                                    message.push_str(&format!(" (and no failure record: {save:#})"));
                                }
                                message
                            }
                        };
                        // clear the bar's line first, so the message does not land on it
                        if terminal {
                            eprint!("\r\x1b[K{message}\n");
                        } else {
                            eprintln!("{message}");
                        }
                        sessions_done.fetch_add(1, Ordering::Relaxed);
                        results.lock().unwrap()[k] = Some(outcome);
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

    // keep every outcome, and name the sessions that never began
    let results = results.into_inner().unwrap();
    let outcomes: Vec<Outcome> = work
        .iter()
        .zip(results)
        .zip(&planned)
        .map(|(((cell, corner), result), &points)| {
            result.unwrap_or_else(|| Outcome {
                cell: cell.clone(),
                corner: corner.name.clone(),
                points,
                failed_points: 0,
                failure: Some("the worker stopped before it".to_string()),
            })
        })
        .collect();

    // write the libraries from this run's records, a corner at a time
    let mut written = Vec::new();
    if write {
        let mut writer = Writer::new(kit, root, cells, &note);
        for corner in corners {
            let mut models = Vec::new();
            for outcome in outcomes.iter().filter(|outcome| outcome.corner == corner.name && outcome.failure.is_none()) {
                models.push(load_model(root, &corner.name, &outcome.cell)?);
            }
            writer.corner(corner, models)?;
        }
        written = writer.written;
    }
    Ok(Summary { written, outcomes, seconds: started.elapsed().as_secs_f64() })
}

/// Libraries and Verilog from the records that finished sessions left in build/runs.
/// A cell whose last session failed is left out with that session's reason.
pub fn collect(kit: &Kit, root: &Path, cells: &[String], corners: &[Corner], command: &str) -> Result<Summary> {
    let started = Instant::now();
    let note = provenance(command);
    let mut writer = Writer::new(kit, root, cells, &note);
    let mut outcomes = Vec::new();
    for corner in corners {
        let mut models = Vec::new();
        for cell in cells {
            let left_out = |error: anyhow::Error| Outcome {
                cell: cell.clone(),
                corner: corner.name.clone(),
                points: 0,
                failed_points: 0,
                failure: Some(format!("{error:#}")),
            };
            match load_failure(root, &corner.name, cell) {
                Ok(Some(outcome)) => outcomes.push(outcome),
                Err(error) => outcomes.push(left_out(error)),
                Ok(None) => match load_model(root, &corner.name, cell) {
                    Ok(model) => {
                        let points = model_points(&model);
                        outcomes.push(Outcome { cell: cell.clone(), corner: corner.name.clone(), points, failed_points: 0, failure: None });
                        models.push(model);
                    }
                    Err(error) => outcomes.push(left_out(error)),
                },
            }
        }
        writer.corner(corner, models)?;
    }
    Ok(Summary { written: writer.written, outcomes, seconds: started.elapsed().as_secs_f64() })
}

/// Arc points of a finished session: each state's two input edges over its pin's grid.
pub fn model_points(model: &CellModel) -> usize {
    model.arcs.iter().flat_map(|arc| &arc.power).map(|group| 2 * group.rise_power.index_1.len() * group.rise_power.index_2.len()).sum()
}

/// Arc points of every session in the work list, from the netlists and the grid file alone,
/// counted on `jobs` threads. A session whose count cannot be made counts none here, and it
/// fails with its reason when it runs.
pub fn planned_points(kit: &Kit, work: &[(String, Corner)], grid_file: &GridFile, jobs: usize) -> Vec<usize> {
    let mut cells: Vec<&str> = Vec::new();
    for (cell, _) in work {
        if !cells.contains(&cell.as_str()) {
            cells.push(cell);
        }
    }

    // read each netlist once, for all its corners, and each pin's grid from the grid file
    let logic = parallel_map(&cells, jobs, |cell| load_cell(kit, cell).ok().map(|(_, logic)| logic));
    work.iter()
        .map(|(cell, corner)| {
            let Some(logic) = cells.iter().position(|name| name == cell).and_then(|k| logic[k].as_ref()) else {
                return 0;
            };
            logic
                .arcs
                .iter()
                .map(|arc| {
                    let size = grid_file
                        .entries
                        .iter()
                        .find(|entry| entry.cell == *cell && entry.corner == corner.name && entry.pin == arc.pin)
                        .map_or(0, |entry| entry.index_1.len() * entry.index_2.len());
                    2 * arc.states.len() * size
                })
                .sum()
        })
        .collect()
}

/// `map` over a slice on a number of threads, the results in the slice's order.
pub(crate) fn parallel_map<T: Sync, R: Send>(items: &[T], jobs: usize, map: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, items.len().max(1)) {
            scope.spawn(|| {
                loop {
                    let k = next.fetch_add(1, Ordering::SeqCst);
                    if k >= items.len() {
                        break;
                    }
                    let result = map(&items[k]);
                    results.lock().unwrap()[k] = Some(result);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every item mapped")).collect()
}

/// Failed points an error carries anywhere in its context chain, and 0 for any other failure.
pub fn failed_points(error: &anyhow::Error) -> usize {
    error.chain().find_map(|cause| cause.downcast_ref::<tables::FailedPoints>()).map_or(0, tables::FailedPoints::count)
}

/// What the progress bar shows.
pub struct Tally {
    pub sessions_done: usize,
    pub sessions: usize,
    pub points_done: usize,
    pub points: usize,
    pub failed_points: usize,
    pub seconds: f64,
}

impl Tally {
    pub fn bar(&self) -> String {
        const WIDTH: usize = 20;
        let (done, total) = if self.points > 0 { (self.points_done, self.points) } else { (self.sessions_done, self.sessions) };
        let fraction = if total == 0 { 0.0 } else { (done as f64 / total as f64).min(1.0) };
        let filled = (fraction * WIDTH as f64).floor() as usize;
        let left = match time_left(self.points_done, self.points, self.seconds) {
            Some(seconds) => format!("~{}", clock(seconds)),
            None => "~?".to_string(),
        };
        format!(
            "[{}{}] {:>3} %  sessions {}/{}  points {}/{}  failed {}  {} elapsed  {left} left",
            "#".repeat(filled),
            "-".repeat(WIDTH - filled),
            (fraction * 100.0).floor() as usize,
            self.sessions_done,
            self.sessions,
            grouped(self.points_done),
            grouped(self.points),
            grouped(self.failed_points),
            clock(self.seconds)
        )
    }
}

/// Seconds left at the rate of points so far, and None before the first point is done.
pub fn time_left(done: usize, total: usize, seconds: f64) -> Option<f64> {
    if done >= total {
        return Some(0.0);
    }
    if done == 0 {
        return None;
    }
    Some(seconds * (total - done) as f64 / done as f64)
}

/// Whole seconds as m:ss, or h:mm:ss from an hour up.
pub fn clock(seconds: f64) -> String {
    let whole = seconds.max(0.0).round() as u64;
    let (hours, minutes, seconds) = (whole / 3600, whole % 3600 / 60, whole % 60);
    if hours > 0 { format!("{hours}:{minutes:02}:{seconds:02}") } else { format!("{minutes}:{seconds:02}") }
}

/// A count with its digits in groups of three (49,980).
pub fn grouped(count: usize) -> String {
    let digits = count.to_string();
    let mut out = String::new();
    for (k, digit) in digits.chars().enumerate() {
        if k > 0 && (digits.len() - k) % 3 == 0 {
            out.push(',');
        }
        out.push(digit);
    }
    out
}

/// How the session of one cell at one corner ended.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Outcome {
    pub cell: String,
    pub corner: String,
    /// Arc points of the session
    pub points: usize,
    pub failed_points: usize,
    /// Why the cell is left out at this corner, in full
    pub failure: Option<String>,
}

impl Outcome {
    /// The first line of the reason, without the cell and corner it repeats.
    pub fn reason_line(&self) -> String {
        let reason = self.failure.as_deref().unwrap_or("");
        let first = reason.lines().next().unwrap_or("");
        let first = first.strip_prefix(&format!("{} at {}: ", self.cell, self.corner)).unwrap_or(first);
        first.trim_end_matches(':').to_string()
    }
}

/// The sessions of one run and the libraries written.
pub struct Summary {
    pub written: Vec<PathBuf>,
    pub outcomes: Vec<Outcome>,
    pub seconds: f64,
}

/// Cells left out that the summary names before it refers to the log for the rest.
pub const SUMMARY_LEFT_OUT: usize = 10;

impl Summary {
    pub fn failures(&self) -> Vec<&Outcome> {
        self.outcomes.iter().filter(|outcome| outcome.failure.is_some()).collect()
    }

    /// The end-of-run report: a row a corner, the totals, the cells left out and the log that holds them in full.
    pub fn lines(&self, log: &Path) -> Vec<String> {
        let mut corners: Vec<&str> = Vec::new();
        for outcome in &self.outcomes {
            if !corners.contains(&outcome.corner.as_str()) {
                corners.push(&outcome.corner);
            }
        }
        let width = corners.iter().map(|name| name.len()).max().unwrap_or(0).max("corner".len());
        let mut lines = vec![format!("{:<width$}  {:>7}  {:>9}  {:>13}", "corner", "cells", "points", "failed points")];
        for corner in corners {
            let rows: Vec<&Outcome> = self.outcomes.iter().filter(|outcome| outcome.corner == corner).collect();
            let good = rows.iter().filter(|outcome| outcome.failure.is_none()).count();
            lines.push(format!(
                "{corner:<width$}  {:>7}  {:>9}  {:>13}",
                format!("{good}/{}", rows.len()),
                grouped(rows.iter().map(|outcome| outcome.points).sum()),
                grouped(rows.iter().map(|outcome| outcome.failed_points).sum())
            ));
        }
        lines.push(format!(
            "total: {} session(s), {} points, {} failed points, {} wall time",
            self.outcomes.len(),
            grouped(self.outcomes.iter().map(|outcome| outcome.points).sum()),
            grouped(self.outcomes.iter().map(|outcome| outcome.failed_points).sum()),
            clock(self.seconds)
        ));

        // name the cells left out by the first line of their reason
        let failures = self.failures();
        if !failures.is_empty() {
            lines.push(format!("left out ({}):", failures.len()));
            for outcome in failures.iter().take(SUMMARY_LEFT_OUT) {
                lines.push(format!("  {} at {}: {}", outcome.cell, outcome.corner, outcome.reason_line()));
            }
            if failures.len() > SUMMARY_LEFT_OUT {
                lines.push(format!("  and {} more", failures.len() - SUMMARY_LEFT_OUT));
            }
            lines.push(format!("every failure in full: {}", log.display()));
        }
        lines
    }
}

/// Log of the last run's failures, each in full.
pub const FAILURE_LOG: &str = "build/characterise.log";

/// Write every failure of the run in full to build/characterise.log, which the next run replaces.
pub fn write_failure_log(root: &Path, summary: &Summary, command: &str) -> Result<PathBuf> {
    let failures = summary.failures();
    let mut text = format!("`{command}`: {} of {} session(s) left out\n", failures.len(), summary.outcomes.len());
    for outcome in failures {
        text.push_str(&format!("\n{} at {} ({} failed points)\n", outcome.cell, outcome.corner, outcome.failed_points));
        for line in outcome.failure.as_deref().unwrap_or("").lines() {
            text.push_str(&format!("  {line}\n"));
        }
    }

    // write beside and rename, because the sessions of a jobs file may finish together
    let path = root.join(FAILURE_LOG);
    let draft = path.with_extension(format!("log.{}", std::process::id()));
    std::fs::create_dir_all(path.parent().unwrap()).with_context(|| format!("cannot make {}", path.parent().unwrap().display()))?;
    std::fs::write(&draft, text).with_context(|| format!("cannot write {}", draft.display()))?;
    std::fs::rename(&draft, &path).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(path)
}

/// File a failed session leaves in its run folder, so that `--collect` gives its reason.
pub const FAILURE_FILE: &str = "failure.json";

#[derive(Debug, Serialize, Deserialize)]
struct FailureRecord {
    made_by: String,
    outcome: Outcome,
}

pub fn failure_path(root: &Path, corner: &str, cell: &str) -> PathBuf {
    root.join("build/runs").join(corner).join(cell).join(FAILURE_FILE)
}

fn save_failure(root: &Path, outcome: &Outcome, made_by: &str) -> Result<()> {
    let path = failure_path(root, &outcome.corner, &outcome.cell);
    std::fs::create_dir_all(path.parent().unwrap()).with_context(|| format!("cannot make {}", path.parent().unwrap().display()))?;
    let record = FailureRecord { made_by: made_by.to_string(), outcome: outcome.clone() };
    std::fs::write(&path, serde_json::to_string(&record)?).with_context(|| format!("cannot write {}", path.display()))
}

fn clear_failure(root: &Path, corner: &str, cell: &str) -> Result<()> {
    let path = failure_path(root, corner, cell);
    if path.exists() {
        std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
    }
    Ok(())
}

/// The outcome of the last session of a cell at a corner where that session failed, else None.
pub fn load_failure(root: &Path, corner: &str, cell: &str) -> Result<Option<Outcome>> {
    let path = failure_path(root, corner, cell);
    if !path.exists() {
        return Ok(None);
    }
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let record: FailureRecord = serde_json::from_str(&text).with_context(|| format!("{} is not a failure record", path.display()))?;
    let outcome = record.outcome;
    if outcome.cell != cell || outcome.corner != corner || outcome.failure.is_none() {
        bail!("{} does not hold a failure of {cell} at {corner}", path.display());
    }
    Ok(Some(outcome))
}

/// A word as the shell reads it back unchanged, quoted only where it must be.
pub fn shell_word(word: &str) -> String {
    let plain = |c: char| c.is_ascii_alphanumeric() || "_-./,:=@%+".contains(c);
    if !word.is_empty() && word.chars().all(plain) {
        return word.to_string();
    }
    format!("'{}'", word.replace('\'', r"'\''"))
}

/// One line of a jobs file: the session of a cell at a corner, runnable by `sh` from any folder.
pub fn job_line(root: &Path, program: &Path, cell: &str, corner: &str) -> Result<String> {
    let text = |path: &Path| path.to_str().map(shell_word).with_context(|| format!("{} is not UTF-8, so it cannot go in a jobs file", path.display()));
    Ok(format!(
        "cd {} && {} characterise --cells {} --corners {} --session-only --jobs 1",
        text(root)?,
        text(program)?,
        shell_word(cell),
        shell_word(corner)
    ))
}

/// Writes one library a corner and one Verilog model a cell, from one corner's models at a time.
struct Writer<'a> {
    kit: &'a Kit,
    root: &'a Path,
    cells: &'a [String],
    note: &'a str,
    verilog: Vec<String>,
    written: Vec<PathBuf>,
}

impl<'a> Writer<'a> {
    fn new(kit: &'a Kit, root: &'a Path, cells: &'a [String], note: &'a str) -> Writer<'a> {
        Writer { kit, root, cells, note, verilog: Vec::new(), written: Vec::new() }
    }

    /// The corner's library, and the Verilog of each cell that no earlier corner built.
    fn corner(&mut self, corner: &Corner, mut models: Vec<CellModel>) -> Result<()> {
        if models.is_empty() {
            return Ok(());
        }

        // library order follows the cell list
        models.sort_by_key(|model| self.cells.iter().position(|cell| *cell == model.name));
        let header = header_for(self.kit, &models, corner)?;
        let text = liberty::write_library(corner, &header, &models, self.note);
        let path = library_path(self.root, &corner.name);
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        // MIS tables were held to the library they were written beside; `prong mis` writes them again
        let mis = path.with_extension("mis");
        if mis.exists() {
            std::fs::remove_file(&mis).with_context(|| format!("cannot remove {}", mis.display()))?;
            eprintln!("removed {}, which was held to the library before this one; run `prong mis` again", mis.display());
        }
        self.written.push(path);

        // Verilog once a cell, its delays from the first corner that built it
        for model in &models {
            if self.verilog.contains(&model.name) {
                continue;
            }
            let verilog = self.root.join("build/verilog").join(format!("{}.v", model.name));
            std::fs::create_dir_all(verilog.parent().unwrap())?;
            std::fs::write(&verilog, verilog::write_module(&model.logic, Some((model, corner.name.as_str())), self.note)?)
                .with_context(|| format!("cannot write {}", verilog.display()))?;
            self.verilog.push(model.name.clone());
        }
        Ok(())
    }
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
        assert!(!model_path(&root, "tt", "TINV").with_extension("json.partial").exists(), "the draft of the record is left");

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
    #[test]
    fn time_left_runs_at_the_rate_so_far() {
        assert_eq!(time_left(0, 100, 10.0), None);
        assert_eq!(time_left(50, 100, 60.0), Some(60.0));
        assert_eq!(time_left(1, 100, 1.0), Some(99.0));
        assert_eq!(time_left(100, 100, 60.0), Some(0.0));
        assert_eq!(time_left(101, 100, 60.0), Some(0.0));
        assert_eq!(time_left(0, 0, 0.0), Some(0.0));
    }

    #[test]
    fn progress_bar_shows_counts_and_time_left() {
        let tally = |points_done, seconds| Tally { sessions_done: 31, sessions: 120, points_done, points: 49_980, failed_points: 0, seconds };
        let start = tally(0, 4.0).bar();
        eprintln!("{start}");
        assert_eq!(start, "[--------------------]   0 %  sessions 31/120  points 0/49,980  failed 0  0:04 elapsed  ~? left");
        let half = tally(24_990, 60.0).bar();
        eprintln!("{half}");
        assert_eq!(half, "[##########----------]  50 %  sessions 31/120  points 24,990/49,980  failed 0  1:00 elapsed  ~1:00 left");
        // 21,504 of 49,980 in 130 s leaves 28,476 at 165.4 points a second
        let part = tally(21_504, 130.0).bar();
        assert!(part.starts_with("[########------------]  43 %") && part.ends_with("2:10 elapsed  ~2:52 left"), "{part}");
        let done = Tally { sessions_done: 120, failed_points: 1_234, ..tally(49_980, 3_725.0) }.bar();
        eprintln!("{done}");
        assert_eq!(done, "[####################] 100 %  sessions 120/120  points 49,980/49,980  failed 1,234  1:02:05 elapsed  ~0:00 left");
    }

    #[test]
    fn clock_and_grouped_counts() {
        for (seconds, want) in [(0.0, "0:00"), (59.4, "0:59"), (59.5, "1:00"), (3_599.4, "59:59"), (3_599.5, "1:00:00"), (3_725.0, "1:02:05"), (-1.0, "0:00")] {
            assert_eq!(clock(seconds), want, "{seconds} s");
        }
        for (count, want) in [(0, "0"), (999, "999"), (1_000, "1,000"), (49_980, "49,980"), (1_234_567, "1,234,567")] {
            assert_eq!(grouped(count), want);
        }
    }

    #[test]
    fn failed_points_are_found_through_the_context_chain() {
        let points = tables::FailedPoints(vec!["TINV A to Y rise at 5 ps, 1 fF: no value".into(), "TINV A to Y fall at 5 ps, 1 fF: no value".into()]);
        let error = anyhow::Error::new(points).context("TINV at tt").context("session");
        assert_eq!(failed_points(&error), 2);
        assert!(format!("{error:#}").starts_with("session: TINV at tt: 2 failed point(s), no value given to any:\n  TINV A"), "{error:#}");
        assert_eq!(failed_points(&anyhow!("cannot start `stdbuf -oL ngspice`").context("TINV at tt")), 0);
    }

    fn outcome(cell: &str, corner: &str, failure: Option<&str>) -> Outcome {
        let failed_points = if failure.is_some_and(|reason| reason.contains("failed point")) { 3 } else { 0 };
        Outcome { cell: cell.into(), corner: corner.into(), points: 490, failed_points, failure: failure.map(str::to_string) }
    }

    fn library_run(failures: usize) -> Summary {
        let corners = ["tt", "ss", "ff", "tt_cold", "tt_hot"];
        let mut outcomes = Vec::new();
        for corner in corners {
            for k in 0..24 {
                let cell = format!("CELL{k}");
                let failing = outcomes.len() < failures;
                let reason = format!("{cell} at {corner}: 3 failed point(s), no value given to any:\n  {cell} A to Y with  input rise at 5 ps, 0.72 fF: no value");
                outcomes.push(outcome(&cell, corner, failing.then_some(reason.as_str())));
            }
        }
        Summary { written: Vec::new(), outcomes, seconds: 7_384.0 }
    }

    #[test]
    fn summary_fits_one_screen_and_names_the_log() {
        let log = Path::new("build/characterise.log");
        let clean = library_run(0).lines(log);
        assert_eq!(clean.len(), 7, "{clean:#?}");
        eprintln!("{}", clean.join("\n"));
        assert_eq!(clean[0], "corner     cells     points  failed points");
        assert_eq!(clean[1], "tt         24/24     11,760              0");
        assert_eq!(clean[6], "total: 120 session(s), 58,800 points, 0 failed points, 2:03:04 wall time");

        // the list of cells left out stops at its limit, and the log holds the rest
        for (failures, more) in [(SUMMARY_LEFT_OUT, None), (SUMMARY_LEFT_OUT + 1, Some("  and 1 more")), (30, Some("  and 20 more"))] {
            let lines = library_run(failures).lines(log);
            eprintln!("{}", lines.join("\n"));
            assert!(lines.len() <= 20, "{} lines", lines.len());
            assert_eq!(lines[1], format!("tt       {:>4}/24     11,760  {:>13}", 24 - failures.min(24), 3 * failures.min(24)));
            assert_eq!(lines[7], format!("left out ({failures}):"));
            assert_eq!(lines[8], "  CELL0 at tt: 3 failed point(s), no value given to any");
            assert_eq!(lines.iter().find(|line| line.contains("more")).map(String::as_str), more);
            assert_eq!(lines.last().unwrap(), "every failure in full: build/characterise.log");
        }
    }

    #[test]
    fn reason_line_is_the_first_line_without_the_cell() {
        let failed = outcome("TINV", "tt", Some("TINV at tt: leakage at !A failed every solver rung (default: no value)\nmore"));
        assert_eq!(failed.reason_line(), "leakage at !A failed every solver rung (default: no value)");
        let other = outcome("TINV", "tt", Some("no finished session of TINV at tt (model.json is missing)"));
        assert_eq!(other.reason_line(), "no finished session of TINV at tt (model.json is missing)");
    }

    #[test]
    fn failure_log_holds_every_failure_in_full() {
        let root = std::env::temp_dir().join(format!("prong-failure-log-{}", std::process::id()));
        let summary = library_run(12);
        let path = write_failure_log(&root, &summary, "prong characterise").unwrap();
        assert_eq!(path, root.join(FAILURE_LOG));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("`prong characterise`: 12 of 120 session(s) left out\n"), "{text}");
        for k in 0..12 {
            assert!(text.contains(&format!("CELL{k} at tt (3 failed points)\n  CELL{k} at tt: 3 failed point(s)")), "CELL{k}");
            assert!(text.contains(&format!("    CELL{k} A to Y with  input rise at 5 ps, 0.72 fF: no value\n")), "CELL{k}");
        }
        assert!(!text.contains("CELL12 at"));

        // the next run replaces it
        write_failure_log(&root, &library_run(0), "prong characterise").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "`prong characterise`: 0 of 120 session(s) left out\n");
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn failure_records_round_trip_and_refuse_bad_ones() {
        let root = std::env::temp_dir().join(format!("prong-failures-{}", std::process::id()));
        assert_eq!(load_failure(&root, "tt", "TINV").unwrap(), None);

        // written, read back and cleared
        let failed = outcome("TINV", "tt", Some("TINV at tt: 3 failed point(s), no value given to any:\n  TINV A"));
        save_failure(&root, &failed, "test").unwrap();
        assert_eq!(load_failure(&root, "tt", "TINV").unwrap(), Some(failed.clone()));
        clear_failure(&root, "tt", "TINV").unwrap();
        assert_eq!(load_failure(&root, "tt", "TINV").unwrap(), None);

        // garbled
        std::fs::write(failure_path(&root, "tt", "TINV"), "{\"made_by\": ").unwrap();
        let garbled = format!("{:#}", load_failure(&root, "tt", "TINV").unwrap_err());
        assert!(garbled.contains("is not a failure record"), "{garbled}");

        // another cell's record, and a record without a reason
        save_failure(&root, &failed, "test").unwrap();
        let other = failure_path(&root, "tt", "TBUF");
        std::fs::create_dir_all(other.parent().unwrap()).unwrap();
        std::fs::copy(failure_path(&root, "tt", "TINV"), &other).unwrap();
        let swapped = format!("{:#}", load_failure(&root, "tt", "TBUF").unwrap_err());
        assert!(swapped.contains("does not hold a failure of TBUF at tt"), "{swapped}");
        save_failure(&root, &outcome("TINV", "tt", None), "test").unwrap();
        assert!(load_failure(&root, "tt", "TINV").is_err());
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn job_lines_survive_the_shell() {
        let root = std::env::temp_dir().join(format!("prong-jobs {}/it's here", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        for word in ["INVx1_ASAP7_75t_R", "tt", "a b", "it's", "$HOME", "", "x;y", "*"] {
            let out = std::process::Command::new("sh").arg("-c").arg(format!("printf %s {}", shell_word(word))).output().unwrap();
            assert_eq!(String::from_utf8(out.stdout).unwrap(), word, "{}", shell_word(word));
        }
        assert_eq!(shell_word("/srv/prong/target/release/prong"), "/srv/prong/target/release/prong");
        assert_eq!(shell_word("it's"), "'it'\\''s'");

        // the line moves to the root and runs the program with the session's arguments
        let line = job_line(&root, Path::new("/bin/echo"), "INVx1_ASAP7_75t_R", "tt").unwrap();
        eprintln!("{line}");
        let out = std::process::Command::new("sh").arg("-c").arg(format!("{line} && pwd")).current_dir("/").output().unwrap();
        assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
        let printed = String::from_utf8(out.stdout).unwrap();
        assert_eq!(printed, format!("characterise --cells INVx1_ASAP7_75t_R --corners tt --session-only --jobs 1\n{}\n", root.display()));
        std::fs::remove_dir_all(root.parent().unwrap()).unwrap();
    }
}
