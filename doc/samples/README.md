# Liberty and sidecar samples

This folder holds generated files. `egwave_tt_025C_1v80_sample.lib` and `egwave_tt_025C_1v80_sample.ecsm.lib` were written by `egwave write --sample-cells` at commit 0e63cdb, from the results and waveforms of run ALL6 of egwave-datasheet measured results (Run history). That run is `tests/run_all --all` at the same commit, with the run record tt_025C_1v80-20261222T202351Z. The files are not to be edited.

Each sample holds the written file's whole header, every `lu_table_template` and `define` included, and the cell groups of sky130_fd_sc_hd__nand3_1 and sky130_fd_sc_hd__ebufn_4, cut from the written text unchanged. A comment of three lines ahead of the written file's own names the command, the commit of the writer and the run. Past those three lines, each sample is the same text as the header and the two cell groups of the file that run ALL6 wrote. The command reads each sample back before it writes it, and OpenSTA's `read_liberty` and Yosys's `read_liberty -lib` read both with no warning.

The following table gives the size of each sample and of its parts. The whole adds the three-line comment and the closing brace of the library group.

| File | Header | nand3_1 | ebufn_4 | Whole |
|---|---|---|---|---|
| `egwave_tt_025C_1v80_sample.lib` | 6,366 bytes | 40,797 bytes | 17,120 bytes | 64,603 bytes |
| `egwave_tt_025C_1v80_sample.ecsm.lib` | 8,886 bytes | 1,107,880 bytes | 361,462 bytes | 1,478,553 bytes |

nand3_1's group in the sidecar is over 1 MB, because it holds 1,014 waveforms, one for each of the 169 grid points of each output edge of its three arcs. Both cells are kept whole. The other six cells of the run stay in `build/lib/`, which is not committed.

To write the samples again, characterise all eight cells (or copy a run's `build/results/`, `build/runs/` and `build/reports/` into `build/`) and run `egwave write --sample-cells` from the project's root. `--sample-cells=CELL,...` names other cells. The header holds the templates of every cell that the command writes, so the same header needs the same cells, by default the characterise list of `config/cells.toml`.
