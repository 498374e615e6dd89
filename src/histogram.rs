// ---------------------------------------------------------------------------
// histogram.rs  error histograms on fixed signed edges
// ---------------------------------------------------------------------------

use crate::plot::Bars;
use anyhow::{bail, ensure, Result};

// ---- Relative error ---------------------------------------------------------

/// Floor of the relative error's denominator (s). An error is taken against the
/// larger of the reference's magnitude and 40 ps, because kit delays can lie
/// near or below zero.
pub const RELATIVE_FLOOR: f64 = 40e-12;

/// (value - reference) / max(|reference|, floor), as a share (0.01 = 1%)
pub fn relative_error(value: f64, reference: f64, floor: f64) -> Result<f64> {
    ensure!(
        value.is_finite() && reference.is_finite(),
        "relative error of {value:e} against {reference:e}: value and reference must be finite"
    );
    ensure!(
        floor.is_finite() && floor > 0.0,
        "relative error of {value:e} against {reference:e}: floor {floor:e} must be finite and positive"
    );
    Ok((value - reference) / reference.abs().max(floor))
}

/// The rule above as every report states it
pub const FLOOR_RULE: &str = "A relative error is taken against the larger of the reference's magnitude and 40 ps, where the specification's 2 ps floor equals its 5%";

/// Relative error in percent of two times in ps, on the 40 ps floor
pub fn percent(value_ps: f64, reference_ps: f64) -> Result<f64> {
    Ok(100.0 * relative_error(value_ps * 1e-12, reference_ps * 1e-12, RELATIVE_FLOOR)?)
}

// ---- Edges ------------------------------------------------------------------

/// The signed edges shared by every histogram, in the unit of the binned values
/// (percent, ps or mV): 0.5 wide from -10 to 10, then 15, 20, 30, 50 and 100 on
/// each side.
pub fn edges() -> Vec<f64> {
    const OUTER: [f64; 5] = [15.0, 20.0, 30.0, 50.0, 100.0];

    let mut edges: Vec<f64> = OUTER.iter().rev().map(|&edge| -edge).collect();
    edges.extend((-20..=20).map(|k| 0.5 * k as f64));
    edges.extend(OUTER);
    edges
}

fn check_edges(edges: &[f64]) -> Result<()> {
    ensure!(edges.len() >= 2, "histogram needs at least two edges, got {}", edges.len());
    for (k, edge) in edges.iter().enumerate() {
        ensure!(edge.is_finite(), "histogram edge {k} is not finite ({edge})");
    }
    for (k, pair) in edges.windows(2).enumerate() {
        ensure!(
            pair[0] < pair[1],
            "histogram edges are not strictly increasing: edge {k} is {} and edge {} is {}",
            pair[0],
            k + 1,
            pair[1]
        );
    }
    Ok(())
}

// ---- Histogram --------------------------------------------------------------

/// One value with the item that it belongs to (a table entry, a played point)
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub value: f64,
    pub item: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Histogram {
    pub edges: Vec<f64>,
    /// counts[k] holds the values in [edges[k], edges[k+1]). A value below the
    /// first edge lands in the first bin and one at or past the last edge in
    /// the last bin.
    pub counts: Vec<usize>,
    /// Values below the first edge and at or past the last, already counted in
    /// the first and last bin
    pub below: usize,
    pub beyond: usize,
    pub count: usize,
    /// Smallest signed value
    pub least: Sample,
    /// Largest signed value
    pub greatest: Sample,
    /// Largest magnitude with its sign kept, the first in input order on a tie
    pub worst: Sample,
    /// Median of the magnitudes
    pub median: f64,
    /// Mean of the signed values
    pub mean: f64,
    /// 90th percentile of the magnitudes, nearest rank
    pub p90: f64,
}

