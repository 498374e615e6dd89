// ---------------------------------------------------------------------------
// compare.rs  written tables against the kit's at the kit's index points
// ---------------------------------------------------------------------------

use super::reader::{Cell, Shape, Timing, TABLES};
use crate::datasheet::accuracy::ReferenceRow;
use crate::histogram::{self, Histogram, Sample, RELATIVE_FLOOR};
use crate::table::Table2;
use anyhow::{bail, ensure, Context, Result};

/// The specification's bound on the error of a library from extracted netlists
pub const BOUND: f64 = 0.10;

/// A cell whose mean error passes this share has a bias whose cause is measured
pub const BIAS: f64 = 0.05;

/// CSV rounding of signoff's reference entries: six significant digits
const REFERENCE_SHARE: f64 = 1e-5;
const REFERENCE_FLOOR: f64 = 5e-16;

// ---------------------------------------------------------------------------
// Entries
// ---------------------------------------------------------------------------

/// Where our table is read: at the kit's index point, or at the kit's external load with each library's
/// own output capacitance added to it
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Basis {
    Index,
    External,
}

impl Basis {
    pub fn name(self) -> &'static str {
        match self {
            Basis::Index => "index",
            Basis::External => "external",
        }
    }
}

/// One entry of a kit table with our table read at the same place, in seconds and farads
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub basis: Basis,
    pub entry: (usize, usize),
    pub slew: f64,
    /// the kit's index point
    pub load: f64,
    /// the kit's external load, on the external basis
    pub external: Option<f64>,
    pub ours: f64,
    pub kit: f64,
    /// a share against max(|kit|, 40 ps), or seconds for a disable table
    pub error: f64,
    /// our table was read outside its own index
    pub extrapolated: bool,
}

impl Entry {
    pub fn in_time(&self) -> bool {
        self.timing_type == "three_state_disable"
    }

    /// The error in the unit that the report gives it: percent, or ps for a disable table
    pub fn shown(&self) -> f64 {
        if self.in_time() {
            self.error * 1e12
        } else {
            100.0 * self.error
        }
    }

    pub fn unit(&self) -> &'static str {
        if self.in_time() {
            "ps"
        } else {
            "%"
        }
    }

    /// |ours - kit| / |kit|, the figure that signoff's reference check quotes
    pub fn plain(&self) -> Result<f64> {
        ensure!(self.kit != 0.0, "{} {} {} entry {:?}: the kit's value is 0, so its plain error has no value", self.cell, self.arc, self.table, self.entry);
        Ok((self.ours - self.kit).abs() / self.kit.abs())
    }

    /// The entry's place in its table
    pub fn place(&self) -> String {
        match self.external {
            Some(external) => format!("{:.4} ns, {:.2} fF external", self.slew * 1e9, external * 1e15),
            None => format!("{:.4} ns, {:.2} fF", self.slew * 1e9, self.load * 1e15),
        }
    }

    /// The entry's place in its cell
    pub fn item(&self) -> String {
        format!("{} {} at {}", self.arc, self.table, self.place())
    }
}

/// A table read at an external load, its index holding the output's own capacitance `own` besides
pub fn at_external(table: &Table2, own: f64, slew: f64, external: f64) -> f64 {
    table.lookup(slew, external + own)
}

fn outside(index: &[f64], x: f64) -> bool {
    let span = (index[index.len() - 1] - index[0]).abs().max(f64::MIN_POSITIVE);
    x < index[0] - 1e-9 * span || x > index[index.len() - 1] + 1e-9 * span
}

fn error(timing_type: &str, ours: f64, kit: f64) -> Result<f64> {
    if timing_type == "three_state_disable" {
        ensure!(ours.is_finite() && kit.is_finite(), "a disable entry is not finite: ours {ours:e}, kit {kit:e}");
        Ok(ours - kit)
    } else {
        histogram::relative_error(ours, kit, RELATIVE_FLOOR)
    }
}

/// The own capacitance of a three-state output in each library, which its index holds
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Own {
    pub ours: f64,
    pub kit: f64,
}

