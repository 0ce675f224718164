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

The cells built so far are the two matching-critical ones. Everything that is
not built or not met yet is listed in signoff/pending.

| cell | holds | state |
|---|---|---|
| fc_pair | Q1/Q2 in two common-centroid rows, a dummy finger at each row end, in a closed P+ ring tied to VSS | laid out, DRC, LVS and extraction pass |
| fc_mirror | Q9/Q10 in one common-centroid row, Q7/Q8 above in common-centroid islands, dummies and a P+ tie ring | laid out, DRC, LVS and extraction pass |
| fc_core, fc_bias, fc_ota | the rest of the OTA, the bias network and the top cell | not built |

## Getting started

On a fresh machine, from the repository's root:

    make          # installs the package and runs the flow, ending in signoff run signoff/fc_ota.toml
    make test     # installs the test extras and runs pytest

The flow first sweeps both devices in ngspice into device tables, then
renders the schematic netlists from design/fc_ota.toml into
build/cells, writes Magic Tcl for each cell into build/layout, runs Magic to
write build/gds, runs the project's own layout checks, and then runs the
sign-off. `make update` copies the built netlists to cells/, where they are
committed and compared with a fresh build.

## Device tables

`make lut` runs `turquoise-fold lut`, which sweeps sg13_hv_nmos and
sg13_hv_pmos at L of 0.5, 1 and 2 um over VGS, VDS and VSB at -40, 27 and
125 C. Each corner (typ, ff, ss) is one ngspice process that loads the kit's
corner libraries once and reads the PSP operating-point variables of every
instance. The tables go to build/lut/CORNER.csv.gz as gzip-compressed CSV and
appear only when every corner has finished. The module turquoise_fold.lookup
interpolates any quantity at a VGS or a gm/ID and refuses a point outside the
table.

| column | meaning |
|---|---|
| device, l_um, temp, vgs, vds, vsb | the bias point, with PMOS voltages as magnitudes |
| id_w | drain current per um of width |
| gm_id, gm_gds, gmb_gm | gm/ID, intrinsic gain and body-effect ratio |
| ft | gm / (2 pi cgg) |
| vth, vdsat | threshold and saturation voltage |
| cgg_w, cgs_w, cgd_w, cdd_w, cdb_w | capacitances per um of width |

benchmarks/lut_benchmark.py times the full sweep against one ngspice process
per bias point.

## Own layout checks

signoff does not judge guard rings, so the project checks its layouts with
KLayout Python of its own. `make check-ring` confirms the ring around the input
pair, and `make check-rules` measures two of the kit's rules on every cell that
signoff/fc_ota.toml lists. Each prints what it measured and fails when a layout
can't be read.

| check | passes when |
|---|---|
| guard ring | fc_pair has one closed loop of P+ active under contacted Metal1 labelled VSS, holding exactly the fingers and dummies that design/fc_ota.toml gives, at no less than the minimum space of checks/guard_ring.toml from the pair's active |
| LU.b | every part of N+ active outside an N-well lies within 20 um of a contacted substrate tie |
| wide-metal spacing | M1.e, M1.f, Mn.e, Mn.f and TM2.bR hold beside every wide line over a parallel run above the rule's length |

A rule that finds nothing to measure in a layout is reported as not exercised.
The present cells draw no wide metal, so the wide-metal rules are not
exercised on them. The planted cases of the tests are drawn by
tests/cases/draw_cases.py, and signoff's faults check plants a ring drawn too
close to the pair and a ring with a gap.

## Tools

The project needs ngspice, Magic, KLayout and netgen, the IHP SG13G2 kit under
PDK_ROOT, and the sign-off command `signoff`. The Python package uses numpy,
scipy, pandas and jinja2, with pytest for the tests, all from PyPI. The
Makefile sets PDK=ihp-sg13g2 for every tool that it runs.

`signoff run signoff/fc_ota.toml` is the project's sign-off. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which CI prints at the end of every run.

## Repository

| path | contents |
|---|---|
| src/turquoise_fold/ | the package: command, kit, design file, netlists and the layout generator |
| src/turquoise_fold/templates/ | Jinja2 templates of the cell netlists and the sweep deck |
| benchmarks/ | the sweep's benchmark, run by hand |
| design/fc_ota.toml | W, L and units of every device |
| cells/ | schematic netlists, copied from build/cells |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| checks/guard_ring.toml | the guard-ring check's own input, with its minimum space |
| doc/design_review.rst | the findings of the plan's review and what covers each |
| tests/ | pytest, with tests/cases for the project's own inputs and tests/faults for planted faults |
