# coupled case whose victim load does not parse

kind       = "coupled"
parameters = "paper"

[[case]]
name           = "garbled_victim_load"
length_cm      = 1.7
r_ohm_per_cm   = "paper"
source_ohm     = 50
load_ff        = 100
ramp_ps        = 50
victim_load_ff = "0.1 pF"
