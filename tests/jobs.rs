// Jobs files of `prong characterise`

use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{corner, project, run_dir};

const CELLS: [&str; 2] = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"];

/// A fresh project folder of its own under the test's run folder: a prong.toml of two cells at
/// tt and ss whose specification and grids are the project's own files.
fn test_project(test: &str) -> Result<PathBuf> {
    let root = run_dir("jobs").join(test);
    if root.exists() {
        std::fs::remove_dir_all(&root)?;
    }
    std::fs::create_dir_all(&root)?;
    let limits = project().join("signoff/asap7.limits.toml");
    let grids = project().join("grids/asap7.toml");
    let text = format!(
        "[library]\ncells = [\"{}\", \"{}\"]\ncorners = [\"tt\", \"ss\"]\nspecification = {:?}\ngrids = {:?}\n",
        CELLS[0],
        CELLS[1],
        limits.to_str().context("the project path is not UTF-8")?,
        grids.to_str().context("the project path is not UTF-8")?
    );
    std::fs::write(root.join("prong.toml"), text)?;
    Ok(root)
}

fn prong(root: &Path, args: &[&str]) -> Result<Output> {
    let mut command = Command::new(env!("CARGO_BIN_EXE_prong"));
    command.arg("characterise").arg("--project").arg(root).args(args);
    eprintln!("running prong characterise {}", args.join(" "));
    let output = command.output().context("cannot start prong")?;
    eprintln!("{}", String::from_utf8_lossy(&output.stderr));
    Ok(output)
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn a_jobs_file_line_runs_its_session_and_collect_writes_the_cell() -> Result<()> {
    let root = test_project("run")?;
    let file = root.join("build/jobs.txt");
    let tt = corner("tt")?.name;

    // write one line a cell at a corner of prong.toml
    let written = prong(&root, &["--jobs-file", file.to_str().unwrap()])?;
    assert!(written.status.success(), "{}", stderr(&written));
    let message = stderr(&written);
    assert!(message.contains("wrote 4 session line(s)") && message.contains("parallel -j") && message.contains("--collect"), "{message}");
    let text = std::fs::read_to_string(&file)?;
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 4, "{text}");
    let mut pairs = Vec::new();
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let count = |name: &str| words.iter().filter(|word| **word == name).count();
        let cells: Vec<&str> = CELLS.into_iter().filter(|cell| count(cell) > 0).collect();
        let corners: Vec<&str> = ["tt", "ss"].into_iter().filter(|name| count(name) > 0).collect();
        assert!(cells.len() == 1 && count(cells[0]) == 1, "{line}");
        assert!(corners.len() == 1 && count(corners[0]) == 1, "{line}");
        assert!(line.starts_with(&format!("cd {} && {} characterise ", root.canonicalize()?.display(), env!("CARGO_BIN_EXE_prong"))), "{line}");
        assert!(line.ends_with("--session-only --jobs 1"), "{line}");
        pairs.push((cells[0], corners[0]));
    }
    pairs.sort();
    pairs.dedup();
    assert_eq!(pairs.len(), 4, "{pairs:?}");

    // run the INVx1 line at tt as a job array would
    let line = lines
        .iter()
        .find(|line| line.contains(&format!("--cells {} --corners {tt} ", CELLS[0])))
        .context("no line for INVx1 at tt")?;
    eprintln!("running {line}");
    let session = Command::new("sh").arg("-c").arg(line).current_dir("/").output()?;
    eprintln!("{}", stderr(&session));
    if !session.status.success() {
        bail!("the line failed: {}", session.status);
    }
    assert!(root.join("build/runs/tt").join(CELLS[0]).join("model.json").is_file());

    // collect the library of that cell from its record
    let collected = prong(&root, &["--cells", CELLS[0], "--corners", &tt, "--collect"])?;
    assert!(collected.status.success(), "{}", stderr(&collected));
    let library = root.join("build/lib/tt/prong_tt.lib");
    assert_eq!(String::from_utf8_lossy(&collected.stdout).trim(), library.display().to_string());
    let liberty = std::fs::read_to_string(&library)?;
    assert!(liberty.contains(&format!("cell ({})", CELLS[0])), "{}", library.display());
    assert!(!liberty.contains(&format!("cell ({})", CELLS[1])), "{}", library.display());
    Ok(())
}

