// ---------------------------------------------------------------------------
// designs.rs  SDF values against OpenSTA and a hand Elmore delay
// ---------------------------------------------------------------------------

use egwave::rcnet;
use liberty_db::{DefaultCtx, Library};
use std::path::{Path, PathBuf};

const CORNER: &str = "tt_025C_1v80";
const DESIGN: &str = "path_sample";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {} (run egwave designs first): {}", path.display(), e))
}

fn liberty() -> PathBuf {
    root().join("build/lib").join(CORNER).join(format!("egwave_{}.lib", CORNER))
}

fn sdf() -> String {
    read(&root().join("build/sdf").join(format!("{}_{}.sdf", DESIGN, CORNER)))
}

/// The first value of each triple of an instance's IOPATH (or a top INTERCONNECT) line
fn sdf_values(sdf: &str, instance: Option<&str>, head: &str) -> Vec<f64> {
    let section = match instance {
        Some(name) => sdf.split(&format!("(INSTANCE {})", name)).nth(1).unwrap_or_else(|| panic!("no instance {name} in the SDF")).split("(CELL").next().unwrap(),
        None => sdf,
    };
    let lines: Vec<&str> = section.lines().filter(|l| l.trim().starts_with(head)).collect();
    assert_eq!(lines.len(), 1, "no single `{head}` line in the SDF");
    lines[0]
        .split('(')
        .skip(2)
        .map(|triple| triple.split(':').next().unwrap().parse().unwrap_or_else(|e| panic!("unparsed `{triple}`: {e}")))
        .collect()
}

/// A pin's (rise, fall) capacitance in farads
fn pin_capacitance(library: &Library<DefaultCtx>, cell: &str, pin: &str) -> (f64, f64) {
    let cell = library.cell.iter().find(|c| c.name == cell).unwrap_or_else(|| panic!("no {cell} in the Liberty"));
    let pin = cell.pin.iter().find(|p| p.name == pin).unwrap_or_else(|| panic!("no pin {pin}"));
    (pin.rise_capacitance.expect("pin without rise_capacitance") * 1e-12, pin.fall_capacitance.expect("pin without fall_capacitance") * 1e-12)
}

#[test]
fn iopaths_match_opensta_at_the_same_slew_and_lumped_load() {
    let sdf = sdf();
    let wires = rcnet::read(&root().join("tests/cases/designs").join(format!("{}.rc", DESIGN))).unwrap();

    // OpenSTA with the same Liberty and no SDF: the wires as lumped net loads, the ports at 100 ps
    let dir = tempfile::tempdir().unwrap();
    let mut script = format!(
        "read_liberty {{{}}}\nread_verilog {{{}}}\nlink_design {}\nset_input_transition {} [all_inputs]\n",
        liberty().display(),
        root().join("tests/cases/designs").join(format!("{}.v", DESIGN)).display(),
        DESIGN,
        egwave::designs::INPUT_TRANSITION * 1e9
    );
    for wire in &wires {
        script += &format!("set_load {:.9} [get_nets {}]\n", wire.wire_capacitance() * 1e12, wire.name);
    }

    // u2 is driven through an RC net by u1, u5 is ebufn_4 with its own pin capacitance on its net,
    // and its TE_B comes from u10; each entry gives the SDF value's place and OpenSTA's edges
    let arcs: [(&str, &str, &str, Vec<(usize, &str)>); 3] = [
        ("u2", "A", "Y", vec![(0, "A v -> Y ^"), (1, "A ^ -> Y v")]),
        ("u5", "A", "Z", vec![(0, "A ^ -> Z ^"), (1, "A v -> Z v")]),
        ("u5", "TE_B", "Z", vec![(2, "TE_B ^ -> Z 0Z"), (3, "TE_B v -> Z Z1"), (4, "TE_B ^ -> Z 1Z"), (5, "TE_B v -> Z Z0")]),
    ];
    for (instance, from, to, _) in &arcs {
        script += &format!("puts \"== {instance} {from}\"\nreport_dcalc -from {instance}/{from} -to {instance}/{to} -digits 6\n");
    }
    let report = egwave::sta::run_script(dir.path(), &script).unwrap_or_else(|e| panic!("{:#}", e));
    for (instance, from, to, edges) in &arcs {
        let section = report.split(&format!("== {instance} {from}\n")).nth(1).unwrap().split("\n== ").next().unwrap();
        let written = sdf_values(&sdf, Some(instance), &format!("(IOPATH {from} {to} "));

        // within 0.1%: a factor of 2, a swapped edge or a lost pin capacitance shows
        for (place, edge) in edges {
            let opensta = egwave::sta::dcalc_delay(section, edge).unwrap();
            println!("{instance} {edge}: SDF {:.6} ns, OpenSTA {:.6} ns", written[*place], opensta);
            let error = (written[*place] - opensta).abs() / opensta;
            assert!(error < 1e-3, "{instance} {edge}: SDF {} ns, OpenSTA {} ns", written[*place], opensta);
        }
        let values: Vec<f64> = edges.iter().map(|(place, _)| written[*place]).collect();
        assert!(values.iter().enumerate().all(|(i, a)| values[i + 1..].iter().all(|b| (a - b).abs() > 1e-3)), "{instance} {from}: values too close to tell a swap");
    }
}

