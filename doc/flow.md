# The flow

This note describes each step of the flow as it acts on fc_ota, from the
device tables to the project's own layout checks. Getting started in the
README gives the commands that run the steps in order, and Views of fc_ota
describes the block's views.

## Engines and blocks

The package is arranged by block. The engines serve every block: the device
tables and their lookup (lut and lookup), the common-centroid patterns
(families), the operating-point solver (operating), the design file (design),
the rendering of netlists (netlist), the layout generator's rows, arrays, rings
and routes (layout), the runs of the benches through signoff sim (sim), the
own layout checks (checks) and the symbol and LEF of the views (views). Each
block is a package of its own under turquoise_fold.blocks, named after its top
cell. It holds the block's devices and roles, its sizing rules and
predictions, its prediction check, its netlist templates, its cells, floorplan
and top cell, its studies, its own reports, its Verilog-A model and its
datasheet. fc_ota is the only block today.

The sizing of fc_ota is split between the engine and the block. The engine's
solver finds each device's state from the tables at its current, VDS and VSB,
solves diodes and mirror outputs, and gives the width at which a device drawn
in its units has a gm/ID. fc_ota's Network solves the buffer's gate lines and
its operating point at each corner and temperature on that solver, and its
Sizer holds the rules that choose the currents and size every device for the
targets.

The command takes the block's name, as in `turquoise-fold size ota`, and its
help lists the blocks that it knows. check and datasheet take the block as
the option --block, which defaults to ota. A block is added as a package
beside fc_ota with a line in turquoise_fold.blocks.BLOCKS, and its sizing
targets, design file, sign-off configuration and views are named after its
top cell. No engine imports a block, and a test holds the package free of
import circles.

## Device tables

`make lut` runs `turquoise-fold lut`, which sweeps sg13_hv_nmos and
sg13_hv_pmos at L of 0.5, 1, 2, 4 and 10 um and W of 2, 2.5 and 5 um over VGS,
VDS and VSB at -40, 27 and 125 C. These are also the command's defaults. Each
corner (typ, ff, ss, sf, fs) is one ngspice process that loads the kit's corner
libraries once and reads the PSP operating-point variables of every instance,
and a line is printed as each corner starts, as its run reaches each
temperature, as its sweeps are read and its table written, and as it finishes.
The tables go to build/lut/CORNER.npz as compressed NumPy arrays over the full
grid, about 195 MB a corner, and appear only when every corner has finished.
The sweep's text output is removed as it is read. Ctrl-C, or a failed corner,
stops every corner and leaves neither tables nor sweep text behind.

| axis | grid |
|---|---|
| VGS | 0 to 3.3 V in 50 mV steps |
| VDS | 0.1 to 0.55 V in 50 mV steps, then to 3.3 V in 0.1 V steps |
| VSB | 0 to 2 V in 125 mV steps |
| W | 2 and 5 um, the unit floor and ceiling, and 2.5 um, where the narrow-width slope of sg13_hv_nmos at L = 0.5 um turns |

| quantity | meaning |
|---|---|
| id_w | drain current per um of width |
| gm_id, gm_gds, gmb_gm | gm/ID, intrinsic gain and body-effect ratio |
| ft | gm / (2 pi cgg), with the gate-source and gate-drain overlaps in cgg but not the gate-bulk overlap, which PSP gives only as a model parameter |
| vth, vdsat | threshold and saturation voltage |
| cgg_w, cgs_w, cgd_w, cgdol_w, cjd_w | capacitances per um of width |
| sid_w, sfl_w | the drain's white noise density and its flicker density at 10 kHz per um of width, from PSP's sid and sfl with the model's own flicker exponent (1.0 for sg13_hv_nmos, 1.152 for sg13_hv_pmos), stored in double precision |

The module turquoise_fold.lookup interpolates linearly in temperature, L, 1/W
and VSB, and along VDS and VGS with a monotone cubic (PCHIP). Quantities that
change by decades (ID/W, gm/ID, gm/gds, fT and the capacitances) are
interpolated as logarithms. It finds the VGS for a current or a gm/ID on the
rising part of the curve above 1 pA/um, below which the swept currents are
noise, and it refuses any point outside the table. Sizing of fc_ota gives its
error against off-grid points (Accuracy against off-grid points).

