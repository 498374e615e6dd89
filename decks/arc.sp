* egwave arc deck {{ cell }} {{ corner }} job {{ job }}
* ---------------------------------------------------------------------------
* Every input is a ramp source whose two levels are parameters, so one job
* holds points of any arc and side state of the cell. The switching input
* rises at t0, holds, then falls, giving both output edges in one transient.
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
