// ---------------------------------------------------------------------------
// verilog.rs  Verilog cell models with specify blocks
// ---------------------------------------------------------------------------

use crate::arcs::{self, Sense, TimingType};
use crate::kit::KitHeader;
use crate::model::{ArcModel, CellModel, TableGroup, Variable};
use anyhow::{bail, Context, Result};
use std::fmt::Write;

// Multiple of the largest input capacitance that every specify delay is taken at
pub const LOAD_FANOUT: f64 = 4.0;

/// Module path, delays in seconds
#[derive(Clone, Debug, PartialEq)]
pub struct PathDelay {
    pub from: String,
    pub edge: Option<&'static str>,
    pub to: String,
    pub sense: Option<Sense>,
    pub condition: Option<String>,
    pub delays: Vec<f64>,
}

// ---------------------------------------------------------------------------
// Delay choice
// ---------------------------------------------------------------------------

/// Middle of a slew index
pub fn middle(index: &[f64]) -> Result<f64> {
    match index.len() {
        0 => bail!("the slew index is empty"),
        n if n % 2 == 1 => Ok(index[n / 2]),
        n => Ok(0.5 * (index[n / 2 - 1] + index[n / 2])),
    }
}

/// External load of the specify delays
pub fn specify_load(cell: &CellModel) -> Result<f64> {
    let largest = cell.inputs.iter().flat_map(|i| [i.rise_capacitance, i.fall_capacitance]).fold(f64::NAN, f64::max);
    if !(largest.is_finite() && largest > 0.0) {
        bail!("{} has no positive input capacitance to size its specify load", cell.name);
    }
    Ok(LOAD_FANOUT * largest)
}

/// Slew and load of one table's specify delay; a three-state load holds the pin's own capacitance, and a
/// table of slew alone has no load
pub fn specify_point(cell: &CellModel, arc: &ArcModel, group: TableGroup) -> Result<(f64, Option<f64>)> {
    let what = || format!("{} {} {}", cell.name, arc.key(), group.liberty());
    let table = arc.table(group).with_context(|| format!("{} has no table", what()))?;
    if table.variable_1 != Variable::InputNetTransition {
        bail!("{}: index_1 is {}, not the input slew", what(), table.variable_1.liberty());
    }
    let slew = middle(&table.table.index_1)?;
    let Some(variable) = table.variable_2 else {
        return Ok((slew, None));
    };
    if variable != Variable::TotalOutputNetCapacitance {
        bail!("{}: index_2 is {}, not the output load", what(), variable.liberty());
    }
    let output = cell.outputs.iter().find(|o| o.name == arc.output).with_context(|| format!("{}: no output {}", what(), arc.output))?;
    let own = match (output.capacitance, group) {
        (None, _) => 0.0,
        (Some((rise, _)), TableGroup::CellRise | TableGroup::RiseTransition) => rise,
        (Some((_, fall)), _) => fall,
    };
    Ok((slew, Some(specify_load(cell)? + own)))
}

/// Specify delay of one table, at its specify point, which must lie inside the load index
pub fn specify_delay(cell: &CellModel, arc: &ArcModel, group: TableGroup) -> Result<f64> {
    let what = || format!("{} {} {}", cell.name, arc.key(), group.liberty());
    let table = arc.table(group).with_context(|| format!("{} has no table", what()))?;
    let (slew, load) = specify_point(cell, arc, group)?;
    let Some(load) = load else {
        return Ok(table.table.lookup(slew, 0.0));
    };
    let index = &table.table.index_2;
    let (first, last) = (index[0], index[index.len() - 1]);
    if !(first..=last).contains(&load) {
        bail!("{}: the specify load {:.4} fF lies outside the load index, {:.4} to {:.4} fF", what(), load * 1e15, first * 1e15, last * 1e15);
    }
    Ok(table.table.lookup(slew, load))
}

// ---------------------------------------------------------------------------
// Paths
// ---------------------------------------------------------------------------

