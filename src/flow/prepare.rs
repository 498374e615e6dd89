// ---------------------------------------------------------------------------
// prepare.rs  cell sessions, load index, grid points and decks
// ---------------------------------------------------------------------------

use crate::arcs::{Arc, Sense, TimingType};
use crate::config::{Config, Corner, Grid};
use crate::deck::{self, ArcDeck, DeckPoint, Supply, Transient};
use crate::grid::{self, SlewLine};
use crate::index::{self, CellIndex};
use crate::kit::KitHeader;
use crate::session::Session;
use crate::spice::Job;
use crate::model::{Measure, PointKind, PointSpec};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use super::*;

/// The deck points of a cell's points: one transient a window, each from the operating point with the
/// related pin at the start level of its window
pub fn deck_points(corner: &Corner, setup: &CellSetup, header: &KitHeader, points: &[PointSpec], light_load: f64) -> Result<Vec<DeckPoint>> {
    let vdd = corner.vdd;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut deck_points = Vec::new();
    for point in points {
        let arc = &setup.arcs[point.arc];
        let state = &arc.states[point.state];

        // The related pin's (start, end) in each window: up then down for both edges of an arc, to the
        // driver's off level for a disable, away from it for an enable, and held off while the holding
        // source moves the output up and then down for its charge
        let related: Vec<(bool, bool)> = match point.kind {
            PointKind::Edges => vec![(false, true), (true, false)],
            PointKind::Enable => vec![(disabling_level(arc)?, !disabling_level(arc)?)],
            PointKind::Disable | PointKind::Release => vec![(!disabling_level(arc)?, disabling_level(arc)?)],
            PointKind::Capacitance => vec![(disabling_level(arc)?, disabling_level(arc)?); 2],
        };
        ensure!(related.len() == transients(point.kind), "a {:?} point runs {} transients, not {}", point.kind, transients(point.kind), related.len());

        let mut runs = Vec::new();
        for (window, &(start, end)) in related.iter().enumerate() {
            let mut params = vec![("full".to_string(), deck::number(full_swing(header, point.slew)))];
            for pin in &setup.cell.inputs {
                let (lo, hi) = if *pin == arc.related_pin {
                    (level(start), level(end))
                } else {
                    let high = *state.levels.get(pin).with_context(|| format!("state lacks {}", pin))?;
                    (level(high), level(high))
                };
                params.push((format!("lo_{}", pin), deck::number(lo)));
                params.push((format!("hi_{}", pin), deck::number(hi)));
            }
            for output in &setup.cell.outputs {
                let own = output.name == arc.output;
                let load = match point.kind {
                    _ if !own => light_load,
                    PointKind::Capacitance => 0.0,
                    _ => point.load,
                };
                params.push((format!("cl_{}", output.name), deck::number(load)));
                if output.three_state.is_none() {
                    continue;
                }

                // Three-state pin: its level at the operating point, which the related pin's start level
                // sets for both edges of an arc, and the holding source
                let (initial, resistance, hold_lo, hold_hi) = match point.kind {
                    _ if !own => bail!("{}: a point of output {} would leave three-state output {} unset", setup.cell.name, arc.output, output.name),
                    PointKind::Edges => (level(start != (arc.sense == Sense::NegativeUnate)), 1e12, 0.0, 0.0),
                    PointKind::Enable => (level(!state.driven.context("enable state without a driven level")?), 1e12, 0.0, 0.0),
                    PointKind::Disable => (0.5 * vdd, 1e-3, 0.5 * vdd, 0.5 * vdd),
                    // driven at its rail until the related pin turns the driver off, then left to its load
                    PointKind::Release => (level(state.driven.context("release state without a driven level")?), 1e12, 0.0, 0.0),
                    PointKind::Capacitance => {
                        let rising = window == 0;
                        (level(!rising), 1e-3, level(!rising), level(rising))
                    }
                };
                params.push((format!("ic_{}", output.name), deck::number(initial)));
                params.push((format!("rhold_{}", output.name), deck::number(resistance)));
                params.push((format!("hlo_{}", output.name), deck::number(hold_lo)));
                params.push((format!("hhi_{}", output.name), deck::number(hold_hi)));
            }
            runs.push(Transient { params, stop: deck::number(stop_time(header, point)), file: point_file(point.id, window) });
        }

        let mut vectors = vec![
            format!("v({})", arc.related_pin),
            format!("v({})", arc.output),
            "i(vsup_VPWR)".into(),
            format!("i(vpin_{})", arc.related_pin),
        ];
        if matches!(point.kind, PointKind::Disable | PointKind::Capacitance) {
            vectors.push(format!("i(vhold_{})", arc.output));
        }
        deck_points.push(DeckPoint { id: point.id, step: deck::number(point.step), vectors, transients: runs });
    }
    Ok(deck_points)
}

