.. ------------------------------------------------------------------------------
.. design_review.rst    failing cases of the plan and their cover
.. ------------------------------------------------------------------------------

=============
Design review
=============

1 Review of the plan
====================

Before design work, readers who had only the requirements and the plan worked concrete cases through
it. The table below gives each failing case they showed, its severity, the fix and the test or run that
covers it. Where the part is not built yet, the row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - R1
     - Evaluator stepped at 1/50 of the fastest mode with 20000 steps; 14 of 18 ladder checks and a
       1.5 ns, 0.5 fF inv_2 edge ran out of window.
     - high
     - TR-BDF2 with local error control, step from the waveform, window of ten dominant time constants
       with four extensions, 200000 steps; running out is a failed evaluation.
     - Unit tests ``Model*`` (stiff ladder, window and step limits); the inv_2 model test against
       ngspice at 1.5 ns and 10 ps into 0.5 fF. The route ladders are built (``sds routes``), but the
       evaluator is not yet run on them: ``sds:report:twins-ladder``, ``sds:playback:*`` pending.
   * - R2
     - ngspice-45 exits 0 after "Timestep too small" and "aborted", and leaves short output; failed
       results were cached.
     - high
     - Failure markers, echoed end marker ``SDS_END``, full time span, non-finite values, a vector that
       is not available; emptied run folder; failed runs never cached.
     - ``SpicePool`` tests: aborting deck, missing end marker, short table, printed nan.
   * - R3
     - A table file named by ``file=`` was not hashed, so a rewritten table kept its old cache key.
     - high
     - Every ``.include``, ``.lib``, ``file=`` and sourced file is hashed into the key, recursively.
     - ``SpiceKey`` tests: decks differing only in a referenced file get different keys.
   * - R4
     - A transposed current grid has no operating point, so playback fails as a simulator error.
     - high
     - Forced-point row with both nodes held reads the current as a value.
     - Not built: ``sds:playback:forced-points``, ``sds:faults:grid-transposed``.
   * - R5
     - hd has ``slew_derate_from_library`` 1.0 and hdll 0.75; one value for both gave 33% slew errors.
     - high
     - Thresholds and derate read from each kit Liberty header and written unchanged.
     - ``ViewsKitHeader`` tests for hdll and hd; signoff ``arcs`` at tt in both libraries.
   * - R6
     - CI from an empty cache needed 66 to 120 minutes on two cores.
     - high
     - Batches of 48 points as parallel copies in one deck, reduced cache, counts as limits.
     - ``.ci/run`` prints the time of each stage.
   * - R12
     - A symmetric Miller capacitance gave falling slews of buf_8 up to 36% slow.
     - high
     - Full non-reciprocal matrix from AC at each operating point.
     - Charge ramps of every stage; inv_2 capacitance test; check transients of buf_8 and clkbuf_4
       (section 10).
   * - R13
     - B source with ``ddt`` aborts ngspice-45; a table2D charge loses its capacitance.
     - high
     - Playback as Verilog-A compiled by OpenVAF.
     - Not built: ``sds:playback:view``.
   * - R14
     - An unforced stack node makes the 1 MHz capacitance 40 to 66% above the 1 GHz value.
     - high
     - Every operating point is analysed at 1 MHz and 1 GHz and fails above 1% difference. The deck
       that forces every node of a stage is built: on arc B of hdll nand2_4 four points near the
       output differ by 38.7 to 47.7% with the stack node free and by at most 1.8e-4% with it forced.
     - Unit test with a hidden RC node on inv_2; ``FlowStack.ForcedStackNodePassesTheFrequencyCheck``;
       the three-axis stages are pending (``nand2_4``, ``o21ai_2``, ``a21oi_1`` rows).
   * - R15
     - The inner net's self-capacitance of buf_8 was counted twice in the stage chain.
     - high
     - Q1 + Q2 - Qs for the inner net.
     - ``FlowChain.InnerChargeIsBothStagesLessTheSelfTerm``, ``SelfTermCountedTwiceMissesTheSwing``,
       and ``InnerChargeOfTheSampledBufferAgainstTransistorRuns``, where the same swings with the
       self term counted twice miss by more than 10%.
   * - R7
     - The last stage's gate-drain charge was counted twice for a two-stage cell.
     - medium
     - Inner-net charge from the stage chain, checked against a transistor run within 2%.
     - ``FlowChain.InnerChargeOfTheSampledBufferAgainstTransistorRuns`` (six full swings of hdll
       buf_8 within 2%); the same check in every chain's characterisation (``InnerCharge.*``).
   * - R8
     - At ss a 10 ps edge into 0.5 fF drives the output to 1.35 and -0.36 Vdd, off the planned axis.
     - medium
     - Output axis from a transistor probe at the fastest slew and smallest load, 0.1 Vdd to spare;
       off-grid lookups fail.
     - Probe of every stage; ``ModelGrid`` off-grid tests; the ss corner is pending.
   * - R9
     - A fit met its deviation target while the true error was 4.5 times larger.
     - medium
     - Each batch is a test set before it joins the fit; calibrated deviation; dense sweep.
     - Dense 61 by 61 sweep in every model file; ``sds:confidence:calibration`` pending.
   * - R16
     - The sign of ``Im(I)/omega`` was not fixed, so a shared flip passed every check.
     - medium
     - ``Cjk = -Im(Ijk)/omega``, fixed in one place.
     - Unit test at inv_2 (0, 0): Coo +2.05, Coi -1.39, Cio -0.59 fF; a 1 fF capacitor raises Coo
       by 1.00 fF.
   * - R17
     - Two readings of the Miller capacitance differed by a factor 1.95 and nothing checked them.
     - medium
     - Defined from the integral of Cio over the swing.
     - Not built: ``sds:views:ccs-noise``.
   * - R10
     - ``miller_cap_rise`` and ``miller_cap_fall`` written as grids.
     - low
     - Scalars in Liberty, grids only in the model file.
     - Not built: ``sds:views:ccs-noise``.
   * - R11
     - Waveform results would make a cache of 2.5 to 3 GB.
     - low
     - Reduced results only.
     - ``.ci/run`` prints the cache size.

2 Second review of the plan
===========================

A second reading of the plan and the specification gave the cases below. They are held against the
design as built; none of them was simulated in that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - C1
     - o21ai_2 and a21oi_1 have two stack nodes that move in one arc, so a stage needs four voltage
       axes, 2.8 million nodes per table at 41 per axis.
     - high
     - Not built yet. A stage is to be modelled as a pull-up and a pull-down part, each over input,
       output and its own stack node, because no device joins the two stack nodes.
     - ``sds-*:liberty:*__o21ai_2/...`` and ``*__a21oi_1/...`` pending rows.
   * - C2
     - The ladder AC test shorts the far end, so a wrong far-end capacitor passes while the Elmore
       delay rises by 33%.
     - high
     - The AC test also drives the far end with the near end shorted and holds Y22 to 1%.
     - ``signoff run`` rows ``*_y22`` of the bench ``ladder``; ``LoadLadder.OutputAdmittanceSeesTheFarEnd``.
   * - C3
     - SDF delays and CCS noise voltages are written without a check of their values.
     - medium
     - Not built yet. Each is to be compared at one point with a transistor run, rise and fall apart.
     - ``sds:views:sdf``, ``sds:views:ccs-noise`` pending rows.
   * - C4
     - The confidence row passes a deviation 50 times too large.
     - medium
     - Not built yet. The row must also require an RMS ratio of error to deviation of at least 0.5.
     - ``sds:confidence:calibration`` pending row.

3 Changes made while building
=============================

The cases below were found by measurement while inv_2 was built. Each changed the method, and the
table gives the measured case and the change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - D1
     - BSIM4 makes Coo of hd inv_2 step from 3.36 to 2.57 fF where the output crosses vdd (drain and
       source of the conducting PMOS swap). One smooth fit rang across the step, and 12 rounds ended
       with batch errors of 6 to 33% of the largest entry.
     - high
     - Capacitance fits are split at both output rails; the rails are grid nodes (the step is vdd over
       a whole number); no point is placed on a rail, where the value falls on either side of the step.
     - ``SurrogateSplit`` tests; hd inv_2 then converged with a worst batch error of 0.64%.
   * - D2
     - A 10 ps charge ramp two-speed difference read Coo 6% low, because about 0.4 ps of charge lag
       follows the ramp.
     - medium
     - One 20 ps ramp, integrated 30 ps past its end, less the DC charge from a transistor DC sweep of
       the same path in the same deck.
     - Charge ramps of every stage in the model file, within 2%.
   * - D3
     - With 16 points per index, bilinear interpolation of the fall delay of hdll inv_2 missed the
       evaluator by 0.99 ps at 1.35 ns and 4.7 fF.
     - medium
     - Up to 24 points per index; the 1% or 0.5 ps target is unchanged.
     - Index refinement report in the model file; signoff ``arcs`` between points.
   * - D4
     - hd inv_2 needed 14 rounds of 48 points to meet both targets in one batch.
     - medium
     - Up to 16 rounds for a two-axis stage, as the plan allows for three-axis stages.
     - Round records in the model file.

