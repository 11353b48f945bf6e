# Coupled line study set, written by tests/cases/write_line_cases.py
#
# The paper's L and C and its coupling terms R12, L12 and C12 are used (Table
# II of the first reference paper, measured column, read from its copy in
# tests/fixtures/).
# Lengths are 0.5, 1.7 and 5 cm, each with the paper's R11 and with R raised
# to 30 and 300 ohm/cm, sources of 25, 50, 100 and 200 ohm and loads of 10 fF,
# 100 fF and 1 pF, under a 50 ps ramp: 108 cases.
#
# Cases run by length, then resistance. Each length and resistance holds its
# twelve source and load pairs in source-major order, rotated to start at the
# pair whose number is the block's (0 to 8), so that the CI sample, which is
# every sixth case from the first, meets every source and every load. The
# order and the sample were fixed before any result on these lines existed.

kind       = "coupled"
parameters = "paper"

[[case]]
name = "study_coupled_001"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_002"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_003"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_004"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_005"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_006"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_007"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_008"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_009"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_010"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_011"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_012"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_013"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_014"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_015"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_016"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_017"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_018"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_019"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_020"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_021"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_022"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_023"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_024"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_025"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_026"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_027"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_028"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_029"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_030"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_031"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_032"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_033"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_034"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_035"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_036"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_037"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_038"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_039"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_040"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_041"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_042"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_043"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_044"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_045"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_046"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_047"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_048"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_049"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_050"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_051"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_052"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_053"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_054"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_055"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_056"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_057"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_058"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_059"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_060"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_061"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_062"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_063"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_064"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_065"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_066"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_067"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_068"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_069"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_070"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_071"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_072"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_073"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_074"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_075"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_076"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_077"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_078"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_079"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_080"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_081"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_082"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_083"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_084"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_085"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_086"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_087"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_088"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_089"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_090"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_091"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_092"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_093"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_094"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_095"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_096"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_097"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_098"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_099"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_100"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_101"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_102"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_103"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_104"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_105"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_coupled_106"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_coupled_107"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_coupled_108"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 100
ramp_ps = 50
