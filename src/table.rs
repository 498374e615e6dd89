// ---------------------------------------------------------------------------
// table.rs  bilinear lookup with Liberty extrapolation
// ---------------------------------------------------------------------------

use anyhow::{bail, ensure, Result};
use serde::{Deserialize, Serialize};

// ---- Index search -----------------------------------------------------------

/// Index of the interval [k, k+1] that holds x, clamped to the first or last
/// interval so that a point outside the index uses the edge interval.
pub fn interval(index: &[f64], x: f64) -> usize {
    if index.len() < 2 {
        return 0;
    }
    let below_or_at = index.partition_point(|&point| point <= x);
    below_or_at.saturating_sub(1).min(index.len() - 2)
}

// Lower and upper index and the fraction of the way between them. The
// fraction is not clamped, so it runs below 0 or above 1 outside the index.
fn position(index: &[f64], x: f64) -> (usize, usize, f64) {
    if index.len() < 2 {
        return (0, 0, 0.0);
    }
    let k = interval(index, x);
    let fraction = (x - index[k]) / (index[k + 1] - index[k]);
    (k, k + 1, fraction)
}

// Written as (1-t)*a + t*b so that t = 0 and t = 1 give a and b exactly.
fn blend(a: f64, b: f64, t: f64) -> f64 {
    (1.0 - t) * a + t * b
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    ensure!(!index.is_empty(), "{name} is empty");
    for (k, point) in index.iter().enumerate() {
        ensure!(point.is_finite(), "{name}[{k}] is not finite ({point})");
    }
    for k in 1..index.len() {
        if index[k] <= index[k - 1] {
            bail!(
                "{name} is not strictly increasing: {name}[{}] = {} then {name}[{k}] = {}",
                k - 1,
                index[k - 1],
                index[k]
            );
        }
    }
    Ok(())
}

// ---- Two-axis table ---------------------------------------------------------

/// NLDM table with values[i][j] at (index_1[i], index_2[j]).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table2 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table2 {
    /// An axis of one point is allowed and is constant along that axis.
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Self> {
        check_index("index_1", &index_1)?;
        check_index("index_2", &index_2)?;
        ensure!(
            values.len() == index_1.len(),
            "values has {} rows, index_1 has {} points",
            values.len(),
            index_1.len()
        );
        for (i, row) in values.iter().enumerate() {
            ensure!(
                row.len() == index_2.len(),
                "values row {i} has {} entries, index_2 has {} points",
                row.len(),
                index_2.len()
            );
            for (j, value) in row.iter().enumerate() {
                ensure!(
                    value.is_finite(),
                    "values[{i}][{j}] is not finite ({value})"
                );
            }
        }
        Ok(Self {
            index_1,
            index_2,
            values,
        })
    }

    /// Bilinear inside the index. Outside, the bilinear form of the edge
    /// interval is carried on linearly, as Liberty readers and OpenSTA do.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let (i0, i1, t) = position(&self.index_1, x1);
        let (j0, j1, u) = position(&self.index_2, x2);
        let low = blend(self.values[i0][j0], self.values[i0][j1], u);
        let high = blend(self.values[i1][j0], self.values[i1][j1], u);
        blend(low, high, t)
    }
}

// ---- One-axis table ---------------------------------------------------------

/// Table with values[i] at index_1[i].
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table1 {
    pub index_1: Vec<f64>,
    pub values: Vec<f64>,
}

impl Table1 {
    /// An index of one point is allowed and gives a constant.
    pub fn new(index_1: Vec<f64>, values: Vec<f64>) -> Result<Self> {
        check_index("index_1", &index_1)?;
        ensure!(
            values.len() == index_1.len(),
            "values has {} entries, index_1 has {} points",
            values.len(),
            index_1.len()
        );
        for (i, value) in values.iter().enumerate() {
            ensure!(value.is_finite(), "values[{i}] is not finite ({value})");
        }
        Ok(Self { index_1, values })
    }

    /// Linear inside the index, extended linearly from the edge interval.
    pub fn lookup(&self, x: f64) -> f64 {
        let (i0, i1, t) = position(&self.index_1, x);
        blend(self.values[i0], self.values[i1], t)
    }
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // Corners 1, 7, 6, 30 differ and no cell is a plane.
    fn sample() -> Table2 {
        Table2::new(
            vec![1.0, 2.0, 4.0],
            vec![10.0, 20.0, 40.0, 80.0],
            vec![
                vec![1.0, 2.0, 4.0, 7.0],
                vec![3.0, 5.0, 9.0, 15.0],
                vec![6.0, 11.0, 18.0, 30.0],
            ],
        )
        .unwrap()
    }

    fn close(actual: f64, expected: f64) {
        assert!(
            (actual - expected).abs() <= 1e-12 * expected.abs().max(1.0),
            "got {actual}, expected {expected}"
        );
    }

    #[test]
    fn interval_is_clamped_to_edges() {
        let index = [1.0, 2.0, 4.0];
        assert_eq!(interval(&index, -5.0), 0);
        assert_eq!(interval(&index, 1.0), 0);
        assert_eq!(interval(&index, 1.5), 0);
        assert_eq!(interval(&index, 2.0), 1);
        assert_eq!(interval(&index, 3.9), 1);
        assert_eq!(interval(&index, 4.0), 1);
        assert_eq!(interval(&index, 9.0), 1);
        assert_eq!(interval(&[3.0], 7.0), 0);
    }

