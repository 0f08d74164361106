{% from "device.j2" import instance %}
{% set group = groups[0] %}
{% set first, second = group.members %}
* {{ cell.name }}: {{ cell.about }}
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{{ group.intent.match_line() }}
{{ instance(first) }}
{{ instance(second) }}
* dummies at the row ends, gates and outer sides on {{ group.intent.ring }}
{% for device in group.dummies %}
{{ instance(device) }}
{% endfor %}
.ends {{ cell.name }}
