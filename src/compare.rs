// ---------------------------------------------------------------------------
// compare.rs  table differences between two results of a cell
// ---------------------------------------------------------------------------

use crate::model::{ArcModel, CellModel, Quantity};
use anyhow::{bail, ensure, Context, Result};

/// One table entry of both results
#[derive(Clone, Debug, PartialEq)]
pub struct Place {
    pub arc: String,
    pub table: String,
    pub entry: (usize, usize),
    pub unit: Quantity,
    pub ours: f64,
    pub theirs: f64,
}

impl Place {
    pub fn absolute(&self) -> f64 {
        (self.ours - self.theirs).abs()
    }

    /// The difference as a share of the other result's value
    pub fn relative(&self) -> f64 {
        self.absolute() / self.theirs.abs().max(f64::MIN_POSITIVE)
    }

    fn describe(&self) -> String {
        let (scale, unit) = match self.unit {
            Quantity::Time => (1e-12, "ps"),
            Quantity::Capacitance => (1e-15, "fF"),
            Quantity::Voltage => (1e-3, "mV"),
        };
        format!(
            "{} {} entry ({}, {}): {:.3} {u} against {:.3} {u}",
            self.arc,
            self.table,
            self.entry.0,
            self.entry.1,
            self.ours / scale,
            self.theirs / scale,
            u = unit
        )
    }
}

/// The largest absolute and relative differences over every table entry of a cell
#[derive(Clone, Debug, PartialEq)]
pub struct CellDifference {
    pub cell: String,
    pub entries: usize,
    pub absolute: Place,
    pub relative: Place,
}

impl CellDifference {
    pub fn line(&self) -> String {
        let scale = match self.absolute.unit {
            Quantity::Time => 1e-12,
            Quantity::Capacitance => 1e-15,
            Quantity::Voltage => 1e-3,
        };
        format!(
            "{}: {} entries; worst absolute {:.3} at {}; worst relative {:.3}% at {}",
            self.cell,
            self.entries,
            self.absolute.absolute() / scale,
            self.absolute.describe(),
            100.0 * self.relative.relative(),
            self.relative.describe()
        )
    }
}

fn arc_name(arc: &ArcModel) -> String {
    match &arc.when {
        Some(when) => format!("{} when {}", arc.key(), when),
        None => arc.key(),
    }
}

