// Refined pin grids

use crate::plan::{Grid, PinGrids};
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::fmt::Write;
use std::path::Path;

/// Most points an axis may reach by refinement.
pub const MAX_AXIS_POINTS: usize = 10;

/// One pin's grid at one corner.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridEntry {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    /// input transition (ps)
    pub index_1: Vec<f64>,
    /// output load (fF)
    pub index_2: Vec<f64>,
}

#[derive(Debug, Default, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct GridFileText {
    #[serde(default)]
    grid: Vec<GridEntry>,
}

/// Every refined pin grid of the project.
#[derive(Debug, Default, Clone)]
pub struct GridFile {
    pub entries: Vec<GridEntry>,
}

impl GridFile {
    pub fn read(path: &Path) -> Result<GridFile> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the grid file {}; `prong characterise --refine` writes it", path.display()))?;
        GridFile::parse(&text).with_context(|| format!("{} is not a valid grid file", path.display()))
    }

    pub fn parse(text: &str) -> Result<GridFile> {
        let file: GridFileText = toml::from_str(text)?;
        for (k, entry) in file.grid.iter().enumerate() {
            check_axis(&entry.index_1).with_context(|| format!("{} {} pin {}: index_1", entry.cell, entry.corner, entry.pin))?;
            check_axis(&entry.index_2).with_context(|| format!("{} {} pin {}: index_2", entry.cell, entry.corner, entry.pin))?;
            if file.grid[..k].iter().any(|other| other.cell == entry.cell && other.corner == entry.corner && other.pin == entry.pin) {
                bail!("{} {} pin {} is given twice", entry.cell, entry.corner, entry.pin);
            }
        }
        Ok(GridFile { entries: file.grid })
    }

    /// The grid of each input of a cell at a corner, which must hold every point of the shipped grid.
    pub fn pin_grids(&self, cell: &str, corner: &str, inputs: &[String], shipped: &Grid) -> Result<PinGrids> {
        let refine = format!("`prong characterise --refine --cells {cell} --corners {corner}`");
        let mut pins = Vec::new();
        for pin in inputs {
            let entry = self
                .entries
                .iter()
                .find(|entry| entry.cell == cell && entry.corner == corner && entry.pin == *pin)
                .ok_or_else(|| anyhow!("the grid file has no grid for {cell} pin {pin} at {corner}; run {refine}"))?;
            for (axis, refined, base) in [("index_1", &entry.index_1, &shipped.slews_ps), ("index_2", &entry.index_2, &shipped.loads_ff)] {
                if let Some(missing) = base.iter().find(|value| !refined.contains(value)) {
                    bail!("the grid of {cell} pin {pin} at {corner} lacks the shipped {axis} point {missing}; run {refine} again");
                }
                if refined.first() != base.first() || refined.last() != base.last() {
                    bail!("the grid of {cell} pin {pin} at {corner} reaches past the shipped {axis}; run {refine} again");
                }
            }
            pins.push((pin.clone(), Grid { slews_ps: entry.index_1.clone(), loads_ff: entry.index_2.clone() }));
        }
        if let Some(stray) = self.entries.iter().find(|entry| entry.cell == cell && entry.corner == corner && !inputs.contains(&entry.pin)) {
            bail!("the grid file names pin {} of {cell} at {corner}, which is no input of the cell", stray.pin);
        }
        Ok(PinGrids { pins })
    }

    /// Replace the entries of a cell at a corner.
    pub fn set(&mut self, cell: &str, corner: &str, grids: &PinGrids) {
        self.entries.retain(|entry| !(entry.cell == cell && entry.corner == corner));
        for (pin, grid) in &grids.pins {
            self.entries.push(GridEntry {
                cell: cell.to_string(),
                corner: corner.to_string(),
                pin: pin.clone(),
                index_1: grid.slews_ps.clone(),
                index_2: grid.loads_ff.clone(),
            });
        }
    }

    /// The file's text, sorted by cell, corner and pin, under a line that names its generator.
    pub fn text(&self, generated_by: &str, corner_order: &[String]) -> String {
        let mut entries = self.entries.clone();
        let rank = |corner: &str| corner_order.iter().position(|name| name == corner).unwrap_or(usize::MAX);
        entries.sort_by(|a, b| (&a.cell, rank(&a.corner), &a.corner, &a.pin).cmp(&(&b.cell, rank(&b.corner), &b.corner, &b.pin)));
        let mut out = String::new();
        let _ = writeln!(out, "# {generated_by}");
        let _ = writeln!(out, "# Each pin's index_1 (input transition, ps) and index_2 (load, fF), shared by its states.");
        for entry in &entries {
            let _ = writeln!(out, "\n[[grid]]");
            let _ = writeln!(out, "cell = \"{}\"", entry.cell);
            let _ = writeln!(out, "corner = \"{}\"", entry.corner);
            let _ = writeln!(out, "pin = \"{}\"", entry.pin);
            let _ = writeln!(out, "index_1 = [{}]", axis_text(&entry.index_1));
            let _ = writeln!(out, "index_2 = [{}]", axis_text(&entry.index_2));
        }
        out
    }
}

