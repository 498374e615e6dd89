
echo "egwave point {{ point.id }}"
{%- for name, value in point.params %}
alterparam {{ name | lower }}={{ value }}
{%- endfor %}
reset
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
wrdata {{ point.file }} {{ point.vectors | join(" ") }}