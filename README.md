# turquoise-fold

turquoise-fold sizes, lays out, signs off and characterises a wide-swing
folded-cascode OTA with slew clamps, and the single bias network that feeds it,
on the SG13G2 3.3 V devices sg13_hv_nmos and sg13_hv_pmos.

## The design

The OTA has an NMOS input pair Q1/Q2 on the tail source QT. Each drain folds
into a PMOS branch, where Q3/Q4 source a fixed current from VDD and the PMOS
cascodes Q5/Q6 carry the rest into the wide-swing NMOS mirror Q7 to Q10. The
output is the drain of Q6 and Q8, and the 1 pF load is the dominant-pole
compensation. The diode clamps Q12/Q13 hold the folding nodes up during a large
step and raise the current of Q3/Q4 while it lasts. One bias network, fed by a
10 uA reference into IREF, sets the tail current, the folding current and the
cascode gate voltages VCP and VCN, so that their ratio holds over corners.

| port | direction | function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | ground and substrate |
| INP | input | non-inverting input, gate of Q1 |
| INN | input | inverting input, gate of Q2 |
| OUT | output | drain of Q6 and Q8 |
| IREF | input | 10 uA reference current into the bias network |

The schematic's subcircuits follow the layout's cells, with each mirror family
in one cell. Everything that is not built or not met yet is listed in
signoff/pending. An on-chip constant-gm reference in place of IREF, a cap_cmim
compensation option and an sg13_lv variant belong to a later release, and are
not open items of this one.

| cell | holds | state |
|---|---|---|
| fc_pair | Q1/Q2 in two common-centroid rows, a dummy finger at each row end, in a closed P+ ring tied to VSS | laid out, DRC, LVS and extraction pass |
| fc_mirror | Q9/Q10 in one common-centroid row, Q7/Q8 above in common-centroid islands, dummies and a P+ tie ring | laid out, DRC, LVS and extraction pass |
| fc_fold | one n-well: the VBP family Q11, Q3, Q4 and QB5 as one common-centroid array in two rows, the cascodes Q5 and Q6 in one row, QB4, and a ring of N+ well ties | laid out, DRC, LVS and extraction pass |
| fc_bias | the VBN family QB1, QB2, QB3 and QT as one common-centroid array in four rows, the VCN diode QB6 in a row above it, and a P+ tie ring | laid out, DRC, LVS and extraction pass |
| fc_clamp | the clamps Q12/Q13 as one island in the order F1, Q12, VBP, Q13, F2, in a P+ tie ring of their own | laid out, DRC, LVS and extraction pass |
| fc_ota | the five cells in three tiers, their routes on Metal1 to Metal3, the pins on Metal2 at the left edge | laid out, DRC, LVS and extraction pass |

## Getting started

The flow needs PDK_ROOT to name the folder that holds ihp-sg13g2, and the
Makefile stops without it. On a fresh machine, from the repository's root:

    export PDK_ROOT=...        # the folder that holds ihp-sg13g2
    make          # installs the package and runs the flow, ending in signoff run signoff/fc_ota.toml
    make test     # sweeps the device tables, installs the test extras and runs pytest on every core

The flow first sweeps both devices in ngspice into device tables, sizes the
OTA from them into build/design and checks the sizing against ngspice, then
renders the schematic netlists from the committed design/fc_ota.toml into
build/cells, writes Magic Tcl for each cell into build/layout, runs Magic to
write build/gds, runs the project's own layout checks, the headroom report and
the phase-margin estimate, writes the block's views into build/views, and then
runs the sign-off on the RC-extracted netlist. The device tables are swept
again only when the sweep's code or the kit's models change, so `make test`
and the flow share one sweep. The tests run across the cores that the process
may use, with pytest-xdist. `make update` copies the sized design to design/fc_ota.toml,
the built netlists to cells/ and the views to views/, where they are committed
and compared with a fresh build. The flow builds its netlists and
layout from the committed design file, so a change of that file reaches both
without a new sizing.

### The first release's commands

The first release is used through six commands, run in order from the
repository's root after `make install`. They act on one design, the one that
size wrote last into build/design/fc_ota.toml. sim, layout and views take it
unless --design names another, and each first prints the design that it reads,
which is the committed design/fc_ota.toml where size has written none. The
Makefile's targets keep to the committed design unless DESIGN names another,
so the layout row passes the sized one to make. `make update` copies the sized
design to design/fc_ota.toml and so still decides what is committed.

