// ---------------------------------------------------------------------------
// arcs.rs  timing arcs and side states from the function
// ---------------------------------------------------------------------------

use crate::config::Cell;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

// ---------------------------------------------------------------------------
// Boolean expressions in Liberty syntax
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Pin(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Pin(name) => *levels.get(name).with_context(|| format!("pin {} has no level", name))?,
            Expr::Const(v) => *v,
            Expr::Not(a) => !a.eval(levels)?,
            Expr::And(a, b) => a.eval(levels)? & b.eval(levels)?,
            Expr::Or(a, b) => a.eval(levels)? | b.eval(levels)?,
            Expr::Xor(a, b) => a.eval(levels)? ^ b.eval(levels)?,
        })
    }

    /// Verilog form with every operation in parentheses
    pub fn verilog(&self) -> String {
        match self {
            Expr::Pin(name) => name.clone(),
            Expr::Const(v) => format!("1'b{}", *v as u8),
            Expr::Not(a) => format!("~{}", a.verilog()),
            Expr::And(a, b) => format!("({} & {})", a.verilog(), b.verilog()),
            Expr::Or(a, b) => format!("({} | {})", a.verilog(), b.verilog()),
            Expr::Xor(a, b) => format!("({} ^ {})", a.verilog(), b.verilog()),
        }
    }

    pub fn pins(&self, out: &mut Vec<String>) {
        match self {
            Expr::Pin(name) => {
                if !out.contains(name) {
                    out.push(name.clone())
                }
            }
            Expr::Const(_) => {}
            Expr::Not(a) => a.pins(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.pins(out);
                b.pins(out)
            }
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        match c {
            ' ' | '\t' => {}
            '!' => out.push(Token::Not),
            '\'' => out.push(Token::Postfix),
            '&' | '*' => out.push(Token::And),
            '|' | '+' => out.push(Token::Or),
            '^' => out.push(Token::Xor),
            '(' => out.push(Token::Open),
            ')' => out.push(Token::Close),
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = i;
                while i + 1 < chars.len() && (chars[i + 1].is_ascii_alphanumeric() || chars[i + 1] == '_') {
                    i += 1;
                }
                out.push(Token::Name(chars[start..=i].iter().collect()));
            }
            other => bail!("unexpected {:?} in function {:?}", other, text),
        }
        i += 1;
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

// Precedence, lowest first: | then ^ then & (or juxtaposition) then ! and '
impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => {
                    self.at += 1;
                    left = Expr::And(Box::new(left), Box::new(self.unary()?));
                }
                Some(Token::Name(_)) | Some(Token::Not) | Some(Token::Open) => {
                    left = Expr::And(Box::new(left), Box::new(self.unary()?));
                }
                _ => return Ok(left),
            }
        }
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.tokens.get(self.at).cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("missing )");
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                match name.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ => Expr::Pin(name),
                }
            }
            other => bail!("unexpected {:?}", other),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

pub fn parse(text: &str) -> Result<Expr> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    let expr = parser.or().with_context(|| format!("cannot parse function {:?}", text))?;
    if parser.at != parser.tokens.len() {
        bail!("trailing text in function {:?}", text);
    }
    Ok(expr)
}

// ---------------------------------------------------------------------------
// SDF conditions
// ---------------------------------------------------------------------------

/// Verilog form of a Liberty `when` that is a product of pins and inverted pins,
/// e.g. "B&!C" gives "B == 1'b1 && C == 1'b0", with the pins in the order given
pub fn sdf_cond(when: &str) -> Result<String> {
    if when.trim().is_empty() {
        bail!("when condition is empty, so it has no sdf_cond");
    }
    let expr = parse(when).with_context(|| format!("cannot form sdf_cond from when {:?}", when))?;
    let mut found: Vec<(String, bool)> = Vec::new();
    literals(&expr, &mut found).with_context(|| format!("when {:?} is not a product of pins and inverted pins", when))?;

    let mut terms: Vec<(String, bool)> = Vec::new();
    for (pin, level) in found {
        match terms.iter().find(|(seen, _)| *seen == pin) {
            Some((_, earlier)) if *earlier != level => bail!("when {:?} asks for {} both high and low", when, pin),
            Some(_) => {}
            None => terms.push((pin, level)),
        }
    }

    Ok(terms
        .iter()
        .map(|(pin, level)| format!("{} == 1'b{}", pin, *level as u8))
        .collect::<Vec<_>>()
        .join(" && "))
}

