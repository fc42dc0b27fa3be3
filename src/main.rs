// prong command line

use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand, ValueEnum};
use prong::characterise::{self, Kit};
use prong::config::{self, Corner, Project};
use prong::pending::{self, Key};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "prong", version, about = "Characterise ASAP7 cells with ngspice and write NLDM Liberty")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Clone, Copy, ValueEnum)]
enum Format {
    Text,
    Json,
}

#[derive(Subcommand)]
enum Command {
    /// Print a cell's function, arcs, sensitising states and senses
    #[command(after_help = "Example:\n  prong arcs AOI22xp33_ASAP7_75t_R\n  prong arcs XOR2xp5_ASAP7_75t_L --format json")]
    Arcs {
        cell: String,
        #[arg(long, value_enum, default_value = "text")]
        format: Format,
    },
    /// Characterise cells at corners and write build/lib/CORNER/prong_CORNER.lib
    #[command(after_help = "With no option it builds the library of prong.toml, and with --sample CI's sample.\n\nExample:\n  prong characterise\n  prong characterise --sample --jobs 2\n  prong characterise --cells INVx1_ASAP7_75t_R --corners tt\n  prong characterise --sample --cells XOR2xp5_ASAP7_75t_L --session-only\n  prong characterise --sample --collect\n  prong characterise --jobs-file build/jobs.txt\n  prong characterise --refine --cells AOI22xp33_ASAP7_75t_R --corners tt")]
    Characterise {
        /// Cells, comma separated (default: prong.toml)
        #[arg(long, value_delimiter = ',')]
        cells: Option<Vec<String>>,
        /// Corners, comma separated (default: prong.toml)
        #[arg(long, value_delimiter = ',')]
        corners: Option<Vec<String>>,
        /// Take the default cells and corners from prong.toml's [sample], CI's sample
        #[arg(long)]
        sample: bool,
        /// Run the sessions and leave their records in build/runs, without writing libraries
        #[arg(long, conflicts_with = "collect")]
        session_only: bool,
        /// Run no session; write the libraries from the records in build/runs
        #[arg(long, conflicts_with = "jobs")]
        collect: bool,
        /// Refine each pin's grid by midpoint checks and write the grid file of prong.toml; writes no library
        #[arg(long, conflicts_with_all = ["collect", "session_only", "jobs_file"])]
        refine: bool,
        /// Run nothing; write one shell line a session to FILE, for GNU parallel or a job array
        #[arg(long, value_name = "FILE", conflicts_with_all = ["collect", "session_only"])]
        jobs_file: Option<PathBuf>,
        /// Parallel ngspice sessions (default: prong.toml, else one per core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Project folder that holds prong.toml
        #[arg(long, default_value = ".")]
        project: PathBuf,
    },
    /// Run the coupled-path study: crosstalk, supply noise and ground bounce on victim arcs
    #[command(after_help = "Points go to build/noise/NAME/ as CSV, with a summary of each arc beside them. A batch is one victim arc at one corner.\n\nExample:\n  prong noise --study studies/coupled_paths.toml --report reports/noise\n  prong noise --study studies/ci.toml --jobs 2\n  prong noise --study studies/coupled_paths.toml --victims BUFx4_ASAP7_75t_R:A --corners tt_hot\n  prong noise --study studies/arcs_r.toml --jobs-file build/noise_jobs.txt\n  prong noise --study studies/arcs_r.toml --victims BUFx4_ASAP7_75t_R:A --corners tt_hot --jobs 1 --batch-only\n  prong noise --study studies/coupled_paths.toml --report reports/noise --report-only\n  prong noise --study studies/states.toml --states --report reports/noise\n  prong noise --study studies/states.toml --states --victims 'MAJx2_ASAP7_75t_R:B:(!A * C)' --corners tt_cold\n  prong noise --summary --report reports/noise")]
    Noise {
        /// Study file
        #[arg(long, default_value = "studies/coupled_paths.toml")]
        study: PathBuf,
        /// Victim arcs as CELL:PIN or CELL:PIN:WHEN, comma separated (default: the study file's)
        #[arg(long, value_delimiter = ',')]
        victims: Option<Vec<String>>,
        /// Corners, comma separated (default: the study file's)
        #[arg(long, value_delimiter = ',')]
        corners: Option<Vec<String>>,
        /// Study every sensitising state of each victim pin as an arc of its own, CELL:PIN:WHEN
        #[arg(long)]
        states: bool,
        /// Parallel ngspice runs (default: one per core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Folder for the histograms and the study's report (default: build/noise/NAME/report)
        #[arg(long)]
        report: Option<PathBuf>,
        /// Run nothing; write the report from the points and summaries in build/noise
        #[arg(long)]
        report_only: bool,
        /// Run the chosen batches and write their points and summaries, but no report
        #[arg(long, conflicts_with_all = ["report_only", "report"])]
        batch_only: bool,
        /// Run nothing; write one shell line a batch to FILE, for GNU parallel or a job array
        #[arg(long, value_name = "FILE", conflicts_with_all = ["report_only", "batch_only"])]
        jobs_file: Option<PathBuf>,
        /// Run nothing; write summary.md and summary.svg from the R, L and SL flavours' worst-points files (arcs_r_worst.csv, arcs_l_worst.csv, arcs_sl_worst.csv) in the --report folder (default: reports/noise)
        #[arg(long, conflicts_with_all = ["study", "report_only", "batch_only", "jobs_file", "victims", "corners", "states", "jobs"])]
        summary: bool,
        /// Project folder that holds prong.toml
        #[arg(long, default_value = ".")]
        project: PathBuf,
    },
    /// Multi-input switching tables: delay and output transition of each pair of inputs that switch an output together, against skew and input slew, with their ngspice playback
    #[command(after_help = "The tables go to build/lib/CORNER/prong_CORNER.mis, beside each corner's Liberty, which must be written first: the far ends of each table are held to its single-input arcs. A table is written only where its playback and far ends lie within the specification's bound. `--refine` writes the skew axes to grids/mis.toml instead.\n\nExample:\n  prong mis --sample --jobs 2\n  prong mis --cells NAND2xp33_ASAP7_75t_R --corners tt --report build/mis/nand2.md\n  prong mis --refine --cells NAND2xp33_ASAP7_75t_R,AOI22xp33_ASAP7_75t_R --corners tt,ss")]
    Mis {
        /// Cells, comma separated (default: prong.toml)
        #[arg(long, value_delimiter = ',')]
        cells: Option<Vec<String>>,
        /// Corners, comma separated (default: prong.toml)
        #[arg(long, value_delimiter = ',')]
        corners: Option<Vec<String>>,
        /// Take the default cells and corners from prong.toml's [sample], CI's sample
        #[arg(long)]
        sample: bool,
        /// Refine each pair's skew axis by midpoint checks and write grids/mis.toml; writes no table
        #[arg(long, conflicts_with = "report")]
        refine: bool,
        /// Parallel ngspice sessions (default: prong.toml, else one per core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Report file (default: build/mis/report.md)
        #[arg(long)]
        report: Option<PathBuf>,
        /// Project folder that holds prong.toml
        #[arg(long, default_value = ".")]
        project: PathBuf,
    },
    /// Write SPEF of a gate-level netlist's wires, each net as three pi segments
    #[command(after_help = "The wire file gives each net's length in um and its layer, one net a line:\n  # net  length_um  layer\n  n1  12.5  M2\n  y   5     M3\nEvery net that an instance drives needs a line, and a wired net must have exactly one driver and one load.\n\nExample:\n  prong spef --verilog tests/cases/spef/chain.v --wires tests/cases/spef/chain.wires --output build/paths/chain.spef\n  prong spef --verilog tests/cases/spef/chain.v --wires tests/cases/spef/chain.wires --output build/paths/chain.spef --rc $FLOW_HOME/platforms/asap7/setRC.tcl")]
    Spef {
        /// Gate-level Verilog of one module
        #[arg(long)]
        verilog: PathBuf,
        /// Wire file of net, length in um and layer
        #[arg(long)]
        wires: PathBuf,
        /// SPEF file to write
        #[arg(long)]
        output: PathBuf,
        /// Layer R and C per um as set_layer_rc lines (default: $FLOW_HOME/platforms/asap7/setRC.tcl)
        #[arg(long)]
        rc: Option<PathBuf>,
    },
    /// Fail when a row of the pending list stands under an accuracy gate, unless it is a `tool:` row whose stand-in test passed
    #[command(after_help = "A row stands under a gate when each part of the gate's key matches the row's part at the same place, with * matching any one part. Such a row passes only when its reason starts with `tool:` and names stand-in tests as FILE_STEM::TEST (lib::TEST for the library's unit tests), each of which passed in the test log.\n\nExample:\n  prong pending --file signoff/pending --gate '*:arcs' --gate '*:reference' --gate prong:consumer:timed_paths --test-log build/ci/tests.log")]
    Pending {
        /// Pending list
        #[arg(long, default_value = "signoff/pending")]
        file: PathBuf,
        /// Key of an accuracy gate, NAME:CHECK or NAME:CHECK:ITEM with * for any part; give at least one
        #[arg(long = "gate", value_name = "KEY")]
        gates: Vec<String>,
        /// Output of the `cargo test` run that holds the stand-in tests
        #[arg(long, value_name = "FILE")]
        test_log: Option<PathBuf>,
    },
    /// Time paths of cells with OpenSTA and with ngspice, and judge OpenSTA against ngspice
    #[command(after_help = "Each path NAME of a list has NAME.v, NAME.wires and NAME.sdc beside the list. Run folders go to build/paths/LIST/CORNER/NAME/, results to build/paths/LIST/results.json.\n\nExample:\n  prong paths --list tests/cases/paths/ci.toml --jobs 2\n  prong paths --list tests/cases/paths/library.toml --corners tt,tt_cold\n  prong paths --list tests/cases/paths/ci.toml --list tests/cases/paths/library.toml --report reports/timed_paths.md --report-only")]
    Paths {
        /// Path list; give --list again for several
        #[arg(long = "list", required = true)]
        lists: Vec<PathBuf>,
        /// Corners, comma separated (default: each list's own)
        #[arg(long, value_delimiter = ',')]
        corners: Option<Vec<String>>,
        /// Paths timed at once (default: one per core)
        #[arg(long)]
        jobs: Option<usize>,
        /// Write the Markdown report of the lists' latest results to FILE
        #[arg(long, value_name = "FILE")]
        report: Option<PathBuf>,
        /// Run nothing; write the report from the results in build/paths
        #[arg(long, requires = "report")]
        report_only: bool,
        /// Project folder that holds prong.toml
        #[arg(long, default_value = ".")]
        project: PathBuf,
    },
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Arcs { cell, format } => arcs(&cell, format),
        Command::Characterise { cells, corners, sample, session_only, collect, refine, jobs_file, jobs, project } => {
            let mode = if refine {
                Mode::Refine
            } else if let Some(path) = jobs_file {
                Mode::JobsFile(path)
            } else if collect {
                Mode::Collect
            } else if session_only {
                Mode::SessionOnly
            } else {
                Mode::Build
            };
            characterise(cells, corners, sample, mode, jobs, &project)
        }
        Command::Noise { report, summary: true, project, .. } => prong::noise::summary::summary(&project, report),
        Command::Noise { study, victims, corners, states, jobs, report, report_only, batch_only, jobs_file, summary: false, project } => {
            use prong::noise::run::Mode;
            let mode = if let Some(path) = jobs_file {
                Mode::JobsFile(path)
            } else if report_only {
                Mode::ReportOnly
            } else if batch_only {
                Mode::BatchOnly
            } else {
                Mode::Whole
            };
            prong::noise::run::noise(&project, &study, victims, corners, states, jobs, report, mode)
        }
        Command::Mis { cells, corners, sample, refine, jobs, report, project } => {
            prong::playback::command(prong::playback::Request { root: project, cells, corners, sample, jobs, refine, report })
        }
        Command::Spef { verilog, wires, output, rc } => spef(&verilog, &wires, &output, rc),
        Command::Pending { file, gates, test_log } => pending(&file, &gates, test_log.as_deref()),
        Command::Paths { lists, corners, jobs, report, report_only, project } => prong::paths::paths(&project, &lists, corners, jobs, report, report_only),
    };
    if let Err(error) = result {
        eprintln!("prong: {error:#}");
        std::process::exit(1);
    }
}

