* test input: fingers with different gates
* ---------------------------------------------------------------------------
* apart_gate.spice  fingers with different gates
* ---------------------------------------------------------------------------
.subckt cell A G H B S
X0 A G B S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 A H B S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 B G A S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
.ends cell
