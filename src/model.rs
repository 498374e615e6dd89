// ---------------------------------------------------------------------------
// model.rs  product model that every writer reads
// ---------------------------------------------------------------------------

use crate::arcs::{Sense, TimingType};
use crate::kit::KitHeader;
use crate::table::Table2;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

// ---------------------------------------------------------------------------
// Quantities and table variables
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Quantity {
    Time,
    Capacitance,
    Voltage,
}

impl Quantity {
    /// Size of the library's unit of this quantity in SI units
    pub fn library_unit(&self, header: &KitHeader) -> Result<f64> {
        let unit = match self {
            Quantity::Time => header.time_unit_seconds,
            Quantity::Capacitance => header.capacitive_load_unit_farads,
            Quantity::Voltage => header.voltage_unit_volts,
        };
        if !(unit.is_finite() && unit > 0.0) {
            bail!("library unit of {:?} is not a positive number: {}", self, unit);
        }
        Ok(unit)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Variable {
    InputNetTransition,
    TotalOutputNetCapacitance,
}

impl Variable {
    pub fn liberty(&self) -> &'static str {
        match self {
            Variable::InputNetTransition => "input_net_transition",
            Variable::TotalOutputNetCapacitance => "total_output_net_capacitance",
        }
    }

    pub fn quantity(&self) -> Quantity {
        match self {
            Variable::InputNetTransition => Quantity::Time,
            Variable::TotalOutputNetCapacitance => Quantity::Capacitance,
        }
    }
}

/// A table in SI units, with the variables of its indices and the quantity of its values; a table
/// of one variable holds a single column
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TableModel {
    pub variable_1: Variable,
    pub variable_2: Option<Variable>,
    pub unit: Quantity,
    pub table: Table2,
}

// ---------------------------------------------------------------------------
// Arcs and pins
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum TableGroup {
    CellFall,
    CellRise,
    FallTransition,
    RiseTransition,
}

impl TableGroup {
    /// Every group in the order the Liberty writer emits them
    pub const ALL: [TableGroup; 4] = [TableGroup::CellFall, TableGroup::CellRise, TableGroup::FallTransition, TableGroup::RiseTransition];

    pub fn liberty(&self) -> &'static str {
        match self {
            TableGroup::CellFall => "cell_fall",
            TableGroup::CellRise => "cell_rise",
            TableGroup::FallTransition => "fall_transition",
            TableGroup::RiseTransition => "rise_transition",
        }
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcModel {
    pub related_pin: String,
    pub output: String,
    pub sense: Sense,
    pub timing_type: TimingType,
    /// side-state labels, in the order of the points' state numbers
    pub states: Vec<String>,
    /// Liberty condition, when the arc is split by side state
    pub when: Option<String>,
    pub tables: Vec<(TableGroup, TableModel)>,
    /// slowest side state at each grid entry, by output edge
    pub slowest_rise: Vec<Vec<usize>>,
    pub slowest_fall: Vec<Vec<usize>>,
    /// side states run on the full grid; the others have their screening points only
    pub full_grid_states: Vec<usize>,
    /// receiver capacitance of the related pin, a table for each input edge that the arc moves it by and
    /// each piece
    pub receiver: Vec<ReceiverTable>,
}

impl ArcModel {
    /// A combinational negative-unate arc to Y with one side state, whose slowest state is state 0 at
    /// every entry of its tables, for unit tests
    #[cfg(test)]
    pub(crate) fn plain(related_pin: &str, tables: Vec<(TableGroup, TableModel)>) -> Self {
        let (n1, n2) = tables.first().map(|(_, t)| (t.table.index_1.len(), t.table.index_2.len())).unwrap_or((0, 0));
        ArcModel {
            related_pin: related_pin.into(),
            output: "Y".into(),
            sense: Sense::NegativeUnate,
            timing_type: TimingType::Combinational,
            states: vec!["none".into()],
            when: None,
            tables,
            slowest_rise: vec![vec![0; n2]; n1],
            slowest_fall: vec![vec![0; n2]; n1],
            full_grid_states: vec![0],
            receiver: Vec::new(),
        }
    }

