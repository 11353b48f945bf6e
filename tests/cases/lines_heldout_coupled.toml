# Coupled held-out line cases, written by tests/cases/write_line_cases.py
#
# The paper's L and C and its coupling terms R12, L12 and C12 are used (Table
# II of the first reference paper, measured column, read from its copy in
# tests/fixtures/).
# Lengths, per-cm resistances, sources and loads all differ from every value
# of the study set (0.5, 1.7 and 5 cm; 0.52, 30 and 300 ohm/cm; 25, 50, 100
# and 200 ohm; 10 fF, 100 fF and 1 pF).
#
# Values:
#   length       0.3, 0.8, 1.2, 2.5, 3.6 and 7.0 cm
#   resistance   2 ohm/cm (low loss), 12, 45 and 110 ohm/cm; l R runs from
#                0.6 to 770 ohm over the cases, past twice Z0 (about 125 ohm)
#   source       15, 40, 75, 140, 330, 820, 2200, 5600 and 13920 ohm
#   load         3, 30, 300 and 2000 fF
#   ramp         30, 80 and 150 ps
#
# The largest source, 13.92 kohm, is the largest holding resistance of the
# eight cells at any corner: nor3_1 held high at tt_n40C_1v80 in
# lib/holding_resistance.csv (a 100 mV chord of a DC sweep of the output),
# first committed in 534933a and written again, unchanged, by make library
# at commit bbfe513.
#
# Each value appears equally often over the 36 cases, and the axes are
# paired by independent shuffles (numpy default_rng, seed 20261221). The
# points were chosen and committed before any TWA figure on them existed,
# and none is added, moved or dropped after a result is known.

kind       = "coupled"
parameters = "paper"

[[case]]
name = "heldout_coupled_01"
length_cm = 1.2
r_ohm_per_cm = 2
source_ohm = 330
load_ff = 3
ramp_ps = 30

[[case]]
name = "heldout_coupled_02"
length_cm = 3.6
r_ohm_per_cm = 12
source_ohm = 2200
load_ff = 30
ramp_ps = 80

[[case]]
name = "heldout_coupled_03"
length_cm = 3.6
r_ohm_per_cm = 45
source_ohm = 75
load_ff = 300
ramp_ps = 30

[[case]]
name = "heldout_coupled_04"
length_cm = 0.8
r_ohm_per_cm = 12
source_ohm = 15
load_ff = 30
ramp_ps = 150

[[case]]
name = "heldout_coupled_05"
length_cm = 0.8
r_ohm_per_cm = 2
source_ohm = 5600
load_ff = 30
ramp_ps = 80

[[case]]
name = "heldout_coupled_06"
length_cm = 0.8
r_ohm_per_cm = 45
source_ohm = 75
load_ff = 300
ramp_ps = 30

[[case]]
name = "heldout_coupled_07"
length_cm = 1.2
r_ohm_per_cm = 110
source_ohm = 15
load_ff = 2000
ramp_ps = 80

[[case]]
name = "heldout_coupled_08"
length_cm = 2.5
r_ohm_per_cm = 45
source_ohm = 13920
load_ff = 3
ramp_ps = 30

[[case]]
name = "heldout_coupled_09"
length_cm = 2.5
r_ohm_per_cm = 110
source_ohm = 140
load_ff = 3
ramp_ps = 30

[[case]]
name = "heldout_coupled_10"
length_cm = 7
r_ohm_per_cm = 45
source_ohm = 40
load_ff = 2000
ramp_ps = 150

[[case]]
name = "heldout_coupled_11"
length_cm = 7
r_ohm_per_cm = 12
source_ohm = 140
load_ff = 2000
ramp_ps = 80

[[case]]
name = "heldout_coupled_12"
length_cm = 0.8
r_ohm_per_cm = 110
source_ohm = 13920
load_ff = 300
ramp_ps = 80

[[case]]
name = "heldout_coupled_13"
length_cm = 7
r_ohm_per_cm = 12
source_ohm = 330
load_ff = 3
ramp_ps = 30

