// ---------------------------------------------------------------------------
// config.rs  cells, corners and grid settings from config/
// ---------------------------------------------------------------------------

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    #[serde(default)]
    pub three_state: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<OutputPin>,
}

impl Cell {
    pub fn short_name(&self) -> &str {
        self.name.rsplit("__").next().unwrap_or(&self.name)
    }

    pub fn output(&self, name: &str) -> Result<&OutputPin> {
        self.outputs
            .iter()
            .find(|o| o.name == name)
            .with_context(|| format!("{} has no output {}", self.name, name))
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellFile {
    pub characterise: Vec<String>,
    /// the fixed sample that CI characterises, a part of `characterise`
    pub ci_sample: Vec<String>,
    pub supplies: BTreeMap<String, String>,
    #[serde(rename = "cell")]
    pub cells: Vec<Cell>,
}

impl CellFile {
    pub fn cell(&self, name: &str) -> Result<&Cell> {
        self.cells
            .iter()
            .find(|c| c.name == name || c.short_name() == name)
            .with_context(|| format!("cell {} is not in config/cells.toml", name))
    }

    fn check(&self) -> Result<()> {
        for name in &self.characterise {
            self.cell(name)?;
        }
        if self.ci_sample.is_empty() {
            bail!("ci_sample names no cell");
        }
        for name in &self.ci_sample {
            let cell = self.cell(name)?;
            if !self.characterise.iter().any(|c| self.cell(c).is_ok_and(|c| c.name == cell.name)) {
                bail!("ci_sample cell {} is not in the characterise list", name);
            }
        }
        for (pin, level) in &self.supplies {
            if level != "vdd" && level != "0" {
                bail!("supply {} must be \"vdd\" or \"0\", not {:?}", pin, level);
            }
        }
        for cell in &self.cells {
            if cell.inputs.is_empty() || cell.outputs.is_empty() {
                bail!("{} needs at least one input and one output", cell.name);
            }
            for output in &cell.outputs {
                if cell.inputs.contains(&output.name) {
                    bail!("{}: pin {} is both input and output", cell.name, output.name);
                }
            }
        }
        Ok(())
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    corner: Vec<Corner>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub slew_first_ns: f64,
    pub slew_last_ns: f64,
    pub slew_points: usize,
    pub load_first_pf: f64,
    pub load_points: usize,
    pub max_load_rounds: usize,
    pub max_load_tolerance: f64,
    pub max_load_probes_pf: Vec<f64>,
    pub probe_hold_slews: f64,
    pub search_hold_slews: f64,
    pub slow_step_ps: f64,
    pub fast_step_ps: f64,
    pub expected_slew_floor_ps: f64,
    pub settle_slews: f64,
    pub hold_margin_ps: f64,
    pub steps_per_slew: f64,
    pub step_min_ps: f64,
    pub step_max_ps: f64,
    pub settle_tolerance: f64,
    pub cover_delay_share: f64,
    pub cover_delay_floor_ps: f64,
    pub cover_slew_share: f64,
    pub cover_slew_floor_ps: f64,
    pub refine_axis_points: usize,
    pub refine_cell_points: usize,
    pub disable_share: f64,
    pub capacitance_slew_point: usize,
    pub capacitance_load_point: usize,
    pub index_load_tolerance: f64,
}

impl Grid {
    fn check(&self) -> Result<()> {
        if !(self.slew_first_ns > 0.0 && self.slew_last_ns > self.slew_first_ns) {
            bail!("grid.toml: slew index must rise from a positive first value");
        }
        if self.slew_points < 2 || self.load_points < 2 {
            bail!("grid.toml: an index needs at least two points");
        }
        if self.load_first_pf <= 0.0 || self.max_load_rounds == 0 {
            bail!("grid.toml: load_first_pf and max_load_rounds must be positive");
        }
        let positive = [
            ("probe_hold_slews", self.probe_hold_slews),
            ("search_hold_slews", self.search_hold_slews),
            ("slow_step_ps", self.slow_step_ps),
            ("fast_step_ps", self.fast_step_ps),
            ("expected_slew_floor_ps", self.expected_slew_floor_ps),
            ("settle_slews", self.settle_slews),
            ("hold_margin_ps", self.hold_margin_ps),
            ("steps_per_slew", self.steps_per_slew),
            ("step_min_ps", self.step_min_ps),
            ("step_max_ps", self.step_max_ps),
            ("cover_delay_share", self.cover_delay_share),
            ("cover_delay_floor_ps", self.cover_delay_floor_ps),
            ("cover_slew_share", self.cover_slew_share),
            ("cover_slew_floor_ps", self.cover_slew_floor_ps),
            ("disable_share", self.disable_share),
            ("index_load_tolerance", self.index_load_tolerance),
        ];
        for (key, value) in positive {
            if !(value.is_finite() && value > 0.0) {
                bail!("grid.toml: {} must be a positive number, not {}", key, value);
            }
        }
        if self.step_min_ps >= self.step_max_ps {
            bail!("grid.toml: step_min_ps must lie below step_max_ps");
        }
        if self.max_load_probes_pf.len() != 2 || self.max_load_probes_pf[0] >= self.max_load_probes_pf[1] {
            bail!("grid.toml: max_load_probes_pf must hold two rising loads");
        }
        if self.refine_axis_points < self.slew_points.max(self.load_points) {
            bail!("grid.toml: refine_axis_points ({}) lies below the seed index's points", self.refine_axis_points);
        }
        if self.refine_cell_points == 0 {
            bail!("grid.toml: refine_cell_points must be positive");
        }
        if self.capacitance_slew_point >= self.slew_points || self.capacitance_load_point >= self.load_points {
            bail!("grid.toml: capacitance point lies outside the index");
        }
        Ok(())
    }

    /// The seed slew index in seconds, from which refinement starts
    pub fn seed_slews(&self) -> Result<Vec<f64>> {
        Ok(crate::grid::geometric(self.slew_first_ns, self.slew_last_ns, self.slew_points)?.iter().map(|s| s * 1e-9).collect())
    }

    /// The midpoint rule's limits with the caps of this file
    pub fn refine_limits(&self) -> crate::refine::Limits {
        crate::refine::Limits { axis_points: self.refine_axis_points, cell_points: self.refine_cell_points, ..crate::refine::Limits::default() }
    }

    /// The slew of the capacitance point, a point of the seed index that every refined index keeps
    pub fn capacitance_slew(&self) -> Result<f64> {
        Ok(self.seed_slews()?[self.capacitance_slew_point])
    }
}

pub struct Config {
    pub cells: CellFile,
    pub corners: Vec<Corner>,
    pub grid: Grid,
}

fn read_toml<T: for<'de> Deserialize<'de>>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("cannot parse {}", path.display()))
}

impl Config {
    pub fn load(root: &Path) -> Result<Self> {
        let dir = root.join("config");
        let cells: CellFile = read_toml(&dir.join("cells.toml"))?;
        cells.check()?;
        let corners: CornerFile = read_toml(&dir.join("corners.toml"))?;
        let grid: Grid = read_toml(&dir.join("grid.toml"))?;
        grid.check()?;
        Ok(Config { cells, corners: corners.corner, grid })
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .with_context(|| format!("corner {} is not in config/corners.toml", name))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn project_config_loads() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(root).unwrap();
        assert_eq!(config.cells.cells.len(), 8);
        assert_eq!(config.corner("tt_025C_1v80").unwrap().vdd, 1.8);
        assert!(config.corner("nokit_corner").is_err());
        // the plan's caps of refinement, section 3.5
        let limits = config.grid.refine_limits();
        assert_eq!((limits.axis_points, limits.cell_points), (17, 2000));
        assert_eq!((limits.relative, limits.time_floor), (crate::refine::Limits::default().relative, 1e-12));
    }

