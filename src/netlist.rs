// ---------------------------------------------------------------------------
// netlist.rs  Flat gate-level structural Verilog reader
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::fmt;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, String)>,
}

/// `aliases` maps a port bit to the net it was merged with by an assign, when that net carries
/// another name: an earlier port bit (input ports first) or a constant "1'b0" or "1'b1"
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Design {
    pub name: String,
    pub ports: Vec<Port>,
    pub instances: Vec<Instance>,
    pub aliases: BTreeMap<String, String>,
}

impl Design {
    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|instance| instance.name == name)
    }

    pub fn port_net<'a>(&'a self, port: &'a str) -> &'a str {
        self.aliases.get(port).map_or(port, String::as_str)
    }

    /// Every port net appears, with no pairs when no instance pin is on it
    pub fn nets(&self) -> BTreeMap<String, Vec<(String, String)>> {
        let mut nets: BTreeMap<String, Vec<(String, String)>> =
            self.ports.iter().map(|port| (self.port_net(&port.name).to_string(), Vec::new())).collect();
        for instance in &self.instances {
            for (pin, net) in &instance.pins {
                nets.entry(net.clone()).or_default().push((instance.name.clone(), pin.clone()));
            }
        }
        nets
    }
}

pub fn read(path: &Path) -> Result<Design> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read netlist {}", path.display()))?;
    parse(&text).with_context(|| format!("in netlist {}", path.display()))
}

pub fn parse(text: &str) -> Result<Design> {
    let mut reader = Reader { tokens: tokenize(text)?, ..Default::default() };
    match reader.next() {
        Token::Name(word) if word == "module" => {}
        Token::End => bail!("no module in the netlist"),
        other => bail!("line {}: expected `module`, found `{other}`", reader.line_before()),
    }
    let design = reader.module()?;
    match reader.next() {
        Token::End => Ok(design),
        Token::Name(word) if word == "module" => bail!("line {}: more than one module in the netlist", reader.line_before()),
        other => bail!("line {}: unexpected `{other}` after `endmodule`", reader.line_before()),
    }
}

// ---------------------------------------------------------------------------
// Tokens
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Number(String),
    Symbol(char),
    End,
}

impl fmt::Display for Token {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Token::Name(text) | Token::Number(text) => formatter.write_str(text),
            Token::Symbol(symbol) => write!(formatter, "{symbol}"),
            Token::End => formatter.write_str("end of file"),
        }
    }
}

fn tokenize(text: &str) -> Result<Vec<(Token, usize)>> {
    let bytes = text.as_bytes();
    let span = |start: usize, accept: fn(u8) -> bool| start + bytes[start..].iter().take_while(|&&c| accept(c)).count();
    let mut tokens = Vec::new();
    let (mut i, mut line) = (0, 1);
    while i < bytes.len() {
        let rest = &text[i..];

        // Comments and attributes
        let closer = [("//", "\n"), ("/*", "*/"), ("(*", "*)")]
            .into_iter()
            .find(|(opener, _)| rest.starts_with(opener) && !rest.starts_with("(*)"))
            .map(|(_, closer)| closer);
        if let Some(closer) = closer {
            let Some(length) = rest[2..].find(closer) else {
                ensure!(closer == "\n", "line {line}: comment or attribute is never closed");
                break;
            };
            let skipped = if closer == "\n" { length + 2 } else { length + 4 };
            line += rest[..skipped].matches('\n').count();
            i += skipped;
            continue;
        }

        let c = bytes[i];
        if c.is_ascii_whitespace() {
            line += usize::from(c == b'\n');
            i += 1;
            continue;
        }
        let start = i;
        let token = if c == b'\\' {
            i = span(i + 1, |c| !c.is_ascii_whitespace());
            ensure!(i > start + 1, "line {line}: empty escaped identifier");
            Token::Name(text[start + 1..i].to_string())
        } else if c.is_ascii_alphabetic() || c == b'_' {
            i = span(i, |c| c.is_ascii_alphanumeric() || c == b'_' || c == b'$');
            Token::Name(text[start..i].to_string())
        } else if c.is_ascii_digit() || c == b'\'' {
            i = span(i, |c| c.is_ascii_digit() || c == b'_');
            if bytes.get(i) == Some(&b'\'') {
                i = span(i + 1, |c| c.is_ascii_alphanumeric() || c == b'_' || c == b'?');
            }
            Token::Number(text[start..i].to_string())
        } else if c.is_ascii_punctuation() {
            i += 1;
            Token::Symbol(c as char)
        } else {
            bail!("line {line}: unexpected character `{}`", rest.chars().next().unwrap_or(' '));
        };
        tokens.push((token, line));
    }
    tokens.push((Token::End, line));
    Ok(tokens)
}

