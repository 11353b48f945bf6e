# Single weak-source supplement to the study set, written by
# tests/cases/write_line_cases.py
#
# The paper's L and C, as L11 and C11 + C12, are used (Table II of the first
# reference paper, measured column, read from its copy in tests/fixtures/).
# The study set's sources stop at 200 ohm, while a quiet victim held by a
# weak cell sees several kohm, and the far end of a line of low loss behind
# such a source climbs over many round trips.
# These lines take the study set's lengths, loads and ramp (0.5, 1.7 and 5
# cm; 10 fF, 100 fF and 1 pF; 50 ps), the paper's R11, 30 ohm/cm and the
# loss supplement's R for A of 0.93 and 0.97, and sources of 470, 1500, 4700
# and 12000 ohm, so that no value is one of the held-out files'.
#
# Resistance (ohm/cm) by length: the paper's, then A of 0.93 and 0.97, then 30.
#
#   0.5 cm      paper     18.1     7.59       30
#   1.7 cm      paper     5.32     2.23       30
#   5 cm        paper     1.81    0.759       30
#
# Cases run by length, then resistance. Block b (0 to 11) holds four cases,
# one per source in rising order, and the case of source s (0 to 3) takes
# load (b + s) mod 3 of 10 fF, 100 fF and 1 pF. The points were chosen and
# committed before any TWA or LTRA figure on them existed.

kind       = "single"
parameters = "paper"

[[case]]
name = "weak_single_001"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 470
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_002"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 1500
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_003"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_004"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_005"
length_cm = 0.5
r_ohm_per_cm = 18.1
source_ohm = 470
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_006"
length_cm = 0.5
r_ohm_per_cm = 18.1
source_ohm = 1500
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_007"
length_cm = 0.5
r_ohm_per_cm = 18.1
source_ohm = 4700
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_008"
length_cm = 0.5
r_ohm_per_cm = 18.1
source_ohm = 12000
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_009"
length_cm = 0.5
r_ohm_per_cm = 7.59
source_ohm = 470
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_010"
length_cm = 0.5
r_ohm_per_cm = 7.59
source_ohm = 1500
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_011"
length_cm = 0.5
r_ohm_per_cm = 7.59
source_ohm = 4700
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_012"
length_cm = 0.5
r_ohm_per_cm = 7.59
source_ohm = 12000
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_013"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 470
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_014"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 1500
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_015"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_016"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_017"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 470
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_018"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 1500
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_019"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 4700
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_020"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 12000
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_021"
length_cm = 1.7
r_ohm_per_cm = 5.32
source_ohm = 470
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_022"
length_cm = 1.7
r_ohm_per_cm = 5.32
source_ohm = 1500
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_023"
length_cm = 1.7
r_ohm_per_cm = 5.32
source_ohm = 4700
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_024"
length_cm = 1.7
r_ohm_per_cm = 5.32
source_ohm = 12000
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_025"
length_cm = 1.7
r_ohm_per_cm = 2.23
source_ohm = 470
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_026"
length_cm = 1.7
r_ohm_per_cm = 2.23
source_ohm = 1500
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_027"
length_cm = 1.7
r_ohm_per_cm = 2.23
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_028"
length_cm = 1.7
r_ohm_per_cm = 2.23
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_029"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 470
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_030"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 1500
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_031"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 4700
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_032"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 12000
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_033"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 470
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_034"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 1500
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_035"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 4700
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_036"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 12000
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_037"
length_cm = 5
r_ohm_per_cm = 1.81
source_ohm = 470
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_038"
length_cm = 5
r_ohm_per_cm = 1.81
source_ohm = 1500
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_039"
length_cm = 5
r_ohm_per_cm = 1.81
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_040"
length_cm = 5
r_ohm_per_cm = 1.81
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_041"
length_cm = 5
r_ohm_per_cm = 0.759
source_ohm = 470
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_042"
length_cm = 5
r_ohm_per_cm = 0.759
source_ohm = 1500
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_043"
length_cm = 5
r_ohm_per_cm = 0.759
source_ohm = 4700
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_044"
length_cm = 5
r_ohm_per_cm = 0.759
source_ohm = 12000
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_045"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 470
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_single_046"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 1500
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_single_047"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 4700
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_single_048"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 12000
load_ff = 1000
ramp_ps = 50
