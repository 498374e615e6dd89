// ---------------------------------------------------------------------------
// receiver.rs  receiver capacitance report and its negative entries
// ---------------------------------------------------------------------------

use crate::kit::KitHeader;
use crate::measure::Edge;
use crate::model::{ArcModel, CellModel, Piece, PinReceiver, ReceiverTable};
use crate::table::Table2;
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write;

const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

// A table's threshold_pct may differ from the header's by rounding only
const THRESHOLD_TOLERANCE: f64 = 1e-9;

/// One entry of an arc's receiver table, in SI units
#[derive(Clone, Debug, PartialEq)]
pub struct ReceiverEntry {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub piece: Piece,
    /// the arc's key, and `when` if any
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    pub value: f64,
}

fn arc_name(arc: &ArcModel) -> String {
    match &arc.when {
        Some(when) => format!("{} when {}", arc.key(), when),
        None => arc.key(),
    }
}

fn edge_named(name: &str) -> Result<Edge> {
    match name {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        other => bail!("input edge {:?} is neither rise nor fall", other),
    }
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

/// Every receiver table of the cell's arcs names an input pin and an edge, appears once in its arc, and
/// is whole and finite
fn check_arcs(cell: &CellModel) -> Result<()> {
    for arc in cell.arcs.iter().filter(|a| !a.receiver.is_empty()) {
        let name = arc_name(arc);
        ensure!(cell.inputs.iter().any(|i| i.name == arc.related_pin), "{} {}: related pin {} is not an input of the cell", cell.name, name, arc.related_pin);
        for (k, table) in arc.receiver.iter().enumerate() {
            let what = || format!("{} {} {} {} receiver table", cell.name, name, table.input_edge, table.piece.name());
            edge_named(&table.input_edge).with_context(what)?;
            ensure!(!arc.receiver[..k].iter().any(|t| t.input_edge == table.input_edge && t.piece == table.piece), "{} appears twice", what());
            let t = &table.table;
            Table2::new(t.index_1.clone(), t.index_2.clone(), t.values.clone()).with_context(what)?;
        }
    }
    Ok(())
}

fn check_threshold(found: f64, piece: Piece, edge: Edge, header: &KitHeader) -> Result<()> {
    let expected = piece.threshold_pct(header, edge);
    ensure!((found - expected).abs() <= THRESHOLD_TOLERANCE, "threshold_pct is {}, the header gives {}", found, expected);
    Ok(())
}

/// The pin's own table of one edge and piece: exactly one, with a finite value at every slew
fn pin_table<'a>(cell: &'a CellModel, pin: &str, edge: Edge, piece: Piece, header: &KitHeader) -> Result<&'a PinReceiver> {
    let what = || format!("{} pin {} {} {} pin receiver table", cell.name, pin, edge.name(), piece.name());
    let input = cell.inputs.iter().find(|i| i.name == pin).with_context(|| format!("{} has no input {}", cell.name, pin))?;
    for table in &input.receiver {
        edge_named(&table.input_edge).with_context(|| format!("{} pin {} pin receiver table", cell.name, pin))?;
    }
    let found: Vec<&PinReceiver> = input.receiver.iter().filter(|t| t.input_edge == edge.name() && t.piece == piece).collect();
    let table = match found[..] {
        [table] => table,
        [] => bail!("{} pin {} has no {} {} pin receiver table", cell.name, pin, edge.name(), piece.name()),
        _ => bail!("{} appears {} times", what(), found.len()),
    };
    check_threshold(table.threshold_pct, piece, edge, header).with_context(what)?;
    ensure!(table.load.is_finite(), "{}: its load is not finite ({})", what(), table.load);
    ensure!(!table.slews.is_empty(), "{} holds no slew", what());
    ensure!(table.values.len() == table.slews.len(), "{} holds {} values at {} slews", what(), table.values.len(), table.slews.len());
    for (slew, value) in table.slews.iter().zip(&table.values) {
        ensure!(slew.is_finite() && value.is_finite(), "{}: {} F at {} s is not finite", what(), value, slew);
    }
    Ok(table)
}

