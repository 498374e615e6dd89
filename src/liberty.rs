// ---------------------------------------------------------------------------
// liberty.rs  NLDM Liberty writer
// ---------------------------------------------------------------------------

use crate::kit::KitHeader;
use crate::model::{ArcModel, CellModel, TableGroup, TableModel, Variable};
use anyhow::{bail, Result};
use std::fmt::Write;

// Supply pins of every sky130_fd_sc_hd cell, with their pg_type
const PG_PINS: [(&str, &str); 4] = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")];

fn list(values: &[f64], scale: f64) -> String {
    values.iter().map(|v| format!("{:.10}", v / scale)).collect::<Vec<_>>().join(", ")
}

fn number(value: f64) -> String {
    format!("{:.10}", value)
}

// Templates of a cell, one for each pair of index variables in order of first use
struct Template {
    name: String,
    variables: (Variable, Variable),
    index_1: Vec<f64>,
    index_2: Vec<f64>,
}

fn templates(cell: &CellModel) -> Vec<Template> {
    let mut out: Vec<Template> = Vec::new();
    for arc in &cell.arcs {
        for (_, table) in &arc.tables {
            let variables = (table.variable_1, table.variable_2);
            if out.iter().any(|t| t.variables == variables) {
                continue;
            }
            let name = match out.len() {
                0 => format!("egwave_{}", cell.short_name()),
                n => format!("egwave_{}_{}", cell.short_name(), n + 1),
            };
            out.push(Template { name, variables, index_1: table.table.index_1.clone(), index_2: table.table.index_2.clone() });
        }
    }
    out
}

fn write_table(out: &mut String, group: TableGroup, template: &str, table: &TableModel, header: &KitHeader) -> Result<()> {
    let scale_1 = table.variable_1.quantity().library_unit(header)?;
    let scale_2 = table.variable_2.quantity().library_unit(header)?;
    let scale = table.unit.library_unit(header)?;
    let _ = writeln!(out, "                {} (\"{}\") {{", group.liberty(), template);
    let _ = writeln!(out, "                    index_1 (\"{}\");", list(&table.table.index_1, scale_1));
    let _ = writeln!(out, "                    index_2 (\"{}\");", list(&table.table.index_2, scale_2));
    let rows: Vec<String> = table.table.values.iter().map(|row| format!("\"{}\"", list(row, scale))).collect();
    let _ = writeln!(out, "                    values ({});", rows.join(", \\\n                        "));
    let _ = writeln!(out, "                }}");
    Ok(())
}

fn write_arc(out: &mut String, arc: &ArcModel, templates: &[Template], header: &KitHeader) -> Result<()> {
    let _ = writeln!(out, "            timing () {{");
    let _ = writeln!(out, "                related_pin : \"{}\";", arc.related_pin);
    let _ = writeln!(out, "                timing_sense : \"{}\";", arc.sense.liberty());
    let _ = writeln!(out, "                timing_type : \"{}\";", arc.timing_type.liberty());
    if let Some(when) = &arc.when {
        let _ = writeln!(out, "                when : \"{}\";", when);
        let _ = writeln!(out, "                sdf_cond : \"{}\";", when);
    }
    for group in TableGroup::ALL {
        if let Some(table) = arc.table(group) {
            let variables = (table.variable_1, table.variable_2);
            let Some(template) = templates.iter().find(|t| t.variables == variables) else {
                bail!("no template for the {} table of arc {}", group.liberty(), arc.related_pin);
            };
            let template = template.name.as_str();
            write_table(out, group, template, table, header)?;
        }
    }
    let _ = writeln!(out, "            }}");
    Ok(())
}

