# egwave-datasheet measured results

Table 1 gives the library's current figures at tt_025C_1v80, each with the run that made it. Run ALL6 characterised all eight cells afresh at 0e63cdb, where an input's pin capacitance became the charge to the input's threshold crossing (section 16.1). Its tables, playback, solver figures and signoff's delay and slew items equal those of run ALL5 to the last printed digit; it timed the 25 paths, wrote the histograms and the kit report (section 18). A relative error is taken against the larger of the reference's magnitude and 40 ps, the rule of the datasheets (egwave-datasheet method, section 11.1), except where the column says otherwise. The grid and between-point columns give signoff's arcs items, each against the nearer of its two ngspice values; ebufn_4's delay and slew items stand under the `tool:` row of `signoff/pending`, so its grid column gives the own check that stands in for them (`build/reports/three_state.csv`), and it has no between-point figure.

| Cell | Kit median, run ALL6 (%) | Worst grid item, run ALL6 (%) | Worst between-point item, run ALL6 (%) | Playback worst delay and slew, run ALL6 (%) | Solver worst far-end delay and slew on unseen cases, run ALL6 (%) | Pin capacitance against the kit, worst rise and fall, run ALL6 (%) | ngspice time a point, run ALL6 (s) |
|---|---|---|---|---|---|---|---|
| clkinv_8 | 5.68 | -0.30 (A to Y slew rise) | -1.17 (A to Y delay fall) | 0.82, 0.92 | +0.72, +0.92 | -0.68 (A), -15.73 (A) | 0.168 |
| nand3_1 | 9.62 | -0.44 (A to Y slew fall) | -0.76 (B to Y delay fall) | 0.15, 1.22 | +0.48, +2.62 | -8.14 (B), -13.49 (A) | 0.089 |
| nand2_1 | 8.50 | -0.51 (A to Y slew fall) | -1.34 (A to Y delay rise) | 1.54, 1.50 | -0.91, +2.79 | -6.63 (B), -13.16 (A) | 0.062 |
| buf_1 | 9.80 | -0.56 (A to X slew rise) | -0.65 (A to X delay fall) | 0.58, 0.55 | +0.26, +1.24 | -12.23 (A), -15.22 (A) | 0.093 |
| a221oi_2 | 5.55 | +0.67 (C1 to Y delay fall) | -1.08 (C1 to Y slew rise) | 0.69, 0.33 | +1.41, +0.60 | -8.74 (C1), -9.42 (A1) | 0.217 |
| mux2i_1 | 6.46 | -0.21 (A1 to Y delay fall) | -1.92 (S to Y negative-unate delay fall) | 1.45, 1.09 | +0.31, +1.37 | -6.24 (S), -11.38 (S) | 0.118 |
| fa_2 | 2.71 | +2.90 (CIN to SUM negative-unate delay rise, section 16.2) | +2.35 (A to SUM negative-unate delay rise) | 0.68, 0.62 | no case | -1.67 (A), -3.12 (A) | 0.430 |
| ebufn_4 | 17.66 | +0.68 (own check, TE_B to Z enable slew rise) | none | 0.66, 0.77 | -0.50, +2.42 | -8.71 (A), -18.26 (TE_B) | 0.151 |
| Library | 5.93 (signoff's reference figure, plain percent, 16,188 entries; at most 10) | every delay and slew item passes but ebufn_4's under the `tool:` row | every item passes | no arc fails | no receiver misses; median 0.16% in delay and 0.45% in slew over 51 receivers, against 0.99% and 0.86% for the NLDM table plus Elmore delay (worst +28.21%); 903 times faster than ngspice a case | median 5.59% rising and 9.94% falling, below the kit's, against 2.15% and 2.48% by the charge over the whole ramp | wall 385.6 s on 8 workers, wall/floor 1.70 (run ALL6); 300 s in run ALL4 |

The solver figures of run ALL6 equal those of run SV1 (section 17); fa_2 has no solver case yet. In run ALL6 every one of the 25 timed paths lies within 8.99% of ngspice, all but one of them early, the histograms' medians are 0.16% for signoff's items, 5.78% for the kit, 0.07% for the playback, 0.27% for the solver and 4.05% for the whole paths, and the kit report measures the share of the layout parasitics in the gap of the five cells whose kit median or mean passes its limit (section 18). signoff's capacitance items of clkinv_8 A and ebufn_4 TE_B stand under `tool:` rows (section 16.1).

Two random draws of off-grid points have been simulated with the project's own decks from a DC start. The review of main at 5d0b015 drew 48 points with seed 20261222: every point passed, worst delay -1.46% (buf_1 A to X rise at 923 ps and 1.17 fF) and worst slew +1.09%. The tables' method has not changed since; only the pin capacitance has (section 16). Draw RD-20261221 found the one miss that led to each edge's own DC start (section 11.1).

## Run history

These are the figures measured on the landings that characterise the library's cells at tt_025C_1v80 on netlists that Magic extracts from the kit's layouts: first sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__nand3_1, then all eight cells (section 6). Every figure names the run that made it. The runs were made on 2026-12-20 on an 8-core machine of this workplace, and Table 2 lists them. The machine loaded the models faster during the later runs (3.6 s to 3.8 s a process in runs A8 and A2, against 6.1 s to 7.7 s in run L), so times should be compared only within one group of runs. Runs C0 onwards were made on a later boot, which was slower again: run C0 took 2,579 s of CPU time and 10.5 s a model load for the same eight cells on the same nine-point grid for which run P8 took 1,164 s and 3.8 s.

Table 2 gives the runs.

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
| C0 | 310fe1d | `egwave extract --jobs 8` and `egwave characterise --jobs 8` of all eight cells on the seed index, with no `build/` |
| R1 | dc2afc1 | superseded by runs R3 to R5: `egwave refine --run R1 --jobs 8` on the results of run C0, from a build of the working tree of dc2afc1 before the disable tables' refinement was added to it |
| C1 | dc2afc1 | `egwave characterise --jobs 8` of the six cells that run R1 refined, on the index of run R1 |
| R2 | e01525a | superseded by runs R3 to R5: `egwave refine --run R2 --jobs 6` under `taskset -c 0-5` on the results of runs C1 and C0 (ebufn_4), seven cells (buf_1 settled in run R1), built from the working tree of dc2afc1 before the first line of its report was changed to name the disable tables |
| CI7 | e01525a | `.ci/run` in a fresh clone under `taskset -c 6,7` with `EGWAVE_JOBS=2` and an empty HOME, on the index of run R1, while run R2 used cores 0 to 5 |
| CI8 | fa020f0 | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME, on the settled index; the other six cores ran a unit-test build for about two minutes of it and were otherwise idle |
| P9 | fa020f0 | `egwave characterise --jobs 8` of all eight cells on the settled index with a cleared `build/runs/`; a unit-test build ran beside it for about a minute at low priority |
| CI9 | f2a4a9c | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME, all eight cells on the settled index; run CI10 used cores 2 and 3 during its last 11 minutes |
| CI10 | 2492871 | `.ci/run` in a fresh clone under `taskset -c 2,3` with `EGWAVE_JOBS=2` and an empty HOME, CI's sample of six cells, while run CI9 used cores 0 and 1 |
| W2 | 128e4e1 | `egwave write`, then `egwave designs addsel4 path_sample path_all`, on the results of run P9 |
| SO10 | 128e4e1 | `signoff run signoff/egwave.toml --only lock,liberty,logic,faults` on the views of run W2 |
| U6 | 128e4e1 | `cargo test --release --test designs --test verilog_models -- --nocapture` on the products of run W2 |
| CI12 | 6d37c10 | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME, CI's sample |
| CI13 | 488f567 | the same, while run CI14 used cores 2 to 7 |
| CI14 | 488f567 | `.ci/run` in a fresh clone under `taskset -c 2-7` with `EGWAVE_JOBS=6` and an empty HOME, beside run CI13 |
| CI15 | 97d8889 | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME, CI's sample, while run ALL1 used cores 2 to 7 |
| ALL1 | 61995a4 | `tests/run_all --all` in a fresh clone under `taskset -c 2-7` with `EGWAVE_JOBS=6`, beside run CI15 |
| S1 | d9781e6 | `egwave write` on the results and waveforms of run P9, all eight cells, which writes the Liberty, the Verilog models and the waveform sidecar |
| U7 | d9781e6 | `cargo test --release --test sidecar -- --nocapture` on the products of run S1 |
| CI18 | da41574 | `.ci/run` in a fresh clone on all 8 cores with an empty HOME, CI's sample |
| PB8 | 55f9be3 | `egwave playback --jobs 8` of all eight cells on the sidecar of run S1, with no playback folder in `build/runs/` and nothing else running |
| PB2 | 55f9be3 | the same under `taskset -c 0,1` with `--jobs 2` |
| U8 | 55f9be3 | `cargo test --release --test playback -- --nocapture` on the products of run S1 |
| CI20 | b00b32d | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME, CI's sample, with the playback and its fault; builds and tests of the later commits used the other six cores during it |
| CI19 | 520a920 | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME, CI's sample; another command used the other six cores for about 5 minutes of it |
| P10 | 71df223 | `egwave extract --jobs 8` and `egwave characterise --jobs 8` of all eight cells with no `build/`, then `egwave designs addsel4 path_sample path_all`, `egwave playback --jobs 8` and `signoff run signoff/egwave.toml`, with nothing else running for the characterisation |
| P11 | 595e494 | the same at 595e494: each edge from its own DC start, the cover, and jobs cut by points in three pool rounds; a niced crate build used two cores during its characterisation |
| PF | 595e494 | `egwave characterise --jobs 4 --every-state` of a221oi_2, fa_2 and mux2i_1 in a fresh clone, then `egwave compare-tables` against the results of run P11 |
| P12 | 68ca5c6 | `egwave extract --jobs 8` and `egwave characterise --jobs 8` of all eight cells with no `build/`, every cell taking its own steps on one pool, with nothing else running |
| P13 | 68ca5c6 | the same in a fresh clone under `taskset -c 2,3` with `--jobs 2`, while run CI21 used cores 0 and 1 and tests of run P12's products used cores 4 to 7 |
| CI21 | 68ca5c6 | `.ci/run` in a fresh clone under `taskset -c 0,1` with `EGWAVE_JOBS=2` and an empty HOME, CI's sample of seven cells, beside run P13 |
| DC4 | 32644fc | `egwave extract --jobs 3`, then `egwave characterise --jobs 3` of a221oi_2, nand3_1, ebufn_4 and clkinv_8, every grid job run afresh, on 2026-12-21 while another characterisation with three workers shared the machine |
| DC7 | 32644fc | `egwave characterise --jobs 3` of CI's sample and a221oi_2 after run DC4, reusing its unchanged jobs, then `egwave designs --sample addsel4 path_sample` and `egwave playback --jobs 3` |
| DA | 32644fc | a221oi_2's job grid_002 of run DC4 (474 points) rerun by `ngspice -b` as rendered and with its `destroy all` lines taken out, the two side by side |
| UD | 28b8fe6 | `cargo test --release -- --test-threads=3` on the products of run DC7, and `cargo test --release --test dc_start -- --nocapture` |
| C3 | aef67cb | `egwave characterise --jobs 8` of all eight cells on the index of run R2 with a cleared `build/runs/`, while crate builds at low priority shared the machine |
| R3 | 6219fd3, afc6c05 | `egwave refine --run R3 --jobs 8` on the results of run C3, its midpoint jobs simulated by a build of 6219fd3 while three crate builds shared the machine, then the same command by a build of afc6c05 on the index before it, which reused every job and moved ebufn_4's index |
| C4 | afc6c05 | `egwave characterise --jobs 8 clkinv_8 nand2_1 a221oi_2 ebufn_4` on the index of run R3 |
| R4 | afc6c05 | `egwave refine --run R4 --jobs 8` of the same four cells on the results of run C4, with a low-priority crate build on three cores |
| C5 | afc6c05 | `egwave characterise --jobs 8 a221oi_2` on the index of run R4 |
| R5 | afc6c05 | `egwave refine --run R5 --jobs 8 a221oi_2` on the results of run C5 |
| ALL2 | dddd5ca | `tests/run_all --all` in a fresh clone with `EGWAVE_JOBS=8`, on the index of runs R3 to R5, while the mutation audit built at low priority on three cores |
| MA | f0e41ca | each of 17 planted changes applied by `patch` to its own copy of the crate's tracked files, then `cargo test --release --lib` of the test written for it; a first pass on dddd5ca gave the same result |
| C6 | 771f07a | `egwave characterise --jobs 8` of all eight cells on the settled index, which adds ebufn_4's release points and the receiver capacitance of every point; it reused the unchanged jobs of nand3_1, nand2_1, buf_1 and parts of a221oi_2 and fa_2, and three helpers' crate builds shared the machine |
| ALL3 | d841b7d | `tests/run_all --all` in a fresh clone with `EGWAVE_JOBS=8` and nothing else running; its planted fault on the sidecar writer no longer applied to the new writer (the fault check failed), and its faults were run again with the patch planted anew (commit 59d61df) by `signoff run signoff/egwave.toml --only faults` on the same clone |
| U9 | d841b7d | `cargo test --release --test receiver -- --nocapture --test-threads=2` on the products of run ALL3 |
| DS0 | 5d0b015 | `tests/run_all --all` in a fresh clone with `EGWAVE_JOBS=8` on 2026-12-21, whose products were copied into a working tree, with a run record added, to develop the datasheets |
| CI30 | 7764d73 | `.ci/run` in a fresh clone on all 8 cores with an empty HOME, CI's sample, with the datasheets after sign-off |
| ALL4 | ba3dfff | `tests/run_all --all` in a fresh clone with `EGWAVE_JOBS=8`, run record `tt_025C_1v80-20261221T214136Z`, then `egwave datasheet` once more under `/usr/bin/time` |
| PC1 | 2fd1f17, aa1a37d | `tests/run_all --all` in a fresh clone with `EGWAVE_JOBS=8`, run record `tt_025C_1v80-20261221T224030Z`, while the crate builds of two other working trees and a trial of `egwave other-load` on run ALL4's results shared the machine; a test of the SDF failed it after the playback, and the steps after characterisation (`egwave other-load`, `designs`, `playback`, `cargo test`, `signoff run signoff/egwave.toml`, `egwave datasheet`) were run again in the same clone at aa1a37d; then `cargo test --release --test receiver --test three_state -- --nocapture` on its products |
| MB | 7acb61f | each of the five planted changes of section 16.4 applied to its own copy of the crate, then `cargo test --release --lib` |
| MV | 31350f9 | the same five planted changes applied by `sed`, one at a time, to one copy of the tracked files of 31350f9, then `cargo test --release --lib --jobs 3` after each, beside run CI33 |
| CI33 | 31350f9 | `.ci/run` in a fresh clone on all 8 cores with an empty HOME, CI's sample, beside run MV |
| SV1 | 67a96e3 | `tests/run_all` in a fresh clone with `EGWAVE_JOBS=8`, CI's sample, run record `tt_025C_1v80-20261222T001100Z`, while a helper's crate builds shared the machine; its `egwave solve --check tests/cases/solver/unseen.toml` made the solver figures; then, in the same clone at 22bdced, `egwave solve --check` again (its ngspice jobs from the cache, the same figures), `cargo test --release --test datasheet --test solver` and `egwave datasheet` |
| ALL5 | 19527cc | `tests/run_all --all` in a fresh clone with `EGWAVE_JOBS=8`, run record `tt_025C_1v80-20261222T011744Z`, with nothing else running; then `cargo test --release --test paths -- --nocapture` on its products |
| SF1 | e04f230 | the planted fault `solver_without_pin_capacitance` applied to the working tree, then `egwave solve --check` of the 40 unseen cases on run PC1's products, before run SV1 |
| PF1 | 40c3396, efb720b | `tests/run_all --all` in a fresh clone at 40c3396 with `EGWAVE_JOBS=8`, run record `tt_025C_1v80-20261222T185257Z`; then, on its products, the cases of `all.toml` with buf_fanout's (efb720b) by `egwave paths --least 12`, which failed on buf_fanout's two falling cases, and `cargo test --release --test receiver -- a_buf_1_sees` |
| ALL6 | 0e63cdb, 508d74d, 4199fde | `tests/run_all --all` in a fresh clone at 0e63cdb with `EGWAVE_JOBS=8`, run record `tt_025C_1v80-20261222T202351Z`, with nothing else running; then `egwave write --sample-cells` and `cargo test --release --test receiver --test paths -- --nocapture` on its products, and, after the pull of 508d74d, which changed `signoff/pending` alone, `signoff run signoff/egwave.toml`, `egwave histograms` and `egwave datasheet` again in the same clone, and `egwave datasheet` once more after the pull of 4199fde |

## 1. Extraction

Magic extracts the eight cells one after another in 3.8 s (run E). The capacitance-only netlists hold the same devices, ports and total capacitance as the ones that `signoff extract` writes. Table 3 gives the total capacitance of each netlist, summed over its capacitors (capacitance only from run E, with resistance from run RC).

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

Table 4 gives the time of each step for clkinv_8 and nand3_1. The floor of a run is its points' own time divided by the workers, plus one model load. A job's model load is taken as its cell's session load.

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

Table 5 gives the search of all eight cells. ebufn_4 is left out before its search, because its three-state arcs are not enumerated yet, so seven cells search.

| Workers | Before (b46e226) | After (c13ae60) |
|---|---|---|
| 8 | 204.6 s (SB8) | 95.4 s (SA8) |
| 2 | 218.1 s (SB2) | 120.2 s (SA2) |

In both runs a221oi_2 and fa_2 take most of the time, with 21 and 18 side states. Before c13ae60 their probe jobs took 142 s and 183 s (SB8). The fastest-slew probes are now held for the delay and the slower edge that the slowest-slew probe measured at the same load, not for twelve default_max_transition, which cut fa_2's search to 84 s (SA8). Every max_capacitance of SA8 and SA2 equals that of SB8 to the four printed digits.

Table 6 gives the remaining figures.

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

Signoff's reference check compares every delay and slew of the written tables with the kit's shipped tables of the same corner. Table 7 gives the median error of each cell under both extractions.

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

Table 8 gives signoff's checks on the library of run P8, on the nine-point grid (run SO8), and on the library of run CI8, on the settled index of section 7 with the arcs of Table 13 left out.

| Check | Nine-point grid (SO8) | Settled index (CI8) |
|---|---|---|
| lock | pass, 3 of 3 items | pass |
| liberty | pass, 28 of 28 items | pass, 28 of 28 items; the arcs left out are noted |
| logic | pass, 9 of 9 items | pass, 9 of 9 items |
| reference | pass, library median 5.20% over 8640 entries, bound 10%; ebufn_4 is furthest at 17.4% | pass, library median 5.47% over 10,896 entries; ebufn_4 is furthest at 17.4%; clkinv_8, which has no timing group left, is not compared |
| arcs | open, 223 of 236 items pass; the 13 that fail are ebufn_4's and stand under a pending row whose reason starts with `tool:` | open, 191 of 204 items pass; the 13 that fail are ebufn_4's, under the same row |

signoff's arcs check applies a three-state table's index as the deck's external load, but the index is the total net capacitance and holds Z's own 8.22 fF. Its ngspice runs therefore carry 8.22 fF more than the table means. For A to Z falling at 10 ps and an index of 10.64 fF, the table and our run at 2.42 fF give 132.1 ps, and signoff's run gives 152.9 ps (runs SO8 and CI8). The disable arcs are not simulated by signoff at all.

Table 9 gives the worst item of each of the other cells in signoff's arcs check, at a grid point and between grid points. A side-state arc is compared with the range of its states in signoff's runs, and the figure is the distance outside that range.

| Cell | Worst grid point (SO8) | Worst between grid points (SO8) | Worst grid point (CI8) | Worst between grid points (CI8) |
|---|---|---|---|---|
| a221oi_2 | 0.12% (B2 to Y delay, fall) | 1.33% (C1 to Y slew, fall) | 0.14% (B2 to Y delay, fall) | 1.58% (A1 to Y slew, rise) |
| buf_1 | 0.62% (slew, rise) | 0.65% (delay, fall) | 0.61% (slew, rise) | 0.66% (delay, fall) |
| clkinv_8 | 0.39% (slew, rise) | 0.35% (delay, rise) | left out | left out |
| fa_2 | 2.70% (CIN to SUM negative-unate delay, rise) | 1.74% (A to SUM negative-unate delay, rise) | 2.70% (the same) | 1.73% (A to SUM negative-unate delay, rise) |
| mux2i_1 | 2.70% (S to Y negative-unate delay, rise) | 2.64% (S to Y negative-unate delay, fall) | 4.45% (S to Y negative-unate delay, rise, at 122.5 ps and 1.70 fF: 154.6 ps against 161.8 ps) | 2.26% (S to Y negative-unate delay, rise) |
| nand2_1 | 0.61% (slew, rise) | 0.44% (slew, rise) | 0.32% (B to Y slew, rise) | 2.04% (B to Y delay, fall) |
| nand3_1 | 0.52% (A to Y delay, rise) | 2.66% (C to Y delay, fall) | 0.45% (A to Y slew, fall) | 0.76% (B to Y delay, fall) |

Where the indices of the two libraries differ, signoff's points differ too. On the settled index mux2i_1's S to Y negative-unate rise comes to 4.45% at a grid point, inside the 5% bound but further out than any other grid point; the point lies on a load that refinement added (1.70 fF).

In run SO8, the two worst grid points belong to the negative-unate halves of the split arcs, and both are edges of the second window of the transient (the related pin falling). fa_2's point gives 996.5 ps in the table and 968.8 ps to 970.3 ps in signoff's runs. Rerunning that point from its own deck with a 1 ps step gave 996.6 ps, and with a 15 ns hold 996.5 ps (run X), so neither the step nor the settling of the first edge explains it. Run P11, with each edge from its own DC start, left it at 2.90% (section 12.1), and the cause is not found.

### 6.2 Three-state checks of our own

Table 10 gives the checks that stand in for signoff's ebufn_4 items (run U3). Each is run with the flow's own decks and measurement.

| Check | Result |
|---|---|
| Tables at (index less Z's capacitance) against ngspice, A to Z and TE_B enable, both edges, at the grid entry (10 ps, 10.64 fF) and between entries (93.97 ps, 16.73 fF) | every delay and slew within 5% or 2 ps; the worst is the TE_B enable rise slew, 76.91 ps against 76.39 ps (0.7%) |
| OpenSTA `report_dcalc` of A to Z at 10 ps into a 3 fF port load, against ngspice at 3 fF external | rise 97.06 ps against 97.12 ps, fall 133.75 ps against 133.88 ps |
| Disable delay at 100 ps from the flow's deck against a second deck that holds Z with a bare source | A low: 76.343 ps against 76.339 ps; A high: 28.140 ps against 28.167 ps |

OpenSTA reports the total net capacitance of that net as 11.214 fF, the 3 fF port load plus Z's own capacitance, so the R3 case of the design review is met by the index. Z's capacitance with the driver off is 8.216 fF by charge (run U3); the kit's Liberty gives 5.204 fF.

### 6.3 Screening

Screening kept every side state of every arc in run P8: all 21 of a221oi_2's, 18 of fa_2's and 4 of mux2i_1's. Each of the ten positions (five points, two output edges) counts on its own. Every state was the slowest at one position at least, or within 2% of the slowest; a221oi_2's falling delays at the heaviest load, for example, lie within 2% of each other in every state. No state is dropped, so screening saves no point on these cells. A cover of the screening positions replaced this rule, and it keeps 630 of a221oi_2's 1,890 grid points (section 12.2).

### 6.4 Run time

Table 11 gives the time of the eight-cell run.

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
| Characterisation of eight cells on the settled index, 2 workers | 2731.8 s wall (sessions 325.2 s), 4681.4 s process time, model loads 3%, floor 2290.6 s, wall/floor 1.19 | CI8 |
| ngspice time of the largest jobs on the settled index, 2 workers | fa_2 one job of 1,890 points in 2235.2 s (1.18 s a point), a221oi_2 one job of 1,785 points in 1358.0 s (0.76 s a point) | CI8 |
| Characterisation of eight cells on the settled index, 8 workers | 774.9 s wall (sessions 204.1 s), 3105.4 s process time, model loads 5%, floor 378.3 s, wall/floor 2.05; a221oi_2's two jobs, of 1,060 and 725 points, ran last (546.3 s and 379.6 s) | P9 |
| `.ci/run`, 2 cores, eight cells on the settled index | 54 min 42 s: two release builds of 4 min 7 s and 3 min 56 s, characterisation 45 min 32 s; 182 tests; SIGNOFF OPEN with arcs open only under the `tool:` row | CI8 |
| `.ci/run`, 2 cores, eight cells on the index of run R1, while run R2 used the other six cores | 63 min 36 s; characterisation 3226.5 s; stopped by the test of the settled index before sign-off | CI7 |
| `.ci/run`, 2 cores, eight cells on the settled index | 59 min 57 s: release build 4 min 56 s, characterisation 3000.9 s (sessions 372.1 s, fa_2's one job 2447.8 s); 183 tests; SIGNOFF OPEN as in run CI8 | CI9 |
| Characterisation of CI's sample of six cells, 2 workers | 272.1 s wall (sessions 55.9 s), 530.0 s process time, model loads 20% | CI10 |
| `.ci/run`, 2 cores, CI's sample of six cells | 13 min 28 s; 185 tests; SIGNOFF OPEN: lock, liberty (22 of 22), logic (6 of 6) and reference (median 7.73% over 5,892 entries) pass, arcs 87 of 100 with the 13 fails ebufn_4's under the `tool:` row | CI10 |
| `.ci/run`, 2 cores, CI's sample with the Verilog views, the test designs and one planted fault | 21 min 2 s; characterisation 313.1 s; 219 tests; SIGNOFF OPEN: liberty 28 of 28 and logic 12 of 12 with the specify and Verilog items, faults 1 of 1 in 174 s, arcs as in run CI10 | CI12 |
| `.ci/run`, 2 cores, the same with two planted faults, while run CI14 used the other six cores | 24 min 54 s; characterisation 372 s; 229 tests; SIGNOFF OPEN as in run CI12, faults 2 of 2 in 300 s | CI13 |
| `.ci/run`, 6 cores, the same, beside run CI13 | 12 min 16 s; characterisation 188 s; 229 tests; SIGNOFF OPEN as in run CI13, faults 2 of 2 in 128 s | CI14 |
| `.ci/run`, 2 cores, the same after a refactor that leaves the written views unchanged, while run ALL1 used the other six cores | 24 min 24 s; characterisation 378 s; 229 tests; SIGNOFF OPEN as in run CI13, faults 2 of 2 in 282 s | CI15 |
| `tests/run_all --all`, 6 cores, all eight cells with addsel4, path_sample and path_all | 26 min 19 s; characterisation 1020 s; 229 tests; SIGNOFF OPEN: liberty 36 of 36, logic 18 of 18, reference and faults (2 of 2) pass, arcs 191 of 204 with the 13 fails ebufn_4's under the `tool:` row | ALL1 |

On the nine-point grid CI stayed well within its 60 minutes on two cores (CI6, on a faster boot). On the settled index, which holds 6,066 grid points against 4,455, and on the slower boot of runs C0 onwards, a CI run of all eight cells takes 54 min 42 s and 59 min 57 s (runs CI8 and CI9), at the edge of the limit; fa_2's one job alone runs 2235.2 s and 2447.8 s of it. CI therefore characterises a fixed sample of six cells, clkinv_8, nand3_1, nand2_1, buf_1, mux2i_1 and ebufn_4, and signs it off with `signoff/egwave_ci.toml` (run CI10); `tests/run_all --all` runs all eight cells and `signoff/egwave.toml`, as runs CI8 and CI9 did. With the Verilog views, the test designs and two planted faults, each of which rebuilds the crate in a copy of the project, CI's sample takes 24 min 54 s on two cores (run CI13).

## 7. Refinement

`egwave refine` simulates the midpoint of every interval of every table at every side state that the cover keeps, and compares the slowest state's figures there with bilinear interpolation of the grid. The limits are the specification's: 2.5% or 1 ps in delay and slew, and 5 mV or 5% of the excursion beyond the rail in the start, lowest and highest voltage. The outputs of a cell share its slew index, and each has its own load index. An axis grows to at most 17 points and a cell to at most 2,000 points over its kept states (`config/grid.toml`). A three_state_disable table has slew as its one variable, so its slew midpoints are checked at its one load. A step writes the index that the misses ask for to `config/index/tt_025C_1v80.toml`, and a step that asks for no point and moves no index settles the cell.

The present index was refined on the measurement of section 11 (each output edge from its own DC start, slew as the largest of any kept state), starting from the index that runs R1 and R2 had settled on the older measurement under a cap of 13 points an axis. Runs R1 and R2 are superseded and keep their lines in Table 2.

### 7.1 Steps

Table 12 gives each step. A miss is given as the table value by interpolation against ngspice at the midpoint.

| Run | Cells | Midpoints | Tables that miss, worst midpoint | Index points added | Wall time, 8 workers |
|---|---|---|---|---|---|
| R3 | all eight, on run C3 | 12,709 | clkinv_8: A lowest voltage rising at 50.23 ps, 0.5 fF, -101.71 mV against -93.56 mV (limit 5 mV); highest voltage falling at 93.97 ps, 0.5 fF, 1893.20 mV against 1886.79 mV; slew fall at 1.325 ns, 1147 fF, 1065.00 ps against 1036.74 ps (limit 25.92 ps); slew rise at 1.5 ns, 1147 fF, 1092.96 ps against 1065.45 ps (limit 26.64 ps) | clkinv_8: 3 slew, 4 load | 1,522 s, with crate builds beside it |
| | | | nand2_1: A fall delay at 0.329 ns, 12.6 fF, 183.66 ps against 188.71 ps (limit 4.72 ps) | nand2_1: 1 slew, 1 load | |
| | | | a221oi_2: C1 fall delay at 0.615 ns, 0.5 fF, 37.85 ps against 39.20 ps (limit 1.00 ps) | a221oi_2: 2 slew, 8 load | |
| | | | ebufn_4: none; Z's index moved by +0.305 fF onto its own 8.521 fF | ebufn_4: none | |
| R4 | clkinv_8, nand2_1, a221oi_2 and ebufn_4, on run C4 | 6,342 | a221oi_2: B2 highest voltage falling at 14.35 ps, 34.7 fF, 1827.66 mV against 1820.89 mV (limit 5 mV) | a221oi_2: 1 slew | 276 s, with a low-priority crate build on three cores |
| R5 | a221oi_2, on run C5 | 4,228 | none | none | 197 s |

Run R3 found no miss in nand3_1, buf_1, mux2i_1, fa_2 or ebufn_4, so they settled in it. The lowest voltage of nand3_1's rising output and the fall slew of fa_2's B to SUM negative-unate arc, which missed in run R2, lie within their limits on the new measurement. clkinv_8 and a221oi_2 reached 17 load points in run R3. In run R3 some of the intervals where clkinv_8's lowest rising voltage missed could not take a load point at that cap, and in run R4 every clkinv_8 table passed, so no table is held back by a cap. No cell reached 2,000 points.

### 7.2 The settled index

Every cell is settled and no table is left out, so every arc is in the Liberty and every waveform set in the sidecar. Table 13 gives the settled index of each cell (run R5 for a221oi_2, R4 for clkinv_8, nand2_1 and ebufn_4, R3 for the others).

| Cell | Slew points | Load points | Kept side states on the full grid | Grid points | Settled in |
|---|---|---|---|---|---|
| clkinv_8 | 16 | 17 | 1 | 272 | R4 |
| nand3_1 | 13 | 13 | 3 | 507 | R3 |
| nand2_1 | 14 | 14 | 2 | 392 | R4 |
| buf_1 | 9 | 9 | 1 | 81 | R3 |
| a221oi_2 | 13 | 17 | 7 | 1,547 | R5 |
| mux2i_1 | 11 | 13 | 6 | 858 | R3 |
| fa_2 | 11 | 12 (COUT), 9 (SUM) | 18 | 1,980 | R3 |
| ebufn_4 | 9 | 9 | 3 | 243 | R4 |

The grids hold 5,880 points over the kept states. ebufn_4's Z index is its own capacitance with the driver off (8.521 fF in run C3) plus the external loads from 0.5 fF, so its first external load is the first grid load again (design review, case D4).

### 7.3 Run time

Each step ran on the results of a characterisation on the index before it, all on 8 workers: run C3 of all eight cells with a cleared `build/runs/` (557.7 s wall, 3,189.4 s of ngspice process time, with crate builds beside it), run C4 of the four cells that run R3 refined (268.7 s, 881.6 s) and run C5 of a221oi_2 (302.9 s, 801.8 s). None of them reused a job. The steps' wall times are in Table 12.

The refinement steps run once, when a cell or corner is added, and CI does not run them. CI checks that every cell of the characterise list has a settled entry, that the results of its run lie on exactly the committed index, and that the committed file reads back to the text that `egwave refine` wrote (tests/refined_index.rs). A row of `signoff/pending` that names a left-out table fails the run once the committed index no longer leaves that table out.

## 8. Verilog models and test designs

From commit 6d37c10 on, every run writes a Verilog model of each cell beside the Liberty, and `egwave designs` takes three test designs through the written views: the RTL adder `addsel4`, which Yosys maps, and the structural chains `path_sample` (the six cells of CI's sample) and `path_all` (all eight) with their RC nets. The figures below are those of the eight-cell library of run P9, written again and taken through the designs at commit 128e4e1.

### 8.1 Sign-off with the Verilog views

Table 14 gives signoff's checks that read the Verilog models (run SO10). The liberty check adds one specify item a cell, which holds each path delay within the range of its Liberty tables, and the logic check adds one item an output for the Verilog view.

| Check | Result (SO10) |
|---|---|
| lock | pass |
| liberty | pass, 36 of 36 items, of which 8 are specify items; the arcs left out of the Liberty are noted, and their Verilog models hold no path for them |
| logic | pass, 18 of 18 items, 9 from the Liberty function and 9 from the Verilog models |
| faults | pass, 2 of 2: with the two-input gates left out of the Liberty, abc stops on an assertion and `egwave designs` says that the library has no two-input gate; with `abc -liberty` left out of the script, it finds cells that are not in the library |

Each specify delay is taken at the middle of the slew index and at four times the cell's largest input capacitance. nand3_1's A to Y paths come to 160.4 ps and 147.3 ps (rise and fall). mux2i_1's S has arcs of both senses to Y, so its model holds two edge-sensitive paths: S rising gives 442.5 ps (Y rising, positive unate) and 175.0 ps (Y falling, negative unate), and S falling gives 427.8 ps and 244.1 ps.

### 8.2 Test designs

Table 15 gives what each design came to (run W2). OpenSTA read every Liberty, netlist, SPEF and SDF with no warning, found the parasitics of every RC net's driver, and `report_annotated_delay` found every arc of the Liberty annotated.

| Design | Instances | Cells | IOPATH entries | INTERCONNECT entries | Arcs annotated by OpenSTA | Inputs whose arcs are left out |
|---|---|---|---|---|---|---|
| addsel4 | 42 | 11 clkinv_8, 21 nand2_1, 10 nand3_1 (307.80 um2) | 51 | 88 | 139 of 139 | 32 (every clkinv_8 A and nand2_1 A) |
| path_sample | 8 | the six cells of CI's sample, nand3_1 twice | 15 | 18 | 34 of 34 | 2 (u4/A, u7/A) |
| path_all | 10 | all eight | 27 | 28 | 56 of 56 | 3 (u4/A, u7/A, u8/C1) |

abc maps the adder onto clkinv_8, nand2_1 and nand3_1 only, and leans on arcs that the Liberty leaves out after run R2: clkinv_8 has no arc, and nand2_1 none from A. OpenSTA therefore leaves 32 of the adder's 83 instance inputs untimed and gives a slew of zero to the 11 nets that clkinv_8 drives. The SDF does the same, so the IOPATH delays of the cells that these nets feed are looked up at zero input slew, below the first slew point of 10 ps. The report `build/reports/designs.txt` names these inputs and nets. These are the figures of run W2, before the index of section 7; with it no input is untimed (section 13.1).

### 8.3 One-point comparisons

Table 16 compares SDF values of path_sample with a second calculation (run U6). The IOPATH values are compared with OpenSTA's own `report_dcalc` on the same Liberty with no SDF, the RC nets given as lumped wire loads (`set_load` on each net) and 100 ps at the input ports. u2 is driven by u1 through net n1, so its input slew is u1's output slew. u5 is ebufn_4, whose load holds Z's own capacitance, and its TE_B is driven by u10, whose rise and fall slews differ. The INTERCONNECT values are compared with a hand calculation, the Elmore delay of net n5 written out term by term in the test from the values of `path_sample.rc` and the Liberty's pin capacitances, and with OpenSTA's own wire delays from the written SPEF.

| Value | SDF | Second calculation |
|---|---|---|
| u2 (nand3_1) A to Y, rise | 64.951 ps | 64.951 ps (OpenSTA) |
| u2 A to Y, fall | 75.048 ps | 75.048 ps (OpenSTA) |
| u5 (ebufn_4) A to Z, rise | 268.374 ps | 268.374 ps (OpenSTA) |
| u5 A to Z, fall | 222.382 ps | 222.382 ps (OpenSTA) |
| u5 TE_B to Z, Z to 1 | 245.730 ps | 245.730 ps (OpenSTA) |
| u5 TE_B to Z, Z to 0 | 198.453 ps | 198.453 ps (OpenSTA) |
| u5 TE_B to Z, 0 to Z | 79.681 ps | 79.681 ps (OpenSTA) |
| u5 TE_B to Z, 1 to Z | 26.064 ps | 26.064 ps (OpenSTA) |
| INTERCONNECT u5/Z to u7/A | 14.089 ps | 14.089 ps (hand calculation) |
| INTERCONNECT u5/Z to u6/A | 4.510 ps | 4.510 ps (hand calculation), 4.510 ps (OpenSTA from the SPEF) |
| INTERCONNECT u1/X to u2/A | 1.289 ps | 1.287 ps (OpenSTA from the SPEF) |
| INTERCONNECT u3/Y to u4/B | 3.202 ps | 3.206 ps (OpenSTA from the SPEF) |
| wire capacitance of n5 | 16 fF in `path_sample.rc` | 0.016000 pF (OpenSTA `report_net` from the SPEF) |

The OpenSTA wire delays are those of its default delay calculator on the written SPEF, along the path from in_a to out_m. They take each load pin's capacitance for the edge, where the SDF takes the mean of both edges, so they differ by up to 0.15%. The test bound is 0.1% for the IOPATH values and the hand calculation and 1% for OpenSTA's wire delays, so a factor of 2, a swapped edge, a swapped branch, a lost pin capacitance or a wrong SPEF unit fails it. With SPEF, OpenSTA reduces each RC net to an effective capacitance, so its own delays there differ from the SDF's lumped ones. The SDF is read with its own values, and the comparison is therefore made with lumped loads.

signoff's specify check holds each path delay inside the range of the tables of its pin pair, so a swapped rise and fall would pass it. Table 17 therefore plays the Verilog models of nand3_1, mux2i_1 and ebufn_4 in Icarus with `-gspecify` and compares each output change with OpenSTA's `report_dcalc` of the same arc at the specify slew and load (run U6). Icarus runs at the models' 1 ps precision, so the bound is 1 ps, and the edges of each arc differ by more than 10 ps.

| Arc | Icarus | OpenSTA |
|---|---|---|
| nand3_1 A to Y, fall | 147 ps | 147.264 ps |
| nand3_1 A to Y, rise | 160 ps | 160.413 ps |
| mux2i_1 S rising, Y falling (negative unate) | 175 ps | 175.006 ps |
| mux2i_1 S falling, Y rising (negative unate) | 428 ps | 427.838 ps |
| mux2i_1 S rising, Y rising (positive unate) | 443 ps | 442.451 ps |
| mux2i_1 S falling, Y falling (positive unate) | 244 ps | 244.123 ps |
| ebufn_4 TE_B falling, Z to 0 | 189 ps | 189.248 ps |
| ebufn_4 TE_B rising, 0 to Z | 81 ps | 81.091 ps |
| ebufn_4 TE_B falling, Z to 1 | 207 ps | 206.833 ps |
| ebufn_4 TE_B rising, 1 to Z | 25 ps | 25.412 ps |
| ebufn_4 A to Z, fall | 235 ps | 235.141 ps |
| ebufn_4 A to Z, rise | 245 ps | 245.176 ps |

## 9. Waveform sidecar

The sidecar `build/lib/tt_025C_1v80/egwave_tt_025C_1v80.ecsm.lib` is written from the waveform files that the grid runs already keep, with no new simulation. Run S1 wrote it for the eight cells of run P9 in 2.0 s of wall time, together with the Liberty and the Verilog models. It holds 5,315 waveforms in 45 waveform sets of 23 timing groups. The 24th timing group, ebufn_4's three_state_disable group, has none. OpenSTA and Yosys read it with no warning (run U7).

### 9.1 Size

The sidecar is 5,593,280 bytes, and the Liberty of the same run 244,243 bytes, so the sidecar is 22.90 times the Liberty. The sidecar holds the Liberty's own header, pins and tables, so its waveforms alone are about 22 times the Liberty. The ECSM files of the seed document were 8.4 times their NLDM Liberty. Three things make ours larger:

- The refined index has up to 13 points on each axis, so a set holds up to 169 waveforms where a nine-point grid holds 81.
- Each waveform has 16 points with 10 attributes.
- Each point's voltage and time are printed to 0.1 µV and 0.01 fs, so that times stay strictly increasing after printing.

Every waveform of run S1 has exactly 16 points: the start, the 13 fraction points, the extreme beyond the start voltage (the bump or the dip) and the final point. The final point stands for the extreme on the far side too. No recorded output passes its final voltage after the settle time by more than 0.296 mV (fa_2 CIN to COUT rising, at 10 ps and 0.5 fF), which is less than the 1 mV within which such an extreme is taken as the final point.

### 9.2 Excursions beyond the rails

Table 18 gives, per cell and output edge, the largest excursion above VDD and below ground in the sidecar (run S1), with the arc, slew and load where each stands. A falling output rises above VDD before it falls, and a rising output dips below ground before it rises. Both are largest at the lightest load, and at the fastest slew except on fa_2 (18.7 ps and 122.5 ps) and on ebufn_4's falling output (18.7 ps). No output passes its final rail after the transition, so the other two columns are empty: their largest excursion is the start or the final voltage, within 0.05 mV of its rail.

| Cell | Edge | Waveforms | Above VDD | at | Below ground | at |
|---|---|---|---|---|---|---|
| nand3_1 | rise | 338 | 0.0 mV | none | +0.48, +2.62 | 177.2 mV | B to Y, 10.0 ps, 0.50 fF |
| nand3_1 | fall | 507 | 274.4 mV | B to Y, 10.0 ps, 0.50 fF | +0.48, +2.62 | 0.0 mV | none |
| nand2_1 | rise | 169 | 0.0 mV | none | -0.91, +2.79 | 144.0 mV | B to Y, 10.0 ps, 0.50 fF |
| nand2_1 | fall | 169 | 306.8 mV | B to Y, 10.0 ps, 0.50 fF | -0.91, +2.79 | 0.0 mV | none |
| buf_1 | rise | 81 | 0.0 mV | none | +0.26, +1.24 | 197.2 mV | A to X, 10.0 ps, 0.50 fF |
| buf_1 | fall | 81 | 175.7 mV | A to X, 10.0 ps, 0.50 fF | +0.26, +1.24 | 0.0 mV | none |
| a221oi_2 | rise | 360 | 0.0 mV | none | +1.41, +0.60 | 170.9 mV | B1 to Y, 10.0 ps, 0.50 fF |
| a221oi_2 | fall | 360 | 150.8 mV | B2 to Y, 10.0 ps, 0.50 fF | +1.41, +0.60 | 0.0 mV | none |
| mux2i_1 | rise | 572 | 0.0 mV | none | +0.31, +1.37 | 199.6 mV | A1 to Y, 10.0 ps, 0.50 fF |
| mux2i_1 | fall | 572 | 218.5 mV | A1 to Y, 10.0 ps, 0.50 fF | +0.31, +1.37 | 0.0 mV | none |
| fa_2 | rise | 891 | 0.0 mV | none | no case | 34.5 mV | CIN to COUT, 122.5 ps, 0.50 fF |
| fa_2 | fall | 891 | 40.0 mV | A to SUM, 18.7 ps, 0.50 fF | no case | 0.0 mV | none |
| ebufn_4 | rise | 162 | 0.0 mV | none | -0.50, +2.42 | 132.7 mV | A to Z, 10.0 ps, 8.72 fF |
| ebufn_4 | fall | 162 | 147.9 mV | A to Z, 18.7 ps, 8.72 fF | -0.50, +2.42 | 0.0 mV | none |

These are the figures of run S1, before the index of section 7, which brings every left-out arc and waveform set back (section 13.3). The loads are the tables' index, so ebufn_4's lightest load of 8.72 fF holds Z's own 8.22 fF. The nand3_1 rising set of arc A is left out of the sidecar, because its lowest-voltage table missed a midpoint in run R2. nand2_1's A, a221oi_2's C1 and fa_2's B to SUM arcs are out of the Liberty and so out of the sidecar. clkinv_8 has no waveform in the sidecar, because its only arc is out of the Liberty after its slew tables missed. Its recorded waveform at the first grid point (10 ps, 0.5 fF) behaves as follows (run U7):

- Before it falls, it rises to 2.2233 V, 423.3 mV above VDD, 4.43 ps after the input's threshold crossing.
- On the other edge, it dips to -358.9 mV, 4.85 ps after the crossing, before it rises.

The plan's trial recorded 417 mV and 352 mV at 10 ps into 1 fF.

### 9.3 Points against ngspice

Run U7 compares the points of clkinv_8's grid point at 10 ps and 0.5 fF with the waveform they come from, and with a second ngspice run of the same stimulus. The second run has one `.meas tran ... when v(y)=LEVEL fall=1` line for each point of the falling edge, and `rise=1 td=...` from the start of the second input ramp for the rising edge. The results:

- The start voltage lies within 1 mV of the first sample.
- The beyond-start extremes equal the waveform's own over the window. The far-side extremes are the waveform's final value, within 1 mV, after the settle time, and stand at it.
- All 26 crossing times lie within 0.5 fs of `.meas`, against a bound of 0.1 ps. That is the precision of `.meas`'s printed values.
- The input's threshold crossings, from which the times count, lie within 0.5 fs too.
- The 50% points stand 16.80 ps (fall) and 15.37 ps (rise) after the input's crossing, 1.43 ps apart, so a swapped edge fails the test.

The same run reads the written sidecar with OpenSTA (`read_liberty`) and Yosys (`read_liberty -lib`) with no warning or error. Every cell of the Liberty is in the sidecar. All 24 timing groups read back with their sets. Each group has two sets, except the three_state_disable group, which has none, and nand3_1's A to Y, which has only its falling set. Stripped of its comment, defines and waveform sets, the sidecar's 1,970 lines after the library name equal the Liberty's.

### 9.4 CI

CI writes the sidecar of its six cells and runs the same tests. Run CI18, on all 8 cores, was green in 10 min 1 s, and run CI19, on two cores, in 23 min 5 s, with 251 tests passed. Both ended SIGNOFF OPEN, as before: lock, liberty (28/28), logic (12/12), reference and faults (2/2) pass, and the arcs check's 13 fails are all ebufn_4's, under the `tool:` row. CI's sidecar of six cells is 22.56 times its Liberty (run CI18).

## 10. Sidecar playback

`egwave playback` plays each arc and output edge of the sidecar in ngspice beside the extracted cell, at three points that the grid never ran (egwave-datasheet method, section 9). Runs PB8 and PB2 played the sidecar of run S1, all eight cells, built from the same commit. They ran 23 jobs, one an arc with waveforms: 126 transistor points at the side states that ran the full grid, and 69 model checks. They compared 135 edges, 5 figures each, in 675 rows of `build/reports/playback.csv`. clkinv_8 has no waveform in the sidecar (section 9.2), and ebufn_4's three_state_disable arc has none by design.

### 10.1 Errors

Every arc passed. Table 19 gives each cell's worst error (runs PB8 and PB2 gave the same summary), as a share of the transistor's value for delay and slew and in millivolts for the voltages. The bounds are 5% or 2 ps for delay and slew, and 10 mV or 10% of the excursion beyond the rail for start, lowest and highest voltage.

| Cell | Worst delay error | Worst slew error | Worst voltage error |
|---|---|---|---|
| nand3_1 | 0.16% (C falling, last interval) | 1.22% (A falling, inner) | 1.12 mV (highest, B falling, first) |
| nand2_1 | 0.99% (B falling, inner) | 1.40% (B rising, inner) | 2.59 mV (lowest, B rising, first) |
| buf_1 | 0.58% (A falling, inner) | 0.55% (A falling, inner) | 1.66 mV (highest, A falling, inner) |
| a221oi_2 | 1.61% (B1 falling, inner) | 1.26% (A1 falling, inner) | 1.81 mV (highest, A2 falling, first) |
| mux2i_1 | 1.45% (A0 falling, inner) | 1.09% (A1 rising, inner) | 1.85 mV (lowest, A1 rising, inner) |
| fa_2 | 0.68% (CIN to COUT falling, last) | 0.59% (B to COUT falling, last) | 0.34 mV (highest, A to SUM falling, last) |
| ebufn_4 | 0.66% (A falling, last) | 0.77% (TE_B enable rising, last) | 2.03 mV (lowest, A rising, inner) |

The worst delay error is 1.78 ps against a bound of 5.52 ps (a221oi_2 B1 to Y falling at 154.5 ps and 10.75 fF: 108.71 ps played, 110.49 ps from the transistors). The worst voltage error is 2.59 mV against 12.52 mV (nand2_1 B to Y rising at 12.6 ps and 0.68 fF: lowest -127.76 mV played, -125.17 mV from the transistors). ebufn_4's TE_B enable, whose falling waveforms have their 2% point in a dip before the edge at the fastest slews (review table, case S4), passes at all three points, the first at 12.6 ps.

### 10.2 Time

Run PB8 took 39 s of wall time on all 8 cores, and run PB2 105 s under `taskset -c 0,1` with two workers. A job loads the models once and runs every transistor point of its arc; its model checks need no transient of their own. In CI, run CI20 played the 11 arcs of its six cells in 44 s on two cores, and the whole `.ci/run` took 26 min 4 s under `taskset -c 0,1`, within the 60 minutes on two cores. Its faults check, with the playback's fault as the third, took 478 s.

### 10.3 One-point comparisons

Run U8 compares the playback with a hand calculation and with the flow:

- A straight ramp in each window: a fall played after the input rises, and a rise played after it falls. Each starts 30 ps after the start of its input ramp of 100 ps and takes 250 ps. Both measure 105.000 ps of delay and 150.000 ps of 20% to 80% slew, as the hand calculation gives (30 + 125 - 50 ps, and 0.6 of 250 ps), within the bound of 0.1 ps. The input ramp of the test's deck is checked to be circuit.sp's.
- The transistor side at nand3_1's grid point B to Y, 50.23 ps and 6.197 fF, against the flow's own measure of that point:
  - rising: delay 107.363 ps against 107.358 ps, slew 101.230 ps against 101.260 ps;
  - falling: delay 101.228 ps against 101.255 ps, slew 93.742 ps against 93.755 ps.
  - All four lie within 0.03%, against a bound of 0.5%. The playback point takes the longest hold of the grid points around it (1.061 ns against the grid point's 0.868 ns), so it is not the same transient. The played sources' breakpoints also add time points to the transistor's transient.
- A nand3_1 sidecar with the first `start_voltage` of arc B deleted, and with the points of arc C's falling waveforms after their start moved 10% later:
  - arc B fails with "start_voltage is missing";
  - arc C fails by its falling delay at all three places (54.70 ps against 49.74 ps at the first) and by its slew, while its rising edge passes;
  - arc A is played and passes.

### 10.4 Faults

The `[[fault]]` entry `ebufn_4_reversed_rise_points` writes the voltage points of ebufn_4's rising A to Z waveforms in reverse order, with their times as they were. Its build writes the views again from `build/` with no new characterisation, and `egwave write` names the arc as one that does not read back. `egwave playback sky130_fd_sc_hd__ebufn_4` then fails it ("the first point (1.799981 V) is not the start voltage 0.000000 V") and exits 1, because `signoff/pending` does not name it. The reader catches the reversal before any deck is played, since the first point is then not the start voltage; the playback's bounds are tested by the integration test of section 10.3. In run CI20, signoff's faults check passed all three entries: "the command exited with 1 and printed 'playback fails sky130_fd_sc_hd__ebufn_4 A-Z-positive_unate'", and the clean copy passed the same command.

## 11. Each edge from its own DC start

Every output edge of a point comes from a transient of its own, started at the DC operating point with the related pin at its start level (architecture, section 3.4). A point of both edges runs two transients in the same ngspice process, and each stops at the end of its window. Before this change the second edge was measured after the first in one transient.

### 11.1 The random draw's point

The case `tests/cases/dc_start/a221oi_2_a2_rise.toml` is a221oi_2's A2 to Y rising edge at 172.4 ps and 0.60 fF, the point of random draw RD-20261221. Table 20 gives it at its three side states, from a DC start through the flow's own deck, and in one transient whose related pin rises and then falls, as the flow ran it before (run UD).

| Side state | From DC, delay (ps) | From DC, slew (ps) | One transient, delay (ps) | One transient, slew (ps) |
|---|---|---|---|---|
| A1=1, B1=0, B2=0, C1=0 | 225.26 | 95.60 | 208.19 | 96.41 |
| A1=1, B1=0, B2=1, C1=0 | 239.31 | 113.50 | 220.60 | 114.04 |
| A1=1, B1=1, B2=0, C1=0 | 273.97 | 137.63 | 255.22 | 137.83 |

The single transient puts the delay 6.8% to 7.8% below the DC start in every state, while the slews agree within 0.9%. The table of run DC4 gives 273.47 ps of delay and 137.70 ps of slew at this point. The slowest state from DC gives 273.97 ps and the largest slew is 137.63 ps, so the table lies 0.2% low in delay and 0.1% high in slew, within 5% or 2 ps. The table before the change gave 254.4 ps (design review, case T6), close to the single transient's 255.22 ps. The case needs no row in `signoff/pending`.

### 11.2 Other results

Run DC7 ran a221oi_2 in two jobs instead of the three of run DC4, beside other cells. Every measure of a221oi_2, nand3_1, ebufn_4 and clkinv_8 in its results equals run DC4's, so a transient does not depend on the points run before it in its process. The playback of run DC7 passed all 15 arcs of its seven cells. The worst delay error is 1.61% (a221oi_2 B1 to Y falling, inner) and the worst voltage error 2.59 mV (nand2_1 B to Y rising, first), as in section 10.1. Run UD passed 277 tests.

ebufn_4's Z capacitance with the driver off changes on its falling edge. The rise gives 8.214 fF, as before, and the fall 8.829 fF against 8.214 fF from the old single transient (a deck of run DC4's capacitance point with the old holding source). At DC with Z at the supply, the inner node of the pull-down stack (a_393_47#, which the NMOS devices that A low turns on join to Z) stands at 1.41 V, while after a rise and a 0.97 ns hold it stands at 1.13 V, so the fall discharges it further through Z. The index adds the mean, 8.521 fF against 8.216 fF, so the committed index now asks the deck for 0.195 fF at its first point (design review, case D4).

### 11.3 Memory and time

A job holds twice as many transients as before. ngspice keeps the vectors of each transient as a plot until they are destroyed, so every transient ends with `destroy all` after its `wrdata`. Table 21 gives run DA.

| Deck | Wall time | Largest resident memory |
|---|---|---|
| as rendered, with `destroy all` | 3 min 0 s | 82 MB |
| without `destroy all` | 5 min 51 s | 630 MB |

All 948 waveform files of the two runs are byte-identical, and identical to those of run DC4.

Run DC4 took 443 s of wall time on three workers. The sessions (max_capacitance search and screening of the four cells) took 162.6 s, and a221oi_2's three grid jobs 152.6 s to 187.2 s for 474 to 749 points. Its 10 ngspice processes took 814.3 s, 6% of it in model loads, and its wall time was 1.71 times its floor. Another characterisation shared the machine during the run, so these times cannot be compared with those of sections 2 and 6.4.


## 12. The cover, the pool and CI's sample

The side states of every combinational arc with more than one state are screened by a cover (egwave-datasheet method, section 2), each table entry takes the slowest state's delay and the largest slew of any kept state, and each cell takes its own steps on one pool of workers. Runs P10 to CI21 were made on 2026-12-21 on an 8-core machine of the same kind. Runs P10 and P11 bracket the DC start and the cover: P10 is the flow of 71df223 and P11 the flow of 595e494, each characterising all eight cells with no `build/` and signed off afterwards.

### 12.1 Second edges at sign-off

Table 22 gives signoff's delay items on the second edges of mux2i_1 and fa_2 (the related pin falling) before and after the DC start. Each figure is the table's distance from the slowest of signoff's runs of the arc's side states. signoff's own runs are the same in both, because it starts every edge from DC.

| Item | Table, P10 (ps) | Table, P11 (ps) | signoff's slowest (ps) | Error, P10 | Error, P11 |
|---|---|---|---|---|---|
| mux2i_1 S to Y negative unate, rise, at 122.5 ps and 1.70 fF | 154.6 | 161.9 | 161.8 | -4.45% | +0.06% |
| mux2i_1 S to Y negative unate, rise, between | 484.5 | 494.0 | 495.7 | -2.26% | -0.34% |
| mux2i_1 S to Y positive unate, fall, at 65.47 ps and 0.5 fF | 111.9 | 113.8 | 113.8 | -1.67% | 0.00% |
| mux2i_1 S to Y positive unate, fall, between | 430.2 | 433.0 | 433.6 | -0.78% | -0.14% |
| fa_2 CIN to SUM negative unate, rise, at 10 ps and 127.7 fF | 996.5 | 998.4 | 970.3 | +2.70% | +2.90% |
| fa_2 CIN to SUM negative unate, rise, between | 796.4 | 797.0 | 783.2 | +1.69% | +1.76% |
| fa_2 A to SUM negative unate, rise, at 10 ps and 5.38 fF | 574.7 | 580.3 | 575.3 | -0.10% | +0.87% |
| fa_2 A to SUM negative unate, rise, between | 635.5 | 639.3 | 624.7 | +1.73% | +2.34% |
| fa_2 A to SUM positive unate, fall, at 65.47 ps and 1.10 fF | 425.0 | 434.8 | 434.9 | -2.28% | -0.02% |
| fa_2 B to SUM, fall, between | 414.3 | 423.4 | 424.0 | -2.29% | -0.14% |

mux2i_1's S to Y negative-unate rise, which stood at 4.45% in run CI8 and P10, is now within 0.06%, so the first edge's state explained it. fa_2's CIN to SUM negative-unate rise does not move: the table is 2.90% slower than signoff's runs with the DC start as it was 2.70% without it, so the first edge's state is not its cause. A 1 ps step and a 15 ns hold did not change it either (run X), and the cause is not found. Both lie within the 5% bound. On a221oi_2 the rising delays (its second edges) were up to 9.6% below the slowest of signoff's states at the grid point (A1 to Y, 175.2 ps against 193.8 ps), which signoff took as lying in the range of the states, and they now lie within 0.37% of the slowest.

Table 23 gives each cell's worst item of signoff's arcs check in run P11, at a grid point and between grid points, ebufn_4 aside (section 6.1). The check passed 191 of 204 items, and the 13 that fail are ebufn_4's under the `tool:` row. The reference check gave a library median of 5.90% over 10,896 entries (ebufn_4 furthest at 17.8%), the liberty check 36 of 36, logic 18 of 18 and faults 3 of 3.

| Cell | Worst grid point (P11) | Worst between grid points (P11) |
|---|---|---|
| a221oi_2 | -0.18% (A2 to Y delay, fall) | -1.68% (B2 to Y delay, fall) |
| buf_1 | -0.61% (slew, rise) | -0.66% (delay, fall) |
| fa_2 | +2.90% (CIN to SUM negative-unate delay, rise) | +2.34% (A to SUM negative-unate delay, rise) |
| mux2i_1 | -0.26% (S to Y positive-unate slew, rise) | -1.90% (S to Y negative-unate delay, fall) |
| nand2_1 | -0.32% (B to Y slew, rise) | -2.04% (B to Y delay, fall) |
| nand3_1 | -0.45% (A to Y slew, fall) | -0.76% (B to Y delay, fall) |

The playback of run P11 passed all 23 arcs of the sidecar. The worst delay error is 1.61% (a221oi_2 B1 to Y falling, inner) and the worst voltage error 2.59 mV (nand2_1 B to Y rising, first).

### 12.2 The cover and its proof on the full grid

Table 24 gives the states that the cover keeps in run P11. The confirmation pass added no state to any arc.

| Cell | Arc | States kept | Grid points run |
|---|---|---|---|
| a221oi_2 | A1 to Y, A2 to Y | 2 of 3 each | 630 of 1,890 for the cell, 812 points with the screening and confirmation points |
| a221oi_2 | B1 to Y, B2 to Y | 1 of 3 each | |
| a221oi_2 | C1 to Y | 1 of 9 | |
| mux2i_1 | A0 to Y, A1 to Y | 2 of 2 each | 858, every state |
| fa_2 | every arc of COUT and SUM | 2 of 2 each | 1,980, every state |

With each edge from its own DC start the cover keeps all 18 of fa_2's states, where a count on the results of the single transient had kept 1,881 of its 1,980 points. Run PF ran every state of a221oi_2, fa_2 and mux2i_1 on the full grid and compared every entry of every table with run P11. The worst difference is 0.000 ps at every one of the 1,800 entries of a221oi_2, the 3,960 of fa_2 and the 2,288 of mux2i_1. a221oi_2's dropped states are therefore never the slowest in delay nor the largest in slew at a grid entry.

### 12.3 Run time

Table 25 gives the eight-cell runs. The floor is the points' own ngspice time over the workers plus one model load.

| Figure | P10 (71df223) | P11 (595e494) | P12 (68ca5c6) | P13 (68ca5c6) |
|---|---|---|---|---|
| Workers | 8 | 8 | 8 | 2 |
| Wall time | 1006.3 s | 470.3 s | 434.1 s | 1289.9 s |
| CPU time (user and system) | 3475.4 s | 2354.4 s | 2369.4 s | 2579.4 s |
| ngspice processes, their time | 21, 4640.7 s | 63, 2648.5 s | 34, 2358.0 s | 20, 2568.2 s |
| Model loads, share of ngspice time | 178.5 s, 4% | 538.2 s, 20% | 276.9 s, 12% | 162.2 s, 6% |
| Sessions | 237.1 s, before every job | 176.6 s, before every job | ended 10.3 s to 172.7 s | ended 160.6 s to 215.7 s |
| Floor | 567.5 s | 273.2 s | 270.1 s | 1212.9 s |
| Wall/floor | 1.77 | 1.72 | 1.61 | 1.06 |

fa_2's and a221oi_2's points cost about half of their time in run P10 (0.615 s and 0.351 s a point with the model loads, against 1.10 s and 0.76 s), because each transient frees its vectors (section 11.3). On two workers the run ends within 1.06 times its floor, inside the target of 1.2. On eight it does not reach the target of 1.2, because the chain of the two longest cells stays serial. a221oi_2's and fa_2's sessions, the max_capacitance search of 21 and 18 side states, end at 172.7 s and 145.4 s. fa_2's screening then ran as one job of 90 points (73.7 s), and its grid as 8 jobs of 236 or 237 points (125.7 s to 162.0 s each), so the run ended 434.1 s after its start although the work of all cells shared over 8 workers comes to 270.1 s. A job holds at most a third of a worker's share of the cells' grid points with every state on the full grid, which is 254 points in run P12, and a job costs a model load of about 8 s.

Table 26 gives each cell's line of `build/reports/run_time.txt` in run P12. The seconds a point take one model load a job off each job's time.

| Cell | Points | Jobs | ngspice time a point | Mean transient | Mean maximum step | Time steps a point | Devices |
|---|---|---|---|---|---|---|---|
| clkinv_8 | 169 | 1 | 0.207 s | 3.46 ns | 12.01 ps | 719 | 20 |
| nand3_1 | 507 | 2 | 0.104 s | 3.80 ns | 14.54 ps | 580 | 6 |
| nand2_1 | 338 | 2 | 0.084 s | 3.55 ns | 11.21 ps | 726 | 4 |
| buf_1 | 81 | 1 | 0.089 s | 3.70 ns | 7.60 ps | 1,667 | 4 |
| a221oi_2 | 812 | 4 | 0.315 s | 4.81 ns | 8.09 ps | 1,211 | 20 |
| mux2i_1 | 858 | 5 | 0.196 s | 3.91 ns | 8.12 ps | 1,103 | 10 |
| fa_2 | 1,980 | 9 | 0.570 s | 3.89 ns | 7.73 ps | 1,547 | 32 |
| ebufn_4 | 261 | 2 | 0.219 s | 3.52 ns | 6.17 ps | 890 | 20 |

A point's time follows its netlist's devices times its time steps. fa_2 leads in both, with 32 devices and 1,547 steps a point, against 20 and 1,211 for a221oi_2, the next. Its product is 2.0 times a221oi_2's, and its time a point 1.8 times. Its transients are no longer than the others' and its maximum step is close to a221oi_2's and mux2i_1's, so the hold and the step do not single it out. At 0.57 s a point, fa_2's 1,980 points cost 1,129 s of ngspice time, 9.4 minutes on two workers, and it stays out of CI's sample until its cost falls below 0.3 s a point.

### 12.4 CI with a221oi_2

Table 27 gives the CI run of the sample of seven cells (run CI21), which now holds a221oi_2.

| Figure | Value |
|---|---|
| `.ci/run`, two cores, fresh clone, empty HOME | 30 min 28 s, green |
| Release builds | 4 min 39 s, and 6 min 18 s for the tests |
| Characterisation of seven cells, 2 workers | 505.8 s wall, 17 ngspice processes of 992.0 s, model loads 13%, floor 441.6 s, wall/floor 1.15 |
| Unit and integration tests | 308 passed, none failed |
| Sign-off | SIGNOFF OPEN: lock, liberty (32 of 32), logic (14 of 14) and reference (median 8.04% over 7,332 entries, ebufn_4 furthest at 17.8%) pass, arcs 124 of 137 with the 13 fails ebufn_4's under the `tool:` row, faults 3 of 3 in 424.5 s |

With a221oi_2 in it, CI's sample takes half of its 60 minutes on two cores. fa_2 would add about 9.4 minutes of characterisation at its present cost (section 12.3).

## 13. Every arc in the library

With the index of section 7 every cell's every arc is in the Liberty and every waveform set in the sidecar. Run ALL2 characterised all eight cells afresh on it and ran the test designs, the playback, every test and sign-off (`tests/run_all --all`, 961 s wall, 475 s of it characterisation). Its 324 tests passed.

### 13.1 Test designs

Table 28 gives what each design came to in run ALL2. No design has an input whose arc the Liberty leaves out, and no net whose driver has no arc.

| Design | Instances | IOPATH entries | INTERCONNECT entries | Arcs annotated by OpenSTA |
|---|---|---|---|---|
| addsel4 | 42 (11 clkinv_8, 21 nand2_1, 10 nand3_1) | 83 | 88 | 171 of 171 |
| path_sample | 8 | 17 | 18 | 36 of 36 |
| path_all | 10 | 31 | 28 | 60 of 60 |

The nets that clkinv_8 drives in addsel4 carry its output slew. In run ALL2, nand2_1 `_47_`, whose A is driven by clkinv_8 `_39_` through net `_02_`, sees an input slew of 23.66 ps rising and 25.49 ps falling in OpenSTA, and its SDF IOPATH from A is 87.892 ps rising and 65.150 ps falling, the same as OpenSTA's `report_dcalc` at those slews (test `a_gate_after_clkinv_8_in_addsel4_is_timed_at_the_inverters_slew`). Before, with clkinv_8's arc out, the slew on these nets was zero (section 8.2).

### 13.2 Sign-off

signoff's arcs check passed 223 of 236 items in run ALL2, and the 13 that fail are ebufn_4's under the `tool:` row (section 6.1). The reference check gave a library median of 5.93% over 16,188 entries (ebufn_4 furthest at 17.7%), the liberty check 36 of 36, logic 18 of 18 and faults 3 of 3. Table 29 gives each cell's worst delay or slew item, at a grid point and between grid points, as the table's distance outside the range of signoff's runs of the arc's side states.

| Cell | Worst grid point (ALL2) | Worst between grid points (ALL2) |
|---|---|---|
| clkinv_8 | -0.57% (slew, rise) | -1.32% (delay, fall) |
| nand3_1 | -0.45% (A to Y slew, fall) | -0.76% (B to Y delay, fall) |
| nand2_1 | -0.53% (A to Y slew, fall) | -1.38% (A to Y delay, rise) |
| buf_1 | -0.61% (slew, rise) | -0.66% (delay, fall) |
| a221oi_2 | +0.65% (C1 to Y delay, fall) | +1.02% (C1 to Y slew, fall) |
| mux2i_1 | -0.26% (S to Y positive-unate slew, rise) | -1.90% (S to Y negative-unate delay, fall) |
| fa_2 | +2.90% (CIN to SUM negative-unate delay, rise) | +2.34% (A to SUM negative-unate delay, rise) |

clkinv_8 is signed off for the first time since its arc was left out in run R2. fa_2's CIN to SUM negative-unate rise stays at +2.90%, as in run P11 (section 12.1).

### 13.3 Playback and sidecar

The playback of run ALL2 passed all 27 arcs of the sidecar, 4 more than in run P11: clkinv_8 A to Y, nand2_1 A to Y, a221oi_2 C1 to Y and fa_2 B to SUM negative unate. nand3_1's A plays both edges. Table 30 gives the worst error of each cell.

| Cell | Worst delay error | Worst slew error | Worst voltage error |
|---|---|---|---|
| clkinv_8 | 0.82% (falling, inner) | 0.92% (rising, inner) | 4.57 mV (lowest, rising, first; -326.2 mV) |
| nand3_1 | 0.15% (C falling, last) | 1.22% (A falling, inner) | 1.67 mV (highest, B falling, first) |
| nand2_1 | 1.54% (A falling, inner) | 1.50% (A rising, inner) | 7.12 mV (lowest, A rising, first; -248.6 mV) |
| buf_1 | 0.58% (falling, inner) | 0.55% (falling, inner) | 1.64 mV (highest, falling, inner) |
| a221oi_2 | 0.69% (C1 falling, inner) | 0.33% (C1 rising, inner) | 1.22 mV (highest, C1 falling, first) |
| mux2i_1 | 1.45% (A0 falling, inner) | 1.09% (A1 rising, inner) | 1.85 mV (lowest, A1 rising, inner) |
| fa_2 | 0.68% (CIN to COUT falling, last) | 0.62% (A to COUT falling, inner) | 0.66 mV (highest, A to COUT falling, inner) |
| ebufn_4 | 0.66% (A falling, last) | 0.77% (TE_B enable rising, last) | 2.03 mV (lowest, A rising, inner) |

The largest voltage errors stand at the first interval of the two newly played A arcs, where the undershoot is deepest. Both lie within the bound of 10 mV or 10% of the excursion beyond the rail. The sidecar of run ALL2 holds 8.55 MB, 25.2 times the Liberty, with 272 waveforms on each of clkinv_8's edges. clkinv_8's rising output dips 358.9 mV below ground and its falling output rises 423.3 mV above VDD, both at 10 ps and 0.5 fF.

### 13.4 Mutation audit

Run MA applied each planted change of the design review, section 9, to a copy of the crate at commit f0e41ca and ran the test written for it there. Each of the 17 changes (12 cases, some planted in two or four ways) made its test fail, and each test passes on the product.

## 14. Receiver capacitance

Every grid point now gives the receiver capacitance of its related pin by charge, from the current of the source that drives the pin, in the transient that already runs the point. Each input edge has a first piece, the charge from the start of the ramp to the input's 50% crossing over the 0.9 V moved, and a full swing, the charge to the end of the ramp over 1.8 V. ebufn_4's TE_B rises only in its disable arc, whose output is clamped at mid-supply, so run C6 added 162 release points (two states, nine slews, nine loads), in which Z starts driven at a rail and is then held only by its load; ebufn_4 then ran 423 points in place of 261. Run ALL3 characterised all eight cells afresh in 800.4 s of wall time, with 3,990.1 s of ngspice process time against 3,189.4 s in run C3. Its points took longer throughout (fa_2 0.896 s a point with its model loads against 0.615 s in run P10), and the release points cost 48 s of process time, so most of the difference lies in the machine on that evening.

### 14.1 The library's figures

Table 31 gives each cell's least and greatest value of each piece over every grid entry of every arc's table in run ALL3, with the pin and input edge where it stands. build/reports/receiver.txt gives every pin, edge and piece with its arc, slew and load. The figures of run C6 are the same.

| Cell | Input pins | Table entries | First piece, least (fF) | First piece, greatest (fF) | Full swing, least (fF) | Full swing, greatest (fF) | Negative entries |
|---|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 1,088 | 14.678 (A fall) | 24.707 (A rise) | 17.264 (A fall) | 22.143 (A rise) | 0 |
| nand3_1 | 3 | 2,028 | 1.790 (A fall) | 2.557 (B rise) | 1.928 (A rise) | 2.580 (B rise) | 0 |
| nand2_1 | 2 | 1,568 | 1.791 (A fall) | 2.571 (A rise) | 1.946 (A rise) | 2.483 (A rise) | 0 |
| buf_1 | 1 | 324 | 1.562 (A fall) | 2.241 (A rise) | 1.692 (A fall) | 2.235 (A rise) | 0 |
| a221oi_2 | 5 | 4,420 | 3.481 (B1 fall) | 5.194 (B2 rise) | 3.564 (C1 fall) | 5.073 (B2 rise) | 0 |
| mux2i_1 | 3 | 2,288 | 1.810 (A0 fall) | 5.119 (S rise) | 1.890 (A0 fall) | 4.954 (S rise) | 0 |
| fa_2 | 3 | 3,960 | 4.517 (CIN fall) | 8.172 (A rise) | 4.903 (CIN fall) | 8.519 (A rise) | 0 |
| ebufn_4 | 2 | 648 | 1.976 (A fall) | 8.049 (TE_B rise) | 2.107 (A fall) | 7.349 (TE_B fall) | 0 |

No entry of the 16,324 is negative. A value turns negative only when coupling to a node that moves with the input outweighs the rest of the pin's capacitance before the threshold. In run ALL3 the least first piece of every single-stage cell stands at the fastest slew (10 ps) and the lightest load (0.5 fF) of a falling input, where the output first dips below ground with the input (test `the_least_first_piece_of_each_cell_and_the_output_by_the_threshold`, run U9). By the input's crossing at 18.33 ps the input has moved -0.900 V and the output -0.242 V on clkinv_8, -0.202 V on nand2_1, -0.178 V on nand3_1, -0.128 V on mux2i_1 and -0.110 V on a221oi_2. That coupling lowers clkinv_8's first piece to 14.678 fF against a full swing of 17.264 fF at the same point, but the output moves less than a third as far as the input, so the piece stays positive. In buf_1, fa_2 and ebufn_4 the input drives an inner stage: their least first pieces stand at heavy loads (57.05 fF, 26.20 fF and 124.64 fF), where the output has moved 2 mV to 5 mV by the crossing. On every rising input the output moves against the input before the threshold, so its coupling adds to the charge. The sidecar of run ALL3 holds 8.92 MB, 26.3 times the Liberty, against 8.55 MB without the receiver tables in run ALL2.

### 14.2 One-point comparisons

Table 32 gives the comparisons of run U9. A 10 fF and a 20 fF capacitor in place of the pin are driven by the flow's own deck and measured by the flow's own code. Each of the two grid points is also run in a deck of its own, whose `.meas tran ... integ` integrates the source current between the same times.

| Case | Piece | Ours (fF) | Reference (fF) | Error |
|---|---|---|---|---|
| 10 fF capacitor at 10 ps, both edges | first / full swing | 9.9700 / 9.9850 | 10 (hand) | -0.300% / -0.150% |
| 10 fF capacitor at 122.5 ps, both edges | first / full swing | 9.9976 / 9.9988 | 10 (hand) | -0.024% / -0.012% |
| 20 fF capacitor at 10 ps, both edges | first / full swing | 19.940 / 19.970 | 20 (hand) | -0.300% / -0.150% |
| nand3_1 A rising, B=1 C=1, 122.5 ps into 8.287 fF | first | 2.2215 | 2.2216 (`.meas integ`) | -0.002% |
| the same | full swing | 2.0613 | 2.0615 (`.meas integ`) | -0.008% |
| ebufn_4 TE_B rising (release), A=1, 122.5 ps into 11.708 fF | first | 7.6578 | 7.6570 (`.meas integ`) | +0.010% |
| the same | full swing | 7.0312 | 7.0319 (`.meas integ`) | -0.010% |
| ebufn_4 TE_B falling (enable), A=0, 122.5 ps into 11.708 fF | first | 5.1181 | 5.1168 (`.meas integ`) | +0.026% |
| the same | full swing | 6.6653 | 6.6653 (`.meas integ`) | 0.000% |

At the nand3_1 point the falling edge's values, 1.9546 fF and 2.1239 fF, lie 12.0% and 3.0% from the rising references, so a swapped edge would miss 1%, as would a factor of 2. The capacitor's first piece lies 0.3% low at 10 ps and 0.024% low at 122.5 ps; the cause of the larger error on the shorter ramp was not run down.

### 14.3 Full swing against the pin capacitance

This section records the comparison with the earlier definition of the pin capacitance; section 16.1 gives the current one. The fourth comparison missed. At the pin-capacitance conditions (the seed index's fifth slew, 122.5 ps, and the first load, 0.5 fF) the full swing, averaged over the same points as the pin capacitance, lies within 1% of the pin's `rise_capacitance` or `fall_capacitance` on 9 of 40 pin edges (run U9). On the other 31 it lies 1.9% to 22.4% below, by most on falling inputs: a221oi_2 C1 fall -22.4%, mux2i_1 A1 fall -18.1%, a221oi_2 B1 fall -17.7%, mux2i_1 A0 fall -16.5%, nand3_1 A rise -4.6%. The Liberty's pin capacitance is the charge to the end of the window over the swing, and the output is often still switching when the ramp ends. At a221oi_2 C1 falling, A1=1 A2=0 B1=1 B2=0, the ramp ends at 214.1 ps with Y at 0.372 V of its 1.8 V rise. Of the 4.7647 fF by the end of the window, 1.0695 fF flows after the ramp, and the full swing's 3.6952 fF and that charge make up the whole (test `the_pin_capacitance_less_the_full_swing_is_the_charge_after_the_ramp`, run U9). ebufn_4's TE_B rise, whose pin capacitance comes from the clamped disable points and whose full swing from the release points, lies 0.99% apart. The case stands in `signoff/pending` as `miss:receiver/full_swing_against_pin_capacitance` with every figure. The written Liberty keeps the window's charge, which signoff's arcs check judges (design review, section 10).

## 15. Datasheets

`egwave datasheet` writes one Markdown datasheet a cell with its SVG plots, from the results, the Liberty, the sidecar, the playback report and signoff's report of the same run (egwave-datasheet method, section 11). Run ALL4 characterised all eight cells afresh in 300 s and ran the whole test command in 9 min 36 s of wall time, with 423 tests passed and SIGNOFF OPEN only on ebufn_4's arcs items under the `tool:` row. The eight datasheets were then written again in 0.30 s with 79.5 MB of memory at most, so the step costs nothing against CI's budget. Run CI30 wrote the datasheets of CI's seven cells after sign-off and was green in 7 min 23 s with 425 tests passed.

### 15.1 Size

Table 33 gives each datasheet of run ALL4 with its plots, its tables and its size with the plots.

| Cell | Plots | Tables | Size |
|---|---|---|---|
| clkinv_8 | 13 | 11 | 344 kB |
| nand3_1 | 31 | 19 | 796 kB |
| nand2_1 | 22 | 15 | 560 kB |
| buf_1 | 13 | 11 | 356 kB |
| a221oi_2 | 54 | 32 | 1.7 MB |
| mux2i_1 | 41 | 25 | 1.2 MB |
| fa_2 | 88 | 52 | 2.6 MB |
| ebufn_4 | 24 | 15 | 748 kB |

The 294 files take 8.2 MB in `build/datasheets/`. A sample, clkinv_8's Markdown and one of its plots, is committed in `doc/datasheet_sample/`.

### 15.2 Accuracy sections

Table 34 gives the figures of section 4 of each datasheet of run ALL4, the median and the worst of each histogram in percent, and of the playback's voltages in mV. A relative error is taken against the larger of the reference's magnitude and 40 ps, so these medians are not signoff's reference figure, which is 5.93% over the library.

| Cell | Sign-off items | Median | Worst | Playback, delay and slew | Median | Worst | Playback voltages, worst (mV) | Kit entries | Median | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 8 | 0.28 | -1.17 | 12 | 0.18 | 0.92 | -4.57 | 1,024 | 5.68 | -19.49 |
| nand3_1 | 24 | 0.14 | -0.76 | 36 | 0.06 | 1.22 | -1.67 | 2,028 | 9.62 | 27.98 |
| nand2_1 | 16 | 0.24 | -1.34 | 24 | 0.40 | -1.54 | -7.12 | 1,568 | 8.50 | -36.27 |
| buf_1 | 8 | 0.26 | -0.65 | 12 | 0.05 | -0.58 | 1.64 | 324 | 9.80 | 17.79 |
| a221oi_2 | 40 | 0.07 | -1.08 | 60 | 0.05 | -0.69 | 1.22 | 4,420 | 5.55 | 74.13 |
| mux2i_1 | 32 | 0.10 | -1.92 | 48 | 0.07 | -1.45 | -1.85 | 2,288 | 6.46 | 54.51 |
| fa_2 | 72 | 0.32 | 2.90 | 108 | 0.11 | -0.68 | -0.66 | 3,960 | 2.71 | 16.15 |
| ebufn_4 | 16 | 14.42 | -53.07 | 24 | 0.08 | 0.77 | -2.03 | 576 | 17.66 | -46.30 |

ebufn_4's 16 sign-off items stand under the `tool:` row, and its datasheet bins them apart. The own check that stands in for them, ebufn_4's tables at the index less Z's own capacitance against ngspice (`build/reports/three_state.csv`), gives 16 figures with a median of 0.03% and a worst of 0.68%. fa_2's worst sign-off item is the CIN to SUM negative-unate rise at 10 ps and 127.7 fF, the case of section 12.1. Four of the eight worst kit entries (nand3_1, nand2_1, buf_1 and a221oi_2) are `cell_fall` at the lightest load and a slow input slew, for example a221oi_2 B1 to Y at 92.8 ps against the kit's 53.3 ps. The causes were not measured here; the kit report of egwave-datasheet architecture, section 3.9, is to take them up.

### 15.3 Reading

The datasheets of clkinv_8 and ebufn_4 were read as a library user would read them, and six cases were fixed on the way (design review, section 11). Among them, a negative delay of a221oi_2 C1 at 1.5 ns failed a log axis, the side-state plot took shares of a negative slowest delay, and bars drawn by count made the wide outer bins of the histograms look the most common. The waveform plots now take light loads: clkinv_8's falling output at 10 ps and 0.5 fF overshoots the supply by 0.42 V before it falls, which the first, middle and last loads of the index hid behind a 3.8 ns edge.

## 16. Pin capacitance, and fa_2's other output

### 16.1 Pin capacitance

An input's `rise_capacitance` and `fall_capacitance` are the charge drawn from the pin's source from the start of the input ramp to the input's 50% crossing over the voltage moved, the first piece of its receiver capacitance, at the pin-capacitance conditions (egwave-datasheet method, section 8.1). Table 35 gives every input pin edge of run ALL6 against the kit's value, from `build/reports/pin_capacitance.txt`, with the charge over the whole ramp and to the end of the window beside it. The three columns come from the same points of the same run.

| Cell | Pin | Edge | Kit (fF) | To the 50% crossing, written (fF) | Error (%) | Over the ramp (fF) | Error (%) | To the window's end (fF) | Error (%) |
|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A | rise | 21.5810 | 21.4347 | -0.68 | 22.1108 | +2.45 | 22.1469 | +2.62 |
| clkinv_8 | A | fall | 18.8400 | 15.8767 | -15.73 | 21.9383 | +16.45 | 22.1476 | +17.56 |
| nand3_1 | A | rise | 2.3500 | 2.2224 | -5.43 | 2.3808 | +1.31 | 2.4953 | +6.18 |
| nand3_1 | A | fall | 2.2530 | 1.9492 | -13.49 | 2.3093 | +2.50 | 2.4955 | +10.76 |
| nand3_1 | B | rise | 2.4800 | 2.2782 | -8.14 | 2.4588 | -0.86 | 2.5810 | +4.07 |
| nand3_1 | B | fall | 2.3110 | 2.0191 | -12.63 | 2.3137 | +0.12 | 2.5548 | +10.55 |
| nand3_1 | C | rise | 2.4630 | 2.2818 | -7.35 | 2.4099 | -2.16 | 2.4614 | -0.07 |
| nand3_1 | C | fall | 2.2470 | 2.0014 | -10.93 | 2.1975 | -2.20 | 2.4339 | +8.32 |
| nand2_1 | A | rise | 2.3750 | 2.2384 | -5.75 | 2.4687 | +3.94 | 2.4836 | +4.57 |
| nand2_1 | A | fall | 2.2540 | 1.9573 | -13.16 | 2.3856 | +5.84 | 2.4838 | +10.19 |
| nand2_1 | B | rise | 2.4280 | 2.2670 | -6.63 | 2.4207 | -0.30 | 2.4261 | -0.08 |
| nand2_1 | B | fall | 2.2200 | 1.9876 | -10.47 | 2.2440 | +1.08 | 2.4003 | +8.12 |
| buf_1 | A | rise | 2.1910 | 1.9231 | -12.23 | 2.2203 | +1.34 | 2.2347 | +1.99 |
| buf_1 | A | fall | 2.0150 | 1.7083 | -15.22 | 2.0015 | -0.67 | 2.2347 | +10.90 |
| a221oi_2 | A1 | rise | 4.4790 | 4.2864 | -4.30 | 4.3498 | -2.89 | 4.6103 | +2.93 |
| a221oi_2 | A1 | fall | 4.1320 | 3.7429 | -9.42 | 4.0328 | -2.40 | 4.6512 | +12.57 |
| a221oi_2 | A2 | rise | 5.0000 | 4.7464 | -5.07 | 4.8659 | -2.68 | 5.0418 | +0.84 |
| a221oi_2 | A2 | fall | 4.5320 | 4.1395 | -8.66 | 4.5160 | -0.35 | 5.0610 | +11.67 |
| a221oi_2 | B1 | rise | 4.5270 | 4.2056 | -7.10 | 4.4361 | -2.01 | 4.6328 | +2.34 |
| a221oi_2 | B1 | fall | 4.0250 | 3.7182 | -7.62 | 3.8385 | -4.63 | 4.6645 | +15.89 |
| a221oi_2 | B2 | rise | 5.0710 | 4.6398 | -8.50 | 4.9556 | -2.28 | 5.0813 | +0.20 |
| a221oi_2 | B2 | fall | 4.4450 | 4.0957 | -7.86 | 4.2690 | -3.96 | 5.0873 | +14.45 |
| a221oi_2 | C1 | rise | 4.6470 | 4.2409 | -8.74 | 4.7466 | +2.14 | 4.7658 | +2.56 |
| a221oi_2 | C1 | fall | 3.9380 | 3.7659 | -4.37 | 3.6952 | -6.16 | 4.7647 | +20.99 |
| mux2i_1 | A0 | rise | 2.3150 | 2.2012 | -4.92 | 2.3944 | +3.43 | 2.4424 | +5.50 |
| mux2i_1 | A0 | fall | 2.0990 | 1.9514 | -7.03 | 2.0397 | -2.82 | 2.4423 | +16.36 |
| mux2i_1 | A1 | rise | 2.3640 | 2.3148 | -2.08 | 2.5932 | +9.70 | 2.6600 | +12.52 |
| mux2i_1 | A1 | fall | 2.1550 | 2.0682 | -4.03 | 2.1840 | +1.34 | 2.6672 | +23.77 |
| mux2i_1 | S | rise | 4.8290 | 4.5276 | -6.24 | 4.8384 | +0.20 | 4.8587 | +0.61 |
| mux2i_1 | S | fall | 4.4760 | 3.9668 | -11.38 | 4.4966 | +0.46 | 4.8542 | +8.45 |
| fa_2 | A | rise | 7.9620 | 7.8292 | -1.67 | 7.8952 | -0.84 | 8.2646 | +3.80 |
| fa_2 | A | fall | 7.4450 | 7.2124 | -3.12 | 7.6283 | +2.46 | 8.2497 | +10.81 |
| fa_2 | B | rise | 7.1760 | 7.1416 | -0.48 | 7.0880 | -1.23 | 7.2275 | +0.72 |
| fa_2 | B | fall | 6.7320 | 6.6403 | -1.36 | 6.9231 | +2.84 | 7.2329 | +7.44 |
| fa_2 | CIN | rise | 5.1590 | 5.1985 | +0.76 | 5.2362 | +1.50 | 5.2791 | +2.33 |
| fa_2 | CIN | fall | 5.0200 | 4.9055 | -2.28 | 5.1236 | +2.06 | 5.3050 | +5.68 |
| ebufn_4 | A | rise | 2.6010 | 2.3745 | -8.71 | 2.5106 | -3.48 | 2.6461 | +1.73 |
| ebufn_4 | A | fall | 2.3730 | 2.0955 | -11.69 | 2.2663 | -4.49 | 2.6461 | +11.51 |
| ebufn_4 | TE_B | rise | 7.4760 | 7.6150 | +1.86 | 7.0207 | -6.09 | 6.9521 | -7.01 |
| ebufn_4 | TE_B | fall | 6.2590 | 5.1159 | -18.26 | 6.6710 | +6.58 | 7.1862 | +14.81 |

Table 36 gives the summary of the 20 pin edges of each direction, medians by magnitude and worst with its sign.

| Definition | Rise, median (%) | Fall, median (%) | Worst rise (%) | Worst fall (%) |
|---|---|---|---|---|
| To the 50% crossing (written) | 5.59 | 9.94 | -12.23 (buf_1 A) | -18.26 (ebufn_4 TE_B) |
| Over the whole ramp | 2.15 | 2.48 | +9.70 (mux2i_1 A1) | +16.45 (clkinv_8 A) |
| To the end of the window | 2.45 | 11.21 | +12.52 (mux2i_1 A1) | +23.77 (mux2i_1 A1) |

The written values lie below the kit's on 38 of the 40 pin edges, with a mean of -5.07% rising and -9.44% falling; the kit's lie nearer the charge over the whole ramp. The charge between the 50% crossing and the end of the ramp is largest on clkinv_8 A falling, 6.06 fF of 21.94 fF, and on ebufn_4 TE_B falling, 1.56 fF of 6.67 fF. ebufn_4 TE_B rising draws 7.6150 fF by the crossing and 7.0207 fF over the ramp, so charge flows back into its source after the crossing.

Table 37 gives the second simulation behind the definition (test `a_buf_1_sees_clkinv_8_a_as_its_written_capacitance` and its ebufn_4 twin, run ALL6): a buf_1 on a ramp at the capacitance slew drives the pin, with the cell's output at 0.5 fF, and beside it three buf_1 on the same ramp drive linear capacitors. The error is that of the buf_1's delay to its 50% crossing against its delay into the pin, which the test bounds at 5%.

| Pin, edge | Into the pin (ps) | Written value | Other edge's value | Charge over the ramp |
|---|---|---|---|---|
| clkinv_8 A, rise | 297.844 | 21.4347 fF, -4.16% | 15.8767 fF, -21.54% | 22.1108 fF, -2.05% |
| clkinv_8 A, fall | 190.624 | 15.8767 fF, -0.06% | 21.4347 fF, +12.14% | 21.9383 fF, +13.24% |
| ebufn_4 TE_B, rise | 155.811 | 7.6150 fF, +0.32% | 5.1159 fF, -14.86% | 7.0207 fF, -3.28% |
| ebufn_4 TE_B, fall | 143.505 | 5.1159 fF, +0.01% | 7.6150 fF, +8.02% | 6.6710 fF, +5.05% |

The other edge's value misses 5% in all four rows, so a swapped edge fails the test. clkinv_8 A rising lies 4.16% short. Its cause was not measured; the buf_1's edge at the pin is not the 122.5 ps ramp of the pin-capacitance conditions, and the first piece depends on the edge's slew (egwave-datasheet method, section 8.1). The charge over the ramp, the definition before this one, gave +13.24% on clkinv_8 A falling, and that excess made buf_fanout's falling paths miss 10% (section 18.1, run PF1).

signoff's arcs check bounds each edge of a pin's capacitance by the pin's charge over the whole swing within a factor of 1.35. 18 of its 20 capacitance items pass. clkinv_8 A falling, 15.88 fF against 22.14 fF to 22.15 fF, and ebufn_4 TE_B falling, 5.116 fF against 7.018 fF to 7.158 fF, lie past the factor by the charge after the crossing. Both stand under `tool:` rows of `signoff/pending`, clkinv_8's in a row of its own and ebufn_4's in the row of its index, each with the test above as its own check.

Two more checks stand behind the written values in run ALL6. Test `the_liberty_pin_capacitance_is_the_first_piece_at_its_conditions` walks each cell's records apart from `flow::pin_capacitance` and finds the results' and liberty-db's read of the written Liberty equal to the mean first piece on all 40 pin edges. Test `a221oi_2_c1_pin_capacitance_matches_meas_integ_on_both_edges` runs a deck of its own with `.meas ... integ` from the start of the ramp to the crossing at C1's full-grid state (A1=1, A2=0, B1=1, B2=0). It gives 4.2411 fF rising and 3.7658 fF falling against the written 4.2409 fF and 3.7659 fF (-0.004% and +0.001%), while the two edges lie 12.6% apart, so a swapped edge misses 1%.

ebufn_4's TE_B rise takes the release points, the circuit of its receiver capacitance (design review, case V2). Z's own capacitance with the driver off keeps its definition, the charge to the end of the window. Of it, 0.2361 fF of 8.2142 fF (2.87%) flows after the holding source's ramp on the rising edge and 0.5598 fF of 8.8287 fF (6.34%) on the falling edge (test `z_charge_after_the_holding_ramp`, run PC1).

The Verilog specify loads, the SDF and the datasheets take the written values from the same models. OpenSTA takes a load pin's capacitance by edge, so the SDF's INTERCONNECT delays are a rising delay with every load pin at its `rise_capacitance` and a falling one at its `fall_capacitance`; the integration test `opensta_reads_the_spef_as_written` bounds their difference from OpenSTA's wire delays on the SPEF at 1%.

### 16.2 fa_2's other output

The flow's decks load the output that a point does not measure with the first grid load, 0.5 fF; signoff's decks load both outputs with the table's load. `egwave other-load` ran the four corners of each of fa_2's nine arcs again through the flow's own deck with the other output at 0.5 fF, at its own last grid load (COUT 282.303 fF, SUM 281.777 fF) and at the measured output's load, and at CIN to SUM negative-unate (10 ps, 127.655 fF), where signoff's figure differed most (run PC1, `build/reports/other_load.txt`). Every rerun at 0.5 fF gave the table's delay to 0.01 ps. Table 38 gives the worst change of each arc, by magnitude, against its table.

| Arc | Other output at its last grid load (%) | At the measured output's load (%) | Entries too fast |
|---|---|---|---|
| A to COUT | +0.01 | +0.01 | 0 of 8 |
| B to COUT | +0.01 | +0.01 | 0 of 8 |
| CIN to COUT | +0.01 | +0.01 | 0 of 8 |
| A to SUM, positive unate | +0.00 | +0.00 | 0 of 8 |
| B to SUM, positive unate | +0.00 | +0.00 | 0 of 8 |
| CIN to SUM, positive unate | +0.00 | +0.00 | 0 of 8 |
| A to SUM, negative unate | -5.53 (rise, 10 ps, 0.5 fF) | -1.91 (rise, 10 ps, 281.8 fF) | 0 of 8 |
| B to SUM, negative unate | -5.90 (rise, 10 ps, 0.5 fF) | -1.97 (rise, 1.5 ns, 281.8 fF) | 0 of 8 |
| CIN to SUM, negative unate | -6.03 (rise, 10 ps, 0.5 fF) | -2.85 (rise, 10 ps, 127.7 fF) | 0 of 10 |

At CIN to SUM negative-unate rise (10 ps, 127.655 fF, state A=1, B=0) the flow's own deck gives 998.41 ps with COUT at 0.5 fF, 969.93 ps with COUT at 127.655 fF and 968.26 ps at 282.303 fF. signoff gave 968.8 ps to 970.3 ps, so its +2.9% item is the other output's load. In the negative-unate halves of the SUM arcs COUT switches with SUM, and a heavier COUT makes SUM faster; the COUT arcs do not feel SUM's load. No table is faster than a heavier load on the other output gives, so no table changed, and the README states the convention. The tables are slower by up to 6.03% than a design whose COUT carries its heaviest load would see.

### 16.3 Tests of five planted changes

A mutation audit at 5d0b015 found five planted changes that the unit tests did not catch. Each now has a unit test, and each test failed on its planted change applied to a copy of the crate, with every other unit test passing (runs MB and MV; in run MV 397 of 398 unit tests passed each time, and the one that failed was the change's own test). Table 39 gives them; the design review, section 12, names the cases.

| Planted change | Test | Failure on the copy |
|---|---|---|
| `flow::screening` `delay_met`: `<=` to `<` | `a_state_exactly_on_the_delay_floor_is_kept_alone` | the cover became [0, 1], not [1] |
| `measure::receiver_pieces`: the threshold replaced by 0.5 | `the_first_piece_ends_at_the_given_threshold` | the crossing at 60 ps, not 50 ps |
| the sidecar reader's duplicate check against the previous group only | `twin_receiver_groups_apart_fail` | the garbled arc was read |
| `flow::jobs::sized_jobs` without the job cap | `nand2_1_on_two_workers_runs_six_jobs_of_four_points` | one job of 24 points, not six of four |
| the stale-row check inverted (now `report::no_stale_table_rows`) | `a_stale_table_row_fails_the_run_by_name` | no error on a stale row |

### 16.4 CI

Run CI33 characterised CI's seven cells, ran the test command and signed off on a fresh clone of 31350f9, green in 9 min 12 s with 444 tests passed while run MV used three cores beside it. SIGNOFF was OPEN only on ebufn_4's arcs items under the `tool:` row.

## 17. Transient solver

### 17.1 Unseen cases

`egwave solve --check tests/cases/solver/unseen.toml` played the sidecar's waveforms into the RC nets of 40 cases with the project's solver and ran each case in ngspice with the extracted cell driving the same net (egwave-datasheet method, section 12). No receiver missed the bound of 5% or 2 ps, and no arc left the sidecar (run SV1, `build/reports/solver.csv`). Table 40 gives the worst error of each arc type, by magnitude, beside the NLDM answer: the table at the net's total capacitance plus the wire's Elmore delay.

| Arc type | Cases | Receivers | Solver delay (%) | Solver slew (%) | NLDM and Elmore delay (%) | NLDM slew (%) |
|---|---|---|---|---|---|---|
| Combinational, negative unate | 28 | 37 | +1.41 | +2.79 | +28.21 | -28.38 |
| Combinational, positive unate (buf_1) | 2 | 2 | +0.26 | +1.24 | +1.35 | -1.80 |
| mux2i_1 S, both halves | 4 | 5 | -0.20 | +0.96 | +1.94 | -0.86 |
| ebufn_4 A to Z | 3 | 4 | -0.50 | +1.65 | +9.91 | -11.64 |
| ebufn_4 TE_B enable | 3 | 3 | +0.38 | +2.42 | +5.76 | -8.08 |

The worst delay error, +1.41% (+11.09 ps), is a221oi_2 C1 rising into a ten-section ladder of 2 kohm and 50 fF at 15.22 ps. The worst slew error, +2.79% (+4.89 ps), is nand2_1 B falling into the SPEF pi net of 300 ohm and 20 fF at 16.97 ps. The NLDM answer misses most on clkinv_8 rising into the 1 kohm, 150 fF ladder at 11.74 ps, where the resistance shields the driver from most of its load: +28.21% in delay and -28.38% in slew, against +0.55% and +1.03% from the solver.

### 17.2 Error distributions

Table 41 gives the distribution of the 51 receivers' errors against ngspice, in plain percent of ngspice's value.

| Figure | Median of magnitudes (%) | 90th percentile of magnitudes (%) | Mean (%) | Worst (%) | Within 1% | 1% to 2% | 2% to 5% | 5% to 10% | Past 10% |
|---|---|---|---|---|---|---|---|---|---|
| Solver delay | 0.16 | 0.48 | +0.09 | +1.41 | 50 | 1 | 0 | 0 | 0 |
| Solver slew | 0.45 | 2.33 | +0.77 | +2.79 | 35 | 9 | 7 | 0 | 0 |
| NLDM and Elmore delay | 0.99 | 6.08 | +2.56 | +28.21 | 26 | 6 | 9 | 9 | 1 |
| NLDM slew | 0.86 | 7.28 | -1.56 | -28.38 | 31 | 3 | 7 | 8 | 2 |

The solver's slew runs high by 0.77% on the mean. Its seven slew errors past 2% (+2.10% to +2.79%, 4.9 ps to 14.0 ps) stand on nets of 60 ohm to 600 ohm, six of them on falling edges. On the nets of 50 ohm and 100 ohm the NLDM answer lies within 0.4% in delay, as it should where the wire hardly shields the driver, and within 0.3% in slew except at mux2i_1 A1 rising (+5.70%).

### 17.3 Numerics and one-point comparisons

Table 42 gives the checks of the solver's numerics. Rows two to five compare with the closed-form answer of a linear driver, a ramp source behind 2 kohm with 3 fF of its own, whose waveforms the test writes into a sidecar set on a grid of 1.87 in slew and 2.2 in load, the coarsest steps of the committed index, and row six with the same driver integrated directly. Rows four and five give the errors that the test printed in a run of its own at c24ba39; the other rows give the bound that each test asserts. Each test passed in run SV1 at 67a96e3, where the off-grid test of rows four and five still stood on a grid of 1.5 in slew and 2 in load; on the coarser grid it passed at c24ba39.

| Check | Reference | Result |
|---|---|---|
| RC step, 1 kohm and 100 fF | RC ln 2, in closed form | within 1% (`an_rc_step_matches_its_exponential`) |
| Own capacitance fit | the driver's 3 fF; a three-state pin of 6 fF gives -3 fF | within 1%; within 3% |
| A table slew and load | the analytic delay and slew | within 1% |
| Off the grid, last interval of both axes (200 ps, 40 fF) | the analytic delay and slew | -0.21%, +1.36% |
| Off the grid, first interval (13 ps, 1.6 fF) | the analytic delay and slew | +0.04%, -2.12% (0.36 ps) |
| Behind 1 kohm into 40 fF at 30 ps | the same driver integrated directly | within 2% |
| Ideal 50 ps ramp into a ladder of ten 200 ohm, 15 fF sections and 5 fF | ngspice on the same ramp and ladder | within 1% in delay and slew |
| clkinv_8 at 10 ps into 0.5 fF | the table's delay and slew | within 0.5% |
| clkinv_8 at 10 ps into 1.38 pF | the bilinear table | within 5% or 2 ps |
| NLDM answer at 35 ps and 11 fF of a pi net | the bilinear table and the Elmore delay written out in the test | exact to 1e-6 ps |

The planted fault that leaves a three-state output's pin capacitance off the driven node made ebufn_4's TE_B enable case on a 150 ohm, 6 fF ladder miss by -15.19% in delay and -49.01% in slew, and three of ebufn_4's cases failed with a negative driven node (run SF1). signoff's fault check of run SV1 caught it with the other three faults.

### 17.4 Speed

The solver took 4.08 ms a case for its three plays, and ngspice 5.09 s a case, model load included, on the same 40 cases run afresh on 8 workers, 1247 times as long (run SV1, `build/reports/solver.txt`). The plan's goal is 1,000 times. This is a benchmark and no test times it.

### 17.5 CI

Run SV1 ran the test command on CI's sample at 67a96e3, from the start of characterisation at 00:11:00 to the datasheets at 00:21:27, green with 494 tests passed, and signoff ended OPEN only on 13 of ebufn_4's 161 arcs items under the `tool:` row, with its four faults caught.

## 18. Timed paths, histograms and the kit report

### 18.1 Timed paths

`egwave paths tests/cases/paths/all.toml` timed 25 whole paths of path_sample, the committed mapping of addsel4, path_all and buf_fanout in OpenSTA on the written Liberty and in ngspice on the extracted cells and nets (run ALL6, `build/reports/paths.csv`). Every case was valid and every whole path lies within 8.99% of ngspice, against the bound of 10%. The first sixteen and the last three are the cases of `ci.toml`. Table 43 gives each case: the whole path by OpenSTA's default delay calculator, with arnoldi and with the SDF in place of the SPEF beside it (not gated), and the listed pin whose arrival misses most.

| Case | Start | Slew (ps) | Endpoint | Stages | OpenSTA (ps) | ngspice (ps) | Error (%) | arnoldi (%) | SDF (%) | Worst stage arrival (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| path_sample_in_a_rise_out_y_fast | in_a rise | 43.7 | out_y | 6 | 731.24 | 755.23 | -3.18 | +3.11 | -0.88 | -4.15 (u3/Y) |
| path_sample_in_a_rise_out_y_slow | in_a rise | 312.7 | out_y | 6 | 778.99 | 803.97 | -3.11 | +2.81 | -6.89 | -3.92 (u3/Y) |
| path_sample_in_a_fall_out_y_fast | in_a fall | 43.7 | out_y | 6 | 659.69 | 687.20 | -4.00 | -2.53 | -0.06 | -4.12 (u4/Y) |
| path_sample_in_a_fall_out_y_slow | in_a fall | 312.7 | out_y | 6 | 765.99 | 794.77 | -3.62 | -2.33 | -13.59 | -3.62 (u7/Y) |
| path_sample_in_a_rise_out_m_slow | in_a rise | 312.7 | out_m | 6 | 841.13 | 878.35 | -4.24 | +5.42 | -9.04 | -4.24 (u6/X) |
| path_sample_in_a_fall_out_m_fast | in_a fall | 43.7 | out_m | 6 | 728.27 | 760.07 | -4.18 | -2.50 | -3.09 | -4.18 (u6/X) |
| path_sample_in_a_rise_out_m_fast | in_a rise | 43.7 | out_m | 6 | 793.38 | 829.61 | -4.37 | +5.85 | -3.69 | -4.37 (u6/X) |
| path_sample_in_a_fall_out_m_slow | in_a fall | 312.7 | out_m | 6 | 834.56 | 867.65 | -3.81 | -2.32 | -15.11 | -3.81 (u6/X) |
| path_sample_in_te_rise_z_fall_fast | in_te rise | 43.7 | out_y | 3 | 313.55 | 344.53 | -8.99 | +4.03 | -4.07 | -9.45 (u5/Z) |
| path_sample_in_te_rise_z_rise_slow | in_te rise | 312.7 | out_y | 3 | 458.62 | 485.49 | -5.54 | -4.15 | -20.23 | -5.54 (u7/Y) |
| path_sample_in_s_rise_out_y_fast | in_s rise | 43.7 | out_y | 4 | 487.24 | 507.82 | -4.05 | -2.25 | -0.75 | -4.70 (u4/Y) |
| path_sample_in_s_fall_out_y_slow | in_s fall | 312.7 | out_y | 4 | 668.90 | 679.22 | -1.52 | +5.29 | -13.78 | -1.52 (u7/Y) |
| addsel4_carry_a0_rise_y4_fast | a[0] rise | 43.7 | y[4] | 4 | 366.63 | 395.50 | -7.30 | -7.30 | -10.20 | -7.74 (_51_/Y) |
| addsel4_carry_a0_fall_y4_slow | a[0] fall | 312.7 | y[4] | 4 | 456.54 | 475.98 | -4.08 | -4.09 | -28.36 | -4.08 (_78_/Y) |
| addsel4_carry_a0_fall_y3_fast | a[0] fall | 43.7 | y[3] | 5 | 412.78 | 440.96 | -6.39 | -6.39 | -7.65 | -6.39 (_61_/Y) |
| addsel4_carry_a0_rise_y3_slow | a[0] rise | 312.7 | y[3] | 5 | 470.43 | 487.85 | -3.57 | -3.57 | -21.87 | -3.86 (_51_/Y) |
| path_all_in_a_rise_out_y_fast | in_a rise | 43.7 | out_y | 6 | 947.28 | 994.87 | -4.78 | -0.08 | -2.66 | -6.16 (u3/Y) |
| path_all_in_a_fall_out_y_slow | in_a fall | 312.7 | out_y | 6 | 896.57 | 927.06 | -3.29 | -1.99 | -11.77 | -3.29 (u7/Y) |
| path_all_in_s_rise_sum_fast | in_s rise | 43.7 | out_s | 2 | 909.92 | 915.27 | -0.58 | -0.16 | -0.83 | -0.58 (u9/SUM) |
| path_all_in_s_rise_cout_fast | in_s rise | 43.7 | out_c | 2 | 704.34 | 706.88 | -0.36 | +0.16 | -1.14 | +0.45 (u3/Y) |
| path_all_in_s_fall_sum_slow | in_s fall | 312.7 | out_s | 2 | 895.50 | 906.30 | -1.19 | -0.82 | -12.96 | -1.19 (u9/SUM) |
| path_all_in_s_fall_cout_slow | in_s fall | 312.7 | out_c | 2 | 694.07 | 680.01 | +2.07 | +2.59 | -14.58 | +2.07 (u9/COUT) |
| buf_fanout_in_a_fall_out_y0_30ps | in_a fall | 30.0 | out_y0 | 2 | 297.51 | 318.01 | -6.45 | -6.39 | +2.24 | -6.45 (u2/Y) |
| buf_fanout_in_a_fall_out_y0_100ps | in_a fall | 100.0 | out_y0 | 2 | 329.34 | 349.72 | -5.83 | -5.78 | -7.03 | -5.83 (u2/Y) |
| buf_fanout_in_a_rise_out_y0_30ps | in_a rise | 30.0 | out_y0 | 2 | 542.50 | 583.37 | -7.01 | -7.03 | -4.64 | -7.56 (u1/X) |

The paths run 298 ps to 995 ps through two to six stages. OpenSTA's default calculator runs early on 24 of the 25 paths, by 0.36% to 8.99%; the one late path is path_all's CIN to COUT falling at 312.7 ps, +2.07%. The written pin capacitance is the load that a driver's 50% delay sees (section 16.1), and a driver's stage now lies close to ngspice, but the slew that OpenSTA gives the next stage is short. In buf_fanout falling at 30 ps, buf_1's stage is 0.72% early, while OpenSTA gives u1/X a 20% to 80% slew of 200.3 ps against ngspice's 299.4 ps, and clkinv_8's own delay after it takes 70.9 ps against 89.8 ps. The same shows on the enable path in_te rising with Z falling: u10's output reaches TE_B within 0.06% of ngspice, and the path ends 8.99% early after ebufn_4's stage. An NLDM pin has one capacitance for both delay and slew; the two-piece receivers of the CCS part, still on the list as `part:ccs_current_tables`, take the charge after the crossing apart.

buf_fanout, a buf_1 into the A pins of two clkinv_8 on short wires, is the path whose load is mostly input pins. Run PF1 timed it on run ALL5's method, the charge over the whole ramp: its falling paths missed, +12.99% at 30 ps (OpenSTA 359.32 ps, ngspice 318.01 ps) and +11.86% at 100 ps, with buf_1's stage 21.21% late into 21.94 fF a pin, and the rising path was -4.89%. The SDF's delays stand at a 100 ps transition at every input port (egwave-datasheet method, section 6.3), so the SDF path runs early at 312.7 ps, by up to 28.36%. The racing case of `race.toml` is found not valid, as `u5/Z does not switch` (design review, case P1).

Two figures that signoff does not simulate were compared with a written-out calculation on run ALL6's products (test `a_stage_against_its_table_and_a_wire_against_its_elmore_delay`, printed with `--nocapture`). u7, clkinv_8, drives out_y with no RC net; OpenSTA's stage delay of 48.1103 ps equals the bilinear value of its `cell_rise` table at its slew of 90.585 ps and 5 fF, 48.1104 ps. The falling wire from u5/Z to u7/A takes 11.0375 ps in OpenSTA and 11.0375 ps by the Elmore delay written out term by term from `path_sample.rc` and the Liberty's fall capacitances.

### 18.2 Error histograms

`egwave histograms` binned every source of run ALL6 into `build/reports/histograms/`, 175 files. Table 44 gives the line of each source over the whole library, from `summary.txt`. A relative error is taken against the larger of the reference's magnitude and 40 ps.

| Source | Count | Median | Mean | 90th percentile | Worst |
|---|---|---|---|---|---|
| signoff's arcs items | 219 | 0.16% | -0.18% | 0.79% | -4.66% (ebufn_4 TE_B to Z fall delay, between grid points) |
| signoff's items under the `tool:` row, apart | 13 | 18.07% | -22.52% | 36.36% | -53.07% (ebufn_4 TE_B to Z rise slew, between grid points) |
| kit comparison | 16,188 | 5.78% | +4.14% | 16.80% | +74.13% (a221oi_2 B1 to Y `cell_fall` [12 0]) |
| kit, three_state_disable tables, in ps | 100 | 7.65 ps | -10.44 ps | 28.22 ps | -32.29 ps (ebufn_4 TE_B to Z `cell_fall` [6 6]) |
| playback, delay and slew | 324 | 0.07% | -0.01% | 0.68% | -1.54% (nand2_1 A to Y fall delay, inner point) |
| playback, voltages | 486 | 0.00 mV | -0.02 mV | 0.36 mV | -7.12 mV (nand2_1 A to Y rise lowest, first point) |
| solver, delay and slew | 102 | 0.27% | +0.43% | 1.58% | +2.79% (nand2_1 B falling into a SPEF pi net, slew) |
| timed paths, whole | 25 | 4.05% | -3.97% | 7.01% | -8.99% (path_sample in_te rising, Z falling) |
| timed paths, each stage's own delay | 131 | 2.60% | -3.41% | 11.66% | -21.00% (u2/Y rise in buf_fanout in_a falling at 30 ps) |

The kit comparison's relative median of 5.78% differs from signoff's plain-percent figure of 5.93% because of the 40 ps floor. signoff's 13 failing items under the `tool:` row are binned apart, and the 16 figures of the own check that stands in for them are binned among signoff's items (design review, case P2).

### 18.3 Against the kit's tables

`egwave kit` compared every kit table with the written Liberty at the kit's index points (run ALL6, `build/reports/kit.md` and `kit.csv`, 5,880 entries). Table 45 gives each cell against the specification's bound for extracted netlists, 10%. The relative error is taken against the larger of the kit's magnitude and 40 ps; the plain median at our grid points is signoff's reference figure, which it matches row by row.

| Cell | Median (%) | Mean (%) | Plain median, kit's points (%) | Plain median, our points, signoff's figure (%) | Worst (%) |
|---|---|---|---|---|---|
| clkinv_8 | 7.93 | -8.65 | 9.03 | 7.47 | -18.06 (rise_transition at 282 ps, 1381.5 fF) |
| nand3_1 | 9.48 | +9.61 | 9.48 | 9.64 | +27.98 (B to Y cell_fall at 1.5 ns, 0.5 fF) |
| nand2_1 | 8.09 | +10.32 | 8.96 | 9.20 | -36.27 (A to Y cell_fall at 1.5 ns, 0.5 fF) |
| buf_1 | 9.31 | +8.83 | 9.69 | 10.26 | +17.82 (rise_transition at 53 ps, 3.19 fF) |
| a221oi_2 | 5.18 | +3.71 | 5.22 | 5.64 | +74.13 (B1 to Y cell_fall at 1.5 ns, 0.5 fF) |
| mux2i_1 | 6.28 | +4.53 | 6.34 | 6.55 | +54.51 (A1 to Y rise_transition at 122 ps, 0.5 fF) |
| fa_2 | 2.57 | +2.62 | 2.58 | 2.75 | +13.84 (B to COUT cell_rise at 651 ps, 0.5 fF) |
| ebufn_4 | 17.70 | -17.80 | 18.33 | 17.72 | -59.40 (TE_B to Z enable rise_transition at 23 ps, 5.70 fF) |

ebufn_4's index holds Z's own capacitance with the driver off, 8.521 fF in ours and 5.204 fF in the kit's. Read at the kit's external loads, each library at that load plus its own capacitance, its median falls from 17.70% to 10.49% and its mean from -17.80% to -7.77%. Every input pin's capacitance is given against the kit's in the report, as in Table 35.

The five cells whose median passes 10% in one definition or whose mean passes 5% either way had their cause measured. The kit's own SPICE netlist of each, which holds the same ports in the same order and the same transistors with the same W and L but no capacitor and no source and drain areas, was run through the flow's decks beside the extracted netlist at the four corners and the centre of the kit's delay tables of the arc that misses most, ten delays a cell. Table 46 gives the means over those delays and the share of the gap to the kit's table that the layout parasitics make, summed over the delays.

| Cell, arc | Extracted against the kit's table (%) | Extracted against the kit's netlist (%) | Kit's netlist against the kit's table (%) | Parasitics' share of the gap |
|---|---|---|---|---|
| clkinv_8, A to Y | -7.40 | +16.50 | -23.12 | -19% |
| nand3_1, A to Y | +9.83 | +30.95 | -11.55 | 46% |
| nand2_1, B to Y | +7.40 | +18.56 | -8.78 | 25% |
| buf_1, A to X | +10.60 | +29.23 | -10.38 | 78% |
| ebufn_4, A to Z, at equal external load | -3.51 | +17.64 | -17.39 | -116% |

At the lightest load the parasitics make more than the whole gap of nand3_1, nand2_1 and buf_1, and at the heaviest only 11%, 6% and 44%, where the kit's netlist in our decks already lies 5% to 10% above the kit's table. clkinv_8's and ebufn_4's parasitics move their delays toward the kit's table, so their gaps lie wholly between the kit's netlist in our decks and the kit's table. What makes that part was not measured: the kit's netlist carries no parasitics, so it is not the layout, and these runs do not separate the device models, the kit's characterisation conditions and its own tables. Our tables lie within 0.1% of the extracted runs at these points, so the interpolation is no part of the gap.

