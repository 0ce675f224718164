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

fT is gm over 2 pi times cgg with the gate-source and gate-drain overlaps. PSP
reports those overlaps apart from cgg, and without them fT read about 28 % high.
PSP gives the gate-bulk overlap only as a model parameter, and the tables leave
it out. It is zero for sg13_hv_pmos, and for sg13_hv_nmos it is a fixed
capacitance that grows with L, so the tables' fT and cgg of sg13_hv_nmos miss
the most in narrow devices with little channel charge (see below).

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

### Two points of a second draw

A second draw of off-grid points found two points over 2 %, which
tests/cases/lookup_points.csv holds. tests/test_lookup_accuracy.py simulates
each in ngspice by a deck of its own and compares it with the lookup. ID/W is
the drain current over the drawn W, and fT is gm over 2 pi times the whole gate
capacitance, which the deck reads from the gate's AC current at 1 MHz. A point
off by 2 % or more must be listed in signoff/pending with its error, and a
listed point that comes under 2 % must leave the list. The figures below are
printed by that test on the tables of `make lut`.

| device | L | T | W | VGS | VDS | VSB | quantity | lookup against ngspice |
|---|---|---|---|---|---|---|---|---|
| sg13_hv_pmos | 0.5 um | -40 C | 4.215 um | 0.929 V | 2.225 V | 0.687 V | ID/W | -3.24 % |
| sg13_hv_nmos | 2 um | 125 C | 2.38 um | 1.019 V | 0.562 V | 1.729 V | fT | +4.23 % |

The PMOS point lies in weak inversion at -40 C, halfway between the VSB grid
points at 0.625 and 0.75 V. There log ID bends along VSB, and the straight line
that the lookup draws between the two grid points reads it low. A monotone
cubic along VSB, as along VDS and VGS, would mend it, but it also moves the
committed sizing, so the lookup stays linear in VSB until the design is sized
again.

The NMOS point is not an error of the interpolation. There the lookup lies
within 0.05 % of the table's own fT, which takes cgg with the gate-source and
gate-drain overlaps only. The gate-bulk overlap of 0.526 fF is 4.11 % of the
whole gate capacitance at this point, and only a new sweep with that overlap in
cgg would mend it.

### fT from the current gain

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

## Sizing for the load

With specs/fc_ota_unpinned.toml the sizing chooses I3 and the tail current from
the load (README, Sizing for the load). The figures below are from
`turquoise-fold size ota --spec specs/fc_ota_unpinned.toml --cl LOAD --out
build/design_LOAD --work build/predict_LOAD` on the tables of `make lut`, each
in a copy of the tree at commit a7f800b, and from `turquoise-fold sim ota
--design build/design_LOAD/fc_ota.toml --bench loop,supply,slew,offset --mc 40
--seed 11 -j 3 --out build/sim_LOAD` on each design that size wrote, on the
schematic at the 15 points in the design's own load.

| load | I3 | tail | pair's gm/ID, tt 27 C | supply, worst point | predicted phase margin, ff -40 C | size |
|---|---|---|---|---|---|---|
| 0.5 pF | | | | | 62.6 deg | refused: under 65 deg; the smallest load that holds it is 0.605 pF |
| 0.55 pF | | | | | 64.4 deg | refused as at 0.5 pF |
| 0.605 pF | 20 uA | 25 uA | 18.1 | 75.4 uA | 66.1 deg | passed; the smallest load that holds 65 deg |
| 1 pF | 30 uA | 40 uA | 15.0 | 95.3 uA | 71.5 deg | passed |
| 2 pF | 60 uA | 75 uA | 14.0 | 162.2 uA | 74.2 deg | passed |
| 2.708 pF | 80 uA | 100 uA | 14.3 | 201.6 uA | 73.9 deg | passed; the largest load that fits |
| 2.71 pF | 90 uA | 115 uA | | 227.4 uA | | refused: over the supply target of 225 uA; the largest load that fits is 2.708 pF |
| 2.72 pF | 90 uA | 115 uA | | 227.4 uA | | refused as at 2.71 pF |
| 3 pF | 100 uA | 125 uA | | 230 uA at rest | | refused as at 2.71 pF |
| 50 pF | 1510 uA | 1890 uA | | 3050 uA at rest | | refused as at 2.71 pF |

