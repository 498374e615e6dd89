// ---------------------------------------------------------------------------
// spef.rs  SPEF reader and writer for RC nets
// ---------------------------------------------------------------------------

use crate::rcnet::RcNet;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

// SPEF unit names and their values in SI units
const TIME: [(&str, f64); 2] = [("PS", 1e-12), ("NS", 1e-9)];
const CAPACITANCE: [(&str, f64); 2] = [("FF", 1e-15), ("PF", 1e-12)];
const RESISTANCE: [(&str, f64); 2] = [("OHM", 1.0), ("KOHM", 1e3)];
const INDUCTANCE: [(&str, f64); 3] = [("HENRY", 1.0), ("MH", 1e-3), ("UH", 1e-6)];

/// SPEF unit lines, such as (1.0, "NS")
#[derive(Debug, Clone, PartialEq)]
pub struct Units {
    pub time: (f64, String),
    pub capacitance: (f64, String),
    pub resistance: (f64, String),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Bidirectional,
}

/// Direction of a pin node, and the cell of an instance pin. A design's input port drives its net
/// but is written with direction I.
#[derive(Debug, Clone, PartialEq)]
pub struct PinInfo {
    pub direction: Direction,
    pub cell: Option<String>,
}

impl Units {
    /// Units from the Liberty header strings, such as "1ns", (1.0, "pf") and "1kohm"
    pub fn from_liberty(time_unit: &str, capacitive_load_unit: (f64, &str), pulling_resistance_unit: &str) -> Result<Units> {
        let (value, name) = capacitive_load_unit;
        let time = format!("time_unit \"{}\"", time_unit);
        let capacitance = format!("capacitive_load_unit ({}, {})", value, name);
        let resistance = format!("pulling_resistance_unit \"{}\"", pulling_resistance_unit);
        Ok(Units {
            time: unit(&time, time_unit, &TIME)?,
            capacitance: unit(&capacitance, &format!("{}{}", value, name), &CAPACITANCE)?,
            resistance: unit(&resistance, pulling_resistance_unit, &RESISTANCE)?,
        })
    }
}

// A positive number followed by one of the unit names, in either case
fn unit(what: &str, text: &str, names: &[(&str, f64)]) -> Result<(f64, String)> {
    let split = text.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(text.len());
    let value: f64 = text[..split].trim().parse().map_err(|_| anyhow!("{} has no number", what))?;
    if !(value.is_finite() && value > 0.0) {
        bail!("{} must be positive", what);
    }
    let name = text[split..].trim().to_ascii_uppercase();
    if !names.iter().any(|(known, _)| *known == name) {
        let known: Vec<&str> = names.iter().map(|(known, _)| *known).collect();
        bail!("{} is not in {}", what, known.join(" or ").to_lowercase());
    }
    Ok((value, name))
}

// Size of one unit in SI units
fn scale(what: &str, unit: &(f64, String), names: &[(&str, f64)]) -> Result<f64> {
    match names.iter().find(|(known, _)| *known == unit.1) {
        Some((_, size)) if unit.0.is_finite() && unit.0 > 0.0 => Ok(unit.0 * size),
        _ => bail!("no SPEF {} unit {} {}", what, unit.0, unit.1),
    }
}

// Six significant digits without an exponent
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let decimals = (5 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{:.*}", decimals, value);
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

// Names are written as they are, so characters that SPEF escapes are refused
fn plain(name: &str) -> Result<&str> {
    let allowed = |c: char| c.is_ascii_alphanumeric() || "_[]:/".contains(c);
    if name.is_empty() || !name.chars().all(allowed) {
        bail!("name `{}` needs escaping in SPEF", name);
    }
    Ok(name)
}

fn code(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "I",
        Direction::Output => "O",
        Direction::Bidirectional => "B",
    }
}

// ---- Writer -----------------------------------------------------------------

