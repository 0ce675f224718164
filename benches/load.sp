* Supply current of the unity-gain buffer with 100 kOhm from OUT to VSS, then to VDD, the reference current counted
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

* The load returns through VRAIL, so that VDD carries the block's current alone
VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 {vcm}
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}
RLOAD out rail 100k
VRAIL rail 0 0

.control
set num_threads=1

* The buffer sources the load's current, then sinks it
op
let idd_source_ua = -i(vdd) * 1e6
let load_source_ua = i(vrail) * 1e6
let supply = v(vdd)
alter vrail dc = $&supply
op
let idd_sink_ua = -i(vdd) * 1e6
let load_sink_ua = i(vrail) * 1e6
let idd_source_ua = op1.idd_source_ua
let load_source_ua = op1.load_source_ua
print idd_source_ua load_source_ua idd_sink_ua load_sink_ua
.endc
.end
