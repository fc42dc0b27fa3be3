// Shipped Liberty header, cell grids and LEF area

use crate::libfile::{self, Group};
use crate::memory::{OncePerKey, release_freed_memory};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::{BTreeMap, HashMap};
use std::fmt;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, OnceLock};
use std::str::FromStr;

/// The environment variable naming the flow root.
pub const FLOW_HOME_VAR: &str = "FLOW_HOME";

/// `$FLOW_HOME`, which must be set and not empty.
pub fn flow_home() -> Result<PathBuf> {
    match std::env::var_os(FLOW_HOME_VAR) {
        Some(v) if !v.is_empty() => Ok(PathBuf::from(v)),
        _ => bail!(
            "environment variable {FLOW_HOME_VAR} is not set: it must name the flow root that holds platforms/asap7/lib/NLDM and platforms/asap7/lef"
        ),
    }
}

/// `$FLOW_HOME/platforms/asap7/lib/NLDM`
pub fn liberty_dir(flow_home: &Path) -> PathBuf {
    flow_home.join("platforms/asap7/lib/NLDM")
}

/// `$FLOW_HOME/platforms/asap7/lef`
pub fn lef_dir(flow_home: &Path) -> PathBuf {
    flow_home.join("platforms/asap7/lef")
}

// ---------------------------------------------------------------------------
// Flavour, process, family

/// Threshold-voltage flavour of the 7.5-track library.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Flavour {
    R,
    L,
    SL,
}

impl Flavour {
    pub const ALL: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

    /// Tag in Liberty file names: `RVT`, `LVT`, `SLVT`.
    pub fn lib_tag(self) -> &'static str {
        match self {
            Flavour::R => "RVT",
            Flavour::L => "LVT",
            Flavour::SL => "SLVT",
        }
    }

    /// Tag in LEF file names and cell names: `R`, `L`, `SL`.
    pub fn tag(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        }
    }

    /// Cell-name suffix: `_ASAP7_75t_R`, `_ASAP7_75t_L`, `_ASAP7_75t_SL`.
    pub fn cell_suffix(self) -> &'static str {
        match self {
            Flavour::R => "_ASAP7_75t_R",
            Flavour::L => "_ASAP7_75t_L",
            Flavour::SL => "_ASAP7_75t_SL",
        }
    }

    /// The flavour named by a cell's suffix, e.g. `INVx1_ASAP7_75t_SL` → `SL`.
    pub fn from_cell_name(cell: &str) -> Result<Flavour> {
        Flavour::ALL
            .into_iter()
            .find(|f| cell.ends_with(f.cell_suffix()) && cell.len() > f.cell_suffix().len())
            .ok_or_else(|| {
                anyhow!(
                    "cell {cell:?} does not end in _ASAP7_75t_R, _ASAP7_75t_L or _ASAP7_75t_SL"
                )
            })
    }
}

impl fmt::Display for Flavour {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.tag())
    }
}

impl FromStr for Flavour {
    type Err = anyhow::Error;
    /// Accepts `R`/`L`/`SL` or `RVT`/`LVT`/`SLVT`.
    fn from_str(s: &str) -> Result<Flavour> {
        Flavour::ALL
            .into_iter()
            .find(|f| s == f.tag() || s == f.lib_tag())
            .ok_or_else(|| anyhow!("unknown flavour {s:?} (expected R, L, SL, RVT, LVT or SLVT)"))
    }
}

/// Process corner of the shipped libraries.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Process {
    TT,
    SS,
    FF,
}

impl Process {
    pub const ALL: [Process; 3] = [Process::TT, Process::SS, Process::FF];

    /// Tag in Liberty file names: `TT`, `SS`, `FF`.
    pub fn lib_tag(self) -> &'static str {
        match self {
            Process::TT => "TT",
            Process::SS => "SS",
            Process::FF => "FF",
        }
    }
}

impl fmt::Display for Process {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.lib_tag())
    }
}

impl FromStr for Process {
    type Err = anyhow::Error;
    fn from_str(s: &str) -> Result<Process> {
        Process::ALL
            .into_iter()
            .find(|p| s == p.lib_tag())
            .ok_or_else(|| anyhow!("unknown process {s:?} (expected TT, SS or FF)"))
    }
}

