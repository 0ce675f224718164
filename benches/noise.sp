* Noise of the unity-gain buffer, referred to its input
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
VINP inp 0 dc {vcm} ac 1
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1

* One frequency a run, so that each spectrum holds just that point
noise v(out) vinp lin 1 10k 10k
let vn_10k_nv = inoise_spectrum * 1e9
print vn_10k_nv
noise v(out) vinp lin 1 1meg 1meg
let vn_1m_nv = inoise_spectrum * 1e9
print vn_1m_nv
.endc
.end
