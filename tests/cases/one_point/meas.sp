* egwave one-point check {{ cell }} by .meas
* ---------------------------------------------------------------------------
* meas.sp  delay and slew of one point by .meas
* ---------------------------------------------------------------------------

.lib "{{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{ netlist }}"
.temp 25

.param vdd=1.8 t0=1e-11 slew={{ slew }} hold={{ hold }}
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

* Input rise, output fall
.meas tran delay_fall trig v(A) val={0.5*vdd} rise=1 targ v(Y) val={0.5*vdd} fall=1
.meas tran slew_fall  trig v(Y) val={0.8*vdd} fall=1 targ v(Y) val={0.2*vdd} fall=1

* Input fall, output rise
.meas tran delay_rise trig v(A) val={0.5*vdd} fall=1 targ v(Y) val={0.5*vdd} rise=1
.meas tran slew_rise  trig v(Y) val={0.2*vdd} rise=1 targ v(Y) val={0.8*vdd} rise=1

.end
