// Histograms and study reports

use super::points::{Outcome, Row};
use anyhow::{Result, bail};
use std::fmt::Write as _;

#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
}

/// Bin the values at a round width.
///
/// The bin width is the smallest of 1, 2 or 5 times a power of ten for which the bins from
/// floor(min/width)·width to (floor(max/width)+1)·width number at most `max_bins`. Every bin
/// is closed on the left and open on the right, so a value on an edge is counted in the bin
/// above. Edges are rounded to the decimals of the width. When all values are equal there is
/// one bin, and its width is the power of ten at or below their magnitude (1 for zero).
pub fn histogram(values: &[f64], max_bins: usize) -> Result<Histogram> {
    if max_bins == 0 {
        bail!("a histogram needs at least one bin (max_bins is 0)");
    }
    if values.is_empty() {
        bail!("no values to put in a histogram");
    }
    if let Some(position) = values.iter().position(|value| !value.is_finite()) {
        bail!("value {} at position {} of {} is not finite", values[position], position + 1, values.len());
    }
    let min = values.iter().copied().fold(f64::INFINITY, f64::min);
    let max = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);

    // Pick the width
    let width = if min == max {
        Width::new(1, if min == 0.0 { 0 } else { min.abs().log10().floor() as i32 })
    } else {
        let start = ((max - min) / max_bins as f64).log10().floor() as i32 - 1;
        let fitting = (start..start + 40)
            .flat_map(|exponent| [1, 2, 5].map(|mantissa| Width::new(mantissa, exponent)))
            .find(|width| width.bin(max) - width.bin(min) < max_bins as i64);
        match fitting {
            Some(width) => width,
            None => bail!("values from {min} to {max} do not fit in {max_bins} bins of any width"),
        }
    };

    // Count
    let first = width.bin(min);
    let last = width.bin(max);
    let edges = (first..=last + 1).map(|index| width.edge(index)).collect();
    let mut counts = vec![0; (last - first + 1) as usize];
    for &value in values {
        counts[(width.bin(value) - first) as usize] += 1;
    }
    Ok(Histogram { edges, counts })
}

struct Width {
    size: f64,
    decimals: usize,
}

impl Width {
    fn new(mantissa: u32, exponent: i32) -> Width {
        let size = if exponent >= 0 {
            mantissa as f64 * 10f64.powi(exponent)
        } else {
            mantissa as f64 / 10f64.powi(-exponent)
        };
        Width { size, decimals: (-exponent).max(0) as usize }
    }

    fn edge(&self, index: i64) -> f64 {
        // Adding zero turns a rounded -0 into 0
        format!("{:.*}", self.decimals, index as f64 * self.size).parse::<f64>().unwrap() + 0.0
    }

    /// Bin a value against the rounded edges, because the division alone puts 0.3 below the
    /// edge at 0.3 when the width is 0.1.
    fn bin(&self, value: f64) -> i64 {
        let index = (value / self.size).floor() as i64;
        if self.edge(index + 1) <= value {
            index + 1
        } else if self.edge(index) > value {
            index - 1
        } else {
            index
        }
    }
}

pub(super) fn xml_escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;").replace('\'', "&apos;")
}

/// Plot area of one histogram, in SVG user units.
struct Frame {
    left: f64,
    right: f64,
    top: f64,
    bottom: f64,
}

