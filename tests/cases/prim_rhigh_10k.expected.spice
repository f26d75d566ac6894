* written by tests/cases/make_expected_netlist.py: prim_rhigh_10k, one line per strip or unit
.subckt prim_rhigh_10k p m sub
Xr1_dl1 sub sub sub rhigh w=1u l=3.275u b=0
Xr1_s1 p r1_n1 sub rhigh w=1u l=3.275u b=0
Xr1_s2 m r1_n1 sub rhigh w=1u l=3.275u b=0
Xr1_dr1 sub sub sub rhigh w=1u l=3.275u b=0
.ends prim_rhigh_10k
