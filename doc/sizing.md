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

A device whose gm/ID is pinned takes the width at which its units, drawn at that
width's count, give the pin at its current. Where the count steps up with the
width the unit narrows, and a device just under the step may ask for a width
just over it while the narrower units over it ask for one under it. The steps
then swing between the two, and the sizing takes the wider, which keeps at
least the current density that the pin asks. Any other width that does not
settle is an error.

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

This sweep was made before the Q11 study pinned the cascodes Q5/Q6 at a gm/ID of
9 in both sizing targets, and it was not run again. With that pin, `turquoise-fold
size ota --spec specs/fc_ota_unpinned.toml` at 0.5 and 50 pF at commit c927b5f
names 0.605 pF as the smallest load and 2.719 pF as the largest, so 2.71 pF now
fits the supply target. At 2 pF the pinned Q5 then asked for 20.17 um in four
units near the 5 um ceiling, and for 19.59 um in the eight units of 2.5 um that
any width over 20 um takes, so no width held the pin exactly; the sizing now
takes the wider of the two (Sizing of fc_ota, Units, families and the bias
diodes).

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

## The Q11 study

The specification's fault "Q11 at half width" is planted by tests/faults/q11_half_width.patch, which halves
Q11's width and units, and signoff's faults check expects the DC gain row to fail on the extracted block. In
this topology Q11 is the diode of the VBP mirror, so the patch doubles I3 rather than starving the folded
branch. On the committed design the patched RC-extracted block keeps 62.69 dB at ss and 125 C, its worst
point, and 62.69 to 65.86 dB over the 15 points, where the capacitance-only block kept 62.88 dB
(Characterisation of fc_ota, Q11 at half width). These figures
are from `turquoise-fold sim ota --design design/fc_ota.toml --post-layout --bench loop,supply` in a copy of the
tree at commit f56378c with the patch applied and `make cells gds` run. The study looked for a design that
keeps every goal margin on the extracted block and drops the gain under 60 dB with the patch. The bias that
lets VCN follow I3 through QB5 on VBP (design review L1) is kept in every design below, and no headroom target
or goal was moved.

### The analysis

Under the patch QB2 still sinks IREF from Q11, so VBP falls until the half-width diode carries it, and Q3/Q4
and QB5 carry about twice their design current. VCP stays where it was, since QB3 and QB4 hang on VBN. The
folding node therefore rises by the growth of Q5's VSG at the larger folded current, and Q3's room above
VDSAT shrinks by that growth and by the growth of its own VDSAT:

    F1 = VCP + VSG5(I3 - ITAIL/2)
    (VSD3 - VDSAT3) patched = (VSD3 - VDSAT3) at rest - dVSG5 - dVDSAT3

