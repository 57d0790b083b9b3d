# ablat

ablat draws pulsed and single-phase flip-flops for the SKY130 high-speed row, the sky130hs platform of OpenROAD-flow-scripts (3.33 um rows on the 0.48 um `unit` site). One Rust tool builds every view of a cell from its generator and its hand-written CDL, characterises the extracted netlist with ngspice, and writes Liberty, Verilog and a datasheet. The cells are placed and routed with OpenROAD beside the platform's sky130_fd_sc_hs cells and judged by `signoff`. Four cells are drawn so far, ab_dfxtp_tspc_1, ab_pgen_1, ab_dlxtp_p_1 and ab_dfxtp_sft_1, and what is not built yet is listed in signoff/pending.

## Tools

| Tool | Used for |
|---|---|
| Rust with cargo | the ablat tool and its tests |
| Magic 8.3 | extraction, DRC and the .mag check |
| netgen | LVS |
| KLayout with its Python module | the kit's DRC deck and the GDS XOR |
| ngspice 45 | characterisation and the benches |
| OpenSTA (`sta`), Yosys and Icarus Verilog | the tests of the Liberty and Verilog writers |
| Python 3 | the bench scripts and their tests |
| OpenROAD and the ORFS sky130hs platform (`$FLOW_HOME`) | the two blocks |
| SKY130 PDK under `$PDK_ROOT` | device models, rules and the kit's cells |
| `signoff` | the sign-off of the library |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

## Building and testing

```
make          # builds every cell into build/
make test     # runs every test
```

`make test` is the test command. `make verify` runs signoff's DRC, LVS and logic checks and the .mag XOR. `make compare` simulates ab_dfxtp_tspc_1 and then ab_dfxtp_sft_1 beside sky130_fd_sc_hs__dfxtp_1, all extracted by Magic, at tt_025, ss_125 and ff_m40, and prints their delays, energy, pin capacitance and area side by side (build/compare/table.md and build/compare_sft/table.md). `make pair-sizing` runs the pre-layout sizing bench of ab_pgen_1 with four ab_dlxtp_p_1 at the five corners and at a sharp and a 150 ps CLK edge (build/pair_sizing/table.md; 32 minutes of one core, 6 minutes 22 seconds on this eight-core machine on 2026-12-20). It exits with 1 while any of its limits is missed, and each miss is on the pending list. `make clock-slew` runs the clock-slew bench on the extracted cells at the five corners and writes the max_transition of every CLK and GATE pin to build/clock_slew/max_transition.toml, with a report of every cell, corner and CLK transition beside it (72 s of wall time, two runs at a time, on this machine on 2026-12-20, at commit 0bca1a2). tech/max_transition.toml is a copy of that file. The command exits with 1 while a pin has no passing transition or the latch alone misses its check (the characterisation document, section Clock-slew bench). `make skew` runs the capture and margin benches at sf and fs, at 1.60 V and 1.95 V, -40 C and 125 C, beside ss and ff, and writes one table a fixture to build/skew/table.md (2 min 31 s of wall time on two cores on 2026-12-20, at commit c26e513). These corners are a study outside the specification, and the target fails while any row misses at them (the robustness document, section Skewed process corners). The whole sign-off is run as CI runs it:

```
signoff extract signoff/ablat.toml
make clock-slew
make char
make bench-points
make chain
signoff run signoff/ablat.toml
```

`make char` characterises every cell at the five corners with `ablat char` into build/char/lib and build/char/verilog, each cell's transition index ending at the max_transition that `make clock-slew` sets, and `make lib` copies those files to lib/ and verilog/, which signoff's rebuilt check holds to a fresh build. `make corners` does the same for all five corners whatever CORNERS holds. The four central cells at five corners take about 2,560 s of one core (the characterisation document, section Run time). `make char-reference` runs the same characterisation on sky130_fd_sc_hs__dfxtp_1, extracted from the platform's GDS, and compares its tables with the platform's Liberty. doc/characterisation.md gives the method, that comparison and the run time. `make pulse-arcs` simulates ab_pgen_1 at every corner of lib/ and holds the CLK to P arcs of its Liberty to ngspice within 5 % or 2 ps, because signoff's arcs check does not simulate the fall arc. signoff also runs scripts/rise_grid.py at ff_m40 and ff_125 as its bench rise_grid, which simulates every grid point of the Q-rise delay and transition tables of ab_dlxtp_p_1 and ab_dfxtp_sft_1 and holds each to 5 % or 2 ps of ngspice, where signoff's arcs check takes one point a table.

