ab_dfxtp_tspc_1, ab_dfxtp_sft_1 and ab_pgen_1 driving ab_dlxtp_p_1 at every CLK transition of the index
* Each CLK transition has a block of four cycles of its own, one block after the other, so that one
* instance of each cell sees every transition. The kit's models take longer to set up for each device
* the more devices a run holds, and 13 copies of every cell took 40 s before the transient began.
* In each block D rises in the middle of a low phase, edge 1 captures a 1 and edge 2 holds it, D
* falls, edge 3 captures a 0 and edge 4 holds it. Q is sampled where D next changes, and the glitch
* windows run from there for one whole cycle. CLK is a straight ramp of slew/0.6 from rail to rail.

* Each phase is flat for 1.5 ns beside its ramps, and D moves 0.75 ns before a rising ramp starts.
.param flat=1.5n lead=0.75n

* P's max_capacitance in the Liberty, less ab_dlxtp_p_1's GATE capacitance in the typical Liberty
.param p_max_cap=20.9f gate_cap=1.68994f

* ramp, period and start of each block, in the order they run
.param ramp_s10={0.01n/0.6} period_s10={2*ramp_s10+2*flat} start_s10={2.5n}
.param ramp_s17={0.01735n/0.6} period_s17={2*ramp_s17+2*flat} start_s17={start_s10+4*period_s10}
.param ramp_s26={0.02602n/0.6} period_s26={2*ramp_s26+2*flat} start_s26={start_s17+4*period_s17}
.param ramp_s39={0.03903n/0.6} period_s39={2*ramp_s39+2*flat} start_s39={start_s26+4*period_s26}
.param ramp_s59={0.05855n/0.6} period_s59={2*ramp_s59+2*flat} start_s59={start_s39+4*period_s39}
.param ramp_s88={0.08782n/0.6} period_s88={2*ramp_s88+2*flat} start_s88={start_s59+4*period_s59}
.param ramp_s132={0.13172n/0.6} period_s132={2*ramp_s132+2*flat} start_s132={start_s88+4*period_s88}
.param ramp_s198={0.19757n/0.6} period_s198={2*ramp_s198+2*flat} start_s198={start_s132+4*period_s132}
.param ramp_s296={0.29634n/0.6} period_s296={2*ramp_s296+2*flat} start_s296={start_s198+4*period_s198}
.param ramp_s444={0.44449n/0.6} period_s444={2*ramp_s444+2*flat} start_s444={start_s296+4*period_s296}
.param ramp_s667={0.6667n/0.6} period_s667={2*ramp_s667+2*flat} start_s667={start_s444+4*period_s444}
.param ramp_s1000={1.0n/0.6} period_s1000={2*ramp_s1000+2*flat} start_s1000={start_s667+4*period_s667}
.param ramp_s1500={1.5n/0.6} period_s1500={2*ramp_s1500+2*flat} start_s1500={start_s1000+4*period_s1000}
.param stop={start_s1500+4*period_s1500}

* windows of the pulses after edges 1 and 3, from D's change to the start of the falling ramp
.param from1_s10={start_s10+0.25n} to1_s10={start_s10+ramp_s10+2.25n} from3_s10={from1_s10+2*period_s10} to3_s10={to1_s10+2*period_s10}
.param from1_s17={start_s17+0.25n} to1_s17={start_s17+ramp_s17+2.25n} from3_s17={from1_s17+2*period_s17} to3_s17={to1_s17+2*period_s17}
.param from1_s26={start_s26+0.25n} to1_s26={start_s26+ramp_s26+2.25n} from3_s26={from1_s26+2*period_s26} to3_s26={to1_s26+2*period_s26}
.param from1_s39={start_s39+0.25n} to1_s39={start_s39+ramp_s39+2.25n} from3_s39={from1_s39+2*period_s39} to3_s39={to1_s39+2*period_s39}
.param from1_s59={start_s59+0.25n} to1_s59={start_s59+ramp_s59+2.25n} from3_s59={from1_s59+2*period_s59} to3_s59={to1_s59+2*period_s59}
.param from1_s88={start_s88+0.25n} to1_s88={start_s88+ramp_s88+2.25n} from3_s88={from1_s88+2*period_s88} to3_s88={to1_s88+2*period_s88}
.param from1_s132={start_s132+0.25n} to1_s132={start_s132+ramp_s132+2.25n} from3_s132={from1_s132+2*period_s132} to3_s132={to1_s132+2*period_s132}
.param from1_s198={start_s198+0.25n} to1_s198={start_s198+ramp_s198+2.25n} from3_s198={from1_s198+2*period_s198} to3_s198={to1_s198+2*period_s198}
.param from1_s296={start_s296+0.25n} to1_s296={start_s296+ramp_s296+2.25n} from3_s296={from1_s296+2*period_s296} to3_s296={to1_s296+2*period_s296}
.param from1_s444={start_s444+0.25n} to1_s444={start_s444+ramp_s444+2.25n} from3_s444={from1_s444+2*period_s444} to3_s444={to1_s444+2*period_s444}
.param from1_s667={start_s667+0.25n} to1_s667={start_s667+ramp_s667+2.25n} from3_s667={from1_s667+2*period_s667} to3_s667={to1_s667+2*period_s667}
.param from1_s1000={start_s1000+0.25n} to1_s1000={start_s1000+ramp_s1000+2.25n} from3_s1000={from1_s1000+2*period_s1000} to3_s1000={to1_s1000+2*period_s1000}
.param from1_s1500={start_s1500+0.25n} to1_s1500={start_s1500+ramp_s1500+2.25n} from3_s1500={from1_s1500+2*period_s1500} to3_s1500={to1_s1500+2*period_s1500}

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

