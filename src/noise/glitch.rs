// Glitch points files

use super::points::{Levels, check_rails, clean_reason, data_lines, head_text, is_part_name, level_index, number, write_text};
use super::search::GlitchObjective;
use super::{Edge, GlitchPoint, Level, STAGES};
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub enum GlitchOutcome {
    /// Peaks towards the other rail in mV, and as a share of the receiver's own VDD in %
    Measured { input_mv: f64, input_pct: f64, output_mv: f64, output_pct: f64, rung: u32, reruns: u32 },
    Failed { reason: String },
}

#[derive(Debug, Clone, PartialEq)]
pub struct GlitchRow {
    pub part: String,
    pub point: GlitchPoint,
    pub outcome: GlitchOutcome,
}

impl GlitchRow {
    /// The peak a search objective reads, in mV, or why the run failed.
    pub fn outcome(&self, objective: GlitchObjective) -> std::result::Result<f64, String> {
        match &self.outcome {
            GlitchOutcome::Measured { input_mv, output_mv, .. } => Ok(match objective {
                GlitchObjective::Input => *input_mv,
                GlitchObjective::Output => *output_mv,
            }),
            GlitchOutcome::Failed { reason } => Err(reason.clone()),
        }
    }

    /// The peak a search objective reads, in mV.
    pub fn peak_mv(&self, objective: GlitchObjective) -> Option<f64> {
        self.outcome(objective).ok()
    }

    /// The peak as a share of the receiver's own VDD, in %.
    pub fn peak_pct(&self, objective: GlitchObjective) -> Option<f64> {
        match self.outcome {
            GlitchOutcome::Measured { input_pct, output_pct, .. } => Some(match objective {
                GlitchObjective::Input => input_pct,
                GlitchObjective::Output => output_pct,
            }),
            GlitchOutcome::Failed { .. } => None,
        }
    }
}

pub const HEADER: &str = "part,level,aggressor,vdd1,vdd2,vdd3,vdd4,gnd1,gnd2,gnd3,gnd4,status,input_mv,input_pct,output_mv,output_pct,rung,reruns,reason";

const COLUMNS: usize = 19;

/// Shares of VDD must agree with the mV figures and the receiver's VDD this closely, in %.
const SHARE_TOLERANCE: f64 = 0.01;

/// The largest peak measured at one quiet level, earlier rows winning ties.
pub fn largest(rows: &[GlitchRow], level: Level, objective: GlitchObjective) -> Option<&GlitchRow> {
    let mut best: Option<(&GlitchRow, f64)> = None;
    for row in rows.iter().filter(|row| row.point.level == level) {
        if let Some(peak) = row.peak_mv(objective)
            && best.is_none_or(|(_, held)| peak > held)
        {
            best = Some((row, peak));
        }
    }
    best.map(|(row, _)| row)
}

/// Share of a receiver VDD in %, from a peak in mV.
pub fn share_pct(peak_mv: f64, receiver_vdd: f64) -> f64 {
    100.0 * peak_mv / (1e3 * receiver_vdd)
}

fn check_row(levels: &Levels, row: &GlitchRow) -> Result<()> {
    if !is_part_name(&row.part) {
        bail!("part '{}' is not a word of a-z and _", row.part);
    }
    check_rails(levels, &row.point.vdd, &row.point.ground)?;
    match &row.outcome {
        GlitchOutcome::Measured { input_mv, input_pct, output_mv, output_pct, .. } => {
            if ![input_mv, input_pct, output_mv, output_pct].iter().all(|value| value.is_finite()) {
                bail!("glitch figures {input_mv}, {input_pct}, {output_mv}, {output_pct} are not all finite");
            }
        }
        GlitchOutcome::Failed { reason } => {
            if clean_reason(reason).is_empty() {
                bail!("failed row without a reason");
            }
        }
    }
    Ok(())
}

/// Write a glitch points file after checking every row, creating its folder.
pub fn write_glitch_points(path: &Path, comments: &[String], levels: &Levels, rows: &[GlitchRow]) -> Result<()> {
    for (number, row) in rows.iter().enumerate() {
        check_row(levels, row).with_context(|| format!("cannot write row {} of {}", number + 1, path.display()))?;
    }
    write_text(path, &format_glitch_points(comments, levels, rows))
}

/// The text of a glitch points file. `write_glitch_points` checks the rows first.
pub fn format_glitch_points(comments: &[String], levels: &Levels, rows: &[GlitchRow]) -> String {
    let mut text = head_text(comments, HEADER);
    for row in rows {
        let point = &row.point;
        write!(text, "{},{},{}", row.part, point.level.name(), point.aggressor.name()).unwrap();
        for level in point.vdd {
            write!(text, ",{}", levels.vdd[level]).unwrap();
        }
        for level in point.ground {
            write!(text, ",{}", levels.ground[level]).unwrap();
        }
        match &row.outcome {
            GlitchOutcome::Measured { input_mv, input_pct, output_mv, output_pct, rung, reruns } => {
                writeln!(text, ",ok,{input_mv:.3},{input_pct:.4},{output_mv:.3},{output_pct:.4},{rung},{reruns},").unwrap();
            }
            GlitchOutcome::Failed { reason } => writeln!(text, ",failed,,,,,,,{}", clean_reason(reason)).unwrap(),
        }
    }
    text
}