pub fn write(design: &str, nets: &[RcNet], pins: &dyn Fn(&str) -> Result<PinInfo>, units: &Units) -> Result<String> {
    scale("time", &units.time, &TIME)?;
    let farads = scale("capacitance", &units.capacitance, &CAPACITANCE)?;
    let ohms = scale("resistance", &units.resistance, &RESISTANCE)?;
    if nets.is_empty() {
        bail!("design {} has no nets for its SPEF", design);
    }

    // Connections and ports
    let mut owner: BTreeMap<&str, &str> = BTreeMap::new();
    let mut ports: Vec<String> = Vec::new();
    let mut connections: Vec<Vec<String>> = Vec::new();
    for net in nets {
        plain(&net.name)?;
        if connections.len() != nets.iter().position(|other| other.name == net.name).unwrap() {
            bail!("net {} given twice", net.name);
        }
        let mut lines = Vec::new();
        let mut driven = false;
        for pin in &net.pins {
            if let Some(other) = owner.insert(plain(pin)?, &net.name) {
                bail!("pin {} is on nets {} and {}", pin, other, net.name);
            }
            let info = pins(pin).map_err(|e| anyhow!("net {}: {:#}", net.name, e))?;
            let direction = code(info.direction);
            match (pin.contains(':'), info.cell) {
                (true, Some(cell)) => {
                    driven |= info.direction != Direction::Input;
                    lines.push(format!("*I {} {} *D {}", pin, direction, plain(&cell)?));
                }
                (false, None) => {
                    driven |= info.direction != Direction::Output;
                    ports.push(format!("{} {}", pin, direction));
                    lines.push(format!("*P {} {}", pin, direction));
                }
                (true, None) => bail!("net {}: instance pin {} has no cell", net.name, pin),
                (false, Some(cell)) => bail!("net {}: port {} was given the cell {}", net.name, pin, cell),
            }
        }
        if !driven {
            bail!("net {} has no driver among {}", net.name, net.pins.join(" "));
        }
        connections.push(lines);
    }

    // Header
    let mut text = String::new();
    writeln!(text, "*SPEF \"IEEE 1481-1998\"")?;
    writeln!(text, "*DESIGN \"{}\"", design)?;
    writeln!(text, "*DATE \"egwave build\"")?;
    writeln!(text, "*VENDOR \"egwave\"")?;
    writeln!(text, "*PROGRAM \"egwave\"")?;
    writeln!(text, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION"))?;
    writeln!(text, "*DESIGN_FLOW \"PIN_CAP NONE\"")?;
    writeln!(text, "*DIVIDER /")?;
    writeln!(text, "*DELIMITER :")?;
    writeln!(text, "*BUS_DELIMITER [ ]")?;
    writeln!(text, "*T_UNIT {} {}", units.time.0, units.time.1)?;
    writeln!(text, "*C_UNIT {} {}", units.capacitance.0, units.capacitance.1)?;
    writeln!(text, "*R_UNIT {} {}", units.resistance.0, units.resistance.1)?;
    writeln!(text, "*L_UNIT 1 HENRY")?;
    if !ports.is_empty() {
        writeln!(text, "\n*PORTS")?;
        for port in &ports {
            writeln!(text, "{}", port)?;
        }
    }

    // Nets
    for (net, lines) in nets.iter().zip(&connections) {
        writeln!(text, "\n*D_NET {} {}", net.name, number(net.wire_capacitance() / farads))?;
        writeln!(text, "*CONN")?;
        for line in lines {
            writeln!(text, "{}", line)?;
        }
        if !net.capacitors.is_empty() {
            writeln!(text, "*CAP")?;
        }
        for (k, (node, value)) in net.capacitors.iter().enumerate() {
            if !(value.is_finite() && *value >= 0.0) {
                bail!("net {}: capacitance {:e} F on {}", net.name, value, node);
            }
            writeln!(text, "{} {} {}", k + 1, plain(node)?, number(value / farads))?;
        }
        writeln!(text, "*RES")?;
        for (k, (a, b, value)) in net.resistors.iter().enumerate() {
            if !(value.is_finite() && *value > 0.0) {
                bail!("net {}: resistance {:e} ohm between {} and {}", net.name, value, a, b);
            }
            writeln!(text, "{} {} {} {}", k + 1, plain(a)?, plain(b)?, number(value / ohms))?;
        }
        writeln!(text, "*END")?;
    }
    Ok(text)
}

// ---- Reader -----------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
enum Section {
    Header,
    NameMap,
    Ports,
    Net,
    Connections,
    Capacitors,
    Resistors,
}

// Node of an open net, before its internal nodes are named
#[derive(Debug, Clone, PartialEq)]
enum Node {
    Pin(String),
    Internal(String),
}

// Name map and pin delimiter
struct Names {
    delimiter: char,
    map: BTreeMap<String, String>,
}

// A *D_NET up to its *END, with values in file units
struct OpenNet {
    name: String,
    line: usize,
    total: f64,
    farads: f64,
    ohms: f64,
    connected: bool,
    pins: Vec<(String, bool)>,
    capacitors: Vec<(Node, f64)>,
    resistors: Vec<(Node, Node, f64)>,
    internal: Vec<String>,
}

// Keywords outside a *D_NET, those with no effect included
const OUTER_KEYWORDS: [&str; 16] = [
    "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER",
    "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT", "*NAME_MAP", "*PORTS", "*D_NET",
];

struct Reader {
    names: Names,
    farads: Option<f64>,
    ohms: Option<f64>,
    section: Option<Section>,
    open: Option<OpenNet>,
    nets: Vec<RcNet>,
}

/// RC nets of a SPEF file, as `parse` reads them, with the file named in any error
pub fn read(path: &Path) -> Result<Vec<RcNet>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text).map_err(|e| anyhow!("{}: {}", path.display(), e))
}

