# a hierarchy case of crates/weave/tests/hierarchy.rs
cell = "cell_key_on_mos"
ports = ["d1", "d2", "g", "s", "b"]

[[primitive]]
name = "m9"
kind = "mos_array"
cell = "leaf"
device = "sg13_lv_nmos"
finger_width = 2.0
length = 0.13
fingers = 4
nets = { d = "d1", g = "g", s = "s", b = "b" }