/// The cell families read by this crate.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Family {
    AO,
    OA,
    SIMPLE,
    INVBUF,
}

impl Family {
    pub const ALL: [Family; 4] = [Family::AO, Family::OA, Family::SIMPLE, Family::INVBUF];

    pub fn tag(self) -> &'static str {
        match self {
            Family::AO => "AO",
            Family::OA => "OA",
            Family::SIMPLE => "SIMPLE",
            Family::INVBUF => "INVBUF",
        }
    }
}

impl fmt::Display for Family {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.tag())
    }
}

// ---------------------------------------------------------------------------
// Finding files

fn list_dir(dir: &Path, what: &str) -> Result<Vec<(String, PathBuf)>> {
    if !dir.is_dir() {
        bail!("{what} directory {} does not exist or is not a directory", dir.display());
    }
    let mut out = Vec::new();
    for e in std::fs::read_dir(dir).with_context(|| format!("cannot list {what} directory {}", dir.display()))? {
        let e = e.with_context(|| format!("cannot list {what} directory {}", dir.display()))?;
        let name = e.file_name().into_string().map_err(|n| {
            anyhow!("{}: file name {:?} is not UTF-8", dir.display(), n)
        })?;
        out.push((name, e.path()));
    }
    out.sort();
    Ok(out)
}

/// Keeps one file of each distinct content, in the given order. Files are
/// compared after decompression (`.gz`), so two names for one library —
/// a copy or a symlink — count once.
pub fn dedupe_by_content(files: &[PathBuf]) -> Result<Vec<PathBuf>> {
    struct Kept {
        path: PathBuf,
        raw: Vec<u8>,
        text: Option<String>,
    }
    let mut kept: Vec<Kept> = Vec::new();
    for f in files {
        let raw = std::fs::read(f).with_context(|| format!("cannot read {}", f.display()))?;
        if kept.iter().any(|k| k.raw == raw) {
            continue;
        }
        // Different bytes may still be one text compressed differently.
        let text = libfile::read_text(f)?;
        let mut dup = false;
        for k in kept.iter_mut() {
            if k.text.is_none() {
                k.text = Some(libfile::read_text(&k.path)?);
            }
            if k.text.as_deref() == Some(text.as_str()) {
                dup = true;
                break;
            }
        }
        if !dup {
            kept.push(Kept { path: f.clone(), raw, text: Some(text) });
        }
    }
    Ok(kept.into_iter().map(|k| k.path).collect())
}

/// The Liberty file of one family, flavour and process. When several files
/// match (`asap7sc7p5t_{FAMILY}_{RVT|LVT|SLVT}_{TT|SS|FF}_nldm_*.lib.gz`)
/// they must hold the same content; the one with the greatest name (the
/// newest date stamp) is returned.
pub fn family_file(flow_home: &Path, family: Family, flavour: Flavour, process: Process) -> Result<PathBuf> {
    // keep each answer for the process, because the content check reads every match
    static FOUND: OncePerKey<(PathBuf, Family, Flavour, Process), PathBuf> = OncePerKey::new();
    FOUND.get_or_make((flow_home.to_path_buf(), family, flavour, process), || search_family_file(flow_home, family, flavour, process))
}

fn search_family_file(flow_home: &Path, family: Family, flavour: Flavour, process: Process) -> Result<PathBuf> {
    let dir = liberty_dir(flow_home);
    let prefix = format!(
        "asap7sc7p5t_{}_{}_{}_nldm_",
        family.tag(),
        flavour.lib_tag(),
        process.lib_tag()
    );
    let mut found: Vec<PathBuf> = list_dir(&dir, "Liberty")?
        .into_iter()
        .filter(|(n, _)| n.starts_with(&prefix) && n.ends_with(".lib.gz"))
        .map(|(_, p)| p)
        .collect();
    found.reverse(); // newest date stamp first
    if found.is_empty() {
        bail!(
            "no Liberty file for family {family}, flavour {}, process {process}: nothing matches {}/{prefix}*.lib.gz",
            flavour.lib_tag(),
            dir.display()
        );
    }
    let unique = dedupe_by_content(&found)?;
    if unique.len() > 1 {
        bail!(
            "family {family}, flavour {}, process {process}: files {} and {} differ in content; cannot tell which to read",
            flavour.lib_tag(),
            unique[0].display(),
            unique[1].display()
        );
    }
    Ok(unique.into_iter().next().expect("one file"))
}

