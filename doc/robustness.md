# Robustness

## Hand reading of one margin

The margin of ab_dfxtp_sft_1 at tt_025 was read again from the waveforms of the margin bench. The bench run was `signoff sim signoff/ablat.toml margin --corner tt_025` on 2026-12-20 at commit 6d8bfc9, in a clone holding the built views of the main tree. It printed these figures, and the row margin was missed at tt_025 by both pairs.

| Fixture | captured | width_ps | lost_ps | margin_pct |
|---|---|---|---|---|
| ab_dfxtp_sft_1 | 1 | 136.761 | 17.755 | 12.9825 |
| pair, full load | 1 | 169.43 | 0.334 | 0.197132 |
| pair, one latch | 1 | 173.999 | 5.644 | 3.2437 |

The bench does not print its switch times, so we found them by replaying the bisection on the measures that its log holds for each of the twelve transients. For the flip-flop the bracket runs from -375 ps to the nominal chain fall plus 10 ps (137.348 ps), so one step of the search is 0.250 ps. The last passing switch time is 85.813 ps after the CLK edge and the first failing one is 85.563 ps, and the replay gives the bench's lost_ps. The deck that the run left (run.sp beside its log) was then run three more times with its control block replaced by one transient and `wrdata`: without the switch, and with every fixture's switch where the bench had it at the last passing and at the first failing time of the flip-flop. These reruns used the ngspice set-up that signoff wrote for the bench and one thread, and they gave the bench's chain measures to 1 fs. The crossings below were read from the written waveforms by a straight line between the two time points around each crossing. Times are after the 50 % point of the CLK edge. The replay and the reading were short scratch scripts and are not kept in the tree.

| Reading | Time (ps) | Time points around it |
|---|---|---|
| clkbd falls through 0.9 V at edge 2, no switch | 127.348 | 125.850 ps at 0.953 V, 133.850 ps at 0.671 V |
| clkbd falls through 0.9 V at edge 3, no switch | 127.415 | 124.283 ps at 1.009 V, 132.643 ps at 0.717 V |
| pc rises through 0.9 V at edge 2, no switch | 77.652 | 77.452 ps at 0.892 V, 87.452 ps at 1.281 V |
| pc falls through 0.9 V at edge 2, no switch | 214.413 | 205.992 ps at 1.306 V, 215.992 ps at 0.824 V |
| clkbd falls at edge 2, last passing switch | 109.622 | 107.135 ps at 1.023 V, 117.135 ps at 0.528 V |
| clkbd falls at edge 3, last passing switch | 109.593 | 109.283 ps at 0.916 V, 110.283 ps at 0.865 V |
| clkbd falls at edge 2, first failing switch | 109.431 | 106.850 ps at 1.028 V, 116.850 ps at 0.532 V |
| clkbd falls at edge 3, first failing switch | 109.404 | 109.283 ps at 0.906 V, 110.283 ps at 0.855 V |

The switch's control passes its 1.0 V threshold 5.556 ps after the switch time (91.369 ps for the last passing switch), and clkbd reaches half supply about 18 ps later. Q is 1.8 V at edge 3 with the last passing switch and 0.4 µV with the first failing one, so it is the capture of the 1 at edge 2 that fails. D crosses 0.9 V at 95.747 ps, 14 ps before the chain output falls.

| Figure | By hand | Bench |
|---|---|---|
| width_ps | 214.413 - 77.652 = 136.761 | 136.761 |
| lost_ps | 127.348 - 109.593 = 17.755 | 17.755 |
| margin_pct | 100 * 17.755 / 136.761 = 12.98 | 12.9825 |

The reading agrees with the bench to the last digit that ngspice prints, as it must, because both draw a straight line between the same time points. What the reading adds is how far apart those points are. Around the chain's fall at edge 2 they are 8 to 10 ps apart, the largest step that `tran 10p` allows, and clkbd falls by half a volt within one step, so each 50 % time is a straight line drawn across a curve. Note also that the earlier of the two falls, which the bench takes, comes from edge 3 here, while the capture that fails is the one at edge 2.

The same three transients were run again with a largest step of 0.5 ps. The chain's falls then move to 127.442 ps without the switch and to 110.008 ps with the last passing switch, the width to 136.964 ps, and the first failing switch time captures. The whole bench deck run again with that step (the bench's own `tran` with a largest step of 0.5 ps added, 12 transients in 5 minutes 11 seconds on one core) puts the last passing switch at 85.397 ps, 0.42 ps earlier, and gives width_ps 136.964, lost_ps 17.761 and margin_pct 12.9676 for the flip-flop, and 0.0790602 % and 3.22083 % for the two pairs. The boundary of the search thus moves by more than one step of the bisection when the time step changes, but the margin, which is a difference of two chain falls measured the same way, moves by 0.015 % of the width.
