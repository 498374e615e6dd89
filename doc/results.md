# egwave-datasheet measured results

These are the figures measured on the first landing, which characterises sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__nand3_1 at tt_025C_1v80 on netlists that Magic extracts from the kit's layouts. Every figure names the run that made it. The runs were made on 2026-12-20 on an 8-core machine of this workplace, and Table 1 lists them.

Table 1 gives the runs.

| Run | Commit | Command |
|---|---|---|
| T8 | 1b85d02 | `egwave characterise --jobs 8` after `egwave extract`, with a cleared `build/runs/` |
| T2 | 1b85d02 | the same under `taskset -c 0,1` with `--jobs 2` |
| S | 1b85d02 | `signoff run signoff/egwave.toml` on the library of run T2 |
| RC | 5bcb54a | `egwave extract --mode rc`, `egwave characterise --extraction rc --jobs 6`, then `signoff run signoff/egwave.toml -D libdir=lib_rc -D netlists=extracted/rc --only reference,arcs,logic,liberty` |
| CI2 | 1b85d02 | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME |
| L | 1b85d02 | ngspice loading the kit's combined models and one extracted netlist, then quitting, three times a cell |

## 1. Extraction

Magic extracts each cell in 0.7 s to 0.9 s. The capacitance-only netlists hold the same devices, ports and total capacitance as the ones that `signoff extract` writes. Table 2 gives the total capacitance of each netlist.

| Cell | Capacitance only (fF) | With resistance (fF, resistors) |
|---|---|---|
| nand3_1 | 2.649 | 2.649, 29 |
| a221oi_2 | 7.383 | |
| mux2i_1 | 5.068 | |
| fa_2 | 13.345 | |
| ebufn_4 | 8.545 | |
| clkinv_8 | 7.539 | 7.539, 225 |
| nand2_1 | 1.974 | |
| buf_1 | 2.034 | |

Magic's resistance extraction counts every coupling capacitor twice (15.671 fF for clkinv_8 and 5.302 fF for nand3_1). The extraction step therefore keeps Magic's resistors and spreads the capacitance-only capacitors over each net's pieces, so both netlists carry the same capacitance.

## 2. Run time

Table 3 gives the time of each step. Per-point figures are the grid jobs' times less one model load a job, divided by the points.

| Figure | Value | Run |
|---|---|---|
| Model load, clkinv_8 netlist | 7.1 s to 7.7 s a process | L |
| Model load, nand3_1 netlist | 6.1 s to 7.2 s a process | L |
| ngspice time a grid point, clkinv_8 | 0.29 s (81 points, 3 jobs) | T2 |
| ngspice time a grid point, nand3_1 | 0.06 s (243 points, 9 jobs) | T2 |
| max_capacitance search | 2 rounds (nand3_1), 3 rounds (clkinv_8), 46 s wall | T2 |
| Characterisation, all 8 cores | 69 s | T8 |
| Characterisation, 2 cores | 115 s | T2 |
| Characterisation with resistance, 6 workers | 90 s | RC |
| `signoff run`, whole | 4.6 s | S |
| `.ci/run`, 2 cores, cold crate build included | 10 min 43 s, of which about 8 min compile the crate and its tests | CI2 |

The max_capacitance search runs its rounds one after another, so on 8 cores it takes 40 s of the 69 s.

## 3. Accuracy against ngspice

Signoff's arcs check passed all 36 items of the two cells in run S. Each grid point lies within 0.6% of signoff's own ngspice run, and each point between grid points within 2.7% (nand3_1, C to Y falling, 1.151 ns and 12.5 fF). The pin capacitance of clkinv_8's A by charge is 22.1 fF, and nand3_1's A 2.50 fF. At max_capacitance (1.684 pF for clkinv_8, set by the rising output) a second ngspice run gives an output slew of 1494 ps against the 1500 ps default_max_transition.

## 4. Kit comparison and the choice of extraction

Signoff's reference check compares every delay and slew of the written tables with the kit's shipped tables of the same corner. Table 4 gives the median error of each cell under both extractions.

| Cell | Capacitance only | With resistance |
|---|---|---|
| clkinv_8 | 6.9% (288 entries, faster than the kit) | 2.5% (324 entries, within 0.2% of the kit at the median) |
| nand3_1 | 9.8% (972 entries, slower than the kit) | 17.0% (972 entries, slower than the kit) |
| Library median | 9.56% (run S, bound 10%) | 14.64%, fails (run RC) |

The capacitance-only netlists are kept. With resistance, clkinv_8 comes close to the kit's tables but nand3_1 moves further from them, and the library median fails the 10% bound. Signoff's own documentation also names capacitance-only extraction as its default. Note that the capacitance-only median of 9.56% lies close to the bound, and nand3_1 alone sits at 9.8%.

## 5. Liberty writer

The Liberty is written by the project's own writer. liberty-db 0.17 parses the kit header and is used for that. As a writer it puts a first line that is not a Liberty comment (OpenSTA and Yosys both refuse the file), writes a default for every header attribute it is not given, cannot build a `function` on a cell made in code, and builds complex attributes of user groups only from text. The ECSM sidecar to come needs such groups.
