// Jobs files, batches and the report step of `prong noise`

use anyhow::{Context, Result, bail};
use prong::noise::glitch::{self, GlitchOutcome, GlitchRow};
use prong::noise::points::{self, Outcome, Row};
use prong::noise::study::{Study, VictimName};
use prong::noise::sweep::{self, ArcSummary, Calibration, RowCounts};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{corner, project, run_dir};

const BUFFER: &str = "BUFx4_ASAP7_75t_R:A";

fn study_file(name: &str) -> PathBuf {
    project().join("tests/cases/noise").join(format!("{name}.toml"))
}

/// A fresh project folder of its own under the test's run folder, whose specification and
/// grids are the project's own files.
fn test_project(test: &str) -> Result<PathBuf> {
    let root = run_dir("noise_jobs").join(test);
    if root.exists() {
        std::fs::remove_dir_all(&root)?;
    }
    std::fs::create_dir_all(&root)?;
    let limits = project().join("signoff/asap7.limits.toml");
    let grids = project().join("grids/asap7.toml");
    let text = format!(
        "[library]\ncells = [\"INVx1_ASAP7_75t_R\"]\ncorners = [\"tt\"]\nspecification = {:?}\ngrids = {:?}\n",
        limits.to_str().context("the project path is not UTF-8")?,
        grids.to_str().context("the project path is not UTF-8")?
    );
    std::fs::write(root.join("prong.toml"), text)?;
    Ok(root)
}

