# egwave-datasheet

egwave characterises sky130_fd_sc_hd cells from ngspice runs of netlists that Magic extracts from the kit's layouts, and writes an NLDM Liberty with pin capacitance, an ECSM-style waveform sidecar in absolute volts with the receiver capacitance of every input by charge, Verilog models with specify blocks, and SPEF and SDF of small test designs. One Rust program, `egwave`, runs every step: extraction, arc enumeration, deck rendering, simulation on a pool of workers, measurement, tables and the Liberty writer. The library header (units, thresholds, nominal conditions, driver waveform) is read from the kit's own Liberty at the same corner. No cell group or table of the kit's file is read into a product.

## 1. Commands

The main job extracts all eight cells, characterises the cells listed in `config/cells.toml` at tt_025C_1v80, writes the Liberty, the sidecar and the Verilog models, plays the sidecar back (section 4) and writes a datasheet of each cell (section 5):

    cargo build --release && ./target/release/egwave run --corner tt_025C_1v80

The test command builds, runs the unit tests, characterises afresh, runs the sign-off and then writes the datasheets from that sign-off's report:

    tests/run_all          # CI's fixed sample of seven cells, judged by signoff/egwave_ci.toml
    tests/run_all --all    # all eight cells, judged by signoff/egwave.toml

CI runs `tests/run_all` and so characterises a fixed sample of seven cells: clkinv_8, nand3_1, nand2_1, buf_1, a221oi_2, mux2i_1 and ebufn_4 (`ci_sample` in `config/cells.toml`). fa_2 is left out of CI. Its cover keeps all 18 of its side states, so it runs all 1,980 points of its refined grid, at 0.57 s of ngspice time a point against 0.08 s to 0.32 s for the other cells (egwave-datasheet measured results, section 12.3, run P12). A point's time follows its netlist's devices times the time steps of its two transients, and fa_2 leads in both, with 32 devices and 1,547 steps a point against 20 and 1,211 for a221oi_2, the next. Its transients are no longer than the other cells' and its maximum step is close to a221oi_2's and mux2i_1's, so neither the hold nor the step singles it out. fa_2 joins CI's sample when its cost falls below 0.3 s a point. It is characterised and signed off by `tests/run_all --all`, and by `egwave run` followed by `signoff run signoff/egwave.toml`.

`egwave refine --run NAME` runs one refinement step on the characterised cells (their results must exist and lie on the committed index). It simulates the midpoint of every interval of every table, compares each with bilinear interpolation against the specification's limits, and writes the index that the misses ask for to `config/index/CORNER.toml`, a generated file that is committed. An axis grows to at most `refine_axis_points` (17) and a cell to at most `refine_cell_points` (2,000) grid points over the side states that its cover keeps, both in `config/grid.toml`. A three-state output's index is its own capacitance with the driver off plus the external loads, so a step moves that index onto the capacitance of the run it reads, every external load kept, and such a step does not settle the cell. Every `egwave characterise` run and CI simulate exactly the index in that file; a cell without an entry there runs the seed index of `config/grid.toml`. After a step that adds points, characterise and refine again. A step that adds no point and moves no index settles the cell: the tables that still miss are written to the file with their worst miss, an arc whose delay or slew table misses is left out of the Liberty, and each such table must stand in `signoff/pending` by name (`arc:CELL/CORNER/ARC/TABLE`).

