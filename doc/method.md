# egwave-datasheet method

egwave characterises sky130_fd_sc_hd cells at one corner from ngspice runs of netlists that Magic extracts from the kit's layouts. One Rust program, `egwave`, runs every step: extraction, arc enumeration, deck rendering, simulation on a pool of workers, measurement, tables and the writers. The library header (units, thresholds, nominal conditions, driver waveform) is read from the kit's own Liberty at the same corner. No cell group or table of the kit's file is read into a product. The commands and the products are listed in the README, and every measured figure below names the run that made it in egwave-datasheet measured results.

## 1. Transients

Every output edge of a point comes from a transient of its own, started at the DC operating point with the related pin at its start level. Table 1 gives the transients of each kind of point.

| Point | Transients |
|---|---|
| Both output edges | one with the related pin rising and a second with it falling, in the same ngspice process and after the same model load |
| Enable or disable | one |
| Three-state output's charge with the driver off | one for each edge of the holding source |

Each transient stops at the end of its window, writes its own waveform file (`point_NNNN_wK.txt`, K the window) and frees its vectors with `destroy all`, so a job's memory stays flat.

Measuring the second edge after the first in one transient left the internal nodes of stacked devices where the first edge put them. At the point of random draw RD-20261221 this made a221oi_2's A2 to Y rising edge 7.7% fast, 254.4 ps in the table against 274.0 ps from a DC start (egwave-datasheet design review findings, case D1, and egwave-datasheet measured results, section 11.1).

## 2. Side states and screening

`egwave characterise` gives the full grid only to the side states that a cover of the screening picks. Every side state of a combinational arc with more than one state runs the four corners and the centre of the table at both output edges, which makes ten positions.

The cover holds the fewest states whose slowest delay and largest slew lie within a limit of the values over all states at every position. Table 2 gives the limits, each the larger of a share and a floor. They stand in `config/grid.toml`.

| Figure | Share | Floor | Keys |
|---|---|---|---|
| Slowest delay | 0.5% | 0.25 ps | `cover_delay_share`, `cover_delay_floor_ps` |
| Largest slew | 1% | 0.5 ps | `cover_slew_share`, `cover_slew_floor_ps` |

The cover is built greedily. Each step adds the state that closes the most open positions by itself or with the states already kept. Ties go to the state that meets the most open figures (delay or slew at a position), then to the lower state number. The first state is therefore the one that closes the most positions alone.

After the full grid, every dropped state runs the confirmation points, which are the centres of the table's four quadrants and the midpoints of its four edges. The same rule, started from the kept states, adds any state that beats them there by more than the limits.

Each table entry takes the delay of the slowest kept state and the largest slew of any kept state, and the slowest state's waveform goes into the sidecar. The results keep the screening and confirmation points of every state, and each arc's `full_grid_states` names the kept ones.

`egwave characterise --every-state` runs every side state on the full grid in one round and prints the states that the cover would keep. `egwave compare-tables DIR [CELL ...]` compares every table entry of every arc in `build/results/CORNER/` with the results in `DIR` (a copy of that folder from another run). It prints the worst absolute and relative difference of each cell with its arc, table and entry. A missing cell, arc or table, or an index that differs, fails the command.

## 3. Pool of workers

Each cell goes through its own steps: its session (the max_capacitance search and the load index), three rounds of pool jobs and its model. Table 3 gives the rounds.

| Round | Points |
|---|---|
| 1 | the screening points, and every point of the arcs that are not screened |
| 2 | the kept states' grids and the dropped states' confirmation points |
| 3 | the grids of the states that the confirmation adds |

A cell takes its next step as soon as its own previous step ends, and a step without points is passed at once. All cells share one pool of workers. The workers take the sessions first, longest first (the cell with the most side states, then the most devices), and then the queued job with the largest estimated cost.

### 3.1 Job sizing

A job holds points of one cell only, at most a third of a worker's share of the grid points that the cells would run with every side state on the full grid. That count comes from the committed index and the arcs before any session starts, and a session that lists a different number of grid points leaves its cell out. Job folders are numbered within each cell and round (`round2_003`). `--jobs N` sets the number of ngspice workers, by default one a core.

`egwave extract --mode rc` and `egwave characterise --extraction rc` run the same flow on netlists with wire resistance, into `build/extracted/rc/`, `build/runs_rc/` and `build/lib_rc/`.

### 3.2 CI's sample

CI runs `tests/run_all` and so characterises a fixed sample of seven cells: clkinv_8, nand3_1, nand2_1, buf_1, a221oi_2, mux2i_1 and ebufn_4 (`ci_sample` in `config/cells.toml`). fa_2 is left out of CI. Its cover keeps all 18 of its side states (run P11, egwave-datasheet measured results, section 12.2), so it runs all 1,980 points of its refined grid.

Table 4 gives the cost of a point of each cell in run P12, with one model load a job taken off (egwave-datasheet measured results, section 12.3).

