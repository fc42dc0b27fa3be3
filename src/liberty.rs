// Liberty writer

use crate::config::Corner;
use crate::header::Header;
use crate::logic::Logic;
use crate::tables::{ArcTables, LeakageState, PinCapacitance, PowerGroup, Table, TimingGroup};
use serde::{Deserialize, Serialize};
use std::fmt::Write;

/// Everything the library needs of one characterised cell.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub logic: Logic,
    pub arcs: Vec<ArcTables>,
    pub capacitances: Vec<PinCapacitance>,
    pub leakage: Vec<LeakageState>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// Arc points that a later rung of the timing ladder served
    #[serde(default)]
    pub timing_rungs: Vec<String>,
}

pub fn number(value: f64) -> String {
    let text = format!("{value:.6}");
    let trimmed = text.trim_end_matches('0').trim_end_matches('.');
    if trimmed == "-0" { "0".into() } else { trimmed.to_string() }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

fn template_name(slews: usize, loads: usize, serial: usize) -> String {
    format!("delay_template_{slews}x{loads}_{serial}")
}

fn power_template_name(delay_template: &str) -> String {
    delay_template.replacen("delay_", "energy_", 1)
}

/// Name of an operating-conditions group, as the kit spells them (PVT_0P7V_25C).
pub fn operating_conditions_name(corner: &Corner) -> String {
    let volts = number(corner.vdd).replace('.', "P");
    let temp = number(corner.temp).replace('-', "M").replace('.', "P");
    format!("PVT_{volts}V_{temp}C")
}

/// The whole library of one corner.
pub fn write_library(corner: &Corner, header: &Header, cells: &[CellModel], provenance: &str) -> String {
    let mut out = String::new();
    let h = header;
    let conditions = operating_conditions_name(corner);
    let _ = writeln!(out, "/* {provenance} */");
    let _ = writeln!(out, "library (prong_{}) {{", corner.name);
    let _ = writeln!(out, "  comment : \"Characterised by PRONG with ngspice from the ASAP7 netlists; header from {}\";", h.library_name);
    let _ = writeln!(out, "  delay_model : table_lookup;");
    let _ = writeln!(out, "  capacitive_load_unit ({},{});", number(h.capacitive_load_unit.0), h.capacitive_load_unit.1);
    let _ = writeln!(out, "  current_unit : \"{}\";", h.current_unit);
    let _ = writeln!(out, "  leakage_power_unit : \"{}\";", h.leakage_power_unit);
    let _ = writeln!(out, "  pulling_resistance_unit : \"{}\";", h.pulling_resistance_unit);
    let _ = writeln!(out, "  time_unit : \"{}\";", h.time_unit);
    let _ = writeln!(out, "  voltage_unit : \"{}\";", h.voltage_unit);
    let _ = writeln!(out, "  voltage_map (VDD, {});", number(corner.vdd));
    let _ = writeln!(out, "  voltage_map (VSS, 0);");
    let _ = writeln!(out, "  voltage_map (GND, 0);");
    let _ = writeln!(out, "  default_fanout_load : 1;");
    let _ = writeln!(out, "  default_max_transition : {};", number(h.default_max_transition));
    let _ = writeln!(out, "  default_output_pin_cap : 0;");
    let _ = writeln!(out, "  input_threshold_pct_fall : {};", number(h.input_threshold_pct_fall));
    let _ = writeln!(out, "  input_threshold_pct_rise : {};", number(h.input_threshold_pct_rise));
    let _ = writeln!(out, "  nom_process : {};", number(h.nom_process));
    let _ = writeln!(out, "  nom_temperature : {};", number(corner.temp));
    let _ = writeln!(out, "  nom_voltage : {};", number(corner.vdd));
    let _ = writeln!(out, "  output_threshold_pct_fall : {};", number(h.output_threshold_pct_fall));
    let _ = writeln!(out, "  output_threshold_pct_rise : {};", number(h.output_threshold_pct_rise));
    let _ = writeln!(out, "  slew_derate_from_library : {};", number(h.slew_derate_from_library));
    let _ = writeln!(out, "  slew_lower_threshold_pct_fall : {};", number(h.slew_lower_threshold_pct_fall));
    let _ = writeln!(out, "  slew_lower_threshold_pct_rise : {};", number(h.slew_lower_threshold_pct_rise));
    let _ = writeln!(out, "  slew_upper_threshold_pct_fall : {};", number(h.slew_upper_threshold_pct_fall));
    let _ = writeln!(out, "  slew_upper_threshold_pct_rise : {};", number(h.slew_upper_threshold_pct_rise));
    let _ = writeln!(out, "  operating_conditions ({conditions}) {{");
    let _ = writeln!(out, "    process : {};", number(h.nom_process));
    let _ = writeln!(out, "    temperature : {};", number(corner.temp));
    let _ = writeln!(out, "    voltage : {};", number(corner.vdd));
    let _ = writeln!(out, "  }}");
    let _ = writeln!(out, "  default_operating_conditions : {conditions};");

    // one template per grid in use, refined pins included
    let templates = templates_of(cells);
    for (slews, loads, name) in &templates {
        let _ = writeln!(out, "  lu_table_template ({name}) {{");
        let _ = writeln!(out, "    variable_1 : input_net_transition;");
        let _ = writeln!(out, "    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", list(loads));
        let _ = writeln!(out, "  }}");
        let _ = writeln!(out, "  power_lut_template ({}) {{", power_template_name(name));
        let _ = writeln!(out, "    variable_1 : input_transition_time;");
        let _ = writeln!(out, "    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", list(loads));
        let _ = writeln!(out, "  }}");
    }

    // driver waveform as the kit ships it
    let w = &h.driver_waveform;
    let _ = writeln!(out, "  lu_table_template (waveform_template_name) {{");
    let _ = writeln!(out, "    variable_1 : input_net_transition;");
    let _ = writeln!(out, "    variable_2 : normalized_voltage;");
    let _ = writeln!(out, "    index_1 (\"{}\");", list(&(0..w.slews.len()).map(|k| 1000.0 * k as f64).collect::<Vec<_>>()));
    let _ = writeln!(out, "    index_2 (\"{}\");", list(&(0..w.voltages.len()).map(|k| k as f64).collect::<Vec<_>>()));
    let _ = writeln!(out, "  }}");
    let _ = writeln!(out, "  input_voltage (default_VDD_VSS_input) {{");
    let _ = writeln!(out, "    vil : 0;\n    vih : {0};\n    vimin : 0;\n    vimax : {0};", number(corner.vdd));
    let _ = writeln!(out, "  }}");
    let _ = writeln!(out, "  output_voltage (default_VDD_VSS_output) {{");
    let _ = writeln!(out, "    vol : 0;\n    voh : {0};\n    vomin : 0;\n    vomax : {0};", number(corner.vdd));
    let _ = writeln!(out, "  }}");
    for name in [Some(&w.name_rise), Some(&w.name_fall), None] {
        let _ = writeln!(out, "  normalized_driver_waveform (waveform_template_name) {{");
        if let Some(name) = name {
            let _ = writeln!(out, "    driver_waveform_name : \"{name}\";");
        }
        let _ = writeln!(out, "    index_1 (\"{}\");", list(&w.slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", list(&w.voltages));
        let rows: Vec<String> = w.times.iter().map(|row| format!("\"{}\"", list(row))).collect();
        let _ = writeln!(out, "    values ( \\\n      {} \\\n    );", rows.join(", \\\n      "));
        let _ = writeln!(out, "  }}");
    }

    for cell in cells {
        write_cell(&mut out, cell, &templates, h);
    }
    let _ = writeln!(out, "}}");
    out
}

type Templates = Vec<(Vec<f64>, Vec<f64>, String)>;

fn templates_of(cells: &[CellModel]) -> Templates {
    let mut templates: Templates = Vec::new();
    let tables = cells.iter().flat_map(|cell| cell.arcs.iter()).flat_map(|arc| {
        arc.groups.iter().map(|group| &group.cell_rise).chain(arc.power.iter().map(|group| &group.rise_power))
    });
    for table in tables {
        if !templates.iter().any(|(s, l, _)| *s == table.index_1 && *l == table.index_2) {
            let name = template_name(table.index_1.len(), table.index_2.len(), templates.len() + 1);
            templates.push((table.index_1.clone(), table.index_2.clone(), name));
        }
    }
    templates
}

fn template_of<'a>(templates: &'a Templates, table: &Table) -> &'a str {
    templates.iter().find(|(s, l, _)| *s == table.index_1 && *l == table.index_2).map(|(_, _, name)| name.as_str()).expect("templates are made from every table")
}

fn write_table(out: &mut String, kind: &str, template: &str, table: &Table) {
    let _ = writeln!(out, "        {kind} ({template}) {{");
    let _ = writeln!(out, "          index_1 (\"{}\");", list(&table.index_1));
    let _ = writeln!(out, "          index_2 (\"{}\");", list(&table.index_2));
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row))).collect();
    let _ = writeln!(out, "          values ( \\\n            {} \\\n          );", rows.join(", \\\n            "));
    let _ = writeln!(out, "        }}");
}

