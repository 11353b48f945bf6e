# Single-line cases from the review of the default form (allpass edge, ramped plateau)
#
# Each line was found by a probe of the default call at commit 159764e, with
# the paper's L and C and one or more of length, R, source and load changed
# from paper_single, and run against the project's LTRA reference. Every case
# below missed the delay bound (5% or 2 ps) or took longer than 10 s in one
# default call. The figures were measured on that commit and are in the
# review's report, not here. Nothing in the model is chosen on these cases.
#
# Sources just above 185 ohm on the paper's 1.7 cm line put the first
# wavefront just under 50%. LTRA crosses on the slow climb behind it, and the
# all-pass lattice waits for the second arrival, one round trip later.
#
# Sources of 650 to 1300 ohm into 1 pF put the lattice level (1 - Gs) A /
# (1 - Gs A^2) between 0.85 and 0.95, where the all-pass share is set by that
# level alone, and the far end comes late.
#
# A 10 ohm source into 10 pF with A of 0.90 to 0.95 comes early.
#
# Weak sources on lines of very low loss take one all-pass arrival per round
# trip over the whole climb, and the default call ran for 38 s to 149 s, and on
# 0.2 cm behind 12 kohm into 1 pF it had not returned after 200 s.

kind       = "single"
parameters = "paper"

[[case]]
name = "review_form_knife_185"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 185
load_ff = 100
ramp_ps = 50

[[case]]
name = "review_form_knife_185p5"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 185.5
load_ff = 100
ramp_ps = 50

[[case]]
name = "review_form_knife_186"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 186
load_ff = 100
ramp_ps = 50

[[case]]
name = "review_form_knife_186p5"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 186.5
load_ff = 100
ramp_ps = 50

[[case]]
name = "review_form_knife_187"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 187
load_ff = 100
ramp_ps = 50

[[case]]
name = "review_form_level_087"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 1305.825
load_ff = 1000
ramp_ps = 50

[[case]]
name = "review_form_level_090"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 970.941
load_ff = 1000
ramp_ps = 50

[[case]]
name = "review_form_level_093"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 657.663
load_ff = 1000
ramp_ps = 50

[[case]]
name = "review_form_heavy_a090"
length_cm = 1.7
r_ohm_per_cm = 7.716916
source_ohm = 10
load_ff = 10000
ramp_ps = 50

[[case]]
name = "review_form_heavy_a092"
length_cm = 1.7
r_ohm_per_cm = 6.107115
source_ohm = 10
load_ff = 10000
ramp_ps = 50

[[case]]
name = "review_form_heavy_a0935"
length_cm = 1.7
r_ohm_per_cm = 4.922567
source_ohm = 10
load_ff = 10000
ramp_ps = 50

[[case]]
name = "review_form_heavy_a095"
length_cm = 1.7
r_ohm_per_cm = 3.756872
source_ohm = 10
load_ff = 10000
ramp_ps = 50

[[case]]
name = "review_form_slow_4700"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 4700
load_ff = 1000
ramp_ps = 50

[[case]]
name = "review_form_slow_12k"
length_cm = 5
r_ohm_per_cm = 0.01
source_ohm = 12000
load_ff = 10
ramp_ps = 50

[[case]]
name = "review_form_slow_lossless"
length_cm = 1.7
r_ohm_per_cm = 0
source_ohm = 12000
load_ff = 1000
ramp_ps = 50

[[case]]
name = "review_form_slow_0p2_12k"
length_cm = 0.2
r_ohm_per_cm = "paper"
source_ohm = 12000
load_ff = 1000
ramp_ps = 50
