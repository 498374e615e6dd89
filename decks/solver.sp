* egwave solver check deck {{ cell }} {{ corner }} job {{ job }}
* ---------------------------------------------------------------------------
* The extracted cell, driven as in characterisation at one side state, into
* the RC net of one solver case and the capacitance of each receiving pin.
* ---------------------------------------------------------------------------

{% include "circuit.sp" %}

* Net {{ net }}
{%- for line in elements %}
{{ line }}
{%- endfor %}
.control
set wr_singlescale
set wr_vecnames
{%- for point in points %}
{% include "point.sp" %}
{%- endfor %}

echo "egwave done"
quit
.endc
.end