/// The context of a deck of a cell's points: the circuit that circuit.sp draws, and the points
pub fn deck_context(settings: &Settings, corner: &Corner, config: &Config, setup: &CellSetup, label: &str, points: Vec<DeckPoint>, session: bool) -> ArcDeck {
    let supplies = config
        .cells
        .supplies
        .iter()
        .map(|(pin, level)| Supply { pin: pin.clone(), level: if level == "vdd" { "{vdd}".into() } else { "0".into() } })
        .collect();
    ArcDeck {
        cell: setup.cell.name.clone(),
        corner: corner.name.clone(),
        job: label.to_string(),
        models: settings
            .pdk_root
            .join("sky130A/libs.tech/combined/sky130.lib.spice")
            .to_string_lossy()
            .into_owned(),
        section: corner.process.clone(),
        netlist: "cell.spice".into(),
        temp: corner.temp,
        vdd: corner.vdd,
        t0: deck::number(T0),
        inputs: setup.cell.inputs.clone(),
        outputs: setup.cell.outputs.iter().map(|o| o.name.clone()).collect(),
        three_state: setup.cell.outputs.iter().filter(|o| o.three_state.is_some()).map(|o| o.name.clone()).collect(),
        supplies,
        ports: setup.ports.clone(),
        points,
        session,
    }
}

pub(super) fn arc_deck(settings: &Settings, corner: &Corner, config: &Config, setup: &CellSetup, label: &str, points: Vec<DeckPoint>, session: bool) -> Result<String> {
    let context = deck_context(settings, corner, config, setup, label, points, session);
    deck::render(&settings.root.join("decks"), "arc.sp", &context)
}

#[allow(clippy::too_many_arguments)]
pub fn render_job(
    settings: &Settings,
    corner: &Corner,
    config: &Config,
    setup: &CellSetup,
    header: &KitHeader,
    label: &str,
    points: &[PointSpec],
    light_load: f64,
) -> Result<Job> {
    let deck_points = deck_points(corner, setup, header, points, light_load)?;
    let text = arc_deck(settings, corner, config, setup, label, deck_points, false)?;
    Ok(Job {
        dir: setup.dir.join(label),
        label: format!("{} {}", setup.cell.short_name(), label),
        deck: text,
        netlist: setup.netlist.clone(),
        points: points.iter().map(|p| p.id).collect(),
    })
}

/// What a cell's session settles before its grid jobs run
pub(super) struct Prepared {
    pub(super) search: LoadSearch,
    /// load index of each output
    pub(super) loads: BTreeMap<String, NetLoads>,
    /// (rise, fall) capacitance of each three-state output with its driver off
    pub(super) own: BTreeMap<String, (f64, f64)>,
    /// every grid point of every side state
    pub(super) points: Vec<PointSpec>,
    pub(super) times: SessionTimes,
}

// Search and capacitance points are numbered apart from the grid points
pub(super) const SEARCH_IDS: usize = 1_000_000;
pub(super) const CAPACITANCE_IDS: usize = 2_000_000;

