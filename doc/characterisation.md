# Characterisation of fc_ota

Every row of the specification is measured in a unity-gain buffer at 3.3 V into
1 pF, with IREF = 10 uA drawn from VDD and the input at 1.65 V, at the corners
tt, ss, ff, sf and fs (ss with res and cap wcs, ff with bcs) and at -40, 27 and
125 C. These 15 points are the specification's. The figures below are on the
schematic, since fc_ota has no layout yet.

## How each figure is measured

| row | bench | method |
|---|---|---|
| dc_gain, ugf, phase_margin | loop | A Tian probe between OUT and INN. One AC run injects a voltage, one a current, and Middlebrook's formula combines them into the loop gain. The DC gain is read at 1 Hz, the UGF where the gain crosses 0 dB, the phase margin there. |
| supply_current | supply | The current from VDD at the operating point, which holds IREF because the reference is drawn from VDD. The tail current flows through Q3/Q4 and is counted once. |
| slew_rise, slew_fall | slew | A step from 1.4 V to 2.4 V and back with a 1 ns edge. Each rate is the slope between 20 % and 80 % of the output's transition. Falling slew is printed as a positive number. |
| offset_sigma | offset | VOUT - VINP of the buffer at its operating point, one mismatch sample a run. signoff takes the sigma of 40 samples with fixed seeds at each point. |

`signoff run signoff/fc_ota.toml` runs these benches, and `turquoise-fold sim
ota` runs them through `signoff sim` while designing. Two more benches feed no
row. operating_point prints VDS, VDSAT, VGS, VSB and ID of each device's first
unit, and step prints the time constant of the buffer's response to a 10 mV
step.

## Binding rows at the 15 points

These figures are from `signoff run signoff/fc_ota.toml` at this commit, on the
schematic, with 40 samples for the offset. Each row's ROW/schematic item passed.

| point | DC gain (dB) | UGF (MHz) | phase margin (deg) | supply (uA) | slew rise (V/us) | slew fall (V/us) | offset sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 80.02 | 52.49 | 69.73 | 115.80 | 43.74 | 40.81 | 1.78 |
| tt 27 C | 79.93 | 46.61 | 70.09 | 115.42 | 43.97 | 40.88 | 1.78 |
| tt 125 C | 79.59 | 38.52 | 70.48 | 115.01 | 43.84 | 40.92 | 1.78 |
| ss -40 C | 79.97 | 51.26 | 69.96 | 115.05 | 42.68 | 40.43 | 1.78 |
| ss 27 C | 79.88 | 45.54 | 70.30 | 114.74 | 42.85 | 40.52 | 1.77 |
| ss 125 C | 79.54 | 37.66 | 70.69 | 114.42 | 42.96 | 40.54 | 1.78 |
| ff -40 C | 80.06 | 53.80 | 69.47 | 116.62 | 44.81 | 41.21 | 1.78 |
| ff 27 C | 79.97 | 47.73 | 69.85 | 116.15 | 44.90 | 41.25 | 1.78 |
| ff 125 C | 79.63 | 39.42 | 70.23 | 115.65 | 44.54 | 41.39 | 1.78 |
| sf -40 C | 80.04 | 51.96 | 70.01 | 115.73 | 43.88 | 40.77 | 1.79 |
| sf 27 C | 79.94 | 46.14 | 70.35 | 115.36 | 44.09 | 40.85 | 1.78 |
| sf 125 C | 79.60 | 38.14 | 70.74 | 114.96 | 43.90 | 40.87 | 1.79 |
| fs -40 C | 80.01 | 53.04 | 69.44 | 115.89 | 43.56 | 40.86 | 1.77 |
| fs 27 C | 79.92 | 47.09 | 69.81 | 115.49 | 43.78 | 40.92 | 1.77 |
| fs 125 C | 79.59 | 38.91 | 70.20 | 115.07 | 43.75 | 40.97 | 1.77 |

| row | worst | at | specification's limit |
|---|---|---|---|
| DC gain | 79.54 dB | ss 125 C | at least 60 dB |
| UGF | 37.66 MHz | ss 125 C | at least 25 MHz |
| phase margin | 69.44 deg | fs -40 C | at least 60 deg |
| supply current | 116.62 uA | ff -40 C | at most 250 uA |
| slew rate, rising | 42.68 V/us | ss -40 C | at least 20 V/us |
| slew rate, falling | 40.43 V/us | ss -40 C | at least 20 V/us |
| offset sigma | 1.79 mV | sf 125 C | at most 3 mV |

The stretch rows have no bench yet, so they are not measured.

## Offset with 1000 samples

