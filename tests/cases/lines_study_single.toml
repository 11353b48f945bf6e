# Single line study set, written by tests/cases/write_line_cases.py
#
# The paper's L and C, as L11 and C11 + C12, are used (Table II of the first
# reference paper, measured column, read from its copy in tests/fixtures/).
# Lengths are 0.5, 1.7 and 5 cm, each with the paper's R11 and with R raised
# to 30 and 300 ohm/cm, sources of 25, 50, 100 and 200 ohm and loads of 10 fF,
# 100 fF and 1 pF, under a 50 ps ramp: 108 cases.
#
# Cases run by length, then resistance. Each length and resistance holds its
# twelve source and load pairs in source-major order, rotated to start at the
# pair whose number is the block's (0 to 8), so that the CI sample, which is
# every sixth case from the first, meets every source and every load. The
# order and the sample were fixed before any result on these lines existed.

kind       = "single"
parameters = "paper"

[[case]]
name = "study_single_001"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_002"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_003"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_004"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_005"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_006"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_007"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_008"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_009"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_010"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_011"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_012"
length_cm = 0.5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_013"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_014"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_015"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_016"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_017"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_018"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_019"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_020"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_021"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_022"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_023"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_024"
length_cm = 0.5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_025"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_026"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_027"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_028"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_029"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_030"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_031"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_032"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_033"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_034"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_035"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_036"
length_cm = 0.5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_037"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_038"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_039"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_040"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_041"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_042"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_043"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_044"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_045"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_046"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_047"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_048"
length_cm = 1.7
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_049"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_050"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_051"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_052"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_053"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_054"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_055"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_056"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_057"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_058"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_059"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_060"
length_cm = 1.7
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_061"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_062"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_063"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_064"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_065"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_066"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_067"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_068"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_069"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_070"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_071"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_072"
length_cm = 1.7
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_073"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_074"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_075"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_076"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_077"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_078"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_079"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_080"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_081"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_082"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_083"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_084"
length_cm = 5
r_ohm_per_cm = "paper"
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_085"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_086"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_087"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_088"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_089"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_090"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_091"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_092"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_093"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_094"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_095"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_096"
length_cm = 5
r_ohm_per_cm = 30
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_097"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_098"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_099"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_100"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 200
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_101"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_102"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_103"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 25
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_104"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_105"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 100
ramp_ps = 50

[[case]]
name = "study_single_106"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 50
load_ff = 1000
ramp_ps = 50

[[case]]
name = "study_single_107"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 10
ramp_ps = 50

[[case]]
name = "study_single_108"
length_cm = 5
r_ohm_per_cm = 300
source_ohm = 100
load_ff = 100
ramp_ps = 50
