// ---------------------------------------------------------------------------
// refine.rs  midpoint checks and index insertions
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::measure::Edge;
use crate::table::{interval, Table1, Table2};

// ---- Limits -----------------------------------------------------------------

/// Limits of the midpoint rule. Times are in seconds and voltages in volts.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Limits {
    pub relative: f64,
    pub time_floor: f64,
    pub voltage_floor: f64,
    pub excursion_share: f64,
    pub axis_points: usize,
    pub cell_points: usize,
}

impl Default for Limits {
    fn default() -> Self {
        Self {
            relative:        0.025,
            time_floor:      1e-12,
            voltage_floor:   5e-3,
            excursion_share: 0.05,
            axis_points:     17,
            cell_points:     2000,
        }
    }
}

impl Limits {
    fn check(&self) -> Result<()> {
        for (name, value) in [
            ("relative", self.relative),
            ("time_floor", self.time_floor),
            ("voltage_floor", self.voltage_floor),
            ("excursion_share", self.excursion_share),
        ] {
            ensure!(
                value.is_finite() && value > 0.0,
                "refinement limit {name} must be positive, got {value}"
            );
        }
        ensure!(
            self.axis_points >= 2,
            "refinement limit axis_points must be 2 or more, got {}",
            self.axis_points
        );
        ensure!(
            self.cell_points >= 1,
            "refinement limit cell_points must be positive, got {}",
            self.cell_points
        );
        Ok(())
    }
}

// ---- Figures ----------------------------------------------------------------

/// The rail a voltage is compared with. A value lies past ground when it is
/// below it and past the supply when it is above it.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Rail {
    Ground(f64),
    Supply(f64),
}

impl Rail {
    fn voltage(&self) -> f64 {
        match *self {
            Rail::Ground(voltage) | Rail::Supply(voltage) => voltage,
        }
    }

    /// How far a voltage lies past the rail, zero on the inner side
    pub fn excursion(&self, voltage: f64) -> f64 {
        match *self {
            Rail::Ground(ground) => (ground - voltage).max(0.0),
            Rail::Supply(supply) => (voltage - supply).max(0.0),
        }
    }
}

/// What a table holds, which sets the error it may show at a midpoint.
///
/// The rail of each voltage follows the figure and not the edge, except for
/// the start voltage:
///
/// | Figure  | Rising output | Falling output |
/// |---------|---------------|----------------|
/// | start   | ground        | supply         |
/// | lowest  | ground        | ground         |
/// | highest | supply        | supply         |
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Figure {
    /// Delay or slew in seconds
    Time,
    /// Start, lowest or highest voltage in volts
    Voltage { rail: Rail },
}

impl Figure {
    pub fn start(output: Edge, ground: f64, supply: f64) -> Self {
        let rail = match output {
            Edge::Rise => Rail::Ground(ground),
            Edge::Fall => Rail::Supply(supply),
        };
        Figure::Voltage { rail }
    }

    pub fn lowest(ground: f64) -> Self {
        Figure::Voltage { rail: Rail::Ground(ground) }
    }

    pub fn highest(supply: f64) -> Self {
        Figure::Voltage { rail: Rail::Supply(supply) }
    }

    /// Largest error allowed at a simulated value; an error equal to it passes
    pub fn limit(&self, simulated: f64, limits: &Limits) -> f64 {
        match self {
            Figure::Time => (limits.relative * simulated.abs()).max(limits.time_floor),
            Figure::Voltage { rail } => {
                (limits.excursion_share * rail.excursion(simulated)).max(limits.voltage_floor)
            }
        }
    }
}

// ---- Midpoints --------------------------------------------------------------

fn middle(low: f64, high: f64) -> f64 {
    0.5 * (low + high)
}

fn check_axis(name: &str, index: &[f64]) -> Result<()> {
    ensure!(index.len() >= 2, "{name} needs two points or more, got {}", index.len());
    for (k, point) in index.iter().enumerate() {
        ensure!(point.is_finite(), "{name}[{k}] is not finite ({point})");
    }
    for k in 1..index.len() {
        ensure!(
            index[k] > index[k - 1],
            "{name} is not strictly rising: {name}[{}] = {:e} then {name}[{k}] = {:e}",
            k - 1,
            index[k - 1],
            index[k]
        );
    }
    Ok(())
}

// The index with the middle of every interval placed between its ends
fn halved(index: &[f64]) -> Vec<f64> {
    let mut points = vec![index[0]];
    for pair in index.windows(2) {
        points.push(middle(pair[0], pair[1]));
        points.push(pair[1]);
    }
    points
}

/// The (slew, load) points to simulate, slew by slew: the middle of every
/// slew interval at every load of the index, the middle of every load interval
/// at every slew, and the centre of every cell.
///
/// Cell centres test the bilinear form off the grid in both axes. The edge
/// midpoints tell which axis misses, so that axis alone is refined. Together
/// they hold every point of any grid that `insertions` can return next, so an
/// inserted row or column is already simulated. A nine-by-nine grid has 208
/// of them.
///
/// The middles are arithmetic although the index is geometric. Bilinear
/// interpolation is linear in the index value, and its error on a curve of
/// constant curvature is largest at the arithmetic middle.
pub fn midpoints(slew_index: &[f64], load_index: &[f64]) -> Result<Vec<(f64, f64)>> {
    check_axis("slew index", slew_index)?;
    check_axis("load index", load_index)?;

    let slews = halved(slew_index);
    let loads = halved(load_index);
    let mut points = Vec::with_capacity(slews.len() * loads.len());
    for (i, &slew) in slews.iter().enumerate() {
        for (j, &load) in loads.iter().enumerate() {
            if i % 2 == 1 || j % 2 == 1 {
                points.push((slew, load));
            }
        }
    }
    Ok(points)
}

