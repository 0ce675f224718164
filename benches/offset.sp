* Input offset of the unity-gain buffer, one mismatch sample
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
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
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc
.end