benchmarks/lut_benchmark.py times the sweep against one ngspice process per
bias point.

## Sizing

`make size` runs `turquoise-fold size ota --spec specs/fc_ota.toml --cl 1p`.
Each device takes the gm/ID and L of its role, and its W follows from ID/W in
the table of its own type at its own VDS, VSB and unit width. specs/fc_ota.toml
holds the targets with their design margins and may pin the L, gm/ID or W of a
device that is the reference of its group.

| role | devices | gm/ID at tt and 27 C | L (um) |
|---|---|---|---|
| input pair | Q1, Q2 | set by the UGF at ss and 125 C and by the offset budget | 1 (pinned) |
| folding sources and their diode | Q3, Q4, Q11, QB5 | 8 | 1 |
| PMOS cascodes | Q5, Q6 | 9 (pinned, so that Q11 at half width drops the gain under 60 dB) | 0.5 |
| NMOS cascodes | Q7, Q8 | 12 | 1 |
| mirror | Q9, Q10 | 8 | 2 |
| tail and bias sinks | QT, QB1, QB2, QB3 | 8 | 2 |
| cascode bias diodes | QB4, QB6 | set for the headroom of Q3/Q4 and Q9/Q10 | the shortest of the tables from 2 up that reaches the unit floor |
| clamps | Q12, Q13 | W of 2 um (pinned) | 1 |

The mirror families Q11:Q3:Q4:QB5 and QB1:QB2:QB3:QT, and the matched groups
Q7:Q8, Q9:Q10 and Q5:Q6, are defined once in turquoise_fold.blocks.fc_ota.devices. Every
member takes the model, L and unit width of the first, in whole units at the
specification's current ratios. Fingers are drawn in pairs that share a drain,
so each member's count is even, and at most one member may have an odd number
of pairs, which then takes the middle of the array. Q1/Q2 come in groups of
four units for their two rows. A pin on any member but the first is refused,
and so is a count that can't be centred. Every device is checked before
anything is written: each unit lies between the floor of 2 um and the ceiling of
5 um on the 5 nm grid, and each L is a length of the tables.

The sizing solves the network's operating point at each of the 15 points of the
specification (5 corners at -40, 27 and 125 C) with the mirrors' own currents,
which follow each output's VDS. QB6 and QB4 are sized so that Q9/Q10 and Q3/Q4
keep VDS - VDSAT of 0.1 V plus a margin of 0.05 V at their worst point, and
every other device that is on at rest keeps 0.05 V. The UGF and slew budgets are
met at ss and 125 C and the gain budget at ff and 125 C.

### Sizing for the load

specs/fc_ota.toml pins the tail current at 50 uA and I3 at 40 uA, which is the
committed design. specs/fc_ota_unpinned.toml leaves both free, and `--cl` then
sizes the currents too. I3 limits both slew edges, so it carries the slew
target into the load with the output's parasitics at ss and 125 C, as the
mirror gives it there. The tail is I3 over the clamp ratio of 0.8, so that the
clamps act. Where the UGF target would push the pair's gm/ID past its ceiling,
the gm/ID at which gm/ID x fT has fallen to half its peak on the weak-inversion
side, the tail is raised to 2 gm1 over that ceiling. I3 moves in steps of IREF
and the tail in half steps, which keeps the families' unit counts small, and
the currents are chosen again until the slew target holds with the sized
parasitics. A spec may pin one current and leave the other free. The bias
branches stay at half of IREF.

The supply current is held to the sizing target of 225 uA twice, at rest
before the widths are sized and at the worst of the 15 points after. A load
that doesn't fit is refused with the current that it needs and the largest
load that fits. Each step of I3 that the search tries is sized for the load
that it drives, and a step that can't be sized is passed over.