fn arcs(cell: &str, format: Format) -> Result<()> {
    let kit = Kit::from_env()?;
    let (_, logic) = characterise::load_cell(&kit, cell)?;
    match format {
        Format::Json => {
            let json = serde_json::json!({
                "cell": logic.cell,
                "inputs": logic.inputs,
                "function": logic.outputs.iter().map(|o| (o.name.clone(), o.function.clone())).collect::<std::collections::BTreeMap<_, _>>(),
                "arcs": logic.arcs.iter().map(|arc| serde_json::json!({
                    "pin": arc.pin,
                    "output": arc.output,
                    "sense": arc.sense(),
                    "states": arc.states.iter().map(|s| {
                        let condition = |text: &str| if s.side.is_empty() { serde_json::Value::Null } else { text.into() };
                        serde_json::json!({"when": condition(&s.when), "sdf_cond": condition(&s.sdf_cond), "sense": s.sense})
                    }).collect::<Vec<_>>(),
                })).collect::<Vec<_>>(),
            });
            println!("{}", serde_json::to_string_pretty(&json)?);
        }
        Format::Text => {
            println!("cell {}", logic.cell);
            println!("inputs {}", logic.inputs.join(" "));
            for output in &logic.outputs {
                println!("function {} = {}", output.name, output.function);
            }
            for arc in &logic.arcs {
                println!("arc {} -> {} ({}, {} state{})", arc.pin, arc.output, arc.sense().liberty(), arc.states.len(), if arc.states.len() == 1 { "" } else { "s" });
                for state in &arc.states {
                    let when = if state.side.is_empty() { "(no side inputs)".to_string() } else { state.when.clone() };
                    println!("  when {when:<28} {}", state.sense.liberty());
                }
            }
        }
    }
    Ok(())
}