/// RC nets of the *D_NET sections of a SPEF text, in ohm and farad, with *NAME_MAP indices
/// expanded. The first pin of each net is its one driver, the *CONN entry for an instance output
/// (*I with O) or a design input port (*P with I). The other pins follow in *CONN order, and a
/// bidirectional pin is taken as a load.
///
/// Internal nodes are written NET:K with the delimiter as ':'. Their numbers are kept when all of
/// a net's are positive, and otherwise every internal node of the net is renamed NET:1, NET:2 and
/// so on in order of first appearance, because some extractors number from 0. Capacitances on
/// one node are added into one entry. The *D_NET total must match their sum within 1% or 0.001
/// in file units, and every net must keep the rules of an .rc file.
///
/// A coupling capacitor (`k node1 node2 value`) is grounded. Its full value is added to whichever
/// of its nodes belong to the net being read, and the other net grounds its own end from its own
/// *CAP entry. OpenSTA's read_spef does the same without -keep_capacitive_coupling, that is
/// without SI, so crosstalk is not modelled.
pub fn parse(text: &str) -> Result<Vec<RcNet>> {
    let mut reader = Reader {
        names: Names { delimiter: ':', map: BTreeMap::new() },
        farads: None,
        ohms: None,
        section: None,
        open: None,
        nets: Vec::new(),
    };
    for (n, raw) in text.lines().enumerate() {
        let line = n + 1;
        let fields: Vec<&str> = raw.split("//").next().unwrap_or_default().split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        reader.statement(&fields, line).map_err(|e| anyhow!("line {}: {}", line, e))?;
    }
    if let Some(net) = reader.open {
        bail!("line {}: net {} has no *END", net.line, net.name);
    }
    Ok(reader.nets)
}

impl Reader {
    fn statement(&mut self, fields: &[&str], line: usize) -> Result<()> {
        let first = fields[0];
        let Some(section) = self.section else {
            if first != "*SPEF" {
                bail!("{} before the *SPEF line", first);
            }
            self.section = Some(Section::Header);
            return Ok(());
        };
        let keyword = first.starts_with('*') && first[1..].starts_with(|c: char| c.is_ascii_alphabetic());
        if !keyword {
            return self.entry(section, fields);
        }
        if matches!(first, "*CONN" | "*P" | "*I" | "*CAP" | "*RES" | "*END") {
            return self.net_keyword(fields);
        }
        if !OUTER_KEYWORDS.contains(&first) {
            bail!("{} is not supported", first);
        }
        if let Some(net) = &self.open {
            bail!("net {} from line {} has no *END", net.name, net.line);
        }

        match first {
            "*DELIMITER" => {
                let mut chars = fields.get(1).copied().unwrap_or_default().chars();
                match (chars.next(), chars.next(), fields.len()) {
                    (Some(delimiter), None, 2) => self.names.delimiter = delimiter,
                    _ => bail!("*DELIMITER takes one character"),
                }
            }
            "*T_UNIT" => {
                unit_line(fields, &TIME)?;
            }
            "*C_UNIT" => self.farads = Some(unit_line(fields, &CAPACITANCE)?),
            "*R_UNIT" => self.ohms = Some(unit_line(fields, &RESISTANCE)?),
            "*L_UNIT" => {
                unit_line(fields, &INDUCTANCE)?;
            }
            "*NAME_MAP" => self.section = Some(Section::NameMap),
            "*PORTS" => self.section = Some(Section::Ports),
            "*D_NET" => self.begin(fields, line)?,
            _ => {}
        }
        Ok(())
    }

    fn begin(&mut self, fields: &[&str], line: usize) -> Result<()> {
        if fields.len() != 3 {
            bail!("*D_NET takes a net name and its total capacitance");
        }
        let (Some(farads), Some(ohms)) = (self.farads, self.ohms) else {
            bail!("*D_NET before the *C_UNIT and *R_UNIT lines");
        };
        let name = unescape(&self.names.expand(fields[1])?);
        if self.nets.iter().any(|net| net.name == name) {
            bail!("net {} given twice", name);
        }
        self.open = Some(OpenNet {
            name,
            line,
            total: quantity(fields[2])?,
            farads,
            ohms,
            connected: false,
            pins: Vec::new(),
            capacitors: Vec::new(),
            resistors: Vec::new(),
            internal: Vec::new(),
        });
        self.section = Some(Section::Net);
        Ok(())
    }

    fn net_keyword(&mut self, fields: &[&str]) -> Result<()> {
        let Some(net) = self.open.as_mut() else {
            bail!("{} outside a *D_NET", fields[0]);
        };
        match fields[0] {
            "*CONN" if net.connected => bail!("second *CONN in net {}", net.name),
            "*CONN" => {
                net.connected = true;
                self.section = Some(Section::Connections);
            }
            "*P" | "*I" if self.section != Some(Section::Connections) => bail!("{} outside *CONN", fields[0]),
            "*P" | "*I" => net.pins.push(connection(&self.names, fields)?),
            _ if !net.connected => bail!("net {} has no *CONN", net.name),
            "*CAP" => self.section = Some(Section::Capacitors),
            "*RES" => self.section = Some(Section::Resistors),
            _ => {
                let net = finish(self.open.take().unwrap())?;
                self.nets.push(net);
                self.section = Some(Section::Header);
            }
        }
        Ok(())
    }

