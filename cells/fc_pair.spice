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
