# ---------------------------------------------------------------------------
# ci.toml  timed paths of CI's sample: path_sample, addsel4 and buf_fanout
# ---------------------------------------------------------------------------
# Each case times one path in OpenSTA on the written Liberty and in ngspice on the extracted cells and
# nets; its whole-path delay must lie within 10% of ngspice. Slews in ns (0.0437 and 0.3127, which no
# table holds, and buf_fanout's 0.030 and 0.100), loads in fF. addsel4_mapped is the committed mapping
# of addsel4, whose carry runs from a[0] through _49_, _51_ and _77_ to y[4], and through _55_, _60_ and
# _61_ to y[3].

[[case]]
name   = "path_sample_in_a_rise_out_y_fast"
design = "path_sample"
start  = "in_a"
edge   = "rise"
slew   = 0.0437
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X rise", "u2/Y fall", "u3/Y rise", "u4/Y fall", "u5/Z fall", "u7/Y rise"]
end    = "out_y"
load   = 5.0

[[case]]
name   = "path_sample_in_a_rise_out_y_slow"
design = "path_sample"
start  = "in_a"
edge   = "rise"
slew   = 0.3127
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X rise", "u2/Y fall", "u3/Y rise", "u4/Y fall", "u5/Z fall", "u7/Y rise"]
end    = "out_y"
load   = 5.0

[[case]]
name   = "path_sample_in_a_fall_out_y_fast"
design = "path_sample"
start  = "in_a"
edge   = "fall"
slew   = 0.0437
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X fall", "u2/Y rise", "u3/Y fall", "u4/Y rise", "u5/Z rise", "u7/Y fall"]
end    = "out_y"
load   = 5.0

[[case]]
name   = "path_sample_in_a_fall_out_y_slow"
design = "path_sample"
start  = "in_a"
edge   = "fall"
slew   = 0.3127
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X fall", "u2/Y rise", "u3/Y fall", "u4/Y rise", "u5/Z rise", "u7/Y fall"]
end    = "out_y"
load   = 5.0

[[case]]
name   = "path_sample_in_a_rise_out_m_slow"
design = "path_sample"
start  = "in_a"
edge   = "rise"
slew   = 0.3127
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X rise", "u2/Y fall", "u3/Y rise", "u4/Y fall", "u5/Z fall", "u6/X fall"]
end    = "out_m"
load   = 3.0

[[case]]
name   = "path_sample_in_a_fall_out_m_fast"
design = "path_sample"
start  = "in_a"
edge   = "fall"
slew   = 0.0437
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X fall", "u2/Y rise", "u3/Y fall", "u4/Y rise", "u5/Z rise", "u6/X rise"]
end    = "out_m"
load   = 3.0

[[case]]
name   = "path_sample_in_a_rise_out_m_fast"
design = "path_sample"
start  = "in_a"
edge   = "rise"
slew   = 0.0437
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X rise", "u2/Y fall", "u3/Y rise", "u4/Y fall", "u5/Z fall", "u6/X fall"]
end    = "out_m"
load   = 3.0

[[case]]
name   = "path_sample_in_a_fall_out_m_slow"
design = "path_sample"
start  = "in_a"
edge   = "fall"
slew   = 0.3127
levels = { in_b = 1, in_c = 1, in_s = 0, in_te = 1 }
stages = ["u1/X fall", "u2/Y rise", "u3/Y fall", "u4/Y rise", "u5/Z rise", "u6/X rise"]
end    = "out_m"
load   = 3.0

[[case]]
name   = "path_sample_in_te_rise_z_fall_fast"
design = "path_sample"
start  = "in_te"
edge   = "rise"
slew   = 0.0437
levels = { in_a = 1, in_b = 1, in_c = 1, in_s = 0 }
stages = ["u10/Y fall", "u5/Z fall", "u7/Y rise"]
end    = "out_y"
load   = 5.0

[[case]]
name   = "path_sample_in_te_rise_z_rise_slow"
design = "path_sample"
start  = "in_te"
edge   = "rise"
slew   = 0.3127
levels = { in_a = 0, in_b = 1, in_c = 1, in_s = 0 }
stages = ["u10/Y fall", "u5/Z rise", "u7/Y fall"]
end    = "out_y"
load   = 5.0

