* The small cell of fold_small.spice in the form of an RC extraction, each net in pieces NET__PIECE
.subckt fold_small_rc VDD F1 F2 MG
X0 F1__label0xn1 VBP__label1xn2 VDD__label2xn0 VDD sg13_hv_pmos w=3.18u l=1u
Rw0 F1 F1__label0xn1 12.5
Rw1 F2 f2__label3xt4 8.25
Rw2 MG MG__label4xn2 3.0
Cw0 F1__label0xn1 f2__label3xt4 0.25f
Cw1 F1 F2 0.25f
Cw2 F1__label0xn1 VDD__label2xn0 1.25e-15
Cw3 F1 VDD 1e-15
Cw4 f2__label3xt4 VBP__label1xn2 3e-15
Cw5 MG__label4xn2 F1__label0xn1 1e-15
Cw6 MG VSS 4.0e-15
.ends
