* ab_pgen_1: pulse generator, a high pulse on P at each rising edge of CLK
.subckt ab_pgen_1 CLK VGND VNB VPB VPWR P
*.PININFO CLK:I VGND:I VNB:I VPB:I VPWR:I P:O

* inverting stage
XMP0 s0 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN0A s0 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN0B s0 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN0C s0 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* delay stage 1, with the trim load on its inner node
XMP1A c1 s0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1A c1 s0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1B s1 c1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1B s1 c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1 VGND c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.30

* pulse-forming gate: pb follows s0 down while s1 is high
XMNGA pb s1 s0 VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMNGB pb s1 s0 VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMNGC pb s1 s0 VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMPGA pb s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPGB pb s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15

* output driver
XMPOA P pb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPOB P pb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPOC P pb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMNOA P pb VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMNOB P pb VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
.ends
