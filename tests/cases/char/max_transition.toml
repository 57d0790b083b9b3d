# Clock and input max_transition of the characteriser's test cells, in ns
[ab_test_buffer]
A = 0.0585

[ab_test_stuck]
A = 0.0585

[ab_test_slow]
A = 0.0585

[ab_test_garbled]
A = 0.0585

[ab_test_missing]
A = 0.0585

[ab_test_latch]
GATE = 0.0585
