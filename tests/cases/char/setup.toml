# Characterisation set-up of the characteriser's own test cells, run by tests/scripts/test_char.sh

corners = "signoff/ablat.limits.toml"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
netlist = "tests/cases/char/{cell}.spice"
lef = "tests/cases/char/cells.lef"
typical = "tt_025"
slew_index_ns = [0.01, 0.0585]
max_transition = "tests/cases/char/max_transition.toml"

[verilog]
slew_ns = 0.0585
load_pf = 0.0209

[constraint]
period_ns = 2.8
offsets_ns = [-0.6, 0.6]
load_pf = 0.0121
max_step_ps = 20
width_slew_ns = 0.01
narrowest_ns = 0.02

[grid.default]
slews = 1
loads_pf = [0.0, 0.0209]
settle_ns = 1.0

[[cell]]
name = "ab_test_buffer"
kind = "buffer"
input = "A"
output = "Y"

[[cell]]
name = "ab_test_stuck"
kind = "buffer"
input = "A"
output = "Y"

[[cell]]
name = "ab_test_slow"
kind = "buffer"
input = "A"
output = "Y"

[[cell]]
name = "ab_test_garbled"
kind = "buffer"
input = "A"
output = "Y"

[[cell]]
name = "ab_test_missing"
kind = "buffer"
input = "A"
output = "Y"

[[cell]]
name = "ab_test_latch"
kind = "latch"
enable = "GATE"
data = "D"
output = "Q"
