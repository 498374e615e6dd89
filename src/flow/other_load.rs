// ---------------------------------------------------------------------------
// other_load.rs  a two-output cell's delay tables against the load on its other output
// ---------------------------------------------------------------------------
//
// The flow's decks load the output that a point does not measure with the first grid load. This runs
// the table corners of every arc of a two-output cell again through the same deck with the other
// output at that load, at its own last grid load, and at the measured output's load (as signoff's
// decks load both), and compares each delay with the table.

use crate::config::Config;
use crate::kit::KitHeader;
use crate::measure::Edge;
use crate::model::{CellModel, PointKind, PointSpec, TableGroup};
use crate::spice::{self, Job};
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write as _;
use super::*;

/// The load on the output that a point does not measure
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum OtherLoad {
    /// the first grid load, as the flow's decks put it
    First,
    /// the other output's last grid load
    Last,
    /// the measured output's own load, as signoff's decks put it
    Same,
}

impl OtherLoad {
    pub const ALL: [OtherLoad; 3] = [OtherLoad::First, OtherLoad::Last, OtherLoad::Same];

    pub fn name(self) -> &'static str {
        match self {
            OtherLoad::First => "first",
            OtherLoad::Last => "last",
            OtherLoad::Same => "same",
        }
    }
}

/// One recorded grid point at a table corner, with the loads that the other output takes
#[derive(Clone, Debug)]
pub struct Case {
    pub arc: usize,
    pub entry: (usize, usize),
    /// the recorded point, at the side state that the delay table holds there for `edges`
    pub spec: PointSpec,
    /// the output edges whose table holds this point's state at the entry
    pub edges: Vec<Edge>,
    pub other: String,
    /// the other output's load for First, Last and Same
    pub loads: [f64; 3],
}

/// The output that an arc of a two-output cell does not drive, and its last grid load
fn other_output(model: &CellModel, output: &str) -> Result<(String, f64)> {
    ensure!(model.outputs.len() == 2, "{} has {} outputs; the other-load check takes two", model.name, model.outputs.len());
    let other = model.outputs.iter().find(|o| o.name != output).with_context(|| format!("{} has no output beside {}", model.name, output))?;
    let arc = model.arcs.iter().find(|a| a.output == other.name).with_context(|| format!("{} output {} has no arc, so no load index", model.name, other.name))?;
    let (_, table) = arc.tables.first().with_context(|| format!("{} {} has no table", model.name, arc.key()))?;
    let last = *table.table.index_2.last().with_context(|| format!("{} {} has no load index", model.name, arc.key()))?;
    Ok((other.name.clone(), last))
}

/// A grid entry named by arc key, slew and load (s, F), run beside the table corners
#[derive(Clone, Debug, PartialEq)]
pub struct Named {
    pub arc: String,
    pub slew: f64,
    pub load: f64,
}

impl Named {
    /// Parses `ARC,SLEW_PS,LOAD_FF`
    pub fn parse(text: &str) -> Result<Named> {
        let parts: Vec<&str> = text.split(',').map(str::trim).collect();
        ensure!(parts.len() == 3, "a point is ARC,SLEW_PS,LOAD_FF, not {:?}", text);
        let number = |k: usize, what: &str| -> Result<f64> {
            let value: f64 = parts[k].parse().with_context(|| format!("the {} of {:?} is not a number", what, text))?;
            ensure!(value.is_finite() && value > 0.0, "the {} of {:?} is not positive", what, text);
            Ok(value)
        };
        Ok(Named { arc: parts[0].to_string(), slew: number(1, "slew")? * 1e-12, load: number(2, "load")? * 1e-15 })
    }
}

/// The grid entry of a named point in an arc's table: the nearest index point, which must lie within
/// 0.1% of the named value
fn entry_of(index: &[f64], value: f64, what: &str) -> Result<usize> {
    let (k, nearest) = index
        .iter()
        .enumerate()
        .min_by(|a, b| (a.1 - value).abs().total_cmp(&(b.1 - value).abs()))
        .context("an empty index")?;
    ensure!((nearest - value).abs() <= 1e-3 * value.abs(), "the {} {:e} is not a grid point; the nearest is {:e}", what, value, nearest);
    Ok(k)
}

