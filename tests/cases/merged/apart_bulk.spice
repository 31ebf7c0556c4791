* test input: fingers with different bulks
* ---------------------------------------------------------------------------
* apart_bulk.spice  fingers with different bulks
* ---------------------------------------------------------------------------
.subckt cell A G B S T
X0 A G B S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 A G B T sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 B G A S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
.ends cell
