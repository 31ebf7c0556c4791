* ---------------------------------------------------------------------------
* hrm8_cc.spice  netlisted by xschem, run by python3 scripts/views.py
* ---------------------------------------------------------------------------
* The schematic path lines that xschem writes are removed so that every
* rebuild gives the same file.
.subckt hrm8_cc GM1 GM2 GM3 GM5 GM6 GM7 PATH1 PATH2 PATH3 PATH5 PATH6 PATH7
*.PININFO GM1:B GM2:B GM3:B GM5:B GM6:B GM7:B PATH1:B PATH2:B PATH3:B PATH5:B PATH6:B PATH7:B
XCC1_0 GM1 PATH1 cap_cmim w=7.65u l=25.91u m=1
XCC1_1 GM1 PATH1 cap_cmim w=7.65u l=25.91u m=1
XCC1_2 GM1 PATH1 cap_cmim w=7.65u l=25.91u m=1
XCC1_3 GM1 PATH1 cap_cmim w=7.65u l=25.91u m=1
XCC1_4 GM1 PATH1 cap_cmim w=7.65u l=25.91u m=1
XCC2_0 GM2 PATH2 cap_cmim w=7.65u l=25.91u m=1
XCC2_1 GM2 PATH2 cap_cmim w=7.65u l=25.91u m=1
XCC2_2 GM2 PATH2 cap_cmim w=7.65u l=25.91u m=1
XCC2_3 GM2 PATH2 cap_cmim w=7.65u l=25.91u m=1
XCC2_4 GM2 PATH2 cap_cmim w=7.65u l=25.91u m=1
XCC2_5 GM2 PATH2 cap_cmim w=7.65u l=25.91u m=1
XCC2_6 GM2 PATH2 cap_cmim w=7.65u l=25.91u m=1
XCC3_0 GM3 PATH3 cap_cmim w=7.65u l=25.91u m=1
XCC3_1 GM3 PATH3 cap_cmim w=7.65u l=25.91u m=1
XCC3_2 GM3 PATH3 cap_cmim w=7.65u l=25.91u m=1
XCC3_3 GM3 PATH3 cap_cmim w=7.65u l=25.91u m=1
XCC3_4 GM3 PATH3 cap_cmim w=7.65u l=25.91u m=1
XCC5_0 GM5 PATH5 cap_cmim w=7.65u l=25.91u m=1
XCC5_1 GM5 PATH5 cap_cmim w=7.65u l=25.91u m=1
XCC5_2 GM5 PATH5 cap_cmim w=7.65u l=25.91u m=1
XCC5_3 GM5 PATH5 cap_cmim w=7.65u l=25.91u m=1
XCC5_4 GM5 PATH5 cap_cmim w=7.65u l=25.91u m=1
XCC6_0 GM6 PATH6 cap_cmim w=7.65u l=25.91u m=1
XCC6_1 GM6 PATH6 cap_cmim w=7.65u l=25.91u m=1
XCC6_2 GM6 PATH6 cap_cmim w=7.65u l=25.91u m=1
XCC6_3 GM6 PATH6 cap_cmim w=7.65u l=25.91u m=1
XCC6_4 GM6 PATH6 cap_cmim w=7.65u l=25.91u m=1
XCC6_5 GM6 PATH6 cap_cmim w=7.65u l=25.91u m=1
XCC6_6 GM6 PATH6 cap_cmim w=7.65u l=25.91u m=1
XCC7_0 GM7 PATH7 cap_cmim w=7.65u l=25.91u m=1
XCC7_1 GM7 PATH7 cap_cmim w=7.65u l=25.91u m=1
XCC7_2 GM7 PATH7 cap_cmim w=7.65u l=25.91u m=1
XCC7_3 GM7 PATH7 cap_cmim w=7.65u l=25.91u m=1
XCC7_4 GM7 PATH7 cap_cmim w=7.65u l=25.91u m=1
.ends
