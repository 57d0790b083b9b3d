Design review
=============

The design review of the plan lists twelve findings, each with a failing case, a severity and a fix that the plan took. The second review of the plan adds four cases. We keep both here with the test or run that covers each one. The four central cells are drawn and routed in the chain block, and the robustness benches run on their extracted netlists. Covers that are not built yet, and rows that are not met, have a row on the pending list under the key given in the tables.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The CRC block never holds ab_pgen_1 or ab_dlxtp_p_1, because Yosys maps flip-flops only to cells with an ``ff`` group.
     - high
     - A pulsed-latch variant maps each flip-flop to ab_dlxtp_p_1 and gives each group of latches one ab_pgen. Clock-tree synthesis and repair leave the P nets alone.
     - Not covered yet. The CRC pulsed-latch variant in CI and a count of each central cell in its routed netlist (``block:crc32``).
   * - 2
     - OpenSTA times the pair wrongly with a single CLK to P arc (hold slack +1.97 ns where the true slack is -0.03 ns).
     - high
     - P is a ``pulse_clock`` pin (``rise_triggered_high_pulse``) with no function and two arcs from the CLK rise, a positive_unate arc with only cell_rise and a negative_unate arc with only cell_fall.
     - tests/scripts/test_sta_pulse.sh runs OpenSTA on one ab_pgen_1 and two ab_dlxtp_p_1 and holds the capture edge, borrow limit and hold edge to a hand calculation within 0.5 ps, on a toy library and on the tt_025 Liberty (its run of 2026-12-20 at commit c8b8031, doc/characterisation.md). The toy library with one arc on P, or without ``pulse_clock``, fails it as the review found. The check of the CLK to P fall arc against ngspice at five corners is ``char:pulse_arcs``.
   * - 3
     - A pulse that peaked at 1.11 V of 1.6 V passed the capture margin and never captured.
     - high
     - Capture is judged on the real pair at its block load with D at the Liberty setup time. P must peak above 90 % of VDD, and the margin must be at least 10 % of the pulse width, at all five corners.
     - Rows capture, peak and margin, on the extracted cells at all five corners (benches/capture.sp and benches/margin.sp, the robustness document). D arrives at the setup time that the Liberty gives, for the pair the one that OpenSTA builds from both cells' arcs, with P loaded by eight latches and wire to its max_capacitance and again by one latch. Capture is met everywhere, and P peaks at 90.7 % of VDD or more, the least with eight latches at the fast corners as they take a 0. The margin is met by ab_dfxtp_sft_1 (12.0 % or more) and missed by the pair at every corner (4.2 to 9.1 %), because the latch's setup is taken with a wide GATE pulse (``signoff run signoff/ablat.toml --only spec`` at commit c26e513, 2026-12-20, in doc/margins.md; ``ablat:spec:margin``, ``char:latch_pulse_width``). Before layout the sizing bench met all three with D at its own measured setup.
   * - 4
     - No whole number of delay stages meets both the 120 ps hold and the 10 % capture margin.
     - high
     - The pulse width is set by a continuous trim of the chain's last stage. Hold at ff_m40 is the binding limit and the capture margin is the floor.
     - The chain of ab_pgen_1 is one stage with a gate-capacitor trim (XMT1) on its inner node. The case held after extraction: row hold misses at ff_m40 (ab_dfxtp_sft_1 177.8 ps, the pair 202.3 ps with eight latches and 176.4 ps with one) while the pair misses the margin row too (``signoff run signoff/ablat.toml --only spec`` at commit c26e513, 2026-12-20, in doc/margins.md; ``ablat:spec:hold``, ``ablat:spec:margin``).
   * - 5
     - The short-chain fault cannot fail at exactly one slow corner, and with a one-stage chain it leaves no pulse and voids the run.
     - high
     - None to the design, which is never changed to suit the fault. The fault must turn the capture row from pass to fail, a failure at both slow corners stays a listed miss with the measured widths, and the capture bench reports a miss when no pulse forms.
     - [[fault]] pgen_short_chain (tests/faults/pgen_short_chain.patch) takes the one delay stage out of the generator and the CDL. signoff's faults check catches it on the capture row (``signoff run signoff/ablat.toml --only faults`` at commit d9d712a, 2026-12-20). The capture bench reads no inner net of ab_pgen_1, so the run is not void, and it prints a miss with a width of 0 when no pulse forms. The project's test (tests/scripts/test_pgen_short_chain.sh) prints the corners: no pulse forms and both pairs miss at all five, a listed miss in tests/scripts/known_misses (``fault:pgen_short_chain``).
   * - 6
     - A node held only by charge loses its state within tens of nanoseconds at ff_125, far short of 1 us.
     - high
     - Every node that floats while the clock is stopped gets a weak keeper. Retention binds at ss_125 as well as ff_125, and capture and hold are sized again with the keepers in place.
     - ab_dfxtp_tspc_1 has a keeper on every such node. ab_dfxtp_sft_1 has none beyond the survey's, because its only floating nodes with the clock stopped are the inner nodes of its discharge stack, which hold no state (its topology note). Row retention (benches/retention.sp) runs ab_dfxtp_tspc_1 and ab_pgen_1 with one latch, whose pb floats while CLK is low, with both values stored and CLK stopped at each level, and D opposite for 1 us. Both hold for the whole 1 us at every corner (``signoff run signoff/ablat.toml --only spec`` at commit c26e513, 2026-12-20, in doc/margins.md).
   * - 7
     - Routing every CRC variant in CI takes 20 to 35 minutes on two cores against a budget of 10.
     - high
     - CI routes the chain block, the CRC reference and the variants of the central cells at a committed period. The other variants run under ``make block``, and CI prints the time of each step.
     - Partly. CI routes the chain block in its own timed step (``make chain``, 13 s of wall time on the eight-core machine on 2026-12-20) and prints every step's time. The CRC runs are not built yet (``block:crc32``).
   * - 8
     - Characterisation overruns its budget, because every ngspice process parses the models again and the grids need long transients.
     - high
     - One ngspice session loads each corner's models once and runs several cells in one transient with its own maximum step. Delay grids are 7 by 7 at tt_025 and 5 by 5 elsewhere.
     - Partly. ``ablat char`` runs each cell's tables, sweeps and bisections at each corner as jobs, each in an ngspice process that loads the corner's models once, with every load of the cell in one transient for each input transition and one copy of the cell for each search (doc/characterisation.md). Setup and hold take a coarse and a fine transient of 16 offsets each on 3 by 3 grids. The four central cells at five corners took 2,560 s of one core at commit 341be21, about 21 minutes on two cores, against a target of 30 s a flop and corner (``char:benchmark``).
   * - 9
     - The hold row took the latch's own hold against the GATE fall, which is far shorter than the pair's hold against CLK.
     - medium
     - For the pair, the hold is the one that OpenSTA builds from both cells' arcs against CLK. For the merged flip-flops it is their Liberty hold.
     - Row hold (benches/hold.sp) prints the greater of the simulated hold against the CLK rise and the one that the user is given: the flop's Liberty hold, or for the pair the one that OpenSTA builds from both cells' arcs (scripts/bench_points.py). The pair's simulated hold is the greater by 62 ps at ff_m40 and 77 ps at tt_025 with eight latches, because the latch's constraints are taken with a wide GATE pulse (``signoff run signoff/ablat.toml --only spec`` at commit c26e513, 2026-12-20, in doc/margins.md; ``char:latch_pulse_width``).
   * - 10
     - OpenSTA reports flip-flop clock pins under Sequential, so its Clock group could not match a hand check of clock power.
     - medium
     - Clock power is the Clock group plus the sequential cells' internal power with data activity set to zero, and the hand check uses the same sum.
     - Not covered yet. The hand check in the block report (``block:report``).
   * - 11
     - Slow clock edges at the fast corners give runt pulses and output glitches that no row judged.
     - high
     - Every clock and GATE pin has a max_transition from a clock-slew bench at all five corners, and the Liberty slew index ends there. Capture and the Q glitch are judged at that slew, and a failed measure or an unbracketed search is an error.
     - ``make clock-slew`` runs the extracted cells at every CLK transition of the platform's index at all five corners and sets max_transition (ab_dfxtp_tspc_1 and ab_pgen_1 1.5 ns, ab_dfxtp_sft_1 0.44449 ns, GATE of ab_dlxtp_p_1 0.13172 ns, at commit 0bca1a2), and each cell's Liberty index ends there. ``ablat char`` fails a measure whose output does not cross, crosses more than once or ends its edge past the step, and a sweep or bisection that does not bracket (tests/scripts/test_char.sh). After extraction, rows slew_capture and glitch are met at every corner at the CLK max_transition (Q moves by 0.35 % of VDD at most), and slew_margin misses for the pair at every corner and for ab_dfxtp_sft_1 at ff_m40 and ff_125 (``signoff run signoff/ablat.toml --only spec`` at commit c26e513, 2026-12-20, in doc/margins.md; ``ablat:spec:slew_margin``).
   * - 12
     - The capture margin is smaller at the skewed corners (35.9 % at fs_m40 against 39.6 % at ss_m40), which the specification does not list.
     - medium
     - No change to the five corners. The capture bench is also run at sf and fs as a study, and what it finds goes on the pending list.
     - Partly. ``make skew`` runs the capture and margin benches after extraction at sf and fs, at 1.60 V and 1.95 V, -40 C and 125 C, beside ss and ff (``make -o extract skew`` at commit c26e513, 2026-12-20, in the robustness document, section Skewed process corners). The case holds at 1.60 V. With D at the ss setup times, every fixture misses the capture at fs, both pairs miss it at sf at 125 C, where ab_dfxtp_sft_1 has a margin of 7.5 %, and at sf at -40 C no step of the pairs' margin searches captures. At 1.95 V it does not hold. Every fixture captures at sf and fs with a margin of 15.4 to 41.4 %, above its margin at ff of the same temperature. Every miss is on the pending list (``sft:fs_m40_1v60:capture`` and the rows after it). Hold, retention and glitch are not run there (``case:skewed_corners``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - Case
     - Failing case
     - Rule added to the specification
     - State and cover
   * - 1
     - The retention row did not say what D does once the clock has stopped. A node that floats while the clock is stopped can still be moved through the devices that D drives, so a cell may lose its state when D changes after the clock stops.
     - Capture each value and stop CLK at each level. Once any pulse has closed, drive D to the opposite value and hold it for 1 us. Q must not change. The rule is in the about text of row retention.
     - The case held for ab_dfxtp_tspc_1: with its dn keeper (XKN1) taken out of a scratch copy of the first drawing's CDL, a stored 1 was lost at ff_125 and ss_125 once D fell. The keeper is in the cell. After extraction, row retention runs all eight cases of each fixture and Q holds for the whole 1 us at every corner (``signoff run signoff/ablat.toml --only spec`` at commit c26e513, 2026-12-20, in doc/margins.md).
   * - 2
     - The load on the P net was never checked. A generator that captures with one latch can fail once several latches and their wire hang on P.
     - The capture, margin and peak rows of the pair run at the P net's max_capacitance including wire, and again with one latch.
     - Capture, margin, peak, hold and the clock-slew rows run the pair with eight latches and wire up to P's max_capacitance of 20.9 fF, and with one latch (the robustness document). Capture and peak hold with both loads (``signoff run signoff/ablat.toml --only spec`` at commit c26e513, 2026-12-20, in doc/margins.md).
   * - 3
     - Hold in the CRC block is closed at tt_025 only, where paths are slower than at the fast corners that bind the pulsed cells' hold.
     - None yet. The platform ships Liberty for its own cells at tt_025C_1v80 and tt_100C_1v80 only, so the block is timed at tt_025C_1v80.
     - Not built yet (``case:crc_hold_corners``).
   * - 4
     - No row is run at the skewed process corners.
     - The capture, margin, hold, retention and glitch rows are also to be run at sf and fs, at 1.60 V and 1.95 V and at -40 C and 125 C. The rule is in the about text of each of those rows. The corners are not in the specification yet.
     - Partly. Capture and margin are run at the eight corners by ``make skew`` as a study. The capture row misses at three of the four corners of 1.60 V and the margin row at all four, and neither misses at 1.95 V (``make -o extract skew`` at commit c26e513, 2026-12-20, in the robustness document, section Skewed process corners). Every miss is on the pending list. Hold, retention and glitch are not built yet (``case:skewed_corners``).