/// One path a Liberty arc
pub fn paths(cell: &CellModel) -> Result<Vec<PathDelay>> {
    let mut out = Vec::new();
    let condition = |arc: &ArcModel| arc.when.as_deref().map(arcs::sdf_cond).transpose();
    for arc in &cell.arcs {
        let edges = || -> Result<(f64, f64)> { Ok((specify_delay(cell, arc, TableGroup::CellRise)?, specify_delay(cell, arc, TableGroup::CellFall)?)) };
        match arc.timing_type {
            TimingType::Combinational => {
                match cell.partner(arc, TimingType::Combinational) {
                    None => {
                        let (rise, fall) = edges()?;
                        out.push(PathDelay { from: arc.related_pin.clone(), edge: None, to: arc.output.clone(), sense: Some(arc.sense), condition: condition(arc)?, delays: vec![rise, fall] });
                    }

                    // Both senses: simulators take the shorter of two parallel paths, so the input edge
                    // chooses the arc, as the SDF's posedge and negedge IOPATHs do
                    Some(_) if arc.sense == Sense::NegativeUnate => {}
                    Some(negative) => {
                        let pair = |rising: &ArcModel, falling: &ArcModel| -> Result<Vec<f64>> {
                            Ok(vec![specify_delay(cell, rising, TableGroup::CellRise)?, specify_delay(cell, falling, TableGroup::CellFall)?])
                        };
                        let (from, to) = (arc.related_pin.clone(), arc.output.clone());
                        out.push(PathDelay { from: from.clone(), edge: Some("posedge"), to: to.clone(), sense: None, condition: condition(arc)?, delays: pair(arc, negative)? });
                        out.push(PathDelay { from, edge: Some("negedge"), to, sense: None, condition: condition(arc)?, delays: pair(negative, arc)? });
                    }
                }
            }
            TimingType::ThreeStateEnable => {
                let disable = cell.partner(arc, TimingType::ThreeStateDisable).with_context(|| format!("{}: the enable arc {} has no disable arc", cell.name, arc.key()))?;
                let (z1, z0) = edges()?;
                let zero_z = specify_delay(cell, disable, TableGroup::CellRise)?;
                let one_z = specify_delay(cell, disable, TableGroup::CellFall)?;
                out.push(PathDelay { from: arc.related_pin.clone(), edge: None, to: arc.output.clone(), sense: None, condition: condition(arc)?, delays: vec![z1, z0, zero_z, z1, one_z, z0] });
            }
            TimingType::ThreeStateDisable => {
                if cell.partner(arc, TimingType::ThreeStateEnable).is_none() {
                    bail!("{}: the disable arc {} has no enable arc", cell.name, arc.key());
                }
            }
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Module text
// ---------------------------------------------------------------------------

fn time_scale(header: &KitHeader) -> Result<String> {
    match header.time_unit.as_str() {
        "1ns" => Ok("1ns / 1ps".into()),
        "1ps" => Ok("1ps / 1fs".into()),
        other => bail!("time_unit {:?} has no Verilog timescale here", other),
    }
}

/// Module text of one cell
pub fn write_cell(cell: &CellModel, corner: &str, header: &KitHeader) -> Result<String> {
    let unit = header.time_unit_seconds;
    let mut out = String::new();
    let _ = writeln!(out, "// {}: written by egwave from its Liberty model at {}; do not edit", cell.name, corner);
    let _ = writeln!(out, "`timescale {}", time_scale(header)?);
    let _ = writeln!(out, "`celldefine");
    let ports: Vec<&str> = cell.outputs.iter().map(|o| o.name.as_str()).chain(cell.inputs.iter().map(|i| i.name.as_str())).collect();
    let _ = writeln!(out, "module {} ({});", cell.name, ports.join(", "));
    for output in &cell.outputs {
        let _ = writeln!(out, "    output {};", output.name);
    }
    for input in &cell.inputs {
        let _ = writeln!(out, "    input  {};", input.name);
    }

    // Function
    let _ = writeln!(out);
    for output in &cell.outputs {
        let function = arcs::parse(&output.function)?.verilog();
        match &output.three_state {
            Some(condition) => {
                let _ = writeln!(out, "    assign {} = {} ? 1'bz : {};", output.name, arcs::parse(condition)?.verilog(), function);
            }
            None => {
                let _ = writeln!(out, "    assign {} = {};", output.name, function);
            }
        }
    }

    // Path delays
    let paths = paths(cell)?;
    if !paths.is_empty() {
        let _ = writeln!(out);
        let _ = writeln!(out, "    specify");
        for path in &paths {
            let arrow = match path.sense {
                Some(Sense::PositiveUnate) => "+=>",
                Some(Sense::NegativeUnate) => "-=>",
                None => "=>",
            };
            let condition = path.condition.as_deref().map(|c| format!("if ({}) ", c)).unwrap_or_default();
            let delays: Vec<String> = path.delays.iter().map(|d| format!("{:.4}", d / unit)).collect();
            match path.edge {
                Some(edge) => {
                    let _ = writeln!(out, "        {}({} {} => ({} : {})) = ({});", condition, edge, path.from, path.to, path.from, delays.join(", "));
                }
                None => {
                    let _ = writeln!(out, "        {}({} {} {}) = ({});", condition, path.from, arrow, path.to, delays.join(", "));
                }
            }
        }
        let _ = writeln!(out, "    endspecify");
    }
    let _ = writeln!(out, "endmodule");
    let _ = writeln!(out, "`endcelldefine");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{InputModel, OutputModel, Quantity, TableModel};
    use crate::table::Table2;
    use std::path::Path;

    const SLEWS: [f64; 3] = [1e-11, 1e-10, 1e-9];
    const LOADS: [f64; 3] = [5e-16, 2e-14, 1e-13];

    // corners all differ, and the table is not a plane
    fn table(base: f64) -> TableModel {
        let values = vec![
            vec![base, base + 5e-12, base + 40e-12],
            vec![base + 3e-12, base + 11e-12, base + 52e-12],
            vec![base + 30e-12, base + 47e-12, base + 95e-12],
        ];
        TableModel {
            variable_1: Variable::InputNetTransition,
            variable_2: Some(Variable::TotalOutputNetCapacitance),
            unit: Quantity::Time,
            table: Table2::new(SLEWS.to_vec(), LOADS.to_vec(), values).unwrap(),
        }
    }

    fn arc(pin: &str, sense: Sense, timing_type: TimingType, base: f64) -> ArcModel {
        ArcModel {
            related_pin: pin.into(),
            output: "Y".into(),
            sense,
            timing_type,
            states: Vec::new(),
            when: None,
            tables: vec![(TableGroup::CellRise, table(base)), (TableGroup::CellFall, table(base + 1e-12))],
            slowest_rise: Vec::new(),
            slowest_fall: Vec::new(),
            full_grid_states: vec![0],
            receiver: Vec::new(),
        }
    }

    fn nand2() -> CellModel {
        CellModel {
            name: "sky130_fd_sc_hd__nand2_1".into(),
            area: 3.75,
            inputs: vec![
                InputModel { name: "A".into(), rise_capacitance: 2.0e-15, fall_capacitance: 2.2e-15, receiver: Vec::new() },
                InputModel { name: "B".into(), rise_capacitance: 2.5e-15, fall_capacitance: 2.4e-15, receiver: Vec::new() },
            ],
            outputs: vec![OutputModel { name: "Y".into(), function: "!(A&B)".into(), three_state: None, capacitance: None, max_capacitance: 1e-13, max_capacitance_arc: "A".into() }],
            arcs: vec![arc("A", Sense::NegativeUnate, TimingType::Combinational, 1e-11), arc("B", Sense::NegativeUnate, TimingType::Combinational, 2e-11)],
            points: Vec::new(),
        }
    }

    fn header() -> KitHeader {
        crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }

    #[test]
    fn the_middle_of_an_index() {
        assert_eq!(middle(&[1.0, 2.0, 5.0]).unwrap(), 2.0);
        assert_eq!(middle(&[1.0, 2.0, 5.0, 9.0]).unwrap(), 3.5);
        assert_eq!(middle(&[4.0]).unwrap(), 4.0);
        assert!(middle(&[]).is_err());
    }

    #[test]
    fn the_specify_delay_is_the_table_at_the_middle_slew_and_four_input_loads() {
        let cell = nand2();

        // B's rise capacitance is the largest, so the load is 10 fF, between the last two load points;
        // the inputs in the other order give the same
        assert!((specify_load(&cell).unwrap() - 10e-15).abs() < 1e-24);
        let mut swapped = cell.clone();
        swapped.inputs.reverse();
        assert!((specify_load(&swapped).unwrap() - 10e-15).abs() < 1e-24);
        let load = 10e-15;
        let u = (load - LOADS[0]) / (LOADS[1] - LOADS[0]);
        let hand = (1.0 - u) * (1e-11 + 3e-12) + u * (1e-11 + 11e-12);
        let delay = specify_delay(&cell, &cell.arcs[0], TableGroup::CellRise).unwrap();
        assert!((delay - hand).abs() < 1e-18, "{delay} against {hand}");

        // inside the table's range, and not a corner
        let values: Vec<f64> = cell.arcs[0].tables[0].1.table.values.iter().flatten().copied().collect();
        let (low, high) = values.iter().fold((f64::MAX, f64::MIN), |(l, h), v| (l.min(*v), h.max(*v)));
        assert!(low < delay && delay < high);
        assert!(values.iter().all(|v| (v - delay).abs() > 1e-13));

        // fall differs from rise by the table's 1 ps offset, so a swap shows
        let fall = specify_delay(&cell, &cell.arcs[0], TableGroup::CellFall).unwrap();
        assert!((fall - delay - 1e-12).abs() < 1e-18);
    }

    #[test]
    fn a_load_outside_the_index_fails() {
        let mut cell = nand2();

        // 4 x 25 fF is exactly the last load; 4 x 25.001 fF lies past it
        cell.inputs[1].rise_capacitance = 25e-15;
        assert!(specify_delay(&cell, &cell.arcs[0], TableGroup::CellRise).is_ok());
        cell.inputs[1].rise_capacitance = 25.001e-15;
        let error = specify_delay(&cell, &cell.arcs[0], TableGroup::CellRise).unwrap_err().to_string();
        assert!(error.contains("outside the load index"), "{error}");
        cell.inputs.clear();
        assert!(specify_delay(&cell, &cell.arcs[0], TableGroup::CellRise).is_err());
    }

    #[test]
    fn a_three_state_load_holds_the_pin_capacitance() {
        let mut cell = nand2();
        cell.outputs[0].capacitance = Some((9e-15, 6e-15));
        cell.outputs[0].three_state = Some("B".into());
        let rise = specify_delay(&cell, &cell.arcs[0], TableGroup::CellRise).unwrap();
        let fall = specify_delay(&cell, &cell.arcs[0], TableGroup::CellFall).unwrap();

        // 10 fF external plus 9 fF rising and 6 fF falling
        let at = |load: f64, base: f64| {
            let u = (load - LOADS[0]) / (LOADS[1] - LOADS[0]);
            (1.0 - u) * (base + 3e-12) + u * (base + 11e-12)
        };
        assert!((rise - at(19e-15, 1e-11)).abs() < 1e-18);
        assert!((fall - at(16e-15, 1.1e-11)).abs() < 1e-18);
    }

    #[test]
    fn modules_carry_the_function_and_a_path_an_arc() {
        let mut cell = nand2();
        cell.arcs[1].when = Some("A&!C".into());
        let text = write_cell(&cell, "tt_025C_1v80", &header()).unwrap();
        assert!(text.contains("`timescale 1ns / 1ps"));
        assert!(text.contains("module sky130_fd_sc_hd__nand2_1 (Y, A, B);"));
        assert!(text.contains("assign Y = ~(A & B);"), "{text}");
        let a = specify_delay(&cell, &cell.arcs[0], TableGroup::CellRise).unwrap() * 1e9;
        let line = format!("(A -=> Y) = ({:.4}, ", a);
        assert!(text.contains(&line), "no `{line}` in\n{text}");
        assert!(text.contains("if (A == 1'b1 && C == 1'b0) (B -=> Y) = ("), "{text}");

        // an arc left out of the Liberty has no path
        cell.arcs.remove(0);
        let text = write_cell(&cell, "tt_025C_1v80", &header()).unwrap();
        assert!(!text.contains("(A -=> Y)"));
        cell.arcs.clear();
        assert!(!write_cell(&cell, "tt_025C_1v80", &header()).unwrap().contains("specify"));
    }

    #[test]
    fn arcs_of_both_senses_become_edge_paths() {
        let mut cell = nand2();
        cell.outputs[0].function = "A^B".into();
        cell.arcs[1] = arc("A", Sense::PositiveUnate, TimingType::Combinational, 2e-11);
        let written = paths(&cell).unwrap();
        assert_eq!(written.len(), 2);

        // posedge: the positive arc's rise and the negative arc's fall; negedge the other two
        let rise = |a: &ArcModel| specify_delay(&cell, a, TableGroup::CellRise).unwrap();
        let fall = |a: &ArcModel| specify_delay(&cell, a, TableGroup::CellFall).unwrap();
        let (negative, positive) = (&cell.arcs[0], &cell.arcs[1]);
        let posedge = written.iter().find(|p| p.edge == Some("posedge")).unwrap();
        let negedge = written.iter().find(|p| p.edge == Some("negedge")).unwrap();
        assert_eq!(posedge.delays, vec![rise(positive), fall(negative)]);
        assert_eq!(negedge.delays, vec![rise(negative), fall(positive)]);
        let text = write_cell(&cell, "tt_025C_1v80", &header()).unwrap();
        assert!(text.contains("(posedge A => (Y : A)) = ("), "{text}");
        assert!(!text.contains("+=>") && !text.contains("-=>"));
    }

    // Y = A enabled by B low, with its own capacitance, an enable arc from B at 30 ps and a disable column at 50 ps
    fn three_state(capacitance: (f64, f64)) -> (CellModel, ArcModel, ArcModel) {
        let mut cell = nand2();
        cell.outputs[0].function = "A".into();
        cell.outputs[0].three_state = Some("B".into());
        cell.outputs[0].capacitance = Some(capacitance);
        let mut disable = arc("B", Sense::PositiveUnate, TimingType::ThreeStateDisable, 5e-11);
        for (_, table) in disable.tables.iter_mut() {
            let column: Vec<Vec<f64>> = table.table.values.iter().map(|row| vec![row[0]]).collect();
            table.variable_2 = None;
            table.table = Table2::new(SLEWS.to_vec(), vec![0.0], column).unwrap();
        }
        (cell, arc("B", Sense::NegativeUnate, TimingType::ThreeStateEnable, 3e-11), disable)
    }

    #[test]
    fn a_three_state_path_holds_six_delays() {
        let (mut cell, enable, disable) = three_state((1e-15, 1e-15));
        cell.arcs = vec![arc("A", Sense::PositiveUnate, TimingType::Combinational, 1e-11), enable, disable];
        let written = paths(&cell).unwrap();
        assert_eq!(written.len(), 2);
        let six = &written[1].delays;
        assert_eq!(six.len(), 6);

        // z1 and z0 from the enable tables, 0z and 1z from the disable column at 0.1 ns
        assert_eq!((six[0], six[1]), (six[3], six[5]));
        assert!((six[2] - (5e-11 + 3e-12)).abs() < 1e-18);
        assert!((six[4] - (5e-11 + 1e-12 + 3e-12)).abs() < 1e-18);
        let text = write_cell(&cell, "tt_025C_1v80", &header()).unwrap();
        assert!(text.contains("assign Y = B ? 1'bz : A;"), "{text}");
        assert!(text.contains("(B => Y) = ("));

        // a disable arc alone fails
        cell.arcs.remove(1);
        assert!(paths(&cell).is_err());
    }

    #[test]
    fn z1_and_z0_are_the_enable_tables_at_the_specify_point() {
        let (mut cell, enable, disable) = three_state((9e-15, 1e-15));
        cell.arcs = vec![enable, disable];
        let six = paths(&cell).unwrap()[0].delays.clone();

        // the middle slew is the 0.1 ns row; the load is 10 fF plus 9 fF rising or 1 fF falling
        let row = |base: f64, load: f64| {
            let u = (load - LOADS[0]) / (LOADS[1] - LOADS[0]);
            (1.0 - u) * (base + 3e-12) + u * (base + 11e-12)
        };
        let z1 = row(3e-11, 19e-15);
        let z0 = row(3.1e-11, 11e-15);
        assert!((z1 - 40.5897e-12).abs() < 1e-16 && (z0 - 38.3077e-12).abs() < 1e-16);

        // 01 and z1 take the rising enable delay, 10 and z0 the falling one
        for (k, hand) in [(0, z1), (3, z1), (1, z0), (5, z0)] {
            assert!((six[k] - hand).abs() < 1e-18, "delay {k} is {} against {hand}", six[k]);
        }
    }
}
