// ---------------------------------------------------------------------------
// reader.rs  timing tables and pins of one cell from a Liberty text
// ---------------------------------------------------------------------------

use crate::table::Table2;
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;

// ---------------------------------------------------------------------------
// Syntax tree
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Clone, Debug, PartialEq)]
struct Statement {
    name: String,
    value: Value,
    line: usize,
}

#[derive(Clone, Debug, PartialEq)]
struct Group {
    name: String,
    title: Vec<String>,
    statements: Vec<Statement>,
    groups: Vec<Group>,
    line: usize,
}

impl Group {
    fn all(&self, name: &str) -> Vec<&Statement> {
        self.statements.iter().filter(|s| s.name == name).collect()
    }

    fn simple(&self, name: &str) -> Result<Option<&str>> {
        match self.all(name).as_slice() {
            [] => Ok(None),
            [one] => match &one.value {
                Value::Simple(text) => Ok(Some(text.as_str())),
                Value::Complex(_) => bail!("line {}: {} is not a simple attribute", one.line, name),
            },
            many => bail!("line {}: {} is given {} times in {} ({})", many[1].line, name, many.len(), self.name, self.title.join(", ")),
        }
    }

    fn required(&self, name: &str) -> Result<&str> {
        self.simple(name)?.with_context(|| format!("{} ({}) at line {} has no {}", self.name, self.title.join(", "), self.line, name))
    }

    fn complex(&self, name: &str) -> Result<Option<(&[String], usize)>> {
        match self.all(name).as_slice() {
            [] => Ok(None),
            [one] => match &one.value {
                Value::Complex(args) => Ok(Some((args.as_slice(), one.line))),
                Value::Simple(_) => bail!("line {}: {} is not a complex attribute", one.line, name),
            },
            many => bail!("line {}: {} is given {} times in {} ({})", many[1].line, name, many.len(), self.name, self.title.join(", ")),
        }
    }

    fn title(&self) -> Result<&str> {
        match self.title.as_slice() {
            [one] => Ok(one.as_str()),
            other => bail!("line {}: {} group has {} names, not one", self.line, self.name, other.len()),
        }
    }
}