    #[test]
    fn refinement_caps_below_the_seed_or_zero_fail() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut grid = Config::load(root).unwrap().grid;
        grid.refine_axis_points = grid.slew_points.max(grid.load_points);
        assert!(grid.check().is_ok());
        grid.refine_axis_points -= 1;
        assert!(grid.check().is_err());
        grid.refine_axis_points = 17;
        grid.refine_cell_points = 0;
        assert!(grid.check().is_err());
    }

    #[test]
    fn unknown_key_fails() {
        let text = "characterise = []\nsupplies = {}\n[[cell]]\nname = \"x\"\ninputs = [\"A\"]\noutputs = []\ncolour = 1\n";
        assert!(toml::from_str::<CellFile>(text).is_err());
    }

    fn cell_file(characterise: &str, sample: &str) -> CellFile {
        let text = format!(
            "characterise = [{characterise}]\nci_sample = [{sample}]\nsupplies = {{}}\n\
             [[cell]]\nname = \"sky130_fd_sc_hd__buf_1\"\ninputs = [\"A\"]\noutputs = [{{ name = \"X\", function = \"A\" }}]\n\
             [[cell]]\nname = \"sky130_fd_sc_hd__nand2_1\"\ninputs = [\"A\", \"B\"]\noutputs = [{{ name = \"Y\", function = \"!(A&B)\" }}]\n"
        );
        toml::from_str(&text).unwrap()
    }

    #[test]
    fn unlisted_characterised_cell_fails() {
        assert!(cell_file("\"sky130_fd_sc_hd__buf_1\"", "\"buf_1\"").check().is_ok());
        assert!(cell_file("\"sky130_fd_sc_hd__nor9_1\"", "\"buf_1\"").check().is_err());
    }

    #[test]
    fn ci_sample_lies_inside_the_characterise_list() {
        assert!(cell_file("\"buf_1\", \"nand2_1\"", "\"sky130_fd_sc_hd__nand2_1\"").check().is_ok());
        assert!(cell_file("\"buf_1\"", "\"nand2_1\"").check().is_err(), "a sample cell that is not characterised");
        assert!(cell_file("\"buf_1\"", "").check().is_err(), "an empty sample");
        assert!(cell_file("\"buf_1\"", "\"nor9_1\"").check().is_err(), "a sample cell that is not in the file");
    }

    /// CI's sign-off configuration judges exactly the cells that CI characterises
    #[test]
    fn ci_signoff_lists_the_ci_sample() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = Config::load(root).unwrap();
        let text = std::fs::read_to_string(root.join("signoff/egwave_ci.toml")).unwrap();
        let value: toml::Value = toml::from_str(&text).unwrap();
        let mut listed: Vec<String> = value["library"]["cells"].as_array().unwrap().iter().map(|c| c.as_str().unwrap().to_string()).collect();
        let mut sample = config.cells.ci_sample.clone();
        listed.sort();
        sample.sort();
        assert_eq!(listed, sample);
        assert_eq!(value["name"].as_str(), Some("egwave"), "the sample's sign-off must share the rows of signoff/pending");
    }
}
