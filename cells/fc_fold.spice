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
