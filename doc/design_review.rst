Design review
=============

The plan of turquoise-fold was reviewed before design work started, from the
requirements and the plan alone. Each finding was worked as a concrete case and
the plan was changed for every one. No limit of the specification was changed.
The table below keeps the findings in the project, with the test or run that
covers each and whether that test exists yet. A second reading of the plan
added case S1. Three later reviews, of the whole-block layout, of the cell
partition by mirror family, and of the views, the first release's commands,
noise and two-row arrays, follow in tables of the same form.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists yet
   * - R1
     - A planted half-width Q11 in the design file was undone because only the
       sizing step wrote the netlists, and the fault's build ran the whole flow,
       sign-off included, inside the fault's copy.
     - breaks the flow
     - ``turquoise-fold netlist ota`` renders the netlists from the committed
       design file. A fault rebuilds only what its patch touches.
     - The fault ``q11_half_width`` failing ``spec:dc_gain``.
     - The netlist step renders every cell from the committed design file.
       The fault does not exist yet (``fault:q11_half_width``).
   * - R2
     - Steps wrote straight to committed paths, so a ``[[rebuilt]]`` pair named
       one file twice, views came after sign-off, and the datasheet was to be
       read from a report that sign-off empties.
     - breaks the flow
     - Every step writes into ``build/``, ``make update`` refreshes the committed
       copies, views are built before sign-off, and the datasheet is made after
       a run and is not rebuilt.
     - signoff's rebuilt check over ``cells/``, ``design/`` and ``views/``.
     - For ``cells/`` and ``design/``. ``views/`` follows with the views
       step.
   * - R3
     - With the tail current equal to I3 the starved folding node never fell
       below the clamp threshold, so the clamps never conducted, and corners
       flipped between two regimes.
     - defeats the clamp study, can void the slew rows
     - ITAIL = 50 uA against I3 = 40 uA. Recovery is printed only by the clamp
       study, never by a signed bench.
     - The clamp study at every corner with and without Q12/Q13, and a test
       that the clamps conduct at tt.
     - Yes. ``turquoise-fold sim ota --study clamps`` runs at the 15 points,
       and doc/characterisation.md gives its figures; Q12 lifts F1 by 50 to
       260 mV on the rising edge at every point. test_clamps_conduct_at_tt in
       tests/test_benches.py holds the lift at tt and 27 C.
   * - R4
     - gm/ID falls by about a fifth at 125 C, so the first pair gave a UGF close
       to the 25 MHz limit at ss, and a LUT at 27 C could not show it.
     - breaks the ugf row at a corner
     - The LUT holds -40, 27 and 125 C, the UGF budget is met at ss and 125 C,
       ITAIL is 50 uA and the pair starts at 40/1 um.
     - signoff's ugf row at ss and 125 C, and a test of the hot prediction
       against ngspice.
     - The LUT holds the three temperatures, and a test holds the sizing's
       UGF at ss and 125 C within 20 % of the loop bench there. The signed
       ugf row waits for the whole block (``fc_ota:spec:*``).
   * - R5
     - Cascode bias diodes sized by the quarter-aspect rule at a quarter of the
       cascode current left Q9/Q10 and Q3/Q4 at zero headroom and the gain near
       34 dB.
     - blocks the design
     - QB4 and QB6 are sized from the LUT at their own current and source-bulk
       voltage for 100 mV of headroom at every corner.
     - A headroom report of sim at every corner, held in a test, and the
       dc_gain rows.
     - Yes. The sizing sizes QB4 and QB6 this way over the 15 points, and its
       prediction check holds every device's VDS - VDSAT and the lines VBP,
       VCP and VCN within 25 mV of ngspice at tt and 27 C. ``make
       check-headroom`` runs the headroom report at the 15 points in CI, and
       tests/test_sim.py holds it with test_headroom_limits,
       test_headroom_reports_the_least_in_both_orders,
       test_headroom_of_the_committed_design and
       test_report_vdsat_against_the_knee_of_a_sweep.
   * - R6
     - With the NMOS table read for every PMOS device, the gain, UGF and slew
       predictions barely move, so the planted fault could pass. ngspice exits
       0 after a failed measure, and a NaN passes any tolerance test.
     - the fault may go uncaught
     - The prediction check also holds each device's gm and VGS, and a missing
       or non-numeric value is a miss.
     - The fault ``nmos_table_for_pmos`` and a test that a NaN or absent
       figure fails.
     - Yes. The fault runs in signoff's faults check, and the tests hold
       NaN, absent and garbled figures as misses.
   * - R7
     - The ring check read its minimum spacing from the drawn layout, so
       pulling the ring in lowered the limit too. A GDS with no recognised
       device passed.
     - a planted fault passes
     - The minimum is a fixed number in the check's own input, the fingers and
       dummies inside the ring are counted against the design file, and
       finding nothing fails.
     - The two ring faults and a test on a layout with no pair.
     - Yes. The faults ``ring_spacing`` and ``ring_gap`` run in signoff's
       faults check, and the planted cases in the tests include a ring with
       no pair inside.
   * - R8
     - The swing bench with 1 MOhm feedback measured the feedback network more
       than the amplifier, and only reached half gain deep in triode.
     - a printed row is wrong
     - 1 GOhm resistors, with the open-loop gain taken from VOUT against
       VINP - VINN.
     - A test that the swing gain at one level equals the loop bench's DC gain.
     - Yes. test_swing_gain_at_mid_rail_against_the_loop_gain in
       tests/test_benches.py holds the swing bench's gain at 1.65 V within
       3 dB of the loop bench's DC gain.
   * - R9
     - A parquet LUT needs pyarrow or fastparquet, which neither the machine
       nor the package provides.
     - breaks the flow
     - The LUT is a compressed NumPy archive, whose writer numpy is already
       a dependency, renamed into place only when complete. It replaced the
       compressed CSV of the plan once the tables grew a width axis and finer
       grids, which CSV took a minute a corner to write.
     - The lut step in CI, and a test that no half-written table is left.
     - Yes. CI builds the tables with ``make lut``, and a test fails one of
       two corners and finds no table left.
   * - R10
     - The supply budget counted the tail current twice.
     - budget error
     - The tail is counted once, as part of I3 + I4, for about 110 uA in all.
     - A test of the supply bench against the sum of branch currents.
     - Yes. test_supply_bench_against_the_branch_currents in
       tests/test_sim.py holds the supply bench to the branch currents of the
       operating point within 0.5 %, and test_supply_prediction_counts_the_tail_once
       in tests/test_size.py holds the sizing's prediction to the
       specification's currents.
   * - S1
     - The plan marks Metal4 and above as obstructions in the LEF and leaves
       Metal1 to Metal3 open, where the cell does its own routing. A router at
       the level above could then cross the block on Metal2 or Metal3 and short
       an inner net such as VBP, while it may not use the free Metal4.
     - a user's routing shorts the block
     - The LEF marks Metal1 to Metal3 as obstructions over the whole cell except
       the pins and their access, and puts no obstruction on Metal4 and above.
     - The views step's LEF and signoff's lef check.
     - Yes. views ota writes the LEF with Metal1 to Metal3 obstructed over the
       whole cell except a window around each pin and nothing obstructed on
       Metal4 and above. signoff's lef check passes on it, and a test refuses
       a LEF with an obstruction on Metal4.

