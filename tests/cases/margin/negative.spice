* A capacitor of negative value
.subckt negative F1
Cw0 F1 VSS -1e-15
.ends