| command | writes | time here |
|---|---|---|
| `make install` | the package, installed from this tree | 4 s |
| `turquoise-fold lut --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --L 0.5,1,2 --corners typ,ff,ss` | build/lut/typ.npz, ff.npz and ss.npz | 118 s |
| `turquoise-fold size ota --spec specs/fc_ota.toml --cl 1p` | build/design/fc_ota.toml, after its prediction check in build/predict | 31 s |
| `turquoise-fold sim ota --corners all --mc 40 --seed 11` | build/cells, and the runs and values of every row's bench in build/sim | 421 s |
| `turquoise-fold layout ota && make gds drc lvs DESIGN=build/design/fc_ota.toml` | build/cells, build/layout/*.tcl, build/gds/*.gds, and signoff's drc and lvs reports in build/signoff | 13 s |
| `turquoise-fold sim ota --post-layout` | build/extracted/fc_ota.spice, and the runs on it in build/sim_post | 916 s |
| `turquoise-fold views ota` | build/cells, and build/views/fc_ota.sym, fc_ota.lef, fc_ota.spice, fc_ota.va and fc_ota.osdi | 37 s |

lut and size print each step as it starts, and sim counts each bench's runs as
they end. Both sim rows take every corner, each row's 40 samples and seed 11,
so the two runs use the same seeds. The extracted block numbers its devices
otherwise, so a seed draws other mismatch values there, and the two offset
figures are two draws of 40.
-j, and lut's --jobs, default to every core that the process may use, so a run
pinned to fewer cores starts no more workers than it has.
`turquoise-fold --version` prints the package's version, and each command's
--help gives its options with their defaults.

The time of `make install` was taken on this 8-core machine on 25 December
2026. The other times were taken on 26 December 2026 with the commands pinned
to two of its cores, run in order on a fresh copy of the tree of commit 729fb7c
with an empty HOME, and with the package run from the copy's sources as the
Makefile runs it. On all eight cores the two sim rows took 104 and 113 s at an
earlier commit. views found the layout row's GDS newer than the design, and
most of its time is the model's signoff sim runs. The tables of the first
command hold L of 0.5, 1 and 2 um at typ, ff and ss only, so size covers those
three corners and says so, and QB6, which needs a long device for VCN, can
reach its VGS above the unit floor only with its branch raised from 5 to 20 uA.
size prints that cost in supply current. `make lut` sweeps the longer lengths
of 4 and 10 um and the corners sf and fs too, which the committed design was
sized on, and which lut also sweeps by default.

## Documents

The design notes are kept in doc/, one document to a subject.

| document | file | holds |
|---|---|---|
| The flow | doc/flow.md | the package's engines and blocks, the device tables, the sizing and its prediction check, the benches, sim and its studies, the layout and the own layout checks |
| Views of fc_ota | doc/views.md | the symbol, the LEF and the Verilog-A model, how each is checked and used, and the datasheet |
| Sizing of fc_ota | doc/sizing.md | the lookup's accuracy, the bias diodes and the headroom of the sizing, the sweep of loads and the noise study |
| Characterisation of fc_ota | doc/characterisation.md | how each figure is measured, and the figures of the schematic and the extracted block at the 15 points |
| Layout of fc_ota | doc/layout.md | the cells' array patterns, the floorplan, the extracted capacitance and the phase-margin estimate |
| fc_ota, the datasheet | doc/datasheet.md | every row's figures from a signoff run, with its plots and the run's values in doc/datasheet/ |
| Design review | doc/design_review.rst | the findings of the plan's review and what covers each |

## Tools

The project needs ngspice, Magic, KLayout, netgen, xschem, OpenROAD and
openvaf, the IHP SG13G2 kit under PDK_ROOT, and the sign-off command `signoff`.
The Python package uses numpy, scipy, pandas, jinja2, klayout and matplotlib,
with pytest and pytest-xdist for the tests, all from PyPI. The
Makefile sets PDK=ihp-sg13g2 for every tool that it runs.

## Sign-off

signoff extracts every cell with wire resistance as well as capacitance
(parasitics = "rc" in signoff/fc_ota.toml), as the specification asks, so every
row is judged on an RC netlist, and so are `make check-margin`, which sums the
capacitance of each net's pieces, and the model's fit in `views ota`. On that
netlist a net's other pieces are named NET__PIECE. No bench sets a node with
.ic, which on such a netlist reaches the other pieces only without uic.

`signoff run signoff/fc_ota.toml` is the project's sign-off. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which CI prints at the end of every run.

## Repository

| path | contents |
|---|---|
| src/turquoise_fold/ | the package's engines: the command, kits, device tables and lookup, families, the operating-point solver, design file, netlists, sim, the prediction check's rows and the views' symbol and LEF |
| src/turquoise_fold/layout/ | the layout generator's rows of fingers, arrays, rings, trunks and routes, and Magic Tcl |
| src/turquoise_fold/checks/ | the own layout checks |
| src/turquoise_fold/templates/ | Jinja2 templates of the sweep deck and the netlists' shared macros |
| src/turquoise_fold/blocks/ | the blocks that the command knows, one package each |
| src/turquoise_fold/blocks/fc_ota/ | fc_ota's devices, sizing rules, predictions and prediction check, netlists, cells, floorplan and top cell, studies, own reports, Verilog-A model and datasheet |
| src/turquoise_fold/blocks/fc_ota/templates/ | Jinja2 templates of fc_ota's cell netlists, the check's operating point and the Verilog-A model |
| benchmarks/ | the sweep's benchmark, which CI does not run |
| specs/fc_ota.toml | sizing targets and pins, with the committed design's currents |
| specs/fc_ota_unpinned.toml | the same targets with the tail current and I3 left to the sizing |
| design/fc_ota.toml | W, L and units of every device with the predictions, written by the sizing step |
| benches/ | ngspice benches |
| cells/ | schematic netlists, copied from build/cells |
| views/ | the block's xschem symbol, LEF, schematic netlist and Verilog-A model, copied from build/views |
| scripts/gds_picture.py | the picture of a GDS in doc/layout.md, which `make picture` draws |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| checks/guard_ring.toml | the guard-ring check's own input, with its minimum space |
| doc/ | the design notes, the design review and the datasheet |
| tests/ | pytest, with tests/cases for the project's own inputs and tests/faults for planted faults |
