// ---------------------------------------------------------------------------
// receiver.rs  receiver capacitance against hand figures and meas integ
// ---------------------------------------------------------------------------

use egwave::arcs::{self, TimingType};
use egwave::config::Config;
use egwave::kit::{self, KitHeader};
use egwave::measure::Edge;
use egwave::model::{CellModel, Measure, Piece, PointKind, PointRecord, PointSpec, Receiver};
use egwave::{deck, extract, flow, index};
use liberty_db::{DefaultCtx, Library};
use std::path::PathBuf;

const CORNER: &str = "tt_025C_1v80";
const FF: f64 = 1e-15;

mod common;
use common::{meas_value, pdk_root, read, root};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/receiver").join(name)
}

fn header() -> KitHeader {
    kit::read_header(&kit::kit_liberty_path(&pdk_root(), flow::KIT_LIBRARY, CORNER).unwrap()).unwrap()
}

fn vdd() -> f64 {
    Config::load(&root()).unwrap().corner(CORNER).unwrap().vdd
}

fn model(cell: &str) -> CellModel {
    let path = root().join("build/results").join(CORNER).join(format!("{}.json", cell));
    CellModel::read(&path).unwrap_or_else(|e| panic!("{:#}; run `egwave characterise` first", e))
}

/// The extracted netlist of a cell, which `egwave extract` writes
fn extracted(cell: &str) -> PathBuf {
    let path = root().join("build/extracted").join(format!("{}.spice", cell));
    assert!(path.exists(), "no extracted netlist {}; run `egwave extract` first", path.display());
    path
}

/// A deck of tests/cases/receiver/ with every `{{ name }}` filled; one left unfilled fails
fn render(deck_name: &str, fills: &[(&str, String)]) -> String {
    let mut deck = read(&case(deck_name));
    for (name, value) in fills {
        deck = deck.replace(&format!("{{{{ {} }}}}", name), value);
    }
    assert!(!deck.contains("{{"), "{} holds a placeholder the test does not fill", deck_name);
    deck
}

/// The written Liberty as liberty-db reads it
fn written_liberty() -> Library<DefaultCtx> {
    let liberty = root().join("build/lib").join(CORNER).join(format!("egwave_{}.lib", CORNER));
    let text = read(&liberty);
    Library::<DefaultCtx>::parse_lib(&text, None).unwrap_or_else(|e| panic!("liberty-db cannot read {}: {:?}", liberty.display(), e))
}

fn percent(ours: f64, reference: f64) -> f64 {
    100.0 * (ours - reference) / reference
}

fn within(ours: f64, reference: f64) -> bool {
    (ours - reference).abs() <= 0.01 * reference.abs()
}

/// Prints one comparison and returns its miss, if any
fn compare(label: &str, ours: f64, reference: f64) -> Option<String> {
    let error = percent(ours, reference);
    let verdict = if within(ours, reference) { "" } else { "  MISS" };
    println!("{:<34} ours {:8.4} fF  reference {:8.4} fF  error {:+7.3}%{}", label, ours / FF, reference / FF, error, verdict);
    (!within(ours, reference)).then(|| format!("{} ours {:.4e} F, reference {:.4e} F ({:+.2}%)", label, ours, reference, error))
}

fn pieces(receiver: &Receiver) -> [(Piece, f64); 2] {
    [(Piece::First, receiver.first), (Piece::FullSwing, receiver.full_swing)]
}

