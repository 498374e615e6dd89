// ---------------------------------------------------------------------------
// datasheet.rs  datasheets of the run against their sources
// ---------------------------------------------------------------------------

use egwave::config::Config;
use egwave::datasheet::{self, Datasheet, RunInputs, Signoff};
use egwave::measure::Edge;
use egwave::model::TableGroup;
use egwave::plot;
use egwave::sidecar;
use liberty_db::{DefaultCtx, Library};
use std::collections::BTreeMap;
use std::path::PathBuf;

const CORNER: &str = "tt_025C_1v80";
const INVERTER: &str = "sky130_fd_sc_hd__clkinv_8";
const BUFFER: &str = "sky130_fd_sc_hd__ebufn_4";
const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// The test runs before sign-off in tests/run_all, so it reads the run without signoff's report
fn inputs() -> (Config, RunInputs) {
    let config = Config::load(&root()).unwrap();
    let inputs = RunInputs::read(&root(), &config, CORNER, &Signoff::NotRun).unwrap_or_else(|e| panic!("{:#}; characterise, play back and run the solver check first", e));
    (config, inputs)
}

fn sheet(config: &Config, inputs: &RunInputs, cell: &str) -> Datasheet {
    datasheet::build(inputs, config.cells.cell(cell).unwrap()).unwrap_or_else(|e| panic!("datasheet of {cell}: {:#}", e))
}

/// Cells of the characterise list with results in this run
fn characterised(config: &Config) -> Vec<String> {
    let dir = root().join("build/results").join(CORNER);
    config.cells.characterise.iter().filter(|c| dir.join(format!("{c}.json")).exists()).cloned().collect()
}

// The body cells of the Markdown table row whose first two cells are given
fn row<'a>(markdown: &'a str, first: &str, second: &str) -> Vec<&'a str> {
    markdown
        .lines()
        .map(|l| l.trim_matches('|').split(" | ").map(str::trim).collect::<Vec<_>>())
        .find(|cells| cells.len() > 2 && cells[0] == first && cells[1] == second)
        .unwrap_or_else(|| panic!("no table row {first} | {second}"))
}

// ---------------------------------------------------------------------------
// Every plot
// ---------------------------------------------------------------------------

#[test]
fn every_plot_parses_and_holds_one_mark_a_point_of_its_series() {
    let (config, inputs) = inputs();
    let cells = characterised(&config);
    assert!(!cells.is_empty());
    let palette: Vec<String> = (0..12).map(plot::colour).collect();
    for cell in cells {
        let sheet = sheet(&config, &inputs, &cell);
        for section in ["## 1. Function and pins", "## 2. Timing", "## 3. Plots", "## 4. Accuracy"] {
            assert!(sheet.markdown.contains(section), "{cell} has no section {section:?}");
        }
        assert!(!sheet.figures.is_empty());
        for figure in &sheet.figures {
            roxmltree::Document::parse(&figure.svg).unwrap_or_else(|e| panic!("{} does not parse: {e}", figure.file));
            assert!(sheet.markdown.contains(&format!("]({})", figure.file)), "{} is not in the Markdown", figure.file);
            let counted = plot::marks(&figure.svg).unwrap();
            let mut expected: BTreeMap<String, usize> = BTreeMap::new();
            for series in &figure.series {
                *expected.entry(series.key.clone()).or_default() += series.points;
            }
            let drawn: BTreeMap<String, usize> = counted.into_iter().filter(|(key, _)| palette.iter().any(|c| key.ends_with(c.as_str()))).collect();
            assert_eq!(drawn, expected, "{}", figure.file);
        }
    }
}

#[test]
fn plots_hold_the_points_of_their_sources() {
    let (config, inputs) = inputs();
    let sheet = sheet(&config, &inputs, INVERTER);
    let results = datasheet::results(&root(), CORNER, INVERTER).unwrap();
    let arc = &results.arcs[0];
    let chart = |suffix: &str| {
        let file = format!("{INVERTER}_{suffix}.svg");
        sheet.figures.iter().find(|f| f.file == file).and_then(|f| f.chart.clone()).unwrap_or_else(|| panic!("no figure {file}"))
    };

    // A table plot: five slews, each with a point a load
    let delay = chart(&format!("{}_cell_rise", arc.key()));
    let loads = arc.table(TableGroup::CellRise).unwrap().table.index_2.len();
    assert_eq!(delay.series.len(), 5);
    assert!(delay.series.iter().all(|s| s.points.len() == loads));

    // A waveform plot: each waveform with its sidecar points, and three triangle series
    let wave = chart(&format!("{}_rise_wave_0", arc.key()));
    assert_eq!(wave.series.len(), 6);
    assert!(wave.series[3..].iter().all(|s| s.points.len() == 3 && s.mark == plot::Mark::Triangle));
}

