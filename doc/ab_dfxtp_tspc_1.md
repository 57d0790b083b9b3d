# ab_dfxtp_tspc_1

ab_dfxtp_tspc_1 is a rising-edge D flip-flop built on the true single-phase clock (TSPC) flip-flop of Yuan and Svensson ("High-speed CMOS circuit technique", IEEE JSSC, 1989). The nine-transistor core has three stages on one clock. A static output inverter drives Q, and five weak keepers hold the nodes that the clock leaves floating, so that the cell keeps its state with the clock stopped at either level. The schematic is cells/ab_dfxtp_tspc_1.cdl.

## Operation

While CLK is low, the first stage is a clocked inverter that follows D, so dn is the inverse of D. The second stage precharges pre to VPWR through MP3, and the third stage is cut off from both its pull-down (MN5 off) and its pull-up (MP4 off, since pre is high), so qn keeps the last value.

When CLK rises, MP2 turns off the pull-up of the first stage and MN3 lets the second stage evaluate. If dn is high (D was 0), pre discharges through MN2 and MN3, MP4 pulls qn high and Q falls. If dn is low (D was 1), pre stays high, MN4 and MN5 pull qn low and Q rises. While CLK stays high, pre can only fall, so a later change of D cannot reach Q.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, rising edge active |
| D | input | data |
| Q | output | stored data |
| VPWR, VGND | supply | power and ground |
| VPB, VNB | supply | nwell and substrate |

## Devices

Every device is a single-finger sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8. pMOS bulks are on VPB and nMOS bulks on VNB. Sizes are in um.

| Device | Type | Drain | Gate | Source | W/L | Role |
|---|---|---|---|---|---|---|
| XMP1 | pfet_01v8 | p1 | D | VPWR | 1.0/0.15 | first stage, data pull-up |
| XMP2 | pfet_01v8 | dn | CLK | p1 | 1.0/0.15 | first stage, clocked pull-up |
| XMN1 | nfet_01v8 | dn | D | VGND | 0.65/0.15 | first stage, data pull-down |
| XMP3 | pfet_01v8 | pre | CLK | VPWR | 0.42/0.15 | precharge |
| XMN2 | nfet_01v8 | pre | dn | n2 | 0.65/0.15 | evaluate |
| XMN3 | nfet_01v8 | n2 | CLK | VGND | 0.65/0.15 | evaluate, clocked foot |
| XMP4 | pfet_01v8 | qn | pre | VPWR | 1.0/0.15 | third stage pull-up |
| XMN4 | nfet_01v8 | qn | pre | n3 | 0.65/0.15 | third stage pull-down |
| XMN5 | nfet_01v8 | n3 | CLK | VGND | 0.65/0.15 | third stage, clocked foot |
| XMP5 | pfet_01v8 | Q | qn | VPWR | 1.0/0.15 | output inverter |
| XMN6 | nfet_01v8 | Q | qn | VGND | 0.65/0.15 | output inverter |
| XKN1 | nfet_01v8 | dn | pre | n2 | 0.42/1.0 | keeper, dn low while CLK is high |
| XKP2 | pfet_01v8 | pre | qn | VPWR | 0.42/0.5 | keeper, pre high while CLK is high |
| XKN2 | nfet_01v8 | pre | qn | n3 | 0.42/0.5 | keeper, pre low while CLK is high |
| XKP3 | pfet_01v8 | qn | Q | VPWR | 0.42/0.5 | keeper, qn high while CLK is low |
| XKN3 | nfet_01v8 | qn | Q | VGND | 0.42/1.0 | keeper, qn low while CLK is low |

The cell has 16 transistors: 9 in the TSPC core, 2 in the output inverter and 5 keepers.

| Node | Meaning |
|---|---|
| dn | first-stage output, the inverse of D while CLK is low |
| p1 | between the two pMOS of the first stage |
| pre | precharged second-stage node, high for a stored 1 |
| n2 | foot of the second stage, grounded by MN3 while CLK is high |
| qn | third-stage output, the inverse of Q |
| n3 | foot of the third stage, grounded by MN5 while CLK is high |

## Floating nodes and keepers

A node held only by charge does not last at ff_125. The design review of the plan (finding 6) found that an off pfet_01v8 of 0.42 um moves a 2.5 fF node by 0.4 V in about 26 ns, so every node that holds state with the clock stopped has a keeper.

| Clock stopped | Node | Floats when | Held by |
|---|---|---|---|
| high | dn, low | a 1 was captured and D then falls | KN1 through n2 and MN3 |
| high | pre, high | a 1 was captured | KP2 |
| high | pre, low | a 0 was captured and D then rises, so MN1 pulls dn low and MN2 turns off | KN2 through n3 and MN5 |
| low | qn, high | a 0 is stored | KP3 |
| low | qn, low | a 1 is stored | KN3 |

