# egwave-datasheet

egwave characterises sky130_fd_sc_hd cells from ngspice runs of netlists that Magic extracts from the kit's layouts, and writes an NLDM Liberty with pin capacitance, an ECSM-style waveform sidecar in absolute volts with the receiver capacitance of every input by charge, Verilog models with specify blocks, and SPEF and SDF of small test designs. One Rust program, `egwave`, runs every step: extraction, arc enumeration, deck rendering, simulation on a pool of workers, measurement, tables and the Liberty writer. The library header (units, thresholds, nominal conditions, driver waveform) is read from the kit's own Liberty at the same corner. No cell group or table of the kit's file is read into a product.

## 1. Commands

The main job extracts all eight cells, characterises the cells listed in `config/cells.toml` at tt_025C_1v80, writes the Liberty, the sidecar and the Verilog models, plays the sidecar back, checks the solver on its unseen cases and writes a datasheet of each cell:

    cargo build --release && ./target/release/egwave run --corner tt_025C_1v80

The test command builds, characterises afresh, plays the sidecar back, checks the solver on its unseen cases, times whole paths, runs the unit and integration tests and the sign-off, and then writes the error histograms and the datasheets from that sign-off's report:

    tests/run_all          # CI's fixed sample of seven cells, judged by signoff/egwave_ci.toml
    tests/run_all --all    # all eight cells, judged by signoff/egwave.toml

CI runs `tests/run_all` on a fixed sample of seven cells, clkinv_8, nand3_1, nand2_1, buf_1, a221oi_2, mux2i_1 and ebufn_4 (`ci_sample` in `config/cells.toml`), which leaves out fa_2 for its cost a point (egwave-datasheet method, section 3.2). fa_2 is characterised and signed off by `tests/run_all --all`, and by `egwave run` followed by `signoff run signoff/egwave.toml`. `--jobs N` sets the number of ngspice workers (default: one a core).

The other subcommands are listed in the following table. Each runs from the project's root.

| Command | Does |
|---|---|
| `egwave extract [--mode rc] [CELL ...]` | extracts cells from the kit's layouts with Magic, with wire resistance under `--mode rc` |
| `egwave characterise [--sample] [--every-state] [--run NAME] [CELL ...]` | characterises cells at one corner and writes the Liberty, the sidecar and the Verilog models |
| `egwave refine --run NAME [CELL ...]` | runs one refinement step and writes the index that its misses ask for to `config/index/CORNER.toml` |
| `egwave write [--sample] [--sample-cells[=CELL,...]] [CELL ...]` | writes the Liberty, the sidecar and the Verilog models again from `build/` with no simulation, and with `--sample-cells` the samples of `doc/samples/` (section 5) |
| `egwave designs NAME ...` | maps, annotates and reads the test designs of `tests/cases/designs/` with the written views |
| `egwave playback [CELL ...]` | plays the sidecar's waveforms back in ngspice beside the extracted cells |
| `egwave paths [--least N] CASES.toml` | times whole paths of the test designs in OpenSTA and in ngspice and fails when a valid path misses 10% (egwave-datasheet method, section 13) |
| `egwave solve [--check] CASES.toml` | plays the sidecar's waveforms into the RC nets of a case file and gives the far-end delay and slew at every receiver; `--check` also runs each case in ngspice (below) |
| `egwave histograms [--signoff PATH]` | bins every error of the run, signoff's, the kit's, the playback's, the solver's and the timed paths', into `build/reports/histograms/` (egwave-datasheet method, section 14) |
| `egwave datasheet [--signoff PATH \| --no-signoff] [CELL ...]` | writes a datasheet of each cell with its plots |
| `egwave other-load [--point ARC,SLEW_PS,LOAD_FF] [CELL ...]` | runs a two-output cell's table corners again with its other output at three loads (section 3) |
| `egwave compare-tables DIR [CELL ...]` | compares every table of the results with those of another run |
| `egwave kit [--jobs N] [CELL ...]` | compares the written Liberty with the kit's at the kit's index points and runs the kit's netlist of each cell that misses it most through the flow's decks |
| `egwave pending` | fails when an accuracy gate stands on `signoff/pending` |

The method, with the measured figures behind its rules, is set out in egwave-datasheet method.

### 1.1 Solver case files

`egwave solve` reads a TOML file of `[[case]]` tables, each an arc's output edge at one input slew driving one net. The following table gives the keys.

| Key | Meaning |
|---|---|
| `name` | the case's name, unique in the file |
| `cell` | the cell's full name, such as `sky130_fd_sc_hd__nand3_1` |
| `arc` | the arc as `RELATED-OUTPUT-SENSE`, with `-three_state_enable` after the sense for an enable arc, as `signoff/pending` and the reports name it |
| `edge` | the output edge, `rise` or `fall` |
| `slew` | the input's slew in ns, between the table's first and last slew |
| `net` | `{ file = "...", name = "..." }`: a net of a SPEF file (by its `.spef` extension) or of the project's `.rc` format, the file found beside the case file |
| `receivers` | the capacitance in fF at each pin of the net but the first, no more and no fewer |

