* Non-inverting amplifier of gain 2 with 100 kOhm resistors: bandwidth, peaking, input capacitance and output limits
.param vdd=3.3 cl=1p iref=10u vcm=1.65
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/fc_pair.spice
.include ../cells/fc_mirror.spice
.include ../cells/fc_fold.spice
.include ../cells/fc_bias.spice
.include ../cells/fc_clamp.spice
.include ../cells/fc_ota.spice

* RG returns to the common-mode level, so the output spans both rails within the input range
VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 dc {vcm} ac 1
VREF ref 0 {vcm}
RG ref inn 100k
RF out inn 100k
IINJ 0 inn dc 0 ac 0
IREF vdd iref {iref}
XDUT vdd vss inp inn out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1

* Closed-loop response from INP
ac dec 20 1 1g
let gain_db = db(v(out))
meas ac low_db find gain_db at=1
meas ac top_db max gain_db
let corner_db = low_db - 3
meas ac bw_hz when gain_db=$&corner_db fall=last
let bw_mhz = bw_hz / 1e6
let peaking_db = top_db - low_db
print bw_mhz peaking_db

* The block's input admittance at INN at 1 MHz, first with INP driven, then with a current into INN and INP held.
* The current into the block at INN is the injected one less what RG and RF carry away.
ac lin 1 1meg 1meg
alter vinp acmag=0
alter iinj acmag=1
ac lin 1 1meg 1meg
let into_driven = -ac2.v(inn) / 100k - (ac2.v(inn) - ac2.v(out)) / 100k
let into_held = 1 - ac3.v(inn) / 100k - (ac3.v(inn) - ac3.v(out)) / 100k
let y_nn = into_held / ac3.v(inn)
let y_np = into_driven - y_nn * ac2.v(inn)
let omega = 2 * pi * 1e6
let cdiff_ff = -imag(y_np) / omega * 1e15
let cin_ff = imag(y_nn) / omega * 1e15 - cdiff_ff
print cin_ff cdiff_ff

* The input swept over its range; the output current at each limit is what RF and RG carry to REF
dc vinp 0.25 3.05 0.01
let driven_high_v = vecmax(v(out))
let driven_low_v = vecmin(v(out))
let driven_high_ua = (driven_high_v - v(ref)[0]) / 200k * 1e6
let driven_low_ua = (driven_low_v - v(ref)[0]) / 200k * 1e6
let vdd_v = v(vdd)[0]
print driven_high_v driven_low_v driven_high_ua driven_low_ua vdd_v
.endc
.end