/// Bits of a sized constant, most significant first, as "1'b0" and "1'b1"
fn constant(text: &str) -> Result<Vec<String>> {
    let unreadable = || anyhow!("constant `{text}` is unreadable, unsized or wider than 128 bits");
    let (width, value) = text.split_once('\'').ok_or_else(unreadable)?;
    let width: usize = width.replace('_', "").parse().map_err(|_| unreadable())?;
    let value = value.trim_start_matches(['s', 'S']).replace('_', "");
    ensure!(!value.contains(['x', 'X', 'z', 'Z', '?']), "constant `{text}` has x or z bits");
    let radix = match value.chars().next().map(|base| base.to_ascii_lowercase()) {
        Some('b') => 2,
        Some('o') => 8,
        Some('d') => 10,
        Some('h') => 16,
        _ => bail!(unreadable()),
    };
    let value = u128::from_str_radix(&value[1..], radix).map_err(|_| unreadable())?;
    ensure!((1..=128).contains(&width) && (width == 128 || value >> width == 0), unreadable());
    Ok((0..width).rev().map(|k| if value >> k & 1 == 1 { "1'b1" } else { "1'b0" }.to_string()).collect())
}

fn is_constant(net: &str) -> bool {
    net == "1'b0" || net == "1'b1"
}

// ---------------------------------------------------------------------------
// Module
// ---------------------------------------------------------------------------

struct Signal {
    bits: Vec<String>,
    range: Option<(i64, i64)>,
    direction: Option<Direction>,
}

#[derive(Default)]
struct Reader {
    tokens: Vec<(Token, usize)>,
    position: usize,
    signals: HashMap<String, Signal>,
    order: HashMap<String, (String, usize)>,
    header: Vec<String>,
    parent: HashMap<String, String>,
    instances: Vec<Instance>,
}

impl Reader {
    fn peek(&self) -> &Token {
        &self.tokens[self.position].0
    }

    fn line(&self) -> usize {
        self.tokens[self.position].1
    }

    fn line_before(&self) -> usize {
        self.tokens[self.position.saturating_sub(1)].1
    }

    fn next(&mut self) -> Token {
        let token = self.peek().clone();
        self.position = (self.position + 1).min(self.tokens.len() - 1);
        token
    }

    fn eat(&mut self, symbol: char) -> bool {
        let found = *self.peek() == Token::Symbol(symbol);
        if found {
            self.next();
        }
        found
    }

    // The line of the token before, where the missing symbol belongs
    fn expect(&mut self, symbol: char, after: &str) -> Result<()> {
        let line = self.line_before();
        match self.next() {
            Token::Symbol(found) if found == symbol => Ok(()),
            other => bail!("line {line}: expected `{symbol}` after {after}, found `{other}`"),
        }
    }

    fn name(&mut self, what: &str) -> Result<String> {
        let line = self.line();
        match self.next() {
            Token::Name(name) => Ok(name),
            other => bail!("line {line}: expected {what}, found `{other}`"),
        }
    }

    fn integer(&mut self) -> Result<i64> {
        let line = self.line();
        match self.next() {
            Token::Number(text) if text.bytes().all(|c| c.is_ascii_digit()) => Ok(text.parse()?),
            other => bail!("line {line}: expected an index, found `{other}`"),
        }
    }

    fn list<T>(&mut self, mut item: impl FnMut(&mut Self) -> Result<T>) -> Result<Vec<T>> {
        let mut items = vec![item(self)?];
        while self.eat(',') {
            items.push(item(self)?);
        }
        Ok(items)
    }

    fn range(&mut self) -> Result<Option<(i64, i64)>> {
        if !self.eat('[') {
            return Ok(None);
        }
        let msb = self.integer()?;
        self.expect(':', "the range start")?;
        let lsb = self.integer()?;
        self.expect(']', "the range")?;
        Ok(Some((msb, lsb)))
    }

    fn direction(&mut self) -> Result<Option<Direction>> {
        let direction = match self.peek() {
            Token::Name(word) if word == "input" => Direction::Input,
            Token::Name(word) if word == "output" => Direction::Output,
            Token::Name(word) if word == "inout" => bail!("line {}: inout ports are not supported", self.line()),
            _ => return Ok(None),
        };
        self.next();
        if *self.peek() == Token::Name("wire".into()) {
            self.next();
        }
        Ok(Some(direction))
    }

