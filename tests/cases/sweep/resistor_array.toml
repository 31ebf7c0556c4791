# ---------------------------------------------------------------------------
# resistor_array.toml  resistor array sets drawn and signed off in CI
# ---------------------------------------------------------------------------
# Written by tests/cases/sweep/make_resistor_array.py; rerun it rather
# than editing this file.

primitive = "resistor_array"

[[set]]
name      = "rs_least"
device    = "rppd"
w_nm      = 500
l_nm      = 500
segments  = 1
resistors = [["A", "B"]]
pairs     = []
dummies   = 0
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 340 }

[[set]]
name      = "rs_wide"
device    = "rppd"
w_nm      = 10000
l_nm      = 2000
segments  = 2
resistors = [["VDD", "OUT0"], ["VDD", "OUT1"]]
pairs     = [[0, 1]]
dummies   = 4
guard     = { kind = "ptap", width_nm = 5000, contact_pitch_nm = 2000 }

[[set]]
name      = "rs_long"
device    = "rppd"
w_nm      = 500
l_nm      = 50000
segments  = 1
resistors = [["VDD", "OUT0"], ["VDD", "OUT1"]]
pairs     = []
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "rs_s16"
device    = "rppd"
w_nm      = 500
l_nm      = 1000
segments  = 16
resistors = [["A", "B"]]
pairs     = []
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "rs_r16"
device    = "rppd"
w_nm      = 500
l_nm      = 1000
segments  = 1
resistors = [["P0", "M0"], ["P1", "M1"], ["P2", "M2"], ["P3", "M3"], ["P4", "M4"], ["P5", "M5"], ["P6", "M6"], ["P7", "M7"], ["P8", "M8"], ["P9", "M9"], ["P10", "M10"], ["P11", "M11"], ["P12", "M12"], ["P13", "M13"], ["P14", "M14"], ["P15", "M15"]]
pairs     = []
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

[[set]]
name      = "rs_mid"
device    = "rppd"
w_nm      = 1505
l_nm      = 3005
segments  = 4
resistors = [["VDD", "OUT0"], ["VDD", "OUT1"], ["VDD", "OUT2"], ["VDD", "OUT3"]]
pairs     = [[0, 2], [3, 1]]
dummies   = 2
guard     = { kind = "ptap", width_nm = 1000, contact_pitch_nm = 800 }

[[set]]
name      = "rs_odd"
device    = "rppd"
w_nm      = 805
l_nm      = 1505
segments  = 3
resistors = [["VDD", "OUT0"], ["VDD", "OUT1"], ["VDD", "OUT2"]]
pairs     = []
dummies   = 1
guard     = { kind = "ptap", width_nm = 300, contact_pitch_nm = 500 }

