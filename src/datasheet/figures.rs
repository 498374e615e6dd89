// ---------------------------------------------------------------------------
// figures.rs  datasheet plots of tables, waveforms and receivers
// ---------------------------------------------------------------------------

use super::tables::{arc_name, edge_groups, markdown};
use super::Sheet;
use crate::arcs::TimingType;
use crate::flow;
use crate::histogram;
use crate::measure::Edge;
use crate::model::{ArcModel, CellModel, Measure, PointKind, TableGroup};
use crate::plot::{Chart, Mark, Note, Series};
use crate::sidecar::{ReadArc, ReadPin, WavePoints};
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write;

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

/// Up to `count` entries of an index spread evenly over it, the first and last included
pub fn spread(length: usize, count: usize) -> Vec<usize> {
    if length <= count {
        return (0..length).collect();
    }
    let mut picked: Vec<usize> = (0..count).map(|k| (k * (length - 1) + (count - 1) / 2) / (count - 1)).collect();
    picked.dedup();
    picked
}

/// A file name's part for an arc: its key, and its `when` with only letters, digits and '_'
fn arc_file(arc: &ArcModel) -> String {
    match &arc.when {
        None => arc.key(),
        Some(when) => format!("{}_when_{}", arc.key(), when.replace('!', "not").replace('&', "_").replace('|', "or")),
    }
}

// ---------------------------------------------------------------------------
// Delay and slew against load
// ---------------------------------------------------------------------------

/// Delay or slew against load at five slews of the index, one series a slew, each point a table entry
pub fn against_load(arc: &ArcModel, group: TableGroup, run: &str, title: &str) -> Result<Chart> {
    let table = &arc.table(group).with_context(|| format!("{} has no {}", arc.key(), group.liberty()))?.table;
    ensure!(table.index_2.len() > 1, "{} {} has no load axis", arc.key(), group.liberty());
    let series = spread(table.index_1.len(), 5)
        .into_iter()
        .map(|i| Series {
            name: format!("{:.1} ps", table.index_1[i] / PS),
            points: table.index_2.iter().zip(&table.values[i]).map(|(load, value)| (load / FF, value / PS)).collect(),
            line: true,
            mark: Mark::Filled,
        })
        .collect();
    let what = if matches!(group, TableGroup::CellRise | TableGroup::CellFall) { "delay" } else { "slew" };

    // A delay at a slow input can lie below zero, which a log axis cannot show
    let positive = table.values.iter().flatten().all(|v| *v > 0.0);
    Ok(Chart {
        title: title.to_string(),
        run: run.to_string(),
        x_label: "total output net capacitance (fF)".into(),
        y_label: format!("{} {} (ps)", group.liberty(), what),
        x_log: true,
        y_log: positive,
        zero_line: !positive,
        notes: Vec::new(),
        series,
    })
}

/// A three_state_disable arc's delay against input slew, both output edges
pub fn against_slew(arc: &ArcModel, run: &str, title: &str) -> Result<Chart> {
    let mut series = Vec::new();
    for group in [TableGroup::CellRise, TableGroup::CellFall] {
        let table = &arc.table(group).with_context(|| format!("{} has no {}", arc.key(), group.liberty()))?.table;
        ensure!(table.index_2.len() == 1, "{} {} has a load axis", arc.key(), group.liberty());
        let name = if group == TableGroup::CellRise { "cell_rise (0 to Z)" } else { "cell_fall (1 to Z)" };
        series.push(Series { name: name.into(), points: table.index_1.iter().zip(&table.values).map(|(slew, row)| (slew / PS, row[0] / PS)).collect(), line: true, mark: Mark::Filled });
    }
    Ok(Chart {
        title: title.to_string(),
        run: run.to_string(),
        x_label: "input slew (ps)".into(),
        y_label: "delay (ps)".into(),
        x_log: true,
        y_log: false,
        zero_line: true,
        notes: Vec::new(),
        series,
    })
}

// ---------------------------------------------------------------------------
// Waveforms
// ---------------------------------------------------------------------------

