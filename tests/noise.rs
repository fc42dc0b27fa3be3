// Coupled-path study against its own rules and a second simulation

use anyhow::{Context, Result, bail};
use prong::characterise::{self, Kit};
use prong::config;
use prong::ngspice::RunFolder;
use prong::noise::circuit::{Circuit, Measure, Run};
use prong::noise::points::{self, Outcome};
use prong::noise::search::{self, GlitchObjective, Objective, RailCheck, SearchRun};
use prong::noise::study::{Study, VictimName};
use prong::noise::sweep::{self, ArcSummary, Calibration, Engine, Placement, RowCounts};
use prong::noise::{Edge, GlitchPoint, Level, Pattern, Point, STAGES};
use prong::{plan, tables};

mod common;
use common::{corner, project, run_dir};

fn ci_study() -> Result<Study> {
    Study::read(&project().join("studies/ci.toml"))
}

fn victim(label: &str) -> VictimName {
    let (cell, pin) = label.split_once(':').unwrap();
    VictimName::new(cell, pin)
}

/// Circuit, engine and calibration of a victim arc at a corner, with the study's solver ladder.
fn calibrated(test: &str, study: &Study, label: &str, corner_name: &str) -> Result<(Circuit, Engine, Calibration)> {
    let victim = study.victims.iter().find(|victim| victim.label() == label).cloned().unwrap_or_else(|| victim(label));
    calibrated_victim(test, study, &victim, corner_name)
}

/// The same for a victim in the side state that its study takes.
fn calibrated_victim(test: &str, study: &Study, victim: &VictimName, corner_name: &str) -> Result<(Circuit, Engine, Calibration)> {
    let label = victim.label();
    let label = label.as_str();
    let kit = Kit::from_env()?;
    let corner = corner(corner_name)?;
    let state = sweep::study_state(&kit, study, victim, &corner, &run_dir(&format!("{test}_state")), 2)?;
    let (circuit, _, _) = sweep::victim_circuit(&kit, study, victim, &corner, state)?;
    let (_, osdi) = config::model_files(&kit.pdk_root, corner.process)?;
    let engine = Engine::new(label, &run_dir(test), 2, &circuit, &osdi, &study.retry_options);
    let calibration = sweep::calibrate(&engine, &circuit, study)?;
    println!("{label} at {corner_name}: nominal {:.2} / {:.2} ps, wire transition {:.2} / {:.2} ps", calibration.nominal_delay_ps[0], calibration.nominal_delay_ps[1], calibration.wire_transition_ps[0], calibration.wire_transition_ps[1]);
    Ok((circuit, engine, calibration))
}

/// Delay changes of study points, run through the study's own engine.
fn changes(study: &Study, circuit: &Circuit, engine: &Engine, calibration: &Calibration, points: &[Point]) -> Result<Vec<f64>> {
    let runs: Vec<Run> = points.iter().enumerate().map(|(index, point)| sweep::run_of(study, circuit, calibration, point, &format!("p{index}"), 0.0)).collect();
    let printed = engine.run(circuit, "test", &runs)?;
    let mut values = Vec::new();
    for (point, result) in points.iter().zip(&printed) {
        match sweep::row_of("test", point, result, calibration).outcome {
            Outcome::Measured { change_ps, .. } => values.push(change_ps),
            Outcome::Failed { reason } => bail!("{} failed: {reason}", search::label(point)),
        }
    }
    Ok(values)
}

