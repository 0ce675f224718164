* Rejection of a 0.1 V, 1 kHz ripple on VDD by the unity-gain buffer, from a transient run
VDD vdd 0 dc 3.3 sin(3.3 0.1 1k)
VSS vss 0 0
VINP inp 0 1.65
IREF vdd iref 10u
XDUT vdd vss inp out out iref fc_ota
CL out 0 1p

* The output's ripple is about 0.15 uV, so the solver's tolerances are far below it
.options reltol=1e-9 vntol=1e-14 abstol=1e-18 nobypass

.control
set num_threads=1
tran 2u 2m 1m 2u

* The 1 kHz component of one whole period, by projection on sine and cosine
linearize v(out)
let phase = 2 * pi * 1k * time
let ac = v(out) - mean(v(out))
let inphase = mean(ac * cos(phase)) * 2
let quadrature = mean(ac * sin(phase)) * 2
let psrr_ripple_db = 20 * log10(0.1 / sqrt(inphase^2 + quadrature^2))
print psrr_ripple_db
.endc
.end
