{% from "units.j2" import units, dummies -%}
* fc_bias, written by {{ command }} from {{ source }}
* The VBN family: QB1 takes the reference current, QB2 sinks Q11's, QB3 sets VCP, QT feeds the tail; QB6 sets VCN.
.subckt fc_bias VSS VBN VBP VCP VCN TAIL
{{ units(qb1, "VBN", "VBN", "VSS", "VSS") }}{{ units(qb2, "VBP", "VBN", "VSS", "VSS") -}}
{{ units(qb3, "VCP", "VBN", "VSS", "VSS") }}{{ units(qt, "TAIL", "VBN", "VSS", "VSS") -}}
{{ units(qb6, "VCN", "VCN", "VSS", "VSS") -}}
{{ dummies(dummy_rows) -}}
.ends fc_bias
