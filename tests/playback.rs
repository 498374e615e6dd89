// ---------------------------------------------------------------------------
// playback.rs  sidecar playback against hand figures and the flow
// ---------------------------------------------------------------------------

use egwave::config::Config;
use egwave::extract::Extraction;
use egwave::flow::{self, CellSetup, Settings};
use egwave::kit::KitHeader;
use egwave::measure::Edge;
use egwave::model::{CellModel, PointKind};
use egwave::playback::{self, Place};
use egwave::sidecar::{self, Point, WavePoints, FRACTIONS};
use egwave::spice;
use std::sync::{Mutex, MutexGuard};

const CELL: &str = "sky130_fd_sc_hd__nand3_1";
const CORNER: &str = "tt_025C_1v80";
const ARC: &str = "B-Y-negative_unate";
const LATE: &str = "C-Y-negative_unate";

mod common;
use common::{pdk_root, read, root};

// ---------------------------------------------------------------------------
// Shared helpers
// ---------------------------------------------------------------------------

/// The tests run one at a time through ngspice, so that no more than two workers run at once when
/// the harness runs tests side by side
static NGSPICE: Mutex<()> = Mutex::new(());

fn ngspice_turn() -> MutexGuard<'static, ()> {
    NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn settings() -> Settings {
    Settings { root: root(), pdk_root: pdk_root(), corner: CORNER.into(), cells: vec![CELL.into()], workers: 2, extraction: Extraction::C }
}

fn header() -> KitHeader {
    flow::kit_header(&pdk_root(), CORNER).unwrap_or_else(|e| panic!("{:#}", e))
}

fn sidecar_text() -> String {
    let path = root().join("build/lib").join(CORNER).join(format!("egwave_{}.ecsm.lib", CORNER));
    assert!(path.is_file(), "no sidecar at {}; it is written by `egwave write`", path.display());
    read(&path)
}

fn cell_model() -> CellModel {
    let path = root().join("build/results").join(CORNER).join(format!("{}.json", CELL));
    assert!(path.is_file(), "no results at {}; run `egwave characterise` first", path.display());
    CellModel::read(&path).unwrap_or_else(|e| panic!("{:#}", e))
}

/// The cell's setup, with its runs in a fresh folder under the target's temporary folder
fn cell_setup(settings: &Settings, config: &Config, folder: &str) -> CellSetup {
    let (mut setups, failures) = flow::cell_setups(settings, config).unwrap_or_else(|e| panic!("{:#}", e));
    assert_eq!(setups.len(), 1, "one setup expected for {}", CELL);
    if let Some(reason) = &failures[0] {
        panic!("{}: its arcs cannot be enumerated: {}", CELL, reason);
    }
    let mut setup = setups.remove(0);
    setup.dir = common::fresh_folder("playback", folder);
    setup
}

fn pct(value: f64) -> f64 {
    value / 100.0
}

// ---------------------------------------------------------------------------
// A straight ramp against a hand calculation
// ---------------------------------------------------------------------------

// Input ramp and the played ramp, which starts LEAD after the input and falls over FALL
const T0: f64 = 10e-12;
const FULL: f64 = 100e-12;
const HOLD: f64 = 1e-9;
const LEAD: f64 = 30e-12;
const FALL: f64 = 250e-12;
const STEP: f64 = 1e-12;