The UGF and the phase margin are read from one open-loop transfer function,
with the loop broken at INN and INN's gate left on OUT, solved numerically for
its unity crossing. It holds the dominant pole at OUT, the folding poles on F1
and F2, the mirror's pole on MG with its zero, the poles of S7, S8 and TAIL,
and the zeros of the current that each device's drain charge feeds forward.
Every capacitance comes from the tables. They hold the gate's capacitances
only, so the drain's share of the channel charge is taken as two fifths, the
long-channel split in saturation, and the junctions of the sources, the clamps
and the layout's dummies as those of a drain on the same node. The pair is sized
for the UGF target at ss and 125 C at that crossing. The phase margin at ff and
-40 C is held to 65 deg, and a smaller load that misses it is refused with the
smallest that holds it. A design sized for a load other than the
specification's 1 pF names its load, reference current and common mode in a
[conditions] table, and sim and the prediction check pass them to the benches
by name. Sizing of fc_ota gives a sweep of loads (Sizing for the load).

The sizing also predicts the input-referred noise density at 10 kHz at every
point from the tables. The drain noise of Q1/Q2, Q3/Q4 and Q9/Q10 is referred
to the input through gm1, each group's share of the power is printed, and the
other devices are taken as silent. A noise target in the sizing targets
(noise_nv, at ss and 125 C) widens the pair until it is met, but no further
than the predicted phase margin allows. It is a stretch goal, printed and not
enforced. Sizing of fc_ota records the noise study with three attempts (The
noise study).

The prediction check then runs the typical unity-gain buffer at 27 C in
ngspice through benches/loop.sp, slew.sp and noise.sp and an operating point,
and benches/loop.sp once more at ff and -40 C. The gain must fall within 3 dB,
the phase margin at ff and -40 C within 1 deg, the UGF, slew rate and noise
density at 10 kHz within 20 %, each noise group's share within 10 points of the noise bench's,
each device's gm within 15 %, VGS within 50 mV and VDS - VDSAT within 25 mV,
and VBP, VCP and VCN within 25 mV. A missing or non-numeric figure is a miss, and any miss makes
the command fail. The clamps are off at rest, so only their VGS is compared.
The figures below are from that command on the tables of `make lut`, as
committed in design/fc_ota.toml.

| figure | predicted, tt 27 C | ngspice, tt 27 C | predicted at the budget's corner |
|---|---|---|---|
| DC gain | 80.0 dB | 79.9 dB | 79.7 dB at ff and 125 C |
| UGF | 47.2 MHz | 46.8 MHz | 38.2 MHz at ss and 125 C |
| slew rate | 40.7 V/us | 44.2 rising, 40.4 falling | 40.3 V/us at ss and 125 C |
| phase margin | not predicted at tt | 70.1 deg | 69.9 deg at ff and -40 C, where ngspice gives 69.5 deg |
| supply current | 115.4 uA | | |
| offset sigma | 2.0 mV | | |

The reference paper reports 47 dB and 0.770 mW for its OTA, in a 0.18 um node
at 1.8 V. These are printed beside our figures for comparison only; at 3.3 V and
115 uA our OTA draws 0.381 mW.

