// ---------------------------------------------------------------------------
// flow.rs  characterisation of a set of cells at one corner
// ---------------------------------------------------------------------------

use crate::arcs::{self, Arc, Sense};
use crate::config::{Cell, Config, Corner, Grid};
use crate::deck::{self, ArcDeck, DeckPoint, Supply};
use crate::extract::{self, Extraction};
use crate::grid::{self, SlewLine};
use crate::kit::{self, KitHeader};
use crate::measure::{self, Edge, Waveform};
use crate::spice::{self, Job};
use crate::model::{ArcModel, CellModel, EdgeMeasure, InputModel, OutputModel, PointMeasure, PointRecord, PointSpec, Quantity, TableGroup, TableModel, Variable};
use crate::table::Table2;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// Input ramps start this long after time zero, from the operating point
const T0: f64 = 1e-11;

pub const KIT_LIBRARY: &str = "sky130_fd_sc_hd";

pub struct Settings {
    pub root: PathBuf,
    pub pdk_root: PathBuf,
    pub corner: String,
    pub cells: Vec<String>,
    pub workers: usize,
    pub extraction: Extraction,
}

impl Settings {
    pub fn build(&self) -> PathBuf {
        self.root.join("build")
    }

    pub fn netlist(&self, cell: &str) -> PathBuf {
        match self.extraction {
            Extraction::C => self.build().join("extracted").join(format!("{}.spice", cell)),
            Extraction::Rc => self.build().join("extracted").join("rc").join(format!("{}.spice", cell)),
        }
    }

    pub fn runs(&self) -> PathBuf {
        let folder = match self.extraction {
            Extraction::C => "runs",
            Extraction::Rc => "runs_rc",
        };
        self.build().join(folder).join(&self.corner)
    }
}

// ---------------------------------------------------------------------------
// Point measures
// ---------------------------------------------------------------------------

pub struct CellSetup {
    pub cell: Cell,
    pub arcs: Vec<Arc>,
    pub netlist: String,
    pub ports: Vec<String>,
    pub dir: PathBuf,
}

fn full_swing(header: &KitHeader, slew: f64) -> f64 {
    header.ramp_full_swing(slew / header.time_unit_seconds) * header.time_unit_seconds
}

fn stop_time(header: &KitHeader, point: &PointSpec) -> f64 {
    T0 + 2.0 * (full_swing(header, point.slew) + point.hold)
}

fn fraction(pct: f64) -> f64 {
    pct / 100.0
}

