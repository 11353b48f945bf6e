# single line case without its load

kind       = "single"
parameters = "paper"

[[case]]
name         = "no_load"
length_cm    = 1.7
r_ohm_per_cm = "paper"
source_ohm   = 50
ramp_ps      = 50
