# ---------------------------------------------------------------------------
# garbled.toml  design file that is not TOML
# ---------------------------------------------------------------------------

[switch_array
name      = "hrm8_sw
unit_w_nm = 2000 nm