/// Measures one point's waveform file: both input edges, each with its output edge
pub fn measure_point(
    path: &Path,
    header: &KitHeader,
    vdd: f64,
    arc: &Arc,
    point: &PointSpec,
    settle_tolerance: f64,
) -> Result<PointMeasure> {
    let wave = Waveform::read(path)?;
    let time = &wave.time;
    let vin = wave.column(&format!("v({})", arc.related_pin.to_ascii_lowercase()))?;
    let vout = wave.column(&format!("v({})", arc.output.to_ascii_lowercase()))?;
    let isupply = wave.column("i(vsup_vpwr)")?;
    let ipin = wave.column(&format!("i(vpin_{})", arc.related_pin.to_ascii_lowercase()))?;
    let full = full_swing(header, point.slew);
    let stop = stop_time(header, point);
    let end = *time.last().context("empty waveform")?;
    if end < stop * (1.0 - 1e-6) {
        bail!("transient ended at {:.4e} s, before its stop time {:.4e} s", end, stop);
    }
    let middle = T0 + full + point.hold;
    let windows = [(Edge::Rise, T0, middle), (Edge::Fall, middle, stop)];
    let mut edges = Vec::new();
    for (input_edge, from, to) in windows {
        let output_edge = match (input_edge, arc.sense) {
            (e, Sense::PositiveUnate) => e,
            (Edge::Rise, Sense::NegativeUnate) => Edge::Fall,
            (Edge::Fall, Sense::NegativeUnate) => Edge::Rise,
        };
        let (in_mid, in_low, in_high) = match input_edge {
            Edge::Rise => (header.input_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
            Edge::Fall => (header.input_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
        };
        let (out_mid, out_low, out_high) = match output_edge {
            Edge::Rise => (header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
            Edge::Fall => (header.output_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
        };
        let derate = header.slew_derate_from_library;
        let input = measure::transition(time, vin, input_edge, 0.0, vdd, fraction(in_mid), fraction(in_low), fraction(in_high), derate, from)
            .context("input edge")?;
        let output = measure::transition(time, vout, output_edge, 0.0, vdd, fraction(out_mid), fraction(out_low), fraction(out_high), derate, from)
            .with_context(|| format!("output {:?} edge after the input {:?} edge", output_edge, input_edge))?;
        if output.t50 > to {
            bail!("output {:?} edge crosses its threshold after the window ends", output_edge);
        }
        let shape = measure::extremes(time, vout, from, to)?;
        let target = if output_edge == Edge::Rise { vdd } else { 0.0 };
        if !measure::settled(shape.final_value, target, vdd, settle_tolerance) {
            bail!(
                "output has not settled by {:.4e} s: {:.4} V against {:.4} V",
                to,
                shape.final_value,
                target
            );
        }
        let input_charge = -measure::integrate(time, ipin, from, to)?;
        let supply_charge = -measure::integrate(time, isupply, from, to)?;
        edges.push(EdgeMeasure {
            output_edge: if output_edge == Edge::Rise { "rise".into() } else { "fall".into() },
            delay: output.t50 - input.t50,
            slew: output.slew,
            start_voltage: shape.start,
            final_voltage: shape.final_value,
            min_voltage: shape.lowest,
            min_time: shape.lowest_time,
            max_voltage: shape.highest,
            max_time: shape.highest_time,
            swing: shape.swing,
            input_charge,
            supply_charge,
        });
    }
    let input_fall = edges.pop().unwrap();
    let input_rise = edges.pop().unwrap();
    Ok(PointMeasure { input_rise, input_fall })
}

// ---------------------------------------------------------------------------
// Jobs
// ---------------------------------------------------------------------------

pub fn point_file(id: usize) -> String {
    format!("point_{:04}.txt", id)
}

pub fn render_job(
    settings: &Settings,
    corner: &Corner,
    config: &Config,
    setup: &CellSetup,
    header: &KitHeader,
    label: &str,
    points: &[PointSpec],
    light_load: f64,
) -> Result<Job> {
    let dir = setup.dir.join(label);
    let mut deck_points = Vec::new();
    for point in points {
        let arc = &setup.arcs[point.arc];
        let state = &arc.states[point.state];
        let mut params = vec![
            ("full".to_string(), deck::number(full_swing(header, point.slew))),
            ("hold".to_string(), deck::number(point.hold)),
        ];
        for pin in &setup.cell.inputs {
            let (lo, hi) = if *pin == arc.related_pin {
                (0.0, corner.vdd)
            } else {
                let level = if *state.levels.get(pin).with_context(|| format!("state lacks {}", pin))? { corner.vdd } else { 0.0 };
                (level, level)
            };
            params.push((format!("lo_{}", pin), deck::number(lo)));
            params.push((format!("hi_{}", pin), deck::number(hi)));
        }
        for output in &setup.cell.outputs {
            let load = if output.name == arc.output { point.load } else { light_load };
            params.push((format!("cl_{}", output.name), deck::number(load)));
        }
        deck_points.push(DeckPoint {
            id: point.id,
            params,
            step: deck::number(point.step),
            stop: deck::number(stop_time(header, point)),
            file: point_file(point.id),
            vectors: vec![
                format!("v({})", arc.related_pin),
                format!("v({})", arc.output),
                "i(vsup_VPWR)".into(),
                format!("i(vpin_{})", arc.related_pin),
            ],
        });
    }
    let supplies = config
        .cells
        .supplies
        .iter()
        .map(|(pin, level)| Supply { pin: pin.clone(), level: if level == "vdd" { "{vdd}".into() } else { "0".into() } })
        .collect();
    let context = ArcDeck {
        cell: setup.cell.name.clone(),
        corner: corner.name.clone(),
        job: label.to_string(),
        models: settings
            .pdk_root
            .join("sky130A/libs.tech/combined/sky130.lib.spice")
            .to_string_lossy()
            .into_owned(),
        section: corner.process.clone(),
        netlist: "cell.spice".into(),
        temp: corner.temp,
        vdd: corner.vdd,
        t0: deck::number(T0),
        inputs: setup.cell.inputs.clone(),
        outputs: setup.cell.outputs.iter().map(|o| o.name.clone()).collect(),
        supplies,
        ports: setup.ports.clone(),
        points: deck_points,
    };
    let text = deck::render(&settings.root.join("decks"), "arc.sp", &context)?;
    Ok(Job { dir, label: format!("{} {}", setup.cell.short_name(), label), deck: text, netlist: setup.netlist.clone(), points: points.iter().map(|p| p.id).collect() })
}

/// Runs the jobs and measures every point; a failed point keeps its reason
fn run_points(
    jobs: Vec<(usize, Job, Vec<PointSpec>)>,
    setups: &[CellSetup],
    header: &KitHeader,
    corner: &Corner,
    grid: &Grid,
    workers: usize,
) -> Result<Vec<BTreeMap<usize, std::result::Result<PointMeasure, String>>>> {
    let plain: Vec<Job> = jobs.iter().map(|(_, j, _)| j.clone()).collect();
    let results = spice::run_all(&plain, workers)?;
    let mut out: Vec<BTreeMap<usize, std::result::Result<PointMeasure, String>>> = setups.iter().map(|_| BTreeMap::new()).collect();
    for ((cell_index, job, points), result) in jobs.into_iter().zip(results) {
        let setup = &setups[cell_index];
        match result {
            Err(e) => {
                for p in &points {
                    out[cell_index].insert(p.id, Err(format!("{}: {:#}", job.label, e)));
                }
            }
            Ok(r) => {
                for p in &points {
                    let measured = match &r.points[&p.id] {
                        Err(reason) => Err(reason.clone()),
                        Ok(()) => measure_point(&job.dir.join(point_file(p.id)), header, corner.vdd, &setup.arcs[p.arc], p, grid.settle_tolerance)
                            .map_err(|e| format!("{:#}", e)),
                    };
                    out[cell_index].insert(p.id, measured);
                }
            }
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

#[derive(Debug)]
pub struct CellOutcome {
    pub name: String,
    pub result: std::result::Result<CellModel, String>,
}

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

// ---------------------------------------------------------------------------
// max_capacitance search
// ---------------------------------------------------------------------------

struct LoadSearch {
    lines: Vec<(String, SlewLine)>,
    load: f64,
    binding: String,
    /// probe lines at the first and the last slew, kept to size each grid point's step and hold
    fast_probe: Vec<(String, SlewLine)>,
    slow_probe: Vec<(String, SlewLine)>,
}

fn edge_key(arc: &Arc, state: usize, edge: &str) -> String {
    format!("{}/{}/{}", arc.key(), arc.states[state].label(), edge)
}

fn all_states(setup: &CellSetup) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    for (a, arc) in setup.arcs.iter().enumerate() {
        for s in 0..arc.states.len() {
            out.push((a, s));
        }
    }
    out
}

#[allow(clippy::too_many_arguments)]
fn search_max_load(
    settings: &Settings,
    config: &Config,
    corner: &Corner,
    header: &KitHeader,
    setups: &[CellSetup],
    alive: &mut [Option<String>],
) -> Result<Vec<Option<LoadSearch>>> {
    let grid = &config.grid;
    let target = header.default_max_transition * header.time_unit_seconds;
    let slow = grid.slew_last_ns * 1e-9;
    let fast = grid.slew_first_ns * 1e-9;
    let full = full_swing(header, slow);
    let light = grid.load_first_pf * 1e-12;
    let mut searches: Vec<Option<LoadSearch>> = setups.iter().map(|_| None).collect();

    // Two probe loads, held long enough for the weakest cell
    let probe_hold = full + 12.0 * target;
    let mut jobs = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        if alive[c].is_some() {
            continue;
        }
        let mut points = Vec::new();
        for (a, s) in all_states(setup) {
            for (slew, step) in [(slow, 1e-11), (fast, 2e-12)] {
                for load_pf in &grid.max_load_probes_pf {
                    points.push(PointSpec { id: points.len(), arc: a, state: s, slew, load: load_pf * 1e-12, hold: probe_hold, step, entry: None });
                }
            }
        }
        jobs.push((c, render_job(settings, corner, config, setup, header, "max_load_0", &points, light)?, points));
    }
    let measured = run_points(jobs, setups, header, corner, grid, settings.workers)?;
    for (c, setup) in setups.iter().enumerate() {
        if alive[c].is_some() {
            continue;
        }
        let mut lines = Vec::new();
        let mut fast_lines = Vec::new();
        let mut failed = None;
        let (l0, l1) = (grid.max_load_probes_pf[0] * 1e-12, grid.max_load_probes_pf[1] * 1e-12);
        for (k, (a, s)) in all_states(setup).into_iter().enumerate() {
            let mut got = Vec::new();
            for id in 4 * k..4 * k + 4 {
                match &measured[c][&id] {
                    Ok(m) => got.push(m.clone()),
                    Err(e) => {
                        failed = Some(format!("max_capacitance probe of {}: {}", setup.arcs[a].key(), e));
                        break;
                    }
                }
            }
            if failed.is_some() {
                break;
            }
            for (set, pair) in [(&mut lines, &got[0..2]), (&mut fast_lines, &got[2..4])] {
                let (r0, f0) = pair[0].by_output();
                let (r1, f1) = pair[1].by_output();
                set.push((edge_key(&setup.arcs[a], s, "rise"), SlewLine { load_a: l0, slew_a: r0.slew, load_b: l1, slew_b: r1.slew }));
                set.push((edge_key(&setup.arcs[a], s, "fall"), SlewLine { load_a: l0, slew_a: f0.slew, load_b: l1, slew_b: f1.slew }));
            }
        }
        if let Some(reason) = failed {
            alive[c] = Some(reason);
            continue;
        }
        match grid::binding_load(&lines, target) {
            Ok((load, binding)) => {
                searches[c] = Some(LoadSearch { slow_probe: lines.clone(), fast_probe: fast_lines, lines, load, binding })
            }
            Err(e) => alive[c] = Some(format!("max_capacitance: {:#}", e)),
        }
    }

    // Secant rounds at the candidate load
    let mut done: Vec<bool> = setups.iter().map(|_| false).collect();
    for round in 1..=grid.max_load_rounds {
        let mut jobs = Vec::new();
        for (c, setup) in setups.iter().enumerate() {
            if alive[c].is_some() || done[c] {
                continue;
            }
            let search = searches[c].as_ref().unwrap();
            let points: Vec<PointSpec> = all_states(setup)
                .into_iter()
                .enumerate()
                .map(|(k, (a, s))| PointSpec { id: k, arc: a, state: s, slew: slow, load: search.load, hold: full + 8.0 * target, step: 1e-11, entry: None })
                .collect();
            jobs.push((c, render_job(settings, corner, config, setup, header, &format!("max_load_{}", round), &points, light)?, points));
        }
        if jobs.is_empty() {
            break;
        }
        let measured = run_points(jobs, setups, header, corner, grid, settings.workers)?;
        for (c, setup) in setups.iter().enumerate() {
            if alive[c].is_some() || done[c] {
                continue;
            }
            let search = searches[c].as_mut().unwrap();
            let mut slews = Vec::new();
            let mut lines = Vec::new();
            for (k, (a, s)) in all_states(setup).into_iter().enumerate() {
                match &measured[c][&k] {
                    Err(e) => {
                        alive[c] = Some(format!("max_capacitance round {} of {}: {}", round, setup.arcs[a].key(), e));
                        break;
                    }
                    Ok(m) => {
                        let (r, f) = m.by_output();
                        slews.push(r.slew);
                        slews.push(f.slew);
                        for (edge, value) in [("rise", r.slew), ("fall", f.slew)] {
                            let key = edge_key(&setup.arcs[a], s, edge);
                            let old = search.lines.iter().find(|(n, _)| *n == key).unwrap().1;
                            lines.push((key, old.update(search.load, value, target)));
                        }
                    }
                }
            }
            if alive[c].is_some() {
                continue;
            }
            if grid::converged(&slews, target, grid.max_load_tolerance)? {
                done[c] = true;
                eprintln!("{}: max_capacitance {:.4} pF after {} rounds, set by {}", setup.cell.short_name(), search.load * 1e12, round, search.binding);
                continue;
            }
            search.lines = lines;
            match grid::binding_load(&search.lines, target) {
                Ok((load, binding)) => {
                    search.load = load;
                    search.binding = binding;
                }
                Err(e) => alive[c] = Some(format!("max_capacitance: {:#}", e)),
            }
        }
    }
    for (c, setup) in setups.iter().enumerate() {
        if alive[c].is_none() && !done[c] {
            alive[c] = Some(format!(
                "max_capacitance search of {} did not reach {:.0} ps within {} rounds",
                setup.cell.short_name(),
                target * 1e12,
                grid.max_load_rounds
            ));
        }
    }
    Ok(searches)
}

// ---------------------------------------------------------------------------
// Grid
// ---------------------------------------------------------------------------

fn grid_points(setup: &CellSetup, header: &KitHeader, search: &LoadSearch, slews: &[f64], loads: &[f64]) -> Result<Vec<PointSpec>> {
    let mut points = Vec::new();
    let (first, last) = (slews[0], slews[slews.len() - 1]);
    for (a, s) in all_states(setup) {
        let keys = [edge_key(&setup.arcs[a], s, "rise"), edge_key(&setup.arcs[a], s, "fall")];
        let lines = |set: &Vec<(String, SlewLine)>, key: &String| set.iter().find(|(n, _)| n == key).map(|(_, l)| *l);
        let pairs = keys
            .iter()
            .map(|key| match (lines(&search.fast_probe, key), lines(&search.slow_probe, key)) {
                (Some(fast), Some(slow)) => Ok((fast, slow)),
                _ => Err(anyhow::anyhow!("no probe line for {}", key)),
            })
            .collect::<Result<Vec<(SlewLine, SlewLine)>>>()?;
        for (i, slew) in slews.iter().enumerate() {
            for (j, load) in loads.iter().enumerate() {
                let expected: Vec<f64> = pairs.iter().map(|(fast, slow)| grid::expected_slew(fast, slow, first, last, *slew, *load, 3e-12)).collect();
                let full = full_swing(header, *slew);
                let (hold, step) = hold_and_step(full, &expected)?;
                points.push(PointSpec {
                    id: points.len(),
                    arc: a,
                    state: s,
                    slew: *slew,
                    load: *load,
                    hold,
                    step,
                    entry: Some((i, j)),
                });
            }
        }
    }
    Ok(points)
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

/// Hold and maximum step of a point from its input ramp and the output slews expected for its edges
pub fn hold_and_step(full: f64, expected: &[f64]) -> Result<(f64, f64)> {
    if expected.is_empty() || expected.iter().any(|e| !(*e > 0.0)) {
        bail!("expected output slews must be positive, got {:?}", expected);
    }
    let longest = expected.iter().cloned().fold(0.0, f64::max);
    let shortest = expected.iter().cloned().fold(f64::INFINITY, f64::min);
    // Six expected slews settle an exponential tail to well under 1%
    Ok((full + 6.0 * longest + 3e-11, (shortest / 20.0).clamp(1e-13, 5e-11)))
}

#[allow(clippy::too_many_arguments)]
fn build_model(
    setup: &CellSetup,
    pdk_root: &Path,
    vdd: f64,
    grid: &Grid,
    search: &LoadSearch,
    slews: &[f64],
    loads: &[f64],
    points: &[PointSpec],
    measures: &[PointMeasure],
    jobs: &[String],
) -> Result<CellModel> {
    let (n1, n2) = (slews.len(), loads.len());
    let mut arcs_out = Vec::new();
    for (a, arc) in setup.arcs.iter().enumerate() {
        // (state, delay, slew) of every side state at each entry, by output edge
        let mut candidates = [vec![vec![Vec::new(); n2]; n1], vec![vec![Vec::new(); n2]; n1]];
        for (p, m) in points.iter().zip(measures) {
            if p.arc != a {
                continue;
            }
            let (i, j) = p.entry.context("grid point without an entry")?;
            let (rise, fall) = m.by_output();
            candidates[0][i][j].push((p.state, rise.delay, rise.slew));
            candidates[1][i][j].push((p.state, fall.delay, fall.slew));
        }
        let mut tables = [vec![vec![0.0; n2]; n1], vec![vec![0.0; n2]; n1], vec![vec![0.0; n2]; n1], vec![vec![0.0; n2]; n1]];
        let mut slowest = [vec![vec![0usize; n2]; n1], vec![vec![0usize; n2]; n1]];
        for k in 0..2 {
            for i in 0..n1 {
                for j in 0..n2 {
                    let (state, delay, slew) = slowest_state(&candidates[k][i][j])
                        .with_context(|| format!("arc {} entry ({}, {})", arc.key(), i, j))?;
                    tables[2 * k][i][j] = delay;
                    tables[2 * k + 1][i][j] = slew;
                    slowest[k][i][j] = state;
                }
            }
        }
        let table = |values: &Vec<Vec<f64>>| -> Result<TableModel> {
            Ok(TableModel {
                variable_1: Variable::InputNetTransition,
                variable_2: Variable::TotalOutputNetCapacitance,
                unit: Quantity::Time,
                table: Table2::new(slews.to_vec(), loads.to_vec(), values.clone())?,
            })
        };
        arcs_out.push(ArcModel {
            related_pin: arc.related_pin.clone(),
            output: arc.output.clone(),
            sense: arc.sense,
            timing_type: arc.timing_type,
            states: arc.states.iter().map(|s| s.label()).collect(),
            when: None,
            tables: vec![
                (TableGroup::CellRise, table(&tables[0])?),
                (TableGroup::RiseTransition, table(&tables[1])?),
                (TableGroup::CellFall, table(&tables[2])?),
                (TableGroup::FallTransition, table(&tables[3])?),
            ],
            slowest_rise: slowest[0].clone(),
            slowest_fall: slowest[1].clone(),
        });
    }

    // Pin capacitance by charge over the full swing, at one grid entry of every arc and state
    let entry = (grid.capacitance_slew_point, grid.capacitance_load_point);
    let mut inputs = Vec::new();
    for pin in &setup.cell.inputs {
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        for (p, m) in points.iter().zip(measures) {
            if setup.arcs[p.arc].related_pin == *pin && p.entry == Some(entry) {
                rise.push(m.input_rise.input_charge / vdd);
                fall.push(m.input_fall.input_charge / -vdd);
            }
        }
        if rise.is_empty() {
            bail!("input {} has no arc, so no capacitance was measured", pin);
        }
        let mean = |v: &Vec<f64>| v.iter().sum::<f64>() / v.len() as f64;
        let (cr, cf) = (mean(&rise), mean(&fall));
        if !(cr > 0.0 && cf > 0.0) {
            bail!("input {} capacitance by charge is not positive: rise {:.4e} F, fall {:.4e} F", pin, cr, cf);
        }
        inputs.push(InputModel { name: pin.clone(), rise_capacitance: cr, fall_capacitance: cf });
    }
    let outputs = setup
        .cell
        .outputs
        .iter()
        .map(|o| OutputModel { name: o.name.clone(), function: o.function.clone(), max_capacitance: search.load, max_capacitance_arc: search.binding.clone() })
        .collect();
    let records = points
        .iter()
        .zip(measures)
        .zip(jobs)
        .map(|((spec, measure), job)| PointRecord { spec: spec.clone(), job: job.clone(), measure: measure.clone() })
        .collect();
    Ok(CellModel {
        name: setup.cell.name.clone(),
        area: layout_area(pdk_root, &setup.cell.name)?,
        inputs,
        outputs,
        arcs: arcs_out,
        points: records,
    })
}

/// Characterises the cells; a cell whose point fails is returned with its reason, and the others go on
pub fn characterise(settings: &Settings, config: &Config) -> Result<(KitHeader, Vec<CellOutcome>)> {
    let corner = config.corner(&settings.corner)?;
    let header = kit::read_header(&kit::kit_liberty_path(&settings.pdk_root, KIT_LIBRARY, &corner.name)?)?;
    header.check_corner(&corner.name, corner.vdd, corner.temp)?;
    let grid = &config.grid;

    let mut setups = Vec::new();
    let mut alive: Vec<Option<String>> = Vec::new();
    for name in &settings.cells {
        let cell = config.cells.cell(name)?.clone();
        let netlist_path = settings.netlist(&cell.name);
        let netlist = std::fs::read_to_string(&netlist_path)
            .with_context(|| format!("no extracted netlist {}; run `egwave extract` first", netlist_path.display()))?;
        let ports = extract::kit_ports(&settings.pdk_root, &cell.name)?;
        let (arcs, failure) = match arcs::enumerate(&cell) {
            Ok(a) => (a, None),
            Err(e) => (Vec::new(), Some(format!("{:#}", e))),
        };
        let dir = settings.runs().join(cell.short_name());
        setups.push(CellSetup { cell, arcs, netlist, ports, dir });
        alive.push(failure);
    }

    let searches = search_max_load(settings, config, corner, &header, &setups, &mut alive)?;
    let slews: Vec<f64> = grid::geometric(grid.slew_first_ns, grid.slew_last_ns, grid.slew_points)?.iter().map(|s| s * 1e-9).collect();

    let mut jobs = Vec::new();
    let mut cell_points: Vec<(Vec<f64>, Vec<PointSpec>, Vec<String>)> = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        if alive[c].is_some() {
            cell_points.push((Vec::new(), Vec::new(), Vec::new()));
            continue;
        }
        let search = searches[c].as_ref().unwrap();
        let first = grid.load_first_pf * 1e-12;
        let loads = grid::geometric(first, search.load, grid.load_points)?;
        let points = grid_points(setup, &header, search, &slews, &loads)?;
        let mut labels = Vec::new();
        for (k, chunk) in points.chunks(grid.points_per_job).enumerate() {
            let label = format!("grid_{:03}", k);
            labels.extend(chunk.iter().map(|_| label.clone()));
            jobs.push((c, render_job(settings, corner, config, setup, &header, &label, chunk, first)?, chunk.to_vec()));
        }
        cell_points.push((loads, points, labels));
    }
    let measured = run_points(jobs, &setups, &header, corner, grid, settings.workers)?;

    let mut outcomes = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        let name = setup.cell.name.clone();
        if let Some(reason) = &alive[c] {
            outcomes.push(CellOutcome { name, result: Err(reason.clone()) });
            continue;
        }
        let (loads, points, labels) = &cell_points[c];
        let mut measures = Vec::new();
        let mut failure = None;
        for p in points {
            match &measured[c][&p.id] {
                Ok(m) => measures.push(m.clone()),
                Err(e) => {
                    let arc = &setup.arcs[p.arc];
                    failure = Some(format!(
                        "arc {} state {} at slew {:.4} ns, load {:.5} pF: {}",
                        arc.key(),
                        arc.states[p.state].label(),
                        p.slew * 1e9,
                        p.load * 1e12,
                        e
                    ));
                    break;
                }
            }
        }
        let result = match failure {
            Some(reason) => Err(reason),
            None => build_model(setup, &settings.pdk_root, corner.vdd, grid, searches[c].as_ref().unwrap(), &slews, loads, points, &measures, labels)
                .map_err(|e| format!("{:#}", e)),
        };
        outcomes.push(CellOutcome { name, result });
    }
    Ok((header, outcomes))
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
    fn hold_and_step_follow_the_longest_and_shortest_edges() {
        let (hold, step) = hold_and_step(1e-10, &[2e-11, 8e-11]).unwrap();
        assert!((hold - (1e-10 + 4.8e-10 + 3e-11)).abs() < 1e-18);
        assert!((step - 1e-12).abs() < 1e-24);
        let (hold_swapped, step_swapped) = hold_and_step(1e-10, &[8e-11, 2e-11]).unwrap();
        assert_eq!((hold, step), (hold_swapped, step_swapped));
        // clamped at both ends
        assert_eq!(hold_and_step(1e-10, &[1e-15]).unwrap().1, 1e-13);
        assert_eq!(hold_and_step(1e-10, &[1e-8]).unwrap().1, 5e-11);
        assert!(hold_and_step(1e-10, &[]).is_err());
        assert!(hold_and_step(1e-10, &[2e-11, 0.0]).is_err());
    }

    #[test]
    fn clkinv_8_area_from_layout() {
        let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let area = layout_area(Path::new(&pdk), "sky130_fd_sc_hd__clkinv_8").unwrap();
        assert!((area - 5.98 * 2.72).abs() < 1e-9);
        assert!(layout_area(Path::new(&pdk), "sky130_fd_sc_hd__nokit_1").is_err());
    }
}
