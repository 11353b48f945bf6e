.. ----------------------------------------------------------------------------
.. design_review.rst  design review findings and their cover
.. ----------------------------------------------------------------------------

=============================
udwaveline design review
=============================

1. Scope
========

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the requirements, the plan, the sign-off tool's manual
and a page of measured facts. Each finding below is a failing case that was
worked through. A second reading of the plan against the specification added
findings 11 to 14. A review of the first landing, by one reviewer who had no
part in it and who was given the specification and the whole plan, added
findings 15 to 18. That review covered the reduced model file, the held-out
set, the timed paths and the CI budget. A review of the second step's method
changes (the default timing group, the onset run, groups left out and the
replay of committed grids), again by one reviewer who had no part in them and
who ran probes of their own, added findings 19 to 25. A review of the changes
that complete the second step (the enable arcs' history, the per-cell kit
median, the two-corner CI sample and mapping with listed misses), by one
reviewer who had no part in them and who ran probes of their own, added
findings 26 to 35. A review of the third step (the single-line TWA, its
poles, the LTRA reference and the line benches), by one reviewer who had no
part in it and who ran probes of their own against LTRA after the held-out
set was scored, added findings 36 to 45. A review of the method changes made
after steps 2 and 3 (the measured gap between the kit's tables and the
combined models, the cost of an evaluation, the library build above
characterize/ and the split of the old fifth step), by one reviewer who had no
part in them and who ran probes of their own, added findings 46 to 50. A
review of the TWA's new default form (the all-pass edge with the ramped
plateau, at 159764e), by one reviewer who had no part in it and who ran probes
of the default call against LTRA on lines of its own, added findings 51 to
57. A review of the sky130 lines of the fifth step (the line table, the Magic
check, the inductance rule and the study files, at 3de1d2d), by one reviewer
who had no part in them and who ran probes of their own, added findings 58 to
63, and a probe of the same step added finding 64. A review of the fix of
findings 58 to 60 (at 92b112b), by a second reviewer who had no part in it,
added findings 65 to 68. The table gives each finding's
severity, the fix now in the design (or the reason for none) and the test or
run that covers it. Findings whose part is built by a later step of the order
of work stand on signoff/pending as ``udwaveline:todo`` rows until that step
lands.

2. Findings
===========

