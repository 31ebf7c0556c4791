* ---------------------------------------------------------------------------
* hrm8_rl.spice  netlisted by xschem, run by python3 scripts/views.py
* ---------------------------------------------------------------------------
* The schematic path lines that xschem writes are removed so that every
* rebuild gives the same file.
.subckt hrm8_rl VDD OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VSS
*.PININFO VDD:B OUT0:B OUT1:B OUT2:B OUT3:B OUT4:B OUT5:B OUT6:B OUT7:B VSS:B
XR0_0 VDD OUT0_J1 VSS rppd w=1u l=2.84u m=1 b=0
XR0_1 OUT0_J1 OUT0 VSS rppd w=1u l=2.84u m=1 b=0
XR1_0 VDD OUT1_J1 VSS rppd w=1u l=2.84u m=1 b=0
XR1_1 OUT1_J1 OUT1 VSS rppd w=1u l=2.84u m=1 b=0
XR2_0 VDD OUT2_J1 VSS rppd w=1u l=2.84u m=1 b=0
XR2_1 OUT2_J1 OUT2 VSS rppd w=1u l=2.84u m=1 b=0
XR3_0 VDD OUT3_J1 VSS rppd w=1u l=2.84u m=1 b=0
XR3_1 OUT3_J1 OUT3 VSS rppd w=1u l=2.84u m=1 b=0
XR4_0 VDD OUT4_J1 VSS rppd w=1u l=2.84u m=1 b=0
XR4_1 OUT4_J1 OUT4 VSS rppd w=1u l=2.84u m=1 b=0
XR5_0 VDD OUT5_J1 VSS rppd w=1u l=2.84u m=1 b=0
XR5_1 OUT5_J1 OUT5 VSS rppd w=1u l=2.84u m=1 b=0
XR6_0 VDD OUT6_J1 VSS rppd w=1u l=2.84u m=1 b=0
XR6_1 OUT6_J1 OUT6 VSS rppd w=1u l=2.84u m=1 b=0
XR7_0 VDD OUT7_J1 VSS rppd w=1u l=2.84u m=1 b=0
XR7_1 OUT7_J1 OUT7 VSS rppd w=1u l=2.84u m=1 b=0
.ends