* CLK and D
* Each block adds its own sources in series, which sit at 0 V outside the block. A sharp pulse
* before the first block sets every Q to 0.
Vclk_preset clk_0 0 pulse(0 {vdd} 0.5n 50p 50p 1n 10n 1)
Vclk_s10 clk_s10 clk_0 pulse(0 {vdd} {start_s10+lead} {ramp_s10} {ramp_s10} {flat} {period_s10} 4)
Vd_s10 d_s10 0 pulse(0 {vdd} {start_s10-25p} 50p 50p {2*period_s10-50p} {4*period_s10} 1)
Vclk_s17 clk_s17 clk_s10 pulse(0 {vdd} {start_s17+lead} {ramp_s17} {ramp_s17} {flat} {period_s17} 4)
Vd_s17 d_s17 d_s10 pulse(0 {vdd} {start_s17-25p} 50p 50p {2*period_s17-50p} {4*period_s17} 1)
Vclk_s26 clk_s26 clk_s17 pulse(0 {vdd} {start_s26+lead} {ramp_s26} {ramp_s26} {flat} {period_s26} 4)
Vd_s26 d_s26 d_s17 pulse(0 {vdd} {start_s26-25p} 50p 50p {2*period_s26-50p} {4*period_s26} 1)
Vclk_s39 clk_s39 clk_s26 pulse(0 {vdd} {start_s39+lead} {ramp_s39} {ramp_s39} {flat} {period_s39} 4)
Vd_s39 d_s39 d_s26 pulse(0 {vdd} {start_s39-25p} 50p 50p {2*period_s39-50p} {4*period_s39} 1)
Vclk_s59 clk_s59 clk_s39 pulse(0 {vdd} {start_s59+lead} {ramp_s59} {ramp_s59} {flat} {period_s59} 4)
Vd_s59 d_s59 d_s39 pulse(0 {vdd} {start_s59-25p} 50p 50p {2*period_s59-50p} {4*period_s59} 1)
Vclk_s88 clk_s88 clk_s59 pulse(0 {vdd} {start_s88+lead} {ramp_s88} {ramp_s88} {flat} {period_s88} 4)
Vd_s88 d_s88 d_s59 pulse(0 {vdd} {start_s88-25p} 50p 50p {2*period_s88-50p} {4*period_s88} 1)
Vclk_s132 clk_s132 clk_s88 pulse(0 {vdd} {start_s132+lead} {ramp_s132} {ramp_s132} {flat} {period_s132} 4)
Vd_s132 d_s132 d_s88 pulse(0 {vdd} {start_s132-25p} 50p 50p {2*period_s132-50p} {4*period_s132} 1)
Vclk_s198 clk_s198 clk_s132 pulse(0 {vdd} {start_s198+lead} {ramp_s198} {ramp_s198} {flat} {period_s198} 4)
Vd_s198 d_s198 d_s132 pulse(0 {vdd} {start_s198-25p} 50p 50p {2*period_s198-50p} {4*period_s198} 1)
Vclk_s296 clk_s296 clk_s198 pulse(0 {vdd} {start_s296+lead} {ramp_s296} {ramp_s296} {flat} {period_s296} 4)
Vd_s296 d_s296 d_s198 pulse(0 {vdd} {start_s296-25p} 50p 50p {2*period_s296-50p} {4*period_s296} 1)
Vclk_s444 clk_s444 clk_s296 pulse(0 {vdd} {start_s444+lead} {ramp_s444} {ramp_s444} {flat} {period_s444} 4)
Vd_s444 d_s444 d_s296 pulse(0 {vdd} {start_s444-25p} 50p 50p {2*period_s444-50p} {4*period_s444} 1)
Vclk_s667 clk_s667 clk_s444 pulse(0 {vdd} {start_s667+lead} {ramp_s667} {ramp_s667} {flat} {period_s667} 4)
Vd_s667 d_s667 d_s444 pulse(0 {vdd} {start_s667-25p} 50p 50p {2*period_s667-50p} {4*period_s667} 1)
Vclk_s1000 clk_s1000 clk_s667 pulse(0 {vdd} {start_s1000+lead} {ramp_s1000} {ramp_s1000} {flat} {period_s1000} 4)
Vd_s1000 d_s1000 d_s667 pulse(0 {vdd} {start_s1000-25p} 50p 50p {2*period_s1000-50p} {4*period_s1000} 1)
Vclk_s1500 clk clk_s1000 pulse(0 {vdd} {start_s1500+lead} {ramp_s1500} {ramp_s1500} {flat} {period_s1500} 4)
Vd_s1500 d d_s1000 pulse(0 {vdd} {start_s1500-25p} 50p 50p {2*period_s1500-50p} {4*period_s1500} 1)

