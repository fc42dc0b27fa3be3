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
pub fn write_module(logic: &Logic, model: Option<(&CellModel, &str)>, provenance: &str) -> String {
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
        let (i, j) = specify_entry(model.slews.len(), model.loads.len());
        out.push_str(&format!(
            "  // delays: the {corner} tables of the group without `when` at {} ps and {} fF\n  specify\n",
            model.slews[i], model.loads[j]
        ));
        for arc in &model.arcs {
            let group = arc.groups.iter().find(|g| g.when.is_none()).unwrap_or(&arc.groups[0]);
            out.push_str(&format!(
                "    ({} => {}) = ({}, {});\n",
                arc.pin,
                arc.output,
                crate::liberty::number(group.cell_rise.values[i][j]),
                crate::liberty::number(group.cell_fall.values[i][j])
            ));
        }
        out.push_str("  endspecify\n");
    }
    out.push_str("endmodule\n");
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn operators() {
        assert_eq!(verilog_expression("(!A1 * !B1) + (!A2 * B2)"), "(~A1 & ~B1) | (~A2 & B2)");
    }
}