/// The four families' Liberty files (AO, OA, SIMPLE, INVBUF) of a flavour and
/// process, one file per family, deduplicated by content.
pub fn family_files(flow_home: &Path, flavour: Flavour, process: Process) -> Result<Vec<PathBuf>> {
    Family::ALL
        .into_iter()
        .map(|fam| family_file(flow_home, fam, flavour, process))
        .collect()
}

/// The LEF of a flavour: `asap7sc7p5t_28_{R|L|SL}_1x_*.lef`; exactly one must match.
pub fn lef_file(flow_home: &Path, flavour: Flavour) -> Result<PathBuf> {
    let dir = lef_dir(flow_home);
    let prefix = format!("asap7sc7p5t_28_{}_1x_", flavour.tag());
    let found: Vec<PathBuf> = list_dir(&dir, "LEF")?
        .into_iter()
        .filter(|(n, _)| n.starts_with(&prefix) && n.ends_with(".lef"))
        .map(|(_, p)| p)
        .collect();
    match found.len() {
        0 => bail!("no LEF for flavour {flavour}: nothing matches {}/{prefix}*.lef", dir.display()),
        1 => Ok(found.into_iter().next().expect("one file")),
        _ => bail!(
            "more than one LEF for flavour {flavour} in {}: {}",
            dir.display(),
            found.iter().map(|p| p.display().to_string()).collect::<Vec<_>>().join(", ")
        ),
    }
}

// ---------------------------------------------------------------------------
// Header

/// The normalized driver waveform of the library header.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    /// `driver_waveform_name` of the rising waveform, e.g. `PreDriver20.5:rise`.
    pub name_rise: String,
    /// `driver_waveform_name` of the falling waveform.
    pub name_fall: String,
    /// Input slews, ps (`index_1`), strictly increasing.
    pub slews: Vec<f64>,
    /// Normalized voltages 0..1 (`index_2`).
    pub voltages: Vec<f64>,
    /// Times in ps, one row per slew, one column per voltage.
    pub times: Vec<Vec<f64>>,
}

impl DriverWaveform {
    /// The times (ps) at which the waveform of input slew `slew_ps` crosses
    /// each normalized voltage: the row itself on the slew grid, linear
    /// interpolation between the two neighbouring rows off it. A slew outside
    /// the grid is an error.
    pub fn times_at(&self, slew_ps: f64) -> Result<Vec<f64>> {
        let (Some(&lo), Some(&hi)) = (self.slews.first(), self.slews.last()) else {
            bail!("driver waveform {} has no slews", self.name_rise);
        };
        if !slew_ps.is_finite() || slew_ps < lo || slew_ps > hi {
            bail!(
                "slew {slew_ps} ps is outside the driver waveform's slews {lo}..{hi} ps ({} / {})",
                self.name_rise,
                self.name_fall
            );
        }
        if let Some(k) = self.slews.iter().position(|&s| s == slew_ps) {
            return Ok(self.times[k].clone());
        }
        let k = self
            .slews
            .windows(2)
            .position(|w| w[0] < slew_ps && slew_ps < w[1])
            .ok_or_else(|| anyhow!("slew {slew_ps} ps not bracketed by the driver waveform's slews"))?;
        let (s0, s1) = (self.slews[k], self.slews[k + 1]);
        let t = (slew_ps - s0) / (s1 - s0);
        Ok(self.times[k]
            .iter()
            .zip(&self.times[k + 1])
            .map(|(a, b)| a + t * (b - a))
            .collect())
    }
}