The case that needs KN1 is the subtle one. At ff_125 with a 1 captured and CLK held high, dn is held low by MN1 only while D stays 1. When D falls, dn floats low and the leakage of MP2 lifts it, so MN2 turns on, pre discharges and Q flips. KN1 is gated by pre and holds dn low for as long as pre is high.

dn also floats high when a 0 was captured and D stays 0 with CLK high. That state needs no keeper, because KN2 holds pre low whatever dn does. The stack nodes p1, n2 and n3 carry no state.

We deleted each keeper in turn from a scratch copy of the CDL and ran the retention deck. Without KN1 the case with a 1 stored, CLK high and D opposite fails at ff_125 and ss_125. Without KN2 the case with a 0 stored, CLK high and D opposite fails at ff_125. Without KN3 both cases with a 1 stored and CLK low fail at ff_125. Without KP2 or KP3 every case still passes at ff_125 and ss_125, because in these models the pMOS leakage is far larger than the nMOS leakage and keeps a floating high node high. We keep both, so that pre and qn are never held by leakage alone.

### Where the keepers are footed

KN1 and KN2 reach ground through the clocked feet n2 and n3, so they act only while CLK is high and never fight the precharge or the first stage while CLK is low. They use different feet on purpose. With both on n2, the path from pre through KN2 and KN1 into dn and MN1 would conduct while CLK is low, D is 1 and a 0 is stored. In this arrangement no stopped state has a path from VPWR to VGND, and the supply current of the cell in the retention deck stays at leakage level (table below).

The keepers do fight the logic during a capture. KN2 is still on from the old qn when a 1 is captured over a 0, so pre droops until qn falls. KN1 pulls dn down while pre discharges when a 0 is captured, which is a race that ends as pre falls. KN3 holds qn low against MP4 until Q falls when a 0 is captured over a 1. The keeper sizes are set by these three races.

## Sizing

The devices on the clock-to-Q paths (MN2 to MN5, MP4 and the output inverter) use the row limits of 0.65 um for nMOS and 1.0 um for pMOS at minimum length. The output inverter has the widths of the kit's sky130_fd_sc_hd__inv_1 (1.0 um and 0.65 um). MP1 and MP2 are 1.0 um so that the two-high stack charges dn quickly and keeps it up against KN1 while CLK rises. MP3 is 0.42 um because the precharge has the whole low phase, and a smaller device loads CLK less and fights the evaluation less while a slow clock edge rises.

The keepers must beat leakage of a few hundred nA at ff_125 and must lose the races above at every corner. A 0.42/1.0 nfet_01v8 still conducts about 57 uA at tt_025 with 1.8 V on gate and drain, so the nMOS keepers are not weak by nature, and their length is what keeps them below the logic. The keepers also cost delay through their gate area. Without any keeper the same capture deck gives 80 ps (rise) and 94 ps (fall).

We set the lengths from sweeps of scratch copies of the CDL through the clock-slew deck at the five corners of the specification and at sf and fs at 1.60 V and -40 C. With KN3 at 0.5 um, the fall of Q at sf took 1.76 ns because KN3 held qn against MP4, and Q was still high when the deck sampled it 1.8 ns after the edge. With every keeper at 0.5 um, the cell also missed a capture of 0 at fs with the 300 ps edge, and with every keeper at 0.3 um it missed captures at tt_025 and ss_125 with the 300 ps edge. KN1 at 0.5 um alone passed everywhere but gave no shorter clock-to-Q, so KN1 and KN3 stay at 1.0 um. KN2, KP2 and KP3 at 0.5 um passed at all seven corners and shortened clock-to-Q at tt_025 from 145 ps to 129 ps (rise) and from 221 ps to 193 ps (fall) against 1.0 um.

CLK drives MP2, MP3, MN3 and MN5 (2.72 um of gate width), and D drives MP1 and MN1 (1.65 um).

## Measured before layout

Every figure below comes from the schematic with the kit's models, before layout, with ngspice 45 on one thread. They were made on 2026-12-19 by `bash tests/scripts/test_tspc_prelayout.sh`, `bash tests/scripts/test_tspc_clock_slew_prelayout.sh` and `bash tests/scripts/test_tspc_retention_prelayout.sh`, which print the measures of benches/tspc_capture_prelayout.sp, benches/tspc_clock_slew_prelayout.sp and benches/tspc_retention_prelayout.sp. CLK and D each come from two inverters in series, the second with the widths of sky130_fd_sc_hd__inv_1, and Q drives 5 fF. The slow clock edge is a linear ramp with 300 ps from 20 % to 80 % straight into the pin. Clock-to-Q runs from 50 % of CLK to 50 % of Q.

### Capture at tt_025

| Edge | D | Q after the edge |
|---|---|---|
| 1 | 1 | 1.80 V |
| 2 | 0 | 0.00 V |
| 3 | 1 | 1.80 V |

