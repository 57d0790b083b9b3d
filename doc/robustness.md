# Robustness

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