* cells
* D of the two feed-through latches is tied to their inner node during the pulse, so each has a driver.
Xtspc clk d vgnd vgnd vpwr vpwr q_tspc ab_dfxtp_tspc_1
Xdsft d d_sft vpwr vgnd driver
Xsft clk d_sft vgnd vgnd vpwr vpwr q_sft ab_dfxtp_sft_1
Xpgen clk vgnd vgnd vpwr vpwr gate ab_pgen_1
Cgate gate vgnd {p_max_cap-gate_cap}
Xdlatch d d_latch vpwr vgnd driver
Xlatch d_latch gate vgnd vgnd vpwr vpwr q_latch ab_dlxtp_p_1

* An unloaded output moves only a few femtocoulombs, so chgtol is lowered for the step control to see it.
.options chgtol=1e-16 trtol=1
.tran 1p {stop} 0 50p

.meas tran supply find v(vpwr) at=0.2n

* 0.01 ns
.meas tran tspc_s10_q1 find v(q_tspc) at={start_s10+period_s10}
.meas tran tspc_s10_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s10+period_s10} to={start_s10+2*period_s10-0.1n}
.meas tran tspc_s10_q0 find v(q_tspc) at={start_s10+3*period_s10}
.meas tran tspc_s10_glitch0 max par('abs(v(q_tspc))') from={start_s10+3*period_s10} to={start_s10+4*period_s10-0.1n}
.meas tran sft_s10_q1 find v(q_sft) at={start_s10+period_s10}
.meas tran sft_s10_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s10+period_s10} to={start_s10+2*period_s10-0.1n}
.meas tran sft_s10_q0 find v(q_sft) at={start_s10+3*period_s10}
.meas tran sft_s10_glitch0 max par('abs(v(q_sft))') from={start_s10+3*period_s10} to={start_s10+4*period_s10-0.1n}
.meas tran pair_s10_q1 find v(q_latch) at={start_s10+period_s10}
.meas tran pair_s10_q0 find v(q_latch) at={start_s10+3*period_s10}
.meas tran pair_s10_peak1 max v(gate) from={from1_s10} to={to1_s10}
.meas tran pair_s10_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s10} to={to1_s10} targ v(gate) val={vdd/2} fall=1 from={from1_s10} to={to1_s10}
.meas tran pair_s10_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s10} to={to1_s10} targ v(gate) val={0.8*vdd} rise=1 from={from1_s10} to={to1_s10}
.meas tran pair_s10_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s10} to={to1_s10} targ v(gate) val={0.2*vdd} fall=1 from={from1_s10} to={to1_s10}
.meas tran pair_s10_peak3 max v(gate) from={from3_s10} to={to3_s10}
.meas tran pair_s10_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s10} to={to3_s10} targ v(gate) val={vdd/2} fall=1 from={from3_s10} to={to3_s10}
.meas tran pair_s10_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s10} to={to3_s10} targ v(gate) val={0.8*vdd} rise=1 from={from3_s10} to={to3_s10}
.meas tran pair_s10_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s10} to={to3_s10} targ v(gate) val={0.2*vdd} fall=1 from={from3_s10} to={to3_s10}

* 0.01735 ns
.meas tran tspc_s17_q1 find v(q_tspc) at={start_s17+period_s17}
.meas tran tspc_s17_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s17+period_s17} to={start_s17+2*period_s17-0.1n}
.meas tran tspc_s17_q0 find v(q_tspc) at={start_s17+3*period_s17}
.meas tran tspc_s17_glitch0 max par('abs(v(q_tspc))') from={start_s17+3*period_s17} to={start_s17+4*period_s17-0.1n}
.meas tran sft_s17_q1 find v(q_sft) at={start_s17+period_s17}
.meas tran sft_s17_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s17+period_s17} to={start_s17+2*period_s17-0.1n}
.meas tran sft_s17_q0 find v(q_sft) at={start_s17+3*period_s17}
.meas tran sft_s17_glitch0 max par('abs(v(q_sft))') from={start_s17+3*period_s17} to={start_s17+4*period_s17-0.1n}
.meas tran pair_s17_q1 find v(q_latch) at={start_s17+period_s17}
.meas tran pair_s17_q0 find v(q_latch) at={start_s17+3*period_s17}
.meas tran pair_s17_peak1 max v(gate) from={from1_s17} to={to1_s17}
.meas tran pair_s17_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s17} to={to1_s17} targ v(gate) val={vdd/2} fall=1 from={from1_s17} to={to1_s17}
.meas tran pair_s17_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s17} to={to1_s17} targ v(gate) val={0.8*vdd} rise=1 from={from1_s17} to={to1_s17}
.meas tran pair_s17_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s17} to={to1_s17} targ v(gate) val={0.2*vdd} fall=1 from={from1_s17} to={to1_s17}
.meas tran pair_s17_peak3 max v(gate) from={from3_s17} to={to3_s17}
.meas tran pair_s17_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s17} to={to3_s17} targ v(gate) val={vdd/2} fall=1 from={from3_s17} to={to3_s17}
.meas tran pair_s17_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s17} to={to3_s17} targ v(gate) val={0.8*vdd} rise=1 from={from3_s17} to={to3_s17}
.meas tran pair_s17_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s17} to={to3_s17} targ v(gate) val={0.2*vdd} fall=1 from={from3_s17} to={to3_s17}

