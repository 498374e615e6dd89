# a221oi_2 A2 to Y rising, off the grid, from random draw RD-20261221
cell   = "sky130_fd_sc_hd__a221oi_2"
arc    = "A2-Y-negative_unate"
edge   = "rise"
slew_ps = 172.4
load_ff = 0.60
states = ["A1=1,B1=0,B2=0,C1=0", "A1=1,B1=0,B2=1,C1=0", "A1=1,B1=1,B2=0,C1=0"]
