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
