# egwave-datasheet

egwave characterises sky130_fd_sc_hd cells from ngspice runs of netlists that Magic extracts from the kit's layouts, and writes an NLDM Liberty with pin capacitance. One Rust program, `egwave`, runs every step: extraction, arc enumeration, deck rendering, simulation on a pool of workers, measurement, tables and the Liberty writer. The library header (units, thresholds, nominal conditions, driver waveform) is read from the kit's own Liberty at the same corner. No cell group or table of the kit's file is read into a product.

## 1. Commands

The main job extracts all eight cells and characterises the cells listed in `config/cells.toml` at tt_025C_1v80:

    cargo build --release && ./target/release/egwave run --corner tt_025C_1v80

The test command builds, runs the unit tests, characterises afresh and runs the sign-off:

    tests/run_all          # CI's fixed sample of six cells, judged by signoff/egwave_ci.toml
    tests/run_all --all    # all eight cells, judged by signoff/egwave.toml

CI runs `tests/run_all` and so characterises a fixed sample of six cells: clkinv_8, nand3_1, nand2_1, buf_1, mux2i_1 and ebufn_4 (`ci_sample` in `config/cells.toml`). a221oi_2 and fa_2 are left out of CI because, with their refined grids (1,890 and 1,980 points), a CI run of all eight cells took 54 min 42 s and 59 min 57 s on two cores (runs CI8 and CI9), at the edge of its 60 minutes (egwave-datasheet measured results, section 6.4). They are characterised and signed off by `tests/run_all --all`, and by `egwave run` followed by `signoff run signoff/egwave.toml`.

`egwave refine --run NAME` runs one refinement step on the characterised cells (their results must exist and lie on the committed index). It simulates the midpoint of every interval of every table, compares each with bilinear interpolation against the specification's limits, and writes the index that the misses ask for to `config/index/CORNER.toml`, a generated file that is committed. Every `egwave characterise` run and CI simulate exactly the index in that file; a cell without an entry there runs the seed index of `config/grid.toml`. After a step that adds points, characterise and refine again. A step that adds no point settles the cell: the tables that still miss are written to the file with their worst miss, an arc whose delay or slew table misses is left out of the Liberty, and each such table must stand in `signoff/pending` by name (`arc:CELL/CORNER/ARC/TABLE`).

`--jobs N` sets the number of ngspice workers (default: one a core). `egwave extract --mode rc` and `egwave characterise --extraction rc` run the same flow on netlists with wire resistance, into `build/extracted/rc/`, `build/runs_rc/` and `build/lib_rc/`.

## 2. Tools

The flow needs ngspice, Magic, the sky130A kit in `$PDK_ROOT`, OpenSTA (`sta`), Yosys and the machine's sign-off command, `signoff`. `signoff run signoff/egwave.toml` judges the written library against fresh ngspice runs of the same extracted netlists. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `tests/run_all` prints at its end.

## 3. Products

The following table lists what a run writes. Everything lands in `build/`, which is not committed. A run on netlists with wire resistance writes the same folders with the suffix `_rc`.

| Path | Contents |
|---|---|
| `build/extracted/CELL.spice` | Magic netlist, capacitance only, kit port order |
| `build/extracted/rc/CELL.spice` | Magic netlist with wire resistance |
| `build/runs/CORNER/CELL/max_load/` | the ngspice session of the max_capacitance search: deck, netlist copy, log, waveforms |
| `build/runs/CORNER/CELL/JOB/` | one ngspice grid job: deck, netlist copy, log, waveforms, and the `done` marker that holds the job's cache key |
| `build/runs_rc/CORNER/CELL/` | the same for the resistive netlists |
| `build/results/CORNER/CELL.json` | the cell's product model: pins, arcs, tables, and every grid point's conditions and measures |
| `build/results_rc/CORNER/CELL.json` | the same for the resistive netlists |
| `build/lib/CORNER/egwave_CORNER.lib` | the Liberty |
| `build/lib_rc/CORNER/egwave_CORNER.lib` | the Liberty from the resistive netlists |
| `build/reports/left_out.txt` | cells left out of the Liberty, with the reason |
| `build/reports/left_out_tables.txt` | tables that the committed index leaves out after a midpoint miss, each with its worst miss |
| `build/reports/run_time.txt` | the run's wall time, model-load share and ratio to its floor |
| `build/reports/refine.txt` | the misses of the last `egwave refine` step at the interval midpoints and the index they ask for |
| `build/runs/CORNER/CELL/refine_NNN/` | the midpoint jobs of `egwave refine` |
| `build/reports/cargo_test.txt` | the output of the unit and integration tests, written by `tests/run_all` |
| `build/reports_rc/` | `left_out.txt` and `run_time.txt` of the resistive run |

A grid job is reused from an earlier run only when its cache key matches. The key covers the deck and netlist text, the spinit text, the ngspice version line and the content of every model file that the deck's `.lib` line reaches.

A cell whose point fails (an ngspice error, a missing crossing, an output that has not settled) is left out of the Liberty and written to `left_out.txt`, and the run goes on with the other cells. The run exits non-zero when a left-out cell is not listed in `signoff/pending`.

## 4. Liberty writer

The Liberty is written by a small writer of our own (`src/liberty.rs`) rather than through liberty-db, which reads the kit header. The reason is given in egwave-datasheet measured results, section 5.

## 5. Repository

| Path | Holds |
|---|---|
| `src/` | the `egwave` crate, one module a step |
| `decks/` | SPICE deck templates (minijinja) |
| `tcl/` | Magic extraction script |
| `config/` | cells, corners, grid settings, and in `config/index/` the refined index that `egwave refine` writes |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/cases/` | inputs the project writes for its tests |
| `doc/` | design review table and measured results |