| Cell | ngspice time a point | Devices | Time steps a point |
|---|---|---|---|
| fa_2 | 0.57 s | 32 | 1,547 |
| a221oi_2 | 0.32 s | 20 | 1,211 |
| ebufn_4 | 0.22 s | 20 | 890 |
| clkinv_8 | 0.21 s | 20 | 719 |
| mux2i_1 | 0.20 s | 10 | 1,103 |
| nand3_1 | 0.10 s | 6 | 580 |
| buf_1 | 0.09 s | 4 | 1,667 |
| nand2_1 | 0.08 s | 4 | 726 |

A point's time follows its netlist's devices times the time steps of its two transients. fa_2 has the most devices, and its product of the two is 2.0 times that of a221oi_2, the next, while its time a point is 1.8 times. buf_1 takes more steps a point but has only four devices. fa_2's transients are no longer than the other cells' and its maximum step is close to a221oi_2's and mux2i_1's, so neither the hold nor the step singles it out. fa_2 joins CI's sample when its cost falls below 0.3 s a point. It is characterised and signed off by `tests/run_all --all`, and by `egwave run` followed by `signoff run signoff/egwave.toml`.

## 4. Three-state index

A three-state output's load index is its own capacitance with the driver off plus the external loads, so the index is the total net capacitance. Table 5 gives the load that each step takes for such an output.

| Step | Load |
|---|---|
| Liberty tables and sidecar | the index |
| Refinement step | moves the index onto the own capacitance of the run it reads, every external load kept |
| Verilog specify delay | the external load of the specify point plus the output's own pin capacitance |
| SDF IOPATH | the lumped net capacitance plus every pin's capacitance, the driver's own included (section 6.3) |
| Playback | the index less the pin's own capacitance |

A refinement step that moves the index does not settle the cell. The integration test that stands in for signoff's arcs items under the `tool:` row checks ebufn_4's tables against ngspice at the index less Z's own capacitance and writes `build/reports/three_state.csv`.

## 5. Refinement

`egwave refine --run NAME` runs one refinement step on the characterised cells, whose results must exist and lie on the committed index. It simulates the midpoint of every interval of every table and compares each with bilinear interpolation against the specification's limits. It then writes the index that the misses ask for to `config/index/CORNER.toml`, a generated file that is committed. Table 6 gives the caps of a step, which stand in `config/grid.toml`.

| Cap | Value | Key |
|---|---|---|
| Points of an axis | 17 | `refine_axis_points` |
| Grid points of a cell, over the side states that its cover keeps | 2,000 | `refine_cell_points` |

Every `egwave characterise` run and CI simulate exactly the index in that file. A cell without an entry there runs the seed index of `config/grid.toml`. After a step that adds points, characterise and refine again.

A step that adds no point and moves no index settles the cell. The tables that still miss are written to the file with their worst miss, and an arc whose delay or slew table misses is left out of the Liberty. Each such table must stand in `signoff/pending` by name (`arc:CELL/CORNER/ARC/TABLE`).

## 6. Writers

`egwave write` writes the Liberty, the waveform sidecar and the Verilog models again from the results in `build/results/` and the waveforms in `build/runs/`, with no simulation. With `--sample-cells` it also cuts the header and the groups of the named cells (by default nand3_1 and ebufn_4) out of the written Liberty and sidecar into `doc/samples/`. The cut keeps the text as written, every template included, and is read back before it is written.

### 6.1 Liberty

The Liberty is written by a small writer of the project (`src/liberty.rs`) rather than through liberty-db, which reads the kit header. The reason is given in egwave-datasheet measured results, section 5. Each table names a `lu_table_template` with exactly its own index, because abc's Liberty reader stops on a table whose index length differs from its template's.

### 6.2 Verilog specify

Each `specify` delay of a Verilog model is the table value at the specify point. Table 7 gives the point.

| Axis | Value |
|---|---|
| Slew | the middle of the slew index |
| Load | an external load of four times the cell's largest input capacitance, with a three-state output's own pin capacitance added (section 4) |

The enable and disable arcs of a three-state output share one path with six delays (01, 10, 0z, z1, 1z, z0), where 01 and 10 repeat z1 and z0. Where one input has arcs of both senses to an output (mux2i_1 S to Y, fa_2 A to SUM), a simulator would take the shorter of two parallel paths. The model therefore writes edge-sensitive paths, `(posedge S => (Y : S))` with the positive arc's rise and the negative arc's fall, and `(negedge S => (Y : S))` with the other two.

### 6.3 SDF

SDF IOPATH delays are the Liberty tables at each instance's input slew and load. Table 8 gives how each value of the SDF is taken.

