# a hierarchy case of crates/weave/tests/hierarchy.rs
cell = "cell_no_name"
ports = ["d1", "d2", "g", "s", "b"]

[[primitive]]
name = "l1"
kind = "cell"
origin = [0.0, 0.0]
nets = { d = "d1", g = "g", s = "s", b = "b" }

