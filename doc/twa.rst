.. ----------------------------------------------------------------------------
.. twa.rst  travelling-wave waveform approximation datasheet
.. ----------------------------------------------------------------------------

==============================================
udwaveline travelling-wave line model
==============================================

1. Design
=========

A line is given by its per-cm R, L and C, its length l, a source resistance
Rs driven by a 0 to 1 V ramp and a far-end load Cl. The model gives the far
end's waveform and its 50% delay from the travelling-wave waveform
approximation (TWA) of Section III of "Efficient and Accurate Signal Transient
and Crosstalk Noise Determination of Frequency-Variant RLC Transmission Lines"
(the first reference paper). The technique itself is the one of "A
Traveling-Wave-Based Waveform Approximation Technique for the Timing
Verification of Single Transmission Lines", whose abstract says that the
steady-state travelling wave is approximated with three poles and the
response is built from the travelling waves of multiple reflections. The
first paper's equations (8) and (9) are garbled in the copy, so the form below
is derived here and chosen against ngspice's LTRA element on the study set.

A ramp of rise time tr is taken as N steps of height 1/N at the midpoints of
N equal slices, each step's response is the TWA step response below, and the
far-end waveform is their sum. The delay is taken to the far end's earliest
50% crossing (section 14), and the default call chooses N by the convergence
rule of section 5. The code is udwaveline/wire/ (lines.py, poles.py, twa.py),
and ``udwaveline line-bench`` runs a case file against LTRA.

The default form is the all-pass edge of 4.8 on the ramped plateau of 4.7,
with the level share of 4.9 (twa.DEFAULT_EDGE and twa.DEFAULT_PLATEAU, commit
159764e). The form of 4.2, with edge "mix" and plateau "relax", was the
default before and is kept as the variant mix/relax. Every figure recorded
before the change belongs to mix/relax, and where a table gives both forms
each row names its form.

2. Line parameters
==================

The paper's lines use the measured column of its Table II, which the case
loader reads from the copy of the paper in tests/fixtures/. A single line
takes R11, L11 and C11 + C12, because C11 is the capacitance to ground and C12
the capacitance between the lines.

The table below gives the values read and the figures derived from them.

=====================  ============  ==========
Quantity               Value         Unit
=====================  ============  ==========
R11                    0.52169       ohm/cm
L11                    4.43834       nH/cm
C11 + C12              1.14512       pF/cm
Z0                     62.26         ohm
time of flight         71.29         ps/cm
LTRA limit at 30       210           ns
LTRA limit at 300      21.0          ns
=====================  ============  ==========

A case file (TOML) lists each case's name, length_cm, r_ohm_per_cm (a number
or "paper" for R11), source_ohm, load_ff and ramp_ps. A missing field or one
that does not parse stops the load with the field's name.

3. Dominant poles
=================

The exact transfer function to the far end is H(s) = 1 / D(s) with

    D(s) = (1 + s Rs Cl) cosh(g l) + (Rs / Z0 + s Cl Z0) sinh(g l),

g = sqrt((R + sL)(G + sC)) and Z0 = sqrt((R + sL) / (G + sC)). D is even in g,
so it is evaluated branch-free as (1 + s Rs Cl) cosh(g l) + l [Rs (G + sC) +
s Cl (R + sL)] sinh(g l) / (g l), with D'(s) in closed form. Its roots are
found by Newton iteration from complex starting points near the lossless
line's poles and from points on the negative real axis, with one more start at
each sign change of D on a scan of the real axis. Each root is confirmed by a
small |D| and kept once, and the number of roots inside a circle just beyond
the last one kept is counted by the argument principle. A search that does not
converge, or whose count disagrees, stops with the case's name.