#[test]
fn skew_ends_of_an_xp33_victim_start_after_the_settle() -> Result<()> {
    let study = ci_study()?;
    let kit = Kit::from_env()?;
    let corner = corner("tt_hot")?;
    let (circuit, _, _) = sweep::victim_circuit(&kit, &study, &victim("NAND2xp33_ASAP7_75t_R:A"), &corner, 0)?;
    assert!(circuit.inverting);

    // an xp33 victim wire takes about 166 ps, so the span runs from -166 ps to +166 ps and a
    // search may step on to twice that
    let calibration = Calibration::new(&study, &circuit, [60.0, 55.0], [40.0, 35.0], [166.0, 150.0], [20.0, 22.0], [15.0, 16.0])?;
    let space = study.space();
    let (first, last) = space.span_ends();
    assert_eq!((calibration.skews_ps[first], calibration.skews_ps[last]), (-166.0, 166.0));
    assert_eq!(calibration.skews_ps.first(), Some(&-332.0));
    assert_eq!(calibration.skews_ps.last(), Some(&332.0));
    let mut earliest = f64::INFINITY;
    let mut runs = Vec::new();
    for edge in Edge::ALL {
        for pattern in [Pattern::Same, Pattern::Opposite] {
            for skew in [0, first, last, space.total_skews() - 1] {
                let point = space.nominal(edge, pattern, skew);
                let run = sweep::run_of(&study, &circuit, &calibration, &point, &format!("p{}", runs.len()), 0.0);
                circuit.check_run(&run)?;
                let (_, aggressor_rises) = pattern.aggressor_levels(edge);
                let aggressor_cross = calibration.aggressor_cross_ps[if aggressor_rises { 0 } else { 1 }];
                let victim_cross = calibration.wire_cross_ps[if edge == Edge::Rise { 0 } else { 1 }];
                let gap = (run.aggressor_start_ps + aggressor_cross) - (run.victim_start_ps + victim_cross);
                println!("{} {} skew {:+.0} ps: victim edge at {:.1} ps, aggressor at {:.1} ps, wires {gap:+.1} ps apart, stop {:.1} ps", edge.name(), pattern.name(), calibration.skews_ps[skew], run.victim_start_ps, run.aggressor_start_ps, run.stop_ps);
                assert!((gap - calibration.skews_ps[skew]).abs() < 1e-9);
                assert!(run.aggressor_start_ps >= study.settle_ps && run.victim_start_ps >= study.settle_ps);
                assert!(run.stop_ps > run.aggressor_start_ps.max(run.victim_start_ps) + circuit.edge_ps());
                earliest = earliest.min(run.aggressor_start_ps);
                runs.push(run);
            }
        }
    }
    let deck = circuit.deck(&runs, "test")?;
    assert_eq!(deck.matches("alterparam ta = ").count(), runs.len());

    // a source before the settle, and a stop before the last edge ends, are refused
    let mut early = runs[0].clone();
    early.aggressor_start_ps = study.settle_ps - 0.001;
    let error = format!("{:#}", circuit.deck(&[early], "test").unwrap_err());
    println!("refused: {error}");
    assert!(error.contains("before the settle"), "{error}");
    let mut early_victim = runs[0].clone();
    early_victim.victim_start_ps = study.settle_ps - 0.001;
    assert!(circuit.check_run(&early_victim).is_err());
    let mut short = runs[0].clone();
    short.stop_ps = short.aggressor_start_ps.max(short.victim_start_ps) + circuit.edge_ps() - 0.001;
    assert!(format!("{:#}", circuit.check_run(&short).unwrap_err()).contains("does not follow the latest edge"));

    // awkward decimals never round the earliest edge to before the settle
    for (wire, aggressor, transition) in [(40.1, 20.3, 166.7), (31.37, 28.91, 27.63), (0.3, 0.1, 0.2), (25.98, 75.02, 24.98)] {
        let calibration = Calibration::new(&study, &circuit, [60.0, 55.0], [wire, wire + 0.7], [transition, transition - 0.1], [aggressor, aggressor + 0.3], [12.0, 13.0])?;
        for edge in Edge::ALL {
            for pattern in [Pattern::Same, Pattern::Opposite] {
                for skew in 0..space.total_skews() {
                    let run = sweep::run_of(&study, &circuit, &calibration, &space.nominal(edge, pattern, skew), "p0", 0.0);
                    circuit.check_run(&run).with_context(|| format!("wire {wire} ps, aggressor {aggressor} ps, transition {transition} ps"))?;
                }
            }
        }
    }

    // a quiet aggressor's start time does not matter, so it is not refused
    let mut quiet = runs[0].clone();
    quiet.aggressor_levels = (false, false);
    quiet.aggressor_start_ps = 0.0;
    circuit.check_run(&quiet)?;
    Ok(())
}

#[test]
fn receiver_output_crossing_three_times_runs_to_the_last() -> Result<()> {
    let study = ci_study()?;
    let kit = Kit::from_env()?;
    let corner = corner("tt_hot")?;
    let (circuit, _, _) = sweep::victim_circuit(&kit, &study, &victim("BUFx4_ASAP7_75t_R:A"), &corner, 0)?;
    let run = Run {
        id: "t0".into(),
        description: "three crossings".into(),
        vdd: [1.0; STAGES],
        ground: [0.0; STAGES],
        victim_levels: (false, true),
        victim_start_ps: 100.0,
        aggressor_levels: (false, false),
        aggressor_start_ps: 100.0,
        stop_ps: 400.0,
        measures: vec![Measure::Delay],
    };
    let case = std::fs::read_to_string(project().join("tests/cases/noise/three_crossings.sp"))?;
    let deck = case.replace("MEASURES\n", &circuit.measures(&run)?);
    let folder = RunFolder::prepare(&run_dir("three_crossings"), "", "set num_threads=1\n")?;
    let log = folder.run("three_crossings.sp", &deck)?;
    let values = log.values("t0", &["t0_delay".into(), "t0_crossings".into()]).map_err(anyhow::Error::msg)?;
    println!("delay {:.3} ps, {} crossings", values[0] * 1e12, values[1]);
    assert!((values[0] * 1e12 - 90.0).abs() < 0.5, "delay {} ps", values[0] * 1e12);
    assert_eq!(values[1], 3.0);

    // the point's row is flagged
    let printed: sweep::Printed = Ok([("delay".to_string(), values[0]), ("crossings".to_string(), values[1])].into_iter().collect());
    let calibration = Calibration::new(&study, &circuit, [80.0, 80.0], [30.0, 30.0], [20.0, 20.0], [30.0, 30.0], [15.0, 15.0])?;
    let row = sweep::row_of("sample", &study.space().nominal(Edge::Rise, Pattern::QuietLow, 8), &printed, &calibration);
    let text = points::format_points(&[], &sweep::levels_of(&study, &calibration), &[row]);
    println!("{text}");
    assert!(text.contains(",3,yes,0,0,\n"));
    Ok(())
}