    fn entry(&mut self, section: Section, fields: &[&str]) -> Result<()> {
        match (section, self.open.as_mut()) {
            (Section::NameMap, _) => {
                let index = fields[0].strip_prefix('*').unwrap_or_default();
                if fields.len() != 2 || index.is_empty() || !index.bytes().all(|b| b.is_ascii_digit()) {
                    bail!("a *NAME_MAP entry takes *INDEX and a name");
                }
                self.names.map.insert(fields[0].to_string(), fields[1].to_string());
            }
            (Section::Ports, _) => {
                if fields.len() < 2 {
                    bail!("a *PORTS entry takes a name and a direction");
                }
                self.names.expand(fields[0])?;
                direction(fields[1])?;
            }
            (Section::Net, Some(net)) => bail!("net {} has no *CONN", net.name),
            (Section::Capacitors, Some(net)) => capacitor(&self.names, net, fields)?,
            (Section::Resistors, Some(net)) => resistor(&self.names, net, fields)?,
            _ => bail!("unexpected `{}`", fields.join(" ")),
        }
        Ok(())
    }
}

impl Names {
    // Name map index replaced by its name
    fn expand(&self, token: &str) -> Result<String> {
        let Some(rest) = token.strip_prefix('*') else {
            return Ok(token.to_string());
        };
        let end = 1 + rest.find(|c: char| !c.is_ascii_digit()).unwrap_or(rest.len());
        match self.map.get(&token[..end]) {
            Some(name) => Ok(format!("{}{}", name, &token[end..])),
            None => bail!("{} is not in the *NAME_MAP", &token[..end]),
        }
    }

    // Expanded and unescaped, with the delimiter written as ':'
    fn node_name(&self, token: &str) -> Result<String> {
        let text = self.expand(token)?;
        let mut split = None;
        let mut escaped = false;
        for (k, c) in text.char_indices() {
            if escaped {
                escaped = false;
            } else if c == '\\' {
                escaped = true;
            } else if c == self.delimiter {
                split = Some(k);
            }
        }
        Ok(match split {
            Some(k) => format!("{}:{}", unescape(&text[..k]), unescape(&text[k + self.delimiter.len_utf8()..])),
            None => unescape(&text),
        })
    }

    // Pin or internal node of the net, or None for a node of another net
    fn node(&self, net: &OpenNet, token: &str) -> Result<Option<Node>> {
        let name = self.node_name(token)?;
        if net.pins.iter().any(|(pin, _)| *pin == name) {
            return Ok(Some(Node::Pin(name)));
        }
        match name.strip_prefix(net.name.as_str()).and_then(|rest| rest.strip_prefix(':')) {
            Some(k) if !k.is_empty() && k.bytes().all(|b| b.is_ascii_digit()) => Ok(Some(Node::Internal(k.to_string()))),
            _ => Ok(None),
        }
    }

    fn own(&self, net: &OpenNet, token: &str) -> Result<Node> {
        match self.node(net, token)? {
            Some(node) => Ok(node),
            None => bail!("node {} is not in net {}", self.node_name(token)?, net.name),
        }
    }
}

impl OpenNet {
    // Internal nodes in order of first appearance
    fn note(&mut self, node: &Node) {
        if let Node::Internal(k) = node {
            if !self.internal.contains(k) {
                self.internal.push(k.clone());
            }
        }
    }

    fn add_capacitance(&mut self, node: Node, value: f64) {
        self.note(&node);
        match self.capacitors.iter_mut().find(|(known, _)| *known == node) {
            Some((_, sum)) => *sum += value,
            None => self.capacitors.push((node, value)),
        }
    }
}

// *P port DIRECTION or *I instance:pin DIRECTION, trailers ignored, as the pin and whether it drives
fn connection(names: &Names, fields: &[&str]) -> Result<(String, bool)> {
    if fields.len() < 3 {
        bail!("{} takes a name and a direction", fields[0]);
    }
    let pin = names.node_name(fields[1])?;
    let direction = direction(fields[2])?;
    if fields[0] == "*P" {
        return Ok((pin, direction == Direction::Input));
    }
    if !pin.contains(':') {
        bail!("instance pin {} has no delimiter {}", fields[1], names.delimiter);
    }
    Ok((pin, direction == Direction::Output))
}

// k node value, or k node node value for a coupling capacitor
fn capacitor(names: &Names, net: &mut OpenNet, fields: &[&str]) -> Result<()> {
    let (nodes, text) = match fields.len() {
        3 => (&fields[1..2], fields[2]),
        4 => (&fields[1..3], fields[3]),
        _ => bail!("a *CAP entry takes an index, one or two nodes and a value"),
    };
    index(fields[0])?;
    let value = quantity(text)?;
    if value < 0.0 {
        bail!("negative capacitance {}", text);
    }
    if nodes.len() == 1 {
        let node = names.own(net, nodes[0])?;
        net.add_capacitance(node, value);
        return Ok(());
    }

    // Coupling, grounded at this net's end
    let mut grounded = false;
    for token in nodes {
        if let Some(node) = names.node(net, token)? {
            net.add_capacitance(node, value);
            grounded = true;
        }
    }
    if !grounded {
        bail!("coupling capacitor {} has no node in net {}", fields[0], net.name);
    }
    Ok(())
}

