// ---------------------------------------------------------------------------
// build.rs  tables and pins of a cell from its records
// ---------------------------------------------------------------------------

use crate::arcs::{Sense, TimingType};
use crate::config::Grid;
use crate::index::{self};
use crate::arcs::Arc;
use crate::measure::Edge;
use crate::model::{ArcModel, CellModel, InputModel, Measure, OutputModel, Piece, PinReceiver, PointKind, PointRecord, Quantity, Receiver,
    ReceiverTable, TableGroup, TableModel, Variable};
use crate::kit::KitHeader;
use crate::table::Table2;
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;
use super::*;

/// Cell area from the layout's FIXED_BBOX, in square micrometres
pub fn layout_area(pdk_root: &Path, cell: &str) -> Result<f64> {
    let path = pdk_root.join(format!("sky130A/libs.ref/sky130_fd_sc_hd/mag/{}.mag", cell));
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut scale = None;
    let mut bbox = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 3 && words[0] == "magscale" {
            let num: f64 = words[1].parse()?;
            let den: f64 = words[2].parse()?;
            // sky130A lambda is 0.01 um
            scale = Some(0.01 * num / den);
        }
        if words.len() == 6 && words[0] == "string" && words[1] == "FIXED_BBOX" {
            let v: Vec<f64> = words[2..].iter().map(|w| w.parse::<f64>()).collect::<std::result::Result<_, _>>()?;
            bbox = Some((v[2] - v[0], v[3] - v[1]));
        }
    }
    let scale = scale.with_context(|| format!("{} has no magscale line", path.display()))?;
    let (w, h) = bbox.with_context(|| format!("{} has no FIXED_BBOX", path.display()))?;
    Ok(w * scale * h * scale)
}

/// The side state whose delay is greatest, with its own slew; a tie keeps the first
pub fn slowest_state(candidates: &[(usize, f64, f64)]) -> Result<(usize, f64, f64)> {
    let mut best: Option<(usize, f64, f64)> = None;
    for &(state, delay, slew) in candidates {
        if !delay.is_finite() || !slew.is_finite() {
            bail!("state {} has no finite delay and slew", state);
        }
        if best.map_or(true, |(_, d, _)| delay > d) {
            best = Some((state, delay, slew));
        }
    }
    best.context("no side state was measured")
}

/// A table entry from its side states: the slowest state, its delay, and the largest slew of any state.
/// The slowest state's own slew would step the slew table wherever two states' delays cross.
pub fn table_entry(candidates: &[(usize, f64, f64)]) -> Result<(usize, f64, f64)> {
    let (state, delay, _) = slowest_state(candidates)?;
    let slew = candidates.iter().map(|c| c.2).fold(f64::NEG_INFINITY, f64::max);
    Ok((state, delay, slew))
}

// Delay and slew tables of one output edge from the candidates at each entry, and the slowest state there
#[allow(clippy::type_complexity)]
fn merged_tables(candidates: &[Vec<Vec<(usize, f64, f64)>>]) -> Result<(Vec<Vec<f64>>, Vec<Vec<f64>>, Vec<Vec<usize>>)> {
    let (mut delays, mut slews, mut slowest) = (Vec::new(), Vec::new(), Vec::new());
    for (i, row) in candidates.iter().enumerate() {
        let mut entries = Vec::new();
        for (j, states) in row.iter().enumerate() {
            entries.push(table_entry(states).with_context(|| format!("entry ({}, {})", i, j))?);
        }
        delays.push(entries.iter().map(|e| e.1).collect());
        slews.push(entries.iter().map(|e| e.2).collect());
        slowest.push(entries.iter().map(|e| e.0).collect());
    }
    Ok((delays, slews, slowest))
}

