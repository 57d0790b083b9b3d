* ab_dfxtp_sft_1: flip-flop, rising edge, with a NAND pulse generator and a signal feed-through latch
.subckt ab_dfxtp_sft_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* delay chain, CLK inverted three times
XMPD1 d1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMND1 d1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD2 d2 d1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMND2 d2 d1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD3 clkbd d2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMND3 clkbd d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* NAND of CLK and clkbd: pb is low from the CLK rise until clkbd falls
XMPA pb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB pb clkbd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNA pb CLK na VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMNB na clkbd VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* pulse driver
XMPC pc pb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMNC pc pb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* conditional discharge of x against the always-on load, only while qi is low
XMP1 x VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50
XMN1 x pc n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 n1 D n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 n2 qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* qi: pulled up while x is low, and fed through from D while pc is high
XMP2 qi x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMNX qi pc D VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* keeper on qi
XMP4 qb qi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN4 qb qi VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XKP qi qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.50
XKN qi qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50

* output inverter
XMP5 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN5 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
