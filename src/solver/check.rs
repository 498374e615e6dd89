// ---------------------------------------------------------------------------
// check.rs  solver cases against the extracted cell in ngspice
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write;

use anyhow::{bail, ensure, Context, Result};
use serde::Serialize;

use super::cases::Case;
use super::Thresholds;
use crate::arcs::TimingType;
use crate::config::Config;
use crate::deck::{self, ArcDeck};
use crate::flow::{self, CellSetup, Settings};
use crate::kit::KitHeader;
use crate::measure::{self, Edge, Waveform};
use crate::model::{CellModel, PointKind, TableGroup};
use crate::spice::Job;

/// The specification's bound on far-end delay and slew: 5% of ngspice's value or 2 ps, the larger
pub const RELATIVE: f64 = 0.05;
pub const FLOOR: f64 = 2e-12;

/// Extra hold after the grid's hold for the nets' own delay, in Elmore delays of the slowest receiver
const ELMORE_HOLDS: f64 = 5.0;

pub fn limit(reference: f64) -> f64 {
    (RELATIVE * reference.abs()).max(FLOOR)
}

pub fn within(value: f64, reference: f64) -> bool {
    (value - reference).abs() <= limit(reference)
}

/// Far-end delay (from the input's threshold crossing) and slew (s)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub delay: f64,
    pub slew: f64,
}

/// One receiver of one case: ngspice, the solver and the NLDM lookup with the wire's Elmore delay
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub case: String,
    pub cell: String,
    pub arc: String,
    pub edge: Edge,
    pub slew: f64,
    pub net: String,
    pub pin: String,
    /// wire and receivers (F), the external load
    pub total: f64,
    pub spice: Figures,
    pub solver: Figures,
    pub nldm: Figures,
}

impl Row {
    pub fn passes(&self) -> bool {
        within(self.solver.delay, self.spice.delay) && within(self.solver.slew, self.spice.slew)
    }
}

#[derive(Clone, Debug, Serialize)]
struct SolverDeck {
    #[serde(flatten)]
    circuit: ArcDeck,
    net: String,
    elements: Vec<String>,
}

/// The ngspice run of one case and what its waveform file holds
#[derive(Clone, Debug)]
pub struct Plan {
    pub job: Job,
    file: String,
    from: f64,
    related: String,
    input: Edge,
    edge: Edge,
    /// (receiving pin, its vector)
    nodes: Vec<(String, String)>,
}

/// The side state of the table entry nearest the case, in the logarithm of both axes, for its edge
fn slowest_state(model: &CellModel, a: usize, edge: Edge, slew: f64, index: f64) -> Result<usize> {
    let arc = &model.arcs[a];
    let table = &arc.tables.first().context("an arc without tables")?.1.table;
    let nearest = |axis: &[f64], x: f64| (0..axis.len()).min_by(|&p, &q| (axis[p].ln() - x.ln()).abs().total_cmp(&(axis[q].ln() - x.ln()).abs())).unwrap();
    let (i, j) = (nearest(&table.index_1, slew), nearest(&table.index_2, index));
    let slowest = if edge == Edge::Rise { &arc.slowest_rise } else { &arc.slowest_fall };
    slowest.get(i).and_then(|row| row.get(j)).copied().with_context(|| format!("{} has no slowest {} state at entry ({i}, {j})", arc.key(), edge.name()))
}

/// The arc of a case among the characterised ones
pub fn arc_of(model: &CellModel, case: &Case) -> Result<usize> {
    model.arcs.iter().position(|a| a.key() == case.arc).with_context(|| format!("{} has no arc {}", model.name, case.arc))
}

