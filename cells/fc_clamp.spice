* fc_clamp, written by turquoise-fold netlist ota from design/fc_ota.toml
* The slew clamps Q12/Q13 from VBP to the folding nodes, drawn in the order F1, Q12, VBP, Q13, F2.
.subckt fc_clamp F1 VBP F2 VSS
XQ12_1 VBP VBP F1 VSS sg13_hv_nmos w=2u l=1u ng=1
XQ13_1 VBP VBP F2 VSS sg13_hv_nmos w=2u l=1u ng=1
XDUMMY_1 F1 VSS F1 VSS sg13_hv_nmos w=2u l=1u ng=1
XDUMMY_2 F2 VSS F2 VSS sg13_hv_nmos w=2u l=1u ng=1
.ends fc_clamp
