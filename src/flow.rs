// ---------------------------------------------------------------------------
// flow.rs  characterisation of a set of cells at one corner
// ---------------------------------------------------------------------------

use crate::arcs::{self, Arc, Sense, TimingType};
use crate::config::{Cell, Config, Corner, Grid};
use crate::deck::{self, ArcDeck, DeckPoint, PointCommands, Supply};
use crate::extract::{self, Extraction};
use crate::grid::{self, SlewLine};
use crate::index::{self, CellIndex, CornerIndex};
use crate::kit::{self, KitHeader};
use crate::measure::{self, Edge, Waveform};
use crate::refine;
use crate::session::Session;
use crate::spice::{self, Job};
use crate::model::{
    ArcModel, CellModel, DisableRecord, EdgeMeasure, InputModel, Measure, OutputModel, PointKind, PointMeasure, PointRecord, PointSpec, Quantity, TableGroup,
    TableModel, Variable,
};
use crate::table::Table2;
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::ops::Range;
use std::path::{Path, PathBuf};
use std::time::Instant;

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

    fn suffix(&self) -> &'static str {
        self.extraction.suffix()
    }

    pub fn runs(&self) -> PathBuf {
        self.build().join(format!("runs{}", self.suffix())).join(&self.corner)
    }

    pub fn results(&self) -> PathBuf {
        self.build().join(format!("results{}", self.suffix())).join(&self.corner)
    }

    pub fn reports(&self) -> PathBuf {
        self.build().join(format!("reports{}", self.suffix()))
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

struct Columns<'a> {
    time: &'a [f64],
    input: &'a [f64],
    output: &'a [f64],
    input_current: &'a [f64],
    supply_current: &'a [f64],
}

