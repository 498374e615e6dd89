// ---------------------------------------------------------------------------
// datasheet  per-cell Markdown datasheets with SVG plots
// ---------------------------------------------------------------------------

pub mod accuracy;
pub mod figures;
pub mod tables;

use crate::config::{Cell, Config, Corner};
use crate::index::{CornerIndex, TableMiss};
use crate::measure::Edge;
use crate::model::CellModel;
use crate::plot::{self, Bars, Chart};
use crate::run::RunRecord;
use crate::sidecar::{self, Sidecar};
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

// ---------------------------------------------------------------------------
// Numbered tables and figures
// ---------------------------------------------------------------------------

/// One series of a drawn figure: the colour and element kind of its marks, as `plot::marks` keys
/// them, and how many points it holds
#[derive(Clone, Debug, PartialEq)]
pub struct Drawn {
    pub key: String,
    pub points: usize,
}

/// A written figure with the series it drew
#[derive(Clone, Debug)]
pub struct Figure {
    pub file: String,
    pub caption: String,
    pub svg: String,
    pub series: Vec<Drawn>,
    /// the chart's data, for a line chart
    pub chart: Option<Chart>,
}

/// A datasheet being written: its cell, run, and the tables and figures numbered so far
pub struct Sheet {
    pub cell: String,
    pub corner: Corner,
    pub run: RunRecord,
    tables: usize,
    pub figures: Vec<Figure>,
}

impl Sheet {
    pub fn new(cell: &str, corner: Corner, run: RunRecord) -> Self {
        Sheet { cell: cell.to_string(), corner, run, tables: 0, figures: Vec::new() }
    }

    /// The sentence that introduces the next table; `what` starts with its verb
    pub fn table(&mut self, what: &str) -> String {
        self.tables += 1;
        format!("Table {} {} ({}).\n", self.tables, what, self.run.label())
    }

    /// A line chart as the next figure, file CELL_NAME.svg
    pub fn figure(&mut self, name: &str, caption: &str, chart: &Chart) -> Result<String> {
        let svg = plot::line_chart(chart).with_context(|| format!("figure {}", name))?;
        let series = chart
            .series
            .iter()
            .enumerate()
            .map(|(k, s)| Drawn { key: mark_key(s.mark, &plot::colour(k)), points: s.points.len() })
            .collect();
        Ok(self.push(name, caption, svg, series, Some(chart.clone())))
    }

    /// A histogram as the next figure
    pub fn bars(&mut self, name: &str, caption: &str, bars: &Bars) -> Result<String> {
        let svg = plot::histogram_chart(bars).with_context(|| format!("figure {}", name))?;
        let filled = bars.counts.iter().filter(|c| **c > 0).count();
        Ok(self.push(name, caption, svg, vec![Drawn { key: format!("rect {}", plot::colour(0)), points: filled }], None))
    }

    fn push(&mut self, name: &str, caption: &str, svg: String, series: Vec<Drawn>, chart: Option<Chart>) -> String {
        let file = format!("{}_{}.svg", self.cell, name);
        let number = self.figures.len() + 1;
        let text = format!("![Figure {number}]({file})\n\nFigure {number}. {caption} ({}).\n\n", self.run.label());
        self.figures.push(Figure { file, caption: caption.to_string(), svg, series, chart });
        text
    }
}

/// The key under which `plot::marks` counts a series' marks
pub fn mark_key(mark: plot::Mark, colour: &str) -> String {
    match mark {
        plot::Mark::Filled | plot::Mark::Hollow => format!("circle {colour}"),
        plot::Mark::Triangle => format!("polygon {colour}"),
    }
}

// ---------------------------------------------------------------------------
// Inputs of one run
// ---------------------------------------------------------------------------

/// Where section 4 takes signoff's figures from
#[derive(Clone, Debug)]
pub enum Signoff {
    /// report.json of `signoff run` on this run's Liberty, with its models/reference.CORNER.csv beside it
    Report(PathBuf),
    /// no sign-off of this run yet, as after `egwave run`; section 4 says so
    NotRun,
}

/// Everything one run gives the datasheets, read once
pub struct RunInputs {
    pub root: PathBuf,
    pub corner: Corner,
    pub run: RunRecord,
    pub committed: CornerIndex,
    pub sidecar: Sidecar,
    pub liberty: PathBuf,
    pub accuracy: accuracy::Sources,
}

