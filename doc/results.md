# egwave-datasheet measured results

These are the figures measured on the landings that characterise the library's cells at tt_025C_1v80 on netlists that Magic extracts from the kit's layouts: first sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__nand3_1, then all eight cells (section 6). Every figure names the run that made it. The runs were made on 2026-12-20 on an 8-core machine of this workplace, and Table 1 lists them. The machine loaded the models faster during the later runs (3.6 s to 3.8 s a process in runs A8 and A2, against 6.1 s to 7.7 s in run L), so times should be compared only within one group of runs.

Table 1 gives the runs.

| Run | Commit | Command |
|---|---|---|
| T8 | 1b85d02 | `egwave characterise --jobs 8` after `egwave extract`, with a cleared `build/runs/` |
| T2 | 1b85d02 | the same under `taskset -c 0,1` with `--jobs 2` |
| S | 1b85d02 | `signoff run signoff/egwave.toml` on the library of run T2 |
| RC | 5bcb54a | `egwave extract --mode rc`, `egwave characterise --extraction rc --jobs 6`, then `signoff run signoff/egwave.toml -D libdir=lib_rc -D netlists=extracted/rc --only reference,arcs,logic,liberty` |
| CI2 | 1b85d02 | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME |
| L | 1b85d02 | ngspice loading the kit's combined models and one extracted netlist, then quitting, three times a cell |
| B8 | b46e226 | `egwave characterise --jobs 8` with a cleared `build/runs/` |
| B2 | b46e226 | the same under `taskset -c 0,1` with `--jobs 2` |
| A8 | c13ae60 | `egwave characterise --jobs 8` with a cleared `build/runs/` |
| A2 | c13ae60 | the same under `taskset -c 0,1` with `--jobs 2` |
| SB8 | b46e226 | `egwave characterise --jobs 8` naming all eight cells, stopped when the first grid job finished, so that only the max_capacitance search is timed |
| SB2 | b46e226 | the same under `taskset -c 0,1` with `--jobs 2` |
| SA8 | c13ae60 | as SB8, stopped at the line that ends the search |
| SA2 | c13ae60 | the same under `taskset -c 0,1` with `--jobs 2` |
| E | c13ae60 | `egwave extract --jobs 1` |
| U | c13ae60 | `cargo test --release --test one_point -- --nocapture` on the results of run A2 |
| CI3 | c13ae60 | `.ci/run` in a fresh clone on all 8 cores with an empty HOME |
| CI4 | a19d1a6 | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME |
| CI5 | d174156 | the same, with seven cells characterised (all but ebufn_4) |
| CI6 | 853fb9e | the same, with all eight cells characterised |
| P8 | 853fb9e | `egwave characterise --jobs 8` of all eight cells with a cleared `build/runs/` |
| SO8 | 853fb9e | `signoff run signoff/egwave.toml` on the library of run P8 |
| U3 | 853fb9e | `cargo test --release --test three_state -- --nocapture` on the results of run P8 |
| R | 4722de7 | `egwave refine --jobs 8` on the results of run P8; its midpoint jobs were simulated by a first run of the same decks and reused from `build/runs/` |
| X | 853fb9e | fa_2's grid point CIN to SUM (A=0, B=1) at 10 ps and 127.7 fF rerun from its job's deck with a 1 ps step and with a 15 ns hold |

## 1. Extraction

Magic extracts the eight cells one after another in 3.8 s (run E). The capacitance-only netlists hold the same devices, ports and total capacitance as the ones that `signoff extract` writes. Table 2 gives the total capacitance of each netlist, summed over its capacitors (capacitance only from run E, with resistance from run RC).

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

Magic's resistance extraction counts every coupling capacitor twice (15.671 fF for clkinv_8 and 5.302 fF for nand3_1, run RC). The extraction step therefore keeps Magic's resistors and spreads the capacitance-only capacitors over each net's pieces, so both netlists carry the same capacitance.

## 2. Run time

A cell's max_capacitance search runs in one ngspice session, which loads the models once and takes its probes and secant rounds as commands on its input. The cells search side by side on the pool. Grid jobs are then sized by the pool: the workers are shared out by each cell's estimated cost (the netlist's device count times each point's transient steps), and each cell's points are cut into jobs of near-equal cost. Before commit c13ae60 every search round of every cell was an ngspice job of its own, each round waited for the slowest cell, and grid jobs held 28 points each.

Table 3 gives the time of each step for clkinv_8 and nand3_1. The floor of a run is its points' own time divided by the workers, plus one model load. A job's model load is taken as its cell's session load.

