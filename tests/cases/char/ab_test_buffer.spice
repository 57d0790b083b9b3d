* Buffer of two ideal switches, whose delay and energy can be worked out by hand.
* Y charges through 1 kohm and discharges through 2 kohm; 10 fF inside, 2 fF on A.
.subckt ab_test_buffer A VGND VNB VPB VPWR Y
S1 VPWR Y A VGND pullup
S2 Y VGND VGND A pulldown
Cy Y VGND 10f
Ca A VGND 2f
.model pullup sw vt=0.9 vh=0.001 ron=1k roff=1e12
.model pulldown sw vt=-0.9 vh=0.001 ron=2k roff=1e12
.ends
