* test input: an inductor, an element kind the merger does not know
* ---------------------------------------------------------------------------
* unknown_element.spice  an inductor, an element kind the merger does not know
* ---------------------------------------------------------------------------
.subckt cell A G B S
X0 A G B S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
L0 A B 1n
.ends cell