// ---------------------------------------------------------------------------
// Entries
// ---------------------------------------------------------------------------

/// Every arc's table of the pin, edge and piece, in arc order
fn tables<'a>(cell: &'a CellModel, pin: &str, edge: Edge, piece: Piece) -> Result<Vec<(&'a ArcModel, &'a ReceiverTable)>> {
    let found: Vec<(&ArcModel, &ReceiverTable)> = cell
        .arcs
        .iter()
        .filter(|a| a.related_pin == pin)
        .flat_map(|a| a.receiver.iter().filter(|t| t.input_edge == edge.name() && t.piece == piece).map(move |t| (a, t)))
        .collect();
    ensure!(!found.is_empty(), "{} pin {} has no {} {} receiver table", cell.name, pin, edge.name(), piece.name());
    Ok(found)
}

/// The entries of the tables in arc order, then slew, then load
fn entries(cell: &CellModel, pin: &str, edge: Edge, piece: Piece, found: &[(&ArcModel, &ReceiverTable)]) -> Vec<ReceiverEntry> {
    let mut out = Vec::new();
    for (arc, table) in found {
        let name = arc_name(arc);
        let t = &table.table;
        for (i, row) in t.values.iter().enumerate() {
            for (j, value) in row.iter().enumerate() {
                out.push(ReceiverEntry {
                    cell: cell.name.clone(),
                    pin: pin.into(),
                    edge,
                    piece,
                    arc: name.clone(),
                    slew: t.index_1[i],
                    load: t.index_2[j],
                    value: *value,
                });
            }
        }
    }
    out
}

/// Positions of the least and the greatest value; of equal values the first wins
fn extremes(entries: &[ReceiverEntry]) -> Option<(usize, usize)> {
    let mut best: Option<(usize, usize)> = None;
    for (k, entry) in entries.iter().enumerate() {
        best = Some(match best {
            None => (k, k),
            Some((least, greatest)) => (
                if entry.value < entries[least].value { k } else { least },
                if entry.value > entries[greatest].value { k } else { greatest },
            ),
        });
    }
    best
}

