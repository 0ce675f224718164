* fc_ota, written by turquoise-fold views ota from design/fc_ota.toml: the schematic netlists of its cells
* fc_pair, written by turquoise-fold netlist ota from design/fc_ota.toml
* Q1/Q2 input pair, one instance per unit, and the dummies at the rows' ends.
.subckt fc_pair INP INN F1 F2 TAIL VSS
XQ1_1 F1 INP TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ1_2 F1 INP TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ1_3 F1 INP TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ1_4 F1 INP TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ1_5 F1 INP TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ1_6 F1 INP TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ1_7 F1 INP TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ1_8 F1 INP TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ2_1 F2 INN TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ2_2 F2 INN TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ2_3 F2 INN TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ2_4 F2 INN TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ2_5 F2 INN TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ2_6 F2 INN TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ2_7 F2 INN TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XQ2_8 F2 INN TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XDUMMY_1 TAIL VSS TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XDUMMY_2 TAIL VSS TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XDUMMY_3 TAIL VSS TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
XDUMMY_4 TAIL VSS TAIL VSS sg13_hv_nmos w=4.445u l=1u ng=1
.ends fc_pair

* fc_mirror, written by turquoise-fold netlist ota from design/fc_ota.toml
* Wide-swing mirror: Q9/Q10 below with gates on MG, cascodes Q7/Q8 above with gates on VCN.
.subckt fc_mirror MG OUT VCN VSS
XQ7_1 MG VCN S7 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XQ7_2 MG VCN S7 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XQ7_3 MG VCN S7 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XQ7_4 MG VCN S7 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XQ8_1 OUT VCN S8 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XQ8_2 OUT VCN S8 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XQ8_3 OUT VCN S8 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XQ8_4 OUT VCN S8 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XQ9_1 S7 MG VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XQ9_2 S7 MG VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XQ9_3 S7 MG VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XQ9_4 S7 MG VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XQ10_1 S8 MG VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XQ10_2 S8 MG VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XQ10_3 S8 MG VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XQ10_4 S8 MG VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=3.255u l=2u ng=1
XDUMMY_3 S7 VSS S7 VSS sg13_hv_nmos w=3.82u l=1u ng=1
XDUMMY_4 S7 VSS S7 VSS sg13_hv_nmos w=3.82u l=1u ng=1
.ends fc_mirror

* fc_fold, written by turquoise-fold netlist ota from design/fc_ota.toml
* One n-well: the VBP family Q11, Q3, Q4 and QB5, the cascodes Q5/Q6 and the VCP diode QB4.
.subckt fc_fold VDD VBP VCP VCN F1 F2 MG OUT
XQ11_1 VBP VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ11_2 VBP VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ11_3 VBP VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ11_4 VBP VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_1 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_2 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_3 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_4 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_5 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_6 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_7 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_8 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_9 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_10 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_11 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_12 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_13 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_14 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_15 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ3_16 F1 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_1 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_2 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_3 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_4 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_5 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_6 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_7 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_8 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_9 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_10 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_11 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_12 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_13 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_14 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_15 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ4_16 F2 VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQB5_1 VCN VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQB5_2 VCN VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQ5_1 MG VCP F1 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XQ5_2 MG VCP F1 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XQ5_3 MG VCP F1 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XQ5_4 MG VCP F1 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XQ6_1 OUT VCP F2 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XQ6_2 OUT VCP F2 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XQ6_3 OUT VCP F2 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XQ6_4 OUT VCP F2 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XQB4_1 VCP VCP VDD VDD sg13_hv_pmos w=3.52u l=4u ng=1
XDUMMY_1 VCN VDD VCN VDD sg13_hv_pmos w=3.185u l=1u ng=1
XDUMMY_2 VDD VDD VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XDUMMY_3 VDD VDD VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XDUMMY_4 VCN VDD VCN VDD sg13_hv_pmos w=3.185u l=1u ng=1
XDUMMY_5 F1 VDD F1 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XDUMMY_6 F2 VDD F2 VDD sg13_hv_pmos w=2.965u l=0.5u ng=1
XDUMMY_7 VDD VDD VDD VDD sg13_hv_pmos w=3.52u l=4u ng=1
XDUMMY_8 VCP VDD VCP VDD sg13_hv_pmos w=3.52u l=4u ng=1
.ends fc_fold

* fc_bias, written by turquoise-fold netlist ota from design/fc_ota.toml
* The VBN family: QB1 takes the reference current, QB2 sinks Q11's, QB3 sets VCP, QT feeds the tail; QB6 sets VCN.
.subckt fc_bias VSS VBN VBP VCP VCN TAIL
XQB1_1 VBN VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB1_2 VBN VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB1_3 VBN VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB1_4 VBN VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB2_1 VBP VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB2_2 VBP VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB2_3 VBP VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB2_4 VBP VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB3_1 VCP VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB3_2 VCP VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_1 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_2 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_3 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_4 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_5 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_6 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_7 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_8 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_9 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_10 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_11 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_12 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_13 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_14 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_15 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_16 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_17 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_18 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_19 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQT_20 TAIL VBN VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XQB6_1 VCN VCN VSS VSS sg13_hv_nmos w=2.71u l=10u ng=1
XDUMMY_1 VBP VSS VBP VSS sg13_hv_nmos w=2.075u l=2u ng=1
XDUMMY_2 VCP VSS VCP VSS sg13_hv_nmos w=2.075u l=2u ng=1
XDUMMY_3 VBP VSS VBP VSS sg13_hv_nmos w=2.075u l=2u ng=1
XDUMMY_4 VSS VSS VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XDUMMY_5 VSS VSS VSS VSS sg13_hv_nmos w=2.075u l=2u ng=1
XDUMMY_6 VBP VSS VBP VSS sg13_hv_nmos w=2.075u l=2u ng=1
XDUMMY_7 VCP VSS VCP VSS sg13_hv_nmos w=2.075u l=2u ng=1
XDUMMY_8 VBP VSS VBP VSS sg13_hv_nmos w=2.075u l=2u ng=1
XDUMMY_9 VSS VSS VSS VSS sg13_hv_nmos w=2.71u l=10u ng=1
XDUMMY_10 VCN VSS VCN VSS sg13_hv_nmos w=2.71u l=10u ng=1
.ends fc_bias

* fc_clamp, written by turquoise-fold netlist ota from design/fc_ota.toml
* The slew clamps Q12/Q13 from VBP to the folding nodes, drawn in the order F1, Q12, VBP, Q13, F2.
.subckt fc_clamp F1 VBP F2 VSS
XQ12_1 VBP VBP F1 VSS sg13_hv_nmos w=2u l=1u ng=1
XQ13_1 VBP VBP F2 VSS sg13_hv_nmos w=2u l=1u ng=1
XDUMMY_1 F1 VSS F1 VSS sg13_hv_nmos w=2u l=1u ng=1
XDUMMY_2 F2 VSS F2 VSS sg13_hv_nmos w=2u l=1u ng=1
.ends fc_clamp

* fc_ota, written by turquoise-fold netlist ota from design/fc_ota.toml
* The folded-cascode OTA with its bias network; IREF is the gate line VBN of the bias network.
.subckt fc_ota VDD VSS INP INN OUT IREF
Xpair INP INN F1 F2 TAIL VSS fc_pair
Xmirror MG OUT VCN VSS fc_mirror
Xfold VDD VBP VCP VCN F1 F2 MG OUT fc_fold
Xbias VSS IREF VBP VCP VCN TAIL fc_bias
Xclamp F1 VBP F2 VSS fc_clamp
.ends fc_ota
