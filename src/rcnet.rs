// ---------------------------------------------------------------------------
// rcnet.rs  RC net files and Elmore delays
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, VecDeque};
use std::path::Path;

/// One net's pins and RC tree, in ohm and farad
#[derive(Debug, Clone, PartialEq)]
pub struct RcNet {
    pub name: String,
    pub pins: Vec<String>,
    pub resistors: Vec<(String, String, f64)>,
    pub capacitors: Vec<(String, f64)>,
}

// Resistor tree seen from one root, in breadth-first order
struct Tree<'a> {
    names: Vec<&'a str>,
    order: Vec<usize>,
    parent: Vec<Option<(usize, f64)>>,
}

impl RcNet {
    pub fn wire_capacitance(&self) -> f64 {
        self.capacitors.iter().map(|(_, farads)| farads).sum()
    }

    /// Elmore delay in seconds from `driver` to every other pin; `pin_caps` holds load pin
    /// capacitances in farad
    pub fn elmore(&self, driver: &str, pin_caps: &BTreeMap<String, f64>) -> Result<BTreeMap<String, f64>> {
        if !self.pins.iter().any(|pin| pin == driver) {
            bail!("net {}: driver {} is not one of its pins", self.name, driver);
        }
        for (pin, farads) in pin_caps {
            if !self.pins.contains(pin) {
                bail!("net {}: pin capacitance given for {}, which is not one of its pins", self.name, pin);
            }
            if !(farads.is_finite() && *farads >= 0.0) {
                bail!("net {}: pin capacitance of {} is {:e} F", self.name, pin, farads);
            }
        }
        let tree = self.walk(driver).map_err(|e| anyhow!("net {}: {}", self.name, e))?;

        // Node capacitances
        let mut downstream: Vec<f64> = tree
            .names
            .iter()
            .map(|node| pin_caps.get(*node).copied().unwrap_or(0.0))
            .collect();
        for (node, farads) in &self.capacitors {
            let k = tree.names.iter().position(|name| name == node).unwrap();
            downstream[k] += farads;
        }

        // Downstream sums, leaves first
        for &k in tree.order.iter().rev() {
            if let Some((parent, _)) = tree.parent[k] {
                downstream[parent] += downstream[k];
            }
        }

        // Delays, root first
        let mut delay = vec![0.0; tree.names.len()];
        for &k in &tree.order {
            if let Some((parent, ohms)) = tree.parent[k] {
                delay[k] = delay[parent] + ohms * downstream[k];
            }
        }
        Ok(self
            .pins
            .iter()
            .filter(|pin| *pin != driver)
            .map(|pin| (pin.clone(), delay[tree.names.iter().position(|name| name == pin).unwrap()]))
            .collect())
    }

    /// The rules of a whole net: two pins or more, each listed once and none named like an internal
    /// node, and a resistor tree from the first pin that reaches every node without a loop
    pub fn check(&self) -> Result<()> {
        if self.pins.len() < 2 {
            bail!("net {} has fewer than two pins", self.name);
        }
        for (k, pin) in self.pins.iter().enumerate() {
            if self.pins[..k].contains(pin) {
                bail!("pin {} listed twice in net {}", pin, self.name);
            }
            if internal(&self.name, pin) {
                bail!("pin {} is named like an internal node of net {}", pin, self.name);
            }
        }
        self.walk(&self.pins[0]).map_err(|e| anyhow!("net {}: {}", self.name, e))?;
        Ok(())
    }

    /// Every node, the root first, in breadth-first order of the resistor tree; fails on a loop or on a
    /// node that the resistors do not connect to the root
    pub fn tree_nodes(&self, root: &str) -> Result<Vec<String>> {
        let tree = self.walk(root).map_err(|e| anyhow!("net {}: {}", self.name, e))?;
        Ok(tree.order.iter().map(|&k| tree.names[k].to_string()).collect())
    }

    // Fails on a loop or on a node that the resistors do not connect to the root
    fn walk(&self, root: &str) -> Result<Tree<'_>> {
        let mut names: Vec<&str> = Vec::new();
        let mut index: BTreeMap<&str, usize> = BTreeMap::new();
        let nodes = self.pins.iter().chain(self.resistors.iter().flat_map(|(a, b, _)| [a, b]));
        for node in nodes.chain(self.capacitors.iter().map(|(node, _)| node)) {
            if !index.contains_key(node.as_str()) {
                index.insert(node, names.len());
                names.push(node);
            }
        }
        let mut edges = vec![Vec::new(); names.len()];
        for (e, (a, b, _)) in self.resistors.iter().enumerate() {
            edges[index[a.as_str()]].push(e);
            edges[index[b.as_str()]].push(e);
        }