/// Every negative entry of every arc's receiver table, by cell, input pin, edge (rise, fall), piece
/// (first, full swing), then arc, slew and load order. A garbled table or a pin without a table for an
/// edge or piece fails.
pub fn negatives(models: &[CellModel]) -> Result<Vec<ReceiverEntry>> {
    let mut out = Vec::new();
    for cell in models {
        check_arcs(cell)?;
        for input in &cell.inputs {
            for edge in EDGES {
                for piece in Piece::ALL {
                    let found = tables(cell, &input.name, edge, piece)?;
                    out.extend(entries(cell, &input.name, edge, piece, &found).into_iter().filter(|e| e.value < 0.0));
                }
            }
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

const COLUMNS: [&str; 19] = [
    "# cell", "pin", "edge", "piece", "pct", "least_fF", "least_arc", "least_ns", "least_pF", "greatest_fF", "greatest_arc", "greatest_ns", "greatest_pF", "negative",
    "pin_pF", "first_ns", "first_fF", "last_ns", "last_fF",
];

// Columns whose text starts at the left
const TEXT_COLUMNS: [usize; 6] = [0, 1, 2, 3, 6, 10];

// Signed by the value itself, so that a value printed with a minus is one the negative count holds
fn signed(value: f64, digits: usize) -> String {
    let sign = if value < 0.0 { '-' } else { '+' };
    format!("{}{:.*}", sign, digits, value.abs())
}

fn femtofarads(value: f64) -> String {
    signed(value * 1e15, 4)
}

fn nanoseconds(value: f64) -> String {
    format!("{:.5}", value * 1e9)
}

fn picofarads(value: f64) -> String {
    format!("{:.5}", value * 1e12)
}

/// Text of build/reports/receiver.txt: a row for each cell, input pin, input edge (rise, fall) and piece
/// (first, full swing) with the least and the greatest entry of every arc's receiver table of that pin,
/// edge and piece, the count of its negative entries and the pin's own table at its first and last slew.
/// Of equal values the first in arc order, then slew, then load order wins. A pin without a table for an
/// edge or piece, a non-finite value or a threshold_pct other than the header's fails.
pub fn report(corner: &str, models: &[CellModel], header: &KitHeader) -> Result<String> {
    let mut rows: Vec<Vec<String>> = vec![COLUMNS.iter().map(|c| c.to_string()).collect()];
    for cell in models {
        check_arcs(cell)?;
        for input in &cell.inputs {
            let pin = &input.name;
            for edge in EDGES {
                for piece in Piece::ALL {
                    let found = tables(cell, pin, edge, piece)?;
                    for (arc, table) in &found {
                        check_threshold(table.threshold_pct, piece, edge, header)
                            .with_context(|| format!("{} {} {} {} receiver table", cell.name, arc_name(arc), edge.name(), piece.name()))?;
                    }
                    let all = entries(cell, pin, edge, piece, &found);
                    let (least, greatest) = extremes(&all).with_context(|| format!("{} pin {} {} {} receiver tables hold no entry", cell.name, pin, edge.name(), piece.name()))?;
                    let (least, greatest) = (&all[least], &all[greatest]);
                    let negative = all.iter().filter(|e| e.value < 0.0).count();
                    let own = pin_table(cell, pin, edge, piece, header)?;
                    let last = own.slews.len() - 1;
                    rows.push(vec![
                        cell.name.clone(),
                        pin.clone(),
                        edge.name().into(),
                        piece.name().into(),
                        format!("{}", piece.threshold_pct(header, edge)),
                        femtofarads(least.value),
                        least.arc.clone(),
                        nanoseconds(least.slew),
                        picofarads(least.load),
                        femtofarads(greatest.value),
                        greatest.arc.clone(),
                        nanoseconds(greatest.slew),
                        picofarads(greatest.load),
                        format!("{}/{}", negative, all.len()),
                        picofarads(own.load),
                        nanoseconds(own.slews[0]),
                        femtofarads(own.values[0]),
                        nanoseconds(own.slews[last]),
                        femtofarads(own.values[last]),
                    ]);
                }
            }
        }
    }

    // aligned columns
    let widths: Vec<usize> = (0..COLUMNS.len()).map(|c| rows.iter().map(|r| r[c].len()).max().unwrap_or(0)).collect();
    let mut text = format!(
        "# receiver capacitance at {}, from the run's grid points in ngspice: the charge of the current in the source that drives each input pin, over the voltage it moved\n",
        corner
    );
    text.push_str(
        "# each row holds the least and the greatest entry of every arc's table of one pin, input edge and piece (pct: the first piece's input threshold, 100 for the full swing), each with its arc, slew (ns) and load (pF), the count of negative entries of all, and the pin's own table at its load (pF) at its first and last slew (ns), values in fF\n",
    );
    for row in &rows {
        let mut line = String::new();
        for (c, field) in row.iter().enumerate() {
            if c > 0 {
                line.push_str("  ");
            }
            if TEXT_COLUMNS.contains(&c) {
                let _ = write!(line, "{:<width$}", field, width = widths[c]);
            } else {
                let _ = write!(line, "{:>width$}", field, width = widths[c]);
            }
        }
        text.push_str(line.trim_end());
        text.push('\n');
    }
    Ok(text)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::InputModel;
    use std::path::Path;

    const FF: f64 = 1e-15;
    const NS: f64 = 1e-9;
    const PF: f64 = 1e-12;
    const CELL: &str = "sky130_fd_sc_hd__nand2_1";

    // Unequal thresholds so that a swapped edge shows
    fn header() -> KitHeader {
        let mut h = crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap();
        h.input_threshold_pct_rise = 40.0;
        h.input_threshold_pct_fall = 60.0;
        h
    }

    fn threshold(edge: &str, piece: Piece) -> f64 {
        piece.threshold_pct(&header(), edge_named(edge).unwrap())
    }

    // Two slews by three loads, values in fF
    const SLEWS: [f64; 2] = [0.02 * NS, 0.8 * NS];
    const LOADS: [f64; 3] = [0.001 * PF, 0.004 * PF, 0.03 * PF];

    // Built as a results file reads, without the checks of `Table2::new`
    fn table(edge: &str, piece: Piece, femto: [[f64; 3]; 2]) -> ReceiverTable {
        let values = femto.iter().map(|row| row.iter().map(|v| v * FF).collect()).collect();
        ReceiverTable {
            input_edge: edge.into(),
            piece,
            threshold_pct: threshold(edge, piece),
            table: Table2 { index_1: SLEWS.to_vec(), index_2: LOADS.to_vec(), values },
            states: vec![vec![0; 3]; 2],
        }
    }

    const FLAT: [[f64; 3]; 2] = [[1.5; 3]; 2];

    // An arc of the pin with every edge and piece: `rise_first` in the rise first table and 1.5 fF elsewhere
    fn arc(pin: &str, when: &str, rise_first: [[f64; 3]; 2]) -> ArcModel {
        let mut a = ArcModel::plain(pin, Vec::new());
        a.when = Some(when.into());
        a.receiver = vec![table("rise", Piece::First, rise_first), table("rise", Piece::FullSwing, FLAT), table("fall", Piece::First, FLAT), table("fall", Piece::FullSwing, FLAT)];
        a
    }

    // The pin's own tables at 0.007 pF on three slews, 1.1, 1.2 and 1.3 fF
    fn input(name: &str) -> InputModel {
        let mut receiver = Vec::new();
        for edge in ["rise", "fall"] {
            for piece in Piece::ALL {
                receiver.push(PinReceiver {
                    input_edge: edge.into(),
                    piece,
                    threshold_pct: threshold(edge, piece),
                    load: 0.007 * PF,
                    slews: vec![0.01 * NS, 0.3 * NS, 1.5 * NS],
                    values: vec![1.1 * FF, 1.2 * FF, 1.3 * FF],
                    arcs: vec!["A-Y-negative_unate".into(); 3],
                });
            }
        }
        InputModel { name: name.into(), rise_capacitance: 1.5 * FF, fall_capacitance: 1.5 * FF, receiver }
    }

    fn cell(arcs: Vec<ArcModel>) -> CellModel {
        let mut inputs: Vec<InputModel> = Vec::new();
        for a in &arcs {
            if !inputs.iter().any(|i| i.name == a.related_pin) {
                inputs.push(input(&a.related_pin));
            }
        }
        CellModel { name: CELL.into(), area: 3.75, inputs, outputs: Vec::new(), arcs, points: Vec::new() }
    }

    // Fields of the row of a pin, edge and piece: columns stand two or more spaces apart
    fn row(text: &str, pin: &str, edge: &str, piece: &str) -> Vec<String> {
        let rows: Vec<Vec<String>> = text
            .lines()
            .filter(|l| !l.starts_with('#'))
            .map(|l| l.split("  ").map(str::trim).filter(|f| !f.is_empty()).map(String::from).collect())
            .filter(|f: &Vec<String>| f[1] == pin && f[2] == edge && f[3] == piece)
            .collect();
        assert_eq!(rows.len(), 1, "one row of {pin} {edge} {piece} in\n{text}");
        assert_eq!(rows[0].len(), COLUMNS.len(), "{:?}", rows[0]);
        rows[0].clone()
    }

    // least value, arc, ns, pF, then greatest value, arc, ns, pF
    fn extremes_of(text: &str) -> (Vec<String>, Vec<String>) {
        let fields = row(text, "A", "rise", "first");
        (fields[5..9].to_vec(), fields[9..13].to_vec())
    }

    fn strings(fields: &[&str]) -> Vec<String> {
        fields.iter().map(|f| f.to_string()).collect()
    }

    #[test]
    fn least_and_greatest_over_arcs_in_both_orders() {
        let low = arc("A", "B", [[0.9; 3]; 2]);
        let high = arc("A", "!B", [[2.4; 3]; 2]);
        for arcs in [vec![low.clone(), high.clone()], vec![high, low]] {
            let text = report("tt", &[cell(arcs)], &header()).unwrap();
            let (least, greatest) = extremes_of(&text);
            assert_eq!(least, strings(&["+0.9000", "A-Y-negative_unate when B", "0.02000", "0.00100"]));
            assert_eq!(greatest, strings(&["+2.4000", "A-Y-negative_unate when !B", "0.02000", "0.00100"]));
        }
    }

    #[test]
    fn least_and_greatest_over_entries_in_both_orders() {
        // the least first and the greatest last, then the reverse
        let rising = [[0.7, 1.0, 1.1], [1.2, 1.3, 2.9]];
        let text = report("tt", &[cell(vec![arc("A", "B", rising)])], &header()).unwrap();
        let (least, greatest) = extremes_of(&text);
        assert_eq!(least, strings(&["+0.7000", "A-Y-negative_unate when B", "0.02000", "0.00100"]));
        assert_eq!(greatest, strings(&["+2.9000", "A-Y-negative_unate when B", "0.80000", "0.03000"]));

        let falling = [[2.9, 1.3, 1.2], [1.1, 1.0, 0.7]];
        let text = report("tt", &[cell(vec![arc("A", "B", falling)])], &header()).unwrap();
        let (least, greatest) = extremes_of(&text);
        assert_eq!(least, strings(&["+0.7000", "A-Y-negative_unate when B", "0.80000", "0.03000"]));
        assert_eq!(greatest, strings(&["+2.9000", "A-Y-negative_unate when B", "0.02000", "0.00100"]));
    }

    #[test]
    fn slew_and_load_stand_at_their_entry_of_a_non_square_table() {
        // the greatest at the first slew and last load, the least at the last slew and middle load
        let values = [[1.0, 1.2, 3.3], [1.4, 0.6, 1.6]];
        let text = report("tt", &[cell(vec![arc("A", "B", values)])], &header()).unwrap();
        let (least, greatest) = extremes_of(&text);
        assert_eq!(least[2..], strings(&["0.80000", "0.00400"]));
        assert_eq!(greatest[2..], strings(&["0.02000", "0.03000"]));
    }

    #[test]
    fn ties_go_to_the_first_arc_then_slew_then_load() {
        let first = arc("A", "B", [[1.0, 2.0, 1.5], [1.5, 1.5, 1.5]]);
        let second = arc("A", "!B", [[1.0, 1.5, 1.5], [1.5, 1.5, 2.0]]);
        let text = report("tt", &[cell(vec![first, second])], &header()).unwrap();
        let (least, greatest) = extremes_of(&text);
        assert_eq!(least, strings(&["+1.0000", "A-Y-negative_unate when B", "0.02000", "0.00100"]));
        assert_eq!(greatest, strings(&["+2.0000", "A-Y-negative_unate when B", "0.02000", "0.00400"]));

        // within one arc, the earlier slew and then the earlier load
        let one = arc("A", "B", [[1.5, 1.5, 2.0], [2.0, 1.0, 1.0]]);
        let text = report("tt", &[cell(vec![one])], &header()).unwrap();
        let (least, greatest) = extremes_of(&text);
        assert_eq!(least[2..], strings(&["0.80000", "0.00400"]));
        assert_eq!(greatest[2..], strings(&["0.02000", "0.03000"]));
    }

    #[test]
    fn a_negative_value_is_counted_and_printed_with_its_sign() {
        // a zero is not negative, a value that rounds to zero is
        let values = [[1.0, -0.25, 0.0], [-1e-6, 1.2, 1.3]];
        let text = report("tt", &[cell(vec![arc("A", "B", values), arc("A", "!B", FLAT)])], &header()).unwrap();
        let fields = row(&text, "A", "rise", "first");
        assert_eq!(fields[5], "-0.2500");
        assert_eq!(fields[9], "+1.5000");
        assert_eq!(fields[13], "2/12");
        assert_eq!(row(&text, "A", "rise", "full_swing")[13], "0/12");

        let values = [[1.0, 1.1, 1.2], [-1e-6, 1.3, 1.4]];
        let text = report("tt", &[cell(vec![arc("A", "B", values)])], &header()).unwrap();
        let fields = row(&text, "A", "rise", "first");
        assert_eq!((fields[5].as_str(), fields[13].as_str()), ("-0.0000", "1/6"));
    }

    #[test]
    fn the_first_piece_carries_the_threshold_of_its_edge() {
        let text = report("tt", &[cell(vec![arc("A", "B", FLAT)])], &header()).unwrap();
        assert_eq!(row(&text, "A", "rise", "first")[4], "40");
        assert_eq!(row(&text, "A", "fall", "first")[4], "60");
        assert_eq!(row(&text, "A", "rise", "full_swing")[4], "100");
        assert_eq!(row(&text, "A", "fall", "full_swing")[4], "100");
    }

    #[test]
    fn the_pin_table_at_its_first_and_last_slew() {
        let text = report("tt", &[cell(vec![arc("A", "B", FLAT)])], &header()).unwrap();
        assert_eq!(row(&text, "A", "fall", "full_swing")[14..], strings(&["0.00700", "0.01000", "+1.1000", "1.50000", "+1.3000"]));
    }

    #[test]
    fn title_and_columns() {
        let model = cell(vec![arc("A", "B", [[1.0, -0.25, 0.0], [1.1, 1.2, 1.3]]), arc("B", "A", FLAT)]);
        let text = report("tt_025C_1v80", &[model], &header()).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[0].starts_with("# receiver capacitance at tt_025C_1v80, from the run's grid points in ngspice"), "{}", lines[0]);
        assert!(lines[1].starts_with("# each row holds"), "{}", lines[1]);
        assert!(lines[2].starts_with("# cell"), "{}", lines[2]);
        // two pins, two edges, two pieces
        assert_eq!(lines.len(), 3 + 8);
        let at = |line: &str, word: &str| line.find(word).unwrap();
        assert_eq!(at(lines[2], "greatest_fF") + "greatest_fF".len(), at(lines[3], "+1.3000") + "+1.3000".len(), "values align under their column");
    }

    #[test]
    fn a_missing_table_fails() {
        let mut model = cell(vec![arc("A", "B", FLAT), arc("A", "!B", FLAT)]);
        for a in &mut model.arcs {
            a.receiver.retain(|t| !(t.input_edge == "fall" && t.piece == Piece::FullSwing));
        }
        let message = format!("{:#}", report("tt", &[model.clone()], &header()).unwrap_err());
        assert!(message.contains(&format!("{CELL} pin A has no fall full_swing receiver table")), "{message}");
        assert!(negatives(&[model]).is_err());

        // another pin's table does not stand in
        let mut model = cell(vec![arc("A", "B", FLAT), arc("B", "A", FLAT)]);
        model.arcs[0].receiver.retain(|t| !(t.input_edge == "rise" && t.piece == Piece::First));
        let message = format!("{:#}", report("tt", &[model], &header()).unwrap_err());
        assert!(message.contains("pin A has no rise first receiver table"), "{message}");

        // the pin's own table
        let mut model = cell(vec![arc("A", "B", FLAT)]);
        model.inputs[0].receiver.retain(|t| !(t.input_edge == "rise" && t.piece == Piece::FullSwing));
        let message = format!("{:#}", report("tt", &[model], &header()).unwrap_err());
        assert!(message.contains(&format!("{CELL} pin A has no rise full_swing pin receiver table")), "{message}");
    }

    #[test]
    fn a_non_finite_value_fails() {
        let values = [[1.0, 1.1, 1.2], [1.3, f64::NAN, 1.5]];
        let model = cell(vec![arc("A", "B", FLAT), arc("A", "!B", values)]);
        let message = format!("{:#}", report("tt", &[model.clone()], &header()).unwrap_err());
        assert!(message.contains("A-Y-negative_unate when !B rise first receiver table") && message.contains("not finite"), "{message}");
        assert!(negatives(&[model]).is_err());

        let values = [[1.0, 1.1, f64::INFINITY], [1.3, 1.4, 1.5]];
        assert!(report("tt", &[cell(vec![arc("A", "B", values)])], &header()).is_err());

        let mut model = cell(vec![arc("A", "B", FLAT)]);
        model.inputs[0].receiver[3].values[2] = f64::NAN;
        let message = format!("{:#}", report("tt", &[model], &header()).unwrap_err());
        assert!(message.contains("pin A fall full_swing pin receiver table") && message.contains("not finite"), "{message}");
    }

    #[test]
    fn garbled_tables_fail() {
        let garble = |change: &dyn Fn(&mut CellModel), expected: &str| {
            let mut model = cell(vec![arc("A", "B", FLAT)]);
            change(&mut model);
            let message = format!("{:#}", report("tt", &[model], &header()).unwrap_err());
            assert!(message.contains(expected), "{message}");
        };
        garble(&|m| m.arcs[0].receiver[1].table.values[1].truncate(2), "values row 1 has 2 entries");
        garble(&|m| m.arcs[0].receiver[1].table.index_2.reverse(), "not strictly increasing");
        garble(&|m| m.arcs[0].receiver[2].input_edge = "up".into(), "\"up\" is neither rise nor fall");
        garble(&|m| m.arcs[0].receiver[2].threshold_pct = 40.0, "threshold_pct is 40, the header gives 60");
        garble(
            &|m| {
                let twin = m.arcs[0].receiver[0].clone();
                m.arcs[0].receiver.push(twin)
            },
            "rise first receiver table appears twice",
        );
        garble(&|m| m.arcs[0].related_pin = "C".into(), "related pin C is not an input");
        garble(&|m| m.inputs[0].receiver[0].values.truncate(2), "holds 2 values at 3 slews");
        garble(&|m| m.inputs[0].receiver[0].slews.clear(), "holds no slew");
        garble(&|m| m.inputs[0].receiver[2].threshold_pct = 100.0, "threshold_pct is 100, the header gives 60");
        garble(
            &|m| {
                let twin = m.inputs[0].receiver[1].clone();
                m.inputs[0].receiver.push(twin)
            },
            "rise full_swing pin receiver table appears 2 times",
        );
        garble(&|m| m.inputs[0].receiver[0].load = f64::NAN, "load is not finite");
        garble(&|m| m.inputs[0].receiver[3].input_edge = "down".into(), "\"down\" is neither rise nor fall");
    }

    #[test]
    fn negatives_lists_every_negative_entry() {
        let first = arc("A", "B", [[1.0, 1.1, 0.0], [-0.4, 1.2, 1.3]]);
        let mut second = arc("A", "!B", FLAT);
        second.receiver[3] = table("fall", Piece::FullSwing, [[1.0, 1.1, -2.5], [1.2, 1.3, -1e-6]]);
        let found = negatives(&[cell(vec![first, second])]).unwrap();
        let entry = |arc: &str, edge, piece, slew, load, value| ReceiverEntry {
            cell: CELL.into(),
            pin: "A".into(),
            edge,
            piece,
            arc: arc.into(),
            slew,
            load,
            value: value * FF,
        };
        assert_eq!(
            found,
            vec![
                entry("A-Y-negative_unate when B", Edge::Rise, Piece::First, SLEWS[1], LOADS[0], -0.4),
                entry("A-Y-negative_unate when !B", Edge::Fall, Piece::FullSwing, SLEWS[0], LOADS[2], -2.5),
                entry("A-Y-negative_unate when !B", Edge::Fall, Piece::FullSwing, SLEWS[1], LOADS[2], -1e-6),
            ]
        );
        assert!(negatives(&[cell(vec![arc("A", "B", FLAT)])]).unwrap().is_empty());
        assert!(negatives(&[]).unwrap().is_empty());
    }

    #[test]
    fn extremes_of_one_entry_and_of_none() {
        let model = cell(vec![arc("A", "B", FLAT)]);
        let found = tables(&model, "A", Edge::Rise, Piece::First).unwrap();
        let all = entries(&model, "A", Edge::Rise, Piece::First, &found);
        assert_eq!(extremes(&all[..1]), Some((0, 0)));
        assert_eq!(extremes(&[]), None);
    }
}