| Figure | Before (b46e226) | After (c13ae60) |
|---|---|---|
| Characterisation, 8 workers | 29.8 s wall, 92.7 s CPU (B8) | 14.4 s wall, 58.6 s CPU (A8) |
| Characterisation, 2 workers | 51.5 s wall, 90.6 s CPU (B2) | 20.5 s wall, 37.0 s CPU (A2) |
| max_capacitance search, 8 workers | 20.5 s, the sum of its four rounds' job times (B8) | 7.6 s (A8) |
| max_capacitance search, 2 workers | 19.4 s, the same sum (B2) | 7.1 s (A2) |
| ngspice processes, 8 workers | 19 jobs | 2 sessions and 8 grid jobs (A8) |
| Model loads as a share of process time | | 64% of 60.0 s, 8 workers (A8); 38% of 37.7 s, 2 workers (A2) |
| Floor and wall/floor, 8 workers | | 6.7 s, 2.14 (A8) |
| Floor and wall/floor, 2 workers | | 15.3 s, 1.34 (A2) |

On 8 workers the search takes half of the wall time, because a cell's grid cannot start before its max_capacitance sets the load index, and the search itself is a chain of rounds. The floor does not allow for that chain, so the ratio on 8 workers stays near 2.

Table 4 gives the search of all eight cells. ebufn_4 is left out before its search, because its three-state arcs are not enumerated yet, so seven cells search.

| Workers | Before (b46e226) | After (c13ae60) |
|---|---|---|
| 8 | 204.6 s (SB8) | 95.4 s (SA8) |
| 2 | 218.1 s (SB2) | 120.2 s (SA2) |

In both runs a221oi_2 and fa_2 take most of the time, with 21 and 18 side states. Before c13ae60 their probe jobs took 142 s and 183 s (SB8). The fastest-slew probes are now held for the delay and the slower edge that the slowest-slew probe measured at the same load, not for twelve default_max_transition, which cut fa_2's search to 84 s (SA8). Every max_capacitance of SA8 and SA2 equals that of SB8 to the four printed digits.

Table 5 gives the remaining figures.

| Figure | Value | Run |
|---|---|---|
| Model load, clkinv_8 netlist | 7.1 s to 7.7 s a process | L |
| Model load, nand3_1 netlist | 6.1 s to 7.2 s a process | L |
| ngspice time a grid point, clkinv_8 | 0.29 s (81 points, 3 jobs) | T2 |
| ngspice time a grid point, nand3_1 | 0.06 s (243 points, 9 jobs) | T2 |
| Characterisation, all 8 cores | 69 s | T8 |
| Characterisation, 2 cores | 115 s | T2 |
| Characterisation with resistance, 6 workers | 90 s | RC |
| `signoff run`, whole | 4.6 s | S |
| `.ci/run`, 2 cores, cold crate build included | 10 min 43 s, of which about 8 min compile the crate and its tests | CI2 |
| `.ci/run`, 8 cores, cold crate build included | 2 min 14 s, 133 tests | CI3 |
| `.ci/run`, 2 cores, cold crate build included | 6 min 4 s, 133 tests | CI4 |
| Characterisation inside `.ci/run`, 8 workers | 16.3 s wall, model loads 57% of process time, wall/floor 2.03 | CI3 |

## 3. Accuracy against ngspice

Signoff's arcs check passed all 36 items of the two cells in run S. Each grid point lies within 0.6% of signoff's own ngspice run, and each point between grid points within 2.7% (nand3_1, C to Y falling, 1.151 ns and 12.5 fF). In run CI3 the same check passed again, with the worst grid point at 0.52% (nand3_1, A to Y rising, 18.71 ps and 16.72 fF) and the worst point between grid points at 2.66% (the same nand3_1 point as in run S). The pin capacitance of clkinv_8's A by charge is 22.15 fF for both edges, and nand3_1's A 2.50 fF (run A2). At max_capacitance (1.684 pF for clkinv_8, set by the rising output, run A2) a second ngspice run at the grid's last slew gives an output slew of 1494.1 ps against the 1500 ps default_max_transition (run U).

The Liberty of commit 17838f4, which moved the product types into their own module, is byte-identical to that of b46e226, each from a fresh run. The Liberty of run A8 differs from that of B8 in 373 of its 1657 numbers, by at most 1.9e-7 of the value (the tenth decimal), because the grid points' stop times follow the new fastest-slew probes. Every max_capacitance is unchanged. The Liberty of runs A8 and A2 is byte-identical, although their grid jobs are cut differently.

## 4. Kit comparison and the choice of extraction

Signoff's reference check compares every delay and slew of the written tables with the kit's shipped tables of the same corner. Table 6 gives the median error of each cell under both extractions.

| Cell | Capacitance only | With resistance |
|---|---|---|
| clkinv_8 | 6.9% (288 entries, faster than the kit) | 2.5% (324 entries, within 0.2% of the kit at the median) |
| nand3_1 | 9.8% (972 entries, slower than the kit) | 17.0% (972 entries, slower than the kit) |
| Library median | 9.56% (runs S and CI3, bound 10%) | 14.64%, fails (run RC) |

