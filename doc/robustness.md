# Robustness

## Skewed process corners

The specification's corners use the tt, ss and ff models only. In the kit's sf models the nMOS devices are slow and the pMOS devices fast, and fs is the opposite. The pulse of ab_pgen_1 and the internal pulse of ab_dfxtp_sft_1 are timed by chains in which nMOS and pMOS devices switch in turn, so ss and ff need not bound the pulse width. We therefore run the capture and margin benches at sf and fs at both supplies and both temperatures of the specification (1.60 V and 1.95 V, -40 C and 125 C), eight corners, as a study (the design review of the plan, finding 12). The specification's five corners and its rows are not changed.

signoff/skew.toml includes the library's configuration and adds the eight corners, each named by process, temperature and supply (sf_m40_1v60 is sf at -40 C and 1.60 V). `make skew` runs `signoff sim` on it with both benches on the extracted netlists at the eight corners and at ss_m40, ss_125, ff_m40 and ff_125, two runs at a time. scripts/skew_table.py then reads the figures from each run's log in the benches' print order and writes one table a fixture into build/skew (table.md and values.csv). The target fails while any row misses at any of the twelve corners, and the tables are written first.

No Liberty is made at a skewed corner. The benches take their setup times from the Liberty points, which are picked by supply and temperature, so sf and fs take the setup times of ss at 1.60 V and those of ff at 1.95 V. The study therefore asks whether the ss and ff Liberty holds at the skewed corners of the same supply and temperature, and each group of three rows below starts with that corner.

The bench prints a margin of 0 % in two cases that the tables tell apart. "not searched" means that the run without the switch missed the capture, and the bench searches only a fixture that captured. "no capture in the search" means that no step of the bisection captured. At sf_m40_1v60 the pairs' last steps took only 0.27 ps (eight latches) and 0.33 ps (one latch) out of the chain and still missed.

The tables are from `make skew` on 2026-12-20 at commit 3ce985d, which ran `signoff sim signoff/skew.toml capture margin -j 2` at the twelve corners in 2 min 41 s of wall time.

### ab_dfxtp_sft_1

| Corner | Process | VDD (V) | Temperature (C) | Captured | Margin (%) | Peak (% of VDD) | Width (ps) |
|---|---|---|---|---|---|---|---|
| ss_m40 | ss | 1.60 | -40 | 1 | 15.9 | n/a | 241.0 |
| sf_m40_1v60 | sf | 1.60 | -40 | 1 | 13.5 | n/a | 205.3 |
| fs_m40_1v60 | fs | 1.60 | -40 | 0 | not searched | n/a | 171.9 |
| ss_125 | ss | 1.60 | 125 | 1 | 12.1 | n/a | 211.3 |
| sf_125_1v60 | sf | 1.60 | 125 | 1 | 4.9 | n/a | 156.8 |
| fs_125_1v60 | fs | 1.60 | 125 | 0 | not searched | n/a | 164.6 |
| ff_m40 | ff | 1.95 | -40 | 1 | 8.8 | n/a | 95.2 |
| sf_m40_1v95 | sf | 1.95 | -40 | 1 | 29.0 | n/a | 130.5 |
| fs_m40_1v95 | fs | 1.95 | -40 | 1 | 14.3 | n/a | 121.5 |
| ff_125 | ff | 1.95 | 125 | 1 | 8.5 | n/a | 93.1 |
| sf_125_1v95 | sf | 1.95 | 125 | 1 | 24.4 | n/a | 117.8 |
| fs_125_1v95 | fs | 1.95 | 125 | 1 | 12.3 | n/a | 124.9 |

### pair full

