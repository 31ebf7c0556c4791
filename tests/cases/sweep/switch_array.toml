# ---------------------------------------------------------------------------
# switch_array.toml  switch-array sets drawn and signed off in CI
# ---------------------------------------------------------------------------
# Written by tests/cases/sweep/make_switch_array.py; rerun it rather than
# editing this file. The random draw of design review finding H1 gave no
# phase offset or ring contact pitch for its four sets, so 0 deg and 500 nm
# are taken.

[[set]]
name      = "h1_set1"
device    = "sg13_lv_nmos"
unit_w_nm = 2500
unit_l_nm = 130
fingers   = 1
phases    = 6
phi0_deg  = 0
weights   = [0, 6, 6, 0, 6, 6]
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "h1_set2"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 150
fingers   = 1
phases    = 6
phi0_deg  = 0
weights   = [0, 7, 7, 0, 7, 7]
dummies   = 2
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "h1_set3"
device    = "sg13_lv_nmos"
unit_w_nm = 2500
unit_l_nm = 200
fingers   = 2
phases    = 12
phi0_deg  = 0
weights   = [0, 3, 6, 7, 6, 3, 0, 3, 6, 7, 6, 4]
dummies   = 0
guard     = { kind = "ptap", width_nm = 1000, contact_pitch_nm = 500 }

[[set]]
name      = "h1_set4"
device    = "sg13_lv_nmos"
unit_w_nm = 1500
unit_l_nm = 300
fingers   = 1
phases    = 8
phi0_deg  = 0
weights   = [0, 7, 10, 7, 0, 7, 10, 7]
dummies   = 2
guard     = { kind = "ptap", width_nm = 1000, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p4_s3"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 4
phi0_deg  = 0
weights   = [0, 3, 0, 3]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p4_s16"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 4
phi0_deg  = 0
weights   = [0, 16, 0, 16]
dummies   = 3
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p6_s3"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 3
phases    = 6
phi0_deg  = 0
weights   = [0, 3, 3, 0, 3, 3]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p6_s12"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 6
phi0_deg  = 0
weights   = [0, 10, 10, 0, 10, 10]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p8_s3"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 8
phi0_deg  = 0
weights   = [0, 2, 3, 2, 0, 2, 3, 2]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p8_s12"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 8
phi0_deg  = 0
weights   = [0, 8, 12, 8, 0, 8, 12, 8]
dummies   = 4
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p12_s3"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 12
phi0_deg  = 15
weights   = [1, 2, 3, 3, 2, 1, 1, 2, 3, 3, 2, 1]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p12_s12"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 12
phi0_deg  = 0
weights   = [0, 6, 10, 12, 10, 6, 0, 6, 10, 12, 10, 6]
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p16_s3"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 16
phi0_deg  = 0
weights   = [0, 1, 2, 3, 3, 3, 2, 1, 0, 1, 2, 3, 3, 3, 2, 1]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p16_cap"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 16
phi0_deg  = 0
weights   = [0, 9, 17, 22, 24, 22, 17, 9, 0, 9, 17, 22, 24, 22, 17, 9]
dummies   = 0
guard     = { kind = "ptap", width_nm = 1470, contact_pitch_nm = 500 }

[[set]]
name      = "sw_p32"
device    = "sg13_lv_nmos"
unit_w_nm = 880
unit_l_nm = 130
fingers   = 1
phases    = 32
phi0_deg  = 0
weights   = [0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
dummies   = 1
guard     = { kind = "ptap", width_nm = 340, contact_pitch_nm = 500 }

[[set]]
name      = "sw_w880"
device    = "sg13_lv_nmos"
unit_w_nm = 880
unit_l_nm = 130
fingers   = 1
phases    = 8
phi0_deg  = 0
weights   = [0, 5, 7, 5, 0, 5, 7, 5]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_w3500"
device    = "sg13_lv_nmos"
unit_w_nm = 3500
unit_l_nm = 130
fingers   = 2
phases    = 8
phi0_deg  = 0
weights   = [0, 5, 7, 5, 0, 5, 7, 5]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_w2005"
device    = "sg13_lv_nmos"
unit_w_nm = 2005
unit_l_nm = 130
fingers   = 1
phases    = 4
phi0_deg  = 0
weights   = [0, 3, 0, 3]
dummies   = 2
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_w20000"
device    = "sg13_lv_nmos"
unit_w_nm = 20000
unit_l_nm = 130
fingers   = 1
phases    = 4
phi0_deg  = 0
weights   = [0, 2, 0, 2]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_l135"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 135
fingers   = 1
phases    = 8
phi0_deg  = 0
weights   = [0, 2, 3, 2, 0, 2, 3, 2]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_l500"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 500
fingers   = 4
phases    = 4
phi0_deg  = 0
weights   = [0, 2, 0, 2]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_l10000"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 10000
fingers   = 1
phases    = 4
phi0_deg  = 0
weights   = [0, 1, 0, 1]
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_l905_d4"
device    = "sg13_lv_nmos"
unit_w_nm = 3265
unit_l_nm = 905
fingers   = 4
phases    = 6
phi0_deg  = 0
weights   = [0, 0, 0, 1, 0, 9]
dummies   = 4
guard     = { kind = "ptap", width_nm = 1535, contact_pitch_nm = 1100 }

[[set]]
name      = "sw_f5"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 5
phases    = 4
phi0_deg  = 0
weights   = [0, 1, 0, 1]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_f6"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 6
phases    = 4
phi0_deg  = 0
weights   = [0, 2, 0, 1]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_f7"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 7
phases    = 6
phi0_deg  = 0
weights   = [0, 1, 1, 0, 1, 1]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_f8"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 8
phases    = 4
phi0_deg  = 0
weights   = [1, 1, 1, 1]
dummies   = 2
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_weight64"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 4
phi0_deg  = 0
weights   = [0, 64, 0, 64]
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_ramp"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 8
phi0_deg  = 0
weights   = [0, 1, 2, 3, 4, 5, 6, 7]
dummies   = 3
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_phi90"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 4
phi0_deg  = 90
weights   = [3, 0, 3, 0]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_phi359"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 8
phi0_deg  = 359
weights   = [0, 5, 7, 5, 0, 5, 7, 5]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "sw_ring5000"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 4
phi0_deg  = 0
weights   = [0, 3, 0, 3]
dummies   = 1
guard     = { kind = "ptap", width_nm = 5000, contact_pitch_nm = 2000 }

[[set]]
name      = "sw_ring340"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
phases    = 6
phi0_deg  = 0
weights   = [0, 3, 3, 0, 3, 3]
dummies   = 4
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 340 }