/// The sidecar's waveforms of one output edge at one table slew and three loads (first, middle and
/// last), each point of each waveform marked, with its start, lowest and highest points marked again
/// as triangles and the swings written on the plot
pub fn waveforms(waves: &[(f64, &WavePoints)], slew: f64, run: &str, title: &str) -> Result<Chart> {
    ensure!(!waves.is_empty(), "{title}: no waveform");
    let mut series = Vec::new();
    let mut starts = Vec::new();
    let mut lowest = Vec::new();
    let mut highest = Vec::new();
    let mut swings = Vec::new();
    for (load, wave) in waves {
        let points = wave.points().with_context(|| format!("{title}: the waveform at {:.2} fF", load / FF))?;
        series.push(Series { name: format!("{:.2} fF", load / FF), points: points.iter().map(|p| (p.time / PS, p.voltage)).collect(), line: true, mark: Mark::Filled });
        starts.push((wave.start.time / PS, wave.start.voltage));
        lowest.push((wave.lowest.time / PS, wave.lowest.voltage));
        highest.push((wave.highest.time / PS, wave.highest.voltage));
        swings.push(format!("{:.2} fF: swing {:.4} V", load / FF, wave.swing()));
    }
    series.push(Series { name: "start voltage".into(), points: starts, line: false, mark: Mark::Triangle });
    series.push(Series { name: "lowest voltage".into(), points: lowest, line: false, mark: Mark::Triangle });
    series.push(Series { name: "highest voltage".into(), points: highest, line: false, mark: Mark::Triangle });

    // Swings listed down from mid-height, 45% of the way along the time axis
    let all: Vec<(f64, f64)> = series.iter().flat_map(|s| s.points.iter().copied()).collect();
    let (t0, t1) = all.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), p| (a.min(p.0), b.max(p.0)));
    let (v0, v1) = all.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), p| (a.min(p.1), b.max(p.1)));
    let x = t0 + 0.45 * (t1 - t0);
    let notes = swings.into_iter().enumerate().map(|(k, text)| Note { x, y: v0 + (0.55 - 0.08 * k as f64) * (v1 - v0), text }).collect();
    Ok(Chart {
        title: title.to_string(),
        run: format!("{run}; input slew {:.1} ps", slew / PS),
        x_label: "time from the input's threshold crossing (ps)".into(),
        y_label: "output voltage (V)".into(),
        x_log: false,
        y_log: false,
        zero_line: true,
        notes,
        series,
    })
}

// ---------------------------------------------------------------------------
// Receiver capacitance
// ---------------------------------------------------------------------------

/// Both pieces of both input edges of a pin's receiver tables against input slew, in fF with their sign
pub fn receiver(pin: &ReadPin, run: &str, title: &str) -> Result<(Chart, Vec<Vec<String>>)> {
    let tables = pin.receiver.as_ref().map_err(|e| anyhow::anyhow!("{title}: the sidecar's receiver tables of pin {} do not read: {e}", pin.pin))?;
    let mut series = Vec::new();
    let mut rows = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let mut found: Vec<_> = tables.iter().filter(|t| t.edge == edge).collect();
        found.sort_by(|a, b| a.threshold_pct.total_cmp(&b.threshold_pct));
        ensure!(found.len() == 2, "{title}: pin {} has {} receiver tables of its {} edge in the sidecar, not 2", pin.pin, found.len(), edge.name());
        for table in found {
            let piece = if table.threshold_pct >= 100.0 { "full swing".to_string() } else { format!("first piece to {}%", table.threshold_pct) };
            let values: Vec<(f64, f64)> = table.table.index_1.iter().zip(&table.table.values).map(|(slew, row)| (slew / PS, row[0] / FF)).collect();
            let load = table.table.index_2[0];
            let least = values.iter().map(|v| v.1).fold(f64::INFINITY, f64::min);
            let greatest = values.iter().map(|v| v.1).fold(f64::NEG_INFINITY, f64::max);
            rows.push(vec![pin.pin.clone(), edge.name().into(), piece.clone(), format!("{:.3}", load / FF), format!("{least:.4}"), format!("{greatest:.4}"), values.iter().filter(|v| v.1 < 0.0).count().to_string()]);
            series.push(Series { name: format!("{} {}", edge.name(), piece), points: values, line: true, mark: if edge == Edge::Rise { Mark::Filled } else { Mark::Hollow } });
        }
    }
    let chart = Chart {
        title: title.to_string(),
        run: run.to_string(),
        x_label: "input slew (ps)".into(),
        y_label: "receiver capacitance (fF)".into(),
        x_log: true,
        y_log: false,
        zero_line: true,
        notes: Vec::new(),
        series,
    };
    Ok((chart, rows))
}

