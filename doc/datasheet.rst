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
     - evaluator's charge table

Both axes hold the supply rails as grid nodes, with a step of vdd over a whole number. The input axis
covers -0.2 to 1.2 vdd. The output axis covers the extremes of a transistor probe at the fastest slew
(10 ps) and smallest load (0.5 fF), with 0.1 vdd to spare. A lookup outside the grid is an error,
never a clamp.

BSIM4 makes ``C_oo`` step where the output crosses a rail, because drain and source of the conducting
device swap there (3.36 to 2.57 fF at vdd in hd inv_2 at tt). The capacitance fits are therefore split
at both output rails, a grid node on a rail takes the inner value, and no operating point is placed on a
rail.

3 Sampling
==========

Sampling starts from a Chebyshev design of 5 by 5 points. Each round adds 48 grid nodes where the
predicted standard deviation over its target is largest, at least one grid step from every earlier
point. Each batch is compared with the fit before it joins it, and the ratio of its errors to the
predicted deviation calibrates the reported deviation. The limits are given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
   * - Current target, worst point of the last batch
     - 0.5% of the switching current
   * - Capacitance target, worst point of the last batch
     - 2% of the largest entry
   * - Rounds
     - 16; a stage that misses after them fails and its cell is left out
   * - Capacitances at 1 MHz and 1 GHz
     - 1% of the point's largest entry, else the point fails
   * - Charge ramps, one per path, against the fitted capacitances
     - 2% of the measured charge
   * - Check transients, 8 points of slew and load on both edges
     - 2% or 0.5 ps of the transistor delay and slew, else the arc is left out

The charge ramps take 20 ps, are integrated for 30 ps past their end, and lose the DC charge taken
from a DC sweep of the same path in the same deck. Six paths are run: the output across the supply
with the input at each rail, the input across the supply with the output held at 0.1 or 0.9 vdd, and
the output from each rail to the end of its axis.

The reported confidence of a delay or slew is the spread over 8 posterior draws of the fits at 4 by 4
table points, combined with the residual of the nearest check transient.

4 Evaluator and tables
======================

The evaluator solves the stage and its RC load in charge form with TR-BDF2, local error control
(1e-4 relative, 10 uV absolute) and at most 200000 steps; a run that runs out fails. The input is a
straight ramp whose full swing is the table slew times ``slew_derate_from_library`` over the span of
the slew thresholds, all read from the kit Liberty header of that library and corner.

The slew index runs from 10 ps to 1.5 ns and the load index from 0.5 fF to ``max_capacitance``, the
load at which the output slew of the weaker edge reaches 1.5 ns at 10 ps input slew. Each index starts
with 7 geometric points and gains midpoints where bilinear interpolation misses the evaluator by more
than 1% or 0.5 ps, up to 24 points.

5 Checks
========

``signoff run`` judges the Liberty files: reading, function, arcs on and between grid points, pin
capacitance and leakage roughly, and the median error against the kit's tables. The project's own
checks are listed below with the test that holds each one.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Test
   * - Model against transistor transients at 1.5 ns and 10 ps into 0.5 fF
     - 5% or 2 ps
     - ``FlowModel.InverterAgainstTransistorRuns``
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
     - 5%
     - ``FlowModel.InverterAgainstTransistorRuns``
   * - Leakage against a transient of static inputs
     - 2%
     - ``FlowModel.InverterAgainstTransistorRuns``
   * - Mapping of ``synth/small.v``
     - library cells only, proved equal
     - main job, ``ViewsReadCheck`` tests

The figures of the latest run are in ``doc/results.rst``, which ``sds report`` writes.

6 Limits of this release
========================

Only one-stage cells without stack nodes are characterised, at tt_025C_1v80. Two-stage cells, stack
nodes, the other corners, route ladders, playback, CCS noise, SPEF, SDF and timed paths are listed in
``signoff/pending`` with their reasons.