/// External loads that the deck applies and the table index, which differ for a three-state output
pub(super) struct NetLoads {
    pub(super) external: Vec<f64>,
    pub(super) index: Vec<f64>,
}

// Folder of a cell's session
pub(super) const SESSION: &str = "session";

pub(super) fn edge_key(arc: &Arc, state: usize, edge: &str) -> String {
    format!("{}/{}/{}", arc.key(), arc.states[state].label(), edge)
}

pub(super) fn all_states(setup: &CellSetup) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    for (a, arc) in setup.arcs.iter().enumerate() {
        for s in 0..arc.states.len() {
            out.push((a, s));
        }
    }
    out
}

/// The session point that measures a three-state output's own capacitance with the driver off: its
/// disable arc's related pin held at the off level while a source behind 1 mOhm moves the pin up and then
/// down at the capacitance slew, with no load
pub fn capacitance_point(arcs: &[Arc], output: &str, header: &KitHeader, grid: &Grid) -> Result<PointSpec> {
    let a = arcs
        .iter()
        .position(|arc| arc.output == output && arc.timing_type == TimingType::ThreeStateDisable)
        .with_context(|| format!("three-state output {} has no disable arc", output))?;
    let capacitance_slew = grid.capacitance_slew()?;
    let full = full_swing(header, capacitance_slew);
    let (hold, step) = hold_and_step(full, &[capacitance_slew], grid)?;
    Ok(PointSpec { kind: PointKind::Capacitance, id: CAPACITANCE_IDS + a, arc: a, state: 0, slew: capacitance_slew, load: 0.0, hold, step, entry: None })
}

/// The session of one cell: max_capacitance of each output, its load index and the grid's points
pub(super) fn prepare_cell(settings: &Settings, config: &Config, corner: &Corner, header: &KitHeader, setup: &CellSetup, slews: &[f64], committed: Option<&CellIndex>) -> Result<Prepared> {
    let grid = &config.grid;
    let deck = arc_deck(settings, corner, config, setup, SESSION, Vec::new(), true)?;
    let mut session = Session::start(&setup.dir.join(SESSION), &deck, &setup.netlist)?;
    let search = search_loads(&mut session, settings, config, corner, header, setup)?;

    // A three-state output's own capacitance, driver off, at the capacitance slew
    let mut own = BTreeMap::new();
    for output in setup.cell.outputs.iter().filter(|o| o.three_state.is_some()) {
        let point = capacitance_point(&setup.arcs, &output.name, header, grid)?;
        let measured = session_points(&mut session, settings, corner, setup, header, grid, std::slice::from_ref(&point))?;
        match measured_or_fail(std::slice::from_ref(&point), measured, setup, "output capacitance")?.pop() {
            Some(Measure::Capacitance { rise, fall }) => {
                own.insert(output.name.clone(), (rise, fall));
            }
            other => bail!("output capacitance of {} gave {:?}", output.name, other),
        }
    }

    // Load index of each output; a three-state output's is the external load plus its own capacitance.
    // A committed index is simulated as it stands, once its last load agrees with this run's search.
    let first = grid.load_first_pf * 1e-12;
    let mut loads = BTreeMap::new();
    for output in &search.outputs {
        let own_mean = own.get(&output.name).map(|(rise, fall)| 0.5 * (rise + fall));
        let net = match committed {
            Some(entry) => {
                let index = entry.loads(&output.name)?;
                let external: Vec<f64> = index.iter().map(|c| c - own_mean.unwrap_or(0.0)).collect();
                ensure!(
                    external[0] > 0.0,
                    "{} {}: the committed index starts at {:.5} pF, below the output's own {:.5} pF",
                    setup.cell.name,
                    output.name,
                    index[0] * 1e12,
                    own_mean.unwrap_or(0.0) * 1e12
                );
                index::check_last_load(&setup.cell.name, &output.name, external[external.len() - 1], output.load, grid.index_load_tolerance)?;
                NetLoads { external, index }
            }
            None => {
                let external = grid::geometric(first, output.load, grid.load_points)?;
                let index = match own_mean {
                    Some(own_mean) => grid::three_state_index(first, output.load, grid.load_points, own_mean)?.index,
                    None => external.clone(),
                };
                NetLoads { external, index }
            }
        };
        loads.insert(output.name.clone(), net);
    }
    let points = grid_points(setup, header, grid, &search, slews, &loads)?;

    let times = SessionTimes { load: session.load_seconds, points: session.point_seconds };
    session.finish()?;
    Ok(Prepared { search, loads, own, points, times })
}

