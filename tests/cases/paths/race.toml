# ---------------------------------------------------------------------------
# race.toml  a timed path built to race, which must be found not valid
# ---------------------------------------------------------------------------
# in_b reaches ebufn_4 u5 both as data (u2, u3, u4 to A) and as enable (u10 to TE_B). Falling, it moves
# A toward 1 while TE_B rises and turns the driver off, so Z is not driven through the edge that
# OpenSTA times through A. A test expects this case to be found not valid.

[[case]]
name   = "path_sample_in_b_fall_races"
design = "path_sample"
start  = "in_b"
edge   = "fall"
slew   = 0.0437
levels = { in_a = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u2/Y rise", "u3/Y fall", "u4/Y rise", "u5/Z rise", "u7/Y fall"]
end    = "out_y"
load   = 5.0

