* Common-mode rejection of the unity-gain buffer at 10 Hz
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

* The common-mode source sits in series with both inputs, so the loop holds the differential input
VDD vdd 0 {vdd}
VSS vss 0 0
VINP base 0 {vcm}
VCMP inp base dc 0 ac 1
VCMN inn out dc 0 ac 1
IREF vdd iref {iref}
XDUT vdd vss inp inn out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
ac lin 1 10 10
let cmrr_db = -db(v(out))
print cmrr_db
.endc
.end
