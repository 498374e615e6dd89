// ---------------------------------------------------------------------------
// liberty.rs  NLDM Liberty writer
// ---------------------------------------------------------------------------

use crate::arcs::TimingType;
use crate::kit::KitHeader;
use crate::model::{ArcModel, CellModel, InputModel, TableGroup, TableModel, Variable};
use anyhow::{bail, Context, Result};
use std::fmt::Write;

// Supply pins of every sky130_fd_sc_hd cell, with their pg_type
const PG_PINS: [(&str, &str); 4] = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")];

fn list(values: &[f64], scale: f64) -> String {
    values.iter().map(|v| format!("{:.10}", v / scale)).collect::<Vec<_>>().join(", ")
}

fn number(value: f64) -> String {
    format!("{:.10}", value)
}

// Templates of a cell, one for each set of index variables and values in order of first use; abc's
// Liberty reader asserts that a table's index has the length of its template's
struct Template {
    name: String,
    variables: (Variable, Option<Variable>),
    index_1: Vec<f64>,
    index_2: Vec<f64>,
}

impl Template {
    fn fits(&self, table: &TableModel) -> bool {
        self.variables == (table.variable_1, table.variable_2) && self.index_1 == table.table.index_1 && self.index_2 == table.table.index_2
    }
}

fn templates(cell: &CellModel) -> Vec<Template> {
    let mut out: Vec<Template> = Vec::new();
    for arc in &cell.arcs {
        for (_, table) in &arc.tables {
            if out.iter().any(|t| t.fits(table)) {
                continue;
            }
            let name = match out.len() {
                0 => format!("egwave_{}", cell.short_name()),
                n => format!("egwave_{}_{}", cell.short_name(), n + 1),
            };
            let variables = (table.variable_1, table.variable_2);
            out.push(Template { name, variables, index_1: table.table.index_1.clone(), index_2: table.table.index_2.clone() });
        }
    }
    out
}

fn write_table(out: &mut String, group: TableGroup, template: &str, table: &TableModel, header: &KitHeader) -> Result<()> {
    let scale_1 = table.variable_1.quantity().library_unit(header)?;
    let scale = table.unit.library_unit(header)?;
    let _ = writeln!(out, "                {} (\"{}\") {{", group.liberty(), template);
    let _ = writeln!(out, "                    index_1 (\"{}\");", list(&table.table.index_1, scale_1));
    match table.variable_2 {
        Some(variable) => {
            let _ = writeln!(out, "                    index_2 (\"{}\");", list(&table.table.index_2, variable.quantity().library_unit(header)?));
            let rows: Vec<String> = table.table.values.iter().map(|row| format!("\"{}\"", list(row, scale))).collect();
            let _ = writeln!(out, "                    values ({});", rows.join(", \\\n                        "));
        }
        None => {
            // One variable: the table's single column is written as Liberty's one row
            let column: Vec<f64> = table.table.values.iter().map(|row| row.first().copied()).collect::<Option<_>>().context("a table row is empty")?;
            if table.table.index_2.len() != 1 {
                bail!("a {} table of one variable has {} load points", group.liberty(), table.table.index_2.len());
            }
            let _ = writeln!(out, "                    values (\"{}\");", list(&column, scale));
        }
    }
    let _ = writeln!(out, "                }}");
    Ok(())
}

fn write_arc(out: &mut String, cell: &CellModel, arc: &ArcModel, templates: &[Template], header: &KitHeader, extra: &Extra) -> Result<()> {
    let _ = writeln!(out, "            timing () {{");
    let _ = writeln!(out, "                related_pin : \"{}\";", arc.related_pin);
    let _ = writeln!(out, "                timing_sense : \"{}\";", arc.sense.liberty());
    let _ = writeln!(out, "                timing_type : \"{}\";", arc.timing_type.liberty());
    if let Some(when) = &arc.when {
        let _ = writeln!(out, "                when : \"{}\";", when);
        let _ = writeln!(out, "                sdf_cond : \"{}\";", crate::arcs::sdf_cond(when)?);
    }
    for group in TableGroup::ALL {
        if let Some(table) = arc.table(group) {
            let Some(template) = templates.iter().find(|t| t.fits(table)) else {
                bail!("no template for the {} table of arc {}", group.liberty(), arc.related_pin);
            };
            let template = template.name.as_str();
            write_table(out, group, template, table, header)?;
        }
    }

    // A disabled output makes no transition, and OpenSTA warns on a disable arc without one
    if arc.timing_type == TimingType::ThreeStateDisable {
        for group in ["rise_transition", "fall_transition"] {
            let _ = writeln!(out, "                {} (\"scalar\") {{", group);
            let _ = writeln!(out, "                    values (\"{}\");", number(0.0));
            let _ = writeln!(out, "                }}");
        }
    }
    out.push_str(&extra(cell, arc)?);
    let _ = writeln!(out, "            }}");
    Ok(())
}

