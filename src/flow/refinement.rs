// ---------------------------------------------------------------------------
// refinement.rs  one refinement step at the interval midpoints
// ---------------------------------------------------------------------------

use crate::arcs::{Arc, TimingType};
use crate::config::Config;
use crate::index::{self, CellIndex, CornerIndex};
use crate::measure::Edge;
use crate::refine;
use crate::model::{CellModel, EdgeMeasure, Measure, PointKind, PointSpec, TableGroup};
use crate::table::Table2;
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use super::*;

/// One refinement step of a cell: the tables' misses at the interval midpoints, the index they ask for
/// and the cell's new entry of the committed index
pub struct CellRefinement {
    pub cell: String,
    pub midpoints: usize,
    pub tables: usize,
    /// misses by table name
    pub misses: BTreeMap<String, Vec<refine::Miss>>,
    /// index points added, with the output of a load point
    pub inserted: Vec<(Option<String>, refine::Insertion)>,
    pub unresolved: Vec<refine::Unresolved>,
    /// three-state outputs whose load index moved onto the output's own capacitance: output, own, shift (F)
    pub rebased: Vec<(String, f64, f64)>,
    /// points of the planned grids over every full-grid state of every output
    pub planned_points: usize,
    pub entry: CellIndex,
}

// Where a midpoint of an arc's table lies, and the state simulated there
pub(super) struct Midpoint {
    pub(super) arc: usize,
    pub(super) state: usize,
    pub(super) slew: f64,
    pub(super) index: f64,
}

/// A point off the grid at (slew, index) with the longest hold and shortest step of the grid points of its
/// arc and state around it; `external` is the deck's load, the index less a three-state output's own capacitance
#[allow(clippy::too_many_arguments)]
pub fn point_between(model: &CellModel, arc: usize, state: usize, kind: PointKind, id: usize, slew: f64, index: f64, external: f64) -> Result<PointSpec> {
    let table = &model.arcs[arc].tables.first().context("arc without a table")?.1.table;
    let (i, j) = (crate::table::interval(&table.index_1, slew), crate::table::interval(&table.index_2, index));
    let around: Vec<&PointSpec> = model
        .points
        .iter()
        .map(|r| &r.spec)
        .filter(|p| p.arc == arc && p.state == state && p.entry.is_some_and(|(a, b)| (a == i || a == i + 1) && (b == j || b == j + 1)))
        .collect();
    if around.is_empty() {
        bail!("no grid point of {} around {:e} s, {:e} F", model.arcs[arc].related_pin, slew, index);
    }
    let hold = around.iter().map(|p| p.hold).fold(0.0, f64::max);
    let step = around.iter().map(|p| p.step).fold(f64::INFINITY, f64::min);
    Ok(PointSpec { kind, id, arc, state, slew, load: external, hold, step, entry: None })
}

// The table's (delay, slew, start, lowest, highest) at one place, by output edge, from its candidates:
// the largest slew of any state, and the slowest state's other figures
pub(super) type Figures = [f64; 5];

pub(super) fn slowest_figures(candidates: &[(usize, &EdgeMeasure)]) -> Result<Figures> {
    let plain: Vec<(usize, f64, f64)> = candidates.iter().map(|(s, e)| (*s, e.delay, e.slew)).collect();
    let (state, delay, slew) = table_entry(&plain)?;
    let edge = candidates.iter().find(|(s, _)| *s == state).context("slowest state lost")?.1;
    Ok([delay, slew, edge.start_voltage, edge.min_voltage, edge.max_voltage])
}

// Each output edge's measures in a record
pub(super) fn record_edges<'a>(arc: &Arc, state: usize, measure: &'a Measure) -> Result<Vec<(Edge, &'a EdgeMeasure)>> {
    let edge = |m: &EdgeMeasure| if m.output_edge == "rise" { Edge::Rise } else { Edge::Fall };
    Ok(match measure {
        Measure::Edges(m) => vec![(edge(&m.input_rise), &m.input_rise), (edge(&m.input_fall), &m.input_fall)],
        Measure::Enable(m) => vec![(edge(m), m)],
        other => bail!("arc {} state {} has no output edge in {:?}", arc.key(), state, other),
    })
}

