* ---------------------------------------------------------------------------
* hrm8_cb.spice  netlisted by xschem, run by python3 scripts/views.py
* ---------------------------------------------------------------------------
* The schematic path lines that xschem writes are removed so that every
* rebuild gives the same file.
.subckt hrm8_cb IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VCG VSS
*.PININFO IN0:B IN1:B IN2:B IN3:B IN4:B IN5:B IN6:B IN7:B OUT0:B OUT1:B OUT2:B OUT3:B OUT4:B OUT5:B OUT6:B OUT7:B VCG:B VSS:B
Xmcb0_1 OUT0 VCG IN0 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb0_2 OUT0 VCG IN0 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb0_3 OUT0 VCG IN0 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb0_4 OUT0 VCG IN0 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb0_5 OUT0 VCG IN0 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb1_1 OUT1 VCG IN1 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb1_2 OUT1 VCG IN1 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb1_3 OUT1 VCG IN1 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb1_4 OUT1 VCG IN1 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb1_5 OUT1 VCG IN1 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb2_1 OUT2 VCG IN2 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb2_2 OUT2 VCG IN2 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb2_3 OUT2 VCG IN2 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb2_4 OUT2 VCG IN2 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb2_5 OUT2 VCG IN2 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb3_1 OUT3 VCG IN3 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb3_2 OUT3 VCG IN3 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb3_3 OUT3 VCG IN3 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb3_4 OUT3 VCG IN3 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb3_5 OUT3 VCG IN3 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb4_1 OUT4 VCG IN4 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb4_2 OUT4 VCG IN4 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb4_3 OUT4 VCG IN4 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb4_4 OUT4 VCG IN4 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb4_5 OUT4 VCG IN4 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb5_1 OUT5 VCG IN5 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb5_2 OUT5 VCG IN5 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb5_3 OUT5 VCG IN5 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb5_4 OUT5 VCG IN5 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb5_5 OUT5 VCG IN5 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb6_1 OUT6 VCG IN6 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb6_2 OUT6 VCG IN6 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb6_3 OUT6 VCG IN6 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb6_4 OUT6 VCG IN6 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb6_5 OUT6 VCG IN6 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb7_1 OUT7 VCG IN7 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb7_2 OUT7 VCG IN7 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb7_3 OUT7 VCG IN7 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb7_4 OUT7 VCG IN7 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
Xmcb7_5 OUT7 VCG IN7 VSS sg13_lv_nmos w=25u l=0.5u ng=5 m=1
.ends
