# Sizing of fc_ota

The sizing step reads the device tables of `make lut` and writes
design/fc_ota.toml. This note records how the tables are looked up between
their grid points, how accurate that is, how the cascode bias diodes are sized,
and the headroom that the sizing gives every device.

## Lookup between grid points

The tables hold each quantity over temperature, L, W, VSB, VDS and VGS. The
sizing always asks for a temperature and an L of the grid, but its VGS, VDS, VSB
and unit width fall between grid points. The lookup interpolates linearly in
temperature, L, 1/W and VSB, and along VDS and VGS it fits a monotone cubic
(PCHIP) to the two grid points on each side. ID/W, gm/ID, gm/gds, fT and the
capacitances are interpolated as logarithms, because they change by decades
from weak to strong inversion. Width is interpolated in 1/W, because the
narrow-width effect goes with 1/W. At L = 0.5 um, sg13_hv_nmos changes its
narrow-width slope at 2.5 um, so the tables hold that width beside the unit
floor and ceiling.

fT is gm over 2 pi times the whole gate capacitance. PSP reports the overlap
capacitances apart from cgg, and without them fT read about 28 % high.

## Accuracy against off-grid points

tests/cases/off_grid_points.csv holds 30 points of each device, written by
tests/cases/off_grid.py with seed 9. Each point lies at an L of 0.5, 1 or 2 um
and at -40, 27 or 125 C, off every grid line in VGS, VDS, VSB and W, from weak
inversion (gm/ID up to 42) to strong inversion (gm/ID near 2). Each was
simulated at mos_tt by a deck of its own at the device's real polarity, with
VGS set from the point's own threshold.

The table below gives the median and the largest error of each quantity over a
device's points. "Before" is the lookup and the tables of commit faffcc3 (linear
in every axis, one width of 5 um, VSB in 0.25 V and 0.5 V steps, fT without the
overlaps), run on this fixture against a typ table of that commit's `make lut`.
"After" is tests/test_lookup_accuracy.py on the tables of this commit, which
prints every point's error.

| device | quantity | before, median | before, largest | after, median | after, largest |
|---|---|---|---|---|---|
| sg13_hv_nmos | ID/W | 10.3 % | 284 % | 0.17 % | 3.09 % |
| sg13_hv_nmos | gm/ID | 2.16 % | 10.3 % | 0.08 % | 1.43 % |
| sg13_hv_nmos | gm/gds | 1.86 % | 24.3 % | 0.06 % | 1.08 % |
| sg13_hv_nmos | fT | 41.0 % | 339 % | 0.20 % | 2.24 % |
| sg13_hv_pmos | ID/W | 4.16 % | 845 % | 0.19 % | 2.90 % |
| sg13_hv_pmos | gm/ID | 1.56 % | 12.9 % | 0.03 % | 1.37 % |
| sg13_hv_pmos | gm/gds | 1.47 % | 12.3 % | 0.04 % | 0.87 % |
| sg13_hv_pmos | fT | 13.2 % | 286 % | 0.20 % | 3.23 % |

The goals are a median under 2 % for every quantity and a largest error under
5 % for ID/W, gm/ID and gm/gds and under 10 % for fT. The test fails on a median
that misses its goal, and a point over its largest-error goal must be listed in
signoff/pending. No point is over its goal now.

A second simulation holds fT in tests/test_lut.py. An AC current drives the gate
of one device at the bias of the table's point, and fT is where the drain
current falls to the gate current. At L = 1 um and W = 5 um the table's fT lies
6 % below that frequency for both devices, against a tolerance of 10 %.

## Units, families and the bias diodes

Every device is sized in the units that the layout draws, between the unit
floor of 2 um and the ceiling of 5 um, and the table is read at that unit width.
The mirror families and matched groups share their reference's model, L and
unit width (README, Sizing). QB4 and QB6 carry 5 uA at a high VGS, so a diode of
L = 2 um would be narrower than the floor. Each takes the shortest L of the
tables from 2 um up at which a drawable width reaches its VGS.

The operating point is solved at each of the 15 points with the mirrors' own
currents. The branch currents of QB2, QB3 and QB5 follow their VDS, so at tt and
27 C Q11 and the bias diodes carry 5 to 8 % more than their nominal 10 uA and
5 uA, and I3 is 42 uA. QB6 is sized for the least VCN that leaves
Q9/Q10 0.15 V at every point, and QB4 for the least VSG that leaves Q3/Q4 0.15 V
after that. QB6 would move inside the window that Q7's 0.05 V leaves if the
least VCN crossed it; it does not on this design.

| device | W (um) | L (um) | units |
|---|---|---|---|
| QB4 | 2.11 | 2 | 1 |
| QB6 | 2.71 | 10 | 1 |
| QB1:QB2:QB3:QT | 8.30, 8.30, 4.15, 41.5 | 2 | 4:4:2:20 of 2.075 um |
| Q11:Q3:Q4:QB5 | 12.74, 50.96, 50.96, 6.37 | 1 | 4:16:16:2 of 3.185 um |

## Headroom

The sizing prints VDS - VDSAT of every device at its worst of the 15 points, and
design/fc_ota.toml keeps it. These figures are from `make size` on the tables of
`make lut` of this commit.

| device | least VDS - VDSAT | at | designed to |
|---|---|---|---|
| Q3, Q4 | 150 mV | ss and -40 C | 150 mV |
| Q9, Q10 | 150 mV | ff and -40 C | 150 mV |
| Q7 | 80 mV | ff and 125 C | 50 mV |
| Q8 | 985 mV | ss and 125 C | 50 mV |
| Q5 | 1.88 V | ss and 125 C | 50 mV |
| Q6 | 1.04 V | ff and 125 C | 50 mV |
| Q1, Q2 | 1.85 V | ff and 125 C | 50 mV |
| QT | 504 mV | ss and 27 C | 50 mV |

The prediction check of the same run holds these at tt and 27 C against
ngspice's operating point of the typical buffer, with the bias lines.

| figure | predicted | ngspice |
|---|---|---|
| VDS - VDSAT of Q3 | 169.0 mV | 169.3 mV |
| VDS - VDSAT of Q4 | 169.0 mV | 166.1 mV |
| VDS - VDSAT of Q9 | 165.9 mV | 165.8 mV |
| VDS - VDSAT of Q10 | 165.9 mV | 173.1 mV |
| VDS - VDSAT of Q7 | 277.3 mV | 277.4 mV |
| VBP | 2.439 V | 2.439 V |
| VCP | 2.064 V | 2.064 V |
| VCN | 1.242 V | 1.242 V |

Q4 and Q10 differ from Q3 and Q9 by a few millivolts in ngspice, because the
output side carries the output's VDS on Q6 and Q8. The sizing takes both sides
as equal.
