# Rows of the margins report's tests, at three corners; hold binds at ff_m40 and retention at ss_125 only
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_125"
process = "ss"
vdd = 1.60
temp = 125

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 1.95
temp = -40

# benches that share names with rows
[[bench]]
name = "retention"
deck = "benches/retention.sp"

[[bench]]
name = "hold"
deck = "benches/hold.sp"

[[spec]]
name = "capture"
figure = "capture.captured"
min = 1

[[spec]]
name = "margin"
figure = "margin.margin_pct"
min = 10
unit = "%"

[[spec]]
name = "peak"
figure = "capture.peak_pct"
cell = "ab_pgen_1"
min = 90
unit = "% of VDD"

[[spec]]
name = "hold"
figure = "hold.hold_ps"
max = 120
unit = "ps"
corners = ["ff_m40"]
reason = "fastest data path"

[[spec]]
name = "hold_every_corner"
figure = "hold.hold_ps"
unit = "ps"
stretch = true

[[spec]]
name = "retention"
figure = "retention.held_us"
cell = "ab_dfxtp_tspc_1"
min = 1
unit = "us"
corners = ["ss_125"]
reason = "highest leakage"

[[spec]]
name = "retention_every_corner"
figure = "retention.held_us"
unit = "us"
stretch = true

[[spec]]
name = "slew_capture"
figure = "clock_slew.captured"
min = 1

[[spec]]
name = "slew_margin"
figure = "clock_slew.margin_pct"
min = 10
unit = "%"

[[spec]]
name = "glitch"
figure = "glitch.glitch_pct"
cell = "ab_dfxtp_tspc_1"
max = 10
unit = "% of VDD"

[[spec]]
name = "survey_sft_devices"
figure = "survey.sft_devices"
stretch = true

[[spec]]
name = "survey_sft_area_um2"
figure = "ab_dfxtp_sft_1.area_um2"
unit = "um2"
stretch = true
