// ---------------------------------------------------------------------------
// paths  whole timed paths, OpenSTA against ngspice
// ---------------------------------------------------------------------------

pub mod cases;

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};
use serde::Serialize;

use crate::config::Config;
use crate::deck::{self, Supply};
use crate::flow::{self, CellSetup, Settings};
use crate::kit::KitHeader;
use crate::measure::{self, Edge, Waveform};
use crate::model::CellModel;
use crate::netlist::{self, Design, Direction};
use crate::rcnet::{self, RcNet};
use crate::spice::{self, Job};
use crate::{arcs, designs, sta};
pub use cases::{Case, Stage};

/// The specification's bound on a whole path's delay against ngspice
pub const BOUND: f64 = 0.10;

/// A stage must end within this share of the swing of its rail
pub const RAIL_SHARE: f64 = 0.01;

/// Largest time step of a path's transient (s), and its share of the input ramp
const MAX_STEP: f64 = 1e-12;
const RAMP_STEPS: f64 = 50.0;

/// A transient runs this many times OpenSTA's arrival at the endpoint past the ramp, and this long more (s)
const ARRIVALS: f64 = 3.0;
const SETTLE: f64 = 1e-9;

// ---------------------------------------------------------------------------
// Designs
// ---------------------------------------------------------------------------

/// A netlist of tests/cases/designs/ with its RC nets, if it has any
#[derive(Clone, Debug)]
pub struct Loaded {
    pub stem: String,
    pub verilog: PathBuf,
    pub design: Design,
    pub wires: Vec<RcNet>,
}

pub fn load_design(root: &Path, stem: &str) -> Result<Loaded> {
    let folder = root.join("tests/cases/designs");
    let verilog = folder.join(format!("{stem}.v"));
    let design = netlist::read(&verilog).with_context(|| format!("design {stem}"))?;
    let rc = folder.join(format!("{stem}.rc"));
    let wires = if rc.exists() { rcnet::read(&rc)? } else { Vec::new() };
    Ok(Loaded { stem: stem.to_string(), verilog, design, wires })
}

fn spice_name(text: &str) -> String {
    text.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c.to_ascii_lowercase() } else { '_' }).collect()
}

impl Loaded {
    fn wire_of(&self, net: &str) -> Option<&RcNet> {
        self.wires.iter().find(|w| w.name == net)
    }

    /// The node of an instance pin: its own node on an RC net, else the net's
    pub fn pin_node(&self, instance: &str, pin: &str) -> Result<String> {
        let found = self.design.instance(instance).with_context(|| format!("{} has no instance {instance}", self.design.name))?;
        let net = found.pins.iter().find(|(p, _)| p == pin).map(|(_, n)| n.as_str()).with_context(|| format!("{instance}/{pin} is not connected"))?;
        Ok(match net {
            "1'b0" => "vgnd".into(),
            "1'b1" => "vpwr".into(),
            _ if self.wire_of(net).is_some() => spice_name(&format!("{instance}:{pin}")),
            _ => spice_name(&format!("net_{net}")),
        })
    }

    /// The node of a port: its own node on an RC net, else its net's
    pub fn port_node(&self, port: &str) -> String {
        let net = self.design.port_net(port);
        match self.wire_of(net) {
            Some(_) => spice_name(port),
            None => spice_name(&format!("net_{net}")),
        }
    }