Clock-to-Q is 129 ps for Q rising and 193 ps for Q falling, with a CLK slew of 29 ps. For comparison, the kit's Liberty for sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 gives about 0.31 ns and 0.29 ns at 5 fF and a 23 ps clock slew, and the platform's Liberty for sky130_fd_sc_hs__dfxtp_1 gives about 0.18 ns and 0.20 ns at 5 fF and a 26 ps clock slew. Those tables include layout parasitics and our figures do not, so the fall of Q is already slower than sky130_fd_sc_hs__dfxtp_1 before layout.

### Clock edge and Q glitch

Both values were captured at every corner with both clock edges. The glitch columns give the largest excursion of Q from its rail over the clock cycle in which D and Q are already equal (D = Q = 0, then D = Q = 1).

| Corner | Clock edge | CLK slew | Clock-to-Q rise | Clock-to-Q fall | Glitch, D = Q = 0 | Glitch, D = Q = 1 |
|---|---|---|---|---|---|---|
| tt_025 | sharp | 29 ps | 129 ps | 193 ps | 13.2 mV | 11.0 mV |
| tt_025 | 300 ps | 300 ps | 191 ps | 266 ps | 8.6 mV | 0.4 mV |
| ss_125 | sharp | 37 ps | 195 ps | 281 ps | 11.7 mV | 9.2 mV |
| ss_125 | 300 ps | 300 ps | 275 ps | 385 ps | 9.1 mV | 0.6 mV |
| ff_125 | sharp | 26 ps | 106 ps | 150 ps | 24.7 mV | 11.8 mV |
| ff_125 | 300 ps | 300 ps | 138 ps | 192 ps | 15.6 mV | 0.5 mV |

The TSPC glitch (finding 11 of the design review of the plan) happens when a 0 is captured over a 0. Until pre has fallen, MN4 and MN5 both conduct and pull qn down. MN4 (gate pre) is placed above MN5 (gate CLK), so n3 is charged to about VPWR minus a threshold while CLK is low and qn is high, and must be discharged along with qn, and KN2 helps pull pre down through the same foot. Q moved by 15.6 mV at ff_125 with the 300 ps edge.

### Retention at ff_125 and ss_125

Each case captures a value on a real transition, stops CLK high or low, holds D for 14 ns and then either keeps D or drives it to the opposite value at 20 ns and holds it until 1020 ns. The deviation is the largest distance of Q from its rail between 10 ns and 1020 ns, and the test fails above 10 % of VDD (195 mV at ff_125, 160 mV at ss_125). The supply current is the average of the cell alone from 100 ns to 1020 ns.

| Stored | CLK | D after 20 ns | Deviation, ff_125 | Deviation, ss_125 | Supply current, ff_125 | Supply current, ss_125 |
|---|---|---|---|---|---|---|
| 1 | high | same | 0.02 mV | 0.02 mV | 219 nA | 5.5 nA |
| 1 | high | opposite | 0.44 mV | 0.34 mV | 421 nA | 10.2 nA |
| 1 | low | same | 0.13 mV | 0.30 mV | 307 nA | 8.4 nA |
| 1 | low | opposite | 7.6 mV | 5.4 mV | 211 nA | 5.2 nA |
| 0 | high | same | 0.32 mV | 0.02 mV | 227 nA | 6.2 nA |
| 0 | high | opposite | 1.96 mV | 1.26 mV | 234 nA | 6.1 nA |
| 0 | low | same | 0.52 mV | 0.33 mV | 212 nA | 5.2 nA |
| 0 | low | opposite | 2.38 mV | 1.59 mV | 308 nA | 8.4 nA |

The largest deviations come from D switching at 20 ns, which couples into Q, and not from the hold itself.

## Layout

The generator (crates/ablat/src/cells/dfxtp_tspc.rs) places each row as one diffusion strip, in the order input stage, second stage, third stage and output inverter. Seven gates are shared by an nMOS and a pMOS, and XKN1 and XMN2 stand in the nMOS row alone, under a wide VPWR node. The long nets run on met1 over the rows and over the band between them, and the pins are on li1: CLK and D on their poly contacts in the band, Q on the strip that joins the output inverter's drains.

| Figure | Value |
|---|---|
| Width | 8.64 um (18 sites) |
| Area | 28.77 um2 |
| Wiring capacitance | 12.19 fF |

The area and wiring capacitance are signoff's figures from `signoff run signoff/ablat.toml` on 2026-12-19, in which drc, abutment, lvs, pex, lef and original passed for this cell. sky130_fd_sc_hs__dfxtp_1 is 8.16 um wide (27.17 um2).

## Not covered yet

The figures are from the schematic only. Setup, hold, minimum pulse width, pin capacitance and power have not been measured. Retention was run at ff_125 and ss_125 only, and the clock-slew deck at tt_025, ss_125 and ff_125. The glitch has no limit here. The Q glitch row and the CLK max_transition will be judged on the extracted netlist by signoff.
