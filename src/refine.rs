// ---------------------------------------------------------------------------
// refine.rs  midpoint checks and index insertions
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::measure::Edge;
use crate::table::{interval, Table2};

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
            axis_points:     13,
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

/// Index points to add for the misses of a cell's tables.
///
/// A miss adds the middle of the interval it lies in on each axis where it
/// lies between points, so a cell centre refines both axes and an edge
/// midpoint its own. The points of a cell are slew points times load points
/// times `grids`, the number of full grids it simulates (arcs times side
/// states on the full grid).
///
/// Intervals are taken by the largest excess among their misses, then slew
/// before load, then lower interval first. One that would take its axis past
/// `axis_points` or the cell past `cell_points` is skipped and later ones are
/// still tried. A table with a miss whose interval was skipped is listed as
/// unresolved. The caller simulates the new midpoints and calls again, and
/// the unresolved tables of a step that adds nothing are the ones to leave
/// out.
pub fn insertions(
    slew_index: &[f64],
    load_index: &[f64],
    misses_by_table: &BTreeMap<String, Vec<Miss>>,
    grids: usize,
    limits: &Limits,
) -> Result<Plan> {
    limits.check()?;
    check_axis("slew index", slew_index)?;
    check_axis("load index", load_index)?;
    ensure!(grids >= 1, "a cell simulates one full grid or more, got {grids}");

    // intervals asked for, with the largest excess each
    let mut asked: BTreeMap<(Axis, usize), f64> = BTreeMap::new();
    let mut wants: BTreeMap<&str, Vec<Vec<(Axis, usize)>>> = BTreeMap::new();
    for (table, misses) in misses_by_table {
        let mut table_wants = Vec::with_capacity(misses.len());
        for miss in misses {
            check_miss(table, miss)?;
            let (slew_place, load_place) = place_both(slew_index, load_index, miss.slew, miss.load)
                .with_context(|| format!("{table}: miss"))?;
            let mut miss_wants = Vec::new();
            if slew_place % 2 == 1 {
                miss_wants.push((Axis::Slew, slew_place / 2));
            }
            if load_place % 2 == 1 {
                miss_wants.push((Axis::Load, load_place / 2));
            }
            for key in &miss_wants {
                let excess = asked.entry(*key).or_insert(0.0);
                *excess = excess.max(miss.excess());
            }
            table_wants.push(miss_wants);
        }
        wants.insert(table, table_wants);
    }

    // take in order while the caps allow
    let mut order: Vec<((Axis, usize), f64)> = asked.into_iter().collect();
    order.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    let (mut slew_points, mut load_points) = (slew_index.len(), load_index.len());
    let mut taken = BTreeSet::new();
    let mut inserted = Vec::new();
    for ((axis, k), _) in order {
        let (next_slew, next_load, grown) = match axis {
            Axis::Slew => (slew_points + 1, load_points, slew_points + 1),
            Axis::Load => (slew_points, load_points + 1, load_points + 1),
        };
        let axis_fits = grown <= limits.axis_points;
        let cell_fits = next_slew
            .checked_mul(next_load)
            .and_then(|points| points.checked_mul(grids))
            .is_some_and(|points| points <= limits.cell_points);
        if axis_fits && cell_fits {
            (slew_points, load_points) = (next_slew, next_load);
            let index = if axis == Axis::Slew { slew_index } else { load_index };
            inserted.push(Insertion { axis, value: middle(index[k], index[k + 1]) });
            taken.insert((axis, k));
        }
    }

    // tables left with a skipped interval
    let mut unresolved = Vec::new();
    for (table, misses) in misses_by_table {
        let skipped = wants[table.as_str()].iter().any(|keys| keys.iter().any(|key| !taken.contains(key)));
        if !skipped {
            continue;
        }
        if let Some(miss) = worst(misses) {
            unresolved.push(Unresolved { table: table.clone(), worst: miss.clone() });
        }
    }

    // new indices
    let refined = |axis: Axis, index: &[f64]| -> Result<Vec<f64>> {
        let mut points = vec![index[0]];
        for k in 0..index.len() - 1 {
            if taken.contains(&(axis, k)) {
                points.push(middle(index[k], index[k + 1]));
            }
            points.push(index[k + 1]);
        }
        check_axis("refined index", &points)?;
        Ok(points)
    };
    Ok(Plan {
        slew_index: refined(Axis::Slew, slew_index)?,
        load_index: refined(Axis::Load, load_index)?,
        inserted,
        unresolved,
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
        assert_eq!((limits.axis_points, limits.cell_points), (13, 2000));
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
            let plan = insertions(&steps(12), &loads, &misses, 1, &Limits::default()).unwrap();
            assert_eq!(plan.slew_index.len(), 13);
            let (kept, left) = if first > second { (1.5, "b") } else { (2.5, "a") };
            assert_eq!(plan.inserted, [Insertion { axis: Axis::Slew, value: kept }]);
            assert_eq!(plan.unresolved.len(), 1);
            assert_eq!((plan.unresolved[0].table.as_str(), plan.unresolved[0].worst.error), (left, 2.0));

            // both in one table on a full axis, its worst error listed, the load still refined
            let misses = cell(&[
                ("a", vec![miss(1.5, 10.0, first), miss(2.5, 10.0, second)]),
                ("c", vec![miss(1.0, 15.0, 1.5)]),
            ]);
            let plan = insertions(&steps(13), &loads, &misses, 1, &Limits::default()).unwrap();
            assert_eq!(plan.slew_index, steps(13));
            assert_eq!(plan.inserted, [Insertion { axis: Axis::Load, value: 15.0 }]);
            assert_eq!(plan.unresolved.len(), 1);
            assert_eq!((plan.unresolved[0].table.as_str(), plan.unresolved[0].worst.error), ("a", 3.0));
        }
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
}
