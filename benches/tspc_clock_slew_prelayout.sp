ab_dfxtp_tspc_1 capture and Q glitch at a sharp and a 300 ps clock edge, corner file in $ABLAT_CORNER
* A corner file must begin with its .lib line, because ngspice 45 loses the kit's subcircuits when an included file begins with a comment.
.include $ABLAT_CORNER
.include ../cells/ab_dfxtp_tspc_1.cdl

* input driver
.subckt driver in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* supplies
Vvpwr vpwr 0 {supply}
Vvgnd vgnd 0 0

* clocks
* The slow clock is a linear ramp of 500 ps from rail to rail (300 ps from 20 % to 80 %) straight into the pin.
Vclksharp clksharp_src 0 pulse(0 {supply} 2n 50p 50p 1.95n 4n)
Xclksharpdrv clksharp_src clksharp vpwr vgnd driver
Vclkslow clkslow 0 pulse(0 {supply} 1.75n 500p 500p 1.5n 4n)

* data
* The edges at 2, 6, 10, 14, 18 and 22 ns capture 0, 1, 0, 0, 1 and 1, so D and Q are both low at 14 ns and both high at 22 ns.
Vd d_src 0 pwl(0 0 4.5n 0 4.55n {supply} 8.5n {supply} 8.55n 0 16.5n 0 16.55n {supply})
Xddrv d_src d vpwr vgnd driver

* devices under test
Xsharp clksharp d vgnd vgnd vpwr vpwr qsharp ab_dfxtp_tspc_1
Xslow clkslow d vgnd vgnd vpwr vpwr qslow ab_dfxtp_tspc_1
Csharp qsharp 0 5f
Cslow qslow 0 5f

.tran 1p 25.5n 0 5p

* sharp clock edge
.meas tran supply_volts find v(vpwr) at=1n
.meas tran sharp_clk_slew trig v(clksharp) val={0.2*supply} rise=2 targ v(clksharp) val={0.8*supply} rise=2
.meas tran sharp_q_after_rise1 find v(qsharp) at=7.8n
.meas tran sharp_q_after_rise2 find v(qsharp) at=11.8n
.meas tran sharp_q_after_rise4 find v(qsharp) at=19.8n
.meas tran sharp_glitch_q0 max v(qsharp) from=13.5n to=17.5n
.meas tran sharp_glitch_q1 max par('v(vpwr)-v(qsharp)') from=21.5n to=25.5n
.meas tran sharp_tcq_rise1 trig v(clksharp) val={supply/2} rise=2 targ v(qsharp) val={supply/2} rise=1 td=5n
.meas tran sharp_tcq_fall2 trig v(clksharp) val={supply/2} rise=3 targ v(qsharp) val={supply/2} fall=1 td=9n

* 300 ps clock edge
.meas tran slow_clk_slew trig v(clkslow) val={0.2*supply} rise=2 targ v(clkslow) val={0.8*supply} rise=2
.meas tran slow_q_after_rise1 find v(qslow) at=7.8n
.meas tran slow_q_after_rise2 find v(qslow) at=11.8n
.meas tran slow_q_after_rise4 find v(qslow) at=19.8n
.meas tran slow_glitch_q0 max v(qslow) from=13.5n to=17.5n
.meas tran slow_glitch_q1 max par('v(vpwr)-v(qslow)') from=21.5n to=25.5n
.meas tran slow_tcq_rise1 trig v(clkslow) val={supply/2} rise=2 targ v(qslow) val={supply/2} rise=1 td=5n
.meas tran slow_tcq_fall2 trig v(clkslow) val={supply/2} rise=3 targ v(qslow) val={supply/2} fall=1 td=9n

.control
set num_threads=1
.endc

.end
