// ---------------------------------------------------------------------------
// verilog_models.rs  specify delays in Icarus against OpenSTA lookups
// ---------------------------------------------------------------------------

use egwave::model::{CellModel, TableGroup};
use egwave::verilog;
use std::path::{Path, PathBuf};
use std::process::Command;

const CORNER: &str = "tt_025C_1v80";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn model(cell: &str) -> CellModel {
    CellModel::read(&root().join("build/results").join(CORNER).join(format!("{}.json", cell))).unwrap_or_else(|e| panic!("{:#} (characterise first)", e))
}

/// OpenSTA's delays of one instance `u` of the cell in `top`, at the specify slew and load
fn opensta(dir: &Path, cell: &CellModel, top: &str, output: &str, edges: &[(&str, &str)]) -> Vec<f64> {
    let arc = cell.arcs.first().expect("a cell with no arc");
    let slew = verilog::middle(&arc.table(TableGroup::CellRise).unwrap().table.index_1).unwrap();
    let load = verilog::specify_load(cell).unwrap();
    std::fs::write(dir.join("top.v"), top).unwrap();
    let mut script = format!(
        "read_liberty {{{}}}\nread_verilog top.v\nlink_design top\nset_input_transition {:.9} [all_inputs]\nset_load {:.9} [get_ports {}]\n",
        root().join("build/lib").join(CORNER).join(format!("egwave_{}.lib", CORNER)).display(),
        slew * 1e9,
        load * 1e12,
        output.to_lowercase()
    );
    let mut pins: Vec<&str> = edges.iter().map(|(from, _)| from.split(' ').next().unwrap()).collect();
    pins.dedup();
    for pin in pins {
        script += &format!("report_dcalc -from u/{pin} -to u/{output} -digits 6\n");
    }
    let report = egwave::sta::run_script(dir, &script).unwrap_or_else(|e| panic!("{:#}", e));
    edges.iter().map(|(_, edge)| egwave::sta::dcalc_delay(&report, edge).unwrap() * 1e3).collect()
}

/// Output change times of an Icarus run of the cell's written model, with -gspecify
fn icarus(dir: &Path, cell: &str, bench: &str) -> Vec<(f64, String)> {
    std::fs::write(dir.join("bench.v"), bench).unwrap();
    let model = root().join("build/verilog").join(format!("{}.v", cell));
    assert!(model.exists(), "no {} (characterise first)", model.display());
    let compiled = Command::new("iverilog").args(["-gspecify", "-o", "bench.vvp", "bench.v"]).arg(&model).current_dir(dir).output().expect("cannot start iverilog");
    assert!(compiled.status.success() && compiled.stderr.is_empty(), "iverilog: {}", String::from_utf8_lossy(&compiled.stderr));
    let run = Command::new("vvp").args(["-n", "bench.vvp"]).current_dir(dir).output().expect("cannot start vvp");
    let text = String::from_utf8_lossy(&run.stdout).to_string();
    let changes: Vec<(f64, String)> = text
        .lines()
        .filter_map(|l| l.strip_prefix("change "))
        .map(|l| {
            let (time, level) = l.split_once(' ').unwrap_or_else(|| panic!("unparsed line `{l}`"));
            (time.trim().parse::<f64>().unwrap_or_else(|e| panic!("unparsed time `{time}`: {e}")), level.trim().to_string())
        })
        .collect();
    assert!(text.contains("done"), "the bench did not finish:\n{text}");
    changes
}

// Delay of the change to `level` that follows the input event at `at` ns, in ps
fn delay_after(changes: &[(f64, String)], at: f64, level: &str) -> f64 {
    let (time, _) = changes.iter().find(|(t, l)| *t > at && l == level).unwrap_or_else(|| panic!("no change to {level} after {at} ns in {changes:?}"));
    (time - at) * 1e3
}

// Icarus runs at the model's 1 ps precision, from delays written to 0.1 ps
const TOLERANCE_PS: f64 = 1.0;

fn compare(cell: &str, names: &[&str], played: &[f64], expected: &[f64]) {
    for (k, name) in names.iter().enumerate() {
        println!("{cell} {name}: Icarus {:.1} ps, OpenSTA {:.3} ps", played[k], expected[k]);
        assert!((played[k] - expected[k]).abs() <= TOLERANCE_PS, "{cell} {name}: Icarus {} ps, OpenSTA {} ps", played[k], expected[k]);
    }
}

