* A capacitor line whose value can't be read
.subckt garbled F1 F2
Cw0 F1 VSS 2.1x
.ends