* 0.02602 ns
.meas tran tspc_s26_q1 find v(q_tspc) at={start_s26+period_s26}
.meas tran tspc_s26_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s26+period_s26} to={start_s26+2*period_s26-0.1n}
.meas tran tspc_s26_q0 find v(q_tspc) at={start_s26+3*period_s26}
.meas tran tspc_s26_glitch0 max par('abs(v(q_tspc))') from={start_s26+3*period_s26} to={start_s26+4*period_s26-0.1n}
.meas tran sft_s26_q1 find v(q_sft) at={start_s26+period_s26}
.meas tran sft_s26_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s26+period_s26} to={start_s26+2*period_s26-0.1n}
.meas tran sft_s26_q0 find v(q_sft) at={start_s26+3*period_s26}
.meas tran sft_s26_glitch0 max par('abs(v(q_sft))') from={start_s26+3*period_s26} to={start_s26+4*period_s26-0.1n}
.meas tran pair_s26_q1 find v(q_latch) at={start_s26+period_s26}
.meas tran pair_s26_q0 find v(q_latch) at={start_s26+3*period_s26}
.meas tran pair_s26_peak1 max v(gate) from={from1_s26} to={to1_s26}
.meas tran pair_s26_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s26} to={to1_s26} targ v(gate) val={vdd/2} fall=1 from={from1_s26} to={to1_s26}
.meas tran pair_s26_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s26} to={to1_s26} targ v(gate) val={0.8*vdd} rise=1 from={from1_s26} to={to1_s26}
.meas tran pair_s26_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s26} to={to1_s26} targ v(gate) val={0.2*vdd} fall=1 from={from1_s26} to={to1_s26}
.meas tran pair_s26_peak3 max v(gate) from={from3_s26} to={to3_s26}
.meas tran pair_s26_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s26} to={to3_s26} targ v(gate) val={vdd/2} fall=1 from={from3_s26} to={to3_s26}
.meas tran pair_s26_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s26} to={to3_s26} targ v(gate) val={0.8*vdd} rise=1 from={from3_s26} to={to3_s26}
.meas tran pair_s26_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s26} to={to3_s26} targ v(gate) val={0.2*vdd} fall=1 from={from3_s26} to={to3_s26}

* 0.03903 ns
.meas tran tspc_s39_q1 find v(q_tspc) at={start_s39+period_s39}
.meas tran tspc_s39_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s39+period_s39} to={start_s39+2*period_s39-0.1n}
.meas tran tspc_s39_q0 find v(q_tspc) at={start_s39+3*period_s39}
.meas tran tspc_s39_glitch0 max par('abs(v(q_tspc))') from={start_s39+3*period_s39} to={start_s39+4*period_s39-0.1n}
.meas tran sft_s39_q1 find v(q_sft) at={start_s39+period_s39}
.meas tran sft_s39_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s39+period_s39} to={start_s39+2*period_s39-0.1n}
.meas tran sft_s39_q0 find v(q_sft) at={start_s39+3*period_s39}
.meas tran sft_s39_glitch0 max par('abs(v(q_sft))') from={start_s39+3*period_s39} to={start_s39+4*period_s39-0.1n}
.meas tran pair_s39_q1 find v(q_latch) at={start_s39+period_s39}
.meas tran pair_s39_q0 find v(q_latch) at={start_s39+3*period_s39}
.meas tran pair_s39_peak1 max v(gate) from={from1_s39} to={to1_s39}
.meas tran pair_s39_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s39} to={to1_s39} targ v(gate) val={vdd/2} fall=1 from={from1_s39} to={to1_s39}
.meas tran pair_s39_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s39} to={to1_s39} targ v(gate) val={0.8*vdd} rise=1 from={from1_s39} to={to1_s39}
.meas tran pair_s39_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s39} to={to1_s39} targ v(gate) val={0.2*vdd} fall=1 from={from1_s39} to={to1_s39}
.meas tran pair_s39_peak3 max v(gate) from={from3_s39} to={to3_s39}
.meas tran pair_s39_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s39} to={to3_s39} targ v(gate) val={vdd/2} fall=1 from={from3_s39} to={to3_s39}
.meas tran pair_s39_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s39} to={to3_s39} targ v(gate) val={0.8*vdd} rise=1 from={from3_s39} to={to3_s39}
.meas tran pair_s39_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s39} to={to3_s39} targ v(gate) val={0.2*vdd} fall=1 from={from3_s39} to={to3_s39}