The findings and their cover are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - paper_coupled with N = 5 midpoint steps: the far-end victim minimum is
       about -66 mV against -47 mV for N = 160, because the modal skew and
       the reflection windows are shorter than tr / N.
     - high
     - Accuracy rows use the smallest converged N of their case, never below 5,
       and the N-step study lists N = 5 on paper_coupled as a miss with its
       figures.
     - The coupled N-step study (udwaveline travelling-wave line model,
       section 15.9), whose N = 5 on paper_coupled gives -80.74 mV against
       -48.34 mV at N = 160 and stands in signoff/pending. The TWA itself
       needs N = 20 there, not the 10 found by driving CPL, because N = 10 is
       2.65 mV from N = 160 on the negative peak. The paper_coupled rows use
       N = 20, and tests/test_coupled.py holds the convergence rule just
       inside and outside a fifth of each bound. The single-line part lists
       every study case where N = 5 is not converged (section 8).
   * - 2
     - met5_pair with the quiet victim terminated in the aggressor's switching
       resistance (about 1 kohm) instead of the holding resistance (about
       200 ohm): the far-end peak is overstated about 3.7 times.
     - high
     - Both lines get the measured holding resistance, and the aggressor is a
       Thevenin source behind it fitted to the ECSM waveform. The exact
       two-by-two terminal solution stays as the named fallback.
     - Not built yet (step 6). Stands as ``udwaveline:todo:ecsm_driven_source``.
   * - 3
     - paper_single at 50 ohm has no real root near the origin, so taking the
       three nearest roots splits a conjugate pair and V3(t) turns complex.
     - high
     - Poles are exact roots found by Newton iteration from complex starts and
       chosen as a conjugate-closed set, with a fitted real pole where only
       pairs exist. The Padé approximant is not used.
     - tests/test_poles.py: the dominant poles at 25, 50 and 200 ohm on
       paper_single and on the 30 and 300 ohm/cm lines against the argument
       principle, and a search that cannot converge failing with the case's
       name. The selection gained a row for two real roots nearer than the
       nearest pair (udwaveline travelling-wave line model, section 3). Each
       mode of a coupled pair goes through the same search, and
       tests/test_coupled.py holds paper_coupled's modal Z0 and time of
       flight to a hand calculation.
   * - 4
     - ebufn_2 off-state output capacitance: charge over the swing and a single
       AC point at mid-rail differ by 7 to 21%, and the level of A moves the
       value by about a quarter.
     - high
     - Both levels of A are measured and the larger is written. The second
       measurement averages the AC capacitance over a DC sweep of Z.
     - Not built yet (step 2). Stands as ``udwaveline:todo:off_capacitance``.
   * - 5
     - An arc dropped from a CI build (still missing after refinement, or a
       deck that fails) passed sign-off silently.
     - high
     - Every left-out item is written with its error to build/left_out.json,
       and the pending check fails when that file and signoff/pending disagree
       in either direction. An ngspice failure stops the build with the deck's
       path and no value is written.
     - tests/test_pending.py (dropped arc, agreement in both directions) and
       tests/test_characterize.py (failing deck, missing crossing).
   * - 6
     - A sample Liberty of buf_8, nor3_1, mux2i_1 and ebufn_2 alone cannot be
       mapped by ABC, and the timed paths need cells that CI never builds.
     - high
     - inv_1 and nand2_1 join the sample. CI's timed paths use sample cells
       only.
     - Not built yet (step 2, mapping). Stands as ``udwaveline:todo:mapping``.
   * - 7
     - The CI budget left out model loading (7 to 9 s a process) and long
       settling, and a fixed 1 ps step made one slew row take 435 s.
     - high
     - ngspice's own step control with one process per cell, corner and arc
       looping over its points. A coarse run finds each point's settling time
       and output edge, and a second run caps the step at a twentieth of that
       edge. Refinement probes run along the kit grid's lines. The step control is compared once per cell
       with reltol 1e-4.
     - The timed sample run in udwaveline driver characterisation, section 9,
       and the step-control check printed by every characterisation.
   * - 8
     - Accuracy rows parked on the pending list before their parts exist would
       let sign-off pass while CI must fail.
     - medium
     - Rows and benches arrive with their parts. Until then a part stands as
       ``udwaveline:todo:PART``, and the pending check fails on any row that
       names an accuracy check.
     - tests/test_pending.py (one accuracy row fails, one todo row passes).
   * - 9
     - CPL is far off on lossy sky130 pairs (172 against 204 ps, a -364 mV
       victim against -10.8 mV on a low-loss case), so it cannot be the
       coupled-line reference.
     - high
     - The reference is two LTRA lines, one per mode, combined directly or
       joined by a fixed modal network. CPL runs beside it and its difference
       is reported, not gated.
     - tests/test_coupled_ref.py (the direct combination against the network
       deck on paper_coupled, both against one LTRA line on an uncoupled pair)
       and the CPL cross-check printed by the coupled bench on every coupled
       case (udwaveline travelling-wave line model, section 15.8). CPL ran on
       103 of the 108 study pairs and lay within the TWA's bounds of the modal
       reference on 29 of them, while on paper_coupled it is within 0.06 ps
       and 0.99 mV.
   * - 10
     - Refinement that probes interval midpoints would simulate the very
       points that sign-off checks between grid lines.
     - medium
     - Probes sit at one and two thirds of each interval, and a failing
       interval splits in thirds, so no probe is the midpoint of a final
       interval.
     - tests/test_characterize.py (no probe at a final midpoint, split and
       threshold just past the limit on both sides).
   * - 11
     - The wire half defaults to N = 5, while the accuracy rows run at the
       smallest converged N and the convergence row tests only a converged N.
       paper_coupled at the default N misses the 5 mV victim bound by more than
       three times while every row passes.
     - high
     - The default call is to choose N by the convergence rule, the accuracy
       rows are to run through that same call, and the convergence row is to
       measure N = 5 itself against N = 160, so that a default N = 5 that is
       not converged is a listed miss.
     - Single lines: ``udwaveline line-bench`` and the sign-off rows run the
       default call, which chooses N by the rule, and every case where N = 5
       is not converged stands on signoff/pending as a ``udwaveline:n_step``
       row. Coupled lines are not built yet (step 4) and stand as
       ``udwaveline:todo:n_step_default_coupled``.
   * - 12
     - An ECSM-driven aggressor (buf_8, about 1 kohm while switching) beside a
       weaker holding victim (inv_1, about 1.6 kohm) gives a fitted open-circuit
       source that overshoots to about 2.9 V. Slicing it into equal voltage
       slices from 0 to 1.8 V loses the overshoot and makes the 50% delay about
       60% late.
     - high
     - The fitted source is to be decomposed into signed steps over each
       monotonic stretch, overshoot included, and a transistor-level case with
       buf_8 driving and a weak cell holding the victim is to join the cases.
     - Not built yet (step 6). Stands as
       ``udwaveline:todo:overshooting_source``.
   * - 13
     - The TWA would be gated on the same study-set points that choose its
       anchor times, and the study set's sources stop at 200 ohm, while a quiet
       victim held by a weak cell sees more than 1 kohm. inv_1 held low
       measured a 1.82 kohm chord at 27 C, and nor3_1 held high about 13 kohm
       at 27 and 150 C as a 100 mV chord on the kit netlist.
     - high
     - A held-out set of line cases is to be written and committed before any
       TWA figure on it exists. Its lengths, per-cm resistances, sources and
       loads all differ from those of the study set, and its sources reach the
       largest holding resistance of the eight cells. Its gate is the share of
       cases within bound, at least 90%, with the worst error printed beside it
       and every miss listed (udwaveline architecture, section 6.3).
     - Single lines: tests/cases/lines_heldout_single.toml (commit 56adbdd,
       before any TWA figure) and the sign-off row twa_heldout_single_share,
       first scored at 36 of 36 within the bound (udwaveline travelling-wave
       line model, section 12). The coupled file is committed (3f0f481) and
       its scoring stands as ``udwaveline:todo:twa_holdout_set_coupled``.
   * - 14
     - A timed path run with both the SDF and the SPEF loaded takes its delays
       from the SDF, so a wrong SPEF is never seen.
     - medium
     - Each path is to be timed twice, once with the Liberty and SPEF alone and
       once with the Liberty and SDF alone, and each timing is held to 10% of
       the transistor-level run (udwaveline architecture, section 7.2).
     - Not built yet (step 7). Stands as ``udwaveline:todo:timed_paths``.
   * - 15
     - The reduced model file alone does not bring the second step's sample
       within the CI budget. Simulation took 12.6 of the first step's 16.6 CPU
       min for four arc units, so twenty units a corner need about 66 CPU min,
       which is 33 min on two cores at perfect scaling and 46 min at the first
       step's 72%. One corner then leaves CI at 58 to 71 min, and two corners
       cannot fit.
     - high
     - The CI sample rebuilds on the committed final grids of ``make library``
       and skips the probe rounds, which were 1,680 of the 2,712 points, except
       on buf_8 A to X, whose refinement runs whole (udwaveline architecture,
       section 8). Each added point is replayed with the step cap that it had
       in the refinement. Taking the cap from the kit grid points around it
       instead was measured and dropped, because it moved the 2% ECSM
       crossing by up to 1.33 of the [[rebuilt]] tolerance.
     - The timed projection of the second step's sample in udwaveline driver
       characterisation, section 9.
   * - 16
     - Twenty held-out cases, two of them with 400 ohm sources and 35% fast
       (the plan's own probe gave 33 to 58% fast at 200 ohm). The share is
       90%, so the row passes.
     - high
     - In part. The model's range is to be stated from the study set and
       committed before the held-out set is first scored, and is not moved
       afterwards. The worst error inside the range is printed beside the
       share, every miss is listed by name with its error, and each named case
       keeps a row of its own at the full bound. No 100% bar is set, because
       no bar on cases written by the project is set at 100%.
     - Single lines: the range was stated in commit ca32704 before the first
       scoring, and the bench prints the cases outside it and the worst share
       inside it (udwaveline travelling-wave line model, sections 9 and 12).
       Coupled lines stand as ``udwaveline:todo:twa_holdout_set_coupled``.
   * - 17
     - LTRA stops with "Timestep too small" at 2 ln(DBL_MAX) L / R, about
       1420 L / R, whatever the source, load or length. The paper's L and C at
       1000 ohm/cm, 2 cm, behind 2 kohm into 1 pF with a 50 ps rise stop at
       6.30 ns with the far end at 0.741 V, before the 50% point (7.88 ns on a
       1000-section ladder). nor3_1 held high gives held-out sources of about
       13 kohm and RC delays of tens of ns, and met4 at minimum width stops at
       7.25 ns at 27 C and 5.19 ns at 150 C.
     - high
     - The limit is to be computed for each mode of each case when the case is
       written, and every reference stops before it. Beyond it the reference
       is LTRA in RC mode (L = 0), which gave 7.877 ns on the case above. The
       choice follows from the limit alone, and a reference that stops early
       fails with the case's name and never counts as a TWA miss (udwaveline
       architecture, section 5.6).
     - tests/test_ltra.py: the case above fails in RLC mode with its name and
       crosses 50% at 7.877 ns in the RC mode that the rule picks, and a 1 cm
       version inside the limit agrees both ways (692.55 against 692.52 ps).
       The mode rule is tested just inside and just past its margin. On the
       sky130 lines, whose loop R of 126 to 2444 ohm/cm is up to 4700 times the
       paper's R11, the rule picks RC mode for the odd mode of 26 to 41 of each
       corner's 240 pairs (met4, odd-mode limit 1.17 ns at 150 C to 2.16 ns at
       -40 C), for both modes of 1, 8 and 12 pairs at 27, 125 and 150 C, and
       for 1, 4 and 4 single lines there. Every one of those references ran to
       its window in the sky130 study runs of ``make lines`` (udwaveline
       travelling-wave line model, section 16), and the sky130 benches of both
       configurations run the CI sample's share of them at each corner.
   * - 18
     - 2 mm of met5 behind a 1 kohm driver into 2.5 fF adds 3.7 ps from near to
       far end against 181 ps for the stage. Doubling, zeroing or swapping the
       SDF interconnect entry moves a path of three or four stages by under
       1%, and doubling the SPEF resistance adds about 5 ps, so both timings
       pass at 10%.
     - medium
     - One SDF interconnect entry and one cell entry are to be compared with
       the pin crossings of the ngspice deck on a resistive route where the
       wire is a large part of the stage delay. One SPEF net's total R and C
       are held to a hand calculation, and the SDF delay of that net to
       OpenSTA's delay from the SPEF.
     - Not built yet (step 7). Stands as ``udwaveline:todo:timed_paths``.
   * - 19
     - mux2i_1 S to Y at 27 C: the default group took the slowest side state
       point by point, and the two states, whose delays cross, are up to
       23 ps apart at the 2% ECSM crossing and 6% apart in slew, so the
       default group missed by 4.9 times the bound after three rounds (about
       60 times at 150 C). A first fix held one state only where no other was
       slower by more than half the bound, which never held on this arc.
     - high
     - The default group of an arc whose states have when groups holds, for
       each output edge, the state that is slowest at the most grid points.
       signoff does not hold such a default group to the slowest state, only
       to the range of the states, and the when groups carry every state.
     - tests/test_characterize.py (dominant state in both orders, a state
       slower elsewhere by 2.35 times the bound) and the tt_027C_1v80 build.
   * - 20
     - buf_8 at 5 ns and 0.5 fF: the onset run's step cap (21.6 ps, from its
       stop time) was coarser than the fine run's (4.86 ps), and the 5% ECSM
       crossing came out at -17.15 ps against -15.19 ps from a run at
       reltol 1e-4 with a 0.2 ps cap, so a probe read 1.08 of the bound where
       the reference gives 0.43 and buf_8's slew axis grew from 17 to 23
       points.
     - high
     - The onset run's cap is never coarser than the fine run's. Adding the
       grid's slowest-slew, lightest-load point with its ECSM times to the
       step-control check was proposed and is not done yet.
     - The tt_027C_1v80 build (buf_8's final grid). No unit test.
   * - 21
     - OpenSTA printed "Warning 1210 ... missing rise_transition /
       fall_transition" on every Liberty with ebufn_2, at its
       three_state_disable groups, which held delays only, and signoff's
       liberty check fails on any warning.
     - high
     - Disable groups carry transition tables, the 20% to 80% time of the
       output's move from its driven level to the far rail through the
       10 kohm resistor.
     - tests/test_disable.py (the time constant times ln 4 on an ideal
       three-state cell) and signoff's liberty check in both configurations.
   * - 22
     - Leaving out mux2i_1 A0 to Y's default group and one when group while
       writing the other gave OpenSTA a delay 7.3% short with no warning,
       and no path at all under the missing group's case analysis.
     - medium
     - An arc is written with every timing group or left out whole, and its
       left-out entry names the worst group.
     - tests/test_characterize.py (a when group and the default group past
       the bound, and one group figure short).
   * - 23
     - A committed grid file with one group figure for a21oi_2 B1 to Y, which
       has four timing groups, was read without complaint, and three when
       groups were neither written nor listed.
     - medium
     - The count of group figures must equal the arc's timing groups, and
       the grid file's version is raised to 2.
     - tests/test_characterize.py (one figure for four groups).
   * - 24
     - ECSM playback compared a default group with the slowest state at each
       unseen point, which is not the state that the default group holds
       (a21oi_2 B1 to Y: 171 ps apart at the 98% crossing).
     - low
     - A default group beside when groups must hold exactly the tables of
       one of them for each edge, and is played back under those groups.
     - tests/test_playback.py.
   * - 25
     - The result cache key left out the step-cap hint, so a warm cache could
       give make library figures that a fresh replay would not reproduce.
     - low
     - The key holds the hint, or the word coarse.
     - tests/test_characterize.py (three keys for no hint and two hints).

   * - 26
     - The committed table of per-cell kit medians can go stale after a
       method change, and nothing ties it to the code that made it. The
       enable history moved 73 of ebufn_2's 196 enable entries at 27 C by
       more than 2%, and the medians first quoted for the change predated it.
     - medium
     - make library rewrites the table, the grids and the committed sample
       Liberty together, and names its commit (with a dirty mark) in the
       table. A miss row on signoff/pending must state the error of the item
       that it covers. No fingerprint of the method is stored. A method change
       that moves the written tables fails signoff's [[rebuilt]] entries in CI
       (buf_8 at 27 C, buf_8 and ebufn_2 at 150 C) until make library has
       been run again.
     - tests/test_pending.py (a row stating 13.5% for a 12.104% item fails).
   * - 27
     - make check could not run on the working tree under review: the median
       table, the 150 C sample Liberty and the pending rows for the left-out
       cells were missing, and three todo rows named parts that it builds.
     - medium
     - Everything lands in one commit with the outputs of one make library
       run.
     - The CI run on a clean clone named in the characterisation datasheet.
   * - 28
     - With the per-cell rule the CI sample at 27 C keeps buf_8 alone, so the
       reference corner exercises only a positive-unate arc in CI, mapping
       there is a listed miss, and the rule drops nor3_1, which together with
       buf_8 gave a passing median of 9.46%. A corner that keeps no cell would
       have run on with nothing for the reference check.
     - medium
     - The rule stays per cell, because a cell whose own median misses is a
       cell whose model misses. The narrowing is written down in the
       datasheet and on signoff/pending, the other arc kinds, mapping and the
       three-state checks run at 150 C, and a corner that would keep no cell
       stops the build.
     - tests/test_liberty.py (a cell at 10.0004% left out, a corner keeping no
       cell stops).
   * - 29
     - The history costs 2.2 times the old enable run per point at 27 C and
       3.8 times at 150 C, and the two-corner sample projects to about
       26 minutes of characterisation on two cores against the 15 minutes
       budgeted.
     - medium
     - None to the method. The sample keeps two corners, because one corner
       would drop the kit median from CI or leave it with buf_8 alone, and
       buf_8 is refined whole at tt_027C_1v80 only. The timed CI run took
       22 minutes 14 seconds for the sample step, 7 minutes over its budget,
       and 28 minutes 37 seconds in all, within the 40 minutes of the four
       step budgets and the 60-minute limit. A restart of the history from
       saved node voltages was not built.
     - The timed CI run in udwaveline driver characterisation, section 10.
   * - 30
     - An arc left out at a corner or for a cell that CI does not build would
       need a pending row that the CI's own list contradicts, and make
       library ran no check of the pending list.
     - medium
     - Every build lists the left-out arcs that the committed grids record,
       for every cell and corner, beside its own, and make library checks the
       pending list.
     - tests/test_grids.py (a committed left-out arc listed from its worst
       group, a built arc not listed twice, garbled records).
   * - 31
     - A cell median of 10.0004% was written as 10.000 and kept.
     - low
     - The table holds six decimals and the decision reads them.
     - tests/test_liberty.py.
   * - 32
     - A mapping miss row excused a Liberty that lacked a buffer although only
       inv_1 and nand2_1 were left out, a row naming a library that was not
       mapped was never checked, and a run in which nothing mapped passed.
     - low
     - A listed miss needs every missing cell left out at that Liberty's
       corner by build/left_out.json, a row must name a library that was
       given, and at least one Liberty must map.
     - tests/test_mapping.py.
   * - 33
     - Pending rows named ``*:liberty:...`` also applied to the C-only study's
       configuration, whose Liberty keeps every cell, so the study always
       failed on rows with nothing under them.
     - low
     - The rows are named for the sample and library configurations.
     - make study.
   * - 34
     - The enable arc's 2% ECSM crossing depends on how long Z floats after
       the pull is released: charge sharing moves Z by 10 to 25 mV over 2 ns,
       and the 2% crossing at 1.217 ns and 3.25 fF moved from 116.5 ps to
       107.2 ps between a 50 ps and a signoff-like 1 ns float. Delay and slew
       moved by at most 0.13%.
     - low
     - None to the deck. The float time of 50 ps is stated in the datasheet as
       a condition of the enable tables, and the playback uses the same
       history.
     - None.
   * - 35
     - No test covered what the Liberty writer leaves out, the left-out list
       it writes or the committed sample it filters.
     - low
     - Added.
     - tests/test_liberty.py.

   * - 36
     - A source near 3 Z0 with a light load puts the line's first plateau near
       50% of the swing: 1.7 cm, paper R, 187 ohm, 10 fF gives 164.69 ps
       against 305.78 ps from LTRA (46% fast), and 1.7 cm, 30 ohm/cm, 180 ohm
       gives 17% slow. 44 of 440 probe lines missed, 25 of the 40 at 180 ohm.
       The model's range, stated before the held-out scoring, says that the
       study set shows no such region.
     - high
     - None to the model in this step. The range is not moved after the
       held-out scoring. The failing cases are kept as listed misses, and the
       datasheet states the region.
     - tests/cases/lines_probe_single.toml (probe_plateau_1 to 4), run by make
       check, and their rows in signoff/pending.
   * - 37
     - A source below Z0 with a load of 0.2 l C or more is 5 to 10% slow
       (1.7 cm, paper R, 10 ohm, 1.947 pF: 179.10 against 164.01 ps). 85 of 180
       probe lines missed, and seven of the study set's eight misses lie here.
       A random draw of 200 lines over the held-out set's ranges put 96% within
       the bound, so the 0.9 gate passes while this region and that of
       finding 36 miss.
     - high
     - None to the model in this step, as for finding 36. No 100% bar is set
       on cases written here.
     - probe_heavy_1 in the probe file and its row in signoff/pending.
   * - 38
     - A ramp much longer than the time of flight: 0.5 cm, paper R, 25 ohm,
       10 fF under a 3 ns ramp gives 6.64 ps against 14.64 ps (the Elmore
       delay), and a 300 ps ramp behind 15 ohm gives -0.78 against 12.62 ps,
       because the step response's area is not the first moment of H.
     - high
     - In part. Behind a source below Z0 the plateaus now take the lattice's
       level for the share that the wavefront still carries, which gives the
       staircase its first moment (probe_slow_1: 12.77 ps, within the 2 ps
       floor). probe_slow_2 still misses (10.51 against 12.62 ps). The
       ECSM-driven lines of step 6 have slews far above their flight times,
       so that step must hold the first moment on its own cases. The held-out
       set's second scoring with this anchor put heldout_single_25 outside
       the bound (+11.11%).
     - probe_slow_1 and 2 in the probe file, their rows and that of
       heldout_single_25 in signoff/pending.
   * - 39
     - The N = 160 reference is itself not converged for a slow ramp on a
       short line: 0.1 cm, 100 ohm, 10 fF, 3 ns ramp gives 16.58 ps at N = 160
       and 12.21 ps at N = 320, against 12.45 ps from LTRA.
     - medium
     - The reference N doubles from 160 while tr / N is longer than half the
       time of flight, up to 2560, past which the line is refused with its
       name. The case now gives 12.25 ps at N = 1280.
     - tests/test_twa.py (reference N) and probe_slow_3.
   * - 40
     - A matched lossless line took its one pole without the time of flight:
       1.7 cm, R = 0, Rs = Z0, 1 pF gave 150.82 ps against 166.02 ps.
     - medium
     - The pole's response is delayed by the time of flight. The case gives
       169.47 ps.
     - tests/test_twa.py (matched line at 1 pF against LTRA) and
       probe_matched.
   * - 41
     - The selection rule switches between two real roots with a fitted pole
       and a real root with a pair between 62.150 and 62.155 ohm (1.7 cm,
       paper R, 1 pF), which moves the delay from 160.31 to 170.64 ps, 1.24 of
       the bound, while LTRA stays at 166.43 ps.
     - medium
     - None. Both sides lie within the bound.
     - probe_switch_1 and 2 in the probe file.
   * - 42
     - LTRA has no count limit and steps at most one time of flight: 0.01 cm
       behind 14 kohm into 10 pF (a 561 ns window) gave no result in 300 s.
     - medium
     - A reference whose window over the smaller of TMAX and the flight time
       exceeds 40,000 points is refused with the case's name before it runs.
     - tests/test_ltra.py (short line under a long window).
   * - 43
     - A line with G above 0 got a delay, although V3 settles at 0.41 and the
       lattice ignores G.
     - low
     - The model refuses G other than 0 with the case's name.
     - tests/test_twa.py (shunt conductance).
   * - 44
     - A case outside the range would have been written as a miss with a NaN
       error, which the pending rules refuse, and counted among the misses.
     - low
     - Cases outside the range are counted apart and written without an
       error.
     - tests/test_twa.py (case outside the range).
   * - 45
     - The datasheet split the study set's cases within the bound as 33, 33
       and 35 by resistance, which adds up to 101 of a stated 100.
     - low
     - Corrected to 33, 32 and 35.
     - None.
   * - 46
     - Cells left out at 27 C were still named by parts that read the Liberty
       there: met5_pair's receiver was a nor3_1 input, a buf_8 into nor3_1
       path read against the 27 C sample made OpenSTA create a black box, the
       cell-driven study named clkbuf_4, which no CI Liberty holds, and the
       disable entry stood at 27 C, where ebufn_2 is not written.
     - high
     - met5_pair's receivers are buf_8 inputs at every corner, timed paths
       run only through the cells written at each corner, the CI sample of
       the cell-driven study is driven by buf_8 alone, the off-capacitance
       check reads no Liberty and runs at every corner, and the disable entry
       holds where ebufn_2 is written.
     - The off-capacitance and disable rows of signoff/sample.toml and
       signoff/library.toml (the disable row names the corner where ebufn_2
       is left out). The rest is built by the sixth step (met5_pair) and the
       seventh (timed paths), and stands as ``udwaveline:todo:ecsm_driven_source``
       and ``udwaveline:todo:timed_paths``.
   * - 47
     - On edges as slow as the ECSM source, N = 160 is no converged
       reference: a 2 mm met5 pair behind 200 ohm under a 700 ps ramp moves
       by 0.80 ps and 1.1 mV from N = 160 to N = 320, above a fifth of the
       bound, while the rule then in force kept N = 160.
     - high
     - The reference N is accepted only when doubling it moves every figure
       by at most a fifth of the bound, and otherwise doubles up to 2560,
       where an unconverged case is listed by name.
     - tests/test_twa.py (a reference that settles at 160, one that needs 320,
       and one still unsettled at 2560, which the bench writes as an
       ``n_reference`` miss) and the second scoring of the study, held-out and
       probe sets (udwaveline travelling-wave line model, sections 5 and 10).
       The slow edges of the ECSM source join the N-step study in the sixth
       step and stand as ``udwaveline:todo:ecsm_driven_source``.
   * - 48
     - The pole search was already one array over its starts, and its cost
       lay elsewhere: on study_single_038 15 of 48 starts never settled and
       held the loop to its 80-iteration cap, and the fixed 1,000-point scan
       and 4,096-point contour took a median 5.4 ms. One LTRA run over the CI
       sample took a median 223 ms, not the 60 to 80 ms assumed.
     - medium
     - The search retires a start whose step stops shrinking or that leaves
       the search radius, stops once its roots are confirmed, and sizes its
       scan and contour by the line. The ramp's steps are summed in closed
       form. The roots and dominant poles are unchanged on every study,
       held-out and probe case.
     - ``udwaveline line-speed`` over the CI sample of the study set, printed
       by make check (udwaveline travelling-wave line model, section 14).
   * - 49
     - A uniform grid stepped over the first 50% crossing: probe_slow_2 at
       N = 160 is above 50% for 0.060 ps near 160.50 ps, and the delay was
       10.506 ps on 4,000 intervals and 12.306 ps on 4,001.
     - medium
     - The delay is the earliest 50% crossing, bracketed at every window edge
       of every shifted step and closed by a root-finder to 0.01 ps.
     - tests/test_twa.py (probe_slow_2 at N = 160, a synthetic response with a
       0.05 ps excursion, the root-finder's tolerance),
       tests/test_twa_before.py (every delay of the before table to 0.01 ps,
       with its one recorded exception) and ``udwaveline line-study --dense``
       on the study, held-out and probe files (udwaveline travelling-wave line
       model, section 14.3).
   * - 50
     - A fitted source behind a weak holder overshoots (the buf_8 ECSM at
       0.05 ns and 0.26 pF gives 11.97 V behind nor3_1's 13.92 kohm), and the
       plan still sliced it as a monotonic rise, which waveform_steps refuses.
     - medium
     - A waveform that overshoots or turns back is decomposed into signed
       steps at each crossing of a slice midpoint.
     - Built by the sixth step (the ECSM-driven source), and stands as
       ``udwaveline:todo:overshooting_source``.
   * - 51
     - A weak source on a line of very low loss (0.2 cm, paper R, 12 kohm,
       1 pF) left the default call running for over 200 s, because the
       all-pass lattice built one arrival per round trip over a window of
       about 2,070 round trips, each costing a recurrence as long as its index.
       Three more such lines took 38 s to 149 s.
     - high
     - The all-pass share falls from 1 at 40 round trips in the window to 0 at
       80, so such a line takes the charging edge (0801990). The study set and
       both supplements keep every figure's within count.
     - tests/test_twa_allpass.py (the share just past each end, the line
       above taking the charging edge) and review_form_slow_* in make check,
       all within their bound.
   * - 52
     - Sources of 185 to 187 ohm on the paper's 1.7 cm line put the first
       wavefront just under 50% of the swing. LTRA crosses on the slow climb
       behind it, while the all-pass lattice carries no climb and waits for
       the second arrival: 185.98 ps against 351.70 ps at 185.5 ohm (share
       17.82), and 192.67 ps against 340.36 ps on the paper pair at 186 ohm.
     - high
     - None yet. The lattice needs the loss's climb behind each wavefront,
       which is not built. The charging edge alone gives a share of -1.0 there.
     - review_form_knife_* and review_form_pair_knife_* in make check, each a
       listed miss on signoff/pending.
   * - 53
     - Pairs whose modes differ in A (R12 raised to 2.5 ohm/cm against R11 of
       3 ohm/cm, 25 ohm, 100 fF) miss the victim's positive peak by up to 5.73
       shares of its bound. The form of 4.2 misses there as well.
     - high for such pairs, medium for the paper's ratio of R12 to R11
     - None. A case file takes R12 from the paper, so these pairs cannot be
       written as cases, and no study pair has modes of different A.
     - Listed in the header of tests/cases/lines_review_form_coupled.toml.
   * - 54
     - Sources of 650 to 1,300 ohm into 1 pF put the lattice level between
       0.85 and 0.95, where the level share blends a late lattice with the
       charging edge (1930.77 ps against 2088.41 ps at a level of 0.90).
     - medium
     - None yet. Raising the ends of the level share was not tried on the
       study set.
     - review_form_level_* and review_form_pair_level_650, listed misses.
   * - 55
     - A 10 ohm source into 10 pF with A of 0.90 to 0.95 comes early by up to
       1.92 shares, and the pair at 3 ohm/cm overshoots its victim peak by 2.84
       shares.
     - medium
     - None yet. The charging edge is early on these loads.
     - review_form_heavy_* and review_form_pair_heavy_r3, listed misses.
   * - 56
     - The far end never reaches 1 where the all-pass share is above 0,
       because the lattice settles at (1 - Gs) A / (1 - Gs A^2): 0.9538
       against 0.9919 from LTRA at a level of 0.96.
     - medium
     - None yet. Delays and peaks are within their bounds on those lines, but
       a slew or waveform passed on is short by up to about 5.6%.
     - The review's probes, not a case file.
   * - 57
     - A 0.1 cm line under a 500 ps ramp converges only at the reference N of
       320, which the default call then returns (2.3 s).
     - low
     - None. The delay is within its bound.
     - The review's probes, not a case file.
   * - 58
     - Every horizontal met5 route runs over the met1 rails of the cell rows,
       about 4.4 um below it and parallel to it, but the table closed the
       loop through one strap each side 76.59 um away. At 7 GHz the rails
       carry most of the return, so met5 L11 fell from 1.366 to 0.705 pH/um
       and the even mode of a met5 pair at minimum width from 2.412 to 1.091
       pH/um, which set the high even-mode Z0 (137 to 197 ohm) behind the
       first scoring of the sky130 pairs.
     - high
     - Fixed in ab12ceb. The loop is a 2-D PEEC of long bars at 7 GHz with
       the met1 rails between the straps as returns on met5 (udwaveline
       travelling-wave line model, section 16.2). Vertical met4 routes cross
       the rails and take none.
     - tests/test_sky130_lines.py: the met5 network against ngspice coupled
       inductors (0.70742 pH/um), the rails shifted by half a rail pitch
       (under 0.09%), and the table regenerated against the committed file.
   * - 59
     - Each strap position of the grid is a VPWR and VGND pair, 1.6 um wide
       and 1.7 um apart, but the table drew one strap. L11 was 5.7% to 6.7%
       high, and the LTRA delay of sky130_single_027C_223 fell 1.8 ps with the
       pairs drawn.
     - medium
     - Fixed in ab12ceb. The strap spacing is read from the kit's OpenLane
       set-up and both straps of each pair are drawn.
     - tests/test_sky130_lines.py: a missing or garbled strap spacing stops
       the table, and the generated table is compared with the committed one.
   * - 60
     - The loop's L ran through the straps but R left their resistance out,
       9% on met4 at minimum width to 156% on met5 at three times minimum.
       The even mode of sky130_coupled_027C_223 had A = 0.900 against 0.649
       with the return's R, and the LTRA delay of sky130_single_027C_097 moved
       from 327.12 to 388.46 ps.
     - medium
     - Fixed in ab12ceb. The PEEC takes every bar's resistance from the
       kit's model of its layer at the corner's temperature, and the table
       gives R11 and R12 of a pair from its even and odd drives.
     - tests/test_sky130_lines.py: the DC limit by hand (r11 0.0204046 and
       r12 0.0023840 ohm/um on met5 at minimum width) and the even and odd
       split against direct drives.
   * - 61
     - The inductance commands took a case name twice from two files, ran it
       twice and counted it twice in its group.
     - low
     - Fixed. A name found in two files stops the load with both files named.
     - tests/cases/review17_inductance_same_name.toml and its test in
       tests/test_inductance.py.
   * - 62
     - A pending row counts as stating a miss's error when any number in its
       reason matches to the digits written, so a row reading "outside the
       bound of 5% or 2 ps" passes for a miss of 5.12% (2.67 ps).
     - low
     - Open. The rule of matching to the digits written is kept, because the
       rows of the left-out cells and arcs use it, and every line row is
       written by command with the error to two decimals.
     - The review's probe, not a test.
   * - 63
     - The datasheet gave the long-bar figure as 2.0% to 3.2% above a 0.5 mm
       bar where the generator printed -1.95% to -3.23%, and named Grover's
       formula for the self inductance where the code takes the filament
       formula at the exact geometric mean distance for both terms.
     - low
     - Fixed in the rewrite of section 16.2 for finding 58.
     - Section 16.2 of the udwaveline travelling-wave line model.
   * - 64
     - The modal LTRA reference of a short pair is not converged at its TMAX of
       1 ps. On sky130_coupled_027C_061 (0.5 mm of met4 at three times
       minimum width, 50 ohm, 1 pF, modal flights of 7.1 and 4.0 ps) the
       far-end victim's positive peak is +2.44 mV at 1 ps, +6.28 mV at 0.2 ps
       and +6.97 mV at 0.05 ps, and on sky130_coupled_027C_091 (2 mm) +127.38,
       +129.99 and +130.56 mV. The aggressor delays move by under 0.1 ps. None
       of the five pairs of the CI sample at tt_027C_1v80 that miss changes
       its verdict at 0.05 ps.
     - medium
     - Open. The reference's step is to follow the modal flight and be
       settled by halving, as N is, before a pair's figures count.
     - A probe of this step with a script outside the project, on the line
       table of 92b112b, not a test.
   * - 65
     - The fix of findings 58 to 60 (ab12ceb) left doc/twa.rst section 16.2
       and the study figures on the first table, so the datasheet gave met5
       at minimum width L11 = 1.366 pH/um against the table's 0.7074.
     - high
     - Fixed in a2249c0 and c9e2f77. Section 16.2, the study figures of
       16.4 and 16.5 and the inductance rule's datasheet are from runs on the
       corrected table.
     - Runs S3 to S6 of the udwaveline travelling-wave line model, section
       16.6.
   * - 66
     - The table gives R and L at one frequency, but met5's return is mostly
       the resistive met1 rails, so its loop R at DC is 24.7% (minimum width)
       and 44.9% (three times minimum) below the 7 GHz figure and its L at
       1 GHz 29.3% and 37.1% above it. Against the bar network's impedance at
       every frequency, the table's fixed R and L put the 50% delay of 10 mm of
       met5 at three times minimum width behind 25 ohm into 1 pF at 239.35 ps
       against 190.90 ps (+25.4%). met4 moves by under 0.1% from DC to 20 GHz.
     - high
     - Open. The TWA takes one R, L and C per unit length, as the first
       reference paper takes its parameters at one frequency. The frequency
       dependence is stated in section 16.2 and belongs to the
       frequency-dependent line parameters of the later release, which stand
       on signoff/pending.
     - The review's probe (a frequency-domain solve checked against LTRA to
       0.003 ps on one line), not a test.
   * - 67
     - Only the nearest strap pair on each side is drawn, though the grid
       repeats every 153.6 um and every pair is tied at both ends. With two
       pairs each side met4 at minimum width has L = 1.3719 pH/um against the
       table's 1.4766 (-7.1%), and with 16 pairs 1.3340 (-9.7%), where the
       nearest four straps carry 53% of the return. On met5 four pairs and the
       rails beyond them move L by +1.7%.
     - medium
     - Open. The sum over pairs is to run until a further pair moves no
       figure by more than a set share, limited by a count.
     - The review's probe, not a test.
   * - 68
     - The frequency was stated as the knee 0.35 / tr of the 50 ps ramp, but
       the ramp runs 0 to 100% in 50 ps, so its 10 to 90% time of 40 ps would
       give 8.75 GHz, which moves met5's L by -3.7% to -4.6%.
     - low
     - Fixed in wording. The table's header, the generator and section 16.2
       state that tr is taken as the 0 to 100% time, and the value stays at
       7 GHz.
     - lib/sky130_lines.csv's header, compared with the generator's output by
       tests/test_sky130_lines.py.
   * - 69
     - The documents said the disable group holds delays only, omitted
       OpenSTA's second count of Z's capacitance, and read the pair shares as
       every pair's.
     - medium
     - The documents state all three; the miss stays in the timed-paths
       row.
     - No test.

3. Checked and not faults
=========================

The reviewers also worked cases that held: a 0.2 ps step changes delays by
under 0.02 ps, buf_8's last slew interval converges in three refinement rounds,
an ``ecsm_waveform_set`` inside a transition group reads in OpenSTA with no
warning, and Magic's extraction of buf_8 keeps all six ports. In the review of
the first landing the reduced model file held. The extracted cells use only
nfet_01v8, pfet_01v8_hvt and capacitors, and inv_1's delay at 150 C was
61.548 ps under both model files. In the review of the second step's
completion the enable history held: the pull leaves Z within 0.1% of its rail
at release at 27 and 150 C for both levels of A, the drift after release is
the same at both temperatures (charge sharing, not leakage), the cache keys
hold the history, and the history follows the first of the ways to the
starting state that signoff's arcs check tries. In the review of the third
step the LTRA limit (21.00 ns on 5 cm at 300 ohm/cm), the RC and RLC
references across the limit margin (within 1.4 ps), the TMAX choice, the pole
search on 3,000 random lines, the first-crossing grid and the datasheet's
figures held.
