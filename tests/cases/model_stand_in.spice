* Stand-in for fc_ota in tests of the model's benches. A transconductor drives one pole at X, an ideal output
* follows X about mid-rail and clips at fixed levels, the inputs carry fixed capacitances, and VDD draws a fixed
* current whatever the load.
.subckt fc_ota VDD VSS INP INN OUT IREF
GX VSS X INP INN {gm}
RX X VSS {rx}
CX X VSS {cx}
BOUT OUT VSS V = min(max(V(X, VSS) + 1.65, {low}), {high})
CIN INN VSS {cin}
CIP INP VSS {cin}
CDIFF INP INN {cdiff}
IQ VDD VSS {quiescent}
RIREF IREF VSS 80k
.ends fc_ota