fn spef(verilog: &Path, wires: &Path, output: &Path, rc: Option<PathBuf>) -> Result<()> {
    let design = prong::structural::read_design(verilog)?;
    let kit = Kit::from_env()?;
    let rc = rc.unwrap_or_else(|| kit.flow_home.join("platforms/asap7/setRC.tcl"));
    // take pin directions from the kit netlists
    let pins = |cell: &str| -> Result<prong::spef::CellPins> {
        let flat = prong::netlist::read_cell(&kit.netlist(cell)?, cell)?;
        Ok(prong::spef::CellPins { inputs: flat.inputs, outputs: flat.outputs })
    };
    let (text, nets) = prong::spef::design_spef(&design, wires, &rc, &pins)?;

    // write only once the whole text is made
    if let Some(folder) = output.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    std::fs::write(output, text).with_context(|| format!("cannot write {}", output.display()))?;
    println!("{}", output.display());
    let ohm: f64 = nets.iter().map(|net| net.resistance_ohm()).sum();
    let ff: f64 = nets.iter().map(|net| net.capacitance_ff()).sum();
    eprintln!("{} net(s) of {}: {ohm:.3} Ohm and {ff:.5} fF of wire in all", nets.len(), design.name);
    Ok(())
}

/// Judge the rows of the pending list that stand under the gates, and print each verdict.
fn pending(file: &Path, gates: &[String], test_log: Option<&Path>) -> Result<()> {
    // refuse here rather than in clap, so that every error exits with status 1
    if gates.is_empty() {
        bail!("give at least one --gate; with none every row would pass");
    }
    let test_log = test_log.context("give --test-log, the output of the `cargo test` run that holds the stand-in tests")?;
    let gates = gates.iter().map(|gate| Key::parse(gate).with_context(|| format!("--gate {gate}"))).collect::<Result<Vec<_>>>()?;
    let rows = pending::read_pending(file)?;
    let log = pending::read_test_log(test_log)?;
    let judgements = pending::check(&rows, &gates, &log)?;

    // print each gated row, its reason and its verdict
    for judgement in &judgements {
        let under: Vec<String> = judgement.gates.iter().map(Key::to_string).collect();
        println!("{}:{}: {} (under {})", file.display(), judgement.row.line, judgement.row.key, under.join(", "));
        println!("  reason: {}", judgement.row.reason);
        println!("  {}", judgement.verdict);
    }
    let violations = judgements.iter().filter(|judgement| !judgement.passes()).count();
    let keys: Vec<String> = gates.iter().map(Key::to_string).collect();
    println!(
        "{} of {} row(s) stand under the gates {}, {violations} violation(s); {} test(s) passed in {} ({} test line(s))",
        judgements.len(),
        rows.len(),
        keys.join(" "),
        log.passed.len(),
        test_log.display(),
        log.tests
    );
    if violations > 0 {
        bail!("{violations} row(s) of {} stand under an accuracy gate without a passing stand-in test", file.display());
    }
    Ok(())
}

