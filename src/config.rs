// Project file and corners

use crate::header::{Flavour, Process};
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    pub process: Process,
    pub vdd: f64,
    pub temp: f64,
    /// Reason the kit ships no tables for this corner, where it ships none
    pub unlike_kit: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ProjectFile {
    library: LibrarySection,
    sample: Option<SampleSection>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SampleSection {
    cells: Vec<String>,
    corners: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct LibrarySection {
    cells: Vec<String>,
    corners: Vec<String>,
    specification: String,
    grids: String,
    #[serde(default)]
    jobs: Option<usize>,
}

#[derive(Debug, Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<LimitsCorner>,
    #[serde(default)]
    limits: Option<ArcLimits>,
}

/// Sign-off's bound on a table entry: within `arc_error_pct` percent or `arc_error_ps`.
#[derive(Debug, Clone, Copy, Deserialize)]
pub struct ArcLimits {
    pub arc_error_pct: f64,
    pub arc_error_ps: f64,
}

impl ArcLimits {
    /// The larger of the two allowances at a value, in ps.
    pub fn bound_ps(&self, value_ps: f64) -> f64 {
        (self.arc_error_pct / 100.0 * value_ps.abs()).max(self.arc_error_ps)
    }
}

/// The arc error bound of the specification's limits file.
pub fn read_arc_limits(limits: &Path) -> Result<ArcLimits> {
    let text = std::fs::read_to_string(limits).with_context(|| format!("cannot read {}", limits.display()))?;
    let file: LimitsFile = toml::from_str(&text).with_context(|| format!("{} is not a valid limits file", limits.display()))?;
    let arc = file.limits.ok_or_else(|| anyhow!("{} has no [limits] with arc_error_pct and arc_error_ps", limits.display()))?;
    if !(arc.arc_error_pct > 0.0 && arc.arc_error_ps > 0.0) {
        bail!("{}: arc_error_pct and arc_error_ps must be positive", limits.display());
    }
    Ok(arc)
}

#[derive(Debug, Deserialize)]
struct LimitsCorner {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
    #[serde(default)]
    unlike_kit: Option<String>,
}

#[derive(Debug, Clone)]
pub struct Project {
    pub root: PathBuf,
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub specification: PathBuf,
    /// Each pin's refined grid, written by `prong characterise --refine`
    pub grids: PathBuf,
    pub jobs: Option<usize>,
    /// CI's fixed sample: cells and corners
    pub sample: Option<(Vec<String>, Vec<String>)>,
}

impl Project {
    pub fn read(root: &Path) -> Result<Project> {
        let path = root.join("prong.toml");
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let file: ProjectFile = toml::from_str(&text).with_context(|| format!("{} is not a valid project file", path.display()))?;
        if file.library.cells.is_empty() {
            bail!("{}: [library] cells is empty", path.display());
        }
        if file.library.corners.is_empty() {
            bail!("{}: [library] corners is empty", path.display());
        }
        if let Some(sample) = &file.sample {
            if sample.cells.is_empty() || sample.corners.is_empty() {
                bail!("{}: [sample] needs at least one cell and one corner", path.display());
            }
        }
        Ok(Project {
            root: root.to_path_buf(),
            cells: file.library.cells,
            corners: file.library.corners,
            specification: root.join(file.library.specification),
            grids: root.join(file.library.grids),
            jobs: file.library.jobs,
            sample: file.sample.map(|sample| (sample.cells, sample.corners)),
        })
    }
}

/// Corners as the specification's limits file defines them.
pub fn read_corners(limits: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(limits).with_context(|| format!("cannot read {}", limits.display()))?;
    let file: LimitsFile = toml::from_str(&text).with_context(|| format!("{} is not a valid limits file", limits.display()))?;
    let mut corners = Vec::new();
    for corner in file.corner {
        let process = match corner.process.to_ascii_lowercase().as_str() {
            "tt" => Process::TT,
            "ss" => Process::SS,
            "ff" => Process::FF,
            other => bail!("{}: corner {} has process {other}, expected tt, ss or ff", limits.display(), corner.name),
        };
        corners.push(Corner {
            name: corner.name,
            process,
            vdd: corner.vdd,
            temp: corner.temp,
            unlike_kit: corner.unlike_kit,
        });
    }
    if corners.is_empty() {
        bail!("{} defines no [[corner]]", limits.display());
    }
    Ok(corners)
}

pub fn find_corner<'a>(corners: &'a [Corner], name: &str, source: &Path) -> Result<&'a Corner> {
    corners.iter().find(|corner| corner.name == name).ok_or_else(|| {
        let known: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
        anyhow!("corner {name} is not in {} (it defines {})", source.display(), known.join(", "))
    })
}

