# ab_pgen_1

ab_pgen_1 makes a short high pulse on P after each rising edge of CLK, to open ab_dlxtp_p_1 latches. The pair is the survey's proposed 15-transistor flip-flop (Proposed Clock and Proposed Flip Flop Circuit, sections 4.1 and 4.2 of the survey), split so that one generator can serve several latches. One ab_pgen_1 is sized for four latches and the wire between them. The schematic is cells/ab_pgen_1.cdl and the latch is described in its own note, ab_dlxtp_p_1.md.

## The survey's gate on SKY130

The survey builds its pulse from four transistors. Our copy of the survey has no figure, so circuits.md reads the gate as an inverter that makes clkb from CLK, an nMOS MNg that passes CLK to the pulse node while the delayed clkbd is still high, and a pMOS MPg that pulls the pulse node towards VGND once clkbd falls. On SKY130 that reading does not give a usable pulse. The nMOS passes a high level only up to a threshold below VDD, and the pMOS pulls low only down to a threshold above VGND. At ss_m40 the pulse node peaks at 0.82 V of 1.60 V and sits at 0.65 V after the pulse, so no inverter can tell the two apart.

| Corner | Peak of the pulse node | After the pulse |
|---|---|---|
| ss_m40 (1.60 V) | 0.82 V | 0.65 V |
| tt_025 (1.80 V) | 1.00 V | 0.79 V |
| ff_m40 (1.95 V) | 1.19 V | 0.82 V |

These figures come from benches/pgen_survey_gate_prelayout.sp, run with `ngspice -b` and ABLAT_CORNER set to each corner file on 2026-12-20 at commit b55a59f.

We keep the survey's four devices and their roles, and let each device pass only the level it passes well. The nMOS pass gate carries the falling edge of the inverted clock s0 into pb, and the pMOS pulls pb back up to VPWR when the delayed s1 falls. So pb is a low pulse with full swing, and one inverter turns it into the high pulse on P. Against the survey's gate, the pass transistor's source moves from CLK to s0, and the pull transistor's source moves from VGND to VPWR.

## Operation

While CLK is low, s0 and s1 are high. The pass devices MNGA to MNGC are on and keep pb high, the pull-ups MPGA and MPGB are off, and P is low. How high pb sits then depends on what came before (section Counts and floating nodes).

When CLK rises, the inverting stage pulls s0 low. pb follows it through the pass devices, so P rises. The rising edge also runs down the delay stage: c1 rises and s1 falls. When s1 falls, the pass devices turn off and MPGA and MPGB pull pb back to VPWR, which ends the pulse. The pulse is therefore about as long as the delay stage plus the pull-up of pb, less the pass delay.

When CLK falls, s0 rises at once, but s1 stays low for the length of the chain, so the pass devices are still off and pb stays high. When s1 rises, the pass devices turn on with s0 already high, and nothing changes at P. A falling edge of CLK makes no pulse.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge active |
| P | output | high pulse after each rising edge of CLK |
| VPWR, VGND | supply | power and ground |
| VPB, VNB | supply | nwell and substrate |

## Devices

Every device is a single-finger sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8, with pMOS bulks on VPB and nMOS bulks on VNB. Sizes are in um.

| Device | Type | Drain | Gate | Source | W/L | Role |
|---|---|---|---|---|---|---|
| XMP0 | pfet_01v8 | s0 | CLK | VPWR | 1.05/0.15 | inverting stage |
| XMN0A to XMN0C | nfet_01v8 | s0 | CLK | VGND | 0.70/0.15 | inverting stage, three fingers |
| XMP1A, XMN1A | pfet_01v8, nfet_01v8 | c1 | s0 | VPWR, VGND | 0.42/0.15 | delay stage 1, first inverter |
| XMP1B, XMN1B | pfet_01v8, nfet_01v8 | s1 | c1 | VPWR, VGND | 0.42/0.15 | delay stage 1, second inverter |
| XMT1 | nfet_01v8 | VGND | c1 | VGND | 0.70/0.30 | trim, a gate capacitor on c1 |
| XMNGA to XMNGC | nfet_01v8 | pb | s1 | s0 | 0.70/0.15 | pulse gate, pass devices |
| XMPGA, XMPGB | pfet_01v8 | pb | s1 | VPWR | 1.05/0.15 | pulse gate, pull-up |
| XMPOA to XMPOC | pfet_01v8 | P | pb | VPWR | 1.05/0.15 | output driver |
| XMNOA, XMNOB | nfet_01v8 | P | pb | VGND | 0.70/0.15 | output driver |

| Node | Meaning |
|---|---|
| s0 | CLK inverted, the input of the chain and the source of the pass devices |
| c1 | inside delay stage 1, loaded by the trim |
| s1 | output of the chain, CLK inverted and delayed |
| pb | the pulse, active low |

