* egwave dc_start check {{ cell }}, both edges in one transient
* ---------------------------------------------------------------------------
* one_transient.sp  the related pin rises, holds and falls in one transient
* ---------------------------------------------------------------------------

.lib "{{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{ netlist }}"
.temp 25

.param vdd={{ vdd }} t0=1e-11 full={{ full }} hold={{ hold }}

* Supplies and side inputs
{{ levels }}

* Related pin, rise then fall
vrelated {{ related }} 0 pwl(0 0 {t0} 0 {t0+full} {vdd} {t0+full+hold} {vdd} {t0+2*full+hold} 0)

* Cell and load
xdut {{ ports }} {{ cell }}
cload {{ output }} 0 {{ load }}

.tran {{ step }} {t0+2*(full+hold)} 0 {{ step }}

* The recorded edge in its window
{{ measures }}

.end
