# Coupled weak-source supplement to the study set, written by
# tests/cases/write_line_cases.py
#
# The paper's L and C and its coupling terms R12, L12 and C12 are used (Table
# II of the first reference paper, measured column, read from its copy in
# tests/fixtures/).
# The study set's sources stop at 200 ohm, while a quiet victim held by a
# weak cell sees several kohm, and the far end of a line of low loss behind
# such a source climbs over many round trips.
# These pairs take the study set's lengths, loads and ramp (0.5, 1.7 and 5
# cm; 10 fF, 100 fF and 1 pF; 50 ps), the paper's R11, 30 ohm/cm and the
# loss supplement's R for A of 0.93 and 0.97, and sources of 470, 1500, 4700
# and 12000 ohm, so that no value is one of the held-out files'.
#
# Resistance (ohm/cm) by length: the paper's, then A of 0.93 and 0.97, then 30.
#
#   0.5 cm      paper     17.9      7.5       30
#   1.7 cm      paper     5.26     2.21       30
#   5 cm        paper      1.8     0.76       30
#
# Cases run by length, then resistance. Block b (0 to 11) holds four cases,
# one per source in rising order, and the case of source s (0 to 3) takes
# load (b + s) mod 3 of 10 fF, 100 fF and 1 pF. The points were chosen and
# committed before any TWA or LTRA figure on them existed.

kind       = "coupled"
parameters = "paper"

[[case]]
name = "weak_coupled_001"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 470
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_002"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 1500
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_003"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_004"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_005"
length_cm = 0.5
r_ohm_per_cm = 17.9
source_ohm = 470
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_006"
length_cm = 0.5
r_ohm_per_cm = 17.9
source_ohm = 1500
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_007"
length_cm = 0.5
r_ohm_per_cm = 17.9
source_ohm = 4700
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_008"
length_cm = 0.5
r_ohm_per_cm = 17.9
source_ohm = 12000
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_009"
length_cm = 0.5
r_ohm_per_cm = 7.5
source_ohm = 470
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_010"
length_cm = 0.5
r_ohm_per_cm = 7.5
source_ohm = 1500
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_011"
length_cm = 0.5
r_ohm_per_cm = 7.5
source_ohm = 4700
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_012"
length_cm = 0.5
r_ohm_per_cm = 7.5
source_ohm = 12000
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_013"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 470
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_014"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 1500
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_015"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_016"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_017"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 470
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_018"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 1500
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_019"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 4700
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_020"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 12000
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_021"
length_cm = 1.7
r_ohm_per_cm = 5.26
source_ohm = 470
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_022"
length_cm = 1.7
r_ohm_per_cm = 5.26
source_ohm = 1500
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_023"
length_cm = 1.7
r_ohm_per_cm = 5.26
source_ohm = 4700
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_024"
length_cm = 1.7
r_ohm_per_cm = 5.26
source_ohm = 12000
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_025"
length_cm = 1.7
r_ohm_per_cm = 2.21
source_ohm = 470
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_026"
length_cm = 1.7
r_ohm_per_cm = 2.21
source_ohm = 1500
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_027"
length_cm = 1.7
r_ohm_per_cm = 2.21
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_028"
length_cm = 1.7
r_ohm_per_cm = 2.21
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_029"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 470
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_030"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 1500
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_031"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 4700
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_032"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 12000
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_033"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 470
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_034"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 1500
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_035"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 4700
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_036"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 12000
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_037"
length_cm = 5
r_ohm_per_cm = 1.8
source_ohm = 470
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_038"
length_cm = 5
r_ohm_per_cm = 1.8
source_ohm = 1500
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_039"
length_cm = 5
r_ohm_per_cm = 1.8
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_040"
length_cm = 5
r_ohm_per_cm = 1.8
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_041"
length_cm = 5
r_ohm_per_cm = 0.76
source_ohm = 470
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_042"
length_cm = 5
r_ohm_per_cm = 0.76
source_ohm = 1500
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_043"
length_cm = 5
r_ohm_per_cm = 0.76
source_ohm = 4700
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_044"
length_cm = 5
r_ohm_per_cm = 0.76
source_ohm = 12000
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_045"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 470
load_ff = 1000
ramp_ps = 50

[[case]]
name = "weak_coupled_046"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 1500
load_ff = 10
ramp_ps = 50

[[case]]
name = "weak_coupled_047"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 4700
load_ff = 100
ramp_ps = 50

[[case]]
name = "weak_coupled_048"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 12000
load_ff = 1000
ramp_ps = 50