`egwave write` writes the Liberty, the waveform sidecar and the Verilog models again from the results in `build/results/` and the waveforms in `build/runs/`, with no simulation. `egwave designs NAME ...` takes the test designs of `tests/cases/designs/` through the written views. An RTL design (`addsel4`, a 4-bit adder with a select) is mapped by Yosys with `abc -liberty` onto the written Liberty, and `stat -liberty` must list only cells of that library. A structural design (`path_sample`, six cells of CI's sample in one chain, all but a221oi_2, and `path_all`, all eight) brings its own RC nets in `NAME.rc`, a small text format of the project (resistance in ohm, capacitance in fF), and gets a SPEF. Each design gets an SDF at tt, and OpenSTA reads the Liberty, netlist, SPEF and SDF with `tcl/reads.tcl`. Any warning fails, and `report_annotated_delay` must show every arc annotated. `tests/run_all` runs `addsel4` and `path_sample`, and `--all` adds `path_all`.

Every output edge of a point comes from a transient of its own, started at the DC operating point with the related pin at its start level. A point of both edges runs one transient with the related pin rising and a second with it falling, in the same ngspice process and after the same model load. An enable or disable point runs one transient, and a three-state output's charge with the driver off runs one for each edge of the holding source. Each transient stops at the end of its window, writes its own waveform file (`point_NNNN_wK.txt`, K the window) and frees its vectors with `destroy all`, so a job's memory stays flat. Measuring the second edge after the first in one transient left the internal nodes of stacked devices where the first edge put them, which made a221oi_2's second edges up to 7.7% fast (egwave-datasheet measured results, section 11).

`egwave characterise` gives the full grid only to the side states that a cover of the screening picks. Every side state of a combinational arc with more than one state runs the four corners and the centre of the table, both output edges, which makes ten positions. The cover holds the fewest states whose slowest delay lies within 0.5% or 0.25 ps (the larger) of the slowest over all states at every position, and whose largest slew lies within 1% or 0.5 ps of the largest. It is built greedily. Each step adds the state that closes the most open positions by itself or with the states already kept, then the one that meets the most open figures (delay or slew at a position), then the lower state number, so the first state is the one that closes the most positions alone. After the full grid, every dropped state runs the centres of the table's four quadrants and the midpoints of its four edges, and the same rule, started from the kept states, adds any state that beats them there by more than the limits. The four limits stand in `config/grid.toml`. Each table entry takes the delay of the slowest kept state and the largest slew of any kept state, and the slowest state's waveform goes into the sidecar. The results keep the screening and confirmation points of every state, and each arc's `full_grid_states` names the kept ones.

Each cell goes through its own steps: its session (the max_capacitance search and the load index), three rounds of pool jobs and its model. The first round holds the screening points and every point of the arcs that are not screened. The second holds the kept states' grids and the dropped states' confirmation points, and the third the grids of the states that the confirmation adds. A cell takes its next step as soon as its own previous step ends, and a step without points is passed at once. All cells share one pool of workers. The workers take the sessions first, longest first (the cell with the most side states, then the most devices), and then the queued job with the largest estimated cost. A job holds points of one cell only, at most a third of a worker's share of the grid points that the cells would run with every side state on the full grid. That count comes from the committed index and the arcs before any session starts, and a session that lists a different number of grid points leaves its cell out. Job folders are numbered within each cell and round (`round2_003`). `egwave characterise --every-state` runs every side state on the full grid in one round and prints the states that the cover would keep. `egwave compare-tables DIR [CELL ...]` compares every table entry of every arc in `build/results/CORNER/` with the results in `DIR` (a copy of that folder from another run) and prints the worst absolute and relative difference of each cell with its arc, table and entry. A missing cell, arc or table, or an index that differs, fails the command.

`--jobs N` sets the number of ngspice workers (default: one a core). `egwave extract --mode rc` and `egwave characterise --extraction rc` run the same flow on netlists with wire resistance, into `build/extracted/rc/`, `build/runs_rc/` and `build/lib_rc/`.

## 2. Tools

The flow needs ngspice, Magic, the sky130A kit in `$PDK_ROOT`, OpenSTA (`sta`), Yosys and the machine's sign-off command, `signoff`. The datasheets' plots are drawn with the plotters crate and its SVG backend. `signoff run signoff/egwave.toml` judges the written library against fresh ngspice runs of the same extracted netlists. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `tests/run_all` prints at its end.

## 3. Products

The following table lists what a run writes. Everything lands in `build/`, which is not committed. A run on netlists with wire resistance writes the same folders with the suffix `_rc`.

| Path | Contents |
|---|---|
| `build/extracted/CELL.spice` | Magic netlist, capacitance only, kit port order |
| `build/extracted/rc/CELL.spice` | Magic netlist with wire resistance |
| `build/runs/CORNER/CELL/session/` | the ngspice session of the max_capacitance search and the three-state pin capacitance: deck, netlist copy, log, waveforms |
| `build/runs/CORNER/CELL/roundN_NNN/` | one ngspice job of pool round N: deck, netlist copy, log, waveforms, and the `done` marker that holds the job's cache key |
| `build/runs_rc/CORNER/CELL/` | the same for the resistive netlists |
| `build/results/CORNER/CELL.json` | the cell's product model: pins, arcs with their full-grid states, tables, and the conditions and measures of every point run, the screening and confirmation points of dropped states included |
| `build/results_rc/CORNER/CELL.json` | the same for the resistive netlists |
| `build/lib/CORNER/egwave_CORNER.lib` | the Liberty |
| `build/lib/CORNER/egwave_CORNER.ecsm.lib` | the waveform sidecar: the Liberty with an `ecsm_waveform_set` for each output edge of each arc and the receiver capacitance as `ecsm_capacitance` groups (section 4) |
| `build/lib_rc/CORNER/egwave_CORNER.lib` | the Liberty from the resistive netlists |
| `build/verilog/CELL.v` | Verilog model of each cell in the Liberty: the function and a `specify` path for every Liberty arc |
| `build/designs/CORNER/` | the Yosys log and mapped netlist of each RTL test design, and the OpenSTA log of each design's reads |
| `build/spef/DESIGN.spef` | SPEF of a structural test design's RC nets |
| `build/sdf/DESIGN_CORNER.sdf` | SDF of a test design |
| `build/reports/designs.txt` | per test design: the cells used, the IOPATH and INTERCONNECT counts and OpenSTA's annotation counts |
| `build/reports/sidecar.txt` | the sidecar's size against the Liberty's, and per cell and edge the largest excursion above VDD and below ground with its arc, slew and load |
| `build/reports/receiver.txt` | per cell, input pin, input edge and piece of the receiver capacitance: the least and the greatest value of any arc's table with its arc, slew and load, the count of negative entries, and the pin's own table at its first and last slew |
| `build/reports/playback.csv`, `playback.txt` | every figure of the sidecar's playback on both sides, and a summary line a cell |
| `build/runs/CORNER/CELL/playback_ARC/` | the playback deck of one arc, its netlist copy and its ngspice log |
| `build/reports/left_out.txt` | cells left out of the Liberty, with the reason |
| `build/reports/left_out_tables.txt` | tables that the committed index leaves out after a midpoint miss, each with its worst miss |
| `build/reports/run_time.txt` | the run's wall time, the first and the last session end in seconds from the start, model-load share and ratio to its floor, then a line a cell: points run in jobs, ngspice seconds a point with one model load a job taken off and with the loads, mean stop time, mean maximum step, mean time steps a point over its transients and the netlist's device count |
| `build/reports/refine.txt` | the misses of the last `egwave refine` step at the interval midpoints and the index they ask for |
| `build/runs/CORNER/CELL/refine_NNN/` | the midpoint jobs of `egwave refine` |
| `build/reports/cargo_test.txt` | the output of the unit and integration tests, written by `tests/run_all` |
| `build/reports/run.toml` | the run's name, corner, commit and start time, written when `egwave characterise` starts; every text report of the run starts with a line that names it |
| `build/reports/three_state.csv` | ebufn_4's tables against ngspice at the index less Z's own capacitance, written by the integration test that stands in for signoff's arcs items under the `tool:` row |
| `build/datasheets/CELL.md`, `CELL_*.svg` | the datasheet of each cell and its plots (section 5) |
| `build/reports_rc/` | `left_out.txt` and `run_time.txt` of the resistive run |

A grid job is reused from an earlier run only when its cache key matches. The key covers the deck and netlist text, the spinit text, the ngspice version line and the content of every model file that the deck's `.lib` line reaches.

A cell whose point fails (an ngspice error, a missing crossing, an output that has not settled) is left out of the Liberty and written to `left_out.txt`, and the run goes on with the other cells. The run exits non-zero when a left-out cell is not listed in `signoff/pending`.

## 4. Writers

The Liberty is written by a small writer of our own (`src/liberty.rs`) rather than through liberty-db, which reads the kit header. The reason is given in egwave-datasheet measured results, section 5. Each table names a `lu_table_template` with exactly its own index, because abc's Liberty reader stops on a table whose index length differs from its template's.

Each `specify` delay of a Verilog model is the table value at the middle of the slew index and at an external load of four times the cell's largest input capacitance. For a three-state output, whose index is the total net capacitance, the output's own pin capacitance is added. The enable and disable arcs of a three-state output share one path with six delays (01, 10, 0z, z1, 1z, z0), where 01 and 10 repeat z1 and z0. Where one input has arcs of both senses to an output (mux2i_1 S to Y, fa_2 A to SUM), a simulator would take the shorter of two parallel paths, so the model writes edge-sensitive paths, `(posedge S => (Y : S))` with the positive arc's rise and the negative arc's fall, and `(negedge S => (Y : S))` with the other two.

SDF IOPATH delays are the Liberty tables at each instance's input slew and load. The load is the lumped net capacitance plus every pin's capacitance for the output edge, a three-state driver's own included, as OpenSTA counts it. The input slew is the slowest output slew of the driving instance's arcs, or 100 ps at an input port. A three-state arc takes one input edge for both output edges, as OpenSTA does: the enabling edge for z1 and z0, the disabling edge for 0z and 1z. Arcs of both senses between two pins (mux2i_1 S to Y, fa_2 A to SUM) are written as `(posedge ...)` and `(negedge ...)` IOPATHs. INTERCONNECT delays are the Elmore delays of the RC nets, and zero on a net without one. A net whose driver has no arc in the Liberty, as clkinv_8's output now, has a slew of zero, which is what OpenSTA takes too, and so has a pin tied to a constant. An instance input with no arc in the Liberty fails the design unless the Liberty left that arc out after a midpoint miss. Both kinds are named in `build/reports/designs.txt`. OpenSTA must find the parasitics of every RC net's driver in the SPEF.

The waveform sidecar (`src/sidecar.rs`) keeps what each output really does, in absolute volts. Every grid point of every Liberty arc and output edge already has its waveform in `build/runs/`, at the side state that the table holds, and the sidecar is written from these with no new simulation. Each waveform holds these points, in time order:

- the start voltage at the start of the input ramp;
- the first crossing in the direction of travel of 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 95 and 98% of the transition from start to final voltage;
- the lowest and the highest voltage in the window, so that a bump above the supply before a falling edge and a dip below ground before a rising one keep their places;
- the final voltage at the settle time, from which the output stays within the measurement's settle tolerance (1% of VDD) of its rail.

Times count from the input's threshold crossing in the library's time unit, and voltages are absolute. A point at the time and voltage of another is written once. An extreme after the settle time within 1 mV of the final voltage is the output creeping to its final value, and is taken as the final point. Otherwise its time would be the end of the measurement window, which the flow's hold sets. An undershoot past the final rail after the transition keeps its own point.

The file is the Liberty of the same run, written by the same code from the same model, with one `ecsm_waveform_set ("rise")` or `("fall")` in each timing group and one `ecsm_waveform` for each grid point. The NLDM tables stay in it because OpenSTA warns on a timing group without a table model, and the sidecar has no table of its own. Each waveform carries `index_1` (slew), `index_2` (load), `start_voltage`, `final_voltage`, `min_voltage`, `max_voltage`, `swing`, `min_voltage_time`, `max_voltage_time` and `settle_time`, then `index_3` (voltages) and `values` (times). Each attribute of our own has a `define`, so OpenSTA and Yosys read the file with no warning. A three_state_disable arc has no waveform, because the measurement holds its output at mid-supply. An edge whose start, lowest or highest voltage table missed a midpoint in refinement is left out and listed in `signoff/pending`. The receiver capacitance stands in the same file as `ecsm_capacitance ("rise")` and `("fall")` groups, named by the related pin's input edge, each with its `threshold_pct` (the header's input threshold for the first piece, 100 for the full swing) and its values in the library's capacitance unit with their sign. Every timing group holds the groups of its related pin on the grid of its delay table (a three_state_disable arc on its slews and its output's loads), and every input pin holds its own groups by input slew, each with the `receiver_load` it was taken at. `define_group` declares `ecsm_capacitance` under `timing` and under `pin`, and `define` its two attributes.

