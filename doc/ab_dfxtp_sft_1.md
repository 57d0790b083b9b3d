# ab_dfxtp_sft_1

ab_dfxtp_sft_1 is a rising-edge D flip-flop made of a NAND pulse generator and a pulsed latch in one cell. It is the survey's SFTFF (Signal Feed Through Flip Flop, section 3.4 of the survey), from Hwang, Lin and Sheu, "Low-power pulse-triggered flip-flop design based on a signal feed-through scheme", IEEE TVLSI 22(1), 2014. The survey has no schematic in our copy, so the circuit is the reading of circuits.md. The latch is the one of ab_dlxtp_p_1 with a third device in the discharge stack, gated by qb. The schematic is cells/ab_dfxtp_sft_1.cdl.

## Operation

The generator makes a short high pulse on the internal node pc after each rising edge of CLK. Three inverters delay and invert CLK through d1 and d2 to clkbd, and a NAND of CLK and clkbd drives pb. While CLK is low, XMPA holds pb high and pc is low. When CLK rises, clkbd is still high, so XMNA and XMNB pull pb low and the driver raises pc. Three inverter delays later clkbd falls, XMNB turns off and XMPB pulls pb back up, which ends the pulse. When CLK falls, pb is already high and stays there, so a falling edge makes no pulse. The pulse is about three inverter delays wide plus the NAND's asymmetry, and it does not depend on the duty cycle as long as both phases of CLK are longer than the chain.

While pc is high, the latch sets qi. With D high and Q low (qb high), MN1, MN2 and MN3 discharge x against the always-on load MP1, and MP2 pulls qi up. With D low, x stays high and the pass transistor MNX pulls qi down into D's driver. MNX also passes a high D, up to an nMOS threshold below VPWR, which helps MP2 at the start of the pulse. When pc falls, MN1 and MNX turn off, MP1 lifts x and turns MP2 off, and the keeper (XMP4 and XMN4 forward, the long XKP and XKN back) holds qi. Q is qi buffered through qb and the output inverter.

As in ab_dlxtp_p_1, a capture of a 1 finishes after the pulse, because MP1 lifts x slowly and MP2 keeps pulling qi up meanwhile. At tt_025 pc falls 130 ps after CLK, qb falls at 164 ps and x rises through half supply only at 206 ps (measures added to a scratch copy of the deck below).

MN3 is what sets this cell apart from ab_dlxtp_p_1. With D and Q both 1, qb is low and MN3 keeps the stack open, so x does not discharge at every clock edge and MP1 does not fight the stack for the length of the pulse. In ab_dlxtp_p_1 that fight happens on every pulse while D is high.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge active |
| D | input | data |
| Q | output | stored data |
| VPWR, VGND | supply | power and ground |
| VPB, VNB | supply | nwell and substrate |

As in ab_dlxtp_p_1, D is not a plain gate input. For the whole pulse MNX ties qi to the D net, so D's driver must pull qi against the keeper, and a glitch on D during the pulse reaches Q. The pre-layout benches, `make compare` and `make clock-slew` drive D through two inverters, the second with the widths of sky130_fd_sc_hd__inv_1. `ablat char` and the robustness benches drive D from an ideal ramp. Behind a real driver a 1 at the Liberty setup time is missed at ff_m40 and ff_125, and the clock-to-Q of a captured 0 is slower than the Liberty's, both on the pending list as char:data_driver.

## Devices

Every device is a single-finger sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8. pMOS bulks are on VPB and nMOS bulks on VNB. Sizes are in um.

| Device | Type | Drain | Gate | Source | W/L | Role |
|---|---|---|---|---|---|---|
| XMPD1, XMND1 | pfet_01v8, nfet_01v8 | d1 | CLK | VPWR, VGND | 0.42/0.15 | delay chain, first inverter |
| XMPD2, XMND2 | pfet_01v8, nfet_01v8 | d2 | d1 | VPWR, VGND | 0.42/0.15 | delay chain, second inverter |
| XMPD3, XMND3 | pfet_01v8, nfet_01v8 | clkbd | d2 | VPWR, VGND | 0.42/0.15 | delay chain, third inverter |
| XMPA | pfet_01v8 | pb | CLK | VPWR | 0.42/0.15 | NAND pull-up, holds pb high while CLK is low |
| XMPB | pfet_01v8 | pb | clkbd | VPWR | 0.84/0.15 | NAND pull-up, ends the pulse |
| XMNA | nfet_01v8 | pb | CLK | na | 0.70/0.15 | NAND stack, CLK next to pb |
| XMNB | nfet_01v8 | na | clkbd | VGND | 0.70/0.15 | NAND stack |
| XMPC, XMNC | pfet_01v8, nfet_01v8 | pc | pb | VPWR, VGND | 1.05/0.15, 0.65/0.15 | pulse driver |
| XMP1 | pfet_01v8 | x | VGND | VPWR | 0.42/0.50 | always-on load of x |
| XMN1 | nfet_01v8 | x | pc | n1 | 0.65/0.15 | discharge of x, pulse |
| XMN2 | nfet_01v8 | n1 | D | n2 | 0.65/0.15 | discharge of x, data |
| XMN3 | nfet_01v8 | n2 | qb | VGND | 0.65/0.15 | discharge of x, only while Q is 0 |
| XMP2 | pfet_01v8 | qi | x | VPWR | 1.05/0.15 | pull-up of qi |
| XMNX | nfet_01v8 | qi | pc | D | 0.70/0.15 | feed-through pass transistor |
| XMP4, XMN4 | pfet_01v8, nfet_01v8 | qb | qi | VPWR, VGND | 0.84/0.15, 0.70/0.15 | keeper, forward inverter |
| XKP, XKN | pfet_01v8, nfet_01v8 | qi | qb | VPWR, VGND | 0.42/1.50 | keeper, weak feedback inverter |
| XMP5, XMN5 | pfet_01v8, nfet_01v8 | Q | qb | VPWR, VGND | 1.00/0.15, 0.65/0.15 | output inverter |

