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

For the pair, bench_points.py writes a netlist of one ab_pgen_1 and one or eight ab_dlxtp_p_1, with the wire as `set_load` on P, and reads OpenSTA's setup and hold paths from the input port to the first latch's D. OpenSTA checks the setup at the GATE rise plus the borrow limit, which is the pulse width less the latch's setup against the GATE fall, so D may arrive that late after the CLK rise. The hold path's required time is P's fall plus the latch's hold against it. At tt_025 with one latch the script wrote a setup of -167.642 ps and a hold of 178.020 ps for D rising, and the same sums worked from the Liberty tables by hand (P's cell_fall into GATE's fall_capacitance, and the latch's constraints at P's fall_transition) agree to the femtosecond (tests/scripts/test_bench_points.sh, in CI at commit 9d8dae1, 2026-12-20).

All times are straight ramps with their 20 % to 80 % time equal to the Liberty transition, so the ramp from rail to rail is the transition over 0.6.

## Capture and margin

CLK edge k crosses half supply at (k - 0.5) periods. Edge 1 stores 0. D rises at the setup time ahead of edge 2, which must capture the 1, and falls at the setup time ahead of edge 3, which must capture the 0. Capture is judged on Q a quarter period ahead of edges 2 and 3 and at the end of the run, where it must be below 10 %, above 90 % and below 10 % of VDD in turn. `captured` is 1 only when all three hold, so a pulse that never forms, or a runt that does not write the latch, prints 0 and is not a void run. The pulse is read on the pulse node (pc inside ab_dfxtp_sft_1, P for the pair) at both edges, each from a quarter period ahead of its edge, so that a pulse that leads the CLK edge is still its own. `peak_pct` is the lesser of the two pulses' highest voltages, and `width_ps` the lesser of their widths at half supply, or 0, with a line that says so, when either pulse stays below half supply. The two differ: with eight latches the pulse of edge 3, where the latches take a 0, is lower and narrower, because the pass devices load P more with D low (at ff_m40 it peaks at 90.7 % of VDD, where the run at commit a03cad2, which read edge 2 only, gave 96.8 %, both from `signoff run signoff/ablat.toml --only spec` on 2026-12-20). The capture bench reads no inner net of ab_pgen_1, so that it also runs on the cell of the planted short-chain fault.

The margin is the chain delay that can be lost before the capture at the setup time fails. A switch of 200 ohm, closed in 1 ps, pulls the inner node of the chain's last stage (d2 in ab_dfxtp_sft_1, c1 in ab_pgen_1) high early, so that the chain output (clkbd, s1) falls sooner, as it would with a faster chain. The switch closes at the same time after edges 2 and 3, and 11 steps of bisection find the earliest closing that still captures both values. The bracket runs from an eighth of a period ahead of the edge to 10 ps after the chain output's own fall, the only measure of the margin bench that can fail, and it fails only if the chain does not fall. The delay lost is the pulse width without the switch less the width at the last closing that captures, each the lesser of the two edges, and `margin_pct` is that over the width without the switch. We take the width and not the chain output's crossing, because the pulse ends on the tail of the chain output's fall, which the switch steepens. In the review of the benches (design review, section Review of the robustness benches) the switch on c1 of the pair moved s1's crossing by half as much as it shortened P, while a real faster chain (a negative capacitance on c1) shortened P by its loss of chain delay. With the width, the bench's margin for the pair lies within the range that the faster chain gave. Near the boundary the lost delay can come out a fraction of a picosecond below zero, which we print as it is, and a line says when no step captured or no search ran.

capture.sp and margin.sp use a sharp CLK of 58.55 ps. clock_slew.sp runs the same fixtures, and the TSPC flop, with each CLK at its own Liberty max_transition and D at the setup time that the Liberty gives at that CLK transition. Its period is 8 ns, so that the slowest ramp (1.5 ns, 2.5 ns from rail to rail) and the pulse fit in a quarter period.

