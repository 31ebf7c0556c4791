* a capacitor line with a missing node
* ---------------------------------------------------------------------------
* garbled_fields.spice  a capacitor line with a missing node
* ---------------------------------------------------------------------------
.subckt cell A B VSS
Cw0 A 1e-15
.ends cell
