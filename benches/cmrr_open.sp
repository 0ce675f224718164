* Common-mode rejection of the open-loop amplifier at 10 Hz, differential gain over common-mode gain
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

* The sources hold the differential input of the first run; VINN sits between FB and INN
VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 dc {vcm} ac 0.5
VINN inn fb dc 0 ac -0.5
IREF vdd iref {iref}
XDUT vdd vss inp inn out iref fc_ota
CL out 0 {cl}

* At DC the inductor is a short and the capacitor open, so the operating point is the buffer's. At 10 Hz the
* 1 TH inductor is 63 TOhm, far above the output resistance of about 30 MOhm, and the 1 F capacitor holds FB at
* ground, so the feedback factor is 1 / (w^2 L C) = 2.5e-16 and the loop is open.
LFB out fb 1T
CFB fb 0 1

.control
set num_threads=1

* Differential input, then common-mode input
ac lin 1 10 10
alter vinp acmag=1
alter vinn acmag=1
ac lin 1 10 10

* Gains and their ratio
let differential_gain_db = db(ac1.v(out))
let common_mode_gain_db = db(ac2.v(out))
let cmrr_open_db = differential_gain_db - common_mode_gain_db
print differential_gain_db common_mode_gain_db cmrr_open_db
.endc
.end