fn literals(expr: &Expr, out: &mut Vec<(String, bool)>) -> Result<()> {
    match expr {
        Expr::And(a, b) => {
            literals(a, out)?;
            literals(b, out)
        }
        Expr::Pin(name) => {
            out.push((name.clone(), true));
            Ok(())
        }
        Expr::Not(inner) => {
            let mut level = false;
            let mut term = inner.as_ref();
            while let Expr::Not(deeper) = term {
                level = !level;
                term = deeper.as_ref();
            }
            match term {
                Expr::Pin(name) => {
                    out.push((name.clone(), level));
                    Ok(())
                }
                _ => bail!("it inverts a term that is not a single pin"),
            }
        }
        Expr::Const(_) => bail!("it holds a constant"),
        Expr::Or(..) => bail!("it holds an OR"),
        Expr::Xor(..) => bail!("it holds an XOR"),
    }
}

// ---------------------------------------------------------------------------
// Arcs
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    /// The output's edge when the related pin moves by `input`
    pub fn output_edge(&self, input: crate::measure::Edge) -> crate::measure::Edge {
        use crate::measure::Edge;
        match (input, self) {
            (e, Sense::PositiveUnate) => e,
            (Edge::Rise, Sense::NegativeUnate) => Edge::Fall,
            (Edge::Fall, Sense::NegativeUnate) => Edge::Rise,
        }
    }

    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum TimingType {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
}

impl TimingType {
    pub fn liberty(&self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
        }
    }
}

/// Levels of the other inputs while the related pin switches
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct SideState {
    pub levels: BTreeMap<String, bool>,
    /// the level a three-state output is driven to while enabled, for enable and disable arcs
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub driven: Option<bool>,
}

impl SideState {
    pub fn label(&self) -> String {
        if self.levels.is_empty() {
            return "none".into();
        }
        self.levels
            .iter()
            .map(|(pin, level)| format!("{}={}", pin, *level as u8))
            .collect::<Vec<_>>()
            .join(",")
    }

