// ngspice runs and their logs

use anyhow::{Context, Result, bail};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// What one point of a session printed, or why it failed.
#[derive(Debug, Clone)]
pub struct PointLog {
    pub id: String,
    pub values: HashMap<String, f64>,
    pub failure: Option<String>,
}

#[derive(Debug, Clone)]
pub struct SessionLog {
    pub points: Vec<PointLog>,
    /// A failure before the first point fails every point
    pub prelude_failure: Option<String>,
}

impl SessionLog {
    /// Put a point in place of the one with its id, or add it where there is none.
    pub fn put(&mut self, point: PointLog) {
        match self.points.iter_mut().find(|slot| slot.id == point.id) {
            Some(slot) => *slot = point,
            None => self.points.push(point),
        }
    }

    /// The named values of one point; a failed point, a missing point or a missing name is an error.
    pub fn values(&self, id: &str, names: &[String]) -> std::result::Result<Vec<f64>, String> {
        if let Some(reason) = &self.prelude_failure {
            return Err(reason.clone());
        }
        let point = self
            .points
            .iter()
            .find(|point| point.id == id)
            .ok_or_else(|| format!("point {id} never ran"))?;
        if let Some(reason) = &point.failure {
            return Err(reason.clone());
        }
        names
            .iter()
            .map(|name| point.values.get(name).copied().ok_or_else(|| format!("point {id} printed no {name}")))
            .collect()
    }
}

/// Lines that ngspice prints in a healthy run, beside `name = value`.
fn is_chatter(line: &str) -> bool {
    const KNOWN: [&str; 25] = [
        "Doing analysis at TEMP",
        "Using KLU as Direct Linear Solver",
        "Using SPARSE 1.3 as Direct Linear Solver",
        "No. of Data Rows",
        "Reset re-loads circuit",
        "Circuit: ",
        "Reference value",
        "Note: Simulation executed from .control section",
        "Note: No compatibility mode selected!",
        "Compatibility modes selected:",
        "Warning: Model issue on line",
        "unrecognized parameter (",
        ".model ",
        // homotopy steps of the DC operating point; the transient fallback is refused below
        "Note: Starting dynamic gmin stepping",
        "Note: Dynamic gmin stepping completed",
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "Note: True gmin stepping completed",
        "Warning: True gmin stepping failed",
        "Note: Starting source stepping",
        "Note: Source stepping completed",
        "Warning: source stepping failed",
        "Note: Starting spice3 gmin stepping",
        // the breakpoint that ends a transient once the output has settled
        "doAnalyses: pause requested",
        "tran simulation interrupted",
    ];
    let trimmed = line.trim();
    let done = trimmed.starts_with("ngspice-") && trimmed.ends_with(" done");
    trimmed.is_empty() || done || is_breakpoint(trimmed) || KNOWN.iter().any(|known| trimmed.starts_with(known)) || is_meas_report(trimmed)
}

/// The `stop when` breakpoint that ends a transient once its output has settled.
fn is_breakpoint(line: &str) -> bool {
    line.split_once(':')
        .is_some_and(|(number, rest)| number.trim().parse::<u32>().is_ok() && rest.starts_with(" condition met: stop"))
}

/// What ngspice 45 prints in place of "pause requested" when a breakpoint ends a transient whose
/// start needed gmin stepping; the same deck without the breakpoint gives identical values.
const PAUSE_AFTER_GMIN: &str = "doAnalyses: Too many iterations without convergence";

/// The warning that starts a homotopy of the operating point, accepted only when one follows.
const SINGULAR: &str = "Warning: singular matrix:";

/// First lines of the homotopies that may follow a singular matrix at the operating point.
fn starts_stepping(line: &str) -> bool {
    ["Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping", "Note: Starting source stepping"]
        .iter()
        .any(|start| line.starts_with(start))
}

