* Current gain of one device, an AC current into its gate and its drain held by a voltage source
.lib cornerMOShv.lib mos_tt

* The inductor sets the gate's bias and opens above a few MHz, so the AC current all enters the gate.
Vg bias 0 {vg}
Lg bias g 1k
Iin 0 g dc 0 ac 1
Vd d 0 {vd}
Vb b 0 {vb}
XM d g 0 b {model} w=5u l=1u ng=1

.control
set num_threads=1
option temp=27
ac dec 100 1e6 1e11
let gain = mag(i(vd))
meas ac ft_hz when gain=1 fall=1
.endc
.end
