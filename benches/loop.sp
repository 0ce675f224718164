* Loop gain of the unity-gain buffer by a Tian probe between OUT and INN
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
XDUT vdd vss inp inn out iref fc_ota
CL out 0 {cl}

* The probe carries the loop from OUT to INN; Iprobe injects into OUT
Vprobe out inn dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1

* Voltage injection, then current injection
ac dec 20 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g

* Middlebrook's combination of the two runs: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(out) / ac1.v(inn)
let ti = (1 - ac2.vprobe#branch) / ac2.vprobe#branch
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac dc_gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_at_ugf
print ugf_mhz pm_deg
.endc
.end