/// A `meas` result as ngspice prints it, such as `delay = 4.2e-11 targ= 2.7e-10 trig= 2.3e-10`.
fn is_meas_report(line: &str) -> bool {
    let tokens: Vec<&str> = line.split_whitespace().collect();
    tokens.len() >= 5
        && tokens[1] == "="
        && tokens[2].parse::<f64>().is_ok()
        && matches!(tokens[3], "targ=" | "from=" | "at=")
}

fn failure_word(line: &str) -> bool {
    if is_chatter(line) {
        return false;
    }
    let lower = line.to_ascii_lowercase();
    ["error", "failed", "transient op", "timestep too small", "singular", "no convergence", "aborted"]
        .iter()
        .any(|word| lower.contains(word))
}

/// Split a log into points at the `point ID` lines and read each point's values.
pub fn parse_log(text: &str) -> SessionLog {
    let mut points: Vec<PointLog> = Vec::new();
    let mut prelude_failure = None;
    let mut after_breakpoint = false;
    // a singular matrix that no homotopy takes up fails its point
    let mut singular: Option<String> = None;
    // progress lines end in a carriage return and run into the next message
    let pieces = text.lines().enumerate().flat_map(|(number, line)| line.split('\r').map(move |piece| (number, piece)));
    for (number, line) in pieces {
        let trimmed = line.trim();
        if let Some(id) = trimmed.strip_prefix("point ") {
            if let (Some(reason), Some(point)) = (singular.take(), points.last_mut()) {
                point.failure.get_or_insert(reason);
            }
            points.push(PointLog { id: id.trim().to_string(), values: HashMap::new(), failure: None });
            continue;
        }
        let Some(point) = points.last_mut() else {
            if failure_word(trimmed) && !trimmed.starts_with("unrecognized parameter") {
                prelude_failure.get_or_insert_with(|| format!("before the first point, line {}: {trimmed}", number + 1));
            }
            continue;
        };
        if point.failure.is_some() {
            continue;
        }
        if !trimmed.is_empty() {
            let follows = after_breakpoint;
            after_breakpoint = is_breakpoint(trimmed);
            if follows && trimmed == PAUSE_AFTER_GMIN {
                continue;
            }
            if let Some(reason) = singular.take() {
                if !starts_stepping(trimmed) {
                    point.failure = Some(reason);
                    continue;
                }
            }
            if trimmed.starts_with(SINGULAR) {
                singular = Some(format!("line {}: {trimmed}, and no gmin or source stepping followed", number + 1));
                continue;
            }
        }
        if failure_word(trimmed) {
            point.failure = Some(format!("line {}: {trimmed}", number + 1));
            continue;
        }
        let tokens: Vec<&str> = trimmed.split_whitespace().collect();
        if tokens.len() >= 2 && tokens[1] == "=" && !is_meas_report(trimmed) {
            if tokens.len() != 3 {
                point.failure = Some(format!("line {}: no single value in '{trimmed}'", number + 1));
                continue;
            }
            match tokens[2].parse::<f64>() {
                Ok(value) if value.is_finite() => {
                    point.values.insert(tokens[0].to_string(), value);
                }
                _ => point.failure = Some(format!("line {}: '{}' is not a number in '{trimmed}'", number + 1, tokens[2])),
            }
            continue;
        }
        if !is_chatter(trimmed) {
            point.failure = Some(format!("line {}: unparsed line '{trimmed}'", number + 1));
        }
    }
    if let (Some(reason), Some(point)) = (singular, points.last_mut()) {
        point.failure.get_or_insert(reason);
    }
    SessionLog { points, prelude_failure }
}

/// A prepared run folder: deck, cell netlist and `.spiceinit`.
pub struct RunFolder {
    pub dir: PathBuf,
}

