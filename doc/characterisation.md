# Characterisation

`ablat char` writes the Liberty and Verilog views of the library from the netlists that `signoff extract` writes, with the kit's combined models. It is driven by tech/char.toml, which names each cell's kind and pins, the grids of input transition and load, the constraint searches, and where the netlists and LEF are found. The corners come from the specification, signoff/ablat.limits.toml, and each clock pin's max_transition from the clock-slew bench below.

```
make clock-slew  # max_transition of every CLK and GATE pin, into build/clock_slew
make char        # every cell at every corner into build/char/lib and build/char/verilog
make lib         # copies them to lib/ and verilog/, which signoff's rebuilt check compares
make corners     # make lib at all five corners
make char-reference   # the platform flop, characterised and compared with the platform's Liberty
make char-bench  # seconds of one core
```

## How a corner is run

The work of each cell at each corner is split into two jobs: the delay, energy and leakage tables, and the searches, which are the setup and hold sweeps and then the pulse width bisections. Each job runs in an ngspice process of its own in pipe mode with one thread, which sources one deck and so parses the corner's models once. `ablat char --jobs N` runs N such processes at a time (`make char` takes the machine's cores), the searches first because they take longest. A job holds one cell only, so the figures do not depend on how many run at once, and every machine writes the same bytes. The plan had one session hold all five corners, but each later deck that a process sources takes longer, even after `remcirc` (5.6 s, 15.5 s and 27.6 s for three corners in one process), so no process loads a second corner.