| Corner | Process | VDD (V) | Temperature (C) | Captured | Margin (%) | Peak (% of VDD) | Width (ps) |
|---|---|---|---|---|---|---|---|
| ss_m40 | ss | 1.60 | -40 | 1 | -0.6 | 102.3 | 291.8 |
| sf_m40_1v60 | sf | 1.60 | -40 | 1 | no capture in the search | 106.0 | 253.7 |
| fs_m40_1v60 | fs | 1.60 | -40 | 0 | not searched | 109.8 | 216.6 |
| ss_125 | ss | 1.60 | 125 | 1 | 2.4 | 101.3 | 268.3 |
| sf_125_1v60 | sf | 1.60 | 125 | 0 | not searched | 106.6 | 206.0 |
| fs_125_1v60 | fs | 1.60 | 125 | 0 | not searched | 107.3 | 210.8 |
| ff_m40 | ff | 1.95 | -40 | 1 | 0.6 | 96.8 | 116.1 |
| sf_m40_1v95 | sf | 1.95 | -40 | 1 | 25.2 | 100.2 | 164.0 |
| fs_m40_1v95 | fs | 1.95 | -40 | 1 | 10.4 | 100.5 | 148.4 |
| ff_125 | ff | 1.95 | 125 | 1 | 3.0 | 96.9 | 120.2 |
| sf_125_1v95 | sf | 1.95 | 125 | 1 | 22.6 | 98.5 | 155.8 |
| fs_125_1v95 | fs | 1.95 | 125 | 1 | 11.0 | 100.2 | 158.4 |

### pair one

| Corner | Process | VDD (V) | Temperature (C) | Captured | Margin (%) | Peak (% of VDD) | Width (ps) |
|---|---|---|---|---|---|---|---|
| ss_m40 | ss | 1.60 | -40 | 1 | 3.8 | 109.4 | 307.3 |
| sf_m40_1v60 | sf | 1.60 | -40 | 1 | no capture in the search | 107.6 | 277.7 |
| fs_m40_1v60 | fs | 1.60 | -40 | 0 | not searched | 111.0 | 214.0 |
| ss_125 | ss | 1.60 | 125 | 1 | 5.6 | 105.6 | 266.2 |
| sf_125_1v60 | sf | 1.60 | 125 | 0 | not searched | 105.0 | 212.5 |
| fs_125_1v60 | fs | 1.60 | 125 | 0 | not searched | 105.5 | 201.1 |
| ff_m40 | ff | 1.95 | -40 | 1 | 4.4 | 104.9 | 124.3 |
| sf_m40_1v95 | sf | 1.95 | -40 | 1 | 30.8 | 105.8 | 172.4 |
| fs_m40_1v95 | fs | 1.95 | -40 | 1 | 15.8 | 105.9 | 147.3 |
| ff_125 | ff | 1.95 | 125 | 1 | 4.6 | 103.9 | 122.1 |
| sf_125_1v95 | sf | 1.95 | 125 | 1 | 27.1 | 104.3 | 157.0 |
| fs_125_1v95 | fs | 1.95 | 125 | 1 | 15.4 | 104.3 | 151.1 |

### Findings

At 1.60 V the ss Liberty does not hold at the skewed corners. At fs no fixture captures D at the ss setup time, at either temperature. At sf_125_1v60 both pairs miss the capture and the flip-flop's margin is 4.9 %, and at sf_m40_1v60 the pairs have no margin. The pulse at fs is narrower than at ss by 69 ps (ab_dfxtp_sft_1), 75 ps (eight latches) and 93 ps (one latch) at -40 C, and by 47, 57 and 65 ps at 125 C. The setup times of the flip-flop and of the pair are negative, so D is applied after the CLK rise, and applied earlier it is captured. In a scratch run of the same decks at commit 3ce985d, not kept, every setup time was raised (D applied earlier) by 10, 20, 40 and 80 ps, and by 120 ps at fs_m40_1v60. The first step that captured was 40 ps for the flip-flop at both fs corners, 120 ps (eight latches) and 80 ps (one latch) at fs_m40_1v60, 80 ps for both pairs at fs_125_1v60, and 20 ps for both pairs at sf_125_1v60.

At 1.95 V every fixture captures at sf and fs, with margins of 10.4 % to 30.8 %, each above the same fixture's margin at ff of the same temperature. The skewed pulses there are 23 to 48 ps wider than at ff, while D is applied at the ff setup time.

No peak falls below 90 %. The lowest is 98.5 % (eight latches at sf_125_1v95). The bench takes the highest voltage of P over the cycle, and P rises above VPWR at most corners, to 111.0 % of VDD with one latch at fs_m40_1v60.

The same run also gives the specification's corners. There the pairs' margin is below 10 % at all four corners (-0.6 % to 5.6 %), and so is the flip-flop's at ff_m40 (8.8 %) and ff_125 (8.5 %). These misses belong to the margin row itself, not to the study.

Every skewed corner and fixture that misses a row is on the pending list.
