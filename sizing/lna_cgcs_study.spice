* lna_cgcs, the sizing study's schematic; written by make sizing (sizing/lna.py, sizing/schematic.py, sizing/bias.py)
* kit models: cornerMOSlv, cornerRES, cornerCAP, cornerHBT, cornerDIO; inductor ports take models/inductor.spice
.subckt lna_bias vdd vss ibias d1 mid g1 g2 vb1 vb2
Xmref_f1 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmref_f2 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f3 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f4 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f5 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f6 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f7 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f8 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f9 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f10 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f11 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f12 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f13 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f14 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f15 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f16 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f17 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f18 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f19 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmref_f20 mref_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmref_c_f1 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=3.04p ps=32.68u pd=16.38u
Xmref_c_f2 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f3 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f4 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f5 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f6 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f7 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f8 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f9 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f10 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f11 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f12 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f13 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f14 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f15 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f16 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f17 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f18 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f19 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmref_c_f20 ibias ibias mref_a vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=3.04p ps=32.68u pd=16.38u
Xmpsink_f1 mpsink_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmpsink_f2 mpsink_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmpsink_f3 mpsink_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmpsink_f4 mpsink_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmpsink_c_f1 pbias ibias mpsink_a vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=3.04p ps=32.68u pd=16.38u
Xmpsink_c_f2 pbias ibias mpsink_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmpsink_c_f3 pbias ibias mpsink_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmpsink_c_f4 pbias ibias mpsink_a vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=3.04p ps=32.68u pd=16.38u
Xmpref_f1 pbias pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xmpref_f2 pbias pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmpref_f3 pbias pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmpref_f4 pbias pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xrchain_hold1 vdd hold1 vss rhigh w=0.5u l=21.210u b=0
Xrchain_target hold1 target vss rhigh w=0.5u l=56.415u b=0
Xrchain_hold2 target hold2 vss rhigh w=0.5u l=85.135u b=0
Xrchain_vss hold2 vss vss rhigh w=0.5u l=22.135u b=0
Xrsense1 d1 d1f vss rhigh w=0.5u l=308.725u b=0
Xcsense1_u1 d1f vss vss cap_rfcmim w=36.46u l=36.46u wfeed=2u
Xrsense2 mid midf vss rhigh w=0.5u l=30.785u b=0
Xcsense2_u1 midf vss vss cap_rfcmim w=18.205u l=18.205u wfeed=2u
Xmrsrc_f1 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xmrsrc_f2 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f3 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f4 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f5 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f6 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f7 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f8 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f9 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f10 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f11 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f12 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f13 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f14 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f15 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f16 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f17 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f18 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f19 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmrsrc_f20 xr pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xmrep_f1 xr g1 srep brep sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrrep srep vss vss rppd w=0.5u l=3.355u b=0
Xrbrep vb1 brep vss rhigh w=0.5u l=2.990u b=0
Xa1_tail_f1 a1_tail ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xa1_inp_f1 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa1_inp_f2 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inp_f3 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inp_f4 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inp_f5 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inp_f6 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inp_f7 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inp_f8 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inp_f9 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inp_f10 a1_dp xr a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa1_inm_f1 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa1_inm_f2 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inm_f3 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inm_f4 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inm_f5 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inm_f6 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inm_f7 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inm_f8 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inm_f9 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa1_inm_f10 a1_dm d1f a1_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa1_lp_f1 a1_dp a1_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa1_lp_f2 a1_dp a1_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa1_lm_f1 a1_dm a1_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa1_lm_f2 a1_dm a1_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa1_up_f1 o1 a1_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa1_up_f2 o1 a1_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa1_cross_f1 a1_nd a1_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa1_cross_f2 a1_nd a1_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa1_nd_f1 a1_nd a1_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xa1_down_f1 o1 a1_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrg1 o1 g1 vss rhigh w=0.5u l=6.080u b=0
Xa2_tail_f1 a2_tail ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xa2_inp_f1 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa2_inp_f2 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inp_f3 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inp_f4 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inp_f5 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inp_f6 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inp_f7 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inp_f8 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inp_f9 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inp_f10 a2_dp midf a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa2_inm_f1 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa2_inm_f2 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inm_f3 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inm_f4 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inm_f5 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inm_f6 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inm_f7 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inm_f8 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inm_f9 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa2_inm_f10 a2_dm target a2_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa2_lp_f1 a2_dp a2_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa2_lp_f2 a2_dp a2_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa2_lm_f1 a2_dm a2_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa2_lm_f2 a2_dm a2_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa2_up_f1 o2 a2_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa2_up_f2 o2 a2_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa2_cross_f1 a2_nd a2_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa2_cross_f2 a2_nd a2_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa2_nd_f1 a2_nd a2_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xa2_down_f1 o2 a2_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcservo_u1 o2 vss vss cap_rfcmim w=57.68u l=57.68u wfeed=2u
Xcservo_u2 o2 vss vss cap_rfcmim w=57.68u l=57.68u wfeed=2u
Xrg2 o2 g2 vss rhigh w=0.5u l=6.080u b=0
Xmg1src_f1 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xmg1src_f2 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f3 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f4 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f5 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f6 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f7 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f8 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f9 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f10 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f11 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f12 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f13 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f14 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f15 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f16 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f17 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f18 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f19 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xmg1src_f20 y1 pbias vdd vb2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xmg1_f1 y1 hold1 sg1 bg1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrsg1 sg1 vss vss rppd w=0.5u l=3.355u b=0
Xrbg1 vb1 bg1 vss rhigh w=0.5u l=2.990u b=0
Xa3_tail_f1 a3_tail ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_tail_f2 a3_tail ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_inp_f1 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_inp_f2 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inp_f3 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inp_f4 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inp_f5 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inp_f6 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inp_f7 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inp_f8 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inp_f9 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inp_f10 a3_dp d1f a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_inm_f1 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_inm_f2 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inm_f3 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inm_f4 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inm_f5 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inm_f6 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inm_f7 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inm_f8 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inm_f9 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa3_inm_f10 a3_dm y1 a3_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_lp_f1 a3_dp a3_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa3_lp_f2 a3_dp a3_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa3_lp_f3 a3_dp a3_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa3_lp_f4 a3_dp a3_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa3_lm_f1 a3_dm a3_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa3_lm_f2 a3_dm a3_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa3_lm_f3 a3_dm a3_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa3_lm_f4 a3_dm a3_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa3_up_f1 px1 a3_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa3_up_f2 px1 a3_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa3_up_f3 px1 a3_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa3_up_f4 px1 a3_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa3_cross_f1 a3_nd a3_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa3_cross_f2 a3_nd a3_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa3_cross_f3 a3_nd a3_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa3_cross_f4 a3_nd a3_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa3_nd_f1 a3_nd a3_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_nd_f2 a3_nd a3_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_down_f1 px1 a3_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa3_down_f2 px1 a3_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmpx1_f1 px1 px1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xmpx1_f2 px1 px1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xmpy1_f1 vb1 px1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xmpy1_f2 vb1 px1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xrfloor1_top vdd vb1 vss rhigh w=0.5u l=321.590u b=0
Xrfloor1_bottom vb1 vss vss rhigh w=0.5u l=296.845u b=0
Xcbody1_u1 vb1 vss vss cap_rfcmim w=57.68u l=57.68u wfeed=2u
Xcbody1_u2 vb1 vss vss cap_rfcmim w=57.68u l=57.68u wfeed=2u
Xmg2snk_f1 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmg2snk_f2 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f3 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f4 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f5 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f6 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f7 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f8 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f9 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f10 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f11 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f12 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f13 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f14 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f15 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f16 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f17 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f18 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f19 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xmg2snk_f20 mg2snk_a ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmg2snk_c_f1 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=3.04p ps=32.68u pd=16.38u
Xmg2snk_c_f2 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f3 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f4 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f5 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f6 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f7 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f8 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f9 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f10 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f11 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f12 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f13 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f14 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f15 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f16 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f17 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f18 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f19 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=3.04p ad=3.04p ps=16.38u pd=16.38u
Xmg2snk_c_f20 y2 ibias mg2snk_a vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=3.04p ps=32.68u pd=16.38u
Xrdg2 dg2 y2 vss rppd w=0.5u l=17.525u b=0
Xmg2_f1 dg2 hold2 vdd bg2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrbg2 vb2 bg2 vss rhigh w=0.5u l=2.990u b=0
Xa4_tail_f1 a4_tail ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_tail_f2 a4_tail ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_inp_f1 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_inp_f2 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inp_f3 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inp_f4 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inp_f5 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inp_f6 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inp_f7 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inp_f8 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inp_f9 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inp_f10 a4_dp midf a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_inm_f1 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_inm_f2 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inm_f3 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inm_f4 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inm_f5 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inm_f6 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inm_f7 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inm_f8 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inm_f9 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xa4_inm_f10 a4_dm y2 a4_tail vb1 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_lp_f1 a4_dp a4_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa4_lp_f2 a4_dp a4_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa4_lp_f3 a4_dp a4_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa4_lp_f4 a4_dp a4_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa4_lm_f1 a4_dm a4_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa4_lm_f2 a4_dm a4_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa4_lm_f3 a4_dm a4_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa4_lm_f4 a4_dm a4_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa4_up_f1 nx2 a4_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa4_up_f2 nx2 a4_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa4_up_f3 nx2 a4_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa4_up_f4 nx2 a4_dp vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa4_cross_f1 a4_nd a4_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa4_cross_f2 a4_nd a4_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa4_cross_f3 a4_nd a4_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
Xa4_cross_f4 a4_nd a4_dm vdd vb2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
Xa4_nd_f1 a4_nd a4_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_nd_f2 a4_nd a4_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_down_f1 nx2 a4_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xa4_down_f2 nx2 a4_nd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmnx2_f1 nx2 nx2 vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmnx2_f2 nx2 nx2 vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmny2_f1 vb2 nx2 vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xmny2_f2 vb2 nx2 vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xrfloor2_top vdd vb2 vss rhigh w=0.5u l=286.645u b=0
Xrfloor2_bottom vb2 vss vss rhigh w=0.5u l=334.490u b=0
Xcbody2_u1 vb2 vss vss cap_rfcmim w=57.68u l=57.68u wfeed=2u
Xcbody2_u2 vb2 vss vss cap_rfcmim w=57.68u l=57.68u wfeed=2u
.ends lna_bias
.subckt lna_cgcs rfin rfout vdd vss ibias ls1 ld1_a ld1_b lg2_a lg2_b ld2_a ld2_b lo c1_ret
* input coupling
Xcin_u1 ls1 rfin vss cap_rfcmim w=57.68u l=57.68u wfeed=2u
* cg device in its isolated p-well
Xm1_dl ls1 ls1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
Xm1_f1 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f2 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f3 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f4 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f5 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f6 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f7 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f8 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f9 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f10 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f11 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f12 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f13 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f14 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f15 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f16 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f17 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f18 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f19 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f20 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f21 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f22 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f23 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f24 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f25 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f26 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f27 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f28 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f29 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f30 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f31 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f32 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f33 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f34 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f35 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f36 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f37 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f38 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f39 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f40 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f41 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f42 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f43 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f44 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f45 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f46 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f47 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f48 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f49 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f50 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f51 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f52 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f53 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f54 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f55 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f56 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f57 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f58 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f59 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f60 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f61 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f62 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f63 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f64 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f65 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f66 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f67 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f68 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f69 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f70 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f71 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f72 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f73 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f74 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f75 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f76 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f77 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f78 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f79 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f80 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f81 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f82 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f83 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f84 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f85 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f86 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f87 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f88 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f89 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f90 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f91 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f92 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f93 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f94 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f95 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f96 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f97 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f98 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f99 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_f100 ld1_a g1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm1_dr ls1 ls1 ls1 b1 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
Xwell1 b1 vdd vss isolbox w=37u l=12u
* cg gate bypass with its damping resistor, returned through its own port
Xc1_u1 g1 c1_r vss cap_rfcmim w=57.68u l=57.68u wfeed=2u
Xrc1 c1_r c1_ret vss rppd w=20u l=0.740u b=0
* midpoint bypass
Xcy_u1 ld1_b vss vss cap_rfcmim w=72.975u l=72.975u wfeed=2u
* interstage coupling
Xcc_u1 ld1_a lg2_a vss cap_rfcmim w=50.37u l=50.37u wfeed=2u
* cs device
Xm2_dl vdd vdd vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
Xm2_f1 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f2 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f3 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f4 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f5 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f6 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f7 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f8 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f9 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f10 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f11 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f12 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f13 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f14 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f15 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f16 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f17 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f18 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f19 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f20 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f21 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f22 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f23 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f24 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f25 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f26 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f27 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f28 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f29 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f30 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f31 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f32 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f33 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f34 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f35 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f36 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f37 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f38 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f39 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f40 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f41 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f42 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f43 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f44 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f45 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f46 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f47 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f48 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f49 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f50 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f51 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f52 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f53 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f54 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f55 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f56 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f57 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f58 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f59 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f60 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f61 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f62 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f63 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f64 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f65 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f66 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f67 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f68 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f69 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f70 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f71 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f72 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f73 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f74 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f75 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f76 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f77 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f78 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f79 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f80 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f81 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f82 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f83 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f84 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f85 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f86 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f87 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f88 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f89 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f90 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f91 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f92 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f93 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f94 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f95 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f96 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f97 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f98 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f99 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_f100 ld2_a lg2_b vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
Xm2_dr vdd vdd vdd b2 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
* cs load
Xrd2 ld2_b ld1_b vss rppd w=5u l=0.945u b=0
* output coupling
Xcout_u1 ld2_a lo vss cap_rfcmim w=47.885u l=47.885u wfeed=2u
Xcp_u1 lo vss vss cap_rfcmim w=8.155u l=8.155u wfeed=2u
* bias
Xbias vdd vss ibias ld1_a ld1_b g1 lg2_b vb1 vb2 lna_bias
Xrb1 vb1 b1 vss rhigh w=0.5u l=2.990u b=0
Xrb2 vb2 b2 vss rhigh w=0.5u l=2.990u b=0
.ends lna_cgcs