    /// Every net's level at DC for the given input levels, by the cells' functions; None where no driver
    /// gives a level, as on a three-state net whose driver is off
    pub fn levels(&self, models: &[CellModel], inputs: &BTreeMap<String, bool>) -> Result<BTreeMap<String, Option<bool>>> {
        let mut nets: BTreeMap<String, Option<bool>> = BTreeMap::new();
        for (port, level) in inputs {
            nets.insert(self.design.port_net(port).to_string(), Some(*level));
        }
        nets.insert("1'b0".into(), Some(false));
        nets.insert("1'b1".into(), Some(true));
        let mut pending: Vec<&netlist::Instance> = self.design.instances.iter().collect();
        while !pending.is_empty() {
            let before = pending.len();
            let mut waiting = Vec::new();
            for instance in pending {
                let model = models.iter().find(|m| m.name == instance.cell).with_context(|| format!("instance {} is of {}, which the library lacks", instance.name, instance.cell))?;
                // an input on a net that no driver sets leaves the outputs without a level
                let mut pins = BTreeMap::new();
                let (mut ready, mut floating) = (true, false);
                for input in &model.inputs {
                    match instance.pins.iter().find(|(p, _)| p == &input.name).and_then(|(_, n)| nets.get(n)) {
                        Some(Some(level)) => {
                            pins.insert(input.name.clone(), *level);
                        }
                        Some(None) => floating = true,
                        None => ready = false,
                    }
                }
                if !ready {
                    waiting.push(instance);
                    continue;
                }
                for output in &model.outputs {
                    let Some((_, net)) = instance.pins.iter().find(|(p, _)| p == &output.name) else { continue };
                    let off = match &output.three_state {
                        Some(condition) if !floating => arcs::parse(condition)?.eval(&pins)?,
                        _ => false,
                    };
                    let level = if off || floating { None } else { Some(arcs::parse(&output.function)?.eval(&pins)?) };
                    nets.insert(net.clone(), level);
                }
            }
            ensure!(waiting.len() < before, "the levels of {} cannot be found: a loop, or an input without a level", waiting.iter().map(|i| i.name.as_str()).collect::<Vec<_>>().join(", "));
            pending = waiting;
        }
        Ok(nets)
    }

    /// Each three-state output of the design: its instance, pin and net
    fn three_state(&self, models: &[CellModel]) -> Vec<(String, String, String)> {
        let mut out = Vec::new();
        for instance in &self.design.instances {
            let Some(model) = models.iter().find(|m| m.name == instance.cell) else { continue };
            for output in model.outputs.iter().filter(|o| o.three_state.is_some()) {
                if let Some((_, net)) = instance.pins.iter().find(|(p, _)| p == &output.name) {
                    out.push((instance.name.clone(), output.name.clone(), net.clone()));
                }
            }
        }
        out
    }
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

fn tcl(path: &Path) -> String {
    format!("{{{}}}", path.display())
}

/// The constraints and report of one case, in ps and fF: the start's input transition, the other inputs
/// held by set_case_analysis, the endpoint's load, and the path through every stage pin with its edge
pub fn constraints(case: &Case) -> String {
    let mut text = String::from("set_cmd_units -time ps -capacitance fF\n");
    let _ = writeln!(text, "set_input_transition {:.4} [get_ports {}]", case.slew * 1e12, case.start);
    for (port, level) in &case.levels {
        let _ = writeln!(text, "set_case_analysis {} [get_ports {}]", *level as u8, port);
    }
    let _ = writeln!(text, "set_load {:.4} [get_ports {}]", case.load * 1e15, case.end);
    text
}

pub fn report_command(case: &Case) -> String {
    let mut through = String::new();
    for stage in &case.stages {
        let _ = write!(through, " -{}_through [get_pins {{{}}}]", stage.edge.name(), stage.name());
    }
    format!("report_checks -unconstrained -{}_from [get_ports {}]{} -to [get_ports {}] -format full -fields {{slew}} -digits 4\n", case.edge.name(), case.start, through, case.end)
}

/// Arrival (s) at the startpoint and at each stage pin and the endpoint in one report_checks path; each
/// must stand once with the case's edge
pub fn arrivals(block: &str, case: &Case) -> Result<Vec<f64>> {
    let mut found: BTreeMap<String, (Edge, f64)> = BTreeMap::new();
    for line in block.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(k) = words.iter().position(|w| *w == "^" || *w == "v") else { continue };
        if k == 0 || !words[..k].iter().all(|w| w.parse::<f64>().is_ok()) {
            continue;
        }
        let (Some(name), Some(cell)) = (words.get(k + 1), words.get(k + 2)) else { continue };
        if !cell.starts_with('(') {
            continue;
        }
        let time: f64 = words[k - 1].parse()?;
        let edge = if words[k] == "^" { Edge::Rise } else { Edge::Fall };
        ensure!(found.insert(name.to_string(), (edge, time * 1e-12)).is_none(), "the path passes {name} twice");
    }
    let mut out = Vec::new();
    let wanted = std::iter::once((case.start.clone(), case.edge)).chain(case.stages.iter().map(|s| (s.name(), s.edge))).chain(std::iter::once((case.end.clone(), case.end_edge())));
    for (name, edge) in wanted {
        let (reported, time) = found.get(&name).copied().with_context(|| format!("the OpenSTA path does not pass {name}"))?;
        ensure!(reported == edge, "OpenSTA times {name} {}, the case names it {}", reported, edge);
        out.push(time);
    }
    Ok(out)
}

