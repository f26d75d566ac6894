* case of the kit LVS agreement check: prim_rppd_1k with a strip that names no substrate net
.subckt prim_rppd_1k p m sub
Xr1_s1 p m rppd w=1u l=7.51u b=0
Xr1_s2 p m sub rppd w=1u l=7.51u b=0
.ends prim_rppd_1k
