.. ----------------------------------------------------------------------------
.. characterization.rst  driver cell characterisation datasheet
.. ----------------------------------------------------------------------------

=====================================
udwaveline driver characterisation
=====================================

1. Design
=========

Each sky130_fd_sc_hd cell is extracted from the kit's GDS with Magic
(``extresist``, coupling capacitance included) and matched by netgen against
the kit's SPICE netlist. The extracted netlist is simulated in ngspice with the
kit's combined device models (section tt) at the corner's temperature. Every
input pin drives one straight rail-to-rail ramp whose 20% to 80% time is the
index slew, with the other inputs at non-controlling values, and every output
drives a grounded capacitor. The measured delays, slews and ECSM crossing times
are written to Liberty, one file per corner, under the kit's cell names.

Thresholds and units are read from the header of the kit's
sky130_fd_sc_hd__tt_025C_1v80.lib, and each cell's grid from its own delay
template, recognised by the variable names input_net_transition and
total_output_net_capacitance. Nothing else is read from the shipped Liberty.

2. Cells and arcs
=================

The first step builds the two cells below at tt_027C_1v80. Arcs are derived
from each cell's Liberty function, so the side inputs of nor3_1 are held low.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Arcs
     - Side state
   * - sky130_fd_sc_hd__buf_8
     - X = A
     - A to X, positive unate
     - none
   * - sky130_fd_sc_hd__nor3_1
     - Y = !(A | B | C)
     - A, B and C to Y, negative unate
     - the other two inputs low

3. Simulation
=============

One ngspice process serves one cell, corner and arc and loops over its grid
points. The decks do not load the kit's combined model library itself, whose
tt section takes about 8 s a process to parse. They include a reduced model
file that is written into build/models/ from the corner's process section: its
``.param`` lines, parameter files and global models, and the subcircuits of the
devices that the simulated cells instantiate (sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8_hvt), copied unchanged. The file is named by a hash of
the kit files it was read from, the section and the devices, so a changed kit
file gives a new file and new cache keys. A cell that names a device missing
from the section stops the run with the device's name. One grid point of each
sample cell must give the same delay, slew and ECSM crossings to 1e-6 under
the full section and the reduced file (tests/test_models.py), and buf_8's whole
sample table came out identical under both (section 8). The capacitance and
ECSM playback decks include the same file. signoff's own runs keep the full
section, so its arcs check compares the two as well.
Each point runs twice with ngspice's own step control (gear, reltol 1e-3,
trtol 0.15). The coarse run uses a generous stop time, doubled up to three
times until the output settles within 1% of its rail, and finds the output
edge's 20% to 80% time and its settling time. The fine run ends shortly after
settling and caps the step at a twentieth of the output edge. Step control
alone lets the step grow past a fast output edge that follows a slow input
ramp, which moved slews by 2 to 4% on buf_8. A refinement probe takes its edge
and settling time from its two grid neighbours and skips the coarse run.

The step control is compared once per cell with a run at reltol 1e-4, at the
grid's fastest and slowest points, and must agree within 0.5% on every delay
and slew. A run that fails, a missing crossing or an output that does not
settle stops the arc with the deck's path, and no value is written.