fn write_group(out: &mut String, pin: &str, group: &TimingGroup, template: &str) {
    let _ = writeln!(out, "      timing () {{");
    let _ = writeln!(out, "        related_pin : \"{pin}\";");
    if let Some(sdf) = &group.sdf_cond {
        let _ = writeln!(out, "        sdf_cond : \"{sdf}\";");
    }
    let _ = writeln!(out, "        timing_sense : {};", group.sense.liberty());
    let _ = writeln!(out, "        timing_type : combinational;");
    if let Some(when) = &group.when {
        let _ = writeln!(out, "        when : \"{when}\";");
    }
    write_table(out, "cell_rise", template, &group.cell_rise);
    write_table(out, "rise_transition", template, &group.rise_transition);
    write_table(out, "cell_fall", template, &group.cell_fall);
    write_table(out, "fall_transition", template, &group.fall_transition);
    let _ = writeln!(out, "      }}");
}

fn write_power(out: &mut String, pin: &str, group: &PowerGroup, template: &str) {
    let template = power_template_name(template);
    let _ = writeln!(out, "      internal_power () {{");
    let _ = writeln!(out, "        related_pin : \"{pin}\";");
    if let Some(when) = &group.when {
        let _ = writeln!(out, "        when : \"{when}\";");
    }
    let _ = writeln!(out, "        related_pg_pin : VDD;");
    write_table(out, "rise_power", &template, &group.rise_power);
    write_table(out, "fall_power", &template, &group.fall_power);
    let _ = writeln!(out, "      }}");
}