/// Bins the samples on the given edges
pub fn bin(edges: &[f64], samples: &[Sample]) -> Result<Histogram> {
    check_edges(edges)?;
    let Some(first) = samples.first() else {
        bail!("histogram has no samples to bin");
    };
    for (k, sample) in samples.iter().enumerate() {
        ensure!(
            sample.value.is_finite(),
            "histogram sample {k} ({}) is not finite ({})",
            sample.item,
            sample.value
        );
    }

    // Counts
    let last = edges.len() - 2;
    let mut counts = vec![0; edges.len() - 1];
    let (mut below, mut beyond) = (0, 0);
    for sample in samples {
        let value = sample.value;
        let k = if value < edges[0] {
            below += 1;
            0
        } else if value >= edges[last + 1] {
            beyond += 1;
            last
        } else {
            edges.partition_point(|&edge| edge <= value) - 1
        };
        counts[k] += 1;
    }

    // Extremes, keeping the first on a tie
    let (mut least, mut greatest, mut worst) = (first, first, first);
    for sample in &samples[1..] {
        if sample.value < least.value {
            least = sample;
        }
        if sample.value > greatest.value {
            greatest = sample;
        }
        if sample.value.abs() > worst.value.abs() {
            worst = sample;
        }
    }

    // Magnitude statistics
    let count = samples.len();
    let mut magnitudes: Vec<f64> = samples.iter().map(|sample| sample.value.abs()).collect();
    magnitudes.sort_by(f64::total_cmp);
    let median = if count % 2 == 1 {
        magnitudes[count / 2]
    } else {
        0.5 * (magnitudes[count / 2 - 1] + magnitudes[count / 2])
    };
    let rank = (9 * count).div_ceil(10);
    let p90 = magnitudes[rank - 1];
    let mean = samples.iter().map(|sample| sample.value).sum::<f64>() / count as f64;

    Ok(Histogram {
        edges: edges.to_vec(),
        counts,
        below,
        beyond,
        count,
        least: least.clone(),
        greatest: greatest.clone(),
        worst: worst.clone(),
        median,
        mean,
        p90,
    })
}

// ---- Drawing ----------------------------------------------------------------

/// Width of the finest bins, to which every bar's height is scaled
pub const FINE: f64 = 0.5;

/// Bins with the empty ones at either end dropped, so the plot spans the values
pub fn trimmed(histogram: &Histogram) -> (Vec<f64>, Vec<usize>) {
    let counts = &histogram.counts;
    let first = counts.iter().position(|c| *c > 0).unwrap_or(0);
    let last = counts.iter().rposition(|c| *c > 0).unwrap_or(counts.len() - 1);
    (histogram.edges[first..=last + 1].to_vec(), counts[first..=last].to_vec())
}

/// The bars of a histogram, trimmed, with heights per FINE of the unit and a short summary
pub fn bars(histogram: &Histogram, title: &str, run: &str, unit: &str) -> Bars {
    let (edges, counts) = trimmed(histogram);
    Bars {
        title: title.to_string(),
        run: run.to_string(),
        x_label: format!("error ({unit})"),
        y_label: format!("count per {FINE} {unit}"),
        edges,
        counts,
        per: FINE,
        summary: format!("count {}, median {:.2} {unit}, worst {:.2} {unit}", histogram.count, histogram.median, histogram.worst.value),
        notes: Vec::new(),
    }
}

// A percent sign sits against the number, other units after a space.
fn amount(value: f64, unit: &str) -> String {
    match unit {
        "" | "%" => format!("{value:.2}{unit}"),
        _ => format!("{value:.2} {unit}"),
    }
}

impl Histogram {
    /// One line of figures, e.g. "count 12, median 1.25%, mean -0.40%,
    /// p90 3.10%, worst -4.00% (ITEM)"
    pub fn line(&self, unit: &str) -> String {
        format!(
            "count {}, median {}, mean {}, p90 {}, worst {} ({})",
            self.count,
            amount(self.median, unit),
            amount(self.mean, unit),
            amount(self.p90, unit),
            amount(self.worst.value, unit),
            self.worst.item
        )
    }
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn samples(values: &[f64]) -> Vec<Sample> {
        values
            .iter()
            .enumerate()
            .map(|(k, &value)| Sample { value, item: format!("entry {k}") })
            .collect()
    }

    fn close(actual: f64, expected: f64) {
        assert!((actual - expected).abs() <= 1e-12 * expected.abs().max(1.0), "got {actual}, expected {expected}");
    }

    fn bin_of(histogram: &Histogram, value: f64) -> usize {
        let with = bin(&histogram.edges, &samples(&[value])).unwrap();
        with.counts.iter().position(|&n| n == 1).unwrap()
    }

