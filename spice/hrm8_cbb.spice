* ---------------------------------------------------------------------------
* hrm8_cbb.spice  netlisted by xschem, run by python3 scripts/views.py
* ---------------------------------------------------------------------------
* The schematic path lines that xschem writes are removed so that every
* rebuild gives the same file.
.subckt hrm8_cbb OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
*.PININFO OUT0:B OUT1:B OUT2:B OUT3:B OUT4:B OUT5:B OUT6:B OUT7:B
XCBB0A_0 OUT0 OUT4 cap_cmim w=5.875u l=5.57u m=1
XCBB0B_0 OUT4 OUT0 cap_cmim w=5.875u l=5.57u m=1
XCBB1B_0 OUT3 OUT7 cap_cmim w=5.875u l=5.57u m=1
XCBB1A_0 OUT7 OUT3 cap_cmim w=5.875u l=5.57u m=1
XCBB2A_0 OUT6 OUT2 cap_cmim w=5.875u l=5.57u m=1
XCBB2B_0 OUT2 OUT6 cap_cmim w=5.875u l=5.57u m=1
XCBB3B_0 OUT1 OUT5 cap_cmim w=5.875u l=5.57u m=1
XCBB3A_0 OUT5 OUT1 cap_cmim w=5.875u l=5.57u m=1
.ends
