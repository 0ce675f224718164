* fc_mirror, written by {{ command }} from {{ source }}
* Wide-swing mirror: Q9/Q10 below with gates on MG, cascodes Q7/Q8 above with gates on VCN.
.subckt fc_mirror MG OUT VCN VSS
{% for unit in range(1, q7.units + 1) -%}
XQ7_{{ unit }} MG VCN S7 VSS {{ q7.model }} w={{ q7.unit_w_um | um }} l={{ q7.l_um | um }} ng=1
{% endfor -%}
{% for unit in range(1, q8.units + 1) -%}
XQ8_{{ unit }} OUT VCN S8 VSS {{ q8.model }} w={{ q8.unit_w_um | um }} l={{ q8.l_um | um }} ng=1
{% endfor -%}
{% for unit in range(1, q9.units + 1) -%}
XQ9_{{ unit }} S7 MG VSS VSS {{ q9.model }} w={{ q9.unit_w_um | um }} l={{ q9.l_um | um }} ng=1
{% endfor -%}
{% for unit in range(1, q10.units + 1) -%}
XQ10_{{ unit }} S8 MG VSS VSS {{ q10.model }} w={{ q10.unit_w_um | um }} l={{ q10.l_um | um }} ng=1
{% endfor -%}
.ends fc_mirror