// Place of x on the halved index: 2k at point k, 2k + 1 at the middle of
// interval k. A coordinate within a billionth of the interval from a place is
// taken as on it, so a point read back from text still finds its place.
fn place(name: &str, index: &[f64], x: f64) -> Result<usize> {
    ensure!(x.is_finite(), "{name} value {x} is not finite");
    let k = interval(index, x);
    let (low, high) = (index[k], index[k + 1]);
    let snap = 1e-9 * (high - low);
    ensure!(
        x >= low - snap && x <= high + snap,
        "{name} value {x:e} lies outside the index ({:e} to {:e})",
        index[0],
        index[index.len() - 1]
    );

    if (x - low).abs() <= snap {
        Ok(2 * k)
    } else if (high - x).abs() <= snap {
        Ok(2 * k + 2)
    } else if (x - middle(low, high)).abs() <= snap {
        Ok(2 * k + 1)
    } else {
        bail!("{name} value {x:e} is neither a point of the index nor the middle of an interval")
    }
}

fn place_both(slew_index: &[f64], load_index: &[f64], slew: f64, load: f64) -> Result<(usize, usize)> {
    let places = (place("slew", slew_index, slew)?, place("load", load_index, load)?);
    if places.0 % 2 == 0 && places.1 % 2 == 0 {
        bail!("slew {slew:e} s, load {load:e} F is a grid point, not a midpoint");
    }
    Ok(places)
}

// ---- Misses -----------------------------------------------------------------

/// A midpoint where the table's interpolation is out by more than its limit
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Miss {
    pub slew: f64,
    pub load: f64,
    pub interpolated: f64,
    pub simulated: f64,
    pub error: f64,
    pub limit: f64,
}

impl Miss {
    /// Error over its limit, so that times and voltages rank together
    pub fn excess(&self) -> f64 {
        self.error / self.limit
    }
}

/// Misses of one table at its simulated midpoints, given as (slew, load,
/// simulated value). The list must hold every midpoint of the table once, in
/// any order, and the misses come in the list's order.
pub fn misses(
    table: &Table2,
    simulated: &[(f64, f64, f64)],
    figure: Figure,
    limits: &Limits,
) -> Result<Vec<Miss>> {
    limits.check()?;

    // Table2 has public fields, so its checks are run again before a lookup
    let table = Table2::new(table.index_1.clone(), table.index_2.clone(), table.values.clone())
        .context("table to refine")?;
    let expected = midpoints(&table.index_1, &table.index_2)?;
    if let Figure::Voltage { rail } = figure {
        ensure!(rail.voltage().is_finite(), "rail voltage is not finite ({})", rail.voltage());
    }

    // every midpoint once
    ensure!(
        simulated.len() == expected.len(),
        "{} midpoints given, the table has {}",
        simulated.len(),
        expected.len()
    );
    let mut seen = BTreeSet::new();
    for &(slew, load, _) in simulated {
        let places = place_both(&table.index_1, &table.index_2, slew, load)?;
        if !seen.insert(places) {
            bail!("midpoint at slew {slew:e} s, load {load:e} F is given twice");
        }
    }

    // compare
    let mut found = Vec::new();
    for &(slew, load, value) in simulated {
        ensure!(
            value.is_finite(),
            "simulated value at slew {slew:e} s, load {load:e} F is not finite ({value})"
        );
        let interpolated = table.lookup(slew, load);
        let error = (interpolated - value).abs();
        let limit = figure.limit(value, limits);
        if error > limit {
            found.push(Miss { slew, load, interpolated, simulated: value, error, limit });
        }
    }
    Ok(found)
}

/// Misses of a one-variable table (a three_state_disable delay, indexed by slew alone, at one
/// `load`) at its simulated slew midpoints, given as (slew, simulated value). The list must hold the
/// middle of every interval once, in any order; a miss carries `load` as its load.
pub fn misses_by_slew(
    table: &Table1,
    simulated: &[(f64, f64)],
    load: f64,
    figure: Figure,
    limits: &Limits,
) -> Result<Vec<Miss>> {
    limits.check()?;
    let table = Table1::new(table.index_1.clone(), table.values.clone()).context("table to refine")?;
    check_axis("slew index", &table.index_1)?;
    ensure!(load.is_finite(), "load of a one-variable table is not finite ({load})");
    ensure!(
        simulated.len() == table.index_1.len() - 1,
        "{} midpoints given, the table has {}",
        simulated.len(),
        table.index_1.len() - 1
    );
    let mut seen = BTreeSet::new();
    for &(slew, _) in simulated {
        let place = place("slew", &table.index_1, slew)?;
        ensure!(place % 2 == 1, "slew {slew:e} s is a point of the index, not a midpoint");
        ensure!(seen.insert(place), "midpoint at slew {slew:e} s is given twice");
    }
    let mut found = Vec::new();
    for &(slew, value) in simulated {
        ensure!(value.is_finite(), "simulated value at slew {slew:e} s is not finite ({value})");
        let interpolated = table.lookup(slew);
        let error = (interpolated - value).abs();
        let limit = figure.limit(value, limits);
        if error > limit {
            found.push(Miss { slew, load, interpolated, simulated: value, error, limit });
        }
    }
    Ok(found)
}