    // A port may be declared again as a wire of the same range, as Yosys does
    fn declare(&mut self, name: String, range: Option<(i64, i64)>, direction: Option<Direction>, line: usize) -> Result<()> {
        if direction.is_some() {
            ensure!(self.header.contains(&name), "line {line}: port `{name}` is not in the module header");
        }
        if let Some(signal) = self.signals.get_mut(&name) {
            ensure!(signal.range == range && (signal.direction.is_none() || direction.is_none()),
                    "line {line}: `{name}` is declared twice");
            signal.direction = signal.direction.or(direction);
            return Ok(());
        }
        let bits: Vec<String> = match range {
            None => vec![name.clone()],
            Some((msb, lsb)) if msb >= lsb => (lsb..=msb).rev().map(|k| format!("{name}[{k}]")).collect(),
            Some((msb, lsb)) => (msb..=lsb).map(|k| format!("{name}[{k}]")).collect(),
        };
        for bit in &bits {
            ensure!(!self.order.contains_key(bit), "line {line}: net `{bit}` is declared twice");
            self.order.insert(bit.clone(), (name.clone(), self.order.len()));
        }
        self.signals.insert(name, Signal { bits, range, direction });
        Ok(())
    }

    /// A net, bit-select, part-select, constant or concatenation, as bit names
    fn reference(&mut self) -> Result<Vec<String>> {
        let line = self.line();
        match self.next() {
            Token::Symbol('{') => {
                let bits = self.list(Self::reference)?.concat();
                self.expect('}', "the concatenation")?;
                Ok(bits)
            }
            Token::Number(text) => constant(&text).with_context(|| format!("line {line}")),
            Token::Name(name) => {
                let signal = self.signals.get(&name).ok_or_else(|| anyhow!("line {line}: net `{name}` is not declared"))?;
                let (bits, range) = (signal.bits.clone(), signal.range);
                if !self.eat('[') {
                    return Ok(bits);
                }
                let (msb, lsb) = range.ok_or_else(|| anyhow!("line {line}: `{name}` is not a vector"))?;
                let first = self.integer()?;
                let last = if self.eat(':') { self.integer()? } else { first };
                self.expect(']', "the select")?;
                let inside = |k: i64| k >= msb.min(lsb) && k <= msb.max(lsb);
                ensure!(inside(first) && inside(last), "line {line}: select of `{name}` lies outside [{msb}:{lsb}]");
                let indices: Vec<i64> = if first >= last { (last..=first).rev().collect() } else { (first..=last).collect() };
                Ok(indices.iter().map(|k| format!("{name}[{k}]")).collect())
            }
            other => bail!("line {line}: expected a net or constant, found `{other}`"),
        }
    }

    // Merged nets

    // Constants rank first, then input ports, output ports and wires, each in declaration order
    fn rank(&self, net: &str) -> (u8, usize) {
        let Some((signal, order)) = self.order.get(net) else {
            return (0, usize::from(net == "1'b1"));
        };
        let class = match self.signals[signal].direction {
            Some(Direction::Input) => 1,
            Some(Direction::Output) => 2,
            None => 3,
        };
        (class, *order)
    }

    fn find(&self, net: &str) -> String {
        let mut current = net;
        while let Some(parent) = self.parent.get(current) {
            current = parent;
        }
        current.to_string()
    }

    fn merge(&mut self, target: &str, source: &str, line: usize) -> Result<()> {
        let (mut first, mut second) = (self.find(target), self.find(source));
        if first == second {
            return Ok(());
        }
        if self.rank(&second) < self.rank(&first) {
            std::mem::swap(&mut first, &mut second);
        }
        if is_constant(&first) {
            ensure!(!is_constant(&second), "line {line}: assign ties 1'b0 to 1'b1");
            ensure!(self.rank(&second).0 != 1, "line {line}: input port `{second}` is tied to {first}");
        }
        self.parent.insert(second, first);
        Ok(())
    }

    fn assignment(&mut self) -> Result<()> {
        let line = self.line();
        let target = self.reference()?;
        ensure!(!target.iter().any(|net| is_constant(net)), "line {line}: assign to a constant");
        self.expect('=', "the assign target")?;
        let expression = |token: &Token| {
            anyhow!("line {line}: assign holds an expression (`{token}`); only nets, selects, concatenations and constants are read")
        };
        if !matches!(self.peek(), Token::Name(_) | Token::Number(_) | Token::Symbol('{')) {
            return Err(expression(self.peek()));
        }
        let source = self.reference()?;
        if !matches!(self.peek(), Token::Symbol(',' | ';')) {
            return Err(expression(self.peek()));
        }
        ensure!(target.len() == source.len(), "line {line}: assign widths differ ({} bits on the left, {} on the right)", target.len(), source.len());
        target.iter().zip(&source).try_for_each(|(target, source)| self.merge(target, source, line))
    }

