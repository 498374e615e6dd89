// ---------------------------------------------------------------------------
// causes.rs  the kit's own netlist through the flow's decks
// ---------------------------------------------------------------------------

use super::compare::{Basis, Entry, Own};
use super::reader::{Cell, Shape};
use crate::arcs::{self, TimingType};
use crate::config::Config;
use crate::extract::{self, Devices, Extraction};
use crate::flow::{self, CellSetup, Settings};
use crate::histogram;
use crate::kit::KitHeader;
use crate::model::{CellModel, Measure, PointKind, PointSpec, TableGroup};
use crate::spice::{self, Job};
use crate::table::Table2;
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;

/// A gap to the kit's table below this is too small to share out
pub const SHARE_FLOOR: f64 = 1e-12;

// Job labels, in the cell's folder of build/runs/CORNER/kit/
pub const EXTRACTED: &str = "extracted";
pub const KIT_NETLIST: &str = "kit_netlist";

// ---------------------------------------------------------------------------
// Netlists
// ---------------------------------------------------------------------------

/// The kit's netlist of a cell beside the extracted one
#[derive(Clone, Debug)]
pub struct NetlistCheck {
    pub kit: Devices,
    pub extracted: Devices,
}

impl NetlistCheck {
    pub fn ports_agree(&self) -> bool {
        self.kit.ports == self.extracted.ports
    }

    pub fn models_agree(&self) -> bool {
        let models = |d: &Devices| d.transistors.iter().map(|t| t.0.clone()).collect::<Vec<_>>();
        models(&self.kit) == models(&self.extracted)
    }

    pub fn sizes_agree(&self) -> bool {
        let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
        self.kit.transistors.len() == self.extracted.transistors.len()
            && self.kit.transistors.iter().zip(&self.extracted.transistors).all(|(k, e)| k.0 == e.0 && same(k.1, e.1) && same(k.2, e.2))
    }

    pub fn usable(&self) -> bool {
        self.ports_agree() && self.models_agree() && self.sizes_agree()
    }

    /// What was found, in a sentence or two
    pub fn finding(&self) -> String {
        let mut models: Vec<(String, usize)> = Vec::new();
        for (model, _, _) in &self.kit.transistors {
            match models.iter_mut().find(|(m, _)| m == model) {
                Some((_, n)) => *n += 1,
                None => models.push((model.clone(), 1)),
            }
        }
        let models = models.iter().map(|(m, n)| format!("{n} {m}")).collect::<Vec<_>>().join(", ");
        let ports = if self.ports_agree() {
            format!("The ports ({}) stand in the same order in both.", self.kit.ports.join(" "))
        } else {
            format!("The ports differ: the kit's netlist has {} and the extracted one {}.", self.kit.ports.join(" "), self.extracted.ports.join(" "))
        };
        let devices = if self.models_agree() && self.sizes_agree() {
            format!("Both hold the same {} transistors ({}) with the same W and L.", self.kit.transistors.len(), models)
        } else if self.models_agree() {
            format!("Both hold the same transistor models ({}), but their W and L differ.", models)
        } else {
            format!("The transistor models differ: the kit's netlist holds {} and the extracted one {}.", self.kit.transistors.len(), self.extracted.transistors.len())
        };
        let parasitics = |d: &Devices| match (d.capacitors, d.with_areas) {
            (0, 0) => "holds no capacitor and gives no transistor its source and drain areas".to_string(),
            (c, a) => format!("holds {} capacitors ({:.2} fF in all) and gives {} of its {} transistors their source and drain areas", c, d.capacitance_ff, a, d.transistors.len()),
        };
        format!("{} {} The kit's netlist {}, and the extracted one {}.", ports, devices, parasitics(&self.kit), parasitics(&self.extracted))
    }
}