/// Flavour of a cell from its name.
pub fn flavour_of(cell: &str) -> Result<Flavour> {
    if cell.ends_with("_ASAP7_75t_SL") {
        Ok(Flavour::SL)
    } else if cell.ends_with("_ASAP7_75t_L") {
        Ok(Flavour::L)
    } else if cell.ends_with("_ASAP7_75t_R") {
        Ok(Flavour::R)
    } else {
        bail!("cell {cell} is not an ASAP7 7.5-track cell (its name must end _ASAP7_75t_R, _L or _SL)")
    }
}

pub fn flavour_suffix(flavour: Flavour) -> &'static str {
    match flavour {
        Flavour::R => "R",
        Flavour::L => "L",
        Flavour::SL => "SL",
    }
}

/// A kit path from an environment variable, failing with the variable named.
pub fn env_path(variable: &str) -> Result<PathBuf> {
    match std::env::var_os(variable) {
        Some(value) if !value.is_empty() => Ok(PathBuf::from(value)),
        _ => bail!("${variable} is not set; it must point at the kit (for example the folder that holds asap7/)"),
    }
}

pub fn model_file(pdk_root: &Path, process: Process) -> PathBuf {
    let tag = match process {
        Process::TT => "TT",
        Process::SS => "SS",
        Process::FF => "FF",
    };
    pdk_root.join(format!("asap7/models/ngspice/7nm_{tag}.pm"))
}

pub fn osdi_file(pdk_root: &Path) -> PathBuf {
    pdk_root.join("asap7/models/osdi/bsimcmg.osdi")
}

/// Model card of a process and the BSIM-CMG plugin, both of which must be on disk.
pub fn model_files(pdk_root: &Path, process: Process) -> Result<(PathBuf, PathBuf)> {
    let models = model_file(pdk_root, process);
    if !models.is_file() {
        bail!("model file {} is missing", models.display());
    }
    let osdi = osdi_file(pdk_root);
    if !osdi.is_file() {
        bail!("BSIM-CMG model {} is missing", osdi.display());
    }
    Ok((models, osdi))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn project_with(name: &str, text: &str) -> Result<Project> {
        let dir = std::env::temp_dir().join(format!("prong-config-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&dir)?;
        std::fs::write(dir.join("prong.toml"), text)?;
        Project::read(&dir)
    }

    const LIBRARY: &str = "[library]\ncells = [\"INVx1_ASAP7_75t_R\"]\ncorners = [\"tt\"]\nspecification = \"limits.toml\"\ngrids = \"grids.toml\"\n";

    #[test]
    fn sample_is_read_and_checked() {
        let plain = project_with("plain", LIBRARY).unwrap();
        assert!(plain.sample.is_none());
        let sample = project_with("sample", &format!("{LIBRARY}[sample]\ncells = [\"BUFx4_ASAP7_75t_SL\"]\ncorners = [\"ss\"]\n")).unwrap();
        assert_eq!(sample.sample, Some((vec!["BUFx4_ASAP7_75t_SL".to_string()], vec!["ss".to_string()])));
        let empty = project_with("empty", &format!("{LIBRARY}[sample]\ncells = []\ncorners = [\"ss\"]\n")).unwrap_err();
        assert!(format!("{empty:#}").contains("[sample] needs at least one cell"), "{empty:#}");
        let unknown = project_with("unknown", &format!("{LIBRARY}[sample]\ncells = [\"A\"]\ncorners = [\"tt\"]\njobs = 2\n")).unwrap_err();
        assert!(format!("{unknown:#}").contains("not a valid project file"), "{unknown:#}");
    }

    #[test]
    fn arc_limits_are_read_and_bound_the_larger_allowance() {
        let dir = std::env::temp_dir().join(format!("prong-limits-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("limits.toml");
        std::fs::write(&path, "kind = \"models\"\n[limits]\narc_error_pct = 5\narc_error_ps = 2\n").unwrap();
        let limits = read_arc_limits(&path).unwrap();
        assert_eq!(limits.bound_ps(20.0), 2.0);
        assert_eq!(limits.bound_ps(100.0), 5.0);
        assert_eq!(limits.bound_ps(-100.0), 5.0);

        std::fs::write(&path, "kind = \"models\"\n").unwrap();
        assert!(format!("{:#}", read_arc_limits(&path).unwrap_err()).contains("no [limits]"));
        std::fs::write(&path, "[limits]\narc_error_pct = 5\n").unwrap();
        assert!(read_arc_limits(&path).is_err());
        assert!(read_arc_limits(&dir.join("missing.toml")).is_err());
    }
}