// ---------------------------------------------------------------------------
// One value of each kind against its source
// ---------------------------------------------------------------------------

#[test]
fn a_section_two_delay_equals_the_liberty_read_by_liberty_db() {
    let (config, inputs) = inputs();
    let sheet = sheet(&config, &inputs, INVERTER);
    let text = std::fs::read_to_string(&inputs.liberty).unwrap();
    let library = Library::<DefaultCtx>::parse_lib(&text, None).unwrap();
    let cell = library.cell.iter().find(|c| c.name == INVERTER).expect("no clkinv_8 in the Liberty");
    let pin = cell.pin.iter().find(|p| p.name == "Y").expect("no pin Y");
    let timing = pin.timing.iter().next().expect("no timing group");
    let read = timing.cell_rise.as_ref().expect("no cell_rise");
    let (n1, n2) = (read.index_1.len(), read.index_2.len());

    // Columns: arc, edge, specify point, then the four corners, each "delay / slew" in ps
    let cells = row(&sheet.markdown, "A to Y, negative_unate, combinational", "rise");
    let delay = |k: usize| -> f64 { cells[k].split(" / ").next().unwrap().parse().unwrap() };
    let corners = [read.values[0], read.values[n2 - 1], read.values[(n1 - 1) * n2], read.values[n1 * n2 - 1]];
    for (k, ns) in corners.iter().enumerate() {
        let ps = ns * 1e3;
        assert!((delay(3 + k) - ps).abs() <= 0.005 + 1e-9 * ps.abs(), "corner {k}: datasheet {} ps, Liberty {ps} ps", delay(3 + k));
    }
    // the fastest slew's rise at the heaviest load is far from its light-load value, so a swapped corner shows
    assert!(delay(4) > 10.0 * delay(3));
}

#[test]
fn a_plotted_waveform_equals_the_sidecars() {
    let (config, inputs) = inputs();
    let sheet = sheet(&config, &inputs, INVERTER);
    let text = std::fs::read_to_string(root().join("build/lib").join(CORNER).join(format!("egwave_{CORNER}.ecsm.lib"))).unwrap();
    let read = sidecar::read(&text).unwrap();
    let arc = read.arcs.iter().find(|a| a.cell == INVERTER).unwrap();
    let sets = arc.sets.as_ref().unwrap();
    let fall = sets.iter().find(|s| s.edge == Edge::Fall).unwrap();
    let points = fall.waves[0][0].points().unwrap();
    let figure = sheet.figures.iter().find(|f| f.file == format!("{INVERTER}_{}_fall_wave_0.svg", arc.key())).unwrap();
    let plotted = &figure.chart.as_ref().unwrap().series[0];
    assert_eq!(plotted.name, format!("{:.2} fF", fall.loads[0] / FF));
    assert_eq!(plotted.points.len(), points.len());
    for (p, q) in plotted.points.iter().zip(&points) {
        assert!((p.0 - q.time / PS).abs() < 1e-9 && (p.1 - q.voltage).abs() < 1e-12, "plotted {p:?}, sidecar {q:?}");
    }

    // The falling output at the fastest slew and lightest load overshoots the supply before it falls
    let highest = &figure.chart.as_ref().unwrap().series[5];
    assert!(highest.points[0].1 > 1.8 + 0.1, "highest {} V", highest.points[0].1);
}

#[test]
fn a_plotted_receiver_capacitance_equals_the_sidecars() {
    let (config, inputs) = inputs();
    let sheet = sheet(&config, &inputs, BUFFER);
    let pin = inputs.sidecar.pins.iter().find(|p| p.cell == BUFFER && p.pin == "TE_B").unwrap();
    let tables = pin.receiver.as_ref().unwrap();
    let figure = sheet.figures.iter().find(|f| f.file == format!("{BUFFER}_TE_B_receiver.svg")).unwrap();
    let chart = figure.chart.as_ref().unwrap();
    let rise_full = tables.iter().find(|t| t.edge == Edge::Rise && t.threshold_pct == 100.0).unwrap();
    let series = chart.series.iter().find(|s| s.name == "rise full swing").unwrap();
    let last = rise_full.table.index_1.len() - 1;
    assert_eq!(series.points.len(), last + 1);
    assert!((series.points[last].1 - rise_full.table.values[last][0] / FF).abs() < 1e-9);
    assert!((series.points[last].0 - rise_full.table.index_1[last] / PS).abs() < 1e-6);
}

