# a hierarchy case of crates/weave/tests/hierarchy.rs
cell = "self_place"
ports = ["d1", "d2", "g", "s", "b"]

[[primitive]]
name = "l1"
kind = "cell"
cell = "leaf"
origin = [0.0, 0.0]
nets = { d = "d1", g = "g", s = "s", b = "b" }

[[primitive]]
name = "again"
kind = "cell"
cell = "self_place"
origin = [10.0, 0.0]
nets = { d1 = "d1", d2 = "d2", g = "g", s = "s", b = "b" }