#[test]
fn an_interconnect_is_the_hand_elmore_delay() {
    let library = Library::<DefaultCtx>::parse_lib(&read(&liberty()), None).unwrap();
    let buffer = pin_capacitance(&library, "sky130_fd_sc_hd__buf_1", "A");
    let inverter = pin_capacitance(&library, "sky130_fd_sc_hd__clkinv_8", "A");
    let sdf = sdf();

    // n5 of path_sample.rc: u5:Z -80- n5:1 (6 fF), then 150 ohm to n5:2 (4 fF) and 60 ohm to u6:A
    // (1 fF and buf_1's pin), and 400 ohm to u7:A (5 fF and clkinv_8's pin); a rising edge takes each
    // pin's rise_capacitance and a falling one its fall_capacitance
    for (k, (buffer, inverter)) in [(buffer.0, inverter.0), (buffer.1, inverter.1)].into_iter().enumerate() {
        let edge = ["rise", "fall"][k];
        let near = 6e-15 + 4e-15 + 1e-15 + buffer + 5e-15 + inverter;
        let to_inverter = 80.0 * near + 400.0 * (5e-15 + inverter);
        let to_buffer = 80.0 * near + 150.0 * (4e-15 + 1e-15 + buffer) + 60.0 * (1e-15 + buffer);
        for (load, hand) in [("u7/A", to_inverter), ("u6/A", to_buffer)] {
            let written = sdf_values(&sdf, None, &format!("(INTERCONNECT u5/Z {} ", load))[k] * 1e-9;
            println!("u5/Z to {load} {edge}: SDF {:.3} ps, hand {:.3} ps", written * 1e12, hand * 1e12);
            assert!((written - hand).abs() <= 1e-3 * hand, "u5/Z to {load} {edge}: SDF {written:e} s, hand {hand:e} s");
        }
    }
    // the two edges' Elmore delays to u7/A lie further apart than the bound, so a swapped edge would show
    let to_u7 = sdf_values(&sdf, None, "(INTERCONNECT u5/Z u7/A ");
    assert!((to_u7[0] - to_u7[1]).abs() > 2e-3 * to_u7[0], "u5/Z to u7/A: rise {} ns, fall {} ns", to_u7[0], to_u7[1]);
}

#[test]
fn opensta_reads_the_spef_as_written() {
    let spef = root().join("build/spef").join(format!("{}.spef", DESIGN));
    assert!(spef.exists(), "no {} (run egwave designs first)", spef.display());
    let sdf = sdf();

    // The path from in_a to out_m passes the first load of every RC net
    let dir = tempfile::tempdir().unwrap();
    let script = format!(
        "read_liberty {{{}}}\nread_verilog {{{}}}\nlink_design {}\nread_spef {{{}}}\n\
         create_clock -name clk -period 10\nset_input_delay 0 -clock clk [all_inputs]\nset_output_delay 0 -clock clk [all_outputs]\n\
         set_input_transition {} [all_inputs]\nreport_net -digits 6 n5\nreport_checks -from in_a -to out_m -fields {{slew input_pins}} -digits 6 -path_delay max\n",
        liberty().display(),
        root().join("tests/cases/designs").join(format!("{}.v", DESIGN)).display(),
        DESIGN,
        spef.display(),
        egwave::designs::INPUT_TRANSITION * 1e9
    );
    let report = egwave::sta::run_script(dir.path(), &script).unwrap_or_else(|e| panic!("{:#}", e));

    // n5's wire capacitance, 6 + 4 + 1 + 5 fF in path_sample.rc; OpenSTA prints one value or a range,
    // `least-greatest`
    let wire = report.lines().find_map(|l| l.trim().strip_prefix("Wire capacitance:")).expect("no wire capacitance");
    let ends: Vec<f64> = wire.trim().split('-').map(|v| v.parse().unwrap_or_else(|_| panic!("unparsed wire capacitance `{wire}`"))).collect();
    assert!(matches!(ends.len(), 1 | 2), "unparsed wire capacitance `{wire}`");
    for end in ends {
        assert!((end - 0.016).abs() < 1e-9, "OpenSTA reads {wire} pF of wire on n5");
    }

    // OpenSTA's own wire delays from the SPEF against the SDF's Elmore delays of the same edge, each
    // with the load pins at that edge's capacitance
    for (driver, load) in [("u1/X", "u2/A"), ("u3/Y", "u4/B"), ("u5/Z", "u6/A")] {
        let line = report.lines().find(|l| l.contains(&format!(" {} (", load))).unwrap_or_else(|| panic!("no {load} on the path:\n{report}"));
        let numbers: Vec<f64> = line.split_whitespace().filter_map(|w| w.parse().ok()).collect();
        let opensta = numbers[numbers.len() - 2];
        let words: Vec<&str> = line.split_whitespace().collect();
        let k = if words.contains(&"^") {
            0
        } else if words.contains(&"v") {
            1
        } else {
            panic!("no edge mark on `{line}`")
        };
        let written = sdf_values(&sdf, None, &format!("(INTERCONNECT {driver} {load} "))[k];
        println!("{driver} to {load} {}: SDF {:.3} ps, OpenSTA from the SPEF {:.3} ps", ["rise", "fall"][k], written * 1e3, opensta * 1e3);
        assert!((written - opensta).abs() <= 0.01 * opensta, "{driver} to {load}: SDF {written} ns, OpenSTA {opensta} ns");
    }
}

