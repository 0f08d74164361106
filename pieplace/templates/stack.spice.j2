{% from "device.j2" import instance %}
{% set group = groups[0] %}
{% set sources, cascodes = group.rows %}
* {{ cell.name }}: {{ cell.about }}
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{{ group.intent.match_line() }}
* bottom row at {{ group.spec.sets[0].length | um }}m
{% for device in sources %}
{{ instance(device) }}
{% endfor %}
* top row, the cascodes, at {{ group.spec.sets[1].length | um }}m
{% for device in cascodes %}
{{ instance(device) }}
{% endfor %}
* dummies at the row ends, gates and outer sides on {{ group.intent.ring }}
{% for device in group.dummies %}
{{ instance(device) }}
{% endfor %}
.ends {{ cell.name }}
