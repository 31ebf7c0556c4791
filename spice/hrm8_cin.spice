* ---------------------------------------------------------------------------
* hrm8_cin.spice  netlisted by xschem, run by python3 scripts/views.py
* ---------------------------------------------------------------------------
* The schematic path lines that xschem writes are removed so that every
* rebuild gives the same file.
.subckt hrm8_cin IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7
*.PININFO IN0:B IN1:B IN2:B IN3:B IN4:B IN5:B IN6:B IN7:B
XCIN0A_0 IN0 IN4 cap_cmim w=26.2u l=50.75u m=1
XCIN0B_0 IN4 IN0 cap_cmim w=26.2u l=50.75u m=1
XCIN1B_0 IN3 IN7 cap_cmim w=26.2u l=50.75u m=1
XCIN1A_0 IN7 IN3 cap_cmim w=26.2u l=50.75u m=1
XCIN2A_0 IN6 IN2 cap_cmim w=26.2u l=50.75u m=1
XCIN2B_0 IN2 IN6 cap_cmim w=26.2u l=50.75u m=1
XCIN3B_0 IN1 IN5 cap_cmim w=26.2u l=50.75u m=1
XCIN3A_0 IN5 IN1 cap_cmim w=26.2u l=50.75u m=1
.ends
