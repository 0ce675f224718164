# Layout of fc_ota

The OTA is drawn as five leaf cells, one per mirror family, and a top cell
fc_ota that places them in three tiers. fc_ota's cells and floorplan in turquoise_fold.blocks.fc_ota,
drawn by the generator in turquoise_fold.layout, give Magic Tcl for each cell, and `make gds` runs it. All six cells pass signoff's drc, lvs and
pex.

## Partition

| cell | devices | tie | area (um2) |
|---|---|---|---|
| fc_pair | Q1, Q2 | closed P+ ring on VSS | 277.9 |
| fc_mirror | Q7, Q8, Q9, Q10 | closed P+ ring on VSS | 358.4 |
| fc_fold | Q3, Q4, Q5, Q6, Q11, QB4, QB5 | one n-well in a ring of N+ ties on VDD | 706.9 |
| fc_bias | QB1, QB2, QB3, QT, QB6 | closed P+ ring on VSS | 718.2 |
| fc_clamp | Q12, Q13 | closed P+ ring on VSS | 61.2 |
| fc_ota | the five cells | the rings of its cells | 3127.8 |

The areas are those that `signoff run signoff/fc_ota.toml -j 3` reported at
commit 34a9980. Every NMOS lies in a ring of its own cell, so LU.b holds in
each cell, and `make check-rules` at the same commit measures the farthest N+
point at 8.69 um from a tie, in the middle of fc_bias's four family rows, where
it measured 5.60 um with two rows at commit fa01593.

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

fc_bias, QB6 on top of the VBN family QT (T), QB1 (R), QB2 and QB3 in four
rows, the inner rows of 7 units centred on the outer rows of 8:

    d QB6 d
    d QB3 T T T QB2 d
      d T R T QB2 d
      d QB2 T R T d
    d QB2 T T T QB3 d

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

fc_bias draws its family as two such pairs of rows about one centre, the outer
rows of 8 units and the inner rows of 7. The rows keep one pitch, and the inner
rows start half a finger pitch, 1.19 um, to the right of the outer ones, so all
four are centred on one point. Each member's centroid is then the array's
however it is shared between the two pairs. The members' shares of the outer
rows depart least, in sum, from those rows' part of the family, with at most
two single fingers a row, and QB1 stays in pairs, since its drains are tied to
the gate bar and can't end a row. At the sized counts QT has six fingers in each outer row and
four in each inner row, QB2 one finger in every row, QB3 one in each outer row,
and QB1 a pair in each inner row. A family that no share fits, such as QB1 at
2 units, is refused, and so is a shift off the 5 nm grid.

The tests extract the fingers from the GDS and find every member's centroid
within 1 nm of the others in x and y, for the VBP family at its sized counts
and at those of the fault q11_half_width (2:16:16:2, where Q11 and QB5 each
take a single finger a row), for the VBN family in two rows, and for it in
four rows at its sized counts, in fc_bias as built too, and at 4:4:4:20 and
4:8:2:18 units. In two rows a third single finger and an odd count are the
cases that must fail. In four rows they are an odd count, QB1 at 2 units, five
members of one finger a row, a family too small for the inner rows, and an L
that puts the inner rows' shift off the grid. In fc_clamp they find Q12 on F1
to the left of Q13 on F2.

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

The cells are placed in three tiers from VSS up to VDD:

| tier | cells from left to right | origin (um) |
|---|---|---|
| 1 | fc_bias | 0, 0 |
| 2 | fc_pair, fc_mirror | 0, 19.68 and 21.03, 19.68 |
| 3 | fc_fold, fc_clamp | -0.62, 35.80 and 38.63, 35.80 |

All ports of a cell are Metal3 trunks at its left. The first cell of a tier is
shifted sideways so that one of its trunks lies in line with the same trunk of
a cell below: TAIL of fc_bias under TAIL of fc_pair, and F1 of fc_fold over F1
of fc_pair. The trunk orders keep F2 three tracks from F1 and three trunks
left of F1 in fc_pair and fc_fold, so F2 and the cells' left edges line up too.
The other cells of a tier stand 1 um to the right of their neighbour, and the
tiers stand at least 1 um apart, above NW.f1's 0.62 um. The block is 53.91 um
wide and 57.73 um high, as `turquoise-fold layout ota` draws it at commit
34a9980.

The areas of the last layout with the families in one row and the cells in one
stack, at the commit before this floorplan, are set beside those of the first
floorplan, with the VBP and VBN families in two rows, from the same signoff
command:

| cell | one row (um2) | two rows (um2) | one row (um) | two rows (um) |
|---|---|---|---|---|
| fc_pair | 277.9 | 277.9 | 20.03 by 12.97 | 20.03 by 12.97 |
| fc_mirror | 358.4 | 358.4 | 30.03 by 11.19 | 30.03 by 11.19 |
| fc_fold | 1191.1 | 706.9 | 64.47 by 18.48 | 38.25 by 18.48 |
| fc_bias | 773.3 | 594.8 | 82.39 by 8.79 | 47.39 by 11.87 |
| fc_clamp | 61.2 | 61.2 | 11.05 by 4.74 | 11.05 by 4.74 |
| fc_ota | 6149.8 | 2792.4 | 91.82 by 66.78 | 53.91 by 51.54 |
| fill | 43.3 % | 71.6 % | | |

