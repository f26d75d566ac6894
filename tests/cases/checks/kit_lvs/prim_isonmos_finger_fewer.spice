* case of the kit LVS agreement check: prim_isonmos with one finger fewer than drawn (19 for 20)
.subckt prim_isonmos d g s b ring sub
Xm1 d g s b sg13_lv_nmos w=38u l=0.13u ng=19
Xm1_dl s s s b sg13_lv_nmos w=2u l=0.13u ng=1
Xm1_dr s s s b sg13_lv_nmos w=2u l=0.13u ng=1
.ends prim_isonmos