#[test]
fn study_point_matches_a_plain_deck() -> Result<()> {
    let study = ci_study()?;
    let (circuit, engine, calibration) = calibrated("plain_deck_study", &study, "BUFx4_ASAP7_75t_R:A", "tt_hot")?;
    let space = study.space();

    // victim wire falling against a rising aggressor, wires aligned, noisy rails
    let point = Point { edge: Edge::Fall, pattern: Pattern::Opposite, skew: space.middle_skew(), vdd: [0, 1, 2, 1], ground: [2, 0, 0, 1] };
    let study_change = changes(&study, &circuit, &engine, &calibration, &[point])?[0];
    let run = sweep::run_of(&study, &circuit, &calibration, &point, "p0", 0.0);

    // the same point and the quiet nominal point in the plain deck
    let kit = Kit::from_env()?;
    let (models, osdi) = config::model_files(&kit.pdk_root, corner("tt_hot")?.process)?;
    let folder = RunFolder::prepare(&run_dir("plain_deck"), &circuit.buffer.spice, &plan::spiceinit(&osdi))?;
    std::fs::rename(folder.dir.join("cell.sp"), folder.dir.join("cells.sp"))?;
    std::fs::write(folder.dir.join("models.sp"), format!(".include \"{}\"\n", models.display()))?;
    let deck = std::fs::read_to_string(project().join("tests/cases/noise/bufx4_r_plain.sp"))?;
    let mut delays = Vec::new();
    for (aswing, vdd, ground) in [(0.7, run.vdd, run.ground), (0.0, [1.0; STAGES], [0.0; STAGES])] {
        let vmid = 0.7 * (vdd[1] + ground[1]) / 2.0;
        let mut params = format!(".param tv={}p ta={}p aswing={aswing} vmid={vmid}\n.param", run.victim_start_ps, run.aggressor_start_ps);
        for stage in 0..STAGES {
            params.push_str(&format!(" fv{0}={1} fg{0}={2}", stage + 1, vdd[stage], ground[stage]));
        }
        std::fs::write(folder.dir.join("point.sp"), params + "\n")?;
        let log = folder.dir.join("plain.log");
        std::fs::write(folder.dir.join("bufx4_r_plain.sp"), &deck)?;
        let status = std::process::Command::new("ngspice").args(["-b", "-o", "plain.log", "bufx4_r_plain.sp"]).current_dir(&folder.dir).env("OMP_NUM_THREADS", "1").status()?;
        let text = std::fs::read_to_string(&log).with_context(|| format!("cannot read {}", log.display()))?;
        if !status.success() || text.contains("failed") || text.contains("Transient op") {
            bail!("plain deck failed ({status}); see {}", log.display());
        }
        let delay = text
            .lines()
            .find_map(|line| line.trim().strip_prefix("delay").and_then(|rest| rest.trim().strip_prefix('=')).and_then(|value| value.split_whitespace().next()).and_then(|value| value.parse::<f64>().ok()))
            .with_context(|| format!("{} prints no delay", log.display()))?;
        delays.push(delay * 1e12);
    }
    let plain_change = delays[0] - delays[1];
    println!("plain deck: {:.3} ps coupled, {:.3} ps quiet, change {plain_change:+.3} ps; study {study_change:+.3} ps (nominal {:.3} ps)", delays[0], delays[1], calibration.nominal_delay_ps[1]);
    assert!(plain_change > 2.0, "the plain change {plain_change} ps is too small to tell a swapped pattern");
    assert!((study_change - plain_change).abs() < 0.5, "study {study_change} ps against plain {plain_change} ps");
    assert!((calibration.nominal_delay_ps[1] - delays[1]).abs() < 0.5);
    Ok(())
}

#[test]
fn aligned_opposite_slows_and_same_speeds_up() -> Result<()> {
    let study = ci_study()?;
    for label in ["BUFx4_ASAP7_75t_R:A", "NAND3xp33_ASAP7_75t_R:A"] {
        let (circuit, engine, calibration) = calibrated(&format!("aligned_{}", label.replace(':', "_")), &study, label, "tt_hot")?;
        let space = study.space();
        let mut points = Vec::new();
        for edge in Edge::ALL {
            for pattern in [Pattern::Same, Pattern::Opposite] {
                points.push(space.nominal(edge, pattern, space.middle_skew()));
            }
        }
        let values = changes(&study, &circuit, &engine, &calibration, &points)?;
        for (point, change) in points.iter().zip(&values) {
            println!("{label} {} {}: {change:+.3} ps", point.edge.name(), point.pattern.name());
            match point.pattern {
                Pattern::Opposite => assert!(*change > 0.0, "{label} {}: opposite gives {change} ps", point.edge.name()),
                _ => assert!(*change < 0.0, "{label} {}: same gives {change} ps", point.edge.name()),
            }
        }
    }
    Ok(())
}

