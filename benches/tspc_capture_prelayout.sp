ab_dfxtp_tspc_1 capture of 1, 0 and 1 before layout at tt_025
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ab_dfxtp_tspc_1.cdl
.temp 25
.param supply=1.80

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
Xdut clk d vgnd vgnd vpwr vpwr q ab_dfxtp_tspc_1
Cload q 0 5f

.tran 1p 17n 0 5p

* capture
.meas tran supply_volts find v(vpwr) at=1n
.meas tran q_after_rise1 find v(q) at=7.8n
.meas tran q_after_rise2 find v(q) at=11.8n
.meas tran q_after_rise3 find v(q) at=15.8n

* clock to Q and pin slew
.meas tran tcq_rise1 trig v(clk) val={supply/2} rise=2 targ v(q) val={supply/2} rise=1 td=5n
.meas tran tcq_fall2 trig v(clk) val={supply/2} rise=3 targ v(q) val={supply/2} fall=1 td=9n
.meas tran tcq_rise3 trig v(clk) val={supply/2} rise=4 targ v(q) val={supply/2} rise=1 td=13n
.meas tran clk_slew_rise trig v(clk) val={0.2*supply} rise=2 targ v(clk) val={0.8*supply} rise=2
.meas tran d_slew_rise trig v(d) val={0.2*supply} rise=1 targ v(d) val={0.8*supply} rise=1

.control
set num_threads=1
.endc

.end
