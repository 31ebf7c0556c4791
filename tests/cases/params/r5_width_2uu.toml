# ---------------------------------------------------------------------------
# r5_width_2uu.toml  switch array with width "2uu"
# ---------------------------------------------------------------------------

# R5: w = "2uu" was drawn

[switch_array]
name      = "hrm8_sw"
device    = "sg13_lv_nmos"
unit_w_nm = "2uu"
unit_l_nm = 130
fingers   = 1
phases    = 8
phi0_deg  = 0
weights   = [0, 5, 7, 5, 0, 5, 7, 5]
dummies   = 1

[switch_array.guard]
kind             = "ptap"
width_nm         = 300
contact_pitch_nm = 500