fn edge_name(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

// ---------------------------------------------------------------------------
// Ideal capacitor against the hand value
// ---------------------------------------------------------------------------

/// Both edges of clkinv_8's arc with linear_cap.spice's capacitor set to `value`, at each slew
fn ideal_capacitor(value: &str, slews: &[f64]) -> Vec<Measure> {
    let text = read(&root().join("tests/cases/one_point/linear_cap.spice"));
    let line = "C1 A VGND 10f";
    assert!(text.contains(line), "linear_cap.spice lacks the line {:?}", line);
    let netlist = text.replace(line, &format!("C1 A VGND {}", value));

    let light = Config::load(&root()).unwrap().grid.load_first_pf * 1e-12;
    let points: Vec<PointSpec> = slews
        .iter()
        .enumerate()
        .map(|(id, &slew)| PointSpec { kind: PointKind::Edges, id, arc: 0, state: 0, slew, load: light, hold: 1e-9, step: 0.5e-12, entry: None })
        .collect();
    let dir = common::fresh_folder("receiver", &format!("ideal_{}", value));
    common::flow_measures(CORNER, "sky130_fd_sc_hd__clkinv_8", netlist, dir, &points)
}

#[test]
fn an_ideal_capacitor_gives_its_value_on_both_pieces_of_both_edges() {
    let grid = Config::load(&root()).unwrap().grid;
    let slews = [grid.seed_slews().unwrap()[0], grid.capacitance_slew().unwrap()];
    let mut misses = Vec::new();
    for (value, farads) in [("10f", 10.0 * FF), ("20f", 20.0 * FF)] {
        for (slew, measure) in slews.iter().zip(ideal_capacitor(value, &slews)) {
            let edges = measure.edges().unwrap();
            for (edge, measured) in [("rise", &edges.input_rise), ("fall", &edges.input_fall)] {
                for (piece, ours) in pieces(&measured.receiver) {
                    let label = format!("C1 {} {:.0} ps {} {}", value, slew * 1e12, edge, piece.name());
                    misses.extend(compare(&label, ours, farads));
                }
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

// ---------------------------------------------------------------------------
// Second simulation with meas integ
// ---------------------------------------------------------------------------

/// A recorded grid point and the second deck's settings for it
struct Second<'a> {
    record: &'a PointRecord,
    edge: Edge,
    /// the related pin's start and end levels (V)
    levels: (f64, f64),
}

/// The recorded point of arc `a` at its middle slew and load, in the side state that its `edge` table
/// holds there
fn middle_point<'a>(model: &'a CellModel, a: usize, edge: Edge, kind: PointKind) -> &'a PointRecord {
    let arc = &model.arcs[a];
    let table = arc
        .receiver
        .iter()
        .find(|t| t.input_edge == edge_name(edge) && t.piece == Piece::First)
        .unwrap_or_else(|| panic!("{} has no {} receiver table", arc.key(), edge_name(edge)));
    let (i, j) = (table.table.index_1.len() / 2, table.table.index_2.len() / 2);
    let state = table.states[i][j];
    let found: Vec<&PointRecord> = model.points.iter().filter(|r| r.spec.arc == a && r.spec.state == state && r.spec.kind == kind && r.spec.entry == Some((i, j))).collect();
    assert_eq!(found.len(), 1, "{} {:?} records of {} state {} at entry ({}, {})", found.len(), kind, arc.key(), arc.states[state], i, j);
    println!("{} state {} at entry ({}, {}): slew {:.2} ps, external load {:.3} fF", arc.key(), arc.states[state], i, j, found[0].spec.slew * 1e12, found[0].spec.load / FF);
    found[0]
}

/// Runs a second deck on a recorded point and returns the pieces by meas integ: the charge into the
/// pin from the start of the ramp to its threshold crossing and to the ramp's end, over the voltage moved
fn integ_pieces(deck_name: &str, cell: &str, second: &Second, fills: &[(&str, String)]) -> Receiver {
    let header = header();
    let spec = &second.record.spec;
    let (t0, full) = flow::ramp(&header, spec.slew);
    let (_, stop) = flow::window(&header, spec);
    let threshold = match second.edge {
        Edge::Rise => header.input_threshold_pct_rise,
        Edge::Fall => header.input_threshold_pct_fall,
    } / 100.0;
    let (lo, hi) = second.levels;
    let level = lo + threshold * (hi - lo);
    let mut all = vec![
        ("pdk_root", pdk_root().to_string_lossy().to_string()),
        ("netlist", extracted(cell).to_string_lossy().to_string()),
        ("ports", extract::kit_ports(&pdk_root(), cell).unwrap().join(" ")),
        ("t0", deck::number(t0)),
        ("full", deck::number(full)),
        ("ramp_end", deck::number(t0 + full)),
        ("step", deck::number(spec.step)),
        ("stop", deck::number(stop)),
        ("level", deck::number(level)),
        ("load", deck::number(spec.load)),
    ];
    all.extend(fills.iter().cloned());
    let deck = render(deck_name, &all);
    let dir = common::fresh_folder("receiver", &format!("{}_{}", deck_name.trim_end_matches(".sp"), spec.id));
    let log = common::run_ngspice(&dir, deck_name, &deck);

    // ngspice's source current flows from its positive node into it, so the pin's charge is its negative
    let crossing = meas_value(&log, "crossing");
    let expected = t0 + threshold * full;
    assert!((crossing - expected).abs() <= spec.step, "the input crosses {:.3} V at {:.4e} s, not at {:.4e} s", level, crossing, expected);
    let first = -meas_value(&log, "charge_first") / (level - lo);
    let full_swing = -meas_value(&log, "charge_full") / (hi - lo);
    Receiver { first, full_swing }
}

/// Compares the recorded pieces with the second deck's, and shows that the other input edge or a factor
/// of 2 would miss at this point
fn compare_second(label: &str, recorded: &Receiver, second: &Receiver, other_edge: Option<&Receiver>) {
    let mut misses = Vec::new();
    for ((piece, ours), (_, reference)) in pieces(recorded).into_iter().zip(pieces(second)) {
        misses.extend(compare(&format!("{} {}", label, piece.name()), ours, reference));
        assert!(!within(2.0 * ours, reference) && !within(0.5 * ours, reference), "{} {}: a factor of 2 would pass", label, piece.name());
    }
    println!("{} Miller share: full swing {:+.2}% against the first piece", label, percent(second.full_swing, second.first));
    if let Some(other) = other_edge {
        for ((piece, swapped), (_, reference)) in pieces(other).into_iter().zip(pieces(second)) {
            println!("{:<34} the other edge {:8.4} fF  error {:+7.3}%", format!("{} {}", label, piece.name()), swapped / FF, percent(swapped, reference));
            assert!(!within(swapped, reference), "{} {}: the other input edge's {:.4e} F would pass", label, piece.name(), swapped);
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn nand3_1_a_rise_matches_meas_integ() {
    let cell = "sky130_fd_sc_hd__nand3_1";
    let model = model(cell);
    let config = Config::load(&root()).unwrap();
    let arcs = arcs::enumerate(config.cells.cell(cell).unwrap()).unwrap();
    let a = model.arcs.iter().position(|arc| arc.related_pin == "A" && arc.timing_type == TimingType::Combinational).expect("nand3_1 has no arc of A");
    assert_eq!(arcs[a].key(), model.arcs[a].key(), "the results' arcs are not in the order that arcs::enumerate gives");

    let record = middle_point(&model, a, Edge::Rise, PointKind::Edges);
    let state = &arcs[a].states[record.spec.state];
    assert_eq!(state.label(), model.arcs[a].states[record.spec.state]);
    let level = |pin: &str| deck::number(if state.levels[pin] { vdd() } else { 0.0 });
    let second = Second { record, edge: Edge::Rise, levels: (0.0, vdd()) };
    let reference = integ_pieces("nand3_1_a_rise.sp", cell, &second, &[("b", level("B")), ("c", level("C"))]);

    let edges = record.measure.edges().unwrap();
    compare_second("nand3_1 A rise", &edges.input_rise.receiver, &reference, Some(&edges.input_fall.receiver));
}

/// A release point of the disable arc (TE_B rising) or an enable point (TE_B falling) of ebufn_4 against
/// the second deck
fn ebufn_4_te_b(timing_type: TimingType, kind: PointKind) {
    let cell = "sky130_fd_sc_hd__ebufn_4";
    let model = model(cell);
    let config = Config::load(&root()).unwrap();
    let arcs = arcs::enumerate(config.cells.cell(cell).unwrap()).unwrap();
    let a = model.arcs.iter().position(|arc| arc.related_pin == "TE_B" && arc.timing_type == timing_type).unwrap_or_else(|| panic!("ebufn_4 has no {:?} arc of TE_B", timing_type));
    let arc = &arcs[a];
    assert_eq!(arc.key(), model.arcs[a].key(), "the results' arcs are not in the order that arcs::enumerate gives");

    // TE_B moves to the level that turns the driver off for a release and away from it for an enable
    let off_high = flow::disables_high(arc.timing_type, arc.sense).unwrap();
    let release = kind == PointKind::Release;
    let (start, end) = if release { (!off_high, off_high) } else { (off_high, !off_high) };
    let edge = if end { Edge::Rise } else { Edge::Fall };
    let record = middle_point(&model, a, edge, kind);
    let state = &arc.states[record.spec.state];
    assert_eq!(state.label(), model.arcs[a].states[record.spec.state]);
    let driven = state.driven.expect("a three-state state without its driven level");

    // Z starts driven at its rail for a release, and at the other rail with the driver off for an enable
    let rail = |high: bool| if high { vdd() } else { 0.0 };
    let z = if release { rail(driven) } else { rail(!driven) };
    let second = Second { record, edge, levels: (rail(start), rail(end)) };
    let fills = [
        ("edge", edge_name(edge).to_string()),
        ("lo", deck::number(rail(start))),
        ("hi", deck::number(rail(end))),
        ("a", deck::number(rail(state.levels["A"]))),
        ("start", deck::number(z)),
    ];
    let reference = integ_pieces("ebufn_4_te_b.sp", cell, &second, &fills);

    let recorded = match &record.measure {
        Measure::Release(r) if release => *r,
        Measure::Enable(m) if !release => m.receiver,
        other => panic!("a {:?} point holds {:?}", kind, other),
    };
    compare_second(&format!("ebufn_4 TE_B {} {}", edge_name(edge), state.label()), &recorded, &reference, None);
}

#[test]
fn ebufn_4_te_b_release_matches_meas_integ() {
    ebufn_4_te_b(TimingType::ThreeStateDisable, PointKind::Release);
}

#[test]
fn ebufn_4_te_b_enable_matches_meas_integ() {
    ebufn_4_te_b(TimingType::ThreeStateEnable, PointKind::Enable);
}

// ---------------------------------------------------------------------------
// The pin capacitance is the first piece at the pin-capacitance conditions
// ---------------------------------------------------------------------------

/// One pin edge at the pin-capacitance conditions: the mean first piece, full swing and charge to the end
/// of the window over the records that the pin capacitance is taken from, and the recorded pin capacitance
struct PinEdge {
    pin: String,
    edge: &'static str,
    first: f64,
    full_swing: f64,
    window: f64,
    recorded: f64,
}

/// Each pin edge of a cell, walked over its records here and not through `flow::pin_capacitance`: every
/// arc of the pin and full-grid state at the entry. A disable point holds Z at mid-supply and records no
/// receiver, so the release point of the same arc, state and entry stands for it.
fn pin_edges(model: &CellModel, slew_entry: usize, load_entry: usize, vdd: f64) -> Vec<PinEdge> {
    let entry = Some((slew_entry, load_entry));
    let mut out = Vec::new();
    for input in &model.inputs {
        // [rise, fall] of the first piece, the full swing and the window's charge
        let mut first: [Vec<f64>; 2] = [Vec::new(), Vec::new()];
        let mut swing: [Vec<f64>; 2] = [Vec::new(), Vec::new()];
        let mut charge: [Vec<f64>; 2] = [Vec::new(), Vec::new()];
        for record in &model.points {
            let arc = &model.arcs[record.spec.arc];
            if arc.related_pin != input.name || record.spec.entry != entry || !arc.full_grid_states.contains(&record.spec.state) {
                continue;
            }

            // An enable moves its pin away from the level that turns the driver off, a disable to it
            let off_high = || flow::disables_high(arc.timing_type, arc.sense).unwrap();
            match &record.measure {
                Measure::Edges(m) => {
                    charge[0].push(m.input_rise.input_charge / vdd);
                    charge[1].push(m.input_fall.input_charge / -vdd);
                    first[0].push(m.input_rise.receiver.first);
                    first[1].push(m.input_fall.receiver.first);
                    swing[0].push(m.input_rise.receiver.full_swing);
                    swing[1].push(m.input_fall.receiver.full_swing);
                }
                Measure::Enable(m) => {
                    let k = if off_high() { 1 } else { 0 };
                    charge[k].push(m.input_charge / if k == 0 { vdd } else { -vdd });
                    first[k].push(m.receiver.first);
                    swing[k].push(m.receiver.full_swing);
                }
                Measure::Disable(d) => {
                    let k = if off_high() { 0 } else { 1 };
                    charge[k].push(d.input_charge / if k == 0 { vdd } else { -vdd });
                    let release: Vec<&Receiver> = model
                        .points
                        .iter()
                        .filter(|r| r.spec.arc == record.spec.arc && r.spec.state == record.spec.state && r.spec.entry == entry && r.spec.kind == PointKind::Release)
                        .filter_map(|r| match &r.measure {
                            Measure::Release(receiver) => Some(receiver),
                            _ => None,
                        })
                        .collect();
                    assert_eq!(release.len(), 1, "{} {} state {}: {} release points at the disable point's entry", model.name, arc.key(), record.spec.state, release.len());
                    first[k].push(release[0].first);
                    swing[k].push(release[0].full_swing);
                }
                Measure::Capacitance { .. } | Measure::Release(_) => {}
            }
        }
        let mean = |v: &Vec<f64>| v.iter().sum::<f64>() / v.len() as f64;
        for (k, (edge, recorded)) in [("rise", input.rise_capacitance), ("fall", input.fall_capacitance)].into_iter().enumerate() {
            assert!(!swing[k].is_empty(), "{} {}: no record at entry ({}, {}) moves the pin by its {} edge", model.name, input.name, slew_entry, load_entry, edge);
            out.push(PinEdge { pin: input.name.clone(), edge, first: mean(&first[k]), full_swing: mean(&swing[k]), window: mean(&charge[k]), recorded });
        }
    }
    out
}

/// The slew entry of the pin-capacitance conditions in a cell's slew index
fn capacitance_slew_entry(model: &CellModel) -> usize {
    let config = Config::load(&root()).unwrap();
    let capacitance_slew = config.grid.capacitance_slew().unwrap();
    let slews = &model.arcs.first().unwrap_or_else(|| panic!("{} has no arc", model.name)).tables[0].1.table.index_1;
    slews
        .iter()
        .position(|s| index::same_index(&[*s], &[capacitance_slew]))
        .unwrap_or_else(|| panic!("the slew index of {} lacks the capacitance slew {:.5} ns", model.name, capacitance_slew * 1e9))
}

/// Every cell's results of the run, in name order
fn result_files() -> Vec<PathBuf> {
    let folder = root().join("build/results").join(CORNER);
    let mut files: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap_or_else(|e| panic!("cannot read {}: {}; run `egwave characterise` first", folder.display(), e))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|e| e == "json"))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "{} holds no results", folder.display());
    files
}

#[test]
fn the_liberty_pin_capacitance_is_the_first_piece_at_its_conditions() {
    // Two code paths: the records' first piece walked here, against the results' pin capacitance from
    // flow::pin_capacitance and the written Liberty's as liberty-db reads it
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let library = written_liberty();
    let unit = 1e-12;
    let mut checked = 0;
    for path in result_files() {
        let model = CellModel::read(&path).unwrap_or_else(|e| panic!("{:#}", e));
        let Some(cell) = library.cell.iter().find(|c| c.name == model.name) else {
            // a cell left out of the Liberty must stand in left_out.txt
            let left_out = read(&root().join("build/reports/left_out.txt"));
            assert!(left_out.contains(&model.name), "{} has results but is neither in the Liberty nor in left_out.txt", model.name);
            continue;
        };
        for found in pin_edges(&model, capacitance_slew_entry(&model), config.grid.capacitance_load_point, vdd) {
            let pin = cell.pin.iter().find(|p| p.name == found.pin).unwrap_or_else(|| panic!("the Liberty's {} has no pin {}", model.name, found.pin));
            let written = if found.edge == "rise" { pin.rise_capacitance } else { pin.fall_capacitance };
            let written = written.unwrap_or_else(|| panic!("the Liberty's {} {} has no {}_capacitance", model.name, found.pin, found.edge)) * unit;
            println!(
                "{:<10} {:<5} {}  first piece {:8.4} fF  results {:8.4} fF  Liberty {:8.4} fF  full swing {:8.4} fF  charge to the window's end {:8.4} fF",
                model.short_name(),
                found.pin,
                found.edge,
                found.first / FF,
                found.recorded / FF,
                written / FF,
                found.full_swing / FF,
                found.window / FF
            );
            let label = format!("{} {} {}", model.name, found.pin, found.edge);
            assert!((found.first - found.recorded).abs() <= 1e-9 * found.recorded.abs(), "{label}: first piece {:e} F, results {:e} F", found.first, found.recorded);
            // the Liberty writes ten decimals of a picofarad
            assert!((found.first - written).abs() <= 1e-22 + 1e-9 * written.abs(), "{label}: first piece {:e} F, Liberty {:e} F", found.first, written);
            checked += 1;
        }
    }
    assert!(checked > 0, "no pin edge was compared");
}

#[test]
fn a221oi_2_c1_pin_capacitance_matches_meas_integ_on_both_edges() {
    // A second simulation of every full-grid state of C1's arc at the pin-capacitance conditions, each
    // edge by meas integ from the start of the input ramp to its threshold crossing, against the results'
    // rise and fall capacitance; C1's rise and fall differ by more than 1%, so a swapped edge misses
    let cell = "sky130_fd_sc_hd__a221oi_2";
    let model = model(cell);
    let config = Config::load(&root()).unwrap();
    let arcs = arcs::enumerate(config.cells.cell(cell).unwrap()).unwrap();
    let a = model.arcs.iter().position(|arc| arc.related_pin == "C1").expect("a221oi_2 has no arc of C1");
    assert_eq!(arcs[a].key(), model.arcs[a].key(), "the results' arcs are not in the order that arcs::enumerate gives");
    assert_eq!(model.arcs.iter().filter(|arc| arc.related_pin == "C1").count(), 1, "C1 has more than one arc");
    let entry = Some((capacitance_slew_entry(&model), config.grid.capacitance_load_point));
    let vdd = vdd();
    let mut means = [Vec::new(), Vec::new()];
    for record in model.points.iter().filter(|r| r.spec.arc == a && r.spec.entry == entry && model.arcs[a].full_grid_states.contains(&r.spec.state)) {
        let state = &arcs[a].states[record.spec.state];
        let level = |pin: &str| deck::number(if state.levels[pin] { vdd } else { 0.0 });
        for (k, edge, levels) in [(0, Edge::Rise, (0.0, vdd)), (1, Edge::Fall, (vdd, 0.0))] {
            let second = Second { record, edge, levels };
            let fills = [
                ("edge", edge_name(edge).to_string()),
                ("lo", deck::number(levels.0)),
                ("hi", deck::number(levels.1)),
                ("a1", level("A1")),
                ("a2", level("A2")),
                ("b1", level("B1")),
                ("b2", level("B2")),
            ];
            let found = integ_pieces("a221oi_2_c1.sp", cell, &second, &fills);
            println!("a221oi_2 C1 {} state {}: first piece by meas integ {:.4} fF", edge_name(edge), state.label(), found.first / FF);
            means[k].push(found.first);
        }
    }
    assert!(!means[0].is_empty(), "no full-grid point of C1 at the pin-capacitance entry");
    let mean = |v: &Vec<f64>| v.iter().sum::<f64>() / v.len() as f64;
    let input = model.inputs.iter().find(|i| i.name == "C1").expect("no input C1");
    let (rise, fall) = (mean(&means[0]), mean(&means[1]));
    let mut misses = Vec::new();
    misses.extend(compare("a221oi_2 C1 rise_capacitance", input.rise_capacitance, rise));
    misses.extend(compare("a221oi_2 C1 fall_capacitance", input.fall_capacitance, fall));
    // a swapped edge or a factor of 2 would miss
    for (written, other) in [(input.rise_capacitance, fall), (input.fall_capacitance, rise)] {
        assert!(!within(written, other), "C1's rise and fall lie within 1%, so a swapped edge would pass");
        assert!(!within(2.0 * written, other) && !within(0.5 * written, other));
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// A second simulation of what a pin's capacitance stands for: the delay of a buf_1 into the pin, with the
/// cell's other inputs at `sides` and its output at the first grid load, against its delay into a linear
/// capacitor of the written capacitance of the edge. The other edge's value and the charge over the whole
/// ramp are run beside it. `start` gives the output's start level where the driver is off at the start.
/// The buf_1's input ramps at the capacitance slew. Returns the misses: the written value more than 5%
/// (the arcs check's bound) from the pin, or the other edge's value within it, so that a swapped edge
/// would pass.
fn buf_1_into_pin(cell: &str, pin: &str, output: &str, sides: &[(&str, bool)], start: impl Fn(Edge) -> Option<bool>) -> Vec<String> {
    let buffer = "sky130_fd_sc_hd__buf_1";
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(CORNER).unwrap().vdd;
    let header = header();
    let library = written_liberty();
    let found = library.cell.iter().find(|c| c.name == cell).unwrap_or_else(|| panic!("the Liberty has no {cell}"));
    let written_pin = found.pin.iter().find(|p| p.name == pin).unwrap_or_else(|| panic!("the Liberty's {cell} has no pin {pin}"));
    let written = |edge: Edge| {
        let value = if edge == Edge::Rise { written_pin.rise_capacitance } else { written_pin.fall_capacitance };
        value.unwrap_or_else(|| panic!("{cell} {pin} lacks a capacitance")) * 1e-12
    };
    let model = model(cell);
    let swings = pin_edges(&model, capacitance_slew_entry(&model), config.grid.capacitance_load_point, vdd);
    let swing = |edge: Edge| swings.iter().find(|p| p.pin == pin && p.edge == edge_name(edge)).unwrap_or_else(|| panic!("no pin edge of {cell} {pin}")).full_swing;

    let netlist = |cell: &str| extracted(cell).to_string_lossy().to_string();
    // each instance's ports in the netlist's order, its signal pins on nodes of their own
    let ports = |cell: &str, nodes: &[(&str, &str)]| {
        let names = extract::kit_ports(&pdk_root(), cell).unwrap();
        names.iter().map(|p| nodes.iter().find(|(name, _)| name == p).map(|(_, node)| node.to_string()).unwrap_or_else(|| p.clone())).collect::<Vec<_>>().join(" ")
    };
    let mut cell_nodes = vec![(pin, "x_pin".to_string()), (output, "cell_out".to_string())];
    cell_nodes.extend(sides.iter().map(|(side, _)| (*side, format!("side_{}", side.to_lowercase()))));
    let cell_nodes: Vec<(&str, &str)> = cell_nodes.iter().map(|(p, n)| (*p, n.as_str())).collect();
    let side_lines: Vec<String> = sides.iter().map(|(side, high)| format!("vside_{0} side_{0} 0 {1}", side.to_lowercase(), deck::number(if *high { vdd } else { 0.0 }))).collect();
    let slew = config.grid.capacitance_slew().unwrap();
    let (t0, full) = flow::ramp(&header, slew);
    let short = cell.trim_start_matches("sky130_fd_sc_hd__");
    let mut misses = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let other = if edge == Edge::Rise { Edge::Fall } else { Edge::Rise };
        let (lo, hi) = if edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        let (input, output_pct) = match edge {
            Edge::Rise => (header.input_threshold_pct_rise, header.output_threshold_pct_rise),
            Edge::Fall => (header.input_threshold_pct_fall, header.output_threshold_pct_fall),
        };
        let start_line = start(edge).map(|high| format!(".ic v(cell_out)={}", deck::number(if high { vdd } else { 0.0 }))).unwrap_or_default();
        let fills = [
            ("pdk_root", pdk_root().to_string_lossy().to_string()),
            ("buf", buffer.to_string()),
            ("cell", cell.to_string()),
            ("pin", pin.to_string()),
            ("buf_netlist", netlist(buffer)),
            ("cell_netlist", netlist(cell)),
            ("t0", deck::number(t0)),
            ("full", deck::number(full)),
            ("lo", deck::number(lo)),
            ("hi", deck::number(hi)),
            ("buf_pin", ports(buffer, &[("A", "IN"), ("X", "x_pin")])),
            ("cell_ports", ports(cell, &cell_nodes)),
            ("sides", side_lines.join("\n")),
            ("start", start_line),
            ("load", deck::number(config.grid.load_first_pf * 1e-12)),
            ("buf_written", ports(buffer, &[("A", "IN"), ("X", "x_written")])),
            ("written", deck::number(written(edge))),
            ("buf_other", ports(buffer, &[("A", "IN"), ("X", "x_other")])),
            ("other", deck::number(written(other))),
            ("buf_swing", ports(buffer, &[("A", "IN"), ("X", "x_swing")])),
            ("swing", deck::number(swing(edge))),
            ("step", deck::number(0.2e-12)),
            ("stop", deck::number(t0 + full + 3e-9)),
            ("edge", edge_name(edge).to_string()),
            ("in_level", deck::number(input / 100.0 * vdd)),
            ("out_level", deck::number(output_pct / 100.0 * vdd)),
        ];
        let deck = render("buf_1_into_pin.sp", &fills);
        let dir = common::fresh_folder("receiver", &format!("buf_1_into_{}_{}_{}", short, pin.to_lowercase(), edge_name(edge)));
        let log = common::run_ngspice(&dir, "buf_1_into_pin.sp", &deck);
        let reference = meas_value(&log, "delay_pin");
        for (label, name, value) in [("written", "delay_written", written(edge)), ("other edge's", "delay_other", written(other)), ("whole ramp's", "delay_swing", swing(edge))] {
            let delay = meas_value(&log, name);
            let error = percent(delay, reference);
            println!("buf_1 into {short} {pin} {}: into the pin {:.3} ps; into the {label} {:.4} fF {:.3} ps, {:+.2}%", edge_name(edge), reference * 1e12, value / FF, delay * 1e12, error);
            match name {
                "delay_written" if error.abs() > 5.0 => misses.push(format!("{short} {pin} {}: the written {:.4e} F gives {:+.2}% against the pin", edge_name(edge), value, error)),
                "delay_other" if error.abs() <= 5.0 => misses.push(format!("{short} {pin} {}: the other edge's {:.4e} F gives {:+.2}%, so a swapped edge would pass", edge_name(edge), value, error)),
                _ => {}
            }
        }
    }
    misses
}

#[test]
fn a_buf_1_sees_clkinv_8_a_as_its_written_capacitance() {
    let misses = buf_1_into_pin("sky130_fd_sc_hd__clkinv_8", "A", "Y", &[], |_| None);
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn a_buf_1_sees_ebufn_4_te_b_as_its_written_capacitance() {
    // A low: TE_B rising turns the driver off with Z driven low at the start, and TE_B falling turns it on
    // with Z held high at the start, as the enable points start it
    let misses = buf_1_into_pin("sky130_fd_sc_hd__ebufn_4", "TE_B", "Z", &[("A", false)], |edge| (edge == Edge::Fall).then_some(true));
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

// ---------------------------------------------------------------------------
// Missing or garbled current column
// ---------------------------------------------------------------------------

/// Window files of clkinv_8's arc with a 10 fF receiver, sampled every 0.1 ps: A ramps from 10 ps over
/// `full` ps and Y follows it inverted, with `names` naming the columns
fn capacitor_windows(dir: &std::path::Path, spec: &PointSpec, full: f64, stop: f64, names: &str) {
    let vdd = vdd();
    let ps = 1e-12;
    let into = 10.0 * FF * vdd / (full * ps);
    for (window, rising) in [(0, true), (1, false)] {
        let mut text = format!("time {}\n", names);
        let samples = (stop / ps * 10.0).ceil() as usize;
        for k in 0..=samples {
            let t = k as f64 * 0.1;
            let share = ((t - 10.0) / full).clamp(0.0, 1.0);
            let a = if rising { share * vdd } else { (1.0 - share) * vdd };
            let ramping = t > 10.0 && t < 10.0 + full;
            let current = if !ramping { 0.0 } else if rising { -into } else { into };
            text.push_str(&format!("{:e} {:e} {:e} 0 {:e}\n", t * ps, a, vdd - a, current));
        }
        std::fs::write(dir.join(flow::point_file(spec.id, window)), text).unwrap();
    }
}

#[test]
fn a_missing_or_garbled_current_column_fails_the_measure() {
    let header = header();
    let config = Config::load(&root()).unwrap();
    let arcs = arcs::enumerate(config.cells.cell("sky130_fd_sc_hd__clkinv_8").unwrap()).unwrap();
    let spec = PointSpec { kind: PointKind::Edges, id: 5, arc: 0, state: 0, slew: 60e-12, load: 1e-15, hold: 400e-12, step: 1e-12, entry: None };
    let (_, full) = flow::ramp(&header, spec.slew);
    let (_, stop) = flow::window(&header, &spec);
    let dir = common::fresh_folder("receiver", "columns");
    let measure = || flow::measure_point(&dir, &header, vdd(), &arcs[0], &spec, config.grid.settle_tolerance);

    // Whole file gives 10 fF
    capacitor_windows(&dir, &spec, full / 1e-12, stop, "v(a) v(y) i(vsup_vpwr) i(vpin_a)");
    let good = measure().unwrap_or_else(|e| panic!("{:#}", e));
    for (edge, measured) in [("rise", &good.input_rise), ("fall", &good.input_fall)] {
        for (piece, ours) in pieces(&measured.receiver) {
            assert!(compare(&format!("written file {} {}", edge, piece.name()), ours, 10.0 * FF).is_none());
        }
    }

    // The source's current under another name
    capacitor_windows(&dir, &spec, full / 1e-12, stop, "v(a) v(y) i(vsup_vpwr) i(vpin_b)");
    let error = format!("{:#}", measure().unwrap_err());
    assert!(error.contains("i(vpin_a)"), "{error}");

    // A row without its current
    capacitor_windows(&dir, &spec, full / 1e-12, stop, "v(a) v(y) i(vsup_vpwr) i(vpin_a)");
    let path = dir.join(flow::point_file(spec.id, 0));
    let text = read(&path);
    let row = text.lines().nth(700).unwrap().to_string();
    let cut = row.rsplit_once(' ').unwrap().0.to_string();
    std::fs::write(&path, text.replacen(&format!("{row}\n"), &format!("{cut}\n"), 1)).unwrap();
    let error = format!("{:#}", measure().unwrap_err());
    assert!(error.contains("fields"), "{error}");

    // A current that is not a number
    capacitor_windows(&dir, &spec, full / 1e-12, stop, "v(a) v(y) i(vsup_vpwr) i(vpin_a)");
    let path = dir.join(flow::point_file(spec.id, 1));
    let text = read(&path);
    let row = text.lines().nth(700).unwrap().to_string();
    let (head, _) = row.rsplit_once(' ').unwrap();
    std::fs::write(&path, text.replacen(&format!("{row}\n"), &format!("{head} nan\n"), 1)).unwrap();
    let error = format!("{:#}", measure().unwrap_err());
    assert!(error.contains("i(vpin_a) is not a finite number"), "{error}");
}

// ---------------------------------------------------------------------------
// Where the charge goes: after the ramp, and before the threshold
// ---------------------------------------------------------------------------

/// The waveform of a recorded point's input edge from its job's folder under build/runs
fn recorded_wave(model: &CellModel, record: &PointRecord, edge: Edge) -> (egwave::measure::Waveform, (f64, f64)) {
    let dir = root().join("build/runs").join(CORNER).join(model.short_name()).join(&record.job);
    let window = match (record.spec.kind, edge) {
        (PointKind::Edges, Edge::Rise) => 0,
        (PointKind::Edges, Edge::Fall) => 1,
        _ => 0,
    };
    flow::read_point(&dir, &header(), &record.spec, window).unwrap_or_else(|e| panic!("{:#}; run `egwave characterise` first", e))
}

#[test]
fn the_window_charge_less_the_full_swing_is_the_charge_after_the_ramp() {
    // a221oi_2 C1 falling at the pin-capacitance conditions, where the charge to the end of the window
    // (the pin capacitance's definition until the full swing took its place) lies furthest above the full
    // swing
    let config = Config::load(&root()).unwrap();
    let grid = &config.grid;
    let header = header();
    let vdd = vdd();
    let model = model("sky130_fd_sc_hd__a221oi_2");
    let a = model.arcs.iter().position(|x| x.related_pin == "C1").expect("no C1 arc");
    let arc = &model.arcs[a];
    let slews = &arc.tables[0].1.table.index_1;
    let slew_entry = slews.iter().position(|s| index::same_index(&[*s], &[grid.capacitance_slew().unwrap()])).expect("no capacitance slew");
    let entry = Some((slew_entry, grid.capacitance_load_point));
    let mut checked = 0;
    for record in model.points.iter().filter(|r| r.spec.arc == a && r.spec.entry == entry && arc.full_grid_states.contains(&r.spec.state)) {
        let Measure::Edges(m) = &record.measure else { continue };
        let (wave, (from, to)) = recorded_wave(&model, record, Edge::Fall);
        let (_, full) = flow::ramp(&header, record.spec.slew);
        let current = wave.column("i(vpin_c1)").unwrap();
        let after = -egwave::measure::integrate(&wave.time, current, from + full, to).unwrap() / -vdd;
        let whole = m.input_fall.input_charge / -vdd;
        let swing = m.input_fall.receiver.full_swing;
        let y = wave.column("v(y)").unwrap();
        let at_end = egwave::measure::value_at(&wave.time, y, from + full).unwrap();
        println!(
            "a221oi_2 C1 fall, state {}, {:.1} ps into {:.2} fF: full swing {:.4} fF + after the ramp {:.4} fF = {:.4} fF, to the window's end {:.4} fF; Y at the ramp's end ({:.1} ps) {:.3} V",
            arc.states[record.spec.state],
            record.spec.slew * 1e12,
            record.spec.load / FF,
            swing / FF,
            after / FF,
            (swing + after) / FF,
            whole / FF,
            (from + full) * 1e12,
            at_end
        );
        // the two charges make up the window's, and Y has not reached 98% of its rise when the ramp ends
        assert!((swing + after - whole).abs() <= 1e-6 * whole, "full swing plus the charge after the ramp is {:.6e} F, the window's {:.6e} F", swing + after, whole);
        assert!(at_end < 0.98 * vdd, "Y stands at {at_end:.3} V when the ramp ends");
        assert!(after > 0.1 * whole, "only {:.4} fF of {:.4} fF flows after the ramp", after / FF, whole / FF);
        checked += 1;
    }
    assert!(checked > 0, "no full-grid point of a221oi_2 C1 at the pin-capacitance entry");
}

#[test]
fn the_least_first_piece_of_each_cell_and_the_output_by_the_threshold() {
    // Coupling to the output lowers the first piece when the output moves with the input; each cell's
    // least entry, its output's move by the input's threshold crossing, and the piece again from its
    // waveform
    let header = header();
    let vdd = vdd();
    let files = result_files();
    for path in files {
        let model = CellModel::read(&path).unwrap_or_else(|e| panic!("{:#}", e));
        let mut least: Option<(f64, usize, Edge, usize, (usize, usize))> = None;
        for (a, arc) in model.arcs.iter().enumerate() {
            for table in arc.receiver.iter().filter(|t| t.piece == Piece::First) {
                let edge = if table.input_edge == "rise" { Edge::Rise } else { Edge::Fall };
                for (i, row) in table.table.values.iter().enumerate() {
                    for (j, &value) in row.iter().enumerate() {
                        if least.is_none_or(|l| value < l.0) {
                            least = Some((value, a, edge, table.states[i][j], (i, j)));
                        }
                    }
                }
            }
        }
        let (value, a, edge, state, entry) = least.unwrap_or_else(|| panic!("{} has no receiver table", model.name));
        let arc = &model.arcs[a];
        let kind = match arc.timing_type {
            TimingType::Combinational => PointKind::Edges,
            TimingType::ThreeStateEnable => PointKind::Enable,
            TimingType::ThreeStateDisable => PointKind::Release,
        };
        let record = model.points.iter().find(|r| r.spec.arc == a && r.spec.state == state && r.spec.entry == Some(entry) && r.spec.kind == kind).expect("no point behind the entry");
        let (wave, (from, _)) = recorded_wave(&model, record, edge);
        let (_, full) = flow::ramp(&header, record.spec.slew);
        let input = wave.column(&format!("v({})", arc.related_pin.to_ascii_lowercase())).unwrap();
        let current = wave.column(&format!("i(vpin_{})", arc.related_pin.to_ascii_lowercase())).unwrap();
        let again = flow::receiver(&wave.time, input, current, &header, vdd, edge, from, full).unwrap();
        let threshold = if edge == Edge::Rise { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall } / 100.0;
        let crossing = egwave::measure::crossing(&wave.time, input, threshold * vdd, edge, from).unwrap();
        let output = wave.column(&format!("v({})", arc.output.to_ascii_lowercase())).unwrap();
        let moved = egwave::measure::value_at(&wave.time, output, crossing).unwrap() - egwave::measure::value_at(&wave.time, output, from).unwrap();
        let input_moved = egwave::measure::value_at(&wave.time, input, crossing).unwrap() - egwave::measure::value_at(&wave.time, input, from).unwrap();
        println!(
            "{} least first piece {:+.4} fF: {} {} {}, {:.1} ps into {:.2} fF; by the threshold at {:.2} ps the input moved {:+.3} V and {} {:+.3} V",
            model.short_name(),
            value / FF,
            arc.key(),
            edge_name(edge),
            arc.states[state],
            record.spec.slew * 1e12,
            record.spec.load / FF,
            crossing * 1e12,
            input_moved,
            arc.output,
            moved
        );
        assert!((again.first - value).abs() <= 1e-9 * value.abs(), "{}: the waveform gives {:.6e} F, the table {:.6e} F", model.name, again.first, value);
    }
}
