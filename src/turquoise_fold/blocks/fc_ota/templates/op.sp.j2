* Operating point of the buffer at {{ corner }} and {{ temp }} C for the prediction check, written by turquoise-fold size ota
.lib cornerMOShv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
{% for cell in cells -%}
.include {{ cell }}
{% endfor %}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VINP inp 0 {{ vcm }}
IREF vdd iref {{ iref }}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {{ cl }}

.control
set num_threads=1
option temp={{ temp }}
op
{% for node, vector in nodes.items() -%}
echo "node_{{ node }} = $&v({{ vector }})"
{% endfor -%}
{% for unit, path in units -%}
echo "gm_{{ unit }} = $&@n.{{ path }}[gm]"
{% endfor -%}
{% for name, path in firsts -%}
echo "vds_{{ name }} = $&@n.{{ path }}[vds]"
echo "vdss_{{ name }} = $&@n.{{ path }}[vdss]"
{% endfor -%}
.endc
.end