In `signoff run signoff/ablat.toml --only spec` at commit c26e513 (2026-12-20), every fixture captures at every corner, at the sharp edge and at the CLK max_transition, and P peaks at 90.7 % of VDD or more, the least with eight latches at ff_m40 and ff_125. ab_dfxtp_sft_1 can lose 12.0 to 18.8 % of its pulse at the sharp edge, and 7.5 % and 8.7 % at ff_125 and ff_m40 at its CLK max_transition. The pair misses the margin at every corner: with D at the Liberty setup time it can lose 4.2 to 7.5 % with eight latches and 7.3 to 9.1 % with one, against at least 10 %, and 5.0 to 8.2 % at the CLK max_transition. doc/margins.md gives every value. The pair's setup is the latch's setup against the GATE fall less P's fall delay, and the latch's setup was characterised with a GATE pulse of 1.4 ns, where the latch has long settled before the fall. With the generator's pulse of 90 to 310 ps the latch needs more (below), so D at OpenSTA's setup time is close to the edge of capture already. No trim of the chain helps, because a longer pulse moves OpenSTA's setup point by as much.

D is an ideal straight ramp in every robustness bench, so these figures hold for that source only. Behind a real driver, D at the Liberty setup time is not captured as a 1 by ab_dfxtp_sft_1 at ff_m40 and ff_125 or by the pair with eight latches at tt_025, nor by either behind the platform's xor2_1 at any corner. That was found in scratch runs on the extracted cells, not kept, with CLK through the platform's buf_1 and clkbuf_2, D through two of its inv_1 and D's 50 % crossing at the pin placed at the setup time. In those runs ab_dfxtp_sft_1's margin for a 1 also fell below 10 % at tt_025, ss_125 and ss_m40, and at the CLK max_transition ab_dfxtp_sft_1 missed a 1 at tt_025, ff_m40 and ff_125, and the pair with eight latches at tt_025 and ss_125. With an ideal ramp in place of the driver, every one of those trials captured. The cause is on the pending list as char:data_driver.

Where the capture fails depends on the setup point taken. A second scratch run put ab_dfxtp_sft_1 alone behind the same drivers, fed from 50 ps ramps, at ff_m40 and ff_125 (2026-12-21 at commit 9f52368, whose cells and Liberty are those of commit 1842c22, not kept). With the setup time of the tables' point at 58.55 ps on both pins, which the benches take, the 1 was missed at ff_m40 with D crossing the pin anywhere from 2.7 ps after that time to 6.2 ps ahead of it, and captured 10.0 ps ahead. At ff_125 this run captured the 1 at the setup time, with D up to 0.5 ps late, and missed it 1.3 ps late, so the miss found there lies within about a picosecond of the setup time. With the setup time that the tables give at the edges the drivers made, it was captured at both corners.

| Corner | CLK at the pin (ps) | D at the pin (ps) | Setup at 58.55 ps (ps) | Setup at the pins' edges (ps) |
| --- | --- | --- | --- | --- |
| ff_m40 | 35.4 | 76.3 | -73.9 | -60.4 |
| ff_125 | 35.7 | 55.8 | -68.4 | -64.7 |

The edges are from 20 % to 80 % of VDD, and the setup times are D's rise against the CLK rise, each at 50 %.

## Hand reading of one margin

The margin of ab_dfxtp_sft_1 at tt_025 was read again from the bench's own waveforms. The deck that `signoff sim signoff/ablat.toml margin --corner tt_025` left at commit 9c918c1 (2026-12-20) was run again with one `wrdata` of pc and Q after each of its twelve transients and nothing else changed, so that every transient is the bench's own. A short script, not kept, read pc's 50 % crossings at edges 2 and 3 by a straight line between the time points around them, took the lesser width, and judged Q a quarter period ahead of edges 2 and 3 and at the end, as the bench does.

| Transient | Width (ps) | Captured |
|---|---|---|
| 0, no switch | 134.367 | yes |
| 1, 2 | no pulse reaches half supply at both edges | no |
| 3 | 94.142 | no |
| 4 | 122.503 | yes |
| 5 | 111.467 | no |
| 6 to 8 | 117.265, 114.096, 112.345 | yes |
| 9 | 111.422 | yes |
| 10 | 112.015 | yes |
| 11 | 111.735 | no |

The bench takes the last transient that captures, so the delay lost is 134.367 - 112.015 = 22.352 ps and the margin 100 * 22.352 / 134.367 = 16.635 %, which are the bench's width_ps, lost_ps and margin_pct to the last digit. Near the boundary, pass and fail are not ordered by the width within about 0.6 ps (transient 9 captures with a narrower pulse than transient 11, which does not). An earlier reading of the same deck, when the delay lost was still taken from the chain output's crossing, found that a largest time step of 0.5 ps in place of 10 ps moves the search's boundary by 0.42 ps and the margin by 0.015 % of the width (the deck at commit 29b4c6a, run by a helper on 2026-12-20, not kept).