* 0.05855 ns
.meas tran tspc_s59_q1 find v(q_tspc) at={start_s59+period_s59}
.meas tran tspc_s59_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s59+period_s59} to={start_s59+2*period_s59-0.1n}
.meas tran tspc_s59_q0 find v(q_tspc) at={start_s59+3*period_s59}
.meas tran tspc_s59_glitch0 max par('abs(v(q_tspc))') from={start_s59+3*period_s59} to={start_s59+4*period_s59-0.1n}
.meas tran sft_s59_q1 find v(q_sft) at={start_s59+period_s59}
.meas tran sft_s59_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s59+period_s59} to={start_s59+2*period_s59-0.1n}
.meas tran sft_s59_q0 find v(q_sft) at={start_s59+3*period_s59}
.meas tran sft_s59_glitch0 max par('abs(v(q_sft))') from={start_s59+3*period_s59} to={start_s59+4*period_s59-0.1n}
.meas tran pair_s59_q1 find v(q_latch) at={start_s59+period_s59}
.meas tran pair_s59_q0 find v(q_latch) at={start_s59+3*period_s59}
.meas tran pair_s59_peak1 max v(gate) from={from1_s59} to={to1_s59}
.meas tran pair_s59_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s59} to={to1_s59} targ v(gate) val={vdd/2} fall=1 from={from1_s59} to={to1_s59}
.meas tran pair_s59_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s59} to={to1_s59} targ v(gate) val={0.8*vdd} rise=1 from={from1_s59} to={to1_s59}
.meas tran pair_s59_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s59} to={to1_s59} targ v(gate) val={0.2*vdd} fall=1 from={from1_s59} to={to1_s59}
.meas tran pair_s59_peak3 max v(gate) from={from3_s59} to={to3_s59}
.meas tran pair_s59_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s59} to={to3_s59} targ v(gate) val={vdd/2} fall=1 from={from3_s59} to={to3_s59}
.meas tran pair_s59_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s59} to={to3_s59} targ v(gate) val={0.8*vdd} rise=1 from={from3_s59} to={to3_s59}
.meas tran pair_s59_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s59} to={to3_s59} targ v(gate) val={0.2*vdd} fall=1 from={from3_s59} to={to3_s59}

* 0.08782 ns
.meas tran tspc_s88_q1 find v(q_tspc) at={start_s88+period_s88}
.meas tran tspc_s88_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s88+period_s88} to={start_s88+2*period_s88-0.1n}
.meas tran tspc_s88_q0 find v(q_tspc) at={start_s88+3*period_s88}
.meas tran tspc_s88_glitch0 max par('abs(v(q_tspc))') from={start_s88+3*period_s88} to={start_s88+4*period_s88-0.1n}
.meas tran sft_s88_q1 find v(q_sft) at={start_s88+period_s88}
.meas tran sft_s88_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s88+period_s88} to={start_s88+2*period_s88-0.1n}
.meas tran sft_s88_q0 find v(q_sft) at={start_s88+3*period_s88}
.meas tran sft_s88_glitch0 max par('abs(v(q_sft))') from={start_s88+3*period_s88} to={start_s88+4*period_s88-0.1n}
.meas tran pair_s88_q1 find v(q_latch) at={start_s88+period_s88}
.meas tran pair_s88_q0 find v(q_latch) at={start_s88+3*period_s88}
.meas tran pair_s88_peak1 max v(gate) from={from1_s88} to={to1_s88}
.meas tran pair_s88_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s88} to={to1_s88} targ v(gate) val={vdd/2} fall=1 from={from1_s88} to={to1_s88}
.meas tran pair_s88_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s88} to={to1_s88} targ v(gate) val={0.8*vdd} rise=1 from={from1_s88} to={to1_s88}
.meas tran pair_s88_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s88} to={to1_s88} targ v(gate) val={0.2*vdd} fall=1 from={from1_s88} to={to1_s88}
.meas tran pair_s88_peak3 max v(gate) from={from3_s88} to={to3_s88}
.meas tran pair_s88_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s88} to={to3_s88} targ v(gate) val={vdd/2} fall=1 from={from3_s88} to={to3_s88}
.meas tran pair_s88_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s88} to={to3_s88} targ v(gate) val={0.8*vdd} rise=1 from={from3_s88} to={to3_s88}
.meas tran pair_s88_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s88} to={to3_s88} targ v(gate) val={0.2*vdd} fall=1 from={from3_s88} to={to3_s88}