// One output edge in a window, with its shape and the charges of the window
#[allow(clippy::too_many_arguments)]
fn edge_in_window(
    columns: &Columns,
    header: &KitHeader,
    vdd: f64,
    input_edge: Edge,
    output_edge: Edge,
    from: f64,
    to: f64,
    settle_tolerance: f64,
) -> Result<EdgeMeasure> {
    let time = columns.time;
    let (in_mid, in_low, in_high) = match input_edge {
        Edge::Rise => (header.input_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
        Edge::Fall => (header.input_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
    };
    let (out_mid, out_low, out_high) = match output_edge {
        Edge::Rise => (header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
        Edge::Fall => (header.output_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall),
    };
    let derate = header.slew_derate_from_library;
    let input = measure::transition(time, columns.input, input_edge, 0.0, vdd, fraction(in_mid), fraction(in_low), fraction(in_high), derate, from)
        .context("input edge")?;
    let output = measure::transition(time, columns.output, output_edge, 0.0, vdd, fraction(out_mid), fraction(out_low), fraction(out_high), derate, from)
        .with_context(|| format!("output {:?} edge after the input {:?} edge", output_edge, input_edge))?;
    if output.t50 > to {
        bail!("output {:?} edge crosses its threshold after the window ends", output_edge);
    }
    let shape = measure::extremes(time, columns.output, from, to)?;
    let target = if output_edge == Edge::Rise { vdd } else { 0.0 };
    if !measure::settled(shape.final_value, target, vdd, settle_tolerance) {
        bail!("output has not settled by {:.4e} s: {:.4} V against {:.4} V", to, shape.final_value, target);
    }
    Ok(EdgeMeasure {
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
        input_charge: -measure::integrate(time, columns.input_current, from, to)?,
        supply_charge: -measure::integrate(time, columns.supply_current, from, to)?,
    })
}

/// A point's two windows, one for each edge of the related pin: the first from the start of the first
/// ramp, the second from the start of the second ramp, each to the start of the next
pub fn windows(header: &KitHeader, point: &PointSpec) -> [(f64, f64); 2] {
    let middle = T0 + full_swing(header, point.slew) + point.hold;
    [(T0, middle), (middle, stop_time(header, point))]
}

/// Start of the first ramp, and the time that each ramp takes from one rail to the other, at a slew
pub fn ramp(header: &KitHeader, slew: f64) -> (f64, f64) {
    (T0, full_swing(header, slew))
}

/// The waveform and its two windows
pub fn read_point(path: &Path, header: &KitHeader, point: &PointSpec) -> Result<(Waveform, [(f64, f64); 2])> {
    let wave = Waveform::read(path)?;
    let stop = stop_time(header, point);
    let end = *wave.time.last().context("empty waveform")?;
    if end < stop * (1.0 - 1e-6) {
        bail!("transient ended at {:.4e} s, before its stop time {:.4e} s", end, stop);
    }
    Ok((wave, windows(header, point)))
}

/// Measures one point's waveform file: both input edges, each with its output edge
pub fn measure_point(path: &Path, header: &KitHeader, vdd: f64, arc: &Arc, point: &PointSpec, settle_tolerance: f64) -> Result<PointMeasure> {
    let (wave, windows) = read_point(path, header, point)?;
    let columns = Columns {
        time: &wave.time,
        input: wave.column(&format!("v({})", arc.related_pin.to_ascii_lowercase()))?,
        output: wave.column(&format!("v({})", arc.output.to_ascii_lowercase()))?,
        input_current: wave.column(&format!("i(vpin_{})", arc.related_pin.to_ascii_lowercase()))?,
        supply_current: wave.column("i(vsup_vpwr)")?,
    };
    let mut edges = Vec::new();
    for (output_edge, window, input_edge) in recorded_edges(arc.timing_type, arc.sense, PointKind::Edges, None)? {
        let (from, to) = windows[window];
        edges.push(edge_in_window(&columns, header, vdd, input_edge, output_edge, from, to, settle_tolerance)?);
    }
    let input_fall = edges.pop().unwrap();
    let input_rise = edges.pop().unwrap();
    Ok(PointMeasure { input_rise, input_fall })
}

// The related pin's first edge turns a three-state driver off when it moves to this level
fn disabling_level(arc: &Arc) -> Result<bool> {
    disables_high(arc.timing_type, arc.sense).with_context(|| format!("arc {}", arc.key()))
}

/// The output edges that a point of an arc records, each as (output edge, window, input edge): both
/// edges of a point of both edges, one in each window, and for an enable point the edge to the level
/// that its side state drives (`driven`), in the first window. Other points record no output edge.
pub fn recorded_edges(timing_type: TimingType, sense: Sense, kind: PointKind, driven: Option<bool>) -> Result<Vec<(Edge, usize, Edge)>> {
    match kind {
        PointKind::Edges => Ok(vec![(sense.output_edge(Edge::Rise), 0, Edge::Rise), (sense.output_edge(Edge::Fall), 1, Edge::Fall)]),
        PointKind::Enable => {
            let input = if disables_high(timing_type, sense)? { Edge::Fall } else { Edge::Rise };
            let output = if driven.context("an enable point without its driven level")? { Edge::Rise } else { Edge::Fall };
            Ok(vec![(output, 0, input)])
        }
        other => bail!("a {:?} point records no output edge", other),
    }
}

/// True when a three-state arc's related pin turns the driver off at its high level
pub fn disables_high(timing_type: TimingType, sense: Sense) -> Result<bool> {
    match timing_type {
        TimingType::ThreeStateEnable => Ok(sense == Sense::NegativeUnate),
        TimingType::ThreeStateDisable => Ok(sense == Sense::PositiveUnate),
        TimingType::Combinational => bail!("a combinational arc does not switch a three-state driver"),
    }
}

/// Measures a point of any kind; enable, disable and capacitance points are read in the first window only
pub fn measure_any(path: &Path, header: &KitHeader, vdd: f64, arc: &Arc, point: &PointSpec, grid: &Grid) -> Result<Measure> {
    if point.kind == PointKind::Edges {
        return Ok(Measure::Edges(measure_point(path, header, vdd, arc, point, grid.settle_tolerance)?));
    }
    let (wave, windows) = read_point(path, header, point)?;
    let output = arc.output.to_ascii_lowercase();
    let related = arc.related_pin.to_ascii_lowercase();
    let input_current = wave.column(&format!("i(vpin_{})", related))?;
    let (from, to) = windows[0];
    match point.kind {
        PointKind::Enable => {
            let columns = Columns {
                time: &wave.time,
                input: wave.column(&format!("v({})", related))?,
                output: wave.column(&format!("v({})", output))?,
                input_current,
                supply_current: wave.column("i(vsup_vpwr)")?,
            };
            let recorded = recorded_edges(arc.timing_type, arc.sense, PointKind::Enable, arc.states[point.state].driven).with_context(|| format!("arc {}", arc.key()))?;
            let (output_edge, _, input_edge) = recorded[0];
            Ok(Measure::Enable(edge_in_window(&columns, header, vdd, input_edge, output_edge, from, to, grid.settle_tolerance)?))
        }
        PointKind::Disable => {
            let input_edge = if disabling_level(arc)? { Edge::Rise } else { Edge::Fall };
            let threshold = match input_edge {
                Edge::Rise => header.input_threshold_pct_rise,
                Edge::Fall => header.input_threshold_pct_fall,
            };
            let input = wave.column(&format!("v({})", related))?;
            let current = wave.column(&format!("i(vhold_{})", output))?;
            let found = measure::disable_delay(&wave.time, input, current, input_edge, vdd, fraction(threshold), grid.disable_share, from, to)?;
            Ok(Measure::Disable(DisableRecord {
                delay: found.delay,
                enabled_current: found.enabled_current,
                input_charge: -measure::integrate(&wave.time, input_current, from, to)?,
            }))
        }
        PointKind::Capacitance => {
            let current = wave.column(&format!("i(vhold_{})", output))?;
            let rise = -measure::integrate(&wave.time, current, windows[0].0, windows[0].1)? / vdd;
            let fall = -measure::integrate(&wave.time, current, windows[1].0, windows[1].1)? / -vdd;
            if !(rise > 0.0 && fall > 0.0) {
                bail!("three-state output capacitance by charge is not positive: rise {:.4e} F, fall {:.4e} F", rise, fall);
            }
            Ok(Measure::Capacitance { rise, fall })
        }
        PointKind::Edges => unreachable!(),
    }
}

// ---------------------------------------------------------------------------
// Jobs
// ---------------------------------------------------------------------------

pub fn point_file(id: usize) -> String {
    format!("point_{:04}.txt", id)
}

pub fn deck_points(corner: &Corner, setup: &CellSetup, header: &KitHeader, points: &[PointSpec], light_load: f64) -> Result<Vec<DeckPoint>> {
    let vdd = corner.vdd;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut deck_points = Vec::new();
    for point in points {
        let arc = &setup.arcs[point.arc];
        let state = &arc.states[point.state];
        let mut params = vec![
            ("full".to_string(), deck::number(full_swing(header, point.slew))),
            ("hold".to_string(), deck::number(point.hold)),
        ];

        // The related pin's first edge: up for both edges of an arc, to the driver's off level for a
        // disable, away from it for an enable, and held off while the output's charge is measured
        let (first, second) = match point.kind {
            PointKind::Edges => (false, true),
            PointKind::Enable => (disabling_level(arc)?, !disabling_level(arc)?),
            PointKind::Disable => (!disabling_level(arc)?, disabling_level(arc)?),
            PointKind::Capacitance => (disabling_level(arc)?, disabling_level(arc)?),
        };
        for pin in &setup.cell.inputs {
            let (lo, hi) = if *pin == arc.related_pin {
                (level(first), level(second))
            } else {
                let high = *state.levels.get(pin).with_context(|| format!("state lacks {}", pin))?;
                (level(high), level(high))
            };
            params.push((format!("lo_{}", pin), deck::number(lo)));
            params.push((format!("hi_{}", pin), deck::number(hi)));
        }
        for output in &setup.cell.outputs {
            let own = output.name == arc.output;
            let load = match point.kind {
                _ if !own => light_load,
                PointKind::Capacitance => 0.0,
                _ => point.load,
            };
            params.push((format!("cl_{}", output.name), deck::number(load)));
            if output.three_state.is_none() {
                continue;
            }

            // Three-state pin: its level at the operating point, and the holding source
            let (initial, resistance, hold_lo, hold_hi) = match point.kind {
                _ if !own => bail!("{}: a point of output {} would leave three-state output {} unset", setup.cell.name, arc.output, output.name),
                PointKind::Edges => (level(arc.sense == Sense::NegativeUnate), 1e12, 0.0, 0.0),
                PointKind::Enable => (level(!state.driven.context("enable state without a driven level")?), 1e12, 0.0, 0.0),
                PointKind::Disable => (0.5 * vdd, 1e-3, 0.5 * vdd, 0.5 * vdd),
                PointKind::Capacitance => (0.0, 1e-3, 0.0, vdd),
            };
            params.push((format!("ic_{}", output.name), deck::number(initial)));
            params.push((format!("rhold_{}", output.name), deck::number(resistance)));
            params.push((format!("hlo_{}", output.name), deck::number(hold_lo)));
            params.push((format!("hhi_{}", output.name), deck::number(hold_hi)));
        }
        let mut vectors = vec![
            format!("v({})", arc.related_pin),
            format!("v({})", arc.output),
            "i(vsup_VPWR)".into(),
            format!("i(vpin_{})", arc.related_pin),
        ];
        if matches!(point.kind, PointKind::Disable | PointKind::Capacitance) {
            vectors.push(format!("i(vhold_{})", arc.output));
        }
        deck_points.push(DeckPoint {
            id: point.id,
            params,
            step: deck::number(point.step),
            stop: deck::number(stop_time(header, point)),
            file: point_file(point.id),
            vectors,
        });
    }
    Ok(deck_points)
}

/// The context of a deck of a cell's points: the circuit that circuit.sp draws, and the points
pub fn deck_context(settings: &Settings, corner: &Corner, config: &Config, setup: &CellSetup, label: &str, points: Vec<DeckPoint>, session: bool) -> ArcDeck {
    let supplies = config
        .cells
        .supplies
        .iter()
        .map(|(pin, level)| Supply { pin: pin.clone(), level: if level == "vdd" { "{vdd}".into() } else { "0".into() } })
        .collect();
    ArcDeck {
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
        three_state: setup.cell.outputs.iter().filter(|o| o.three_state.is_some()).map(|o| o.name.clone()).collect(),
        supplies,
        ports: setup.ports.clone(),
        points,
        session,
    }
}

fn arc_deck(settings: &Settings, corner: &Corner, config: &Config, setup: &CellSetup, label: &str, points: Vec<DeckPoint>, session: bool) -> Result<String> {
    let context = deck_context(settings, corner, config, setup, label, points, session);
    deck::render(&settings.root.join("decks"), "arc.sp", &context)
}

#[allow(clippy::too_many_arguments)]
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
    let deck_points = deck_points(corner, setup, header, points, light_load)?;
    let text = arc_deck(settings, corner, config, setup, label, deck_points, false)?;
    Ok(Job {
        dir: setup.dir.join(label),
        label: format!("{} {}", setup.cell.short_name(), label),
        deck: text,
        netlist: setup.netlist.clone(),
        points: points.iter().map(|p| p.id).collect(),
    })
}

/// Simulates points in an open session and measures each; a failed point keeps its reason
fn session_points(
    session: &mut Session,
    settings: &Settings,
    corner: &Corner,
    setup: &CellSetup,
    header: &KitHeader,
    grid: &Grid,
    points: &[PointSpec],
) -> Result<Vec<std::result::Result<Measure, String>>> {
    let light = grid.load_first_pf * 1e-12;
    let mut commands = String::new();
    for point in deck_points(corner, setup, header, points, light)? {
        commands.push_str(&deck::render(&settings.root.join("decks"), "point.sp", &PointCommands { point: &point })?);
    }
    let ids: Vec<usize> = points.iter().map(|p| p.id).collect();
    let verdict = session.run(&commands, &ids)?;
    Ok(points
        .iter()
        .map(|p| match &verdict[&p.id] {
            Err(reason) => Err(reason.clone()),
            Ok(()) => measure_any(&session.dir.join(point_file(p.id)), header, corner.vdd, &setup.arcs[p.arc], p, grid).map_err(|e| format!("{:#}", e)),
        })
        .collect())
}

/// Runs the jobs and measures every point; a failed point keeps its reason
#[allow(clippy::type_complexity)]
fn run_points(
    jobs: Vec<(usize, Job, Vec<PointSpec>)>,
    setups: &[CellSetup],
    header: &KitHeader,
    corner: &Corner,
    grid: &Grid,
    workers: usize,
) -> Result<(Vec<BTreeMap<usize, std::result::Result<Measure, String>>>, Vec<(usize, Option<f64>)>)> {
    let plain: Vec<Job> = jobs.iter().map(|(_, j, _)| j.clone()).collect();
    let results = spice::run_all(&plain, workers)?;
    let mut out: Vec<BTreeMap<usize, std::result::Result<Measure, String>>> = setups.iter().map(|_| BTreeMap::new()).collect();
    let mut times = Vec::new();
    for ((cell_index, job, points), result) in jobs.into_iter().zip(results) {
        let setup = &setups[cell_index];
        times.push((cell_index, result.as_ref().ok().filter(|r| !r.cached).map(|r| r.seconds)));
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
                        Ok(()) => measure_any(&job.dir.join(point_file(p.id)), header, corner.vdd, &setup.arcs[p.arc], p, grid).map_err(|e| format!("{:#}", e)),
                    };
                    out[cell_index].insert(p.id, measured);
                }
            }
        }
    }
    Ok((out, times))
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

