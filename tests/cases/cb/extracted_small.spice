* small buffer cell in the style of Magic's extraction
* ---------------------------------------------------------------------------
* extracted_small.spice  two buffers of two units, fingers one by one
* ---------------------------------------------------------------------------
.subckt hrm8_cb IN0 IN1 OUT0 OUT1 VCG VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u pre_layout=0
X1 OUT0 VCG IN0 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 IN0 VCG OUT0 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X3 OUT0 VCG IN0 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X4 IN0 VCG OUT0 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X5 out1 VCG in1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X6 IN1 VCG OUT1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X7 OUT1 VCG IN1 VSS sg13_lv_nmos
+ ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X8 OUT1 VCG IN1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X9 VSS VSS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.5u pre_layout=0
Cw0 IN0 OUT0 3.38842e-14
Cw1 IN1 OUT1 3.38842e-14
Cw2 IN0 VCG 3.35777e-15
Cw3 OUT1 VSS 1.2e-15
.ends hrm8_cb
