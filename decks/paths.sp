* egwave timed paths deck {{ design }} {{ corner }} job {{ job }}
* ---------------------------------------------------------------------------
* The test design with every instance as its extracted cell and every RC net
* as its resistors and capacitors. Each case is one transient from the
* operating point, with the startpoint's ramp and the other inputs' levels
* set by parameters, and a marker in the log before it.
* ---------------------------------------------------------------------------

.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

.param vdd={{ vdd }} t0={{ t0 }} full=1e-11
{%- for input in inputs %}
.param lo_{{ input.name }}=0 hi_{{ input.name }}=0
{%- endfor %}
{%- for output in outputs %}
.param cl_{{ output.name }}=0
{%- endfor %}
{%- for net in three_state %}
.param ic_{{ net.name }}=0
{%- endfor %}

* Supplies
{%- for supply in supplies %}
vsup_{{ supply.pin }} {{ supply.pin }} 0 {{ supply.level }}
{%- endfor %}

* Primary inputs
{%- for input in inputs %}
vin_{{ input.name }} {{ input.node }} 0 pwl(0 {lo_{{ input.name }}} {t0} {lo_{{ input.name }}} {t0+full} {hi_{{ input.name }}})
{%- endfor %}

* Instances
{%- for instance in instances %}
x{{ instance.name }} {{ instance.nodes | join(" ") }} {{ instance.cell }}
{%- endfor %}

* RC nets
{%- for line in elements %}
{{ line }}
{%- endfor %}

* Endpoint loads, and each three-state net's level at the operating point
{%- for output in outputs %}
cload_{{ output.name }} {{ output.node }} 0 {cl_{{ output.name }}}
{%- endfor %}
{%- for net in three_state %}
.ic v({{ net.node }})={ic_{{ net.name }}}
{%- endfor %}

.control
set wr_singlescale
set wr_vecnames
{%- for case in cases %}

echo "egwave point {{ case.id }}"
{%- for name, value in case.params %}
alterparam {{ name }}={{ value }}
{%- endfor %}
reset
tran {{ case.step }} {{ case.stop }} 0 {{ case.step }}
wrdata {{ case.file }} {{ case.vectors | join(" ") }}
destroy all
{%- endfor %}

echo "egwave done"
quit
.endc
.end
