* Start-up of the buffer and its bias network, VDD, VINP and IREF ramped from 0, IREF perhaps late
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.param ramp=10u iref_delay=0 step={min(ramp/100, 20n)}
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

* Each dc value is the source's final value, for the operating point. At iref_delay=0 ngspice warns of
* IREF's repeated time point and keeps today's ramp.
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VSS vss 0 0
VINP inp 0 dc {vcm} pwl(0 0 {ramp} {vcm})
IREF vdd iref dc {iref} pwl(0 0 {iref_delay} 0 {iref_delay+ramp} {iref})
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

* Each case stops 10 us after its ramps end, in steps of up to a hundredth of the ramp and 20 ns at most. As
* the output catches up with the input the folding nodes jump by a volt within some 40 ns, and on the
* RC-extracted block longer steps failed to converge there at some points. The late reference's case, which
* failed so with 20 ns steps too, sets 10 ns steps in its rows.
.tran 10n {iref_delay+ramp+10u} 0 {step} uic

.control
set num_threads=1

* Operating point at the final supply
* VBN is the node iref: IREF is the gate line VBN, and a port has no node of its own inside XDUT.
op
let idd_op = -i(vdd)
let vbp_op = v(vdd) - v(xdut.vbp)
let vcp_op = v(vdd) - v(xdut.vcp)
let vbn_op = v(iref) - v(vss)
let vcn_op = v(xdut.vcn) - v(vss)
set op_plot = $curplot

* The ramp from zero, to 10 us past the end of IREF's ramp
run
let end = time[length(time) - 1] - 1u
let idd = -i(vdd)
let vbp_line = v(vdd) - v(xdut.vbp)
let vcp_line = v(vdd) - v(xdut.vcp)
let vbn_line = v(iref) - v(vss)
let vcn_line = v(xdut.vcn) - v(vss)

* Final values
meas tran idd_final find idd at=$&end
meas tran vbp_final find vbp_line at=$&end
meas tran vcp_final find vcp_line at=$&end
meas tran vbn_final find vbn_line at=$&end
meas tran vcn_final find vcn_line at=$&end

* Settling times
* Each is the last exit from a band of 5 % around the final value, the current's and each line's alike.
let idd_error = abs(idd - idd_final) / idd_final
let vbp_error = abs(vbp_line - vbp_final) / vbp_final
let vcp_error = abs(vcp_line - vcp_final) / vcp_final
let vbn_error = abs(vbn_line - vbn_final) / vbn_final
let vcn_error = abs(vcn_line - vcn_final) / vcn_final
meas tran t_exit when idd_error=0.05 cross=last
meas tran vbp_exit when vbp_error=0.05 cross=last
meas tran vcp_exit when vcp_error=0.05 cross=last
meas tran vbn_exit when vbn_error=0.05 cross=last
meas tran vcn_exit when vcn_error=0.05 cross=last
let t_start_us = t_exit * 1e6
let t_vbp_us = vbp_exit * 1e6
let t_vcp_us = vcp_exit * 1e6
let t_vbn_us = vbn_exit * 1e6
let t_vcn_us = vcn_exit * 1e6
print t_start_us
print t_vbp_us t_vcp_us t_vbn_us t_vcn_us

* Latest line against the current
* compose makes nothing when a time is missing, so no partial pick is printed.
compose line_times values t_vbp_us t_vcp_us t_vbn_us t_vcn_us
let lag_us = vecmax(line_times) - t_start_us
print lag_us

* End of the ramp against the operating point
let idd_stuck = abs(idd_final / {$op_plot}.idd_op - 1)
let vbp_stuck = abs(vbp_final / {$op_plot}.vbp_op - 1)
let vcp_stuck = abs(vcp_final / {$op_plot}.vcp_op - 1)
let vbn_stuck = abs(vbn_final / {$op_plot}.vbn_op - 1)
let vcn_stuck = abs(vcn_final / {$op_plot}.vcn_op - 1)
compose stuck values idd_stuck vbp_stuck vcp_stuck vbn_stuck vcn_stuck
let stuck_pct = 100 * vecmax(stuck)
print stuck_pct
.endc
.end
