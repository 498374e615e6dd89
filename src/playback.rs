// ---------------------------------------------------------------------------
// playback.rs  the sidecar played back in ngspice beside the extracted cell
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;

use anyhow::{bail, ensure, Context, Result};
use serde::Serialize;

use crate::arcs::TimingType;
use crate::config::Config;
use crate::deck::{self, ArcDeck};
use crate::flow::{self, CellSetup, Settings};
use crate::kit::KitHeader;
use crate::measure::Edge;
use crate::model::{CellModel, PointKind, PointSpec};
use crate::refine::{Figure, Limits};
use crate::sidecar::{ReadArc, WavePoints, WaveSet, SWING_TOLERANCE};
use crate::spice::{self, Job};

/// The specification's bounds: delay and slew within 5% or 2 ps, start, lowest and highest voltage
/// within 10 mV or 10% of the excursion beyond the rail, whichever is larger. Refinement's caps play no
/// part here and keep their defaults.
pub fn bounds() -> Limits {
    Limits {
        relative:        0.05,
        time_floor:      2e-12,
        voltage_floor:   10e-3,
        excursion_share: 0.10,
        ..Limits::default()
    }
}

/// Share of its interval at which a playback point stands on the slew and the load axis, away from
/// the interval's middle, which refinement simulated
pub const SLEW_SHARE: f64 = 0.3;
pub const LOAD_SHARE: f64 = 0.7;

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

/// Where a playback point stands in its table
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Place {
    /// in the first slew and the first load interval
    First,
    /// between grid points in both axes, in the middle interval of each
    Inner,
    /// in the last slew and the last load interval
    Last,
}

impl Place {
    pub const ALL: [Place; 3] = [Place::First, Place::Inner, Place::Last];

    pub fn name(&self) -> &'static str {
        match self {
            Place::First => "first",
            Place::Inner => "inner",
            Place::Last => "last",
        }
    }
}

/// The three playback points of a table's grid as (place, slew, load index)
pub fn places(slews: &[f64], loads: &[f64]) -> Result<Vec<(Place, f64, f64)>> {
    for (name, index) in [("slew", slews), ("load", loads)] {
        ensure!(index.len() >= 4, "the {name} index has {} points; playback needs four or more, so that its inner interval is neither the first nor the last", index.len());
        ensure!(index.windows(2).all(|w| w[1] > w[0]), "the {name} index does not increase");
    }
    let at = |index: &[f64], k: usize, share: f64| index[k] + share * (index[k + 1] - index[k]);
    let inner = |index: &[f64]| (index.len() - 1) / 2;
    let last = |index: &[f64]| index.len() - 2;
    Ok(vec![
        (Place::First, at(slews, 0, SLEW_SHARE), at(loads, 0, LOAD_SHARE)),
        (Place::Inner, at(slews, inner(slews), SLEW_SHARE), at(loads, inner(loads), LOAD_SHARE)),
        (Place::Last, at(slews, last(slews), SLEW_SHARE), at(loads, last(loads), LOAD_SHARE)),
    ])
}

// ---------------------------------------------------------------------------
// Measurement
// ---------------------------------------------------------------------------

/// Delay, slew, start, lowest and highest voltage of one output edge, in seconds and volts
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub delay: f64,
    pub slew: f64,
    pub start: f64,
    pub lowest: f64,
    pub highest: f64,
}

pub const FIGURES: [&str; 5] = ["delay", "slew", "start", "lowest", "highest"];

impl Figures {
    pub fn get(&self, name: &str) -> f64 {
        match name {
            "delay" => self.delay,
            "slew" => self.slew,
            "start" => self.start,
            "lowest" => self.lowest,
            "highest" => self.highest,
            other => unreachable!("no figure {other}"),
        }
    }

    /// The figure kind of each, which sets its bound
    pub fn kind(name: &str, edge: Edge, vdd: f64) -> Figure {
        match name {
            "delay" | "slew" => Figure::Time,
            "start" => Figure::start(edge, 0.0, vdd),
            "lowest" => Figure::lowest(0.0),
            "highest" => Figure::highest(vdd),
            other => unreachable!("no figure {other}"),
        }
    }
}

fn pct(value: f64) -> f64 {
    value / 100.0
}

/// The meas lines of one output edge in the window [from, to]: delay from the related pin's threshold
/// crossing to the output's, the slew thresholds' times, the start voltage and the extremes
#[allow(clippy::too_many_arguments)]
pub fn meas_lines(name: &str, node: &str, related: &str, (from, to): (f64, f64), input: Edge, output: Edge, header: &KitHeader, vdd: f64) -> Vec<String> {
    let h = header;
    let input_level = vdd * pct(if input == Edge::Rise { h.input_threshold_pct_rise } else { h.input_threshold_pct_fall });
    let (middle, lower, upper) = match output {
        Edge::Rise => (h.output_threshold_pct_rise, h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise),
        Edge::Fall => (h.output_threshold_pct_fall, h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall),
    };
    let (first, second) = if output == Edge::Rise { (lower, upper) } else { (upper, lower) };
    let n = deck::number;
    let (i, o) = (input.name(), output.name());
    vec![
        format!("meas tran {name}_delay trig v({related}) val={} td={} {i}=1 targ v({node}) val={} td={} {o}=1", n(input_level), n(from), n(vdd * pct(middle)), n(from)),
        format!("meas tran {name}_slew trig v({node}) val={} td={} {o}=1 targ v({node}) val={} td={} {o}=1", n(vdd * pct(first)), n(from), n(vdd * pct(second)), n(from)),
        format!("meas tran {name}_start find v({node}) at={}", n(from)),
        format!("meas tran {name}_lowest min v({node}) from={} to={}", n(from), n(to)),
        format!("meas tran {name}_highest max v({node}) from={} to={}", n(from), n(to)),
    ]
}

/// Every `name = value` that ngspice printed, by lower-case name; a name printed twice fails
pub fn meas_values(log: &str) -> Result<BTreeMap<String, f64>> {
    let mut out = BTreeMap::new();
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            continue;
        }
        let Some(Ok(value)) = right.split_whitespace().next().map(str::parse::<f64>) else { continue };
        ensure!(out.insert(name.to_ascii_lowercase(), value).is_none(), "ngspice printed {name} twice");
    }
    Ok(out)
}

/// The figures of one edge from the printed values
pub fn figures(values: &BTreeMap<String, f64>, name: &str, derate: f64) -> Result<Figures> {
    let get = |figure: &str| values.get(&format!("{name}_{figure}").to_ascii_lowercase()).copied().with_context(|| format!("ngspice printed no {name}_{figure}"));
    Ok(Figures { delay: get("delay")?, slew: get("slew")? / derate, start: get("start")?, lowest: get("lowest")?, highest: get("highest")? })
}

// ---------------------------------------------------------------------------
// Bounds
// ---------------------------------------------------------------------------

/// One figure of one edge at one point, the sidecar's against the transistors'
#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub figure: &'static str,
    pub model: f64,
    pub transistor: f64,
    pub error: f64,
    pub limit: f64,
}

impl Compared {
    pub fn passes(&self) -> bool {
        self.error.abs() <= self.limit
    }
}

/// Each figure against its bound; the bound is taken at the transistor's value
pub fn compare(model: &Figures, transistor: &Figures, edge: Edge, vdd: f64) -> Vec<Compared> {
    FIGURES
        .iter()
        .map(|&figure| {
            let (m, t) = (model.get(figure), transistor.get(figure));
            Compared { figure, model: m, transistor: t, error: m - t, limit: Figures::kind(figure, edge, vdd).limit(t, &bounds()) }
        })
        .collect()
}

