# Single held-out line cases, written by tests/cases/write_line_cases.py
#
# The paper's L and C, as L11 and C11 + C12, are used (Table II of the first
# reference paper, measured column, read from its copy in tests/fixtures/).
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
# paired by independent shuffles (numpy default_rng, seed 20261220). The
# points were chosen and committed before any TWA figure on them existed,
# and none is added, moved or dropped after a result is known.

kind       = "single"
parameters = "paper"

[[case]]
name = "heldout_single_01"
length_cm = 0.3
r_ohm_per_cm = 2
source_ohm = 13920
load_ff = 3
ramp_ps = 80

[[case]]
name = "heldout_single_02"
length_cm = 2.5
r_ohm_per_cm = 45
source_ohm = 820
load_ff = 3
ramp_ps = 80

[[case]]
name = "heldout_single_03"
length_cm = 2.5
r_ohm_per_cm = 45
source_ohm = 140
load_ff = 300
ramp_ps = 150

[[case]]
name = "heldout_single_04"
length_cm = 2.5
r_ohm_per_cm = 2
source_ohm = 5600
load_ff = 2000
ramp_ps = 30

[[case]]
name = "heldout_single_05"
length_cm = 0.8
r_ohm_per_cm = 45
source_ohm = 820
load_ff = 30
ramp_ps = 80

[[case]]
name = "heldout_single_06"
length_cm = 2.5
r_ohm_per_cm = 12
source_ohm = 140
load_ff = 3
ramp_ps = 150

[[case]]
name = "heldout_single_07"
length_cm = 2.5
r_ohm_per_cm = 110
source_ohm = 40
load_ff = 3
ramp_ps = 150

[[case]]
name = "heldout_single_08"
length_cm = 3.6
r_ohm_per_cm = 45
source_ohm = 75
load_ff = 300
ramp_ps = 80

[[case]]
name = "heldout_single_09"
length_cm = 7
r_ohm_per_cm = 2
source_ohm = 15
load_ff = 3
ramp_ps = 30

[[case]]
name = "heldout_single_10"
length_cm = 0.8
r_ohm_per_cm = 45
source_ohm = 75
load_ff = 30
ramp_ps = 30

[[case]]
name = "heldout_single_11"
length_cm = 3.6
r_ohm_per_cm = 12
source_ohm = 330
load_ff = 30
ramp_ps = 150

[[case]]
name = "heldout_single_12"
length_cm = 0.3
r_ohm_per_cm = 12
source_ohm = 2200
load_ff = 2000
ramp_ps = 80

[[case]]
name = "heldout_single_13"
length_cm = 2.5
r_ohm_per_cm = 2
source_ohm = 330
load_ff = 2000
ramp_ps = 150

[[case]]
name = "heldout_single_14"
length_cm = 3.6
r_ohm_per_cm = 110
source_ohm = 15
load_ff = 3
ramp_ps = 30

[[case]]
name = "heldout_single_15"
length_cm = 1.2
r_ohm_per_cm = 2
source_ohm = 5600
load_ff = 300
ramp_ps = 30

[[case]]
name = "heldout_single_16"
length_cm = 0.8
r_ohm_per_cm = 45
source_ohm = 820
load_ff = 300
ramp_ps = 150

[[case]]
name = "heldout_single_17"
length_cm = 7
r_ohm_per_cm = 2
source_ohm = 140
load_ff = 30
ramp_ps = 150

[[case]]
name = "heldout_single_18"
length_cm = 7
r_ohm_per_cm = 12
source_ohm = 820
load_ff = 300
ramp_ps = 30

[[case]]
name = "heldout_single_19"
length_cm = 3.6
r_ohm_per_cm = 2
source_ohm = 2200
load_ff = 2000
ramp_ps = 80

[[case]]
name = "heldout_single_20"
length_cm = 0.3
r_ohm_per_cm = 45
source_ohm = 13920
load_ff = 2000
ramp_ps = 150

[[case]]
name = "heldout_single_21"
length_cm = 3.6
r_ohm_per_cm = 2
source_ohm = 2200
load_ff = 3
ramp_ps = 150

[[case]]
name = "heldout_single_22"
length_cm = 0.8
r_ohm_per_cm = 2
source_ohm = 330
load_ff = 300
ramp_ps = 30

[[case]]
name = "heldout_single_23"
length_cm = 3.6
r_ohm_per_cm = 110
source_ohm = 13920
load_ff = 30
ramp_ps = 80

[[case]]
name = "heldout_single_24"
length_cm = 7
r_ohm_per_cm = 45
source_ohm = 13920
load_ff = 30
ramp_ps = 150

[[case]]
name = "heldout_single_25"
length_cm = 0.3
r_ohm_per_cm = 110
source_ohm = 40
load_ff = 3
ramp_ps = 80

[[case]]
name = "heldout_single_26"
length_cm = 7
r_ohm_per_cm = 12
source_ohm = 15
load_ff = 300
ramp_ps = 80

[[case]]
name = "heldout_single_27"
length_cm = 1.2
r_ohm_per_cm = 110
source_ohm = 40
load_ff = 2000
ramp_ps = 30

[[case]]
name = "heldout_single_28"
length_cm = 1.2
r_ohm_per_cm = 12
source_ohm = 2200
load_ff = 300
ramp_ps = 80

[[case]]
name = "heldout_single_29"
length_cm = 1.2
r_ohm_per_cm = 110
source_ohm = 75
load_ff = 2000
ramp_ps = 30

[[case]]
name = "heldout_single_30"
length_cm = 0.8
r_ohm_per_cm = 110
source_ohm = 75
load_ff = 30
ramp_ps = 30

[[case]]
name = "heldout_single_31"
length_cm = 0.3
r_ohm_per_cm = 110
source_ohm = 330
load_ff = 2000
ramp_ps = 30

[[case]]
name = "heldout_single_32"
length_cm = 7
r_ohm_per_cm = 110
source_ohm = 140
load_ff = 30
ramp_ps = 80

[[case]]
name = "heldout_single_33"
length_cm = 0.8
r_ohm_per_cm = 12
source_ohm = 40
load_ff = 30
ramp_ps = 80

[[case]]
name = "heldout_single_34"
length_cm = 1.2
r_ohm_per_cm = 12
source_ohm = 5600
load_ff = 300
ramp_ps = 30

[[case]]
name = "heldout_single_35"
length_cm = 0.3
r_ohm_per_cm = 12
source_ohm = 5600
load_ff = 3
ramp_ps = 150

[[case]]
name = "heldout_single_36"
length_cm = 1.2
r_ohm_per_cm = 45
source_ohm = 15
load_ff = 2000
ramp_ps = 150
