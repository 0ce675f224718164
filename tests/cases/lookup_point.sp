* One device at one bias: its operating point, and its whole gate capacitance from the gate's AC current
.lib cornerMOShv.lib mos_tt

Vg g 0 {vg} ac 1
Vd d 0 {vd}
Vb b 0 {vb}
XM d g 0 b {model} w={w_um}u l={l_um}u ng=1

.control
set num_threads=1
option temp={temp}
op
echo "ids = $&@n.xm.n{model}[ids]"
echo "gm = $&@n.xm.n{model}[gm]"
echo "cgg = $&@n.xm.n{model}[cgg]"
echo "cgsol = $&@n.xm.n{model}[cgsol]"
echo "cgdol = $&@n.xm.n{model}[cgdol]"
* PSP reports the gate-bulk overlap only as a model parameter, not among the operating point's capacitances.
ac lin 1 1e6 1e6
let gate = -imag(i(vg)) / (2 * pi * 1e6)
echo "gate = $&gate"
.endc
.end