[[case]]
name   = "path_sample_in_s_rise_out_y_fast"
design = "path_sample"
start  = "in_s"
edge   = "rise"
slew   = 0.0437
levels = { in_a = 1, in_b = 1, in_c = 1, in_te = 1 }
stages = ["u3/Y fall", "u4/Y rise", "u5/Z rise", "u7/Y fall"]
end    = "out_y"
load   = 5.0

[[case]]
name   = "path_sample_in_s_fall_out_y_slow"
design = "path_sample"
start  = "in_s"
edge   = "fall"
slew   = 0.3127
levels = { in_a = 1, in_b = 1, in_c = 1, in_te = 1 }
stages = ["u3/Y rise", "u4/Y fall", "u5/Z fall", "u7/Y rise"]
end    = "out_y"
load   = 5.0

[[case]]
name   = "addsel4_carry_a0_rise_y4_fast"
design = "addsel4_mapped"
start  = "a[0]"
edge   = "rise"
slew   = 0.0437
levels = { "a[1]" = 1, "a[2]" = 1, "a[3]" = 1, "b[0]" = 1, "b[1]" = 0, "b[2]" = 0, "b[3]" = 0, sel = 1 }
stages = ["_49_/Y fall", "_51_/Y rise", "_77_/Y fall", "_78_/Y rise"]
end    = "y[4]"
load   = 4.0

[[case]]
name   = "addsel4_carry_a0_fall_y4_slow"
design = "addsel4_mapped"
start  = "a[0]"
edge   = "fall"
slew   = 0.3127
levels = { "a[1]" = 1, "a[2]" = 1, "a[3]" = 1, "b[0]" = 1, "b[1]" = 0, "b[2]" = 0, "b[3]" = 0, sel = 1 }
stages = ["_49_/Y rise", "_51_/Y fall", "_77_/Y rise", "_78_/Y fall"]
end    = "y[4]"
load   = 4.0

[[case]]
name   = "addsel4_carry_a0_fall_y3_fast"
design = "addsel4_mapped"
start  = "a[0]"
edge   = "fall"
slew   = 0.0437
levels = { "a[1]" = 1, "a[2]" = 1, "a[3]" = 1, "b[0]" = 1, "b[1]" = 0, "b[2]" = 0, "b[3]" = 0, sel = 1 }
stages = ["_49_/Y rise", "_51_/Y fall", "_55_/Y rise", "_60_/Y fall", "_61_/Y rise"]
end    = "y[3]"
load   = 4.0

[[case]]
name   = "addsel4_carry_a0_rise_y3_slow"
design = "addsel4_mapped"
start  = "a[0]"
edge   = "rise"
slew   = 0.3127
levels = { "a[1]" = 1, "a[2]" = 1, "a[3]" = 1, "b[0]" = 1, "b[1]" = 0, "b[2]" = 0, "b[3]" = 0, sel = 1 }
stages = ["_49_/Y fall", "_51_/Y rise", "_55_/Y fall", "_60_/Y rise", "_61_/Y fall"]
end    = "y[3]"
load   = 4.0

# buf_1 into two clkinv_8 on short wires: the driver's load is mostly the two A pins, so their
# capacitance sets the first stage

[[case]]
name   = "buf_fanout_in_a_fall_out_y0_30ps"
design = "buf_fanout"
start  = "in_a"
edge   = "fall"
slew   = 0.03
levels = {}
stages = ["u1/X fall", "u2/Y rise"]
end    = "out_y0"
load   = 2.0

[[case]]
name   = "buf_fanout_in_a_fall_out_y0_100ps"
design = "buf_fanout"
start  = "in_a"
edge   = "fall"
slew   = 0.1
levels = {}
stages = ["u1/X fall", "u2/Y rise"]
end    = "out_y0"
load   = 2.0

[[case]]
name   = "buf_fanout_in_a_rise_out_y0_30ps"
design = "buf_fanout"
start  = "in_a"
edge   = "rise"
slew   = 0.03
levels = {}
stages = ["u1/X rise", "u2/Y fall"]
end    = "out_y0"
load   = 2.0
