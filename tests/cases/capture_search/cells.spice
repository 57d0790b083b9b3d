* Stand-ins for ab_dfxtp_sft_1, ab_pgen_1 and ab_dlxtp_p_1 built from ideal elements, so that the
* capture bench's figures can be worked out by hand. The case sets the parameters.
*
* The chain node (d2, c1) is charged by a current proportional to CLK and emptied while CLK is at
* 0 V, so once the CLK ramp has ended it stands at VDD/2 times (t - edge) / chain, the edge being the
* CLK 50 % point. The chain output (clkbd, s1) falls straight from VDD to 0 over chain_fall, centred
* on the node's half-supply crossing. The pulse (pc, P) is the lesser of the chain output and a
* straight copy of the CLK rise, clock_gain times as steep, that crosses VDD/2 where CLK crosses
* clock_threshold of VDD; swing scales it. The charge that the pulse gives its load is taken from the
* chain node, so the chain output falls load_delay (seconds per farad) times the load later. A latch
* follows D while its pulse is above VDD/2 and keeps what D was when the pulse fell through VDD/2.
* Q is q_high or q_low of VDD for a stored 1 or 0, and q_end_low for a 0 stored after a 1.

.subckt fake_generator CLK VGND VPWR node chain_output pulse chain=300p chain_fall=40p swing=1
+ clock_threshold=0.5 clock_gain=1 load_delay=0
* The node carries 500 fF so that the fixtures' switch, 200 ohms to VPWR, moves it over tens of
* picoseconds, which the simulator's steps resolve.
.param node_cap = 500f
Bcharge VGND node I = node_cap * v(CLK, VGND) / (2 * chain) - (load_delay * node_cap / (2 * chain)) * i(Vsense) * (v(chain_output, VGND) > 0.999 * v(VPWR, VGND) ? 1 : 0)
Cnode node VGND {node_cap}
Bempty node VGND I = 10m * max(0, 1 - v(CLK, VGND) / 10m) * v(node, VGND)
Bchain chain_output VGND V = max(0, min(v(VPWR, VGND), v(VPWR, VGND) / 2 - (2 * chain / chain_fall) * (v(node, VGND) - v(VPWR, VGND) / 2)))

* pulse, and the source that senses the load's charge
Bdrive drive VGND V = swing * min(v(chain_output, VGND), max(0, min(v(VPWR, VGND), v(VPWR, VGND) / 2 + clock_gain * (v(CLK, VGND) - clock_threshold * v(VPWR, VGND)))))
Vsense drive pulse 0
.ends fake_generator

.subckt fake_latch D open VGND VPWR Q q_high=1 q_low=0 q_end_low=0
* The store follows D through 100 S, closed off as the pulse falls from 55 % to 50 % of VDD. It is
* stiff, so the deck must be integrated with Gear's method; the trapezoidal rule leaves it ringing
* by a millivolt.
Bfollow VGND store I = 100 * max(0, min(1, (v(open, VGND) - v(VPWR, VGND) / 2) / (0.05 * v(VPWR, VGND)))) * (v(D, VGND) - v(store, VGND))
Cstore store VGND 10f
Rstore store VGND 1e12

* seen goes high with the first stored 1 and stays there
Bseen VGND seen I = 1m * max(0, min(1, (v(store, VGND) - v(VPWR, VGND) / 2) / (0.05 * v(VPWR, VGND)))) * (v(VPWR, VGND) - v(seen, VGND))
Cseen seen VGND 10f
Rseen seen VGND 1e12

Blow low VGND V = q_low * v(VPWR, VGND) + (q_end_low - q_low) * v(seen, VGND)
BQ Q VGND V = v(low, VGND) + (q_high * v(VPWR, VGND) - v(low, VGND)) * v(store, VGND) / v(VPWR, VGND)
.ends fake_latch

.subckt ab_dfxtp_sft_1 CLK D VGND VNB VPB VPWR Q
Xgenerator CLK VGND VPWR d2 clkbd pc fake_generator chain={sft_chain} chain_fall={sft_chain_fall}
+ swing={sft_swing} clock_threshold={sft_clock_threshold} clock_gain={sft_clock_gain}
Xlatch D pc VGND VPWR Q fake_latch q_high={sft_q_high} q_low={sft_q_low} q_end_low={sft_q_end_low}
.ends ab_dfxtp_sft_1

.subckt ab_pgen_1 CLK VGND VNB VPB VPWR P
Xgenerator CLK VGND VPWR c1 s1 P fake_generator chain={pgen_chain} chain_fall={pgen_chain_fall}
+ swing={pgen_swing} clock_threshold={pgen_clock_threshold} clock_gain={pgen_clock_gain}
+ load_delay={pgen_load_delay}
.ends ab_pgen_1

.subckt ab_dlxtp_p_1 D GATE VGND VNB VPB VPWR Q
Cgate GATE VGND 1f
Xlatch D GATE VGND VPWR Q fake_latch q_high={latch_q_high} q_low={latch_q_low} q_end_low={latch_q_end_low}
.ends ab_dlxtp_p_1