`sidecar::read` reads the file back. A garbled timing group fails its arc with the reason, and the other arcs are read; a garbled receiver group fails the receiver tables of its arc or pin likewise, and `egwave write` fails on it. Such faults of a receiver group are a wrong value count, a missing `threshold_pct`, an edge other than rise or fall, two groups of one edge and threshold, and an index off the grid of the delay table. `ReadReceiver::at` reads between grid points through the `table` module. Such faults are a missing attribute, point counts that disagree, times that do not increase, a point off its level, a set whose waveforms move the other way, waveforms off the grid of the group's delay table, and a `swing` more than 1 mV from the points. Between grid points, `WaveSet::at` interpolates the time and voltage of each point, the extremes included, through the `table` module. A waveform whose interpolated points fall out of their order, as they can far outside the grid, fails when its points are taken. The writer reads every sidecar back and names any arc that does not read; the playback then fails that arc.

Receiver capacitance is taken by charge at every grid point from the current of the source that drives the related pin, in the transient that already runs the point, so it costs no simulation of its own (`measure::receiver_pieces`, `flow::receiver`). Each input edge has two pieces. The first is the charge from the start of the input ramp to the input's threshold crossing (the header's `input_threshold_pct_rise` or `_fall`) over the voltage moved, and the full swing is the charge to the end of the ramp over the full swing. Crossings and the trapezoidal integral are those of the `measure` module. A negative value is kept as it is. A combinational arc gives both edges of its related pin, at the side state that the delay table of the output edge holds at each entry. An enable arc moves its pin one way for both output edges, so each entry takes the larger value of the two states that its tables hold. ebufn_4's TE_B rises only in the disable arc, whose output the measurement clamps at mid-supply, so its rising values come from release points of their own: a disable edge at every grid slew and load in which Z starts driven at a rail and is then held only by its load. A point whose input current column is missing, garbled or short fails, as any other measure does. Every input pin also gets a table by input slew at the load of the Verilog specify delays, with at each slew the largest value of any arc that moves the pin by that edge, read from its table through the `table` module. `build/reports/receiver.txt` gives the least and greatest value of each pin, edge and piece with its arc, slew and load, and the count of negative entries. The full swing is not the pin capacitance of the Liberty, which counts the charge to the end of the window: after the ramp has ended the output can still be switching, and its coupling back through the gate draws more charge from the source (measured results, section 14).

