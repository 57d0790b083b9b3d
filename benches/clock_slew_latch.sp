ab_dlxtp_p_1 alone, its GATE pulse of a given 20 % to 80 % transition and width at 50 %
* gate_slew and gate_width come with vdd from the run's header. GATE is a straight ramp of
* gate_slew/0.6 from rail to rail each way. Pulse 1 sets Q to 0, D rises, pulse 2 captures a 1,
* D falls and pulse 3 captures a 0. Q is sampled just before D next changes.

.param gate_ramp={gate_slew/0.6} first=1n period={2*(gate_width+gate_ramp)+3n}

* input driver, two inverters, the second as wide as the kit's inv_1
.subckt driver in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* GATE and D
Vgate gate 0 pulse(0 {vdd} {first-gate_ramp/2} {gate_ramp} {gate_ramp} {gate_width-gate_ramp} {period} 3)
Vd d_source 0 pulse(0 {vdd} {first+period/2-25p} 50p 50p {period-50p} {10*period} 1)

* cell
* D is tied to the latch's inner node during the pulse, so it has a driver.
Xd d_source d vpwr vgnd driver
Xlatch d gate vgnd vgnd vpwr vpwr q ab_dlxtp_p_1

.options chgtol=1e-16 trtol=1
.tran 1p {first+2.5*period} 0 5p

.meas tran supply find v(vpwr) at=0.2n
.meas tran latch_gate_width trig v(gate) val={vdd/2} rise=2 targ v(gate) val={vdd/2} fall=2
.meas tran latch_gate_rise trig v(gate) val={0.2*vdd} rise=2 targ v(gate) val={0.8*vdd} rise=2
.meas tran latch_gate_fall trig v(gate) val={0.8*vdd} fall=2 targ v(gate) val={0.2*vdd} fall=2
.meas tran latch_q1 find v(q) at={first+1.5*period-0.1n}
.meas tran latch_q0 find v(q) at={first+2.5*period-0.1n}

.control
set num_threads=1
.endc

.end