#[test]
fn a_jobs_file_is_refused_before_it_is_written() -> Result<()> {
    let root = test_project("refused")?;
    let file = root.join("jobs.txt");
    let path = file.to_str().unwrap();

    // refuse --collect and --session-only
    for other in ["--collect", "--session-only"] {
        let output = prong(&root, &["--jobs-file", path, other])?;
        assert!(!output.status.success());
        assert!(stderr(&output).contains("cannot be used with"), "{}", stderr(&output));
        assert!(!file.exists());
    }

    // refuse an unknown cell or corner
    let output = prong(&root, &["--jobs-file", path, "--cells", "INVx1_ASAP7_75t_R,NOPEx1_ASAP7_75t_R"])?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains("NOPEx1_ASAP7_75t_R"), "{}", stderr(&output));
    assert!(!file.exists());
    let output = prong(&root, &["--jobs-file", path, "--corners", "tt,nokit"])?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains("corner nokit"), "{}", stderr(&output));
    assert!(!file.exists());

    // refuse a path under a plain file
    let plain = root.join("plain");
    std::fs::write(&plain, "")?;
    let blocked = plain.join("jobs.txt");
    let output = prong(&root, &["--jobs-file", blocked.to_str().unwrap()])?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains(&format!("cannot write the jobs file {}", blocked.display())), "{}", stderr(&output));
    assert!(!blocked.exists());
    Ok(())
}

#[test]
fn a_build_stopped_midway_keeps_the_records_of_finished_sessions() -> Result<()> {
    use std::os::unix::process::CommandExt;
    let root = test_project("stopped")?;
    let tt = corner("tt")?.name;
    let record = |cell: &str| root.join("build/runs").join(&tt).join(cell).join("model.json");
    let library = root.join("build/lib/tt/prong_tt.lib");

    // run INVx1 and then NAND2xp33 on one worker, in a process group of their own
    eprintln!("running prong characterise --cells {} --corners {tt} --jobs 1, to be stopped", CELLS.join(","));
    let mut build = Command::new(env!("CARGO_BIN_EXE_prong"))
        .arg("characterise")
        .arg("--project")
        .arg(&root)
        .args(["--cells", &CELLS.join(","), "--corners", &tt, "--jobs", "1"])
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null())
        .process_group(0)
        .spawn()
        .context("cannot start prong")?;

    // stop the run and its ngspice as soon as the first session has left its record
    const POLLS: usize = 6000;
    let mut polls = 0;
    while !record(CELLS[0]).is_file() {
        if build.try_wait()?.is_some() {
            bail!("the build ended before it could be stopped");
        }
        polls += 1;
        if polls == POLLS {
            let _ = Command::new("kill").args(["-KILL", "--", &format!("-{}", build.id())]).status();
            bail!("no record of {} after {POLLS} polls", CELLS[0]);
        }
        std::thread::sleep(std::time::Duration::from_millis(50));
    }
    let killed = Command::new("kill").args(["-KILL", "--", &format!("-{}", build.id())]).status()?;
    assert!(killed.success(), "kill of the build's process group failed");
    build.wait()?;
    eprintln!("stopped after {polls} polls");
    assert!(record(CELLS[0]).is_file());
    assert!(!record(CELLS[1]).exists(), "{} has a record, so the run was not stopped midway", CELLS[1]);
    assert!(!library.exists(), "the stopped build wrote {}", library.display());

    // collect writes the finished cell and names the other as left out
    let collected = prong(&root, &["--cells", &CELLS.join(","), "--corners", &tt, "--collect"])?;
    assert!(!collected.status.success(), "collect must fail while a cell is left out");
    let message = stderr(&collected);
    assert!(message.contains(&format!("no finished session of {} at {tt}", CELLS[1])), "{message}");
    let liberty = std::fs::read_to_string(&library).with_context(|| format!("collect wrote no {}", library.display()))?;
    assert!(liberty.contains(&format!("cell ({})", CELLS[0])), "{}", library.display());
    assert!(!liberty.contains(&format!("cell ({})", CELLS[1])), "{}", library.display());

    // a record cut in half is refused with its path
    let text = std::fs::read(record(CELLS[0]))?;
    std::fs::write(record(CELLS[0]), &text[..text.len() / 2])?;
    std::fs::remove_file(&library)?;
    let refused = prong(&root, &["--cells", CELLS[0], "--corners", &tt, "--collect"])?;
    assert!(!refused.status.success(), "collect accepted a half record");
    let message = stderr(&refused);
    assert!(message.contains(&format!("{} is not a session record", record(CELLS[0]).display())), "{message}");
    assert!(!library.exists(), "collect wrote {} from a half record", library.display());
    Ok(())
}