struct Parser<'a> {
    chars: Vec<char>,
    at: usize,
    line: usize,
    what: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<char> {
        self.chars.get(self.at).copied()
    }

    fn bump(&mut self) -> Option<char> {
        let c = self.chars.get(self.at).copied();
        if c == Some('\n') {
            self.line += 1;
        }
        self.at += 1;
        c
    }

    // Blanks, comments and line continuations
    fn skip(&mut self) -> Result<()> {
        loop {
            match self.peek() {
                Some(c) if c.is_whitespace() => {
                    self.bump();
                }
                Some('\\') if matches!(self.chars.get(self.at + 1), Some('\n') | Some('\r')) => {
                    self.bump();
                }
                Some('/') if self.chars.get(self.at + 1) == Some(&'*') => {
                    let start = self.line;
                    self.at += 2;
                    loop {
                        match self.bump() {
                            None => bail!("{}: the comment at line {} never closes", self.what, start),
                            Some('*') if self.peek() == Some('/') => {
                                self.bump();
                                break;
                            }
                            _ => {}
                        }
                    }
                }
                _ => return Ok(()),
            }
        }
    }

    fn word(&mut self) -> String {
        let mut out = String::new();
        while let Some(c) = self.peek() {
            if c.is_alphanumeric() || c == '_' || c == '.' || c == '-' || c == '+' {
                out.push(c);
                self.bump();
            } else {
                break;
            }
        }
        out
    }

    fn quoted(&mut self) -> Result<String> {
        let start = self.line;
        self.bump();
        let mut out = String::new();
        loop {
            match self.bump() {
                None => bail!("{}: the quote at line {} never closes", self.what, start),
                Some('"') => return Ok(out),
                Some('\\') if matches!(self.peek(), Some('\n') | Some('\r')) => {}
                Some(c) => out.push(c),
            }
        }
    }

    // The arguments of `( ... )`, each a quoted string or a bare word
    fn arguments(&mut self) -> Result<Vec<String>> {
        let start = self.line;
        self.bump();
        let mut out = Vec::new();
        loop {
            self.skip()?;
            match self.peek() {
                None => bail!("{}: the parenthesis at line {} never closes", self.what, start),
                Some(')') => {
                    self.bump();
                    return Ok(out);
                }
                Some(',') if !out.is_empty() => {
                    self.bump();
                }
                Some('"') => out.push(self.quoted()?),
                Some(_) => {
                    let word = self.word();
                    ensure!(!word.is_empty(), "{}: line {}: `{}` is not an argument", self.what, self.line, self.peek().unwrap_or(' '));
                    out.push(word);
                }
            }
        }
    }

    // A simple value up to its `;`, which must come before the line ends
    fn simple_value(&mut self, name: &str, line: usize) -> Result<String> {
        self.skip_blanks_on_line();
        let value = if self.peek() == Some('"') {
            self.quoted()?
        } else {
            let mut out = String::new();
            while let Some(c) = self.peek() {
                if c == ';' || c == '\n' || c == '}' {
                    break;
                }
                out.push(c);
                self.bump();
            }
            out.trim().to_string()
        };
        self.skip_blanks_on_line();
        ensure!(self.peek() == Some(';'), "{}: line {}: attribute {} is not ended by `;`", self.what, line, name);
        self.bump();
        Ok(value)
    }

    fn skip_blanks_on_line(&mut self) {
        while matches!(self.peek(), Some(' ') | Some('\t')) {
            self.bump();
        }
    }

    // The statements and groups of a body up to its `}`
    fn body(&mut self, group: &mut Group) -> Result<()> {
        loop {
            self.skip()?;
            match self.peek() {
                None => bail!("{}: group {} ({}) at line {} never closes", self.what, group.name, group.title.join(", "), group.line),
                Some('}') => {
                    self.bump();
                    return Ok(());
                }
                Some(_) => {}
            }
            let line = self.line;
            let name = self.word();
            ensure!(!name.is_empty(), "{}: line {}: `{}` does not start a statement", self.what, line, self.peek().unwrap_or(' '));
            self.skip_blanks_on_line();
            match self.peek() {
                Some(':') => {
                    self.bump();
                    let value = self.simple_value(&name, line)?;
                    group.statements.push(Statement { name, value: Value::Simple(value), line });
                }
                Some('(') => {
                    let args = self.arguments()?;
                    self.skip()?;
                    match self.peek() {
                        Some('{') => {
                            self.bump();
                            let mut inner = Group { name, title: args, statements: Vec::new(), groups: Vec::new(), line };
                            self.body(&mut inner)?;
                            group.groups.push(inner);
                        }
                        Some(';') => {
                            self.bump();
                            group.statements.push(Statement { name, value: Value::Complex(args), line });
                        }
                        _ => bail!("{}: line {}: {} (...) is followed by neither `;` nor `{{`", self.what, line, name),
                    }
                }
                _ => bail!("{}: line {}: {} is followed by neither `:` nor `(`", self.what, line, name),
            }
        }
    }
}

// One group from its head at `start`, with the line number of that head
fn parse_group(text: &str, start: usize, first_line: usize, what: &str) -> Result<Group> {
    let mut parser = Parser { chars: text[start..].chars().collect(), at: 0, line: first_line, what };
    parser.skip()?;
    let line = parser.line;
    let name = parser.word();
    parser.skip_blanks_on_line();
    ensure!(parser.peek() == Some('('), "{}: line {}: {} is not a group head", what, line, name);
    let title = parser.arguments()?;
    parser.skip()?;
    ensure!(parser.peek() == Some('{'), "{}: line {}: {} ({}) does not open a group", what, line, name, title.join(", "));
    parser.bump();
    let mut group = Group { name, title, statements: Vec::new(), groups: Vec::new(), line };
    parser.body(&mut group)?;
    Ok(group)
}

// ---------------------------------------------------------------------------
// Library header
// ---------------------------------------------------------------------------

fn is_cell_line(line: &str) -> bool {
    line.trim_start().strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('('))
}

/// Index variables of a template, with the index it gives a table that has none of its own
#[derive(Clone, Debug, PartialEq)]
struct Template {
    variable_1: String,
    variable_2: Option<String>,
    index_1: Option<Vec<f64>>,
    index_2: Option<Vec<f64>>,
}

