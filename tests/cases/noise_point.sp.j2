* Drain noise of one device at one bias, by .noise, for the tables' noise densities
.lib cornerMOShv.lib mos_tt

* The drain current is sensed by a 0 V source and turned into a voltage by a noiseless CCVS of 1 V per A.
Vg g 0 dc {{ sign * vgs }} ac 1
Vd d 0 {{ sign * vds }}
Vb b 0 {{ -sign * vsb }}
Vs d di 0
XM di g 0 b {{ model }} w={{ w_um }}u l={{ l_um }}u ng=1
Hs sense 0 Vs 1

.control
set num_threads=1
option temp=27
noise v(sense) Vg lin 1 10k 10k
setplot noise1
let drain_noise = onoise_spectrum * onoise_spectrum
print drain_noise
.endc
.end