    fn message(result: Result<Histogram>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn relative_error_uses_floor_below_it() {
        let value = relative_error(-3e-12, -2e-12, RELATIVE_FLOOR).unwrap();
        close(value, -1.0 / 40.0);
    }

    #[test]
    fn relative_error_uses_reference_above_floor() {
        close(relative_error(110e-12, 100e-12, RELATIVE_FLOOR).unwrap(), 0.1);
        close(relative_error(-90e-12, -100e-12, RELATIVE_FLOOR).unwrap(), 0.1);
        close(relative_error(-110e-12, -100e-12, RELATIVE_FLOOR).unwrap(), -0.1);
    }

    #[test]
    fn relative_error_rejects_non_finite_inputs() {
        assert!(relative_error(f64::NAN, 1e-10, RELATIVE_FLOOR).is_err());
        assert!(relative_error(1e-10, f64::INFINITY, RELATIVE_FLOOR).is_err());
        assert!(relative_error(1e-10, 1e-10, f64::NAN).is_err());
        let text = format!("{:#}", relative_error(1e-10, f64::NEG_INFINITY, RELATIVE_FLOOR).unwrap_err());
        assert!(text.contains("-inf"), "{text}");
    }

    #[test]
    fn relative_error_rejects_floor_not_positive() {
        let text = format!("{:#}", relative_error(1e-10, 1e-10, 0.0).unwrap_err());
        assert!(text.contains("floor 0e0"), "{text}");
        let text = format!("{:#}", relative_error(1e-10, 1e-10, -4e-11).unwrap_err());
        assert!(text.contains("floor -4e-11"), "{text}");
    }

    #[test]
    fn edges_are_fixed_and_increasing() {
        let edges = edges();
        assert_eq!(edges.first(), Some(&-100.0));
        assert_eq!(edges.last(), Some(&100.0));
        assert!(edges.contains(&0.0));
        assert_eq!(&edges[..6], &[-100.0, -50.0, -30.0, -20.0, -15.0, -10.0]);
        assert_eq!(&edges[edges.len() - 6..], &[10.0, 15.0, 20.0, 30.0, 50.0, 100.0]);
        assert_eq!(edges.len(), 51);

        let start = edges.iter().position(|&edge| edge == -10.0).unwrap();
        let end = edges.iter().position(|&edge| edge == 10.0).unwrap();
        assert_eq!(end - start, 40);
        for pair in edges[start..=end].windows(2) {
            assert_eq!(pair[1] - pair[0], 0.5);
        }
        assert!(edges.windows(2).all(|pair| pair[0] < pair[1]));
    }

    #[test]
    fn least_and_greatest_in_both_orders() {
        for values in [[3.0, -7.5], [-7.5, 3.0]] {
            let histogram = bin(&edges(), &samples(&values)).unwrap();
            assert_eq!(histogram.least.value, -7.5);
            assert_eq!(histogram.greatest.value, 3.0);
        }
    }

    #[test]
    fn worst_keeps_sign_and_item_in_both_orders() {
        let forward = bin(&edges(), &samples(&[3.0, -7.5])).unwrap();
        assert_eq!(forward.worst, Sample { value: -7.5, item: "entry 1".into() });
        let backward = bin(&edges(), &samples(&[-7.5, 3.0])).unwrap();
        assert_eq!(backward.worst, Sample { value: -7.5, item: "entry 0".into() });
    }

    #[test]
    fn worst_keeps_first_on_tie() {
        let histogram = bin(&edges(), &samples(&[1.0, 4.0, -4.0])).unwrap();
        assert_eq!(histogram.worst, Sample { value: 4.0, item: "entry 1".into() });
        let histogram = bin(&edges(), &samples(&[1.0, -4.0, 4.0])).unwrap();
        assert_eq!(histogram.worst, Sample { value: -4.0, item: "entry 1".into() });
    }

    #[test]
    fn values_past_the_ends_land_in_end_bins() {
        let histogram = bin(&edges(), &samples(&[100.001, 100.0, -100.001])).unwrap();
        let last = histogram.counts.len() - 1;
        assert_eq!(histogram.counts[last], 2);
        assert_eq!(histogram.beyond, 2);
        assert_eq!(histogram.counts[0], 1);
        assert_eq!(histogram.below, 1);

        let exactly_first = bin(&edges(), &samples(&[-100.0])).unwrap();
        assert_eq!((exactly_first.counts[0], exactly_first.below), (1, 0));
    }

    #[test]
    fn value_on_inner_edge_lands_in_bin_starting_there() {
        let histogram = bin(&edges(), &samples(&[0.0])).unwrap();
        let zero = histogram.edges.iter().position(|&edge| edge == 0.0).unwrap();
        assert_eq!(bin_of(&histogram, 0.0), zero);
        assert_eq!(bin_of(&histogram, 2.5), zero + 5);
        assert_eq!(bin_of(&histogram, -0.5), zero - 1);
        assert_eq!(bin_of(&histogram, 15.0), histogram.edges.iter().position(|&edge| edge == 15.0).unwrap());
        assert_eq!(bin_of(&histogram, 14.999), histogram.edges.iter().position(|&edge| edge == 10.0).unwrap());
    }

    // Magnitudes sorted: 0.5, 1, 2, 4, 8. Median 2, p90 rank ceil(4.5) = 5
    // gives 8, mean (-4 + 1 + 8 - 0.5 + 2) / 5 = 1.3.
    #[test]
    fn odd_count_figures_by_hand() {
        let histogram = bin(&edges(), &samples(&[-4.0, 1.0, 8.0, -0.5, 2.0])).unwrap();
        assert_eq!(histogram.count, 5);
        close(histogram.median, 2.0);
        close(histogram.p90, 8.0);
        close(histogram.mean, 1.3);
    }

    // Magnitudes sorted: 1, 3, 6, 10. Median (3 + 6) / 2 = 4.5, p90 rank
    // ceil(3.6) = 4 gives 10, mean (3 - 6 + 1 - 10) / 4 = -3.
    #[test]
    fn even_count_figures_by_hand() {
        let histogram = bin(&edges(), &samples(&[3.0, -6.0, 1.0, -10.0])).unwrap();
        assert_eq!(histogram.count, 4);
        close(histogram.median, 4.5);
        close(histogram.p90, 10.0);
        close(histogram.mean, -3.0);
    }

    // Ten values: rank ceil(9) = 9 must not round up to the tenth.
    #[test]
    fn p90_rank_on_ten_values() {
        let values: Vec<f64> = (1..=10).map(f64::from).collect();
        let histogram = bin(&edges(), &samples(&values)).unwrap();
        close(histogram.p90, 9.0);
        close(histogram.median, 5.5);
    }

    #[test]
    fn empty_samples_fail() {
        let text = message(bin(&edges(), &[]));
        assert!(text.contains("no samples"), "{text}");
    }

    #[test]
    fn nan_value_fails() {
        let text = message(bin(&edges(), &samples(&[1.0, f64::NAN])));
        assert!(text.contains("sample 1 (entry 1) is not finite (NaN)"), "{text}");
    }

    #[test]
    fn bad_edges_fail() {
        let one = samples(&[1.0]);
        let text = message(bin(&[0.0], &one));
        assert!(text.contains("at least two edges, got 1"), "{text}");
        let text = message(bin(&[0.0, 2.0, 2.0], &one));
        assert!(text.contains("not strictly increasing: edge 1 is 2 and edge 2 is 2"), "{text}");
        let text = message(bin(&[0.0, 3.0, 1.0], &one));
        assert!(text.contains("not strictly increasing: edge 1 is 3 and edge 2 is 1"), "{text}");
        let text = message(bin(&[0.0, f64::INFINITY], &one));
        assert!(text.contains("edge 1 is not finite (inf)"), "{text}");
    }

    #[test]
    fn counts_sum_to_count() {
        let values = [-250.0, -100.0, -12.0, -0.25, 0.0, 0.0, 0.5, 9.99, 10.0, 42.0, 99.99, 100.0, 300.0];
        let histogram = bin(&edges(), &samples(&values)).unwrap();
        assert_eq!(histogram.counts.len(), histogram.edges.len() - 1);
        assert_eq!(histogram.counts.iter().sum::<usize>(), histogram.count);
        assert_eq!(histogram.count, values.len());
    }

    #[test]
    fn line_prints_two_decimals() {
        let histogram = bin(&edges(), &samples(&[1.0, -4.0, 2.5])).unwrap();
        assert_eq!(
            histogram.line("%"),
            "count 3, median 2.50%, mean -0.17%, p90 4.00%, worst -4.00% (entry 1)"
        );
        assert_eq!(
            histogram.line("ps"),
            "count 3, median 2.50 ps, mean -0.17 ps, p90 4.00 ps, worst -4.00 ps (entry 1)"
        );
    }

    #[test]
    fn trimming_keeps_the_filled_span() {
        let samples: Vec<Sample> = [0.2, 0.3, 3.1].iter().map(|v| Sample { value: *v, item: String::new() }).collect();
        let h = bin(&edges(), &samples).unwrap();
        let (edges, counts) = trimmed(&h);
        assert_eq!(edges.first(), Some(&0.0));
        assert_eq!(edges.last(), Some(&3.5));
        assert_eq!(counts.iter().sum::<usize>(), 3);
        assert_eq!(counts.len() + 1, edges.len());
    }
}