Second review: the whole-block layout and the post-layout path
--------------------------------------------------------------

This review was held before the layout of the rest of the block, from the plan,
the specification and the committed netlists, with short ngspice runs on the
schematic. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists yet
   * - L1
     - Q11 cut from 4 to 2 units left the DC gain at 60.9 to 63.1 dB over the
       15 points, because QB5 hangs on VBP and lifts VCN with I3, which keeps
       Q9/Q10 saturated. The fault would pass spec:dc_gain.
     - the fault may go uncaught
     - None to the bias, since VCN that tracks I3 is the more robust design. The
       fault is planted as written with fails = spec:dc_gain, and stays on
       signoff/pending as a listed miss with its figures where the design
       tolerates it. A second entry catches the same patch with the headroom
       report (Q3 below 100 mV).
     - ``[[fault]]`` entries q11_half_width (spec:dc_gain) and
       q11_half_width_headroom (the own headroom report).
     - Yes. Both run in signoff's faults check. On the schematic the design
       tolerates the patch for the gain (62.9 dB at ss and 125 C), and
       q11_half_width_headroom catches it (Q3 at 14 mV). Since the VBP
       family is drawn in two rows, the patched array at 2:16:16:2 is drawn
       too, and the extracted block tolerates the patch with 62.88 dB at ss
       and 125 C, so ``fc_ota:faults:q11_half_width`` stays open with its
       figures.
   * - L2
     - The placer needed unit counts divisible by 4 and one unit width a row,
       single-finger gate bars missed M1.d, QB6 was sized at 0.495 um below the
       unit floor that the sizing checked for three devices only, and QT sat in
       another cell than the QB1 it mirrors.
     - blocks the layout
     - Every device is sized in drawable units between the floor and the
       ceiling, and the sizing refuses any other. QB6 takes the shortest L of
       the tables at which it reaches the floor (now 2.71/10 um). Placement for
       any unit count, families as one array each, and single-finger bars that
       keep M1.d belong to the layout generator.
     - A test that the sizing refuses a device it can't draw; signoff's drc and
       lvs of the new cells.
     - The sizing's part, yes: tests/test_size.py refuses units below the
       floor, above the ceiling, off the grid and at an L outside the tables,
       and takes units at the floor. The generator draws arrays of any
       centrable count and single fingers that keep M1.d
       (tests/test_generator.py), and fc_fold and fc_bias pass signoff's drc
       and lvs.
   * - L3
     - The P+ ring was drawn 0.60 um outside the cell, but an N-well needs
       0.62 um to a thick-oxide P+ tie (NW.f1), inside a cell and between cells.
     - kit DRC fails
     - Clearances per layer in the rules module, used by the ring and by the
       placer of the top cell.
     - A test that draws a ring around a well and passes the kit's DRC;
       signoff's drc of fc_fold and fc_ota.
     - Yes. test_a_tie_ring_around_a_well_passes_the_kits_drc in
       tests/test_generator.py runs the kit's deck on a well, its N+ ring and a
       P+ ring around it, and fc_fold and fc_ota pass signoff's drc.
   * - L4
     - At ff and -40 C the phase margin falls by 0.061 deg per fF on F1 or F2,
       0.12 deg per fF of F1-F2 coupling and 0.038 deg per fF on MG. The leaf
       cells and the routes were estimated to leave 62.6 to 64.9 deg against
       the goal of 65 deg.
     - goal margin lost
     - A VDD or VBP line between the F1 and F2 buses, the MG route kept
       shortest, and the cells extracted and the phase margin estimated before
       the top cell is assembled.
     - signoff's phase_margin row on the extracted netlist at ff and -40 C.
     - The estimate, yes. ``make check-margin`` gives 65.10 deg from signoff's
       extraction of the five cells and the floorplan's Metal3 columns, and
       66.97 deg from the loop bench with the same capacitance added
       (doc/layout.md). The signed row passes on the extracted block, with
       69.10 deg at ff and -40 C and 69.00 deg at fs and -40 C as its worst.
   * - L5
     - The extracted netlist is flat and renumbered, so the headroom report
       and the slew cross-check, which read the schematic's device names, can't
       run on it, and under a layout fault only nets labelled in the top cell
       can be probed.
     - a report can't run after layout
     - Device-level reports run on the schematic only and say so. F1, F2, MG,
       TAIL, VBP, VCP and VCN are labelled in the top cell.
     - The sim step's tests; signoff's spec rows with --post-layout.
     - Yes. The headroom report and the slew cross-check read the schematic's
       operating point and say so. fc_ota labels F1, F2, MG, TAIL, VBP, VCP
       and VCN on their Metal3 columns, and ``turquoise-fold sim ota
       --post-layout`` runs every row's bench on the extracted netlist.

