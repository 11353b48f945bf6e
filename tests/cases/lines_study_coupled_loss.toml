# Coupled loss supplement to the study set, written by
# tests/cases/write_line_cases.py
#
# The paper's L and C and its coupling terms R12, L12 and C12 are used (Table
# II of the first reference paper, measured column, read from its copy in
# tests/fixtures/).
# The study set holds no mode of a pair whose attenuation A = exp(-l R / (2 Z0))
# lies between 0.90 and 0.98, so a plateau graded by A cannot be chosen on
# it.
# These pairs fill that range. They take the study set's lengths, sources,
# loads and ramp (0.5, 1.7 and 5 cm; 25, 50, 100 and 200 ohm; 10 fF, 100 fF
# and 1 pF; 50 ps), and a per-cm R for each length and target A of 0.91,
# 0.93, 0.95 and 0.97, so that no value is one of the held-out files'.
#
# r_ohm_per_cm is R11, and R12 is the paper's. R11 sets the mean of the
# two modes' ln A to ln of the target, with the even mode (R11 + R12, Z0 =
# 71.34 ohm) and the odd mode (R11 - R12, Z0 = 54.04 ohm) of the modal split,
# to three significant figures. The modes' A then run from 0.899 (odd, 0.5
# and 1.7 cm at 0.91) to 0.974 (even, 0.5 cm at 0.97), the even mode above
# the target and the odd mode below it.
#
# Resistance (ohm/cm) by length and target A:
#
#   length     0.91    0.93    0.95    0.97
#   0.5 cm      23.2    17.9    12.6     7.5
#   1.7 cm      6.83    5.26    3.72    2.21
#   5 cm        2.33     1.8    1.27    0.76
#
# Cases run by length, then target A. Block b (0 to 11) holds four cases,
# one per source in rising order, and the case of source s (0 to 3) takes
# load (b + s) mod 3 of 10 fF, 100 fF and 1 pF, so every block meets every
# source and each source and load pair appears four times. The points were
# chosen and committed before any TWA or LTRA figure on them existed.

kind       = "coupled"
parameters = "paper"

[[case]]
name = "loss_coupled_001"
length_cm = 0.5
r_ohm_per_cm = 23.2
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_002"
length_cm = 0.5
r_ohm_per_cm = 23.2
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_003"
length_cm = 0.5
r_ohm_per_cm = 23.2
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_004"
length_cm = 0.5
r_ohm_per_cm = 23.2
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_005"
length_cm = 0.5
r_ohm_per_cm = 17.9
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_006"
length_cm = 0.5
r_ohm_per_cm = 17.9
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_007"
length_cm = 0.5
r_ohm_per_cm = 17.9
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_008"
length_cm = 0.5
r_ohm_per_cm = 17.9
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_009"
length_cm = 0.5
r_ohm_per_cm = 12.6
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_010"
length_cm = 0.5
r_ohm_per_cm = 12.6
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_011"
length_cm = 0.5
r_ohm_per_cm = 12.6
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_012"
length_cm = 0.5
r_ohm_per_cm = 12.6
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_013"
length_cm = 0.5
r_ohm_per_cm = 7.5
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_014"
length_cm = 0.5
r_ohm_per_cm = 7.5
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_015"
length_cm = 0.5
r_ohm_per_cm = 7.5
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_016"
length_cm = 0.5
r_ohm_per_cm = 7.5
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_017"
length_cm = 1.7
r_ohm_per_cm = 6.83
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_018"
length_cm = 1.7
r_ohm_per_cm = 6.83
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_019"
length_cm = 1.7
r_ohm_per_cm = 6.83
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_020"
length_cm = 1.7
r_ohm_per_cm = 6.83
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_021"
length_cm = 1.7
r_ohm_per_cm = 5.26
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_022"
length_cm = 1.7
r_ohm_per_cm = 5.26
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_023"
length_cm = 1.7
r_ohm_per_cm = 5.26
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_024"
length_cm = 1.7
r_ohm_per_cm = 5.26
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_025"
length_cm = 1.7
r_ohm_per_cm = 3.72
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_026"
length_cm = 1.7
r_ohm_per_cm = 3.72
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_027"
length_cm = 1.7
r_ohm_per_cm = 3.72
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_028"
length_cm = 1.7
r_ohm_per_cm = 3.72
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_029"
length_cm = 1.7
r_ohm_per_cm = 2.21
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_030"
length_cm = 1.7
r_ohm_per_cm = 2.21
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_031"
length_cm = 1.7
r_ohm_per_cm = 2.21
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_032"
length_cm = 1.7
r_ohm_per_cm = 2.21
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_033"
length_cm = 5
r_ohm_per_cm = 2.33
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_034"
length_cm = 5
r_ohm_per_cm = 2.33
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_035"
length_cm = 5
r_ohm_per_cm = 2.33
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_036"
length_cm = 5
r_ohm_per_cm = 2.33
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_037"
length_cm = 5
r_ohm_per_cm = 1.8
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_038"
length_cm = 5
r_ohm_per_cm = 1.8
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_039"
length_cm = 5
r_ohm_per_cm = 1.8
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_040"
length_cm = 5
r_ohm_per_cm = 1.8
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_041"
length_cm = 5
r_ohm_per_cm = 1.27
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_042"
length_cm = 5
r_ohm_per_cm = 1.27
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_043"
length_cm = 5
r_ohm_per_cm = 1.27
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_044"
length_cm = 5
r_ohm_per_cm = 1.27
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_045"
length_cm = 5
r_ohm_per_cm = 0.76
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "loss_coupled_046"
length_cm = 5
r_ohm_per_cm = 0.76
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "loss_coupled_047"
length_cm = 5
r_ohm_per_cm = 0.76
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "loss_coupled_048"
length_cm = 5
r_ohm_per_cm = 0.76
source_ohm = 200
load_ff = 1000
ramp_ps = 50