/// Simulates the midpoint of every interval of every table and plans the index that the misses ask for
pub fn refine_step(settings: &Settings, config: &Config, run: &str) -> Result<Vec<std::result::Result<CellRefinement, String>>> {
    let corner = config.corner(&settings.corner)?;
    let header = kit_header(&settings.pdk_root, &corner.name)?;
    let (setups, alive) = cell_setups(settings, config)?;
    let limits = config.grid.refine_limits();
    let committed = CornerIndex::read(&settings.root, &corner.name)?;
    let seed = config.grid.seed_slews()?;

    // Midpoints of every arc and full-grid state; disable tables have one variable and are not refined
    let mut models = Vec::new();
    let mut points: Vec<Vec<PointSpec>> = Vec::new();
    let mut places: Vec<BTreeMap<usize, Midpoint>> = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        let path = settings.results().join(format!("{}.json", setup.cell.name));
        let model = match alive[c].as_ref() {
            Some(reason) => Err(reason.clone()),
            None => CellModel::read(&path)
                .map_err(|e| format!("{:#}; run `egwave characterise` first", e))
                .and_then(|model| on_committed_index(&model, committed.cell(&setup.cell.name), &seed).map(|_| model).map_err(|e| format!("{:#}", e))),
        };
        let mut cell_points = Vec::new();
        let mut cell_places = BTreeMap::new();
        if let Ok(model) = &model {
            for (a, arc) in setup.arcs.iter().enumerate() {
                let kind = match arc.timing_type {
                    TimingType::Combinational => PointKind::Edges,
                    TimingType::ThreeStateEnable => PointKind::Enable,
                    TimingType::ThreeStateDisable => PointKind::Disable,
                };
                let table = &model.arcs[a].table(TableGroup::CellRise).context("arc without cell_rise")?.table;
                let own = model.outputs.iter().find(|o| o.name == arc.output).and_then(|o| o.capacitance).map(|(r, f)| 0.5 * (r + f)).unwrap_or(0.0);

                // A disable table has one variable: the middle of each slew interval at its one light load
                let mids = if kind == PointKind::Disable {
                    ensure!(table.index_2.len() == 1, "disable table of {} has {} loads, not one", arc.key(), table.index_2.len());
                    table.index_1.windows(2).map(|w| (0.5 * (w[0] + w[1]), table.index_2[0] + own)).collect()
                } else {
                    refine::midpoints(&table.index_1, &table.index_2)?
                };
                for &state in &model.arcs[a].full_grid_states {
                    for &(slew, index) in &mids {
                        let id = cell_points.len();
                        cell_points.push(point_between(model, a, state, kind, id, slew, index, index - own)?);
                        cell_places.insert(id, Midpoint { arc: a, state, slew, index });
                    }
                }
            }
        }
        models.push(model);
        points.push(cell_points);
        places.push(cell_places);
    }
    let (jobs, _) = sized_jobs(settings, config, corner, &header, &setups, &points, "refine")?;
    let (measured, _) = run_points(jobs, &setups, &header, corner, &config.grid, settings.workers)?;

    let mut out = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        let model = match &models[c] {
            Ok(model) => model,
            Err(reason) => {
                out.push(Err(reason.clone()));
                continue;
            }
        };
        let steps = committed.cell(&setup.cell.name).map_or(0, |entry| entry.steps);
        let result = plan_cell(setup, model, &places[c], &measured[c], corner.vdd, config.grid.load_first_pf * 1e-12, &limits)
            .and_then(|mut step| {
                step.entry = step_entry(&step, steps, run)?;
                Ok(step)
            })
            .map_err(|e| format!("{:#}", e));
        out.push(result);
    }
    Ok(out)
}

// The index of a model's tables: the slew index and each output's load index, disable tables aside
pub(super) fn model_index(model: &CellModel) -> Result<(Vec<f64>, BTreeMap<String, Vec<f64>>)> {
    let mut slews: Option<Vec<f64>> = None;
    let mut loads = BTreeMap::new();
    for arc in model.arcs.iter().filter(|arc| arc.timing_type != TimingType::ThreeStateDisable) {
        let table = &arc.table(TableGroup::CellRise).with_context(|| format!("arc {} without cell_rise", arc.related_pin))?.table;
        if let Some(slews) = &slews {
            ensure!(slews == &table.index_1, "arcs of {} disagree on the slew index", model.name);
        }
        slews = Some(table.index_1.clone());
        loads.insert(arc.output.clone(), table.index_2.clone());
    }
    Ok((slews.with_context(|| format!("{} has no two-variable table", model.name))?, loads))
}

// Fails when a model was characterised on another index than the committed one (or the seed, for a cell
// without an entry), since its midpoints would then check tables that no run makes
pub fn on_committed_index(model: &CellModel, entry: Option<&CellIndex>, seed: &[f64]) -> Result<()> {
    let (slews, loads) = model_index(model)?;
    let stale = || format!("the results of {} were characterised on another index than config/index/ holds; run `egwave characterise` first", model.name);
    match entry {
        Some(entry) => {
            ensure!(index::same_index(&slews, &entry.slews()), "{}", stale());
            for (output, index) in &loads {
                ensure!(index::same_index(index, &entry.loads(output)?), "{}", stale());
            }
        }
        None => ensure!(index::same_index(&slews, seed), "{}", stale()),
    }
    Ok(())
}

