* fc_ota, written by {{ command }} from {{ source }}
* The folded-cascode OTA with its bias network; IREF is the gate line VBN of the bias network.
.subckt fc_ota VDD VSS INP INN OUT IREF
Xpair INP INN F1 F2 TAIL VSS fc_pair
Xmirror MG OUT VCN VSS fc_mirror
Xfold VDD VBP VCP VCN F1 F2 MG OUT fc_fold
Xbias VSS IREF VBP VCP VCN TAIL fc_bias
{% if clamps -%}
Xclamp F1 VBP F2 VSS fc_clamp
{% endif -%}
{% for name, (first, second, value) in loads.items() -%}
C{{ name }} {{ first }} {{ second }} {{ "%.4g" | format(value) }}f
{% endfor -%}
.ends fc_ota