/// max_capacitance of one output and the arc, state and edge that set it
struct OutputSearch {
    name: String,
    load: f64,
    binding: String,
    lines: Vec<(String, SlewLine)>,
    done: bool,
}

struct LoadSearch {
    outputs: Vec<OutputSearch>,
    /// probe lines of output slew and of delay at the first and the last slew, kept to size each
    /// grid point's step and hold
    fast_probe: Vec<(String, SlewLine)>,
    slow_probe: Vec<(String, SlewLine)>,
    fast_delay: Vec<(String, SlewLine)>,
    slow_delay: Vec<(String, SlewLine)>,
}

impl LoadSearch {
    fn output(&self, name: &str) -> Result<&OutputSearch> {
        self.outputs.iter().find(|o| o.name == name).with_context(|| format!("no max_capacitance for output {}", name))
    }
}

/// Seconds an ngspice session spent loading its deck and running its points
#[derive(Clone, Copy, Debug)]
struct SessionTimes {
    load: f64,
    points: f64,
}

/// What a cell's session settles before its grid jobs run
struct Prepared {
    search: LoadSearch,
    /// load index of each output
    loads: BTreeMap<String, NetLoads>,
    /// (rise, fall) capacitance of each three-state output with its driver off
    own: BTreeMap<String, (f64, f64)>,
    /// every grid point of every side state
    points: Vec<PointSpec>,
    /// screening points, run in the session, by point id
    screened: BTreeMap<usize, Measure>,
    /// side states given the full grid, for each arc
    full: Vec<Vec<usize>>,
    times: SessionTimes,
}

// Search and capacitance points share the session's folder with the screening points, so they are numbered apart
const SEARCH_IDS: usize = 1_000_000;
const CAPACITANCE_IDS: usize = 2_000_000;

/// External loads that the deck applies and the table index, which differ for a three-state output
struct NetLoads {
    external: Vec<f64>,
    index: Vec<f64>,
}

// Folder of a cell's session
const SESSION: &str = "session";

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

fn measured_or_fail(points: &[PointSpec], measured: Vec<std::result::Result<Measure, String>>, setup: &CellSetup, what: &str) -> Result<Vec<Measure>> {
    points
        .iter()
        .zip(measured)
        .map(|(p, m)| {
            let arc = &setup.arcs[p.arc];
            m.map_err(|e| anyhow::anyhow!("{} of {} state {}: {}", what, arc.key(), arc.states[p.state].label(), e))
        })
        .collect()
}

// Both edges of each measure, for the search's points
fn both_edges(measures: Vec<Measure>) -> Result<Vec<PointMeasure>> {
    measures
        .into_iter()
        .map(|m| match m {
            Measure::Edges(edges) => Ok(edges),
            other => bail!("a search point gave {:?}", other),
        })
        .collect()
}