| Value | Taken as |
|---|---|
| Load | the lumped net capacitance plus every pin's capacitance for the output edge, a three-state driver's own included, as OpenSTA counts it |
| Input slew | the slowest output slew of the driving instance's arcs, or 100 ps at an input port |
| Input slew of a net whose driver has no arc in the Liberty | zero, as OpenSTA takes it, and the same for a pin tied to a constant |
| Input edge of a three-state arc | one for both output edges, as OpenSTA does: the enabling edge for z1 and z0, the disabling edge for 0z and 1z |
| Arcs of both senses between two pins (mux2i_1 S to Y, fa_2 A to SUM) | `(posedge ...)` and `(negedge ...)` IOPATHs |
| INTERCONNECT delay | the Elmore delay of the RC net for a rising edge, with every load pin at its `rise_capacitance`, then for a falling edge with every pin at its `fall_capacitance`, as OpenSTA takes a pin's capacitance by edge; zero on a net without one |

An instance input with no arc in the Liberty fails the design unless the Liberty left that arc out after a midpoint miss. Both kinds are named in `build/reports/designs.txt`. OpenSTA must find the parasitics of every RC net's driver in the SPEF.

### 6.4 Test designs

`egwave designs NAME ...` takes the test designs of `tests/cases/designs/` through the written views. Table 9 gives the designs.

| Design | Kind | Contents | Run by |
|---|---|---|---|
| `addsel4` | RTL | a 4-bit adder with a select | `tests/run_all` |
| `path_sample` | structural | six cells of CI's sample in one chain, all but a221oi_2 | `tests/run_all` |
| `path_all` | structural | all eight cells | `tests/run_all --all` |

An RTL design is mapped by Yosys with `abc -liberty` onto the written Liberty, and `stat -liberty` must list only cells of that library. A structural design brings its own RC nets in `NAME.rc`, a small text format of the project (resistance in ohm, capacitance in fF), and gets a SPEF. Each design gets an SDF at tt, and OpenSTA reads the Liberty, netlist, SPEF and SDF with `tcl/reads.tcl`. Any warning fails, and `report_annotated_delay` must show every arc annotated.

## 7. Waveform sidecar

The waveform sidecar (`src/sidecar.rs`) keeps what each output really does, in absolute volts. Every grid point of every Liberty arc and output edge already has its waveform in `build/runs/`, at the side state that the table holds, and the sidecar is written from these with no new simulation.

### 7.1 Waveform points

Each waveform holds the points of Table 10, written in time order.

| Point | Voltage and time |
|---|---|
| Start | the start voltage at the start of the input ramp |
| Crossings | the first crossing in the direction of travel of 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 95 and 98% of the transition from start to final voltage |
| Lowest and highest | the lowest and the highest voltage in the window, so that a bump above the supply before a falling edge and a dip below ground before a rising one keep their places |
| Final | the final voltage at the settle time, from which the output stays within the measurement's settle tolerance (1% of VDD) of its rail |

Times count from the input's threshold crossing in the library's time unit, and voltages are absolute. A point at the time and voltage of another is written once. An extreme after the settle time within 1 mV of the final voltage is the output creeping to its final value, and is taken as the final point. Otherwise its time would be the end of the measurement window, which the flow's hold sets. An undershoot past the final rail after the transition keeps its own point.

### 7.2 File

The file is the Liberty of the same run, written by the same code from the same model, with one `ecsm_waveform_set ("rise")` or `("fall")` in each timing group and one `ecsm_waveform` for each grid point. The NLDM tables stay in it because OpenSTA warns on a timing group without a table model, and the sidecar has no table of its own. Table 11 gives the attributes of each waveform, in the order written.

| Attribute | Holds |
|---|---|
| `index_1` | the slew |
| `index_2` | the load |
| `start_voltage`, `final_voltage` | the start and the final voltage |
| `min_voltage`, `max_voltage` | the lowest and the highest voltage |
| `swing` | the highest less the lowest voltage |
| `min_voltage_time`, `max_voltage_time` | the times of the lowest and the highest voltage |
| `settle_time` | the time of the final point |
| `index_3` | the voltages of the points |
| `values` | the times of the points |

Each attribute of the project's own has a `define`, so OpenSTA and Yosys read the file with no warning. A three_state_disable arc has no waveform, because the measurement holds its output at mid-supply. An edge whose start, lowest or highest voltage table missed a midpoint in refinement is left out and listed in `signoff/pending`. The receiver capacitance stands in the same file (section 8.1).

### 7.3 Reading back

`sidecar::read` reads the file back. A garbled timing group fails its arc with the reason, and the other arcs are read. Such faults are:

- a missing attribute;
- point counts that disagree;
- times that do not increase;
- a point off its level;
- a set whose waveforms move the other way;
- waveforms off the grid of the group's delay table;
- a `swing` more than 1 mV from the points.

Between grid points, `WaveSet::at` interpolates the time and voltage of each point, the extremes included, through the `table` module. A waveform whose interpolated points fall out of their order, as they can far outside the grid, fails when its points are taken. The writer reads every sidecar back and names any arc that does not read, and the playback then fails that arc.

## 8. Receiver capacitance

