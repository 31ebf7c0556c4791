* a capacitor value that is no number
* ---------------------------------------------------------------------------
* garbled_value.spice  a capacitor value that is no number
* ---------------------------------------------------------------------------
.subckt cell A B VSS
Cw0 A B 1e-15x2
.ends cell