impl RunInputs {
    pub fn read(root: &Path, config: &Config, corner: &str, signoff: &Signoff) -> Result<Self> {
        let corner = config.corner(corner)?.clone();
        let reports = root.join("build/reports");
        let run = RunRecord::read(&reports)?;
        ensure!(run.corner == corner.name, "the run record names corner {}, not {}", run.corner, corner.name);
        let committed = CornerIndex::read(root, &corner.name)?;
        let lib_dir = root.join("build/lib").join(&corner.name);
        let liberty = lib_dir.join(format!("egwave_{}.lib", corner.name));
        ensure!(liberty.exists(), "no Liberty at {}; characterise or write first", liberty.display());
        let sidecar_path = lib_dir.join(format!("egwave_{}.ecsm.lib", corner.name));
        let text = std::fs::read_to_string(&sidecar_path).with_context(|| format!("no sidecar at {}; characterise or write first", sidecar_path.display()))?;
        let sidecar = sidecar::read(&text).with_context(|| format!("sidecar {}", sidecar_path.display()))?;
        let accuracy = accuracy::Sources::read(root, &corner.name, &run, &liberty, signoff)?;
        Ok(RunInputs { root: root.to_path_buf(), corner, run, committed, sidecar, liberty, accuracy })
    }
}

// ---------------------------------------------------------------------------
// One cell
// ---------------------------------------------------------------------------

/// The Markdown text of one cell's datasheet and its figures
pub struct Datasheet {
    pub cell: String,
    pub markdown: String,
    pub figures: Vec<Figure>,
}

/// The cell's results as characterised: a missing file, or one that holds another cell, fails
pub fn results(root: &Path, corner: &str, cell: &str) -> Result<CellModel> {
    let path = root.join("build/results").join(corner).join(format!("{cell}.json"));
    ensure!(path.exists(), "the results hold no cell {cell}: no file {}", path.display());
    let model = CellModel::read(&path)?;
    ensure!(model.name == cell, "{} holds the results of {}, not of {cell}", path.display(), model.name);
    Ok(model)
}

pub fn build(inputs: &RunInputs, cell: &Cell) -> Result<Datasheet> {
    let name = cell.name.clone();
    let results = results(&inputs.root, &inputs.corner.name, &name)?;
    ensure!(inputs.sidecar.cells.contains(&name), "{name} is not in the written sidecar, so it is not in this run's library");

    // The library's view: arcs whose tables miss a midpoint are out, as the Liberty has them
    let mut library = vec![results.clone()];
    let left: Vec<TableMiss> = crate::index::leave_out(&mut library, &inputs.committed)?.into_iter().map(|(_, miss)| miss).collect();
    let library = library.remove(0);
    let left_waves: Vec<(String, Edge)> = left
        .iter()
        .filter(|m| !m.in_liberty())
        .map(|m| sidecar::table_edge(&m.table).map(|(arc, edge)| (arc.to_string(), edge)))
        .collect::<Result<_>>()?;
    let played_out = inputs.accuracy.playback_failed(&name);

    let mut sheet = Sheet::new(&name, inputs.corner.clone(), inputs.run.clone());
    let mut text = String::new();
    let _ = writeln!(text, "# {}\n", name);
    let _ = writeln!(
        text,
        "This datasheet is a generated file, written by `egwave datasheet` from run {} at {} (commit {}, started {}). {}\n",
        inputs.run.run,
        inputs.corner.name,
        inputs.run.commit,
        inputs.run.started,
        inputs.accuracy.signoff_sentence()
    );

    let _ = writeln!(text, "## 1. Function and pins\n");
    text += &tables::function_and_pins(&mut sheet, cell, &library).context("section 1")?;

    let _ = writeln!(text, "## 2. Timing\n");
    text += &tables::timing(&mut sheet, &library, &left, &played_out).context("section 2")?;

    let _ = writeln!(text, "\n## 3. Plots\n");
    let arcs: Vec<_> = inputs.sidecar.arcs.iter().filter(|a| a.cell == name).cloned().collect();
    let pins: Vec<_> = inputs.sidecar.pins.iter().filter(|p| p.cell == name).cloned().collect();
    let mut waves_out = left_waves.clone();
    for arc in &played_out {
        waves_out.extend([(arc.clone(), Edge::Rise), (arc.clone(), Edge::Fall)]);
    }
    text += &figures::plots(&mut sheet, &results, &library, &arcs, &pins, &waves_out).context("section 3")?;

    let _ = writeln!(text, "## 4. Accuracy\n");
    text += &accuracy::section(&mut sheet, &inputs.accuracy, &library).context("section 4")?;

    Ok(Datasheet { cell: name, markdown: text, figures: sheet.figures })
}

