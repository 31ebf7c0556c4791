* test input: parallel fingers whose pre_layout differs
* ---------------------------------------------------------------------------
* differing.spice  parallel fingers whose pre_layout differs
* ---------------------------------------------------------------------------
.subckt cell A G B S
X0 A G B S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 B G A S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=1
.ends cell