/// Grid points of a cell with every side state on the full grid, as `grid_points` lists them: each state
/// runs the slews times its output's loads, and a disable state the slews at one load and its release
/// points the slews times its output's loads
pub(super) fn full_grid_points(setup: &CellSetup, slews: usize, committed: Option<&CellIndex>, grid: &Grid) -> Result<usize> {
    let mut count = 0;
    for arc in &setup.arcs {
        let loads = match committed {
            Some(entry) => entry.loads(&arc.output)?.len(),
            None => grid.load_points,
        };
        count += arc.states.len() * slews * match arc.timing_type {
            TimingType::ThreeStateDisable => 1 + loads,
            _ => loads,
        };
    }
    Ok(count)
}

// Probe lines (fast, slow) of output slew and of delay for one arc and state; an enable or disable
// arc borrows those of its output's combinational arcs
#[allow(clippy::type_complexity)]
pub(super) fn probe_lines(setup: &CellSetup, search: &LoadSearch, a: usize, s: usize) -> Result<(Vec<(SlewLine, SlewLine)>, Vec<(SlewLine, SlewLine)>)> {
    let arc = &setup.arcs[a];
    let mut keys = Vec::new();
    if arc.timing_type == TimingType::Combinational {
        keys.push(edge_key(arc, s, "rise"));
        keys.push(edge_key(arc, s, "fall"));
    } else {
        for (b, other) in setup.arcs.iter().enumerate() {
            if other.output == arc.output && other.timing_type == TimingType::Combinational {
                for t in 0..other.states.len() {
                    keys.push(edge_key(&setup.arcs[b], t, "rise"));
                    keys.push(edge_key(&setup.arcs[b], t, "fall"));
                }
            }
        }
    }
    let lines = |set: &Vec<(String, SlewLine)>, key: &String| set.iter().find(|(n, _)| n == key).map(|(_, l)| *l);
    let pair = |fast_set, slow_set| {
        keys.iter()
            .map(|key| match (lines(fast_set, key), lines(slow_set, key)) {
                (Some(fast), Some(slow)) => Ok((fast, slow)),
                _ => Err(anyhow::anyhow!("no probe line for {}", key)),
            })
            .collect::<Result<Vec<(SlewLine, SlewLine)>>>()
    };
    if keys.is_empty() {
        bail!("arc {} has no combinational arc of its output to take probe lines from", arc.key());
    }
    Ok((pair(&search.fast_probe, &search.slow_probe)?, pair(&search.fast_delay, &search.slow_delay)?))
}