The prediction check, predicted against ngspice, at tt and 27 C but for the
phase margin, which is compared at ff and -40 C:

| load | DC gain | UGF | phase margin, ff -40 C | slew, rising and falling |
|---|---|---|---|---|
| 0.605 pF | 80.89 / 80.83 dB | 47.71 / 47.28 MHz | 66.1 / 65.67 deg | 34.00 / 35.05 and 32.32 V/us |
| 1 pF | 80.99 / 80.90 dB | 41.20 / 40.89 MHz | 71.46 / 70.98 deg | 30.74 / 34.67 and 32.36 V/us |
| 2 pF | 80.15 / 80.09 dB | 37.15 / 36.89 MHz | 74.22 / 73.94 deg | 31.31 / 37.70 and 30.16 V/us |
| 2.708 pF | 80.35 / 80.29 dB | 37.14 / 36.89 MHz | 73.86 / 73.48 deg | 30.29 / 35.01 and 30.54 V/us |

The binding rows on the schematic, worst of the 15 points in the design's own
load:

| load | DC gain | UGF | phase margin | supply | slew rise | slew fall | offset sigma |
|---|---|---|---|---|---|---|---|
| 0.605 pF | 80.45 dB | 37.84 MHz | 65.57 deg | 75.46 uA | 33.62 V/us | 32.02 V/us | 2.365 mV |
| 1 pF | 80.48 dB | 32.94 MHz | 70.91 deg | 95.35 uA | 33.26 V/us | 31.78 V/us | 2.406 mV |
| 2 pF | 79.72 dB | 29.80 MHz | 73.89 deg | 162.4 uA | 36.22 V/us | 29.76 V/us | 1.636 mV |
| 2.708 pF | 79.91 dB | 29.80 MHz | 73.45 deg | 201.7 uA | 33.83 V/us | 30.16 V/us | 1.248 mV |

Every design that size wrote passes its prediction check and meets every
binding row of the specification on the schematic. The predicted UGF lies 0.7
to 0.9 % above the loop bench at tt and 27 C, and the predicted phase margin
0.28 to 0.48 deg above it at ff and -40 C. The worst phase margin falls at fs
and -40 C, 0.03 to 0.10 deg under ff and -40 C, where the sizing holds it. The
pair is sized for the UGF target at the loop gain's unity crossing, so at 2 and
2.708 pF the UGF at ss and 125 C is predicted at 30.00 MHz and simulated at
29.80 MHz. The falling slew at 2 pF, 29.76 V/us at ss and -40 C, lies under the
sizing target of 30 V/us, which the sizing holds at ss and 125 C only. The
specification asks 20 V/us.

size refuses 0.5 and 0.55 pF for their phase margin and 2.71 pF and above for
their supply current. tests/test_load.py sizes 0.55 and 2.71 pF up to their
refusal and holds their UGF at tt and 27 C and their phase margin at ff and
-40 C against the loop bench too, within the check's 20 % and 1 deg, with the
committed design and the 2 pF design beside them. The smallest load is sought
in steps of a tenth from the refused one, so both 0.5 and 0.55 pF name
0.605 pF, and the predicted phase margin crosses 65 deg between 0.55 and
0.605 pF. The largest load is sought down the steps of I3, each sized for the
load that it drives, so a request of 50 pF names the same 2.708 pF as 2.71 pF
does.

Before commit a7f800b the UGF was predicted as gm1 / (2 pi CL) with the
output's own parasitics, and the phase margin from the folding pole and the
mirror's doublet at that UGF. In the earlier sweep of this section, that missed
the loop bench by 24 % at 0.55 pF (62.78 against 50.76 MHz) and ran 1.5 to
2.2 deg above it at every load. The loop gain of README, Sizing for the load,
adds the gate of Q2, which the buffer ties to OUT, the right-half-plane zeros of
the current that the drain charge of Q2, Q5 to Q8 and Q10 feeds forward, the
poles of S7, S8 and TAIL, and the junctions, the cascodes' sources and the
layout's dummies on the folding nodes.

