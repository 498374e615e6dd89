* egwave receiver check sky130_fd_sc_hd__ebufn_4 TE_B {{ edge }} by meas integ
* ---------------------------------------------------------------------------
* ebufn_4_te_b.sp  charge into TE_B over one ramp, Z held by its load only
* ---------------------------------------------------------------------------

.lib "{{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{ netlist }}"
.temp 25

.param vdd=1.8 t0={{ t0 }} full={{ full }}

* Supplies
vpwr VPWR 0 {vdd}
vpb  VPB  0 {vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* TE_B ramps from the operating point, A holds its side-state level
vpin_te_b TE_B 0 pwl(0 {{ lo }} {t0} {{ lo }} {t0+full} {{ hi }})
vpin_a    A    0 {{ a }}

* Cell and load
xdut {{ ports }} sky130_fd_sc_hd__ebufn_4
cload Z 0 {{ load }}

* Z sees 1 TOhm to ground besides the cell, and starts at its own level in
* the operating point, so that a driver turned off leaves it to the load
rhold Z hold 1e12
vhold hold 0 0
.ic v(Z)={{ start }}

* The integral ends at the crossing that meas finds, so it runs in the
* control section, where a result can be passed to the next meas
.control
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran crossing when v(te_b)={{ level }} {{ edge }}=1
meas tran charge_first integ i(vpin_te_b) from={{ t0 }} to=$&crossing
meas tran charge_full integ i(vpin_te_b) from={{ t0 }} to={{ ramp_end }}
quit
.endc

.end
