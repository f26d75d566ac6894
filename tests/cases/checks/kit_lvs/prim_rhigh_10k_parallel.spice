* case of the kit LVS agreement check: prim_rhigh_10k with its strips in parallel, where the layout puts them in series
.subckt prim_rhigh_10k p m sub
Xr1_s1 p m sub rhigh w=1u l=3.275u b=0
Xr1_s2 p m sub rhigh w=1u l=3.275u b=0
.ends prim_rhigh_10k
