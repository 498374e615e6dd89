# Datasheet sample

This folder holds generated files. `sky130_fd_sc_hd__clkinv_8.md` and `sky130_fd_sc_hd__clkinv_8_A-Y-negative_unate_fall_wave_0.svg` were written by `egwave datasheet` at commit 4199fde on the products of run ALL6 of the measured results (Run history), `tests/run_all --all` at commit 0e63cdb, and copied here from `build/datasheets/` unchanged. They are not to be edited. To make them again, run the test command and copy the same two files.

Only the one plot is kept, the falling output of A to Y at 10 ps input slew (Figure 7 of the datasheet), where the output overshoots the supply by 0.42 V at the lightest load before it falls. The other plots that the Markdown links stay in `build/`, which is not committed, so their links do not resolve here.
