# ab_dfxtp_tspc_1

ab_dfxtp_tspc_1 is a rising-edge D flip-flop built on the true single-phase clock (TSPC) flip-flop of Yuan and Svensson ("High-speed CMOS circuit technique", IEEE JSSC, 1989). Its core has three stages on one clock. A static output inverter drives Q, and five weak keepers hold the nodes that the clock leaves floating, so that the cell keeps its state with the clock stopped at either level. The schematic is cells/ab_dfxtp_tspc_1.cdl.

The cell was sized against sky130_fd_sc_hs__dfxtp_1, the flop it replaces in the CRC-32 block, and after extraction it is no slower than that flop in clock-to-Q or least D-to-Q, on either edge, at tt_025 and ss_125. It is one site wider and loads its CLK pin three times as heavily.

## Operation

While CLK is low, the first stage is a clocked inverter that follows D, so dn is the inverse of D. The second stage precharges pre to VPWR through MP3, and the third stage is cut off from both its pull-down (MN5A and MN5B off) and its pull-up (MP4A and MP4B off, since pre is high), so qn keeps the last value.

When CLK rises, the clocked pMOS of the first stage turn off and MN3A and MN3B let the second stage evaluate. If dn is high (D was 0), pre discharges through MN2, MP4A and MP4B pull qn high and Q falls. If dn is low (D was 1), pre stays high, MN4A, MN4B, MN5A and MN5B pull qn low and Q rises. While CLK stays high, pre can only fall, so a later change of D cannot reach Q.

The first stage is two pMOS stacks in parallel. In each stack the clocked device (MP1A, MP1B) sits at VPWR and the data device (MP2A, MP2B) at dn, so the inner nodes p1a and p1b are precharged while CLK is low and a late fall of D only has to turn on the data devices.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge active |
| D | input | data |
| Q | output | stored data |
| VPWR, VGND | supply | power and ground |
| VPB, VNB | supply | nwell and substrate |

## Devices

Every device is a single-finger sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8. pMOS bulks are on VPB and nMOS bulks on VNB. Sizes are in um. The platform's own flop uses nfet_01v8_lvt, which this library does not.

| Device | Type | Drain | Gate | Source | W/L | Role |
|---|---|---|---|---|---|---|
| XMP1A, XMP1B | pfet_01v8 | p1a, p1b | CLK | VPWR | 1.05/0.15 | first stage, clocked pull-up |
| XMP2A, XMP2B | pfet_01v8 | dn | D | p1a, p1b | 1.05/0.15 | first stage, data pull-up |
| XMN1 | nfet_01v8 | dn | D | VGND | 0.70/0.15 | first stage, data pull-down |
| XMP3 | pfet_01v8 | pre | CLK | VPWR | 0.42/0.15 | precharge |
| XMN2 | nfet_01v8 | pre | dn | n2 | 0.70/0.15 | evaluate |
| XMN3A, XMN3B | nfet_01v8 | n2 | CLK | VGND | 0.70/0.15 | evaluate, clocked foot |
| XMP4A, XMP4B | pfet_01v8 | qn | pre | VPWR | 1.05/0.15 | third stage pull-up |
| XMN4A, XMN4B | nfet_01v8 | qn | pre | n3 | 0.70/0.15 | third stage pull-down |
| XMN5A, XMN5B | nfet_01v8 | n3 | CLK | VGND | 0.70/0.15 | third stage, clocked foot |
| XMP5 | pfet_01v8 | Q | qn | VPWR | 1.05/0.15 | output inverter |
| XMN6 | nfet_01v8 | Q | qn | VGND | 0.70/0.15 | output inverter |
| XKN1 | nfet_01v8 | dn | pre | n2 | 0.42/0.3 | keeper, dn low while CLK is high |
| XKP2 | pfet_01v8 | pre | qn | VPWR | 0.42/0.6 | keeper, pre high while CLK is high |
| XKN2 | nfet_01v8 | pre | qn | n3 | 0.42/0.6 | keeper, pre low while CLK is high |
| XKP3 | pfet_01v8 | qn | Q | VPWR | 0.42/0.3 | keeper, qn high while CLK is low |
| XKN3 | nfet_01v8 | n3 | Q | VGND | 0.42/0.3 | keeper, qn low while CLK is low |

The cell has 22 transistors: 15 in the TSPC core (its nine devices, six of them as two fingers), 2 in the output inverter and 5 keepers.

