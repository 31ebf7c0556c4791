* test input: two fingers whose bulks are separate pieces of VSS
* ---------------------------------------------------------------------------
* pieces.spice  fingers on pieces of nets extracted with resistance
* ---------------------------------------------------------------------------
.subckt cell D G S VSS
X0 D G__n1 S VSS__t1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 S G__n1 D VSS__t2 sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=1.5u w=2u l=0.13u pre_layout=0
Rw0 VSS VSS__t1 12.5
Rw1 VSS__t1 VSS__t2 3
Rw2 G G__n1 20
Rw3 D VSS__t2 1e15
Cw0 VSS__t1 VSS__t2 1f
Cw1 G__n1 VSS__t1 2f
.ends cell
