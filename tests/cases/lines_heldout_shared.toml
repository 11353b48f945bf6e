# held-out cases of which one shares the study set's 1.7 cm length

kind       = "single"
parameters = "paper"

[[case]]
name         = "apart"
length_cm    = 0.8
r_ohm_per_cm = 12
source_ohm   = 330
load_ff      = 30
ramp_ps      = 80

[[case]]
name         = "shares_length"
length_cm    = 1.7
r_ohm_per_cm = 45
source_ohm   = 820
load_ff      = 300
ramp_ps      = 80
