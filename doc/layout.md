# Layout of fc_ota

The OTA is drawn as five leaf cells, one per mirror family, and a top cell
fc_ota that places them in three tiers. The generator in turquoise_fold.layout writes Magic Tcl
for each cell, and `make gds` runs it. All six cells pass signoff's drc, lvs and
pex.

## Partition

| cell | devices | tie | area (um2) |
|---|---|---|---|
| fc_pair | Q1, Q2 | closed P+ ring on VSS | 277.9 |
| fc_mirror | Q7, Q8, Q9, Q10 | closed P+ ring on VSS | 358.4 |
| fc_fold | Q3, Q4, Q5, Q6, Q11, QB4, QB5 | one n-well in a ring of N+ ties on VDD | 706.9 |
| fc_bias | QB1, QB2, QB3, QT, QB6 | closed P+ ring on VSS | 594.8 |
| fc_clamp | Q12, Q13 | closed P+ ring on VSS | 61.2 |
| fc_ota | the five cells | the rings of its cells | 2792.4 |

The areas are those that `signoff run signoff/fc_ota.toml --only drc,lvs`
reported for the committed design. Every NMOS lies in a ring of its own cell,
so LU.b holds in each cell, and `make check-rules` measures the farthest N+
point at 5.6 um from a tie (fc_clamp).

## Array patterns

Each letter below is a pair of fingers that share a drain, read from left to
right, and d is a dummy finger at a row end. Sources lie between the pairs. A
single finger is written out.

fc_pair, two rows of Q1 (A) and Q2 (B), gate INP above and INN below:

    d A B A B d
    d B A B A d

fc_mirror, Q9 (A) and Q10 (B) on VSS below, Q7 (C) and Q8 (D) above in
islands, each with its own source:

    d C | D | D | C d
    d A B B A d

fc_fold, the cascodes Q5 and Q6 in one row over the VBP family Q3 (A), Q4 (B),
Q11 (K) and QB5 in two rows, with QB4 on top:

    d QB4 d
    d Q5 Q5 Q5 Q5 | Q6 Q6 Q6 Q6 d
    d B A B A K B A B A QB5 d
    d QB5 A B A B K A B A B d

fc_bias, QB6 on top of the VBN family QT (T), QB1 (R), QB2 (P) and QB3 in two
rows:

    d QB6 d
    d T T P T R T T QB3 d
    d QB3 T T R T P T T d

fc_clamp, one island in the order F1, Q12, VBP, Q13, F2, each clamp one
finger, so VBP lies between the folding nodes:

    d Q12 Q13 d

A family's upper row is its lower row turned by half a turn about the array's
centre. Each member therefore has half its fingers in each row, and its
centroid is the array's in x and in y, whatever the order within the row. The
order within a row spreads each member's pairs by the share still owed to it.
A member with an odd number of fingers in a row, such as QB5 and QB3 at their
sized counts, takes a single finger at one end of the lower row and so at the
other end of the upper one, where the end dummy closes its drain. Two such
members fit a row, one at each end. The generator refuses a third, and an odd
unit count (design review V4).

The tests extract the fingers from the GDS and find every member's centroid
within 1 nm of the others in x and y, for the VBP family at its sized counts
and at those of the fault q11_half_width (2:16:16:2, where Q11 and QB5 each
take a single finger a row), and for the VBN family. A third single finger and
an odd count are the cases that must fail. In fc_clamp they find Q12 on F1 to
the left of Q13 on F2.

The cascodes share a row in two islands, with dummies at the row's ends only.
Their inner strips on F1 and F2 face each other across a 1 um break, and MG
and OUT run between their buses.

## Dummies

Every dummy's source and drain are the strip beside it and the strip at the
row's end, both on the net of its neighbour's end strip, and its gate runs out
on Metal1 to the side of the cell's ring: VSS under NMOS and VDD in the n-well.
Each dummy is therefore off and shares its diffusion with the row. The
schematics carry the dummies too, as XDUMMY instances with the unit of the
finger beside them, so that LVS matches them and the benches see their
capacitance. A test extracts each cell's GDS and finds every dummy's gate on
the ring's net, and the dummies' strips on the nets that the netlist gives
them.

