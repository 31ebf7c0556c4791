# ---------------------------------------------------------------------------
# r5_length_005u.toml  switch array with length 0.05 um
# ---------------------------------------------------------------------------

# R5: l = "0.05u" was drawn

[switch_array]
name      = "hrm8_sw"
device    = "sg13_lv_nmos"
unit_w_nm = 2000
unit_l_nm = 50
fingers   = 1
phases    = 8
phi0_deg  = 0
weights   = [0, 5, 7, 5, 0, 5, 7, 5]
dummies   = 1

[switch_array.guard]
kind             = "ptap"
width_nm         = 300
contact_pitch_nm = 500
