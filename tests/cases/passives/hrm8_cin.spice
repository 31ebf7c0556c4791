* ---------------------------------------------------------------------------
* hrm8_cin.spice  hand-written capacitors for the passive-value tests
* ---------------------------------------------------------------------------
.subckt hrm8_cin IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7
X0a IN0 IN4 cap_cmim w=36u l=36u
X0b IN4 IN0 cap_cmim w=36u l=36u
X1a IN7 IN3 cap_cmim w=36u l=36u
X1b IN3 IN7 cap_cmim w=36u l=36u
X2a IN6 IN2 cap_cmim w=36u l=36u
X2b IN2 IN6 cap_cmim w=36u l=36u
X3a IN5 IN1 cap_cmim w=36u l=36u
X3b IN1 IN5 cap_cmim w=36u l=36u
Cw0 IN0 IN4 2f
Cw1 IN0 0 10f
.ends hrm8_cin
