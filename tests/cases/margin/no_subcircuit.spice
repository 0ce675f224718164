* Capacitors without a subcircuit
Cw0 F1 VSS 2f
