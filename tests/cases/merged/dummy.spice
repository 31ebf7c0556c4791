* test input: two dummy fingers with drain, source and gate on one net
* ---------------------------------------------------------------------------
* dummy.spice  two dummy fingers with drain, source and gate on one net
* ---------------------------------------------------------------------------
.subckt cell B
X0 B B B B sg13_lv_nmos ad=0.38p pd=2.38u as=0.1p ps=1u w=2u l=0.13u
X1 B B B B sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u
.ends cell
