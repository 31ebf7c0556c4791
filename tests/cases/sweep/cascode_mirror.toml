# ---------------------------------------------------------------------------
# cascode_mirror.toml  cascoded mirror sets drawn and signed off in CI
# ---------------------------------------------------------------------------
# Written by tests/cases/sweep/make_cascode_mirror.py; rerun it rather
# than editing this file.

primitive = "cascode_mirror"

[[set]]
name            = "cm_n_least"
device          = "sg13_lv_nmos"
unit_w_nm       = 1110
unit_l_nm       = 130
fingers         = 1
reference       = 1
outputs         = [2]
cascode_w_nm    = 1520
cascode_l_nm    = 130
cascode_fingers = 1
dummies         = 0
guard           = { kind = "ptap", width_nm = 300, contact_pitch_nm = 340 }

[[set]]
name            = "cm_n_w20000"
device          = "sg13_lv_nmos"
unit_w_nm       = 20000
unit_l_nm       = 500
fingers         = 1
reference       = 1
outputs         = [2]
cascode_w_nm    = 20000
cascode_l_nm    = 130
cascode_fingers = 1
dummies         = 1
guard           = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name            = "cm_n_l10000"
device          = "sg13_lv_nmos"
unit_w_nm       = 2000
unit_l_nm       = 10000
fingers         = 1
reference       = 2
outputs         = [2]
cascode_w_nm    = 3000
cascode_l_nm    = 10000
cascode_fingers = 1
dummies         = 1
guard           = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name            = "cm_n_f8"
device          = "sg13_lv_nmos"
unit_w_nm       = 2000
unit_l_nm       = 500
fingers         = 8
reference       = 2
outputs         = [3]
cascode_w_nm    = 3000
cascode_l_nm    = 130
cascode_fingers = 8
dummies         = 1
guard           = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name            = "cm_n_u16"
device          = "sg13_lv_nmos"
unit_w_nm       = 2000
unit_l_nm       = 500
fingers         = 1
reference       = 16
outputs         = [16]
cascode_w_nm    = 3000
cascode_l_nm    = 130
cascode_fingers = 1
dummies         = 0
guard           = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name            = "cm_n_o7"
device          = "sg13_lv_nmos"
unit_w_nm       = 3570
unit_l_nm       = 500
fingers         = 1
reference       = 1
outputs         = [2, 2, 3, 2, 4, 2, 8]
cascode_w_nm    = 6440
cascode_l_nm    = 130
cascode_fingers = 1
dummies         = 0
guard           = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name            = "cm_n_d4"
device          = "sg13_lv_nmos"
unit_w_nm       = 2000
unit_l_nm       = 500
fingers         = 1
reference       = 2
outputs         = [2]
cascode_w_nm    = 3000
cascode_l_nm    = 130
cascode_fingers = 1
dummies         = 4
guard           = { kind = "ptap", width_nm = 5000, contact_pitch_nm = 2000 }

[[set]]
name            = "cm_n_mid"
device          = "sg13_lv_nmos"
unit_w_nm       = 3005
unit_l_nm       = 300
fingers         = 2
reference       = 3
outputs         = [4, 6]
cascode_w_nm    = 4005
cascode_l_nm    = 200
cascode_fingers = 3
dummies         = 2
guard           = { kind = "ptap", width_nm = 1000, contact_pitch_nm = 800 }

[[set]]
name            = "cm_p_least"
device          = "sg13_lv_pmos"
unit_w_nm       = 1110
unit_l_nm       = 130
fingers         = 1
reference       = 1
outputs         = [2]
cascode_w_nm    = 1520
cascode_l_nm    = 130
cascode_fingers = 1
dummies         = 0
guard           = { kind = "ntap", width_nm = 300, contact_pitch_nm = 340 }

[[set]]
name            = "cm_p_mid"
device          = "sg13_lv_pmos"
unit_w_nm       = 3005
unit_l_nm       = 300
fingers         = 2
reference       = 3
outputs         = [4, 6]
cascode_w_nm    = 4005
cascode_l_nm    = 200
cascode_fingers = 3
dummies         = 2
guard           = { kind = "ntap", width_nm = 1000, contact_pitch_nm = 800 }

