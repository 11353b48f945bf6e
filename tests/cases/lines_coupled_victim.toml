# coupled cases with the victim's own terminations: the first equal to the
# aggressor's, the second held by a stronger source

kind       = "coupled"
parameters = "paper"

[[case]]
name              = "victim_equal"
length_cm         = 1.7
r_ohm_per_cm      = "paper"
source_ohm        = 50
load_ff           = 100
ramp_ps           = 50
victim_source_ohm = 50
victim_load_ff    = 100

[[case]]
name              = "victim_stronger"
length_cm         = 1.7
r_ohm_per_cm      = "paper"
source_ohm        = 50
load_ff           = 100
ramp_ps           = 50
victim_source_ohm = 25
