{% from "units.j2" import units, dummies -%}
* fc_fold, written by {{ command }} from {{ source }}
* One n-well: the VBP family Q11, Q3, Q4 and QB5, the cascodes Q5/Q6 and the VCP diode QB4.
.subckt fc_fold VDD VBP VCP VCN F1 F2 MG OUT
{{ units(q11, "VBP", "VBP", "VDD", "VDD") }}{{ units(q3, "F1", "VBP", "VDD", "VDD") }}{{ units(q4, "F2", "VBP", "VDD", "VDD") -}}
{{ units(qb5, "VCN", "VBP", "VDD", "VDD") -}}
{{ units(q5, "MG", "VCP", "F1", "VDD") }}{{ units(q6, "OUT", "VCP", "F2", "VDD") -}}
{{ units(qb4, "VCP", "VCP", "VDD", "VDD") -}}
{{ dummies(dummy_rows) -}}
.ends fc_fold