fn resistor(names: &Names, net: &mut OpenNet, fields: &[&str]) -> Result<()> {
    if fields.len() != 4 {
        bail!("a *RES entry takes an index, two nodes and a value");
    }
    index(fields[0])?;
    let value = quantity(fields[3])?;
    if value <= 0.0 {
        bail!("resistance {} must be positive", fields[3]);
    }
    let a = names.own(net, fields[1])?;
    let b = names.own(net, fields[2])?;
    net.note(&a);
    net.note(&b);
    net.resistors.push((a, b, value));
    Ok(())
}

// RC net of a complete *D_NET, driver first
fn finish(net: OpenNet) -> Result<RcNet> {
    let drivers: Vec<&str> = net.pins.iter().filter(|(_, drives)| *drives).map(|(pin, _)| pin.as_str()).collect();
    let driver = match drivers[..] {
        [driver] => driver,
        [] => bail!("net {} has no driver, an *I pin with direction O or a *P port with direction I", net.name),
        _ => bail!("net {} has {} drivers: {}", net.name, drivers.len(), drivers.join(" ")),
    };
    let mut pins = vec![driver.to_string()];
    pins.extend(net.pins.iter().filter(|(_, drives)| !drives).map(|(pin, _)| pin.clone()));

    // Total capacitance
    let sum: f64 = net.capacitors.iter().map(|(_, value)| value).sum();
    if (sum - net.total).abs() > (0.01 * net.total.abs()).max(1e-3) {
        bail!("net {} has total capacitance {} but its *CAP entries add up to {}", net.name, number(net.total), number(sum));
    }

    // Internal node names
    let renumber = net.internal.iter().any(|k| k.starts_with('0'));
    let name = |node: &Node| match node {
        Node::Pin(pin) => pin.clone(),
        Node::Internal(k) if renumber => {
            let position = net.internal.iter().position(|known| known == k).unwrap();
            format!("{}:{}", net.name, position + 1)
        }
        Node::Internal(k) => format!("{}:{}", net.name, k),
    };
    let rc = RcNet {
        name: net.name.clone(),
        pins,
        resistors: net.resistors.iter().map(|(a, b, value)| (name(a), name(b), value * net.ohms)).collect(),
        capacitors: net.capacitors.iter().map(|(node, value)| (name(node), value * net.farads)).collect(),
    };
    rc.check()?;
    Ok(rc)
}

// *C_UNIT 1 PF and the like, as the size of one unit in SI units
fn unit_line(fields: &[&str], names: &[(&str, f64)]) -> Result<f64> {
    if fields.len() != 3 {
        bail!("{} takes a number and a unit", fields[0]);
    }
    let value = quantity(fields[1])?;
    if value <= 0.0 {
        bail!("{} {} must be positive", fields[0], fields[1]);
    }
    let name = fields[2].to_ascii_uppercase();
    match names.iter().find(|(known, _)| *known == name) {
        Some((_, size)) => Ok(value * size),
        None => {
            let known: Vec<&str> = names.iter().map(|(known, _)| *known).collect();
            bail!("unknown unit {} in {}, expected {}", fields[2], fields[0], known.join(" or "))
        }
    }
}

fn direction(text: &str) -> Result<Direction> {
    match text {
        "I" => Ok(Direction::Input),
        "O" => Ok(Direction::Output),
        "B" => Ok(Direction::Bidirectional),
        _ => bail!("direction {} is not I, O or B", text),
    }
}

fn quantity(field: &str) -> Result<f64> {
    match field.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("{} is not a number", field),
    }
}

fn index(field: &str) -> Result<()> {
    match field.parse::<u64>() {
        Ok(_) => Ok(()),
        Err(_) => bail!("index {} is not a whole number", field),
    }
}

