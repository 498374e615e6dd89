// ---------------------------------------------------------------------------
// spef.rs  SPEF writer for RC nets
// ---------------------------------------------------------------------------

use crate::rcnet::RcNet;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

// SPEF unit names and their values in SI units
const TIME: [(&str, f64); 2] = [("PS", 1e-12), ("NS", 1e-9)];
const CAPACITANCE: [(&str, f64); 2] = [("FF", 1e-15), ("PF", 1e-12)];
const RESISTANCE: [(&str, f64); 2] = [("OHM", 1.0), ("KOHM", 1e3)];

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
}