Third review: the cell partition by mirror family
-------------------------------------------------

This review was held after the partition changed to fc_fold and fc_bias, from
the plan, the specification, the committed netlists and the layout code, with
the kit's Magic extraction coefficients for capacitance. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists yet
   * - P1
     - Q12/Q13 drawn in fc_pair failed the ring check, drawn inside the ring
       they counted as dummies, and as a loose cell they had no tie. In fc_bias
       each 10 um of F1/F2 stub cost about 0.3 deg.
     - blocks the layout, or margin lost
     - A cell fc_clamp holds Q12/Q13 in the order F1, Q12, VBP, Q13, F2 with
       its own P+ tie, outside the pair's ring on the F1/F2 route.
     - signoff's drc, lvs and pex of fc_clamp; the ring check of fc_pair
       unchanged.
     - Yes. fc_clamp passes signoff's drc, lvs and pex, and
       test_clamps_lie_between_the_folding_nodes in tests/test_generator.py
       finds Q12 on F1 left of Q13 on F2 in its GDS. The ring check of fc_pair
       still finds 8 fingers of Q1, 8 of Q2 and 4 dummies inside the ring.
   * - P2
     - F1 ran beside F2, 0.21 um apart over 10.4 um in each row of fc_pair
       (5.9 fF, about 0.7 deg), and the same code would give 51 um side by side
       in a 40-finger VBP row.
     - goal margin lost
     - Every row takes an explicit bus order, TAIL between F1 and F2 in fc_pair
       and VDD between them in fc_fold.
     - A layout test that measures every F1-F2 parallel run per cell; the
       coupling in signoff's extracted netlists.
     - Yes. test_f1_and_f2_never_run_side_by_side in tests/test_generator.py
       extracts the nets of fc_pair, fc_fold and fc_clamp from their GDS and
       finds no F1-F2 run on Metal1 to Metal3 closer than 0.68 um. signoff's
       extraction gives 0.48 fF of F1-F2 coupling in fc_pair, 0.66 fF in
       fc_fold and 0.07 fF in fc_clamp (doc/layout.md).
   * - P3
     - The Q11 fault cut 4 units to 2 but kept the total width, so it drew two
       units of twice the width, I3 stayed at 40 uA and no check fired.
     - the fault tests nothing
     - The patch halves the width and the units together, so the unit stays the
       family's (now 6.37 um in 2 units of 3.185 um).
     - The faults q11_half_width and q11_half_width_headroom, with a test of the
       patched netlist that finds two XQ11 units of the family's width.
     - Yes. test_half_width_q11_fault_keeps_the_family_unit in
       tests/test_netlist.py, and both faults in signoff's faults check.
   * - P4
     - A pin of L or W on a family member was kept by the sizer and then
       overwritten by the unit rounding; QT pinned to L = 1 um gave about
       100 uA of tail against 80 uA of I3 + I4.
     - wrong circuit, unclear failure
     - Each family is defined once, in turquoise_fold.blocks.fc_ota.devices,
       with the reference's model, L and unit width for every member, and a
       pin on any other member is refused. The layout checks the same before
       it draws an array.
     - Tests of both refusals.
     - Yes. tests/test_size.py refuses pins on QT, Q3, Q13 and Q10 and takes
       one on QB1, and tests/test_generator.py holds the generator's refusal of
       an array whose members differ in model, L or unit width.
   * - P5
     - Fingers come in pairs that share a drain, and the VBN family at
       2:2:1:10 had a single QB3 unit, so QB1's centroid landed a pair pitch
       from QT's.
     - matching claim lost, LVS risk
     - Counts are taken where every member has an even count and at most one
       member an odd number of pairs. The VBN family is now 4:4:2:20 of
       2.075 um, and counts that can't be centred are refused.
     - The centroid test from the GDS at the sized counts.
     - Yes. tests/test_size.py refuses 2:2:1:10, 2:2 and 2:2:2:10 and
       centres the committed families, and tests/test_generator.py extracts the
       fingers of the VBP family at 4:16:16:2 and of the VBN family at
       4:4:2:20 from their GDS, where each member's centroid lies within 1 nm
       of the others'.

