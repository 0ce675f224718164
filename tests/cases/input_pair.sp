* Gate capacitances of the input pair's first Q2 unit in the buffer at rest, by the schematic's instance names
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.include ../cells/fc_ota.spice

VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 {vcm}
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
op
echo "cgs_q2 = $&@n.xdut.xpair.xq2_1.nsg13_hv_nmos[cgs]"
echo "cgsol_q2 = $&@n.xdut.xpair.xq2_1.nsg13_hv_nmos[cgsol]"
.endc
.end