| Node | Meaning |
|---|---|
| d1 | CLK inverted, first node of the chain |
| d2 | CLK delayed by two inverters |
| clkbd | CLK inverted and delayed by the chain |
| pb | the pulse, active low, the NAND of CLK and clkbd |
| na | between the two nMOS of the NAND |
| pc | the pulse, active high, which opens the latch |
| x | falls while pc, D and qb are high, otherwise pulled high by MP1 |
| n1 | between the pc and D devices of the discharge stack |
| n2 | between the D and qb devices of the discharge stack |
| qi | the stored value |
| qb | its inverse, which drives Q, the keeper and MN3 |

The chain's nodes are d1 and d2 here, where circuits.md has n1 and n2, and the NAND's stack node is na, where circuits.md has s1, because n1 and n2 name the discharge stack.

## Counts and floating nodes

The survey counts 24 transistors for SFTFF (Table I) and the SKY130 cell has the same 24, 12 in the generator and 12 in the latch. The devices map one to one onto the reconstruction in circuits.md. No device was added for SKY130.

With CLK stopped at either level, pc is low and only the two inner nodes of the discharge stack can float. n1 floats unless D and qb are both high, and n2 floats while qb is low. They hold no state, because MN1 cuts them off from x while pc is low, and at the next pulse they only share their small charge with x. The other nodes are always driven. x is a pseudo-nMOS node, held high by MP1 whenever the stack is open. qi is held by the static keeper. The generator is static. d1, d2, clkbd, pb and pc are outputs of inverters or of the NAND, and na is tied to VGND by XMNB while CLK is low and to pb by XMNA while CLK is high. So the cell needs no keeper beyond the survey's.

## Sizing

The sizes were set before layout in scratch runs with ngspice on copies of the CDL, one for each variant's sizes. CLK and D came through the two-inverter driver from sources with 50 ps ramps, and Q drove 5 fF. The runs were made on 2026-12-20, and their scripts and CDL variants are not kept.

Hold is the least delay of a D change after the edge of the CLK source that leaves the captured value in place, swept in 2 ps steps, and the worse of both values is given. The capture margin is the chain delay that can be lost before capture fails, with D settled 300 ps ahead of the edge, over the pulse width at pc. A switch pulls d2 high early so that clkbd falls sooner, its time is found by bisection in 7 steps, and the loss is read on the fall of clkbd.

The first sizing had the keeper of ab_dlxtp_p_1, and it differed from the final one in XMPB (0.42 um), XMNA and XMNB (0.65 um), XMPC (1.00 um), XMNC (0.42 um) and XMP4 (0.42 um). It gave a hold of 135 ps at ff_m40. qb was slow to follow qi, because the keeper's two 1.5 um long gates load it and XMP4 was only 0.42 um wide. Widening XMP4 to 0.84 um raised the least capture margin (at ff_125) from 12 % to 19 % and cut the hold to 130 ps. Shortening the keeper to 0.50 um instead lost the capture at ss_m40.

We spent that margin on a shorter and earlier pulse. XMPB at 0.84 um ends the pulse sooner and XMNC at 0.65 um sharpens the fall of pc, while XMNA and XMNB at 0.70 um and XMPC at 1.05 um bring the rise of pc earlier. The final sizes, which are those of the CDL, gave these figures.

| Figure | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|
| pulse width at pc | 136 ps | 120 ps | 57 ps | 55 ps |
| CLK to pc fall | 213 ps | 196 ps | 94 ps | 95 ps |
| capture margin | 31 % | 21 % | 20 % | 15 % |

The hold is 122 ps at ff_m40 and 128 ps at ff_125, against a limit of at most 120 ps at ff_m40. So the hold at ff_m40 misses by 2 ps before layout, and it is listed as pending. The capture of D applied at the Liberty setup time, and the capture margin and hold after extraction, come with the robustness benches.