// The cell's new committed entry after a step: settled when the step added no point and moved no index,
// and then with the worst miss of every table that still misses
pub(super) fn step_entry(step: &CellRefinement, steps_before: usize, run: &str) -> Result<CellIndex> {
    let settled = step.inserted.is_empty() && step.rebased.is_empty();
    let mut left_out = Vec::new();
    if settled {
        for (table, misses) in &step.misses {
            let worst = misses.iter().max_by(|a, b| a.excess().total_cmp(&b.excess())).context("a table with misses has none")?;
            let (scale, unit) = if table.contains("voltage") { (1e-3, "mV") } else { (1e-12, "ps") };
            left_out.push(index::TableMiss {
                table: table.clone(),
                slew_ns: worst.slew * 1e9,
                index_pf: worst.load * 1e12,
                unit: unit.to_string(),
                table_value: worst.interpolated / scale,
                ngspice: worst.simulated / scale,
                limit: worst.limit / scale,
            });
        }
    }
    let entry = CellIndex {
        name: step.cell.clone(),
        steps: steps_before + usize::from(!settled),
        settled,
        run: run.to_string(),
        slew_ns: step.entry.slew_ns.clone(),
        outputs: step.entry.outputs.clone(),
        left_out,
    };
    entry.check()?;
    Ok(entry)
}

// Misses of a three_state_disable arc's two delay tables, which have one variable, slew, at one light load.
// The output edge of a disable state follows its driven level: a driven high output falls to mid-supply.
pub(super) fn disable_misses(
    arc: &Arc,
    a: usize,
    model: &CellModel,
    places: &BTreeMap<usize, Midpoint>,
    measured: &BTreeMap<usize, std::result::Result<Measure, String>>,
    limits: &refine::Limits,
) -> Result<Vec<(String, Vec<refine::Miss>)>> {
    let grid_table = &model.arcs[a].table(TableGroup::CellRise).context("disable arc without cell_rise")?.table;
    let (slews, load) = (&grid_table.index_1, *grid_table.index_2.first().context("disable table without a load")?);
    let edge_of = |state: usize| -> Result<Edge> {
        let driven = arc.states.get(state).and_then(|s| s.driven).with_context(|| format!("disable state {} of {} without a driven level", state, arc.key()))?;
        Ok(if driven { Edge::Fall } else { Edge::Rise })
    };
    let delay_of = |measure: &Measure| -> Result<f64> {
        match measure {
            Measure::Disable(d) => Ok(d.delay),
            other => bail!("disable arc {} holds {:?}", arc.key(), other),
        }
    };
    let mut out = Vec::new();
    for output_edge in [Edge::Rise, Edge::Fall] {
        let mut at_grid: Vec<Vec<(usize, f64, f64)>> = vec![Vec::new(); slews.len()];
        for record in model.points.iter().filter(|r| r.spec.arc == a) {
            let (i, _) = record.spec.entry.context("grid point without an entry")?;
            if edge_of(record.spec.state)? == output_edge {
                at_grid[i].push((record.spec.state, delay_of(&record.measure)?, 0.0));
            }
        }
        if at_grid.iter().all(|c| c.is_empty()) {
            continue;
        }
        let mut values = Vec::with_capacity(slews.len());
        for (i, candidates) in at_grid.iter().enumerate() {
            values.push(slowest_state(candidates).with_context(|| format!("{} entry {}", arc.key(), i))?.1);
        }
        let mut at_mid: BTreeMap<u64, Vec<(usize, f64, f64)>> = BTreeMap::new();
        for (id, place) in places.iter().filter(|(_, p)| p.arc == a) {
            let measure = measured
                .get(id)
                .context("a midpoint was not simulated")?
                .as_ref()
                .map_err(|e| anyhow::anyhow!("midpoint of {} at {:e} s: {}", arc.key(), place.slew, e))?;
            if edge_of(place.state)? == output_edge {
                at_mid.entry(place.slew.to_bits()).or_default().push((place.state, delay_of(measure)?, 0.0));
            }
        }
        let mut simulated = Vec::new();
        for (slew, candidates) in &at_mid {
            simulated.push((f64::from_bits(*slew), slowest_state(candidates)?.1));
        }
        let name = format!("{}/delay_{}", arc.key(), if output_edge == Edge::Rise { "rise" } else { "fall" });
        let table = crate::table::Table1::new(slews.clone(), values)?;
        let found = refine::misses_by_slew(&table, &simulated, load, refine::Figure::Time, limits).with_context(|| format!("table {}", name))?;
        out.push((name, found));
    }
    Ok(out)
}