fn write_cell(out: &mut String, cell: &CellModel, templates: &Templates, header: &Header) {
    let _ = writeln!(out, "  cell ({}) {{", cell.name);
    for note in &cell.timing_rungs {
        let _ = writeln!(out, "    /* solver: {note} */");
    }
    let _ = writeln!(out, "    area : {};", number(cell.area));
    for (pin, kind) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        let _ = writeln!(out, "    pg_pin ({pin}) {{\n      direction : input;\n      pg_type : {kind};\n      voltage_name : \"{pin}\";\n    }}");
    }
    for state in &cell.leakage {
        let _ = writeln!(out, "    leakage_power () {{");
        let _ = writeln!(out, "      /* solver: {} */", state.rung);
        let _ = writeln!(out, "      value : {};", number(state.power_pw));
        let _ = writeln!(out, "      when : \"{}\";", state.when);
        let _ = writeln!(out, "      related_pg_pin : VDD;");
        let _ = writeln!(out, "    }}");
    }
    if !cell.leakage.is_empty() {
        let mean = cell.leakage.iter().map(|s| s.power_pw).sum::<f64>() / cell.leakage.len() as f64;
        let _ = writeln!(out, "    leakage_power () {{\n      value : {};\n      related_pg_pin : VDD;\n    }}", number(mean));
    }
    for output in &cell.logic.outputs {
        let _ = writeln!(out, "    pin ({}) {{", output.name);
        let _ = writeln!(out, "      direction : output;");
        let _ = writeln!(out, "      function : \"{}\";", output.function);
        let _ = writeln!(out, "      power_down_function : \"(!VDD) + (VSS)\";");
        let _ = writeln!(out, "      related_ground_pin : VSS;");
        let _ = writeln!(out, "      related_power_pin : VDD;");
        let _ = writeln!(out, "      max_capacitance : {};", number(*cell.loads.last().unwrap()));
        let _ = writeln!(out, "      output_voltage : default_VDD_VSS_output;");
        for arc in cell.arcs.iter().filter(|arc| arc.output == output.name) {
            for group in &arc.groups {
                write_group(out, &arc.pin, group, template_of(templates, &group.cell_rise));
            }
        }
        for arc in cell.arcs.iter().filter(|arc| arc.output == output.name) {
            for group in &arc.power {
                write_power(out, &arc.pin, group, template_of(templates, &group.rise_power));
            }
        }
        let _ = writeln!(out, "    }}");
    }
    for input in &cell.logic.inputs {
        let _ = writeln!(out, "    pin ({input}) {{");
        let _ = writeln!(out, "      driver_waveform_fall : \"{}\";", header.driver_waveform.name_fall);
        let _ = writeln!(out, "      driver_waveform_rise : \"{}\";", header.driver_waveform.name_rise);
        let _ = writeln!(out, "      direction : input;");
        let _ = writeln!(out, "      related_ground_pin : VSS;");
        let _ = writeln!(out, "      related_power_pin : VDD;");
        let _ = writeln!(out, "      max_transition : {};", number(*cell.slews.last().unwrap()));
        if let Some(cap) = cell.capacitances.iter().find(|c| c.pin == *input) {
            let _ = writeln!(out, "      capacitance : {};", number(cap.rise.max(cap.fall)));
            let _ = writeln!(out, "      rise_capacitance : {};", number(cap.rise));
            let _ = writeln!(out, "      fall_capacitance : {};", number(cap.fall));
        }
        let _ = writeln!(out, "      input_voltage : default_VDD_VSS_input;");
        let _ = writeln!(out, "    }}");
    }
    let _ = writeln!(out, "  }}");
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::header::Process;

    #[test]
    fn power_group_keeps_rise_and_fall_apart() {
        let table = |value: f64| Table { index_1: vec![5.0, 10.0], index_2: vec![0.36, 0.72], values: vec![vec![value, value + 0.01], vec![value + 0.02, value + 0.03]] };
        let group = PowerGroup { when: Some("!B".into()), rise_power: table(0.5), fall_power: table(-0.25) };
        let mut out = String::new();
        write_power(&mut out, "A", &group, "delay_template_2x2_1");
        let rise = out.find("rise_power (energy_template_2x2_1)").expect("rise_power group");
        let fall = out.find("fall_power (energy_template_2x2_1)").expect("fall_power group");
        assert!(out[rise..fall].contains("\"0.5, 0.51\""), "{out}");
        assert!(out[fall..].contains("\"-0.25, -0.24\""), "{out}");
        assert!(out.contains("related_pin : \"A\";") && out.contains("when : \"!B\";") && out.contains("related_pg_pin : VDD;"));
        let plain = PowerGroup { when: None, ..group };
        let mut out = String::new();
        write_power(&mut out, "A", &plain, "delay_template_2x2_1");
        assert!(!out.contains("when"), "{out}");
    }

    #[test]
    fn numbers_and_condition_names() {
        assert_eq!(number(0.70), "0.7");
        assert_eq!(number(23.04), "23.04");
        assert_eq!(number(-0.0000001), "0");
        assert_eq!(number(1e-7), "0");
        let corner = |vdd, temp| Corner { name: "x".into(), process: Process::TT, vdd, temp, unlike_kit: None };
        assert_eq!(operating_conditions_name(&corner(0.7, 25.0)), "PVT_0P7V_25C");
        assert_eq!(operating_conditions_name(&corner(0.63, 100.0)), "PVT_0P63V_100C");
        assert_eq!(operating_conditions_name(&corner(0.7, -40.0)), "PVT_0P7V_M40C");
    }
}