fn prong(root: &Path, study: &str, args: &[&str]) -> Result<Output> {
    let path = study_file(study);
    eprintln!("running prong noise --study {} {}", path.display(), args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_prong")).arg("noise").arg("--project").arg(root).arg("--study").arg(&path).args(args).output().context("cannot start prong")?;
    eprintln!("{}", stderr(&output));
    Ok(output)
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// The words that `sh` makes of a jobs-file line after its program.
fn words_of(line: &str, root: &Path) -> Result<Vec<String>> {
    let head = format!("cd {} && {} ", root.canonicalize()?.display(), env!("CARGO_BIN_EXE_prong"));
    let rest = line.strip_prefix(&head).with_context(|| format!("line does not start with '{head}': {line}"))?;
    let out = Command::new("sh").arg("-c").arg(format!("printf '%s\\n' {rest}")).output()?;
    if !out.status.success() {
        bail!("sh cannot parse {line}: {}", stderr(&out));
    }
    Ok(String::from_utf8(out.stdout)?.lines().map(str::to_string).collect())
}

#[test]
fn a_jobs_file_line_runs_its_batch_and_report_only_writes_its_row() -> Result<()> {
    let root = test_project("run")?;
    let file = root.join("build/batches.txt");
    let study = Study::read(&study_file("batch"))?;
    let victim = VictimName::parse(BUFFER).unwrap();

    // write the one line of the study
    let written = prong(&root, "batch", &["--jobs-file", file.to_str().unwrap()])?;
    assert!(written.status.success(), "{}", stderr(&written));
    let message = stderr(&written);
    assert!(message.contains("wrote 1 batch line(s)") && message.contains("parallel -j") && message.contains("--report-only"), "{message}");
    let text = std::fs::read_to_string(&file)?;
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 1, "{text}");
    let study_path = study_file("batch");
    assert_eq!(words_of(lines[0], &root)?, ["noise", "--study", study_path.to_str().unwrap(), "--victims", BUFFER, "--corners", "tt_hot", "--jobs", "1", "--batch-only"]);

    // run it from another folder, as a job array would
    eprintln!("running {}", lines[0]);
    let batch = Command::new("sh").arg("-c").arg(lines[0]).current_dir("/").output()?;
    eprintln!("{}", stderr(&batch));
    if !batch.status.success() {
        bail!("the line failed: {}", batch.status);
    }
    let summary_path = sweep::summary_path(&root, &study, &victim, "tt_hot");
    let points_path = sweep::points_path(&root, &study, &victim, "tt_hot");
    for path in [&summary_path, &points_path, &sweep::glitch_path(&root, &study, &victim, "tt_hot")] {
        assert!(path.is_file(), "the batch left no {}", path.display());
    }
    let report = root.join("build/noise/batch/report/batch.md");
    assert!(!report.exists(), "--batch-only wrote {}", report.display());

    // the same batch on 8 workers writes the same points, because each stage's windows come
    // only from the stages before it (design review MR8)
    let glitch_path = sweep::glitch_path(&root, &study, &victim, "tt_hot");
    let data = |path: &Path| -> Result<String> { Ok(std::fs::read_to_string(path)?.lines().filter(|line| !line.starts_with('#')).map(|line| format!("{line}\n")).collect()) };
    let one_worker = [data(&points_path)?, data(&glitch_path)?];
    let eight = prong(&root, "batch", &["--victims", BUFFER, "--corners", "tt_hot", "--jobs", "8", "--batch-only"])?;
    assert!(eight.status.success(), "{}", stderr(&eight));
    let eight_workers = [data(&points_path)?, data(&glitch_path)?];
    eprintln!("batch: {} point lines and {} glitch lines with 1 worker and with 8", one_worker[0].lines().count(), one_worker[1].lines().count());
    assert!(one_worker[0].lines().count() > 40 && one_worker[1].lines().count() > 4);
    assert_eq!(one_worker[0], eight_workers[0], "the points file differs between --jobs 1 and --jobs 8");
    assert_eq!(one_worker[1], eight_workers[1], "the glitch points file differs between --jobs 1 and --jobs 8");

    // write the report from the batch's files
    let reported = prong(&root, "batch", &["--report-only"])?;
    assert!(reported.status.success(), "{}", stderr(&reported));
    let summary: ArcSummary = serde_json::from_str(&std::fs::read_to_string(&summary_path)?)?;
    let counts = summary.rows_written.context("the batch recorded no row counts")?;
    eprintln!("batch: {} transients, {} point rows, {} glitch rows", summary.transients, counts.points, counts.glitch);
    let markdown = std::fs::read_to_string(&report)?;
    let start = format!("| {BUFFER} | {} C |", corner("tt_hot")?.temp);
    let row = markdown.lines().find(|line| line.starts_with(&start)).with_context(|| format!("{} has no row starting '{start}'", report.display()))?;
    assert!(row.contains(&format!(" | {} | {} | {} | ", summary.transients, summary.failed_points, summary.retried_points)), "{row}");

    // a points file cut at a line boundary is named
    let whole = std::fs::read_to_string(&points_path)?;
    let kept = whole.lines().count() / 2;
    std::fs::write(&points_path, whole.lines().take(kept).map(|line| format!("{line}\n")).collect::<String>())?;
    let cut = prong(&root, "batch", &["--report-only"])?;
    assert!(!cut.status.success(), "--report-only read a cut points file");
    let message = stderr(&cut);
    assert!(message.contains(&format!("batch {BUFFER} at tt_hot: {} holds", points_path.display())) && message.contains(&format!("records {}", counts.points)), "{message}");
    Ok(())
}

/// A batch's files made up for the report step: its nominal points and glitch points.
fn made_up_batch(root: &Path, study: &Study, victim: &VictimName, corner: &str) -> Result<(Vec<Row>, Vec<GlitchRow>)> {
    let space = study.space();
    let calibration = Calibration { nominal_delay_ps: [80.0, 85.0], wire_cross_ps: [30.0, 31.0], wire_transition_ps: [20.0, 21.0], aggressor_cross_ps: [30.0, 31.0], output_tail_ps: [15.0, 16.0], skews_ps: study.skews_ps(21.0), settle_ps: 50.0, margin_ps: 72.0, fixed_victim_start_ps: 50.0, fixed_window_ps: 400.0 };
    let levels = sweep::levels_of(study, &calibration);
    let mut rows = Vec::new();
    for (index, point) in space.nominal_points().into_iter().enumerate() {
        // figures at the file's decimals, so that a row reads back equal
        let change_ps = index as f64 * 0.5;
        rows.push(Row { part: "nominal".into(), point, outcome: Outcome::Measured { delay_ps: 80.0 + change_ps, change_ps, change_pct: change_ps * 1.25, crossings: 1, rung: 0, reruns: 0 } });
    }
    let glitch_rows: Vec<GlitchRow> = space
        .glitch_nominal_points()
        .into_iter()
        .map(|point| {
            // shares at the file's four decimals, so that a row reads back equal
            let share = |mv: f64| (glitch::share_pct(mv, 0.7) * 1e4).round() / 1e4;
            GlitchRow { part: "glitch_nominal".into(), point, outcome: GlitchOutcome::Measured { input_mv: 50.0, input_pct: share(50.0), output_mv: 0.5, output_pct: share(0.5), rung: 0, reruns: 0 } }
        })
        .collect();
    points::write_points(&sweep::points_path(root, study, victim, corner), &["made up by a test".into()], &levels, &rows)?;
    glitch::write_glitch_points(&sweep::glitch_path(root, study, victim, corner), &["made up by a test".into()], &levels, &glitch_rows)?;
    let summary = ArcSummary {
        calibration: Some(calibration),
        vdd: 0.7,
        glitch: true,
        rows_written: Some(RowCounts { points: rows.len(), glitch: glitch_rows.len() }),
        ..ArcSummary::new("made up by a test", &victim.label(), corner, 125.0, "(no side inputs)", false)
    };
    std::fs::write(sweep::summary_path(root, study, victim, corner), serde_json::to_string_pretty(&summary)?)?;
    Ok((rows, glitch_rows))
}

#[test]
fn missing_or_cut_points_files_are_named_by_report_only() -> Result<()> {
    let root = test_project("cut")?;
    let study = Study::read(&study_file("batch"))?;
    let victim = VictimName::parse(BUFFER).unwrap();
    let (rows, glitch_rows) = made_up_batch(&root, &study, &victim, "tt_hot")?;
    let batch = format!("batch {BUFFER} at tt_hot");

    // the whole files read back
    let arc = sweep::load_arc(&root, &study, &victim, "tt_hot")?;
    assert!(arc.rows == rows && arc.glitch == glitch_rows, "the made-up files read back other rows");

    // refuse each damage to each file with the batch, the file and the cause
    let summary = sweep::summary_path(&root, &study, &victim, "tt_hot");
    for (path, count) in [(sweep::points_path(&root, &study, &victim, "tt_hot"), rows.len()), (sweep::glitch_path(&root, &study, &victim, "tt_hot"), glitch_rows.len())] {
        let whole = std::fs::read_to_string(&path)?;
        let half = whole.len() / 2;
        let at_line = whole[..half].rfind('\n').unwrap() + 1;
        let first_row = whole.lines().find(|line| !line.starts_with('#') && !line.starts_with("part,")).unwrap();
        assert!(!whole[..half].ends_with('\n'), "half of {} ends a line, so it cannot stand for a cut inside one", path.display());
        let rows_kept = whole[..at_line].lines().filter(|line| !line.starts_with('#') && !line.starts_with("part,")).count();
        let cases = [
            ("missing", None, "is missing".to_string()),
            ("cut at half its bytes", Some(whole[..half].to_string()), "ends inside a line, so it was cut short".to_string()),
            ("cut at a line boundary", Some(whole[..at_line].to_string()), format!("holds {rows_kept} row(s) where {} records {count}", summary.display())),
            ("one row longer", Some(format!("{whole}{first_row}\n")), format!("holds {} row(s) where {} records {count}", count + 1, summary.display())),
        ];
        for (damage, text, cause) in cases {
            eprintln!("{} {damage}", path.display());
            match text {
                None => std::fs::remove_file(&path)?,
                Some(text) => std::fs::write(&path, text)?,
            }
            let output = prong(&root, "batch", &["--report-only"])?;
            assert!(!output.status.success(), "--report-only passed with {} {damage}", path.display());
            let message = stderr(&output);
            assert!(message.contains(&format!("{batch}: {} {cause}", path.display())), "{damage}: {message}");
            assert!(message.contains("run the batch again") && message.contains("1 of 1 batch(es) of study batch cannot be read"), "{message}");
            std::fs::write(&path, &whole)?;
        }
    }

    // a summary from before the row counts
    let text = std::fs::read_to_string(&summary)?;
    let mut old: serde_json::Value = serde_json::from_str(&text)?;
    old.as_object_mut().unwrap().remove("rows_written");
    std::fs::write(&summary, serde_json::to_string_pretty(&old)?)?;
    let output = prong(&root, "batch", &["--report-only"])?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains(&format!("{batch}: {} records no row counts", summary.display())), "{}", stderr(&output));
    std::fs::write(&summary, text)?;
    sweep::load_arc(&root, &study, &victim, "tt_hot")?;

    // every batch of a study that never ran is named
    let output = prong(&root, "labels", &["--report-only"])?;
    assert!(!output.status.success());
    let message = stderr(&output);
    for label in ["BUFx4_ASAP7_75t_R:A", "XOR2xp5_ASAP7_75t_R:A:!B", "AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2)"] {
        for corner in ["tt_hot", "tt_cold"] {
            assert!(message.contains(&format!("batch {label} at {corner}: cannot read")), "{label} at {corner}: {message}");
        }
    }
    assert!(message.contains("6 of 6 batch(es) of study labels cannot be read"), "{message}");
    Ok(())
}