// Misses of one cell's tables and the index they ask for
pub(super) fn plan_cell(
    setup: &CellSetup,
    model: &CellModel,
    places: &BTreeMap<usize, Midpoint>,
    measured: &BTreeMap<usize, std::result::Result<Measure, String>>,
    vdd: f64,
    first_load: f64,
    limits: &refine::Limits,
) -> Result<CellRefinement> {
    let names = ["delay", "slew", "start_voltage", "min_voltage", "max_voltage"];
    let mut misses: BTreeMap<String, Vec<refine::Miss>> = BTreeMap::new();
    let mut tables = 0;
    let mut by_output: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut slew_only: BTreeMap<String, Vec<refine::Miss>> = BTreeMap::new();
    for (a, arc) in setup.arcs.iter().enumerate() {
        if arc.timing_type == TimingType::ThreeStateDisable {
            for (name, found) in disable_misses(arc, a, model, places, measured, limits)? {
                tables += 1;
                if !found.is_empty() {
                    misses.insert(name.clone(), found.clone());
                    slew_only.insert(name, found);
                }
            }
            continue;
        }
        let grid_table = &model.arcs[a].table(TableGroup::CellRise).context("arc without cell_rise")?.table;
        let (slews, index) = (&grid_table.index_1, &grid_table.index_2);

        // Figures of the slowest state at every grid entry and every midpoint, by output edge
        for output_edge in [Edge::Rise, Edge::Fall] {
            let mut at_grid = vec![vec![Vec::new(); index.len()]; slews.len()];
            let full = &model.arcs[a].full_grid_states;
            for record in model.points.iter().filter(|r| r.spec.arc == a && full.contains(&r.spec.state)) {
                let (i, j) = record.spec.entry.context("grid point without an entry")?;
                for (edge, m) in record_edges(arc, record.spec.state, &record.measure)? {
                    if edge == output_edge {
                        at_grid[i][j].push((record.spec.state, m));
                    }
                }
            }
            let mut at_mid: BTreeMap<(u64, u64), Vec<(usize, &EdgeMeasure)>> = BTreeMap::new();
            for (id, place) in places.iter().filter(|(_, p)| p.arc == a) {
                let measure = measured
                    .get(id)
                    .context("a midpoint was not simulated")?
                    .as_ref()
                    .map_err(|e| anyhow::anyhow!("midpoint of {} at {:e} s, {:e} F: {}", arc.key(), place.slew, place.index, e))?;
                for (edge, m) in record_edges(arc, place.state, measure)? {
                    if edge == output_edge {
                        at_mid.entry((place.slew.to_bits(), place.index.to_bits())).or_default().push((place.state, m));
                    }
                }
            }
            let mut grid_values = [vec![vec![0.0; index.len()]; slews.len()], vec![vec![0.0; index.len()]; slews.len()], vec![vec![0.0; index.len()]; slews.len()], vec![vec![0.0; index.len()]; slews.len()], vec![vec![0.0; index.len()]; slews.len()]];
            for i in 0..slews.len() {
                for j in 0..index.len() {
                    let figures = slowest_figures(&at_grid[i][j]).with_context(|| format!("{} entry ({}, {})", arc.key(), i, j))?;
                    for k in 0..5 {
                        grid_values[k][i][j] = figures[k];
                    }
                }
            }
            let mut mid_values: [Vec<(f64, f64, f64)>; 5] = Default::default();
            for ((slew, place), candidates) in &at_mid {
                let figures = slowest_figures(candidates)?;
                for k in 0..5 {
                    mid_values[k].push((f64::from_bits(*slew), f64::from_bits(*place), figures[k]));
                }
            }
            let edge_name = if output_edge == Edge::Rise { "rise" } else { "fall" };
            let figures = [
                refine::Figure::Time,
                refine::Figure::Time,
                refine::Figure::start(output_edge, 0.0, vdd),
                refine::Figure::lowest(0.0),
                refine::Figure::highest(vdd),
            ];
            for k in 0..5 {
                let table = Table2::new(slews.clone(), index.clone(), grid_values[k].clone())?;
                let name = format!("{}/{}_{}", arc.key(), names[k], edge_name);
                let found = refine::misses(&table, &mid_values[k], figures[k], limits).with_context(|| format!("table {}", name))?;
                tables += 1;
                by_output.entry(arc.output.clone()).or_default().push(name.clone());
                if !found.is_empty() {
                    misses.insert(name, found);
                }
            }
        }
    }

    // One plan for the cell: its outputs share the slew index and the cap, each on its own load index
    let mut outputs = Vec::new();
    let mut slew_index: Option<Vec<f64>> = None;
    for (output, names) in &by_output {
        let a = setup.arcs.iter().position(|arc| arc.output == *output && arc.timing_type != TimingType::ThreeStateDisable).context("output without an arc")?;
        let table = &model.arcs[a].table(TableGroup::CellRise).context("arc without cell_rise")?.table;
        slew_index.get_or_insert_with(|| table.index_1.clone());
        let own: BTreeMap<String, Vec<refine::Miss>> = misses.iter().filter(|(n, _)| names.contains(n)).map(|(n, m)| (n.clone(), m.clone())).collect();
        let grids: usize = model.arcs.iter().filter(|arc| arc.output == *output && arc.timing_type != TimingType::ThreeStateDisable).map(|arc| arc.full_grid_states.len()).sum();
        outputs.push(refine::OutputMisses { load_index: table.index_2.clone(), grids, misses: own });
    }
    let slew_index = slew_index.context("a cell without a table to refine")?;
    let mut plan = refine::cell_insertions(&slew_index, &outputs, &slew_only, limits)?;
    let names: Vec<&String> = by_output.keys().collect();

    // A three-state output's index is its own capacitance plus the external loads, so it follows the own
    // capacitance that this characterisation measured
    let mut rebased = Vec::new();
    for (o, name) in names.iter().enumerate() {
        let output = setup.cell.outputs.iter().find(|out| &&out.name == name).with_context(|| format!("output {} is not in the cell list", name))?;
        if output.three_state.is_none() {
            continue;
        }
        let (rise, fall) = model
            .outputs
            .iter()
            .find(|out| &&out.name == name)
            .and_then(|out| out.capacitance)
            .with_context(|| format!("three-state output {} has no measured capacitance", name))?;
        let own = 0.5 * (rise + fall);
        let (index, shift) = rebased_index(&plan.load_indices[o], own, first_load)?;
        if shift != 0.0 {
            plan.load_indices[o] = index;
            rebased.push((name.to_string(), own, shift));
        }
    }
    let planned_points = plan.load_indices.iter().zip(&outputs).map(|(loads, o)| plan.slew_index.len() * loads.len() * o.grids).sum();
    let entry = CellIndex {
        name: setup.cell.name.clone(),
        steps: 0,
        settled: false,
        run: String::new(),
        slew_ns: plan.slew_index.iter().map(|s| s * 1e9).collect(),
        outputs: names.iter().zip(&plan.load_indices).map(|(name, loads)| index::OutputIndex { name: name.to_string(), index_pf: loads.iter().map(|c| c * 1e12).collect() }).collect(),
        left_out: Vec::new(),
    };
    let inserted = plan.inserted.into_iter().map(|(o, insertion)| (o.map(|o| names[o].clone()), insertion)).collect();
    Ok(CellRefinement { cell: setup.cell.name.clone(), midpoints: places.len(), tables, misses, inserted, unresolved: plan.unresolved, rebased, planned_points, entry })
}

