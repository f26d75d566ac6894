# a drawn-values file cut off inside an entry, for sizing/tests/test_mismatch.py
[sample]
crossing = "tt_27_650"
seed = 1
[drawn]
"n.xdut.xm1_f1.nsg13_lv_nmos" = { delvto = 0.0047, factuo = 1.01, w = 2e-06,