* 0.13172 ns
.meas tran tspc_s132_q1 find v(q_tspc) at={start_s132+period_s132}
.meas tran tspc_s132_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s132+period_s132} to={start_s132+2*period_s132-0.1n}
.meas tran tspc_s132_q0 find v(q_tspc) at={start_s132+3*period_s132}
.meas tran tspc_s132_glitch0 max par('abs(v(q_tspc))') from={start_s132+3*period_s132} to={start_s132+4*period_s132-0.1n}
.meas tran sft_s132_q1 find v(q_sft) at={start_s132+period_s132}
.meas tran sft_s132_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s132+period_s132} to={start_s132+2*period_s132-0.1n}
.meas tran sft_s132_q0 find v(q_sft) at={start_s132+3*period_s132}
.meas tran sft_s132_glitch0 max par('abs(v(q_sft))') from={start_s132+3*period_s132} to={start_s132+4*period_s132-0.1n}
.meas tran pair_s132_q1 find v(q_latch) at={start_s132+period_s132}
.meas tran pair_s132_q0 find v(q_latch) at={start_s132+3*period_s132}
.meas tran pair_s132_peak1 max v(gate) from={from1_s132} to={to1_s132}
.meas tran pair_s132_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s132} to={to1_s132} targ v(gate) val={vdd/2} fall=1 from={from1_s132} to={to1_s132}
.meas tran pair_s132_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s132} to={to1_s132} targ v(gate) val={0.8*vdd} rise=1 from={from1_s132} to={to1_s132}
.meas tran pair_s132_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s132} to={to1_s132} targ v(gate) val={0.2*vdd} fall=1 from={from1_s132} to={to1_s132}
.meas tran pair_s132_peak3 max v(gate) from={from3_s132} to={to3_s132}
.meas tran pair_s132_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s132} to={to3_s132} targ v(gate) val={vdd/2} fall=1 from={from3_s132} to={to3_s132}
.meas tran pair_s132_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s132} to={to3_s132} targ v(gate) val={0.8*vdd} rise=1 from={from3_s132} to={to3_s132}
.meas tran pair_s132_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s132} to={to3_s132} targ v(gate) val={0.2*vdd} fall=1 from={from3_s132} to={to3_s132}

* 0.19757 ns
.meas tran tspc_s198_q1 find v(q_tspc) at={start_s198+period_s198}
.meas tran tspc_s198_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s198+period_s198} to={start_s198+2*period_s198-0.1n}
.meas tran tspc_s198_q0 find v(q_tspc) at={start_s198+3*period_s198}
.meas tran tspc_s198_glitch0 max par('abs(v(q_tspc))') from={start_s198+3*period_s198} to={start_s198+4*period_s198-0.1n}
.meas tran sft_s198_q1 find v(q_sft) at={start_s198+period_s198}
.meas tran sft_s198_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s198+period_s198} to={start_s198+2*period_s198-0.1n}
.meas tran sft_s198_q0 find v(q_sft) at={start_s198+3*period_s198}
.meas tran sft_s198_glitch0 max par('abs(v(q_sft))') from={start_s198+3*period_s198} to={start_s198+4*period_s198-0.1n}
.meas tran pair_s198_q1 find v(q_latch) at={start_s198+period_s198}
.meas tran pair_s198_q0 find v(q_latch) at={start_s198+3*period_s198}
.meas tran pair_s198_peak1 max v(gate) from={from1_s198} to={to1_s198}
.meas tran pair_s198_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s198} to={to1_s198} targ v(gate) val={vdd/2} fall=1 from={from1_s198} to={to1_s198}
.meas tran pair_s198_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s198} to={to1_s198} targ v(gate) val={0.8*vdd} rise=1 from={from1_s198} to={to1_s198}
.meas tran pair_s198_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s198} to={to1_s198} targ v(gate) val={0.2*vdd} fall=1 from={from1_s198} to={to1_s198}
.meas tran pair_s198_peak3 max v(gate) from={from3_s198} to={to3_s198}
.meas tran pair_s198_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s198} to={to3_s198} targ v(gate) val={vdd/2} fall=1 from={from3_s198} to={to3_s198}
.meas tran pair_s198_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s198} to={to3_s198} targ v(gate) val={0.8*vdd} rise=1 from={from3_s198} to={to3_s198}
.meas tran pair_s198_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s198} to={to3_s198} targ v(gate) val={0.2*vdd} fall=1 from={from3_s198} to={to3_s198}

* 0.29634 ns
.meas tran tspc_s296_q1 find v(q_tspc) at={start_s296+period_s296}
.meas tran tspc_s296_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s296+period_s296} to={start_s296+2*period_s296-0.1n}
.meas tran tspc_s296_q0 find v(q_tspc) at={start_s296+3*period_s296}
.meas tran tspc_s296_glitch0 max par('abs(v(q_tspc))') from={start_s296+3*period_s296} to={start_s296+4*period_s296-0.1n}
.meas tran sft_s296_q1 find v(q_sft) at={start_s296+period_s296}
.meas tran sft_s296_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s296+period_s296} to={start_s296+2*period_s296-0.1n}
.meas tran sft_s296_q0 find v(q_sft) at={start_s296+3*period_s296}
.meas tran sft_s296_glitch0 max par('abs(v(q_sft))') from={start_s296+3*period_s296} to={start_s296+4*period_s296-0.1n}
.meas tran pair_s296_q1 find v(q_latch) at={start_s296+period_s296}
.meas tran pair_s296_q0 find v(q_latch) at={start_s296+3*period_s296}
.meas tran pair_s296_peak1 max v(gate) from={from1_s296} to={to1_s296}
.meas tran pair_s296_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s296} to={to1_s296} targ v(gate) val={vdd/2} fall=1 from={from1_s296} to={to1_s296}
.meas tran pair_s296_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s296} to={to1_s296} targ v(gate) val={0.8*vdd} rise=1 from={from1_s296} to={to1_s296}
.meas tran pair_s296_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s296} to={to1_s296} targ v(gate) val={0.2*vdd} fall=1 from={from1_s296} to={to1_s296}
.meas tran pair_s296_peak3 max v(gate) from={from3_s296} to={to3_s296}
.meas tran pair_s296_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s296} to={to3_s296} targ v(gate) val={vdd/2} fall=1 from={from3_s296} to={to3_s296}
.meas tran pair_s296_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s296} to={to3_s296} targ v(gate) val={0.8*vdd} rise=1 from={from3_s296} to={to3_s296}
.meas tran pair_s296_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s296} to={to3_s296} targ v(gate) val={0.2*vdd} fall=1 from={from3_s296} to={to3_s296}