/// The cases of a two-output cell: at each of the four corners of every combinational arc's tables and at
/// each `named` entry, the recorded point of each side state that a delay table holds there. A missing
/// record, or a named point off the grid or of no arc, fails.
pub fn cases(model: &CellModel, first_load: f64, named: &[Named]) -> Result<Vec<Case>> {
    for point in named {
        ensure!(model.arcs.iter().any(|a| a.key() == point.arc), "{} has no arc {}", model.name, point.arc);
    }
    let mut out = Vec::new();
    for (a, arc) in model.arcs.iter().enumerate() {
        ensure!(arc.timing_type == crate::arcs::TimingType::Combinational, "{} {}: the other-load check takes combinational arcs", model.name, arc.key());
        let (other, last) = other_output(model, &arc.output)?;
        let (_, rise) = arc.tables.iter().find(|(g, _)| *g == TableGroup::CellRise).with_context(|| format!("{} {} has no cell_rise", model.name, arc.key()))?;
        let (n1, n2) = (rise.table.index_1.len(), rise.table.index_2.len());
        // the corners, each once on an axis of one point, then the named entries
        let mut wanted = vec![(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)];
        for point in named.iter().filter(|p| p.arc == arc.key()) {
            wanted.push((entry_of(&rise.table.index_1, point.slew, "slew")?, entry_of(&rise.table.index_2, point.load, "load")?));
        }
        let mut corners: Vec<(usize, usize)> = Vec::new();
        for entry in wanted {
            if !corners.contains(&entry) {
                corners.push(entry);
            }
        }
        for (i, j) in corners {
            let mut by_state: Vec<(usize, Vec<Edge>)> = Vec::new();
            for (edge, slowest) in [(Edge::Rise, &arc.slowest_rise), (Edge::Fall, &arc.slowest_fall)] {
                let state = *slowest.get(i).and_then(|r| r.get(j)).with_context(|| format!("{} {} has no slowest state at ({}, {})", model.name, arc.key(), i, j))?;
                match by_state.iter_mut().find(|(s, _)| *s == state) {
                    Some((_, edges)) => edges.push(edge),
                    None => by_state.push((state, vec![edge])),
                }
            }
            for (state, edges) in by_state {
                let found: Vec<&PointSpec> = model
                    .points
                    .iter()
                    .filter(|r| r.spec.arc == a && r.spec.state == state && r.spec.kind == PointKind::Edges && r.spec.entry == Some((i, j)))
                    .map(|r| &r.spec)
                    .collect();
                ensure!(found.len() == 1, "{} {}: {} recorded points of state {} at ({}, {}), one expected", model.name, arc.key(), found.len(), state, i, j);
                let spec = found[0].clone();
                out.push(Case { arc: a, entry: (i, j), loads: [first_load, last, spec.load], spec, edges, other: other.clone() });
            }
        }
    }
    Ok(out)
}

/// Whether a table delay lies below the delay with another load on the other output by more than
/// refinement's limit: 2.5% of that delay or 1 ps, whichever is larger
pub fn table_too_fast(table: f64, other: f64) -> bool {
    other - table > (0.025 * other.abs()).max(1e-12)
}

/// One table entry with its delay at each load of the other output (s)
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub arc: String,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub state: String,
    pub other: String,
    pub loads: [f64; 3],
    pub table: f64,
    /// delays with the other output at First, Last and Same
    pub delays: [f64; 3],
}

impl Row {
    /// The rerun at the first load must give the table's delay: the same deck at the same state
    pub fn reproduces_table(&self) -> bool {
        (self.delays[0] - self.table).abs() <= (1e-4 * self.table.abs()).max(0.01e-12)
    }

