// Verilog models of the cells

use crate::liberty::CellModel;
use crate::logic::Logic;

/// Liberty function syntax in Verilog operators.
pub fn verilog_expression(function: &str) -> String {
    function.replace('!', "~").replace('*', "&").replace('+', "|")
}

/// Table entry that each specify delay takes: the middle of the grid.
pub fn specify_entry(slews: usize, loads: usize) -> (usize, usize) {
    (slews / 2, loads / 2)
}

/// Module with the cell's function and, where tables are given, a specify block from them.
pub fn write_module(logic: &Logic, model: Option<(&CellModel, &str)>, provenance: &str) -> anyhow::Result<String> {
    let mut ports: Vec<String> = logic.inputs.clone();
    ports.extend(logic.outputs.iter().map(|o| o.name.clone()));
    let mut out = format!("// {provenance}\n`timescale 1ps/1fs\nmodule {} ({});\n", logic.cell, ports.join(", "));
    for input in &logic.inputs {
        out.push_str(&format!("  input {input};\n"));
    }
    for output in &logic.outputs {
        out.push_str(&format!("  output {};\n", output.name));
    }
    for output in &logic.outputs {
        out.push_str(&format!("  assign {} = {};\n", output.name, verilog_expression(&output.function)));
    }
    if let Some((model, corner)) = model {
        // the point is taken from the cell's shipped grid, which every refined pin grid holds
        let (i, j) = specify_entry(model.slews.len(), model.loads.len());
        let (slew, load) = (model.slews[i], model.loads[j]);
        out.push_str(&format!("  // delays: the {corner} tables of the group without `when` at {slew} ps and {load} fF\n  specify\n"));
        for arc in &model.arcs {
            let group = arc.groups.iter().find(|g| g.when.is_none()).unwrap_or(&arc.groups[0]);
            let at = |table: &crate::tables::Table| -> anyhow::Result<f64> {
                let row = table.index_1.iter().position(|&s| s == slew);
                let column = table.index_2.iter().position(|&l| l == load);
                match (row, column) {
                    (Some(row), Some(column)) => Ok(table.values[row][column]),
                    _ => anyhow::bail!("{} {}: the table's grid lacks {slew} ps or {load} fF", model.name, arc.pin),
                }
            };
            out.push_str(&format!(
                "    ({} => {}) = ({}, {});\n",
                arc.pin,
                arc.output,
                crate::liberty::number(at(&group.cell_rise)?),
                crate::liberty::number(at(&group.cell_fall)?)
            ));
        }
        out.push_str("  endspecify\n");
    }
    out.push_str("endmodule\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::logic::Sense;
    use crate::tables::{ArcTables, Table, TimingGroup};

    fn table(offset: f64) -> Table {
        Table {
            index_1: vec![5.0, 10.0, 20.0, 40.0],
            index_2: vec![1.0, 2.0, 4.0],
            values: (0..4).map(|i| (0..3).map(|j| offset + 10.0 * i as f64 + j as f64).collect()).collect(),
        }
    }

    fn group(when: Option<&str>, offset: f64) -> TimingGroup {
        TimingGroup {
            when: when.map(str::to_string),
            sdf_cond: when.map(str::to_string),
            sense: Sense::NegativeUnate,
            cell_rise: table(offset),
            cell_fall: table(offset + 100.0),
            rise_transition: table(offset + 200.0),
            fall_transition: table(offset + 300.0),
        }
    }

    #[test]
    fn specify_takes_the_middle_entry_of_the_group_without_when() {
        let netlist = ".subckt TNAND VSS VDD A B Y\nM0 Y A n1 VSS nmos_rvt L=2e-08 nfin=2\nM1 n1 B VSS VSS nmos_rvt L=2e-08 nfin=2\nM2 Y A VDD VDD pmos_rvt L=2e-08 nfin=2\nM3 Y B VDD VDD pmos_rvt L=2e-08 nfin=2\n.ends\n";
        let cell = crate::netlist::parse_cell(netlist, "TNAND", "inline").unwrap();
        let logic = crate::logic::recognise(&cell).unwrap();
        let arcs = vec![
            ArcTables { pin: "A".into(), output: "Y".into(), groups: vec![group(Some("B"), 1000.0), group(None, 2000.0)], power: vec![] },
            ArcTables { pin: "B".into(), output: "Y".into(), groups: vec![group(None, 3000.0)], power: vec![] },
        ];
        let model = CellModel {
            name: "TNAND".into(),
            area: 1.0,
            logic: logic.clone(),
            arcs,
            capacitances: Vec::new(),
            leakage: Vec::new(),
            slews: vec![5.0, 10.0, 20.0, 40.0],
            loads: vec![1.0, 2.0, 4.0],
            timing_rungs: Vec::new(),
        };
        assert_eq!(specify_entry(4, 3), (2, 1));
        let text = write_module(&logic, Some((&model, "tt")), "test").unwrap();
        // entry [2][1] is offset + 21, rise then fall
        assert!(text.contains("(A => Y) = (2021, 2121);"), "{text}");
        assert!(text.contains("(B => Y) = (3021, 3121);"), "{text}");
        assert!(text.contains("at 20 ps and 2 fF"), "{text}");
    }

    #[test]
    fn operators() {
        assert_eq!(verilog_expression("(!A1 * !B1) + (!A2 * B2)"), "(~A1 & ~B1) | (~A2 & B2)");
    }
}