The net's first pin is the driver. An example:

    [[case]]
    name      = "nand3_1_A_fall_tree_600r_40f"
    cell      = "sky130_fd_sc_hd__nand3_1"
    arc       = "A-Y-negative_unate"
    edge      = "fall"
    slew      = 0.11107
    net       = { file = "nets.rc", name = "tree_600r_40f" }
    receivers = { near = 2.7, far = 4.1 }

An `.rc` net is a `net NAME` line, a `pin NODE` line for each pin, a `res A B OHMS` and a `cap NODE FF` line for each element, and `end`. Internal nodes are named `NET:K`. `--check` writes `build/reports/solver.csv` and `solver.txt` with ngspice's answer beside the solver's and the NLDM lookup's, fails when a case misses 5% or 2 ps (the larger) and its arc is not named in `signoff/pending`, and writes the sidecar again without that arc. `tests/cases/solver/unseen.toml` holds the check's unseen cases (egwave-datasheet method, section 12).

## 2. Tools

The flow needs ngspice, Magic, the sky130A kit in `$PDK_ROOT`, OpenSTA (`sta`), Yosys and the machine's sign-off command, `signoff`. The datasheets' plots are drawn with the plotters crate and its SVG backend. `signoff run signoff/egwave.toml` judges the written library against fresh ngspice runs of the same extracted netlists. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `tests/run_all` prints at its end.

## 3. Conventions of the written library

The following table gives the definitions behind the written figures that a library engineer cannot read off the tables.

| Figure | Convention |
|---|---|
| `rise_capacitance`, `fall_capacitance` of an input | the charge drawn from the pin's source from the start of the input ramp to the input's threshold crossing (50%) over the voltage moved, the load that a driver's delay to the same threshold sees, at the pin-capacitance conditions (the fifth slew of the seed index, 122.5 ps, and the first grid load, 0.5 fF), the mean over every arc of the pin and every side state that runs the full grid; `capacitance` is the mean of the two |
| A three-state output's capacitance with its driver off | the charge of a source that moves the pin through 1 mOhm, with TE_B at its off level and A low, to the end of the window, over the swing |
| `own_capacitance` of an `ecsm_waveform_set` | the output capacitance that the solver places on the driven node, fitted for each arc and edge from the waveforms alone; a three-state output's is its output capacitance less its pin capacitance, which its index holds (egwave-datasheet method, section 12.1) |
| The output that a point does not measure | loaded with the first grid load, 0.5 fF; at fa_2, the only cell of two outputs, a heavier load there makes no table faster (egwave-datasheet measured results, section 16.2) |