/// Probes and secant rounds of one cell's outputs, in its session
fn search_loads(session: &mut Session, settings: &Settings, config: &Config, corner: &Corner, header: &KitHeader, setup: &CellSetup) -> Result<LoadSearch> {
    let grid = &config.grid;
    let target = header.default_max_transition * header.time_unit_seconds;
    let slow = grid.slew_last_ns * 1e-9;
    let fast = grid.slew_first_ns * 1e-9;
    let full = full_swing(header, slow);
    let mut next_id = SEARCH_IDS;
    let mut point = |arc: usize, state: usize, slew: f64, load: f64, hold: f64, step: f64| {
        next_id += 1;
        PointSpec { kind: PointKind::Edges, id: next_id - 1, arc, state, slew, load, hold, step, entry: None }
    };

    // Two probe loads at the slowest slew, held long enough for the weakest cell
    let probe_hold = full + grid.probe_hold_slews * target;
    let (l0, l1) = (grid.max_load_probes_pf[0] * 1e-12, grid.max_load_probes_pf[1] * 1e-12);
    // Three-state outputs are searched on their combinational arcs
    let states: Vec<(usize, usize)> = all_states(setup).into_iter().filter(|(a, _)| setup.arcs[*a].timing_type == TimingType::Combinational).collect();
    let mut slow_probes = Vec::new();
    for &(a, s) in &states {
        for load in [l0, l1] {
            slow_probes.push(point(a, s, slow, load, probe_hold, grid.slow_step_ps * 1e-12));
        }
    }
    let measured = session_points(session, settings, corner, setup, header, grid, &slow_probes)?;
    let slow_measured = both_edges(measured_or_fail(&slow_probes, measured, setup, "max_capacitance probe")?)?;

    // The same loads at the fastest slew, held for the slow probe's delay and slower edge at that load
    let full_fast = full_swing(header, fast);
    let mut fast_probes = Vec::new();
    for (k, p) in slow_probes.iter().enumerate() {
        let (rise, fall) = slow_measured[k].by_output();
        let (hold, _) = hold_and_step(full_fast, &[rise.slew, fall.slew], grid)?;
        let delay = rise.delay.max(fall.delay).max(0.0);
        fast_probes.push(point(p.arc, p.state, fast, p.load, hold + delay, grid.fast_step_ps * 1e-12));
    }
    let measured = session_points(session, settings, corner, setup, header, grid, &fast_probes)?;
    let fast_measured = both_edges(measured_or_fail(&fast_probes, measured, setup, "max_capacitance probe")?)?;

    let mut slow_lines = Vec::new();
    let mut fast_lines = Vec::new();
    let mut slow_delay = Vec::new();
    let mut fast_delay = Vec::new();
    for (k, &(a, s)) in states.iter().enumerate() {
        let sets = [
            (&mut slow_lines, &mut slow_delay, &slow_measured[2 * k..2 * k + 2]),
            (&mut fast_lines, &mut fast_delay, &fast_measured[2 * k..2 * k + 2]),
        ];
        for (slews, delays, pair) in sets {
            let (r0, f0) = pair[0].by_output();
            let (r1, f1) = pair[1].by_output();
            for (edge, m0, m1) in [("rise", r0, r1), ("fall", f0, f1)] {
                let key = edge_key(&setup.arcs[a], s, edge);
                slews.push((a, key.clone(), SlewLine { load_a: l0, slew_a: m0.slew, load_b: l1, slew_b: m1.slew }));
                delays.push((a, key, SlewLine { load_a: l0, slew_a: m0.delay, load_b: l1, slew_b: m1.delay }));
            }
        }
    }
    let mut outputs = Vec::new();
    for output in &setup.cell.outputs {
        let lines: Vec<(String, SlewLine)> =
            slow_lines.iter().filter(|(a, _, _)| setup.arcs[*a].output == output.name).map(|(_, k, l)| (k.clone(), *l)).collect();
        let (load, binding) = grid::binding_load(&lines, target).with_context(|| format!("max_capacitance of {}", output.name))?;
        outputs.push(OutputSearch { name: output.name.clone(), load, binding, lines, done: false });
    }
    let strip = |set: Vec<(usize, String, SlewLine)>| set.into_iter().map(|(_, k, l)| (k, l)).collect();
    let mut search = LoadSearch {
        outputs,
        fast_probe: strip(fast_lines),
        slow_probe: strip(slow_lines),
        fast_delay: strip(fast_delay),
        slow_delay: strip(slow_delay),
    };

    // Secant rounds at each output's candidate load, all outputs in one batch
    for round in 1..=grid.max_load_rounds {
        let mut points = Vec::new();
        for &(a, s) in &states {
            let output = search.output(&setup.arcs[a].output)?;
            if !output.done {
                points.push(point(a, s, slow, output.load, full + grid.search_hold_slews * target, grid.slow_step_ps * 1e-12));
            }
        }
        if points.is_empty() {
            break;
        }
        let measured = session_points(session, settings, corner, setup, header, grid, &points)?;
        let measured = both_edges(measured_or_fail(&points, measured, setup, &format!("max_capacitance round {}", round))?)?;
        for output in search.outputs.iter_mut().filter(|o| !o.done) {
            let mut slews = Vec::new();
            let mut lines = Vec::new();
            for (p, m) in points.iter().zip(&measured) {
                let arc = &setup.arcs[p.arc];
                if arc.output != output.name {
                    continue;
                }
                let (r, f) = m.by_output();
                slews.push(r.slew);
                slews.push(f.slew);
                for (edge, value) in [("rise", r.slew), ("fall", f.slew)] {
                    let key = edge_key(arc, p.state, edge);
                    let old = output.lines.iter().find(|(n, _)| *n == key).with_context(|| format!("no slew line for {}", key))?.1;
                    lines.push((key, old.update(output.load, value, target)));
                }
            }
            if grid::converged(&slews, target, grid.max_load_tolerance)? {
                output.done = true;
                eprintln!(
                    "{}: max_capacitance of {} {:.4} pF after {} rounds, set by {}",
                    setup.cell.short_name(),
                    output.name,
                    output.load * 1e12,
                    round,
                    output.binding
                );
                continue;
            }
            output.lines = lines;
            let (load, binding) = grid::binding_load(&output.lines, target).with_context(|| format!("max_capacitance of {}", output.name))?;
            output.load = load;
            output.binding = binding;
        }
    }
    if let Some(output) = search.outputs.iter().find(|o| !o.done) {
        bail!(
            "max_capacitance search of {} output {} did not reach {:.0} ps within {} rounds",
            setup.cell.short_name(),
            output.name,
            target * 1e12,
            grid.max_load_rounds
        );
    }
    Ok(search)
}

/// Grid entries of the screening: the four corners of the table and its centre
pub fn screening_entries(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    vec![(0, 0), (0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1), (slews / 2, loads / 2)]
}

/// States that are slowest, or within `share` of the slowest, at any screening position; a state's
/// delays are given position by position, every state at the same positions
pub fn screened_states(delays: &[(usize, Vec<f64>)], share: f64) -> Result<Vec<usize>> {
    let positions = delays.first().map(|(_, d)| d.len()).context("no side state to screen")?;
    if positions == 0 {
        bail!("no screening position");
    }
    for (state, values) in delays {
        if values.len() != positions {
            bail!("state {} has {} screening delays, the first state {}", state, values.len(), positions);
        }
        if values.iter().any(|d| !d.is_finite()) {
            bail!("state {} has a delay that is not finite", state);
        }
    }
    let mut kept = Vec::new();
    for (state, values) in delays {
        let near = (0..positions).any(|k| {
            let slowest = delays.iter().map(|(_, d)| d[k]).fold(f64::NEG_INFINITY, f64::max);
            slowest - values[k] <= share * slowest.abs()
        });
        if near {
            kept.push(*state);
        }
    }
    Ok(kept)
}

/// The session of one cell: max_capacitance of each output, the grid's points and the screening of side states
fn prepare_cell(settings: &Settings, config: &Config, corner: &Corner, header: &KitHeader, setup: &CellSetup, slews: &[f64], committed: Option<&CellIndex>) -> Result<Prepared> {
    let grid = &config.grid;
    let deck = arc_deck(settings, corner, config, setup, SESSION, Vec::new(), true)?;
    let mut session = Session::start(&setup.dir.join(SESSION), &deck, &setup.netlist)?;
    let search = search_loads(&mut session, settings, config, corner, header, setup)?;

    // A three-state output's own capacitance, driver off, at the capacitance slew
    let capacitance_slew = grid.capacitance_slew()?;
    let mut own = BTreeMap::new();
    for output in setup.cell.outputs.iter().filter(|o| o.three_state.is_some()) {
        let a = setup
            .arcs
            .iter()
            .position(|arc| arc.output == output.name && arc.timing_type == TimingType::ThreeStateDisable)
            .with_context(|| format!("three-state output {} has no disable arc", output.name))?;
        let full = full_swing(header, capacitance_slew);
        let (hold, step) = hold_and_step(full, &[capacitance_slew], grid)?;
        let point = PointSpec { kind: PointKind::Capacitance, id: CAPACITANCE_IDS + a, arc: a, state: 0, slew: capacitance_slew, load: 0.0, hold, step, entry: None };
        let measured = session_points(&mut session, settings, corner, setup, header, grid, std::slice::from_ref(&point))?;
        match measured_or_fail(std::slice::from_ref(&point), measured, setup, "output capacitance")?.pop() {
            Some(Measure::Capacitance { rise, fall }) => {
                own.insert(output.name.clone(), (rise, fall));
            }
            other => bail!("output capacitance of {} gave {:?}", output.name, other),
        }
    }

    // Load index of each output; a three-state output's is the external load plus its own capacitance.
    // A committed index is simulated as it stands, once its last load agrees with this run's search.
    let first = grid.load_first_pf * 1e-12;
    let mut loads = BTreeMap::new();
    for output in &search.outputs {
        let own_mean = own.get(&output.name).map(|(rise, fall)| 0.5 * (rise + fall));
        let net = match committed {
            Some(entry) => {
                let index = entry.loads(&output.name)?;
                let external: Vec<f64> = index.iter().map(|c| c - own_mean.unwrap_or(0.0)).collect();
                ensure!(
                    external[0] > 0.0,
                    "{} {}: the committed index starts at {:.5} pF, below the output's own {:.5} pF",
                    setup.cell.name,
                    output.name,
                    index[0] * 1e12,
                    own_mean.unwrap_or(0.0) * 1e12
                );
                index::check_last_load(&setup.cell.name, &output.name, external[external.len() - 1], output.load, grid.index_load_tolerance)?;
                NetLoads { external, index }
            }
            None => {
                let external = grid::geometric(first, output.load, grid.load_points)?;
                let index = match own_mean {
                    Some(own_mean) => grid::three_state_index(first, output.load, grid.load_points, own_mean)?.index,
                    None => external.clone(),
                };
                NetLoads { external, index }
            }
        };
        loads.insert(output.name.clone(), net);
    }
    let points = grid_points(setup, header, grid, &search, slews, &loads)?;

    // Screening of combinational arcs with more than one side state, at the corners and centre of each output's grid
    let screened_arc = |a: usize| setup.arcs[a].states.len() > 1 && setup.arcs[a].timing_type == TimingType::Combinational;
    let mut screen = Vec::new();
    for p in points.iter().filter(|p| screened_arc(p.arc)) {
        let net = &loads[&setup.arcs[p.arc].output];
        if p.entry.is_some_and(|e| screening_entries(slews.len(), net.index.len()).contains(&e)) {
            screen.push(p.clone());
        }
    }
    let mut screened = BTreeMap::new();
    if !screen.is_empty() {
        let measured = session_points(&mut session, settings, corner, setup, header, grid, &screen)?;
        for (p, m) in screen.iter().zip(measured_or_fail(&screen, measured, setup, "screening")?) {
            screened.insert(p.id, m);
        }
    }
    let mut full = Vec::new();
    for (a, arc) in setup.arcs.iter().enumerate() {
        if !screened_arc(a) {
            full.push((0..arc.states.len()).collect());
            continue;
        }
        let mut delays = Vec::new();
        for s in 0..arc.states.len() {
            let mut values = Vec::new();
            for p in screen.iter().filter(|p| p.arc == a && p.state == s) {
                let (rise, fall) = screened[&p.id].edges()?.by_output();
                values.push(rise.delay);
                values.push(fall.delay);
            }
            delays.push((s, values));
        }
        let kept = screened_states(&delays, grid.screening_share).with_context(|| format!("screening of {}", arc.key()))?;
        eprintln!("{}: {} keeps {} of {} side states after screening", setup.cell.short_name(), arc.key(), kept.len(), arc.states.len());
        full.push(kept);
    }

    let times = SessionTimes { load: session.load_seconds, points: session.point_seconds };
    session.finish()?;
    Ok(Prepared { search, loads, own, points, screened, full, times })
}