The benches are plain ngspice decks that print "name = value". Each names the
load, the reference current and the common mode once, in its .param line beside
vdd (cl=1p iref=10u vcm=1.65, the specification's values), so that each also
runs alone from benches/ once the kit's .spiceinit is copied beside it and PDK
is set to ihp-sg13g2. sim refuses a bench whose .param line holds other values.

| bench | method | prints |
|---|---|---|
| loop | unity-gain buffer with a Tian probe between OUT and INN, one AC run with voltage and one with current injection from 1 Hz to 1 GHz at 20 points a decade, combined by Middlebrook's formula | dc_gain_db, ugf_mhz, pm_deg |
| supply | operating point of the buffer, with IREF drawn from VDD | idd_ua |
| slew | 1.4 V to 2.4 V step and back with a 1 ns edge, 0.4 us apart, in 1 ns steps, slope between 20 % and 80 % of each output transition | rise_vus, fall_vus |
| offset | operating point of the buffer in one mismatch sample, VOUT - VINP | vos_mv |
| noise | .noise of the buffer, referred to the input, one frequency a run, and at 10 kHz each device group's share of the output noise power from ngspice's per-device contributions (the pair, Q3/Q4, Q9/Q10 and the rest), with the sum held against the total; the shares need the schematic's instance names | vn_10k_nv, vn_1m_nv, share_pair_pct, share_fold_pct, share_mirror_pct, share_other_pct, sum_error_pct |
| psrr | AC source on VDD, output referred to the input | psrr_1k_db |
| cmrr | AC common-mode source in series with both inputs | cmrr_db |
| cmrr_open | the open-loop amplifier, biased through a large inductor, with a differential and then a common-mode AC input in one run, for the CMRR rows' second method | differential_gain_db, common_mode_gain_db, cmrr_open_db |
| settle | step from 1.4 V to 1.9 V in 0.2 ns steps, time from the input edge to the last exit from a band of 0.5 mV around the value at 140 ns | t_settle_ns |
| swing | gain of -1 with 1 GOhm resistors, DC sweep in 10 mV steps, open-loop gain from VOUT against VINP - VINN, the output range where it stays above half its peak | out_high_v, out_low_v, gain_mid_db |
| startup | an operating point at the final supply, then VDD, VINP and IREF ramped from 0 over 10 us in steps of up to a hundredth of the ramp (the parameters ramp and iref_delay, and vdd, set the other cases, and step the largest time step), time until the supply current last leaves a band of 5 % around its final value, the same time for VDD - VBP, VDD - VCP, VBN and VCN, the latest line's lag behind the current, and the largest difference of the current and the lines at the end from the operating point | t_start_us, t_vbp_us, t_vcp_us, t_vbn_us, t_vcn_us, lag_us, stuck_pct |
| operating_point | operating point of the buffer, VDS, VDSAT, VGS, VSB, ID and gm of each device's first unit, read by the schematic's instance names | vds_q3, vdss_q3 and so on |
| step | 10 mV step of the buffer, time from the input edge to 63.2 % of the output's step | tau_ns |
| clamps | the slew step with F1 and F2 watched, for the clamp study | rise_vus, fall_vus, the lowest voltage and the recovery time of each folding node after each edge |
| amplifier | non-inverting amplifier of gain 2 with 100 kOhm resistors, RG returned to the common mode, for the Verilog-A model: the AC response from INP, INN's admittance at 1 MHz with INP driven and then with a current into INN while INP is held, and a DC sweep of INP from 0.25 to 3.05 V with the output's highest and lowest levels and the current that the resistors carry there | bw_mhz, peaking_db, cin_ff, cdiff_ff, driven_high_v, driven_low_v, driven_high_ua, driven_low_ua, vdd_v |
| load | operating point of the buffer with IREF drawn from VDD and 100 kOhm from OUT to VSS, then to VDD through a source of its own, for the Verilog-A model | idd_source_ua, idd_sink_ua, load_source_ua, load_sink_ua |

A bench whose measure finds nothing fails its run rather than printing a zero.

## Simulation and characterisation

`turquoise-fold sim ota` runs the benches of the specification's rows
through `signoff sim`, on the schematic, at the 5 corners of the locked limits
file and at -40, 27 and 125 C, and each row that takes samples with the 40
that it names, drawn with seed 11. These defaults are those of `--corners all
--mc 40 --seed 11`, with or without --post-layout. --mc sets the number of
samples of those rows and --seed their draw, as signoff sim's options do, and
--mc 0 leaves the rows with samples out. `signoff run` draws its samples with
seeds 1 to 40, so sim's offset figures differ from the sign-off's by the draw.
--bench picks benches and -j shares the cores, with one ngspice thread a run.

signoff sim prints a bench's lines only when all its runs have ended, so sim
counts a run as ended once no process works in its run folder any more, and
prints the count of runs ended out of the total about once a second while
runs end. It then passes on signoff's lines, and prints a table per corner and
the worst point of each row with the specification's limit. A row judged on
fewer samples than it names, such as an offset sigma of 4 samples against the
row of 40, is printed with its figure as not judged, with its count of
samples, and so is a row with samples that --mc 0 left out. sim decides its
exit from this table alone, whatever signoff sim's exit was. It exits 1 when a
row has no values, when the values can't be read, when a bench that feeds no
row fails, and when a binding row is missed on at least the samples that it
names, and 0 otherwise.

The command first renders build/cells from the design that it prints.
--post-layout runs the extracted netlist of fc_ota, and first runs `signoff
extract` where that netlist is missing or older than build/gds/fc_ota.gds. It
refuses to start without the GDS, which `make gds` writes, with DESIGN naming
the design where it is not the committed one. The results go to build/sim, or
to build/sim_post for the extracted block. `make sim` runs the command above
on the committed design, `make sim-post` runs it on the extracted block, and
`make mc-long` runs 1000 offset samples at tt and 27 C.

signoff/fc_ota.toml adds rows of the project's own beside the specification's.
psrr_1k_mismatch and cmrr_mismatch hold every one of 40 fixed-seed mismatch
samples of the psrr and cmrr benches to the specification's goals of 60 dB and
70 dB, at tt and at the corner and temperature where the nominal figure is
worst. The locked psrr_1k and cmrr rows run without mismatch and give the
figures of a perfectly matched buffer. Where both corners and temperatures are
left at all, sim runs each row at its own points, and a row with samples is
printed at its worst sample. The startup_lag and startup_stuck rows hold the
start-up bench at the 15 points in five cases: the 10 us ramp, IREF arriving
5 us after VDD, a 1 us and a 100 us ramp, and a ramp that stops at 3.0 V. In
each case every bias line must settle no later than the supply current, and
the end of the ramp must lie within 5 % of the operating point, so that no
stuck state passes.

signoff/fc_ota.toml also holds the project's design goals as [[goal]] entries,
which signoff judges on every run from the extracted block's worst figures:
a DC gain of at least 75 dB, a UGF of at least 35 MHz, a phase margin of at
least 65 deg, a supply current of at most 120 uA, slew rates of at least
35 V/us and an offset sigma of at most 2 mV. They keep the margins that the
noise study must not give away. The figure of merit UGF x CL over the supply
current is computed and recorded without a bound.

Two studies run outside sign-off and CI. `turquoise-fold sim ota --study
clamps` runs the clamps bench at the 15 points with Q12/Q13 and on netlists
rendered without them, which signoff sim reads through the configuration's
schematics variable. `turquoise-fold sim ota --study crossings` runs the loop
and slew benches at ss and -40 C, at ff and 125 C with VDD at 3.0 V, and at sf
and fs at -40 and 125 C.

Two own reports read the operating points of the schematic, whose instance names
the extracted netlist does not keep. `make check-headroom` runs the
operating_point bench at the 15 points and fails when Q3/Q4 or Q9/Q10 keep
less than 100 mV of VDS - VDSAT, or any other device that is on at rest less
than 50 mV. `turquoise-fold check cross` holds the slew bench against I3 and the
tail current over CL, with SR x CL / ITAIL between 0.6 and 1.0, and the loop
bench's UGF against 1 / (2 pi tau) of the step bench within 25 %, at tt and
27 C and at the worst points of the ugf, slew_rise and slew_fall rows. The
tests run it. Characterisation of fc_ota gives the figures of these runs.

## Layout

`turquoise-fold layout ota` renders build/cells from the design file that it
prints, so that `make lvs` has its schematics, and writes Magic Tcl for each
cell into build/layout. `make gds` runs Magic on each in turn, naming the cell,
which saves the cell for the cells above it and writes its GDS. Transistors are rows of fingers on shared
diffusion, in pairs that share a drain, with a dummy at each end of every row
whose gate is tied to the cell's ring, VSS or VDD; the schematics carry the
dummies too. The VBP family is drawn in two rows, the upper the lower turned
about the array's centre, and the VBN family in four rows, two such pairs about
one centre, so that every member's centroid is the array's in x and y. A member
with an odd number of fingers in a row takes a single finger at a row end. The
other arrays are one palindromic row.
The generator refuses members that differ in model, L or unit width and counts
that it can't centre. A single finger's gate bar keeps
M1.d. Each row's sources and drains reach Metal2 buses in an order that the cell
gives, and Metal3 trunks to the left carry each net to the cell's port. NMOS
cells sit in a P+ tie ring and PMOS cells in an n-well inside a ring of N+ ties,
and a P+ ring around a well keeps NW.f1 from it. A cell may hold instances of
other cells, moved with it, and routes on Metal1 to Metal3 with vias between.

F1 and F2 never run side by side. In fc_pair TAIL lies between their buses,
in fc_fold VDD and VBP lie between them in the family's buses and MG and OUT in
the cascodes' row, and VBP lies between them in fc_clamp and between their
stubs in fc_ota. Their trunks are three tracks apart in every cell that carries
both. A test extracts the nets of each built cell and of the block with KLayout
and fails on any F1 and F2 shapes on one metal closer than a track of another
line, 0.68 um.

The top cell fc_ota places its cells in three tiers from VSS up to VDD:
fc_bias, then fc_pair and fc_mirror, then fc_fold and fc_clamp. The cells fill
68 % of the block, and their drawn boxes 65.6 %, under the two thirds that a
test asks (Layout of fc_ota, Floorplan). fc_bias and fc_fold are shifted
sideways so that their TAIL and F1 trunks lie in line with fc_pair's, and straight Metal3
columns join F1, F2 and TAIL across the gaps. fc_clamp's F1 and F2 and
fc_mirror's MG and OUT reach those columns by Metal2 stubs in the gap under
fc_fold. VBP, VCP and VCN run in Metal3 columns of a channel left of the cells,
each trunk joined to its column by a Metal2 stub in the gap beside its cell.
A 1 um Metal2 strap takes VSS from the ring of fc_bias to its pin, and Metal1
bars join each P+ ring to its neighbour's; a strap of the same width takes VDD
from the ring of fc_fold. The pins are on Metal2 at the
block's left edge, and F1, F2, MG, TAIL, VBP, VCP and VCN are labelled on their
columns so that benches can probe them in the flat extracted netlist. Metal4
and above stay free for the level above.

    make gds drc lvs  # the committed design, or the sized one with DESIGN=build/design/fc_ota.toml
    make sim-post     # sim ota --post-layout at the 15 points, extracting fc_ota first where needed

`make check-margin` estimates the phase margin at ff and -40 C from
signoff's extraction of the five cells and the columns of this floorplan, with
this design's own sensitivities, which it measures by adding 10 fF to one term
at a time on the schematic. It fails when the estimate lies more than 1 deg
from the loop bench with the same capacitance added, or under the goal of
65 deg.
Layout of fc_ota gives the cells' patterns, the floorplan and the figures.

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
| wide-metal spacing | M1.e, M1.f, Mn.e, Mn.f and TM2.bR hold on Metal1 to Metal5 and TopMetal2 wherever a wide part faces a thin line, another wide line or itself across a notch, over a parallel run above the rule's length |

The wide-metal check takes every space and notch of a layer, keeps the
stretches that lie beside a wide part, and joins stretches that touch, so a run
continues across a step of a few nanometres. The run counts only along the wide
part. The kit's KLayout deck, which signoff's drc runs, finds a wide line beside
a thin one but neither two wide lines facing each other nor a notch. The planted
pairs and notches on Metal1, Metal2, Metal5 and TopMetal2 that break the rules
pass it. This check stands in for those, and signoff/pending keeps the gap open.

A rule that finds nothing to measure in a layout is reported as not exercised.
The leaf cells draw no wide metal, so the wide-metal rules are not exercised
on them. In fc_ota the 1 um supply straps exercise Mn.e on Metal2. The planted cases of the tests are drawn by
tests/cases/draw_cases.py, and signoff's faults check plants a ring drawn too
close to the pair and a ring with a gap. Two faults plant errors in the
block itself: tail_open leaves out the top cell's TAIL column, which lvs
must catch, and q11_half_width halves Q11, which the extracted block tolerates
(see signoff/pending).
