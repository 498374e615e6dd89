<!-- -------------------------------------------------------------------------
  README.md  unseen cases of the RC-net solver
-------------------------------------------------------------------------- -->

# Unseen solver cases

`unseen.toml` holds 40 cases that play the characterised output waveforms of CI's seven cells into the pi, ladder and tree nets of `nets.rc`, and four of them take copies of those nets from `nets.spef`, which names the pins as instance pins (`drv1:Y`, `far1:A`). Every arc with a waveform is played on both output edges, at slews off the slew index, its midpoints and the playback check's 30% point, and at loads inside the output's load index (with ebufn_4's own Z capacitance counted). The three files are written by `python3 tests/cases/solver/make_unseen.py` from `config/index/tt_025C_1v80.toml`, so they must be written again when that index changes.
