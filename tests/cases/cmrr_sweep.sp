* Common-mode rejection of the unity-gain buffer from a DC sweep of the common mode
VDD vdd 0 3.3
VSS vss 0 0
VINP base 0 1.65

* Both inputs move together, so the output moves only by the offset that the common mode causes
VCMP inp base dc 0
ECMN inn out inp base 1
IREF vdd iref 10u
XDUT vdd vss inp inn out iref fc_ota
CL out 0 1p
.options reltol=1e-9 vntol=1e-14

.control
set num_threads=1
dc VCMP -0.1 0.1 0.01
let slope = (v(out)[20] - v(out)[0]) / 0.2
let cmrr_sweep_db = -20 * log10(abs(slope))
print cmrr_sweep_db
.endc
.end