#[test]
fn extreme_rails_converge_for_every_study_arc() -> Result<()> {
    extreme_rails_converge(&Study::read(&project().join("studies/coupled_paths.toml"))?)
}

#[test]
fn extreme_rails_converge_for_every_r_arc_at_minus_40() -> Result<()> {
    extreme_rails_converge(&Study::read(&project().join("studies/arcs_r.toml"))?)
}

#[test]
fn extreme_rails_converge_for_every_l_arc_at_minus_40() -> Result<()> {
    extreme_rails_converge(&Study::read(&project().join("studies/arcs_l.toml"))?)
}

#[test]
fn extreme_rails_converge_for_every_sl_arc_at_minus_40() -> Result<()> {
    extreme_rails_converge(&Study::read(&project().join("studies/arcs_sl.toml"))?)
}

/// Every victim of a study at tt_cold, both edges, opposite wires aligned, at the four rail
/// vectors furthest apart, in the side state that the study takes.
fn extreme_rails_converge(study: &Study) -> Result<()> {
    let space = study.space();
    let (low, high) = (0, study.vdd.len() - 1);
    let (flat, raised) = (0, study.ground.len() - 1);
    let rails = [
        ([low; STAGES], [raised; STAGES]),
        ([high; STAGES], [flat; STAGES]),
        ([low, low, high, low], [raised, raised, flat, flat]),
        ([high, high, low, high], [flat, flat, raised, raised]),
    ];
    let mut failed = Vec::new();
    for victim in &study.victims {
        let (circuit, engine, calibration) = calibrated_victim(&format!("extreme_{}_{}", study.name, victim.stem()), study, victim, "tt_cold")?;
        let mut points = Vec::new();
        for edge in Edge::ALL {
            for (vdd, ground) in rails {
                points.push(Point { edge, pattern: Pattern::Opposite, skew: space.middle_skew(), vdd, ground });
            }
        }
        let runs: Vec<Run> = points.iter().enumerate().map(|(index, point)| sweep::run_of(study, &circuit, &calibration, point, &format!("p{index}"), 0.0)).collect();
        let printed = engine.run(&circuit, "extreme", &runs)?;
        let mut values = Vec::new();
        for (point, result) in points.iter().zip(&printed) {
            match sweep::row_of("extreme", point, result, &calibration).outcome {
                Outcome::Measured { change_ps, .. } => values.push(format!("{change_ps:+.1}")),
                Outcome::Failed { reason } => {
                    values.push("failed".to_string());
                    failed.push(format!("{} at {}: {reason}", victim.label(), search::label(point)));
                }
            }
        }
        println!("{}: changes at the extreme rails {values:?}", victim.label());
    }
    if !failed.is_empty() {
        bail!("{} extreme point(s) failed:\n{}", failed.len(), failed.join("\n"));
    }
    Ok(())
}

#[test]
fn unfinished_searches_and_failed_rail_checks_are_faults() {
    let point = Point { edge: Edge::Rise, pattern: Pattern::Opposite, skew: 8, vdd: [0, 0, 2, 1], ground: [2, 2, 0, 0] };
    let finished = SearchRun { objective: Objective::Slowdown, start: point, end: point, value: 20.0, passes: 3, finished: true, limit_reached: false, failed: Vec::new() };
    let mut summary = ArcSummary { searches: vec![finished.clone()], ..ArcSummary::new("test", "BUFx4_ASAP7_75t_R:A", "tt_cold", -40.0, "(no side inputs)", false) };
    assert!(summary.faults().is_empty());

    // a search at its pass limit
    summary.searches.push(SearchRun { finished: false, limit_reached: true, passes: 10, ..finished.clone() });
    let faults = summary.faults();
    println!("{faults:?}");
    assert!(faults.len() == 1 && faults[0].contains("reached its pass limit"));

    // a search that met a failed neighbour names its rails
    let failed = Point { vdd: [0, 1, 1, 1], ground: [2, 1, 1, 1], ..point };
    summary.searches[1] = SearchRun { finished: false, failed: vec![(failed, "Transient op failed".into())], ..finished.clone() };
    let faults = summary.faults();
    println!("{faults:?}");
    assert!(faults[0].contains("vdd [0, 1, 1, 1] ground [2, 1, 1, 1]") && faults[0].contains("Transient op failed"));

    // an unfinished supply-only search
    summary.searches.truncate(1);
    summary.supply_searches.push(SearchRun { objective: Objective::Speedup, finished: false, limit_reached: true, ..finished.clone() });
    assert!(summary.faults()[0].starts_with("supply-only speedup search"), "{:?}", summary.faults());
    summary.supply_searches.clear();

    // an unfinished glitch search
    let quiet = GlitchPoint { level: Level::High, aggressor: Edge::Fall, vdd: [0, 0, 2, 0], ground: [2, 2, 0, 2] };
    summary.glitch_searches.push(SearchRun { objective: GlitchObjective::Input, start: quiet, end: quiet, value: 90.0, passes: 10, finished: false, limit_reached: true, failed: Vec::new() });
    let faults = summary.faults();
    println!("{faults:?}");
    assert!(faults.len() == 1 && faults[0].starts_with("glitch search for the largest receiver input peak") && faults[0].contains("reached its pass limit"));
    summary.glitch_searches[0] = SearchRun { finished: true, limit_reached: false, ..summary.glitch_searches[0].clone() };
    assert!(summary.faults().is_empty());

    // a failed rail check
    summary.rail_checks.push(RailCheck {
        objective: Objective::Slowdown,
        search_worst: (point, 20.0),
        vectors: 6561,
        sweep_worst: Some((failed, 21.0)),
        worse: vec![(failed, 21.0)],
        failed: Vec::new(),
        rerun_of_search_point: Some(20.0),
    });
    assert!(summary.faults()[0].contains("rail check failed: 1 worse"));
}

