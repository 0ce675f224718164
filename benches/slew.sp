* Large-step slew rate of the unity-gain buffer, 1.4 V to 2.4 V and back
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
VINP inp 0 pulse(1.4 2.4 50n 1n 1n 0.4u 4u)
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
tran 1n 1u

* Slope between 20 % and 80 % of each output transition
meas tran rise_start when v(out)=1.6 rise=1
meas tran rise_end when v(out)=2.2 rise=1
meas tran fall_start when v(out)=2.2 fall=1
meas tran fall_end when v(out)=1.6 fall=1
let rise_vus = 0.6 / (rise_end - rise_start) / 1e6
let fall_vus = 0.6 / (fall_end - fall_start) / 1e6
print rise_vus fall_vus
.endc
.end