Delays run from the input's 50% crossing to the output's 50% crossing. The
ECSM waveform of each point holds the output's crossing times, from the
input's 50% crossing, at 13 shares of the transition (0.02 to 0.98), where
0.02 means 2% of the way from the starting rail for either edge. The last
crossing of each level is taken, because the input edge couples a bump of a
few percent onto the output before it switches (about 75 ps early at 2% on
buf_8's falling output with the fastest input).

Results are cached under a hash of everything that decides them (netlist,
template, corner, point, options and measurement version), so an unchanged
point is never simulated twice.

4. Grid refinement
==================

After the kit grid is simulated, every interval of each axis is probed at one
third and two thirds of its width, along the kit grid's lines of the other
axis. A probe's delay, slew and ECSM times are compared with linear
interpolation between its two grid neighbours. Where any error exceeds half of
the 5% or 2 ps bound, both probe points join the grid, so the interval splits in
thirds and no probe is ever the midpoint of a final interval. Three rounds of
splits are made and a fourth round only probes. An arc whose worst probe still
exceeds the whole bound is left out of the Liberty and written to
build/left_out.json.

``make library`` writes each cell's final grids at each corner to
lib/grids/CORNER/CELL.json, which is committed with the generating command
named in it. Beside each grid the file holds the refinement's worst probe and,
for every grid point off the kit grid, the round in which it was simulated and
the neighbours whose edges set its step cap. The CI sample reads these files
(``udwaveline characterize --grids lib/grids``) and simulates the kit grid and
then the added points round by round, each with the same hint as in the whole
refinement, so every deck and every figure is the same as in ``make library``
and no probe is run. buf_8's A to X arc is refined whole in the sample, so the
refinement itself stays in CI. A grid file that is missing, garbled, written
for another cell, corner, extraction or arc set, or not a refinement of the kit
grid stops the run with its path.

5. Capacitance
==============

Input pin capacitance is the charge drawn from a ramp source over the swing,
divided by the swing, for a rising and a falling input, with the other inputs
at their side state, the smallest grid load on the output and the grid's
middle slew. The larger of the two is written as ``capacitance``. The bench
gives 10.00 fF on a plain 10 fF capacitor (tests/test_characterize.py).

6. Results at tt_027C_1v80
==========================

The figures in this section come from ``make sample`` at commit 6b6ae5f on
2026-12-19 (``udwaveline characterize --cells sample --corner tt_027C_1v80``),
and from ``signoff run signoff/sample.toml`` on that build, which ended
SIGNOFF PASS. A build on 2 and one on 6 workers wrote identical Liberty files.

The final grids and the worst refinement probe of each arc are listed below,
as a share of the 5% or 2 ps bound.

.. list-table::
   :header-rows: 1

   * - Arc
     - Final grid (slew x load)
     - Rounds
     - Worst probe share
     - Worst probe error (ps)
   * - buf_8 A to X
     - 17 x 21
     - 3
     - 0.46
     - 0.92
   * - nor3_1 A to Y
     - 15 x 13
     - 2
     - 0.50
     - 0.99
   * - nor3_1 B to Y
     - 15 x 13
     - 2
     - 0.42
     - 0.84
   * - nor3_1 C to Y
     - 19 x 15
     - 3
     - 0.41
     - 0.83

The step-control check gave 0.079% on buf_8 and 0.136% on nor3_1 (limit 0.5%).

The sign-off figures are listed below. signoff simulated the same extracted
netlists afresh for the arcs check, at one grid point and one point between
grid points of every table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Median error against the kit's tt_025C_1v80 tables, RC extraction
     - 9.56% over 4128 entries (nor3_1 furthest, at 13.5%)
     - 10%
   * - Worst arcs item (buf_8 rise slew at 3.925 ns and 5 pF)
     - 7934 ps against 7986 ps, 0.13 of the bound
     - 5% or 2 ps
   * - ECSM playback, buf_8 (8 unseen points)
     - 0.136 of the bound, worst error 1.08 ps
     - 1
   * - ECSM playback, nor3_1 (24 unseen points)
     - 0.380 of the bound, worst error 0.76 ps
     - 1

The input pin capacitances are listed below, in fF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Rise
     - Fall
   * - buf_8 A
     - 7.349
     - 7.348
   * - nor3_1 A
     - 2.591
     - 2.604
   * - nor3_1 B
     - 2.720
     - 2.733
   * - nor3_1 C
     - 2.513
     - 2.513

The kit median sits just under the 10% bar, as the plan expected. nor3_1 is
furthest from the kit's tables. It is measured and reported here, and nothing
was tuned towards it.

7. C-only extraction study
==========================

The same two cells were characterised from a C-only Magic extraction (no
``extresist``) by ``make study``, and ``signoff run signoff/study_c.toml``
compared them with the kit's tables. The study gates nothing.

The kit medians of the two extractions are compared below. Both runs used the
code of commit 6b6ae5f on 2026-12-19, and the C-only figure comes from
``make study`` (``signoff run signoff/study_c.toml``).

.. list-table::
   :header-rows: 1

   * - Extraction
     - Entries
     - Median error against the kit
     - Furthest cell
     - Verdict of the reference check
   * - RC (``extresist``), the gate
     - 4128
     - 9.56%
     - nor3_1, 13.5%
     - pass
   * - C only, the study
     - 4296
     - 10.26%
     - buf_8, 10.8%
     - fail (10% bar)

The C-only extraction misses the 10% bar and the RC extraction meets it. Both
the plan's note (a C-only extraction runs 9 to 14% faster than one with
resistance on a sky130 gate) and this study put the C-only median above the
bar, so resistance extraction stays the default. The C-only Liberty passed
signoff's arcs check against its own netlists (36 of 36 items), so its tables
agree with the netlist they came from and the gap to the kit lies in that
netlist.