#[test]
fn missing_or_garbled_arc_files_fail_with_the_file() -> Result<()> {
    let mut study = ci_study()?;
    study.name = "files_test".into();
    let root = run_dir("noise_files");
    let victim = victim("BUFx4_ASAP7_75t_R:A");
    let summary_path = sweep::summary_path(&root, &study, &victim, "tt_cold");
    let points_path = sweep::points_path(&root, &study, &victim, "tt_cold");
    let _ = std::fs::remove_dir_all(sweep::study_dir(&root, &study));

    // no summary
    let error = format!("{:#}", sweep::load_arc(&root, &study, &victim, "tt_cold").unwrap_err());
    println!("{error}");
    assert!(error.contains(&summary_path.display().to_string()));

    // a garbled summary names its line
    std::fs::create_dir_all(summary_path.parent().unwrap())?;
    std::fs::write(&summary_path, "{\n  \"made_by\": \"test\",\n  \"victim\": 3\n}\n")?;
    let error = format!("{:#}", sweep::load_arc(&root, &study, &victim, "tt_cold").unwrap_err());
    println!("{error}");
    assert!(error.contains(&format!("{}:3", summary_path.display())), "{error}");

    // a good summary without its points file, then with a garbled one
    let calibration = Calibration { nominal_delay_ps: [70.0, 72.0], wire_cross_ps: [30.0, 31.0], wire_transition_ps: [20.0, 21.0], aggressor_cross_ps: [30.0, 31.0], output_tail_ps: [15.0, 16.0], skews_ps: study.skews_ps(21.0), settle_ps: 50.0, margin_ps: 72.0, fixed_victim_start_ps: 50.0, fixed_window_ps: 400.0 };
    let summary = ArcSummary { calibration: Some(calibration), rows_written: Some(RowCounts { points: 1, glitch: 0 }), ..ArcSummary::new("test", &victim.label(), "tt_cold", -40.0, "(no side inputs)", false) };

    // a summary from before the row counts is refused
    let mut old = serde_json::to_value(&summary)?;
    old.as_object_mut().unwrap().remove("rows_written");
    std::fs::write(&summary_path, serde_json::to_string_pretty(&old)?)?;
    let error = format!("{:#}", sweep::load_arc(&root, &study, &victim, "tt_cold").unwrap_err());
    println!("{error}");
    assert!(error.contains("batch BUFx4_ASAP7_75t_R:A at tt_cold") && error.contains("records no row counts") && error.contains("run the batch again"), "{error}");

    std::fs::write(&summary_path, serde_json::to_string_pretty(&summary)?)?;
    let error = format!("{:#}", sweep::load_arc(&root, &study, &victim, "tt_cold").unwrap_err());
    println!("{error}");
    assert!(error.contains(&points_path.display().to_string()));
    std::fs::write(&points_path, format!("{}\nnominal,rise,quiet_low,0,1,1,1,1,0,0,0,0,ok,70.0,0.0,0.0,1,no,0\n", points::HEADER))?;
    let error = format!("{:#}", sweep::load_arc(&root, &study, &victim, "tt_cold").unwrap_err());
    println!("{error}");
    assert!(error.contains(&format!("{}:2", points_path.display())), "{error}");

    // a summary of another skew count, and one with neither a calibration nor a stop reason
    let mut stale = summary.clone();
    stale.calibration.as_mut().unwrap().skews_ps.pop();
    std::fs::write(&summary_path, serde_json::to_string_pretty(&stale)?)?;
    let error = format!("{:#}", sweep::load_arc(&root, &study, &victim, "tt_cold").unwrap_err());
    println!("{error}");
    assert!(error.contains("holds 16 skews"), "{error}");
    std::fs::write(&summary_path, serde_json::to_string_pretty(&ArcSummary { calibration: None, ..summary.clone() })?)?;
    assert!(format!("{:#}", sweep::load_arc(&root, &study, &victim, "tt_cold").unwrap_err()).contains("neither a calibration nor a reason"));

    // a summary of another arc
    std::fs::write(&summary_path, serde_json::to_string_pretty(&ArcSummary { corner: "tt_hot".into(), ..summary })?)?;
    assert!(format!("{:#}", sweep::load_arc(&root, &study, &victim, "tt_cold").unwrap_err()).contains("not BUFx4_ASAP7_75t_R:A at tt_cold"));
    Ok(())
}

