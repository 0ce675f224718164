Design review
=============

The plan of turquoise-fold was reviewed before design work started, from the
requirements and the plan alone. Each finding was worked as a concrete case and
the plan was changed for every one. No limit of the specification was changed.
The table below keeps the findings in the project, with the test or run that
covers each and whether that test exists yet. A second reading of the plan
added case S1.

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
     - No (``bench:slew_without_clamps``, ``step:sim``).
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
     - The sizing sizes QB4 and QB6 this way over the 15 points, and its
       prediction check holds every device's VDS - VDSAT and the lines VBP,
       VCP and VCN within 25 mV of ngspice at tt and 27 C. The report of sim
       and its test do not exist yet (``step:sim``).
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
     - No (``bench:swing``).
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
     - A test holds the sizing's supply prediction to the branch sum. The
       bench does not exist yet (``bench:supply``).
   * - S1
     - The plan marks Metal4 and above as obstructions in the LEF and leaves
       Metal1 to Metal3 open, where the cell does its own routing. A router at
       the level above could then cross the block on Metal2 or Metal3 and short
       an inner net such as VBP, while it may not use the free Metal4.
     - a user's routing shorts the block
     - The LEF marks Metal1 to Metal3 as obstructions over the whole cell except
       the pins and their access, and puts no obstruction on Metal4 and above.
     - The views step's LEF and signoff's lef check.
     - No (``view:lef``, ``step:views``).

Checked and found sound
-----------------------

The review also found these parts sound. The input and output range for the
1.4 V to 2.4 V steps at ss and -40 C, the phase margin at ff and -40 C, the
offset budget of about 2 mV, settling at ss and 125 C, the start-up, and the
tail-open and Q11 faults failing the checks that they name. The CI time closes
only if the full sign-off's ngspice runs average a few seconds each on two
cores, which the first full runs must measure.