// ---- Insertions -------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Axis {
    Slew,
    Load,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Insertion {
    pub axis: Axis,
    pub value: f64,
}

/// A table with a miss that a cap kept from being refined, with its worst miss
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Unresolved {
    pub table: String,
    pub worst: Miss,
}

/// One refinement step: the new indices, the points added in the order they
/// were taken, and the tables that a cap left unrefined, in name order
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Plan {
    pub slew_index: Vec<f64>,
    pub load_index: Vec<f64>,
    pub inserted: Vec<Insertion>,
    pub unresolved: Vec<Unresolved>,
}

// Largest excess, ties to the lower slew and then the lower load
fn worst(misses: &[Miss]) -> Option<&Miss> {
    misses.iter().max_by(|a, b| {
        a.excess().total_cmp(&b.excess()).then(b.slew.total_cmp(&a.slew)).then(b.load.total_cmp(&a.load))
    })
}

fn check_miss(table: &str, miss: &Miss) -> Result<()> {
    for (name, value) in [
        ("slew", miss.slew),
        ("load", miss.load),
        ("interpolated", miss.interpolated),
        ("simulated", miss.simulated),
        ("error", miss.error),
        ("limit", miss.limit),
    ] {
        ensure!(value.is_finite(), "{table}: miss {name} is not finite ({value})");
    }
    ensure!(
        miss.limit > 0.0 && miss.error > miss.limit,
        "{table}: error {:e} is not past its limit {:e} at slew {:e} s, load {:e} F",
        miss.error,
        miss.limit,
        miss.slew,
        miss.load
    );
    Ok(())
}

/// One output of a cell: its load index, the number of full grids it simulates
/// (arcs times side states on the full grid) and its tables' misses by name
#[derive(Clone, Debug, PartialEq)]
pub struct OutputMisses {
    pub load_index: Vec<f64>,
    pub grids: usize,
    pub misses: BTreeMap<String, Vec<Miss>>,
}

/// One refinement step of a cell whose outputs share the slew index: the new
/// indices (load indices in the order of the outputs), the points added in
/// the order they were taken with the output of a load point, and the tables
/// that a cap left unrefined, in output and name order
#[derive(Clone, Debug, PartialEq)]
pub struct CellPlan {
    pub slew_index: Vec<f64>,
    pub load_indices: Vec<Vec<f64>>,
    pub inserted: Vec<(Option<usize>, Insertion)>,
    pub unresolved: Vec<Unresolved>,
}

// An interval asked for: its axis, the output of a load interval (0 for slew) and the interval
type Key = (Axis, usize, usize);

