* written by tests/cases/make_expected_netlist.py: prim_cmim_2p, one line per strip or unit
.subckt prim_cmim_2p top bottom sub
Xc1_u1 top bottom sub cap_rfcmim w=18.205u l=18.205u wfeed=2u
Xc1_u2 top bottom sub cap_rfcmim w=18.205u l=18.205u wfeed=2u
Xc1_u3 top bottom sub cap_rfcmim w=18.205u l=18.205u wfeed=2u
Xc1_u4 top bottom sub cap_rfcmim w=18.205u l=18.205u wfeed=2u
.ends prim_cmim_2p