/// The ngspice job of one case: the extracted cell at the slowest side state of the nearest table entry,
/// its related pin driven by the characterisation's ramp from the operating point, its output into the
/// case's net and receiver capacitors
#[allow(clippy::too_many_arguments)]
pub fn plan(settings: &Settings, config: &Config, header: &KitHeader, setup: &CellSetup, model: &CellModel, case: &Case, own: f64) -> Result<Plan> {
    let corner = config.corner(&settings.corner)?;
    let a = arc_of(model, case)?;
    let arc = &setup.arcs[a];
    ensure!(arc.key() == model.arcs[a].key(), "{}: arc {a} of the setup is {} in the results", model.name, model.arcs[a].key());
    let kind = match arc.timing_type {
        TimingType::Combinational => PointKind::Edges,
        TimingType::ThreeStateEnable => PointKind::Enable,
        TimingType::ThreeStateDisable => bail!("a three_state_disable arc has no waveform for the solver"),
    };
    let index = case.total_capacitance() + own;
    let state = slowest_state(model, a, case.edge, case.slew, index)?;
    let mut point = flow::point_between(model, a, state, kind, 0, case.slew, index, 0.0)?;
    let elmore = case.net.elmore(case.driver(), &case.receivers)?.values().fold(0.0, |m: f64, d| m.max(*d));
    point.hold += ELMORE_HOLDS * elmore;
    let (_, window, input) = flow::recorded_edges(arc.timing_type, arc.sense, kind, arc.states[state].driven)?
        .into_iter()
        .find(|e| e.0 == case.edge)
        .with_context(|| format!("side state {} of {} gives no {} output", arc.states[state].label(), arc.key(), case.edge.name()))?;

    // Net nodes: the driver on the output port, the others numbered in tree order
    let nodes = case.net.tree_nodes(case.driver())?;
    let spice_node: BTreeMap<&str, String> = nodes.iter().enumerate().map(|(k, n)| (n.as_str(), if k == 0 { arc.output.to_ascii_lowercase() } else { format!("sn{k}") })).collect();
    let mut elements = Vec::new();
    for (k, (x, y, ohms)) in case.net.resistors.iter().enumerate() {
        elements.push(format!("rs{k} {} {} {}", spice_node[x.as_str()], spice_node[y.as_str()], deck::number(*ohms)));
    }
    for (k, (node, farads)) in case.net.capacitors.iter().enumerate() {
        elements.push(format!("cw{k} {} 0 {}", spice_node[node.as_str()], deck::number(*farads)));
    }
    for (k, (pin, farads)) in case.receivers.iter().enumerate() {
        elements.push(format!("cr{k} {} 0 {}", spice_node[pin.as_str()], deck::number(*farads)));
    }

    // One transient, of the case's window, writing the input and every receiver
    let light = config.grid.load_first_pf * 1e-12;
    let mut deck_point = flow::deck_points(corner, setup, header, std::slice::from_ref(&point), light)?.remove(0);
    let transient = deck_point.transients.get(window).cloned().with_context(|| format!("no transient for window {window}"))?;
    deck_point.transients = vec![transient.clone()];
    let related = format!("v({})", arc.related_pin.to_ascii_lowercase());
    let receiving: Vec<(String, String)> = case.net.pins[1..].iter().map(|p| (p.clone(), format!("v({})", spice_node[p.as_str()]))).collect();
    deck_point.vectors = std::iter::once(related.clone()).chain(receiving.iter().map(|(_, v)| v.clone())).collect();

    let label = format!("solver_{}", case.name);
    let context = SolverDeck { circuit: flow::deck_context(settings, corner, config, setup, &label, vec![deck_point], false), net: case.net.name.clone(), elements };
    let text = deck::render(&settings.root.join("decks"), "solver.sp", &context)?;
    let job = Job { dir: setup.dir.join(&label), label: format!("{} {}", setup.cell.short_name(), label), deck: text, netlist: setup.netlist.clone(), points: vec![point.id] };
    Ok(Plan { job, file: transient.file, from: flow::window(header, &point).0, related, input, edge: case.edge, nodes: receiving })
}

/// Far-end delay and slew at each receiving pin from the waveform file of a finished job
pub fn measure_plan(plan: &Plan, header: &KitHeader, vdd: f64) -> Result<Vec<(String, Figures)>> {
    let path = plan.job.dir.join(&plan.file);
    let wave = Waveform::read(&path)?;
    let threshold = match plan.input {
        Edge::Rise => header.input_threshold_pct_rise,
        Edge::Fall => header.input_threshold_pct_fall,
    } / 100.0;
    let input = wave.column(&plan.related)?;
    let reference = measure::crossing(&wave.time, input, threshold * vdd, plan.input, plan.from).with_context(|| format!("{}: the input makes no {} threshold crossing", path.display(), plan.input))?;
    let thresholds = Thresholds::output(header, plan.edge, vdd);
    plan.nodes
        .iter()
        .map(|(pin, vector)| {
            let (t50, slew) = thresholds.measure(&wave.time, wave.column(vector)?, plan.edge, plan.from).with_context(|| format!("{}: receiver {pin}", path.display()))?;
            Ok((pin.clone(), Figures { delay: t50 - reference, slew }))
        })
        .collect()
}

