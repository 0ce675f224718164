* Output swing of the OTA in a gain of -1, where the open-loop gain stays above half its peak
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

* 1 GOhm keeps the feedback network from loading the output (design review R8)
VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 {vcm}
VIN in 0 {vcm}
RIN in inn 1g
RF out inn 1g
IREF vdd iref {iref}
XDUT vdd vss inp inn out iref fc_ota
CL out 0 {cl}
.options reltol=1e-6 vntol=1e-10

.control
set num_threads=1
dc VIN 0.05 3.25 0.01

* Open-loop gain from VOUT against VINP - VINN along the sweep
let vd = v(inp) - v(inn)
let gain = abs(deriv(v(out)) / deriv(vd))
let gain_db = db(gain)
let half = vecmax(gain) / 2
meas dc gain_mid_db find gain_db when v(out)=v(inp)
meas dc out_high_v find v(out) when gain=$&half rise=1
meas dc out_low_v find v(out) when gain=$&half fall=last
print gain_mid_db out_high_v out_low_v
.endc
.end
