* ---------------------------------------------------------------------------
* hrm8_rl.spice  hand-written loads for the passive-value tests
* ---------------------------------------------------------------------------
.subckt hrm8_rl VDD OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VSS
X0a VDD mid0 VSS rppd w=2u l=6u b=0
X0b mid0 OUT0 VSS rppd w=2u l=6u b=0
X1a VDD mid1 VSS rppd w=2u l=6u b=0
X1b mid1 OUT1 VSS rppd w=2u l=6u b=0
X2a VDD mid2 VSS rppd w=2u l=6u b=0
X2b mid2 OUT2 VSS rppd w=2u l=6u b=0
X3a VDD mid3 VSS rppd w=2u l=6u b=0
X3b mid3 OUT3 VSS rppd w=2u l=6u b=0
X4a VDD mid4 VSS rppd w=2u l=6u b=0
X4b mid4 OUT4 VSS rppd w=2u l=6u b=0
X5a VDD mid5 VSS rppd w=2u l=6u b=0
X5b mid5 OUT5 VSS rppd w=2u l=6u b=0
X6a VDD mid6 VSS rppd w=2u l=6u b=0
X6b mid6 OUT6 VSS rppd w=2u l=6u b=0
X7a VDD mid7 VSS rppd w=2u l=6u b=0
X7b mid7 OUT7 VSS rppd w=2u l=6u b=0
Xd0 VSS VSS VSS rppd w=2u l=6u b=0
Cw0 OUT0 VSS 1.5f
.ends hrm8_rl