    /// Liberty `when` text, e.g. "B&C"
    pub fn when(&self) -> String {
        self.levels
            .iter()
            .map(|(pin, level)| if *level { pin.clone() } else { format!("!{}", pin) })
            .collect::<Vec<_>>()
            .join("&")
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Arc {
    pub related_pin: String,
    pub output: String,
    pub sense: Sense,
    pub timing_type: TimingType,
    pub states: Vec<SideState>,
}

impl Arc {
    pub fn key(&self) -> String {
        arc_key(&self.related_pin, &self.output, self.sense, self.timing_type)
    }
}

/// An arc's name in results, refinement reports, the committed index and pending rows
pub fn arc_key(related_pin: &str, output: &str, sense: Sense, timing_type: TimingType) -> String {
    liberty_arc_key(related_pin, output, sense.liberty(), timing_type.liberty())
}

/// The same key from the Liberty names of sense and timing type, as a reader of a written file has them
pub fn liberty_arc_key(related_pin: &str, output: &str, timing_sense: &str, timing_type: &str) -> String {
    match timing_type {
        "combinational" => format!("{}-{}-{}", related_pin, output, timing_sense),
        other => format!("{}-{}-{}-{}", related_pin, output, timing_sense, other),
    }
}

/// One arc for each related pin, output and sense, with every side state under which the output follows the pin
pub fn enumerate(cell: &Cell) -> Result<Vec<Arc>> {
    let mut arcs = Vec::new();
    for output in &cell.outputs {
        let function = parse(&output.function)?;
        let three_state = output.three_state.as_deref().map(parse).transpose()?;
        let mut used = Vec::new();
        function.pins(&mut used);
        if let Some(t) = &three_state {
            t.pins(&mut used);
        }
        for pin in &used {
            if !cell.inputs.contains(pin) {
                bail!("{}: function of {} names {}, which is not an input", cell.name, output.name, pin);
            }
        }
        for related in &cell.inputs {
            let others: Vec<&String> = cell.inputs.iter().filter(|p| *p != related).collect();
            let mut by_kind: BTreeMap<(TimingType, Sense), Vec<SideState>> = BTreeMap::new();
            for code in 0..(1u32 << others.len()) {
                let mut levels: BTreeMap<String, bool> = BTreeMap::new();
                for (k, pin) in others.iter().enumerate() {
                    levels.insert((*pin).clone(), code >> (others.len() - 1 - k) & 1 == 1);
                }
                let side = SideState { levels: levels.clone(), driven: None };
                levels.insert(related.clone(), false);
                let low = function.eval(&levels)?;
                let off_low = three_state.as_ref().map(|t| t.eval(&levels)).transpose()?.unwrap_or(false);
                levels.insert(related.clone(), true);
                let high = function.eval(&levels)?;
                let off_high = three_state.as_ref().map(|t| t.eval(&levels)).transpose()?.unwrap_or(false);

                // A pin that switches the driver on and off gives an enable and a disable arc
                if off_low != off_high {
                    let driven = if off_high { low } else { high };
                    let enable = if off_high { Sense::NegativeUnate } else { Sense::PositiveUnate };
                    let disable = if off_high { Sense::PositiveUnate } else { Sense::NegativeUnate };
                    let state = SideState { levels: side.levels.clone(), driven: Some(driven) };
                    by_kind.entry((TimingType::ThreeStateEnable, enable)).or_default().push(state.clone());
                    by_kind.entry((TimingType::ThreeStateDisable, disable)).or_default().push(state);
                    continue;
                }
                if off_low || low == high {
                    continue;
                }
                let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
                by_kind.entry((TimingType::Combinational, sense)).or_default().push(side);
            }
            for ((timing_type, sense), states) in by_kind {
                arcs.push(Arc { related_pin: related.clone(), output: output.name.clone(), sense, timing_type, states });
            }
        }
    }
    Ok(arcs)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::{Cell, OutputPin};

    fn cell(inputs: &[&str], outputs: &[(&str, &str)]) -> Cell {
        Cell {
            name: "sky130_fd_sc_hd__test".into(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: outputs
                .iter()
                .map(|(n, f)| OutputPin { name: n.to_string(), function: f.to_string(), three_state: None })
                .collect(),
        }
    }

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(p, l)| (p.to_string(), *l)).collect()
    }

    #[test]
    fn parse_and_evaluate() {
        let f = parse("!((A1&A2)|(B1&B2)|C1)").unwrap();
        let all_low = levels(&[("A1", false), ("A2", false), ("B1", false), ("B2", false), ("C1", false)]);
        assert!(f.eval(&all_low).unwrap());
        let mut one = all_low.clone();
        one.insert("C1".into(), true);
        assert!(!f.eval(&one).unwrap());
        let g = parse("A B' + C").unwrap();
        assert!(g.eval(&levels(&[("A", true), ("B", false), ("C", false)])).unwrap());
        assert!(!g.eval(&levels(&[("A", true), ("B", true), ("C", false)])).unwrap());
        let x = parse("A^B^CIN").unwrap();
        assert!(x.eval(&levels(&[("A", true), ("B", true), ("CIN", true)])).unwrap());
    }

    #[test]
    fn garbled_function_fails() {
        assert!(parse("!(A&B").is_err());
        assert!(parse("A & & B").is_err());
        assert!(parse("A $ B").is_err());
        assert!(parse("A B)").is_err());
    }

    #[test]
    fn sdf_cond_of_products() {
        assert_eq!(sdf_cond("A1&!B1&C1").unwrap(), "A1 == 1'b1 && B1 == 1'b0 && C1 == 1'b1");
        assert_eq!(sdf_cond("C1&!B1&A1").unwrap(), "C1 == 1'b1 && B1 == 1'b0 && A1 == 1'b1");
        assert_eq!(sdf_cond("!B").unwrap(), "B == 1'b0");
        assert_eq!(sdf_cond("B'").unwrap(), "B == 1'b0");
        assert_eq!(sdf_cond("B*C").unwrap(), "B == 1'b1 && C == 1'b1");
        assert_eq!(sdf_cond("B C'").unwrap(), "B == 1'b1 && C == 1'b0");
        assert_eq!(sdf_cond("(A) & !(B)").unwrap(), "A == 1'b1 && B == 1'b0");
        assert_eq!(sdf_cond("!!A").unwrap(), "A == 1'b1");
        assert_eq!(sdf_cond("A&A").unwrap(), "A == 1'b1");
    }

    #[test]
    fn sdf_cond_of_side_states() {
        let arcs = enumerate(&cell(&["A", "B", "C"], &[("Y", "!(A&B&!C)")])).unwrap();
        let b = arcs.iter().find(|a| a.related_pin == "B").unwrap();
        assert_eq!(b.states[0].when(), "A&!C");
        assert_eq!(sdf_cond(&b.states[0].when()).unwrap(), "A == 1'b1 && C == 1'b0");
    }

    #[test]
    fn sdf_cond_refuses_other_forms() {
        let message = |when: &str| format!("{:#}", sdf_cond(when).expect_err(when));
        assert!(message("A|B").contains("OR"));
        assert!(message("A+B").contains("OR"));
        assert!(message("A^B").contains("XOR"));
        assert!(message("1").contains("constant"));
        assert!(message("A&0").contains("constant"));
        assert!(message("!(A&B)").contains("single pin"));
        assert!(message("A&!A").contains("both high and low"));
        assert!(message("A B&A'").contains("both high and low"));
        assert!(message("").contains("empty"));
        assert!(message("  ").contains("empty"));
        assert!(message("A&(").contains("cannot form sdf_cond"));
        assert!(message("A&$B").contains("cannot form sdf_cond"));
    }

    #[test]
    fn nand3_has_one_state_an_input() {
        let arcs = enumerate(&cell(&["A", "B", "C"], &[("Y", "!(A&B&C)")])).unwrap();
        assert_eq!(arcs.len(), 3);
        for arc in &arcs {
            assert_eq!(arc.sense, Sense::NegativeUnate);
            assert_eq!(arc.states.len(), 1);
            assert!(arc.states[0].levels.values().all(|l| *l));
        }
        assert_eq!(arcs[1].states[0].when(), "A&C");
    }

    #[test]
    fn xor_splits_by_sense() {
        let arcs = enumerate(&cell(&["A", "B", "CIN"], &[("SUM", "A^B^CIN")])).unwrap();
        assert_eq!(arcs.len(), 6);
        assert!(arcs.iter().all(|a| a.states.len() == 2));
        let a_pos = arcs.iter().find(|a| a.related_pin == "A" && a.sense == Sense::PositiveUnate).unwrap();
        assert_eq!(a_pos.states[0].label(), "B=0,CIN=0");
        assert_eq!(a_pos.states[1].label(), "B=1,CIN=1");
    }

    #[test]
    fn a221oi_c1_has_nine_states() {
        let arcs = enumerate(&cell(&["A1", "A2", "B1", "B2", "C1"], &[("Y", "!((A1&A2)|(B1&B2)|C1)")])).unwrap();
        let c1 = arcs.iter().find(|a| a.related_pin == "C1").unwrap();
        assert_eq!(c1.states.len(), 9);
    }

    #[test]
    fn every_cell_of_the_library_has_its_expected_states() {
        let config = crate::config::Config::load(std::path::Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();

        // (related pin, output, sense, side states), from the truth table of each function
        use Sense::{NegativeUnate as N, PositiveUnate as P};
        let expected: [(&str, Vec<(&str, &str, Sense, usize)>); 7] = [
            ("clkinv_8", vec![("A", "Y", N, 1)]),
            ("buf_1", vec![("A", "X", P, 1)]),
            ("nand2_1", vec![("A", "Y", N, 1), ("B", "Y", N, 1)]),
            ("nand3_1", vec![("A", "Y", N, 1), ("B", "Y", N, 1), ("C", "Y", N, 1)]),
            ("a221oi_2", vec![("A1", "Y", N, 3), ("A2", "Y", N, 3), ("B1", "Y", N, 3), ("B2", "Y", N, 3), ("C1", "Y", N, 9)]),
            ("mux2i_1", vec![("A0", "Y", N, 2), ("A1", "Y", N, 2), ("S", "Y", P, 1), ("S", "Y", N, 1)]),
            (
                "fa_2",
                vec![
                    ("A", "COUT", P, 2),
                    ("B", "COUT", P, 2),
                    ("CIN", "COUT", P, 2),
                    ("A", "SUM", P, 2),
                    ("A", "SUM", N, 2),
                    ("B", "SUM", P, 2),
                    ("B", "SUM", N, 2),
                    ("CIN", "SUM", P, 2),
                    ("CIN", "SUM", N, 2),
                ],
            ),
        ];
        for (name, arcs) in expected {
            let got = enumerate(config.cells.cell(name).unwrap()).unwrap();
            let mut got: Vec<(String, String, &str, usize)> =
                got.iter().map(|a| (a.related_pin.clone(), a.output.clone(), a.sense.liberty(), a.states.len())).collect();
            let mut want: Vec<(String, String, &str, usize)> = arcs.iter().map(|(r, o, s, n)| (r.to_string(), o.to_string(), s.liberty(), *n)).collect();
            got.sort();
            want.sort();
            assert_eq!(got, want, "{}", name);
        }

        // ebufn_4: A passes with TE_B low; TE_B enables on its fall and disables on its rise, with Z at A
        let arcs = enumerate(config.cells.cell("ebufn_4").unwrap()).unwrap();
        let mut got: Vec<(String, &str, &str, Vec<String>, Vec<Option<bool>>)> = arcs
            .iter()
            .map(|a| {
                let labels = a.states.iter().map(|s| s.label()).collect();
                let driven = a.states.iter().map(|s| s.driven).collect();
                (a.related_pin.clone(), a.sense.liberty(), a.timing_type.liberty(), labels, driven)
            })
            .collect();
        got.sort();
        let both = vec!["A=0".to_string(), "A=1".to_string()];
        assert_eq!(
            got,
            vec![
                ("A".to_string(), "positive_unate", "combinational", vec!["TE_B=0".to_string()], vec![None]),
                ("TE_B".to_string(), "negative_unate", "three_state_enable", both.clone(), vec![Some(false), Some(true)]),
                ("TE_B".to_string(), "positive_unate", "three_state_disable", both, vec![Some(false), Some(true)]),
            ]
        );
    }

    #[test]
    fn pin_not_in_inputs_fails() {
        assert!(enumerate(&cell(&["A"], &[("Y", "!(A&D)")])).is_err());
    }
}
