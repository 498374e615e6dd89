// ---------------------------------------------------------------------------
// sidecar.rs  ECSM-style waveform sidecar: points, writer, reader and interpolation
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use anyhow::{anyhow, bail, ensure, Context, Result};
use rayon::prelude::*;

use crate::arcs::TimingType;
use crate::flow;
use crate::kit::KitHeader;
use crate::liberty;
use crate::measure::{self, Edge};
use crate::model::{ArcModel, CellModel, InputModel, Measure, PinReceiver, PointKind, ReceiverTable, TableGroup};
use crate::table::Table2;

/// Fractions of the transition from start to final voltage at which a voltage point stands
pub const FRACTIONS: [f64; 13] = [0.02, 0.05, 0.10, 0.20, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 0.95, 0.98];

/// A recorded waveform's start voltage and extremes must equal the measurement's within this (V), and
/// their times within SAME_TIME (s); both come from the same samples by the same function, so only a
/// wrong window or point differs
const SAME_AS_MEASURED: f64 = 1e-9;
const SAME_TIME: f64 = 1e-18;

/// An extreme after the settle time that lies within this (V) of the final voltage is the output's
/// creep toward its final value, not an undershoot, and is taken as the final point
pub const CREEP: f64 = 1e-3;

/// A written swing may differ from the highest less the lowest point by this much (V)
pub const SWING_TOLERANCE: f64 = 1e-3;

/// A fraction point read back must lie on its level within this (V); the file prints 1e-7 V
const LEVEL_TOLERANCE: f64 = 1e-6;

// ---------------------------------------------------------------------------
// One output edge
// ---------------------------------------------------------------------------

/// Time (s, from the input's threshold crossing) and absolute voltage (V)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub time: f64,
    pub voltage: f64,
}

/// The points of one output edge at one slew and load
#[derive(Clone, Debug, PartialEq)]
pub struct WavePoints {
    pub edge: Edge,
    /// start voltage at the start of the input ramp
    pub start: Point,
    /// one point at each of FRACTIONS, at its first crossing in the direction of travel
    pub fractions: Vec<Point>,
    pub lowest: Point,
    pub highest: Point,
    /// final voltage at the time the output has settled within the settle band
    pub settled: Point,
}

/// Interpolated crossing of `level` between two samples
fn between(a: (f64, f64), b: (f64, f64), level: f64) -> f64 {
    a.0 + (level - a.1) / (b.1 - a.1) * (b.0 - a.0)
}

impl WavePoints {
    /// The points of the output edge in the window [from, to] of a recorded waveform, whose rail is
    /// `target` (V). Times count from `reference`, the input's threshold crossing. The output must end
    /// within `band` (V) of its rail, as the measurement requires, and has settled from the time that it
    /// stays within `band` of its rail. The rail check toward 98% comes first only to name the fault;
    /// the band is the narrower of the two.
    #[allow(clippy::too_many_arguments)]
    pub fn from_samples(time: &[f64], v: &[f64], from: f64, to: f64, reference: f64, edge: Edge, target: f64, band: f64) -> Result<Self> {
        ensure!(band.is_finite() && band > 0.0, "settle band {band} V is not positive");
        let shape = measure::extremes(time, v, from, to)?;
        let (start, end) = (shape.start, shape.final_value);
        let travel = end - start;
        let rises = travel > 0.0;
        ensure!(
            travel != 0.0 && rises == (edge == Edge::Rise),
            "the output moves from {start:.4} V to {end:.4} V, which is not a {edge} edge"
        );
        let last = FRACTIONS[FRACTIONS.len() - 1];
        let last_level = start + last * (target - start);
        ensure!(
            (end - last_level) * (target - start) >= 0.0,
            "the {edge} output ends at {end:.4} V and never reaches its {}% point ({last_level:.4} V) toward {target:.4} V",
            last * 100.0
        );
        ensure!((end - target).abs() <= band, "the {edge} output ends at {end:.4} V, not within {band:.4} V of {target:.4} V: it has not settled");
        let mut fractions = Vec::with_capacity(FRACTIONS.len());
        for f in FRACTIONS {
            let level = start + f * travel;
            let t = measure::crossing(time, v, level, edge, from)
                .filter(|&t| t <= to)
                .ok_or_else(|| anyhow!("the {edge} output never reaches its {}% point ({level:.4} V) by {to:e} s", f * 100.0))?;
            fractions.push(Point { time: t - reference, voltage: level });
        }

        // The last sample outside the band about the rail, then the crossing into it
        let k0 = time.partition_point(|&t| t <= from);
        let k1 = time.partition_point(|&t| t < to).max(k0);
        let samples: Vec<(f64, f64)> = std::iter::once((from, start)).chain((k0..k1).map(|k| (time[k], v[k]))).chain(std::iter::once((to, end))).collect();
        let last_out = samples.iter().rposition(|&(_, value)| (value - target).abs() > band).context("the output starts within its settle band")?;
        let (a, b) = (samples[last_out], samples[last_out + 1]);
        let edge_of_band = if a.1 > target { target + band } else { target - band };
        let settle = between(a, b, edge_of_band);

        // An extreme after the settle time within CREEP of the final voltage is the output creeping to its
        // final value (it stands at the end of the window on an edge that does not pass its final rail).
        // It is the final point, so that its time does not follow the hold that ends the window.
        let at = |t: f64, voltage: f64| Point { time: t - reference, voltage };
        let settled = at(settle, end);
        let extreme = |t: f64, voltage: f64| if t > settle && (voltage - end).abs() <= CREEP { settled } else { at(t, voltage) };
        Ok(WavePoints {
            edge,
            start: at(from, start),
            fractions,
            lowest: extreme(shape.lowest_time, shape.lowest),
            highest: extreme(shape.highest_time, shape.highest),
            settled,
        })
    }

    pub fn swing(&self) -> f64 {
        self.highest.voltage - self.lowest.voltage
    }

    fn roles(&self) -> Vec<Point> {
        let mut all = vec![self.start];
        all.extend(&self.fractions);
        all.extend([self.lowest, self.highest, self.settled]);
        all
    }

    fn from_roles(edge: Edge, roles: &[Point]) -> Self {
        let n = FRACTIONS.len();
        WavePoints { edge, start: roles[0], fractions: roles[1..=n].to_vec(), lowest: roles[n + 1], highest: roles[n + 2], settled: roles[n + 3] }
    }

    /// Every point once, in time order; a point that stands at the same time and voltage as another
    /// (an extreme at the start of the window, or the final point) is one point. The start must come
    /// first, the fraction points in their order and the final point after the last of them; two points
    /// at one time with different voltages fail. An interpolated waveform far outside its grid can
    /// break that order, and fails here.
    pub fn points(&self) -> Result<Vec<Point>> {
        let mut previous = self.start;
        for (f, p) in FRACTIONS.iter().zip(&self.fractions) {
            ensure!(p.time > previous.time, "the {}% point at {:e} s does not follow the point before it at {:e} s", f * 100.0, p.time, previous.time);
            previous = *p;
        }
        ensure!(self.settled.time > previous.time, "the final point at {:e} s does not follow the last fraction point at {:e} s", self.settled.time, previous.time);
        for (what, p) in [("lowest", self.lowest), ("highest", self.highest)] {
            ensure!(p.time >= self.start.time, "the {what} point at {:e} s comes before the start at {:e} s", p.time, self.start.time);
        }
        let mut all = self.roles();
        all.sort_by(|a, b| a.time.total_cmp(&b.time));
        all.dedup_by(|b, a| a.time == b.time && a.voltage == b.voltage);
        for (k, p) in all.iter().enumerate() {
            ensure!(p.time.is_finite() && p.voltage.is_finite(), "point {k} is not finite: {p:?}");
            if k > 0 {
                ensure!(p.time > all[k - 1].time, "two points stand at {:e} s with {:.6} V and {:.6} V", p.time, all[k - 1].voltage, p.voltage);
            }
        }
        Ok(all)
    }
}

// ---------------------------------------------------------------------------
// One edge over the table's grid, and interpolation
// ---------------------------------------------------------------------------

/// The waveforms of one arc's output edge at every slew (s) and load (F) of its table
#[derive(Clone, Debug, PartialEq)]
pub struct WaveSet {
    pub edge: Edge,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// waves[i][j] at slews[i] and loads[j]
    pub waves: Vec<Vec<WavePoints>>,
    /// the output capacitance (F) that the solver places on the driven node, fitted from the waveforms
    pub own_capacitance: Option<f64>,
}

impl WaveSet {
    /// The waveform at any slew and load: each point's time and voltage are interpolated on its own
    /// through the `table` module (bilinear inside, carried on linearly outside), extremes included
    pub fn at(&self, slew: f64, load: f64) -> Result<WavePoints> {
        let roles: Vec<Vec<Vec<Point>>> = self.waves.iter().map(|row| row.iter().map(|w| w.roles()).collect()).collect();
        let count = roles[0][0].len();
        let mut out = Vec::with_capacity(count);
        for r in 0..count {
            let grid = |pick: fn(&Point) -> f64| -> Result<f64> {
                let values = roles.iter().map(|row| row.iter().map(|w| pick(&w[r])).collect()).collect();
                Ok(Table2::new(self.slews.clone(), self.loads.clone(), values)?.lookup(slew, load))
            };
            out.push(Point { time: grid(|p| p.time)?, voltage: grid(|p| p.voltage)? });
        }
        Ok(WavePoints::from_roles(self.edge, &out))
    }
}

/// The output edges of one arc: rise then fall, either left out after a midpoint miss of its voltages
#[derive(Clone, Debug, PartialEq)]
pub struct ArcWaves {
    pub arc: String,
    pub when: Option<String>,
    pub sets: Vec<WaveSet>,
}

fn threshold(header: &KitHeader, edge: Edge) -> f64 {
    match edge {
        Edge::Rise => header.input_threshold_pct_rise / 100.0,
        Edge::Fall => header.input_threshold_pct_fall / 100.0,
    }
}

// A grid entry that a point's waveform fills: arc, edge (0 rise, 1 fall), slew entry, load entry
type Entry = (usize, usize, usize, usize);

/// The waveforms of every arc of a cell at the side state that its Liberty tables hold, read from the
/// grid points' waveform files under `runs` (build/runs/CORNER/CELL). `model` holds every arc that was
/// characterised, since point records name arcs by their place. A three_state_disable arc has no output
/// waveform (its output is held at mid-supply) and gets none.
pub fn cell_waves(model: &CellModel, runs: &Path, header: &KitHeader, vdd: f64, band: f64) -> Result<Vec<ArcWaves>> {
    // The record of each grid entry, by arc, edge (0 rise, 1 fall) and entry
    let mut wanted: BTreeMap<usize, Vec<Entry>> = BTreeMap::new();
    for (a, arc) in model.arcs.iter().enumerate() {
        if arc.timing_type == TimingType::ThreeStateDisable {
            continue;
        }
        for (k, slowest) in [&arc.slowest_rise, &arc.slowest_fall].into_iter().enumerate() {
            for (i, row) in slowest.iter().enumerate() {
                for (j, &state) in row.iter().enumerate() {
                    let found: Vec<usize> = model
                        .points
                        .iter()
                        .enumerate()
                        .filter(|(_, r)| r.spec.arc == a && r.spec.state == state && r.spec.entry == Some((i, j)) && matches!(r.spec.kind, PointKind::Edges | PointKind::Enable))
                        .map(|(n, _)| n)
                        .collect();
                    ensure!(found.len() == 1, "{} {}: {} grid points at entry ({i}, {j}) of side state {state}, one expected", model.name, arc.key(), found.len());
                    wanted.entry(found[0]).or_default().push((a, k, i, j));
                }
            }
        }
    }

    // Each waveform file read once
    let computed: Vec<Result<Vec<(Entry, WavePoints)>>> = wanted
        .par_iter()
        .map(|(&n, uses)| {
            let record = &model.points[n];
            let arc = &model.arcs[record.spec.arc];
            let dir = runs.join(&record.job);
            let edge_of = |k: usize| if k == 0 { Edge::Rise } else { Edge::Fall };
            let used: Vec<Edge> = uses.iter().map(|u| edge_of(u.1)).collect();
            let mut found = Vec::new();

            // Only the edges that a table holds, each from the waveform file of its window: the other
            // edge of a point may belong to no table. An enable point's side state drives the level of
            // the edge whose table it stands in.
            let driven = used.first().map(|e| *e == Edge::Rise);
            for (out_edge, window, in_edge) in flow::recorded_edges(arc.timing_type, arc.sense, record.spec.kind, driven)?.into_iter().filter(|e| used.contains(&e.0)) {
                let path = dir.join(flow::point_file(record.spec.id, window));
                let (wave, (from, to)) = flow::read_point(&dir, header, &record.spec, window).with_context(|| format!("waveform {}", path.display()))?;
                let input = wave.column(&format!("v({})", arc.related_pin.to_ascii_lowercase()))?;
                let output = wave.column(&format!("v({})", arc.output.to_ascii_lowercase()))?;
                let reference = measure::crossing(&wave.time, input, threshold(header, in_edge) * vdd, in_edge, from)
                    .filter(|&t| t < to)
                    .with_context(|| format!("{}: the input makes no {in_edge} threshold crossing in its window", path.display()))?;
                let target = if out_edge == Edge::Rise { vdd } else { 0.0 };
                let points = WavePoints::from_samples(&wave.time, output, from, to, reference, out_edge, target, band).with_context(|| format!("{}", path.display()))?;
                let measured = match (&record.measure, out_edge) {
                    (Measure::Edges(m), Edge::Rise) => m.by_output().0,
                    (Measure::Edges(m), Edge::Fall) => m.by_output().1,
                    (Measure::Enable(m), _) => m,
                    (other, _) => bail!("{}: a grid point of {} holds {:?}", path.display(), arc.key(), other),
                };
                let same = |what: &str, ours: f64, recorded: f64, tolerance: f64| {
                    ensure!((ours - recorded).abs() <= tolerance, "{}: {what} {ours:e} differs from the recorded {recorded:e}", path.display());
                    Ok(())
                };
                same("start voltage", points.start.voltage, measured.start_voltage, SAME_AS_MEASURED)?;
                same("final voltage", points.settled.voltage, measured.final_voltage, SAME_AS_MEASURED)?;
                let settled_at = points.settled.time + reference;
                for (what, ours, voltage, time) in [("lowest", points.lowest, measured.min_voltage, measured.min_time), ("highest", points.highest, measured.max_voltage, measured.max_time)] {
                    if ours == points.settled && time > settled_at {
                        // taken as the final point: the recorded extreme is creep after the settle time
                        same(&format!("{what} voltage, taken as the final point,"), ours.voltage, voltage, CREEP)?;
                    } else {
                        same(&format!("{what} voltage"), ours.voltage, voltage, SAME_AS_MEASURED)?;
                        same(&format!("{what} time"), ours.time + reference, time, SAME_TIME)?;
                    }
                }
                found.push((out_edge, points));
            }
            let mut out = Vec::new();
            for &(a, k, i, j) in uses {
                let edge = edge_of(k);
                let points = found.iter().find(|(e, _)| *e == edge).map(|(_, p)| p.clone()).with_context(|| format!("{}: point {} has no {edge} output edge", dir.display(), record.spec.id))?;
                out.push(((a, k, i, j), points));
            }
            Ok(out)
        })
        .collect();

    let mut grids: BTreeMap<(usize, usize), Vec<Vec<Option<WavePoints>>>> = BTreeMap::new();
    for result in computed {
        for ((a, k, i, j), points) in result.with_context(|| format!("sidecar of {}", model.name))? {
            let arc = &model.arcs[a];
            let (n1, n2) = (arc.slowest_rise.len(), arc.slowest_rise[0].len());
            grids.entry((a, k)).or_insert_with(|| vec![vec![None; n2]; n1])[i][j] = Some(points);
        }
    }
    let mut out = Vec::new();
    for (a, arc) in model.arcs.iter().enumerate() {
        if arc.timing_type == TimingType::ThreeStateDisable {
            continue;
        }
        let table = arc.table(TableGroup::CellRise).with_context(|| format!("{} {} has no cell_rise table", model.name, arc.key()))?;
        let mut sets = Vec::new();
        for (k, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            let grid = grids.remove(&(a, k)).with_context(|| format!("{} {}: no {edge} waveforms", model.name, arc.key()))?;
            let waves = grid.into_iter().map(|row| row.into_iter().collect::<Option<Vec<_>>>()).collect::<Option<Vec<_>>>().context("a grid entry has no waveform")?;
            let mut set = WaveSet { edge, slews: table.table.index_1.clone(), loads: table.table.index_2.clone(), waves, own_capacitance: None };
            set.own_capacitance = Some(crate::solver::fit_own_capacitance(&set, header).with_context(|| format!("{} {}: own capacitance of the {} edge", model.name, arc.key(), edge))?);
            sets.push(set);
        }
        out.push(ArcWaves { arc: arc.key(), when: arc.when.clone(), sets });
    }
    Ok(out)
}

