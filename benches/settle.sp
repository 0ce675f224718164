* Settling of the unity-gain buffer to 0.5 mV after a step from 1.4 V to 1.9 V
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice
.param tstep=0.2n
.csparam tstep={tstep}

VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 pulse(1.4 1.9 20n 1n 1n 2u 4u)
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
tran $&tstep 150n 0 $&tstep

* From the input edge to the last exit from the band; a run that never leaves it has no exit and fails
meas tran v_final find v(out) at=140n
let error = abs(v(out) - v_final)
meas tran t_exit when error=0.5m cross=last
let t_settle_ns = (t_exit - 20n) * 1e9
print t_settle_ns
.endc
.end