        let start = *index.get(root).ok_or_else(|| anyhow!("no node {}", root))?;
        let mut parent: Vec<Option<(usize, f64)>> = vec![None; names.len()];
        let mut via: Vec<Option<usize>> = vec![None; names.len()];
        let mut seen = vec![false; names.len()];
        let mut order = Vec::new();
        let mut queue = VecDeque::from([start]);
        seen[start] = true;
        while let Some(k) = queue.pop_front() {
            order.push(k);
            for &e in &edges[k] {
                if via[k] == Some(e) {
                    continue;
                }
                let (a, b, ohms) = &self.resistors[e];
                let next = if index[a.as_str()] == k { index[b.as_str()] } else { index[a.as_str()] };
                if seen[next] {
                    bail!("resistor {} {} closes a loop", a, b);
                }
                seen[next] = true;
                parent[next] = Some((k, *ohms));
                via[next] = Some(e);
                queue.push_back(next);
            }
        }
        if let Some(k) = seen.iter().position(|reached| !reached) {
            bail!("missing node {}, not connected to {} by resistors", names[k], root);
        }
        Ok(Tree { names, order, parent })
    }
}

// ---- Reader -----------------------------------------------------------------

pub fn read(path: &Path) -> Result<Vec<RcNet>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text).map_err(|e| anyhow!("{}: {}", path.display(), e))
}

pub fn parse(text: &str) -> Result<Vec<RcNet>> {
    let mut nets: Vec<RcNet> = Vec::new();
    let mut open: Option<(RcNet, usize)> = None;
    for (n, raw) in text.lines().enumerate() {
        let line = n + 1;
        let fields: Vec<&str> = raw.split('#').next().unwrap_or_default().split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        statement(&fields, line, &mut nets, &mut open).map_err(|e| anyhow!("line {}: {}", line, e))?;
    }
    if let Some((net, line)) = open {
        bail!("line {}: net {} has no end", line, net.name);
    }
    Ok(nets)
}

fn statement(fields: &[&str], line: usize, nets: &mut Vec<RcNet>, open: &mut Option<(RcNet, usize)>) -> Result<()> {
    let keyword = fields[0];
    let count = match keyword {
        "net" => 2,
        "pin" => 2,
        "res" => 4,
        "cap" => 3,
        "end" => 1,
        _ => bail!("unknown keyword {}", keyword),
    };
    if fields.len() != count {
        bail!("{} takes {} fields, found {}", keyword, count, fields.len());
    }

    // Net boundaries
    if keyword == "net" {
        if let Some((net, _)) = open {
            bail!("net {} has no end before net {}", net.name, fields[1]);
        }
        if nets.iter().any(|net| net.name == fields[1]) {
            bail!("net {} given twice", fields[1]);
        }
        let net = RcNet { name: fields[1].to_string(), pins: Vec::new(), resistors: Vec::new(), capacitors: Vec::new() };
        *open = Some((net, line));
        return Ok(());
    }
    let Some((net, _)) = open.as_mut() else {
        bail!("{} outside a net", keyword);
    };
    if keyword == "end" {
        net.check()?;
        nets.push(open.take().unwrap().0);
        return Ok(());
    }

    // Pins, resistors and capacitors
    match keyword {
        "pin" => {
            let pin = fields[1];
            if internal(&net.name, pin) {
                bail!("pin {} is named like an internal node of net {}", pin, net.name);
            }
            if net.pins.iter().any(|listed| listed == pin) {
                bail!("pin {} listed twice in net {}", pin, net.name);
            }
            net.pins.push(pin.to_string());
        }
        "res" => {
            let ohms = number(fields[3])?;
            if ohms <= 0.0 {
                bail!("resistance must be positive, found {} ohm", fields[3]);
            }
            known(net, fields[1])?;
            known(net, fields[2])?;
            net.resistors.push((fields[1].to_string(), fields[2].to_string(), ohms));
        }
        _ => {
            let femtofarads = number(fields[2])?;
            if femtofarads < 0.0 {
                bail!("negative capacitance {} fF", fields[2]);
            }
            known(net, fields[1])?;
            if net.capacitors.iter().any(|(node, _)| node == fields[1]) {
                bail!("second cap on node {}", fields[1]);
            }
            net.capacitors.push((fields[1].to_string(), femtofarads * 1e-15));
        }
    }
    Ok(())
}