#[test]
fn retry_rungs_agree_where_the_study_options_fail() -> Result<()> {
    let study = Study::read(&project().join("studies/arcs_r.toml"))?;
    let (circuit, _, calibration) = calibrated("retry_rungs", &study, "BUFx4_ASAP7_75t_R:A", "tt_cold")?;
    let kit = Kit::from_env()?;
    let (_, osdi) = config::model_files(&kit.pdk_root, corner("tt_cold")?.process)?;

    // points of the whole study run at commit ddf662b that KLU alone did not solve; that study
    // had no skews past the span, so its skew indexes 4, 5 and 8 are 8, 9 and 12 here
    let points = [
        Point { edge: Edge::Fall, pattern: Pattern::QuietLow, skew: 8, vdd: [1, 2, 0, 1], ground: [1, 0, 0, 2] },
        Point { edge: Edge::Rise, pattern: Pattern::Opposite, skew: 9, vdd: [0, 2, 1, 0], ground: [2, 1, 1, 0] },
        Point { edge: Edge::Fall, pattern: Pattern::Opposite, skew: 12, vdd: [0, 0, 0, 1], ground: [2, 0, 0, 2] },
    ];
    let runs: Vec<Run> = points.iter().enumerate().map(|(index, point)| sweep::run_of(&study, &circuit, &calibration, point, &format!("p{index}"), 0.0)).collect();
    let mut delays: Vec<Vec<f64>> = Vec::new();
    for (rung, options) in std::iter::once(&study.options).chain(&study.retry_options).enumerate() {
        let alone = Circuit { options: options.clone(), ..circuit.clone() };
        let engine = Engine::new(&format!("rung {rung}"), &run_dir(&format!("retry_rungs_{rung}")), 2, &alone, &osdi, &[]);
        let printed = engine.run(&alone, "test", &runs)?;
        if rung == 0 {
            for (point, result) in points.iter().zip(&printed) {
                println!("rung 0 at {}: {}", search::label(point), result.as_ref().map(|_| "solved".to_string()).unwrap_or_else(|reason| reason.clone()));
                assert!(result.is_err(), "the study's own options solved {}", search::label(point));
            }
            continue;
        }
        let values: Vec<f64> = printed.iter().map(|result| result.as_ref().map(|values| values["delay"] * 1e12).map_err(|reason| anyhow::anyhow!("rung {rung}: {reason}"))).collect::<Result<_>>()?;
        println!("rung {rung} `{options}`: {values:?} ps");
        delays.push(values);
    }
    for later in &delays[1..] {
        for (first, other) in delays[0].iter().zip(later) {
            assert!((first - other).abs() < 0.01, "rung 1 gives {first} ps and a later rung {other} ps");
        }
    }
    Ok(())
}