Where a diode's drain would end a row, the dummy's tie would run over the
drain's Metal1, so the generator refuses it. fc_bias ties QB1's drains to the
gate bar beside them, which leaves four buses in a row of 2.075 um.

## Floorplan

The cells are placed in three tiers from VSS up to VDD, with the widths of the
tiers close:

| tier | cells from left to right | origin (um) |
|---|---|---|
| 1 | fc_bias | 0, 0 |
| 2 | fc_pair, fc_mirror | 0, 13.49 and 21.03, 13.49 |
| 3 | fc_fold, fc_clamp | -0.62, 29.61 and 38.63, 29.61 |

All ports of a cell are Metal3 trunks at its left. The first cell of a tier is
shifted sideways so that one of its trunks lies in line with the same trunk of
a cell below: TAIL of fc_bias under TAIL of fc_pair, and F1 of fc_fold over F1
of fc_pair. The trunk orders keep F2 three tracks from F1 and three trunks
left of F1 in fc_pair and fc_fold, so F2 and the cells' left edges line up too.
The other cells of a tier stand 1 um to the right of their neighbour, and the
tiers stand at least 1 um apart, above NW.f1's 0.62 um. The block is 53.91 um
wide and 51.54 um high.

The areas of the last layout with the families in one row and the cells in one
stack, at the commit before this floorplan, from the same signoff command:

| cell | before (um2) | after (um2) | before (um) | after (um) |
|---|---|---|---|---|
| fc_pair | 277.9 | 277.9 | 20.03 by 12.97 | 20.03 by 12.97 |
| fc_mirror | 358.4 | 358.4 | 30.03 by 11.19 | 30.03 by 11.19 |
| fc_fold | 1191.1 | 706.9 | 64.47 by 18.48 | 38.25 by 18.48 |
| fc_bias | 773.3 | 594.8 | 82.39 by 8.79 | 47.39 by 11.87 |
| fc_clamp | 61.2 | 61.2 | 11.05 by 4.74 | 11.05 by 4.74 |
| fc_ota | 6149.8 | 2792.4 | 91.82 by 66.78 | 53.91 by 51.54 |
| fill | 43.3 % | 71.6 % | | |

The fill is the five cells' areas over the block's. A test holds it at two
thirds or more from the drawn boxes. fc_fold is 2.1 times as long as it is
high. fc_bias is 4.0 times, which misses the three that was asked: its two
family rows are 17 fingers of 2 um each, 40.8 um of fingers, and with QB6's
row it is 11.87 um high, where 15.8 um would be needed. It stays on the
pending list.

![fc_ota](layout/fc_ota.png)

`make picture` drew this from build/gds/fc_ota.gds with the kit's layer
colours, on the committed design.

## Top cell

Routing in fc_ota stays on Metal1 to Metal3.

| net | route |
|---|---|
| F1, F2 | a straight Metal3 column from fc_pair into fc_fold, and a Metal2 stub from each of fc_clamp's trunks in the gap under fc_fold, with the clamps' VBP stub between them |
| MG, OUT | fc_fold's trunks reach down into the gap under it, where a Metal2 stub from each of fc_mirror's trunks joins them |
| TAIL | a straight Metal3 column from fc_bias into fc_pair |
| VBP, VCP, VCN | Metal3 columns in a channel left of the cells, joined to each trunk by a Metal2 stub in the gap beside its cell |
| VSS | a 1 um Metal2 strap from the ring of fc_bias to the pin, and two Metal1 bars from each P+ ring to its neighbour's across the gap between them |
| VDD | a 1 um Metal2 strap from the N+ ring of fc_fold to the pin |

A stub keeps a pitch of 0.51 um from the next, which keeps the via pads of two
stubs 0.21 um apart (Mn.b), and 0.3 um from the cells on either side. Each gap
is made as high as its stubs need. The pins VDD, VSS, INP, INN, OUT and IREF
end on Metal2 at the block's left edge, and F1, F2, MG, TAIL, VBP, VCP and VCN
are labelled on their columns without being ports. A test extracts the built
block with KLayout and finds no F1 and F2 shapes on one metal closer than a
track. `make check-rules` finds the 1 um straps clean of Mn.e on Metal2, and
every N+ shape within 5.6 um of a tie.

## Capacitance and the phase-margin estimate