#[test]
fn jobs_file_lines_give_back_each_label_under_sh() -> Result<()> {
    let root = test_project("labels")?;
    let file = root.join("batches.txt");

    // one line a victim at a corner, each label one word under sh
    let written = prong(&root, "labels", &["--jobs-file", file.to_str().unwrap(), "--report", "reports/labels"])?;
    assert!(written.status.success(), "{}", stderr(&written));
    let message = stderr(&written);
    assert!(message.contains("wrote 6 batch line(s)") && message.contains("--report reports/labels --report-only"), "{message}");
    let text = std::fs::read_to_string(&file)?;
    let study = study_file("labels");
    let mut batches = Vec::new();
    for line in text.lines() {
        let words = words_of(line, &root)?;
        eprintln!("{line}\n  -> {words:?}");
        assert_eq!(words.len(), 10, "{words:?}");
        assert_eq!(words[..3], ["noise", "--study", study.to_str().unwrap()]);
        assert_eq!((words[3].as_str(), words[5].as_str()), ("--victims", "--corners"));
        assert_eq!(words[7..], ["--jobs", "1", "--batch-only"]);
        batches.push((words[4].clone(), words[6].clone()));
    }
    let mut expected = Vec::new();
    for label in ["BUFx4_ASAP7_75t_R:A", "XOR2xp5_ASAP7_75t_R:A:!B", "AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2)"] {
        for corner in ["tt_hot", "tt_cold"] {
            expected.push((label.to_string(), corner.to_string()));
        }
    }
    assert_eq!(batches, expected);

    // a chosen victim and corner give one line
    let written = prong(&root, "labels", &["--jobs-file", file.to_str().unwrap(), "--victims", "XOR2xp5_ASAP7_75t_R:A:!B", "--corners", "tt_cold"])?;
    assert!(written.status.success(), "{}", stderr(&written));
    let text = std::fs::read_to_string(&file)?;
    assert_eq!(text.lines().count(), 1, "{text}");
    assert_eq!(words_of(text.trim_end(), &root)?[3..7], ["--victims", "XOR2xp5_ASAP7_75t_R:A:!B", "--corners", "tt_cold"]);
    assert!(stderr(&written).contains("--victims 'XOR2xp5_ASAP7_75t_R:A:!B' --corners tt_cold --report-only"), "{}", stderr(&written));
    Ok(())
}