/// Read a glitch points file; `nominal_vdd` is the corner's VDD in V, against which each share
/// is checked.
pub fn read_glitch_points(path: &Path, levels: &Levels, nominal_vdd: f64) -> Result<Vec<GlitchRow>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read glitch points file {}", path.display()))?;
    parse_glitch_points(&text, &path.display().to_string(), levels, nominal_vdd)
}

pub fn parse_glitch_points(text: &str, source: &str, levels: &Levels, nominal_vdd: f64) -> Result<Vec<GlitchRow>> {
    data_lines(text, source, HEADER)?.map(|(number, line)| parse_row(line, levels, nominal_vdd).with_context(|| format!("{source}:{number}"))).collect()
}

fn parse_row(line: &str, levels: &Levels, nominal_vdd: f64) -> Result<GlitchRow> {
    let fields: Vec<&str> = line.trim_end_matches('\r').split(',').collect();
    if fields.len() != COLUMNS {
        bail!("{} columns where {COLUMNS} are expected", fields.len());
    }

    // part, level and aggressor edge
    let part = fields[0];
    if !is_part_name(part) {
        bail!("part '{part}' is not a word of a-z and _");
    }
    let level = Level::parse(fields[1]).ok_or_else(|| anyhow!("unknown level '{}' (expected low or high)", fields[1]))?;
    let aggressor = Edge::parse(fields[2]).ok_or_else(|| anyhow!("unknown aggressor edge '{}' (expected rise or fall)", fields[2]))?;

    // rail levels
    let mut vdd = [0; STAGES];
    let mut ground = [0; STAGES];
    for stage in 0..STAGES {
        vdd[stage] = level_index(&format!("vdd{}", stage + 1), fields[3 + stage], &levels.vdd)?;
        ground[stage] = level_index(&format!("gnd{}", stage + 1), fields[7 + stage], &levels.ground)?;
    }
    let point = GlitchPoint { level, aggressor, vdd, ground };

    // outcome
    let figures = &fields[12..18];
    let reason = fields[18];
    let outcome = match fields[11] {
        "ok" => {
            if let Some(position) = figures.iter().position(|figure| figure.is_empty()) {
                bail!("ok row without {}", column_name(12 + position));
            }
            if !reason.is_empty() {
                bail!("ok row with reason '{reason}'");
            }
            let input_mv = number("input_mv", figures[0])?;
            let input_pct = number("input_pct", figures[1])?;
            let output_mv = number("output_mv", figures[2])?;
            let output_pct = number("output_pct", figures[3])?;
            let receiver_vdd = levels.vdd[vdd[1]] * nominal_vdd;
            for (name, mv, pct) in [("input", input_mv, input_pct), ("output", output_mv, output_pct)] {
                let expected = share_pct(mv, receiver_vdd);
                if (pct - expected).abs() > SHARE_TOLERANCE {
                    bail!("{name}_pct {pct} disagrees with {mv} mV of the receiver's {receiver_vdd:.4} V (expected {expected:.4})");
                }
            }
            let rung = figures[4].parse().map_err(|_| anyhow!("rung '{}' is not a whole number", figures[4]))?;
            let reruns = figures[5].parse().map_err(|_| anyhow!("reruns '{}' is not a whole number", figures[5]))?;
            GlitchOutcome::Measured { input_mv, input_pct, output_mv, output_pct, rung, reruns }
        }
        "failed" => {
            if let Some(position) = figures.iter().position(|figure| !figure.is_empty()) {
                bail!("failed row with {} '{}' (expected empty)", column_name(12 + position), figures[position]);
            }
            if reason.trim().is_empty() {
                bail!("failed row without a reason");
            }
            GlitchOutcome::Failed { reason: reason.to_string() }
        }
        other => bail!("unknown status '{other}' (expected ok or failed)"),
    };
    Ok(GlitchRow { part: part.to_string(), point, outcome })
}

