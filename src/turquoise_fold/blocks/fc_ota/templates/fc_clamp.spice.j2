{% from "units.j2" import units, dummies -%}
* fc_clamp, written by {{ command }} from {{ source }}
* The slew clamps Q12/Q13 from VBP to the folding nodes, drawn in the order F1, Q12, VBP, Q13, F2.
.subckt fc_clamp F1 VBP F2 VSS
{{ units(q12, "VBP", "VBP", "F1", "VSS") }}{{ units(q13, "VBP", "VBP", "F2", "VSS") -}}
{{ dummies(dummy_rows) -}}
.ends fc_clamp
