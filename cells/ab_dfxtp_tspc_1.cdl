* ab_dfxtp_tspc_1: TSPC rising-edge D flip-flop with keepers and a static output inverter
.subckt ab_dfxtp_tspc_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* first stage, transparent while CLK is low
XMP1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 dn CLK p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN1 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* second stage, precharged while CLK is low
XMP3 pre CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 pre dn n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* third stage, transparent while CLK is high
XMP4 qn pre VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN4 qn pre n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 n3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* output inverter
XMP5 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN6 Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* keepers
XKN1 dn pre n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XKP2 pre qn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XKN2 pre qn n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XKP3 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XKN3 qn Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
.ends
