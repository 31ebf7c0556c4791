# ---------------------------------------------------------------------------
# unit_array.toml  unit-array sets drawn and signed off in CI
# ---------------------------------------------------------------------------
# Written by tests/cases/sweep/make_unit_array.py; rerun it rather than
# editing this file.

primitive = "unit_array"

[[set]]
name      = "ua_hrm8_n"
device    = "sg13_lv_nmos"
unit_w_nm = 5000
unit_l_nm = 500
fingers   = 1
groups    = [
    ["TCA1P", 5, "VSS"],
    ["TCA1N", 5, "VSS"],
    ["TCA2P", 7, "VSS"],
    ["TCA2N", 7, "VSS"],
    ["TCA3P", 5, "VSS"],
    ["TCA3N", 5, "VSS"],
    ["REP", 7, "VSS"],
]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_hrm8_p"
device    = "sg13_lv_pmos"
unit_w_nm = 5000
unit_l_nm = 500
fingers   = 1
groups    = [
    ["TCA1P", 5, "TCA1S"],
    ["TCA1N", 5, "TCA1S"],
    ["TCA2P", 7, "TCA2S"],
    ["TCA2N", 7, "TCA2S"],
    ["TCA3P", 5, "TCA3S"],
    ["TCA3N", 5, "TCA3S"],
    ["REP", 7, "REPS"],
]
dummies   = 1
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_n_least"
device    = "sg13_lv_nmos"
unit_w_nm = 700
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 1],
]
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 340 }

[[set]]
name      = "ua_n_w20000"
device    = "sg13_lv_nmos"
unit_w_nm = 20000
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 2],
]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_n_l10000"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 10000
fingers   = 1
groups    = [
    ["A", 1],
    ["B", 2],
]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_n_f8"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 8
groups    = [
    ["A", 3],
    ["B", 3],
]
dummies   = 2
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_n_g8_u16"
device    = "sg13_lv_nmos"
unit_w_nm = 6440
unit_l_nm = 130
fingers   = 1
groups    = [
    ["G0", 16],
    ["G1", 16],
    ["G2", 16],
    ["G3", 16],
    ["G4", 16],
    ["G5", 16],
    ["G6", 16],
    ["G7", 16],
]
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_n_g12_u25"
device    = "sg13_lv_nmos"
unit_w_nm = 5300
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 25, "SN"],
    ["G0", 2, "SN"],
    ["G1", 2, "SN"],
    ["G2", 2, "SN"],
    ["G3", 2, "SN"],
    ["G4", 2, "SN"],
    ["G5", 2, "SN"],
    ["G6", 2, "SN"],
    ["G7", 2, "SN"],
    ["G8", 2, "SN"],
    ["G9", 2, "SN"],
    ["G10", 2, "SN"],
]
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_n_u25"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 25],
]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_n_d4"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 4],
    ["B", 2],
]
dummies   = 4
guard     = { kind = "ptap", width_nm = 5000, contact_pitch_nm = 2000 }

[[set]]
name      = "ua_n_mid"
device    = "sg13_lv_nmos"
unit_w_nm = 3005
unit_l_nm = 300
fingers   = 2
groups    = [
    ["A", 3, "SN"],
    ["B", 3, "SN"],
    ["C", 4],
]
dummies   = 2
guard     = { kind = "ptap", width_nm = 1000, contact_pitch_nm = 800 }

[[set]]
name      = "ua_n_single"
device    = "sg13_lv_nmos"
unit_w_nm = 3500
unit_l_nm = 135
fingers   = 4
groups    = [
    ["A", 1],
    ["B", 6],
    ["C", 5],
    ["D", 9],
]
dummies   = 3
guard     = { kind = "ptap", width_nm = 2500, contact_pitch_nm = 1200 }

[[set]]
name      = "ua_n_ring_source"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 2, "VSS"],
    ["B", 2],
]
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_p_least"
device    = "sg13_lv_pmos"
unit_w_nm = 700
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 1],
]
dummies   = 0
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 340 }

[[set]]
name      = "ua_p_w20000"
device    = "sg13_lv_pmos"
unit_w_nm = 20000
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 2],
]
dummies   = 1
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_p_l10000"
device    = "sg13_lv_pmos"
unit_w_nm = 2000
unit_l_nm = 10000
fingers   = 1
groups    = [
    ["A", 1],
    ["B", 2],
]
dummies   = 1
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_p_f8"
device    = "sg13_lv_pmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 8
groups    = [
    ["A", 3],
    ["B", 3],
]
dummies   = 2
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_p_g8_u16"
device    = "sg13_lv_pmos"
unit_w_nm = 6440
unit_l_nm = 130
fingers   = 1
groups    = [
    ["G0", 16],
    ["G1", 16],
    ["G2", 16],
    ["G3", 16],
    ["G4", 16],
    ["G5", 16],
    ["G6", 16],
    ["G7", 16],
]
dummies   = 0
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_p_g12_u25"
device    = "sg13_lv_pmos"
unit_w_nm = 5300
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 25, "SN"],
    ["G0", 2, "SN"],
    ["G1", 2, "SN"],
    ["G2", 2, "SN"],
    ["G3", 2, "SN"],
    ["G4", 2, "SN"],
    ["G5", 2, "SN"],
    ["G6", 2, "SN"],
    ["G7", 2, "SN"],
    ["G8", 2, "SN"],
    ["G9", 2, "SN"],
    ["G10", 2, "SN"],
]
dummies   = 0
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_p_u25"
device    = "sg13_lv_pmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 25],
]
dummies   = 1
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "ua_p_d4"
device    = "sg13_lv_pmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 4],
    ["B", 2],
]
dummies   = 4
guard     = { kind = "ntap", width_nm = 5000, contact_pitch_nm = 2000 }

[[set]]
name      = "ua_p_mid"
device    = "sg13_lv_pmos"
unit_w_nm = 3005
unit_l_nm = 300
fingers   = 2
groups    = [
    ["A", 3, "SN"],
    ["B", 3, "SN"],
    ["C", 4],
]
dummies   = 2
guard     = { kind = "ntap", width_nm = 1000, contact_pitch_nm = 800 }

[[set]]
name      = "ua_p_single"
device    = "sg13_lv_pmos"
unit_w_nm = 3500
unit_l_nm = 135
fingers   = 4
groups    = [
    ["A", 1],
    ["B", 6],
    ["C", 5],
    ["D", 9],
]
dummies   = 3
guard     = { kind = "ntap", width_nm = 2500, contact_pitch_nm = 1200 }

[[set]]
name      = "ua_p_ring_source"
device    = "sg13_lv_pmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
groups    = [
    ["A", 2, "VDD"],
    ["B", 2],
]
dummies   = 1
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 500 }

