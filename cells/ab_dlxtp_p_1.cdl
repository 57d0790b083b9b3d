* ab_dlxtp_p_1: pulsed latch, transparent while GATE is high
.subckt ab_dlxtp_p_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* conditional discharge of x, against the always-on load
XMP1 x VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.50
XMN1 x GATE n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* qi: pulled up while x is low, and fed through from D while GATE is high
XMP2 qi x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMNX qi GATE D VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* keeper on qi
XMP3 qb qi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 qb qi VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XKP qi qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.50
XKN qi qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50

* output inverter
XMP4 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMN4 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
