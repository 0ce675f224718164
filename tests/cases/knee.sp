* Output characteristic of one device at a gate bias, for the knee of ID against VDS
.lib cornerMOShv.lib mos_tt
Vg g 0 {vg}
Vd d 0 0
Vb b 0 {vb}
XM d g 0 b {model} w={w}u l={l}u ng=1

.control
set num_threads=1
option temp=27
dc Vd 0 {vd_stop} {vd_step}
let id = abs(i(vd))
wrdata knee.txt id
.endc
.end