`egwave playback [CELL ...]` (`src/playback.rs`, `decks/playback.sp`) plays the sidecar back in ngspice against the extracted cells, because neither OpenSTA nor Yosys uses its waveforms. Each arc and output edge is played at three points that the grid never ran:

- one in the first slew and the first load interval;
- one in the middle interval of both axes;
- one in the last slew and the last load interval.

Each point stands 30% of the way along its slew interval and 70% along its load interval, away from the middles that refinement ran. One deck an arc holds the cell, driven as in characterisation with each output edge in a transient of its own from DC, at every side state that ran the full grid, and beside it one ideal PWL source for each point and edge. The source plays the sidecar's interpolated waveform in absolute volts, timed from the input ramp's threshold crossing, into the same load. For a three-state output that load is the index less the pin's own capacitance. One set of `meas` lines measures delay, slew, start, lowest and highest voltage on both sides, and the slowest side state stands for the transistors, because the sidecar holds that state's waveform. Its slew can lie below the slew table's, which takes the largest slew of any kept state. The jobs run on the pool of characterisation, in `build/runs/CORNER/CELL/playback_ARC/`.

The bounds are the specification's: delay and slew within 5% or 2 ps, start, lowest and highest voltage within 10 mV or 10% of the excursion beyond the rail, whichever is larger. An arc fails when any of these misses, when a model-side measure cannot be taken, when the played start voltage or swing is more than 1 mV from the sidecar's own, or when its sidecar waveforms do not read. The other arcs are still played. A measure of the transistor side that ngspice cannot take, or any other ngspice error, fails the run. `build/reports/playback.csv` holds every compared figure of both sides with its error, bound and verdict, and `build/reports/playback.txt` one summary line a cell. A failed arc is left out of the sidecar, which the command writes again. The command fails unless `signoff/pending` names each failed arc as `arc:CELL/CORNER/ARC/playback`. `tests/run_all` runs it after the test designs.

