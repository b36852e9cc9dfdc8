.. ------------------------------------------------------------------------------
.. datasheet.rst    sds driver models, method and limits
.. ------------------------------------------------------------------------------

=====================================
sds current-source driver models
=====================================

1 Design
========

``sds`` models the output stage of a standard cell as a current source with a charge. For a one-stage
cell the stage has two node voltages, the input ``vi`` and the output ``vo``. The model holds, on a
uniform grid of 41 by 41 nodes, the DC current ``I(vi, vo)`` that flows from the cell into its output
node and the capacitance matrix of the output and input nodes. A Gaussian-process surrogate chooses
the operating points, fills the grid and gives the standard deviation of every value. The tool's own
evaluator plays the model into a load, and the NLDM tables of the Liberty view are derived from it.

Every number comes from ngspice runs of the kit layout extracted with capacitance by
``signoff extract``, with the device models of sky130A libs.tech/combined included file by file.
The data flow is given in the table below.

.. list-table::
   :header-rows: 1

   * - Step
     - Source
     - Result
   * - Netlist
     - kit layout, ``signoff extract``
     - ``build/extracted/CELL.spice``
   * - Cell analysis
     - netlist, kit LEF, operating points at every input vector
     - ports, function, area, stages, arcs, leakage per state
   * - Sampling
     - ``decks/opac.sp`` through the job pool and cache
     - operating points with currents and capacitances
   * - Surrogate
     - points
     - ``build/models/LIB/CORNER/CELL.json``
   * - Tables
     - evaluator with a lumped load
     - ``build/lib/LIB/CORNER/sds_LIB__CORNER.lib``
   * - Mapping
     - Yosys, ``synth/small.v``
     - mapped netlist, proved equal to the source

