* test input: the fingers of fingers.spice in another order
* ---------------------------------------------------------------------------
* reordered.spice  the fingers of fingers.spice in another order
* ---------------------------------------------------------------------------
.subckt cell D G S B
+ OUT
X1 S G D B sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=1.5u w=2u l=0.13u pre_layout=0
X3 OUT D B B sg13_lv_pmos ad=0.13853n pd=0.97484m as=0.34p ps=2.68u w=1.5u l=0.5u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u
+ w=2000n l=0.13U pre_layout=0
Cw0 D G 1.5e-16
X0 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw1 S OUT
+ 2f
R0 OUT B 1meg
.ends cell