pub fn check_netlists(kit: &str, extracted: &str) -> Result<NetlistCheck> {
    Ok(NetlistCheck { kit: extract::devices(kit).context("the kit's netlist")?, extracted: extract::devices(extracted).context("the extracted netlist")? })
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

/// A place of the kit's delay tables that both netlists run at
#[derive(Clone, Debug, PartialEq)]
pub struct Place {
    pub entry: (usize, usize),
    pub slew: f64,
    /// the deck's load: the kit's index point less its own output capacitance
    pub external: f64,
    /// our index point at the same external load
    pub index: f64,
    /// the slowest side state of our tables there, for the output's rising and falling edge
    pub rise_state: usize,
    pub fall_state: usize,
}

/// The four corners and the centre of a table of `rows` by `columns`
pub fn corners_and_centre(rows: usize, columns: usize) -> Vec<(usize, usize)> {
    let mut out = vec![(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), (rows / 2, columns / 2)];
    out.dedup();
    out
}

// The entry of an index nearest to x, on a log scale
fn nearest(index: &[f64], x: f64) -> usize {
    let distance = |v: f64| (v.max(f64::MIN_POSITIVE) / x.max(f64::MIN_POSITIVE)).ln().abs();
    (0..index.len()).min_by(|&a, &b| distance(index[a]).total_cmp(&distance(index[b]))).unwrap_or(0)
}

/// The places of a kit table at its corners and centre, each with our slowest states at our nearest entry
pub fn places(model: &CellModel, arc: usize, kit: &Table2, own: Option<Own>) -> Result<Vec<Place>> {
    let ours = &model.arcs[arc].tables.first().with_context(|| format!("{} arc {} has no table", model.name, arc))?.1.table;
    let own = own.unwrap_or(Own { ours: 0.0, kit: 0.0 });
    let mut out = Vec::new();
    for (i, j) in corners_and_centre(kit.index_1.len(), kit.index_2.len()) {
        let (slew, external) = (kit.index_1[i], kit.index_2[j] - own.kit);
        ensure!(external > 0.0, "{}: the kit's index point {:.5} pF lies below its own output capacitance", model.name, kit.index_2[j] * 1e12);
        let index = external + own.ours;
        let (a, b) = (nearest(&ours.index_1, slew), nearest(&ours.index_2, index));
        let state = |table: &Vec<Vec<usize>>| table.get(a).and_then(|row| row.get(b)).copied().with_context(|| format!("{} arc {} has no slowest state at entry ({a}, {b})", model.name, arc));
        out.push(Place { entry: (i, j), slew, external, index, rise_state: state(&model.arcs[arc].slowest_rise)?, fall_state: state(&model.arcs[arc].slowest_fall)? });
    }
    Ok(out)
}

/// The points that run the places, one a place and state; a point past our last load holds longer in
/// proportion, because our grid points around it set its hold
pub fn points(model: &CellModel, arc: usize, places: &[Place]) -> Result<Vec<PointSpec>> {
    let last = *model.arcs[arc].tables.first().context("arc without a table")?.1.table.index_2.last().context("empty index")?;
    let mut out: Vec<PointSpec> = Vec::new();
    for place in places {
        for state in [place.rise_state, place.fall_state] {
            if out.iter().any(|p| p.slew == place.slew && p.load == place.external && p.state == state) {
                continue;
            }
            let mut point = flow::point_between(model, arc, state, PointKind::Edges, out.len(), place.slew, place.index, place.external)?;
            point.hold *= (place.index / last).max(1.0);
            out.push(point);
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// The arc of a cell whose delay tables miss the kit's most, by the median of their errors at the kit's
/// index points: a combinational arc that both libraries and our results hold
pub fn worst_arc(model: &CellModel, entries: &[Entry]) -> Result<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (a, arc) in model.arcs.iter().enumerate().filter(|(_, arc)| arc.timing_type == TimingType::Combinational && arc.when.is_none()) {
        let own: Vec<&Entry> = entries.iter().filter(|e| e.basis == Basis::Index && e.arc == arc.key() && (e.table == "cell_rise" || e.table == "cell_fall")).collect();
        if own.is_empty() {
            continue;
        }
        let median = super::compare::summary(&own, Entry::place)?.median;
        if best.is_none_or(|(_, m)| median > m) {
            best = Some((a, median));
        }
    }
    best.map(|(a, _)| a).with_context(|| format!("{}: no combinational arc has delay tables in both libraries", model.name))
}

/// One cell's runs: its arc, places, points and the two jobs, with both libraries' delay tables of the
/// arc (cell_rise, then cell_fall)
pub struct CellRuns {
    pub cell: String,
    pub arc_key: String,
    pub states: Vec<String>,
    pub places: Vec<Place>,
    pub points: Vec<PointSpec>,
    pub setups: [CellSetup; 2],
    pub jobs: [Job; 2],
    pub kit_tables: [Table2; 2],
    pub our_tables: [Table2; 2],
    pub own: Own,
}

/// The jobs of one cell: the same points on the extracted netlist and on the kit's, through the flow's
/// own decks, in build/runs/CORNER/kit/CELL/
#[allow(clippy::too_many_arguments)]
pub fn cell_runs(settings: &Settings, config: &Config, header: &KitHeader, model: &CellModel, kit: &Cell, entries: &[Entry], own: Option<Own>, kit_netlist: &str) -> Result<CellRuns> {
    let corner = config.corner(&settings.corner)?;
    let cell = config.cells.cell(&model.name)?.clone();
    let arcs = arcs::enumerate(&cell)?;
    ensure!(arcs.len() == model.arcs.len(), "{}: {} arcs in the results, {} in config/cells.toml", model.name, model.arcs.len(), arcs.len());
    for (a, b) in arcs.iter().zip(&model.arcs) {
        ensure!(a.key() == b.key() && a.states.iter().map(|s| s.label()).eq(b.states.iter().cloned()), "{}: arc {} of the results is not arc {} of config/cells.toml", model.name, b.key(), a.key());
    }

    let arc = worst_arc(model, entries)?;
    let key = model.arcs[arc].key();
    let timing = kit.timing().into_iter().find(|t| t.key() == key).with_context(|| format!("the kit's {} has no arc {}", kit.name, key))?;
    let kit_table = |group: &str| match timing.table(group).map(|t| &t.shape) {
        Some(Shape::Grid { table, one_variable: false }) => Ok(table.clone()),
        _ => bail!("the kit's {} {} has no {} table of two variables", kit.name, key, group),
    };
    let kit_tables = [kit_table("cell_rise")?, kit_table("cell_fall")?];
    let our_table = |group: TableGroup| model.arcs[arc].table(group).map(|t| t.table.clone()).with_context(|| format!("{} {} has no {} table", model.name, key, group.liberty()));
    let our_tables = [our_table(TableGroup::CellRise)?, our_table(TableGroup::CellFall)?];
    let places = places(model, arc, &kit_tables[0], own)?;
    let points = points(model, arc, &places)?;

    let extracted = std::fs::read_to_string(settings.netlist(&model.name)).with_context(|| format!("cannot read {}", settings.netlist(&model.name).display()))?;
    let ports = extract::kit_ports(&settings.pdk_root, &model.name)?;
    let dir = settings.runs().join("kit").join(cell.short_name());
    let light = config.grid.load_first_pf * 1e-12;
    let setup = |netlist: &str| CellSetup { cell: cell.clone(), arcs: arcs.clone(), netlist: netlist.to_string(), ports: ports.clone(), dir: dir.clone() };
    let setups = [setup(&extracted), setup(kit_netlist)];
    let jobs = [
        flow::render_job(settings, corner, config, &setups[0], header, EXTRACTED, &points, light)?,
        flow::render_job(settings, corner, config, &setups[1], header, KIT_NETLIST, &points, light)?,
    ];
    let states = model.arcs[arc].states.clone();
    let own = own.unwrap_or(Own { ours: 0.0, kit: 0.0 });
    Ok(CellRuns { cell: model.name.clone(), arc_key: key, states, places, points, setups, jobs, kit_tables, our_tables, own })
}

/// One delay of the kit's table at a place: both netlists in our decks, the kit's table and ours
#[derive(Clone, Debug, PartialEq)]
pub struct CauseRow {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub place: Place,
    pub state: String,
    /// the measured delays, or why a run failed
    pub extracted: std::result::Result<f64, String>,
    pub kit_netlist: std::result::Result<f64, String>,
    pub kit_table: f64,
    pub our_table: f64,
}

impl CauseRow {
    /// (extracted - kit netlist) / (extracted - kit table): the share of the gap that the layout
    /// parasitics make; none where a run failed or the gap is under 1 ps
    pub fn share(&self) -> Option<f64> {
        let (Ok(ours), Ok(kit)) = (&self.extracted, &self.kit_netlist) else { return None };
        let gap = ours - self.kit_table;
        (gap.abs() >= SHARE_FLOOR).then(|| (ours - kit) / gap)
    }
}

/// The measured delay of one output edge at a point, from the job's folder
#[allow(clippy::too_many_arguments)]
fn delay(dir: &Path, header: &KitHeader, vdd: f64, setup: &CellSetup, point: &PointSpec, config: &Config, rising: bool, ran: &std::result::Result<(), String>) -> std::result::Result<f64, String> {
    ran.clone()?;
    let arc = &setup.arcs[point.arc];
    match flow::measure_any(dir, header, vdd, arc, point, &config.grid).map_err(|e| format!("{:#}", e))? {
        Measure::Edges(m) => {
            let (rise, fall) = m.by_output();
            Ok(if rising { rise.delay } else { fall.delay })
        }
        other => Err(format!("point {} measured {:?}, not both edges", point.id, other)),
    }
}

/// Runs every cell's jobs on `workers` and gives the delay rows of each place
pub fn run(cells: &[CellRuns], header: &KitHeader, config: &Config, vdd: f64, workers: usize) -> Result<Vec<Vec<CauseRow>>> {
    let jobs: Vec<Job> = cells.iter().flat_map(|c| c.jobs.iter().cloned()).collect();
    let results = spice::run_all(&jobs, workers)?;
    let mut out = Vec::new();
    for (c, runs) in cells.iter().enumerate() {
        let verdicts: Vec<Vec<std::result::Result<(), String>>> = (0..2)
            .map(|k| match &results[2 * c + k] {
                Ok(result) => runs.points.iter().map(|p| result.points.get(&p.id).cloned().unwrap_or_else(|| Err("the log has no verdict".into()))).collect(),
                Err(e) => runs.points.iter().map(|_| Err(format!("{:#}", e))).collect(),
            })
            .collect();
        let mut rows = Vec::new();
        for place in &runs.places {
            for (t, table, rising, state) in [(0, "cell_rise", true, place.rise_state), (1, "cell_fall", false, place.fall_state)] {
                let k = runs.points.iter().position(|p| p.slew == place.slew && p.load == place.external && p.state == state).context("a place lost its point")?;
                let point = &runs.points[k];
                let measured: Vec<std::result::Result<f64, String>> = (0..2).map(|n| delay(&runs.jobs[n].dir, header, vdd, &runs.setups[n], point, config, rising, &verdicts[n][k])).collect();
                rows.push(CauseRow {
                    cell: runs.cell.clone(),
                    arc: runs.arc_key.clone(),
                    table: table.to_string(),
                    place: place.clone(),
                    state: runs.states.get(state).cloned().unwrap_or_default(),
                    extracted: measured[0].clone(),
                    kit_netlist: measured[1].clone(),
                    kit_table: runs.kit_tables[t].lookup(place.slew, place.external + runs.own.kit),
                    our_table: runs.our_tables[t].lookup(place.slew, place.index),
                });
            }
        }
        out.push(rows);
    }
    Ok(out)
}

/// The summed share of a cell's rows: the parasitics' part of the summed gap, over rows that all ran
pub fn summed_share(rows: &[CauseRow]) -> Result<f64> {
    let mut parasitic = 0.0;
    let mut gap = 0.0;
    for row in rows {
        let (Ok(ours), Ok(kit)) = (&row.extracted, &row.kit_netlist) else {
            bail!("{} {} at {:.4} ns, {:.5} pF did not run", row.cell, row.table, row.place.slew * 1e9, row.place.external * 1e12);
        };
        parasitic += ours - kit;
        gap += ours - row.kit_table;
    }
    ensure!(!rows.is_empty(), "no row to share out");
    ensure!(gap.abs() >= SHARE_FLOOR * rows.len() as f64, "the summed gap to the kit's table is under 1 ps a delay, too small to share out");
    Ok(parasitic / gap)
}

/// Mean of (a - b) / max(|b|, 40 ps) over the rows, in percent
pub fn mean_error(rows: &[CauseRow], pick: impl Fn(&CauseRow) -> Result<(f64, f64)>) -> Result<f64> {
    ensure!(!rows.is_empty(), "no row");
    let mut sum = 0.0;
    for row in rows {
        let (a, b) = pick(row)?;
        sum += histogram::relative_error(a, b, histogram::RELATIVE_FLOOR)?;
    }
    Ok(100.0 * sum / rows.len() as f64)
}

/// The mean errors of a group of rows, in percent, with the parasitics' summed share of their gap
#[derive(Clone, Debug, PartialEq)]
pub struct Breakdown {
    pub label: String,
    pub delays: usize,
    /// extracted netlist against the kit's table
    pub total: f64,
    /// extracted netlist against the kit's netlist, both in our decks
    pub parasitic: f64,
    /// the kit's netlist in our decks against the kit's table
    pub rest: f64,
    /// our table against the extracted netlist's run
    pub table: f64,
    pub share: std::result::Result<f64, String>,
}

pub fn breakdown(label: &str, rows: &[CauseRow]) -> Result<Breakdown> {
    let measured = |m: &std::result::Result<f64, String>| m.clone().map_err(anyhow::Error::msg);
    Ok(Breakdown {
        label: label.to_string(),
        delays: rows.len(),
        total: mean_error(rows, |r| Ok((measured(&r.extracted)?, r.kit_table)))?,
        parasitic: mean_error(rows, |r| Ok((measured(&r.extracted)?, measured(&r.kit_netlist)?)))?,
        rest: mean_error(rows, |r| Ok((measured(&r.kit_netlist)?, r.kit_table)))?,
        table: mean_error(rows, |r| Ok((r.our_table, measured(&r.extracted)?)))?,
        share: summed_share(rows).map_err(|e| format!("{:#}", e)),
    })
}

/// The rows at the kit's first load, between, at its last load, and all of them
pub fn by_load(rows: &[CauseRow]) -> Result<Vec<Breakdown>> {
    let last = rows.iter().map(|r| r.place.entry.1).max().context("no row")?;
    let pick = |keep: &dyn Fn(usize) -> bool| rows.iter().filter(|r| keep(r.place.entry.1)).cloned().collect::<Vec<_>>();
    let mut out = Vec::new();
    for (label, group) in [("first load", pick(&|j| j == 0)), ("centre", pick(&|j| j != 0 && j != last)), ("last load", pick(&|j| j == last && j != 0))] {
        if !group.is_empty() {
            out.push(breakdown(label, &group)?);
        }
    }
    out.push(breakdown("all", rows)?);
    Ok(out)
}

/// The flow's settings for these runs
pub fn settings(root: &Path, pdk_root: &Path, corner: &str, workers: usize) -> Settings {
    Settings { root: root.to_path_buf(), pdk_root: pdk_root.to_path_buf(), corner: corner.to_string(), cells: Vec::new(), workers, extraction: Extraction::C }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::ArcModel;

    const KIT_BUF: &str = ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n\
        X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u\n\
        X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u\n\
        X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u\n\
        X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u\n\
        .ends\n";

    const EXTRACTED_BUF: &str = ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n\
        X0 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11455 pd=1.08 as=0.2054 ps=2.1 w=0.79 l=0.15\n\
        X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0754 ps=0.81 w=0.52 l=0.15\n\
        X2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2054 pd=2.1 as=0.11455 ps=1.08 w=0.79 l=0.15\n\
        X3 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0754 pd=0.81 as=0.1352 ps=1.56 w=0.52 l=0.15\n\
        C0 A VNB 0.13089f\n\
        C1 X a_27_47# 0.10914f\n\
        .ends\n";

    #[test]
    fn the_kits_netlist_is_checked_against_the_extracted_one() {
        let check = check_netlists(KIT_BUF, EXTRACTED_BUF).unwrap();
        assert!(check.usable(), "{}", check.finding());
        assert_eq!((check.kit.capacitors, check.kit.with_areas, check.extracted.capacitors, check.extracted.with_areas), (0, 0, 2, 4));
        let finding = check.finding();
        assert!(finding.contains("same 4 transistors (2 sky130_fd_pr__nfet_01v8, 2 sky130_fd_pr__pfet_01v8_hvt)") && finding.contains("holds no capacitor"), "{finding}");

        // ports in another order, another size or another model
        let swapped = check_netlists(&KIT_BUF.replace("VPWR X\n", "X VPWR\n"), EXTRACTED_BUF).unwrap();
        assert!(!swapped.ports_agree() && !swapped.usable());
        let wider = check_netlists(&KIT_BUF.replacen("w=520000u", "w=530000u", 1), EXTRACTED_BUF).unwrap();
        assert!(wider.models_agree() && !wider.sizes_agree() && !wider.usable());
        let lvt = check_netlists(&KIT_BUF.replacen("pfet_01v8_hvt", "pfet_01v8", 1), EXTRACTED_BUF).unwrap();
        assert!(!lvt.models_agree() && !lvt.usable());

        // a size that does not read fails
        assert!(check_netlists(&KIT_BUF.replacen("w=520000u", "w=5x", 1), EXTRACTED_BUF).is_err());
    }

    #[test]
    fn corners_centre_and_nearest_entries() {
        assert_eq!(corners_and_centre(7, 7), vec![(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]);
        assert_eq!(corners_and_centre(2, 2), vec![(0, 0), (0, 1), (1, 0), (1, 1)]);
        let index = [1.0, 2.0, 8.0];
        assert_eq!(nearest(&index, 3.9), 1);
        assert_eq!(nearest(&index, 4.1), 2);
        assert_eq!(nearest(&index, 0.1), 0);
        assert_eq!(nearest(&index, 50.0), 2);
    }

    fn place(j: usize) -> Place {
        Place { entry: (0, j), slew: 1e-11, external: 1e-15 * (1 + j) as f64, index: 1e-15 * (1 + j) as f64, rise_state: 0, fall_state: 0 }
    }

    fn row(j: usize, extracted: f64, kit_netlist: f64, kit_table: f64) -> CauseRow {
        CauseRow {
            cell: "nokit__inv".into(),
            arc: "A-Y-negative_unate".into(),
            table: "cell_rise".into(),
            place: place(j),
            state: "none".into(),
            extracted: Ok(extracted * 1e-12),
            kit_netlist: Ok(kit_netlist * 1e-12),
            kit_table: kit_table * 1e-12,
            our_table: extracted * 1e-12,
        }
    }

    #[test]
    fn the_parasitics_share_of_the_gap() {
        // 6 ps of a 10 ps gap
        assert!((row(0, 110.0, 104.0, 100.0).share().unwrap() - 0.6).abs() < 1e-12);
        // a kit netlist faster than the kit's table: the parasitics pass the whole gap
        assert!((row(0, 110.0, 90.0, 100.0).share().unwrap() - 2.0).abs() < 1e-12);
        // a gap under 1 ps, or a failed run, gives none
        assert_eq!(row(0, 100.5, 99.0, 100.0).share(), None);
        assert_eq!(row(0, 100.99, 99.0, 100.0).share(), None);
        assert!(row(0, 101.01, 99.0, 100.0).share().is_some());
        let mut failed = row(0, 110.0, 104.0, 100.0);
        failed.kit_netlist = Err("ngspice: timestep too small".into());
        assert_eq!(failed.share(), None);

        // summed over rows: (6 + 10) / (10 + 40)
        let rows = [row(0, 110.0, 104.0, 100.0), row(2, 440.0, 430.0, 400.0)];
        assert!((summed_share(&rows).unwrap() - 16.0 / 50.0).abs() < 1e-12);
        assert!(summed_share(&[rows[0].clone(), failed]).is_err());
        assert!(summed_share(&[row(0, 100.2, 99.0, 100.0)]).is_err());
        assert!(summed_share(&[]).is_err());
    }

    #[test]
    fn rows_are_grouped_by_the_kits_load() {
        let rows = [row(0, 110.0, 104.0, 100.0), row(3, 220.0, 210.0, 200.0), row(6, 440.0, 430.0, 400.0), row(0, 120.0, 100.0, 100.0)];
        let groups = by_load(&rows).unwrap();
        let labels: Vec<(&str, usize)> = groups.iter().map(|g| (g.label.as_str(), g.delays)).collect();
        assert_eq!(labels, vec![("first load", 2), ("centre", 1), ("last load", 1), ("all", 4)]);

        // first load: extracted against the kit's table +10% and +20%, against the kit's netlist 6/104 and 20/100
        assert!((groups[0].total - 15.0).abs() < 1e-9);
        assert!((groups[0].parasitic - 50.0 * (6.0 / 104.0 + 0.2)).abs() < 1e-9);
        assert!((groups[0].share.clone().unwrap() - 26.0 / 30.0).abs() < 1e-12);
        assert!((groups[3].share.clone().unwrap() - 46.0 / 90.0).abs() < 1e-12);
    }

    fn arc(pin: &str) -> ArcModel {
        ArcModel::plain(pin, Vec::new())
    }

    fn entry(pin: &str, table: &str, error: f64) -> Entry {
        Entry {
            cell: "nokit__nand".into(),
            arc: format!("{pin}-Y-negative_unate"),
            timing_type: "combinational".into(),
            table: table.into(),
            basis: Basis::Index,
            entry: (0, 0),
            slew: 1e-11,
            load: 1e-15,
            external: None,
            ours: 1e-10,
            kit: 1e-10,
            error,
            extrapolated: false,
        }
    }

    #[test]
    fn the_worst_arc_in_both_orders() {
        let model = |pins: [&str; 2]| CellModel { name: "nokit__nand".into(), area: 1.0, inputs: Vec::new(), outputs: Vec::new(), arcs: pins.iter().map(|p| arc(p)).collect(), points: Vec::new() };
        // B's delay tables miss by 8% and 9%, A's by 3% and 4%; A's slew table misses by 50% and is not a delay
        let entries = [entry("A", "cell_rise", 0.03), entry("A", "cell_fall", -0.04), entry("A", "rise_transition", 0.5), entry("B", "cell_rise", -0.08), entry("B", "cell_fall", 0.09)];
        assert_eq!(worst_arc(&model(["A", "B"]), &entries).unwrap(), 1);
        assert_eq!(worst_arc(&model(["B", "A"]), &entries).unwrap(), 0);
        let reversed: Vec<Entry> = entries.iter().rev().cloned().collect();
        assert_eq!(worst_arc(&model(["A", "B"]), &reversed).unwrap(), 1);
        assert!(worst_arc(&model(["C", "D"]), &entries).is_err());
    }
}
