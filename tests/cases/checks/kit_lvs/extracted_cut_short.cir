* case of the kit LVS agreement check: the first lines of an extraction of prim_isonmos by the kit deck, cut short before .ENDS

.SUBCKT prim_isonmos
M$1 s s s b sg13_lv_nmos L=0.13u W=2u AS=0.68p AD=0.38p PS=4.68u PD=2.38u
+ rfmode=0
M$2 s g d b sg13_lv_nmos L=0.13u W=2u AS=0.38p AD=0.38p PS=2.38u PD=2.38u
+ rfmode=0
M$3 d g s b sg13_lv_nmos L=0.13u W=2u AS=0.38p AD=0.38p PS=2.38u PD=2.38u
+ rfmode=0
M$4 s g d b sg13_lv_nmos L=0.13u W=2u AS=0.38p AD=0.38p PS=2.38u PD=2.38u
+ rfmode=0
M$5 d g s b sg13_lv_nmos L=0.13u W=2u AS=0.38p AD=0.38p PS=2.38u PD=2.38u
