# Coupled cases from the review of the default form (allpass edge, ramped plateau)
#
# Each pair was found by a probe of the default call at commit 159764e, with
# the paper's pair and its source, load or R11 changed (victim switched zero,
# terminated like the aggressor), and run against the project's modal LTRA
# reference. Every case below missed the delay bound (5% or 2 ps) or the
# bound of the quiet victim's far-end peak (5% or 5 mV). The figures are in
# the review's report, not here.
#
# Sources of 186 and 187 ohm put the aggressor's first wavefront just under
# 50%, as on the single line, and the model's delay comes one round trip late.
#
# Pairs with R12 raised to 1 to 2.5 ohm/cm, so that the two modes' A differ
# by 0.015 to 0.056, missed the victim's positive peak by 1.6 to 5.7 times
# its bound. They are not kept here, because a case takes R12 from the paper.

kind       = "coupled"
parameters = "paper"

[[case]]
name = "review_form_pair_heavy_r3"
length_cm = 1.7
r_ohm_per_cm = 3.0
source_ohm = 10
load_ff = 10000
ramp_ps = 50

[[case]]
name = "review_form_pair_level_650"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 650
load_ff = 1000
ramp_ps = 50

[[case]]
name = "review_form_pair_knife_186"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 186
load_ff = 100
ramp_ps = 50

[[case]]
name = "review_form_pair_knife_187"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 187
load_ff = 100
ramp_ps = 50
