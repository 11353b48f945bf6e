# Coupled attenuation sweep, written by tests/cases/write_line_cases.py
#
# The paper's L and C and its coupling terms R12, L12 and C12 are used (Table
# II of the first reference paper, measured column, read from its copy in
# tests/fixtures/).
# Fixed probe lines with R set for A from 0.88 to 0.99 in steps of 0.005, to
# show whether a figure jumps as A moves. Nothing in the model is chosen on
# these cases. R follows the rule of the loss supplement of the same kind,
# to four significant figures. The lines are
#
#   p1  1.7 cm, 50 ohm, 100 fF
#   p2  0.5 cm, 200 ohm, 10 fF

kind       = "coupled"
parameters = "paper"

[[case]]
name = "sweep_coupled_p1_a0880"
length_cm = 1.7
r_ohm_per_cm = 9.259
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0885"
length_cm = 1.7
r_ohm_per_cm = 8.849
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0890"
length_cm = 1.7
r_ohm_per_cm = 8.442
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0895"
length_cm = 1.7
r_ohm_per_cm = 8.036
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0900"
length_cm = 1.7
r_ohm_per_cm = 7.633
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0905"
length_cm = 1.7
r_ohm_per_cm = 7.232
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0910"
length_cm = 1.7
r_ohm_per_cm = 6.834
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0915"
length_cm = 1.7
r_ohm_per_cm = 6.437
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0920"
length_cm = 1.7
r_ohm_per_cm = 6.043
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0925"
length_cm = 1.7
r_ohm_per_cm = 5.651
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0930"
length_cm = 1.7
r_ohm_per_cm = 5.261
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0935"
length_cm = 1.7
r_ohm_per_cm = 4.873
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0940"
length_cm = 1.7
r_ohm_per_cm = 4.487
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0945"
length_cm = 1.7
r_ohm_per_cm = 4.103
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0950"
length_cm = 1.7
r_ohm_per_cm = 3.722
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0955"
length_cm = 1.7
r_ohm_per_cm = 3.342
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0960"
length_cm = 1.7
r_ohm_per_cm = 2.964
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0965"
length_cm = 1.7
r_ohm_per_cm = 2.588
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0970"
length_cm = 1.7
r_ohm_per_cm = 2.214
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0975"
length_cm = 1.7
r_ohm_per_cm = 1.842
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0980"
length_cm = 1.7
r_ohm_per_cm = 1.472
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0985"
length_cm = 1.7
r_ohm_per_cm = 1.104
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p1_a0990"
length_cm = 1.7
r_ohm_per_cm = 0.7378
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0880"
length_cm = 0.5
r_ohm_per_cm = 31.46
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0885"
length_cm = 0.5
r_ohm_per_cm = 30.06
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0890"
length_cm = 0.5
r_ohm_per_cm = 28.68
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0895"
length_cm = 0.5
r_ohm_per_cm = 27.3
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0900"
length_cm = 0.5
r_ohm_per_cm = 25.93
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0905"
length_cm = 0.5
r_ohm_per_cm = 24.56
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0910"
length_cm = 0.5
r_ohm_per_cm = 23.21
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0915"
length_cm = 0.5
r_ohm_per_cm = 21.86
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0920"
length_cm = 0.5
r_ohm_per_cm = 20.52
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0925"
length_cm = 0.5
r_ohm_per_cm = 19.19
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0930"
length_cm = 0.5
r_ohm_per_cm = 17.86
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0935"
length_cm = 0.5
r_ohm_per_cm = 16.54
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0940"
length_cm = 0.5
r_ohm_per_cm = 15.23
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0945"
length_cm = 0.5
r_ohm_per_cm = 13.93
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0950"
length_cm = 0.5
r_ohm_per_cm = 12.63
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0955"
length_cm = 0.5
r_ohm_per_cm = 11.34
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0960"
length_cm = 0.5
r_ohm_per_cm = 10.05
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0965"
length_cm = 0.5
r_ohm_per_cm = 8.774
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0970"
length_cm = 0.5
r_ohm_per_cm = 7.503
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0975"
length_cm = 0.5
r_ohm_per_cm = 6.238
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0980"
length_cm = 0.5
r_ohm_per_cm = 4.98
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0985"
length_cm = 0.5
r_ohm_per_cm = 3.728
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_coupled_p2_a0990"
length_cm = 0.5
r_ohm_per_cm = 2.483
source_ohm = 200
load_ff = 10
ramp_ps = 50
