{% from "device.j2" import instance %}
{% set group = groups[0] %}
* {{ cell.name }}: {{ cell.about }}
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{{ group.intent.match_line() }}
{% for device in group.members %}
{{ instance(device) }}
{% endfor %}
* dummies at the row ends, gates and outer sides on {{ group.intent.ring }}
{% for device in group.dummies %}
{{ instance(device) }}
{% endfor %}
.ends {{ cell.name }}
