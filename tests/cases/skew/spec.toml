# Corners of the specification for the skew table's tests
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.60
temp = -40

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 1.95
temp = -40