/// The whole library text: the kit header's units, thresholds and conditions, then one group a cell
pub fn write_library(name: &str, header: &KitHeader, cells: &[CellModel]) -> Result<String> {
    let cap = header.capacitive_load_unit_farads;
    let mut out = String::new();
    let _ = writeln!(out, "/* {}: written by egwave from ngspice runs of Magic-extracted netlists; do not edit */", name);
    let _ = writeln!(out, "library (\"{}\") {{", name);
    let _ = writeln!(out, "    technology (\"cmos\");");
    let _ = writeln!(out, "    delay_model : \"{}\";", header.delay_model);
    let _ = writeln!(out, "    time_unit : \"{}\";", header.time_unit);
    let _ = writeln!(out, "    voltage_unit : \"{}\";", header.voltage_unit);
    let _ = writeln!(out, "    current_unit : \"{}\";", header.current_unit);
    let _ = writeln!(out, "    leakage_power_unit : \"{}\";", header.leakage_power_unit);
    let _ = writeln!(out, "    pulling_resistance_unit : \"{}\";", header.pulling_resistance_unit);
    let _ = writeln!(out, "    capacitive_load_unit ({}, \"{}\");", number(header.capacitive_load_unit.0), header.capacitive_load_unit.1);
    let attributes = [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("default_max_transition", header.default_max_transition),
        ("nom_process", header.nom_process),
        ("nom_voltage", header.nom_voltage),
        ("nom_temperature", header.nom_temperature),
    ];
    for (key, value) in attributes {
        let _ = writeln!(out, "    {} : {};", key, number(value));
    }
    let oc = &header.operating_conditions;
    let _ = writeln!(out, "    operating_conditions (\"{}\") {{", oc.name);
    let _ = writeln!(out, "        process : {};", number(oc.process));
    let _ = writeln!(out, "        voltage : {};", number(oc.voltage));
    let _ = writeln!(out, "        temperature : {};", number(oc.temperature));
    let _ = writeln!(out, "        tree_type : \"{}\";", oc.tree_type);
    let _ = writeln!(out, "    }}");
    let _ = writeln!(out, "    default_operating_conditions : \"{}\";", header.default_operating_conditions);
    for (pin, _) in PG_PINS {
        match header.supply(pin) {
            Some(volts) => {
                let _ = writeln!(out, "    voltage_map (\"{}\", {});", pin, number(volts));
            }
            None => bail!("the kit header has no voltage_map for {}, which every cell's pg_pin names", pin),
        }
    }

    // Templates
    let cell_templates: Vec<Vec<Template>> = cells.iter().map(templates).collect();
    for template in cell_templates.iter().flatten() {
        let _ = writeln!(out, "    lu_table_template (\"{}\") {{", template.name);
        let _ = writeln!(out, "        variable_1 : \"{}\";", template.variables.0.liberty());
        let _ = writeln!(out, "        variable_2 : \"{}\";", template.variables.1.liberty());
        let _ = writeln!(out, "        index_1 (\"{}\");", list(&template.index_1, template.variables.0.quantity().library_unit(header)?));
        let _ = writeln!(out, "        index_2 (\"{}\");", list(&template.index_2, template.variables.1.quantity().library_unit(header)?));
        let _ = writeln!(out, "    }}");
    }

    // Cells
    for (cell, templates) in cells.iter().zip(&cell_templates) {
        let _ = writeln!(out, "    cell (\"{}\") {{", cell.name);
        let _ = writeln!(out, "        area : {};", number(cell.area));
        for (pin, kind) in PG_PINS {
            let _ = writeln!(out, "        pg_pin (\"{}\") {{", pin);
            let _ = writeln!(out, "            pg_type : \"{}\";", kind);
            let _ = writeln!(out, "            voltage_name : \"{}\";", pin);
            let _ = writeln!(out, "        }}");
        }
        for input in &cell.inputs {
            let rise = input.rise_capacitance / cap;
            let fall = input.fall_capacitance / cap;
            let _ = writeln!(out, "        pin (\"{}\") {{", input.name);
            let _ = writeln!(out, "            direction : \"input\";");
            let _ = writeln!(out, "            capacitance : {};", number(0.5 * (rise + fall)));
            let _ = writeln!(out, "            rise_capacitance : {};", number(rise));
            let _ = writeln!(out, "            fall_capacitance : {};", number(fall));
            let _ = writeln!(out, "            related_ground_pin : \"VGND\";");
            let _ = writeln!(out, "            related_power_pin : \"VPWR\";");
            let _ = writeln!(out, "        }}");
        }
        for output in &cell.outputs {
            let _ = writeln!(out, "        pin (\"{}\") {{", output.name);
            let _ = writeln!(out, "            direction : \"output\";");
            let _ = writeln!(out, "            function : \"{}\";", output.function);
            let _ = writeln!(out, "            max_capacitance : {};", number(output.max_capacitance / cap));
            let _ = writeln!(out, "            related_ground_pin : \"VGND\";");
            let _ = writeln!(out, "            related_power_pin : \"VPWR\";");
            for arc in cell.arcs.iter().filter(|a| a.output == output.name) {
                write_arc(&mut out, arc, templates, header)?;
            }
            let _ = writeln!(out, "        }}");
        }
        let _ = writeln!(out, "    }}");
    }
    let _ = writeln!(out, "}}");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::{Sense, TimingType};
    use crate::model::{InputModel, OutputModel};
    use crate::table::Table2;
    use std::path::Path;

    fn table(base: f64) -> TableModel {
        // corners all differ, and rows differ from columns
        TableModel {
            variable_1: Variable::InputNetTransition,
            variable_2: Variable::TotalOutputNetCapacitance,
            unit: crate::model::Quantity::Time,
            table: Table2::new(vec![1e-11, 1e-10], vec![5e-16, 2e-14], vec![vec![base, base + 3e-12], vec![base + 7e-12, base + 20e-12]]).unwrap(),
        }
    }

    fn cell() -> CellModel {
        CellModel {
            name: "sky130_fd_sc_hd__nand2_1".into(),
            area: 3.7536,
            inputs: vec![InputModel { name: "A".into(), rise_capacitance: 2.0e-15, fall_capacitance: 2.4e-15 }],
            outputs: vec![OutputModel { name: "Y".into(), function: "!(A&B)".into(), max_capacitance: 2e-14, max_capacitance_arc: "A".into() }],
            arcs: vec![ArcModel {
                related_pin: "A".into(),
                output: "Y".into(),
                sense: Sense::NegativeUnate,
                timing_type: TimingType::Combinational,
                states: vec!["B=1".into()],
                when: None,
                tables: vec![
                    (TableGroup::CellRise, table(1e-11)),
                    (TableGroup::CellFall, table(2e-11)),
                    (TableGroup::RiseTransition, table(3e-11)),
                    (TableGroup::FallTransition, table(4e-11)),
                ],
                slowest_rise: vec![vec![0; 2]; 2],
                slowest_fall: vec![vec![0; 2]; 2],
            }],
            points: Vec::new(),
        }
    }

    fn header() -> KitHeader {
        crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }

    fn group<'a>(text: &'a str, name: &str) -> &'a str {
        let start = text.find(&format!("{} (", name)).unwrap_or_else(|| panic!("no {} group", name));
        let end = start + text[start..].find('}').unwrap();
        &text[start..end]
    }

    #[test]
    fn tables_are_written_in_library_units_under_their_own_names() {
        let text = write_library("egwave_tt_025C_1v80", &header(), &[cell()]).unwrap();
        let rise = group(&text, "cell_rise");
        assert!(rise.contains("index_1 (\"0.0100000000, 0.1000000000\")"));
        assert!(rise.contains("index_2 (\"0.0005000000, 0.0200000000\")"));
        assert!(rise.contains("values (\"0.0100000000, 0.0130000000\", \\\n"));
        assert!(rise.contains("\"0.0170000000, 0.0300000000\""));
        assert!(group(&text, "cell_fall").contains("\"0.0200000000, 0.0230000000\""));
        assert!(group(&text, "rise_transition").contains("\"0.0300000000, 0.0330000000\""));
        assert!(group(&text, "fall_transition").contains("\"0.0400000000, 0.0430000000\""));
        assert!(text.contains("timing_sense : \"negative_unate\";"));
    }

    #[test]
    fn pins_carry_capacitance_from_charge_and_max_capacitance() {
        let text = write_library("egwave_tt_025C_1v80", &header(), &[cell()]).unwrap();
        assert!(text.contains("rise_capacitance : 0.0020000000;"));
        assert!(text.contains("fall_capacitance : 0.0024000000;"));
        assert!(text.contains("            capacitance : 0.0022000000;"));
        assert!(text.contains("max_capacitance : 0.0200000000;"));
        assert!(text.contains("area : 3.7536000000;"));
        assert!(text.contains("function : \"!(A&B)\";"));
    }

    #[test]
    fn header_is_copied_as_read() {
        let h = header();
        let text = write_library("egwave_tt_025C_1v80", &h, &[]).unwrap();
        assert!(text.contains(&format!("time_unit : \"{}\";", h.time_unit)));
        assert!(text.contains("slew_lower_threshold_pct_rise : 20.0000000000;"));
        assert!(text.contains("slew_upper_threshold_pct_fall : 80.0000000000;"));
        assert!(text.contains("input_threshold_pct_rise : 50.0000000000;"));
        assert!(text.contains(&format!("operating_conditions (\"{}\")", h.operating_conditions.name)));
        assert_eq!(text.matches('{').count(), text.matches('}').count());
    }
}
