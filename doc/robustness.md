# Robustness benches

The robustness benches are ngspice decks under benches/ that signoff runs as [[bench]]es on the extracted netlists at the five corners, and the specification's rows in signoff/ablat.limits.toml judge what they print. A bench holds several fixtures in one circuit and prints one value of each figure for each fixture, always in the same order, so that the margins report (doc/margins.md) can name the cell of every value.

| Bench | Fixtures, in print order | Figures | Rows |
|---|---|---|---|
| capture | sft, full, one | captured, width_ps, peak_pct (full, one) | capture, peak |
| margin | sft, full, one | margin_pct, lost_ps, and the figures of capture | margin |
| clock_slew | sft, full, one, tspc | captured, margin_pct (sft, full, one) | slew_capture, slew_margin |
| hold | sft, full, one | hold_ps, simulated_hold_ps, liberty_hold_ps | hold, hold_every_corner |
| retention | tspc, one | held_us | retention, retention_every_corner |
| glitch | tspc, sft, full | glitch_pct | glitch |

The fixtures are ab_dfxtp_sft_1 alone (sft), ab_dfxtp_tspc_1 alone (tspc), ab_pgen_1 whose P opens eight ab_dlxtp_p_1 and a wire capacitance that brings P to its max_capacitance of 20.9 fF (full), and ab_pgen_1 with a single ab_dlxtp_p_1 (one). Every Q carries 12.1 fF, the load of the constraint searches in tech/char.toml. Eight latches and about 7.4 fF of wire is the group that the CRC block gives one ab_pgen_1.

## Liberty points

The benches apply D where a user of the library is told that it may arrive or change, so they need the Liberty of the corner that they run at. `make bench-points` runs scripts/bench_points.py on the committed lib/*.lib and writes benches/liberty_points.sp, which every bench includes first, and signoff's rebuilt check holds the committed file to a fresh one. Each parameter is one expression over the five corners, and a control block picks the corner from the supply and the temperature of the run. A run at a supply and temperature of no corner quits before it prints anything.

| Parameter | Value |
|---|---|
| slew_sharp | 58.55 ps, the Verilog point of the index |
| sft_clk_max, tspc_clk_max, pgen_clk_max | the CLK max_transition of each cell |
| sft_*, tspc_* setup and hold | the flop's setup_rising and hold_rising tables at D 58.55 ps and CLK at 58.55 ps (sharp) or at its max_transition (max), both grid points |
| full_*, one_* setup and hold | the pair's setup and hold against the CLK rise as OpenSTA 3.1.0 builds them from both cells' arcs |
| full_wire | P's max_capacitance less eight times GATE's greatest capacitance |

For the pair, bench_points.py writes a netlist of one ab_pgen_1 and one or eight ab_dlxtp_p_1, with the wire as `set_load` on P, and reads OpenSTA's setup and hold paths from the input port to the first latch's D. OpenSTA checks the setup at the GATE rise plus the borrow limit, which is the pulse width less the latch's setup against the GATE fall, so D may arrive that late after the CLK rise. The hold path's required time is P's fall plus the latch's hold against it. At tt_025 with one latch the script wrote a setup of -167.642 ps and a hold of 178.020 ps for D rising, and the same sums worked from the Liberty tables by hand (P's cell_fall into GATE's fall_capacitance, and the latch's constraints at P's fall_transition) agree to the femtosecond (tests/scripts/test_bench_points.sh, 2026-12-20).

All times are straight ramps with their 20 % to 80 % time equal to the Liberty transition, so the ramp from rail to rail is the transition over 0.6.

## Capture and margin

CLK edge k crosses half supply at (k - 0.5) periods. Edge 1 stores 0. D rises at the setup time ahead of edge 2, which must capture the 1, and falls at the setup time ahead of edge 3, which must capture the 0. Capture is judged on Q a quarter period ahead of edges 2 and 3 and at the end of the run, where it must be below 10 %, above 90 % and below 10 % of VDD in turn. `captured` is 1 only when all three hold, so a pulse that never forms, or a runt that does not write the latch, prints 0 and is not a void run. The pulse width is read on the pulse node (pc inside ab_dfxtp_sft_1, P for the pair) at half supply after edge 2, and only when the pulse peaked above half supply; no measure of these benches can fail.

The margin is the chain delay that can be lost before the capture at the setup time fails. A switch of 200 ohm pulls the inner node of the chain's last stage (d2 in ab_dfxtp_sft_1, c1 in ab_pgen_1) high early, so that the chain output (clkbd, s1) falls sooner, as it would with a faster chain. The switch closes at the same time after edges 2 and 3, and 11 steps of bisection find the earliest closing that still captures both values. The delay lost is the chain output's fall without the switch less its fall with it, the earlier of the two edges, and `margin_pct` is that delay over the pulse width. The switch snaps the node to the rail, so even when it closes at the node's own 50 % crossing the output falls tens of picoseconds early; the bracket therefore ends 10 ps after the chain output's own fall, where the switch changes nothing. When only such late points pass, the lost delay can come out a picosecond or two below zero, which we print as it is.

capture.sp and margin.sp use a sharp CLK of 58.55 ps. clock_slew.sp runs the same fixtures, and the TSPC flop, with each CLK at its own Liberty max_transition and D at the setup time that the Liberty gives at that CLK transition. Its period is 8 ns, so that the slowest ramp (1.5 ns, 2.5 ns from rail to rail) and the pulse fit in a quarter period.

## Hold

hold.sp uses the fixtures of capture.sp with a sharp CLK. D rises a quarter period ahead of edge 2 and falls back hold_rise after it, and Q must hold the 1; edge 3 stores 1 again; D falls ahead of edge 4 and rises back hold_fall after it, and Q must hold the 0. A first run with D back 600 ps after the edge must hold, a second with D back 300 ps ahead of it must not, and 11 steps of bisection then find the least hold of each fixture and sense to 0.44 ps. A bracket end that gives the wrong answer makes the search undecided, and the bench prints the bracket end with a line that says so.

`hold_ps` is the greater of the simulated hold and the hold that the user is given, which for the flop is its Liberty hold and for the pair the hold that OpenSTA builds. Both parts are printed too, as simulated_hold_ps and liberty_hold_ps. The row binds at ff_m40, and the stretch row prints every corner.