Receiver capacitance is taken by charge at every grid point from the current of the source that drives the related pin, in the transient that already runs the point, so it costs no simulation of its own (`measure::receiver_pieces`, `flow::receiver`). Table 12 gives the two pieces of each input edge.

| Piece | Charge | Over | `threshold_pct` |
|---|---|---|---|
| First | from the start of the input ramp to the input's threshold crossing (the header's `input_threshold_pct_rise` or `_fall`) | the voltage moved | the header's input threshold |
| Full swing | from the start of the input ramp to its end | the full swing | 100 |

Crossings and the trapezoidal integral are those of the `measure` module. A negative value is kept as it is. A point whose input current column is missing, garbled or short fails, as any other measure does.

A combinational arc gives both edges of its related pin, at the side state that the delay table of the output edge holds at each entry. An enable arc moves its pin one way for both output edges, so each entry takes the larger value of the two states that its tables hold. ebufn_4's TE_B rises only in the disable arc, whose output the measurement clamps at mid-supply. Its rising values therefore come from release points of their own, a disable edge at every grid slew and load in which Z starts driven at a rail and is then held only by its load.

Every input pin also gets a table by input slew at the load of the Verilog specify delays. At each slew it holds the largest value of any arc that moves the pin by that edge, read from its table through the `table` module. `build/reports/receiver.txt` gives the least and greatest value of each pin, edge and piece with its arc, slew and load, and the count of negative entries.

### 8.1 Pin capacitance

An input's `rise_capacitance` and `fall_capacitance` are the first piece of its receiver capacitance at the pin-capacitance conditions: the charge drawn from the pin's source from the start of the input ramp to the input's threshold crossing (the header's `input_threshold_pct_rise` or `_fall`, 50%), over the voltage moved. The conditions are the fifth slew of the seed index (122.5 ps, `capacitance_slew_point` of `config/grid.toml`) and the first grid load (0.5 fF, `capacitance_load_point`), on the output of the arc that moves the pin. Each value is the mean over every arc of the pin and every side state that runs the full grid (`flow::pin_capacitance`), and `capacitance` is the mean of the two edges. Table 13 gives the points that each edge comes from.

| Arc | Rising pin | Falling pin |
|---|---|---|
| Combinational | the point's rising window | the point's falling window |
| Enable (ebufn_4 TE_B) | none | the enable point |
| Disable (ebufn_4 TE_B) | the release point of the same state and entry, in which Z starts driven at its rail and is then held by its load alone | none |

The charge to the threshold crossing is taken because it is the charge that the pin draws from a driver before the driver's output crosses the same threshold, so it is the load that the driver's delay sees. The charge that flows after the crossing, much of it through the gate-drain capacitance as the cell's output moves, does not delay that crossing. The first piece depends on the edge's slew, as a slower edge lets the output move further before the threshold, and it is taken at the one capacitance slew. The test `a_buf_1_sees_clkinv_8_a_as_its_written_capacitance` runs a buf_1 into clkinv_8 A beside a buf_1 into a linear capacitor of the written value of each edge and bounds the difference of their delays at 5%. `build/reports/pin_capacitance.txt` gives the charge to the threshold crossing, to the end of the ramp and to the end of the measurement window against the kit for every pin edge, and egwave-datasheet measured results, section 16.1, the figures.

A three-state output's capacitance with its driver off keeps its own definition: the charge of a source that moves the pin through 1 mOhm with TE_B at its off level and A low, to the end of the window, over the swing. Its share after the source's ramp is given in the measured results, section 16.1.

### 8.2 The output that a point does not measure