[[case]]
name = "heldout_coupled_14"
length_cm = 0.3
r_ohm_per_cm = 2
source_ohm = 75
load_ff = 300
ramp_ps = 30

[[case]]
name = "heldout_coupled_15"
length_cm = 0.3
r_ohm_per_cm = 45
source_ohm = 140
load_ff = 300
ramp_ps = 150

[[case]]
name = "heldout_coupled_16"
length_cm = 2.5
r_ohm_per_cm = 2
source_ohm = 820
load_ff = 30
ramp_ps = 30

[[case]]
name = "heldout_coupled_17"
length_cm = 3.6
r_ohm_per_cm = 2
source_ohm = 15
load_ff = 2000
ramp_ps = 150

[[case]]
name = "heldout_coupled_18"
length_cm = 7
r_ohm_per_cm = 2
source_ohm = 330
load_ff = 3
ramp_ps = 150

[[case]]
name = "heldout_coupled_19"
length_cm = 0.3
r_ohm_per_cm = 45
source_ohm = 140
load_ff = 3
ramp_ps = 80

[[case]]
name = "heldout_coupled_20"
length_cm = 0.3
r_ohm_per_cm = 110
source_ohm = 75
load_ff = 300
ramp_ps = 80

[[case]]
name = "heldout_coupled_21"
length_cm = 3.6
r_ohm_per_cm = 12
source_ohm = 2200
load_ff = 300
ramp_ps = 150

[[case]]
name = "heldout_coupled_22"
length_cm = 3.6
r_ohm_per_cm = 110
source_ohm = 13920
load_ff = 30
ramp_ps = 80

[[case]]
name = "heldout_coupled_23"
length_cm = 2.5
r_ohm_per_cm = 2
source_ohm = 820
load_ff = 3
ramp_ps = 30

[[case]]
name = "heldout_coupled_24"
length_cm = 2.5
r_ohm_per_cm = 45
source_ohm = 13920
load_ff = 2000
ramp_ps = 80

[[case]]
name = "heldout_coupled_25"
length_cm = 0.8
r_ohm_per_cm = 110
source_ohm = 5600
load_ff = 30
ramp_ps = 150

[[case]]
name = "heldout_coupled_26"
length_cm = 0.3
r_ohm_per_cm = 110
source_ohm = 40
load_ff = 30
ramp_ps = 150

[[case]]
name = "heldout_coupled_27"
length_cm = 7
r_ohm_per_cm = 2
source_ohm = 40
load_ff = 30
ramp_ps = 80

[[case]]
name = "heldout_coupled_28"
length_cm = 0.3
r_ohm_per_cm = 110
source_ohm = 820
load_ff = 2000
ramp_ps = 30

[[case]]
name = "heldout_coupled_29"
length_cm = 1.2
r_ohm_per_cm = 12
source_ohm = 2200
load_ff = 300
ramp_ps = 150

[[case]]
name = "heldout_coupled_30"
length_cm = 7
r_ohm_per_cm = 110
source_ohm = 15
load_ff = 3
ramp_ps = 150

[[case]]
name = "heldout_coupled_31"
length_cm = 2.5
r_ohm_per_cm = 12
source_ohm = 5600
load_ff = 3
ramp_ps = 150

[[case]]
name = "heldout_coupled_32"
length_cm = 1.2
r_ohm_per_cm = 45
source_ohm = 5600
load_ff = 2000
ramp_ps = 150

[[case]]
name = "heldout_coupled_33"
length_cm = 1.2
r_ohm_per_cm = 12
source_ohm = 40
load_ff = 2000
ramp_ps = 30

[[case]]
name = "heldout_coupled_34"
length_cm = 1.2
r_ohm_per_cm = 45
source_ohm = 2200
load_ff = 30
ramp_ps = 30

[[case]]
name = "heldout_coupled_35"
length_cm = 3.6
r_ohm_per_cm = 12
source_ohm = 820
load_ff = 300
ramp_ps = 80

[[case]]
name = "heldout_coupled_36"
length_cm = 0.8
r_ohm_per_cm = 2
source_ohm = 330
load_ff = 2000
ramp_ps = 80