Review of the met1 clock pin
----------------------------

The plan's row template puts every signal pin on li1. The chain block found two pins that detailed_route could not reach (DRT-0073): CLK of ab_dfxtp_tspc_1, whose li1 pad sat beside the met1 track that joins its clock gates, and GATE of ab_dlxtp_p_1, which a met1 jog of another net crossed. GATE was moved and stays on li1. CLK of ab_dfxtp_tspc_1, and of ab_dfxtp_sft_1 after it, is now the met1 track itself. One reviewer who had no part in the change reviewed it at commit 300d8f6, with scratch blocks of 48 to 96 flops in all four orientations, abutting each other and sky130_fd_sc_hs__dfxtp_1. Every run with the current LEFs routed with no violation, and the LEF of commit 325ca87 gave DRT-0073 again.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pin access test passes pins that detailed_route refuses. A pad walled by met1 at 0.14 um on four sides, or on three with the fourth 0.20 to 0.50 um away, has one place in the test and none for the router, and the test had no case at or past its limit.
     - medium
     - The test is a necessary condition only. The router is the judge, in a block that places every row cell in all four orientations beside itself and the abutment cells.
     - ``make pinaccess`` in CI (block/pinaccess/pinaccess.tcl, every row cell in four orientations beside itself and each ``abuts`` cell, 176 instances), whose test (tests/scripts/test_pinaccess.sh) fails it on the LEF of ab_dfxtp_tspc_1 of commit 325ca87 with DRT-0073 on CLK in all four orientations. The unit cases of crates/ablat/tests/pin_access.rs sit at and just past each limit of the necessary rule.
   * - 2
     - The chain block places our cells in two orientations and abuts none of them, while the CRC flow flips and abuts flops.
     - medium
     - As finding 1.
     - ``make pinaccess``, as finding 1.
   * - 3
     - Nothing checks a met1 pin. ab_dfxtp_tspc_1's CLK has room for an M1M2_PR via in two windows only, and a small move of the n3 track would close one unseen.
     - low
     - Every met1 signal pin must have room for at least two M1M2_PR vias.
     - crates/ablat/tests/pin_access.rs, with synthetic met1 pins of no, one and two places. The two places are a margin: the router reached a scratch met1 pin with one.
   * - 4
     - The template's rule is stated too narrowly. 44 of the 1,605 signal pins of the platform's merged LEF are met1, RESET_B of sky130_fd_sc_hs__dfrtp_1 among them as a wire joining three gate contacts, and several pins of ours and of the platform have more than one shape.
     - low
     - We read the rule as: signal pins on li1, on the 5 nm grid, except an input whose gates the cell joins with a met1 wire, which may be given as that wire, and every pin must give detailed_route an access point in every orientation. ``pins.layer`` in tech/template.toml stays li1 as the default, and no generator reads it.
     - The template test as it is, and finding 1.
   * - 5
     - The topology note of ab_dfxtp_sft_1 gave a wrong reason for its met1 CLK.
     - low
     - Reworded: the li1 pads beside the track leave the router no room.
     - None needed.
   * - 6
     - No signal pin of our LEFs gives ANTENNAGATEAREA or ANTENNADIFFAREA, so antenna repair in a block cannot see the gates behind them (the platform's dfxtp_1 gives CLK 0.279 um2).
     - low
     - The LEF writer is to give the gate area from the CDL and the diffusion area from the layout.
     - Not covered yet (``lef:antenna``).
   * - 7
     - Our flops use much of the met1 over them. The global router found 419 met1 units of capacity over 48 ab_dfxtp_tspc_1 against 678 over 48 sky130_fd_sc_hs__dfxtp_1. The met1 pin itself costs nothing (419 against 417 with the old LEF).
     - note
     - None yet. Congestion is to be measured in the CRC block.
     - Not covered yet (``block:crc32``).

Review of the characteriser
---------------------------

``ablat char`` goes beyond the plan's text in a few places: ``make char`` fixes four sessions, each transient limits its own time step, leakage comes from operating points and long holds, and ab_pgen_1 has its own grid. One reviewer who had no part in the characteriser reviewed it at commit d6bb7c3 against the plan, with scratch simulations of its own. The fixes below went in at commit ec331c1, and the figures are from the runs named in doc/characterisation.md.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Arc energies came out negative at the heaviest loads (rise_power of Q at 0.155 pF of -0.036 pJ for ab_dfxtp_tspc_1 and -0.069 pJ for ab_dlxtp_p_1 at tt_025). The leakage taken off each step was read from its own tail, where the load was still charging, and the state after the edge was charged for the whole step.
     - high
     - Leakage is measured first, and each state's own leakage comes off on its side of the input's 50 % point. The load's share is the charge it has taken by the end of the step, not a full C V^2.
     - Every internal energy of the committed Liberty is positive. The unit test of ``internal_energy`` holds an output 5 % short of its rail, and signoff's energy items pass.
   * - 2
     - ab_dlxtp_p_1 draws 41 uW at tt_025 with GATE and D high, because XMP1 fights XMN1 and XMN2, and that state was the cell's ``cell_leakage_power``. With two states missing from the ``when`` list, OpenSTA filled them with that default and gave the latch 94 % of its power as leakage.
     - high
     - ``cell_leakage_power`` is the mean of the states, and the latch's states leave out Q while GATE is high, so that they cover every input combination. The static current while GATE is high is a property of the cell and is stated in its topology note.
     - The plan test of the latch's six states (crates/ablat/src/char/plan.rs) and the writer test of the mean in three orders. signoff's leakage item for GATE&D agrees (41.45 uW).
   * - 3
     - ``default_max_transition`` was 0.13172 ns, the least end of any table, which ab_pgen_1's grid set. OpenSTA applied it to every output, so Q of ab_dfxtp_tspc_1 with 36 fF failed max_slew.
     - high
     - The greatest end of any table, 1.5 ns. Each input pin keeps its own max_transition.
     - The writer test of ``default_max_transition`` in both orders of the cells.
   * - 4
     - The energy and capacitance of CLK were measured with D and Q high only. With both low, ab_dfxtp_tspc_1 takes far more on each CLK edge, because pre discharges on every rise, and its CLK capacitance is 9.9 fF against 8.9 fF.
     - high
     - The sequences move CLK (GATE) with nothing else moving in both states of D, and D in both states of CLK. Each state is its own ``internal_power`` group with ``when``, and the capacitance is the greatest over them.
     - The plan test of the eight pin and state pairs of a flop, and the writer test of two groups on one pin.
   * - 5
     - The document read the platform flop's transition error as a uniform drive difference. It is not uniform (the unloaded column errs the other way), part of it was the time step, and the model set alone moves the medians by as much as the error (rise_transition 1.3 % and fall_transition 14.2 % with the kit's original models in the reviewer's scratch run).
     - medium
     - The paragraph is rewritten with the unloaded exception, the model set named and the waveform explanation marked as not tested.
     - doc/characterisation.md, The platform flop.
   * - 6
     - Each later deck that one ngspice process sources takes longer (7.0 s, 20.3 s, 37.9 s for three corners), about 14 % of a two-corner run and several times the loading cost at five corners.
     - medium
     - In the five-corner part, every job runs in a fresh ngspice process that loads one corner only, so no process sources a second deck.
     - doc/characterisation.md, How a corner is run.
   * - 7
     - The pulse check accepted runt pulses (P at 60 % of VDD into 50 fF at ff still crossed 50 % twice). The grid of ab_pgen_1 was said to end for the CLK transition, where the load is the limit. ab_dfxtp_sft_1 failed to capture a 1 with a 1.5 ns CLK at ff_125, where its grid and max_transition still reach.
     - medium
     - A pulse that peaks below 90 % of VDD is an error. The grid's reason is reworded. The max_transition of every clock pin waits for the clock-slew bench.
     - The Pulse check in crates/ablat/src/char/mod.rs. ``make clock-slew`` sets CLK of ab_dfxtp_sft_1 to 0.44449 ns, below the 0.6667 ns at which it captures no 1 at ff_125 (commit 0bca1a2).
   * - 8
     - A fixed 5 ps step was imposed on every load, and the tool cannot check its own convergence (a scratch run at 1 ps aborted with a time step too small).
     - low
     - The step is now a quarter of the input ramp between 5 and 50 ps, with chgtol at 0.1 fC, which moved the platform flop's delays by at most 0.15 ps against 5 ps. No convergence test is built.
     - doc/characterisation.md. Not covered by a test.
   * - 9
     - A 10 us leakage hold is too short at cold corners (ab_dfxtp_tspc_1 with CLK, D and Q low at ss_m40 read 32 % high).
     - low
     - Holds of 1 ms, whose last two tenths must agree within 1 % and 1 pW, else an error. A cell that stores nothing takes an operating point.
     - The settling check in ``measure_leakage``. No case at ss_m40 yet, which is not characterised.
   * - 10
     - Fixing ``make char`` at four sessions buys nothing that is needed, since signoff's rebuilt check allows 1 %, and on two cores it parses the models twice as often.
     - low
     - In the five-corner part a job holds one cell, so the figures no longer depend on the split, and ``make char`` takes the machine's cores.
     - Not covered by a test.
   * - 11
     - ab_pgen_1 has no power model for its load. Its CLK energy is measured with P unloaded, and OpenSTA counts P's switching at its default activity.
     - note
     - P has two arcs from CLK, each with its edge's internal power into the load, split at the middle of the pulse, and CLK's rise energy is zero.
     - doc/characterisation.md, Figures.

Review of the characteriser's second part
-----------------------------------------

The second part of ``ablat char`` departs from the plan in a few places: every cell's tables and searches at each corner run in ngspice processes of their own instead of one session for all corners, each cell's transition index ends at its clock max_transition and its data pin shares it, P's max_capacitance came down to 0.0209 pF, and the clock-slew bench does not run the latch alone where no straight-ramp pulse matches the pair's. One reviewer who had no part in the work reviewed it at commit c8b8031 against the plan, with scratch simulations, OpenSTA runs and a timed characterisation of its own, none of which are kept. The fixes of findings 2, 5 and 11 went in at commit 1842c22. The stale pending rows of findings 7 and 12 were removed at commit 5578510, and the characterisation document was brought up to date by commit 6e6c85a.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - D of ab_dlxtp_p_1 and ab_dfxtp_sft_1 is a source and drain terminal of the feed-through, not only a gate, and the characteriser drives it from an ideal source. Behind the clock-slew bench's two-inverter driver at tt_025, the latch captured nothing at its Liberty setup of 94.9 ps, nor 20 ps earlier, and passed only 40 ps earlier; ab_dfxtp_sft_1 needed 30 ps more than its -110.3 ps. The driver saw 69 ps of delay and a 59 ps edge into D where STA computes 47 ps and 24 ps from its 2.19 fF.
     - high
     - None in this part. A gate-only input stage on D, or D's arcs and constraints taken through a driver, is a design or method change, and a bench row that captures at the Liberty setup through a driver of the platform's strength comes with the capture bench.
     - Not covered yet (``char:data_driver``).
   * - 2
     - ``make char`` took 26 min 49 s of wall time on two cores (2,289 s of one core) for the four central cells, against the plan's 18 minutes for ten cells.
     - high
     - The width bisections now run in the process of the sweeps, which saves one model load a cell and corner. The other proposals (a coarse window centred on the neighbouring point, a shorter period) are not taken, and the CI run's step times are the figure that counts.
     - CI step times. ``char:benchmark`` for the target.
   * - 3
     - D shares CLK's and GATE's index, so its max_transition is 0.13172 ns on the latch, which the platform's xor2_1 already exceeds at about 6.8 fF. The latch works at 0.29634 ns on D in the reviewer's run, and tables extrapolated there miss the measured setup by -18.3 ps.
     - high
     - None in this part. A data pin's own index up to 1.5 ns needs transients in which D and the clock have different transitions.
     - Not covered yet (``char:data_index``).
   * - 4
     - Bilinear interpolation of the 3 by 3 setup and hold tables is optimistic by up to 56 ps between 0.05855 ns and the last point, where most of the CRC's slews lie (setup fall of ab_dfxtp_tspc_1 at 0.29634 ns on both pins: 213.9 ps by the tables, 270.3 ps measured).
     - medium
     - None in this part; five points a side cost about twice the search time, which the CI budget does not hold today.
     - Not covered yet (``char:constraint_grid``).
   * - 5
     - OpenSTA 3.1.0 averages the internal_power groups of one related pin, so with P's rise and fall energy in two groups it counted half the pulse's energy.
     - medium
     - One internal_power group related to CLK holds both, on the rise arc.
     - The writer test of the pulse cell's one group with both tables.
   * - 6
     - The latch's ratioed current with GATE and D high (41.4 uW at tt_025, 65 to 71 uW at the ff corners) is a leakage state, which OpenSTA weights with P's duty of 0.5, about 8 to 9 times the true average of a narrow pulse.
     - medium
     - None in the Liberty. The block report is to state the correction or take the current as GATE energy.
     - Not covered yet (``block:report``).
   * - 7
     - The pending row on missing setup and hold had nothing failing under it, and D to Q rising of ab_dlxtp_p_1 at ff_m40 (58.55 ps, 155.2 fF) is 5.3 % from signoff's ngspice. The reviewer's runs reproduce the table at a 1 ps step and with default tolerances, and signoff's deck uses Gear integration with trtol 0.15 and reltol 1e-3.
     - medium
     - The stale row is removed. The cause is that ``ablat char`` runs ngspice outside the kit's compatibility mode; characterising in it is held back, because it worsened other listed misses by more than a tenth.
     - The row ``rise_grid``; ``ablat:spec:rise_grid``.
   * - 8
     - OpenSTA checks no minimum pulse width on the pair's CLK or GATE, so the Liberty widths guard nothing there. With ideal clocks it gives the pulse zero width.
     - low
     - None in this part. Today the least pulse exceeds GATE's min_pulse_width_high at every corner (0.166 against 0.114 ns at tt_025, 0.111 against 0.080 ns at ff_m40). The CRC flow must propagate clocks.
     - Not covered yet (``char:pair_width``).
   * - 9
     - ab_pgen_1's CLK widths are judged on P's rise and fall delays at 12.1 fF, which lets the pulse narrow by about 25 %: at ss_m40 with 20.9 fF and its min_pulse_width_low, P rose 29 % late and was 16 % narrower, while the latch still captured.
     - low
     - None in this part; judging the width itself at max_capacitance comes with the capture bench.
     - Not covered yet (``char:pair_width``).
   * - 10
     - The Verilog model of ab_pgen_1 keeps the delays of the Verilog point, and OpenSTA's SDF gives the fall path a single value that the standard applies to both edges.
     - low
     - None. No flow of the project annotates SDF, and the characterisation document says the model's delays are those of the Verilog point.
     - doc/characterisation.md, Figures.
   * - 11
     - A trial's window ran to half a period after the edge, past the start of the next ramps of GATE and D.
     - low
     - The window ends half the longer ramp earlier. The test latch's hold moved from -35.56 ps (tests/scripts/test_char.sh at commit 341be21) to -41.03 ps (at commit 1842c22), against -41.83 ps by hand.
     - tests/scripts/test_char.sh, the test latch.
   * - 12
     - The characterisation document and the pending list still described the first part.
     - low
     - Both brought up to date.
     - doc/characterisation.md, signoff/pending.

Review of the robustness benches
--------------------------------

The robustness benches depart from the plan's text in a few places: the pair's setup and hold come from OpenSTA on a netlist of one generator and one or eight latches with wire, the margin is found by a switch that pulls the inner node of the chain's last stage high early, hold_ps is the greater of the simulated hold and the one that the Liberty or OpenSTA gives, and the pair's full load is eight latches and wire up to P's max_capacitance. One reviewer who had no part in the benches reviewed them at commit a2dd8c9 against the plan, with scratch ngspice runs of the benches' own decks, none of which are kept. The fixes went in at commits 9c918c1 (findings 1 and 6) and eba3553 (findings 3 and 7). Finding 10 came later, from scratch runs behind a real driver (Robustness benches, section Capture and margin).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The margin took the delay lost from the chain output's 50 % crossing, but P ends on the tail of s1's fall, which the switch steepens. For the pair at tt_025 the switch shortened P about twice as much as it moved s1 (one latch: s1 5.5 ps, P 11.9 ps), so the bench printed 0.2 % and 3.2 % where a real faster chain (a negative capacitance on c1) gave 3.2 to 6.4 % and 6.2 to 9.4 %. ab_dfxtp_sft_1 was not affected.
     - high
     - The delay lost is the pulse width lost at the last capturing step, the lesser of edges 2 and 3, whose widths are both read now. The bench then gives 4.9 % and 7.3 % for the pair at tt_025 (``signoff run signoff/ablat.toml --only spec`` at commit c26e513, 2026-12-20), within the reviewer's ranges.
     - The hand reading of one margin (the robustness document), and tests/scripts/test_capture_search.sh.
   * - 2
     - No trim of the chain can raise the pair's margin. OpenSTA lets D arrive as late as P's fall less the latch's setup against it, so a longer pulse moves the setup point by as much, and the margin is only the guard band of the latch's setup (tt_025, one latch: borrow 86.7 ps, the pulse of 174.2 ps less the setup of 87.4 ps). The plan's floor of the trim, the margin at the slow corners, cannot hold for the pair.
     - medium
     - None to the benches. The latch's setup is to be characterised with the pulse that ab_pgen_1 gives, or a guard band put on P's fall arc.
     - Not covered yet (``char:latch_pulse_width``, ``ablat:spec:margin``).
   * - 3
     - An undecided hold search could print a passing figure: if D back 300 ps ahead of the edge still held, the bench printed the Liberty's hold as hold_ps, and only an echo line said so.
     - medium
     - An undecided search prints an error line and no figure, which voids the run.
     - tests/scripts/test_hold_bench.sh, case undecided.
   * - 4
     - peak_pct took the highest voltage of P, which with one latch includes a kick above the rail as the pulse ends (106.2 % against 100.8 % before pb rises, tt_025), so a pulse that levels off near 85 % might print 90 %.
     - low
     - None. The kick appears where P is at the rail already. With eight latches at ff_m40, where P is lowest, P is still being pulled up while pb rises, and its highest voltage is real (1.89 V, 160 ps after the edge, with no kick). Reading the peak before pb rises would need an inner net of ab_pgen_1, which the planted short-chain fault removes. The peak is now the lesser of edges 2 and 3, and edge 3 is the lower.
     - The capture bench, row peak.
   * - 5
     - The transient's tolerances: with reltol 1e-4 and trtol 1, or a largest step of 2 ps, the delay lost moves by 1.3 ps at most (ab_dfxtp_sft_1 at ff_m40, 8.81 % to 7.52 %), and no verdict changes.
     - note
     - None.
     - None needed.
   * - 6
     - clock_slew.sp read the pulse from the CLK edge's 50 % point, so a pulse that rose before it (P rises only 30 ps after that point at ff_m40 with a 2.5 ns ramp) would have been read from the next cycle. A helper's test of the block found the same with a stand-in pulse that leads the edge.
     - note
     - Every pulse measure starts a quarter period ahead of its edge.
     - tests/scripts/test_capture_search.sh, case pulse_leads.
   * - 7
     - The hold bench named its senses the other way from the Liberty's hold tables.
     - note
     - Each sense is named by D's change after the edge, as in the Liberty.
     - benches/hold.sp.
   * - 8
     - The simulated hold was checked with a sweep of 10 ps steps at ff_m40, which agrees with the bench (ab_dfxtp_sft_1 150 ps against 144.3 ps, eight latches 210 ps against 202.3 ps, one latch 180 ps against 176.4 ps). Whether Q glitches just above those points, which a block would see, is not settled.
     - note
     - None yet.
     - Not covered.
   * - 9
     - Retention: D is opposite, the 1 us counts from D's move and every pulse has closed by then. No defect.
     - note
     - None.
     - None needed.
   * - 10
     - Every bench drives D from an ideal ramp. Behind a real driver, a 1 at the Liberty setup time was missed at some corners.
     - high
     - None here. The characteriser's ideal D source is the cause.
     - Not covered yet (``char:data_driver``).
