# A limits file whose second row is cut short
[[corner]]
name = "tt_025"

[[spec]]
name = "capture"
figure = "capture.captured"
min = 1

[[spec]]
name = "margin
