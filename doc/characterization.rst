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

The library holds the eight cells below at four corners (tt_n40C_1v80,
tt_027C_1v80, tt_125C_1v80 and tt_150C_1v80), except that six of them are left
out at tt_027C_1v80 by their median against the kit's tables (section 7).
Arcs are derived from each cell's Liberty function and three_state
expression, never typed per cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Arcs
     - Side states
   * - sky130_fd_sc_hd__buf_8
     - X = A
     - A to X, positive unate
     - none
   * - sky130_fd_sc_hd__clkbuf_4
     - X = A
     - A to X, positive unate
     - none
   * - sky130_fd_sc_hd__a21oi_2
     - Y = !((A1 & A2) | B1)
     - A1, A2 and B1 to Y, negative unate
     - B1 to Y has three states of A1 and A2
   * - sky130_fd_sc_hd__mux2i_1
     - Y = !(S ? A1 : A0)
     - A0 and A1 to Y, negative unate; S to Y, non-unate
     - two states on every arc
   * - sky130_fd_sc_hd__nor3_1
     - Y = !(A | B | C)
     - A, B and C to Y, negative unate
     - the other two inputs low
   * - sky130_fd_sc_hd__ebufn_2
     - Z = A, high impedance while TE_B is high
     - A to Z, positive unate; TE_B to Z, three_state_enable and
       three_state_disable
     - A high and A low on the TE_B arcs
   * - sky130_fd_sc_hd__inv_1
     - Y = !A
     - A to Y, negative unate
     - none
   * - sky130_fd_sc_hd__nand2_1
     - Y = !(A & B)
     - A and B to Y, negative unate
     - the other input high

Where an arc has several side states, each state gets a timing group of its
own under a ``when`` condition, and the group without ``when`` holds the
slowest state for each output edge. A non-unate arc's state groups carry the
sense of their state (mux2i_1's S to Y is negative unate under ``!A0&A1`` and
positive unate under ``A0&!A1``). Refinement judges every group, so an
interval splits where any of them misses.