/// The waveforms of one cell
#[derive(Clone, Debug, PartialEq)]
pub struct CellWaves {
    pub cell: String,
    pub arcs: Vec<ArcWaves>,
}

/// The arc and the edge of a table named `ARC/FIGURE_EDGE`, as the committed index names it
pub fn table_edge(table: &str) -> Result<(&str, Edge)> {
    let (arc, figure) = table.rsplit_once('/').with_context(|| format!("table name {table} has no arc"))?;
    let edge = match figure.rsplit('_').next() {
        Some("rise") => Edge::Rise,
        Some("fall") => Edge::Fall,
        _ => bail!("table name {table} ends in no edge"),
    };
    Ok((arc, edge))
}

/// An edge taken out of the sidecar: cell, arc and edge
pub type LeftEdge = (String, String, Edge);

/// Takes out each edge whose voltage table (`ARC/FIGURE_EDGE`, as the committed index names it) missed a
/// midpoint, and returns the edges taken out as (cell, arc, edge)
pub fn leave_out_edges(cells: &mut [CellWaves], misses: &[(String, String)]) -> Result<Vec<LeftEdge>> {
    let mut out = Vec::new();
    for (cell, table) in misses {
        let (arc, edge) = table_edge(table)?;
        // the committed index names an arc by its key, so every arc of that key under any `when` loses the edge
        let Some(waves) = cells.iter_mut().find(|c| &c.cell == cell) else { continue };
        for found in waves.arcs.iter_mut().filter(|a| a.arc == arc) {
            let before = found.sets.len();
            found.sets.retain(|s| s.edge != edge);
            if found.sets.len() < before {
                out.push((cell.clone(), arc.to_string(), edge));
            }
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

/// Attributes of our own in each ecsm_waveform, each with its Liberty `define`
pub const OWN_ATTRIBUTES: [&str; 8] = ["start_voltage", "final_voltage", "min_voltage", "max_voltage", "swing", "min_voltage_time", "max_voltage_time", "settle_time"];

// Fixed digits, with no sign on a value that prints as zero
fn fixed(value: f64, digits: usize) -> String {
    let text = format!("{:.*}", digits, value);
    match text.strip_prefix('-') {
        Some(rest) if rest.chars().all(|c| c == '0' || c == '.') => rest.to_string(),
        _ => text,
    }
}

fn volts(value: f64, unit: f64) -> String {
    fixed(value / unit, 7)
}

fn times(value: f64, unit: f64) -> String {
    fixed(value / unit, 8)
}

fn write_set(out: &mut String, set: &WaveSet, header: &KitHeader) -> Result<()> {
    let (t, v, c) = (header.time_unit_seconds, header.voltage_unit_volts, header.capacitive_load_unit_farads);
    let _ = writeln!(out, "                ecsm_waveform_set (\"{}\") {{", set.edge.name());
    if let Some(own) = set.own_capacitance {
        let _ = writeln!(out, "                    own_capacitance : {};", fixed(own / c, 10));
    }
    for (i, row) in set.waves.iter().enumerate() {
        for (j, w) in row.iter().enumerate() {
            let points = w.points().with_context(|| format!("{} waveform at {:e} s, {:e} F", set.edge, set.slews[i], set.loads[j]))?;
            let _ = writeln!(out, "                    ecsm_waveform () {{");
            let _ = writeln!(out, "                        index_1 (\"{:.10}\");", set.slews[i] / t);
            let _ = writeln!(out, "                        index_2 (\"{:.10}\");", set.loads[j] / c);
            for (name, value) in [("start_voltage", w.start.voltage), ("final_voltage", w.settled.voltage), ("min_voltage", w.lowest.voltage), ("max_voltage", w.highest.voltage), ("swing", w.swing())] {
                let _ = writeln!(out, "                        {} : {};", name, volts(value, v));
            }
            for (name, value) in [("min_voltage_time", w.lowest.time), ("max_voltage_time", w.highest.time), ("settle_time", w.settled.time)] {
                let _ = writeln!(out, "                        {} : {};", name, times(value, t));
            }
            let list = |f: &dyn Fn(&Point) -> String| points.iter().map(f).collect::<Vec<_>>().join(", ");
            let _ = writeln!(out, "                        index_3 (\"{}\");", list(&|p| volts(p.voltage, v)));
            let _ = writeln!(out, "                        values (\"{}\");", list(&|p| times(p.time, t)));
            let _ = writeln!(out, "                    }}");
        }
    }
    let _ = writeln!(out, "                }}");
    Ok(())
}

/// Attributes of our own in each ecsm_capacitance, each with its Liberty `define`
pub const RECEIVER_ATTRIBUTES: [&str; 2] = ["threshold_pct", "receiver_load"];

fn scaled(values: &[f64], unit: f64) -> String {
    values.iter().map(|v| fixed(v / unit, 10)).collect::<Vec<_>>().join(", ")
}

fn receiver_edge(name: &str) -> Result<Edge> {
    match name {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        other => bail!("ecsm_capacitance {other:?} names no edge (rise or fall)"),
    }
}

fn write_arc_receiver(out: &mut String, table: &ReceiverTable, header: &KitHeader) -> Result<()> {
    let (t, c) = (header.time_unit_seconds, header.capacitive_load_unit_farads);
    let edge = receiver_edge(&table.input_edge)?;
    let _ = writeln!(out, "                ecsm_capacitance (\"{}\") {{", edge.name());
    let _ = writeln!(out, "                    threshold_pct : {};", fixed(table.threshold_pct, 10));
    let _ = writeln!(out, "                    index_1 (\"{}\");", scaled(&table.table.index_1, t));
    let _ = writeln!(out, "                    index_2 (\"{}\");", scaled(&table.table.index_2, c));
    let rows: Vec<String> = table.table.values.iter().map(|row| format!("\"{}\"", scaled(row, c))).collect();
    let _ = writeln!(out, "                    values ({});", rows.join(", \\\n                        "));
    let _ = writeln!(out, "                }}");
    Ok(())
}

fn write_pin_receiver(out: &mut String, receiver: &PinReceiver, header: &KitHeader) -> Result<()> {
    let (t, c) = (header.time_unit_seconds, header.capacitive_load_unit_farads);
    let edge = receiver_edge(&receiver.input_edge)?;
    ensure!(receiver.slews.len() == receiver.values.len(), "{} slews but {} values", receiver.slews.len(), receiver.values.len());
    let _ = writeln!(out, "            ecsm_capacitance (\"{}\") {{", edge.name());
    let _ = writeln!(out, "                threshold_pct : {};", fixed(receiver.threshold_pct, 10));
    let _ = writeln!(out, "                receiver_load : {};", fixed(receiver.load / c, 10));
    let _ = writeln!(out, "                index_1 (\"{}\");", scaled(&receiver.slews, t));
    let _ = writeln!(out, "                values (\"{}\");", scaled(&receiver.values, c));
    let _ = writeln!(out, "            }}");
    Ok(())
}

/// The sidecar text: the Liberty of `models` (the same header, cells, pins and tables, written by the
/// same code, because OpenSTA warns on a timing group without a table) with an `ecsm_waveform_set` for
/// each output edge in every timing group that has waveforms, and an `ecsm_capacitance` for each receiver
/// table of an arc and of an input pin
pub fn write(name: &str, header: &KitHeader, models: &[CellModel], waves: &[CellWaves]) -> Result<String> {
    let comment = format!(
        "{name}: written by egwave from ngspice runs of Magic-extracted netlists; do not edit.\n   \
         ECSM-style sidecar: the NLDM Liberty of the same run, with one ecsm_waveform_set for each output edge in\n   \
         each timing group and one ecsm_waveform for each grid point (index_1 input_net_transition, index_2\n   \
         total_output_net_capacitance), at the side state that the tables hold. index_3 holds absolute voltages\n   \
         and values their times from the input's threshold crossing, in time order: the start voltage at the\n   \
         start of the input ramp; the first crossings of the transition from start to final voltage at\n   \
         {} percent; the lowest and highest voltage in the window (at\n   \
         min_voltage_time and max_voltage_time; one that is the final voltage at the end of the window stands\n   \
         at settle_time); the final voltage at settle_time, from which the output stays within the settle band. A point at the time and voltage of another is\n   \
         written once. A three_state_disable arc holds its output at mid-supply and has no waveform.\n   \
         Each ecsm_waveform_set holds own_capacitance, the output capacitance that puts the currents of all its\n   \
         loads on one curve after the input ramp; a three-state output's is that capacitance less the pin's own,\n   \
         which its index holds.\n   \
         Each timing group also holds an ecsm_capacitance for each input edge of its arc and each threshold_pct\n   \
         (the input threshold, or 100 for the full swing): the signed receiver capacitance by charge on the grid of its\n   \
         delay table (a three_state_disable group on its slews and the three_state_enable group's loads). Each input pin\n   \
         holds the same by input slew at receiver_load (the external load of the Verilog specify delays), the largest\n   \
         over the pin's arcs.",
        FRACTIONS.iter().map(|f| format!("{}", f * 100.0)).collect::<Vec<_>>().join(", ")
    );
    let mut defines = String::new();
    for attribute in OWN_ATTRIBUTES {
        let _ = writeln!(defines, "    define (\"{attribute}\", \"ecsm_waveform\", \"float\");");
    }
    for attribute in RECEIVER_ATTRIBUTES {
        let _ = writeln!(defines, "    define (\"{attribute}\", \"ecsm_capacitance\", \"float\");");
    }
    let _ = writeln!(defines, "    define (\"own_capacitance\", \"ecsm_waveform_set\", \"float\");");
    let _ = writeln!(defines, "    define_group (\"ecsm_waveform_set\", \"timing\");");
    let _ = writeln!(defines, "    define_group (\"ecsm_waveform\", \"ecsm_waveform_set\");");

    // One define_group for each parent, because a define_group names one parent. OpenSTA 3.1 and Yosys
    // 0.69 read both lines with no warning, and read a single line or none just as silently. Of these
    // declarations OpenSTA checks only that a define has three arguments.
    let _ = writeln!(defines, "    define_group (\"ecsm_capacitance\", \"timing\");");
    let _ = writeln!(defines, "    define_group (\"ecsm_capacitance\", \"pin\");");
    let extra = |cell: &CellModel, arc: &ArcModel| -> Result<String> {
        let mut out = String::new();
        if arc.timing_type != TimingType::ThreeStateDisable {
            let found = waves
                .iter()
                .find(|c| c.cell == cell.name)
                .and_then(|c| c.arcs.iter().find(|a| a.arc == arc.key() && a.when == arc.when))
                .with_context(|| format!("no waveforms of {} {}", cell.name, arc.key()))?;
            for set in &found.sets {
                write_set(&mut out, set, header).with_context(|| format!("{} {}", cell.name, arc.key()))?;
            }
        }
        for table in &arc.receiver {
            write_arc_receiver(&mut out, table, header).with_context(|| format!("{} {} receiver table", cell.name, arc.key()))?;
        }
        Ok(out)
    };
    let pin_extra = |cell: &CellModel, input: &InputModel| -> Result<String> {
        let mut out = String::new();
        for receiver in &input.receiver {
            write_pin_receiver(&mut out, receiver, header).with_context(|| format!("{} pin {} receiver table", cell.name, input.name))?;
        }
        Ok(out)
    };
    liberty::write_library_with(name, &comment, header, models, &defines, &extra, &pin_extra)
}

// ---------------------------------------------------------------------------
// Liberty group syntax
// ---------------------------------------------------------------------------

/// A statement of Liberty group syntax, with its line
#[derive(Clone, Debug, PartialEq)]
pub enum Statement {
    Simple { name: String, value: String, line: usize },
    Complex { name: String, args: Vec<String>, line: usize },
    Group { name: String, args: Vec<String>, body: Vec<Statement>, line: usize },
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let (mut k, mut line) = (0, 1);
    while k < chars.len() {
        let c = chars[k];
        if c == '\n' {
            line += 1;
            k += 1;
        } else if c.is_whitespace() || (c == '\\' && chars.get(k + 1) == Some(&'\n')) {
            k += 1;
        } else if c == '/' && chars.get(k + 1) == Some(&'*') {
            let start = line;
            k += 2;
            loop {
                ensure!(k + 1 < chars.len(), "line {start}: a comment is not closed");
                if chars[k] == '\n' {
                    line += 1;
                }
                if chars[k] == '*' && chars[k + 1] == '/' {
                    k += 2;
                    break;
                }
                k += 1;
            }
        } else if c == '"' {
            let start = line;
            let mut value = String::new();
            k += 1;
            loop {
                ensure!(k < chars.len(), "line {start}: a string is not closed");
                match chars[k] {
                    '"' => break,
                    '\\' if chars.get(k + 1) == Some(&'\n') => {
                        line += 1;
                        k += 1;
                    }
                    '\n' => {
                        line += 1;
                        value.push('\n');
                    }
                    other => value.push(other),
                }
                k += 1;
            }
            k += 1;
            out.push((Token::Text(value), start));
        } else if "(){}:;,".contains(c) {
            out.push((Token::Mark(c), line));
            k += 1;
        } else {
            let begin = k;
            while k < chars.len() && !chars[k].is_whitespace() && !"(){}:;,\"".contains(chars[k]) {
                k += 1;
            }
            out.push((Token::Word(chars[begin..k].iter().collect()), line));
        }
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map(|t| t.1).unwrap_or(0)
    }

    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.at).map(|t| t.0.clone()).ok_or_else(|| anyhow!("the text ends inside a statement"))?;
        self.at += 1;
        Ok(token)
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|t| &t.0)
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Mark(m) if m == mark => Ok(()),
            other => bail!("line {line}: `{mark}` expected, found {other:?}"),
        }
    }

    fn value(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(w) | Token::Text(w) => Ok(w),
            other => bail!("line {line}: a value expected, found {other:?}"),
        }
    }

    fn statements(&mut self, inside: bool) -> Result<Vec<Statement>> {
        let mut out = Vec::new();
        loop {
            match self.peek() {
                None if inside => bail!("line {}: a group is not closed", self.line()),
                None => return Ok(out),
                Some(Token::Mark('}')) if inside => {
                    self.at += 1;
                    return Ok(out);
                }
                _ => out.push(self.statement()?),
            }
        }
    }

    fn statement(&mut self) -> Result<Statement> {
        let line = self.line();
        let name = match self.next()? {
            Token::Word(w) => w,
            other => bail!("line {line}: a name expected, found {other:?}"),
        };
        match self.next()? {
            Token::Mark(':') => {
                let value = self.value()?;
                self.expect(';')?;
                Ok(Statement::Simple { name, value, line })
            }
            Token::Mark('(') => {
                let mut args = Vec::new();
                if self.peek() != Some(&Token::Mark(')')) {
                    loop {
                        args.push(self.value()?);
                        match self.next()? {
                            Token::Mark(',') => continue,
                            Token::Mark(')') => break,
                            other => bail!("line {}: `,` or `)` expected, found {other:?}", self.line()),
                        }
                    }
                } else {
                    self.at += 1;
                }
                match self.next()? {
                    Token::Mark(';') => Ok(Statement::Complex { name, args, line }),
                    Token::Mark('{') => {
                        let body = self.statements(true)?;
                        if self.peek() == Some(&Token::Mark(';')) {
                            self.at += 1;
                        }
                        Ok(Statement::Group { name, args, body, line })
                    }
                    other => bail!("line {line}: `;` or `{{` expected after {name}(...), found {other:?}"),
                }
            }
            other => bail!("line {line}: `:` or `(` expected after {name}, found {other:?}"),
        }
    }
}