A point of a two-output cell (fa_2) loads the output that it does not measure with the first grid load, 0.5 fF. `egwave other-load` runs the four corners of every arc's tables again through the same deck with that output at the first grid load, at its own last grid load and at the measured output's load (as signoff's decks load both outputs). It writes `build/reports/other_load.txt` and fails where a table is faster than another load gives by more than refinement's limit, 2.5% or 1 ps. `tests/run_all --all` runs it. The figures are in egwave-datasheet measured results, section 16.2.

### 8.3 In the sidecar

The receiver capacitance stands in the sidecar as `ecsm_capacitance ("rise")` and `("fall")` groups, named by the related pin's input edge. Each holds its `threshold_pct` and its values in the library's capacitance unit with their sign. Every timing group holds the groups of its related pin on the grid of its delay table, a three_state_disable arc on its slews and its output's loads. Every input pin holds its own groups by input slew, each with the `receiver_load` it was taken at. `define_group` declares `ecsm_capacitance` under `timing` and under `pin`, and `define` its two attributes.

A garbled receiver group fails the receiver tables of its arc or pin, the other tables are read, and `egwave write` fails on it. Such faults are:

- a wrong value count;
- a missing `threshold_pct`;
- an edge other than rise or fall;
- two groups of one edge and threshold;
- an index off the grid of the delay table.

`ReadReceiver::at` reads between grid points through the `table` module.

## 9. Playback

`egwave playback [CELL ...]` (`src/playback.rs`, `decks/playback.sp`) plays the sidecar back in ngspice against the extracted cells, because neither OpenSTA nor Yosys uses its waveforms. Each arc and output edge is played at three points that the grid never ran. Table 14 gives them.

| Point | Slew interval | Load interval |
|---|---|---|
| first | the first | the first |
| inner | the middle | the middle |
| last | the last | the last |

Each point stands 30% of the way along its slew interval and 70% along its load interval, away from the middles that refinement ran.

One deck an arc holds the cell, driven as in characterisation with each output edge in a transient of its own from DC, at every side state that ran the full grid. Beside it stands one ideal PWL source for each point and edge, which plays the sidecar's interpolated waveform in absolute volts, timed from the input ramp's threshold crossing, into the same load (section 4). One set of `meas` lines measures delay, slew, start, lowest and highest voltage on both sides. The slowest side state stands for the transistors, because the sidecar holds that state's waveform. Its slew can lie below the slew table's, which takes the largest slew of any kept state. The jobs run on the pool of characterisation, in `build/runs/CORNER/CELL/playback_ARC/`.

The bounds are the specification's. Table 15 gives them, each the larger of two figures.

| Figure | Bound |
|---|---|
| Delay, slew | 5% or 2 ps |
| Start, lowest and highest voltage | 10 mV or 10% of the excursion beyond the rail |

An arc fails when any of these misses, when a model-side measure cannot be taken, when the played start voltage or swing is more than 1 mV from the sidecar's own, or when its sidecar waveforms do not read. The other arcs are still played. A measure of the transistor side that ngspice cannot take, or any other ngspice error, fails the run.

`build/reports/playback.csv` holds every compared figure of both sides with its error, bound and verdict, and `build/reports/playback.txt` one summary line a cell. A failed arc is left out of the sidecar, which the command writes again. The command fails unless `signoff/pending` names each failed arc as `arc:CELL/CORNER/ARC/playback`. `tests/run_all` runs it after the test designs.

## 10. Planted faults

Planted faults in the sign-off configurations guard the mapping check, the playback and the solver check. Table 16 gives them.

| Fault | Change | Required outcome |
|---|---|---|
| Two-input gates | leaves the two-input gates out of the Liberty | the check says that the library has no two-input gate |
| No `abc -liberty` | leaves `abc -liberty` out of the Yosys script | the check finds cells that are not in the library |
| Reversed waveforms | makes the sidecar writer write the voltage points of ebufn_4's rising A to Z waveforms in reverse order | the playback of ebufn_4 fails that arc by name |
| Solver without the pin capacitance | leaves a three-state output's own pin capacitance off the solver's driven node (section 12.1) | the solver check of the unseen cases fails ebufn_4's arcs by name |

The entry of the third writes the sidecar again from `build/` with no new characterisation.

## 11. Datasheets

`egwave datasheet [CELL ...]` writes `build/datasheets/CELL.md` and its plots `CELL_*.svg` for the named cells, by default every cell of the characterise list that has results at the corner. It reads the results, the committed index, the written Liberty and sidecar, `build/reports/playback.csv`, `build/reports/solver.csv` with the case file that `solver.txt` names, and the sign-off report `build/signoff/egwave/report.json` with `models/reference.CORNER.csv` beside it (`--signoff PATH` names another). That report must list the Liberty among its inputs with the file's own sha256, so a report of another library fails. `tests/run_all` runs the command after `signoff run`. `egwave run` writes the datasheets with `--no-signoff` semantics, before any sign-off, and each of them says so in its head and in its own section 4.

Every datasheet has four numbered sections, and every table and plot names the corner, the commit and the run of `build/reports/run.toml`. Table 17 gives the sections.

| Section | Contents |
|---|---|
| 1. Function and pins | the function, a truth table, and a table of pins with rise and fall capacitance, a three-state output's capacitance with its driver off, and max_capacitance; the area and the corner |
| 2. Timing | delay and slew of every Liberty arc at the Verilog specify point and at the four corners of its tables, the index of each arc, and the arcs and waveforms left out with their measured miss |
| 3. Plots | delay and slew against load at five slews; the sidecar's waveforms in absolute volts at the first and last slew and three light loads, with start, lowest and highest voltage marked and a table of them with the swing; receiver capacitance against slew, both pieces of both edges of every input pin, negative values below zero; the delay of every side state at the ten screening positions for each multi-state arc |
| 4. Accuracy | histograms of signoff's arcs items, of the playback, of the solver check and of the kit comparison, each with its count, median, mean, 90th percentile and worst item, and a table of every receiver of the cell's solver cases; a cell with no solver case says so |

A three_state_disable arc has no load axis and no waveform, so it gets a plot of delay against slew only.

### 11.1 Histograms

A relative error is taken against the larger of the reference's magnitude and 40 ps. The histograms bin on fixed edges, 0.5 wide from -10 to 10 and then 15, 20, 30, 50 and 100 on each side, with a value past the outer edges in the outer bin. Each bar's height is its count per 0.5 of the axis. signoff gives two ngspice values for each item, and the error is taken against the nearer one, the value that signoff quotes. signoff's items that a `tool:` row of `signoff/pending` covers are binned apart under the row's key, and the figures of the own check that stands in for them (`build/reports/three_state.csv`) are binned in their place. Section 4.3 of the datasheet gives the solver check of the cell from `build/reports/solver.csv` (section 12).

### 11.2 Missing data

Data that a datasheet needs and does not find fails that datasheet with the name of what is missing. Such data are:

- a results file that does not hold the cell;
- a missing or garbled report.json;
- a report or playback CSV of another run;
- a pin without receiver tables in the sidecar;
- an arc without waveforms that no committed miss or failed playback explains;
- a cell without items in a report.

The other cells are still written, and the command then fails. Nothing is drawn empty or with a default.

## 12. Transient solver

`egwave solve CASES.toml` (`src/solver/`) plays the sidecar's waveforms into RC nets with a small solver of the project's own and gives the far-end delay and slew at every receiving pin. The case file and its nets are described in the README. `egwave solve --check CASES.toml` also runs every case in ngspice with the extracted cell driving the same net (section 12.4).

### 12.1 Driver

For one arc, output edge and table slew, every waveform of the sidecar at load C_j gives a trajectory V_j(t) and the current that the cell pushed into its load and its own output capacitance C_o:

    I_j(t) = (C_j + C_o) dV_j/dt

A trajectory runs through the waveform's start point, its fraction points and any extreme that stands before the 98% point, by monotone cubic interpolation in time. After the 98% point it decays exponentially toward the final voltage, with the time constant that matches its slope there. The written final point is not followed, because it holds the final voltage at the time that the output enters the settle band and would steepen the curve's end. Before the start point the output rests at its start voltage.

At each time the samples (V_j, I_j) across loads give the current against the driven node's voltage, by monotone cubic interpolation in voltage. The samples are taken in load order and kept only while their progress from start to final voltage runs one way. Where two trajectories meet, as clkinv_8's lightest and heaviest loads do at the fastest slew in the undershoot, the one that breaks the order is dropped, so the current stays single-valued (design review, case R4). Outside the samples the current is extended as Table 18 gives.

| Node voltage | Current |
|---|---|
| behind the slowest sample | the static curve, shifted to meet the sample |
| ahead of the fastest sample, short of the final voltage | straight to zero at the final voltage |
| past the final voltage | along the static curve's slope at the final voltage |

The static curve is the current against voltage of the heaviest load at the fastest slew after its input ramp, where the input no longer moves.

C_o is fitted for each arc and edge from the waveforms alone. Where the current depends on the voltage only, as after the input ramp, an output with load C_j takes a time in proportion to C_j + C_o between two fraction points, so two loads j and k give

    Δt_j (C_k + C_o) = Δt_k (C_j + C_o)

Every pair of loads at every slew gives one such equation for each interval of the fraction points from 10% to 80% that both cross after the input ramp, taken relative to the heavier load. C_o is their least-squares solution. It is written into each `ecsm_waveform_set` as `own_capacitance`, in the library's capacitance unit, declared with `define`. A three-state output's index holds its own pin capacitance P, so its fit gives its output capacitance less P. The solver places C_o + P on the driven node for such an output (design review, case S1), taking P from the pin's `capacitance`, and C_o alone for any other.

### 12.2 Net

The net is read from the project's `.rc` format or from SPEF (`spef::read`). The first pin is the driver and every other pin is a receiver with the capacitance that the case gives. A negative resistor or wire capacitor, a loop, a node that no resistor reaches, a receiving pin without a capacitance and a node whose capacitance is negative once its receiver's is added fail with the net's name. A SPEF coupling capacitor is grounded at this net's end, as OpenSTA's `read_spef` does without `-keep_capacitive_coupling`.

The net is integrated by the trapezoidal rule at a fixed step, from the start of the input ramp with every node at the start voltage. The step is the lightest load's 10% to 90% time at the slew, or the input ramp's length if shorter, over 40. The matrix is factored once. The driven node's voltage at the end of each step is found by a Newton step on its one equation, with bisection to fall back on. The integration stops when every receiver has passed 95% of the swing after the input ramp, and fails after 2,000,000 steps.

### 12.3 Slew and measurement

An input slew that no table holds is played at the three table slews nearest it in the logarithm of slew, and the far-end delay and slew are interpolated quadratically in that logarithm. A slew outside the table's first and last slew fails. The delay runs from the input's threshold crossing, which the sidecar's times count from, to the receiver's crossing of the output threshold, and the slew between the slew thresholds. Both are taken by the `measure` code of characterisation, with the thresholds and slew derate of the library's header.

### 12.4 Check against ngspice

`--check` runs each case as one ngspice job (`decks/solver.sp`, in `build/runs/CORNER/CELL/solver_CASE/`). The extracted cell stands at the slowest side state of the table entry nearest the case in the logarithm of slew and load, because the sidecar holds that state's waveforms. It is driven as in characterisation, by the library's ramp from the operating point in one transient, and its output drives the case's resistors and capacitors and the receivers' capacitors. The hold after the ramp is the grid's hold plus five Elmore delays of the slowest receiver. The receivers' waveforms are measured by the same code as the solver's.

The bound is the specification's: far-end delay and slew within 5% of ngspice or 2 ps, the larger. It is an accuracy gate. An arc with a case that misses or cannot run is left out of the sidecar, which the command writes again, and the command fails unless `signoff/pending` names the arc as `arc:CELL/CORNER/ARC/solver`. `tests/run_all` runs the check on `tests/cases/solver/unseen.toml` after the playback.

For each receiver the report also gives OpenSTA's simplest answer: the arc's delay and transition tables at the slew and the net's total capacitance (with P for a three-state output), plus the wire's Elmore delay on top of the delay. Table 19 gives the reports.

| Report | Contents |
|---|---|
| `build/reports/solver.csv` | every receiver of every case: ngspice's and the solver's delay and slew, the errors, the bound, the NLDM answer and its errors, and the verdict; a case that could not run with its reason |
| `build/reports/solver.txt` | the count of misses, the median and worst error of the solver and of the NLDM answer, each miss, and the time a case of the solver and of ngspice |

The time of an ngspice case is its job's wall time, model load included, and a job taken from the cache is not counted.

### 12.5 Unseen cases

`tests/cases/solver/unseen.toml` holds 40 cases on 14 nets of `tests/cases/solver/nets.rc` (five pi nets, five ladders of ten sections and four trees with two branches of unequal length), four of them as SPEF in `nets.spef`. The nets run from 50 ohm to 2 kohm and from 2 fF to 150 fF of wire. The cases cover every arc type of CI's cells on both edges: combinational arcs of both senses, both halves of mux2i_1's non-unate S arc, and ebufn_4's A to Z and TE_B enable arcs, with a light-net ebufn_4 case for its pin capacitance. Every slew lies between table slews, away from the grid, the refinement midpoints and playback's 30% and 70% points, and nine cases stand in their cell's first slew interval and ten in its last. The generator `make_unseen.py` beside them writes the three files from the committed index.

## 13. Timed paths

`egwave paths CASES.toml` (`src/paths/`, `decks/paths.sp`) times whole paths of the test designs in OpenSTA on the written Liberty and in ngspice on the extracted cells and nets. Table 20 gives the keys of a case.

| Key | Meaning |
|---|---|
| `name` | the case's name, unique in the file |
| `design` | a netlist of `tests/cases/designs/` by its file stem, with its RC nets in `STEM.rc` if it has any |
| `start`, `edge` | the startpoint port and its edge |
| `slew` | the startpoint's slew in ns |
| `levels` | the level, 0 or 1, of every other primary input |
| `stages` | every stage's output pin in order with its edge, as `"u3/Y rise"` |
| `end`, `load` | the endpoint port and its load in fF |

A case file is refused when a port, instance or pin is unknown, an input has no level, no arc of the library gives a stage's edge from the edge before it, or a stage is reached through a three_state_disable arc, whose output has no edge to time. The addsel4 cases time `addsel4_mapped.v`, a mapping of addsel4 committed as a generated file, so that a new mapping cannot move their paths; the fresh mapping of every run stays the mapping check of `egwave designs`.

OpenSTA reads the written Liberty, the netlist and the SPEF that the command writes from the design's RC nets (section 6.3), sets the startpoint's input transition and the endpoint's load, holds every other input with `set_case_analysis`, and reports the path with `report_checks -unconstrained` from the startpoint's edge through every stage pin's edge (`-rise_through`, `-fall_through`) to the endpoint. The arrival at each listed pin is read from its default delay calculator, and again with `set_delay_calculator arnoldi` and, in a run of its own, with the design's SDF read in place of the SPEF. Only the default calculator is gated. A report without a path, without a data arrival time, or that passes a listed pin with another edge or not at all fails the check.

ngspice runs each design's cases in one job, one transient a case with a marker before it, so that an error between two markers fails that case alone. Every instance is its extracted subcircuit and every RC net its resistors and capacitors. The startpoint is driven by the library's ramp from the operating point, the other inputs are held at their levels and the endpoint is loaded as in OpenSTA. A three-state net starts at its driven level or, when its driver is off at the start, at the rail opposite the level that it is driven to at the end, as its enable arc is characterised; both levels come from the cells' functions. A transient runs for the ramp, three times OpenSTA's arrival at the endpoint and 1 ns more, at a step of a fiftieth of the ramp or 1 ps, the shorter. Arrivals are taken at the header's thresholds from the startpoint's threshold crossing.

A case is valid when every listed pin crosses its threshold exactly once in its named direction and never in the other, ends within 1% of the swing of its rail, and the transient reaches its stop time. A case that is not valid stays in its file and must stand in `signoff/pending` as `miss:paths/NAME`; it does not count toward the least number of valid cases that `--least` asks for. Every valid case's whole-path delay must lie within 10% of ngspice. The check writes `build/reports/paths.csv`, a row a listed pin of each case with both arrivals and the arnoldi and SDF arrivals, and `build/reports/paths.txt`, each case's path with each stage's error. `tests/run_all` runs `tests/cases/paths/ci.toml` with `--least 12`, and `--all` runs `all.toml`, which adds path_all's cases through fa_2. `tests/cases/paths/race.toml` holds a case built to race, which the integration test `a_case_built_to_race_is_not_valid` expects to be found not valid (design review, case P1).

## 14. Error histograms

`egwave histograms [--signoff PATH]` (`src/histograms.rs`) bins the errors of every source of one run into `build/reports/histograms/`, an SVG and a CSV for each source and grouping, and `summary.txt` with a line each. Table 21 gives the sources.

| Source | Figures | Reference |
|---|---|---|
| `signoff` | the table value of each of signoff's delay and slew items of the arcs check (`build/signoff/NAME/report.json`) | the nearer of signoff's two ngspice values |
| `kit` | our table at each point of the kit's (signoff's `models/reference.CORNER.csv`) | the kit's table |
| `kit_disable` | our three_state_disable tables at each point of the kit's, read from both Liberty files, in ps | the kit's table |
| `playback` | delay and slew of the sidecar's playback (`build/reports/playback.csv`), and its voltages apart in mV | ngspice, extracted cell |
| `solver` | far-end delay and slew of the solver check (`build/reports/solver.csv`) | ngspice, extracted cell into the same net |
| `paths` | the whole path of each valid case, and apart each stage's own delay from the listed pin before it (`build/reports/paths.csv`) | ngspice, extracted cells and nets |

