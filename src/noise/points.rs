// Study points files

use super::{Edge, Pattern, Point, STAGES};
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;
use std::path::Path;

/// The study's lists that a point's indexes refer to. Skews are in ps; VDD levels are factors
/// of nominal VDD and ground levels are factors of nominal VDD too.
#[derive(Debug, Clone, PartialEq)]
pub struct Levels {
    pub skews_ps: Vec<f64>,
    pub vdd: Vec<f64>,
    pub ground: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Outcome {
    Measured { delay_ps: f64, change_ps: f64, change_pct: f64, crossings: u32, rung: u32, reruns: u32 },
    Failed { reason: String },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub part: String,
    pub point: Point,
    pub outcome: Outcome,
}

pub const HEADER: &str = "part,edge,pattern,skew_ps,vdd1,vdd2,vdd3,vdd4,gnd1,gnd2,gnd3,gnd4,status,delay_ps,change_ps,change_pct,crossings,flagged,rung,reruns,reason";

const COLUMNS: usize = 21;

/// Level values must match a list entry this closely when read back.
const LEVEL_TOLERANCE: f64 = 1e-9;

pub(super) fn is_part_name(part: &str) -> bool {
    !part.is_empty() && part.bytes().all(|byte| byte.is_ascii_lowercase() || byte == b'_')
}

/// Keep a reason on one line of plain CSV.
pub(super) fn clean_reason(reason: &str) -> String {
    reason
        .trim()
        .chars()
        .map(|character| match character {
            ',' => ';',
            '"' => '\'',
            '\n' | '\r' | '\t' => ' ',
            other => other,
        })
        .collect()
}

fn check_row(levels: &Levels, row: &Row) -> Result<()> {
    if !is_part_name(&row.part) {
        bail!("part '{}' is not a word of a-z and _", row.part);
    }
    let point = &row.point;
    if point.skew >= levels.skews_ps.len() {
        bail!("skew index {} is past the {} skews", point.skew, levels.skews_ps.len());
    }
    check_rails(levels, &point.vdd, &point.ground)?;
    match &row.outcome {
        Outcome::Measured { delay_ps, change_ps, change_pct, .. } => {
            if ![delay_ps, change_ps, change_pct].iter().all(|value| value.is_finite()) {
                bail!("measured figures {delay_ps}, {change_ps}, {change_pct} are not all finite");
            }
        }
        Outcome::Failed { reason } => {
            if clean_reason(reason).is_empty() {
                bail!("failed row without a reason");
            }
        }
    }
    Ok(())
}

/// Check a row's rail indexes against the study's levels.
pub(super) fn check_rails(levels: &Levels, vdd: &[usize; STAGES], ground: &[usize; STAGES]) -> Result<()> {
    for stage in 0..STAGES {
        if vdd[stage] >= levels.vdd.len() {
            bail!("vdd{} index {} is past the {} VDD levels", stage + 1, vdd[stage], levels.vdd.len());
        }
        if ground[stage] >= levels.ground.len() {
            bail!("gnd{} index {} is past the {} ground levels", stage + 1, ground[stage], levels.ground.len());
        }
    }
    Ok(())
}

/// Write the text of a points file, creating its folder.
pub(super) fn write_text(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create folder {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// The comment lines and the header that open a points file.
pub(super) fn head_text(comments: &[String], header: &str) -> String {
    let mut text = String::new();
    for line in comments.iter().flat_map(|comment| comment.lines()) {
        writeln!(text, "# {line}").unwrap();
    }
    writeln!(text, "{header}").unwrap();
    text
}

/// The numbered data lines of a points file, after its comments and its header.
pub(super) fn data_lines<'a>(text: &'a str, source: &str, header: &str) -> Result<impl Iterator<Item = (usize, &'a str)>> {
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));

    // Skip comments up to the header
    let (header_line, found) = loop {
        match lines.next() {
            Some((_, line)) if line.starts_with('#') => continue,
            Some(found) => break found,
            None => bail!("{source}: no header line (expected '{header}')"),
        }
    };
    if found.trim_end() != header {
        bail!("{source}:{header_line}: header '{found}' differs from the expected '{header}'");
    }
    Ok(lines)
}

/// Write a points file after checking every row, creating its folder.
pub fn write_points(path: &Path, comments: &[String], levels: &Levels, rows: &[Row]) -> Result<()> {
    for (number, row) in rows.iter().enumerate() {
        check_row(levels, row).with_context(|| format!("cannot write row {} of {}", number + 1, path.display()))?;
    }
    write_text(path, &format_points(comments, levels, rows))
}

