* Stand-ins for benches/hold.sp: an ideal master-slave flop that samples D at the CLK rise delayed
* by sample_sft, and a pulse generator whose P is high from pulse_rise to pulse_fall after the CLK
* rise, opening an ideal latch. A switch opens when its control passes half supply, and the master
* or latch then keeps the value D had, so a trial holds when D is still within 10 % of its rail
* there. D's ramp is 58.55 ps / 0.6 = 97.58 ps from rail to rail, so it leaves that band 0.4 of a
* ramp (39.03 ps) ahead of its 50 % point, and the least hold is the delay plus 39.03 ps. The
* flop's master follows D through a resistor of r_rise or r_fall into 10 fF and then through its
* switch of 100 ohm into 10 fF, each of which lags the ramp by its time constant.

* A switch is a conductance of 10 mS that turns on over some 10 mV of its control around half
* supply, smooth so that the time step does not decide when it opens.

.subckt ab_dfxtp_sft_1 CLK D VGND VNB VPB VPWR Q
Tsample CLK VGND late VGND z0=50 td={sample_sft}
Rsample late VGND 50
Bopen open VGND v = v(VPWR) - v(late)
Bfollow VGND follower i = (v(D) - v(follower)) / (v(D) > v(follower) ? {r_rise} : {r_fall})
Cfollower follower VGND 10f
Bmaster follower master i = (v(follower) - v(master)) * 0.005 * (1 + tanh((v(open) - {vdd / 2}) / 0.005))
Cmaster master VGND 10f
Ebuffer buffered VGND master VGND 1
Bslave buffered slave i = (v(buffered) - v(slave)) * 0.005 * (1 + tanh((v(late) - {vdd / 2}) / 0.005))
Cslave slave VGND 10f
Eq Q VGND slave VGND 1
Rpc pc VGND 1k
.ends

.subckt ab_pgen_1 CLK VGND VNB VPB VPWR P
Trise CLK VGND opened VGND z0=50 td={pulse_rise}
Ropened opened VGND 50
Tfall CLK VGND closed VGND z0=50 td={pulse_fall}
Rclosed closed VGND 50
Bp P VGND v = {vdd} * 0.25 * (1 + tanh((v(opened) - {vdd / 2}) / 0.02)) * (1 - tanh((v(closed) - {vdd / 2}) / 0.02))
.ends

.subckt ab_dlxtp_p_1 D GATE VGND VNB VPB VPWR Q
Bthrough D held i = (v(D) - v(held)) * 0.005 * (1 + tanh((v(GATE) - {vdd / 2}) / 0.005))
Cheld held VGND 10f
Eq Q VGND held VGND 1
.ends
