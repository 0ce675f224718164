* Stand-in for fc_ota in tests of the start-up bench's measures. The load current and each bias line ramp from 0
* to their final values by the times given, and the dc values are their operating point. The bench's
* measures read VDD - VBP, VDD - VCP, VBN (the node IREF) and VCN.
.subckt fc_ota VDD VSS INP INN OUT IREF
Iload VDD VSS dc {load_op} pwl(0 0 {load_time} {load_final})
Vbp VDD VBP dc {vbp_op} pwl(0 0 {vbp_time} {vbp_final})
Vcp VDD VCP dc {vcp_op} pwl(0 0 {vcp_time} {vcp_final})
Vbn IREF VSS dc {vbn_op} pwl(0 0 {vbn_time} {vbn_final})
Vcn VCN VSS dc {vcn_op} pwl(0 0 {vcn_time} {vcn_final})
Rout OUT INP 1k
.ends fc_ota