`make check-margin` extracts the five cells with `signoff extract`, takes the
wiring capacitance of each node, and adds the columns of the floorplan. A
column runs between the facing ends of its net's trunks, and a trunk off the
column's line is joined by a straight stub. It is charged at 65.8 aF/um with
the kit's Magic rules for Metal3, and the F1 and F2 columns add their sidewall
coupling. A test extracts a 100 um Metal3 line and two lines at 2 um pitch with
Magic and finds both figures within 3 %.

`make check-margin` on the committed layout gave, in fF:

| node | fc_pair | fc_mirror | fc_fold | fc_clamp | routes | total |
|---|---|---|---|---|---|---|
| F1 | 7.38 | | 16.38 | 0.86 | 3.23 | 27.86 |
| F2 | 7.33 | | 18.14 | 2.22 | 3.15 | 30.83 |
| MG | | 16.33 | 4.29 | | 2.78 | 23.40 |
| OUT | | 3.41 | 5.40 | | 2.67 | 11.47 |
| F1-F2 coupling | 0.48 | | 0.83 | 0.05 | 0.13 | 1.49 |

fc_bias carries none of these nodes. A capacitor between F1 and MG counts on
both nodes. The routes are 49.1 um for F1, 47.8 um for F2 and 42.2 um for MG,
most of it the stubs from fc_clamp and fc_mirror. The model charges those
stubs as Metal3, though they are drawn on Metal2, and leaves out the coupling
of the F1 and F2 stubs, which run 1.02 um apart with the VBP stub between them.

The same check on the previous layout, with the families in one row, the
dummies' gates tied to their own strips and the cells in one stack, is set
beside it. The schematic now carries the dummies, so their device capacitance
is in every figure of the loop bench and not in the wiring.

| | before | after |
|---|---|---|
| F1 (fF) | 25.42 | 27.86 |
| F2 (fF) | 29.71 | 30.83 |
| MG (fF) | 21.92 | 23.40 |
| F1-F2 coupling (fF) | 1.47 | 1.49 |
| schematic at ff and -40 C (deg) | 69.47 | 69.52 |
| estimate (deg) | 66.78 | 66.65 |
| loop bench with the capacitance added (deg) | 66.97 | 66.91 |

The check estimates with the sensitivities that it measures on the schematic,
10 fF on one term at a time, and fails where the estimate and the loop bench
with the same capacitance added differ by more than 1 deg. They differ by
0.26 deg. The sensitivities of the design review's second review, L4, were
0.061 deg per fF on F1 and F2, 0.038 on MG and 0.120 on the coupling, and this
design's are 0.027, 0.031, 0.042 and 0.115. L4 was worked out on an earlier
sizing, and why its figures for F1 and F2 are higher was not traced further.

The estimate leaves out the coupling of the Metal3 columns to the Metal2 lines
that they cross, and wire resistance.

## Phase margin after extraction

The sign-off of the phase margin is the phase_margin row on the extracted top
cell. `signoff run signoff/fc_ota.toml` on the committed layout gives 68.70
deg at ff and -40 C, 0.82 deg under the schematic, and 68.65 deg at fs and
-40 C as the worst of the 15 points, against the goal of 65 deg and the
specification's 60 deg. On the previous layout the same run gave 69.10 and
69.00 deg. The extracted block loses less than both the estimate and the
second simulation. The schematic's devices carry the kit's pre-layout
allowance (pre_layout = 1 in the models, which adds gate fringe and a longer
overlap), and the extracted devices drop it (pre_layout = 0) because the
extraction supplies that capacitance. Adding the extracted wiring to the
schematic, as the second simulation does, counts that share twice. We take
this to be the main part of the difference, though it was not separated
further.

The extracted block holds 38.0 fF on F1, 41.4 fF on F2 and 30.6 fF on MG,
counting every extracted capacitor on the net, 1.57 fF of it between F1 and
F2, where the estimate adds 27.9, 30.8 and 23.4 fF. The difference was not
separated. The Metal2 stubs from fc_clamp and fc_mirror, which the model
charges as Metal3 and whose crossings it leaves out, are the likeliest part.

## What was tried

These attempts were made on the earlier layout, with the families in one row
and the cells in one stack. Every figure in this section is from
`turquoise-fold check margin` with the cell code changed as listed. Until the columns were modelled, a route ran from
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
