// ---------------------------------------------------------------------------
// tables.rs  datasheet function, pin and timing tables
// ---------------------------------------------------------------------------

use super::Sheet;
use crate::arcs::{self, TimingType};
use crate::config::Cell;
use crate::index::TableMiss;
use crate::model::{ArcModel, CellModel, TableGroup};
use crate::verilog;
use anyhow::{ensure, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// A Markdown table from a header row and body rows
pub fn markdown(header: &[&str], rows: &[Vec<String>]) -> String {
    let mut out = format!("| {} |\n|{}|\n", header.join(" | "), vec!["---"; header.len()].join("|"));
    for row in rows {
        let _ = writeln!(out, "| {} |", row.join(" | "));
    }
    out
}

// ---------------------------------------------------------------------------
// Truth table
// ---------------------------------------------------------------------------

/// Every input vector in binary order with each output's level, or Z where its three_state
/// condition holds
pub fn truth_table(cell: &Cell) -> Result<(Vec<String>, Vec<Vec<String>>)> {
    ensure!(cell.inputs.len() <= 8, "{} has {} inputs, too many for a truth table", cell.name, cell.inputs.len());
    let mut outputs = Vec::new();
    for output in &cell.outputs {
        let function = arcs::parse(&output.function).with_context(|| format!("{} {} function", cell.name, output.name))?;
        let three_state = output.three_state.as_deref().map(arcs::parse).transpose().with_context(|| format!("{} {} three_state", cell.name, output.name))?;
        outputs.push((output.name.clone(), function, three_state));
    }
    let header: Vec<String> = cell.inputs.iter().chain(cell.outputs.iter().map(|o| &o.name)).cloned().collect();
    let mut rows = Vec::new();
    let n = cell.inputs.len();
    for vector in 0..(1usize << n) {
        let levels: BTreeMap<String, bool> = cell.inputs.iter().enumerate().map(|(k, pin)| (pin.clone(), vector >> (n - 1 - k) & 1 == 1)).collect();
        let mut row: Vec<String> = cell.inputs.iter().map(|pin| (levels[pin] as u8).to_string()).collect();
        for (_, function, three_state) in &outputs {
            let off = match three_state {
                Some(condition) => condition.eval(&levels)?,
                None => false,
            };
            row.push(if off { "Z".into() } else { (function.eval(&levels)? as u8).to_string() });
        }
        rows.push(row);
    }
    Ok((header, rows))
}

// ---------------------------------------------------------------------------
// Section 1
// ---------------------------------------------------------------------------

pub fn function_and_pins(sheet: &mut Sheet, cell: &Cell, model: &CellModel) -> Result<String> {
    let mut text = String::new();
    let functions: Vec<String> = cell
        .outputs
        .iter()
        .map(|o| match &o.three_state {
            Some(condition) => format!("{} = {}, with {} at high impedance while {} is true", o.name, o.function, o.name, condition),
            None => format!("{} = {}", o.name, o.function),
        })
        .collect();
    let _ = writeln!(
        text,
        "In Liberty syntax the cell's function is {}. It is characterised at {} ({:.2} V, {} C), and its area is {:.4} um2.\n",
        functions.join(", and "),
        sheet.corner.name,
        sheet.corner.vdd,
        sheet.corner.temp,
        model.area
    );

    let (header, rows) = truth_table(cell)?;
    let table = sheet.table("gives the truth table from the function in config/cells.toml; Z marks a driver that is off");
    let header: Vec<&str> = header.iter().map(String::as_str).collect();
    let _ = writeln!(text, "{}\n{}", table, markdown(&header, &rows));

    let mut pins = Vec::new();
    for input in &model.inputs {
        pins.push(vec![input.name.clone(), "input".into(), femto(input.rise_capacitance), femto(input.fall_capacitance), "-".into(), "-".into()]);
    }
    for output in &model.outputs {
        let off = match output.capacitance {
            Some((rise, fall)) => format!("{} / {}", femto(rise), femto(fall)),
            None => "-".into(),
        };
        let direction = if output.three_state.is_some() { "output, three-state" } else { "output" };
        pins.push(vec![output.name.clone(), direction.into(), "-".into(), "-".into(), off, format!("{:.2}", output.max_capacitance / FF)]);
    }
    let table = sheet.table("lists the pins. Input capacitance is the charge drawn from the start of the input ramp to the input's threshold crossing over the voltage moved. A three-state output's capacitance is taken with its driver off, rising and falling, and its load index holds it");
    let _ = writeln!(text, "{}\n{}", table, markdown(&["Pin", "Direction", "rise_capacitance (fF)", "fall_capacitance (fF)", "Driver off, rise / fall (fF)", "max_capacitance (fF)"], &pins));
    Ok(text)
}

fn femto(value: f64) -> String {
    format!("{:.4}", value / FF)
}

// ---------------------------------------------------------------------------
// Section 2
// ---------------------------------------------------------------------------

/// An arc's place in the datasheet: related pin, output, sense, timing type and `when`
pub fn arc_name(arc: &ArcModel) -> String {
    let mut name = format!("{} to {}, {}, {}", arc.related_pin, arc.output, arc.sense.liberty(), arc.timing_type.liberty());
    if let Some(when) = &arc.when {
        let _ = write!(name, ", when {}", when);
    }
    name
}

/// The delay and slew groups of one output edge
pub fn edge_groups(edge: &str) -> (TableGroup, TableGroup) {
    match edge {
        "rise" => (TableGroup::CellRise, TableGroup::RiseTransition),
        _ => (TableGroup::CellFall, TableGroup::FallTransition),
    }
}

/// Values at the specify point and at the four corners of a table: (fastest slew, lightest load),
/// (fastest, heaviest), (slowest, lightest), (slowest, heaviest); a table of slew alone has its two
/// corners in the lightest-load places
pub fn table_figures(cell: &CellModel, arc: &ArcModel, group: TableGroup) -> Result<Vec<Option<f64>>> {
    let table = &arc.table(group).with_context(|| format!("{} {} has no {}", cell.name, arc.key(), group.liberty()))?.table;
    let mut values = vec![Some(verilog::specify_delay(cell, arc, group)?)];
    let (m, n) = (table.values.len() - 1, table.values[0].len() - 1);
    if n == 0 {
        values.extend([Some(table.values[0][0]), None, Some(table.values[m][0]), None]);
    } else {
        values.extend([table.values[0][0], table.values[0][n], table.values[m][0], table.values[m][n]].map(Some));
    }
    Ok(values)
}

/// Output edges of an arc in the Liberty: both for every arc, since a three_state_disable arc holds
/// cell_rise and cell_fall too
const EDGES: [&str; 2] = ["rise", "fall"];

pub fn timing(sheet: &mut Sheet, library: &CellModel, left_out: &[TableMiss], playback_failed: &[String], solver_failed: &[String]) -> Result<String> {
    let mut text = String::new();
    let mut rows = Vec::new();
    let mut ranges = Vec::new();
    for arc in &library.arcs {
        for edge in EDGES {
            let (delay_group, slew_group) = edge_groups(edge);
            let delays = table_figures(library, arc, delay_group)?;
            let slews = if arc.timing_type == TimingType::ThreeStateDisable { None } else { Some(table_figures(library, arc, slew_group)?) };
            let label = match (arc.timing_type, edge) {
                (TimingType::ThreeStateDisable, "rise") => "0 to Z".to_string(),
                (TimingType::ThreeStateDisable, _) => "1 to Z".to_string(),
                _ => edge.to_string(),
            };
            let mut row = vec![arc_name(arc), label];
            for k in 0..5 {
                let cell = match (delays[k], slews.as_ref().and_then(|s| s[k])) {
                    (Some(d), Some(s)) => format!("{:.2} / {:.2}", d / PS, s / PS),
                    (Some(d), None) => format!("{:.2} / -", d / PS),
                    (None, _) => "-".into(),
                };
                row.push(cell);
            }
            rows.push(row);
        }
        let table = &arc.table(TableGroup::CellRise).with_context(|| format!("{} {} has no cell_rise", library.name, arc.key()))?.table;
        let (slew, load) = verilog::specify_point(library, arc, TableGroup::CellRise)?;
        let (_, load_fall) = verilog::specify_point(library, arc, TableGroup::CellFall)?;
        let loads = match (table.index_2.len(), load, load_fall) {
            (1, _, _) | (_, None, _) => "none (slew alone)".to_string(),
            (n, Some(rise), Some(fall)) => format!(
                "{:.2} to {:.2} ({n} points); specify point {:.3} rising, {:.3} falling",
                table.index_2[0] / FF,
                table.index_2[n - 1] / FF,
                rise / FF,
                fall / FF
            ),
            (n, Some(rise), None) => format!("{:.2} to {:.2} ({n} points); specify point {:.3}", table.index_2[0] / FF, table.index_2[n - 1] / FF, rise / FF),
        };
        let n = table.index_1.len();
        ranges.push(vec![arc_name(arc), format!("{:.1} to {:.1} ({n} points); specify point {:.2}", table.index_1[0] / PS, table.index_1[n - 1] / PS, slew / PS), loads]);
    }
    let table = sheet.table(&format!(
        "gives the delay and slew of every arc of the Liberty, in ps, at the Verilog specify point and at the four corners of its table. The specify point lies at the middle of the slew index and at an external load of {} times the cell's largest input capacitance, to which a three-state output's own capacitance is added. A three_state_disable arc has a delay table by slew alone and no slew table, so its two corners stand in the lightest-load columns",
        verilog::LOAD_FANOUT
    ));
    let _ = writeln!(
        text,
        "{}\n{}",
        table,
        markdown(&["Arc", "Output edge", "Specify point", "Fastest slew, lightest load", "Fastest slew, heaviest load", "Slowest slew, lightest load", "Slowest slew, heaviest load"], &rows)
    );
    let three_state = library.outputs.iter().any(|o| o.three_state.is_some());
    let table = sheet.table(if three_state {
        "gives the index of each arc's tables: input slew in ps and total output net capacitance in fF, which holds a three-state output's own capacitance with its driver off"
    } else {
        "gives the index of each arc's tables: input slew in ps and total output net capacitance in fF"
    });
    let _ = writeln!(text, "{}\n{}", table, markdown(&["Arc", "Input slew (ps)", "Load (fF)"], &ranges));

    // Arcs out of the Liberty or the sidecar
    let in_liberty: Vec<&TableMiss> = left_out.iter().filter(|m| m.in_liberty()).collect();
    if in_liberty.is_empty() {
        let _ = writeln!(text, "No arc of this cell is left out of the Liberty.");
    } else {
        let _ = writeln!(text, "The following arcs are left out of the Liberty, because a table of theirs still misses a midpoint of its interval against ngspice after refinement. They are listed in signoff/pending.\n");
        for miss in in_liberty {
            let _ = writeln!(text, "- {}: {}", miss.arc(), miss.describe());
        }
    }
    let voltages: Vec<&TableMiss> = left_out.iter().filter(|m| !m.in_liberty()).collect();
    for miss in voltages {
        let _ = writeln!(text, "\nThe sidecar leaves out the waveforms of {}, because {}.", miss.table, miss.describe());
    }
    for arc in playback_failed {
        let _ = writeln!(text, "\nThe sidecar leaves out the waveforms of {}, because they failed the playback against ngspice (section 4).", arc);
    }
    for arc in solver_failed {
        let _ = writeln!(text, "\nThe sidecar leaves out the waveforms of {}, because a transient solver case of it missed its bound against ngspice or could not run (section 4.3).", arc);
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::OutputPin;

    fn cell(inputs: &[&str], outputs: Vec<OutputPin>) -> Cell {
        Cell { name: "sky130_fd_sc_hd__test".into(), inputs: inputs.iter().map(|s| s.to_string()).collect(), outputs }
    }

    #[test]
    fn truth_table_of_a_nand_and_a_three_state_buffer() {
        let nand = cell(&["A", "B"], vec![OutputPin { name: "Y".into(), function: "!(A&B)".into(), three_state: None }]);
        let (header, rows) = truth_table(&nand).unwrap();
        assert_eq!(header, ["A", "B", "Y"]);
        let text: Vec<String> = rows.iter().map(|r| r.join("")).collect();
        assert_eq!(text, ["001", "011", "101", "110"]);

        let buffer = cell(&["A", "TE_B"], vec![OutputPin { name: "Z".into(), function: "A".into(), three_state: Some("TE_B".into()) }]);
        let (_, rows) = truth_table(&buffer).unwrap();
        let text: Vec<String> = rows.iter().map(|r| r.join("")).collect();
        assert_eq!(text, ["000", "01Z", "101", "11Z"]);
    }

    #[test]
    fn a_garbled_function_fails() {
        let bad = cell(&["A"], vec![OutputPin { name: "Y".into(), function: "!(A&".into(), three_state: None }]);
        assert!(truth_table(&bad).is_err());
    }
}