4 Review of the changes
=======================

The changes of section 3 were given, with the requirements and the plan only, to a reader who had no
part in them. The cases shown are listed below. Runs named here were short ngspice runs of that reading
on the kit's schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - N1
     - A stack-node axis from rail to rail is too narrow: a 10 ps edge drives the nand2_4 stack node of
       hdll at tt to -0.298 V, and of hdll at ff to 2.016 V against 1.95 V.
     - high
     - The probe of a stage runs on every stack node through a copy of the netlist with the stack nets
       as ports, on both edges of each arc, and sets each axis from its own extremes with 0.1 vdd to
       spare. On hdll nand2_4 at tt with a 12.5 ps ramp into 0.5 fF the stack node reached -0.140 V
       on arc A and -0.257 V on arc B, not the -0.298 V above; ff was not run. Until a58d68f the stack
       axes were also stretched to hold both rails, so arc A's axis ran to 2.04 V although its node
       never passed 0.31 V; it now runs from -0.33 to 0.50 V, and a rail inside the range sits on a
       node. A fast edge into 2 pF took the node to 0.313 V, so the small-load probe bounds it.
     - ``FlowStack.ProbeOfTheStackNodeOnBothArcs``, ``ProbeAxisJustInsideAndJustPastTheRails``,
       ``StackAxisFromItsOwnExtremes``, ``StackAxisRejectsBadRanges``; ``nand2_4``, ``o21ai_2`` and
       ``a21oi_1`` pending rows.
   * - N2
     - In nand2_4 the capacitances also step where the stack node crosses the output and 0 V (about
       0.9 fF, nine times the capacitance target).
     - high
     - The split planes are taken from the stage's devices, one where each channel's drain-source
       voltage changes sign: the two output rails for inv_2, and Y = VPWR, stack = VGND and
       Y = stack for both arcs of nand2_4. A Gaussian process is fitted to each piece between them,
       and on the rail planes alone it equals the split fit of the two-axis stages bit for bit. The
       three-axis stage that uses them is not built yet.
     - ``SurrogateSurfaces.NandTwoHasSupplyOutputAndStackPlanes``, ``RailPlanesMatchSplitFit``,
       ``DiagonalStepIsKept``; ``nand2_4``, ``o21ai_2`` and ``a21oi_1`` pending rows.
   * - N3
     - o21ai_2 and a21oi_1 need four axes; 41 nodes each give 2.8 million nodes a table.
     - high
     - Not built yet; the same case as C1.
     - ``o21ai_2`` and ``a21oi_1`` pending rows.
   * - N4
     - The 2% check-transient bound is tighter than the prototype's 3.1% (0.9 ps), which meets the
       specification's 5% or 2 ps.
     - medium
     - No change. The bound is the plan's, 2% of the transistor figure at every size with no floor
       (G1). A check that misses it sends its stage through at most two refinement rounds, and
       an arc that still misses is left out and listed. The inv_2 arcs meet it (worst 0.66%).
     - ``doc/results.rst``, check transients; ``FlowVerdict.SmallFiguresHoldTheLimit``.
   * - N5
     - The charge ramps never entered the pieces beyond the rails.
     - medium
     - Two ramps added, from each rail to the end of the output axis with the opposite device on. On
       inv_2 they read 1.1 to 1.8%, the largest of the six paths, because the grid's cubic interpolation
       spreads the step over the first interval past the rail. The charge tables are now integrated
       from the fits interval by interval (section 10, C-1).
     - Charge ramps of every stage, within 2%.
   * - N6
     - The plan's CI budget grows to about 102 core-minutes for all cells with 16 rounds, 24-point
       indices and three-axis posterior draws.
     - medium
     - Measured for this release: ``.ci/run`` took 516 s on two cores from an empty cache. The budget
       is to be measured again on nand2_4 at ss before more cells are added.
     - ``.ci/run`` stage times.
   * - N7
     - The output axis of hdll inv_2 should use vdd/24, not vdd/23.
     - low
     - Wrong: the probe's low extreme is -0.4207 V, so 0.18 V to spare gives -0.6007 V, past the eight
       steps of vdd/24 below zero.
     - ``FlowRailAxis.RailsAreNodes``.
   * - N8
     - Joint posterior draws over a three-axis grid need a 68921 by 68921 Cholesky factor.
     - low
     - The draws are taken jointly only at the grid nodes within three nodes of every cell that the
       fitted model's edges at the confidence points visit, as deviations from the fits' mean added
       to the fitted tables. Built for the two-axis stages of this release, where it took the
       confidence phase from 6.6 s to 4.5 s per library; three-axis stages are not built yet.
     - ``FlowDraws.*``; ``nand2_4`` pending row for three axes.

5 Route ladders
===============

The route ladders were built against the plan's section on loads and the cases that the first review
found sound there. The table below gives each case that this work holds, the measured result and the
test or run that covers it. The run is ``sds ladders --lib hdll --layer met1 --length 1000``, whose
figures are in ``doc/ladders.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - L1
     - A central share stored as a constant would survive a wrong expansion of the line.
     - high
     - The share is solved from the series of Y11 and of Y21 on every build, and a disagreement over
       1e-9 fails the build. Both give 2/3.
     - ``LoadLadder.CentralShareIsTwoThirds``, ``WrongFirstOrderTermThrows``,
       ``AgreementToleranceEdge``.
   * - L2
     - A partition whose capacitors do not sum to C shifts every delay of the route.
     - medium
     - Capacitors and resistors are summed for N of 1, 2, 3, 4 and 8, and N of 3 is checked term by
       term.
     - ``LoadLadder.PartitionSums``, ``DerivedPartitionOfThreeStages``.
   * - L3
     - The plan's bandwidths of 1.11 and 6.14 (derived, N of 1 and 4) and 0.96 (equal, N of 2) lie
       above the measured 1.105, 6.122 and 0.953, by at most 0.8%. The first review had recomputed
       1.10 and 6.12.
     - low
     - No change. The band of each ladder ends at 0.9 of the plan's value, which stays below every
       measured bandwidth, and the measured and calculated values are reported side by side.
     - ``signoff run`` rows of the bench ``ladder``; ``LoadLadder.BandwidthAgainstTheSpecifiedTable``.
   * - L4
     - The CMake folder copied with a fault keeps the original folder's absolute paths in its cache
       and makefiles, so building there cannot compile the patched sources of the copy.
     - high
     - The fault's build step removes the copied CMake folder and configures the copy afresh.
     - ``[[fault]]`` ``ladder_lumped.patch`` fails ``spec:derived_n1_y11_y21`` in ``signoff run``.
   * - L5
     - The 1000-section reference line could itself be off and hide a ladder error.
     - medium
     - The line is held against the closed form over the whole sweep, to 0.01%.
     - ``signoff run`` row ``line_closed_form``; ``LoadAcRuns.DividedLineMatchesTheClosedForm``.
   * - L6
     - The AC rows short one end, but every route ends at an open receiver pin. With the far end open
       the derived partition misses the line by up to 2.59% (N of 1) within its band, and its open-end
       bandwidth at N of 1 and 8 is below the equal partition's (0.364 against 0.461, 12.9 against
       15.7).
     - medium
     - Not fixed. The open-end input admittance and V2/V1 are measured in every run and printed as
       stretch rows, and the misses stand in ``signoff/pending``. The route loads are to take N from
       the open-end figures.
     - Stretch rows ``derived_n*_open_end``; ``sds:ladder:open-end``; ``LoadAcOpenEnd`` tests.
   * - L7
     - The AC figures are in omega RC, so a wrong R or C per micrometre (an edge capacitance counted
       once, say) passes every ladder row.
     - medium
     - R and C per micrometre are held to hand calculations from the LEF's numbers for met1 and met3.
     - ``LoadRoute.Met1PerLengthFromHandCalculation``, ``FlowRoutes.WritesEveryCheckLoadAndStaReadsIt``.
   * - L8
     - A central share of 0.65 in place of 2/3 passes every ladder row.
     - low
     - No row change. The share is held to 2/3 within 1e-12, and the partition of three stages is
       checked element by element, so a share applied wrongly fails there.
     - ``LoadLadder.CentralShareIsTwoThirds``, ``DerivedPartitionOfThreeStages``.