    pub fn table(&self, group: TableGroup) -> Option<&TableModel> {
        self.tables.iter().find(|(g, _)| *g == group).map(|(_, t)| t)
    }

    /// The arc's name in results, refinement and pending rows, as `arcs::Arc::key` gives it
    pub fn key(&self) -> String {
        crate::arcs::arc_key(&self.related_pin, &self.output, self.sense, self.timing_type)
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct InputModel {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// receiver capacitance by input slew at the load of the Verilog specify delays, a table for each
    /// input edge and piece
    pub receiver: Vec<PinReceiver>,
}

// ---------------------------------------------------------------------------
// Receiver capacitance
// ---------------------------------------------------------------------------

/// The two pieces of a receiver capacitance by charge: the first from the start of the input ramp to the
/// input's threshold crossing, the full swing to the end of the ramp
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Piece {
    First,
    FullSwing,
}

impl Piece {
    pub const ALL: [Piece; 2] = [Piece::First, Piece::FullSwing];

    /// The piece's `threshold_pct`: the header's input threshold of the edge for the first piece, 100
    /// for the full swing
    pub fn threshold_pct(&self, header: &KitHeader, input_edge: crate::measure::Edge) -> f64 {
        match (self, input_edge) {
            (Piece::FullSwing, _) => 100.0,
            (Piece::First, crate::measure::Edge::Rise) => header.input_threshold_pct_rise,
            (Piece::First, crate::measure::Edge::Fall) => header.input_threshold_pct_fall,
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Piece::First => "first",
            Piece::FullSwing => "full_swing",
        }
    }
}

/// Receiver capacitance of one input edge (F), signed: charge into the pin over the voltage that it moved
#[derive(Clone, Copy, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Receiver {
    /// from the start of the ramp to the input's threshold crossing
    pub first: f64,
    /// from the start of the ramp to its end, over the full swing
    pub full_swing: f64,
}

impl Receiver {
    pub fn piece(&self, piece: Piece) -> f64 {
        match piece {
            Piece::First => self.first,
            Piece::FullSwing => self.full_swing,
        }
    }
}

/// One receiver table of a timing group: the related pin's input edge ("rise" or "fall") and piece, on
/// the grid of the arc's delay table (a disable arc's on its slews and its output's loads), with the side
/// state of the point that gave each entry
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ReceiverTable {
    pub input_edge: String,
    pub piece: Piece,
    pub threshold_pct: f64,
    /// values in F at (input slew, total output net capacitance)
    pub table: Table2,
    pub states: Vec<Vec<usize>>,
}

/// An input pin's receiver table for one edge and piece, by input slew at one load
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinReceiver {
    pub input_edge: String,
    pub piece: Piece,
    pub threshold_pct: f64,
    /// the external load of the Verilog specify delays (F)
    pub load: f64,
    pub slews: Vec<f64>,
    pub values: Vec<f64>,
    /// the arc (key and `when`) whose value is largest at each slew
    pub arcs: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct OutputModel {
    pub name: String,
    pub function: String,
    /// Liberty three_state condition and the pin's (rise, fall) capacitance with the driver off
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub three_state: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub capacitance: Option<(f64, f64)>,
    pub max_capacitance: f64,
    /// the arc, state and edge whose slew reached the limit first
    pub max_capacitance_arc: String,
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

/// What a point simulates: both edges of an arc, a three-state output driven from the other rail
/// or released from mid-supply, the charge into a three-state output with its driver off, or a disable
/// edge that leaves an output driven at a rail to its load, for the related pin's receiver capacitance
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum PointKind {
    #[default]
    Edges,
    Enable,
    Disable,
    Capacitance,
    Release,
}

/// One simulated point: arc and side state by number, input slew, external load and transient settings
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointSpec {
    #[serde(default)]
    pub kind: PointKind,
    pub id: usize,
    pub arc: usize,
    pub state: usize,
    pub slew: f64,
    pub load: f64,
    pub hold: f64,
    pub step: f64,
    /// (slew entry, load entry) for grid points
    pub entry: Option<(usize, usize)>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct EdgeMeasure {
    pub output_edge: String,
    pub delay: f64,
    pub slew: f64,
    pub start_voltage: f64,
    pub final_voltage: f64,
    pub min_voltage: f64,
    pub min_time: f64,
    pub max_voltage: f64,
    pub max_time: f64,
    pub swing: f64,
    pub input_charge: f64,
    pub supply_charge: f64,
    pub receiver: Receiver,
}

impl EdgeMeasure {
    /// An edge with only its delay and slew set, for unit tests
    #[cfg(test)]
    pub(crate) fn timing(output_edge: &str, delay: f64, slew: f64) -> Self {
        EdgeMeasure {
            output_edge: output_edge.into(),
            delay,
            slew,
            start_voltage: 0.0,
            final_voltage: 0.0,
            min_voltage: 0.0,
            min_time: 0.0,
            max_voltage: 0.0,
            max_time: 0.0,
            swing: 0.0,
            input_charge: 0.0,
            supply_charge: 0.0,
            receiver: Receiver::default(),
        }
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointMeasure {
    pub input_rise: EdgeMeasure,
    pub input_fall: EdgeMeasure,
}

impl PointMeasure {
    /// The edge whose output rises, then the one whose output falls
    pub fn by_output(&self) -> (&EdgeMeasure, &EdgeMeasure) {
        if self.input_rise.output_edge == "rise" {
            (&self.input_rise, &self.input_fall)
        } else {
            (&self.input_fall, &self.input_rise)
        }
    }
}

/// Time from the input's threshold crossing until the current into the mid-supply source falls to
/// its share of the enabled current
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DisableRecord {
    pub delay: f64,
    pub enabled_current: f64,
    pub input_charge: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Measure {
    Edges(PointMeasure),
    Enable(EdgeMeasure),
    Disable(DisableRecord),
    /// charge over swing into the output, rising and falling
    Capacitance { rise: f64, fall: f64 },
    /// the related pin's receiver capacitance on a disable edge whose output its load alone holds
    Release(Receiver),
}

impl Measure {
    pub fn edges(&self) -> Result<&PointMeasure> {
        match self {
            Measure::Edges(m) => Ok(m),
            other => bail!("a point of both edges was expected, not {:?}", other),
        }
    }
}

/// A grid point as run: its conditions, the run folder of its waveform file and its measures
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointRecord {
    pub spec: PointSpec,
    pub job: String,
    pub measure: Measure,
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<InputModel>,
    pub outputs: Vec<OutputModel>,
    pub arcs: Vec<ArcModel>,
    pub points: Vec<PointRecord>,
}

impl CellModel {
    pub fn short_name(&self) -> &str {
        self.name.rsplit("__").next().unwrap_or(&self.name)
    }

    /// The arc between the same pins and under the same `when` with the given timing type, of the
    /// other sense for a combinational arc; it pairs a split arc's senses and a three-state output's
    /// enable and disable arcs
    pub fn partner(&self, arc: &ArcModel, timing_type: TimingType) -> Option<&ArcModel> {
        self.arcs.iter().find(|a| {
            a.related_pin == arc.related_pin
                && a.output == arc.output
                && a.when == arc.when
                && a.timing_type == timing_type
                && (timing_type != TimingType::Combinational || a.sense != arc.sense)
        })
    }

    pub fn read(path: &std::path::Path) -> Result<Self> {
        use anyhow::Context;
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("cannot parse {}", path.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn header() -> KitHeader {
        crate::kit::read_header(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/header.lib")).unwrap()
    }

    #[test]
    fn library_units_of_each_quantity() {
        let mut h = header();
        h.time_unit_seconds = 1e-9;
        h.capacitive_load_unit_farads = 1e-12;
        h.voltage_unit_volts = 1e-3;
        assert_eq!(Quantity::Time.library_unit(&h).unwrap(), 1e-9);
        assert_eq!(Quantity::Capacitance.library_unit(&h).unwrap(), 1e-12);
        assert_eq!(Quantity::Voltage.library_unit(&h).unwrap(), 1e-3);
        h.time_unit_seconds = 0.0;
        assert!(Quantity::Time.library_unit(&h).is_err());
        h.voltage_unit_volts = f64::NAN;
        assert!(Quantity::Voltage.library_unit(&h).is_err());
    }
}
