{#- ---------------------------------------------------------------------------
    circuit.sp  the cell, its supplies, input ramps and loads, shared by arc.sp
    and playback.sp
    --------------------------------------------------------------------------- -#}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

.param vdd={{ vdd }} t0={{ t0 }} full=1e-11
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
vpin_{{ pin }} {{ pin }} 0 pwl(0 {lo_{{ pin }}} {t0} {lo_{{ pin }}} {t0+full} {hi_{{ pin }}})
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
vhold_{{ pin }} hold_{{ pin }} 0 pwl(0 {hlo_{{ pin }}} {t0} {hlo_{{ pin }}} {t0+full} {hhi_{{ pin }}})
.ic v({{ pin }})={ic_{{ pin }}}
{%- endfor %}