#[derive(PartialEq)]
enum Mode {
    Build,
    Refine,
    SessionOnly,
    Collect,
    JobsFile(PathBuf),
}

fn characterise(cells: Option<Vec<String>>, corners: Option<Vec<String>>, sample: bool, mode: Mode, jobs: Option<usize>, root: &Path) -> Result<()> {
    let project = Project::read(root)?;
    let kit = Kit::from_env()?;
    let defined = config::read_corners(&project.specification)?;
    let (default_cells, default_corners) = if sample {
        project.sample.clone().with_context(|| format!("{} has no [sample] section", root.join("prong.toml").display()))?
    } else {
        (project.cells.clone(), project.corners.clone())
    };
    let (given_cells, given_corners) = (cells.clone(), corners.clone());
    let cells = cells.unwrap_or(default_cells);
    let corner_names = corners.unwrap_or(default_corners);
    if cells.is_empty() || corner_names.is_empty() {
        bail!("nothing to characterise: give at least one cell and one corner");
    }

    // check every name before any session starts
    let mut chosen = Vec::new();
    for name in &corner_names {
        chosen.push(config::find_corner(&defined, name, &project.specification)?.clone());
    }
    for cell in &cells {
        let path = kit.netlist(cell)?;
        prong::netlist::read_cell(&path, cell).with_context(|| format!("cell {cell}"))?;
    }
    let jobs = jobs.or(project.jobs).unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    if jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    if let Mode::JobsFile(path) = &mode {
        // each session reads the grid file, so it must be there first
        prong::grids::GridFile::read(&project.grids)?;
        let selection = Selection { sample, cells: given_cells, corners: given_corners };
        return jobs_file(path, &project.root, &cells, &chosen, &selection, jobs);
    }

    let command = std::env::args().collect::<Vec<_>>().join(" ");
    if mode == Mode::Refine {
        return refine(&kit, &project, &cells, &chosen, &defined, jobs, &command);
    }
    let grid_file = prong::grids::GridFile::read(&project.grids)?;
    let summary = if mode == Mode::Collect {
        eprintln!("collecting {} cell(s) at {} corner(s) from build/runs", cells.len(), chosen.len());
        characterise::collect(&kit, &project.root, &cells, &chosen, &command)?
    } else {
        eprintln!("characterising {} cell(s) at {} corner(s) with {jobs} worker(s)", cells.len(), chosen.len());
        characterise::build(&kit, &project.root, &cells, &chosen, &grid_file, jobs, &command, mode == Mode::Build)?
    };

    // print one screen on standard error and the libraries on standard output
    let log = characterise::write_failure_log(&project.root, &summary, &command)?;
    for line in summary.lines(&log) {
        eprintln!("{line}");
    }
    for path in &summary.written {
        println!("{}", path.display());
    }
    let failures = summary.failures().len();
    if failures > 0 {
        bail!("{failures} cell(s) at a corner failed or have no finished session; they are left out of the libraries above");
    }
    Ok(())
}

