# paper_single: the single line of Fig. 3 of the first reference paper, with
# R11, L11 and C11 + C12 of its Table II (measured column)

kind       = "single"
parameters = "paper"

[[case]]
name         = "paper_single"
length_cm    = 1.7
r_ohm_per_cm = "paper"
source_ohm   = 50
load_ff      = 100
ramp_ps      = 50