/// The model side's start voltage and swing against the sidecar's own, which the source plays; a
/// difference means the played waveform is not the one the sidecar holds
pub fn against_record(model: &Figures, record: &WavePoints) -> Option<String> {
    let swing = model.highest - model.lowest;
    if (model.start - record.start.voltage).abs() > SWING_TOLERANCE {
        return Some(format!("the played start voltage {:.4} V is not the sidecar's {:.4} V", model.start, record.start.voltage));
    }
    if (swing - record.swing()).abs() > SWING_TOLERANCE {
        return Some(format!("the played swing {:.4} V is not the sidecar's {:.4} V", swing, record.swing()));
    }
    None
}

// ---------------------------------------------------------------------------
// Sources
// ---------------------------------------------------------------------------

/// The deck's expression for the start of every window, each in a transient of its own: the start of
/// the input ramp
pub const WINDOW_START: &str = "t0";

/// A PWL list of a waveform's points in a window that starts at the deck's expression `start` and lasts
/// `length`, each time counted from the input's threshold crossing, `crossing` after the window's start.
/// The start point stands on the window's start, written as the same expression as the input ramp's
/// breakpoint: two breakpoints that differ by rounding alone stop ngspice's time step.
pub fn pwl(points: &WavePoints, start: &str, crossing: f64, length: f64) -> Result<String> {
    let list = points.points()?;
    let last = list.last().context("a waveform without points")?;
    ensure!(list[0] == points.start, "the waveform's first point is not its start point");
    ensure!((points.start.time + crossing).abs() <= 1e-15, "the start point stands {:e} s from the input's crossing, not at the start of the window, {:e} s before it", points.start.time, crossing);
    ensure!(crossing + last.time < length, "the waveform runs {:e} s past the start of its window, past its end at {:e} s", crossing + last.time, length);
    ensure!(list.len() < 2 || crossing + list[1].time > 0.0, "the waveform's second point stands before the start of its window");
    let time = |k: usize, t: f64| if k == 0 { format!("{{{start}}}") } else { format!("{{{start}+{}}}", deck::number(crossing + t)) };
    Ok(list.iter().enumerate().map(|(k, p)| format!("{} {}", time(k, p.time), deck::number(p.voltage))).collect::<Vec<_>>().join(" "))
}

/// The time at which a straight ramp that starts at `start` and takes `full` from rail to rail crosses
/// the input threshold of its edge
pub fn ramp_crossing(start: f64, full: f64, edge: Edge, header: &KitHeader) -> f64 {
    match edge {
        Edge::Rise => start + full * pct(header.input_threshold_pct_rise),
        Edge::Fall => start + full * (1.0 - pct(header.input_threshold_pct_fall)),
    }
}

#[derive(Clone, Debug, Serialize)]
pub struct Source {
    pub name: String,
    pub pwl: String,
    pub load: String,
}

#[derive(Clone, Debug, Serialize)]
pub struct Check {
    pub id: usize,
    pub measures: Vec<String>,
}

/// One transient of a transistor point, with the measures of its window's edges and the model checks
/// that are measured in it
#[derive(Clone, Debug, Serialize)]
pub struct PlayTransient {
    pub params: Vec<(String, String)>,
    pub stop: String,
    pub measures: Vec<String>,
    pub checks: Vec<Check>,
}

#[derive(Clone, Debug, Serialize)]
pub struct PlayPoint {
    pub id: usize,
    pub step: String,
    pub transients: Vec<PlayTransient>,
}

#[derive(Clone, Debug, Serialize)]
pub struct PlaybackDeck {
    #[serde(flatten)]
    pub circuit: ArcDeck,
    pub sources: Vec<Source>,
    pub plays: Vec<PlayPoint>,
}

// ---------------------------------------------------------------------------
// Jobs
// ---------------------------------------------------------------------------

/// One output edge compared at one place: the sidecar's waveform there, the source that plays it,
/// and the transistor points, one for each side state, that give that edge
#[derive(Clone, Debug)]
pub struct EdgePlan {
    pub place: Place,
    pub edge: Edge,
    pub slew: f64,
    pub index: f64,
    pub record: WavePoints,
    /// name of the model side's measures
    pub model: String,
    /// (side state, name of its measures)
    pub transistor: Vec<(usize, String)>,
}

/// The playback job of one arc, or the reason that its sidecar waveforms cannot be played
pub struct ArcPlan {
    pub cell: String,
    pub arc: String,
    pub when: Option<String>,
    pub job: std::result::Result<(Job, Vec<EdgePlan>), String>,
}

/// Ids of a job's points: transistor points by place and state, and one model check a place and window
fn point_id(place: usize, state: usize) -> usize {
    100 * place + state
}

fn check_id(place: usize, window: usize) -> usize {
    10_000 + 10 * place + window
}