/// Writes CELL.md and its figures into `dir`, replacing that cell's earlier files
pub fn write(dir: &Path, sheet: &Datasheet) -> Result<PathBuf> {
    std::fs::create_dir_all(dir)?;
    for entry in std::fs::read_dir(dir)? {
        let path = entry?.path();
        let file = path.file_name().map(|f| f.to_string_lossy().into_owned()).unwrap_or_default();
        if file.starts_with(&format!("{}_", sheet.cell)) && file.ends_with(".svg") {
            std::fs::remove_file(&path)?;
        }
    }
    for figure in &sheet.figures {
        std::fs::write(dir.join(&figure.file), &figure.svg)?;
    }
    let path = dir.join(format!("{}.md", sheet.cell));
    std::fs::write(&path, &sheet.markdown)?;
    Ok(path)
}

/// Datasheets of the named cells into build/datasheets/; every cell is tried, and the command fails
/// when any fails, naming what was missing
pub fn write_all(root: &Path, config: &Config, corner: &str, cells: &[String], signoff: &Signoff) -> Result<Vec<PathBuf>> {
    let inputs = RunInputs::read(root, config, corner, signoff)?;
    let dir = root.join("build/datasheets");
    let mut written = Vec::new();
    let mut failed = Vec::new();
    for name in cells {
        let cell = config.cells.cell(name)?;
        match build(&inputs, cell).and_then(|sheet| write(&dir, &sheet)) {
            Ok(path) => {
                eprintln!("wrote {}", path.display());
                written.push(path);
            }
            Err(e) => {
                eprintln!("datasheet of {} fails: {:#}", cell.name, e);
                failed.push(cell.name.clone());
            }
        }
    }
    if !failed.is_empty() {
        bail!("no datasheet for {}", failed.join(", "));
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_results_file_without_the_cell_fails() {
        let dir = tempfile::tempdir().unwrap();
        let folder = dir.path().join("build/results/tt");
        std::fs::create_dir_all(&folder).unwrap();
        let missing = results(dir.path(), "tt", "sky130_fd_sc_hd__nand2_1").unwrap_err().to_string();
        assert!(missing.contains("the results hold no cell sky130_fd_sc_hd__nand2_1"), "{missing}");

        let other = CellModel { name: "sky130_fd_sc_hd__buf_1".into(), area: 3.75, inputs: Vec::new(), outputs: Vec::new(), arcs: Vec::new(), points: Vec::new() };
        std::fs::write(folder.join("sky130_fd_sc_hd__nand2_1.json"), serde_json::to_string(&other).unwrap()).unwrap();
        let wrong = results(dir.path(), "tt", "sky130_fd_sc_hd__nand2_1").unwrap_err().to_string();
        assert!(wrong.contains("holds the results of sky130_fd_sc_hd__buf_1"), "{wrong}");

        std::fs::write(folder.join("sky130_fd_sc_hd__nand2_1.json"), "{\"name\": ").unwrap();
        assert!(results(dir.path(), "tt", "sky130_fd_sc_hd__nand2_1").unwrap_err().to_string().contains("cannot parse"));
    }

    #[test]
    fn tables_and_figures_are_numbered_and_name_the_run() {
        let corner = Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 };
        let run = RunRecord { run: "tt-1".into(), corner: corner.name.clone(), commit: "abc1234".into(), started: "2026-12-21T21:30:00Z".into() };
        let mut sheet = Sheet::new("sky130_fd_sc_hd__test", corner, run);
        assert_eq!(sheet.table("gives one thing"), "Table 1 gives one thing (tt_025C_1v80, commit abc1234, run tt-1).\n");
        assert!(sheet.table("gives another").starts_with("Table 2 "));
        let chart = Chart {
            title: "t".into(),
            run: "r".into(),
            x_label: "x".into(),
            y_label: "y".into(),
            x_log: false,
            y_log: false,
            zero_line: false,
            notes: Vec::new(),
            series: vec![plot::Series { name: "s".into(), points: vec![(1.0, 2.0), (2.0, 3.0)], line: true, mark: plot::Mark::Triangle }],
        };
        let text = sheet.figure("A_delay", "A caption", &chart).unwrap();
        assert!(text.starts_with("![Figure 1](sky130_fd_sc_hd__test_A_delay.svg)"));
        assert!(text.contains("Figure 1. A caption (tt_025C_1v80, commit abc1234, run tt-1)."));
        assert_eq!(sheet.figures[0].series, [Drawn { key: format!("polygon {}", plot::colour(0)), points: 2 }]);
    }
}