/// Index points to add for the misses of a cell's tables.
///
/// A miss adds the middle of the interval it lies in on each axis where it
/// lies between points, so a cell centre refines both axes and an edge
/// midpoint its own. The outputs share the slew index and each has its own
/// load index. The points of a cell are its slew points times the sum over
/// its outputs of load points times grids.
///
/// Intervals are taken by the largest excess among their misses, then slew
/// before load, then output and lower interval first. One that would take its
/// axis past `axis_points` or the cell past `cell_points` is skipped and later
/// ones are still tried. A table with a miss whose interval was skipped is
/// listed as unresolved. The caller simulates the new midpoints and calls
/// again, and the unresolved tables of a step that adds nothing are the ones
/// to leave out.
///
/// `slew_only` holds the misses of one-variable tables by name (from
/// `misses_by_slew`); each asks for its slew interval alone.
pub fn cell_insertions(
    slew_index: &[f64],
    outputs: &[OutputMisses],
    slew_only: &BTreeMap<String, Vec<Miss>>,
    limits: &Limits,
) -> Result<CellPlan> {
    limits.check()?;
    check_axis("slew index", slew_index)?;
    ensure!(!outputs.is_empty(), "a cell to refine needs an output");
    for (o, output) in outputs.iter().enumerate() {
        check_axis(&format!("load index of output {o}"), &output.load_index)?;
        ensure!(output.grids >= 1, "an output simulates one full grid or more, got {}", output.grids);
    }

    // intervals asked for, with the largest excess each
    let mut asked: BTreeMap<Key, f64> = BTreeMap::new();
    let mut wants: BTreeMap<(usize, &str), Vec<Vec<Key>>> = BTreeMap::new();
    for (o, output) in outputs.iter().enumerate() {
        for (table, misses) in &output.misses {
            let mut table_wants = Vec::with_capacity(misses.len());
            for miss in misses {
                check_miss(table, miss)?;
                let (slew_place, load_place) = place_both(slew_index, &output.load_index, miss.slew, miss.load)
                    .with_context(|| format!("{table}: miss"))?;
                let mut miss_wants = Vec::new();
                if slew_place % 2 == 1 {
                    miss_wants.push((Axis::Slew, 0, slew_place / 2));
                }
                if load_place % 2 == 1 {
                    miss_wants.push((Axis::Load, o, load_place / 2));
                }
                for key in &miss_wants {
                    let excess = asked.entry(*key).or_insert(0.0);
                    *excess = excess.max(miss.excess());
                }
                table_wants.push(miss_wants);
            }
            wants.insert((o, table.as_str()), table_wants);
        }
    }
    for (table, misses) in slew_only {
        let mut table_wants = Vec::with_capacity(misses.len());
        for miss in misses {
            check_miss(table, miss)?;
            let slew_place = place("slew", slew_index, miss.slew).with_context(|| format!("{table}: miss"))?;
            ensure!(slew_place % 2 == 1, "{table}: miss at slew {:e} s lies on a point of the index", miss.slew);
            let key = (Axis::Slew, 0, slew_place / 2);
            let excess = asked.entry(key).or_insert(0.0);
            *excess = excess.max(miss.excess());
            table_wants.push(vec![key]);
        }
        wants.insert((usize::MAX, table.as_str()), table_wants);
    }

    // take in order while the caps allow
    let mut order: Vec<(Key, f64)> = asked.into_iter().collect();
    order.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    let mut slew_points = slew_index.len();
    let mut load_points: Vec<usize> = outputs.iter().map(|o| o.load_index.len()).collect();
    let count = |slews: usize, loads: &[usize]| -> Option<usize> {
        loads.iter().zip(outputs).try_fold(0usize, |sum, (points, output)| {
            slews.checked_mul(*points)?.checked_mul(output.grids)?.checked_add(sum)
        })
    };
    let mut taken = BTreeSet::new();
    let mut inserted = Vec::new();
    for ((axis, o, k), _) in order {
        let mut next_loads = load_points.clone();
        let (next_slews, grown) = match axis {
            Axis::Slew => (slew_points + 1, slew_points + 1),
            Axis::Load => {
                next_loads[o] += 1;
                (slew_points, next_loads[o])
            }
        };
        let axis_fits = grown <= limits.axis_points;
        let cell_fits = count(next_slews, &next_loads).is_some_and(|points| points <= limits.cell_points);
        if axis_fits && cell_fits {
            (slew_points, load_points) = (next_slews, next_loads);
            let (index, output) = match axis {
                Axis::Slew => (slew_index, None),
                Axis::Load => (outputs[o].load_index.as_slice(), Some(o)),
            };
            inserted.push((output, Insertion { axis, value: middle(index[k], index[k + 1]) }));
            taken.insert((axis, o, k));
        }
    }

    // tables left with a skipped interval
    let mut unresolved = Vec::new();
    for (o, output) in outputs.iter().enumerate() {
        for (table, misses) in &output.misses {
            let skipped = wants[&(o, table.as_str())].iter().any(|keys| keys.iter().any(|key| !taken.contains(key)));
            if !skipped {
                continue;
            }
            if let Some(miss) = worst(misses) {
                unresolved.push(Unresolved { table: table.clone(), worst: miss.clone() });
            }
        }
    }

    for (table, misses) in slew_only {
        let skipped = wants[&(usize::MAX, table.as_str())].iter().any(|keys| keys.iter().any(|key| !taken.contains(key)));
        if skipped {
            if let Some(miss) = worst(misses) {
                unresolved.push(Unresolved { table: table.clone(), worst: miss.clone() });
            }
        }
    }

    // new indices
    let refined = |axis: Axis, o: usize, index: &[f64]| -> Result<Vec<f64>> {
        let mut points = vec![index[0]];
        for k in 0..index.len() - 1 {
            if taken.contains(&(axis, o, k)) {
                points.push(middle(index[k], index[k + 1]));
            }
            points.push(index[k + 1]);
        }
        check_axis("refined index", &points)?;
        Ok(points)
    };
    let mut load_indices = Vec::with_capacity(outputs.len());
    for (o, output) in outputs.iter().enumerate() {
        load_indices.push(refined(Axis::Load, o, &output.load_index)?);
    }
    Ok(CellPlan { slew_index: refined(Axis::Slew, 0, slew_index)?, load_indices, inserted, unresolved })
}

