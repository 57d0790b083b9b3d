ab_pgen_1 driving four ab_dlxtp_p_1 before layout
* scripts/pairbench.py runs this deck and writes its stimulus, at a sharp or a slow CLK edge.
* A corner file must begin with its .lib line, because ngspice 45 loses the kit's subcircuits when an included file begins with a comment.
.include $ABLAT_CORNER
.include $ABLAT_PGEN
.include $ABLAT_LATCH

* input driver, two inverters, the second as wide as the kit's inv_1
.subckt driver in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* pulse generator, the P net and four latches, each latch with its own D driver
* The P net is 5 fF of wire in four parts, one at each GATE, with 20 ohm between them.
.subckt pair clk d_src VPWR VGND q1 q2 q3 q4
Xpg clk VGND VGND VPWR VPWR p ab_pgen_1
R1 p gate1 20
R2 gate1 gate2 20
R3 gate2 gate3 20
R4 gate3 gate4 20
Cw1 gate1 VGND 1.25f
Cw2 gate2 VGND 1.25f
Cw3 gate3 VGND 1.25f
Cw4 gate4 VGND 1.25f
Xd1 d_src d1 VPWR VGND driver
Xd2 d_src d2 VPWR VGND driver
Xd3 d_src d3 VPWR VGND driver
Xd4 d_src d4 VPWR VGND driver
Xl1 d1 gate1 VGND VGND VPWR VPWR q1 ab_dlxtp_p_1
Xl2 d2 gate2 VGND VGND VPWR VPWR q2 ab_dlxtp_p_1
Xl3 d3 gate3 VGND VGND VPWR VPWR q3 ab_dlxtp_p_1
Xl4 d4 gate4 VGND VGND VPWR VPWR q4 ab_dlxtp_p_1
Cq1 q1 VGND 5f
Cq2 q2 VGND 5f
Cq3 q3 VGND 5f
Cq4 q4 VGND 5f
.ends

* supplies
Vvpwr vpwr 0 {supply}
Vvgnd vgnd 0 0

Xdut clk d_src vpwr vgnd q1 q2 q3 q4 pair

* CLK, D, the chain-output probe chain, the switch that shortens the chain, and the transient
.include $ABLAT_STIMULUS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk) v(xdut.gate4) v(xdut.gate1) v(xdut.d4) v(q1) v(q2) v(q3) v(q4) v(chain)
.endc

.end