/// The cell's model from its records; the tables and pin capacitances take the full-grid states of each
/// arc (`full`), and every record stays in the model
#[allow(clippy::too_many_arguments)]
pub(super) fn build_model(setup: &CellSetup, pdk_root: &Path, vdd: f64, header: &KitHeader, prepared: &Prepared, full: &[Vec<usize>], slews: &[f64], records: Vec<PointRecord>, grid: &Grid) -> Result<CellModel> {
    let light = grid.load_first_pf * 1e-12;
    let mut arcs_out = Vec::new();
    for (a, arc) in setup.arcs.iter().enumerate() {
        let net = prepared.loads.get(&arc.output).with_context(|| format!("no load index for {}", arc.output))?;
        let disable = arc.timing_type == TimingType::ThreeStateDisable;
        let index: Vec<f64> = if disable { vec![light] } else { net.index.clone() };
        let (n1, n2) = (slews.len(), index.len());

        // (state, delay, slew) of every side state at each entry, by output edge; a disable's rise is
        // the output leaving the low rail
        let mut candidates = [vec![vec![Vec::new(); n2]; n1], vec![vec![Vec::new(); n2]; n1]];
        for record in records.iter().filter(|r| r.spec.arc == a && full[a].contains(&r.spec.state) && r.spec.kind != PointKind::Release) {
            let (i, j) = record.spec.entry.context("grid point without an entry")?;
            let state = record.spec.state;
            let driven = arc.states[state].driven;
            match &record.measure {
                Measure::Edges(m) => {
                    let (rise, fall) = m.by_output();
                    candidates[0][i][j].push((state, rise.delay, rise.slew));
                    candidates[1][i][j].push((state, fall.delay, fall.slew));
                }
                Measure::Enable(edge) => {
                    let k = if driven.context("enable state without a driven level")? { 0 } else { 1 };
                    candidates[k][i][j].push((state, edge.delay, edge.slew));
                }
                Measure::Disable(d) => {
                    let k = if driven.context("disable state without a driven level")? { 1 } else { 0 };
                    candidates[k][i][j].push((state, d.delay, 0.0));
                }
                Measure::Capacitance { .. } => bail!("a capacitance point stands among the grid points of {}", arc.key()),
                Measure::Release(_) => bail!("a release point of {} holds no delay", arc.key()),
            }
        }
        let [rise, fall] = &candidates;
        let (rise, fall) = (
            merged_tables(rise).with_context(|| format!("arc {} rise", arc.key()))?,
            merged_tables(fall).with_context(|| format!("arc {} fall", arc.key()))?,
        );
        let tables = [rise.0, rise.1, fall.0, fall.1];
        let slowest = [rise.2, fall.2];
        let table = |values: &Vec<Vec<f64>>| -> Result<TableModel> {
            Ok(TableModel {
                variable_1: Variable::InputNetTransition,
                variable_2: if disable { None } else { Some(Variable::TotalOutputNetCapacitance) },
                unit: Quantity::Time,
                table: Table2::new(slews.to_vec(), index.clone(), values.clone())?,
            })
        };

        // A disable arc carries delay tables only
        let mut groups = vec![(TableGroup::CellRise, table(&tables[0])?)];
        if !disable {
            groups.push((TableGroup::RiseTransition, table(&tables[1])?));
        }
        groups.push((TableGroup::CellFall, table(&tables[2])?));
        if !disable {
            groups.push((TableGroup::FallTransition, table(&tables[3])?));
        }
        let receiver = receiver_tables(arc, a, &records, slews, &net.index, &slowest, header).with_context(|| format!("receiver capacitance of {}", arc.key()))?;
        arcs_out.push(ArcModel {
            related_pin: arc.related_pin.clone(),
            output: arc.output.clone(),
            sense: arc.sense,
            timing_type: arc.timing_type,
            states: arc.states.iter().map(|s| s.label()).collect(),
            when: None,
            tables: groups,
            slowest_rise: slowest[0].clone(),
            slowest_fall: slowest[1].clone(),
            full_grid_states: full[a].clone(),
            receiver,
        });
    }

    // Pin capacitance by charge to the input's threshold crossing, at one grid entry of every arc and
    // full-grid state; the entry's slew is a point of the seed index, which a refined index keeps
    let entry = capacitance_entry(grid, slews).with_context(|| format!("{}", setup.cell.name))?;
    let pin_arcs: Vec<PinArc> = setup
        .arcs
        .iter()
        .zip(full)
        .map(|(a, states)| PinArc { related_pin: a.related_pin.clone(), timing_type: a.timing_type, sense: a.sense, full_grid_states: states.clone() })
        .collect();
    let mut inputs = Vec::new();
    for pin in &setup.cell.inputs {
        let (cr, cf) = pin_capacitance(&pin_arcs, &records, pin, entry, ChargeTo::Threshold, vdd)?;
        inputs.push(InputModel { name: pin.clone(), rise_capacitance: cr, fall_capacitance: cf, receiver: Vec::new() });
    }
    let mut outputs = Vec::new();
    for output in &setup.cell.outputs {
        let search = prepared.search.output(&output.name)?;
        let own = prepared.own.get(&output.name).copied();

        // A three-state output's max_capacitance counts its own capacitance, as its index does
        let max_capacitance = search.load + own.map(|(rise, fall)| 0.5 * (rise + fall)).unwrap_or(0.0);
        outputs.push(OutputModel {
            name: output.name.clone(),
            function: output.function.clone(),
            three_state: output.three_state.clone(),
            capacitance: own,
            max_capacitance,
            max_capacitance_arc: search.binding.clone(),
        });
    }
    let mut model = CellModel {
        name: setup.cell.name.clone(),
        area: layout_area(pdk_root, &setup.cell.name)?,
        inputs,
        outputs,
        arcs: arcs_out,
        points: records,
    };
    for k in 0..model.inputs.len() {
        let found = pin_receivers(&model, &model.inputs[k].name)?;
        model.inputs[k].receiver = found;
    }
    Ok(model)
}

// ---------------------------------------------------------------------------
// Pin capacitance
// ---------------------------------------------------------------------------

/// The grid entry of the pin-capacitance conditions on a slew index: the capacitance slew, a point of the
/// seed index that a refined index keeps, and the capacitance load point
pub fn capacitance_entry(grid: &Grid, slews: &[f64]) -> Result<(usize, usize)> {
    let capacitance_slew = grid.capacitance_slew()?;
    let slew_entry = slews
        .iter()
        .position(|s| index::same_index(&[*s], &[capacitance_slew]))
        .with_context(|| format!("the slew index lacks the capacitance slew {:.5} ns", capacitance_slew * 1e9))?;
    Ok((slew_entry, grid.capacitance_load_point))
}

/// What a pin's capacitance counts: the charge drawn from the pin's source from the start of the input
/// ramp to the input's threshold crossing (the receiver's first piece, the Liberty's definition), to the
/// end of the ramp (its full swing), or to the end of the measurement window
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ChargeTo {
    Threshold,
    RampEnd,
    WindowEnd,
}

/// What `pin_capacitance` needs of an arc: its related pin, timing type, sense and full-grid states
#[derive(Clone, Debug)]
pub struct PinArc {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub sense: Sense,
    pub full_grid_states: Vec<usize>,
}