8. Timed sample run
===================

The sample (buf_8 and nor3_1 at tt_027C_1v80, 2,712 grid and probe points, two
input edges each) was timed on the runs below, all at commit 6b6ae5f. The
two-core figures come from runs pinned to two cores with ``taskset -c 0,1`` on
an eight-core machine, so they are measured rather than estimated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Model load per ngspice process
     - 6.4 to 8.8 s
     - ``udwaveline timing``, three runs at once, each on a core of its own
   * - One grid point, both edges, coarse and fine run (two model loads)
     - 14.1 to 19.1 s at the fastest point, 12.7 to 16.7 s at the slowest
     - ``udwaveline timing``, the same three runs
   * - Simulation per grid point, model loads left out
     - about 0.28 CPU s
     - derived from the two-core characterisation below (about 30 processes)
   * - Sample characterisation on 6 cores
     - 390 s (17.6 CPU min)
     - ``udwaveline characterize --cells sample --jobs 6``
   * - Sample characterisation on 2 cores
     - 697 s (16.6 CPU min)
     - ``udwaveline characterize --cells sample --jobs 2``
   * - Whole CI on 2 cores, from a clean clone
     - 13 min 25 s (characterisation 717 s, signoff 22 s, unit tests 31 s)
     - ``CI=true taskset -c 0,1 bash .ci/run``, ended SIGNOFF PASS
   * - The same after the extraction's element order was made fixed
     - 12 min 5 s
     - the same command at commit 05adf0c, ended SIGNOFF PASS

Model loading dominates a single point, so each arc is one process per
refinement round and points are never run one per process. The plan's budget
of 15 minutes for sample extraction and characterisation on two cores is met
(12 minutes), and the whole CI run takes under a quarter of its 60 minutes.

Two variants were measured and dropped while this budget was set. Probing
every interval along every grid line of the other axis, as a first version
did, took 850 s on 8 cores (44 CPU min) for grids of the same size, because
the probes grew as four times the grid. Breakpoints a twentieth of the output
edge apart, in place of a capped step, ran no faster overall and moved early
ECSM crossings by up to 3.5 ps, because ngspice drops to first-order
integration at every breakpoint. Both runs were made on 2026-12-19, the first
at commit bf42a2d and the second at commit d1796a6.

9. Not run
==========

Only tt_027C_1v80 and only buf_8 and nor3_1 are characterised in this step.
The other six cells, the other three corners, the three-state arcs, the
off-state capacitance of ebufn_2, Yosys mapping and everything of the wire half
stand on signoff/pending. signoff/library.toml was run on this build and ended
OPEN, with the six cells not yet characterised as its only open items.