/// The path blocks of a report, each from its Startpoint line; "No paths found" fails
pub fn path_blocks(report: &str) -> Result<Vec<&str>> {
    ensure!(!report.contains("No paths found"), "OpenSTA found no path");
    let blocks: Vec<&str> = report.split("Startpoint:").skip(1).collect();
    for block in &blocks {
        ensure!(block.contains("data arrival time"), "a path of the report has no data arrival time");
    }
    Ok(blocks)
}

/// OpenSTA's arrivals of one case with the design's SPEF by the default delay calculator and by arnoldi,
/// and with its SDF in place of the SPEF
pub struct StaArrivals {
    pub default: Vec<f64>,
    pub arnoldi: Vec<f64>,
    pub sdf: Vec<f64>,
}

pub fn time_case(dir: &Path, liberty: &Path, loaded: &Loaded, spef: Option<&Path>, sdf_file: &Path, case: &Case) -> Result<StaArrivals> {
    std::fs::create_dir_all(dir)?;
    let head = format!("read_liberty {}\nread_verilog {}\nlink_design {}\n", tcl(liberty), tcl(&loaded.verilog), loaded.design.name);
    let parasitics = spef.map(|p| format!("read_spef {}\n", tcl(p))).unwrap_or_default();
    let report = report_command(case);
    let script = format!("{head}{parasitics}{}{report}set_delay_calculator arnoldi\n{report}", constraints(case));
    let text = sta::run_script(dir, &script).context("OpenSTA with the SPEF")?;
    std::fs::write(dir.join("sta_spef.log"), &text)?;
    let blocks = path_blocks(&text).context("OpenSTA with the SPEF")?;
    ensure!(blocks.len() == 2, "OpenSTA with the SPEF reported {} paths, not two", blocks.len());
    let default = arrivals(blocks[0], case).context("OpenSTA's default delay calculator")?;
    let arnoldi = arrivals(blocks[1], case).context("OpenSTA's arnoldi delay calculator")?;

    let script = format!("{head}read_sdf {}\n{}{report}", tcl(sdf_file), constraints(case));
    let text = sta::run_script(dir, &script).context("OpenSTA with the SDF")?;
    std::fs::write(dir.join("sta_sdf.log"), &text)?;
    let blocks = path_blocks(&text).context("OpenSTA with the SDF")?;
    ensure!(blocks.len() == 1, "OpenSTA with the SDF reported {} paths, not one", blocks.len());
    let sdf = arrivals(blocks[0], case).context("OpenSTA with the SDF")?;
    Ok(StaArrivals { default, arnoldi, sdf })
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------

#[derive(Serialize)]
struct Named {
    name: String,
    node: String,
}

#[derive(Serialize)]
struct DeckInstance {
    name: String,
    cell: String,
    nodes: Vec<String>,
}

#[derive(Serialize)]
struct DeckCase {
    id: usize,
    params: Vec<(String, String)>,
    step: String,
    stop: String,
    file: String,
    vectors: Vec<String>,
}

#[derive(Serialize)]
struct PathsDeck {
    design: String,
    corner: String,
    job: String,
    models: String,
    section: String,
    netlist: String,
    temp: f64,
    vdd: f64,
    t0: String,
    supplies: Vec<Supply>,
    inputs: Vec<Named>,
    outputs: Vec<Named>,
    three_state: Vec<Named>,
    instances: Vec<DeckInstance>,
    elements: Vec<String>,
    cases: Vec<DeckCase>,
}

/// What a case's transient writes and must show
#[derive(Clone, Debug)]
pub struct Plan {
    pub file: String,
    pub stop: f64,
    pub step: f64,
    /// vectors of the startpoint, each stage pin and the endpoint
    pub vectors: Vec<String>,
}

fn full_swing(header: &KitHeader, slew: f64) -> f64 {
    header.ramp_full_swing(slew / header.time_unit_seconds) * header.time_unit_seconds
}

/// The ngspice job of a design's cases, one transient each with a marker before it, and the plan of each
#[allow(clippy::too_many_arguments)]
pub fn job(settings: &Settings, config: &Config, header: &KitHeader, setups: &[CellSetup], models: &[CellModel], loaded: &Loaded, cases: &[(&Case, f64)], dir: &Path) -> Result<(Job, Vec<Plan>)> {
    let corner = config.corner(&settings.corner)?;
    let design = &loaded.design;
    let setup_of = |cell: &str| setups.iter().find(|s| s.cell.name == cell).with_context(|| format!("no extracted netlist of {cell}"));

    // Instances, each port of its subcircuit on its node
    let mut instances = Vec::new();
    let mut cells: Vec<&str> = Vec::new();
    for instance in &design.instances {
        let setup = setup_of(&instance.cell)?;
        let mut nodes = Vec::new();
        for port in &setup.ports {
            if config.cells.supplies.contains_key(port) {
                nodes.push(port.clone());
            } else {
                nodes.push(loaded.pin_node(&instance.name, port)?);
            }
        }
        instances.push(DeckInstance { name: spice_name(&instance.name), cell: instance.cell.clone(), nodes });
        if !cells.contains(&instance.cell.as_str()) {
            cells.push(&instance.cell);
        }
    }
    let netlist: String = cells.iter().map(|c| setup_of(c).map(|s| s.netlist.clone())).collect::<Result<Vec<_>>>()?.join("\n");

    // RC nets, each pin on its own node and each internal node named after its net
    let mut elements = Vec::new();
    for wire in &loaded.wires {
        let node = |name: &str| -> Result<String> {
            Ok(match name.split_once(':') {
                Some((instance, pin)) if design.instance(instance).is_some() => loaded.pin_node(instance, pin)?,
                _ if wire.pins.iter().any(|p| p == name) => loaded.port_node(name),
                _ => spice_name(name),
            })
        };
        for (k, (a, b, ohms)) in wire.resistors.iter().enumerate() {
            elements.push(format!("r{}_{k} {} {} {}", spice_name(&wire.name), node(a)?, node(b)?, deck::number(*ohms)));
        }
        for (k, (at, farads)) in wire.capacitors.iter().enumerate() {
            elements.push(format!("c{}_{k} {} 0 {}", spice_name(&wire.name), node(at)?, deck::number(*farads)));
        }
    }

    let inputs: Vec<Named> = design.ports.iter().filter(|p| p.direction == Direction::Input).map(|p| Named { name: spice_name(&p.name), node: loaded.port_node(&p.name) }).collect();
    let outputs: Vec<Named> = design.ports.iter().filter(|p| p.direction == Direction::Output).map(|p| Named { name: spice_name(&p.name), node: loaded.port_node(&p.name) }).collect();
    let three_state_nets = loaded.three_state(models);
    let three_state: Vec<Named> = three_state_nets.iter().map(|(i, p, _)| Ok(Named { name: spice_name(&format!("{i}_{p}")), node: loaded.pin_node(i, p)? })).collect::<Result<_>>()?;

    // Cases, each with its levels, ramp, load and three-state start
    let level = |high: bool| if high { corner.vdd } else { 0.0 };
    let mut deck_cases = Vec::new();
    let mut plans = Vec::new();
    for (id, (case, arrival)) in cases.iter().enumerate() {
        let full = full_swing(header, case.slew);
        let stop = flow::ramp(header, case.slew).0 + full + ARRIVALS * arrival.max(0.0) + SETTLE;
        let step = (full / RAMP_STEPS).min(MAX_STEP);
        let mut params = vec![("full".to_string(), deck::number(full))];
        let rising = case.edge == Edge::Rise;
        for port in design.ports.iter().filter(|p| p.direction == Direction::Input) {
            let (lo, hi) = if port.name == case.start { (level(!rising), level(rising)) } else { (level(case.levels[&port.name]), level(case.levels[&port.name])) };
            params.push((format!("lo_{}", spice_name(&port.name)), deck::number(lo)));
            params.push((format!("hi_{}", spice_name(&port.name)), deck::number(hi)));
        }
        for port in design.ports.iter().filter(|p| p.direction == Direction::Output) {
            let load = if port.name == case.end { case.load } else { 0.0 };
            params.push((format!("cl_{}", spice_name(&port.name)), deck::number(load)));
        }

        // A three-state net starts at its driven level, or when its driver is off at the start, at the
        // rail opposite the level that it is driven to at the end, as its enable arc is characterised
        let mut before = case.levels.clone();
        before.insert(case.start.clone(), !rising);
        let mut after = case.levels.clone();
        after.insert(case.start.clone(), rising);
        let (first, last) = (loaded.levels(models, &before)?, loaded.levels(models, &after)?);
        for (instance, pin, net) in &three_state_nets {
            let start = match (first.get(net).copied().flatten(), last.get(net).copied().flatten()) {
                (Some(driven), _) => driven,
                (None, Some(end)) => !end,
                (None, None) => false,
            };
            params.push((format!("ic_{}", spice_name(&format!("{instance}_{pin}"))), deck::number(level(start))));
        }

        let mut vectors = vec![format!("v({})", loaded.port_node(&case.start))];
        for stage in &case.stages {
            vectors.push(format!("v({})", loaded.pin_node(&stage.instance, &stage.pin)?));
        }
        vectors.push(format!("v({})", loaded.port_node(&case.end)));
        let file = format!("case_{id:03}.txt");
        let mut written = vectors.clone();
        written.dedup();
        deck_cases.push(DeckCase { id, params, step: deck::number(step), stop: deck::number(stop), file: file.clone(), vectors: written });
        plans.push(Plan { file, stop, step, vectors });
    }

    let circuit = flow::deck_context(settings, corner, config, setup_of(&design.instances.first().context("a design without instances")?.cell)?, "paths", Vec::new(), false);
    let label = format!("paths_{}", loaded.stem);
    let context = PathsDeck {
        design: design.name.clone(),
        corner: corner.name.clone(),
        job: label.clone(),
        models: circuit.models,
        section: circuit.section,
        netlist: circuit.netlist,
        temp: circuit.temp,
        vdd: circuit.vdd,
        t0: circuit.t0,
        supplies: circuit.supplies,
        inputs,
        outputs,
        three_state,
        instances,
        elements,
        cases: deck_cases,
    };
    let text = deck::render(&settings.root.join("decks"), "paths.sp", &context)?;
    let job = Job { dir: dir.to_path_buf(), label, deck: text, netlist, points: (0..cases.len()).collect() };
    Ok((job, plans))
}

/// Every crossing time of a level in one direction
fn all_crossings(time: &[f64], v: &[f64], level: f64, edge: Edge) -> Vec<f64> {
    let mut out = Vec::new();
    let mut after = f64::NEG_INFINITY;
    while let Some(t) = measure::crossing(time, v, level, edge, after) {
        out.push(t);
        after = t;
    }
    out
}

fn opposite(edge: Edge) -> Edge {
    match edge {
        Edge::Rise => Edge::Fall,
        Edge::Fall => Edge::Rise,
    }
}

/// Arrivals (s, from the startpoint's threshold crossing) at each stage pin and the endpoint, the
/// startpoint first at zero, from a case's waveforms; or the reason that the case is not valid. Every
/// listed pin must cross its threshold exactly once in its named direction and never in the other, end
/// within RAIL_SHARE of the swing of its rail, and the transient must reach its stop time.
pub fn arrivals_of(wave: &Waveform, plan: &Plan, case: &Case, header: &KitHeader, vdd: f64) -> std::result::Result<Vec<f64>, String> {
    let last = *wave.time.last().ok_or("the waveform holds no sample")?;
    // wrdata prints nine digits, so the last sample may stand a rounding short of the stop time
    if last < plan.stop - 0.5 * plan.step {
        return Err(format!("the transient stops at {:.1} ps, before its stop time {:.1} ps", last * 1e12, plan.stop * 1e12));
    }
    let pins = std::iter::once((case.start.clone(), case.edge, true)).chain(case.stages.iter().map(|s| (s.name(), s.edge, false))).chain(std::iter::once((case.end.clone(), case.end_edge(), false)));
    let mut times = Vec::new();
    for ((name, edge, input), vector) in pins.zip(&plan.vectors) {
        let v = wave.column(vector).map_err(|e| format!("{e:#}"))?;
        let pct = match (input, edge) {
            (true, Edge::Rise) => header.input_threshold_pct_rise,
            (true, Edge::Fall) => header.input_threshold_pct_fall,
            (false, Edge::Rise) => header.output_threshold_pct_rise,
            (false, Edge::Fall) => header.output_threshold_pct_fall,
        };
        let level = vdd * pct / 100.0;
        let named = all_crossings(&wave.time, v, level, edge);
        let other = all_crossings(&wave.time, v, level, opposite(edge));
        match (named.len(), other.len()) {
            (1, 0) => {}
            (0, 0) => return Err(format!("{name} does not switch")),
            (n, m) => return Err(format!("{name} crosses {n} times {} and {m} times {}, a glitch or a race", edge, opposite(edge))),
        }
        let rail = if edge == Edge::Rise { vdd } else { 0.0 };
        let end = *v.last().unwrap();
        if (end - rail).abs() > RAIL_SHARE * vdd {
            return Err(format!("{name} ends at {end:.4} V, more than {:.0}% of the swing from its rail", RAIL_SHARE * 100.0));
        }
        times.push(named[0]);
    }
    let start = times[0];
    Ok(times.into_iter().map(|t| t - start).collect())
}

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

/// One listed pin of a valid case, OpenSTA's arrivals against ngspice's (s)
#[derive(Clone, Debug, PartialEq)]
pub struct StageRow {
    pub pin: String,
    pub edge: Edge,
    pub sta: f64,
    pub spice: f64,
    pub arnoldi: f64,
    pub sdf: f64,
}

impl StageRow {
    pub fn error(&self) -> f64 {
        (self.sta - self.spice) / self.spice
    }
}

/// A case with its rows from the startpoint to the endpoint, or the reason that it is not valid
#[derive(Clone, Debug)]
pub struct Outcome {
    pub case: Case,
    pub rows: std::result::Result<Vec<StageRow>, String>,
}

/// The whole path's delay within the bound
pub fn path_passes(sta: f64, spice: f64) -> bool {
    ((sta - spice) / spice).abs() <= BOUND
}

impl Outcome {
    pub fn path(&self) -> Option<&StageRow> {
        self.rows.as_ref().ok().and_then(|r| r.last())
    }

    pub fn passes(&self) -> bool {
        self.path().is_some_and(|p| path_passes(p.sta, p.spice))
    }
}

/// The valid case whose whole path misses by the most, and the stage row of any valid case that does,
/// the first of equals
pub fn worst(outcomes: &[Outcome]) -> (Option<&Outcome>, Option<(&Outcome, &StageRow)>) {
    let mut path: Option<&Outcome> = None;
    let mut stage: Option<(&Outcome, &StageRow)> = None;
    for o in outcomes {
        let Ok(rows) = &o.rows else { continue };
        if let Some(p) = rows.last() {
            if path.and_then(|b| b.path()).map_or(true, |b| p.error().abs() > b.error().abs()) {
                path = Some(o);
            }
        }
        for r in rows.iter().skip(1) {
            if stage.map_or(true, |(_, b)| r.error().abs() > b.error().abs()) {
                stage = Some((o, r));
            }
        }
    }
    (path, stage)
}

/// paths.csv: a row a listed pin of each valid case, the startpoint first and the endpoint last with the
/// whole path's verdict; a case that is not valid is one row with its reason
pub fn csv(outcomes: &[Outcome]) -> String {
    let mut out = String::from("case,design,stage,pin,edge,sta_ps,spice_ps,error_ps,error_pct,arnoldi_ps,sdf_ps,verdict\n");
    for o in outcomes {
        match &o.rows {
            Ok(rows) => {
                for (k, r) in rows.iter().enumerate() {
                    let verdict = if k + 1 < rows.len() { "stage" } else if path_passes(r.sta, r.spice) { "pass" } else { "miss" };
                    let pct = if k == 0 { 0.0 } else { 100.0 * r.error() };
                    let _ = writeln!(out, "{},{},{k},{},{},{:.3},{:.3},{:.3},{:.2},{:.3},{:.3},{verdict}", o.case.name, o.case.design, r.pin, r.edge.name(), r.sta * 1e12, r.spice * 1e12, (r.sta - r.spice) * 1e12, pct, r.arnoldi * 1e12, r.sdf * 1e12);
                }
            }
            Err(reason) => {
                let _ = writeln!(out, "{},{},,,,,,,,,,invalid: {}", o.case.name, o.case.design, reason.replace([',', '\n'], ";"));
            }
        }
    }
    out
}

/// paths.txt: each case's whole path with each stage's error, the worst path and stage, and the cases
/// that are not valid
pub fn text(outcomes: &[Outcome]) -> String {
    let mut out = String::new();
    let valid = outcomes.iter().filter(|o| o.rows.is_ok()).count();
    let misses = outcomes.iter().filter(|o| o.rows.is_ok() && !o.passes()).count();
    let _ = writeln!(out, "{} cases, {valid} valid; {misses} valid paths miss the bound of {:.0}% of ngspice", outcomes.len(), BOUND * 100.0);
    for o in outcomes {
        match &o.rows {
            Ok(rows) => {
                let p = rows.last().unwrap();
                let stages: Vec<String> = rows.iter().skip(1).map(|r| format!("{} {:+.2}%", r.pin, 100.0 * r.error())).collect();
                let _ = writeln!(
                    out,
                    "{} {}: OpenSTA {:.2} ps, ngspice {:.2} ps, {:+.2}% ({}); arnoldi {:+.2}%, SDF {:+.2}%; stages {}",
                    o.case.name,
                    if o.passes() { "pass" } else { "miss" },
                    p.sta * 1e12,
                    p.spice * 1e12,
                    100.0 * p.error(),
                    o.case.design,
                    100.0 * (p.arnoldi - p.spice) / p.spice,
                    100.0 * (p.sdf - p.spice) / p.spice,
                    stages.join(", ")
                );
            }
            Err(reason) => {
                let _ = writeln!(out, "{} invalid: {reason}", o.case.name);
            }
        }
    }
    let (path, stage) = worst(outcomes);
    if let Some(o) = path {
        let _ = writeln!(out, "worst path {} {:+.2}%", o.case.name, 100.0 * o.path().unwrap().error());
    }
    if let Some((o, r)) = stage {
        let _ = writeln!(out, "worst stage {} {} {:+.2}%", o.case.name, r.pin, 100.0 * r.error());
    }
    out
}

/// The pending key of a case that is not valid
pub fn pending_key(case: &str) -> String {
    format!("miss:paths/{case}")
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

/// Every case of a file, timed by OpenSTA on the written Liberty and by ngspice on the extracted cells,
/// each design's cases in one ngspice job under `build/paths/DESIGN/`
#[allow(clippy::too_many_arguments)]
pub fn run(settings: &Settings, config: &Config, header: &KitHeader, setups: &[CellSetup], models: &[CellModel], liberty: &Path, cases: &[Case], workers: usize) -> Result<Vec<Outcome>> {
    let corner = config.corner(&settings.corner)?;
    let root = &settings.root;
    let mut stems: Vec<&str> = cases.iter().map(|c| c.design.as_str()).collect();
    stems.sort();
    stems.dedup();

    // Designs, their views, and OpenSTA on every case
    let mut timed: Vec<(Loaded, Vec<(usize, StaArrivals)>)> = Vec::new();
    for stem in &stems {
        let loaded = load_design(root, stem)?;
        let dir = settings.build().join("paths").join(stem);
        std::fs::create_dir_all(&dir)?;
        for case in cases.iter().filter(|c| c.design == *stem) {
            cases::check(case, &loaded.design, models).with_context(|| format!("case {}", case.name))?;
        }
        let (spef, sdf_file) = designs::write_views(&loaded.design, models, &loaded.wires, header, &corner.name, &dir)?;
        let mut arrivals = Vec::new();
        for (k, case) in cases.iter().enumerate().filter(|(_, c)| c.design == *stem) {
            let found = time_case(&dir.join(&case.name), liberty, &loaded, spef.as_deref(), &sdf_file, case).with_context(|| format!("case {}", case.name))?;
            arrivals.push((k, found));
        }
        timed.push((loaded, arrivals));
    }

    // ngspice, one job a design
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for (loaded, arrivals) in &timed {
        let members: Vec<(&Case, f64)> = arrivals.iter().map(|(k, a)| (&cases[*k], *a.default.last().unwrap())).collect();
        let (job, plan) = job(settings, config, header, setups, models, loaded, &members, &settings.build().join("paths").join(&loaded.stem).join("ngspice"))?;
        jobs.push(job);
        plans.push(plan);
    }
    let results = spice::run_all(&jobs, workers)?;

    let mut outcomes = Vec::new();
    for (((loaded, arrivals), (job, plan)), result) in timed.iter().zip(jobs.iter().zip(&plans)).zip(results) {
        let result = result.with_context(|| format!("the ngspice job of {}", loaded.stem))?;
        for (id, ((k, sta), plan)) in arrivals.iter().zip(plan).enumerate() {
            let case = &cases[*k];
            let rows = match result.points.get(&id) {
                Some(Err(reason)) => Err(reason.clone()),
                None => Err("ngspice never reached this case".to_string()),
                Some(Ok(())) => {
                    let wave = Waveform::read(&job.dir.join(&plan.file)).with_context(|| format!("case {}", case.name))?;
                    arrivals_of(&wave, plan, case, header, corner.vdd).map(|spice| {
                        let names = std::iter::once((case.start.clone(), case.edge)).chain(case.stages.iter().map(|s| (s.name(), s.edge))).chain(std::iter::once((case.end.clone(), case.end_edge())));
                        names.enumerate().map(|(n, (pin, edge))| StageRow { pin, edge, sta: sta.default[n], spice: spice[n], arnoldi: sta.arnoldi[n], sdf: sta.sdf[n] }).collect()
                    })
                }
            };
            outcomes.push(Outcome { case: case.clone(), rows });
        }
    }
    outcomes.sort_by_key(|o| cases.iter().position(|c| c.name == o.case.name));
    Ok(outcomes)
}

#[cfg(test)]
mod tests;