/// The library header shared by the family files of one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    /// The files read, in the order given.
    pub source_files: Vec<PathBuf>,
    /// `library (NAME)` of the first file.
    pub library_name: String,
    /// `library (NAME)` of every file, in `source_files` order.
    pub library_names: Vec<String>,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    /// `capacitive_load_unit (1,ff)` → `(1.0, "ff")`.
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    /// The smallest `default_max_transition` of the files, ps. The shipped
    /// families differ here (SIMPLE says 4000 where the others say 320), so
    /// this one attribute is not required to agree.
    pub default_max_transition: f64,
    /// `default_max_transition` of every file, in `source_files` order.
    pub default_max_transitions: Vec<f64>,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub driver_waveform: DriverWaveform,
}

/// What PRONG takes from one shipped Liberty file: its header and each cell's grid, or the
/// reason each could not be read.
struct Digest {
    header: std::result::Result<Header, String>,
    cells: BTreeMap<String, std::result::Result<CellGrid, String>>,
}

/// The digest of a shipped Liberty file, read once for the life of the process. Failures are
/// not kept.
///
/// A family file parses to over a hundred MB, so only the digest is kept and the tree is
/// dropped at once. One file is parsed at a time, to avoid holding a tree a worker.
fn digest(file: &Path) -> Result<Arc<Digest>> {
    static DIGESTS: OnceLock<Mutex<HashMap<PathBuf, Arc<Digest>>>> = OnceLock::new();
    let mut digests = DIGESTS
        .get_or_init(|| Mutex::new(HashMap::new()))
        .lock()
        .map_err(|_| anyhow!("shipped Liberty digests lock poisoned"))?;
    if let Some(found) = digests.get(file) {
        return Ok(found.clone());
    }
    let lib = libfile::read_file(file)?;
    if lib.kind != "library" {
        bail!("{}: top-level group is {}, not a library", lib.at(), lib);
    }

    // keep each cell's grid, or why it has none
    let mut cells: BTreeMap<String, std::result::Result<CellGrid, String>> = BTreeMap::new();
    for cell in lib.groups_of("cell") {
        let Some(name) = cell.name() else {
            continue;
        };
        let grid = match lib.find_group("cell", name) {
            Ok(_) => grid_of(cell, name, file),
            Err(twice) => Err(twice),
        };
        cells.entry(name.to_string()).or_insert_with(|| grid.map_err(|error| format!("{error:#}")));
    }
    let found = Arc::new(Digest { header: header_of(&lib, file).map_err(|error| format!("{error:#}")), cells });
    drop(lib);
    release_freed_memory();
    digests.insert(file.to_path_buf(), found.clone());
    Ok(found)
}