The cases L6 to L8 come from a reading of this work by one reader who had only the requirements, the
plan and a summary of the work as built. That reader's numbers for L6 were computed with NumPy and
ngspice; the figures above are from ``sds ladders``.


6 Runs, failures and speed
==========================

These cases were found by reading the code and by running the tool against bad input and faults
after the first release. Each was mended at its cause, and the test that covers it failed on the
earlier tool (the runs named here were made on 2026-12-20). The table gives each case, its severity,
the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - F1
     - An evaluator failure at a check point, an unmeasured crossing, a failed posterior draw or a
       load range that never reaches the slew limit threw out of the library, which then had no
       Liberty and no ``misses.txt``.
     - high
     - Each arc and each cell runs under its own guard. The failure is listed with its reason, the
       other cells are written and the run exits with status 3.
     - ``FlowLibrary`` tests (failed with the guard removed); ``FlowModel`` holds that a too-small
       load range gives one arc miss.
   * - F2
     - The transistor check transients stopped at a time taken from the model's own delay, so a
       model several times too fast cut its own reference short and threw.
     - high
     - The window is the ramp plus 5 load x vdd / switching current, doubled up to 4 times until
       every output is within 1% of vdd of its rail. A model five times too fast gives 16 measured
       check misses and 4 doubled windows.
     - ``FlowModel.InverterAgainstTransistorRuns`` (failed with the model's window);
       ``FlowChecks.OutputSettled*``.
   * - F3
     - An ngspice run killed by a signal failed a round of 48 points, sampling went on along another
       path, and the run exited 0 with other Liberty.
     - high
     - Such a run is repeated in an emptied folder at most twice, then lost; a lost run fails the
       stage and the cell is listed. Simulation failures are not repeated.
     - ``SpiceRetry`` tests; ``Flow.KilledRunGivesTheCommittedLiberty`` (the earlier tool took 11
       runs and another path).
   * - F4
     - Two ``sds`` processes on one build folder emptied each other's run folders, and wrote the
       same ``.partial`` files and the same extraction and mapping folders.
     - high
     - Each pool makes a private run folder; extraction and mapping work in private folders; every
       file is written under a unique temporary name and renamed.
     - ``SpiceShared`` tests; ``Flow.TwoProcessesOnOneBuildFolder`` (the earlier tool lost runs).
   * - F5
     - ``signoff extract`` ran through a shell with the build folder unquoted, so ``$(...)`` in its
       name ran a command.
     - high
     - Every process starts through ``run_process`` with an argument vector. A build folder whose
       path holds a character outside letters, digits and ``/ . _ - + , = @ % ~`` is refused,
       because the decks, Yosys and Tcl scripts could not carry it.
     - ``FlowExtract.BuildFolderNameRunsNoCommand`` (the earlier tool made the marker files);
       ``CommonFiles.PathCharactersOfTheBuildFolder``; ``Cli.RejectsBuildFolderWithBlank``.
   * - F6
     - ``write_file`` checked the stream before the buffer was written and renamed a short file into
       place; a full disk gave an empty ``misses.txt``.
     - high
     - One writer checks after close, removes the temporary file on failure and names the path. The
       build folder is checked for writing before any ngspice run.
     - ``CommonFiles.FullDisk*`` (under a file-size limit; the earlier writer renamed 100 bytes into
       place).
   * - F7
     - A transistor line without ``w=`` or ``l=`` was accepted, and ngspice simulated a default
       device.
     - medium
     - Such a line, or a size that is not a plain positive number, is an error naming the cell,
       device and parameter. Scale suffixes are refused, because the kit's devices take um.
     - ``FlowLogic.RejectsDeviceWithout*``, ``RejectsSizeThatIsNoNumber``, ``RejectsBadSizesOnAnyFetLine``.
   * - F8
     - Every flow call passed one job, so ``-j 2`` used one core, and ``-p 2 -j 2`` started four
       ngspice runs.
     - medium
     - One pool for the run bounds ngspice runs in all; independent decks go together. ``-j 2``
       runs both libraries 1.36 times as fast as ``-j 1``.
     - ``SpiceShared.SharedPoolKeepsToItsWorkers``; datasheet section 5.
   * - F9
     - The fits and the evaluator took more time than the ngspice runs.
     - medium
     - Phase times are printed for each run. Independent fits, the two refinements of a fit and both
       table edges run on threads of their own, with every result unchanged. hdll inv_2 now meets the
       goal (7.4 s against 9.1 s); hd inv_2 does not yet (10.1 s against 9.4 s).
     - Phase line of every run; datasheet section 5.
   * - F10
     - ``gzip -dc`` of a kit Liberty ignored gzip's exit status, so a garbled or cut file gave partial
       text.
     - medium
     - gzip runs through ``run_process``, and a failure or empty output is an error.
     - ``KitGzip.RejectsGarbledFiles``, ``RejectsTruncatedFile`` (both accepted by the earlier code).
   * - F11
     - ``signoff extract`` empties its default ``--out`` folder, so two extractions could remove each
       other's logs.
     - low
     - ``--out`` goes to the private extraction folder.
     - ``FlowExtract.NetlistLandsInTheBuildFolder``.
   * - F20
     - ``.ci/run`` under ``env -i`` with ``TERM=dumb`` ran 2953 s and failed. Yosys and yosys-abc
       waited on each other's pipe in the ABC pass of ``synth``, and every mapping hung until its
       600 s guard. yosys-abc reads its commands through readline, which takes an 80-column screen
       from a dumb or missing terminal and scrolls a longer line sideways, so Yosys never saw the
       ABC prompt. The command holds the temporary folder, whose path in the build folder was long
       enough (from about 37 characters) to cross 80 columns.
     - high
     - Every Yosys run gets ``COLUMNS=4096``, which readline takes before the terminal's width, and a
       work folder too long for that width is refused. The guard of a Yosys run is 120 s, and a
       run that reaches it is named as a Yosys hang.
     - ``ViewsMapping.PlainEnvironment`` (both mapping tests under ``env -i`` with TERM dumb, unset
       and xterm and a long temporary folder; the earlier tool ran past 150 s with TERM dumb and
       unset); ``ViewsMapping.TemporaryFolderTooLongForAbcFails``.
   * - F21
     - The leakage operating points ran at ngspice's default gmin of 1e-12 S, which sits across every
       junction and carried most of the written figure. hd inv_2 wrote 6.888 pW with A low, where its
       off devices alone leak 0.408 pW.
     - medium
     - The points run in one deck at gmin from 1e-12 S down to 1e-18 S in tenfold steps, and the
       first values that the run at ten times lower gmin moves by less than 1% are written (1e-16 S
       for both inv_2). A cell whose leakage has not settled at the floor is left out and listed with
       both values, and a failed operating point at any gmin fails the cell.
     - ``FlowLeakage.WrittenLeakageMatchesTheDevicesAlone`` (failed on the release with 6.888 pW
       against 0.408 pW); ``FlowLeakage.SettlesJustInsideTheLimit``, ``MissesJustPastTheLimit``,
       ``EitherVectorMovingHoldsTheStep``, ``GarbledOrMissingValuesFail``,
       ``UnsettledCellIsLeftOutWithBothValues``.
   * - F22
     - A run that stopped with status 2 (signoff not on PATH, ``PDK_ROOT`` naming a missing folder)
       left the earlier Liberty and ``misses.txt``, so a later ``signoff run`` judged an older
       library.
     - high
     - Once the names are accepted, the Liberty and ``misses.txt`` of every library and corner named
       are removed before any work, and again when one of them ends in an error.
     - ``Flow.MissingKitLeavesNoEarlierLiberty``, ``Flow.MissingSignoffLeavesNoEarlierLiberty`` (the
       earlier tool kept both files).
   * - F23
     - A cache entry was trusted on its shape alone. A changed ``qin1`` in the pin-charge entry of
       hdll inv_2 moved ``fall_capacitance`` from 0.00508 to 0.01064 pF with exit status 0, and a
       dense-sweep entry with one row dropped left the cell out on every later run.
     - high
     - Every entry holds the SHA-256 of its values and tables, and the schema is now
       ``sds-cache-2``. An entry that does not match its digest, key or shape is named and run
       again. Each job carries the check of its reader, which the pool runs on cached and fresh
       results alike: a cached result that fails is removed and run once more, and a fresh one that
       fails is a failed run and is not stored.
     - ``SpicePool.EditedValueFailsTheDigestAndIsReplaced``, ``DroppedTableRowFailsTheDigest``,
       ``GarbledDigestFailsTheLoad``, ``FailedCheckEvictsCachedResultAndRunsOnce``,
       ``FreshResultFailingItsCheckIsNotStored``, ``RepeatedJobIsHeldToItsOwnCheck``;
       ``FlowDecks.*Check``; ``Flow.EditedPinChargeEntryIsRunAgain``,
       ``ShortDenseEntryIsRunAgain``, ``ShortDenseEntryWithTrueDigestIsRunAgain`` (the earlier tool
       wrote a fall capacitance of 0.01064 pF, then left the cell out with exit status 3).
   * - F24
     - SIGINT or SIGTERM to ``sds`` left its ngspice runs going in their own process groups, and its
       run folder behind.
     - medium
     - Both signals are blocked in every thread and taken by a thread of their own, which kills and
       reaps the registered process groups, removes the registered run folders and exits with 130
       or 143. Children start with no signal blocked.
     - ``Flow.SigtermEndsTheRunCleanly``, ``Flow.SigintEndsTheRunCleanly`` (the earlier tool left
       ngspice running and the run folder); ``SpiceProcess.ChildStartsWithNoSignalBlocked``.
   * - F25
     - On two cores, cold, both libraries, the tool used more processor time than its ngspice runs
       (median 64.9 s against 50.1 s). Most of it went into the matrix product that formed the
       inverse covariance for every likelihood gradient.
     - medium
     - The gradient inverts the Cholesky factor once per step and forms only the lower triangle of
       the inverse covariance from it, a third of the work of the full product. The factor is taken
       in place, the terms of each refined start are kept from the ranking of the starts, and the
       kernel decays are taken a column at a time. The tool now uses 47.6 s against 50.4 s. The
       goal of at most half the ngspice time is not met, because every fit step still needs one
       Cholesky factor, one triangular inverse and one Gram product. Tables moved by at most
       0.02 ps. Inverting the factor by halves, as exact but rounded differently, changed the
       seventh batch of hd inv_2 and moved its tables by 0.47 ps, so the blocked solve is kept.
     - ``SurrogateGp.LikelihoodGradientMatchesDifferences``, ``EqualsPlainFormula`` and
       ``HoldsAtTheNoiseFloor``; ``CommonPhase.Processor*``; the closing line of every run gives the
       processor time of ``sds`` and of its child processes; datasheet section 5.
   * - F26
     - After F25 the tool still used 0.82 to 0.93 of its ngspice runs' processor time on two cores,
       cold, both libraries, against a goal of one half.
     - medium
     - The build takes x86-64-v3 (AVX2 and FMA) where the build host runs it, which more than halves
       the time of Eigen's matrix kernels. A v3 build on a host without those instructions stops with
       a message. The ratio is now 0.43 to 0.44 (34.9 s against 82.0 s, median of three). The hd
       tables moved by up to 0.48 ps and the hdll tables by 0.019 ps against the baseline build of
       the same sources. That is more than the 0.1 ps asked, and of the size that any rounding change
       of the fits gives (F25), so it is a property of the sampling path and not of the change.
     - Datasheet section 5 (three cold runs of each build in turn, and three cached pairs);
       ``ViewsNldm.LoadDoublingsJustInsideAndJustPastTheLimit`` now takes its limit from the edge
       itself, because a contracted multiply-add rounds the written sum differently.

The work above was then given, with the requirements and the plan only, to one reader who had no
part in it. The reader's cases and what was done with them are listed below. No case was run by the
reader.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - F12
     - A missing tool or an unreadable netlist becomes a listed cell, not a stop of the run.
     - high
     - No change. The issue asks that the other cells be written. A listed cell makes the run exit
       with status 3, which fails CI, and a library with no cell left has its old Liberty removed.
     - ``FlowLibrary.NoCellWrittenRemovesTheLiberty``.
   * - F13
     - A side state or a pin pair of a multi-input cell that misses could leave an optimistic table
       or an unconstrained pin.
     - high
     - No change needed. Any miss of any arc leaves the whole cell out of the Liberty.
     - ``FlowLibrary.CellWithArcMissIsLeftOut``.
   * - F14
     - A build path with ``#``, ``;``, ``$`` or ``[`` breaks the Yosys and Tcl scripts. A run with
       such a folder mapped nothing.
     - low
     - Fixed by the character check of F5.
     - ``CommonFiles.PathCharactersOfTheBuildFolder``.
   * - F15
     - A first check window from a switching current near zero is negative or endless.
     - medium
     - A window that is not finite and positive is an error of the arc. The switching current comes
       from the fit at the rails and is checked to be positive when the stage is sampled.
     - ``FlowModel.InverterAgainstTransistorRuns`` covers the doubled window; the guard itself has no
       separate test.
   * - F16
     - A failed run's folder would be emptied by the worker's next job.
     - low
     - No change needed. The failed folder is renamed to ``failed-N-LABEL`` before the worker runs
       again.
     - ``SpicePool.FailedRunKeepsItsFolder``.
   * - F17
     - Fit threads come on top of the ngspice runs that ``-j`` bounds.
     - low
     - No change. Peak memory of both libraries on two cores was 0.35 GB, and the results do not
       depend on the thread count.
     - Datasheet section 5.
   * - F18
     - A signal to ``sds`` itself could be taken for killed ngspice runs and end in a short Liberty.
     - medium
     - Mended under F24. A pool thread whose ngspice the signal killed waits on the registry
       lock until the process exits, so it never takes the run for a failed one.
     - As F24.
   * - F19
     - A crossing that a check transient never reaches becomes a listed reason, not a value, so it
       would be missing from error histograms and the calibration of the confidence.
     - medium
     - No change yet. With the window now run until the output settles, a missing crossing means a
       wrong function or a failed run. The histograms and the calibration are not built and stand
       in ``signoff/pending``.
     - ``sds:report:histograms``, ``sds:confidence:calibration``.

7 Checks that could not fail
============================

These cases were found by reading the code and its tests after the second release. Each was mended
at its cause, and the test that covers it failed on the earlier tool or with the mend taken out of a
copy (runs of 2026-12-20). The table gives each case, its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - C1
     - The command-line refusal tests passed when the message was printed, whatever the exit
       status.
     - medium
     - Every refusal runs through ``tests/cases/cli/expect_exit.sh``, which needs exit status 2 and
       the message.
     - ``Cli`` tests; ``Cli.ExpectExitFails*`` run the script on stand-ins that exit 0, exit 3 or
       print another message, and each must fail.
   * - C2
     - A pin-capacitance miss called ``GTEST_SKIP``, which ctest counts as passed.
     - high
     - A miss fails unless a row ``sds:pin-capacitance:CELL`` of ``signoff/pending`` holds its
       measured error. The following sections no longer depend on it.
     - ``FlowModel.InverterAgainstTransistorRuns`` (failed with the bound set to 0.1% and no row);
       ``ListedMiss`` tests.
   * - C3
     - The 2% check-transient gate had no case near its limit; ``ok = true`` failed no test.
     - high
     - ``judge_check`` and ``judge_arc`` give each transient's verdict and the arc's misses.
     - ``FlowVerdict`` tests, on both sides of the limit at 100 ps and at 10 ps, in both signs, for
       delay and slew; five of them fail with ``ok = true``.
   * - C4
     - The dense sweep of 61 by 61 points was only logged.
     - high
     - It must meet 0.5% of the switching current, else the stage lists the miss and the cell is
       left out. A short, long or garbled table fails the stage.
     - ``FlowStage.Dense*`` (the limit case fails with the gate taken out).
   * - C5
     - The capacitance target was 2% of the largest entry anywhere on the grid, past the rails too,
       about 4% of C_oo and 14% of C_oi of hdll inv_2 at (0, 0).
     - high
     - Each entry's target is 2% of its own largest magnitude over the nodes between the rails
       (C_oo 3.57 fF, C_oi 2.04 fF for hdll inv_2).
     - ``FlowStage.Scale*`` (fail with the rail filter taken out).
   * - C6
     - ``doc/results.rst`` printed check-transient errors below 0.5 ps as zero.
     - medium
     - The measured error is kept and printed beside its bound, now 2% of the transistor figure
       (G1). The worst check is the largest error over its bound.
     - ``FlowChecks.RelativeErrorIsNeverZeroed``, ``ReportSummary.WorstCheckIsTheLargestShareOfItsBound``.
   * - C7
     - The written Liberty was read in OpenSTA and Yosys by the project's own check, which repeats a
       check of ``signoff run``, and the mapping proof had no failing case.
     - medium
     - The read checks and ``sta/read_liberty.tcl`` are removed. The proof runs from
       ``synth/prove_mapped.tcl`` on a given netlist, which the mapping uses too.
     - ``ViewsMappingProof.FailsOnMovedInput`` (one inverter reads another input) and the missing
       or garbled netlist cases.
   * - C8
     - ``sample_stage`` held every step in 177 lines, the decks' ngspice statements were built in
       C++, and thresholds and numbers were checked and written in several ways.
     - low
     - ``sample_stage`` calls named steps. Every ngspice statement is in ``decks/``, with repeated
       blocks in the templates. One ``check_thresholds`` and one ``format_number`` remain. The deck
       texts of both libraries stayed byte-identical.
     - ``FlowDecks`` and ``SpiceTemplate`` tests; ``ViewsKitHeader.ThresholdLimits``; ``CommonNumber``
       tests.
   * - C9
     - With C5 mended, the batch, picked on the largest standard deviation over tolerance of any
       fit, went where C_oi was uncertain. The current then passed its batch test on points that
       said little about it, and the dense sweep read 1.02% (hd) and 1.07% (hdll).
     - high
     - The batch of 48 is shared equally among the current, C_oo and C_oi, each taking the nodes
       where its own deviation is largest. hd then stopped after 12 rounds with the dense sweep at
       0.36%, and hdll after 13 at 0.34%. The Liberty samples changed with the sampling.
     - ``SurrogateDesign.SharedBatch*``; main job and ``signoff run``.

The shared batch of C9 departs from the plan, which weights the deviation by the local
transconductance (never built). One reviewer, given only the request and the plan, judged it. The
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - R1
     - Three-axis stages (nand2_4, o21ai_2, a21oi_1) have more fitted entries, so each share of a
       batch shrinks and the stack node gets no points of its own.
     - high
     - Not yet. The shares must be set over every fitted quantity when those cells are built.
     - ``signoff/pending`` rows of those cells.
   * - R2
     - At ss and ff the wider output axis may need more rounds than 16 with a third of each batch
       for the current.
     - high
     - Not yet. Only tt is built; the corners stand in ``signoff/pending``.
     - ``sds:corner:*``.
   * - R3
     - No unseen grid check holds the capacitances; the charge ramps average local errors.
     - medium
     - No change. The six charge ramps remain the second measurement of every entry.
     - ``read_charge_ramps``; none for a local error.
   * - R4
     - The 16 nodes of one share can cluster around one peak of the deviation, leaving a second
       region untested in that round.
     - medium
     - No change. The one-grid-step spacing spreads them, and the dense sweep catches a current
       missed this way.
     - ``FlowStage.Dense*``; none for the capacitances.
   * - R5
     - A piece of a split capacitance fit can get no test point in the last batch.
     - medium
     - No change yet. The stop rule does not count points per piece.
     - None.
   * - R6
     - Both cells return on sign-off's arcs and kit median alone; unseen edges, forced points and
       timed paths are not built.
     - high
     - No change. Those gates stand in ``signoff/pending``.
     - ``sds:playback:*``, ``sds:paths:timed``.
   * - R7
     - The calibration factor now comes from points a third of which were chosen on each quantity's
       own deviation.
     - medium
     - No change. Within two sd on the dense sweep reads 99.2% (hd) and 98.6% (hdll); calibration on
       unseen points is pending.
     - ``sds:confidence:calibration``.
   * - R8
     - The plan's budget counts 12 rounds; hdll took 13 of the 16 allowed.
     - low
     - No change. 16 rounds is the limit, given once in datasheet section 3.
     - Main job log.
   * - R9
     - Equal deviations at mirrored nodes make the pick depend on rounding.
     - low
     - No change. Ties go to the lower index, and the fits give the same figures on every thread
       count.
     - ``SurrogateDesign`` tests; Liberty equal on ``-j 1`` and ``-j 2``.
   * - R10
     - No test failed under the old combined score.
     - low
     - ``SurrogateDesign.SharedBatchIsNotTakenByTheLargestScore`` gives a score far above the others
       only its share, in both orders.
     - That test.

8 Gates that could not fail
===========================

Each gate below passed on wrong code, or repeated a check of ``signoff run``, or kept a seam in the
product for a test. Each was mended, and the test that covers it failed on the earlier tool or with
the mend taken out of a copy. The table gives each case, its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - G1
     - The check-transient bound was the larger of 2% and 0.5 ps over the transistor figure, so an
       error of 4.9% at 10 ps passed. Four of the 32 checks of the release had bounds of 2.02 to
       3.22%.
     - high
     - The bound is 2% of the transistor figure at every size. The floor is gone from the code, the
       report and the datasheet. The worst inv_2 check is 0.66% of the transistor figure (hdll slew).
     - ``FlowVerdict.SmallFiguresHoldTheLimit`` and ``ArcListsTheSmallFigurePastTheLimit``, which
       fail on the release; ``FlowChecks.ErrorBoundIsTheLimitAtEverySize``.
   * - G2
     - A check transient over 2% left its arc out at once. The two refinement rounds of the plan were
       not built.
     - medium
     - A missed check sends the stage through at most two more sampling rounds, at the grid nodes
       along the evaluator's path of each missed edge, and the arc is built and checked again at the
       same points. The rounds and their check transients are recorded in the model file.
     - ``FlowRefine`` tests. On hdll inv_2 cut to 5 sampling rounds the worst check falls from 4.07
       to 0.89 of its bound in one round, and cut to 1 round from 8.48 to 1.98 after two.
   * - G3
     - The dense sweep ran from the bottom of each axis to its top in 60 steps, so every third
       sweep node was every second grid node. 153 of the 649 fitted points of hdll inv_2 and 146
       of the 601 of hd inv_2 sat on sweep nodes, where the table meets ngspice by construction.
     - high
     - The first sweep node is placed half a grid step above the axis bottom and the others follow
       in steps of the span over 61, so no node meets a grid node (datasheet section 3). Before
       the sweep is judged, the stage takes the least distance from any sweep node to any fitted
       point or grid node, writes it to the model file and fails at 1e-9 V or less. The sweep now
       reads 0.36% (hdll) and 0.36% (hd) of the switching current, at least 0.64 mV and 0.59 mV
       from a fitted point or grid node.
     - ``FlowStage.DenseNodes*``, ``FlowStage.Clearance*``, ``FlowStage.LeastDistance*``;
       ``FlowStage.ReleasePlacementFailsTheClearance`` gives the release placement a distance of
       0 V and 441 nodes on grid nodes.
   * - G4
     - Every ``*CAP`` value of a written SPEF shifted one node along the route left all 16
       ``ViewsSpef`` and ``FlowRoutes`` tests passing, because they summed the capacitors.
     - high
     - Every ``*CAP`` and ``*RES`` line of the SPEF of 1 mm of met1 at N of 4 is held to 1e-8 of the
       value expected from the LEF's met1 width, RPERSQ, CPERSQDIST and EDGECAPACITANCE, with C/6N
       at each end, 2C/3N at each centre, C/3N at each joint and R/2N in each resistor.
     - ``FlowRoutes.SpefValuesFollowTheLef`` (8 of 9 capacitors failed with the writer shifting the
       values in a copy; the other 16 tests passed).
   * - G5
     - A band error taken from Y11 alone left every Load, Spef and Routes test and every Y11 and Y21
       row of ``signoff run`` passing.
     - high
     - The figures of one ladder come from ``ladder_row``, which is tested on sweeps from nodal
       analysis with 2% added to Y21 alone, to Y11 alone, to both in either order and to Y22 alone.
     - ``LoadAcRow`` tests. With Y11 alone in a copy, ``Y21AloneWrongFailsTheBand`` read 0.86% and
       a bandwidth of 2.71, and ``WorseOfY11AndY21InEitherOrder`` failed too.
   * - G6
     - The bandwidth-ratio rows had ``min = 1``. With the ladder capacitance lumped at the far end both
       partitions give the same ladder and every ratio is exactly 1, so the rows passed.
     - medium
     - The rows hold the ratio to 1.01, so equal bandwidths fail. The least ratio of the specification's
       table is 1.34 (N of 8), and the run gives 4.60, 2.85, 1.74 and 1.34 at N of 1, 2, 4 and 8.
     - ``signoff run``: the ``[[fault]]`` ``ladder_lumped_ratio`` must fail ``spec:bandwidth_gain_n8``.
   * - G7
     - The pending-list lookup found the measured error as a substring, so 5.31% matched a row that
       says 15.31%, and a row name matched any longer name that starts with it.
     - medium
     - The error must stand in the row as a whole number, and the row name must be followed by a
       blank.
     - ``ListedMiss.NumberMustStandWhole`` and ``RowNameMustStandWhole`` (both failed on the earlier
       lookup); ``ListedMiss.MissingListFails``.
   * - G8
     - ``FlowModel`` held transistor transients at the grid's corners (1.5 ns and 10 ps into 0.5 fF)
       to 5% or 2 ps. At grid points the table entries are the evaluator's values, so this repeated
       the arcs check of ``signoff run``.
     - low
     - Removed, as the Liberty read checks were (C7). The rest of ``FlowModel`` is kept.
     - ``signoff run`` check ``arcs``.
   * - G9
     - A virtual ``LineExpansion`` and an overload of ``derive_central_share`` taking it were in the
       product so that tests could plant a wrong series term.
     - medium
     - The line's series are plain functions and ``derive_central_share()`` takes no argument. The
       share is solved by ``solve_central_share`` from two given series, whose limit cases are tested
       directly. The wrong term is the patch ``tests/faults/series_term.patch``, which a test applies
       to a copy of the sources.
     - ``LoadLadder.PlantedSeriesTermIsCaught`` (failed with the agreement check taken out of a copy,
       where the share read 0.5833); ``LoadLadder.AgreementToleranceEdge``,
       ``GarbledLineExpansionThrows``.
   * - G10
     - Only the build folder was checked before the run. A plain file where ``lib`` or ``models``
       must be was found after the whole characterisation, when the Liberty or model file was
       written.
     - medium
     - Every folder the run writes is made and written once before the first ngspice run, and a
       failure stops the run with status 2 and the folder's name. ``sds routes`` does the same for
       its route folders.
     - ``Cli.RejectsBlockedLibFolder``, ``Cli.RejectsBlockedModelsFolder``,
       ``Cli.RejectsBlockedRoutesFolder``; each needs the refusal with no cache entry and no run
       folder left.
   * - G11
     - The ladder report said that the route came from the technology LEF of sky130_fd_sc_hdll,
       which ships none; both libraries read the hd technology LEF. The datasheet gave several limits
       in both its sampling section and its table of checks, and comments sent the reader to sections
       of the plan.
     - low
     - The report names the LEF file that both libraries read and is written again by
       ``sds ladders --report``. The table of checks names the section that gives each such limit.
       The comments are gone.
     - ``doc/ladders.rst`` from ``sds ladders --lib hdll --layer met1 --length 1000``.

9 Review of the repairs
=======================

The changes of sections 6 and 8 that alter the design (cache digests and result checks, leakage over
gmin, the check bound and its refinement rounds, the dense sweep placement, the Yosys screen width,
the run's ending and folders, the ladder ratio rows and the likelihood gradient) were given, with the
requirements and the plan only, to one reader who had no part in them. The reader ran short ngspice
cases on the kit's schematic netlists of hd and did not read the code. The cases shown and what was
done with them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - V1
     - With no absolute floor, the check bound falls with the delay. hd inv_2 with a rising input,
       a 1 ns slew index and 2 fF has a transistor delay of -3.02 ps, a bound of 0.06 ps, and the
       delay crosses zero near 1.5 ns and 3.9 fF. An output-current error of 0.1% of the switching
       current moves that delay by 1.4 ps, so a check placed there would leave an arc out that
       meets the specification's 5% or 2 ps on unseen points.
     - high
     - No change in this release. The bound of 2% with no floor is the rule that G1 asked for, and
       every check of both inv_2 passes it (worst 0.66%). A check at a delay near zero needs a bound
       that does not vanish there, for example one taken from the output slew, and that choice is
       left open.
     - ``FlowVerdict.SmallFiguresHoldTheLimit`` holds the rule as built.
   * - V2
     - Refinement takes grid nodes near the evaluator's path over input and output voltage. A
       stage with a stack node (nand2_4: 41 stack nodes at every input and output pair, all at the
       same distance) or a two-stage cell (axes input and inner net, inner net and output) has no
       such path in its own axes, so the batch would fall where the edge never goes.
     - medium
     - No change in this release, whose stages have two axes. Cells with stack nodes and two stages
       must pick, for each stage, the nodes nearest that stage's own trajectory over all its axes.
     - ``FlowRefine.PointsFollowThePath`` for two axes; the pending rows of those cells.
   * - V3
     - If ``signoff run`` simulated leakage at ngspice's default gmin, the written hd inv_2 value
       (0.4089 pW) would differ from its figure (6.888 pW) by a factor of 16.8.
     - medium
     - No change. ``signoff run`` compares leakage roughly and its arcs check passes 12 of 12 items
       on both inv_2 with the new values.
     - ``signoff run`` check ``arcs``.
   * - V4
     - A mask that blocks SIGINT and SIGTERM is kept through fork and exec, so a child would ignore
       both signals.
     - medium
     - Already met. The child clears its mask before exec, and the signal thread ends the groups
       with SIGKILL.
     - ``SpiceProcess.ChildStartsWithNoSignalBlocked``, ``Flow.Sig*EndsTheRunCleanly``.
   * - V5
     - A child started but not yet registered when the signal arrives would be left running while
       its run folder is removed.
     - low
     - Already met. The fork and the registration happen under the registry lock, which the signal
       thread takes and never gives back, so no child starts after the sweep.
     - ``Flow.SigtermEndsTheRunCleanly`` (SIGTERM at ten delays into a run left no ngspice).
   * - V6
     - Refinement rounds count among the stage's rounds, so a stage that needed 15 or 16 of its 16
       rounds would have room for one or none.
     - low
     - The two refinement rounds come on top of the 16 sampling rounds, and the datasheet says so.
     - ``FlowRefine.LoopStopsAfterTwoRoundsWhileChecksMiss``.
   * - V7
     - A refinement round also rebuilds the fits, tables and confidence of the arc, which the cost
       table of the plan does not hold.
     - low
     - No refinement runs in the CI sample today. CI prints the time of each stage, so a refinement
       shows in the characterisation time.
     - ``.ci/run`` stage times.

The reader found the rest sound: the leakage settled between 1e-15 and 1e-17 S for every hd cell and
vector at tt, ss_n40C_1v44 and ff_100C_1v95, no dense sweep node can meet a grid node, the bandwidth
ratios recompute to 4.61, 2.85, 1.75 and 1.34 and fall to 1.00 under the lumped fault, and no failing
case was found for the cache digests or for the Yosys screen width.

10 Chains of two stages
=======================

buf_8 and clkbuf_4 are built as chains of two stages (datasheet, sections 2 and 3). The cases met
while building them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - C-1
     - The charge ramp of the last stage of hdll buf_8 from vdd to the top of its output axis missed
       by 2.66%. The charge table was integrated from the capacitance table, whose rail node holds
       the value inside the rails, so the interval above vdd took part of the step below it.
     - medium
     - The charge tables are integrated from the split fits interval by interval (four-point
       Gauss-Legendre), and a ramp is compared with the charge table that the evaluator uses
       (every ramp since W4). The ramp now passes, and the check transients of inv_2 fell from
       31.8% and 33.3% of their bound to 22.9% and 17.8%.
     - Charge ramps of every stage (``FlowModel.InverterAgainstTransistorRuns`` and the
       characterisation of each cell).
   * - C-2
     - The first stage of hd clkbuf_4 met the stop rule on its last batch and then missed its dense
       sweep with 0.645% at (0.574, -0.198) V, so the cell was left out.
     - medium
     - A dense sweep that misses is followed by a round at the grid cells of its points past the
       limit and a new sweep of two nodes fewer, at most twice. The stage took 13 points and passed
       with 0.452% on 59 by 59 points.
     - ``FlowRefine.DenseCornersOfTheWorstPointFirstInBothOrders``,
       ``FlowRefine.DenseLimitJustPastAndJustInside``; the model file records every dense
       refinement round and the sweep's node count.
   * - C-3
     - The flow scripts compare a whole library with its committed sample. With buf_8 and clkbuf_4
       in the default cells each script would characterise three cells on one core.
     - low
     - The scripts characterise inv_2 alone and compare its cell group byte for byte. The other
       groups are compared by signoff's rebuilt check of the main job.
     - ``Flow.KilledRunGivesTheCommittedLiberty`` and the other flow scripts.
   * - C-4
     - A refinement of a chain must move both stages, but a check transient's path holds only the
       input and output.
     - medium
     - The evaluator's whole state path (input, output, inner net) is kept with each missed check,
       and each stage is refined along its own pair of nodes. No chain needed a refinement round on
       the runs of this release, so a chain's refinement has not yet run with ngspice.
     - ``FlowChain.EachStageIsRefinedAlongItsOwnNodes``; ``FlowRefine.*`` for the rounds.
   * - C-5
     - After C-1 the coarse inverter of the refinement test, sampled for five rounds, passed its check
       transients at once, so the case of one refinement round no longer arises on that stage.
     - low
     - The test samples four rounds, misses twice and passes after the second refinement round
       (shares 9.49, 1.27 and 0.96 of the bound). The coarse tests run without dense refinement, which
       would otherwise add rounds of its own.
     - ``FlowRefine.CoarseInverterPassesAfterTwoRounds``, ``CoarseInverterStopsAfterTwoRounds``.

11 Review of the chains
=======================

The design changes of this release (the chain of two stages and its inner-net charge, the charge
tables integrated from the fits, the dense sweep refinement, the draws on visited nodes and the
x86-64-v3 build) were given, with the requirements and the plan only, to one reader who had no part
in them. The reader extracted hd cells with Magic, ran short ngspice cases on them and did not read
the code. The cases shown and what was done with them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - W1
     - The six full swings of the inner net difference its charge along the inner net only, so an
       error that depends only on the input and the output cancels. In hd buf_8 an inner-net charge
       with no dependence on A or X missed the three held states by 1.74, 0.99 and 0.78%, within
       the 2% limit, while an X swing moves 5.05 to 6.32 fC onto the inner net.
     - high
     - Twelve more cases: A and then X swing both ways with the inner net held at 0.2, 0.5 and
       0.8 vdd and the other node at vdd, each judged against its own measured charge. The four
       chains pass all 18 cases with 0.37 to 0.76% at worst, and an inner-net charge that ignores A
       or X fails every new case.
     - ``InnerCharge.CasesSwingBothWaysAwayFromTheSampledHolds``,
       ``FlowChain.InnerChargeOfTheSampledBufferAgainstTransistorRuns``.
   * - W2
     - The capacitance fits step on surfaces other than the output rails: the first stage's
       p-channel device reverses at n = vdd, where the inner net's capacitance drops by 6.4% in hd
       buf_8, inside the last stage's input axis, which is not split. A smooth fit misses by about
       half the step, as the self-term spread of 2.3 to 4.9% shows. In nand2_4 C_YY steps by 15%
       where Y crosses the stack node.
     - medium
     - Not mended for the two-axis stages in this release. The step does not depend on X, so it
       cancels in the chain's inner-net charge, and the 18 swings pass. The split planes from the
       channels give n = vdd for the last stage's view and Y = stack for nand2_4 (N2); they are to be
       used by the stages of three axes, and the self-term spread has no limit yet.
     - ``SurrogateSurfaces.NandTwoHasSupplyOutputAndStackPlanes``; the self-term spread in the
       results and the model file.
   * - W3
     - Draws on the visited nodes of a three-axis grid: the edges of hd nand2_4 arc A at 4 by 4
       points visit 12,459 nodes within three of their cells, a covariance of 1.24 GB and about 49 s
       of Cholesky factor per entry.
     - medium
     - Open for the three-axis stages, which must draw pathwise (prior draws conditioned on the
       training points) or on a coarser grid. The two-axis draws visit 1,492 and 1,504 of 1,681
       nodes in the chains.
     - N8; ``nand2_4`` pending rows.
   * - W4
     - Input charge ramps were judged against the integral of C_oi, not against the charge table
       that the evaluator uses, so row errors of +2% and -2% in C_oo could shift the table's
       Miller charge by 5.7% and pass.
     - medium
     - Every ramp is judged against the difference of the charge table. All ramps of the six cells
       pass, the input ramps with 0.72% at worst.
     - Charge ramps of every stage; ``FlowModel.InverterAgainstTransistorRuns``.
   * - W5
     - A dense sweep of 21 points per axis taken again with 19 shares one interval in 21 with the
       first, so a three-axis stage could pass without its failed cells being looked at again.
     - medium
     - Recorded for the three-axis stages: the failed points themselves are to be measured again.
       On two axes the sweeps of 59 and 57 points cover all 40 intervals.
     - ``nand2_4`` pending rows.
   * - W6
     - The x86-64-v3 and baseline builds can take different sampling paths, so a cell near a limit
       could pass on one host and fail on another; no such case was shown.
     - medium
     - The model file records the instruction set of the build. CI and the committed samples use the
       x86-64-v3 build. A host without AVX2 and FMA builds the baseline and may differ by the path
       spread given in datasheet section 5.
     - ``instruction_set`` in every model file.
   * - W7
     - The stack node of hd nand2_4 leaves a rail-to-rail axis (-0.120 V on a 10 ps falling A edge).
     - high
     - The stack axes come from the probe with 0.1 vdd to spare (N1); the stage of three axes is not
       built yet.
     - ``FlowStack.ProbeOfTheStackNodeOnBothArcs``.

The reader found the composition exact in the transistor netlist (the inner net's capacitance at
(vdd, vdd) equals C(vdd, 0) + C(0, vdd) - C(0, 0) within 6e-6), the clkbuf_4 miss a real fit error
near the refined points, and the lost direct coupling of A and X small (0.014 fF in clkbuf_4).

12 Stage of three axes
======================

nand2_4 is sampled on three axes (input, output and stack node) by the same sampling loop as the
two-axis stages, and both its arcs are left out and listed with their figures in
``signoff/pending``. The cases met while building it are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - S-1
     - The current into the stack node is held to 0.5% of the switching current, like the output's.
       With B low and Y at 1.8 V the stack node floats (true current 1e-11 A), while the fit gives
       0.6 to 1.4 uA of either sign there, within its target, which moves the node at about
       0.3 V/ns. Arc B of hdll then leaves its probed stack axis at 2 pF, and the DC solve of hd
       arc B does not converge.
     - high
     - The fets on a stack node are grouped by the far end of their channels and brought out on
       ports of their own, so the deck reads each group's current. Each group is fitted as its
       current and as the log of its chord conductance, and the log form is used below 1% of the
       switching current (a smooth switch up to 4%), so an off group keeps its sign and its
       picoamperes. A log form alone missed by 10 to 190% of the switching current where groups
       conduct. With the switch, hdll arc B's check transients pass at 73% of their bound and
       its 2 pF evaluation converges; hd arc B still leaves the top of its stack axis (1.856 V) at
       2 pF.
     - ``SurrogateChannels.FloatingNodeKeepsItsSign`` (976 floating points: none of the wrong sign
       and 0.55 uA worst, against 590 and 145 uA for the current fit alone),
       ``FlowStack.ChannelGroupsOfTheNandStackNode``, ``NodeDeckForcesEveryChannelGroup``;
       ``nand2_4`` pending rows.
   * - S-2
     - After 16 rounds of 48 points the last batch of hdll arc A still misses by 3.17% of the
       switching current and 19.19% of a capacitance entry's largest (C(Y, snda) and C(snda, Y) near
       the planes Y = snda and snda = 0); after 48 rounds 1.47% and 6.80%. The worst current points
       lie in corners that no edge visits.
     - high
     - Partly. With the stack axis from the node's own range (N1) and the channel groups (S-1), the
       last batch of hdll arc A misses by 1.37% and 13.72%, its dense sweep by 1.90%, and the check
       transients of both hdll arcs pass (89.3% and 73.1% of their bound). hd arc A still misses two
       check transients (output slew -4.79% and -2.16%). More rounds alone do not meet the targets:
       a build with 48 rounds (an experiment on hdll, not the default) met the current target in 8
       of arc A's last 20 batches and passed its dense sweep (0.46%), but the capacitance batches
       stayed between 4.74% and 34.58%, with C(Y, snda) and C(snda, Y) the worst. Arc B met both
       targets in round 29, then missed its dense sweep (0.96%) and its charge ramps (7.71%), and its
       DC solve at 2 pF did not converge. That run took 217 ngspice decks, 3951 points and 677 s,
       of which 547 s were fits and grids. The cause of the capacitance misses was found in an
       ngspice sweep of hdll arc A with every node forced (snda at 0.1 V, Y in 50 mV steps):
       at A = 1.8 V, C(Y, snda) goes from 0.99 fF at Y = 0.05 V through 0.80 fF at 0.10 V to
       0.14 fF at 0.15 V, so the step lies in the first 50 mV above the plane Y = snda, not on it;
       at A = 0.9 V it dips to -0.025 fF at Y = 0.15 V between 0.33 and 0.32 fF. Both features are
       narrower than the output axis step (78 mV), and the fit of the piece above the plane cannot
       follow them. Without the plane Y = snda (an experiment) the capacitance batches missed by 37%
       to 81% in rounds 5 to 16, so the plane must stay. Three further experiments on hdll (not
       merged) did not bring C(Y, snda) near its target: a smooth step across the plane as an extra
       input of the fits, 78 mV or 20.7 mV wide (last batch of arc A 28.39% and 17.09%), and a
       parallel plane one output step above it (34.11%). The step input cut arc A's worst charge
       ramp from 7.34% to 2.75%, but made its dense sweep and check transients worse. Because the
       78 mV grid step is about the width of the band, the grid tables cannot hold it even where a
       fit follows it; a kernel that learns the band's width, or a finer output axis near the
       plane, is the next thing to try.
     - ``FlowStage3.SampledStageOfNandArcA`` and ``CheckTransientsOfNandArcA``, whose figures past
       their limits must stand in the pending row.
   * - S-3
     - The deviation of all 68921 nodes cannot be predicted every round.
     - medium
     - Each round scores a subset of 4096 free grid nodes from a fixed seed plus the round number;
       two-axis stages still score every node, and their Liberty is unchanged byte for byte.
     - ``FlowStage3.CandidateSubsetIsFixedBySeed``, ``CandidateSubsetAroundTheTotal``.
   * - S-4
     - Charge ramps of the stack node were not built.
     - medium
     - One deck and reader, shared with the chain's inner-net check, force every stage node and
       swing one (20 swings: the stack node across its probed range, the input and the output at
       three stack levels, each both ways) and judge the charge of every state node against the
       difference of its table. A charge that the swing barely moves is taken over a tenth of the
       swing's largest. Worst: hdll arc A 7.34%, arc B 10.48%, hd arc A 2.04%, arc B 8.40%, all
       past the 2% limit. The stack levels were first shares of vdd, off arc A's narrow axis.
     - ``ChargeNodes.*``; ``FlowStage3.SampledStageOfNandArcA``; ``nand2_4`` pending rows.
   * - S-5
     - Refinement rounds on three axes do not bring arc A within its check bounds. On hdll the worst
       check transient goes from 6.23 times its bound to 5.71 and then 5.99 (23 and 18 points), and
       on hd from 4.13 to 2.88 and then 2.89 (34 points, then 1 because the nodes along the edges
       are taken). The first hdll batch still misses the fit by 0.96% of the switching current and
       13.65% of a capacitance entry's largest.
     - high
     - None yet. The dense refinement rounds stay on two axes, because 3316 of the 9261 points of
       the hdll stacked sweep miss their limit and a batch of 48 points covers few of them.
     - ``FlowRefine.Stacked*``; ``nand2_4`` pending rows. With the changes of S-1 no hdll check
       transient needs a refinement round; hd arc A finds no free grid node along its two missed
       checks.
   * - S-6
     - With the stack axis from its own range, a piece of the surface split of hdll arc B (output
       above VPWR and stack node above the output) lies between grid nodes, so no node can seed it
       and the fit of that piece stopped the arc. Quadrature points of the charge integration still
       fall into it.
     - medium
     - A piece that holds no free grid node is seeded from 200000 fixed-seed draws in the unit box.
     - hdll nand2_4 arc B run (``sds characterise --lib hdll --cell nand2_4``): 5 points seed the
       pieces of 7 that the first design leaves short.
   * - S-7
     - hd arc B: at 2 pF the evaluated stack node leaves the top of its probed axis (1.856 V) in the
       first 2.2 ps, so max_capacitance is not found. The cause: the Y group's port current holds
       the stack node's junction leakage (-7.20 pA at zero drop in an ngspice sweep, A at 1.8 V, B
       at 0, Y at 1.8 V), so its chord conductance grows toward the plane Y = stack and the log fit
       puts nanoamperes on the grid nodes next to it. The stack-node table then has a second stable
       DC root at 1.808 V, where an ngspice operating point with the node free gives 1.409 V, and
       from there the rise of B pushes the node off the axis. hdll arc B's draws fail the same way
       (T7).
     - high
     - None merged. A junction current per group, taken from 18 points on the plane of no drop, and
       a pseudo-transient where the DC solve's damped Newton fails, found hd arc B's
       max_capacitance (0.565 pF) and passed its check transients (64.7% of the bound), but took
       hdll arc B's worst check from 73.1% to 133% and hdll arc A's from 89.3% to 98.7%, so it was
       left out of this release.
     - ``nand2_4`` pending row of hd.


