// ---------------------------------------------------------------------------
// sdf.rs  net loads, slews and SDF of a test design
// ---------------------------------------------------------------------------

use crate::arcs::{self, Sense, TimingType};
use crate::kit::KitHeader;
use crate::model::{ArcModel, CellModel, TableGroup};
use crate::netlist::Design;
use crate::rcnet::RcNet;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

/// Rise and fall values
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Edges {
    pub rise: f64,
    pub fall: f64,
}

impl Edges {
    fn get(&self, rise: bool) -> f64 {
        if rise {
            self.rise
        } else {
            self.fall
        }
    }
}

/// Net load and slew, as OpenSTA counts them
#[derive(Clone, Debug)]
pub struct NetTiming {
    pub name: String,
    /// SDF names of the driving pins and ports, then of the loads
    pub drivers: Vec<String>,
    pub loads: Vec<String>,
    pub wire: f64,
    pub load: Edges,
    pub slew: Edges,
    /// no arc of the driver reaches the net, so its slew is zero, as OpenSTA takes it
    pub untimed: bool,
}

/// IOPATH delays in seconds: (rise, fall), or (01, 10, 0z, z1, 1z, z0)
#[derive(Clone, Debug, PartialEq)]
pub struct IoPath {
    pub from: String,
    pub edge: Option<&'static str>,
    pub to: String,
    pub condition: Option<String>,
    pub delays: Vec<f64>,
}

#[derive(Clone, Debug)]
pub struct InstanceTiming {
    pub name: String,
    pub cell: String,
    pub paths: Vec<IoPath>,
}

/// A wire's Elmore delay from its driver to one load, with each load pin at its rising and then at its
/// falling capacitance
#[derive(Clone, Debug, PartialEq)]
pub struct Interconnect {
    pub from: String,
    pub to: String,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Clone, Debug)]
pub struct DesignTiming {
    pub design: String,
    pub nets: Vec<NetTiming>,
    pub instances: Vec<InstanceTiming>,
    pub interconnects: Vec<Interconnect>,
}

impl DesignTiming {
    pub fn net(&self, name: &str) -> Option<&NetTiming> {
        self.nets.iter().find(|n| n.name == name)
    }

    pub fn instance(&self, name: &str) -> Option<&InstanceTiming> {
        self.instances.iter().find(|i| i.name == name)
    }
}

// ---------------------------------------------------------------------------
// Connectivity
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
enum Node {
    Port(String),
    Pin(String, String),
}

impl Node {
    fn sdf(&self) -> String {
        match self {
            Node::Port(name) => escape(name),
            Node::Pin(instance, pin) => format!("{}/{}", escape(instance), pin),
        }
    }

    fn rc(&self) -> String {
        match self {
            Node::Port(name) => name.clone(),
            Node::Pin(instance, pin) => format!("{}:{}", instance, pin),
        }
    }
}

// SDF escapes every character outside an identifier, but keeps a trailing bit index
fn escape(name: &str) -> String {
    let (base, bit) = match name.find('[') {
        Some(k) if name.ends_with(']') && name[k + 1..name.len() - 1].chars().all(|c| c.is_ascii_digit()) => (&name[..k], &name[k..]),
        _ => (name, ""),
    };
    let mut out = String::new();
    for c in base.chars() {
        if !(c.is_ascii_alphanumeric() || c == '_') {
            out.push('\\');
        }
        out.push(c);
    }
    out + bit
}

struct Net {
    name: String,
    drivers: Vec<Node>,
    loads: Vec<Node>,
}

fn cell_of<'a>(cells: &'a [CellModel], name: &str, instance: &str) -> Result<&'a CellModel> {
    cells.iter().find(|c| c.name == name).with_context(|| format!("instance {} is of cell {}, which is not in the library", instance, name))
}