`make mc-long` ran 1000 offset samples at tt and 27 C from seed 1 and gave a
sigma of 2.10 mV, with single samples from -8.90 mV to 5.82 mV. The 40 samples
of the signed row give 1.78 mV at the same point; a sigma from 40 samples
carries a standard error of about 11 %, and these 40 read low.

## Cross-checks

`turquoise-fold check cross` holds two benches against a second method at
tt and 27 C and at the worst points of the ugf, slew_rise and slew_fall rows.
The slew rate times CL is divided by the tail current and by I3, both taken
from the operating_point bench. In this buffer a large step steers the whole
tail current into one side, and the folding source of that side, I3, limits
both edges, so SR x CL / ITAIL is expected near I3 / ITAIL. The check fails
outside 0.6 to 1.0. The UGF is held against 1 / (2 pi tau), where tau is the
time to 63.2 % of the buffer's response to a 10 mV step, within 25 %. With a
phase margin near 70 deg that estimate reads about 13 % low on a two-pole loop.

| point | edge | SR x CL / ITAIL | SR x CL / I3 | I3 / ITAIL |
|---|---|---|---|---|
| tt 27 C | rise | 0.882 | 1.045 | 0.844 |
| tt 27 C | fall | 0.820 | 0.972 | 0.844 |
| ss -40 C | rise | 0.865 | 1.019 | 0.849 |
| ss -40 C | fall | 0.819 | 0.965 | 0.849 |
| ss 125 C | rise | 0.861 | 1.030 | 0.836 |
| ss 125 C | fall | 0.812 | 0.972 | 0.836 |

| point | loop UGF | tau | 1 / (2 pi tau) | difference |
|---|---|---|---|---|
| tt 27 C | 46.61 MHz | 3.663 ns | 43.45 MHz | -6.8 % |
| ss -40 C | 51.26 MHz | 3.334 ns | 47.74 MHz | -6.9 % |
| ss 125 C | 37.66 MHz | 4.519 ns | 35.22 MHz | -6.5 % |

The rising edge runs 2 to 5 % faster than I3 / CL and the falling edge 3 to
4 % slower. What the clamps Q12/Q13 add to each edge is the clamp study's, which
is not run yet (bench:slew_without_clamps on signoff/pending).

## Headroom

`make check-headroom` runs the operating_point bench at the 15 points on the
schematic, through `signoff sim`. It reads each device by its instance name,
which the flat extracted netlist does not keep, so it runs on the schematic
only. Q3/Q4 and Q9/Q10 must keep 100 mV of VDS - VDSAT and every other device
that is on at rest 50 mV. The clamps are off at rest and are not judged.

| device | least VDS - VDSAT | at | limit |
|---|---|---|---|
| Q3 | 151.0 mV | ss -40 C | 100 mV |
| Q4 | 148.2 mV | ss -40 C | 100 mV |
| Q9 | 150.3 mV | ff -40 C | 100 mV |
| Q10 | 157.7 mV | ff -40 C | 100 mV |
| Q7 | 79.8 mV | ff 125 C | 50 mV |
| QT | 504.4 mV | ss 27 C | 50 mV |
| QB1 | 457.4 mV | ff 125 C | 50 mV |
| Q11 | 491.9 mV | ff 125 C | 50 mV |
| QB6 | 641.7 mV | ff 125 C | 50 mV |
| QB4 | 713.8 mV | ff 125 C | 50 mV |
| Q8 | 976.2 mV | ss 125 C | 50 mV |
| Q6 | 1047.9 mV | ff 125 C | 50 mV |

Q1, Q2, Q5, QB2, QB3 and QB5 keep more than 1.7 V at every point. The VDSAT of
the report is PSP's vdss. A test holds it for Q9 and Q3 at tt and 27 C against
the knee of an ID-VDS sweep of the same device at its bias, the VDS at which the
current reaches 95 % of the saturation line, within 15 %.

## Q11 at half width

The faults q11_half_width and q11_half_width_headroom plant Q11 at half width in
half its units, so that I3 doubles. On a copy of the project with that patch,
`turquoise-fold sim ota --bench loop,supply` gave a DC gain of 62.88 dB at ss and
125 C, its worst point, a phase margin of at least 77.97 deg and a supply current
of up to 202.6 uA, and `turquoise-fold check headroom` found Q3 at 14.3 mV and Q4
at 11.8 mV at ss and 125 C. QB5 hangs on VBP, so VCN rises with I3 and keeps
Q9/Q10 saturated (design review L1). signoff's faults check confirms that the
gain row does not catch the patch, which stays on signoff/pending, and the
headroom report does.
