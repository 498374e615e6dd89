* egwave pin capacitance check: buf_1 into {{ cell }} {{ pin }} and into linear capacitors, {{ edge }}
* ---------------------------------------------------------------------------
* buf_1_into_pin.sp  four buf_1 on one input ramp: the first drives the
* pin, with the cell's other inputs at their levels and its output at the
* first grid load, and the others drive linear capacitors of the written
* capacitance of the edge, of the other edge and of the charge over the
* whole ramp; each buf_1's delay from the input's threshold to its output's
* ---------------------------------------------------------------------------

.lib "{{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{ buf_netlist }}"
.include "{{ cell_netlist }}"
.temp 25

.param vdd=1.8 t0={{ t0 }} full={{ full }}

* Supplies
vpwr VPWR 0 {vdd}
vpb  VPB  0 {vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* The input ramps from the operating point
vin IN 0 pwl(0 {{ lo }} {t0} {{ lo }} {t0+full} {{ hi }})

* Into the pin; the cell's other inputs hold their levels
xbuf_pin {{ buf_pin }} {{ buf }}
xdut {{ cell_ports }} {{ cell }}
{{ sides }}
cout cell_out 0 {{ load }}
{{ start }}

* Into the written capacitance of this edge, of the other edge, and the charge over the whole ramp
xbuf_written {{ buf_written }} {{ buf }}
cwritten x_written 0 {{ written }}
xbuf_other {{ buf_other }} {{ buf }}
cother x_other 0 {{ other }}
xbuf_swing {{ buf_swing }} {{ buf }}
cswing x_swing 0 {{ swing }}

.tran {{ step }} {{ stop }} 0 {{ step }}
.meas tran delay_pin trig v(in) val={{ in_level }} {{ edge }}=1 targ v(x_pin) val={{ out_level }} {{ edge }}=1
.meas tran delay_written trig v(in) val={{ in_level }} {{ edge }}=1 targ v(x_written) val={{ out_level }} {{ edge }}=1
.meas tran delay_other trig v(in) val={{ in_level }} {{ edge }}=1 targ v(x_other) val={{ out_level }} {{ edge }}=1
.meas tran delay_swing trig v(in) val={{ in_level }} {{ edge }}=1 targ v(x_swing) val={{ out_level }} {{ edge }}=1

.end
