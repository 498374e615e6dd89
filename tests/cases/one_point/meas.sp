* egwave one-point check {{ cell }} by .meas
* ---------------------------------------------------------------------------
* meas.sp  delay and slew of one output edge by .meas
* ---------------------------------------------------------------------------

.lib "{{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{ netlist }}"
.temp 25

.param vdd=1.8 t0=1e-11 slew={{ slew }} hold={{ hold }} lo={{ lo }} hi={{ hi }}
.param full={slew/0.6}

* Supplies
vpwr VPWR 0 {vdd}
vpb  VPB  0 {vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* Input ramp from the operating point at its start level, one edge
va A 0 pwl(0 {lo} {t0} {lo} {t0+full} {hi})

* Cell and load
xdut A VGND VNB VPB VPWR Y {{ cell }}
cload Y 0 {{ load }}

.tran {{ step }} {t0+full+hold} 0 {{ step }}

{{ measures }}

.end