## 4. Products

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
| `build/lib/CORNER/egwave_CORNER.ecsm.lib` | the waveform sidecar: the Liberty with an `ecsm_waveform_set` for each output edge of each arc and the receiver capacitance as `ecsm_capacitance` groups (egwave-datasheet method, sections 7 and 8) |
| `build/lib_rc/CORNER/egwave_CORNER.lib` | the Liberty from the resistive netlists |
| `build/verilog/CELL.v` | Verilog model of each cell in the Liberty: the function and a `specify` path for every Liberty arc |
| `build/designs/CORNER/` | the Yosys log and mapped netlist of each RTL test design, and the OpenSTA log of each design's reads |
| `build/spef/DESIGN.spef` | SPEF of a structural test design's RC nets |
| `build/sdf/DESIGN_CORNER.sdf` | SDF of a test design |
| `build/reports/designs.txt` | per test design: the cells used, the IOPATH and INTERCONNECT counts and OpenSTA's annotation counts |
| `build/reports/sidecar.txt` | the sidecar's size against the Liberty's, and per cell and edge the largest excursion above VDD and below ground with its arc, slew and load |
| `build/reports/pin_capacitance.txt` | every input pin's rise and fall capacitance against the kit's, by the charge to the input's threshold crossing (the Liberty's), by the charge over the whole input ramp and by the charge to the end of the window, with the median and worst error of each edge |
| `build/reports/kit.md`, `kit.csv` | `egwave kit`: every kit table against the written Liberty at the kit's index points, a three-state output's tables at equal external load, every input pin's capacitance, and the measured share of the layout parasitics in the gap of each cell whose median passes 10% or whose mean passes 5% |
| `build/runs/CORNER/kit/CELL/` | the jobs of `egwave kit`: the same points on the extracted netlist and on the kit's own netlist |
| `build/reports/other_load.txt` | `egwave other-load`: each table corner of a two-output cell's arcs with the other output at the first grid load, at its last grid load and at the measured output's load |
| `build/reports/receiver.txt` | per cell, input pin, input edge and piece of the receiver capacitance: the least and the greatest value of any arc's table with its arc, slew and load, the count of negative entries, and the pin's own table at its first and last slew |
| `build/reports/playback.csv`, `playback.txt` | every figure of the sidecar's playback on both sides, and a summary line a cell |
| `build/runs/CORNER/CELL/playback_ARC/` | the playback deck of one arc, its netlist copy and its ngspice log |
| `build/reports/solver.csv`, `solver.txt` | `egwave solve --check`: every receiver of every case with ngspice's, the solver's and the NLDM lookup's delay and slew, and the summary with the time a case |
| `build/reports/paths.csv`, `paths.txt` | `egwave paths`: every listed pin of every case with OpenSTA's arrival by the default calculator, by arnoldi and with the SDF, and ngspice's, and each case's path with each stage's error |
| `build/paths/DESIGN/` | the SPEF and SDF that `egwave paths` writes for a design, OpenSTA's logs of each case, and the design's ngspice job |
| `build/runs/CORNER/CELL/solver_CASE/` | the ngspice deck of one solver case, its netlist copy, log and waveforms |
| `build/reports/left_out.txt` | cells left out of the Liberty, with the reason |
| `build/reports/left_out_tables.txt` | tables that the committed index leaves out after a midpoint miss, each with its worst miss |
| `build/reports/run_time.txt` | the run's wall time, the first and the last session end in seconds from the start, model-load share and ratio to its floor, then a line a cell: points run in jobs, ngspice seconds a point with one model load a job taken off and with the loads, mean stop time, mean maximum step, mean time steps a point over its transients and the netlist's device count |
| `build/reports/refine.txt` | the misses of the last `egwave refine` step at the interval midpoints and the index they ask for |
| `build/runs/CORNER/CELL/refine_NNN/` | the midpoint jobs of `egwave refine` |
| `build/reports/cargo_test.txt` | the output of the unit and integration tests, written by `tests/run_all` |
| `build/reports/run.toml` | the run's name, corner, commit and start time, written when `egwave characterise` starts; every text report of the run starts with a line that names it |
| `build/reports/three_state.csv` | ebufn_4's tables against ngspice at the index less Z's own capacitance, written by the integration test that stands in for signoff's arcs items under the `tool:` row |
| `build/reports/histograms/SOURCE_GROUP.csv`, `.svg`, `summary.txt` | `egwave histograms`: the errors of each source binned whole, per cell, per timing type and per table kind, each with its count, median, mean, 90th percentile and worst item |
| `build/datasheets/CELL.md`, `CELL_*.svg` | the datasheet of each cell and its plots (egwave-datasheet method, section 11) |
| `build/reports_rc/` | `left_out.txt` and `run_time.txt` of the resistive run |

A grid job is reused from an earlier run only when its cache key matches. The key covers the deck and netlist text, the spinit text, the ngspice version line and the content of every model file that the deck's `.lib` line reaches.

A cell whose point fails (an ngspice error, a missing crossing, an output that has not settled) is left out of the Liberty and written to `left_out.txt`, and the run goes on with the other cells. The run exits non-zero when a left-out cell is not listed in `signoff/pending`.

## 5. Samples

`doc/samples/` holds a sample of the written Liberty and of the sidecar, each with the written file's whole header and the cell groups of sky130_fd_sc_hd__nand3_1 and sky130_fd_sc_hd__ebufn_4, cut unchanged. They are generated files, written by `egwave write --sample-cells` from the results and waveforms of run ALL6 (egwave-datasheet measured results, Run history), and their first lines name the command, the run and the commit. `doc/datasheet_sample/` holds one generated datasheet with one of its plots.

## 6. Sign-off

The library is not signed off. The latest run of all eight cells, ALL6 (`tests/run_all --all` at commit 0e63cdb, signed off again at 508d74d), ended SIGNOFF OPEN, and its only failed items were 13 of ebufn_4's delay and slew items and the capacitance items of ebufn_4 TE_B and clkinv_8 A, which `tool:` rows of `signoff/pending` hold (egwave-datasheet measured results, Table 1 and section 16.1). `signoff/pending` also holds the parts of the specification not built yet, the CCS current tables and the lpflow level shifters, so no release is cut.

## 7. Repository

The following table lists the folders of the repository.

| Path | Holds |
|---|---|
| `src/` | the `egwave` crate, one module a step |
| `decks/` | SPICE deck templates (minijinja) |
| `tcl/` | Magic extraction script and the OpenSTA reads of the test designs |
| `config/` | cells, corners, grid settings, and in `config/index/` the refined index that `egwave refine` writes |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/cases/` | inputs the project writes for its tests, the test designs in `tests/cases/designs/` |
| `tests/faults/` | planted faults as patches, each applied by a `[[fault]]` entry of the sign-off configuration |
| `doc/method.md` | egwave-datasheet method: the rules of every step, with the measured figures behind them |
| `doc/results.md`, `doc/design_review.rst` | egwave-datasheet measured results and egwave-datasheet design review findings |
| `doc/samples/` | generated samples of the Liberty and the sidecar, the header and two cells of each (section 5) |
| `doc/datasheet_sample/` | a generated sample of one datasheet and one plot |
