* egwave arc deck {{ cell }} {{ corner }} job {{ job }}
* ---------------------------------------------------------------------------
* Every input is a ramp source whose two levels are parameters, so one job
* holds points of any arc and side state of the cell. Each output edge of a
* point has a transient of its own, started from the operating point with
* the switching input at its start level and stopped before it moves again.
* ---------------------------------------------------------------------------

{% include "circuit.sp" %}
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
