* fc_ota, written by {{ command }} from {{ source }}
* The folded-cascode OTA with its bias network; IREF is the gate line VBN of the bias network.
.subckt fc_ota VDD VSS INP INN OUT IREF
Xpair INP INN F1 F2 TAIL VSS fc_pair
Xmirror MG OUT VCN VSS fc_mirror
Xcore VDD VSS VBP IREF VCP TAIL F1 F2 MG OUT fc_core
Xbias VDD VSS IREF VBP VCP VCN fc_bias
.ends fc_ota