The robustness benches (benches/capture.sp, margin.sp, clock_slew.sp, hold.sp, retention.sp and glitch.sp) are signoff's own [[bench]] decks, which it runs on the extracted cells at the five corners for the rows of the specification. They apply D at the setup and hold times that the committed Liberty gives, which `make bench-points` reads into build/benches/liberty_points.sp (with OpenSTA for the pair), and signoff's rebuilt check holds benches/liberty_points.sp to that file. doc/robustness.md gives the method and the findings. `make margins RUN="DATE COMMIT COMMAND"` writes doc/margins.md from the values that the last sign-off left in build/signoff/ablat/spec/values.csv. It gives the margin of every robustness row of signoff/ablat.limits.toml at each cell and corner, and lists the misses with their rows on the pending list. The rows that signoff/ablat.toml holds itself, such as rise_grid, are not rows of the specification, and the report names them and leaves them out. RUN names the run that made the values, as in `RUN="2026-12-20 6d8bfc9 signoff run signoff/ablat.toml"`. values.csv keeps only the distinct values of a row at a corner, in the order first printed, and has no cell column. So scripts/margins_report.py reads every cell's value from the bench's log of the same run (spec/BENCH/CORNER/run.log beside values.csv, or the folder given with --logs) and names the cell by the line's place in the bench's print order, which the robustness document gives for every bench. For example, three lines `captured = 1`, `captured = 0` and `captured = 1` in capture/ss_125/run.log give pair full a miss at ss_125, while values.csv holds 1 and 0. The log must print the row's figure once for each cell of that order, and the distinct values of those lines must be the row's values in values.csv, so a stale or foreign log fails. A missing log, a figure line without a number and a binding row without a value fail too. doc/margins.md is made so from the sign-off named in its first sentence.

`make chain` places and routes block/chain/chain.v, every row cell in one shift chain from D to Q, with OpenROAD on sky130hs and streams it with KLayout. It writes build/chain/6_final.odb, 6_final.def and 6_final.gds, which signoff's routed check reads, and `make block` runs the chain and the pin access block. The block has six ablat cells among 94 instances with the platform's taps and fill, and its routed GDS matches its netlist in 122 devices (`make chain` and `signoff run signoff/ablat.toml --only routed`, 13 s of wall time for `make chain` on this machine, 2026-12-20). The platform's KLayout technology file for sky130hs names its DEF layers with keys that KLayout 0.30 ignores, so the stream uses the one of sky130hd, whose SKY130 layer map is the same.

`make pinaccess` is the judge of pin access. It places every row cell of the library in all four orientations (N, FS, FN and S), each beside a copy of itself and beside each platform cell of `abuts` in signoff/ablat.toml, in rows that share their rails, and routes every signal pin with detailed_route (block/pinaccess/pinaccess.tcl, 176 instances in 16 rows). A pin that the router cannot reach fails it with one line that names the cell, pin and orientation, and each violation left after routing fails it with one line. `make pinaccess` took 20 s of wall time on this eight-core machine, 31 s on two of its cores and 40 s on one (2026-12-20, commit ec52126).

## Tree

| Path | Holds |
|---|---|
| crates/geometry | the geometry core (GDS, .mag and LEF writers) |
| crates/ablat | the command-line tool, generators and characteriser |
| tech/template.toml | the row template |
| tech/char.toml | the characterisation set-up: each cell's kind and pins, the grids and the constraint searches |
| tech/max_transition.toml | the max_transition of each CLK and GATE pin, copied from `make clock-slew` |
| cells/ | hand-written CDL |
| lef/, lib/, verilog/ | committed generated LEF, Liberty and Verilog |
| benches/ | ngspice decks and corner files |
| block/ | the netlist and OpenROAD script of each block |
| scripts/ | Magic Tcl, KLayout Python and the bench scripts |
| signoff/ | ablat.toml, ablat.limits.toml and pending |
| tests/ | own cases, planted faults and script tests |
| doc/ | the topology note of each cell, the characterisation, the robustness benches, the margins report and the design review |
| build/ | everything built, never committed |