/// Statements of a text in Liberty group syntax; any syntax error fails the whole text
pub fn parse(text: &str) -> Result<Vec<Statement>> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    parser.statements(false)
}

fn groups<'a>(body: &'a [Statement], wanted: &'a str) -> impl Iterator<Item = (&'a [String], &'a [Statement], usize)> + 'a {
    body.iter().filter_map(move |s| match s {
        Statement::Group { name, args, body, line } if name == wanted => Some((args.as_slice(), body.as_slice(), *line)),
        _ => None,
    })
}

fn simple<'a>(body: &'a [Statement], wanted: &str) -> Result<Option<&'a str>> {
    let found: Vec<&str> = body
        .iter()
        .filter_map(|s| match s {
            Statement::Simple { name, value, .. } if name == wanted => Some(value.as_str()),
            _ => None,
        })
        .collect();
    ensure!(found.len() <= 1, "{wanted} is written {} times", found.len());
    Ok(found.first().copied())
}

fn complex<'a>(body: &'a [Statement], wanted: &str) -> Result<&'a [String]> {
    let found: Vec<&[String]> = body
        .iter()
        .filter_map(|s| match s {
            Statement::Complex { name, args, .. } if name == wanted => Some(args.as_slice()),
            _ => None,
        })
        .collect();
    ensure!(found.len() == 1, "{wanted} is written {} times, once expected", found.len());
    Ok(found[0])
}

fn number(text: &str, what: &str) -> Result<f64> {
    let value: f64 = text.trim().parse().map_err(|_| anyhow!("{what} {text:?} is not a number"))?;
    ensure!(value.is_finite(), "{what} {text:?} is not finite");
    Ok(value)
}

fn numbers(args: &[String], what: &str) -> Result<Vec<f64>> {
    ensure!(args.len() == 1, "{what} holds {} strings, one expected", args.len());
    args[0].split(',').map(|v| number(v, what)).collect()
}

fn required(body: &[Statement], name: &str) -> Result<f64> {
    number(simple(body, name)?.with_context(|| format!("{name} is missing"))?, name)
}

/// Size of a unit such as "1ns", "1V" or (1, "pf") in SI units
fn unit(text: &str, units: &[(&str, f64)]) -> Result<f64> {
    let text = text.trim();
    let split = text.find(|c: char| c.is_ascii_alphabetic()).with_context(|| format!("unit {text:?} has no name"))?;
    let (count, name) = text.split_at(split);
    let count = if count.trim().is_empty() { 1.0 } else { number(count, "unit")? };
    let size = units.iter().find(|(n, _)| n.eq_ignore_ascii_case(name)).map(|(_, s)| *s).with_context(|| format!("unknown unit {name:?}"))?;
    Ok(count * size)
}

const TIME_UNITS: [(&str, f64); 6] = [("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12), ("fs", 1e-15)];
const VOLTAGE_UNITS: [(&str, f64); 2] = [("V", 1.0), ("mV", 1e-3)];
const CAPACITANCE_UNITS: [(&str, f64); 4] = [("nf", 1e-9), ("pf", 1e-12), ("ff", 1e-15), ("af", 1e-18)];

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

/// One timing group of a sidecar with its waveform sets and its receiver tables, each or the reason that
/// it could not be read
#[derive(Clone, Debug)]
pub struct ReadArc {
    pub cell: String,
    pub output: String,
    pub related_pin: String,
    pub timing_sense: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub sets: std::result::Result<Vec<WaveSet>, String>,
    pub receiver: std::result::Result<Vec<ReadReceiver>, String>,
    /// a three-state output's own capacitance (F), which its index holds, or the reason that it is missing
    pub three_state_capacitance: std::result::Result<Option<f64>, String>,
}

impl ReadArc {
    /// The arc's name in results and pending rows
    pub fn key(&self) -> String {
        crate::arcs::liberty_arc_key(&self.related_pin, &self.output, &self.timing_sense, &self.timing_type)
    }
}

/// A receiver table read back, in SI units: farads on (input slew, total output net capacitance); a pin's
/// table holds one column, at its receiver_load
#[derive(Clone, Debug, PartialEq)]
pub struct ReadReceiver {
    pub edge: Edge,
    pub threshold_pct: f64,
    pub table: Table2,
}

impl ReadReceiver {
    /// The capacitance at any slew and load through the `table` module: bilinear inside, carried on
    /// linearly outside, and constant in load for a pin's table
    pub fn at(&self, slew: f64, load: f64) -> f64 {
        self.table.lookup(slew, load)
    }
}

/// One input pin of a sidecar with its receiver tables, or the reason that they could not be read
#[derive(Clone, Debug)]
pub struct ReadPin {
    pub cell: String,
    pub pin: String,
    pub receiver: std::result::Result<Vec<ReadReceiver>, String>,
}

#[derive(Clone, Debug)]
pub struct Sidecar {
    pub name: String,
    /// every cell, those without a timing group too
    pub cells: Vec<String>,
    pub arcs: Vec<ReadArc>,
    pub pins: Vec<ReadPin>,
}

struct Units {
    time: f64,
    voltage: f64,
    capacitance: f64,
}

fn read_waveform(body: &[Statement], edge: Edge, u: &Units) -> Result<(f64, f64, WavePoints)> {
    let slew = numbers(complex(body, "index_1")?, "index_1")?;
    let load = numbers(complex(body, "index_2")?, "index_2")?;
    ensure!(slew.len() == 1 && load.len() == 1, "index_1 and index_2 must hold one value each");
    let volts: Vec<f64> = numbers(complex(body, "index_3")?, "index_3")?.iter().map(|v| v * u.voltage).collect();
    let times: Vec<f64> = numbers(complex(body, "values")?, "values")?.iter().map(|t| t * u.time).collect();
    ensure!(volts.len() == times.len(), "index_3 holds {} voltages but values {} times", volts.len(), times.len());
    ensure!(!times.is_empty(), "the waveform has no point");
    for k in 1..times.len() {
        ensure!(times[k] > times[k - 1], "times do not increase: {:e} s follows {:e} s", times[k] / u.time, times[k - 1] / u.time);
    }
    let attribute = |name: &str, scale: f64| required(body, name).map(|v| v * scale);
    let start = attribute("start_voltage", u.voltage)?;
    let end = attribute("final_voltage", u.voltage)?;
    let (low, high, swing) = (attribute("min_voltage", u.voltage)?, attribute("max_voltage", u.voltage)?, attribute("swing", u.voltage)?);
    let (low_time, high_time, settle_time) = (attribute("min_voltage_time", u.time)?, attribute("max_voltage_time", u.time)?, attribute("settle_time", u.time)?);

    let points: Vec<Point> = times.iter().zip(&volts).map(|(&time, &voltage)| Point { time, voltage }).collect();
    // a role's time attribute and its point are printed alike, so they read back equal
    let at_time = |t: f64, what: &str| -> Result<Point> { points.iter().copied().find(|p| p.time == t).with_context(|| format!("no point stands at the {what} ({:e} s)", t)) };
    ensure!(
        (end - start) * if edge == Edge::Rise { 1.0 } else { -1.0 } > 0.0,
        "a {} waveform runs from {start:.6} V to {end:.6} V",
        edge.name()
    );
    let first = points[0];
    ensure!((first.voltage - start).abs() <= LEVEL_TOLERANCE, "the first point ({:.6} V) is not the start voltage {:.6} V", first.voltage, start);
    let (lowest, highest, settled) = (at_time(low_time, "min_voltage_time")?, at_time(high_time, "max_voltage_time")?, at_time(settle_time, "settle_time")?);
    for (what, point, value) in [("min_voltage", lowest, low), ("max_voltage", highest, high), ("final_voltage", settled, end)] {
        ensure!((point.voltage - value).abs() <= LEVEL_TOLERANCE, "the point at its time holds {:.6} V, not the {what} {:.6} V", point.voltage, value);
    }
    let (least, most) = points.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(l, h), p| (l.min(p.voltage), h.max(p.voltage)));
    ensure!((least - low).abs() <= LEVEL_TOLERANCE && (most - high).abs() <= LEVEL_TOLERANCE, "the points run from {least:.6} V to {most:.6} V, not from min_voltage {low:.6} V to max_voltage {high:.6} V");
    ensure!((swing - (most - least)).abs() <= SWING_TOLERANCE, "swing {swing:.6} V differs from the points' {:.6} V by more than {} mV", most - least, SWING_TOLERANCE * 1e3);

    // The fraction points are the others, in time order, each on its level
    let roles = [first.time, lowest.time, highest.time, settled.time];
    let rest: Vec<Point> = points.iter().skip(1).copied().filter(|p| !roles.contains(&p.time)).collect();
    ensure!(rest.len() == FRACTIONS.len(), "{} fraction points, {} expected", rest.len(), FRACTIONS.len());
    for (p, f) in rest.iter().zip(FRACTIONS) {
        let level = start + f * (end - start);
        ensure!((p.voltage - level).abs() <= LEVEL_TOLERANCE, "the {}% point holds {:.6} V, not {:.6} V", f * 100.0, p.voltage, level);
    }
    let waves = WavePoints { edge, start: first, fractions: rest, lowest, highest, settled };
    Ok((slew[0] * u.time, load[0] * u.capacitance, waves))
}

fn read_set(args: &[String], body: &[Statement], u: &Units) -> Result<WaveSet> {
    let edge = match args {
        [name] if name == "rise" => Edge::Rise,
        [name] if name == "fall" => Edge::Fall,
        other => bail!("ecsm_waveform_set {other:?} names no edge"),
    };
    let mut found = Vec::new();
    for (_, wave, line) in groups(body, "ecsm_waveform") {
        found.push(read_waveform(wave, edge, u).with_context(|| format!("{} ecsm_waveform at line {line}", edge.name()))?);
    }
    let axis = |pick: fn(&(f64, f64, WavePoints)) -> f64| {
        let mut values: Vec<f64> = found.iter().map(pick).collect();
        values.sort_by(f64::total_cmp);
        values.dedup();
        values
    };
    let (slews, loads) = (axis(|w| w.0), axis(|w| w.1));
    ensure!(!found.is_empty() && found.len() == slews.len() * loads.len(), "{} waveforms do not fill a grid of {} slews and {} loads", found.len(), slews.len(), loads.len());
    let mut waves: Vec<Vec<Option<WavePoints>>> = vec![vec![None; loads.len()]; slews.len()];
    for (slew, load, w) in found {
        let (i, j) = (slews.iter().position(|&s| s == slew).unwrap(), loads.iter().position(|&c| c == load).unwrap());
        ensure!(waves[i][j].is_none(), "two waveforms at {slew:e} s, {load:e} F");
        waves[i][j] = Some(w);
    }
    let waves = waves.into_iter().map(|row| row.into_iter().map(|w| w.unwrap()).collect()).collect();
    let own_capacitance = match simple(body, "own_capacitance")? {
        Some(text) => Some(number(text, "own_capacitance")? * u.capacitance),
        None => None,
    };
    Ok(WaveSet { edge, slews, loads, waves, own_capacitance })
}

// Same index within rounding of the printed digits
fn same_index(a: &[f64], b: &[f64]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-9 * x.abs().max(y.abs()))
}

