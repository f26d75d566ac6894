* written by tests/cases/make_expected_netlist.py: prim_pair_cc, one line per finger and dummy
.subckt prim_pair_cc da db ga gb s b
Xm1_r1dl s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
Xm1_a1 da ga s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_a2 da ga s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_b1 db gb s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_b2 db gb s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_a3 da ga s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_a4 da ga s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_b3 db gb s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_b4 db gb s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_r1dr s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xm1_r2dl s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
Xm1_b5 db gb s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_b6 db gb s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_a5 da ga s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_a6 da ga s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_b7 db gb s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_b8 db gb s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_a7 da ga s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_a8 da ga s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_r2dr s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
.ends prim_pair_cc
