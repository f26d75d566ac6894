# a drawn-values file with a word where a number belongs, for sizing/tests/test_mismatch.py
[sample]
crossing = "tt_27_650"
seed = 1
[drawn]
"n.xdut.xbias.xrrep.nr1" = { nsmm_rsh = "high", nsmm_w = 0.08, nsmm_l = 2.6, r0 = 1564.6 }