All starts run as one array. Where the loss estimate passes its cap, as on
the 300 ohm/cm lines, a third row of complex starts sits at -R / 2L, where
such a line's pairs lie. A start is retired once its Newton step has not
reached a new low for 8 steps or once it leaves twice the modulus of the
farthest start, and the search stops as soon as the roots needed are confirmed
and the count on a circle between them and a further root agrees. A count that
disagreed is not taken again until a new root turns up inside its circle. The
scan and the contour are sized by the line. The real part of D turns through at
most l R / (2 Z0) radians of phase below R / L, so the scan takes the larger of
24 points a decade and ln(10) l R / (2 Z0) / (pi / 8), up to 1,000 points. The
trapezoidal rule on the circle errs by about exp(-P g / (2 r)) for P points, a
gap g between the roots either side and a radius r, so P is 20 r / g rounded up
to a power of 2, at least 128. On the 156 study, held-out, probe and paper
cases these changes moved no root by more than 6.5e-14 of its modulus and no
dominant pole or residue by more than 3.5e-12 (687c47a against 13835dd, a
one-off comparison with the product's code), and study_single_038, where 15 of
the 48 starts ran to the 80-step cap, now stops after 5 steps.

The three dominant poles are taken by |s| from the roots, a pair as one step
of two, as the table below gives.

==========================================  ==========================================
Nearest roots                               Dominant poles
==========================================  ==========================================
a real root and a pair, either order        the real root and the pair
three real roots                            the three real roots
a pair, then another pair                   the pair and a fitted real pole
two real roots, then a pair                 the two real roots and a fitted real pole
==========================================  ==========================================

Exact roots take the residue 1 / D'(p). The fitted real pole and its residue
make V3(0) = 0 and match the first moment of H (sum r / p = -1 and sum r / p^2
= D'(0)). The last row is this project's own: the plan's table names a real
root and a pair, three real roots, or pairs only, and a line with two real
roots nearer than its nearest pair fits none of them. On study_single_017
(0.5 cm, 30 ohm/cm, 50 ohm, 1 pF) taking the first real root and the pair
dropped the second real root, gave V3(0) = -9.2 (run A) and a TWA delay of
157.5 ps against 83.1 ps from LTRA (a probe of the first poles.py). With the
fitted pole the delay is 85.26 ps (run D). A matched
lossless line (Rs = Z0) has D = exp(s l sqrt(LC)) (1 + s Z0 Cl), whose one root
is the load's, so its V3 is that single pole delayed by the time of flight.

The three-pole step response is V3(t) = 1 + sum (r / p) exp(p t). Over the
108 study cases the rules were used as follows: a real root and a pair 50, a
pair and a fitted pole 28, two real roots and a fitted pole 13, three real
roots 17 (run D of section 10).

4. Travelling-wave step response
================================

4.1 Times and levels
--------------------

The effective time of flight and the reflection window are

    tf0 = sqrt(l L (l C + Cl)),   delta = tf0 - l sqrt(L C).

The load's charge delays each arrival. For Cl much smaller than l C, delta is
about Z0 Cl / 2, so the window [(2n - 1) tf0 - delta, (2n - 1) tf0 + delta]
starts at the unloaded arrival (2n - 1) l sqrt(LC) and spans about one time
constant Z0 Cl of the load. For Cl much larger than l C, tf0 is 1 / w0 of the
lumped resonance of l L with l C + Cl, and the line behaves as a lumped RLC.

The reflection lattice gives the wavefront that arrives at the open far end
with each arrival n,

    J(n) = (1 - Gs) A (Gs A^2)^(n - 1),   Gs = (Rs - Z0) / (Rs + Z0),   A = exp(-l R / (2 Z0)),

where A is the first-order attenuation of one pass.

4.2 Anchors
-----------

The step response is built from two parts, each zero until the first
window's start. This section gives the form of the variant mix/relax, the
default before the later edges and plateaus (4.7 to 4.9), whose windows,
levels and anchors they keep. The table below gives every anchor time.

======================  =====================  ==============================================
Part                    Time                   Level
======================  =====================  ==============================================
travelling, window n    (2n - 1) tf0 - delta   the level reached so far (0 for n = 1)
travelling, window n    (2n - 1) tf0 + delta   that level plus J(n)
travelling, plateau n   2n tf0                 V3(2n tf0), or P(n) behind a source below Z0
following, window n     (2n - 1) tf0 - delta   V3 there (0 for n = 1)
following, window n     (2n - 1) tf0 + delta   V3 there
following, plateau n    between windows        V3(t)
======================  =====================  ==============================================

Inside each window both parts are linear ramps between their two levels.
Between windows the travelling part is the RC-like relaxation

    v(t) = F - (F - v_end) exp(-(t - t_end) / tau),   tau = (l R)(l C + Cl),

from the window's end, with F chosen so that v passes through the plateau
anchor at 2n tf0. The anchor is V3(2n tf0), except where the poles need a
fitted real pole (a pair and no nearer real root, as behind a source below Z0
on a low-loss line), where it is

    P(n) = A^(2n - 1) L(n) + (1 - A^(2n - 1)) V3(2n tf0),

with L(n) the lattice's level J(1) + ... + J(n). The following part is V3
itself. The step response
is

    v(t) = w travelling(t) + (1 - w) following(t),   w = exp(-Cl / (0.1 l C)),

so a light load gives the travelling waves and a heavy load the three-pole
response, with the same linear window in both.

4.3 Why these anchors
---------------------

The plateau midpoint is where V3 meets the staircase. On study_single_043 (1.7
cm, paper R, 200 ohm, 10 fF, so Gs = 0.52 and the far end climbs in steps)
V3(2n tf0) is 0.477, 0.725 and 0.856 for n = 1, 2 and 3, against 0.474, 0.723
and 0.854 from LTRA (ramp response shifted by tr / 2, a probe with the
product's poles and LTRA deck). Flat plateaus at V3 at the next window's
start, as the first paper's garbled f_n reads, put 19 of the 108 cases within
the bound in run A, against 41 at the midpoint, and a flat plateau at either
time cannot carry the loss (table 4.4).

The window's end takes the lattice's wavefront because V3 at a sharp window's
end is the middle of the step. On a lossy line the far end jumps to about
(1 - Gs) A and then climbs, and the relaxation with tau = (l R)(l C + Cl)
carries that climb to V3 at the midpoint.

Behind a source below Z0 the far end rings, and the fitted pole's V3
overshoots the lattice's plateaus: on probe_slow_1 (0.5 cm, paper R, 25 ohm,
10 fF) V3(2 tf0) is 1.550 against a lattice level of 1.424. The lattice's
staircase has the first moment of H (its area is tf Rs / Z0 on a lossless
line), so a slow ramp, whose delay tends to that moment, needs the lattice's
levels. The share A^(2n - 1) of each plateau that the wavefront still
carries takes the lattice's level, and the loss's share takes V3. This anchor
was chosen on the review's probe cases (section 13), where it moved
probe_slow_1 from 6.64 to 12.77 ps against 14.64 ps from LTRA, with the study
set neutral (run F against run D).

A heavy load does not charge linearly over 2 delta. On study_single_009 (0.5
cm, paper R, 100 ohm, 1 pF, Cl = 1.75 l C) V3 is 0.231, 0.330, 0.435 and
0.499 at 1.0, 1.2, 1.47 and 1.73 tf0 against 0.226, 0.319, 0.419 and 0.487
from LTRA (the same probe), while the blend/relax form of run B jumped to
V3(2 tf0) = 0.540 at the window's end and was 9.5% fast. The weight hands
such lines to V3. Its scale,
0.1 of l C, was chosen on the study set (table 4.5).

4.4 Variants
------------

The forms that were tried and lost are kept in twa.py as variants of the edge
and the plateau, so that ``udwaveline line-study`` reproduces the table below
(run F of section 10, every study case at N = 40; share is the error as a
share of 5% or 2 ps, whichever is larger). Relaxation means the relaxation
through V3(2n tf0) alone, without the anchor P(n).

==================  ===========================================  ======  ============  =====
Variant             Window end, plateau                          Within  Median share  Worst
==================  ===========================================  ======  ============  =====
mix/relax           the form of 4.2                              100     0.130         1.20
mix/relax_v3        the form of 4.2 without P(n) (run D's form)  101     0.145         1.20
blend/relax_v3      w J(n) + (1 - w) V3(end), relaxation          98     0.196         1.78
v3/relax_v3         V3(end), relaxation                           90     0.217         4.04
lattice/relax_v3    J(n), relaxation                              80     0.508         7.95
follow              V3 with chords over the windows               76     0.313         9.47
blend/flat          w J(n) + (1 - w) V3(end), flat at V3(2n tf0)  53     1.048         8.80
v3/flat             V3(end), flat at V3(2n tf0)                   54     0.991         8.80
==================  ===========================================  ======  ============  =====

The variants split by line resistance as the table below shows (within, of
36 cases each).

==================  =========  ==========  ===========
Variant             paper R    30 ohm/cm   300 ohm/cm
==================  =========  ==========  ===========
mix/relax           33         32          35
mix/relax_v3        33         33          35
blend/relax_v3      30         33          35
v3/relax_v3         30         24          36
lattice/relax_v3    23         25          32
follow              17         23          36
blend/flat          30         14           9
v3/flat             30         15           9
==================  =========  ==========  ===========

Before these, a probe script outside the project (its own root search with
the plan's selection rule, LTRA references with TMAX of window / 3000, N =
40, 2026-12-20) ran the plan's flat plateaus at V3(2n tf0) (41 of 108 within),
flat plateaus at V3((2n + 1) tf0 - delta) as the first paper's f_n reads (19),
lattice edges with the relaxation anchored to V3 at the next window's start
(69), and an attenuated share A^(2n - 1) of the V3 step with the relaxation
through V3(2n tf0) (76). The same script found the two-real-root rule of
section 3, after which V3 at the window's end with the relaxation through
V3(2n tf0) reached 89, and blending the window's end by the load weight 97.

The charging edges (commit d242e14) keep the windows and levels of 4.1 and
change the shape of the lines inside each window. A wavefront that reaches
the far-end load through Z0 charges it with the time constant Z0 Cl, so the
edge "exp" bends both parts' lines in each window to exp(-u / (Z0 Cl)) from
the window's start. The edge "charge" also widens the window to 3 Z0 Cl from
its start (at most tf0) and ends it at the level that the narrow window's
plateau reaches there, and "wide" takes that wider window with straight
lines. All three take the load weight of 4.2. The exp edge is the edge of
the lossy lines in the default form (4.8), and charge and wide were not kept.

The charging edges are compared with mix in the table below, at N = 40 on
the study set and on its loss and weak-source supplements (4.7 and 4.9).
The figures are the cases within the bound, with the median and worst share
of the study lines, from the line-study runs at 159764e (runs T8 to T10 of
section 10 and C11 to C13 of 15.11).

===============  ======  ======  =====  ======  ======  ======  ======  ======
Variant          Study   Median  Worst  Loss    Weak    Study   Loss    Weak
                 lines                  lines   lines   pairs   pairs   pairs
===============  ======  ======  =====  ======  ======  ======  ======  ======
mix/relax        100     0.130   1.20   45      48      66      27      46
mix/ramped       102     0.067   1.20   45      48      86      30      46
exp/relax        106     0.120   1.14   48      48      73      29      46
exp/graded       108     0.060   1.00   45      48      91      24      46
exp/ramped       108     0.058   1.00   48      48      92      32      46
charge/graded    106     0.060   1.29   44      48      79      24      46
wide/graded      90      0.126   4.46   29      48      78      14      46
===============  ======  ======  =====  ======  ======  ======  ======  ======

The exp edge adds six study lines and seven study pairs to mix on the
relaxing plateau and six lines and six pairs on the ramped plateau, and it
holds every loss line on both. On the graded plateau charge loses two study
lines against exp and wide loses 18. At the default call, by the probe of
4.8, exp/ramped puts 108 study lines, 48 loss lines, 92 study pairs and 34
loss pairs within, and by the probe of 4.9 (run T2) 48 weak lines and 45 weak
pairs.

4.5 Load weight
---------------

The scale of the load weight was probed with the same script on the
product's poles and step response (2026-12-20), with the results below.

=======  ======  ============  =====
Scale    Within  Median share  Worst
=======  ======  ============  =====
0.03     95      0.179         8.56
0.05     97      0.130         1.63
0.1      101     0.142         1.20
0.2      103     0.198         1.23
0.3      104     0.265         1.56
=======  ======  ============  =====

0.1 gives the smallest worst case with a median close to the best, and it is
the scale that the blend/relax form already used, so it was kept. Weighing by
the attenuation A as well gave 100 within, a median of 0.106 and a worst case
of 1.86, and was not kept.

4.6 Tracking and graded plateaus
--------------------------------

On a lossy line the far end keeps climbing behind each wavefront until the
next one arrives, and the relaxation through a single anchor levels off too
early. On study_coupled_049 (1.7 cm, 30 ohm/cm, 50 ohm, 100 fF) the even mode
of 15.1 lies at 0.809 of the swing at 200 ps against 0.863 from LTRA, and its
largest error, 0.116 of the swing at N = 160, sits just before the second
window. V3 carries that climb (0.976 against 0.954 at 2 tf0), while the
lattice carries the step at each window.

The tracking plateau ("track") is therefore V3 plus the offset of the
window's end level from V3, decaying from the window's end,

    v(t) = V3(t) + (v_end - V3(t_end)) exp(-(t - t_end) / tau_t),   tau_t = 0.2 tf0,

with tau_t = 0.4 tf0 where V3 holds a fitted real pole, because that V3 is
the poorer shape just behind a wavefront. The window's end level is the
lattice's as in 4.2, and the load weight scales the offset alone. On a line
of low loss the staircase must persist between windows, which the tracking
plateau does not give (study_single_043, 1.7 cm, paper R, 200 ohm, 10 fF,
has a share of 9.90 with it). The graded plateau ("graded") therefore tracks
on a line whose attenuation A lies below 0.95 and relaxes as in 4.2 on the
others. Every study mode of paper R has A of 0.979 or more, and every mode of
30 or 300 ohm/cm 0.900 or less, so the study set cannot place the threshold
inside that gap.

Both variants are given in the table below at N = 40 (runs R and S of
section 10). The coupled figures are the pairs within all three bounds and
the median and worst shares of delay, positive and negative peak.

==========  ======  ======  =====  =======  ===================  =================
Variant     Single  Median  Worst  Coupled  Median shares        Worst shares
==========  ======  ======  =====  =======  ===================  =================
mix/relax   100     0.130   1.20   66       0.154, 0.277, 0.330  1.30, 6.48, 7.17
mix/graded  102     0.068   1.20   85       0.068, 0.104, 0.247  1.21, 6.48, 7.17
mix/track   98      0.080   10.27  69       0.072, 0.193, 0.209  10.12, 6.12, 7.17
==========  ======  ======  =====  =======  ===================  =================

The graded variant keeps every single-line case that the form of 4.2 holds
within the bound and adds study_single_054 and 101. On the coupled set it
adds 19 pairs and loses none, and 103, 94 and 95 pairs lie within the delay,
positive and negative peak bounds. Every pair of 300 ohm/cm is within, while
ten pairs of 30 ohm/cm still miss (study_coupled_013, 015, 017, 024, 049,
050, 059, 060, 092 and 095), five of them under 1 pF. At the smallest
converged N of each case (a probe with the product's n_study), the graded
variant puts 102 single lines (median share 0.079) and 81 pairs within,
against 100 and 65 for the default.

The time constants were chosen on the study set at N = 40 with the graded
threshold, by a probe with the product's code against the study's LTRA
references. The results are given in the table below.

========  ===========  ======  ======  =====  =======
tau_t     Fitted pole  Single  Median  Worst  Coupled
========  ===========  ======  ======  =====  =======
0.15 tf0  0.15 tf0     100     0.086   1.80   85
0.25 tf0  0.25 tf0     100     0.092   1.20   84
0.35 tf0  0.35 tf0     99      0.086   1.43   83
0.15 tf0  0.4 tf0      102     0.072   1.20   85
0.2 tf0   0.4 tf0      102     0.068   1.20   85
0.2 tf0   0.6 tf0      103     0.076   1.20   84
0.2 tf0   0.8 tf0      103     0.082   1.20   77
========  ===========  ======  ======  =====  =======

With one time constant for both (0.15 to 0.5 tf0 tried) every choice loses two
or more single lines that the form of 4.2 holds. Up to 0.25 tf0 these are the
fitted-pole lines study_single_090 and 091, and from 0.3 tf0 the exact-pole
lines 093 and 094.

The threshold is a step in the model. A probe line of the paper's L and C
(1.7 cm, 200 ohm, 10 fF) with R set for A = 0.95 gave 344.36 ps in LTRA,
345.27 ps with the relaxation and 192.05 ps with the tracking plateau (-44%).
The tracking plateau follows V3's ringing, which lifts the first step of the
staircase to 0.502 at 225 ps, where the relaxation holds it at 0.47.
At A = 0.93 the tracking plateau gave 326.30 ps against 343.91 ps (-5.1%). No
study line lies in that range, so the variant needs study lines between A =
0.90 and 0.98 before it can be made the default. The heavy loads on lines of
low loss (study_coupled_081 and 084, A of 0.98) are unchanged. Their modes
lie up to 0.22 of the swing from LTRA on the first plateau in both forms.

4.7 Ramped plateau
------------------

The ramped plateau ("ramped") has no step. Both the tracking response of 4.6
and the relaxing response of 4.2 are built, and the step response is

    v(t) = s v_track(t) + (1 - s) v_relax(t),   s = (0.93 - A) / (0.93 - 0.80), held between 0 and 1,

so a line with A of 0.80 or less tracks, a line with A of 0.93 or more
relaxes, and the share s moves linearly with A between them. Each mode of a
pair takes its own s. Both responses have the same windows, so the ramp's
closed-form sums, its breakpoints and both derivatives are the same weighted
sums of the two. A line outside the ramp builds one response alone and costs
what that form costs. Inside the ramp the default call took 20.9 ms per line
against 13.6 ms for the relaxation, and 62.5 ms per pair against 44.5 ms
(lines of the loss supplement below, a timing script outside the project).

The study set holds no mode with A between 0.90 and 0.98. Its loss
supplement (tests/cases/lines_study_single_loss.toml and
lines_study_coupled_loss.toml, committed in 6206a73 and cba1153 before any
figure on them existed) holds 48 lines and 48 pairs with the study set's
lengths, sources, loads and ramp, and R set for A of 0.91, 0.93, 0.95 and 0.97
on each length. The modes of its pairs lie between A = 0.899 and 0.974. On it
the graded plateau loses 3 lines and 8 pairs that the relaxation holds at N =
40, with a delay share of up to 9.52 (loss_single_044, 5 cm at A = 0.95,
200 ohm, 100 fF), so tracking must end well below A = 0.95.

The ends were chosen on the study set and the supplement together, by a probe
with the product's step response and settle code against the references of
the study tables. Every pair of ends in the table below keeps the 100 single
study lines and the 45 supplement lines that the relaxation holds, and gives
102 and 45 at N = 40 and at the default call. The other columns give the
pairs within all three bounds at the default call, with the pairs lost against
the relaxation in parentheses.

==========  =========  =============  =================
Ends (A)    Coupled    Supplement     Supplement, N = 40
==========  =========  =============  =================
0.50, 0.90  82         27             27
0.70, 0.93  82         28             29
0.80, 0.90  84         27             27
0.80, 0.92  84         29             28
0.80, 0.93  84         29             30
0.80, 0.94  84         29             29 (1)
0.82, 0.93  84         29             30
0.85, 0.93  83         28 (1)         30 (1)
0.88, 0.92  82         29             30
0.90, 0.94  81         25 (3)         27 (2)
==========  =========  =============  =================

The relaxation holds 65 coupled pairs and 27 supplement pairs at the default
call. The ends 0.80 and 0.93 lie inside the region that loses nothing. The
lower end is set by the pairs of 0.5 cm and 30 ohm/cm alone (modes at A =
0.871 and 0.900), because no study or supplement mode lies between A = 0.70
and 0.87.

The four plateaus are compared in the table below. Within gives the cases
within the bound at N = 40 and at the default call (the smallest converged
N), and the median and worst shares are those of the default call. A pair is
within when all three figures are, and its shares are those of the delay and
the positive and negative peaks. Every figure at N = 40 and the relaxation's
at the default call come from line-study runs at d084e04. The ramped
plateau's at the default call come from the same runs with it made the
default in an uncommitted copy of d084e04, and those of the graded and
tracking plateaus from the probe.

==========  ================  ========  ======  =====  ===================  =================
Variant     Set               Within    Median  Worst  Median shares        Worst shares
==========  ================  ========  ======  =====  ===================  =================
mix/relax   study lines       100, 100  0.152   1.20
mix/relax   supplement lines  45, 45    0.157   1.22
mix/relax   study pairs       66, 65                   0.137, 0.278, 0.292  1.32, 6.47, 7.23
mix/relax   supplement pairs  27, 27                   0.148, 0.570, 0.541  1.22, 6.40, 7.23
mix/graded  study lines       102, 102  0.079   1.20
mix/graded  supplement lines  42, 42    0.214   9.52
mix/graded  study pairs       85, 81                   0.070, 0.105, 0.202  1.21, 6.47, 7.23
mix/graded  supplement pairs  20, 18                   0.194, 0.925, 0.562  8.97, 11.52, 7.23
mix/track   study lines       98, 98    0.085   10.27
mix/track   supplement lines  41, 41    0.214   9.52
mix/track   study pairs       69, 66                   0.070, 0.201, 0.184  10.12, 6.11, 7.23
mix/track   supplement pairs  14, 13                   0.192, 1.200, 0.502  9.35, 6.10, 7.23
mix/ramped  study lines       102, 102  0.079   1.20
mix/ramped  supplement lines  45, 45    0.144   1.22
mix/ramped  study pairs       86, 84                   0.070, 0.103, 0.194  1.21, 6.47, 7.23
mix/ramped  supplement pairs  30, 29                   0.142, 0.557, 0.494  1.23, 6.40, 7.23
==========  ================  ========  ======  =====  ===================  =================

At the default call the ramped plateau loses no case of either file against
the relaxation. It adds study_single_054 and 101, 19 study pairs (among them
every 300 ohm/cm pair that missed) and loss_coupled_001 and 034.

The attenuation sweep (tests/cases/lines_attenuation_sweep.toml and
lines_attenuation_sweep_coupled.toml) takes A from 0.88 to 0.99 in steps of
0.005 on the lines p1 (1.7 cm, 200 ohm, 10 fF), p2 (0.5 cm, 25 ohm, 100 fF)
and p3 (5 cm, 50 ohm, 1 pF) and the pairs p1 (1.7 cm, 50 ohm, 100 fF) and p2
(0.5 cm, 200 ohm, 10 fF). No figure of the ramped plateau jumps. The largest
change between neighbouring points is given in the table below, at N = 40 and
at the default call.

==========================  ============  ============  ============
Figure                      relax         graded        ramped
==========================  ============  ============  ============
p1 delay (ps)               0.73, 2.43    153.1, 152.9  0.83, 0.04
p2 delay (ps)               0.12, 0.34    0.12, 0.34    0.12, 0.34
p3 delay (ps)               0.28, 0.27    0.28, 0.27    0.28, 0.27
pair p1 delay (ps)          0.15, 0.16    0.15, 0.16    0.15, 0.15
pair p1 positive peak (mV)  0.23, 0.23    28.33, 28.34  0.93, 0.93
pair p1 negative peak (mV)  0.29, 0.29    0.29, 0.30    0.29, 0.29
pair p2 delay (ps)          0.24, 0.24    1.57, 1.57    0.21, 0.21
pair p2 positive peak (mV)  0.07, 0.07    4.09, 4.09    0.13, 0.13
pair p2 negative peak (mV)  0.04, 0.04    0.21, 0.21    0.05, 0.05
==========================  ============  ============  ============

The relaxation's 2.43 ps and 0.34 ps at the default call are changes of the
chosen N (10 to 5 between A = 0.890 and 0.895 on p1, 5 to 10 between 0.955
and 0.960 on p2), not of the plateau. Across the sweep the ramped plateau
keeps p1 within a share of 0.09 of LTRA, while p2 misses at every A in every
form (+5.6% to +7.4%, shares 1.03 to 1.30, a 25 ohm source below Z0), and
the pair p1 misses its positive peak at A = 0.88 to 0.98 in every form
(shares 1.08 to 2.13 with the ramped plateau against 1.08 to 2.23 with the
relaxation).

4.8 All-pass edge
-----------------

A wavefront that reaches a far-end capacitor is passed with the transfer
1 / (1 + s tau) and reflected with the all-pass (1 - s tau) / (1 + s tau),
tau = Z0 Cl. The all-pass edge ("allpass") keeps the lattice of 4.1 and gives
its n-th arrival, at the physical time (2n - 1) tf0, the step response E_n of
(1 - s tau)^(n - 1) / (1 + s tau)^n,

    lattice(t) = sum J(n) E_n(t - (2n - 1) tf0),   E_n = 1 - exp(-t / tau) Q_n(t / tau),

with Q_n a polynomial of degree n - 1. E_n is evaluated from the Laguerre
functions exp(-theta) L_k(2 theta), which are its derivatives, by two
recurrences that carry rounding without growth, and it is taken as 1 from
35 + 2.5 n time constants after its arrival, where it lies within 1e-12 of 1.
The lattice has no dispersion and settles at (1 - Gs) A / (1 - Gs A^2), not 1,
so it serves lines of low loss alone. The step response is

    v(t) = a lattice(t) + (1 - a) v_exp(t),   a = (A - 0.92) / (0.97 - 0.92), held between 0 and 1,

with v_exp the "exp" edge on the same plateau. A line with A of 0.92 or less
takes the exp edge exactly, and one with A of 0.97 or more the lattice alone.
Both modes of a pair take the share of the lossier mode, because unequal
shares put the difference of two edge shapes on the victim (the sweep pair
p2 of 4.7 at A = 0.91 gave a negative peak of -23.6 mV against -4.9 mV from
LTRA with a share per mode and ends of 0.90 and 0.98). The lattice's ramp is summed step by step, and its arrivals are added
to the breakpoints of 4.1.

The figures of the exp edge and the all-pass edge, both on the ramped plateau,
are given in the table below. Within gives the cases within the bound at N = 40
and at the default call, and the shares are those of the default call (a
probe with the product's step response and settle code against the
references of the study tables).

==============  ================  ========  ======  =====  ===================  =================
Variant         Set               Within    Median  Worst  Median shares        Worst shares
==============  ================  ========  ======  =====  ===================  =================
exp/ramped      study lines       108, 108  0.088   0.945
exp/ramped      supplement lines  48, 48    0.152   0.966
exp/ramped      study pairs       92, 92                   0.056, 0.146, 0.158  0.966, 6.271, 5.986
exp/ramped      supplement pairs  32, 34                   0.121, 0.518, 0.229  0.995, 6.198, 6.022
allpass/ramped  study lines       108, 108  0.056   0.787
allpass/ramped  supplement lines  48, 48    0.129   0.833
allpass/ramped  study pairs       103, 102                 0.032, 0.098, 0.126  0.966, 2.832, 2.217
allpass/ramped  supplement pairs  36, 37                   0.081, 0.556, 0.165  0.979, 5.600, 2.840
==============  ================  ========  ======  =====  ===================  =================

At the default call the all-pass edge adds the ten study pairs of paper R
that the exp edge misses (study_coupled_039, 042, 047, 048, 075, 078, 080,
081, 083 and 084) and loses none. On the supplement it adds loss_coupled_029,
041, 045 and 048 and loses loss_coupled_025 (positive and negative peak
shares 0.77 and 1.05 against 0.61 and 0.84). The six study pairs that still
miss are of 30 ohm/cm and take the exp edge unchanged.

The ends were chosen on the study set and the supplement at the default
call. The table below gives the pairs within at N = 40 and at the default
call. Every row keeps the 108 study lines and the 48 supplement lines. The
ends 0.88 with 0.97 or 0.975, not in the table, lose one or two supplement
lines.

==========  =============  ==================
Ends (A)    Study pairs    Supplement pairs
==========  =============  ==================
0.88, 0.98  103, 102       34, 34
0.90, 0.97  103, 102       35, 35
0.90, 0.98  103, 102       35, 36
0.92, 0.97  103, 102       36, 37
0.92, 0.98  103, 102       35, 36
0.94, 0.97  103, 102       35, 37
0.95, 0.97  103, 102       35, 37
0.94, 0.99  99, 99         32, 34
==========  =============  ==================

0.92 and 0.97 give the most supplement pairs with the wider of the ramps
that do. No study or supplement mode lies between A = 0.974 and 0.979, so the
upper end is not placed by them.

On the attenuation sweep of 4.7 no figure of the all-pass edge jumps. The
largest change between neighbouring points is given in the table below, at
N = 40 and at the default call.

==========================  ============  ============
Figure                      exp/ramped    allpass
==========================  ============  ============
p1 delay (ps)               0.87, 0.03    1.33, 0.58
p2 delay (ps)               0.11, 0.49    0.32, 0.78
p3 delay (ps)               0.29, 0.30    0.29, 0.30
pair p1 delay (ps)          0.15, 0.17    0.15, 0.23
pair p1 positive peak (mV)  0.93, 0.93    1.21, 1.22
pair p1 negative peak (mV)  0.29, 0.28    0.63, 1.10
pair p2 delay (ps)          0.25, 0.25    0.76, 0.76
pair p2 positive peak (mV)  0.13, 0.13    0.78, 0.78
pair p2 negative peak (mV)  0.04, 0.04    0.04, 0.04
==========================  ============  ============

Behind the 200 ohm source of p1 the lattice runs late as A falls, because
its level lies below 1 (349.02 ps at A = 0.97 and N = 40 against 344.82 ps
from LTRA and 344.85 ps with the exp edge). At the default call p1 stays
within a share of 0.11 across the sweep.

The lattice costs one Laguerre recurrence of n steps per time and arrival
that has not settled, so heavy loads on short lines cost most. The default
call took, per line and pair in one process, the times below (a timing
script outside the project).

====================  ==============  ==============
Set                   exp/ramped      allpass
====================  ==============  ==============
study lines           16.8 ms         17.1 ms
supplement lines      19.1 ms         25.5 ms
study pairs           85.1 ms         130.6 ms
supplement pairs      93.4 ms         218.0 ms
====================  ==============  ==============

The pairs inside the ramp build both forms and cost most (loss_coupled_012,
0.5 cm, 200 ohm, 1 pF, about 0.75 s against 0.08 s with the exp edge). The
supplement pairs exceed the budget of 1.5 times the exp edge's time.

4.9 Level share
---------------

The lattice of 4.8 settles at L = (1 - Gs) A / (1 - Gs A^2), and it climbs
there by one arrival per round trip. Behind a weak source Gs lies near 1, so
a small loss leaves L far below 1, and the lattice then needs an arrival for
every round trip of a slow climb. A 12 kohm source on a line of the paper's
Z0 at A = 0.99 gives L = 0.340. The all-pass share of 4.8 is therefore
multiplied by a level share that falls linearly from 1 at L = 0.95 to 0 at
L = 0.85 (twa.ALLPASS_LEVEL_HIGH and ALLPASS_LEVEL_LOW, commit 159764e),

    a = a_A min(max((L - 0.85) / (0.95 - 0.85), 0), 1),

where a_A is the share in A of 4.8. A line whose lattice settles at 0.85 or
less takes the exp edge exactly. Both modes of a pair still take the share
of the lossier one.

The level share was added after a failure on the held-out pairs. At 344fbb4,
with the all-pass edge the default and no level share, a line-bench run of
the held-out pairs (run C7 of 15.11) stopped on heldout_coupled_05 (0.8 cm, 2
ohm/cm, 5600 ohm, 30 fF, 80 ps ramp) with "the aggressor's far end does not
cross 50% within 23.9 ns at N = 160", before it printed any figure. A run of
the held-out single lines at the same commit (run T1) was stopped before it
printed any figure. That message is the one result of either run. The study
set's sources stop at 200 ohm, so it holds no line of this kind.

A weak-source supplement was therefore written (tests/cases/lines_study_single_weak.toml
and lines_study_coupled_weak.toml, commit 421d651, before any figure on them
existed). It holds 48 lines and 48 pairs with the study set's lengths, loads
and ramp, the paper's R, 30 ohm/cm and the loss supplement's R for A of 0.93
and 0.97, behind sources of 470, 1500, 4700 and 12000 ohm. None of these
values is one of the held-out files'.

The ends were chosen on the study set, its loss supplement and the
weak-source supplement alone, by the probe of 4.8 with the product's step
response and settle code against the references of the study tables (run
T2). No held-out figure was used. The table below gives the pairs within all
three bounds at the default call. Every pair of ends keeps the 108 study
lines and the 48 loss-supplement lines within.

==========  ===========  ==========
Ends (L)    Study pairs  Loss pairs
==========  ===========  ==========
0.80, 0.90  102          37
0.85, 0.92  102          36
0.85, 0.95  102          36
0.88, 0.93  102          36
0.90, 0.95  101          36
==========  ===========  ==========

The ends 0.80 and 0.90 were tried first. Their probe was stopped on the weak
pairs, where weak_coupled_003 took 67.6 s for one evaluation at N = 20 (a
one-off timing with the product's pair model at those ends, before 159764e),
because its modes
settle at L = 0.878 and 0.848 and so keep part of the lattice. Every other
pair of ends hands that pair to the exp edge, and 0.85 and 0.95 give the
widest ramp of those that keep 102 study pairs. On the weak-source supplement
the probe gives 48 lines and 46 pairs within at N = 40 and 48 and 45 at the
default call with these ends, the same counts as the exp edge. Against the
all-pass edge of 4.8 the level share costs one loss pair.
loss_coupled_048 (5 cm, 0.76 ohm/cm, 200 ohm, 1 pF), which the all-pass edge
held in 4.8, misses in run C12 with a positive peak share of -2.30.

The default form gives the figures below at the default call on the study
set and both supplements (line-study runs T8 to T10 and C11 to C13 at
159764e). A pair's shares are those of the delay and the positive and
negative peaks.

===============  ======  ======  =====  ===================  =================
Set              Within  Median  Worst  Median shares        Worst shares
===============  ======  ======  =====  ===================  =================
study lines      108     0.053   0.79
loss lines       48      0.114   0.83
weak lines       48      0.055   0.33
study pairs      102                    0.032, 0.100, 0.127  0.97, 2.83, 2.22
loss pairs       36                     0.070, 0.495, 0.188  0.98, 5.60, 2.84
weak pairs       45                     0.049, 0.142, 0.131  0.67, 2.28, 1.00
===============  ======  ======  =====  ===================  =================

The twelve loss pairs that miss are loss_coupled_010, 017, 018, 021, 025,
026, 030, 033, 036, 039, 042 and 048, with worst shares from 1.04 to 5.60
(loss_coupled_033, 5 cm, 2.33 ohm/cm, 25 ohm, 1 pF, positive peak +100.27 mV
against +139.27 mV). The three weak pairs that miss are given in the table
below (R in ohm/cm, Rs in ohm), each on one victim peak.

================  ======  =====  =====  =======  ==  =========================
Case              l (cm)  R      Rs     Cl (fF)  N   Peak (mV), TWA / reference
================  ======  =====  =====  =======  ==  =========================
weak_coupled_022  1.7     5.26   1500   10       10  +50.36 / +45.26 (+1.02)
weak_coupled_033  5.0     paper  470    1000     5   +53.11 / +64.49 (-2.28)
weak_coupled_043  5.0     0.76   4700   10       10  -5.83 / -0.83 (-1.00)
================  ======  =====  =====  =======  ==  =========================

weak_coupled_043's negative peak share is printed as -1.00 and lies just
beyond the bound. On the attenuation sweep of 4.7 the default form puts all
69 lines within the bound at the default call (run T11, median share 0.075,
worst 0.92), including p2, which missed at every A in the forms of 4.7. Of
the 46 sweep pairs 31 lie within all three bounds (run C14). The pair p1
misses its positive peak from A = 0.88 to 0.95 (shares 1.08 to 1.90, the
worst at A = 0.935) and is within from 0.955, and p2 is within at every A.

The lattice's cost grows with the square of the round trips in the window,
because each live arrival costs a recurrence as long as its index. On a
weak source with a line of very low loss the window holds thousands of round
trips (0.2 cm, paper R, 12 kohm, 1 pF holds about 2,070, with the lattice
settling at 0.861), and one default call ran for minutes (design review,
finding 51). The all-pass share is therefore also multiplied by a factor that
falls linearly from 1 at 40 round trips in the window to 0 at 80, with the
window of the line or pair and its physical time of flight (0801990). No line
or pair of the study set, the loss supplement or the weak-source supplement
changed its within count with ends of (25, 50), (40, 80) or (60, 120) round
trips (a probe with the product's code against the study tables, run T14),
and the middle pair was kept. The line above then takes the charging edge and
its default call takes 0.2 s.

5. Ramp and waveform inputs
===========================

A ramp is N steps of height 1/N at (k - 1/2) tr / N, k = 1 to N. A sampled
rising waveform is N steps of height (V1 - V0) / N at the times where it
crosses the midpoints of N equal voltage slices. N is converged on a case when
its delay lies within a fifth of the bound (5% or 2 ps, whichever is larger)
of the reference delay.

The reference N starts at 160 and is accepted only when doubling it moves the
delay by at most a fifth of the bound. Otherwise it doubles again, up to 2560.
A case where N = 1280 and 2560 are still further apart keeps 2560 as an
unconverged reference, and the line bench lists it by name with both figures
(check n_reference). twa.settle_reference applies the rule to any figures
with their own closeness test, so a pair can hold its delay and victim peak
to it together. The default call settles the reference, then computes N = 5,
10, 20, 40 and 80 until one is converged against it, and returns the delay at
the first converged N, never below 5.

The first build kept N = 160 unless tr / N exceeded half the time of flight.
That rule looks at the step pattern alone and not at what the steps do to the
delay. It kept N = 160 on a 2 mm met5 pair under a 700 ps edge, where N = 160
and 320 differ by 0.8 ps, above the 0.4 ps of a fifth of the bound (udwaveline
design review, finding 47). On probe_slow_2 (300 ps ramp, 1.9 ps steps against
a 35.6 ps flight) it kept N = 160, which gives 10.51 ps against 12.80 ps at N =
320 and 13.08 ps at 640. It was dropped. Every study and held-out case
settles at N = 160. On the probe set probe_slow_1 settles at 1280, and
probe_slow_2 and probe_slow_3 at 320 (section 13).

6. LTRA reference
=================

The reference deck (templates/line_ltra.sp) drives the same ramp through Rs
into an LTRA line with the case's per-metre R, L and C and a capacitor Cl at
the far end, and the delay is taken from the input's 50% crossing to the far
end's first 50% crossing. No pi-ladder is used.

The window is tr + 4 (Elmore delay + time of flight). Over the 144 study and
held-out cases (LTRA runs only) the far end crossed 50% within a quarter of
it. TMAX is the larger of 1 ps and a 2000th of the window, and halving it on
those cases moved no delay by more than 7.9% of the bound (study_single_025).
LTRA's step never exceeds the line's time of flight and its cost grows with
the square of its time points, so a case whose window over the smaller of
TMAX and the flight time exceeds 40,000 points is refused with its name
before it runs.

LTRA stops with "Timestep too small" at 2 ln(DBL_MAX) L / R, about 1420 L / R.
Where the window reaches 0.9 of that limit, the line is run in RC mode (L = 0),
so the choice follows from the limit alone. The limit's own case (paper L and
C, 1000 ohm/cm, 2 cm, 2 kohm, 1 pF) stops at 6.30 ns in RLC mode, 41% of the
swing, and gives 7.877 ns in RC mode. A 1 cm version of that line, inside its
limit, gives 692.55 ps in RLC mode and 692.52 ps in RC mode. A reference that
stops early fails with the case's name and never counts as a TWA miss. In the
study set 96 cases run in RLC mode and 12 (study_single_097 to 108) in RC mode.

7. Study set
============

The study set (tests/cases/lines_study_single.toml) holds the paper's L and C
at 0.5, 1.7 and 5 cm, with R11 and with 30 and 300 ohm/cm, sources of 25, 50,
100 and 200 ohm and loads of 10 fF, 100 fF and 1 pF under a 50 ps ramp, 108
cases. Every case is run against LTRA by ``make lines``.

At the smallest converged N, 100 of the 108 cases lie within 5% or 2 ps of
LTRA (run F). The median error is 0.78% (a share of 0.152) and the worst is
study_single_048 at +5.98% (share 1.20). The eight misses are listed below.
Scored again with the bracketed crossing of section 14 (run J) and then with
the settled reference N of section 5 (run M), the set gives the same figures
to 0.01 ps in every column of the study table, because every reference settles
at N = 160 and no crossing moves.

==================  ======  ==========  ======  =====  =========  =========  =======  =====
Case                l (cm)  R (ohm/cm)  Rs      Cl     LTRA (ps)  TWA (ps)   Error    Share
==================  ======  ==========  ======  =====  =========  =========  =======  =====
study_single_002    0.5     paper       25      100f   34.29      36.61      +6.77%   1.16
study_single_003    0.5     paper       25      1p     64.26      67.76      +5.45%   1.09
study_single_013    0.5     30          25      100f   36.58      38.71      +5.80%   1.06
study_single_014    0.5     30          25      1p     69.95      73.49      +5.07%   1.01
study_single_048    1.7     paper       25      1p     149.98     158.96     +5.98%   1.20
study_single_054    1.7     30          200     10f    340.97     359.35     +5.39%   1.08
study_single_059    1.7     30          25      1p     171.33     180.29     +5.23%   1.05
study_single_101    5.0     300         25      10f    3372.25    3180.35    -5.69%   1.14
==================  ======  ==========  ======  =====  =========  =========  =======  =====

Seven of the eight have a 25 ohm source, below Z0. Split by axis, the cases
within the bound are 33, 32 and 35 of 36 for paper R, 30 and 300 ohm/cm, 32,
33 and 35 of 36 for 0.5, 1.7 and 5 cm, 20, 27, 27 and 26 of 27 for 25, 50,
100 and 200 ohm, and 34, 34 and 32 of 36 for 10 fF, 100 fF and 1 pF. Run D,
without the anchor P(n), gave the same eight misses with 002 at +5.98% and
013 at +5.49%.

The figures above belong to mix/relax. With the default form (run T8 at
159764e) all 108 cases lie within the bound. The median error is 0.27% (a
share of 0.053) and the worst is study_single_013 at +4.31% (38.16 ps against
36.58 ps, share 0.79). The table below gives the eight cases that miss with
mix/relax in both forms, with the share in parentheses.

==================  =========  ==================  ==================
Case                LTRA (ps)  mix/relax (ps)      Default form (ps)
==================  =========  ==================  ==================
study_single_002    34.29      36.61 (1.16)        34.25 (-0.02)
study_single_003    64.26      67.76 (1.09)        64.17 (-0.03)
study_single_013    36.58      38.71 (1.06)        38.16 (0.79)
study_single_014    69.95      73.49 (1.01)        70.95 (0.29)
study_single_048    149.98     158.96 (1.20)       149.89 (-0.01)
study_single_054    340.97     359.35 (1.08)       330.24 (-0.63)
study_single_059    171.33     180.29 (1.05)       177.89 (0.77)
study_single_101    3372.25    3180.35 (-1.14)     3373.76 (0.01)
==================  =========  ==================  ==================

The CI sample is every sixth case from the first (study_single_001, 007, ...,
103, 18 cases), fixed when the file was written. ``make check`` runs it, and
its one miss, study_single_013, stands in signoff/pending with its error. The
other seven misses are listed here only. With the default form the sample has
no miss (run T4, worst share 0.79 on study_single_013).

8. N-step study
===============

Every study case was run at N = 1, 2, 3, 5, 10, 20, 40, 80 and 160 (run F,
table in build/lines/study_single.csv). The smallest converged N is 5 on 93
cases, 10 on 10, 20 on 3 and 40 on 2. N = 5 is not converged on the 15 cases
below, each a listed miss with its figures. Runs J and M give the same
counts and the same 15 cases. In run M the reference of every case settles at
N = 160, with N = 320 within a fifth of the bound, and the table also holds
the reference N, whether it settled and the delay at twice it.

==================  ==========  ============  ========
Case                N = 5 (ps)  N = 160 (ps)  Chosen N
==================  ==========  ============  ========
study_single_001    26.17       29.22         20
study_single_002    37.18       36.57         10
study_single_004    35.84       34.15         40
study_single_005    40.33       41.02         10
study_single_007    45.80       43.65         10
study_single_015    36.01       36.75         20
study_single_021    88.74       91.39         10
study_single_024    34.86       31.26         40
study_single_026    56.24       58.03         10
study_single_035    52.59       51.75         20
study_single_037    121.38      119.56        10
study_single_040    131.38      129.42        10
study_single_046    111.69      114.49        10
study_single_047    121.77      120.30        10
study_single_057    121.60      122.97        10
==================  ==========  ============  ========

All of them are lines whose response steps within tr / 5 = 10 ps (short or
low-loss lines with light loads), where five steps leave a step pattern on the
far end. The sample's three (study_single_001, 007 and 037) stand in
signoff/pending.

The counts above belong to mix/relax. With the default form (run T8) the
smallest converged N is 5 on 90 cases, 10 on 14, 20 on 2 and 40 on 2, and
every reference settles at N = 160. N = 5 is not converged on the 18 cases
below, each a listed miss with its figures.

==================  ==========  ============  ========
Case                N = 5 (ps)  N = 160 (ps)  Chosen N
==================  ==========  ============  ========
study_single_001    26.52       28.82         10
study_single_002    35.56       34.29         10
study_single_004    35.83       33.85         10
study_single_005    38.85       39.40         10
study_single_007    45.84       43.93         10
study_single_008    48.94       49.51         10
study_single_015    35.91       36.36         40
study_single_021    87.97       89.78         10
study_single_024    32.32       31.05         40
study_single_026    56.15       57.60         20
study_single_035    52.07       51.49         20
study_single_037    121.39      119.52        10
study_single_040    131.40      129.62        10
study_single_046    112.10      114.47        10
study_single_047    121.22      119.93        10
study_single_051    141.58      143.48        10
study_single_057    121.52      122.76        10
study_single_060    131.32      129.53        10
==================  ==========  ============  ========

The 15 cases of mix/relax are among them, and 008, 051 and 060 are added.
The sample's three are the same (run T4).

9. Model range
==============

The study set shows no region of lines that the model misses as a whole. Its
eight misses are spread over all three resistances and lengths and over the
loads. The most misses on one value of an axis are 7 of the 27 cases with a
25 ohm source, and 20 of those 27 lie within the bound. The range is therefore not narrowed, every line with positive parameters lies
inside it, and the held-out bench counts every case. This statement was
written from the study set alone (runs B to D of section 10), before the
held-out set was first scored, and is not moved afterwards.

10. Runs
========

The runs behind the figures are listed in the order in which they were made,
all on 2026-12-20.

=====  ==============================================  ==============================================
Run    Command and commit                              Used for
=====  ==============================================  ==============================================
A      probe script outside the project                the first variants of 4.4 and the rule of 3
B      ``udwaveline line-study --jobs 6``, 97720cf     the blend/relax form, 98 of 108 within
C      probe script with the product's code            the load weight scale of 4.5
D      ``udwaveline line-study --jobs 6``, 91c6708     the form without P(n), the range of 9
E      ``udwaveline line-bench`` on the held-out       the first scoring of the held-out set (12)
       file, ca32704
F      ``udwaveline line-study --jobs 6``, b2c8cb6     the anchor P(n) of 4.2, sections 4.4, 7 and 8
G      ``udwaveline line-bench`` on the held-out       the second scoring of the held-out set (12)
       file, b2c8cb6
H      ``udwaveline line-study --dense --jobs 3``,     the dense-grid check of the crossing (14.3)
       687c47a
I      timing script outside the project with the      the cost of an evaluation (14.4)
       product's code, 687c47a
J      ``udwaveline line-study --jobs 3``, 77d29bb     the study set with the bracketed crossing (7, 8)
K      ``udwaveline line-bench`` on the held-out       the third scoring of the held-out set (12)
       file, 77d29bb
L      ``udwaveline line-bench`` on the probe file,    the probe cases with the bracketed crossing (13)
       77d29bb
M      ``udwaveline line-study --jobs 3``, 2a65e73     the study set with the settled reference N (5, 7, 8)
N      ``udwaveline line-bench`` on the held-out       the fourth scoring of the held-out set (12)
       file, 2a65e73
O      ``udwaveline line-bench`` on the probe file,    the probe cases with the settled reference N (13)
       2a65e73
P      timing script of run I, 2a65e73                 the cost with the settled reference N (14.4)
Q      ``udwaveline line-study --dense --jobs 3``,     the dense-grid check with the settled reference N
       2a65e73                                         (14.3)
R      ``udwaveline line-study --jobs 2``, f1b9b60     the tracking and graded plateaus (4.6)
S      ``udwaveline line-study --cases                 the same on the coupled study set (4.6)
       tests/cases/lines_study_coupled.toml --jobs
       3``, f1b9b60
T1     ``udwaveline line-bench`` on the held-out       stopped before any figure (4.9)
       file, 344fbb4
T2     probe script with the product's code, the       the ends of the level share (4.9)
       level share's ends set by the script
T3     ``udwaveline line-bench --cases                 the held-out set with the default form (12)
       tests/cases/lines_heldout_single.toml --name
       heldout_single --misses
       build/line_misses/heldout_single.json --jobs
       2``, 159764e
T4     the same on lines_study_single.toml with        the CI sample with the default form (7, 8)
       ``--every 6 --name study_single_sample``,
       159764e
T5     the same on lines_probe_single.toml with        the probe cases with the default form (13)
       ``--name probe_single``, 159764e
T6     the same on lines_review_draw.toml with         the review's cases with the default form (13)
       ``--name review_draw --jobs 1``, 159764e
T7     the same on paper_single.toml with ``--name     paper_single with the default form (11)
       paper_single --jobs 1``, 159764e
T8     ``udwaveline line-study --cases                 the study set with the default form (4.4, 4.9,
       tests/cases/lines_study_single.toml --table     7, 8)
       build/final/study_single.csv --jobs 3``,
       159764e
T9     the same on lines_study_single_loss.toml,       the loss supplement (4.4, 4.9)
       159764e
T10    the same on lines_study_single_weak.toml,       the weak-source supplement (4.4, 4.9)
       159764e
T11    the same on lines_attenuation_sweep.toml,       the attenuation sweep (4.9)
       159764e
T12    ``udwaveline line-speed --cases                 the speed bench with the default form (14.5)
       tests/cases/lines_study_single.toml --every 6
       --name speed_single``, 159764e
T13    the benches of T3 to T7 and of C8 to C10 again,  the figures after the round-trip share (4.9,
       with ``udwaveline line-bench`` on the review's  12, 13, 15.10), and the review of the default
       files lines_review_form.toml and                form (design review, findings 51 to 57)
       lines_review_form_coupled.toml, 0801990 with
       the review's case files merged
T14    probe script with the product's code, as T2,     the ends of the round-trip share (4.9)
       before 0801990
=====  ==============================================  ==============================================

The range of section 9 was committed in ca32704 before run E. The anchor P(n)
was committed in b2c8cb6 after the review's probes (section 13) and before
run G. The bracketed crossing was committed in 46ace0b after the grid
crossing's delays had been written (84d8dfb) and before run J, and the settled
reference N in 2a65e73 before run M. Runs J to O ran each from a clean copy
of its commit.

Runs T1 to T12 were made on 2026-12-20 as well. The level share and its ends
were committed in 159764e after run T2 and before run T3, and the benches T3
to T7 started together at 22:15:58, before the line-study runs. Every run
from T3 on used the default form with no option that changes it, and the
script of runs T8 to T12 found no change to udwaveline/ against 159764e.
Runs T1 and C7 at 344fbb4 gave no figure. Their logs were written over by
runs T3 and C8, which used the same file names, and their one result is the
message given in 4.9.

11. paper_single
================

paper_single (1.7 cm, R11, L11 and C11 + C12, 50 ohm, 50 ps ramp, 0.1 pF)
gives 124.97 ps from the TWA at its chosen N = 5 against 125.06 ps from LTRA,
an error of -0.07% (share 0.01, b2c8cb6). The form without P(n) gave 124.62
ps (-0.36%, ca32704). Its sign-off row holds the share to 1.0. With the
default form it gives 124.50 ps at N = 5, -0.45% (share 0.09, run T7).

12. Held-out set
================

The held-out set (tests/cases/lines_heldout_single.toml, 36 cases) was
committed before any TWA figure on it existed. Its lengths (0.3 to 7 cm),
resistances (2 to 110 ohm/cm), sources (15 ohm to 13.92 kohm) and loads (3 fF
to 2 pF) all differ from the study set's, and its ramps are 30, 80 and 150
ps. Nothing in the model was chosen on it.

Its first scoring (run E, form of run D) put all 36 cases inside the range
and within 5% or 2 ps of LTRA, a share of 1.0 against the sign-off row's 0.9.
The worst case was heldout_single_32 (7 cm, 110 ohm/cm, 140 ohm, 30 fF, 80 ps
ramp) at +4.87% (share 0.97), followed by heldout_single_14 (3.6 cm, 110
ohm/cm, 15 ohm, 3 fF) at -4.63% (0.93) and heldout_single_36 (1.2 cm, 45
ohm/cm, 15 ohm, 2 pF) at +3.44% (0.69). Three cases run LTRA in RC mode.

After the anchor P(n) was added for the review's probes, the second scoring
(run G) put 35 of the 36 within the bound, a share of 0.972. heldout_single_25
(0.3 cm, 110 ohm/cm, 40 ohm, 3 fF, 80 ps ramp) now misses at 22.52 ps against
20.26 ps from LTRA, +11.11% (share 1.13), where run E gave -3.90%. It stands
in signoff/pending. The anchor was not changed after run G. N = 5 is not
converged on four cases, which stand in signoff/pending with their figures:
heldout_single_06 (238.36 ps at N = 5 against 243.45 ps at N = 160),
heldout_single_10 (64.42 against 65.24 ps), heldout_single_25 (21.50 against
22.77 ps) and heldout_single_33 (57.60 against 55.14 ps).

The third scoring (run K, bracketed crossing) and the fourth (run N, settled
reference N) give the figures of run G to 0.01 ps: 35 of 36 within, a share
of 0.972, a worst share of 1.13 on heldout_single_25, and N = 5 not converged
on the same four cases. Every held-out reference settles at N = 160. Neither
change was chosen on the held-out set.

The held-out set has now been scored under three forms: the form of run D
(run E), mix/relax (runs G, K and N) and the default form of section 1 (run
T3 at 159764e). The ends of the ramped plateau and of the all-pass share
were chosen on the study set and its loss supplement, and those of the level
share on these and the weak-source supplement. The level share of 4.9 was
added after a held-out run at 344fbb4 stopped on a held-out pair without a
crossing, so a failure on the held-out pairs led to it, while its ends were
chosen on the study set and the supplements alone. Run T1 of the held-out
single lines at 344fbb4 printed no figure. The earlier scorings stand as
recorded above.

Run T3 puts all 36 cases inside the range and within the bound, a share of
1.0, with a median error of 0.22% (share 0.04). The worst case is
heldout_single_33 (55.36 ps against 54.11 ps, +2.31%, share 0.46), followed
by heldout_single_25 (19.44 ps against 20.26 ps, -4.05%, share 0.41), which
misses with mix/relax. N = 5 is not converged on the same four cases, which
stand in signoff/pending with their figures: heldout_single_06 (238.34 ps at
N = 5 against 243.55 ps at N = 160), heldout_single_10 (64.41 against 65.54
ps), heldout_single_25 (21.43 against 19.19 ps) and heldout_single_33 (57.44
against 54.92 ps). Every reference settles at N = 160.

13. Review and probe cases
==========================

The step was reviewed after the held-out set was scored, by one reviewer who
had no part in it and who ran probes of their own against LTRA (udwaveline
design review, findings 36 to 44). The probes found two regions that the
model misses, which section 9 states that the study set does not show.

- A source near 3 Z0 (or 5.8 Z0) with a light load puts the first plateau
  near 50% of the swing, so a level error of under 1% of the swing moves the
  crossing by a whole round trip. 44 of 440 probe lines missed, 25 of the 40
  at 180 ohm.
- A source below Z0 with a load of 0.2 l C or more is 5 to 10% slow, because
  the three-pole response carries the line there. The study set's seven 25
  ohm misses (section 7) belong to this region.

A ramp much longer than the time of flight also misses, because the
step response's area is not the first moment of H, so the delay does not
tend to the Elmore delay. In the review's probes 37 of 48 short lines (0.3 to
1 cm, 15 and 40 ohm) under 150 and 300 ps ramps missed, and 150 ps is one of
the held-out set's own ramps. The ECSM-driven lines of the next step have
slews far above their flight times.

The range of section 9 was committed before the held-out scoring and is not
moved. The probes' failing cases are kept in tests/cases/lines_probe_single.toml,
which make check runs against LTRA. With the anchor P(n), probe_slow_1 gives
12.77 ps against 14.64 ps (-12.8%, within the 2 ps floor) and probe_slow_2
10.51 against 12.62 ps (-16.8%, share 1.06). The six that miss on delay (up
to 46%) and the three where N = 5 is not converged stand in
signoff/pending. The bracketed crossing leaves these figures as they were
(run L).

With the settled reference N of section 5 (run O) the three slow-ramp probes
take other references, as the table below gives. The other eight keep N = 160
and their delays.

============  =========  =========  ==========  =========  =========  =========
Case          Old ref N  Old (ps)   New ref N   New (ps)   LTRA (ps)  New share
============  =========  =========  ==========  =========  =========  =========
probe_slow_1  320        12.77      1280        16.14      14.64      0.75
probe_slow_2  160        10.51      320         12.80      12.62      0.09
probe_slow_3  1280       12.25      320         12.21      12.45      -0.12
============  =========  =========  ==========  =========  =========  =========

probe_slow_1 gives 8.11, 12.77, 14.95, 16.14 and 16.44 ps at N = 160 to 2560,
so N = 320 was not converged. probe_slow_2 no longer misses on delay, and five
probes miss. N = 5 is still not converged on the three, now against their new
references (35.88 against 16.14 ps, -24.25 against 12.80 ps and 7.67 against
12.21 ps).
The review's fixes to the matched lossless line (its pole was not delayed,
9.2% fast at 1 pF, now 2.1% slow), to the reference N for slow ramps (N = 160
gave 16.58 ps against 12.45 ps from LTRA on 0.1 cm under a 3 ns ramp, N = 1280
gave 12.25 ps, since replaced by the settled reference of section 5) and to
LTRA runs that could stall are in the code. The
selection rule's switch between two real roots with a fitted pole and a real
root with a pair moves the delay by 1.24 of the bound between 62.150 and
62.155 ohm (1.7 cm, paper R, 1 pF), while each side stays within the bound;
both cases are in the probe file.

The figures above belong to mix/relax. With the default form (run T5) three
of the eleven probes miss on delay, as the table below gives. probe_plateau_1
is within at +3.31% (share 0.66), and the other four keep shares below 0.02.

===============  =========  =========  =======  =====
Case             LTRA (ps)  TWA (ps)   Error    Share
===============  =========  =========  =======  =====
probe_plateau_2  789.39     604.89     -23.37%  -4.67
probe_plateau_3  305.78     344.48     +12.66%  2.53
probe_plateau_4  1817.95    1687.49    -7.18%   -1.44
===============  =========  =========  =======  =====

The three slow-ramp probes lie within the bound at their reference N, and
N = 5 is not converged on any of them, as the table below gives.

============  =====  =========  =========  =====  ==========
Case          Ref N  TWA (ps)   LTRA (ps)  Share  N = 5 (ps)
============  =====  =========  =========  =====  ==========
probe_slow_1  1280   16.03      14.64      0.70   -492.93
probe_slow_2  320    12.75      12.62      0.06   -24.20
probe_slow_3  320    12.14      12.45      -0.16  7.63
============  =====  =========  =========  =====  ==========

These are the figures of run T13, after the round-trip share of 4.9. Before
it (run T5) probe_slow_1 gave 16.02 ps and probe_slow_3 settled at N = 1280
with 13.40 ps (share 0.47). No other bench figure moved between the two runs.

The review's cases (tests/cases/lines_review_draw.toml) are the four of its
48 lines that missed its own LTRA reference. With the default form all four
lie within the bound (run T6): review_draw_00 at +2.55% (share 0.51),
review_draw_05 at +3.01% (0.60), review_draw_30 at -0.11% and review_draw_43
at -0.06%. No figure of mix/relax on them is recorded here.

The review of the default form (design review, findings 51 to 57) wrote the
lines that it found failing into tests/cases/lines_review_form.toml (16
lines) and lines_review_form_coupled.toml (4 pairs), which make check runs.
Nothing in the model is chosen on them. After the round-trip share the four
slow lines lie within the bound, and the others miss as the table below gives
(run T13, the paper's 1.7 cm line unless the case name says otherwise). Each
is a listed miss.

========================  ==========  ==========  ======  =================================
Case                      LTRA (ps)   TWA (ps)    Share   Cause
========================  ==========  ==========  ======  =================================
review_form_knife_185     173.05      205.28      3.73    first wavefront just under 50%
review_form_knife_185p5   185.98      351.70      17.82   first wavefront just under 50%
review_form_knife_186     227.15      351.99      10.99   first wavefront just under 50%
review_form_knife_186p5   273.00      352.28      5.81    first wavefront just under 50%
review_form_knife_187     318.90      352.57      2.11    first wavefront just under 50%
review_form_level_087     2594.85     2730.88     1.05    lattice level of 0.87, 1 pF
review_form_level_090     1930.77     2088.41     1.63    lattice level of 0.90, 1 pF
review_form_level_093     1366.13     1449.54     1.22    lattice level of 0.93, 1 pF
review_form_heavy_a090    375.38      343.80      -1.68   10 ohm into 10 pF, A of 0.90
review_form_heavy_a092    367.59      332.37      -1.92   10 ohm into 10 pF, A of 0.92
review_form_heavy_a0935   361.74      331.97      -1.65   10 ohm into 10 pF, A of 0.935
review_form_heavy_a095    355.82      334.31      -1.21   10 ohm into 10 pF, A of 0.95
========================  ==========  ==========  ======  =================================

All four pairs miss: review_form_pair_knife_186 and 187 on the delay (shares
15.33 and 4.41), review_form_pair_level_650 on the delay (1.05) and
review_form_pair_heavy_r3 on its positive victim peak (106.13 mV against
91.92 mV, share 2.84).

14. Evaluation and crossing
===========================

14.1 Ramp sums
--------------

The ramp's N steps are equally spaced, so at any time the steps whose shifted
time lies in one window, or on one plateau, are a run of consecutive k. Over
such a run the windows' lines sum as an arithmetic series, and the plateaus'
relaxation and V3 terms as geometric series in q = exp(p tr / N). Each
geometric sum is taken from its largest term (the latest step's), with q^m - 1
and q - 1 from expm1, so no exponential of a positive number is formed. One
evaluation then costs as much as the windows that the steps span, whatever N
is (StepResponse.ramp). A list of signed or unequally spaced steps, as the
ECSM-driven source will pass, is summed step by step (twa.response with steps).
On every study, held-out and probe case at N = 1, 5, 160 and 333 and four
variants, the two agree to 1.9e-13 of the swing at random times, times inside
windows and times in the last interval.

At a breakpoint the response to the steps of one edge's run, e + t_m for m =
0 to N - 1, is a moving sum of N step responses over the lattice e + i tr / N,
so one cumulative sum over that lattice gives all of them at one step response
each (StepResponse.ramp_breakpoints). The derivative from the left differs
only by the turn of the one step that sits on the edge.

14.2 Earliest crossing
----------------------

The delay is taken from the ramp's 50% point to the earliest 50% crossing of
the far end. Between two breakpoints (the arrival of every step and each
window edge (2n - 1) tf0 -/+ delta after it) the response is smooth, so the
crossing is bracketed on the breakpoints in time order and closed by Brent's
method to 0.001 ps. The first breakpoint at or above 50% closes the interval
from the one before it. The breakpoints alone do not bound the response
between them, because V3's ringing and the relaxation can lift it above 50%
and back inside one interval. An interval whose derivative turns from rising
(on its left) to falling (on its right) is therefore searched for its
maximum, and a maximum at or above 50% closes the interval before it. Where the
response follows V3, intervals longer than an eighth of V3's shortest ringing
period are cut into equal parts first. Breakpoints alone would have moved
study_single_011 at N = 1 from 68.26 to 112.13 ps and probe_plateau_3 at N = 1
from 162.13 to 291.18 ps. Both are V3 rising above 50% on the first plateau
and falling back.

twa.breakpoints(model, times, stop) lists the breakpoints of any steps, and
twa.earliest_crossing(function, breakpoints) brackets and closes the crossing
of any function that is smooth between them, with its derivative where one is
given. The old crossing took a 4,001-point grid over the window and 50
bisections. A grid can step over a short excursion above 50%. On probe_slow_2
at N = 160 the far end is above 50% from 160.506 to about 160.59 ps (0.500727
at its peak) and below it again until 162.30 ps, so a grid of 4,000 intervals
gives 10.506 ps and one of 4,001 gives 12.306 ps. The bracket gives 10.506 ps.

14.3 Checks
-----------

tests/cases/twa_delays_before.csv holds the delay of every study, held-out and
probe case at every N of section 8 and at the case's reference N, from the
grid crossing at commit 13835dd (written by tests/cases/write_twa_before.py).
The bracketed crossing gives every one of the 1,397 delays to within 0.0003 ps,
the root-finder's tolerance, except the one below. tests/test_twa_before.py
holds the CI sample, the held-out and the probe cases to 0.01 ps with this
exception listed.

==============  ===  ================  ===============  =====================================
Case            N    Grid delay (ps)   Bracketed (ps)   Reason
==============  ===  ================  ===============  =====================================
probe_slow_3    2    -351.0175         -353.9170        the far end reaches 50% by rounding
==============  ===  ================  ===============  =====================================

On probe_slow_3 (0.1 cm, 3 ns ramp) at N = 2 the first step of 0.5 settles
towards exactly 50% from below and the second step comes at 2.25 ns. The table
below gives the far end less 50%.

=========  ===============================
Time (ps)  Far end less 50%
=========  ===============================
900        -3.2e-7
1000       -3.9e-11
1100       -1.9e-15
1140       -1.1e-16
1146.083   0 (bracketed crossing)
1148.982   0 (grid crossing)
1200       0
=========  ===============================

The response does not cross 50% there. It reaches it in double precision once
its tail falls below half a unit in the last place, and both crossings lie in
that stretch.

``udwaveline line-study --dense`` checks each crossing against a dense grid at
every N of section 8 and the reference N, on the study, held-out and probe
files: 200 points between every two breakpoints, none closer than 0.001 ps, up
to the crossing less 0.001 ps. Of the 1,397 crossings (run H of section 10),
one has a grid point at or above 50% before it: probe_slow_3 at N = 2, where
the far end is exactly 0.5 in double precision at 1144.310 ps, in the stretch
of rounding above. The check lists it and exits with an error. With the
settled reference N of section 5 the check also covers N = 320 and the
probes' other references, 1,555 crossings in all, with the same one listed
(run Q).

14.4 Cost
---------

The cost of an evaluation is measured against one LTRA run of the same line in
the same process (udwaveline architecture, section 5.8). The table below gives
medians over the CI sample of the study set (runs I and P of section 10, one
core, best of 3 LTRA runs and 10 TWA calls each, while other jobs held two to
four of the eight cores). The N = 5 evaluation includes the pole search and
the step response. At 687c47a the default call computes N = 160 and then N
from 5 up until one is converged. At 2a65e73 it settles the reference first,
so it computes N = 320 as well.

=======================  ==========  =========  =========
Figure                   13835dd     687c47a    2a65e73
=======================  ==========  =========  =========
LTRA run                 not run     331.0 ms   277.4 ms
pole search              28.7 ms     2.55 ms    2.69 ms
N = 5 evaluation         51.0 ms     4.83 ms    5.02 ms
default call             378.2 ms    8.01 ms    12.32 ms
LTRA over N = 5          not run     63.4       57.0
LTRA over default call   not run     37.4       24.3
=======================  ==========  =========  =========

The 13835dd column was timed before any change, best of 3 calls (2 for the
default call) and without LTRA runs. The design review put one LTRA run of the
sample at a median 223 ms. The two later columns differ in LTRA's time as much
as in the TWA's, because the machine's load moved between the runs, so their
ratios are the figures to compare. The worst ratios at 2a65e73, 5.2 at N = 5
and 2.0 for the default call, are on the 0.5 cm lines with light loads, whose
LTRA runs take 28 to 50 ms.

14.5 Speed bench
----------------

``udwaveline line-speed`` times the same three calls from one process pinned
to one core (the ngspice runs inherit the pin), the median of 3 calls after
one untimed call, over every sixth case of a study file. For a pair the
reference is one modal LTRA reference (both modes' runs) and the TWA call is
the coupled default call or one pair evaluation at N = 5 with both pole
searches. make check prints its figures, and no test times anything. The
table below gives two runs on the eight-core machine while other jobs held
some of its cores (2026-12-20). The 13835dd column was run with the bench at
c570182 on the code of 13835dd, and the cd47b8f column is make check's own
run (``make check JOBS=4``).

===========================================  =========  =========  ======
Median figure                                13835dd    cd47b8f    Goal
===========================================  =========  =========  ======
single line, LTRA run                        321.5 ms   339.0 ms
single line, default call                    461.8 ms   13.46 ms
single line, N = 5 evaluation                66.16 ms   4.98 ms
single line, LTRA over default call          0.70       20.2       20
single line, LTRA over N = 5                 4.73       59.1       50
pair, modal LTRA reference                   not run    637.5 ms
pair, default call                           not run    84.60 ms
pair, N = 5 evaluation                       not run    16.39 ms
pair, LTRA over default call                 not run    8.11       10
pair, LTRA over N = 5                        not run    34.5       25
===========================================  =========  =========  ======

The pair's default call misses its goal and stands in signoff/pending with
its figure. It evaluates N = 160 and 320 to settle the reference before N = 5
and up, and it must find both victim peaks over the whole window, where the
single line stops at its crossing. The single line's default call meets its
goal by a small margin, and its worst ratio (2.1) is on a 0.5 cm line whose
LTRA run takes under 50 ms. On the coupled N = 5 evaluation the moving sums
of 15.2 brought the median from 60 ms (at 793b1da, the step-by-step sums) to
16.4 ms.

The figures above belong to mix/relax. The default form was timed by the
same bench at 159764e (runs T12 and C15, ``udwaveline line-speed --cases
FILE --every 6 --name speed_single`` or ``speed_coupled``, after the
line-study runs, with the machine's other load not recorded). Its figures
are given in the table below beside those of cd47b8f.

===========================================  =========  =========  ======
Median figure                                cd47b8f    159764e    Goal
===========================================  =========  =========  ======
single line, LTRA run                        339.0 ms   341.1 ms
single line, default call                    13.46 ms   17.80 ms
single line, N = 5 evaluation                4.98 ms    7.98 ms
single line, LTRA over default call          20.2       19.4       20
single line, LTRA over N = 5                 59.1       41.4       50
pair, modal LTRA reference                   637.5 ms   673.7 ms
pair, default call                           84.60 ms   134.4 ms
pair, N = 5 evaluation                       16.39 ms   26.05 ms
pair, LTRA over default call                 8.11       3.83       10
pair, LTRA over N = 5                        34.5       17.5       25
===========================================  =========  =========  ======

With the default form all four ratios miss their goals. The worst ratios
are on study_single_001 (1.5 for the default call, 3.3 at N = 5) and
study_coupled_001 (0.29 for the default call, so the TWA takes longer than
the LTRA runs, and 1.6 at N = 5). The default call takes over 190 ms on
seven of the 18 pairs (study_coupled_001, 007, 037, 043, 073, 097 and 103)
and 770 ms on study_coupled_043.

A profile of the default call (cProfile, one process, every sixth study line
and every twelfth study pair, 2026-12-20) put about half of a line's time in
settling the reference at N = 160 and 320 and about 40% of its N = 5 call in
the pole search. It put 53% of a pair's time in the victim peak search, which
sums the all-pass lattice step by step at every guess, and 33% in the sums
over the lattice of step times. A speed-up that left every delay unchanged
and moved no peak by more than 3.3e-13 mV (a shared recurrence over the live
arrivals, one lattice held at N = 320 for the smaller N) gained only 4 to 6%
per call and was not taken.

The bench also runs in make check. In the CI runs of 4d37641 and 62e2afd
(two cores each, the two runs partly at the same time on other cores), the
ratios were as given in the table below. The single line meets both of its
goals in one run and misses both in the other, and the pair misses both
goals in both. All four ratios stand on the pending list.

=============================  =======  =======  ====
Median ratio                   4d37641  62e2afd  Goal
=============================  =======  =======  ====
single line, default call      18.7     24.8     20
single line, N = 5             40.6     54.5     50
pair, default call             4.51     5.43     10
pair, N = 5                    18.9     21.1     25
=============================  =======  =======  ====

15. Coupled lines
=================

15.1 Modal split
----------------

Two symmetric coupled lines are split into an even mode (R11 + R12, L11 +
L12, C11) and an odd mode (R11 - R12, L11 - L12, C11 + 2 C12), where C11 is
the capacitance to ground and C12 the capacitance between the lines, as in
Table II of the first reference paper. Each mode is a single line of sections
3 to 5 with the pair's source and load, and it gets its own dominant poles
and step response. With the aggressor rising and the victim quiet (the
up-and-zero case of the paper's Section III), both modes are driven by the
full ramp and the far ends are

    aggressor = (even + odd) / 2,   victim = (even - odd) / 2.

The code is udwaveline/wire/coupled.py, and its combine() is the one place
where the victim's sign is set.

The split is exact only when both lines have the same source and load. A
coupled case file may give the victim its own victim_source_ohm and
victim_load_ff, which default to the aggressor's, and a pair whose
terminations differ is refused with its name and both values.

The modes of paper_coupled (1.7 cm) are given in the table below.

======  ==========  =========  =========  ========  ===================
Mode    R (ohm/cm)  L (nH/cm)  C (pF/cm)  Z0 (ohm)  Time of flight (ps)
======  ==========  =========  =========  ========  ===================
even    0.59916     5.13529    1.00910    71.34     122.38
odd     0.44422     3.74139    1.28114    54.04     117.70
======  ==========  =========  =========  ========  ===================

The odd mode arrives 4.68 ps ahead of the even mode, so the quiet victim
first swings negative and then positive.

15.2 Figures
------------

A pair has three figures. The aggressor delay runs from the ramp's 50% point
to the aggressor far end's earliest 50% crossing. The far-end victim peaks are
the victim's largest value (at least 0) and smallest value (at most 0). All
three are taken over the modal reference's window, the longer of the two
modes' LTRA windows of section 6.

Each mode's response is smooth between its breakpoints, which are the window
edges of every shifted step. Every breakpoint of a mode is one of its window
edges plus a step time, so the values and both one-sided derivatives of both
modes at every breakpoint come from one moving sum of the step response over
each edge's lattice of step times. The crossing is bracketed on these samples
by the single line's earliest-crossing search and closed to 0.001 ps. For the
peaks, the breakpoint intervals are first cut into parts no longer than an
eighth of the shorter V3 ringing period or of the shorter round trip 2 tf0,
so that a part holds one turn at most. Each part whose derivative turns from
rising to falling (or the reverse) is searched for the turn by regula falsi
on the derivative (Anderson-Bjorck steps, at most 80), and the peak is the
largest (or smallest) of those turns and the breakpoints. The moving sums
changed no delay by more than 0.00023 ps and no peak by more than 1e-10 mV
on paper_coupled, the CI sample and the held-out pairs, against the
step-by-step sums at 793b1da. The model gives the far end only, so near-end
victim peaks come from the reference.

The bounds are 5% or 2 ps for the delay and 5% of the reference peak or 5 mV
for each peak, whichever is larger. A share is the error over its bound.

15.3 Convergence in N
---------------------

A figure at N is converged when it lies within a fifth of its bound of the
reference N's figure. The reference N starts at 160 and is accepted when
doubling it moves no figure by more than a fifth of its bound. Otherwise it
doubles again, up to 2560, and a pair still unsettled there is listed with
its figures. The default call then evaluates N = 5, 10, 20, 40 and 80 until
all three figures are converged and returns the figures at the smallest
converged N, never below 5.

15.4 References
---------------

The reference of every pair is two LTRA runs, one per mode, from
udwaveline/wire/coupled_ref.py. Both modes run the single-line deck of
section 6 with the same ramp, the same window and the same TMAX, and each mode
takes RLC or RC mode from its own limit. The two runs are joined on the union
of their time points by linear interpolation and combined as in 15.1, at the
far end and at the near end. A network form joins two LTRA lines by
controlled sources in one deck for the cell drivers of a later step, and on
paper_coupled the two forms agree within 0.02 ps and 0.05 mV in the
reference's own tests. A modal run that fails stops the set with the case's
name and never counts as a TWA miss.

ngspice's CPL element runs beside the reference on every pair, with the same
drive, loads, window and TMAX. Its differences from the modal reference are
reported and never gated, and a CPL run that fails is reported with its
reason. Its large differences on lossy pairs (section 15.8) come with a DC
level that is wrong on a resistive line. One conductor of 5 cm with 1500 ohm
in all, driven through 1 ohm into a 1500 ohm load, settles at 0.991 V in CPL
against 0.500 V in LTRA, which is the divider's level (a one-off deck outside the templates,
with ngspice 45, 2026-12-20, TMAX 1 ps, 20 ns window). The modal reference
has no such fault, because each mode is an LTRA line.

15.5 Bench and study
--------------------

``udwaveline line-bench --cases FILE`` and ``udwaveline line-study --cases
FILE`` run a coupled case file when its kind is "coupled". The bench runs the
default call on every pair and prints, per pair, the three figures of the
reference and of the TWA with their shares, the chosen N, the reference's
near-end peaks and CPL's differences. The figures that it prints for the
sign-off rows are listed in the table below, where PREFIX is the --name
option.

==================================  ==============================================================
Figure                              Meaning
==================================  ==============================================================
PREFIX_cases                        pairs run
PREFIX_outside_range                pairs outside the model's range (15.6)
PREFIX_misses                       pairs inside the range that miss on any figure
PREFIX_within_share                 share of the pairs inside the range within all three bounds
PREFIX_worst_share                  largest share over the three figures and those pairs
PREFIX_delay_worst_share            largest delay share
PREFIX_peak_positive_worst_share    largest positive peak share
PREFIX_peak_negative_worst_share    largest negative peak share
PREFIX_cpl_delay_worst_ps           largest CPL delay difference from the reference
PREFIX_cpl_peak_worst_mv            largest CPL far-end peak difference from the reference
PREFIX_cpl_failed                   CPL runs that failed
==================================  ==============================================================

The misses file (--misses) lists each pair inside the range with the checks
below, each with its error in % and in ps (delay) or mV (peak). A peak's % is
of the reference peak, or of the swing where that peak is 0.

=============  ========================================================================
Check          Written when
=============  ========================================================================
line           the aggressor delay misses its bound
peak           a far-end victim peak misses its bound (the worse of the two is written)
n_step         N = 5 is not converged on a figure (the furthest one is written)
n_reference    the reference N is unsettled at 2560
=============  ========================================================================

The study runs every pair at N = 1, 2, 3, 5, 10, 20, 40, 80 and 160 and at
its reference N, and every variant of section 4.4 on both modes at N = 40.
Its table is build/lines/study_coupled.csv.

15.6 Model range
----------------

The study set shows no region of pairs that the model misses as a whole, so
the range for pairs is not narrowed and the held-out bench counts every pair.
In run C2 (15.11), 65 of the 108 study pairs lie within all three bounds. The
misses gather behind the 25 and 50 ohm sources, which lie below both modes'
Z0 (54 and 71 ohm) on every study pair. There 21 of the 54 pairs are within,
against 44 of the 54 behind 100 and 200 ohm. That region is kept in the
range, because paper_coupled itself is driven through 50 ohm and lies within
its bounds, and because a range cut at the modal Z0 would still leave only 44
of 54 within (a share of 0.81). Split by the other axes, the pairs within are
26, 20 and 19 of 36 for 0.5, 1.7 and 5 cm, 22, 21 and 22 of 36 for the
paper's R, 30 and 300 ohm/cm, and 22, 21 and 22 of 36 for 10 fF, 100 fF and
1 pF, so no length, loss or load stands out.

A pair lies outside the range only where one of its modes lies outside the
single-line range of section 9, which holds every line. This statement was
written from the study set alone, before the held-out pairs were first
scored, and is not moved afterwards.

The figures above belong to mix/relax. With the default form (run C11 at
159764e) 102 of the 108 study pairs lie within all three bounds. The six
that miss are all of 30 ohm/cm, four of 1.7 cm and two of 5 cm, behind 25,
50 and 200 ohm, so the range is still not narrowed.

That a pair lies inside the range means only that the model is meant for it,
not that it lies within the bound. Every share in this document is that of
the set that it names, such as the study set, its CI sample, the held-out
pairs or a sky130 study file. Every missing pair of the sets that make check
and the sign-off run (paper_coupled, the held-out pairs, the study set's CI
sample, the review's pairs and the sky130 CI samples) stands on the pending
list; the further misses of the whole study set and of the whole sky130
files, which make lines runs, are not listed there. Pairs outside these sets
can miss the bound too, the longer lossy pairs most often, as the sets' own
misses suggest: the six study pairs that miss under the default form are all
of 30 ohm/cm and 1.7 or 5 cm long, and both held-out pairs that miss are 3.6
cm long (15.10). The sky130 pairs miss mostly behind 25 ohm sources (16.5).

15.7 paper_coupled
------------------

paper_coupled is the pair of the first reference paper's Fig. 3 (1.7 cm,
Table II values, 50 ohm on each line, a 50 ps ramp on the aggressor, the
victim quiet and 0.1 pF on each far end). At its smallest converged N of 20
the TWA gives the figures below against the modal reference (run C1).

=================================  ==========  ==========  ================  =====
Figure                             Reference   TWA         Error             Share
=================================  ==========  ==========  ================  =====
aggressor delay                    124.14 ps   124.33 ps   +0.19 ps, 0.15%   +0.03
far-end victim peak, positive      +73.66 mV   +77.14 mV   +3.48 mV, 4.7%    +0.70
far-end victim peak, negative      -46.86 mV   -49.14 mV   -2.28 mV, 4.9%    -0.46
=================================  ==========  ==========  ================  =====

All three figures lie within their bounds. The reference's near-end victim
peaks are +42.32 and -41.35 mV. CPL gives 124.20 ps, +74.65 mV and -47.20 mV,
within 0.06 ps and 0.99 mV of the modal reference. The bench names the three
shares paper_coupled_delay_worst_share, paper_coupled_peak_positive_worst_share
and paper_coupled_peak_negative_worst_share.

The figures at every N of the study are given in the table below (run C3,
where the same pair is study_coupled_038 and gives the figures of run C1).

=====  ==========  ===========  ===========
N      Delay (ps)  Peak + (mV)  Peak - (mV)
=====  ==========  ===========  ===========
1      123.14      +77.86       -403.71
2      130.48      +77.32       -201.85
3      123.60      +77.22       -134.57
5      124.16      +77.17       -80.74
10     124.56      +77.15       -50.99
20     124.33      +77.14       -49.14
40     124.37      +77.14       -48.51
80     124.35      +77.14       -48.44
160    124.35      +77.14       -48.34
=====  ==========  ===========  ===========

N = 160 is the settled reference N. N = 5 is not converged on the negative
peak (-80.74 mV against -48.34 mV), a listed miss. The plan expected N = 10
to serve here, from CPL driven by ten midpoint steps, but the TWA at N = 10 is
2.65 mV from N = 160 on the negative peak, beyond a fifth of its 5 mV bound,
so N = 20 is chosen. The cause of the difference from the CPL probe was not
investigated.

The planted fault (tests/faults/odd_mode_sign.patch) flips the odd mode's sign
in combine(), so the victim becomes the aggressor's waveform. On a patched
copy of the project at a1a3455, paper_coupled's bench gives a positive peak of
+1117.62 mV (share 208.79) and a negative peak of 0.00 mV (share 9.37), with
the delay within its bound (124.16 ps at the chosen N = 5). The copy must run
the bench as ``build/venv/bin/python -m udwaveline.cli``, because the editable
install in the copied build/venv still points the udwaveline entry point at
the original source tree, where the fault is absent.

The figures above belong to mix/relax. With the default form paper_coupled
chooses N = 10 and gives the figures below (run C10 at 159764e).

=================================  ==========  ==========  ================  =====
Figure                             Reference   TWA         Error             Share
=================================  ==========  ==========  ================  =====
aggressor delay                    124.14 ps   124.23 ps   +0.09 ps, 0.07%   +0.01
far-end victim peak, positive      +73.66 mV   +74.17 mV   +0.51 mV, 0.7%    +0.10
far-end victim peak, negative      -46.86 mV   -47.62 mV   -0.75 mV, 1.6%    -0.15
=================================  ==========  ==========  ================  =====

The figures at every N are given in the table below (run C11, where the pair
is study_coupled_038).

=====  ==========  ===========  ===========
N      Delay (ps)  Peak + (mV)  Peak - (mV)
=====  ==========  ===========  ===========
1      124.28      +103.67      -298.85
2      123.79      +85.81       -149.42
3      123.80      +79.16       -99.62
5      123.99      +75.58       -68.10
10     124.23      +74.17       -47.62
20     124.17      +74.11       -47.39
40     124.15      +74.00       -47.08
80     124.14      +73.99       -46.93
160    124.14      +73.98       -46.86
=====  ==========  ===========  ===========

N = 160 is the settled reference N. N = 5 is still not converged on the
negative peak (-68.10 mV against -46.86 mV), a listed miss, while N = 10 lies
0.76 mV from N = 160, within a fifth of the bound, as the plan expected.

15.8 Study set
--------------

The coupled study set (tests/cases/lines_study_coupled.toml, 108 pairs) takes
the single-line study's lengths, resistances, sources and loads with the
paper's R12, L12, C11 and C12 and a 50 ps ramp. Every pair was run against
the modal reference with CPL beside it (run C3). The reference ran both modes
in RLC mode on 96 pairs, both in RC mode on 11 and the even mode in RLC and
the odd mode in RC mode on study_coupled_101.

At the smallest converged N, 65 of the 108 pairs lie within all three
bounds. The figures are given in the table below.

=================================  ======  ============  ===============================
Figure                             Within  Median share  Worst share
=================================  ======  ============  ===============================
aggressor delay                    100     0.137         1.32 (study_coupled_054)
far-end victim peak, positive      76      0.278         6.47 (study_coupled_081)
far-end victim peak, negative      90      0.292         7.23 (study_coupled_084)
=================================  ======  ============  ===============================

The 43 pairs that miss are listed below with the TWA against the reference
and the share of each figure that misses (R is in ohm/cm, Rs in ohm).

=================  ======  =====  ===  =======  ==  =========================  =======================  =========================
Case               l (cm)  R      Rs   Cl (fF)  N   Delay (ps)                 Peak + (mV)              Peak - (mV)
=================  ======  =====  ===  =======  ==  =========================  =======================  =========================
study_coupled_002  0.5     paper  25   100      10  36.29 / 34.05 (+1.12)
study_coupled_003  0.5     paper  25   1000     5   67.29 / 63.92 (+1.06)
study_coupled_005  0.5     paper  50   100      20                                                      -20.10 / -14.74 (-1.07)
study_coupled_006  0.5     paper  50   1000     5                                                       -30.30 / -24.44 (-1.17)
study_coupled_013  0.5     30     25   100      10  38.62 / 36.38 (+1.12)      74.81 / 69.50 (+1.06)
study_coupled_015  0.5     30     50   10       80                             76.92 / 68.51 (+1.68)
study_coupled_016  0.5     30     50   100      20                             70.23 / 62.89 (+1.47)
study_coupled_017  0.5     30     50   1000     5                                                       -21.97 / -15.86 (-1.22)
study_coupled_024  0.5     30     25   10       80                             81.71 / 70.87 (+2.17)
study_coupled_035  0.5     300    25   10       40                             36.76 / 64.52 (-5.55)    -14.58 / -4.02 (-2.11)
study_coupled_039  1.7     paper  50   1000     5                              70.27 / 76.67 (-1.28)    -64.21 / -43.20 (-4.20)
study_coupled_042  1.7     paper  100  1000     5                              59.30 / 65.25 (-1.19)
study_coupled_047  1.7     paper  25   100      10                             103.10 / 128.89 (-4.00)  -77.19 / -92.77 (+3.12)
study_coupled_048  1.7     paper  25   1000     5   157.77 / 148.79 (+1.21)    96.61 / 118.59 (-3.71)   -73.35 / -79.08 (+1.15)
study_coupled_049  1.7     30     50   100      20                             46.64 / 70.15 (-4.70)
study_coupled_050  1.7     30     50   1000     5                                                       -22.71 / -16.55 (-1.23)
study_coupled_054  1.7     30     200  10       20  356.42 / 334.37 (+1.32)
study_coupled_057  1.7     30     25   10       80                             87.21 / 79.17 (+1.61)
study_coupled_058  1.7     30     25   100      20                             79.25 / 71.54 (+1.54)
study_coupled_059  1.7     30     25   1000     5   180.04 / 170.89 (+1.07)                             -35.90 / -26.65 (-1.85)
study_coupled_060  1.7     30     50   10       20                             61.60 / 76.67 (-3.01)    -36.95 / -30.05 (-1.38)
study_coupled_062  1.7     300    100  10       5                              60.99 / 54.75 (+1.25)
study_coupled_065  1.7     300    200  10       5                              58.89 / 52.79 (+1.22)
study_coupled_068  1.7     300    25   10       10                             72.25 / 56.30 (+3.19)
study_coupled_069  1.7     300    25   100      5                              58.81 / 51.96 (+1.37)
study_coupled_071  1.7     300    50   10       5                              68.69 / 56.24 (+2.49)
study_coupled_075  5.0     paper  100  1000     5                              69.94 / 79.03 (-1.82)    -66.81 / -58.44 (-1.67)
study_coupled_078  5.0     paper  200  1000     5                              56.46 / 69.17 (-2.54)    -38.49 / -33.26 (-1.05)
study_coupled_080  5.0     paper  25   100      20                             223.86 / 252.98 (-2.30)
study_coupled_081  5.0     paper  25   1000     10                             113.64 / 168.00 (-6.47)  -151.48 / -129.57 (-3.38)
study_coupled_083  5.0     paper  50   100      20                             74.41 / 82.45 (-1.61)
study_coupled_084  5.0     paper  50   1000     10                                                      -128.88 / -92.75 (-7.23)
study_coupled_091  5.0     30     25   100      10  447.68 / 426.10 (+1.01)    65.75 / 71.18 (-1.09)    -46.46 / -41.17 (-1.06)
study_coupled_092  5.0     30     25   1000     5                                                       -34.60 / -20.18 (-2.88)
study_coupled_095  5.0     30     50   1000     5                                                       -21.52 / -14.31 (-1.44)
study_coupled_098  5.0     300    200  10       5                              63.31 / 54.67 (+1.73)
study_coupled_099  5.0     300    200  100      5                              60.33 / 53.18 (+1.43)
study_coupled_101  5.0     300    25   10       5   3178.95 / 3346.40 (-1.00)  66.23 / 55.51 (+2.15)    -6.08 / -0.18 (-1.18)
study_coupled_102  5.0     300    25   100      5                              62.52 / 53.70 (+1.76)
study_coupled_104  5.0     300    50   10       5                              65.71 / 55.34 (+2.07)
study_coupled_105  5.0     300    50   100      5                              62.02 / 53.69 (+1.67)
study_coupled_107  5.0     300    100  10       5                              64.70 / 55.18 (+1.90)
study_coupled_108  5.0     300    100  100      5                              61.56 / 53.58 (+1.59)
=================  ======  =====  ===  =======  ==  =========================  =======================  =========================

The delay misses follow the single-line study's (section 7). The peak misses
come from the levels of the modal waveforms between arrivals, which the
victim takes as a small difference of two large waveforms, while the
single-line form was chosen on delays alone. On study_coupled_049 (1.7 cm, 30
ohm/cm, 50 ohm, 100 fF) the even mode's TWA lies at 0.809 of the swing at
200 ps against 0.863 from LTRA, while its delay is within 0.1%, and the
victim peaks there (a probe with the product's code and LTRA deck).

The single-line variants of section 4.4, run on both modes at N = 40, give
the results below. No variant does better than the form of 4.2 on all three
figures, so the coupled model keeps it.

==================  ======  ============================  ==================
Variant             Within  Median shares                 Worst shares
==================  ======  ============================  ==================
mix/relax           66      0.154, 0.277, 0.330           1.30, 6.48, 7.17
mix/relax_v3        64      0.164, 0.327, 0.342           1.30, 6.48, 7.21
blend/relax_v3      50      0.212, 0.701, 0.432           2.13, 9.51, 17.84
v3/relax_v3         46      0.220, 0.725, 0.433           3.94, 9.55, 17.68
lattice/relax_v3    24      0.549, 2.055, 0.820           7.96, 24.99, 27.60
follow/relax_v3     62      0.397, 0.257, 0.402           9.29, 13.88, 8.17
blend/flat          8       0.874, 2.031, 2.926           8.26, 13.73, 25.43
v3/flat             4       0.866, 2.031, 3.109           8.26, 14.55, 26.82
==================  ======  ============================  ==================

The shares are given in the order delay, positive peak, negative peak.

The tracking and graded plateaus, which came later, are given in 4.6.

CPL ran on 103 of the 108 pairs. On the other five (study_coupled_055, 056,
062, 065 and 066) its aggressor did not cross 0.5 V within the window. Where
it ran, CPL lay within the TWA's bounds of the modal reference on all three
figures on 29 pairs. Its delay differed by a median of 17.75 ps and at most
4418 ps, and its far-end peaks by a median of 11.30 mV. On study_coupled_068
and 071 its victim diverged (peaks of the order of 1e32 and 1e108 mV). These
are notes on CPL, never TWA errors.

The CI sample is every sixth pair from the first (study_coupled_001, 007,
..., 103, 18 pairs), fixed when the file was written. Three of its pairs miss
in run C3 and C5: study_coupled_013, 049 and 091.

The figures above belong to mix/relax. With the default form (run C11 at
159764e) 102 of the 108 pairs lie within all three bounds. The figures of
both forms are given in the table below (within, median share and worst
share).

=================================  ========================  =========================
Figure                             mix/relax (run C3)        Default form (run C11)
=================================  ========================  =========================
aggressor delay                    100, 0.137, 1.32          108, 0.032, 0.97
far-end victim peak, positive      76, 0.278, 6.47           104, 0.100, 2.83
far-end victim peak, negative      90, 0.292, 7.23           106, 0.127, 2.22
all three                          65                        102
=================================  ========================  =========================

The six pairs that miss with the default form are listed below with the TWA
against the reference and the share of each figure that misses. Every one
of them is among the 43 misses of mix/relax.

=================  ======  ==  ===  =======  ==  =======================  =========================
Case               l (cm)  R   Rs   Cl (fF)  N   Peak + (mV)              Peak - (mV)
=================  ======  ==  ===  =======  ==  =======================  =========================
study_coupled_049  1.7     30  50   100      10  81.74 / 70.15 (+2.32)
study_coupled_054  1.7     30  200  10       10  57.76 / 52.41 (+1.07)
study_coupled_059  1.7     30  25   1000     10  44.71 / 50.25 (-1.11)
study_coupled_060  1.7     30  50   10       80  90.83 / 76.67 (+2.83)
study_coupled_092  5.0     30  25   1000     5                            -31.26 / -20.18 (-2.22)
study_coupled_095  5.0     30  50   1000     5                            -19.62 / -14.31 (-1.06)
=================  ======  ==  ===  =======  ==  =======================  =========================

All six take the exp edge, because both modes of a 30 ohm/cm pair lie below
A = 0.92. The worst delay share is 0.97 (study_coupled_013). Run C11 gives
the CPL figures of run C3 above. In the CI sample (run C9) one pair misses,
study_coupled_049, and its share within all three bounds is 0.944.

15.9 N-step study
-----------------

Every study pair was run at N = 1, 2, 3, 5, 10, 20, 40, 80 and 160 (run C3,
table in build/lines/study_coupled.csv). N = 160 settled on every pair, as
N = 320 lay within a fifth of every bound of it. The smallest converged N is
5 on 49 pairs, 10 on 17, 20 on 16, 40 on 13 and 80 on 13.

N = 5 is not converged on the 59 pairs below, each a listed miss with its
figures at N = 5 against N = 160. An asterisk marks a figure beyond a fifth
of its bound.

=================  =================  =================  ===================  ========
Case               Delay (ps)         Peak + (mV)        Peak - (mV)          Chosen N
=================  =================  =================  ===================  ========
study_coupled_001  26.50 / 28.96 *    100.70 / 76.47 *   -128.02 / -60.03 *   80
study_coupled_002  36.82 / 36.31 *    85.50 / 81.86 *    -64.80 / -64.48      10
study_coupled_004  34.98 / 33.90 *    72.08 / 70.17 *    -98.72 / -14.59 *    80
study_coupled_005  39.94 / 40.73 *    73.92 / 73.24      -33.35 / -19.41 *    20
study_coupled_007  44.92 / 43.38 *    65.85 / 65.79      -66.40 / -9.47 *     80
study_coupled_008  49.32 / 49.81      62.68 / 62.30      -15.72 / -8.44 *     20
study_coupled_010  84.84 / 85.92 *    52.55 / 52.52      -40.12 / -5.68 *     40
study_coupled_011  100.07 / 99.67     49.40 / 48.55      -8.88 / -4.78 *      20
study_coupled_013  38.37 / 38.52      76.94 / 74.36 *    -38.43 / -38.21      10
study_coupled_015  36.16 / 36.51      78.36 / 76.92 *    -86.58 / -12.44 *    80
study_coupled_016  43.50 / 43.33      70.56 / 70.18      -27.94 / -15.43 *    20
study_coupled_018  46.06 / 45.70      64.33 / 64.28      -57.92 / -8.21 *     80
study_coupled_019  52.62 / 52.90      58.21 / 57.95      -13.14 / -6.97 *     20
study_coupled_021  89.26 / 90.27 *    52.24 / 52.21      -35.08 / -4.94 *     40
study_coupled_022  103.29 / 103.25    46.40 / 45.96      -7.40 / -3.94 *      20
study_coupled_024  34.62 / 31.02 *    97.64 / 81.49 *    -112.12 / -38.31 *   80
study_coupled_026  56.51 / 57.57 *    61.38 / 60.55      -25.81 / -3.48 *     40
study_coupled_027  69.49 / 69.59      45.93 / 45.85      -4.95 / -2.29 *      10
study_coupled_029  74.61 / 74.66      51.88 / 51.82      -17.58 / -2.35 *     40
study_coupled_030  92.18 / 92.22      42.43 / 42.30      -3.42 / -1.35 *      10
study_coupled_032  116.72 / 116.70    49.34 / 49.26      -10.73 / -1.43 *     40
study_coupled_033  139.19 / 139.21    40.66 / 40.63      -2.10 / -0.76 *      10
study_coupled_035  54.69 / 52.76 *    42.74 / 36.12 *    -34.20 / -14.57 *    40
study_coupled_036  60.65 / 61.06      47.25 / 47.10      -7.13 / -3.75 *      10
study_coupled_037  118.05 / 118.58    74.07 / 71.90 *    -101.70 / -48.24 *   80
study_coupled_038  124.16 / 124.35    77.17 / 77.14      -80.74 / -48.34 *    20
study_coupled_040  128.04 / 128.49    66.12 / 66.12      -69.11 / -32.55 *    80
study_coupled_041  135.09 / 135.06    68.74 / 68.72      -51.57 / -30.19 *    20
study_coupled_043  334.10 / 337.34    52.99 / 52.99      -41.85 / -19.64 *    80
study_coupled_044  341.13 / 341.11    55.41 / 55.40      -30.86 / -17.81 *    10
study_coupled_046  112.82 / 113.48    149.07 / 122.02 *  -133.31 / -86.40 *   80
study_coupled_047  119.15 / 119.29    115.66 / 102.57 *  -102.13 / -76.39 *   10
study_coupled_049  135.15 / 135.08    46.66 / 46.63      -49.02 / -27.62 *    20
study_coupled_051  142.53 / 141.36    64.66 / 64.65      -43.99 / -20.40 *    80
study_coupled_052  149.31 / 150.62    60.56 / 60.54      -32.64 / -18.09 *    10
study_coupled_054  357.23 / 356.15    49.02 / 49.02      -26.76 / -12.37 *    20
study_coupled_055  359.84 / 359.81    48.10 / 48.10      -19.59 / -10.71 *    10
study_coupled_057  122.64 / 122.09    93.80 / 87.04 *    -84.53 / -39.77 *    80
study_coupled_058  128.59 / 128.48    80.32 / 79.25 *    -65.15 / -37.54 *    20
study_coupled_060  128.10 / 128.84    63.84 / 60.97 *    -64.92 / -36.95 *    20
study_coupled_068  406.76 / 406.76    72.31 / 72.23      -1.91 / -0.73 *      10
study_coupled_073  360.46 / 362.06    65.10 / 65.10      -137.65 / -94.97 *   40
study_coupled_074  366.90 / 366.88    66.18 / 66.18      -112.34 / -91.73 *   20
study_coupled_076  1022.57 / 1024.26  52.54 / 52.54      -83.48 / -57.53 *    40
study_coupled_077  1026.72 / 1026.83  53.53 / 53.53      -67.56 / -55.03 *    20
study_coupled_079  346.53 / 346.68    288.46 / 248.76 *  -266.34 / -184.35 *  80
study_coupled_080  350.57 / 350.67    234.17 / 223.43 *  -220.82 / -181.32 *  20
study_coupled_081  387.45 / 387.55    113.75 / 113.56    -152.76 / -151.15 *  10
study_coupled_082  350.44 / 351.98    85.04 / 81.85 *    -202.56 / -140.06 *  40
study_coupled_083  356.40 / 356.02    75.51 / 74.21 *    -169.41 / -138.61 *  20
study_coupled_084  395.26 / 395.28    81.15 / 81.14      -129.98 / -128.59 *  10
study_coupled_085  734.62 / 734.63    52.78 / 52.77      -29.43 / -23.14 *    10
study_coupled_087  1136.35 / 1136.35  50.97 / 50.97      -22.25 / -15.14 *    40
study_coupled_088  1160.94 / 1160.94  49.85 / 49.83      -17.92 / -14.01 *    10
study_coupled_090  431.06 / 431.06    73.64 / 72.66      -70.24 / -48.04 *    40
study_coupled_091  447.68 / 447.68    66.09 / 65.44      -57.59 / -45.99 *    10
study_coupled_093  524.96 / 524.97    66.90 / 66.88      -53.59 / -36.59 *    40
study_coupled_094  538.35 / 538.36    62.50 / 62.41      -43.31 / -34.18 *    10
study_coupled_096  717.45 / 717.45    53.70 / 53.70      -36.46 / -24.85 *    40
=================  =================  =================  ===================  ========

The negative peak is beyond a fifth of its bound on 57 of the 59 pairs, the
positive peak on 17 and the delay on 10.

The figures above belong to mix/relax. With the default form (run C11)
N = 160 again settles on every pair, and the smallest converged N is 5 on 44
pairs, 10 on 18, 20 on 17, 40 on 20 and 80 on 9. N = 5 is not converged on
the 64 pairs below, each a listed miss with its figures in the study table
(build/final/study_coupled.csv of the run). The negative peak is beyond a
fifth of its bound on 63 of them, the positive peak on 26 and the delay on 9.

- 0.5 cm: study_coupled_001, 002, 003, 004, 005, 007, 008, 010, 011, 013,
  015, 016, 018, 019, 021, 022, 024, 026, 027, 029, 030, 032, 033, 035 and
  036.
- 1.7 cm: study_coupled_037, 038, 040, 041, 042, 043, 044, 046, 047, 049,
  050, 051, 052, 054, 055, 057, 058, 059, 060 and 068.
- 5 cm: study_coupled_073, 074, 075, 076, 077, 079, 080, 081, 082, 083, 084,
  085, 087, 088, 090, 091, 093, 094 and 096.

Against the 59 pairs of mix/relax the list gains study_coupled_003, 042,
050, 059 and 075 and loses none.

15.10 Held-out pairs
--------------------

The held-out pairs (tests/cases/lines_heldout_coupled.toml, 36 pairs) were
committed before any TWA figure on them existed. Their lengths (0.3 to 7 cm),
resistances (2 to 110 ohm/cm), sources (15 ohm to 13.92 kohm), loads (3 fF to
2 pF) and ramps (30, 80 and 150 ps) all differ from the study set's. Nothing
in the model was chosen on them, and they were first scored (run C6) after
the range of 15.6 was committed.

All 36 pairs lie inside the range, and 27 lie within all three bounds, a
share of 0.75 against the sign-off gate of 0.9. The figures are given in the
table below.

=================================  ======  ============  ===========================
Figure                             Within  Median share  Worst share
=================================  ======  ============  ===========================
aggressor delay                    34      0.071         1.65 (heldout_coupled_26)
far-end victim peak, positive      32      0.117         3.72 (heldout_coupled_17)
far-end victim peak, negative      30      0.185         3.61 (heldout_coupled_17)
=================================  ======  ============  ===========================

The nine pairs that miss are listed below (ramp in ps), each a listed miss
with its error.

==================  ======  =====  ===  =======  ====  ==  =========================  =======================  =======================
Case                l (cm)  R      Rs   Cl (fF)  Ramp  N   Delay (ps)                 Peak + (mV)              Peak - (mV)
==================  ======  =====  ===  =======  ====  ==  =========================  =======================  =======================
heldout_coupled_03  3.6     45     75   300      30    10                                                      -24.25 / -17.41 (-1.37)
heldout_coupled_04  0.8     12     15   30       150   80                                                      -38.48 / -43.52 (+1.01)
heldout_coupled_09  2.5     110    140  3        30    20                             57.73 / 52.23 (+1.10)
heldout_coupled_13  7.0     12     330  3        30    20                                                      -43.21 / -38.14 (-1.01)
heldout_coupled_17  3.6     2      15   2000     150   5   327.85 / 309.40 (+1.19)    108.49 / 133.26 (-3.72)  -73.36 / -91.41 (+3.61)
heldout_coupled_26  0.3     110    40   30       150   80  24.63 / 21.33 (+1.65)
heldout_coupled_27  7.0     2      40   30       80    80                             109.71 / 101.28 (+1.67)
heldout_coupled_30  7.0     110    15   3        150   5                              65.38 / 56.23 (+1.83)    -5.99 / -0.09 (-1.18)
heldout_coupled_33  1.2     12     40   2000     30    5                                                       -35.78 / -24.03 (-2.35)
==================  ======  =====  ===  =======  ====  ==  =========================  =======================  =======================

Six of the nine have sources below both modal Z0, the region where the study
set's misses gather (15.6). The worst, heldout_coupled_17, is a low-loss line
behind 15 ohm into 2 pF, like the study set's worst pairs (study_coupled_081
and 084). The reference settled at N = 160 on every pair, and N = 5 is not
converged on 18 pairs (01, 02, 03, 04, 05, 06, 09, 13, 14, 15, 16, 18, 19,
23, 26, 27, 31 and 34), each listed with its figures by the bench's misses
file. Four pairs ran both modes in RC mode (08, 12, 22 and 24).

CPL ran on every held-out pair. Its largest differences from the modal
reference were 2623 ps in delay (heldout_coupled_22) and 2452 mV in a far-end
peak (heldout_coupled_34).

The held-out pairs have now been scored under two forms, mix/relax (run C6)
and the default form of section 1 (run C8 at 159764e). The default form was
chosen on the study set and its loss and weak-source supplements (4.7 to
4.9). The level share of 4.9 was added because a held-out run at 344fbb4 (run C7) stopped on
heldout_coupled_05 with no crossing of the aggressor, so for that part of
the model the held-out pairs are not wholly held out, although its ends were
chosen on the study set and the supplements alone and no held-out figure was
seen before run C8. The first scoring stands as recorded above.

In run C8 all 36 pairs lie inside the range and 34 lie within all three
bounds, a share of 0.944 against the sign-off row's 0.9. The share is that
of these 36 pairs, not of every pair inside the range (15.6). The figures of
both scorings are given in the table below (within, median share and worst
share, the medians of run C8 from the bench's two-digit shares).

=================================  ===========================  ===========================
Figure                             mix/relax (run C6)           Default form (run C8)
=================================  ===========================  ===========================
aggressor delay                    34, 0.071, 1.65 (26)         36, 0.03, 0.45 (33)
far-end victim peak, positive      32, 0.117, 3.72 (17)         35, 0.10, 2.31 (17)
far-end victim peak, negative      30, 0.185, 3.61 (17)         34, 0.15, 1.74 (17)
all three                          27                           34
=================================  ===========================  ===========================

The two pairs that miss in run C8 are listed below (ramp in ps). Both miss
in run C6 as well.

==================  ======  =====  ===  =======  ====  ==  =======================  =======================
Case                l (cm)  R      Rs   Cl (fF)  Ramp  N   Peak + (mV)              Peak - (mV)
==================  ======  =====  ===  =======  ====  ==  =======================  =======================
heldout_coupled_03  3.6     45     75   300      30    10                           -22.67 / -17.41 (-1.05)
heldout_coupled_17  3.6     2      15   2000     150   5   117.89 / 133.26 (-2.31)  -82.70 / -91.41 (+1.74)
==================  ======  =====  ===  =======  ====  ==  =======================  =======================

heldout_coupled_17 is a low-loss line behind 15 ohm into 2 pF, and its
aggressor delay is now within (316.39 ps against 309.40 ps, share 0.45). The
worst share, 2.31, misses the stretch row's 1.0, which gates nothing. The
reference settled at N = 160 on every pair, and N = 5 is not converged on 20
pairs (01, 02, 03, 04, 05, 06, 09, 13, 14, 15, 16, 18, 19, 20, 21, 23, 26,
27, 31 and 34), the 18 of run C6 with 20 and 21 added, each listed with its
figures by the bench's misses file. heldout_coupled_05, on which run C7
stopped, gives 3648.14 ps against 3641.80 ps at N = 10. The CPL figures are
those of run C6.

15.11 Runs
----------

The runs behind the coupled figures are listed below in the order in which
they were made, all on 2026-12-20. Runs C3 to C6 use the closed-form ramp
sums and the earliest-crossing search of the single-line speed work, and
their victim peaks are taken at the turns of the derivative. Runs C2 and C3
agree on every figure of the default form to 0.005 ps and 1.01 mV, and on the
list of misses.

=====  ==================================================  ==============================================
Run    Command and commit                                  Used for
=====  ==================================================  ==============================================
C1     ``udwaveline line-bench --cases                     paper_coupled (15.7)
       tests/cases/paper_coupled.toml --name
       paper_coupled --jobs 3``, 2f8c42e
C2     ``udwaveline line-study --cases                     the range of 15.6
       tests/cases/lines_study_coupled.toml --jobs 3``,
       2f8c42e
C3     the same as C2, 8e14064                             the study set and N-step study (15.8, 15.9)
C4     the same as C1, 8e14064                             paper_coupled again, the figures of C1
C5     ``udwaveline line-bench --cases                     the CI sample (15.8)
       tests/cases/lines_study_coupled.toml --every 6
       --name study_coupled_sample --jobs 3``, 8e14064
C6     ``udwaveline line-bench --cases                     the first scoring of the held-out pairs (15.10)
       tests/cases/lines_heldout_coupled.toml --name
       heldout_coupled --jobs 3``, ebd8ba5
C7     ``udwaveline line-bench`` on the held-out pairs'    stopped on heldout_coupled_05 with no
       file, 344fbb4                                       crossing, before any figure (4.9)
C8     ``udwaveline line-bench --cases                     the second scoring of the held-out pairs
       tests/cases/lines_heldout_coupled.toml --name       (15.10)
       heldout_coupled --misses
       build/line_misses/heldout_coupled.json --jobs
       2``, 159764e
C9     the same on lines_study_coupled.toml with           the CI sample with the default form (15.8)
       ``--every 6 --name study_coupled_sample``,
       159764e
C10    the same on paper_coupled.toml with ``--name        paper_coupled with the default form (15.7)
       paper_coupled --jobs 1``, 159764e
C11    ``udwaveline line-study --cases                     the study set and N-step study with the
       tests/cases/lines_study_coupled.toml --table        default form (4.4, 4.9, 15.6 to 15.9)
       build/final/study_coupled.csv --jobs 3``,
       159764e
C12    the same on lines_study_coupled_loss.toml,          the loss supplement (4.4, 4.9)
       159764e
C13    the same on lines_study_coupled_weak.toml,          the weak-source supplement (4.4, 4.9)
       159764e
C14    the same on                                         the attenuation sweep (4.9)
       lines_attenuation_sweep_coupled.toml, 159764e
C15    ``udwaveline line-speed --cases                     the speed bench with the default form (14.5)
       tests/cases/lines_study_coupled.toml --every 6
       --name speed_coupled``, 159764e
=====  ==================================================  ==============================================

Runs C3 and C6 were repeated at a1a3455, where the peak search also cuts its
intervals by the round trip, and at 5eef4d3, after the pole search's later
changes. Runs C3 to C6 were repeated at a783e21, where the reference N is
settled by the single line's settle_reference. Every figure was unchanged at
the digits printed.

The range of 15.6 was committed in 668b9d2, after run C2 and before run C6. A
held-out run started at 0ca1129 was stopped before it printed any figure, when
the faster sums arrived, and run C6 is the first that scored the held-out
pairs.

``make check JOBS=4`` at cd47b8f, after the moving sums of 15.2, ran
paper_coupled, the CI sample and the held-out pairs again. It gave the
figures of runs C4 to C6, the same 17 misses of the CI sample and 28 of the
held-out pairs, and a held-out share of 0.75.

Runs C7 to C15 were made on 2026-12-20 with runs T1 to T12 of section 10, in
the order given there. Run C7 came before the level share, the weak-source
supplement and the probe of its ends (run T2). Runs C8 to C10 started with
the single-line benches at 22:15:58 on 159764e, and runs C11 to C15 followed.

16. sky130 lines
================

16.1 Gate of the sky130 study set
---------------------------------

The sky130 part of the study set (met4 and met5 at minimum and three times
minimum width, 0.5 to 10 mm, ideal 50 ps ramps) is written for each corner to
a file of its own. Its CI sample, every sixth case of each corner's file from
the first, is held by a [[spec]] row at each corner that a configuration
holds. The row's figure is the share of the sample's cases within the bound
of the specification (the aggressor delay within 5% or 2 ps, and each far-end
victim peak of a pair within 5% of the reference peak or 5 mV), at the
smallest converged N of each case. The share must be at least 0.9, as for the
held-out set, and the worst share is printed beside it and gates nothing. The
gate and the model's range (section 9, every line inside it) were set in this
section before any case of the set was first scored, and neither is moved
afterwards.

16.2 Line parameters
--------------------

The sky130 lines are met4 and met5 at the minimum width and spacing of the
kit's DRC rules and at three times both. ``udwaveline line-table`` reads every
value from the kit's own files and writes lib/sky130_lines.csv, which names
its generator and the files read. A case file names a line by metal, width
class and corner, and the case loader takes R, L and C from that table.

C11 is one line's capacitance to the substrate, the area capacitance times
the width plus two perimeter fringes, and C12 the sidewall capacitance over
the spacing plus its offset, all from the extract section of the Magic tech
file (style ngspice). A single line takes C11 alone, because it has no
neighbour.

The kit gives no inductance, so R and L are those of the loop that the line
makes with the kit's OpenLane power grid, at 7 GHz (0.35 / tr with tr the 0
to 100% time of the study set's 50 ps ramp, where its 10 to 90% time would
give 8.75 GHz), because the first reference paper takes line parameters at a
specified high frequency (Section III). The met5 figures depend strongly on
that frequency, because its return is mostly the resistive met1 rails: at DC
the loop R of met5 at minimum width is 24.7% lower and at 1 GHz its L 29.3%
higher, while met4 moves by under 0.1% from DC to 20 GHz. On each side of the
line, half a strap pitch away, lies a VPWR and VGND strap pair of the line's
own metal (two 1.6 um straps 1.7 um apart, centred 76.8 um away on met4 and
76.59 um away on met5). A horizontal met5 route also runs over the met1 rails
of the cell rows (0.48 um wide at a 2.72 um pitch, about 4 um below it),
which are parallel to it, while a vertical met4 route crosses them. Every
conductor is a long rectangular bar with the closed-form partial inductances
of the filament formula at the exact geometric mean distance of the two
cross-sections, and the per-um resistance of its own layer's kit resistor
model (sky130_fd_pr__res_generic_m1, _m4 and _m5 of the combined library's tt
section, the width less twice its bias, tc1, tc2 and tref of 30 C) at the
corner's temperature. The returns are tied at both ends and share the current
as their impedance at 7 GHz sets it, in a 2-D solve with uniform current in
each bar, so skin effect is not modelled. A pair is solved for its even and
odd drives, and R11 = (R_even + R_odd) / 2, R12 = (R_even - R_odd) / 2, with
L11 and L12 the same way. The rails add nothing to C, and the rails beyond
the straps, other routing and the substrate are not drawn. With the rails
shifted by half their pitch no met5 figure moves by more than 0.083%. A 0.5 mm
line's loop inductance lies 2.05% to 2.72% below the long-line figure on met4
and 0.64% to 1.00% below it on met5, and a 10 mm line's 0.03% to 0.14% below.

The table below gives the figures at 27 C. R and L at the other corners are in
the table file, and every figure at 150 C extrapolates the kit's models.

=====  =====  ====  ====  ========  ========  =========  =========  =======  =======
Metal  Width  W     S     R single  L single  R11 / R12  L11 / L12  C11      C12
              (um)  (um)  (ohm/um)  (pH/um)   (ohm/um)   (pH/um)    (aF/um)  (aF/um)
=====  =====  ====  ====  ========  ========  =========  =========  =======  =======
met4   min    0.3   0.3   0.17278   1.4766    0.17278 /  1.4766 /   75.886   108.046
                                              0.00723    1.2837
met4   x3     0.9   0.9   0.05926   1.3925    0.05926 /  1.3924 /   80.938   63.946
                                              0.00723    1.0870
met5   min    1.6   1.6   0.02709   0.7074    0.02709 /  0.7074 /   87.812   73.810
                                              0.00895    0.3882
met5   x3     4.8   4.8   0.01481   0.5576    0.01481 /  0.5576 /   108.036  29.245
                                              0.00817    0.1810
=====  =====  ====  ====  ========  ========  =========  =========  =======  =======

The single line's loop R at each corner is given below.

======  =====  ==========  ==========  ==========  =======================
Metal   Width  -40 C       27 C        125 C       150 C (extrapolated)
======  =====  ==========  ==========  ==========  =======================
met4    min    0.132073    0.172782    0.230142    0.244360
met4    x3     0.045298    0.0592597   0.0789321   0.0838081
met5    min    0.0218989   0.0270907   0.0342238   0.0359669
met5    x3     0.0125565   0.0148075   0.017787    0.0184987
======  =====  ==========  ==========  ==========  =======================

The return was first drawn as one strap each side with no resistance and no
rails. The review of this step showed that to be wrong (findings 58 to 60 of
the design review), and the pairs' first scoring of 16.5 used it. Against
that first table the present one lowers met5's loop inductance by 48% to 54%
and the even mode's by 55% to 64%, and raises met5's loop R by 50% to 156%.

The unit tests hold R of met5 at minimum width at 27 and 150 C to a hand
calculation and to ngspice running the kit's own resistor model, C11 and C12
of met4 at minimum width to a hand sum of the tech file's terms, the partial
inductance of one bar to Grover's closed form (1409.78 against 1410.14 pH,
0.026%), two bars and a line with one strap pair to the closed form by hand,
the DC limit of the loop R by hand, and the met5 network at 7 GHz to ngspice
running the same bars as coupled inductors (0.70742 pH/um).

16.3 Capacitance against Magic
------------------------------

``udwaveline line-cap`` draws a single 100 um line and a 100 um pair of each
metal and width in Magic with the kit's tech file, extracts them with every
capacitance kept and compares the capacitance per um with the table. The
figures are Magic's totals over 100 um, so they hold the fringe of the two end
edges, whose share is printed beside each. make check runs it (under 3 s),
and the figures below are from run S5 (16.6).

======  =====  ===========  ===========  ===========  ===========  ===========
Metal   Width  Single line  Pair, each   Coupling     Pair, total  Table
               to ground    to ground                              C11 / C12
======  =====  ===========  ===========  ===========  ===========  ===========
met4    min    76.11        40.60        108.05       148.65       75.89 / 108.05
met4    x3     81.60        48.43        63.95        112.38       80.94 / 63.95
met5    min    89.06        55.14        73.81        128.95       87.81 / 73.81
met5    x3     111.77       86.40        29.25        115.65       108.04 / 29.25
======  =====  ===========  ===========  ===========  ===========  ===========

The single line agrees within 3.5%, most of it the end edges (0.3% to 3.3%),
and the coupling agrees exactly, because Magic uses the same sidewall term.
Each line of a pair has 20% to 46% less capacitance to ground than C11, and
15.8% to 22.4% less in total. Magic shields the fringe of the edge that faces
the neighbour, which the table's sum counts whole. The eight pair figures
stand on signoff/pending with their errors, and the table is not adjusted to
the extraction. Note that Magic reads the same tech-file figures, so this is a
check of how they are summed, not of the figures themselves.

16.4 Study set
--------------

The sky130 study set holds 240 single lines and 240 pairs at each corner:
met4 and met5 at both widths, 0.5, 1, 2, 5 and 10 mm, sources of 25, 50, 100
and 200 ohm and loads of 10 fF, 100 fF and 1 pF, each driven by an ideal 50 ps
ramp. Each pair is symmetric, with the victim held quiet through the same
source. The single lines run against LTRA and the pairs against the two modal
LTRA runs, with CPL beside them, and LTRA takes its RC mode where the window
passes its limit (section 6). Every case is evaluated at its smallest
converged N, and every figure at tt_150C_1v80 extrapolates the kit's models.
The figures below are from runs S3 to S6 on the present table. The table
below gives the single lines.

==============  ======  ======  ================  ===========================================
Corner          Within  Misses  Median error      Worst case
==============  ======  ======  ================  ===========================================
tt_n40C_1v80    240     0       0.63% (0.42 ps)   sky130_single_n40C_091, +4.78% (+1.45 ps)
tt_027C_1v80    240     0       0.61% (0.39 ps)   sky130_single_027C_224, +3.57% (+1.73 ps)
tt_125C_1v80    240     0       0.51% (0.40 ps)   sky130_single_125C_025, +2.95% (+10.56 ps)
tt_150C_1v80    240     0       0.53% (0.40 ps)   sky130_single_150C_192, -3.54% (-1.13 ps)
==============  ======  ======  ================  ===========================================

The pairs are given below. A pair is within when its aggressor delay and both
far-end victim peaks are each within their bound. The worst figure of each
kind is the one with the largest share of its bound, with its case number.

==============  ======  ======  ===================  =========================  =========================
Corner          Within  Misses  Aggressor delay,     Positive victim peak,      Negative victim peak,
                                median and worst     median and worst           median and worst
==============  ======  ======  ===================  =========================  =========================
tt_n40C_1v80    203     37      0.41%, -2.98%        0.93 mV, -15.10 mV (079)   0.58 mV, +19.08 mV (070)
                                (-1.34 ps, 070)
tt_027C_1v80    211     29      0.44%, +2.98%        0.91 mV, -12.19 mV (079)   0.65 mV, +16.69 mV (070)
                                (+3.34 ps, 102)
tt_125C_1v80    218     22      0.38%, +2.48%        0.75 mV, -7.54 mV (134)    0.62 mV, +11.27 mV (081)
                                (+1.09 ps, 091)
tt_150C_1v80    220     20      0.37%, +2.40%        0.82 mV, -7.46 mV (134)    0.61 mV, -12.70 mV (223)
                                (+1.09 ps, 091)
==============  ======  ======  ===================  =========================  =========================

Over the single lines N = 5 is converged on 181 to 186 of each corner's 240,
and N = 10, 20 or 40 serves the rest. Over the pairs N = 5 is converged on 97
to 109, and the rest need N = 10 to 80 (two or three pairs N = 160 at 27 C
and above), because the odd mode's short flight (4 to 80 ps) leaves a step
pattern on the victim at tr / N = 10 ps. CPL ran beside the modal runs and is
far off on these lossy pairs (median delay difference 21 to 35 ps, far-end
peaks 61 to 82 mV), and it stopped on 2 pairs of each corner with "Timestep
too small" or no 50% crossing. It is reported and never held to a bound.

16.5 Where the pairs miss
-------------------------

No sky130 pair misses on its aggressor delay. Every miss is a far-end victim
peak. The CI samples give 33 of 40 pairs within at tt_n40C_1v80, 35 of 40 at
tt_027C_1v80 and tt_125C_1v80 and 37 of 40 at tt_150C_1v80 (shares 0.825,
0.875, 0.875 and 0.925), and the whole files 0.846, 0.879, 0.908 and 0.917.
The share rows of 16.1 would fail at three corners and are not added. Each
missing pair of the samples stands on signoff/pending with its error, and
the pending list holds the rows as not built. The rework of the coupled model
for these pairs is open.

The misses lie mostly behind 25 ohm sources, far below the even mode's Z0
(83 to 191 ohm), where the far end rings over several round trips. On the
even mode of sky130_coupled_027C_079 (1 mm of met4 at three times minimum
width, 25 ohm, 10 fF, Z0 175 ohm, tf 14.2 ps, A 0.827) LTRA gives 0.973,
1.106 and 1.210 V at 50, 58 and 66 ps against 0.948, 1.084 and 1.178 V from
the model, so the victim's positive peak comes out at +100.66 mV against
+113.31 mV. No edge or plateau variant of 4.4 reaches 36 of the 40 pairs of
the sample at tt_027C_1v80 at N = 160 (the best give 34).

Two probes on unmerged branches bound what a rework can reach. A lattice
whose fronts carry the RLC line's own climb behind them (the telegrapher's
solution, with a real Z0 in the reflection coefficients, branch lossy at
d30b376) follows the even modes of the first table to within 40 mV where the
default form was 120 to 250 mV off, but is 27 to 334 mV off on the odd modes,
and on the present table it is worse than the default form on every mode of
the misses above. An edge that adds the rest of the line's exact response by
a numerical inverse transform (branch lossy at 4a4fcb2) puts every pair of
the four samples within on the first table. It is not the travelling-wave
approximation and is not used.

The pairs were first scored on the first table (section 16.2), with the
return through one strap each side and no return resistance. That gave 26 of
40 within at tt_n40C_1v80 and tt_027C_1v80 and 29 of 40 at tt_125C_1v80 and
tt_150C_1v80 (runs S1 and S2). The review of the step then showed the table's
return to be wrong (findings 58 to 60), and the figures above are those of
the corrected table. The gate and the model's range were not moved.

16.6 Runs
---------

The runs behind this section are listed below, all made on 2026-12-21.

=====  ====================================================  ==========================================
Run    Command and commit                                    Used for
=====  ====================================================  ==========================================
S1     ``udwaveline line-bench --cases                       first scoring of the CI samples, on the
       tests/cases/lines_sky130_coupled_<corner>.toml        first table (16.5)
       --every 6 --jobs 2`` at each corner, 9353c46
S2     ``udwaveline line-study`` on the eight sky130 files,  the first table's whole files, and the
       58fc3d4 (e0679f5 for the pairs at tt_125C_1v80)       pole search's stop on sky130_coupled_125C_033
S3     ``udwaveline line-bench`` on both kinds at each       the CI samples and their pending rows
       corner, every sixth case, 92b112b
S4     ``udwaveline line-study --cases                       the whole files (16.4)
       tests/cases/lines_sky130_<kind>_<corner>.toml
       --jobs 3`` for each kind and corner, 92b112b
S5     ``udwaveline line-cap``, run by ``make check`` in CI  16.3
       on a clean clone of 3de1d2d
S6     ``udwaveline inductance-study`` on the four sky130    the inductance rule's datasheet
       single files and lines_study_single.toml, 3de1813
=====  ====================================================  ==========================================