Planted faults in the sign-off configurations guard the mapping check and the playback. One patch leaves the two-input gates out of the Liberty, and the check must say that the library has no two-input gate. Another leaves `abc -liberty` out of the Yosys script, and the check must find cells that are not in the library. The third makes the sidecar writer write the voltage points of ebufn_4's rising A to Z waveforms in reverse order. Its entry writes the sidecar again from `build/` with no new characterisation, and the playback of ebufn_4 must fail that arc by name.

## 5. Datasheets

`egwave datasheet [CELL ...]` writes `build/datasheets/CELL.md` and its plots `CELL_*.svg` for the named cells, by default every cell of the characterise list that has results at the corner. It reads the results, the committed index, the written Liberty and sidecar, `build/reports/playback.csv` and the sign-off report `build/signoff/egwave/report.json` with `models/reference.CORNER.csv` beside it (`--signoff PATH` names another). That report must list the Liberty among its inputs with the file's own sha256, so a report of another library fails. `tests/run_all` runs the command after `signoff run`. `egwave run` writes the datasheets with `--no-signoff` semantics, before any sign-off, and each of them says so in its head and in section 4.

Every datasheet has four numbered sections, and every table and plot names the corner, the commit and the run of `build/reports/run.toml`:

| Section | Contents |
|---|---|
| 1. Function and pins | the function, a truth table, and a table of pins with rise and fall capacitance, a three-state output's capacitance with its driver off, and max_capacitance; the area and the corner |
| 2. Timing | delay and slew of every Liberty arc at the Verilog specify point and at the four corners of its tables, the index of each arc, and the arcs and waveforms left out with their measured miss |
| 3. Plots | delay and slew against load at five slews; the sidecar's waveforms in absolute volts at the first and last slew and three light loads, with start, lowest and highest voltage marked and a table of them with the swing; receiver capacitance against slew, both pieces of both edges of every input pin, negative values below zero; the delay of every side state at the ten screening positions for each multi-state arc |
| 4. Accuracy | histograms of signoff's arcs items, of the playback and of the kit comparison, each with its count, median, mean, 90th percentile and worst item |

