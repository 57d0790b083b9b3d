* Buffer whose pull-up never closes, so Y never rises.
.subckt ab_test_stuck A VGND VNB VPB VPWR Y
S1 VPWR Y A VGND pullup
R1 Y VGND 1k
Ca A VGND 2f
.model pullup sw vt=5 vh=0.001 ron=1k roff=1e12
.ends
