include = "tests/cases/sweeps_limits.toml"

[[spec]]
name = "cm_mismatch"
figure = "closed_loop.cm_error_mv"
max = 30
unit = "mV"