/// The playback job of one arc with waveforms at the given places (`places` gives the three of its
/// table), each with every side state of the arc that the full grid ran and one source an edge.
/// `own` is the output's own capacitance, which a three-state output's index holds and the deck's
/// load does not.
#[allow(clippy::too_many_arguments)]
pub fn plan_arc(settings: &Settings, config: &Config, header: &KitHeader, setup: &CellSetup, model: &CellModel, a: usize, sets: &[WaveSet], own: f64, at: &[(Place, f64, f64)]) -> Result<std::result::Result<(Job, Vec<EdgePlan>), String>> {
    let corner = config.corner(&settings.corner)?;
    let vdd = corner.vdd;
    let arc = &setup.arcs[a];
    let arc_model = &model.arcs[a];
    ensure!(arc.key() == arc_model.key(), "{}: arc {} of the setup is {} in the results", model.name, a, arc_model.key());
    let kind = match arc.timing_type {
        TimingType::Combinational => PointKind::Edges,
        TimingType::ThreeStateEnable => PointKind::Enable,
        TimingType::ThreeStateDisable => bail!("{} {}: a three_state_disable arc has no waveform to play", model.name, arc.key()),
    };
    let first = sets.first().context("an arc without waveform sets")?;
    ensure!(sets.iter().all(|s| s.slews == first.slews && s.loads == first.loads), "{} {}: the sets stand on different grids", model.name, arc.key());
    let states = &arc_model.full_grid_states;
    ensure!(!states.is_empty(), "{} {}: no side state ran the full grid", model.name, arc.key());
    ensure!(states.iter().all(|&s| s < 100), "{} {}: a side state of 100 or more would share a point id", model.name, arc.key());
    let related = arc.related_pin.to_ascii_lowercase();
    let node = arc.output.to_ascii_lowercase();

    // The output edges of a state, each with its window and input edge, as characterisation records them
    let edges_of = |state: usize| flow::recorded_edges(arc.timing_type, arc.sense, kind, arc.states[state].driven);

    let light = config.grid.load_first_pf * 1e-12;
    let mut plays = Vec::new();
    let mut sources = Vec::new();
    let mut plans = Vec::new();
    let (mut transistor_ids, mut check_ids) = (Vec::new(), Vec::new());
    for (p, &(place, slew, index)) in at.iter().enumerate() {
        let external = index - own;
        ensure!(external > 0.0, "{} {}: the {} point's load index {:e} F lies below the output's own {:e} F", model.name, arc.key(), place.name(), index, own);

        // One hold and step for the place, so that every state shares the window that the sources use
        let mut points: Vec<PointSpec> = states.iter().map(|&s| flow::point_between(model, a, s, kind, point_id(p, s), slew, index, external)).collect::<Result<_>>()?;
        let hold = points.iter().map(|q| q.hold).fold(0.0, f64::max);
        let step = points.iter().map(|q| q.step).fold(f64::INFINITY, f64::min);
        for q in points.iter_mut() {
            q.hold = hold;
            q.step = step;
        }
        let span = flow::window(header, &points[0]);
        let (_, full) = flow::ramp(header, slew);

        // Sources, one an edge that the sidecar holds, and their measures, one check a window
        let mut checks: BTreeMap<usize, Check> = BTreeMap::new();
        for set in sets {
            // the window and input edge of the set's edge, from a state that gives it
            let mut found = None;
            for &s in states {
                found = found.or(edges_of(s)?.into_iter().find(|e| e.0 == set.edge));
            }
            let Some((_, window, input)) = found else { bail!("{} {}: no side state gives the {} edge", model.name, arc.key(), set.edge.name()) };
            let record = match set.at(slew, index) {
                Ok(r) => r,
                Err(e) => return Ok(Err(format!("{} {}: {:#}", place.name(), set.edge.name(), e))),
            };
            let crossing = ramp_crossing(0.0, full, input, header);
            let list = match pwl(&record, WINDOW_START, crossing, span.1 - span.0) {
                Ok(list) => list,
                Err(e) => return Ok(Err(format!("{} {}: {:#}", place.name(), set.edge.name(), e))),
            };
            let name = format!("m{}{}", p, &set.edge.name()[..1]);
            sources.push(Source { name: name.clone(), pwl: list, load: deck::number(external) });
            let model_name = format!("c{}{}", p, &set.edge.name()[..1]);
            let check = checks.entry(window).or_insert_with(|| Check { id: check_id(p, window), measures: Vec::new() });
            check.measures.extend(meas_lines(&model_name, &name, &related, span, input, set.edge, header, vdd));
            let mut transistor = Vec::new();
            for &s in states {
                if edges_of(s)?.iter().any(|x| x.0 == set.edge) {
                    transistor.push((s, format!("p{}_{}", point_id(p, s), set.edge.name())));
                }
            }
            ensure!(!transistor.is_empty(), "{} {}: no side state gives the {} edge", model.name, arc.key(), set.edge.name());
            plans.push(EdgePlan { place, edge: set.edge, slew, index, record, model: model_name, transistor });
        }

        // Transistor points, one transient a window. A model check is measured in the first transient of
        // its window, whose related pin makes the input edge that its delay starts from.
        for point in &points {
            let deck_point = flow::deck_points(corner, setup, header, std::slice::from_ref(point), light)?.remove(0);
            let mut transients = Vec::new();
            for (window, run) in deck_point.transients.into_iter().enumerate() {
                let mut measures = Vec::new();
                for (edge, _, input) in edges_of(point.state)?.into_iter().filter(|e| e.1 == window) {
                    measures.extend(meas_lines(&format!("p{}_{}", point.id, edge.name()), &node, &related, span, input, edge, header, vdd));
                }
                let checks = checks.remove(&window).into_iter().collect::<Vec<_>>();
                check_ids.extend(checks.iter().map(|c| c.id));
                transients.push(PlayTransient { params: run.params, stop: run.stop, measures, checks });
            }
            transistor_ids.push(point.id);
            plays.push(PlayPoint { id: point.id, step: deck_point.step, transients });
        }
        ensure!(checks.is_empty(), "{} {}: no transistor point runs window {:?} of the {} place", model.name, arc.key(), checks.keys().collect::<Vec<_>>(), place.name());
    }

    let label = format!("playback_{}", arc.key());
    let context = PlaybackDeck { circuit: flow::deck_context(settings, corner, config, setup, &label, Vec::new(), false), sources, plays };
    let text = deck::render(&settings.root.join("decks"), "playback.sp", &context)?;
    let mut ids = transistor_ids.clone();
    ids.extend(&check_ids);
    let job = Job { dir: setup.dir.join(&label), label: format!("{} {}", setup.cell.short_name(), label), deck: text, netlist: setup.netlist.clone(), points: ids };
    Ok(Ok((job, plans)))
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

/// One compared figure with its place
#[derive(Clone, Debug)]
pub struct Row {
    pub edge: Edge,
    pub place: Place,
    pub slew: f64,
    pub index: f64,
    pub state: usize,
    pub compared: Compared,
}

/// What the playback of one arc came to
#[derive(Clone, Debug)]
pub struct ArcOutcome {
    pub cell: String,
    pub arc: String,
    pub when: Option<String>,
    pub rows: Vec<Row>,
    /// reasons that fail the arc: a figure past its bound, a model-side measure that ngspice could not
    /// take, a played waveform that is not the sidecar's, or a sidecar arc that does not read
    pub failures: Vec<String>,
}

impl ArcOutcome {
    pub fn passes(&self) -> bool {
        self.failures.is_empty()
    }
}

/// Names of the measures that ngspice printed as failed (" meas tran NAME ... failed!")
pub fn failed_measures(log: &str) -> Vec<String> {
    log.lines()
        .filter(|l| l.trim_end().ends_with("failed!"))
        .filter_map(|l| l.split_whitespace().skip_while(|w| *w != "tran").nth(1))
        .map(str::to_ascii_lowercase)
        .collect()
}

/// The outcome of a played arc from its job's log. A transistor-side measure that ngspice could not
/// take is an error of the run; a model-side one fails the arc.
#[allow(clippy::too_many_arguments)]
pub fn evaluate(cell: &str, arc: &str, when: Option<String>, plans: &[EdgePlan], log: &str, header: &KitHeader, vdd: f64) -> Result<ArcOutcome> {
    let values = meas_values(log)?;
    let failed = failed_measures(log);
    let derate = header.slew_derate_from_library;
    let mut outcome = ArcOutcome { cell: cell.to_string(), arc: arc.to_string(), when, rows: Vec::new(), failures: Vec::new() };
    for plan in plans {
        let mut candidates = Vec::new();
        for (state, name) in &plan.transistor {
            let f = figures(&values, name, derate).with_context(|| format!("{cell} {arc}: the transistor side (ngspice failed {:?})", failed.iter().filter(|f| f.starts_with(&format!("{name}_"))).collect::<Vec<_>>()))?;
            candidates.push((*state, f));
        }
        let label = format!("{} {}", plan.place.name(), plan.edge.name());
        let model = match figures(&values, &plan.model, derate) {
            Ok(model) => model,
            Err(e) => {
                outcome.failures.push(format!("{label}: the model side: {:#}", e));
                continue;
            }
        };
        let plain: Vec<(usize, f64, f64)> = candidates.iter().map(|(s, f)| (*s, f.delay, f.slew)).collect();
        let (state, _, _) = flow::slowest_state(&plain)?;
        let transistor = candidates.iter().find(|(s, _)| *s == state).context("slowest state lost")?.1;
        if let Some(reason) = against_record(&model, &plan.record) {
            outcome.failures.push(format!("{label}: {reason}"));
        }
        for compared in compare(&model, &transistor, plan.edge, vdd) {
            if !compared.passes() {
                outcome.failures.push(format!("{label}: {} {} against {} ({} allowed)", compared.figure, show(compared.figure, compared.model), show(compared.figure, compared.transistor), show(compared.figure, compared.limit)));
            }
            outcome.rows.push(Row { edge: plan.edge, place: plan.place, slew: plan.slew, index: plan.index, state, compared });
        }
    }
    Ok(outcome)
}

/// A figure in ps or mV
pub fn show(figure: &str, value: f64) -> String {
    match figure {
        "delay" | "slew" => format!("{:.2} ps", value * 1e12),
        _ => format!("{:.1} mV", value * 1e3),
    }
}

/// The report: one line a compared figure
pub fn csv(outcomes: &[ArcOutcome]) -> String {
    let mut out = String::from("cell,arc,edge,place,slew_ns,load_pf,state,figure,unit,model,transistor,error,limit,verdict\n");
    for o in outcomes {
        for r in &o.rows {
            let c = &r.compared;
            let (unit, scale) = if matches!(c.figure, "delay" | "slew") { ("ps", 1e12) } else { ("mV", 1e3) };
            let _ = writeln!(
                out,
                "{},{},{},{},{:.6},{:.8},{},{},{},{:.4},{:.4},{:.4},{:.4},{}",
                o.cell,
                o.arc,
                r.edge.name(),
                r.place.name(),
                r.slew * 1e9,
                r.index * 1e12,
                r.state,
                c.figure,
                unit,
                c.model * scale,
                c.transistor * scale,
                c.error * scale,
                c.limit * scale,
                if c.passes() { "pass" } else { "fail" }
            );
        }
        for reason in &o.failures {
            let _ = writeln!(out, "{},{},,,,,,,,,,,,fail: {}", o.cell, o.arc, reason.replace(',', ";"));
        }
    }
    out
}

/// One summary line a cell: arcs and points played, the worst delay and slew error as a share of the
/// transistor's value and the worst voltage error, each with its arc, edge and place, and the failed arcs
pub fn summary(outcomes: &[ArcOutcome]) -> String {
    let mut cells: Vec<&str> = outcomes.iter().map(|o| o.cell.as_str()).collect();
    cells.dedup();
    let mut out = String::new();
    for cell in cells {
        let mine: Vec<&ArcOutcome> = outcomes.iter().filter(|o| o.cell == cell).collect();
        let mut worst: BTreeMap<&str, (f64, String)> = BTreeMap::new();
        let mut places = 0;
        for o in &mine {
            for r in &o.rows {
                if r.compared.figure == "delay" {
                    places += 1;
                }
                let c = &r.compared;
                let (group, size) = match c.figure {
                    "delay" | "slew" => (c.figure, (c.error / c.transistor).abs()),
                    _ => ("voltage", c.error.abs()),
                };
                let text = match group {
                    "voltage" => format!("{:.2} mV ({} {} {} {} {})", size * 1e3, c.figure, o.arc, r.edge.name(), r.place.name(), show(c.figure, c.transistor)),
                    _ => format!("{:.2}% ({} {} {}, {} against {})", size * 100.0, o.arc, r.edge.name(), r.place.name(), show(c.figure, c.model), show(c.figure, c.transistor)),
                };
                if worst.get(group).is_none_or(|w| size > w.0) {
                    worst.insert(group, (size, text));
                }
            }
        }
        let failed: Vec<String> = mine.iter().filter(|o| !o.passes()).map(|o| o.arc.clone()).collect();
        let get = |g: &str| worst.get(g).map(|w| w.1.clone()).unwrap_or_else(|| "none".into());
        let _ = writeln!(
            out,
            "{cell}: {} arcs, {places} edges played; worst delay {}; worst slew {}; worst voltage {}; failed: {}",
            mine.len(),
            get("delay"),
            get("slew"),
            get("voltage"),
            if failed.is_empty() { "none".to_string() } else { failed.join(", ") }
        );
    }
    out
}

/// The arcs of a read sidecar that fail to read, as outcomes
pub fn unread(arcs: &[ReadArc]) -> Vec<ArcOutcome> {
    arcs.iter()
        .filter_map(|a| a.sets.as_ref().err().map(|e| ArcOutcome { cell: a.cell.clone(), arc: a.key(), when: a.when.clone(), rows: Vec::new(), failures: vec![format!("the sidecar arc does not read: {e}")] }))
        .collect()
}

/// The pending key of an arc that fails playback, which signoff/pending must name exactly
pub fn pending_key(cell: &str, corner: &str, arc: &str) -> String {
    format!("arc:{cell}/{corner}/{arc}/playback")
}

/// Runs the planned jobs and evaluates them; an error of the transistor side fails the run
pub fn run_plans(plans: Vec<ArcPlan>, workers: usize, header: &KitHeader, vdd: f64) -> Result<Vec<ArcOutcome>> {
    let mut outcomes = Vec::new();
    let mut jobs = Vec::new();
    let mut pending = Vec::new();
    for plan in plans {
        match plan.job {
            Ok((job, edges)) => {
                jobs.push(job);
                pending.push((plan.cell, plan.arc, plan.when, edges));
            }
            Err(reason) => outcomes.push(ArcOutcome { cell: plan.cell, arc: plan.arc, when: plan.when, rows: Vec::new(), failures: vec![reason] }),
        }
    }
    let results = spice::run_all(&jobs, workers)?;
    let mut errors = Vec::new();
    for ((job, result), (cell, arc, when, edges)) in jobs.iter().zip(results).zip(pending) {
        let evaluated = result.and_then(|r| {
            let log = std::fs::read_to_string(job.dir.join("ngspice.log")).with_context(|| format!("no log in {}", job.dir.display()))?;
            for (id, verdict) in &r.points {
                if let Err(reason) = verdict {
                    bail!("{cell} {arc}: point {id} failed: {reason}");
                }
            }
            evaluate(&cell, &arc, when.clone(), &edges, &log, header, vdd)
        });
        match evaluated {
            Ok(o) => outcomes.push(o),
            Err(e) => errors.push(format!("{:#}", e)),
        }
    }
    if !errors.is_empty() {
        bail!("playback runs failed:\n{}", errors.join("\n"));
    }
    outcomes.sort_by(|a, b| (&a.cell, &a.arc).cmp(&(&b.cell, &b.arc)));
    Ok(outcomes)
}

/// A three-state output's own capacitance (the mean of rise and fall, as its index adds it), else zero
pub fn own_capacitance(model: &CellModel, output: &str) -> Result<f64> {
    let found = model.outputs.iter().find(|o| o.name == output).with_context(|| format!("{} has no output {}", model.name, output))?;
    Ok(match (found.three_state.as_ref(), found.capacitance) {
        (Some(_), Some((rise, fall))) => 0.5 * (rise + fall),
        (Some(_), None) => bail!("{} {}: a three-state output without its own capacitance", model.name, output),
        (None, _) => 0.0,
    })
}

/// Plans every arc of the read sidecar of the given cells. An arc that cannot be played fails with its
/// reason and the others are planned: one whose waveforms do not read, one that the results lack, one
/// that cannot be planned, and one that misses an edge's waveforms when no committed voltage miss
/// (`voltage_misses`, as (cell, table)) takes that edge out. A three_state_disable arc has none to play.
pub fn plan_all(settings: &Settings, config: &Config, header: &KitHeader, setups: &[CellSetup], models: &[CellModel], arcs: &[ReadArc], voltage_misses: &[(String, String)]) -> Result<Vec<ArcPlan>> {
    let mut left_out = Vec::new();
    for (cell, table) in voltage_misses {
        let (arc, edge) = crate::sidecar::table_edge(table)?;
        left_out.push((cell.as_str(), arc, edge));
    }
    let mut plans = Vec::new();
    for read in arcs {
        let key = read.key();
        let failed = |reason: String| ArcPlan { cell: read.cell.clone(), arc: read.key(), when: read.when.clone(), job: Err(reason) };
        let Ok(sets) = &read.sets else { continue };
        if read.timing_type == "three_state_disable" {
            if !sets.is_empty() {
                plans.push(failed("a three_state_disable arc holds waveforms".into()));
            }
            continue;
        }
        let missing: Vec<&str> = [Edge::Rise, Edge::Fall]
            .into_iter()
            .filter(|e| !sets.iter().any(|s| s.edge == *e) && !left_out.contains(&(read.cell.as_str(), key.as_str(), *e)))
            .map(|e| e.name())
            .collect();
        if !missing.is_empty() {
            plans.push(failed(format!("its {} waveforms are missing from the sidecar, and no committed voltage miss takes them out", missing.join(" and "))));
            continue;
        }
        if sets.is_empty() {
            continue;
        }
        let k = models.iter().position(|m| m.name == read.cell).with_context(|| format!("no results of {}, a cell of the sidecar", read.cell))?;
        let (model, setup) = (&models[k], &setups[k]);
        let Some(a) = model.arcs.iter().position(|x| x.key() == key && x.when == read.when) else {
            plans.push(failed("the results hold no such arc".into()));
            continue;
        };
        let planned = own_capacitance(model, &read.output)
            .and_then(|own| Ok((own, places(&sets[0].slews, &sets[0].loads)?)))
            .and_then(|(own, at)| plan_arc(settings, config, header, setup, model, a, sets, own, &at));
        let job = match planned {
            Ok(job) => job,
            Err(e) => Err(format!("it cannot be planned: {:#}", e)),
        };
        plans.push(ArcPlan { cell: read.cell.clone(), arc: key, when: read.when.clone(), job });
    }
    Ok(plans)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::OutputModel;
    use crate::sidecar::{Point, FRACTIONS};

    const PS: f64 = 1e-12;
    const VDD: f64 = 1.8;

    fn header() -> KitHeader {
        crate::kit::read_header(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }

    fn figures_of(delay: f64, slew: f64, start: f64, lowest: f64, highest: f64) -> Figures {
        Figures { delay, slew, start, lowest, highest }
    }

    fn verdict(model: Figures, transistor: Figures, edge: Edge, figure: &str) -> bool {
        compare(&model, &transistor, edge, VDD).into_iter().find(|c| c.figure == figure).unwrap().passes()
    }

    #[test]
    fn each_bound_just_inside_and_just_past_its_limit() {
        let base = figures_of(100.0 * PS, 100.0 * PS, 1.8, -0.3, 2.2);

        // 5% of 100 ps is 5 ps, above the 2 ps floor, in both directions
        for (figure, set) in [("delay", 0usize), ("slew", 1)] {
            for (offset, passes) in [(4.99, true), (5.01, false), (-4.99, true), (-5.01, false)] {
                let mut model = base;
                if set == 0 { model.delay += offset * PS } else { model.slew += offset * PS }
                assert_eq!(verdict(model, base, Edge::Fall, figure), passes, "{figure} {offset} ps");
            }
        }

        // 5% of 20 ps is 1 ps, so the 2 ps floor holds
        let short = figures_of(20.0 * PS, 20.0 * PS, 1.8, 0.0, 1.8);
        for (offset, passes) in [(1.99, true), (2.01, false)] {
            let mut model = short;
            model.delay += offset * PS;
            assert_eq!(verdict(model, short, Edge::Fall, "delay"), passes, "{offset} ps at 20 ps");
        }

        // lowest at -300 mV: 10% of the excursion is 30 mV, above the 10 mV floor
        for (offset, passes) in [(29.9, true), (30.1, false), (-29.9, true), (-30.1, false)] {
            let mut model = base;
            model.lowest += offset * 1e-3;
            assert_eq!(verdict(model, base, Edge::Rise, "lowest"), passes, "lowest {offset} mV");
        }

        // highest at 2.2 V: 10% of 400 mV is 40 mV
        for (offset, passes) in [(39.9, true), (40.1, false)] {
            let mut model = base;
            model.highest -= offset * 1e-3;
            assert_eq!(verdict(model, base, Edge::Fall, "highest"), passes, "highest {offset} mV");
        }

        // lowest at -50 mV: 5 mV is below the 10 mV floor; a start on its rail has the floor only
        let shallow = figures_of(100.0 * PS, 100.0 * PS, 0.0, -0.05, 1.8);
        for (figure, offset, passes) in [("lowest", 9.9, true), ("lowest", 10.1, false), ("start", 9.9, true), ("start", 10.1, false)] {
            let mut model = shallow;
            if figure == "lowest" { model.lowest += offset * 1e-3 } else { model.start += offset * 1e-3 }
            assert_eq!(verdict(model, shallow, Edge::Rise, figure), passes, "{figure} {offset} mV");
        }
    }

    #[test]
    fn the_floors_hold_on_both_sides_and_for_every_figure() {
        // slew at 20 ps: the 2 ps floor, below and above
        let short = figures_of(20.0 * PS, 20.0 * PS, 1.8, 0.0, 1.8);
        for (offset, passes) in [(1.99, true), (2.01, false), (-1.99, true), (-2.01, false)] {
            let mut model = short;
            model.slew += offset * PS;
            assert_eq!(verdict(model, short, Edge::Rise, "slew"), passes, "slew {offset} ps at 20 ps");
        }
        // highest at 1.85 V: 10% of 50 mV is 5 mV, so the 10 mV floor holds, both sides
        let low_bump = figures_of(100.0 * PS, 100.0 * PS, 1.8, 0.0, 1.85);
        for (offset, passes) in [(9.9, true), (10.1, false), (-9.9, true), (-10.1, false)] {
            let mut model = low_bump;
            model.highest += offset * 1e-3;
            assert_eq!(verdict(model, low_bump, Edge::Fall, "highest"), passes, "highest {offset} mV");
        }
        // a falling output's start 250 mV above VDD: its rail is the supply, 10% is 25 mV
        let bumped_start = figures_of(100.0 * PS, 100.0 * PS, 2.05, 0.0, 2.05);
        for (offset, passes) in [(24.9, true), (25.1, false), (-24.9, true), (-25.1, false)] {
            let mut model = bumped_start;
            model.start += offset * 1e-3;
            assert_eq!(verdict(model, bumped_start, Edge::Fall, "start"), passes, "start {offset} mV");
        }
        // the same start on a rising output stands on its inner side of the ground rail: floor only
        let mut model = bumped_start;
        model.start += 24.9e-3;
        assert!(!verdict(model, bumped_start, Edge::Rise, "start"));
    }

    // A plan whose record is the falling ramp, or for a rising edge a record that starts at 0 V and
    // runs from -0.1 V to 1.8 V
    fn plan(edge: Edge, model: &str, transistor: &[(usize, &str)]) -> EdgePlan {
        let mut record = ramp_points();
        if edge == Edge::Rise {
            record.edge = Edge::Rise;
            record.start.voltage = 0.0;
            record.lowest.voltage = -0.1;
        }
        EdgePlan {
            place: Place::Inner,
            edge,
            slew: 2e-11,
            index: 1e-15,
            record,
            model: model.into(),
            transistor: transistor.iter().map(|(s, n)| (*s, n.to_string())).collect(),
        }
    }

    fn log_of(names: &[(&str, [f64; 5])]) -> String {
        let mut log = String::from("egwave point 0\n");
        for (name, values) in names {
            for (figure, value) in ["delay", "slew", "start", "lowest", "highest"].iter().zip(values) {
                log += &format!("{name}_{figure} = {value:e}\n");
            }
        }
        log + "egwave done\n"
    }

    #[test]
    fn evaluation_takes_the_slowest_state_and_fails_an_arc_on_its_model_side() {
        let h = header();
        // a falling ramp from 1.8 V to 0 V, played as recorded: start 1.8 V, swing 1.8 V
        let played = [20e-12, 12e-12, 1.8, 0.0, 1.8];
        let state_0 = [19e-12, 12e-12, 1.8, 0.0, 1.8];
        let state_1 = [20.5e-12, 12.2e-12, 1.8, 0.0, 1.8];
        let log = log_of(&[("c0f", played), ("p0_fall", state_0), ("p1_fall", state_1)]);
        let plans = [plan(Edge::Fall, "c0f", &[(0, "p0_fall"), (1, "p1_fall")])];
        let o = evaluate("c", "A-Y-negative_unate", None, &plans, &log, &h, VDD).unwrap();
        assert!(o.passes(), "{:?}", o.failures);
        assert!(o.rows.iter().all(|r| r.state == 1), "the slower state 1 stands for the transistors");
        let delay = o.rows.iter().find(|r| r.compared.figure == "delay").unwrap();
        assert!((delay.compared.error + 0.5e-12).abs() < 1e-18);

        // the same in the other order of states
        let log = log_of(&[("c0f", played), ("p0_fall", state_1), ("p1_fall", state_0)]);
        let o = evaluate("c", "A-Y-negative_unate", None, &plans, &log, &h, VDD).unwrap();
        assert!(o.rows.iter().all(|r| r.state == 0));

        // the model side's measures of the first plan were never taken: that arc fails, and the next
        // plan is still evaluated
        let plans = [plan(Edge::Fall, "c0f", &[(0, "p0_fall")]), plan(Edge::Rise, "c0r", &[(0, "p0_rise")])];
        let rising = [25e-12, 14e-12, 0.0, -0.1, 1.8];
        let mut log = log_of(&[("p0_fall", state_0), ("c0r", rising), ("p0_rise", rising)]);
        log += " meas tran c0f_delay trig v(a) val=0.9 td=1e-11 rise=1 targ v(m0f) val=0.9 td=1e-11 fall=1 failed!\n";
        let o = evaluate("c", "A-Y-negative_unate", None, &plans, &log, &h, VDD).unwrap();
        assert_eq!(o.failures.len(), 1, "{:?}", o.failures);
        assert!(o.failures[0].starts_with("inner fall: the model side") && o.failures[0].contains("c0f_delay"), "{:?}", o.failures);
        assert_eq!(o.rows.len(), 5, "the rising plan's five figures");
        assert!(o.rows.iter().all(|r| r.edge == Edge::Rise));

        // a transistor-side measure that is missing is an error of the run
        let log = log_of(&[("c0f", played)]);
        let error = evaluate("c", "A-Y-negative_unate", None, &plans[..1], &log, &h, VDD).unwrap_err();
        assert!(format!("{:#}", error).contains("the transistor side"), "{:#}", error);

        // a figure past its bound fails the arc with its figure, and a played start that is not the
        // sidecar's fails it too
        let late = [30e-12, 12e-12, 1.8, 0.0, 1.8];
        let log = log_of(&[("c0f", late), ("p0_fall", state_0)]);
        let o = evaluate("c", "A-Y-negative_unate", None, &plans[..1], &log, &h, VDD).unwrap();
        assert!(o.failures.iter().any(|f| f.contains("delay 30.00 ps against 19.00 ps")), "{:?}", o.failures);
        let shifted = [19e-12, 12e-12, 1.7, 0.0, 1.8];
        let log = log_of(&[("c0f", shifted), ("p0_fall", state_0)]);
        let o = evaluate("c", "A-Y-negative_unate", None, &plans[..1], &log, &h, VDD).unwrap();
        assert!(o.failures.iter().any(|f| f.contains("played start voltage")), "{:?}", o.failures);
    }

    #[test]
    fn places_stand_inside_the_first_middle_and_last_intervals() {
        let slews = [10.0, 20.0, 40.0, 80.0, 160.0];
        let loads = [1.0, 3.0, 9.0, 27.0];
        let at = places(&slews, &loads).unwrap();
        assert_eq!(at.iter().map(|p| p.0).collect::<Vec<_>>(), Place::ALL.to_vec());
        let expected = [(13.0, 2.4), (52.0, 7.2), (104.0, 21.6)];
        for ((_, slew, load), (s, l)) in at.iter().zip(expected) {
            assert!((slew - s).abs() < 1e-9 && (load - l).abs() < 1e-9, "({slew}, {load}) against ({s}, {l})");
        }
        assert!(places(&slews[..3], &loads).is_err(), "three points leave no inner interval");
        assert!(places(&[10.0, 20.0, 20.0, 40.0], &loads).is_err());
    }

    #[test]
    fn printed_values_and_failed_measures_are_read() {
        let log = "Circuit: x\np0_rise_delay       =  1.234000e-11 targ=  5.0e-11 trig=  3.8e-11\nc0r_lowest = -2.5e-02 at= 1e-10\nNo. of Data Rows : 314\n meas tran c0r_slew trig v(m0r) val=3.6e-1 td=1e-11 rise=1 targ v(m0r) val=1.44 td=1e-11 rise=1 failed!\nsome text = words\n";
        let values = meas_values(log).unwrap();
        assert_eq!(values["p0_rise_delay"], 1.234e-11);
        assert_eq!(values["c0r_lowest"], -2.5e-2);
        assert_eq!(values.len(), 2);
        assert_eq!(failed_measures(log), vec!["c0r_slew".to_string()]);
        assert!(meas_values("a = 1\na = 2\n").is_err(), "a name printed twice must fail");
        assert!(figures(&values, "c0r", 1.0).unwrap_err().to_string().contains("c0r_delay"));
    }

    #[test]
    fn figures_take_the_derate() {
        let mut values = BTreeMap::new();
        for (name, value) in [("delay", 1e-11), ("slew", 4e-11), ("start", 0.0), ("lowest", -0.1), ("highest", 1.8)] {
            values.insert(format!("x_{name}"), value);
        }
        let f = figures(&values, "x", 0.5).unwrap();
        assert_eq!((f.delay, f.slew, f.lowest), (1e-11, 8e-11, -0.1));
    }

    fn ramp_points() -> WavePoints {
        let (start, end) = (VDD, 0.0);
        let fractions: Vec<Point> = FRACTIONS.iter().map(|f| Point { time: (10.0 + 20.0 * f) * PS, voltage: start + f * (end - start) }).collect();
        let first = Point { time: -5.0 * PS, voltage: start };
        let last = Point { time: 31.0 * PS, voltage: end };
        WavePoints { edge: Edge::Fall, start: first, fractions, lowest: last, highest: first, settled: last }
    }

    #[test]
    fn a_pwl_starts_on_the_window_start_and_stays_inside_its_window() {
        let text = pwl(&ramp_points(), WINDOW_START, 5.0 * PS, 100.0 * PS).unwrap();
        let pairs: Vec<&str> = text.split(' ').collect();
        assert_eq!(pairs.len(), 2 * 15);
        assert_eq!((pairs[0], pairs[1]), ("{t0}", "1.800000000000e0"));
        // the 2% point: 10.4 ps after the crossing, which lies 5 ps into the window
        assert_eq!(pairs[2], "{t0+1.540000000000e-11}");
        assert!(pairs.windows(2).step_by(2).all(|p| p[0].starts_with("{t0")));

        // the last point 36 ps into the window: a window of 36 ps is too short
        assert!(pwl(&ramp_points(), WINDOW_START, 5.0 * PS, 36.0 * PS).is_err());
        assert!(pwl(&ramp_points(), WINDOW_START, 5.0 * PS, 36.1 * PS).is_ok());

        // a start point that does not stand at the start of the window
        let error = pwl(&ramp_points(), WINDOW_START, 6.0 * PS, 100.0 * PS).unwrap_err().to_string();
        assert!(error.contains("not at the start of the window"), "{error}");
    }

    #[test]
    fn a_ramp_crosses_its_threshold_by_its_edge() {
        let mut h = header();
        h.input_threshold_pct_rise = 40.0;
        h.input_threshold_pct_fall = 30.0;
        assert!((ramp_crossing(1e-11, 1e-10, Edge::Rise, &h) - 5e-11).abs() < 1e-24);
        // falling: 30% of VDD is reached 70% of the way down
        assert!((ramp_crossing(1e-11, 1e-10, Edge::Fall, &h) - 8e-11).abs() < 1e-24);
    }

    #[test]
    fn a_played_waveform_that_is_not_the_sidecars_fails() {
        let record = ramp_points();
        let played = figures_of(20.0 * PS, 12.0 * PS, VDD, 0.0, VDD);
        assert!(against_record(&played, &record).is_none());
        let off = figures_of(20.0 * PS, 12.0 * PS, VDD - 1.1e-3, 0.0, VDD);
        assert!(against_record(&off, &record).unwrap().contains("start voltage"));
        let near = figures_of(20.0 * PS, 12.0 * PS, VDD - 0.9e-3, 0.0, VDD);
        assert!(against_record(&near, &record).is_none());
        let wide = figures_of(20.0 * PS, 12.0 * PS, VDD, -1.1e-3, VDD);
        assert!(against_record(&wide, &record).unwrap().contains("swing"));
    }

    fn outcome(arc: &str, delay_error: f64, lowest_error: f64) -> ArcOutcome {
        let row = |figure: &'static str, model: f64, transistor: f64| Row {
            edge: Edge::Fall,
            place: Place::Inner,
            slew: 2e-11,
            index: 1e-15,
            state: 0,
            compared: Compared { figure, model, transistor, error: model - transistor, limit: 1.0 },
        };
        ArcOutcome {
            cell: "sky130_fd_sc_hd__nand2_1".into(),
            arc: arc.into(),
            when: None,
            rows: vec![row("delay", 100e-12 + delay_error, 100e-12), row("lowest", -0.1 + lowest_error, -0.1)],
            failures: Vec::new(),
        }
    }

    #[test]
    fn the_summary_takes_the_worst_in_either_order() {
        for swap in [false, true] {
            let (a, b) = (outcome("A-Y-negative_unate", 3e-12, 1e-3), outcome("B-Y-negative_unate", -1e-12, -4e-3));
            let list = if swap { vec![b, a] } else { vec![a, b] };
            let text = summary(&list);
            assert!(text.contains("worst delay 3.00% (A-Y-negative_unate"), "{text}");
            assert!(text.contains("worst voltage 4.00 mV (lowest B-Y-negative_unate"), "{text}");
            assert!(text.contains("failed: none"), "{text}");
        }
        let mut failed = outcome("A-Y-negative_unate", 0.0, 0.0);
        failed.failures.push("inner fall: delay".into());
        assert!(summary(&[failed.clone()]).contains("failed: A-Y-negative_unate"));
        let table = csv(&[failed]);
        assert_eq!(table.lines().count(), 4);
        assert!(table.lines().nth(3).unwrap().ends_with("fail: inner fall: delay"), "{table}");
        assert!(table.lines().nth(1).unwrap().starts_with("sky130_fd_sc_hd__nand2_1,A-Y-negative_unate,fall,inner,0.020000,0.00100000,0,delay,ps,100.0000,100.0000,0.0000,"));
    }

    #[test]
    fn meas_lines_measure_the_named_edges() {
        let lines = meas_lines("c0f", "m0f", "a", (1e-11, 3e-10), Edge::Rise, Edge::Fall, &header(), VDD);
        assert_eq!(lines.len(), 5);
        assert!(lines[0].starts_with("meas tran c0f_delay trig v(a) val=9.000000000000e-1 td=1.000000000000e-11 rise=1 targ v(m0f) val=9.000000000000e-1 td=1.000000000000e-11 fall=1"), "{}", lines[0]);
        // a falling output's slew runs from its upper threshold to its lower one
        assert!(lines[1].contains("trig v(m0f) val=1.440000000000e0") && lines[1].contains("targ v(m0f) val=3.600000000000e-1"), "{}", lines[1]);
        assert!(lines[3].contains("min v(m0f) from=1.000000000000e-11 to=3.000000000000e-10"));
        assert!(lines[4].contains("max v(m0f)"));
    }

    #[test]
    fn each_transient_carries_its_measures_and_the_checks_of_its_window() {
        let circuit = ArcDeck {
            cell: "sky130_fd_sc_hd__nand2_1".into(),
            corner: "tt_025C_1v80".into(),
            job: "playback_A-Y-negative_unate".into(),
            models: "models.lib".into(),
            section: "tt".into(),
            netlist: "cell.spice".into(),
            temp: 25.0,
            vdd: VDD,
            t0: deck::number(1e-11),
            inputs: vec!["A".into(), "B".into()],
            outputs: vec!["Y".into()],
            three_state: Vec::new(),
            supplies: vec![deck::Supply { pin: "VPWR".into(), level: "{vdd}".into() }],
            ports: vec!["A".into(), "B".into(), "VGND".into(), "VNB".into(), "VPB".into(), "VPWR".into(), "Y".into()],
            points: Vec::new(),
            session: false,
        };
        let transient = |lo: &str, hi: &str, measure: &str, check: Option<(usize, &str)>| PlayTransient {
            params: vec![("lo_A".into(), lo.into()), ("hi_A".into(), hi.into())],
            stop: deck::number(5e-10),
            measures: vec![measure.into()],
            checks: check.map(|(id, line)| Check { id, measures: vec![line.into()] }).into_iter().collect(),
        };
        let plays = vec![PlayPoint {
            id: 100,
            step: deck::number(1e-12),
            transients: vec![transient("0", "1.8", "meas tran p100_fall_delay", Some((10_010, "meas tran c1f_delay"))), transient("1.8", "0", "meas tran p100_rise_delay", Some((10_011, "meas tran c1r_delay")))],
        }];
        let sources = vec![Source { name: "m1f".into(), pwl: "{t0} 1.8 {t0+1e-10} 0".into(), load: deck::number(1e-15) }];
        let context = PlaybackDeck { circuit, sources, plays };
        let text = deck::render(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("decks"), "playback.sp", &context).unwrap();

        // marker, levels, transient, its measures, then its window's check, in that order for each window
        let order = [
            "echo \"egwave point 100\"",
            "alterparam lo_a=0",
            "tran 1.000000000000e-12 5.000000000000e-10",
            "meas tran p100_fall_delay",
            "echo \"egwave point 10010\"",
            "meas tran c1f_delay",
            "destroy all",
            "echo \"egwave point 100\"",
            "alterparam lo_a=1.8",
            "tran 1.000000000000e-12 5.000000000000e-10",
            "meas tran p100_rise_delay",
            "echo \"egwave point 10011\"",
            "meas tran c1r_delay",
            "destroy all",
            "echo \"egwave done\"",
        ];
        let mut at = 0;
        for line in order {
            let found = text[at..].find(line).unwrap_or_else(|| panic!("{line:?} is missing after byte {at}:\n{text}"));
            at += found + line.len();
        }
        assert_eq!(text.matches("tran 1.000000000000e-12").count(), 2);
        assert!(text.contains("vmodel_m1f m1f 0 pwl({t0} 1.8 {t0+1e-10} 0)"));
    }

    fn output(three_state: Option<&str>, capacitance: Option<(f64, f64)>) -> OutputModel {
        OutputModel { name: "Z".into(), function: "A".into(), three_state: three_state.map(str::to_string), capacitance, max_capacitance: 1e-13, max_capacitance_arc: "A".into() }
    }

    fn cell_of(outputs: Vec<OutputModel>) -> CellModel {
        CellModel { name: "sky130_fd_sc_hd__ebufn_4".into(), area: 1.0, inputs: Vec::new(), outputs, arcs: Vec::new(), points: Vec::new() }
    }

    #[test]
    fn own_capacitance_is_the_mean_on_a_three_state_output_only() {
        let own = own_capacitance(&cell_of(vec![output(Some("TE_B"), Some((4e-15, 2e-15)))]), "Z").unwrap();
        assert!((own - 3e-15).abs() < 1e-27, "{own:e}");
        let reversed = own_capacitance(&cell_of(vec![output(Some("TE_B"), Some((2e-15, 4e-15)))]), "Z").unwrap();
        assert!((reversed - 3e-15).abs() < 1e-27, "{reversed:e}");

        // a plain output adds nothing, with or without a capacitance
        assert_eq!(own_capacitance(&cell_of(vec![output(None, None)]), "Z").unwrap(), 0.0);
        assert_eq!(own_capacitance(&cell_of(vec![output(None, Some((4e-15, 2e-15)))]), "Z").unwrap(), 0.0);

        // a three-state output without its capacitance, and an output that the cell lacks
        let error = own_capacitance(&cell_of(vec![output(Some("TE_B"), None)]), "Z").unwrap_err().to_string();
        assert!(error.contains("without its own capacitance"), "{error}");
        assert!(own_capacitance(&cell_of(vec![output(None, None)]), "Y").is_err());
    }

    #[test]
    fn meas_lines_take_each_edges_own_thresholds() {
        let mut h = header();
        h.input_threshold_pct_rise = 40.0;
        h.input_threshold_pct_fall = 60.0;
        h.output_threshold_pct_rise = 30.0;
        h.output_threshold_pct_fall = 70.0;
        h.slew_lower_threshold_pct_rise = 10.0;
        h.slew_upper_threshold_pct_rise = 80.0;
        h.slew_lower_threshold_pct_fall = 20.0;
        h.slew_upper_threshold_pct_fall = 90.0;

        // hand levels at 1.8 V: input 0.72 V rising and 1.08 V falling, output 0.54 V and 1.26 V, slew
        // 0.18 V to 1.44 V rising and 1.62 V to 0.36 V falling
        let td = "td=1.000000000000e-11";
        let cases = [
            (Edge::Rise, Edge::Fall, "7.200000000000e-1", "rise", "1.260000000000e0", "fall", "1.620000000000e0", "3.600000000000e-1"),
            (Edge::Fall, Edge::Rise, "1.080000000000e0", "fall", "5.400000000000e-1", "rise", "1.800000000000e-1", "1.440000000000e0"),
            (Edge::Rise, Edge::Rise, "7.200000000000e-1", "rise", "5.400000000000e-1", "rise", "1.800000000000e-1", "1.440000000000e0"),
            (Edge::Fall, Edge::Fall, "1.080000000000e0", "fall", "1.260000000000e0", "fall", "1.620000000000e0", "3.600000000000e-1"),
        ];
        for (input, out, trigger, i, target, o, first, second) in cases {
            let lines = meas_lines("c0", "m0", "a", (1e-11, 3e-10), input, out, &h, VDD);
            assert_eq!(lines[0], format!("meas tran c0_delay trig v(a) val={trigger} {td} {i}=1 targ v(m0) val={target} {td} {o}=1"), "{input} in, {out} out");
            assert_eq!(lines[1], format!("meas tran c0_slew trig v(m0) val={first} {td} {o}=1 targ v(m0) val={second} {td} {o}=1"), "{input} in, {out} out");
        }
    }

    // A rising or falling ramp on the grid's slew, whose start stands on the input's crossing of the
    // deck's ramp at that slew
    fn ramp_wave(edge: Edge, slew: f64, h: &KitHeader) -> WavePoints {
        let (_, full) = flow::ramp(h, slew);
        let crossing = ramp_crossing(0.0, full, Edge::Rise, h);
        let (from, to) = if edge == Edge::Rise { (0.0, VDD) } else { (VDD, 0.0) };
        let start = Point { time: -crossing, voltage: from };
        let fractions = FRACTIONS.iter().enumerate().map(|(k, f)| Point { time: (k as f64 + 1.0) * PS, voltage: from + f * (to - from) }).collect();
        let settled = Point { time: 20.0 * PS, voltage: to };
        let (lowest, highest) = if edge == Edge::Rise { (start, settled) } else { (settled, start) };
        WavePoints { edge, start, fractions, lowest, highest, settled }
    }

    // The tran lines of a planned arc whose two side states hold (hold, step) each at every grid point
    fn planned_trans(holds: [(f64, f64); 2]) -> Vec<String> {
        use crate::model::{ArcModel, EdgeMeasure, Measure, PointMeasure, PointRecord, Quantity, TableGroup, TableModel, Variable};
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(root).unwrap();
        let h = header();
        let settings = Settings { root: root.to_path_buf(), pdk_root: "pdk".into(), corner: "tt_025C_1v80".into(), cells: Vec::new(), workers: 1, extraction: crate::extract::Extraction::C };
        let cell = config.cells.cell("mux2i_1").unwrap().clone();
        let arcs = crate::arcs::enumerate(&cell).unwrap();
        let a = arcs.iter().position(|x| x.related_pin == "A0").unwrap();
        assert_eq!(arcs[a].states.len(), 2, "{:?}", arcs[a].states);
        let ports = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
        let setup = CellSetup { cell, arcs: arcs.clone(), netlist: String::new(), ports, dir: "runs".into() };

        // Model on a 2 x 2 grid, every state at every entry
        let (slews, loads) = (vec![1e-11, 1e-10], vec![1e-15, 1e-14]);
        let table = TableModel {
            variable_1: Variable::InputNetTransition,
            variable_2: Some(Variable::TotalOutputNetCapacitance),
            unit: Quantity::Time,
            table: crate::table::Table2::new(slews.clone(), loads.clone(), vec![vec![1e-11; 2]; 2]).unwrap(),
        };
        let arc_models = arcs
            .iter()
            .map(|x| ArcModel {
                related_pin: x.related_pin.clone(),
                output: x.output.clone(),
                sense: x.sense,
                timing_type: x.timing_type,
                states: vec!["first".into(), "second".into()],
                when: None,
                tables: vec![(TableGroup::CellRise, table.clone())],
                slowest_rise: Vec::new(),
                slowest_fall: Vec::new(),
                full_grid_states: (0..x.states.len()).collect(),
                receiver: Vec::new(),
            })
            .collect();
        let edge = EdgeMeasure::timing("rise", 0.0, 0.0);
        let mut points = Vec::new();
        for (state, (hold, step)) in holds.into_iter().enumerate() {
            for (i, j) in [(0, 0), (0, 1), (1, 0), (1, 1)] {
                let spec = PointSpec { kind: PointKind::Edges, id: points.len(), arc: a, state, slew: slews[i], load: loads[j], hold, step, entry: Some((i, j)) };
                points.push(PointRecord { spec, job: "grid_000".into(), measure: Measure::Edges(PointMeasure { input_rise: edge.clone(), input_fall: edge.clone() }) });
            }
        }
        let model = CellModel { name: setup.cell.name.clone(), area: 1.0, inputs: Vec::new(), outputs: Vec::new(), arcs: arc_models, points };

        let sets: Vec<WaveSet> = [Edge::Rise, Edge::Fall]
            .into_iter()
            .map(|e| WaveSet { edge: e, slews: slews.clone(), loads: loads.clone(), waves: slews.iter().map(|&s| vec![ramp_wave(e, s, &h); 2]).collect(), own_capacitance: None })
            .collect();
        let at = [(Place::Inner, 3e-11, 4e-15)];
        let (job, plans) = plan_arc(&settings, &config, &h, &setup, &model, a, &sets, 0.0, &at).unwrap().unwrap();
        assert_eq!(plans.len(), 2);
        job.deck.lines().filter(|l| l.starts_with("tran ")).map(str::to_string).collect()
    }

    #[test]
    fn a_playback_place_takes_the_longest_hold_and_shortest_step_of_its_states() {
        // ramp of 3e-11 s at 20% to 80%: 5e-11 s from rail to rail, after the deck's start at 1e-11 s
        let expected = format!("tran {step} {} 0 {step}", deck::number(1e-11 + 5e-11 + 2e-9), step = deck::number(5e-13));
        for holds in [[(2e-9, 1e-12), (1e-9, 5e-13)], [(1e-9, 5e-13), (2e-9, 1e-12)]] {
            let trans = planned_trans(holds);
            assert_eq!(trans.len(), 4, "two states, two windows each");
            assert!(trans.iter().all(|t| *t == expected), "{holds:?}: {trans:?} against {expected}");
        }
    }

    #[test]
    fn a_pending_key_names_cell_corner_and_arc() {
        assert_eq!(pending_key("sky130_fd_sc_hd__ebufn_4", "tt_025C_1v80", "A-Z-positive_unate"), "arc:sky130_fd_sc_hd__ebufn_4/tt_025C_1v80/A-Z-positive_unate/playback");
    }
}