fn unescape(text: &str) -> String {
    let mut name = String::with_capacity(text.len());
    let mut escaped = false;
    for c in text.chars() {
        if c == '\\' && !escaped {
            escaped = true;
            continue;
        }
        escaped = false;
        name.push(c);
    }
    name
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::rcnet;

    const DESIGN: &str = "\
net a
  pin  a
  pin  u1:A
  res  a  u1:A  50
  cap  u1:A  1.2
end
net n3
  pin  u1:Y
  pin  u2:A
  pin  y[0]
  res  u1:Y  n3:1  150
  res  n3:1  u2:A  220
  res  n3:1  y[0]  1e3
  cap  n3:1  4.0
  cap  y[0]  3.3
end
";

    fn lookup(pin: &str) -> Result<PinInfo> {
        let (direction, cell) = match pin {
            "a" => (Direction::Input, None),
            "y[0]" => (Direction::Output, None),
            "u1:A" => (Direction::Input, Some("sky130_fd_sc_hd__inv_1")),
            "u1:Y" => (Direction::Output, Some("sky130_fd_sc_hd__inv_1")),
            "u2:A" => (Direction::Input, Some("sky130_fd_sc_hd__nand2_1")),
            _ => bail!("no pin {} in the netlist", pin),
        };
        Ok(PinInfo { direction, cell: cell.map(str::to_string) })
    }

    fn units() -> Units {
        Units::from_liberty("1ns", (1.0, "pf"), "1kohm").unwrap()
    }

    #[test]
    fn two_nets() {
        let nets = rcnet::parse(DESIGN).unwrap();
        let text = write("path", &nets, &lookup, &units()).unwrap();
        for expected in [
            "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"path\"\n*DATE \"egwave build\"\n",
            "*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n",
            "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n*L_UNIT 1 HENRY\n",
            "\n*PORTS\na I\ny[0] O\n",
            "\n*D_NET a 0.0012\n*CONN\n*P a I\n*I u1:A I *D sky130_fd_sc_hd__inv_1\n*CAP\n1 u1:A 0.0012\n*RES\n1 a u1:A 0.05\n*END\n",
            "\n*D_NET n3 0.0073\n*CONN\n*I u1:Y O *D sky130_fd_sc_hd__inv_1\n*I u2:A I *D sky130_fd_sc_hd__nand2_1\n*P y[0] O\n",
            "*CAP\n1 n3:1 0.004\n2 y[0] 0.0033\n*RES\n1 u1:Y n3:1 0.15\n2 n3:1 u2:A 0.22\n3 n3:1 y[0] 1\n*END\n",
        ] {
            assert!(text.contains(expected), "no `{}` in\n{}", expected, text);
        }
        assert_eq!(text, write("path", &nets, &lookup, &units()).unwrap());

        // Other units
        let small = Units::from_liberty("1ps", (1.0, "ff"), "1ohm").unwrap();
        let text = write("path", &nets, &lookup, &small).unwrap();
        assert!(text.contains("\n*D_NET n3 7.3\n"), "{}", text);
        assert!(text.contains("\n1 u1:Y n3:1 150\n"), "{}", text);
    }

    #[test]
    fn faults_stop_the_write() {
        let nets = rcnet::parse(&DESIGN.replace("u2:A", "u9:A")).unwrap();
        let message = write("path", &nets, &lookup, &units()).unwrap_err().to_string();
        assert_eq!(message, "net n3: no pin u9:A in the netlist");

        let no_cell = |pin: &str| Ok(PinInfo { cell: None, ..lookup(pin)? });
        let message = write("path", &nets[..1], &no_cell, &units()).unwrap_err().to_string();
        assert!(message.contains("instance pin u1:A has no cell"), "{}", message);

        let undriven = rcnet::parse(&DESIGN.replace("pin  a\n", "pin  u2:A\n").replace("res  a ", "res  u2:A ")).unwrap();
        let message = write("path", &undriven[..1], &lookup, &units()).unwrap_err().to_string();
        assert!(message.contains("net a has no driver"), "{}", message);

        let twice = [nets[0].clone(), nets[0].clone()];
        let message = write("path", &twice, &lookup, &units()).unwrap_err().to_string();
        assert!(message.contains("net a given twice"), "{}", message);

        let mut units = units();
        units.capacitance.1 = "NF".to_string();
        let message = write("path", &nets[..1], &lookup, &units).unwrap_err().to_string();
        assert!(message.contains("no SPEF capacitance unit 1 NF"), "{}", message);
    }

    #[test]
    fn pin_on_two_nets_fails() {
        let shared = DESIGN.replace("  pin  y[0]\n", "  pin  y[0]\n  pin  u1:A\n").replace("  cap  n3:1", "  res  n3:1  u1:A  10\n  cap  n3:1");
        let nets = rcnet::parse(&shared).unwrap();
        assert_eq!(nets[1].pins, ["u1:Y", "u2:A", "y[0]", "u1:A"]);
        let message = write("path", &nets, &lookup, &units()).unwrap_err().to_string();
        assert_eq!(message, "pin u1:A is on nets a and n3");

        // each net on its own is written
        for net in &nets {
            assert!(write("path", std::slice::from_ref(net), &lookup, &units()).is_ok(), "net {}", net.name);
        }
    }

    #[test]
    fn units_from_liberty() {
        let units = Units::from_liberty("10ps", (1.0, "ff"), "1ohm").unwrap();
        assert_eq!(units.time, (10.0, "PS".to_string()));
        assert_eq!(units.capacitance, (1.0, "FF".to_string()));
        assert_eq!(units.resistance, (1.0, "OHM".to_string()));
        assert_eq!(units.resistance, Units::from_liberty("1NS", (1.0, "PF"), "1OHM").unwrap().resistance);

        for (time, capacitance, resistance, expected) in [
            ("1us", (1.0, "pf"), "1kohm", "time_unit \"1us\" is not in ps or ns"),
            ("ns", (1.0, "pf"), "1kohm", "time_unit \"ns\" has no number"),
            ("0ns", (1.0, "pf"), "1kohm", "time_unit \"0ns\" must be positive"),
            ("1ns", (1.0, "nf"), "1kohm", "capacitive_load_unit (1, nf) is not in ff or pf"),
            ("1ns", (-1.0, "pf"), "1kohm", "capacitive_load_unit (-1, pf) must be positive"),
            ("1ns", (1.0, "pf"), "1mohm", "pulling_resistance_unit \"1mohm\" is not in ohm or kohm"),
            ("1ns", (1.0, "pf"), "", "pulling_resistance_unit \"\" has no number"),
        ] {
            let message = Units::from_liberty(time, capacitance, resistance).unwrap_err().to_string();
            assert_eq!(message, expected);
        }
    }

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(7.3e-15 / 1e-12), "0.0073");
        assert_eq!(number(123456.7), "123457");
        assert_eq!(number(1.0 / 3.0), "0.333333");
        assert_eq!(number(2.5e-7), "0.00000025");
        assert_eq!(number(0.0), "0");
    }

    // Reader
    const PATH: &str = include_str!("../tests/cases/spef/path.spef");

    const PATH_RC: &str = "\
net n3
  pin  u1:Y
  pin  u2:A
  pin  u5:B
  res  u1:Y  n3:1  150
  res  n3:1  u2:A  220
  res  n3:1  n3:2  90
  res  n3:2  u5:B  40
  cap  n3:1  4.0
  cap  n3:2  2.5
  cap  u2:A  0.8