fn column_name(index: usize) -> &'static str {
    HEADER.split(',').nth(index).unwrap_or("?")
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 0.7;

    fn levels() -> Levels {
        Levels { skews_ps: vec![0.0], vdd: vec![0.9, 1.0, 1.1], ground: vec![0.0, 0.05, 0.1] }
    }

    fn measured(level: Level, vdd2: usize, input_mv: f64, output_mv: f64) -> GlitchRow {
        let receiver = levels().vdd[vdd2] * VDD;
        GlitchRow {
            part: "glitch_sample".into(),
            point: GlitchPoint { level, aggressor: Edge::Rise, vdd: [0, vdd2, 2, 1], ground: [2, 2, 0, 1] },
            // shares at the file's four decimals, so that a row reads back equal
            outcome: GlitchOutcome::Measured { input_mv, input_pct: (share_pct(input_mv, receiver) * 1e4).round() / 1e4, output_mv, output_pct: (share_pct(output_mv, receiver) * 1e4).round() / 1e4, rung: 0, reruns: 0 },
        }
    }

    fn rows() -> Vec<GlitchRow> {
        vec![
            measured(Level::Low, 1, 224.5, 3.25),
            measured(Level::High, 0, 180.0, 12.5),
            GlitchRow { part: "glitch_nominal".into(), point: GlitchPoint { level: Level::High, aggressor: Edge::Fall, vdd: [1; 4], ground: [0; 4] }, outcome: GlitchOutcome::Failed { reason: "timestep too small".into() } },
        ]
    }

    fn text() -> String {
        format_glitch_points(&["made by a test".into()], &levels(), &rows())
    }

    fn garble(row: usize, column: usize, value: &str) -> (String, usize) {
        super::super::points::with_field(&text(), HEADER, row, column, value)
    }

    #[test]
    fn round_trip() {
        println!("glitch points: writing and reading back {} rows", rows().len());
        let text = text();
        println!("{text}");
        assert!(text.contains("\nglitch_sample,low,rise,0.9,1,1.1,1,0.1,0.1,0,0.05,ok,224.500,32.0714,3.250,0.4643,0,0,\n"), "{text}");
        assert_eq!(parse_glitch_points(&text, "glitch.csv", &levels(), VDD).unwrap(), rows());
    }

    #[test]
    fn missing_file_names_it() {
        let path = Path::new("build/noise/nothing/glitch.csv");
        let error = format!("{:#}", read_glitch_points(path, &levels(), VDD).unwrap_err());
        println!("refused: {error}");
        assert!(error.contains("build/noise/nothing/glitch.csv"), "{error}");
        let error = format!("{:#}", parse_glitch_points("# comment only\n", "glitch.csv", &levels(), VDD).unwrap_err());
        assert!(error.contains("glitch.csv: no header"), "{error}");
    }

    #[test]
    fn garbled_rows_fail_with_their_line() {
        for (row, column, value, expected) in [
            (0, 1, "middle", "unknown level 'middle'"),
            (0, 2, "up", "unknown aggressor edge 'up'"),
            (0, 3, "0.95", "vdd1 0.95 is not one of"),
            (1, 9, "0.2", "gnd3 0.2 is not one of"),
            (0, 11, "done", "unknown status 'done'"),
            (0, 12, "2x4", "input_mv '2x4' is not a number"),
            (0, 13, "", "ok row without input_pct"),
            (0, 15, "0.9", "output_pct 0.9 disagrees with 3.25 mV"),
            (1, 13, "16.0", "input_pct 16 disagrees with 180 mV"),
            (0, 16, "one", "rung 'one'"),
            (0, 17, "twice", "reruns 'twice'"),
            (0, 18, "why", "ok row with reason"),
            (2, 12, "1.0", "failed row with input_mv"),
            (2, 18, "", "failed row without a reason"),
            (0, 0, "Glitch", "part 'Glitch'"),
            (0, 18, "a,b", "20 columns where 19"),
        ] {
            let (text, line) = garble(row, column, value);
            let error = format!("{:#}", parse_glitch_points(&text, "glitch.csv", &levels(), VDD).unwrap_err());
            println!("refused: {error}");
            assert!(error.contains(&format!("glitch.csv:{line}")) && error.contains(expected), "{error}");
        }
        let text = text().replace("output_pct,rung", "output_share,rung");
        assert!(format!("{:#}", parse_glitch_points(&text, "glitch.csv", &levels(), VDD).unwrap_err()).contains("glitch.csv:2: header"));
    }

    #[test]
    fn largest_peak_in_either_order_at_each_level() {
        for level in Level::ALL {
            for objective in GlitchObjective::ALL {
                let small = measured(level, 1, 100.0, 10.0);
                let large = measured(level, 2, 150.0, 30.0);
                let other_level = measured(if level == Level::Low { Level::High } else { Level::Low }, 1, 400.0, 90.0);
                for rows in [vec![small.clone(), large.clone(), other_level.clone()], vec![other_level.clone(), large.clone(), small.clone()]] {
                    let found = largest(&rows, level, objective).unwrap();
                    println!("{} at level {}: {:?}", objective.name(), level.name(), found.peak_mv(objective));
                    assert_eq!(found, &large);
                }
            }
        }
        let failed = rows().into_iter().filter(|row| matches!(row.outcome, GlitchOutcome::Failed { .. })).collect::<Vec<_>>();
        assert!(largest(&failed, Level::High, GlitchObjective::Input).is_none());
    }
}