/// Refine the grids of the chosen cells and corners, and keep every other entry of the grid file.
fn refine(kit: &Kit, project: &Project, cells: &[String], corners: &[config::Corner], defined: &[config::Corner], jobs: usize, command: &str) -> Result<()> {
    let limits = config::read_arc_limits(&project.specification)?;
    // name the checkout as the run starts, since it may change while the run goes on
    let note = format!("Generated by `{command}` (PRONG {}, {}); do not edit", env!("CARGO_PKG_VERSION"), characterise::commit_note());
    let mut grid_file = if project.grids.exists() { prong::grids::GridFile::read(&project.grids)? } else { prong::grids::GridFile::default() };
    eprintln!("refining {} cell(s) at {} corner(s) with {jobs} worker(s)", cells.len(), corners.len());
    let run = prong::refine::refine_all(kit, &project.root, cells, corners, &limits, jobs);
    for done in &run.done {
        grid_file.set(&done.cell, &done.corner, &done.grids);
    }
    if !run.done.is_empty() {
        let order: Vec<String> = defined.iter().map(|corner| corner.name.clone()).collect();
        if let Some(folder) = project.grids.parent() {
            std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        }
        std::fs::write(&project.grids, grid_file.text(&note, &order)).with_context(|| format!("cannot write {}", project.grids.display()))?;
        println!("{}", project.grids.display());
    }

    // summary: points added and the worst midpoint left on each axis
    let edges: usize = run.done.iter().map(|done| done.edges).sum();
    let added: usize = run.done.iter().flat_map(|done| &done.pins).map(|pin| pin.added_slews.len() + pin.added_loads.len()).sum();
    eprintln!("{} session(s), {edges} edges, {added} point(s) added, {} failure(s), {:.0} s", run.done.len(), run.failures.len(), run.seconds);
    let mut worst: Vec<(f64, String)> = Vec::new();
    for done in &run.done {
        for pin in &done.pins {
            for (text, ratio) in pin.worst_slew.iter().chain(&pin.worst_load) {
                worst.push((*ratio, format!("{} at {}: {text}", done.cell, done.corner)));
            }
        }
    }
    worst.sort_by(|a, b| b.0.total_cmp(&a.0));
    let over: Vec<&(f64, String)> = worst.iter().filter(|(ratio, _)| *ratio > 1.0).collect();
    if over.is_empty() {
        if let Some((ratio, text)) = worst.first() {
            eprintln!("every midpoint of the final grids is within the threshold; the worst is {ratio:.2} of it ({text})");
        }
    } else {
        eprintln!("{} axis(es) reached {} points with a midpoint still past the threshold:", over.len(), prong::grids::MAX_AXIS_POINTS);
        for (ratio, text) in &over {
            eprintln!("  {ratio:.2} of the threshold: {text}");
        }
    }
    if !run.failures.is_empty() {
        for failure in &run.failures {
            eprintln!("failed: {failure}");
        }
        bail!("{} cell(s) at a corner failed refinement; their grids are left as they were", run.failures.len());
    }
    Ok(())
}

