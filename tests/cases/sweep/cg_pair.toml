# ---------------------------------------------------------------------------
# cg_pair.toml  common-gate pair sets drawn and signed off in CI
# ---------------------------------------------------------------------------
# Written by tests/cases/sweep/make_cg_pair.py; rerun it rather than
# editing this file.

primitive = "cg_pair"

[[set]]
name      = "cg_n_least"
device    = "sg13_lv_nmos"
unit_w_nm = 1520
unit_l_nm = 130
fingers   = 1
units     = 2
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 340 }

[[set]]
name      = "cg_n_w20000"
device    = "sg13_lv_nmos"
unit_w_nm = 20000
unit_l_nm = 130
fingers   = 1
units     = 2
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "cg_n_l10000"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 10000
fingers   = 1
units     = 3
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "cg_n_f8"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 8
units     = 3
dummies   = 2
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "cg_n_u16"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
units     = 16
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "cg_n_d4"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 130
fingers   = 1
units     = 2
dummies   = 4
guard     = { kind = "ptap", width_nm = 5000, contact_pitch_nm = 2000 }

[[set]]
name      = "cg_n_mid"
device    = "sg13_lv_nmos"
unit_w_nm = 3005
unit_l_nm = 300
fingers   = 2
units     = 5
dummies   = 2
guard     = { kind = "ptap", width_nm = 1000, contact_pitch_nm = 800 }

[[set]]
name      = "cg_p_least"
device    = "sg13_lv_pmos"
unit_w_nm = 1520
unit_l_nm = 130
fingers   = 1
units     = 2
dummies   = 0
guard     = { kind = "ntap", width_nm = 300, contact_pitch_nm = 340 }

[[set]]
name      = "cg_p_mid"
device    = "sg13_lv_pmos"
unit_w_nm = 3005
unit_l_nm = 300
fingers   = 2
units     = 5
dummies   = 2
guard     = { kind = "ntap", width_nm = 1000, contact_pitch_nm = 800 }