end
";

    fn edited(edits: &[(&str, &str)]) -> String {
        let mut text = PATH.to_string();
        for (from, to) in edits {
            assert!(text.contains(from), "no `{}` in path.spef", from);
            text = text.replacen(from, to, 1);
        }
        text
    }

    fn fault(from: &str, to: &str) -> String {
        format!("{:#}", parse(&edited(&[(from, to)])).unwrap_err())
    }

    // Values to the six digits that the writer keeps
    fn rounded(nets: &[RcNet]) -> Vec<RcNet> {
        let round = |value: f64| format!("{:.5e}", value).parse::<f64>().unwrap();
        nets.iter()
            .map(|net| RcNet {
                resistors: net.resistors.iter().map(|(a, b, ohms)| (a.clone(), b.clone(), round(*ohms))).collect(),
                capacitors: net.capacitors.iter().map(|(node, farads)| (node.clone(), round(*farads))).collect(),
                ..net.clone()
            })
            .collect()
    }

    fn close(actual: f64, expected: f64) {
        assert!((actual - expected).abs() <= 1e-9 * expected.abs(), "{:e} against {:e}", actual, expected);
    }

    #[test]
    fn round_trip() {
        let nets = rcnet::parse(DESIGN).unwrap();
        for units in [units(), Units::from_liberty("1ps", (1.0, "ff"), "1ohm").unwrap()] {
            let text = write("path", &nets, &lookup, &units).unwrap();
            assert_eq!(rounded(&parse(&text).unwrap()), rounded(&nets));
        }
    }

    #[test]
    fn path_net_matches_its_rc_file() {
        assert_eq!(rounded(&parse(PATH).unwrap()), rounded(&rcnet::parse(PATH_RC).unwrap()));
    }

    #[test]
    fn name_map_is_expanded() {
        let nets = parse(include_str!("../tests/cases/spef/name_map.spef")).unwrap();
        assert_eq!(rounded(&nets), rounded(&rcnet::parse(DESIGN).unwrap()));
    }

    #[test]
    fn units_scale_to_ohm_and_farad() {
        let large = edited(&[
            ("*C_UNIT 1 FF", "*C_UNIT 1 PF"),
            ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"),
            ("n3 7.3", "n3 0.0073"),
            ("n3:1 4.0", "n3:1 0.004"),
            ("n3:2 2.5", "n3:2 0.0025"),
            ("u2:A 0.8", "u2:A 0.0008"),
            ("n3:1 150", "n3:1 0.15"),
            ("u2:A 220", "u2:A 0.22"),
            ("n3:2 90", "n3:2 0.09"),
            ("u5:B 40", "u5:B 0.04"),
        ]);
        let net = &parse(&large).unwrap()[0];
        close(net.capacitors[0].1, 4.0e-15);
        close(net.resistors[0].2, 150.0);
        assert_eq!(rounded(&parse(&large).unwrap()), rounded(&parse(PATH).unwrap()));
    }

    #[test]
    fn driver_comes_first() {
        let driver = "*I u1:Y O *D sky130_fd_sc_hd__inv_1\n";
        let last = edited(&[(driver, ""), ("*CAP\n", &format!("{}*CAP\n", driver))]);
        assert!(last.contains(&format!("nand2_1\n{}", driver)));
        assert_eq!(parse(&last).unwrap()[0].pins, ["u1:Y", "u2:A", "u5:B"]);
    }

    #[test]
    fn caps_on_one_node_are_summed() {
        let net = &parse(&edited(&[("3 u2:A 0.8", "3 n3:1 0.8")])).unwrap()[0];
        assert_eq!(net.capacitors.len(), 2);
        assert_eq!(net.capacitors[0].0, "n3:1");
        close(net.capacitors[0].1, 4.8e-15);
    }

    #[test]
    fn coupling_is_grounded_on_this_net() {
        let net = &parse(&edited(&[("n3 7.3", "n3 7.8"), ("3 u2:A 0.8\n", "3 u2:A 0.8\n4 n3:2 n7:4 0.5\n")])).unwrap()[0];
        assert_eq!(net.capacitors.len(), 3);
        assert_eq!(net.capacitors[1].0, "n3:2");
        close(net.capacitors[1].1, 3.0e-15);
    }

    #[test]
    fn internal_nodes_from_zero_are_renumbered() {
        let zero = PATH.replace("n3:1", "n3:0").replace("n3:2", "n3:7");
        assert_eq!(parse(&zero).unwrap(), parse(PATH).unwrap());
        let kept = PATH.replace("n3:2", "n3:7");
        assert_eq!(parse(&kept).unwrap()[0].capacitors[1].0, "n3:7");
    }

    #[test]
    fn garbled_number_fails() {
        assert_eq!(fault("n3:1 150", "n3:1 15O"), "line 21: 15O is not a number");
    }

    #[test]
    fn missing_end_fails() {
        assert_eq!(fault("*END\n", ""), "line 11: net n3 has no *END");
        assert_eq!(fault("*END\n", "*D_NET n4 0\n"), "line 25: net n3 from line 11 has no *END");
    }

    #[test]
    fn unsupported_keyword_fails() {
        assert_eq!(fault("*END", "*INDUC\n*END"), "line 25: *INDUC is not supported");
    }

    #[test]
    fn unknown_unit_fails() {
        assert_eq!(fault("*C_UNIT 1 FF", "*C_UNIT 1 NF"), "line 7: unknown unit NF in *C_UNIT, expected FF or PF");
    }

    #[test]
    fn resistance_must_be_positive() {
        assert_eq!(fault("u2:A 220", "u2:A 0"), "line 22: resistance 0 must be positive");
        assert_eq!(fault("u2:A 220", "u2:A -220"), "line 22: resistance -220 must be positive");
        assert_eq!(parse(&edited(&[("u2:A 220", "u2:A 0.001")])).unwrap()[0].resistors[1].2, 0.001);
    }

    #[test]
    fn negative_capacitance_fails() {
        assert_eq!(fault("n3:2 2.5", "n3:2 -0.0001"), "line 18: negative capacitance -0.0001");
        let zero = parse(&edited(&[("n3 7.3", "n3 4.8"), ("n3:2 2.5", "n3:2 0")])).unwrap();
        assert_eq!(zero[0].capacitors[1], ("n3:2".to_string(), 0.0));
    }

    #[test]
    fn node_of_another_net_fails() {
        assert_eq!(fault("n3:1 u2:A 220", "n3:1 u9:A 220"), "line 22: node u9:A is not in net n3");
        assert_eq!(fault("1 n3:1 4.0", "1 n4:1 4.0"), "line 17: node n4:1 is not in net n3");
        assert_eq!(fault("3 u2:A 0.8", "3 n4:1 n7:4 0.8"), "line 19: coupling capacitor 3 has no node in net n3");
    }

    #[test]
    fn resistor_loop_fails() {
        let message = fault("4 n3:2 u5:B 40\n", "4 n3:2 u5:B 40\n5 u2:A n3:2 30\n");
        assert_eq!(message, "line 26: net n3: resistor u2:A n3:2 closes a loop");
    }

    #[test]
    fn node_off_the_tree_fails() {
        let message = fault("4 n3:2 u5:B 40\n", "");
        assert_eq!(message, "line 24: net n3: missing node u5:B, not connected to u1:Y by resistors");
    }

    #[test]
    fn net_needs_one_driver() {
        let message = fault("*I u1:Y O", "*I u1:Y I");
        assert!(message.starts_with("line 25: net n3 has no driver"), "{}", message);
        assert_eq!(fault("*I u5:B I", "*I u5:B O"), "line 25: net n3 has 2 drivers: u1:Y u5:B");
    }

    #[test]
    fn net_without_conn_fails() {
        let connections = &PATH[PATH.find("*CONN").unwrap()..PATH.find("*CAP").unwrap()];
        assert_eq!(fault(connections, ""), "line 12: net n3 has no *CONN");
    }

    #[test]
    fn total_capacitance_within_one_percent() {
        assert!(parse(&edited(&[("n3 7.3", "n3 7.37")])).is_ok());
        let message = fault("n3 7.3", "n3 7.375");
        assert_eq!(message, "line 25: net n3 has total capacitance 7.375 but its *CAP entries add up to 7.3");
    }

    #[test]
    fn read_names_the_file() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("path.spef");
        std::fs::write(&path, PATH.replacen("*END\n", "", 1)).unwrap();
        let message = read(&path).unwrap_err().to_string();
        assert!(message.ends_with("path.spef: line 11: net n3 has no *END"), "{}", message);
        std::fs::write(&path, PATH).unwrap();
        assert_eq!(read(&path).unwrap()[0].resistors.len(), 4);
    }
}