fn connectivity(design: &Design, cells: &[CellModel]) -> Result<Vec<Net>> {
    let mut nets = Vec::new();
    for (name, pins) in design.nets() {
        if name == "1'b0" || name == "1'b1" {
            continue;
        }
        let mut drivers = Vec::new();
        let mut loads = Vec::new();
        for port in design.ports.iter().filter(|p| design.port_net(&p.name) == name) {
            match port.direction {
                crate::netlist::Direction::Input => drivers.push(Node::Port(port.name.clone())),
                crate::netlist::Direction::Output => loads.push(Node::Port(port.name.clone())),
            }
        }
        for (instance, pin) in pins {
            let cell_name = &design.instance(&instance).with_context(|| format!("no instance {}", instance))?.cell;
            let cell = cell_of(cells, cell_name, &instance)?;
            if cell.outputs.iter().any(|o| o.name == pin) {
                drivers.push(Node::Pin(instance, pin));
            } else if cell.inputs.iter().any(|i| i.name == pin) {
                loads.push(Node::Pin(instance, pin));
            } else {
                bail!("instance {} connects pin {}, which {} does not have", instance, pin, cell.name);
            }
        }
        match drivers.len() {
            0 => bail!("net {} has no driver", name),
            1 => {}
            _ => {
                for driver in &drivers {
                    let shared = match driver {
                        Node::Pin(instance, pin) => {
                            let cell = cell_of(cells, &design.instance(instance).context("no instance")?.cell, instance)?;
                            cell.outputs.iter().any(|o| &o.name == pin && o.three_state.is_some())
                        }
                        Node::Port(_) => false,
                    };
                    if !shared {
                        bail!("net {} has {} drivers, and {} is not a three-state output", name, drivers.len(), driver.sdf());
                    }
                }
            }
        }
        nets.push(Net { name, drivers, loads });
    }
    Ok(nets)
}

// ---------------------------------------------------------------------------
// Loads, slews and delays
// ---------------------------------------------------------------------------

// Input edge of an arc's output edge; a three-state arc turns both outputs on, or both off, with
// one input edge, as OpenSTA times it
fn input_rises(arc: &ArcModel, output_rises: bool) -> bool {
    match (arc.timing_type, arc.sense) {
        (TimingType::Combinational, Sense::PositiveUnate) => output_rises,
        (TimingType::Combinational, Sense::NegativeUnate) => !output_rises,
        (_, sense) => sense == Sense::PositiveUnate,
    }
}

fn lookup(cell: &CellModel, arc: &ArcModel, group: TableGroup, slew: f64, load: f64) -> Result<f64> {
    let table = arc.table(group).with_context(|| format!("{} {} has no {} table", cell.name, arc.key(), group.liberty()))?;
    Ok(table.table.lookup(slew, load))
}