/// Every entry of a kit table with our table read at the same place; with `own`, at the kit's external
/// load (its index point less its own capacitance) plus our own capacitance
#[allow(clippy::too_many_arguments)]
pub fn table_entries(cell: &str, timing: &Timing, group: &str, ours: &Table2, one_variable: bool, kit: &Table2, basis: Basis, own: Option<Own>) -> Result<Vec<Entry>> {
    let mut out = Vec::new();
    for (i, &slew) in kit.index_1.iter().enumerate() {
        for (j, &load) in kit.index_2.iter().enumerate() {
            let (external, read_at, kit_value) = match (basis, own) {
                (Basis::Index, _) => (None, load, kit.values[i][j]),
                (Basis::External, Some(own)) => {
                    let external = load - own.kit;
                    (Some(external), external + own.ours, at_external(kit, own.kit, slew, external))
                }
                (Basis::External, None) => bail!("{cell} {}: the external basis needs each library's own output capacitance", timing.key()),
            };
            let value = ours.lookup(slew, read_at);
            let extrapolated = outside(&ours.index_1, slew) || (!one_variable && outside(&ours.index_2, read_at));
            out.push(Entry {
                cell: cell.to_string(),
                arc: timing.key(),
                timing_type: timing.timing_type.clone(),
                table: group.to_string(),
                basis,
                entry: (i, j),
                slew,
                load,
                external,
                ours: value,
                kit: kit_value,
                error: error(&timing.timing_type, value, kit_value).with_context(|| format!("{cell} {} entry ({i}, {j})", timing.key()))?,
                extrapolated,
            });
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

/// A kit table or arc with no counterpart, or one that is not a table of both
#[derive(Clone, Debug, PartialEq)]
pub struct NotCompared {
    pub cell: String,
    pub item: String,
    pub reason: String,
}

#[derive(Clone, Debug)]
pub struct CellComparison {
    pub cell: String,
    pub entries: Vec<Entry>,
    pub not_compared: Vec<NotCompared>,
    /// three-state outputs with each library's own capacitance
    pub own: Vec<(String, Own)>,
}

/// Every table of every kit arc of a cell against ours, at the kit's index points and, for a three-state
/// output, at its external loads too
pub fn compare_cell(ours: &Cell, kit: &Cell) -> Result<CellComparison> {
    ensure!(ours.name == kit.name, "cell {} compared with the kit's {}", ours.name, kit.name);
    let cell = kit.name.clone();
    let mut entries = Vec::new();
    let mut not_compared = Vec::new();
    let mut owns = Vec::new();
    let mut skip = |item: String, reason: &str| not_compared.push(NotCompared { cell: cell.clone(), item, reason: reason.to_string() });

    for pin in kit.pins.iter().filter(|p| p.three_state.is_some()) {
        let mine = ours.pin(&pin.name)?;
        let own = Own {
            ours: mine.capacitance.with_context(|| format!("{}: our three-state pin {} has no capacitance", cell, pin.name))?,
            kit: pin.capacitance.with_context(|| format!("{}: the kit's three-state pin {} has no capacitance", cell, pin.name))?,
        };
        owns.push((pin.name.clone(), own));
    }

    let kit_timing = kit.timing();
    let our_timing = ours.timing();
    for timing in &kit_timing {
        let key = timing.key();
        let Some(mine) = our_timing.iter().find(|t| t.key() == key) else {
            skip(key, "the written Liberty has no such arc");
            continue;
        };
        let own = owns.iter().find(|(pin, _)| *pin == timing.output).map(|(_, own)| *own);
        for table in &timing.tables {
            let item = format!("{} {}", key, table.group);
            let Some(other) = mine.table(&table.group) else {
                skip(item, "the written Liberty has no such table");
                continue;
            };
            match (&table.shape, &other.shape) {
                (Shape::Grid { table: kit_table, one_variable: false }, Shape::Grid { table: our_table, one_variable }) => {
                    entries.extend(table_entries(&cell, timing, &table.group, our_table, *one_variable, kit_table, Basis::Index, None)?);
                    if own.is_some() {
                        entries.extend(table_entries(&cell, timing, &table.group, our_table, *one_variable, kit_table, Basis::External, own)?);
                    }
                }
                (Shape::Scalar(k), Shape::Scalar(o)) => skip(item, &format!("a scalar in both ({:.1} ps in the kit's, {:.1} ps in ours), not a table", k * 1e12, o * 1e12)),
                (Shape::Grid { one_variable: true, .. }, _) => skip(item, "the kit's table has one variable"),
                _ => skip(item, "a table in one library and a scalar in the other"),
            }
        }
        // A kit arc that lacks a table of ours is taken as damaged, not as a difference
        if let Some(table) = mine.tables.iter().find(|t| timing.table(&t.group).is_none()) {
            bail!("{cell}: the kit's arc {key} has no {} table, which the written Liberty holds", table.group);
        }
    }
    for timing in our_timing.iter().filter(|t| !kit_timing.iter().any(|k| k.key() == t.key())) {
        skip(timing.key(), "the kit's Liberty has no such arc");
    }
    ensure!(!entries.is_empty(), "{cell}: no table of the kit's has a counterpart in the written Liberty");
    Ok(CellComparison { cell, entries, not_compared, own: owns })
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// Count, median, mean and worst of entries' errors, in percent or ps, the worst named by `name`
pub fn summary(entries: &[&Entry], name: fn(&Entry) -> String) -> Result<Histogram> {
    let first = entries.first().context("no entry to sum up")?;
    ensure!(entries.iter().all(|e| e.in_time() == first.in_time()), "entries in ps and in percent cannot be summed up together");
    let samples: Vec<Sample> = entries.iter().map(|e| Sample { value: e.shown(), item: name(e) }).collect();
    histogram::bin(&histogram::edges(), &samples)
}

/// The median of the plain errors of entries, in percent
pub fn plain_median(entries: &[&Entry]) -> Result<f64> {
    let plain: Vec<Sample> = entries.iter().map(|e| Ok(Sample { value: 100.0 * e.plain()?, item: e.item() })).collect::<Result<_>>()?;
    Ok(histogram::bin(&histogram::edges(), &plain)?.median)
}

/// One table of one cell on one basis
#[derive(Clone, Debug)]
pub struct TableFigures {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub basis: Basis,
    pub unit: &'static str,
    pub extrapolated: usize,
    pub figures: Histogram,
}

/// The figures of each table, in the order of the entries
pub fn table_figures(entries: &[Entry]) -> Result<Vec<TableFigures>> {
    let mut keys: Vec<(&str, &str, &str, Basis)> = Vec::new();
    for e in entries {
        let key = (e.cell.as_str(), e.arc.as_str(), e.table.as_str(), e.basis);
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    keys.into_iter()
        .map(|(cell, arc, table, basis)| {
            let own: Vec<&Entry> = entries.iter().filter(|e| e.cell == cell && e.arc == arc && e.table == table && e.basis == basis).collect();
            Ok(TableFigures {
                cell: cell.to_string(),
                arc: arc.to_string(),
                table: table.to_string(),
                basis,
                unit: own[0].unit(),
                extrapolated: own.iter().filter(|e| e.extrapolated).count(),
                figures: summary(&own, Entry::place)?,
            })
        })
        .collect()
}

/// A cell's figures over its delay and slew tables on one basis, disable tables left out
#[derive(Clone, Debug)]
pub struct CellFigures {
    pub cell: String,
    pub basis: Basis,
    pub figures: Histogram,
    /// median of |ours - kit| / |kit| in percent
    pub plain_median: f64,
}

pub fn cell_figures(comparison: &CellComparison, basis: Basis) -> Result<Option<CellFigures>> {
    let own: Vec<&Entry> = comparison.entries.iter().filter(|e| e.basis == basis && !e.in_time()).collect();
    if own.is_empty() {
        return Ok(None);
    }
    Ok(Some(CellFigures { cell: comparison.cell.clone(), basis, figures: summary(&own, Entry::item)?, plain_median: plain_median(&own)? }))
}

/// A cell's cause is measured when its median passes the bound, in either definition, or its mean
/// passes the bias limit
pub fn needs_cause(figures: &CellFigures) -> bool {
    figures.figures.median > 100.0 * BOUND || figures.plain_median > 100.0 * BOUND || figures.figures.mean.abs() > 100.0 * BIAS
}

// ---------------------------------------------------------------------------
// Signoff's reference entries
// ---------------------------------------------------------------------------

/// One of our grid entries with the kit's table read there, as signoff's reference check takes them
#[derive(Clone, Debug, PartialEq)]
pub struct GridEntry {
    pub related: String,
    pub output: String,
    pub timing_type: String,
    pub table: String,
    pub entry: (usize, usize),
    pub ours: f64,
    pub kit: f64,
}

/// Every entry of our delay and slew tables with the kit's counterpart read at our index point, where
/// that point lies within the kit's load index
pub fn at_our_grid(ours: &Cell, kit: &Cell) -> Vec<GridEntry> {
    let mut out = Vec::new();
    let kit_timing = kit.timing();
    for timing in ours.timing().into_iter().filter(|t| t.timing_type != "three_state_disable") {
        let Some(theirs) = kit_timing.iter().find(|k| k.key() == timing.key()) else { continue };
        for group in TABLES {
            let (Some(mine), Some(other)) = (timing.table(group), theirs.table(group)) else { continue };
            let (Shape::Grid { table: mine, .. }, Shape::Grid { table: other, one_variable: false }) = (&mine.shape, &other.shape) else { continue };
            let last = other.index_2[other.index_2.len() - 1];
            for (i, &slew) in mine.index_1.iter().enumerate() {
                for (j, &load) in mine.index_2.iter().enumerate().filter(|(_, &load)| load <= last * (1.0 + 1e-9)) {
                    out.push(GridEntry {
                        related: timing.related_pin.clone(),
                        output: timing.output.clone(),
                        timing_type: timing.timing_type.clone(),
                        table: group.to_string(),
                        entry: (i, j),
                        ours: mine.values[i][j],
                        kit: other.lookup(slew, load),
                    });
                }
            }
        }
    }
    out
}

fn same_figure(a: f64, b: f64) -> bool {
    (a - b).abs() <= (REFERENCE_SHARE * a.abs().max(b.abs())).max(REFERENCE_FLOOR)
}

fn plain(ours: f64, kit: f64) -> Result<f64> {
    ensure!(kit != 0.0, "a kit value of 0 has no plain error");
    Ok(100.0 * (ours - kit).abs() / kit.abs())
}

fn median(values: Vec<f64>) -> Result<f64> {
    let samples: Vec<Sample> = values.into_iter().map(|value| Sample { value, item: String::new() }).collect();
    Ok(histogram::bin(&histogram::edges(), &samples)?.median)
}

/// The median plain error of our grid entries, in percent
pub fn grid_median(entries: &[GridEntry]) -> Result<f64> {
    median(entries.iter().map(|e| plain(e.ours, e.kit)).collect::<Result<_>>()?)
}

/// How signoff's reference entries of one cell compare with ours read at our grid
#[derive(Clone, Debug, PartialEq)]
pub struct ReferenceAgreement {
    pub rows: usize,
    pub entries: usize,
    /// rows whose own and kit values both match one of our grid entries to the CSV's rounding
    pub matched: usize,
    /// signoff's plain median over its rows, and ours over our grid entries, in percent
    pub signoff_median: f64,
    pub our_median: f64,
}

impl ReferenceAgreement {
    pub fn agrees(&self) -> bool {
        self.rows == self.entries && self.matched == self.rows && (self.signoff_median - self.our_median).abs() <= 0.005
    }
}

/// Matches every reference row of `cell` with our grid entry of the same arc, table and entry. A pin pair
/// with two senses has two rows at each entry, told apart by our own value.
pub fn check_reference(cell: &str, rows: &[ReferenceRow], entries: &[GridEntry]) -> Result<ReferenceAgreement> {
    let own: Vec<&ReferenceRow> = rows.iter().filter(|r| r.cell == cell).collect();
    ensure!(!own.is_empty(), "signoff's reference entries hold no row of {cell}");
    let mut matched = 0;
    for row in &own {
        let (i, j) = match row.index.split_whitespace().map(str::parse::<usize>).collect::<std::result::Result<Vec<_>, _>>().ok().as_deref() {
            Some(&[i, j]) => (i, j),
            _ => bail!("signoff's reference row {cell} {} {} has index {:?}, not two entries", row.arc, row.table, row.index),
        };
        let found = entries.iter().any(|e| {
            format!("{}-{}", e.related, e.output) == row.arc
                && e.timing_type == row.timing_type
                && e.table == row.table
                && e.entry == (i, j)
                && same_figure(e.ours, row.own_ps * 1e-12)
                && same_figure(e.kit, row.kit_ps * 1e-12)
        });
        matched += usize::from(found);
    }
    let signoff_median = median(own.iter().map(|r| plain(r.own_ps, r.kit_ps)).collect::<Result<_>>()?)?;
    let our_median = grid_median(entries)?;
    Ok(ReferenceAgreement { rows: own.len(), entries: entries.len(), matched, signoff_median, our_median })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::super::fixtures::{inverter, library, table};
    use super::super::reader::Library;
    use super::super::report::csv_line;
    use super::*;

    fn close(actual: f64, expected: f64, tolerance: f64) {
        assert!((actual - expected).abs() <= tolerance, "got {actual}, expected {expected}");
    }

    // Corners 1, 7, 6, 30 differ and no cell is a plane
    fn sample() -> Table2 {
        Table2::new(vec![1.0, 2.0, 4.0], vec![10.0, 20.0, 40.0, 80.0], vec![vec![1.0, 2.0, 4.0, 7.0], vec![3.0, 5.0, 9.0, 15.0], vec![6.0, 11.0, 18.0, 30.0]]).unwrap()
    }

    #[test]
    fn equal_external_load_adds_the_own_capacitance() {
        let table = sample();

        // last interval of both axes: x1 = 3.5 at t = 0.75 in [2, 4], 45 + 5 = 50 at u = 0.25 in [40, 80]
        // 0.1875*9 + 0.0625*15 + 0.5625*18 + 0.1875*30
        close(at_external(&table, 5.0, 3.5, 45.0), 18.375, 1e-12);

        // the own capacitance left off (45 at u = 0.125) or taken off (40, on the grid) gives another value
        close(at_external(&table, 0.0, 3.5, 45.0), 17.0625, 1e-12);
        close(at_external(&table, -5.0, 3.5, 45.0), 15.75, 1e-12);

        // first interval of both axes: 1.25 at t = 0.25, 7.5 + 5 = 12.5 at u = 0.25
        // 0.5625*1 + 0.1875*2 + 0.1875*3 + 0.0625*5
        close(at_external(&table, 5.0, 1.25, 7.5), 1.8125, 1e-12);
    }

    // Ours on 3 slews and 3 loads; the kit's on 2 by 2, its second point inside our last intervals
    const OURS_RISE: [&str; 3] = ["0.010, 0.020, 0.050", "0.030, 0.045, 0.090", "0.060, 0.080, 0.140"];
    const OURS_FALL: [&str; 3] = ["0.008, 0.015, 0.040", "0.025, 0.035, 0.070", "0.050, 0.065, 0.120"];
    const KIT_RISE: [&str; 2] = ["0.012, 0.030", "0.040, 0.055"];
    const KIT_FALL: [&str; 2] = ["0.009, 0.022", "0.031, 0.050"];

    fn ours(tables: &[(&str, &[&str])]) -> Cell {
        let text: String = tables.iter().map(|(group, rows)| table(group, "grid", "0.1, 0.5, 1.0", Some("0.001, 0.003, 0.009"), rows)).collect();
        Library::read(library("ours", &inverter(&text)), "ours").unwrap().cell("nokit__inv").unwrap()
    }

    fn kit(tables: &[(&str, &[&str])]) -> Cell {
        let text: String = tables.iter().map(|(group, rows)| table(group, "grid", "0.05, 0.6", Some("0.0005, 0.004"), rows)).collect();
        Library::read(library("nokit", &inverter(&text)), "kit").unwrap().cell("nokit__inv").unwrap()
    }

    fn field<'a>(line: &'a str, name: &str) -> &'a str {
        let header = "cell,arc,timing_type,table,basis,i,j,slew_ns,load_pf,external_pf,ours_ps,kit_ps,error,error_unit,extrapolated";
        let k = header.split(',').position(|h| h == name).unwrap();
        line.trim_end().split(',').nth(k).unwrap()
    }

    #[test]
    fn a_csv_entry_is_both_libraries_read_by_hand() {
        let comparison = compare_cell(&ours(&[("cell_rise", &OURS_RISE), ("cell_fall", &OURS_FALL)]), &kit(&[("cell_rise", &KIT_RISE), ("cell_fall", &KIT_FALL)])).unwrap();
        assert_eq!(comparison.entries.len(), 8);
        let line = |table: &str, entry: (usize, usize)| csv_line(comparison.entries.iter().find(|e| e.table == table && e.entry == entry).unwrap());

        // kit entry (1, 1) at 0.6 ns, 4 fF: t = 0.2 in [0.5, 1.0] and u = 1/6 in [3, 9] fF, both last intervals
        // cell_rise: (5/6*45 + 1/6*90) = 52.5 at 0.5 ns, (5/6*80 + 1/6*140) = 90 at 1 ns, 0.8*52.5 + 0.2*90 = 60 ps
        let rise = line("cell_rise", (1, 1));
        assert_eq!((field(&rise, "slew_ns"), field(&rise, "load_pf"), field(&rise, "extrapolated")), ("0.6000000", "0.0040000", "false"));
        close(field(&rise, "ours_ps").parse().unwrap(), 60.0, 1e-3);
        close(field(&rise, "kit_ps").parse().unwrap(), 55.0, 1e-3);
        close(field(&rise, "error").parse().unwrap(), 100.0 * 5.0 / 55.0, 1e-3);
        assert_eq!((field(&rise, "error_unit"), field(&rise, "basis"), field(&rise, "external_pf")), ("percent", "index", ""));

        // cell_fall: (5/6*35 + 1/6*70) = 40.833 at 0.5 ns, (5/6*65 + 1/6*120) = 74.167 at 1 ns, 47.5 ps against 50
        let fall = line("cell_fall", (1, 1));
        close(field(&fall, "ours_ps").parse().unwrap(), 47.5, 1e-3);
        close(field(&fall, "kit_ps").parse().unwrap(), 50.0, 1e-3);
        close(field(&fall, "error").parse().unwrap(), -5.0, 1e-3);

        // kit entry (1, 0) at 0.6 ns, 0.5 fF lies below our loads: u = -0.25 in [1, 3] fF
        // (1.25*30 - 0.25*45) = 26.25 at 0.5 ns, (1.25*60 - 0.25*80) = 55 at 1 ns, 0.8*26.25 + 0.2*55 = 32 ps
        let below = line("cell_rise", (1, 0));
        close(field(&below, "ours_ps").parse().unwrap(), 32.0, 1e-3);
        close(field(&below, "kit_ps").parse().unwrap(), 40.0, 1e-3);
        assert_eq!(field(&below, "extrapolated"), "true");

        // kit entry (0, 0) lies below both of our indices
        assert_eq!(field(&line("cell_rise", (0, 0)), "extrapolated"), "true");
    }

    fn entry(table: &str, value: f64, item: (usize, usize)) -> Entry {
        Entry {
            cell: "nokit__inv".into(),
            arc: "A-Y-negative_unate".into(),
            timing_type: "combinational".into(),
            table: table.into(),
            basis: Basis::Index,
            entry: item,
            slew: 1e-10 * (1 + item.0) as f64,
            load: 1e-15 * (1 + item.1) as f64,
            external: None,
            ours: 100e-12 * (1.0 + value),
            kit: 100e-12,
            error: value,
            extrapolated: false,
        }
    }

    #[test]
    fn the_worst_entry_in_both_orders() {
        let forward = vec![entry("cell_rise", 0.03, (0, 0)), entry("cell_rise", -0.075, (1, 1))];
        let backward: Vec<Entry> = forward.iter().rev().cloned().collect();
        for entries in [forward, backward] {
            let figures = table_figures(&entries).unwrap();
            assert_eq!(figures.len(), 1);
            let worst = &figures[0].figures.worst;
            close(worst.value, -7.5, 1e-9);
            assert_eq!(worst.item, "0.2000 ns, 2.00 fF");
            let refs: Vec<&Entry> = entries.iter().collect();
            assert_eq!(summary(&refs, Entry::item).unwrap().worst.item, "A-Y-negative_unate cell_rise at 0.2000 ns, 2.00 fF");
        }
    }

    #[test]
    fn an_entry_near_zero_is_taken_against_the_floor() {
        // the kit's a221oi_2 C1 to Y cell_fall at 1.5 ns, 0.5 fF is -13.3392 ps; ours -10 ps
        close(error("combinational", -10e-12, -13.3392e-12).unwrap(), 3.3392 / 40.0, 1e-12);
        let mut near = entry("cell_fall", 3.3392 / 40.0, (6, 0));
        (near.ours, near.kit) = (-10e-12, -13.3392e-12);
        close(near.shown(), 8.348, 1e-9);
        close(near.plain().unwrap(), 3.3392 / 13.3392, 1e-12);

        // through a table: one slew, two loads
        let kit_table = Table2::new(vec![1.5e-9], vec![0.5e-15, 1e-15], vec![vec![-13.3392e-12, 20e-12]]).unwrap();
        let our_table = Table2::new(vec![1.5e-9], vec![0.5e-15, 1e-15], vec![vec![-10e-12, 21e-12]]).unwrap();
        let timing = kit(&[("cell_fall", &KIT_FALL)]).pins[1].timing[0].clone();
        let entries = table_entries("nokit__inv", &timing, "cell_fall", &our_table, false, &kit_table, Basis::Index, None).unwrap();
        close(entries[0].error, 3.3392 / 40.0, 1e-12);
        close(entries[1].error, 1.0 / 40.0, 1e-12);

        // a kit value of exactly 0 has no plain error, and a value that is not finite no error at all
        near.kit = 0.0;
        assert!(near.plain().is_err());
        assert!(error("combinational", f64::NAN, 1e-11).is_err());
        assert!(error("three_state_disable", 1e-11, f64::INFINITY).is_err());
        close(error("three_state_disable", 45e-12, 41e-12).unwrap(), 4e-12, 1e-24);
    }

    #[test]
    fn a_kit_arc_that_lacks_our_table_fails() {
        let both = [("cell_rise", &OURS_RISE[..]), ("cell_fall", &OURS_FALL[..])];
        let error = format!("{:#}", compare_cell(&ours(&both), &kit(&[("cell_rise", &KIT_RISE)])).unwrap_err());
        assert!(error.contains("has no cell_fall table"), "{error}");

        // a kit table that ours lacks is listed as not compared
        let comparison = compare_cell(&ours(&[("cell_rise", &OURS_RISE)]), &kit(&[("cell_rise", &KIT_RISE), ("cell_fall", &KIT_FALL)])).unwrap();
        assert_eq!(comparison.not_compared.len(), 1);
        assert_eq!((comparison.not_compared[0].item.as_str(), comparison.not_compared[0].reason.as_str()), ("A-Y-negative_unate cell_fall", "the written Liberty has no such table"));

        // an arc of one library alone is listed too
        let mut other = ours(&both);
        other.pins[1].timing[0].sense = "positive_unate".into();
        let comparison = compare_cell(&other, &kit(&[("cell_rise", &KIT_RISE)]));
        assert!(comparison.is_err(), "no table compared must fail");
        let mut extra = ours(&both);
        let mut split = extra.pins[1].timing[0].clone();
        split.when = Some("B".into());
        extra.pins[1].timing.push(split);
        let comparison = compare_cell(&extra, &kit(&[("cell_rise", &KIT_RISE), ("cell_fall", &KIT_FALL)])).unwrap();
        assert_eq!(comparison.not_compared[0].item, "A-Y-negative_unate when B");
    }

    #[test]
    fn a_three_state_output_is_read_on_both_bases() {
        let mut mine = ours(&[("cell_rise", &OURS_RISE)]);
        let mut theirs = kit(&[("cell_rise", &KIT_RISE)]);
        for (cell, capacitance) in [(&mut mine, 2e-15), (&mut theirs, 0.5e-15)] {
            cell.pins[1].three_state = Some("TE_B".into());
            cell.pins[1].capacitance = Some(capacitance);
        }
        let comparison = compare_cell(&mine, &theirs).unwrap();
        assert_eq!(comparison.entries.len(), 8);

        // kit entry (1, 1): external 4 - 0.5 = 3.5 fF, ours read at 5.5 fF (u = 2.5/6), the kit's at its own 4 fF
        let external = comparison.entries.iter().find(|e| e.basis == Basis::External && e.entry == (1, 1)).unwrap();
        close(external.external.unwrap(), 3.5e-15, 1e-24);
        let low = (3.5 / 6.0) * 45.0 + (2.5 / 6.0) * 90.0;
        let high = (3.5 / 6.0) * 80.0 + (2.5 / 6.0) * 140.0;
        close(external.ours, (0.8 * low + 0.2 * high) * 1e-12, 1e-18);
        close(external.kit, 55e-12, 1e-18);

        // an own capacitance missing from either library fails
        theirs.pins[1].capacitance = None;
        assert!(format!("{:#}", compare_cell(&mine, &theirs).unwrap_err()).contains("the kit's three-state pin Y has no capacitance"));
    }

    fn figures(median: f64, plain: f64, mean: f64) -> CellFigures {
        let mut h = crate::histogram::bin(&crate::histogram::edges(), &[Sample { value: 1.0, item: String::new() }]).unwrap();
        (h.median, h.mean) = (median, mean);
        CellFigures { cell: "nokit__inv".into(), basis: Basis::Index, figures: h, plain_median: plain }
    }

    #[test]
    fn a_cause_is_measured_just_past_each_limit() {
        assert!(!needs_cause(&figures(10.0, 10.0, 5.0)));
        assert!(!needs_cause(&figures(10.0, 10.0, -5.0)));
        assert!(needs_cause(&figures(10.01, 9.0, 0.0)));
        assert!(needs_cause(&figures(9.0, 10.01, 0.0)));
        assert!(needs_cause(&figures(9.0, 9.0, 5.01)));
        assert!(needs_cause(&figures(9.0, 9.0, -5.01)));
    }

    fn grid_entry(table: &str, entry: (usize, usize), sense_ps: f64, kit_ps: f64) -> GridEntry {
        GridEntry { related: "S".into(), output: "Y".into(), timing_type: "combinational".into(), table: table.into(), entry, ours: sense_ps * 1e-12, kit: kit_ps * 1e-12 }
    }

    fn row(arc: &str, index: &str, own_ps: f64, kit_ps: f64) -> ReferenceRow {
        ReferenceRow { cell: "nokit__mux".into(), arc: arc.into(), timing_type: "combinational".into(), table: "cell_rise".into(), index: index.into(), own_ps, kit_ps }
    }

    #[test]
    fn signoffs_rows_are_matched_by_their_own_value() {
        // two senses of S to Y at the same entry, told apart by our value
        let entries = vec![grid_entry("cell_rise", (0, 1), 90.1602, 83.4943), grid_entry("cell_rise", (0, 1), 120.5, 110.0)];
        let rows = vec![row("S-Y", "0 1", 120.5, 110.0), row("S-Y", "0 1", 90.1602, 83.4943)];
        let found = check_reference("nokit__mux", &rows, &entries).unwrap();
        assert!(found.agrees(), "{found:?}");

        // a kit value off by more than the file's rounding, or a row without its entry, differs
        let off = vec![row("S-Y", "0 1", 120.5, 110.01), row("S-Y", "0 1", 90.1602, 83.4943)];
        let found = check_reference("nokit__mux", &off, &entries).unwrap();
        assert_eq!((found.matched, found.agrees()), (1, false));
        let elsewhere = vec![row("S-Y", "1 1", 120.5, 110.0), row("S-Y", "0 1", 90.1602, 83.4943)];
        assert!(!check_reference("nokit__mux", &elsewhere, &entries).unwrap().agrees());
        assert!(!check_reference("nokit__mux", &rows[..1], &entries).unwrap().agrees());

        // the file's rounding: 1e-5 of the value, or 5e-4 ps for a small one, and a row just past it
        let matched = |ours_kit: f64, row_kit: f64| check_reference("nokit__mux", &[row("S-Y", "0 1", 120.5, row_kit)], &[grid_entry("cell_rise", (0, 1), 120.5, ours_kit)]).unwrap().matched;
        assert_eq!(matched(110.0, 110.0 + 0.00105), 1);
        assert_eq!(matched(110.0, 110.0 + 0.00115), 0);
        assert_eq!(matched(20.0, 20.00049), 1);
        assert_eq!(matched(20.0, 20.00052), 0);

        // no row of the cell, or an index that does not read, fails
        assert!(check_reference("nokit__inv", &rows, &entries).is_err());
        assert!(check_reference("nokit__mux", &[row("S-Y", "0", 1.0, 1.0)], &entries).is_err());
    }
}