fn read_timing(body: &[Statement], u: &Units) -> Result<Vec<WaveSet>> {
    let mut sets = Vec::new();
    for (args, set, line) in groups(body, "ecsm_waveform_set") {
        let read = read_set(args, set, u).with_context(|| format!("ecsm_waveform_set at line {line}"))?;
        ensure!(!sets.iter().any(|s: &WaveSet| s.edge == read.edge), "two {} sets", read.edge.name());

        // the waveforms stand on the grid of the timing group's own delay table
        let (_, table, _) = groups(body, "cell_rise").next().context("a timing group with waveforms has no cell_rise table")?;
        let slews: Vec<f64> = numbers(complex(table, "index_1")?, "index_1")?.iter().map(|s| s * u.time).collect();
        let loads: Vec<f64> = numbers(complex(table, "index_2")?, "index_2")?.iter().map(|c| c * u.capacitance).collect();
        ensure!(
            same_index(&slews, &read.slews) && same_index(&loads, &read.loads),
            "the {} waveforms stand on {} slews and {} loads, not on the grid of cell_rise ({} by {})",
            read.edge.name(),
            read.slews.len(),
            read.loads.len(),
            slews.len(),
            loads.len()
        );
        sets.push(read);
    }
    Ok(sets)
}

// One ecsm_capacitance group. A pin's group holds one row of values by slew, at its receiver_load.
fn read_capacitance(args: &[String], body: &[Statement], u: &Units, pin: bool) -> Result<ReadReceiver> {
    let edge = match args {
        [name] => receiver_edge(name)?,
        other => bail!("ecsm_capacitance {other:?} names no edge (rise or fall)"),
    };
    let threshold_pct = required(body, "threshold_pct")?;
    let slews: Vec<f64> = numbers(complex(body, "index_1")?, "index_1")?.iter().map(|s| s * u.time).collect();
    let loads: Vec<f64> = if pin {
        ensure!(!body.iter().any(|s| matches!(s, Statement::Complex { name, .. } if name == "index_2")), "a pin's ecsm_capacitance holds index_2, but its one load is receiver_load");
        vec![required(body, "receiver_load")? * u.capacitance]
    } else {
        numbers(complex(body, "index_2")?, "index_2")?.iter().map(|c| c * u.capacitance).collect()
    };
    let rows: Vec<Vec<f64>> = complex(body, "values")?
        .iter()
        .map(|row| row.split(',').map(|v| number(v, "values").map(|v| v * u.capacitance)).collect::<Result<Vec<f64>>>())
        .collect::<Result<_>>()?;
    let count: usize = rows.iter().map(Vec::len).sum();
    let values = if pin {
        ensure!(rows.len() == 1, "values holds {} rows, one row of {} slews expected", rows.len(), slews.len());
        ensure!(count == slews.len(), "values holds {count} numbers, one row of {} slews expected", slews.len());
        rows[0].iter().map(|&v| vec![v]).collect()
    } else {
        ensure!(
            rows.len() == slews.len() && rows.iter().all(|r| r.len() == loads.len()),
            "values holds {count} numbers in {} rows, {} rows of {} loads expected",
            rows.len(),
            slews.len(),
            loads.len()
        );
        rows
    };
    Ok(ReadReceiver { edge, threshold_pct, table: Table2::new(slews, loads, values)? })
}

// Every ecsm_capacitance group of a timing or pin group, with its line; no two of one edge and threshold
fn read_capacitances(body: &[Statement], u: &Units, pin: bool) -> Result<Vec<(ReadReceiver, usize)>> {
    let mut out: Vec<(ReadReceiver, usize)> = Vec::new();
    for (args, group, line) in groups(body, "ecsm_capacitance") {
        let read = read_capacitance(args, group, u, pin).with_context(|| format!("ecsm_capacitance {args:?} at line {line}"))?;
        if let Some((_, first)) = out.iter().find(|(r, _)| r.edge == read.edge && r.threshold_pct == read.threshold_pct) {
            bail!("two {} ecsm_capacitance groups at threshold_pct {}, at lines {first} and {line}", read.edge.name(), read.threshold_pct);
        }
        out.push((read, line));
    }
    Ok(out)
}

// Index of a timing group's delay table in SI units
fn delay_index(body: &[Statement], which: &str, scale: f64) -> Result<Vec<f64>> {
    let (_, table, _) = groups(body, "cell_rise").next().context("no cell_rise table")?;
    Ok(numbers(complex(table, which)?, which)?.iter().map(|v| v * scale).collect())
}

/// The receiver tables of a timing group, each on the grid of its delay table: the slews of its cell_rise,
/// and the loads of its cell_rise or, for a three_state_disable group, whose delay tables hold slews only,
/// those of the three_state_enable group of the same related pin among `siblings` (the timing groups of the
/// same pin)
fn read_arc_receivers(body: &[Statement], siblings: &[&[Statement]], u: &Units) -> Result<Vec<ReadReceiver>> {
    let found = read_capacitances(body, u, false)?;
    if found.is_empty() {
        return Ok(Vec::new());
    }
    let slews = delay_index(body, "index_1", u.time).context("the slews of a timing group with ecsm_capacitance")?;
    let (loads, source) = if simple(body, "timing_type")? == Some("three_state_disable") {
        let related = simple(body, "related_pin")?;
        let mut indices = Vec::new();
        for sibling in siblings {
            if simple(sibling, "timing_type")? == Some("three_state_enable") && simple(sibling, "related_pin")? == related {
                indices.push(delay_index(sibling, "index_2", u.capacitance).context("the loads of the three_state_enable group")?);
            }
        }
        let related = related.unwrap_or_default();
        let first = indices.first().cloned().with_context(|| format!("no three_state_enable timing group of related pin {related} gives the loads of this three_state_disable group"))?;
        ensure!(indices.iter().all(|i| same_index(i, &first)), "the three_state_enable groups of related pin {related} stand on different loads");
        (first, format!("the cell_rise index_2 of the three_state_enable group of related pin {related}"))
    } else {
        (delay_index(body, "index_2", u.capacitance)?, "the cell_rise index_2".to_string())
    };
    let mut out = Vec::new();
    for (read, line) in found {
        let what = format!("the {} ecsm_capacitance at threshold_pct {} (line {line})", read.edge.name(), read.threshold_pct);
        ensure!(same_index(&read.table.index_1, &slews), "index_1 of {what} holds {} slews, not the cell_rise index_1 ({} slews)", read.table.index_1.len(), slews.len());
        ensure!(same_index(&read.table.index_2, &loads), "index_2 of {what} holds {} loads, not {source} ({} loads)", read.table.index_2.len(), loads.len());
        out.push(read);
    }
    Ok(out)
}