    #[test]
    fn grid_points_are_exact() {
        let table = sample();
        for (i, &x1) in table.index_1.iter().enumerate() {
            for (j, &x2) in table.index_2.iter().enumerate() {
                assert_eq!(table.lookup(x1, x2), table.values[i][j], "at ({x1}, {x2})");
            }
        }
    }

    // Weights (1-t)(1-u), (1-t)u, t(1-u), tu on the four corners of a cell
    #[test]
    fn first_and_last_intervals() {
        let table = sample();

        // x1 in [1, 2] at t = 0.25, x2 in [10, 20] at u = 0.25
        // 0.5625*1 + 0.1875*2 + 0.1875*3 + 0.0625*5
        close(table.lookup(1.25, 12.5), 1.8125);

        // x1 in [2, 4] at t = 0.75, x2 in [40, 80] at u = 0.25
        // 0.1875*9 + 0.0625*15 + 0.5625*18 + 0.1875*30
        close(table.lookup(3.5, 50.0), 18.375);

        // x1 in [1, 2] at t = 0.25, x2 in [40, 80] at u = 0.25
        // 0.5625*4 + 0.1875*7 + 0.1875*9 + 0.0625*15
        close(table.lookup(1.25, 50.0), 6.1875);

        // x1 in [2, 4] at t = 0.75, x2 in [10, 20] at u = 0.25
        // 0.1875*3 + 0.0625*5 + 0.5625*6 + 0.1875*11
        close(table.lookup(3.5, 12.5), 6.3125);
    }

    #[test]
    fn extrapolation_past_each_end() {
        let table = sample();

        // below index_1: at x2 = 15 the edge line runs 1.5 at x1 = 1, 4 at x1 = 2
        close(table.lookup(0.0, 15.0), -1.0);

        // above index_1: 4 at x1 = 2, 8.5 at x1 = 4
        close(table.lookup(6.0, 15.0), 13.0);

        // below index_2: at x1 = 1.5 the edge line runs 2 at x2 = 10, 3.5 at x2 = 20
        close(table.lookup(1.5, 5.0), 1.25);

        // above index_2: at x1 = 3, 13.5 at x2 = 40, 22.5 at x2 = 80
        close(table.lookup(3.0, 120.0), 31.5);

        // below both: 0.5 at (1, 5) and 2 at (2, 5)
        close(table.lookup(0.0, 5.0), -1.0);
    }

    #[test]
    fn degenerate_axis() {
        let table = Table2::new(vec![1.0, 3.0], vec![0.5], vec![vec![2.0], vec![6.0]]).unwrap();
        close(table.lookup(2.0, 0.5), 4.0);
        close(table.lookup(2.0, 100.0), 4.0);
        close(table.lookup(5.0, -1.0), 10.0);
    }

    #[test]
    fn table2_rejects_bad_input() {
        let index_2 = vec![10.0, 20.0];
        let rows = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];

        assert!(Table2::new(vec![1.0, 1.0], index_2.clone(), rows()).is_err());
        assert!(Table2::new(vec![2.0, 1.0], index_2.clone(), rows()).is_err());
        assert!(Table2::new(vec![1.0, 2.0], vec![20.0, 10.0], rows()).is_err());
        assert!(Table2::new(vec![1.0, f64::NAN], index_2.clone(), rows()).is_err());
        assert!(Table2::new(vec![], vec![], vec![]).is_err());

        let ragged = vec![vec![1.0, 2.0], vec![3.0]];
        let error = Table2::new(vec![1.0, 2.0], index_2.clone(), ragged).unwrap_err();
        assert!(error.to_string().contains("row 1"), "{error}");

        let missing_row = vec![vec![1.0, 2.0]];
        assert!(Table2::new(vec![1.0, 2.0], index_2.clone(), missing_row).is_err());

        let with_nan = vec![vec![1.0, 2.0], vec![f64::NAN, 4.0]];
        let error = Table2::new(vec![1.0, 2.0], index_2.clone(), with_nan).unwrap_err();
        assert!(error.to_string().contains("values[1][0]"), "{error}");

        let with_infinity = vec![vec![1.0, f64::INFINITY], vec![3.0, 4.0]];
        assert!(Table2::new(vec![1.0, 2.0], index_2.clone(), with_infinity).is_err());

        assert!(Table2::new(vec![1.0, 2.0], index_2, rows()).is_ok());
    }

    #[test]
    fn table1_lookup_and_checks() {
        let table = Table1::new(vec![0.01, 0.1, 1.5], vec![2.0, 5.0, 12.0]).unwrap();
        assert_eq!(table.lookup(0.01), 2.0);
        assert_eq!(table.lookup(0.1), 5.0);
        assert_eq!(table.lookup(1.5), 12.0);
        close(table.lookup(0.055), 3.5);
        close(table.lookup(0.8), 8.5);
        close(table.lookup(0.0), 2.0 - 3.0 / 9.0);
        close(table.lookup(2.9), 19.0);
        close(Table1::new(vec![1.0], vec![4.0]).unwrap().lookup(7.0), 4.0);

        assert!(Table1::new(vec![0.1, 0.1], vec![1.0, 2.0]).is_err());
        assert!(Table1::new(vec![0.2, 0.1], vec![1.0, 2.0]).is_err());
        assert!(Table1::new(vec![0.1, 0.2], vec![1.0]).is_err());
        assert!(Table1::new(vec![0.1, 0.2], vec![1.0, f64::NAN]).is_err());
        assert!(Table1::new(vec![], vec![]).is_err());
    }
}
