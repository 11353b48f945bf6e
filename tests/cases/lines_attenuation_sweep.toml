# Single attenuation sweep, written by tests/cases/write_line_cases.py
#
# The paper's L and C, as L11 and C11 + C12, are used (Table II of the first
# reference paper, measured column, read from its copy in tests/fixtures/).
# Fixed probe lines with R set for A from 0.88 to 0.99 in steps of 0.005, to
# show whether a figure jumps as A moves. Nothing in the model is chosen on
# these cases. R follows the rule of the loss supplement of the same kind,
# to four significant figures. The lines are
#
#   p1  1.7 cm, 200 ohm, 10 fF
#   p2  0.5 cm, 25 ohm, 100 fF
#   p3  5 cm, 50 ohm, 1000 fF

kind       = "single"
parameters = "paper"

[[case]]
name = "sweep_single_p1_a0880"
length_cm = 1.7
r_ohm_per_cm = 9.363
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0885"
length_cm = 1.7
r_ohm_per_cm = 8.948
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0890"
length_cm = 1.7
r_ohm_per_cm = 8.535
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0895"
length_cm = 1.7
r_ohm_per_cm = 8.125
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0900"
length_cm = 1.7
r_ohm_per_cm = 7.717
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0905"
length_cm = 1.7
r_ohm_per_cm = 7.311
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0910"
length_cm = 1.7
r_ohm_per_cm = 6.908
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0915"
length_cm = 1.7
r_ohm_per_cm = 6.506
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0920"
length_cm = 1.7
r_ohm_per_cm = 6.107
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0925"
length_cm = 1.7
r_ohm_per_cm = 5.71
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0930"
length_cm = 1.7
r_ohm_per_cm = 5.315
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0935"
length_cm = 1.7
r_ohm_per_cm = 4.923
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0940"
length_cm = 1.7
r_ohm_per_cm = 4.532
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0945"
length_cm = 1.7
r_ohm_per_cm = 4.143
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0950"
length_cm = 1.7
r_ohm_per_cm = 3.757
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0955"
length_cm = 1.7
r_ohm_per_cm = 3.372
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0960"
length_cm = 1.7
r_ohm_per_cm = 2.99
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0965"
length_cm = 1.7
r_ohm_per_cm = 2.609
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0970"
length_cm = 1.7
r_ohm_per_cm = 2.231
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0975"
length_cm = 1.7
r_ohm_per_cm = 1.854
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0980"
length_cm = 1.7
r_ohm_per_cm = 1.48
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0985"
length_cm = 1.7
r_ohm_per_cm = 1.107
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p1_a0990"
length_cm = 1.7
r_ohm_per_cm = 0.7361
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0880"
length_cm = 0.5
r_ohm_per_cm = 31.83
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0885"
length_cm = 0.5
r_ohm_per_cm = 30.42
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0890"
length_cm = 0.5
r_ohm_per_cm = 29.02
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0895"
length_cm = 0.5
r_ohm_per_cm = 27.62
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0900"
length_cm = 0.5
r_ohm_per_cm = 26.24
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0905"
length_cm = 0.5
r_ohm_per_cm = 24.86
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0910"
length_cm = 0.5
r_ohm_per_cm = 23.49
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0915"
length_cm = 0.5
r_ohm_per_cm = 22.12
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0920"
length_cm = 0.5
r_ohm_per_cm = 20.76
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0925"
length_cm = 0.5
r_ohm_per_cm = 19.41
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0930"
length_cm = 0.5
r_ohm_per_cm = 18.07
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0935"
length_cm = 0.5
r_ohm_per_cm = 16.74
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0940"
length_cm = 0.5
r_ohm_per_cm = 15.41
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0945"
length_cm = 0.5
r_ohm_per_cm = 14.09
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0950"
length_cm = 0.5
r_ohm_per_cm = 12.77
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0955"
length_cm = 0.5
r_ohm_per_cm = 11.47
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0960"
length_cm = 0.5
r_ohm_per_cm = 10.17
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0965"
length_cm = 0.5
r_ohm_per_cm = 8.872
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0970"
length_cm = 0.5
r_ohm_per_cm = 7.585
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0975"
length_cm = 0.5
r_ohm_per_cm = 6.305
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0980"
length_cm = 0.5
r_ohm_per_cm = 5.031
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0985"
length_cm = 0.5
r_ohm_per_cm = 3.764
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p2_a0990"
length_cm = 0.5
r_ohm_per_cm = 2.503
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0880"
length_cm = 5
r_ohm_per_cm = 3.183
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0885"
length_cm = 5
r_ohm_per_cm = 3.042
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0890"
length_cm = 5
r_ohm_per_cm = 2.902
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0895"
length_cm = 5
r_ohm_per_cm = 2.762
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0900"
length_cm = 5
r_ohm_per_cm = 2.624
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0905"
length_cm = 5
r_ohm_per_cm = 2.486
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0910"
length_cm = 5
r_ohm_per_cm = 2.349
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0915"
length_cm = 5
r_ohm_per_cm = 2.212
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0920"
length_cm = 5
r_ohm_per_cm = 2.076
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0925"
length_cm = 5
r_ohm_per_cm = 1.941
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0930"
length_cm = 5
r_ohm_per_cm = 1.807
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0935"
length_cm = 5
r_ohm_per_cm = 1.674
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0940"
length_cm = 5
r_ohm_per_cm = 1.541
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0945"
length_cm = 5
r_ohm_per_cm = 1.409
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0950"
length_cm = 5
r_ohm_per_cm = 1.277
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0955"
length_cm = 5
r_ohm_per_cm = 1.147
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0960"
length_cm = 5
r_ohm_per_cm = 1.017
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0965"
length_cm = 5
r_ohm_per_cm = 0.8872
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0970"
length_cm = 5
r_ohm_per_cm = 0.7585
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0975"
length_cm = 5
r_ohm_per_cm = 0.6305
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0980"
length_cm = 5
r_ohm_per_cm = 0.5031
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0985"
length_cm = 5
r_ohm_per_cm = 0.3764
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "sweep_single_p3_a0990"
length_cm = 5
r_ohm_per_cm = 0.2503
source_ohm = 50
load_ff = 1000
ramp_ps = 50