/// Reads a sidecar. A syntax error or a header without units fails the read; a garbled waveform or
/// receiver table fails its timing group or pin only, which keeps the reason, and the others are read.
pub fn read(text: &str) -> Result<Sidecar> {
    let top = parse(text)?;
    let (args, library, _) = groups(&top, "library").next().context("no library group")?;
    ensure!(groups(&top, "library").count() == 1, "more than one library group");
    let name = args.first().cloned().unwrap_or_default();
    let capacitance = complex(library, "capacitive_load_unit")?;
    ensure!(capacitance.len() == 2, "capacitive_load_unit holds {} values, two expected", capacitance.len());
    let u = Units {
        time: unit(simple(library, "time_unit")?.context("time_unit is missing")?, &TIME_UNITS)?,
        voltage: unit(simple(library, "voltage_unit")?.context("voltage_unit is missing")?, &VOLTAGE_UNITS)?,
        capacitance: number(&capacitance[0], "capacitive_load_unit")? * unit(&capacitance[1], &CAPACITANCE_UNITS)?,
    };
    let mut arcs = Vec::new();
    let mut pins = Vec::new();
    let mut cells = Vec::new();
    for (cell_args, cell, _) in groups(library, "cell") {
        let cell_name = cell_args.first().cloned().unwrap_or_default();
        cells.push(cell_name.clone());
        for (pin_args, pin, line) in groups(cell, "pin") {
            // an input pin's receiver tables; a group of them on another pin fails that pin
            let pin_name = pin_args.first().cloned().unwrap_or_default();
            let input = simple(pin, "direction").map(|d| d == Some("input"));
            if !matches!(input, Ok(false)) || groups(pin, "ecsm_capacitance").next().is_some() {
                let receiver = match input {
                    Ok(true) => read_capacitances(pin, &u, true).map(|found| found.into_iter().map(|(r, _)| r).collect()),
                    Ok(false) => Err(anyhow!("line {line}: pin {pin_name} is not an input but holds ecsm_capacitance")),
                    Err(e) => Err(e.context(format!("line {line}: pin {pin_name}"))),
                };
                pins.push(ReadPin { cell: cell_name.clone(), pin: pin_name, receiver: receiver.map_err(|e| format!("{:#}", e)) });
            }

            let siblings: Vec<&[Statement]> = groups(pin, "timing").map(|(_, body, _)| body).collect();
            let three_state = (|| -> Result<Option<f64>> {
                if simple(pin, "three_state")?.is_none() {
                    return Ok(None);
                }
                let text = simple(pin, "capacitance")?.with_context(|| format!("three-state pin {} has no capacitance", pin_args.first().cloned().unwrap_or_default()))?;
                Ok(Some(number(text, "capacitance")? * u.capacitance))
            })()
            .map_err(|e| format!("{:#}", e));
            for (_, timing, line) in groups(pin, "timing") {
                // a timing group that does not name its arc fails with its line, and the others are read
                let text = |name: &str| simple(timing, name).map(|v| v.map(str::to_string));
                let named = (|| -> Result<(String, String, String, Option<String>)> {
                    Ok((
                        text("related_pin")?.with_context(|| format!("line {line}: a timing group without related_pin"))?,
                        text("timing_sense")?.with_context(|| format!("line {line}: a timing group without timing_sense"))?,
                        text("timing_type")?.unwrap_or_else(|| "combinational".into()),
                        text("when")?,
                    ))
                })();
                let output = pin_args.first().cloned().unwrap_or_default();
                let arc = match named {
                    Ok((related_pin, timing_sense, timing_type, when)) => {
                        let sets = read_timing(timing, &u).map_err(|e| format!("{:#}", e));
                        let receiver = read_arc_receivers(timing, &siblings, &u).map_err(|e| format!("{:#}", e));
                        ReadArc { cell: cell_name.clone(), output, related_pin, timing_sense, timing_type, when, sets, receiver, three_state_capacitance: three_state.clone() }
                    }
                    Err(e) => ReadArc {
                        cell: cell_name.clone(),
                        output,
                        related_pin: String::new(),
                        timing_sense: String::new(),
                        timing_type: String::new(),
                        when: None,
                        sets: Err(format!("{:#}", e)),
                        receiver: Err(format!("{:#}", e)),
                        three_state_capacitance: three_state.clone(),
                    },
                };
                arcs.push(arc);
            }
        }
    }
    Ok(Sidecar { name, cells, arcs, pins })
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// The report of a written sidecar: its size against the Liberty's, and for each cell and edge the
/// largest excursion above the supply and below ground with the slew and load where it stands
pub fn report(corner: &str, sidecar_bytes: usize, liberty_bytes: usize, waves: &[CellWaves], vdd: f64, left_out: &[LeftEdge]) -> String {
    let mut out = format!("# ECSM-style sidecar at {corner}, written by egwave from the run's waveforms\n");
    let _ = writeln!(
        out,
        "size: sidecar {} bytes, Liberty {} bytes, {:.2} times the Liberty",
        sidecar_bytes,
        liberty_bytes,
        sidecar_bytes as f64 / liberty_bytes.max(1) as f64
    );
    let _ = writeln!(out, "# cell edge: the largest overshoot above VDD and undershoot below ground, each with its arc, slew (ns) and load (pF)");
    for cell in waves {
        for edge in [Edge::Rise, Edge::Fall] {
            let mut above: Option<(f64, &str, f64, f64)> = None;
            let mut below: Option<(f64, &str, f64, f64)> = None;
            let mut count = 0;
            for arc in &cell.arcs {
                for set in arc.sets.iter().filter(|s| s.edge == edge) {
                    for (i, row) in set.waves.iter().enumerate() {
                        for (j, w) in row.iter().enumerate() {
                            count += 1;
                            let over = w.highest.voltage - vdd;
                            let under = -w.lowest.voltage;
                            if above.is_none_or(|a| over > a.0) {
                                above = Some((over, &arc.arc, set.slews[i], set.loads[j]));
                            }
                            if below.is_none_or(|b| under > b.0) {
                                below = Some((under, &arc.arc, set.slews[i], set.loads[j]));
                            }
                        }
                    }
                }
            }
            let describe = |found: Option<(f64, &str, f64, f64)>| match found {
                Some((volts, arc, slew, load)) => format!("{} mV ({arc}, {:.5} ns, {:.5} pF)", fixed(volts * 1e3, 1), slew * 1e9, load * 1e12),
                None => "none".into(),
            };
            if count == 0 {
                let _ = writeln!(out, "{} {}: no waveform in the sidecar", cell.cell, edge.name());
                continue;
            }
            let _ = writeln!(out, "{} {}: {} waveforms; above VDD {}; below ground {}", cell.cell, edge.name(), count, describe(above), describe(below));
        }
    }
    for (cell, arc, edge) in left_out {
        let _ = writeln!(out, "left out: {cell} {arc} {} (its voltage table missed a midpoint)", edge.name());
    }
    out
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::Sense;
    use crate::model::{InputModel, OutputModel, Piece, Quantity, TableModel, Variable};

    const PS: f64 = 1e-12;
    const VDD: f64 = 1.8;
    const BAND: f64 = 0.018;

    fn header() -> KitHeader {
        crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }

    // Samples of a waveform given as (ps, V) corners, with every corner a sample
    fn samples(corners: &[(f64, f64)]) -> (Vec<f64>, Vec<f64>) {
        (corners.iter().map(|c| c.0 * PS).collect(), corners.iter().map(|c| c.1).collect())
    }

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance
    }

    // Equal to rounding: 1e-18 s and 1e-12 V
    fn at(p: Point, ps: f64, volts: f64) -> bool {
        close(p.time, ps * PS, 1e-18) && close(p.voltage, volts, 1e-12)
    }

    // A falling output that first rises above the supply, undershoots ground after its edge, and
    // settles; the input crosses its threshold at 15 ps
    const FALLING: [(f64, f64); 8] = [(0.0, 1.8), (10.0, 2.0), (20.0, 1.8), (30.0, 0.9), (40.0, 0.0), (50.0, -0.1), (60.0, 0.0), (100.0, 0.0)];

    #[test]
    fn falling_points_are_the_hand_crossings() {
        let (t, v) = samples(&FALLING);
        let w = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).unwrap();

        // Levels from 1.8 V to 0 V: 2% at 1.764 V lies 0.4 of the way from 20 to 30 ps, 50% at 0.9 V on the
        // 30 ps sample, 98% at 0.036 V 0.96 of the way from 30 to 40 ps
        let expected = [(0, 20.4, 1.764), (6, 30.0, 0.9), (12, 39.6, 0.036)];
        for (k, ps, volts) in expected {
            let p = w.fractions[k];
            assert!(close(p.time, (ps - 15.0) * PS, 1e-18) && close(p.voltage, volts, 1e-12), "{}%: {p:?}", FRACTIONS[k] * 100.0);
        }
        assert!(at(w.start, -15.0, 1.8), "{:?}", w.start);
        assert!(at(w.highest, -5.0, 2.0), "{:?}", w.highest);
        assert!(at(w.lowest, 35.0, -0.1), "{:?}", w.lowest);

        // Last sample outside 18 mV of 0 V is -0.1 V at 50 ps; -0.018 V lies 0.82 of the way to 60 ps
        assert!(close(w.settled.time, (58.2 - 15.0) * PS, 1e-18) && w.settled.voltage == 0.0, "{:?}", w.settled);
        assert!(close(w.swing(), 2.1, 1e-12));

        // start, bump, 13 crossings, undershoot, settle, in time order
        let points = w.points().unwrap();
        assert_eq!(points.len(), 17);
        assert_eq!(points[1], w.highest);
        assert_eq!(points[15], w.lowest);
        assert_eq!(points[16], w.settled);
        assert!(points.windows(2).all(|p| p[1].time > p[0].time));
    }

    #[test]
    fn rising_points_keep_the_dip_below_ground_first() {
        let corners: Vec<(f64, f64)> = FALLING.iter().map(|&(t, v)| (t, VDD - v)).collect();
        let (t, v) = samples(&corners);
        let w = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Rise, VDD, BAND).unwrap();
        assert!(at(w.lowest, -5.0, -0.2), "{:?}", w.lowest);
        assert!(at(w.highest, 35.0, 1.9), "{:?}", w.highest);
        assert!(close(w.fractions[0].time, 5.4 * PS, 1e-18) && close(w.fractions[0].voltage, 0.036, 1e-12));
        let points = w.points().unwrap();
        assert_eq!(points[0], w.start);
        assert_eq!(points[1], w.lowest);
    }

    #[test]
    fn an_extreme_at_the_start_is_one_point() {
        // no bump: the highest sample is the start itself
        let (t, v) = samples(&[(0.0, 1.8), (20.0, 1.8), (30.0, 0.9), (40.0, 0.0), (100.0, 0.0)]);
        let w = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).unwrap();
        assert_eq!(w.highest, w.start);

        // the lowest is the final value at the end of the window, so it stands at the settle time
        assert_eq!(w.lowest, w.settled);
        let points = w.points().unwrap();
        assert_eq!(points.len(), 15, "{points:?}");
        assert_eq!(points[0], w.start);
        assert_eq!(points[14], w.settled);

        // an undershoot after the settle time, inside the band but more than CREEP below the final
        // value, keeps its own time
        let (t, v) = samples(&[(0.0, 1.8), (20.0, 1.8), (30.0, 0.9), (40.0, 0.0), (70.0, -0.01), (100.0, 0.0)]);
        let w = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).unwrap();
        assert!(at(w.lowest, 55.0, -0.01) && w.lowest.time > w.settled.time, "{:?} {:?}", w.lowest, w.settled);
    }

    #[test]
    fn creep_after_the_settle_time_is_the_final_point() {
        // two dips after the settle time, both within CREEP of the final 0 V, in either order
        for (first, second) in [(-0.0005, -0.0008), (-0.0008, -0.0005)] {
            let (t, v) = samples(&[(0.0, 1.8), (20.0, 1.8), (30.0, 0.9), (40.0, 0.0), (60.0, first), (70.0, 0.0), (80.0, second), (100.0, 0.0)]);
            let w = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).unwrap();
            assert_eq!(w.lowest, w.settled, "{first} then {second}");
            assert_eq!(w.points().unwrap().len(), 15);
        }

        // just inside CREEP and just past it
        let dip = |depth: f64| {
            let (t, v) = samples(&[(0.0, 1.8), (20.0, 1.8), (30.0, 0.9), (40.0, 0.0), (70.0, -depth), (100.0, 0.0)]);
            WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).unwrap()
        };
        let inside = dip(CREEP - 1e-5);
        assert_eq!(inside.lowest, inside.settled);
        let past = dip(CREEP + 1e-5);
        assert!(at(past.lowest, 55.0, -(CREEP + 1e-5)), "{:?}", past.lowest);
    }

    #[test]
    fn the_settle_band_stands_about_the_rail() {
        // ends 5 mV above ground: the output settles where it enters 18 mV about 0 V, not about 5 mV
        let (t, v) = samples(&[(0.0, 1.8), (20.0, 1.8), (30.0, 0.9), (40.0, 0.005), (100.0, 0.005)]);
        let w = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).unwrap();

        // 0.018 V lies (0.9 - 0.018) / (0.9 - 0.005) of the way from 30 to 40 ps
        let expected = 30.0 + 10.0 * (0.9 - 0.018) / (0.9 - 0.005) - 15.0;
        assert!(close(w.settled.time, expected * PS, 1e-18) && w.settled.voltage == 0.005, "{:?}", w.settled);
    }

    #[test]
    fn points_out_of_their_order_fail() {
        let mut w = wave(Edge::Fall, 1.0, 1.0);
        assert!(w.points().is_ok());
        w.fractions.swap(3, 4);
        assert!(w.points().unwrap_err().to_string().contains("30% point"));

        let mut w = wave(Edge::Fall, 1.0, 1.0);
        w.settled.time = w.fractions[12].time;
        assert!(w.points().unwrap_err().to_string().contains("final point"));

        let mut w = wave(Edge::Rise, 1.0, 1.0);
        w.lowest.time = w.start.time - PS;
        assert!(w.points().unwrap_err().to_string().contains("before the start"));

        // far outside its grid, the interpolated 40% and 50% points of a set whose 40% point moves
        // later with slew than its 50% point cross, and the waveform fails
        let mut s = set(Edge::Fall);
        for (i, row) in s.waves.iter_mut().enumerate() {
            for w in row.iter_mut() {
                w.fractions[5].time += i as f64 * 1.5 * PS;
            }
        }
        assert!(s.at(40.0 * PS, 4e-15).unwrap().points().is_ok());
        let far = s.at(3.0 * 160.0 * PS, 4e-15).unwrap();
        assert!(far.points().unwrap_err().to_string().contains("50% point"), "{:?}", far.points());
    }

    #[test]
    fn a_value_that_prints_as_zero_has_no_sign() {
        assert_eq!(volts(-1e-9, 1.0), "0.0000000");
        assert_eq!(volts(-2e-7, 1.0), "-0.0000002");
        assert_eq!(times(-1e-21, 1e-9), "0.00000000");
        assert_eq!(fixed(-0.04, 1), "0.0");
    }

    #[test]
    fn the_deeper_dip_and_the_higher_bump_win_in_either_order() {
        for (first, second) in [(-0.1, -0.2), (-0.2, -0.1)] {
            let (t, v) = samples(&[(0.0, 1.8), (20.0, 1.8), (30.0, 0.9), (40.0, 0.0), (50.0, first), (60.0, 0.0), (70.0, second), (80.0, 0.0), (100.0, 0.0)]);
            let w = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).unwrap();
            let when = if first < second { 50.0 } else { 70.0 };
            assert!(at(w.lowest, when - 15.0, first.min(second)), "{:?}", w.lowest);
        }
        for (first, second) in [(2.0, 2.1), (2.1, 2.0)] {
            let (t, v) = samples(&[(0.0, 1.8), (5.0, first), (8.0, 1.8), (10.0, second), (20.0, 1.8), (30.0, 0.9), (40.0, 0.0), (100.0, 0.0)]);
            let w = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).unwrap();
            let when = if first > second { 5.0 } else { 10.0 };
            assert!(at(w.highest, when - 15.0, first.max(second)), "{:?}", w.highest);
        }
    }

    #[test]
    fn an_output_short_of_its_rail_fails() {
        // ends at 97% of the way to VDD: the 98% point is never reached
        let (t, v) = samples(&[(0.0, 0.0), (20.0, 0.0), (40.0, 0.97 * VDD), (100.0, 0.97 * VDD)]);
        let error = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Rise, VDD, BAND).unwrap_err().to_string();
        assert!(error.contains("never reaches its 98% point"), "{error}");

        // past 98% but outside the settle band, and just inside it
        let end = VDD - BAND - 1e-4;
        let (t, v) = samples(&[(0.0, 0.0), (20.0, 0.0), (40.0, end), (100.0, end)]);
        let error = WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Rise, VDD, BAND).unwrap_err().to_string();
        assert!(error.contains("has not settled"), "{error}");
        let end = VDD - BAND + 1e-4;
        let (t, v) = samples(&[(0.0, 0.0), (20.0, 0.0), (40.0, end), (100.0, end)]);
        assert!(WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Rise, VDD, BAND).is_ok());

        // an output that moves the wrong way, and a window outside the samples
        let (t, v) = samples(&FALLING);
        assert!(WavePoints::from_samples(&t, &v, 0.0, 100.0 * PS, 15.0 * PS, Edge::Rise, VDD, BAND).is_err());
        assert!(WavePoints::from_samples(&t, &v, 0.0, 200.0 * PS, 15.0 * PS, Edge::Fall, 0.0, BAND).is_err());
    }

    // A valid waveform whose every time and voltage moves with (a, b), so that the corners of a table
    // built from it all differ
    fn wave(edge: Edge, a: f64, b: f64) -> WavePoints {
        let (start, end, beyond) = match edge {
            Edge::Rise => (0.001 * a, VDD - 0.001 * b, -0.1 - 0.01 * a * b),
            Edge::Fall => (VDD - 0.001 * a, 0.001 * b, VDD + 0.1 + 0.01 * a * b),
        };
        let t = |x: f64| (x + 2.0 * a + 3.0 * b + 0.5 * a * b) * PS;
        let fractions = FRACTIONS.iter().enumerate().map(|(k, f)| Point { time: t(k as f64 * 2.0), voltage: start + f * (end - start) }).collect();
        let beyond_point = Point { time: t(-5.0), voltage: beyond };
        let last = Point { time: t(40.0), voltage: end };
        let (lowest, highest) = match edge {
            Edge::Rise => (beyond_point, Point { time: t(60.0), voltage: end }),
            Edge::Fall => (Point { time: t(60.0), voltage: end }, beyond_point),
        };
        WavePoints { edge, start: Point { time: t(-20.0), voltage: start }, fractions, lowest, highest, settled: last }
    }

    fn set(edge: Edge) -> WaveSet {
        let slews = vec![10.0 * PS, 40.0 * PS, 160.0 * PS];
        let loads = vec![1e-15, 4e-15, 9e-15];
        let waves = (0..3).map(|i| (0..3).map(|j| wave(edge, (i * i) as f64 + 1.0, (2 * j + j * j) as f64 + 0.5)).collect()).collect();
        WaveSet { edge, slews, loads, waves, own_capacitance: None }
    }

    #[test]
    fn interpolation_is_bilinear_for_each_point_off_the_grid_and_in_the_last_interval() {
        let s = set(Edge::Fall);
        let corner = |i: usize, j: usize| &s.waves[i][j];
        for pick in [|w: &WavePoints| w.fractions[6].time, |w: &WavePoints| w.highest.voltage] {
            let values: Vec<f64> = s.waves.iter().flatten().map(pick).collect();
            assert!(values.iter().enumerate().all(|(k, x)| values[..k].iter().all(|y| y != x)), "the table's values must all differ: {values:?}");
        }

        // hand bilinear form at fractions (t, u) of the interval between entries i and i+1, j and j+1
        let hand = |i: usize, j: usize, t: f64, u: f64, pick: &dyn Fn(&WavePoints) -> f64| {
            (1.0 - t) * ((1.0 - u) * pick(corner(i, j)) + u * pick(corner(i, j + 1))) + t * ((1.0 - u) * pick(corner(i + 1, j)) + u * pick(corner(i + 1, j + 1)))
        };
        // first interval of both axes, and the last one of both
        for (i, j, slew, load) in [(0, 0, 17.5 * PS, 1.75e-15), (1, 1, 130.0 * PS, 8.0e-15)] {
            let t = (slew - s.slews[i]) / (s.slews[i + 1] - s.slews[i]);
            let u = (load - s.loads[j]) / (s.loads[j + 1] - s.loads[j]);
            assert!(t > 0.0 && t < 1.0 && u > 0.0 && u < 1.0 && t != u);
            let w = s.at(slew, load).unwrap();
            let checks: [(&str, f64, &dyn Fn(&WavePoints) -> f64); 4] = [
                ("50% time", w.fractions[6].time, &|w| w.fractions[6].time),
                ("50% voltage", w.fractions[6].voltage, &|w| w.fractions[6].voltage),
                ("highest time", w.highest.time, &|w| w.highest.time),
                ("highest voltage", w.highest.voltage, &|w| w.highest.voltage),
            ];
            for (what, got, pick) in checks {
                let expected = hand(i, j, t, u, pick);
                assert!(close(got, expected, 1e-12 * expected.abs().max(1e-12)), "{what} at ({i}, {j}): {got:e} against {expected:e}");
            }
            assert!(w.points().is_ok());
        }

        // on a grid point the waveform is the table's own
        assert_eq!(s.at(40.0 * PS, 4e-15).unwrap(), s.waves[1][1]);
    }

    fn tables(base: f64) -> Vec<(TableGroup, TableModel)> {
        let values = vec![vec![base, base + 1e-12, base + 3e-12], vec![base + 2e-12, base + 5e-12, base + 9e-12], vec![base + 4e-12, base + 8e-12, base + 20e-12]];
        let table = crate::table::Table2::new(vec![10.0 * PS, 40.0 * PS, 160.0 * PS], vec![1e-15, 4e-15, 9e-15], values).unwrap();
        TableGroup::ALL.iter().map(|&g| (g, TableModel { variable_1: Variable::InputNetTransition, variable_2: Some(Variable::TotalOutputNetCapacitance), unit: Quantity::Time, table: table.clone() })).collect()
    }

    fn model() -> CellModel {
        let arc = |pin: &str, base: f64| ArcModel::plain(pin, tables(base));
        CellModel {
            name: "sky130_fd_sc_hd__nand2_1".into(),
            area: 3.75,
            inputs: ["A", "B"].iter().map(|p| InputModel { name: p.to_string(), rise_capacitance: 2e-15, fall_capacitance: 2.2e-15, receiver: Vec::new() }).collect(),
            outputs: vec![OutputModel { name: "Y".into(), function: "!(A&B)".into(), three_state: None, capacitance: None, max_capacitance: 9e-15, max_capacitance_arc: "A".into() }],
            arcs: vec![arc("A", 2e-11), arc("B", 3e-11)],
            points: Vec::new(),
        }
    }

    fn waves() -> Vec<CellWaves> {
        let arcs = ["A-Y-negative_unate", "B-Y-negative_unate"].iter().map(|k| ArcWaves { arc: k.to_string(), when: None, sets: vec![set(Edge::Rise), set(Edge::Fall)] }).collect();
        vec![CellWaves { cell: "sky130_fd_sc_hd__nand2_1".into(), arcs }]
    }

    fn written() -> String {
        write("egwave_tt_025C_1v80_ecsm", &header(), &[model()], &waves()).unwrap()
    }

    fn same_points(a: &WavePoints, b: &WavePoints) -> bool {
        let pairs = a.roles().into_iter().zip(b.roles());
        a.edge == b.edge && pairs.into_iter().all(|(p, q)| close(p.time, q.time, 1e-20) && close(p.voltage, q.voltage, 1e-7))
    }

    #[test]
    fn the_written_sidecar_reads_back() {
        let read = read(&written()).unwrap();
        assert_eq!(read.name, "egwave_tt_025C_1v80_ecsm");
        assert_eq!(read.arcs.len(), 2);
        for (arc, key) in read.arcs.iter().zip(["A-Y-negative_unate", "B-Y-negative_unate"]) {
            assert_eq!(arc.key(), key);
            let sets = arc.sets.as_ref().unwrap();
            assert_eq!(sets.len(), 2);
            for (got, put) in sets.iter().zip([set(Edge::Rise), set(Edge::Fall)]) {
                assert_eq!(got.edge, put.edge);
                assert!(got.slews.iter().zip(&put.slews).all(|(a, b)| close(*a, *b, 1e-20)));
                assert!(got.loads.iter().zip(&put.loads).all(|(a, b)| close(*a, *b, 1e-24)));
                for (row, put_row) in got.waves.iter().zip(&put.waves) {
                    for (w, p) in row.iter().zip(put_row) {
                        assert!(same_points(w, p), "{w:?}\n{p:?}");
                    }
                }
            }
        }
    }

    // The written text with one change in the first arc's first waveform
    fn garbled(change: &dyn Fn(&str) -> String) -> Sidecar {
        let text = written();
        let at = text.find("ecsm_waveform () {").unwrap();
        let end = at + text[at..].find('}').unwrap();
        let changed = format!("{}{}{}", &text[..at], change(&text[at..end]), &text[end..]);
        assert_ne!(changed, text, "the change did nothing");
        read(&changed).unwrap()
    }

    fn fails_first_arc_only(read: &Sidecar, reason: &str) {
        let error = read.arcs[0].sets.as_ref().expect_err("the garbled arc was read");
        assert!(error.contains(reason), "{error}");
        assert!(read.arcs[1].sets.as_ref().is_ok_and(|s| s.len() == 2), "the other arc was not read");
    }

    fn line_of<'a>(block: &'a str, name: &str) -> &'a str {
        block.lines().find(|l| l.trim_start().starts_with(name)).unwrap()
    }

    #[test]
    fn a_set_of_the_wrong_edge_or_an_unnamed_arc_fails_and_the_other_reads() {
        let text = written();
        let swapped = text.replacen("ecsm_waveform_set (\"rise\")", "ecsm_waveform_set (\"x\")", 1).replacen("ecsm_waveform_set (\"fall\")", "ecsm_waveform_set (\"rise\")", 1).replacen("ecsm_waveform_set (\"x\")", "ecsm_waveform_set (\"fall\")", 1);
        fails_first_arc_only(&read(&swapped).unwrap(), "a fall waveform runs from 0.001000 V to 1.799500 V");
        let unnamed = text.replacen("timing_sense : \"negative_unate\";", "", 1);
        fails_first_arc_only(&read(&unnamed).unwrap(), "without timing_sense");
    }

    #[test]
    fn a_garbled_waveform_fails_its_arc_and_the_other_reads() {
        let missing = garbled(&|b| b.replace(line_of(b, "start_voltage"), ""));
        fails_first_arc_only(&missing, "start_voltage is missing");

        let short = garbled(&|b| {
            let line = line_of(b, "index_3");
            let cut = line.rfind(',').unwrap();
            b.replace(line, &format!("{}\");", &line[..cut]))
        });
        fails_first_arc_only(&short, "index_3 holds 16 voltages but values 17 times");

        let repeated = garbled(&|b| {
            let line = line_of(b, "values");
            let inner = &line[line.find('"').unwrap() + 1..line.rfind('"').unwrap()];
            let mut times: Vec<&str> = inner.split(", ").collect();
            times[2] = times[1];
            b.replace(line, &format!("                        values (\"{}\");", times.join(", ")))
        });
        fails_first_arc_only(&repeated, "times do not increase");

        // swing 1.1 mV off fails, 0.9 mV off reads
        let swing = |delta: f64| {
            move |b: &str| {
                let line = line_of(b, "swing");
                let value: f64 = line.split(':').nth(1).unwrap().trim().trim_end_matches(';').parse().unwrap();
                b.replace(line, &format!("                        swing : {:.7};", value + delta))
            }
        };
        fails_first_arc_only(&garbled(&swing(1.1e-3)), "swing");
        fails_first_arc_only(&garbled(&swing(-1.1e-3)), "swing");
        let within = garbled(&swing(0.9e-3));
        assert!(within.arcs.iter().all(|a| a.sets.is_ok()));

        // a point off its level, and a lowest point that is not the lowest
        let off = garbled(&|b| {
            let line = line_of(b, "index_3");
            let inner = &line[line.find('"').unwrap() + 1..line.rfind('"').unwrap()];
            let mut volts: Vec<String> = inner.split(", ").map(str::to_string).collect();
            let v: f64 = volts[5].parse().unwrap();
            volts[5] = format!("{:.7}", v + 1e-4);
            b.replace(line, &format!("                        index_3 (\"{}\");", volts.join(", ")))
        });
        fails_first_arc_only(&off, "point holds");
        let moved = garbled(&|b| b.replace(line_of(b, "min_voltage :"), "                        min_voltage : -0.5;"));
        fails_first_arc_only(&moved, "min_voltage");

        // a waveform moved off the grid of the tables, and one dropped
        let off_grid = garbled(&|b| b.replace(line_of(b, "index_2"), "                        index_2 (\"0.0020000000\");"));
        fails_first_arc_only(&off_grid, "do not fill a grid");
        let text = written();
        let start = text.find("ecsm_waveform () {").unwrap();
        let end = start + text[start..].find("ecsm_waveform () {\n").map(|k| k + 1).unwrap();
        let end = end + text[end..].find("ecsm_waveform () {").unwrap();
        let dropped = read(&format!("{}{}", &text[..start], &text[end..])).unwrap();
        fails_first_arc_only(&dropped, "do not fill a grid");

        // the first arc's delay table on another load index
        let table = text.find("cell_rise (").unwrap();
        let line = table + text[table..].find("index_2").unwrap();
        let close = line + text[line..].find('\n').unwrap();
        let moved = read(&format!("{}index_2 (\"0.0010000000, 0.0040000000, 0.0100000000\");{}", &text[..line], &text[close..])).unwrap();
        fails_first_arc_only(&moved, "not on the grid of cell_rise");
    }

    #[test]
    fn a_syntax_error_fails_the_whole_read() {
        let text = written();
        for broken in [text.replacen("start_voltage :", "start_voltage", 1), text.replacen("ecsm_waveform () {", "ecsm_waveform () ", 1), text[..text.len() - 3].to_string(), text.replacen("/*", "", 1)] {
            assert!(read(&broken).is_err());
        }
        assert!(read("library (\"x\") {\n}\n").is_err(), "a header without units must fail");
    }

    #[test]
    fn the_parser_reads_comments_continuations_and_groups() {
        let text = "/* a\n comment */ library (x) {\n  a : 1 ;\n  b (\"1, \\\n2\", \"3\");\n  g () { c : \"d\"; }\n}\n";
        let top = parse(text).unwrap();
        let Statement::Group { name, args, body, line } = &top[0] else { panic!("{top:?}") };
        assert_eq!((name.as_str(), args.as_slice(), *line), ("library", &["x".to_string()][..], 2));
        assert_eq!(body[0], Statement::Simple { name: "a".into(), value: "1".into(), line: 3 });
        assert_eq!(body[1], Statement::Complex { name: "b".into(), args: vec!["1, 2".into(), "3".into()], line: 4 });
        assert!(matches!(&body[2], Statement::Group { name, body, line: 6, .. } if name == "g" && body.len() == 1));
    }

    #[test]
    fn units_are_read_by_name() {
        assert_eq!(unit("1ns", &TIME_UNITS).unwrap(), 1e-9);
        assert_eq!(unit("10ps", &TIME_UNITS).unwrap(), 1e-11);
        assert_eq!(unit("1mV", &VOLTAGE_UNITS).unwrap(), 1e-3);
        assert_eq!(unit("pf", &CAPACITANCE_UNITS).unwrap(), 1e-12);
        assert!(unit("1furlong", &TIME_UNITS).is_err());
        assert!(unit("ns1", &TIME_UNITS).is_err());
    }

    // The sidecar less its comment, defines, waveform sets and receiver tables
    fn stripped(text: &str) -> Vec<&str> {
        let mut kept = Vec::new();
        let mut depth = 0usize;
        for line in text.lines().skip_while(|l| !l.starts_with("library")) {
            let trimmed = line.trim_start();
            if depth > 0 || trimmed.starts_with("ecsm_waveform_set") || trimmed.starts_with("ecsm_capacitance") {
                depth = depth + line.matches('{').count() - line.matches('}').count();
                continue;
            }
            if !trimmed.starts_with("define") {
                kept.push(line);
            }
        }
        assert_eq!(depth, 0, "a block is not closed");
        kept
    }

    #[test]
    fn the_sidecar_holds_the_liberty_tables_and_a_set_an_edge() {
        let text = written();
        let liberty = crate::liberty::write_library("egwave_tt_025C_1v80_ecsm", &header(), &[model()]).unwrap();

        // the sidecar less its own groups is the Liberty less its comment
        let bare: Vec<&str> = liberty.lines().skip(1).collect();
        assert_eq!(stripped(&text), bare);
        assert_eq!(text.matches("ecsm_waveform_set (\"rise\")").count(), 2);
        assert_eq!(text.matches("ecsm_waveform () {").count(), 2 * 2 * 9);
        for attribute in OWN_ATTRIBUTES {
            assert!(text.contains(&format!("define (\"{attribute}\", \"ecsm_waveform\", \"float\");")), "{attribute}");
        }

        // an arc without waveforms cannot be written
        assert!(write("x", &header(), &[model()], &[]).is_err());
    }

    #[test]
    fn an_edge_is_left_out_by_its_voltage_table() {
        let mut cells = waves();
        let misses = vec![
            ("sky130_fd_sc_hd__nand2_1".to_string(), "A-Y-negative_unate/min_voltage_rise".to_string()),
            ("sky130_fd_sc_hd__nand3_1".to_string(), "A-Y-negative_unate/max_voltage_fall".to_string()),
        ];
        let out = leave_out_edges(&mut cells, &misses).unwrap();
        assert_eq!(out, vec![("sky130_fd_sc_hd__nand2_1".to_string(), "A-Y-negative_unate".to_string(), Edge::Rise)]);
        assert_eq!(cells[0].arcs[0].sets.iter().map(|s| s.edge).collect::<Vec<_>>(), vec![Edge::Fall]);
        assert_eq!(cells[0].arcs[1].sets.len(), 2);
        assert!(leave_out_edges(&mut cells, &[("c".into(), "A-Y-negative_unate/min_voltage".into())]).is_err());
        assert!(leave_out_edges(&mut cells, &[("c".into(), "no_arc".into())]).is_err());
    }

    #[test]
    fn the_report_takes_the_largest_excursions_in_either_order() {
        for swap in [false, true] {
            let mut cells = waves();
            let fall = &mut cells[0].arcs[0].sets[1];
            let (big, small) = if swap { ((0, 1), (2, 2)) } else { ((2, 2), (0, 1)) };
            fall.waves[big.0][big.1].highest.voltage = 2.5;
            fall.waves[small.0][small.1].highest.voltage = 2.45;
            let slew = fall.slews[big.0] * 1e9;
            let text = report("tt_025C_1v80", 300, 100, &cells, VDD, &[]);
            assert!(text.contains("3.00 times the Liberty"), "{text}");
            let line = text.lines().find(|l| l.contains("nand2_1 fall")).unwrap();
            assert!(line.contains(&format!("above VDD 700.0 mV (A-Y-negative_unate, {slew:.5} ns")), "{line}");
        }
    }

    #[test]
    fn the_report_takes_the_lowest_undershoot_in_either_order() {
        for swap in [false, true] {
            let mut cells = waves();
            for arc in cells[0].arcs.iter_mut() {
                arc.sets[0].waves.iter_mut().flatten().for_each(|w| w.lowest.voltage = -0.1);
            }
            let rise = &mut cells[0].arcs[1].sets[0];
            let (deep, shallow) = if swap { ((0, 1), (2, 2)) } else { ((2, 2), (0, 1)) };
            rise.waves[deep.0][deep.1].lowest.voltage = -0.30;
            rise.waves[shallow.0][shallow.1].lowest.voltage = -0.25;
            let (slew, load) = (rise.slews[deep.0] * 1e9, rise.loads[deep.1] * 1e12);
            let text = report("tt_025C_1v80", 300, 100, &cells, VDD, &[]);
            let line = text.lines().find(|l| l.contains("nand2_1 rise")).unwrap();
            assert!(line.ends_with(&format!("below ground 300.0 mV (B-Y-negative_unate, {slew:.5} ns, {load:.5} pF)")), "{line}");
        }
    }

    // ---------------------------------------------------------------------------
    // Receiver capacitance
    // ---------------------------------------------------------------------------

    const FF: f64 = 1e-15;
    const SLEWS: [f64; 3] = [10.0 * PS, 40.0 * PS, 160.0 * PS];
    const LOADS: [f64; 3] = [1.0 * FF, 4.0 * FF, 9.0 * FF];

    // The A-Z rise table at the input threshold (fF): corners -0.5, 2.0, 3.0 and 9.5
    const HAND: [[f64; 3]; 3] = [[-0.5, 1.0, 2.0], [1.5, 2.5, 4.0], [3.0, 5.0, 9.5]];

    // Pin A's rise table at the input threshold (fF), by slew
    const HAND_PIN: [f64; 3] = [-0.8, 0.9, 1.6];

    // Values (F) that differ by seed and entry, off the printed digits, one of them negative
    fn receiver_values(seed: f64) -> Vec<Vec<f64>> {
        let value = |i: usize, j: usize| (seed + 0.7 * i as f64 + 0.2 * (j * j) as f64 + 0.05 * (i * j) as f64) * 1.000000123 * FF;
        (0..3).map(|i| (0..3).map(|j| if (i, j) == (0, 1) { -value(i, j) } else { value(i, j) }).collect()).collect()
    }

    fn hand(values: &[[f64; 3]; 3]) -> Vec<Vec<f64>> {
        values.iter().map(|row| row.iter().map(|v| v * FF).collect()).collect()
    }

    // First piece at 50% on a rise and 45.5% on a fall, so that a threshold read from the wrong group shows
    fn threshold(edge: &str, piece: Piece) -> f64 {
        match (edge, piece) {
            (_, Piece::FullSwing) => 100.0,
            ("rise", Piece::First) => 50.0,
            _ => 45.5,
        }
    }

    fn receiver(edge: &str, piece: Piece, loads: &[f64], values: Vec<Vec<f64>>) -> ReceiverTable {
        let states = vec![vec![0; loads.len()]; SLEWS.len()];
        ReceiverTable { input_edge: edge.into(), piece, threshold_pct: threshold(edge, piece), table: Table2::new(SLEWS.to_vec(), loads.to_vec(), values).unwrap(), states }
    }

    fn pin_receiver(edge: &str, piece: Piece, values: [f64; 3]) -> PinReceiver {
        PinReceiver {
            input_edge: edge.into(),
            piece,
            threshold_pct: threshold(edge, piece),
            load: 2.5 * FF,
            slews: SLEWS.to_vec(),
            values: values.iter().map(|v| v * FF).collect(),
            arcs: vec!["A-Z-positive_unate".into(); 3],
        }
    }

    // A three-state buffer: A to Z, and TE_B's enable and disable arcs, the disable's delay tables on
    // slews only; receiver tables on every arc and pin, rise before fall on A and fall before rise on TE_B
    fn three_state_model() -> CellModel {
        let mut combinational = ArcModel::plain("A", tables(2e-11));
        combinational.sense = Sense::PositiveUnate;
        combinational.receiver = vec![
            receiver("rise", Piece::First, &LOADS, hand(&HAND)),
            receiver("rise", Piece::FullSwing, &LOADS, receiver_values(1.2)),
            receiver("fall", Piece::First, &LOADS, receiver_values(2.4)),
            receiver("fall", Piece::FullSwing, &LOADS, receiver_values(3.6)),
        ];
        let mut enable = ArcModel::plain("TE_B", tables(3e-11));
        enable.timing_type = TimingType::ThreeStateEnable;
        enable.receiver = vec![receiver("fall", Piece::First, &LOADS, receiver_values(0.3)), receiver("fall", Piece::FullSwing, &LOADS, receiver_values(0.9))];
        let delays = |base: f64| TableModel {
            variable_1: Variable::InputNetTransition,
            variable_2: None,
            unit: Quantity::Time,
            table: Table2::new(SLEWS.to_vec(), vec![0.5 * FF], vec![vec![base], vec![base + 1e-11], vec![base + 3e-11]]).unwrap(),
        };
        let mut disable = ArcModel::plain("TE_B", vec![(TableGroup::CellRise, delays(4e-11)), (TableGroup::CellFall, delays(5e-11))]);
        disable.sense = Sense::PositiveUnate;
        disable.timing_type = TimingType::ThreeStateDisable;
        disable.receiver = vec![receiver("rise", Piece::First, &LOADS, receiver_values(1.5)), receiver("rise", Piece::FullSwing, &LOADS, receiver_values(2.1))];
        for arc in [&mut combinational, &mut enable, &mut disable] {
            arc.output = "Z".into();
        }
        let input = |name: &str, receiver: Vec<PinReceiver>| InputModel { name: name.into(), rise_capacitance: 2e-15, fall_capacitance: 2.2e-15, receiver };
        CellModel {
            name: "sky130_fd_sc_hd__ebufn_1".into(),
            area: 10.0,
            inputs: vec![
                input(
                    "A",
                    vec![
                        pin_receiver("rise", Piece::First, HAND_PIN),
                        pin_receiver("rise", Piece::FullSwing, [1.1, 1.3, 1.7]),
                        pin_receiver("fall", Piece::First, [2.1, 2.6, 3.4]),
                        pin_receiver("fall", Piece::FullSwing, [2.2, 2.9, 3.9]),
                    ],
                ),
                input(
                    "TE_B",
                    vec![
                        pin_receiver("fall", Piece::First, [-0.3, 0.7, 1.2]),
                        pin_receiver("fall", Piece::FullSwing, [0.4, 0.8, 1.3]),
                        pin_receiver("rise", Piece::First, [1.4, 1.9, 2.3]),
                        pin_receiver("rise", Piece::FullSwing, [1.5, 2.0, 2.7]),
                    ],
                ),
            ],
            outputs: vec![OutputModel {
                name: "Z".into(),
                function: "A".into(),
                three_state: Some("TE_B".into()),
                capacitance: Some((1.5e-15, 1.6e-15)),
                max_capacitance: 9e-15,
                max_capacitance_arc: "A".into(),
            }],
            arcs: vec![combinational, enable, disable],
            points: Vec::new(),
        }
    }

    fn three_state_waves() -> Vec<CellWaves> {
        let arcs = ["A-Z-positive_unate", "TE_B-Z-negative_unate-three_state_enable"].iter().map(|k| ArcWaves { arc: k.to_string(), when: None, sets: vec![set(Edge::Rise), set(Edge::Fall)] }).collect();
        vec![CellWaves { cell: "sky130_fd_sc_hd__ebufn_1".into(), arcs }]
    }

    fn three_state_written(model: &CellModel) -> String {
        write("egwave_tt_025C_1v80_ecsm", &header(), std::slice::from_ref(model), &three_state_waves()).unwrap()
    }

    // Half the last printed digit: 1e-10 pF and 1e-10 ns
    const FARADS: f64 = 0.5e-22 * 1.01;
    const SECONDS: f64 = 0.5e-19 * 1.01;

    fn same_table(got: &Table2, index_1: &[f64], index_2: &[f64], values: &[Vec<f64>]) -> std::result::Result<(), String> {
        let near = |a: &[f64], b: &[f64], tolerance: f64| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| close(*x, *y, tolerance));
        if !near(&got.index_1, index_1, SECONDS) || !near(&got.index_2, index_2, FARADS) {
            return Err(format!("index {:?} by {:?}, written {:?} by {:?}", got.index_1, got.index_2, index_1, index_2));
        }
        for (row, put) in got.values.iter().zip(values) {
            if row.len() != put.len() || row.iter().zip(put).any(|(g, p)| !close(*g, *p, FARADS) || g.signum() != p.signum()) {
                return Err(format!("values {row:?}, written {put:?}"));
            }
        }
        (got.values.len() == values.len()).then_some(()).ok_or_else(|| format!("{} rows, {} written", got.values.len(), values.len()))
    }

    #[test]
    fn receiver_tables_read_back_by_edge_and_threshold_in_either_order() {
        for reverse in [false, true] {
            let mut model = three_state_model();

            // rise and fall tables differ at every entry
            let arc = &model.arcs[0].receiver;
            let values = |k: usize| arc[k].table.values.iter().flatten().copied().collect::<Vec<f64>>();
            assert!(values(0).iter().zip(values(2)).all(|(r, f)| *r != f) && values(1).iter().zip(values(3)).all(|(r, f)| *r != f));
            let pin = &model.inputs[1].receiver;
            assert!(pin[0].values.iter().zip(&pin[2].values).all(|(f, r)| f != r));

            if reverse {
                model.arcs.iter_mut().for_each(|a| a.receiver.reverse());
                model.inputs.iter_mut().for_each(|i| i.receiver.reverse());
            }
            let text = three_state_written(&model);
            assert!(text.contains("ecsm_capacitance (\"rise\") {\n                    threshold_pct : 50.0000000000;"), "{text}");
            assert!(text.contains("ecsm_capacitance (\"fall\") {\n                threshold_pct : 45.5000000000;\n                receiver_load : 0.0025000000;"), "{text}");
            let liberty = crate::liberty::write_library("egwave_tt_025C_1v80_ecsm", &header(), std::slice::from_ref(&model)).unwrap();
            assert_eq!(stripped(&text), liberty.lines().skip(1).collect::<Vec<_>>());

            let read = read(&text).unwrap();
            assert_eq!(read.arcs.len(), 3);
            for (got, put) in read.arcs.iter().zip(&model.arcs) {
                assert_eq!(got.key(), put.key());
                let tables = got.receiver.as_ref().unwrap_or_else(|e| panic!("{}: {e}", got.key()));
                assert_eq!(tables.len(), put.receiver.len(), "{}", got.key());
                for (g, p) in tables.iter().zip(&put.receiver) {
                    assert_eq!((g.edge.name(), g.threshold_pct), (p.input_edge.as_str(), p.threshold_pct), "{}", got.key());
                    same_table(&g.table, &p.table.index_1, &p.table.index_2, &p.table.values).unwrap_or_else(|e| panic!("{} {} {}: {e}", got.key(), p.input_edge, p.threshold_pct));
                }
            }
            assert_eq!(read.pins.iter().map(|p| p.pin.as_str()).collect::<Vec<_>>(), ["A", "TE_B"]);
            for (got, put) in read.pins.iter().zip(&model.inputs) {
                let tables = got.receiver.as_ref().unwrap_or_else(|e| panic!("pin {}: {e}", got.pin));
                assert_eq!(tables.len(), put.receiver.len());
                for (g, p) in tables.iter().zip(&put.receiver) {
                    assert_eq!((g.edge.name(), g.threshold_pct), (p.input_edge.as_str(), p.threshold_pct), "pin {}", got.pin);
                    let column: Vec<Vec<f64>> = p.values.iter().map(|v| vec![*v]).collect();
                    same_table(&g.table, &p.slews, &[p.load], &column).unwrap_or_else(|e| panic!("pin {} {} {}: {e}", got.pin, p.input_edge, p.threshold_pct));
                }
            }
        }
    }

    #[test]
    fn a_sidecar_cut_to_one_cell_keeps_its_defines_and_reads_its_waveforms_and_receivers() {
        let models = [model(), three_state_model()];
        let waves: Vec<CellWaves> = waves().into_iter().chain(three_state_waves()).collect();
        let text = write("egwave_tt_025C_1v80_ecsm", &header(), &models, &waves).unwrap();
        let cut = crate::liberty::cut_cells(&text, &["sky130_fd_sc_hd__ebufn_1".to_string()]).unwrap();
        let head = &text[..text.find("    cell (\"").unwrap()];
        assert!(cut.starts_with(head) && head.contains("define_group (\"ecsm_capacitance\", \"pin\");"));

        // the cut reads as the whole does for the cell it keeps
        let whole = read(&text).unwrap();
        let read = read(&cut).unwrap();
        assert_eq!((read.name.as_str(), read.cells.as_slice()), ("egwave_tt_025C_1v80_ecsm", ["sky130_fd_sc_hd__ebufn_1".to_string()].as_slice()));
        let kept: Vec<&ReadArc> = whole.arcs.iter().filter(|a| a.cell == "sky130_fd_sc_hd__ebufn_1").collect();
        assert_eq!(read.arcs.len(), kept.len());
        for (got, put) in read.arcs.iter().zip(kept) {
            assert_eq!(got.key(), put.key());
            let (sets, tables) = (got.sets.as_ref().unwrap(), got.receiver.as_ref().unwrap());
            assert_eq!((sets.len(), tables.len()), (put.sets.as_ref().unwrap().len(), put.receiver.as_ref().unwrap().len()), "{}", got.key());
        }
        assert_eq!(read.pins.iter().map(|p| p.pin.as_str()).collect::<Vec<_>>(), ["A", "TE_B"]);
        assert!(read.pins.iter().all(|p| p.receiver.as_ref().is_ok_and(|r| r.len() == 4)));
    }

    // Groups in the text: pin A 0 to 3, pin TE_B 4 to 7, then Z's timing groups A-Z 8 to 11, enable 12 and
    // 13, disable 14 and 15
    const PIN_A: usize = 0;
    const PIN_TE_B: usize = 4;
    const ARC: usize = 8;
    const ENABLE: usize = 12;
    const DISABLE: usize = 14;

    #[derive(Clone, Copy, Debug, PartialEq)]
    enum Target {
        Arc(usize),
        Pin(usize),
    }

    // The written text with one change in its group-th ecsm_capacitance group
    fn receiver_garbled(group: usize, change: &dyn Fn(&str) -> String) -> Sidecar {
        let text = three_state_written(&three_state_model());
        let at = text.match_indices("ecsm_capacitance (\"").nth(group).unwrap().0;
        let end = at + text[at..].find('}').unwrap();
        let changed = format!("{}{}{}", &text[..at], change(&text[at..end]), &text[end..]);
        assert_ne!(changed, text, "the change did nothing");
        read(&changed).unwrap()
    }

    fn fails_only(read: &Sidecar, target: Target, reason: &str) {
        let (counts, pins) = ([4, 2, 2], [4, 4]);
        for (k, arc) in read.arcs.iter().enumerate() {
            assert!(arc.sets.is_ok(), "the waveforms of {} were not read: {:?}", arc.key(), arc.sets);
            if target == Target::Arc(k) {
                let error = arc.receiver.as_ref().expect_err("the garbled arc was read");
                assert!(error.contains(reason), "{error}");
            } else {
                assert!(arc.receiver.as_ref().is_ok_and(|r| r.len() == counts[k]), "{}: {:?}", arc.key(), arc.receiver);
            }
        }
        for (k, pin) in read.pins.iter().enumerate() {
            if target == Target::Pin(k) {
                let error = pin.receiver.as_ref().expect_err("the garbled pin was read");
                assert!(error.contains(reason), "{error}");
            } else {
                assert!(pin.receiver.as_ref().is_ok_and(|r| r.len() == pins[k]), "pin {}: {:?}", pin.pin, pin.receiver);
            }
        }
    }

    fn replace_line(block: &str, name: &str, line: &str) -> String {
        block.replace(line_of(block, name), line)
    }

    #[test]
    fn a_garbled_receiver_table_fails_its_arc_or_pin_and_the_others_read() {
        // the file as written reads whole
        let text = three_state_written(&three_state_model());
        fails_only(&read(&text).unwrap(), Target::Arc(9), "");

        // one value short in a row, one value over on a pin
        let short = receiver_garbled(ARC, &|b| b.replace(", 0.0040000000\"", "\""));
        fails_only(&short, Target::Arc(0), "values holds 8 numbers in 3 rows, 3 rows of 3 loads expected");
        let over = receiver_garbled(PIN_A, &|b| b.replace("0.0016000000\"", "0.0016000000, 0.0020000000\""));
        fails_only(&over, Target::Pin(0), "values holds 4 numbers, one row of 3 slews expected");
        let row = receiver_garbled(ENABLE + 1, &|b| {
            let cut = b.rfind(", \\\n").unwrap();
            let end = cut + b[cut..].find(");").unwrap();
            format!("{}{}", &b[..cut], &b[end..])
        });
        fails_only(&row, Target::Arc(1), "values holds 6 numbers in 2 rows, 3 rows of 3 loads expected");

        // threshold_pct missing or not a number
        let missing = receiver_garbled(ENABLE, &|b| b.replace(line_of(b, "threshold_pct"), ""));
        fails_only(&missing, Target::Arc(1), "threshold_pct is missing");
        let word = receiver_garbled(PIN_TE_B + 1, &|b| replace_line(b, "threshold_pct", "                threshold_pct : fifty;"));
        fails_only(&word, Target::Pin(1), "threshold_pct \"fifty\" is not a number");

        // an edge other than rise or fall, and a value that is not a number
        let edge = receiver_garbled(ARC + 2, &|b| b.replacen("(\"fall\")", "(\"high\")", 1));
        fails_only(&edge, Target::Arc(0), "ecsm_capacitance \"high\" names no edge");
        let value = receiver_garbled(PIN_TE_B, &|b| b.replace("0.0007000000", "0.00O7"));
        fails_only(&value, Target::Pin(1), "is not a number");

        // two groups of one edge and threshold, on an arc and on a pin
        let twice = receiver_garbled(ARC + 1, &|b| replace_line(b, "threshold_pct", "                    threshold_pct : 50.0000000000;"));
        fails_only(&twice, Target::Arc(0), "two rise ecsm_capacitance groups at threshold_pct 50");
        let twice = receiver_garbled(PIN_A + 3, &|b| replace_line(b, "threshold_pct", "                threshold_pct : 45.5000000000;"));
        fails_only(&twice, Target::Pin(0), "two fall ecsm_capacitance groups at threshold_pct 45.5");

        // a pin's load missing
        let load = receiver_garbled(PIN_A + 2, &|b| b.replace(line_of(b, "receiver_load"), ""));
        fails_only(&load, Target::Pin(0), "receiver_load is missing");

        // off the grid of the delay table in either index
        let slews = receiver_garbled(ARC + 3, &|b| replace_line(b, "index_1", "                    index_1 (\"0.0100000000, 0.0400000000, 0.1500000000\");"));
        fails_only(&slews, Target::Arc(0), "index_1 of the fall ecsm_capacitance at threshold_pct 100");
        let loads = receiver_garbled(ENABLE, &|b| replace_line(b, "index_2", "                    index_2 (\"0.0010000000, 0.0040000000, 0.0100000000\");"));
        fails_only(&loads, Target::Arc(1), "index_2 of the fall ecsm_capacitance at threshold_pct 45.5");
        assert!(format!("{:?}", loads.arcs[1].receiver).contains("not the cell_rise index_2"));

        // a disable group's loads are those of its enable group
        let loads = receiver_garbled(DISABLE + 1, &|b| replace_line(b, "index_2", "                    index_2 (\"0.0010000000, 0.0040000000, 0.0100000000\");"));
        fails_only(&loads, Target::Arc(2), "not the cell_rise index_2 of the three_state_enable group of related pin TE_B");
        let alone = read(&text.replace("timing_type : \"three_state_enable\";", "timing_type : \"combinational\";")).unwrap();
        fails_only(&alone, Target::Arc(2), "no three_state_enable timing group of related pin TE_B");

        // a pin group on an output fails that pin
        let output = text.replace("            function : \"A\";\n", "            function : \"A\";\n            ecsm_capacitance (\"rise\") {\n            }\n");
        let output = read(&output).unwrap();
        assert_eq!(output.pins.len(), 3);
        let error = output.pins[2].receiver.as_ref().expect_err("the output's group was read");
        assert!(error.contains("pin Z is not an input"), "{error}");
        fails_only(&Sidecar { pins: output.pins[..2].to_vec(), ..output }, Target::Arc(9), "");
    }

    #[test]
    fn twin_receiver_groups_apart_fail() {
        // A-Z's fall group at threshold_pct 100 made a rise: its twin is two groups back, with the fall
        // group at 45.5 between them
        let twice = receiver_garbled(ARC + 3, &|b| b.replacen("(\"fall\")", "(\"rise\")", 1));
        fails_only(&twice, Target::Arc(0), "two rise ecsm_capacitance groups at threshold_pct 100");
    }

    fn relative(got: f64, expected: f64) -> bool {
        (got - expected).abs() <= 1e-9 * expected.abs()
    }

    #[test]
    fn receiver_lookup_is_bilinear_off_the_grid_and_in_the_last_interval() {
        let read = read(&three_state_written(&three_state_model())).unwrap();
        let tables = read.arcs[0].receiver.as_ref().unwrap();
        let table = tables.iter().find(|r| r.edge == Edge::Rise && r.threshold_pct == 50.0).unwrap();

        // Weights (1-t)(1-u), (1-t)u, t(1-u), tu on the corners of the interval, in fF
        let cases = [
            // slews [10, 40] ps at t = 0.25, loads [1, 4] fF at u = 0.25: 0.5625*-0.5 + 0.1875*1 + 0.1875*1.5 + 0.0625*2.5
            (17.5, 1.75, 0.34375),
            // slews [40, 160] at t = 0.75, loads [4, 9] at u = 0.8: 0.05*2.5 + 0.2*4 + 0.15*5 + 0.6*9.5
            (130.0, 8.0, 7.375),
            // t = 0.25 in the first, u = 0.8 in the last: 0.15*1 + 0.6*2 + 0.05*2.5 + 0.2*4
            (17.5, 8.0, 2.275),
            // t = 0.75 in the last, u = 0.25 in the first: 0.1875*1.5 + 0.0625*2.5 + 0.5625*3 + 0.1875*5
            (130.0, 1.75, 3.0625),
            // on the grid
            (10.0, 1.0, -0.5),
            (40.0, 4.0, 2.5),
            (160.0, 9.0, 9.5),
        ];
        for (slew, load, expected) in cases {
            let got = table.at(slew * PS, load * FF);
            assert!(relative(got, expected * FF), "at {slew} ps, {load} fF: {got:e} against {:e}", expected * FF);
        }

        // a pin's table by slew, the same at any load: [-0.8, 0.9, 1.6] fF
        let pins = read.pins[0].receiver.as_ref().unwrap();
        let pin = pins.iter().find(|r| r.edge == Edge::Rise && r.threshold_pct == 50.0).unwrap();
        for (slew, expected) in [(17.5, -0.8 + 0.25 * 1.7), (130.0, 0.9 + 0.75 * 0.7), (40.0, 0.9)] {
            for load in [2.5, 0.1, 7.0] {
                let got = pin.at(slew * PS, load * FF);
                assert!(relative(got, expected * FF), "pin at {slew} ps, {load} fF: {got:e} against {:e}", expected * FF);
            }
        }
    }

    #[test]
    fn opensta_and_yosys_read_a_sidecar_with_receiver_tables_with_no_warning() {
        let text = three_state_written(&three_state_model());
        let groups: Vec<&str> = text.split("ecsm_capacitance (\"").skip(1).map(|g| &g[..g.find('}').unwrap()]).collect();
        assert_eq!(groups.len(), 16);
        assert_eq!(groups.iter().filter(|g| g.contains("-0.00")).count(), 10, "a negative value on every arc's group and on two pins'");
        let directory = tempfile::tempdir().unwrap();
        std::fs::write(directory.path().join("sidecar.lib"), &text).unwrap();

        // OpenSTA, which also names the cell it read
        let script = "read_liberty sidecar.lib\nputs \"cell [get_name [get_lib_cells */sky130_fd_sc_hd__ebufn_1]]\"";
        let report = crate::sta::run_script(directory.path(), script).unwrap_or_else(|e| panic!("{:#}", e));
        let lower = report.to_ascii_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "sta reported a warning or an error:\n{report}");
        assert!(report.contains("cell sky130_fd_sc_hd__ebufn_1"), "{report}");

        // a define of two arguments makes OpenSTA warn, so the check above can fail
        std::fs::write(directory.path().join("sidecar.lib"), text.replace("define (\"receiver_load\", \"ecsm_capacitance\", \"float\");", "define (\"receiver_load\", \"ecsm_capacitance\");")).unwrap();
        assert!(crate::sta::run_script(directory.path(), script).is_err());
        std::fs::write(directory.path().join("sidecar.lib"), &text).unwrap();

        // Yosys
        let log = crate::mapping::yosys_reads(&directory.path().join("sidecar.lib")).unwrap_or_else(|e| panic!("{:#}", e));
        assert!(log.contains("Imported 1 cell types"), "{log}");
    }
}
