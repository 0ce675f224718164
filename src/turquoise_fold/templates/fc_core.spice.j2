{% from "units.j2" import units -%}
* fc_core, written by {{ command }} from {{ source }}
* Folding sources Q3/Q4 mirrored from the diode Q11, cascodes Q5/Q6, tail QT and the clamps Q12/Q13.
.subckt fc_core VDD VSS VBP VBN VCP TAIL F1 F2 MG OUT
{{ units(q11, "VBP", "VBP", "VDD", "VDD") }}{{ units(q3, "F1", "VBP", "VDD", "VDD") }}{{ units(q4, "F2", "VBP", "VDD", "VDD") -}}
{{ units(q5, "MG", "VCP", "F1", "VDD") }}{{ units(q6, "OUT", "VCP", "F2", "VDD") -}}
{{ units(qt, "TAIL", "VBN", "VSS", "VSS") -}}
{% if clamps -%}
{{ units(q12, "VBP", "VBP", "F1", "VSS") }}{{ units(q13, "VBP", "VBP", "F2", "VSS") -}}
{% endif -%}
.ends fc_core