// ---------------------------------------------------------------------------
// Screening of side states
// ---------------------------------------------------------------------------

/// Delay of one state at one grid entry and output edge, from the cell's point records
fn state_delay(model: &CellModel, arc: usize, state: usize, entry: (usize, usize), edge: &str) -> Result<f64> {
    let records: Vec<_> = model.points.iter().filter(|p| p.spec.arc == arc && p.spec.state == state && p.spec.entry == Some(entry) && p.spec.kind == PointKind::Edges).collect();
    ensure!(records.len() == 1, "{} {} state {}: {} point records at entry {:?}, not 1", model.name, model.arcs[arc].key(), state, records.len(), entry);
    let Measure::Edges(both) = &records[0].measure else { bail!("{} {} state {}: the point at {:?} is not of both edges", model.name, model.arcs[arc].key(), state, entry) };
    let (rise, fall) = both.by_output();
    Ok(if edge == "rise" { rise.delay } else { fall.delay })
}

/// Each side state's delay at the ten screening positions (the table's corners and centre, both output
/// edges) as its shortfall against the slowest state there, in percent; kept states are filled marks
/// and dropped ones hollow. Also a row a state: label, kept, positions where it is slowest, largest
/// shortfall.
pub fn screening(model: &CellModel, arc: usize, run: &str, title: &str) -> Result<(Chart, Vec<Vec<String>>)> {
    let a = &model.arcs[arc];
    let table = &a.table(TableGroup::CellRise).with_context(|| format!("{} has no cell_rise", a.key()))?.table;
    let entries = flow::screening_entries(table.index_1.len(), table.index_2.len());
    let positions: Vec<((usize, usize), &str)> = ["rise", "fall"].iter().flat_map(|edge| entries.iter().map(move |e| (*e, *edge))).collect();
    let mut delays = vec![vec![0.0; positions.len()]; a.states.len()];
    for (state, row) in delays.iter_mut().enumerate() {
        for (k, (entry, edge)) in positions.iter().enumerate() {
            row[k] = state_delay(model, arc, state, *entry, edge)?;
        }
    }
    let slowest: Vec<f64> = (0..positions.len()).map(|k| delays.iter().map(|row| row[k]).fold(f64::NEG_INFINITY, f64::max)).collect();

    // Against the larger of the slowest delay's magnitude and 40 ps, because a slow input can give
    // delays near or below zero
    let shortfall_of = |delay: f64, slowest: f64| histogram::relative_error(delay, slowest, histogram::RELATIVE_FLOOR).map(|share| 100.0 * share);
    let mut series = Vec::new();
    let mut rows = Vec::new();
    for (state, row) in delays.iter().enumerate() {
        let kept = a.full_grid_states.contains(&state);
        let shortfall: Vec<f64> = row.iter().zip(&slowest).map(|(d, s)| shortfall_of(*d, *s)).collect::<Result<_>>()?;
        let first = shortfall.iter().filter(|v| **v == 0.0).count();
        let largest = shortfall.iter().copied().fold(0.0, f64::min);
        rows.push(vec![state.to_string(), a.states[state].clone(), if kept { "yes" } else { "no" }.into(), format!("{first} of {}", positions.len()), format!("{largest:.2}")]);
        series.push(Series {
            name: format!("{} {}", a.states[state], if kept { "(kept)" } else { "(dropped)" }),
            points: shortfall.iter().enumerate().map(|(k, v)| ((k + 1) as f64, *v)).collect(),
            line: false,
            mark: if kept { Mark::Filled } else { Mark::Hollow },
        });
    }
    let chart = Chart {
        title: title.to_string(),
        run: run.to_string(),
        x_label: "screening position (1 to 5 rising output, 6 to 10 falling)".into(),
        y_label: "delay less the slowest state's (%)".into(),
        x_log: false,
        y_log: false,
        zero_line: true,
        notes: Vec::new(),
        series,
    };
    Ok((chart, rows))
}

