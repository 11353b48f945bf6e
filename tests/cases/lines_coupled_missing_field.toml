# coupled case without its ramp

kind       = "coupled"
parameters = "paper"

[[case]]
name         = "no_ramp"
length_cm    = 1.7
r_ohm_per_cm = "paper"
source_ohm   = 50
load_ff      = 100