    // Instances

    fn connection(&mut self, instance: &str) -> Result<Option<(String, String)>> {
        let line = self.line();
        ensure!(self.eat('.'), "line {line}: positional connection in instance `{instance}`; only named connections (.PIN(net)) are read");
        let pin = self.name("a pin name")?;
        self.expect('(', "the pin name")?;
        if self.eat(')') {
            return Ok(None);
        }
        let bits = self.reference()?;
        ensure!(bits.len() == 1, "line {line}: pin {pin} of instance `{instance}` gets {} bits, but a cell pin takes one bit", bits.len());
        self.expect(')', "the connection")?;
        Ok(Some((pin, bits[0].clone())))
    }

    fn instance(&mut self, cell: String, line: usize) -> Result<()> {
        ensure!(*self.peek() != Token::Symbol('#'), "line {line}: parameters on instance of `{cell}` are not supported");
        let name = match (self.next(), self.peek()) {
            (Token::Name(name), Token::Symbol('(')) => name,
            _ => bail!("line {line}: unsupported statement starting `{cell}`"),
        };
        ensure!(self.instances.iter().all(|instance| instance.name != name), "line {line}: instance `{name}` appears twice");
        self.expect('(', "the instance name")?;
        let mut pins = Vec::new();
        if !self.eat(')') {
            pins = self.list(|reader| reader.connection(&name))?.into_iter().flatten().collect();
            self.expect(')', "the connections")?;
        }
        self.expect(';', "the instance")?;
        let mut seen: Vec<&String> = pins.iter().map(|(pin, _)| pin).collect();
        seen.sort();
        ensure!(seen.windows(2).all(|pair| pair[0] != pair[1]), "line {line}: instance `{name}` connects a pin twice");
        self.instances.push(Instance { name, cell, pins });
        Ok(())
    }

    // Module

    fn module(&mut self) -> Result<Design> {
        let name = self.name("a module name")?;

        // Header, ANSI or not
        if self.eat('(') && !self.eat(')') {
            let mut current = None;
            self.list(|reader| {
                let line = reader.line();
                if let Some(direction) = reader.direction()? {
                    current = Some((direction, reader.range()?));
                }
                let port = reader.name("a port name")?;
                reader.header.push(port.clone());
                match current {
                    Some((direction, range)) => reader.declare(port, range, Some(direction), line),
                    None => Ok(()),
                }
            })?;
            self.expect(')', "the port list")?;
        }
        self.expect(';', "the module header")?;

        // Body
        loop {
            let line = self.line();
            match self.next() {
                Token::Name(word) if word == "endmodule" => break,
                Token::Name(word) if word == "assign" => {
                    self.list(Self::assignment)?;
                    self.expect(';', "the assign")?;
                }
                Token::Name(word) if matches!(word.as_str(), "input" | "output" | "inout" | "wire") => {
                    self.position -= 1;
                    let direction = self.direction()?;
                    if direction.is_none() {
                        self.next();
                    }
                    let range = self.range()?;
                    for net in self.list(|reader| reader.name("a net name"))? {
                        self.declare(net, range, direction, line)?;
                    }
                    self.expect(';', "the declaration")?;
                }
                Token::Name(cell) => self.instance(cell, line)?,
                Token::End => bail!("line {line}: module `{name}` ends without `endmodule`"),
                other => bail!("line {line}: unexpected `{other}` in module `{name}`"),
            }
        }

        // Ports and canonical nets
        let mut ports = Vec::new();
        let mut aliases = BTreeMap::new();
        for port in &self.header {
            let signal = self.signals.get(port).ok_or_else(|| anyhow!("port `{port}` is never declared"))?;
            let direction = signal.direction.ok_or_else(|| anyhow!("port `{port}` has no input or output declaration"))?;
            for bit in &signal.bits {
                let net = self.find(bit);
                if net != *bit {
                    aliases.insert(bit.clone(), net);
                }
                ports.push(Port { name: bit.clone(), direction });
            }
        }
        let mut instances = std::mem::take(&mut self.instances);
        for (_, net) in instances.iter_mut().flat_map(|instance| instance.pins.iter_mut()) {
            *net = self.find(net);
        }
        Ok(Design { name, ports, instances, aliases })
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn pins<'a>(design: &'a Design, instance: &str) -> Vec<(&'a str, &'a str)> {
        let instance = design.instance(instance).expect("instance");
        instance.pins.iter().map(|(pin, net)| (pin.as_str(), net.as_str())).collect()
    }

