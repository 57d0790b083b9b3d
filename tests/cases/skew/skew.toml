# Skewed corners for the skew table's tests
include = "tests/cases/skew/spec.toml"

[[corner]]
name = "sf_m40_1v60"
process = "sf"
vdd = 1.60
temp = -40

[[corner]]
name = "fs_m40_1v60"
process = "fs"
vdd = 1.60
temp = -40

[[corner]]
name = "other_m40"
process = "nokit"
vdd = 1.60
temp = -40