#[test]
fn a_noise_jobs_file_is_refused_before_it_is_written() -> Result<()> {
    let root = test_project("refused")?;
    let file = root.join("batches.txt");
    let path = file.to_str().unwrap();

    // refuse --report-only and --batch-only
    for other in ["--report-only", "--batch-only"] {
        let output = prong(&root, "batch", &["--jobs-file", path, other])?;
        assert!(!output.status.success());
        assert!(stderr(&output).contains("cannot be used with"), "{}", stderr(&output));
        assert!(!file.exists());
    }
    let output = prong(&root, "batch", &["--batch-only", "--report", "reports/batch"])?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains("cannot be used with"), "{}", stderr(&output));

    // refuse an unknown victim or corner
    let output = prong(&root, "batch", &["--jobs-file", path, "--victims", "BUFx4_ASAP7_75t_R:A,NOPEx1_ASAP7_75t_R:A"])?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains("victim NOPEx1_ASAP7_75t_R:A is not in"), "{}", stderr(&output));
    assert!(!file.exists());
    let output = prong(&root, "batch", &["--jobs-file", path, "--corners", "tt_hot,nokit"])?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains("corner nokit is not in"), "{}", stderr(&output));
    assert!(!file.exists());

    // refuse a path under a plain file
    let plain = root.join("plain");
    std::fs::write(&plain, "")?;
    let blocked = plain.join("batches.txt");
    let output = prong(&root, "batch", &["--jobs-file", blocked.to_str().unwrap()])?;
    assert!(!output.status.success());
    assert!(stderr(&output).contains(&format!("cannot write the jobs file {}", blocked.display())), "{}", stderr(&output));
    assert!(!blocked.exists());
    Ok(())
}

#[test]
fn a_batch_with_a_study_fault_writes_its_files_and_fails() -> Result<()> {
    let root = test_project("fault")?;
    let study = Study::read(&study_file("one_pass"))?;
    let victim = VictimName::parse(BUFFER).unwrap();

    // a pass limit of 1 leaves the searches unfinished
    let output = prong(&root, "one_pass", &["--jobs", "2", "--batch-only"])?;
    assert!(!output.status.success(), "a batch with unfinished searches passed");
    let message = stderr(&output);
    assert!(message.contains(&format!("study fault: {BUFFER} at tt_hot:")) && message.contains("reached its pass limit"), "{message}");
    let summary_path = sweep::summary_path(&root, &study, &victim, "tt_hot");
    assert_eq!(String::from_utf8_lossy(&output.stdout).trim(), summary_path.display().to_string());
    assert!(!root.join("build/noise/one_pass/report").exists(), "--batch-only wrote a report");

    // the report step reads its files and fails on the same fault
    let arc = sweep::load_arc(&root, &study, &victim, "tt_hot")?;
    assert!(!arc.summary.faults().is_empty() && !arc.rows.is_empty());
    let reported = prong(&root, "one_pass", &["--report-only"])?;
    assert!(!reported.status.success());
    assert!(stderr(&reported).contains("reached its pass limit"), "{}", stderr(&reported));
    assert!(root.join("build/noise/one_pass/report/one_pass.md").is_file());
    Ok(())
}