#[test]
fn a_straight_ramp_plays_its_hand_calculated_delay_and_slew() {
    let header = header();
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;

    // The input ramp of ramp.sp is the one that circuit.sp gives every input pin, from its start level
    let circuit = read(&root().join("decks/circuit.sp"));
    let ramp_deck = read(&root().join("tests/cases/playback/ramp.sp"));
    let template = circuit.lines().find(|l| l.starts_with("vpin_{{ pin }} ")).expect("circuit.sp has no input ramp");
    let expected = template.replace("{{ pin }}", "a").replace("{lo_a}", "{lo}").replace("{hi_a}", "{hi}");
    let ours = ramp_deck.lines().find(|l| l.starts_with("vpin_a ")).expect("ramp.sp has no input ramp");
    assert_eq!(ours, expected, "ramp.sp's input ramp is not circuit.sp's");

    // Points on a straight edge between the rails, in time from the input's threshold crossing: a fall
    // after the input rises in one transient, a rise after it falls in another, each from its start level
    let straight = |edge: Edge, crossing: f64| {
        let (from, to) = if edge == Edge::Fall { (vdd, 0.0) } else { (0.0, vdd) };
        let on_ramp = |share: f64| Point { time: LEAD + share * FALL - crossing, voltage: from + share * (to - from) };
        let start = Point { time: -crossing, voltage: from };
        let settled = on_ramp(1.0);
        let (lowest, highest) = if edge == Edge::Fall { (settled, start) } else { (start, settled) };
        WavePoints { edge, start, fractions: FRACTIONS.iter().map(|&f| on_ramp(f)).collect(), lowest, highest, settled }
    };
    let window = (T0, T0 + FULL + HOLD);
    let mut log = String::new();
    for (input, output, (lo, hi)) in [(Edge::Rise, Edge::Fall, (0.0, vdd)), (Edge::Fall, Edge::Rise, (vdd, 0.0))] {
        let crossing = playback::ramp_crossing(0.0, FULL, input, &header);
        let points = straight(output, crossing);
        let pwl = playback::pwl(&points, playback::WINDOW_START, crossing, window.1 - window.0).unwrap_or_else(|e| panic!("{:#}", e));
        let measures = playback::meas_lines(&format!("ramp_{}", output.name()), "m", "a", window, input, output, &header, vdd);
        let deck = ramp_deck
            .replace("{{ vdd }}", &format!("{:e}", vdd))
            .replace("{{ t0 }}", &format!("{:e}", T0))
            .replace("{{ full }}", &format!("{:e}", FULL))
            .replace("{{ lo }}", &format!("{:e}", lo))
            .replace("{{ hi }}", &format!("{:e}", hi))
            .replace("{{ pwl }}", &pwl)
            .replace("{{ load }}", "1e-15")
            .replace("{{ step }}", &format!("{:e}", STEP))
            .replace("{{ stop }}", &format!("{:e}", window.1))
            .replace("{{ measures }}", &measures.join("\n"));
        assert!(!deck.contains("{{"), "ramp.sp holds a placeholder the test does not fill");
        let _turn = ngspice_turn();
        log += &common::run_ngspice(&common::fresh_folder("playback", &format!("straight_ramp_{}", output.name())), "ramp.sp", &deck);
    }
    let values = playback::meas_values(&log).unwrap_or_else(|e| panic!("{:#}", e));

    // Hand calculation. The input crosses its threshold FULL x 50% = 50 ps after the start of its ramp.
    // The played node starts to move 30 ps after the start of the ramp and crosses 50% of vdd half way
    // along its 250 ps edge, 155 ps after the start of the ramp, so the delay is 105 ps. Its 20% and
    // 80% levels stand 60% of the edge apart, 150 ps.
    for (input, output) in [(Edge::Rise, Edge::Fall), (Edge::Fall, Edge::Rise)] {
        let measured = playback::figures(&values, &format!("ramp_{}", output.name()), header.slew_derate_from_library).unwrap_or_else(|e| panic!("{:#}", e));
        let input_share = if input == Edge::Rise { pct(header.input_threshold_pct_rise) } else { 1.0 - pct(header.input_threshold_pct_fall) };
        let output_share = if output == Edge::Fall { 1.0 - pct(header.output_threshold_pct_fall) } else { pct(header.output_threshold_pct_rise) };
        let (lower, upper) = if output == Edge::Fall {
            (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
        } else {
            (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
        };
        let delay = LEAD + FALL * output_share - FULL * input_share;
        let slew = FALL * pct(upper - lower) / header.slew_derate_from_library;
        println!("straight {} ramp: delay {:.3} ps against {:.3} ps calculated in the test", output.name(), measured.delay * 1e12, delay * 1e12);
        println!("straight {} ramp: slew  {:.3} ps against {:.3} ps calculated in the test", output.name(), measured.slew * 1e12, slew * 1e12);
        assert!((measured.delay - delay).abs() <= 0.1e-12, "{} delay {:e} s, {:e} s calculated in the test", output.name(), measured.delay, delay);
        assert!((measured.slew - slew).abs() <= 0.1e-12, "{} slew {:e} s, {:e} s calculated in the test", output.name(), measured.slew, slew);
    }
}

// ---------------------------------------------------------------------------
// The transistor side at a grid point against the flow's record
// ---------------------------------------------------------------------------

// A grid entry inside nand3_1's table
const ENTRY: (usize, usize) = (4, 5);

#[test]
fn the_transistor_side_at_a_grid_point_is_the_flow_measure() {
    let settings = settings();
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let header = header();
    let model = cell_model();
    let setup = cell_setup(&settings, &config, "nand3_1_grid_point");

    // Arc and the grid point
    let a = model.arcs.iter().position(|x| x.key() == ARC).unwrap_or_else(|| panic!("{} has no arc {} in its results", CELL, ARC));
    let arc = &model.arcs[a];
    // The arc's waveform sets as the sidecar writer takes them from the runs, so that this test does not
    // hang on whether the written sidecar holds the arc
    let runs = root().join("build/runs").join(CORNER).join(model.short_name());
    let waves = sidecar::cell_waves(&model, &runs, &header, vdd, config.grid.settle_tolerance * vdd).unwrap_or_else(|e| panic!("{:#}", e));
    let sets = &waves.iter().find(|w| w.arc == ARC).unwrap_or_else(|| panic!("no waveforms of {} {}", CELL, ARC)).sets;
    let table = &arc.tables.first().expect("an arc without a table").1.table;
    let (i, j) = ENTRY;
    let at = [(Place::Inner, table.index_1[i], table.index_2[j])];
    let own = playback::own_capacitance(&model, &arc.output).unwrap_or_else(|e| panic!("{:#}", e));

    // Run
    let (job, plans) = playback::plan_arc(&settings, &config, &header, &setup, &model, a, sets, own, &at)
        .unwrap_or_else(|e| panic!("{:#}", e))
        .unwrap_or_else(|reason| panic!("{} {} cannot be played: {}", CELL, ARC, reason));
    let result = {
        let _turn = ngspice_turn();
        spice::run_all(std::slice::from_ref(&job), 1).unwrap_or_else(|e| panic!("{:#}", e)).remove(0).unwrap_or_else(|e| panic!("{:#}", e))
    };
    for (id, verdict) in &result.points {
        if let Err(reason) = verdict {
            panic!("point {} failed in {}: {}", id, job.dir.display(), reason);
        }
    }
    let log = read(&job.dir.join("ngspice.log"));
    let outcome = playback::evaluate(CELL, ARC, None, &plans, &log, &header, vdd).unwrap_or_else(|e| panic!("{:#}", e));

    // Each edge's delay and slew against the record of the state that the table holds there
    for (edge, slowest) in [(Edge::Rise, &arc.slowest_rise), (Edge::Fall, &arc.slowest_fall)] {
        let state = slowest[i][j];
        let record = model
            .points
            .iter()
            .find(|r| r.spec.arc == a && r.spec.state == state && r.spec.entry == Some(ENTRY) && r.spec.kind == PointKind::Edges)
            .unwrap_or_else(|| panic!("no grid point of {} state {} at entry {:?}", ARC, state, ENTRY));
        let edges = record.measure.edges().unwrap_or_else(|e| panic!("{:#}", e)).by_output();
        let flow_edge = if edge == Edge::Rise { edges.0 } else { edges.1 };
        for (figure, recorded) in [("delay", flow_edge.delay), ("slew", flow_edge.slew)] {
            let row = outcome
                .rows
                .iter()
                .find(|r| r.edge == edge && r.compared.figure == figure)
                .unwrap_or_else(|| panic!("playback gave no {} {} row", edge.name(), figure));
            assert_eq!(row.state, state, "the playback's slowest {} state is {}, the table's {}", edge.name(), row.state, state);
            let played = row.compared.transistor;
            println!("{} {} {} at {:?}: transistor side {:.3} ps, flow {:.3} ps", ARC, edge.name(), figure, ENTRY, played * 1e12, recorded * 1e12);
            assert!(
                (played - recorded).abs() <= 0.005 * recorded.abs(),
                "{} {}: the transistor side has {:e} s, the flow recorded {:e} s",
                edge.name(),
                figure,
                played,
                recorded
            );
        }
    }
}

// ---------------------------------------------------------------------------
// A garbled sidecar arc
// ---------------------------------------------------------------------------

/// The sidecar without the first start_voltage line of the cell's B-Y timing group
fn garbled_sidecar() -> String {
    let text = sidecar_text();
    let lines: Vec<&str> = text.lines().collect();
    let cell = lines.iter().position(|l| l.trim() == format!("cell (\"{}\") {{", CELL)).unwrap_or_else(|| panic!("the sidecar has no cell {}", CELL));
    let timing = (cell..lines.len()).find(|&k| lines[k].trim() == "related_pin : \"B\";").unwrap_or_else(|| panic!("{} has no timing group of B", CELL));
    let start = (timing..lines.len()).find(|&k| lines[k].trim_start().starts_with("start_voltage :")).unwrap_or_else(|| panic!("the B timing group of {} has no start_voltage", CELL));
    assert!(
        lines[cell + 1..start].iter().all(|l| !l.trim_start().starts_with("cell (")) && lines[timing..start].iter().all(|l| l.trim() != "timing () {"),
        "the first start_voltage after B's related_pin stands outside its timing group"
    );
    let mut kept: Vec<&str> = lines[..start].to_vec();
    kept.extend(&lines[start + 1..]);
    kept.join("\n") + "\n"
}

#[test]
fn a_garbled_arc_and_an_arc_past_its_bounds_fail_and_the_other_plays() {
    let settings = settings();
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let header = header();
    let models = vec![cell_model()];
    let setups = vec![cell_setup(&settings, &config, "nand3_1_garbled")];
    let committed = egwave::index::CornerIndex::read(&root(), CORNER).unwrap_or_else(|e| panic!("{:#}", e));
    let pending = egwave::report::parse_pending(&read(&root().join("signoff/pending"))).unwrap_or_else(|e| panic!("{:#}", e));

    // B loses a start_voltage; C's falling points after the start come 10% later, so its delays miss
    let file = sidecar::read(&garbled_sidecar()).unwrap_or_else(|e| panic!("{:#}", e));
    let mut arcs: Vec<sidecar::ReadArc> = file.arcs.into_iter().filter(|a| a.cell == CELL).collect();
    let late = arcs.iter_mut().find(|a| a.key() == LATE).unwrap_or_else(|| panic!("the sidecar has no {} {}", CELL, LATE));
    let sets = late.sets.as_mut().unwrap_or_else(|e| panic!("{} does not read: {}", LATE, e));
    let fall = sets.iter_mut().find(|s| s.edge == Edge::Fall).unwrap_or_else(|| panic!("{} has no falling set", LATE));
    for w in fall.waves.iter_mut().flatten() {
        for p in w.fractions.iter_mut().chain([&mut w.lowest, &mut w.highest, &mut w.settled]) {
            if *p != w.start {
                p.time *= 1.1;
            }
        }
    }

    let plans = playback::plan_all(&settings, &config, &header, &setups, &models, &arcs, &committed.voltage_misses()).unwrap_or_else(|e| panic!("{:#}", e));
    let mut outcomes = playback::unread(&arcs);
    {
        let _turn = ngspice_turn();
        outcomes.extend(playback::run_plans(plans, 2, &header, vdd).unwrap_or_else(|e| panic!("{:#}", e)));
    }
    print!("{}", playback::summary(&outcomes));

    // The garbled arc fails once, by the missing attribute, and the late one by its delays
    let one = |arc: &str| {
        let found: Vec<_> = outcomes.iter().filter(|o| o.arc == arc).collect();
        assert_eq!(found.len(), 1, "{} outcomes of {}, one expected", found.len(), arc);
        println!("{}: {}", arc, found[0].failures.join("; "));
        assert!(!found[0].passes(), "{} passes", arc);
        found[0]
    };
    let garbled = one(ARC);
    assert!(garbled.rows.is_empty(), "the garbled {} has {} rows", ARC, garbled.rows.len());
    assert!(garbled.failures.iter().any(|f| f.contains("start_voltage is missing")), "the reasons do not name start_voltage: {:?}", garbled.failures);
    let late = one(LATE);
    assert!(late.failures.iter().all(|f| f.contains(" fall: delay ") || f.contains(" fall: slew ") || f.contains(" fall: played")), "{:?}", late.failures);
    assert_eq!(late.failures.iter().filter(|f| f.contains(" fall: delay ")).count(), 3, "the delay misses at all three places: {:?}", late.failures);
    assert!(late.rows.iter().filter(|r| r.edge == Edge::Rise).all(|r| r.compared.passes()), "the untouched rising edge passes");

    // Every other arc of the sidecar plays and passes, unless signoff/pending lists it as a playback miss
    let others: Vec<_> = outcomes.iter().filter(|o| o.arc != ARC && o.arc != LATE).collect();
    assert!(!others.is_empty(), "no other arc of {} was played", CELL);
    for o in others {
        let listed = pending.iter().any(|row| row.key == playback::pending_key(CELL, CORNER, &o.arc));
        assert!(listed || (o.passes() && !o.rows.is_empty()), "{} fails: {}", o.arc, o.failures.join("; "));
    }
}
