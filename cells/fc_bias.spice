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
