ab_dfxtp_sft_1 capture of 1, 0 and 1 before layout, corner file in $ABLAT_CORNER
* A corner file must begin with its .lib line, because ngspice 45 loses the kit's subcircuits when an included file begins with a comment.
.include $ABLAT_CORNER
.include ../cells/ab_dfxtp_sft_1.cdl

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

* stimulus
* The edge at 2 ns clears Q, then the edges at 6, 10 and 14 ns capture 1, 0 and 1.
Vclk clk_src 0 pulse(0 {supply} 2n 50p 50p 1.95n 4n)
Vd d_src 0 pwl(0 0 4.5n 0 4.55n {supply} 8.5n {supply} 8.55n 0 12.5n 0 12.55n {supply})
Xclkdrv clk_src clk vpwr vgnd driver
Xddrv d_src d vpwr vgnd driver

* device under test
Xdut clk d vgnd vgnd vpwr vpwr q ab_dfxtp_sft_1
Cload q 0 5f

.tran 1p 17n 0 5p

* capture
.meas tran supply_volts find v(vpwr) at=1n
.meas tran q_after_rise1 find v(q) at=7.8n
.meas tran q_after_rise2 find v(q) at=11.8n
.meas tran q_after_rise3 find v(q) at=15.8n

* clock to Q
.meas tran tcq_rise1 trig v(clk) val={supply/2} rise=2 targ v(q) val={supply/2} rise=1 td=5n
.meas tran tcq_fall2 trig v(clk) val={supply/2} rise=3 targ v(q) val={supply/2} fall=1 td=9n
.meas tran tcq_rise3 trig v(clk) val={supply/2} rise=4 targ v(q) val={supply/2} rise=1 td=13n

* internal pulse of the edge at 6 ns
.meas tran pulse_width trig v(xdut.pc) val={supply/2} rise=1 td=5n targ v(xdut.pc) val={supply/2} fall=1 td=5n
.meas tran pulse_peak max v(xdut.pc) from=5.5n to=7.5n
.meas tran clk_to_pc_rise trig v(clk) val={supply/2} rise=2 targ v(xdut.pc) val={supply/2} rise=1 td=5n
.meas tran clk_to_pc_fall trig v(clk) val={supply/2} rise=2 targ v(xdut.pc) val={supply/2} fall=1 td=5n

.control
set num_threads=1
.endc

.end