## Hold

hold.sp uses the fixtures of capture.sp with a sharp CLK. D rises a quarter period ahead of edge 2 and falls back hold_fall after it, and Q must hold the 1; edge 3 stores 1 again; D falls ahead of edge 4 and rises back hold_rise after it, and Q must hold the 0. Each sense is named by D's change after the edge, as in the Liberty's hold tables. A first run with D back 600 ps after the edge must hold, a second with D back 300 ps ahead of it must not, and 11 steps of bisection then find the least hold of each fixture and sense to 0.44 ps. A bracket end that gives the wrong answer makes the search undecided, and the bench then prints an error line and no figure, which voids the run. tests/scripts/test_hold_bench.sh runs the deck on stand-in cells whose least hold is worked out by hand, with the greater of two unequal senses, and of the simulated and the Liberty's hold, in both orders.

`hold_ps` is the greater of the simulated hold and the hold that the user is given, which for the flop is its Liberty hold and for the pair the hold that OpenSTA builds. Both parts are printed too, as simulated_hold_ps and liberty_hold_ps. The row binds at ff_m40, and the stretch row prints every corner.

In the same run the hold at ff_m40 is 177.8 ps for ab_dfxtp_sft_1 (its Liberty hold; 144.3 ps simulated), 202.3 ps for the pair with eight latches and 176.4 ps with one, against at most 120 ps. For the pair both figures are simulated, and OpenSTA builds 140.7 and 127.0 ps. The difference is 62 ps at ff_m40 and 77 ps at tt_025 with eight latches, and it is in the sense that a block would violate. It comes from the latch. At tt_025 with an ideal GATE pulse of 170 ps, a stored 0 was lost when D rose back 40 ps ahead of the GATE fall and kept at 20 ps ahead, while with a pulse of 1.4 ns it was kept at 60 ps ahead, which is what the Liberty's hold of -77 ps against the GATE fall allows (scratch run on the extracted ab_dlxtp_p_1 at commit 10c239a, not kept). After a short pulse the latch's inner nodes have not settled when GATE falls, so D moving just ahead of the fall can still turn it. Characterising the latch's constraints with the pulse that ab_pgen_1 gives is on the pending list (char:latch_pulse_width).

## Retention

A cell whose clock can leave a node floating must keep its state while the clock is stopped. benches/retention.sp holds two fixtures to the rows retention (at least 1 us at ff_125 and ss_125) and retention_every_corner (printed at every corner): ab_dfxtp_tspc_1 alone, whose dynamic nodes have keepers, and ab_pgen_1 driving one ab_dlxtp_p_1, where pb of the generator floats while CLK is low. Every Q drives the bench load q_load (12.1 fF), and CLK and D are straight ramps of the sharp Liberty transition (58.55 ps from 20 % to 80 %).

Each fixture has four cases, which run side by side in one transient: a 1 or a 0 is captured, and CLK then stops high or low. The first rising edge of CLK stores the opposite value, so that the second edge is a real capture. Once every pulse has closed, D moves to the opposite value and is held there for 1 us. CLK of the stopped-high cases falls half a period (1.5 ns) after the hold, and every case sees its next rising edge a period (3 ns) after the hold.

A case holds for as long as Q stays within 10 % of VDD of its stored level, counted from the moment D starts to move and capped at the 1 us of the hold. The crossing is interpolated between the two time points around it. A case holds for 0 us when Q leaves the band between the end of the hold and the next edge, or when Q is more than 10 % of VDD from the new value of D a period after that edge. No row can pass with that figure, so a cell that keeps Q but cannot capture again fails. The bench prints `held_us`, the least of the four cases, for ab_dfxtp_tspc_1 and then for the pair.

The time step may grow to 20 ns while nothing moves, and the edges are held by the truncation error with reltol 1e-4 and trtol 1. At tt_025, every clock-to-Q of both fixtures came within 0.7 ps of the same deck with a step of at most 10 ps, and the pulse width within 0.4 ps (174.56 ps against 174.16 ps). The default tolerances at the same step shortened the pulse by 4.8 ps. These comparisons were scratch runs of the bench's run.sp, which are not kept. A corner takes 3.4 s to 4.7 s of one core.