Fourth review: the views, the first release's commands, noise and two-row arrays
-------------------------------------------------------------------------------

This review was held after every binding row passed on the extracted block,
from the plan, the specification, the sources and the kit's PSP model code, by
reading. A second reading of the section on sizing for the load added V6 to
V8. No limit was changed. The rows are closed by the issues that follow it, and
a row whose fix is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists yet
   * - V1
     - With the first release's tables (L of 0.5, 1 and 2 um), QB6 can't reach
       VCN at 5 uA above the unit floor, so size failed.
     - the first release's size command fails
     - Where a bias diode can't reach its VGS at the tables' longest L above
       the unit floor, size raises its branch in steps of half its current and
       prints the cost in supply current. A longer L is taken first where the
       tables hold one.
     - A test that runs lut with the first release's flags and then size,
       which must pass its prediction check.
     - Yes. test_first_release_lut_then_size in tests/test_release.py. QB6's
       branch is raised from 5 to 20 uA, which adds 15 uA, and one step fewer
       is refused.
   * - V2
     - On a fresh clone sim and make lvs found no build/cells, and sim
       --post-layout found no extracted netlist.
     - the first release's sim, lvs and post-layout sim fail
     - sim, layout and views render build/cells from the design file that
       they print, make lvs depends on the netlists, and --post-layout runs
       signoff extract where the extracted netlist is missing or older than
       the GDS, with its results in build/sim_post.
     - A test that runs sim and, after make gds, sim --post-layout on a fresh
       copy.
     - Yes. test_sim_then_post_layout_sim_on_a_fresh_copy in
       tests/test_release.py. views ota renders build/cells from its design
       file too, and runs make gds where the GDS is missing or older than it.
   * - V3
     - The views were to be filled from a full signoff run that every later
       signoff run empties.
     - the views can't be built
     - views ota fills the Verilog-A model from its own post-layout runs at tt
       and 27 C, and the datasheet is a separate step after a full run.
     - [[rebuilt]] of the model; the model's comparison test.
     - Yes. views ota fits the model from its own signoff sim runs of the
       extracted block, [[rebuilt]] holds views/fc_ota.va, make check-model
       holds it against the block at tt and 27 C, and make datasheet reads a
       full run's spec/values.csv.
   * - V4
     - A two-row VBP array has no centre slot for a member with an odd number
       of finger pairs, so the Q11 fault can't be drawn.
     - the fault can't run
     - Two-row arrays at the sized counts, with odd members split into single
       fingers placed point-symmetrically.
     - The centroid test at the sized and the patched counts; signoff's faults
       check.
     - Yes. Both families are drawn in two rows, and the centroid tests pass
       in x and y at the sized and the patched counts, with a third single
       finger and an odd count refused. q11_half_width_layout was removed,
       and q11_half_width runs on the extracted block, which tolerates the
       patch; fc_ota:faults:q11_half_width stays on signoff/pending with its
       figures.
   * - V5
     - PSP's flicker density scales with each model's own exponent (1.152 for
       sg13_hv_pmos), so a 1/f scaling overstates the PMOS flicker noise.
     - wrong noise prediction
     - The tables store the flicker density at 10 kHz, and the prediction check
       holds each group's share against the noise bench.
     - The prediction check's noise rows.
     - Yes. The tables hold sid_w and sfl_w at 10 kHz with each model's
       exponent, tests/test_lut.py holds them against a .noise run of a single
       device, and the prediction check holds the density and each group's
       share against the noise bench. The noise row itself stays on
       signoff/pending as miss:noise_10k after three attempts.
   * - V6 to V8
     - The currents are fixed in the sizing targets, so a load other than 1 pF
       is sized with the wrong tail and I3, with no phase-margin prediction
       and no supply refusal.
     - a sized design misses a binding row
     - I3 from the slew target and the load, the tail from the clamp ratio and
       gm1, the phase margin predicted at ff and -40 C, and a supply target
       with margin checked before and after sizing.
     - The prediction check and the sim step at each load of a sweep; tests of
       the phase-margin prediction at two loads, a load just above the largest
       that fits, the tail against SR x CL by hand, and pins of some currents.
     - Yes. tests/test_load.py, and the sweep of doc/sizing.md.

Checked and found sound
-----------------------

The review also found these parts sound. The input and output range for the
1.4 V to 2.4 V steps at ss and -40 C, the phase margin at ff and -40 C, the
offset budget of about 2 mV, settling at ss and 125 C, the start-up, and the
tail-open and Q11 faults failing the checks that they name. The CI time closes
only if the full sign-off's ngspice runs average a few seconds each on two
cores, which the first full runs must measure.