    /// Loads on the other output under which the table is too fast
    pub fn misses(&self) -> Vec<OtherLoad> {
        [OtherLoad::Last, OtherLoad::Same].into_iter().filter(|k| table_too_fast(self.table, self.delays[*k as usize])).collect()
    }
}

/// Runs every case with the other output at each of its three loads, the cases of one load in jobs of at
/// most `per_job` points under `setup.dir` (`other_load_NNN`), and measures the delays
#[allow(clippy::too_many_arguments)]
pub fn run(settings: &Settings, config: &Config, header: &KitHeader, setup: &CellSetup, model: &CellModel, cases: &[Case], per_job: usize) -> Result<Vec<Row>> {
    ensure!(per_job > 0, "a job must hold a point");
    let corner = config.corner(&settings.corner)?;

    // (variant, case) pairs grouped by the other output's load, since a job's deck takes one
    let mut groups: Vec<(f64, Vec<(OtherLoad, usize)>)> = Vec::new();
    for (c, case) in cases.iter().enumerate() {
        for variant in OtherLoad::ALL {
            let load = case.loads[variant as usize];
            match groups.iter_mut().find(|(l, _)| crate::index::same_index(&[*l], &[load])) {
                Some((_, members)) => members.push((variant, c)),
                None => groups.push((load, vec![(variant, c)])),
            }
        }
    }
    let mut jobs: Vec<Job> = Vec::new();
    let mut members: Vec<Vec<(OtherLoad, usize, PointSpec)>> = Vec::new();
    for (load, group) in &groups {
        for chunk in group.chunks(per_job) {
            let label = format!("other_load_{:03}", jobs.len());
            let specs: Vec<(OtherLoad, usize, PointSpec)> = chunk
                .iter()
                .enumerate()
                .map(|(k, &(variant, c))| {
                    let mut spec = cases[c].spec.clone();
                    spec.id = k;
                    (variant, c, spec)
                })
                .collect();
            let points: Vec<PointSpec> = specs.iter().map(|(_, _, s)| s.clone()).collect();
            jobs.push(render_job(settings, corner, config, setup, header, &label, &points, *load)?);
            members.push(specs);
        }
    }
    let results = spice::run_all(&jobs, settings.workers)?;

    // Delays by (case, variant, output edge)
    let mut delays: Vec<[[Option<f64>; 2]; 3]> = vec![[[None; 2]; 3]; cases.len()];
    for ((job, result), specs) in jobs.iter().zip(results).zip(&members) {
        let result = result.with_context(|| format!("job {}", job.dir.display()))?;
        for (variant, c, spec) in specs {
            if let Some(Err(reason)) = result.points.get(&spec.id) {
                bail!("{} point {} failed: {}", job.dir.display(), spec.id, reason);
            }
            let arc = &setup.arcs[cases[*c].arc];
            let measured = measure_point(&job.dir, header, corner.vdd, arc, spec, config.grid.settle_tolerance).with_context(|| format!("{} point {}", job.dir.display(), spec.id))?;
            for edge in [&measured.input_rise, &measured.input_fall] {
                let k = if edge.output_edge == "rise" { 0 } else { 1 };
                delays[*c][*variant as usize][k] = Some(edge.delay);
            }
        }
    }

    let mut rows = Vec::new();
    for (c, case) in cases.iter().enumerate() {
        let arc = &model.arcs[case.arc];
        for &edge in &case.edges {
            let (group, k) = if edge == Edge::Rise { (TableGroup::CellRise, 0) } else { (TableGroup::CellFall, 1) };
            let (_, table) = arc.tables.iter().find(|(g, _)| *g == group).with_context(|| format!("{} has no {:?}", arc.key(), group))?;
            let (i, j) = case.entry;
            let mut found = [0.0; 3];
            for variant in OtherLoad::ALL {
                found[variant as usize] = delays[c][variant as usize][k].with_context(|| format!("{} ({}, {}) {}: no {} delay", arc.key(), i, j, edge.name(), variant.name()))?;
            }
            rows.push(Row {
                cell: model.name.clone(),
                arc: arc.key(),
                edge,
                slew: table.table.index_1[i],
                load: table.table.index_2[j],
                state: arc.states[case.spec.state].clone(),
                other: case.other.clone(),
                loads: case.loads,
                table: table.table.values[i][j],
                delays: found,
            });
        }
    }
    Ok(rows)
}