/// `cell_insertions` for a cell with one output
pub fn insertions(
    slew_index: &[f64],
    load_index: &[f64],
    misses_by_table: &BTreeMap<String, Vec<Miss>>,
    grids: usize,
    limits: &Limits,
) -> Result<Plan> {
    let output = OutputMisses { load_index: load_index.to_vec(), grids, misses: misses_by_table.clone() };
    let plan = cell_insertions(slew_index, std::slice::from_ref(&output), &BTreeMap::new(), limits)?;
    Ok(Plan {
        slew_index: plan.slew_index,
        load_index: plan.load_indices.into_iter().next().context("one output planned")?,
        inserted: plan.inserted.into_iter().map(|(_, insertion)| insertion).collect(),
        unresolved: plan.unresolved,
    })
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    // Corners centre -3d, -d, +d, +3d, so the cell centre interpolates to centre
    fn square(centre: f64, spread: f64) -> Table2 {
        Table2::new(
            vec![10.0 * PS, 30.0 * PS],
            vec![1.0 * FF, 5.0 * FF],
            vec![vec![centre - 3.0 * spread, centre - spread], vec![centre + spread, centre + 3.0 * spread]],
        )
        .unwrap()
    }

    // Every midpoint on the table itself, the cell centre at `value`
    fn simulated(table: &Table2, value: f64) -> Vec<(f64, f64, f64)> {
        midpoints(&table.index_1, &table.index_2)
            .unwrap()
            .into_iter()
            .map(|(slew, load)| {
                let centre = !table.index_1.contains(&slew) && !table.index_2.contains(&load);
                (slew, load, if centre { value } else { table.lookup(slew, load) })
            })
            .collect()
    }

    fn count(table: &Table2, value: f64, figure: Figure) -> usize {
        misses(table, &simulated(table, value), figure, &Limits::default()).unwrap().len()
    }

    fn miss(slew: f64, load: f64, excess: f64) -> Miss {
        Miss { slew, load, interpolated: 0.0, simulated: excess, error: excess, limit: 1.0 }
    }

    fn cell(entries: &[(&str, Vec<Miss>)]) -> BTreeMap<String, Vec<Miss>> {
        entries.iter().map(|(name, misses)| (name.to_string(), misses.clone())).collect()
    }

    fn steps(points: usize) -> Vec<f64> {
        (0..points).map(|k| (k + 1) as f64).collect()
    }

    #[test]
    fn defaults_are_the_rule() {
        let limits = Limits::default();
        assert_eq!((limits.relative, limits.time_floor), (0.025, 1e-12));
        assert_eq!((limits.voltage_floor, limits.excursion_share), (5e-3, 0.05));
        assert_eq!((limits.axis_points, limits.cell_points), (17, 2000));
    }

    #[test]
    fn midpoints_are_edges_and_centres() {
        let points = midpoints(&[1.0, 2.0, 4.0], &[10.0, 20.0, 40.0]).unwrap();
        assert_eq!(points.len(), 5 * 5 - 9);
        assert_eq!(&points[..4], &[(1.0, 15.0), (1.0, 30.0), (1.5, 10.0), (1.5, 15.0)]);
        assert!(points.contains(&(3.0, 30.0)));
        assert!(points.contains(&(4.0, 15.0)));
        assert!(!points.contains(&(2.0, 20.0)));
    }

    #[test]
    fn time_relative_limit() {
        let centre = 170.0 * PS;
        let table = square(centre, 20.0 * PS);
        assert_eq!(count(&table, centre / 1.0251, Figure::Time), 1);
        assert_eq!(count(&table, centre / 1.0249, Figure::Time), 0);
        assert_eq!(count(&table, centre / 0.9749, Figure::Time), 1);
        assert_eq!(count(&table, centre / 0.9751, Figure::Time), 0);

        let value = centre / 1.0251;
        let found = misses(&table, &simulated(&table, value), Figure::Time, &Limits::default()).unwrap();
        let (slew, load) = (middle(10.0 * PS, 30.0 * PS), middle(1.0 * FF, 5.0 * FF));
        assert_eq!(found.len(), 1);
        assert_eq!((found[0].slew, found[0].load), (slew, load));
        assert_eq!((found[0].interpolated, found[0].simulated), (table.lookup(slew, load), value));
        assert!((found[0].error / value - 0.0251).abs() < 1e-9);
    }

    #[test]
    fn time_floor_limit() {
        let centre = 14.0 * PS;
        let table = square(centre, 2.0 * PS);
        assert_eq!(count(&table, centre + 1.01 * PS, Figure::Time), 1);
        assert_eq!(count(&table, centre + 0.99 * PS, Figure::Time), 0);
        assert_eq!(count(&table, centre - 1.01 * PS, Figure::Time), 1);
        assert_eq!(count(&table, centre - 0.99 * PS, Figure::Time), 0);
    }

    #[test]
    fn error_equal_to_the_limit_passes() {
        // values a binary fraction apart, so the error is exactly the floor
        let table =
            Table2::new(vec![1.0, 3.0], vec![1.0, 5.0], vec![vec![0.0, 1.0], vec![2.0, 4.0]]).unwrap();
        let limits = Limits { time_floor: 0.25, ..Limits::default() };
        let run =
            |value: f64| misses(&table, &simulated(&table, value), Figure::Time, &limits).unwrap().len();
        assert_eq!(table.lookup(2.0, 3.0), 1.75);
        assert_eq!(run(2.0), 0);
        assert_eq!(run(2.0 + 1e-9), 1);
    }

    #[test]
    fn voltage_floor_limit() {
        // 30 mV below ground allows 1.5 mV, so the floor governs
        let lowest = Figure::lowest(0.0);
        let table = square(-0.030, 0.005);
        assert_eq!(count(&table, -0.0351, lowest), 1);
        assert_eq!(count(&table, -0.0349, lowest), 0);
        assert_eq!(count(&table, -0.0249, lowest), 1);
        assert_eq!(count(&table, -0.0251, lowest), 0);

        // no excursion on the inner side of the rail
        let table = square(0.300, 0.005);
        assert_eq!(count(&table, 0.306, lowest), 1);
        assert_eq!(count(&table, 0.294, lowest), 1);
    }

    #[test]
    fn excursion_limit() {
        // 400 mV past the rail allows 20 mV
        let highest = Figure::highest(1.8);
        assert_eq!(count(&square(2.2 - 0.0201, 0.01), 2.2, highest), 1);
        assert_eq!(count(&square(2.2 - 0.0199, 0.01), 2.2, highest), 0);

        let lowest = Figure::lowest(0.0);
        assert_eq!(count(&square(-0.4 + 0.0201, 0.01), -0.4, lowest), 1);
        assert_eq!(count(&square(-0.4 + 0.0199, 0.01), -0.4, lowest), 0);

        // start voltage of each edge on its own rail
        assert_eq!(Figure::start(Edge::Rise, 0.0, 1.8), Figure::lowest(0.0));
        assert_eq!(Figure::start(Edge::Fall, 0.0, 1.8), Figure::highest(1.8));
        let rising_start = Figure::start(Edge::Rise, 0.0, 1.8);
        let falling_start = Figure::start(Edge::Fall, 0.0, 1.8);
        assert_eq!(count(&square(2.2 - 0.0199, 0.01), 2.2, rising_start), 1);
        assert_eq!(count(&square(-0.4 + 0.0199, 0.01), -0.4, falling_start), 1);
    }

    #[test]
    fn garbled_midpoints_fail() {
        let table = square(170.0 * PS, 20.0 * PS);
        let good = simulated(&table, 170.0 * PS);
        let limits = Limits::default();
        let check = |table: &Table2, points: &[(f64, f64, f64)]| misses(table, points, Figure::Time, &limits);
        assert!(check(&table, &good).is_ok());

        let mut falling = table.clone();
        falling.index_2 = vec![5.0 * FF, 1.0 * FF];
        assert!(check(&falling, &good).is_err());
        let mut ragged = table.clone();
        ragged.values[1].pop();
        assert!(check(&ragged, &good).is_err());
        let single = Table2::new(vec![10.0 * PS], vec![1.0 * FF, 5.0 * FF], vec![vec![1.0, 2.0]]).unwrap();
        assert!(check(&single, &[]).is_err());

        let edit = |k: usize, point: (f64, f64, f64)| {
            let mut points = good.clone();
            points[k] = point;
            points
        };
        assert!(check(&table, &edit(0, (10.0 * PS, 6.0 * FF, 0.0))).is_err());
        assert!(check(&table, &edit(0, (10.0 * PS, 2.0 * FF, 0.0))).is_err());
        assert!(check(&table, &edit(0, (10.0 * PS, 1.0 * FF, 0.0))).is_err());
        assert!(check(&table, &edit(0, good[1])).is_err());
        assert!(check(&table, &edit(0, (good[0].0, good[0].1, f64::NAN))).is_err());
        assert!(check(&table, &good[1..]).is_err());
        assert!(check(&table, &[]).is_err());

        let rail = Figure::lowest(f64::NAN);
        assert!(misses(&table, &good, rail, &limits).is_err());
        let zero_floor = Limits { time_floor: 0.0, ..Limits::default() };
        assert!(misses(&table, &good, Figure::Time, &zero_floor).is_err());
    }

    #[test]
    fn centre_refines_both_axes_and_an_edge_its_own() {
        let (slews, loads) = ([1.0, 2.0, 4.0], [10.0, 20.0, 40.0]);
        let plan = insertions(
            &slews,
            &loads,
            &cell(&[("delay", vec![miss(3.0, 30.0, 2.0)])]),
            1,
            &Limits::default(),
        )
        .unwrap();
        assert_eq!(plan.slew_index, [1.0, 2.0, 3.0, 4.0]);
        assert_eq!(plan.load_index, [10.0, 20.0, 30.0, 40.0]);
        assert!(plan.unresolved.is_empty());

        let slew_edge = cell(&[("delay", vec![miss(1.5, 40.0, 2.0)])]);
        let plan = insertions(&slews, &loads, &slew_edge, 1, &Limits::default()).unwrap();
        assert_eq!(
            (plan.slew_index.as_slice(), plan.load_index.as_slice()),
            (&[1.0, 1.5, 2.0, 4.0][..], &loads[..])
        );

        let load_edge = cell(&[("delay", vec![miss(2.0, 15.0, 2.0)])]);
        let plan = insertions(&slews, &loads, &load_edge, 1, &Limits::default()).unwrap();
        assert_eq!(
            (plan.slew_index.as_slice(), plan.load_index.as_slice()),
            (&slews[..], &[10.0, 15.0, 20.0, 40.0][..])
        );
    }

    #[test]
    fn shared_midpoint_is_inserted_once() {
        let misses = cell(&[
            ("delay", vec![miss(1.5, 10.0, 2.0), miss(1.5, 15.0, 3.0)]),
            ("slew", vec![miss(1.5, 15.0, 4.0)]),
        ]);
        let plan = insertions(&[1.0, 2.0, 4.0], &[10.0, 20.0, 40.0], &misses, 1, &Limits::default()).unwrap();
        assert_eq!(plan.slew_index, [1.0, 1.5, 2.0, 4.0]);
        assert_eq!(plan.load_index, [10.0, 15.0, 20.0, 40.0]);
        assert_eq!(plan.inserted.len(), 2);
    }

    #[test]
    fn axis_cap_keeps_the_larger_error() {
        let loads = [10.0, 20.0];
        for (first, second) in [(3.0, 2.0), (2.0, 3.0)] {
            let misses = cell(&[("a", vec![miss(1.5, 10.0, first)]), ("b", vec![miss(2.5, 10.0, second)])]);
            let plan = insertions(&steps(16), &loads, &misses, 1, &Limits::default()).unwrap();
            assert_eq!(plan.slew_index.len(), 17);
            let (kept, left) = if first > second { (1.5, "b") } else { (2.5, "a") };
            assert_eq!(plan.inserted, [Insertion { axis: Axis::Slew, value: kept }]);
            assert_eq!(plan.unresolved.len(), 1);
            assert_eq!((plan.unresolved[0].table.as_str(), plan.unresolved[0].worst.error), (left, 2.0));

            // both in one table on a full axis, its worst error listed, the load still refined
            let misses = cell(&[
                ("a", vec![miss(1.5, 10.0, first), miss(2.5, 10.0, second)]),
                ("c", vec![miss(1.0, 15.0, 1.5)]),
            ]);
            let plan = insertions(&steps(17), &loads, &misses, 1, &Limits::default()).unwrap();
            assert_eq!(plan.slew_index, steps(17));
            assert_eq!(plan.inserted, [Insertion { axis: Axis::Load, value: 15.0 }]);
            assert_eq!(plan.unresolved.len(), 1);
            assert_eq!((plan.unresolved[0].table.as_str(), plan.unresolved[0].worst.error), ("a", 3.0));
        }
    }

    #[test]
    fn interval_ranks_by_its_largest_excess() {
        // one slew point fits, 1.5 holds misses of 2 and 4 and 3.0 one of 3
        let slews = [1.0, 2.0, 4.0];
        let output = |misses| OutputMisses { load_index: vec![10.0, 20.0], grids: 1, misses };
        let limits = Limits { axis_points: 4, cell_points: 8, ..Limits::default() };
        for (first, second) in [(2.0, 4.0), (4.0, 2.0)] {
            let misses = cell(&[("a", vec![miss(1.5, 10.0, first), miss(1.5, 20.0, second)]), ("b", vec![miss(3.0, 10.0, 3.0)])]);
            let plan = cell_insertions(&slews, &[output(misses.clone())], &BTreeMap::new(), &limits).unwrap();
            assert_eq!(plan.inserted, [(None, Insertion { axis: Axis::Slew, value: 1.5 })], "misses {first} then {second}");
            assert_eq!(plan.slew_index, [1.0, 1.5, 2.0, 4.0]);
            let names: Vec<&str> = plan.unresolved.iter().map(|u| u.table.as_str()).collect();
            assert_eq!(names, ["b"]);

            // the same through one-variable tables
            let plan = cell_insertions(&slews, &[output(BTreeMap::new())], &misses, &limits).unwrap();
            assert_eq!(plan.inserted, [(None, Insertion { axis: Axis::Slew, value: 1.5 })], "one-variable misses {first} then {second}");
            let names: Vec<&str> = plan.unresolved.iter().map(|u| u.table.as_str()).collect();
            assert_eq!(names, ["b"]);
        }

        // with room for both, the larger interval comes first
        let misses = cell(&[("a", vec![miss(1.5, 10.0, 2.0), miss(1.5, 20.0, 4.0)]), ("b", vec![miss(3.0, 10.0, 3.0)])]);
        let room = Limits { axis_points: 5, cell_points: 10, ..Limits::default() };
        let plan = cell_insertions(&slews, &[output(misses)], &BTreeMap::new(), &room).unwrap();
        let values: Vec<f64> = plan.inserted.iter().map(|(_, insertion)| insertion.value).collect();
        assert_eq!(values, [1.5, 3.0]);
        assert!(plan.unresolved.is_empty());
    }

    #[test]
    fn cell_cap_counts_every_grid() {
        // 9 slews by 10 loads of 20 grids is 1800 points, and a slew point adds 200
        let misses = cell(&[("a", vec![miss(1.5, 1.0, 3.0), miss(2.5, 1.0, 2.0)])]);
        let plan = insertions(&steps(9), &steps(10), &misses, 20, &Limits::default()).unwrap();
        assert_eq!(plan.inserted, [Insertion { axis: Axis::Slew, value: 1.5 }]);
        assert_eq!(plan.slew_index.len() * plan.load_index.len() * 20, 2000);
        assert_eq!(plan.unresolved[0].worst.error, 3.0);

        // 1890 points, and a slew point would make 2100
        let plan = insertions(&steps(9), &steps(10), &misses, 21, &Limits::default()).unwrap();
        assert!(plan.inserted.is_empty());
        assert_eq!((plan.slew_index.len(), plan.load_index.len()), (9, 10));
        assert_eq!(plan.unresolved[0].worst.error, 3.0);
    }

    #[test]
    fn garbled_insertions_fail() {
        let (slews, loads) = ([1.0, 2.0, 4.0], [10.0, 20.0, 40.0]);
        let limits = Limits::default();
        let good = cell(&[("a", vec![miss(1.5, 15.0, 2.0)])]);
        assert!(insertions(&slews, &loads, &good, 1, &limits).is_ok());

        assert!(insertions(&[1.0, 4.0, 2.0], &loads, &good, 1, &limits).is_err());
        assert!(insertions(&slews, &[], &good, 1, &limits).is_err());
        assert!(insertions(&slews, &loads, &good, 0, &limits).is_err());
        for garbled in
            [miss(5.0, 15.0, 2.0), miss(1.2, 15.0, 2.0), miss(2.0, 20.0, 2.0), miss(1.5, 15.0, 1.0)]
        {
            assert!(insertions(&slews, &loads, &cell(&[("a", vec![garbled])]), 1, &limits).is_err());
        }
        let mut not_a_number = miss(1.5, 15.0, 2.0);
        not_a_number.simulated = f64::NAN;
        assert!(insertions(&slews, &loads, &cell(&[("a", vec![not_a_number])]), 1, &limits).is_err());
    }

    #[test]
    fn outputs_share_the_slew_axis_and_the_cell_cap() {
        // two outputs of 9 slews by 10 loads, 10 grids each: 1800 points, and a slew point adds 200
        let output = |misses| OutputMisses { load_index: steps(10), grids: 10, misses };
        let first = output(cell(&[("a", vec![miss(1.5, 1.0, 3.0)])]));
        let second = output(cell(&[("b", vec![miss(1.5, 1.0, 2.0), miss(2.0, 1.5, 4.0)])]));
        let plan = cell_insertions(&steps(9), &[first.clone(), second.clone()], &BTreeMap::new(), &Limits::default()).unwrap();
        // the second output's load point (excess 4) comes first and costs 90; the slew point would then pass 2000
        assert_eq!(plan.inserted, [(Some(1), Insertion { axis: Axis::Load, value: 1.5 })]);
        assert_eq!(plan.slew_index, steps(9));
        assert_eq!((plan.load_indices[0].len(), plan.load_indices[1].len()), (10, 11));
        let names: Vec<&str> = plan.unresolved.iter().map(|u| u.table.as_str()).collect();
        assert_eq!(names, ["a", "b"]);

        // in the other order of excess the slew point fits first and the load point no longer does
        let second = output(cell(&[("b", vec![miss(1.5, 1.0, 4.0), miss(2.0, 1.5, 2.0)])]));
        let plan = cell_insertions(&steps(9), &[first, second], &BTreeMap::new(), &Limits::default()).unwrap();
        assert_eq!(plan.inserted, [(None, Insertion { axis: Axis::Slew, value: 1.5 })]);
        assert_eq!((plan.load_indices[0].len(), plan.load_indices[1].len()), (10, 10));
        assert_eq!(plan.slew_index.len() * 20 * 10, 2000);
        let names: Vec<&str> = plan.unresolved.iter().map(|u| u.table.as_str()).collect();
        assert_eq!(names, ["b"]);
    }

    #[test]
    fn garbled_outputs_fail() {
        let limits = Limits::default();
        assert!(cell_insertions(&[1.0, 2.0], &[], &BTreeMap::new(), &limits).is_err());
        let bad = OutputMisses { load_index: vec![1.0], grids: 1, misses: BTreeMap::new() };
        assert!(cell_insertions(&[1.0, 2.0], &[bad], &BTreeMap::new(), &limits).is_err());
        let none = OutputMisses { load_index: vec![1.0, 2.0], grids: 0, misses: BTreeMap::new() };
        assert!(cell_insertions(&[1.0, 2.0], &[none], &BTreeMap::new(), &limits).is_err());
    }

    #[test]
    fn one_variable_table_just_past_and_just_inside() {
        // a bend at 3: the middle of [2, 4] interpolates to 300 ps and the middle of [1, 2] lies on the line
        let table = Table1::new(vec![1.0, 2.0, 4.0], vec![100.0 * PS, 200.0 * PS, 400.0 * PS]).unwrap();
        let limits = Limits::default();
        let run = |value: f64| misses_by_slew(&table, &[(1.5, 150.0 * PS), (3.0, value)], 0.5 * FF, Figure::Time, &limits).unwrap();
        // the limit is a share of the simulated value
        assert_eq!(run(300.0 * PS / 1.0251).len(), 1);
        assert_eq!(run(300.0 * PS / 1.0249).len(), 0);
        assert_eq!(run(300.0 * PS / 0.9749).len(), 1);
        assert_eq!(run(300.0 * PS / 0.9751).len(), 0);
        let found = run(320.0 * PS);
        assert_eq!((found[0].slew, found[0].load, found[0].interpolated), (3.0, 0.5 * FF, 300.0 * PS));

        // the 1 ps floor on a short delay
        let short = Table1::new(vec![1.0, 2.0], vec![10.0 * PS, 20.0 * PS]).unwrap();
        let one = |value: f64| misses_by_slew(&short, &[(1.5, value)], 0.5 * FF, Figure::Time, &limits).unwrap().len();
        assert_eq!((one(16.01 * PS), one(15.99 * PS), one(13.99 * PS), one(14.01 * PS)), (1, 0, 1, 0));

        // a slew-only miss asks for its slew interval and nothing of the outputs' loads
        let output = OutputMisses { load_index: vec![1.0, 2.0], grids: 1, misses: BTreeMap::new() };
        let slew_only = cell(&[("disable", found)]);
        let plan = cell_insertions(&table.index_1, &[output.clone()], &slew_only, &limits).unwrap();
        assert_eq!(plan.slew_index, [1.0, 2.0, 3.0, 4.0]);
        assert_eq!(plan.load_indices[0], [1.0, 2.0]);
        let full = Limits { axis_points: 3, ..limits };
        let plan = cell_insertions(&table.index_1, &[output], &slew_only, &full).unwrap();
        assert!(plan.inserted.is_empty());
        assert_eq!(plan.unresolved[0].table, "disable");
    }

    #[test]
    fn garbled_one_variable_midpoints_fail() {
        let table = Table1::new(vec![1.0, 2.0, 4.0], vec![1.0, 2.0, 4.0]).unwrap();
        let limits = Limits::default();
        let check = |points: &[(f64, f64)]| misses_by_slew(&table, points, 1.0, Figure::Time, &limits);
        assert!(check(&[(1.5, 1.5), (3.0, 3.0)]).is_ok());
        assert!(check(&[(1.5, 1.5)]).is_err(), "a midpoint missing");
        assert!(check(&[(1.5, 1.5), (1.5, 1.5)]).is_err(), "a midpoint twice");
        assert!(check(&[(1.5, 1.5), (2.0, 2.0)]).is_err(), "a grid point");
        assert!(check(&[(1.5, 1.5), (3.5, 3.0)]).is_err(), "off the middle");
        assert!(check(&[(1.5, 1.5), (3.0, f64::NAN)]).is_err(), "not finite");
        assert!(misses_by_slew(&table, &[(1.5, 1.5), (3.0, 3.0)], f64::NAN, Figure::Time, &limits).is_err());
        let single = Table1::new(vec![1.0], vec![1.0]).unwrap();
        assert!(misses_by_slew(&single, &[], 1.0, Figure::Time, &limits).is_err());
    }
}
