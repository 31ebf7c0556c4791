# ---------------------------------------------------------------------------
# cap_array.toml  MIM capacitor array sets drawn and signed off in CI
# ---------------------------------------------------------------------------
# Written by tests/cases/sweep/make_cap_array.py; rerun it rather than
# editing this file.

primitive = "cap_array"

[[set]]
name       = "cap_least"
device     = "cap_cmim"
unit_w_nm  = 1140
unit_l_nm  = 1145
capacitors = [["A", 1, "A_P", "A_M"]]
dummies    = 0
dummy_net  = "VSS"

[[set]]
name       = "cap_mim_g"
device     = "cap_cmim"
unit_w_nm  = 56250
unit_l_nm  = 100000
capacitors = [["A", 1, "A_P", "A_M"]]
dummies    = 0
dummy_net  = "VSS"

[[set]]
name       = "cap_u32"
device     = "cap_cmim"
unit_w_nm  = 5000
unit_l_nm  = 5000
capacitors = [["A", 32, "A_P", "A_M"]]
dummies    = 0
dummy_net  = "VSS"

[[set]]
name       = "cap_c8"
device     = "cap_cmim"
unit_w_nm  = 5000
unit_l_nm  = 20000
capacitors = [["C0", 2, "C0_P", "C0_M"], ["C1", 2, "C1_P", "C1_M"], ["C2", 2, "C2_P", "C2_M"], ["C3", 2, "C3_P", "C3_M"], ["C4", 2, "C4_P", "C4_M"], ["C5", 2, "C5_P", "C5_M"], ["C6", 2, "C6_P", "C6_M"], ["C7", 2, "C7_P", "C7_M"]]
dummies    = 0
dummy_net  = "VSS"

[[set]]
name       = "cap_d2"
device     = "cap_cmim"
unit_w_nm  = 5000
unit_l_nm  = 10000
capacitors = [["A", 2, "A_P", "A_M"], ["B", 2, "B_P", "B_M"]]
dummies    = 2
dummy_net  = "VSS"

[[set]]
name       = "cap_mid"
device     = "cap_cmim"
unit_w_nm  = 3005
unit_l_nm  = 12000
capacitors = [["A", 3, "X", "Y"], ["B", 5, "Y", "X"], ["C", 4, "Z", "Y"]]
dummies    = 1
dummy_net  = "VSS"

[[set]]
name       = "cap_rows_least"
device     = "cap_cmim"
unit_w_nm  = 1140
unit_l_nm  = 1145
capacitors = [["A", 1, "A_P", "A_M"]]
dummies    = 0
dummy_net  = "VSS"
placement  = "rows"
rows       = 1

[[set]]
name       = "cap_rows_u32"
device     = "cap_cmim"
unit_w_nm  = 5000
unit_l_nm  = 5000
capacitors = [["A", 32, "A_P", "A_M"]]
dummies    = 0
dummy_net  = "VSS"
placement  = "rows"
rows       = 1

[[set]]
name       = "cap_rows_c8"
device     = "cap_cmim"
unit_w_nm  = 5000
unit_l_nm  = 5000
capacitors = [["A", 2, "P0", "M0"], ["B", 2, "M0", "P0"], ["C", 2, "M1", "P1"], ["D", 2, "P1", "M1"], ["E", 2, "P2", "M2"], ["F", 2, "M2", "P2"], ["G", 2, "M3", "P3"], ["H", 2, "P3", "M3"]]
dummies    = 0
dummy_net  = "VSS"
placement  = "rows"
rows       = 2

[[set]]
name       = "cap_rows_mid"
device     = "cap_cmim"
unit_w_nm  = 3005
unit_l_nm  = 12000
capacitors = [["A", 3, "X", "Y"], ["B", 3, "Y", "X"], ["C", 4, "Z", "W"]]
dummies    = 0
dummy_net  = "VSS"
placement  = "rows"
rows       = 2

