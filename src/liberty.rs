// ---------------------------------------------------------------------------
// liberty.rs  NLDM Liberty writer
// ---------------------------------------------------------------------------

use crate::flow::{ArcModel, CellModel};
use crate::kit::KitHeader;
use crate::table::Table2;
use std::fmt::Write;

// Supply pins of every sky130_fd_sc_hd cell, with their pg_type
const PG_PINS: [(&str, &str); 4] = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")];

fn list(values: &[f64], scale: f64) -> String {
    values.iter().map(|v| format!("{:.10}", v / scale)).collect::<Vec<_>>().join(", ")
}

fn number(value: f64) -> String {
    format!("{:.10}", value)
}

fn template_name(cell: &CellModel) -> String {
    format!("egwave_{}", cell.name.rsplit("__").next().unwrap_or(&cell.name))
}

fn write_table(out: &mut String, group: &str, template: &str, table: &Table2, header: &KitHeader) {
    let time = header.time_unit_seconds;
    let cap = header.capacitive_load_unit_farads;
    let _ = writeln!(out, "                {} (\"{}\") {{", group, template);
    let _ = writeln!(out, "                    index_1 (\"{}\");", list(&table.index_1, time));
    let _ = writeln!(out, "                    index_2 (\"{}\");", list(&table.index_2, cap));
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row, time))).collect();
    let _ = writeln!(out, "                    values ({});", rows.join(", \\\n                        "));
    let _ = writeln!(out, "                }}");
}

fn write_arc(out: &mut String, arc: &ArcModel, template: &str, header: &KitHeader) {
    let _ = writeln!(out, "            timing () {{");
    let _ = writeln!(out, "                related_pin : \"{}\";", arc.related_pin);
    let _ = writeln!(out, "                timing_sense : \"{}\";", arc.sense.liberty());
    let _ = writeln!(out, "                timing_type : \"{}\";", arc.timing_type.liberty());
    if let Some(when) = &arc.when {
        let _ = writeln!(out, "                when : \"{}\";", when);
        let _ = writeln!(out, "                sdf_cond : \"{}\";", when);
    }
    write_table(out, "cell_fall", template, &arc.cell_fall, header);
    write_table(out, "cell_rise", template, &arc.cell_rise, header);
    write_table(out, "fall_transition", template, &arc.fall_transition, header);
    write_table(out, "rise_transition", template, &arc.rise_transition, header);
    let _ = writeln!(out, "            }}");
}

/// The whole library text: the kit header's units, thresholds and conditions, then one group a cell
pub fn write_library(name: &str, header: &KitHeader, cells: &[CellModel]) -> String {
    let time = header.time_unit_seconds;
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
        if let Some((_, volts)) = header.voltage_map.iter().find(|(n, _)| n == pin) {
            let _ = writeln!(out, "    voltage_map (\"{}\", {});", pin, number(*volts));
        }
    }

    // Templates, one a cell
    for cell in cells {
        let _ = writeln!(out, "    lu_table_template (\"{}\") {{", template_name(cell));
        let _ = writeln!(out, "        variable_1 : \"input_net_transition\";");
        let _ = writeln!(out, "        variable_2 : \"total_output_net_capacitance\";");
        let _ = writeln!(out, "        index_1 (\"{}\");", list(&cell.slew_index, time));
        let _ = writeln!(out, "        index_2 (\"{}\");", list(&cell.load_index, cap));
        let _ = writeln!(out, "    }}");
    }

    // Cells
    for cell in cells {
        let template = template_name(cell);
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
                write_arc(&mut out, arc, &template, header);
            }
            let _ = writeln!(out, "        }}");
        }
        let _ = writeln!(out, "    }}");
    }
    let _ = writeln!(out, "}}");
    out
}
