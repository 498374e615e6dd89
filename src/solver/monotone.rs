// ---------------------------------------------------------------------------
// monotone.rs  shape-preserving cubic interpolation (Fritsch-Butland)
// ---------------------------------------------------------------------------

use anyhow::{ensure, Result};

/// A piecewise cubic Hermite curve through points with strictly increasing x. Its slope at each knot is
/// the weighted harmonic mean of the neighbouring secants, or zero at a local extreme, so the curve
/// never leaves the range of two neighbouring points.
#[derive(Clone, Debug, PartialEq)]
pub struct Monotone {
    x: Vec<f64>,
    y: Vec<f64>,
    slope: Vec<f64>,
}

fn end_slope(h0: f64, h1: f64, s0: f64, s1: f64) -> f64 {
    let d = ((2.0 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
    if d.signum() != s0.signum() || s0 == 0.0 {
        0.0
    } else if s0.signum() != s1.signum() && d.abs() > 3.0 * s0.abs() {
        3.0 * s0
    } else {
        d
    }
}

impl Monotone {
    pub fn new(x: Vec<f64>, y: Vec<f64>) -> Result<Self> {
        ensure!(x.len() == y.len(), "{} abscissae but {} values", x.len(), y.len());
        ensure!(x.len() >= 2, "{} points; a curve needs two", x.len());
        ensure!(x.iter().chain(&y).all(|v| v.is_finite()), "a point is not finite");
        for k in 1..x.len() {
            ensure!(x[k] > x[k - 1], "abscissa {} ({:e}) does not follow {:e}", k, x[k], x[k - 1]);
        }
        let n = x.len();
        let h: Vec<f64> = (1..n).map(|k| x[k] - x[k - 1]).collect();
        let secant: Vec<f64> = (1..n).map(|k| (y[k] - y[k - 1]) / h[k - 1]).collect();
        let mut slope = vec![0.0; n];
        if n == 2 {
            slope = vec![secant[0]; 2];
        } else {
            for k in 1..n - 1 {
                let (a, b) = (secant[k - 1], secant[k]);
                if a * b > 0.0 {
                    let w1 = 2.0 * h[k] + h[k - 1];
                    let w2 = h[k] + 2.0 * h[k - 1];
                    slope[k] = (w1 + w2) / (w1 / a + w2 / b);
                }
            }
            slope[0] = end_slope(h[0], h[1], secant[0], secant[1]);
            slope[n - 1] = end_slope(h[n - 2], h[n - 3], secant[n - 2], secant[n - 3]);
        }
        Ok(Monotone { x, y, slope })
    }

    pub fn first(&self) -> (f64, f64) {
        (self.x[0], self.y[0])
    }

    pub fn last(&self) -> (f64, f64) {
        let n = self.x.len() - 1;
        (self.x[n], self.y[n])
    }

    pub fn knots(&self) -> impl Iterator<Item = (f64, f64, f64)> + '_ {
        (0..self.x.len()).map(|k| (self.x[k], self.y[k], self.slope[k]))
    }

    /// Value and slope at x; outside the knots the curve goes on along the tangent of its end
    pub fn at(&self, x: f64) -> (f64, f64) {
        let n = self.x.len();
        if x <= self.x[0] {
            return (self.y[0] + self.slope[0] * (x - self.x[0]), self.slope[0]);
        }
        if x >= self.x[n - 1] {
            return (self.y[n - 1] + self.slope[n - 1] * (x - self.x[n - 1]), self.slope[n - 1]);
        }
        let k = self.x.partition_point(|&p| p <= x) - 1;
        let h = self.x[k + 1] - self.x[k];
        let t = (x - self.x[k]) / h;
        let (y0, y1, d0, d1) = (self.y[k], self.y[k + 1], self.slope[k] * h, self.slope[k + 1] * h);
        let (t2, t3) = (t * t, t * t * t);
        let value = (2.0 * t3 - 3.0 * t2 + 1.0) * y0 + (t3 - 2.0 * t2 + t) * d0 + (-2.0 * t3 + 3.0 * t2) * y1 + (t3 - t2) * d1;
        let slope = ((6.0 * t2 - 6.0 * t) * y0 + (3.0 * t2 - 4.0 * t + 1.0) * d0 + (-6.0 * t2 + 6.0 * t) * y1 + (3.0 * t2 - 2.0 * t) * d1) / h;
        (value, slope)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn passes_through_every_point_and_keeps_a_monotone_run() {
        let curve = Monotone::new(vec![0.0, 1.0, 1.5, 4.0], vec![0.0, 0.2, 1.8, 2.0]).unwrap();
        for (x, y, _) in curve.knots() {
            assert!((curve.at(x).0 - y).abs() < 1e-12);
        }
        let mut last = -1.0;
        for k in 0..=400 {
            let value = curve.at(4.0 * k as f64 / 400.0).0;
            assert!(value >= last - 1e-12, "falls at step {k}");
            assert!((0.0..=2.0).contains(&value));
            last = value;
        }
    }

    #[test]
    fn a_local_extreme_gets_a_flat_knot() {
        let curve = Monotone::new(vec![0.0, 1.0, 2.0], vec![0.0, 1.0, 0.5]).unwrap();
        assert_eq!(curve.at(1.0).1, 0.0);
        assert!(curve.at(0.5).0 <= 1.0 && curve.at(1.5).0 <= 1.0);
    }

    #[test]
    fn a_cubic_slope_matches_a_difference_quotient() {
        let curve = Monotone::new(vec![0.0, 0.3, 1.0, 2.0], vec![0.0, 0.5, 0.9, 1.0]).unwrap();
        let (x, d) = (0.62, 1e-7);
        let quotient = (curve.at(x + d).0 - curve.at(x - d).0) / (2.0 * d);
        assert!((curve.at(x).1 - quotient).abs() < 1e-6);
    }

    #[test]
    fn unordered_or_short_input_fails() {
        assert!(Monotone::new(vec![0.0, 0.0], vec![1.0, 2.0]).is_err());
        assert!(Monotone::new(vec![0.0], vec![1.0]).is_err());
        assert!(Monotone::new(vec![0.0, 1.0], vec![1.0, f64::NAN]).is_err());
        assert!(Monotone::new(vec![0.0, 1.0, 2.0], vec![1.0, 2.0]).is_err());
    }
}
