* test input: a subcircuit cut off before .ends
* ---------------------------------------------------------------------------
* unended.spice  a subcircuit cut off before .ends
* ---------------------------------------------------------------------------
.subckt cell A G B S
X0 A G B S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
