{#- One kit device per unit: d g s b of the device, named X<device>_<unit> -#}
{% macro units(device, d, g, s, b) -%}
{% for unit in range(1, device.units + 1) -%}
X{{ device.name }}_{{ unit }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device.model }} w={{ device.unit_w_um | um }} l={{ device.l_um | um }} ng=1
{% endfor -%}
{% endmacro %}

{#- The layout's dummy fingers, gate and body on the rail: d g s b, named XDUMMY_<n> -#}
{% macro dummies(rows) -%}
{% for row in rows -%}
XDUMMY_{{ loop.index }} {{ row.drain }} {{ row.rail }} {{ row.source }} {{ row.rail }} {{ row.device.model }} w={{ row.device.unit_w_um | um }} l={{ row.device.l_um | um }} ng=1
{% endfor -%}
{% endmacro %}