impl PinArc {
    /// The arcs of a cell's results
    pub fn of_model(model: &CellModel) -> Vec<PinArc> {
        model.arcs.iter().map(|a| PinArc { related_pin: a.related_pin.clone(), timing_type: a.timing_type, sense: a.sense, full_grid_states: a.full_grid_states.clone() }).collect()
    }
}

/// An input pin's rise and fall capacitance, the mean over every arc of the pin and every full-grid state
/// at one grid `entry`. With `ChargeTo::Threshold`, the Liberty's definition, each value is the first
/// piece of the pin's receiver capacitance: the charge drawn from the pin's source from the start of the
/// input ramp to the input's threshold crossing, over the voltage moved. That is the charge that the pin
/// draws from a driver before the driver's output crosses the same threshold, so the load that its delay
/// sees. `ChargeTo::RampEnd` takes the full swing, the charge to the end of the ramp. An enable point
/// moves its pin one way only. A disable point holds its output at mid-supply, so the release point of
/// the same arc, state and entry, in which the output starts driven at its rail, gives that edge.
/// `ChargeTo::WindowEnd` takes each point's charge to the end of its window over the supply `vdd`, the
/// disable point's own included.
pub fn pin_capacitance(arcs: &[PinArc], records: &[PointRecord], pin: &str, entry: (usize, usize), to: ChargeTo, vdd: f64) -> Result<(f64, f64)> {
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for record in records {
        let arc = arcs.get(record.spec.arc).with_context(|| format!("point {} names arc {}, which the cell lacks", record.spec.id, record.spec.arc))?;
        if arc.related_pin != pin || record.spec.entry != Some(entry) || !arc.full_grid_states.contains(&record.spec.state) {
            continue;
        }
        let off_high = || disables_high(arc.timing_type, arc.sense);
        let window = to == ChargeTo::WindowEnd;
        let piece = |r: &Receiver| if to == ChargeTo::Threshold { r.first } else { r.full_swing };
        match &record.measure {
            Measure::Edges(m) if window => {
                rise.push(m.input_rise.input_charge / vdd);
                fall.push(m.input_fall.input_charge / -vdd);
            }
            Measure::Edges(m) => {
                rise.push(piece(&m.input_rise.receiver));
                fall.push(piece(&m.input_fall.receiver));
            }
            Measure::Enable(edge) if off_high()? => fall.push(if window { edge.input_charge / -vdd } else { piece(&edge.receiver) }),
            Measure::Enable(edge) => rise.push(if window { edge.input_charge / vdd } else { piece(&edge.receiver) }),
            Measure::Disable(d) if window => {
                if off_high()? {
                    rise.push(d.input_charge / vdd);
                } else {
                    fall.push(d.input_charge / -vdd);
                }
            }
            Measure::Disable(_) => {
                let release: Vec<&Receiver> = records
                    .iter()
                    .filter(|r| r.spec.arc == record.spec.arc && r.spec.state == record.spec.state && r.spec.entry == record.spec.entry && r.spec.kind == PointKind::Release)
                    .filter_map(|r| match &r.measure {
                        Measure::Release(receiver) => Some(receiver),
                        _ => None,
                    })
                    .collect();
                ensure!(
                    release.len() == 1,
                    "{} release points of arc {} state {} at entry ({}, {}), one expected for the pin capacitance of {}",
                    release.len(),
                    record.spec.arc,
                    record.spec.state,
                    entry.0,
                    entry.1,
                    pin
                );
                if off_high()? {
                    rise.push(piece(release[0]));
                } else {
                    fall.push(piece(release[0]));
                }
            }
            Measure::Capacitance { .. } | Measure::Release(_) => {}
        }
    }
    if rise.is_empty() != fall.is_empty() {
        bail!("input {} has a capacitance for one edge only", pin);
    }
    if rise.is_empty() {
        bail!("input {} has no arc, so no capacitance was measured", pin);
    }
    let mean = |v: &Vec<f64>| v.iter().sum::<f64>() / v.len() as f64;
    let (cr, cf) = (mean(&rise), mean(&fall));
    if !(cr > 0.0 && cf > 0.0) {
        bail!("input {} capacitance by charge is not positive: rise {:.4e} F, fall {:.4e} F", pin, cr, cf);
    }
    Ok((cr, cf))
}

// ---------------------------------------------------------------------------
// Receiver capacitance
// ---------------------------------------------------------------------------

/// The input edges by which an arc moves its related pin: both for a combinational arc, away from the
/// off level for an enable and to it for a disable
pub fn input_edges(arc: &Arc) -> Result<Vec<Edge>> {
    Ok(match arc.timing_type {
        TimingType::Combinational => vec![Edge::Rise, Edge::Fall],
        TimingType::ThreeStateEnable => vec![if disabling_level(arc)? { Edge::Fall } else { Edge::Rise }],
        TimingType::ThreeStateDisable => vec![if disabling_level(arc)? { Edge::Rise } else { Edge::Fall }],
    })
}

/// The larger of the candidates (state, value) at one entry; of equal values the first
pub fn largest(candidates: &[(usize, f64)]) -> Result<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for &(state, value) in candidates {
        if !value.is_finite() {
            bail!("side state {} has no finite receiver capacitance", state);
        }
        if best.is_none_or(|(_, b)| value > b) {
            best = Some((state, value));
        }
    }
    best.context("no side state gives a receiver capacitance")
}

