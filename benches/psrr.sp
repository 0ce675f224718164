* Rejection of ripple on VDD at 1 kHz, referred to the input of the unity-gain buffer
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

* The buffer's gain is one, so the output's ripple is the input-referred one
VDD vdd 0 dc {vdd} ac 1
VSS vss 0 0
VINP inp 0 {vcm}
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
ac lin 1 1k 1k
let psrr_1k_db = -db(v(out))
print psrr_1k_db
.endc
.end
