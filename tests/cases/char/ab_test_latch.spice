* Latch of ideal switches, whose setup, hold and least GATE width can be worked out by hand.
* D charges the store S through 1 kohm and 50 fF while GATE is high; Q switches when S crosses 0.9 V.
.subckt ab_test_latch D GATE VGND VNB VPB VPWR Q
S1 D store GATE VGND pass
Cs store VGND 50f
S2 VPWR Q store VGND pullup
S3 Q VGND VGND store pulldown
Cq Q VGND 1f
Cd D VGND 2f
Cg GATE VGND 2f
.model pass sw vt=0.9 vh=0.001 ron=1k roff=1e15
.model pullup sw vt=0.9 vh=0.001 ron=100 roff=1e15
.model pulldown sw vt=-0.9 vh=0.001 ron=100 roff=1e15
.ends