fn number(field: &str) -> Result<f64> {
    let value: f64 = field.parse().map_err(|_| anyhow!("{} is not a number", field))?;
    if !value.is_finite() {
        bail!("{} is not finite", field);
    }
    Ok(value)
}

// NET:K with K a positive integer
fn internal(net: &str, node: &str) -> bool {
    match node.strip_prefix(net).and_then(|rest| rest.strip_prefix(':')) {
        Some(k) => !k.is_empty() && !k.starts_with('0') && k.bytes().all(|b| b.is_ascii_digit()),
        None => false,
    }
}

fn known(net: &RcNet, node: &str) -> Result<()> {
    if internal(&net.name, node) || net.pins.iter().any(|pin| pin == node) {
        return Ok(());
    }
    bail!("node {} is not a pin or internal node of net {}", node, net.name)
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const PATH: &str = "\
# RC nets of the path design
net n3
  pin  u1:Y                 # a pin node is INSTANCE:PIN, or a design port by its bare name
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

    fn fault(from: &str, to: &str) -> String {
        assert!(PATH.contains(from), "no `{}` in the example", from);
        format!("{:#}", parse(&PATH.replacen(from, to, 1)).unwrap_err())
    }

    fn close(actual: f64, expected: f64) {
        assert!((actual - expected).abs() <= 1e-9 * expected.abs(), "{:e} against {:e}", actual, expected);
    }

    #[test]
    fn elmore_on_the_path_net() {
        let nets = parse(PATH).unwrap();
        assert_eq!(nets.len(), 1);
        let net = &nets[0];
        assert_eq!(net.pins, ["u1:Y", "u2:A", "u5:B"]);
        close(net.wire_capacitance(), 7.3e-15);

        let pin_caps = BTreeMap::from([("u2:A".to_string(), 1.5e-15), ("u5:B".to_string(), 2.0e-15)]);
        let delays = net.elmore("u1:Y", &pin_caps).unwrap();
        assert_eq!(delays.len(), 2);

        // downstream  u2:A 0.8+1.5 = 2.3  n3:2 2.5+2.0 = 4.5  n3:1 4.0+2.3+4.5 = 10.8 fF
        // u2:A  150*10.8 + 220*2.3           = 1620 + 506      = 2126 ohm fF
        // u5:B  150*10.8 + 90*4.5 + 40*2.0   = 1620 + 405 + 80 = 2105 ohm fF
        close(delays["u2:A"], 2126e-15);
        close(delays["u5:B"], 2105e-15);
    }

    #[test]
    fn elmore_of_one_resistor() {
        let nets = parse("net w\n pin a\n pin u1:A\n res a u1:A 1e3\n cap u1:A 0.5\nend\n").unwrap();
        let pin_caps = BTreeMap::from([("u1:A".to_string(), 1.5e-15)]);
        let delays = nets[0].elmore("a", &pin_caps).unwrap();
        close(delays["u1:A"], 1000.0 * 2.0e-15);
        assert_eq!(nets[0].resistors[0].2, 1000.0);
        close(nets[0].capacitors[0].1, 0.5e-15);
    }

    #[test]
    fn elmore_checks_its_arguments() {
        let net = &parse(PATH).unwrap()[0];
        let no_caps = BTreeMap::new();
        let message = net.elmore("n3:1", &no_caps).unwrap_err().to_string();
        assert!(message.contains("driver n3:1 is not one of its pins"), "{}", message);
        let stray = BTreeMap::from([("u9:A".to_string(), 1e-15)]);
        let message = net.elmore("u1:Y", &stray).unwrap_err().to_string();
        assert!(message.contains("u9:A, which is not one of its pins"), "{}", message);
    }

    #[test]
    fn pin_capacitance_zero_passes_and_negative_fails() {
        let net = &parse(PATH).unwrap()[0];
        let caps = |farads: f64| BTreeMap::from([("u2:A".to_string(), farads), ("u5:B".to_string(), 2.0e-15)]);

        // downstream  u2:A 0.8  n3:2 4.5  n3:1 4.0+0.8+4.5 = 9.3 fF
        // u2:A  150*9.3 + 220*0.8  = 1395 + 176 = 1571 ohm fF
        let delays = net.elmore("u1:Y", &caps(0.0)).unwrap();
        close(delays["u2:A"], 1571e-15);
        close(delays["u5:B"], 1395e-15 + 90.0 * 4.5e-15 + 40.0 * 2.0e-15);

        for farads in [-1e-21, -1.5e-15, f64::NAN] {
            let message = net.elmore("u1:Y", &caps(farads)).unwrap_err().to_string();
            assert!(message.contains("pin capacitance of u2:A is"), "{:e} F gave `{}`", farads, message);
        }
    }

    #[test]
    fn garbled_nets_fail_with_the_fault() {
        let cases = [
            ("  cap  n3:2  2.5", "  wire n3:2  2.5", "line 11: unknown keyword wire"),
            ("res  u1:Y  n3:1  150", "res  u1:Y  n3:1", "line 6: res takes 4 fields, found 3"),
            ("150", "15O", "line 6: 15O is not a number"),
            ("150", "inf", "line 6: inf is not finite"),
            ("2.5", "NaN", "line 11: NaN is not finite"),
            ("4.0", "-4.0", "line 10: negative capacitance -4.0 fF"),
            ("220", "-220", "line 7: resistance must be positive"),
            ("n3:1  n3:2  90", "n3:1  n4:1  90", "line 8: node n4:1 is not a pin or internal node of net n3"),
            ("n3:2  u5:B  40", "n3:2  u9:A  40", "line 9: node u9:A is not a pin or internal node of net n3"),
            ("cap  u2:A  0.8", "cap  u9:A  0.8", "line 12: node u9:A is not a pin or internal node of net n3"),
            ("pin  u5:B", "pin  u2:A", "line 5: pin u2:A listed twice"),
            ("end\n", "", "line 2: net n3 has no end"),
            ("res  n3:2  u5:B  40", "res  n3:2  u2:A  40", "line 13: net n3: resistor n3:2 u2:A closes a loop"),
            ("res  n3:2  u5:B  40", "res  n3:2  n3:2  40", "line 13: net n3: resistor n3:2 n3:2 closes a loop"),
            ("res  n3:2  u5:B  40\n", "", "line 12: net n3: missing node u5:B"),
            ("cap  n3:2  2.5", "cap  n3:7  2.5", "line 13: net n3: missing node n3:7"),
            ("pin  u1:Y", "pin  n3:3", "line 3: pin n3:3 is named like an internal node"),
            ("cap  u2:A  0.8", "cap  n3:1  0.8", "line 12: second cap on node n3:1"),
        ];
        for (from, to, expected) in cases {
            let message = fault(from, to);
            assert!(message.contains(expected), "`{}` gave `{}`", to, message);
        }
        let message = format!("{:#}", parse("net w\n pin a\n res a w:1 10\nend\n").unwrap_err());
        assert!(message.contains("line 4: net w has fewer than two pins"), "{}", message);
        let message = format!("{:#}", parse(&format!("{PATH}{PATH}")).unwrap_err());
        assert!(message.contains("line 15: net n3 given twice"), "{}", message);
        let message = format!("{:#}", parse("pin a\n").unwrap_err());
        assert!(message.contains("line 1: pin outside a net"), "{}", message);
    }

    #[test]
    fn limits_of_values() {
        assert!(fault("4.0", "-0.0001").contains("negative capacitance"));
        assert_eq!(parse(&PATH.replacen("4.0", "0", 1)).unwrap()[0].capacitors[0].1, 0.0);
        assert!(fault("150", "0").contains("resistance must be positive"));
        assert_eq!(parse(&PATH.replacen("150", "0.001", 1)).unwrap()[0].resistors[0].2, 0.001);
        assert_eq!(parse(&PATH.replacen("150", "1.5e2", 1)).unwrap(), parse(PATH).unwrap());
    }

    #[test]
    fn read_names_the_file() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("path.rc");
        std::fs::write(&path, PATH.replacen("end\n", "", 1)).unwrap();
        let message = read(&path).unwrap_err().to_string();
        assert!(message.contains("path.rc: line 2: net n3 has no end"), "{}", message);
        std::fs::write(&path, PATH).unwrap();
        assert_eq!(read(&path).unwrap()[0].resistors.len(), 4);
        assert!(read(&dir.path().join("none.rc")).is_err());
    }
}
