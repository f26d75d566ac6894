# a drawn-values file whose M1 finger has no drawn length, for sizing/tests/test_mismatch.py
[sample]
crossing = "tt_27_650"
seed = 1
[drawn]
"c.xdut.xcin_u1.cmim" = { scale = 0.9998, capacitance = 4.4993e-12 }
"n.xdut.xm1_f1.nsg13_lv_nmos" = { delvto = 0.0047, factuo = 1.01, w = 2e-06 }