A three_state_disable arc has no load axis and no waveform, so it gets a plot of delay against slew only. A relative error is taken against the larger of the reference's magnitude and 40 ps. The histograms bin on fixed edges, 0.5 wide from -10 to 10 and then 15, 20, 30, 50 and 100 on each side, with a value past the outer edges in the outer bin, and each bar's height is its count per 0.5 of the axis. signoff gives two ngspice values for each item, and the error is taken against the nearer one, the value that signoff quotes. signoff's items that a `tool:` row of `signoff/pending` covers are binned apart under the row's key, and the figures of the own check that stands in for them (`build/reports/three_state.csv`) are binned in their place. The transient solver is not built yet, and section 4 says so.

Data that a datasheet needs and does not find fails that datasheet with the name of what is missing: a results file that does not hold the cell, a missing or garbled report.json, a report or playback CSV of another run, a pin without receiver tables in the sidecar, an arc without waveforms that no committed miss or failed playback explains, or a cell without items in a report. The other cells are still written, and the command then fails. Nothing is drawn empty or with a default.

## 6. Repository

| Path | Holds |
|---|---|
| `src/` | the `egwave` crate, one module a step |
| `decks/` | SPICE deck templates (minijinja) |
| `tcl/` | Magic extraction script and the OpenSTA reads of the test designs |
| `config/` | cells, corners, grid settings, and in `config/index/` the refined index that `egwave refine` writes |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/cases/` | inputs the project writes for its tests, the test designs in `tests/cases/designs/` |
| `tests/faults/` | planted faults as patches, each applied by a `[[fault]]` entry of the sign-off configuration |
| `doc/` | design review table and measured results, and in `doc/datasheet_sample/` a generated sample of one datasheet and one plot |
