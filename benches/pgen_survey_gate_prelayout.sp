Survey's four-transistor pulse gate on SKY130 devices before layout, corner file in $ABLAT_CORNER
* A corner file must begin with its .lib line, because ngspice 45 loses the kit's subcircuits when an included file begins with a comment.
.include $ABLAT_CORNER

* The gate as the survey's Proposed Clock is read: an inverter makes clkb from CLK, the nMOS MNG
* passes CLK to pc while the delayed clkbd is still high, and the pMOS MPG pulls pc towards VGND
* once clkbd falls. One delay stage of two inverters stands between clkb and clkbd, and pc
* drives one inverter as its load.
.subckt survey_gate clk pc VPWR VGND
XMP0 clkb clk VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN0 clkb clk VGND VGND sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP1A c1 clkb VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1A c1 clkb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1B clkbd c1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1B clkbd c1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNG pc clkbd clk VGND sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMPG pc clkbd VGND VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPL pcb pc VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMNL pcb pc VGND VGND sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
.ends

* supplies
Vvpwr vpwr 0 {supply}
Vvgnd vgnd 0 0

* CLK straight into the pin, 50 ps ramps
Vclk clk 0 pulse(0 {supply} 1n 50p 50p 1.95n 4n)
Xgate clk pc vpwr vgnd survey_gate

.tran 1p 6n 0 5p

* pc should swing from rail to rail
.meas tran supply_volts find v(vpwr) at=0.5n
.meas tran pc_peak max v(pc) from=5n to=5.6n
.meas tran pc_after_pulse find v(pc) at=5.9n
.meas tran pc_low_clk_low find v(pc) at=4.9n

.control
set num_threads=1
.endc

.end
