# Single loss supplement to the study set, written by
# tests/cases/write_line_cases.py
#
# The paper's L and C, as L11 and C11 + C12, are used (Table II of the first
# reference paper, measured column, read from its copy in tests/fixtures/).
# The study set holds no line whose attenuation A = exp(-l R / (2 Z0))
# lies between 0.90 and 0.98, so a plateau graded by A cannot be chosen on
# it.
# These lines fill that range. They take the study set's lengths, sources,
# loads and ramp (0.5, 1.7 and 5 cm; 25, 50, 100 and 200 ohm; 10 fF, 100 fF
# and 1 pF; 50 ps), and a per-cm R for each length and target A of 0.91,
# 0.93, 0.95 and 0.97, so that no value is one of the held-out files'.
#
# R = 2 Z0 (-ln A) / l with Z0 = sqrt(L11 / (C11 + C12)) = 62.26 ohm, to
# three significant figures, which moves A by less than 0.0002.
#
# Resistance (ohm/cm) by length and target A:
#
#   length     0.91    0.93    0.95    0.97
#   0.5 cm      23.5    18.1    12.8    7.59
#   1.7 cm      6.91    5.32    3.76    2.23
#   5 cm        2.35    1.81    1.28   0.759
#
# Cases run by length, then target A. Block b (0 to 11) holds four cases,
# one per source in rising order, and the case of source s (0 to 3) takes
# load (b + s) mod 3 of 10 fF, 100 fF and 1 pF, so every block meets every
# source and each source and load pair appears four times. The points were
# chosen and committed before any TWA or LTRA figure on them existed.

kind       = "single"
parameters = "paper"

[[case]]
name = "loss_single_001"
length_cm = 0.5
r_ohm_per_cm = 23.5
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_002"
length_cm = 0.5
r_ohm_per_cm = 23.5
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_003"
length_cm = 0.5
r_ohm_per_cm = 23.5
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_004"
length_cm = 0.5
r_ohm_per_cm = 23.5
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_005"
length_cm = 0.5
r_ohm_per_cm = 18.1
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_006"
length_cm = 0.5
r_ohm_per_cm = 18.1
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_007"
length_cm = 0.5
r_ohm_per_cm = 18.1
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_008"
length_cm = 0.5
r_ohm_per_cm = 18.1
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_009"
length_cm = 0.5
r_ohm_per_cm = 12.8
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_010"
length_cm = 0.5
r_ohm_per_cm = 12.8
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_011"
length_cm = 0.5
r_ohm_per_cm = 12.8
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_012"
length_cm = 0.5
r_ohm_per_cm = 12.8
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_013"
length_cm = 0.5
r_ohm_per_cm = 7.59
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_014"
length_cm = 0.5
r_ohm_per_cm = 7.59
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_015"
length_cm = 0.5
r_ohm_per_cm = 7.59
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_016"
length_cm = 0.5
r_ohm_per_cm = 7.59
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_017"
length_cm = 1.7
r_ohm_per_cm = 6.91
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_018"
length_cm = 1.7
r_ohm_per_cm = 6.91
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_019"
length_cm = 1.7
r_ohm_per_cm = 6.91
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_020"
length_cm = 1.7
r_ohm_per_cm = 6.91
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_021"
length_cm = 1.7
r_ohm_per_cm = 5.32
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_022"
length_cm = 1.7
r_ohm_per_cm = 5.32
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_023"
length_cm = 1.7
r_ohm_per_cm = 5.32
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_024"
length_cm = 1.7
r_ohm_per_cm = 5.32
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_025"
length_cm = 1.7
r_ohm_per_cm = 3.76
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_026"
length_cm = 1.7
r_ohm_per_cm = 3.76
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_027"
length_cm = 1.7
r_ohm_per_cm = 3.76
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_028"
length_cm = 1.7
r_ohm_per_cm = 3.76
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_029"
length_cm = 1.7
r_ohm_per_cm = 2.23
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_030"
length_cm = 1.7
r_ohm_per_cm = 2.23
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_031"
length_cm = 1.7
r_ohm_per_cm = 2.23
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_032"
length_cm = 1.7
r_ohm_per_cm = 2.23
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_033"
length_cm = 5
r_ohm_per_cm = 2.35
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_034"
length_cm = 5
r_ohm_per_cm = 2.35
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_035"
length_cm = 5
r_ohm_per_cm = 2.35
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_036"
length_cm = 5
r_ohm_per_cm = 2.35
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_037"
length_cm = 5
r_ohm_per_cm = 1.81
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_038"
length_cm = 5
r_ohm_per_cm = 1.81
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_039"
length_cm = 5
r_ohm_per_cm = 1.81
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_040"
length_cm = 5
r_ohm_per_cm = 1.81
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_041"
length_cm = 5
r_ohm_per_cm = 1.28
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_042"
length_cm = 5
r_ohm_per_cm = 1.28
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_043"
length_cm = 5
r_ohm_per_cm = 1.28
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_044"
length_cm = 5
r_ohm_per_cm = 1.28
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_045"
length_cm = 5
r_ohm_per_cm = 0.759
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_single_046"
length_cm = 5
r_ohm_per_cm = 0.759
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_single_047"
length_cm = 5
r_ohm_per_cm = 0.759
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_single_048"
length_cm = 5
r_ohm_per_cm = 0.759
source_ohm = 200
load_ff = 1000
ramp_ps = 50
