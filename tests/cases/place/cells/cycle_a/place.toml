# a hierarchy case of crates/weave/tests/hierarchy.rs
cell = "cycle_a"
ports = ["d1", "d2", "g", "s", "b"]

[[primitive]]
name = "inner"
kind = "cell"
cell = "cycle_b"
nets = { d1 = "d1", d2 = "d2", g = "g", s = "s", b = "b" }