pub(super) fn grid_points(setup: &CellSetup, header: &KitHeader, grid: &Grid, search: &LoadSearch, slews: &[f64], output_loads: &BTreeMap<String, NetLoads>) -> Result<Vec<PointSpec>> {
    let mut points = Vec::new();
    let (first, last) = (slews[0], slews[slews.len() - 1]);
    let light = grid.load_first_pf * 1e-12;
    for (a, s) in all_states(setup) {
        let arc = &setup.arcs[a];
        let loads = &output_loads.get(&arc.output).with_context(|| format!("no load index for {}", arc.output))?.external;
        let (slew_pairs, delay_pairs) = probe_lines(setup, search, a, s)?;

        // A disable point's output is held, so it has one load; the related pin's receiver capacitance on
        // a disable edge comes from release points at every load, whose output its load alone holds
        let kinds = match arc.timing_type {
            TimingType::Combinational => vec![(PointKind::Edges, loads.clone())],
            TimingType::ThreeStateEnable => vec![(PointKind::Enable, loads.clone())],
            TimingType::ThreeStateDisable => vec![(PointKind::Disable, vec![light]), (PointKind::Release, loads.clone())],
        };
        for (kind, loads) in kinds {
        for (i, slew) in slews.iter().enumerate() {
            for (j, load) in loads.iter().enumerate() {
                let floor = grid.expected_slew_floor_ps * 1e-12;
                let expected: Vec<f64> = slew_pairs.iter().map(|(fast, slow)| grid::expected_slew(fast, slow, first, last, *slew, *load, floor)).collect();
                let delay = delay_pairs.iter().map(|(fast, slow)| grid::expected_slew(fast, slow, first, last, *slew, *load, 0.0)).fold(0.0, f64::max);
                let full = full_swing(header, *slew);

                // A two-stage output (fa_2's SUM) starts its edge a delay after the input, so the hold covers it
                let (hold, step) = hold_and_step(full, &expected, grid)?;
                let hold = hold + delay;
                points.push(PointSpec { kind, id: points.len(), arc: a, state: s, slew: *slew, load: *load, hold, step, entry: Some((i, j)) });
            }
        }
        }
    }
    Ok(points)
}