/// OpenSTA's simplest answer: the arc's delay and transition tables at the slew and the net's total
/// capacitance (with a three-state output's own `own`, which its index holds), and the wire's Elmore delay
/// to each receiving pin on top of the delay
pub fn nldm(model: &CellModel, case: &Case, own: f64) -> Result<Vec<(String, Figures)>> {
    let arc = &model.arcs[arc_of(model, case)?];
    let (delay, transition) = match case.edge {
        Edge::Rise => (TableGroup::CellRise, TableGroup::RiseTransition),
        Edge::Fall => (TableGroup::CellFall, TableGroup::FallTransition),
    };
    let index = case.total_capacitance() + own;
    let delay = arc.table(delay).with_context(|| format!("{} has no {}", arc.key(), delay.liberty()))?.table.lookup(case.slew, index);
    let slew = arc.table(transition).with_context(|| format!("{} has no {}", arc.key(), transition.liberty()))?.table.lookup(case.slew, index);
    let elmore = case.net.elmore(case.driver(), &case.receivers)?;
    Ok(case.net.pins[1..].iter().map(|pin| (pin.clone(), Figures { delay: delay + elmore[pin], slew })).collect())
}

/// The rows of one case from its three answers, matched by receiving pin
pub fn rows(case: &Case, spice: &[(String, Figures)], solver: &[super::Arrival], nldm: &[(String, Figures)]) -> Result<Vec<Row>> {
    case.net.pins[1..]
        .iter()
        .map(|pin| {
            let find = |list: &[(String, Figures)], what: &str| list.iter().find(|(p, _)| p == pin).map(|(_, f)| *f).with_context(|| format!("{what} gives no figures at {pin}"));
            let solved = solver.iter().find(|a| &a.pin == pin).with_context(|| format!("the solver gives no figures at {pin}"))?;
            Ok(Row {
                case: case.name.clone(),
                cell: case.cell.clone(),
                arc: case.arc.clone(),
                edge: case.edge,
                slew: case.slew,
                net: case.net.name.clone(),
                pin: pin.clone(),
                total: case.total_capacitance(),
                spice: find(spice, "ngspice")?,
                solver: Figures { delay: solved.delay, slew: solved.slew },
                nldm: find(nldm, "the NLDM lookup")?,
            })
        })
        .collect()
}

fn percent(value: f64, reference: f64) -> f64 {
    100.0 * (value - reference) / reference
}

/// solver.csv: every receiver of every case with both sides, the errors, the bound and the verdict, and
/// the NLDM lookup's answer beside them; a case that could not run stands with its reason
pub fn csv(rows: &[Row], failed: &[(String, String)]) -> String {
    let mut out = String::from("case,cell,arc,edge,slew_ps,net,receiver,load_fF,spice_delay_ps,solver_delay_ps,delay_error_ps,delay_error_pct,delay_bound_ps,spice_slew_ps,solver_slew_ps,slew_error_ps,slew_error_pct,slew_bound_ps,nldm_delay_ps,nldm_delay_error_pct,nldm_slew_ps,nldm_slew_error_pct,verdict\n");
    for r in rows {
        let ps = |s: f64| format!("{:.3}", s * 1e12);
        let _ = writeln!(
            out,
            "{},{},{},{},{:.3},{},{},{:.3},{},{},{},{:.2},{},{},{},{},{:.2},{},{},{:.2},{},{:.2},{}",
            r.case,
            r.cell,
            r.arc,
            r.edge.name(),
            r.slew * 1e12,
            r.net,
            r.pin,
            r.total * 1e15,
            ps(r.spice.delay),
            ps(r.solver.delay),
            ps(r.solver.delay - r.spice.delay),
            percent(r.solver.delay, r.spice.delay),
            ps(limit(r.spice.delay)),
            ps(r.spice.slew),
            ps(r.solver.slew),
            ps(r.solver.slew - r.spice.slew),
            percent(r.solver.slew, r.spice.slew),
            ps(limit(r.spice.slew)),
            ps(r.nldm.delay),
            percent(r.nldm.delay, r.spice.delay),
            ps(r.nldm.slew),
            percent(r.nldm.slew, r.spice.slew),
            if r.passes() { "pass" } else { "miss" }
        );
    }
    for (case, reason) in failed {
        let _ = writeln!(out, "{case},,,,,,,,,,,,,,,,,,,,,,failed: {}", reason.replace([',', '\n'], ";"));
    }
    out
}