At 1 pF the free currents are 30 uA of I3 and 40 uA of tail, less than the
committed design's pinned 40 and 50 uA. I3 as mirrored at ss and 125 C carries
30.46 V/us into 1 pF and its parasitics, so the sizing keeps the smaller step.
The committed design is sized from specs/fc_ota.toml with its pinned currents
and passes its own check (README, Sizing).

Above 1 pF the currents grow with the load, in steps of 10 uA of I3, and the
pair's gm/ID stays near 14 because gm1 grows with the tail. The supply target of
225 uA at the worst point, a tenth under the specification's limit, ends the
range at 2.708 pF, where I3 is 80 uA. The next step, 90 uA, draws 227.4 uA at ff
and -40 C. Below 1 pF the pair keeps the area that the offset budget asks, so
its gm/ID rises to 18 at 0.605 pF while the folded current halves, and the
folding and mirror poles fall towards the UGF.

## Noise

The tables hold each device's drain noise per um of width, the white density
from PSP's sid and the flicker density at 10 kHz from its sfl, which PSP gives
at 1 Hz and scales with the model's own exponent, 1.0 for sg13_hv_nmos and
1.152 for sg13_hv_pmos. Taking the PMOS flicker noise as 1/f would overstate it
about three times in power at 10 kHz. tests/test_lut.py holds the tables against
a .noise run of a single device at two points off the grid in W, VGS, VDS and
VSB for each device, where they agreed within 0.7 % on the tables of `make lut`.

The sizing refers the drain noise of Q1/Q2, Q3/Q4 and Q9/Q10 to the input
through gm1 and takes the other devices as silent. On the committed design it
predicts 62.5 nV/rtHz at tt and 27 C and 77.1 nV/rtHz at ss and 125 C, with the
pair at 61.1 %, Q3/Q4 at 24.6 % and Q9/Q10 at 14.3 % of the power at tt and
27 C, against the noise bench's 62.64 and 77.29 nV/rtHz (doc/characterisation.md).
tests/test_load.py holds each group's share of the predicted power against the
same sum formed from ngspice's own sid, sfl and flicker exponent of the units at
the buffer's operating point, within 10 %.

## The noise study

The specification's noise goal is 40 nV/rtHz at 10 kHz, and the committed
design gives 77.29 nV/rtHz at ss and 125 C, its worst point, with the pair's
flicker noise at 60 % of the power. The study sized for a target of 36 nV/rtHz
at ss and 125 C, a tenth under the goal, and kept the margins of the [[goal]]
entries: DC gain at least 75 dB, UGF at least 35 MHz, phase margin at least
65 deg, supply current at most 120 uA, slew rates at least 35 V/us and offset
sigma at most 2 mV. Each attempt's targets are in specs/noise/. The figures are
from `turquoise-fold size ota --spec specs/noise/attempt_N.toml` and from
`turquoise-fold sim ota --design build/design/fc_ota.rejected.toml --bench
loop,supply,slew,offset,noise --mc 40 --seed 11` on the schematic at the 15
points, each in a copy of the tree at the commit that added this section. The
sizing leaves each design as rejected because the noise bench's group shares
were not yet in its prediction check at that commit, and its other figures
passed.

| attempt | change | predicted at ss 125 C | simulated at ss 125 C | simulated at tt 27 C | worst phase margin | worst UGF | offset sigma | goals missed |
|---|---|---|---|---|---|---|---|---|
| committed | | 77.1 nV/rtHz | 77.29 nV/rtHz | 62.64 nV/rtHz | 69.44 deg | 37.66 MHz | 2.13 mV | none on the extracted block |
| 1 | the pair widened for the noise target, up to the predicted phase margin of 65 deg: 79.3 um at L = 1 um | 54.4 nV/rtHz | 54.50 nV/rtHz | 43.76 nV/rtHz | 62.98 deg at fs -40 C | 44.12 MHz | 1.65 mV | phase margin |
| 2 | attempt 1 with Q11:Q3:Q4:QB5 at L = 2 um and Q9/Q10 at L = 4 um | | | | 64.1 deg predicted | | | refused by size: predicted phase margin under 65 deg |
| 3 | the pair at L = 2 um, Q11:Q3:Q4:QB5 at L = 2 um and gm/ID 5, Q9/Q10 at L = 4 um and gm/ID 5, the pair widened as in attempt 1 | 44.8 nV/rtHz | 44.88 nV/rtHz | 36.36 nV/rtHz | 61.70 deg at ff -40 C | 28.34 MHz | 1.09 mV | phase margin, UGF, headroom of Q3/Q4 by 0.1 mV |

