* egwave sidecar check {{ cell }} by .meas
* ---------------------------------------------------------------------------
* levels.sp  output level crossings of one grid point by .meas
* ---------------------------------------------------------------------------

.lib "{{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{ netlist }}"
.temp 25

.param vdd={{ vdd }} t0=1e-11 slew={{ slew }} hold={{ hold }}
.param full={slew/0.6}

* Supplies
vpwr VPWR 0 {vdd}
vpb  VPB  0 {vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* Input ramp, rise then fall
va A 0 pwl(0 0 {t0} 0 {t0+full} {vdd} {t0+full+hold} {vdd} {t0+2*full+hold} 0)

* Cell and load
xdut A VGND VNB VPB VPWR Y {{ cell }}
cload Y 0 {{ load }}

.tran {{ step }} {t0+2*(full+hold)} 0 {{ step }}

* Crossings
{{ measures }}

.end