* 0.44449 ns
.meas tran tspc_s444_q1 find v(q_tspc) at={start_s444+period_s444}
.meas tran tspc_s444_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s444+period_s444} to={start_s444+2*period_s444-0.1n}
.meas tran tspc_s444_q0 find v(q_tspc) at={start_s444+3*period_s444}
.meas tran tspc_s444_glitch0 max par('abs(v(q_tspc))') from={start_s444+3*period_s444} to={start_s444+4*period_s444-0.1n}
.meas tran sft_s444_q1 find v(q_sft) at={start_s444+period_s444}
.meas tran sft_s444_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s444+period_s444} to={start_s444+2*period_s444-0.1n}
.meas tran sft_s444_q0 find v(q_sft) at={start_s444+3*period_s444}
.meas tran sft_s444_glitch0 max par('abs(v(q_sft))') from={start_s444+3*period_s444} to={start_s444+4*period_s444-0.1n}
.meas tran pair_s444_q1 find v(q_latch) at={start_s444+period_s444}
.meas tran pair_s444_q0 find v(q_latch) at={start_s444+3*period_s444}
.meas tran pair_s444_peak1 max v(gate) from={from1_s444} to={to1_s444}
.meas tran pair_s444_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s444} to={to1_s444} targ v(gate) val={vdd/2} fall=1 from={from1_s444} to={to1_s444}
.meas tran pair_s444_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s444} to={to1_s444} targ v(gate) val={0.8*vdd} rise=1 from={from1_s444} to={to1_s444}
.meas tran pair_s444_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s444} to={to1_s444} targ v(gate) val={0.2*vdd} fall=1 from={from1_s444} to={to1_s444}
.meas tran pair_s444_peak3 max v(gate) from={from3_s444} to={to3_s444}
.meas tran pair_s444_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s444} to={to3_s444} targ v(gate) val={vdd/2} fall=1 from={from3_s444} to={to3_s444}
.meas tran pair_s444_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s444} to={to3_s444} targ v(gate) val={0.8*vdd} rise=1 from={from3_s444} to={to3_s444}
.meas tran pair_s444_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s444} to={to3_s444} targ v(gate) val={0.2*vdd} fall=1 from={from3_s444} to={to3_s444}

* 0.6667 ns
.meas tran tspc_s667_q1 find v(q_tspc) at={start_s667+period_s667}
.meas tran tspc_s667_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s667+period_s667} to={start_s667+2*period_s667-0.1n}
.meas tran tspc_s667_q0 find v(q_tspc) at={start_s667+3*period_s667}
.meas tran tspc_s667_glitch0 max par('abs(v(q_tspc))') from={start_s667+3*period_s667} to={start_s667+4*period_s667-0.1n}
.meas tran sft_s667_q1 find v(q_sft) at={start_s667+period_s667}
.meas tran sft_s667_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s667+period_s667} to={start_s667+2*period_s667-0.1n}
.meas tran sft_s667_q0 find v(q_sft) at={start_s667+3*period_s667}
.meas tran sft_s667_glitch0 max par('abs(v(q_sft))') from={start_s667+3*period_s667} to={start_s667+4*period_s667-0.1n}
.meas tran pair_s667_q1 find v(q_latch) at={start_s667+period_s667}
.meas tran pair_s667_q0 find v(q_latch) at={start_s667+3*period_s667}
.meas tran pair_s667_peak1 max v(gate) from={from1_s667} to={to1_s667}
.meas tran pair_s667_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s667} to={to1_s667} targ v(gate) val={vdd/2} fall=1 from={from1_s667} to={to1_s667}
.meas tran pair_s667_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s667} to={to1_s667} targ v(gate) val={0.8*vdd} rise=1 from={from1_s667} to={to1_s667}
.meas tran pair_s667_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s667} to={to1_s667} targ v(gate) val={0.2*vdd} fall=1 from={from1_s667} to={to1_s667}
.meas tran pair_s667_peak3 max v(gate) from={from3_s667} to={to3_s667}
.meas tran pair_s667_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s667} to={to3_s667} targ v(gate) val={vdd/2} fall=1 from={from3_s667} to={to3_s667}
.meas tran pair_s667_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s667} to={to3_s667} targ v(gate) val={0.8*vdd} rise=1 from={from3_s667} to={to3_s667}
.meas tran pair_s667_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s667} to={to3_s667} targ v(gate) val={0.2*vdd} fall=1 from={from3_s667} to={to3_s667}

