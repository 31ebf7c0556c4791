# ---------------------------------------------------------------------------
# no_switch_array.toml  design file without a switch array table
# ---------------------------------------------------------------------------

[guard]
kind             = "ptap"
width_nm         = 300
contact_pitch_nm = 500
