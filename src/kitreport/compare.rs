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
        format!("{:.4} ns, {:.2} fF", self.slew * 1e9, self.load * 1e15)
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
        for table in mine.tables.iter().filter(|t| timing.table(&t.group).is_none()) {
            skip(format!("{} {}", key, table.group), "the kit's Liberty has no such table");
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
