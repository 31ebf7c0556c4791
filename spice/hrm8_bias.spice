* ---------------------------------------------------------------------------
* hrm8_bias.spice  netlisted by xschem, run by python3 scripts/views.py
* ---------------------------------------------------------------------------
* The schematic path lines that xschem writes are removed so that every
* rebuild gives the same file.
.subckt hrm8_bias IBIAS IGM SNK0 SNK1 SNK2 SNK3 SNK4 SNK5 SNK6 SNK7 VCG VDD VSS
*.PININFO IBIAS:B IGM:B SNK0:B SNK1:B SNK2:B SNK3:B SNK4:B SNK5:B SNK6:B SNK7:B VCG:B VDD:B VSS:B
Xmref1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmref2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_1 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_2 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_3 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_4 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_5 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_6 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_7 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_8 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_9 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_10 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_11 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_12 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_13 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_14 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_15 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_16 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_17 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_18 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_19 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_20 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_21 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_22 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_23 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_24 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk0_25 SNK0 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_1 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_2 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_3 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_4 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_5 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_6 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_7 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_8 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_9 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_10 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_11 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_12 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_13 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_14 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_15 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_16 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_17 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_18 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_19 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_20 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_21 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_22 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_23 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_24 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk1_25 SNK1 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_1 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_2 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_3 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_4 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_5 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_6 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_7 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_8 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_9 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_10 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_11 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_12 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_13 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_14 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_15 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_16 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_17 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_18 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_19 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_20 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_21 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_22 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_23 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_24 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk2_25 SNK2 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_1 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_2 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_3 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_4 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_5 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_6 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_7 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_8 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_9 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_10 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_11 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_12 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_13 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_14 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_15 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_16 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_17 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_18 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_19 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_20 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_21 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_22 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_23 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_24 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk3_25 SNK3 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_1 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_2 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_3 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_4 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_5 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_6 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_7 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_8 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_9 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_10 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_11 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_12 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_13 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_14 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_15 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_16 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_17 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_18 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_19 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_20 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_21 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_22 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_23 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_24 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk4_25 SNK4 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_1 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_2 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_3 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_4 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_5 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_6 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_7 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_8 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_9 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_10 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_11 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_12 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_13 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_14 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_15 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_16 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_17 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_18 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_19 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_20 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_21 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_22 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_23 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_24 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk5_25 SNK5 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_1 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_2 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_3 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_4 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_5 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_6 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_7 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_8 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_9 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_10 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_11 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_12 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_13 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_14 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_15 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_16 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_17 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_18 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_19 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_20 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_21 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_22 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_23 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_24 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk6_25 SNK6 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_1 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_2 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_3 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_4 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_5 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_6 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_7 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_8 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_9 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_10 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_11 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_12 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_13 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_14 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_15 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_16 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_17 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_18 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_19 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_20 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_21 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_22 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_23 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_24 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmsk7_25 SNK7 IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmrep VCG VCG NR VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
Xmrs1 NR NR VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmrs2 NR NR VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmgs1 XG IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmgs2 XG IBIAS VSS VSS sg13_lv_nmos w=5u l=0.8u ng=1 m=1
Xmgc PD VCG XG VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
Xmpd1 PD PD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
Xmpd2 PD PD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
Xmpg1 IGM PD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
Xmpg2 IGM PD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
Xmpr1 VCG PD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
Xmpr2 VCG PD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
Xcvcg VCG VSS cap_cmim w=26u l=26u m=1
.ends
