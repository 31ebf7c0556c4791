* ---------------------------------------------------------------------------
* hrm8_cbb.spice  hand-written capacitors for the passive-value tests
* ---------------------------------------------------------------------------
.subckt hrm8_cbb OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
X0a OUT0 OUT4 cap_cmim w=7u l=7u
X0b OUT4 OUT0 cap_cmim w=7u l=7u
X1a OUT7 OUT3 cap_cmim w=7u l=7u
X1b OUT3 OUT7 cap_cmim w=7u l=7u
X2a OUT6 OUT2 cap_cmim w=7u l=7u
X2b OUT2 OUT6 cap_cmim w=7u l=7u
X3a OUT5 OUT1 cap_cmim w=7u l=7u
X3b OUT1 OUT5 cap_cmim w=7u l=7u
.ends hrm8_cbb
