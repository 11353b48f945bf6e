# single line case whose source does not parse

kind       = "single"
parameters = "paper"

[[case]]
name         = "garbled_source"
length_cm    = 1.7
r_ohm_per_cm = "paper"
source_ohm   = "50 ohm"
load_ff      = 100
ramp_ps      = 50