// Instances of a Yosys-mapped netlist: (cell, name, pin to net)
fn mapped_instances(text: &str) -> Vec<(String, String, Vec<(String, String)>)> {
    let mut instances = Vec::new();
    for block in text.split(';') {
        let block = block.trim();
        let Some(head) = block.lines().next().filter(|l| l.trim().starts_with("sky130_fd_sc_hd__")) else { continue };
        let words: Vec<&str> = head.split_whitespace().collect();
        assert!(words.len() >= 2, "unparsed instance head `{head}`");
        let pins = block
            .lines()
            .skip(1)
            .filter_map(|l| l.trim().strip_prefix('.'))
            .map(|l| {
                let (pin, rest) = l.split_once('(').unwrap_or_else(|| panic!("unparsed pin `{l}`"));
                (pin.to_string(), rest.split(')').next().unwrap().trim().to_string())
            })
            .collect();
        instances.push((words[0].to_string(), words[1].to_string(), pins));
    }
    instances
}

#[test]
fn a_gate_after_clkinv_8_in_addsel4_is_timed_at_the_inverters_slew() {
    let mapped = root().join("build/designs").join(CORNER).join("addsel4_mapped.v");
    let instances = mapped_instances(&read(&mapped));
    let inverted: Vec<&String> = instances.iter().filter(|i| i.0 == "sky130_fd_sc_hd__clkinv_8").flat_map(|i| i.2.iter().filter(|p| p.0 == "Y").map(|p| &p.1)).collect();
    assert!(!inverted.is_empty(), "addsel4 maps no clkinv_8");
    let (_, gate, pins) = instances
        .iter()
        .find(|i| i.0 == "sky130_fd_sc_hd__nand2_1" && i.2.iter().any(|p| p.0 == "A" && inverted.contains(&&p.1)))
        .expect("no nand2_1 whose A a clkinv_8 drives");
    let net = &pins.iter().find(|p| p.0 == "A").unwrap().1;

    // OpenSTA from the Liberty alone, the ports at 100 ps, against the SDF's IOPATH (rise, then fall)
    let dir = tempfile::tempdir().unwrap();
    let script = format!(
        "read_liberty {{{}}}\nread_verilog {{{}}}\nlink_design addsel4\nset_input_transition {} [all_inputs]\nreport_dcalc -from {gate}/A -to {gate}/Y -digits 6\n",
        liberty().display(),
        mapped.display(),
        egwave::designs::INPUT_TRANSITION * 1e9
    );
    let report = egwave::sta::run_script(dir.path(), &script).unwrap_or_else(|e| panic!("{:#}", e));
    let sdf = read(&root().join("build/sdf").join(format!("addsel4_{}.sdf", CORNER)));
    let written = sdf_values(&sdf, Some(gate), "(IOPATH A Y ");
    for (place, edges) in [(0, "A v -> Y ^"), (1, "A ^ -> Y v")] {
        let section = report.split(&format!("\n{edges}\n")).nth(1).unwrap_or_else(|| panic!("no {edges} in the report"));
        let slew: f64 = section
            .lines()
            .find_map(|l| l.split("input_net_transition = ").nth(1))
            .expect("no input transition")
            .trim()
            .parse()
            .unwrap();
        let opensta = egwave::sta::dcalc_delay(&report, edges).unwrap();
        println!("{gate}/A on {net} {edges}: input slew {:.3} ps, SDF {:.6} ns, OpenSTA {:.6} ns", slew * 1e3, written[place], opensta);

        // the inverter's slew, not zero, and the SDF at the same slew within 0.1%
        assert!(slew > 0.010, "{gate}/A {edges}: OpenSTA's input slew {slew} ns lies below the first slew point");
        assert!((written[place] - opensta).abs() < 1e-3 * opensta, "{gate} {edges}: SDF {} ns, OpenSTA {} ns", written[place], opensta);
    }
}