/// The units and templates of a Liberty text, with the text for its cells
pub struct Library {
    pub what: String,
    pub time_unit: f64,
    pub capacitance_unit: f64,
    templates: BTreeMap<String, Template>,
    text: String,
}

fn time_unit(text: &str) -> Result<f64> {
    let (number, unit) = text.split_at(text.find(|c: char| c.is_ascii_alphabetic()).with_context(|| format!("time_unit {text:?} has no unit"))?);
    let scale = match unit {
        "ps" => 1e-12,
        "ns" => 1e-9,
        "us" => 1e-6,
        other => bail!("time_unit {text:?}: unit {other} is not ps, ns or us"),
    };
    let number: f64 = number.parse().with_context(|| format!("time_unit {text:?} is not a number and a unit"))?;
    ensure!(number.is_finite() && number > 0.0, "time_unit {text:?} is not positive");
    Ok(number * scale)
}

fn capacitance_unit(args: &[String]) -> Result<f64> {
    let [number, unit] = args else {
        bail!("capacitive_load_unit has {} values, not a number and a unit", args.len());
    };
    let scale = match unit.to_ascii_lowercase().as_str() {
        "pf" => 1e-12,
        "ff" => 1e-15,
        other => bail!("capacitive_load_unit: unit {other} is not pf or ff"),
    };
    let number: f64 = number.parse().with_context(|| format!("capacitive_load_unit {number:?} is not a number"))?;
    ensure!(number.is_finite() && number > 0.0, "capacitive_load_unit {number} is not positive");
    Ok(number * scale)
}

fn numbers(text: &str, what: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|word| {
            let word = word.trim();
            let value: f64 = word.parse().with_context(|| format!("{what}: {word:?} is not a number"))?;
            ensure!(value.is_finite(), "{what}: {word} is not finite");
            Ok(value)
        })
        .collect()
}

fn one_list(args: &[String], what: &str) -> Result<Vec<f64>> {
    match args {
        [one] => numbers(one, what),
        other => bail!("{what} holds {} lists, not one", other.len()),
    }
}

impl Library {
    /// Reads the header, up to the first cell group; a missing or garbled unit fails
    pub fn read(text: String, what: &str) -> Result<Library> {
        let mut offset = 0;
        for line in text.split_inclusive('\n') {
            if is_cell_line(line) {
                break;
            }
            offset += line.len();
        }
        ensure!(offset < text.len(), "{what} holds no cell group");

        // The header is read as a library group closed before its first cell
        let head = format!("{}\n}}\n", &text[..offset]);
        let library = parse_group(&head, 0, 1, what)?;
        ensure!(library.name == "library", "{what} starts with group {}, not library", library.name);

        let time = time_unit(library.simple("time_unit")?.with_context(|| format!("{what} has no time_unit"))?).with_context(|| what.to_string())?;
        let (args, _) = library.complex("capacitive_load_unit")?.with_context(|| format!("{what} has no capacitive_load_unit"))?;
        let capacitance = capacitance_unit(args).with_context(|| what.to_string())?;

        let mut templates = BTreeMap::new();
        for group in library.groups.iter().filter(|g| g.name == "lu_table_template") {
            let name = group.title()?.to_string();
            let index = |key: &str| -> Result<Option<Vec<f64>>> {
                group.complex(key)?.map(|(args, line)| one_list(args, &format!("{what} line {line} template {name} {key}"))).transpose()
            };
            let template = Template {
                variable_1: group.required("variable_1")?.to_string(),
                variable_2: group.simple("variable_2")?.map(str::to_string),
                index_1: index("index_1")?,
                index_2: index("index_2")?,
            };
            ensure!(templates.insert(name.clone(), template).is_none(), "{what}: template {name} is defined twice");
        }
        Ok(Library { what: what.to_string(), time_unit: time, capacitance_unit: capacitance, templates, text })
    }

    pub fn text(&self) -> &str {
        &self.text
    }

