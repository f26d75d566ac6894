# a hierarchy case of crates/weave/tests/hierarchy.rs
cell = "overlap_primitive"
ports = ["d1", "d2", "g", "s", "b"]

[[primitive]]
name = "m9"
kind = "mos_array"
device = "sg13_lv_nmos"
finger_width = 2.0
length = 0.13
fingers = 4
origin = [0.0, 0.0]
nets = { d = "d2", g = "g", s = "s", b = "b" }

[[primitive]]
name = "l1"
kind = "cell"
cell = "leaf"
origin = [2.0, 0.0]
nets = { d = "d1", g = "g", s = "s", b = "b" }