ngspice is started with `-n`, so it reads no start-up file and runs outside the kit's compatibility mode, which libs.tech/ngspice/spinit sets (`set ngbehavior=hsa` and `set ng_nomodcheck`) and in which signoff's decks run. The two give different devices at the fast corners. At ff_m40 the Q-rise tables of ab_dlxtp_p_1 and ab_dfxtp_sft_1 are up to 5.6 % slow in delay and 6.1 % in transition against ngspice in the kit's mode, past the 5 % that signoff allows (`signoff sim signoff/ablat.toml rise_grid` of 2026-12-21, in the section Every point of the Q-rise tables). Characterising in the kit's mode is held back, because it moves the setup of ab_dfxtp_sft_1 at ss_125 and 0.05855 ns by one step of the fine sweep, from -134.0 to -139.5 ps, which takes the margin of that flop at sf, 1.60 V, 125 C from 7.5 % to 4.2 % (`make char` and `make -o extract skew` of 2026-12-21 in the kit's mode, not committed; the pending rows ablat:spec:rise_grid and sft:sf_125_1v60:margin).

A table job writes one deck that holds the cell once for each load of the grid, each copy with its own supply source and input sources. The circuit is selected by the title that `setcirc` lists beside its number. For each input transition of the grid, the input sources are set with `alter` and one transient runs every copy through the cell's sequence at once. The waveforms come back as a binary raw file and are measured in Rust.

Leakage is measured first, because every energy is taken net of it. A cell that stores nothing (ab_pgen_1) has one operating point in each input state, which ngspice solves with `op`. A flop or latch is taken through its sequence once more with every step held for 1 ms, and the leakage of each state is read over the last tenth of its hold, which must agree with the tenth before it within 1 % and 1 pW.

The sequence depends on the kind of cell. A step changes one input, waits one slot (the full input ramp plus 3 ns at tt_025, 6 ns elsewhere) and says what the output must do.

| Kind | Cells | Sequence |
|---|---|---|
| flop | ab_dfxtp_tspc_1, ab_dfxtp_sft_1 | 16 steps: captures of 0, 1 and 0 on the CLK rise, D moved both ways while CLK is low and while it is high, and a CLK rise and fall that move nothing with D and Q high and again with both low; all eight states of CLK, D and Q |
| latch | ab_dlxtp_p_1 | 14 steps: D to Q through the open latch in both directions, GATE to Q in both directions, D moved both ways while GATE is low, and a GATE rise and fall that move nothing with D and Q high and again with both low |
| pulse | ab_pgen_1 | 4 steps: two CLK rises, each of which must give one pulse on P that peaks at 90 % of VDD or more, and two falls |

The output must move through exactly one edge of the expected direction in an arc step, cross 50 % neither way in any other step, and end every step within 10 % of its rail. Anything else is an error that names the cell, corner, transition, load and step, and no table is written.

## Figures

| Figure | Method |
|---|---|
| Delay | input 50 % to output 50 %, both read from the waveforms |
| Output transition | output 20 % to 80 % around the 50 % point |
| Input ramp | straight, with its 20 % to 80 % time equal to the index value |
| Internal energy of an arc | charge from VPWR over the step times VDD, less the leakage of the state before the input's 50 % point and of the state after it, and less the charge that the load took from the supply (its capacitance times VDD times the rise of the output over the step) |
| Internal energy of an input pin | the same, with no load, in the steps that move no output, one `internal_power` group for each state of the other inputs (for CLK of a flop, `when` D and `when` !D) |
| Pin capacitance | charge through the input source over the step divided by VDD, at the middle transition of the grid, the greatest over those states; `capacitance` is the greater of rise and fall |
| Leakage | power of every source (VPWR and the inputs held high) in each state; the output is part of the state only while the cell stores it, so the states of the latch cover every input combination; `cell_leakage_power` is the mean of the states |
| CLK to P of ab_pgen_1 | the pulse's rise and fall from the one CLK rise, each at 50 %, as two arcs (below) |

P of ab_pgen_1 is a `pulse_clock : "rise_triggered_high_pulse"` pin with no function. Both of its edges follow the CLK rise, so it has two arcs from CLK: a positive_unate one that holds only cell_rise and rise_transition, and a negative_unate one that holds only cell_fall and fall_transition. The energy of the CLK rise is split at the middle of the pulse, the load's charge going with the rise, and both halves are written in one internal_power group related to CLK, as rise_power and fall_power, because OpenSTA 3.1.0 averages the groups of one related pin and gave half the pulse's energy with two (the reviewer's scratch run at commit c8b8031, not kept). CLK's own rise_power is zero so that the pulse is not counted twice. Its Verilog model rises and falls after the two delays at the Verilog point, and its specify path is edge-sensitive, `(posedge CLK => (P +: 1'b1))`, because a plain path would time the fall from the CLK fall. The initial level of P then reaches the port through the path's fall delay.

### Setup, hold and pulse width

A constraint search runs its trials on successive clock cycles of one transient, on one copy of the cell, with 12.1 fF on its output. A trial is a reset cycle and a test cycle. At the reset edge the data pin is at the level opposite the one that the test edge should capture, so the output always leaves the test edge from the other level.

| Search | Data pin in the test cycle | Taken from |
|---|---|---|
| setup (rise_constraint: D rising) | moves to the new level at the offset before the capturing edge, and back half a period after it | D at 50 % to the capturing edge at 50 % |
| hold (rise_constraint: D rising) | takes the level to capture three quarters of a period before the edge, and moves away at the offset after it | the capturing edge at 50 % to D at 50 % |
| least high or low width | takes its new level three quarters of a period before the edge; the clock's high or low level lasts the width under test | clock at 50 % to clock at 50 % |

The capturing edge is the CLK rise of a flop and of ab_pgen_1, and the GATE fall of the latch, whose tables are setup_falling and hold_falling. A trial passes when the output is at the other level at the start of the test cycle, crosses 50 % exactly once to the captured level, ends within 10 % of that rail, and does so within 110 % of the delay of the relaxed trial. The trial is read from half a period before the edge to half a period after it, less half the longer ramp, so that it ends before the next ramps of the clock and the data pin begin. The delay is taken from the capturing edge, and for the latch from the D edge in a setup search and from the GATE rise in a width search. For ab_pgen_1 a trial passes when P peaks at 90 % of VDD or more with one rise and one fall, the rise within 110 % of the relaxed delay and the fall within 10 % of it either way. The first trial of every transient is relaxed: the data pin moves a quarter period from the edge, or the clock level lasts half a period. A relaxed trial that fails is an error.

A setup or hold takes two transients. The coarse one tries 16 offsets evenly from -0.6 ns to 0.6 ns, widened on each side by half the full clock and data ramps, because a slow edge moves setup and hold by about that much. The result is the least offset at which the trial and every greater offset pass. The fine transient tries 16 offsets that split the coarse step below it into 17, and the result is again the least offset with every greater one passing. A coarse sweep that passes at every offset or at none is an error, never a table value. Within a transient the offsets are tried from the greatest down: a violation can leave an inner node of ab_dfxtp_sft_1 between the rails, and the reset edge after it then fails to clear it, so a failure may spoil the next trial, which is then a smaller offset that fails anyway. The period is 2.8 ns, or four and a half times the longer ramp, or 4.4 times the widened window, whichever is longest.

Setup and hold tables are 3 by 3 (D transition by clock transition) at the first point of the cell's index, the Verilog point (0.05855 ns) and its last. Long positive holds are written as measured. The least widths are scalar, min_pulse_width_high and min_pulse_width_low, as the platform's flop has them, taken at a 0.01 ns clock transition by bisection from half the period down to 20 ps in 12 steps, the greater over the two captured levels. The narrowest width must fail, or the bisection is an error. The latch's GATE has a high width only.

The searches keep ngspice's default truncation tolerance and a fixed 20 ps time step. In scratch runs on ab_dfxtp_sft_1 at ss_m40, whose results are not kept, the relaxed clock-to-Q moved by under 1 % against the tables' settings (chgtol of 0.1 fC and trtol of 1, 5 ps step), at a sixth of the time, and a 5 ps step gave the same setup and hold in the first row of the tables as the 20 ps step. Putting both output levels of one grid point in one transient as two copies took longer than two transients.

Each transient limits its time step to a quarter of its full input ramp, but to no less than 5 ps and no more than 50 ps. An unloaded output moves in about 15 ps while holding only a few femtocoulombs, below ngspice's default chgtol of 10 fC, so the step control ran over its edge. In scratch runs on the platform flop, whose results are not kept, that made its unloaded 20 % to 80 % time up to four times the platform's, and a fixed step of 5 ps mended it at three times the run time. The decks set chgtol to 0.1 fC (and trtol to 1) instead. Against the fixed 5 ps step this moved every delay of the platform flop by at most 0.15 ps, every transition by at most 1.2 ps and every energy by at most 2.1 %, in half the time. The leakage holds use steps of up to 20 us with Gear integration, because trapezoidal steps of 20 ns already rang by a few hundred picoamps. Shorter holds were not enough. With 1 us, ab_dfxtp_tspc_1 gave 0.79 nW with CLK, D and Q low, where signoff's operating point gives 0.56 nW, because n3 still charges through the nFET from qn. With 10 us, the supply current of ab_pgen_1 with CLK low still rose by 7 % in the last microsecond, because pb rests below VDD through an nFET while the pFET that restores it is off, and drifts for milliseconds. That is why a cell that stores nothing takes its operating point instead.

The input transitions of a cell are points of the platform's own index (0.01 ns to 1.5 ns, 13 points), so that the platform flop can be compared without interpolation. Each cell's index ends at its clock pin's max_transition from tech/max_transition.toml, and the grid names how many points to take, spread evenly by position and always holding the Verilog point. Every input of the cell shares that index, so D's max_transition is the clock's. The pulse generator has its own loads, which end at P's max_capacitance of 0.0209 pF, the greatest load at which its pulse peaks at 90 % of VDD at GATE at every corner (the clock-slew bench below). The library's default_max_transition is the widest index of any table.

| Cell | max_transition | Transitions at tt_025 (ns) | Elsewhere (ns) | Loads (pF) |
|---|---|---|---|---|
| ab_dfxtp_tspc_1 | 1.5 | 0.01, 0.02602, 0.05855, 0.13172, 0.29634, 0.6667, 1.5 | 0.01, 0.05855, 0.13172, 0.44449, 1.5 | 0 to 0.15525, 7 points at tt_025, 5 elsewhere |
| ab_dfxtp_sft_1 | 0.44449 | 0.01, 0.02602, 0.05855, 0.08782, 0.13172, 0.29634, 0.44449 | 0.01, 0.02602, 0.05855, 0.19757, 0.44449 | as above |
| ab_pgen_1 | 1.5 | as ab_dfxtp_tspc_1 | as ab_dfxtp_tspc_1 | 0 to 0.0209, 7 points at tt_025, 5 elsewhere |
| ab_dlxtp_p_1 | 0.13172 | 0.01 to 0.13172, all 7 points | 0.01, 0.02602, 0.05855, 0.08782, 0.13172 | 0 to 0.15525 |

The Verilog views come from the typical Liberty at 0.05855 ns and 0.0209 pF, and each file says so in its second line: delays as specify paths, setup and hold as `$setuphold` at that transition of both pins, and the least widths as `$width`.

## Clock-slew bench

A slow CLK edge narrows the pulse of ab_pgen_1 at the fast corners and lets a TSPC output glitch, so every CLK and GATE pin takes its max_transition from the clock-slew bench, `make clock-slew` (scripts/clock_slew.py). It runs benches/clock_slew_sweep.sp once at each of the five corners on the extracted netlists, two runs at a time. One instance of each flop and of ab_pgen_1 driving ab_dlxtp_p_1 is taken through every CLK transition of the platform's index, 0.01 ns to 1.5 ns, in turn, four cycles each with D relaxed. CLK is a straight ramp whose 20 % to 80 % time is the transition, as in the characteriser. The P net carries one latch's GATE and a capacitor, so that its load is P's max_capacitance of 0.0209 pF with the latch's GATE capacitance of 1.68994 fF from the typical Liberty. The bench refuses to run when the Liberty gives other figures than the deck.

| Cell | A transition passes at a corner when |
|---|---|
| ab_dfxtp_tspc_1, ab_dfxtp_sft_1 | Q is within 10 % of its rail after the capture of a 1 and of a 0, and moves by at most 10 % of VDD for a whole cycle while D and Q are both 1, and again while both are 0 |
| ab_pgen_1 | P at GATE peaks at 90 % of VDD or more after both capturing edges, and the latch captures a 1 and a 0 |

Q is unloaded, which gives the largest glitch. A pin's max_transition is the greatest index point at which it and every smaller point pass at all five corners. GATE of ab_dlxtp_p_1 takes the index point at or above the slowest P edge (20 % to 80 %, rising or falling) that the pair gave at any corner with CLK up to ab_pgen_1's max_transition. benches/clock_slew_latch.sp then runs the latch alone at each corner with a GATE pulse as slow as that corner's slowest P edge and as narrow as the pair's least width there, and the latch must capture a 1 and a 0. The real P is no trapezoid, and its slowest edge and least width can come from different CLK transitions, so at some corners no straight-ramp pulse has both. The latch alone is then not run there, which the report and the written file say, and the pair, whose latch captured with the real P, stands for it. A pin with no passing point is an error and gets no value, and a latch that fails its check is a miss. Both make `make clock-slew` exit with 1. The results go to build/clock_slew/max_transition.toml, which tech/max_transition.toml copies, and build/clock_slew/report.md gives the figures of every cell, corner and transition.

The run of `make clock-slew` on 2026-12-20 at commit 0bca1a2 gave:

| Cell | Pin | max_transition | Bound by |
|---|---|---|---|
| ab_dfxtp_tspc_1 | CLK | 1.5 ns | the end of the index |
| ab_dfxtp_sft_1 | CLK | 0.44449 ns | 0.6667 ns at ff_125, where Q stays at 0.02 % of VDD after the capture of a 1 |
| ab_pgen_1 | CLK | 1.5 ns | the end of the index; its least peak is 93.16 % of VDD, at ff_125 and 0.44449 ns |
| ab_dlxtp_p_1 | GATE | 0.13172 ns | the P rise at ss_m40 with a 1.5 ns CLK, 107.1 ps from 20 % to 80 % |

The latch alone captured both values at tt_025, ss_125 and ss_m40, and was not run at ff_m40 and ff_125, where the slowest P edges (74.3 and 77.0 ps) need ramps longer than the least widths (111.5 and 112.4 ps), a row on the pending list (char:gate_alone). ab_dfxtp_sft_1 captures nothing but 0 from 0.6667 ns on at ff_125 and passes everywhere else. The glitches of ab_dfxtp_tspc_1 are greatest at the sharpest edges, at most 5.15 % of VDD (Q low, ff_125, 0.01 ns).

P's max_capacitance was 0.02508 pF, the last load of the pulse grid, until the bench's first run at commit 2a36887: at that load the pulse peaked at 89.95 % of VDD at ff_m40 with a 0.01 ns CLK and at 87.86 % to 89.84 % at ff_125 from 0.05855 ns on, and ab_pgen_1 had no passing point. Scratch runs of that schedule, whose results are not kept, gave 89.96 % at ff_m40 with a 5 ps step instead of 50 ps and 89.97 % with phases of 4 ns instead of 1.5 ns, so the miss is not the time step or the schedule. The grid now ends at 0.0209 pF, and a group of latches on one P must stay below it.

The bench's measures were read again by hand at one point. Its ff_125 deck of that run, run again with v(gate) written out (a scratch run, not kept), gave P's third pulse at a 0.44449 ns CLK a greatest sample of 1.81662 V (93.16 % of VDD), a width of 112.66 ps between its 50 % points and a 20 % to 80 % rise of 58.05 ps, interpolated between samples, where the bench's measures give 1.816618 V, 112.662 ps and 58.047 ps.

The sweep took 72 s of wall time and 121 s of one core at commit 0bca1a2, with three latch runs. Setting up the kit's models grows faster than the number of devices in a run, so 13 copies of every cell in one transient spent 40 s before the transient began, and the deck runs the transitions one after the other on one copy instead.

## Checks of the measures

tests/scripts/test_char.sh runs `ablat char` on a buffer made of two ideal switches and fixed capacitors, whose figures can be worked out by hand. Y charges through 1 kohm and discharges through 2 kohm into 10 fF inside the cell and 20.9 fF of load, so the delay is ln 2 times RC and the transition ln 4 times RC. The supply delivers (10 fF + 20.9 fF) V^2 as Y rises, of which 10 fF V^2 is internal, and nothing as Y falls. A swapped edge or a factor of two would fail each line.

| Figure at 0.0585 ns, 0.0209 pF | By hand | ablat char |
|---|---|---|
| cell_rise | 21.42 ps | 21.50 ps |
| cell_fall | 42.84 ps | 43.37 ps |
| rise_transition | 42.84 ps | 42.58 ps |
| fall_transition | 85.67 ps | 85.60 ps |
| rise_power | 0.03240 pJ | 0.03241 pJ |
| fall_power | 0 | below 1e-9 pJ |

The figures are from the run of tests/scripts/test_char.sh of 2026-12-20 at commit ec331c1. The same test fails a buffer whose output never rises, one whose output rises only after its step has ended, a missing netlist, a netlist with no .subckt line, an unknown corner, an unknown cell, a missing set-up file and an output folder whose path has a space. The unit tests of crates/ablat/src/char cover a waveform that never crosses 50 %, one that crosses three times, an edge of the wrong direction, windows that end just before and just after the 50 % and 80 % points, the integral over a window outside the waveform, and a raw file that is truncated, garbled, complex, non-finite or runs backwards.

tests/cases/char/ab_test_latch.spice is a latch of the same kind: while GATE is above 0.9 V a switch of 1 kohm joins D to a store of 50 fF, and two more switches drive Q to its rails as the store crosses 0.9 V. D arriving with the 0.0585 ns ramp of the test's grid reaches the store's 50 % point 41.83 ps after its own, by the RC response to a ramp, so setup is 41.83 ps and hold -41.83 ps, both for D rising and falling. A GATE pulse must last 50 fF times 1 kohm times ln 2, 34.66 ps, for the store to cross from one rail to 50 %. The searches keep the least passing offset, so a setup or hold may lie up to one fine step (5.5 ps) above the hand value, and 0.5 ps either way is allowed besides.

| Figure of ab_test_latch | By hand | ablat char |
|---|---|---|
| setup_falling, D rising and falling | 41.83 ps | 46.50 ps |
| hold_falling, D rising and falling | -41.83 ps | -41.03 ps |
| min_pulse_width_high of GATE | 34.66 ps | 34.82 ps |

The figures are from tests/scripts/test_char.sh on 2026-12-20 at commit 1842c22. The same test narrows the sweep to offsets that all pass and the bisection to a narrowest width that passes, and each must stop with its error. The unit tests of crates/ablat/src/char/constraint.rs hold the boundary of a sweep with passes above and below a failure in both orders, sweeps that pass or fail everywhere, the fine sweep's result when all, none or some of its offsets pass, delays at, just inside and just past 110 % of the relaxed one, a pulse's fall 10 % either side, the greater of two unequal widths in both orders, overlapping edges and the trial shapes of each search.

signoff's arcs check simulates our tables again at its own grid points, and works each cell at one point of each setup and hold table and disturbs it 30 % short. In its run of 2026-12-20 at commit 0bca1a2 (`signoff run signoff/ablat.toml --only logic,liberty,arcs`), 298 of its 299 items passed at the five corners, among them every setup and hold item of ab_dfxtp_tspc_1, ab_dlxtp_p_1 and ab_dfxtp_sft_1. The one that failed is D to Q rising of ab_dlxtp_p_1 at ff_m40, 58.55 ps and 155.2 fF, where our table gives 971.7 ps and signoff's ngspice 922.8 ps (+5.3 %, against 5 % allowed), because the tables are characterised outside the kit's compatibility mode (row ablat:arcs:ab_dlxtp_p_1/ff_m40/delay/D-Q/rise, and How a corner is run). `signoff run signoff/ablat.toml --only arcs` of 2026-12-21 on the same Liberty gave the same item and figures. signoff notes that it does not simulate min_pulse_width, nor ab_pgen_1, for which a bench stands in. It leaves out the leakage of ab_dfxtp_sft_1 in the states that its operating point loses.

## The pulse generator's arcs

signoff's arcs check does not simulate the CLK to P fall arc of ab_pgen_1, so `make pulse-arcs` checks both CLK to P arcs itself at every corner in lib/. scripts/pulse_arc_check.py reads cell_rise and rise_transition of the positive_unate arc and cell_fall and fall_transition of the negative_unate arc, simulates the extracted cell once a corner, and fails unless each value is within 5 % of ngspice or within 2 ps, whichever is larger. That is the bound signoff allows its own arcs, and the error is taken as (Liberty - ngspice) / ngspice. A missing table, arc or sense, a P pin without `pulse_clock : "rise_triggered_high_pulse"` or with a function, a Liberty that cannot be read, a corner whose voltage or temperature differs from the specification, and an ngspice run that fails or gives no clean pulse are failures as well.

Every table is read at one grid point, a CLK transition of 0.05855 ns and 0.0121 pF on P. Both are inner points of the pulse grids at every corner, because the characteriser keeps the transition of the Verilog specify delays in every slew index and 12.1 fF is a point of both pulse load grids. 12.1 fF is also close to the load that the generator was sized for, four GATE pins of 1.7 fF and 5 fF of wire.

The testbench drives CLK with a straight ramp whose rail-to-rail time is the index value over the library's 20 % to 80 % span (0.05855 ns / 0.6), and P drives one capacitor. VDD and temperature come from the Liberty's operating conditions and the process section of the kit's combined models from the specification. CLK rises, falls and rises again, 3 ns apart, and the second rise is measured, because from the operating point with CLK low pb rests below VPWR (ab_pgen_1's topology note, Operation). The first rise of the same testbench gives a cell_rise 6.9 ps shorter at tt_025 (96.72 ps against 103.66 ps) and 6.6 ps shorter at ss_125, read from the waveforms of `make pulse-arcs` at commit 4efb58c in a scratch measurement, so a characteriser that times the first rise from its operating point fails this check at tt_025. The time step is at most 1 ps. Each corner runs in its own ngspice process in build/pulse_arcs/CORNER, two at a time. Like `ablat char`, the check starts ngspice without the kit's start-up file. With it, as signoff runs, the same check moved no ngspice figure by more than 0.2 ps (cell_rise at ff_m40, 76.89 against 77.09 ps, in a scratch run of 2026-12-21 that is not kept).

tests/scripts/test_pulse_arc_check.sh feeds the check ngspice figures from a file and hand-written Liberty files (tests/cases/pulse_arcs). It passes cell_fall 4.9 % above and below ngspice and fails it 5.1 % above and below, passes fall_transition 1.9 ps above and below a 20 ps figure and fails it at 2.1 ps, and fails a Liberty without the cell_fall table, one without the negative_unate arc, one whose single arc holds all four tables, a garbled or missing Liberty, a missing ngspice and one that fails. It also simulates a stand-in of ideal switches, resistors and capacitors whose pulse can be worked out by hand. Its switches close at 80 % of CLK, 0.3 of the ramp after the 50 % point, so a wrong ramp moves both delays.

| Stand-in figure at tt_025 | By hand | ngspice, as measured by the check |
|---|---|---|
| cell_rise | 44.59 ps | 44.53 ps |
| rise_transition | 30.64 ps | 30.63 ps |
| cell_fall | 267.85 ps | 267.43 ps |
| fall_transition | 61.27 ps | 61.27 ps |

The stand-in figures are from the run of tests/scripts/test_pulse_arc_check.sh of 2026-12-20 at commit 4efb58c.

`make pulse-arcs` on 2026-12-20 at commit de6292d passed at all five corners. Every value of the committed Liberty lies within 0.51 ps and 0.8 % of ngspice, so the characteriser and this independent testbench agree far inside the bound.

| Corner | cell_rise, Liberty / ngspice | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|
| tt_025 | 103.66 / 103.66 ps | 42.27 / 42.13 ps | 276.29 / 276.15 ps | 35.25 / 34.98 ps |
| ss_125 | 151.01 / 151.43 ps | 56.68 / 56.34 ps | 419.05 / 418.81 ps | 54.61 / 54.36 ps |
| ss_m40 | 155.50 / 155.54 ps | 65.55 / 65.04 ps | 454.87 / 454.70 ps | 44.63 / 44.36 ps |
| ff_m40 | 77.09 / 77.09 ps | 36.24 / 36.21 ps | 197.30 / 197.17 ps | 26.13 / 26.01 ps |
| ff_125 | 79.35 / 79.83 ps | 35.31 / 35.04 ps | 201.99 / 201.73 ps | 32.34 / 32.11 ps |

We read the tt_025 fall of that run by hand from build/pulse_arcs/tt_025/waves.txt. CLK passes 0.9 V between 7194.875 ps (0.89462 V) and 7195.875 ps (0.91307 V), at 7195.166 ps by linear interpolation. P falls through 0.9 V between 7470.458 ps (0.92796 V) and 7471.458 ps (0.89549 V), at 7471.319 ps. That gives a cell_fall of 276.15 ps, the figure the check printed. The same deck with a step of at most 0.25 ps, measured by ngspice's own `meas` in a scratch run that is not kept, gave 103.63 ps, 42.12 ps, 276.13 ps and 34.97 ps, so the 1 ps step moves no figure by more than 0.03 ps.

## Every point of the Q-rise tables

signoff's arcs check simulates one grid point of each table, so an error that grows with the load can lie between its points. scripts/rise_grid.py simulates every point of the cell_rise and rise_transition tables of each arc of Q of ab_dlxtp_p_1 and ab_dfxtp_sft_1, and holds each value to 5 % of ngspice or 2 ps, whichever is larger. signoff runs it at ff_m40 and ff_125 as the bench rise_grid of signoff/ablat.toml, on the netlists it extracts and with its own header of models and temperature. For each table the check prints allowance_used_pct, the greatest error over the grid as a share of its allowance, and the row rise_grid holds it to at most 100 %. The error is taken as (Liberty - ngspice) / ngspice.

Each arc has one deck, which holds a copy of the cell for every load of the grid and runs one transient for every input transition, changed by `alterparam`. The inputs are straight ramps whose 20 % to 80 % time is the index value, one change a slot, and a slot is the slowest ramp of the grid plus 3 ns. The time step is at most 2.5 ps.

| Arc | Changes, the last one measured |
|---|---|
| CLK to Q of a flop | CLK rises with D low, CLK falls, D rises, CLK rises |
| GATE to Q of a latch | GATE falls with D low, D rises, GATE rises |
| D to Q of a latch | D rises while GATE is high |

Q must be within 10 % of ground when the measured ramp begins, cross 50 % exactly once after it, rising, and end within 10 % of VDD. ngspice reads the commands of the kit's start-up file, libs.tech/ngspice/spinit, as its .spiceinit, so the decks run in the kit's compatibility mode (`set ngbehavior=hsa`) and skip the model check (`set ng_nomodcheck`), as signoff's own decks do. The check exits with 0 when every point holds, 1 when one does not, and 2 when it cannot run, which fails the bench.

On the Liberty of commit d95e46b, `signoff sim signoff/ablat.toml rise_grid` of 2026-12-21 gave:

| Corner | Points past the limit | Greatest share of the allowance | Where |
|---|---|---|---|
| ff_m40 | 78 of 150 | 120.9 % | rise_transition of GATE to Q of ab_dlxtp_p_1 at 0.13172 ns and 0.01742 pF |
| ff_125 | 0 of 150 | 55.0 % | rise_transition of D to Q of ab_dlxtp_p_1 at 0.13172 ns and 0.01742 pF |

At ff_m40 GATE to Q rising of ab_dlxtp_p_1 at 0.05855 ns and 0.15525 pF is 981.0 ps in the table and 930.2 ps in ngspice (+5.47 %), and from 17.42 fF on every rise_transition of both cells is 5.0 % to 6.1 % above ngspice and every cell_rise 1.9 % to 5.6 %, growing with the load.

At the grid point that signoff's arcs check takes for each of these tables, its ngspice and ours agree within 2 ps and 0.2 %, on the same Liberty and netlists (`signoff run signoff/ablat.toml --only arcs` and `signoff sim signoff/ablat.toml rise_grid`, both on 2026-12-21 on the Liberty of commit d95e46b):

| Corner | Arc and table | Point (ns, pF) | signoff's ngspice | rise_grid's ngspice |
|---|---|---|---|---|
| ff_m40 | D to Q cell_rise of ab_dlxtp_p_1 | 0.05855, 0.15525 | 922.8 ps | 920.95 ps |
| ff_m40 | D to Q rise_transition of ab_dlxtp_p_1 | 0.05855, 0.15525 | 1156 to 1157 ps | 1154.67 ps |
| ff_m40 | GATE to Q cell_rise of ab_dlxtp_p_1 | 0.01, 0.04333 | 349.2 ps | 349.16 ps |
| ff_m40 | CLK to Q cell_rise of ab_dfxtp_sft_1 | 0.01, 0.01742 | 291 ps | 290.90 ps |
| ff_125 | GATE to Q rise_transition of ab_dlxtp_p_1 | 0.02602, 0.08985 | 592.1 ps | 590.92 ps |
| ff_125 | CLK to Q cell_rise of ab_dfxtp_sft_1 | 0.05855, 0.15525 | 897.3 ps | 896.94 ps |

tests/scripts/test_rise_grid.sh feeds the check ngspice figures from files and hand-written Liberty files (tests/cases/rise_grid). It passes a cell_rise 4.9 % above and below ngspice and fails it 5.1 % above and below, passes a rise_transition 1.9 ps above and below a 20 ps figure and fails it 2.1 ps above and below, finds the worst point of a table whether it comes first or last, and fails a missing or garbled Liberty, one without a rise_transition table, one whose two tables have different grids, a cell with no latch group, an arc from a pin that the latch does not have, a voltage other than the specification's, two Liberty files of one corner, none of the corner, an unknown cell, a missing, garbled, zero or incomplete set of figures, a missing netlist, subcircuit or header, a Q that never rises, a missing or failing ngspice, and a kit without the start-up file, with one that holds no command or with one that holds a command ngspice refuses. It also simulates stand-ins of a latch and a flop in which a behavioural source drives Q through 1 kohm into 10 fF and the load, so that Q is the RC response to the input's ramp. Below the ramp's end T, Q is VDD/T (t - RC (1 - exp(-t/RC))), and after it VDD (1 - RC/T exp(-(t - T)/RC) (1 - exp(-T/RC))).

| Stand-in figure at tt_025 | By hand | ngspice, as measured by the check |
|---|---|---|
| cell_rise, 0.01 ns, 0 pF | 8.06 ps | 8.07 to 8.08 ps |
| cell_rise, 0.0585 ns, 0.0209 pF | 28.35 ps | 28.35 ps |
| rise_transition, 0.01 ns, 0.0209 pF | 42.88 ps | 42.91 ps |
| rise_transition, 0.0585 ns, 0 pF | 59.05 ps | 59.05 ps |

Every one of the 24 figures of the three arcs lies within 0.03 ps of the hand calculation, and the test holds them to 0.2 ps. With 2 kohm in place of 1 kohm the check fails 21 of the 24 points. The figures are from `bash tests/scripts/test_rise_grid.sh` on 2026-12-21 at commit fc5d04a.

## Static timing of the pulsed pair

P of ab_pgen_1 is written as a `pulse_clock : "rise_triggered_high_pulse"` pin with no function and two arcs from CLK, a positive_unate one that holds only cell_rise and rise_transition and a negative_unate one that holds only cell_fall and fall_transition. OpenSTA 3.1.0 then gives GATE of every latch on P an opening edge at the CLK rise plus the CLK to P rise delay and a closing edge at the same CLK rise plus the CLK to P fall delay. A path from one latch to the next is checked for setup at the next rising edge of CLK plus the rise delay, and the capturing latch may borrow up to the pulse width less its setup time. OpenSTA prints that limit as a nominal pulse width of zero, because both edges come from one CLK edge, plus the clock latency difference of the GATE fall over the GATE rise, less the library setup time. Clock uncertainty and reconvergence pessimism would be taken off as well, and the fixture has neither. The hold check of the same path is made against the pulse's falling edge, the CLK rise plus the fall delay. Two latches in series on one P net are therefore a race, and the launching latch's GATE to Q delay must exceed the pulse width plus the hold time, or D of the second latch needs delay.

tests/scripts/test_sta_pulse.sh runs `sta` on tests/cases/sta_pulse, a netlist of one ab_pgen_1 whose P opens two ab_dlxtp_p_1, the first one's Q driving the second one's D. The SDC sets a 2.0 ns clock, a CLK transition of 0.05855 ns and a set_load of 8.71574 fF on P, which with the two GATE rise capacitances of the tt_025 Liberty puts P's load at the index point of 0.0121 pF (1.69213 fF each when the set_load was chosen; 1.68994 fF at commit 0bca1a2 leave it 0.004 fF below). Both are points of ab_pgen_1's index, so the hand calculation takes the P tables' entries as they stand. OpenSTA takes the GATE fall capacitance for the falling edge, which leaves P 0.021 fF below the index point, and the test accepts a load within 0.05 fF of a point. Every figure must agree with the hand calculation within 0.5 ps, much less than a swapped edge or a factor of 2 would move it.

The toy library of the fixture has one-point tables, with P rising 0.12 ns and falling 0.30 ns after CLK and a latch setup of 0.03 ns and hold of 0.01 ns against the GATE fall.

| Figure | Hand calculation | Toy, by hand | Toy, OpenSTA |
|---|---|---|---|
| capture edge | period plus CLK to P rise | 2.0 + 0.12 = 2.120 ns | 2.120000 ns |
| borrow limit | CLK to P fall less rise, less setup | 0.30 - 0.12 - 0.03 = 0.150 ns | 0.150000 ns |
| hold edge | CLK to P fall | 0.300 ns | 0.300000 ns |

OpenSTA gives a setup slack of 1.96 ns and a hold slack of -0.15 ns on this path, the race above with a toy GATE to Q of 0.04 ns. The same test holds the two wrong forms of P to their failures. With both delays in one positive_unate arc OpenSTA finds no setup path and takes the hold edge from the CLK fall (1.300 ns against 0.300 ns). Without pulse_clock it finds no setup path, while the hold edge stays right. A Liberty with unbalanced braces, one that OpenSTA refuses, one that it reads with a warning, a missing `sta` and an expected figure 0.6 ps away from OpenSTA's fail too. The figures are from `bash tests/scripts/test_sta_pulse.sh` on 2026-12-20 at commit f8f70b1.

On the project's own tt_025 Liberty of commit 0bca1a2, the same test gave:

| Figure | Hand calculation from the tables | OpenSTA |
|---|---|---|
| capture edge | 2.0 + cell_rise 0.103657 = 2.103657 ns | 2.103649 ns |
| borrow limit | cell_fall 0.276293 - cell_rise 0.103657 - setup 0.199536 = -0.026900 ns | -0.026924 ns |
| hold edge | cell_fall 0.276293 ns | 0.276260 ns |

The figures are from `bash tests/scripts/test_sta_pulse.sh` on 2026-12-20 at commit c8b8031. The latch's setup against the GATE fall (0.1995 ns at a D transition of 0.049 ns and a GATE fall of 0.035 ns) is longer than the pulse (0.1726 ns), so OpenSTA allows the latch no borrowing at all: D must arrive before GATE opens. Against CLK that is still a negative setup of the pair, D being due 0.077 ns after the CLK rise. The path's setup slack is 1.716 ns and its hold slack 0.104 ns. The SDC's set_load holds only while GATE keeps a rise capacitance of about 1.69 fF, and a Liberty made again with another one must come with a new set_load of 0.0121 pF less twice that capacitance. The test fails when P's load lies more than 0.05 fF from an index point.

## The platform flop

`make char-reference` extracts sky130_fd_sc_hs__dfxtp_1 from the platform's GDS with the options that signoff extract uses, characterises it at tt_025 and compares its tables point by point with the platform's own sky130_fd_sc_hs__tt_025C_1v80.lib (scripts/libcompare.py). Its run of 2026-12-20 at commit ec331c1 gave:

| Table | Points | Median of the absolute error | Worst error | Worst at (ns, pF) |
|---|---|---|---|---|
| cell_rise | 49 | 4.42 % | -16.45 % | (1.5, 0) |
| cell_fall | 49 | 2.86 % | -11.87 % | (1.5, 0) |
| rise_transition | 49 | 9.04 % | +10.05 % | (0.29634, 0.0121) |
| fall_transition | 49 | 7.72 % | -8.86 % | (0.02602, 0.15525) |
| clock-to-Q delay | 98 | 3.55 % | -16.45 % | cell_rise (1.5, 0) |
| output transition | 98 | 8.74 % | +10.05 % | rise_transition (0.29634, 0.0121) |

Both medians miss the goal of 3 % (row char:reference on the pending list). The table below gives the error of each point in percent.

| CLK transition | Q rise transition, 0 / 12 fF / 155 fF | Q fall transition, 0 / 12 fF / 155 fF | cell_rise, 0 / 155 fF | cell_fall, 0 / 155 fF |
|---|---|---|---|---|
| 0.01 ns | +5.3 / +8.6 / +9.0 | +3.9 / -5.0 / -8.8 | -1.9 / +8.5 | +2.8 / -4.4 |
| 0.29634 ns | +4.3 / +10.1 / +8.9 | +3.6 / -3.9 / -8.8 | -3.8 / +7.5 | -0.3 / -4.9 |
| 1.5 ns | +4.6 / +9.8 / +9.0 | +3.5 / -4.5 / -8.8 | -16.4 / +3.9 | -11.9 / -9.1 |

The transitions hardly depend on the CLK transition. Into a load, ours are about 9 % slower as Q rises and up to 9 % faster as it falls, which points at the drive of Q's output stage. Unloaded, both are 3.4 % to 5.3 % slower, and in the reviewer's scratch runs with a fixed 5 ps step about 3 % of that was the time step. Up to a CLK transition of 0.3 ns the delays follow the same drive into heavy loads (cell_rise up to +8.6 %, cell_fall down to -4.9 %), and at the slowest CLK ours are up to 16 % shorter at light loads.

We have not found the cause. The measure meets the hand calculation above, so we read the error as a difference between the devices we simulate, the kit's combined models on the netlist that Magic extracts, and whatever lies behind the platform's tables. The model set alone moves these figures by as much as the error: with the kit's original ngspice models in place of the combined ones, the reviewer's scratch run, whose results are not kept, gave medians of 1.3 % for rise_transition and 14.2 % for fall_transition. That a CLK edge of another shape than our straight ramp explains the slow-CLK delays has not been tested.

## Run time

`make char-bench` gives the user and system time of `ablat char` and its ngspice processes. Its run of 2026-12-20 at commit 4a8bc11 on this machine, with other work sharing it, gave:

| Run | Seconds of one core | Per cell and corner |
|---|---|---|
| ab_dfxtp_sft_1 at tt_025, one job at a time | 130.7 | 130.7 |
| ab_dfxtp_sft_1 at ss_m40, one job at a time | 158.6 | 158.6 |
| the four central cells at five corners, four jobs at a time | 2421.5 | 121.1 |

The plan asks for the constraint grids to be sized from a benchmark of one pulsed flip-flop at ss_m40, with a target of 30 s of one core a flop and corner. The first runs of the searches on ab_dfxtp_sft_1 at ss_m40 set the method, all scratch runs whose results are not kept. With every search of a corner as a copy of the cell in one transient, the coarse transient alone ran for over 10 minutes, because each copy's edges force small steps on all the others. With one copy a transient and the default truncation tolerance, the sweeps took 186 s while the step was limited to a quarter of the sharpest ramp (5 ps), and 92 s with a fixed 20 ps step, while the table and bisection jobs took 43 s and 15 s. On a single coarse transient the tables' tolerances took 2.3 times as long as the default one. The period went from 4 ns to 2.6 ns (now 2.8 ns), because at 4 ns most of the 3,500 time points of a coarse transient fell in the quiet time between edges. The 3 by 3 grids are kept at every corner, and the target is missed by a factor of four to five (row char:benchmark on the pending list). In the run of all four cells at five corners with seven jobs at a time at commit 341be21 (6 min 13 s of wall time, 2,560 s of one core), the longest jobs were the sweeps of ab_dfxtp_tspc_1 at about 174 s a corner, whose CLK index reaches 1.5 ns, so that its slowest trials need a period of 13.6 ns, then those of ab_dfxtp_sft_1 at about 118 s; every table job took 12 s to 50 s and every bisection job 8 s to 17 s.

In CI on two cores (`taskset -c 0,1 bash .ci/run` in a fresh clone at commit 51e191c, 2026-12-21), `make clock-slew` took 126 s, `make char` 2,089 s and `make pulse-arcs` 45 s of wall time, and the whole run 4,354 s, over the budget of 60 minutes (row ci:two_cores on the pending list). `make test` took 611 s of it, `make compare` 486 s, `signoff run` 802 s and the installation 143 s. The same run at commit 4a8bc11 on 2026-12-20 took 2,839 s, with 1,355 s for `make char`, whose characteriser has not changed since. On 2026-12-21 `ablat char ab_dfxtp_sft_1 --corner tt_025 --jobs 1` with the characteriser of commit d95e46b took 285 s of one core, against the 130.7 s of the benchmark above.