    /// The pins and timing tables of one cell, tables in seconds and farads
    pub fn cell(&self, name: &str) -> Result<Cell> {
        let heads: Vec<usize> = self
            .text
            .match_indices(&format!("\"{name}\")"))
            .filter_map(|(at, _)| {
                let before = self.text[..at].trim_end();
                let open = before.strip_suffix('(')?.trim_end();
                open.ends_with("cell").then(|| open.len() - 4)
            })
            .filter(|&at| at == 0 || !self.text[..at].ends_with(|c: char| c.is_alphanumeric() || c == '_'))
            .collect();
        let start = match heads.as_slice() {
            [] => bail!("{} has no cell {}", self.what, name),
            [one] => *one,
            many => bail!("{} holds cell {} {} times", self.what, name, many.len()),
        };
        let line = 1 + self.text[..start].matches('\n').count();
        let group = parse_group(&self.text, start, line, &self.what)?;
        self.read_cell(&group).with_context(|| format!("{} cell {}", self.what, name))
    }

    fn read_cell(&self, group: &Group) -> Result<Cell> {
        let mut pins = Vec::new();
        for pin in group.groups.iter().filter(|g| g.name == "pin") {
            let name = pin.title()?.to_string();
            let capacitance = |key: &str| -> Result<Option<f64>> {
                pin.simple(key)?
                    .map(|text| {
                        let value: f64 = text.parse().with_context(|| format!("pin {name} {key} {text:?} is not a number"))?;
                        ensure!(value.is_finite() && value >= 0.0, "pin {name} {key} {value} is not a capacitance");
                        Ok(value * self.capacitance_unit)
                    })
                    .transpose()
            };
            let mut timing = Vec::new();
            for group in pin.groups.iter().filter(|g| g.name == "timing") {
                timing.push(self.read_timing(group, &name).with_context(|| format!("pin {name} timing group at line {}", group.line))?);
            }
            pins.push(Pin {
                direction: pin.required("direction")?.to_string(),
                capacitance: capacitance("capacitance")?,
                rise_capacitance: capacitance("rise_capacitance")?,
                fall_capacitance: capacitance("fall_capacitance")?,
                three_state: pin.simple("three_state")?.map(str::to_string),
                timing,
                name,
            });
        }
        ensure!(!pins.is_empty(), "no pin");
        Ok(Cell { name: group.title()?.to_string(), pins })
    }

    fn read_timing(&self, group: &Group, output: &str) -> Result<Timing> {
        let mut tables: Vec<Table> = Vec::new();
        for table in group.groups.iter().filter(|g| TABLES.contains(&g.name.as_str())) {
            ensure!(!tables.iter().any(|t| t.group == table.name), "line {}: a second {} table", table.line, table.name);
            tables.push(self.read_table(table)?);
        }
        Ok(Timing {
            related_pin: group.required("related_pin")?.to_string(),
            output: output.to_string(),
            sense: group.required("timing_sense")?.to_string(),
            timing_type: group.simple("timing_type")?.unwrap_or("combinational").to_string(),
            when: group.simple("when")?.map(str::to_string),
            tables,
        })
    }