/// The text of a points file. A point index outside `levels` panics; `write_points` checks first.
pub fn format_points(comments: &[String], levels: &Levels, rows: &[Row]) -> String {
    let mut text = head_text(comments, HEADER);

    // One line per row
    for row in rows {
        let point = &row.point;
        write!(text, "{},{},{},{}", row.part, point.edge.name(), point.pattern.name(), levels.skews_ps[point.skew]).unwrap();
        for level in point.vdd {
            write!(text, ",{}", levels.vdd[level]).unwrap();
        }
        for level in point.ground {
            write!(text, ",{}", levels.ground[level]).unwrap();
        }
        match &row.outcome {
            Outcome::Measured { delay_ps, change_ps, change_pct, crossings, rung, reruns } => {
                let flagged = if *crossings > 1 { "yes" } else { "no" };
                writeln!(text, ",ok,{delay_ps:.4},{change_ps:.4},{change_pct:.3},{crossings},{flagged},{rung},{reruns},").unwrap();
            }
            Outcome::Failed { reason } => writeln!(text, ",failed,,,,,,,,{}", clean_reason(reason)).unwrap(),
        }
    }
    text
}

pub fn read_points(path: &Path, levels: &Levels) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read points file {}", path.display()))?;
    parse_points(&text, &path.display().to_string(), levels)
}

pub fn parse_points(text: &str, source: &str, levels: &Levels) -> Result<Vec<Row>> {
    data_lines(text, source, HEADER)?.map(|(number, line)| parse_row(line, levels).with_context(|| format!("{source}:{number}"))).collect()
}

fn parse_row(line: &str, levels: &Levels) -> Result<Row> {
    let fields: Vec<&str> = line.trim_end_matches('\r').split(',').collect();
    if fields.len() != COLUMNS {
        bail!("{} columns where {COLUMNS} are expected", fields.len());
    }

    // Part, edge and pattern
    let part = fields[0];
    if !is_part_name(part) {
        bail!("part '{part}' is not a word of a-z and _");
    }
    let edge = Edge::parse(fields[1]).ok_or_else(|| anyhow!("unknown edge '{}' (expected rise or fall)", fields[1]))?;
    let pattern = Pattern::parse(fields[2]).ok_or_else(|| {
        let names: Vec<&str> = Pattern::ALL.iter().map(|pattern| pattern.name()).collect();
        anyhow!("unknown pattern '{}' (expected one of {})", fields[2], names.join(", "))
    })?;

    // Skew and rail levels
    let skew = level_index("skew_ps", fields[3], &levels.skews_ps)?;
    let mut vdd = [0; STAGES];
    let mut ground = [0; STAGES];
    for stage in 0..STAGES {
        vdd[stage] = level_index(&format!("vdd{}", stage + 1), fields[4 + stage], &levels.vdd)?;
        ground[stage] = level_index(&format!("gnd{}", stage + 1), fields[8 + stage], &levels.ground)?;
    }
    let point = Point { edge, pattern, skew, vdd, ground };

    // Outcome
    let figures = &fields[13..20];
    let reason = fields[20];
    let outcome = match fields[12] {
        "ok" => {
            if let Some(position) = figures.iter().position(|figure| figure.is_empty()) {
                bail!("ok row without {}", column_name(13 + position));
            }
            if !reason.is_empty() {
                bail!("ok row with reason '{reason}'");
            }
            let crossings: u32 =
                figures[3].parse().map_err(|_| anyhow!("crossings '{}' is not a whole number", figures[3]))?;
            let expected = if crossings > 1 { "yes" } else { "no" };
            if figures[4] != expected {
                bail!("flagged '{}' disagrees with {crossings} crossings (expected '{expected}')", figures[4]);
            }
            Outcome::Measured {
                delay_ps: number("delay_ps", figures[0])?,
                change_ps: number("change_ps", figures[1])?,
                change_pct: number("change_pct", figures[2])?,
                crossings,
                rung: figures[5].parse().map_err(|_| anyhow!("rung '{}' is not a whole number", figures[5]))?,
                reruns: figures[6].parse().map_err(|_| anyhow!("reruns '{}' is not a whole number", figures[6]))?,
            }
        }
        "failed" => {
            if let Some(position) = figures.iter().position(|figure| !figure.is_empty()) {
                bail!("failed row with {} '{}' (expected empty)", column_name(13 + position), figures[position]);
            }
            if reason.trim().is_empty() {
                bail!("failed row without a reason");
            }
            Outcome::Failed { reason: reason.to_string() }
        }
        other => bail!("unknown status '{other}' (expected ok or failed)"),
    };
    Ok(Row { part: part.to_string(), point, outcome })
}

fn column_name(index: usize) -> &'static str {
    HEADER.split(',').nth(index).unwrap_or("?")
}

pub(super) fn number(column: &str, text: &str) -> Result<f64> {
    let value: f64 = text.parse().map_err(|_| anyhow!("{column} '{text}' is not a number"))?;
    if !value.is_finite() {
        bail!("{column} '{text}' is not finite");
    }
    Ok(value)
}