/// The options that chose the cells and corners, given again to `--collect`.
struct Selection {
    sample: bool,
    cells: Option<Vec<String>>,
    corners: Option<Vec<String>>,
}

/// Write one session line for each cell at each corner, in the order a build runs them.
fn jobs_file(path: &Path, root: &Path, cells: &[String], corners: &[Corner], selection: &Selection, jobs: usize) -> Result<()> {
    let root = std::fs::canonicalize(root).with_context(|| format!("cannot resolve the project folder {}", root.display()))?;
    let program = std::env::current_exe().context("cannot find the path of the running prong")?;
    let mut text = String::new();
    for corner in corners {
        for cell in cells {
            text.push_str(&characterise::job_line(&root, &program, cell, &corner.name)?);
            text.push('\n');
        }
    }
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot write the jobs file {}: cannot make its folder", path.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write the jobs file {}", path.display()))?;

    // repeat the selection in the collect line
    let mut collect = vec![characterise::shell_word(&program.to_string_lossy()), "characterise".to_string()];
    if selection.sample {
        collect.push("--sample".to_string());
    }
    if let Some(cells) = &selection.cells {
        collect.extend(["--cells".to_string(), characterise::shell_word(&cells.join(","))]);
    }
    if let Some(corners) = &selection.corners {
        collect.extend(["--corners".to_string(), characterise::shell_word(&corners.join(","))]);
    }
    collect.push("--collect".to_string());
    let file = characterise::shell_word(&path.to_string_lossy());
    eprintln!("wrote {} session line(s) to {}; run them, then write the libraries:", cells.len() * corners.len(), path.display());
    eprintln!("  parallel -j {jobs} < {file}");
    eprintln!("  cd {} && {}", characterise::shell_word(&root.to_string_lossy()), collect.join(" "));
    Ok(())
}
