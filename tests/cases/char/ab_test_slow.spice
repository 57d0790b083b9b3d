* Buffer whose pull-up is 1 Mohm, so Y settles within the leakage holds but
* takes about 7 ns to reach half supply, longer than a step of the delay transients.
.subckt ab_test_slow A VGND VNB VPB VPWR Y
S1 VPWR Y A VGND pullup
S2 Y VGND VGND A pulldown
Cy Y VGND 10f
Ca A VGND 2f
.model pullup sw vt=0.9 vh=0.001 ron=1meg roff=1e12
.model pulldown sw vt=-0.9 vh=0.001 ron=1k roff=1e12
.ends