Every ngspice statement of a deck is written in its template in ``decks/`` (``probe.sp``, ``opac.sp``,
``dense.sp``, ``charge.sp``, ``checks.sp``, ``pincap.sp``, ``logic.sp`` and ``leakage_device.sp``). The
C++ code supplies only the numbers, the instance line of the extracted cell and the names of the
vectors and tables it reads back, and each copy of the cell is written by a repeated ``{{#name}}``
block of the template.

2 Model
=======

The quantities of a stage are listed below. Axis order is input first and output second, with the last
axis varying fastest in every stored grid.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
     - Source
   * - ``I``
     - current from the cell into the output node, A
     - operating point, ``i(vy)`` of the forcing source
   * - ``C_jk``
     - ``dQ_j/dV_k = -Im(I_jk)/omega``, j and k of input and output
     - AC at 1 MHz and 1 GHz with one node excited
   * - ``Q``
     - output charge, integral of ``C_oi`` then ``C_oo`` from the first grid node
     - evaluator's charge table, integrated from the fits

Both axes hold the supply rails as grid nodes, with a step of vdd over a whole number. The input axis
covers -0.2 to 1.2 vdd. The output axis covers the extremes of a transistor probe at the fastest slew
(10 ps) and smallest load (0.5 fF), with 0.1 vdd to spare. A lookup outside the grid is an error,
never a clamp.

A cell of two stages (buf_8, clkbuf_4) is found from its netlist as a chain of two channel-connected
components. The first stage is driven by the input and drives one inner net, which keeps its extracted
name (``ab`` in hdll, ``a_27_47`` in hd), and the last stage is driven by that net and drives the
output. Any other structure is refused. A copy of the netlist with the inner net added as the last
subcircuit port lets a deck force or watch that net. The probe of the whole cell then measures the inner
net on both edges as well, and the inner axis covers its extremes with 0.1 vdd to spare by the rule of
the output axis.

Each stage of a chain is sampled on its own, as a one-stage cell is, with the inner net forced by a
source. The first stage runs from the input to the inner net with the output held at ground, and the
last from the inner net to the output with the input held at ground. The last stage's input axis is
the inner axis. The evaluator solves one stage of three axes (input, output, inner net), in which the
output's current and charge come from the last stage and the inner net's current from the first. The
inner net's charge is written as

``Q(A, X, n) = Q1(A, n) + Q2(n, X) - Q2(n, 0)``

where ``Q1`` is the first stage's charge of its output and ``Q2`` the last stage's charge of its
input, integrated from ``C_ii`` and ``C_io``. Both sweeps hold the self term of the inner net at the
held values, ``Q2(n, 0)``, which is taken once. The sum is exact because no device joins the input to
the output. The first stage's ``C_oo`` at the held input measures the same self term a second time.
The two differ by 2.3 to 4.9% of the larger over the inner axis in the four chain cells (the cold
run of section 5).

The inner net's charge is checked against a transistor run of the whole cell with the inner net
forced by a 20 ps ramp across the supply, both ways, with (input, output) held at (vdd, vdd),
(0, vdd) and (vdd, 0), so that the held values differ from those of the sampling. Because such a
swing does not see a part that depends on the input and the output alone, the input and then the
output also swing both ways with the inner net held at 0.2, 0.5 and 0.8 vdd and the other node at
vdd, and the inner net's source charge is compared. Each of the 18 cases passes within 2% of its own
measured charge, and a chain that misses is left out.

BSIM4 makes ``C_oo`` step where the output crosses a rail, because drain and source of the conducting
device swap there (3.36 to 2.57 fF at vdd in hd inv_2 at tt). The capacitance fits are therefore split
at both output rails, a grid node on a rail takes the inner value, and no operating point is placed on a
rail. The charge tables are integrated from the fits, not from the capacitance tables. Every grid
interval is integrated by four-point Gauss-Legendre on the fits' means, so an interval next to a rail
takes the value of its own side. Integrated from the capacitance table, the interval just above vdd
took the rail node's inner value and the last stage of hdll buf_8 missed its charge ramp from vdd to
the axis top by 2.66%.

BSIM4 makes ``C_oo`` step where the output crosses a rail, because drain and source of the conducting
device swap there (3.36 to 2.57 fF at vdd in hd inv_2 at tt). The capacitance fits are therefore split
at both output rails, a grid node on a rail takes the inner value, and no operating point is placed on a
rail.

A cell of one stage with one stack node (nand2_4) is sampled on three axes: the input, the output and
the stack node, in that order. Every operating point forces all three nodes, and the deck prints the
currents into the output and the stack node and the 3 by 3 capacitance matrix at both frequencies. The
stack axis spans the probed extremes of the stack node with 0.1 vdd to spare, and a rail inside that
range is placed on a node; it is not stretched to the rails, because on arc A of hdll nand2_4 the node
stays between -0.14 and 0.31 V. The capacitance fits
are split on every plane where the drain and source of a device of the stage meet, taken from the
netlist (for arc A of hdll nand2_4, ``Y = snda``, ``snda = 0`` and ``Y = vdd``), and a grid node on
such a plane is never a candidate. A piece that the Chebyshev design leaves with fewer than 5 working
points gets grid nodes inside it, each the farthest from the points so far. Each round scores a subset
of 4096 of the free grid nodes, drawn from a fixed seed plus the round number, because the deviation
at all 68921 nodes cannot be predicted every round. The batch is shared among the two currents and the
six entries of the state rows of the matrix. The dense sweep has 21 nodes per axis, one deck per stack
node value, and both currents are judged against the switching current. Posterior draws are taken
jointly on the grid nodes within two nodes of every cell that the fitted model's edges visit.

The current into a stack node is the sum of its channel groups, the devices whose channels join the
node to one other net (for nand2_4 the group to Y and the group to VGND). A copy of the netlist brings
each group out on a port of its own, which the deck forces at the node's voltage, so the deck reads
each group's current. Each group is fitted as its current and as the logarithm of its chord
conductance I / (V_far - V_node), floored at 1e-13 S, on the points with at least 1 mV across it. The
logarithmic form is used below 1% of the switching current and the current fit above 4%, with a
smooth step in the logarithm of the current between them. A channel passes current from its higher
end to its lower one, so the logarithmic form keeps the sign and the picoamperes of a group that is
off. A fit of the summed current, held to 0.5% of the switching current, leaves about 1 uA of either
sign where the node floats, which moved the node of hdll arc B at 0.3 V/ns.

The charge tables of a stage with a stack node are checked by 20 swings in one deck, in which every
stage node is forced and one node crosses the supply, or the stack node its probed range, both ways
while the others are held. The stack node swings with (input, output) held at (0.9, 0.9), (0.1, 0.9)
and (0.9, 0.1) vdd. The input and then the output swing with the other held at 0.9 vdd and the stack
node at 0.2, 0.5 and 0.8 of its probed range, and the output also swings with the input at 0.1 vdd
and the stack node at 0.5 of its range. No level is held on
a rail, at a stack node of 0 or at an output equal to the stack node, because the capacitance steps
there, and every level lies inside its node's probed range. On every swing the charge into the
output and into the stack node is taken as for the chain's inner net and compared with the
difference of the node's own charge table between the swing's ends. The relative error of a charge
that a swing barely moves (0.024 fC into the output of hdll nand2_4 while its stack node takes
8.7 fC) says little, and each error is therefore taken over the larger of the node's own measured
charge and a tenth of the swing's largest measured charge. The chain's inner-net check and these
swings are written by one deck template, ``charge_nodes.sp``.

3 Sampling
==========

Sampling starts from a Chebyshev design of 5 by 5 points. Each round adds 48 grid nodes, at least one
grid step from every earlier point, shared equally among the current, C_oo and C_oi. Each takes the
16 nodes where its own predicted standard deviation is largest, so each has its own test points in
every batch. Each batch is compared with the fit before it joins it, and the ratio of its errors to
the predicted deviation calibrates the reported deviation. The target of each capacitance entry is
taken from that entry's own largest magnitude over the grid nodes between the rails, because past
the rails the junction capacitance grows and would set a loose target for the small Miller entry.
The limits are given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
   * - Current target, worst point of the last batch
     - 0.5% of the switching current
   * - Capacitance target, worst point of the last batch
     - 2% of the entry's largest magnitude between the rails
   * - Rounds
     - 16; a stage that misses after them fails and its cell is left out
   * - Refinement rounds, after a check transient misses
     - 2 beyond the sampling rounds, of at most 48 points each
   * - Dense sweep of 61 by 61 points, grid table against ngspice
     - 0.5% of the switching current, else a refinement round and a new sweep
   * - Dense refinement rounds, after the dense sweep misses
     - 2, each followed by a sweep two nodes coarser; a miss after them leaves the cell out
   * - Dense sweep point to the nearest fitted point or grid node
     - more than 1e-9 V, else the cell is left out
   * - Capacitances at 1 MHz and 1 GHz
     - 1% of the point's largest entry, else the point fails
   * - Charge ramps, one per path, against the charge table
     - 2% of the measured charge
   * - Inner-net charge of a chain, 18 swings of the inner net, the input and the output
     - 2% of each swing's measured charge
   * - Charge of every state node of a stage with a stack node, 20 swings
     - 2% of the node's measured charge, or of a tenth of the swing's largest where that is larger
   * - Check transients, 8 points of slew and load on both edges
     - 2% of the transistor delay and slew, at every size of figure

The dense sweep is a DC sweep of 61 by 61 points over the axes of the grid, and it tests the
current table between the operating points of the fit. On each axis the first point is placed half
a grid step above the axis bottom, and the others follow in steps of the span over 61. Counted in
units of the span over 4880 (2 times 61 times 40), every sweep point then lies at an odd count and
every grid node at an even one, so no sweep point meets a grid node. The points of the fit are grid
nodes or points of the Chebyshev design. Before the sweep is judged, the stage takes the least
distance from any sweep point to any fitted point or grid node, as the larger of the input and
output differences, and a distance of 1e-9 V or less fails the stage. The distance is written to
the model file.

The charge ramps take 20 ps, are integrated for 30 ps past their end, and lose the DC charge taken
from a DC sweep of the same path in the same deck. Six paths are run: the output across the supply
with the input at each rail, the input across the supply with the output held at 0.1 or 0.9 vdd, and
the output from each rail to the end of its axis. Every path is compared with the difference of the
charge table that the evaluator uses.

A dense sweep that misses its limit while its clearance holds is followed by a refinement round. Its
points are the grid nodes at the corners of the grid cell of every sweep point past the limit, worst
point first, with the spacing of a sampling round. The grids are made again and a new sweep of two
nodes fewer per axis is run, whose points lie elsewhere, so no earlier sweep point is judged again.
The first stage of hd clkbuf_4 missed its first sweep with 0.645% at (0.574, -0.198) V, took 13
points and passed its sweep of 59 by 59 points with 0.452%.

A check transient that misses its bound is refined before any table is written. The evaluator plays
each missed edge again, and the grid nodes nearest its path of input and output voltage form the
next batch, taken from the check with the largest miss onwards and along each path in turn. The
nodes keep one grid step from each other and from every earlier point, and none lies on an output
rail. The batch is tested against the fit and joins it as in a sampling round, and the grids, dense
sweep and charge ramps are made again. The arc is then built and checked at the same slews and
loads. An arc that still misses after the refinement rounds is left out and listed with its measured
errors. The model file counts the refinement rounds among the stage's rounds and names the check
transients that each was placed around.

A stage with stack nodes is refined by the same rounds. Its nodes are the grid nodes nearest the
states of each missed edge on every axis, the stack nodes included, and no node lies on a split plane
or an output rail. Each node keeps one grid step from every other point on at least one axis. The
points force every node of the stage, and the dense sweep of 21 nodes per axis is run again. The
dense refinement rounds are made on two axes only.

The reported confidence of a delay or slew is the spread over 8 posterior draws of the fits at 4 by 4
table points, combined with the residual of the nearest check transient. The fitted model is first
played at the same points, and the draws are taken jointly only at the grid nodes within three nodes
of every grid cell that its edges visit. Each draw is the fitted stage plus the drawn deviation from
the fits' mean, so the draws do not move where no edge goes and no factor of the whole grid's
covariance is formed.

4 Evaluator and tables
======================

The evaluator solves the stage and its RC load in charge form with TR-BDF2, local error control
(1e-4 relative, 10 uV absolute) and at most 200000 steps; a run that runs out fails. The input is a
straight ramp whose full swing is the table slew times ``slew_derate_from_library`` over the span of
the slew thresholds, all read from the kit Liberty header of that library and corner.

The slew index runs from 10 ps to 1.5 ns and the load index from 0.5 fF to ``max_capacitance``, the
load at which the output slew of the weaker edge reaches ``default_max_transition`` of the kit header
(1.5 ns) at 10 ps input slew. The search range starts at 2 pF and its top doubles at most 10 times
until the weaker edge reaches that slew, and a search that never reaches it fails. Each index starts
with 7 geometric points and gains midpoints where bilinear interpolation misses the evaluator by more
than 1% or 0.5 ps, up to 24 points.

The leakage of each input vector is the supply current of a static operating point times vdd, with
the power pin and the n-well of that copy of the cell on a source of their own. ngspice places gmin
across every junction, and at its default of 1e-12 S this conductance carries more current than the
devices of a small cell leak. The points therefore run in one deck at gmin from 1e-12 S down to
1e-18 S in tenfold steps, and the value written is the first that the run at ten times lower gmin
moves by less than 1%. A cell whose leakage still moves at the floor is left out and listed with both
values, and an operating point that fails at any gmin fails the cell. The function is read at the
first step.

The figures of ``sds characterise -j 2`` on this release are given below in pW. Both cells settle at
1e-16 S. The kit's values are read from its Liberty for comparison and are not used.

.. list-table::
   :header-rows: 1

   * - Cell
     - When
     - At 1e-12 S
     - Written
     - Kit
   * - hdll inv_2
     - !A
     - 6.889
     - 0.4092
     - 0.5926
   * - hdll inv_2
     - A
     - 7.667
     - 1.188
     - 1.539
   * - hd inv_2
     - !A
     - 6.888
     - 0.4089
     - 0.5535
   * - hd inv_2
     - A
     - 11.89
     - 5.414
     - 7.942

As a second calculation, every transistor of hd inv_2 is run alone with its terminals at their levels
for A low, at gmin 1e-18 S. The two off n-channel devices draw 0.4083 pW from the supply against the
0.4089 pW written. The p-channel devices have every terminal but the gate at vdd and pass no current
to speak of (2e-5 pW), because the device models leave gate tunnelling off.

5 Runs and failures
===================

One job pool serves every library and corner of a run. ``-j`` bounds the ngspice processes of the
whole run, each with one thread (``set num_threads=1`` in every run folder's .spiceinit), and ``-p``
sets how many libraries and corners are characterised at once. Independent decks go to the pool
together: the operating points of a round as two decks of 24 copies, the dense sweep with the charge
ramps, and the check transients of each input edge with the pin-charge deck. The written Liberty is
the same byte for byte whatever ``-j`` and ``-p`` are.

The handling of a run that goes wrong is given in the table below.

.. list-table::
   :header-rows: 1

   * - Event
     - Handling
   * - ngspice killed by a signal, or ending without its end marker and without an error line
     - run again in an emptied run folder, at most twice; then the run is lost
   * - Error line, convergence failure, missing or short table
     - the run fails and is not repeated; its operating points fail and are never used
   * - Hung run (600 s)
     - killed with its process group; the run is lost
   * - Lost run
     - the stage fails, and the cell is left out and listed
   * - Any other failure inside an arc or a cell
     - that arc or cell is left out and listed in ``misses.txt`` with its reason; the other cells are
       written and the run exits with status 3
   * - Failed run
     - its folder is kept as ``build/runs/run-XXXXXX/failed-N-LABEL`` and named in the reason
   * - Cache entry of another schema or key, not matching its digest, or short of a table or span
     - named on stderr and ignored, and the deck runs again; its result replaces the entry
   * - Result refused by the check of its job (a measurement, row or column that the reader needs)
     - a cached result is named and removed, and its deck runs once more; a fresh result fails the run
       and is not stored

A passed result is stored in ``build/cache`` under the SHA-256 of its normalised deck, with the
SHA-256 of the compact JSON of its values and tables. An entry is read only when its schema, key and
digest match, so an entry changed after it was written is run again rather than used.

Each process makes run folders of its own under ``build/runs``, extracts netlists and maps the design
in private folders, and renames finished files into place. Every file is written under a temporary
name, checked after it is closed and renamed, so a full disk leaves the old file or none, never a
short one. Two processes on one build folder and one cache both finish with the same Liberty.

Before the first ngspice run, every folder that the run writes is made and a file is written and
removed in it. These are the build folder, its ``extracted``, ``cache``, ``runs`` and ``synth``
folders, and ``lib/LIB/CORNER`` and ``models/LIB/CORNER`` of each library and corner, or
``routes/LIB/CORNER`` for ``sds routes``. A folder that cannot be made or written, or a build folder
whose path holds a character other than letters, digits and ``/ . _ - + , = @ % ~``, stops the run
with status 2 and the folder's name. A transistor line of a netlist without
``w=`` and ``l=`` as plain positive numbers (in um, exponent allowed, no scale suffix) is an error.

The check transients set their own length. Each edge's deck runs for the input ramp plus five times
load times vdd over the switching current, and is run again with the window doubled, at most four
times, until every output has settled within 1% of vdd of its final rail. A model that is wrong in
speed is therefore measured against a complete transistor run, not against one cut short by the
model's own delay.

The times below were measured on 2026-12-20 on two cores of this machine (``taskset -c 6,7``), with the
per-entry capacitance targets and the shared batch of section 3, each run three times on a build
folder holding only the extracted netlists; the medians are given. The run is ``sds characterise``
with the options shown, and a warm run is the same command again on the filled cache. The phase times
are those that the run prints, summed over fits, grids, tables, checks and confidence.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Fits, grids, tables and confidence
     - Wait on ngspice
   * - both libraries, ``-j 1``, cold
     - 45.4 s
     - 13.4 s hdll, 12.9 s hd
     - 31.9 s hdll, 27.8 s hd
   * - both libraries, ``-j 2``, cold
     - 36.1 s
     - 14.7 s hdll, 14.7 s hd
     - 20.7 s hdll, 17.9 s hd
   * - both libraries, warm
     - 18.5 s
     - 17.6 s hdll, 17.1 s hd
     - 0.1 s hdll, 0.2 s hd
   * - ``--lib hd -j 2``, cold
     - 19.1 s
     - 9.4 s
     - 9.2 s
   * - ``--lib hdll -j 2``, cold
     - 17.8 s
     - 8.4 s
     - 8.9 s

``-j 2`` runs both libraries 1.26 times as fast as ``-j 1`` (45.4 s against 36.1 s). For one library
alone the fits and the evaluator of hdll inv_2 take less time than its ngspice runs on two workers
(8.4 s against 8.9 s), and those of hd inv_2 do not yet (9.4 s against 9.2 s). The fits are the
larger part. The independent fits of a round (the current and three pieces of each of the two output
capacitances) run on threads of their own, each fit refines its two best starts at once, and both
edges of the tables are evaluated at once. Every result is the same as on one thread, and the Liberty
of all fifteen runs was equal to the samples committed at the time, which came from the same build.
These runs were made with the baseline x86-64 build. Peak memory of the runs of both libraries was at
most 0.45 GB.

The closing line of ``sds characterise`` gives the processor time, user and system, of the ``sds``
process over all its threads and of its child processes (ngspice, and Yosys for the mapping). A run
served from the cache starts no ngspice. The figures below are the medians of three cold runs of
``sds characterise -j 2`` for both libraries on two cores (``taskset -c 6,7``), made on 2026-12-20
with the two builds taken in turn while other jobs used the rest of the machine. Both builds hold the
same sources. The baseline build is compiled for the plain x86-64 instruction set, the other for
x86-64-v3 (AVX2 and FMA).

.. list-table::
   :header-rows: 1

   * - Build
     - ``sds``
     - Child processes
     - Ratio (per run)
   * - x86-64
     - 72.7 s
     - 78.7 s
     - 0.82 to 0.93
   * - x86-64-v3
     - 34.9 s
     - 82.0 s
     - 0.43 to 0.44

With the same cache, so that no ngspice runs, the x86-64-v3 build takes 0.45 of the processor time
of the baseline build (median of three pairs, 29.2 s against 78.5 s). Most of the time is spent in
Eigen's matrix kernels, which move four products per instruction with AVX2 and FMA against two. The
build takes x86-64-v3 when the build host runs it and the baseline otherwise (CMake option
``SDS_ISA``), and a v3 build started on a host without AVX2 and FMA stops with a message.
``-march=native`` is not used, because gcc 12 miscompiles under it on some hosts.

The two builds round differently, and a rounding change of the likelihood fits moves the sampling
path. On this run the hdll tables of the two builds differ by at most 0.019 ps, and the hd tables by
at most 0.48 ps (cell_rise of 430.4 against 430.8 ps, 0.11%). A change of the same kind in the
sources alone, the inversion of the Cholesky factor by halves, moved the hd tables by 0.47 ps. A table
difference below about half a picosecond between such builds is therefore not a change of the method.
The committed Liberty samples are made by the x86-64-v3 build.

The cost of every cell of the default run is given below, from one cold run of ``sds characterise
-j 2`` for both libraries on two cores (``taskset -c 6,7``), made on 2026-12-20 with the x86-64-v3
build. The two libraries share the two ngspice workers, so a cell's wall time includes its waits. The
whole run took 6 min 57 s, with 272 ngspice runs, 132 s of processor time in ``sds`` and 656 s in its
child processes.

.. list-table::
   :header-rows: 1

   * - Cell
     - ngspice decks
     - Points fitted
     - Wall time
   * - hdll inv_2
     - 35
     - 649
     - 62 s
   * - hdll buf_8
     - 50
     - 914
     - 223 s
   * - hdll clkbuf_4
     - 54
     - 1010
     - 122 s
   * - hd inv_2
     - 31
     - 553
     - 46 s
   * - hd buf_8
     - 46
     - 818
     - 185 s
   * - hd clkbuf_4
     - 57
     - 1023
     - 148 s

A chain of two costs about one and a half times an inverter in decks, and more in wall time, because
the stages of its library run one after the other. At about 7 minutes for the whole run, CI
characterises every built cell from an empty cache and takes no cell from the committed samples. The
closing lines of ``sds characterise`` give these figures for each cell in every CI run.

The three-axis stage of nand2_4 costs more. One cold run of ``sds characterise --lib hdll --cell
nand2_4 --corner tt_025C_1v80 -j 2`` on two cores (``taskset -c 6,7``, 2026-12-20, at commit f328f71)
sampled both arcs in 16 rounds of 48 points each and took the figures below, although neither arc
was written. Fits and grids took 107 s of the run, the ngspice runs 223 s. The same run at
ss_n40C_1v44 stopped at its first deck, the logic check, whose operating points at -40 C print
gmin-stepping warnings that the run rules count as a failure, so no cost is given for ss.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Rounds per arc
     - ngspice decks
     - Points
     - Wall time
   * - hdll nand2_4, tt_025C_1v80
     - 2
     - 16
     - 131
     - 1791
     - 353 s

CI does not characterise nand2_4, because it is not yet written. Its three-axis sampling runs in CI
through the unit tests of arc A of hdll.

6 Route loads
=============

A route of total resistance R and capacitance C is modelled as an RC ladder, partitioned by the
two-section model of the resistor paper (A 3-Terminal Model for Diffused and Ion-Implanted Resistors,
section II-D). The share of C held by the central capacitor is solved each time a ladder is built,
from the first-order terms of the power series in s of the short-circuit input admittance and
transadmittance, for the distributed line and for the two-section network. Both terms give 2/3, and a
build whose two solutions differ by more than 1e-9 fails. The planted fault
``tests/faults/series_term.patch`` gives the line's Y21 series a wrong first-order term. The test
``LoadLadder.PlantedSeriesTermIsCaught`` applies it to a copy of the sources, where the share must then
fail to solve, while an unpatched copy gives 2/3.

An N-stage ladder has the elements given below, from the near end to the far end. The equal
partition is kept for comparison only.

.. list-table::
   :header-rows: 1

   * - Element
     - Derived partition
     - Equal partition
   * - Resistors, 2N in series
     - R/2N
     - R/2N
   * - Capacitor at each end
     - C/6N
     - C/4N
   * - Capacitor at each stage centre
     - 2C/3N
     - C/2N
   * - Capacitor at each joint between stages
     - C/3N
     - C/2N

Route R and C per micrometre are read from the kit's technology LEF. Both libraries use the
sky130_fd_sc_hd nominal technology LEF, since hdll ships none of its own. Resistance is ``RPERSQ`` over
``WIDTH`` and capacitance is ``CPERSQDIST`` times ``WIDTH`` plus twice ``EDGECAPACITANCE``, at the
layer's default width. The values that result are listed below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Width, um
     - R, ohm/um
     - C, fF/um
   * - met1
     - 0.14
     - 0.893
     - 0.0847
   * - met2
     - 0.14
     - 0.893
     - 0.0779
   * - met3
     - 0.30
     - 0.157
     - 0.0857
   * - met4
     - 0.30
     - 0.157
     - 0.0759
   * - met5
     - 1.60
     - 0.0178
     - 0.0878

``sds routes`` writes the check loads, 0.5, 1 and 2 mm of met1 and met3 at N of 1, 2 and 4 in the
derived partition, for each library and corner. Each is an ngspice subcircuit
(``build/routes/LIB/CORNER/NAME.sp``, ports ``near`` and ``far``) with the receiver's pin capacitance
at the far end, and a SPEF file (``NAME.spef``) of the net between a driving and a receiving inv_2 of
the same library. The receiver's pin capacitance is the mean of the rise and fall values of its own
model file. OpenSTA reads each SPEF with the written Liberty and a two-cell netlist
(``sta/read_spef.tcl``), and a warning, an error or a wire capacitance off by more than 1e-5 fails.

The ladders are tested in ngspice AC analysis against a line of 1000 equal sections, each ladder and
the line in its own run through the job pool. The route is 1 mm of met1. The figures are held to their
limits by ``signoff run`` on ``signoff/sds-hdll.toml``, as the command bench ``ladder``, and are given in
the table below. The band of each ladder runs from omega RC of 0.01 to 0.9 times its specified
bandwidth (architecture section 5: 0.24, 0.96, 3.51 and 10.7 for the equal partition and 1.11, 2.71,
6.14 and 14.3 for the derived partition, at N of 1, 2, 4 and 8).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - Y11 and Y21 with the far end shorted, worst relative error over the band
     - 1%
   * - Y22 with the near end shorted, worst relative error over the band
     - 1%
   * - Bandwidth of the derived partition over that of the equal partition, each N
     - 1.01 at least
   * - Line of 1000 sections against the closed form, whole sweep from omega RC 0.005 to 40
     - 0.01%

The bandwidth ratio is held to 1.01 rather than 1 because two partitions that act alike give a ratio of
exactly 1, which must fail. The least ratio in the specification's table is 1.34 (N of 8).
Y22 is held as well because a capacitor at the far end is shorted out of Y11 and Y21. With the far end
open, as at a receiver pin, the derived partition misses the line by up to 2.59% within its band
(N of 1). These open-end figures are printed as stretch rows, which gate nothing, and the misses stand
in ``signoff/pending``. The planted
fault ``tests/faults/ladder_lumped.patch`` moves all ladder capacitance to the far end, and must fail
the row ``derived_n1_y11_y21`` on its value. The bandwidths and errors of the latest run are in
``doc/ladders.rst``, which ``sds ladders --report`` writes.

7 Checks
========

``signoff run`` judges the Liberty files: reading, function, arcs on and between grid points, pin
capacitance and leakage roughly, and the median error against the kit's tables. The project's own
checks are listed below with the test that holds each one. A limit that an earlier section gives is
named here by that section.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Test
   * - Capacitance at inv_2 (0, 0), hdll tt
     - 2% of +2.05, -1.39, -0.59 fF
     - ``FlowCapacitance`` tests
   * - Switching current against an operating point
     - 0.5%
     - ``FlowModel.InverterAgainstTransistorRuns``
   * - ``max_capacitance`` against a transistor run
     - output slew 1.5 ns within 3%
     - ``FlowModel.InverterAgainstTransistorRuns``
   * - Pin capacitance against the input charge along the evaluator's path
     - 5%, else a row of ``signoff/pending`` must name the cell with its measured error
     - ``FlowModel.InverterAgainstTransistorRuns``, ``ListedMiss`` tests
   * - Check transients against the evaluator, 8 points on each edge
     - section 3
     - ``FlowVerdict`` and ``FlowRefine`` tests
   * - Dense sweep against the grid table
     - section 3
     - ``FlowStage.Dense*``
   * - Dense sweep point to the nearest fitted point or grid node
     - section 3
     - ``FlowStage.DenseNodes*``, ``FlowStage.Clearance*``, ``FlowStage.LeastDistance*``,
       ``FlowStage.ReleasePlacementFailsTheClearance``
   * - Charge of every state node of a stage with a stack node against its table
     - section 3
     - ``ChargeNodes`` tests
   * - Output folder that cannot be made or written
     - exit status 2 before the first ngspice run
     - ``Cli.RejectsBlocked*``
   * - Capacitance target of each entry
     - section 3
     - ``FlowStage.Scale*``
   * - Command-line refusals
     - exit status 2 and the refusal's message
     - ``Cli`` tests
   * - Leakage against a transient of static inputs at the written gmin
     - 2%
     - ``FlowModel.InverterAgainstTransistorRuns``
   * - Leakage at ten times lower gmin
     - section 4
     - ``FlowLeakage`` tests
   * - Leakage of hd inv_2 with A low against its transistors run alone
     - 5%
     - ``FlowLeakage.WrittenLeakageMatchesTheDevicesAlone``
   * - Check transient output at its stop time
     - section 5
     - ``FlowChecks.OutputSettled*``, ``FlowModel.InverterAgainstTransistorRuns`` (a model five times
       too fast is measured)
   * - A cell or arc that fails
     - left out and listed, the others written
     - ``FlowLibrary`` tests
   * - A run killed once, and two processes on one build folder
     - Liberty equal to the committed sample
     - ``Flow.KilledRunGivesTheCommittedLiberty``, ``Flow.TwoProcessesOnOneBuildFolder``
   * - Mapping of ``synth/small.v``
     - library cells only, proved equal
     - main job, ``ViewsMapping`` and ``ViewsMappingProof`` tests
   * - Central share from Y11 against the share from Y21
     - section 6
     - ``LoadLadder`` tests
   * - Ladder AC figures
     - section 6
     - ``signoff run``, bench ``ladder``; ``LoadAc*`` tests
   * - Ladder in ngspice against the tool's nodal analysis, N of 2, omega RC of 2
     - 1e-6
     - ``LoadAcRuns.LadderMatchesNodalAnalysis``
   * - Line of 1000 sections in ngspice against the closed form, omega RC of 1
     - 1e-5
     - ``LoadAcRuns.DividedLineMatchesTheClosedForm``
   * - Bandwidth from ngspice against the nodal calculation, N of 1, derived partition
     - 0.1%
     - ``LoadAcRuns.MeasuredBandwidthMatchesTheCalculation``
   * - SPEF of every check load read by OpenSTA
     - no warning, capacitance within 1e-5
     - ``sds routes`` in the main job, ``ViewsSpef`` and ``FlowRoutes`` tests

The figures of the latest run are in ``doc/results.rst``, which ``sds report`` writes.

8 Limits of this release
========================

Cells of one stage or a chain of two with one arc, and cells of one stage with one stack node, are
characterised, at tt_025C_1v80. The route ladders are built and tested, but the evaluator is not yet
run on them. Stack nodes, the other corners, playback, CCS noise, SDF and timed paths are listed in
``signoff/pending`` with their reasons. The three-axis stage of nand2_4 is built, but arc A of hdll
does not meet its sampling targets in 16 rounds, its dense sweep and its charge ramps miss, so the
arcs are left out and listed.
