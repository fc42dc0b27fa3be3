//! Tests of the header stage (`prong::header`) and the Liberty reader
//! (`prong::libfile`). Tests that read the shipped ASAP7 files need
//! `FLOW_HOME`; they fail (not skip) when it is unset.

use anyhow::{Result, bail};
use prong::header::{self, Family, Flavour, Process};
use prong::libfile;
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/header").join(name)
}

fn file_name(p: &Path) -> String {
    p.file_name().expect("a file name").to_string_lossy().into_owned()
}

/// The error of `r`, which must be one.
fn error_of<T: std::fmt::Debug>(r: Result<T>) -> String {
    match r {
        Ok(v) => panic!("expected an error, got {v:?}"),
        Err(e) => format!("{e:#}"),
    }
}

fn approx(a: &[f64], b: &[f64]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-9 * y.abs().max(1.0))
}

#[test]
fn header_ff_r_one_cell_per_family() -> Result<()> {
    println!("header: FF / R, one cell of each family");
    let fh = header::flow_home()?;
    let files = header::family_files(&fh, Flavour::R, Process::FF)?;
    assert_eq!(files.len(), 4, "{files:?}");

    // SIMPLE RVT FF ships two names for one content: one file is kept.
    let simple: Vec<_> = files.iter().filter(|p| file_name(p).contains("_SIMPLE_RVT_FF_")).collect();
    assert_eq!(simple.len(), 1, "{files:?}");
    let candidates = std::fs::read_dir(header::liberty_dir(&fh))?
        .filter_map(|e| e.ok())
        .filter(|e| {
            let n = e.file_name().to_string_lossy().into_owned();
            n.starts_with("asap7sc7p5t_SIMPLE_RVT_FF_nldm_") && n.ends_with(".lib.gz")
        })
        .count();
    println!("  SIMPLE RVT FF: {candidates} files on disk, kept {}", file_name(simple[0]));
    assert!(candidates >= 2, "expected the duplicated SIMPLE RVT FF files on disk");

    let h = header::read_header(&files)?;
    println!(
        "  header: {} V {} C, time {} cap {:?}, waveform {} / {}",
        h.nom_voltage, h.nom_temperature, h.time_unit, h.capacitive_load_unit, h.driver_waveform.name_rise, h.driver_waveform.name_fall
    );
    assert_eq!(h.nom_voltage, 0.77);
    assert_eq!(h.nom_temperature, 0.0);
    assert_eq!(h.source_files, files);
    for (name, v, want) in [
        ("input_threshold_pct_rise", h.input_threshold_pct_rise, 50.0),
        ("input_threshold_pct_fall", h.input_threshold_pct_fall, 50.0),
        ("output_threshold_pct_rise", h.output_threshold_pct_rise, 50.0),
        ("output_threshold_pct_fall", h.output_threshold_pct_fall, 50.0),
        ("slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise, 10.0),
        ("slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall, 10.0),
        ("slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise, 90.0),
        ("slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall, 90.0),
    ] {
        assert_eq!(v, want, "{name}");
    }

    let slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
    let small = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04];
    let bufx4 = [2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32];
    for (cell, family, loads) in [
        ("AOI22xp33_ASAP7_75t_R", "_AO_", &small),
        ("OAI21xp5_ASAP7_75t_R", "_OA_", &small),
        ("NAND2xp33_ASAP7_75t_R", "_SIMPLE_", &small),
        ("BUFx4_ASAP7_75t_R", "_INVBUF_", &bufx4),
    ] {
        let g = header::cell_grid(&files, cell)?;
        println!(
            "  {cell}: index_2 {:?} max_capacitance {:?} max_transition {:?} from {}",
            g.index_2,
            g.max_capacitance,
            g.max_transition,
            file_name(&g.file)
        );
        assert!(file_name(&g.file).contains(family), "{cell} found in {}", g.file.display());
        assert!(approx(&g.index_1, &slews), "{cell} index_1 {:?}", g.index_1);
        assert!(approx(&g.index_2, loads), "{cell} index_2 {:?}", g.index_2);
        assert_eq!(g.max_capacitance, Some(*loads.last().expect("loads")), "{cell}");
        assert_eq!(g.max_transition, Some(320.0), "{cell}");
    }
    Ok(())
}

#[test]
fn missing_cell_fails_naming_it() -> Result<()> {
    println!("header: a cell in none of the files");
    let fh = header::flow_home()?;
    let files = header::family_files(&fh, Flavour::R, Process::FF)?;
    let e = error_of(header::cell_grid(&files, "NOCELLx1_ASAP7_75t_R"));
    println!("  error: {}", &e[..e.len().min(200)]);
    assert!(e.contains("NOCELLx1_ASAP7_75t_R"), "{e}");
    assert!(e.contains("asap7sc7p5t_AO_RVT_FF"), "error should list the files searched: {e}");
    Ok(())
}

#[test]
fn cell_without_tables_fails_naming_it() -> Result<()> {
    println!("header: a cell whose timing groups carry no table");
    let f = case("no_tables.lib");
    let e = error_of(header::cell_grid(&[f], "NOTABLEx1_ASAP7_75t_R"));
    println!("  error: {e}");
    assert!(e.contains("NOTABLEx1_ASAP7_75t_R"), "{e}");
    assert!(e.contains("no_tables.lib"), "{e}");
    assert!(e.contains("no timing table"), "{e}");
    Ok(())
}

#[test]
fn garbled_missing_semicolon_names_file_and_line() -> Result<()> {
    println!("libfile: a missing ';'");
    let f = case("garbled_semicolon.lib");
    for e in [
        error_of(libfile::read_file(&f)),
        error_of(header::cell_grid(std::slice::from_ref(&f), "GARBLEDx1_ASAP7_75t_R")),
        error_of(header::read_header(std::slice::from_ref(&f))),
    ] {
        println!("  error: {e}");
        assert!(e.contains("garbled_semicolon.lib:13: expected ';'"), "{e}");
    }
    Ok(())
}

#[test]
fn garbled_unclosed_group_names_file_and_line() -> Result<()> {
    println!("libfile: a group never closed");
    let f = case("garbled_unclosed.lib");
    for e in [
        error_of(libfile::read_file(&f)),
        error_of(header::cell_grid(std::slice::from_ref(&f), "UNCLOSEDx1_ASAP7_75t_R")),
    ] {
        println!("  error: {e}");
        assert!(e.contains("garbled_unclosed.lib:18:"), "{e}");
        assert!(e.contains("opened at line 4"), "{e}");
    }
    Ok(())
}

#[test]
fn wrong_family_directory_fails_clearly() -> Result<()> {
    println!("header: a flow root without the Liberty / LEF directories");
    let nowhere = case("no_such_flow_home");
    let e = error_of(header::family_files(&nowhere, Flavour::R, Process::FF));
    println!("  error: {e}");
    assert!(e.contains("no_such_flow_home/platforms/asap7/lib/NLDM"), "{e}");
    assert!(e.contains("does not exist"), "{e}");
    let e = error_of(header::lef_file(&nowhere, Flavour::R));
    println!("  error: {e}");
    assert!(e.contains("no_such_flow_home/platforms/asap7/lef"), "{e}");

    let empty = case("empty_flow");
    let e = error_of(header::family_files(&empty, Flavour::R, Process::FF));
    println!("  error: {e}");
    assert!(e.contains("asap7sc7p5t_AO_RVT_FF_nldm_*.lib.gz"), "{e}");
    Ok(())
}

#[test]
fn lef_area_of_invx1_matches_shipped_liberty_area() -> Result<()> {
    println!("header: LEF area of INVx1_ASAP7_75t_R");
    let fh = header::flow_home()?;
    let lef = header::lef_file(&fh, Flavour::R)?;
    let area = header::lef_area(&lef, "INVx1_ASAP7_75t_R")?;
    let lib_path = header::family_file(&fh, Family::INVBUF, Flavour::R, Process::TT)?;
    let lib = libfile::read_file_cached(&lib_path)?;
    let shipped = lib.group("cell", "INVx1_ASAP7_75t_R")?.attr_f64("area")?;
    println!("  {}: {area} um^2; {}: area {shipped}", file_name(&lef), file_name(&lib_path));
    assert!((area - shipped).abs() <= 1e-9, "LEF {area} vs Liberty {shipped}");
    let e = error_of(header::lef_area(&lef, "NOCELLx1_ASAP7_75t_R"));
    assert!(e.contains("NOCELLx1_ASAP7_75t_R"), "{e}");
    Ok(())
}

#[test]
fn driver_waveform_times_at_grid_between_and_outside() -> Result<()> {
    println!("header: DriverWaveform::times_at");
    let fh = header::flow_home()?;
    let f = header::family_file(&fh, Family::INVBUF, Flavour::R, Process::FF)?;
    let w = header::read_header(&[f])?.driver_waveform;
    println!("  {} / {}: slews {:?}, {} voltages", w.name_rise, w.name_fall, w.slews, w.voltages.len());
    let n = w.slews.len();
    assert!(n >= 3 && w.slews[0] == 5.0 && w.slews[1] == 10.0, "{:?}", w.slews);
    assert!(w.slews[n - 2] == 160.0 && w.slews[n - 1] == 320.0, "{:?}", w.slews);
    for (k, &s) in w.slews.iter().enumerate() {
        assert_eq!(w.times_at(s)?, w.times[k], "row at slew {s}");
    }
    let mid = |a: &[f64], b: &[f64]| -> Vec<f64> { a.iter().zip(b).map(|(x, y)| 0.5 * (x + y)).collect() };
    let t = w.times_at(7.5)?;
    assert!(approx(&t, &mid(&w.times[0], &w.times[1])), "7.5 ps: {t:?}");
    let t = w.times_at(240.0)?;
    assert!(approx(&t, &mid(&w.times[n - 2], &w.times[n - 1])), "240 ps: {t:?}");
    // A quarter of the way through the first interval.
    let t = w.times_at(6.25)?;
    let want: Vec<f64> = w.times[0].iter().zip(&w.times[1]).map(|(a, b)| a + 0.25 * (b - a)).collect();
    assert!(approx(&t, &want), "6.25 ps: {t:?}");
    for s in [4.99, 0.0, 320.01, 1000.0, f64::NAN] {
        let e = error_of(w.times_at(s));
        assert!(e.contains("outside"), "{s}: {e}");
    }
    Ok(())
}

#[test]
fn small_library_header_and_grid() -> Result<()> {
    println!("header: a small well-formed library from tests/cases");
    let f = case("threshold_a.lib");
    let h = header::read_header(std::slice::from_ref(&f))?;
    assert_eq!(h.library_name, "header_case_a");
    assert_eq!(h.capacitive_load_unit, (1.0, "ff".to_string()));
    assert_eq!(h.nom_voltage, 0.7);
    assert_eq!(h.driver_waveform.times, vec![vec![0.0, 1.0, 2.0], vec![0.0, 2.0, 4.0]]);
    let g = header::cell_grid(&[f], "CASEx1_ASAP7_75t_R")?;
    println!("  {g:?}");
    assert_eq!((g.index_1, g.index_2), (vec![5.0, 10.0], vec![1.0, 2.0]));
    assert_eq!((g.max_capacitance, g.max_transition), (Some(2.0), Some(10.0)));
    assert_eq!((g.inputs, g.outputs), (vec!["A".to_string()], vec!["Y".to_string()]));
    Ok(())
}

#[test]
fn headers_that_disagree_fail_naming_file_and_attribute() -> Result<()> {
    println!("header: two files whose thresholds differ");
    let (a, b) = (case("threshold_a.lib"), case("threshold_b.lib"));
    let e = error_of(header::read_header(&[a, b]));
    println!("  error: {e}");
    assert!(e.contains("threshold_b.lib"), "{e}");
    assert!(e.contains("slew_upper_threshold_pct_rise"), "{e}");
    Ok(())
}

#[test]
fn dedupe_keeps_one_file_per_content() -> Result<()> {
    println!("header: dedupe_by_content");
    let files = [case("threshold_a.lib"), case("threshold_a_copy.lib"), case("threshold_b.lib")];
    let kept = header::dedupe_by_content(&files)?;
    println!("  kept {:?}", kept.iter().map(|p| file_name(p)).collect::<Vec<_>>());
    if kept != vec![files[0].clone(), files[2].clone()] {
        bail!("expected threshold_a.lib and threshold_b.lib, got {kept:?}");
    }
    Ok(())
}
