{% from "units.j2" import units, dummies -%}
* fc_pair, written by {{ command }} from {{ source }}
* Q1/Q2 input pair, one instance per unit, and the dummies at the rows' ends.
.subckt fc_pair INP INN F1 F2 TAIL VSS
{{ units(q1, "F1", "INP", "TAIL", "VSS") }}{{ units(q2, "F2", "INN", "TAIL", "VSS") -}}
{{ dummies(dummy_rows) -}}
.ends fc_pair
