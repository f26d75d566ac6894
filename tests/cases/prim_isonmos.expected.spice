* written by tests/cases/make_expected_netlist.py: body b and ring on their own nets, one line per finger
.subckt prim_isonmos d g s b ring sub
Xm1_dl s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
Xm1_f1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f2 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f3 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f4 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f5 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f6 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f7 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f8 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f9 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f10 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f11 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f12 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f13 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f14 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f15 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f16 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f17 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f18 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f19 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f20 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_dr s s s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
.ends prim_isonmos