/// The session of every live cell, the cells side by side on the pool
fn prepare_cells(
    settings: &Settings,
    config: &Config,
    corner: &Corner,
    header: &KitHeader,
    setups: &[CellSetup],
    slews: &[Vec<f64>],
    committed: &CornerIndex,
    alive: &mut [Option<String>],
) -> Result<Vec<Option<Prepared>>> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(settings.workers.max(1)).build()?;
    let outcomes: Vec<Option<Result<Prepared>>> = pool.install(|| {
        setups
            .par_iter()
            .zip(alive.par_iter())
            .zip(slews.par_iter())
            .map(|((setup, failed), slews)| if failed.is_some() { None } else { Some(prepare_cell(settings, config, corner, header, setup, slews, committed.cell(&setup.cell.name))) })
            .collect()
    });
    let mut prepared = Vec::new();
    for (c, outcome) in outcomes.into_iter().enumerate() {
        match outcome {
            None => prepared.push(None),
            Some(Ok(cell)) => prepared.push(Some(cell)),
            Some(Err(e)) => {
                alive[c] = Some(format!("{:#}", e));
                prepared.push(None);
            }
        }
    }
    Ok(prepared)
}

// ---------------------------------------------------------------------------
// Grid
// ---------------------------------------------------------------------------

// Probe lines (fast, slow) of output slew and of delay for one arc and state; an enable or disable
// arc borrows those of its output's combinational arcs
#[allow(clippy::type_complexity)]
fn probe_lines(setup: &CellSetup, search: &LoadSearch, a: usize, s: usize) -> Result<(Vec<(SlewLine, SlewLine)>, Vec<(SlewLine, SlewLine)>)> {
    let arc = &setup.arcs[a];
    let mut keys = Vec::new();
    if arc.timing_type == TimingType::Combinational {
        keys.push(edge_key(arc, s, "rise"));
        keys.push(edge_key(arc, s, "fall"));
    } else {
        for (b, other) in setup.arcs.iter().enumerate() {
            if other.output == arc.output && other.timing_type == TimingType::Combinational {
                for t in 0..other.states.len() {
                    keys.push(edge_key(&setup.arcs[b], t, "rise"));
                    keys.push(edge_key(&setup.arcs[b], t, "fall"));
                }
            }
        }
    }
    let lines = |set: &Vec<(String, SlewLine)>, key: &String| set.iter().find(|(n, _)| n == key).map(|(_, l)| *l);
    let pair = |fast_set, slow_set| {
        keys.iter()
            .map(|key| match (lines(fast_set, key), lines(slow_set, key)) {
                (Some(fast), Some(slow)) => Ok((fast, slow)),
                _ => Err(anyhow::anyhow!("no probe line for {}", key)),
            })
            .collect::<Result<Vec<(SlewLine, SlewLine)>>>()
    };
    if keys.is_empty() {
        bail!("arc {} has no combinational arc of its output to take probe lines from", arc.key());
    }
    Ok((pair(&search.fast_probe, &search.slow_probe)?, pair(&search.fast_delay, &search.slow_delay)?))
}