    fn read_table(&self, group: &Group) -> Result<Table> {
        let template_name = group.title()?.to_string();
        let what = format!("line {}: {} ({})", group.line, group.name, template_name);
        if let Some(other) = group.statements.iter().find(|s| !["index_1", "index_2", "values"].contains(&s.name.as_str())) {
            bail!("{what}: line {}: {} is not read in a table", other.line, other.name);
        }
        let (values, line) = group.complex("values")?.with_context(|| format!("{what} has no values"))?;
        let rows: Vec<Vec<f64>> = values.iter().map(|row| numbers(row, &format!("{what} values at line {line}"))).collect::<Result<_>>()?;

        if template_name == "scalar" {
            ensure!(group.complex("index_1")?.is_none() && group.complex("index_2")?.is_none(), "{what} is scalar but has an index");
            let value = match rows.as_slice() {
                [row] if row.len() == 1 => row[0],
                _ => bail!("{what} is scalar but holds more than one value"),
            };
            return Ok(Table { group: group.name.clone(), template: template_name, shape: Shape::Scalar(value * self.time_unit) });
        }

        let template = self.templates.get(&template_name).with_context(|| format!("{what}: no lu_table_template {template_name}"))?;
        ensure!(template.variable_1 == "input_net_transition", "{what}: template variable_1 is {}, only input_net_transition is read", template.variable_1);
        let index = |key: &str, inherited: &Option<Vec<f64>>| -> Result<Option<Vec<f64>>> {
            match group.complex(key)? {
                Some((args, line)) => Ok(Some(one_list(args, &format!("{what} {key} at line {line}"))?)),
                None => Ok(inherited.clone()),
            }
        };
        let index_1: Vec<f64> = index("index_1", &template.index_1)?.with_context(|| format!("{what} has no index_1"))?.iter().map(|v| v * self.time_unit).collect();
        let (index_2, values, one_variable) = match template.variable_2.as_deref() {
            Some("total_output_net_capacitance") => {
                let loads = index("index_2", &template.index_2)?.with_context(|| format!("{what} has no index_2"))?;
                ensure!(rows.len() == index_1.len(), "{what}: {} rows of values for {} slews", rows.len(), index_1.len());
                for (k, row) in rows.iter().enumerate() {
                    ensure!(row.len() == loads.len(), "{what}: row {k} holds {} values for {} loads", row.len(), loads.len());
                }
                let values = rows.iter().map(|row| row.iter().map(|v| v * self.time_unit).collect()).collect();
                (loads.iter().map(|v| v * self.capacitance_unit).collect(), values, false)
            }
            None => {
                ensure!(group.complex("index_2")?.is_none(), "{what} has an index_2 but its template has one variable");
                let column = match rows.as_slice() {
                    [row] => row.clone(),
                    _ => bail!("{what}: a table of one variable holds {} rows, not one", rows.len()),
                };
                ensure!(column.len() == index_1.len(), "{what}: {} values for {} slews", column.len(), index_1.len());
                (vec![0.0], column.iter().map(|v| vec![v * self.time_unit]).collect(), true)
            }
            Some(other) => bail!("{what}: template variable_2 is {other}, only total_output_net_capacitance is read"),
        };
        let table = Table2::new(index_1, index_2, values).with_context(|| what.clone())?;
        Ok(Table { group: group.name.clone(), template: template_name, shape: Shape::Grid { table, one_variable } })
    }
}

// ---------------------------------------------------------------------------
// Cells, pins and tables
// ---------------------------------------------------------------------------

/// The table groups that are compared
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

#[derive(Clone, Debug, PartialEq)]
pub enum Shape {
    Scalar(f64),
    /// a table of one variable holds one column at a load of 0 and is constant in load
    Grid { table: Table2, one_variable: bool },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub group: String,
    pub template: String,
    pub shape: Shape,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub output: String,
    pub sense: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub tables: Vec<Table>,
}

impl Timing {
    pub fn key(&self) -> String {
        let key = crate::arcs::liberty_arc_key(&self.related_pin, &self.output, &self.sense, &self.timing_type);
        match &self.when {
            Some(when) => format!("{key} when {when}"),
            None => key,
        }
    }

