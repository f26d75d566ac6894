* written by tests/cases/make_expected_netlist.py: prim_mirror_p, one line per finger and dummy
.subckt prim_mirror_p g d s b
Xm1_r1dl s s s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
Xm1_b1 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b2 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b3 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b4 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_a1 g g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_a2 g g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b5 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b6 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b7 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b8 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_r1dr s s s b sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
Xm1_r2dl s s s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
Xm1_b9 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b10 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b11 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b12 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_a3 g g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_a4 g g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b13 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b14 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b15 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_b16 d g s b sg13_lv_pmos w=1u l=1u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
Xm1_r2dr s s s b sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
.ends prim_mirror_p
