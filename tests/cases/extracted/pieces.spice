* test input: nets extracted with resistance, capacitance on their pieces
* ---------------------------------------------------------------------------
* pieces.spice  capacitance on pieces of two nets
* ---------------------------------------------------------------------------
.subckt cell A B VSS
Rw0 A A__n1 10
Rw1 A__n1 A__t2 10
Cw0 A__n1 VSS 1f
Cw1 A__t2 B__n3 0.5f
Cw2 A B 0.25f
Cw3 B__n3 VSS 4f
.ends cell
