* small transconductor block in the style of Magic's extraction
* ---------------------------------------------------------------------------
* extracted_small.spice  one unit a side, fingers written one by one
* ---------------------------------------------------------------------------
.subckt hrm8_gm RFP RFN IBIAS VDD VSS T1P T1N T2P T2N T3P T3N
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.6u pre_layout=0
X1 T1P RFP VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X2 VSS RFP T1P VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.6u pre_layout=0
X3 T1N RFN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X4 T1N RFN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X5 T2P RFP VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X6 VSS RFP T2P VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.6u pre_layout=0
X7 T2N RFN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X8 T2N RFN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X9 T3P RFP VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X10 T3P RFP VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X11 VSS RFN T3N VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.6u pre_layout=0
X12 T3N RFN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X13 rep rep VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.6u pre_layout=0
X14 VSS rep rep VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.6u pre_layout=0
X15 VDD VDD VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.5u pre_layout=0
X16 T1P RFP sp1 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X17 sp1 RFP T1P VDD sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X18 T1N RFN sp1 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X19 T1N RFN sp1 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X20 T2P RFP sp2 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X21 T2P RFP sp2 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X22 sp2 RFN T2N VDD sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X23 T2N RFN sp2 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X24 T3P RFP sp3 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X25 T3P RFP sp3 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X26 T3N RFN sp3 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X27 sp3 RFN T3N VDD sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X28 rep rep spr VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X29 spr rep rep VDD sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X30 sp1 pb VDD VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p ps=28.38u w=28u l=1.4u pre_layout=0
X31 VDD pb sp1 VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p ps=28.38u w=28u l=1.4u pre_layout=0
X32 sp2 pb VDD VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p ps=28.38u w=28u l=1.4u pre_layout=0
X33 sp2 pb VDD VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p ps=28.38u w=28u l=1.4u pre_layout=0
X34 sp3 pb VDD VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p ps=28.38u w=28u l=1.4u pre_layout=0
X35 VDD pb sp3 VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p ps=28.38u w=28u l=1.4u pre_layout=0
X36 spr pb VDD VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p ps=28.38u w=28u l=1.4u pre_layout=0
X37 pb pb VDD VDD sg13_lv_pmos ad=5.32p pd=28.38u as=5.32p ps=28.38u w=28u l=1.4u pre_layout=0
X38 pb IBIAS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X39 IBIAS IBIAS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X40 rep RFP VSS rppd l=24u w=0.5u b=0
X41 rep RFN VSS rppd l=24u w=0.5u b=0
Rfloat0 net_12_34 0 1e15
Cw0 IBIAS RFN 3.13e-18
Cw1 T2P VSS 1.2e-15
Cw2 rep net_12_34 4.1e-17
.ends hrm8_gm
