* egwave pin capacitance check sky130_fd_sc_hd__a221oi_2 C1 {{ edge }} by meas integ
* ---------------------------------------------------------------------------
* a221oi_2_c1.sp  charge into C1 over one ramp, the other inputs at their
* side-state levels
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

* C1 ramps from the operating point, the other inputs hold their levels
vpin_c1 C1 0 pwl(0 {{ lo }} {t0} {{ lo }} {t0+full} {{ hi }})
vpin_a1 A1 0 {{ a1 }}
vpin_a2 A2 0 {{ a2 }}
vpin_b1 B1 0 {{ b1 }}
vpin_b2 B2 0 {{ b2 }}

* Cell and load
xdut {{ ports }} sky130_fd_sc_hd__a221oi_2
cload Y 0 {{ load }}

* The integral ends at the crossing that meas finds, so it runs in the
* control section, where a result can be passed to the next meas
.control
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran crossing when v(c1)={{ level }} {{ edge }}=1
meas tran charge_first integ i(vpin_c1) from={{ t0 }} to=$&crossing
meas tran charge_full integ i(vpin_c1) from={{ t0 }} to={{ ramp_end }}
quit
.endc

.end