fn grid_points(setup: &CellSetup, header: &KitHeader, grid: &Grid, search: &LoadSearch, slews: &[f64], output_loads: &BTreeMap<String, NetLoads>) -> Result<Vec<PointSpec>> {
    let mut points = Vec::new();
    let (first, last) = (slews[0], slews[slews.len() - 1]);
    let light = grid.load_first_pf * 1e-12;
    for (a, s) in all_states(setup) {
        let arc = &setup.arcs[a];
        let loads = &output_loads.get(&arc.output).with_context(|| format!("no load index for {}", arc.output))?.external;
        let (slew_pairs, delay_pairs) = probe_lines(setup, search, a, s)?;

        // A disable point's output is held, so it has one load
        let (kind, loads) = match arc.timing_type {
            TimingType::Combinational => (PointKind::Edges, loads.clone()),
            TimingType::ThreeStateEnable => (PointKind::Enable, loads.clone()),
            TimingType::ThreeStateDisable => (PointKind::Disable, vec![light]),
        };
        for (i, slew) in slews.iter().enumerate() {
            for (j, load) in loads.iter().enumerate() {
                let floor = grid.expected_slew_floor_ps * 1e-12;
                let expected: Vec<f64> = slew_pairs.iter().map(|(fast, slow)| grid::expected_slew(fast, slow, first, last, *slew, *load, floor)).collect();
                let delay = delay_pairs.iter().map(|(fast, slow)| grid::expected_slew(fast, slow, first, last, *slew, *load, 0.0)).fold(0.0, f64::max);
                let full = full_swing(header, *slew);

                // A two-stage output (fa_2's SUM) starts its edge a delay after the input, so the hold covers it
                let (hold, step) = hold_and_step(full, &expected, grid)?;
                let hold = hold + delay;
                points.push(PointSpec { kind, id: points.len(), arc: a, state: s, slew: *slew, load: *load, hold, step, entry: Some((i, j)) });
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
pub fn hold_and_step(full: f64, expected: &[f64], grid: &Grid) -> Result<(f64, f64)> {
    if expected.is_empty() || expected.iter().any(|e| !(*e > 0.0)) {
        bail!("expected output slews must be positive, got {:?}", expected);
    }
    let longest = expected.iter().cloned().fold(0.0, f64::max);
    let shortest = expected.iter().cloned().fold(f64::INFINITY, f64::min);
    let hold = full + grid.settle_slews * longest + grid.hold_margin_ps * 1e-12;
    let step = (shortest / grid.steps_per_slew).clamp(grid.step_min_ps * 1e-12, grid.step_max_ps * 1e-12);
    Ok((hold, step))
}

// ---------------------------------------------------------------------------
// Job sizing and run time
// ---------------------------------------------------------------------------

/// Transistors and subcircuit instances of a netlist, the weight of a point's time step
pub fn device_count(netlist: &str) -> Result<usize> {
    let count = netlist
        .lines()
        .filter(|line| matches!(line.trim_start().chars().next(), Some('x' | 'X' | 'm' | 'M')))
        .count();
    if count == 0 {
        bail!("netlist holds no transistor or subcircuit instance");
    }
    Ok(count)
}

/// Jobs a cell: the workers shared out by each cell's cost, at least one for a cell with points
pub fn job_counts(totals: &[f64], workers: usize) -> Result<Vec<usize>> {
    if workers == 0 {
        bail!("no worker to run jobs on");
    }
    if totals.iter().any(|t| !(t.is_finite() && *t >= 0.0)) {
        bail!("point costs must be finite and not negative, got {:?}", totals);
    }
    let sum: f64 = totals.iter().sum();
    Ok(totals
        .iter()
        .map(|t| if *t > 0.0 { ((workers as f64 * t / sum).round() as usize).max(1) } else { 0 })
        .collect())
}

/// Cuts a run of points into `parts` consecutive pieces of near-equal cost, none empty
pub fn split_by_cost(costs: &[f64], parts: usize) -> Result<Vec<Range<usize>>> {
    if parts == 0 || costs.is_empty() {
        bail!("cannot cut {} points into {} jobs", costs.len(), parts);
    }
    let parts = parts.min(costs.len());
    let total: f64 = costs.iter().sum();
    let mut pieces = Vec::new();
    let mut begin = 0;
    let mut sum = 0.0;
    for (k, cost) in costs.iter().enumerate() {
        sum += cost;
        let left = costs.len() - k - 1;
        let pieces_left = parts - pieces.len() - 1;
        let boundary = total * (pieces.len() + 1) as f64 / parts as f64;
        if pieces_left > 0 && (sum >= boundary || left == pieces_left) {
            pieces.push(begin..k + 1);
            begin = k + 1;
        }
    }
    pieces.push(begin..costs.len());
    Ok(pieces)
}

/// Where a run's time went, from its sessions and jobs
#[derive(Clone, Debug)]
pub struct RunTimes {
    pub workers: usize,
    pub wall: f64,
    pub search_wall: f64,
    pub processes: usize,
    pub process_seconds: f64,
    pub load_seconds: f64,
    pub point_seconds: f64,
    pub largest_load: f64,
}

impl RunTimes {
    /// Points' own time shared by the workers, plus one model load
    pub fn floor(&self) -> f64 {
        self.point_seconds / self.workers as f64 + self.largest_load
    }

    pub fn summary(&self) -> String {
        format!(
            "wall {:.1} s (sessions {:.1} s) on {} workers; {} ngspice processes took {:.1} s, of which model loads {:.1} s ({:.0}%); floor {:.1} s, wall/floor {:.2}",
            self.wall,
            self.search_wall,
            self.workers,
            self.processes,
            self.process_seconds,
            self.load_seconds,
            100.0 * self.load_seconds / self.process_seconds,
            self.floor(),
            self.wall / self.floor()
        )
    }
}

// A job's model load is taken as its cell's session load; a reused job leaves the run untimed
fn run_times(workers: usize, wall: f64, search_wall: f64, prepared: &[Option<Prepared>], jobs: &[(usize, Option<f64>)]) -> Option<RunTimes> {
    let mut times = RunTimes { workers, wall, search_wall, processes: 0, process_seconds: 0.0, load_seconds: 0.0, point_seconds: 0.0, largest_load: 0.0 };
    for session in prepared.iter().flatten().map(|p| &p.times) {
        times.processes += 1;
        times.process_seconds += session.load + session.points;
        times.load_seconds += session.load;
        times.largest_load = times.largest_load.max(session.load);
    }
    for (cell, seconds) in jobs {
        let load = prepared[*cell].as_ref()?.times.load;
        times.processes += 1;
        times.process_seconds += (*seconds)?;
        times.load_seconds += load;
    }
    times.point_seconds = times.process_seconds - times.load_seconds;
    (times.processes > 0).then_some(times)
}

fn build_model(setup: &CellSetup, pdk_root: &Path, vdd: f64, prepared: &Prepared, slews: &[f64], records: Vec<PointRecord>, grid: &Grid) -> Result<CellModel> {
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
        for record in records.iter().filter(|r| r.spec.arc == a) {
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
            }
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
            full_grid_states: prepared.full[a].clone(),
        });
    }

    // Pin capacitance by charge over the full swing, at one grid entry of every arc and state; the entry's
    // slew is a point of the seed index, which a refined index keeps
    let capacitance_slew = grid.capacitance_slew()?;
    let slew_entry = slews
        .iter()
        .position(|s| index::same_index(&[*s], &[capacitance_slew]))
        .with_context(|| format!("the slew index of {} lacks the capacitance slew {:.5} ns", setup.cell.name, capacitance_slew * 1e9))?;
    let entry = (slew_entry, grid.capacitance_load_point);
    let mut inputs = Vec::new();
    for pin in &setup.cell.inputs {
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        for record in &records {
            let arc = &setup.arcs[record.spec.arc];
            if arc.related_pin != *pin || record.spec.entry != Some(entry) {
                continue;
            }

            // An enable or disable point moves its pin one way only
            match &record.measure {
                Measure::Edges(m) => {
                    rise.push(m.input_rise.input_charge / vdd);
                    fall.push(m.input_fall.input_charge / -vdd);
                }
                Measure::Enable(edge) if disabling_level(arc)? => fall.push(edge.input_charge / -vdd),
                Measure::Enable(edge) => rise.push(edge.input_charge / vdd),
                Measure::Disable(d) if disabling_level(arc)? => rise.push(d.input_charge / vdd),
                Measure::Disable(d) => fall.push(d.input_charge / -vdd),
                Measure::Capacitance { .. } => {}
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
        inputs.push(InputModel { name: pin.clone(), rise_capacitance: cr, fall_capacitance: cf });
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
    Ok(CellModel {
        name: setup.cell.name.clone(),
        area: layout_area(pdk_root, &setup.cell.name)?,
        inputs,
        outputs,
        arcs: arcs_out,
        points: records,
    })
}

// Arcs, netlist and ports of each cell; a cell whose arcs cannot be enumerated keeps its reason
pub fn cell_setups(settings: &Settings, config: &Config) -> Result<(Vec<CellSetup>, Vec<Option<String>>)> {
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
    Ok((setups, alive))
}

// Jobs for each cell's points, sized by the pool and each cell's share of the cost, labelled from `prefix`
#[allow(clippy::type_complexity)]
fn sized_jobs(
    settings: &Settings,
    config: &Config,
    corner: &Corner,
    header: &KitHeader,
    setups: &[CellSetup],
    points: &[Vec<PointSpec>],
    prefix: &str,
) -> Result<(Vec<(usize, Job, Vec<PointSpec>)>, Vec<BTreeMap<usize, String>>)> {
    let light = config.grid.load_first_pf * 1e-12;
    let mut costs: Vec<Vec<f64>> = Vec::new();
    for (setup, cell_points) in setups.iter().zip(points) {
        if cell_points.is_empty() {
            costs.push(Vec::new());
            continue;
        }
        let devices = device_count(&setup.netlist).with_context(|| format!("netlist of {}", setup.cell.name))? as f64;
        costs.push(cell_points.iter().map(|p| devices * stop_time(header, p) / p.step).collect());
    }
    let totals: Vec<f64> = costs.iter().map(|c| c.iter().sum()).collect();
    let counts = job_counts(&totals, settings.workers)?;
    let mut jobs = Vec::new();
    let mut labels: Vec<BTreeMap<usize, String>> = setups.iter().map(|_| BTreeMap::new()).collect();
    for (c, setup) in setups.iter().enumerate() {
        if counts[c] == 0 {
            continue;
        }
        for (k, range) in split_by_cost(&costs[c], counts[c])?.into_iter().enumerate() {
            let label = format!("{}_{:03}", prefix, k);
            let chunk = &points[c][range];
            labels[c].extend(chunk.iter().map(|p| (p.id, label.clone())));
            jobs.push((c, render_job(settings, corner, config, setup, header, &label, chunk, light)?, chunk.to_vec()));
        }
    }
    Ok((jobs, labels))
}

/// Each cell's slew index: its committed one, or the seed index of `grid.toml` for a cell that has none yet
fn cell_slews(setups: &[CellSetup], committed: &CornerIndex, grid: &Grid) -> Result<Vec<Vec<f64>>> {
    let seed = grid.seed_slews()?;
    Ok(setups
        .iter()
        .map(|setup| match committed.cell(&setup.cell.name) {
            Some(entry) => entry.slews(),
            None => {
                eprintln!("{}: no committed index in config/index/, so the seed index of grid.toml is simulated", setup.cell.short_name());
                seed.clone()
            }
        })
        .collect())
}

/// Characterises the cells; a cell whose point fails is returned with its reason, and the others go on
/// The kit's own Liberty header at a corner, which every written view copies
pub fn kit_header(pdk_root: &Path, corner: &str) -> Result<KitHeader> {
    kit::read_header(&kit::kit_liberty_path(pdk_root, KIT_LIBRARY, corner)?)
}

pub fn characterise(settings: &Settings, config: &Config) -> Result<(KitHeader, Vec<CellOutcome>, Option<RunTimes>)> {
    let corner = config.corner(&settings.corner)?;
    let header = kit_header(&settings.pdk_root, &corner.name)?;
    header.check_corner(&corner.name, corner.vdd, corner.temp)?;
    header.check_slew_spans()?;
    let grid = &config.grid;

    let (setups, mut alive) = cell_setups(settings, config)?;

    let start = Instant::now();
    let committed = CornerIndex::read(&settings.root, &corner.name)?;
    let slews = cell_slews(&setups, &committed, grid)?;
    let prepared = prepare_cells(settings, config, corner, &header, &setups, &slews, &committed, &mut alive)?;
    let session_seconds = start.elapsed().as_secs_f64();
    eprintln!("sessions of {} cells (max_capacitance and screening): {:.1} s", prepared.iter().flatten().count(), session_seconds);

    // Grid points of the kept side states that the screening did not run
    let mut to_run: Vec<Vec<PointSpec>> = Vec::new();
    for (c, cell) in prepared.iter().enumerate() {
        match cell.as_ref().filter(|_| alive[c].is_none()) {
            Some(cell) => to_run.push(cell.points.iter().filter(|p| cell.full[p.arc].contains(&p.state) && !cell.screened.contains_key(&p.id)).cloned().collect()),
            None => to_run.push(Vec::new()),
        }
    }
    let (jobs, labels) = sized_jobs(settings, config, corner, &header, &setups, &to_run, "grid")?;
    let (measured, job_times) = run_points(jobs, &setups, &header, corner, grid, settings.workers)?;
    let times = run_times(settings.workers, start.elapsed().as_secs_f64(), session_seconds, &prepared, &job_times);

    let mut outcomes = Vec::new();
    for (c, setup) in setups.iter().enumerate() {
        let name = setup.cell.name.clone();
        if let Some(reason) = &alive[c] {
            outcomes.push(CellOutcome { name, result: Err(reason.clone()) });
            continue;
        }
        let cell = prepared[c].as_ref().context("a live cell has no session result")?;
        let mut records = Vec::new();
        let mut failure = None;
        for p in &cell.points {
            if let Some(m) = cell.screened.get(&p.id) {
                records.push(PointRecord { spec: p.clone(), job: SESSION.to_string(), measure: m.clone() });
                continue;
            }
            let Some(label) = labels[c].get(&p.id) else {
                continue;
            };
            match &measured[c][&p.id] {
                Ok(m) => records.push(PointRecord { spec: p.clone(), job: label.clone(), measure: m.clone() }),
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
            None => build_model(setup, &settings.pdk_root, corner.vdd, cell, &slews[c], records, grid).map_err(|e| format!("{:#}", e)),
        };
        outcomes.push(CellOutcome { name, result });
    }
    Ok((header, outcomes, times))
}

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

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
    /// points of the planned grids over every full-grid state of every output
    pub planned_points: usize,
    pub entry: CellIndex,
}

// Where a midpoint of an arc's table lies, and the state simulated there
struct Midpoint {
    arc: usize,
    state: usize,
    slew: f64,
    index: f64,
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

// The slowest state's (delay, slew, start, lowest, highest) at one place, by output edge, from its candidates
type Figures = [f64; 5];

fn slowest_figures(candidates: &[(usize, &EdgeMeasure)]) -> Result<Figures> {
    let plain: Vec<(usize, f64, f64)> = candidates.iter().map(|(s, e)| (*s, e.delay, e.slew)).collect();
    let (state, _, _) = slowest_state(&plain)?;
    let edge = candidates.iter().find(|(s, _)| *s == state).context("slowest state lost")?.1;
    Ok([edge.delay, edge.slew, edge.start_voltage, edge.min_voltage, edge.max_voltage])
}

// Each output edge's measures in a record
fn record_edges<'a>(arc: &Arc, state: usize, measure: &'a Measure) -> Result<Vec<(Edge, &'a EdgeMeasure)>> {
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
    let limits = refine::Limits::default();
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
        let result = plan_cell(setup, model, &places[c], &measured[c], corner.vdd, &limits)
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
fn model_index(model: &CellModel) -> Result<(Vec<f64>, BTreeMap<String, Vec<f64>>)> {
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

// The cell's new committed entry after a step: settled when the step added no point, and then with the
// worst miss of every table that still misses
fn step_entry(step: &CellRefinement, steps_before: usize, run: &str) -> Result<CellIndex> {
    let settled = step.inserted.is_empty();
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
fn disable_misses(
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
fn plan_cell(
    setup: &CellSetup,
    model: &CellModel,
    places: &BTreeMap<usize, Midpoint>,
    measured: &BTreeMap<usize, std::result::Result<Measure, String>>,
    vdd: f64,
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
            for record in model.points.iter().filter(|r| r.spec.arc == a) {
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
    let plan = refine::cell_insertions(&slew_index, &outputs, &slew_only, limits)?;
    let names: Vec<&String> = by_output.keys().collect();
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
    Ok(CellRefinement { cell: setup.cell.name.clone(), midpoints: places.len(), tables, misses, inserted, unresolved: plan.unresolved, planned_points, entry })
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

    fn grid() -> Grid {
        Config::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap().grid
    }

    #[test]
    fn hold_and_step_follow_the_longest_and_shortest_edges() {
        let mut grid = grid();
        (grid.settle_slews, grid.hold_margin_ps, grid.steps_per_slew, grid.step_min_ps, grid.step_max_ps) = (6.0, 30.0, 20.0, 0.1, 50.0);
        let (hold, step) = hold_and_step(1e-10, &[2e-11, 8e-11], &grid).unwrap();
        assert!((hold - (1e-10 + 4.8e-10 + 3e-11)).abs() < 1e-18);
        assert!((step - 1e-12).abs() < 1e-24);
        let (hold_swapped, step_swapped) = hold_and_step(1e-10, &[8e-11, 2e-11], &grid).unwrap();
        assert_eq!((hold, step), (hold_swapped, step_swapped));
        // clamped at both ends
        assert_eq!(hold_and_step(1e-10, &[1e-15], &grid).unwrap().1, 1e-13);
        assert_eq!(hold_and_step(1e-10, &[1e-8], &grid).unwrap().1, 5e-11);
        assert!(hold_and_step(1e-10, &[], &grid).is_err());
        assert!(hold_and_step(1e-10, &[2e-11, 0.0], &grid).is_err());
    }

    #[test]
    fn screening_keeps_states_near_the_slowest_at_any_point() {
        // state 4 is slowest at the first point only, state 2 everywhere else
        let a = (2, vec![100.0, 200.0, 300.0]);
        let b = (4, vec![110.0, 150.0, 250.0]);
        let c = (6, vec![107.7, 195.0, 299.0]);
        assert_eq!(screened_states(&[a.clone(), b.clone(), c.clone()], 0.02).unwrap(), vec![2, 4, 6]);
        assert_eq!(screened_states(&[c.clone(), b.clone(), a.clone()], 0.02).unwrap(), vec![6, 4, 2]);

        // just inside and just past 2% of the slowest
        let slowest = (0, vec![100.0]);
        assert_eq!(screened_states(&[slowest.clone(), (1, vec![98.01])], 0.02).unwrap(), vec![0, 1]);
        assert_eq!(screened_states(&[slowest.clone(), (1, vec![97.99])], 0.02).unwrap(), vec![0]);
        assert_eq!(screened_states(&[(1, vec![97.99]), slowest.clone()], 0.02).unwrap(), vec![0]);

        // a negative slowest delay keeps its distance rule
        assert_eq!(screened_states(&[(0, vec![-10.0]), (1, vec![-10.3])], 0.02).unwrap(), vec![0]);

        assert!(screened_states(&[], 0.02).is_err());
        assert!(screened_states(&[(0, vec![])], 0.02).is_err());
        assert!(screened_states(&[(0, vec![1.0, 2.0]), (1, vec![1.0])], 0.02).is_err());
        assert!(screened_states(&[(0, vec![1.0]), (1, vec![f64::NAN])], 0.02).is_err());
    }

    #[test]
    fn screening_takes_the_corners_and_the_centre() {
        assert_eq!(screening_entries(9, 9), vec![(0, 0), (0, 8), (8, 0), (8, 8), (4, 4)]);
        assert_eq!(screening_entries(9, 5), vec![(0, 0), (0, 4), (8, 0), (8, 4), (4, 2)]);
    }

    #[test]
    fn three_state_points_set_the_pin_and_the_holding_source() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(root).unwrap();
        let corner = config.corner("tt_025C_1v80").unwrap();
        let header = crate::kit::read_header(&root.join("tests/cases/kit/header.lib")).unwrap();
        let cell = config.cells.cell("ebufn_4").unwrap().clone();
        let arcs = arcs::enumerate(&cell).unwrap();
        let find = |t: TimingType| arcs.iter().position(|a| a.timing_type == t).unwrap();
        let (comb, enable, disable) = (find(TimingType::Combinational), find(TimingType::ThreeStateEnable), find(TimingType::ThreeStateDisable));
        let a_high = |a: usize| arcs[a].states.iter().position(|s| s.levels["A"]).unwrap();
        let setup = CellSetup { cell, arcs: arcs.clone(), netlist: String::new(), ports: Vec::new(), dir: PathBuf::new() };
        let point = |kind, id, arc, state| PointSpec { kind, id, arc, state, slew: 1e-10, load: 2e-15, hold: 1e-9, step: 1e-12, entry: None };
        let points = [
            point(PointKind::Edges, 0, comb, 0),
            point(PointKind::Enable, 1, enable, a_high(enable)),
            point(PointKind::Disable, 2, disable, a_high(disable)),
            point(PointKind::Capacitance, 3, disable, 0),
        ];
        let decks = deck_points(corner, &setup, &header, &points, 5e-16).unwrap();
        let param = |k: usize, name: &str| -> f64 { decks[k].params.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no {}", name)).1.parse().unwrap() };

        // A to Z with TE_B low: Z starts low with A and is not held
        assert_eq!((param(0, "lo_A"), param(0, "hi_A"), param(0, "lo_TE_B"), param(0, "hi_TE_B")), (0.0, 1.8, 0.0, 0.0));
        assert_eq!((param(0, "ic_Z"), param(0, "rhold_Z"), param(0, "cl_Z")), (0.0, 1e12, 2e-15));

        // enable: TE_B falls first, and Z starts at the rail opposite to A's
        assert_eq!((param(1, "lo_TE_B"), param(1, "hi_TE_B"), param(1, "lo_A")), (1.8, 0.0, 1.8));
        assert_eq!((param(1, "ic_Z"), param(1, "rhold_Z")), (0.0, 1e12));

        // disable: TE_B rises first, and Z is held at mid-supply through 1 mOhm
        assert_eq!((param(2, "lo_TE_B"), param(2, "hi_TE_B")), (0.0, 1.8));
        assert_eq!((param(2, "ic_Z"), param(2, "rhold_Z"), param(2, "hlo_Z"), param(2, "hhi_Z")), (0.9, 1e-3, 0.9, 0.9));
        assert!(decks[2].vectors.contains(&"i(vhold_Z)".to_string()));

        // capacitance: TE_B held high, Z ramped by the source with no load
        assert_eq!((param(3, "lo_TE_B"), param(3, "hi_TE_B")), (1.8, 1.8));
        assert_eq!((param(3, "hlo_Z"), param(3, "hhi_Z"), param(3, "cl_Z"), param(3, "rhold_Z")), (0.0, 1.8, 0.0, 1e-3));
    }

    #[test]
    fn midpoints_take_the_longest_hold_and_shortest_step_around_them() {
        let edge = EdgeMeasure {
            output_edge: "rise".into(),
            delay: 0.0,
            slew: 0.0,
            start_voltage: 0.0,
            final_voltage: 0.0,
            min_voltage: 0.0,
            min_time: 0.0,
            max_voltage: 0.0,
            max_time: 0.0,
            swing: 0.0,
            input_charge: 0.0,
            supply_charge: 0.0,
        };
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
    }

    #[test]
    fn cells_without_an_entry_take_the_seed_index() {
        let grid = grid();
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

    #[test]
    fn jobs_follow_each_cells_share_of_the_cost() {
        assert_eq!(job_counts(&[30.0, 10.0], 8).unwrap(), vec![6, 2]);
        assert_eq!(job_counts(&[10.0, 30.0], 8).unwrap(), vec![2, 6]);
        // a cheap cell still gets a job, and a cell without points none
        assert_eq!(job_counts(&[1000.0, 1.0, 0.0], 2).unwrap(), vec![2, 1, 0]);
        assert!(job_counts(&[1.0], 0).is_err());
        assert!(job_counts(&[1.0, f64::NAN], 2).is_err());
        assert!(job_counts(&[1.0, -1.0], 2).is_err());
    }

    #[test]
    fn points_are_cut_into_pieces_of_near_equal_cost() {
        let costs = [1.0, 1.0, 1.0, 1.0, 4.0, 4.0];
        assert_eq!(split_by_cost(&costs, 3).unwrap(), vec![0..4, 4..5, 5..6]);
        let reversed: Vec<f64> = costs.iter().rev().cloned().collect();
        assert_eq!(split_by_cost(&reversed, 3).unwrap(), vec![0..1, 1..2, 2..6]);
        // more pieces than points gives one point a piece, and one piece keeps them all
        assert_eq!(split_by_cost(&[5.0, 1.0], 4).unwrap(), vec![0..1, 1..2]);
        assert_eq!(split_by_cost(&costs, 1).unwrap(), vec![0..6]);
        // a heavy first point leaves a point for every later piece
        assert_eq!(split_by_cost(&[100.0, 1.0, 1.0], 3).unwrap(), vec![0..1, 1..2, 2..3]);
        assert!(split_by_cost(&costs, 0).is_err());
        assert!(split_by_cost(&[], 2).is_err());
    }

    #[test]
    fn devices_are_counted_from_instance_lines() {
        let netlist = ".subckt inv A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nx1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nC0 Y VGND 1f\n.ends\n";
        assert_eq!(device_count(netlist).unwrap(), 2);
        assert!(device_count(".subckt empty A\nC0 A 0 1f\n.ends\n").is_err());
    }

    #[test]
    fn clkinv_8_area_from_layout() {
        let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let area = layout_area(Path::new(&pdk), "sky130_fd_sc_hd__clkinv_8").unwrap();
        assert!((area - 5.98 * 2.72).abs() < 1e-9);
        assert!(layout_area(Path::new(&pdk), "sky130_fd_sc_hd__nokit_1").is_err());
    }
}
