include = "tests/cases/skew/spec.toml"
[[corner]
name = "sf_m40_1v60"