Each source is binned whole, per cell, per timing type (combinational, three_state_enable, three_state_disable, the two halves of a non-unate arc, and the arcs of fa_2, the one cell of two outputs) and per table kind (delay and slew); the paths are binned whole and per design. The bins are those of the datasheets (section 11.1), 0.5% wide to 10% and wider past it, with the same edges everywhere, and a relative error is taken against the larger of the reference's magnitude and 40 ps, as every file says. Each CSV holds the bin edges and counts, then the count, median, mean, 90th percentile, least, greatest and worst with its item. signoff's items that fail under a `tool:` row of `signoff/pending` are binned apart under that row's name, and the figures of the own check that stands in for them (`build/reports/three_state.csv`) are binned in their place; the items that pass under the row stay. three_state_disable tables stand only in `kit_disable`, in ps, because their delays lie near or below zero, and signoff does not simulate them. A kit table with no counterpart here is listed as not compared. A NaN or infinite value, a missing source, a report of another run or a paths report without a valid case fails the command and writes nothing. `tests/run_all` runs it after the sign-off.

## 15. Comparison with the kit's Liberty

`egwave kit [CELL ...]` compares the written Liberty, `build/lib/CORNER/egwave_CORNER.lib`, with the kit's shipped Liberty of the corner, the file whose header the flow copies, and writes `build/reports/kit.md` and `kit.csv`. By default it takes every cell of the characterise list that has results. Each cell group of both files is read by the project's own Liberty reader, which fails on a missing, repeated or garbled attribute, a statement that is not ended, a table whose rows do not fit its index and a group that never closes. Every table of every kit arc is compared at the kit's own index points, with our table read there by `Table2::lookup`. The error is taken against the larger of the kit value's magnitude and 40 ps (section 11.1), and the plain-percent median that signoff's reference check quotes is given beside it. The same plain median is also taken at our own grid points within the kit's load index, and it is matched row by row with signoff's `models/reference.CORNER.csv` when that file exists. Disable tables are compared in ps. A kit table or arc with no counterpart in the written Liberty is listed as not compared, and a kit arc that lacks a table of ours fails.

A three-state output's index holds its own capacitance with the driver off, and the two libraries hold different values of it. Its tables are therefore also read at the kit's external loads, each library at that load plus its own output capacitance.

For a cell whose median at the kit's index points passes 10%, in either definition, or whose mean passes 5% either way, the command checks the kit's SPICE netlist of the cell against the extracted one (port order, transistor models, W and L) and runs both through the flow's own decks. The points are the four corners and the centre of the kit's delay tables of the combinational arc whose delay tables miss most, each output edge in the slowest side state of our tables at the nearest grid entry, at the kit's external load. The share (extracted - kit netlist) / (extracted - kit table) is the part of the gap that the layout parasitics make. The jobs stand in `build/runs/CORNER/kit/CELL/` and are taken from the cache when nothing changed. A run that fails is named in the report, and the command then fails.
