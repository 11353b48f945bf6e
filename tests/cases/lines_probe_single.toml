# Single-line probe cases, written from the independent review of the
# single-line TWA step
#
# Each case is a weakness that a probe found after the study and held-out
# sets were scored. The case stays here, runs in CI against LTRA, and where
# it misses it stands in signoff/pending with its error. Nothing in the model
# is chosen on these cases.
#
#   probe_plateau_*   a source near 3 Z0 (or 5.8 Z0) with a light load, whose
#                     first plateau sits near 50% of the swing
#   probe_heavy_*     a source below Z0 with a load near l C
#   probe_slow_*      a ramp much longer than the time of flight
#   probe_matched     a lossless line behind exactly Z0 into 1 pF
#   probe_switch_*    either side of the source where the dominant poles
#                     change from two real roots and a fitted one to a real
#                     root and a pair

kind       = "single"
parameters = "paper"

[[case]]
name = "probe_plateau_1"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 180
load_ff = 10
ramp_ps = 50

[[case]]
name = "probe_plateau_2"
length_cm = 5
r_ohm_per_cm = 5
source_ohm = 180
load_ff = 10
ramp_ps = 50

[[case]]
name = "probe_plateau_3"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 187
load_ff = 10
ramp_ps = 50

[[case]]
name = "probe_plateau_4"
length_cm = 4.32
r_ohm_per_cm = 2.45
source_ohm = 531.5
load_ff = 16
ramp_ps = 80

[[case]]
name = "probe_heavy_1"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 10
load_ff = 1947
ramp_ps = 50

[[case]]
name = "probe_slow_1"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 10
ramp_ps = 3000

[[case]]
name = "probe_slow_2"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 15
load_ff = 3
ramp_ps = 300

[[case]]
name = "probe_slow_3"
length_cm = 0.1
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 10
ramp_ps = 3000

[[case]]
name = "probe_matched"
length_cm = 1.7
r_ohm_per_cm = 0
source_ohm = 62.256511875655
load_ff = 1000
ramp_ps = 50

[[case]]
name = "probe_switch_1"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 62.150
load_ff = 1000
ramp_ps = 50

[[case]]
name = "probe_switch_2"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 62.155
load_ff = 1000
ramp_ps = 50