benches/sft_capture_prelayout.sp captures 1, 0 and 1 on the same driver and load, and `bash tests/scripts/test_sft_prelayout.sh` runs it at tt_025 and ss_125. It fails unless Q is within 10 % of its rail after each edge and the peak of pc is at least 90 % of VDD. The figures below come from that command on 2026-12-20 at commit 5758090. The pulse is measured on the edge that captures the first 1, and its width and CLK-to-pc fall at ss_125 agree with those of the scratch runs within 1 ps.

| Figure | tt_025 | ss_125 |
|---|---|---|
| pulse width at pc | 79 ps | 119 ps |
| pulse peak at pc | 1.92 V (107 % of VDD) | 1.73 V (108 % of VDD) |
| CLK to pc rise | 51 ps | 77 ps |
| CLK to pc fall | 130 ps | 196 ps |
| clock-to-Q, Q rising | 223 ps | 333 ps |
| clock-to-Q, Q falling | 240 ps | 367 ps |

A peak above 100 % is overshoot of pc above VPWR. Clock-to-Q runs from 50 % of CLK to 50 % of Q. It is about twice that of ab_dfxtp_tspc_1 in its own pre-layout deck with the same driver and load (101 ps and 127 ps at tt_025), because each edge of Q passes through the NAND and the pulse driver, and then through qi and qb, ahead of the output inverter.

## Layout

The cell is 27 sites wide (12.96 um), against 17 sites for sky130_fd_sc_hs__dfxtp_1. Each inverter of the chain, and each of the keeper's and output's inverters, starts after a diffusion break from the previous output to the supply. Every gate contact then sits in the band between the rows over a supply contact, whose li1 runs out to the rail, and the output strip before it reaches the contact straight along its row of the band. That costs a break of about 0.8 um for each stage, where a denser cell would stagger its contacts on both rows of the band. The two devices gated by pc hang from one poly bar at the bottom of the band, which is contacted beside the driver's pc strip. qi crosses to the keeper on a met1 track over the pMOS row, and qb comes back to the foot device and the keeper on the low row's track. CLK is a met1 pin, the low row's track that joins its two contacts, because li1 pads beside that track leave the router no room for its own contact.

## After extraction

The CDL carries no diffusion areas, so the runs before layout left out the junction capacitance of every drain. The extracted netlist has it, and the chain is markedly slower: CLK to clkbd fall is 87 ps at ff_m40 against 49 ps before layout. Scratch runs of the same scripts on build/extracted/ab_dfxtp_sft_1.spice (2026-12-20, commit ade7b18) gave these figures.

| Figure | ss_m40 | ss_125 | tt_025 | ff_m40 | ff_125 |
|---|---|---|---|---|---|
| pulse width at pc | 240 ps | 208 ps | 134 ps | 94 ps | 91 ps |
| CLK to pc fall | 361 ps | 326 ps | 212 ps | 151 ps | 151 ps |
| capture margin | 24 % | 20 % | not run | 20 % | 16 % |

The hold at ff_m40 is 170 ps after extraction (5 ps steps), against at most 120 ps, and it is on the pending list. It follows the end of the pulse, as in the pair. The capture margin at ff_125 is 16 % of a 91 ps pulse, so only about 6 ps of the pulse could be given up before the margin reaches 10 %, and the hold would still be near 165 ps.

`make compare` runs the cell beside sky130_fd_sc_hs__dfxtp_1, both extracted by Magic, with the same driver and 10 fF on Q. The figures below are its second table, from the same script run at commit ade7b18 on 2026-12-20.

| Figure | tt_025 | ss_125 | ff_m40 |
|---|---|---|---|
| clock-to-Q, Q rising | 363 ps (215 ps) | 546 ps (310 ps) | 278 ps (167 ps) |
| clock-to-Q, Q falling | 353 ps (227 ps) | 538 ps (341 ps) | 256 ps (171 ps) |
| least D-to-Q, Q rising | 303 ps (294 ps) | 456 ps (446 ps) | 240 ps (221 ps) |
| setup at that point, Q rising | -70 ps (56 ps) | -107 ps (103 ps) | -45 ps (31 ps) |
| least D-to-Q, Q falling | 284 ps (346 ps) | 432 ps (544 ps) | 204 ps (246 ps) |
| setup at that point, Q falling | -84 ps (108 ps) | -126 ps (187 ps) | -67 ps (71 ps) |
| energy a cycle, D held at 0 | 61.9 fJ (52.5 fJ) | 50.2 fJ (42.2 fJ) | 71.3 fJ (60.9 fJ) |
| CLK capacitance | 3.63 fF (2.98 fF) | 3.60 fF (2.97 fF) | 3.67 fF (3.01 fF) |
| D capacitance | 1.98 fF (1.81 fF) | 2.03 fF (1.78 fF) | 1.93 fF (1.83 fF) |

The platform's flop is in parentheses. Its area is 27.17 um2 against 43.16 um2. The pulsed cell takes D up to 126 ps after the CLK edge, so its least D-to-Q, which is what a path ending in a flip-flop sees, is 18 % shorter for Q falling and 2 to 9 % longer for Q rising, while its clock-to-Q is 50 to 76 % longer. The slower delays are on the pending list.