/// Loads, slews, IOPATHs and INTERCONNECTs of a design
pub fn timing(design: &Design, cells: &[CellModel], wires: &[RcNet], port_slew: f64) -> Result<DesignTiming> {
    let nets = connectivity(design, cells)?;
    let instance_cell = |instance: &str| -> Result<&CellModel> { cell_of(cells, &design.instance(instance).with_context(|| format!("no instance {}", instance))?.cell, instance) };
    for wire in wires {
        if !nets.iter().any(|n| n.name == wire.name) {
            bail!("RC net {} is not a net of {}", wire.name, design.name);
        }
    }

    // Loads
    let mut loads = Vec::new();
    for net in &nets {
        let wire = wires.iter().find(|w| w.name == net.name);
        let mut load = Edges::default();
        if let Some(wire) = wire {
            let pins: Vec<String> = net.drivers.iter().chain(&net.loads).map(Node::rc).collect();
            let mut missing: Vec<&String> = pins.iter().filter(|p| !wire.pins.contains(p)).collect();
            missing.extend(wire.pins.iter().filter(|p| !pins.contains(p)));
            if !missing.is_empty() {
                bail!("RC net {} and the netlist disagree on the pins {:?}", net.name, missing);
            }
            load.rise = wire.wire_capacitance();
            load.fall = load.rise;
        }
        for node in net.loads.iter().chain(&net.drivers) {
            if let Node::Pin(instance, pin) = node {
                let cell = instance_cell(instance)?;
                let (rise, fall) = match cell.inputs.iter().find(|i| &i.name == pin) {
                    Some(input) => (input.rise_capacitance, input.fall_capacitance),
                    None => cell.outputs.iter().find(|o| &o.name == pin).and_then(|o| o.capacitance).unwrap_or((0.0, 0.0)),
                };
                load.rise += rise;
                load.fall += fall;
            }
        }
        loads.push((load, wire.map(|w| w.wire_capacitance()).unwrap_or(0.0)));
    }

    // Slews in signal order
    let mut slews: Vec<Option<(Edges, bool)>> = vec![None; nets.len()];
    let net_of = |instance: &str, pin: &str| -> Result<usize> {
        nets.iter()
            .position(|n| n.loads.iter().chain(&n.drivers).any(|node| node == &Node::Pin(instance.to_string(), pin.to_string())))
            .with_context(|| format!("pin {}/{} is on no net", instance, pin))
    };
    loop {
        let mut progressed = false;
        for k in 0..nets.len() {
            if slews[k].is_some() {
                continue;
            }
            let mut slew = Edges::default();
            let mut timed = false;
            let mut ready = true;
            for driver in &nets[k].drivers {
                let Node::Pin(instance, pin) = driver else {
                    slew = Edges { rise: port_slew, fall: port_slew };
                    timed = true;
                    continue;
                };
                let cell = instance_cell(instance)?;
                for arc in cell.arcs.iter().filter(|a| &a.output == pin && a.timing_type != TimingType::ThreeStateDisable) {
                    let Some(input) = design.instance(instance).and_then(|i| i.pins.iter().find(|(p, _)| p == &arc.related_pin)).map(|(_, n)| n.clone()) else {
                        continue;
                    };
                    if input == "1'b0" || input == "1'b1" {
                        continue;
                    }
                    let Some((input_slew, _)) = slews[net_of(instance, &arc.related_pin)?] else {
                        ready = false;
                        continue;
                    };
                    let (load, _) = loads[k];
                    for rises in [true, false] {
                        let group = if rises { TableGroup::RiseTransition } else { TableGroup::FallTransition };
                        let value = lookup(cell, arc, group, input_slew.get(input_rises(arc, rises)), load.get(rises))?;
                        if rises {
                            slew.rise = slew.rise.max(value);
                        } else {
                            slew.fall = slew.fall.max(value);
                        }
                    }
                    timed = true;
                }
            }
            if ready {
                slews[k] = Some((slew, !timed));
                progressed = true;
            }
        }
        if slews.iter().all(Option::is_some) {
            break;
        }
        if !progressed {
            let stuck: Vec<&str> = nets.iter().zip(&slews).filter(|(_, s)| s.is_none()).map(|(n, _)| n.name.as_str()).collect();
            bail!("{} has a combinational loop through the nets {:?}", design.name, stuck);
        }
    }
    let net_timing: Vec<NetTiming> = nets
        .iter()
        .zip(&loads)
        .zip(&slews)
        .map(|((net, (load, wire)), slew)| {
            let (slew, untimed) = slew.expect("every slew is set");
            NetTiming { name: net.name.clone(), drivers: net.drivers.iter().map(Node::sdf).collect(), loads: net.loads.iter().map(Node::sdf).collect(), wire: *wire, load: *load, slew, untimed }
        })
        .collect();

    // IOPATHs
    let mut instances = Vec::new();
    for instance in &design.instances {
        let cell = instance_cell(&instance.name)?;
        let tied = |pin: &str| instance.pins.iter().any(|(p, net)| p == pin && (net == "1'b0" || net == "1'b1"));
        let slew_at = |pin: &str| -> Result<Edges> {
            if tied(pin) {
                return Ok(Edges::default());
            }
            Ok(net_timing[net_of(&instance.name, pin)?].slew)
        };
        let load_at = |pin: &str| -> Result<Edges> { Ok(net_timing[net_of(&instance.name, pin)?].load) };
        let mut paths = Vec::new();
        for arc in &cell.arcs {
            if !instance.pins.iter().any(|(p, _)| p == &arc.output) || !instance.pins.iter().any(|(p, _)| p == &arc.related_pin) {
                continue;
            }
            let condition = arc.when.as_deref().map(arcs::sdf_cond).transpose()?;
            let input = slew_at(&arc.related_pin)?;
            let load = load_at(&arc.output)?;
            let delay = |arc: &ArcModel, rises: bool| -> Result<f64> {
                let group = if rises { TableGroup::CellRise } else { TableGroup::CellFall };
                lookup(cell, arc, group, input.get(input_rises(arc, rises)), load.get(rises))
            };
            match arc.timing_type {
                TimingType::Combinational => {
                    match cell.partner(arc, TimingType::Combinational) {
                        None => paths.push(IoPath { from: arc.related_pin.clone(), edge: None, to: arc.output.clone(), condition, delays: vec![delay(arc, true)?, delay(arc, false)?] }),

                        // Both senses: the input edge tells the arcs apart
                        Some(_) if arc.sense == Sense::NegativeUnate => {}
                        Some(negative) => {
                            paths.push(IoPath { from: arc.related_pin.clone(), edge: Some("posedge"), to: arc.output.clone(), condition: condition.clone(), delays: vec![delay(arc, true)?, delay(negative, false)?] });
                            paths.push(IoPath { from: arc.related_pin.clone(), edge: Some("negedge"), to: arc.output.clone(), condition, delays: vec![delay(negative, true)?, delay(arc, false)?] });
                        }
                    }
                }
                TimingType::ThreeStateEnable => {
                    let disable = cell.partner(arc, TimingType::ThreeStateDisable).with_context(|| format!("{}: the enable arc {} has no disable arc", cell.name, arc.key()))?;
                    let (z1, z0) = (delay(arc, true)?, delay(arc, false)?);
                    let (zero_z, one_z) = (delay(disable, true)?, delay(disable, false)?);
                    paths.push(IoPath { from: arc.related_pin.clone(), edge: None, to: arc.output.clone(), condition, delays: vec![z1, z0, zero_z, z1, one_z, z0] });
                }
                TimingType::ThreeStateDisable => {
                    if cell.partner(arc, TimingType::ThreeStateEnable).is_none() {
                        bail!("{}: the disable arc {} has no enable arc", cell.name, arc.key());
                    }
                }
            }
        }
        instances.push(InstanceTiming { name: instance.name.clone(), cell: cell.name.clone(), paths });
    }

    // INTERCONNECTs: the Elmore delays of an RC net for a rising and a falling edge, each with every load
    // pin at that edge's capacitance as OpenSTA takes it; zero on an ideal net
    let mut interconnects = Vec::new();
    for (net, timing) in nets.iter().zip(&net_timing) {
        let wire = wires.iter().find(|w| w.name == net.name);
        let mut rise_caps = BTreeMap::new();
        let mut fall_caps = BTreeMap::new();
        for node in &net.loads {
            if let Node::Pin(instance, pin) = node {
                let input = instance_cell(instance)?.inputs.iter().find(|i| &i.name == pin).context("load pin is not an input")?;
                rise_caps.insert(node.rc(), input.rise_capacitance);
                fall_caps.insert(node.rc(), input.fall_capacitance);
            }
        }
        for driver in &net.drivers {
            let delays = match wire {
                Some(wire) => Some((
                    wire.elmore(&driver.rc(), &rise_caps).with_context(|| format!("Elmore delays of {}", net.name))?,
                    wire.elmore(&driver.rc(), &fall_caps).with_context(|| format!("Elmore delays of {}", net.name))?,
                )),
                None => None,
            };
            for load in &net.loads {
                let (rise, fall) = match &delays {
                    Some((r, f)) => (
                        *r.get(&load.rc()).with_context(|| format!("no Elmore delay to {} on {}", load.rc(), net.name))?,
                        *f.get(&load.rc()).with_context(|| format!("no Elmore delay to {} on {}", load.rc(), net.name))?,
                    ),
                    None => (0.0, 0.0),
                };
                interconnects.push(Interconnect { from: driver.sdf(), to: load.sdf(), rise, fall });
            }
        }
        let _ = timing;
    }
    Ok(DesignTiming { design: design.name.clone(), nets: net_timing, instances, interconnects })
}