The chain is one inverting stage followed by non-inverting stages of two inverters each. It has one stage now. The generator draws the stages from a count, and the CDL names stage k's devices and nodes after k (XMPkA, ck, sk), so a stage can be taken out of both together. The trim sits on the inner node of the last stage. It is the gate of an nfet_01v8 whose source, drain and body are tied to VGND, so its width and length are a continuous trim of the pulse width that tracks the logic devices over the corners.

## Counts and floating nodes

The survey counts 4 transistors for its pulse generator. ab_pgen_1 has 19. The survey's four are the inverting stage, one pass device and one pull device, and they become 9 here because the inverting stage's nMOS, the pass device and the pull-up are drawn as 3, 3 and 2 fingers of at most 0.70 um and 1.05 um, the widest that the row takes. The other 10 are added on SKY130: the delay stage (4), which the survey's 90 nm circuit did not need to reach a pulse that the latch can use, the trim (1), and the output driver (5), which drives four latches and their wire with edges sharp enough for the pulse to reach full height at the fast corners.

With the latch's 11, one generator and one latch have 30 transistors against the survey's 15. A generator shared by four latches costs under 5 transistors a bit, so four bits take 63 transistors.

ab_pgen_1 holds no state, and pb is the only node that floats, while CLK is low. With CLK high, MPGA and MPGB hold pb at VPWR. With CLK low they are off, and the pass devices pass s0's high level only up to a threshold below VPWR, so they keep pb from falling further than that but do not hold it at VPWR. P stays low wherever pb sits, but the output inverter's pMOS draws a current that grows as pb falls. The chain and P are static.

After a pulse, MPGA and MPGB hold pb at VPWR until s1 rises again, a chain delay after CLK falls. s1 then turns them off, and its rise couples through the gates of the pull-ups and the pass devices into pb, which now floats, and lifts it above VPWR, to 2.00 V at tt_025, 1.76 V at ss_m40 and 2.11 V at ff_125 (a scratch run of the extracted cell driving one ab_dlxtp_p_1, 2026-12-21 at commit 9f52368, not kept). At ff_125 it is back at VPWR within 100 ns, while at tt_025 and ss_m40 it is still 0.10 V and 0.16 V above VPWR after 2 us. With CLK stopped low it then sinks slowly (1.85 V after 10 us, 1.73 V after 300 us and 1.68 V after 2 ms at tt_025 in an earlier scratch run of the extracted cell, not kept) to its operating point, which is 1.68 V at tt_025, 1.10 V at ss_m40 and VPWR at ff_125 (`op` of the extracted cell with CLK at VGND, 2026-12-21 at commit 9f52368, not kept). The cell's leakage with CLK low, 11.4 nW at tt_025 against 2.1 nW with CLK high, is taken at that operating point (`make char` at commit ec331c1).

After a power-up with CLK held low, only the pass devices have charged pb, so it sits about an nMOS threshold below VPWR and rises only by their subthreshold current. The output driver conducts meanwhile, until pb has crept up or the first rising edge of CLK resets pb, so the leakage with CLK low holds only after a first pulse. In a scratch run of one ab_pgen_1 driving eight ab_dlxtp_p_1 with D low and 12.1 fF on each Q, after a supply ramp of 10 ns, pb was at 0.60, 0.70 and 0.88 of VDD at ss_m40, tt_025 and ff_125 100 ns later. At tt_025 it was 1.50 V after 100 us and 1.67 V after 1 ms, while the nine cells drew 2.7 uA, 0.29 uA after 10 us and 12 nA after 1 ms from VPWR. At ss_m40 pb had reached its operating point of 1.10 V within 1 ms, and at ff_125 VPWR within 1 us. P stayed below 1.4 % of VDD (2026-12-21 at commit 9f52368, whose cells are those of commit 1842c22; not kept).

## Sizing

The pair was sized before layout with benches/pair_sizing_prelayout.sp, which scripts/pairbench.py runs (`make pair-sizing`). ab_pgen_1 drives four ab_dlxtp_p_1 through 5 fF of wire in four parts with 20 ohm between them, and every figure is taken at the far latch. Each latch has its own D driver, two inverters of the kit's inv_1 size, because D is tied to the latch's inner node during the pulse. CLK comes either through such a driver from 50 ps ramps (sharp) or as a straight ramp of 150 ps from 20 % to 80 % (slow), which is the max_transition we intend to state for CLK. The figures are:

- pulse width and peak at the far latch's GATE, and its delays from CLK, all at 50 %;
- the latch's setup against the fall of GATE, for each value of D: the latest D for which Q is right and GATE-to-Q is within 110 % of its value with D settled, from a coarse and a fine sweep of 16 points each;
- capture of D applied at that setup, and the chain delay that can be lost before that capture fails. Delay is taken out of the chain by a switch that pulls c1 high early, so that s1 falls sooner, and the loss is read from s1's fall. The capture margin is that loss over the pulse width;
- the pair's hold against CLK: the earliest change of D after the CLK edge that leaves the captured value in place, with no return of Q through half supply, for each value.

