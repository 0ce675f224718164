* fc_pair, written by {{ command }} from {{ source }}
* Q1/Q2 input pair, one instance per unit; dummies are drawn in the layout only.
.subckt fc_pair INP INN F1 F2 TAIL VSS
{% for unit in range(1, q1.units + 1) -%}
XQ1_{{ unit }} F1 INP TAIL VSS {{ q1.model }} w={{ q1.unit_w_um | um }} l={{ q1.l_um | um }} ng=1
{% endfor -%}
{% for unit in range(1, q2.units + 1) -%}
XQ2_{{ unit }} F2 INN TAIL VSS {{ q2.model }} w={{ q2.unit_w_um | um }} l={{ q2.l_um | um }} ng=1
{% endfor -%}
.ends fc_pair