    pub fn table(&self, group: &str) -> Option<&Table> {
        self.tables.iter().find(|t| t.group == group)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    /// farads
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub three_state: Option<String>,
    pub timing: Vec<Timing>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Result<&Pin> {
        self.pins.iter().find(|p| p.name == name).with_context(|| format!("cell {} has no pin {}", self.name, name))
    }

    /// Every timing group of every output, in the file's order
    pub fn timing(&self) -> Vec<&Timing> {
        self.pins.iter().flat_map(|p| p.timing.iter()).collect()
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::super::fixtures::{inverter, library, table};
    use super::*;
    use liberty_db::{DefaultCtx, Library as Db};
    use std::path::{Path, PathBuf};

    const SLEWS: &str = "0.1, 0.5, 1.0";
    const LOADS: &str = "0.001, 0.003, 0.009";

    fn cell_rise(rows: &[&str]) -> String {
        table("cell_rise", "grid", SLEWS, Some(LOADS), rows)
    }

    fn text(tables: &str) -> String {
        library("nokit", &inverter(tables))
    }

    fn read(text: &str) -> Result<Cell> {
        Library::read(text.to_string(), "test")?.cell("nokit__inv")
    }

    fn fails(text: &str, expected: &str) {
        let message = format!("{:#}", read(text).expect_err("must be refused"));
        assert!(message.contains(expected), "`{message}` does not name `{expected}`");
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    const ROWS: [&str; 3] = ["0.010, 0.020, 0.050", "0.030, 0.045, 0.090", "0.060, 0.080, 0.140"];

    #[test]
    fn a_table_reads_in_seconds_and_farads() {
        let cell = read(&text(&cell_rise(&ROWS))).unwrap();
        let timing = &cell.pin("Y").unwrap().timing[0];
        assert_eq!((timing.key().as_str(), timing.timing_type.as_str()), ("A-Y-negative_unate", "combinational"));
        let Shape::Grid { table, one_variable: false } = &timing.table("cell_rise").unwrap().shape else { panic!("not a grid") };
        assert!(table.index_1.iter().zip([0.1e-9, 0.5e-9, 1.0e-9]).all(|(a, b)| close(*a, b)), "{:?}", table.index_1);
        assert!(close(table.index_2[2], 9e-15));
        assert!((table.values[2][0] - 60e-12).abs() < 1e-24 && (table.values[0][2] - 50e-12).abs() < 1e-24);
        let a = cell.pin("A").unwrap();
        assert!((a.rise_capacitance.unwrap() - 2.4e-15).abs() < 1e-27 && (a.fall_capacitance.unwrap() - 2.2e-15).abs() < 1e-27);
    }

    #[test]
    fn units_scale_the_tables() {
        let text = text(&cell_rise(&ROWS)).replace("\"1ns\"", "\"1ps\"").replace("(1.0, \"pf\")", "(1.0, \"ff\")");
        let library = Library::read(text, "test").unwrap();
        assert_eq!((library.time_unit, library.capacitance_unit), (1e-12, 1e-15));
        let cell = library.cell("nokit__inv").unwrap();
        let Shape::Grid { table, .. } = &cell.pin("Y").unwrap().timing[0].tables[0].shape else { panic!() };
        assert!((table.values[2][0] - 60e-15).abs() < 1e-27 && (table.index_2[0] - 1e-18).abs() < 1e-30);
    }

    #[test]
    fn one_variable_and_scalar_tables() {
        let disable = table("cell_rise", "slews", SLEWS, None, &["0.040, 0.050, 0.070"]) + "                rise_transition (\"scalar\") {\n                    values (\"0.0\");\n                }\n";
        let cell = read(&text(&disable)).unwrap();
        let timing = &cell.pin("Y").unwrap().timing[0];
        let Shape::Grid { table, one_variable: true } = &timing.table("cell_rise").unwrap().shape else { panic!() };
        assert!((table.lookup(0.3e-9, 5e-12) - 45e-12).abs() < 1e-24);
        assert_eq!(timing.table("rise_transition").unwrap().shape, Shape::Scalar(0.0));
    }

    #[test]
    fn a_missing_or_garbled_table_fails() {
        let good = text(&cell_rise(&ROWS));
        read(&good).unwrap();
        fails(&good.replace("\"0.030, 0.045, 0.090\"", "\"0.030, 0.O45, 0.090\""), "not a number");
        fails(&good.replace("\"0.030, 0.045, 0.090\"", "\"0.030, 0.045\""), "row 1 holds 2 values for 3 loads");
        fails(&good.replace(", \\\n                        \"0.060, 0.080, 0.140\"", ""), "2 rows of values for 3 slews");
        fails(&good.replace("                    values (", "                    valeus ("), "valeus is not read");
        let no_values = good.lines().filter(|l| !l.contains("values (") && !l.trim_start().starts_with('"')).collect::<Vec<_>>().join("\n");
        fails(&no_values, "has no values");
        fails(&good.replace("                    index_1 (\"0.1, 0.5, 1.0\");\n", "                    index_1 (\"0.1, 0.5, 1.0\");\n                    index_1 (\"0.1, 0.5, 1.0\");\n"), "index_1 is given 2 times");
        fails(&good.replace("\"0.1, 0.5, 1.0\"", "\"0.1, 0.05, 1.0\""), "not strictly increasing");
        fails(&good.replace("cell_rise (\"grid\")", "cell_rise (\"nogrid\")"), "no lu_table_template nogrid");
        fails(&good.replace("timing_sense : \"negative_unate\";", "timing_sense : \"negative_unate\""), "not ended by `;`");
        fails(&good.replace("                related_pin : \"A\";\n", ""), "has no related_pin");
        fails(&good[..good.len() - 12], "never closes");
        fails(&good.replace("nokit__inv", "nokit__nand"), "has no cell nokit__inv");
        fails(&good.replace("    time_unit : \"1ns\";\n", ""), "has no time_unit");
        fails(&good.replace("\"1ns\"", "\"1s\""), "not ps, ns or us");
        let twice = good.replacen("    cell (", &format!("{}    cell (", inverter(&cell_rise(&ROWS))), 1);
        fails(&twice, "2 times");
    }

    // the kit's own file
    fn kit_file() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
        crate::kit::kit_liberty_path(Path::new(&root), crate::kit::KIT_NAME, "tt_025C_1v80").unwrap()
    }

    #[test]
    fn the_kits_tables_read_as_liberty_db_reads_them() {
        let text = std::fs::read_to_string(kit_file()).unwrap();
        let library = Library::read(text.clone(), "kit").unwrap();
        assert_eq!((library.time_unit, library.capacitance_unit), (1e-9, 1e-12));
        let name = "sky130_fd_sc_hd__ebufn_4";
        let cell = library.cell(name).unwrap();

        // the header and this one cell, read by liberty-db
        let header_end = text.find("    cell (\"").unwrap();
        let start = text.find(&format!("cell (\"{name}\")")).unwrap();
        let end = start + text[start..].find("\n    cell (\"").unwrap();
        let cut = format!("{}{}\n}}\n", &text[..header_end], &text[start..end]);
        let db = Db::<DefaultCtx>::parse_lib(&cut, None).unwrap();
        let db_cell = db.cell.iter().next().unwrap();
        let db_z = db_cell.pin.iter().find(|p| p.name == "Z").unwrap();
        let z = cell.pin("Z").unwrap();
        assert_eq!(z.capacitance, db_z.capacitance.map(|c| c * 1e-12));
        assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));

        let mut compared = 0;
        for timing in &z.timing {
            let db_timing = db_z
                .timing
                .iter()
                .find(|t| t.related_pin.to_string() == timing.related_pin && t.timing_type.map(|k| k.to_string()).as_deref() == Some(timing.timing_type.as_str()))
                .unwrap();
            for (group, db_table) in [("cell_rise", &db_timing.cell_rise), ("cell_fall", &db_timing.cell_fall), ("rise_transition", &db_timing.rise_transition), ("fall_transition", &db_timing.fall_transition)] {
                let db_table = db_table.as_ref().unwrap();
                match &timing.table(group).unwrap().shape {
                    Shape::Grid { table, one_variable: false } => {
                        assert_eq!(table.index_1, db_table.index_1.iter().map(|v| v * 1e-9).collect::<Vec<_>>());
                        assert_eq!(table.index_2, db_table.index_2.iter().map(|v| v * 1e-12).collect::<Vec<_>>());
                        assert_eq!(table.values.concat(), db_table.values.iter().map(|v| v * 1e-9).collect::<Vec<_>>());
                        compared += 1;
                    }
                    Shape::Scalar(value) => assert_eq!(*value, db_table.values[0] * 1e-9),
                    other => panic!("{other:?}"),
                }
            }
        }
        assert_eq!(compared, 10, "A to Z and the enable arc four tables each, the disable arc two");
    }

    #[test]
    fn the_kit_holds_an_entry_below_zero() {
        let library = Library::read(std::fs::read_to_string(kit_file()).unwrap(), "kit").unwrap();
        let cell = library.cell("sky130_fd_sc_hd__a221oi_2").unwrap();
        let timing = cell.timing().into_iter().find(|t| t.related_pin == "C1").unwrap();
        let Shape::Grid { table, .. } = &timing.table("cell_fall").unwrap().shape else { panic!() };
        assert!(close(table.index_1[6], 1.5e-9) && close(table.index_2[0], 0.5e-15));
        assert!((table.values[6][0] - -13.3392e-12).abs() < 1e-18, "{}", table.values[6][0]);
    }
}