The three_state_enable arc of ebufn_2 starts from a history that a bus
leaves behind. At the operating point TE_B is low and A drives Z to the rail
where the edge will end. TE_B then rises in 50 ps, and a switched conductance
pulls Z to the other rail for 1.5 ns, sized to twelve time constants of the
load plus 20 fF, and is released. TE_B falls 50 ps later with the index slew,
and only the waveform from the release on is kept and measured. The driver's
inner nodes thus hold the charge that the earlier drive and the pull leave
there. An earlier version started from an operating point with Z held at the
other rail by an initial condition, which left those nodes in another state,
and its rise slew at 1.217 ns and 3.25 fF was 200.7 ps against signoff's
216.2 ps (``signoff run signoff/library.toml`` on the build of commit a5d57b6,
the one arcs item that failed there). The history gives 215.8 ps there (a
one-off run of the characterisation's own code, 2026-12-20). The float of
50 ps between the release and the enabling edge is a condition of the enable
tables. Z drifts by 10 to 25 mV over 2 ns after the release, by charge
sharing, so a float of about 1 ns (signoff's, at a 1.217 ns slew) moves the 2%
ECSM crossing of that point from 116.5 ps to 107.2 ps, while delay and slew
move by at most 0.13% (a probe of the second-step review). Its rise tables come from A high
and its fall tables from A low, in one group.
The three_state_disable arc starts with Z driven, with a 10 kohm resistor to
the other rail, and TE_B rises. Its delay runs from TE_B's 50% point to a
change of a tenth of the swing from the driven level. ``cell_rise`` (Z leaving
a low level) and ``cell_fall`` are the arc's delays. The group also holds
``rise_transition`` and ``fall_transition``, which give Z's edge as the deck's
10 kohm resistor pulls it from the driven level towards the far rail, timed
between the header's slew thresholds of that move. They are a property of that
resistor and the load, not of the cell, and a timer reads them as the slew
that Z hands on after a disable. Only the ECSM groups are left out of this
arc. The driven level sits well off the rail where the driver is weak against
10 kohm (ebufn_2 held high measures 5.8 kohm at 27 C), so the change can come
before TE_B's 50% point and the delay can be negative, as in the kit's own
tables. signoff does not simulate disable arcs, so the middle entry of each
disable table is compared at every corner with a second simulation (a separate
deck with a fixed 1 ps step, the kit's whole model section and ngspice's own
measurements), held by a [[spec]] row. Both the characterisation and the
second simulation agree within 1% with a hand calculation on an ideal
three-state cell (tests/test_disable.py).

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
sample table came out identical under both (section 9). The capacitance and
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

A third, short run resolves the onset of the edge. It ends just after the
output's 60% point, with the step capped at a fortieth of the time from the
input's start to the output's 2% crossing and never above the fine run's
cap, and gives the 50% delay and the ECSM times up to 50%. The transition and
the later ECSM times come from the fine run. Without it the 2% crossing of a
slow edge moved by up to 4.5 ps between runs whose caps differed slightly
(inv_1's falling output at 150 C, 0.1225 ns and 0.14 pF, against a bound of
about 3 ps there), which kept refinement from converging.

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
build/left_out.json. Every build also lists there the arcs that the committed
grids record as left out, for every cell and corner, so that a build of a few
cells lists the same arcs as ``make library``.

``make library`` writes each cell's final grids at each corner to
lib/grids/CORNER/CELL.json, which is committed with the generating command
named in it. Beside each grid the file holds the refinement's worst probe and,
for every grid point off the kit grid, the round in which it was simulated and
the neighbours whose edges set its step cap. The CI sample reads these files
(``udwaveline characterize --grids lib/grids``) and simulates the kit grid and
then the added points round by round, each with the same hint as in the whole
refinement, so every deck and every figure is the same as in ``make library``
and no probe is run. buf_8's A to X arc is refined whole in the sample at
tt_027C_1v80, so the refinement itself stays in CI, and is replayed at the
sample's other corner. A grid file that is missing, garbled, written
for another cell, corner, extraction or arc set, or not a refinement of the kit
grid stops the run with its path.

5. Capacitance
==============

Input pin capacitance is the charge drawn from a ramp source over the swing,
divided by the swing, for a rising and a falling input, with the other inputs
at their side state, the smallest grid load on the output and the grid's
middle slew. The larger of the two is written as ``capacitance``. The bench
gives 10.00 fF on a plain 10 fF capacitor (tests/test_characterize.py).

ebufn_2's output Z is measured the same way with TE_B high, so the driver is
off, by a ramp source on Z, for A low and A high. The larger figure over the
two levels is written for each edge (``rise_capacitance`` and
``fall_capacitance``), and the larger of those as ``capacitance``. The second
measurement is the small-signal capacitance at 1 MHz, averaged over 20 DC bias
points of Z at the centres of equal slices of the swing, at the same level of
A. For each level the larger edge's charge figure must lie within 5% of the
AC figure. ``udwaveline offcap`` prints both as ``name = number`` figures and
a [[spec]] row holds the worst difference at every corner. Both measurements
give 3 fF within 1% on a plain capacitor, and pick the larger level in either
order on a capacitor that A switches in (tests/test_offcap.py). The smaller
edge of a level can sit further from the AC figure, because an inner node
keeps charging through a subthreshold channel after the ramp (at 27 C the A
high fall edge is 7.3% below the AC figure), so the comparison is made on the
figure that is written.

ebufn_2's A to Z and TE_B to Z tables are indexed by the load outside the
cell: the deck's grounded capacitor on Z, while the transistor run already
holds the extracted cell's own drain. OpenSTA adds a three-state driver pin's
own capacitance to the net that the pin drives (``report_net`` lists Z among
the net's driver pins with its 5.39 to 5.79 fF), so Z's capacitance is loaded
twice. The written Liberty therefore already misses the specification's 10%
bound over whole timed paths in OpenSTA on a path that ends in a lightly
loaded ebufn_2 net. At tt_150C_1v80, on a path from an input port through
ebufn_2 (TE_B held low by ``set_case_analysis``) to an output port, at the
grid point of 53.13 ps and 3.254 fF, OpenSTA gives 182.69 ps rising and
181.17 ps falling from A to Z against the table's entries of 132.58 ps and 153.63 ps, the
characterisation's transistor-level runs at that point: +37.8% and +17.9%. At
the grid's 52.70 fF the excess is 8.6% rising and 5.7% falling. On a copy of
the Liberty with Z's three capacitance attributes set to 0, OpenSTA gives the
table's entries at both loads. These figures come from OpenSTA 3.1.0 on
lib/sample's tt_150C_1v80 Liberty at commit bed5d5a (a one-off run of
2026-12-21 with ``set_input_transition`` and ``set_load`` at the grid
point). No check of the project catches this: signoff's direct runs take the
index as the load outside the cell, and no OpenSTA path through ebufn_2 is
timed. The timed paths are not built yet, and the pending list names this
miss in their row.

6. Holding resistance
=====================

The wire half terminates a quiet line in the resistance of the cell that
holds it. For each cell, corner and held level, ``udwaveline hold`` forces the
output with a DC source from the held rail over 100 mV towards the other rail
and takes the chord, 0.1 V over the current at the sweep's end. Every input
state that gives the level is simulated, three-state outputs only while
enabled, and the weakest state (the largest resistance) is kept with its
inputs. The table is written to lib/holding_resistance.csv by ``make
library`` and names its generator in its first line. It is not written into
the Liberty. The chord is 2 kohm and 3 kohm within 0.1% on ideal resistor
cells (tests/test_hold.py).

The table that ``make library`` wrote at commit bbfe513 on 2026-12-20 is
identical to that of commit 534933a (``udwaveline hold --cells library
--corners library``). It spans 0.31 kohm (buf_8 held low at tt_n40C_1v80) to
13.92 kohm (nor3_1 held high with all inputs low at tt_n40C_1v80). Held-low
values rise by 20 to 35% from 27 C to 150 C, and held-high values fall by
about 1%. The 150 C rows extrapolate the kit's device models, and the table
says so beside each of them.

7. Medians against the kit's tables
===================================

signoff's reference check holds the median error of all delays and slews of
a corner's Liberty against the kit's shipped tables to 10% for extracted
netlists. Only tt_027C_1v80 has a kit table within 2 C (tt_025C_1v80), so the
check applies there alone. A cell whose own median misses the bar is a cell
whose model misses, so it is left out of that corner's Liberty and listed on
signoff/pending with its median. The other corners keep every cell.

``make library`` measures the medians. It writes every characterised cell at
tt_027C_1v80 to build/lib_whole, runs signoff's reference check on that file
alone (``signoff run signoff/kit_median.toml --only reference``, whose verdict
is a measurement and not a sign-off), and ``udwaveline kit-median`` reads
signoff's reference table into the median of each cell, the median of
|own / kit - 1| over its entries, and into the signed median of own / kit - 1
over each table kind (build/kit_median_kinds.csv). The first is committed as
lib/kit_median.csv with six decimals, and ``udwaveline liberty`` leaves out
every cell above 10% at a corner that has a kit table. A cell with no row
there stops the build, and so does a corner that would keep no cell. The CI
sample reads the committed table and characterises at tt_027C_1v80 only the
cells that it keeps.

The model's share of the gap is measured on the kit's own SPICE netlist of
each cell, which holds the transistors alone, with no junction areas, wiring
or resistance. ``udwaveline extract --parasitics none`` copies each cell's
subcircuit out of the kit's sky130_fd_sc_hd.spice into build/extract_none in
the kit's port order, and the eight cells are characterised at tt_027C_1v80
through the same decks. Every arc replays the committed grid of the extracted
build, buf_8's A to X included, so both builds hold the same 25,100 entries
against the kit. The plain tables are therefore not refined on their own
netlist, which does not touch the medians, because signoff compares each
table at its own points. ``make plain`` runs the whole measurement. It writes the
Liberty of all eight cells to build/lib_none, runs ``signoff run
signoff/kit_median_plain.toml --only reference`` on that file and reads
signoff's reference table with ``udwaveline kit-median --kinds``. The plain
build writes no Liberty that is signed off, and CI does not run it. signoff
takes the kit's netlist as its plain case, whose bar is 25%.

The plain figures come from ``make plain JOBS=3`` at commit 3758025 on
2026-12-20, with three jobs on an eight-core machine shared with other runs and
an empty result cache. It took 8 minutes 14 seconds (1,298 s of user CPU
time, 483 s of it in the characterisation) and exited 0. The reference check
gave 7.35% over 25,100 entries, buf_8 furthest at 14.6%. The medians of all
eight cells per table kind were read again from the same reference table by
the reader of commit 9330153, which added them. The extracted figures come
from the library build of section 11. They were measured again on the code of
commit 3758025 on the same day (``udwaveline extract --cells all --parasitics
rc --jobs 3``, then ``udwaveline characterize --cells all --corner
tt_027C_1v80 --grids lib/grids --jobs 3`` in 17 minutes 32 seconds, ``udwaveline
liberty --whole``, the reference check of signoff/kit_median.toml and the
reader of commit 9330153). That run repeated every cell's median of
lib/kit_median.csv to the sixth decimal and the library build's signed medians
per kind to the one decimal given below, so the two builds compare directly.

The table below gives each cell's median against the kit and the signed
median of each table kind, positive where slower than the kit, as extracted /
plain. The last row pools the entries of all eight cells. The median of the
two kept cells together was 6.50% over 1,680 entries extracted.

.. list-table::
   :header-rows: 1

   * - Cell
     - Entries
     - Median, extracted
     - Median, plain
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - At tt_027C_1v80
   * - buf_8
     - 1,428
     - 6.23%
     - 14.59%
     - +5.6% / -14.2%
     - +5.8% / -10.3%
     - +3.8% / -15.2%
     - +9.2% / -17.0%
     - kept
   * - clkbuf_4
     - 252
     - 9.29%
     - 12.99%
     - +3.2% / -19.1%
     - +10.8% / -6.4%
     - +11.1% / -14.0%
     - +9.5% / -12.3%
     - kept
   * - a21oi_2
     - 7,832
     - 10.24%
     - 6.25%
     - +6.3% / -8.8%
     - +12.1% / +1.1%
     - +8.8% / -9.6%
     - +8.0% / -2.5%
     - left out
   * - mux2i_1
     - 8,508
     - 11.42%
     - 6.90%
     - +8.7% / -3.4%
     - +9.2% / -9.7%
     - +15.5% / -0.3%
     - +13.4% / -8.8%
     - left out
   * - inv_1
     - 1,428
     - 11.52%
     - 9.86%
     - +31.2% / +21.1%
     - +2.6% / -5.3%
     - +36.1% / +17.9%
     - +4.4% / -5.5%
     - left out
   * - nor3_1
     - 2,580
     - 13.48%
     - 8.01%
     - +19.0% / +5.2%
     - +8.4% / -7.1%
     - +22.2% / +4.6%
     - +7.2% / -7.5%
     - left out
   * - nand2_1
     - 2,400
     - 13.92%
     - 5.90%
     - +21.4% / +11.8%
     - +9.7% / +0.8%
     - +26.4% / +9.5%
     - +12.4% / +1.9%
     - left out
   * - ebufn_2
     - 672
     - 22.08%
     - 6.63%
     - +13.7% / -6.6%
     - +19.5% / -7.3%
     - +35.0% / +5.6%
     - +32.5% / +0.1%
     - left out
   * - all eight
     - 25,100
     - 11.23%
     - 7.35%
     - +9.5% / -4.0%
     - +9.7% / -6.3%
     - +12.8% / -3.5%
     - +9.7% / -6.3%
     -

Every extracted cell is slower than the kit's tables, and the small cells'
rising edges most of all. The miss was traced for inv_1 at 0.1225 ns and 9.5
fF, where the kit gives a rising delay of 121.1 ps. The same deck gives 136.6
ps on the kit's own netlist of inv_1 and 149.4 ps on the extracted one, so
about 13% comes from the combined device models against the kit's tables and
about 10% from the extraction. The extraction adds the drain junctions that
the kit's netlist leaves out (ebufn_2's Z carries 5.26 fF extracted against
the kit's 2.75 fF) and the resistance of the local interconnect between the
rails and the devices (about 265 ohm in inv_1's supply path and 235 ohm in its
output path, against a pfet of a few kohm). Both are the netlist that signoff
simulates, and the arcs check agrees with it within its bound, so the gap lies
between that netlist and the kit's tables and nothing was tuned towards them.
The falling delay of inv_1 at the same point is within 1% of the kit.

At the point traced above, the plain build gives inv_1 a rising delay of
136.6 ps and a falling delay of 80.5 ps, both within 0.01% of a hand-written
ngspice deck on the kit's netlist, and a unit test holds them to 0.5%.

On the kit's netlist the combined models are faster than the kit's tables in
most cells and kinds (-4.0% on rising and -6.3% on falling delays over all
eight cells), and the extraction then adds 13 to 16 points to every kind. The
model's share of a cell's gap is its plain figure, and the extraction's share
is the difference between the two figures (a difference of medians, not a
median of differences). On the plain netlist only inv_1, nand2_1 and nor3_1
have rising delays slower than the kit, by 21.1%, 11.8% and 5.2%, while their
falling delays lie between -7.1% and +0.8%. This agrees
with the review's probe of inv_1, and over all eight cells the rising kinds
lie 2.3 and 2.8 points above the falling ones. The model therefore carries two
thirds of inv_1's rising-delay gap (21.1 of 31.2 points) and about half of
nand2_1's (11.8 of 21.4), but only a quarter of nor3_1's (5.2 of 19.0). In
a21oi_2, mux2i_1 and ebufn_2 the plain figures are faster than the kit or
within 6%, and the extraction carries the whole gap (ebufn_2's transitions
move by 29 and 32 points). The two buffers are 6 to 19% faster than the kit in
every kind on the plain netlist, and the extraction's 16 to 26 points bring
them close to it.

The cell medians split the same way. On the kit's netlist the six cells left
out at tt_027C_1v80 would lie between 5.90% and 9.86%, within the 10% bar for
extracted netlists, and buf_8 and clkbuf_4, which are kept, would miss it at
14.59% and 12.99%. The extraction, which adds the drain junctions and the local
interconnect resistance, therefore decides every miss at 27 C, and the
combined models' slow rising output comes closest to deciding one in inv_1
(9.86% on the plain netlist). Nothing of this is used to tune the build.

Six of the eight cells are therefore left out at tt_027C_1v80, and only buf_8
and clkbuf_4 are written there. That corner's Liberty holds no inverter and
no two-input gate, so ABC cannot map onto it, which stands on signoff/pending
as a listed miss. In CI the reference corner exercises buf_8 alone, and the
other arc kinds, the three-state checks and mapping run at tt_150C_1v80,
whose figures carry the caveat that 150 C extrapolates the kit's device
models.

8. CI sample results
====================

The figures in this section come from the CI run of commit 33fe664 on a clean
clone, pinned to two cores with nothing else running on the machine, on
2026-12-20 (``CI=true taskset -c 0,1 bash .ci/run``). It characterised buf_8
at tt_027C_1v80, the one sample cell that the corner keeps, with its A to X
arc refined whole, and the six sample cells at tt_150C_1v80 on the committed
grids of ``make library`` at commit bbfe513. It exited 0, and
``signoff run signoff/sample.toml`` ended SIGNOFF OPEN, whose only open items
are the five sample cells left out at tt_027C_1v80 (section 7).
tt_150C_1v80 extrapolates the kit's device models, so every figure below at
that corner carries that caveat.

The final grids and each arc's worst refinement probe are listed below, as a
share of the 5% or 2 ps bound. Replayed arcs give the probe figure of
``make library``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Arc
     - Final grid (slew x load)
     - Worst probe share
   * - tt_027C_1v80
     - buf_8 A to X (refined in the run)
     - 17 x 21
     - 0.46
   * - tt_150C_1v80
     - buf_8 A to X
     - 15 x 15
     - 0.50
   * - tt_150C_1v80
     - nor3_1 A, B and C to Y
     - 15 x 13, 17 x 13, 19 x 15
     - 0.45, 0.46, 0.41
   * - tt_150C_1v80
     - mux2i_1 A0, A1 and S to Y
     - 17 x 17, 21 x 17, 17 x 13
     - 0.49, 0.47, 0.45
   * - tt_150C_1v80
     - ebufn_2 A to Z, TE_B to Z enable and disable
     - 9 x 7, 19 x 19, 13 x 15
     - 0.44, 0.46, 0.46
   * - tt_150C_1v80
     - inv_1 A to Y
     - 15 x 23
     - 0.47
   * - tt_150C_1v80
     - nand2_1 A and B to Y
     - 17 x 21, 15 x 19
     - 0.49, 0.47

The step-control check gave at most 0.070% on buf_8 at tt_027C_1v80 and
0.088% on nor3_1 at tt_150C_1v80 (limit 0.5%).

The sign-off figures are listed below. signoff simulated the same extracted
netlists afresh for the arcs check, at one grid point and one point between
grid points of every table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Median error against the kit's tt_025C_1v80 tables (buf_8)
     - 6.23% over 1,428 entries
     - 10%
   * - arcs items
     - 165 of 165 passed
     - 5% or 2 ps
   * - Worst arcs item, tt_027C_1v80 (buf_8 A to X rise slew at 3.925 ns and
       5 pF)
     - 7934 ps against 7986 ps, 0.13 of the bound
     - 1
   * - Worst arcs item, tt_150C_1v80 (nand2_1 B to Y fall delay between grid
       points)
     - 106.6 ps against 107.8 ps, 0.21 of the bound
     - 1
   * - ECSM playback, worst cell (ebufn_2 at tt_150C_1v80, enable arc
       included)
     - 0.42 of the bound
     - 1
   * - ECSM playback, buf_8, nor3_1, mux2i_1, inv_1, nand2_1
     - 0.22, 0.35, 0.22, 0.31, 0.20 of the bound
     - 1
   * - Off-state capacitance of ebufn_2, charge against AC
     - 3.42% (tt_027C_1v80), 1.30% (tt_150C_1v80)
     - 5%
   * - Disable entry against a second simulation (tt_150C_1v80)
     - 0.018 of the bound
     - 1
   * - Yosys mapping, tt_150C_1v80
     - 33 library cells, no other cell
     - no other cell
   * - Yosys mapping, tt_027C_1v80
     - listed miss (no inverter, no two-input gate)
     - none

The input pin capacitances and ebufn_2's output capacitance with the driver
off are listed below, in fF, at tt_150C_1v80 and, for buf_8, also at
tt_027C_1v80.

.. list-table::
   :header-rows: 1

   * - Pin
     - Rise
     - Fall
   * - buf_8 A, tt_027C_1v80
     - 7.349
     - 7.348
   * - buf_8 A
     - 7.669
     - 7.667
   * - nor3_1 A, B, C
     - 2.707, 2.837, 2.620
     - 2.717, 2.847, 2.620
   * - mux2i_1 A0, A1, S
     - 2.551, 2.797, 5.191
     - 2.550, 2.808, 5.181
   * - ebufn_2 A, TE_B
     - 2.072, 4.419
     - 2.072, 4.433
   * - ebufn_2 Z, driver off
     - 5.791
     - 5.391
   * - inv_1 A
     - 2.531
     - 2.531
   * - nand2_1 A, B
     - 2.592, 2.541
     - 2.592, 2.522

ebufn_2's A to Z and TE_B to Z tables are indexed by the load outside the
cell, and OpenSTA adds Z's own capacitance above to the net that Z drives, so
the written Liberty misses the 10% whole-path bound in OpenSTA on a path that
ends in a lightly loaded ebufn_2 net (section 5).

9. C-only extraction study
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
netlist. ``make library`` at commit bbfe513 ran the study again and gave
10.23% over 4,176 entries (buf_8 furthest, at 10.8%).

10. Timed sample run
====================

The first step's sample (buf_8 and nor3_1 at tt_027C_1v80) was timed again
after the reduced model file and the committed grids were added. Every run
below started with an empty result cache on 2026-12-20, and the two-core runs
were pinned with ``taskset -c 0,1`` on an eight-core machine. Other
characterisation runs occupied the other cores during the runs marked
"loaded", which raises their CPU time a little.

The model load and the cost of one grid point are compared below
(``udwaveline timing --cell CELL``, one run at a time, on the code of commit
b93561c for the full section and of the reduced-file working tree that became
commit c9a300a).

.. list-table::
   :header-rows: 1

   * - Figure
     - Full tt section
     - Reduced file
   * - Model load per ngspice process, buf_8 deck
     - 8.06 s
     - 0.27 s
   * - Model load per ngspice process, nor3_1 deck
     - 8.95 s
     - 0.12 s
   * - One grid point of buf_8, both edges, coarse and fine run
     - 18.4 s (fastest), 18.5 s (slowest)
     - 1.58 s, 1.21 s
   * - One grid point of nor3_1, both edges, coarse and fine run
     - 14.1 s, 16.5 s
     - 0.44 s, 0.42 s

The sample's characterisation on two cores is listed below, with each
variant's wall time and user CPU time.

.. list-table::
   :header-rows: 1

   * - Variant
     - Wall
     - CPU
     - Run
   * - Full section, whole refinement, units of up to 60 points
     - 697 s
     - 996 s
     - commit 6b6ae5f, 2026-12-19 (the first step's run)
   * - Reduced file, whole refinement, units of up to 60 points
     - 618 s
     - 841 s
     - reduced-file working tree, loaded
   * - Reduced file, committed grids replayed, units of up to 60 points
     - 673 s
     - 744 s
     - the same with ``--grids lib/grids``, loaded
   * - Reduced file, whole refinement, units of up to 20 points
     - 514 s
     - 953 s
     - commit c9a300a, loaded
   * - Reduced file, committed grids replayed, units of up to 20 points
     - 426 s
     - 785 s
     - commit c9a300a with ``--grids lib/grids``, loaded

The reduced file cut the model load from about 8 s to under 0.3 s a process
and the sample's CPU time by about a sixth, because simulation, not loading,
was most of it. Replaying the committed grids removes the probe rounds of
nor3_1, but buf_8's A to X refinement still runs whole and is most of the
remaining time (its points cost 0.95 s each against 0.14 s for nor3_1). With
units of up to 60 points the pool left one core idle while buf_8's large
units ran, so units are now cut at 20 points, which costs a few more model
loads and balances the two cores. The replayed build wrote the same Liberty
as the whole refinement in every one of its 30,960 table entries.

One variant of the replay was measured and dropped. Giving every added grid
point the step cap of the kit grid points around it, in place of the hint or
coarse run that it had in the refinement, ran in 389 s (644 s CPU) but moved
the 2% ECSM crossing of nor3_1 by up to 1.33 of the [[rebuilt]] tolerance of
1% or 0.5 ps (36 of 30,960 entries, at slow inputs), while delays and slews
stayed within 0.23 of it. The 2% crossing of a slow output edge is the figure
most sensitive to the step cap. The grid files therefore record each added
point's round and step-cap neighbours, and the replay repeats them.

The cost of one unit of each arc kind of the second step was timed on one
core over the kit grid (49 points, coarse and fine runs, ``udwaveline timing
--cell CELL --arc ARC --state N``, loaded). The figures below are seconds per
grid point.

.. list-table::
   :header-rows: 1

   * - Arc and side state
     - s per point
   * - buf_8 A to X
     - 0.945
   * - nor3_1 A to Y
     - 0.142
   * - inv_1 A to Y
     - 0.069
   * - nand2_1 A to Y
     - 0.084
   * - mux2i_1 A0 to Y, A1 low
     - 0.207
   * - mux2i_1 S to Y, A0 low and A1 high
     - 0.208
   * - mux2i_1 S to Y, A0 high and A1 low
     - 0.284
   * - ebufn_2 A to Z
     - 0.216
   * - ebufn_2 TE_B to Z enable, A low (one edge)
     - 0.135
   * - ebufn_2 TE_B to Z enable, A high (one edge)
     - 0.142
   * - ebufn_2 TE_B to Z disable, A low (one edge)
     - 1.420
   * - ebufn_2 TE_B to Z disable, A high (one edge)
     - 0.505

The second step's CI sample (buf_8, nor3_1, mux2i_1, ebufn_2, inv_1 and
nand2_1) was projected from these costs and the final grids that ``make
library`` wrote at tt_027C_1v80 (commit 9271056). The replayed arcs hold
about 4,700 pairs of grid point and side state, which at the costs above come
to about 1,070 CPU s. buf_8's whole refinement took about 800 CPU s in the
first step's sample, and the onset runs add about a sixth. One corner
therefore needs about 2,150 CPU s, about 21 minutes on two cores at the 85%
that the replay reached. That is already past the 15 minutes that udwaveline
architecture, section 8, budgets for the sample's extraction and
characterisation, and a second corner would take the whole CI run to about
50 minutes, so the projection narrows the sample to tt_027C_1v80 and keeps
its grid. A CI run of the six-cell sample at tt_027C_1v80 alone (commit
a5d57b6, two cores, the other six loaded, 2026-12-20) took 19 minutes for
the sample build
(05:10 to 05:28 by its own clock) and 24 minutes in all, and signoff failed
it on the kit median, three ECSM playback rows and one enable-arc slew
(section 11 gives their causes and what became of them).

The CI run that signs off the first step's sample on these changes (commit
534933a, clean clone, two cores, the other six cores loaded by ``make
library``'s characterisation at tt_125C_1v80, 2026-12-20) took 17 minutes
49 seconds: set-up 36 s, unit tests 2 minutes 3 seconds, sample extraction and
characterisation 13 minutes 38 seconds (805 s of characterisation, buf_8
refined whole and nor3_1 replayed, with the onset runs), and signoff 92 s. It
ended SIGNOFF PASS.

The CI sample that completes the second step has two corners, because the
per-cell medians of section 7 leave every sample cell but buf_8 out at
tt_027C_1v80. That corner then needs buf_8 alone, refined whole, and
tt_150C_1v80 takes all six cells, replayed on the committed grids, so every
arc kind, the three-state checks and mapping stay in CI. One corner alone
would either drop the kit median from CI (tt_150C_1v80) or leave it with
buf_8 only (tt_027C_1v80). The CI run of section 8 (commit 33fe664, clean
clone, two cores, nothing else running, 2026-12-20) gave the times below.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Budget
   * - Set-up (apt, virtual environment, pip)
     - 37 s
     - 5 min
   * - Unit tests (348)
     - 3 min 47 s
     - 5 min
   * - Sample extraction and characterisation
     - 22 min 14 s
     - 15 min
   * - Of which buf_8 at tt_027C_1v80, refined whole
     - 538 s
     -
   * - Of which six cells at tt_150C_1v80, replayed
     - 772 s
     -
   * - Mapping, signoff of the sample, pending list
     - 1 min 58 s
     - 15 min
   * - Whole run (08:59:55 to 09:28:32 by its own clock)
     - 28 min 37 s
     - 60 min

The sample step is 7 minutes over its 15-minute budget, and the whole run
stays within the 40 minutes that the four step budgets add up to and within
the 60-minute limit. The unit tests grew from 1 minute 34 seconds to 3 minutes
47 seconds, mostly because the test that holds one grid point equal under the
full model section and the reduced file now runs each of the six sample
cells, at about 8 s of model load per full-section run. The enable arcs'
history costs 2.2 times the earlier start per point at 27 C and 3.8 times at
150 C (a probe of the second-step review, one core), which at those costs
comes to an estimated 300 CPU s of the 150 C build. Restarting each history from saved node voltages, which
would remove most of that, was not built.

The coupled lines, the speed bench and the review's cases add line benches
to make check. The CI run of commit 153ad7b (clean clone, pinned to two cores
with ``taskset -c 2,3``, 2026-12-20, while a second clean-clone CI run held
two of the other cores) gave the times below.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Budget
   * - Set-up (apt, virtual environment, pip)
     - 34 s
     - 5 min
   * - Unit tests (750)
     - 6 min 0 s
     - 5 min
   * - Sample extraction and characterisation
     - 26 min 22 s
     - 15 min
   * - Mapping and line benches (single-line and coupled samples, probe,
       review and held-out pairs, both speed benches)
     - 2 min 8 s
     -
   * - Signoff of the sample (paper_single, paper_coupled, held-out single
       lines and both faults included) and the pending list
     - 3 min 5 s
     - 15 min
   * - Whole run (18:03:26 to 18:41:35 by its own clock and its log's time)
     - 38 min 9 s
     - 60 min

The unit tests are a minute over their budget line, and the whole run stays
within the 45 minutes at which a step narrows its own CI sample.

11. Library sign-off
====================

``make library`` was run whole at commit bbfe513 on 2026-12-20 with eight
jobs on an eight-core machine (``make library JOBS=8``). It took 32 minutes
51 seconds (218 minutes of user CPU time) and exited 0. Six cells came from the result
cache of an earlier characterisation with the same code (commit 2254927, the
four corners in 13 to 15 minutes each on seven cores). a21oi_2 and mux2i_1
were simulated again, because their fresh extraction differed from the
earlier one in the sixth digit of a few capacitances, which changes the cache
key. Every arc passed its refinement at every corner, so no arc was left out.
The per-cell medians of section 7 come from this run, which left six cells
out at tt_027C_1v80.

``signoff run signoff/library.toml`` ended SIGNOFF OPEN. Its checks are
listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - liberty
     - 94 of 100 items. The six failing items are the cells left out at
       tt_027C_1v80, each listed on signoff/pending with its median.
   * - reference
     - 6.50% over 1,680 entries at tt_027C_1v80 (buf_8 and clkbuf_4), limit
       10%. The other corners have no kit table.
   * - arcs
     - 666 of 666 items
   * - logic
     - 26 of 26 items
   * - spec
     - 10 of 10 rows (below)
   * - rebuilt
     - 2 of 2 items (``make library`` writes the committed samples itself)

The worst arcs item at each corner is listed below. The share is the
distance of the table from the range of signoff's ngspice values, as a share
of the 5% or 2 ps bound, read from the run's report.json.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst item
     - Table against ngspice
     - Share of the bound
   * - tt_n40C_1v80
     - ebufn_2 TE_B to Z enable rise slew between grid points
     - 637.6 ps against 630.7 ps
     - 0.22
   * - tt_027C_1v80
     - clkbuf_4 A to X rise delay between grid points
     - 252.7 ps against 259.2 ps
     - 0.50
   * - tt_125C_1v80
     - ebufn_2 A to Z rise delay between grid points
     - 219.0 ps against 222.9 ps
     - 0.35
   * - tt_150C_1v80
     - nand2_1 B to Y fall delay between grid points
     - 106.6 ps against 107.8 ps
     - 0.21

The enable arcs, which started from an operating point in the first build of
this step and missed at 27 C, now come within 0.22, 0.06 and 0.05 of the bound
at -40, 125 and 150 C. signoff does not judge them at 27 C, where ebufn_2 is
left out. tt_150C_1v80 extrapolates the kit's device models, so its figures
carry that caveat.

The [[spec]] rows are listed below, each with its worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
   * - ECSM playback, buf_8, clkbuf_4, a21oi_2, mux2i_1
     - 0.27, 0.63, 0.42, 0.40 of the bound
     - 1
   * - ECSM playback, nor3_1, ebufn_2, inv_1, nand2_1
     - 0.35, 0.43, 0.31, 0.32 of the bound
     - 1
   * - Off-state capacitance of ebufn_2, charge against AC
     - 3.42% (tt_027C_1v80, A low)
     - 5%
   * - Disable entry against a second simulation
     - 0.032 of the bound
     - 1

The off-state capacitance of ebufn_2 by both methods is listed below in fF.
The written figure is the larger charge figure over the two levels of A.

.. list-table::
   :header-rows: 1

   * - Corner
     - A low, charge
     - A low, AC
     - A high, charge
     - A high, AC
     - Written
   * - tt_n40C_1v80
     - 4.508
     - 4.386
     - 4.829
     - 4.717
     - 4.829
   * - tt_027C_1v80
     - 4.692
     - 4.537
     - 5.260
     - 5.130
     - not written (cell left out)
   * - tt_125C_1v80
     - 4.847
     - 4.738
     - 5.732
     - 5.662
     - 5.732
   * - tt_150C_1v80
     - 4.847
     - 4.785
     - 5.791
     - 5.772
     - 5.791

OpenSTA adds the written figure to the net that Z drives, while the A to Z
and TE_B to Z tables are indexed by the load outside the cell, so the written
Liberty misses the 10% whole-path bound in OpenSTA on a path that ends in a
lightly loaded ebufn_2 net (section 5, where it is measured at tt_150C_1v80;
the other corners were not timed).

Yosys and ABC mapped the small design onto the Liberty files of tt_n40C_1v80,
tt_125C_1v80 and tt_150C_1v80 with 30 library cells and no other cell each.
The tt_027C_1v80 file lacks inv_1 and nand2_1 and is a listed miss. The
holding-resistance table came out identical to the committed one, and
``udwaveline pending`` found the list and the six left-out cells in
agreement. The C-only study that ``make library`` runs last gave 10.23% over
4,176 entries (buf_8 furthest, at 10.8%), a study verdict that gates nothing.