I3 is the current of Q3 at that VSD. Once Q3 leaves saturation its current falls back, which lowers VSG5 and
returns part of the VSD, so Q3 settles a few tens of millivolts into triode and never deep in it. The DC gain
is Gm Rout, with each cascode's gm taken with its body effect (gm' = gm (1 + gmb/gm)):

    Rup   = ro6 + (1 + gm6' ro6) (ro4 || ro2)
    Rdown = ro8 + (1 + gm8' ro8) ro10
    Gm    = gm1 (k5 + k6) / 2,  k = (ro3 || ro1) / (ro3 || ro1 + ro5 / (1 + gm5' ro5))
    A     = Gm (Rup || Rdown)

k is the share of a folding node's signal current that reaches its cascode's source. It is 0.98 at rest and
falls to 0.93 on the committed design under the patch, where ro3 comes down to about 30 kOhm, and it matters
once Q3 nears triode. The mirror's gain is taken as one. The module turquoise_fold.blocks.fc_ota.q11 (turquoise_fold.q11 before the package was arranged by block) solves the sizing's own
operating point from the tables at each of the 15 points with Q11 halved, the wide-swing mirror bracketed on
S7, and forms the gain from the states. `python3 -m turquoise_fold.blocks.fc_ota.q11` prints both operating points of a
design, and with `--size` and `--pin DEVICE.KEY=VALUE` or `--tail-ua` it sizes the targets first, without the
prediction check.

Before choosing any attempt we held the analysis against the patched committed block at ss and 125 C. The
gain and the supply current are from the extracted block above, and the operating point from `turquoise-fold
check headroom` on the same patched copy, which reads the schematic only. The analysis is from `python3 -m
turquoise_fold.q11` at commit a8d564e.

| figure at ss and 125 C, patched | analysis | simulated |
|---|---|---|
| DC gain | 62.94 dB | 62.69 dB, extracted |
| supply current | 197.4 uA | 197.49 uA, extracted |
| I3 | 80.60 uA | 80.66 uA, schematic |
| VSG5 | 0.986 V | 0.985 V, schematic |
| VSD3 | 0.304 V | 0.305 V, schematic |
| VDSAT3 | 0.291 V | 0.291 V, schematic |
| VSD3 - VDSAT3 | 13.7 mV | 14.3 mV, schematic |
| VCN | 1.658 V | 1.659 V, schematic |

k takes 0.60 dB off the gain there. Over the 15 points the analysis lies 0.22 to 0.39 dB above the extracted
block, and at rest it gives 79.51 dB at ss and 125 C against the extracted 79.51 dB. On the committed design Q3
stays 13.7 to 30.9 mV above PSP's VDSAT under the patch, but at 11 to 17 in gm/gds against 124 to 165 at rest,
so it already sits in the knee.

| point | gain at rest, analysis | patched, analysis | patched, extracted | VSD3 - VDSAT3 patched | gm/gds of Q3 patched | I3 patched |
|---|---|---|---|---|---|---|
| tt -40 C | 79.98 dB | 65.42 dB | 65.03 dB | 23.5 mV | 14.0 | 82.0 uA |
| tt 27 C | 79.89 dB | 64.73 dB | 64.41 dB | 22.9 mV | 13.5 | 81.6 uA |
| tt 125 C | 79.54 dB | 63.48 dB | 63.24 dB | 19.7 mV | 12.5 | 81.2 uA |
| ss -40 C | 79.93 dB | 64.62 dB | 64.24 dB | 16.9 mV | 12.0 | 81.1 uA |
| ss 27 C | 79.84 dB | 64.07 dB | 63.75 dB | 16.5 mV | 11.8 | 80.9 uA |
| ss 125 C | 79.51 dB | 62.94 dB | 62.69 dB | 13.7 mV | 11.2 | 80.6 uA |
| ff -40 C | 80.01 dB | 66.25 dB | 65.86 dB | 30.9 mV | 16.6 | 82.9 uA |
| ff 27 C | 79.91 dB | 65.39 dB | 65.10 dB | 29.8 mV | 15.6 | 82.4 uA |
| ff 125 C | 79.57 dB | 64.04 dB | 63.82 dB | 26.3 mV | 14.1 | 81.9 uA |
| sf -40 C | 79.99 dB | 65.72 dB | 65.33 dB | 26.9 mV | 15.2 | 82.1 uA |
| sf 27 C | 79.90 dB | 64.96 dB | 64.65 dB | 26.0 mV | 14.4 | 81.7 uA |
| sf 125 C | 79.56 dB | 63.67 dB | 63.42 dB | 22.7 mV | 13.2 | 81.3 uA |
| fs -40 C | 79.96 dB | 65.16 dB | 64.77 dB | 20.5 mV | 13.0 | 81.9 uA |
| fs 27 C | 79.87 dB | 64.52 dB | 64.20 dB | 20.0 mV | 12.7 | 81.6 uA |
| fs 125 C | 79.53 dB | 63.32 dB | 63.08 dB | 17.0 mV | 11.8 | 81.2 uA |

We then moved one lever at a time with `python3 -m turquoise_fold.q11 --size` and the pin or tail current
named, and tried the layout step on each sizing with `turquoise-fold layout ota --design` on the file that
`--write` kept, all at commit a8d564e. The gm/ID of Q3 and Q5 is the sizing's at tt and 27 C, and every other
figure is at ss and 125 C, the worst point with the patch in every case. The last two columns are the
sizing's own predictions.

| lever | gm/ID of Q3, Q5 | dVSG5 | dVDSAT3 | VSD3 - VDSAT3 patched | ro4 \|\| ro2 patched | gm6' ro6 at rest, patched | Rup patched | Rdown patched | k | gain patched | least gain at rest | phase margin at ff -40 C | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| committed | 7.77, 11.46 | 111 mV | 59 mV | 13.7 mV | 28.9 kOhm | 238, 229 | 7.10 MOhm | 22.1 MOhm | 0.933 | 62.94 dB | 79.51 dB | 71.7 deg | drawn |
| VBP family at gm/ID 6 or 5, L 1 um | 6.41, 11.49 | 110 mV | 76 mV | -4.5 mV | 24.7 kOhm | 232, 222 | 5.97 MOhm | 23.1 MOhm | 0.922 | 61.78 dB | 79.03 dB | 72.1 deg | refused: 5 buses do not fit in a unit width of 2000 nm |
| VBP family at L 2 um | 7.79, 11.40 | 113 mV | 59 mV | 8.5 mV | 34.7 kOhm | 238, 229 | 8.44 MOhm | 21.4 MOhm | 0.945 | 63.62 dB | 80.72 dB | 70.9 deg | refused: the rings of fc_clamp and fc_mirror face each other nowhere |
| VBP family at gm/ID 6, L 2 um | 5.83, 11.43 | 112 mV | 86 mV | -18.0 mV | 25.8 kOhm | 227, 217 | 6.08 MOhm | 22.5 MOhm | 0.925 | 61.41 dB | 80.29 dB | 72.4 deg | refused, as above |
| VBP family at gm/ID 5, L 2 um | 4.85, 11.46 | 110 mV | 108 mV | -36.5 mV | 23.8 kOhm | 219, 207 | 5.39 MOhm | 23.4 MOhm | 0.918 | 60.57 dB | 79.92 dB | 72.9 deg | refused, as above |
| VBP family at gm/ID 4, L 2 um | 4.55, 11.48 | 110 mV | 117 mV | -43.6 mV | 23.4 kOhm | 215, 203 | 5.22 MOhm | 23.6 MOhm | 0.917 | 60.34 dB | 79.76 dB | 73.0 deg | refused: 5 buses do not fit |
| VBP family at gm/ID 5, L 4 um | 4.86, 11.44 | 112 mV | 109 mV | -37.7 mV | 24.0 kOhm | 218, 207 | 5.42 MOhm | 22.6 MOhm | 0.920 | 60.44 dB | 80.68 dB | 71.9 deg | refused: the rings face nowhere |
| Q5/Q6 at gm/ID 10 | 7.77, 9.52 | 133 mV | 59 mV | -10.1 mV | 21.0 kOhm | 232, 214 | 5.08 MOhm | 23.1 MOhm | 0.891 | 60.31 dB | 79.32 dB | 71.7 deg | drawn |
| Q5/Q6 at gm/ID 9 | 7.77, 8.55 | 147 mV | 59 mV | -22.5 mV | 17.7 kOhm | 219, 197 | 4.08 MOhm | 23.8 MOhm | 0.858 | 58.45 dB | 79.01 dB | 71.6 deg | drawn |
| Q5/Q6 at gm/ID 8 | 7.77, 7.59 | 164 mV | 59 mV | -37.1 mV | 14.5 kOhm | 202, 175 | 3.15 MOhm | 24.8 MOhm | 0.810 | 56.02 dB | 78.59 dB | 71.3 deg | drawn |
| Q5/Q6 at gm/ID 6 | 7.77, 7.32 | 169 mV | 59 mV | -41.6 mV | 13.6 kOhm | 196, 169 | 2.90 MOhm | 25.1 MOhm | 0.794 | 55.23 dB | 78.44 dB | 71.2 deg | drawn |
| Q5/Q6 at L 1 um | | | | | | | | | | | | 64.8 deg | refused by size: phase margin under 65 deg |
| Q5/Q6 at gm/ID 10, L 1 um | 7.77, 9.51 | 135 mV | 59 mV | -2.0 mV | 23.5 kOhm | 904, 743 | 19.43 MOhm | 22.7 MOhm | 0.900 | 68.41 dB | 84.68 dB | 66.3 deg | drawn |
| Q5/Q6 at gm/ID 8, L 1 um | 7.77, 7.58 | 167 mV | 59 mV | -31.4 mV | 15.6 kOhm | 798, 618 | 11.80 MOhm | 24.3 MOhm | 0.821 | 65.22 dB | 84.40 dB | 67.2 deg | drawn |
| Q5/Q6 at gm/ID 6, L 1 um | 7.77, 5.66 | 209 mV | 59 mV | -72.9 mV | 8.9 kOhm | 624, 445 | 6.14 MOhm | 28.5 MOhm | 0.647 | 59.21 dB | 83.67 dB | 67.4 deg | drawn |
| tail 45 uA | 7.72, 11.41 | 101 mV | 59 mV | 24.2 mV | 32.8 kOhm | 241, 233 | 8.09 MOhm | 24.7 MOhm | 0.946 | 63.82 dB | 78.90 dB | 72.7 deg | drawn |
| tail 55 uA | 7.72, 11.19 | 125 mV | 59 mV | 1.2 mV | 24.2 kOhm | 231, 221 | 5.86 MOhm | 18.1 MOhm | 0.914 | 61.47 dB | 79.86 dB | 71.1 deg | drawn |
| tail 60 uA | 7.77, 11.20 | 143 mV | 59 mV | -15.6 mV | 19.4 kOhm | 243, 227 | 5.03 MOhm | 12.8 MOhm | 0.881 | 59.68 dB | 80.77 dB | 69.6 deg | drawn |
| VBP family at gm/ID 5, L 2 um, and Q5/Q6 at gm/ID 8 | 4.85, 7.58 | 163 mV | 108 mV | -81.3 mV | 14.7 kOhm | 182, 153 | 2.80 MOhm | 26.0 MOhm | 0.810 | 54.71 dB | 79.05 dB | 72.9 deg | refused: the rings face nowhere |

The folding sources' gm/ID and L move the gain less than the plan expected. A lower gm/ID raises VDSAT3 and
its growth under the patch, from 59 to 117 mV, and Q3 goes up to 44 mV into triode, but ro4 || ro2 stays near
24 kOhm. At the lower gm/ID Q3 is narrower for its current, so in triode its conductance, which grows with W/L
and with the overdrive above VSD, rises little more, while I3 falls back by only 1 to 2 %. Rup then stops at
gm6' ro6 (ro4 || ro2), about 207 times 24 kOhm, and the gain at 60.3 to 60.6 dB. At L = 1 um the unit floor
holds Q11 at 2 um from a pinned gm/ID of 6 down, so 5 and 6 give the same design. Q3/Q4's share of the noise
power at tt and 27 C falls from 24.6 % to 11 % at L = 2 um and to 4 % at L = 4 um.

The cascodes' gm/ID acts twice. At a lower gm/ID Q5's overdrive is larger, so its VSG grows more at the
larger folded current (164 against 111 mV at gm/ID 8), which takes Q3 deeper into triode and ro4 || ro2 down to
14.5 kOhm. The cascode's own intrinsic gain at 55 uA falls too, from 229 to 175, and k falls to 0.81 as ro3
nears the impedance of Q5's source. The gain with the patch falls to 56.02 dB, while the gain at rest loses
0.9 dB through gm6' ro6 and the noise does not move. At a pinned gm/ID of 6 the unit floor holds Q5/Q6 at
4 units of 2 um, against 4 units of 2.185 um at 8, so 6 gives nearly the same design. At L = 1 um the
cascodes' intrinsic gain is four times as high, which raises both gains, and the larger Q5 costs the phase
margin.

The ratio of I3 to the tail acts through the folded current at rest. With I3 pinned at 40 uA a larger tail
leaves less current in the branch at rest and the same 80 uA of I3 under the patch, so the branch current grows
5 times at a tail of 60 uA against 3.7 times at 50 uA, Q5's VSG grows more, and Q9/Q10, sized for 10 uA, lose
Rdown. The tail flows through Q3/Q4 and adds nothing to the supply current by itself, though at 45 and 55 uA
the VBN family's units fall to the 2 um floor, and the currents that QB2 and so Q11 and I3 mirror rise by 2 %,
which adds 2.3 uA at the worst point. At 60 uA gm5 and the predicted phase margin fall. The attempts change pins
only, so the tail stays at the plan's 50 uA.

Every design with the VBP family moved was refused by the layout step. At L = 2 um the family's array makes
fc_fold 58 um wide instead of 37 um, and fc_clamp, which the floorplan places to its right, no longer faces
fc_mirror. At L = 1 um and gm/ID 5 or 6, and at L = 2 um and gm/ID 4, the family's units at the 2 um floor
can't hold their five buses. `turquoise-fold size ota --spec specs/q11/attempt_2.toml` at commit e1ba23c,
whose targets then pinned the VBP family at L = 2 um and gm/ID 5 with the cascodes at gm/ID 8, passed its
prediction check, and `make cells gds views` on its design stopped at the same refusal. The attempts therefore
move the cascodes and keep the VBP family as it is.

### The attempts

Each attempt pins only the cascodes' gm/ID, at L = 0.5 um, in targets that are otherwise the committed ones.
Each was sized by `turquoise-fold size ota --spec specs/q11/attempt_N.toml --cl 1p`, whose prediction check
passed, in a copy of the tree with build/lut linked, at commit e1ba23c for attempt 1, 68887fd for attempt 2
and a8d564e for attempt 3, which differ in nothing that the flow reads. The sized design replaced
design/fc_ota.toml, `make cells gds views check-headroom check-margin` ran, cells/ and views/ were refreshed
from build/ as `make update` does, and `signoff run signoff/fc_ota.toml -j 3` judged the RC-extracted block.
Its faults check planted tests/faults/q11_half_width.patch unchanged, since Q11 is the committed one in every
attempt. The sizing moved Q5/Q6 and QB4 only, and QB4 went to L = 4 um to give the higher VCP.

| attempt | Q5/Q6, gm/ID pinned | Q5/Q6 drawn | QB4 drawn |
|---|---|---|---|
| committed | 12, the role's | 25.44 um in 8 units | 2.110 um, L 2 um |
| 1 | 8 | 8.74 um in 4 units | 3.145 um, L 4 um |
| 2 | 9 | 11.86 um in 4 units | 3.520 um, L 4 um |
| 3 | 10 | 15.70 um in 4 units | 3.880 um, L 4 um |

The binding rows and goals on the extracted block, each the worst of the 15 points, with the gain under the
patch from the same run's faults check. The committed design's binding rows are those of the RC extraction in
Characterisation of fc_ota, Binding rows after RC extraction, and its noise is from `turquoise-fold sim ota
--design design/fc_ota.toml --post-layout --bench noise` at commit f56378c.

| figure | goal | committed | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|---|
| DC gain at rest | at least 75 dB | 79.51 dB | 78.59 dB | 79.01 dB | 79.32 dB |
| UGF | at least 35 MHz | 37.17 MHz | 36.94 MHz | 37.08 MHz | 37.16 MHz |
| phase margin | at least 65 deg | 69.02 deg | 68.26 deg | 68.57 deg | 68.75 deg |
| supply current | at most 120 uA | 116.66 uA | 116.65 uA | 116.65 uA | 116.65 uA |
| slew rate, rising | at least 35 V/us | 41.98 V/us | 42.09 V/us | 42.15 V/us | 42.11 V/us |
| slew rate, falling | at least 35 V/us | 39.91 V/us | 39.88 V/us | 39.95 V/us | 39.97 V/us |
| offset sigma, 40 samples | at most 2 mV | 1.74 mV | 1.77 mV | 1.87 mV | 1.58 mV |
| noise at 10 kHz, ss 125 C | stretch row | 77.30 nV/rtHz | 77.43 nV/rtHz | 77.38 nV/rtHz | 77.34 nV/rtHz |
| gain with the patch, worst | under 60 dB sought | 62.69 dB | 55.62 dB | 58.09 dB | 59.99 dB |
| gain with the patch, 15 points | | 62.69 to 65.86 dB | 55.62 to 59.56 dB | 58.09 to 61.87 dB | 59.99 to 63.68 dB |
| points under 60 dB with the patch | | none | 15 | 8 | 1 |
| analysis with the patch, ss 125 C | | 62.94 dB | 56.02 dB | 58.45 dB | 60.31 dB |
| headroom report, least of Q3 | at least 100 mV | 151.0 mV | 150.9 mV | 151.0 mV | 151.1 mV |
| check margin's estimate at ff -40 C | at least 65 deg | 66.63 deg | 66.09 deg | 66.43 deg | 66.57 deg |

The gain without and with the patch at the 15 points on the extracted block, with the analysis's gain under
the patch in brackets.

| point | committed | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| tt -40 C | 79.99 / 65.03 (65.42) | 79.35 / 58.34 (58.84) | 79.69 / 60.75 (61.20) | 79.94 / 62.66 (63.08) |
| tt 27 C | 79.90 / 64.41 (64.73) | 79.19 / 57.87 (58.34) | 79.55 / 60.21 (60.65) | 79.81 / 62.03 (62.44) |
| tt 125 C | 79.56 / 63.24 (63.48) | 78.68 / 56.46 (56.87) | 79.09 / 58.85 (59.21) | 79.39 / 60.68 (61.00) |
| ss -40 C | 79.94 / 64.24 (64.62) | 79.26 / 57.26 (57.73) | 79.61 / 59.72 (60.15) | 79.87 / 61.71 (62.11) |
| ss 27 C | 79.85 / 63.75 (64.07) | 79.10 / 56.92 (57.34) | 79.47 / 59.33 (59.73) | 79.74 / 61.22 (61.62) |
| ss 125 C | 79.51 / 62.69 (62.94) | 78.59 / 55.62 (56.02) | 79.01 / 58.09 (58.45) | 79.32 / 59.99 (60.31) |
| ff -40 C | 80.03 / 65.86 (66.25) | 79.43 / 59.56 (60.09) | 79.75 / 61.87 (62.34) | 79.99 / 63.68 (64.11) |
| ff 27 C | 79.94 / 65.10 (65.39) | 79.26 / 58.93 (59.41) | 79.61 / 61.17 (61.61) | 79.86 / 62.89 (63.30) |
| ff 125 C | 79.60 / 63.82 (64.04) | 78.75 / 57.37 (57.80) | 79.15 / 59.66 (60.03) | 79.45 / 61.41 (61.73) |
| sf -40 C | 80.01 / 65.33 (65.72) | 79.38 / 58.79 (59.30) | 79.71 / 61.16 (61.62) | 79.96 / 63.04 (63.47) |
| sf 27 C | 79.91 / 64.65 (64.96) | 79.22 / 58.25 (58.71) | 79.57 / 60.55 (60.98) | 79.83 / 62.34 (62.74) |
| sf 125 C | 79.57 / 63.42 (63.67) | 78.70 / 56.77 (57.18) | 79.11 / 59.12 (59.48) | 79.40 / 60.92 (61.24) |
| fs -40 C | 79.98 / 64.77 (65.16) | 79.33 / 57.96 (58.47) | 79.66 / 60.39 (60.85) | 79.92 / 62.33 (62.76) |
| fs 27 C | 79.89 / 64.20 (64.52) | 79.16 / 57.55 (58.00) | 79.53 / 59.91 (60.34) | 79.79 / 61.77 (62.17) |
| fs 125 C | 79.56 / 63.08 (63.32) | 78.65 / 56.20 (56.61) | 79.07 / 58.62 (58.98) | 79.38 / 60.48 (60.80) |

Every attempt passed every binding row, every goal, the headroom report at the 15 points and check margin, and
in every attempt the faults check found the DC gain row failing under the patch, so it reported the pending
row fc_ota:faults:q11_half_width as one to remove. q11_half_width_headroom was still caught. The analysis lay
0.32 to 0.53 dB above the extracted block at every point of every attempt. The offset sigma moved between
1.58 and 1.87 mV although no attempt changed the pair, Q3/Q4 or Q9/Q10, since each layout numbers its
extracted devices otherwise and so draws other samples, and 40 samples carry a standard error of about 11 %.

All three attempts are admissible, and each drops the gain under 60 dB with the patch, so the study finds such
a design. Attempt 3 does it at one point by 0.008 dB, which a new extraction could undo, so it is not a design
to rely on. Attempt 1 gives the widest margin, 4.4 dB at its worst point and every point under 60 dB, but it
spends 0.92 dB of the gain at rest and 0.76 deg of phase margin, and `turquoise-fold views ota` fails on it.
The model's fit runs the loop bench into 2 pF through `signoff sim`, whose UGF row of 25 MHz, written for
1 pF, it then misses at 24.98 MHz, and views reads that exit as a failed run. The attempt's views/ could not
be refreshed, so its signoff run also failed lef and rebuilt on the committed views, and `make update` would
stop there too. In the same step attempts 2 and 3 reach 25.06 and 25.12 MHz into 2 pF, and the committed
design 25.17 MHz in `turquoise-fold views ota` at commit f56378c.

Attempt 2 drops the gain to 58.09 dB at ss and 125 C, 1.9 dB under the limit and four times the analysis's
largest error on it, at a cost of 0.50 dB of gain at rest and 0.45 deg of phase margin, and its whole `signoff
run` passed but for the pending row that it asks to remove. Attempt 2 became the design at commit 739b9d7,
whose change removed that row, with `[device.Q5] gm_id = 9.0` in specs/fc_ota.toml. It was sized there again
by the sizing of that commit, which reads the UGF and the phase margin from one transfer function, and drawn
with fc_bias in four rows; the widths equal the attempt's. The full `make` of that commit judged the
RC-extracted block: the DC gain 79.04 dB, the UGF 37.12 MHz, the phase margin 68.58 deg, the supply current
117.04 uA and the slew rates 42.71 and 39.87 V/us at their worst points, and with the patch 58.17 dB at ss and
125 C, 7 of the 15 points under 60 dB, so its faults check caught q11_half_width. The offset sigma of its
40 samples came to 2.013 mV against the goal of 2 mV, a draw of the renumbered extracted devices, which
signoff/pending lists. The bias that lets VCN follow I3 is unchanged in every attempt.
