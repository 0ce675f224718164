* Device sweep of {{ corner }}, written by turquoise-fold lut
.lib cornerMOShv.lib {{ mos }}
.lib cornerRES.lib {{ res }}

* NMOS sees the sources as they are, PMOS through unit-gain inverters.
Vg g 0 0
Vd d 0 0.1
Vb b 0 0
Egp gp 0 g 0 -1
Edp dp 0 d 0 -1
Ebp bp 0 b 0 -1
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} 0 {{ device.bulk }} {{ device.model }} w={{ device.w_um }}u l={{ device.l_um }}u ng=1
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) v(d) {% for device in devices %}{% for quantity in quantities %}@n.x{{ device.name | lower }}.n{{ device.model }}[{{ quantity }}] {% endfor %}{% endfor %}
{% for run in runs %}
option temp={{ run.temp }}
alter Vb dc={{ -run.vsb }}
dc Vg {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }} Vd {{ run.vds.start }} {{ run.vds.stop }} {{ run.vds.step }}
wrdata {{ run.file }} v(g) v(d) {% for device in devices %}{% for quantity in quantities %}@n.x{{ device.name | lower }}.n{{ device.model }}[{{ quantity }}] {% endfor %}{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
