* Response of the unity-gain buffer to a 10 mV step, for the time constant of the closed loop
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
VINP inp 0 pulse({vcm-5m} {vcm+5m} 20n 10p 10p 1u 2u)
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
tran 20p 120n

* The time constant of a first-order response is the time to 63.2 % of its final step
meas tran v_start find v(out) at=19n
meas tran v_end find v(out) at=115n
let v63 = v_start + (1 - exp(-1)) * (v_end - v_start)
meas tran t63 when v(out)=$&v63 rise=1
let tau_ns = (t63 - 20.005n) * 1e9
print tau_ns
.endc
.end
