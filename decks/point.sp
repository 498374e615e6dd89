
echo "egwave point {{ point.id }}"
{%- for run in point.transients %}
{%- for name, value in run.params %}
alterparam {{ name | lower }}={{ value }}
{%- endfor %}
reset
tran {{ point.step }} {{ run.stop }} 0 {{ point.step }}
wrdata {{ run.file }} {{ point.vectors | join(" ") }}
destroy all
{%- endfor %}