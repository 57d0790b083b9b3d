* A broken stand-in for ab_pgen_1 at tt_025 (1.80 V): P follows CLK through 1 kohm and never ends its pulse.
.subckt ab_pgen_1 CLK VGND VNB VPB VPWR P
.model half_vdd sw vt=0.9 vh=0 ron=0.01 roff=1e12
Sup VPWR up CLK VGND half_vdd
Rup up P 1k
Sdown down VGND VPWR CLK half_vdd
Rdown P down 1k
Cout P VGND 10f
.ends