// ---------------------------------------------------------------------------
// SDF text
// ---------------------------------------------------------------------------

/// SDF 3.0 text
pub fn write(timing: &DesignTiming, header: &KitHeader, corner: &str) -> Result<String> {
    let unit = header.time_unit_seconds;
    let timescale = match header.time_unit.as_str() {
        "1ns" => "1ns",
        "1ps" => "1ps",
        other => bail!("time_unit {:?} has no SDF timescale here", other),
    };
    let triple = |seconds: f64| {
        let v = format!("{:.6}", seconds / unit);
        format!("({v}:{v}:{v})")
    };
    let conditions = &header.operating_conditions;
    let mut out = String::new();
    let _ = writeln!(out, "(DELAYFILE");
    let _ = writeln!(out, "  (SDFVERSION \"3.0\")");
    let _ = writeln!(out, "  (DESIGN \"{}\")", timing.design);
    let _ = writeln!(out, "  (VENDOR \"egwave\")");
    let _ = writeln!(out, "  (PROGRAM \"egwave\")");
    let _ = writeln!(out, "  (VERSION \"{}\")", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(out, "  (DIVIDER /)");
    let _ = writeln!(out, "  (VOLTAGE {v:.3}:{v:.3}:{v:.3})", v = conditions.voltage);
    let _ = writeln!(out, "  (PROCESS \"{}\")", corner);
    let _ = writeln!(out, "  (TEMPERATURE {t:.3}:{t:.3}:{t:.3})", t = conditions.temperature);
    let _ = writeln!(out, "  (TIMESCALE {})", timescale);
    if !timing.interconnects.is_empty() {
        let _ = writeln!(out, "  (CELL");
        let _ = writeln!(out, "    (CELLTYPE \"{}\")", timing.design);
        let _ = writeln!(out, "    (INSTANCE)");
        let _ = writeln!(out, "    (DELAY");
        let _ = writeln!(out, "      (ABSOLUTE");
        for wire in &timing.interconnects {
            let _ = writeln!(out, "        (INTERCONNECT {} {} {} {})", wire.from, wire.to, triple(wire.rise), triple(wire.fall));
        }
        let _ = writeln!(out, "      )");
        let _ = writeln!(out, "    )");
        let _ = writeln!(out, "  )");
    }
    for instance in timing.instances.iter().filter(|i| !i.paths.is_empty()) {
        let _ = writeln!(out, "  (CELL");
        let _ = writeln!(out, "    (CELLTYPE \"{}\")", instance.cell);
        let _ = writeln!(out, "    (INSTANCE {})", escape(&instance.name));
        let _ = writeln!(out, "    (DELAY");
        let _ = writeln!(out, "      (ABSOLUTE");
        for path in &instance.paths {
            let from = match path.edge {
                Some(edge) => format!("({} {})", edge, path.from),
                None => path.from.clone(),
            };
            let values: Vec<String> = path.delays.iter().map(|d| triple(*d)).collect();
            let iopath = format!("(IOPATH {} {} {})", from, path.to, values.join(" "));
            match &path.condition {
                Some(condition) => {
                    let _ = writeln!(out, "        (COND {} {})", condition, iopath);
                }
                None => {
                    let _ = writeln!(out, "        {}", iopath);
                }
            }
        }
        let _ = writeln!(out, "      )");
        let _ = writeln!(out, "    )");
        let _ = writeln!(out, "  )");
    }
    let _ = writeln!(out, ")");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{InputModel, OutputModel, Quantity, TableModel, Variable};
    use crate::table::Table2;
    use std::path::Path;

    const SLEWS: [f64; 2] = [1e-11, 1e-9];
    const LOADS: [f64; 2] = [1e-15, 1e-13];

    // value = base + 0.1 x slew + 1000 ohm x load, so each lookup has a hand value
    fn table(base: f64) -> TableModel {
        let values = SLEWS.iter().map(|s| LOADS.iter().map(|c| base + 0.1 * s + 1e3 * c).collect()).collect();
        TableModel { variable_1: Variable::InputNetTransition, variable_2: Some(Variable::TotalOutputNetCapacitance), unit: Quantity::Time, table: Table2::new(SLEWS.to_vec(), LOADS.to_vec(), values).unwrap() }
    }

    fn hand(base: f64, slew: f64, load: f64) -> f64 {
        base + 0.1 * slew + 1e3 * load
    }

    fn arc(pin: &str, output: &str, sense: Sense, timing_type: TimingType, base: f64) -> ArcModel {
        ArcModel {
            related_pin: pin.into(),
            output: output.into(),
            sense,
            timing_type,
            states: Vec::new(),
            when: None,
            tables: vec![
                (TableGroup::CellRise, table(base)),
                (TableGroup::CellFall, table(base + 10e-12)),
                (TableGroup::RiseTransition, table(base + 20e-12)),
                (TableGroup::FallTransition, table(base + 30e-12)),
            ],
            slowest_rise: Vec::new(),
            slowest_fall: Vec::new(),
            full_grid_states: vec![0],
            receiver: Vec::new(),
        }
    }

    fn cell(name: &str, inputs: &[(&str, f64, f64)], output: &str, function: &str, arcs: Vec<ArcModel>) -> CellModel {
        CellModel {
            name: name.into(),
            area: 1.0,
            inputs: inputs.iter().map(|(n, r, f)| InputModel { name: n.to_string(), rise_capacitance: *r, fall_capacitance: *f, receiver: Vec::new() }).collect(),
            outputs: vec![OutputModel { name: output.into(), function: function.into(), three_state: None, capacitance: None, max_capacitance: 1e-13, max_capacitance_arc: "A".into() }],
            arcs,
            points: Vec::new(),
        }
    }

    fn library() -> Vec<CellModel> {
        let mut tri = cell("tri", &[("A", 1e-15, 1e-15), ("E", 1.5e-15, 1.5e-15)], "Z", "A", vec![arc("A", "Z", Sense::PositiveUnate, TimingType::Combinational, 60e-12), arc("E", "Z", Sense::NegativeUnate, TimingType::ThreeStateEnable, 70e-12)]);
        let mut disable = arc("E", "Z", Sense::PositiveUnate, TimingType::ThreeStateDisable, 80e-12);
        disable.tables.truncate(2);
        for (_, t) in disable.tables.iter_mut() {
            let column = t.table.values.iter().map(|row| vec![row[0]]).collect();
            t.variable_2 = None;
            t.table = Table2::new(SLEWS.to_vec(), vec![LOADS[0]], column).unwrap();
        }
        tri.arcs.push(disable);
        tri.outputs[0].three_state = Some("E".into());
        tri.outputs[0].capacitance = Some((4e-15, 3e-15));
        vec![
            cell("inv", &[("A", 2e-15, 3e-15)], "Y", "!A", vec![arc("A", "Y", Sense::NegativeUnate, TimingType::Combinational, 10e-12)]),
            cell("xor", &[("A", 1e-15, 1e-15), ("B", 1e-15, 1e-15)], "Y", "A^B", vec![
                arc("A", "Y", Sense::PositiveUnate, TimingType::Combinational, 30e-12),
                arc("A", "Y", Sense::NegativeUnate, TimingType::Combinational, 40e-12),
                arc("B", "Y", Sense::PositiveUnate, TimingType::Combinational, 50e-12),
            ]),
            tri,
        ]
    }

    const CHAIN: &str = "module chain (a, b, e, y);\n  input a, b, e;\n  output y;\n  wire n1, n2, n3, en;\n\
                         inv u1 (.A(a), .Y(n1));\n  inv u2 (.A(n1), .Y(n2));\n  xor u3 (.A(n2), .B(b), .Y(n3));\n  inv u5 (.A(e), .Y(en));\n\
                         tri u4 (.A(n3), .E(en), .Z(y));\nendmodule\n";

    const NET: &str = "net n1\n  pin u1:Y\n  pin u2:A\n  res u1:Y n1:1 100\n  res n1:1 u2:A 200\n  cap n1:1 5.0\nend\n";

    fn chain() -> Design {
        crate::netlist::parse(CHAIN).unwrap()
    }

    #[test]
    fn slews_and_loads_follow_the_signal() {
        let wires = crate::rcnet::parse(NET).unwrap();
        let timing = timing(&chain(), &library(), &wires, 50e-12).unwrap();

        // n1: 5 fF of wire plus u2's 2 fF rising or 3 fF falling
        let n1 = timing.net("n1").unwrap();
        assert!((n1.load.rise - 7e-15).abs() < 1e-24 && (n1.load.fall - 8e-15).abs() < 1e-24);

        // u1's output rises when a falls: rise transition at the port slew and the rising load
        assert!((n1.slew.rise - hand(30e-12, 50e-12, 7e-15)).abs() < 1e-18);
        assert!((n1.slew.fall - hand(40e-12, 50e-12, 8e-15)).abs() < 1e-18);

        // u2's rise delay takes n1's fall slew, its fall delay n1's rise slew
        let n2 = timing.net("n2").unwrap();
        let u2 = &timing.instance("u2").unwrap().paths[0];
        assert!((u2.delays[0] - hand(10e-12, n1.slew.fall, n2.load.rise)).abs() < 1e-18);
        assert!((u2.delays[1] - hand(20e-12, n1.slew.rise, n2.load.fall)).abs() < 1e-18);

        // a three-state driver loads its own net
        let y = timing.net("y").unwrap();
        assert!((y.load.rise - 4e-15).abs() < 1e-24 && (y.load.fall - 3e-15).abs() < 1e-24);
    }

    #[test]
    fn arcs_of_both_senses_are_told_apart_by_the_input_edge() {
        let timing = timing(&chain(), &library(), &[], 50e-12).unwrap();
        let n2 = timing.net("n2").unwrap();
        let n3 = timing.net("n3").unwrap();
        let paths = &timing.instance("u3").unwrap().paths;
        let rising = paths.iter().find(|p| p.edge == Some("posedge")).unwrap();
        let falling = paths.iter().find(|p| p.edge == Some("negedge")).unwrap();

        // posedge A: the positive arc's rise and the negative arc's fall, both at A's rising slew
        assert!((rising.delays[0] - hand(30e-12, n2.slew.rise, n3.load.rise)).abs() < 1e-18);
        assert!((rising.delays[1] - hand(50e-12, n2.slew.rise, n3.load.fall)).abs() < 1e-18);
        assert!((falling.delays[0] - hand(40e-12, n2.slew.fall, n3.load.rise)).abs() < 1e-18);
        assert!((falling.delays[1] - hand(40e-12, n2.slew.fall, n3.load.fall)).abs() < 1e-18);
        assert!(paths.iter().any(|p| p.from == "B" && p.edge.is_none()));

        // the slower arc sets each output slew, whatever the order of the arcs
        let expected = hand(50e-12, n2.slew.rise, n3.load.rise).max(hand(60e-12, n2.slew.fall, n3.load.rise)).max(hand(70e-12, 50e-12, n3.load.rise));
        assert!((n3.slew.rise - expected).abs() < 1e-18);
        let mut reversed = library();
        reversed[1].arcs.reverse();
        let again = super::timing(&chain(), &reversed, &[], 50e-12).unwrap();
        assert_eq!(again.net("n3").unwrap().slew, n3.slew);
    }

    #[test]
    fn a_three_state_path_has_six_delays() {
        let timing = timing(&chain(), &library(), &[], 50e-12).unwrap();
        let y = timing.net("y").unwrap();
        let en = timing.net("en").unwrap();
        assert!((en.slew.rise - en.slew.fall).abs() > 5e-12, "the enable's edges need unequal slews");
        let enable = timing.instance("u4").unwrap().paths.iter().find(|p| p.from == "E").unwrap().clone();
        assert_eq!(enable.delays.len(), 6);

        // E falling turns Z on to either level (negative unate), E rising turns it off (positive unate)
        assert!((enable.delays[3] - hand(70e-12, en.slew.fall, y.load.rise)).abs() < 1e-18);
        assert!((enable.delays[5] - hand(80e-12, en.slew.fall, y.load.fall)).abs() < 1e-18);
        assert!((enable.delays[2] - hand(80e-12, en.slew.rise, LOADS[0])).abs() < 1e-18);
        assert!((enable.delays[4] - hand(90e-12, en.slew.rise, LOADS[0])).abs() < 1e-18);
        assert_eq!((enable.delays[0], enable.delays[1]), (enable.delays[3], enable.delays[5]));

        // Z's slews follow the enabling edge too
        let a = timing.net("n3").unwrap();
        let rise = hand(80e-12, a.slew.rise, y.load.rise).max(hand(90e-12, en.slew.fall, y.load.rise));
        assert!((y.slew.rise - rise).abs() < 1e-18);
        let text = write(&timing, &header(), "tt_025C_1v80").unwrap();
        assert!(text.contains("(IOPATH E Z (0.0"));
        assert!(text.contains("(IOPATH (posedge A) Y "));
        assert!(text.contains("(INTERCONNECT a u1/A (0.000000:0.000000:0.000000) (0.000000:0.000000:0.000000))"));
    }

    #[test]
    fn an_iopath_is_written_at_its_table_value_in_nanoseconds() {
        let wires = crate::rcnet::parse(&format!("{NET}net n2\n  pin u2:Y\n  pin u3:A\n  res u2:Y n2:1 100\n  res n2:1 u3:A 100\n  cap n2:1 4.0\nend\n")).unwrap();
        let library = library();
        let timing = timing(&chain(), &library, &wires, 50e-12).unwrap();

        // u2 rises at n1's 53 ps falling slew and falls at its 42 ps rising slew, into 4 fF of wire and u3's 1 fF
        let n1 = timing.net("n1").unwrap();
        assert!((n1.slew.rise - 42e-12).abs() < 1e-18 && (n1.slew.fall - 53e-12).abs() < 1e-18);
        let bilinear = |group: TableGroup, slew: f64, load: f64| {
            let values = &library[0].arcs[0].table(group).unwrap().table.values;
            let u = (slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0]);
            let v = (load - LOADS[0]) / (LOADS[1] - LOADS[0]);
            (1.0 - u) * ((1.0 - v) * values[0][0] + v * values[0][1]) + u * ((1.0 - v) * values[1][0] + v * values[1][1])
        };
        let rise = bilinear(TableGroup::CellRise, 53e-12, 5e-15);
        let fall = bilinear(TableGroup::CellFall, 42e-12, 5e-15);
        assert!((rise - 20.3e-12).abs() < 1e-18 && (fall - 29.2e-12).abs() < 1e-18);

        // six decimals of a nanosecond, rise first
        let text = write(&timing, &header(), "tt_025C_1v80").unwrap();
        let block = text.split("(INSTANCE u2)").nth(1).unwrap().split("(CELL").next().unwrap();
        let line = format!("(IOPATH A Y ({r:.6}:{r:.6}:{r:.6}) ({f:.6}:{f:.6}:{f:.6}))", r = rise / 1e-9, f = fall / 1e-9);
        assert_eq!(line, "(IOPATH A Y (0.020300:0.020300:0.020300) (0.029200:0.029200:0.029200))");
        assert!(block.contains(&line), "no `{line}` in\n{block}");
    }

    #[test]
    fn a_net_is_untimed_exactly_when_no_arc_of_its_driver_reaches_it() {
        let mut library = library();
        library.push(cell("hold", &[("A", 2e-15, 3e-15)], "Y", "A", Vec::new()));
        let design = crate::netlist::parse(&CHAIN.replace("inv u2", "hold u2")).unwrap();
        let timing = timing(&design, &library, &[], 50e-12).unwrap();

        // u2's cell has no timing groups; every other net has a port or a timed arc behind it
        let untimed: Vec<&str> = timing.nets.iter().filter(|n| n.untimed).map(|n| n.name.as_str()).collect();
        assert_eq!(untimed, vec!["n2"]);
        assert!(!timing.net("n1").unwrap().untimed && !timing.net("a").unwrap().untimed);
        assert_eq!(timing.net("n2").unwrap().slew, Edges::default());
        assert!(timing.instance("u2").unwrap().paths.is_empty());
    }

    #[test]
    fn a_pin_tied_to_a_constant_is_timed_at_zero_slew() {
        let tied = crate::netlist::parse(&CHAIN.replace(".B(b)", ".B(1'b0)")).unwrap();
        let timing = timing(&tied, &library(), &[], 50e-12).unwrap();
        let n3 = timing.net("n3").unwrap();
        let path = timing.instance("u3").unwrap().paths.iter().find(|p| p.from == "B").unwrap().clone();
        assert!((path.delays[0] - hand(50e-12, 0.0, n3.load.rise)).abs() < 1e-18);
    }

    #[test]
    fn interconnects_carry_the_elmore_delay() {
        let wires = crate::rcnet::parse(NET).unwrap();
        let timing = timing(&chain(), &library(), &wires, 50e-12).unwrap();

        // 100 ohm x (5 fF + C) + 200 ohm x C, u2's pin at 2 fF rising and 3 fF falling
        let wire = timing.interconnects.iter().find(|w| w.to == "u2/A").unwrap();
        assert_eq!(wire.from, "u1/Y");
        assert!((wire.rise - (100.0 * 7.0e-15 + 200.0 * 2.0e-15)).abs() < 1e-20, "{wire:?}");
        assert!((wire.fall - (100.0 * 8.0e-15 + 200.0 * 3.0e-15)).abs() < 1e-20, "{wire:?}");
        let text = write(&timing, &crate::kit::read_header(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap(), "tt_025C_1v80").unwrap();
        assert!(text.contains("(INTERCONNECT u1/Y u2/A (0.001100:0.001100:0.001100) (0.001400:0.001400:0.001400))"), "{text}");
    }

    #[test]
    fn garbled_designs_fail_with_their_reason() {
        let library = library();
        let unknown = crate::netlist::parse(&CHAIN.replace("inv u2", "nand u2")).unwrap();
        let error = format!("{:#}", timing(&unknown, &library, &[], 50e-12).unwrap_err());
        assert!(error.contains("cell nand, which is not in the library"), "{error}");

        // a pin of the netlist missing from the RC net, and an RC net of no netlist net
        let missing = crate::rcnet::parse(&NET.replace("  pin u2:A\n", "  pin u2:A\n  pin u3:A\n").replace("cap n1:1 5.0", "cap n1:1 5.0\n  res n1:1 u3:A 10")).unwrap();
        let error = format!("{:#}", timing(&chain(), &library, &missing, 50e-12).unwrap_err());
        assert!(error.contains("disagree on the pins"), "{error}");
        let stranger = crate::rcnet::parse(&NET.replace("net n1", "net n9").replace("n1:1", "n9:1")).unwrap();
        assert!(timing(&chain(), &library, &stranger, 50e-12).is_err());

        // two ordinary drivers on a net, and a loop
        let shorted = crate::netlist::parse(&CHAIN.replace(".Y(n2)", ".Y(n1)").replace(".A(n2)", ".A(n1)")).unwrap();
        let error = format!("{:#}", timing(&shorted, &library, &[], 50e-12).unwrap_err());
        assert!(error.contains("not a three-state output"), "{error}");
        let looped = crate::netlist::parse(&CHAIN.replace("inv u1 (.A(a)", "inv u1 (.A(n2)")).unwrap();
        let error = format!("{:#}", timing(&looped, &library, &[], 50e-12).unwrap_err());
        assert!(error.contains("loop"), "{error}");
    }

    #[test]
    fn names_outside_identifiers_are_escaped() {
        assert_eq!(escape("a[3]"), "a[3]");
        assert_eq!(escape("u1.c"), "u1\\.c");
        assert_eq!(escape("x[y]"), "x\\[y\\]");
    }

    fn header() -> KitHeader {
        crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }
}
