# a hierarchy case of crates/weave/tests/hierarchy.rs
cell = "cycle_b"
ports = ["d1", "d2", "g", "s", "b"]

[[primitive]]
name = "l1"
kind = "cell"
cell = "leaf"
origin = [0.0, 0.0]
nets = { d = "d1", g = "g", s = "s", b = "b" }

[[primitive]]
name = "back"
kind = "cell"
cell = "cycle_a"
origin = [10.0, 0.0]
nets = { d1 = "d1", d2 = "d2", g = "g", s = "s", b = "b" }
