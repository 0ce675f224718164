# Layout of fc_ota

The OTA is drawn as five leaf cells, one per mirror family, and a top cell
fc_ota that stacks them. The generator in turquoise_fold.layout writes Magic Tcl
for each cell, and `make gds` runs it. All six cells pass signoff's drc, lvs and
pex.

## Partition

| cell | devices | tie | area (um2) |
|---|---|---|---|
| fc_pair | Q1, Q2 | closed P+ ring on VSS | 277.9 |
| fc_mirror | Q7, Q8, Q9, Q10 | closed P+ ring on VSS | 358.4 |
| fc_fold | Q3, Q4, Q5, Q6, Q11, QB4, QB5 | one n-well in a ring of N+ ties on VDD | 1191.1 |
| fc_bias | QB1, QB2, QB3, QT, QB6 | closed P+ ring on VSS | 773.3 |
| fc_clamp | Q12, Q13 | closed P+ ring on VSS | 61.2 |
| fc_ota | the five cells | the rings of its cells | 6155.7 |

The areas are those that `signoff run signoff/fc_ota.toml --only drc,lvs,pex`
reported for the committed design. Every NMOS lies in a ring of its own cell,
so LU.b holds in each cell, and `make check-rules` measures the farthest N+
point at 5.5 um from a tie (fc_pair).

## Array patterns

Each letter below is a pair of fingers that share a drain, read from left to
right, and d is a dummy finger at a row end. Sources lie between the pairs.
QB4, QB6, Q12 and Q13 are single fingers and are written out.

fc_pair, two rows of Q1 (A) and Q2 (B), gate INP above and INN below:

    d A B A B d
    d B A B A d

fc_mirror, Q9 (A) and Q10 (B) on VSS below, Q7 (C) and Q8 (D) above in
islands, each with its own source:

    d C | D | D | C d
    d A B B A d

fc_fold, the VBP family Q3 (A), Q4 (B), Q11 (K) and QB5 (V) as one array,
with the cascode rows and QB4 above it:

    d Q6 Q6 Q6 Q6 d
    d QB4 d
    d Q5 Q5 Q5 Q5 d
    d A B A B K A B A B V B A B A K B A B A d

fc_bias, the VBN family QT (T), QB1 (R), QB2 (P) and QB3 (C) as one array on
top, the VCN diode QB6 below:

    d T T R T P T T C T T P T R T T d
    d QB6 d

fc_clamp, one island in the order F1, Q12, VBP, Q13, F2, each clamp one
finger, so VBP lies between the folding nodes:

    d Q12 Q13 d

Each array's members share the array's centroid. The tests extract the fingers
of fc_fold and fc_bias from their GDS and find every member's centroid within
1 nm of the others. In fc_clamp they find Q12 on F1 to the left of Q13 on F2.

## Floorplan

The top cell stacks the cells from VSS up to VDD, 2 um apart:

| from the bottom | cell | origin (um) |
|---|---|---|
| 1 | fc_bias | 0.70, 0 |
| 2 | fc_pair | 0, 10.79 |
| 3 | fc_clamp | 0, 25.76 |
| 4 | fc_fold | -2.72, 32.50 |
| 5 | fc_mirror | -3.50, 52.97 |

All ports of a cell are Metal3 trunks at its left. Each cell is shifted
sideways so that one of its trunks lies in line with the same trunk of a cell
below: F1 of fc_clamp and fc_fold with F1 of fc_pair, MG of fc_mirror with MG of
fc_fold, and TAIL of fc_bias with TAIL of fc_pair. The trunk orders keep F2 three
tracks from F1 in fc_pair, fc_clamp and fc_fold, so F2 lines up too. F1, F2 and
MG then need only straight Metal3 columns across the gaps. The block is 86.6 um
wide and 64.2 um high. Routing stays on Metal1 to Metal3, as the plan leaves
Metal4 and above to the level above.

## Top cell

Routing in fc_ota stays on Metal1 to Metal3.

| net | route |
|---|---|
| F1, F2 | a straight Metal3 column from fc_pair through fc_clamp into fc_fold |
| MG, OUT | a straight Metal3 column from fc_fold into fc_mirror |
| TAIL | a straight Metal3 column from fc_bias into fc_pair |
| VBP, VCP, VCN | Metal3 columns in a channel left of the cells, joined to each trunk by a Metal2 stub in the gap beside its cell |
| VSS | a 1 um Metal3 column beyond the channel, joined to each P+ ring by a 1 um Metal2 strap |
| VDD | a 1 um Metal2 strap from the N+ ring of fc_fold to the pin |

A gap of 2 um holds at most three stubs at a pitch of 0.51 um, which keeps the
via pads of two stubs 0.21 um apart (Mn.b). The generator refuses a floorplan
whose gaps can't hold their stubs. The pins VDD, VSS, INP, INN, OUT and IREF end
on Metal2 at the block's left edge, and F1, F2, MG, TAIL, VBP, VCP and VCN are
labelled on their columns without being ports. `make check-rules` finds the
1 um straps clean of Mn.e on Metal2 and Metal3, with the nearest line 0.70 um
from the VSS column, and every N+ shape within 5.5 um of a tie.

## Capacitance and the phase-margin estimate

