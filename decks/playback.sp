* egwave playback deck {{ cell }} {{ corner }} job {{ job }}
* ---------------------------------------------------------------------------
* The extracted cell, driven as in characterisation, and beside it one ideal
* source a playback point that plays the sidecar's interpolated waveform in
* absolute volts into the same load. One set of meas lines measures both.
* ---------------------------------------------------------------------------

{% include "circuit.sp" %}

* Sidecar waveforms, each into the load of its point
{%- for model in sources %}
vmodel_{{ model.name }} {{ model.name }} 0 pwl({{ model.pwl }})
cmodel_{{ model.name }} {{ model.name }} 0 {{ model.load }}
{%- endfor %}

.control
{%- for point in plays %}

echo "egwave point {{ point.id }}"
{%- for name, value in point.params %}
alterparam {{ name | lower }}={{ value }}
{%- endfor %}
reset
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{%- for line in point.measures %}
{{ line }}
{%- endfor %}
{%- for check in point.checks %}
echo "egwave point {{ check.id }}"
{%- for line in check.measures %}
{{ line }}
{%- endfor %}
{%- endfor %}
{%- endfor %}

echo "egwave done"
quit
.endc
.end
