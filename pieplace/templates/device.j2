{% macro instance(device) -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.width | um }} l={{ device.length | um }} ng={{ device.fingers }}
{%- endmacro %}
