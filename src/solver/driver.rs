// ---------------------------------------------------------------------------
// driver.rs  driver current from the sidecar's waveforms
// ---------------------------------------------------------------------------

use anyhow::{bail, ensure, Context, Result};

use super::monotone::Monotone;
use crate::kit::KitHeader;
use crate::measure::Edge;
use crate::sidecar::{WavePoints, WaveSet, FRACTIONS};

/// Two samples closer than this share of the swing are one sample
const SAME_PROGRESS: f64 = 1e-4;

/// Fraction points whose slopes fit the own capacitance: the middle of the edge, where the current is
/// large and the slope is well resolved
const FIT_FRACTIONS: (f64, f64) = (0.10, 0.80);

/// The time (s, from the input's threshold crossing) at which the input ramp of a waveform ends
pub fn ramp_end(wave: &WavePoints, slew: f64, header: &KitHeader) -> f64 {
    let full = header.ramp_full_swing(slew / header.time_unit_seconds) * header.time_unit_seconds;
    wave.start.time + full
}

// One table waveform as a curve of voltage in time up to its last fraction point, then an exponential
// tail toward its final voltage. The final point is not followed: it stands at the final voltage at the
// time that the output enters the settle band, which would steepen the curve's end.
#[derive(Clone, Debug)]
struct Trajectory {
    load: f64,
    curve: Monotone,
    start: f64,
    last: (f64, f64),
    end: f64,
    tau: f64,
}

impl Trajectory {
    fn new(wave: &WavePoints, load: f64) -> Result<Trajectory> {
        let last = *wave.fractions.last().context("a waveform without fraction points")?;
        let mut points: Vec<(f64, f64)> = vec![(wave.start.time, wave.start.voltage)];
        points.extend(wave.fractions.iter().map(|p| (p.time, p.voltage)));
        for extreme in [wave.lowest, wave.highest] {
            if extreme.time > wave.start.time && extreme.time < last.time && !points.iter().any(|p| p.0 == extreme.time) {
                points.push((extreme.time, extreme.voltage));
            }
        }
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        let curve = Monotone::new(points.iter().map(|p| p.0).collect(), points.iter().map(|p| p.1).collect())?;
        let end = wave.settled.voltage;
        let slope = curve.at(last.time).1;
        let gap = end - last.voltage;
        let tau = if slope * gap > 0.0 {
            gap / slope
        } else {
            let before = wave.fractions[wave.fractions.len() - 2];
            (last.time - before.time) / ((end - before.voltage) / gap).ln()
        };
        ensure!(tau.is_finite() && tau > 0.0, "the waveform's tail after its last fraction point has no time constant");
        Ok(Trajectory { load, curve, start: wave.start.voltage, last: (last.time, last.voltage), end, tau })
    }

    // Voltage and its slope; the output rests at its start voltage before the first point
    fn at(&self, t: f64) -> (f64, f64) {
        if t <= self.curve.first().0 {
            (self.start, 0.0)
        } else if t <= self.last.0 {
            self.curve.at(t)
        } else {
            let decay = (-(t - self.last.0) / self.tau).exp();
            let gap = (self.end - self.last.1) * decay;
            (self.end - gap, gap / self.tau)
        }
    }
}

/// The own output capacitance of one arc's output edge: the value that puts the currents of every pair
/// of loads after the input ramp on one curve of current against voltage, in the least-squares sense over
/// every slew. Where the current depends on the voltage alone, an output with load C_j takes a time in
/// proportion to C_j + C_o between two fraction points, so for loads j and k Δt_j (C_k + C_o) = Δt_k (C_j +
/// C_o), taken relative to the heavier load. A three-state output's index holds its own pin capacitance,
/// so its fit gives its output capacitance less that pin capacitance.
pub fn fit_own_capacitance(set: &WaveSet, header: &KitHeader) -> Result<f64> {
    let (mut sum_ab, mut sum_aa, mut count) = (0.0, 0.0, 0usize);
    let used: Vec<usize> = (0..FRACTIONS.len()).filter(|&m| FRACTIONS[m] >= FIT_FRACTIONS.0 && FRACTIONS[m] <= FIT_FRACTIONS.1).collect();
    for (i, row) in set.waves.iter().enumerate() {
        // the time from each fraction point to the next, where both stand after the input ramp, by load
        let spans: Vec<Vec<Option<f64>>> = row
            .iter()
            .map(|wave| {
                let end = ramp_end(wave, set.slews[i], header);
                used.windows(2).map(|m| {
                    let (a, b) = (wave.fractions[m[0]], wave.fractions[m[1]]);
                    (a.time > end && b.time > a.time).then_some(b.time - a.time)
                }).collect()
            })
            .collect();
        for j in 0..row.len() {
            for k in j + 1..row.len() {
                for m in 0..used.len() - 1 {
                    let (Some(tj), Some(tk)) = (spans[j][m], spans[k][m]) else { continue };
                    let (cj, ck) = (set.loads[j], set.loads[k]);
                    let a = (tj - tk) / (tk * ck);
                    let b = cj / ck - tj / tk;
                    sum_ab += a * b;
                    sum_aa += a * a;
                    count += 1;
                }
            }
        }
    }
    ensure!(count > 0 && sum_aa > 0.0, "the {} waveforms hold no two loads with fraction points after the input ramp, so no own capacitance can be fitted", set.edge);
    let own = sum_ab / sum_aa;
    ensure!(own.is_finite(), "the fitted own capacitance is not finite");
    Ok(own)
}

