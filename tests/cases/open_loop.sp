* The open-loop amplifier with INN at mid-rail and INP swept across the rails, then stepped across them
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.include ../cells/fc_ota.spice

VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 dc {vcm} pulse(0 {vdd} 1u 10n 10n 1u 2u)
VINN inn 0 {vcm}
IREF vdd iref {iref}
XDUT vdd vss inp inn out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
dc vinp 0 3.3 0.01
let dc_high_v = vecmax(v(out))
let dc_low_v = vecmin(v(out))
tran 1n 4u
let step_high_v = vecmax(v(out))
let step_low_v = vecmin(v(out))
let dc_high_v = dc1.dc_high_v
let dc_low_v = dc1.dc_low_v
print dc_high_v dc_low_v step_high_v step_low_v
.endc
.end
