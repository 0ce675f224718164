v {xschem version=3.4.7 file_version=1.2
* A test case: the symbol of fc_ota with the pins INP and INN swapped, which the views tests must catch
}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@INP @@INN @@OUT @@IREF @model"
template="name=x1 model=fc_ota"
spice_sym_def="tcleval(.include [abs_sym_path fc_ota.spice])"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 7 -20 -80 -20 -40 {}
L 7 0 80 0 30 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 30 -60 30 {}
L 7 80 0 60 0 {}
L 7 20 -80 20 -20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INN dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=INP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 17.5 -82.5 22.5 -77.5 {name=IREF dir=in}
T {+} -55 -37.5 0 0 0.2 0.2 {}
T {-} -55 22.5 0 0 0.2 0.2 {}
T {@symname} -45 -6 0 0 0.2 0.2 {}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {VDD} -16 -94 0 0 0.12 0.12 {}
T {VSS} 4 66 0 0 0.12 0.12 {}
T {INP} -76 -44 0 0 0.12 0.12 {}
T {INN} -76 16 0 0 0.12 0.12 {}
T {OUT} 84 -14 0 0 0.12 0.12 {}
T {IREF} 24 -94 0 0 0.12 0.12 {}
