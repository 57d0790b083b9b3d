# A configuration of the margins report's tests, with one row of its own outside the limits
include = "tests/cases/margins/limits.toml"

[[spec]]
name = "rise_grid"
figure = "rise_grid.allowance_used_pct"
max = 100
unit = "% of the allowed error"