/// Text that a writer adds at the end of a timing group, after the tables
pub type Extra<'a> = dyn Fn(&CellModel, &ArcModel) -> Result<String> + 'a;

/// Text that a writer adds at the end of an input pin group
pub type PinExtra<'a> = dyn Fn(&CellModel, &InputModel) -> Result<String> + 'a;

/// The whole library text: the kit header's units, thresholds and conditions, then one group a cell
pub fn write_library(name: &str, header: &KitHeader, cells: &[CellModel]) -> Result<String> {
    let comment = format!("{}: written by egwave from ngspice runs of Magic-extracted netlists; do not edit", name);
    write_library_with(name, &comment, header, cells, "", &|_, _| Ok(String::new()), &|_, _| Ok(String::new()))
}

/// The library text with a comment of the writer's own, `defines` after the header's attributes,
/// `extra` at the end of every timing group and `pin_extra` at the end of every input pin group; the
/// sidecar writer adds its waveforms and receiver capacitances so
pub fn write_library_with(name: &str, comment: &str, header: &KitHeader, cells: &[CellModel], defines: &str, extra: &Extra, pin_extra: &PinExtra) -> Result<String> {
    let cap = header.capacitive_load_unit_farads;
    let mut out = String::new();
    let _ = writeln!(out, "/* {} */", comment);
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
    out.push_str(defines);

    // Templates
    let cell_templates: Vec<Vec<Template>> = cells.iter().map(templates).collect();
    for template in cell_templates.iter().flatten() {
        let _ = writeln!(out, "    lu_table_template (\"{}\") {{", template.name);
        let _ = writeln!(out, "        variable_1 : \"{}\";", template.variables.0.liberty());
        if let Some(variable) = template.variables.1 {
            let _ = writeln!(out, "        variable_2 : \"{}\";", variable.liberty());
        }
        let _ = writeln!(out, "        index_1 (\"{}\");", list(&template.index_1, template.variables.0.quantity().library_unit(header)?));
        if let Some(variable) = template.variables.1 {
            let _ = writeln!(out, "        index_2 (\"{}\");", list(&template.index_2, variable.quantity().library_unit(header)?));
        }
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
            out.push_str(&pin_extra(cell, input)?);
            let _ = writeln!(out, "        }}");
        }
        for output in &cell.outputs {
            let _ = writeln!(out, "        pin (\"{}\") {{", output.name);
            let _ = writeln!(out, "            direction : \"output\";");
            if let Some((rise, fall)) = output.capacitance {
                let _ = writeln!(out, "            capacitance : {};", number(0.5 * (rise + fall) / cap));
                let _ = writeln!(out, "            rise_capacitance : {};", number(rise / cap));
                let _ = writeln!(out, "            fall_capacitance : {};", number(fall / cap));
            }
            let _ = writeln!(out, "            function : \"{}\";", output.function);
            if let Some(condition) = &output.three_state {
                let _ = writeln!(out, "            three_state : \"{}\";", condition);
            }
            let _ = writeln!(out, "            max_capacitance : {};", number(output.max_capacitance / cap));
            let _ = writeln!(out, "            related_ground_pin : \"VGND\";");
            let _ = writeln!(out, "            related_power_pin : \"VPWR\";");
            for arc in cell.arcs.iter().filter(|a| a.output == output.name) {
                write_arc(&mut out, cell, arc, templates, header, extra)?;
            }
            let _ = writeln!(out, "        }}");
        }
        let _ = writeln!(out, "    }}");
    }
    let _ = writeln!(out, "}}");
    Ok(out)
}

