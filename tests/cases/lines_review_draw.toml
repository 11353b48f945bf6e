# Single-line cases from the review of the third step's repairs
#
# The review drew 48 single lines of its own (the paper's L and C, lengths
# 0.2 to 6 cm, R from 1 to 400 ohm/cm or the paper's R11, sources 10 ohm to
# 14 kohm, loads 2 fF to 2 pF, ramps 15 to 300 ps) and ran them against an
# LTRA reference of its own. 44 of the 48 lay within 5% or 2 ps. The four that
# missed are kept here exactly as the review gave them, run by make check
# against the project's LTRA reference like the probe cases, and stand in
# signoff/pending while they miss. Three of them are sources below Z0 into
# loads of half a picofarad or more. Nothing in the model is chosen on these
# cases.

kind       = "single"
parameters = "paper"

[[case]]
name = "review_draw_00"
length_cm = 0.339
r_ohm_per_cm = 45.59
source_ohm = 719.4
load_ff = 4.63
ramp_ps = 20.0

[[case]]
name = "review_draw_05"
length_cm = 1.149
r_ohm_per_cm = 7.35
source_ohm = 13.1
load_ff = 746.39
ramp_ps = 70.8

[[case]]
name = "review_draw_30"
length_cm = 0.798
r_ohm_per_cm = "paper"
source_ohm = 10.7
load_ff = 1852.5
ramp_ps = 62.2

[[case]]
name = "review_draw_43"
length_cm = 0.678
r_ohm_per_cm = "paper"
source_ohm = 12.9
load_ff = 472.03
ramp_ps = 20.6
