* fc_bias, written by turquoise-fold netlist ota from design/fc_ota.toml
* QB1 takes the reference current, QB2 sinks the current of Q11, QB3/QB4 set VCP and QB5/QB6 set VCN.
.subckt fc_bias VDD VSS VBN VBP VCP VCN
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
XQB4_1 VCP VCP VDD VDD sg13_hv_pmos w=2.11u l=2u ng=1
XQB5_1 VCN VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQB5_2 VCN VBP VDD VDD sg13_hv_pmos w=3.185u l=1u ng=1
XQB6_1 VCN VCN VSS VSS sg13_hv_nmos w=2.71u l=10u ng=1
.ends fc_bias
