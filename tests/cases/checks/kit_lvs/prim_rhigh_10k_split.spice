* case of the kit LVS agreement check: prim_rhigh_10k with the middle of its series strips split into two nets
.subckt prim_rhigh_10k p m sub
Xr1_s1 p r1_n1 sub rhigh w=1u l=3.275u b=0
Xr1_s2 m r1_n2 sub rhigh w=1u l=3.275u b=0
.ends prim_rhigh_10k
