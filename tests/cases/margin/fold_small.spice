* A small extracted cell in the form that signoff extract writes, for the margin tests
.subckt fold_small VDD F1 F2 MG
X0 F1 VBP VDD VDD sg13_hv_pmos w=3.18u l=1u
Cw0 F1 F2 0.5f
Cw1 F1 VDD 2.25e-15
Cw2 F2 VBP 3e-15
Cw3 MG F1 1e-15
Cw4 MG VSS 4.0e-15
.ends
