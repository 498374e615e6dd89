# sky130_fd_sc_hd__clkinv_8

This datasheet is a generated file, written by `egwave datasheet` from run tt_025C_1v80-20261222T202351Z at tt_025C_1v80 (commit 0e63cdb, started 2026-12-22T20:23:51Z). Section 4 uses the sign-off report build/signoff/egwave/report.json (signoff 1.6c, verdict OPEN), which judged this run's Liberty by its sha256.

## 1. Function and pins

In Liberty syntax the cell's function is Y = !A. It is characterised at tt_025C_1v80 (1.80 V, 25 C), and its area is 16.2656 um2.

Table 1 gives the truth table from the function in config/cells.toml; Z marks a driver that is off (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

Table 2 lists the pins. Input capacitance is the charge drawn from the start of the input ramp to the input's threshold crossing over the voltage moved. A three-state output's capacitance is taken with its driver off, rising and falling, and its load index holds it (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Pin | Direction | rise_capacitance (fF) | fall_capacitance (fF) | Driver off, rise / fall (fF) | max_capacitance (fF) |
|---|---|---|---|---|---|
| A | input | 21.4347 | 15.8767 | - | - |
| Y | output | - | - | - | 1684.06 |

## 2. Timing

Table 3 gives the delay and slew of every arc of the Liberty, in ps, at the Verilog specify point and at the four corners of its table. The specify point lies at the middle of the slew index and at an external load of 4 times the cell's largest input capacitance, to which a three-state output's own capacitance is added. A three_state_disable arc has a delay table by slew alone and no slew table, so its two corners stand in the lightest-load columns (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Arc | Output edge | Specify point | Fastest slew, lightest load | Fastest slew, heaviest load | Slowest slew, lightest load | Slowest slew, heaviest load |
|---|---|---|---|---|---|---|
| A to Y, negative_unate, combinational | rise | 114.51 / 86.13 | 15.37 / 9.12 | 1049.86 / 1480.71 | 193.21 / 137.44 | 1747.81 / 1494.54 |
| A to Y, negative_unate, combinational | fall | 109.45 / 83.94 | 16.80 / 8.34 | 1099.10 / 1432.34 | 15.70 / 128.52 | 1666.65 / 1463.58 |

Table 4 gives the index of each arc's tables: input slew in ps and total output net capacitance in fF (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Arc | Input slew (ps) | Load (fF) |
|---|---|---|
| A to Y, negative_unate, combinational | 10.0 to 1500.0 (16 points); specify point 108.22 | 0.50 to 1684.06 (17 points); specify point 85.739 rising, 85.739 falling |

No arc of this cell is left out of the Liberty.

## 3. Plots

### 3.1 Delay and slew against load

![Figure 1](sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_cell_rise.svg)

Figure 1. cell_rise of A to Y, negative_unate, combinational against load at five input slews (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

![Figure 2](sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_rise_transition.svg)

Figure 2. rise_transition of A to Y, negative_unate, combinational against load at five input slews (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

![Figure 3](sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_cell_fall.svg)

Figure 3. cell_fall of A to Y, negative_unate, combinational against load at five input slews (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

![Figure 4](sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_fall_transition.svg)

Figure 4. fall_transition of A to Y, negative_unate, combinational against load at five input slews (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

### 3.2 Output waveforms

The waveforms are those of the sidecar, in absolute volts, at table points of the slowest side state. Each point of a waveform is marked, and the start voltage, the lowest and the highest voltage are marked again by triangles.

![Figure 5](sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_rise_wave_0.svg)

Figure 5. rise output of A to Y, negative_unate, combinational at 10.0 ps input slew, in absolute volts, at the first load of the index and those a quarter and half of the way along it (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

Table 5 gives the voltages of the rise output of A to Y, negative_unate, combinational at 10.0 ps input slew, in V, with their times in ps from the input's threshold crossing (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Load (fF) | Start | Lowest | Highest | Swing | Final, settled |
|---|---|---|---|---|---|
| 0.50 | 0.0000 | -0.3589 at 4.9 | 1.8000 at 41.5 | 2.1589 | 1.8000 at 41.5 |
| 3.81 | 0.0000 | -0.3194 at 4.8 | 1.8000 at 49.2 | 2.1194 | 1.8000 at 49.2 |
| 29.02 | 0.0000 | -0.1548 at 5.5 | 1.8000 at 106.2 | 1.9548 | 1.8000 at 106.2 |

![Figure 6](sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_rise_wave_15.svg)

Figure 6. rise output of A to Y, negative_unate, combinational at 1500.0 ps input slew, in absolute volts, at the first load of the index and those a quarter and half of the way along it (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

Table 6 gives the voltages of the rise output of A to Y, negative_unate, combinational at 1500.0 ps input slew, in V, with their times in ps from the input's threshold crossing (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Load (fF) | Start | Lowest | Highest | Swing | Final, settled |
|---|---|---|---|---|---|
| 0.50 | 0.0000 | -0.0018 at -409.9 | 1.8000 at 359.1 | 1.8018 | 1.8000 at 359.1 |
| 3.81 | 0.0000 | -0.0018 at -404.5 | 1.8000 at 384.3 | 1.8018 | 1.8000 at 384.3 |
| 29.02 | 0.0000 | -0.0018 at -391.4 | 1.8000 at 558.8 | 1.8018 | 1.8000 at 558.8 |

![Figure 7](sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_fall_wave_0.svg)

Figure 7. fall output of A to Y, negative_unate, combinational at 10.0 ps input slew, in absolute volts, at the first load of the index and those a quarter and half of the way along it (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

Table 7 gives the voltages of the fall output of A to Y, negative_unate, combinational at 10.0 ps input slew, in V, with their times in ps from the input's threshold crossing (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Load (fF) | Start | Lowest | Highest | Swing | Final, settled |
|---|---|---|---|---|---|
| 0.50 | 1.8000 | 0.0000 at 31.7 | 2.2233 at 4.4 | 2.2233 | 0.0000 at 31.7 |
| 3.81 | 1.8000 | 0.0000 at 38.8 | 2.1869 at 4.2 | 2.1869 | 0.0000 at 38.8 |
| 29.02 | 1.8000 | 0.0000 at 91.2 | 2.0121 at 3.8 | 2.0121 | 0.0000 at 91.2 |

![Figure 8](sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_fall_wave_15.svg)

Figure 8. fall output of A to Y, negative_unate, combinational at 1500.0 ps input slew, in absolute volts, at the first load of the index and those a quarter and half of the way along it (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

Table 8 gives the voltages of the fall output of A to Y, negative_unate, combinational at 1500.0 ps input slew, in V, with their times in ps from the input's threshold crossing (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Load (fF) | Start | Lowest | Highest | Swing | Final, settled |
|---|---|---|---|---|---|
| 0.50 | 1.8000 | 0.0000 at 143.4 | 1.8049 at -468.7 | 1.8049 | 0.0000 at 143.4 |
| 3.81 | 1.8000 | 0.0000 at 169.3 | 1.8049 at -465.0 | 1.8049 | 0.0000 at 169.3 |
| 29.02 | 1.8000 | 0.0000 at 341.0 | 1.8048 at -453.6 | 1.8048 | 0.0000 at 341.0 |

### 3.3 Receiver capacitance

Receiver capacitance is the charge drawn from the source that drives the pin over the voltage that it moved. The first piece runs from the start of the input ramp to its threshold crossing, and the full swing to the end of the ramp. Each value is the largest over the arcs that move the pin by that edge, at the load of the Verilog specify delays, as the sidecar's pin tables hold it. A negative value is kept and drawn below zero.

![Figure 9](sky130_fd_sc_hd__clkinv_8_A_receiver.svg)

Figure 9. Receiver capacitance of pin A against input slew, both pieces of both input edges (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

Table 9 gives the least and greatest receiver capacitance of each pin, edge and piece over the input slews, in fF, and the count of negative entries (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Pin | Input edge | Piece | Load (fF) | Least | Greatest | Negative entries |
|---|---|---|---|---|---|---|
| A | rise | first piece to 50% | 85.739 | 20.2729 | 22.5943 | 0 |
| A | rise | full swing | 85.739 | 18.4033 | 22.1422 | 0 |
| A | fall | first piece to 50% | 85.739 | 15.2911 | 16.1416 | 0 |
| A | fall | full swing | 85.739 | 17.3666 | 22.1301 | 0 |

### 3.4 Side states

No arc of this cell has more than one side state.

## 4. Accuracy

A relative error is taken against the larger of the reference's magnitude and 40 ps, where the specification's 2 ps floor equals its 5%, because some delays lie near or below zero. Each histogram bins on fixed edges, 0.5 wide from -10 to 10 and wider beyond.

### 4.1 Tables against ngspice in sign-off

signoff's arcs check simulates the extracted netlist at grid points and between them and compares each with the Liberty's table. Each item is taken against the nearer of the two ngspice values that signoff gives for it.

![Figure 10](sky130_fd_sc_hd__clkinv_8_hist_signoff.svg)

Figure 10. Histogram of the Liberty's delay and slew against signoff's ngspice runs. Each bar's height is its count per 0.5 %, so the wider bins beyond 10 % stand lower than their counts (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

Table 10 gives signoff's other items of the cell, which it compares within a factor of 1.35 (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Item | Status | signoff's text |
|---|---|---|
| capacitance/A | fail, open in signoff/pending: tool: the arcs check bounds a pin's rise and fall capacitance by the pin's charge over the whole swing, within a factor of 1.35, but the written value is the charge to the input's 50% crossing, the load that a driver's delay sees; falling, clkinv_8 A draws 22.14 fF over the swing in signoff's run and 15.88 fF by the crossing, so the bound cannot hold (run ALL6); the own check a_buf_1_sees_clkinv_8_a_as_its_written_capacitance drives the pin and a capacitor of the written value from one buf_1 each and bounds their delays at 5% | fall_capacitance is 15.88 fF; charge over swing in ngspice is 22.14 to 22.15 fF |

### 4.2 Sidecar waveforms played back

`egwave playback` plays the sidecar's interpolated waveforms as ideal sources beside the extracted cell in ngspice, at three points of every table that the grid never ran. Delay and slew are compared in percent, and the start, lowest and highest voltage in mV.

![Figure 11](sky130_fd_sc_hd__clkinv_8_hist_playback.svg)

Figure 11. Histogram of the sidecar's delay and slew against ngspice in playback. Each bar's height is its count per 0.5 %, so the wider bins beyond 10 % stand lower than their counts (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

![Figure 12](sky130_fd_sc_hd__clkinv_8_hist_playback_voltage.svg)

Figure 12. Histogram of the sidecar's start, lowest and highest voltage against ngspice in playback. Each bar's height is its count per 0.5 mV, so the wider bins beyond 10 mV stand lower than their counts (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

### 4.3 Transient solver

`egwave solve --check tests/cases/solver/unseen.toml` plays the sidecar's waveforms through the project's transient solver into RC nets and at input slews that no table holds, and compares the delay and slew at every receiver with those of the extracted cell in ngspice driving the same net, giving beside them the NLDM lookup at the net's total capacitance plus the wire's Elmore delay.

![Figure 13](sky130_fd_sc_hd__clkinv_8_hist_solver.svg)

Figure 13. Histogram of the transient solver's delay and slew against ngspice at the receivers of the cell's cases. Each bar's height is its count per 0.5 %, so the wider bins beyond 10 % stand lower than their counts (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

Table 11 gives every receiver of the cell's cases in tests/cases/solver/unseen.toml, with the errors of the solver and of the NLDM lookup against ngspice in percent as this section takes them. A receiver passes when the solver's delay and slew both lie within 5% of ngspice or 2 ps, the larger, which is 5% in these terms. A case that could not run is listed with its reason (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Case | Receiver | Arc | Edge | Slew (ps) | Load (fF) | ngspice delay (ps) | Solver delay error (%) | NLDM delay error (%) | Solver slew error (%) | NLDM slew error (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8_A_rise_ladder_1000r_150f | far | A-Y-negative_unate | rise | 11.74 | 159.50 | 161.80 | 0.72 | 28.21 | 0.92 | -28.38 | pass |
| clkinv_8_A_fall_tree_240r_140f | near | A-Y-negative_unate | fall | 1395.30 | 156.30 | 427.86 | -0.01 | 2.11 | 0.09 | -0.80 | pass |
| clkinv_8_A_fall_tree_240r_140f | far | A-Y-negative_unate | fall | 1395.30 | 156.30 | 436.53 | -0.01 | 2.09 | 0.06 | -0.87 | pass |
| clkinv_8_A_rise_tree_240r_140f | near | A-Y-negative_unate | rise | 119.05 | 143.30 | 154.20 | 0.13 | 5.96 | 0.13 | -4.82 | pass |
| clkinv_8_A_rise_tree_240r_140f | far | A-Y-negative_unate | rise | 119.05 | 143.30 | 162.28 | 0.14 | 5.60 | 0.23 | -5.32 | pass |
| clkinv_8_A_fall_spef_ladder_60r_80f | far2:A | A-Y-negative_unate | fall | 465.94 | 86.80 | 205.57 | 0.03 | -0.07 | 0.29 | -0.92 | pass |

### 4.4 Tables against the kit's

signoff's reference check reads the kit's shipped tables at every point of ours (models/reference.tt_025C_1v80.csv). The kit's netlists have no layout parasitics of this extraction, so this compares two characterisations rather than measuring an error.

![Figure 14](sky130_fd_sc_hd__clkinv_8_hist_kit.svg)

Figure 14. Histogram of the Liberty's delay and slew against the kit's tables. Each bar's height is its count per 0.5 %, so the wider bins beyond 10 % stand lower than their counts (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

Table 12 gives the figures of every histogram of this section: the count, the median and the 90th percentile of the magnitudes, the mean with its sign, and the worst entry with its item (tt_025C_1v80, commit 0e63cdb, run tt_025C_1v80-20261222T202351Z).

| Histogram | Unit | Count | Median | Mean | 90th percentile | Worst |
|---|---|---|---|---|---|---|
| sign-off against ngspice | % | 8 | 0.28 | -0.34 | 1.17 | -1.17 (delay/A-Y/fall/between) |
| playback, delay and slew | % | 12 | 0.18 | 0.10 | 0.84 | 0.92 (A-Y-negative_unate rise inner slew) |
| playback, voltages | mV | 18 | 0.00 | -0.01 | 4.29 | -4.57 (A-Y-negative_unate rise first lowest) |
| solver, delay and slew | % | 12 | 0.13 | 0.23 | 0.72 | 0.92 (clkinv_8_A_rise_ladder_1000r_150f far slew) |
| kit tables | % | 1024 | 5.68 | -7.29 | 16.96 | -19.49 (A-Y combinational rise_transition [12 14]) |