/// Compares every table of every arc of two results of one cell entry by entry; an arc or table that
/// one side lacks, or an index that differs, fails
pub fn compare_cells(ours: &CellModel, theirs: &CellModel) -> Result<CellDifference> {
    ensure!(ours.name == theirs.name, "results of {} compared with those of {}", ours.name, theirs.name);
    for arc in &theirs.arcs {
        ensure!(ours.arcs.iter().any(|a| arc_name(a) == arc_name(arc)), "{}: arc {} is missing from our results", ours.name, arc_name(arc));
    }
    let mut worst: Option<(Place, Place)> = None;
    let mut entries = 0;
    for arc in &ours.arcs {
        let name = arc_name(arc);
        let other = theirs.arcs.iter().find(|a| arc_name(a) == name).with_context(|| format!("{}: arc {} is missing from the other results", ours.name, name))?;
        for (group, _) in &other.tables {
            ensure!(arc.table(*group).is_some(), "{} {}: table {} is missing from our results", ours.name, name, group.liberty());
        }
        for (group, table) in &arc.tables {
            let there = other.table(*group).with_context(|| format!("{} {}: table {} is missing from the other results", ours.name, name, group.liberty()))?;
            let (a, b) = (&table.table, &there.table);
            ensure!(table.unit == there.unit, "{} {} {}: the tables hold different quantities", ours.name, name, group.liberty());
            if !(crate::index::same_index(&a.index_1, &b.index_1) && crate::index::same_index(&a.index_2, &b.index_2)) {
                bail!("{} {} {}: the indices differ", ours.name, name, group.liberty());
            }
            for (i, (row, other_row)) in a.values.iter().zip(&b.values).enumerate() {
                for (j, (&mine, &other_value)) in row.iter().zip(other_row).enumerate() {
                    ensure!(mine.is_finite() && other_value.is_finite(), "{} {} {} entry ({}, {}) is not finite", ours.name, name, group.liberty(), i, j);
                    let place = Place { arc: name.clone(), table: group.liberty().to_string(), entry: (i, j), unit: table.unit, ours: mine, theirs: other_value };
                    entries += 1;
                    worst = Some(match worst {
                        None => (place.clone(), place),
                        Some((absolute, relative)) => (
                            if place.absolute() > absolute.absolute() { place.clone() } else { absolute },
                            if place.relative() > relative.relative() { place } else { relative },
                        ),
                    });
                }
            }
        }
    }
    let (absolute, relative) = worst.with_context(|| format!("{} has no table entry to compare", ours.name))?;
    Ok(CellDifference { cell: ours.name.clone(), entries, absolute, relative })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{TableGroup, TableModel, Variable};
    use crate::table::Table2;

    const PS: f64 = 1e-12;

    fn table(values: Vec<Vec<f64>>) -> TableModel {
        let loads = (0..values[0].len()).map(|j| (j + 1) as f64 * 1e-15).collect();
        let slews = (0..values.len()).map(|i| (i + 1) as f64 * 1e-11).collect();
        TableModel { variable_1: Variable::InputNetTransition, variable_2: Some(Variable::TotalOutputNetCapacitance), unit: Quantity::Time, table: Table2::new(slews, loads, values).unwrap() }
    }

    fn cell(rise: Vec<Vec<f64>>, fall: Vec<Vec<f64>>) -> CellModel {
        let arc = ArcModel::plain("A", vec![(TableGroup::CellRise, table(rise)), (TableGroup::CellFall, table(fall))]);
        CellModel { name: "sky130_fd_sc_hd__x".into(), area: 1.0, inputs: Vec::new(), outputs: Vec::new(), arcs: vec![arc], points: Vec::new() }
    }

    #[test]
    fn the_worst_differences_in_both_orders() {
        // rise misses by 2 ps on 100 ps (2%), fall by 3 ps on 300 ps (1%)
        let theirs = cell(vec![vec![100.0 * PS, 50.0 * PS]], vec![vec![300.0 * PS, 80.0 * PS]]);
        let ours = cell(vec![vec![102.0 * PS, 50.0 * PS]], vec![vec![303.0 * PS, 80.0 * PS]]);
        let found = compare_cells(&ours, &theirs).unwrap();
        assert_eq!(found.entries, 4);
        assert_eq!((found.absolute.table.as_str(), found.absolute.entry), ("cell_fall", (0, 0)));
        assert_eq!((found.relative.table.as_str(), found.relative.entry), ("cell_rise", (0, 0)));
        assert!((found.absolute.absolute() - 3.0 * PS).abs() < 1e-18 && (found.relative.relative() - 0.02).abs() < 1e-12);

        // the larger misses moved to the other table and entry
        let theirs = cell(vec![vec![50.0 * PS, 300.0 * PS]], vec![vec![80.0 * PS, 100.0 * PS]]);
        let ours = cell(vec![vec![50.0 * PS, 303.0 * PS]], vec![vec![80.0 * PS, 102.0 * PS]]);
        let found = compare_cells(&ours, &theirs).unwrap();
        assert_eq!((found.absolute.table.as_str(), found.absolute.entry), ("cell_rise", (0, 1)));
        assert_eq!((found.relative.table.as_str(), found.relative.entry), ("cell_fall", (0, 1)));
        assert!(found.line().contains("worst absolute 3.000"), "{}", found.line());
    }

    #[test]
    fn a_differing_index_fails() {
        let theirs = cell(vec![vec![100.0 * PS, 50.0 * PS]], vec![vec![300.0 * PS, 80.0 * PS]]);
        let mut ours = theirs.clone();
        ours.arcs[0].tables[0].1.table.index_2[1] *= 1.01;
        assert!(compare_cells(&ours, &theirs).is_err());
        assert!(compare_cells(&theirs, &ours).is_err());
        let wider = cell(vec![vec![100.0 * PS, 50.0 * PS, 20.0 * PS]], vec![vec![300.0 * PS, 80.0 * PS, 20.0 * PS]]);
        assert!(compare_cells(&wider, &theirs).is_err());
    }

    #[test]
    fn a_missing_table_or_arc_fails() {
        let theirs = cell(vec![vec![100.0 * PS]], vec![vec![300.0 * PS]]);
        let mut ours = theirs.clone();
        ours.arcs[0].tables.pop();
        assert!(compare_cells(&ours, &theirs).is_err());
        assert!(compare_cells(&theirs, &ours).is_err());
        let mut renamed = theirs.clone();
        renamed.arcs[0].related_pin = "B".into();
        assert!(compare_cells(&renamed, &theirs).is_err());
        assert!(compare_cells(&theirs, &renamed).is_err());
        let mut split = theirs.clone();
        split.arcs[0].when = Some("B".into());
        assert!(compare_cells(&split, &theirs).is_err());
        let mut no_arcs = theirs.clone();
        no_arcs.arcs.clear();
        assert!(compare_cells(&no_arcs, &no_arcs).is_err());
        let mut other_cell = theirs.clone();
        other_cell.name = "sky130_fd_sc_hd__y".into();
        assert!(compare_cells(&other_cell, &theirs).is_err());
    }
}
