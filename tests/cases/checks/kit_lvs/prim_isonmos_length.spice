* case of the kit LVS agreement check: prim_isonmos with a gate length of 0.14 um for the drawn 0.13 um
.subckt prim_isonmos d g s b ring sub
Xm1 d g s b sg13_lv_nmos w=40u l=0.14u ng=20
Xm1_dl s s s b sg13_lv_nmos w=2u l=0.13u ng=1
Xm1_dr s s s b sg13_lv_nmos w=2u l=0.13u ng=1
.ends prim_isonmos
