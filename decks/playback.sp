* egwave playback deck {{ cell }} {{ corner }} job {{ job }}
* ---------------------------------------------------------------------------
* The extracted cell, driven as in characterisation with one transient an
* output edge, and beside it one ideal source a playback edge that plays the
* sidecar's interpolated waveform in absolute volts into the same load. The
* same meas lines measure both, in the transient of the edge's window.
* ---------------------------------------------------------------------------

{% include "circuit.sp" %}

* Sidecar waveforms, each into the load of its point
{%- for model in sources %}
vmodel_{{ model.name }} {{ model.name }} 0 pwl({{ model.pwl }})
cmodel_{{ model.name }} {{ model.name }} 0 {{ model.load }}
{%- endfor %}

.control
{%- for point in plays %}
{%- for run in point.transients %}

echo "egwave point {{ point.id }}"
{%- for name, value in run.params %}
alterparam {{ name | lower }}={{ value }}
{%- endfor %}
reset
tran {{ point.step }} {{ run.stop }} 0 {{ point.step }}
{%- for line in run.measures %}
{{ line }}
{%- endfor %}
{%- for check in run.checks %}
echo "egwave point {{ check.id }}"
{%- for line in check.measures %}
{{ line }}
{%- endfor %}
{%- endfor %}
destroy all
{%- endfor %}
{%- endfor %}

echo "egwave done"
quit
.endc
.end