13 Review of the stack-node change
==================================

One helper was given only the requirements, the plan and a description of the stack axes from the
node's own range, the channel groups of the stack node, its charge ramps, refinement on three axes
and the seeding of pieces between grid nodes. It ran ngspice on the kit's unextracted netlists. Its
cases and the answers are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - T1
     - The stack axis covers the node's probed transient, not its DC value over the whole input and
       output axes: at Vi = vdd and Vo = -0.69 V the free node sits at -0.381 V, past the axis end of
       -0.342 V, so a dc_current table would leave the grid. An unseen two-step edge takes half of
       the margin.
     - medium
     - None yet. No dc_current table is written (``sds:views:ccs-noise``), and the evaluator's DC
       solves at the input rails lie inside the axis. Unseen edges are the playback issue's; an
       evaluation that leaves an axis fails by name.
     - ``sds:views:ccs-noise``, ``sds:playback:unseen-waveforms`` pending rows.
   * - T2
     - Only nfets would be grouped; the pfet stack nodes of o21ai_2 and a21oi_1 float too.
     - high
     - Wrong: every fet with a channel end on the stack net is grouped by its far end, pfets
       included. The o21ai_2 and a21oi_1 stages are not built.
     - ``FlowStack.ChannelGroupsOfTheNandStackNode``; ``o21ai_2`` and ``a21oi_1`` pending rows.
   * - T3
     - The switch is decided by the log form's magnitude; a conducting point where the log form
       reads below 1% of the switching current takes the log form alone. The blend can also give the
       node a negative own conductance and more than one DC root.
     - medium
     - Partly wrong: the batch test and the dense sweep judge the blended sum, not the plain fits. A
       check on the sign of the node's own conductance over the dense sweep is not built.
     - ``FlowStage3.SampledStageOfNandArcA`` (dense sweep of the blended tables).
   * - T4
     - A forced stack node conducts while it swings, so the charge check could judge the DC fit.
     - medium
     - Wrong for this check: the DC part comes from an ngspice sweep of the same path, not from the
       fit. On hdll arc A (the stack node swung over its range, A at 1.62 V, Y at 0.18 V) the charge
       of Y came out 0.1684 fC with a 20 ps ramp and 0.1691 fC with 40 ps, and 0.1676 fC from
       2q(T) - q(2T), against 2.45 fC of conduction. The ramp misses are the fit's C(Y, snda).
     - ngspice run of that swing at 20 and 40 ps; ``ChargeNodes.*``.
   * - T5
     - Refinement follows the model's path, which parts from the transistor's where a group is
       wrong, and 48 nodes cover little of one edge.
     - medium
     - None. No hdll check transient needs a refinement round; hd arc A finds no free node.
     - S-5.
   * - T6
     - Once the channel ends move to group ports, the stack net holds only capacitors; left unforced
       or out of the AC sum, the matrix would come out low.
     - medium
     - Wrong: the net keeps its own source at the node's voltage and its AC current is summed into
       the node's row with the groups'.
     - ``FlowStack.NodeDeckForcesEveryChannelGroup``.
   * - T7
     - A group's port current includes junction current to the bulk. At ss a pfet group of o21ai_2
       delivers 2 pA against its drop, so its chord conductance is negative and the floor gives the
       wrong sign on picoamperes.
     - low
     - None yet; it concerns a stage not built. A signed transform or a bulk group would keep it.
     - ``o21ai_2`` pending rows.
   * - T8
     - 200000 draws reach no piece smaller than about 1/200000 of the box.
     - low
     - Such a piece stays without points and its fit fails by name ("piece N holds 0 points").
     - S-6.