// ---------------------------------------------------------------------------
// Section 3
// ---------------------------------------------------------------------------

/// Every figure of section 3. The tables come from the library's arcs, the waveforms and receivers
/// from the sidecar as written and read back, and the screening from every point of the results.
pub fn plots(sheet: &mut Sheet, results: &CellModel, library: &CellModel, sidecar: &[ReadArc], pins: &[ReadPin], left_waves: &[(String, Edge)]) -> Result<String> {
    let run = sheet.run.label();
    let mut text = String::new();

    // Tables
    let _ = writeln!(text, "### 3.1 Delay and slew against load\n");
    for arc in &library.arcs {
        let name = arc_name(arc);
        if arc.timing_type == TimingType::ThreeStateDisable {
            let chart = against_slew(arc, &run, &format!("{}: delay against input slew", name))?;
            text += &sheet.figure(&format!("{}_delay", arc_file(arc)), &format!("Delay of {name} against input slew. The output is held at mid-supply while the driver turns off, so the table has no load axis and the arc no waveform"), &chart)?;
            continue;
        }
        for edge in ["rise", "fall"] {
            let (delay, slew) = edge_groups(edge);
            for group in [delay, slew] {
                let chart = against_load(arc, group, &run, &format!("{}: {}", name, group.liberty()))?;
                text += &sheet.figure(&format!("{}_{}", arc_file(arc), group.liberty()), &format!("{} of {name} against load at five input slews", group.liberty()), &chart)?;
            }
        }
    }

    // Waveforms
    let _ = writeln!(text, "### 3.2 Output waveforms\n");
    let _ = writeln!(text, "The waveforms are those of the sidecar, in absolute volts, at table points of the slowest side state. Each point of a waveform is marked, and the start voltage, the lowest and the highest voltage are marked again by triangles.\n");
    for arc in library.arcs.iter().filter(|a| a.timing_type != TimingType::ThreeStateDisable) {
        let name = arc_name(arc);
        let read = sidecar
            .iter()
            .find(|r| r.key() == arc.key() && r.when == arc.when)
            .with_context(|| format!("the sidecar has no timing group of {}", name))?;
        let sets = read.sets.as_ref().map_err(|e| anyhow::anyhow!("the sidecar's waveforms of {} do not read: {}", name, e))?;
        for edge in [Edge::Rise, Edge::Fall] {
            let Some(set) = sets.iter().find(|s| s.edge == edge) else {
                if left_waves.iter().any(|(key, e)| *key == arc.key() && *e == edge) {
                    let _ = writeln!(text, "The {} waveforms of {} are left out of the sidecar (section 2).\n", edge.name(), name);
                    continue;
                }
                bail!("the sidecar has no {} waveforms of {}, and no listed reason leaves them out", edge.name(), name);
            };
            // The light loads, where the output's excursions beyond the rails are largest and the
            // edges short enough to read beside each other
            let n = set.loads.len();
            let mut loads = vec![0, (n - 1) / 4, (n - 1) / 2];
            loads.dedup();
            let mut slews = vec![0, set.slews.len() - 1];
            slews.dedup();
            for i in slews {
                let waves: Vec<(f64, &WavePoints)> = loads.iter().map(|&j| (set.loads[j], &set.waves[i][j])).collect();
                let chart = waveforms(&waves, set.slews[i], &run, &format!("{}: {} output at {:.1} ps", name, edge.name(), set.slews[i] / PS))?;
                let rows: Vec<Vec<String>> = waves
                    .iter()
                    .map(|(load, w)| {
                        vec![
                            format!("{:.2}", load / FF),
                            format!("{:.4}", w.start.voltage),
                            format!("{:.4} at {:.1}", w.lowest.voltage, w.lowest.time / PS),
                            format!("{:.4} at {:.1}", w.highest.voltage, w.highest.time / PS),
                            format!("{:.4}", w.swing()),
                            format!("{:.4} at {:.1}", w.settled.voltage, w.settled.time / PS),
                        ]
                    })
                    .collect();
                text += &sheet.figure(
                    &format!("{}_{}_wave_{}", arc_file(arc), edge.name(), i),
                    &format!("{} output of {name} at {:.1} ps input slew, in absolute volts, at the first load of the index and those a quarter and half of the way along it", edge.name(), set.slews[i] / PS),
                    &chart,
                )?;
                let intro = sheet.table(&format!("gives the voltages of the {} output of {name} at {:.1} ps input slew, in V, with their times in ps from the input's threshold crossing", edge.name(), set.slews[i] / PS));
                let _ = writeln!(text, "{}\n{}", intro, markdown(&["Load (fF)", "Start", "Lowest", "Highest", "Swing", "Final, settled"], &rows));
            }
        }
    }

    // Receiver capacitance
    let _ = writeln!(text, "### 3.3 Receiver capacitance\n");
    let _ = writeln!(text, "Receiver capacitance is the charge drawn from the source that drives the pin over the voltage that it moved. The first piece runs from the start of the input ramp to its threshold crossing, and the full swing to the end of the ramp. Each value is the largest over the arcs that move the pin by that edge, at the load of the Verilog specify delays, as the sidecar's pin tables hold it. A negative value is kept and drawn below zero.\n");
    let mut receiver_rows = Vec::new();
    for input in &library.inputs {
        let pin = pins.iter().find(|p| p.pin == input.name).with_context(|| format!("the sidecar has no receiver tables of pin {}", input.name))?;
        let (chart, rows) = receiver(pin, &run, &format!("pin {}: receiver capacitance", input.name))?;
        text += &sheet.figure(&format!("{}_receiver", input.name), &format!("Receiver capacitance of pin {} against input slew, both pieces of both input edges", input.name), &chart)?;
        receiver_rows.extend(rows);
    }
    let intro = sheet.table("gives the least and greatest receiver capacitance of each pin, edge and piece over the input slews, in fF, and the count of negative entries");
    let _ = writeln!(text, "{}\n{}", intro, markdown(&["Pin", "Input edge", "Piece", "Load (fF)", "Least", "Greatest", "Negative entries"], &receiver_rows));

    // Screening
    let _ = writeln!(text, "### 3.4 Side states\n");
    let screened: Vec<usize> = (0..results.arcs.len()).filter(|&a| results.arcs[a].states.len() > 1 && results.arcs[a].timing_type == TimingType::Combinational).collect();
    if screened.is_empty() {
        let _ = writeln!(text, "No arc of this cell has more than one side state.\n");
    }
    for a in screened {
        let name = arc_name(&results.arcs[a]);
        let (chart, rows) = screening(results, a, &run, &format!("{}: side states at the screening positions", name))?;
        text += &sheet.figure(
            &format!("{}_states", arc_file(&results.arcs[a])),
            &format!("Delay of every side state of {name} at the ten screening positions less that of the slowest state there, over the larger of its magnitude and 40 ps. Positions 1 to 5 (rising output) and 6 to 10 (falling) are the fastest slew at the lightest and heaviest load, the slowest slew at both, and the centre. Filled marks are the states that ran the full grid, hollow ones those that the cover dropped"),
            &chart,
        )?;
        let intro = sheet.table(&format!("gives the side states of {name}: whether each ran the full grid, at how many of the ten positions it is the slowest, and its largest shortfall against the slowest state in percent"));
        let _ = writeln!(text, "{}\n{}", intro, markdown(&["State", "Side inputs", "Full grid", "Slowest at", "Largest shortfall (%)"], &rows));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sidecar::ReadReceiver;
    use crate::table::Table2;

    // A pin whose rising first piece starts negative; every table differs
    fn pin() -> ReadPin {
        let slews = vec![10e-12, 100e-12, 1000e-12];
        let table = |values: [f64; 3]| Table2::new(slews.clone(), vec![8e-15], values.iter().map(|v| vec![v * FF]).collect()).unwrap();
        let receiver = vec![
            ReadReceiver { edge: Edge::Rise, threshold_pct: 50.0, table: table([-1.25, 2.0, 3.0]) },
            ReadReceiver { edge: Edge::Rise, threshold_pct: 100.0, table: table([2.5, 2.75, 3.5]) },
            ReadReceiver { edge: Edge::Fall, threshold_pct: 100.0, table: table([1.5, 1.75, 2.25]) },
            ReadReceiver { edge: Edge::Fall, threshold_pct: 50.0, table: table([1.0, 1.25, 1.5]) },
        ];
        ReadPin { cell: "sky130_fd_sc_hd__test".into(), pin: "A".into(), receiver: Ok(receiver) }
    }

    // The y pixel of the zero line and of every circle in one colour
    fn zero_and_marks(svg: &str, colour: &str) -> (f64, Vec<f64>) {
        let document = roxmltree::Document::parse(svg).unwrap();
        let zero = document
            .descendants()
            .find(|n| n.has_tag_name("polyline") && n.attribute("stroke") == Some("#606060"))
            .and_then(|n| n.attribute("points"))
            .and_then(|p| p.split_whitespace().next().and_then(|xy| xy.split(',').nth(1)).map(|y| y.parse().unwrap()))
            .expect("no zero line");
        let marks = document.descendants().filter(|n| n.has_tag_name("circle") && n.attribute("fill") == Some(colour)).map(|n| n.attribute("cy").unwrap().parse().unwrap()).collect();
        (zero, marks)
    }

    #[test]
    fn a_negative_receiver_capacitance_is_drawn_below_zero_with_its_value() {
        let (chart, rows) = receiver(&pin(), "tt_025C_1v80, commit abc1234, run tt-1", "pin A").unwrap();
        assert_eq!(chart.series.len(), 4);
        assert_eq!(chart.series[0].name, "rise first piece to 50%");
        assert_eq!(chart.series[0].points[0], (10.0, -1.25));
        assert_eq!(chart.series[3].name, "fall full swing");
        let (slew, value) = chart.series[3].points[2];
        assert!((slew - 1000.0).abs() < 1e-9 && (value - 2.25).abs() < 1e-12, "{slew} ps, {value} fF");
        assert_eq!(rows[0][4..], ["-1.2500", "3.0000", "1"]);
        let svg = crate::plot::line_chart(&chart).unwrap();
        let (zero, marks) = zero_and_marks(&svg, &crate::plot::colour(0));
        assert_eq!(marks.len(), 3);
        assert!(marks[0] > zero, "the negative mark at {} px is not below the zero line at {zero} px", marks[0]);
        assert!(marks[1] < zero && marks[2] < zero);
    }

    #[test]
    fn a_pin_without_both_pieces_of_an_edge_fails() {
        let mut short = pin();
        if let Ok(tables) = short.receiver.as_mut() {
            tables.remove(2);
        }
        assert!(receiver(&short, "run", "pin A").unwrap_err().to_string().contains("1 receiver tables of its fall edge"));
        let unread = ReadPin { receiver: Err("a wrong value count".into()), ..pin() };
        assert!(receiver(&unread, "run", "pin A").unwrap_err().to_string().contains("do not read"));
    }

    #[test]
    fn spread_takes_first_and_last() {
        assert_eq!(spread(9, 5), [0, 2, 4, 6, 8]);
        assert_eq!(spread(17, 5), [0, 4, 8, 12, 16]);
        assert_eq!(spread(16, 3), [0, 8, 15]);
        assert_eq!(spread(3, 5), [0, 1, 2]);
        assert_eq!(spread(10, 5), [0, 2, 5, 7, 9]);
    }
}
