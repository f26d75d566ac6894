# a cell placed by the hierarchy cases: one NMOS array, its four nets as ports
cell = "leaf"
ports = ["d", "g", "s", "b"]

[[primitive]]
name = "m1"
kind = "mos_array"
device = "sg13_lv_nmos"
finger_width = 2.0
length = 0.13
fingers = 4
dummies = 1
origin = [0.0, 0.0]
nets = { d = "d", g = "g", s = "s", b = "b" }