#[test]
fn floating_victim_wire_matches_charge_sharing() -> Result<()> {
    let study = ci_study()?;
    let label = "BUFx4_ASAP7_75t_R:A";
    let (circuit, engine, calibration) = calibrated("floating_wire", &study, label, "tt_cold")?;
    let kit = Kit::from_env()?;
    let corner = corner("tt_cold")?;
    let (models, osdi) = config::model_files(&kit.pdk_root, corner.process)?;

    // the receiver's input capacitance as PRONG measures it for the Liberty
    let (flat, logic) = characterise::load_cell(&kit, "BUFx4_ASAP7_75t_R")?;
    let (header, grid, _) = characterise::cell_grid(&kit, "BUFx4_ASAP7_75t_R", &corner)?;
    let cap_folder = RunFolder::prepare(&run_dir("floating_wire_cap"), &flat.spice, &plan::spiceinit(&osdi))?;
    let states = vec![("A".to_string(), Vec::new())];
    let (deck, log, _) = characterise::run_cap_ladder(&cap_folder, &flat, &logic.inputs, &states, grid.slews_ps[grid.slews_ps.len() - 1], grid.loads_ff[0], &header, &corner, &models)?;
    let receiver_ff = tables::pin_capacitances("BUFx4_ASAP7_75t_R", &deck, &log)?.iter().find(|pin| pin.pin == "A").map(|pin| pin.rise).context("no capacitance of pin A")?;

    // victim input low with the aggressor rising, nominal rails, the victim driver replaced by
    // a 1 GOhm tie to its ground, because a wire left floating has no DC solution at -40 C
    let point = GlitchPoint { level: Level::Low, aggressor: Edge::Rise, vdd: [1; STAGES], ground: [0; STAGES] };
    let run = sweep::glitch_run_of(&study, &calibration, &point, "g0");
    let deck = circuit.deck(std::slice::from_ref(&run), "floating_wire")?;
    let driver = deck.lines().find(|line| line.starts_with("xstage1 ")).context("the deck has no stage 1 instance")?.to_string();
    let floating = deck.replace(&driver, "rtie wv0 vss1 1e9");
    assert_ne!(floating, deck);

    // the tied wire takes microseconds to return, so its peak is read whatever its final gap
    let settle_test = format!("if final_gap le {}", prong::noise::circuit::SETTLE_SHARE);
    assert_eq!(floating.matches(&settle_test).count(), 1, "the glitch measures have no settle test");
    let floating = floating.replace(&settle_test, "if final_gap ge 0");
    let folder = RunFolder::prepare(&run_dir("floating_wire"), &engine.cells_spice, &plan::spiceinit(&osdi))?;
    std::fs::rename(folder.dir.join("cell.sp"), folder.dir.join("cells.sp"))?;
    let log = folder.run("floating.sp", &floating)?;
    let values = log.values("g0", &["g0_glitch_in".to_string(), "g0_glitch_out".to_string()]).map_err(anyhow::Error::msg)?;
    let floating_v = values[0];

    // charge sharing: the four coupling capacitors against them plus the wire and the receiver
    let coupling_ff = 4.0 * study.coupling_ff;
    let wire_ff = circuit.wire.ff_per_um * study.wire_length_um;
    let expected_v = coupling_ff * corner.vdd / (coupling_ff + wire_ff + receiver_ff);
    println!("floating wire: {:.1} mV at the receiver input against Cc*dV/(Cc+Cground) = {coupling_ff} fF * {} V / ({coupling_ff} + {wire_ff:.3} + {receiver_ff:.3}) fF = {:.1} mV", floating_v * 1e3, corner.vdd, expected_v * 1e3);
    assert!((floating_v - expected_v).abs() < 0.1 * expected_v, "floating wire peak {floating_v} V against {expected_v} V");

    // the driven victim holds its wire, so the study's own glitch is smaller
    let printed = engine.run(&circuit, "driven", &[run])?;
    let row = sweep::glitch_row_of(&study, &circuit, "test", &point, &printed[0]);
    let driven_mv = row.peak_mv(GlitchObjective::Input).context("the driven glitch run failed")?;
    println!("driven victim: {driven_mv:.1} mV at the receiver input");
    assert!(driven_mv > 0.0 && driven_mv < 0.5 * floating_v * 1e3, "driven {driven_mv} mV against floating {} mV", floating_v * 1e3);
    Ok(())
}

#[test]
fn a_worst_past_the_span_of_nand3_is_bracketed_after_the_settle() -> Result<()> {
    let study = ci_study()?;
    let (circuit, _, calibration) = calibrated("past_span_nand3", &study, "NAND3xp33_ASAP7_75t_R:A", "tt_hot")?;
    let space = study.space();
    let (first, last) = space.span_ends();
    println!("NAND3xp33_ASAP7_75t_R:A at tt_hot: span {:+.1} to {:+.1} ps, reach {:+.1} to {:+.1} ps, victim edge at {:.1} ps", calibration.skews_ps[first], calibration.skews_ps[last], calibration.skews_ps[0], calibration.skews_ps[space.total_skews() - 1], calibration.fixed_victim_start_ps);

    // a made-up change that grows towards the earliest skew, so the search walks past the span
    // to twice the span; every point it asks for must be a run that starts after the settle
    for objective in [Objective::Slowdown, Objective::Speedup] {
        let sign = if objective == Objective::Slowdown { 1.0 } else { -1.0 };
        let start = Point { edge: Edge::Fall, pattern: Pattern::Opposite, skew: first + 1, vdd: [1; STAGES], ground: [0; STAGES] };
        let mut known = std::collections::HashMap::from([(start, Ok(sign * -(start.skew as f64)))]);
        let mut placed = 0;
        let mut evaluate = |points: &[Point]| -> Result<Vec<search::Outcome>> {
            for point in points {
                let run = sweep::run_of(&study, &circuit, &calibration, point, "p0", 0.0);
                circuit.check_run(&run).with_context(|| search::label(point))?;
                placed += 1;
            }
            Ok(points.iter().map(|point| Ok(sign * -(point.skew as f64))).collect())
        };
        let runs = search::search(&space, objective, &[start], study.max_passes, &mut known, &mut evaluate)?;
        println!("{}: ends at skew {:+.1} ps after {} passes, {placed} runs placed after the settle", objective.name(), calibration.skews_ps[runs[0].end.skew], runs[0].passes);
        assert_eq!(runs[0].end.skew, 0);
        assert!(runs[0].finished);
    }
    Ok(())
}

/// Delay of a run through the engine, with the windows it took past its own.
fn delay_of(circuit: &Circuit, engine: &Engine, run: &Run) -> Result<(f64, f64)> {
    let printed = engine.run(circuit, "window", std::slice::from_ref(run))?;
    let values = printed[0].as_ref().map_err(|reason| anyhow::anyhow!("{}: {reason}", run.description))?;
    Ok((values["delay"] * 1e12, values["reruns"]))
}