fn axis_text(values: &[f64]) -> String {
    values.iter().map(|value| format!("{value:?}")).collect::<Vec<_>>().join(", ")
}

/// An axis must rise strictly and hold at least two and at most the refinement's points.
pub fn check_axis(values: &[f64]) -> Result<()> {
    if values.len() < 2 || values.len() > MAX_AXIS_POINTS {
        bail!("{} points, where 2 to {MAX_AXIS_POINTS} are allowed", values.len());
    }
    if values.iter().any(|value| !value.is_finite() || *value <= 0.0) {
        bail!("{values:?} holds a value that is not a positive number");
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{values:?} does not rise");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn shipped() -> Grid {
        Grid { slews_ps: vec![5.0, 10.0, 20.0], loads_ff: vec![0.36, 0.72, 1.44] }
    }

    fn entry(pin: &str, index_1: Vec<f64>) -> GridEntry {
        GridEntry { cell: "X".into(), corner: "tt".into(), pin: pin.into(), index_1, index_2: vec![0.36, 0.54, 0.72, 1.44] }
    }

    #[test]
    fn grid_file_round_trips_and_gives_each_pin_its_grid() {
        let mut file = GridFile::default();
        let grids = PinGrids {
            pins: vec![
                ("B".into(), Grid { slews_ps: vec![5.0, 7.5, 10.0, 20.0], loads_ff: vec![0.36, 0.72, 1.44] }),
                ("A".into(), Grid { slews_ps: vec![5.0, 10.0, 20.0], loads_ff: vec![0.36, 0.54, 0.72, 1.44] }),
            ],
        };
        file.set("X", "tt", &grids);
        let text = file.text("Generated by a test", &["tt".into()]);
        assert!(text.starts_with("# Generated by a test\n"), "{text}");
        assert!(text.find("pin = \"A\"").unwrap() < text.find("pin = \"B\"").unwrap(), "{text}");
        let back = GridFile::parse(&text).unwrap();
        let inputs = vec!["A".to_string(), "B".to_string()];
        let found = back.pin_grids("X", "tt", &inputs, &shipped()).unwrap();
        assert_eq!(found.pins[0], grids.pins[1]);
        assert_eq!(found.pins[1], grids.pins[0]);
    }

    #[test]
    fn grid_file_refuses_missing_stale_and_garbled_grids() {
        let inputs = vec!["A".to_string()];
        let file = GridFile { entries: vec![entry("A", vec![5.0, 10.0, 20.0])] };
        let missing = file.pin_grids("X", "ss", &inputs, &shipped()).unwrap_err().to_string();
        assert!(missing.contains("no grid for X pin A at ss") && missing.contains("--refine"), "{missing}");

        let stale = GridFile { entries: vec![entry("A", vec![5.0, 15.0, 20.0])] };
        assert!(stale.pin_grids("X", "tt", &inputs, &shipped()).unwrap_err().to_string().contains("lacks the shipped index_1 point 10"));
        let wider = GridFile { entries: vec![entry("A", vec![5.0, 10.0, 20.0, 40.0])] };
        assert!(wider.pin_grids("X", "tt", &inputs, &shipped()).unwrap_err().to_string().contains("reaches past"));
        let stray = GridFile { entries: vec![entry("A", vec![5.0, 10.0, 20.0]), entry("Q", vec![5.0, 10.0, 20.0])] };
        assert!(stray.pin_grids("X", "tt", &inputs, &shipped()).unwrap_err().to_string().contains("no input"));

        let text = |index_1: &str| format!("[[grid]]\ncell = \"X\"\ncorner = \"tt\"\npin = \"A\"\nindex_1 = [{index_1}]\nindex_2 = [0.36, 0.72]\n");
        assert!(GridFile::parse(&text("5.0, 10.0")).is_ok());
        assert!(GridFile::parse(&text("10.0, 5.0")).is_err());
        assert!(GridFile::parse(&text("5.0")).is_err());
        assert!(GridFile::parse(&text("1, 2, 3, 4, 5, 6, 7, 8, 9, 10")).is_ok());
        assert!(GridFile::parse(&text("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11")).is_err());
        assert!(GridFile::parse(&text("\"a\", 5.0")).is_err());
        assert!(GridFile::parse(&format!("{}{}", text("5.0, 10.0"), text("5.0, 10.0"))).unwrap_err().to_string().contains("twice"));
        assert!(GridFile::parse("[[grid]]\ncell = \"X\"\n").is_err());
        assert!(GridFile::read(Path::new("/nonexistent/grids.toml")).unwrap_err().to_string().contains("--refine"));
    }
}