`make check-margin` extracts the five cells with `signoff extract`, takes the
wiring capacitance of each node, and adds the columns of the floorplan. A
column runs between the facing ends of its net's trunks, and a trunk off the
column's line is joined by a straight stub. It is charged at 65.8 aF/um with
the kit's Magic rules for Metal3, and the F1 and F2 columns add their sidewall
coupling. A test extracts a 100 um Metal3 line and two lines at 2 um pitch with
Magic and finds both figures within 3 %.

The figures of the last run, in fF:

| node | fc_pair | fc_mirror | fc_fold | fc_clamp | routes | total |
|---|---|---|---|---|---|---|
| F1 | 7.38 | | 15.76 | 1.23 | 1.05 | 25.42 |
| F2 | 7.25 | | 19.01 | 2.48 | 0.97 | 29.71 |
| MG | | 16.32 | 4.56 | | 1.04 | 21.92 |
| OUT | | 3.40 | 3.83 | | 1.01 | 8.24 |
| F1-F2 coupling | 0.48 | | 0.66 | 0.07 | 0.25 | 1.47 |

fc_bias carries none of these nodes. A capacitor between F1 and MG counts on
both nodes. The routes are 16.0 um for F1, 14.8 um for F2 and 15.8 um for MG.

The design review's sensitivities at ff and -40 C (design review, second
review, L4) give the estimate:

| | phase margin at ff and -40 C (deg) |
|---|---|
| schematic | 69.47 |
| estimate with the sensitivities of L4 | 65.10 |
| loop bench with the same capacitance added, and OUT's | 66.97 |

The estimate meets the goal of 65 deg, and the specification's limit is 60
deg. The second simulation loses 1.87 deg less than the estimate, which is
more than the 1 deg that the two were to agree within. The same run adds
10 fF to one term at a time on the schematic to find this design's own
sensitivities:

| term | L4 (deg per fF) | measured (deg per fF) |
|---|---|---|
| F1 | 0.061 | 0.027 |
| F2 | 0.061 | 0.031 |
| MG | 0.038 | 0.041 |
| F1-F2 | 0.120 | 0.115 |

The folding nodes cost less than half of what L4 gives. L4 was worked out on
an earlier sizing, with 69.3 deg on the schematic, and why its figures for F1
and F2 are higher was not traced further. The check now estimates with the
sensitivities that it measures. `make check-margin` at the commit that made
that change gave 66.78 deg, 0.19 deg under the second simulation's 66.97 deg,
and it fails where the two differ by more than 1 deg.

The estimate leaves out the device capacitance of the dummy fingers on F1 and
F2 (the end fingers of the Q5, Q6 and clamp rows), the coupling of the Metal3
columns to the Metal2 lines that they cross, and wire resistance.

## Phase margin after extraction

The sign-off of the phase margin is the phase_margin row on the extracted top
cell. `signoff run signoff/fc_ota.toml` gives 69.10 deg at ff and -40 C,
0.37 deg under the schematic, and 69.00 deg at fs and -40 C as the worst of the
15 points, against the goal of 65 deg and the specification's 60 deg. The
extracted block loses far less than both the estimate and the second
simulation. The schematic's devices carry the kit's pre-layout allowance
(pre_layout = 1 in the models, which adds gate fringe and a longer overlap),
and the extracted devices drop it (pre_layout = 0) because the extraction
supplies that capacitance. Adding the extracted wiring to the schematic, as
the second simulation and the sensitivities of L4 do, counts that share twice.
We take this to be the main part of the difference, though it was not
separated further. The wiring itself agrees: the extracted block holds 26.8 fF
on F1 besides 1.49 fF of coupling to F2, against the 25.4 fF and 1.47 fF that
the estimate adds.

## What was tried

Every figure in this section is from `turquoise-fold check margin` with the
cell code changed as listed. Until the columns were modelled, a route ran from
the middle of one trunk to the middle of the next, charged as Metal2.

| change | estimate (deg) |
|---|---|
| first drawing: fc_fold rows VBP family, Q5, QB4, Q6, family buses F1, VCN, VDD, VBP, F2 | 64.98 |
| family buses F1, VCN, VDD, F2, VBP | 64.84 |
| family buses VCN, F1, VDD, F2, VBP | 64.65 |
| family buses VBP, F1, VDD, F2, VCN | 64.64 |
| fc_fold rows VBP family, Q5, Q6, QB4 | 64.99 |
| fc_fold rows VBP family, Q6, Q5, QB4 | 65.00 |
| first drawing, with columns lined up across the cells and charged as Metal4, F1 and F2 two tracks apart | 65.05 |
| the same with fc_fold rows VBP family, Q6, Q5, QB4 | 65.06 |
| the same with F1 and F2 trunks three tracks apart | 65.13 |
| the same with the columns charged as Metal3 | 65.13 |
| fc_fold rows back to VBP family, Q5, QB4, Q6 (the committed layout) | 65.10 |

A bus in the middle of a row has a neighbour on each side, so F1 and F2 are
kept at the row's edges. The row order with Q6 next to the family put the
strip ends of F1 and F2 0.6 um apart across the row gap, which the F1-F2 layout
test rejects, so Q5, QB4 and Q6 keep their order. The columns were first
modelled on Metal4, and then moved to Metal3 because the plan leaves Metal4
and above free.