/// An arc's receiver tables on its slews and its output's load index `loads`, a table for each input
/// edge and piece, taken at the side state that the delay tables hold (`slowest`, rise then fall output
/// edge): the state of the output edge that the input edge makes for a combinational arc. An enable moves
/// its pin one way for both output edges, so each entry takes the larger value of the two states that
/// the tables hold there; a disable takes its values so from the release points, at every load of its
/// output, with the states that its delay tables hold at each slew.
pub fn receiver_tables(arc: &Arc, a: usize, records: &[PointRecord], slews: &[f64], loads: &[f64], slowest: &[Vec<Vec<usize>>; 2], header: &KitHeader) -> Result<Vec<ReceiverTable>> {
    let (n1, n2) = (slews.len(), loads.len());
    let kind = match arc.timing_type {
        TimingType::Combinational => PointKind::Edges,
        TimingType::ThreeStateEnable => PointKind::Enable,
        TimingType::ThreeStateDisable => PointKind::Release,
    };
    let record = |state: usize, i: usize, j: usize| -> Result<&PointRecord> {
        let found: Vec<&PointRecord> = records.iter().filter(|r| r.spec.arc == a && r.spec.state == state && r.spec.entry == Some((i, j)) && r.spec.kind == kind).collect();
        ensure!(found.len() == 1, "{} {:?} points of side state {} at entry ({}, {}), one expected", found.len(), kind, state, i, j);
        Ok(found[0])
    };
    let mut out = Vec::new();
    for edge in input_edges(arc)? {
        // (state, receiver) candidates at each entry
        let mut candidates: Vec<Vec<Vec<(usize, Receiver)>>> = vec![vec![Vec::new(); n2]; n1];
        for i in 0..n1 {
            for j in 0..n2 {
                let states: Vec<usize> = match arc.timing_type {
                    TimingType::Combinational => {
                        let k = if arc.sense.output_edge(edge) == Edge::Rise { 0 } else { 1 };
                        vec![slowest[k][i][j]]
                    }
                    TimingType::ThreeStateEnable => vec![slowest[0][i][j], slowest[1][i][j]],
                    TimingType::ThreeStateDisable => vec![slowest[0][i][0], slowest[1][i][0]],
                };
                for state in states {
                    if candidates[i][j].iter().any(|c| c.0 == state) {
                        continue;
                    }
                    let found = record(state, i, j)?;
                    let receiver = match (&found.measure, edge) {
                        (Measure::Edges(m), Edge::Rise) => m.input_rise.receiver,
                        (Measure::Edges(m), Edge::Fall) => m.input_fall.receiver,
                        (Measure::Enable(m), _) => m.receiver,
                        (Measure::Release(r), _) => *r,
                        (other, _) => bail!("point {} holds {:?}, not a receiver capacitance", found.spec.id, other),
                    };
                    candidates[i][j].push((state, receiver));
                }
            }
        }
        for piece in Piece::ALL {
            let mut values = vec![vec![0.0; n2]; n1];
            let mut states = vec![vec![0; n2]; n1];
            for i in 0..n1 {
                for j in 0..n2 {
                    let picked: Vec<(usize, f64)> = candidates[i][j].iter().map(|(s, r)| (*s, r.piece(piece))).collect();
                    let (state, value) = largest(&picked).with_context(|| format!("{} {} entry ({}, {})", edge.name(), piece.name(), i, j))?;
                    values[i][j] = value;
                    states[i][j] = state;
                }
            }
            out.push(ReceiverTable {
                input_edge: edge.name().into(),
                piece,
                threshold_pct: piece.threshold_pct(header, edge),
                table: Table2::new(slews.to_vec(), loads.to_vec(), values)?,
                states,
            });
        }
    }
    Ok(out)
}

/// The load index of an arc's receiver tables: its output's, which a three-state output's own
/// capacitance is part of
fn receiver_load(cell: &CellModel, output: &str) -> Result<f64> {
    let found = cell.outputs.iter().find(|o| o.name == output).with_context(|| format!("{} has no output {}", cell.name, output))?;
    let own = found.capacitance.map(|(rise, fall)| 0.5 * (rise + fall)).unwrap_or(0.0);
    Ok(crate::verilog::specify_load(cell)? + own)
}

