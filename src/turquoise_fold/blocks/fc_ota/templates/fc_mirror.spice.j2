{% from "units.j2" import units, dummies -%}
* fc_mirror, written by {{ command }} from {{ source }}
* Wide-swing mirror: Q9/Q10 below with gates on MG, cascodes Q7/Q8 above with gates on VCN.
.subckt fc_mirror MG OUT VCN VSS
{{ units(q7, "MG", "VCN", "S7", "VSS") }}{{ units(q8, "OUT", "VCN", "S8", "VSS") }}{{ units(q9, "S7", "MG", "VSS", "VSS") }}{{ units(q10, "S8", "MG", "VSS", "VSS") -}}
{{ dummies(dummy_rows) -}}
.ends fc_mirror
