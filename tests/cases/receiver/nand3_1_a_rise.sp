* egwave receiver check sky130_fd_sc_hd__nand3_1 A rise by meas integ
* ---------------------------------------------------------------------------
* nand3_1_a_rise.sp  charge into A over its rising ramp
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

* A ramps up from the operating point, B and C hold their side-state levels
vpin_a A 0 pwl(0 0 {t0} 0 {t0+full} {vdd})
vpin_b B 0 {{ b }}
vpin_c C 0 {{ c }}

* Cell and load
xdut {{ ports }} sky130_fd_sc_hd__nand3_1
cload Y 0 {{ load }}

* The integral ends at the crossing that meas finds, so it runs in the
* control section, where a result can be passed to the next meas
.control
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran crossing when v(a)={{ level }} rise=1
meas tran charge_first integ i(vpin_a) from={{ t0 }} to=$&crossing
meas tran charge_full integ i(vpin_a) from={{ t0 }} to={{ ramp_end }}
quit
.endc

.end