The noise at 10 kHz at the 15 points, predicted by the sizing and simulated by
the noise bench, in nV/rtHz:

| point | committed, predicted | committed, simulated | attempt 1, predicted | attempt 1, simulated | attempt 3, predicted | attempt 3, simulated |
|---|---|---|---|---|---|---|
| tt -40 C | 54.26 | 54.42 | 37.42 | 37.59 | 31.59 | 31.66 |
| tt 27 C | 62.51 | 62.64 | 43.71 | 43.76 | 36.31 | 36.36 |
| tt 125 C | 74.31 | 74.45 | 52.50 | 52.62 | 43.29 | 43.34 |
| ss -40 C | 56.37 | 56.51 | 38.76 | 38.97 | 32.74 | 32.80 |
| ss 27 C | 64.89 | 65.04 | 45.26 | 45.35 | 37.62 | 37.67 |
| ss 125 C | 77.12 | 77.29 | 54.41 | 54.50 | 44.82 | 44.88 |
| ff -40 C | 52.15 | 52.31 | 36.08 | 36.19 | 30.44 | 30.50 |
| ff 27 C | 60.12 | 60.23 | 42.05 | 42.16 | 35.00 | 35.04 |
| ff 125 C | 71.45 | 71.60 | 50.60 | 50.73 | 41.73 | 41.79 |
| sf -40 C | 55.21 | 55.36 | 38.11 | 38.19 | 32.13 | 32.18 |
| sf 27 C | 63.55 | 63.71 | 44.31 | 44.45 | 36.90 | 36.96 |
| sf 125 C | 75.53 | 75.70 | 53.27 | 53.42 | 43.97 | 44.04 |
| fs -40 C | 53.34 | 53.47 | 36.87 | 36.97 | 31.08 | 31.13 |
| fs 27 C | 61.40 | 61.56 | 42.95 | 43.07 | 35.70 | 35.76 |
| fs 125 C | 73.03 | 73.19 | 51.63 | 51.81 | 42.57 | 42.63 |

The committed design's simulated column is the schematic run of
doc/characterisation.md. No attempt meets the noise goal, and none that lowers the noise keeps the
phase-margin goal, so the committed design is unchanged and the row stays on
signoff/pending as miss:noise_10k with the committed design's 77.29 nV/rtHz and
the best attempt's 44.88 nV/rtHz. The prediction of the noise held within
0.6 % of the bench at every point of every attempt.

What limits it is the folding node and the mirror. The pair's input-referred
flicker power falls with its area, so halving it doubles the pair's drain
capacitance on F1 and F2, and at ff and -40 C the folding pole comes down
towards a UGF that the wider pair, deeper in weak inversion, has raised. Attempt
1 spent the whole phase margin above 63 deg on the pair and reached 54.5 nV/rtHz.
The folding sources and the mirror then hold 45 % of what is left, and their
share falls only with a lower gm/ID and a larger area. Longer mirror devices put
their gate capacitance on MG, whose pole sits at 124 MHz in the committed design
and at 59 MHz in attempt 3, and a lower gm/ID costs VDS - VDSAT that the
headroom targets of Q3/Q4 and Q9/Q10 don't have. Within this circuit the goal
needs about four times less power than the committed design, and the phase
margin at ff and -40 C allows about two. In a single-device operating point at
|VGS| of 0.9 V, |VDS| of 1.5 V, W of 5 um and L of 1 um, sg13_hv_pmos showed
about fifty times less flicker drain noise at 1 Hz than sg13_hv_nmos. A PMOS
input pair might therefore remove most of the largest share, but it was not
sized here, and the plan fixes an NMOS pair; it is a change of the circuit, not
of its sizes.