pub(super) fn level_index(column: &str, text: &str, list: &[f64]) -> Result<usize> {
    let value = number(column, text)?;
    list.iter().position(|level| (level - value).abs() <= LEVEL_TOLERANCE).ok_or_else(|| {
        let listed: Vec<String> = list.iter().map(|level| level.to_string()).collect();
        anyhow!("{column} {value} is not one of the study's levels ({})", listed.join(", "))
    })
}

/// A file's text with one field of data row `row` (0 based, after the header) replaced, and the
/// file line of that row, for the tests of each reader.
#[cfg(test)]
pub(super) fn with_field(text: &str, header: &str, row: usize, column: usize, value: &str) -> (String, usize) {
    let target = text.lines().position(|line| line == header).expect("the text has its header") + 1 + row;
    let lines: Vec<String> = text
        .lines()
        .enumerate()
        .map(|(index, line)| {
            if index != target {
                return line.to_string();
            }
            let mut fields: Vec<&str> = line.split(',').collect();
            fields[column] = value;
            fields.join(",")
        })
        .collect();
    (lines.join("\n") + "\n", target + 1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels() -> Levels {
        Levels { skews_ps: vec![-20.0, -7.5, 0.0, 7.5, 20.0], vdd: vec![0.9, 1.0, 1.1], ground: vec![0.0, 0.05, 0.1] }
    }

    fn rows() -> Vec<Row> {
        let point = Point { edge: Edge::Rise, pattern: Pattern::Opposite, skew: 1, vdd: [0, 1, 2, 1], ground: [2, 0, 1, 0] };
        vec![
            Row {
                part: "nominal".into(),
                point,
                outcome: Outcome::Measured { delay_ps: 31.25, change_ps: 0.0, change_pct: 0.0, crossings: 1, rung: 0, reruns: 0 },
            },
            Row {
                part: "search_speedup".into(),
                point: Point { edge: Edge::Fall, pattern: Pattern::Same, skew: 4, ..point },
                outcome: Outcome::Measured { delay_ps: 27.1234, change_ps: -4.1266, change_pct: -13.205, crossings: 3, rung: 1, reruns: 2 },
            },
            Row {
                part: "sample".into(),
                point: Point { pattern: Pattern::QuietHigh, skew: 2, ..point },
                outcome: Outcome::Failed { reason: "timestep too small; tran stopped".into() },
            },
        ]
    }

    fn good_text() -> String {
        format_points(&["made by prong noise".into(), "arc BUFx2 A rise\ncommit abc123".into()], &levels(), &rows())
    }

    fn garble(row: usize, column: usize, value: &str) -> (String, usize) {
        with_field(&good_text(), HEADER, row, column, value)
    }

    fn expect_failure(text: &str, line: usize, words: &str) {
        let error = parse_points(text, "study.csv", &levels()).expect_err("garbled text must fail");
        let message = format!("{error:#}");
        println!("  refused: {message}");
        assert!(message.contains(&format!("study.csv:{line}")), "'{message}' does not name line {line}");
        assert!(message.contains(words), "'{message}' does not mention '{words}'");
    }

    #[test]
    fn round_trip() {
        println!("points: writing and reading back {} rows", rows().len());
        let text = good_text();
        assert!(text.starts_with("# made by prong noise\n# arc BUFx2 A rise\n# commit abc123\n"));
        assert!(text.contains("\nnominal,rise,opposite,-7.5,0.9,1,1.1,1,0.1,0,0.05,0,ok,31.2500,0.0000,0.000,1,no,0,0,\n"));
        assert!(text.contains(",ok,27.1234,-4.1266,-13.205,3,yes,1,2,\n"));
        assert!(text.contains(",failed,,,,,,,,timestep too small; tran stopped\n"));
        assert_eq!(parse_points(&text, "study.csv", &levels()).unwrap(), rows());
    }

    #[test]
    fn file_round_trip_and_missing_file() {
        let folder = std::env::temp_dir().join(format!("prong-points-{}", std::process::id()));
        let path = folder.join("nested").join("points.csv");
        println!("points: file round trip through {}", path.display());
        write_points(&path, &["test".into()], &levels(), &rows()).unwrap();
        assert_eq!(read_points(&path, &levels()).unwrap(), rows());
        std::fs::remove_dir_all(&folder).unwrap();

        let message = format!("{:#}", read_points(&path, &levels()).unwrap_err());
        println!("  refused: {message}");
        assert!(message.contains(&path.display().to_string()));
    }

    #[test]
    fn reason_is_cleaned() {
        println!("points: reason with commas, quotes and newlines");
        let mut garbled = rows();
        garbled[2].outcome = Outcome::Failed { reason: "no \"convergence\",\nstep 3".into() };
        let back = parse_points(&format_points(&[], &levels(), &garbled), "study.csv", &levels()).unwrap();
        assert_eq!(back[2].outcome, Outcome::Failed { reason: "no 'convergence'; step 3".into() });
    }

    #[test]
    fn writer_refuses_bad_rows() {
        println!("points: writer checks");
        let path = std::env::temp_dir().join(format!("prong-points-refused-{}.csv", std::process::id()));
        let mut bad = rows();
        bad[0].part = "Nominal".into();
        assert!(write_points(&path, &[], &levels(), &bad).is_err());
        let mut bad = rows();
        bad[1].point.skew = 5;
        assert!(write_points(&path, &[], &levels(), &bad).is_err());
        let mut bad = rows();
        bad[2].outcome = Outcome::Failed { reason: " \n".into() };
        assert!(write_points(&path, &[], &levels(), &bad).is_err());
        assert!(!path.exists());
    }

    #[test]
    fn header_problems() {
        println!("points: header checks");
        let error = parse_points("# only a comment\n", "study.csv", &levels()).unwrap_err();
        assert!(format!("{error:#}").contains("study.csv: no header"));
        let text = good_text().replace("gnd4,status", "gnd4,state");
        expect_failure(&text, 4, "header");
    }

    #[test]
    fn garbled_rows_fail_with_line() {
        println!("points: garbled rows");
        let (text, line) = garble(0, 20, "extra,column");
        expect_failure(&text, line, "22 columns where 21");
        let (text, line) = garble(1, 0, "Search");
        expect_failure(&text, line, "part 'Search'");
        let (text, line) = garble(1, 0, "");
        expect_failure(&text, line, "part ''");
        let (text, line) = garble(0, 1, "sideways");
        expect_failure(&text, line, "unknown edge 'sideways'");
        let (text, line) = garble(0, 2, "quiet");
        expect_failure(&text, line, "unknown pattern 'quiet'");
        let (text, line) = garble(0, 12, "done");
        expect_failure(&text, line, "unknown status 'done'");
        let (text, line) = garble(0, 3, "1.5");
        expect_failure(&text, line, "skew_ps 1.5 is not one of");
        let (text, line) = garble(1, 6, "1.2");
        expect_failure(&text, line, "vdd3 1.2 is not one of");
        let (text, line) = garble(1, 11, "0.2");
        expect_failure(&text, line, "gnd4 0.2 is not one of");
        let (text, line) = garble(0, 4, "0.9x");
        expect_failure(&text, line, "vdd1 '0.9x' is not a number");
        let (text, line) = garble(0, 13, "3l.2");
        expect_failure(&text, line, "delay_ps '3l.2' is not a number");
        let (text, line) = garble(0, 14, "inf");
        expect_failure(&text, line, "change_ps 'inf' is not finite");
        let (text, line) = garble(0, 15, "NaN");
        expect_failure(&text, line, "change_pct 'NaN' is not finite");
        let (text, line) = garble(0, 16, "1.5");
        expect_failure(&text, line, "crossings '1.5'");
        let (text, line) = garble(1, 13, "");
        expect_failure(&text, line, "ok row without delay_ps");
        let (text, line) = garble(0, 16, "");
        expect_failure(&text, line, "ok row without crossings");
        let (text, line) = garble(0, 20, "why");
        expect_failure(&text, line, "ok row with reason");
        let (text, line) = garble(1, 19, "two");
        expect_failure(&text, line, "reruns 'two' is not a whole number");
        let (text, line) = garble(1, 19, "");
        expect_failure(&text, line, "ok row without reruns");
        let (text, line) = garble(2, 15, "1.0");
        expect_failure(&text, line, "failed row with change_pct");
        let (text, line) = garble(2, 20, "");
        expect_failure(&text, line, "failed row without a reason");
        let (text, line) = garble(0, 17, "yes");
        expect_failure(&text, line, "flagged 'yes' disagrees with 1 crossings");
        let (text, line) = garble(1, 17, "no");
        expect_failure(&text, line, "flagged 'no' disagrees with 3 crossings");
        let (text, line) = garble(0, 16, "2");
        expect_failure(&text, line, "flagged 'no' disagrees with 2 crossings");
        let (text, line) = garble(1, 16, "1");
        expect_failure(&text, line, "flagged 'yes' disagrees with 1 crossings");
        let (text, line) = garble(0, 18, "first");
        expect_failure(&text, line, "rung 'first'");
        let (text, line) = garble(0, 18, "");
        expect_failure(&text, line, "ok row without rung");
        let (text, line) = garble(2, 18, "1");
        expect_failure(&text, line, "failed row with rung");
    }
}
