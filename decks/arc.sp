* egwave arc deck {{ cell }} {{ corner }} job {{ job }}
* ---------------------------------------------------------------------------
* Every input is a ramp source whose two levels are parameters, so one job
* holds points of any arc and side state of the cell. The switching input
* rises at t0, holds, then falls, giving both output edges in one transient.
* ---------------------------------------------------------------------------

.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

.param vdd={{ vdd }} t0={{ t0 }} full=1e-11 hold=1e-9
{%- for pin in inputs %}
.param lo_{{ pin }}=0 hi_{{ pin }}=0
{%- endfor %}
{%- for pin in outputs %}
.param cl_{{ pin }}=1e-15
{%- endfor %}
{%- for pin in three_state %}
.param ic_{{ pin }}=0 rhold_{{ pin }}=1e12 hlo_{{ pin }}=0 hhi_{{ pin }}=0
{%- endfor %}

* Supplies
{%- for supply in supplies %}
vsup_{{ supply.pin }} {{ supply.pin }} 0 {{ supply.level }}
{%- endfor %}

* Inputs
{%- for pin in inputs %}
vpin_{{ pin }} {{ pin }} 0 pwl(0 {lo_{{ pin }}} {t0} {lo_{{ pin }}} {t0+full} {hi_{{ pin }}} {t0+full+hold} {hi_{{ pin }}} {t0+2*full+hold} {lo_{{ pin }}})
{%- endfor %}

* Cell and loads
xdut {{ ports | join(" ") }} {{ cell }}
{%- for pin in outputs %}
cload_{{ pin }} {{ pin }} 0 {cl_{{ pin }}}
{%- endfor %}
{%- if three_state %}

* Three-state outputs: a source behind a resistor that either holds the pin
* (1 mOhm) or leaves it to the load (1 TOhm), and the pin's level while the
* operating point is found, so that an enable starts at the other rail
{%- endif %}
{%- for pin in three_state %}
rhold_{{ pin }} {{ pin }} hold_{{ pin }} {rhold_{{ pin }}}
vhold_{{ pin }} hold_{{ pin }} 0 pwl(0 {hlo_{{ pin }}} {t0} {hlo_{{ pin }}} {t0+full} {hhi_{{ pin }}} {t0+full+hold} {hhi_{{ pin }}} {t0+2*full+hold} {hlo_{{ pin }}})
.ic v({{ pin }})={ic_{{ pin }}}
{%- endfor %}

.control
set wr_singlescale
set wr_vecnames
{%- for point in points %}
{% include "point.sp" %}
{%- endfor %}

echo "egwave done"
{%- if not session %}
quit
{%- endif %}
.endc
.end
