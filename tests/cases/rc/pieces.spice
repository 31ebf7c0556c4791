* test input: an RC netlist with capacitance pieces on device terminals
* ---------------------------------------------------------------------------
* pieces.spice  pieces of nets A and B, two of them on device terminals
* ---------------------------------------------------------------------------
.subckt cell A B VSS
X0 B__t4 A__t2 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Rw0 A A__n1 10
Rw1 A__n1 A__t2 30
Rw2 B B__t4 5
Cw0 A__n1 VSS 3f
Cw1 A__t2 VSS 6f
Cw2 A__t2 B__t4 2f
Cw3 A B 1f
.ends cell