/// The row whose figure misses by the largest share of its bound, the first of equals, with that share
pub fn worst<'a>(rows: &'a [Row], pick: fn(&Row) -> (f64, f64)) -> Option<(&'a Row, f64)> {
    let share = |r: &Row| {
        let (value, reference) = pick(r);
        (value - reference).abs() / limit(reference)
    };
    rows.iter().fold(None, |best: Option<(&Row, f64)>, r| match best {
        Some((_, b)) if b >= share(r) => best,
        _ => Some((r, share(r))),
    })
}

/// Median of the absolute values
pub fn median_magnitude(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.iter().map(|v| v.abs()).collect();
    sorted.sort_by(f64::total_cmp);
    let n = sorted.len();
    match n {
        0 => None,
        _ if n % 2 == 1 => Some(sorted[n / 2]),
        _ => Some(0.5 * (sorted[n / 2 - 1] + sorted[n / 2])),
    }
}

/// Timing of one case: the solver's three plays and the ngspice job (s); None where ngspice's result was
/// taken from its cache
#[derive(Clone, Debug)]
pub struct Timing {
    pub solver: f64,
    pub spice: Option<f64>,
}

/// solver.txt: the verdict, the solver's and the NLDM lookup's errors, the arcs that miss and the time a
/// case on each side
pub fn summary(rows: &[Row], failed: &[(String, String)], timings: &[Timing]) -> String {
    let mut out = String::new();
    let cases: std::collections::BTreeSet<&str> = rows.iter().map(|r| r.case.as_str()).collect();
    let misses: Vec<&Row> = rows.iter().filter(|r| !r.passes()).collect();
    let _ = writeln!(out, "{} cases, {} receivers; {} receivers miss the bound (5% or 2 ps of ngspice, the larger), {} cases could not run", cases.len(), rows.len(), misses.len(), failed.len());
    let describe = |name: &str, pick: fn(&Row) -> (f64, f64)| -> String {
        let errors: Vec<f64> = rows.iter().map(|r| { let (v, reference) = pick(r); percent(v, reference) }).collect();
        match (worst(rows, pick), median_magnitude(&errors)) {
            (Some((r, share)), Some(median)) => {
                let (v, reference) = pick(r);
                format!("{name}: median |error| {median:.2}%, worst {:+.2}% ({:+.2} ps, {:.2} of its bound) at {} {}", percent(v, reference), (v - reference) * 1e12, share, r.case, r.pin)
            }
            _ => format!("{name}: no rows"),
        }
    };
    for (name, pick) in [
        ("solver delay", (|r: &Row| (r.solver.delay, r.spice.delay)) as fn(&Row) -> (f64, f64)),
        ("solver slew", |r: &Row| (r.solver.slew, r.spice.slew)),
        ("NLDM and Elmore delay", |r: &Row| (r.nldm.delay, r.spice.delay)),
        ("NLDM slew", |r: &Row| (r.nldm.slew, r.spice.slew)),
    ] {
        let _ = writeln!(out, "{}", describe(name, pick));
    }
    for r in &misses {
        let _ = writeln!(out, "miss {} {} {} {}: delay {:+.2} ps ({:+.2}%), slew {:+.2} ps ({:+.2}%)", r.case, r.cell, r.arc, r.pin, (r.solver.delay - r.spice.delay) * 1e12, percent(r.solver.delay, r.spice.delay), (r.solver.slew - r.spice.slew) * 1e12, percent(r.solver.slew, r.spice.slew));
    }
    for (case, reason) in failed {
        let _ = writeln!(out, "failed {case}: {reason}");
    }
    let solver: Vec<f64> = timings.iter().map(|t| t.solver).collect();
    let spice: Vec<f64> = timings.iter().filter_map(|t| t.spice).collect();
    if !solver.is_empty() && !spice.is_empty() {
        let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64;
        let _ = writeln!(out, "time a case: solver {:.3} ms (three plays), ngspice {:.3} s ({} jobs run afresh), {:.0} times faster", mean(&solver) * 1e3, mean(&spice), spice.len(), mean(&spice) / mean(&solver));
    }
    out
}
