* a subcircuit cut off before .ends
* ---------------------------------------------------------------------------
* unended.spice  a subcircuit cut off before .ends
* ---------------------------------------------------------------------------
.subckt cell A B VSS
Cw0 A B 1e-15