/// Axes, counts, bars, edge labels and the zero line of one histogram inside a frame.
fn plot(svg: &mut String, histogram: &Histogram, frame: &Frame, axis: &str) {
    let Frame { left, right, top, bottom } = *frame;
    let bins = histogram.counts.len().min(histogram.edges.len().saturating_sub(1));
    let tallest = histogram.counts[..bins].iter().copied().max().unwrap_or(0).max(1);
    let bar_width = (right - left) / bins.max(1) as f64;

    // axes and their names
    writeln!(svg, r#"<line x1="{left}" y1="{bottom}" x2="{right}" y2="{bottom}" stroke="black"/>"#).unwrap();
    writeln!(svg, r#"<line x1="{left}" y1="{top}" x2="{left}" y2="{bottom}" stroke="black"/>"#).unwrap();
    writeln!(svg, r#"<text x="{1}" y="{0}" font-size="12" text-anchor="middle" transform="rotate(-90 {1} {0})">points</text>"#, (top + bottom) / 2.0, left - 44.0).unwrap();
    writeln!(svg, r#"<text x="{}" y="{}" font-size="12" text-anchor="middle">{}</text>"#, (left + right) / 2.0, bottom + 40.0, xml_escape(axis)).unwrap();

    // count scale
    for (count, y) in [(0, bottom), (tallest, top)] {
        writeln!(svg, r#"<text x="{}" y="{}" font-size="10" text-anchor="end">{count}</text>"#, left - 6.0, y + 4.0).unwrap();
    }

    // bars with their counts
    for (index, &count) in histogram.counts[..bins].iter().enumerate().filter(|(_, count)| **count > 0) {
        let bar_height = count as f64 / tallest as f64 * (bottom - top);
        let x = left + index as f64 * bar_width;
        writeln!(svg, r#"<rect x="{x:.1}" y="{:.1}" width="{:.1}" height="{bar_height:.1}" fill="steelblue"/>"#, bottom - bar_height, (bar_width - 1.0).max(0.5)).unwrap();
        writeln!(svg, r#"<text x="{:.1}" y="{:.1}" font-size="10" text-anchor="middle">{count}</text>"#, x + bar_width / 2.0, bottom - bar_height - 4.0).unwrap();
    }

    // edge labels, thinned to one per 46 units or so
    let labels = ((right - left) / 46.0).floor().max(2.0) as usize;
    let stride = (bins + 1).div_ceil(labels).max(1);
    for (index, edge) in histogram.edges[..(bins + 1).min(histogram.edges.len())].iter().enumerate().step_by(stride) {
        let x = left + index as f64 * bar_width;
        writeln!(svg, r#"<line x1="{x:.1}" y1="{bottom}" x2="{x:.1}" y2="{}" stroke="black"/>"#, bottom + 4.0).unwrap();
        writeln!(svg, r#"<text x="{x:.1}" y="{}" font-size="10" text-anchor="middle">{edge}</text>"#, bottom + 16.0).unwrap();
    }

    // zero line
    if bins > 0 && histogram.edges[0] < 0.0 && histogram.edges[bins] > 0.0 {
        let x = left + (0.0 - histogram.edges[0]) / (histogram.edges[bins] - histogram.edges[0]) * (right - left);
        writeln!(svg, r#"<line x1="{x:.1}" y1="{top}" x2="{x:.1}" y2="{bottom}" stroke="firebrick" stroke-dasharray="4 3"/>"#).unwrap();
    }
}

/// Words of a line broken into lines of at most `width` characters, a longer word alone.
fn wrapped(text: &str, width: usize) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for word in text.split_whitespace() {
        match lines.last_mut() {
            Some(line) if line.len() + 1 + word.len() <= width => {
                line.push(' ');
                line.push_str(word);
            }
            _ => lines.push(word.to_string()),
        }
    }
    lines
}

/// One small chart of a figure. A panel without a histogram says that it has no values.
#[derive(Debug, Clone, PartialEq)]
pub struct Panel {
    pub title: String,
    pub axis: String,
    pub histogram: Option<Histogram>,
}

/// Panels side by side, two to a row, under one title, as plain SVG text.
pub fn panels_svg(title: &str, panels: &[Panel], provenance: &str) -> String {
    let (panel_width, panel_height) = (440.0, 280.0);
    let columns = panels.len().clamp(1, 2);
    let rows = panels.len().div_ceil(2).max(1);
    let width = panel_width * columns as f64;

    // the provenance line wraps at about 5 units a character of its 9-unit font
    let footer_lines = wrapped(provenance, (width / 5.0) as usize);
    let header = 44.0;
    let footer = 12.0 + 12.0 * footer_lines.len().max(1) as f64;
    let height = header + panel_height * rows as f64 + footer;
    let mut svg = String::new();
    writeln!(svg, r#"<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" viewBox="0 0 {width} {height}" font-family="sans-serif">"#).unwrap();
    writeln!(svg, r#"<text x="{}" y="28" font-size="16" text-anchor="middle">{}</text>"#, width / 2.0, xml_escape(title)).unwrap();

    // each panel in its own group, placed by its row and column
    for (index, panel) in panels.iter().enumerate() {
        let x = panel_width * (index % 2) as f64;
        let y = header + panel_height * (index / 2) as f64;
        writeln!(svg, r#"<g class="panel">"#).unwrap();
        writeln!(svg, r#"<text x="{}" y="{}" font-size="13" text-anchor="middle">{}</text>"#, x + panel_width / 2.0, y + 18.0, xml_escape(&panel.title)).unwrap();
        let frame = Frame { left: x + 64.0, right: x + panel_width - 20.0, top: y + 36.0, bottom: y + panel_height - 56.0 };
        match &panel.histogram {
            Some(histogram) => plot(&mut svg, histogram, &frame, &panel.axis),
            None => {
                writeln!(svg, r#"<rect x="{}" y="{}" width="{}" height="{}" fill="none" stroke="lightgray"/>"#, frame.left, frame.top, frame.right - frame.left, frame.bottom - frame.top).unwrap();
                writeln!(svg, r#"<text x="{}" y="{}" font-size="12" text-anchor="middle" fill="gray">no values</text>"#, (frame.left + frame.right) / 2.0, (frame.top + frame.bottom) / 2.0).unwrap();
            }
        }
        svg.push_str("</g>\n");
    }

    for (index, line) in footer_lines.iter().enumerate() {
        let y = height - footer + 16.0 + 12.0 * index as f64;
        writeln!(svg, r#"<text x="8" y="{y}" font-size="9" fill="gray">{}</text>"#, xml_escape(line)).unwrap();
    }
    svg.push_str("</svg>\n");
    svg
}

/// The histogram as an aligned text table with a total line.
pub fn histogram_table(histogram: &Histogram, unit: &str) -> String {
    let bins = histogram.counts.len().min(histogram.edges.len().saturating_sub(1));
    let total: usize = histogram.counts[..bins].iter().sum();

    // Collect cells
    let mut cells = vec![[format!("from ({unit})"), format!("to ({unit})"), "points".to_string()]];
    for index in 0..bins {
        let edges = &histogram.edges;
        cells.push([edges[index].to_string(), edges[index + 1].to_string(), histogram.counts[index].to_string()]);
    }
    cells.push(["total".to_string(), String::new(), total.to_string()]);
    let widths: Vec<usize> = (0..3).map(|column| cells.iter().map(|row| row[column].len()).max().unwrap()).collect();

    // Align
    let line = |row: &[String; 3]| format!("{:>3$} | {:>4$} | {:>5$}\n", row[0], row[1], row[2], widths[0], widths[1], widths[2]);
    let rule = format!("{}-+-{}-+-{}\n", "-".repeat(widths[0]), "-".repeat(widths[1]), "-".repeat(widths[2]));
    let mut table = line(&cells[0]) + &rule;
    for row in &cells[1..cells.len() - 1] {
        table += &line(row);
    }
    table + &rule + &line(&cells[cells.len() - 1])
}

fn pick(rows: &[Row], better: fn(f64, f64) -> bool) -> Option<&Row> {
    let mut best: Option<(&Row, f64)> = None;
    for row in rows {
        if let Outcome::Measured { change_ps, .. } = row.outcome
            && best.is_none_or(|(_, best_change)| better(change_ps, best_change))
        {
            best = Some((row, change_ps));
        }
    }
    best.map(|(row, _)| row)
}

/// The measured row with the largest delay change; the first one wins a tie.
pub fn worst_slowdown(rows: &[Row]) -> Option<&Row> {
    pick(rows, |candidate, best| candidate > best)
}

/// The measured row with the smallest delay change; the first one wins a tie.
pub fn worst_speedup(rows: &[Row]) -> Option<&Row> {
    pick(rows, |candidate, best| candidate < best)
}

pub fn failed_rows(rows: &[Row]) -> Vec<&Row> {
    rows.iter().filter(|row| matches!(row.outcome, Outcome::Failed { .. })).collect()
}

pub fn flagged_rows(rows: &[Row]) -> Vec<&Row> {
    rows.iter().filter(|row| matches!(row.outcome, Outcome::Measured { crossings, .. } if crossings > 1)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::{Edge, Pattern, Point};

    const HAND_LIST: [f64; 7] = [-3.2, -0.4, 0.0, 0.1, 1.9, 2.0, 7.5];

    #[test]
    fn hand_worked_width_one() {
        // Width 1 spans floor(-3.2) = -4 to floor(7.5) + 1 = 8, which is 12 bins; width 0.5 would need 23
        println!("report: hand-worked list in 12 bins");
        let binned = histogram(&HAND_LIST, 12).unwrap();
        let edges: Vec<f64> = (-4..=8).map(f64::from).collect();
        assert_eq!(binned.edges, edges);
        assert_eq!(binned.counts, vec![1, 0, 0, 1, 2, 1, 1, 0, 0, 0, 0, 1]);
    }

    #[test]
    fn one_bin_short_moves_to_width_two() {
        // Width 2 spans floor(-1.6)·2 = -4 to (floor(3.75) + 1)·2 = 8, which is 6 bins
        println!("report: hand-worked list in 11 bins");
        let binned = histogram(&HAND_LIST, 11).unwrap();
        assert_eq!(binned.edges, vec![-4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0]);
        assert_eq!(binned.counts, vec![1, 1, 3, 1, 0, 1]);
    }

    #[test]
    fn values_on_edges_go_up() {
        println!("report: values on decimal edges");
        let binned = histogram(&[0.3, 0.1, 0.2, -0.3], 7).unwrap();
        assert_eq!(binned.edges, vec![-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]);
        assert_eq!(binned.counts, vec![1, 0, 0, 0, 1, 1, 1]);

        // A width of 5 for 0 to 9.99 needs bins [0, 5) and [5, 10)
        let binned = histogram(&[0.0, 9.99], 2).unwrap();
        assert_eq!(binned.edges, vec![0.0, 5.0, 10.0]);
        let binned = histogram(&[0.0, 10.0], 2).unwrap();
        assert_eq!(binned.edges, vec![0.0, 10.0, 20.0]);
        assert_eq!(binned.counts, vec![1, 1]);
    }

    #[test]
    fn equal_values_and_refusals() {
        println!("report: equal values, empty list, NaN, zero bins");
        let binned = histogram(&[2.5, 2.5, 2.5], 10).unwrap();
        assert_eq!(binned, Histogram { edges: vec![2.0, 3.0], counts: vec![3] });
        let binned = histogram(&[-0.25], 10).unwrap();
        assert_eq!(binned, Histogram { edges: vec![-0.3, -0.2], counts: vec![1] });
        let binned = histogram(&[0.0, 0.0], 1).unwrap();
        assert_eq!(binned, Histogram { edges: vec![0.0, 1.0], counts: vec![2] });

        assert!(format!("{}", histogram(&[], 10).unwrap_err()).contains("no values"));
        assert!(format!("{}", histogram(&[1.0, f64::NAN], 10).unwrap_err()).contains("position 2"));
        assert!(format!("{}", histogram(&[f64::INFINITY], 10).unwrap_err()).contains("not finite"));
        assert!(format!("{}", histogram(&[1.0], 0).unwrap_err()).contains("max_bins is 0"));
        assert!(histogram(&[-1.0, 1.0], 1).is_err());
    }

    /// Check that every tag closes in order.
    fn balanced(svg: &str) -> bool {
        let mut open = Vec::new();
        let mut rest = svg;
        while let Some(start) = rest.find('<') {
            let Some(length) = rest[start..].find('>') else { return false };
            let tag = &rest[start + 1..start + length];
            if let Some(name) = tag.strip_prefix('/') {
                if open.pop() != Some(name.trim()) {
                    return false;
                }
            } else if !tag.ends_with('/') {
                open.push(tag.split_whitespace().next().unwrap_or(""));
            }
            rest = &rest[start + length + 1..];
        }
        open.is_empty()
    }

    #[test]
    fn svg_is_well_formed() {
        println!("report: one panel of the hand-worked list");
        let panel = Panel { title: "Rise & fall <victim>".into(), axis: "delay change (%)".into(), histogram: Some(histogram(&HAND_LIST, 12).unwrap()) };
        let svg = panels_svg("Figure", std::slice::from_ref(&panel), "prong noise @ 1a2b3c");
        assert!(svg.starts_with("<svg") && svg.trim_end().ends_with("</svg>"));
        assert!(balanced(&svg));
        assert_eq!(svg.matches("<rect").count(), 6);
        assert!(svg.contains("Rise &amp; fall &lt;victim&gt;"));
        assert!(!svg.contains("Rise & fall"));
        assert!(svg.contains("prong noise @ 1a2b3c") && svg.contains("delay change (%)") && svg.contains(">points<"));
        assert!(svg.contains("stroke-dasharray"));

        // no zero line when every edge is positive
        let positive = Panel { histogram: Some(histogram(&[1.0, 2.5], 5).unwrap()), ..panel };
        let svg = panels_svg("t", &[positive], "p");
        assert!(balanced(&svg) && !svg.contains("stroke-dasharray"));
    }

    #[test]
    fn long_provenance_wraps() {
        let provenance = format!("Written by `prong noise {}`", "--victims CELL:PIN ".repeat(20));
        let svg = panels_svg("t", &[], &provenance);
        let lines = svg.matches(r#"font-size="9""#).count();
        println!("report: a provenance of {} characters takes {lines} lines", provenance.len());
        assert!(lines > 1);
        assert_eq!(wrapped(&provenance, 88).join(" "), provenance.split_whitespace().collect::<Vec<_>>().join(" "));
        assert!(wrapped(&provenance, 88).iter().all(|line| line.len() <= 88));
    }

    #[test]
    fn panels_one_for_each_series() {
        let panels = vec![
            Panel { title: "Rising victim".into(), axis: "delay change (%)".into(), histogram: Some(histogram(&HAND_LIST, 12).unwrap()) },
            Panel { title: "Falling victim".into(), axis: "delay change (%)".into(), histogram: Some(histogram(&[1.0, 2.5], 5).unwrap()) },
            Panel { title: "Input held <low>".into(), axis: "peak (% of VDD)".into(), histogram: None },
        ];
        let svg = panels_svg("AOI22xp33 & friends", &panels, "made by a test");
        let groups: Vec<&str> = svg.split(r#"<g class="panel">"#).skip(1).collect();
        let plotted = groups.iter().filter(|group| group.contains("steelblue")).count();
        println!("report: {} panels, {plotted} with bars, {} saying no values", groups.len(), svg.matches(">no values<").count());
        assert!(balanced(&svg));
        assert_eq!((groups.len(), plotted), (3, 2));
        assert_eq!(svg.matches(">no values<").count(), 1);
        assert!(svg.contains("AOI22xp33 &amp; friends") && svg.contains("Input held &lt;low&gt;") && svg.contains("made by a test"));

        // two panels share one row, a lone one fills it alone
        assert!(panels_svg("t", &panels[..2], "p").contains(r#"width="880" height="348""#));
        assert!(panels_svg("t", &panels[2..], "p").contains(r#"width="440" height="348""#));
        assert!(balanced(&panels_svg("t", &[], "p")));
    }

    #[test]
    fn table_of_hand_worked_list() {
        println!("report: table of the hand-worked list");
        let table = histogram_table(&histogram(&HAND_LIST, 11).unwrap(), "%");
        let expected = "\
from (%) | to (%) | points
---------+--------+-------
      -4 |     -2 |      1
      -2 |      0 |      1
       0 |      2 |      3
       2 |      4 |      1
       4 |      6 |      0
       6 |      8 |      1
---------+--------+-------
   total |        |      7
";
        assert_eq!(table, expected);
    }

    fn row(part: &str, outcome: Outcome) -> Row {
        let point = Point { edge: Edge::Rise, pattern: Pattern::Same, skew: 0, vdd: [1; 4], ground: [0; 4] };
        Row { part: part.into(), point, outcome }
    }

    fn measured(part: &str, change_ps: f64, crossings: u32) -> Row {
        row(part, Outcome::Measured { delay_ps: 30.0 + change_ps, change_ps, change_pct: change_ps / 0.3, crossings, rung: 0, reruns: 0 })
    }

    #[test]
    fn worst_picks() {
        println!("report: worst slowdown and speedup in both orders");
        let failed = row("failed", Outcome::Failed { reason: "no convergence".into() });
        let forward = vec![measured("low", -2.5, 1), failed.clone(), measured("high", 3.0, 2)];
        let backward: Vec<Row> = forward.iter().rev().cloned().collect();
        for rows in [&forward, &backward] {
            assert_eq!(worst_slowdown(rows).unwrap().part, "high");
            assert_eq!(worst_speedup(rows).unwrap().part, "low");
            assert_eq!(failed_rows(rows).len(), 1);
            assert_eq!(flagged_rows(rows)[0].part, "high");
        }

        // A tie keeps the first
        let tied = vec![measured("first", 1.0, 1), measured("second", 1.0, 1)];
        assert_eq!(worst_slowdown(&tied).unwrap().part, "first");
        assert_eq!(worst_speedup(&tied).unwrap().part, "first");

        // Failed rows are never picked
        let only_failed = vec![failed.clone(), failed];
        assert!(worst_slowdown(&only_failed).is_none() && worst_speedup(&only_failed).is_none());
        assert!(worst_slowdown(&[]).is_none() && worst_speedup(&[]).is_none());
        assert!(flagged_rows(&only_failed).is_empty());
    }
}