* 1.0 ns
.meas tran tspc_s1000_q1 find v(q_tspc) at={start_s1000+period_s1000}
.meas tran tspc_s1000_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s1000+period_s1000} to={start_s1000+2*period_s1000-0.1n}
.meas tran tspc_s1000_q0 find v(q_tspc) at={start_s1000+3*period_s1000}
.meas tran tspc_s1000_glitch0 max par('abs(v(q_tspc))') from={start_s1000+3*period_s1000} to={start_s1000+4*period_s1000-0.1n}
.meas tran sft_s1000_q1 find v(q_sft) at={start_s1000+period_s1000}
.meas tran sft_s1000_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s1000+period_s1000} to={start_s1000+2*period_s1000-0.1n}
.meas tran sft_s1000_q0 find v(q_sft) at={start_s1000+3*period_s1000}
.meas tran sft_s1000_glitch0 max par('abs(v(q_sft))') from={start_s1000+3*period_s1000} to={start_s1000+4*period_s1000-0.1n}
.meas tran pair_s1000_q1 find v(q_latch) at={start_s1000+period_s1000}
.meas tran pair_s1000_q0 find v(q_latch) at={start_s1000+3*period_s1000}
.meas tran pair_s1000_peak1 max v(gate) from={from1_s1000} to={to1_s1000}
.meas tran pair_s1000_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s1000} to={to1_s1000} targ v(gate) val={vdd/2} fall=1 from={from1_s1000} to={to1_s1000}
.meas tran pair_s1000_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s1000} to={to1_s1000} targ v(gate) val={0.8*vdd} rise=1 from={from1_s1000} to={to1_s1000}
.meas tran pair_s1000_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s1000} to={to1_s1000} targ v(gate) val={0.2*vdd} fall=1 from={from1_s1000} to={to1_s1000}
.meas tran pair_s1000_peak3 max v(gate) from={from3_s1000} to={to3_s1000}
.meas tran pair_s1000_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s1000} to={to3_s1000} targ v(gate) val={vdd/2} fall=1 from={from3_s1000} to={to3_s1000}
.meas tran pair_s1000_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s1000} to={to3_s1000} targ v(gate) val={0.8*vdd} rise=1 from={from3_s1000} to={to3_s1000}
.meas tran pair_s1000_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s1000} to={to3_s1000} targ v(gate) val={0.2*vdd} fall=1 from={from3_s1000} to={to3_s1000}

* 1.5 ns
.meas tran tspc_s1500_q1 find v(q_tspc) at={start_s1500+period_s1500}
.meas tran tspc_s1500_glitch1 max par('abs(v(vpwr)-v(q_tspc))') from={start_s1500+period_s1500} to={start_s1500+2*period_s1500-0.1n}
.meas tran tspc_s1500_q0 find v(q_tspc) at={start_s1500+3*period_s1500}
.meas tran tspc_s1500_glitch0 max par('abs(v(q_tspc))') from={start_s1500+3*period_s1500} to={start_s1500+4*period_s1500-0.1n}
.meas tran sft_s1500_q1 find v(q_sft) at={start_s1500+period_s1500}
.meas tran sft_s1500_glitch1 max par('abs(v(vpwr)-v(q_sft))') from={start_s1500+period_s1500} to={start_s1500+2*period_s1500-0.1n}
.meas tran sft_s1500_q0 find v(q_sft) at={start_s1500+3*period_s1500}
.meas tran sft_s1500_glitch0 max par('abs(v(q_sft))') from={start_s1500+3*period_s1500} to={start_s1500+4*period_s1500-0.1n}
.meas tran pair_s1500_q1 find v(q_latch) at={start_s1500+period_s1500}
.meas tran pair_s1500_q0 find v(q_latch) at={start_s1500+3*period_s1500}
.meas tran pair_s1500_peak1 max v(gate) from={from1_s1500} to={to1_s1500}
.meas tran pair_s1500_width1 trig v(gate) val={vdd/2} rise=1 from={from1_s1500} to={to1_s1500} targ v(gate) val={vdd/2} fall=1 from={from1_s1500} to={to1_s1500}
.meas tran pair_s1500_rise1 trig v(gate) val={0.2*vdd} rise=1 from={from1_s1500} to={to1_s1500} targ v(gate) val={0.8*vdd} rise=1 from={from1_s1500} to={to1_s1500}
.meas tran pair_s1500_fall1 trig v(gate) val={0.8*vdd} fall=1 from={from1_s1500} to={to1_s1500} targ v(gate) val={0.2*vdd} fall=1 from={from1_s1500} to={to1_s1500}
.meas tran pair_s1500_peak3 max v(gate) from={from3_s1500} to={to3_s1500}
.meas tran pair_s1500_width3 trig v(gate) val={vdd/2} rise=1 from={from3_s1500} to={to3_s1500} targ v(gate) val={vdd/2} fall=1 from={from3_s1500} to={to3_s1500}
.meas tran pair_s1500_rise3 trig v(gate) val={0.2*vdd} rise=1 from={from3_s1500} to={to3_s1500} targ v(gate) val={0.8*vdd} rise=1 from={from3_s1500} to={to3_s1500}
.meas tran pair_s1500_fall3 trig v(gate) val={0.8*vdd} fall=1 from={from3_s1500} to={to3_s1500} targ v(gate) val={0.2*vdd} fall=1 from={from3_s1500} to={to3_s1500}

.control
set num_threads=1
.endc

.end