| Node | Meaning |
|---|---|
| dn | first-stage output, the inverse of D while CLK is low |
| p1a, p1b | inside the two first-stage stacks, at VPWR while CLK is low |
| pre | precharged second-stage node, high for a stored 1 |
| n2 | foot of the second stage, grounded by MN3A and MN3B while CLK is high |
| qn | third-stage output, the inverse of Q |
| n3 | foot of the third stage, grounded by MN5A and MN5B while CLK is high |

## Floating nodes and keepers

A node held only by charge does not last at ff_125. The design review of the plan (finding 6) found that an off pfet_01v8 of 0.42 um moves a 2.5 fF node by 0.4 V in about 26 ns, so every node that holds state with the clock stopped has a keeper.

| Clock stopped | Node | Floats when | Held by |
|---|---|---|---|
| high | dn, low | a 1 was captured and D then falls | KN1 through n2 and MN3A, MN3B |
| high | pre, high | a 1 was captured | KP2 |
| high | pre, low | a 0 was captured and D then rises, so MN1 pulls dn low and MN2 turns off | KN2 through n3 and MN5A, MN5B |
| low | qn, high | a 0 is stored | KP3 |
| low | qn, low | a 1 is stored | KN3 through n3 and MN4A, MN4B, whose gate pre is precharged |

The case that needs KN1 is the subtle one. At ff_125 with a 1 captured and CLK held high, dn is held low by MN1 only while D stays 1. When D falls, dn floats low and the leakage of the first stage lifts it, so MN2 turns on, pre discharges and Q flips. KN1 is gated by pre and holds dn low for as long as pre is high. Because p1a and p1b sit at VPWR while CLK is high, the fall of D also turns on MP2A and MP2B, which share that charge with dn at once. KN1 pulls dn back down, and the retention case with a 1 stored, CLK high and D opposite covers this event.

dn also floats high when a 0 was captured and D stays 0 with CLK high. That state needs no keeper, because KN2 holds pre low whatever dn does. The stack nodes p1a, p1b, n2 and n3 carry no state.

### Where the keepers are footed

KN1 and KN2 reach ground through the clocked feet n2 and n3, so they act only while CLK is high and never fight the precharge or the first stage while CLK is low. KN3 is footed on n3 too, in parallel with MN5A and MN5B. It holds qn low through MN4A and MN4B while pre is precharged, and it lets go as soon as pre falls. When a 0 is captured over a 1, MP4A and MP4B then pull qn up against nothing but the third stage's own pull-down while pre is still falling. The earlier drawing had KN3 from qn to VGND, where it fought MP4 for the whole fall of Q.

No stopped state has a path from VPWR to VGND. With CLK low and Q = 1, KN3 grounds n3 and KN2 is off. With CLK low and Q = 0, KN2 ties n3 to pre and KN3 is off. The supply current of the cell in the retention deck stays at leakage level (table below).

The keepers do fight the logic during a capture, and their lengths are set by these races. KN2 is on from the old qn when a 1 is captured over a 0, so pre droops until qn falls. KP2 is on from the old qn when a 0 is captured over a 1, so it holds pre up while MN2 pulls it down. Both are 0.6 um long. KN1 pulls dn down through n2 once CLK rises while pre is high, which helps a late 1 and fights a late 0, and it is 0.3 um long.

## Sizing

The first drawing of this cell (16 devices, 18 sites) was 32 % slower than sky130_fd_sc_hs__dfxtp_1 in the fall of Q and 41 % and 56 % slower in least D-to-Q, as the review of that drawing measured after extraction. The levers that closed the gap are listed below. Their figures come from scratch runs on 2026-12-19 at tt_025, with the drivers and load of the bench below, on copies of the extracted netlists with the devices edited: the first drawing's for the first four rows and the second drawing's for the last two. Those runs are not kept.

| Change | Effect at tt_025 |
|---|---|
| KN3 moved from qn to n3 | clock-to-Q of Q falling 310 ps to 251 ps |
| MP4 in two fingers of 1.05 um | clock-to-Q of Q falling about 65 ps shorter |
| MN4 and MN5 in two fingers of 0.70 um | clock-to-Q of Q rising 222 ps to 174 ps |
| first-stage stacks in two fingers of 1.05 um, clocked device at VPWR | least D-to-Q of Q falling 439 ps to about 350 ps |
| MN3 in two fingers | least D-to-Q of Q falling 350 ps to 329 ps, clock-to-Q of Q falling 214 ps to 191 ps |
| KN2 and KP2 from 0.3 um to 0.6 um long, KN1 from 0.5 um to 0.3 um | least D-to-Q of Q rising 325 ps to 233 ps |