/// The rows as text, a line an entry and a summary line an arc, with the rows that miss and those whose
/// rerun does not give the table
pub fn report(corner: &str, rows: &[Row]) -> String {
    let mut out = format!(
        "# delay at the table corners of each two-output arc at {} with the output that the point does not measure at the first grid load (the tables' convention), at its own last grid load, and at the measured output's load (signoff's decks); a table is too fast where another load gives a delay more than 2.5% or 1 ps (the larger) above it\n",
        corner
    );
    out += "# cell arc edge slew_ps load_fF state other  first_fF last_fF same_fF  table_ps first_ps last_ps same_ps  last_pct same_pct  verdict\n";
    let pct = |value: f64, table: f64| 100.0 * (value - table) / table;
    for row in rows {
        let mut verdict: Vec<String> = row.misses().iter().map(|k| format!("table too fast against {}", k.name())).collect();
        if !row.reproduces_table() {
            verdict.push("the rerun at the first load does not give the table".into());
        }
        let verdict = if verdict.is_empty() { "pass".to_string() } else { verdict.join("; ") };
        let _ = writeln!(
            out,
            "{} {} {} {:.2} {:.3} {} {}  {:.3} {:.3} {:.3}  {:.2} {:.2} {:.2} {:.2}  {:+.2} {:+.2}  {}",
            row.cell,
            row.arc,
            row.edge.name(),
            row.slew * 1e12,
            row.load * 1e15,
            row.state,
            row.other,
            row.loads[0] * 1e15,
            row.loads[1] * 1e15,
            row.loads[2] * 1e15,
            row.table * 1e12,
            row.delays[0] * 1e12,
            row.delays[1] * 1e12,
            row.delays[2] * 1e12,
            pct(row.delays[1], row.table),
            pct(row.delays[2], row.table),
            verdict
        );
    }
    let mut arcs: Vec<&str> = rows.iter().map(|r| r.arc.as_str()).collect();
    arcs.dedup();
    for arc in arcs {
        let of: Vec<&Row> = rows.iter().filter(|r| r.arc == arc).collect();
        let mut line = format!("summary {} {}:", of[0].cell, arc);
        for variant in [OtherLoad::Last, OtherLoad::Same] {
            let worst = of.iter().map(|r| (pct(r.delays[variant as usize], r.table), r)).fold(None::<(f64, &Row)>, |best, (p, r)| match best {
                Some((b, _)) if b.abs() >= p.abs() => best,
                _ => Some((p, r)),
            });
            if let Some((p, r)) = worst {
                let _ = write!(line, " {} worst {:+.2}% ({} at {:.2} ps, {:.3} fF)", variant.name(), p, r.edge.name(), r.slew * 1e12, r.load * 1e15);
            }
        }
        let misses = of.iter().filter(|r| !r.misses().is_empty()).count();
        let _ = writeln!(line, "; {} of {} entries too fast", misses, of.len());
        out += &line;
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::{Sense, TimingType};
    use crate::model::{ArcModel, OutputModel, PointRecord, Quantity, TableModel, Variable};
    use crate::table::Table2;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    #[test]
    fn too_fast_just_past_the_limit_in_both_orders() {
        // 2.5% of 100 ps is 2.5 ps, above the 1 ps floor
        assert!(!table_too_fast(97.51 * PS, 100.0 * PS));
        assert!(table_too_fast(97.49 * PS, 100.0 * PS));
        // a slower table is never too fast
        assert!(!table_too_fast(100.0 * PS, 97.49 * PS));
        // at 20 ps the 1 ps floor is the larger
        assert!(!table_too_fast(19.01 * PS, 20.0 * PS));
        assert!(table_too_fast(18.99 * PS, 20.0 * PS));
    }

    fn table(group: TableGroup, base: f64) -> (TableGroup, TableModel) {
        // corners all differ
        let values = vec![vec![base, base + 1.0, base + 2.0], vec![base + 10.0, base + 11.0, base + 12.0]];
        let values = values.into_iter().map(|r| r.into_iter().map(|v| v * PS).collect()).collect();
        let table = Table2::new(vec![10.0 * PS, 100.0 * PS], vec![1.0 * FF, 5.0 * FF, if base < 500.0 { 20.0 } else { 40.0 } * FF], values).unwrap();
        (group, TableModel { variable_1: Variable::InputNetTransition, variable_2: Some(Variable::TotalOutputNetCapacitance), unit: Quantity::Time, table })
    }

    fn arc(output: &str, base: f64) -> ArcModel {
        ArcModel {
            related_pin: "A".into(),
            output: output.into(),
            sense: Sense::PositiveUnate,
            timing_type: TimingType::Combinational,
            states: vec!["B=0".into(), "B=1".into()],
            when: None,
            tables: vec![table(TableGroup::CellRise, base), table(TableGroup::CellFall, base + 100.0)],
            // rise holds state 1 at (1, 2) only, fall state 0 everywhere
            slowest_rise: vec![vec![0, 0, 0], vec![0, 0, 1]],
            slowest_fall: vec![vec![0; 3]; 2],
            full_grid_states: vec![0, 1],
            receiver: Vec::new(),
        }
    }

    fn model() -> CellModel {
        let arcs = vec![arc("X", 0.0), arc("Y", 1000.0)];
        let mut points = Vec::new();
        for a in 0..2 {
            for s in 0..2 {
                for i in 0..2 {
                    for j in 0..3 {
                        let load = arcs[a].tables[0].1.table.index_2[j];
                        let spec = PointSpec { kind: PointKind::Edges, id: points.len(), arc: a, state: s, slew: 1e-11, load, hold: 1e-9, step: 1e-12, entry: Some((i, j)) };
                        points.push(PointRecord { spec, job: "job".into(), measure: crate::model::Measure::Capacitance { rise: 0.0, fall: 0.0 } });
                    }
                }
            }
        }
        let output = |name: &str| OutputModel { name: name.into(), function: "A".into(), three_state: None, capacitance: None, max_capacitance: 1e-13, max_capacitance_arc: String::new() };
        CellModel { name: "nokit__two".into(), area: 1.0, inputs: Vec::new(), outputs: vec![output("X"), output("Y")], arcs, points }
    }

    #[test]
    fn cases_take_each_corner_and_the_other_outputs_last_load() {
        let model = model();
        let cases = cases(&model, 0.5 * FF, &[]).unwrap();
        // four corners an arc, and at (1, 2) two states
        assert_eq!(cases.len(), 2 * 5);
        let x: Vec<&Case> = cases.iter().filter(|c| c.arc == 0).collect();
        assert_eq!(x.iter().map(|c| c.entry).collect::<Vec<_>>(), vec![(0, 0), (0, 2), (1, 0), (1, 2), (1, 2)]);
        let split: Vec<(usize, Vec<Edge>)> = x.iter().filter(|c| c.entry == (1, 2)).map(|c| (c.spec.state, c.edges.clone())).collect();
        assert_eq!(split, vec![(1, vec![Edge::Rise]), (0, vec![Edge::Fall])]);
        // X's arcs load Y at Y's last load (40 fF), Y's arcs load X at 20 fF; Same is the point's own load
        assert_eq!((x[1].other.as_str(), x[1].loads), ("Y", [0.5 * FF, 40.0 * FF, 20.0 * FF]));
        let y = cases.iter().find(|c| c.arc == 1 && c.entry == (0, 2)).unwrap();
        assert_eq!((y.other.as_str(), y.loads), ("X", [0.5 * FF, 20.0 * FF, 40.0 * FF]));

        // a missing record, or a cell of one output, fails
        let mut short = model.clone();
        short.points.retain(|r| !(r.spec.arc == 0 && r.spec.state == 1 && r.spec.entry == Some((1, 2))));
        assert!(format!("{:#}", super::cases(&short, 0.5 * FF, &[]).unwrap_err()).contains("0 recorded points of state 1"));
        let mut single = model.clone();
        single.outputs.pop();
        assert!(super::cases(&single, 0.5 * FF, &[]).is_err());
    }

    #[test]
    fn a_table_of_one_slew_takes_each_corner_once() {
        let mut model = model();
        for arc in model.arcs.iter_mut() {
            for (_, t) in arc.tables.iter_mut() {
                let values = vec![t.table.values[0].clone()];
                t.table = Table2::new(vec![10.0 * PS], t.table.index_2.clone(), values).unwrap();
            }
            arc.slowest_rise.truncate(1);
            arc.slowest_fall.truncate(1);
        }
        let cases = cases(&model, 0.5 * FF, &[]).unwrap();
        assert_eq!(cases.iter().filter(|c| c.arc == 0).map(|c| c.entry).collect::<Vec<_>>(), vec![(0, 0), (0, 2)]);
    }

    #[test]
    fn a_named_point_joins_its_arcs_corners() {
        let model = model();
        let named = Named::parse("A-Y-positive_unate, 100, 5").unwrap();
        assert_eq!(named, Named { arc: "A-Y-positive_unate".into(), slew: 100.0 * PS, load: 5.0 * FF });
        let cases = cases(&model, 0.5 * FF, &[named]).unwrap();
        assert_eq!(cases.iter().filter(|c| c.arc == 1).map(|c| c.entry).collect::<Vec<_>>(), vec![(0, 0), (0, 2), (1, 0), (1, 2), (1, 2), (1, 1)]);
        assert_eq!(cases.iter().filter(|c| c.arc == 0).count(), 5);
        // a point off the grid, of no arc, or garbled fails
        assert!(super::cases(&model, 0.5 * FF, &[Named::parse("A-Y-positive_unate,100,6").unwrap()]).is_err());
        assert!(super::cases(&model, 0.5 * FF, &[Named::parse("B-Y-positive_unate,100,5").unwrap()]).is_err());
        assert!(Named::parse("A-Y-positive_unate,100").is_err());
        assert!(Named::parse("A-Y-positive_unate,x,5").is_err());
    }

    fn row(table: f64, delays: [f64; 3]) -> Row {
        Row {
            cell: "nokit__two".into(),
            arc: "A-X-positive_unate".into(),
            edge: Edge::Rise,
            slew: 10.0 * PS,
            load: 20.0 * FF,
            state: "B=0".into(),
            other: "Y".into(),
            loads: [0.5 * FF, 40.0 * FF, 20.0 * FF],
            table: table * PS,
            delays: delays.map(|d| d * PS),
        }
    }

    #[test]
    fn the_report_names_each_miss_and_each_arcs_worst() {
        let rows = vec![row(100.0, [100.0, 103.0, 99.0]), row(50.0, [50.0, 49.0, 51.0]), row(80.0, [80.5, 80.0, 80.0])];
        assert_eq!(rows[0].misses(), vec![OtherLoad::Last]);
        assert!(rows[1].misses().is_empty());
        assert!(rows[0].reproduces_table() && !rows[2].reproduces_table());
        let text = report("tt", &rows);
        assert!(text.contains("+3.00 -1.00  table too fast against last"), "{text}");
        assert!(text.contains("the rerun at the first load does not give the table"), "{text}");
        // the worst of each load by magnitude, in both orders
        assert!(text.contains("last worst +3.00% (rise at 10.00 ps, 20.000 fF) same worst +2.00%"), "{text}");
        let swapped = report("tt", &[rows[1].clone(), rows[0].clone()]);
        assert!(swapped.contains("last worst +3.00%") && swapped.contains("same worst +2.00%") && swapped.contains("; 1 of 2 entries too fast"), "{swapped}");
    }
}