#[test]
fn nand3_specify_delays_play_back_as_opensta_looks_them_up() {
    let cell = model("sky130_fd_sc_hd__nand3_1");
    let dir = tempfile::tempdir().unwrap();
    let top = "module top (a, b, c, y);\n  input a, b, c;\n  output y;\n  sky130_fd_sc_hd__nand3_1 u (.A(a), .B(b), .C(c), .Y(y));\nendmodule\n";
    let expected = opensta(dir.path(), &cell, top, "Y", &[("A rise", "A ^ -> Y v"), ("A fall", "A v -> Y ^")]);

    // A rises at 10 ns and falls at 20 ns with B and C high
    let bench = "`timescale 1ns/1ps\nmodule bench;\n  reg a = 0, b = 1, c = 1;\n  wire y;\n  sky130_fd_sc_hd__nand3_1 u (.Y(y), .A(a), .B(b), .C(c));\n\
                 always @(y) $display(\"change %0.4f %b\", $realtime, y);\n  initial begin #10 a = 1; #10 a = 0; #10 $display(\"done\"); $finish; end\nendmodule\n";
    let changes = icarus(dir.path(), &cell.name, bench);
    let played = [delay_after(&changes, 10.0, "0"), delay_after(&changes, 20.0, "1")];
    compare("nand3_1", &["A to Y fall", "A to Y rise"], &played, &expected);
}

#[test]
fn ebufn_specify_delays_play_back_as_opensta_looks_them_up() {
    let cell = model("sky130_fd_sc_hd__ebufn_4");
    let dir = tempfile::tempdir().unwrap();
    let top = "module top (a, te_b, z);\n  input a, te_b;\n  output z;\n  sky130_fd_sc_hd__ebufn_4 u (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n";
    let edges = [
        ("TE_B enable to 0", "TE_B v -> Z Z0"),
        ("TE_B disable from 0", "TE_B ^ -> Z 0Z"),
        ("TE_B enable to 1", "TE_B v -> Z Z1"),
        ("TE_B disable from 1", "TE_B ^ -> Z 1Z"),
        ("A fall", "A v -> Z v"),
        ("A rise", "A ^ -> Z ^"),
    ];
    let expected = opensta(dir.path(), &cell, top, "Z", &edges);

    // Enable low, disable, enable high, disable, then A low and high while enabled
    let bench = "`timescale 1ns/1ps\nmodule bench;\n  reg a = 0, te = 1;\n  wire z;\n  sky130_fd_sc_hd__ebufn_4 u (.Z(z), .A(a), .TE_B(te));\n\
                 always @(z) $display(\"change %0.4f %b\", $realtime, z);\n\
                 initial begin #10 te = 0; #10 te = 1; #10 a = 1; #10 te = 0; #10 te = 1; #10 te = 0; #10 a = 0; #10 a = 1; #10 $display(\"done\"); $finish; end\nendmodule\n";
    let changes = icarus(dir.path(), &cell.name, bench);
    let played = [
        delay_after(&changes, 10.0, "0"),
        delay_after(&changes, 20.0, "z"),
        delay_after(&changes, 40.0, "1"),
        delay_after(&changes, 50.0, "z"),
        delay_after(&changes, 70.0, "0"),
        delay_after(&changes, 80.0, "1"),
    ];
    compare("ebufn_4", &edges.map(|(name, _)| name), &played, &expected);
}

#[test]
fn mux2i_edge_paths_play_back_as_opensta_looks_them_up() {
    let cell = model("sky130_fd_sc_hd__mux2i_1");
    let dir = tempfile::tempdir().unwrap();
    let top = "module top (a0, a1, s, y);\n  input a0, a1, s;\n  output y;\n  sky130_fd_sc_hd__mux2i_1 u (.A0(a0), .A1(a1), .S(s), .Y(y));\nendmodule\n";
    let edges = [("S rise, negative", "S ^ -> Y v"), ("S fall, negative", "S v -> Y ^"), ("S rise, positive", "S ^ -> Y ^"), ("S fall, positive", "S v -> Y v")];
    let expected = opensta(dir.path(), &cell, top, "Y", &edges);

    // S up and down with A0 low and A1 high (Y follows S inverted), then with A0 high and A1 low
    let bench = "`timescale 1ns/1ps\nmodule bench;\n  reg a0 = 0, a1 = 1, s = 0;\n  wire y;\n  sky130_fd_sc_hd__mux2i_1 u (.Y(y), .A0(a0), .A1(a1), .S(s));\n\
                 always @(y) $display(\"change %0.4f %b\", $realtime, y);\n\
                 initial begin #10 s = 1; #10 s = 0; #10 a0 = 1; a1 = 0; #10 s = 1; #10 s = 0; #10 $display(\"done\"); $finish; end\nendmodule\n";
    let changes = icarus(dir.path(), &cell.name, bench);
    let played = [delay_after(&changes, 10.0, "0"), delay_after(&changes, 20.0, "1"), delay_after(&changes, 40.0, "1"), delay_after(&changes, 50.0, "0")];
    compare("mux2i_1", &edges.map(|(name, _)| name), &played, &expected);
}
