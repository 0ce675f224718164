* Start-up of the buffer and its bias network, VDD and IREF ramped together from 0 over 10 us
.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
VINP inp 0 pwl(0 0 10u {vdd/2})
IREF vdd iref pwl(0 0 10u 10u)
XDUT vdd vss inp out out iref fc_ota
CL out 0 1p

.control
set num_threads=1
tran 10n 40u uic

* Time until the supply current stays within 5 % of its final value
let idd = -i(vdd)
meas tran idd_final find idd at=39u
let error = abs(idd - idd_final) / idd_final
meas tran t_exit when error=0.05 cross=last
let t_start_us = t_exit * 1e6
print t_start_us

* The bias lines, each at 95 % of its final value
meas tran vbp_final find v(xdut.vbp) at=39u
meas tran vcp_final find v(xdut.vcp) at=39u
meas tran vcn_final find v(xdut.vcn) at=39u
let vbp_95 = 0.95 * vbp_final
let vcp_95 = 0.95 * vcp_final
let vcn_95 = 0.95 * vcn_final
meas tran vbp_time when v(xdut.vbp)=$&vbp_95 cross=last
meas tran vcp_time when v(xdut.vcp)=$&vcp_95 cross=last
meas tran vcn_time when v(xdut.vcn)=$&vcn_95 cross=last
let t_vbp_us = vbp_time * 1e6
let t_vcp_us = vcp_time * 1e6
let t_vcn_us = vcn_time * 1e6
print t_vbp_us t_vcp_us t_vcn_us
.endc
.end