The capacitance-only netlists are kept. With resistance, clkinv_8 comes close to the kit's tables but nand3_1 moves further from them, and the library median fails the 10% bound. Signoff's own documentation also names capacitance-only extraction as its default. Note that the capacitance-only median of 9.56% lies close to the bound, and nand3_1 alone sits at 9.8%.

## 5. Liberty writer

The Liberty is written by the project's own writer. liberty-db 0.17 parses the kit header and is used for that. As a writer it puts a first line that is not a Liberty comment (OpenSTA and Yosys both refuse the file), writes a default for every header attribute it is not given, cannot build a `function` on a cell made in code, and builds complex attributes of user groups only from text. The ECSM sidecar to come needs such groups.

## 6. Eight cells at tt

All eight cells are characterised from commit 853fb9e on. Each output has its own max_capacitance search (fa_2's COUT and SUM), and the side states of every combinational arc are screened at the four corners and the centre of the table before the full grid. ebufn_4's Z is indexed by total net capacitance: the grid is built on the external load from 0.5 fF, and Z's own capacitance with the driver off is added to each point.

### 6.1 Sign-off

Table 7 gives signoff's checks on the library of run P8 (run SO8).

| Check | Result |
|---|---|
| lock | pass, 3 of 3 items |
| liberty | pass, 28 of 28 items |
| logic | pass, 9 of 9 items |
| reference | pass, library median 5.20% over 8640 entries, bound 10%; ebufn_4 is furthest at 17.4% |
| arcs | open, 223 of 236 items pass; the 13 that fail are ebufn_4's and stand under a pending row whose reason starts with `tool:` |

signoff's arcs check applies a three-state table's index as the deck's external load, but the index is the total net capacitance and holds Z's own 8.22 fF. Its ngspice runs therefore carry 8.22 fF more than the table means. For A to Z falling at 10 ps and an index of 10.64 fF, the table and our run at 2.42 fF give 132.1 ps, and signoff's run gives 152.9 ps (run SO8). The disable arcs are not simulated by signoff at all.

Table 8 gives the worst item of each of the other cells in signoff's arcs check, at a grid point and between grid points (run SO8). A side-state arc is compared with the range of its states in signoff's runs, and the figure is the distance outside that range.

| Cell | Worst grid point | Worst point between grid points |
|---|---|---|
| a221oi_2 | 0.12% (B2 to Y delay, fall) | 1.33% (C1 to Y slew, fall) |
| buf_1 | 0.62% (slew, rise) | 0.65% (delay, fall) |
| clkinv_8 | 0.39% (slew, rise) | 0.35% (delay, rise) |
| fa_2 | 2.70% (CIN to SUM negative-unate delay, rise) | 1.74% (A to SUM negative-unate delay, rise) |
| mux2i_1 | 2.70% (S to Y negative-unate delay, rise) | 2.64% (S to Y negative-unate delay, fall) |
| nand2_1 | 0.61% (slew, rise) | 0.44% (slew, rise) |
| nand3_1 | 0.52% (A to Y delay, rise) | 2.66% (C to Y delay, fall) |

The two worst grid points belong to the negative-unate halves of the split arcs, and both are edges of the second window of the transient (the related pin falling). fa_2's point gives 996.5 ps in the table and 968.8 ps to 970.3 ps in signoff's runs. Rerunning that point from its own deck with a 1 ps step gave 996.6 ps, and with a 15 ns hold 996.5 ps (run X), so neither the step nor the settling of the first edge explains it. The cause is not found.

### 6.2 Three-state checks of our own

Table 9 gives the checks that stand in for signoff's ebufn_4 items (run U3). Each is run with the flow's own decks and measurement.

| Check | Result |
|---|---|
| Tables at (index less Z's capacitance) against ngspice, A to Z and TE_B enable, both edges, at the grid entry (10 ps, 10.64 fF) and between entries (93.97 ps, 16.73 fF) | every delay and slew within 5% or 2 ps; the worst is the TE_B enable rise slew, 76.91 ps against 76.39 ps (0.7%) |
| OpenSTA `report_dcalc` of A to Z at 10 ps into a 3 fF port load, against ngspice at 3 fF external | rise 97.06 ps against 97.12 ps, fall 133.75 ps against 133.88 ps |
| Disable delay at 100 ps from the flow's deck against a second deck that holds Z with a bare source | A low: 76.343 ps against 76.339 ps; A high: 28.140 ps against 28.167 ps |

OpenSTA reports the total net capacitance of that net as 11.214 fF, the 3 fF port load plus Z's own capacitance, so the R3 case of the design review is met by the index. Z's capacitance with the driver off is 8.216 fF by charge (run U3); the kit's Liberty gives 5.204 fF.

### 6.3 Screening

Screening kept every side state of every arc in run P8: all 21 of a221oi_2's, 18 of fa_2's and 4 of mux2i_1's. Each of the ten positions (five points, two output edges) counts on its own. Every state was the slowest at one position at least, or within 2% of the slowest; a221oi_2's falling delays at the heaviest load, for example, lie within 2% of each other in every state. No state is dropped, so screening saves no point on these cells.

### 6.4 Run time

Table 10 gives the time of the eight-cell run.

| Figure | Value | Run |
|---|---|---|
| Characterisation, 8 workers | 290 s wall, 1164 s CPU; sessions (search and screening) 114 s | P8 |
| Model loads | 80.6 s of 1175.6 s process time (7%), 21 processes | P8 |
| Floor and wall/floor, 8 workers | 141.0 s, 2.06 | P8 |
| ngspice time a grid point, a221oi_2 | 0.19 s (1596 points in 3 jobs, one model load a job taken off) | P8 |
| ngspice time a grid point, fa_2 | 0.31 s (1368 points in 4 jobs) | P8 |
| Characterisation of seven cells, 2 workers | 1018 s wall, wall/floor 1.15 | CI5 |
| `.ci/run`, 2 cores, seven cells | 21 min 7 s, 144 tests | CI5 |
| Characterisation of eight cells, 2 workers | 898.5 s wall, 1720.5 s process time, model loads 3%, wall/floor 1.08 | CI6 |
| `.ci/run`, 2 cores, eight cells | 19 min 0 s, 148 tests, SIGNOFF OPEN with arcs open only under the `tool:` row | CI6 |

CI stays within its 60 minutes on two cores with every cell characterised, so CI characterises all eight cells. a221oi_2 and fa_2 take 601 s and 718 s of the 898.5 s in one job each (CI6).

## 7. Refinement step

`egwave refine` simulates the midpoint of every interval of every table (208 points for each state of a nine-by-nine grid, 11,440 points in all) and compares each with bilinear interpolation of the grid. The limits are the specification's: 2.5% or 1 ps in delay and slew, and 5 mV or 5% of the excursion beyond the rail in the start, lowest and highest voltage. Disable tables, which have one variable, are not refined. The step reports the misses and the index that they ask for, and changes nothing in `config/`. Its midpoint jobs took 15 min 15 s on 8 cores (run R).

Table 11 gives the misses of each cell (run R), each as the table value by interpolation against ngspice at the midpoint.

| Cell | Tables | Tables that miss | Largest miss against its limit | Planned grid points |
|---|---|---|---|---|
| buf_1 | 10 | 0 | | 81 |
| ebufn_4 | 20 | 0 | | 243 |
| clkinv_8 | 10 | 6 | lowest voltage of the rising output at 10 ps, 54.6 fF: -113.15 mV against -99.54 mV (limit 5 mV) | 169 |
| nand2_1 | 20 | 4 | A fall delay at 1.151 ns, 0.76 fF: 43.75 ps against 46.06 ps (limit 1.15 ps) | 338 |
| nand3_1 | 30 | 6 | A highest voltage of the falling output at 14.35 ps, 25.2 fF: 1830.74 mV against 1822.72 mV (limit 5 mV) | 507 |
| a221oi_2 | 50 | 4 | C1 fall delay at 1.151 ns, 2.63 fF: 41.94 ps against 44.51 ps (limit 1.11 ps) | 1890 |
| mux2i_1 | 40 | 4 | A0 fall delay at 1.151 ns, 0.5 fF: 89.92 ps against 92.85 ps (limit 2.32 ps) | 858 |
| fa_2 | 90 | 4 | CIN to COUT fall slew at 0.615 ns, 0.5 fF: 52.30 ps against 49.98 ps (limit 1.25 ps) | 2244 |

Most misses lie in the last slew interval (0.80 ns to 1.5 ns), where the falling delay bends, so every cell but buf_1, ebufn_4 and fa_2 asks for a slew point at 1.151 ns. The lowest and highest voltages miss at the fastest slews by up to 13.6 mV (clkinv_8's lowest voltage on a rising output at 10 ps). clkinv_8, nand2_1, nand3_1 and mux2i_1 reach the 13-point cap on an axis within this one step, and a221oi_2, whose 21 side states all take the full grid, reaches the cap of 2,000 points a cell after one slew point. The outputs of fa_2 are planned apart, each under the whole cap, so its planned grids come to 2,244 points, past the cap.

The refined index is not committed and runs and CI still simulate the nine-point grid. The midpoint rule of the specification therefore does not hold yet for the tables above, and tables that would still miss at a cap are not left out of the Liberty.