/// A library text of this writer cut down to the named cells, in the order given. The header, every
/// template included, and each cell group are kept as written, so the cut reads as the whole does.
pub fn cut_cells(text: &str, cells: &[String]) -> Result<String> {
    // A cell group opens and closes at an indent of four spaces, as write_library_with writes it
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    let first = lines.iter().position(|l| l.starts_with("    cell (\"")).context("the library holds no cell group")?;
    let close = lines.iter().rposition(|l| !l.trim().is_empty()).context("the library text is empty")?;
    if lines[close].trim_end() != "}" {
        bail!("the library group does not close on the last line");
    }

    let mut out: String = lines[..first].concat();
    for (k, cell) in cells.iter().enumerate() {
        if cells[..k].contains(cell) {
            bail!("cell {} is named twice", cell);
        }
        let opening = format!("    cell (\"{}\") {{", cell);
        let starts: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.trim_end() == opening).map(|(n, _)| n).collect();
        let start = match starts.as_slice() {
            [] => bail!("the library holds no cell {}", cell),
            [start] => *start,
            _ => bail!("the library holds cell {} {} times", cell, starts.len()),
        };
        let end = lines[start..close].iter().position(|l| l.trim_end() == "    }").map(|n| start + n).with_context(|| format!("the group of cell {} does not close", cell))?;
        out.extend(lines[start..=end].iter().copied());
    }
    out.extend(lines[close..].iter().copied());
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::{Sense, TimingType};
    use crate::model::{InputModel, OutputModel, Quantity};
    use crate::table::Table2;
    use liberty_db::{DefaultCtx, Library};
    use std::path::Path;

    const SLEWS: [f64; 2] = [1e-11, 1e-10];
    const LOADS: [f64; 3] = [5e-16, 2e-15, 2e-14];

    // corners all differ, and rows differ from columns
    fn table(base: f64, unit: Quantity) -> TableModel {
        let values = vec![vec![base, base + 3e-12, base + 8e-12], vec![base + 7e-12, base + 20e-12, base + 45e-12]];
        TableModel {
            variable_1: Variable::InputNetTransition,
            variable_2: Some(Variable::TotalOutputNetCapacitance),
            unit,
            table: Table2::new(SLEWS.to_vec(), LOADS.to_vec(), values).unwrap(),
        }
    }

    fn cell(fall_transition_unit: Quantity) -> CellModel {
        CellModel {
            name: "sky130_fd_sc_hd__inv_1".into(),
            area: 3.7536,
            inputs: vec![InputModel { name: "A".into(), rise_capacitance: 2.0e-15, fall_capacitance: 2.4e-15, receiver: Vec::new() }],
            outputs: vec![OutputModel { name: "Y".into(), function: "!A".into(), three_state: None, capacitance: None, max_capacitance: 2e-14, max_capacitance_arc: "A".into() }],
            arcs: vec![ArcModel {
                related_pin: "A".into(),
                output: "Y".into(),
                sense: Sense::NegativeUnate,
                timing_type: TimingType::Combinational,
                states: Vec::new(),
                when: None,
                tables: vec![
                    (TableGroup::CellRise, table(1e-11, Quantity::Time)),
                    (TableGroup::CellFall, table(2e-11, Quantity::Time)),
                    (TableGroup::RiseTransition, table(3e-11, Quantity::Time)),
                    (TableGroup::FallTransition, table(4e-11, fall_transition_unit)),
                ],
                slowest_rise: vec![vec![0; 3]; 2],
                slowest_fall: vec![vec![0; 3]; 2],
                full_grid_states: vec![0],
                receiver: Vec::new(),
            }],
            points: Vec::new(),
        }
    }

    // receiver tables on the arc and the pin, which the Liberty leaves out
    fn with_receivers(mut model: CellModel) -> CellModel {
        use crate::model::{PinReceiver, Piece, ReceiverTable};
        let values = vec![vec![1.1e-15, -0.4e-15, 2.3e-15], vec![1.7e-15, 2.9e-15, 3.6e-15]];
        model.arcs[0].receiver = vec![ReceiverTable {
            input_edge: "rise".into(),
            piece: Piece::First,
            threshold_pct: 50.0,
            table: Table2::new(SLEWS.to_vec(), LOADS.to_vec(), values).unwrap(),
            states: vec![vec![0; 3]; 2],
        }];
        model.inputs[0].receiver = vec![PinReceiver {
            input_edge: "fall".into(),
            piece: Piece::FullSwing,
            threshold_pct: 100.0,
            load: 2e-15,
            slews: SLEWS.to_vec(),
            values: vec![-0.2e-15, 1.9e-15],
            arcs: vec!["A-Y-negative_unate".into(); 2],
        }];
        model
    }

    fn header() -> KitHeader {
        crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }

    fn close(read: f64, expected: f64) -> bool {
        (read - expected).abs() < 1e-9
    }

    #[test]
    fn liberty_db_reads_every_table_and_pin_in_library_units() {
        let header = header();

        // units of different size, so a capacitance table scaled by the time unit shows
        assert_eq!((header.time_unit_seconds, header.capacitive_load_unit_farads), (1e-9, 1e-12));

        let model = cell(Quantity::Capacitance);
        let text = write_library("egwave_tt_025C_1v80", &header, &[model.clone()]).unwrap();
        let library = Library::<DefaultCtx>::parse_lib(&text, None).unwrap();
        let cell = library.cell.iter().find(|c| c.name == model.name).expect("no cell");
        let pin = |name: &str| cell.pin.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no pin {name}"));

        // pins
        let input = &model.inputs[0];
        let pins = [
            (pin("A").capacitance, 0.5 * (input.rise_capacitance + input.fall_capacitance)),
            (pin("A").rise_capacitance, input.rise_capacitance),
            (pin("A").fall_capacitance, input.fall_capacitance),
            (pin("Y").max_capacitance, model.outputs[0].max_capacitance),
        ];
        for (read, expected) in pins {
            assert!(read.is_some_and(|read| close(read, expected / 1e-12)), "read {read:?}, expected {expected} F");
        }

        // tables
        assert_eq!(pin("Y").timing.len(), 1);
        let timing = pin("Y").timing.iter().next().unwrap();
        for (group, table) in &model.arcs[0].tables {
            let read = match group {
                TableGroup::CellRise => &timing.cell_rise,
                TableGroup::CellFall => &timing.cell_fall,
                TableGroup::RiseTransition => &timing.rise_transition,
                TableGroup::FallTransition => &timing.fall_transition,
            };
            let read = read.as_ref().unwrap_or_else(|| panic!("no {} table", group.liberty()));
            let scale = if table.unit == Quantity::Time { 1e-9 } else { 1e-12 };
            assert_eq!((read.index_1.len(), read.index_2.len(), read.values.len()), (2, 3, 6), "{}", group.liberty());
            let values = [
                (read.index_1[1], SLEWS[1] / 1e-9),
                (read.index_2[1], LOADS[1] / 1e-12),
                (read.values[1], table.table.values[0][1] / scale),
                (read.values[3], table.table.values[1][0] / scale),
            ];
            for (read, expected) in values {
                assert!(close(read, expected), "{}: read {read}, expected {expected}", group.liberty());
            }
        }
    }

    #[test]
    fn opensta_reads_the_library_and_looks_up_the_written_delays() {
        let model = cell(Quantity::Time);
        let directory = tempfile::tempdir().unwrap();
        let text = write_library("egwave_tt_025C_1v80", &header(), &[model.clone()]).unwrap();
        std::fs::write(directory.path().join("cell.lib"), text).unwrap();
        let netlist = format!("module top (a, y);\n  input a;\n  output y;\n  {} u1 (.A(a), .Y(y));\nendmodule\n", model.name);
        std::fs::write(directory.path().join("top.v"), netlist).unwrap();

        // Y has no pin capacitance, so the port load is the whole net load
        let entries = [(0, 1), (1, 2)];
        let mut script = String::from("read_liberty cell.lib\nread_verilog top.v\nlink_design top\n");
        for (i, j) in entries {
            script += &format!("set_input_transition {} [get_ports a]\n", number(SLEWS[i] / 1e-9));
            script += &format!("set_load {} [get_ports y]\n", number(LOADS[j] / 1e-12));
            script += "puts \"== entry\"\nreport_dcalc -from u1/A -to u1/Y -digits 6\n";
        }
        let report = crate::sta::run_script(directory.path(), &script).unwrap_or_else(|e| panic!("{:#}", e));

        // one report an entry
        let reports: Vec<&str> = report.split("== entry\n").skip(1).collect();
        assert_eq!(reports.len(), entries.len(), "{report}");
        let arc = &model.arcs[0];
        let fall = &arc.table(TableGroup::CellFall).unwrap().table.values;
        let rise = &arc.table(TableGroup::CellRise).unwrap().table.values;
        for (report, (i, j)) in reports.iter().zip(entries) {
            let delay = |edges| crate::sta::dcalc_delay(report, edges).unwrap();
            assert!((delay("A ^ -> Y v") - fall[i][j] / 1e-9).abs() < 2e-6, "{report}");
            assert!((delay("A v -> Y ^") - rise[i][j] / 1e-9).abs() < 2e-6, "{report}");
        }
    }

    #[test]
    fn every_table_has_the_index_of_its_template() {
        // a second arc on a load index of another length, as a second output of a cell has
        let mut model = cell(Quantity::Time);
        let mut other = model.arcs[0].clone();
        other.related_pin = "B".into();
        for (_, table) in other.tables.iter_mut() {
            let values = table.table.values.iter().map(|row| row[..2].to_vec()).collect();
            table.table = Table2::new(SLEWS.to_vec(), LOADS[..2].to_vec(), values).unwrap();
        }
        model.arcs.push(other);
        let text = write_library("egwave_tt_025C_1v80", &header(), &[model]).unwrap();

        let count = |line: &str| line.split(',').count();
        let mut templates = std::collections::BTreeMap::new();
        for group in text.split("lu_table_template (\"").skip(1) {
            let name = group.split('"').next().unwrap().to_string();
            let index_2 = group.lines().find(|l| l.trim().starts_with("index_2")).unwrap();
            templates.insert(name, count(index_2));
        }
        assert_eq!(templates.len(), 2, "{text}");
        let mut checked = 0;
        for group in text.split("cell_rise (\"").skip(1) {
            let name = group.split('"').next().unwrap();
            let index_2 = group.lines().find(|l| l.trim().starts_with("index_2")).unwrap();
            assert_eq!(templates[name], count(index_2), "{name}");
            checked += 1;
        }
        assert_eq!(checked, 2);
    }

    #[test]
    fn a_supply_missing_from_the_header_fails_the_write() {
        let mut header = header();
        header.voltage_map.retain(|(supply, _)| supply != "VPB");
        let error = write_library("egwave_tt_025C_1v80", &header, &[cell(Quantity::Time)]).unwrap_err().to_string();
        assert!(error.contains("voltage_map for VPB"), "{error}");
    }

    #[test]
    fn the_liberty_text_is_the_one_before_the_sidecar_hooks() {
        // the case file was written before the hooks at the end of a pin group, from a model with receiver
        // tables on its arc and its input pin
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/inv_1.lib");
        let expected = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let model = with_receivers(cell(Quantity::Time));
        assert!(!model.arcs[0].receiver.is_empty() && !model.inputs[0].receiver.is_empty());
        let text = write_library("egwave_tt_025C_1v80", &header(), &[model]).unwrap();
        if let Some(k) = text.lines().zip(expected.lines()).position(|(a, b)| a != b) {
            panic!("line {} differs:\n  written {:?}\n  case    {:?}", k + 1, text.lines().nth(k), expected.lines().nth(k));
        }
        assert_eq!(text, expected);
    }

    // two cells on templates of their own, the second on a shorter load index
    fn two_cells() -> Vec<CellModel> {
        let first = cell(Quantity::Time);
        let mut second = cell(Quantity::Time);
        second.name = "sky130_fd_sc_hd__inv_2".into();
        for (_, table) in second.arcs[0].tables.iter_mut() {
            let values = table.table.values.iter().map(|row| row[..2].to_vec()).collect();
            table.table = Table2::new(SLEWS.to_vec(), LOADS[..2].to_vec(), values).unwrap();
        }
        vec![first, second]
    }

    #[test]
    fn a_cut_keeps_the_header_and_the_named_cell_groups_as_written() {
        let models = two_cells();
        let text = write_library("egwave_tt_025C_1v80", &header(), &models).unwrap();
        let first = text.find("    cell (\"sky130_fd_sc_hd__inv_1\")").unwrap();
        let second = text.find("    cell (\"sky130_fd_sc_hd__inv_2\")").unwrap();
        assert!(first < second);

        // the header keeps the templates of both cells
        let cut = cut_cells(&text, &[models[1].name.clone()]).unwrap();
        let head = &text[..first];
        assert!(head.contains("lu_table_template (\"egwave_inv_1\")") && head.contains("lu_table_template (\"egwave_inv_2\")"));
        assert_eq!(cut, format!("{}{}", head, &text[second..]));

        // liberty-db reads the one cell with its shorter tables
        let library = Library::<DefaultCtx>::parse_lib(&cut, None).unwrap();
        assert_eq!(library.cell.len(), 1);
        let read = library.cell.iter().next().unwrap();
        assert_eq!(read.name, "sky130_fd_sc_hd__inv_2");
        let output = read.pin.iter().find(|p| p.name == "Y").expect("no pin Y");
        let timing = output.timing.iter().next().expect("no timing group");
        assert_eq!(timing.cell_rise.as_ref().map(|t| t.index_2.len()), Some(2));

        // both cells in the order asked
        let names = [models[1].name.clone(), models[0].name.clone()];
        let both = cut_cells(&text, &names).unwrap();
        assert!(both.find("sky130_fd_sc_hd__inv_2\") {").unwrap() < both.find("sky130_fd_sc_hd__inv_1\") {").unwrap());
        assert_eq!(Library::<DefaultCtx>::parse_lib(&both, None).unwrap().cell.len(), 2);
    }

    #[test]
    fn a_cut_fails_on_a_cell_that_is_missing_or_named_twice() {
        let models = two_cells();
        let text = write_library("egwave_tt_025C_1v80", &header(), &models).unwrap();
        let missing = ["sky130_fd_sc_hd__inv_1".to_string(), "sky130_fd_sc_hd__nand3_1".to_string()];
        let error = cut_cells(&text, &missing).unwrap_err().to_string();
        assert!(error.contains("no cell sky130_fd_sc_hd__nand3_1"), "{error}");
        let twice = [models[0].name.clone(), models[0].name.clone()];
        assert!(cut_cells(&text, &twice).unwrap_err().to_string().contains("named twice"));
        let open = text.trim_end().trim_end_matches('}');
        assert!(cut_cells(open, &[models[0].name.clone()]).is_err());
    }

    #[test]
    fn arcs_use_liberty_names() {
        let text = write_library("egwave_tt_025C_1v80", &header(), &[cell(Quantity::Time)]).unwrap();
        let timing = text.split("timing () {\n").nth(1).expect("no timing group");
        for line in ["related_pin : \"A\";", "timing_sense : \"negative_unate\";", "timing_type : \"combinational\";"] {
            assert!(timing.lines().any(|l| l.trim() == line), "no `{line}` in:\n{timing}");
        }
        assert!(!timing.contains("when"));

        // a conditional arc keeps when in Liberty syntax and gives sdf_cond in SDF syntax
        let mut conditional = cell(Quantity::Time);
        conditional.arcs[0].when = Some("B1&!C1&D1".into());
        let text = write_library("egwave_tt_025C_1v80", &header(), &[conditional]).unwrap();
        assert!(text.contains("when : \"B1&!C1&D1\";"));
        assert!(text.contains("sdf_cond : \"B1 == 1'b1 && C1 == 1'b0 && D1 == 1'b1\";"));
        let mut garbled = cell(Quantity::Time);
        garbled.arcs[0].when = Some("B1|C1".into());
        assert!(write_library("egwave_tt_025C_1v80", &header(), &[garbled]).is_err());
    }
}