    #[test]
    fn reads_yosys_style_netlist() {
        let text = r#"/* gate level */
module adder(a, sel, y, z);
  input [1:0] a;
  wire [1:0] a;
  input sel;
  output [2:0] y;
  wire [2:0] y;
  output z;
  wire \u1/x ;
  wire _0_; // carry
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a[1]),
    .B(\sel ),
    .Y(_0_)
  );
  (* keep *)
  sky130_fd_sc_hd__mux2i_1 \u1/m  (.A0(_0_), .A1(a[0]), .S(1'b1), .Y(\u1/x ));
  sky130_fd_sc_hd__ebufn_4 _2_ (.A(_0_), .TE_B(), .Z(z));
  assign y[1] = \u1/x ;
  assign y[0] = a[0];
  assign y[2] = 1'h0;
endmodule
"#;
        let design = parse(text).unwrap();
        let names: Vec<&str> = design.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, ["a[1]", "a[0]", "sel", "y[2]", "y[1]", "y[0]", "z"]);
        assert_eq!(design.ports[3].direction, Direction::Output);
        assert_eq!(design.instance("u1/m").unwrap().cell, "sky130_fd_sc_hd__mux2i_1");
        assert_eq!(pins(&design, "u1/m"), [("A0", "_0_"), ("A1", "a[0]"), ("S", "1'b1"), ("Y", "y[1]")]);
        assert_eq!(pins(&design, "_2_"), [("A", "_0_"), ("Z", "z")]);
        assert_eq!(design.port_net("y[0]"), "a[0]");
        assert_eq!(design.port_net("y[2]"), "1'b0");
        assert_eq!(design.aliases.len(), 2);

        let nets = design.nets();
        assert_eq!(nets["_0_"].len(), 3);
        assert_eq!(nets["a[0]"], [("u1/m".to_string(), "A1".to_string())]);
        assert!(nets["1'b0"].is_empty() && !nets.contains_key("u1/x"));
    }

    #[test]
    fn reads_ansi_header() {
        let text = "module m(input [3:0] a, input wire sel, output [4:0] y);\n  assign y = {sel, a};\nendmodule\n";
        let design = parse(text).unwrap();
        assert_eq!(design.ports.len(), 10);
        assert_eq!(design.ports[4].name, "sel");
        assert_eq!(design.port_net("y[4]"), "sel");
        assert_eq!(design.port_net("y[0]"), "a[0]");
    }

    #[test]
    fn reads_yosys_output() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/netlist/top_yosys.v");
        let design = read(&path).unwrap();
        assert_eq!((design.name.as_str(), design.ports.len(), design.instances.len()), ("top", 14, 5));
        assert_eq!(pins(&design, "_6_"), [("A", "y[1]"), ("B", "_0_"), ("Y", "y[0]")]);
        let tied: Vec<&str> = ["w[0]", "y[3]", "k[4]", "k[3]", "k[2]", "k[1]"].iter().map(|port| design.port_net(port)).collect();
        assert_eq!(tied, ["a[0]", "1'b0", "a[1]", "sel", "1'b1", "1'b0"]);
        assert!(!design.nets().contains_key("u1.c"));
    }

    #[test]
    fn rejects_garbled_netlists() {
        let header = "module m(a, b, y);\n  input a;\n  input [1:0] b;\n  output y;\n";
        let cases = [
            ("  sky130_fd_sc_hd__buf_1 u (a, y);\nendmodule\n", "line 5: positional connection"),
            ("  sky130_fd_sc_hd__buf_1 u (.A(c), .X(y));\nendmodule\n", "`c` is not declared"),
            ("  sky130_fd_sc_hd__buf_1 u (.A(a), .X(y));\n", "without `endmodule`"),
            ("endmodule\nmodule n;\nendmodule\n", "more than one module"),
            ("  assign y = a & b[0];\nendmodule\n", "expression"),
            ("  sky130_fd_sc_hd__buf_1 u (.A(b), .X(y));\nendmodule\n", "one bit"),
            ("  wire c\n  wire d;\nendmodule\n", "line 5: expected `;`"),
        ];
        for (body, message) in cases {
            let error = format!("{:#}", parse(&format!("{header}{body}")).expect_err(message));
            assert!(error.contains(message), "`{error}` lacks `{message}`");
        }
        assert!(parse("// empty\n").unwrap_err().to_string().contains("no module"));
    }
}