The nMOS are 0.70 um and the pMOS 1.05 um, the widest that the band between the rows allows with two rows of poly contacts in it. A contact on the low row must stay 0.19 um from ndiff and one on the high row 0.235 um from pdiff.

The price is input load. CLK drives 2.52 um of pMOS and 2.80 um of nMOS gate, and D drives 2.10 um of pMOS and 0.70 um of nMOS. The output inverter is 1.05 um and 0.70 um wide, as close to the platform flop's 1.12 um and 0.74 um as the row allows.

## Beside sky130_fd_sc_hs__dfxtp_1

`make compare` runs both flops, each extracted by Magic with the same options (ours by `signoff extract`, the platform's from its GDS by scripts/extract_reference.tcl), in one ngspice session per corner. CLK and D of each flop come from their own copy of a two-inverter driver fed by 50 ps ramps, and Q drives 10 fF. Clock-to-Q is taken with D settled 1.5 ns before the edge. The least D-to-Q is the least over a sweep of the D edge against the CLK edge in 5 ps steps, and it must have a longer value or a miss on either side. Energy is drawn from the flop's own VPWR over two 4 ns cycles with D held. Pin capacitance is charge over swing at the pin.

The table below was made by `make compare` on 2026-12-19 at commit dd471e6.

| Corner | Figure | ab_dfxtp_tspc_1 | sky130_fd_sc_hs__dfxtp_1 | Ratio |
|---|---|---|---|---|
| tt_025 | clock-to-Q, Q rising | 174 ps | 215 ps | 0.81 |
| tt_025 | clock-to-Q, Q falling | 196 ps | 227 ps | 0.86 |
| tt_025 | least D-to-Q, Q rising | 238 ps | 294 ps | 0.81 |
| tt_025 | setup at that point, Q rising | 6 ps | 56 ps | 0.12 |
| tt_025 | least D-to-Q, Q falling | 339 ps | 346 ps | 0.98 |
| tt_025 | setup at that point, Q falling | 126 ps | 108 ps | 1.16 |
| tt_025 | energy a cycle, D held at 0 | 45.57 fJ | 52.48 fJ | 0.87 |
| tt_025 | energy a cycle, D held at 1 | 0.19 fJ | 52.88 fJ | 0.00 |
| tt_025 | CLK capacitance | 9.91 fF | 2.98 fF | 3.33 |
| tt_025 | D capacitance | 3.99 fF | 1.81 fF | 2.21 |
| ss_125 | clock-to-Q, Q rising | 259 ps | 310 ps | 0.84 |
| ss_125 | clock-to-Q, Q falling | 303 ps | 341 ps | 0.89 |
| ss_125 | least D-to-Q, Q rising | 444 ps | 446 ps | 1.00 |
| ss_125 | setup at that point, Q rising | 12 ps | 103 ps | 0.12 |
| ss_125 | least D-to-Q, Q falling | 496 ps | 544 ps | 0.91 |
| ss_125 | setup at that point, Q falling | 166 ps | 187 ps | 0.89 |
| ss_125 | energy a cycle, D held at 0 | 37.03 fJ | 42.24 fJ | 0.88 |
| ss_125 | energy a cycle, D held at 1 | 0.46 fJ | 42.60 fJ | 0.01 |
| ss_125 | CLK capacitance | 9.77 fF | 2.97 fF | 3.30 |
| ss_125 | D capacitance | 4.03 fF | 1.78 fF | 2.27 |
| ff_m40 | clock-to-Q, Q rising | 134 ps | 167 ps | 0.80 |
| ff_m40 | clock-to-Q, Q falling | 141 ps | 171 ps | 0.83 |
| ff_m40 | least D-to-Q, Q rising | 175 ps | 221 ps | 0.79 |
| ff_m40 | setup at that point, Q rising | 8 ps | 31 ps | 0.27 |
| ff_m40 | least D-to-Q, Q falling | 257 ps | 246 ps | 1.04 |
| ff_m40 | setup at that point, Q falling | 100 ps | 71 ps | 1.40 |
| ff_m40 | energy a cycle, D held at 0 | 52.27 fJ | 60.88 fJ | 0.86 |
| ff_m40 | energy a cycle, D held at 1 | 0.16 fJ | 61.26 fJ | 0.00 |
| ff_m40 | CLK capacitance | 10.09 fF | 3.01 fF | 3.35 |
| ff_m40 | D capacitance | 4.08 fF | 1.83 fF | 2.23 |
| all | area | 28.77 um2 | 27.17 um2 | 1.06 |

At tt_025 and ss_125 every delay is no slower than the platform flop's. The margins that remain are small in two places: least D-to-Q of Q falling at tt_025 (339 ps against 346 ps) and least D-to-Q of Q rising at ss_125 (444 ps against 446 ps). At ff_m40 the least D-to-Q of Q falling is slower (257 ps against 246 ps), and that figure is on the pending list.

The least D-to-Q of Q rising comes at a setup of a few ps, because a 1 that arrives with the clock edge is still captured. MN1 is not clocked, so dn keeps falling after CLK rises, and KN1 helps it while pre is high. Clock-to-Q is then longer than with D settled (232 ps at tt_025), but D-to-Q is shorter. At ss_125 the sweep has two minima: 460 ps at a setup of 136 ps and 444 ps at 12 ps, with up to 508 ps between them, where pre droops part of the way before dn settles. The table gives the least over the sweep. A Liberty setup time taken at a push-out of clock-to-Q will be longer than these setups.

The energy rows are not like for like. The TSPC cell has no clock inverter of its own, so the charge of its CLK pin comes from the clock driver's supply and not from its VPWR, while the platform flop buffers CLK inside from its own VPWR. At 1.8 V the CLK pin's 9.91 fF cost 32 fJ a cycle in the clock tree against 10 fJ for the platform flop's 2.98 fF. With that added, the cell draws about 25 % more than the platform flop when D is held at 0 and about half as much when D is held at 1.

### Second source for the bench

The bench's figures are held to a second source in `make test` (tests/scripts/test_liberty_check.sh). The same bench is run on sky130_fd_sc_hs__dfxtp_1 alone at tt_025 with 10 fF and 75 fF on Q, and each figure is compared with the platform's sky130_fd_sc_hs__tt_025C_1v80 Liberty at the slews and loads that the bench measured. The 75 fF load is there because at 10 fF the Liberty's rise and fall differ by only a few percent, too little to show a swapped edge.

| Figure | Liberty value used | Limit |
|---|---|---|
| clock-to-Q, both edges, 10 fF and 75 fF | cell_rise, cell_fall | 10 % |
| least D-to-Q, both edges | setup_rising constraint plus cell delay | 15 % |
| setup at the least D-to-Q | setup_rising constraint | 25 ps |
| energy a cycle, D held | CLK rise_power plus fall_power | 20 % |
| CLK and D capacitance | capacitance | 20 % |
| area | area against the LEF | 1 % |

Six planted faults under tests/faults (clock-to-Q doubled, clock-to-Q edges swapped, least D-to-Q doubled, setups swapped, energy doubled, CLK capacitance halved) are applied to a copy of the scripts, and each must make the check fail.

## Measured before layout

Every figure below comes from the schematic with the kit's models, before layout, with ngspice 45 on one thread. They were made on 2026-12-19 at commit dd471e6 by `bash tests/scripts/test_tspc_prelayout.sh`, `bash tests/scripts/test_tspc_clock_slew_prelayout.sh` and `bash tests/scripts/test_tspc_retention_prelayout.sh`, which print the measures of benches/tspc_capture_prelayout.sp, benches/tspc_clock_slew_prelayout.sp and benches/tspc_retention_prelayout.sp. CLK and D each come from two inverters in series, the second with the widths of sky130_fd_sc_hd__inv_1, and Q drives 5 fF. The slow clock edge is a linear ramp with 300 ps from 20 % to 80 % straight into the pin. Clock-to-Q runs from 50 % of CLK to 50 % of Q.

### Capture at tt_025

The cell captures 1, 0 and 1 on three edges, with Q at 1.80 V, 0.00 V and 1.80 V after them. Clock-to-Q is 101 ps for Q rising and 127 ps for Q falling, with a CLK slew of 60 ps.

### Clock edge and Q glitch

Both values were captured at every corner with both clock edges. The glitch columns give the largest excursion of Q from its rail over the clock cycle in which D and Q are already equal (D = Q = 0, then D = Q = 1).

| Corner | Clock edge | CLK slew | Clock-to-Q rise | Clock-to-Q fall | Glitch, D = Q = 0 | Glitch, D = Q = 1 |
|---|---|---|---|---|---|---|
| tt_025 | sharp | 60 ps | 101 ps | 127 ps | 16.1 mV | 5.0 mV |
| tt_025 | 300 ps | 300 ps | 137 ps | 157 ps | 11.2 mV | 0.3 mV |
| ss_125 | sharp | 75 ps | 154 ps | 196 ps | 14.0 mV | 4.2 mV |
| ss_125 | 300 ps | 300 ps | 206 ps | 242 ps | 11.5 mV | 0.4 mV |
| ff_125 | sharp | 54 ps | 78 ps | 104 ps | 35.8 mV | 4.7 mV |
| ff_125 | 300 ps | 300 ps | 86 ps | 112 ps | 23.8 mV | 0.3 mV |

The TSPC glitch (finding 11 of the design review of the plan) happens when a 0 is captured over a 0. Until pre has fallen, MN4A, MN4B, MN5A and MN5B all conduct and pull qn down. Q moved by 35.8 mV at ff_125 with the sharp edge, more than the 24.7 mV of the first drawing because the third stage's pull-down is now twice as wide.

The same clock-slew deck was also run on 2026-12-19 as a scratch run at sf and fs, at 1.60 V and -40 C, with corner files that are not in benches/corners. Both values were captured there with both edges.

### Retention at ff_125 and ss_125

Each case captures a value on a real transition, stops CLK high or low, holds D for 14 ns and then either keeps D or drives it to the opposite value at 20 ns and holds it until 1020 ns. The deviation is the largest distance of Q from its rail between 10 ns and 1020 ns, and the test fails above 10 % of VDD (195 mV at ff_125, 160 mV at ss_125). The supply current is the average of the cell alone from 100 ns to 1020 ns.

| Stored | CLK | D after 20 ns | Deviation, ff_125 | Deviation, ss_125 | Supply current, ff_125 | Supply current, ss_125 |
|---|---|---|---|---|---|---|
| 1 | high | same | 0.05 mV | 0.01 mV | 429 nA | 11.8 nA |
| 1 | high | opposite | 0.12 mV | 0.10 mV | 606 nA | 17.4 nA |
| 1 | low | same | 0.13 mV | 0.15 mV | 823 nA | 21.2 nA |
| 1 | low | opposite | 3.3 mV | 1.7 mV | 413 nA | 10.7 nA |
| 0 | high | same | 0.29 mV | 0.02 mV | 223 nA | 6.0 nA |
| 0 | high | opposite | 1.19 mV | 0.55 mV | 237 nA | 6.9 nA |
| 0 | low | same | 1.47 mV | 1.19 mV | 208 nA | 5.5 nA |
| 0 | low | opposite | 2.07 mV | 1.19 mV | 617 nA | 16.0 nA |

The largest deviations come from D switching at 20 ns, which couples into Q, and not from the hold itself.

## Layout

The generator (crates/ablat/src/cells/dfxtp_tspc.rs) reads both rows left to right as the first stage, the second stage, the third stage and the output inverter. Under the first stage's pMOS the nMOS row holds XMN3A and XMN1, then XMN3B alone, and it runs on unbroken from XKN1 to the output inverter. The pMOS row stops over XKN1 and XMN2, whose gates rise into the gap, and again over XMN5A and XMN5B. Eight gates are shared by an nMOS and a pMOS. Gate contacts sit on two rows in the band between the diffusion rows, and met1 carries n2, n3, CLK, dn, qn and Q on tracks of the platform's met1 grid. D is an li1 pin on its poly contact in the band, and Q on the strip that joins the output inverter's drains. CLK is the met1 track that joins its three contacts, because an li1 pad beside that track leaves the router no room for its own contact.

| Figure | Value |
|---|---|
| Width | 8.64 um (18 sites) |
| Area | 28.77 um2 |
| Wiring capacitance | 12.96 fF |

The area and wiring capacitance are signoff's figures from `signoff run signoff/ablat.toml --only drc,abutment,lvs,pex,lef,original,rebuilt` on 2026-12-19 at commit dd471e6, in which all seven items passed for this cell. sky130_fd_sc_hs__dfxtp_1 is 8.16 um wide (27.17 um2). A 17-site drawing without XMN3B, with KN1 0.5 um long and KN2 and KP2 0.3 um long (commit 7b40502), gave a least D-to-Q of Q rising of 315 ps at tt_025 and 502 ps at ss_125 in `make compare`, slower than the platform flop's 294 ps and 446 ps.

## Not covered yet

Setup, hold, minimum pulse width and the Liberty views have not been characterised. The hold time is likely to be positive and larger than before, because the cell captures a 1 that arrives with the clock edge. Retention was run before layout at ff_125 and ss_125 only, and the clock-slew deck at tt_025, ss_125 and ff_125 (and as a scratch run at sf and fs). The glitch has no limit here. The Q glitch row and the CLK max_transition will be judged on the extracted netlist by signoff.
