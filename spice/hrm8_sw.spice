* ---------------------------------------------------------------------------
* hrm8_sw.spice  netlisted by xschem, run by python3 scripts/views.py
* ---------------------------------------------------------------------------
* The schematic path lines that xschem writes are removed so that every
* rebuild gives the same file.
.subckt hrm8_sw PATH1 PATH2 PATH3 PATH5 PATH6 PATH7 BUF0 BUF1 BUF2 BUF3 BUF4 BUF5 BUF6 BUF7 P0 P1 P2 P3 P4 P5 P6 P7 VSS
*.PININFO PATH1:B PATH2:B PATH3:B PATH5:B PATH6:B PATH7:B BUF0:B BUF1:B BUF2:B BUF3:B BUF4:B BUF5:B BUF6:B BUF7:B P0:B P1:B P2:B
*+ P3:B P4:B P5:B P6:B P7:B VSS:B
XS1_0 BUF0 P7 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS1_1 BUF1 P0 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS1_2 BUF2 P1 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS1_3 BUF3 P2 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS1_4 BUF4 P3 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS1_5 BUF5 P4 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS1_6 BUF6 P5 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS1_7 BUF7 P6 PATH1 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS2_0 BUF0 P6 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS2_1 BUF1 P7 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS2_2 BUF2 P0 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS2_3 BUF3 P1 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS2_4 BUF4 P2 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS2_5 BUF5 P3 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS2_6 BUF6 P4 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS2_7 BUF7 P5 PATH2 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS3_0 BUF0 P5 PATH3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS3_1 BUF1 P6 PATH3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS3_2 BUF2 P7 PATH3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS3_3 BUF3 P0 PATH3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS3_4 BUF4 P1 PATH3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS3_5 BUF5 P2 PATH3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS3_6 BUF6 P3 PATH3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS3_7 BUF7 P4 PATH3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS5_0 BUF0 P3 PATH5 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS5_1 BUF1 P4 PATH5 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS5_2 BUF2 P5 PATH5 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS5_3 BUF3 P6 PATH5 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS5_4 BUF4 P7 PATH5 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS5_5 BUF5 P0 PATH5 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS5_6 BUF6 P1 PATH5 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS5_7 BUF7 P2 PATH5 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS6_0 BUF0 P2 PATH6 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS6_1 BUF1 P3 PATH6 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS6_2 BUF2 P4 PATH6 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS6_3 BUF3 P5 PATH6 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS6_4 BUF4 P6 PATH6 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS6_5 BUF5 P7 PATH6 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS6_6 BUF6 P0 PATH6 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS6_7 BUF7 P1 PATH6 VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XS7_0 BUF0 P1 PATH7 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS7_1 BUF1 P2 PATH7 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS7_2 BUF2 P3 PATH7 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS7_3 BUF3 P4 PATH7 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS7_4 BUF4 P5 PATH7 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS7_5 BUF5 P6 PATH7 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS7_6 BUF6 P7 PATH7 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XS7_7 BUF7 P0 PATH7 VSS sg13_lv_nmos w=10u l=0.13u ng=5 m=1
.ends