/// Hold and maximum step of a point from its input ramp and the output slews expected for its edges
pub fn hold_and_step(full: f64, expected: &[f64], grid: &Grid) -> Result<(f64, f64)> {
    if expected.is_empty() || expected.iter().any(|e| !(*e > 0.0)) {
        bail!("expected output slews must be positive, got {:?}", expected);
    }
    let longest = expected.iter().cloned().fold(0.0, f64::max);
    let shortest = expected.iter().cloned().fold(f64::INFINITY, f64::min);
    let hold = full + grid.settle_slews * longest + grid.hold_margin_ps * 1e-12;
    let step = (shortest / grid.steps_per_slew).clamp(grid.step_min_ps * 1e-12, grid.step_max_ps * 1e-12);
    Ok((hold, step))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> Grid {
        Config::load(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap().grid
    }

    #[test]
    fn hold_and_step_follow_the_longest_and_shortest_edges() {
        let mut grid = grid();
        (grid.settle_slews, grid.hold_margin_ps, grid.steps_per_slew, grid.step_min_ps, grid.step_max_ps) = (6.0, 30.0, 20.0, 0.1, 50.0);
        let (hold, step) = hold_and_step(1e-10, &[2e-11, 8e-11], &grid).unwrap();
        assert!((hold - (1e-10 + 4.8e-10 + 3e-11)).abs() < 1e-18);
        assert!((step - 1e-12).abs() < 1e-24);
        let (hold_swapped, step_swapped) = hold_and_step(1e-10, &[8e-11, 2e-11], &grid).unwrap();
        assert_eq!((hold, step), (hold_swapped, step_swapped));
        // clamped at both ends
        assert_eq!(hold_and_step(1e-10, &[1e-15], &grid).unwrap().1, 1e-13);
        assert_eq!(hold_and_step(1e-10, &[1e-8], &grid).unwrap().1, 5e-11);
        assert!(hold_and_step(1e-10, &[], &grid).is_err());
        assert!(hold_and_step(1e-10, &[2e-11, 0.0], &grid).is_err());
    }

    #[test]
    fn three_state_points_set_the_pin_and_the_holding_source() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(root).unwrap();
        let corner = config.corner("tt_025C_1v80").unwrap();
        let header = crate::kit::read_header(&root.join("tests/cases/kit/header.lib")).unwrap();
        let cell = config.cells.cell("ebufn_4").unwrap().clone();
        let arcs = arcs::enumerate(&cell).unwrap();
        let find = |t: TimingType| arcs.iter().position(|a| a.timing_type == t).unwrap();
        let (comb, enable, disable) = (find(TimingType::Combinational), find(TimingType::ThreeStateEnable), find(TimingType::ThreeStateDisable));
        let a_high = |a: usize| arcs[a].states.iter().position(|s| s.levels["A"]).unwrap();
        let setup = CellSetup { cell, arcs: arcs.clone(), netlist: String::new(), ports: Vec::new(), dir: PathBuf::new() };
        let point = |kind, id, arc, state| PointSpec { kind, id, arc, state, slew: 1e-10, load: 2e-15, hold: 1e-9, step: 1e-12, entry: None };
        let points = [
            point(PointKind::Edges, 0, comb, 0),
            point(PointKind::Enable, 1, enable, a_high(enable)),
            point(PointKind::Disable, 2, disable, a_high(disable)),
            point(PointKind::Capacitance, 3, disable, 0),
        ];
        let decks = deck_points(corner, &setup, &header, &points, 5e-16).unwrap();
        let param = |k: usize, w: usize, name: &str| -> f64 {
            decks[k].transients[w].params.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no {} in window {}", name, w)).1.parse().unwrap()
        };
        let counts: Vec<usize> = decks.iter().map(|d| d.transients.len()).collect();
        assert_eq!(counts, vec![2, 1, 1, 2], "both edges and the capacitance in two transients, enable and disable in one");

        // A to Z with TE_B low: Z starts low with A and is not held, then high with A in its own transient
        assert_eq!((param(0, 0, "lo_A"), param(0, 0, "hi_A"), param(0, 0, "lo_TE_B"), param(0, 0, "hi_TE_B")), (0.0, 1.8, 0.0, 0.0));
        assert_eq!((param(0, 0, "ic_Z"), param(0, 0, "rhold_Z"), param(0, 0, "cl_Z")), (0.0, 1e12, 2e-15));
        assert_eq!((param(0, 1, "lo_A"), param(0, 1, "hi_A"), param(0, 1, "lo_TE_B"), param(0, 1, "hi_TE_B")), (1.8, 0.0, 0.0, 0.0));
        assert_eq!((param(0, 1, "ic_Z"), param(0, 1, "rhold_Z"), param(0, 1, "cl_Z")), (1.8, 1e12, 2e-15));

        // enable: TE_B falls first, and Z starts at the rail opposite to A's
        assert_eq!((param(1, 0, "lo_TE_B"), param(1, 0, "hi_TE_B"), param(1, 0, "lo_A")), (1.8, 0.0, 1.8));
        assert_eq!((param(1, 0, "ic_Z"), param(1, 0, "rhold_Z")), (0.0, 1e12));

        // disable: TE_B rises first, and Z is held at mid-supply through 1 mOhm
        assert_eq!((param(2, 0, "lo_TE_B"), param(2, 0, "hi_TE_B")), (0.0, 1.8));
        assert_eq!((param(2, 0, "ic_Z"), param(2, 0, "rhold_Z"), param(2, 0, "hlo_Z"), param(2, 0, "hhi_Z")), (0.9, 1e-3, 0.9, 0.9));
        assert!(decks[2].vectors.contains(&"i(vhold_Z)".to_string()));

        // capacitance: TE_B held high, Z ramped up by the source with no load, then down from the supply
        for w in 0..2 {
            assert_eq!((param(3, w, "lo_TE_B"), param(3, w, "hi_TE_B"), param(3, w, "cl_Z"), param(3, w, "rhold_Z")), (1.8, 1.8, 0.0, 1e-3));
        }
        assert_eq!((param(3, 0, "ic_Z"), param(3, 0, "hlo_Z"), param(3, 0, "hhi_Z")), (0.0, 0.0, 1.8));
        assert_eq!((param(3, 1, "ic_Z"), param(3, 1, "hlo_Z"), param(3, 1, "hhi_Z")), (1.8, 1.8, 0.0));

        // every transient writes its own file and stops at the end of its own window
        let stop = T0 + full_swing(&header, 1e-10) + 1e-9;
        for (k, deck) in decks.iter().enumerate() {
            for (w, run) in deck.transients.iter().enumerate() {
                assert_eq!(run.file, point_file(points[k].id, w));
                assert!((run.stop.parse::<f64>().unwrap() - stop).abs() < 1e-21, "point {} window {} stops at {}", k, w, run.stop);
            }
        }
    }

    #[test]
    fn both_edges_run_from_their_own_start_levels_and_files() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(root).unwrap();
        let corner = config.corner("tt_025C_1v80").unwrap();
        let header = crate::kit::read_header(&root.join("tests/cases/kit/header.lib")).unwrap();
        let cell = config.cells.cell("nand2_1").unwrap().clone();
        let arcs = arcs::enumerate(&cell).unwrap();
        let a = arcs.iter().position(|arc| arc.related_pin == "A").unwrap();
        let ports = vec!["A".into(), "B".into(), "VGND".into(), "VNB".into(), "VPB".into(), "VPWR".into(), "Y".into()];
        let setup = CellSetup { cell, arcs, netlist: String::new(), ports, dir: PathBuf::new() };
        let point = PointSpec { kind: PointKind::Edges, id: 42, arc: a, state: 0, slew: 1e-10, load: 2e-15, hold: 5e-10, step: 1e-12, entry: None };
        let decks = deck_points(corner, &setup, &header, std::slice::from_ref(&point), 5e-16).unwrap();
        let runs = &decks[0].transients;
        assert_eq!(runs.len(), 2);
        let param = |w: usize, name: &str| runs[w].params.iter().find(|(n, _)| n == name).unwrap().1.parse::<f64>().unwrap();

        // A starts low and rises, then starts high and falls; B holds its side-state level in both
        assert_eq!((param(0, "lo_A"), param(0, "hi_A")), (0.0, 1.8));
        assert_eq!((param(1, "lo_A"), param(1, "hi_A")), (1.8, 0.0));
        assert_eq!((param(0, "lo_B"), param(0, "hi_B"), param(1, "lo_B"), param(1, "hi_B")), (1.8, 1.8, 1.8, 1.8));
        let names = |w: usize| runs[w].params.iter().map(|(n, _)| n.clone()).collect::<Vec<_>>();
        assert_eq!(names(0), names(1), "both transients set every parameter");

        // Rendered, each transient has its own stop and writes its own file before the next one starts
        let settings = Settings { root: root.to_path_buf(), pdk_root: PathBuf::from("pdk"), corner: corner.name.clone(), cells: Vec::new(), workers: 1, extraction: crate::extract::Extraction::C };
        let text = arc_deck(&settings, corner, &config, &setup, "grid_000", decks, false).unwrap();
        let stop = deck::number(T0 + full_swing(&header, 1e-10) + 5e-10);
        let tran = format!("tran {} {} 0 {}", deck::number(1e-12), stop, deck::number(1e-12));
        assert_eq!(text.matches(&tran).count(), 2, "{}", text);
        let first = text.find("wrdata point_0042_w0.txt").unwrap();
        let second = text.find("wrdata point_0042_w1.txt").unwrap();
        let between = &text[first..second];
        assert!(between.contains("alterparam lo_a=1.8") && between.contains("reset\n") && between.contains(&tran), "{}", between);
        assert_eq!(text.matches("echo \"egwave point 42\"").count(), 1);
        assert!(text.contains("vpin_A A 0 pwl(0 {lo_A} {t0} {lo_A} {t0+full} {hi_A})\n"), "the ramp makes one edge and holds");
    }
}