/// An input pin's receiver tables by input slew, at the load of the Verilog specify delays: at each slew
/// the largest value of any arc that moves the pin by that edge, looked up in its table through the
/// `table` module, with the arc that gave it
pub fn pin_receivers(cell: &CellModel, pin: &str) -> Result<Vec<PinReceiver>> {
    let specify = crate::verilog::specify_load(cell)?;
    let mut out = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for piece in Piece::ALL {
            let mut best: Vec<Option<(f64, String)>> = Vec::new();
            let mut slews: Option<Vec<f64>> = None;
            let mut threshold = None;
            for arc in cell.arcs.iter().filter(|a| a.related_pin == pin) {
                let Some(table) = arc.receiver.iter().find(|t| t.input_edge == edge.name() && t.piece == piece) else { continue };
                let load = receiver_load(cell, &arc.output)?;
                let index = &table.table.index_2;
                ensure!(
                    index[0] <= load && load <= index[index.len() - 1],
                    "{} {}: the specify load {:.4} fF lies outside the receiver table's loads, {:.4} to {:.4} fF",
                    cell.name,
                    arc.key(),
                    load * 1e15,
                    index[0] * 1e15,
                    index[index.len() - 1] * 1e15
                );
                match &slews {
                    None => {
                        slews = Some(table.table.index_1.clone());
                        best = vec![None; table.table.index_1.len()];
                    }
                    Some(s) => ensure!(*s == table.table.index_1, "{} pin {}: its arcs' receiver tables stand on different slews", cell.name, pin),
                }
                threshold = Some(table.threshold_pct);
                let name = match &arc.when {
                    Some(when) => format!("{} when {}", arc.key(), when),
                    None => arc.key(),
                };
                for (i, slew) in table.table.index_1.iter().enumerate() {
                    let value = table.table.lookup(*slew, load);
                    if best[i].as_ref().is_none_or(|(b, _)| value > *b) {
                        best[i] = Some((value, name.clone()));
                    }
                }
            }
            let slews = slews.with_context(|| format!("{} pin {} has no {} {} receiver table", cell.name, pin, edge.name(), piece.name()))?;
            let (values, arcs): (Vec<f64>, Vec<String>) = best.into_iter().map(|b| b.unwrap()).unzip();
            out.push(PinReceiver { input_edge: edge.name().into(), piece, threshold_pct: threshold.unwrap(), load: specify, slews, values, arcs });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_state_in_both_orders() {
        let a = (3, 2e-11, 5e-11);
        let b = (7, 3e-11, 4e-11);
        assert_eq!(slowest_state(&[a, b]).unwrap(), b);
        assert_eq!(slowest_state(&[b, a]).unwrap(), b);
        let tie = (9, 3e-11, 9e-11);
        assert_eq!(slowest_state(&[b, tie]).unwrap(), b);
        assert!(slowest_state(&[]).is_err());
        assert!(slowest_state(&[a, (1, f64::NAN, 1e-11)]).is_err());
    }

    #[test]
    fn the_slew_is_the_largest_of_any_state() {
        let a = (3, 2e-11, 5e-11);
        let b = (7, 3e-11, 4e-11);
        assert_eq!(table_entry(&[a, b]).unwrap(), (7, 3e-11, 5e-11));
        assert_eq!(table_entry(&[b, a]).unwrap(), (7, 3e-11, 5e-11));
        assert_eq!(table_entry(&[b]).unwrap(), b);
        assert!(table_entry(&[]).is_err());
        assert!(table_entry(&[a, (1, 1e-11, f64::NAN)]).is_err());
    }

    #[test]
    fn crossing_delays_leave_no_step_in_the_slew_table() {
        // state 1 is slower at the light load and state 0 at the heavy one; state 1's slews lie 6% above
        // state 0's at both loads
        let ps = 1e-12;
        let state_0 = [(0, 100.0 * ps, 50.0 * ps), (0, 200.0 * ps, 100.0 * ps)];
        let state_1 = [(1, 110.0 * ps, 53.0 * ps), (1, 190.0 * ps, 106.0 * ps)];
        for order in [[&state_0, &state_1], [&state_1, &state_0]] {
            let row: Vec<Vec<(usize, f64, f64)>> = (0..2).map(|j| order.iter().map(|s| s[j]).collect()).collect();
            let (delays, slews, slowest) = merged_tables(&[row]).unwrap();
            assert_eq!(slowest, vec![vec![1, 0]]);
            assert_eq!(delays, vec![vec![110.0 * ps, 200.0 * ps]]);
            assert_eq!(slews, vec![vec![53.0 * ps, 106.0 * ps]], "the larger slew at every entry, not the slowest state's 100 ps");
        }
        assert!(merged_tables(&[vec![Vec::new()]]).is_err());
    }

    // ---- receiver capacitance ----

    use crate::arcs::{self, Sense};
    use crate::config::Config;
    use crate::model::{OutputModel, PointSpec};

    const FF: f64 = 1e-15;

    fn header() -> KitHeader {
        crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }

    fn cell_arcs(name: &str) -> Vec<Arc> {
        let config = Config::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        arcs::enumerate(config.cells.cell(name).unwrap()).unwrap()
    }

    fn record(kind: PointKind, arc: usize, state: usize, entry: (usize, usize), measure: Measure) -> PointRecord {
        let spec = PointSpec { kind, id: 0, arc, state, slew: 1e-11, load: 1e-15, hold: 1e-9, step: 1e-12, entry: Some(entry) };
        PointRecord { spec, job: "job".into(), measure }
    }

    fn receiver(first: f64, full_swing: f64) -> Receiver {
        Receiver { first: first * FF, full_swing: full_swing * FF }
    }

    // Both edges of a point, the input's rise and fall receivers apart
    fn edges(rise: Receiver, fall: Receiver) -> Measure {
        let mut input_rise = crate::model::EdgeMeasure::timing("fall", 1e-11, 1e-11);
        input_rise.receiver = rise;
        let mut input_fall = crate::model::EdgeMeasure::timing("rise", 1e-11, 1e-11);
        input_fall.receiver = fall;
        Measure::Edges(crate::model::PointMeasure { input_rise, input_fall })
    }

    fn value(tables: &[ReceiverTable], edge: &str, piece: Piece, i: usize, j: usize) -> (f64, usize) {
        let t = tables.iter().find(|t| t.input_edge == edge && t.piece == piece).unwrap_or_else(|| panic!("no {edge} {piece:?} table"));
        ((t.table.values[i][j] / FF * 1e6).round() / 1e6, t.states[i][j])
    }

    #[test]
    fn the_largest_receiver_in_both_orders() {
        assert_eq!(largest(&[(0, 2.0), (1, 3.0)]).unwrap(), (1, 3.0));
        assert_eq!(largest(&[(1, 3.0), (0, 2.0)]).unwrap(), (1, 3.0));
        // a negative value is compared as it is
        assert_eq!(largest(&[(0, -2.0), (1, -3.0)]).unwrap(), (0, -2.0));
        assert_eq!(largest(&[(1, -3.0), (0, -2.0)]).unwrap(), (0, -2.0));
        assert_eq!(largest(&[(4, 1.0), (2, 1.0)]).unwrap(), (4, 1.0));
        assert!(largest(&[]).is_err());
        assert!(largest(&[(0, 1.0), (1, f64::NAN)]).is_err());
    }

    #[test]
    fn a_combinational_table_takes_the_input_edge_at_the_state_of_its_output_edge() {
        // nand2_1 A to Y, negative unate: the input's rise makes the output fall. Two states on a 2 x 3
        // grid; the fall table holds state 1 at (0, 1) and the rise table state 1 at (1, 2), else state 0
        let arcs = cell_arcs("nand2_1");
        let a = arcs.iter().position(|x| x.related_pin == "A" && x.timing_type == TimingType::Combinational).unwrap();
        let arc = &arcs[a];
        assert_eq!(arc.sense, Sense::NegativeUnate);
        let states = arc.states.len().max(2);
        let mut records = Vec::new();
        for s in 0..states {
            for i in 0..2 {
                for j in 0..3 {
                    // rise values 1xx and fall values 2xx, so that a swapped edge shows
                    let base = (10 * s + 3 * i + j) as f64;
                    records.push(record(PointKind::Edges, a, s, (i, j), edges(receiver(100.0 + base, 150.0 + base), receiver(200.0 + base, 250.0 + base))));
                }
            }
        }
        let mut rise_states = vec![vec![0; 3]; 2];
        let mut fall_states = vec![vec![0; 3]; 2];
        rise_states[1][2] = 1;
        fall_states[0][1] = 1;
        let slowest = [rise_states, fall_states];
        let tables = receiver_tables(arc, a, &records, &[1e-11, 1e-10], &[1e-15, 2e-15, 4e-15], &slowest, &header()).unwrap();
        assert_eq!(tables.len(), 4);

        // input rise: the output-fall state; input fall: the output-rise state
        assert_eq!(value(&tables, "rise", Piece::First, 0, 1), (100.0 + 11.0, 1));
        assert_eq!(value(&tables, "rise", Piece::FullSwing, 1, 2), (150.0 + 5.0, 0));
        assert_eq!(value(&tables, "fall", Piece::First, 1, 2), (200.0 + 15.0, 1));
        assert_eq!(value(&tables, "fall", Piece::FullSwing, 0, 1), (250.0 + 1.0, 0));
        let first = tables.iter().find(|t| t.input_edge == "fall" && t.piece == Piece::First).unwrap();
        assert_eq!(first.threshold_pct, header().input_threshold_pct_fall);
        assert_eq!(tables.iter().find(|t| t.piece == Piece::FullSwing).unwrap().threshold_pct, 100.0);

        // a missing point fails
        records.retain(|r| !(r.spec.state == 1 && r.spec.entry == Some((0, 1))));
        assert!(receiver_tables(arc, a, &records, &[1e-11, 1e-10], &[1e-15, 2e-15, 4e-15], &slowest, &header()).is_err());
    }

    #[test]
    fn a_three_state_pin_takes_the_larger_of_the_tables_states_and_the_disable_its_release_points() {
        let arcs = cell_arcs("ebufn_4");
        let enable = arcs.iter().position(|x| x.timing_type == TimingType::ThreeStateEnable).unwrap();
        let disable = arcs.iter().position(|x| x.timing_type == TimingType::ThreeStateDisable).unwrap();
        assert_eq!(input_edges(&arcs[enable]).unwrap(), vec![Edge::Fall]);
        assert_eq!(input_edges(&arcs[disable]).unwrap(), vec![Edge::Rise]);
        let slews = [1e-11, 1e-10];
        let loads = [9e-15, 2e-14];

        // Enable: state 0 larger in the first piece, state 1 in the full swing, and the other way at (1, 1)
        let mut records = Vec::new();
        for i in 0..2 {
            for j in 0..2 {
                let swapped = (i, j) == (1, 1);
                let (a0, a1) = if swapped { ((5.0, 9.0), (6.0, 7.0)) } else { ((6.0, 7.0), (5.0, 9.0)) };
                for (s, (first, full)) in [(0, a0), (1, a1)] {
                    let mut edge = crate::model::EdgeMeasure::timing("rise", 1e-11, 1e-11);
                    edge.receiver = receiver(first, full);
                    records.push(record(PointKind::Enable, enable, s, (i, j), Measure::Enable(edge)));
                }
            }
        }
        let slowest = [vec![vec![0; 2]; 2], vec![vec![1; 2]; 2]];
        let tables = receiver_tables(&arcs[enable], enable, &records, &slews, &loads, &slowest, &header()).unwrap();
        assert_eq!(tables.len(), 2);
        assert_eq!(value(&tables, "fall", Piece::First, 0, 0), (6.0, 0));
        assert_eq!(value(&tables, "fall", Piece::FullSwing, 0, 0), (9.0, 1));
        assert_eq!(value(&tables, "fall", Piece::First, 1, 1), (6.0, 1));
        assert_eq!(value(&tables, "fall", Piece::FullSwing, 1, 1), (9.0, 0));

        // Disable: release points at every load, the states from the slew-only delay tables
        let mut records = Vec::new();
        for s in 0..2 {
            for i in 0..2 {
                for j in 0..2 {
                    let v = (10 * s + 2 * i + j) as f64;
                    records.push(record(PointKind::Release, disable, s, (i, j), Measure::Release(receiver(v - 1.0, v))));
                    // a disable point at the same entry holds no receiver and is passed over
                    if j == 0 {
                        records.push(record(PointKind::Disable, disable, s, (i, 0), Measure::Disable(crate::model::DisableRecord { delay: 1e-11, enabled_current: 1e-4, input_charge: 0.0 })));
                    }
                }
            }
        }
        let slowest = [vec![vec![0]; 2], vec![vec![1]; 2]];
        let tables = receiver_tables(&arcs[disable], disable, &records, &slews, &loads, &slowest, &header()).unwrap();
        assert_eq!(value(&tables, "rise", Piece::FullSwing, 1, 1), (13.0, 1));
        assert_eq!(value(&tables, "rise", Piece::First, 0, 1), (10.0, 1));
        let only_zero = [vec![vec![0]; 2], vec![vec![0]; 2]];
        let tables = receiver_tables(&arcs[disable], disable, &records, &slews, &loads, &only_zero, &header()).unwrap();
        assert_eq!(value(&tables, "rise", Piece::FullSwing, 1, 1), (3.0, 0));
    }

    fn pin_arcs(arcs: &[Arc], full: &[Vec<usize>]) -> Vec<PinArc> {
        arcs.iter().zip(full).map(|(a, f)| PinArc { related_pin: a.related_pin.clone(), timing_type: a.timing_type, sense: a.sense, full_grid_states: f.clone() }).collect()
    }

    #[test]
    fn pin_capacitance_is_the_mean_first_piece_of_each_edge_at_its_entry() {
        // nand2_1 A to Y, two kept states at entry (1, 0): full swing rise 2 and 4 fF, fall 3 and 6 fF,
        // each with a first piece of half that and an input charge of 9 fF; state 2 is not kept, and
        // another entry and the other pin are passed over
        let arcs = cell_arcs("nand2_1");
        let a = arcs.iter().position(|x| x.related_pin == "A" && x.timing_type == TimingType::Combinational).unwrap();
        let b = arcs.iter().position(|x| x.related_pin == "B" && x.timing_type == TimingType::Combinational).unwrap();
        let point = |arc: usize, state: usize, entry: (usize, usize), rise: f64, fall: f64| {
            let mut m = edges(receiver(0.5 * rise, rise), receiver(0.5 * fall, fall));
            if let Measure::Edges(e) = &mut m {
                e.input_rise.input_charge = 9.0 * FF * 1.8;
                e.input_fall.input_charge = -9.0 * FF * 1.8;
            }
            record(PointKind::Edges, arc, state, entry, m)
        };
        let records = vec![
            point(a, 0, (1, 0), 2.0, 3.0),
            point(a, 1, (1, 0), 4.0, 6.0),
            point(a, 2, (1, 0), 40.0, 60.0),
            point(a, 0, (0, 0), 20.0, 30.0),
            point(b, 0, (1, 0), 7.0, 7.0),
        ];
        let mut full = vec![Vec::new(); arcs.len()];
        full[a] = vec![0, 1];
        full[b] = vec![0];
        let arcs = pin_arcs(&arcs, &full);
        let (rise, fall) = pin_capacitance(&arcs, &records, "A", (1, 0), ChargeTo::Threshold, 1.8).unwrap();
        assert!((rise / FF - 1.5).abs() < 1e-12 && (fall / FF - 2.25).abs() < 1e-12, "rise {rise:e}, fall {fall:e}");
        // over the whole ramp the full swings give 3 and 4.5 fF
        let (rise, fall) = pin_capacitance(&arcs, &records, "A", (1, 0), ChargeTo::RampEnd, 1.8).unwrap();
        assert!((rise / FF - 3.0).abs() < 1e-12 && (fall / FF - 4.5).abs() < 1e-12, "rise {rise:e}, fall {fall:e}");
        // to the window's end every point's charge gives 9 fF
        let (rise, fall) = pin_capacitance(&arcs, &records, "A", (1, 0), ChargeTo::WindowEnd, 1.8).unwrap();
        assert!((rise / FF - 9.0).abs() < 1e-9 && (fall / FF - 9.0).abs() < 1e-9, "rise {rise:e}, fall {fall:e}");

        // no point at the entry, or a value that is not positive, fails
        assert!(pin_capacitance(&arcs, &records, "A", (2, 0), ChargeTo::Threshold, 1.8).is_err());
        let negative = vec![point(a, 0, (1, 0), -2.0, 3.0)];
        assert!(pin_capacitance(&arcs, &negative, "A", (1, 0), ChargeTo::Threshold, 1.8).is_err());
    }

    #[test]
    fn a_three_state_pin_capacitance_takes_the_enable_and_the_release_points() {
        // ebufn_4 TE_B: the enable moves it down (fall), the disable up (rise), whose release point gives it
        let arcs = cell_arcs("ebufn_4");
        let enable = arcs.iter().position(|x| x.timing_type == TimingType::ThreeStateEnable).unwrap();
        let disable = arcs.iter().position(|x| x.timing_type == TimingType::ThreeStateDisable).unwrap();
        let entry = (1, 0);
        let mut edge = crate::model::EdgeMeasure::timing("rise", 1e-11, 1e-11);
        edge.receiver = receiver(2.0, 5.0);
        edge.input_charge = -8.0 * FF * 1.8;
        let held = Measure::Disable(crate::model::DisableRecord { delay: 1e-11, enabled_current: 1e-4, input_charge: 9.0 * FF * 1.8 });
        let mut records = vec![
            record(PointKind::Enable, enable, 0, entry, Measure::Enable(edge)),
            record(PointKind::Disable, disable, 0, entry, held),
            record(PointKind::Release, disable, 0, entry, Measure::Release(receiver(3.0, 7.0))),
            record(PointKind::Release, disable, 0, (0, 0), Measure::Release(receiver(1.0, 70.0))),
        ];
        let mut full = vec![Vec::new(); arcs.len()];
        full[enable] = vec![0];
        full[disable] = vec![0];
        let arcs = pin_arcs(&arcs, &full);
        let (rise, fall) = pin_capacitance(&arcs, &records, "TE_B", entry, ChargeTo::Threshold, 1.8).unwrap();
        assert!((rise / FF - 3.0).abs() < 1e-12 && (fall / FF - 2.0).abs() < 1e-12, "rise {rise:e}, fall {fall:e}");
        let (rise, fall) = pin_capacitance(&arcs, &records, "TE_B", entry, ChargeTo::RampEnd, 1.8).unwrap();
        assert!((rise / FF - 7.0).abs() < 1e-12 && (fall / FF - 5.0).abs() < 1e-12, "rise {rise:e}, fall {fall:e}");
        // to the window's end the disable point's own charge gives the rise
        let (rise, fall) = pin_capacitance(&arcs, &records, "TE_B", entry, ChargeTo::WindowEnd, 1.8).unwrap();
        assert!((rise / FF - 9.0).abs() < 1e-9 && (fall / FF - 8.0).abs() < 1e-9, "rise {rise:e}, fall {fall:e}");

        // a disable point without its release point fails
        records.remove(2);
        let error = format!("{:#}", pin_capacitance(&arcs, &records, "TE_B", entry, ChargeTo::Threshold, 1.8).unwrap_err());
        assert!(error.contains("0 release points"), "{error}");
    }

    fn pin_table(edge: &str, piece: Piece, values: Vec<Vec<f64>>) -> ReceiverTable {
        let states = values.iter().map(|r| vec![0; r.len()]).collect();
        let values = values.into_iter().map(|r| r.into_iter().map(|v| v * FF).collect()).collect();
        ReceiverTable { input_edge: edge.into(), piece, threshold_pct: if piece == Piece::First { 50.0 } else { 100.0 }, table: Table2::new(vec![1e-11, 1e-10], vec![1e-15, 11e-15], values).unwrap(), states }
    }

    fn pin_cell(first: Vec<Vec<f64>>, second: Vec<Vec<f64>>) -> CellModel {
        // two arcs from A; the specify load is 4 x 1.5 fF = 6 fF, half way along the load index
        let arc = |output: &str, values: &Vec<Vec<f64>>| {
            let mut a = ArcModel::plain("A", Vec::new());
            a.output = output.into();
            a.receiver = ["rise", "fall"].iter().flat_map(|e| Piece::ALL.map(|p| pin_table(e, p, values.clone()))).collect();
            a
        };
        let output = |name: &str| OutputModel { name: name.into(), function: "!A".into(), three_state: None, capacitance: None, max_capacitance: 1e-13, max_capacitance_arc: String::new() };
        CellModel {
            name: "sky130_fd_sc_hd__nokit_1".into(),
            area: 1.0,
            inputs: vec![InputModel { name: "A".into(), rise_capacitance: 1.5 * FF, fall_capacitance: 1.0 * FF, receiver: Vec::new() }],
            outputs: vec![output("Y"), output("X")],
            arcs: vec![arc("Y", &first), arc("X", &second)],
            points: Vec::new(),
        }
    }

    #[test]
    fn a_pin_takes_the_largest_arc_at_each_slew_at_the_specify_load() {
        // at 6 fF each row's value is the mean of its two loads: Y gives 2 then 6 fF, X 3 then 5 fF
        let y = vec![vec![1.0, 3.0], vec![4.0, 8.0]];
        let x = vec![vec![2.0, 4.0], vec![-1.0, 11.0]];
        for (first, second, names) in [(y.clone(), x.clone(), ["A-X-negative_unate", "A-Y-negative_unate"]), (x.clone(), y.clone(), ["A-Y-negative_unate", "A-X-negative_unate"])] {
            let cell = pin_cell(first, second);
            let found = pin_receivers(&cell, "A").unwrap();
            assert_eq!(found.len(), 4);
            for table in &found {
                assert!((table.load - 6e-15).abs() < 1e-27, "{}", table.load);
                assert_eq!(table.slews, vec![1e-11, 1e-10]);
                assert!((table.values[0] - 3.0 * FF).abs() < 1e-27 && (table.values[1] - 6.0 * FF).abs() < 1e-27, "{:?}", table.values);
                assert_eq!(table.arcs, names.map(String::from).to_vec());
            }
        }
    }

    #[test]
    fn a_pin_without_a_table_or_beyond_its_loads_fails() {
        let y = vec![vec![1.0, 3.0], vec![4.0, 8.0]];
        let mut cell = pin_cell(y.clone(), y.clone());
        for arc in &mut cell.arcs {
            arc.receiver.retain(|t| !(t.input_edge == "fall" && t.piece == Piece::First));
        }
        let error = format!("{:#}", pin_receivers(&cell, "A").unwrap_err());
        assert!(error.contains("fall first"), "{error}");

        // 4 x 3 fF = 12 fF lies past the last load, 11 fF
        let mut cell = pin_cell(y.clone(), y);
        cell.inputs[0].rise_capacitance = 3.0 * FF;
        let error = format!("{:#}", pin_receivers(&cell, "A").unwrap_err());
        assert!(error.contains("outside"), "{error}");
    }

    #[test]
    fn clkinv_8_area_from_layout() {
        let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let area = layout_area(Path::new(&pdk), "sky130_fd_sc_hd__clkinv_8").unwrap();
        assert!((area - 5.98 * 2.72).abs() < 1e-9);
        assert!(layout_area(Path::new(&pdk), "sky130_fd_sc_hd__nokit_1").is_err());
    }
}
