include = "comparison_limits.toml"

[[spec]]
name = "isolation_mismatch"
figure = "isolation.isolation_mv"
max = 0.78
corners = ["ss_hot"]
samples = 30

[[spec]]
name = "isolation"
figure = "isolation.isolation_mv"
max = 0.78

[[spec]]
name = "twice"
figure = "a.b"
max = 1
samples = 30

[[spec]]
name = "one_sample"
figure = "a.c"
max = 1
samples = 1
