# paper_coupled: the coupled pair of Fig. 3 of the first reference paper,
# switched up and zero (aggressor rising, victim quiet), with R11, R12, L11,
# L12, C11 and C12 of its Table II (measured column)

kind       = "coupled"
parameters = "paper"

[[case]]
name         = "paper_coupled"
length_cm    = 1.7
r_ohm_per_cm = "paper"
source_ohm   = 50
load_ff      = 100
ramp_ps      = 50
