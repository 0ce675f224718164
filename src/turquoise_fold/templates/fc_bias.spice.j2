{% from "units.j2" import units -%}
* fc_bias, written by {{ command }} from {{ source }}
* QB1 takes the reference current, QB2 sinks the current of Q11, QB3/QB4 set VCP and QB5/QB6 set VCN.
.subckt fc_bias VDD VSS VBN VBP VCP VCN
{{ units(qb1, "VBN", "VBN", "VSS", "VSS") }}{{ units(qb2, "VBP", "VBN", "VSS", "VSS") -}}
{{ units(qb3, "VCP", "VBN", "VSS", "VSS") }}{{ units(qb4, "VCP", "VCP", "VDD", "VDD") -}}
{{ units(qb5, "VCN", "VBP", "VDD", "VDD") }}{{ units(qb6, "VCN", "VCN", "VSS", "VSS") -}}
.ends fc_bias