`ablat build --all` draws and writes every cell in about 8 ms a cell (ten runs of `target/release/ablat build --all --out build/bench` took 0.08 s on 2026-12-19). CI sets its own `CARGO_HOME` under build/, so it fetches the crates from crates.io and needs nothing in HOME.

## Known limits

- The Liberty covers the five corners, with delays, transitions, energy, capacitance, leakage, setup, hold and least pulse widths, and P of ab_pgen_1 as a pulse_clock with two arcs. `ablat char` runs ngspice outside the kit's compatibility mode, in which signoff simulates, so at ff_m40 the Q-rise tables of ab_dlxtp_p_1 and ab_dfxtp_sft_1 are up to 5.6 % slow in delay and 6.1 % in transition, past signoff's 5 % (`signoff sim signoff/ablat.toml rise_grid`, 2026-12-21, on the Liberty of commit d95e46b). Characterisation also takes far longer than its target of 30 s of one core a flop and corner. Both are on the pending list. Run on the platform's own flop, `ablat char` misses the platform's tables by a median of 3.55 % in clock-to-Q delay and 8.74 % in output transition, against a goal of 3 % (doc/characterisation.md, `make char-reference` at commit ec331c1).
- ab_dlxtp_p_1's setup and hold against the GATE fall are characterised with a wide GATE pulse, and with the narrow pulse of ab_pgen_1 the latch needs more. So the hold of the pair against CLK that OpenSTA builds from the Liberty is 62 to 77 ps shorter than the simulated one, and with D at the setup time that OpenSTA builds the pair's chain can lose only 4.2 to 9.1 % of its pulse, against at least 10 % (the robustness benches, doc/robustness.md, and the pending rows char:latch_pulse_width, ablat:spec:hold and ablat:spec:margin).
- D of ab_dlxtp_p_1 and ab_dfxtp_sft_1 feeds a source and drain terminal of the feed-through, while `ablat char` and the robustness benches drive it from an ideal ramp, so their setup and capture figures hold for that source only. Behind a real driver, a 1 at the Liberty setup time is missed by ab_dfxtp_sft_1 at ff_m40 and ff_125 and by the pair with eight latches at tt_025, and behind the platform's xor2_1 by both at every corner (scratch runs described in Robustness benches, section Capture and margin). D also shares the clock pin's transition index, so its max_transition is 0.13172 ns on the latch. Both are on the pending list (char:data_driver, char:data_index).

- lef21 3.0.0-pre.2 writes the macro line as `MACRO name ;`, and ablat corrects that line after writing the LEF (crates/geometry/src/lef.rs). We draw no PATH shapes, which lef21 refuses to write. OpenROAD's `read_lef` and signoff's lef check both accept the corrected LEF.
- VPB and VNB are labels on the nwell and the substrate in the GDS, as in the kit's cells, and have no PORT in the LEF. The platform's technology LEF has no well layers, and the met1 squares that the platform's own LEFs give these pins lie on the rails' metal, which signoff's lef check refuses.
- ab_dfxtp_tspc_1 is 18 sites wide (8.64 um), one site wider than sky130_fd_sc_hs__dfxtp_1 (8.16 um). It is no slower than that flop at tt_025 and ss_125 because six of its devices are doubled, and its CLK pin loads the clock tree with 9.9 fF against the platform flop's 3.0 fF (`make compare` at tt_025, doc/ab_dfxtp_tspc_1.md).
- ab_dfxtp_sft_1 is 27 sites wide (12.96 um), 1.59 times the area of sky130_fd_sc_hs__dfxtp_1, because every stage starts after a diffusion break so that its gate contact can sit over a supply contact (doc/ab_dfxtp_sft_1.md). Its hold at ff_m40 and its clock-to-Q are on the pending list.
- The pin of CLK in ab_dfxtp_tspc_1 and ab_dfxtp_sft_1 is the met1 track that joins the clock gates, because an li1 pad beside that track leaves no room for the router's contact. Every other signal pin is on li1. crates/ablat/tests/pin_access.rs checks that each li1 pin has a place for an mcon whose met1 landing keeps the met1 space and leaves a straight way out, and that each met1 pin has two places for M1M2_PR. These rules are necessary only, and the router in `make pinaccess` is the judge of pin access.
