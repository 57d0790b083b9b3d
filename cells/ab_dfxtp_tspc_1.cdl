* ab_dfxtp_tspc_1: TSPC rising-edge D flip-flop with keepers and a static output inverter
.subckt ab_dfxtp_tspc_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* first stage, transparent while CLK is low, two stacks in parallel
XMP1A p1a CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP2A dn D p1a VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP1B p1b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP2B dn D p1b VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN1 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* second stage, precharged while CLK is low
XMP3 pre CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 pre dn n2 VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN3A n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN3B n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* third stage, transparent while CLK is high
XMP4A qn pre VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP4B qn pre VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN4A qn pre n3 VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN4B qn pre n3 VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN5A n3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN5B n3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* output inverter
XMP5 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN6 Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* keepers
XKN1 dn pre n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XKP2 pre qn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
XKN2 pre qn n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
XKP3 qn Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XKN3 n3 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
.ends