The limits are a peak of at least 90 % of VDD and a capture margin of at least 10 % of the pulse width at every corner and both edges, and a hold of at most 120 ps at ff_m40. The chain's last stage is trimmed between them: hold at ff_m40 is the binding limit and the capture margin at the slow corners is the floor.

No trim meets both limits. The trim widens the pulse at every corner, and the pulse at ff_m40 is about 2.4 times narrower than at ss_m40, so a pulse short enough for the hold at ff_m40 is too short for a 10 % margin somewhere else. The table gives the trims we tried with the final sizes of every other device. These are scratch runs of scripts/pairbench.py on 2026-12-20 on copies of the CDL that are not kept, two of them at three corners only.

| Trim W/L (um) | Least margin, ss_m40 and ss_125 | Least margin, ff_125 | Hold at ff_m40, sharp and slow CLK |
|---|---|---|---|
| 0.42/0.15 | 4 % | not run | 119 ps, 129 ps |
| 0.70/0.15 | 9 % | not run | 125 ps, 134 ps |
| 0.70/0.20 | 12 % | 4 % | 128 ps, 137 ps |
| 0.70/0.30 | 16 % | 11 % | 133 ps, 143 ps |

We keep 0.70/0.30, the shortest trim that holds the capture margin at every corner. A miss of the margin is a capture that fails in silicon, while a long hold is seen by timing analysis and closed with hold buffers, so the hold limit gives way. The two hold figures at ff_m40 are on the pending list. The latch's keeper was lengthened from 1.0 um to 1.5 um in the same runs: with the trim at 0.70/0.15, the least margin at ss_m40 rose from 7 % to 12 %.

The figures of the chosen sizes, from `make pair-sizing` on 2026-12-20 at commit 6b7422b:

| Figure | Unit | ss_m40 sharp | ss_m40 slow | ss_125 sharp | ss_125 slow | tt_025 sharp | tt_025 slow | ff_m40 sharp | ff_m40 slow | ff_125 sharp | ff_125 slow |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pulse width at the far GATE | ps | 181 | 181 | 162 | 161 | 107 | 107 | 76 | 76 | 76 | 73 |
| pulse peak at the far GATE | % of VDD | 106 | 106 | 102 | 102 | 102 | 102 | 99 | 99 | 96 | 96 |
| CLK to GATE rise | ps | 129 | 148 | 121 | 139 | 80 | 95 | 59 | 68 | 60 | 70 |
| CLK to GATE fall | ps | 310 | 329 | 283 | 301 | 187 | 202 | 134 | 144 | 137 | 144 |
| latch setup against GATE fall, D rising | ps | 157 | 156 | 136 | 133 | 90 | 90 | 69 | 68 | 63 | 61 |
| latch setup against GATE fall, D falling | ps | 171 | 172 | 161 | 159 | 105 | 105 | 76 | 76 | 87 | 91 |
| capture of D at that setup |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| chain delay lost before a capture of 1 fails | ps | 34 | 33 | 28 | 26 | 20 | 20 | 12 | 12 | 12 | 9 |
| chain delay lost before a capture of 0 fails | ps | 40 | 42 | 31 | 31 | 23 | 23 | 16 | 16 | 10 | 8 |
| chain delay lost before capture fails, the less of both | ps | 34 | 33 | 28 | 26 | 20 | 20 | 12 | 12 | 10 | 8 |
| the same, share of the pulse width | % | 19 | 18 | 17 | 16 | 19 | 19 | 16 | 16 | 13 | 11 |
| pair hold against CLK (worse of both values) | ps | 305 | 325 | 273 | 291 | 181 | 196 | 133 | 143 | 137 | 145 |

Setups are given against the fall of GATE, and the capture margin is the less of the two values' losses over the pulse width. A peak above 100 % is overshoot of GATE above VPWR. The margin of a 1 and of a 0 shrink together towards the fast corners, and at ff_125 with the slow CLK the capture of a 0 leaves 8 ps of a 73 ps pulse. The hold at ff_m40 lies within a picosecond of the CLK-to-GATE fall, so it follows the end of the pulse, and a shorter hold needs a shorter pulse.

| Limit | Corner | Sharp CLK | 150 ps CLK |
|---|---|---|---|
| peak at least 90 % of VDD | every corner | met, 96 % or more | met, 96 % or more |
| capture margin at least 10 % | every corner | met, 13 % or more | met, 11 % or more |
| hold at most 120 ps | ff_m40 | missed, 133 ps | missed, 143 ps |
