* hand-summed wiring capacitance case
* ---------------------------------------------------------------------------
* small.spice  hand-summed wiring capacitance case
* ---------------------------------------------------------------------------
.subckt other A B
Cw0 A B 9f
.ends other
.subckt cell A B VSS
X0 A B VSS VSS sg13_lv_nmos w=2u l=0.13u
Cw0 A B 1e-15
Cw1 A VSS 2f
Cw2 B VSS 0.5p
Cw3 VSS B 250e-18
.ends cell