The fill is the five cells' areas over the block's. A test holds it at two
thirds or more from the drawn boxes. With its family in two rows, fc_bias was
4.0 times as long as it was high, against the three that was asked, so the
family is now drawn in four rows. `signoff run signoff/fc_ota.toml --only
drc,lvs -j 3` at commit fa01593, with two rows, and `signoff run
signoff/fc_ota.toml -j 3` at commit 34a9980, with four, gave these areas and
fills:

| | two rows | four rows |
|---|---|---|
| fc_bias (um) | 47.39 by 11.87 | 38.07 by 18.06 |
| fc_bias, length over height | 4.0 | 2.1 |
| fc_bias (um2) | 594.8 | 718.2 |
| fc_ota (um) | 53.91 by 51.54 | 53.91 by 57.73 |
| fc_ota (um2) | 2792.4 | 3127.8 |
| fill | 71.6 % | 67.9 % |
| fill of the drawn boxes | 69.0 % | 65.6 % |

The sizes and the fill of the drawn boxes are the generator's at each commit,
as the fill test reads them. signoff's areas hold the thick-oxide marker too,
which reaches 0.27 um beyond a cell's drawn box on every side. fc_bias and
fc_fold are now both 2.1 times as long as they are high. QB6's row, with its
two dummies of 10 um L, is 31.44 um long, the longest of fc_bias, and sets its
width. The cell grew 6.19 um in height, which the block takes over its whole
width, while 13 um of the lowest tier stay empty beside fc_bias. The fill test
therefore fails, at 65.6 % of the drawn boxes. Placing fc_clamp in the empty
part was reckoned and not drawn. Its three stubs would move from the gap under
fc_fold to the gap under fc_pair, which would then need the same height, so the
block would keep its size.

![fc_ota](layout/fc_ota.png)

`make picture` drew this from build/gds/fc_ota.gds with the kit's layer
colours at commit 34a9980.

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
every N+ shape within 8.69 um of a tie.

## Capacitance and the phase-margin estimate

`make check-margin` extracts the five cells with `signoff extract`, takes the
wiring capacitance of each node, and adds the columns of the floorplan. A
column runs between the facing ends of its net's trunks, and a trunk off the
column's line is joined by a straight stub. It is charged at 65.8 aF/um with
the kit's Magic rules for Metal3, and the F1 and F2 columns add their sidewall
coupling. A test extracts a 100 um Metal3 line and two lines at 2 um pitch with
Magic and finds both figures within 3 %.

`make check-margin` at commit 34a9980 gave, in fF:

| node | fc_pair | fc_mirror | fc_fold | fc_clamp | routes | total |
|---|---|---|---|---|---|---|
| F1 | 7.39 | | 16.38 | 0.86 | 3.23 | 27.86 |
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
| schematic at ff and -40 C (deg) | 69.47 | 69.50 |
| estimate (deg) | 66.78 | 66.63 |
| loop bench with the capacitance added (deg) | 66.97 | 66.89 |

The check estimates with the sensitivities that it measures on the schematic,
10 fF on one term at a time, and fails where the estimate and the loop bench
with the same capacitance added differ by more than 1 deg. They differ by
0.27 deg. The same check at commit fa01593, with fc_bias in two rows, gave
the same capacitances and phase margins, and a difference of 0.26 deg. The
sensitivities of the design review's second review, L4, were 0.061 deg per fF
on F1 and F2, 0.038 on MG and 0.120 on the coupling, and this design's are
0.027, 0.031, 0.042 and 0.115. L4 was worked out on an earlier
sizing, and why its figures for F1 and F2 are higher was not traced further.

The estimate leaves out the coupling of the Metal3 columns to the Metal2 lines
that they cross, and wire resistance.

## Phase margin after extraction

The sign-off of the phase margin is the phase_margin row on the extracted top
cell. `signoff run signoff/fc_ota.toml -j 3` at commit 34a9980, on the block
extracted with wire resistance, gives 69.05 deg at ff and -40 C, 0.45 deg under
the schematic, and 69.04 deg at fs and -40 C as the worst of the 15 points,
against the goal of 65 deg and the specification's 60 deg. The datasheet's run
at commit 8eed629, with fc_bias in two rows, gave 69.04 and 69.02 deg.
Extracted with capacitance only, the layout with fc_bias in two rows gave 68.70
and 68.65 deg, and the layout with the families in one row 69.10 and 69.00 deg.
The extracted block loses less than both the estimate and the second
simulation. The schematic's devices carry the kit's pre-layout
allowance (pre_layout = 1 in the models, which adds gate fringe and a longer
overlap), and the extracted devices drop it (pre_layout = 0) because the
extraction supplies that capacitance. Adding the extracted wiring to the
schematic, as the second simulation does, counts that share twice. We take
this to be the main part of the difference, though it was not separated
further.

Extracted with capacitance only, the block with fc_bias in two rows held
38.0 fF on F1, 41.4 fF on F2 and 30.6 fF on MG, counting every extracted
capacitor on the net, 1.57 fF of it between F1 and F2, where the estimate adds
27.9, 30.8 and 23.4 fF. The difference was not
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