// ---------------------------------------------------------------------------
// Solver figures
// ---------------------------------------------------------------------------

#[test]
fn a_solver_row_equals_the_report() {
    let (config, inputs) = inputs();
    let sheet = sheet(&config, &inputs, INVERTER);
    let text = std::fs::read_to_string(root().join("build/reports/solver.csv")).unwrap();
    let header: Vec<&str> = text.lines().nth(1).unwrap().split(',').collect();
    let line = text.lines().find(|l| l.split(',').nth(1) == Some(INVERTER)).expect("no solver row of clkinv_8");
    let fields: Vec<&str> = line.split(',').collect();
    let field = |name: &str| fields[header.iter().position(|h| *h == name).unwrap_or_else(|| panic!("no column {name}"))];
    let value = |name: &str| -> f64 { field(name).parse().unwrap() };

    // Columns: case, receiver, arc, edge, slew, load, ngspice delay, then the errors in percent
    // against the larger of ngspice's magnitude and 40 ps
    let cells = row(&sheet.markdown, field("case"), field("receiver"));
    assert_eq!((cells[2], cells[3]), (field("arc"), field("edge")));
    let spice = value("spice_delay_ps");
    assert!((cells[6].parse::<f64>().unwrap() - spice).abs() <= 0.005 + 1e-9, "datasheet {} ps, report {spice} ps", cells[6]);
    let error = 100.0 * (value("solver_delay_ps") - spice) / spice.abs().max(40.0);
    assert!((cells[7].parse::<f64>().unwrap() - error).abs() <= 0.005 + 1e-9, "datasheet {}%, report {error}%", cells[7]);
    assert_eq!(cells[11], field("verdict"));
}

#[test]
fn a_cell_without_solver_cases_says_so() {
    let (config, mut inputs) = inputs();
    inputs.accuracy.solver.retain(|r| r.cell != INVERTER);
    let sheet = sheet(&config, &inputs, INVERTER);
    assert!(sheet.markdown.contains(&format!("holds no case of {INVERTER}, so there are no solver figures of it.")), "{}", sheet.markdown);
    assert!(!sheet.figures.iter().any(|f| f.file.ends_with("_hist_solver.svg")));
}

#[test]
fn an_arc_whose_solver_case_misses_is_named_in_section_two() {
    let (config, mut inputs) = inputs();
    let mut arc = None;
    for r in inputs.accuracy.solver.iter_mut().filter(|r| r.cell == INVERTER) {
        r.verdict = "miss".into();
        arc = Some(r.arc.clone());
    }
    let arc = arc.expect("no solver row of clkinv_8");
    let sheet = sheet(&config, &inputs, INVERTER);
    let start = sheet.markdown.find("## 2. Timing").unwrap();
    let end = sheet.markdown.find("## 3. Plots").unwrap();
    let expected = format!("The sidecar leaves out the waveforms of {arc}, because a transient solver case of it missed its bound");
    assert!(sheet.markdown[start..end].contains(&expected), "{}", &sheet.markdown[start..end]);
}

// ---------------------------------------------------------------------------
// Missing data
// ---------------------------------------------------------------------------

#[test]
fn a_pin_without_receiver_tables_fails_the_datasheet_by_name() {
    let (config, mut inputs) = inputs();
    inputs.sidecar.pins.retain(|p| !(p.cell == INVERTER && p.pin == "A"));
    let error = datasheet::build(&inputs, config.cells.cell(INVERTER).unwrap()).err().expect("the datasheet was written without A's receiver tables");
    assert!(format!("{:#}", error).contains("no receiver tables of pin A"), "{:#}", error);
}

#[test]
fn a_cell_without_playback_fails_the_datasheet_by_name() {
    let (config, mut inputs) = inputs();
    inputs.accuracy.playback.retain(|r| r.cell != INVERTER);
    let error = datasheet::build(&inputs, config.cells.cell(INVERTER).unwrap()).err().expect("the datasheet was written without playback");
    assert!(format!("{:#}", error).contains("no played figure of sky130_fd_sc_hd__clkinv_8"), "{:#}", error);
}

#[test]
fn a_missing_sign_off_report_fails() {
    let config = Config::load(&root()).unwrap();
    let missing = root().join("build/signoff/none/report.json");
    let error = RunInputs::read(&root(), &config, CORNER, &Signoff::Report(missing)).err().expect("a missing report was read");
    assert!(format!("{:#}", error).contains("no sign-off report at"), "{:#}", error);
}
