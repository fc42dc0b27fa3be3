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
