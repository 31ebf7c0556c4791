* test input: device lines with no .subckt around them
* ---------------------------------------------------------------------------
* no_subckt.spice  device lines with no .subckt around them
* ---------------------------------------------------------------------------
X0 A G B S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