fn header_of(lib: &Group, file: &Path) -> Result<Header> {
    let s = |name: &str| lib.attr_str(name).map(str::to_string);
    let n = |name: &str| lib.attr_f64(name);
    let clu = lib
        .complex_attr("capacitive_load_unit")?
        .ok_or_else(|| anyhow!("{}: {} has no attribute capacitive_load_unit", lib.at(), lib))?;
    let capacitive_load_unit = match clu.args.as_slice() {
        [v, u] => match libfile::parse_f64(v) {
            Some(x) => (x, u.clone()),
            None => bail!("{}:{}: capacitive_load_unit value {v:?} is not a number", file.display(), clu.line),
        },
        _ => bail!(
            "{}:{}: capacitive_load_unit has {} arguments, expected 2 (value, unit)",
            file.display(),
            clu.line,
            clu.args.len()
        ),
    };
    let h = Header {
        source_files: vec![file.to_path_buf()],
        library_name: lib
            .name()
            .ok_or_else(|| anyhow!("{}: library group has no name", lib.at()))?
            .to_string(),
        library_names: Vec::new(),
        time_unit: s("time_unit")?,
        voltage_unit: s("voltage_unit")?,
        current_unit: s("current_unit")?,
        leakage_power_unit: s("leakage_power_unit")?,
        pulling_resistance_unit: s("pulling_resistance_unit")?,
        capacitive_load_unit,
        input_threshold_pct_rise: n("input_threshold_pct_rise")?,
        input_threshold_pct_fall: n("input_threshold_pct_fall")?,
        output_threshold_pct_rise: n("output_threshold_pct_rise")?,
        output_threshold_pct_fall: n("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: n("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: n("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: n("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: n("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: n("slew_derate_from_library")?,
        default_max_transition: n("default_max_transition")?,
        default_max_transitions: Vec::new(),
        nom_process: n("nom_process")?,
        nom_temperature: n("nom_temperature")?,
        nom_voltage: n("nom_voltage")?,
        driver_waveform: driver_waveform_of(lib, file)?,
    };
    // The struct promises ps and fF.
    if h.time_unit != "1ps" {
        bail!("{}: time_unit is {:?}; this reader handles \"1ps\" only", file.display(), h.time_unit);
    }
    if h.capacitive_load_unit.0 != 1.0 || !h.capacitive_load_unit.1.eq_ignore_ascii_case("ff") {
        bail!(
            "{}: capacitive_load_unit is ({}, {}); this reader handles (1, ff) only",
            file.display(),
            h.capacitive_load_unit.0,
            h.capacitive_load_unit.1
        );
    }
    Ok(h)
}

struct Wave {
    name: Option<String>,
    line: usize,
    slews: Vec<f64>,
    voltages: Vec<f64>,
    times: Vec<Vec<f64>>,
}

fn driver_waveform_of(lib: &Group, file: &Path) -> Result<DriverWaveform> {
    let mut waves = Vec::new();
    for g in lib.groups_of("normalized_driver_waveform") {
        let name = g.simple_attr("driver_waveform_name")?.map(|a| a.value.clone());
        let slews = g.numbers("index_1")?;
        let voltages = g.numbers("index_2")?;
        let times = g.number_rows("values")?;
        if times.len() != slews.len() || times.iter().any(|r| r.len() != voltages.len()) {
            bail!(
                "{}: normalized_driver_waveform {:?}: values are not {} rows of {} (index_1 x index_2)",
                g.at(),
                name,
                slews.len(),
                voltages.len()
            );
        }
        if slews.windows(2).any(|w| w[0] >= w[1]) {
            bail!("{}: normalized_driver_waveform {:?}: index_1 {:?} is not strictly increasing", g.at(), name, slews);
        }
        if voltages.windows(2).any(|w| w[0] >= w[1]) || voltages.iter().any(|v| !(0.0..=1.0).contains(v)) {
            bail!(
                "{}: normalized_driver_waveform {:?}: index_2 {:?} is not increasing within 0..1",
                g.at(),
                name,
                voltages
            );
        }
        waves.push(Wave { name, line: g.line, slews, voltages, times });
    }
    let pick = |suffix: &str| -> Result<&Wave> {
        let m: Vec<&Wave> = waves
            .iter()
            .filter(|w| w.name.as_deref().is_some_and(|n| n.to_ascii_lowercase().ends_with(suffix)))
            .collect();
        match m.as_slice() {
            [w] => Ok(w),
            [] => bail!(
                "{}: no normalized_driver_waveform whose driver_waveform_name ends in {suffix:?}",
                file.display()
            ),
            _ => bail!(
                "{}: {} normalized_driver_waveform groups whose driver_waveform_name ends in {suffix:?}",
                file.display(),
                m.len()
            ),
        }
    };
    let rise = pick(":rise")?;
    let fall = pick(":fall")?;
    // One table is kept, so every waveform of the header must carry it.
    for w in &waves {
        if w.slews != rise.slews || w.voltages != rise.voltages || w.times != rise.times {
            bail!(
                "{}:{}: normalized_driver_waveform {:?} differs from {:?} (line {}); this reader keeps one table",
                file.display(),
                w.line,
                w.name.as_deref().unwrap_or("(unnamed)"),
                rise.name.as_deref().unwrap_or("(unnamed)"),
                rise.line
            );
        }
    }
    Ok(DriverWaveform {
        name_rise: rise.name.clone().expect("picked by name"),
        name_fall: fall.name.clone().expect("picked by name"),
        slews: rise.slews.clone(),
        voltages: rise.voltages.clone(),
        times: rise.times.clone(),
    })
}

macro_rules! same_fields {
    ($a:expr, $b:expr, $fa:expr, $fb:expr; $($field:ident),* $(,)?) => {
        $(
            if $a.$field != $b.$field {
                bail!(
                    "{}: {} is {:?}, but {} has {:?}",
                    $fb.display(),
                    stringify!($field),
                    $b.$field,
                    $fa.display(),
                    $a.$field
                );
            }
        )*
    };
}

/// Reads the header from the given Liberty files. Units, thresholds, nominal
/// PVT, defaults and the driver waveform must agree across all files; a
/// difference is an error naming the file and attribute.
pub fn read_header(files: &[PathBuf]) -> Result<Header> {
    let Some(first_file) = files.first() else {
        bail!("read_header: no Liberty files given");
    };
    let mut head = digest(first_file)?.header.clone().map_err(|reason| anyhow!(reason))?;
    head.library_names.push(head.library_name.clone());
    head.default_max_transitions.push(head.default_max_transition);
    for f in &files[1..] {
        let h = digest(f)?.header.clone().map_err(|reason| anyhow!(reason))?;
        same_fields!(head, h, first_file, f;
            time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit,
            capacitive_load_unit,
            input_threshold_pct_rise, input_threshold_pct_fall,
            output_threshold_pct_rise, output_threshold_pct_fall,
            slew_lower_threshold_pct_rise, slew_lower_threshold_pct_fall,
            slew_upper_threshold_pct_rise, slew_upper_threshold_pct_fall,
            slew_derate_from_library,
            nom_process, nom_temperature, nom_voltage,
        );
        let (a, b) = (&head.driver_waveform, &h.driver_waveform);
        let pairs: [(&str, bool); 5] = [
            ("normalized_driver_waveform driver_waveform_name (rise)", a.name_rise == b.name_rise),
            ("normalized_driver_waveform driver_waveform_name (fall)", a.name_fall == b.name_fall),
            ("normalized_driver_waveform index_1", a.slews == b.slews),
            ("normalized_driver_waveform index_2", a.voltages == b.voltages),
            ("normalized_driver_waveform values", a.times == b.times),
        ];
        if let Some((attr, _)) = pairs.iter().find(|(_, ok)| !ok) {
            bail!("{}: {attr} differs from {}", f.display(), first_file.display());
        }
        head.source_files.push(f.clone());
        head.library_names.push(h.library_name);
        head.default_max_transitions.push(h.default_max_transition);
        head.default_max_transition = head.default_max_transition.min(h.default_max_transition);
    }
    Ok(head)
}

// ---------------------------------------------------------------------------
// Cell grid

/// A cell's own table grid and pin limits, as the shipped Liberty carries them.
#[derive(Debug, Clone, PartialEq)]
pub struct CellGrid {
    pub cell: String,
    /// The Liberty file the cell was found in.
    pub file: PathBuf,
    /// Input slews, ps: `index_1` of the cell's timing tables.
    pub index_1: Vec<f64>,
    /// Output loads, fF: `index_2` of the cell's timing tables.
    pub index_2: Vec<f64>,
    /// `max_capacitance` of the output pin(s), fF, when given.
    pub max_capacitance: Option<f64>,
    /// `max_transition` of the input pins, ps, when given.
    pub max_transition: Option<f64>,
    /// Names of the output pins.
    pub outputs: Vec<String>,
    /// Names of the input pins.
    pub inputs: Vec<String>,
}

const TIMING_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// One value shared by a set of pins; two different values is an error.
fn shared_limit(cell: &Group, cell_name: &str, pins: &[&Group], attr: &str) -> Result<Option<f64>> {
    let mut seen: Option<(f64, &Group)> = None;
    for p in pins {
        if let Some(v) = p.attr_f64_opt(attr)? {
            match seen {
                None => seen = Some((v, p)),
                Some((w, q)) if w != v => bail!(
                    "{}: cell {cell_name}: {attr} is {w} on {q} but {v} on {p} (line {})",
                    cell.at(),
                    p.line
                ),
                Some(_) => {}
            }
        }
    }
    Ok(seen.map(|(v, _)| v))
}

fn grid_of(cell: &Group, cell_name: &str, file: &Path) -> Result<CellGrid> {
    let mut index: Option<(Vec<f64>, Vec<f64>, String)> = None;
    let mut timing_groups = 0usize;
    for t in cell.descendants().into_iter().filter(|g| g.kind == "timing") {
        timing_groups += 1;
        for table in t.groups.iter().filter(|g| TIMING_TABLES.contains(&g.kind.as_str())) {
            let where_ = || {
                format!(
                    "{}:{}: cell {cell_name}: {} of timing (related_pin {})",
                    file.display(),
                    table.line,
                    table.kind,
                    t.simple_attr("related_pin").ok().flatten().map_or("?", |a| a.value.as_str())
                )
            };
            let i1 = table.numbers("index_1").with_context(where_)?;
            let i2 = table.numbers("index_2").with_context(where_)?;
            let values = table.number_rows("values").with_context(where_)?;
            if values.len() != i1.len() || values.iter().any(|r| r.len() != i2.len()) {
                bail!("{}: values are not {} rows of {} (index_1 x index_2)", where_(), i1.len(), i2.len());
            }
            match &index {
                None => index = Some((i1, i2, where_())),
                Some((f1, f2, at)) => {
                    if *f1 != i1 {
                        bail!("{}: index_1 {:?} differs from {:?} at {}", where_(), i1, f1, at);
                    }
                    if *f2 != i2 {
                        bail!("{}: index_2 {:?} differs from {:?} at {}", where_(), i2, f2, at);
                    }
                }
            }
        }
    }
    let Some((index_1, index_2, _)) = index else {
        bail!(
            "{}: cell {cell_name} has no timing table: none of {} in its {} timing group(s)",
            cell.at(),
            TIMING_TABLES.join("/"),
            timing_groups
        );
    };
    let mut outs = Vec::new();
    let mut ins = Vec::new();
    for p in cell.descendants().into_iter().filter(|g| g.kind == "pin") {
        let dir = p.simple_attr("direction")?.ok_or_else(|| {
            anyhow!("{}: cell {cell_name}: {} has no direction", p.at(), p)
        })?;
        match dir.value.as_str() {
            "output" => outs.push(p),
            "input" => ins.push(p),
            "inout" => {
                outs.push(p);
                ins.push(p);
            }
            _ => {}
        }
    }
    let name_of = |p: &&Group| -> Result<String> {
        p.name().map(str::to_string).ok_or_else(|| anyhow!("{}: cell {cell_name}: pin without a name", p.at()))
    };
    Ok(CellGrid {
        cell: cell_name.to_string(),
        file: file.to_path_buf(),
        index_1,
        index_2,
        max_capacitance: shared_limit(cell, cell_name, &outs, "max_capacitance")?,
        max_transition: shared_limit(cell, cell_name, &ins, "max_transition")?,
        outputs: outs.iter().map(name_of).collect::<Result<_>>()?,
        inputs: ins.iter().map(name_of).collect::<Result<_>>()?,
    })
}

/// The grid of `cell`: the `index_1` / `index_2` its own timing tables
/// carry (not the header template's), which must be the same in all of them,
/// plus its pin limits. The cell must be in exactly one of `files`.
pub fn cell_grid(files: &[PathBuf], cell: &str) -> Result<CellGrid> {
    let mut hit: Option<(&PathBuf, Arc<Digest>)> = None;
    for f in files {
        let found = digest(f)?;
        if found.cells.contains_key(cell) {
            if let Some((first, _)) = &hit {
                bail!("cell {cell} is in both {} and {}", first.display(), f.display());
            }
            hit = Some((f, found));
        }
    }
    let Some((_, found)) = hit else {
        bail!(
            "cell {cell} is in none of the Liberty files searched: {}",
            if files.is_empty() {
                "(no files given)".to_string()
            } else {
                files.iter().map(|p| p.display().to_string()).collect::<Vec<_>>().join(", ")
            }
        );
    };
    found.cells[cell].clone().map_err(|reason| anyhow!(reason))
}

// ---------------------------------------------------------------------------
// LEF

/// Area of `MACRO cell` in a LEF, um^2: the product of its `SIZE x BY y`.
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("cannot read LEF {}", lef.display()))?;
    // Tokens with their line numbers; '#' starts a comment.
    let mut toks: Vec<(&str, usize)> = Vec::new();
    for (i, line) in text.lines().enumerate() {
        let code = line.split('#').next().expect("split yields one piece");
        toks.extend(code.split_whitespace().map(|t| (t, i + 1)));
    }
    let starts: Vec<usize> = toks
        .windows(2)
        .enumerate()
        .filter(|(_, w)| w[0].0 == "MACRO" && w[1].0 == cell)
        .map(|(i, _)| i)
        .collect();
    let start = match starts.as_slice() {
        [s] => *s,
        [] => bail!("{}: no MACRO {cell}", lef.display()),
        [a, b, ..] => bail!(
            "{}:{}: MACRO {cell} appears again (first at line {})",
            lef.display(),
            toks[*b].1,
            toks[*a].1
        ),
    };
    let mut size: Option<(f64, f64, usize)> = None;
    let mut i = start + 2;
    loop {
        let Some(&(t, line)) = toks.get(i) else {
            bail!("{}:{}: MACRO {cell} has no END {cell}", lef.display(), toks[start].1);
        };
        if t == "END" && toks.get(i + 1).is_some_and(|n| n.0 == cell) {
            break;
        }
        if t == "SIZE" {
            let bad = || anyhow!("{}:{}: SIZE of MACRO {cell} is not 'SIZE x BY y ;'", lef.display(), line);
            let (x, by, y, semi) = (toks.get(i + 1), toks.get(i + 2), toks.get(i + 3), toks.get(i + 4));
            if by.map(|t| t.0) != Some("BY") || semi.map(|t| t.0) != Some(";") {
                return Err(bad());
            }
            let x = x.and_then(|t| libfile::parse_f64(t.0)).ok_or_else(bad)?;
            let y = y.and_then(|t| libfile::parse_f64(t.0)).ok_or_else(bad)?;
            if x <= 0.0 || y <= 0.0 {
                bail!("{}:{}: SIZE of MACRO {cell} is {x} BY {y}; both must be positive", lef.display(), line);
            }
            if let Some((_, _, l0)) = size {
                bail!("{}:{}: MACRO {cell} has a second SIZE (first at line {l0})", lef.display(), line);
            }
            size = Some((x, y, line));
            i += 5;
            continue;
        }
        i += 1;
    }
    match size {
        Some((x, y, _)) => Ok(x * y),
        None => bail!("{}:{}: MACRO {cell} has no SIZE", lef.display(), toks[start].1),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn wave() -> DriverWaveform {
        DriverWaveform {
            name_rise: "w:rise".into(),
            name_fall: "w:fall".into(),
            slews: vec![5.0, 10.0, 20.0],
            voltages: vec![0.0, 0.5, 1.0],
            times: vec![vec![0.0, 1.0, 2.0], vec![0.0, 2.0, 4.0], vec![0.0, 4.0, 8.0]],
        }
    }

    #[test]
    fn times_at_grid_between_outside() {
        let w = wave();
        assert_eq!(w.times_at(10.0).unwrap(), vec![0.0, 2.0, 4.0]);
        assert_eq!(w.times_at(7.5).unwrap(), vec![0.0, 1.5, 3.0]);
        assert_eq!(w.times_at(15.0).unwrap(), vec![0.0, 3.0, 6.0]);
        assert!(w.times_at(4.99).is_err());
        assert!(w.times_at(20.01).is_err());
        assert!(w.times_at(f64::NAN).is_err());
    }

    #[test]
    fn flavour_from_cell() {
        assert_eq!(Flavour::from_cell_name("INVx1_ASAP7_75t_R").unwrap(), Flavour::R);
        assert_eq!(Flavour::from_cell_name("INVx1_ASAP7_75t_L").unwrap(), Flavour::L);
        assert_eq!(Flavour::from_cell_name("INVx1_ASAP7_75t_SL").unwrap(), Flavour::SL);
        assert!(Flavour::from_cell_name("INVx1_ASAP7_75t_SRAM").is_err());
        assert_eq!("SLVT".parse::<Flavour>().unwrap().lib_tag(), "SLVT");
        assert_eq!("SS".parse::<Process>().unwrap(), Process::SS);
    }
}
