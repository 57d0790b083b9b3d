# ab_dlxtp_p_1

ab_dlxtp_p_1 is a latch that is transparent while GATE is high, made to be driven by a short pulse from ab_pgen_1. Together the two cells are the survey's proposed 15-transistor flip-flop (Proposed Flip Flop Circuit, section 4.2 of the survey), split so that one generator can serve several latches. The survey has no schematic in our copy, so the circuit is the reading of circuits.md: the latch of SFTFF (Hwang, Lin and Sheu, "Low-power pulse-triggered flip-flop design based on a signal feed-through scheme", IEEE TVLSI 22(1), 2014) without the conditional device on QB. The schematic is cells/ab_dlxtp_p_1.cdl.

## Operation

While GATE is high, two paths set qi. With D high, MN1 and MN2 discharge x against the always-on pMOS MP1, and MP2 pulls qi up. With D low, x stays high and the pass transistor MNX pulls qi down into D's driver. MNX also passes a high D, up to an nMOS threshold below VPWR, which helps MP2 at the start of the pulse. This is the signal feed-through of SFTFF, where the survey gets its short D-to-Q delay.

When GATE falls, MN1 and MNX turn off. MP1 lifts x again and turns MP2 off, and the keeper (MP3 and MN3 forward, the long XKP and XKN back) holds qi. Q is qi buffered through qb and the output inverter.

| Pin | Direction | Function |
|---|---|---|
| D | input | data |
| GATE | input | latch enable, transparent while high |
| Q | output | stored data |
| VPWR, VGND | supply | power and ground |
| VPB, VNB | supply | nwell and substrate |

Note that D is not a plain gate input. For the whole pulse MNX ties qi to the D net, so D's driver must pull qi against the keeper, and a glitch on D during the pulse reaches Q. The pre-layout pair bench (`make pair-sizing`) and `make clock-slew` therefore drive D through two inverters, the second with the widths of sky130_fd_sc_hd__inv_1. `ablat char` and the robustness benches drive D from an ideal ramp, so the Liberty's setup and delays and the robustness figures hold for that source only. Behind a real driver a 1 at the Liberty setup time can be missed, which is on the pending list as char:data_driver.

## Devices

Every device is a single-finger sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8. pMOS bulks are on VPB and nMOS bulks on VNB. Sizes are in um.

| Device | Type | Drain | Gate | Source | W/L | Role |
|---|---|---|---|---|---|---|
| XMP1 | pfet_01v8 | x | VGND | VPWR | 0.42/0.50 | always-on load of x |
| XMN1 | nfet_01v8 | x | GATE | n1 | 0.42/0.15 | discharge of x, pulse |
| XMN2 | nfet_01v8 | n1 | D | VGND | 0.65/0.15 | discharge of x, data |
| XMP2 | pfet_01v8 | qi | x | VPWR | 1.05/0.15 | pull-up of qi |
| XMNX | nfet_01v8 | qi | GATE | D | 0.70/0.15 | feed-through pass transistor |
| XMP3, XMN3 | pfet_01v8, nfet_01v8 | qb | qi | VPWR, VGND | 0.42/0.15, 0.70/0.15 | keeper, forward inverter |
| XKP, XKN | pfet_01v8, nfet_01v8 | qi | qb | VPWR, VGND | 0.42/1.50 | keeper, weak feedback inverter |
| XMP4, XMN4 | pfet_01v8, nfet_01v8 | Q | qb | VPWR, VGND | 1.00/0.15, 0.65/0.15 | output inverter |

| Node | Meaning |
|---|---|
| x | low while GATE is high and D is high, otherwise pulled high by MP1 |
| n1 | between the GATE and D devices of the discharge stack |
| qi | the stored value |
| qb | its inverse, which drives Q and the keeper |

## Counts and floating nodes

The survey counts 11 transistors for this latch and the SKY130 cell has the same 11. No node floats while GATE is stopped at either level. x is always driven, by MP1 or by the discharge stack, and qi is held by the static keeper. So the cell needs no keeper beyond the survey's and has no retention case of its own.

The price of the always-on load is a ratioed fight. While GATE is high and D is high, MP1 conducts against MN1 and MN2, which costs static current for the length of the pulse. MP1 is 0.50 um long so that x falls well below the threshold of MP2 at every corner. After extraction that current is 41.4 uW at tt_025 and 24.3 uW at ss_125 (lib/ablat__tt_025C_1v80.lib and lib/ablat__ss_125C_1v60.lib, leakage when GATE&D, from `make char` at commit ec331c1). A GATE held high with D high, as by a stopped clock in a flop-style netlist, draws it all the time, so the cell is only for pulsed GATE.

The keeper's feedback inverter is 1.5 um long, because in a short pulse MP2 must pull qi above the trip point of MP3 and MN3 against XKN, and MNX must pull it below against XKP through D's driver. The capture of a 1 at ss_m40 sets this length. MN3 is wider than MP3 so that the trip point sits high, which helps the capture of a 0: once GATE falls nothing pulls qi down, while x recovers slowly through MP1 and lets MP2 finish a capture of a 1 after the pulse. At ff_125 the capture of a 0 is the one that runs out of margin first.

## Sizing

The latch was sized together with its generator, and the figures of the pair are in the topology note of ab_pgen_1.