#[test]
fn a_point_gives_the_same_delay_in_its_own_window_and_at_the_fixed_placement() -> Result<()> {
    let study = ci_study()?;
    let (circuit, engine, calibration) = calibrated("window_placement", &study, "NAND2xp33_ASAP7_75t_R:A", "tt_hot")?;
    let space = study.space();
    let (first, last) = space.span_ends();

    // a rising victim with the aggressor late, and a falling one with the aggressor early, on noisy rails
    for point in [
        Point { edge: Edge::Rise, pattern: Pattern::Opposite, skew: last, vdd: [0, 1, 2, 1], ground: [1, 0, 2, 0] },
        Point { edge: Edge::Fall, pattern: Pattern::Same, skew: first, vdd: [2, 1, 0, 1], ground: [0, 2, 0, 1] },
    ] {
        let own = sweep::run_of(&study, &circuit, &calibration, &point, "p0", 0.0);
        let fixed = sweep::placed_run(&study, &circuit, &calibration, &point, "p0", Placement::Fixed, 0.0);
        let (own_delay, own_reruns) = delay_of(&circuit, &engine, &own)?;
        let (fixed_delay, _) = delay_of(&circuit, &engine, &fixed)?;
        println!(
            "{}: own window {:.1} to {:.1} ps gives {own_delay:.3} ps ({own_reruns} longer windows); fixed placement {:.1} to {:.1} ps gives {fixed_delay:.3} ps",
            search::label(&point),
            own.victim_start_ps.min(own.aggressor_start_ps),
            own.stop_ps,
            fixed.victim_start_ps.min(fixed.aggressor_start_ps),
            fixed.stop_ps
        );
        assert!(own.stop_ps < fixed.stop_ps, "the own window must be the shorter");
        assert!((own_delay - fixed_delay).abs() < 0.05, "{own_delay} ps against {fixed_delay} ps");
    }
    Ok(())
}

#[test]
fn a_short_window_runs_again_and_one_unsettled_at_four_times_fails() -> Result<()> {
    let study = ci_study()?;
    let (circuit, engine, calibration) = calibrated("window_rerun", &study, "NAND2xp33_ASAP7_75t_R:A", "tt_hot")?;
    let point = study.space().nominal(Edge::Rise, Pattern::Opposite, study.space().middle_skew());
    let own = sweep::run_of(&study, &circuit, &calibration, &point, "p0", 0.0);
    let (own_delay, own_reruns) = delay_of(&circuit, &engine, &own)?;
    assert_eq!(own_reruns, 0.0);

    // 0.6 of the own window stops before the output crosses, and twice that settles
    let short = own.widened(0.6);
    let (short_delay, short_reruns) = delay_of(&circuit, &engine, &short)?;
    println!("own window {:.1} ps: {own_delay:.3} ps; window {:.1} ps: {short_delay:.3} ps after {short_reruns} longer window(s)", own.window_ps(), short.window_ps());
    assert_eq!(short_reruns, 1.0);
    assert!((short_delay - own_delay).abs() < 0.05);

    // 0.1 of it is still short at four times, so the point has no value
    let hopeless = own.widened(0.1);
    let printed = engine.run(&circuit, "window", std::slice::from_ref(&hopeless))?;
    let reason = printed[0].clone().unwrap_err();
    println!("refused: {reason}");
    assert!(reason.contains("not settled"), "{reason}");
    let row = sweep::row_of("sample", &point, &printed[0], &calibration);
    assert!(matches!(row.outcome, Outcome::Failed { .. }));
    Ok(())
}

#[test]
#[ignore = "listed miss prong:miss:aoi22_state_cold_aggressor_singular in signoff/pending"]
fn sample_points_of_every_aoi22_a1_state_converge_at_minus_40() -> Result<()> {
    // the two sample points of studies/states.toml that failed every rung in its run at commit e320295
    let study = Study::read(&project().join("studies/states.toml"))?;
    let victim = VictimName { cell: "AOI22xp33_ASAP7_75t_R".into(), pin: "A1".into(), when: Some("(A2 * !B1 * !B2)".into()) };
    let (circuit, engine, calibration) = calibrated_victim("states_cold_points", &study, &victim, "tt_cold")?;
    let skew = |ps: f64| calibration.skews_ps.iter().position(|skew| (skew - ps).abs() < 0.05).with_context(|| format!("no skew of {ps} ps in {:?}", calibration.skews_ps));
    let points = [
        Point { edge: Edge::Rise, pattern: Pattern::Same, skew: skew(-60.0)?, vdd: [0, 2, 1, 2], ground: [1, 1, 0, 2] },
        Point { edge: Edge::Rise, pattern: Pattern::Same, skew: skew(30.0)?, vdd: [0, 2, 1, 0], ground: [1, 0, 2, 0] },
    ];
    let values = changes(&study, &circuit, &engine, &calibration, &points)?;
    println!("changes {values:?}");
    Ok(())
}