impl RunFolder {
    pub fn prepare(dir: &Path, cell_spice: &str, spiceinit: &str) -> Result<RunFolder> {
        std::fs::create_dir_all(dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
        std::fs::write(dir.join("cell.sp"), cell_spice).with_context(|| format!("cannot write {}/cell.sp", dir.display()))?;
        std::fs::write(dir.join(".spiceinit"), spiceinit)
            .with_context(|| format!("cannot write {}/.spiceinit", dir.display()))?;
        Ok(RunFolder { dir: dir.to_path_buf() })
    }

    /// Run one deck with `ngspice -b` in the folder, stdout and stderr into one log.
    pub fn run(&self, deck_name: &str, deck: &str) -> Result<SessionLog> {
        self.run_watched(deck_name, deck, &|_| {})
    }

    /// As `run`, calling `on_points` with the number of points begun so far while ngspice works.
    pub fn run_watched(&self, deck_name: &str, deck: &str, on_points: &(dyn Fn(usize) + Sync)) -> Result<SessionLog> {
        let deck_path = self.dir.join(deck_name);
        std::fs::write(&deck_path, deck).with_context(|| format!("cannot write {}", deck_path.display()))?;
        let log_path = deck_path.with_extension("log");
        let log = std::fs::File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
        // ngspice buffers stdout into a file but not stderr, so without line buffering an
        // error lands ahead of the point that caused it
        let mut child = Command::new("stdbuf")
            .arg("-oL")
            .arg("ngspice")
            .arg("-b")
            .arg(deck_name)
            .current_dir(&self.dir)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(Stdio::from(log.try_clone()?))
            .stderr(Stdio::from(log))
            .spawn()
            .with_context(|| "cannot start `stdbuf -oL ngspice`; both must be on PATH".to_string())?;

        // count the point markers in the log until ngspice exits
        let finished = std::sync::atomic::AtomicBool::new(false);
        let status = std::thread::scope(|scope| {
            scope.spawn(|| {
                let mut ticks = 0;
                while !finished.load(std::sync::atomic::Ordering::Relaxed) {
                    if ticks % 10 == 0 {
                        if let Ok(text) = std::fs::read_to_string(&log_path) {
                            on_points(text.lines().filter(|line| line.starts_with("point ")).count());
                        }
                    }
                    ticks += 1;
                    std::thread::sleep(std::time::Duration::from_millis(50));
                }
            });
            let status = child.wait();
            finished.store(true, std::sync::atomic::Ordering::Relaxed);
            status
        })?;

        let text = std::fs::read_to_string(&log_path).with_context(|| format!("cannot read {}", log_path.display()))?;
        let mut parsed = parse_log(&text);
        on_points(parsed.points.len());
        if !status.success() {
            let reason = format!("ngspice exited with {status} on {}", deck_path.display());
            if parsed.prelude_failure.is_none() && parsed.points.is_empty() {
                bail!("{reason}");
            }
            // points after the last one that ran are missing and fail by name
            if let Some(last) = parsed.points.last_mut() {
                last.failure.get_or_insert(reason);
            }
        }
        Ok(parsed)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "\
Circuit: * PRONG arc session
Warning: Model issue on line 35 :
unrecognized parameter (version) - ignored
point b0[0,0]
1 : condition met: stop  when v(y) < 3.500000e-2
1175: condition met: stop  when v(y) > 6.650000e-1
doAnalyses: pause requested
tran simulation interrupted
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
No. of Data Rows : 75
delay               =  6.719890e-12 targ=  2.921989e-11 trig=  2.250000e-11
b0_delay[0,0] = 6.71989E-12
b0_slew[0,0] = 8.8E-12
point b0[0,1]
Reset re-loads circuit * PRONG arc session
b0_delay[0,1] = 7.1E-12
b0_slew[0,1] = 9.5E-12
";

    fn names(id: &str) -> Vec<String> {
        vec![format!("{id}_delay[0,0]"), format!("{id}_slew[0,0]")]
    }

    #[test]
    fn reads_values_by_point() {
        let log = parse_log(GOOD);
        assert_eq!(log.values("b0[0,0]", &names("b0")).unwrap(), vec![6.71989e-12, 8.8e-12]);
        assert_eq!(
            log.values("b0[0,1]", &["b0_delay[0,1]".to_string()]).unwrap(),
            vec![7.1e-12]
        );
    }

    #[test]
    fn failed_measure_fails_its_point_only() {
        let text = GOOD.replace(
            "b0_delay[0,0] = 6.71989E-12",
            " meas tran delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1 failed!\nb0_delay[0,0] = 0",
        );
        let log = parse_log(&text);
        assert!(log.values("b0[0,0]", &names("b0")).unwrap_err().contains("failed"));
        assert!(log.values("b0[0,1]", &["b0_delay[0,1]".to_string()]).is_ok());
    }

    #[test]
    fn error_line_fails_the_point() {
        let text = GOOD.replace("No. of Data Rows : 75", "Error: measure  delay  trig(TRIG) : out of interval");
        assert!(parse_log(&text).values("b0[0,0]", &names("b0")).unwrap_err().contains("Error"));
    }

    #[test]
    fn missing_name_fails() {
        let text = GOOD.replace("b0_slew[0,0] = 8.8E-12\n", "");
        let error = parse_log(&text).values("b0[0,0]", &names("b0")).unwrap_err();
        assert!(error.contains("printed no b0_slew[0,0]"), "{error}");
        assert!(parse_log(GOOD).values("b9[0,0]", &names("b9")).unwrap_err().contains("never ran"));
    }

    #[test]
    fn garbled_lines_fail() {
        let empty = GOOD.replace("b0_delay[0,0] = 6.71989E-12", "b0_delay[0,0] = ");
        assert!(parse_log(&empty).values("b0[0,0]", &names("b0")).is_err());
        let letters = GOOD.replace("b0_delay[0,0] = 6.71989E-12", "b0_delay[0,0] = 6.7x");
        assert!(parse_log(&letters).values("b0[0,0]", &names("b0")).unwrap_err().contains("not a number"));
        let stray = GOOD.replace("Using KLU as Direct Linear Solver", "something nobody expected");
        assert!(parse_log(&stray).values("b0[0,0]", &names("b0")).unwrap_err().contains("unparsed line"));
    }

    #[test]
    fn iteration_message_passes_only_right_after_a_breakpoint() {
        let after = GOOD.replace(
            "doAnalyses: pause requested",
            "doAnalyses: Too many iterations without convergence",
        );
        assert!(parse_log(&after).values("b0[0,0]", &names("b0")).is_ok());
        let alone = GOOD.replace(
            "Using KLU as Direct Linear Solver",
            "doAnalyses: Too many iterations without convergence",
        );
        assert!(parse_log(&alone).values("b0[0,0]", &names("b0")).is_err());
    }

    #[test]
    fn singular_matrix_passes_only_when_stepping_takes_it_up() {
        let stepped = GOOD.replace(
            "Using KLU as Direct Linear Solver",
            "Using KLU as Direct Linear Solver\nWarning: singular matrix:  check node xcell.n_m1_g\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed",
        );
        assert!(parse_log(&stepped).values("b0[0,0]", &names("b0")).is_ok());
        // the same lines the other way round, a warning that nothing takes up
        let unmet = GOOD.replace(
            "Using KLU as Direct Linear Solver",
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nWarning: singular matrix:  check node xcell.n_m1_g",
        );
        assert!(parse_log(&unmet).values("b0[0,0]", &names("b0")).unwrap_err().contains("singular matrix"));
        // the last line of the log
        let last = format!("{GOOD}\nWarning: singular matrix:  check node x");
        let log = parse_log(&last);
        let id = log.points.last().unwrap().id.clone();
        assert!(log.points.last().unwrap().failure.as_ref().is_some_and(|f| f.contains("singular")), "{id}");
    }

    #[test]
    fn transient_operating_point_fails_the_point() {
        let text = GOOD.replace("No. of Data Rows : 75", "Transient op started\nTransient op finished successfully");
        assert!(parse_log(&text).values("b0[0,0]", &names("b0")).unwrap_err().contains("Transient op"));
    }

    #[test]
    fn error_before_the_first_point_fails_all() {
        let text = GOOD.replace("Circuit: * PRONG arc session", "Error: unknown subckt: xcell");
        let log = parse_log(&text);
        assert!(log.values("b0[0,1]", &["b0_delay[0,1]".to_string()]).is_err());
    }
}
