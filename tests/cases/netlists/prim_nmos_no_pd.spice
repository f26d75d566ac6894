* case of the junction bench: a finger without pd, which every run must refuse
.subckt prim_nmos d g s b
Xm1_f1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u
.ends prim_nmos
