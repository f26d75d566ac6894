* case of the junction bench: prim_nmos finger by finger with every junction value at zero, so that the
* kit's model gives each finger the unshared end strips of a lone device
.subckt prim_nmos d g s b
Xm1_dl s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_f1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_f2 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_f3 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_f4 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_f5 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_f6 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_f7 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_f8 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Xm1_dr s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
.ends prim_nmos
