* Large step of the unity-gain buffer with the folding nodes watched, for the clamp study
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
VINP inp 0 pulse(1.4 2.4 50n 1n 1n 1.2u 4u)
IREF vdd iref {iref}
XDUT vdd vss inp out out iref fc_ota
CL out 0 {cl}

.control
set num_threads=1
tran 0.5n 2.5u

* Slope between 20 % and 80 % of each output transition, as the slew bench takes it
meas tran rise_start when v(out)=1.6 rise=1
meas tran rise_end when v(out)=2.2 rise=1
meas tran fall_start when v(out)=2.2 fall=1
meas tran fall_end when v(out)=1.6 fall=1
let rise_vus = 0.6 / (rise_end - rise_start) / 1e6
let fall_vus = 0.6 / (fall_end - fall_start) / 1e6
print rise_vus fall_vus

* Each folding node after each edge: its lowest voltage, and the time until it last leaves 50 mV of rest
meas tran f1_rest find v(xdut.f1) at=45n
meas tran f2_rest find v(xdut.f2) at=45n
let f1_error = abs(v(xdut.f1) - f1_rest)
let f2_error = abs(v(xdut.f2) - f2_rest)
meas tran f1_low_rise_v min v(xdut.f1) from=50n to=1.25u
meas tran f2_low_rise_v min v(xdut.f2) from=50n to=1.25u
meas tran f1_low_fall_v min v(xdut.f1) from=1.25u to=2.45u
meas tran f2_low_fall_v min v(xdut.f2) from=1.25u to=2.45u
meas tran f1_away_rise max f1_error from=50n to=1.25u
meas tran f2_away_rise max f2_error from=50n to=1.25u
meas tran f1_away_fall max f1_error from=1.25u to=2.45u
meas tran f2_away_fall max f2_error from=1.25u to=2.45u

* A node that never leaves the band has nothing to recover from, which counts as zero
let f1_recovery_rise_ns = 0
let f2_recovery_rise_ns = 0
let f1_recovery_fall_ns = 0
let f2_recovery_fall_ns = 0
if f1_away_rise > 0.05
  meas tran f1_back_rise when f1_error=0.05 cross=last from=50n to=1.25u
  let f1_recovery_rise_ns = (f1_back_rise - 50n) * 1e9
end
if f2_away_rise > 0.05
  meas tran f2_back_rise when f2_error=0.05 cross=last from=50n to=1.25u
  let f2_recovery_rise_ns = (f2_back_rise - 50n) * 1e9
end
if f1_away_fall > 0.05
  meas tran f1_back_fall when f1_error=0.05 cross=last from=1.25u to=2.45u
  let f1_recovery_fall_ns = (f1_back_fall - 1.25u) * 1e9
end
if f2_away_fall > 0.05
  meas tran f2_back_fall when f2_error=0.05 cross=last from=1.25u to=2.45u
  let f2_recovery_fall_ns = (f2_back_fall - 1.25u) * 1e9
end
print f1_recovery_rise_ns f2_recovery_rise_ns f1_recovery_fall_ns f2_recovery_fall_ns
.endc
.end