/// The current that the cell pushes into its output, from one arc edge's waveforms at one table slew
#[derive(Clone, Debug)]
pub struct Driver {
    pub edge: Edge,
    pub slew: f64,
    own: f64,
    paths: Vec<Trajectory>,
    statics: Monotone,
    pub start: f64,
    pub end: f64,
    /// start and end of the input ramp, from the input's threshold crossing
    pub begin: f64,
    pub ramp_end: f64,
    /// time of the lightest load from 10% to 90% of its edge
    pub fastest: f64,
}

/// Driver current at one time against the output voltage
pub struct Slice<'a> {
    driver: &'a Driver,
    progress: Vec<f64>,
    current: Vec<f64>,
    curve: Option<Monotone>,
}

impl Driver {
    /// The driver at table slew `i` of `set`, with the fitted own capacitance `own` (F). The current
    /// past the end of the tables follows the static curve of the heaviest load at the fastest slew,
    /// after its input ramp.
    pub fn new(set: &WaveSet, i: usize, own: f64, header: &KitHeader) -> Result<Driver> {
        ensure!(i < set.slews.len(), "slew {i} of {}", set.slews.len());
        let row = &set.waves[i];
        ensure!(!row.is_empty(), "no loads");
        let paths: Vec<Trajectory> = row.iter().zip(&set.loads).map(|(w, &c)| Trajectory::new(w, c)).collect::<Result<_>>()?;
        let start = row.iter().map(|w| w.start.voltage).sum::<f64>() / row.len() as f64;
        let end = row.iter().map(|w| w.settled.voltage).sum::<f64>() / row.len() as f64;
        ensure!((end - start).abs() > 0.0 && (end > start) == (set.edge == Edge::Rise), "the {} waveforms run from {start} V to {end} V", set.edge);
        let begin = row.iter().map(|w| w.start.time).fold(f64::INFINITY, f64::min);
        let ramp = ramp_end(&row[0], set.slews[i], header);
        let light = &row[0];
        let fastest = light.fractions[FRACTIONS.iter().position(|&f| f == 0.90).context("no 90% point")?].time - light.fractions[FRACTIONS.iter().position(|&f| f == 0.10).context("no 10% point")?].time;

        // Static curve of the heaviest load at the fastest slew, in progress from start to final voltage
        let heavy = set.waves[0].last().unwrap();
        let heavy_path = Trajectory::new(heavy, *set.loads.last().unwrap())?;
        let heavy_end = ramp_end(heavy, set.slews[0], header);
        let progress = |v: f64| (v - start) / (end - start);
        let (mut xs, mut ys): (Vec<f64>, Vec<f64>) = (Vec::new(), Vec::new());
        for (t, v, slope) in heavy_path.curve.knots() {
            if t < heavy_end {
                continue;
            }
            let p = progress(v);
            if xs.last().map_or(true, |&last| p > last + SAME_PROGRESS) && p < 1.0 - SAME_PROGRESS {
                xs.push(p);
                ys.push((heavy_path.load + own) * slope);
            }
        }
        xs.push(1.0);
        ys.push(0.0);
        if xs.len() < 2 {
            bail!("the heaviest {} waveform at the fastest slew holds no point after its input ramp", set.edge);
        }
        let statics = Monotone::new(xs, ys)?;
        Ok(Driver { edge: set.edge, slew: set.slews[i], own, paths, statics, start, end, begin, ramp_end: ramp, fastest })
    }

    fn progress(&self, v: f64) -> f64 {
        (v - self.start) / (self.end - self.start)
    }

    fn static_current(&self, p: f64) -> f64 {
        let first = self.statics.first();
        if p <= first.0 {
            first.1
        } else {
            self.statics.at(p).0
        }
    }

    /// The samples at time `t` across loads, in load order, kept while their progress runs one way:
    /// where two trajectories meet, the heavier one that breaks the order is dropped, so the current
    /// stays single-valued in voltage
    pub fn slice(&self, t: f64) -> Slice<'_> {
        let samples: Vec<(f64, f64)> = self
            .paths
            .iter()
            .map(|path| {
                let (v, slope) = path.at(t);
                (self.progress(v), (path.load + self.own) * slope)
            })
            .collect();
        let forward = samples[0].0 >= samples[samples.len() - 1].0;
        let mut kept = vec![samples[0]];
        for &(p, i) in &samples[1..] {
            let last = kept.last().unwrap().0;
            if (forward && p < last - SAME_PROGRESS) || (!forward && p > last + SAME_PROGRESS) {
                kept.push((p, i));
            }
        }
        kept.sort_by(|a, b| a.0.total_cmp(&b.0));
        let (progress, current): (Vec<f64>, Vec<f64>) = kept.into_iter().unzip();
        // The kept samples are finite and at least SAME_PROGRESS apart, so their curve always builds
        let curve = (progress.len() >= 2).then(|| Monotone::new(progress.clone(), current.clone()).expect("samples in strictly increasing progress"));
        Slice { driver: self, progress, current, curve }
    }
}

impl Slice<'_> {
    /// The current into the output at voltage `v`: interpolated between the samples; behind the slowest
    /// sample along the static curve, shifted to meet it; ahead of the fastest sample straight to zero at
    /// the final voltage, and past it along the static curve's slope there
    pub fn current(&self, v: f64) -> f64 {
        let d = self.driver;
        let p = d.progress(v);
        let n = self.progress.len();
        let (low, high) = (self.progress[0], self.progress[n - 1]);
        if p < low {
            return self.current[0] + d.static_current(p) - d.static_current(low);
        }
        if p > high {
            let top = self.current[n - 1];
            let slope = d.statics.at(1.0).1;
            if high >= 1.0 {
                return top + slope * (p - high);
            }
            if p <= 1.0 {
                return top * (1.0 - p) / (1.0 - high);
            }
            return slope * (p - 1.0);
        }
        match &self.curve {
            Some(curve) => curve.at(p).0,
            None => self.current[0],
        }
    }
}
