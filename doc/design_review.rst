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
and a page of measured facts. Each finding below is a failing case that they
worked through. A second reading of the plan against the specification added
findings 11 and 12, which were taken from the plan and the specification
without simulation. The table gives each finding's severity, the fix now in the
design (or the reason for none) and the test or run that covers it. Findings
whose part is built by a later step of the order of work stand on
signoff/pending as ``udwaveline:todo`` rows until that step lands.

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
     - Not built yet (step 4, coupled lines). Stands as
       ``udwaveline:todo:n_step_study`` and ``udwaveline:todo:coupled_lines``.
   * - 2
     - met5_pair with the quiet victim terminated in the aggressor's switching
       resistance (about 1 kohm) instead of the holding resistance (about
       200 ohm): the far-end peak is overstated about 3.7 times.
     - high
     - Both lines get the measured holding resistance, and the aggressor is a
       Thevenin source behind it fitted to the ECSM waveform. The exact
       two-by-two terminal solution stays as the named fallback.
     - Not built yet (step 5). Stands as ``udwaveline:todo:ecsm_driven_source``.
   * - 3
     - paper_single at 50 ohm has no real root near the origin, so taking the
       three nearest roots splits a conjugate pair and V3(t) turns complex.
     - high
     - Poles are exact roots found by Newton iteration from complex starts and
       chosen as a conjugate-closed set, with a fitted real pole where only
       pairs exist. The Padé approximant is not used.
     - Not built yet (step 3). Stands as ``udwaveline:todo:twa_single_line``.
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
     - The timed sample run in udwaveline driver characterisation, section 8,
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
     - Not built yet (step 4). Stands as ``udwaveline:todo:coupled_lines``.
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
     - Not built yet (steps 3 and 4). Stands as
       ``udwaveline:todo:n_step_default``.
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
     - Not built yet (step 5). Stands as
       ``udwaveline:todo:overshooting_source``.

3. Checked and not faults
=========================

The reviewers also worked cases that held: a 0.2 ps step changes delays by
under 0.02 ps, buf_8's last slew interval converges in three refinement rounds,
an ``ecsm_waveform_set`` inside a transition group reads in OpenSTA with no
warning, and Magic's extraction of buf_8 keeps all six ports.