/// A three-state output's load index moved by one shift so that its first point is the own capacitance
/// plus the first grid load, with the shift; every external load keeps its value. An index already there
/// within a millionth of the first load is kept, with a shift of zero.
pub(super) fn rebased_index(index: &[f64], own: f64, first_load: f64) -> Result<(Vec<f64>, f64)> {
    ensure!(own.is_finite() && own > 0.0, "three-state output capacitance must be positive, got {:e} F", own);
    ensure!(first_load.is_finite() && first_load > 0.0, "first grid load must be positive, got {:e} F", first_load);
    let first = *index.first().context("an empty load index")?;
    ensure!(index.iter().all(|c| c.is_finite()) && index.windows(2).all(|w| w[1] > w[0]), "load index must rise, got {:?}", index);
    let shift = own + first_load - first;
    if shift.abs() <= 1e-6 * first_load {
        return Ok((index.to_vec(), 0.0));
    }
    Ok((index.iter().map(|c| c + shift).collect(), shift))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::Sense;
    use crate::model::{ArcModel, DisableRecord, PointMeasure, PointRecord, Quantity, TableModel, Variable};

    #[test]
    fn midpoints_take_the_longest_hold_and_shortest_step_around_them() {
        let edge = EdgeMeasure::timing("rise", 0.0, 0.0);
        let record = |i: usize, j: usize, hold: f64, step: f64| PointRecord {
            spec: PointSpec { kind: PointKind::Edges, id: 3 * i + j, arc: 0, state: 0, slew: 0.0, load: 0.0, hold, step, entry: Some((i, j)) },
            job: "grid_000".into(),
            measure: Measure::Edges(PointMeasure { input_rise: edge.clone(), input_fall: edge.clone() }),
        };
        // the interval (1, 1) holds the longest hold at (2, 1) and the shortest step at (1, 2); (0, 0) lies outside it
        let points = vec![
            record(0, 0, 9e-9, 1e-14),
            record(1, 1, 1e-9, 2e-12),
            record(2, 1, 3e-9, 2e-12),
            record(1, 2, 1e-9, 5e-13),
            record(2, 2, 2e-9, 1e-12),
        ];
        let mut model = one_arc_model(vec![1e-11, 2e-11, 4e-11], vec![1e-15, 2e-15, 4e-15]);
        model.points = points;
        let point = point_between(&model, 0, 0, PointKind::Edges, 7, 3e-11, 3e-15, 2e-15).unwrap();
        assert_eq!((point.hold, point.step, point.load, point.id), (3e-9, 5e-13, 2e-15, 7));
        model.points.reverse();
        let point = point_between(&model, 0, 0, PointKind::Edges, 7, 3e-11, 3e-15, 2e-15).unwrap();
        assert_eq!((point.hold, point.step), (3e-9, 5e-13));
        assert!(point_between(&model, 0, 1, PointKind::Edges, 7, 3e-11, 3e-15, 2e-15).is_err());
    }

    #[test]
    fn midpoint_figures_take_the_largest_slew_and_the_slowest_states_voltages() {
        let edge = |delay: f64, slew: f64, start: f64| EdgeMeasure {
            output_edge: "rise".into(),
            delay,
            slew,
            start_voltage: start,
            final_voltage: 1.8,
            min_voltage: start - 0.1,
            min_time: 0.0,
            max_voltage: 1.9,
            max_time: 0.0,
            swing: 1.8,
            input_charge: 0.0,
            supply_charge: 0.0,
            receiver: Default::default(),
        };
        let (slow, wide) = (edge(3e-11, 4e-11, 0.01), edge(2e-11, 5e-11, 0.02));
        let expected = [3e-11, 5e-11, 0.01, 0.01 - 0.1, 1.9];
        assert_eq!(slowest_figures(&[(0, &slow), (1, &wide)]).unwrap(), expected);
        assert_eq!(slowest_figures(&[(1, &wide), (0, &slow)]).unwrap(), expected);
        assert!(slowest_figures(&[]).is_err());
    }

    fn one_arc_model(slews: Vec<f64>, loads: Vec<f64>) -> CellModel {
        let (n1, n2) = (slews.len(), loads.len());
        let table = TableModel {
            variable_1: Variable::InputNetTransition,
            variable_2: Some(Variable::TotalOutputNetCapacitance),
            unit: Quantity::Time,
            table: Table2::new(slews, loads, vec![vec![1e-11; n2]; n1]).unwrap(),
        };
        let arc = ArcModel {
            related_pin: "A".into(),
            output: "Y".into(),
            sense: Sense::NegativeUnate,
            timing_type: TimingType::Combinational,
            states: vec!["none".into()],
            when: None,
            tables: vec![(TableGroup::CellRise, table)],
            slowest_rise: Vec::new(),
            slowest_fall: Vec::new(),
            full_grid_states: vec![0],
            receiver: Vec::new(),
        };
        CellModel { name: "x".into(), area: 1.0, inputs: Vec::new(), outputs: Vec::new(), arcs: vec![arc], points: Vec::new() }
    }

    fn committed_entry() -> CellIndex {
        CellIndex {
            name: "x".into(),
            steps: 1,
            settled: false,
            run: "R1".into(),
            slew_ns: vec![0.01, 0.1, 1.5],
            outputs: vec![index::OutputIndex { name: "Y".into(), index_pf: vec![0.0005, 0.01, 0.2] }],
            left_out: Vec::new(),
        }
    }

    #[test]
    fn refinement_needs_results_on_the_committed_index() {
        let entry = committed_entry();
        let seed = vec![1e-11, 1e-10, 1.5e-9];
        let on_it = one_arc_model(entry.slews(), entry.loads("Y").unwrap());
        assert!(on_committed_index(&on_it, Some(&entry), &seed).is_ok());
        assert!(on_committed_index(&on_it, None, &seed).is_ok());

        let other_slews = one_arc_model(vec![1e-11, 2e-10, 1.5e-9], entry.loads("Y").unwrap());
        assert!(on_committed_index(&other_slews, Some(&entry), &seed).is_err());
        assert!(on_committed_index(&other_slews, None, &seed).is_err());
        let other_loads = one_arc_model(entry.slews(), vec![5e-16, 1e-14, 2e-13, 3e-13]);
        assert!(on_committed_index(&other_loads, Some(&entry), &seed).is_err());
        let mut no_output = entry.clone();
        no_output.outputs[0].name = "Z".into();
        assert!(on_committed_index(&on_it, Some(&no_output), &seed).is_err());
    }

    #[test]
    fn a_step_settles_only_when_it_adds_nothing() {
        let miss = |error: f64| refine::Miss { slew: 1.151e-9, load: 7.6e-16, interpolated: 4.375e-11, simulated: 4.375e-11 + error, error, limit: 1.15e-12 };
        let mut step = CellRefinement {
            cell: "x".into(),
            midpoints: 16,
            tables: 2,
            misses: [
                ("A-Y-negative_unate/delay_fall".to_string(), vec![miss(1.2e-12), miss(2.31e-12), miss(1.5e-12)]),
                ("A-Y-negative_unate/min_voltage_rise".to_string(), vec![refine::Miss { slew: 1e-11, load: 5e-16, interpolated: -0.11315, simulated: -0.09954, error: 0.01361, limit: 0.005 }]),
            ]
            .into_iter()
            .collect(),
            inserted: vec![(None, refine::Insertion { axis: refine::Axis::Slew, value: 1.151e-9 })],
            unresolved: Vec::new(),
            rebased: Vec::new(),
            planned_points: 12,
            entry: committed_entry(),
        };
        let refined = step_entry(&step, 1, "R2").unwrap();
        assert_eq!((refined.steps, refined.settled, refined.left_out.len(), refined.run.as_str()), (2, false, 0, "R2"));

        step.inserted.clear();
        let settled = step_entry(&step, 2, "R3").unwrap();
        assert_eq!((settled.steps, settled.settled), (2, true));
        assert_eq!(settled.left_out.len(), 2);
        let delay = &settled.left_out[0];
        assert_eq!((delay.table.as_str(), delay.unit.as_str()), ("A-Y-negative_unate/delay_fall", "ps"));
        assert!((delay.ngspice - delay.table_value - 2.31).abs() < 1e-9, "the worst of the three misses, in ps");
        assert!((delay.slew_ns - 1.151).abs() < 1e-12 && (delay.index_pf - 0.00076).abs() < 1e-12);
        let voltage = &settled.left_out[1];
        assert_eq!(voltage.unit, "mV");
        assert!((voltage.table_value + 113.15).abs() < 1e-9 && (voltage.limit - 5.0).abs() < 1e-12);
        assert_eq!(settled.left_out_arcs(), vec!["A-Y-negative_unate".to_string()]);

        // a moved three-state index asks for a characterisation on it before the cell can settle
        step.rebased.push(("Z".into(), 8.52e-15, 3.0e-16));
        let moved = step_entry(&step, 2, "R4").unwrap();
        assert_eq!((moved.steps, moved.settled, moved.left_out.len()), (3, false, 0));
    }

    #[test]
    fn a_three_state_index_follows_its_own_capacitance() {
        // ebufn_4's Z: the index built on 8.22 fF, and 8.52 fF measured from a DC start
        let first = 5e-16;
        let external = [5e-16, 1.1e-15, 2.4e-15, 5.3e-15];
        let index: Vec<f64> = external.iter().map(|c| c + 8.22e-15).collect();
        let (moved, shift) = rebased_index(&index, 8.52e-15, first).unwrap();
        assert!((shift - 3.0e-16).abs() < 1e-24);
        for (m, e) in moved.iter().zip(external) {
            assert!((m - 8.52e-15 - e).abs() < 1e-24, "external load {e:e} kept");
        }

        // a smaller own capacitance moves it down
        let (down, shift) = rebased_index(&index, 8.02e-15, first).unwrap();
        assert!((shift + 2.0e-16).abs() < 1e-24 && (down[0] - 8.52e-15).abs() < 1e-24);

        // within a millionth of the first load it stays, just past it moves
        let (kept, shift) = rebased_index(&index, 8.22e-15 + 0.9e-6 * first, first).unwrap();
        assert_eq!((kept, shift), (index.clone(), 0.0));
        let (_, shift) = rebased_index(&index, 8.22e-15 + 1.1e-6 * first, first).unwrap();
        assert!(shift > 0.0);

        // garbled input fails
        assert!(rebased_index(&[], 8.52e-15, first).is_err());
        assert!(rebased_index(&index, 0.0, first).is_err());
        assert!(rebased_index(&index, f64::NAN, first).is_err());
        assert!(rebased_index(&index, 8.52e-15, -first).is_err());
        assert!(rebased_index(&[1e-14, 9e-15], 8.52e-15, first).is_err());
    }

    #[test]
    fn cells_without_an_entry_take_the_seed_index() {
        let grid = Config::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap().grid;
        let seed = grid.seed_slews().unwrap();
        assert_eq!(seed.len(), grid.slew_points);
        assert!(seed.iter().any(|s| *s == grid.capacitance_slew().unwrap()));
        let index = CornerIndex { corner: "tt".into(), cells: vec![committed_entry()] };
        let setup = |name: &str| CellSetup {
            cell: Cell { name: name.into(), inputs: vec!["A".into()], outputs: Vec::new() },
            arcs: Vec::new(),
            netlist: String::new(),
            ports: Vec::new(),
            dir: PathBuf::new(),
        };
        let slews = cell_slews(&[setup("x"), setup("y")], &index, &grid).unwrap();
        assert_eq!(slews[0], committed_entry().slews());
        assert_eq!(slews[1], seed);
    }

    #[test]
    fn disable_tables_are_refined_along_slew_by_driven_level() {
        use crate::arcs::SideState;
        let state = |driven: bool| SideState { levels: [("A".to_string(), driven)].into_iter().collect(), driven: Some(driven) };
        let arc = Arc { related_pin: "TE_B".into(), output: "Z".into(), sense: Sense::PositiveUnate, timing_type: TimingType::ThreeStateDisable, states: vec![state(false), state(true)] };
        let (slews, light) = (vec![1e-11, 1e-10, 1e-9], 5e-16);
        // the low-driven state (rise) is a straight line in slew; the high-driven one (fall) bends at the last interval
        let rise = [100e-12, 120e-12, 300e-12];
        let fall = [200e-12, 220e-12, 400e-12];
        let mut model = one_arc_model(slews.clone(), vec![light, 2.0 * light]);
        model.arcs[0].timing_type = TimingType::ThreeStateDisable;
        model.arcs[0].tables[0].1.table = Table2::new(slews.clone(), vec![light], vec![vec![0.0]; 3]).unwrap();
        let disable = |delay: f64| Measure::Disable(DisableRecord { delay, enabled_current: 1e-4, input_charge: 0.0 });
        let spec = |id: usize, state: usize, i: usize| PointSpec { kind: PointKind::Disable, id, arc: 0, state, slew: slews[i], load: light, hold: 1e-9, step: 1e-12, entry: Some((i, 0)) };
        for i in 0..3 {
            model.points.push(PointRecord { spec: spec(2 * i, 0, i), job: "grid_000".into(), measure: disable(rise[i]) });
            model.points.push(PointRecord { spec: spec(2 * i + 1, 1, i), job: "grid_000".into(), measure: disable(fall[i]) });
        }
        // midpoints: rise on its line; fall 10% above the line in the last interval (310 ps against 341 ps)
        let mids = [(0.5 * (slews[0] + slews[1]), 110e-12, 210e-12), (0.5 * (slews[1] + slews[2]), 210e-12, 341e-12)];
        let mut places = BTreeMap::new();
        let mut measured = BTreeMap::new();
        for (k, (slew, r, f)) in mids.iter().enumerate() {
            places.insert(2 * k, Midpoint { arc: 0, state: 0, slew: *slew, index: light });
            places.insert(2 * k + 1, Midpoint { arc: 0, state: 1, slew: *slew, index: light });
            measured.insert(2 * k, Ok(disable(*r)));
            measured.insert(2 * k + 1, Ok(disable(*f)));
        }
        let found = disable_misses(&arc, 0, &model, &places, &measured, &refine::Limits::default()).unwrap();
        let names: Vec<&str> = found.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["TE_B-Z-positive_unate-three_state_disable/delay_rise", "TE_B-Z-positive_unate-three_state_disable/delay_fall"]);
        assert!(found[0].1.is_empty());
        assert_eq!(found[1].1.len(), 1);
        let miss = &found[1].1[0];
        assert_eq!((miss.slew, miss.load), (mids[1].0, light));
        assert!((miss.interpolated - 310e-12).abs() < 1e-18 && (miss.simulated - 341e-12).abs() < 1e-18);

        // the states swapped: the bend follows the driven level into the rise table
        let mut swapped = arc.clone();
        swapped.states.reverse();
        let found = disable_misses(&swapped, 0, &model, &places, &measured, &refine::Limits::default()).unwrap();
        assert_eq!((found[0].1.len(), found[1].1.len()), (1, 0));

        // a midpoint that was not simulated fails
        measured.remove(&3);
        assert!(disable_misses(&arc, 0, &model, &places, &measured, &refine::Limits::default()).is_err());
    }
}
