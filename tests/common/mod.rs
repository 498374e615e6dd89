// ---------------------------------------------------------------------------
// common  helpers shared by the integration tests that run ngspice
// ---------------------------------------------------------------------------
#![allow(dead_code)]

use egwave::config::Config;
use egwave::extract::{self, Extraction};
use egwave::flow::{self, CellSetup, Settings};
use egwave::kit::{self, KitHeader};
use egwave::model::{Measure, PointSpec};
use egwave::{arcs, report, spice};
use std::path::{Path, PathBuf};
use std::process::Command;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A"))
}

pub fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {}", path.display(), e))
}

/// An empty folder of the test's own under the target's temporary folder
pub fn fresh_folder(group: &str, name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The value ngspice printed for one .meas line, as `name = value ...`
pub fn meas_value(log: &str, name: &str) -> f64 {
    let found: Vec<&str> = log
        .lines()
        .filter_map(|line| line.split_once('='))
        .filter(|(left, _)| left.trim().eq_ignore_ascii_case(name))
        .map(|(_, right)| right.split_whitespace().next().unwrap_or(""))
        .collect();
    assert_eq!(found.len(), 1, "ngspice printed {} results for {}", found.len(), name);
    found[0].parse().unwrap_or_else(|_| panic!("{} = {:?} is not a number", name, found[0]))
}

/// Writes `deck` as `file` in `dir`, runs it in batch mode with one thread, and returns ngspice's
/// output; an exit status other than success or an error line fails the test
pub fn run_ngspice(dir: &Path, file: &str, deck: &str) -> String {
    std::fs::write(dir.join(file), deck).unwrap();
    std::fs::write(dir.join(".spiceinit"), spice::SPINIT).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", file])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("cannot start ngspice; is it on PATH?");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join("ngspice.log"), &log).unwrap();
    assert!(output.status.success(), "ngspice exited with {} in {}", output.status, dir.display());
    if let Some(line) = log.lines().find(|line| spice::is_error_line(line)) {
        panic!("ngspice reported {:?} in {}", line, dir.display());
    }
    log
}

/// A case within its bound passes while signoff/pending has no row for it. One that misses passes
/// only while its row `miss:NAME` stands and gives every measured error.
pub fn pending_verdict(name: &str, misses: &[String], pending: &[report::PendingRow]) -> Result<String, String> {
    let key = format!("miss:{name}");
    let row = pending.iter().find(|r| r.key == key);
    match (misses.is_empty(), row) {
        (true, None) => Ok(format!("{name}: within its bound")),
        (true, Some(_)) => Err(format!("{name} is within its bound, but signoff/pending still lists {key}; remove the row")),
        (false, Some(row)) => match misses.iter().find(|miss| !row.reason.contains(miss.as_str())) {
            Some(miss) => Err(format!("signoff/pending lists {key}, but its reason does not give the measured {miss}: {}", row.reason)),
            None => Ok(format!("{name} misses ({}), as signoff/pending lists", misses.join(", "))),
        },
        (false, None) => Err(format!("{name} misses its bound ({}) and signoff/pending has no row {key}", misses.join(", "))),
    }
}

/// Runs points of one cell through the flow's own deck in one job and returns the job's folder; a point
/// that ngspice fails fails the test
pub fn run_flow_job(settings: &Settings, config: &Config, setup: &CellSetup, header: &KitHeader, label: &str, points: &[PointSpec]) -> PathBuf {
    let corner = config.corner(&settings.corner).unwrap();
    let light = config.grid.load_first_pf * 1e-12;
    let job = flow::render_job(settings, corner, config, setup, header, label, points, light).unwrap_or_else(|e| panic!("{:#}", e));
    let result = spice::run_job(&job).unwrap_or_else(|e| panic!("{:#}", e));
    for p in points {
        if let Err(reason) = &result.points[&p.id] {
            panic!("point {} failed in {}: {}", p.id, job.dir.display(), reason);
        }
    }
    job.dir
}

/// Runs points of one cell on `netlist` through the flow's own deck in one job under `dir`, and measures
/// each as the flow does; a point that fails to run or to measure fails the test
pub fn flow_measures(corner: &str, cell: &str, netlist: String, dir: PathBuf, points: &[PointSpec]) -> Vec<Measure> {
    let pdk_root = pdk_root();
    let config = Config::load(&root()).unwrap();
    let vdd = config.corner(corner).unwrap().vdd;
    let header = kit::read_header(&kit::kit_liberty_path(&pdk_root, flow::KIT_LIBRARY, corner).unwrap()).unwrap();
    let settings = Settings { root: root(), pdk_root: pdk_root.clone(), corner: corner.into(), cells: vec![cell.into()], workers: 1, extraction: Extraction::C };
    let cell = config.cells.cell(cell).unwrap().clone();
    let arcs = arcs::enumerate(&cell).unwrap();
    let ports = extract::kit_ports(&pdk_root, &cell.name).unwrap();
    let setup = CellSetup { cell, arcs, netlist, ports, dir };

    let job = run_flow_job(&settings, &config, &setup, &header, "points", points);
    points
        .iter()
        .map(|p| flow::measure_any(&job, &header, vdd, &setup.arcs[p.arc], p, &config.grid).unwrap_or_else(|e| panic!("point {}: {:#}", p.id, e)))
        .collect()
}
