# a hierarchy case of crates/weave/tests/hierarchy.rs
cell = "top_ok"
ports = ["d1", "d2", "g1", "g2", "s", "b"]

[[primitive]]
name = "l1"
kind = "cell"
cell = "leaf"
origin = [0.0, 0.0]
nets = { d = "d1", g = "g1", s = "s", b = "b" }

[[primitive]]
name = "l2"
kind = "cell"
cell = "leaf"
origin = [6.0, 0.0]
orientation = "MY"
nets = { d = "d2", g = "g2", s = "s", b = "b" }

[[wire]]
net = "s"
layer = "Metal2"
width = 0.3
path = [[3.0, 0.96], [8.0, 0.96]]

