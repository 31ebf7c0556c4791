* small bias cell in the style of Magic's extraction
* ---------------------------------------------------------------------------
* extracted_small.spice  two sinks of four units, fingers one by one
* ---------------------------------------------------------------------------
.subckt hrm8_bias IBIAS IGM SNK0 SNK1 VCG VDD VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.8u pre_layout=0
X1 IBIAS IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X2 VSS IBIAS IBIAS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X3 SNK0 IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X4 VSS IBIAS SNK0 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X5 SNK0 IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X6 SNK0 IBIAS VSS VSS sg13_lv_nmos
+ ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X7 snk1 IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X8 SNK1 IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X9 VSS IBIAS SNK1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X10 SNK1 IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X11 nr nr VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X12 VSS nr nr VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X13 xg IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X14 xg IBIAS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X15 VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u pre_layout=0
X16 VCG VCG nr VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X17 nr VCG VCG VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X18 pd VCG xg VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X19 xg VCG pd VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X20 VDD VDD VDD VDD sg13_lv_pmos ad=2.72p pd=16.68u as=0 ps=0 w=8u l=2u pre_layout=0
X21 VDD pd pd VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X22 pd pd VDD VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X23 VDD pd IGM VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X24 IGM pd VDD VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X25 VDD pd VCG VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X26 VCG pd VDD VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X27 VCG VSS cap_cmim l=26u w=26u
Rt0 nr VSS 1T
C0 VCG VSS 1.25e-13
C1 SNK0 IBIAS 2.1e-15
C2 pd VDD 4.4e-15
.ends hrm8_bias
