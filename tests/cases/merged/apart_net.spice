* test input: fingers that share only one of their two other nets
* ---------------------------------------------------------------------------
* apart_net.spice  fingers that share only one of their two other nets
* ---------------------------------------------------------------------------
.subckt cell A G B C S
X0 A G B S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 A G C S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 B G A S sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
.ends cell
