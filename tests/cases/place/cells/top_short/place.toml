# a hierarchy case of crates/weave/tests/hierarchy.rs
cell = "top_short"
ports = ["d1", "d2", "g", "s", "b"]

[[primitive]]
name = "l1"
kind = "cell"
cell = "leaf"
origin = [0.0, 0.0]
nets = { d = "d1", g = "g", s = "s", b = "b" }

[[primitive]]
name = "l2"
kind = "cell"
cell = "leaf"
origin = [6.0, 0.0]
orientation = "MY"
nets = { d = "d2", g = "g", s = "s", b = "b" }

[[wire]]
net = "g"
layer = "Metal1"
width = 0.26
path = [[2.4, 3.66], [8.4, 3.66]]
