* case of the junction bench: prim_nmos in the old netlist form, one instance of 8 fingers, with the junction
* values at zero so that the kit's model computes them for ng = 8 (the same 3.04 um2 of drain area as drawn)
.subckt prim_nmos d g s b
Xm1 d g s b sg13_lv_nmos w=16u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
Xm1_dl s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_dr s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
.ends prim_nmos
