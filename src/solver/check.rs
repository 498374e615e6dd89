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
/// the NLDM lookup's answer beside them; a case that could not run stands with its cell, arc, edge,
/// slew and net and its reason
pub fn csv(rows: &[Row], failed: &[(String, String)], cases: &[Case]) -> String {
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
    for (name, reason) in failed {
        let reason = reason.replace([',', '\n'], ";");
        match cases.iter().find(|c| &c.name == name) {
            Some(c) => {
                let _ = writeln!(out, "{name},{},{},{},{:.3},{},,,,,,,,,,,,,,,,,failed: {reason}", c.cell, c.arc, c.edge.name(), c.slew * 1e12, c.net.name);
            }
            None => {
                let _ = writeln!(out, "{name},,,,,,,,,,,,,,,,,,,,,,failed: {reason}");
            }
        }
    }
    out
}

/// The arcs (cell, arc) with a receiver that misses or a case that could not run, each once, in order
pub fn missed_arcs(rows: &[Row], failed: &[(String, String)], cases: &[Case]) -> Result<Vec<(String, String)>> {
    let mut missed: Vec<(String, String)> = rows.iter().filter(|r| !r.passes()).map(|r| (r.cell.clone(), r.arc.clone())).collect();
    for (name, _) in failed {
        let case = cases.iter().find(|c| &c.name == name).with_context(|| format!("a failed case {name} that the case file does not hold"))?;
        missed.push((case.cell.clone(), case.arc.clone()));
    }
    missed.sort();
    missed.dedup();
    Ok(missed)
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{ArcModel, Quantity, TableModel, Variable};
    use crate::rcnet;
    use crate::table::Table2;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    #[test]
    fn the_bound_just_inside_and_just_past_in_both_senses() {
        // 5% of 100 ps is 5 ps, above the 2 ps floor
        assert!(within(104.99 * PS, 100.0 * PS) && within(95.01 * PS, 100.0 * PS));
        assert!(!within(105.01 * PS, 100.0 * PS) && !within(94.99 * PS, 100.0 * PS));
        // at 20 ps the 2 ps floor is the larger
        assert!(within(21.99 * PS, 20.0 * PS) && !within(22.01 * PS, 20.0 * PS) && !within(17.99 * PS, 20.0 * PS));
    }

    fn row(case: &str, solver: (f64, f64), spice: (f64, f64)) -> Row {
        Row {
            case: case.into(),
            cell: "nokit__inv".into(),
            arc: "A-Y-negative_unate".into(),
            edge: Edge::Fall,
            slew: 30.0 * PS,
            net: "pi".into(),
            pin: "far".into(),
            total: 10.0 * FF,
            spice: Figures { delay: spice.0 * PS, slew: spice.1 * PS },
            solver: Figures { delay: solver.0 * PS, slew: solver.1 * PS },
            nldm: Figures { delay: spice.0 * PS, slew: spice.1 * PS },
        }
    }

    // The worst is the largest share of its own bound: 3 ps of 20 ps (1.5 bounds) beats 6 ps of 200 ps
    // (0.6 bounds), in either order
    #[test]
    fn the_worst_row_is_picked_in_both_orders() {
        let rows = [row("small", (23.0, 50.0), (20.0, 50.0)), row("large", (206.0, 50.0), (200.0, 50.0))];
        let delay = |r: &Row| (r.solver.delay, r.spice.delay);
        assert_eq!(worst(&rows, delay).unwrap().0.case, "small");
        let swapped = [rows[1].clone(), rows[0].clone()];
        assert_eq!(worst(&swapped, delay).unwrap().0.case, "small");
        assert!((worst(&rows, delay).unwrap().1 - 1.5).abs() < 1e-9);
        assert!(worst(&[], delay).is_none());
        assert!(!rows[0].passes() && rows[1].passes());
        assert!(row("slew", (100.0, 52.1), (100.0, 50.0)).passes() != row("slew", (100.0, 52.6), (100.0, 50.0)).passes());
    }

    #[test]
    fn missed_arcs_come_once_from_misses_and_failed_cases() {
        let mut other = row("other", (100.0, 50.0), (100.0, 50.0));
        other.arc = "B-Y-negative_unate".into();
        let rows = [row("bad", (110.0, 50.0), (100.0, 50.0)), row("worse", (120.0, 50.0), (100.0, 50.0)), other];
        let net = crate::rcnet::parse("net pi\npin drv\npin far\nres drv far 100\nend\n").unwrap().remove(0);
        let case = |name: &str, arc: &str| Case { name: name.into(), cell: "nokit__inv".into(), arc: arc.into(), edge: Edge::Rise, slew: 30.0 * PS, net_file: "nets.rc".into(), net: net.clone(), receivers: BTreeMap::new() };
        let cases = [case("lost", "C-Y-negative_unate")];
        let failed = vec![("lost".to_string(), "no crossing".to_string())];
        let missed = missed_arcs(&rows, &failed, &cases).unwrap();
        assert_eq!(missed, vec![("nokit__inv".to_string(), "A-Y-negative_unate".to_string()), ("nokit__inv".to_string(), "C-Y-negative_unate".to_string())]);
        assert!(missed_arcs(&rows, &[("unknown".to_string(), String::new())], &cases).is_err());
        assert!(missed_arcs(&rows[2..], &[], &cases).unwrap().is_empty());
    }

    #[test]
    fn the_median_of_magnitudes() {
        assert_eq!(median_magnitude(&[-3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median_magnitude(&[4.0, -1.0, 2.0, -3.0]), Some(2.5));
        assert_eq!(median_magnitude(&[]), None);
    }

    #[test]
    fn the_report_names_misses_and_failed_cases() {
        let rows = [row("good", (100.0, 50.0), (100.0, 50.0)), row("bad", (110.0, 50.0), (100.0, 50.0))];
        let failed = vec![("lost".to_string(), "ngspice failed: no, really".to_string())];
        let net = crate::rcnet::parse("net pi\npin drv\npin far\nres drv far 100\nend\n").unwrap().remove(0);
        let lost = Case { name: "lost".into(), cell: "nokit__inv".into(), arc: "A-Y-negative_unate".into(), edge: Edge::Rise, slew: 30.0 * PS, net_file: "nets.rc".into(), net, receivers: BTreeMap::new() };
        let text = csv(&rows, &failed, std::slice::from_ref(&lost));
        assert!(text.lines().nth(1).unwrap().ends_with(",pass"), "{text}");
        assert!(text.contains("bad,nokit__inv,A-Y-negative_unate,fall,30.000,pi,far,10.000,100.000,110.000,10.000,10.00,5.000,"), "{text}");
        assert!(text.contains("lost,nokit__inv,A-Y-negative_unate,rise,30.000,pi,,,,,,,,,,,,,,,,,failed: ngspice failed: no; really"), "{text}");
        assert_eq!(text.lines().last().unwrap().split(',').count(), 23);
        let summary = summary(&rows, &failed, &[Timing { solver: 0.002, spice: Some(2.0) }, Timing { solver: 0.004, spice: None }]);
        assert!(summary.starts_with("2 cases, 2 receivers; 1 receivers miss"), "{summary}");
        assert!(summary.contains("miss bad nokit__inv A-Y-negative_unate far: delay +10.00 ps (+10.00%)"), "{summary}");
        assert!(summary.contains("solver delay: median |error| 5.00%, worst +10.00% (+10.00 ps, 2.00 of its bound) at bad far"), "{summary}");
        assert!(summary.contains("failed lost: ngspice failed"), "{summary}");
        assert!(summary.contains("solver 3.000 ms (three plays), ngspice 2.000 s (1 jobs run afresh), 667 times faster"), "{summary}");
    }

    fn table(base: f64) -> TableModel {
        // corners all differ
        let values = vec![vec![base, base + 20.0], vec![base + 100.0, base + 150.0]];
        let table = Table2::new(vec![10.0 * PS, 110.0 * PS], vec![1.0 * FF, 41.0 * FF], values.into_iter().map(|r| r.into_iter().map(|v| v * PS).collect()).collect()).unwrap();
        TableModel { variable_1: Variable::InputNetTransition, variable_2: Some(Variable::TotalOutputNetCapacitance), unit: Quantity::Time, table }
    }

    // The NLDM answer written out: at 35 ps and 11 fF of net with 2 fF more of own pin capacitance in the
    // index, 13 fF, a quarter of the way in slew and 0.3 of the way in load; cell_fall 10, 30, 110, 160 ps at the
    // corners gives 10 + 0.3 * 20 = 16 ps at the first slew, 110 + 0.3 * 50 = 125 ps at the last, and
    // 16 + 0.25 * 109 = 43.25 ps; the wire adds 300 ohm * (6 fF + 3 fF) = 2.7 ps at the far end
    #[test]
    fn the_nldm_answer_written_out() {
        let mut arc = ArcModel::plain("A", vec![(TableGroup::CellFall, table(10.0)), (TableGroup::FallTransition, table(20.0)), (TableGroup::CellRise, table(500.0)), (TableGroup::RiseTransition, table(600.0))]);
        arc.sense = crate::arcs::Sense::NegativeUnate;
        let model = CellModel { name: "nokit__inv".into(), area: 1.0, inputs: Vec::new(), outputs: Vec::new(), arcs: vec![arc], points: Vec::new() };
        let net = rcnet::parse("net pi\npin drv\npin far\ncap drv 2\nres drv far 300\ncap far 6\nend\n").unwrap().remove(0);
        let case = Case {
            name: "written".into(),
            cell: "nokit__inv".into(),
            arc: "A-Y-negative_unate".into(),
            edge: Edge::Fall,
            slew: 35.0 * PS,
            net_file: "nets.rc".into(),
            net,
            receivers: [("far".to_string(), 3.0 * FF)].into_iter().collect(),
        };
        let found = nldm(&model, &case, 2.0 * FF).unwrap();
        assert_eq!(found[0].0, "far");
        assert!((found[0].1.delay - (43.25 + 2.7) * PS).abs() < 1e-6 * PS, "{:.4} ps", found[0].1.delay / PS);
        assert!((found[0].1.slew - 53.25 * PS).abs() < 1e-6 * PS, "{:.4} ps", found[0].1.slew / PS);
        let mut rising = case.clone();
        rising.edge = Edge::Rise;
        assert!(nldm(&model, &rising, 2.0 * FF).unwrap()[0].1.delay > 500.0 * PS);
    }

    // A waveform file that is missing, lacks a receiver's vector, or whose receiver never crosses fails
    #[test]
    fn a_missing_or_garbled_waveform_fails() {
        let dir = tempfile::tempdir().unwrap();
        let header = crate::kit::read_header(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap();
        let job = Job { dir: dir.path().to_path_buf(), label: "t".into(), deck: String::new(), netlist: String::new(), points: vec![0] };
        let plan = Plan { job, file: "w.txt".into(), from: 0.0, related: "v(a)".into(), input: Edge::Rise, edge: Edge::Fall, nodes: vec![("far".into(), "v(sn1)".into())] };
        assert!(measure_plan(&plan, &header, 1.8).is_err());
        let text = |far: [f64; 4]| format!("time v(a) v(sn1)\n0 0 {}\n1e-11 0.9 {}\n2e-11 1.8 {}\n3e-11 1.8 {}\n", far[0], far[1], far[2], far[3]);
        std::fs::write(dir.path().join("w.txt"), text([1.8, 1.8, 0.9, 0.0])).unwrap();
        let found = measure_plan(&plan, &header, 1.8).unwrap();
        assert!((found[0].1.delay - 10e-12).abs() < 1e-15, "{:e}", found[0].1.delay);
        std::fs::write(dir.path().join("w.txt"), text([1.8, 1.8, 1.8, 1.8])).unwrap();
        assert!(format!("{:#}", measure_plan(&plan, &header, 1.8).unwrap_err()).contains("receiver far"));
        std::fs::write(dir.path().join("w.txt"), "time v(a)\n0 0\n1e-11 1.8\n").unwrap();
        assert!(measure_plan(&plan, &header, 1.8).is_err());
    }
}