`signoff sim signoff/ablat.toml retention -j 2` on 2026-12-20 at commit 53e5645 gave:

| Corner | ab_dfxtp_tspc_1 | ab_pgen_1 with one ab_dlxtp_p_1 |
|---|---|---|
| tt_025 | 1 us | 1 us |
| ss_125 | 1 us | 1 us |
| ss_m40 | 1 us | 1 us |
| ff_m40 | 1 us | 1 us |
| ff_125 | 1 us | 1 us |

Both rows are met at every corner. The figure is capped at the hold, so it does not show how far Q is from the band. We added an echo of the largest distance of Q from its level, from the start of the hold to the next edge, to a copy of each corner's run.sp and ran it by hand (not kept).

| Corner | Band | ab_dfxtp_tspc_1 | ab_pgen_1 with one ab_dlxtp_p_1 |
|---|---|---|---|
| tt_025 | 180 mV | 6.27 mV | 0.87 mV |
| ss_125 | 160 mV | 7.66 mV | 0.93 mV |
| ss_m40 | 160 mV | 6.42 mV | 0.94 mV |
| ff_m40 | 195 mV | 5.24 mV | 0.82 mV |
| ff_125 | 195 mV | 4.65 mV | 0.82 mV |

The largest distance of ab_dfxtp_tspc_1 comes in the case with a 1 stored and CLK stopped high, after the hold, when CLK falls. Within the hold itself, read at ss_125 and ff_125 only, no Q moved by more than 2.2 mV.

tests/scripts/test_retention_bench.sh runs the deck on stand-in cells, an ideal master-slave flop, a pulse generator made of a delayed copy of CLK and an ideal latch, whose storage nodes leak towards D from the start of the hold with a time constant that the test sets for each case. Each case is made to leave the band first in turn, and the least of two unequal cases is checked in both orders. The test also covers a Q that settles 9.9 % and 10.1 % of VDD away, a Q that leaves 2 ns before and 2 ns after the end of the hold, a next edge and a first capture that fail, and a transient that stops early, a missing cell and a garbled one, which must print no figure.

## Glitch

In a dynamic flip-flop, a clock edge that captures the value Q already has can still disturb Q. benches/glitch.sp holds ab_dfxtp_tspc_1 to the row glitch (at most 10 % of VDD), and prints the same figure for ab_dfxtp_sft_1 and for ab_pgen_1 driving eight ab_dlxtp_p_1 with the wire that brings P to its max_capacitance (full_wire).

CLK is a straight ramp from rail to rail in each cell's Liberty max_transition over 0.6, with a period of four ramps and at least 3 ns. D is an ideal source with the sharp ramp, and every Q drives q_load.

| Fixture | CLK max_transition | Ramp, rail to rail | Period |
|---|---|---|---|
| ab_dfxtp_tspc_1 | 1.5 ns (tspc_clk_max) | 2.5 ns | 10 ns |
| ab_dfxtp_sft_1 | 0.44449 ns (sft_clk_max) | 0.741 ns | 3 ns |
| ab_pgen_1 with eight ab_dlxtp_p_1 | 1.5 ns (pgen_clk_max) | 2.5 ns | 10 ns |

The first rising edge stores 0, and the next three find D = Q = 0. D rises a quarter period after the fourth edge's fall, the fifth edge stores 1, and the next three find D = Q = 1. Q is taken as settled three quarters of a period after each store, and a Q still moving then counts against the cell. The figure `glitch_pct` is the largest distance of Q from its rail from that point until D moves, and again until the end of the eighth cycle, as a share of VDD. For the pair it is the largest over the eight latches. A capture that fails leaves Q on the wrong rail and gives 100 %.

The TSPC glitch is a bump of about 100 ps on Q while pre falls. Steps of up to 200 ps cut its peak by a tenth at ff_125, so the step is at most 10 ps, with reltol 1e-4 and trtol 1. At ff_125 the figures then came within 0.002 of a percent of VDD of a run with a step of at most 2 ps (0.3466 % against 0.3483 % for ab_dfxtp_tspc_1), in a scratch run that is not kept. A corner takes 12.1 s to 14.5 s of one core.

`signoff sim signoff/ablat.toml glitch -j 2` on 2026-12-20 at commit 53e5645 gave, in % of VDD:

| Corner | ab_dfxtp_tspc_1 | ab_dfxtp_sft_1 | ab_pgen_1 with eight ab_dlxtp_p_1 |
|---|---|---|---|
| tt_025 | 0.189 | 0.032 | 0.054 |
| ss_125 | 0.311 | 0.029 | 0.047 |
| ss_m40 | 0.216 | 0.023 | 0.049 |
| ff_m40 | 0.135 | 0.034 | 0.054 |
| ff_125 | 0.345 | 0.044 | 0.050 |

The row is met at every corner. The largest glitch, 6.7 mV on ab_dfxtp_tspc_1 at ff_125, comes at an edge that captures 0 over 0. Before layout, with a sharp CLK edge and 5 fF on Q, the same cell moved Q by 35.8 mV at ff_125 (ab_dfxtp_tspc_1's topology note, section Clock edge and Q glitch). The row asks for the edge at max_transition, and this bench does not run a sharp edge.

tests/scripts/test_glitch_bench.sh runs the deck on stand-in flops and latches whose Q moves off its rail by a share of VDD that the test sets while CLK or GATE is mid-swing. It checks that each fixture's figure comes out in its place, that the greater of the excursions at 0 and at 1 is taken in both orders, and that the greatest of the eight latches is taken whether it is the first or the last. It also checks 9.8 % and 10.2 %, a Q that follows D before a capture (which must be left out), captures that fail (100 %), and a transient that stops early, a missing cell and a garbled one, which must print no figure.

## Run time

signoff runs the corners of a bench side by side. With the five corners on five cores of the eight-core machine, `signoff sim` took about 6 s of wall time for capture.sp and 28 s for margin.sp at commit 6d8bfc9, 67 s for clock_slew.sp and 43 s for hold.sp at e2e0aff, and retention.sp and glitch.sp took 3.4 to 4.7 s and 12.1 to 14.5 s of one core a corner at 53e5645 (2026-12-20). A corner of all six benches is thus about 160 s of one core, and the five corners about 13 minutes. In CI on two cores (`taskset -c 0,1 bash .ci/run` on a fresh clone at commit e935eae, 2026-12-20) signoff's spec check took 440 s and the whole `signoff run` 513 s, of 2,681 s for the run, and with all eight cores at commit 0e852e7 the spec check took 99 s.

## Skewed process corners

The specification's corners use the tt, ss and ff models only. In the kit's sf models the nMOS devices are slow and the pMOS devices fast, and fs is the opposite. The pulse of ab_pgen_1 and the internal pulse of ab_dfxtp_sft_1 are timed by chains in which nMOS and pMOS devices switch in turn, so ss and ff need not bound the pulse width. We therefore run the capture and margin benches at sf and fs at both supplies and both temperatures of the specification (1.60 V and 1.95 V, -40 C and 125 C), eight corners, as a study (the design review of the plan, finding 12). The specification's five corners and its rows are not changed.

signoff/skew.toml includes the library's configuration and adds the eight corners, each named by process, temperature and supply (sf_m40_1v60 is sf at -40 C and 1.60 V). `make skew` runs `signoff sim` on it with both benches on the extracted netlists at the eight corners and at ss_m40, ss_125, ff_m40 and ff_125, two runs at a time. scripts/skew_table.py then reads the figures from each run's log in the benches' print order, with the lines that explain a printed 0, and writes one table a fixture into build/skew (table.md and values.csv). The target fails while any row misses at any of the twelve corners, and the tables are written first.

No Liberty is made at a skewed corner. The benches take their setup times from the Liberty points, which are picked by supply and temperature, so sf and fs take the setup times of ss at 1.60 V and those of ff at 1.95 V. The study therefore asks whether the ss and ff Liberty holds at the skewed corners of the same supply and temperature, and each group of three rows below starts with that corner.

The bench prints a margin of 0 % in three cases, and says which on the line before the figure, so the tables give the reason in place of the margin. "not searched" means that the run without the switch missed the capture, and the bench searches only a fixture that captured. "no capture in the search" means that no step of the bisection captured. "no pulse width" would mean that a fixture captured with no pulse reaching half supply, which leaves no width to take the margin of, and it does not occur in this run. The script fails on such a line when it cannot read it, when it stands before another figure than its own, or when it disagrees with the figures (a width of 0 without its line, for example). The Width column is the capture bench's. The margin is a share of the margin bench's own width without the switch, which differs from it by at most 1.3 ps in this run, because the margin deck also holds the chain switches, open in that run (below).

The tables are from `make -o extract skew` on 2026-12-20 at commit c26e513, which ran `signoff sim signoff/skew.toml capture margin -j 2` at the twelve corners in 2 min 31 s of wall time on the netlists that `signoff extract` had left in build/extracted. That commit's capture and margin block reads the pulse at edges 2 and 3 and takes the delay lost from the pulse width (section Capture and margin). The earlier run, at commit 3ce985d, read the pulse at edge 2 alone and took the delay lost from the chain output's crossing.

### ab_dfxtp_sft_1

| Corner | Process | VDD (V) | Temperature (C) | Captured | Margin (%) | Peak (% of VDD) | Width (ps) |
|---|---|---|---|---|---|---|---|
| ss_m40 | ss | 1.60 | -40 | 1 | 18.8 | n/a | 238.6 |
| sf_m40_1v60 | sf | 1.60 | -40 | 1 | 18.4 | n/a | 205.2 |
| fs_m40_1v60 | fs | 1.60 | -40 | 0 | not searched | n/a | 171.9 |
| ss_125 | ss | 1.60 | 125 | 1 | 14.9 | n/a | 208.7 |
| sf_125_1v60 | sf | 1.60 | 125 | 1 | 7.5 | n/a | 155.5 |
| fs_125_1v60 | fs | 1.60 | 125 | 0 | not searched | n/a | 164.0 |
| ff_m40 | ff | 1.95 | -40 | 1 | 12.1 | n/a | 93.5 |
| sf_m40_1v95 | sf | 1.95 | -40 | 1 | 37.9 | n/a | 127.6 |
| fs_m40_1v95 | fs | 1.95 | -40 | 1 | 17.7 | n/a | 119.6 |
| ff_125 | ff | 1.95 | 125 | 1 | 12.0 | n/a | 90.9 |
| sf_125_1v95 | sf | 1.95 | 125 | 1 | 32.5 | n/a | 115.7 |
| fs_125_1v95 | fs | 1.95 | 125 | 1 | 15.4 | n/a | 123.1 |

### pair full

| Corner | Process | VDD (V) | Temperature (C) | Captured | Margin (%) | Peak (% of VDD) | Width (ps) |
|---|---|---|---|---|---|---|---|
| ss_m40 | ss | 1.60 | -40 | 1 | 4.2 | 102.0 | 285.4 |
| sf_m40_1v60 | sf | 1.60 | -40 | 1 | no capture in the search | 99.6 | 246.8 |
| fs_m40_1v60 | fs | 1.60 | -40 | 0 | not searched | 101.3 | 208.0 |
| ss_125 | ss | 1.60 | 125 | 1 | 5.7 | 100.0 | 263.2 |
| sf_125_1v60 | sf | 1.60 | 125 | 0 | not searched | 98.1 | 200.8 |
| fs_125_1v60 | fs | 1.60 | 125 | 0 | not searched | 99.1 | 205.5 |
| ff_m40 | ff | 1.95 | -40 | 1 | 7.1 | 90.7 | 111.2 |
| sf_m40_1v95 | sf | 1.95 | -40 | 1 | 41.4 | 97.2 | 155.0 |
| fs_m40_1v95 | fs | 1.95 | -40 | 1 | 16.6 | 98.2 | 142.8 |
| ff_125 | ff | 1.95 | 125 | 1 | 7.5 | 90.7 | 114.7 |
| sf_125_1v95 | sf | 1.95 | 125 | 1 | 35.9 | 95.4 | 148.3 |
| fs_125_1v95 | fs | 1.95 | 125 | 1 | 16.2 | 96.4 | 153.5 |

### pair one

| Corner | Process | VDD (V) | Temperature (C) | Captured | Margin (%) | Peak (% of VDD) | Width (ps) |
|---|---|---|---|---|---|---|---|
| ss_m40 | ss | 1.60 | -40 | 1 | 8.4 | 109.3 | 308.5 |
| sf_m40_1v60 | sf | 1.60 | -40 | 1 | no capture in the search | 107.6 | 277.6 |
| fs_m40_1v60 | fs | 1.60 | -40 | 0 | not searched | 108.8 | 215.1 |
| ss_125 | ss | 1.60 | 125 | 1 | 8.5 | 105.6 | 266.2 |
| sf_125_1v60 | sf | 1.60 | 125 | 0 | not searched | 105.0 | 212.4 |
| fs_125_1v60 | fs | 1.60 | 125 | 0 | not searched | 105.5 | 201.3 |
| ff_m40 | ff | 1.95 | -40 | 1 | 9.1 | 104.9 | 124.2 |
| sf_m40_1v95 | sf | 1.95 | -40 | 1 | 36.7 | 105.7 | 172.2 |
| fs_m40_1v95 | fs | 1.95 | -40 | 1 | 18.7 | 105.6 | 146.7 |
| ff_125 | ff | 1.95 | 125 | 1 | 7.5 | 103.9 | 122.1 |
| sf_125_1v95 | sf | 1.95 | 125 | 1 | 30.9 | 104.2 | 156.8 |
| fs_125_1v95 | fs | 1.95 | 125 | 1 | 17.2 | 104.2 | 151.2 |

### Findings

At 1.60 V the ss Liberty does not hold at the skewed corners. At fs no fixture captures D at the ss setup time, at either temperature. At sf_125_1v60 both pairs miss the capture and the flip-flop's margin is 7.5 %, and at sf_m40_1v60 the pairs have no margin that the search can find. There the last steps of the search closed the switch just ahead of the bracket's late end and took 14.2 ps (eight latches) and 12.7 ps (one latch) out of the pulse width, and still missed. Even that late, the switch steepens the tail of the chain output's fall, so the search takes no less out at this corner, and the pairs' margins are below 5.8 % and 4.6 %. The pulse at fs is narrower than at ss by 67 ps (ab_dfxtp_sft_1), 77 ps (eight latches) and 93 ps (one latch) at -40 C, and by 45, 58 and 65 ps at 125 C. The setup times of the flip-flop and of the pair are negative, so D is applied after the CLK rise, and applied earlier it is captured. In a scratch run of the capture deck of the same run, not kept, every setup time was raised (D applied earlier) by 10, 20, 40, 80, 120 and 160 ps at the three corners that miss the capture. The first step that captured was 40 ps for the flip-flop at both fs corners, 120 ps (eight latches) and 80 ps (one latch) at fs_m40_1v60, 80 ps for both pairs at fs_125_1v60, and 20 ps for both pairs at sf_125_1v60.

At 1.95 V every fixture captures at sf and fs, with margins of 15.4 % to 41.4 %, each above the same fixture's margin at ff of the same temperature. The skewed pulses there are 22 to 48 ps wider than at ff, while D is applied at the ff setup time.

No peak falls below 90 %. At the skewed corners the lowest is 95.4 % (eight latches at sf_125_1v95), and at the specification's corners it is 90.7 % (eight latches at ff_m40 and ff_125), where the pulse of edge 3 is the lower one. With one latch P rises above VPWR at every corner, to 109.3 % of VDD at ss_m40 and 108.8 % at fs_m40_1v60. With eight latches it does so only at ss_m40 and fs_m40_1v60.

Against the run at commit 3ce985d, every fixture captures and misses at the same corners, and the scratch run of raised setup times gives the same first steps. Every margin is higher, by 1.8 to 16.2 points, because the switch shortens the pulse by more than it moves the chain output's crossing. The flip-flop's margin at sf_125_1v60 rose from 4.9 % to 7.5 % and still misses. At sf_m40_1v60 the pairs' last steps took 0.27 and 0.33 ps out of the chain output's crossing then, and take 14.2 and 12.7 ps out of the pulse width now. The widths moved by -9.0 to +1.2 ps, the most with eight latches, whose pulse at edge 3 is the narrower. For the same reason the peaks of the pair with eight latches fell by up to 8.5 points, and the other peaks moved by 2.2 points at most. Widths can grow because the capture deck of commit 3ce985d also held the chain switches, open, and this one does not. With the switches added to a copy of this run's capture deck at ss_m40 (a scratch run, not kept), its widths and peaks came out equal to the margin deck's to the last digit printed, so at that corner the open switches alone make the difference between the two decks (1.1 ps for the pair with one latch).

The same run also gives the specification's corners. There the pairs' margin is below 10 % at all four corners (4.2 % to 9.1 %), while the flip-flop now meets the row there (12.1 % at ff_m40 and 12.0 % at ff_125, against 8.8 % and 8.5 % before). These belong to the margin row itself, not to the study.

Every skewed corner and fixture that misses a row is on the pending list.
